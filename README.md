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
approximation. It runs in ngspice through d_cosim with Verilator. Two
static modes scale the calibrated gain for feature extraction: a synaptic
weight of 0.5 to 2 on the mirror's output and a leak of 0 to 70 nA on the
membrane.

A real-number SystemVerilog model (model/alkif_neuron_model.sv) follows the
neuron's period equation with every term taken from block benches at the
corner being judged. It gives the full transfer curve and runs the
calibration logic's self-checking testbench. The logic also has an Icarus
reset test and is placed and routed by the stock OpenROAD flow.

## 1. Block diagram

```
                     WEIGHT[1:0]
                         ▼
    IIN ──┐                                   VREF
          ├─[input_select]─IN─[synapse]─OUT─┬───────────┐      │
    ICAL ─┘        ▲                        │ VMEM      │ [trim_dac]◄─ CODE[5:0]
                   │ CAL    LEAK[2:0]─►[leak] [membrane] [comparator]◄─VTH
                   │                        ▲ RST       │ COMP
                   │                        └─────[oneshot]───► SPIKE
    CLK, RST_N ──[alkif_cal (SystemVerilog)]◄───────────────────┘
    weight_cfg, leak_cfg ─┘└──► CODE[5:0], CAL, DONE, FAIL, WEIGHT, LEAK
    IBIAS ──[bias]──► VBP, VBN to comparator, one-shot and leak
```

The leaf cells are xschem schematics in xschem/. The analog top level
alkif_neuron (spice/alkif_neuron.spice) is hand-written SPICE, and the
calibration logic is rtl/alkif_cal.sv with its co-simulation wrapper. The model's parameter file
model/parameters_tt.txt is written by its command bench, benches/model.py,
at tt.

## 2. Synaptic weight and leak

The synapse's output side is four equal slices, each carrying half of the
input current. Slice 0 is always on, and slices 1 to 3 are enabled as a
thermometer of WEIGHT by a decoder inside the synapse. A disabled slice is
cut by a pfet_01v8 header of 20/0.5 between VDD and its mirror sources, and
the input branch and slice 0 have matched headers that are always on. The
leak cell (xschem/leak.sch) sinks binary units of 10, 20 and 40 nA from
VMEM, mirrored from IBIAS through VBP and switched at their gates by the
LEAK bits. With a weight w and a leak I_L the period becomes

    T = C_m (V_th + V_os - V_0) / (g(I) w I - I_L) + t_d

so an input below I_L / w never fires. A leak unit holds its current only
above about 90 mV of VMEM, so the leak is specified by its effect on the
rate at 1 uA.

The table below gives the mode ports. alkif_cal passes its inputs
weight_cfg and leak_cfg to its outputs weight and leak, which drive the
neuron's pins through kit buffers as the code does.

| Port | Width | Function | During calibration | After DONE, with or without FAIL |
|---|---|---|---|---|
| WEIGHT | 2 | w = (WEIGHT + 1) / 2: 0.5, 1, 1.5, 2 | 01 (w = 1) | weight_cfg |
| LEAK | 3 | LEAK * 10 nA drawn from VMEM, 0 to 70 nA | 000 (off) | leak_cfg |

Calibration therefore always runs at weight 1 with the leak off, and the
modes scale the calibrated gain. The outputs are a combinational select on
the registered done flag, not a register, because the clock stops after
DONE and a later change of configuration must still reach the analog.
After a change of weight the mirror output settles in about a period at
1 uA, so rates are read from the second spike after a change, as after a
step of the pixel.

## 3. Results

The table below gives every figure of the specification, with the
project's own rows. All come from one CI run of a clean clone on
2026-12-26 (commit 75a863b, `signoff run` on every configuration in signoff/), at
tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, passives high) and ff_hot
(ff, 1.98 V, 85 C, passives low), with the weight at 1 and the leak off.
The synapse, the membrane and the comparator are drawn, and every bench
that holds one of them simulates it extracted (capacitance only). The
other blocks, the leak cell among them, and the kit's logic cells are
simulated from their schematics, and the routing between blocks keeps its
estimated wire loads. The column Netlist says extracted where the bench
holds nothing but drawn cells, extracted core where it holds drawn cells
with schematic ones, and schematic where it holds no drawn cell. Rates
after trim follow a calibration by the FSM at the same corner. The model
row sets the real-number model, with its parameters from block benches at
the same corner, against a transistor run of the whole neuron. The logic
rows come from Icarus runs of the RTL around the model, and the flow rows
from the routed logic at the slow and fast corners of sky130hd.

