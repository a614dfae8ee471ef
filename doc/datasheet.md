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
first integrator settles within 96 ns at every corner (95.4 ns at ss_cold and VCM - 0.1 V, both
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
11.0 mV (int1) and 21.7 mV (int2) of VCM at every corner (reset bench, both integrators
extracted, in the run named under Performance).

## Performance

Figures from `signoff run signoff/dsm.toml` in `bash .ci/run` on a fresh clone of commit a61b5ee
with an empty HOME (28.7 minutes on 8 cores). Both integrators are simulated from the extraction of
their drawn leaves (sc1, ota1, sre1, cmfb1, sc2, ota2, cmfb2, with parallel fingers merged); the
quantizer, the bias block, the switch drivers of the logic and the benches' own loads are
schematics, and every bench instantiates the bias block. The SNDR and model rows come from the
real-number model, whose parameters are block simulations at the same corner in the same run. The
limits are the specification's; rows marked "budget" are the architecture's figures that the
specification's rows rest on, held by rows of the project's own configuration.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| SNDR at -3 dBFS in 8 kHz, lowest of five tones (dB), model | ≥ 80 (stretch 83) | 78.88 | 80.19 | 79.74 | 79.08 | 79.04 |
| Model against transistors, ones density difference | ≤ 0.015 | 0.0039 | 0 | 0 | 0.0039 | 0.0039 |
| Ones density error at +0.3 FS (ideal 0.65) | ≤ 0.02 | 0.0023 | 0.0016 | 0.0016 | 0.0023 | 0.0023 |
| Supply power (mW) | ≤ 0.8 at tt | 0.512 | | | | |
| Settling, first integrator (ns) | ≤ 150 | 56.1 | 77.3 | 85.8 | 43.0 | 38.4 |
| Settling at input common mode VCM - 0.1 V / + 0.1 V (ns) | ≤ 150 | 55.9 / 58.5 | 79.1 / 78.0 | 95.4 / 89.6 | 42.3 / 46.1 | 38.0 / 52.2 |
| Enhancer static share (%) | ≤ 10 | 6.12 | 6.03 | 6.19 | 6.17 | 5.92 |
| Residual enhancer current, worst of 16 samples (nA) | ≤ 200 | 0.050 | 0.67 | 0.40 | 0.036 | 13.2 |
| Phase margin int1, differential / common mode (deg) | ≥ 60 / ≥ 50 | 75.0 / 90.8 | 77.6 / 91.2 | 76.2 / 89.0 | 72.9 / 90.4 | 74.4 / 91.2 |
| Phase margin int2, differential / common mode (deg) | ≥ 60 / ≥ 50 | 82.7 / 87.2 | 83.0 / 87.4 | 82.7 / 86.6 | 82.5 / 87.2 | 83.2 / 87.5 |
| Bias start-up (us), schematic | ≤ 10 | 2.05 | 2.19 | 1.95 | 1.86 | 1.93 |
| ota1 DC gain over ±0.35 V per output (dB), budget | ≥ 66 | 67.0 | 57.8 | 66.8 | 67.4 | 62.2 |
| Output common mode at release, int1 / int2 (mV), budget | within ±50 | -0.15 / 1.6 | -0.41 / 4.2 | -11.0 / 21.7 | 0.00 / 0.41 | 0.25 / 1.0 |
| Non-overlap dead time (ns), budget, schematic | ≥ 2 | 3.79 | 3.82 | 3.46 | 2.78 | 2.99 |
| Bottom-plate lag p1 / p2 (ns), budget, schematic | ≥ 1 | 2.38 / 2.36 | 2.37 / 2.41 | 2.14 / 2.24 | 1.62 / 1.62 | 1.88 / 1.89 |
| Slowest phase edge (ns), budget, schematic | ≤ 1 | 0.61 | 0.84 | 0.82 | 0.53 | 0.55 |
| Comparator decision for 1 mV (ns), budget, schematic | ≤ 20 | 1.70 | 2.20 | 2.25 | 1.31 | 1.34 |

The same rows with the first integrator's core alone drawn (`bash .ci/run` on a fresh clone of
commit a81c6b5, where ota2, cmfb2 and the integrators' capacitors and switches were schematics
with estimated wire loads, and the SNDR was judged at one tone, 2 kHz) and with both integrators
drawn (the run above), at tt and at the worst corner:

