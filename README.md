# dsm: second-order switched-capacitor delta-sigma modulator on sky130A

dsm is the front end of a microcontroller's precision ADC. It is a fully differential,
second-order switched-capacitor delta-sigma modulator with a 1-bit quantizer, clocked at
2.048 MHz with an oversampling ratio of 128 (signal band 0 to 8 kHz), and built on the sky130A
PDK. Full scale is ±0.8 V differential from an external reference, the supply is 1.7 to 1.9 V and
the temperature range is -40 to 125 C. A decimation filter follows later.

Both integrators delay by one clock (Boser-Wooley form), so the noise transfer function is
(1 - z^-1)^2. The input is sampled on three of the four 0.5 pF units of Cs1, and the DAC moves all
four, so the ones density is 0.5 + 0.375 of the input in full scales, and a full-scale input
reaches three quarters of the DAC level, where the loop does not overload. The first integrator
pairs a folded-cascode OTA with a Nagaraj slew-rate enhancer whose complementary input pairs are joined at their sources by a boosting capacitor CB. The
capacitor makes the enhancer fire early even though its static current is only about 6% of the
OTA's, and the enhancer cuts off fully once the output has settled. Everything else is plain.

```
      Cs1/Ci1 = 1/4, input 3/16   Cs2/Ci2 = 1/2, Cd2/Ci2 = 1/4
 VINP ──►┌───────────────┐ v1 ┌────────────────┐ v2 ┌──────────────┐ q
 VINN ──►│ int1          ├───►│ int2           ├───►│ quant        ├──┬──► logic ──► DOUT
         │ sc1           │    │ sc2            │    │ StrongARM+SR │  │
         │ ota1 ∥ sre1   │    │ ota2           │    └──────────────┘  │
         │ cmfb1         │    │ cmfb2          │                      │
         └──────▲────────┘    └───────▲────────┘                      │
      VREFP/VREFN by q (DAC1)    VREFP/VREFN by q (DAC2) ◄────────────┘
 CLK, RST_N, PD, LP ──► logic: non-overlap generator (kit cells), DAC selects, reset and wake-up count, DOUT register
 PD, LP ──► bias: constant-gm reference with start-up, power-down clamps, half currents in LP ──► ota1, sre1, ota2 currents and VCMI
```

Besides the normal mode (2.048 MHz, 8 kHz band) the modulator has a low-power mode (LP high, half
the bias currents, 1.024 MHz, 4 kHz band), a high-resolution mode (the same circuit at 4.096 MHz,
OSR 256 in the 8 kHz band) and power-down (PD high, the bias block off and the logic in reset, well
under 1 uA at tt). The specification's rows are judged in the normal mode; each other mode has rows
of its own in signoff/modes.toml.

## Results

Both integrators are drawn: sc1, ota1, sre1 and cmfb1 (int1) and sc2, ota2 and cmfb2 (int2) are
leaf cells laid out from the kit's device generators, and every modulator bench that holds them
simulates their extraction, with the parallel fingers of each device merged in the modulator's
runs. The quantizer, the bias block and the logic are still schematic. Each bench instantiates
the bias block, so each corner runs at that corner's own current. The SNDR and the model's
agreement come from the real-number model, with parameters from block simulations at the same
corner in the same run. The worst corner is the worst of tt, ss_hot (1.7 V, 125 C), ss_cold
(1.7 V, -40 C), ff_cold (1.9 V, -40 C) and ff_hot (1.9 V, 125 C), and of 16 mismatch samples where
the row has them.

The table sets two runs side by side. "Before the modes" is `bash .ci/run` in a fresh clone of
commit 92605fa with an empty HOME. "With the modes" is `bash .ci/run` in a fresh clone of commit
b61bbc4 with an empty HOME (47.4 minutes on 8 cores), where the bias block gives ota1 11.9 uA and
the enhancer 8.75 uA for the high-resolution mode's settling, the logic has PD, LP and the wake-up
count, and the phase generator's delay cells are clkdlybuf4s50_1. Every row is in the normal mode.

