Model: summing-node parasitic capacitance of both integrators in p2
.include ../../spice/sc1.spice
.include ../../spice/ota1.spice
.include ../../spice/sre1.spice
.include ../../spice/sc2.spice
.include ../../spice/ota2.spice
.include ../../spice/bias.spice

vdd vdd 0 {vdd}

* mode pins: power-down off, low power by the lp parameter
vpd pd 0 0
vlp lp 0 {lp*vdd}
.param lp=0

vcm vcm 0 0.9
vrefp refp 0 1.3
vrefn refn 0 0.5
vbref vbref 0 0.7

* held in p2 with rp
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0
vrp rp 0 {vdd}
vrpb rpb 0 0
vrn rn 0 0
vrnb rnb 0 {vdd}
vrst rst 0 0
vrstb rstb 0 {vdd}

xbias vdd 0 vcm vcmi ib_ota1 ib_sre1 ib_ota2 pd lp bias

* Each summing node is driven in antiphase and the outputs are held, so the drive sees Ci, the
* switched-in Cs (and Cd), the amplifier's and the enhancer's inputs and the wiring. The OTA's
* own cmfb input sits at its ib node, where the output common mode is at VCM.
vg1p gp1 0 dc 0.77 ac 0.5 180
vg1n gn1 0 dc 0.77 ac 0.5
xsc1 vdd 0 vcm vcm vcm vcm refp refn vcm vcmi p1 p1b p1 p1b p2 p2b p2 p2b rp rpb rn rnb rst rstb gp1 gn1 vbref vbref vcm vcm sc1
xota1 vdd 0 gp1 gn1 vcm vcm ib_ota1 ib_ota1 ota1
xsre1 vdd 0 gp1 gn1 vcm vcm ib_sre1 sre1

vg2p sump2 0 dc 0.77 ac 0.5
vg2n sumn2 0 dc 0.77 ac 0.5 180
xsc2 vdd 0 vcm vcm vcm vcm refp refn vcm vcmi p1 p1b p1 p1b p2 p2b p2 p2b rp rpb rn rnb rst rstb sump2 sumn2 vbref vbref sc2
xota2 vdd 0 sumn2 sump2 vcm vcm ib_ota2 ib_ota2 ota2

* The same cells alone with the outputs driven and the summing nodes held: the current is Ci's.
vo1p o1p 0 dc 0.9 ac 0.5
vo1n o1n 0 dc 0.9 ac 0.5 180
vh1p h1p 0 0.77
vh1n h1n 0 0.77
xci1 vdd 0 vcm vcm o1p o1n vcm vcm vcm vcmi p1 p1b p1 p1b p2 p2b p2 p2b rp rpb rn rnb rst rstb h1p h1n vbref vbref vcm vcm sc1
vo2p o2p 0 dc 0.9 ac 0.5
vo2n o2n 0 dc 0.9 ac 0.5 180
vh2p h2p 0 0.77
vh2n h2n 0 0.77
xci2 vdd 0 vcm vcm o2p o2n vcm vcm vcm vcmi p1 p1b p1 p1b p2 p2b p2 p2b rp rpb rn rnb rst rstb h2p h2n vbref vbref sc2

.control
ac lin 1 1meg 1meg
let omega = 2*pi*1e6
let total1 = abs(imag(i(vg1n)))/(0.5*omega)
let total2 = abs(imag(i(vg2p)))/(0.5*omega)
let ci1 = abs(imag(i(vh1n)))/(0.5*omega)
let ci2 = abs(imag(i(vh2p)))/(0.5*omega)
echo sumcap_point $&total1 $&ci1 $&total2 $&ci2
.endc
.end
