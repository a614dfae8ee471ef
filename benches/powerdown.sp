dsm whole modulator in power-down, clock running and then stopped
.include ../spice/dsm.spice

.param rate=1
.param period={488.28125n/rate}
.csparam period={period}
.param fs=0.8
.param dc=0.3
.param lp=0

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

* clock for 8 cycles from 1 us, then held low; RST_N high and PD high throughout
vclk clk_src 0 pulse(0 {vdd} 1u 1n 1n {period/2-1n} {period})
vstop stop 0 pwl(0 1 {1u+8*period} 1 {1u+8*period+1n} 0)
bclk clk_gated 0 v = v(clk_src)*v(stop)
rclk clk_gated clk 50
vrst rst_src 0 {vdd}
rrst rst_src rst_n 50
vpd pd_src 0 {vdd}
rpd pd_src pd 50
vlp lp_src 0 {lp*vdd}
rlp lp_src lp 50

xdut vdd 0 vinp vinn vrefp vrefn vcm clk rst_n pd lp dout dsm

.options klu
.tran 5n {2u+16*period} 0 20n
.save v(clk) v(xdut.p1) v(xdut.p2) v(dout) i(vsupply) i(vcm_src) i(vrefp_src) i(vrefn_src)

.control
run
* each pin's mean current over the last four cycles of each window, summed in magnitude
let running_from = 1u + 4*const.period
let running_to = 1u + 8*const.period
let stopped_from = 2u + 12*const.period
let stopped_to = 2u + 16*const.period
meas tran vdd_running avg i(vsupply) from=$&running_from to=$&running_to
meas tran vcm_running avg i(vcm_src) from=$&running_from to=$&running_to
meas tran refp_running avg i(vrefp_src) from=$&running_from to=$&running_to
meas tran refn_running avg i(vrefn_src) from=$&running_from to=$&running_to
meas tran vdd_stopped avg i(vsupply) from=$&stopped_from to=$&stopped_to
meas tran vcm_stopped avg i(vcm_src) from=$&stopped_from to=$&stopped_to
meas tran refp_stopped avg i(vrefp_src) from=$&stopped_from to=$&stopped_to
meas tran refn_stopped avg i(vrefn_src) from=$&stopped_from to=$&stopped_to
let running = abs(vdd_running) + abs(vcm_running) + abs(refp_running) + abs(refn_running)
let stopped = abs(vdd_stopped) + abs(vcm_stopped) + abs(refp_stopped) + abs(refn_stopped)

* nothing may toggle while PD is high
meas tran p1_low min v(xdut.p1) from=$&running_from to=$&stopped_to
meas tran p2_high max v(xdut.p2) from=$&running_from to=$&stopped_to
meas tran dout_high max v(dout) from=$&running_from to=$&stopped_to
let running_ua = running*1e6
let stopped_ua = stopped*1e6
let pd_current_ua = max(running_ua, stopped_ua)
let vdd_ua = -vdd_running*1e6
let vcm_ua = -vcm_running*1e6
let vrefp_ua = -refp_running*1e6
let vrefn_ua = -refn_running*1e6
let pd_toggles = (p1_low lt 0.9) + (p2_high gt 0.9) + (dout_high gt 0.9)
print running_ua stopped_ua pd_current_ua vdd_ua vcm_ua vrefp_ua vrefn_ua pd_toggles
.endc
.end
