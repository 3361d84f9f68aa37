..
   datasheet.rst   ALKIF integrate-and-fire readout neuron datasheet

=================================================
ALKIF current-mode integrate-and-fire neuron
=================================================

SKY130 (sky130A) column readout cell, 100 nA to 5 uA in, 1 MHz/uA out,
self-calibrating.

1. Description
==============

ALKIF converts a pixel photocurrent into a train of spikes whose rate is
1 MHz per uA. One cell sits behind each column of an event-driven image
sensor. A wide-swing cascode PMOS mirror copies the pixel current onto a
2 pF MIM membrane. The mirror's cascode gate is self-biased by a
non-isolated nfet_01v8 in the input branch with its gate at VDD, so body
effect raises the cascode bias at low currents without a deep n-well or an
extra current path. A two-stage comparator with a PMOS input pair compares
the membrane with a threshold near 0.5 V. A current-starved one-shot then
fires a reset pulse, which is also the spike, and an NMOS switch empties the
membrane. A 6-bit res_high_po string DAC trims the threshold by ±25 %.

At start-up the calibration logic (alkif_cal, synthesisable SystemVerilog)
switches a 2 uA bench current into the synapse, times four periods with a
100 MHz bench clock and sets the trim code by successive approximation, so
that the rate at 2 uA is 2 MHz. The gain then holds within ±4 % from 1.62
to 1.98 V and from -40 to 85 C at the tt, ss and ff corners, with each
corner's own passives and, at ss and ff, with the passives of the other
extreme (drift benches, section 4). At the kit's skewed fs corner a code
found at 85 C and 1.62 V reads +4.3 % at 100 nA at -40 C and 1.98 V, which
misses ±4 % (drift bench at fs, outside CI, section 12). Two static modes then scale the calibrated gain: a
synaptic weight of 0.5 to 2 on the mirror's output and a leak of 0 to 70 nA
on the membrane (section 6).

The block diagram below shows the analog top level alkif_neuron and the
calibration logic.

::

                     WEIGHT[1:0]
                         ▼
    IIN ──┐                                   VREF
          ├─[input_select]─IN─[synapse]─OUT─┬───────────┐      │
    ICAL ─┘        ▲                        │ VMEM      │ [trim_dac]◄─ CODE[5:0]
                   │ CAL    LEAK[2:0]─►[leak] [membrane] [comparator]◄─VTH
                   │                        ▲ RST       │ COMP
                   │                        └─────[oneshot]───► SPIKE
    CLK, RST_N ──[alkif_cal]◄───────────────────────────────────┘
    weight_cfg, leak_cfg ─┘└──► CODE[5:0], CAL, DONE, FAIL, WEIGHT, LEAK
    IBIAS ──[bias]──► VBP, VBN to comparator, one-shot and leak

At weight 1 with the leak off, every spike period follows

::

    T(I, k) = C_m * (V_th(k) + V_os - V_0) / (g(I) * I) + t_d(I)

with g(I) the mirror gain, C_m the capacitance of the whole VMEM node,
V_th(k) the DAC's threshold at code k, V_os the comparator's offset, V_0
the voltage that reset leaves and t_d(I) the delay from the threshold
crossing to the end of reset. The real-number model of section 10 is this
equation with each term taken from a block bench.

2. Pins
=======

The analog top level alkif_neuron has the pins below.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.8 V supply and ground
   * - VREF
     - input
     - DAC reference, 1.0 V from a 100 ohm source; the string draws under
       10 uA
   * - IBIAS
     - input
     - bias current, 1 uA drawn out of the pin by a sink
   * - IIN
     - input
     - pixel current, 100 nA to 5 uA drawn out of the pin
   * - ICAL
     - input
     - calibration current, 2 uA drawn out of the pin while CAL is high
   * - CAL
     - input
     - selects ICAL in place of IIN
   * - CODE5 to CODE0
     - input
     - trim code, CODE5 the MSB
   * - WEIGHT1, WEIGHT0
     - input
     - synaptic weight w = (WEIGHT + 1) / 2, so 0.5, 1, 1.5 or 2 (section 6)
   * - LEAK2 to LEAK0
     - input
     - membrane leak of LEAK * 10 nA, 0 to 70 nA, LEAK2 the MSB (section 6)
   * - SPIKE
     - output
     - one pulse of about 1.3 ns a period, full swing into one kit gate
       input (the testbenches load it with one sky130_fd_sc_hd__inv_1);
       buffer a longer line beside the cell

