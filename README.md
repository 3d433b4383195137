# Kolra

Kolra is a 3.3 V to 1.2 V on-chip supply for the always-on domain of a SKY130 microcontroller. A 2:1 series-parallel switched-capacitor stage makes an intermediate rail (VMID) of about 1.46 V from VIN, a clocked comparator and a burst controller hold VMID there by granting single switching cycles, and an LDO takes VMID down to 1.2 V and removes the switching ripple. The stage switches only when VMID needs charge, so the losses follow the load. The ideal efficiency of the chain is 1.2 V over VIN/2, 72.7% at 3.3 V, against 36% for an LDO alone.

An always-on domain spends most of its life near 10 uA, so the comparator is sampled at a rate that follows the load. A second clock gate passes its clock on every cycle at full rate, and on every second, fourth and eighth cycle after runs of eight sampled denials. The first sampled request returns it to full rate, and the stage is granted only on sampled cycles. The controller's soft-start registers are clock-gated once soft start has ended.

Every analog block is a hand-written SPICE subcircuit on the sky130A PDK. The burst controller is SystemVerilog, synthesised to sky130_fd_sc_hd cells by the kit's stock OpenROAD flow, and its synthesised netlist runs on the kit's cell models inside the whole-circuit testbenches through ngspice's d_cosim and Icarus Verilog. A Python model of the chain takes its parameters from block simulations and is compared with the transistors on efficiency. The datasheet is `doc/datasheet.rst`.

```
 CLK ──┬──────────────────────────► dlclkp ─ CCLK ─► comparator ◄── VFB ◄── divider ◄─┐
       │                              ▲ SAMPLE       (falling edge)  │ REQ             │
       ├──► burst_ctrl (SystemVerilog) ┘◄─────────────────────────────┘                │
 EN ───────►    │ GATE_EN    └─ LDO_EN, READY                                          │
       │        ▼                                                                      │
       └──► dlclkp ─ GCLK ─► clock_gen ─ G1..G4 ─► power_stage ◄── VIN                 │
                                                        └────────────────────────── VMID
 VREF ──────────────────────► ldo ◄── VMID
                               └──► VOUT (1 nF)
```

## Results

Figures are the worst over the three locked corners (typical; slow and cold at 3.0 V and 1.62 V; fast and hot at 3.6 V and 1.98 V) from the run `signoff run signoff/kolra.toml` in `make test` of commit b7f18a0, from a clean clone (`.ci/run`, 1276 s of wall time on 8 cores). The comparator is drawn, and every bench simulates its extracted netlist (capacitance only). The other blocks are schematics with junction areas and estimated wire loads. `signoff run signoff/comparator.toml` in the same run passes DRC, LVS and the offset row on the drawn comparator alone (SIGNOFF PASS). The datasheet (`doc/datasheet.rst`) gives every row with its basis.

| Row | Limit | Figure | Where | From |
|---|---|---|---|---|
| output within 1.2 V, static and through 10 uA to 1 mA steps | at most 50 mV | 31.0 mV | fast_hot | transistors |
| the same, typical corner | at most 50 mV | 20.2 mV | typical | transistors |
| output ripple at 1 mA | at most 25 mV | 12.2 mV | fast_hot | transistors |
| efficiency at 1 mA and 3.3 V | at least 48% | 64.2% | fast_hot at 3.3 V | transistors |
| efficiency at 1 mA and 3.3 V, stretch | at least 58% | 64.8% | typical | transistors |
| no-load power | at most 30 uW | 8.3 uW | typical | transistors |
| comparator offset, worst of 20 seeds | at most 12 mV | 6.06 mV | fast_hot, seed 15 | extracted layout |
| LDO rejection at 10 kHz and 1 mA | at least 40 dB | 45.5 dB | fast_hot | schematic |
| LDO rejection at 1 MHz and 1 mA, stretch | at least 20 dB | 11.2 dB (missed, 18.5 dB at best) | fast_hot | schematic |
| start-up to within 3% at 1 mA | at most 10 us | 1.45 us | slow_cold | transistors |
| LDO phase margin at 10 uA and 1 mA | at least 45 deg | 50.8 deg | fast_hot, 10 uA | schematic |
| model against transistors on efficiency at 1 mA and 3.3 V | at most 3 points | 0.08 points (model 64.16%, transistors 64.24%) | fast_hot | model |
| failures of the controller's self-checking bench | none | 0 | RTL and netlist | Icarus |
| unknown controller outputs after reset | none | 0 | RTL and netlist | Icarus |
| controller routing violations | none | 0 | | detailed router |
| controller setup slack over clocked paths, 5% derate | at least 0 ns | 24.13 ns | ss_100C_1v60 | stock flow, OpenSTA |
| controller hold slack, 5% derate | at least 0 ns | 0.184 ns | ff_n40C_1v95 | stock flow, OpenSTA |

