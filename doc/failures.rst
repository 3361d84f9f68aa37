..
   failures.rst   Design failures met, with cause and fix

=====================
ALKIF design failures
=====================

Each entry is a failure met while the design was built, with its cause and
the fix that was kept. Figures name the bench and corner that gave them.

1. Synapse
==========

1.1 Cascode in triode at 30 nA
   With the mirror and cascode both at W/L 20, MP3 went into triode at 30 nA
   (V_SD3 = 5 mV), because V_SD1 + V_SD3 equals V_SG1, only 0.27 V there.
   The mirror was narrowed to a total W/L of 2, which raises V_SG1.

1.2 Input node too low at 10 uA
   A long bias device (MNB 1.5/10) put IN at 0.33 V at 10 uA, tt, below the
   0.5 V that input_select and the column need. MNB was made wide and short.

1.3 Gain droop at 100 nA on fast, hot corners
   There the lvt V_SG at 30 to 100 nA falls to 0.13 to 0.19 V while MNB's
   V_GS stays near 0.6 V, so MP3 went into triode and the gain at 100 nA
   moved 0.8 to 1.1 % from its 2 uA value. MNB at L = 0.15 and cascodes of
   L = 3 brought it to 0.48 % at ff_hot (synapse bench).

1.4 Bias device out of saturation at ss_cold
   MNB at 20/0.15 gave a -2 mV saturation margin at 100 nA, ss_cold. It was
   set to W = 11 with two fingers (+23 mV).

1.5 Gain ratio jumping across model bins
   MNB finger widths on the kit's bin edges (4, 5 and 6 um) moved the ff_hot
   gain ratio non-monotonically. A finger of 5.5 um, mid-bin, was kept.

1.6 Start-up slower than 10 us with the planned mirror area
   With 512 um2 a side and two 48/4 cascodes the mirror took 10.1 us at tt
   and 19.9 us at ss_cold to settle at 100 nA (synapse_startup bench). The
   gate node X is lifted with VDD during the ramp and slews back at 100 nA.
   The mirror was cut to 288 um2 a side and the cascodes to two 36/3 units
   (4.5, 7.2 and 5.5 us). Sigma at 100 nA is then 1.45 % (matching bench,
   30 seeds), inside the 2.0 % budget.

1.7 First planted fault not caught
   A bias device with its body tied to IN moved the worst mirror error only
   to 0.71 %, so the synapse rows did not fail. The planted fault became the
   output cascode gate taken from X instead of IN.

1.8 Mirror V_SD below 100 mV at the sf corner
   At sf, -40 C, 1.62 V the least mirror V_SD was 94.5 mV (make crossings).
   The bias device is in triode there, so V_SD1 is V_SG1 - V_SG3 and the
   cascode's V_SG sets it. Cascodes of two 36/3 units gave too high a V_SG
   at that corner. Two 60/3 units gave 109.6 mV but took the mirror start-up
   to 11.7 us at ss_cold, because their gate loads IN. Two 50/2 units keep
   V_SG low with less gate: 109.0 mV at sf cold, start-up 6.85 us at
   ss_cold. The cost is the gain at 100 nA on ff_hot, 0.61 % from its
   2 uA value against a block budget of 0.5 %, because MP3 runs closer to
   triode there.

1.9 Mirror gain at 100 nA against 2 uA spread by mismatch
   The sigma of the mirror gain at 100 nA against its own gain at 2 uA is
   0.762 % on the extracted synapse and 0.832 % on the schematic
   (mirror_flatness bench, 30 seeds at tt), against 0.4666 % (3 sigma
   1.4 %). The kit gives pfet_01v8_lvt threshold mismatch only, so the
   spread is the mirror pair's, and the cascodes add under 0.02 %. It
   falls with area and with W/L, but the mirror V_SD lies inside V_SG1, so a
   total W/L above about 3 leaves less than 100 mV at 30 nA on the fast,
   hot corners, and the start-up at 100 nA on ss_cold grows with the gate
   area. Three sizings were run on copies of the synapse, with the mirror
   bench at three corners, the eight sf and fs crossings and the start-up
   bench:

   ========================================= ============ =========== =====================================
   Mirror a side, cascodes a side            Sigma 100 nA Start-up    Outcome
   ========================================= ============ =========== =====================================
   4 x 10/20 (800 um2), 2 x 50/2             0.496 %      over 20 us  both missed
   4 x 17/4.24 (288 um2, W/L 16), 2 x 50/2   0.462 %      5.09 us     V_SD 29 mV at fs hot, error 16.6 %
   4 x 9.2/12.25 (451 um2), 2 x 100/0.5      0.595 %      9.21 us     sigma missed, every other row held
   ========================================= ============ =========== =====================================

   The last, scaled to 793 um2 a side, meets the sigma (0.449 %) and takes
   20.4 us to start. It also raises the systematic gain at 100 nA on ff_hot
   from +0.61 % to +1.37 %, because the short cascodes run closer to triode.
   The landed mirror was kept and the row stays listed with its best figure.
   Closing it needs a change of topology, such as a start-up aid that pulls
   X down after the supply ramp. Note that the lvt pfet model ends at
   L = 20 um, and a longer device stops the run with an empty netlist.

2. Trim DAC
===========

2.1 Comparison operators in ngspice control loops
   ``>`` and ``<`` inside ``let`` and ``while`` are read as redirection, so
   stray files were written and the settling measures were void. The bench
   uses ``gt``, ``lt`` and ``ge``.

