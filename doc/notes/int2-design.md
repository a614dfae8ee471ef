# Second integrator

The second integrator (int2) takes v1 from the first integrator and the DAC decision and gives v2 to the quantizer, following v2[n+1] = v2[n] + (Cs2/Ci2) v1[n] − (Cd2/Ci2) y[n]. It is built from three files: spice/int2.spice (switches, capacitors and the parent), spice/ota2.spice and spice/cmfb2.spice. The parent is split into `int2`, which holds only the OTA and `int2_network`, and `int2_network`, which holds everything around the OTA. The loop testbench uses `int2_network` as it is and breaks the loop at the OTA outputs, so the stability figures come from the same netlist as the modulator.

## Switched capacitors

Each side has Cs2 = 0.2 pF, Ci2 = 0.4 pF and Cd2 = 0.1 pF, built from one 100 fF MIM unit (6.92 um square) repeated two, four and one times. Cs2 and Cd2 share a top plate, which goes to vcmi on p1 and to the summing node on p2. The bottom plate of Cs2 samples int2's input on p1d and returns to vcm on p2d. The bottom plate of Cd2 sits at vcm on p1d and goes to refp or refn on p2d through rp or rn. Every switch is a transmission gate, and reset switches pin the summing nodes, outputs and CMFB node in reset. The capacitors and all these switches form one leaf cell, sc2, so int2 is sc2, ota2 and cmfb2.

The p side of Cs2 and Cd2 feeds sump, the OTA's inverting input, whose Ci2 returns from outp. So a positive v1 moves outp up, and rp (y = +0.8 V) moves it down. A scratch transient at tt (not one of the testbenches), with v1 = ±0.2 V and y alternating, gave steps of −0.0998, +0.2997, −0.0999 and +0.2996 V against −0.1, +0.3, −0.1 and +0.3 V ideal, so the gain error is about −0.1% and the signs follow the difference equation. The output holds within 0.3 mV through p1.

## OTA

ota2 is a folded cascode with an NMOS LVT input pair (w = 4 um, l = 0.5 um, weak inversion, 8 uA each). Everything is derived from the 10 uA that the bias block sinks into the diode xmb0 on ib. The tail carries 16 uA, each PMOS source about 13 uA, and each output branch about 5 uA. The supply current at tt is 46 uA including the 10 uA of ib.

| Port | Direction | Use |
|---|---|---|
| vdd, vss | supply | |
| inp, inn | input | summing nodes, at VCMI in operation |
| outp, outn | output | v2, at VCM |
| cmfb | input | gate of the NMOS sinks, driven by cmfb2 |
| ib | input | 10 uA bias current into the NMOS diode; its voltage is also the CMFB reference vbref |

The cascode gates come from weak diodes. The PMOS cascode diode (xmb6, w = 0.42 um, l = 1.4 um) leaves about 0.2 V across the PMOS sources at tt, which keeps the cascodes saturated at VCM + 0.31 V at ss_hot and 1.7 V. A 50 fF MIM capacitor on each output sets the hold-phase crossover.

DC gain with an ideal common-mode loop, over ±0.31 V per output around VCM, from a scratch sweep (not a testbench):

| Corner | Supply | ib | Lowest gain |
|---|---|---|---|
| tt | 1.7 V | 10 uA | 61.0 dB |
| ss_cold | 1.7 V | 6 uA | 62.9 dB |
| ss_cold | 1.7 V | 10 uA | 59.8 dB |
| ss_hot | 1.7 V | 10 uA | 55.0 dB |
| ff_cold | 1.7 V | 10 uA | 60.5 dB |
| ff_hot | 1.7 V | 10 uA | 56.6 dB |

## Common-mode feedback

cmfb2 has a fixed Cc = 40 fF from each output to cmfb and a Cs = 20 fF per side that is charged to vcm − vbref on p1 and laid across Cc on p2. Its ports are outp, outn, cmfb, vcm, vbref, p1, p1b, p2, p2b, vdd and vss. vbref is ota2's own ib node, so the sinks carry their share of current when cmfb equals the diode voltage. The output common mode then sits off VCM by the mismatch between the two, which is −3 mV at tt and −32 mV at ss_cold with 6 uA of bias. Each cycle removes about a third of a common-mode error, so a start from a wrong charge on Cc takes about 15 cycles to settle to 1 mV.

