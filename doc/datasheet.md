# dsm datasheet

dsm converts a differential voltage into a 1-bit stream at 2.048 MHz whose ones density follows
the input: a density of 0.5 + 0.375·u/FS, where u is VINP - VINN and FS is 0.8 V. The input is
sampled on three of the four units of the first integrator's DAC capacitor, so a full-scale input
reaches three quarters of the DAC level and is converted without overload. The stream is meant
for a decimation filter with an oversampling ratio of 128, which gives a signal band of 8 kHz.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| VINP, VINN | analog input | differential input, ±0.8 V full scale, sampled on 1.5 pF per side |
| VREFP, VREFN | reference | 1.3 V and 0.5 V from the platform's reference, switched onto 2 pF per side each cycle |
| VCM | reference | 0.9 V, common mode of the references, the outputs of both integrators and VCMI |
| CLK | digital input | 2.048 MHz (1.024 MHz in low power, 4.096 MHz in high resolution), 50% duty; high is the sampling phase p1, low the integrating phase p2 |
| RST_N | digital input | asynchronous reset, active low |
| PD | digital input | power-down, a level in the VDD domain, active high |
| LP | digital input | low power, a level in the VDD domain, active high |
| DOUT | digital output | q registered at the falling edge of CLK; 1 means a positive input |

## Operating conditions

| Quantity | Value |
|---|---|
| Supply | 1.7 to 1.9 V |
| Temperature | -40 to 125 C |
| Input common mode | VCM ± 0.1 V |
| Reference | VREFP - VREFN = 0.8 V, centred on VCM = 0.9 V |
| Clock | 2.048 MHz (T = 488.28 ns) in the normal mode, 1.024 MHz with LP high, 4.096 MHz in high resolution; edges of 1 ns or faster |

The input common mode reaches the OTA inputs one for one (they sit at VCMI + VCM - VINcm), and
the enhancer's complementary input pairs only fit between about 0.74 V and 0.80 V at the slow,
cold corner. VCMI is made on chip as 6/7 of VCM, so it follows the VCM pin. Within VCM ± 0.1 V the
first integrator settles within 92 ns at every corner (91.7 ns at ss_cold and VCM + 0.1 V, both
integrators extracted, settle bench with incm, in the run named under Performance).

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
18.0 mV (int1) and 4.8 mV (int2) of VCM at every corner (reset bench, both integrators
extracted, in the run named under Performance).

## Performance

