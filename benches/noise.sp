First integrator noise estimate: OTA input noise from .noise, its split by device, p2 loop crossover
.include ../spice/tgate.spice
.include ../spice/sc1.spice
.include ../spice/ota1.spice
.include ../spice/sre1.spice
.include ../spice/cmfb1.spice
.include ../spice/int1.spice
.include ../spice/bias.spice

* supplies and references
vdd vdd 0 {vdd}

* mode pins: power-down off, low power by the lp parameter
vpd pd 0 0
vlp lp 0 {lp*vdd}
.param lp=0

vcm vcm 0 0.9
vrefp refp 0 1.3
vrefn refn 0 0.5
vinp inp 0 0.9
vinn inn 0 0.9

* a bias block for the loop and one for the open-loop copy, with their own noise;
* each ib_ota2 output into a diode like ota2's
xbias vdd 0 vcm vcmi ib_ota ib_sre ib_ota2 pd lp bias
xdiode2 ib_ota2 ib_ota2 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnbias vdd 0 vcm nvcmi nib_ota nib_sre nib_ota2 pd lp bias
xndiode2 nib_ota2 nib_ota2 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* phases held in p2
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp1d p1d 0 0
vp1db p1db 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0
vp2d p2d 0 {vdd}
vp2db p2db 0 0
vrp rp 0 {vdd}
vrpb rpb 0 0
vrn rn 0 0
vrnb rnb 0 {vdd}
vrst rst 0 0
vrstb rstb 0 {vdd}

* p2 loop, opened at the OTA outputs for its crossover
xcore vdd 0 inp inn yp yn refp refn vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb rst rstb ib_ota gp gn vdd xp xn cmfb vcm vcm int1_core
xsre vdd 0 gp gn yp yn ib_sre sre1
vprp yp xp dc 0 ac 0
vprn yn xn dc 0 ac 0
iinp 0 xp dc 0 ac 0
iinn 0 xn dc 0 ac 0

* Inductors close the floating nodes at DC alone, as in the loop bench.
vlvl yp lsp dc 0.13
vlvn yn lsn dc 0.13
lgn lsp gn 1e9
lgp lsn gp 1e9
* The setter follows ib_ota from no lower than 0.4 V: below ground it turns the CMFB node's reset
* switch on, which pulls ib_ota down with it into a dead operating point (ss_cold, Magic's sc1).
bcm bcm 0 v = max(v(ib_ota), 0.4) + (v(yp) + v(yn))/2 - 0.9
lcm bcm cmfb 1e9

* next stage load, Cs2 in p2 to vcm
xlcp lbp ltp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xlcn lbn ltn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xlvp lbp vcm vdd 0 vdd 0 tgate wn=1 wp=2
xlvn lbn vcm vdd 0 vdd 0 tgate wn=1 wp=2
xlgp ltp vcmi vdd 0 vdd 0 tgate wn=1 wp=2
xlgn ltn vcmi vdd 0 vdd 0 tgate wn=1 wp=2

* OTA and enhancer for .noise: open loop, inputs held at DC by inductors and at AC by 1 F
xotan vdd 0 ngp ngn nop non ncm nib_ota ota1
xsren vdd 0 ngp ngn nop non nib_sre sre1
vnin ngp agp dc 0 ac 1
vsh nop nsp dc 0.13
vsn non nsn dc 0.13
lnp nsp ngn 1e9
lnn nsn agp 1e9
cagp agp 0 1
cngn ngn 0 1
bncm bncm 0 v = v(nib_ota) + (v(nop) + v(non))/2 - 0.9
lncm bncm ncm 1e9
xnlp nop 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xnln non 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* keeps the operating point off a dead state in which the CMFB node sits below ground and
* the reset switch on it carries ib away
.nodeset v(ib_ota)=0.7 v(ib_sre)=0.7 v(cmfb)=0.7 v(nib_ota)=0.7 v(nib_sre)=0.7 v(ncm)=0.7

.control
* input-referred noise of the OTA with its enhancer
noise v(nop,non) vnin dec 20 1 100meg
setplot noise1
wrdata inoise.txt inoise_spectrum

* the signal band again, with each device's share for the split by group
noise v(nop,non) vnin dec 5 1 10k 1
setplot noise3
set filetype = ascii
write band.raw

save xp xn yp yn i(vprp) i(vprn)

* p2 differential loop, voltage then current injection
alter vprp acmag = 0.5
alter vprn acmag = 0.5
alter @vprn[acphase] = 180
ac dec 20 1k 10g
let vx = v(xp) - v(xn)
let vy = v(yp) - v(yn)
set voltage_run = $curplot
alter vprp acmag = 0
alter vprn acmag = 0
alter iinp acmag = 1
alter iinn acmag = 1
alter @iinn[acphase] = 180
ac dec 20 1k 10g
let ip = -(i(vprp) - i(vprn))/2
wrdata loop_p2_dm.txt {$voltage_run}.vx {$voltage_run}.vy ip

.endc
.end
