* One copy of int2 with its loop broken at the OTA outputs. The switches are held by
* DC levels (ph1, ph2, rstlevel). The probe sits between the OTA outputs (x) and the rest
* of int2 (y); polarity = -1 injects differentially, +1 in common mode.
.subckt loop_copy vdd ph1=0 ph2=0 rstlevel=0 polarity=1 vac=0 iac=0
* mode pins: power-down off, low power by the global lp parameter
vpd pd 0 0
vlp lp 0 {lp*vdd}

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
xbias vdd 0 vcm vcmi ib_ota1 ib_sre1 ib pd lp bias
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
