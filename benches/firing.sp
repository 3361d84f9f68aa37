ALKIF firing: dead time and reset of the neuron without its synapse
*------------------------------------------------------------------------------
* firing.sp   Dead time, reset width and reset level
*------------------------------------------------------------------------------

.option method=gear

.param vref   = 1.0
.param code   = 32
.param iin    = 1u
.param vstart = 0.3
.param trip   = 0.5

*------------------------------------------------------------------------------
* Supplies, reference and bias
*------------------------------------------------------------------------------

vdd      vdd      0  {vdd}
vddl     vddl     0  {vdd}
vhalf    half     0  {vdd/2}
vrefs    vrefs    0  {vref}
rref     vrefs    vref  100
ibias    ibias    0  1u

*------------------------------------------------------------------------------
* Neuron without its synapse
*------------------------------------------------------------------------------

* The synapse output is replaced by a current source, so that the slope
* and the start of each ramp can be set.
iin      vdd      vmem  {iin}

xmembrane  vmem rst 0                                          membrane
xdac       vdd 0 vref code5 code4 code3 code2 code1 code0 vth  trim_dac
xcompare   vdd 0 vmem vth vbp comp                             comparator
xoneshot   vdd 0 comp vbn vbp rst spike                        oneshot
xbias      vdd 0 ibias vbp vbn                                 bias

* route estimates of the top level
cwire_vmem  vmem  0 15f
cwire_vth   vth   0 10f
cwire_comp  comp  0 5f
cwire_rst   rst   0 5f
cwire_spike spike 0 5f
cwire_vbp   vbp   0 10f
cwire_vbn   vbn   0 10f

xload    spike 0 0 vddl vddl spike_b sky130_fd_sc_hd__inv_1

* code bits through kit buffers
vc5      code5_d  0  {vdd * floor(code / 32)}
vc4      code4_d  0  {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vc3      code3_d  0  {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vc2      code2_d  0  {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vc1      code1_d  0  {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vc0      code0_d  0  {vdd * (code - 2 * floor(code / 2))}
xbc5     code5_d  0 0 vddl vddl code5 sky130_fd_sc_hd__buf_2
xbc4     code4_d  0 0 vddl vddl code4 sky130_fd_sc_hd__buf_2
xbc3     code3_d  0 0 vddl vddl code3 sky130_fd_sc_hd__buf_2
xbc2     code2_d  0 0 vddl vddl code2 sky130_fd_sc_hd__buf_2
xbc1     code1_d  0 0 vddl vddl code1 sky130_fd_sc_hd__buf_2
xbc0     code0_d  0 0 vddl vddl code0 sky130_fd_sc_hd__buf_2

* ramp start, latch cleared
.ic v(vmem) = {vstart}
.ic v(xoneshot.latch) = 0

* comparator trip at code 32, from threshold.sp
.csparam trip = {trip}

.control
set noaskquit
set trip = "$&trip"

*------------------------------------------------------------------------------
* Dead time at each current, from a ramp that starts below the trip
*------------------------------------------------------------------------------

* Each ramp starts 200 ns before the trip at the slope of its current on
* about 2 pF, from 10 to 300 mV below it. The comparator follows the slow
* ramps quasi-statically, so 10 mV is enough there. At 2 uA the run goes on
* after the reset to 0.4 V, the line through 0.1 and 0.4 V giving the
* voltage that the reset leaves.
*
* Every dead time is counted from 10 uV under the level at which the
* slowest ramp, 30 nA, fires: the peak of VMEM before RST leaves 0.15 V,
* below any switch threshold. The one-shot sets on COMP well below
* mid-rail, so that level can lie a fraction of a mV under the static trip
* of the threshold deck (0.3 mV at ff_hot), which the 30 nA ramp would
* reach only after its reset began.
foreach current 30n 100n 300n 1u 2u 5u 10u
  let slope  = $current / 2p
  let margin = slope * 200n
  if margin lt 0.01
    let margin = 0.01
  end
  if margin gt 0.3
    let margin = 0.3
  end
  let start = $trip - margin
  let tstop = 1.2 * margin / slope + 40n
  if $current = 2u
    let tstop = tstop + 0.5 / slope
  end
  alterparam iin = $current
  alterparam vstart = $&start
  reset
  tran 0.1n $&tstop 0 0.25n
  if $current = 30n
    meas tran tfire when v(rst)=0.15 rise=1
    meas tran trip_ramp max v(vmem) from=0 to=tfire
    echo "trip_ramp_v = $&trip_ramp"
    let crossing_level = trip_ramp - 10u
    set crossing = "$&crossing_level"
  end
  meas tran tcross when v(vmem)=$crossing rise=1
  meas tran trise  when v(rst)=v(half) rise=1
  meas tran tfall  when v(rst)=v(half) fall=1
  let t_d     = tfall - tcross
  let t_reset = tfall - trise
  echo "t_d_$current = $&t_d"
  echo "t_reset_$current = $&t_reset"
  if $current = 2u
    meas tran tlow  when v(vmem)=0.1 rise=1 td=tfall
    meas tran thigh when v(vmem)=0.4 rise=1 td=tfall
    let v_0 = 0.1 - 0.3 * (tlow - tfall) / (thigh - tlow)
    echo "v_0_v = $&v_0"
  end
end
.endc

.end