2.2 Sweep vectors lost between operating points
   Vectors made with ``let`` drop out of view after each ``op``, which opens
   a new plot. The code sweep is kept in the const plot.

2.3 Slow settling transient
   A 0.1 ns step made the settling run take 27 s. A 0.5 ns step over 900 ns
   takes about 10 s a corner with the same result.

3. Calibration logic
====================

3.1 Behavioural neuron of the smoke deck at megavolts
   The smoke deck's operating point put its ideal membrane at 1.8 MV, as the
   only DC path was the open reset switch. ``.ic v(mem)=0`` was added.

3.2 Toggle flop unknown in Icarus
   With ``logic rst_n = 0`` a scratch testbench gave no negedge, so the
   spike-domain toggle flop stayed X and every run ended in a watchdog fail.
   Reset must be driven from X to 0. The logic_reset test must do the same.

3.3 Scratch testbench reading the code too early
   It computed each period from the code present at the spike, before the
   logic's 30 to 40 ns update, and was off by several codes. It samples the
   code 100 ns after the spike, as the analog ramp does.

4. Comparator and one-shot
==========================

4.1 Comparator lag of 7 to 10 ns
   The first comparator (mirror load, pfet_01v8 output inverter) lagged 7 to
   10 ns on a 1 mV/ns ramp, a lost-charge change of 19 fC. Its internal
   nodes were slow, and the pfet_01v8 inverter tripped low at 1.62 V. The
   tail went to 30 uA with short nfet loads and an lvt output inverter that
   trips high.

4.2 Hysteresis and push-pull second stage
   Cross-coupled hysteresis loads overshot by 27 to 37 mV, rising with the
   ramp slope, and a push-pull second stage gave 10 to 40 mV of offset and
   an 8 ns lag. Both were dropped.

4.3 Input pair in triode at low common mode
   With the pair's body on its source, the pair kept only 0.04 to 0.09 V of
   V_SD at low common mode and the offset moved 35 mV across the codes. The
   body went to VDD and the loads to low V_GS.

4.4 Reset pulse ending itself
   A one-shot of the form RST = COMP and not D ended the pulse after 0.4 ns,
   because the reset itself drops COMP, and left 30 mV on VMEM. The one-shot
   became a latch set by COMP, cleared by the width delay and re-armed by
   the hold delay.

4.5 Bias kick from the width delay
   With the starve device next to the output, its source step kicked VBN by
   80 mV and stretched the pulse to 8 ns. The starve device moved to the
   rail and a 25 um2 gate capacitor was put on VBN.

4.6 Fatal model bin at ff_hot
   An nfet_01v8 of W = 6, two fingers, L = 0.15 stops BSIM4 at ff_hot (a
   negative u0 in that bin). It became W = 4.

4.7 Tail current off its ratio
   Tail fingers of 15 um against the 2 um P unit gave 22 uA instead of 30,
   because the threshold depends on width. Each finger is now 2 um wide.

4.8 Reset width spread over corners
   A MIM delay capacitor spread RST from 1.03 ns (ff_hot) to 1.98 ns
   (ss_cold). An nfet gate capacitor, whose shift runs against the gate
   delays, and stronger rising-edge drivers give 1.20 to 1.65 ns.

4.9 Short re-arm hold at ff_hot
   The hold was only 13 ns at ff_hot because its node was only partly
   emptied. Two more inverters square up the width signal, which gives 22
   to 23 ns at every corner.

4.10 Operating point of the mini neuron at ss_cold
   The operating point failed and fell back to an 8-minute transient start.
   The oneshot bench ramps its supplies from 0 V.

4.11 Comparator offset set by its loads
   The landed comparator had an offset sigma of 47.9 mV (comparator_offset
   bench, 30 seeds at tt) against 9 mV, not the 17 mV expected from its
   1.4 um2 pair. The 1/0.15 nfet loads carried about 20 mV of threshold
   sigma each, because the kit's mismatch grows steeply at L = 0.15. Loads
   of 4/0.5 and a 16/0.35 pair in four fingers (5.6 um2) give 7.05 mV on
   the schematic and 7.20 mV extracted. The load on VMEM rose from 6.8 to
   22.1 fF at tt (32.9 fF at ff_hot).

4.12 Comparator lag over 4 ns once grown and drawn
   The long loads raise the first stage's gain and the capacitance at its
   output, so the worst lag past the static trip grew from about 2.0 ns to
   2.4 to 3.4 ns on the schematic and to 4.82, 5.59 and 3.95 ns extracted
   at tt, ss_cold and ff_hot (comparator bench), against 4 ns. The change of
   lost charge from 2 uA to 5 uA became 14.0 to 16.2 fC against the 12 fC
   block budget (oneshot bench), while the flatness of Q stays within its
   ±2 % system budget (transfer bench). Three attempts were recorded: the
   sizing above, then two layout passes that shortened the first stage's
   output and the second stage's input, which won back 0.7 ns together.
   Without the drawn wiring of those two nodes the extracted lag at ss_cold
   is 3.38 ns, so about 2 ns is wiring. Closing the row within 40 uA and
   9 mV needs another topology, or a faster one-shot that wins the dead
   time back. The rows stay listed with their best figures.

