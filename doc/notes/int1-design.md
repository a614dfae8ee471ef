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

ota1 runs an 80 uA tail and 80 uA PMOS sources, so each cascode branch carries 40 uA and the OTA draws 174 uA at tt. The input pair (w = 100 um, l = 0.3 um) gives gm = 0.95 mS. Open-loop differential gain is 70 dB at mid-swing at tt. Every mirror copies its diode's finger, so the ratios hold. A 0.5 pF MIM capacitor on each output sets the hold-phase margin, because in p1 the feedback factor is 0.95 and the rest of the load is only about 0.55 pF.

The bias has three references. The ib diode (xmb0, 6 um by 2 um) has the sinks' finger, so its voltage is the CMFB reference, and its two half copies (xmb1, xmb2) set the PMOS source and cascode biases. The tail needs a short device at a low overdrive to keep its drain headroom at ss_cold, so it gets its own diode (xmb8, l = 0.5 um) fed with 5 uA from the PMOS bias (xmb7). The NMOS cascode gate comes from a weak diode (xmb3) and the PMOS cascode gate from another (xmb6), which leaves about 0.23 V across the sources at ss_hot.

### Noise

The in-band noise is set by flicker noise, and most of it comes from the current sources of the folded cascode rather than from the input pair. Each sink and each PMOS source carries as much current as an input device, so its noise current reaches the folding node at full weight, and it is referred to the input through the ratio of its gm to the pair's gm. We therefore run the sinks at l = 2 um and about 0.16 V of overdrive at tt, and the PMOS sources at l = 1 um. In strong inversion the input-referred flicker power of a current source goes roughly as its current over l squared, so the width of the sinks was chosen for headroom, the ib voltage and the CMFB divider rather than for noise.

The noise testbench at tt and 125 C gives:

| Term | Value |
|---|---|
| kT/C of Cs1, both phases | 10.7 uV |
| white floor 14.3 nV/rtHz folded at the p2 crossover (43.5 MHz) | 10.5 uV |
| .noise spectrum, 1 Hz to 8 kHz | 10.7 uV |
| total | 18.4 uV |

A per-device breakdown of the band term (10 Hz to 10 kHz, on a copy of the testbench) gives 5.4 uV for each sink, 3.2 uV for each PMOS source and 2.6 uV for each input device, with every other device below 0.3 uV. With l = 0.5 um sinks at a low overdrive, each sink gave 17.4 uV and the total was 31.6 uV. The attempts are listed in "First integrator: attempts" (Noise).

sre1 takes 10 uA into an eight-unit diode. Its tails are four units (Itail = 5 uA) and its shunt sources three units (Ith = 3.75 uA, 3/4 of Itail), so the static current is 10.7 uA, 5.9% of ota1's at tt. Both pairs are LVT, because the PMOS pair has to fit below its tail with the inputs at 0.77 V at ss_cold and 1.7 V. The output mirrors are standard-Vt (PMOS l = 0.25 um), because an LVT mirror of k = 30 leaks tens of nA at tt and microamps at ff_hot. k = 30 and CB = 0.5 pF come from the sweep in doc/sweep_sre.md. Larger values help at tt but overshoot at ss_cold.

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

Schematic figures with ideal 10 uA bias stand-ins, from `signoff sim signoff/dsm.toml settle loop1 -j 2 --out build/noise` (16 mismatch samples per corner for the residual) and, for the reduction and noise, `signoff sim signoff/dsm.toml noise settle reduction loop1 --corner tt --samples 0 -j 2 --out build/noise`.

| Corner | settle_ns (nominal / worst of 16) | sre_static_pct | sre_residual_na (nominal / worst of 16) | pm_dm_deg | pm_cm_deg | ota_idle_ua | sre tails n / p (uA) |
|---|---|---|---|---|---|---|---|
| tt | 38.8 / 83.9 | 6.10 | 0.014 / 0.051 | 68.0 | 91.4 | 173.9 | 4.45 / 4.89 |
| ss_cold | 65.4 / 95.9 | 5.73 | 0.012 / 0.017 | 62.8 | 89.8 | 163.7 | 4.00 / 4.21 |
| ss_hot | 58.3 / 101.7 | 5.90 | 0.50 / 0.86 | 70.2 | 92.4 | 177.6 | 4.42 / 4.82 |
| ff_cold | 44.4 / 71.7 | 6.33 | 0.015 / 0.018 | 64.9 | 90.4 | 171.2 | 4.47 / 5.05 |
| ff_hot | 49.0 / 81.6 | 6.14 | 1.32 / 18.9 | 68.5 | 91.0 | 184.5 | 4.71 / 5.27 |

Reduction at tt is 54.3% (38.8 ns with the enhancer, 84.9 ns without). The noise estimate at tt and 125 C is 18.4 uV (see Noise above). With the bias stand-ins at 6 uA, as the constant-gm bias gives at ss_cold, settling there is 67.4 ns. The loop margins at 6 uA and the reduction away from tt were not run for this sizing.

The settle runs outside the listed corners (sf and fs at -40 C, ff at 125 C and 1.7 V, the passives at the opposite extreme) were made with the earlier sizing of ota1 (l = 0.5 um sinks) and have not been repeated. They gave 35 to 51 ns.

One settle run takes about 8 s of CPU time.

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

- Gain over the output range. With the outputs at VCM +- 0.35 V and 1.7 V, the differential gain of ota1 with its enhancer (open loop, ideal common-mode loop, hand runs on a copy of the noise testbench) is 65.8 dB at tt, 61.0 dB at ss_hot, 68.5 dB at ss_cold, 65.5 dB at ff and -40 C, and 59.5 dB at ff and 125 C. The sizing before the noise work gave 62.8, 49.9, 69.1, 66.5 and 49.6 dB in the same runs. It still misses the 66 dB budget at the hot corners, where the PMOS cascodes leave the saturation region near the top of the swing. The PMOS cascode bias is a plain diode and does not track the sources' overdrive across corners.
- Settling spread with mismatch. The worst of the 16 samples is now 84 to 102 ns at tt, ss_cold and ss_hot, against 77 ns at most before the noise work. The long sinks lower the common-mode loop's gain (lower gm and a heavier CMFB node), so the CMFB node recovers from its kick at the start of p2 with a time constant of about 20 ns (ss_hot, sample 1), and mismatch turns part of that into a differential tail. A larger Cc = Cs (200 fF) cut the worst sample at ss_hot from 109 to 100 ns but slowed the nominal case by 8 ns, so it was not kept.
- The loop testbench's `.nodeset` holds ib at 0.7 V. With the ib diode at 2 um length, ib sits at 0.76 V at ss_cold, and a diode at 0.80 V (w = 4 um) made the reset configuration find the dead operating point. Keep ib near this value or move the nodeset with it.
- The bias stand-ins are ideal currents at every corner. The real bias block gives about 0.6 of the tt current at ss_cold, which the `ibias` parameter reproduces by hand only.
- With mismatch, the output before the step starts up to 80 mV away from -0.4 V, because the operating point holds the outputs at VCM only through the CMFB switches. The step itself stays 0.8 V.
- The settle testbench reads the enhancer's tail currents from device probes, which a drawn and extracted sre1 will rename.
