# Reset of the integrators

While rst is high the logic holds the phases in p1, and each integrator is pinned at its operating point by its own reset switches. Each OTA input (the summing node) is switched to VCMI, each OTA output to VCM, and the CMFB node to its reference, which is the OTA's ib diode node. Ci then holds exactly VCM − VCMI with no differential charge, the CMFB's fixed capacitor Cc sits between VCM and the reference as it does in operation, and the refresh capacitors charge to the same in the held p1. Every node that floats in a held phase now has a DC path, so the reset state no longer depends on where the operating point or leakage left the nodes. When rst falls, the switches open and the first phase is p2, as before.

The reset switches of each integrator sit in its switched-capacitor cell (sc1, sc2), next to the capacitors they hold. It replaces the T-switch that used to short Ci. With Ci shorted, nothing held the CMFB node while p1 was held, so at tt the operating point left both OTAs at the lower rail (v1 and v2 at about 0.12 V, the comparator's inputs at 0.2 V), and the first decision after release was lost.

## Cell

| Port | Connects to |
|---|---|
| sump, sumn | the OTA inputs (gn and gp in int1_core, sump and sumn in int2_network) |
| outp, outn | the integrator outputs, on the far side of the loop testbench's probe |
| cmfb | the CMFB node (the gate of the OTA's sinks) |
| vcmi, vcm, vbref | VCMI, VCM and the OTA's ib node |
| rst, rstb | reset from the logic, rst high and rstb low while reset |
| vdd, vss | supply |

| Parameter | Device | int1 | int2 |
|---|---|---|---|
| wsum, nfsum | nfet_01v8 from each summing node to vcmi, l = 0.15 um | 48 um, 4 fingers | 8 um, 1 finger |
| wout, nfout | nfet_01v8 and pfet_01v8 of the same width from each output to vcm, l = 0.15 um | 40 um, 4 fingers | 10 um, 1 finger |
| wcm | nfet_01v8 from the CMFB node to vbref, l = 0.15 um | 4 um | 1 um |

All devices are standard-Vt. The summing nodes sit at 0.77 V, where a pfet at ss_cold and 1.7 V does not conduct, so they get an nfet alone. The outputs sit at 0.9 V, where both halves are near threshold at ss_cold, so they get a CMOS pair. The CMFB node sits near 0.7 V and gets an nfet alone. From ground it has the full supply of gate drive, and from vdd only vdd − vbref, which sets its width.

On-resistance of a 1 um standard-Vt device at l = 0.15 um, gate fully on, with a few millivolts across (scratch DC runs at each corner, schematic models, not a testbench):

| Corner | nfet at 0.77 V | nfet at 0.9 V | pfet at 0.9 V |
|---|---|---|---|
| tt | 3.8 kOhm | 13.5 kOhm | 62.5 kOhm |
| ss_cold | 24.1 kOhm | 616 kOhm | 1.38 MOhm |
| ss_hot | 9.8 kOhm | 49.9 kOhm | 25.2 kOhm |
| ff_cold | 1.6 kOhm | 3.4 kOhm | 258 kOhm |
| ff_hot | 2.3 kOhm | 3.7 kOhm | 14.1 kOhm |

## Sizing

**The reset loop.** In reset the OTA drives its output switch, and Ci couples the output back to an input that its own switch holds. The loop gain is band-pass. Below the corner of the summing-node switch and Ci, the switch holds the input, and above it Ci ties the input to the output. Its peak is roughly gm·(Rout ∥ Rsum·(Ci + CL)/Ci), where Rout and Rsum are the output and summing-node switches. So either switch well below 1/gm keeps the loop below 1. At ss_cold a standard-Vt pair at 0.9 V would need over a millimetre of width per device to sit well below the 1.3 kOhm of 1/gm, while at 0.77 V an nfet needs about 50 um. We therefore let the summing-node switch hold the loop. At 48 um it is about 500 Ohm at ss_cold, against gm = 0.75 mS of ota1 in reset. int2 needs only 8 um, because ota2's gm is 0.1 to 0.14 mS.

Scratch runs of loop1 at ss_cold with other sizes show the split. With the summing switch at 48 um and the output pair at 1 um the differential peak was −17.7 dB, with the summing switch at 1 um and the output pair at 40 um it was +5.4 dB, and with both at 1 um +15.0 dB.

**The output pair.** With its inputs at VCMI and its CMFB node at the reference, each OTA output carries a small common-mode current imbalance, and the output switch turns it into an offset from VCM. ota1 gives up to 3.7 uA per output (ss_cold, pulling down) and 4.6 uA (ff_hot, pushing up), ota2 up to 1.3 uA (ss_cold). These come from a scratch DC run of each OTA with its outputs held at VCM. The pairs are 40 um for int1 and 10 um for int2, which leave the outputs 12.5 mV and 17.3 mV below VCM at ss_cold (table below) against the 50 mV budget. The pairs add about 1 ns to the first integrator's settling at tt (below).

**The CMFB switch.** The CMFB node of ota1 carries the gates of the sinks, about 1 pF. From vdd at ss_cold a minimum nfet (0.42 um) sinks well under a microamp and took 3.5 cycles to bring the node back, so that the first integrator's output was still 41 mV below VCM just before release. At 4 um the node settles in about 0.3 of a cycle. For int2 the node is about 0.1 pF, and 1 um is enough.

## Leakage

Once open, the summing-node switch has only the millivolts between the virtual ground and VCMI across it, and its gate sits 0.77 V below its source. Its channel then carries femtoamps, and nothing that depends on v1 integrates on Ci. This retires the design review's leakage case of the open switch across Ci1 (DR5) and the T-switch that answered it. What remains is the drain junction of the switch, 0.52 nA at 125 C for the 48 um nfet at 0.77 V (scratch DC run at ss_hot and ff_hot). It is nearly the same on both sides and does not follow the signal, and the top-plate switching of Cs1 returns it to VCMI every cycle, so it costs an input offset of a few microvolts at most. The output switch leaks into a node that the OTA drives, and the CMFB switch into a node that is refreshed every cycle.

## Release

The logic releases rst at the falling clock edge that starts p2. rst falls about 1.4 ns after the edge and p1 about 3.5 ns later, so the switches are open before p2 begins. The switch edges kick both outputs down for a few nanoseconds (at ss_cold about 29 mV on int1 and 47 mV on int2), and the CMFB removes the kick in the following phases.

In the same 3.5 ns the comparator is still evaluating. Its inputs were equal through reset, so it holds an arbitrary decision, and with one reset for the integrators and the quantizer the SR latch took that decision as soon as rst fell. In the first reset testbench runs q rose to 1 before the first p2 in nine of ten runs, so the first p2 used y = +1 and the first decision saw v2 = -0.2 V. That is consistent, but it is not the state that the logic and the model assume. The logic now gives the quantizer a reset of its own, rstq = rst or (p1 and not started), where started is set at the first rising clock edge after release. rstq therefore falls after p1 has ended and before the next p1 begins, q stays 0 through the first p2, and the first decision sees v2 = +0.2 V. The phases testbench checks the order (quant_release) and the reset testbench checks q through the first p2 (release_q, row reset_q_held).

## Testbenches

benches/reset.sp runs the whole modulator (bias block, logic netlist, both integrators and the quantizer) with the chain testbench's sources, references, input (+0.3 FS) and breakpoints after each falling clock edge, for 8 cycles with a 5 ns print step. RST_N rises at 2.25 cycles, and the logic releases reset at 3.5 cycles. Both CMFB nodes start at one rail through `.ic` without uic, ground for `rail = 0` and vdd for `rail = 1`. A run takes about a minute.

| Figure | Meaning |
|---|---|
| cm_int1_mv, cm_int2_mv | output common mode of int1 and int2 against VCM, 1 ns before rst crosses mid-supply |
| v2_mv | differential v2 1 ns before the first rising edge of p1 after release |
| first_q | q a quarter cycle after that edge |
| first_decision_ok | 1 when first_q equals the sign of v2 |
| cm_int2_decide_mv | int2 output common mode against VCM at the first decision (the comparator's input common mode) |
| release_q | q in the first p2 after release |

The rows reset_cm_int1 and reset_cm_int2 hold the common mode within ±50 mV, reset_q_held asks for release_q = 0 and first_decision for 1, at every corner and both rails. Figures from `signoff sim signoff/dsm.toml reset --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 3` (schematic, with rstq in the logic and ota1, sre1 and cmfb1 as they stood in the working tree on the day of the run):

| Corner | rail | cm_int1_mv | cm_int2_mv | v2_mv | first_q | first_decision_ok | cm_int2_decide_mv | release_q |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | −0.15 | −0.15 | +199.8 | 1 | 1 | 0.4 | 0 |
| tt | 1 | −0.15 | −0.15 | +199.8 | 1 | 1 | 0.5 | 0 |
| ss_cold | 0 | −12.5 | −17.3 | +199.8 | 1 | 1 | −43.4 | 0 |
| ss_cold | 1 | −12.5 | −17.3 | +199.8 | 1 | 1 | −42.3 | 0 |
| ss_hot | 0 | −0.60 | −0.02 | +199.9 | 1 | 1 | 4.2 | 0 |
| ss_hot | 1 | −0.60 | −0.02 | +199.9 | 1 | 1 | 4.2 | 0 |
| ff_cold | 0 | 0.04 | −0.10 | +199.9 | 1 | 1 | −5.4 | 0 |
| ff_cold | 1 | 0.04 | −0.10 | +199.9 | 1 | 1 | −5.4 | 0 |
| ff_hot | 0 | 0.30 | 0.20 | +199.8 | 1 | 1 | 27.3 | 0 |
| ff_hot | 1 | 0.30 | 0.20 | +199.8 | 1 | 1 | 27.1 | 0 |

Before rstq, with the same switches, the common-mode figures were the same to 0.01 mV, first_decision_ok was 1 everywhere, and release_q was 1 except at ff_hot with the nodes started at vdd.

loop1 and loop2 keep their reset configuration. In reset no loop gain reaches 1, so measure.loop prints the peak (`pm_dm_rst_peak_db` and `pm_cm_rst_peak_db` for loop1, `..._reset_peak_db` for loop2) and takes the lowest margin over the configurations that cross unity. In reset the DC paths of the testbenches' 1 GH inductors are cut, because the switches tie those nodes themselves. Figures from `signoff sim signoff/dsm.toml loop1 loop2 --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2` (schematic):

| Corner | int1 dm (p1, p2) | int1 cm (p1, p2) | int1 reset peak dm, cm | int2 dm (p1, p2) | int2 cm (p1, p2) | int2 reset peak dm, cm |
|---|---|---|---|---|---|---|
| tt | 73.4°, 91.5° | 91.6°, 90.8° | −31.6 dB, −36.0 dB | 77.7°, 94.8° | 87.8°, 91.2° | −35.9 dB, −32.9 dB |
| ss_cold | 72.8°, 95.1° | 92.8°, 89.0° | −18.2 dB, −19.1 dB | 76.7°, 104.0° | 86.1°, 94.3° | −21.7 dB, −17.2 dB |
| ss_hot | 76.0°, 97.0° | 92.7°, 91.4° | −25.5 dB, −30.9 dB | 79.0°, 102.0° | 88.4°, 94.5° | −28.8 dB, −27.5 dB |
| ff_cold | 70.5°, 87.5° | 90.9°, 90.1° | −40.6 dB, −46.7 dB | 76.4°, 90.7° | 87.3°, 89.5° | −48.7 dB, −43.8 dB |
| ff_hot | 72.7°, 91.3° | 91.8°, 91.1° | −36.0 dB, −43.7 dB | 78.2°, 93.2° | 88.3°, 90.6° | −41.3 dB, −40.7 dB |

The lowest margins are 70.5° (int1 differential, ff_cold, p1), 89.0° (int1 common mode, ss_cold, p2), 76.4° (int2 differential, ff_cold, p1) and 86.1° (int2 common mode, ss_cold, p1). With the T-switch, the reset configuration set the int1 differential figure (68.9° at ff_cold).

At tt the settle testbench (`signoff sim signoff/dsm.toml settle --corner tt`, 16 samples, schematic) gives 44.7 ns against 43.6 ns with the T-switch, with sre_static unchanged at 6.12% and the worst residual at 0.037 nA against 0.032 nA. Both were run on the same committed ota1, sre1 and cmfb1, and so was the reduction at tt, 52.8% against 53.2%. The noise estimate is 17.8 uV in the working tree against 17.9 uV with the T-switch. On the committed blocks, though, the noise testbench's p2 loop found a dead operating point (see the failure notes) and printed 14.9 uV, so that figure is false.

The chain testbench at tt (`signoff sim signoff/dsm.toml chain --corner tt`, schematic, about 33 minutes on one core of a shared machine, run before rstq) gives a ones-density error of 0.0016 over cycles 32 to 287 and 0.499 mW of supply power (277 uA at 1.8 V). The first DOUT bits after release are 0011 1011 0101 1100. Without rstq, q was 1 in the first p2, so v1 = −0.14 V and v2 = −0.20 V at the first decision and the first bit is 0. The chain has not been run with rstq.
