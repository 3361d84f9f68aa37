ALKIF neuron at 1 uA and code 32
*------------------------------------------------------------------------------
* neuron_1u.sp   Untrimmed rate of the transistor neuron at 1 uA
*------------------------------------------------------------------------------

.include ../spice/alkif_neuron.spice
.include fixture.spice

* supplies and references (vddl feeds the bench logic and loads only)
vdd    vdd   0 {vdd}
vddl   vddl  0 {vdd}
vrefs  vrefs 0 {vref}
ibias  ibias 0 1u

* pixel sink
ipix   iin 0 1u

.param weight_code = 1
.param leak_code   = 0

* modes
vw1    weight1_d 0 {vdd * floor(weight_code / 2)}
vw0    weight0_d 0 {vdd * (weight_code - 2 * floor(weight_code / 2))}
vl2    leak2_d   0 {vdd * floor(leak_code / 4)}
vl1    leak1_d   0 {vdd * (floor(leak_code / 2) - 2 * floor(leak_code / 4))}
vl0    leak0_d   0 {vdd * (leak_code - 2 * floor(leak_code / 2))}

* code 32
vcal   cal_d   0 0
vc5    code5_d 0 {vdd}
vc4    code4_d 0 0
vc3    code3_d 0 0
vc2    code2_d 0 0
vc1    code1_d 0 0
vc0    code0_d 0 0

.ic v(xdut.vmem) = 0

.control
set wr_singlescale
set wr_vecnames
save v(spike)

* the transfer bench's step, so that reset pulses are resolved alike
tran 1n 8u 0 0.25n
wrdata neuron_1u.txt v(spike)
.endc

.end
