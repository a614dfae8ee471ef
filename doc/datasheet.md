# dsm datasheet

dsm converts a differential voltage into a 1-bit stream at 2.048 MHz whose ones density follows
the input: a density of (1 + u/FS)/2, where u is VINP - VINN and FS is 0.8 V. The stream is meant
for a decimation filter with an oversampling ratio of 128, which gives a signal band of 8 kHz.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| VINP, VINN | analog input | differential input, ±0.8 V full scale, sampled on 1.5 pF per side |
| VREFP, VREFN | reference | 1.3 V and 0.5 V from the platform's reference, switched onto 1.5 pF each cycle |
| VCM | reference | 0.9 V, common mode of the references, the outputs of both integrators and VCMI |
| CLK | digital input | 2.048 MHz, 50% duty; high is the sampling phase p1, low the integrating phase p2 |
| RST_N | digital input | asynchronous reset, active low |
| DOUT | digital output | q registered at the falling edge of CLK; 1 means a positive input |

## Operating conditions

| Quantity | Value |
|---|---|
| Supply | 1.7 to 1.9 V |
| Temperature | -40 to 125 C |
| Input common mode | VCM ± 0.1 V |
| Reference | VREFP - VREFN = 0.8 V, centred on VCM = 0.9 V |
| Clock | 2.048 MHz (T = 488.28 ns), edges of 1 ns or faster |

The input common mode reaches the OTA inputs one for one (they sit at VCMI + VCM - VINcm), and
the enhancer's complementary input pairs only fit between about 0.74 V and 0.80 V at the slow,
cold corner. VCMI is made on chip as 6/7 of VCM, so it follows the VCM pin. Within VCM ± 0.1 V the
first integrator settles within 80 ns at every corner (79.2 ns at ss_cold, core extracted, settle
bench with incm, in the run named under Performance).

## Reset

While RST_N is low the clock generator holds the sampling phase and each integrator is pinned at
its operating point: the OTA inputs are switched to VCMI, the outputs to VCM and the CMFB node to
its reference, so Ci holds VCM - VCMI with no differential charge whatever state the circuit
started from. The quantizer holds q = 0 and DOUT is cleared. The logic releases reset at the
second falling CLK edge after RST_N rises, so the first phase after reset is an integrating phase.
The quantizer's own reset is held until that p1 has ended, so q stays 0 through the first p2 and
the first decision sees v2 = -b2·y = +0.2 V (q = 1). In the chain testbench RST_N rises at 2.25
clock periods, reset is released at 3.5 periods and the first decision is registered in DOUT at
4.5 periods. From either rail of both CMFB nodes, the output common mode at release is within
10.7 mV (int1) and 17.3 mV (int2) of VCM at every corner (reset bench, schematic of the reset
switches, core extracted, in the run named under Performance).

## Performance

Figures from `signoff run signoff/dsm.toml` in `bash .ci/run` on a fresh clone of commit a81c6b5
with an empty HOME (27.9 minutes on 8 cores). ota1, sre1 and cmfb1 are simulated from their
extracted layouts (parallel fingers merged), the other blocks from their schematics, and every
bench instantiates the bias block. The SNDR and model rows come from the real-number model, whose
parameters are block simulations at the same corner in the same run. The limits are the
specification's; rows marked "budget" are the architecture's figures that the specification's
rows rest on, held by rows of the project's own configuration.

