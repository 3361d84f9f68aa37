* ALKIF drift: trim code found at one supply and temperature limit, run at the other
*------------------------------------------------------------------------------
* drift.sp   Calibrated rate after a change of supply and temperature
*------------------------------------------------------------------------------
* The corner gives the process and passives only. The logic calibrates at
* -40 C and 1.62 V, and the neuron then runs at 85 C and 1.98 V with that
* code held; the second pair of runs does the reverse. With the code held
* the pixel gives 100 nA, then 1 uA, then 5 uA.

.include ../spice/alkif_neuron.spice
.include fixture.spice
.include logic.spice
.include config_default.spice

* The logic's mode outputs hold 01 and 000 through every run, so after a
* reset d_cosim sends them no event and their bridges would start the next
* run at 0. The bench holds the mode lines itself.
.include modes_default.spice

xlogic spike rst_a cfg_w1 cfg_w0 cfg_l2 cfg_l1 cfg_l0 fail_a done_a fsm_cal
+      fsm_code5 fsm_code4 fsm_code3 fsm_code2 fsm_code1 fsm_code0
+      logic_weight1 logic_weight0 logic_leak2 logic_leak1 logic_leak0 calibration_logic

* supplies and references (vddl feeds the bench logic and loads only)
vdd    vdd   0 {vdd}
vddl   vddl  0 {vdd}
vrefs  vrefs 0 {vref}
ibias  ibias 0 1u

* code from the logic while it calibrates, held by the bench afterwards.
* Braces would be pasted in as text without brackets, so the parameters are
* written bare.
.param hold = 0
.param bit5 = 0 bit4 = 0 bit3 = 0 bit2 = 0 bit1 = 0 bit0 = 0
bcal   cal_d   0 v = (1 - hold) * v(fsm_cal)
bcode5 code5_d 0 v = hold * bit5 * vdd + (1 - hold) * v(fsm_code5)
bcode4 code4_d 0 v = hold * bit4 * vdd + (1 - hold) * v(fsm_code4)
bcode3 code3_d 0 v = hold * bit3 * vdd + (1 - hold) * v(fsm_code3)
bcode2 code2_d 0 v = hold * bit2 * vdd + (1 - hold) * v(fsm_code2)
bcode1 code1_d 0 v = hold * bit1 * vdd + (1 - hold) * v(fsm_code1)
bcode0 code0_d 0 v = hold * bit0 * vdd + (1 - hold) * v(fsm_code0)

* pixel sink, sensed for the post script
.param level1 = 1u level2 = 1u level3 = 1u
vpix   iin pixs 0
ipix   pixs 0 pwl(0 {level1} 70u {level1} 70.1u {level2} 78u {level2} 78.1u {level3})

* reset from the bench through 50 ohm
.param trelease = 100n
vrst   rst_src 0 pwl(0 0 {trelease} 0 {trelease + 100p} {vdd})
rrst   rst_src rst_a 50
crst   rst_a 0 1p

.param vmem0 = 0.44
.ic v(xdut.vmem) = {vmem0}

.control
set wr_singlescale
set wr_vecnames
save v(spike) v(rst_a) v(done_a) v(fail_a) v(code5_d) v(code4_d) v(code3_d) v(code2_d) v(code1_d) v(code0_d) i(vpix)

foreach limit 1 2
  * calibrate at this limit
  if $limit = 1
    set side = cold
    alterparam vdd = 1.62
    set half = 0.81
  else
    set side = hot
    alterparam vdd = 1.98
    set half = 0.99
  end
  alterparam hold = 0
  alterparam level1 = 1u
  alterparam level2 = 1u
  alterparam level3 = 1u
  alterparam vmem0 = 0.44
  reset
  if $limit = 1
    option temp = -40
  else
    option temp = 85
  end
  tran 1n 18u 0 2n
  wrdata drift_cal_{$side}.txt v(spike) v(rst_a) v(done_a) v(fail_a) v(code5_d) v(code4_d) v(code3_d) v(code2_d) v(code1_d) v(code0_d)

  * code at the end of the calibration run
  meas tran held5 find v(code5_d) at=17.9u
  meas tran held4 find v(code4_d) at=17.9u
  meas tran held3 find v(code3_d) at=17.9u
  meas tran held2 find v(code2_d) at=17.9u
  meas tran held1 find v(code1_d) at=17.9u
  meas tran held0 find v(code0_d) at=17.9u
  let b5 = held5 gt $half
  let b4 = held4 gt $half
  let b3 = held3 gt $half
  let b2 = held2 gt $half
  let b1 = held1 gt $half
  let b0 = held0 gt $half

  * run at the other limit with the code held
  if $limit = 1
    alterparam vdd = 1.98
  else
    alterparam vdd = 1.62
  end
  alterparam hold = 1
  alterparam bit5 = $&b5
  alterparam bit4 = $&b4
  alterparam bit3 = $&b3
  alterparam bit2 = $&b2
  alterparam bit1 = $&b1
  alterparam bit0 = $&b0
  alterparam level1 = 100n
  alterparam level2 = 1u
  alterparam level3 = 5u
  alterparam vmem0 = 0
  reset
  if $limit = 1
    option temp = 85
  else
    option temp = -40
  end
  tran 1n 82u 0 2n
  wrdata drift_run_{$side}.txt v(spike) v(code5_d) v(code4_d) v(code3_d) v(code2_d) v(code1_d) v(code0_d) i(vpix)
end
.endc
.end
