* Switched-capacitor common-mode feedback for ota2
.subckt cmfb2 outp outn cmfb vcm vbref p1 p1b p2 p2b vdd vss

* fixed sense capacitors
xccp outp cmfb sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32 $ 40 fF, twice Cs: a third of the error removed each cycle
xccn outn cmfb sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32 $ matched to xccp

* refreshed capacitors, charged to vcm - vbref in p1 and laid across Cc in p2
xcsp sap sbp sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01 $ 20 fF, small load on the outputs
xcsn san sbn sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01 $ matched to xcsp

* transmission gates of minimum size, as each moves a few fF once a phase
xs1pn sap p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sap to vcm in p1
xs1pp sap p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pair of xs1pn
xs2pn sbp p1 vbref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sbp to vbref in p1
xs2pp sbp p1b vbref vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pair of xs2pn
xs3pn sap p2 outp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sap to outp in p2
xs3pp sap p2b outp vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pair of xs3pn
xs4pn sbp p2 cmfb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sbp to cmfb in p2
xs4pp sbp p2b cmfb vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pair of xs4pn
xs1nn san p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ san to vcm in p1
xs1np san p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pair of xs1nn
xs2nn sbn p1 vbref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sbn to vbref in p1
xs2np sbn p1b vbref vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pair of xs2nn
xs3nn san p2 outn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ san to outn in p2
xs3np san p2b outn vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pair of xs3nn
xs4nn sbn p2 cmfb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sbn to cmfb in p2
xs4np sbn p2b cmfb vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pair of xs4nn
.ends cmfb2
