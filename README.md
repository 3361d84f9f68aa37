# ALKIF

ALKIF is a current-mode integrate-and-fire neuron on SKY130 (sky130A), the
readout cell placed behind each column of an event-driven image sensor. It
converts a pixel photocurrent of 100 nA to 5 uA into a spike rate of
1 MHz/uA and calibrates that gain itself at start-up.

A wide-swing cascode PMOS mirror copies the pixel current onto a 2 pF MIM
membrane. Its cascode gate is self-biased by an nfet_01v8 in the input
branch, with the gate at VDD and the body at VSS, so body effect raises the
cascode bias at low currents without a deep n-well or an extra current
path. A two-stage comparator with a PMOS input pair, a current-starved
one-shot and an NMOS reset switch fire and reset the membrane. A 6-bit
res_high_po string DAC trims the 0.5 V threshold by ±25 %. The calibration
FSM (SystemVerilog) switches in a 2 uA bench current, times four periods
with a 100 MHz bench clock and sets the trim code by successive
approximation. It runs in ngspice through d_cosim with Verilator.

A real-number SystemVerilog model (model/alkif_neuron_model.sv) follows the
neuron's period equation with every term taken from block benches at the
corner being judged. It gives the full transfer curve and runs the
calibration logic's self-checking testbench. The logic also has an Icarus
reset test and is placed and routed by the stock OpenROAD flow.

## 1. Block diagram

```
    IIN ──┐                                   VREF
          ├─[input_select]─IN─[synapse]─OUT─┬───────────┐      │
    ICAL ─┘        ▲                        │ VMEM      │ [trim_dac]◄─ CODE[5:0]
                   │ CAL               [membrane]   [comparator]◄─VTH
                   │                        ▲ RST       │ COMP
                   │                        └─────[oneshot]───► SPIKE
    CLK, RST_N ──[alkif_cal (SystemVerilog)]◄───────────────────┘
                   └──► CODE[5:0], CAL, DONE, FAIL
    IBIAS ──[bias]──► VBP, VBN to comparator and one-shot
```

The leaf cells are xschem schematics in xschem/. The analog top level
alkif_neuron (spice/alkif_neuron.spice) is hand-written SPICE, and the
calibration logic is rtl/alkif_cal.sv with its co-simulation wrapper. The model's parameter file
model/parameters_tt.txt is written by its command bench, benches/model.py,
at tt.

## 2. Results

The table below gives every figure of the specification, with the
project's own rows. All come from one CI run of
a clean clone on 2026-12-25 (commit 75acdda, `signoff run` on every
configuration in signoff/), at tt (1.8 V, 27 C), ss_cold (ss, 1.62 V,
-40 C, passives high) and ff_hot (ff, 1.98 V, 85 C, passives low). The
synapse, the membrane and the comparator are drawn, and every bench that
holds one of them simulates it extracted (capacitance only). The other
blocks and the kit's logic cells are simulated from their schematics, and
the routing between blocks keeps its estimated wire loads. The column
Netlist says extracted where the bench holds nothing but drawn cells,
extracted core where it holds drawn cells with schematic ones, and
schematic where it holds no drawn cell. Rates after trim follow a
calibration by the FSM at the same corner. The model row sets the
real-number model, with its parameters from block benches at the same
corner, against a transistor run of the whole neuron. The logic rows come
from Icarus runs of the RTL around the model, and the flow rows from the
routed logic at the slow and fast corners of sky130hd.