Figures from `signoff run signoff/dsm.toml` in `bash .ci/run` on a fresh clone of commit 92605fa
with an empty HOME (20.9 minutes on 8 cores). Both integrators are simulated from the extraction of
their drawn leaves (sc1, ota1, sre1, cmfb1, sc2, ota2, cmfb2, with parallel fingers merged); the
quantizer, the bias block, the switch drivers of the logic and the benches' own loads are
schematics, and every bench instantiates the bias block. The SNDR and model rows come from the
real-number model, whose parameters are block simulations at the same corner in the same run. The
limits are the specification's; rows marked "budget" are the architecture's figures that the
specification's rows rest on, held by rows of the project's own configuration.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| SNDR at -3 dBFS in 8 kHz, lowest of five tones (dB), model | ≥ 80 (stretch 83) | 82.01 | 81.66 | 83.00 | 80.98 | 81.86 |
| SNDR at 0 dBFS in 8 kHz, lowest of five tones (dB), model, budget | ≥ 74 | 77.13 | 77.13 | 78.41 | 77.75 | 77.50 |
| Model against transistors, ones density difference | ≤ 0.015 | 0 | 0 | 0 | 0 | 0 |
| Ones density error at +0.3 FS (ideal 0.6125) | ≤ 0.02 | 0.0008 | 0.0008 | 0.0008 | 0.0008 | 0.0008 |
| Supply power (mW) | ≤ 0.8 at tt | 0.594 | | | | |
| Settling, first integrator, 0.8 V step (ns) | ≤ 150 | 55.7 | 77.9 | 77.5 | 64.9 | 60.0 |
| Settling at input common mode VCM - 0.1 V / + 0.1 V (ns) | ≤ 150 | 53.7 / 60.6 | 78.5 / 80.2 | 86.9 / 91.7 | 65.3 / 66.9 | 56.7 / 66.5 |
| Enhancer static share (%) | ≤ 10 | 6.23 | 6.12 | 6.00 | 6.31 | 6.29 |
| Residual enhancer current, worst of 16 samples (nA) | ≤ 200 | 0.095 | 2.2 | 0.50 | 0.032 | 21.9 |
| Phase margin int1, differential / common mode (deg) | ≥ 60 / ≥ 50 | 73.5 / 89.7 | 75.7 / 89.0 | 74.3 / 86.3 | 71.8 / 89.9 | 73.2 / 90.4 |
| Phase margin int2, differential / common mode (deg) | ≥ 60 / ≥ 50 | 77.6 / 86.6 | 77.7 / 86.3 | 79.7 / 85.9 | 78.1 / 86.7 | 77.0 / 86.7 |
| Bias start-up (us), schematic | ≤ 10 | 2.05 | 2.19 | 1.95 | 1.86 | 1.93 |
| ota1 DC gain over ±0.35 V per output (dB), budget | ≥ 66 | 70.3 | 59.1 | 70.7 | 71.4 | 64.7 |
| Output common mode at release, int1 / int2 (mV), budget | within ±50 | -0.98 / 0.21 | -2.19 / 0.44 | -18.0 / 4.8 | -0.22 / 0.08 | -0.34 / 0.12 |
| Non-overlap dead time (ns), budget, schematic | ≥ 2 | 3.79 | 3.82 | 3.46 | 2.78 | 2.99 |
| Bottom-plate lag p1 / p2 (ns), budget, schematic | ≥ 1 | 2.38 / 2.36 | 2.37 / 2.41 | 2.14 / 2.24 | 1.62 / 1.62 | 1.88 / 1.89 |
| Slowest phase edge (ns), budget, schematic | ≤ 1 | 0.61 | 0.84 | 0.82 | 0.53 | 0.55 |
| Comparator decision for 1 mV (ns), budget, schematic | ≤ 20 | 1.70 | 2.20 | 2.25 | 1.31 | 1.34 |

The same rows with the input sharing the DAC capacitor (`bash .ci/run` on a fresh clone of commit
a61b5ee with an empty HOME, where the input was sampled on the whole 1.5 pF Cs1 and the first
integrator's core was sized for it) and with the input at three quarters of the DAC (the run
above), at tt and at the worst corner. Both runs have both integrators drawn and extracted.

| Figure | Limit | Input on the DAC capacitor: tt | worst | Input at 3/4: tt | worst |
|---|---|---|---|---|---|
| SNDR at -3 dBFS (dB), model | ≥ 80 | 78.88 | 78.88 (tt) | 82.01 | 80.98 (ff_cold) |
| SNDR at 0 dBFS (dB), model | ≥ 74 | | | 77.13 | 77.13 (tt, ss_hot) |
| Model against transistors | ≤ 0.015 | 0.0039 | 0.0039 (tt, ff_cold, ff_hot) | 0 | 0 |
| Ones density error at +0.3 FS | ≤ 0.02 | 0.0023 | 0.0023 | 0.0008 | 0.0008 |
| Supply power at 1.8 V (mW) | ≤ 0.8 | 0.512 | | 0.594 | |
| Settling (ns) | ≤ 150 | 56.1 | 85.8 (ss_cold) | 55.7 | 77.9 (ss_hot) |
| Settling over the input common mode (ns) | ≤ 150 | 58.5 | 95.4 (ss_cold) | 60.6 | 91.7 (ss_cold) |
| Settling reduction at tt (%) | ≥ 35 (stretch 45) | 47.8 | | 55.3 | |
| Enhancer static share (%) | ≤ 10 | 6.12 | 6.19 (ss_cold) | 6.23 | 6.31 (ff_cold) |
| Residual enhancer current (nA) | ≤ 200 | 0.050 | 13.2 (ff_hot) | 0.095 | 21.9 (ff_hot) |
| Phase margin int1, differential (deg) | ≥ 60 | 75.0 | 72.9 (ff_cold) | 73.5 | 71.8 (ff_cold) |
| Phase margin int1, common mode (deg) | ≥ 50 | 90.8 | 89.0 (ss_cold) | 89.7 | 86.3 (ss_cold) |
| Phase margin int2, differential (deg) | ≥ 60 | 82.7 | 82.5 (ff_cold) | 77.6 | 77.0 (ff_hot) |
| Phase margin int2, common mode (deg) | ≥ 50 | 87.2 | 86.6 (ss_cold) | 86.6 | 85.9 (ss_cold) |
| Noise at 125 C (uV), estimate | ≤ 25 (budget 20) | 17.2 | | 18.2 | |
| Bias start-up (us) | ≤ 10 | 2.05 | 2.19 (ss_hot) | 2.05 | 2.19 (ss_hot) |
| ota1 DC gain (dB), budget | ≥ 66 | 67.0 | 57.8 (ss_hot) | 70.3 | 59.1 (ss_hot) |
| Reset common mode, int1 / int2 (mV), budget | within ±50 | -0.15 / 1.6 | -11.0 / 21.7 (ss_cold) | -0.98 / 0.21 | -18.0 / 4.8 (ss_cold) |

