..
   crossings.rst   Block benches at the corner crossings

======================
ALKIF corner crossings
======================

1. Crossings
============

The three sign-off corners move process, supply, temperature and passives
together: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, resistors and
capacitors high) and ff_hot (1.98 V, 85 C, resistors and capacitors low).
The specification's ranges (1.62 to 1.98 V, -40 to 85 C) also allow
corners where they move apart. Each block's shortest bench and the
neuron's transfer bench were run once at each of the crossings below,
outside CI.

The crossings are listed in the following table.

==============  =======  ===========  ======  =========================
Crossing        Process  Temperature  Supply  Resistors and capacitors
==============  =======  ===========  ======  =========================
ss_cold         ss       -40 C        1.62 V  high
ss_cold_rc_low  ss       -40 C        1.62 V  low
ss_hot_low      ss       85 C         1.62 V  high
ff_hot_low      ff       85 C         1.62 V  low
ff_hot_rc_high  ff       85 C         1.98 V  high
sf_cold_low     sf       -40 C        1.62 V  typical
sf_cold_high    sf       -40 C        1.98 V  typical
sf_hot_low      sf       85 C         1.62 V  typical
sf_hot_high     sf       85 C         1.98 V  typical
fs_cold_low     fs       -40 C        1.62 V  typical
fs_cold_high    fs       -40 C        1.98 V  typical
fs_hot_low      fs       85 C         1.62 V  typical
fs_hot_high     fs       85 C         1.98 V  typical
==============  =======  ===========  ======  =========================

ss_cold repeats the sign-off corner. Its deck, as rewritten, is the one
that signoff writes for ss_cold apart from the title line, so its figures
check the rewrite.

2. Method
=========

``make crossings`` runs scripts/crossings.py on the synapse, input select,
one-shot, trim DAC and bias benches of signoff/alkif.toml, the membrane
bench of signoff/membrane.toml, the transfer bench and the comparator bench
of signoff/comparator.toml, in that order, with two ngspice runs at a time and one thread each. The deck and
cells of each bench come from ``signoff sim CONFIG BENCH --corner tt
--schematic``. Each crossing swaps the kit's FET, resistor and capacitor
parameter files, corner and rescap files, ``.temp`` and ``vdd`` in a copy,
and runs ngspice and the bench's post script in its own folder under
build/crossings. The tt deck is run the same way as the reference.

A bench is held to the rows of its own configuration that apply at every
corner, so rows with a corner list or mismatch samples are left out.
Stretch rows are printed and gate nothing. A crossing fails when ngspice
or the post script exits with an error, when the log holds an error or a
failed measure, when a figure printed at tt is missing, or when a row is
missed. The target then exits non-zero.

Every figure below is a schematic figure, the drawn synapse, membrane and
comparator included. The tables were written by scripts/crossings.py into
build/crossings/BENCH/table.rst and are copied here unchanged. The
synapse, trim DAC and bias tables come from one run of ``make crossings
CROSS_JOBS=2`` on 2026-12-25 at 18:14 UTC. The other tables come from
runs of the committed design later that day, with the comparator's
16/0.35 pair and 4/0.5 loads, the 8 um pixel switch and the 18 um reset
switch: input select at 19:01 UTC and transfer at 18:57 UTC (``make
crossings CROSS_BENCHES="transfer signoff/comparator.toml:comparator"
CROSS_JOBS=3``). The membrane table comes from a run on 2026-12-26 at
03:11 UTC, with the
membrane bench's shorter pulse. The comparator and one-shot tables come
from runs on 2026-12-26 at 19:02 and 19:19 UTC, with the lvt-loaded
comparator (16/0.45 pair, 6/0.75 lvt loads) and the one-shot's VBP width
ramp (``make crossings CROSS_BENCHES="oneshot signoff/comparator.toml:comparator"``).
The transfer table predates that comparator. The column rows gives
``met``, the rows missed, or ``run failed`` where a measure of the bench
failed.

3. Results
==========

3.1 Synapse
-----------

The synapse bench is held to synapse_accuracy (at most 3 %) and the
stretch row synapse_30n. Its results are given in the following table.

