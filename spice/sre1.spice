* Capacitive-boosted Nagaraj slew-rate enhancer for ota1
.subckt sre1 vdd vss inp inn outp outn ib

* bias: 10 uA into a 6-unit diode, unit 1.67 uA
xmd ib ib vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=6 ad=3.48 as=3.48 pd=27.5 ps=27.5 $ 6 units for 10 uA: every enhancer current 4/3 of the 8-unit design
xmtn sn ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=2.3 as=2.3 pd=17 ps=17 $ 4 units: Itail 6.7 uA, saturated at 0.1 V
xmbn1 dp1 ib vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=3 ad=1.7 as=1.7 pd=13 ps=13 $ 3 units: Ith 5 uA, 3/4 of Itail
xmbn2 dp2 ib vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=3 ad=1.7 as=1.7 pd=13 ps=13 $ as xmbn1
xmpb pb ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 unit for the pmos diode
xmpd pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos unit diode
xmtp sp pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=4 ad=2.3 as=2.3 pd=17 ps=17 $ 4 units: Itail 6.7 uA
xmbp1 dn1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=3 ad=1.7 as=1.7 pd=13 ps=13 $ 3 units: Ith 5 uA
xmbp2 dn2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=3 ad=1.7 as=1.7 pd=13 ps=13 $ as xmbp1

* complementary input pairs
xmnp dn1 inp sn vss sky130_fd_pr__nfet_01v8_lvt w=1.33 l=1 ad=0.39 as=0.39 pd=3.24 ps=3.24 $ LVT: fits above the tail with inputs at 0.77 V; w 4/3 with Itail keeps the dead zone
xmnn dn2 inn sn vss sky130_fd_pr__nfet_01v8_lvt w=1.33 l=1 ad=0.39 as=0.39 pd=3.24 ps=3.24 $ matched to xmnp
xmpp dp1 inp sp vdd sky130_fd_pr__pfet_01v8_lvt w=2.67 l=1 ad=0.77 as=0.77 pd=5.92 ps=5.92 $ LVT: fits below the tail at ss_cold and 1.7 V; w 4/3 as xmnp
xmpn dp2 inn sp vdd sky130_fd_pr__pfet_01v8_lvt w=2.67 l=1 ad=0.77 as=0.77 pd=5.92 ps=5.92 $ matched to xmpp

* boosting capacitor between the pair sources
xcb sn sp sky130_fd_pr__cap_mim_m3_1 w=18.11 l=18.11 $ CB 0.67 pF, 4/3 of 0.5 pF: the burst k*CB*dV follows the 6.4 pC step

* output mirrors, 1:k, fingers 4/3 of the 1.5 pF design's
xmdp1 dn1 dn1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.33 l=0.25 ad=0.39 as=0.39 pd=3.24 ps=3.24 $ fast diode; standard Vt and l 0.25 keep the off mirror below 1 nA at ff_hot
xmop1 outp dn1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.33 l=0.25 m=30 ad=0.39 as=0.39 pd=3.24 ps=3.24 $ k = 30 copies of the diode
xmdp2 dn2 dn2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.33 l=0.25 ad=0.39 as=0.39 pd=3.24 ps=3.24 $ as xmdp1
xmop2 outn dn2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.33 l=0.25 m=30 ad=0.39 as=0.39 pd=3.24 ps=3.24 $ as xmop1
xmdn1 dp1 dp1 vss vss sky130_fd_pr__nfet_01v8 w=0.67 l=0.15 ad=0.19 as=0.19 pd=1.92 ps=1.92 $ fast diode, standard Vt for low leakage
xmon1 outp dp1 vss vss sky130_fd_pr__nfet_01v8 w=0.67 l=0.15 m=30 ad=0.19 as=0.19 pd=1.92 ps=1.92 $ k = 30 copies of the diode
xmdn2 dp2 dp2 vss vss sky130_fd_pr__nfet_01v8 w=0.67 l=0.15 ad=0.19 as=0.19 pd=1.92 ps=1.92 $ as xmdn1
xmon2 outn dp2 vss vss sky130_fd_pr__nfet_01v8 w=0.67 l=0.15 m=30 ad=0.19 as=0.19 pd=1.92 ps=1.92 $ as xmon1

.ends sre1
