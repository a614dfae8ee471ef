# dsm: second-order switched-capacitor delta-sigma modulator on sky130A

dsm is the front end of a microcontroller's precision ADC. It is a fully differential,
second-order switched-capacitor delta-sigma modulator with a 1-bit quantizer, clocked at
2.048 MHz with an oversampling ratio of 128 (signal band 0 to 8 kHz), and built on the sky130A
PDK. Full scale is ±0.8 V differential from an external reference, the supply is 1.7 to 1.9 V and
the temperature range is -40 to 125 C. A decimation filter follows later.

Both integrators delay by one clock (Boser-Wooley form), so the noise transfer function is
(1 - z^-1)^2. The first integrator pairs a folded-cascode OTA with a Nagaraj slew-rate enhancer
whose complementary input pairs are joined at their sources by a boosting capacitor CB. The
capacitor makes the enhancer fire early even though its static current is only about 6% of the
OTA's, and the enhancer cuts off fully once the output has settled. Everything else is plain.

```
           Cs1/Ci1 = 1/4          Cs2/Ci2 = 1/2, Cd2/Ci2 = 1/4
 VINP ──►┌───────────────┐ v1 ┌────────────────┐ v2 ┌──────────────┐ q
 VINN ──►│ int1          ├───►│ int2           ├───►│ quant        ├──┬──► logic ──► DOUT
         │ ota1 ∥ sre1   │    │ ota2           │    │ StrongARM+SR │  │
         │ cmfb1         │    │ cmfb2          │    └──────────────┘  │
         └──────▲────────┘    └───────▲────────┘                      │
      VREFP/VREFN by q (DAC1)    VREFP/VREFN by q (DAC2) ◄────────────┘
 CLK, RST_N ──► logic: non-overlap generator (kit cells), DAC selects, reset, DOUT register
 bias: constant-gm reference with start-up ──► ota1, sre1, ota2 currents and VCMI
```

## Results

Every figure below comes from `bash .ci/run` in a fresh clone of commit a81c6b5 with an empty HOME
(`signoff run` on signoff/dsm.toml, signoff/core.toml and signoff/crossings.toml, 27.9 minutes on
8 cores), unless the row says otherwise. The core (ota1, sre1 and cmfb1) is drawn, and every
modulator bench that holds it simulates its extracted netlist; the other blocks (ota2, cmfb2,
quant, bias, switches, logic) are schematic. Each bench instantiates the bias block, so each
corner runs at that corner's own current. The SNDR and the model's agreement come from the
real-number model, with parameters from block simulations at the same corner in the same run. The
worst corner is the worst of tt, ss_hot (1.7 V, 125 C), ss_cold (1.7 V, -40 C), ff_cold (1.9 V,
-40 C) and ff_hot (1.9 V, 125 C), and of 16 mismatch samples where the row has them.

| Row | Specification | tt | Worst corner | Netlist | Status |
|---|---|---|---|---|---|
| SNDR at -3 dBFS in 8 kHz | ≥ 80 dB (stretch 83) | 82.1 dB | 81.6 dB (ff_cold) | model | met, stretch missed |
| Model against transistors, ones density at +0.3 FS | ≤ 0.015 | 0 | 0.0039 (ss_hot, ff_hot) | model and core extracted | met |
| First integrator settling to 100 ppm, 0.8 V step | ≤ 150 ns | 45.6 ns | 71.5 ns (ss_cold) | core extracted | met |
| Settling reduction by the enhancer | ≥ 35 % at tt (stretch 45 %) | 52.9 % | | core extracted | met, stretch met |
| Enhancer static current, share of ota1's | ≤ 10 % | 6.12 % | 6.19 % (ss_cold) | core extracted | met |
| Residual enhancer current at the end of p2 | ≤ 200 nA | 0.12 nA | 30.5 nA (ff_hot, sample 3) | core extracted | met |
| First integrator phase margin, differential | ≥ 60° | 71.7° | 68.8° (ff_cold) | core extracted | met |
| First integrator phase margin, common mode | ≥ 50° | 90.8° | 88.5° (ss_cold) | core extracted | met |
| Second integrator phase margin, differential | ≥ 60° | 77.7° | 76.4° (ff_cold) | schematic | met |
| Second integrator phase margin, common mode | ≥ 50° | 87.8° | 86.1° (ss_cold) | schematic | met |
| Input-referred noise, 1 Hz to 8 kHz, 125 C (estimate) | ≤ 25 uV | 17.6 uV | | core extracted | met |
| Supply power at 1.8 V | ≤ 0.8 mW | 0.499 mW | | core extracted | met |
| Ones density error at +0.3 FS, whole circuit | ≤ 0.02 | 0.0023 | 0.0023 (tt, ss_hot, ss_cold, ff_hot) | core extracted | met |
| Bias start-up after a supply ramp | ≤ 10 us | 2.05 us | 2.19 us (ss_hot) | schematic | met |
| Logic testbench, failures and unknown outputs | 0 | 0 | | logic with the model, Icarus | met |
| Logic flow: route violations | 0 | 0 | | stock OpenROAD flow, sky130hd | met |
| Logic flow: setup / hold slack, slow and fast, 5% derate | ≥ 0 ns | 20.05 / 0.42 ns | | stock OpenROAD flow, sky130hd | met |

