Enhancer residual output current at the end of a phase, sre1 alone
.include ../spice/sre1.spice
.include ../spice/bias.spice

* The supply ramps up so that the bias block starts as it does at power-on.
vdd vdd 0 pwl(0 0 1u {vdd})

* mode pins: power-down off, low power by the lp parameter
vpd pd 0 0
vlp lp 0 {lp*vdd}
.param lp=0

vcm vcm 0 0.9

* bias block; the other two outputs go into diodes like the OTAs'
xbias vdd 0 vcm vcmi ib_ota1 ib_sre ib_ota2 pd lp bias
xdiode1 ib_ota1 ib_ota1 0 0 sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.6 ps=12.6
xdiode2 ib_ota2 ib_ota2 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* settled integrator: inputs balanced at vcmi, outputs 0.4 V either side of vcm through 10 kOhm
vop vops 0 1.3
rop vops outp 10k
von vons 0 0.5
ron vons outn 10k

xdut vdd 0 vcmi vcmi outp outn ib_sre sre1

.control
save i(vop) i(von)
tran 10n 6u
meas tran res_p avg i(vop) from=5.5u to=6u
meas tran res_n avg i(von) from=5.5u to=6u
let sre_residual_na = 1e9*max(abs(res_p), abs(res_n))
print sre_residual_na
.endc
.end
