*------------------------------------------------------------------------------
* logic.spice   Calibration logic in d_cosim with its bridges
*------------------------------------------------------------------------------
* A bench places it between the fixture's logic-side nodes, gives the reset
* waveform on rst_a and the mode configuration on cfg_w1 .. cfg_l0
* (config_default.spice holds weight 1 and the leak off):
*   xlogic spike rst_a cfg_w1 cfg_w0 cfg_l2 cfg_l1 cfg_l0 fail_a done_a cal_d
*   + code5_d code4_d code3_d code2_d code1_d code0_d
*   + weight1_d weight0_d leak2_d leak1_d leak0_d calibration_logic

.subckt calibration_logic spike rst_a cfg_w1 cfg_w0 cfg_l2 cfg_l1 cfg_l0 fail_a done_a cal_d
+ code5_d code4_d code3_d code2_d code1_d code0_d weight1_d weight0_d leak2_d leak1_d leak0_d

.model cal_logic d_cosim simulation="$ROOT/build/cosim/alkif_cal_cosim.so" delay=300p

acal [l_cfg_l2 l_cfg_l1 l_cfg_l0 l_cfg_w1 l_cfg_w0 l_spike l_rst_n l_clk]
+    [l_leak2 l_leak1 l_leak0 l_weight1 l_weight0 l_fail l_done l_cal
+     l_code5 l_code4 l_code3 l_code2 l_code1 l_code0] cal_logic

* bridges with explicit edges and delays
.model bridge_in  adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=100p fall_delay=100p
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p
.model bridge_bit dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=100p t_fall=100p

arst   [rst_a] [l_rst_n] bridge_in
aspike [spike] [l_spike] bridge_in
acfg   [cfg_w1 cfg_w0 cfg_l2 cfg_l1 cfg_l0] [l_cfg_w1 l_cfg_w0 l_cfg_l2 l_cfg_l1 l_cfg_l0] bridge_in
aout   [l_fail l_done l_cal l_code5 l_code4 l_code3 l_code2 l_code1 l_code0
+       l_weight1 l_weight0 l_leak2 l_leak1 l_leak0]
+      [fail_a done_a cal_d code5_d code4_d code3_d code2_d code1_d code0_d
+       weight1_d weight0_d leak2_d leak1_d leak0_d] bridge_out

* 100 MHz bench clock, dropped to 1 Hz once done rises so that the logic sees
* no edge after calibration
.model clock_osc d_osc cntl_array=[-1 0.25 0.75 2] freq_array=[100Meg 100Meg 1 1]
+ duty_cycle=0.5 init_phase=0 rise_delay=100p fall_delay=100p
aclk   clock_ctl l_clk clock_osc
adone  [l_done] [clock_ctl] bridge_bit

.ends calibration_logic
