# Second integrator: failures met and fixed

**Output common mode off VCM.** With the PMOS bias diode sized as 5/14 of a source, the sources gave 10.9 uA instead of 14 uA because the diode sits at 1.2 V of drain voltage and the sources at 0.3 V. The sinks then needed a cmfb 37 mV below the ib diode, and the switched-capacitor CMFB moves the output common mode by exactly that error. The diode is now narrower (w = 2.3 um) and the sinks are w = 2.8 um, which leaves −3 mV at tt and at most −32 mV at ss_cold with 6 uA of bias. Seen in a DC sweep of ota2 with an ideal common-mode loop.

**Gain lost at the top of the swing at ss_hot.** With the PMOS cascode diode at l = 2 um, the cascode gate sat low at ss_hot and left the cascodes 0.08 V at VCM + 0.31 V, so the gain fell to 46 dB. At l = 1 um the sources went into triode instead and the gain was 56 dB everywhere. l = 1.4 um gives at least 55 dB at ss_hot and 60 dB elsewhere. Seen in the same sweep at every corner.

**Probe copies coupled through the references.** The first loop testbench fed all twelve probe copies from one set of reference nodes (10 ohm and 200 pF). The injections of the voltage-run copies reached the current-run copies through vcm and refp in p2, and Tian's combination gave a notch near 30 MHz and margins of 106° and 423°. One copy run twice with `alter` gave 97° for the same configuration. Each copy now has its own references, and the two methods agree.

**No DC operating point.** The summing nodes float in p1, the CMFB node floats in every phase, and a plain operating point leaves them where leakage puts them. The loop testbench sets them through 1 GH inductors to the steady state of the running circuit (cmfb at vbref plus the output common-mode error, summing nodes at the outputs less VCM − VCMI). The summing-node path is cut in reset, where the reset switches tie the summing nodes to VCMI. A transient that starts from an operating point needs `.ic` on cmfb for the same reason.

**Dead operating point at sf and −40 C.** With the CMFB setter written as v(ib) plus the output error, the solver found a state with ib and cmfb near −0.8 V. The CMFB switches, whose gates sat far above those nodes, conducted and carried the 10 uA of ib into the setter, and the loop gain was below 1 in every configuration. A `.nodeset` on ib and cmfb did not move it. The setter now uses max(v(ib), 0.4 V). The floor never acts in the normal state, where ib sits between 0.64 and 0.75 V. Seen in a scratch run of the loop deck at sf, −40 C and 1.7 V.

**Hold-phase margin.** Without output capacitors the p1 differential loop crossed at 212 MHz with 65.6° at tt and 63.7° at ff_cold. A 50 fF MIM capacitor on each output brought these to 74° and 72°, and the larger quantizer input pair later to 76.5° and 75°.

**Range lost at ss_hot in the drawing.** The PMOS sources were drawn as 2 um fingers while the diode that set them (xmb5) was one 2.3 um device, and the tail's 2 um fingers were set by a diode of 1.25 um fingers. The kit's models give a narrow finger a current per micron of its own, so the drawn sources carried 16 uA instead of 12.6 uA, the output branches 8.4 uA instead of 4.8 uA, and the larger overdrives of the cascodes and sinks took the headroom. At ss_hot the least gain over ±0.31 V per output was 36.2 dB on the extracted ota2, and 36.5 dB on the schematic with the drawn fingers given as nf, against 56.9 dB on the schematic of single devices (first version of the gain2 testbench and a scratch copy of it, both with a unity common-mode loop). The bias devices are now drawn in the fingers of the devices they set (1 um by 1 um for xmb0, xmb1, xmb2, the tail and the sinks, 2 um by 1 um for xmb5, xmb4 and the sources), the schematic gives each its nf, and xmb5 sits under a replica cascode (xmb7) so that it sees the sources' drain voltage. The tail went to nine fingers and the sinks to two a side to hold the current balance. The least gain on the extracted ota2 is now 56.6 dB at ss_hot and at least 59.1 dB at the other corners. The currents are from scratch operating points of the schematic at tt.
