* ALKIF leak rate: effective leak from the rate at 1 uA
*------------------------------------------------------------------------------
* leak_rate.sp   Rate at 1 uA, code 32, with LEAK 000, 001 and 111
*------------------------------------------------------------------------------

.include ../spice/alkif_neuron.spice
.include fixture.spice

* supplies and references (vddl feeds the bench logic and loads only)
vdd    vdd   0 {vdd}
vddl   vddl  0 {vdd}
vrefs  vrefs 0 {vref}
ibias  ibias 0 1u

* pixel sink, sensed for the post script
vpix   iin pixs 0
ipix   pixs 0 1u

* code 32, weight 1
vcal   cal_d   0 0
vc5    code5_d 0 {vdd}
vc4    code4_d 0 0
vc3    code3_d 0 0
vc2    code2_d 0 0
vc1    code1_d 0 0
vc0    code0_d 0 0
vw1    weight1_d 0 0
vw0    weight0_d 0 {vdd}

* LEAK 000 to 8 us, 001 to 16 us, then 111
vl2    leak2_d 0 pwl(0 0 16u 0 16.1u {vdd})
vl1    leak1_d 0 pwl(0 0 16u 0 16.1u {vdd})
vl0    leak0_d 0 pwl(0 0  8u 0  8.1u {vdd})

.ic v(xdut.vmem) = 0

.control
set wr_singlescale
set wr_vecnames
save v(spike) i(vpix) v(weight1_d) v(weight0_d) v(leak2_d) v(leak1_d) v(leak0_d)

* the transfer bench's step, since LEAK 001 moves the rate by 1 % only
tran 1n 24u 0 0.25n
wrdata leak_rate.txt v(spike) i(vpix) v(weight1_d) v(weight0_d) v(leak2_d) v(leak1_d) v(leak0_d)
.endc
.end
