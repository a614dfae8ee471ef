* Second integrator's switched capacitors: Cs2, Cd2 and Ci2 of 100 fF units, their transmission gates and the reset switches
.subckt sc2 vdd vss inp inn outp outn refp refn vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb rst rstb sump sumn cmfb vbref

* The p side of Cs2 and Cd2 feeds sump, the OTA's inverting input, whose feedback capacitor returns
* from outp. A positive v1 then steps v2 up and y = +1 steps it down. Every top plate is on the
* summing side.

* integrating capacitors, four units a side
xci1p sump outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ 100 fF unit, Ci2 = 4 units
xci2p sump outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ unit
xci3p sump outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ unit
xci4p sump outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ unit
xci1n sumn outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ unit
xci2n sumn outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ unit
xci3n sumn outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ unit
xci4n sumn outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ unit

* sampling capacitors, two units a side
xcs1p topp botsp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ unit, Cs2 = 2 units
xcs2p topp botsp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ unit
xcs1n topn botsn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ unit
xcs2n topn botsn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ unit

* DAC capacitors, one unit a side, sharing the top plate with Cs2
xcdp topp botdp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ unit, Cd2 = 1 unit
xcdn topn botdn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ unit

* top-plate switches; LVT nfet with minimum l is on at mid-rail at ss_cold, 1.7 V, and the LVT pfet
* has no bin below l = 0.35 um
xtop1pn topp p1 vcmi vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.3 pF to vcmi well inside half a period
xtop1pp topp p1b vcmi vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pair of xtop1pn
xtop1nn topn p1 vcmi vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xtop1pn
xtop1np topn p1b vcmi vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pair of xtop1nn
xtop2pn topp p2 sump vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series resistance small beside 1/gm of ota2
xtop2pp topp p2b sump vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pair of xtop2pn
xtop2nn topn p2 sumn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xtop2pn
xtop2np topn p2b sumn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pair of xtop2nn

* Cs2 bottom plates
xbs1pn botsp p1d inp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.2 pF tracks v1 within the phase at ss_cold
xbs1pp botsp p1db inp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pair of xbs1pn
xbs1nn botsn p1d inn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xbs1pn
xbs1np botsn p1db inn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pair of xbs1nn
xbs2pn botsp p2d vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xbs1pn
xbs2pp botsp p2db vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pair of xbs2pn
xbs2nn botsn p2d vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xbs1pn
xbs2np botsn p2db vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pair of xbs2nn

* Cd2 bottom plates: vcm in p1, a reference by q in p2
xbd1pn botdp p1d vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.1 pF, half the Cs2 switch
xbd1pp botdp p1db vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pair of xbd1pn
xbd1nn botdn p1d vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xbd1pn
xbd1np botdn p1db vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pair of xbd1nn
xbdppn botdp rp refp vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xbd1pn
xbdppp botdp rpb refp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pair of xbdppn
xbdpnn botdn rp refn vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xbd1pn
xbdpnp botdn rpb refn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pair of xbdpnn
xbdnpn botdp rn refn vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xbd1pn
xbdnpp botdp rnb refn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pair of xbdnpn
xbdnnn botdn rn refp vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xbd1pn
xbdnnp botdn rnb refp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pair of xbdnnn

* reset of the summing nodes to vcmi: nfet alone, at 0.77 V a pfet is off at ss_cold; well below
* 1/gm of ota2 (5 kohm) at ss_cold
xrsp sump rst vcmi vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one finger
xrsn sumn rst vcmi vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xrsp

* reset of the outputs to vcm, CMOS near threshold at 0.9 V; holds the 1.3 uA common-mode current of
* ota2 within 18 mV
xronp outp rst vcm vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one finger
xropp outp rstb vcm vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as xronp
xronn outn rst vcm vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as xronp
xropn outn rstb vcm vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as xronp

* reset of the CMFB node to its reference, only about 0.1 pF
xrcm cmfb rst vbref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum width that holds it
.ends sc2
