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
that the rate at 2 uA is 2 MHz. The gain then holds from 1.62 to 1.98 V and
from -40 to 85 C.

The block diagram below shows the analog top level alkif_neuron and the
calibration logic.

::

    IIN ──┐                                   VREF
          ├─[input_select]─IN─[synapse]─OUT─┬───────────┐      │
    ICAL ─┘        ▲                        │ VMEM      │ [trim_dac]◄─ CODE[5:0]
                   │ CAL               [membrane]   [comparator]◄─VTH
                   │                        ▲ RST       │ COMP
                   │                        └─────[oneshot]───► SPIKE
    CLK, RST_N ──[alkif_cal]◄───────────────────────────────────┘
                   └──► CODE[5:0], CAL, DONE, FAIL
    IBIAS ──[bias]──► VBP, VBN to comparator and one-shot

Every spike period follows

::

    T(I, k) = C_m * (V_th(k) + V_os - V_0) / (g(I) * I) + t_d(I)

with g(I) the mirror gain, C_m the capacitance of the whole VMEM node,
V_th(k) the DAC's threshold at code k, V_os the comparator's offset, V_0
the voltage that reset leaves and t_d(I) the delay from the threshold
crossing to the end of reset. The real-number model of section 9 is this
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
     - synaptic weight w = (WEIGHT + 1) / 2, so 0.5, 1, 1.5 or 2 (section 5)
   * - LEAK2 to LEAK0
     - input
     - membrane leak of LEAK * 10 nA, 0 to 70 nA, LEAK2 the MSB (section 5)
   * - SPIKE
     - output
     - one pulse of about 1.3 ns a period, full swing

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

Every figure below comes from one CI run of a clean clone (commit 75acdda, 2026-12-25),
`signoff run` on the configuration signoff/alkif.toml, unless its row names
another run. Netlist gives what the bench simulates: extracted where it
holds only drawn cells (synapse, membrane, comparator) extracted with
capacitance, extracted core where it holds them with schematic cells and
the top level's estimated wire loads, schematic where it holds no drawn
cell, and model for the real-number model. Trim says whether the figure is
taken before trim (code 32 or no code), or after the calibration logic
trimmed the neuron at the same corner. The plots of sections 6 and 9 are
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
     - +1.73 %
     - +1.38 %
     - +1.72 %
     - conversion
     - extracted core
     - after
   * - Rate error at 1 uA, worst of two levels
     - ±4 %
     - +1.12 %
     - +0.86 %
     - +0.53 %
     - conversion
     - extracted core
     - after
   * - Rate error at 5 uA
     - ±4 %
     - -0.85 %
     - -1.58 %
     - -1.36 %
     - conversion
     - extracted core
     - after
   * - Rate error at 10 uA (stretch)
     - ±5 %
     - -3.00 %
     - -4.02 %
     - -3.35 %
     - conversion
     - extracted core
     - after
   * - Rate error at 1 uA after start-up, worst of three pixels
     - ±3 %
     - +1.12 %
     - +0.86 %
     - +1.35 %
     - startup
     - extracted core
     - after
   * - Rate error at 5 uA, references after VDD
     - ±4 %
     - -1.99 %
     - -1.79 %
     - -1.66 %
     - powerup
     - extracted core
     - after
   * - Rate error with the code of the other supply and temperature limit
     - ±4 %
     - +1.78 %
     - -1.57 %
     - +2.55 %
     - drift
     - extracted core
     - after
   * - Rate error at 1 uA, code 32
     - ±10 % at tt
     - -9.79 %
     -
     -
     - transfer
     - extracted core
     - before
   * - Slowest code below 2 MHz at 2 uA
     - 5 %
     - 27.39 %
     - 35.01 %
     - 18.41 %
     - transfer
     - extracted core
     - before
   * - Fastest code above 2 MHz at 2 uA
     - 5 %
     - 19.18 %
     - 6.26 %
     - 40.73 %
     - transfer
     - extracted core
     - before

