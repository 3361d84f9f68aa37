* ALKIF mode calibration: start-up with weight 2 and the leak at 70 nA set
*------------------------------------------------------------------------------
* mode_calibration.sp   Calibration and rate with the modes set before release
*------------------------------------------------------------------------------
* WEIGHT = 11 and LEAK = 111 stand at the logic's inputs before rst_n rises.
* Calibration must still run at weight 1 with the leak off, and after DONE
* the rate at 1 uA follows (2 * 1 uA - 70 nA) * 1 MHz/uA.

* At ss_cold the analog operating point and the logic's outputs took turns
* without settling until ngspice gave up, so the operating point is solved
* once and the logic settles at the start of the transient.
.option noopalter=1

.include ../spice/alkif_neuron.spice
.include fixture.spice
.include logic.spice

xlogic spike rst_a cfg_w1 cfg_w0 cfg_l2 cfg_l1 cfg_l0 fail_a done_a cal_d
+      code5_d code4_d code3_d code2_d code1_d code0_d
+      weight1_d weight0_d leak2_d leak1_d leak0_d calibration_logic

* supplies and references (vddl feeds the bench logic and loads only)
vdd    vdd   0 {vdd}
vddl   vddl  0 {vdd}
vrefs  vrefs 0 {vref}
ibias  ibias 0 1u

* The configuration is written 20 ns into reset, 80 ns before rst_n rises
vcfg_w1 cfg_w1 0 pwl(0 0 20n 0 20.1n {vdd})
vcfg_w0 cfg_w0 0 {vdd}
vcfg_l2 cfg_l2 0 pwl(0 0 20n 0 20.1n {vdd})
vcfg_l1 cfg_l1 0 pwl(0 0 20n 0 20.1n {vdd})
vcfg_l0 cfg_l0 0 pwl(0 0 20n 0 20.1n {vdd})

.param trelease = 100n
.param vmem0    = {0.49 - 1u * trelease / 2p}

* pixel sink
vpix   iin pixs 0
ipix   pixs 0 1u

* reset from the bench through 50 ohm
vrst   rst_src 0 pwl(0 0 {trelease} 0 {trelease + 100p} {vdd})
rrst   rst_src rst_a 50
crst   rst_a 0 1p

.ic v(xdut.vmem) = {vmem0}

.control
set wr_singlescale
set wr_vecnames
save v(spike) v(rst_a) v(done_a) v(fail_a) i(vpix) v(cfg_w1) v(cfg_w0) v(cfg_l2) v(cfg_l1) v(cfg_l0)
tran 1n 21u 0 2n
wrdata mode_calibration.txt v(spike) v(rst_a) v(done_a) v(fail_a) i(vpix)
+ v(cfg_w1) v(cfg_w0) v(cfg_l2) v(cfg_l1) v(cfg_l0)
.endc
.end
