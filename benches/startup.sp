bias start-up after a supply ramp, then top-plate kicks on vcmi
.include ../spice/bias.spice
.include ../spice/tgate.spice

.param period=488.28125n

* supply ramp and references
vsup sup 0 pwl(0 0 1u {vdd})
rsup sup vdd 10
vref vcmsrc 0 0.9
rvcm vcmsrc vcm 100

* mode pins: power-down off, low power by the lp parameter
vpd pd 0 0
vlp lp 0 {lp*vdd}
.param lp=0

xbias vdd 0 vcm vcmi ib1 ib2 ib3 pd lp bias

* consumers: NMOS diodes behind ammeters
va1 ib1 d1 0
va2 ib2 d2 0
va3 ib3 d3 0
xd1 d1 d1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2 d2 d2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd3 d3 d3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
cl1 d1 0 20f
cl2 d2 0 20f
cl3 d3 0 20f
cl4 vcmi 0 20f

* from 15 us: 3 pF of top plates, charged to 0.82 V in p2 and shared onto vcmi in p1
vp1 p1src 0 pulse(0 {vdd} 15u 1n 1n {period/2-4n} {period})
vp1b p1bsrc 0 pulse({vdd} 0 15u 1n 1n {period/2-4n} {period})
vp2 p2src 0 pulse(0 {vdd} {15u+period/2} 1n 1n {period/2-4n} {period})
vp2b p2bsrc 0 pulse({vdd} 0 {15u+period/2} 1n 1n {period/2-4n} {period})
rp1 p1src p1 100
rp1b p1bsrc p1b 100
rp2 p2src p2 100
rp2b p2bsrc p2b 100
vkick kicksrc 0 0.82
rkick kicksrc kick 100
xtop top 0 sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7
xs1 top vcmi p1 p1b vdd 0 tgate wn=4 wp=8
xs2 top kick p2 p2b vdd 0 tgate wn=4 wp=8

.save v(vcmi) i(va1) i(va2) i(va3) i(vsup) v(xbias.st)
.control
tran 5n 20u 0 5n

* start-up, judged against the values at 14.9 us
let i1 = i(va1)
let i2 = i(va2)
let i3 = i(va3)
meas tran f1 find i(va1) at=14.9u
meas tran f2 find i(va2) at=14.9u
meas tran f3 find i(va3) at=14.9u
meas tran fv find v(vcmi) at=14.9u
meas tran fdd find i(vsup) at=14.9u
meas tran fst find v(xbias.st) at=14.9u
let early = time lt 14.9u
let bad1 = abs(i1 - f1) gt 0.01*abs(f1)
let bad2 = abs(i2 - f2) gt 0.01*abs(f2)
let bad3 = abs(i3 - f3) gt 0.01*abs(f3)
let badv = abs(v(vcmi) - fv) gt 5m
let bad = (bad1 + bad2 + bad3 + badv) * early
let start_us = vecmax(time * (bad gt 0)) * 1e6
let ib_ota1_ua = f1 * 1e6
let ib_sre1_ua = f2 * 1e6
let ib_ota2_ua = f3 * 1e6
let vcmi_v = fv
let idd_ua = -fdd * 1e6
let vst_v = fst

* last kick: p1 of cycle 9 after 15 us
let period = 488.28125n
let tk = 15u + 9*period
let tk100 = tk + 101n
let tkend = tk + period/2 - 5n
meas tran vbase find v(vcmi) at=$&tk
meas tran vpeak max v(vcmi) from=$&tk to=$&tkend
meas tran v100 find v(vcmi) at=$&tk100
meas tran vend find v(vcmi) at=$&tkend
let kick_mv = (vpeak - vbase) * 1e3
let kick_100ns_mv = (v100 - vbase) * 1e3
let vcmi_p1_end_v = vend

print start_us
print ib_ota1_ua
print ib_sre1_ua
print ib_ota2_ua
print vcmi_v
print idd_ua
print vst_v
print kick_mv
print kick_100ns_mv
print vcmi_p1_end_v
.endc
.end
