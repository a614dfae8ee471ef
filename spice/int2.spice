* Second integrator: ota2, cmfb2, bottom-plate sampled Cs2 and DAC capacitor Cd2
.include ota2.spice
.include cmfb2.spice
.include sc2.spice

.subckt int2 vdd vss inp inn outp outn refp refn vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb rst rstb ib_ota
xota vdd vss sumn sump outp outn cmfb ib_ota ota2
xnet vdd vss inp inn outp outn refp refn vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb rst rstb ib_ota sump sumn cmfb int2_network
.ends int2

* Everything around the OTA. It is a subcircuit of its own so that the loop testbench
* can break the loop at the OTA outputs with this very netlist.
.subckt int2_network vdd vss inp inn outp outn refp refn vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb rst rstb ib_ota sump sumn cmfb
xsc vdd vss inp inn outp outn refp refn vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb rst rstb sump sumn cmfb ib_ota sc2
xcmfb outp outn cmfb vcm ib_ota p1 p1b p2 p2b vdd vss cmfb2

* wires between the leaves
cwsump sump vss 3f
cwsumn sumn vss 3f
cwoutp outp vss 5f
cwoutn outn vss 5f
cwib ib_ota vss 5f
.ends int2_network