The drift bench calibrates at -40 C and 1.62 V and runs with that code at
85 C and 1.98 V, then the reverse, at the process and passives of each
corner. The untrimmed rate at tt reads about 5 % lower extracted than on
the schematic, because the extraction counts the metal4 over the MIM's top
plate as load on VMEM (section 11). Calibration removes it.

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
   * - Worst mirror error, 100 nA to 10 uA, output 0 to 0.7 V
     - 3 %
     - 0.444 %
     - 0.532 %
     - 0.732 %
     - synapse
     - extracted
     - before
   * - Worst mirror error, 30 nA to 100 nA (stretch)
     - 3 %
     - 0.152 %
     - 0.176 %
     - 1.75 %
     - synapse
     - extracted
     - before
   * - Least mirror V_SD at sf and fs, both supply and temperature limits
     - 100 mV
     - 108.3 mV
     -
     -
     - synapse_skew
     - extracted
     - before
   * - Worst mirror error at sf and fs, both limits
     - 3 %
     - 1.92 %
     -
     -
     - synapse_skew
     - extracted
     - before
   * - Sigma of the mirror error at 100 nA, 30 seeds
     - 2.5 %
     - 1.33 %
     -
     -
     - matching
     - extracted
     - before
   * - Sigma of the mirror gain at 100 nA against 2 uA, 30 seeds
     - 0.4666 %
     - 0.762 % (open)
     -
     -
     - mirror_flatness
     - extracted
     - before
   * - Sigma of the mirror gain at 5 uA against 2 uA, 30 seeds
     - 0.4666 %
     - 0.224 %
     -
     -
     - mirror_flatness
     - extracted
     - before
   * - Mirror settling after the supply ramp, 100 nA
     - 10 us
     - 4.10 us
     - 7.30 us
     - 5.72 us
     - synapse_startup
     - extracted
     - before
   * - Sigma of the comparator offset at 0.5 V, 30 seeds
     - 9 mV
     - 7.20 mV
     -
     -
     - comparator_offset
     - extracted core
     -
   * - Worst comparator lag past the trip
     - 4 ns
     - 4.75 ns (open)
     - 5.57 ns (open)
     - 3.95 ns
     - comparator
     - extracted core
     -
   * - Comparator supply current
     - 40 uA
     - 32.41 uA
     - 29.46 uA
     - 38.67 uA
     - comparator
     - extracted core
     -
   * - Reset pulse width
     - 1 to 2 ns
     - 1.30 ns
     - 1.68 ns
     - 1.22 ns
     - oneshot
     - extracted core
     -
   * - VMEM left by reset with 10 uA flowing
     - ±2 mV
     - -0.66 mV
     - -0.46 mV
     - -0.89 mV
     - membrane
     - extracted
     -
   * - Input switch drop at 10 uA
     - 50 mV
     - 6.58 mV
     - 3.40 mV
     - 13.61 mV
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
     - 14.86 us
     - 15.46 us
     - 14.72 us
     - startup
     - extracted core
     - after
   * - Code found
     -
     - 18
     - 5
     - 33
     - model
     - model
     - after

A search that ends at code 0 runs four more periods. In the logic bench
(model at its tt parameters) the longest calibration without FAIL, at an
untrimmed error of -25 %, takes 18.07 us.

6. Step response
================

The table below gives the first periods after a pixel step from 100 nA to
5 uA at 60 us and back to 100 nA at 66 us, with 100 ns edges, after the
calibration logic trimmed the neuron (`make step` at tt, extracted core,
after trim, commit 75acdda). Period 1 ends at the first spike after the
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

7. Power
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
     - 81.29 uW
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

8. Layout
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
     - mirror units common-centroid in two rows of four with dummies,
       cascodes A B B A with dummies, bias nfet in its own ptap ring
     - 3122 um²
     - pass
   * - membrane
     - 2 x 2 MIM square, reset nfet at the VMEM corner
     - 1635 um²
     - pass
   * - comparator
     - input pair A B B A with dummies, loads side by side, tail and
       second-stage load in one row of P units
     - 1083 um²
     - pass

The other blocks (input_select, trim_dac, oneshot, bias) and the routing
between blocks are not drawn. The calibration logic is placed and routed
by the stock OpenROAD flow (section 10).

.. image:: core_layout.png
   :alt: Drawn core cells: synapse, membrane, comparator

9. Behavioural model
====================

