Model: reset-switch off current into the summing nodes of both integrators
.include ../../spice/rswitch.spice

vdd vdd 0 {vdd}
vcm vcm 0 0.9
vcmi vcmi 0 0.77
vbref vbref 0 0.7
vrst rst 0 0
vrstb rstb 0 {vdd}

* Summing nodes held at VCMI by sources whose currents are read, outputs at VCM +- vod/2.
.param vod=0
vo1p o1p 0 {0.9 + vod/2}
vo1n o1n 0 {0.9 - vod/2}
vs1p s1p 0 0.77
vs1n s1n 0 0.77
xr1 s1p s1n o1p o1n cm1 vcmi vcm vbref rst rstb vdd 0 rswitch wsum=48 nfsum=4 wout=40 nfout=4 wcm=4
vc1 cm1 0 0.7

vo2p o2p 0 {0.9 + vod/2}
vo2n o2n 0 {0.9 - vod/2}
vs2p s2p 0 0.77
vs2n s2n 0 0.77
xr2 s2p s2n o2p o2n cm2 vcmi vcm vbref rst rstb vdd 0 rswitch wsum=8 nfsum=1 wout=10 nfout=1 wcm=1
vc2 cm2 0 0.7

.control
foreach level -0.7 0.7
  alterparam vod = $level
  reset
  op
  echo leak_point $level $&i(vs1p) $&i(vs1n) $&i(vs2p) $&i(vs2n)
end
.endc
.end
