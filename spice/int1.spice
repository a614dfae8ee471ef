* First integrator: sc1 with ota1, sre1 and cmfb1
* Parents only; the bench includes the leaves itself.

* Integrator without the enhancer, shared by int1, int1_bare and the loop testbench. The parents
* pass outp twice, so ota_outp is outp; the loop testbench keeps them apart to break the loop.
* dacp and dacn are the p1 levels of Cs1's DAC-only units.
.subckt int1_core vdd vss inp inn outp outn refp refn vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb rst rstb ib_ota gp gn vdd_ota ota_outp ota_outn cmfb dacp dacn
xsc vdd vss inp inn outp outn refp refn vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb rst rstb gp gn cmfb ib_ota dacp dacn sc1
xota vdd_ota vss gp gn ota_outp ota_outn cmfb ib_ota ota1
xcmfb outp outn cmfb vcm ib_ota p1 p1b p2 p2b vdd vss cmfb1

* wires between the leaves
cwgp gp vss 10f
cwgn gn vss 10f
cwop outp vss 15f
cwon outn vss 15f
cwcm cmfb vss 5f
cwib ib_ota vss 10f
.ends int1_core

* The integrator with the DAC-only units' levels as ports. The settle and reduction benches tie them
* to the input, so that all four Cs1 units take the step.
* Zero-volt sources are ammeters for the benches: OTA supply, enhancer supply and enhancer output.
.subckt int1_levels vdd vss inp inn outp outn refp refn vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb rst rstb ib_ota ib_sre dacp dacn
xcore vdd vss inp inn outp outn refp refn vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb rst rstb ib_ota gp gn vdd_ota outp outn cmfb dacp dacn int1_core
vota vdd vdd_ota 0
vsre vdd vdd_sre 0
vsrep sre_outp outp 0
vsren sre_outn outn 0
xsre vdd_sre vss gp gn sre_outp sre_outn ib_sre sre1
cwis ib_sre vss 10f
.ends int1_levels

* In the modulator the DAC-only units sample VCM, so the input enters with b1 = 3/4 a1.
.subckt int1 vdd vss inp inn outp outn refp refn vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb rst rstb ib_ota ib_sre
xint vdd vss inp inn outp outn refp refn vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb rst rstb ib_ota ib_sre vcm vcm int1_levels
.ends int1

* The same integrator with the enhancer removed, for the reduction testbench
.subckt int1_bare vdd vss inp inn outp outn refp refn vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb rst rstb ib_ota ib_sre dacp dacn
xcore vdd vss inp inn outp outn refp refn vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb rst rstb ib_ota gp gn vdd_ota outp outn cmfb dacp dacn int1_core
vota vdd vdd_ota 0
xload ib_sre ib_sre vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=8 ad=4.6 as=4.6 pd=33 ps=33 $ sinks ib_sre as sre1 would
.ends int1_bare
