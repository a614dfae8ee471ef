# Drawn integrators

Both integrators are drawn as leaf cells from three short Magic Tcl scripts, which `make layout`
runs: `layout/core.tcl` (ota1, sre1, cmfb1), `layout/int2.tcl` (ota2, cmfb2) and `layout/sc.tcl`
(sc1, sc2). Each writes `build/gds/CELL.gds`. The row placer they share is `layout/rows.tcl`. Every transistor and MIM capacitor is a cell from the kit's own device
generators (the `sky130::*_draw` procedures, called through `magic::gencell_makecell`). The
wiring, taps and wells are plain `paint` commands in the script. The quantizer, the bias block
and the logic stay schematics.

![int1 (sc1, ota1, sre1, cmfb1) above int2 (sc2, ota2, cmfb2)](../plots/integrators.png)

The picture is made from the built GDS by `python3 doc/plot_layout.py`.

## Floorplan

Each cell is a stack of device rows. A row holds generator cells side by side, each with a gate
contact on top of every finger and no guard ring, and a 0.41 um tap strip at both ends. Between
two rows lies a channel with one metal2 track per net, 0.6 um apart. Source and drain strips drop
on metal1 into the channel below their row. The gate contacts of a run of fingers on one net are
joined by a metal1 bar, which rises on metal3 into the channel above. A net that uses more than
one channel is joined on a metal3 spine to the right of the rows. The MIM capacitors stand in a
column right of the spines. Their top plates are strapped on metal4 to a spine, and their bottom
plates through a metal3 tab and a via3.

One n-well covers the PMOS rows and the channels between them. A PMOS row longer than about
30 um also has an n-tap in the middle, because Magic's LU.3 wants every p-diffusion within 15 um
of one. Every port is labelled on its spine (metal3), or on its track (metal2) where the net uses
one channel only.

| Cell | Rows, top to bottom | Capacitors |
|---|---|---|
| ota1 | PMOS sources (three rows, xmb5 at the end of the third), PMOS cascodes and xmb6, NMOS cascodes with the tail and xmb8, input pair, sinks (two rows, the second ending in xmb0 to xmb3) | xccp, xccn (23 um square) |
| sre1 | PMOS bias with the PMOS pair, PMOS output mirrors, NMOS output mirrors, NMOS bias with the NMOS pair | CB (18.11 um square) |
| cmfb1 | the PMOS halves of the eight transmission gates, then the NMOS halves | xccp, xccn, xcsp, xcsn (9.8 um square) |

The load capacitor side of ota1 is the script's `cload`. It follows the schematic's xccp and xccn.

## Matching

- **ota1 input pair.** One diffusion holds xm1p, xm1n and xm1p with 5, 10 and 5 fingers of
  13.4 um, sharing their tail strips, so both devices have their centroid in the middle. The ends
  are foldn drains, so the pair has no dummies: a dummy there would load the folding node.
- **PMOS sources.** xm3p and xm3n alternate by drain strip (two fingers to a drain) in three
  rows, eight drains of each side to a row (48 fingers a side). The bias copies xmb4 and xmb7 are
  in the middle of the first row. Each row is split by an n-tap, and each half has a dummy finger
  at both ends with gate, source and drain on vdd; the longest half is 20 fingers (26 um), so no
  p-diffusion lies 15 um or more from a tap. The bp diode xmb5 has three source fingers, which
  cannot share the two-fingers-to-a-drain pattern, so it stands in its own diffusion after the
  last tap of the third row.
- **Cascodes.** The PMOS cascodes are xm5p, xm5n, tap, xm5n, xm5p in halves of eight fingers, and
  the NMOS cascodes xm7p, xm7n, xm7p with two, four and two fingers of 5.4 um. The tail has twelve
  fingers of 4 um next to them.
