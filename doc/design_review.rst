..
   design_review.rst   Review findings, fixes and the runs that cover them

===================
ALKIF design review
===================

1. Findings
===========

The plan was read against the specification by reviewers who had no part in
it, in four rounds. The first round (R1 to R7) was fixed in the plan before
any circuit was drawn. The second round (C1 to C5) came after the first
transistor cut, the third (L1 to L5) before the layout, the model and the
logic, and the fourth (M1 to M5) before the weight and the leak. Each finding below keeps its failing case, its severity,
the fix and the test or run that covers it. Figures name their bench and
corner.

The first table gives the findings of the first round.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With pfet_01v8 in the synapse, the bias nfet sits in triode and the
       mirror keeps about 1 UT of V_SD at 100 nA, so matching fails and IN
       falls to 0.14 to 0.24 V at 10 uA, ss_cold.
     - high
     - All four synapse PMOS are pfet_01v8_lvt. V_SD of both mirror devices
       is held at 100 mV or more from 30 nA to 10 uA.
     - synapse bench (vsd_min_mv, bias_sat_margin_mv, in_10u_v) at every
       corner; rows synapse_accuracy, matching, synapse_startup
   * - R2
     - A pfet_01v8 comparator pair cuts its tail off at code 63, ss_cold, so
       the comparator delay moves with the code.
     - high
     - pfet_01v8_lvt input pair and tail, decision from 0.35 to 0.65 V with
       the tail 100 mV above saturation at ss_cold.
     - comparator bench (tail_margin_mv at 0.621 V); rows trim_reach_low
       and startup_* at ss_cold
   * - R3
     - Block budgets did not add up: a synapse at +2 % at 2 uA and -2 % at
       100 nA met its own budget and left -3.9 % after calibration.
     - high
     - A budget on the charge a spike at a fixed code, Q = I * T, within
       2 % of Q(2 uA) at 100 nA and 5 uA and 1 % at 1 uA. The synapse gain
       stays within 0.5 % of its 2 uA value.
     - transfer bench (q_flat_*_pct); synapse bench (gain_ratio_*_pct);
       conversion rows
   * - R4
     - 0.2 pF of load on VMEM beyond the MIM puts the untrimmed rate 11 %
       low at tt.
     - medium
     - Load beyond the MIM at most 0.1 pF. The model takes C_m from the
       loaded node.
     - rows transfer_typical and trim_reach_high; model_agreement (not
       built yet)
   * - R5
     - CODE and CAL move 20 to 40 ns after a spike, so the first period
       after DONE or a current step is 10 to 15 % short.
     - medium
     - Rates are measured from the second spike after DONE or a step.
     - spike-rate tests with a short first period; startup and conversion
       measurements
   * - R6
     - A 100 MHz clock through transistor buffers costs 11 to 18 min a
       corner in the conversion bench.
     - medium
     - The clock is an event-driven source into the logic only and drops
       to 1 Hz once DONE rises. Faults aim at short benches.
     - CI wall time with the results in the README
   * - R7
     - The correctable untrimmed error was given as -24 % to +25 %.
     - low
     - Corrected to -25 % to +24 %.
     - rows trim_reach_low and trim_reach_high

The second table gives the findings of the second round, each with what
was run to show it and how it stands.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - VDD and a 5 uA pixel come before VREF, so VTH is 0 V and COMP is
       high. An edge-triggered one-shot fires once, VMEM charges to near
       VDD and stays above VTH once VREF arrives, and every calibration
       ends with FAIL.
     - high
     - The one-shot is a latch set by COMP and cleared by its width delay.
       A 22 ns hold re-arms it, so it fires again while COMP stays high
       (refire period 22 to 23 ns at every corner, oneshot bench).
     - oneshot bench (row oneshot_recovers); powerup bench, whole neuron
       with VREF and IBIAS 2 us after VDD (rows powerup_calibrates and
       powerup_rate)
   * - C2
     - With a 100 nA pixel and VMEM just below threshold at reset release,
       the first spike comes before the mirror gate has moved to 2 uA, so
       the MSB trial counts long and the search can end 8 % fast.
     - high
     - The MSB trial starts at the fourth spike after CAL rises.
     - startup bench with 100 nA, 1 uA and 5 uA before release and VMEM
       10 mV below threshold (rows startup_time, startup_rate,
       startup_calibrates)
   * - C3
     - A code found at one supply and temperature extreme and used at the
       other can move the rate by about 7 %, and no bench covers it.
     - medium
     - The drift bench calibrates at -40 C and 1.62 V and runs the neuron
       at 85 C and 1.98 V with that code held, then the reverse, at each
       sign-off process corner. The rate at 100 nA, 1 uA and 5 uA must
       stay within ±4 %.
     - drift bench (row drift_rate)
   * - C4
     - The self-bias depends on NMOS against PMOS threshold, and only
       corners that move both together are run.
     - medium
     - The synapse bench was run at the kit's sf and fs corners at both
       temperature and supply limits (make crossings). With the first
       cascodes V_SD fell to 94.5 mV at sf, -40 C, 1.62 V, where the bias
       device is in triode and V_SD is V_SG1 - V_SG3. Cascodes of two 50/2
       units lower V_SG3, giving at least 109.0 mV at every skewed
       crossing and a worst error of 1.89 % (fs, 85 C, 1.98 V). The bias
       device stays in triode at sf cold (-35 mV), where the mirror
       error is 0.55 %.
     - synapse_skew bench, the synapse bench at sf and fs with both
       supply and temperature limits (rows synapse_skew_headroom and
       synapse_skew_accuracy)
   * - C5
     - After a step from 10 uA to 100 nA the mirror settles for several
       microseconds, so a period taken from the second spike can read up
       to 10 % fast.
     - medium
     - At 100 nA the rate is taken from the fourth spike after the step,
       and two successive periods must agree within 0.2 % or the
       measurement fails.
     - spike-rate and conversion measurement tests; row conversion_100n

