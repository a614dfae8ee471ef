# Drawn core: failures met and fixed

**Tap contacts without their local interconnect overlap.** Magic's full rules reported 64 li.5
errors on the first ota1, all on the tap strips. Local interconnect had been painted exactly over
the tap contacts, and li.5 wants 0.08 um of overlap in one direction. The tap's local
interconnect now runs 0.08 um past the contact at both ends.

**P-diffusion too far from an n-tap.** The same run reported LU.3 in the two PMOS source rows
(57 um long, taps only at the ends) and in the PMOS cascode row (28 um). Each of these rows is
now split by an n-tap in the middle. The source halves each got a dummy finger at their new
inner end, so every unit still has a neighbour on both sides. The cascodes became halves of six
fingers (xm5p, xm5n, tap, xm5n, xm5p), which keeps them common centroid.

LVS matched on the first extraction of each cell. KLayout's deck first ran after these two fixes
and found no error.