Cs1 is now 2 pF a side, so the 0.8 V step moves 6.4 pC instead of 4.8 pC, and ota1, sre1 and
cmfb1 were resized for it: the tail, the enhancer's currents and CB by 4/3, the sources to 48
fingers and the sinks to 16 fingers of 3 by 3 um for their flicker noise. Settling at the slow
corners is about 8 ns faster than before, and the power rose by 82 uW. ota2 is now drawn with its
bias devices in the fingers they set, which lowered its margin by 5 degrees and raised its gain
at ss_hot from 37.4 dB to 56.6 dB (drawn leaves below). The SNDR row is met at every tone and
corner. The lowest tone at either level is 2.47 kHz at every corner:

| Tone (kHz, bin) | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 0.97 (31), -3 / 0 dBFS | 83.01 / 83.80 | 82.19 / 83.92 | 83.72 / 84.17 | 83.41 / 83.32 | 83.16 / 84.65 |
| 2.47 (79), -3 / 0 dBFS | 82.01 / 77.13 | 81.66 / 77.13 | 83.00 / 78.41 | 80.98 / 77.75 | 81.86 / 77.50 |
| 3.97 (127), -3 / 0 dBFS | 82.24 / 84.46 | 84.20 / 85.72 | 84.17 / 84.46 | 84.87 / 84.38 | 82.47 / 84.24 |
| 5.47 (175), -3 / 0 dBFS | 84.05 / 84.80 | 82.74 / 84.75 | 84.09 / 84.52 | 82.99 / 84.12 | 82.58 / 83.36 |
| 6.97 (223), -3 / 0 dBFS | 83.42 / 84.58 | 83.27 / 85.36 | 83.67 / 85.24 | 85.34 / 84.70 | 83.90 / 83.91 |

At 2.47 kHz the loop's own third harmonic lands near the top of the band, and at full scale it
sets the figure. The stretch SNDR of 83 dB is missed at every corner, by 0.005 dB at ss_cold and
by 2.0 dB at ff_cold.

