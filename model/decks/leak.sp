Model: off current into the summing nodes of both integrators' switched-capacitor cells
.include ../../spice/sc1.spice
.include ../../spice/sc2.spice

vdd vdd 0 {vdd}
vcm vcm 0 0.9
vcmi vcmi 0 0.77
vbref vbref 0 0.7
vrefp refp 0 1.3
vrefn refn 0 0.5

* held in p1, as in the hold phase, with reset and both references off
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}
vrp rp 0 0
vrpb rpb 0 {vdd}
vrn rn 0 0
vrnb rnb 0 {vdd}
vrst rst 0 0
vrstb rstb 0 {vdd}

* Summing nodes held at VCMI by sources whose currents are read, outputs at VCM +- vod/2.
.param vod=0
vo1p o1p 0 {0.9 + vod/2}
vo1n o1n 0 {0.9 - vod/2}
vs1p s1p 0 0.77
vs1n s1n 0 0.77
vc1 cm1 0 0.7
xsc1 vdd 0 vcm vcm o1p o1n refp refn vcm vcmi p1 p1b p1 p1b p2 p2b p2 p2b rp rpb rn rnb rst rstb s1p s1n cm1 vbref vcm vcm sc1

vo2p o2p 0 {0.9 + vod/2}
vo2n o2n 0 {0.9 - vod/2}
vs2p s2p 0 0.77
vs2n s2n 0 0.77
vc2 cm2 0 0.7
xsc2 vdd 0 vcm vcm o2p o2n refp refn vcm vcmi p1 p1b p1 p1b p2 p2b p2 p2b rp rpb rn rnb rst rstb s2p s2n cm2 vbref sc2

.control
foreach level -0.7 0.7
  alterparam vod = $level
  reset
  op
  echo leak_point $level $&i(vs1p) $&i(vs1n) $&i(vs2p) $&i(vs2n)
end
.endc
.end