| Figure | Limit | tt | ss_cold | ff_hot | Bench | Netlist | Trim |
|---|---|---|---|---|---|---|---|
| rate error at 100 nA | ±4 % | +1.73 % | +1.38 % | +1.72 % | conversion | extracted core | after |
| rate error at 1 uA, worst of two levels | ±4 % | +1.12 % | +0.86 % | +0.53 % | conversion | extracted core | after |
| rate error at 5 uA | ±4 % | -0.85 % | -1.58 % | -1.36 % | conversion | extracted core | after |
| rate error at 10 uA (stretch) | ±5 % | -3.00 % | -4.02 % | -3.35 % | conversion | extracted core | after |
| calibration time, worst of three pixels | 20 us | 14.86 us | 15.46 us | 14.72 us | startup | extracted core | after |
| rate error at 1 uA after calibration, worst | ±3 % | +1.12 % | +0.86 % | +1.35 % | startup | extracted core | after |
| rate error at 5 uA, references after VDD | ±4 % | -1.99 % | -1.79 % | -1.66 % | powerup | extracted core | after |
| rate error with the code found at the other supply and temperature limit, worst | ±4 % | +1.78 % | -1.57 % | +2.55 % | drift | extracted core | after |
| worst mirror error, 100 nA to 10 uA, 0 to 0.7 V | 3 % | 0.44 % | 0.53 % | 0.73 % | synapse | extracted | before |
| worst mirror error, 30 nA to 100 nA (stretch) | 3 % | 0.15 % | 0.18 % | 1.75 % | synapse | extracted | before |
| least mirror V_SD at sf and fs, both limits | 100 mV | 108.3 mV | | | synapse_skew | extracted | before |
| worst mirror error at sf and fs, both limits | 3 % | 1.92 % | | | synapse_skew | extracted | before |
| sigma of mirror error at 100 nA, 30 seeds | 2.5 % | 1.33 % | | | matching | extracted | before |
| sigma of mirror gain at 100 nA against 2 uA, 30 seeds | 0.4666 % | 0.762 % (missed) | | | mirror_flatness | extracted | before |
| sigma of mirror gain at 5 uA against 2 uA, 30 seeds | 0.4666 % | 0.224 % | | | mirror_flatness | extracted | before |
| mirror settling after supply ramp, 100 nA | 10 us | 4.10 us | 7.30 us | 5.72 us | synapse_startup | extracted | before |
| rate error at 1 uA, code 32 | ±10 % | -9.79 % | | | transfer | extracted core | before |
| slowest code below 2 MHz at 2 uA | 5 % | 27.4 % | 35.0 % | 18.4 % | transfer | extracted core | before |
| fastest code above 2 MHz at 2 uA | 5 % | 19.2 % | 6.3 % | 40.7 % | transfer | extracted core | before |
| power at 5 uA, clock stopped | 150 uW | 81.3 uW | | | power | extracted core | code 32 |
| sigma of comparator offset, 30 seeds | 9 mV | 7.20 mV | | | comparator_offset | extracted core | |
| worst comparator lag past the trip | 4 ns | 4.75 ns (missed) | 5.57 ns (missed) | 3.95 ns | comparator | extracted core | |
| comparator supply | 40 uA | 32.4 uA | 29.5 uA | 38.7 uA | comparator | extracted core | |
| reset width | 1 to 2 ns | 1.30 ns | 1.68 ns | 1.22 ns | oneshot | extracted core | |
| VMEM left by reset with 10 uA flowing | ±2 mV | -0.66 mV | -0.46 mV | -0.89 mV | membrane | extracted | |
| input switch drop at 10 uA | 50 mV | 6.6 mV | 3.4 mV | 13.6 mV | input_select | schematic | |
| model rate against the transistors at 1 uA, code 32 | ±2 % | -0.35 % | -0.30 % | -0.46 % | model | model against extracted core | before |
| failed checks of the logic bench | 0 | 0 | | | logic | model and RTL | |
| checks made by the logic bench | at least 20 | 806 | | | logic | model and RTL | |
| outputs unknown after reset in Icarus | 0 | 0 | | | logic_reset | RTL | |
| worst setup slack, slow and fast, 5 % derate | at least 0 | 4.95 ns | | | flow | routed sky130hd | |
| worst hold slack, slow and fast, 5 % derate | at least 0 | 0.161 ns | | | flow | routed sky130hd | |
| routing and antenna violations | 0 | 0 and 0 | | | flow | routed sky130hd | |

The transfer bench runs untrimmed, and its rate at code 32 reads -9.79 %
extracted against -3.68 % on the schematic (make crossings, tt). About
5 % of that is the membrane's extraction, which counts the metal4 over the
MIM's top plate as load on VMEM (111 to 113 fF beyond the MIM where the
schematic gives 11 fF). Calibration removes a constant gain error, so the
trimmed rows above carry it only through the reach of the trim.

The project adds rows of its own: the one-shot firing again while the
comparator stays high, a monotonic DAC at every corner and in 30 mismatch
samples, the comparator's tail margin (226 mV at least), the input
switch's leakage (0.014 nA at most), the bias current (2.19 uA at most),
and calibration without FAIL for every pixel current and with the
references arriving after VDD. The drift bench calibrates at -40 C and
1.62 V and runs with that code held at 85 C and 1.98 V, then the reverse,
at each process corner of the table, so its columns give the process and
passives only. The synapse_skew bench runs once, so its figures stand in
the tt column. It runs the synapse bench at the kit's sf and fs corners at
both supply and temperature limits, because the self-bias moves with NMOS
against PMOS threshold.

