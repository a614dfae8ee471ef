* First integrator OTA: fully differential folded cascode, NMOS LVT input pair
.subckt ota1 vdd vss inp inn outp outn cmfb ib

* bias from ib (10 uA at tt)
xmb0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ unit 10 uA diode, shaped as a sink finger so that ib is the CMFB reference
xmb1 bp ib vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half unit: 5 uA for the pmos bias
xmb2 bpc ib vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half unit: 5 uA for the pmos cascode bias
xmb3 bnc bnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak diode: cascode gate one overdrive above the sinks
xmb4 bnc bp vdd vdd sky130_fd_pr__pfet_01v8 w=5.6 l=1 nf=2 ad=1.62 as=1.62 pd=12.4 ps=12.4 $ 5 uA for the cascode diode, sources' finger and length
xmb5 bp bp vdd vdd sky130_fd_pr__pfet_01v8 w=5.6 l=1 nf=2 ad=1.62 as=1.62 pd=12.4 ps=12.4 $ 5 uA diode, sources' finger and length
xmb6 bpc bpc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak diode: about 0.2 V across the sources, leaves the cascodes room at ss_hot
xmb7 bt bp vdd vdd sky130_fd_pr__pfet_01v8 w=5.6 l=1 nf=2 ad=1.62 as=1.62 pd=12.4 ps=12.4 $ 5 uA for the tail diode, as xmb4
xmb8 bt bt vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail reference at 5 uA: short and at a low overdrive, so the tail keeps its drain headroom

* input pair and tail
xmt tail bt vss vss sky130_fd_pr__nfet_01v8 w=36 l=0.5 nf=9 ad=10.4 as=10.4 pd=73 ps=73 $ 18 copies of xmb8: 80 uA tail at its low drain voltage, stays saturated with 0.15 V at ss_cold
xm1p foldn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.3 nf=10 ad=29 as=29 pd=201 ps=201 $ gm 0.96 mS at 40 uA near weak inversion, l 0.3 for output resistance
xm1n foldp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.3 nf=10 ad=29 as=29 pd=201 ps=201 $ matched to xm1p

* pmos sources and cascodes
xm3p foldp bp vdd vdd sky130_fd_pr__pfet_01v8 w=106.4 l=1 nf=38 ad=30.9 as=30.9 pd=235 ps=235 $ 80 uA at a low overdrive, l 1 for low flicker noise; l 1.5 cost 4 degrees of margin at ss_cold
xm3n foldn bp vdd vdd sky130_fd_pr__pfet_01v8 w=106.4 l=1 nf=38 ad=30.9 as=30.9 pd=235 ps=235 $ matched to xm3p
xm5p outp bpc foldp vdd sky130_fd_pr__pfet_01v8 w=48 l=0.75 nf=12 ad=13.9 as=13.9 pd=97 ps=97 $ 40 uA cascode, wide for a low overdrive at the top of the swing
xm5n outn bpc foldn vdd sky130_fd_pr__pfet_01v8 w=48 l=0.75 nf=12 ad=13.9 as=13.9 pd=97 ps=97 $ matched to xm5p

* nmos cascodes and sinks, sinks steered by the common-mode feedback
xm7p outp bnc sinkp vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=4.6 as=4.6 pd=33 ps=33 $ 40 uA cascode
xm7n outn bnc sinkn vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=4.6 as=4.6 pd=33 ps=33 $ matched to xm7p
xm9p sinkp cmfb vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 nf=4 ad=6.96 as=6.96 pd=50.3 ps=50.3 $ 4 units: 40 uA when cmfb sits at the ib diode voltage, l 2 for low flicker noise, w for a moderate overdrive
xm9n sinkn cmfb vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 nf=4 ad=6.96 as=6.96 pd=50.3 ps=50.3 $ matched to xm9p

* load compensation for the hold phase, where the feedback factor is 0.95
xccp outp vss sky130_fd_pr__cap_mim_m3_1 w=19.9 l=19.9 $ 0.8 pF: 64 deg in p1 at ss, 1.7 V, -40 C with passives low (0.5 pF gave 58)
xccn outn vss sky130_fd_pr__cap_mim_m3_1 w=19.9 l=19.9 $ as xccp

.ends ota1