| Figure | Limit | Core drawn: tt | Core drawn: worst | Both drawn: tt | Both drawn: worst |
|---|---|---|---|---|---|
| SNDR at -3 dBFS (dB), model | ≥ 80 | 82.10 | 81.63 (ff_cold) | 78.88 | 78.88 (tt) |
| Model against transistors | ≤ 0.015 | 0 | 0.0039 (ss_hot, ff_hot) | 0.0039 | 0.0039 (tt, ff_cold, ff_hot) |
| Ones density error at +0.3 FS | ≤ 0.02 | 0.0023 | 0.0023 | 0.0023 | 0.0023 |
| Supply power at 1.8 V (mW) | ≤ 0.8 | 0.499 | | 0.512 | |
| Settling (ns) | ≤ 150 | 45.6 | 71.5 (ss_cold) | 56.1 | 85.8 (ss_cold) |
| Settling over the input common mode (ns) | ≤ 150 | 47.6 | 79.2 (ss_cold) | 58.5 | 95.4 (ss_cold) |
| Settling reduction at tt (%) | ≥ 35 (stretch 45) | 52.9 | | 47.8 | |
| Enhancer static share (%) | ≤ 10 | 6.12 | 6.19 (ss_cold) | 6.12 | 6.19 (ss_cold) |
| Residual enhancer current (nA) | ≤ 200 | 0.12 | 30.5 (ff_hot) | 0.050 | 13.2 (ff_hot) |
| Phase margin int1, differential (deg) | ≥ 60 | 71.7 | 68.8 (ff_cold) | 75.0 | 72.9 (ff_cold) |
| Phase margin int1, common mode (deg) | ≥ 50 | 90.8 | 88.5 (ss_cold) | 90.8 | 89.0 (ss_cold) |
| Phase margin int2, differential (deg) | ≥ 60 | 77.7 | 76.4 (ff_cold) | 82.7 | 82.5 (ff_cold) |
| Phase margin int2, common mode (deg) | ≥ 50 | 87.8 | 86.1 (ss_cold) | 87.2 | 86.6 (ss_cold) |
| Noise at 125 C (uV), estimate | ≤ 25 | 17.6 | | 17.2 | |
| Bias start-up (us) | ≤ 10 | 2.05 | 2.19 (ss_hot) | 2.05 | 2.19 (ss_hot) |
| ota1 DC gain (dB), budget | ≥ 66 | 67.0 | 57.8 (ss_hot) | 67.0 | 57.8 (ss_hot) |
| Reset common mode, int1 / int2 (mV), budget | within ±50 | -0.15 / -0.15 | -10.7 / -17.3 (ss_cold) | -0.15 / 1.6 | -11.0 / 21.7 (ss_cold) |

Settling is about 10 ns slower with sc1 drawn, because its extraction adds 0.67 pF at each summing
node at tt (the OTA's and the enhancer's inputs included) where the estimate was 0.3 pF, and Magic
puts about 4.4% more capacitance across each MIM unit than its model. The second integrator's
margins rose with ota2 drawn. The SNDR row is open: the five tones were fixed before any result
was read (1, 2.5, 4, 5.5 and 7 kHz), and at 2.47 kHz the ideal loop itself gives only 80.4 dB at
-3 dBFS, while the circuit's model gives 78.9 to 80.2 dB there. The other four tones hold at least
81.9 dB at every corner:

| Tone (kHz, bin) | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 0.97 (31) | 82.83 | 81.95 | 84.21 | 83.52 | 84.55 |
| 2.47 (79) | 78.88 | 80.19 | 79.74 | 79.08 | 79.04 |
| 3.97 (127) | 84.28 | 83.89 | 84.33 | 83.65 | 82.47 |
| 5.47 (175) | 84.31 | 82.90 | 84.29 | 84.02 | 84.29 |
| 6.97 (223) | 85.70 | 83.78 | 84.45 | 85.49 | 84.73 |

Three recorded attempts, in the notes on the tone set, found no mend within the architecture; a
separate input capacitor smaller than the DAC capacitor is the change that would move the loop
away from overload, and it needs its own review. The stretch SNDR of 83 dB is missed at every
corner, as the ideal loop misses it at 2.47 kHz.

