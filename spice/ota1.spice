* First integrator OTA: fully differential folded cascode, NMOS LVT input pair
.subckt ota1 vdd vss inp inn outp outn cmfb ib

* bias from ib (10 uA at tt)
xmb0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=9 l=3 nf=3 ad=2.61 as=2.61 pd=19.74 ps=19.74 $ 10 uA diode of three sink fingers, so that ib is the CMFB reference
xmb1 bp ib vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ two sink fingers to xmb0's three: 6.7 uA for the pmos bias
xmb2 bpc ib vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ as xmb1, for the pmos cascode bias
xmb3 bnc bnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak diode: cascode gate one overdrive above the sinks
xmb4 bnc bp vdd vdd sky130_fd_pr__pfet_01v8 w=5.6 l=1 nf=2 ad=1.62 as=1.62 pd=12.4 ps=12.4 $ two of xmb5's three fingers: 4.5 uA for the cascode diode
xmb5 bp bp vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=1 nf=3 ad=2.44 as=2.44 pd=18.6 ps=18.6 $ 6.7 uA diode of three source fingers: 2.2 uA a finger, as the 80 uA design ran
xmb6 bpc bpc vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1.2 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ weak diode at 6.7 uA: about 0.2 V across the sources, leaves the cascodes room at ss_hot
xmb7 bt bp vdd vdd sky130_fd_pr__pfet_01v8 w=5.6 l=1 nf=2 ad=1.62 as=1.62 pd=12.4 ps=12.4 $ as xmb4, 4.5 uA for the tail diode
xmb8 bt bt vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail reference at 5 uA: short and at a low overdrive, so the tail keeps its drain headroom

* input pair and tail
xmt tail bt vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=12 ad=13.9 as=13.9 pd=97.2 ps=97.2 $ 24 copies of xmb8: about 115 uA, 4/3 of the tail for the 2 pF Cs1; stays saturated at ss_cold
xm1p foldn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=134 l=0.3 nf=10 ad=38.9 as=38.9 pd=274 ps=274 $ 4/3 of the old width at 4/3 of the current: gm 1.27 mS, and 3/4 of the flicker power
xm1n foldp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=134 l=0.3 nf=10 ad=38.9 as=38.9 pd=274 ps=274 $ matched to xm1p

* pmos sources and cascodes
xm3p foldp bp vdd vdd sky130_fd_pr__pfet_01v8 w=134.4 l=1 nf=48 ad=39 as=39 pd=297 ps=297 $ 48 fingers to xmb5's 3: about 108 uA at the 80 uA design's overdrive; l 1.5 cost 4 degrees of margin at ss_cold
xm3n foldn bp vdd vdd sky130_fd_pr__pfet_01v8 w=134.4 l=1 nf=48 ad=39 as=39 pd=297 ps=297 $ matched to xm3p
xm5p outp bpc foldp vdd sky130_fd_pr__pfet_01v8 w=64 l=0.75 nf=16 ad=18.6 as=18.6 pd=137 ps=137 $ 53 uA cascode, wide for a low overdrive at the top of the swing
xm5n outn bpc foldn vdd sky130_fd_pr__pfet_01v8 w=64 l=0.75 nf=16 ad=18.6 as=18.6 pd=137 ps=137 $ matched to xm5p

* nmos cascodes and sinks, sinks steered by the common-mode feedback
xm7p outp bnc sinkp vss sky130_fd_pr__nfet_01v8 w=21.6 l=0.5 nf=4 ad=6.26 as=6.26 pd=45.5 ps=45.5 $ 53 uA cascode
xm7n outn bnc sinkn vss sky130_fd_pr__nfet_01v8 w=21.6 l=0.5 nf=4 ad=6.26 as=6.26 pd=45.5 ps=45.5 $ matched to xm7p
xm9p sinkp cmfb vss vss sky130_fd_pr__nfet_01v8 w=48 l=3 nf=16 ad=13.9 as=13.9 pd=105 ps=105 $ 16 fingers to xmb0's 3: 53 uA at ib's voltage; l 3 and w at the old overdrive cut their flicker, which led the band
xm9n sinkn cmfb vss vss sky130_fd_pr__nfet_01v8 w=48 l=3 nf=16 ad=13.9 as=13.9 pd=105 ps=105 $ matched to xm9p

* load compensation for the hold phase, where the feedback factor is 0.95
xccp outp vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ 1.07 pF, 4/3 of the 0.8 pF that held 64 deg in p1 at ss, 1.7 V, -40 C with passives low
xccn outn vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ as xccp

.ends ota1