The third round (L1 to L5) read the plan for the layout, the mismatch rows,
the model and the logic, after the whole neuron met every transistor row on
the schematic. Its figures were estimates by hand; the runs that now cover
each finding are named beside it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The synapse bench read the bias device's margin through a device
       probe, which an extracted, flat and renumbered synapse does not
       have, so every corner's run would be void.
     - high
     - Benches that run on a drawn cell probe nets only. The margin is
       V(X) - V(IN) less V_DSAT of a replica nfet in the bench, of the
       same size and biased at the same V_GS, V_SB and 100 nA.
     - synapse bench on the extracted synapse at tt, ss_cold and ff_hot
       (``signoff run signoff/synapse.toml``, PASS, worst error 0.73 % at
       ff_hot)
   * - L2
     - The model's C_m from a membrane bench alone leaves out the mirror
       drains, the VMEM route and the extracted wiring, about 2 to 2.5 %
       of 2 pF, so the model reads fast by that much.
     - high
     - C_m is taken from the whole VMEM node with the synapse, the drawn
       membrane, the comparator and the top level's wire at 2 uA.
     - closed: model bench at every corner, C_m 2.181, 2.433 and
       1.948 pF at tt, ss_cold and ff_hot; model_agreement -0.35, -0.30
       and -0.46 % (CI run of commit 75acdda)
   * - L3
     - The end-of-range FAIL cannot be decided at code 0 and flags every
       code 63, and the calibration budget counted 24 periods where the
       FSM makes 27.
     - high
     - Code 63 fails only with a count below 199; a search that ends at
       code 0 makes one more trial there and fails above 202. The budget
       is 18 us at ss_cold.
     - closed: logic bench cases at -24.5 % and +24 % end at codes 0 and
       63 without FAIL, -30 % and +30 % with FAIL, exact counts of 198 to
       203 cycles at codes 0 and 63 (logic_failures 0 of 806 checks);
       startup_time 15.46 us at ss_cold (CI run of commit 75acdda)
   * - L4
     - The landed comparator pair (4/0.35, 1.4 um2) gives an offset sigma
       near 17 mV, while a negative offset eats the reach of code 63 at
       ff_hot (10.2 %).
     - medium
     - Sigma of the offset at most 9 mV, from the reach left at the worst
       corner. The run showed 47.9 mV, set mostly by the 1/0.15 loads, so
       the loads grew to 4/0.5 and the pair to 16/0.35 (5.6 um2). The load
       on VMEM is 22.1 fF at tt and 32.9 fF at ff_hot.
     - row comparator_offset, 30 seeds at tt on the extracted comparator
       (7.20 mV); rows trim_reach_low and trim_reach_high at every corner.
       The larger comparator lags past 4 ns extracted, listed in
       signoff/pending
   * - L5
     - A 3 sigma limit of 2 % on the mirror gain at 100 nA against 2 uA
       cannot be met and would not protect conversion_100n.
     - medium
     - 3 sigma of the ratio at most 1.4 %, judged as a sigma of
       0.4666 % over 30 seeds, because the sample mean is the systematic
       flatness that the corner rows already hold. Three sizings were run
       (design failures, section on the synapse): none meets it with the
       10 us start-up, so the row stays listed with 0.762 % extracted.
     - rows synapse_flatness_100n (listed) and synapse_flatness_5u
       (0.224 %, met), 30 seeds at tt; synapse_startup