The calibration logic alkif_cal has the ports below.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - 100 MHz bench clock
   * - rst_n
     - input
     - asynchronous reset, active low
   * - spike
     - input
     - SPIKE of the neuron, pulses shorter than a clock period
   * - code[5:0]
     - output
     - trim code to CODE5 to CODE0, 32 during reset
   * - cal
     - output
     - high while the search runs, to CAL
   * - done
     - output
     - rises when calibration ends
   * - fail
     - output
     - high with done when calibration failed (section 5)
   * - weight_cfg[1:0]
     - input
     - synaptic weight asked for, static
   * - leak_cfg[2:0]
     - input
     - leak asked for, static
   * - weight[1:0]
     - output
     - to WEIGHT1 and WEIGHT0; 01 until done rises, then weight_cfg
   * - leak[2:0]
     - output
     - to LEAK2 to LEAK0; 000 until done rises, then leak_cfg

3. Operating conditions
=======================

The cell is specified over the conditions below. Every figure of section 4
is simulated at the three sign-off corners, which take the ends of these
ranges together.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Pixel current
     - 0.1
     -
     - 5
     - uA
   * - Calibration current
     -
     - 2
     -
     - uA
   * - Bench clock
     -
     - 100
     -
     - MHz
   * - VREF
     -
     - 1.0
     -
     - V
   * - IBIAS
     -
     - 1
     -
     - uA

The corners are tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C,
resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, resistors and
capacitors low).

4. Electrical characteristics
=============================

Every figure below comes from one CI run of a clean clone (commit 75a863b,
2026-12-26), `signoff run` on the configuration signoff/alkif.toml, with the
weight at 1 and the leak off, unless its row names another run. Netlist gives what the bench simulates: extracted where it
holds only drawn cells (synapse, membrane, comparator) extracted with
capacitance, extracted core where it holds them with schematic cells and
the top level's estimated wire loads, schematic where it holds no drawn
cell, and model for the real-number model. Trim says whether the figure is
taken before trim (code 32 or no code), or after the calibration logic
trimmed the neuron at the same corner. The plots of sections 7 and 10 are
written by scripts/datasheet_plots.py from the tables of the same runs.

The first table gives the conversion, the main function of the cell.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 14 10 8

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Bench
     - Netlist
     - Trim
   * - Rate error at 100 nA
     - ±4 %
     - +0.66 %
     - +1.42 %
     - +2.27 %
     - conversion
     - extracted core
     - after
   * - Rate error at 1 uA, worst of two levels
     - ±4 %
     - +0.16 %
     - +1.04 %
     - +1.02 %
     - conversion
     - extracted core
     - after
   * - Rate error at 5 uA
     - ±4 %
     - -1.36 %
     - -1.01 %
     - -0.58 %
     - conversion
     - extracted core
     - after
   * - Rate error at 10 uA (stretch)
     - ±5 %
     - -3.44 %
     - -3.31 %
     - -2.54 %
     - conversion
     - extracted core
     - after
   * - Rate error at 1 uA after calibration, worst
     - ±3 %
     - +0.22 %
     - +1.04 %
     - +0.34 %
     - startup
     - extracted core
     - after
   * - Rate error at 5 uA, references after VDD
     - ±4 %
     - -1.73 %
     - -2.13 %
     - -1.72 %
     - powerup
     - extracted core
     - after
   * - Rate error with the code found at the other supply and temperature limit, worst
     - ±4 %
     - +1.70 %
     - +2.37 %
     - +1.52 %
     - drift
     - extracted core
     - after
   * - The same at ff with passives high, both pairs of limits
     - ±4 %
     - +1.96 %
     -
     -
     - drift_ff_rc_high
     - extracted core
     - after
   * - The same at ss with passives low, both pairs of limits
     - ±4 %
     - +2.05 %
     -
     -
     - drift_ss_rc_low
     - extracted core
     - after
   * - Rate error at 1 uA, code 32
     - ±10 %
     - -8.14 %
     -
     -
     - transfer
     - extracted core
     - before
   * - Slowest code below 2 MHz at 2 uA
     - 5 %
     - 25.7 %
     - 33.9 %
     - 16.1 %
     - transfer
     - extracted core
     - before
   * - Fastest code above 2 MHz at 2 uA
     - 5 %
     - 20.4 %
     - 7.5 %
     - 36.7 %
     - transfer
     - extracted core
     - before