| Row | Specification | Before the modes: tt | worst | With the modes: tt | worst | Status |
|---|---|---|---|---|---|---|
| SNDR at -3 dBFS in 8 kHz (model) | ≥ 80 dB (stretch 83) | 82.0 dB | 81.0 dB (ff_cold) | 83.2 dB | 82.1 dB (ss_hot) | met, stretch missed at three corners |
| SNDR at 0 dBFS in 8 kHz (model), project row | ≥ 74 dB | 77.1 dB | 77.1 dB (tt, ss_hot) | 78.5 dB | 77.1 dB (ff_hot) | met |
| Model against transistors, ones density at +0.3 FS | ≤ 0.015 | 0 | 0 | 0 | 0.0039 (ff_hot) | met |
| First integrator settling to 100 ppm, 0.8 V step | ≤ 150 ns | 55.7 ns | 77.9 ns (ss_hot) | 62.3 ns | 70.8 ns (ss_cold) | met |
| Settling over the input common mode, VCM ± 0.1 V | ≤ 150 ns | 60.6 ns | 91.7 ns (ss_cold) | 62.5 ns | 80.4 ns (ss_cold) | met |
| Settling reduction by the enhancer | ≥ 35 % at tt (stretch 45 %) | 55.3 % | | 41.6 % | | met, stretch missed |
| Enhancer static current, share of ota1's | ≤ 10 % | 6.23 % | 6.31 % (ff_cold) | 4.63 % | 4.68 % (ff_hot) | met |
| Residual enhancer current at the end of p2 | ≤ 200 nA | 0.095 nA | 21.9 nA (ff_hot) | 0.043 nA | 6.2 nA (ff_hot) | met |
| First integrator phase margin, differential | ≥ 60° | 73.5° | 71.8° (ff_cold) | 73.2° | 71.5° (ff_cold) | met |
| First integrator phase margin, common mode | ≥ 50° | 89.7° | 86.3° (ss_cold) | 89.8° | 86.0° (ss_cold) | met |
| Second integrator phase margin, differential | ≥ 60° | 77.6° | 77.0° (ff_hot) | 77.6° | 77.0° (ff_hot) | met |
| Second integrator phase margin, common mode | ≥ 50° | 86.6° | 85.9° (ss_cold) | 86.6° | 85.9° (ss_cold) | met |
| Input-referred noise, 1 Hz to 8 kHz, 125 C (estimate) | ≤ 25 uV (budget 20) | 18.2 uV | | 18.1 uV | | met |
| Supply power at 1.8 V | ≤ 0.8 mW | 0.594 mW | | 0.669 mW | | met |
| Ones density error at +0.3 FS, whole circuit | ≤ 0.02 | 0.0008 | 0.0008 | 0.0008 | 0.0031 (ff_hot) | met |
| Bias start-up after a supply ramp | ≤ 10 us | 2.05 us | 2.19 us (ss_hot) | 1.34 us | 2.24 us (ss_cold) | met |
| Logic testbench, failures and unknown outputs | 0 | 0 | | 0 | | met |
| Logic flow: route violations | 0 | 0 | | 0 | | met |
| Logic flow: setup / hold slack, slow and fast, 5% derate | ≥ 0 ns | 20.05 / 0.42 ns | | 19.51 / 0.14 ns (at 4.096 MHz) | | met |

The modes' own rows, from the same run of b61bbc4 (signoff/modes.toml, SIGNOFF PASS, 28 of 28):