The planted faults are caught in the same run: three unit capacitors in Cs2 take the model's SNDR
to 66.6 dB (ss_cold), the started flip-flop clocked on the wrong edge gives 12 failures in the
logic testbench, the enhancer's undersized shunt sources take its static share to 40.6 %, and a
finger of the common-centroid pair wired to the wrong side fails LVS in the core's configuration.

The drawn core's own configuration judges Magic's extraction as it is, with DRC (KLayout and
Magic) and LVS clean on all three cells (SIGNOFF PASS). Its rows, schematic against extracted:

| Row | Specification | Schematic tt | Extracted tt | Schematic worst | Extracted worst |
|---|---|---|---|---|---|
| pm_int1_dm | ≥ 60° | 73.4° | 71.7° | 70.5° (ff_cold) | 68.8° (ff_cold) |
| pm_int1_cm | ≥ 50° | 90.8° | 90.8° | 89.0° (ss_cold) | 88.5° (ss_cold) |
| sre_residual | ≤ 200 nA | 0.051 nA | 0.035 nA | 11.1 nA (ff_hot) | 6.8 nA (ff_hot) |

The schematic figures come from `signoff sim signoff/core.toml loop1 residual --schematic` on
commit 8cce8d3, whose core is the same.

ota1's DC gain over its ±0.35 V output range is held by a project row against the architecture's
66 dB. It is 67.0 dB at tt but 57.8 dB at ss_hot and 62.2 dB at ff_hot (core extracted), and four
recorded attempts found no fix that keeps the hold-phase margin, so the row stays on the open list
with its figure; the model takes the measured gain curve and meets the SNDR row with it. The reset
rows hold at every corner from either rail of the CMFB nodes: output common mode at release within
10.7 mV (int1) and 17.3 mV (int2) of VCM, q held at 0 through the first p2, and the first decision
equal to the sign of v2. Each block's shortest bench was run at the crossings of the ranges
(`make crossings`, recorded in doc/crossings.md). The one case that missed a specification row
there, the differential margin at ss cold with passives low, is mended and held by
signoff/crossings.toml (67.2° there with the core extracted, in the same CI run), which also lists
the crossings where ota1's gain budget is missed (down to 55.0 dB at ff, 1.7 V, 125 C).

The noise figure is an estimate from .noise plus kT/C and folding (ngspice has no periodic noise
analysis). One whole-circuit run (288 cycles after reset, with the model's block simulations
beside it) took 21.4 (ss_hot) to 25.1 minutes (ff_cold) of wall time in that CI run.

## Tools and commands

The project needs these tools on the PATH: ngspice, Yosys (with read_slang built in), Magic
(with the PDK's sky130A set-up under `$PDK_ROOT`), Netgen and KLayout for the drawn core, Icarus
Verilog (iverilog and vvp) for the model and the logic testbench, OpenROAD with the stock
OpenROAD flow scripts under `$FLOW_HOME` for the logic's layout flow, Python 3 with NumPy and
pytest, GNU make, and `signoff`, the project's sign-off command. signoff runs
every bench at every corner and holds each figure to the specification. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the list of open items in `signoff/pending`, which the test command prints.

| Command | What it does |
|---|---|
| `make main` | installs the Python packages, builds the logic netlist and the drawn core and simulates the whole modulator at tt (about 20 minutes) |
| `bash .ci/run` | installs what the checks use, builds everything, runs the unit tests and `signoff run` on every configuration in `signoff/` (the test command is `make test`) |
| `make layout` | draws sc1, ota1, sre1, cmfb1, sc2, ota2 and cmfb2 with Magic into `build/gds/` (GDS is never committed) |
| `make crossings` | runs each block's shortest bench at the crossings of the specification's ranges into `doc/crossings.md` (about 7 minutes on 5 cores) |
| `make sweep-sre` | sweeps the enhancer's k and CB at tt and ss_cold into `doc/sweep_sre.md` |
| `make sweep-model` | sweeps the model's SNDR against input level and its DC transfer at tt into `doc/model_sweep.md` |
| `make plots` | redraws the plots in `doc/plots/` from the last whole sign-off run (needs matplotlib) |
| `python3 doc/plot_layout.py` | redraws `doc/plots/integrators.png`, both drawn integrators, from the built GDS (KLayout's Python module) |

`signoff sim signoff/dsm.toml BENCH --corner tt` runs one bench at one corner while designing.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block, with the reason for each device size beside it |
| `layout/` | the Magic scripts that draw both integrators from the kit's device generators, and their shared row placer |
| `rtl/` | the logic in SystemVerilog and the script that turns Yosys's kit-cell netlist into SPICE |
| `model/` | the real-number model of the modulator, its testbench, and the block simulations that give its parameters at each corner |
| `flow/` | the logic's run through the stock OpenROAD flow (configuration, constraints, script) |
| `benches/` | ngspice testbenches, one per figure group, and the command benches of the chain, the model and the logic |
| `measure/` | Python measurements that the benches call (settling, loop gain, density, noise, spectrum) |
| `tests/` | unit tests of the measurements, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (modulator, drawn core, crossings), their shared cells and benches in `signoff/parts/`, the locked limits and the list of open items |
| `doc/` | datasheet, design review, design notes per block and failure notes |

The datasheet is [doc/datasheet.md](doc/datasheet.md), and the block notes are in `doc/notes/`.
