..
   design_review.rst   Review findings, fixes and the runs that cover them

===================
ALKIF design review
===================

1. Findings
===========

The plan was read against the specification by reviewers who had no part in
it, in two rounds. The first round (R1 to R7) was fixed in the plan before
any circuit was drawn. The second round (C1 to C5) came after the first
transistor cut. Each finding below keeps its failing case, its severity,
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
