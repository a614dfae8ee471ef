ota1 DC gain over its output range, with the enhancer on its outputs
.include ../spice/ota1.spice
.include ../spice/sre1.spice
.include ../spice/bias.spice

vdd vdd 0 {vdd}

* mode pins: power-down off, low power by the lp parameter
vpd pd 0 0
vlp lp 0 {lp*vdd}
.param lp=0

vcm vcm 0 0.9

* bias block; ib_ota2 into a diode like ota2's
xbias vdd 0 vcm vcmi ib_ota ib_sre ib_ota2 pd lp bias
xdiode2 ib_ota2 ib_ota2 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Open loop at AC, closed at DC: inductors feed each output back to the opposite input, shifted
* down by VCM - VCMI and by half the differential output asked for, and 1 F holds the inputs at AC.
.param vod=0
xota vdd 0 gp gn op on cmfb ib_ota ota1
xsre vdd 0 gp gn op on ib_sre sre1
vin gp agp dc 0 ac 1
cagp agp 0 1
cgn gn 0 1
bshp shp 0 v = v(op) - v(vcm) + v(vcmi) - vod/2
bshn shn 0 v = v(on) - v(vcm) + v(vcmi) + vod/2
lfp shp gn 1e9
lfn shn agp 1e9

* ideal common-mode loop on the sink gates
bcm bcm 0 v = v(ib_ota) + (v(op) + v(on))/2 - v(vcm)
lcm bcm cmfb 1e9

* load of the integrator output: Ci1 in series with Cs1 and the next stage
xclp op 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcln on 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.nodeset v(ib_ota)=0.7 v(ib_sre)=0.7 v(cmfb)=0.7

.control
* output from VCM - 0.35 V to VCM + 0.35 V on each side, 15 points
set lowest = 1000
let index = 0
while index < 15
  let target = -0.72 + 0.72*index/7
  alterparam vod = $&target
  reset
  op
  let side = v(op) - v(vcm)
  set output = $&side
  ac lin 1 10 10
  let gain = db(mag(v(op) - v(on)))
  echo output $output gain $&gain
  if gain < $lowest
    set lowest = $&gain
  end
  let index = index + 1
end
let gain_db = $lowest
print gain_db
.endc
.end