Each block was also run at the crossings of the specification's ranges
(`make crossings`, outside CI); doc/crossings.rst gives the tables.

The whole CI (`.ci/run` on a clean clone with an empty HOME, commit
75acdda) took 1021 s (17 minutes) on the eight cores of this machine,
ending SIGNOFF OPEN for the neuron, the membrane and the comparator and
SIGNOFF PASS for the synapse. The table holds its figures. The last
clean-clone run, of commit 99ac16d (one runner for both logic testbenches
and the documents), took 1080 s and gave the same figures.

doc/datasheet.rst gives the same figures as a datasheet, with the model's
parameters, the calibration logic's results, the response to a pixel step
and the plots.

## 3. Layout

The core's three leaf cells are drawn by one Magic script,
layout/core.tcl, which places the kit's own devices and draws every wire by
hand. `make layout` writes build/layout/CELL.gds, which is never
committed. Each cell has a configuration of its own with DRC (KLayout and
Magic), LVS and one row on that cell alone. Their state in the same CI run
is given below.

| Cell | Placement | Area | DRC, LVS | Own row |
|---|---|---|---|---|
| synapse | mirror units common-centroid in two rows of four with dummies, cascodes A B B A with dummies, bias nfet in its own ptap ring | 3122 um² | pass | synapse_accuracy, met (0.73 % at ff_hot) |
| membrane | 2 x 2 MIM square, reset nfet at the VMEM corner | 1635 um² | pass | membrane_reset, met; membrane_load, open (extraction counts the MIM twice) |
| comparator | input pair A B B A with dummies, loads side by side, tail and second-stage load in one row of P units | 1083 um² | pass | comparator_lag, open (4.82 to 5.59 ns against 4 ns) |

![Drawn core cells: synapse, membrane, comparator](doc/core_layout.png)

doc/core_layout.png is written by scripts/core_layout.py from the built
GDS (`make layout-picture`).

## 4. Sign-off

`signoff` is a tool that this project needs. It is installed on the build
machine and judges what the project builds against the specification's
limits in signoff/alkif.limits.toml. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in signoff/pending, which `make test` prints after the run. That list
holds each row not yet met, with its reason and best figure, and each part
of the specification not built yet.

## 5. Use

The kit is found through PDK_ROOT (default /opt/pdk) and PDK (sky130A).
xschem, ngspice 45, Verilator, Icarus Verilog 13, Yosys, OpenROAD, Magic,
netgen, KLayout and signoff must be on PATH, and FLOW_HOME must name the
flow folder of OpenROAD-flow-scripts.

| Command | Action |
|---|---|
| `make` | netlists the cells, builds the co-simulated logic and runs the neuron at tt, printing its rate at 100 nA, 1 uA and 5 uA |
| `make layout` | draws the synapse, membrane and comparator in Magic into build/layout/ (LAYOUT_CELLS picks some) |
| `make layout-picture` | writes doc/core_layout.png from the built GDS with KLayout's Python module ($PYTHON_EXE) |
| `make test` | runs the measurement tests, then `signoff run` on every configuration in signoff/, then prints signoff/pending |
| `make crossings` | runs every block's bench and the neuron's transfer bench at the crossings of the specification's ranges, outside CI (CROSS_BENCHES, CROSS_JOBS) |
| `make logic` | runs the self-checking bench of the calibration logic around the model in Icarus |
| `make logic-reset` | runs the Icarus reset test of the calibration logic |
| `make flow` | runs the stock OpenROAD flow (sky130hd) on the calibration logic and prints its slack and violations (FLOW_HOME) |
| `make step` | runs the pixel step from 100 nA to 5 uA and back after calibration, outside CI (STEP_CORNER, default tt) |
| `python3 scripts/datasheet_plots.py --run DIR --step DIR` | writes the datasheet's plots from a sign-off run's folder and a step run's folder; needs matplotlib, which CI does not install |

## 6. Documents

doc/datasheet.rst is the cell's datasheet, with the source and trim state
of every figure. doc/design_review.rst holds the review findings with their fixes and the
runs that cover them. doc/failures.rst keeps each design failure met, with
its cause and fix. doc/crossings.rst gives every block at the crossings of
the specification's ranges.
