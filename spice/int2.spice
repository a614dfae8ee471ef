* Second integrator: ota2, cmfb2, bottom-plate sampled Cs2 and DAC capacitor Cd2
.include ota2.spice
.include cmfb2.spice
.include tgate.spice
.include rswitch.spice

.subckt int2 vdd vss inp inn outp outn refp refn vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb rst rstb ib_ota
xota vdd vss sumn sump outp outn cmfb ib_ota ota2
xnet vdd vss inp inn outp outn refp refn vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb rst rstb ib_ota sump sumn cmfb int2_network
.ends int2

* Everything around the OTA. It is a subcircuit of its own so that the loop testbench
* can break the loop at the OTA outputs with this very netlist.
.subckt int2_network vdd vss inp inn outp outn refp refn vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb rst rstb ib_ota sump sumn cmfb

* The p side of Cs2 and Cd2 feeds sump, the OTA's inverting input, whose feedback
* capacitor returns from outp. A positive v1 then steps v2 up and y = +1 steps it down.
xcmfb outp outn cmfb vcm ib_ota p1 p1b p2 p2b vdd vss cmfb2

* integrating capacitors, four 100 fF units a side
xci1p sump outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ 100 fF unit, Ci2 = 4 units
xci2p sump outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ unit
xci3p sump outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ unit
xci4p sump outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ unit
xci1n sumn outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ unit
xci2n sumn outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ unit
xci3n sumn outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ unit
xci4n sumn outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ unit

* reset at the operating point: OTA inputs to vcmi, outputs to vcm, CMFB node to its reference
xrst sump sumn outp outn cmfb vcmi vcm ib_ota rst rstb vdd vss rswitch wsum=8 nfsum=1 wout=10 nfout=1 wcm=1 $ summing nfets well below 1/gm of ota2 (5 kohm) at ss_cold, outputs hold the 1.3 uA common-mode current of ota2 within 18 mV, CMFB node only about 0.1 pF

* sampling capacitors, two units a side
xcs1p topp botsp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ unit, Cs2 = 2 units
xcs2p topp botsp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ unit
xcs1n topn botsn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ unit
xcs2n topn botsn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ unit

* DAC capacitors, one unit a side, sharing the top plate with Cs2
xcdp topp botdp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ unit, Cd2 = 1 unit
xcdn topn botdn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ unit

* top-plate switches
xtop1p topp vcmi p1 p1b vdd vss tgate wn=1 wp=2 $ 0.3 pF to vcmi well inside half a period
xtop1n topn vcmi p1 p1b vdd vss tgate wn=1 wp=2 $ as xtop1p
xtop2p topp sump p2 p2b vdd vss tgate wn=1 wp=2 $ series resistance small beside 1/gm of ota2
xtop2n topn sumn p2 p2b vdd vss tgate wn=1 wp=2 $ as xtop2p

* Cs2 bottom plates
xbs1p botsp inp p1d p1db vdd vss tgate wn=1 wp=2 $ 0.2 pF tracks v1 within the phase at ss_cold
xbs1n botsn inn p1d p1db vdd vss tgate wn=1 wp=2 $ as xbs1p
xbs2p botsp vcm p2d p2db vdd vss tgate wn=1 wp=2 $ as xbs1p
xbs2n botsn vcm p2d p2db vdd vss tgate wn=1 wp=2 $ as xbs1p

* Cd2 bottom plates: vcm in p1, a reference by q in p2
xbd1p botdp vcm p1d p1db vdd vss tgate wn=0.5 wp=1 $ 0.1 pF, half the Cs2 switch
xbd1n botdn vcm p1d p1db vdd vss tgate wn=0.5 wp=1 $ as xbd1p
xbdpp botdp refp rp rpb vdd vss tgate wn=0.5 wp=1 $ as xbd1p
xbdpn botdn refn rp rpb vdd vss tgate wn=0.5 wp=1 $ as xbd1p
xbdnp botdp refn rn rnb vdd vss tgate wn=0.5 wp=1 $ as xbd1p
xbdnn botdn refp rn rnb vdd vss tgate wn=0.5 wp=1 $ as xbd1p

* wiring
cwsump sump vss 3f
cwsumn sumn vss 3f
cwtopp topp vss 3f
cwtopn topn vss 3f
cwbotsp botsp vss 2f
cwbotsn botsn vss 2f
cwbotdp botdp vss 2f
cwbotdn botdn vss 2f
cwoutp outp vss 5f
cwoutn outn vss 5f
cwib ib_ota vss 5f
.ends int2_network
