quantizer decision time, sign, supply current and reset
.include ../spice/quant.spice

* A 1 mV imbalance is below the default reltol, so the latch would decide by rounding error.
.option reltol=1e-4

vdd vdd 0 {vdd}

.param rate=1
.csparam rate={rate}

* clock with p1-like edges, rst released in the low phase after three held cycles
vclk clks 0 pulse(0 {vdd} {10n/rate} 1n 1n {240n/rate} {488.28n/rate})
rclk clks clk 100
vrst rsts 0 pwl(0 {vdd} {1240n/rate} {vdd} {1241n/rate} 0)
rrst rsts rst 100

* +1 mV under reset, then each small input follows a large one of the other sign,
* then a ramp of 1 mV a cycle from -25 mV to +25 mV and back for offset and hysteresis
vinp ins 0 pwl(0 0.9005 {1355n/rate} 0.9005 {1356n/rate} 0.85 {1843n/rate} 0.85 {1844n/rate} 0.9005 {2331n/rate} 0.9005 {2332n/rate} 0.95 {2820n/rate} 0.95 {2821n/rate} 0.8995
+ {3308n/rate} 0.8995 {3309n/rate} 0.85 {3796n/rate} 0.85 {3797n/rate} 0.9005 {4285n/rate} 0.9005 {4286n/rate} 0.95 {4773n/rate} 0.95 {4774n/rate} 0.8995
+ {5261n/rate} 0.8995 {5262n/rate} 0.8875 {29675n/rate} 0.9125 {54089n/rate} 0.8875)
vinn ins_n 0 pwl(0 0.8995 {1355n/rate} 0.8995 {1356n/rate} 0.95 {1843n/rate} 0.95 {1844n/rate} 0.8995 {2331n/rate} 0.8995 {2332n/rate} 0.85 {2820n/rate} 0.85 {2821n/rate} 0.9005
+ {3308n/rate} 0.9005 {3309n/rate} 0.95 {3796n/rate} 0.95 {3797n/rate} 0.8995 {4285n/rate} 0.8995 {4286n/rate} 0.85 {4773n/rate} 0.85 {4774n/rate} 0.9005
+ {5261n/rate} 0.9005 {5262n/rate} 0.9125 {29675n/rate} 0.8875 {54089n/rate} 0.9125)
rinp ins inp 1k
rinn ins_n inn 1k
cinp inp 0 10f
cinn inn 0 10f

xdut vdd 0 inp inn clk rst q qb quant
cq q 0 5f
cqb qb 0 5f

.save v(clk) v(q) v(qb) v(inp) v(inn) i(vdd)
.control
* the bench's instants at the clock of the mode (rate = 2 at 4.096 MHz)
let t54697 = 54697n/const.rate
let t1900 = 1900n/const.rate
let t2900 = 2900n/const.rate
let t3900 = 3900n/const.rate
let t4880 = 4880n/const.rate
let t2441 = 2441n/const.rate
let t3418 = 3418n/const.rate
let t4394 = 4394n/const.rate
let t5371 = 5371n/const.rate
let t728 = 728n/const.rate
let t1217 = 1217n/const.rate
let t1955 = 1955n/const.rate
let t1960 = 1960n/const.rate
let t1990 = 1990n/const.rate
let t5300 = 5300n/const.rate
let t29700 = 29700n/const.rate
let t1474_84 = 1474.84n/const.rate
let t5381_08 = 5381.08n/const.rate
tran 0.1n $&t54697 0 0.5n
let vh = vecmax(v(clk))/2

* decision times after the clock edges of cycles 4, 6, 8 and 10
meas tran tc4 when v(clk)=$&vh rise=5
meas tran tc6 when v(clk)=$&vh rise=7
meas tran tc8 when v(clk)=$&vh rise=9
meas tran tc10 when v(clk)=$&vh rise=11
meas tran tq4 when v(q)=$&vh rise=1 td=$&t1900
meas tran tq6 when v(q)=$&vh fall=1 td=$&t2900
meas tran tq8 when v(q)=$&vh rise=1 td=$&t3900
meas tran tq10 when v(q)=$&vh fall=1 td=$&t4880
let t_decide_ns = 1e9*max(max(tq4-tc4, tq6-tc6), max(tq8-tc8, tq10-tc10))

* levels at the end of each hold
meas tran qh5 find v(q) at=$&t2441
meas tran ql7 find v(q) at=$&t3418
meas tran qh9 find v(q) at=$&t4394
meas tran ql11 find v(q) at=$&t5371
meas tran qr1 find v(q) at=$&t728
meas tran qr2 find v(q) at=$&t1217
meas tran qbr1 find v(qb) at=$&t728
meas tran qbr2 find v(qb) at=$&t1217
let q_high = min(qh5, qh9)
let q_low = max(ql7, ql11)
let q_rst = max(qr1, qr2)
let qb_rst = min(qbr1, qbr2)

* kickback into the 1 kohm sources at the edge of cycle 4
let vdm = v(inp) - v(inn)
let vcmin = (v(inp) + v(inn))/2
meas tran dm_before find vdm at=$&t1955
meas tran dm_high max vdm from=$&t1960 to=$&t1990
meas tran dm_low min vdm from=$&t1960 to=$&t1990
meas tran cm_before find vcmin at=$&t1955
meas tran cm_high max vcmin from=$&t1960 to=$&t1990
meas tran cm_low min vcmin from=$&t1960 to=$&t1990
let kick_dm_mv = 1e3*max(dm_high - dm_before, dm_before - dm_low)
let kick_cm_mv = 1e3*max(cm_high - cm_before, cm_before - cm_low)

* trip points of the ramps
meas tran tup when v(q)=$&vh rise=1 td=$&t5300
meas tran tdown when v(q)=$&vh fall=1 td=$&t29700
* read the input 5 ns before the decision, ahead of the clock edge and its kickback
let tup_in = tup - 5n
let tdown_in = tdown - 5n
meas tran trip_up find vdm at=$&tup_in
meas tran trip_down find vdm at=$&tdown_in
let offset_mv = 1e3*(trip_up + trip_down)/2
let hysteresis_mv = 1e3*(trip_up - trip_down)
let trip_up_mv = 1e3*trip_up
let trip_down_mv = 1e3*trip_down

meas tran iavg avg i(vdd) from=$&t1474_84 to=$&t5381_08
let iq_ua = -1e6*iavg

print t_decide_ns q_high q_low q_rst qb_rst iq_ua kick_dm_mv kick_cm_mv trip_up_mv trip_down_mv offset_mv hysteresis_mv
.endc
.end