| Figure | Limit | tt | ss_cold | ff_hot | Bench | Netlist | Trim |
|---|---|---|---|---|---|---|---|
| rate error at 100 nA | ±4 % | +0.66 % | +1.42 % | +2.27 % | conversion | extracted core | after |
| rate error at 1 uA, worst of two levels | ±4 % | +0.16 % | +1.04 % | +1.02 % | conversion | extracted core | after |
| rate error at 5 uA | ±4 % | -1.36 % | -1.01 % | -0.58 % | conversion | extracted core | after |
| rate error at 10 uA (stretch) | ±5 % | -3.44 % | -3.31 % | -2.54 % | conversion | extracted core | after |
| calibration time, worst of three pixels | 20 us | 14.21 us | 14.79 us | 14.42 us | startup | extracted core | after |
| rate error at 1 uA after calibration, worst | ±3 % | +0.22 % | +1.04 % | +0.34 % | startup | extracted core | after |
| rate error at 5 uA, references after VDD | ±4 % | -1.73 % | -2.13 % | -1.72 % | powerup | extracted core | after |
| rate error with the code found at the other supply and temperature limit, worst | ±4 % | +1.70 % | +2.37 % | +1.52 % | drift | extracted core | after |
| the same at ff with passives high, both pairs of limits | ±4 % | +1.96 % |  |  | drift_ff_rc_high | extracted core | after |
| the same at ss with passives low, both pairs of limits | ±4 % | +2.05 % |  |  | drift_ss_rc_low | extracted core | after |
| worst mirror error, 100 nA to 10 uA, 0 to 0.7 V | 3 % | 0.70 % | 0.70 % | 0.89 % | synapse | extracted | before |
| worst mirror error, 30 nA to 100 nA (stretch) | 3 % | 0.31 % | 0.30 % | 2.01 % | synapse | extracted | before |
| least mirror V_SD at sf and fs, both limits | 100 mV | 122.9 mV |  |  | synapse_skew | extracted | before |
| worst mirror error at sf and fs, both limits | 3 % | 2.06 % |  |  | synapse_skew | extracted | before |
| sigma of mirror error at 100 nA, 30 seeds | 2.5 % | 1.48 % |  |  | matching | extracted | before |
| sigma of mirror gain at 100 nA against 2 uA, 30 seeds | 0.4666 % | 0.846 % (missed) |  |  | mirror_flatness | extracted | before |
| sigma of mirror gain at 5 uA against 2 uA, 30 seeds | 0.4666 % | 0.251 % |  |  | mirror_flatness | extracted | before |
| mirror settling after supply ramp, 100 nA | 10 us | 5.60 us | 7.49 us | 7.41 us | synapse_startup | extracted | before |
| rate error at 1 uA, code 32 | ±10 % | -8.14 % |  |  | transfer | extracted core | before |
| slowest code below 2 MHz at 2 uA | 5 % | 25.7 % | 33.9 % | 16.1 % | transfer | extracted core | before |
| fastest code above 2 MHz at 2 uA | 5 % | 20.4 % | 7.5 % | 36.7 % | transfer | extracted core | before |
| power at 5 uA, clock stopped | 150 uW | 80.9 uW |  |  | power | extracted core | code 32 |
| sigma of comparator offset, 30 seeds | 9 mV | 6.24 mV |  |  | comparator_offset | extracted core |  |
| worst comparator lag past the trip | 4 ns | 3.70 ns | 4.29 ns (missed) | 3.25 ns | comparator | extracted core |  |
| comparator supply | 40 uA | 31.8 uA | 29.0 uA | 35.6 uA | comparator | extracted core |  |
| reset width | 1 to 2 ns | 1.12 ns | 1.24 ns | 1.49 ns | oneshot | extracted core |  |
| VMEM left by reset with 10 uA flowing | ±2 mV | -0.70 mV | -0.49 mV | -0.94 mV | membrane | extracted |  |
| input switch drop at 10 uA | 50 mV | 6.5 mV | 3.4 mV | 13.6 mV | input_select | schematic |  |
| model rate against the transistors at 1 uA, code 32 | ±2 % | -0.23 % | -0.26 % | -0.13 % | model | model against extracted core | before |
| failed checks of the logic bench | 0 | 0 | | | logic | model and RTL | |
| checks made by the logic bench | at least 20 | 1000 | | | logic | model and RTL | |
| outputs unknown after reset in Icarus | 0 | 0 | | | logic_reset | RTL | |
| worst setup slack, slow and fast, 5 % derate | at least 0 | 4.95 ns | | | flow | routed sky130hd | |
| worst hold slack, slow and fast, 5 % derate | at least 0 | 0.156 ns | | | flow | routed sky130hd | |
| routing and antenna violations | 0 | 0 and 0 | | | flow | routed sky130hd | |

The rows of the weight and the leak, the project's own, come from the same
run. Each mode bench calibrates, or holds code 32, at weight 1 with the
leak off, and then sets the modes. The leak's rate bench is a membrane
bench, with a 1 uA source in place of the synapse.