The model (model/alkif_neuron_model.sv) is a real-number SystemVerilog
neuron that ramps VMEM at g(I) * I / C_m from V_0 and ends its reset pulse
t_d(I) after VMEM reaches V_th(k) + V_os. It is event-driven, so a change
of input or code mid-ramp changes the slope or threshold from that instant.
Its command bench (benches/model.py) takes every parameter from block
benches at the corner being judged, on the same netlist as the neuron. C_m
is the capacitance of the whole VMEM node: the neuron at 2 uA and code 63
ramps from 0.1 to 0.4 V, with the synapse, the drawn membrane, the
comparator and the top level's wire, and the time is divided through by
the synapse gain at 2 uA. The table below gives the parameters and the
agreement with a transistor run of the whole neuron at 1 uA and code 32.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Bench
   * - C_m, whole VMEM node
     - 2.181 pF
     - 2.433 pF
     - 1.948 pF
     - vmem_cap
   * - g at 100 nA, 1 uA, 5 uA
     - 1.0009, 1.0013, 1.0034
     - 1.0014, 1.0034, 1.0027
     - 1.0072, 1.0010, 1.0030
     - synapse, output at mid-ramp
   * - V_th at code 0, 32, 63 (V)
     - 0.3749, 0.4998, 0.6209
     - 0.3749, 0.4998, 0.6209
     - 0.3748, 0.4998, 0.6208
     - threshold
   * - V_os
     - -1.85 mV
     - +1.43 mV
     - -9.11 mV
     - threshold
   * - V_0
     - -9.48 mV
     - -7.04 mV
     - -11.63 mV
     - firing
   * - t_d at 100 nA, 1 uA, 5 uA (ns)
     - 7.07, 7.00, 5.76
     - 9.88, 8.37, 6.65
     - 5.07, 5.67, 5.31
     - firing
   * - Model rate at 1 uA, code 32
     - 0.8989 MHz
     - 0.8058 MHz
     - 1.0170 MHz
     - model
   * - Transistor rate at 1 uA, code 32
     - 0.9021 MHz
     - 0.8082 MHz
     - 1.0217 MHz
     - neuron_1u, extracted core
   * - Model against transistors (limit ±2 %)
     - -0.35 %
     - -0.30 %
     - -0.46 %
     - model

V_0 is taken from the ramp that follows a reset, extrapolated back to the
end of the pulse, so it holds the switch's charge injection as well as the
voltage that the switch leaves. The model then runs the calibration logic
(rtl/alkif_cal.sv) at 2 uA with a 10 ns clock and writes the whole transfer
curve from 30 nA to 10 uA at code 32 and at the code found. The plot below
gives the trimmed curve of the model at each corner, with the transistor
points of the conversion bench (extracted core, after trim).

.. image:: transfer_curve.png
   :alt: Transfer curve after trim, model lines and transistor points

The plot below gives the mirror error against current at each corner, at
output voltages of 0, 0.35 and 0.7 V (synapse bench, extracted, before
trim).

.. image:: mirror_error.png
   :alt: Mirror error against input current

10. Calibration logic verification and implementation
=====================================================

The calibration logic has a self-checking testbench around the model
(benches/alkif_cal_tb.sv, Icarus 13, model at its tt parameters). Each
case derives its expected code and FAIL from the model's period at every
code and the rules of section 5. The cases are untrimmed errors from -25 %
to +24 % in 1 % steps and at -24.5 %, end-of-range FAIL at ±30 % and ±40 %,
exact four-period counts of 198 to 203 cycles at codes 0, 1, 21, 42 and 63
from bench pulses of 0.2 and 0.5 ns at several phases of the clock, the
watchdog with no spike, with spikes lost mid-search and at intervals of
1000 and 1030 cycles, and reset during a trial, during the code-0 trial
and after done. Every case also checks the spike count, the code's change
20 to 40 ns after a spike, cal and done, and the outputs held afterwards.
An Icarus reset test (benches/alkif_cal_reset_tb.sv) drives rst_n from
unknown to 0 with clk and spike unknown and counts unknown outputs.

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
     - 806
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
     - 0.161 ns
     - flow
   * - Routing violations
     - 0
     - 0
     - flow
   * - Antenna violations
     - 0
     - 0
     - flow

11. Open rows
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
     - 5.57 ns at ss_cold against 4 ns
     - The larger input pair and long loads that bring the offset sigma to
       7.20 mV load the first stage's output. Three attempts are recorded
       in the design failures.
   * - synapse_flatness_100n
     - 0.762 % against 0.4666 %
     - The mirror area that this needs breaks the 10 us start-up at
       100 nA. Three sizings are recorded.
   * - membrane_load
     - 111.1 to 112.8 fF extracted, 11.1 fF on the schematic, against
       20 fF
     - The extraction counts the metal4 over the MIM's top plate as load on
       VMEM (111 to 113 fF), a fault of the tool's rules. The model's C_m
       and the transistor benches carry it alike.

Two block budgets are missed at the sign-off corners and listed in
signoff/pending: the mirror gain at 100 nA lies 0.61 % above its 2 uA
value at ff_hot against 0.5 % (synapse bench), and the lost charge
I_in * t_d changes by 14.0 to 16.2 fC from 2 uA to 5 uA against 12 fC
(oneshot bench). The flatness of the charge per spike, which both feed,
stays within its ±2 % system budget at those corners (transfer bench).
The crossing runs (`make crossings`, outside CI) miss three more, also
listed: the reset width at fs, 85 C, 1.98 V (0.978 ns against 1 ns), the
charge per spike at 100 nA at fs, 85 C (-2.45 % against ±2 %) and the
comparator supply at fs, 85 C (49 uA against 40 uA).
