# First integrator

The first integrator is a fully differential switched-capacitor integrator with bottom-plate sampling. Its amplifier is ota1, a folded cascode with an NMOS LVT input pair, and in parallel with it sits sre1, a Nagaraj slew-rate enhancer with a boosting capacitor CB between the sources of its complementary input pairs (the enhancer paper, Section 3.4). cmfb1 is a switched-capacitor common-mode feedback whose sense capacitors Cc are fixed and whose refresh capacitors Cs are charged between VCM and the reference in p1. All capacitors are kit MIM capacitors. Cs1, Ci1, the sixteen transmission gates and the reset switches, which pin the OTA inputs at VCMI, the outputs at VCM and the CMFB node at its reference, form one leaf cell, sc1, so int1 is sc1, ota1, sre1 and cmfb1.

Cs1 is four 0.5 pF units a side on one top plate, and Ci1 is sixteen, so a1 = 1/4. In p1 the top plate sits at VCMI, the bottom plate of three units follows the input and that of the fourth, the DAC-only unit, follows its own level (dacp, dacn). In p2 the top plate joins the OTA input and all four bottom plates go to refp or refn by rp or rn. The input is therefore sampled at b1 = 3/16, three quarters of the DAC's a1. int1 ties dacp and dacn to VCM, and int1_levels brings them out, so that the settle and reduction testbenches can tie them to the input and keep the 0.8 V step. The p-side sampling capacitor feeds the OTA's inverting input, whose Ci1 goes to outp, so a positive input gives a positive v1 step, as the difference equations ask.

## Ports

| Cell | Ports | Notes |
|---|---|---|
| int1 | vdd vss inp inn outp outn refp refn vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb rst rstb ib_ota ib_sre | parameters k = 30 and cb = 0.5 (pF) pass to sre1 |
| int1_bare | as int1 | the same integrator without sre1, for the reduction testbench; ib_sre is sunk by a dummy diode |
| int1_core | int1's ports, then gp gn vdd_ota ota_outp ota_outn cmfb | shared body; int1 passes outp and outn as ota_outp and ota_outn, the loop testbench keeps them apart |
| sc1 | vdd vss inp inn outp outn refp refn vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb rst rstb gp gn cmfb vbref dacp dacn | dacp and dacn are the p1 levels of the DAC-only units |
| ota1 | vdd vss inp inn outp outn cmfb ib | ib sinks 10 uA into the unit diode; its voltage is also the CMFB reference |
| sre1 | vdd vss inp inn outp outn ib | parameters k (mirror ratio) and cb (pF) |
| cmfb1 | outp outn cmfb vcm vbref p1 p1b p2 p2b vdd vss | vbref is ota1's ib node |

int1 holds four zero-volt sources as ammeters for the testbenches: the supplies of ota1 (vota) and sre1 (vsre) and the two enhancer outputs (vsrep, vsren).

## Sizing

Cs1 grew from 1.5 pF to 2 pF (four 0.5 pF units, DR24), so the settle step of 0.8 V moves 6.4 pC instead of 4.8 pC (DR27). The first integrator's drive was scaled by about 4/3 to match: the tail, the sinks' size, the enhancer's currents and CB, and the load capacitors. With the earlier core on the new step, settling at ss_cold was 101.5 ns nominal and 171.7 ns at the worst of 16 mismatch samples; with the resized core it is 78.0 ns and 147.1 ns (schematic; 77.5 and 138.9 ns extracted).

