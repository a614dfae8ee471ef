First integrator loop gain in p1, p2 and reset, differential and common mode
.include ../spice/tgate.spice
.include ../spice/sc1.spice
.include ../spice/ota1.spice
.include ../spice/sre1.spice
.include ../spice/cmfb1.spice
.include ../spice/int1.spice
.include ../spice/bias.spice

* phase levels, 1 = asserted; alterparam sets each configuration
.param on1=1 on2=0 onr=0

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

* bias block, also giving vcmi; ib_ota2 into a diode like ota2's
xbias vdd 0 vcm vcmi ib_ota ib_sre ib_ota2 pd lp bias
xdiode2 ib_ota2 ib_ota2 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* phases held as DC levels
vp1 p1 0 {on1*vdd}
vp1b p1b 0 {(1-on1)*vdd}
vp1d p1d 0 {on1*vdd}
vp1db p1db 0 {(1-on1)*vdd}
vp2 p2 0 {on2*vdd}
vp2b p2b 0 {(1-on2)*vdd}
vp2d p2d 0 {on2*vdd}
vp2db p2db 0 {(1-on2)*vdd}
vrp rp 0 {on2*vdd}
vrpb rpb 0 {(1-on2)*vdd}
vrn rn 0 0
vrnb rnb 0 {vdd}
vrst rst 0 {onr*vdd}
vrstb rstb 0 {(1-onr)*vdd}

* integrator with the loop opened at the OTA outputs (x) ahead of everything they drive (y)
xcore vdd 0 inp inn yp yn refp refn vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb rst rstb ib_ota gp gn vdd xp xn cmfb vcm vcm int1_core
xsre vdd 0 gp gn yp yn ib_sre sre1

* Tian probes: voltage injection from x to y, current injection into x
vprp yp xp dc 0 ac 0
vprn yn xn dc 0 ac 0
iinp 0 xp dc 0 ac 0
iinn 0 xn dc 0 ac 0

* The OTA inputs and the CMFB node float at DC in p1 and p2. Huge inductors close the loops
* at DC alone, so that the operating point is that of the running integrator. In reset the
* switches tie these nodes themselves, and the inductor paths are cut.
vlvl yp lsp dc 0.13
vlvn yn lsn dc 0.13
lgn lsp lgn 1e9
lgp lsn lgp 1e9
rgn lgn gn {1m + onr*1e15}
rgp lgp gp {1m + onr*1e15}
* The setter follows ib_ota from no lower than 0.4 V: below ground it turns the CMFB node's reset
* switch on, which pulls ib_ota down with it into a dead operating point (ss_cold, Magic's sc1).
bcm bcm 0 v = max(v(ib_ota), 0.4) + (v(yp) + v(yn))/2 - 0.9
lcm bcm lcm 1e9
rcm lcm cmfb {1m + onr*1e15}

* keeps the operating point off a dead state with the bias diodes reversed
.nodeset v(ib_ota)=0.7 v(ib_sre)=0.7 v(cmfb)=0.7

* next stage: Cs2 of the second integrator, sampling in p1
xlcp lbp ltp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xlcn lbn ltn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xlsp yp lbp p1d p1db vdd 0 tgate wn=1 wp=2
xlsn yn lbn p1d p1db vdd 0 tgate wn=1 wp=2
xltp ltp vcmi p1 p1b vdd 0 tgate wn=1 wp=2
xltn ltn vcmi p1 p1b vdd 0 tgate wn=1 wp=2
xlvp lbp vcm p2d p2db vdd 0 tgate wn=1 wp=2
xlvn lbn vcm p2d p2db vdd 0 tgate wn=1 wp=2
xlgp ltp vcmi p2 p2b vdd 0 tgate wn=1 wp=2
xlgn ltn vcmi p2 p2b vdd 0 tgate wn=1 wp=2

.control
save xp xn yp yn i(vprp) i(vprn)

* configurations 1 to 3: p1, p2, reset
foreach config 1 2 3
  if $config = 1
    alterparam on1 = 1
    alterparam on2 = 0
    alterparam onr = 0
    set name = p1
  end
  if $config = 2
    alterparam on1 = 0
    alterparam on2 = 1
    alterparam onr = 0
    set name = p2
  end
  if $config = 3
    alterparam on1 = 1
    alterparam on2 = 0
    alterparam onr = 1
    set name = rst
  end
  reset

  * When Newton, gmin and source stepping all fail, ngspice takes a transient operating point,
  * which leaves voltage across the 1 GH inductors and gives false margins. Stop the run then.
  op
  let across = abs(v(lsp) - v(lgn)) + abs(v(lsn) - v(lgp)) + abs(v(bcm) - v(lcm))
  if across > 1e-6
    echo "Error: the operating point of $name is not at DC ($&across V across the inductors)"
  end
  setplot const

  * differential, then common mode; the n-side probes are turned round for the former
  foreach sign -1 1
    if $sign < 0
      let phase = 180
      set mode = dm
    else
      let phase = 0
      set mode = cm
    end

    * voltage run
    alter vprp acmag = 0.5
    alter vprn acmag = 0.5
    alter @vprn[acphase] = phase
    alter iinp acmag = 0
    alter iinn acmag = 0
    ac dec 20 1k 10g
    let vx = v(xp) + $sign*v(xn)
    let vy = v(yp) + $sign*v(yn)
    set voltage_run = $curplot

    * current run
    alter vprp acmag = 0
    alter vprn acmag = 0
    alter iinp acmag = 1
    alter iinn acmag = 1
    alter @iinn[acphase] = phase
    ac dec 20 1k 10g
    let ip = -(i(vprp) + $sign*i(vprn))/2
    set file = loop_{$name}_{$mode}.txt
    wrdata $file {$voltage_run}.vx {$voltage_run}.vy ip
  end
end
.endc
.end
