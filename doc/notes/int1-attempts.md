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

## High-resolution settling

The high-resolution row (hr_settling) asks the 0.8 V step to settle to 100 ppm within 100 ns at 4.096 MHz, at ss_cold and ss_hot, with the input common mode at VCM - 0.1 V and VCM + 0.1 V, in each of 16 fixed-seed mismatch samples (`signoff sim signoff/dsm.toml settle_hr --corner ss_cold -j 2`). With the merged extraction that sizes each merged device's mismatch for all its fingers, the committed core gives 108.3 ns at worst at ss_cold (VCM + 0.1 V, sample 2), with 13 of 32 runs outside. The nominal runs there are 89.3 ns (VCM - 0.1 V) and 93.2 ns (VCM + 0.1 V).

### What sets the tail

We reran the worst samples with the internal nodes saved (a copy of each run folder's deck). Two mechanisms show, one for each side of the input common-mode range.

At VCM + 0.1 V the OTA inputs sit at VCMI - 0.1 V = 0.67 V, and at ss_cold ota1's tail node idles at only 0.10 V. The enhancer's NMOS pair has no headroom there either (its source sits at 0.04 V, its tail in the linear region). When the kick arrives, the NMOS pair's source is held at ground, so the charge that CB should pass through both pairs in series comes from ground through the NMOS tail instead. Only the PMOS pair fires, and only the NMOS output mirrors conduct: in sample 2 the outn mirror sinks 1.1 mA while the outp mirror sources 8 uA to 165 uA. Most of the burst is then common mode. The output common mode falls from 0.94 V to 0.49 V, Ci carries the dip to the OTA inputs (0.66 V to 0.31 V), and ota1's tail node sits between 5 and 60 mV from 10 to 50 ns. The tail current collapses, the supply current of ota1 falls from 163 uA to 125 uA, and the differential slewing stalls. The common mode comes back with the CMFB loop's time constant of about 20 ns, and the differential output follows it. This is the tail that the review read as the CMFB node's recovery (DR19). Mismatch sets how one-sided the burst is, and how far the common mode starts from VCM (0.94 V in sample 2, 0.86 V nominal).

At VCM - 0.1 V the tail has room (0.28 V), and the burst is balanced. The enhancer's burst is over within 20 ns, while the input difference is still 350 mV, because its tails (Itail - Ith, 30 times) give only a few tens of microamps after CB is spent. ota1 then slews alone to about 50 ns, one folding node pinned near 1.0 V. The worst sample (13) has a larger offset in the slewing current and ends about 8 ns behind the nominal run. This side is set by ota1's own slew current at ss_cold, and the enhancer's current makes no difference to it.

At tt the nominal enhanced run has a second slow part of the same origin. The common mode dips by 0.2 V and returns with a time constant of about 25 ns. The differential error it leaves sits at 60 to 85 uV, just at the 80 uV band, from 55 to 100 ns. With more current in ota1 (xmo1 w = 38 um) the fast part ends earlier (the error first reaches the band at 51 ns instead of 58 ns), but the slow part rises above the band again and its last exit is at 62.6 ns. So the 55.7 ns to 62.4 ns step at tt is a threshold effect of this slow part, and not a slower amplifier.

### Attempts

Each change below was run on the worst samples first (copies of their decks, figures marked "deck"), and the promising ones through `settle_hr` at both corners. ota1, sre1 and cmfb1 are their merged extractions throughout, and the bias block is its schematic.

| Attempt | Change | Worst ss_cold (ns) | Worst ss_hot (ns) | Other rows | Kept |
|---|---|---|---|---|---|
| start | as committed | 108.3 (VCM + 0.1 V, sample 2), 13 of 32 outside | | reduction 55.3% extracted | |
| 1 | cmfb1 Cc = Cs 300 fF, then 400 fF (extracted caps scaled in the deck) | deck: 110.3 and 111.9 on sample 2, 111.6 on sample 13 at 400 fF | | deck at tt: 61.0 and 67.9 ns | no |
| 2 | enhancer current only, xmo2 w = 24 um and 28 um | deck: 105.2 and 106.9 on sample 2, 106.5 on sample 13 | | | no |
| 3 | xmo1 w = 38 um, xmo2 w = 32 um | 99.4 (VCM + 0.1 V, sample 2) | 85.9 | gain at ss_hot about 53.9 dB | no |
| 4 | xmo1 w = 40 um, xmo2 w = 28 um | 96.1 (VCM - 0.1 V, sample 13) | 83.5 | reduction 39.3%, gain 52.2 dB at ss_hot | no |
| 5 | xmo1 w = 36 um, xmo2 w = 24 um | 101.2 (sample 13), 1 outside | | | no |
| 6 | xmo1 w = 38 um, xmo2 w = 24 um | 98.6 (sample 13) | | | no |
| 7 | xmo1 w = 38 um, xmo2 w = 28 um, junctions scaled with w | 98.6 (VCM - 0.1 V, sample 13) | 95.6 (VCM + 0.1 V, sample 13) | see below | yes |

A faster common-mode loop from larger Cc and Cs did not help, because the extra load on the outputs slows the differential step as much as the loop gains, and the dip is set by the one-sided burst, not by the loop. Less enhancer current alone shrinks the dip at VCM + 0.1 V a little but leaves the VCM - 0.1 V side, which is ota1's slewing. More ota1 current fixes both sides, and trimming the enhancer back (xmo2 at 28 um) removes most of the one-sided burst at VCM + 0.1 V, where attempt 3 had left sample 2 at 99.4 ns. Attempt 6 gives the same worst figure with a weaker enhancer, so 28 um keeps more of the reduction. Attempt 4 has 2.5 ns more margin but costs another 1.7 dB of gain at ss_hot.

Note that attempt 7 with the junction areas of xmo1 and xmo2 still at the 32 um values gives 98.6 ns at ss_cold and 85.9 ns at ss_hot, and with them scaled to the new widths 98.6 and 95.6 ns. The whole ss_hot spread moves by 10 to 14 ns from a few femtofarads on the bias lines. We have not found why, so the ss_hot figure should be read as having less margin than its 4.4 ns.

### Kept design and its rows

The kept design changes only the bias block's first two outputs: ota1 gets 11.9 uA (xmo1 w = 38 um) and sre1 8.75 uA (xmo2 w = 28 um) at tt, where both were 10 uA. ota1 draws 264.9 uA at tt and sre1 12.3 uA (4.6%). The low-power mode halves both, because LP moves the gates of every output to the same diode at half the current density (xmq). Figures from `signoff sim signoff/dsm.toml BENCH`, drawn leaves extracted, bias block schematic:

| Row | Corner | Figure | Limit |
|---|---|---|---|
| hr_settling | ss_cold | 98.6 ns (VCM - 0.1 V, sample 13) | 100 ns |
| hr_settling | ss_hot | 95.6 ns (VCM + 0.1 V, sample 13) | 100 ns |
| settling | tt, ss_cold, ss_hot, ff_cold, ff_hot | 62.3, 70.8, 70.4, 58.8, 55.7 ns | 150 ns |
| settling_input_cm | every corner, VCM +- 0.1 V | 80.4 ns at worst (ss_cold, VCM - 0.1 V) | 150 ns |
| settling_reduction | tt | 41.6% (61.9 ns with the enhancer, 105.9 ns without) | 35%, stretch 45% |
| sre_static | every corner | 4.68% at worst (ff_hot) | 10% |
| sre_residual | every corner, 16 samples | 6.2 nA at worst (ff_hot) | 200 nA |
| pm_int1_dm | every corner | 71.5 degrees at worst (ff_cold) | 60 degrees |
| pm_int1_cm | every corner | 86.0 degrees at worst (ss_cold) | 50 degrees |
| noise_budget | tt, 125 C | 18.07 uV (estimate) | 20 uV |
| ota1_gain | ss_hot | 53.9 dB | 66 dB (listed miss) |
| lp_settling | tt, ss_cold | 81.4 ns, 126.8 ns | 300 ns |
| lp_sre_static | tt, ss_cold | 4.74%, 4.65% | 10% |
| lp_pm_int1_dm, lp_pm_int1_cm | tt, ss_cold, ff_cold | 72.6 and 87.1 degrees at worst | 60 and 50 degrees |
| lp_sre_residual | tt, ff_hot, 16 samples | 11.3 nA at worst (ff_hot) | 200 nA |

The cost is ota1's gain at ss_hot, which falls from 59.1 dB to 53.9 dB (the row is a listed miss against 66 dB, and the crossings give 68.6 dB at sf_cold, 67.4 dB at ff hot with passives high and 52.9 dB at ff, 1.7 V, 125 C), and the reduction, which falls from 55.3% to 41.6%, below the 45% stretch. The gain falls because the PMOS stack of the high output runs at a higher overdrive, with the headroom already short at ss_hot. Supply power rises by about 40 uA at 1.8 V, 0.07 mW, to about 0.67 mW at tt, estimated from the OTA currents; the chain in the CI run of b61bbc4 then gave 0.669 mW. A mend in the cells would attack the causes directly: headroom for the enhancer's NMOS pair and ota1's tail at VCM + 0.1 V, so that the burst stays differential, and more slewing current from the enhancer once CB is spent. It was not tried here.
