First integrator settling with the slew-rate enhancer
.include ../spice/tgate.spice
.include ../spice/sc1.spice
.include ../spice/ota1.spice
.include ../spice/sre1.spice
.include ../spice/cmfb1.spice
.include ../spice/int1.spice
.include ../spice/bias.spice

.param rate=1
.param half={244.14n/rate}
.csparam half={half}

* supplies and references
vdd vdd 0 {vdd}

* mode pins: power-down off, low power by the lp parameter
vpd pd 0 0
vlp lp 0 {lp*vdd}
.param lp=0

vcms vcms 0 0.9
rcm vcms vcm 10
* The reference pins carry VCM +- 0.8 V here, so that the integrating phase moves each bottom plate by 1.6 V.
vrps vrps 0 1.7
rrp vrps refp 10
vrns vrns 0 0.1
rrn vrns refn 10

* bias block: OTA and enhancer currents and VCMI; ib_ota2 into a diode like ota2's
xbias vdd 0 vcm vcmib ib_ota ib_sre ib_ota2 pd lp bias
xdiode2 ib_ota2 ib_ota2 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* With incm, a running integrator holds the OTA inputs at VCMI - incm, and two cycles alone move
* them only a third of the way there (Ci is 4 Cs). vcmi is shifted at the operating point to start there.
vshift vcmi vcmib pwl(0 {-incm} 1n 0)

* input: VCM + incm in the first cycle, then +- 0.8 V around it
.param incm=0
vinps vinps 0 pwl(0 {0.9+incm} {300n/rate} {0.9+incm} {300n/rate+1n} {1.7+incm})
rinp vinps inp 50
vinns vinns 0 pwl(0 {0.9+incm} {300n/rate} {0.9+incm} {300n/rate+1n} {0.1+incm})
rinn vinns inn 50

* phases: p1 from t = 0, p2 from half - 1 ns, 2 ns dead time; rp in the first p2 (q = 1), rn in the second (q = 0)
vp1 p1s 0 pulse(0 {vdd} -1n 1n 1n {half-6.14n} {2*half})
vp1b p1bs 0 pulse({vdd} 0 -1n 1n 1n {half-6.14n} {2*half})
vp1d p1ds 0 pulse(0 {vdd} -1n 1n 1n {half-4.14n} {2*half})
vp1db p1dbs 0 pulse({vdd} 0 -1n 1n 1n {half-4.14n} {2*half})
vp2 p2s p2i pulse(0 {vdd} {half-1n} 1n 1n {half-6.14n} {2*half})
vp2b p2bs p2bi pulse({vdd} 0 {half-1n} 1n 1n {half-6.14n} {2*half})
vp2d p2ds p2di pulse(0 {vdd} {half-1n} 1n 1n {half-4.14n} {2*half})
vp2db p2dbs p2dbi pulse({vdd} 0 {half-1n} 1n 1n {half-4.14n} {2*half})
* p2 also holds at the operating point and opens in the first nanosecond, so the operating point
* ties the OTA inputs to VCMI, the outputs to VCM and the CMFB node to its reference.
vp2i p2i 0 pwl(0 {vdd} 1n 0)
vp2bi p2bi 0 pwl(0 {-vdd} 1n 0)
vp2di p2di 0 pwl(0 {vdd} 1n 0)
vp2dbi p2dbi 0 pwl(0 {-vdd} 1n 0)
vrp rps 0 pwl(0 0 {half-1n} 0 {half} {vdd} {2*half-4.14n} {vdd} {2*half-3.14n} 0)
vrpb rpbs 0 pwl(0 {vdd} {half-1n} {vdd} {half} 0 {2*half-4.14n} 0 {2*half-3.14n} {vdd})
vrn rns 0 pwl(0 0 {3*half-1n} 0 {3*half} {vdd} {4*half-4.14n} {vdd} {4*half-3.14n} 0)
vrnb rnbs 0 pwl(0 {vdd} {3*half-1n} {vdd} {3*half} 0 {4*half-4.14n} 0 {4*half-3.14n} {vdd})
vrst rst 0 0
vrstb rstb 0 {vdd}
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

xdut vdd 0 inp inn outp outn refp refn vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb rst rstb ib_ota ib_sre inp inn int1_levels

* next stage: Cs2 of the second integrator, sampling in p1
xlcp lbp ltp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xlcn lbn ltn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xlsp outp lbp p1d p1db vdd 0 tgate wn=1 wp=2
xlsn outn lbn p1d p1db vdd 0 tgate wn=1 wp=2
xltp ltp vcmi p1 p1b vdd 0 tgate wn=1 wp=2
xltn ltn vcmi p1 p1b vdd 0 tgate wn=1 wp=2
xlvp lbp vcm p2d p2db vdd 0 tgate wn=1 wp=2
xlvn lbn vcm p2d p2db vdd 0 tgate wn=1 wp=2
xlgp ltp vcmi p2 p2b vdd 0 tgate wn=1 wp=2
xlgn ltn vcmi p2 p2b vdd 0 tgate wn=1 wp=2

.control
save v(outp) v(outn) i(v.xdut.vota) i(v.xdut.vsre) i(v.xdut.vsrep) i(v.xdut.vsren)
* Steps of up to 0.5 ns where the waveform is smooth halve the run time, and moved the 100 ppm
* crossing by under 0.1 ns against 0.1 ns steps at tt, ss_cold and ff_cold.
let stop = 4*const.half - 4.56n
let idle_from = 100n*const.half/244.14n
let idle_to = 230n*const.half/244.14n
let end = 4*const.half - 7.56n
let tail = end - 4n
let before = 3*const.half - 2.42n
tran 0.1n $&stop 0 0.5n

* idle currents in the first p1, before any step
meas tran ota_idle avg i(v.xdut.vota) from=$&idle_from to=$&idle_to
meas tran sre_idle avg i(v.xdut.vsre) from=$&idle_from to=$&idle_to

* enhancer output current over the last 4 ns of the measured p2
meas tran res_p avg i(v.xdut.vsrep) from=$&tail to=$&end
meas tran res_n avg i(v.xdut.vsren) from=$&tail to=$&end

let ota_idle_ua = 1e6*ota_idle
let sre_idle_ua = 1e6*sre_idle
let sre_static_pct = 100*sre_idle/ota_idle
let sre_residual_na = 1e9*max(abs(res_p), abs(res_n))
print ota_idle_ua sre_idle_ua sre_static_pct sre_residual_na

let vod = v(outp) - v(outn)
meas tran vod_before find vod at=$&before
meas tran vod_after find vod at=$&end
wrdata settle.txt vod
.endc
.end