==============  ===============  =============  ==========  ==================  ===================  ========  =====================
crossing        error_worst_pct  error_30n_pct  vsd_min_mv  bias_sat_margin_mv  gain_ratio_100n_pct  in_10u_v  rows
==============  ===============  =============  ==========  ==================  ===================  ========  =====================
tt              0.4438           0.1144         244.8       125.4               -0.1928              0.8531    met
ss_cold         0.5295           0.17           151.4       23.65               -0.3576              0.5516    met
ss_cold_rc_low  0.5295           0.17           151.4       23.65               -0.3576              0.5516    met
ss_hot_low      0.3605           0.1416         252.9       110.2               -0.1725              0.6597    met
ff_hot_low      0.6394           1.598          180.2       183.1               0.5417               0.7867    met
ff_hot_rc_high  0.7197           1.704          180.5       202.9               0.605                1.144     met
sf_cold_low     0.551            0.374          109         -35.09              -0.1712              0.5077    met
sf_cold_high    0.7749           0.4598         114.2       -31.7               -0.3127              0.8676    met
sf_hot_low      0.4493           0.1791         178.9       -0.03095            -0.2719              0.619     met
sf_hot_high     0.5772           0.1828         194.3       23.03               -0.3917              0.9787    met
fs_cold_low     0.2931           0.1358         291.6       222.5               -0.0129              0.7144    met
fs_cold_high    0.3764           0.188          312.8       247.7               0.0156               1.066     met
fs_hot_low      1.801            4.138          122.8       311.1               1.685                0.8079    synapse_30n (stretch)
fs_hot_high     1.892            4.256          122.9       336.7               1.746                1.153     synapse_30n (stretch)
==============  ===============  =============  ==========  ==================  ===================  ========  =====================

synapse_accuracy is met at every crossing, with 1.89 % at fs_hot_high. The
stretch row is missed at fs and 85 C, where MP3 runs close to triode at
30 nA. The bias device leaves saturation at sf and -40 C (-35.1 mV), as
recorded in the design review (finding C4), and the mirror V_SD stays at
109 mV or more. The gain at 100 nA rises to 1.75 % above its 2 uA value at
fs_hot_high, more than three times the 0.5 % block budget.

3.2 Input select
----------------

The input select bench is held to input_select_leakage (at most 0.1 nA)
and input_select_drop (at most 50 mV at 10 uA). Its results are given in
the following table.

==============  =============  ===========  ====
crossing        leak_worst_na  drop_10u_mv  rows
==============  =============  ===========  ====
tt              0.004668       6.563        met
ss_cold         0.00354        3.394        met
ss_cold_rc_low  0.00354        3.394        met
ss_hot_low      0.01238        6.558        met
ff_hot_low      0.01272        10.49        met
ff_hot_rc_high  0.01406        13.55        met
sf_cold_low     0.003595       2.071        met
sf_cold_high    0.005013       2.323        met
sf_hot_low      0.01262        3.531        met
sf_hot_high     0.01396        4.064        met
fs_cold_low     0.0036         17.28        met
fs_cold_high    0.00493        24.95        met
fs_hot_low      0.01243        29.96        met
fs_hot_high     0.01376        37.01        met
==============  =============  ===========  ====

The pixel switch is 8/0.15 in two fingers. At 4/0.15 it dropped 51.3 and
61.1 mV at fs, 85 C (section 4), and now drops 37.0 mV at worst.

3.3 One-shot
------------

The one-shot bench is held to reset_width (1 to 2 ns) and
oneshot_recovers. Its results are given in the following table.

==============  ============  =========  ========  =================  ==========
crossing        rst_width_ns  recovered  td_2u_ns  oneshot_supply_ua  rows
==============  ============  =========  ========  =================  ==========
tt              1.146         1          3.536     1.455              met
ss_cold         1.269         1          3.924     0.9384             met
ss_cold_rc_low  1.279         1          3.878     1.161              met
ss_hot_low      1.186         1          4.069     1.091              met
ff_hot_low      1.197         1          3.346     2.241              met
ff_hot_rc_high  1.56          1          3.687     3.751              met
sf_cold_low     1.165         1          3.467     1.03               met
sf_cold_high    1.054         1          3.127     1.549              met
sf_hot_low      1.067         1          3.675     1.258              met
sf_hot_high     1.216         1          3.685     2.331              met
fs_cold_low     1.231         1          3.477     1.014              run failed
fs_cold_high    1.241         1          3.353     1.703              run failed
fs_hot_low      1.258         1          3.362     1.554              run failed
fs_hot_high     1.563         1          3.756     2.713              run failed
==============  ============  =========  ========  =================  ==========

The reset pulse spans 1.054 ns (sf_cold_high) to 1.563 ns (fs_hot_high).
Its width ramp is charged from VBP, a direct copy of IBIAS, and read at a
trip that rises with VDD, so the ramp shortens where a low supply slows
the gates (section 4). The four fs runs fail in the re-fire section, which
sets VTH to 0 V so that COMP stays high through the reset. At fs the
comparator's trip offset is +7 to +14 mV, and with its pair near a common
mode of 0 V COMP falls after each reset, so the sixth pulse of that
section never comes and its measure fails. Their reset width and recovery
are met, as above.

