dsm whole modulator from reset, CMFB nodes started at one rail
.include ../spice/dsm.spice

.param period=488.28125n
.param fs=0.8
.param dc=0.3

* rail = 0 starts both CMFB nodes at ground, rail = 1 at vdd
.param rail=0

* supply
vsupply vdd 0 {vdd}

* platform reference, 10 ohm with 200 pF of decoupling
vrefp_src refp_src 0 1.3
rrefp refp_src vrefp 10
crefp vrefp 0 200p
vrefn_src refn_src 0 0.5
rrefn refn_src vrefn 10
crefn vrefn 0 200p
vcm_src cm_src 0 0.9
rcm cm_src vcm 10
ccm vcm 0 200p

* input driver: 1 kohm and 20 pF per side
vinp_src inp_src 0 {0.9 + dc*fs/2}
rinp inp_src vinp 1k
cinp vinp 0 20p
vinn_src inn_src 0 {0.9 - dc*fs/2}
rinn inn_src vinn 1k
cinn vinn 0 20p

* clock and reset, 50 ohm drivers with 1 ns edges
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n {period/2-1n} {period})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 {2.25*period} 0 {2.25*period+1n} {vdd})
rrst rst_src rst_n 50

* Breakpoints every 0.1 ns for 3 ns from each falling clock edge, as in the chain testbench, so
* that ngspice does not step over the flip-flops' captures.
vpace pace 0 pwl(0 0 244.141n 0 244.241n 0.001 244.341n 0 244.441n 0.001 244.541n 0
+ 244.641n 0.001 244.741n 0 244.841n 0.001 244.941n 0 245.041n 0.001 245.141n 0 245.241n 0.001
+ 245.341n 0 245.441n 0.001 245.541n 0 245.641n 0.001 245.741n 0 245.841n 0.001 245.941n 0
+ 246.041n 0.001 246.141n 0 246.241n 0.001 246.341n 0 246.441n 0.001 246.541n 0 246.641n 0.001
+ 246.741n 0 246.841n 0.001 246.941n 0 247.041n 0.001 247.141n 0 488.28125n 0) r=0
rpace pace 0 1meg

* mode pins: power-down off, low power by the lp parameter
vpd pd 0 0
vlp lp 0 {lp*vdd}
.param lp=0

xdut vdd 0 vinp vinn vrefp vrefn vcm clk rst_n pd lp dout dsm

* Device bypass and KLU as in the chain testbench, which runs no .noise either
.options bypass=1
.options klu

* Without .ic these nodes start wherever the operating point puts them, and in silicon a long
* reset leaves them where leakage does. The reset must bring them back from either rail.
.ic v(xdut.xint1.xint.cmfb)={rail*vdd} v(xdut.xint2.cmfb)={rail*vdd}

.tran 5n {8*period}
.save v(vdd) v(vcm) v(xdut.rst) v(xdut.p1) v(xdut.q) v(dout) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
+ v(xdut.xint1.xint.cmfb) v(xdut.xint2.cmfb)

.control
run

* release, and the first rising edge of p1 after it
meas tran supply avg v(vdd) from=0 to=100n
let half = supply/2
meas tran release when v(xdut.rst)=$&half fall=1
meas tran first_p1 when v(xdut.p1)=$&half rise=1 td=$&release

* Common mode of both integrators against vcm, read 1 ns before release. This is the state that
* reset leaves, ahead of the kick of the switch edges, which the CMFB removes in the next phases.
let cm1_wave = (v(xdut.v1p) + v(xdut.v1n))/2 - v(vcm)
let cm2_wave = (v(xdut.v2p) + v(xdut.v2n))/2 - v(vcm)
let v2_wave = v(xdut.v2p) - v(xdut.v2n)
let held = release - 1e-9
meas tran cm1 find cm1_wave at=$&held
meas tran cm2 find cm2_wave at=$&held
let cm_int1_mv = cm1*1e3
let cm_int2_mv = cm2*1e3

* v2 just before the comparator's edge, and its decision a quarter period later
let before = first_p1 - 1e-9
let decided = first_p1 + 122e-9
meas tran v2 find v2_wave at=$&before
meas tran cm2_decide find cm2_wave at=$&before
meas tran q_level find v(xdut.q) at=$&decided
let v2_mv = v2*1e3
let cm_int2_decide_mv = cm2_decide*1e3
let first_q = q_level gt half
let first_decision_ok = first_q eq (v2 gt 0)

* q that selects the DAC in the first p2, which the reset means to be 0
let in_p2 = release + 100e-9
meas tran q_p2_level find v(xdut.q) at=$&in_p2
let release_q = q_p2_level gt half
print cm_int1_mv cm_int2_mv v2_mv cm_int2_decide_mv first_q first_decision_ok release_q
wrdata reset.txt v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(xdut.xint1.xint.cmfb) v(xdut.xint2.cmfb) v(xdut.rst) v(xdut.p1) v(xdut.q)
.endc
.end