The drift bench calibrates at -40 C and 1.62 V and runs with that code at
85 C and 1.98 V, then the reverse, at the process and passives of each
corner. Two more drift benches cross transistors against passives, ff with
resistors and capacitors high and ss with them low, each at both pairs of
limits (-40 C, 1.62 V with 85 C, 1.98 V, and -40 C, 1.98 V with 85 C,
1.62 V), and their figures stand in the tt column. The untrimmed rate at
tt reads lower extracted than on the schematic, partly because the
extraction counts the metal4 straps over the MIM's top plates as load on
VMEM (section 12), and the comparator fires 5.2 mV above VTH at tt
(section 10). Calibration removes both.

The next table gives the synapse, the comparator, the one-shot and the
membrane on their own benches.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 14 10 8

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Bench
     - Netlist
     - Trim
   * - Worst mirror error, 100 nA to 10 uA, 0 to 0.7 V
     - 3 %
     - 0.70 %
     - 0.70 %
     - 0.89 %
     - synapse
     - extracted
     - before
   * - Worst mirror error, 30 nA to 100 nA (stretch)
     - 3 %
     - 0.31 %
     - 0.30 %
     - 2.01 %
     - synapse
     - extracted
     - before
   * - Least mirror V_SD at sf and fs, both limits
     - 100 mV
     - 122.9 mV
     -
     -
     - synapse_skew
     - extracted
     - before
   * - Worst mirror error at sf and fs, both limits
     - 3 %
     - 2.06 %
     -
     -
     - synapse_skew
     - extracted
     - before
   * - Sigma of mirror error at 100 nA, 30 seeds
     - 2.5 %
     - 1.48 %
     -
     -
     - matching
     - extracted
     - before
   * - Sigma of mirror gain at 100 nA against 2 uA, 30 seeds
     - 0.4666 %
     - 0.846 % (open)
     -
     -
     - mirror_flatness
     - extracted
     - before
   * - Sigma of mirror gain at 5 uA against 2 uA, 30 seeds
     - 0.4666 %
     - 0.251 %
     -
     -
     - mirror_flatness
     - extracted
     - before
   * - Mirror settling after supply ramp, 100 nA
     - 10 us
     - 5.60 us
     - 7.49 us
     - 7.41 us
     - synapse_startup
     - extracted
     - before
   * - Sigma of comparator offset, 30 seeds
     - 9 mV
     - 6.24 mV
     -
     -
     - comparator_offset
     - extracted core
     -
   * - Worst comparator lag past the trip
     - 4 ns
     - 3.70 ns
     - 4.29 ns (open)
     - 3.25 ns
     - comparator
     - extracted core
     -
   * - Comparator supply
     - 40 uA
     - 31.8 uA
     - 29.0 uA
     - 35.6 uA
     - comparator
     - extracted core
     -
   * - Reset width
     - 1 to 2 ns
     - 1.12 ns
     - 1.24 ns
     - 1.49 ns
     - oneshot
     - extracted core
     -
   * - VMEM left by reset with 10 uA flowing
     - ±2 mV
     - -0.70 mV
     - -0.49 mV
     - -0.94 mV
     - membrane
     - extracted
     -
   * - Input switch drop at 10 uA
     - 50 mV
     - 6.5 mV
     - 3.4 mV
     - 13.6 mV
     - input_select
     - schematic
     -

