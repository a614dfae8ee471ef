logic clock phases on their switch loads
.include ../build/logic/logic.spice

.param rate=1
.param period={488.28125n/rate}
.csparam clock_period={period}

* supply, clock, quantizer decision and reset
vsup sup 0 {vdd}
rsup sup vdd 1
vclk clksrc 0 pulse(0 {vdd} 10n 1n 1n {period/2-1n} {period})
rclk clksrc clk 50
vq qsrc 0 pulse(0 {vdd} 30n 1n 1n {period-1n} {2*period})
rq qsrc q 1k
vrst rstsrc 0 pwl(0 0 {2.3*period} 0 {2.3*period+1n} {vdd} {7.7*period} {vdd} {7.7*period+1n} 0
+ {8.6*period} 0 {8.6*period+1n} {vdd})
rrst rstsrc rst_n 1k

xlogic vdd 0 clk rst_n 0 0 q p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb rst rstb rstq dout logic

* Switch gates on each line: the heaviest line of the modulator (p2b) carries about 0.1 pF of
* gates and wiring, so 0.2 pF leaves a factor of two.
cp1 p1 0 0.2p
cp1b p1b 0 0.2p
cp1d p1d 0 0.2p
cp1db p1db 0 0.2p
cp2 p2 0 0.2p
cp2b p2b 0 0.2p
cp2d p2d 0 0.2p
cp2db p2db 0 0.2p
crp rp 0 0.2p
crpb rpb 0 0.2p
crn rn 0 0.2p
crnb rnb 0 0.2p
crst rst 0 0.2p
crstb rstb 0 0.2p
crstq rstq 0 20f
cdout dout 0 20f

.save v(vdd) v(clk) v(q) v(rst_n) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db)
+ v(rp) v(rpb) v(rn) v(rnb) v(rst) v(rstb) v(rstq) v(dout) i(vsup)

* KLU took a sixth off the tt run with every figure the same to four digits.
.options klu

.control
* Keep the maximum step at 0.2 ns: with 1 ns the flip-flops lost their first edges after reset at ff_hot.
let period = const.clock_period
let stop = 5.5u*period/488.28125n
tran 20p $&stop 0 0.2n
let vs = v(vdd)[length(time)-1]
let half = 0.5*vs
let v10 = 0.1*vs
let v90 = 0.9*vs

* steady cycles 5 and 6: clk rises at 10 ns + k T
let t5 = 10n + 5*period
let tda = t5 - 20n
let tdb = t5 + 0.5*period + 50n
let tdc = tdb + period

* p1 to p2 at the falling clock edge
meas tran off1 when v(p1d)=$&half fall=1 td=$&tda
meas tran off1b when v(p1db)=$&half rise=1 td=$&tda
meas tran on2 when v(p2)=$&half rise=1 td=$&tda
meas tran on2b when v(p2b)=$&half fall=1 td=$&tda
let dead_p1_p2_ns = (min(on2, on2b) - max(off1, off1b))*1e9

* p2 to p1 at the rising clock edge, rn active in cycle 5, rp in cycle 6
meas tran off2 when v(p2d)=$&half fall=1 td=$&tdb
meas tran off2b when v(p2db)=$&half rise=1 td=$&tdb
meas tran offrn when v(rn)=$&half fall=1 td=$&tdb
meas tran offrnb when v(rnb)=$&half rise=1 td=$&tdb
meas tran on1 when v(p1)=$&half rise=1 td=$&tdb
meas tran on1b when v(p1b)=$&half fall=1 td=$&tdb
meas tran off2c when v(p2d)=$&half fall=1 td=$&tdc
meas tran off2bc when v(p2db)=$&half rise=1 td=$&tdc
meas tran offrp when v(rp)=$&half fall=1 td=$&tdc
meas tran offrpb when v(rpb)=$&half rise=1 td=$&tdc
meas tran on1c when v(p1)=$&half rise=1 td=$&tdc
meas tran on1bc when v(p1b)=$&half fall=1 td=$&tdc
let dead_b = min(on1, on1b) - max(max(off2, off2b), max(offrn, offrnb))
let dead_c = min(on1c, on1bc) - max(max(off2c, off2bc), max(offrp, offrpb))
let dead_p2_p1_ns = min(dead_b, dead_c)*1e9
let dead_ns = min(dead_p1_p2_ns, dead_p2_p1_ns)

