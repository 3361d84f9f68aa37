* ALKIF step: calibrated response to a pixel step from 100 nA to 5 uA and back
*------------------------------------------------------------------------------
* step.sp   Pixel step response after calibration
*------------------------------------------------------------------------------
* Calibration runs as in the startup bench with the pixel at 100 nA. The
* 100 nA level lasts four periods past the 20 us start-up limit before the
* step to 5 uA, and four periods after the step back.

.include ../spice/alkif_neuron.spice
.include fixture.spice
.include logic.spice
.include config_default.spice

xlogic spike rst_a cfg_w1 cfg_w0 cfg_l2 cfg_l1 cfg_l0 fail_a done_a cal_d
+      code5_d code4_d code3_d code2_d code1_d code0_d
+      weight1_d weight0_d leak2_d leak1_d leak0_d calibration_logic

* supplies and references (vddl feeds the bench logic and loads only)
vdd    vdd   0 {vdd}
vddl   vddl  0 {vdd}
vrefs  vrefs 0 {vref}
ibias  ibias 0 1u

.param trelease = 100n

* pixel sink with 100 ns edges, sensed for the post script
vpix   iin pixs 0
ipix   pixs 0 pwl(0 0.1u  60u 0.1u  60.1u 5u  66u 5u  66.1u 0.1u)

* reset from the bench through 50 ohm
vrst   rst_src 0 pwl(0 0 {trelease} 0 {trelease + 100p} {vdd})
rrst   rst_src rst_a 50
crst   rst_a 0 1p

.ic v(xdut.vmem) = 0.44

.control
set wr_singlescale
set wr_vecnames
save v(spike) v(rst_a) v(done_a) v(fail_a) i(vpix)
tran 1n 112u 0 0.25n
wrdata step.txt v(spike) v(rst_a) v(done_a) v(fail_a) i(vpix)
.endc
.end
