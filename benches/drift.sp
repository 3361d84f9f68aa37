* ALKIF drift: trim code found at one supply and temperature limit, run at the other
*------------------------------------------------------------------------------
* drift.sp   Calibrated rate after a change of supply and temperature
*------------------------------------------------------------------------------
* The corner gives the process and passives only. The logic calibrates at
* -40 C and vdd_cold, and the neuron then runs at 85 C and vdd_hot with that
* code held; the second pair of runs does the reverse. With the code held
* the pixel gives 100 nA, then 1 uA, then 5 uA.

* The analog operating point is solved once, and the logic settles at the
* start of the transient. At ss with the passives low the analog point and
* the logic's outputs otherwise take turns without end.
.option noopalter=1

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
.param tlevel2 = 70u tlevel3 = 78u
vpix   iin pixs 0
ipix   pixs 0 pwl(0 {level1} {tlevel2} {level1} {tlevel2 + 0.1u} {level2} {tlevel3} {level2} {tlevel3 + 0.1u} {level3})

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

* supply at each temperature limit
set vdd_cold = 1.62
set vdd_hot  = 1.98

foreach limit 1 2
  * calibrate at this limit
  if $limit = 1
    set side = cold
    set supply = $vdd_cold
    set other = $vdd_hot
  else
    set side = hot
    set supply = $vdd_hot
    set other = $vdd_cold
  end
  alterparam vdd = $supply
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
  let half = $supply / 2
  let b5 = held5 gt half
  let b4 = held4 gt half
  let b3 = held3 gt half
  let b2 = held2 gt half
  let b1 = held1 gt half
  let b0 = held0 gt half

  * run at the other limit with the code held, 100 nA first. Its 10 us
  * periods read the same within 0.3 ns with 2 ns and 5 ns steps, so the
  * longer step is taken.
  alterparam vdd = $other
  alterparam hold = 1
  alterparam bit5 = $&b5
  alterparam bit4 = $&b4
  alterparam bit3 = $&b3
  alterparam bit2 = $&b2
  alterparam bit1 = $&b1
  alterparam bit0 = $&b0
  alterparam level1 = 100n
  alterparam level2 = 100n
  alterparam level3 = 100n
  alterparam vmem0 = 0
  reset
  if $limit = 1
    option temp = 85
  else
    option temp = -40
  end
  tran 1n 70u 0 5n
  wrdata drift_run_{$side}.txt v(spike) v(code5_d) v(code4_d) v(code3_d) v(code2_d) v(code1_d) v(code0_d) i(vpix)

  * then 1 uA and 5 uA in a run of their own. Steps of 2 ns let some
  * periods at 5 uA read up to 1.7 ns short, because the comparator's first
  * stage then lags too little, so this run takes 1 ns steps.
  alterparam level1 = 1u
  alterparam level2 = 5u
  alterparam level3 = 5u
  alterparam tlevel2 = 8u
  alterparam tlevel3 = 1
  reset
  tran 1n 12u 0 1n
  wrdata drift_fast_{$side}.txt v(spike) v(code5_d) v(code4_d) v(code3_d) v(code2_d) v(code1_d) v(code0_d) i(vpix)
  alterparam tlevel2 = 70u
  alterparam tlevel3 = 78u
end
.endc
.end
