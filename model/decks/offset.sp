Model: comparator offset and hysteresis from slow ramps of its input
.include ../../spice/quant.spice

* A 0.1 mV step a cycle is below the default reltol, so the latch would decide by rounding error.
.option reltol=1e-4

vdd vdd 0 {vdd}

* clock with p1-like edges, rst released in the low phase after two held cycles
vclk clks 0 pulse(0 {vdd} 10n 1n 1n 240n 488.28n)
rclk clks clk 100
vrst rsts 0 pwl(0 {vdd} 750n {vdd} 751n 0)
rrst rsts rst 100

* -2 mV to +2 mV over 20 cycles, then back
vinp ins 0 pwl(0 0.899 1000n 0.899 10766n 0.901 20532n 0.899)
vinn ins_n 0 pwl(0 0.901 1000n 0.901 10766n 0.899 20532n 0.901)
rinp ins inp 1k
rinn ins_n inn 1k
cinp inp 0 10f
cinn inn 0 10f

xdut vdd 0 inp inn clk rst q qb quant
cq q 0 5f
cqb qb 0 5f

.save v(clk) v(q) v(inp) v(inn)
.control
tran 0.1n 20600n 0 0.5n
let vh = vecmax(v(clk))/2
let vdm = v(inp) - v(inn)
meas tran tup when v(q)=$&vh rise=1 td=1000n
meas tran tdown when v(q)=$&vh fall=1 td=10766n
* input 5 ns before each decision, ahead of the clock edge and its kickback
let tup_in = tup - 5n
let tdown_in = tdown - 5n
meas tran trip_up find vdm at=$&tup_in
meas tran trip_down find vdm at=$&tdown_in
let offset_mv = 1e3*(trip_up + trip_down)/2
let hysteresis_mv = 1e3*(trip_up - trip_down)
print offset_mv hysteresis_mv
.endc
.end