- **Sinks.** xm9p and xm9n (16 fingers of 3 um by 3 um a side) are drawn in eight pieces, two
  drains (four fingers) to a piece with a dummy on vss at each end and a p-tap between pieces, so
  no diffusion lies more than about 10 um from a tap. The first row runs AB BA BA AB and the
  second BA AB AB BA, so both sides have their centroid in the middle of the pair of rows. The
  second row ends in the bias sinks, all in the sinks' finger: xmb1 and xmb2 (two fingers each)
  in one diffusion behind a vss dummy, the ib diode xmb0 (three fingers) in another that ends in
  a dummy shorted on ib, then the weak diode xmb3.
- **Enhancer mirrors.** Each mirror row has two halves. A half interleaves pairs of output
  fingers of both sides (eight of one side, seven of the other) and ends in the diode finger on
  the inner side. The two diodes therefore sit at the centre of the row with a tap between them.
  There is a dummy at both ends of each half. The inner dummy is tied to its diode's net, so it
  adds one unit's gate to that node. The NMOS units (l = 0.15 um) are drawn at a finger pitch of
  0.54 um, so that every finger has its own gate contact.
- **Enhancer bias.** xmbn1, xmd, xmtn and xmbn2 share one diffusion of 2 um units, with the
  3-finger devices at its ends, and the PMOS bias likewise. Each complementary pair shares its
  source strip.
- **cmfb1.** Switches that share a plate net share a diffusion (tp, vcm, tn for the first
  switches and bp, vbref, bn for the second, bp, cmfb, bn for the fourth). The third switches
  stand alone.

## Sizes

Sizes are the GDS bounding boxes. Wiring is the capacitance that signoff's extraction adds (its
pex check).

| Cell | Width (um) | Height (um) | Area (um2) | Wiring (fF) |
|---|---|---|---|---|
| ota1 | 165.6 | 76.4 | 12651 | 1138 |
| sre1 | 76.9 | 31.1 | 2389 | 352 |
| cmfb1 | 34.8 | 46.8 | 1626 | 125 |

These are the core resized for Cs1 = 2 pF (first-integrator notes, Sizing). Before it, ota1 was
102.4 um by 61.4 um (6286 um2, 666 fF), sre1 2226 um2 and cmfb1 1121 um2. ota1 doubled mostly
through its sinks: 32 fingers of 3 um by 3 um in eight tapped pieces make two rows 105 um long.
The largest wiring loads on signal nodes are about 200 fF on each folding node of ota1 (110 fF
before; the third source row and the longer rows), about 120 fF on each output and 90 fF on the
CMFB node, and about 45 fF on each mirror node of sre1 (dn1, dn2, dp1, dp2).

## Results

For the core resized for Cs1 = 2 pF, the extracted figures come from `signoff sim -j 3
signoff/core.toml loop1 residual` and the schematic figures from the same with `--schematic`
(every leaf a schematic there, sc1 too); DRC and LVS from `signoff run` on a copy of core.toml
whose library lists only ota1, sre1 and cmfb1, `--only drc,lvs` (both pass). The worst corner is
over tt, ss_hot, ss_cold, ff_cold and ff_hot, and over 16 samples for the residual. The residual
at tt is the worst of its 16 samples.

| Row | Specification | Schematic tt | Extracted tt | Schematic worst | Extracted worst |
|---|---|---|---|---|---|
| pm_int1_dm | ≥ 60° | 71.5° | 73.5° | 69.1° (ff_cold) | 71.8° (ff_cold) |
| pm_int1_cm | ≥ 50° | 89.3° | 89.7° | 86.0° (ss_cold) | 86.3° (ss_cold) |
| sre_residual | ≤ 200 nA | 0.057 nA | 0.044 nA | 14.7 nA (ff_hot) | 9.6 nA (ff_hot) |

The crossing where pm_int1_dm was once missed (ss, 1.7 V, −40 C, passives low) gives 71.3°
extracted. Before the resize (0.8 pF load capacitors) the extracted rows were 71.7° and 68.8°
(ff_cold), 90.8° and 88.5° (ss_cold), and 0.043 nA and 6.8 nA (ff_hot).