4.13 Contact rows of shared guard rings
   Magic's DRC gave licon.2 errors where the generated rings of the pair
   and the tail rows touched, because their contact rows do not line up.
   The two rows stand 0.5 um apart with their N-wells still merged.

4.14 Metal1 minimum area on unused gate pads
   The comparator's unused gate contact pads broke m1.6. The pads and gate
   bars are widened at both ends of every pair unit.

4.15 Metal1 at the ends of ring contact rows
   m1.5 and mcon.2 errors came where the mcon rows along the rings ended or
   met at corners. The rows stop 0.1 um short of the ends, 0.4 um at corners.

4.16 Tail margin stuck at its starting value
   The first comparator bench started the least tail margin at 10 mV and
   lowered it with ``if margin < margin_least``. ngspice reads ``<`` as a
   redirection there, so the figure read 10 mV at every corner. The test
   uses ``lt`` and starts high.

5. Whole neuron
===============

5.1 Period jitter from trapezoidal ringing
   In the transfer bench at tt, VMEM rang 18 to 102 mV below ground after
   each reset and the period jumped by up to 20 % (5 uA). The ringing was
   numerical, from trapezoidal integration of the fast reset. Every run of
   the configuration uses gear integration, which leaves a steady 5.5 mV
   of charge injection and periods within 0.4 %.

5.2 Measurement window too short
   With the real cells the first period after the operating point is up to
   30 % long, so the code 63 run at 2 uA gave five spikes where six are
   needed. That run and the 100 nA run were lengthened.

5.3 Held trim code read as mid-scale
   The first drift run held code bits near 1 V, between the logic levels.
   In a B-source, a braced parameter such as {1 - hold} is pasted into the
   expression as text without brackets, so (1 - hold) * v(x) became
   1 - hold * v(x). The parameters are written bare in B-sources.

5.4 Neuron held in reset from the operating point
   The drift run at ss, 85 C and 1.98 V with code 15 gave no spike in 82 us.
   The operating point had put the one-shot latch, hold and width nodes at
   an unstable mid-rail balance with RST high, and the noiseless transient
   never left it. Every whole-neuron bench now starts the latch cleared, as
   a supply ramp leaves it (the powerup bench ramps VDD from zero).

5.5 String test in the drift control loop
   The first drift deck looped over the words cold and hot and tested them
   with ``if $limit eq cold``. ngspice reads both sides of ``if`` as
   vectors, so each test warned and the run was voided. The loop counts
   1 and 2 and sets the word for the file names.

5.6 Drift level at 100 nA too short
   At ss with the code found at 85 C, the 58 us level at 100 nA gave five
   spikes where six are needed (fourth spike, then two periods). The level
   now lasts 70 us and the run starts with VMEM at 0 V, so the first spike
   time no longer depends on the threshold against the starting voltage.

5.7 Conversion window holding the step
   The conversion measurement took each fast level from the second spike
   after its step, so it read periods still settling (at ff_hot the 10 uA
   level read -4.26 % against -1.97 % settled, extracted synapse and
   membrane). Each level is now read over its last periods (four, or two at
   100 nA), and successive periods must agree within 0.2 % or the
   measurement fails. The 10 uA level is held 3.9 us.

5.8 Runt resets in the transfer bench
   With ``tran 1n`` ngspice took steps of up to 1 ns over the 1.1 ns reset,
   so widths read 1.01 instead of 1.15 ns, and now and then a reset ended as
   a 0.15 ns runt that left VMEM at up to 173 mV. Six of 84 crossing runs
   held one period 5 to 40 % off, and an earlier crossing run put
   trim_reach_low at 3.92 % at ff, 85 C, 1.62 V. Every tran line of the
   bench takes a 0.25 ns largest step (11 min at tt, several times longer), and
   the transfer measurement fails unless successive periods agree within
   0.5 %.

5.9 Crossing figures read from the signoff summary
   The first crossing script took its tt reference from the one-line
   summary of ``signoff sim``, which is cut short and gives some figures as
   ranges, so it reported figures as missing and crashed on the
   comparator. The tt deck now runs through the same path as the crossings
   and serves as the reference. Measure lines with ``at=`` or ``from=`` are
   read as figures too.

5.10 Pixel switch drop at fs and 85 C
   The 4/0.15 pixel switch dropped 51.3 and 61.1 mV at 10 uA at fs, 85 C,
   1.62 and 1.98 V (input_select bench, make crossings), against 50 mV. Its
   gate is at VDD and its drain at IN, one bias device V_GS below VDD, and
   fs at 85 C puts IN highest. At 8/0.15 in two fingers the drop is 37.0 mV
   at the worst crossing and the leakage 0.014 nA.

5.11 Membrane reset at 85 C
   The 12/0.15 reset switch left VMEM 2.19 to 10.18 mV above 0 at six of
   the seven 85 C crossings (membrane bench, make crossings), against
   ±2 mV, as it loses mobility and, at 1.62 V, gate drive. The switch is
   18/0.15 in two 9 um fingers that still share one drain. The residual is
   within ±0.87 mV at every crossing, with 9.5 to 12.7 fF of extra load on
   the schematic, and the drawn membrane follows.