| Row | Limit | tt | worst |
|---|---|---|---|
| Low power: supply power over the normal mode's | ≤ 55 % | 53.7 % (0.359 mW) | |
| Low power: SNDR at -3 / 0 dBFS in 4 kHz (model) | ≥ 80 / ≥ 74 dB | 82.3 / 77.0 dB | 81.8 / 76.5 dB (ff_hot) |
| Low power: settling of the 0.8 V step | ≤ 300 ns | 82.1 ns | 123.7 ns (ss_cold) |
| Low power: int1 margins, differential / common mode | ≥ 60° / ≥ 50° | 74.1° / 89.5° | 72.7° (ff_cold) / 87.1° (ss_cold) |
| Low power: int2 margins, differential / common mode | ≥ 60° / ≥ 50° | 78.3° / 86.9° | 78.3° (tt) / 86.4° (ss_cold) |
| Low power: enhancer static share / residual, 16 samples | ≤ 10 % / ≤ 200 nA | 4.75 % / 0.054 nA | 4.78 % (ff_cold) / 11.4 nA (ff_hot) |
| Low power: noise in 4 kHz at 125 C (estimate) | ≤ 25 uV | 18.2 uV | |
| High resolution: settling at 4.096 MHz, 16 samples, VCM ± 0.1 V | ≤ 100 ns | | 98.6 ns (ss_cold), 85.9 ns (ss_hot) |
| High resolution: SNDR at -3 / 0 dBFS in 8 kHz, OSR 256 (model) | ≥ 86 / ≥ 84 dB | 91.6 / 89.4 dB | 90.3 dB (ss_hot) / 89.4 dB (tt) |
| High resolution: supply power | ≤ 0.8 mW | 0.678 mW | |
| High resolution: dead time, lags, edges, decision | as the normal mode | 3.80, 1.91 / 1.94, 0.59, 1.70 ns | 2.95, 1.37 / 1.47 (ff_cold), 0.81, 2.21 ns (ss_cold) |
| Power-down: current of VDD, VCM, VREFP and VREFN | ≤ 1 uA at tt, ≤ 20 uA | 0.325 uA | 1.37 uA (ff_hot) |
| Wake-up from PD falling to the first decision, 2.048 / 4.096 MHz | ≤ 10 us | 6.09 / 3.04 us | 6.09 / 3.04 us (ss_hot) |

The model's SNDR against level at tt (`make sweep-model`, doc/model_sweep.md) peaks at 84.0 dB at
-1 dBFS in the normal mode, 83.9 dB in the low-power mode and 92.6 dB in the high-resolution mode.
The whole circuit on transistors was run in the low-power and high-resolution modes at tt by
`make chain-modes` (doc/chain_modes.md): density errors 0.0008 and 0.0031, model against
transistors 0 and 0.0039. The conversion gain is 0.375 of the density range per full scale, and the
DC transfer stays within 0.01 of 0.5 + 0.375 x up to ±1.35 FS and overloads at ±1.375 FS.

The planted faults are run in the same CI run. In the modulator's configuration three unit
capacitors in Cs2 take the model's SNDR below its row (66.0 dB), the started flip-flop clocked on
the wrong edge gives 99 failures in the logic testbench, and the wake-up count left at six cycles
gives 18. In the drawn leaves' configuration the same Cs2 fault takes a2 to 0.75, a Ci1 unit's top
plate strapped to the output fails LVS of sc1, a finger of ota1's common-centroid pair wired to the
wrong side fails LVS of ota1, and the enhancer's undersized shunt sources fail its residual row.
Every fault was caught.

The drawn leaves' own configuration judges Magic's extraction as it is, with DRC (KLayout and
Magic) and LVS clean on all seven leaves (SIGNOFF PASS in the run of b61bbc4). Each leaf has its
rows on that block alone at every corner:

| Leaf | Area (um2) | Row | Limit | Extracted tt | Extracted worst |
|---|---|---|---|---|---|
| sc1 | 21029 | a1, charge ratio around an ideal amplifier | 1/4 ± 1% | 0.2500 | 0.2500 |
| sc1 | | b1, the input units' charge ratio | 3/16 ± 1% | 0.18756 | 0.18753 (ss_cold) |
| sc1 | | transfer error at the end of the phase | ≤ 100 ppm | 0 | 1.45 (ff_hot) |
| ota1 | 12651 | pm_int1_dm | ≥ 60° | 73.2° | 71.5° (ff_cold) |
| sre1 | 2389 | sre_residual, 16 samples | ≤ 200 nA | 0.040 nA | 7.3 nA (ff_hot) |
| cmfb1 | 1626 | pm_int1_cm | ≥ 50° | 89.8° | 86.0° (ss_cold) |
| sc2 | 5073 | a2 / b2, charge ratios around an ideal amplifier | 1/2, 1/4 ± 1% | 0.5010 / 0.2501 | 0.5014 (ff_hot) / 0.2501 |
| sc2 | | transfer error at the end of the phase | ≤ 100 ppm | 0.004 | 25.6 (ff_hot) |
| ota2 | 2000 | pm_int2_dm | ≥ 60° | 77.6° | 77.0° (ff_hot) |
| ota2 | | ota2_gain over ±0.31 V per output | ≥ 50 dB | 63.3 dB | 56.6 dB (ss_hot) |
| cmfb2 | 652 | pm_int2_cm | ≥ 50° | 86.6° | 85.9° (ss_cold) |

