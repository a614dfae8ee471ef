Model: ota1 and ota2 DC gain over a sweep of their differential outputs
.include ../../spice/ota1.spice
.include ../../spice/sre1.spice
.include ../../spice/ota2.spice
.include ../../spice/bias.spice

vdd vdd 0 {vdd}

* mode pins: power-down off, low power by the lp parameter
vpd pd 0 0
vlp lp 0 {lp*vdd}
.param lp=0

vcm vcm 0 0.9
xbias vdd 0 vcm vcmi ib_ota ib_sre ib_ota2 pd lp bias

* Each OTA open at AC and closed at DC, as in the gain bench: inductors feed each output back to
* the opposite input, shifted by VCM - VCMI and by half the differential output asked for.
.param vod=0

* ota1 with its enhancer, loaded by Ci1 in series with Cs1 and the next stage
xota1 vdd 0 ap an aop aon acm ib_ota ota1
xsre1 vdd 0 ap an aop aon ib_sre sre1
vin1 ap aap dc 0 ac 1
caap aap 0 1
can an 0 1
bs1p s1p 0 v = v(aop) - v(vcm) + v(vcmi) - vod/2
bs1n s1n 0 v = v(aon) - v(vcm) + v(vcmi) + vod/2
l1p s1p an 1e9
l1n s1n aap 1e9
bcm1 bcm1 0 v = v(ib_ota) + (v(aop) + v(aon))/2 - v(vcm)
lcm1 bcm1 acm 1e9
xcl1p aop 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcl1n aon 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ota2, loaded by Ci2 in series with Cs2 and Cd2, and the quantizer
xota2 vdd 0 bp bn bop bon bcm ib_ota2 ota2
vin2 bp abp dc 0 ac 1
cabp abp 0 1
cbn bn 0 1
bs2p s2p 0 v = v(bop) - v(vcm) + v(vcmi) - vod/2
bs2n s2n 0 v = v(bon) - v(vcm) + v(vcmi) + vod/2
l2p s2p bn 1e9
l2n s2n abp 1e9
bcm2 bcm2 0 v = v(ib_ota2) + (v(bop) + v(bon))/2 - v(vcm)
lcm2 bcm2 bcm 1e9
xcl2p bop 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcl2n bon 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

.nodeset v(ib_ota)=0.7 v(ib_sre)=0.7 v(acm)=0.7 v(ib_ota2)=0.7 v(bcm)=0.7

.control
* differential output from -1 V to +1 V in 0.1 V steps
let index = 0
while index < 21
  let target = -1 + 0.1*index
  alterparam vod = $&target
  reset
  op
  let out1 = v(aop) - v(aon)
  let out2 = v(bop) - v(bon)
  set out1 = $&out1
  set out2 = $&out2
  ac lin 1 10 10
  let g1 = db(mag(v(aop) - v(aon)))
  let g2 = db(mag(v(bop) - v(bon)))
  echo gain_point $out1 $&g1 $out2 $&g2
  let index = index + 1
end
.endc
.end
