# First integrator: failures met and fixed

**Low OTA gain from the input pair.** With the input pair at l = 0.15 um its output conductance (65 uS) sat in parallel with the PMOS sources at the folding node, and the open-loop gain at tt was 59 dB. Moving the pair to l = 0.3 um (w = 100 um, gm still 0.96 mS) and the PMOS cascodes to l = 0.75 um gave 70 dB at tt and 72 dB at ss_cold. Seen in an open-loop AC run of ota1 alone with an ideal common-mode loop.

**Current mirrors set by finger width.** The PMOS sources came out at 50 uA instead of 80 uA because the diode and the sources had different finger widths and drain voltages. Every mirror now copies its diode's finger (2.5 um PMOS, 4 um NMOS) and the tail has one spare finger for its low drain voltage.

**Output common mode collapsed at the start of the transient.** The CMFB node and the OTA inputs have no DC path in any single phase, so the operating point left them where leakage put them (cmfb at 0.9 V), and the outputs fell by 0.4 V in the first nanoseconds. The settle and reduction testbenches now hold p2 together with p1 at the operating point and release it in the first nanosecond. This ties the OTA inputs to VCMI, the outputs to VCM and the CMFB node to its reference, which is the state of a running integrator.

**Sinks off their reference.** With l = 1 um sinks the CMFB node needed 28 mV less than the ib diode, so the output common mode sat off VCM by as much. The sinks are now four copies of the unit diode (l = 0.5 um) and the offset is about 10 mV at tt and 1 mV at ss_cold.

**Enhancer leaked through its output mirrors.** LVT output mirrors left 240 nA flowing into the outputs at tt with the enhancer idle, above the 200 nA residual limit before any mismatch. An LVT PMOS of w = 30 um, l = 0.35 um leaks 15 uA at ff_hot with 30 mV of gate drive. The mirrors are now standard-Vt (PMOS l = 0.25 um, NMOS l = 0.15 um) and the residual is below 1.3 nA at every corner.

**Phase margin in the hold phase.** With the hold-phase feedback factor of 0.95 and only 0.55 pF of load, the differential loop crossed at 260 MHz with 62 degrees at tt and 46 degrees at ss_cold. A 0.5 pF MIM capacitor on each OTA output brings it to 74 degrees at tt and 68 degrees at ss_cold, at the cost of about 7 ns of settling at tt.

**Dead operating point in the loop testbench.** At ss_cold with 6 uA of bias the AC operating point of the hold configuration found a state with the ib diode node at -0.78 V and the OTA off. A `.nodeset` on the bias and CMFB nodes keeps the solver away from it.

**Dead operating point after lengthening the sinks.** With the ib diode at w = 4 um, l = 2 um (to match l = 2 um sinks), ib sat at 0.80 V at ss_cold, and the reset configuration of the loop testbench found the dead state again (ib at -0.71 V), so loop1 gave no value there. The testbench's nodeset holds ib at 0.7 V. Widening the diode and the sinks by half (w = 6 um per finger) brings ib to 0.76 V and the operating point is found at every corner.

**Margin lost to long PMOS sources.** PMOS sources at l = 1.5 um (w = 136 um) cut the noise of each source from 4.4 to 2.7 uV but took the differential margin at ss_cold from 64.3 to 60.7 degrees, with the crossover unchanged. At l = 1 um (w = 106.4 um) the sources give 3.2 uV and the margin is 62.8 degrees with the input gm at 0.95 mS.


**Bias copies off their ratio after the 4/3 resize.** The first cut of the resize drew the ib diode as three 3 um by 3 um sink fingers and its copies xmb1 and xmb2 as one 4.5 um finger each ("one and a half sink fingers"). The narrow fingers of the diode made the copies carry 5.46 uA instead of 4.49 uA (ss_hot), so the PMOS sources ran 22% more current a finger, bnc rose by 70 mV and bpc fell by 50 mV. The NMOS cascode of the low output left saturation (0.13 V across it against 0.14 V of saturation voltage) and the gain row fell from 58.1 to 53.5 dB at ss_hot (schematic). Widening the weak diodes by the same 1.2 brought back 56.6 dB, still short. The copies are now two sink fingers each, the bp diode three source fingers, so every ratio is a whole number of its diode's fingers and the sources run at the earlier current a finger: 59.4 dB (59.1 dB extracted). Seen in the gain bench at ss_hot, with operating points from a copy of its deck.

**Noise split counted each device twice.** The first split by device group summed every vector of a device in the band rawfile, its total as well as its parts (flicker, channel, gate and body resistances), and each group came out 1.41 times too large, so the groups added up to more than the band term. The split now takes only the totals (a vector whose name, less its last part, is no other vector), and the groups add up to the band term within 0.01 uV.

**Enhancer burst turned common mode at the low end of its window.** At 4.096 MHz, ss_cold and VCM + 0.1 V, 13 of 32 mismatch runs settled beyond 100 ns (108.3 ns at worst). The OTA inputs sit at 0.67 V there, where the enhancer's NMOS pair and ota1's tail have almost no headroom. The NMOS pair's source is held at ground, so CB's charge reaches only the PMOS pair, and only the NMOS output mirrors fire. The outputs' common mode fell by 0.45 V, Ci took the OTA inputs down to 0.31 V, and ota1's tail current collapsed for 40 ns while the CMFB loop recovered. The bias block now gives ota1 11.9 uA and sre1 8.75 uA instead of 10 uA each, so ota1 carries the step and the one-sided burst is smaller: 98.6 ns at worst at ss_cold. Seen in copies of the worst run's deck with the common mode, the tail node and the enhancer's sources saved.

**Slower nominal settling at tt read as a slower amplifier.** Raising ota1's current moved the tt settling from 55.7 to 62.4 ns. The amplifier is faster, but the common-mode recovery leaves a differential error of 60 to 85 uV for about 50 ns, right at the 80 uV band, and a small change of that error moves the last exit from the band by several nanoseconds. Settling figures near 55 to 65 ns at tt should be read with this in mind.
