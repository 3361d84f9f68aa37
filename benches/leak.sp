ALKIF leak bench
*------------------------------------------------------------------------------
* leak.sp   leak current against VMEM at every LEAK code
*------------------------------------------------------------------------------

xdut   vddl 0 vbp leak2 leak1 leak0 vmem leak

*------------------------------------------------------------------------------
* Supplies and bias as in the neuron
*------------------------------------------------------------------------------

vdd    vdd   0 {vdd}
vddl   vddl  0 {vdd}

* 1 uA bench sink with 100 Mohm of output resistance and its cable
ibias  ibias 0 1u
rbias  ibias 0 100meg
cbias  ibias 0 1p
xbias  vdd 0 ibias vbp vbn bias

*------------------------------------------------------------------------------
* LEAK bits from kit buffers, as the logic drives them
*------------------------------------------------------------------------------

vbit2  bit2  0 0
vbit1  bit1  0 0
vbit0  bit0  0 0
xbuf2  bit2  0 0 vdd vdd leak2 sky130_fd_sc_hd__buf_2
xbuf1  bit1  0 0 vdd vdd leak1 sky130_fd_sc_hd__buf_2
xbuf0  bit0  0 0 vdd vdd leak0 sky130_fd_sc_hd__buf_2

* VMEM forced, swept and probed
vmem   vmem  0 0.3 ac 1

*------------------------------------------------------------------------------
* Measurements
*------------------------------------------------------------------------------

.control
op
let supply = v(vdd)
set supply = "$&supply"
let supply_na = -i(vddl) * 1e9
set supply_na = "$&supply_na"

* DC sweeps dc1 to dc8 and AC points ac1 to ac8, code 0 to 7
foreach code 0 1 2 3 4 5 6 7
  let bit2 = floor($code / 4)
  let bit1 = floor($code / 2) - 2 * bit2
  let bit0 = $code - 2 * floor($code / 2)
  let level2 = bit2 * $supply
  let level1 = bit1 * $supply
  let level0 = bit0 * $supply
  alter vbit2 dc = $&level2
  alter vbit1 dc = $&level1
  alter vbit0 dc = $&level0
  alter vmem dc = 0.25
  ac lin 1 10meg 10meg
  let load_ff = -imag(i(vmem)) / (2 * pi * 10meg) * 1e15
  dc vmem 0 0.65 0.005
  let leak_na = -i(vmem) * 1e9
end

* VMEM where code 7 reaches 95 % of its current at 0.3 V (point 60)
setplot dc8
let sat_level = 0.95 * leak_na[60]
meas dc leak_sat when leak_na = sat_level rise=1
let leak_sat_mv = leak_sat * 1000
set leak_sat_mv = "$&leak_sat_mv"

* leak_iv.txt, one column a code, read by the model
setplot new
let vmem_v = dc8.v(vmem)
setscale vmem_v
let code0_na = dc1.leak_na
let code1_na = dc2.leak_na
let code2_na = dc3.leak_na
let code3_na = dc4.leak_na
let code4_na = dc5.leak_na
let code5_na = dc6.leak_na
let code6_na = dc7.leak_na
let code7_na = dc8.leak_na
set wr_singlescale
set wr_vecnames
wrdata leak_iv.txt code0_na code1_na code2_na code3_na code4_na code5_na code6_na code7_na

* figures at 0.3 V (point 60), ramp means from 0 to 0.5 V (points 0 to 100)
let leak_off_na = vecmax(abs(code0_na))
let leak_1_na = code1_na[60]
let leak_2_na = code2_na[60]
let leak_4_na = code4_na[60]
let leak_7_na = code7_na[60]
let leak_1_ramp_na = mean(code1_na[0,100])
let leak_7_ramp_na = mean(code7_na[0,100])

* binary weights against code 1
let errors = vector(6)
let errors[0] = code2_na[60] / (2 * code1_na[60]) - 1
let errors[1] = code3_na[60] / (3 * code1_na[60]) - 1
let errors[2] = code4_na[60] / (4 * code1_na[60]) - 1
let errors[3] = code5_na[60] / (5 * code1_na[60]) - 1
let errors[4] = code6_na[60] / (6 * code1_na[60]) - 1
let errors[5] = code7_na[60] / (7 * code1_na[60]) - 1
let leak_weight_error_pct = vecmax(abs(errors)) * 100

let loads = vector(8)
let loads[0] = ac1.load_ff
let loads[1] = ac2.load_ff
let loads[2] = ac3.load_ff
let loads[3] = ac4.load_ff
let loads[4] = ac5.load_ff
let loads[5] = ac6.load_ff
let loads[6] = ac7.load_ff
let loads[7] = ac8.load_ff
let leak_load_ff = vecmax(loads)

print leak_off_na leak_1_na leak_2_na leak_4_na leak_7_na leak_1_ramp_na leak_7_ramp_na
print leak_weight_error_pct leak_load_ff
echo "leak_sat_mv = $leak_sat_mv"
echo "leak_supply_na = $supply_na"
.endc

.end