| Figure | Source | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| SNDR at -3 dBFS in 8 kHz (dB) | model | ≥ 80 (stretch 83) | 82.10 | 82.39 | 82.18 | 81.63 | 81.69 |
| Model against transistors, ones density difference | model, core extracted | ≤ 0.015 | 0 | 0.0039 | 0 | 0 | 0.0039 |
| Ones density error at +0.3 FS (ideal 0.65) | core extracted | ≤ 0.02 | 0.0023 | 0.0023 | 0.0023 | 0.0016 | 0.0023 |
| Supply power (mW) | core extracted | ≤ 0.8 at tt | 0.499 | 0.526 | 0.329 | 0.537 | 0.809 |
| Settling, first integrator (ns) | core extracted | ≤ 150 | 45.6 | 66.0 | 71.5 | 51.0 | 46.6 |
| Settling at input common mode VCM - 0.1 V / + 0.1 V (ns) | core extracted | ≤ 150 | 45.6 / 47.6 | 67.7 / 66.1 | 79.2 / 74.7 | 50.8 / 53.0 | 44.9 / 50.5 |
| Enhancer static share (%) | core extracted | ≤ 10 | 6.12 | 6.03 | 6.19 | 6.17 | 5.92 |
| Phase margin int1, differential / common mode (deg) | core extracted | ≥ 60 / ≥ 50 | 71.7 / 90.8 | 74.8 / 91.0 | 72.5 / 88.5 | 68.8 / 90.4 | 70.6 / 91.2 |
| Phase margin int2, differential / common mode (deg) | schematic | ≥ 60 / ≥ 50 | 77.7 / 87.8 | 79.0 / 88.4 | 76.7 / 86.1 | 76.4 / 87.3 | 78.2 / 88.3 |
| Bias start-up (us) | schematic | ≤ 10 | 2.05 | 2.19 | 1.95 | 1.86 | 1.93 |
| ota1 DC gain over ±0.35 V per output (dB), budget | core extracted | ≥ 66 | 67.0 | 57.8 | 66.8 | 67.4 | 62.2 |
| Output common mode at release, int1 / int2 (mV), budget | core extracted | within ±50 | -0.15 / -0.15 | -0.41 / -0.02 | -10.7 / -17.3 | 0.00 / -0.10 | 0.25 / 0.20 |
| Non-overlap dead time (ns), budget | schematic | ≥ 2 | 3.79 | 3.82 | 3.46 | 2.78 | 2.99 |
| Bottom-plate lag p1 / p2 (ns), budget | schematic | ≥ 1 | 2.38 / 2.36 | 2.37 / 2.41 | 2.14 / 2.24 | 1.62 / 1.62 | 1.88 / 1.89 |
| Slowest phase edge (ns), budget | schematic | ≤ 1 | 0.61 | 0.84 | 0.82 | 0.53 | 0.55 |
| Comparator decision for 1 mV (ns), budget | schematic | ≤ 20 | 1.70 | 2.20 | 2.25 | 1.31 | 1.34 |

