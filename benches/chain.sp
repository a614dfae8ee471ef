dsm whole modulator on transistors, +0.3 FS DC from reset
.include ../spice/dsm.spice

.param rate=1
* run length and the supply power's window, in cycles
.param cycles=292 warm=40 measured=64
.csparam warm={warm}
.csparam measured={measured}
.param period={488.28125n/rate}
.csparam clock_period={period}
.param fs=0.8
.param dc=0.3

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

* Breakpoints every 0.2 ns for 1.6 ns from each falling clock edge. Without them ngspice steps
* over the flip-flops' captures with a step of a few tenths of a nanosecond and keeps the old
* state, which held the modulator in reset at ff_hot and released it a cycle late at ff_cold. The
* flip-flops switch 0.6 to 1.3 ns after the edge starts at every corner. The source drives
* nothing but its own load.
vpace pace 0 pwl(0 0 {period/2} 0 {period/2+0.2n} 0.001 {period/2+0.4n} 0 {period/2+0.6n} 0.001 {period/2+0.8n} 0
+ {period/2+1n} 0.001 {period/2+1.2n} 0 {period/2+1.4n} 0.001 {period/2+1.6n} 0 {period} 0) r=0
rpace pace 0 1meg

* mode pins: power-down off, low power by the lp parameter
vpd pd 0 0
vlp lp 0 {lp*vdd}
.param lp=0

xdut vdd 0 vinp vinn vrefp vrefn vcm clk rst_n pd lp dout dsm

* Device bypass skips the evaluation of devices whose terminal voltages have not moved, which is
* most of the logic at any time point. It takes about a third off the run and keeps v2 within a few
* millivolts of the run without it, about the run's own error.
.options bypass=1

* KLU in place of the default sparse solver took 30% off the tt run with the same density and
* power (chain-time notes). This deck runs no .noise, which KLU would break.
.options klu

* A 5 ns print step lets the step control pick the step; 1 ns capped it at 1 ns (four times slower).
* A 20 ns cap in place of the default 5 ns lets the settled half-phases take longer steps: over
* 60 cycles at ff_cold it took 14% off the run, with the same bits, v1 within 0.34 mV and v2 within
* 3.7 mV at the end of every p2.
.tran 5n {cycles*period} 0 20n
.save v(dout) v(vdd) i(vsupply) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(xdut.q)

.control
run

* supply power over the measured cycles after warm-up (40 to 104 in the chain)
let from = const.warm*const.clock_period
let to = (const.warm + const.measured)*const.clock_period
meas tran isupply avg i(vsupply) from=$&from to=$&to
meas tran vdd_avg avg v(vdd) from=$&from to=$&to
let idle_ua = -isupply*1e6
let power_mw = -isupply*vdd_avg*1e3
print idle_ua power_mw
wrdata dout.txt v(dout)
wrdata states.txt v(xdut.v1p)-v(xdut.v1n) v(xdut.v2p)-v(xdut.v2n)
.endc
.end