The transfer error at 125 C is the summing nodes' leakage over the 2 us that stand for the
settled value, not a settling error. ota1's DC gain over its ±0.35 V output range is held by a
project row against the architecture's 66 dB. It is 69.9 dB at tt but 53.9 dB at ss_hot and 60.6
dB at ff_hot with ota1 at 11.9 uA (59.1 and 64.7 dB at 10 uA), and four recorded attempts found no
fix that keeps the hold-phase margin, so the row stays on the open list with its figure. The reset
rows hold at every corner from either rail of the CMFB nodes: output common mode at release within
19.9 mV (int1) and 4.8 mV (int2) of VCM, q held at 0 through the first p2, and the first decision
equal to the sign of v2. Each block's shortest bench was run at the crossings of the ranges
(`make crossings`, recorded in doc/crossings.md): every row held there but ota1's gain budget at
ff, 1.7 V and 125 C (52.9 dB). The differential margin at ss cold with passives low is held by
signoff/crossings.toml (70.6° in the run of b61bbc4), which also lists that crossing of ota1's gain.

The noise figure is an estimate from .noise plus kT/C and folding (ngspice has no periodic noise
analysis). CI took 47.4 minutes on 8 cores (306.5 minutes of CPU) for commit b61bbc4, over the
30 minutes it aims at; the logic of the modes makes every whole-circuit run about twice as long,
for a cause not yet found (CI time notes). The 2-core run was not made: at that CPU
total it would take over 150 minutes.

## Tools and commands

The project needs these tools on the PATH: ngspice, Yosys (with read_slang built in), Magic
(with the PDK's sky130A set-up under `$PDK_ROOT`), Netgen and KLayout for the drawn leaves, Icarus
Verilog (iverilog and vvp) for the model and the logic testbench, OpenROAD with the stock
OpenROAD flow scripts under `$FLOW_HOME` for the logic's layout flow, Python 3 with NumPy and
pytest, GNU make, and `signoff`, the project's sign-off command. signoff runs
every bench at every corner and holds each figure to the specification. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the list of open items in `signoff/pending`, which the test command prints.

| Command | What it does |
|---|---|
| `make main` | installs the Python packages, builds the logic netlist and the drawn leaves and simulates the whole modulator at tt (about 10 minutes) |
| `bash .ci/run` | installs what the checks use, builds everything, runs the unit tests and `signoff run` on every configuration in `signoff/` (the test command is `make test`) |
| `make layout` | draws sc1, ota1, sre1, cmfb1, sc2, ota2 and cmfb2 with Magic into `build/gds/` (GDS is never committed) |
| `make crossings` | runs each block's shortest bench at the crossings of the specification's ranges into `doc/crossings.md` (about 7 minutes on 5 cores) |
| `make sweep-sre` | sweeps the enhancer's k and CB at tt and ss_cold into `doc/sweep_sre.md` |
| `make sweep-model` | sweeps the model's SNDR against input level and its DC transfer at tt into `doc/model_sweep.md`, with the SNDR of the low-power and high-resolution modes |
| `make chain-modes` | simulates the whole modulator in the low-power and high-resolution modes at tt, with the model beside it (recorded in `doc/chain_modes.md`) |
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
| `signoff/` | the sign-off configurations (modulator, modes, drawn leaves, crossings), their shared cells and benches in `signoff/parts/`, the locked limits and the list of open items |
| `doc/` | datasheet, design review, design notes per block and failure notes |

The datasheet is [doc/datasheet.md](doc/datasheet.md), and the block notes are in `doc/notes/`.
