* ALKIF powerup: references arrive after the supply, with the pixel on
*------------------------------------------------------------------------------
* powerup.sp   Calibration after VREF and IBIAS come up late
*------------------------------------------------------------------------------
* VDD ramps in 1 us with a 5 uA pixel already flowing. VREF and the bias
* current follow at 2 us, so VTH starts at 0 V and the comparator is high
* before the threshold exists. Reset is released at 4 us, and calibration
* must then end without FAIL and give the normal rate.

.include ../spice/alkif_neuron.spice
.include fixture.spice
.include logic.spice
.include config_default.spice

xlogic spike rst_a cfg_w1 cfg_w0 cfg_l2 cfg_l1 cfg_l0 fail_a done_a cal_d
+      code5_d code4_d code3_d code2_d code1_d code0_d
+      weight1_d weight0_d leak2_d leak1_d leak0_d calibration_logic

* supplies from zero, references late
.param tref = 2u
vdd    vdd   0 pwl(0 0 1u {vdd})
vddl   vddl  0 pwl(0 0 1u {vdd})
vrefs  vrefs 0 pwl(0 0 {tref} 0 {tref + 0.5u} {vref})
ibias  ibias 0 pwl(0 0 {tref} 0 {tref + 0.5u} 1u)

* pixel sink, present from the start
ipix   iin 0 5u

* reset from the bench through 50 ohm
vrst   rst_src 0 pwl(0 0 4u 0 4.0001u {vdd})
rrst   rst_src rst_a 50
crst   rst_a 0 1p

.control
set wr_singlescale
set wr_vecnames
save v(spike) v(rst_a) v(done_a) v(fail_a) v(code5_d) v(code4_d) v(code3_d) v(code2_d) v(code1_d) v(code0_d)
tran 1n 26u 0 2n
wrdata powerup.txt v(spike) v(rst_a) v(done_a) v(fail_a) v(code5_d) v(code4_d) v(code3_d) v(code2_d) v(code1_d) v(code0_d)
.endc
.end