During reset, p1 is held high and the reset switches tie each summing node to VCMI, each output to VCM and the CMFB node to ota2's ib node, so Ci2 and Cc hold their operating charge and nothing floats (see the reset notes).

## Stability

The loop2 testbench (`signoff sim signoff/dsm.toml loop2 --corner CORNER --out build/int2`, about 12 s a corner) opens the loop at the OTA outputs with Tian's probe in the p1, p2 and reset configurations, with the switches held by DC levels, the quantizer on the outputs, and v1 driven through 300 ohm. The charge on the capacitors has no DC solution, so the testbench sets the CMFB node and the summing nodes to the steady state of the clocked circuit through 1 GH inductors. Each configuration is a separate copy with its own references, and ib comes from a bias block of its own in each copy.

| Corner | DM p1 | DM p2 | DM reset | CM p1 | CM p2 | CM reset |
|---|---|---|---|---|---|---|
| tt | 76.6° (116 MHz) | 95.1° (33 MHz) | 76.8° (111 MHz) | 87.7° | 91.5° | 87.6° |
| ss_cold | 76.7° (106 MHz) | 110.1° (36 MHz) | 76.4° (108 MHz) | 85.2° | 98.4° | 87.7° |
| ss_hot | 77.9° (93 MHz) | 102.5° (27 MHz) | 78.4° (89 MHz) | 88.3° | 95.0° | 88.3° |
| ff_cold | 75.1° (139 MHz) | 90.7° (41 MHz) | 74.9° (133 MHz) | 87.0° | 89.5° | 87.2° |
| ff_hot | 76.8° (112 MHz) | 91.7° (32 MHz) | 77.2° (104 MHz) | 87.8° | 90.0° | 87.8° |

The lowest margins are 74.9° differential (ff_cold, reset) and 85.2° common mode (ss_cold, p1), against 60° and 50°.

Outside signoff, the same deck was also run at the crossings of the specification's ranges, all at 1.7 V: sf and fs at −40 C gave 76.7° and 76.3° differential and 86.9° and 84.3° common mode, ff at 125 C gave 76.5° and 87.8°, and ss_cold with the 6 uA that the bias block gives there gave 73.8° and 85.7°.

## Drawn

sc2, ota2 and cmfb2 are drawn leaves (see the layout notes), and every bench simulates their
extraction. The drawn fingers are narrower than the schematic's single devices in several places
(ota2's sources in 2 um fingers, its tail in 2 um, the bias mirror in 1.25 um, the sinks in
0.9 um), and at these widths the kit's models give each finger a current per micron of its own.
For the sinks that moved the common-mode balance enough to miss the reset row, so they were
resized and the schematic now gives them as nf = 4. The sources and bias devices have not been
gone over in the same way yet: with them drawn, ota2's least gain within ±0.62 V differential is
51.6 dB at tt and 37.4 dB at ss_hot, and its output stops at 0.50 V differential there, against
62.6 dB, 55.9 dB and 0.80 V when ota2 was a schematic. Scratch runs of the model bench at ss_hot,
each with one group of the merged extraction put back to the schematic's single devices, located
it: with the PMOS sources (xm3p, xm3n) as single 8 um devices the least gain is 50.7 dB and the
output reaches 0.70 V; the tail gives 40.9 dB and 0.60 V; the bias mirror, the cascodes and the
input pair each move the gain by about 1 dB or less. A 2 um source finger carries another current
per micron than the single 2.3 um diode xmb5 that sets it, which moves the folding branches'
current against the sinks' and takes the output headroom at ss_hot (the currents were not
printed in these runs). The model takes the measured
curve at each corner, and no row rests on it alone, but the next pass over ota2 should draw xmb5
and xmb4 in the sources' 2 um fingers, give every ratioed device nf in the schematic, and retune
the ratios.
