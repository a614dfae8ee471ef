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
switches, core extracted).

## Performance

Figures from `signoff run signoff/dsm.toml` in `bash .ci/run` on a fresh clone of commit 8cce8d3.
ota1, sre1 and cmfb1 are simulated from their extracted layouts (parallel fingers merged), the
other blocks from their schematics, and every bench instantiates the bias block. The limits are
the specification's; rows marked "budget" are the architecture's figures that the specification's
rows rest on, held by rows of the project's own configuration.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Settling, first integrator (ns) | ≤ 150 | 45.7 | 66.0 | 71.6 | 51.0 | 45.9 |
| Settling at input common mode VCM - 0.1 V / + 0.1 V (ns) | ≤ 150 | 45.7 / 47.7 | 67.8 / 66.1 | 79.2 / 74.8 | 50.9 / 53.1 | 44.3 / 49.1 |
| Enhancer static share (%) | ≤ 10 | 6.12 | 6.03 | 6.19 | 6.17 | 5.92 |
| Phase margin int1, differential / common mode (deg) | ≥ 60 / ≥ 50 | 71.7 / 90.8 | 74.8 / 91.0 | 72.5 / 88.5 | 68.8 / 90.4 | 70.6 / 91.2 |
| Phase margin int2, differential / common mode (deg), schematic | ≥ 60 / ≥ 50 | 77.7 / 87.8 | 79.0 / 88.4 | 76.7 / 86.1 | 76.4 / 87.3 | 78.2 / 88.3 |
| Ones density error at +0.3 FS (ideal 0.65) | ≤ 0.02 | 0.0016 | 0.0023 | 0.0016 | 0.0023 | 0.0023 |
| Supply power (mW) | ≤ 0.8 at tt | 0.499 | | | | |
| Bias start-up (us), schematic | ≤ 10 | 2.05 | 2.19 | 1.95 | 1.86 | 1.93 |
| ota1 DC gain over ±0.35 V per output (dB), budget | ≥ 66 | 67.0 | 57.8 | 66.8 | 67.4 | 62.2 |
| Output common mode at release, int1 / int2 (mV), budget | within ±50 | -0.15 / -0.15 | -0.41 / -0.02 | -10.7 / -17.3 | 0.00 / -0.10 | 0.25 / 0.20 |
| Non-overlap dead time (ns), budget | ≥ 2 | 3.79 | 3.82 | 3.46 | 2.78 | 2.99 |
| Bottom-plate lag p1 / p2 (ns), budget | ≥ 1 | 2.38 / 2.36 | 2.37 / 2.41 | 2.14 / 2.24 | 1.62 / 1.62 | 1.88 / 1.89 |
| Slowest phase edge (ns), budget | ≤ 1 | 0.61 | 0.84 | 0.82 | 0.53 | 0.55 |
| Comparator decision for 1 mV (ns), budget | ≤ 20 | 1.70 | 2.20 | 2.25 | 1.31 | 1.34 |

The ota1 gain row is open at ss_hot and ff_hot (four recorded attempts, see the first
integrator's notes). The worst residual enhancer current over 16 mismatch samples is 6.44 nA
(ff_hot, limit 200 nA), and the settling reduction at tt is 52.8 % (45.7 ns with the enhancer,
96.9 ns without). At every corner and from either CMFB rail, q stays 0 through the first p2 after
reset and the first decision equals the sign of v2; p2 is the first phase after reset and the
quantizer's reset falls between the end of p1 and the next p1.

The input-referred noise at 125 C and tt is 17.6 uV (estimate, not a transient noise simulation):
10.7 uV of kT/C on Cs1, the OTA's white noise folded by sampling, and its noise integrated from
1 Hz to 8 kHz, mostly flicker. The noise bench prints each term.

## Drawn core

ota1, sre1 and cmfb1 are drawn by one Magic script from the kit's device generators
(ota1 102.4 × 61.4 um, sre1 74.5 × 29.9 um, cmfb1 31.9 × 35.2 um), and their own configuration
passes DRC (KLayout and Magic) and LVS. Its rows are judged on Magic's extraction as it is:

| Row | Limit | Schematic tt | Extracted tt | Schematic worst | Extracted worst |
|---|---|---|---|---|---|
| pm_int1_dm (deg) | ≥ 60 | 73.4 | 71.7 | 70.5 (ff_cold) | 68.8 (ff_cold) |
| pm_int1_cm (deg) | ≥ 50 | 90.8 | 90.8 | 89.0 (ss_cold) | 88.5 (ss_cold) |
| sre_residual, 16 samples (nA) | ≤ 200 | 0.051 | 0.043 | 11.1 (ff_hot) | 6.8 (ff_hot) |
| settling, modulator's settle bench (ns) | ≤ 150 | 44.7 | 45.7 | 66.6 (ss_cold) | 71.6 (ss_cold) |

The extracted figures come from the same CI run, the schematic ones from `signoff sim` with
`--schematic` on the same commit.

![ota1, sre1 and cmfb1, from the built GDS](plots/core.png)

## Plots

All plots come from the sign-off run named above (core extracted, other blocks schematic).

![First integrator step with and without the enhancer](plots/settling.png)

![First integrator loop gain in p1, p2 and reset](plots/loop1.png)

![Integrator states and DOUT of the whole modulator](plots/chain.png)

![Input-referred noise of ota1 with sre1](plots/noise.png)