Supply power is a row at tt and 1.8 V only. The ota1 gain row is open at ss_hot and ff_hot (four
recorded attempts, see the first integrator's notes). At every corner and from either CMFB rail,
q stays 0 through the first p2 after reset and the first decision equals the sign of v2; p2 is the
first phase after reset and the quantizer's reset falls between the end of p1 and the next p1.
The residual figures are from the merged extraction, whose parallel fingers share one mismatch
draw; the figures of record for mismatch come from Magic's own extraction in the drawn leaves'
configuration (below).

The input-referred noise at 125 C and tt is 17.2 uV (estimate, not a transient noise simulation):
10.7 uV of kT/C on Cs1, the OTA's white noise folded by sampling, and its noise integrated from
1 Hz to 8 kHz, mostly flicker. The noise bench prints each term.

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
| ota1 gain, least within ±0.7 V differential (dB) | 67.2 | 59.1 | 67.0 | 67.5 | 62.9 |
| ota2 gain, least within ±0.62 V differential (dB) | 51.6 | 37.4 | 52.6 | 52.2 | 47.9 |
| int1 / int2 output limit, differential (V) | 1.00 / 0.90 | 0.90 / 0.50 | 1.00 / 0.90 | 1.00 / 1.00 | 1.00 / 0.80 |
| int1 time constant (ns) and slew rate (V/us) | 4.23, 27.1 | 6.73, 24.5 | 6.51, 17.8 | 2.82, 30.6 | 2.93, 40.0 |
| int2 time constant (ns) | 9.18 | 10.82 | 10.55 | 7.54 | 7.72 |
| summing-node parasitic, int1 / int2 (fF) | 665 / 144 | 664 / 145 | 648 / 141 | 668 / 144 | 672 / 144 |
| ap1 / ap2 (parasitic over Ci) | 0.106 / 0.342 | 0.095 / 0.302 | 0.093 / 0.294 | 0.120 / 0.390 | 0.121 / 0.392 |
| comparator offset / hysteresis (uV) | 0.07 / 386 | 0.04 / 387 | -0.26 / 388 | 0.11 / 386 | 0.00 / 386 |
| input-referred noise, estimate at the corner's temperature (uV) | 14.8 | 17.3 | 13.3 | 13.1 | 17.0 |
| summing-node off current, one side (pA) | 2.6 | 223 | 2.8 | 2.4 | 223 |

ap1 and ap2 come from a run of the extracted cells at the corner (model/decks/sumcap.sp): each
summing node is driven in antiphase in p2 with the outputs held, and Ci, Cs and Cd, which a run of
the cell alone gives, are taken off. So they hold the OTA's and the enhancer's input capacitance,
the coupling between the two summing nodes and the wiring. ap2 is large because Ci2 is only
0.4 pF. Magic's extraction adds about 4.4% of each MIM unit across its plates, which the ratios
keep, so the absolute capacitors and Ci in particular read that much high.

The second OTA drawn keeps less gain and range at ss_hot than its schematic did (37.4 dB and
0.50 V against 55.9 dB and 0.80 V in the run with the core alone drawn). Its sources and bias
devices are drawn in fingers narrower than the schematic's single devices, which moves their
current ratios, as it did for the sinks (see the layout notes). The model takes the measured
curve; int2's errors are shaped by the first integrator, and the SNDR at the four tones away from
2.47 kHz stays above 81.9 dB there.

The off current is the same on both sides of each integrator in these nominal runs, so its
differential part, which is what the model integrates, is zero. The chain bench starts the model
from the differential outputs that the transistors hold just before release and reads DOUT at the
same instants. The two streams hold the same number of ones within one count at every corner,
although many of the 256 bits differ in place, because a near-tie decision splits the sequences
and each then follows its own limit cycle. Both streams are kept in the chain's run folder
(bits.txt).

SNDR against input level and the DC transfer in the model, at tt, are in doc/model_sweep.md
(`make sweep-model`, too long for CI, run by hand with both integrators drawn). At its one tone
(1.97 kHz) the peak SNDR is 84.1 dB at -4 dBFS and the dynamic range 89.0 dB, and the SNDR of this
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

## Drawn leaves

Both integrators are drawn as seven leaf cells by three Magic scripts from the kit's device
generators (layout/core.tcl, layout/int2.tcl, layout/sc.tcl), and their own configuration passes
DRC (KLayout and Magic) and LVS in the run above. Each leaf's row is judged on Magic's extraction
as it is, at every corner; the schematic figures come from `signoff sim signoff/core.toml loop1
loop2 residual transfer --schematic` on the same working tree.

| Leaf | Size (um) | Row | Limit | Schematic tt | Extracted tt | Schematic worst | Extracted worst |
|---|---|---|---|---|---|---|---|
| sc1 | 198.6 × 69.5 | a1 | 0.2475 to 0.2525 | 0.2500 | 0.2501 | 0.2500 | 0.2501 |
| sc1 | | transfer error at the phase end (ppm) | ≤ 100 | 0 | 0 | 0 | 0.50 (ff_hot) |
| ota1 | 102.4 × 61.4 | pm_int1_dm (deg) | ≥ 60 | 73.4 | 75.0 | 70.5 (ff_cold) | 72.9 (ff_cold) |
| sre1 | 74.5 × 29.9 | sre_residual, 16 samples (nA) | ≤ 200 | 0.051 | 0.043 | 11.1 (ff_hot) | 6.8 (ff_hot) |
| cmfb1 | 31.9 × 35.2 | pm_int1_cm (deg) | ≥ 50 | 90.8 | 90.8 | 89.0 (ss_cold) | 89.0 (ss_cold) |
| sc2 | 85.6 × 59.3 | a2 | 0.495 to 0.505 | 0.5002 | 0.5010 | 0.5003 (ff_hot) | 0.5014 (ff_hot) |
| sc2 | | b2 | 0.2475 to 0.2525 | 0.2500 | 0.2501 | 0.2500 | 0.2501 |
| sc2 | | transfer error at the phase end (ppm) | ≤ 100 | 0.043 | 0.005 | 0.043 (tt) | 25.9 (ff_hot) |
| ota2 | 54.6 × 36.9 | pm_int2_dm (deg) | ≥ 60 | 78.2 | 82.7 | 76.7 (ff_cold) | 82.5 (ff_cold) |
| cmfb2 | 29.3 × 22.3 | pm_int2_cm (deg) | ≥ 50 | 87.5 | 87.2 | 85.7 (ss_cold) | 86.6 (ss_cold) |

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
