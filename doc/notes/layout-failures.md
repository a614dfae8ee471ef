# Drawn core: failures met and fixed

**Tap contacts without their local interconnect overlap.** Magic's full rules reported 64 li.5
errors on the first ota1, all on the tap strips. Local interconnect had been painted exactly over
the tap contacts, and li.5 wants 0.08 um of overlap in one direction. The tap's local
interconnect now runs 0.08 um past the contact at both ends.

**P-diffusion too far from an n-tap.** The same run reported LU.3 in the two PMOS source rows
(57 um long, taps only at the ends) and in the PMOS cascode row (28 um). Each of these rows is
now split by an n-tap in the middle. The source halves each got a dummy finger at their new
inner end, so every unit still has a neighbour on both sides. The cascodes became halves of six
fingers (xm5p, xm5n, tap, xm5n, xm5p), which keeps them common centroid.

LVS matched on the first extraction of each cell. KLayout's deck first ran after these two fixes
and found no error.

## Both integrators

**Ideal wiring capacitors in the drawn schematics.** The first LVS run of ota2 failed with "the
schematic holds ideal elements, which can't be drawn" on its twelve 1 to 2 fF wiring guesses.
A drawn cell's wiring comes from its extraction, so the guesses were removed from ota2, cmfb2,
sc1 and sc2. Only the wires between leaves in the parents int1 and int2 keep an estimate, until
the macro is drawn.

**Bottom-plate tabs too close to the other row's top plates.** Magic reported 10 capm.11 errors
on the first sc1, because the metal3 tabs that reach the lanes came within 1.34 um of the other
row's top plates. The lanes now keep 1.5 um from both rows.

**Gate risers of neighbouring single fingers.** The first sc2 had 162 met3.2 errors in Magic and
36 m3.2 in KLayout. Where two single fingers on different gate nets share a diffusion, their
gate-riser via2 pads came closer than 0.3 um. Such switches are now separate one-finger devices
0.5 um apart.

**Metal5 straps and via4.** Straps at 2.8 um from a row's centre broke metal5 spacing between
the straps of two rows, and at 2.4 um Magic reported the MIM contact narrower than 0.32 um where
the via4 landed. They sit at 2 um.

**Wrong-sign coupling in sc2.** The first sc2 gave a2 = 0.5076 and b2 = 0.2523 around ideal
amplifiers, 1.5% and 0.9% high, against 0.5000 and 0.2500 on its schematic. The extraction held
8.2 fF from outp to topn and 5.0 fF from botsp to outn, because neighbouring metal2 tracks ran
sumn, topn, outp, vcm, outn, and each top-plate strap crossed the other side's units. Charge
coupled from one side's output into the other side's summing node acts as a capacitor of the
wrong sign. The switch rows were reordered (outputs, vcmi, top plates, summing nodes, then a vdd
track), each array row now holds one side alone, every lane gap has vss lanes, and odd columns
are mirrored so that each unit sees the same neighbours. Those couplings fell to 0.3 fF and
0.1 fF, and a2 and b2 came within 0.3% at every corner.

**Transfer testbench in femtosecond steps.** The first testbench held the summing nodes with
voltage-controlled sources of gain 1e5 and no pole. The loop through Ci then has no dynamics, and
ngspice took steps of tens of femtoseconds after the first hold phase, so a run had not ended
after five minutes. Each ideal amplifier is now a transconductor into one pole (gain 1e5, 2 GHz
gain-bandwidth), and a run takes about three seconds.

**Dead operating point of the loop testbench with Magic's sc1.** With sc1 extracted as it is, the
first integrator's loop testbench at ss_cold found an operating point in p2 with ib_ota at
-0.68 V, and its loop gain never reached 1. The common-mode setter, which follows ib_ota, drove
the CMFB node below ground, where the CMFB node's reset switch conducts with its gate at 0 V and
pulls ib_ota down with it. The setter now follows ib_ota from no lower than 0.4 V, as the second
integrator's loop testbench already did, and the margin there is 76.2 degrees.

**Narrow sink fingers in ota2.** The first CI run with both integrators drawn missed the reset row
of the second integrator at ss_cold: its outputs sat 63.7 mV above VCM at release, from either rail
of the CMFB node, against 17.3 mV on the schematic. ota2's sinks (xm9p, xm9n, 2.8 um single
devices in the schematic) were drawn as four 0.7 um fingers a side, and at that width a finger
carries less current per micron, so the sinks took too little of the sources' current and the
outputs' reset switches, which are weakest at ss_cold, had to carry the rest. With the extracted
sinks made single 2.8 um devices by hand, the same run gave 12.9 mV, which located the cause. The
sinks are now four 0.9 um fingers a side (3.6 um), in the layout and in the schematic, which gives
them as nf = 4 so that the schematic sees the fingers' own width. The row's worst case is 21.7 mV
(ss_cold), and the schematic gives -16.6 mV there.

## sc1 with the input on three of four Cs1 units

**Planted fault on the old array.** The planted fault `sc1_ci_top_to_output` no longer applied
once sc1's array became 4 x 10, because it edited the row list of the old 2 x 5 array. It was
regenerated against the new array, where it straps the top-left Ci1p unit to outp, and LVS of sc1
still fails on it (Ci1p 3678.5 um2 in the layout against 3923.8 um2 in the schematic).

**No checkerboard.** A checkerboard of p and n units was the first placement considered and was
ruled out on paper. It cannot give each side's single DAC-only unit the centroid of its side,
because a checkerboard puts that centroid at the array's centre, between four units. The array drawn keeps the exact
centroids and accepts 22 neighbour pairs of the same side. The redrawn cell was clean in Magic's
and KLayout's DRC and matched in LVS on its first build.