Light load, from the same run (typical, 3.3 V, transistors, whole burst periods):

| Row | Limit | Figure | Grant period | Sampled clocks |
|---|---|---|---|---|
| efficiency at 10 uA | at least 40% | 41.5% | 16.5 us | 19.4% |
| efficiency at 100 uA | at least 60% | 59.0% (missed) | 1.99 us | 58.0% |
| no-load power | at most 10 uW | 8.3 uW | 165 us | 13.2% |
| model against transistors at 10 uA and 100 uA | at most 3 points | 0.45 and 0.53 points | | |
| controller power with no load, from the idle testbench's activity | at most 4 uW | 3.71 uW (14.7 uW through soft start) | | tt_025C_1v80 |

With no load the comparator draws 1.55 uW, the two clock gates 0.63 uW, the LDO 3.57 uW from VDD18 and 1.20 uW from VMID referred to VIN, the divider 0.75 uW referred to VIN, and the stage and its drivers 0.58 uW beyond the VMID loads (the `idle` testbench of that run). The exit from the slowest sampling rate into a 10 uA to 1 mA step stays within 15.6 mV, and within 17.6 mV with VDD18 at 1.62 V (row limit 35 mV, fast_hot).

The project's own rows, from the same run:

| Row | Limit | Figure | Where |
|---|---|---|---|
| LDO phase margin at 10, 30, 100, 300 uA and 1 mA | at least 50 deg | 50.3 deg | typical, 300 uA |
| load steps, the design's budget | at most 35 mV | 31.0 mV | fast_hot |
| load steps with VDD18 at 1.62 and 1.98 V | at most 35 mV | 31.0 mV | fast_hot, 1.98 V |
| start-up to within 1% at 1 mA | at most 10 us | 1.58 us | slow_cold |
| VOUT drift before the measuring window (load steps, steady, idle) | at most 1 mV | 0.61 mV | typical, idle |
| no-load power, the design's first budget | at most 20 uW | 8.3 uW | typical |
| VOUT with EN low, no load, VMID near 1.8 V | at most 50 mV | 14.5 mV | fast_hot |
| VOUT after enable and re-enable at 10 uA | at most 50 mV | 27.0 mV | fast_hot, first enable |
| comparator decision at 1 mV of overdrive | at most 2 ns | 1.93 ns | slow_cold |
| comparator hysteresis, 20 seeds | 5 to 10 mV | 5.57 to 9.49 mV | fast_hot |
| switch on-resistance (S1, S2 and S3, S4) | at most 30 ohm | 29.0 ohm | fast_hot, S1 |
| stage output resistance at 1 mA | at most 100 ohm | 73.3 ohm | slow_cold |
| energy per granted cycle at 3.3 V | at most 35 pJ | 34.4 pJ | fast_hot |
| the model's energy per granted cycle, and against the testbench | at most 35 pJ, within 1 pJ | 34.2 pJ, 0.20 pJ | fast_hot |
| the model's grant rate against the transistors at 1 mA | within 5% | 0.20% | typical |
| LDO dropout at 1 mA | at most 110 mV (150 at slow_cold) | 37.2 mV | fast_hot |
| LDO ramps with VMID held still | at most 35 mV | 26.9 mV | fast_hot |
| LDO bias from VDD18 with no load | at most 2 uW | 3.57 uW (missed) | typical |
| divider ratio at 1 MHz against DC | at most 2% | 0.46% | slow_cold |
| divider current | at most 1 uA | 0.48 uA | fast_hot |
| VIN current and highest VMID with VDD18 at 0 | at most 10 uA, 1.98 V | 0.006 uA, 0.004 V | fast_hot |
| dead time, VIN and VDD18 at both ends | at least 1 ns | 1.67 ns | slow_cold, 3.6 V, 1.98 V |
| start-up at 3.6 V with 1.62 V, and at 3.0 V with 1.98 V | at most 10 us | 1.93 us | fast_hot, 3.0 V, 1.98 V |
| VDD18 at which the stage leaves its all-off state | at most 1.62 V | 1.06 V | slow_cold |

The hysteresis range is the least and greatest over the offset row's 60 samples in that run. The crossings of the specification's ranges are recorded in `doc/crossings.rst` (`make crossings`, not run again for this circuit), and the rows that miss there are listed in `signoff/pending`. The drawn comparator's bounding box is 13,518 um2 in that run.