The synapse_skew bench runs the kit's sf and fs corners at both supply and
temperature limits in one run, so its figure stands in the tt column. The
mismatch rows run 30 fixed seeds at tt.

5. Calibration sequence and timing
==================================

The release of rst_n is synchronised to clk, and within three clock cycles
of it alkif_cal raises cal, which switches ICAL into the synapse, with code
32 set since reset. Four spikes pass while the mirror settles. Six
trials then run from the MSB down. Each trial sets its bit at a spike and
counts clock cycles over the next four periods. A count above 200 means a
rate below 2 MHz, and the bit is cleared. The spike clocks a toggle flop,
whose output is synchronised by two flops and edge-detected, so the code
changes 20 to 40 ns after a spike, well before the earliest crossing of the
next ramp. When the last trial ends, done rises and cal falls, and the
pixel is switched back in.

Calibration ends with fail set in three cases, given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Case
     - Condition
     - Outputs
   * - No spike
     - 1024 clock cycles without a spike during the search
     - done, fail, code 32
   * - Threshold too low at the top
     - search ends at code 63 with a last count below 199
     - done, fail, code 63
   * - Threshold too high at the bottom
     - search ends at code 0, and one more four-period trial at code 0
       counts above 202
     - done, fail, code 0

An untrimmed rate error from about -25 % to +24 % at 2 uA is trimmed. The
extra trial at code 0 runs only on the way to a code-0 end, so the search
makes 27 periods after its first spike, 31 with the extra trial.

The table below gives the calibration time from the release of rst_n to
the rise of done, with the pixel at 100 nA, 1 uA or 5 uA while the
calibration current is switched in.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 14 10 8

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Bench
     - Netlist
     - Trim
   * - Calibration time, worst of three pixels
     - 20 us
     - 14.21 us
     - 14.79 us
     - 14.42 us
     - startup
     - extracted core
     - after
   * - Code found
     -
     - 20
     - 7
     - 36
     - model
     - model
     - after

A search that ends at code 0 runs four more periods. In the logic bench
(model at its tt parameters) the longest calibration without FAIL, at an
untrimmed error of -25 %, takes 18.11 us.

6. Synaptic weight and leak
===========================

Two static modes scale the calibrated gain. The synapse's output side is
four equal slices of half the input current each, at the input side's
current density. Slice 0 is always on, and slices 1 to 3 are enabled as a
thermometer of WEIGHT by a decoder inside the synapse, so the weight is
w = (WEIGHT + 1) / 2. A disabled slice is cut by a 20/0.5 pfet_01v8 header
between VDD and its mirror sources, and the input branch and slice 0 have
matched headers that are always on. The leak cell sinks binary units of 10,
20 and 40 nA from VMEM, mirrored from IBIAS through VBP and switched at
their gates by the LEAK bits. With both modes the period is

    T = C_m (V_th + V_os - V_0) / (g(I) w I - I_L) + t_d

so an input below I_L / w never fires and VMEM rests near VSS. A leak
unit needs about 90 mV of VMEM to hold its current, so the leak is
specified by its effect on the rate, and the model takes the leak's current
against VMEM from the leak bench.

The calibration logic holds WEIGHT at 01 and LEAK at 000 until done rises,
with or without fail, and then passes weight_cfg and leak_cfg through, so
calibration always runs at weight 1 with the leak off. The select is
combinational on the registered done flag, so a change of configuration
reaches the analog with the clock stopped. Rates are read from the second
spike after a change of mode, because the mirror output settles to 1 % in
about 1.2 us after a change from weight 1 to 2 at 1 uA (synapse_weight
bench, tt, extracted).