Supply power is a row at tt and 1.8 V only. The ota1 gain row is open at ss_hot and ff_hot (four
recorded attempts, see the first integrator's notes). At every corner and from either CMFB rail,
q stays 0 through the first p2 after reset and the first decision equals the sign of v2; p2 is the
first phase after reset and the quantizer's reset falls between the end of p1 and the next p1.
The residual figures are from the merged extraction, whose parallel fingers share one mismatch
draw; the figures of record for mismatch come from Magic's own extraction in the drawn leaves'
configuration (below).

The input-referred noise at 125 C and tt is 18.15 uV (estimate, not a transient noise
simulation), each term referred to the input through the input's three units of Cs1:

| Term | uV |
|---|---|
| kT/C of Cs1's four units, both phases | 12.36 |
| ota1's white floor folded at the p2 crossover (11.2 nV/rtHz, 29.2 MHz) | 8.91 |
| .noise band, 1 Hz to 8 kHz | 9.87 |
| of which input pair / PMOS sources / NMOS sinks | 5.63 / 5.78 / 5.68 |
| of which cascodes / tail and bias / enhancer | 0.37 / 0.06 / 0.006 |
| total | 18.15 |

## Model

The real-number model (model/dsm_model.sv, described in doc/model.md) runs the two integrators and
the quantizer once a clock cycle, driven by the control logic itself. Its parameters come from
block simulations at the corner, on the same extracted leaves: ota1's and ota2's gain over the
output range and their clipping, int1's tail time constant and the slew rate that gives the settle
bench's settling time, int2's loop crossover, each summing node's parasitic capacitance in p2, the
summing nodes' off current, the comparator's offset and hysteresis, and the noise estimate as a
seeded white input term. These are the parameters of the run above:

| Parameter | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| a1 / b1, charge ratios of sc1 (transfer run) | 0.24999 / 0.18756 | 0.24999 / 0.18755 | 0.24999 / 0.18753 | 0.24999 / 0.18757 | 0.24999 / 0.18758 |
| ota1 gain, least within ±0.7 V differential (dB) | 70.5 | 60.5 | 70.9 | 71.5 | 65.5 |
| ota2 gain, least within ±0.62 V differential (dB) | 63.5 | 57.3 | 59.3 | 62.1 | 64.2 |
| int1 / int2 output limit, differential (V) | 1.00 / 1.00 | 0.90 / 0.80 | 1.00 / 1.00 | 1.00 / 1.00 | 1.00 / 1.00 |
| int1 time constant (ns) and slew rate (V/us) | 4.23, 27.5 | 6.73, 23.9 | 6.19, 21.1 | 6.51, 44.5 | 5.86, 42.8 |
| int2 time constant (ns) | 8.32 | 9.89 | 10.72 | 6.96 | 6.53 |
| summing-node parasitic, int1 / int2 (fF) | 1226 / 145 | 1223 / 146 | 1200 / 142 | 1230 / 144 | 1235 / 145 |
| ap1 / ap2 (parasitic over Ci) | 0.147 / 0.343 | 0.130 / 0.304 | 0.128 / 0.295 | 0.166 / 0.391 | 0.167 / 0.394 |
| comparator offset / hysteresis (uV) | 0.07 / 386 | 0.04 / 387 | -0.26 / 388 | 0.11 / 386 | 0.00 / 386 |
| input-referred noise, estimate at the corner's temperature (uV) | 15.5 | 18.2 | 13.7 | 13.6 | 18.1 |
| summing-node off current, one side (pA) | 2.6 | 231 | 2.8 | 2.4 | 231 |

ap1 and ap2 come from a run of the extracted cells at the corner (model/decks/sumcap.sp): each
summing node is driven in antiphase in p2 with the outputs held, and Ci, Cs and Cd, which a run of
the cell alone gives, are taken off. So they hold the OTA's and the enhancer's input capacitance,
the coupling between the two summing nodes and the wiring. ap2 is large because Ci2 is only
0.4 pF. Magic's extraction adds about 4.4% of each MIM unit across its plates, which the ratios
keep, so the absolute capacitors and Ci in particular read that much high.

ota2, now drawn with its bias devices in the fingers they set, keeps 57.3 dB over its range at
ss_hot in the model's gain run, where the earlier drawing kept 37.4 dB and stopped at 0.50 V. The
parasitic of int1 grew with the larger ota1 and sre1 input devices and the 2 pF Cs1.

The off current is the same on both sides of each integrator in these nominal runs, so its
differential part, which is what the model integrates, is zero. The chain bench starts the model
from the differential outputs that the transistors hold just before release and reads DOUT at the
same instants. The two streams hold the same number of ones within one count at every corner,
although many of the 256 bits differ in place, because a near-tie decision splits the sequences
and each then follows its own limit cycle. Both streams are kept in the chain's run folder
(bits.txt).

SNDR against input level and the DC transfer in the model, at tt, are in doc/model_sweep.md
(`make sweep-model`, too long for CI, run by hand on the working tree of commit 92605fa). At its one
tone (1.97 kHz) the peak SNDR is 84.0 dB at -2 dBFS, 81.1 dB at 0 dBFS and 76.2 dB at +1 dBFS, and
the dynamic range is 87.5 dB. The conversion gain is 0.375 of the density range per full scale, and
the DC transfer stays within 0.01 of 0.5 + 0.375 x from -1.35 to +1.35 FS and overloads at
±1.375 FS. The SNDR of this loop at a
given level depends on the tone by a few dB, the ideal parameter set included.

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

## Drawn leaves

Both integrators are drawn as seven leaf cells by three Magic scripts from the kit's device
generators (layout/core.tcl, layout/int2.tcl, layout/sc.tcl), and their own configuration passes
DRC (KLayout and Magic) and LVS in the run above. Each leaf's row is judged on Magic's extraction
as it is, at every corner; the schematic figures come from `signoff sim signoff/core.toml loop1
loop2 residual transfer gain2 --schematic` on the same commit.

| Leaf | Size (um) | Row | Limit | Schematic tt | Extracted tt | Schematic worst | Extracted worst |
|---|---|---|---|---|---|---|---|
| sc1 | 238.3 × 88.2 | a1 | 0.2475 to 0.2525 | 0.2500 | 0.2500 | 0.2500 | 0.2500 |
| sc1 | | b1 | 0.185625 to 0.189375 | 0.18752 | 0.18756 | 0.18750 (ss_cold) | 0.18753 (ss_cold) |
| sc1 | | transfer error at the phase end (ppm) | ≤ 100 | 0 | 0 | 0.36 (ff_hot) | 1.45 (ff_hot) |
| ota1 | 165.6 × 76.4 | pm_int1_dm (deg) | ≥ 60 | 71.5 | 73.5 | 69.1 (ff_cold) | 71.8 (ff_cold) |
| sre1 | 76.9 × 31.1 | sre_residual, 16 samples (nA) | ≤ 200 | 0.057 | 0.044 | 14.7 (ff_hot) | 9.6 (ff_hot) |
| cmfb1 | 34.8 × 46.8 | pm_int1_cm (deg) | ≥ 50 | 89.3 | 89.7 | 86.0 (ss_cold) | 86.3 (ss_cold) |
| sc2 | 85.6 × 59.3 | a2 | 0.495 to 0.505 | 0.5002 | 0.5010 | 0.5003 (ff_hot) | 0.5014 (ff_hot) |
| sc2 | | b2 | 0.2475 to 0.2525 | 0.2500 | 0.2501 | 0.2500 | 0.2501 |
| sc2 | | transfer error at the phase end (ppm) | ≤ 100 | 0.024 | 0.004 | 0.041 (ff_cold) | 25.6 (ff_hot) |
| ota2 | 53.8 × 37.2 | pm_int2_dm (deg) | ≥ 60 | 78.1 | 77.6 | 77.1 (ff_cold) | 77.0 (ff_hot) |
| ota2 | | ota2_gain over ±0.31 V per output (dB) | ≥ 50 | 63.3 | 63.3 | 57.4 (ss_hot) | 56.6 (ss_hot) |
| cmfb2 | 29.3 × 22.3 | pm_int2_cm (deg) | ≥ 50 | 87.6 | 86.6 | 86.5 (ss_cold) | 85.9 (ss_cold) |

In the pm rows the schematic column has every leaf of the loop as a schematic. The ratios are taken
around ideal amplifiers in the transfer bench, from two transfers that differ in one step alone,
so the switches' charge injection drops out. The transfer error at 125 C, extracted, is the
summing nodes' leakage over the 2 us that stand for the settled value. The planted layout fault
(a Ci1 unit's top plate on the output) fails LVS of sc1.

![int1 (sc1, ota1, sre1, cmfb1) above int2 (sc2, ota2, cmfb2), from the built GDS](plots/integrators.png)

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