The controller's power is drawn from VDDD and is reported apart from the analog blocks; it is not in the efficiency or the no-load power, which count VIN and VDD18. The model's document (`doc/model.rst`) gives its equations, and `make model` draws the curves that are too long for CI: efficiency against load from 10 uA to 3 mA, the output ripple spectrum, and the LDO's headroom at 3.3 and 3.6 V with the no-load margin at 3.0 V against the comparator's offset.

The whole-circuit testbenches use ngspice's KLU solver, which gave the same figures as the default solver to every printed digit for `load_steps` at fast_hot and `startup` at slow_cold (`signoff sim`, against the clean-clone run of commit 38420df), in about 10% less time.

What is not met or not built yet is listed in `signoff/pending`, which CI prints.

## Running

The main job, the whole supply at 1 mA and the typical corner, printing VOUT, its ripple, the efficiency and the load:

    make run

The tests, which build everything from source, run the project's own tests and then `signoff run` on each configuration in `signoff/`:

    make test

Both need the machine's tools: ngspice 45 with its d_cosim library for Icarus, Icarus Verilog 13, Magic and Netgen, OpenROAD and Yosys with the stock OpenROAD flow under `$FLOW_HOME`, the sky130A PDK under `$PDK_ROOT`, Python 3 with venv, and `signoff`. `make test` installs pytest, numpy and matplotlib into `build/venv`. `.ci/run` installs the Debian packages it uses and runs `make test`.

Other targets, outside CI:

| Target | What it does |
|---|---|
| `make layout` | draws the comparator into `build/layout/` (the GDS is never committed) |
| `make extract` | writes each drawn block's extracted netlist to `build/extracted/BLOCK.spice` and its LVS report to `build/lvs/BLOCK/cells/BLOCK/netgen.out` |
| `make flow` | takes the controller through the stock OpenROAD flow into `build/flow` and prints routing violations, slack at the slow and fast corners, the margin on EN and power, with and without the idle testbench's activity |
| `make model` | runs the model testbench at typical and at slow_cold with VIN 3.0 V and the comparator's 20 offset samples there, and writes the model's plots into `doc/` |
| `make crossings` | runs each block's shortest benches at the crossings of the specification's ranges and writes `doc/crossings.rst` |
| `make datasheet` | runs `signoff` on every configuration and writes `doc/datasheet.rst` and the LDO's curves from that run (`make -o signoff datasheet` renders the last run again) |

`signoff` is the project's sign-off tool and is required. Its last line gives the verdict, and only SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the verdict is SIGNOFF OPEN at best.

## Top level

The top-level netlist is `blocks/kolra.sp` (subcircuit `kolra`).

| Port | Direction | Level | Function |
|---|---|---|---|
| VIN | supply | 3.0 to 3.6 V | power input, drivers and level shifters |
| VDD18 | supply | 1.62 to 1.98 V | comparator, clock gate, clock path, LDO bias |
| VSS | ground | 0 V | |
| CLK | input | VDD18 | 15 MHz clock |
| EN | input | VDD18 | enable, active high; must stay low until VIN and VDD18 are both valid |
| VREF | input | 1.2 V | reference, drives gates only |
| VOUT | output | 1.2 V | regulated output, 10 uA to 1 mA |
| READY | output | VDD18 | high once soft start has ended |
| VDDD | supply | 1.62 to 1.98 V | the controller's cells; tied to VDD18 on the chip, kept apart in the testbenches so that the analog blocks' power can be counted alone |

## Files

| Path | Contents |
|---|---|
| `blocks/` | one subcircuit a file: `power_stage`, `clock_gen`, `comparator`, `divider`, `ldo`, and the top level `kolra` |
| `rtl/` | the burst controller and its co-simulation wrapper |
| `flow/` | the controller's stock-flow configuration, constraints and the script behind `make flow` and the `flow` testbench |
| `model/` | the Python model, its testbench (`python3 -m model.bench`) and its plots |
| `datasheet/` | the datasheet's template and the scripts that fill it from a signoff run |
| `layout/` | the comparator's Magic script and the script that renders its picture |
| `benches/` | ngspice testbenches, run by `signoff` at the locked corners, the model's block decks, and the controller's SystemVerilog testbench, reset test and idle testbench |
| `crossings/` | the crossing corners and the script behind `make crossings` |
| `signoff/` | the configurations (`kolra.toml` for the whole supply, `comparator.toml` for the drawn comparator), the locked limits and the pending list |
| `doc/` | the datasheet (generated by `make datasheet`), block descriptions, design failures and the design review |
| `tests/` | the project's own tests |