| Device | Before (Cs1 = 1.5 pF) | Now (Cs1 = 2 pF) | At tt, 27 C |
|---|---|---|---|
| tail xmt | 18 copies of xmb8 (w = 36, l = 0.5, nf = 9) | 24 copies (w = 48, l = 0.5, nf = 12) | 82 uA → 109.5 uA |
| input pair xm1p, xm1n | w = 100, l = 0.3, nf = 10 | w = 134, l = 0.3, nf = 10 | gm 0.95 → 1.27 mS |
| PMOS sources xm3p, xm3n | 38 fingers of 2.8/1 | 48 fingers of 2.8/1 | 80 → 100.5 uA, 2.1 uA a finger as before |
| PMOS cascodes xm5p, xm5n | 12 fingers of 4/0.75 | 16 fingers of 4/0.75 | |
| NMOS cascodes xm7p, xm7n | 4 fingers of 4/0.5 | 4 fingers of 5.4/0.5 | |
| sinks xm9p, xm9n | 4 fingers of 6/2 | 16 fingers of 3/3 | 40 → 45.8 uA |
| ib diode xmb0 | 6/2, one finger | three sink fingers (3/3) | 10 uA |
| bias copies xmb1, xmb2 | 3/2, one finger each | two sink fingers each | 4.45 → 6.7 uA |
| bp diode xmb5 | two source fingers | three source fingers | |
| weak diodes xmb3, xmb6 | 0.42/2, 1/1.2 | 0.42/2, 1.5/1.2 | |
| load capacitors xccp, xccn | 0.8 pF (19.9 um) | 1.07 pF (23 um) | |
| sre1 diode xmd | eight units | six units | every enhancer current 4/3 |
| sre1 pairs | NMOS 1/1, PMOS 2/1 | NMOS 1.33/1, PMOS 2.67/1 | |
| sre1 mirrors | diode and 30 units of 1/0.25 (P), 0.5/0.15 (N) | 1.33/0.25, 0.67/0.15 | k = 30 |
| sre1 CB | 0.5 pF | 0.67 pF (18.11 um) | |
| cmfb1 Cc = Cs | 100 fF | 200 fF | |

The OTA draws 223 uA at tt (174 uA before) and sre1 13.9 uA, 6.2% of it, with 10 uA into each of them. The bias block now gives ota1 11.9 uA and sre1 8.75 uA for the high-resolution mode's settling (see "First integrator: attempts", High-resolution settling), so ota1 draws 264.9 uA and sre1 12.3 uA (4.6%). The tables below were made at 10 uA. Every ratioed device is a whole number of its diode's fingers, and the layout draws each bias copy in the finger of the devices it sets (DR28). A first cut gave the ib diode three 3 um fingers and xmb1 and xmb2 one 4.5 um finger each ("1.5 sink fingers"); the narrow fingers of the diode made the copies carry 5.5 uA instead of 5 uA, every bias voltage moved, and the NMOS cascode of the low output left saturation at ss_hot: the gain row fell from 58.1 to 53.5 dB there (schematic). With the copies at two sink fingers each and the bp diode at three source fingers, the sources run at the earlier current a finger, the cascode gates sit where they were, and the gain at ss_hot is 59.4 dB on the schematic and 59.1 dB extracted (58.1 and 57.8 dB before), still short of the 66 dB budget.

The sources were not raised to carry 4/3 of the sink current: 52 fingers a side (sinks at 53 uA) gave 57.2 ns at tt, 80.4 ns at ss_cold, 47.2% reduction, 56.0 dB at ss_hot and 18.6 uV, each worse than 48 fingers. The enhancer's burst, not the cascode branch, does most of the slewing.

Open-loop differential gain is 70 dB at mid-swing at tt. The load capacitors set the hold-phase margin, where the feedback factor is 0.95: with 1.07 pF the differential margin is 75.7 degrees at worst on the schematic and 71.8 degrees extracted (ff_cold).

The bias has three references. The ib diode (xmb0) has the sinks' finger, so its voltage is the CMFB reference, and its copies xmb1 and xmb2 set the PMOS source and cascode biases. The tail needs a short device at a low overdrive to keep its drain headroom at ss_cold, so it gets its own diode (xmb8, l = 0.5 um) fed from the PMOS bias (xmb7). The NMOS cascode gate comes from a weak diode (xmb3) and the PMOS cascode gate from another (xmb6), which leaves about 0.2 V across the sources at ss_hot.

### Noise