The table below gives the rows of the modes, from the CI run of section 4.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 14 10 8

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Bench
     - Netlist
     - Trim
   * - Weight ratio f(w) / (w f(1)), worst of w = 0.5, 1.5, 2
     - ±0.5 %
     - +0.005 %
     - +0.003 %
     - +0.007 %
     - synapse_weight
     - extracted
     - before
   * - Leakage of the disabled slices 2 and 3
     - 0.1 nA
     - 0.014 nA
     - 0.012 nA
     - 0.022 nA
     - synapse_weight
     - extracted
     - before
   * - Ratio error at w = 0.5, mean ± 3 sigma of 30 seeds
     - ±3 %
     - -1.71 to +2.02 %
     -
     -
     - weight_matching
     - extracted
     - before
   * - Ratio error at w = 2, mean ± 3 sigma of 30 seeds
     - ±3 %
     - -1.49 to +1.44 %
     -
     -
     - weight_matching
     - extracted
     - before
   * - Rate error at w I, worst of w = 0.5 at 100 nA and w = 2 at 2.5 uA
     - ±4 %
     - -1.54 %
     - +1.60 %
     - +1.82 %
     - weight_conversion
     - extracted core
     - after
   * - Rate error at w = 2, 5 uA (10 uA on the membrane)
     - ±4 %
     - -3.34 %
     - -3.13 %
     - -3.34 %
     - weight_conversion
     - extracted core
     - after
   * - Rate error against (w I - I_L) at 1 uA, WEIGHT 11, LEAK 111 set before release
     - ±4 %
     - -0.55 %
     - +0.20 %
     - -0.36 %
     - mode_calibration
     - extracted core
     - after
   * - Effective leak against LEAK * 10 nA, worst of LEAK 001 and 111
     - ±15 %
     - +6.8 %
     - +5.5 %
     - +9.5 %
     - leak_rate
     - extracted core
     - before
   * - Leak with LEAK = 000
     - 0.1 nA
     - 0.005 nA
     - 0.005 nA
     - 0.014 nA
     - leak
     - schematic
     -
   * - Leak cell load on VMEM
     - 10 fF
     - 5.7 fF
     - 5.7 fF
     - 5.7 fF
     - leak
     - schematic
     -
   * - Spikes in 200 us at 50 nA, LEAK 111
     - 0
     - 0
     - 0
     - 0
     - leak_threshold
     - extracted core
     - before
   * - Model rate against the transistors at 1 uA, code 32, WEIGHT 11, LEAK 111
     - ±2 %
     - +0.24 %
     - +0.16 %
     - +0.31 %
     - model
     - model against extracted core
     - before

The weight ratio is f(w) / (w f(1)) - 1 at 1 uA with OUT at 0.35 V, the
worst of w = 0.5, 1.5 and 2. The effective leak is (f_off - f_on) / f_off
* I_in at 1 uA and code 32, against LEAK * 10 nA, the worst of LEAK 001
and 111, on the membrane bench (a 1 uA source in place of the synapse, the
rest of the neuron as drawn or schematic). The mismatch rows run 30 fixed
seeds at tt and give 3 sigma of the ratio error about its mean.

7. Step response
================

The table below gives the first periods after a pixel step from 100 nA to
5 uA at 60 us and back to 100 nA at 66 us, with 100 ns edges, after the
calibration logic trimmed the neuron (`make step` at tt, extracted core,
after trim, commit 75acdda, before the weight slices, the faster
one-shot and the lvt-loaded comparator; not run since). Period 1 ends at the first spike after the
step and starts at the last spike before it, so it holds charge of both
levels. Each error is the period's rate against 1 MHz/uA at the new level.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Step
     - Period 2
     - Period 3
     - Period 4
     - Settled
   * - 100 nA to 5 uA
     - -8.01 %
     - -3.00 %
     - -1.97 %
     - -1.68 %
   * - 5 uA to 100 nA
     - +272.80 %
     - +2.10 %
     - +0.85 %
     - +0.85 %

