# Kolra

Kolra is a 3.3 V to 1.2 V on-chip supply for the always-on domain of a SKY130 microcontroller. A 2:1 series-parallel switched-capacitor stage makes an intermediate rail (VMID) of about 1.46 V from VIN, a clocked comparator and a burst controller hold VMID there by granting single switching cycles, and an LDO takes VMID down to 1.2 V and removes the switching ripple. The stage switches only when VMID needs charge, so the losses follow the load. The ideal efficiency of the chain is 1.2 V over VIN/2, 72.7% at 3.3 V, against 36% for an LDO alone.

Every analog block is a hand-written SPICE subcircuit on the sky130A PDK. The burst controller is synthesisable SystemVerilog for sky130_fd_sc_hd cells and runs inside the whole-circuit testbenches through ngspice's d_cosim and Icarus Verilog.

```
 CLK ─┬──────────────────────────► comparator ◄── VFB ◄── divider ◄── VMID
      │   (evaluates on the falling edge)  │ REQ                      ▲
      ▼                                    ▼                          │
 EN ─► burst_ctrl (SystemVerilog) ── GATE_EN ─► dlclkp ─ GCLK ─► clock_gen ─ G1..G4 ─► power_stage ◄── VIN
            │                                                                             │
            └─ LDO_EN, READY                                                            VMID
 VREF ──────────────────────► ldo ◄── VMID ───────────────────────────────────────────────┘
                               └──► VOUT (1 nF)
```

## Results

Figures are the worst over the three locked corners (typical; slow and cold at 3.0 V and 1.62 V; fast and hot at 3.6 V and 1.98 V) from the run `signoff run signoff/kolra.toml` of this tree, on the schematics with junction areas and estimated wire loads. No block is drawn yet, so no figure comes from an extracted layout, and the Python model does not exist yet.

| Row | Limit | Figure | Where | From |
|---|---|---|---|---|
| output within 1.2 V, static and through 10 uA to 1 mA steps | at most 50 mV | 41.7 mV | fast_hot | schematic |
| the same, typical corner | at most 50 mV | 31.7 mV | typical | schematic |
| output ripple at 1 mA | at most 25 mV | 5.5 mV | fast_hot | schematic |
| efficiency at 1 mA and 3.3 V | at least 48% | 63.0% | fast_hot at 3.3 V | schematic |
| efficiency at 1 mA and 3.3 V, stretch | at least 58% | 63.5% | typical | schematic |
| no-load power | at most 30 uW | 14.5 uW | typical | schematic |
| comparator offset, worst of 20 seeds | at most 12 mV | 10.6 mV | fast_hot, seed 13 | schematic (the row asks for the extracted layout) |
| LDO rejection at 10 kHz and 1 mA | at least 40 dB | 48.1 dB | fast_hot | schematic |
| LDO rejection at 1 MHz and 1 mA, stretch | at least 20 dB | 17.4 dB (missed) | fast_hot | schematic |
| start-up to within 3% at 1 mA | at most 10 us | 2.04 us | slow_cold | schematic |
| LDO phase margin at 10 uA and 1 mA | at least 45 deg | 47.0 deg | slow_cold, 10 uA | schematic |
| LDO phase margin at 100 uA (own row) | at least 45 deg | 44.985 deg (missed) | slow_cold | schematic |
| divider ratio at 1 MHz against DC (own row) | at most 2% | 0.39% | fast_hot | schematic |
| VIN current with VDD18 at 0 (own row) | at most 10 uA | 0.006 uA | fast_hot | schematic |
| highest VMID with VDD18 at 0 (own row) | at most 1.98 V | 0.004 V | fast_hot | schematic |
| dead time at the switch gates, VIN 3.0 and 3.6 V with VDD18 1.62 and 1.98 V (own row) | at least 1 ns | 1.67 ns | slow_cold, 3.6 V, 1.98 V | schematic |
| start-up at VIN 3.6 V and VDD18 1.62 V (own row) | at most 10 us | 1.94 us | slow_cold | schematic |
| start-up at VIN 3.0 V and VDD18 1.98 V (own row) | at most 10 us | 1.58 us | slow_cold | schematic |
| model against transistors on efficiency | at most 3 points | not measured | | the model is not built |
| controller bench, reset test, routing and slack | | not measured | | not built |

Other figures of the same run: efficiency at 1 mA is 59.8% at 3.6 V (fast_hot) and 60.1% at 3.0 V (slow_cold). The VMID trough at 1 mA is 1.36 V at its lowest (slow_cold at 3.3 V), a grant reaches the stage 0.49 clock after the comparator's request, and with no load one burst period lasts 69 us at typical. At 10 uA the stage is granted in 2.7% of the clocks at slow_cold and in almost none at the other corners, so it does not free-run. The controller's own power, taken apart from the analog blocks, is 0.16 uW at most at 1 mA.

What is not met or not built yet is listed in `signoff/pending`, which CI prints.

## Running

The main job, the whole supply at 1 mA and the typical corner, printing VOUT, its ripple, the efficiency and the load:

    make run

The tests, which build everything from source, run the project's own tests and then `signoff run` on each configuration in `signoff/`:

    make test

Both need the machine's tools: ngspice 45 with its d_cosim library for Icarus, Icarus Verilog 13, Magic and Netgen, the sky130A PDK under `$PDK_ROOT`, Python 3 with venv, and `signoff`. `make test` installs pytest into `build/venv`. `.ci/run` installs the Debian packages it uses and runs `make test`.

Other targets: `make layout` draws the comparator into `build/layout/` (the GDS is never committed), and `make crossings` runs each block's shortest benches at the crossings of the specification's ranges, outside CI, and writes `doc/crossings.rst`.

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
| `layout/` | the comparator's Magic script and the script that renders its picture |
| `benches/` | ngspice testbenches, run by `signoff` at the locked corners |
| `crossings/` | the crossing corners and the script behind `make crossings` |
| `signoff/` | the configurations (`kolra.toml` for the whole supply, `comparator.toml` for the drawn comparator), the locked limits and the pending list |
| `doc/` | block descriptions, design failures and the design review |
| `tests/` | the project's own tests |