The in-band noise is set by flicker noise, and most of it comes from the current sources of the folded cascode rather than from the input pair. Each sink and each PMOS source carries about as much current as an input device, so its noise current reaches the folding node at full weight, and it is referred to the input through the ratio of its gm to the pair's gm. In strong inversion the input-referred flicker power of a current source goes roughly as its current over l squared, times the pair's gm squared over its own. The sinks were 63% of the band term (DR26), so they moved from l = 2 um to l = 3 um at the same overdrive (16 fingers of 3/3, four times the gate area), which the NMOS side of the stack can carry: at ss_hot and VCM − 0.36 V each sink still has 0.17 V above its saturation voltage. The PMOS side has no headroom to spare (sources 80 mV and cascodes 40 mV above saturation at ss_hot and VCM + 0.36 V), so they were widened, not lengthened, and the pair's width grew with its current.

The noise bench prints every term referred to the input through the input's three units of Cs1 (4/3 of its value at the DAC), and splits the .noise band term by device group from a second .noise over the band with each device's share (band.raw); ota1's groups are found by their connections, so the names of an extracted netlist do not matter. At tt and 125 C (`signoff sim signoff/dsm.toml noise --corner tt`, the noise and noise_budget rows' temperature):

| Term | Schematic | Extracted |
|---|---|---|
| kT/C of Cs1's four units, both phases (switches) | 12.36 uV | 12.36 uV |
| white floor folded at the p2 crossover | 9.17 uV (11.16 nV/rtHz, 30.9 MHz) | 8.91 uV (11.17 nV/rtHz, 29.2 MHz) |
| .noise band, 1 Hz to 8 kHz | 9.87 uV | 9.87 uV |
| of which input pair | 5.63 uV | 5.63 uV |
| of which PMOS sources | 5.78 uV | 5.78 uV |
| of which NMOS sinks | 5.68 uV | 5.68 uV |
| of which cascodes | 0.37 uV | 0.37 uV |
| of which tail and bias of ota1 | below 0.01 uV | 0.06 uV |
| of which enhancer | 0.006 uV | 0.006 uV |
| total | 18.28 uV | 18.15 uV |

The three large groups are now about equal, and the total holds the 20 uV budget with 1.8 uV to spare. The white floor is folded, not split by group. With the earlier core and the 4/3 referral the total was 20.5 to 21 uV (DR26).

sre1 takes 10 uA into a six-unit diode, so every enhancer current is 4/3 of the eight-unit design's: its tails are four units (Itail = 6.7 uA) and its shunt sources three units (Ith = 5 uA, 3/4 of Itail). The pairs' widths grew with Itail, so the dead zone keeps its width. The static current is 13.9 uA, 6.2% of ota1's at tt. Both pairs are LVT, because the PMOS pair has to fit below its tail with the inputs at 0.77 V at ss_cold and 1.7 V. The output mirrors are standard-Vt (PMOS l = 0.25 um), because an LVT mirror of k = 30 leaks tens of nA at tt and microamps at ff_hot. k = 30 and CB = 0.67 pF were checked in the sweep of doc/sweep_sre.md on the 0.8 V step (`make sweep-sre`, sre1 as a schematic copy with the other leaves extracted): 55.2 ns at tt (55.7% reduction) and 76.9 ns at ss_cold. Larger points help a little (k = 30 with CB = 1 pF gives 52.9 and 74.2 ns, k = 40 with 0.67 pF 51.6 and 73.6 ns), but their common neighbour, k = 40 with 1 pF, overshoots and settles in 68.9 ns at tt and 102.1 ns at ss_cold, so k = 30 with 0.67 pF keeps a step of margin on both axes from it. The earlier CB of 0.5 pF gives 57.2 and 78.3 ns.

cmfb1's sense and refresh capacitors are 200 fF. The l = 3 um sinks load the CMFB node with about four times the gate area of the l = 2 um ones, and 200 fF keeps the divider from the outputs to the sink gates near 0.2.

### Switched capacitors

The input units' switches keep their earlier sizes, because three 0.5 pF units load them as the single 1.5 pF unit did. The DAC-only unit's switches are half as wide for a third of that load, and the top-plate switches grew by 3/2 for the 2 pF of all four units. In the drawn sc1 all forty units form one 4 x 10 common-centroid array (see the layout notes). Each side's DAC-only unit is next to the centre, and that side's three input units and sixteen Ci1 units have their centroid on it, so b1/a1 = 3/4 holds under a linear gradient. Around ideal amplifiers (`signoff sim signoff/core.toml transfer`, extracted sc1, all five corners) a1 is 0.24999 and b1 is 0.18753 to 0.18758, which puts b1/a1 within 0.04% of 3/4, and the transfer settles to 1.5 ppm or better. The cell is 238.3 um by 88.2 um (21029 um2). In the modulator's settle testbench at tt (`signoff sim signoff/dsm.toml settle`, merged extraction), settling is 74.1 ns.