After a step up, the mirror gate must charge to its new V_GS from the
pixel current, so the second period's rate is 8 % low. After a step down, the
gate discharges through only 100 nA, and the mirror output carries the
excess for about 2.7 us, so the second period is short by a factor of 3.7.
From the second spike after a step, each period is within 1.4 % of the
settled rate, so rates should be read from the second spike after a change
of input.

.. image:: step_response.png
   :alt: Period after a pixel step, relative to the nominal period

8. Power
========

The table below gives the power with 5 uA in, the clock stopped and the
trim at code 32, not counting the input current.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 14 14 10 12

   * - Parameter
     - Limit
     - tt
     - Bench
     - Netlist
     - Trim
     - Conditions
   * - Power from VDD, VREF and IBIAS
     - 150 uW
     - 80.9 uW
     - power
     - extracted core
     - code 32
     - 1.8 V, 27 C
   * - Bias cell supply from a 1 uA sink
     - 3 uA
     - 2.12 uA
     - bias
     - schematic
     -
     - tt

The comparator's supply of section 4 is most of the total. The
calibration logic is clocked only during start-up and is not counted.

9. Layout
=========

The core's three leaf cells are drawn by one Magic script,
layout/core.tcl, with the kit's own devices. Each passes DRC (KLayout and
Magic) and LVS in a configuration of its own in the same CI run. The table
below gives their placement and area.

.. list-table::
   :header-rows: 1
   :widths: 16 60 12 12

   * - Cell
     - Placement
     - Area
     - DRC, LVS
   * - synapse
     - mirror in two rows of eight 6/12 units with dummies at the row ends,
       the input side and every weight slice centred on the array;
       cascodes in one row of twelve 12.5/1 half units with a dummy at
       each end, every group centred; six 20/0.5 headers in one row with a
       dummy at each end; slice decoder beside the headers; bias nfet in
       its own ptap ring
     - 6528 um²
     - pass
   * - membrane
     - 2 x 2 MIM square, each top plate contacted by one 2 um metal4 strap
       over a column of MIM contacts, reset nfet at the VMEM corner
     - 1635 um²
     - pass
   * - comparator
     - tail row above the input pair (A B B A with dummies), lvt loads, M5
       and M8 below it, M7 and M6 in a row beside M8
     - 782 um²
     - pass

The other blocks (input_select, trim_dac, oneshot, bias, leak) and the
routing between blocks are not drawn. The calibration logic is placed and routed
by the stock OpenROAD flow (section 11).

.. image:: core_layout.png
   :alt: Drawn core cells: synapse, membrane, comparator

10. Behavioural model
=====================