5.12 Reset pulse width at fs and 85 C
   The pulse spans 0.974 to 1.972 ns over the crossings and falls below
   1 ns at fs, 85 C (oneshot bench, make crossings), and 0.978 to 1.970 ns
   with the 18 um reset switch. A 7 % larger delay capacitor lengthened it
   by 5.6 % at fs hot and 6.0 % at sf cold, so no size of that capacitor
   alone fits the 1 to 2 ns window. The starved ramp's current or trip
   level has to track process. The crossing stays listed.

5.13 First conversion level too short after a late calibration
   With the grown comparator and the 18 um switch drawn, calibration at
   ss_cold ended at 15.34 us, and the first 1 uA level, which ended at
   21 us, held five spikes where the window needs six, so the conversion
   run gave no figure (CI run of the clean clone). The level now runs to
   27 us, 7 us past the 20 us start-up limit, and every later step moves
   with it (conversion bench, ss_cold: every row met).

6. Drawn core
=============

6.1 Via1 on the bare drain strips of the synapse
   The first synapse layout put via1 straight on the 0.23 um wide metal1
   source and drain strips, and Magic's DRC gave 504 errors of via.5a (metal1
   enclosure of via1). Every via1 now lands on a 0.32 um metal1 pad.

6.2 Stray via2 in the synapse
   A via2 was left at (-14.85, 19.475) with no metal2 under it, from a
   track that had moved. KLayout's DRC flagged it and the via was removed.

6.3 Metal1 neck at the reset switch drain
   The membrane's metal1 from the reset nfet drain to the MIM jogged at the
   device edge and left a neck under the 0.14 um minimum width. The jog now
   starts 2.6 um above the device.

6.4 Metal3 minimum area at the via stacks
   The via stacks from metal1 to metal4 in the membrane landed on 0.4 um
   squares of metal3, below its 0.24 um2 minimum area. The metal3 landing
   is 0.6 um square.

6.5 Membrane load counted twice by extraction
   The drawn membrane extracted 106.7 to 107.8 fF of load beyond the MIM
   against 20 fF (membrane bench, three corners), while its schematic with
   the switch's junctions gives 7.4 fF at tt (111.1 to 112.8 fF against
   11.1 fF with the later 18 um switch). The extraction counts the
   metal4 that contacts the MIM top plate as metal4 over metal3 (84 aF/um2),
   where the top plate lies between them and shields it, so about 82 fF is
   the MIM counted a second time. The figure falls as less of the top plate
   is covered by metal4. The layout keeps full via3 coverage of the top plate
   and the row stays pending as a fault of the extraction. On the whole
   neuron at tt this load makes the untrimmed rate at 1 uA and code 32 read
   -6.21 % extracted against -1.66 % on the schematic (transfer bench), which
   calibration removes.

