* ALKIF startup: calibration from reset release, then the rate at 1 uA
*------------------------------------------------------------------------------
* startup.sp   Calibration time and calibrated rate at 1 uA
*------------------------------------------------------------------------------
* Reset is released with VMEM just below threshold, so the first spike comes
* as the calibration current is switched in. The pixel gives 1 uA, 100 nA or
* 5 uA before release and steps to 1 uA at 5 us, while it is parked.

* The analog operating point is solved once, and the logic settles at the
* start of the transient. At ss_cold the analog point and the logic's
* outputs otherwise take turns, each analog pass falling back to a
* transient operating point, for most of the run's time.
.option noopalter=1

.include ../spice/alkif_neuron.spice
.include fixture.spice
.include logic.spice
.include config_default.spice

* The logic's mode outputs hold 01 and 000 through every run, so after a
* reset d_cosim sends them no event and their bridges would start the next
* run at 0. The bench holds the mode lines itself.
.include modes_default.spice

xlogic spike rst_a cfg_w1 cfg_w0 cfg_l2 cfg_l1 cfg_l0 fail_a done_a cal_d
+      code5_d code4_d code3_d code2_d code1_d code0_d
+      logic_weight1 logic_weight0 logic_leak2 logic_leak1 logic_leak0 calibration_logic

* supplies and references (vddl feeds the bench logic and loads only)
vdd    vdd   0 {vdd}
vddl   vddl  0 {vdd}
vrefs  vrefs 0 {vref}
ibias  ibias 0 1u

.param irelease = 1u
.param trelease = 100n
.param vmem0    = {0.49 - irelease * trelease / 2p}

ipix   iin 0 pwl(0 {irelease} 5u {irelease} 5.1u 1u)

* reset from the bench through 50 ohm
vrst   rst_src 0 pwl(0 0 {trelease} 0 {trelease + 100p} {vdd})
rrst   rst_src rst_a 50
crst   rst_a 0 1p

.ic v(xdut.vmem) = {vmem0}

.control
set wr_singlescale
set wr_vecnames
save v(spike) v(rst_a) v(done_a) v(fail_a) v(cal_d) v(code5_d) v(code4_d) v(code3_d) v(code2_d) v(code1_d) v(code0_d)

alterparam irelease = 1u
reset
tran 1n 27u 0 2n
wrdata startup_1u.txt v(spike) v(rst_a) v(done_a) v(fail_a) v(code5_d) v(code4_d) v(code3_d) v(code2_d) v(code1_d) v(code0_d)

alterparam irelease = 0.1u
reset
tran 1n 27u 0 2n
wrdata startup_100n.txt v(spike) v(rst_a) v(done_a) v(fail_a) v(code5_d) v(code4_d) v(code3_d) v(code2_d) v(code1_d) v(code0_d)

alterparam irelease = 5u
reset
tran 1n 27u 0 2n
wrdata startup_5u.txt v(spike) v(rst_a) v(done_a) v(fail_a) v(code5_d) v(code4_d) v(code3_d) v(code2_d) v(code1_d) v(code0_d)
.endc
.end