3.4 Trim DAC
------------

The trim DAC bench is held to dac_monotonic. Its results are given in the
following table.

==============  =========  ===========  ============  ==============  =========  ====
crossing        monotonic  vth_code0_v  vth_code63_v  error_worst_mv  settle_ns  rows
==============  =========  ===========  ============  ==============  =========  ====
tt              1          0.3749       0.6209        0.0117          67.57      met
ss_cold         1          0.3749       0.6209        0.00993         78.65      met
ss_cold_rc_low  1          0.3748       0.6208        0.007584        60.65      met
ss_hot_low      1          0.3749       0.6209        0.009004        83.79      met
ff_hot_low      1          0.3748       0.6208        0.007067        60.03      met
ff_hot_rc_high  1          0.3749       0.6209        0.01656         77.86      met
sf_cold_low     1          0.3749       0.6209        0.008865        64.12      met
sf_cold_high    1          0.3749       0.6209        0.01474         62.83      met
sf_hot_low      1          0.3749       0.6209        0.008068        68.14      met
sf_hot_high     1          0.3749       0.6209        0.01417         66.39      met
fs_cold_low     1          0.3749       0.6209        0.008919        72.2       met
fs_cold_high    1          0.3749       0.6209        0.01475         66.86      met
fs_hot_low      1          0.3749       0.6209        0.008111        76.86      met
fs_hot_high     1          0.3749       0.6209        0.01419         72.9       met
==============  =========  ===========  ============  ==============  =========  ====

The string is monotonic with every code at every crossing, and its taps
move by less than 0.1 mV.

3.5 Bias
--------

The bias bench is held to bias_current (at most 3 uA). Its results are
given in the following table.

==============  =========  ======  ======  ====
crossing        supply_ua  vbp_v   vbn_v   rows
==============  =========  ======  ======  ====
tt              2.115      1.247   0.67    met
ss_cold         2.041      0.867   0.735   met
ss_cold_rc_low  2.041      0.867   0.735   met
ss_hot_low      2.084      1.075   0.6576  met
ff_hot_low      2.135      1.246   0.6135  met
ff_hot_rc_high  2.188      1.605   0.6166  met
sf_cold_low     2.041      0.8126  0.6754  met
sf_cold_high    2.112      1.172   0.6789  met
sf_hot_low      2.083      1.022   0.5978  met
sf_hot_high     2.139      1.382   0.6012  met
fs_cold_low     2.083      1.097   0.7493  met
fs_cold_high    2.147      1.457   0.7522  met
fs_hot_low      2.151      1.3     0.6741  met
fs_hot_high     2.203      1.66    0.6771  met
==============  =========  ======  ======  ====

3.6 Membrane
------------

The membrane bench is held to membrane_reset (±2 mV) and membrane_load (at
most 20 fF), both rows of the membrane's own configuration. Its results
are given in the following table.

==============  =================  =============  ============  ====
crossing        reset_residual_mv  extra_load_ff  rst_width_ns  rows
==============  =================  =============  ============  ====
tt              -0.6084            11.13          1.03          met
ss_cold         -0.3493            11.81          1.093         met
ss_cold_rc_low  -0.6316            11.81          1.093         met
ss_hot_low      0.9655             12.09          1.061         met
ff_hot_low      -0.4811            10.29          1.041         met
ff_hot_rc_high  -0.381             10.29          1.024         met
sf_cold_low     -0.5418            9.488          1.101         met
sf_cold_high    -0.8208            9.488          1.043         met
sf_hot_low      -0.2349            9.676          1.061         met
sf_hot_high     -0.6683            9.677          1.03          met
fs_cold_low     -0.5669            12.4           1.032         met
fs_cold_high    -0.8615            12.4           1.011         met
fs_hot_low      0.1366             12.69          1.022         met
fs_hot_high     -0.5937            12.69          1.006         met
==============  =================  =============  ============  ====

The reset switch is 18/0.15 in two fingers. At 12/0.15 the reset depth
was missed at 85 C on every process but sf at 1.98 V, with 10.2 mV at
ss_hot_low (section 4). Now it is within ±0.97 mV at every crossing. The
bench's RST of 1.01 to 1.10 ns lies at the lower end of the one-shot's
window. With 0.91 to 1.00 ns it read 2.18 mV at ss_hot_low, where the
one-shot itself gives 1.16 ns.

3.7 Neuron
----------