Supply power is a row at tt and 1.8 V only; the other corners are printed for information (ff_hot
at 1.9 V and 125 C draws 0.81 mW, because the constant-gm bias gives its highest current there). The ota1 gain row is open at
ss_hot and ff_hot (four recorded attempts, see the first integrator's notes); the model takes the
measured gain curve at each corner and its SNDR holds the specification's row with it. The worst
residual enhancer current over 16 mismatch samples at every corner is 30.5 nA (ff_hot, sample 3,
limit 200 nA), and the settling reduction at tt is 52.9 % (45.6 ns with the enhancer, 96.8 ns
without). At every corner and from either CMFB rail, q stays 0 through the first p2 after reset and
the first decision equals the sign of v2; p2 is the first phase after reset and the quantizer's
reset falls between the end of p1 and the next p1.

The input-referred noise at 125 C and tt is 17.6 uV (estimate, not a transient noise simulation):
10.7 uV of kT/C on Cs1, the OTA's white noise folded by sampling, and its noise integrated from
1 Hz to 8 kHz, mostly flicker. The noise bench prints each term.

## Model

The real-number model (model/dsm_model.sv, described in doc/model.md) runs the two integrators and
the quantizer once a clock cycle, driven by the control logic itself. Its parameters come from
block simulations at the corner: ota1's and ota2's gain over the output range and their clipping,
int1's tail time constant and the slew rate that gives the settle bench's settling time, int2's
loop crossover, the reset switches' off current, the comparator's offset and hysteresis, and the
noise estimate as a seeded white input term. These are the parameters of the run above:

| Parameter | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| ota1 gain, least within ±0.7 V differential (dB) | 67.2 | 59.1 | 67.0 | 67.5 | 62.9 |
| ota2 gain, least within ±0.62 V differential (dB) | 62.6 | 55.9 | 61.0 | 61.9 | 61.5 |
| int1 / int2 output limit, differential (V) | 1.00 / 1.00 | 0.90 / 0.80 | 1.00 / 1.00 | 1.00 / 1.00 | 1.00 / 1.00 |
| int1 time constant (ns) and slew rate (V/us) | 3.37, 32.4 | 5.75, 28.7 | 5.32, 20.8 | 5.21, 62.1 | 4.89, 80.9 |
| int2 time constant (ns) | 5.00 | 6.13 | 6.49 | 3.97 | 3.85 |
| comparator offset / hysteresis (uV) | 0.07 / 386 | 0.04 / 387 | -0.26 / 388 | 0.11 / 386 | 0.00 / 386 |
| input-referred noise, estimate at the corner's temperature (uV) | 15.2 | 17.6 | 13.6 | 13.4 | 17.5 |
| reset-switch off current, one side (pA) | 0.82 | 518 | 0.77 | 0.77 | 518 |

The off current is the same on both sides of each integrator in these nominal runs, so its
differential part, which is what the model integrates, is zero. The chain bench starts the model
from the differential outputs that the transistors hold just before release (under 2 uV at every
corner) and reads DOUT at the same instants. The two streams hold the same number of ones within
one count at every corner, although 60 to 100 of the 256 bits differ in place, because a near-tie
decision splits the sequences and each then follows its own limit cycle. Both streams are kept in
the chain's run folder (bits.txt).

SNDR against input level and the DC transfer in the model, at tt, are in doc/model_sweep.md
(`make sweep-model`, too long for CI). The peak SNDR is 83.3 dB at -4 dBFS, and the SNDR of this
loop at -3 dBFS depends on the tone by a few dB, the ideal parameter set included.

## Logic

The control logic is checked in Icarus by a self-checking testbench with the model (benches/logic_tb.sv,
kit cells with typical Liberty delays): phase order, non-overlap of p1, p2 and their delayed
copies, DAC selects against q, the DOUT register, and the reset sequence, with any unknown output
counted as a failure. It reported 0 failures in the run above, over 612 cycles and four reset
pulses. The logic also goes through the stock OpenROAD flow on sky130hd (flow/, described in
doc/flow.md), timed at a slow (ss, 100 C, 1.6 V) and a fast (ff, -40 C, 1.95 V) Liberty corner with
a 5% derate:

| Figure | Limit | slow | fast |
|---|---|---|---|
| Route violations | 0 | 0 | |
| Setup slack (ns) | ≥ 0 | 20.39 | 20.05 |
| Hold slack (ns) | ≥ 0 | 1.47 | 0.42 |

The flow's own `make lvs` fails as installed, so the routed netlist is compared with the
synthesized one instead (0 differing nets); doc/flow.md says what that check does not show.

## Drawn core

ota1, sre1 and cmfb1 are drawn by one Magic script from the kit's device generators
(ota1 102.4 × 61.4 um, sre1 74.5 × 29.9 um, cmfb1 31.9 × 35.2 um), and their own configuration
passes DRC (KLayout and Magic) and LVS in the run above. Its rows are judged on Magic's extraction
as it is:

| Row | Limit | Schematic tt | Extracted tt | Schematic worst | Extracted worst |
|---|---|---|---|---|---|
| pm_int1_dm (deg) | ≥ 60 | 73.4 | 71.7 | 70.5 (ff_cold) | 68.8 (ff_cold) |
| pm_int1_cm (deg) | ≥ 50 | 90.8 | 90.8 | 89.0 (ss_cold) | 88.5 (ss_cold) |
| sre_residual, 16 samples (nA) | ≤ 200 | 0.051 | 0.035 | 11.1 (ff_hot) | 6.8 (ff_hot) |

The extracted figures come from the run above, the schematic ones from `signoff sim` with
`--schematic` on commit 8cce8d3, whose core is the same.

![ota1, sre1 and cmfb1, from the built GDS](plots/core.png)

## Plots

The plots of the run above are made by `make plots` (doc/plots.py); the two sweep plots by
`make sweep-model` (doc/plots_sweep.py).

![Spectrum of a -3 dBFS sine in the model at tt](plots/spectrum.png)

![SNDR against input level in the model at tt](plots/sndr_level.png)

![DC transfer of the model at tt](plots/dc_transfer.png)

![Model against transistors at +0.3 FS, tt](plots/model_match.png)

![First integrator step with and without the enhancer](plots/settling.png)

![First integrator loop gain in p1, p2 and reset](plots/loop1.png)

![Integrator states and DOUT of the whole modulator](plots/chain.png)

![Input-referred noise of ota1 with sre1](plots/noise.png)