* bottom-plate lag
meas tran fall1 when v(p1)=$&half fall=1 td=$&tda
meas tran fall1b when v(p1b)=$&half rise=1 td=$&tda
meas tran fall2 when v(p2)=$&half fall=1 td=$&tdb
meas tran fall2b when v(p2b)=$&half rise=1 td=$&tdb
meas tran fall2d when v(p2d)=$&half fall=1 td=$&tdb
meas tran fall2db when v(p2db)=$&half rise=1 td=$&tdb
let lag_p1_ns = (min(off1, off1b) - max(fall1, fall1b))*1e9
let lag_p2_ns = (min(fall2d, fall2db) - max(fall2, fall2b))*1e9

* complement skew at mid-rail, opening edges
let skew_ns = 1e9*max(max(abs(off1 - off1b), abs(on2 - on2b)), max(abs(on1 - on1b), abs(fall1 - fall1b)))
let skew_ns = max(skew_ns, 1e9*max(max(abs(fall2 - fall2b), abs(off2 - off2b)), abs(offrn - offrnb)))

* slowest 10-90% edge on every switch line
let edge_ns = 0
foreach line p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb
  meas tran edge_rise trig v($line) val=$&v10 rise=1 td=$&tda targ v($line) val=$&v90 rise=1 td=$&tda
  meas tran edge_fall trig v($line) val=$&v90 fall=1 td=$&tda targ v($line) val=$&v10 fall=1 td=$&tda
  let edge_ns = max(edge_ns, 1e9*max(edge_rise, edge_fall))
end

* reset: held in p1, released into p2, twice
meas tran rel1 when v(rst)=$&half fall=1
meas tran rel2 when v(rst)=$&half fall=2
meas tran first2_1 when v(p2)=$&half rise=1
meas tran first1_1 when v(p1)=$&half rise=1 td=$&rel1
meas tran first2_2 when v(p2)=$&half rise=1 td=$&rel2
meas tran first1_2 when v(p1)=$&half rise=1 td=$&rel2
let first_p2 = (first2_1 gt rel1) * (first2_1 lt first1_1) * (first2_2 lt first1_2)

* quantizer reset: released after p1 has fallen and before the first p1 after release, twice
meas tran p1_end_1 when v(p1)=$&half fall=1 td=$&rel1
meas tran rstq_rel_1 when v(rstq)=$&half fall=1 td=$&rel1
meas tran p1_end_2 when v(p1)=$&half fall=1 td=$&rel2
meas tran rstq_rel_2 when v(rstq)=$&half fall=1 td=$&rel2
let quant_release = (rstq_rel_1 gt p1_end_1) * (rstq_rel_1 lt first1_1) * (rstq_rel_2 gt p1_end_2) * (rstq_rel_2 lt first1_2)
meas tran assert_at when v(rst_n)=$&half fall=1
meas tran rst_at when v(rst)=$&half rise=1 td=$&assert_at
let rst_assert_ns = (rst_at - assert_at)*1e9
let t_hold = assert_at + 30n
let t_end = rel2 - 1n
meas tran p1_hold min v(p1) from=$&t_hold to=$&t_end
meas tran p2_hold max v(p2) from=$&t_hold to=$&t_end
meas tran rp_hold max v(rp) from=$&t_hold to=$&t_end
let hold_ok = (p1_hold gt v90) * (p2_hold lt v10) * (rp_hold lt v10)

* output register: q is low in cycle 5 and high in cycle 6 at the falling edge, dout clear in reset
let td5 = t5 + 0.5*period + 20n
let td6 = td5 + period
let t_clear = 8.6*period
meas tran dout5 find v(dout) at=$&td5
meas tran dout6 find v(dout) at=$&td6
meas tran dout_reset max v(dout) from=$&t_hold to=$&t_clear
let dout_ok = (dout5 lt v10) * (dout6 gt v90) * (dout_reset lt v10)

* supply current over cycles 5 and 6
let tavg = t5 + 2*period
meas tran idd_avg avg i(vsup) from=$&t5 to=$&tavg
let idd_ua = -idd_avg*1e6

print dead_p1_p2_ns
print dead_p2_p1_ns
print dead_ns
print lag_p1_ns
print lag_p2_ns
print edge_ns
print skew_ns
print first_p2
print quant_release
print rst_assert_ns
print hold_ok
print dout_ok
print idd_ua
.endc
.end
