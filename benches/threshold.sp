ALKIF threshold: trim DAC levels and comparator trip
*------------------------------------------------------------------------------
* threshold.sp   Threshold of every code and trip at code 32
*------------------------------------------------------------------------------

.param vref = 1.0

*------------------------------------------------------------------------------
* Supplies, reference and bias
*------------------------------------------------------------------------------

vdd      vdd      0  {vdd}
vddl     vddl     0  {vdd}
vhalf    half     0  {vdd/2}
vrefs    vrefs    0  {vref}
rref     vrefs    vref  100
ibias    ibias    0  1u
xbias    vdd 0 ibias vbp vbn                                 bias

*------------------------------------------------------------------------------
* DAC and comparator as the neuron holds them
*------------------------------------------------------------------------------

xdac     vdd 0 vref code5 code4 code3 code2 code1 code0 vth  trim_dac
xcompare vdd 0 vmem vth vbp comp                             comparator
vmem     vmem     0  0
cwire_vth vth     0  10f

* Code bits through kit buffers, decoded from the level of vcode so that
* one DC sweep steps through every code.
vcode    code     0  0
bc5      code5_d  0  v = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
bc4      code4_d  0  v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bc3      code3_d  0  v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bc2      code2_d  0  v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bc1      code1_d  0  v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bc0      code0_d  0  v = {vdd} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
xbc5     code5_d  0 0 vddl vddl code5 sky130_fd_sc_hd__buf_2
xbc4     code4_d  0 0 vddl vddl code4 sky130_fd_sc_hd__buf_2
xbc3     code3_d  0 0 vddl vddl code3 sky130_fd_sc_hd__buf_2
xbc2     code2_d  0 0 vddl vddl code2 sky130_fd_sc_hd__buf_2
xbc1     code1_d  0 0 vddl vddl code1 sky130_fd_sc_hd__buf_2
xbc0     code0_d  0 0 vddl vddl code0 sky130_fd_sc_hd__buf_2

.control
set noaskquit

*------------------------------------------------------------------------------
* Threshold of every code
*------------------------------------------------------------------------------

dc vcode 0 63 1
let levels = v(vth)
let code = 0
while code lt 64
  let level = levels[code]
  echo "vth_$&code = $&level"
  let code = code + 1
end

*------------------------------------------------------------------------------
* Trip at code 32
*------------------------------------------------------------------------------

* A coarse sweep finds the trip and a fine one resolves it, because the
* comparator's high gain costs gmin stepping at most points.
alter vcode dc = 32
let low  = levels[32] - 0.05
let high = levels[32] + 0.05
dc vmem $&low $&high 0.001
meas dc vnear when v(comp)=v(half) rise=1
let low  = vnear - 0.001
let high = vnear + 0.001
dc vmem $&low $&high 0.00005
meas dc vtrip when v(comp)=v(half) rise=1
let v_os = vtrip - v(vth)[0]
echo "trip_v = $&vtrip"
echo "v_os_v = $&v_os"
.endc

.end
