dsm whole modulator through power-down: PD asserted and released while running, then the first decision
.include ../spice/dsm.spice

.param rate=1
.param period={488.28125n/rate}
.csparam period={period}
.param fs=0.8
.param dc=0.3
.param lp=0

* phase of the clock at which PD rises (on) and falls (off): 1 in p1 (clock high), 2 in p2
.param on=1 off=2
.param pd_rise={(8 + 0.5*on - 0.25)*period}
.param pd_fall={pd_rise + 1u + 0.5*(off - on)*period}
.csparam pd_fall={pd_fall}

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

* clock and reset, 50 ohm drivers with 1 ns edges; PD for 1 us from about five cycles after the release
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n {period/2-1n} {period})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 {2.25*period} 0 {2.25*period+1n} {vdd})
rrst rst_src rst_n 50
vpd pd_src 0 pwl(0 0 {pd_rise} 0 {pd_rise+1n} {vdd} {pd_rise+1u+0.5*(off-on)*period} {vdd} {pd_rise+1u+0.5*(off-on)*period+1n} 0)
rpd pd_src pd 50
vlp lp_src 0 {lp*vdd}
rlp lp_src lp 50

* Breakpoints every 0.2 ns for 1.6 ns from each falling clock edge, as in the chain testbench, so
* that ngspice does not step over the flip-flops' captures.
vpace pace 0 pwl(0 0 {period/2} 0 {period/2+0.2n} 0.001 {period/2+0.4n} 0 {period/2+0.6n} 0.001 {period/2+0.8n} 0
+ {period/2+1n} 0.001 {period/2+1.2n} 0 {period/2+1.4n} 0.001 {period/2+1.6n} 0 {period} 0) r=0
rpace pace 0 1meg

xdut vdd 0 vinp vinn vrefp vrefn vcm clk rst_n pd lp dout dsm

.options bypass=1
.options klu
* The run ends 16 cycles after PD falls, four after the release that the logic counts, so a later
* release leaves the measurements without a value and fails the run.
.tran 5n {pd_fall + 16*period} 0 20n
.save v(vdd) v(vcm) v(xdut.rst) v(xdut.p1) v(xdut.q) v(dout) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)

.control
run
meas tran supply avg v(vdd) from=0 to=100n
let half = supply/2

* release after PD falls, and the first rising edge of p1 after it
let fall = const.pd_fall
meas tran release when v(xdut.rst)=$&half fall=1 td=$&fall
meas tran first_p1 when v(xdut.p1)=$&half rise=1 td=$&release

* v2 and both common modes just before the comparator's edge, and its decision a quarter period later
let cm1_wave = (v(xdut.v1p) + v(xdut.v1n))/2 - v(vcm)
let cm2_wave = (v(xdut.v2p) + v(xdut.v2n))/2 - v(vcm)
let v2_wave = v(xdut.v2p) - v(xdut.v2n)
let before = first_p1 - 1e-9
let decided = first_p1 + const.period/4
meas tran v2 find v2_wave at=$&before
meas tran cm1 find cm1_wave at=$&before
meas tran cm2 find cm2_wave at=$&before
meas tran q_level find v(xdut.q) at=$&decided
let wake_us = (decided - const.pd_fall)*1e6
let wake_cm_int1_mv = cm1*1e3
let wake_cm_int2_mv = cm2*1e3
let wake_v2_mv = v2*1e3
let wake_decision_ok = (q_level gt half) eq (v2 gt 0)
let held_cycles = (release - const.pd_fall)/const.period
print wake_us held_cycles wake_v2_mv wake_cm_int1_mv wake_cm_int2_mv wake_decision_ok
.endc
.end