The model (model/alkif_neuron_model.sv) is a real-number SystemVerilog
neuron that charges VMEM from V_0 with the synapse current g(I) w I less
the leak I_L(VMEM), and ends its reset pulse t_d after VMEM reaches
V_th(k) + V_os. Between two rows of the leak table I_L is linear in VMEM,
so each piece of the ramp is integrated in closed form, and a ramp whose
net current reaches zero stalls and never fires. t_d is read at the
current that reaches the membrane at threshold, w I - I_L(V_th). The model
is event-driven, so a change of input, code, weight or leak mid-ramp
changes the ramp from that instant. Its command bench (benches/model.py)
takes every parameter from block benches at the corner being judged, on
the same netlist as the neuron. C_m is the capacitance of the whole VMEM
node: the neuron at 2 uA and code 63 ramps from 0.1 to 0.4 V, with the
synapse, the drawn membrane, the comparator, the leak cell and the top
level's wire, and the time is divided through by the synapse gain at 2 uA.
V_os and every t_d are taken from the level at which a 30 nA ramp fires,
because the one-shot sets on COMP below mid-rail, a fraction of a mV under
the static trip. The weight ratios come from the synapse_weight bench and
the leak's current against VMEM from the leak bench. The table below gives
the parameters and the agreement with transistor runs of the whole neuron
at 1 uA and code 32, at weight 1 with the leak off and at WEIGHT 11 with
LEAK 111.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Bench
   * - C_m, whole VMEM node
     - 2.114 pF
     - 2.373 pF
     - 1.873 pF
     - vmem_cap
   * - g at 100 nA, 1 uA, 5 uA
     - 1.0016, 1.0020, 1.0055
     - 1.0021, 1.0042, 1.0042
     - 1.0088, 1.0017, 1.0051
     - synapse, output at mid-ramp
   * - Output at w = 0.5 and 2 over w times weight 1, at 1 uA
     - 1.00005, 0.99998
     - 1.00003, 0.99998
     - 1.00007, 0.99997
     - synapse_weight
   * - Leak at LEAK 111, VMEM 0.3 V
     - 74.0 nA
     - 74.1 nA
     - 76.4 nA
     - leak
   * - V_th at code 0, 32, 63 (V)
     - 0.3749, 0.4998, 0.6209
     - 0.3749, 0.4998, 0.6209
     - 0.3748, 0.4998, 0.6208
     - threshold
   * - V_os
     - +5.23 mV
     - +7.84 mV
     - -0.60 mV
     - firing, 30 nA
   * - V_0
     - -9.43 mV
     - -6.89 mV
     - -12.26 mV
     - firing
   * - t_d at 100 nA, 1 uA, 5 uA (ns)
     - 2.57, 5.81, 5.11
     - 6.28, 7.08, 5.87
     - 4.91, 5.94, 5.13
     - firing
   * - Model rate at 1 uA, code 32
     - 0.9164 MHz
     - 0.8178 MHz
     - 1.0395 MHz
     - model
   * - Transistor rate at 1 uA, code 32
     - 0.9186 MHz
     - 0.8199 MHz
     - 1.0409 MHz
     - neuron_1u, extracted core
   * - Model against transistors (limit ±2 %)
     - -0.23 %
     - -0.26 %
     - -0.13 %
     - model
   * - Model rate at 1 uA, code 32, WEIGHT 11, LEAK 111
     - 1.7615 MHz
     - 1.5713 MHz
     - 1.9958 MHz
     - model
   * - Transistor rate at 1 uA, code 32, WEIGHT 11, LEAK 111
     - 1.7560 MHz
     - 1.5686 MHz
     - 1.9850 MHz
     - neuron_1u, extracted core
   * - Model against transistors with the modes (limit ±2 %)
     - +0.31 %
     - +0.17 %
     - +0.55 %
     - model

V_0 is taken from the ramp that follows a reset, extrapolated back to the
end of the pulse, so it holds the switch's charge injection as well as the
voltage that the switch leaves. The model then runs the calibration logic
(rtl/alkif_cal.sv) at 2 uA with a 10 ns clock and writes the whole transfer
curve from 30 nA to 10 uA at code 32 and at the code found, and at the
code found with each weight and with LEAK 111. The plot below gives the
trimmed curve of the model at each corner, the curves of the modes at tt,
and the transistor points of the conversion bench (extracted core, after
trim). With LEAK 111 the model fires only above about 74 nA, the leak's
current at the threshold.

.. image:: transfer_curve.png
   :alt: Transfer curve after trim, model lines and transistor points

The plot below gives the mirror error against current at each corner, at
output voltages of 0, 0.35 and 0.7 V (synapse bench, extracted, before
trim).

.. image:: mirror_error.png
   :alt: Mirror error against input current

11. Calibration logic verification and implementation
=====================================================

The calibration logic has a self-checking testbench around the model
(benches/alkif_cal_tb.sv, Icarus 13, model at its tt parameters). Each
case derives its expected code and FAIL from the model's period at every
code and the rules of section 5. The cases are untrimmed errors from -25 %
to +24 % in 1 % steps and at -24.5 %, end-of-range FAIL at ±30 % and ±40 %,
exact four-period counts of 198 to 203 cycles at codes 0, 1, 21, 42 and 63
from bench pulses of 0.2 and 0.5 ns at several phases of the clock, the
watchdog with no spike, with spikes lost mid-search and at intervals of
1000 and 1030 cycles, reset during a trial, during the code-0 trial and
after done, and a change of configuration with the clock stopped after
done, with and without fail. Every case runs with its own weight_cfg and
leak_cfg set before release, and the model takes the modes from the
logic's outputs, so a mode passed through during the search would move the
trim. Every case also checks the spike count, the code's change 20 to
40 ns after a spike, cal and done, the outputs held afterwards, the modes
at their defaults at every clock of the search and equal to the inputs
after done. An Icarus reset test (benches/alkif_cal_reset_tb.sv) drives
rst_n from unknown to 0 with clk, spike and the mode inputs unknown and
counts unknown outputs.