The transfer bench runs the whole neuron untrimmed and is held to
trim_reach_low and trim_reach_high (at least 5 %). transfer_typical
applies at tt alone. Its results are given in the following table.

==============  ===============  ===============  ================  ===============  =============  =============  ====
crossing        reach_below_pct  reach_above_pct  error_1u_mid_pct  q_flat_100n_pct  q_flat_1u_pct  q_flat_5u_pct  rows
==============  ===============  ===============  ================  ===============  =============  =============  ====
tt              22.49            27.67            -3.682            -0.721           -0.339         0.996          met
ss_cold         31.09            12.99            -14.34            -0.6614          -0.4115        1.223          met
ss_cold_rc_low  12.52            43.12            8.76              -0.8427          -0.4878        1.475          met
ss_hot_low      30.75            13.59            -14.07            -0.7048          -0.3596        1.098          met
ff_hot_low      12.1             55               10.37             -1.336           -0.4135        1.123          met
ff_hot_rc_high  30.65            20.01            -13.18            -1.257           -0.3364        0.8538         met
sf_cold_low     22.26            27.84            -3.186            -0.8933          -0.5134        1.353          met
sf_cold_high    21.98            28.24            -2.923            -0.6727          -0.4443        1.308          met
sf_hot_low      22.28            28.17            -3.229            -0.7297          -0.4443        1.315          met
sf_hot_high     22.1             28.35            -3.099            -0.6069          -0.3737        1.28           met
fs_cold_low     22.99            25.78            -4.375            -0.8489          -0.4098        1.034          met
fs_cold_high    22.79            26.71            -4.164            -0.7954          -0.3807        0.8962         met
fs_hot_low      21.7             35.36            -1.981            -2.449           -0.5447        1.013          met
fs_hot_high     22.31            36.56            -2.439            -2.376           -0.4952        1.11           met
==============  ===============  ===============  ================  ===============  =============  =============  ====

Both reach rows are met at every crossing. The bench takes a 0.25 ns
largest step, and the transfer measurement fails unless the periods it
averages agree within 0.5 %, so every figure above comes from regular
periods. With the 1 ns step of an earlier run, six of the 84 runs held one
period 5 to 40 % off, because ngspice stepped over part of the 1.1 ns
reset and left runt resets with VMEM at up to 173 mV.

At fs and 85 C the charge per spike at 100 nA is 2.45 % (1.62 V) and
2.38 % (1.98 V) below its value at 2 uA, outside the ±2 % system budget
of the design review (finding R3). It follows the synapse gain of section
3.1, which at fs_hot_high is 1.75 % above its 2 uA value at 100 nA, and
stays listed in signoff/pending.

3.8 Comparator
--------------

The comparator bench is held to comparator_lag (at most 4 ns). Its
results are given in the following table.

==============  ======  ================  ==================  ==============  ===================  =========  ====
crossing        lag_ns  delay_2u_500m_ns  delay_100n_621m_ns  offset_500m_mv  tail_margin_621m_mv  supply_ua  rows
==============  ======  ================  ==================  ==============  ===================  =========  ====
tt              2.4     2.096             2.4                 5.11            456.3                31.96      met
ss_cold         2.75    2.141             2.75                7.76            159.9                30.52      met
ss_cold_rc_low  2.75    2.141             2.75                7.76            159.9                30.52      met
ss_hot_low      3.09    2.451             3.09                7.774           287.7                32.34      met
ff_hot_low      2.2     1.922             2.2                 0.8934          431.2                33.07      met
ff_hot_rc_high  2.1     1.907             2.1                 -0.4022         741.5                34.64      met
sf_cold_low     2.26    1.928             2.26                4.106           127.8                31.05      met
sf_cold_high    1.96    1.813             1.96                3.266           429.4                33.06      met
sf_hot_low      2.58    2.293             2.58                3.195           257.8                32.8       met
sf_hot_high     2.41    2.219             2.41                2.386           562.6                34.28      met
fs_cold_low     2.27    1.845             2.27                8.842           339.9                29.41      met
fs_cold_high    2.14    1.823             2.14                7.413           651.4                30.93      met
fs_hot_low      2.24    1.746             2.24                13.81           458.9                34.81      met
fs_hot_high     2.32    1.858             2.32                9.211           770.2                36.06      met
==============  ======  ================  ==================  ==============  ===================  =========  ====

comparator_lag is met at every crossing on the schematic, with 3.09 ns at
ss_hot_low. The drawn comparator lags more (4.29 ns at ss_cold,
extracted), which signoff/pending lists. The offset at 0.375 V reaches
+31.9 mV at fs_hot_low, and the supply current 36.1 uA at fs_hot_high,
within the comparator's 40 uA share of the power budget.

