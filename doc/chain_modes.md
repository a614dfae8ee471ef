# Whole-circuit runs in the other modes

The chain bench, the whole modulator on transistors from reset at +0.3 FS DC with the model beside
it on the same stimulus, was run once in the low-power and once in the high-resolution mode at tt
by `make chain-modes`, on commit 5424172 (both integrators' leaves extracted and merged, the
quantizer, the bias block and the logic's kit cells schematic). The model's parameters come from
block runs in the same mode in the same run. These runs are too long for CI, which judges the
modes on block benches, the short power bench and the model.

| Mode | Clock | Density | Ideal density | Density error | Model density | Model against transistors | Supply power |
|---|---|---|---|---|---|---|---|
| low power (LP high) | 1.024 MHz | 0.61328 | 0.6125 | 0.00078 | 0.61328 | 0 | 0.358 mW |
| high resolution | 4.096 MHz | 0.60938 | 0.6125 | 0.00313 | 0.61328 | 0.0039 | 0.676 mW |

The densities are over decisions 32 to 287 after reset, so one decision is 0.0039. Both runs meet
the limits of the normal mode's function (0.02) and model agreement (0.015) rows. The bit
sequences of model and transistors differ in 100 (low power) and 85 (high resolution) of the 256
decisions, as a loop does once a numerical difference has parted the two. The power here is the
mean over cycles 40 to 104; the power bench in CI takes cycles 16 to 40 of a shorter run.
