* ALKIF weight conversion: calibrated rate at weights 2 and 0.5
*------------------------------------------------------------------------------
* weight_conversion.sp   Calibrated rate error with the synaptic weight set
*------------------------------------------------------------------------------
* WEIGHT = 00 stands at the logic's inputs from the start, so calibration
* runs at the default weight 1 and weight 0.5 reaches the synapse at DONE,
* with the pixel at 100 nA (50 nA on the membrane). With the clock stopped,
* the configuration then asks for weight 2 at 2.5 uA and 5 uA (5 and 10 uA).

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

.param trelease = 100n

* WEIGHT 00 to 100 us, then 11; leak off
vcfg_w1 cfg_w1 0 pwl(0 0 100u 0 100.1u {vdd})
vcfg_w0 cfg_w0 0 pwl(0 0 100u 0 100.1u {vdd})
vcfg_l2 cfg_l2 0 0
vcfg_l1 cfg_l1 0 0
vcfg_l0 cfg_l0 0 0

* pixel sink, sensed for the post script. The slow level holds 50 kHz, so it
* runs about 85 us from DONE for its fourth spike.
vpix   iin pixs 0
ipix   pixs 0 pwl(0 0.1u  100u 0.1u  100.1u 2.5u  103u 2.5u  103.1u 5u)

* reset from the bench through 50 ohm
vrst   rst_src 0 pwl(0 0 {trelease} 0 {trelease + 100p} {vdd})
rrst   rst_src rst_a 50
crst   rst_a 0 1p

.ic v(xdut.vmem) = 0.44

.control
set wr_singlescale
set wr_vecnames
save v(spike) v(rst_a) v(done_a) v(fail_a) i(vpix) v(cfg_w1) v(cfg_w0) v(cfg_l2) v(cfg_l1) v(cfg_l0)
tran 1n 106u 0 2n
wrdata weight_conversion.txt v(spike) v(rst_a) v(done_a) v(fail_a) i(vpix)
+ v(cfg_w1) v(cfg_w0) v(cfg_l2) v(cfg_l1) v(cfg_l0)
.endc
.end
