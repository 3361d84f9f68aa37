ALKIF membrane bench
*------------------------------------------------------------------------------
* membrane.sp   reset depth, node load and switch leakage
*------------------------------------------------------------------------------

.option method=gear

*------------------------------------------------------------------------------
* Supplies and reset drive
*------------------------------------------------------------------------------

vdd      vdd      0  {vdd}
vhalf    half     0  {vdd/2}

* A 0.96 ns input pulse through a replica of the one-shot's RST driver
* (12 um pfet, 4 um nfet) gives 1.01 to 1.10 ns of RST over the crossings,
* the lower end of the one-shot's 1 to 2 ns window.
vpulse   pulse    0  pwl(0 0 130n 0 130.1n {vdd} 130.96n {vdd} 131.06n 0)
xpre     pulse 0 0 vdd vdd resetb sky130_fd_sc_hd__inv_2
xmc1     rst resetb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=4 ad=1.74 as=2.61 pd=12.58 ps=18.87
xmc2     rst resetb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

*------------------------------------------------------------------------------
* Membrane and its charging current
*------------------------------------------------------------------------------

iin      vdd      vmem  10u
xdut     vmem rst 0 membrane

* bare MIM array of the same size, charged alike; the 1 Tohm paths only
* give the operating point a DC level
imim     vdd      mim   10u
rmim     mim      0     1t
rvmem    vmem     0     1t
xmim1    mim 0 sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xmim2    mim 0 sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xmim3    mim 0 sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xmim4    mim 0 sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1

* switch off-leakage with VMEM held at the highest threshold
vleak    leak     0  0.621
xleak    leak 0 0 membrane

.control

*------------------------------------------------------------------------------
* Node capacitance from 0.1 to 0.4 V at 10 uA
*------------------------------------------------------------------------------

* Both nodes start at 0 V; the reset pulse comes once VMEM is near the top
* of the trim range (0.621 V after 124 ns at 10 uA on 2 pF).
tran 0.05n 160n 0 0.05n uic
meas tran tlo   when v(vmem)=0.1 rise=1
meas tran thi   when v(vmem)=0.4 rise=1
meas tran tmlo  when v(mim)=0.1 rise=1
meas tran tmhi  when v(mim)=0.4 rise=1
let c_vmem = 10u * (thi - tlo) / 0.3
let c_mim = 10u * (tmhi - tmlo) / 0.3
let c_vmem_pf = c_vmem * 1e12
let c_mim_pf = c_mim * 1e12
let extra_load = (c_vmem - c_mim) * 1e15
echo "c_vmem_pf = $&c_vmem_pf"
echo "c_mim_pf = $&c_mim_pf"
echo "extra_load_ff = $&extra_load"

*------------------------------------------------------------------------------
* Voltage left by a 1 ns reset with 10 uA flowing
*------------------------------------------------------------------------------

* Reset depth is read as RST starts to fall (90 % of VDD), before the gate
* edge couples into VMEM. That feedthrough and the channel charge are a
* fixed step that calibration absorbs, printed as vmem_start_mv.
let vopen = 0.9 * v(vdd)[0]
meas tran vpeak  find v(vmem) at=130n
meas tran trise  when v(rst)=v(half) rise=1
meas tran tfall  when v(rst)=v(half) fall=1
meas tran topen  when v(rst)=vopen fall=1
meas tran vend   find v(vmem) at=topen
meas tran vlow   min v(vmem) from=tfall to=150n
let rst_width = (tfall - trise) * 1e9
let vpeak_mv = vpeak * 1000
let reset_residual = vend * 1000
let vmem_start = vlow * 1000
echo "vmem_before_reset_mv = $&vpeak_mv"
echo "rst_width_ns = $&rst_width"
echo "reset_residual_mv = $&reset_residual"
echo "vmem_start_mv = $&vmem_start"

*------------------------------------------------------------------------------
* Switch leakage
*------------------------------------------------------------------------------

alter iin dc = 0
alter imim dc = 0
op
let leak = -i(vleak) * 1e9
echo "switch_leak_na = $&leak"
.endc

.end
