* ALKIF conversion: calibrated rate at 5 uA, 1 uA, 10 uA and 100 nA
*------------------------------------------------------------------------------
* conversion.sp   Calibrated rate error after start-up
*------------------------------------------------------------------------------
* Calibration runs as in the startup bench. The pixel then steps at fixed
* times after the 20 us start-up limit. The post script finds the steps from
* the pixel current and reads each level over its last periods.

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

* pixel sink, sensed for the post script
vpix   iin pixs 0
* The first level runs 7 us past the start-up limit, so a calibration that
* ends at 20 us still leaves it six spikes.
ipix   pixs 0 pwl(0 1u  27u 1u  27.1u 5u  29u 5u  29.1u 1u  36u 1u  36.1u 10u  40u 10u  40.1u 0.1u)

* reset from the bench through 50 ohm
vrst   rst_src 0 pwl(0 0 {trelease} 0 {trelease + 100p} {vdd})
rrst   rst_src rst_a 50
crst   rst_a 0 1p

.ic v(xdut.vmem) = 0.44

.control
set wr_singlescale
set wr_vecnames
save v(spike) v(rst_a) v(done_a) v(fail_a) i(vpix)
tran 1n 110u 0 2n
wrdata conversion.txt v(spike) v(rst_a) v(done_a) v(fail_a) i(vpix)
.endc
.end