The residual is lower extracted because each of the 30 output units has its own mismatch draw
there, while the schematic's m = 30 copies share one. The planted faults are redone for the
redrawn script and both are caught (a configuration holding only these two faults, `--only
faults`): `pair_finger_swapped` (one xm1p finger drained into foldp) by lvs on ota1, and
`sre_ith_low` (the enhancer's shunt sources at one unit, in the schematic and the script alike)
by sre_residual, at 23 to 81 uA.

## Extracted netlists in the modulator's runs

Magic extracts every finger and mirror unit as a transistor of its own (249 in ota1, 165 in
sre1 since the resize), which made the whole-circuit testbench 1.7 times slower than with the schematics. For the
modulator's configuration, `make merged` takes `signoff extract` of the three cells and merges
the parallel fingers of each device into one instance with m (layout/merge.py). Models, sizes,
junction totals and every extracted capacitor are kept, and the cells drop to 25, 28 and 20
transistors. Merged units share one mismatch draw, so in the modulator's settle testbench the
residual enhancer current spreads as it does on the schematic. The core's configuration judges
Magic's extraction as it is.

## Second integrator's amplifier and CMFB

ota2 is drawn as ota1 is, in five rows: the PMOS sources (xm3p, xm3n as ABBA by drain strip in
2 um fingers with a dummy at each end, then xmb4 and xmb5 in one diffusion of the same fingers),
the PMOS cascodes (xm5p, xm5n, xm5p with one, two and one fingers, then the replica cascode xmb7
in three of the same fingers), the NMOS cascodes with the tail in nine 1 um fingers, the input
pair, and the sinks with the bias mirror. The input pair is one diffusion of eight 1 um fingers,
gated inp, inn, inn, inp, inp, inn, inn, inp around shared tail strips, with foldn drains at both
ends and no dummies. The sinks xm9p and xm9n are ABBA in 1 um fingers between two dummies, and
xmb0, xmb1 and xmb2 are the same 1 um fingers over two diffusions. Every bias device thus has the
finger of the devices it sets. Only the weak diodes xmb3 and xmb6 have sizes of their own. Each
dummy has all its terminals on one net (vss, bpc or sinkp), since LVS drops only such devices.
cmfb2 is drawn as cmfb1, with its own sizes.

## Switched-capacitor cells

sc1 holds Cs1 (four units) and Ci1 (sixteen units) a side, all 0.5 pF MIM units of 15.66 um, its
sixteen transmission gates and its reset switches. Three units of each Cs1 sample the input on
their bottom plate (bsp, bsn), and the fourth, the DAC-only unit, samples its own level from dacp
or dacn (bdp, bdn). Each bottom plate has its own diffusion of switches in the bottom rows, and
the DAC-only unit's switches are half as wide as the input units'. sc2 holds Cs2 (two), Cd2 (one) and Ci2 (four) units a
side of 0.1 pF (6.92 um), its transmission gates and reset switches. The switches stand in rows
from `build` left of the capacitor array. The top plate (capm) of every unit is on the summing
side (gn, gp, tsp, tsn in sc1 and sump, sumn, topp, topn in sc2), and the bottom plate (metal3)
on the switched side or, for Ci, on the OTA output.

The arrays, with each unit's side (p, n) and capacitor (I for Ci, S for the input units of Cs, D for
the DAC units, which are Cd2 in sc2), a bare D a 2 um dummy strip and X a dummy unit:

```
sc1                                                  sc2
 .  D   D   D   D   D   D   D   D   D   D   .         D  D   D   D   D  D
 D  Ip  Ip  Ip  Ip  Sp  In  Ip  Ip  Ip  In  D         D  Ip  Sp  Dp  Ip D
 D  Ip  In  Ip  In  Dp  Sp  Sn  Ip  In  Ip  D         D  In  Sn  X   In D
 D  In  Ip  In  Sp  Sn  Dn  Ip  In  Ip  In  D         D  In  Dn  Sn  In D
 D  Ip  In  In  In  Ip  Sn  In  In  In  In  D         D  Ip  X   Sp  Ip D
 .  D   D   D   D   D   D   D   D   D   D   .         D  D   D   D   D  D
```

