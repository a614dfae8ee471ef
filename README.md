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

Every figure below is from the schematic (no layout is drawn yet), made by `signoff run signoff/dsm.toml` from `bash .ci/run` in a fresh clone of commit e15e84a.
The worst corner is the worst of tt, ss_hot (1.7 V, 125 C), ss_cold (1.7 V, -40 C),
ff_cold (1.9 V, -40 C) and ff_hot (1.9 V, 125 C), and of 16 mismatch samples where the row has them.
The bias stand-ins in the block testbenches are ideal 10 uA currents; the chain runs on the real
bias block.

| Row | Specification | tt | Worst corner | Status |
|---|---|---|---|---|
| First integrator settling to 100 ppm, 0.8 V step | ≤ 150 ns | 38.8 ns | 65.4 ns (ss_cold) | met |
| Settling reduction by the enhancer | ≥ 35 % at tt (stretch 45 %) | 54.3 % | | met, stretch met |
| Enhancer static current, share of ota1's | ≤ 10 % | 6.1 % | 6.3 % (ff_cold) | met |
| Residual enhancer current at the end of p2 | ≤ 200 nA | 0.05 nA | 18.9 nA (ff_hot, sample 1) | met |
| First integrator phase margin, differential | ≥ 60° | 68.0° | 62.8° (ss_cold) | met |
| First integrator phase margin, common mode | ≥ 50° | 91.4° | 89.8° (ss_cold) | met |
| Second integrator phase margin, differential | ≥ 60° | 76.6° | 74.9° (ff_cold) | met |
| Second integrator phase margin, common mode | ≥ 50° | 87.6° | 85.2° (ss_cold) | met |
| Input-referred noise, 1 Hz to 8 kHz, 125 C (estimate) | ≤ 25 uV | 18.4 uV | | met |
| Supply power at 1.8 V | ≤ 0.8 mW | 0.499 mW | | met |
| Ones density error at +0.3 FS, whole circuit | ≤ 0.02 | 0.0023 | 0.0023 (tt, ss_hot, ff_hot) | met |
| Bias start-up after a supply ramp | ≤ 10 us | 2.05 us | 2.19 us (ss_hot) | met |
| Model against transistors, density | ≤ 0.015 | | | open: no model yet |
| SNDR at -3 dBFS (model) | ≥ 80 dB (stretch 83) | | | open: no model yet |
| Logic bench, flow violations and slack | 0 failures, 0 violations, slack ≥ 0 | | | open: not built yet |

The noise figure is an estimate from .noise plus kT/C and folding (ngspice has no periodic noise
analysis): 10.7 uV of kT/C, 10.5 uV of folded white noise (14.3 nV/rtHz up to a 43.5 MHz
crossover) and 10.7 uV of OTA noise integrated in band. One chain run (288 cycles after reset on
transistors) takes about 28 minutes of CPU time at tt, and the whole of CI about 35 minutes on
8 cores.

## Tools and commands

The project needs these tools on the PATH: ngspice, Yosys (with read_slang built in), Magic
(with the PDK's sky130A set-up under `$PDK_ROOT`), Netgen and KLayout for the drawn core, Python 3
with NumPy and pytest, GNU make, and `signoff`, the project's sign-off command. signoff runs
every bench at every corner and holds each figure to the specification. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the list of open items in `signoff/pending`, which the test command prints.

| Command | What it does |
|---|---|
| `make main` | installs the Python packages, builds the logic netlist and simulates the whole modulator at tt (about 30 minutes) |
| `bash .ci/run` | installs what the checks use, builds everything, runs the unit tests and `signoff run` on every configuration in `signoff/` (the test command is `make test`) |
| `make layout` | draws ota1, sre1 and cmfb1 with Magic into `build/gds/` (GDS is never committed) |
| `make crossings` | runs each block's shortest bench at the crossings of the specification's ranges into `doc/crossings.md` (about 7 minutes on 5 cores) |
| `make sweep-sre` | sweeps the enhancer's k and CB at tt and ss_cold into `doc/sweep_sre.md` |
| `make plots` | redraws the plots in `doc/plots/` from the last whole sign-off run (needs matplotlib) |
| `python3 doc/plot_layout.py` | redraws `doc/plots/core.png` from the built GDS (KLayout's Python module) |

`signoff sim signoff/dsm.toml BENCH --corner tt` runs one bench at one corner while designing.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block, with the reason for each device size beside it |
| `layout/` | the Magic script that draws the first integrator's core from the kit's device generators |
| `rtl/` | the logic in SystemVerilog and the script that turns Yosys's kit-cell netlist into SPICE |
| `benches/` | ngspice testbenches, one per figure group |
| `measure/` | Python measurements that the benches call (settling, loop gain, density, noise) |
| `tests/` | unit tests of the measurements, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (modulator, drawn core, crossings), their shared cells and benches in `signoff/parts/`, the locked limits and the list of open items |
| `doc/` | datasheet, design review, design notes per block and failure notes |

The datasheet is [doc/datasheet.md](doc/datasheet.md), and the block notes are in `doc/notes/`.
