# Reset of the integrators: failures met and fixed

**Standard-Vt output switch too weak at mid-rail.** The first plan kept the reset loop below 1 with an output switch well below 1/gm (about 1.3 kOhm for ota1 at ss_cold). At 0.9 V, ss_cold and 1.7 V a 1 um standard-Vt nfet is 616 kOhm and a pfet 1.38 MOhm, so that would take over a millimetre of width per device. The loop gain peaks at about gm times the smaller of the two switch resistances (the summing-node one scaled by (Ci + CL)/Ci), and at 0.77 V an nfet is 24 kOhm·um at ss_cold. The summing-node nfet (48 um for int1, 8 um for int2) now holds the loop, and the output pair is sized only for the OTA's common-mode current. Seen in scratch DC runs of single devices and in loop1 at ss_cold with the switch widths swapped (+5.4 dB peak with a 1 um summing switch, −17.7 dB with a 1 um output pair).

**CMFB node slow back from vdd.** With a minimum nfet (0.42 um) on ota1's CMFB node, the reset testbench at ss_cold with the node started at vdd still had it at 0.765 V just before release, 27 mV above its reference, and int1's output 41 mV below VCM. From vdd the nfet's source is the reference side, so its gate drive is only vdd − vbref (0.96 V, with body effect), and it carried well under a microamp into 1 pF of sink gates. At 4 um the node is back within about 0.3 of a cycle and the output sits at −12.5 mV, as from ground.

**Release kick in the common-mode figure.** The common mode was first read where rst crosses mid-supply. By then the falling rst had already kicked both outputs down through the switch overlap, and at ss_cold the figures read −28 mV on int1 and −44 mV on int2 against −12.5 and −17.3 mV held. The figure is now read 1 ns before that crossing, which is the state that reset leaves. The kick itself is gone within the following phases.

**Stale comparator decision at release.** With the integrators at VCM through reset, the comparator's inputs were exactly equal, and it kept evaluating for the 3.5 ns between the fall of rst and the fall of p1. The quantizer's SR latch, released with rst, took that arbitrary decision, so q was 1 in the first p2 in nine of the ten runs of the reset testbench and the first decision saw v2 = −0.2 V instead of +0.2 V. The decision still matched v2, so first_decision passed, but the model starts from q = 0. The logic now holds the quantizer's own reset (rstq) until p1 ends after release, and release_q is 0 in all ten runs.

**False operating point in loop2.** loop2 solves twelve copies in one operating point. At some corners Newton, gmin and source stepping all failed and ngspice fell back to a transient operating point, which left the 1 GH inductors far from DC: at ss_cold the p1 loop had 39.5 dB of DC gain instead of 61 dB and gave 87.9° instead of 76.7°. The same had happened with the T-switch at ss_hot (56.2 dB instead of 64.8 dB), and after the first change of switch sizes at ff_cold. Every copy now gets a `.nodeset` on ib, cmfb and its outputs, and the control block runs an operating point first and prints an error (which voids the run) when any inductor carries more than 1 uV. loop1 got the same check for each configuration.

**Plot scope in loop1.** The added operating point made its own plot, and the `let phase` that follows was then made there and could not be seen by the next ac analysis (no such vector phase). `setplot const` after the check restores the old scope.

**Reset configurations refused by the loop measurement.** measure.loop asked for |T| above 1 at the lowest frequency, and the new reset loops never reach 1. It now prints the peak of such a loop in dB and no margin, takes the lowest margin over the configurations that cross, measures a band-pass loop that crosses at both of its crossings, and still fails on a loop that never falls below 1, on a file it cannot read, and when no configuration crosses at all.

**Dead operating point in the noise testbench.** With the new switches and the committed ota1, sre1 and cmfb1, the noise testbench at tt and 125 C found the dead state of the loop testbenches: ib at 0.11 V and cmfb at −0.5 V. Its setter drives cmfb below ground there, and the CMFB reset switch, whose gate is at 0 V, then conducts and pulls ib down further. The p2 crossover came out at 2.9 kHz and the estimate at 14.9 uV instead of about 17.8 uV. In the working tree (with the layout changes to those blocks) the same deck found the right point. noise.sp has no `.nodeset` on ib_ota, ib_sre and cmfb, which loop1 has. With that line added, a scratch copy found ib at 0.69 V and a crossover of 43.0 MHz. The line is still to be added to the testbench.
