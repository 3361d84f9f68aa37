ALKIF calibration logic smoke test
*------------------------------------------------------------------------------
* cal_smoke.sp   Calibration logic smoke test in d_cosim
*------------------------------------------------------------------------------

.param vdd        = 1.8
.param ineuron    = {2p * 116.5 / 256 / 497n}

*------------------------------------------------------------------------------
* Logic under test
*------------------------------------------------------------------------------

.model cal_logic d_cosim simulation="build/cosim/alkif_cal_cosim.so" delay=300p

acal [cfg_l2 cfg_l1 cfg_l0 cfg_w1 cfg_w0 spike rst_n clk]
+    [leak2 leak1 leak0 weight1 weight0 fail done cal code5 code4 code3 code2 code1 code0] cal_logic

*------------------------------------------------------------------------------
* Bridges
*------------------------------------------------------------------------------

.model bridge_in  adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=100p fall_delay=100p
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p
.model bridge_bit dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=100p t_fall=100p

arst   [rst_a]   [rst_n] bridge_in
aspike [spike_a] [spike] bridge_in

aout [fail done cal] [fail_a done_a cal_a] bridge_out
abit [code5 code4 code3 code2 code1 code0] [c5 c4 c3 c2 c1 c0] bridge_bit
amode [weight1 weight0 leak2 leak1 leak0] [w1 w0 l2 l1 l0] bridge_bit

* weight 2 and the leak at 70 nA asked for, which reach w1 .. l0 at DONE
vcfg_high cfg_high 0 {vdd}
acfg [cfg_high cfg_high cfg_high cfg_high cfg_high] [cfg_w1 cfg_w0 cfg_l2 cfg_l1 cfg_l0] bridge_in

*------------------------------------------------------------------------------
* Clock
*------------------------------------------------------------------------------

* The control input drops the oscillator to 1 Hz once done rises, so the
* logic sees no clock edge after calibration.
.model clock_osc d_osc cntl_array=[-1 0.25 0.75 2] freq_array=[100Meg 100Meg 1 1]
+ duty_cycle=0.5 init_phase=0 rise_delay=100p fall_delay=100p

aclk  clock_ctl clk clock_osc
adone [done] [clock_ctl] bridge_bit

*------------------------------------------------------------------------------
* Reset
*------------------------------------------------------------------------------

vrst rst_src 0 pwl 0 0 1u 0 1.001u {vdd}
rrst rst_src rst_a 50
crst rst_a 0 1p

*------------------------------------------------------------------------------
* Behavioural neuron
*------------------------------------------------------------------------------

* 2 pF integrated to VTH = (96 + code) / 256, reset by a 1.5 ns spike. The
* current puts 2 MHz between codes 20 and 21.
bvth vth 0 V = (96 + 32*v(c5) + 16*v(c4) + 8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0)) / 256

iint 0 mem {ineuron}
cmem mem 0 2p
.ic v(mem)=0
sreset mem 0 spike_a 0 switch_reset
.model switch_reset sw vt={vdd/2} vh=0.1 ron=10 roff=1e12

bcmp cmp 0 V = {vdd/2} * (1 + tanh(400 * (v(mem) - v(vth))))
aone cmp NULL NULL spike_a spike_pulse
.model spike_pulse oneshot cntl_array=[-1 1] pw_array=[1.5n 1.5n] clk_trig={vdd/2}
+ pos_edge_trig=true out_low=0 out_high={vdd} rise_time=100p fall_time=100p
+ rise_delay=300p fall_delay=100p retrig=false

*------------------------------------------------------------------------------
* Run
*------------------------------------------------------------------------------

.control
set noaskquit

save done_a fail_a cal_a c5 c4 c3 c2 c1 c0 w1 w0 l2 l1 l0 mem
tran 1n 20u
meas tran done_us when v(done_a)=0.9 rise=1
meas tran weight_during find v(w1) at=5u
let done_us     = done_us * 1e6
let last        = length(time) - 1
let final_code  = 32*c5[last] + 16*c4[last] + 8*c3[last] + 4*c2[last] + 2*c1[last] + c0[last]
let final_fail  = fail_a[last] / 1.8
let final_modes = 16*w1[last] + 8*w0[last] + 4*l2[last] + 2*l1[last] + l0[last]
print done_us final_code final_fail weight_during final_modes
rusage totaltime accept

alterparam ineuron = 0
reset
tran 1n 20u
meas tran quiet_done_us when v(done_a)=0.9 rise=1
let quiet_done_us = quiet_done_us * 1e6
let last          = length(time) - 1
let quiet_code    = 32*c5[last] + 16*c4[last] + 8*c3[last] + 4*c2[last] + 2*c1[last] + c0[last]
let quiet_fail    = fail_a[last] / 1.8
print quiet_done_us quiet_code quiet_fail
rusage totaltime accept
.endc

.end
