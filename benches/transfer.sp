* ALKIF transfer: untrimmed rate at fixed trim codes
*------------------------------------------------------------------------------
* transfer.sp   Untrimmed rate and trim reach
*------------------------------------------------------------------------------

* KLU solves the extracted neuron about a quarter faster, with the same
* spike times. The benches with the logic in d_cosim keep the default
* solver, because with KLU their operating point at ss_cold did not settle.
.option klu

.include ../spice/alkif_neuron.spice
.include fixture.spice
.include modes_default.spice

* supplies and references (vddl feeds the bench logic and loads only)
vdd    vdd   0 {vdd}
vddl   vddl  0 {vdd}
vrefs  vrefs 0 {vref}
ibias  ibias 0 1u

.param ipix = 1u
.param code = 32

* pixel sink
ipix   iin 0 {ipix}

* static logic levels
vcal   cal_d   0 0
vc5    code5_d 0 {vdd * floor(code / 32)}
vc4    code4_d 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vc3    code3_d 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vc2    code2_d 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vc1    code1_d 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vc0    code0_d 0 {vdd * (code - 2 * floor(code / 2))}

* Each run starts VMEM 40 mV below its code's threshold, so the first spike,
* which the measurement leaves out, comes within a fifth of a period.
.param vmem0 = {0.96 * (96 + code) / 256 - 0.04}
.ic v(xdut.vmem) = {vmem0}

.control
set wr_singlescale
set wr_vecnames
save v(spike)

* A 0.25 ns largest step resolves the 1.1 ns reset. At 1 ns, ngspice stepped
* over part of some pulses and left runt resets with VMEM up to 0.17 V.

* code 32 at 1, 2 and 5 uA
alterparam code = 32
alterparam ipix = 1u
reset
tran 1n 7u 0 0.25n
wrdata transfer_c32_1u.txt v(spike)

alterparam ipix = 2u
reset
tran 1n 3.5u 0 0.25n
wrdata transfer_c32_2u.txt v(spike)

alterparam ipix = 5u
reset
tran 1n 1.7u 0 0.25n
wrdata transfer_c32_5u.txt v(spike)

* code 32 at 100 nA
alterparam ipix = 0.1u
reset
tran 10n 40u 0 0.25n
wrdata transfer_c32_100n.txt v(spike)

* trim reach at 2 uA
alterparam ipix = 2u
alterparam code = 0
reset
tran 1n 3u 0 0.25n
wrdata transfer_c0_2u.txt v(spike)

alterparam code = 63
reset
tran 1n 5u 0 0.25n
wrdata transfer_c63_2u.txt v(spike)
.endc
.end
