* Second integrator OTA: fully differential folded cascode, NMOS LVT input pair
.subckt ota2 vdd vss inp inn outp outn cmfb ib

* nmos bias from ib (10 uA at tt), in the 1 um fingers of the tail and sinks
xmb0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74 $ 10 uA diode, 2 uA a finger, also the CMFB reference
xmb1 bp ib vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ 6 uA into the pmos diode
xmb2 bpc ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 uA into the pmos cascode diode
xmb3 bnc bnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak diode: cascode gate one overdrive above the sinks

* pmos bias in the 2 um fingers of the sources and cascodes
xmb5 bpx bp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 6 uA diode, 3 uA a finger as in the sources
xmb7 bp bpc bpx vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ replica of the cascodes at their 2 uA a finger, so xmb5 sits at the sources' low drain voltage
xmb4 bnc bp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3 uA into the nmos cascode diode
xmb6 bpc bpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak diode: about 0.22 V across the sources, cascodes still saturated at +0.31 V and ss_hot

* input pair and tail
xmt tail ib vss vss sky130_fd_pr__nfet_01v8 w=9 l=1 nf=9 ad=1.45 as=1.45 pd=12.9 ps=12.9 $ nine fingers for 16 uA: at 0.17 V of drain voltage a finger gives 10% less than the diode's
xm1p foldn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ weak inversion at 8 uA, gm about 0.2 mS
xm1n foldp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ matched to xm1p

* pmos sources and cascodes
xm3p foldp bp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ twice xmb5: 12 uA, 8 to the pair and 4 to the output branch
xm3n foldn bp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ matched to xm3p
xm5p outp bpc foldp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 uA cascode, low overdrive for swing
xm5n outn bpc foldn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xm5p

* nmos cascodes and sinks, sinks steered by the common-mode feedback
xm7p outp bnc sinkp vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 uA cascode
xm7n outn bnc sinkn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xm7p
xm9p sinkp cmfb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two of xmb0's fingers: 4 uA with cmfb at the ib diode voltage, output common mode within 10 mV of vcm
xm9n sinkn cmfb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xm9p

* output compensation
xcop outp vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF: p1 crossover down to about 170 MHz, margin 72 deg at ff_cold
xcon outn vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ matched to xcop

.ends ota2
