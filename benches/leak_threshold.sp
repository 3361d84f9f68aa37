* ALKIF leak threshold: 50 nA below a 70 nA leak never fires
*------------------------------------------------------------------------------
* leak_threshold.sp   Spikes in 200 us at 50 nA with LEAK 111
*------------------------------------------------------------------------------
* The first 20 us let the mirror and VMEM settle; the post script counts
* spikes over the 200 us after them.

* KLU solves the extracted neuron about a quarter faster, with the same
* spike times. The benches with the logic in d_cosim keep the default
* solver, because with KLU their operating point at ss_cold did not settle.
.option klu

.include ../spice/alkif_neuron.spice
.include fixture.spice

* supplies and references (vddl feeds the bench logic and loads only)
vdd    vdd   0 {vdd}
vddl   vddl  0 {vdd}
vrefs  vrefs 0 {vref}
ibias  ibias 0 1u

* pixel sink
ipix   iin 0 50n

* code 32, weight 1, LEAK 111
vcal   cal_d   0 0
vc5    code5_d 0 {vdd}
vc4    code4_d 0 0
vc3    code3_d 0 0
vc2    code2_d 0 0
vc1    code1_d 0 0
vc0    code0_d 0 0
vw1    weight1_d 0 0
vw0    weight0_d 0 {vdd}
vl2    leak2_d 0 {vdd}
vl1    leak1_d 0 {vdd}
vl0    leak0_d 0 {vdd}

.ic v(xdut.vmem) = 0

.control
set wr_singlescale
set wr_vecnames
save v(spike) v(vdd) v(xdut.vmem) v(xdut.vth)
tran 10n 221u 0 50n
wrdata leak_threshold.txt v(spike) v(vdd) v(xdut.vmem) v(xdut.vth)
.endc
.end
