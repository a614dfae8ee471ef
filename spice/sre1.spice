* Capacitive-boosted Nagaraj slew-rate enhancer for ota1
.subckt sre1 vdd vss inp inn outp outn ib

* bias: 10 uA into an 8-unit diode, unit 1.25 uA
xmd ib ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=8 ad=4.6 as=4.6 pd=33 ps=33 $ 8 units for 10 uA, weak inversion
xmtn sn ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=2.3 as=2.3 pd=17 ps=17 $ 4 units: Itail 5 uA, saturated at 0.1 V
xmbn1 dp1 ib vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=3 ad=1.7 as=1.7 pd=13 ps=13 $ 3 units: Ith 3.75 uA, 3/4 of Itail
xmbn2 dp2 ib vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=3 ad=1.7 as=1.7 pd=13 ps=13 $ as xmbn1
xmpb pb ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 unit for the pmos diode
xmpd pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos unit diode
xmtp sp pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=4 ad=2.3 as=2.3 pd=17 ps=17 $ 4 units: Itail 5 uA
xmbp1 dn1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=3 ad=1.7 as=1.7 pd=13 ps=13 $ 3 units: Ith 3.75 uA
xmbp2 dn2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=3 ad=1.7 as=1.7 pd=13 ps=13 $ as xmbp1

* complementary input pairs
xmnp dn1 inp sn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ LVT: fits above the tail with inputs at 0.77 V
xmnn dn2 inn sn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xmnp
xmpp dp1 inp sp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ LVT: fits below the tail at ss_cold and 1.7 V
xmpn dp2 inn sp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xmpp

* boosting capacitor between the pair sources
xcb sn sp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ CB 0.5 pF, charge burst k*CB*dV at the kick

* output mirrors, 1:k
xmdp1 dn1 dn1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast diode; standard Vt and l 0.25 keep the off mirror below 1 nA at ff_hot
xmop1 outp dn1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 m=30 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ k = 30 copies of the diode
xmdp2 dn2 dn2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmdp1
xmop2 outn dn2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 m=30 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmop1
xmdn1 dp1 dp1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ fast diode, standard Vt for low leakage
xmon1 outp dp1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=30 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ k = 30 copies of the diode
xmdn2 dp2 dp2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ as xmdn1
xmon2 outn dp2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=30 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ as xmon1

.ends sre1