| Figure | Limit | tt | ss_cold | ff_hot | Bench | Netlist | Trim |
|---|---|---|---|---|---|---|---|
| weight ratio f(w) / (w f(1)), worst of w = 0.5, 1.5, 2 | ±0.5 % | +0.005 % | +0.003 % | +0.007 % | synapse_weight | extracted | before |
| leakage of the disabled slices 2 and 3 | 0.1 nA | 0.014 nA | 0.012 nA | 0.022 nA | synapse_weight | extracted | before |
| ratio error at w = 0.5, mean ± 3 sigma of 30 seeds | ±3 % | -1.71 to +2.02 % |  |  | weight_matching | extracted | before |
| ratio error at w = 2, mean ± 3 sigma of 30 seeds | ±3 % | -1.49 to +1.44 % |  |  | weight_matching | extracted | before |
| rate error at w I, worst of w = 0.5 at 100 nA and w = 2 at 2.5 uA | ±4 % | -1.54 % | +1.60 % | +1.82 % | weight_conversion | extracted core | after |
| rate error at w = 2, 5 uA (10 uA on the membrane) | ±4 % | -3.34 % | -3.13 % | -3.34 % | weight_conversion | extracted core | after |
| rate error against (w I - I_L) at 1 uA, WEIGHT 11, LEAK 111 set before release | ±4 % | -0.55 % | +0.20 % | -0.36 % | mode_calibration | extracted core | after |
| effective leak against LEAK * 10 nA, worst of LEAK 001 and 111 | ±15 % | +6.8 % | +5.5 % | +9.5 % | leak_rate | extracted core | before |
| leak with LEAK = 000 | 0.1 nA | 0.005 nA | 0.005 nA | 0.014 nA | leak | schematic |  |
| leak cell load on VMEM | 10 fF | 5.7 fF | 5.7 fF | 5.7 fF | leak | schematic |  |
| spikes in 200 us at 50 nA, LEAK 111 | 0 | 0 | 0 | 0 | leak_threshold | extracted core | before |
| model rate against the transistors at 1 uA, code 32, WEIGHT 11, LEAK 111 | ±2 % | +0.31 % | +0.17 % | +0.55 % | model | model against extracted core | before |

The transfer bench runs untrimmed, and its rate at code 32 reads -8.14 %
at tt. Part of that is the membrane's extraction, which counts the metal4
straps over the MIM's top plates as load on VMEM (38.8 to 40.5 fF beyond
the MIM where the schematic gives 11 fF). With the weight slices and the
leak cell in place the whole VMEM node is 2.114 pF at tt (model bench),
and the comparator fires 5.2 mV above VTH there (V_os, model bench), about
1 % of the threshold. Calibration removes a constant gain error, so the trimmed rows above carry
it only through the reach of the trim.

The project adds rows of its own: the one-shot firing again while the
comparator stays high, a monotonic DAC at every corner and in 30 mismatch
samples, the comparator's tail margin (161 mV at least), the input
switch's leakage (0.014 nA at most), the bias current (2.19 uA at most),
and calibration without FAIL for every pixel current, with the references
arriving after VDD and with WEIGHT 11 and LEAK 111 set before release. The
drift bench calibrates at -40 C and 1.62 V and runs with that code held at
85 C and 1.98 V, then the reverse, at each process corner of the table, so
its columns give the process and passives only. Two more drift benches
cross transistors against passives: ff with resistors and capacitors high,
and ss with them low, each at both pairs of limits (-40 C, 1.62 V with
85 C, 1.98 V, and -40 C, 1.98 V with 85 C, 1.62 V). They and the
synapse_skew bench run once, so their figures stand in the tt column. It runs the synapse
bench at the kit's sf and fs corners at both supply and temperature
limits, because the self-bias moves with NMOS against PMOS threshold.

Each block was also run at the crossings of the specification's ranges
(`make crossings`, outside CI); doc/crossings.rst gives the tables. The
synapse's and the transfer bench's crossing tables predate the weight
slices, and the transfer bench's the lvt-loaded comparator; the
one-shot's, the comparator's and the membrane's were run with the faster
one-shot, the first two with the lvt-loaded comparator. The drift deck was
also run at fs with typical passives, outside CI: a code found at 85 C and
1.62 V reads +4.27 % at 100 nA at -40 C and 1.98 V, against ±4 %, which
signoff/pending lists (doc/crossings.rst, section 3.9).