6.6 Planted synapse fault not caught once the synapse was drawn
   The neuron's planted fault patched the synapse schematic, but with the
   synapse drawn every bench simulates the extracted layout, so the mirror
   row did not move and the fault run failed (signoff run of the neuron).
   The schematic slip now stands in the synapse's own configuration, where
   LVS refuses it, and the neuron's fault is a slip in the layout script
   (the output cascodes' sources on the wrong track), which fails
   synapse_accuracy.

6.7 Skew bench broken by the crossing script
   The synapse_skew bench imported its ngspice init from the crossing
   script, and a rewrite of that script removed it, so both skew rows gave
   no value (signoff run of the neuron). The bench keeps its own init.


7. Model and calibration logic
==============================

7.1 Logic bench stuck at the watchdog
   The first cases of the logic bench set rst_n to 0 at time 0 without an
   edge, so the toggle flop of the spike capture never saw its reset and
   stayed unknown in Icarus, and every case ended at the watchdog. The
   bench now drives rst_n from unknown to 0 at 0.5 ns, as a real reset
   does. The logic was not at fault.

7.2 Reset released asynchronously to every flop
   The routed logic showed rst_n reaching all 41 flops directly (OpenROAD
   flow, slow corner), so a release close to a clock edge could let flops
   leave reset one cycle apart. The clock domain now leaves reset through a
   two-flop synchroniser, which still asserts at once. CAL rises two cycles
   later, and the logic bench's bound on that delay follows.

7.3 Threshold deck too slow at ss_cold
   The model's first threshold deck solved one operating point per trim
   code and swept the comparator trip in 1000 fine points, and most points
   needed gmin stepping, so it took over 90 s at ss_cold. One DC sweep of a
   source whose level sets the code bits through the kit buffers now gives
   all 64 levels, and a 1 mV trip sweep is followed by a 0.05 mV one
   around the trip (16 s).

7.4 Static and firing neuron in one deck
   A deck that held both the static copy of the neuron and the firing one
   failed every operating point, because the firing copy's current source
   into VMEM has no DC path. The two are separate decks, and the firing
   runs start from .ic values.

7.5 Spike times truncated to whole nanoseconds in Verilator
   Verilator 5.046 truncates $realtime * 1.0e-9 inside a function to whole
   nanoseconds, so the model's spikes jittered by up to 0.5 ns. The model
   takes the time into a realtime variable first. Verilator also reads a
   comment line that begins with its own name as a pragma, and stops on
   ZERODLY for computed delays, so the comments were reworded and the
   delay is wrapped in lint pragmas.

7.6 String parameter override in Icarus
   Icarus 13 accepts a string parameter override only as a literal, not
   from another parameter ("Unable to bind variable"). The model's
   testbench passes the file name as a literal and runs in the bench's own
   folder.

7.7 Planted DAC fault judged on the longest bench
   The planted bit-order fault of the trim DAC was first judged on
   transfer_typical, whose transfer bench ran 15.5 minutes under the fault
   run's load, a whole extra transfer run in every CI. The same fault is
   judged on dac_monotonic (trim_dac bench, seconds), and its move of the
   model's V_th(32) from 0.4998 to 0.3788 V stands in the patch's text
   (trim_dac bench, tt, schematic).

8. Synapse weight
=================

8.1 Off slices slowed the start-up past 14 us
   The first sliced synapse kept the mirror's 6/12 units and gave every
   slice two 25/2 cascode half units, so the enabled gate area at weight 1
   equalled the 1:1 mirror's. synapse_startup then read 14.2 us at ss_cold
   (schematic) against 10 us. At 100 nA the enabled devices are in weak
   inversion, where a gate sees much the same depletion capacitance as an
   off one, so the off slices' 288 um2 on X and 200 um2 on IN loaded the
   start-up as fully as the enabled ones. Dropping slices 2 and 3 from the
   netlist brought it back to 6.9 us (3 us from their mirror gates, 4.6 us
   from their cascode gates).

8.2 Source pull-downs did not help
   The floating sources of an off slice were first taken for the cause,
   with charge from the supply ramp keeping slices 2 and 3 conducting.
   nfet pull-downs on each switched slice's sources, and then on its
   drains, left the settling time unchanged (14.39 and 14.40 us), so they
   were removed.

8.3 Smaller units traded matching for start-up
   Mirror units of 5/10 and cascode half units of 20/1.6 at the same W/L
   met start-up (6.6 us) but read 1.96 % on matching at 30 seeds
   (schematic). Matching follows the mirror area alone (a 25/2 cascode
   gave the same 1.96 %), while start-up follows the cascode area most. The mirror keeps its 6/12
   units, and the cascode half units are 12.5/1 at W/L 12.5, so all twelve
   load IN with 150 um2. Start-up reads 7.49 us extracted (7.30 us before
   the slices). At 200 seeds the extracted matching reads 1.38 % against
   1.39 % before, and the flatness at 100 nA 0.785 % against 0.795 %. The
   30-seed figures move with every layout edit (matching 1.34 to 1.48 %),
   because Magic renumbers the extracted devices and each one then takes
   another draw.

8.4 Header and mirror N-wells too close
   The header row was first placed with its guard ring 0.6 um below the
   mirror's, and the two wells stayed separate at the row ends, which broke
   nwell.2a (1.27 um) and Magic's hvi.5. One N-well is drawn over the gap,
   1.6 um past the header row on both sides.

8.5 Leakage replica of the wrong size
   The weight bench first measured the off slices with a replica of the
   1:1 mirror's 50/2 cascode. Run on the planted decoder swap, where
   slice 2 is on and carries 500 nA, it read 282 nA. The replica is now
   one 25/1 device of four fingers, the two 12.5/1 half units of a slice,
   and reads 500.8 nA there.

9. Membrane and comparator layout
=================================

9.1 Membrane load above its share with metal4 straps
   With one 2 um column of MIM contacts under a metal4 strap in each unit,
   in place of the full metal4 plate, the load beyond the MIM falls from
   111.1 to 112.8 fF to 38.8 to 40.5 fF (membrane bench, three corners,
   extracted), still against 20 fF. What remains is the straps' own
   overlap and edges over the plate (84 aF/um2 and 70.5 aF/um of edge in
   the kit's extraction rules), the VMEM route and the switch's junctions.
   A 1.2 um column saves only 4 fF more, so the 2 um column is kept and the
   row stays pending as a fault of the extraction.

9.2 N-well spacing at the folded comparator's corner
   The first cut of the folded comparator broke nwell.2a (KLayout and
   Magic) and hvi.5 (Magic), because the N-well of the M7 and M6 row came
   0.66 um from the pair's at one corner. Moving the row 1.3 um to the
   right cleared it but lengthened b and cost 0.1 ns of lag at ss_cold.
   Both wells are on VDD, so a patch of N-well now joins them at the
   corner, and M7 stands 0.7 um closer to M8 than in the first cut.

9.3 Comparator lag over 4 ns after the fold
   The drawn comparator lagged 4.82, 5.59 and 3.95 ns at tt, ss_cold and
   ff_hot (comparator bench, extracted) against 4 ns. The passes below were
   made in turn, with the lag given at tt and ss_cold.

   - The tail row went above the pair and the loads below it, with M5 and
     M8 beside the loads and M7 and M6 in a row of their own beside M8.
     x and y no longer cross a P row, and b runs straight from M5 into M6.
     The coupling from y to b fell from 0.34 to 0.10 fF, and the lag read
     4.61 and 5.24 ns.
   - The two N-wells were joined (9.2) and M7 moved 0.7 um closer, which
     gave 4.56 and 5.19 ns.
   - OUT went on metal1 from M8's drain to M7's, away from the b track.
     OUT to b fell from 0.32 to 0.23 fF, and the lag to 4.49 and 5.10 ns
     (3.73 ns at ff_hot). Each 0.1 fF there costs about 0.1 ns through the
     inverter's gain.
   - b on metal3 over M6 was tried on an extraction of the M6 row alone.
     b to VDD fell from 3.68 to 2.91 fF but b to the substrate rose from
     0.57 to 1.28 fF, so it was not kept. Loads and M5 with two fingers
     on a shared drain gained 0.05 ns each in a netlist trial and were not
     kept, because the loads set the offset.
   - Two more routes gave no change of lag. The y riser between the two M2
     units, clear of their gate bars, took INN to y from 0.66 to 0.63 fF
     but x to y from 1.17 to 1.36 fF. OUT dropped 0.6 um below b on its
     way to M7 kept OUT to b at 0.23 fF and broke met1.2 at M8.

   What remains is mostly coupling that the extraction adds inside the
   devices. The M6 row alone gives 7.9 fF of the 10.8 fF on b (strip to
   strip, strip to the 1 um gates and to the ring), and the strips of the
   pair and the loads give most of the 6.7 fF on y. The final netlist with
   no wiring capacitance on b and y reads 3.50 ns at ss_cold. Closing the
   row needs a change of the circuit at b and y, which the layout alone
   cannot give. The offset sigma reads 7.62 mV (comparator_offset, 30
   seeds, tt) and the supply at most 38.7 uA (ff_hot).

10. Leak cell
=============

10.1 Floating sources under the bit switches
   The first leak cell switched each sink's source to VSS. With its switch
   open, the source of an off unit rose to VMEM at the operating point, so
   the unit sat in its linear region and its channel loaded VMEM: 167 fF
   at code 000 against the 10 fF budget (leak bench, tt, 0.25 V). The bits
   now switch the unit gates between the local bias and VSS, so only the
   unit drains touch VMEM.

10.2 Stacked reference copy lost to body effect
   A reference of nine 2/1 lvt copies of the bias diode in series, bodies
   at VDD, gave 83 nA instead of 111 nA at tt, because the upper devices
   carry body effect. Stacks with each body on its own source would need
   nine wells. One 2.5/7.5 lvt device gives 107 nA within 1 % over tt,
   ss_cold and ff_hot.

10.3 Finger count in the unit ratio
   With the 20 and 40 nA sinks drawn as two- and four-finger devices and
   the diode as ten fingers, the single-finger 10 nA unit read 4 % above
   a finger of the others at ff_hot. Every unit is now the same
   single-finger device, repeated by mult.

10.4 Load of 1/10 units
   Units of 1 um by 10 um put 9.4 fF on VMEM at ff_hot with all bits on,
   too close to the 10 fF budget for the wiring still to come. Units of
   0.7 um by 7 um keep the ratio and give 5.7 fF.

11. One-shot dead time
======================

11.1 Width trip set by the pfet threshold
   The falling width ramp was read by an inverter whose pfet_01v8 could not
   turn on until the ramp fell a pfet threshold below VDD. The trip moved from
   0.58 V (sf, -40 C, 1.62 V) to 1.10 V (fs, 85 C, 1.98 V), so the ramp was
   longest where the gates were slowest and RST spanned 0.98 to 2.03 ns
   over the crossings.

11.2 Starve current off its ratio
   An lvt detector of 0.42/0.35 (then 0.42/1) against a 2 um nfet reversed
   the trip's drift, but RST still spanned 1.69 to 2.22 ns (2.09 to
   2.95 ns). The 8 uA starve source, eight nfet units on VBN, carried
   11.6 uA at ss_cold and 14.8 uA at fs, 85 C, 1.98 V during the ramp,
   because VBN passes through a second mirror and is kicked by the switch.
   The ramp now rises from eight lvt P units on VBP, which copy the IBIAS
   diode directly, through a pfet switch on latchb.

11.3 Three series pfets in the latch
   With widthedge added as a third input of the reset gate beside hold,
   the three series pfets slowed the rise of latch by 0.05 ns at ss_cold.
   Hold was dropped from that gate, because widthedge now stays high until
   latchb rises and so covers the re-arm.

11.4 Lost charge at 10 uA over its budget
   The change of lost charge from 2 uA to 10 uA reads 35.4 fC at ss_cold
   against 20 fC (oneshot bench, extracted comparator and membrane), down
   from 40.7 fC. The one-shot's share of the dead time at 10 uA, ss_cold,
   fell from 2.22 ns (0.48 ns from COMP to RST and 1.74 ns of RST) to
   1.57 ns (0.37 and 1.20 ns). Three attempts were made: the low-trip lvt
   detector of 11.2, the VBP ramp with a trip that rises with VDD and the
   latch reset from widthedge (kept), and a faster set path with MS4 and
   MS5 at 2 um, MS1 at 0.5 um and stronger MB1 and MB2 (kept). RST cannot
   shrink further at ss_cold, because it is then 1.02 ns at the shortest
   crossing (sf, -40 C, 1.98 V). The comparator's lag past the trip, 3.2 ns
   at 10 uA and 4.2 ns at 2 uA, makes about 23 fC of the figure, so the
   budget waits on the comparator's folded layout.

11.5 Membrane bench pulse below the window
   With the one-shot's least width near 1 ns, the membrane bench's pulse
   was first cut to 0.91 to 1.00 ns of RST, and the reset depth read
   2.18 mV at ss, 85 C, 1.62 V (make crossings, schematic). The bench now
   gives 1.01 to 1.10 ns, the lower end of the 1 to 2 ns window, and reads
   within ±0.97 mV at every crossing. The one-shot itself gives 1.16 ns at
   that crossing.

12. Modes in the whole neuron
=============================

12.1 Make target that hid a failed run
   `make`, run on a fresh clone, netlisted the cells and then ran the
   transfer bench without a layout. signoff reported the missing synapse
   GDS, but its output went through grep, so the target ended with status
   0. The neuron target now builds the layout, keeps the whole log in
   build/neuron and fails with the run.

12.2 Unknown modes in Icarus
   The model's first guard read $isunknown({weight, leak}), which Icarus 13
   evaluates as 1 even where every bit is known, so every period call was
   fatal. Each input is now asked on its own.

12.3 Mode lines refused on their edges
   The first mode measurement read every row of the mode lines and failed
   on the 100 ns edges of the bench sources (leak_rate and
   weight_conversion at tt, schematic). Rows on an edge now belong to no
   level, and a line between levels for longer than 0.2 us fails.

12.4 Mode lines at 0 after a reset
   The startup and drift benches make several runs, each with a reset.
   The logic's mode outputs hold 01 and 000 through every run, so d_cosim
   sends no event for them after the reset and their bridges start the
   next run at 0. The second startup run then calibrated at weight 0.5,
   found code 0 and never raised DONE (startup at tt, extracted core).
   Both benches hold the mode lines at weight 1 and the leak off
   themselves. The benches that judge the logic's mode outputs make one
   run each.

12.5 Operating point with the modes set
   mode_calibration reached no operating point at ss_cold. The analog
   solution and the logic's outputs took turns, each analog pass falling
   back to a transient operating point, until ngspice gave up after 11
   minutes. With the mode lines driven by bench sources in place of the
   logic it converged at once, while an initial condition on the mode
   lines, or a configuration written only after the operating point, did
   not help. The bench now sets noopalter, so the analog operating point is
   solved once and the logic settles at the start of the transient
   (-0.11 % at ss_cold, no FAIL, extracted core).

12.6 Dead time of the slowest ramp at ff_hot
   With the faster one-shot, the firing deck failed at ff_hot. The one-shot
   sets on COMP well below mid-rail, so a 30 nA ramp fired 0.2 mV under the
   static trip of the threshold deck (measured at COMP = VDD/2) and never
   crossed it before the reset. The model now takes V_os and every t_d from
   the peak of VMEM before the 30 nA ramp's reset, the level at which the
   neuron really fires.

12.7 Slow level after a weight decrease
   weight_conversion first stepped from weight 2 at 5 uA to weight 0.5 at
   100 nA. At ff_hot the periods after the step still grew from 19.32 to
   19.51 and 19.55 us, 0.225 % apart against the measurement's 0.2 %, so
   the level had not settled from 10 uA to 50 nA on the membrane. The
   weight 0.5 level now starts
   at DONE, from the 2 uA calibration at weight 1, and the weight 2 levels
   follow it.

12.8 Sign-off over 30 minutes
   The first whole run with the modes took 1830 s for the neuron's
   configuration alone, on the eight cores of this machine. The larger
   extracted synapse slows every whole-neuron bench, and the transfer
   bench at its 0.25 ns step cost 18 minutes a corner. Its runs now start
   VMEM 40 mV under the code's threshold, so the first spike, which the
   measurement leaves out, comes at once, and its 100 nA run is 40 us
   long where it was 52 us (10 minutes at ss_cold, figures unchanged
   within 0.1 %). The leak's rate bench became a membrane bench, with a
   1 uA source in place of the synapse, which takes half the time of the
   whole neuron and gives the same effective leak within 0.1 nA at tt.

12.9 KLU and the logic's operating point
   KLU solved the extracted neuron about a quarter faster than the default
   solver with the same spike times (neuron_1u at tt), and the transfer
   bench gave the same figures within 0.01 %. Set for every bench, it left
   the operating points of conversion, weight_conversion and drift at
   ss_cold alternating between the analog solution and the logic's outputs
   until ngspice gave up. KLU is now set only in the decks without the
   logic (transfer, leak_rate, leak_threshold), and signoff starts the
   longest whole-neuron benches first, because it starts benches in the
   order of their rows.


13. Calibrated gain over temperature
====================================

13.1 Trip moving with temperature at fast corners
   A code found at -40 C with ff transistors and high passives read
   +4.53 % (calibrated at 1.62 V, run at 85 C and 1.98 V) and +5.89 %
   (calibrated at 1.98 V, run at 85 C and 1.62 V) at 100 nA, against ±4 %
   (drift_ff_rc_high, extracted core). The drift bench held only one pair
   of limits at each corner's own passives, so it had not shown this. At
   the low codes that high passives call for, the 16/0.35 input pair ran
   in triode at 85 C (V_SD 113 mV against a V_DSAT of 180 mV at ff,
   1.62 V, code 10), because the nfet_01v8 diode loads held x near
   0.69 V while the pair's V_SG fell. The first stage's gain then fell
   from about 6 to 1.5, and the second stage's trip, 23 to 40 mV below x,
   moved the static trip from -3.8 mV at -40 C to -20.6 mV at 85 C (DC
   sweep with the bias cell, schematic). The kit's fs corner moved it by
   up to 32 mV.

13.2 Attempts on the comparator
   Each attempt was run as DC trip sweeps of a copy of the schematic at
   tt, ss, ff, sf and fs, both temperature limits and both supplies, codes
   0 to 63, with the comparator bench at the three corners and the offset
   bench at 30 seeds.

   - M5 as a long copy of the loads at their current density, so that y
     at the trip equals x: the trip moved at most 1.6 mV anywhere, fs
     included, but b was then a high-resistance node and the lag read 6.1
     to 7.6 ns on the schematic.
   - M5 compared with a copy gated by x through a PMOS mirror, with an
     output stage referred the same way: the short devices' drain
     voltages differ, so the trip still moved 8 to 26 mV, and the supply
     rose to 46 to 69 uA.
   - lvt loads and an lvt M5 with the 16/0.35 pair kept the pair saturated
     at ff but its gain near 6, so the trip moved 4.5 mV at ff and 23 mV
     at fs. Loads of 4/0.5 lvt put the offset sigma at 11.2 mV, because
     lvt's 5.5 mV um and the loads' weak inversion both count.
   - The pair at L = 0.5 with 6/0.75 lvt loads and five 2/0.5 M6 units
     held the trip within 2.7 mV, but the drawn cell lagged 4.30, 4.81
     and 3.81 ns (comparator bench, extracted). The first stage's gain of
     about 15 makes y a high-resistance node, and its 7.1 fF of extracted
     wiring alone costs 1.35 ns at ss_cold.

   Kept: a 16/0.45 pair, 6/0.75 lvt loads, an lvt M5 of 1.8/0.15 and M6 as
   five 2/0.5 units. The trip moves at most 3.3 mV at any code over tt,
   ss, ff and sf, and up to 23 mV at fs, code 0 (schematic). Extracted,
   the lag reads 3.70, 4.29 and 3.25 ns at tt, ss_cold and ff_hot, the
   offset sigma 6.24 mV and the supply at most 35.6 uA. The lost charge
   from 2 uA to 10 uA rises from 31.9 to 34.5 fC to 35.1 to 37.3 fC
   (oneshot bench), because the slower y adds about 0.25 ns at 10 uA.

13.3 Drift runs that never left the operating point
   At ss with low passives the drift deck's operating point ran for over
   half an hour without the first calibration starting: the analog point
   failed, fell back to a transient one, and the logic's outputs then
   started the next round. The deck now sets noopalter, as
   mode_calibration does (12.5).

13.4 Periods at 5 uA read short with 2 ns steps
   With the new comparator the drift run at ff, high passives, 85 C and
   1.98 V read 5 uA periods of 200.6 to 201.1 ns and 202.5 ns in turn, so
   the measurement's 0.2 % agreement failed. The same run with 1 ns or
   0.5 ns steps gives 202.56 ns in every period, and the committed
   comparator shows the same fault less often (3 periods of 35 read
   1.6 ns short). A 2 ns step over the trip lets gear integration damp the
   first stage's lag. The drift deck now reads 1 uA and 5 uA in a run of
   their own with 1 ns steps, where 1 ns over the whole held run would
   nearly double it (timepoints of the same runs). Its 100 nA run takes
   5 ns steps, because its 10 us periods read the same within 0.3 ns with
   2, 5 and 10 ns steps. The other whole-neuron decks keep 2 ns steps, and
   their 0.2 % agreement still rejects a window that holds a short
   period.

13.5 One-shot re-fire at fs
   The one-shot bench's re-fire section (VTH at 0 V) fails at the four fs
   crossings (make crossings): with the trip offset at +7 to +14 mV there
   and the pair without headroom at a common mode of 0 V, COMP falls after
   each reset and the sixth pulse never comes. VTH at -50 mV did not keep
   COMP high either. The reset width and the recovery hold there, and the
   sign-off corners pass the section; the miss is listed.

13.6 Sign-off time-outs with every core busy
   The first clean-clone CI run with the crossed drift benches took over
   an hour on the eight cores of this machine and timed out the transfer
   bench at every corner, the drift bench at every corner and startup at
   ss_cold. A whole-neuron deck ran about twice as long there as alone
   (startup at tt: the same time for the committed and the new comparator
   run side by side, and half of its time in CI; the transfer bench's
   first three runs at tt side by side likewise). signoff/alkif.toml then
   set patience = 2, and the drift
   deck's 100 nA run took 5 ns steps (13.4). CI failed on that commit in
   the alkif configuration after 75 minutes; the part of its output that
   was kept does not name the row. In a clean-clone run of the same commit
   startup at ss_cold ran 35 minutes against 14 at the other corners: its
   log held 24 transient operating points over its three runs, the same
   loop as 12.5 and 13.3. Alone its
   first run took 4.5 minutes with the committed comparator and did not
   finish its operating point in 5 minutes with the new one. The startup
   deck now sets noopalter (11.9 minutes alone for its three runs, with
   calibration in 14.2 to 14.8 us at code 7, no FAIL, and +1.03 to +1.04 %
   at 1 uA, schematic core), and signoff/alkif.toml sets
   patience = 3, since the transfer bench at ff_hot took 37 minutes there
   against a time-out of 30.

13.7 Code found hot at fs, read cold
   With the kept comparator the drift deck at fs with typical passives
   (benches/drift_passives.py, outside CI, extracted core) reads +4.27 %
   at 100 nA and +3.66 % at 1 uA at -40 C and 1.98 V with the code found
   at 85 C and 1.62 V, against ±4 %; the other three cases stay within
   +2.30 %. The trip at fs still moves up to 23 mV at low codes (13.2), so
   the threshold found hot is high when cold. The miss is listed
   (crossing_drift_fs).
