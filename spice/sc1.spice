* First integrator's switched capacitors: Cs1 and Ci1, the transmission gates and the reset switches
.subckt sc1 vdd vss inp inn outp outn refp refn vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb rst rstb gp gn cmfb vbref dacp dacn

* Cs1, four 0.5 pF units a side on one top plate: three sample the input (b1 = 3/16), the fourth
* samples its own p1 level from dacp or dacn, and in p2 all four take the reference (a1 = 1/4)
xcs1p tsp bsp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Cs1 unit, 2 pF in all for kT/C
xcs2p tsp bsp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Cs1 unit
xcs3p tsp bsp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Cs1 unit
xcs4p tsp bdp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ DAC-only unit
xcs1n tsn bsn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Cs1 unit
xcs2n tsn bsn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Cs1 unit
xcs3n tsn bsn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Cs1 unit
xcs4n tsn bdn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ DAC-only unit

* Ci1, sixteen units a side for a1 = 1/4; top plate on the summing node, the p-side input lands on gn
xci1p gn outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Ci1 unit
xci2p gn outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Ci1 unit
xci3p gn outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Ci1 unit
xci4p gn outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Ci1 unit
xci5p gn outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Ci1 unit
xci6p gn outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Ci1 unit
xci7p gn outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Ci1 unit
xci8p gn outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Ci1 unit
xci9p gn outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Ci1 unit
xci10p gn outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Ci1 unit
xci11p gn outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Ci1 unit
xci12p gn outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Ci1 unit
xci13p gn outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Ci1 unit
xci14p gn outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Ci1 unit
xci15p gn outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Ci1 unit
xci16p gn outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Ci1 unit
xci1n gp outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Ci1 unit
xci2n gp outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Ci1 unit
xci3n gp outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Ci1 unit
xci4n gp outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Ci1 unit
xci5n gp outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Ci1 unit
xci6n gp outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Ci1 unit
xci7n gp outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Ci1 unit
xci8n gp outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Ci1 unit
xci9n gp outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Ci1 unit
xci10n gp outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Ci1 unit
xci11n gp outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Ci1 unit
xci12n gp outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Ci1 unit
xci13n gp outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Ci1 unit
xci14n gp outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Ci1 unit
xci15n gp outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Ci1 unit
xci16n gp outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Ci1 unit

* bottom plates to the input on p1d: LVT nfet with minimum l is on at mid-rail at ss_cold, 1.7 V;
* the LVT pfet has no bin below l = 0.35 um
xsipn bsp p1d inp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ samples three units, 1.5 pF, well inside p1
xsipp bsp p1db inp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet for the input's upper half
xsinn bsn p1d inn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xsipn
xsinp bsn p1db inn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xsipp

* DAC-only units' bottom plates to their own level on p1d, a third of the input's capacitance
xsdpn bdp p1d dacp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half xsipn for a third of its load
xsdpp bdp p1db dacp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half xsipp
xsdnn bdn p1d dacn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsdpn
xsdnp bdn p1db dacn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xsdpp

* bottom plates to a reference by rp or rn in p2: twice the input gates, as they sit in series with
* the integrating loop
xsrppn bsp rp refp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice xsipn
xsrppp bsp rpb refp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xsrppn
xsrpnn bsn rp refn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xsrppn
xsrpnp bsn rpb refn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xsrppn
xsrnpn bsp rn refn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xsrppn
xsrnpp bsp rnb refn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xsrppn
xsrnnn bsn rn refp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xsrppn
xsrnnp bsn rnb refp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xsrppn

* DAC-only units to a reference: half the input units' reference switches for a third of the load
xsdrppn bdp rp refp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half xsrppn
xsdrppp bdp rpb refp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xsdrppn
xsdrpnn bdn rp refn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xsdrppn
xsdrpnp bdn rpb refn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xsdrppn
xsdrnpn bdp rn refn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xsdrppn
xsdrnpp bdp rnb refn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xsdrppn
xsdrnnn bdn rn refp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xsdrppn
xsdrnnp bdn rnb refp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xsdrppn

* top plates to vcmi on p1, carrying all four units
xstpn tsp p1 vcmi vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 4/3 of xsipn's 2 um, rounded up
xstpp tsp p1b vcmi vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ twice the nfet
xstnn tsn p1 vcmi vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xstpn
xstnp tsn p1b vcmi vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xstpp

* top plates to the summing nodes on p2
xsopn tsp p2 gn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ in series with the integrating loop, twice xstpn
xsopp tsp p2b gn vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as xsopn
xsonn tsn p2 gp vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xsopn
xsonp tsn p2b gp vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as xsopn

* reset of the summing nodes to vcmi: nfet alone, at 0.77 V a pfet is off at ss_cold; about
* 500 ohm at ss_cold holds the reset loop gain below -18 dB
xrsp gn rst vcmi vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=4 ad=13.92 as=13.92 pd=98.32 ps=98.32 $ four 12 um fingers
xrsn gp rst vcmi vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=4 ad=13.92 as=13.92 pd=98.32 ps=98.32 $ as xrsp

* reset of the outputs to vcm, CMOS because each half is near threshold at 0.9 V and ss_cold; holds
* the 3.7 uA common-mode current of ota1 within 13 mV
xronp outp rst vcm vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ four 10 um fingers
xropp outp rstb vcm vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ as xronp
xronn outn rst vcm vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ as xronp
xropn outn rstb vcm vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ as xronp

* reset of the CMFB node to its reference: nfet alone at about 0.7 V; brings 1 pF of sink gates
* back from vdd in a third of a cycle
xrcm cmfb rst vbref vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gate drive from vdd is only vdd - vbref
.ends sc1