The whole CI (`.ci/run` on a clean clone with an empty HOME, commit
75a863b) took 4691 s (78 minutes) on the eight cores of this machine,
ending SIGNOFF OPEN for the neuron, the membrane and the comparator and
SIGNOFF PASS for the synapse. The tables hold its figures. That is well
over the 30 minutes that CI aims at. The longest run, the transfer bench
at ff_hot, took 37 minutes; the two crossed drift benches take 27 and 31
minutes, each with two ngspice runs at once; and with every core busy each whole-neuron deck takes
about twice as long as alone (the startup bench at tt: 9 minutes alone, 13
in CI), so signoff/alkif.toml triples every time-out (patience = 3). Side
by side on this machine, the startup bench at tt and the transfer bench's
first three runs take the same time with the earlier comparator as with
this one. signoff starts the benches in the order of their rows, so
the rows of the longest whole-neuron benches stand first among the
project's own, and the transfer and leak decks, which hold no logic,
solve with KLU.

doc/datasheet.rst gives the same figures as a datasheet, with the model's
parameters, the calibration logic's results, the response to a pixel step
and the plots.

## 4. Layout

The core's three leaf cells are drawn by one Magic script,
layout/core.tcl, which places the kit's own devices and draws every wire by
hand. `make layout` writes build/layout/CELL.gds, which is never
committed. Each cell has a configuration of its own with DRC (KLayout and
Magic), LVS and one row on that cell alone. Their state in the same CI run
is given below.

| Cell | Placement | Area | DRC, LVS | Own row |
|---|---|---|---|---|
| synapse | mirror in two rows of eight 6/12 units with dummies at the row ends, the input side and every weight slice centred on the array; cascodes in one row of twelve 12.5/1 half units with a dummy at each end, every group centred; six 20/0.5 headers in one row with a dummy at each end; slice decoder beside the headers; bias nfet in its own ptap ring | 6528 um² | pass | synapse_accuracy, met (0.89 % at ff_hot, weight 1) |
| membrane | 2 x 2 MIM square, each top plate contacted by one 2 um metal4 strap over a column of MIM contacts, reset nfet at the VMEM corner | 1635 um² | pass | membrane_reset, met; membrane_load, open (extraction counts the straps over the MIM as load) |
| comparator | tail row above the input pair (A B B A with dummies), lvt loads, M5 and M8 below it, M7 and M6 in a row beside M8, so the first-stage output and the second stage's input stay short | 782 um² | pass | comparator_lag, open (3.26 to 4.31 ns against 4 ns, missed at ss_cold only) |

![Drawn core cells: synapse, membrane, comparator](doc/core_layout.png)

doc/core_layout.png is written by scripts/core_layout.py from the built
GDS (`make layout-picture`).

## 5. Sign-off

`signoff` is a tool that this project needs. It is installed on the build
machine and judges what the project builds against the specification's
limits in signoff/alkif.limits.toml. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in signoff/pending, which `make test` prints after the run. That list
holds each row not yet met, with its reason and best figure, and each part
of the specification not built yet.

## 6. Use

The kit is found through PDK_ROOT (default /opt/pdk) and PDK (sky130A).
xschem, ngspice 45, Verilator, Icarus Verilog 13, Yosys, OpenROAD, Magic,
netgen, KLayout and signoff must be on PATH, and FLOW_HOME must name the
flow folder of OpenROAD-flow-scripts.

| Command | Action |
|---|---|
| `make` | netlists the cells, builds the co-simulated logic, draws the core and runs the neuron's transfer bench at tt, printing its untrimmed rates; the log stays in build/neuron, and a failed run fails the target |
| `make layout` | draws the synapse, membrane and comparator in Magic into build/layout/ (LAYOUT_CELLS picks some) |
| `make layout-picture` | writes doc/core_layout.png from the built GDS with KLayout's Python module ($PYTHON_EXE) |
| `make test` | runs the measurement tests, then `signoff run` on every configuration in signoff/, then prints signoff/pending |
| `make crossings` | runs every block's bench and the neuron's transfer bench at the crossings of the specification's ranges, outside CI (CROSS_BENCHES, CROSS_JOBS) |
| `make logic` | runs the self-checking bench of the calibration logic around the model in Icarus |
| `make logic-reset` | runs the Icarus reset test of the calibration logic |
| `make flow` | runs the stock OpenROAD flow (sky130hd) on the calibration logic and prints its slack and violations (FLOW_HOME) |
| `make step` | runs the pixel step from 100 nA to 5 uA and back after calibration, outside CI (STEP_CORNER, default tt) |
| `python3 scripts/datasheet_plots.py --run DIR --step DIR` | writes the datasheet's plots from a sign-off run's folder and a step run's folder; needs matplotlib, which CI does not install |

## 7. Documents

doc/datasheet.rst is the cell's datasheet, with the source and trim state
of every figure. doc/design_review.rst holds the review findings with their fixes and the
runs that cover them. doc/failures.rst keeps each design failure met, with
its cause and fix. doc/crossings.rst gives every block at the crossings of
the specification's ranges.
