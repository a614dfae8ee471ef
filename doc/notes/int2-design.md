# Second integrator

The second integrator (int2) takes v1 from the first integrator and the DAC decision and gives v2 to the quantizer, following v2[n+1] = v2[n] + (Cs2/Ci2) v1[n] − (Cd2/Ci2) y[n]. It is built from three files: spice/int2.spice (switches, capacitors and the parent), spice/ota2.spice and spice/cmfb2.spice. The parent is split into `int2`, which holds only the OTA and `int2_network`, and `int2_network`, which holds everything around the OTA. The loop testbench uses `int2_network` as it is and breaks the loop at the OTA outputs, so the stability figures come from the same netlist as the modulator.

## Switched capacitors

Each side has Cs2 = 0.2 pF, Ci2 = 0.4 pF and Cd2 = 0.1 pF, built from one 100 fF MIM unit (6.92 um square) repeated two, four and one times. Cs2 and Cd2 share a top plate, which goes to vcmi on p1 and to the summing node on p2. The bottom plate of Cs2 samples int2's input on p1d and returns to vcm on p2d. The bottom plate of Cd2 sits at vcm on p1d and goes to refp or refn on p2d through rp or rn. Every switch is a transmission gate, and reset switches pin the summing nodes, outputs and CMFB node in reset. The capacitors and all these switches form one leaf cell, sc2, so int2 is sc2, ota2 and cmfb2.

The p side of Cs2 and Cd2 feeds sump, the OTA's inverting input, whose Ci2 returns from outp. So a positive v1 moves outp up, and rp (y = +0.8 V) moves it down. A scratch transient at tt (not one of the testbenches), with v1 = ±0.2 V and y alternating, gave steps of −0.0998, +0.2997, −0.0999 and +0.2996 V against −0.1, +0.3, −0.1 and +0.3 V ideal, so the gain error is about −0.1% and the signs follow the difference equation. The output holds within 0.3 mV through p1.

## OTA

ota2 is a folded cascode with an NMOS LVT input pair (w = 4 um, l = 0.5 um, weak inversion, 8 uA each). Everything is derived from the 10 uA that the bias block sinks into the diode xmb0 on ib. Each ratioed device is built of the same fingers as the devices it sets, and the schematic gives every one of them its nf, so the schematic and the layout put the same finger width into the models. The NMOS bias, the tail and the sinks are 1 um by 1 um fingers of about 2 uA each, and the PMOS diode and the sources are 2 um by 1 um fingers of about 3 uA each. The PMOS diode xmb5 sits under a replica of the cascodes (xmb7, at their current per finger), so its drain is at the sources' drain voltage and the sources carry twice its current at every corner. The supply current at tt is about 45 uA including the 10 uA of ib.

| Port | Direction | Use |
|---|---|---|
| vdd, vss | supply | |
| inp, inn | input | summing nodes, at VCMI in operation |
| outp, outn | output | v2, at VCM |
| cmfb | input | gate of the NMOS sinks, driven by cmfb2 |
| ib | input | 10 uA bias current into the NMOS diode; its voltage is also the CMFB reference vbref |

| Device | Fingers | Finger w × l (um) | Current at tt | Role |
|---|---|---|---|---|
| xmb0 | 5 | 1 × 1 | 10 uA | diode on ib |
| xmb1 | 3 | 1 × 1 | 5.9 uA | feeds the PMOS diode |
| xmb2 | 1 | 1 × 1 | 2.0 uA | feeds the PMOS cascode diode xmb6 |
| xmt | 9 | 1 × 1 | 15.9 uA | tail |
| xm9p, xm9n | 2 | 1 × 1 | 3.9 uA | sinks |
| xmb5 | 2 | 2 × 1 | 5.9 uA | PMOS diode |
| xmb7 | 3 | 2 × 0.5 | 5.9 uA | replica cascode over xmb5 |
| xmb4 | 1 | 2 × 1 | 3.1 uA | feeds the NMOS cascode diode xmb3 |
| xm3p, xm3n | 4 | 2 × 1 | 11.8 uA | sources |
| xm5p, xm5n | 2 | 2 × 0.5 | 3.9 uA | PMOS cascodes |
| xm7p, xm7n | 2 | 1 × 0.5 | 3.9 uA | NMOS cascodes |
| xm1p, xm1n | 4 | 1 × 0.5 (LVT) | 7.9 uA | input pair |

The currents come from a scratch operating point of the schematic at tt and 1.8 V with the outputs at VCM. The tail has nine fingers for 16 uA rather than eight. Its drain sits at 0.17 V against the diode's 0.71 V, and there a finger gives about 10% less than the diode's. With nine, a scratch run of the same schematic at all five corners with a unity common-mode loop (as cmfb2 closes it) put cmfb 4.6 to 8.8 mV above the ib diode, so cmfb2 leaves the output common mode that far above VCM.

The cascode gates come from weak diodes. The PMOS cascode diode (xmb6, w = 0.42 um, l = 1.4 um) leaves 0.23 V across the sources at tt and 0.31 V at ss_hot, which keeps the cascodes saturated at VCM + 0.31 V there. At ss_cold it leaves 0.15 V, just under the sources' saturation voltage, which costs about a dB of gain. A 50 fF MIM capacitor on each output sets the hold-phase crossover.

