int2 loop gain in p1, p2 and reset, differential and common mode, by Tian's probe
.include ../spice/int2.spice
.include ../spice/quant.spice
.include ../spice/bias.spice

vdd vdd 0 {vdd}
.param lp=0

.include loop2_copy.spice

* voltage-injection copies (v) and current-injection copies (i), one pair a configuration
xp1dmv vdd loop_copy ph1=1 polarity=-1 vac=0.5
xp1dmi vdd loop_copy ph1=1 polarity=-1 iac=1
xp2dmv vdd loop_copy ph2=1 polarity=-1 vac=0.5
xp2dmi vdd loop_copy ph2=1 polarity=-1 iac=1
xrsdmv vdd loop_copy ph1=1 rstlevel=1 polarity=-1 vac=0.5
xrsdmi vdd loop_copy ph1=1 rstlevel=1 polarity=-1 iac=1
xp1cmv vdd loop_copy ph1=1 polarity=1 vac=1
xp1cmi vdd loop_copy ph1=1 polarity=1 iac=0.5
xp2cmv vdd loop_copy ph2=1 polarity=1 vac=1
xp2cmi vdd loop_copy ph2=1 polarity=1 iac=0.5
xrscmv vdd loop_copy ph1=1 rstlevel=1 polarity=1 vac=1
xrscmi vdd loop_copy ph1=1 rstlevel=1 polarity=1 iac=0.5

* The comparator evaluates while p1 is high. Start it decided, as it is through almost
* all of p1, rather than at its metastable point. Either decision does as a load.
.nodeset v(xp1dmv.xquant.outa)=0 v(xp1dmv.xquant.outb)={vdd}
.nodeset v(xp1dmi.xquant.outa)=0 v(xp1dmi.xquant.outb)={vdd}
.nodeset v(xrsdmv.xquant.outa)=0 v(xrsdmv.xquant.outb)={vdd}
.nodeset v(xrsdmi.xquant.outa)=0 v(xrsdmi.xquant.outb)={vdd}
.nodeset v(xp1cmv.xquant.outa)=0 v(xp1cmv.xquant.outb)={vdd}
.nodeset v(xp1cmi.xquant.outa)=0 v(xp1cmi.xquant.outb)={vdd}
.nodeset v(xrscmv.xquant.outa)=0 v(xrscmv.xquant.outb)={vdd}
.nodeset v(xrscmi.xquant.outa)=0 v(xrscmi.xquant.outb)={vdd}

* Start every copy near its running state. Without this the joint operating point failed
* at some corners and fell back to a transient one (see the check below).
.nodeset v(xp1dmv.ib)=0.7 v(xp1dmv.cmfb)=0.7 v(xp1dmv.yp)=0.9 v(xp1dmv.yn)=0.9
.nodeset v(xp1dmi.ib)=0.7 v(xp1dmi.cmfb)=0.7 v(xp1dmi.yp)=0.9 v(xp1dmi.yn)=0.9
.nodeset v(xp2dmv.ib)=0.7 v(xp2dmv.cmfb)=0.7 v(xp2dmv.yp)=0.9 v(xp2dmv.yn)=0.9
.nodeset v(xp2dmi.ib)=0.7 v(xp2dmi.cmfb)=0.7 v(xp2dmi.yp)=0.9 v(xp2dmi.yn)=0.9
.nodeset v(xrsdmv.ib)=0.7 v(xrsdmv.cmfb)=0.7 v(xrsdmv.yp)=0.9 v(xrsdmv.yn)=0.9
.nodeset v(xrsdmi.ib)=0.7 v(xrsdmi.cmfb)=0.7 v(xrsdmi.yp)=0.9 v(xrsdmi.yn)=0.9
.nodeset v(xp1cmv.ib)=0.7 v(xp1cmv.cmfb)=0.7 v(xp1cmv.yp)=0.9 v(xp1cmv.yn)=0.9
.nodeset v(xp1cmi.ib)=0.7 v(xp1cmi.cmfb)=0.7 v(xp1cmi.yp)=0.9 v(xp1cmi.yn)=0.9
.nodeset v(xp2cmv.ib)=0.7 v(xp2cmv.cmfb)=0.7 v(xp2cmv.yp)=0.9 v(xp2cmv.yn)=0.9
.nodeset v(xp2cmi.ib)=0.7 v(xp2cmi.cmfb)=0.7 v(xp2cmi.yp)=0.9 v(xp2cmi.yn)=0.9
.nodeset v(xrscmv.ib)=0.7 v(xrscmv.cmfb)=0.7 v(xrscmv.yp)=0.9 v(xrscmv.yn)=0.9
.nodeset v(xrscmi.ib)=0.7 v(xrscmi.cmfb)=0.7 v(xrscmi.yp)=0.9 v(xrscmi.yn)=0.9

.control
* When Newton, gmin and source stepping all fail, ngspice takes a transient operating point,
* which leaves voltage across the 1 GH inductors and gives false margins. Stop the run then.
op
let worst = 0
foreach copy xp1dmv xp1dmi xp2dmv xp2dmi xrsdmv xrsdmi xp1cmv xp1cmi xp2cmv xp2cmi xrscmv xrscmi
  let across = abs(v({$copy}.cmfb_dc) - v({$copy}.cmfb_l)) + abs(v({$copy}.sump_dc) - v({$copy}.sump_l)) + abs(v({$copy}.sumn_dc) - v({$copy}.sumn_l))
  if across > worst
    let worst = across
  end
end
if worst > 1e-6
  echo "Error: the operating point is not at DC ($&worst V across the inductors)"
end

ac dec 50 1k 10g

* differential: v(x) and v(y) of the voltage run, probe current of the current run
let x = v(xp1dmv.xp) - v(xp1dmv.xn)
let y = v(xp1dmv.yp) - v(xp1dmv.yn)
let probe = (i(v.xp1dmi.vprobep) - i(v.xp1dmi.vproben))/2
wrdata loop_p1_dm.txt x y probe
let x = v(xp2dmv.xp) - v(xp2dmv.xn)
let y = v(xp2dmv.yp) - v(xp2dmv.yn)
let probe = (i(v.xp2dmi.vprobep) - i(v.xp2dmi.vproben))/2
wrdata loop_p2_dm.txt x y probe
let x = v(xrsdmv.xp) - v(xrsdmv.xn)
let y = v(xrsdmv.yp) - v(xrsdmv.yn)
let probe = (i(v.xrsdmi.vprobep) - i(v.xrsdmi.vproben))/2
wrdata loop_reset_dm.txt x y probe

* common mode
let x = (v(xp1cmv.xp) + v(xp1cmv.xn))/2
let y = (v(xp1cmv.yp) + v(xp1cmv.yn))/2
let probe = i(v.xp1cmi.vprobep) + i(v.xp1cmi.vproben)
wrdata loop_p1_cm.txt x y probe
let x = (v(xp2cmv.xp) + v(xp2cmv.xn))/2
let y = (v(xp2cmv.yp) + v(xp2cmv.yn))/2
let probe = i(v.xp2cmi.vprobep) + i(v.xp2cmi.vproben)
wrdata loop_p2_cm.txt x y probe
let x = (v(xrscmv.xp) + v(xrscmv.xn))/2
let y = (v(xrscmv.yp) + v(xrscmv.yn))/2
let probe = i(v.xrscmi.vprobep) + i(v.xrscmi.vproben)
wrdata loop_reset_cm.txt x y probe
.endc
.end