The stock OpenROAD flow (flow/run.sh, sky130hd) places and routes
alkif_cal and times the routed design at the slow (ss, 100 C, 1.60 V) and
fast (ff, -40 C, 1.95 V) Liberty, one at a time, with a 5 % derate. The
table below gives the results of the same CI run.

.. list-table::
   :header-rows: 1
   :widths: 50 15 15 20

   * - Figure
     - Limit
     - Result
     - Bench
   * - Failed checks
     - 0
     - 0
     - logic
   * - Checks made
     - at least 20
     - 1000
     - logic
   * - Outputs unknown after reset
     - 0
     - 0
     - logic_reset
   * - Worst setup slack, slow and fast
     - at least 0
     - 4.95 ns
     - flow
   * - Worst hold slack, slow and fast
     - at least 0
     - 0.156 ns
     - flow
   * - Routing violations
     - 0
     - 0
     - flow
   * - Antenna violations
     - 0
     - 0
     - flow

12. Open rows
=============

The rows below are not met. They are printed by every CI run from
signoff/pending, with the best figure reached.

.. list-table::
   :header-rows: 1
   :widths: 25 20 55

   * - Row
     - Best figure
     - Reason
   * - comparator_lag
     - 4.29 ns at ss_cold against 4 ns, met at tt and ff_hot
     - The saturated input pair gives the first stage a gain near 15, so
       that the trip holds over temperature, which makes its output a
       high-resistance node. Its 7.1 fF of extracted wiring costs about
       1.3 ns at ss_cold. Every attempt is recorded in the design failures.
   * - synapse_flatness_100n
     - 0.846 % against 0.4666 %
     - The mirror area that this needs breaks the 10 us start-up at
       100 nA. Three sizings are recorded.
   * - membrane_load
     - 38.8 to 40.5 fF extracted, 11.1 fF on the schematic, against
       20 fF
     - The extraction counts the metal4 straps over the MIM's top plates
       as load on VMEM, a fault of the tool's rules. The model's C_m and
       the transistor benches carry it alike.

Four block budgets are missed at the sign-off corners and listed in
signoff/pending. The mirror gain at 100 nA lies 0.68 % above its 2 uA
value at ff_hot against 0.5 % (synapse bench). The lost charge
I_in * t_d changes by 35.1 to 37.3 fC from 2 uA to 10 uA against 20 fC
at ss_cold, and by 13.6 to 14.4 fC from 2 uA to 5 uA against 12 fC
(oneshot bench), held mostly by the comparator's lag. A change from
weight 1 to 2 at 1 uA settles the mirror output to 1 % in 0.94 to
1.45 us against a period at 1 uA (synapse_weight bench). The flatness of
the charge per spike, which the first two feed, stays within its ±2 %
system budget at those corners (transfer bench), and weight_conversion_10u
is met. The crossing runs (`make crossings`, outside CI) miss two more,
also listed: the charge per spike at 100 nA at fs, 85 C (-2.45 % against
±2 %), and the one-shot bench's re-fire section at the four fs crossings,
where the comparator's positive trip offset lets COMP fall after each
reset. The reset width holds 1 to 2 ns at every crossing. The drift bench
at fs with typical passives, also outside CI, reads +4.27 % at 100 nA and
+3.66 % at 1 uA at -40 C and 1.98 V with the code found at 85 C and
1.62 V, against ±4 %, because the comparator's trip there still moves up to
23 mV with temperature at low codes; the three other cases of that run
stay within +2.30 %. It is listed too.
