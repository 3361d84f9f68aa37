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
calibration logic is rtl/alkif_cal.sv with its co-simulation wrapper.

## 2. Results

The table below gives every figure of the specification that has been
simulated so far, with the project's drift and skew rows. All come from
one `signoff run signoff/alkif.toml` on 2026-12-25 (schematic netlists with
junction areas, no layout extracted), at tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, passives high) and
ff_hot (ff, 1.98 V, 85 C, passives low). Rates after trim follow a
calibration by the FSM at the same corner.

| Figure | Limit | tt | ss_cold | ff_hot | Bench | Trim |
|---|---|---|---|---|---|---|
| rate error at 100 nA | ±4 % | +1.05 % | +0.80 % | +1.52 % | conversion | after |
| rate error at 1 uA, worst of two levels | ±4 % | +1.40 % | +0.57 % | +0.70 % | conversion | after |
| rate error at 5 uA | ±4 % | -1.01 % | -1.89 % | -1.59 % | conversion | after |
| rate error at 10 uA (stretch) | ±5 % | -4.11 % | -4.77 % | -5.47 % (missed) | conversion | after |
| calibration time, worst of three pixels | 20 us | 14.05 us | 14.68 us | 13.73 us | startup | after |
| rate error at 1 uA after calibration, worst | ±3 % | +0.75 % | +0.56 % | +0.61 % | startup | after |
| rate error at 5 uA, references after VDD | ±4 % | -0.73 % | -1.38 % | -0.75 % | powerup | after |
| rate error with the code found at the other supply and temperature limit, worst | ±4 % | -2.56 % | -3.36 % | +3.06 % | drift | after |
| worst mirror error, 100 nA to 10 uA, 0 to 0.7 V | 3 % | 0.44 % | 0.53 % | 0.72 % | synapse | before |
| worst mirror error, 30 nA to 100 nA (stretch) | 3 % | 0.11 % | 0.17 % | 1.70 % | synapse | before |
| least mirror V_SD at sf and fs, both limits | 100 mV | 109.0 mV | | | synapse_skew | before |
| worst mirror error at sf and fs, both limits | 3 % | 1.89 % | | | synapse_skew | before |
| sigma of mirror error at 100 nA, 30 seeds | 2.5 % | 1.45 % | | | matching | before |
| mirror settling after supply ramp, 100 nA | 10 us | 3.91 us | 6.85 us | 5.35 us | synapse_startup | before |
| rate error at 1 uA, code 32 | ±10 % | -1.66 % | | | transfer | before |
| slowest code below 2 MHz at 2 uA | 5 % | 21.2 % | 30.2 % | 10.2 % | transfer | before |
| fastest code above 2 MHz at 2 uA | 5 % | 37.6 % | 16.0 % | 60.8 % | transfer | before |
| power at 5 uA, clock stopped | 150 uW | 82.6 uW | | | power | code 32 |
| model agreement at 1 uA | ±2 % | not built | | | model | |

The 10 uA figure is taken from the second spike after a step from 1 uA
that lasts 0.9 us, while the period still settles from 112 to 102 ns at
ff_hot, so it holds part of the step response.

The project adds rows of its own: the reset pulse (1.20 to 1.65 ns), the
one-shot firing again while the comparator stays high, a monotonic DAC, and
calibration without FAIL for every pixel current and with the references
arriving after VDD. Two more cover drift and skew. The drift bench
calibrates at -40 C and 1.62 V and runs with that code held at 85 C and
1.98 V, then the reverse, at each process corner of the table, so its
columns give the process and passives only. The synapse_skew bench runs
once, so its figures stand in the tt column. It runs the synapse bench at
the kit's sf and fs corners at both supply and temperature limits, because
the self-bias moves with NMOS against PMOS threshold. All are met in the same run.

The whole CI (`.ci/run` on a clean clone with an empty HOME) took
458 s (under 8 minutes) on the eight cores of this machine, ending SIGNOFF OPEN.

## 3. Sign-off

`signoff` is a tool that this project needs. It is installed on the build
machine and judges what the project builds against the specification's
limits in signoff/alkif.limits.toml. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in signoff/pending, which `make test` prints after the run. That list
holds each row not yet met, with its reason and best figure, and each part
of the specification not built yet.

## 4. Use

The kit is found through PDK_ROOT (default /opt/pdk) and PDK (sky130A).
xschem, ngspice 45, Verilator and signoff must be on PATH.

| Command | Action |
|---|---|
| `make` | netlists the cells, builds the co-simulated logic and runs the neuron at tt, printing its rate at 100 nA, 1 uA and 5 uA |
| `make test` | runs the measurement tests, then `signoff run signoff/alkif.toml`, then prints signoff/pending |
| `make crossings` | runs the synapse bench at skewed and crossed corners, outside CI |

## 5. Documents

doc/design_review.rst holds the review findings with their fixes and the
runs that cover them. doc/failures.rst keeps each design failure met, with
its cause and fix.
