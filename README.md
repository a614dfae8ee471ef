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
 CLK, RST_N ──► logic: non-overlap generator (kit cells), DAC selects, reset, DOUT register
 bias: constant-gm reference with start-up ──► ota1, sre1, ota2 currents and VCMI
```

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

The table sets two runs side by side. "Core drawn" is `bash .ci/run` in a fresh clone of commit
a81c6b5, where only ota1, sre1 and cmfb1 were drawn and the SNDR was judged at one tone (2 kHz).
"Both drawn" is `bash .ci/run` in a fresh clone of commit a61b5ee with an empty HOME (28.7 minutes
on 8 cores), where the SNDR is the lowest over five tones across the band.

| Row | Specification | Core drawn: tt | Core drawn: worst | Both drawn: tt | Both drawn: worst | Status |
|---|---|---|---|---|---|---|
| SNDR at -3 dBFS in 8 kHz (model) | ≥ 80 dB (stretch 83) | 82.1 dB | 81.6 dB (ff_cold) | 78.9 dB | 78.9 dB (tt) | open, see below |
| Model against transistors, ones density at +0.3 FS | ≤ 0.015 | 0 | 0.0039 (ss_hot, ff_hot) | 0.0039 | 0.0039 (tt, ff_cold, ff_hot) | met |
| First integrator settling to 100 ppm, 0.8 V step | ≤ 150 ns | 45.6 ns | 71.5 ns (ss_cold) | 56.1 ns | 85.8 ns (ss_cold) | met |
| Settling reduction by the enhancer | ≥ 35 % at tt (stretch 45 %) | 52.9 % | | 47.8 % | | met, stretch met |
| Enhancer static current, share of ota1's | ≤ 10 % | 6.12 % | 6.19 % (ss_cold) | 6.12 % | 6.19 % (ss_cold) | met |
| Residual enhancer current at the end of p2 | ≤ 200 nA | 0.12 nA | 30.5 nA (ff_hot) | 0.050 nA | 13.2 nA (ff_hot) | met |
| First integrator phase margin, differential | ≥ 60° | 71.7° | 68.8° (ff_cold) | 75.0° | 72.9° (ff_cold) | met |
| First integrator phase margin, common mode | ≥ 50° | 90.8° | 88.5° (ss_cold) | 90.8° | 89.0° (ss_cold) | met |
| Second integrator phase margin, differential | ≥ 60° | 77.7° | 76.4° (ff_cold) | 82.7° | 82.5° (ff_cold) | met |
| Second integrator phase margin, common mode | ≥ 50° | 87.8° | 86.1° (ss_cold) | 87.2° | 86.6° (ss_cold) | met |
| Input-referred noise, 1 Hz to 8 kHz, 125 C (estimate) | ≤ 25 uV | 17.6 uV | | 17.2 uV | | met |
| Supply power at 1.8 V | ≤ 0.8 mW | 0.499 mW | | 0.512 mW | | met |
| Ones density error at +0.3 FS, whole circuit | ≤ 0.02 | 0.0023 | 0.0023 | 0.0023 | 0.0023 (tt, ff_cold, ff_hot) | met |
| Bias start-up after a supply ramp | ≤ 10 us | 2.05 us | 2.19 us (ss_hot) | 2.05 us | 2.19 us (ss_hot) | met |
| Logic testbench, failures and unknown outputs | 0 | 0 | | 0 | | met |
| Logic flow: route violations | 0 | 0 | | 0 | | met |
| Logic flow: setup / hold slack, slow and fast, 5% derate | ≥ 0 ns | 20.05 / 0.42 ns | | 20.05 / 0.42 ns | | met |

In the second run the netlists are the extraction of every drawn leaf; in the first, ota2, cmfb2,
the integrators' capacitors and switches were schematics with estimated wire loads, and the
model's summing-node parasitics were estimates (0.3 pF and 10 fF). They now come from the
extraction at each corner (0.67 pF and 0.14 pF at tt), and settling is about 10 ns slower with
sc1's own capacitance.

The SNDR row is open. The five tones were fixed before any result was read (1, 2.5, 4, 5.5 and
7 kHz). At 2.47 kHz the ideal loop itself gives only 80.4 dB at -3 dBFS, and the circuit's model
gives 78.9 to 80.2 dB there over the corners, while the other four tones hold 81.9 dB or more.
Three recorded attempts (the SNDR tone-set notes) found no mend within the architecture, so the
row stays on the open list with its best figure. The stretch row of 83 dB is missed at every
corner, as the ideal loop already misses it at that tone.

The planted faults are run in the same CI run. In the drawn leaves' configuration, three unit
capacitors in Cs2 (in sc2's schematic and its array alike) take a2 to 0.75, a Ci1 unit's top
plate strapped to the output fails LVS of sc1, a finger of ota1's common-centroid pair wired to the
wrong side fails LVS of ota1, and the enhancer's undersized shunt sources take its residual current
to 13.6 to 58.6 uA. In the modulator's configuration the started flip-flop clocked on the wrong edge
gives 12 failures in the logic testbench, and the Cs2 fault still takes the model's SNDR to
59.1 to 66.6 dB over the corners, although signoff credits no catch there while the SNDR row is
open.

The drawn leaves' own configuration judges Magic's extraction as it is, with DRC (KLayout and
Magic) and LVS clean on all seven leaves (SIGNOFF PASS in the second run). Each leaf has one row
on that block alone at every corner:

| Leaf | Area (um2) | Row | Limit | Extracted tt | Extracted worst |
|---|---|---|---|---|---|
| sc1 | 13800 | a1, charge ratio around an ideal amplifier | 1/4 ± 1% | 0.2501 | 0.2501 |
| sc1 | | transfer error at the end of the phase | ≤ 100 ppm | 0 | 0.50 (ff_hot) |
| ota1 | 6286 | pm_int1_dm | ≥ 60° | 75.0° | 72.9° (ff_cold) |
| sre1 | 2226 | sre_residual, 16 samples | ≤ 200 nA | 0.043 nA | 6.8 nA (ff_hot) |
| cmfb1 | 1121 | pm_int1_cm | ≥ 50° | 90.8° | 89.0° (ss_cold) |
| sc2 | 5073 | a2 / b2, charge ratios around an ideal amplifier | 1/2, 1/4 ± 1% | 0.5010 / 0.2501 | 0.5014 (ff_hot) / 0.2501 |
| sc2 | | transfer error at the end of the phase | ≤ 100 ppm | 0.005 | 25.9 (ff_hot) |
| ota2 | 2016 | pm_int2_dm | ≥ 60° | 82.7° | 82.5° (ff_cold) |
| cmfb2 | 652 | pm_int2_cm | ≥ 50° | 87.2° | 86.6° (ss_cold) |

The transfer error at 125 C is the summing nodes' leakage over the 2 us that stand for the
settled value, not a settling error. ota1's DC gain over its ±0.35 V output range is held by a
project row against the architecture's 66 dB. It is 67.0 dB at tt but 57.8 dB at ss_hot and 62.2
dB at ff_hot, and four recorded attempts found no fix that keeps the hold-phase margin, so the row
stays on the open list with its figure. The reset rows hold at every corner from either rail of
the CMFB nodes: output common mode at release within 11.0 mV (int1) and 21.7 mV (int2) of VCM, q
held at 0 through the first p2, and the first decision equal to the sign of v2. Each block's
shortest bench was run at the crossings of the ranges with both integrators drawn
(`python3 benches/crossings.py -j 5`, as `make crossings` runs it, recorded in doc/crossings.md):
every row held there but ota1's gain budget, and the worst settling was 88.8 ns (sf, -40 C, 1.7 V). The one case that missed a specification row there,
the differential margin at ss cold with passives low, is held by signoff/crossings.toml (72.4° in
the second run), which also lists the crossings where ota1's gain budget is missed (down to 55.0 dB
at ff, 1.7 V, 125 C).

The noise figure is an estimate from .noise plus kT/C and folding (ngspice has no periodic noise
analysis). CI took 28.7 minutes on 8 cores. On 2 cores it took 75.0 minutes but failed on a
time-out of one run, which the CI time notes explain; the mend has not yet been timed on 2 cores.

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
| `make main` | installs the Python packages, builds the logic netlist and the drawn leaves and simulates the whole modulator at tt (about 20 minutes) |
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
| `signoff/` | the sign-off configurations (modulator, drawn leaves, crossings), their shared cells and benches in `signoff/parts/`, the locked limits and the list of open items |
| `doc/` | datasheet, design review, design notes per block and failure notes |

The datasheet is [doc/datasheet.md](doc/datasheet.md), and the block notes are in `doc/notes/`.