3.9 Calibrated gain held over temperature
-----------------------------------------

The drift deck (benches/drift.sp) lets the logic calibrate at one end of
both supply and temperature and then holds that code at the other end,
reading 100 nA, 1 uA and 5 uA, and then does the reverse. It is not one of
the crossing benches above. benches/drift_passives.py runs it at a process
corner with chosen passives at both pairs of limits: -40 C, 1.62 V with
85 C, 1.98 V, and -40 C, 1.98 V with 85 C, 1.62 V. Two of these runs are
sign-off rows (drift_rate_ff_rc_high, ff with passives high, and
drift_rate_ss_rc_low, ss with passives low; README and datasheet give
their figures). The run at fs with typical passives was made outside CI
(``python3 benches/drift_passives.py fs typical`` with the extracted core
of the sign-off run, 2026-12-26, 15 minutes), with the figures below,
error against 1 MHz/uA in percent.

==========================  ====  ======  =====  =====
Code found at, read at      Code  100 nA  1 uA   5 uA
==========================  ====  ======  =====  =====
-40 C 1.62 V, 85 C 1.98 V   19    +2.01   +1.10  -0.51
85 C 1.98 V, -40 C 1.62 V   18    +2.30   +1.69  -0.06
-40 C 1.98 V, 85 C 1.62 V   19    +0.51   +0.86  -0.87
85 C 1.62 V, -40 C 1.98 V   16    +4.27   +3.66  +1.97
==========================  ====  ======  =====  =====

The last line misses ±4 %. At fs the comparator's trip still moves up to
23 mV with temperature at low codes (DC sweeps of the schematic), where
the other corners keep it within 3.3 mV, and a code found hot leaves the
threshold high when the die is cold.

4. Misses and mends
===================

Each miss was traced on copies of the crossing's netlist, with the bench
unchanged. The misses, their mends and where they stand are given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 10 14 16 30 30

   * - Block
     - Crossings
     - Row and figure
     - Cause
     - Mend and state
   * - Input select
     - fs_hot_low, fs_hot_high
     - input_select_drop: 51.3 and 61.1 mV with the 4/0.15 switch
     - The pixel switch has its gate at VDD and its drain at IN, one bias
       device V_GS below VDD, and fs at 85 C puts IN highest (1.15 V at
       1.98 V).
     - Mended: the switch is 8/0.15 in two fingers, 37.0 mV at worst and
       0.014 nA of leakage.
   * - Membrane
     - 85 C except sf_hot_high
     - membrane_reset: 2.19 to 10.18 mV with the 12/0.15 switch
     - At 85 C the reset switch loses mobility, and at 1.62 V gate drive
       too, so a 1.04 to 1.10 ns RST leaves 2 pF undischarged.
     - Mended: the switch is 18/0.15 in two fingers, drawn, and the
       residual is within ±0.97 mV at every crossing.
   * - One-shot
     - fs_hot_high
     - reset_width: 0.978 ns
     - The pulse spanned 0.978 to 1.970 ns over the crossings, wider than
       the 1 to 2 ns window. The width ramp fell from VDD on a current
       mirrored twice from IBIAS, and its trip was set by the pfet
       threshold, so the ramp was longest where the gates were slowest.
     - Mended: the ramp rises from eight lvt P units on VBP and is read at
       a trip that rises with VDD. RST spans 1.019 to 1.578 ns.
   * - Neuron
     - fs_hot_low, fs_hot_high
     - flatness of Q at 100 nA: -2.45 and -2.38 % (system budget ±2 %)
     - The synapse gain at 100 nA rises 1.75 % above its 2 uA value at
       fs, 85 C.
     - Open, listed in signoff/pending with the synapse's gain flatness.
   * - Comparator
     - fs_hot_low, fs_hot_high
     - supply 49.0 uA (budget 40 uA) with the nfet_01v8 loads
     - Not traced.
     - Gone with the lvt-loaded comparator, which draws 36.1 uA at worst
       there.
   * - One-shot
     - the four fs crossings
     - re-fire section: the sixth pulse never comes, so its measure fails
     - With VTH at 0 V and a trip offset of +7 to +14 mV, COMP falls after
       each reset.
     - Open, listed in signoff/pending. reset_width and oneshot_recovers
       are met there.
   * - Neuron
     - fs, 85 C, 1.62 V to -40 C, 1.98 V
     - drift: +4.27 % at 100 nA with the code found hot
     - The comparator's trip moves up to 23 mV with temperature at fs
       and low codes.
     - Open, listed in signoff/pending.