cmfb1 uses Cc = Cs = 100 fF per side, so a common-mode error halves each p2. The sinks of ota1 are four copies of the ib diode, so the CMFB node sits within about 10 mV of its reference at every corner. The long sinks load the CMFB node with about 0.27 pF each, which cuts the divider from the outputs to the sink gates to about a quarter in p1.

## Testbenches

The settle testbench drives int1 with its own switches from ideal phase sources through 20 Ohm with 1 ns edges, and loads the outputs with the second integrator's Cs2 (0.2 pF per side, sampled in p1). The bias block feeds ota1 and sre1 and makes VCMI, so each corner runs at that corner's own current. The reference pins carry VCM +- 0.8 V, so the first p2 (rp) moves v1 from 0 to -0.4 V and the second (rn), after sampling VCM +- 0.8 V, moves it by 0.8 V to +0.4 V. Settling to 80 uV is measured from the start of the second p2 up to 969 ns, just before p2 falls, and the enhancer's output current is averaged over the last 4 ns before that. Idle currents come from the first p1 (100 to 230 ns).

The parameter `incm` (default 0) moves the common mode of both input pins by incm while the references stay centred on VCM. A running integrator then holds the OTA inputs at VCMI - incm, but with Ci = 4 Cs two cycles would move them only about a third of the way there. For this reason a source in series with the bias block's VCMI output shifts VCMI by -incm at the operating point and returns to 0.77 V in the first nanosecond, so the testbench starts in the running state.

The operating point holds p2 together with p1 and releases it in the first nanosecond. The CMFB node and the OTA inputs have no DC path in a single phase, and this start ties them to their running values.

The reduction testbench holds int1 and int1_bare side by side, each with its own source resistors so that they do not load each other, and prints both settling times and their ratio.

The loop testbench opens the loop at the OTA outputs of int1_core with Tian's probes (a voltage source from the OTA output to the rest of the circuit and a current source into the OTA output), in both polarities for the differential and the common-mode loop. Phases are DC levels set by `alterparam` for p1, p2 and reset. The OTA inputs and the CMFB node are tied to their operating values at DC only, through 1 GH inductors from ideal sources that mimic the running integrator.

## Results

