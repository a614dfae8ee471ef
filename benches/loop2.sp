int2 loop gain in p1, p2 and reset, differential and common mode, by Tian's probe
.include ../spice/int2.spice
.include ../spice/quant.spice
.include ../spice/bias.spice

vdd vdd 0 {vdd}

* One copy of int2 with its loop broken at the OTA outputs. The switches are held by
* DC levels (ph1, ph2, rstlevel). The probe sits between the OTA outputs (x) and the rest
* of int2 (y); polarity = -1 injects differentially, +1 in common mode.
.subckt loop_copy vdd ph1=0 ph2=0 rstlevel=0 polarity=1 vac=0 iac=0
* references of its own, so that no injection reaches another copy
vrefp refp_src 0 1.3
rrefp refp_src refp 10
crefp refp 0 200p
vrefn refn_src 0 0.5
rrefn refn_src refn 10
crefn refn 0 200p
vcm cm_src 0 0.9
rcm cm_src vcm 10
ccm vcm 0 200p

* phases held at DC
vp1 p1_src 0 {ph1*vdd}
rp1 p1_src p1 100
vp1b p1b_src 0 {(1-ph1)*vdd}
rp1b p1b_src p1b 100
vp2 p2_src 0 {ph2*vdd}
rp2 p2_src p2 100
vp2b p2b_src 0 {(1-ph2)*vdd}
rp2b p2b_src p2b 100
vrst rst_src 0 {rstlevel*vdd}
rrst rst_src rst 100
vrstb rstb_src 0 {(1-rstlevel)*vdd}
rrstb rstb_src rstb 100
vrn rn_src 0 0
rrn rn_src rn 100
vrnb rnb_src 0 {vdd}
rrnb rnb_src rnb 100

* bias block of its own, also giving vcmi; the ota1 and sre1 outputs into diodes like theirs
xbias vdd 0 vcm vcmi ib_ota1 ib_sre1 ib bias
xdiode1 ib_ota1 ib_ota1 0 0 sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.6 ps=12.6
xdiodes ib_sre1 ib_sre1 0 0 sky130_fd_pr__nfet_01v8 w=16 l=1 nf=8 ad=4.6 as=4.6 pd=33 ps=33

* v1 from int1: its OTA output behind 300 ohm
rinp vcm inp 300
rinn vcm inn 300

* int2 around the probe, rp following p2 as if q = 1
xota vdd 0 sumn sump xp xn cmfb ib ota2
vprobep xp yp dc 0 ac {vac}
vproben xn yn dc 0 ac {polarity*vac}
iprobep 0 xp dc 0 ac {iac}
iproben 0 xn dc 0 ac {polarity*iac}
xnet vdd 0 inp inn yp yn refp refn vcm vcmi p1 p1b p1 p1b p2 p2b p2 p2b p2 p2b rn rnb rst rstb ib sump sumn cmfb int2_network
xquant vdd 0 yp yn p1 rst q qb quant
cq q 0 5f
cqb qb 0 5f

* The charge on the switched capacitors has no DC solution. These set it to the
* steady state of the clocked circuit (cmfb = vbref + output common mode - vcm, summing
* nodes at the outputs less vcm - vcmi) and are open above a few hertz. Both paths are
* cut in reset, where the reset switches tie these nodes themselves. The floor on
* v(ib) keeps the solver out of a dead state (found at sf, -40 C) in which cmfb and ib sit
* near -0.8 V and the CMFB switches, turned on by the negative nodes, carry ib into ecmfb.
ecmfb cmfb_dc 0 value={max(v(ib), 0.4) + (v(yp)+v(yn))/2 - v(vcm)}
lcmfb cmfb_dc cmfb_l 1g
rcmfb cmfb_l cmfb {1m + rstlevel*1e15}
esump sump_dc 0 value={v(yp) - v(vcm) + v(vcmi)}
lsump sump_dc sump_l 1g
rsump sump_l sump {1m + rstlevel*1e15}
esumn sumn_dc 0 value={v(yn) - v(vcm) + v(vcmi)}
lsumn sumn_dc sumn_l 1g
rsumn sumn_l sumn {1m + rstlevel*1e15}
.ends loop_copy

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
