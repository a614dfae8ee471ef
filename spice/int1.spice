* First integrator: bottom-plate sampling, ota1 with sre1 and cmfb1
* Parents only; the bench includes ota1, sre1, cmfb1, tgate and rswitch itself.

* Integrator without the enhancer, shared by int1, int1_bare and the loop testbench. The parents
* pass outp twice, so ota_outp is outp; the loop testbench keeps them apart to break the loop.
.subckt int1_core vdd vss inp inn outp outn refp refn vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb rst rstb ib_ota gp gn vdd_ota ota_outp ota_outn cmfb

* sampling capacitors: p-side input lands on the inverting OTA input
xcsp tsp bsp sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 $ Cs1 1.5 pF, kT/C budget
xcsn tsn bsn sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 $ as xcsp
xcip gn outp sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 m=4 $ Ci1 6 pF, four Cs1 units for the 1/4 ratio
xcin gp outn sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 m=4 $ as xcip

* bottom plates: input on p1d, reference by rp/rn on p2d
xsip bsp inp p1d p1db vdd vss tgate wn=2 wp=4
xsin bsn inn p1d p1db vdd vss tgate wn=2 wp=4
xsrpp bsp refp rp rpb vdd vss tgate wn=4 wp=8
xsrpn bsn refn rp rpb vdd vss tgate wn=4 wp=8
xsrnp bsp refn rn rnb vdd vss tgate wn=4 wp=8
xsrnn bsn refp rn rnb vdd vss tgate wn=4 wp=8

* top plates: vcmi on p1, OTA inputs on p2
xstp tsp vcmi p1 p1b vdd vss tgate wn=2 wp=4
xstn tsn vcmi p1 p1b vdd vss tgate wn=2 wp=4
xsop tsp gn p2 p2b vdd vss tgate wn=4 wp=8
xson tsn gp p2 p2b vdd vss tgate wn=4 wp=8

* reset at the operating point: OTA inputs to vcmi, outputs to vcm, CMFB node to its reference
xrst gn gp outp outn cmfb vcmi vcm ib_ota rst rstb vdd vss rswitch wsum=48 nfsum=4 wout=40 nfout=4 wcm=4 $ summing nfets about 500 ohm at ss_cold keep the reset loop below -18 dB, outputs hold the 3.7 uA common-mode current of ota1 within 13 mV, CMFB nfet brings 1 pF of sink gates back from vdd in a third of a cycle

* amplifier and common-mode feedback
xota vdd_ota vss gp gn ota_outp ota_outn cmfb ib_ota ota1
xcmfb outp outn cmfb vcm ib_ota p1 p1b p2 p2b vdd vss cmfb1

* wiring
cwtsp tsp vss 10f
cwtsn tsn vss 10f
cwbsp bsp vss 10f
cwbsn bsn vss 10f
cwgp gp vss 10f
cwgn gn vss 10f
cwop outp vss 15f
cwon outn vss 15f
cwcm cmfb vss 5f
cwib ib_ota vss 10f
.ends int1_core

* Zero-volt sources are ammeters for the benches: OTA supply, enhancer supply and enhancer output.
.subckt int1 vdd vss inp inn outp outn refp refn vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb rst rstb ib_ota ib_sre
xcore vdd vss inp inn outp outn refp refn vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb rst rstb ib_ota gp gn vdd_ota outp outn cmfb int1_core
vota vdd vdd_ota 0
vsre vdd vdd_sre 0
vsrep sre_outp outp 0
vsren sre_outn outn 0
xsre vdd_sre vss gp gn sre_outp sre_outn ib_sre sre1
cwis ib_sre vss 10f
.ends int1

* The same integrator with the enhancer removed, for the reduction testbench
.subckt int1_bare vdd vss inp inn outp outn refp refn vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb rst rstb ib_ota ib_sre
xcore vdd vss inp inn outp outn refp refn vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb rst rstb ib_ota gp gn vdd_ota outp outn cmfb int1_core
vota vdd vdd_ota 0
xload ib_sre ib_sre vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=8 ad=4.6 as=4.6 pd=33 ps=33 $ sinks ib_sre as sre1 would
.ends int1_bare