sc1 places all forty units in one array. Each side's DAC-only unit stands next to the centre, and
its three input units and its sixteen Ci1 units have their centroid exactly on that unit. Cs1,
its input part and Ci1 of a side therefore share one centroid, so a linear gradient moves a1 and
b1 alike and b1/a1 = 3/4 holds. The n side is the p side turned through the array's centre. A
single DAC unit a side rules out a checkerboard, because the units of one side would then have
their centroid at the centre, where no unit stands. Of the placements with these centroids and
the half-turn symmetry, the one drawn has the fewest neighbours of the same side (22 of 66
pairs) and keeps the eight Cs1 units in a block at the centre. Rows 1 and 2 carry four top-plate
straps (gn, gp, tsp, tsn) and the outer rows three. In sc2
each row holds one side alone, and every Ci2 and Cs2 group has its centroid at the centre of the
array. Cd2 (one unit a side) lies next to it. Each dummy strip and dummy unit has its plates shorted
together and to vss, so LVS drops them, and a ring of strips costs far less area than a ring of
whole 1.5 pF units.

The top plates of a row are joined by metal5 straps that drop to each unit through a via4, and
the bottom plates reach metal4 lanes in the gaps between rows through metal3 tabs. Every lane
gap has a vss lane next to both rows. Odd columns are mirrored, so bottom-plate contact strips
face each other and top plates face top plates. No phase line reaches the capacitor array: each
phase line gates devices in one row only and stays on one channel track, and the summing nodes
leave the switch rows on strip tracks, which `build` puts above the gate tracks of a channel.
In sc2 the switches are ordered so that the tracks run outputs, vcmi, top plates, summing nodes
and a vdd track just above the gate tracks, which keeps each output away from the other side's
top plate.

| Cell | Width (um) | Height (um) | Area (um2) |
|---|---|---|---|
| sc1 | 238.3 | 88.2 | 21029 |
| sc2 | 85.6 | 59.3 | 5073 |
| ota2 | 53.8 | 37.2 | 2000 |
| cmfb2 | 29.3 | 22.3 | 652 |

The charge ratios of the extracted cells come from the transfer testbench around ideal
amplifiers (`signoff sim signoff/core.toml transfer --corner X`, Magic's extraction as it is).
a2 and b2 are within 0.3% of 1/2 and 1/4 at every corner. For the 4 x 10 sc1 (runs on the tree of commit ab6acbe, one
run folder a corner):

| Corner | a1 | b1 | b1/a1 | settle1_ppm |
|---|---|---|---|---|
| tt | 0.24999 | 0.18756 | 0.75024 | 0 |
| ss_hot | 0.24999 | 0.18755 | 0.75021 | 0.36 |
| ss_cold | 0.24999 | 0.18753 | 0.75015 | 0 |
| ff_cold | 0.24999 | 0.18757 | 0.75029 | 0 |
| ff_hot | 0.24999 | 0.18758 | 0.75033 | 1.45 |

The schematic gives a1 = 0.24999 and b1 = 0.18752 at tt. settle1_ppm reads 0 at tt and at the
cold corners, where the end of the phase and the end of the 2 us phase give the same value, and at
the hot corners the small figure is most likely the summing nodes' leakage over the longer phase. Magic adds a parasitic across each MIM unit from
its top plate to its own bottom plate, about 22.8 fF (4.6%) of a 0.5 pF unit and 5% of a 0.1 pF
unit. It scales with the unit's area, so the ratios keep it, but every absolute capacitor reads
that much high. The largest wrong-sign couplings in sc1, from one side's output to the other
side's summing node, are 8.6 fF (outp to gp) and 8.0 fF (outn to gn), about 0.1% of Ci1.
