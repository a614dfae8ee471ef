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
first integrator settles within 81 ns at every corner (80.4 ns at ss_cold and VCM - 0.1 V, both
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
19.9 mV (int1) and 4.8 mV (int2) of VCM at every corner (reset bench, both integrators
extracted, in the run named under Performance). PD high resets the modulator as RST_N low does,
and an LP change passes through the same reset (Modes).

## Modes

The converting modes share one circuit. LP high halves every current the bias block gives (ota1,
the enhancer and ota2) and leaves VCMI and the reference as they are, and the clock sets the rate.
PD high turns the bias block off, clamps every current line and bias node to its off rail, opens
the VCMI divider and cuts the start-up leg, and the logic holds reset with the phase generator
stopped in p1 and DOUT cleared. After PD falls, and after every change of LP, the logic keeps reset
for twelve clock cycles (2.9 us at 4.096 MHz) while the bias restarts, then releases as after
RST_N. PD and LP are levels in the VDD domain and may change at any time.

| Mode | PD | LP | CLK | Band | OSR |
|---|---|---|---|---|---|
| normal | 0 | 0 | 2.048 MHz | 8 kHz | 128 |
| low power | 0 | 1 | 1.024 MHz | 4 kHz | 128 |
| high resolution | 0 | 0 | 4.096 MHz | 8 kHz | 256 |
| power-down | 1 | either | running or stopped | | |

Figures from the modes' configuration (`signoff run signoff/modes.toml`) in the CI run named under
Performance, with the same netlists (both integrators' leaves extracted and merged, quantizer, bias
block and logic schematic). Each mode's rows run at tt and at the corners that bind them, and the
SNDR and power-down rows at every corner. The settling rows take the first integrator alone, with
the settle bench's own phases at the mode's clock.

| Figure | Limit | Low power: tt | worst | High resolution: tt | worst |
|---|---|---|---|---|---|
| Supply power at 1.8 V (mW), short whole-circuit run | LP ≤ 55% of normal; HR ≤ 0.8 | 0.359 (53.7%) | | 0.678 | |
| SNDR at -3 dBFS, lowest of five tones (dB), model | LP ≥ 80; HR ≥ 86 | 82.31 | 81.83 (ff_hot) | 91.58 | 90.27 (ss_hot) |
| SNDR at 0 dBFS, lowest of five tones (dB), model | LP ≥ 74; HR ≥ 84 | 77.04 | 76.54 (ff_hot) | 89.37 | 89.37 (tt) |
| Settling of the 0.8 V step (ns) | LP ≤ 300; HR ≤ 100, 16 samples, VCM ± 0.1 V | 82.1 | 123.7 (ss_cold) | | 98.6 (ss_cold, VCM - 0.1 V, sample 13) |
| Phase margin int1, differential / common mode (deg) | ≥ 60 / ≥ 50 | 74.1 / 89.5 | 72.7 (ff_cold) / 87.1 (ss_cold) | as normal | |
| Phase margin int2, differential / common mode (deg) | ≥ 60 / ≥ 50 | 78.3 / 86.9 | 78.3 (tt) / 86.4 (ss_cold) | as normal | |
| Enhancer static share (%) | ≤ 10 | 4.75 | 4.78 (ff_cold) | as normal | |
| Residual enhancer current, 16 samples (nA) | ≤ 200 | 0.054 | 11.4 (ff_hot) | | |
| Noise at 125 C in the mode's band (uV), estimate | LP ≤ 25 | 18.2 | | 12.4 (model bench) | |
| Dead time / lags p1, p2 / slowest edge (ns) | ≥ 2 / ≥ 1 / ≤ 1 | as normal | | 3.80 / 1.91, 1.94 / 0.59 | 2.95 (ff_cold) / 1.37, 1.47 (ff_cold) / 0.81 (ss_cold) |
| Comparator decision for 1 mV (ns) | ≤ 20 | as normal | | 1.70 | 2.21 (ss_cold) |

The power of each mode comes from a 42-cycle run of the whole modulator at +0.3 FS, averaged over
cycles 16 to 40, in which the normal mode took 0.669 mW. In high resolution the worst of the 64
settling runs at ss_cold is 98.6 ns, and 85.9 ns at ss_hot. The high-resolution noise is the
model bench's estimate for OSR 256 (kT/C and folding halve, the flicker band stays), not a row.

Power-down current, summed over the mean currents of VDD, VCM, VREFP and VREFN, the larger of the
clock running and stopped (powerdown bench, limit 20 uA at every corner and 1 uA at tt):

| | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Power-down current (uA) | 0.325 | 0.353 | 0.283 | 0.354 | 1.37 |

With the clock running nearly all of it is VDD current of the logic's input gates, and with the
clock stopped 4 nA remain at tt. From PD falling to the first decision, with PD asserted about five
cycles into a conversion and held for 1 us, the wake-up takes 6.09 us at 2.048 MHz and 3.04 us at
4.096 MHz at tt, and 6.09 us and 3.04 us at ss_hot (limit 10 us). The first decision equals the
sign of v2 and both output common modes are within 34 mV of VCM there, and at tt with PD asserted
and released in either phase at 4.096 MHz.

The SNDR against level in each mode (model, tt parameters, `make sweep-model`, doc/model_sweep.md):

![SNDR against input level in each mode, model](plots/sndr_level_modes.png)

## Performance

Figures from `signoff run signoff/dsm.toml` in `bash .ci/run` on a fresh clone of commit b61bbc4
with an empty HOME (47.4 minutes on 8 cores, see the CI time notes). Both integrators are simulated
from the extraction of their drawn leaves (sc1, ota1, sre1, cmfb1, sc2, ota2, cmfb2, with parallel
fingers merged); the quantizer, the bias block, the switch drivers of the logic and the benches'
own loads are schematics, and every bench instantiates the bias block. The SNDR and model rows come
from the real-number model, whose parameters are block simulations at the same corner in the same
run. The limits are the specification's; rows marked "budget" are the architecture's figures that
the specification's rows rest on, held by rows of the project's own configuration. All rows here
are in the normal mode (PD and LP low, 2.048 MHz); the other modes follow under Modes.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| SNDR at -3 dBFS in 8 kHz, lowest of five tones (dB), model | ≥ 80 (stretch 83) | 83.21 | 82.11 | 83.08 | 82.60 | 82.25 |
| SNDR at 0 dBFS in 8 kHz, lowest of five tones (dB), model, budget | ≥ 74 | 78.54 | 78.46 | 78.05 | 77.81 | 77.11 |
| Model against transistors, ones density difference | ≤ 0.015 | 0 | 0 | 0 | 0 | 0.0039 |
| Ones density error at +0.3 FS (ideal 0.6125) | ≤ 0.02 | 0.0008 | 0.0008 | 0.0008 | 0.0008 | 0.0031 |
| Supply power (mW) | ≤ 0.8 at tt | 0.669 | | | | |
| Settling, first integrator, 0.8 V step (ns) | ≤ 150 | 62.3 | 70.4 | 70.8 | 58.8 | 55.7 |
| Settling at input common mode VCM - 0.1 V / + 0.1 V (ns) | ≤ 150 | 62.5 / 53.1 | 71.3 / 72.0 | 80.4 / 79.7 | 59.5 / 58.3 | 54.1 / 59.3 |
| Enhancer static share (%) | ≤ 10 | 4.63 | 4.57 | 4.47 | 4.67 | 4.68 |
| Residual enhancer current, worst of 16 samples (nA) | ≤ 200 | 0.043 | 0.49 | 0.085 | 0.030 | 6.2 |
| Phase margin int1, differential / common mode (deg) | ≥ 60 / ≥ 50 | 73.2 / 89.8 | 75.4 / 88.9 | 73.8 / 86.0 | 71.5 / 90.0 | 72.8 / 90.4 |
| Phase margin int2, differential / common mode (deg) | ≥ 60 / ≥ 50 | 77.6 / 86.6 | 77.7 / 86.3 | 79.7 / 85.9 | 78.1 / 86.7 | 77.0 / 86.7 |
| Bias start-up (us), schematic | ≤ 10 | 1.34 | 1.80 | 2.24 | 1.41 | 1.82 |
| ota1 DC gain over ±0.35 V per output (dB), budget | ≥ 66 | 69.9 | 53.9 | 70.5 | 71.6 | 60.6 |
| Output common mode at release, int1 / int2 (mV), budget | within ±50 | -1.10 / 0.21 | -2.43 / 0.43 | -19.9 / 4.8 | -0.26 / 0.08 | -0.36 / 0.12 |
| Non-overlap dead time (ns), budget, schematic | ≥ 2 | 3.80 | 5.35 | 5.75 | 2.95 | 3.16 |
| Bottom-plate lag p1 / p2 (ns), budget, schematic | ≥ 1 | 1.90 / 1.94 | 2.71 / 2.71 | 2.71 / 2.69 | 1.38 / 1.47 | 1.62 / 1.63 |
| Slowest phase edge (ns), budget, schematic | ≤ 1 | 0.60 | 0.85 | 0.81 | 0.53 | 0.52 |
| Comparator decision for 1 mV (ns), budget, schematic | ≤ 20 | 1.70 | 2.20 | 2.25 | 1.31 | 1.34 |

The same rows before the modes (`bash .ci/run` on a fresh clone of commit 92605fa, input at three
quarters of the DAC, both integrators drawn) and with them (the run above), at tt and at the worst
corner:

| Figure | Limit | Before the modes: tt | worst | With the modes: tt | worst |
|---|---|---|---|---|---|
| SNDR at -3 dBFS (dB), model | ≥ 80 | 82.01 | 80.98 (ff_cold) | 83.21 | 82.11 (ss_hot) |
| SNDR at 0 dBFS (dB), model | ≥ 74 | 77.13 | 77.13 (tt, ss_hot) | 78.54 | 77.11 (ff_hot) |
| Model against transistors | ≤ 0.015 | 0 | 0 | 0 | 0.0039 (ff_hot) |
| Ones density error at +0.3 FS | ≤ 0.02 | 0.0008 | 0.0008 | 0.0008 | 0.0031 (ff_hot) |
| Supply power at 1.8 V (mW) | ≤ 0.8 | 0.594 | | 0.669 | |
| Settling (ns) | ≤ 150 | 55.7 | 77.9 (ss_hot) | 62.3 | 70.8 (ss_cold) |
| Settling over the input common mode (ns) | ≤ 150 | 60.6 | 91.7 (ss_cold) | 62.5 | 80.4 (ss_cold) |
| Settling reduction at tt (%) | ≥ 35 (stretch 45) | 55.3 | | 41.6 | |
| Enhancer static share (%) | ≤ 10 | 6.23 | 6.31 (ff_cold) | 4.63 | 4.68 (ff_hot) |
| Residual enhancer current (nA) | ≤ 200 | 0.095 | 21.9 (ff_hot) | 0.043 | 6.2 (ff_hot) |
| Phase margin int1, differential (deg) | ≥ 60 | 73.5 | 71.8 (ff_cold) | 73.2 | 71.5 (ff_cold) |
| Phase margin int1, common mode (deg) | ≥ 50 | 89.7 | 86.3 (ss_cold) | 89.8 | 86.0 (ss_cold) |
| Phase margin int2, differential (deg) | ≥ 60 | 77.6 | 77.0 (ff_hot) | 77.6 | 77.0 (ff_hot) |
| Phase margin int2, common mode (deg) | ≥ 50 | 86.6 | 85.9 (ss_cold) | 86.6 | 85.9 (ss_cold) |
| Noise at 125 C (uV), estimate | ≤ 25 (budget 20) | 18.2 | | 18.1 | |
| Bias start-up (us) | ≤ 10 | 2.05 | 2.19 (ss_hot) | 1.34 | 2.24 (ss_cold) |
| ota1 DC gain (dB), budget | ≥ 66 | 70.3 | 59.1 (ss_hot) | 69.9 | 53.9 (ss_hot) |
| Reset common mode, int1 / int2 (mV), budget | within ±50 | -0.98 / 0.21 | -18.0 / 4.8 (ss_cold) | -1.10 / 0.21 | -19.9 / 4.8 (ss_cold) |

The high-resolution mode needs the first integrator's worst mismatch sample to settle within
100 ns at 4.096 MHz, so the bias block now gives ota1 11.9 uA and the enhancer 8.75 uA, where both
had 10 uA (the first integrator's notes have the attempts). Settling at the slow corners is about
7 ns faster and at tt 6.6 ns slower, where a slow common-mode part now ends just above the band,
and the power rose by 75 uW. The price is ota1's gain at ss_hot, 5.2 dB lower,
and the settling reduction, which falls below its 45% stretch. The merged extraction now gives each
merged device the mismatch of all its fingers (mult = N beside m = N), where it had given one
finger's, which is why the residual of the worst sample fell. The SNDR row is met at every tone and
corner, and the lowest full-scale tone is 2.47 kHz at every corner:

| Tone (kHz, bin) | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 0.97 (31), -3 / 0 dBFS | 83.21 / 81.86 | 82.11 / 84.57 | 83.67 / 83.58 | 82.60 / 83.78 | 82.86 / 83.51 |
| 2.47 (79), -3 / 0 dBFS | 83.32 / 78.54 | 82.50 / 78.46 | 83.08 / 78.05 | 83.35 / 77.81 | 82.25 / 77.11 |
| 3.97 (127), -3 / 0 dBFS | 83.66 / 83.30 | 82.58 / 84.89 | 83.87 / 84.55 | 84.63 / 84.97 | 83.16 / 85.15 |
| 5.47 (175), -3 / 0 dBFS | 83.81 / 85.38 | 83.16 / 84.33 | 83.74 / 84.34 | 83.99 / 86.41 | 83.42 / 84.58 |
| 6.97 (223), -3 / 0 dBFS | 84.03 / 85.30 | 83.61 / 85.12 | 84.60 / 86.14 | 84.48 / 85.22 | 84.33 / 85.07 |

At 2.47 kHz the loop's own third harmonic lands near the top of the band, and at full scale it
sets the figure. The stretch SNDR of 83 dB is met at tt and ss_cold and missed at ss_hot, ff_cold
and ff_hot, by 0.9 dB at most.

Supply power is a row at tt and 1.8 V only. The ota1 gain row is open at ss_hot and ff_hot (four
recorded attempts, see the first integrator's notes). At every corner and from either CMFB rail,
q stays 0 through the first p2 after reset and the first decision equals the sign of v2; p2 is the
first phase after reset and the quantizer's reset falls between the end of p1 and the next p1.
The residual figures are from the merged extraction; the figures of record for mismatch come from
Magic's own extraction in the drawn leaves' configuration (below).

The input-referred noise at 125 C and tt is 18.07 uV (estimate, not a transient noise
simulation), each term referred to the input through the input's three units of Cs1:

| Term | uV |
|---|---|
| kT/C of Cs1's four units, both phases | 12.36 |
| ota1's white floor folded at the p2 crossover (10.3 nV/rtHz, 34.4 MHz) | 8.91 |
| .noise band, 1 Hz to 8 kHz | 9.72 |
| of which input pair / PMOS sources / NMOS sinks | 5.70 / 5.61 / 5.52 |
| of which cascodes / tail and bias / enhancer | 0.35 / 0.05 / 0.005 |
| total | 18.07 |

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
counted as a failure. It also asserts and releases PD in p1, in p2 and in each dead time, changes
LP both ways, checks the twelve-cycle wake-up count and that nothing toggles while PD is high, at
1.024, 2.048 and 4.096 MHz. It reported 0 failures in the run above (123 power-down and 54 low-power checks among them). The logic
also goes through the stock OpenROAD flow on sky130hd (flow/, described in doc/flow.md), closed at
4.096 MHz and timed at a slow (ss, 100 C, 1.6 V) and a fast (ff, -40 C, 1.95 V) Liberty corner with
a 5% derate:

| Figure | Limit | slow | fast |
|---|---|---|---|
| Route violations | 0 | 0 | |
| Setup slack (ns) | ≥ 0 | 19.51 | 19.74 |
| Hold slack (ns) | ≥ 0 | 0.71 | 0.14 |

The planted fault of the modes (the wake-up count left at six cycles) gives 18 failures of the
logic testbench, and the flip-flop clocked on the wrong edge 99, both in the run above.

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

The plots of the run above are made by `make plots` (doc/plots.py); the three sweep plots by
`make sweep-model` (doc/plots_sweep.py).

![Spectrum of a -3 dBFS sine in the model at tt](plots/spectrum.png)

![SNDR against input level in the model at tt](plots/sndr_level.png)

![DC transfer of the model at tt](plots/dc_transfer.png)

![Model against transistors at +0.3 FS, tt](plots/model_match.png)

![First integrator step with and without the enhancer](plots/settling.png)

![First integrator loop gain in p1, p2 and reset](plots/loop1.png)

![Integrator states and DOUT of the whole modulator](plots/chain.png)

![Input-referred noise of ota1 with sre1](plots/noise.png)