Figures of the core resized for Cs1 = 2 pF, with the bias block, on the 0.8 V step. Schematic: `signoff sim build/work.toml settle reduction loop1 residual noise gain -j 4`, where build/work.toml is signoff/dsm.toml with cells.toml's ota1, sre1 and cmfb1 blocks taken out, so that those three run as schematics and every other drawn leaf as its merged extraction. Extracted: the same benches on `signoff/dsm.toml` after `make layout merged`. The worst of 16 is over the settle bench's mismatch samples (the residual row's bench gives the same worst residual).

Schematic:

| Corner | settle_ns (nominal / worst of 16) | sre_static_pct | sre_residual_na (nominal / worst of 16) | pm_dm_deg | pm_cm_deg | ota_idle_ua | gain_db |
|---|---|---|---|---|---|---|---|
| tt | 55.4 / 111.7 | 6.23 | 0.015 / 0.0661 | 77.0 | 89.5 | 222.9 | 70.3 |
| ss_cold | 78.0 / 147.1 | 5.87 | 0.066 / 0.312 | 77.0 | 86.5 | 161.7 | 71.1 |
| ss_hot | 76.8 / 130.0 | 6.01 | 0.35 / 0.961 | 78.8 | 89.1 | 230.6 | 59.4 |
| ff_cold | 58.9 / 95.3 | 6.45 | 0.054 / 0.0674 | 75.7 | 89.3 | 226.0 | 71.0 |
| ff_hot | 57.6 / 90.8 | 6.39 | 3.4 / 11.9 | 77.1 | 90.0 | 330.7 | 64.6 |

Extracted (merged):

| Corner | settle_ns (nominal / worst of 16) | sre_static_pct | sre_residual_na (nominal / worst of 16) | pm_dm_deg | pm_cm_deg | ota_idle_ua | gain_db |
|---|---|---|---|---|---|---|---|
| tt | 55.7 / 98.0 | 6.23 | 0.031 / 0.0946 | 73.5 | 89.7 | 222.9 | 70.3 |
| ss_cold | 77.5 / 138.9 | 6.00 | 0.043 / 0.496 | 74.3 | 86.3 | 161.5 | 70.7 |
| ss_hot | 77.9 / 106.2 | 6.12 | 0.23 / 2.2 | 75.7 | 89.0 | 230.5 | 59.1 |
| ff_cold | 64.8 / 86.7 | 6.31 | 0.021 / 0.032 | 71.8 | 89.9 | 226.2 | 71.4 |
| ff_hot | 60.0 / 79.6 | 6.29 | 3.3 / 21.9 | 73.2 | 90.4 | 330.9 | 64.7 |

Reduction at tt is 48.2% on the schematic (55.4 ns with the enhancer, 106.8 ns without) and 55.3% extracted (55.7 ns, 124.6 ns), against 35% (stretch 45%). The noise at tt and 125 C is 18.28 uV on the schematic and 18.15 uV extracted (see Noise above). The input common-mode row (settle at VCM ± 0.1 V) gives 89.5 ns at worst on the schematic and 91.7 ns extracted, both at ss_cold. The whole modulator's supply power at tt and 1.8 V (chain bench, `signoff sim build/work.toml chain --corner tt`) is 0.608 mW with the core as schematic and 0.609 mW with it extracted (`signoff sim signoff/dsm.toml chain --corner tt`), against 0.512 mW before the resize and the 0.8 mW limit; the chain's density error there is 0.0008 and the model agrees (0). With the resized core extracted, the model bench (`signoff sim signoff/dsm.toml model`) gives an SNDR of 81.0 dB (ss_hot) to 82.7 dB at −3 dBFS and 77.0 to 78.0 dB at full scale over the five corners; the reset bench's rows hold at every corner with either rail start (int1's common mode within 18 mV).

The earlier core on the same 2 pF step and benches gave 71.0 ns at tt and 101.5 ns at ss_cold nominal, and 121.2 and 171.7 ns at the worst of 16 samples there, so the resize removes about a quarter of the settling time at ss_cold. The worst mismatch sample at ss_cold (147 ns schematic, 139 ns extracted) is close to the settling limit, which binds only the nominal run; see Open points.

## Input common mode

The OTA inputs sit at VCMI + VCM - VINcm, so an input common mode away from VCM moves them one for one. The enhancer's complementary pairs only fit between about 0.74 V and 0.80 V at ss_cold and 1.7 V, and outside that window one of its tails starves. The settle testbench was run with `--at incm=...` at every corner (nominal, `--samples 0`), at ss_cold with 6 uA bias stand-ins, and at ss_cold with 16 mismatch samples at +-0.1 V. Schematic figures from `signoff sim signoff/dsm.toml settle --at incm=-0.15,-0.1,-0.06,-0.03,0.03,0.06,0.1,0.15 --samples 0 -j 2`.

| incm (V) | tt | ss_cold | ss_hot | ff_cold | ff_hot | ss_cold, 6 uA |
|---|---|---|---|---|---|---|
| -0.15 | 40.4 | 62.1 | 62.0 | 42.0 | 45.7 | 79.2 |
| -0.10 | 39.8 | 60.0 | 60.7 | 42.0 | 46.8 | 76.0 |
| -0.03 | 39.1 | 50.5 | 59.0 | 43.2 | 48.3 | |
| 0 | 38.8 | 65.4 | 58.3 | 44.4 | 49.0 | 67.4 |
| +0.03 | 48.3 | 71.1 | 57.6 | 46.4 | 50.0 | |
| +0.10 | 57.7 | 58.3 | 56.2 | 53.1 | 53.2 | 97.6 |
| +0.15 | 58.8 | 77.3 | 57.8 | 53.0 | 56.9 | 97.0 |

