Charge transfer of sc1 and sc2 around ideal amplifiers: a1, b1, a2, b2 and the settling of each transfer
.include ../spice/sc1.spice
.include ../spice/sc2.spice

.param half=244.14n

* supplies and references
vdd vdd 0 {vdd}
vcms vcms 0 0.9
rcm vcms vcm 10
vcmis vcmis 0 0.77
rcmi vcmis vcmi 10
vrps vrps 0 1.3
rrp vrps refp 10
vrns vrns 0 0.5
rrn vrns refn 10
vbref vbref 0 0.7
vmid mid 0 0.9

* Ideal amplifiers hold the summing nodes, so each output step is the charge that the cell itself
* moves. Each is a transconductor into one pole (gain 1e5, 2 GHz gain-bandwidth) that drives the
* outputs in antiphase about VCM; without the pole the loop through Ci has no dynamics, and ngspice
* takes femtosecond steps.
gamp1 0 amp1 gp1 gn1 1m
ramp1 amp1 0 1e8
camp1 amp1 0 80f
eop1 outp1 mid amp1 0 1
eon1 outn1 mid 0 amp1 1
gamp2 0 amp2 sumn2 sump2 1m
ramp2 amp2 0 1e8
camp2 amp2 0 80f
eop2 outp2 mid amp2 0 1
eon2 outn2 mid 0 amp2 1
vcm1 cmfb1 0 0.7
vcm2 cmfb2 0 0.7

* inputs: both cells sample +-0.4 V differential, sc1 behind 50 ohm and sc2 behind 300 ohm, as
* from ota1; sc1's DAC-only units sample VCM
vin1p vin1p 0 pwl(0 1.1 {3*half+100n} 1.1 {3*half+101n} 0.7)
rinp1 vin1p inp1 50
vin1n vin1n 0 pwl(0 0.7 {3*half+100n} 0.7 {3*half+101n} 1.1)
rinn1 vin1n inn1 50
vin2p vin2p 0 pwl(0 1.1 {3*half+100n} 1.1 {3*half+101n} 0.7)
rinp2 vin2p inp2 300
vin2n vin2n 0 pwl(0 0.7 {3*half+100n} 0.7 {3*half+101n} 1.1)
rinn2 vin2n inn2 300

* Three cycles after a reset in p1: p2 with rp, p2 with rn, then p2 with rp held for 2 us, whose
* end stands for the settled value of the last transfer. At 125 C the summing nodes' leakage over
* those 2 us adds some tens of ppm, which the figure keeps. Both inputs turn from +0.4 V to -0.4 V
* in the second p2, while the sampling switches are open.
.param long=2u
vp1 p1s 0 pwl(0 {vdd} 238n {vdd} 239n 0 {2*half-1n} 0 {2*half} {vdd} {2*half+238n} {vdd} {2*half+239n} 0
+ {4*half-1n} 0 {4*half} {vdd} {4*half+238n} {vdd} {4*half+239n} 0)
vp1d p1ds 0 pwl(0 {vdd} 240n {vdd} 241n 0 {2*half-1n} 0 {2*half} {vdd} {2*half+240n} {vdd} {2*half+241n} 0
+ {4*half-1n} 0 {4*half} {vdd} {4*half+240n} {vdd} {4*half+241n} 0)
vp2 p2s 0 pwl(0 0 {half-1n} 0 {half} {vdd} {half+238n} {vdd} {half+239n} 0 {3*half-1n} 0 {3*half} {vdd}
+ {3*half+238n} {vdd} {3*half+239n} 0 {5*half-1n} 0 {5*half} {vdd} {5*half+long} {vdd} {5*half+long+1n} 0)
vp2d p2ds 0 pwl(0 0 {half-1n} 0 {half} {vdd} {half+240n} {vdd} {half+241n} 0 {3*half-1n} 0 {3*half} {vdd}
+ {3*half+240n} {vdd} {3*half+241n} 0 {5*half-1n} 0 {5*half} {vdd} {5*half+long} {vdd} {5*half+long+1n} 0)
vrp rps 0 pwl(0 0 {half-1n} 0 {half} {vdd} {half+240n} {vdd} {half+241n} 0
+ {5*half-1n} 0 {5*half} {vdd} {5*half+long} {vdd} {5*half+long+1n} 0)
vrn rns 0 pwl(0 0 {3*half-1n} 0 {3*half} {vdd} {3*half+240n} {vdd} {3*half+241n} 0)
vrst rsts 0 pwl(0 {vdd} 200n {vdd} 201n 0)
bp1b p1bs 0 v = {vdd} - v(p1s)
bp1db p1dbs 0 v = {vdd} - v(p1ds)
bp2b p2bs 0 v = {vdd} - v(p2s)
bp2db p2dbs 0 v = {vdd} - v(p2ds)
brpb rpbs 0 v = {vdd} - v(rps)
brnb rnbs 0 v = {vdd} - v(rns)
brstb rstbs 0 v = {vdd} - v(rsts)
rp1 p1s p1 20
rp1b p1bs p1b 20
rp1d p1ds p1d 20
rp1db p1dbs p1db 20
rp2 p2s p2 20
rp2b p2bs p2b 20
rp2d p2ds p2d 20
rp2db p2dbs p2db 20
rrps rps rp 20
rrpb rpbs rpb 20
rrns rns rn 20
rrnb rnbs rnb 20
rrst rsts rst 20
rrstb rstbs rstb 20

xsc1 vdd 0 inp1 inn1 outp1 outn1 refp refn vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb rst rstb gp1 gn1 cmfb1 vbref vcm vcm sc1
xsc2 vdd 0 inp2 inn2 outp2 outn2 refp refn vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb rst rstb sump2 sumn2 cmfb2 vbref sc2

.control
save outp1 outn1 outp2 outn2
tran 0.1n 3.23u 0 0.5n
let vod1 = v(outp1) - v(outn1)
let vod2 = v(outp2) - v(outn2)

* each p2 against the end of the p1 before it; the phase ends at half + 238 ns
foreach cycle 1 3 5
  let before = {$cycle}*244.14e-9 - 3e-9
  let after = {$cycle}*244.14e-9 + 237e-9
  meas tran b1_$cycle find vod1 at=$&before
  meas tran e1_$cycle find vod1 at=$&after
  meas tran b2_$cycle find vod2 at=$&before
  meas tran e2_$cycle find vod2 at=$&after
end
meas tran f1 find vod1 at=3.215e-6
meas tran f2 find vod2 at=3.215e-6

* Each ratio is the difference of two transfers that differ in one step alone, so the charge that
* the switches inject, the same in every cycle, drops out.
let step1_1 = e1_1 - b1_1
let step1_3 = e1_3 - b1_3
let step1_5 = e1_5 - b1_5
let a1 = abs(step1_1 - step1_3)/1.6
let b1 = abs(step1_1 - step1_5)/0.8
let step2_1 = e2_1 - b2_1
let step2_3 = e2_3 - b2_3
let step2_5 = e2_5 - b2_5
let a2 = abs(step2_1 - step2_5)/0.8
let b2 = abs(step2_1 - step2_3)/1.6

* error of the last transfer at the end of the phase against its settled value
let settle1_ppm = 1e6*abs(e1_5 - f1)/abs(f1 - b1_5)
let settle2_ppm = 1e6*abs(e2_5 - f2)/abs(f2 - b2_5)
print a1 b1 a2 b2 settle1_ppm settle2_ppm
.endc
.end
