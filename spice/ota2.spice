* Second integrator OTA: fully differential folded cascode, NMOS LVT input pair
.subckt ota2 vdd vss inp inn outp outn cmfb ib

* bias from ib (10 uA at tt)
xmb0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10 uA diode, also the CMFB reference
xmb1 bp ib vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ half of xmb0: 5 uA for the pmos bias
xmb2 bpc ib vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=1 ad=0.36 as=0.36 pd=3.08 ps=3.08 $ quarter of xmb0: 2.5 uA for the pmos cascode bias
xmb3 bnc bnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak diode: cascode gate one overdrive above the sinks
xmb4 bnc bp vdd vdd sky130_fd_pr__pfet_01v8 w=1.43 l=1 ad=0.41 as=0.41 pd=3.72 ps=3.72 $ 2.5 uA, scaled from the sources
xmb5 bp bp vdd vdd sky130_fd_pr__pfet_01v8 w=2.3 l=1 ad=0.67 as=0.67 pd=5.18 ps=5.18 $ 5 uA diode, narrowed so the sources give 13 uA at their low drain voltage
xmb6 bpc bpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak diode: about 0.2 V across the sources, cascode still saturated at +0.31 V and ss_hot

* input pair and tail
xmt tail ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 16 uA tail, low overdrive for headroom at ss_cold
xm1p foldn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion at 8 uA, gm about 0.2 mS
xm1n foldp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xm1p

* pmos sources and cascodes
xm3p foldp bp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 14 uA: 8 to the pair, 6 to the output branch
xm3n foldn bp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xm3p
xm5p outp bpc foldp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 6 uA cascode, low overdrive for swing
xm5n outn bpc foldn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xm5p

* nmos cascodes and sinks, sinks steered by the common-mode feedback
xm7p outp bnc sinkp vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 6 uA cascode
xm7n outn bnc sinkn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xm7p
xm9p sinkp cmfb vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=1 nf=4 ad=0.52 as=0.52 pd=4.76 ps=4.76 $ four 0.9 um fingers hold the output common mode at vcm when cmfb equals the ib diode voltage; drawn as four 0.7 um fingers (2.8 um) they sank too little, and the reset held the outputs 64 mV high at ss_cold
xm9n sinkn cmfb vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=1 nf=4 ad=0.52 as=0.52 pd=4.76 ps=4.76 $ matched to xm9p

* output compensation
xcop outp vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF: p1 crossover down to about 170 MHz, margin 72 deg at ff_cold
xcon outn vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ matched to xcop

.ends ota2
