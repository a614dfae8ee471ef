Settling time reduction by the slew-rate enhancer
.include ../spice/tgate.spice
.include ../spice/sc1.spice
.include ../spice/ota1.spice
.include ../spice/sre1.spice
.include ../spice/cmfb1.spice
.include ../spice/int1.spice
.include ../spice/bias.spice

.param half=244.14n

* supplies and references; each integrator has its own source resistors
vdd vdd 0 {vdd}

* mode pins: power-down off, low power by the lp parameter
vpd pd 0 0
vlp lp 0 {lp*vdd}
.param lp=0

vcms vcms 0 0.9
rcm vcms vcm 10
rbcm vcms bvcm 10
* The reference pins carry VCM +- 0.8 V here, so that the integrating phase moves each bottom plate by 1.6 V.
vrps vrps 0 1.7
rrp vrps refp 10
rbrp vrps brefp 10
vrns vrns 0 0.1
rrn vrns refn 10
rbrn vrns brefn 10

* a bias block for each integrator; ib_ota2 into a diode like ota2's
xbias vdd 0 vcm vcmi ib_ota ib_sre ib_ota2 pd lp bias
xdiode2 ib_ota2 ib_ota2 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbbias vdd 0 bvcm bvcmi bib_ota bib_sre bib_ota2 pd lp bias
xbdiode2 bib_ota2 bib_ota2 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* input: VCM in the first cycle, then VCM +- 0.8 V
vinps vinps 0 pwl(0 0.9 300n 0.9 301n 1.7)
rinp vinps inp 50
rbinp vinps binp 50
vinns vinns 0 pwl(0 0.9 300n 0.9 301n 0.1)
rinn vinns inn 50
rbinn vinns binn 50

* phases: p1 from t = 0, p2 from 243 ns, 2 ns dead time; rp in the first p2 (q = 1), rn in the second (q = 0)
vp1 p1s 0 pulse(0 {vdd} -1n 1n 1n 238n {2*half})
vp1b p1bs 0 pulse({vdd} 0 -1n 1n 1n 238n {2*half})
vp1d p1ds 0 pulse(0 {vdd} -1n 1n 1n 240n {2*half})
vp1db p1dbs 0 pulse({vdd} 0 -1n 1n 1n 240n {2*half})
vp2 p2s p2i pulse(0 {vdd} {half-1n} 1n 1n 238n {2*half})
vp2b p2bs p2bi pulse({vdd} 0 {half-1n} 1n 1n 238n {2*half})
vp2d p2ds p2di pulse(0 {vdd} {half-1n} 1n 1n 240n {2*half})
vp2db p2dbs p2dbi pulse({vdd} 0 {half-1n} 1n 1n 240n {2*half})
* p2 also holds at the operating point and opens in the first nanosecond, so the operating point
* ties the OTA inputs to VCMI, the outputs to VCM and the CMFB node to its reference.
vp2i p2i 0 pwl(0 {vdd} 1n 0)
vp2bi p2bi 0 pwl(0 {-vdd} 1n 0)
vp2di p2di 0 pwl(0 {vdd} 1n 0)
vp2dbi p2dbi 0 pwl(0 {-vdd} 1n 0)
vrp rps 0 pwl(0 0 {half-1n} 0 {half} {vdd} {half+240n} {vdd} {half+241n} 0)
vrpb rpbs 0 pwl(0 {vdd} {half-1n} {vdd} {half} 0 {half+240n} 0 {half+241n} {vdd})
vrn rns 0 pwl(0 0 {3*half-1n} 0 {3*half} {vdd} {3*half+240n} {vdd} {3*half+241n} 0)
vrnb rnbs 0 pwl(0 {vdd} {3*half-1n} {vdd} {3*half} 0 {3*half+240n} 0 {3*half+241n} {vdd})
vrst rst 0 0
vrstb rstb 0 {vdd}
rp1 p1s p1 20
rbp1 p1s bp1 20
rp1b p1bs p1b 20
rbp1b p1bs bp1b 20
rp1d p1ds p1d 20
rbp1d p1ds bp1d 20
rp1db p1dbs p1db 20
rbp1db p1dbs bp1db 20
rp2 p2s p2 20
rbp2 p2s bp2 20
rp2b p2bs p2b 20
rbp2b p2bs bp2b 20
rp2d p2ds p2d 20
rbp2d p2ds bp2d 20
rp2db p2dbs p2db 20
rbp2db p2dbs bp2db 20
rrps rps rp 20
rbrps rps brp 20
rrpb rpbs rpb 20
rbrpb rpbs brpb 20
rrns rns rn 20
rbrns rns brn 20
rrnb rnbs rnb 20
rbrnb rnbs brnb 20

xdut vdd 0 inp inn outp outn refp refn vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb rst rstb ib_ota ib_sre inp inn int1_levels
xbare vdd 0 binp binn boutp boutn brefp brefn bvcm bvcmi bp1 bp1b bp1d bp1db bp2 bp2b bp2d bp2db brp brpb brn brnb rst rstb bib_ota bib_sre binp binn int1_bare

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

* the same load on the integrator without the enhancer
xblcp blbp bltp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xblcn blbn bltn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xblsp boutp blbp bp1d bp1db vdd 0 tgate wn=1 wp=2
xblsn boutn blbn bp1d bp1db vdd 0 tgate wn=1 wp=2
xbltp bltp bvcmi bp1 bp1b vdd 0 tgate wn=1 wp=2
xbltn bltn bvcmi bp1 bp1b vdd 0 tgate wn=1 wp=2
xblvp blbp bvcm bp2d bp2db vdd 0 tgate wn=1 wp=2
xblvn blbn bvcm bp2d bp2db vdd 0 tgate wn=1 wp=2
xblgp bltp bvcmi bp2 bp2b vdd 0 tgate wn=1 wp=2
xblgn bltn bvcmi bp2 bp2b vdd 0 tgate wn=1 wp=2

.control
save v(outp) v(outn) v(boutp) v(boutn)
* Steps of up to 0.5 ns where the waveform is smooth halve the run time, and moved the 100 ppm
* crossing by under 0.1 ns against 0.1 ns steps at tt, ss_cold and ff_cold.
tran 0.1n 972n 0 0.5n
let vod = v(outp) - v(outn)
let bvod = v(boutp) - v(boutn)
meas tran vod_after find vod at=969n
meas tran bare_vod_after find bvod at=969n
wrdata with.txt vod
wrdata without.txt bvod
.endc
.end
