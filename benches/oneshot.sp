ALKIF one-shot bench
*------------------------------------------------------------------------------
* oneshot.sp   reset loop of a mini neuron
*------------------------------------------------------------------------------

.option method=gear

*------------------------------------------------------------------------------
* Supplies and bias
*------------------------------------------------------------------------------

* Supplies ramp up from 0 V in 50 ns, so every run starts from power-up.
* The bias settles within about 0.5 us, so figures are taken after 1 us.
vdd      vdd      0  pwl(0 0 50n {vdd})
vddo     vddo     0  pwl(0 0 50n {vdd})
vhalf    half     0  {vdd/2}
ibias    ibias    0  1u
xbias    vdd 0 ibias vbp vbn bias

*------------------------------------------------------------------------------
* Neuron
*------------------------------------------------------------------------------

* VMEM charging current, set per run
iin      vdd      vmem  0.1u
vth      thsrc    0  pwl(0 0.5 1 0.5)
rth      thsrc    inn   30k
xmem     vmem rst 0 membrane
xcmp     vdd 0 vmem inn vbp comp comparator
xone     vddo 0 comp vbn vbp rst spike oneshot
xload    spike 0 0 vddo vddo spikeb sky130_fd_sc_hd__inv_1

*------------------------------------------------------------------------------
* Reference copies
*------------------------------------------------------------------------------

* static trip level of the comparator
vdds     vdds     0  {vdd}
ibiass   ibiass   0  1u
xbiass   vdds 0 ibiass vbps vbns bias
vsweep   sweep    0  0.5
vths     ths      0  0.5
xcmps    vdds 0 sweep ths vbps comps comparator

* bare MIM array, charged like VMEM
imim     0        mim   pwl(0 0 10n 0 10.1n 10u)
rmim     mim      0     1t
xmim1    mim 0 sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xmim2    mim 0 sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xmim3    mim 0 sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xmim4    mim 0 sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1

* switch off-leakage with VMEM held at 0.5 V
vleak    leak     0  0.5
xmeml    leak 0 0 membrane

.control
*------------------------------------------------------------------------------
* Static trip level
*------------------------------------------------------------------------------

dc vsweep 0.3 0.7 0.0002
meas dc vtrip when v(comps)=0.9 rise=1
let trip_offset = (vtrip - 0.5) * 1000
echo "trip_offset_mv = $&trip_offset"
set trip = "$&vtrip"

*------------------------------------------------------------------------------
* 10 uA: reset depth, VMEM load and MIM value
*------------------------------------------------------------------------------

alter iin dc = 10u
tran 0.5n 1300n 0 0.1n uic
meas tran tcross when v(vmem)=$trip rise=1 td=1000n
meas tran trise  when v(rst)=v(half) rise=1 td=tcross
meas tran tfall  when v(rst)=v(half) fall=1 td=trise
meas tran vend   find v(vmem) at=tfall
meas tran vlow   min v(vmem) from=tfall to={tfall + 20n}
meas tran tlo    when v(vmem)=0.1 rise=1 td=tfall
meas tran thi    when v(vmem)=0.4 rise=1 td=tfall
meas tran tmlo   when v(mim)=0.1 rise=1
meas tran tmhi   when v(mim)=0.4 rise=1
let td_10u = (tfall - tcross) * 1e9
let lost_10u = td_10u * 10
let vmem_after_reset = vend * 1000
let vmem_start = vlow * 1000
let c_vmem = 10u * (thi - tlo) / 0.3
let c_mim = 10u * (tmhi - tmlo) / 0.3
let extra_load = (c_vmem - c_mim) * 1e15
let c_mim_pf = c_mim * 1e12
let c_vmem_pf = c_vmem * 1e12
echo "td_10u_ns = $&td_10u"
echo "lost_charge_10u_fc = $&lost_10u"
set lost10 = "$&lost_10u"
echo "vmem_after_reset_mv = $&vmem_after_reset"
echo "vmem_start_mv = $&vmem_start"
echo "c_mim_pf = $&c_mim_pf"
echo "c_vmem_pf = $&c_vmem_pf"
echo "extra_load_ff = $&extra_load"

*------------------------------------------------------------------------------
* 5 uA: dead time and one-shot supply at 5 MHz
*------------------------------------------------------------------------------