The gain2 testbench measures the DC gain over the output range (`signoff sim signoff/core.toml gain2 --corner CORNER`, about 2 s a corner). ib comes from the bias block. Inductors close the DC loop from each output to the opposite input, shifted to ask for a differential output, and 1 F capacitors hold the inputs at AC. A common-mode loop of gain 100 on cmfb holds the outputs within a millivolt of VCM, so each output reaches exactly VCM ± 0.31 V at the ends of the 13-point sweep. The figure is the least gain over the sweep. A failed operating point ends the run with no figure, because ngspice would otherwise fall back to a transient operating point and print a gain from it. The ota2_gain row asks for 50 dB at every corner.

| Corner | Supply | Least gain, extracted | Least gain, schematic |
|---|---|---|---|
| tt | 1.8 V | 63.3 dB | 63.3 dB |
| ss_hot | 1.7 V | 56.6 dB | 57.4 dB |
| ss_cold | 1.7 V | 59.1 dB | 58.5 dB |
| ff_cold | 1.9 V | 61.9 dB | 62.3 dB |
| ff_hot | 1.9 V | 63.9 dB | 63.9 dB |

The extracted column is Magic's extraction of ota2 as it is, which the core configuration simulates, and the schematic column is the same bench with `--schematic`. At every corner the gain is least at the ends of the range. At ss_hot it falls from 66.1 dB at VCM to 62.1 dB at ±0.26 V and 56.6 dB at ±0.31 V, where the PMOS cascodes reach the edge of saturation.

Beyond the row's range, a scratch copy of the bench on the schematic swept to ±0.40 V per output (0.8 V differential, about v2 at full scale) gave 53.8 dB at ±0.33 V and 42.9 dB at ±0.40 V at ss_hot, and at least 57.1 dB at ±0.40 V at the other corners.

## Common-mode feedback

cmfb2 has a fixed Cc = 40 fF from each output to cmfb and a Cs = 20 fF per side that is charged to vcm − vbref on p1 and laid across Cc on p2. Its ports are outp, outn, cmfb, vcm, vbref, p1, p1b, p2, p2b, vdd and vss. vbref is ota2's own ib node, so the sinks carry their share of current when cmfb equals the diode voltage. The output common mode then sits off VCM by the mismatch between the two, which is +4.6 to +8.8 mV over the five corners in the scratch run given under OTA. Each cycle removes about a third of a common-mode error, so a start from a wrong charge on Cc takes about 15 cycles to settle to 1 mV.

During reset, p1 is held high and the reset switches tie each summing node to VCMI, each output to VCM and the CMFB node to ota2's ib node, so Ci2 and Cc hold their operating charge and nothing floats (see the reset notes).

## Stability

The loop2 testbench (`signoff sim signoff/dsm.toml loop2 --corner CORNER --out build/int2`, about 12 s a corner) opens the loop at the OTA outputs with Tian's probe in the p1, p2 and reset configurations, with the switches held by DC levels, the quantizer on the outputs, and v1 driven through 300 ohm. The charge on the capacitors has no DC solution, so the testbench sets the CMFB node and the summing nodes to the steady state of the clocked circuit through 1 GH inductors. Each configuration is a separate copy with its own references, and ib comes from a bias block of its own in each copy.

| Corner | DM p1 | DM p2 | DM reset peak | CM p1 | CM p2 | CM reset peak |
|---|---|---|---|---|---|---|
| tt | 77.6° (47.5 MHz) | 90.0° (19.1 MHz) | −40.3 dB | 86.6° (23.8 MHz) | 89.2° (15.1 MHz) | −34.8 dB |
| ss_cold | 79.7° (36.3 MHz) | 98.4° (14.8 MHz) | −22.9 dB | 85.9° (21.9 MHz) | 92.2° (13.7 MHz) | −17.2 dB |
| ff_cold | 78.1° (54.9 MHz) | 87.8° (22.9 MHz) | −54.8 dB | 86.7° (26.5 MHz) | 88.3° (18.1 MHz) | −45.1 dB |

These runs (`signoff sim signoff/core.toml loop2 --corner CORNER`) use the extraction of sc2, ota2 and cmfb2 as it is. In reset the loop gain stays below 1, so that configuration has no crossover and its peak is given. The lowest margins are 77.6° differential and 85.9° common mode, against 60° and 50°. The hot corners have not been run on this drawing. The modulator's configuration, which simulates the merged extraction, gives the same 77.6° and 86.6° at tt (`signoff sim signoff/dsm.toml loop2 --corner tt`). Before the bias was redrawn the extracted ota2 gave 82.7° and 87.2° at tt.

Outside signoff, the same deck was also run on the schematic at the crossings of the specification's ranges, before the bias was redrawn, all at 1.7 V: sf and fs at −40 C gave 76.7° and 76.3° differential and 86.9° and 84.3° common mode, ff at 125 C gave 76.5° and 87.8°, and ss_cold with the 6 uA that the bias block gives there gave 73.8° and 85.7°.

## Drawn

sc2, ota2 and cmfb2 are drawn leaves (see the layout notes), and every bench simulates their extraction. In ota2 the fingers of the layout are the fingers of the schematic, so Magic's extraction and the schematic give the same currents and the gain within 0.8 dB of each other (table above). DRC and LVS of ota2 and cmfb2 pass in the core configuration (`signoff run signoff/core.toml --only drc,lvs`), and ota2 is 53.8 um by 37.2 um (2000 um2). The earlier drawing, with single bias devices setting finger arrays, lost range at ss_hot (see the second integrator's failures notes, "Range lost at ss_hot in the drawing").
