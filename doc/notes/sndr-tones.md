# SNDR over a set of tones

The SNDR of a second-order loop with a one-bit quantizer at -3 dBFS depends on the tone, because
the quantization noise at that level is far from white. The model bench therefore runs five
tones and gives sndr_db as the lowest of them. The set was fixed before any of its results were
looked at, by one rule: tones evenly spread over the 8 kHz band, at 1, 2.5, 4, 5.5 and 7 kHz,
each moved to the nearest bin of the 65536-point record that is prime to the record length
(bins 31, 79, 127, 175 and 223). At 1 kHz the harmonics up to the eighth fall in the band, at
2.5 kHz the second and third, at 4 kHz the second at the band edge, and at 5.5 and 7 kHz none, so
there the noise and quantization floor alone set the figure.

## What the set found

The ideal loop (model/ideal/params.svh, no noise, infinite gain) gives 84.1, 80.4, 84.9, 85.0 and
87.0 dB at the five tones. The tone at 2.47 kHz (bin 79) sits in a dip of the ideal loop between
about 2.0 and 2.5 kHz: a scan of odd bins gave 82.8 dB at bin 65, 80.4 at bin 73 and 79.0 at
bin 81, and 83 to 87 dB elsewhere in the band. The architecture's 84.6 dB was taken at one tone
outside this dip.

At 2.47 kHz the quantization noise alone is about 38 uV rms against a -3 dBFS sine of 0.40 V
rms. The noise estimate at 125 C is 17.3 uV, which by itself takes the bound to about 79.6 dB,
and the figure there moves by a dB or more with any small change of the loop (the noise seed,
ap1, ap2, the gain table), as a pattern-noise dip does.

## Attempts

Each attempt is the model bench at every corner, both integrators extracted, lowest over the tone
set; bin 79 was the lowest at every corner where the row was missed. Attempts 1 and 2 are
`signoff sim signoff/dsm.toml model --corner C` on the working tree, attempt 3 the CI run of
a61b5ee.

| Attempt | Design | tt | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| 1 | both integrators drawn, first cut of sc2 (a2 1.5% high) | 80.40 | 77.71 | 80.23 | 79.79 | 79.46 |
| 2 | sc2's cross-coupling mended (a2, b2 within 0.3%) | 79.61 | 77.89 | 80.03 | 79.47 | 78.82 |
| 3 | ota2's sinks in 0.9 um fingers (reset row mended) | 78.88 | 80.19 | 79.08 | 79.74 | 79.04 |

The model was also asked, at ss_hot with the parameters of attempt 2, what each change within
reach would give at bin 79 (scratch runs of the model executable with one parameter changed):

| Change at ss_hot | SNDR at 2.47 kHz |
|---|---|
| none (attempt 2) | 77.89 dB |
| ota1's gain curve as at tt (the mend that the ota1_gain row asks for) | 76.00 dB |
| no circuit noise | 80.21 dB |
| input sampled on 0.9 of the DAC capacitor (an architecture change) | 80.58 dB |

The three attempts move the figure at this tone by a dB or more at each corner, in no consistent
direction, as a pattern-noise dip does, and the ideal loop alone leaves 0.36 dB there for noise,
gain and settling together. No change within the present architecture holds 80 dB at this tone
at every corner. The row stays on the open list with its best figure, 78.9 dB at tt (attempt 3).
The other four tones hold at least 81.9 dB at every corner in attempt 3. A separate input
capacitor smaller than the DAC capacitor is the change that moves the whole loop away from
overload. It scales the conversion gain and the noise budget, so it needs a review of the
architecture of its own.

## The input on three of the four Cs1 units

The mend named above is now built. Cs1 is four 0.5 pF units a side, the input is sampled on three
of them and the DAC moves all four, so b1 = 3/16 and a1 = 1/4, and a -3 dBFS tone sits at 0.53 of
the DAC level instead of 0.71. The loop's own third harmonic at 2.47 kHz falls with it. In the CI
run of commit 92605fa (both integrators extracted, core resized for the 2 pF Cs1) the model bench
gave, in dB:

| Tone (kHz, bin) | -3 dBFS, tt | -3 dBFS, worst | 0 dBFS, tt | 0 dBFS, worst |
|---|---|---|---|---|
| 0.97 (31) | 83.01 | 82.19 (ss_hot) | 83.80 | 83.32 (ff_cold) |
| 2.47 (79) | 82.01 | 80.98 (ff_cold) | 77.13 | 77.13 (tt) |
| 3.97 (127) | 82.24 | 82.24 (tt) | 84.46 | 84.24 (ff_hot) |
| 5.47 (175) | 84.05 | 82.58 (ff_hot) | 84.80 | 83.36 (ff_hot) |
| 6.97 (223) | 83.42 | 83.27 (ss_hot) | 84.58 | 83.91 (ff_hot) |

2.47 kHz is still the lowest tone at every corner, now with 1.0 dB to spare at -3 dBFS (ff_cold)
and 3.1 dB above the full-scale row's 74 dB. The planted Cs2 fault is caught by the SNDR row again
in the same run.