Settling times are in ns. The enhancer's tails (n / p, uA) move as expected:

| incm (V) | tt | ss_cold | ss_cold, 6 uA |
|---|---|---|---|
| -0.15 | 4.68 / 4.81 | 4.49 / 2.53 | 2.71 / 2.07 |
| -0.03 | 4.52 / 4.88 | 4.19 / 4.02 | |
| 0 | 4.45 / 4.89 | 4.00 / 4.21 | 2.52 / 2.68 |
| +0.03 | 4.36 / 4.90 | 3.69 / 4.33 | |
| +0.15 | 3.23 / 4.93 | 1.93 / 4.48 | 1.33 / 2.73 |

A positive incm lowers the OTA inputs and starves the NMOS tail, a negative one starves the PMOS tail. Because the OTA alone settles within about 85 ns at tt, a weaker enhancer costs time but does not break the row. With mismatch at ss_cold the worst of 16 samples is 111.3 ns at incm = -0.1 V and 80.8 ns at +0.1 V.

We take the input common-mode range as VCM +- 0.1 V. Over it, settling stays at or below 72 ns nominal at every corner with 10 uA, below 98 ns at ss_cold with 6 uA, and below 112 ns in the mismatch samples at ss_cold. At +-0.15 V the nominal figures still hold (97 ns at ss_cold with 6 uA), but this was not checked with mismatch.

## Open points

- Gain over the output range. The gain bench's row (ota1_gain, on the open list) gives 59.1 dB at ss_hot with the resized core extracted (57.8 dB before) and 64.7 dB at ff_hot. Earlier hand runs: with the outputs at VCM +- 0.35 V and 1.7 V, the differential gain of ota1 with its enhancer (open loop, ideal common-mode loop, hand runs on a copy of the noise testbench) is 65.8 dB at tt, 61.0 dB at ss_hot, 68.5 dB at ss_cold, 65.5 dB at ff and -40 C, and 59.5 dB at ff and 125 C. The sizing before the noise work gave 62.8, 49.9, 69.1, 66.5 and 49.6 dB in the same runs. It still misses the 66 dB budget at the hot corners, where the PMOS cascodes leave the saturation region near the top of the swing. The PMOS cascode bias is a plain diode and does not track the sources' overdrive across corners.
- Settling spread with mismatch. With Cs1 = 2 pF and the resized core the worst of the 16 samples is 98 ns at tt, 106 ns at ss_hot and 139 ns at ss_cold extracted (112, 130 and 147 ns on the schematic), against 121 and 172 ns at tt and ss_cold for the earlier core on the same step. The long sinks lower the common-mode loop's gain (lower gm and a heavier CMFB node), so the CMFB node recovers from its kick at the start of p2 slowly, and mismatch turns part of that into a differential tail. The settling row judges the nominal run only, but the high-resolution mode's row (100 ns over 16 samples at ss_cold, DR19) is far from met by this core. Cc = Cs was 100 fF before the resize; with the resized core 100 fF gives 81.9 ns at tt and 100.8 ns at ss_cold nominal and 135 and 166 ns at the worst sample (schematic), so 200 fF is kept.
- The loop testbench's `.nodeset` holds ib at 0.7 V. With the ib diode at 2 um length, ib sat at 0.76 V at ss_cold, and a diode at 0.80 V (w = 4 um) made the reset configuration find the dead operating point. The resized diode (three 3 um by 3 um fingers) keeps ib at the earlier value (0.697 V at ss_hot against 0.693 V), and loop1 finds its operating point at every corner. Keep ib near this value or move the nodeset with it.
- The bias stand-ins are ideal currents at every corner. The real bias block gives about 0.6 of the tt current at ss_cold, which the `ibias` parameter reproduces by hand only.
- With mismatch, the output before the step starts up to 80 mV away from -0.4 V, because the operating point holds the outputs at VCM only through the CMFB switches. The step itself stays 0.8 V.
- The settle testbench reads the enhancer's tail currents from device probes, which a drawn and extracted sre1 will rename.