alter iin dc = 5u
tran 0.5n 1550n 0 0.1n uic
meas tran tcross when v(vmem)=$trip rise=1 td=1000n
meas tran trise  when v(rst)=v(half) rise=1 td=tcross
meas tran tfall  when v(rst)=v(half) fall=1 td=trise
meas tran tnext  when v(rst)=v(half) rise=1 td=tfall
meas tran ione   avg i(vddo) from=trise to=tnext
let td_5u = (tfall - tcross) * 1e9
let lost_5u = td_5u * 5
let oneshot_supply = -ione * 1e6
echo "td_5u_ns = $&td_5u"
echo "lost_charge_5u_fc = $&lost_5u"
set lost5 = "$&lost_5u"
echo "oneshot_supply_ua = $&oneshot_supply"

*------------------------------------------------------------------------------
* 2 uA: dead time, pulse widths and leakage
*------------------------------------------------------------------------------

alter iin dc = 2u
tran 0.5n 1800n 0 0.1n uic
meas tran tcross when v(vmem)=$trip rise=1 td=1000n
meas tran trise  when v(rst)=v(half) rise=1 td=tcross
meas tran tfall  when v(rst)=v(half) fall=1 td=trise
meas tran tsrise when v(spike)=v(half) rise=1 td=tcross
meas tran tsfall when v(spike)=v(half) fall=1 td=tsrise
meas tran ileak  avg i(vleak) from=1000n to=1800n
let td_2u = (tfall - tcross) * 1e9
let lost_2u = td_2u * 2
let rst_width = (tfall - trise) * 1e9
let spike_width = (tsfall - tsrise) * 1e9
let switch_leak = -ileak * 1e9
echo "td_2u_ns = $&td_2u"
echo "lost_charge_2u_fc = $&lost_2u"
set lost2 = "$&lost_2u"
echo "rst_width_ns = $&rst_width"
echo "spike_width_ns = $&spike_width"
echo "switch_leak_na = $&switch_leak"

*------------------------------------------------------------------------------
* 100 nA: dead time on the slowest ramp
*------------------------------------------------------------------------------

alter iin dc = 0.1u
tran 0.5n 12.5u 0 0.1n uic
meas tran tcross when v(vmem)=$trip rise=1 td=1000n
meas tran trise  when v(rst)=v(half) rise=1 td=tcross
meas tran tfall  when v(rst)=v(half) fall=1 td=trise
let td_100n = (tfall - tcross) * 1e9
let lost_100n = td_100n * 0.1
echo "td_100n_ns = $&td_100n"
echo "lost_charge_100n_fc = $&lost_100n"

*------------------------------------------------------------------------------
* Change of lost charge against 2 uA
*------------------------------------------------------------------------------

let change_10u = $lost10 - $lost2
let change_5u = $lost5 - $lost2
let change_100n = lost_100n - $lost2
echo "lost_charge_change_10u_fc = $&change_10u"
echo "lost_charge_change_5u_fc = $&change_5u"
echo "lost_charge_change_100n_fc = $&change_100n"

*------------------------------------------------------------------------------
* Re-fire with VTH at 0 V, then recovery at 0.5 V
*------------------------------------------------------------------------------

alter iin dc = 2u
alter @vth[pwl] = [ 0 0 1400n 0 1401n 0.5 ]
tran 0.5n 3300n 0 0.1n uic
let high = v(rst) gt v(half)
let points = length(high)
let rising = high[1,points-1] - high[0,points-2]
let later = time[1,points-1]
let window = (later gt 1100n) * (later lt 1300n)
let edges = (rising gt 0.5) * window
let refire_count = mean(edges) * length(edges)
meas tran tfirst when v(rst)=v(half) rise=1 td=1100n
meas tran tsixth when v(rst)=v(half) rise=6 td=1100n
let refire_period = (tsixth - tfirst) / 5 * 1e9
echo "refire_count = $&refire_count"
echo "refire_period_ns = $&refire_period"

* Recovered when the second and third periods after the step match 2 uA.
meas tran tr1 when v(rst)=v(half) rise=1 td=1420n
meas tran tr2 when v(rst)=v(half) rise=2 td=1420n
meas tran tr3 when v(rst)=v(half) rise=3 td=1420n
let late = abs((tr3 - tr2) / (tr2 - tr1) - 1)
let recovered = late lt 0.05
echo "recovered = $&recovered"
.endc

.end
