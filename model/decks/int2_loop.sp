Model: int2 differential loop gain in p2, for its settling time constant
.include ../../spice/int2.spice
.include ../../spice/quant.spice
.include ../../spice/bias.spice
.include ../../benches/loop2_copy.spice

vdd vdd 0 {vdd}
.param lp=0

* the p2 differential pair of the loop2 bench: voltage and current injection
xp2dmv vdd loop_copy ph2=1 polarity=-1 vac=0.5
xp2dmi vdd loop_copy ph2=1 polarity=-1 iac=1
.nodeset v(xp2dmv.ib)=0.7 v(xp2dmv.cmfb)=0.7 v(xp2dmv.yp)=0.9 v(xp2dmv.yn)=0.9
.nodeset v(xp2dmi.ib)=0.7 v(xp2dmi.cmfb)=0.7 v(xp2dmi.yp)=0.9 v(xp2dmi.yn)=0.9

.control
* a transient operating point would leave voltage across the 1 GH inductors
op
let worst = 0
foreach copy xp2dmv xp2dmi
  let across = abs(v({$copy}.cmfb_dc) - v({$copy}.cmfb_l)) + abs(v({$copy}.sump_dc) - v({$copy}.sump_l)) + abs(v({$copy}.sumn_dc) - v({$copy}.sumn_l))
  if across > worst
    let worst = across
  end
end
if worst > 1e-6
  echo "Error: the operating point is not at DC ($&worst V across the inductors)"
end

ac dec 50 1k 10g
let x = v(xp2dmv.xp) - v(xp2dmv.xn)
let y = v(xp2dmv.yp) - v(xp2dmv.yn)
let probe = (i(v.xp2dmi.vprobep) - i(v.xp2dmi.vproben))/2
wrdata loop_p2_dm.txt x y probe
.endc
.end
