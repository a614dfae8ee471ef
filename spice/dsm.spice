* dsm modulator top level
.include int1.spice
.include int2.spice
.include quant.spice
.include bias.spice
.include ../build/logic/logic.spice

.subckt dsm vdd vss vinp vinn vrefp vrefn vcm clk rst_n pd lp dout
xbias vdd vss vcm vcmi ib_ota1 ib_sre1 ib_ota2 pd lp bias
xint1 vdd vss vinp vinn v1p v1n vrefp vrefn vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb rst rstb ib_ota1 ib_sre1 int1
xint2 vdd vss v1p v1n v2p v2n vrefp vrefn vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb rst rstb ib_ota2 int2
xquant vdd vss v2p v2n p1 rstq q qb quant
xlogic vdd vss clk rst_n pd lp q p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb rst rstb rstq dout logic

* phase and select lines run past both integrators
cw_p1 p1 vss 20f
cw_p1b p1b vss 20f
cw_p1d p1d vss 20f
cw_p1db p1db vss 20f
cw_p2 p2 vss 20f
cw_p2b p2b vss 20f
cw_p2d p2d vss 20f
cw_p2db p2db vss 20f
cw_rp rp vss 20f
cw_rpb rpb vss 20f
cw_rn rn vss 20f
cw_rnb rnb vss 20f
cw_rst rst vss 20f
cw_rstb rstb vss 20f
cw_rstq rstq vss 5f

* signal, reference and bias nets between blocks
cw_v1p v1p vss 10f
cw_v1n v1n vss 10f
cw_v2p v2p vss 10f
cw_v2n v2n vss 10f
cw_q q vss 5f
cw_vcmi vcmi vss 20f
cw_vcm vcm vss 20f
cw_vrefp vrefp vss 20f
cw_vrefn vrefn vss 20f
cw_ib1 ib_ota1 vss 10f
cw_ib2 ib_sre1 vss 10f
cw_ib3 ib_ota2 vss 10f
.ends dsm