Four repairs followed landings. Each is given below with the run that now
covers it.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Repair
     - Change
     - Run that covers it
   * - The comparator bench was run by no row, though finding R2 named it
       as its cover.
     - Rows comparator_lag, comparator_tail_margin and comparator_supply
       in the neuron's configuration, and comparator_lag as the drawn
       comparator's own row.
     - comparator bench at tt, ss_cold and ff_hot in ``signoff run
       signoff/alkif.toml`` and ``signoff run signoff/comparator.toml``
   * - The synapse bench read the bias device's margin through a device
       probe (finding L1).
     - V(X) - V(IN) less V_DSAT of a replica nfet in the bench.
     - synapse bench on the extracted synapse, both configurations
   * - The conversion bench held 10 uA for 0.9 us, so conversion_10u read
       periods still settling from the step.
     - 10 uA is held 3.9 us, and every level is read over its last
       periods, which must agree within 0.2 %.
     - conversion bench at every corner on the extracted core; the
       conversion measurement tests
   * - A code found cold read +5.9 % at 100 nA hot, ff with high passives:
       the pair ran in triode.
     - lvt loads, a 16/0.45 pair and an lvt M5.
     - rows drift_rate_ff_rc_high and drift_rate_ss_rc_low

The fourth round (M1 to M5) read the plan for the synaptic weight and the
leak (architecture, section 9) and for drawing the rest of the neuron,
against the landed netlists and results. Its figures were estimates by
hand and one ngspice operating point; the runs that now cover each finding
are named beside it, with the figures of the CI run of commit 75a863b at tt,
ss_cold and ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - A slice disabled by pulling its lvt cascode gate to VDD stays on,
       because its mirror units lift the cascode source to within a few mV
       of VDD. At ff_hot slices 2 and 3 would put the mirror about 21 %
       high at 100 nA and weight 1.
     - high
     - Each switchable slice is cut by a 20/0.5 pfet_01v8 header between
       VDD and its mirror sources, and the input branch and slice 0 have
       matched headers that are always on. The headers' drop at 10 uA is
       2.1 to 3.0 mV.
     - closed: weight_leakage 0.012 to 0.022 nA against 0.1 nA (synapse_weight bench, extracted);
       synapse_accuracy at weight 1 0.89 % at ff_hot (synapse bench, both
       configurations)
   * - M2
     - Four slice drains on VMEM and the leak cell add about 40 fF, where
       the node had 4.6 fF to spare against transfer_typical.
     - high
     - One 2 um metal4 strap over a column of MIM contacts in each unit
       replaces the full metal4 plate, which frees 72 fF. The leak cell
       adds 5.7 fF.
     - closed: C_m 2.114 pF at tt with the modes in place (model bench);
       transfer_typical -8.14 % at tt, trim_reach_high 7.5 % at
       ss_cold (transfer bench, extracted core)
   * - M3
     - The dead-time budget did not add up at weight 2 and 5 uA: the
       residual, the synapse gain, the weight ratio and 30 fC of lost charge
       made -5.0 % against ±4 %.
     - medium
     - Weight ratio within ±0.5 %, lost charge from 2 to 10 uA at most
       20 fC at ss_cold, the comparator folded and the one-shot made
       faster.
     - weight_ratio +0.003 to +0.007 % (synapse_weight bench, extracted); weight_conversion_10u -3.34, -3.13 and -3.34 % at tt, ss_cold and ff_hot (weight_conversion bench, extracted core); the lost
       charge reads 37.3 fC at ss_cold against 20 fC and stays listed, held mostly
       by the comparator's lag (oneshot bench)
   * - M4
     - Two thermometer enables swapped change no count, so such a planted
       fault could not be caught.
     - medium
     - WEIGHT1 and WEIGHT0 are swapped at the slice decoder, in the
       schematic and the layout alike, so code 01 enables three slices.
     - closed: the fault's run of weight_ratio reads -55.6 % at every corner (limit ±0.5 %), so the fault is caught
   * - M5
     - Mode outputs registered on the clock never change once DONE stops
       it, so a later configuration never reaches the analog.
     - medium
     - weight and leak are a select on the registered done flag, 01 and
       000 until done rises.
     - closed: logic bench, a configuration change with the clock stopped
       and reset in a search with the modes set (logic_failures 0 of 1000
       checks); mode_calibration -0.55 to +0.20 % with no FAIL; weight_conversion -1.54 to +1.82 %
