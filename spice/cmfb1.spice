* Switched-capacitor common-mode feedback for ota1
.subckt cmfb1 outp outn cmfb vcm vbref p1 p1b p2 p2b vdd vss

* fixed sense capacitors
xccp outp cmfb sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8 $ Cc 200 fF: the l = 3 um sinks load the node with 1.6 pF, so this keeps the divider near 0.2
xccn outn cmfb sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8 $ as xccp

* refreshed capacitors: vcm to vbref in p1, across Cc in p2
xcsp tp bp sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8 $ Cs equal to Cc: error halves every cycle
xcsn tn bn sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8 $ as xcsp

* transmission gates, as tgate with wn = 0.5 and wp = 1
xs1pn tp p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tp to vcm in p1; LVT, minimum l: on at mid-rail at ss_cold, 1.7 V
xs1pp tp p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ LVT pfet has no bin below l = 0.35 um
xs2pn bp p1 vbref vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ bp to vbref in p1
xs2pp bp p1b vbref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs2pn
xs3pn tp p2 outp vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tp to outp in p2
xs3pp tp p2b outp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs3pn
xs4pn bp p2 cmfb vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ bp to cmfb in p2
xs4pp bp p2b cmfb vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs4pn
xs1nn tn p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xs1pn, n side
xs1np tn p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs1pp, n side
xs2nn bn p1 vbref vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xs2pn, n side
xs2np bn p1b vbref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs2pp, n side
xs3nn tn p2 outn vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xs3pn, n side
xs3np tn p2b outn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs3pp, n side
xs4nn bn p2 cmfb vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xs4pn, n side
xs4np bn p2b cmfb vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs4pp, n side
.ends cmfb1
