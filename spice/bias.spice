* Constant-gm bias reference, current outputs and VCMI buffer, with power-down and low power
.subckt bias vdd vss vcm vcmi ib_ota1 ib_sre1 ib_ota2 pd lp

* mode inverters
xipn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xipp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xiln lpb lp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xilp lpb lp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* beta multiplier, 2.5 uA a branch
xm1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit W/L = 0.5, long l for low lambda
xm2 vp vn vs vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ K = 4 units, sets gm = 1/R scale
xr1 vs vss vss sky130_fd_pr__res_high_po w=1 l=125 $ about 41 kOhm for 2.5 uA with K = 4
xm3 vp vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ LVT PMOS diode: standard-Vt needs 1.3 V of VSG at long l and 5 uA
xm4 vn vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xm3

* start-up
xms0 su pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ cuts the leg in power-down, where vn at vss turns xms1 fully on
xms1 st vn su vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, gate on vn so that it idles at about 0.1 uA once running
xms2 st vn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls st low once vn has risen, far stronger than xms1
xms3 vp st vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kicks vp low while the loop carries no current

* current outputs, 10 uA a 32 um unit
xmo1 ib_ota1 vo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=38 l=4 ad=11.02 as=11.02 pd=76.58 ps=76.58 $ 11.9 uA: ota1 runs 19% above the unit, so the 4.096 MHz phase settles in every mismatch sample at ss_cold
xmo2 ib_sre1 vo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=4 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ 8.75 uA: below the unit, because at VCM + 0.1 V and ss_cold the enhancer's burst is mostly common mode
xmo3 ib_ota2 vo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 4 x xm3, long l for output resistance
xmov vo lp vp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output gates on vp in the normal mode; LVT because a standard-Vt switch barely passes vp at ss_cold

* low power: the output gates move to a diode at half the current density of xm3, so every output halves
* The outputs stay single devices. Two halves of each, one of them switched off in low power, copy
* xm3 up to 0.7% lower in the model (ss_cold) and would move the normal mode. The diode is one xm3
* unit on two xm1 copies in series, so the branch costs 1.25 uA of the low-power budget.
xmq vq vq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.18 as=2.18 pd=15.58 ps=15.58 $ 6% under one xm3 unit: the stack below gives 6% under 1.25 uA (body effect)
xmqs vq lp vqs vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ branch off in the normal mode
xmq1 vqs vn vqm vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ xm1 copies in series, half of its 2.5 uA
xmq2 vqm vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* T switch from vq to vo, its middle held at vss in the normal mode
* A single LVT switch between vq, which idles near vdd, and vo leaks about 0.1 uA into vp at ff_hot
* and cuts every current by 3%. With the middle at vss, the gate of xmlt2 sits 0.5 V above vo.
xmlt1 vm lpb vq vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlt2 vo lpb vm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlt3 vm lpb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* VCMI target, 6/7 of VCM from equal units
xrd1 vcm vref vss sky130_fd_pr__res_high_po w=1 l=200 $ unit of 65 kOhm, 2 uA from VCM through seven units
xrd2 vref vd2 vss sky130_fd_pr__res_high_po w=1 l=200 $ unit
xrd3 vd2 vd3 vss sky130_fd_pr__res_high_po w=1 l=200 $ unit
xrd4 vd3 vd4 vss sky130_fd_pr__res_high_po w=1 l=200 $ unit
xrd5 vd4 vd5 vss sky130_fd_pr__res_high_po w=1 l=200 $ unit
xrd6 vd5 vd6 vss sky130_fd_pr__res_high_po w=1 l=200 $ unit
xrd7 vd6 vd7 vss sky130_fd_pr__res_high_po w=1 l=200 $ unit
xmdo vd7 pdb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ opens the divider in power-down; at the bottom for full gate drive, about 0.1 mV on vref

* level-shift string bias
xmbn1 bp vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA, matches xm1
xmbp bp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide diode: its low VSG matches the VSD of xmsu
xmbp1 bn vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2.5 uA, matches xm3
xmbn bn bn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide diode: its low VGS matches the VDS of xmsd

* VCMI level shift, OTA sets the string's middle
xmt tail vn vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=4 ad=0.93 as=0.93 pd=7.58 ps=7.58 $ 1.6 x xm1 for a 4 uA tail
xma va vref tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ LVT for headroom at 0.77 V, weak inversion for gm
xmb mid rep tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xma
xmc va va vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load, long l for gain
xmd mid va vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xmc
xcc mid vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF, dominant pole of the OTA loop
xmsu g1 bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2.5 uA into the string, matches xmbp
xmn1 g1 g1 mid vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ replica of xmn2 at half its current, wide for low VGS
xmp1 g2 g2 mid mid sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ replica of xmp2, body on source for headroom
xmsd g2 bn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2.5 uA out of the string, matches xmbn

* class-AB follower and its replica
xmn2 vdd g1 vcmi vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.9 as=2.9 pd=26.3 ps=26.3 $ sources kick charge, 5 uA idle, fingers as wide as xmn3
xmp2 vss g2 vcmi vcmi sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=5.8 as=5.8 pd=42.9 ps=42.9 $ sinks kick charge, 5 uA idle, fingers as wide as xmp3
xmn3 vdd g1 rep vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ quarter replica of xmn2, the copy that the OTA regulates
xmp3 vss g2 rep rep sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ quarter replica of xmp2
xcd vcmi vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF: a 3 pF x 50 mV kick moves vcmi by 15 mV, back within 1 mV in 100 ns at tt

* power-down clamps, every gate line to its off rail
xcvn vn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcvp vp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcvo vo pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcst st pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcib1 ib_ota1 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcib2 ib_sre1 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcib3 ib_ota2 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcbp bp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcbn bn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcg1 g1 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcg2 g2 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcrep rep pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcvcmi vcmi pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ held, because the summing nodes are reset to vcmi through power-down

* wiring
cw_vn vn vss 5f
cw_vp vp vss 10f
cw_vs vs vss 2f
cw_st st vss 2f
cw_su su vss 1f
cw_pdb pdb vss 3f
cw_vref vref vss 3f
cw_vd2 vd2 vss 2f
cw_vd3 vd3 vss 2f
cw_vd4 vd4 vss 2f
cw_vd5 vd5 vss 2f
cw_vd6 vd6 vss 2f
cw_vd7 vd7 vss 1f
cw_bp bp vss 2f
cw_bn bn vss 2f
cw_tail tail vss 2f
cw_va va vss 2f
cw_mid mid vss 3f
cw_g1 g1 vss 3f
cw_g2 g2 vss 3f
cw_rep rep vss 2f
cw_vcmi vcmi vss 5f
cw_ib1 ib_ota1 vss 3f
cw_ib2 ib_sre1 vss 3f
cw_ib3 ib_ota2 vss 3f
cw_vo vo vss 10f
cw_vq vq vss 3f
cw_vm vm vss 1f
cw_vqs vqs vss 1f
cw_vqm vqm vss 1f
cw_lpb lpb vss 3f
.ends bias
