# First integrator: attempts

## Settling reduction

The specification asks for at least 35% settling time reduction at tt against the same integrator with the enhancer removed (45% stretch). Each attempt below is a run of the reduction testbench at tt.

| Attempt | Design | With (ns) | Without (ns) | Reduction |
|---|---|---|---|---|
| 1 | k = 30, CB = 0.5 pF, Ith = 3/4 Itail = 3.75 uA, no output compensation on ota1 | 33.9 | 66.9 | 49.4% |
| 2 | as 1, with 0.5 pF on each ota1 output for hold-phase margin | 40.9 | 81.4 | 49.8% |
| 3 | as 2, with wider PMOS sources and cascodes in ota1 for output swing at ss_hot | 40.3 | 81.7 | 50.7% |

The row was met on the first attempt, so no attempt was made for the row itself. The sweep of k and CB (doc/sweep_sre.md) was run after attempt 2 and again after attempt 3, and confirms k = 30 and CB = 0.5 pF as the point that holds up at ss_cold as well as tt. Larger k or CB gives more at tt (59% at k = 40, CB = 0.5 pF) but overshoots at ss_cold, where the same point falls to 35%.

Note that the first attempt's reduction testbench shared its source resistors between the two integrators, which coupled them and read 18.7%. The testbench now gives each integrator its own source resistors.

## Noise

The noise row asks for at most 25 uV of input-referred noise from 1 Hz to 8 kHz at tt and 125 C. Each attempt below is one change to ota1 followed by a run of `signoff sim signoff/dsm.toml noise settle reduction loop1 --corner tt --samples 0 -j 2 --out build/noise`. All figures are schematic figures with the ideal 10 uA bias stand-ins, and the noise itself is the testbench's estimate (kT/C, folded white noise and the .noise spectrum), not a transient noise simulation.

| Attempt | Change to ota1 | vn_uv | kT/C (uV) | folded (uV) | band (uV) | white floor (nV/rtHz) | settle_ns | reduction_pct | pm_dm_deg | pm_cm_deg |
|---|---|---|---|---|---|---|---|---|---|---|
| start | as committed | 31.6 | 10.7 | 12.1 | 27.1 | 16.2 | 40.3 | 50.7 | 70.6 | 91.2 |
| 1 | sinks l = 2 um (w = 16 um), with the ib diode and its 5 uA copies at l = 2 um; tail fed from its own 5 uA diode (xmb7, xmb8) and cut to 16 copies; PMOS sources w = 136 um, l = 1.5 um; cascode bias diode xmb6 w = 1 um | 18.2 | 10.7 | 10.1 | 10.6 | 14.3 | 39.5 | 55.2 | 65.9 | 91.6 |
| 2 | as 1, sinks w = 24 um (ib diode w = 6 um) | 18.4 | 10.7 | 10.5 | 10.6 | 15.3 | 40.7 | 55.7 | 66.0 | 91.1 |
| 3 | as 2, PMOS sources back to l = 1 um (w = 95.2 um, 34 fingers) with their diodes at the same finger | 18.7 | 10.7 | 10.5 | 11.1 | 15.2 | 41.7 | 55.0 | 69.2 | 91.1 |
| 4 | as 3, tail back to 18 copies of its diode and PMOS sources to 38 fingers (w = 106.4 um) | 18.4 | 10.7 | 10.5 | 10.7 | 14.3 | 38.8 | 54.3 | 68.0 | 91.4 |

The starting noise figures come from the noise testbench at tt, and its other figures from the results that were in place before this work. A per-device .noise breakdown of the start, integrated from 10 Hz to 10 kHz, gave 17.4 uV for each NMOS sink, 4.4 uV for each PMOS source and 2.6 uV for each input device. The sinks ran 40 uA at a low overdrive with l = 0.5 um, so their gm was high and their area small. After attempt 4 each sink gives 5.4 uV, each PMOS source 3.2 uV and each input device 2.6 uV (hand .noise runs on a copy of the testbench).

The row was met in attempt 1. The later attempts came from the corner runs of settle and loop1 and from an operating-point check:

- After attempt 1 the loop testbench gave no value at ss_cold. Its reset configuration found a dead operating point with ib at -0.71 V, the state described in "First integrator: failures met and fixed" (dead operating point in the loop testbench). The longer ib diode sat at 0.80 V at ss_cold, well above the testbench's nodeset of 0.7 V. Wider sinks (attempt 2) bring ib to 0.76 V at ss_cold, and the operating point is found again.
- After attempt 2 every row held, but the differential margin at ss_cold was 60.7 degrees, against 64.3 before. The l = 1.5 um PMOS sources load the folding node. With l = 1 um (attempt 3) the margin at ss_cold is back to 64.4 degrees, at the cost of 0.5 uV of noise.
- Attempt 3 left the tail at 72 uA and the input pair at gm = 0.85 mS at tt and 27 C, below the budget's 0.9 mS. Attempt 4 gives the tail its 18 copies again (82 uA, gm = 0.95 mS) and adds four fingers to the PMOS sources so that the sinks still carry their 40 uA. The differential margin at ss_cold drops from 64.4 to 62.8 degrees with the higher gm.

## ota1 gain over the output range

The architecture budgets at least 66 dB of DC gain for each output anywhere from VCM - 0.35 V to VCM + 0.35 V at 1.7 V. The gain bench (ota1 with sre1 on its outputs, the bias block, the loop closed at DC only) gives the lowest gain over 15 output levels; the project row ota1_gain holds it at every corner. Each attempt below is a change to a copy of ota1, run through the gain bench at ss_hot and tt, and through loop1 at ss, 1.7 V, -40 C with passives low (the crossing that sets the load capacitors) and at ff_cold. All figures are schematic figures with the bias block, with the 0.8 pF load capacitors in place.

| Attempt | Change to ota1 | gain ss_hot (dB) | gain tt (dB) | pm_dm crossing (deg) | pm_dm ff_cold (deg) |
|---|---|---|---|---|---|
| start | as committed | 58.1 | 67.0 | 64.6 | 68.9 |
| 1 | NMOS cascode bias diode xmb3 w = 1 um (lower bnc, more drain voltage for the cascodes) | 51.8 | | | |
| 2 | xmb3 w = 0.55 um | 57.9 | 65.4 | | |
| 3 | PMOS cascodes xm5p/xm5n w = 72 um (18 fingers) | 59.5 | 69.4 | 61.7 | 66.6 |
| 4 | PMOS cascodes w = 96 um (24 fingers) | 59.6 | 70.4 | 59.0 | 64.2 |

At ss_hot with the outputs at VCM -0.36 V and +0.36 V the NMOS side has margin (the sink sits 0.16 V above its saturation voltage), while both PMOS devices of the high output sit only 50 mV above theirs. Attempts 1 and 2 only take the sinks out of saturation. Wider PMOS cascodes lower their saturation voltage and buy 1.5 dB, but the extra folding-node capacitance costs 3 to 5.6 degrees at the crossing, where attempt 4 misses 60 degrees. The 0.45 V that 1.7 V leaves above VCM + 0.35 V holds two devices at about 0.17 V of saturation voltage each at 125 C, so the budget is out of reach without a different output stage. ota1 stays as committed. The best figure is 58.1 dB at ss_hot (schematic), and the row stays open with it; the real-number model takes the measured gain curve. A wider source (w = 140 um) was also run and is not an attempt at the gain: it breaks the 1:19 mirror of the PMOS bias and moves the folding currents.
