# Model sweep

The real-number model of the modulator's analog part (two switched-capacitor integrators and the
1-bit quantizer, with the control logic from the RTL) is run over its input range in two sweeps: the
SNDR against the level of a sine, and the ones density against a DC input. Every figure here is from
the model, with tt parameters from `signoff sim signoff/dsm.toml model --corner tt` (block runs with
both integrators' leaves extracted from their layouts, the quantizer and bias schematic), and the
ideal parameter set of the model for comparison. Only the tt corner was run, and no transistor run
of the whole modulator was made for this record.

Made by `make sweep-model`, which runs that simulation and then `python3 model/sweep.py
build/sweep_model/spec/model/tt/params.svh` and `python3 doc/plots_sweep.py`. The data are in
model_sweep.csv beside this document. The sweep itself took 6.0 minutes on 2 processes.

## Parameters

The tt set was read from build/sweep_model/spec/model/tt/params.svh. The model is run from reset
with its noise seed (1), so every run repeats exactly.

| Parameter | tt | Ideal set | Unit |
|---|---|---|---|
| ota1 gain, least over its gain table | 57.8 | 200 | dB |
| ota2 gain, least over its gain table | 54.4 | 200 | dB |
| int1 output limit (CLIP1) | 1.000 | 10 | V |
| int2 output limit (CLIP2) | 0.999 | 10 | V |
| int1 time constant (TAU1) | 3.583 | 0.001 | ns |
| int1 slew rate (SLEW1) | 19.2 | 1e6 | V/µs |
| int2 time constant (TAU2) | 8.321 | 0.001 | ns |
| reset-switch leakage of int1 and int2 | 0.00 | 0 | pA |
| comparator offset | 0.074 | 0 | µV |
| comparator hysteresis | 386.1 | 0 | µV |
| input noise per sample (INPUT_NOISE) | 174.5 | 0 | µV rms |

## SNDR against level

Each point is a coherent sine of 63 cycles in a 65536-cycle record (1968.75 Hz), one tone (the model
bench takes the lowest of five), with the bits read from decision 32 after reset onwards. The SNDR
is taken over the 8 kHz band with the Blackman-Harris window of the spectrum measurement. Because
the tone is below the noise at the lowest levels, the signal bin is taken from the stimulus rather
than searched for. Levels are in dBFS of the ±0.8 V differential full scale.

The peak SNDR is 83.98 dB at -1 dBFS, and at -3 dBFS it is 82.83 dB at this tone. The dynamic range
is 87.4 dB: a line of unity slope through the points from -80 to -30 dBFS reaches 0 dB SNDR at -87.4
dBFS. The free slope of those points is 0.973 dB per dB. Near 0 dB SNDR the window's main lobe holds
noise as well as the tone, so those points read high and are left out of the fit.

Over those levels the noise in the band (signal less SNDR) moves between -90.3 and -83.7 dBFS, so
single steps of the curve can be steeper or flatter than 1 dB per dB. The noise of the ideal set
moves by 9.4 dB over the same levels, against 6.6 dB at tt, so the scatter belongs to the loop and
not to the tt parameters.

Above the peak the SNDR falls to 84.0 dB at -1 dBFS, 80.8 dB at 0 dBFS and 76.2 dB at +1 dBFS. The
input is sampled on three of the four Cs1 units, so the conversion gain is 0.375 of the density
range per full scale and a full-scale sine reaches 0.75 of the DAC level. The loop overloads only
beyond the DC limits given under DC transfer. The clipping column compares each run from -10 dBFS up
with the same run with the output limits removed, and a run whose bits differ from those has
clipped. No run of the tt set clips.

| Level (dBFS) | Signal, tt (dBFS) | Noise, tt (dBFS) | SNDR, tt (dB) | SNDR, ideal set (dB) | Clipped, tt |
|---|---|---|---|---|---|
| -100 | -97.98 | -91.56 | -6.42 | -18.24 | not checked |
| -95 | -94.01 | -91.19 | -2.82 | -15.02 | not checked |
| -90 | -89.47 | -90.96 | 1.50 | -5.05 | not checked |
| -85 | -84.74 | -91.30 | 6.56 | 1.97 | not checked |
| -80 | -79.87 | -90.34 | 10.47 | 5.25 | not checked |
| -75 | -74.89 | -85.42 | 10.53 | 7.77 | not checked |
| -70 | -69.96 | -87.55 | 17.60 | 14.82 | not checked |
| -65 | -64.97 | -88.70 | 23.72 | 22.27 | not checked |
| -60 | -59.99 | -88.45 | 28.46 | 29.30 | not checked |
| -55 | -54.99 | -85.84 | 30.85 | 32.47 | not checked |
| -50 | -49.99 | -87.08 | 37.08 | 38.16 | not checked |
| -45 | -45.00 | -83.75 | 38.75 | 37.15 | not checked |
| -40 | -40.00 | -87.87 | 47.87 | 49.29 | not checked |
| -35 | -35.00 | -88.33 | 53.34 | 56.51 | not checked |
| -30 | -30.00 | -87.37 | 57.37 | 58.89 | not checked |
| -25 | -25.00 | -88.99 | 63.99 | 67.08 | not checked |
| -20 | -20.00 | -88.64 | 68.65 | 70.23 | not checked |
| -15 | -15.00 | -89.31 | 74.31 | 77.34 | not checked |
| -10 | -10.00 | -87.88 | 77.88 | 79.81 | no |
| -9 | -9.00 | -89.57 | 80.57 | 81.08 | no |
| -8 | -8.00 | -87.84 | 79.84 | 81.55 | no |
| -7 | -7.00 | -88.44 | 81.44 | 83.03 | no |
| -6 | -6.00 | -88.00 | 82.01 | 83.36 | no |
| -5 | -5.00 | -88.16 | 83.17 | 85.00 | no |
| -4 | -4.00 | -86.91 | 82.92 | 85.84 | no |
| -3 | -3.00 | -85.83 | 82.83 | 85.32 | no |
| -2 | -2.00 | -84.77 | 82.77 | 85.47 | no |
| -1 | -1.00 | -84.98 | 83.98 | 83.23 | no |
| 0 | 0.00 | -80.76 | 80.76 | 81.82 | no |
| 1 | 1.00 | -75.21 | 76.21 | 76.17 | no |

![SNDR against input level, model](plots/sndr_level.png)

## DC transfer

Each of the 121 DC inputs from -1.5 to +1.5 of full scale is counted over 4096 decisions after the
usual 32 of warm-up, and its ones density is compared with the ideal 0.5 + 0.375 x. The modulator is
taken as overloaded where the density is off by more than 0.01. Clipping is found as for the sine,
by the comparison with the output limits removed.

With the tt set the density stays within 0.01 of ideal from -1.350 to +1.350 FS and overloads at
-1.375 FS and +1.375 FS. Inside that range the largest error is 0.00625, or 25.6 counts of 4096, and
the density rises at every step. The largest error of the ideal set is 0.00625, so at this record
length the error is that of the count and not of the tt parameters.

The integrators clip from -1.100 FS and from +1.200 FS on. Clipping changes the bits but moves the
density by at most 0.00024 against the runs without output limits. The comparison can only show
clipping that changes a bit, so it is not made where fewer than 8 bits of the record differ from the
rest (-1.500, -1.475, -1.450, -1.425, -1.400, -1.375, -1.350, +1.350, +1.375, +1.400, +1.425,
+1.450, +1.475, +1.500 FS). Every point is in the CSV, and the table shows every 0.1 FS.

| DC input (FS) | Ideal density | Density, tt | Error, tt | Clipped, tt | Error, ideal set |
|---|---|---|---|---|---|
| -1.5 | -0.0625 | 0.00000 | +0.06250 | not checked | +0.06250 |
| -1.4 | -0.0250 | 0.00000 | +0.02500 | not checked | +0.02500 |
| -1.3 | 0.0125 | 0.01221 | -0.00029 | yes | -0.00029 |
| -1.2 | 0.0500 | 0.05005 | +0.00005 | yes | +0.00029 |
| -1.1 | 0.0875 | 0.08740 | -0.00010 | yes | -0.00010 |
| -1.0 | 0.1250 | 0.12524 | +0.00024 | no | +0.00000 |
| -0.9 | 0.1625 | 0.16235 | -0.00015 | no | +0.00010 |
| -0.8 | 0.2000 | 0.19971 | -0.00029 | no | -0.00005 |
| -0.7 | 0.2375 | 0.23755 | +0.00005 | no | +0.00005 |
| -0.6 | 0.2750 | 0.27490 | -0.00010 | no | -0.00010 |
| -0.5 | 0.3125 | 0.31250 | +0.00000 | no | +0.00000 |
| -0.4 | 0.3500 | 0.34985 | -0.00015 | no | -0.00015 |
| -0.3 | 0.3875 | 0.38745 | -0.00005 | no | -0.00005 |
| -0.2 | 0.4250 | 0.42505 | +0.00005 | no | +0.00005 |
| -0.1 | 0.4625 | 0.46240 | -0.00010 | no | +0.00015 |
| +0.0 | 0.5000 | 0.50000 | +0.00000 | no | +0.00000 |
| +0.1 | 0.5375 | 0.53735 | -0.00015 | no | -0.00015 |
| +0.2 | 0.5750 | 0.57495 | -0.00005 | no | -0.00005 |
| +0.3 | 0.6125 | 0.61255 | +0.00005 | no | +0.00005 |
| +0.4 | 0.6500 | 0.65015 | +0.00015 | no | +0.00015 |
| +0.5 | 0.6875 | 0.68750 | +0.00000 | no | +0.00000 |
| +0.6 | 0.7250 | 0.72534 | +0.00034 | no | +0.00010 |
| +0.7 | 0.7625 | 0.76245 | -0.00005 | no | -0.00005 |
| +0.8 | 0.8000 | 0.80005 | +0.00005 | no | +0.00005 |
| +0.9 | 0.8375 | 0.83765 | +0.00015 | no | -0.00010 |
| +1.0 | 0.8750 | 0.87500 | +0.00000 | no | +0.00000 |
| +1.1 | 0.9125 | 0.91260 | +0.00010 | no | +0.00010 |
| +1.2 | 0.9500 | 0.94995 | -0.00005 | yes | -0.00029 |
| +1.3 | 0.9875 | 0.98779 | +0.00029 | yes | +0.00029 |
| +1.4 | 1.0250 | 1.00000 | -0.02500 | not checked | -0.02500 |
| +1.5 | 1.0625 | 1.00000 | -0.06250 | not checked | -0.06250 |

![DC transfer, model](plots/dc_transfer.png)

## Other modes

`signoff sim signoff/modes.toml model --corner tt` gives a tt parameter set for each other mode,
from block runs in that mode's bias and clock: low power (LP high, half the bias currents, 1.024
MHz) and high resolution (4.096 MHz). Each curve is the level sweep of the first section at a tone
of a quarter of the mode's band, analysed over that band: 4 kHz at OSR 128 in the low-power mode, 8
kHz at OSR 256 in the high-resolution mode. Neither set was checked for clipping.

In the low power mode (from build/sweep_model_modes/spec/model/tt_lp_1_rate_0.5/params.svh, tone of
bin 63) the peak SNDR is 83.85 dB at -1 dBFS, 82.83 dB at -3 dBFS and 81.14 dB at 0 dBFS. In the
high resolution mode (from build/sweep_model_modes/spec/model/tt_rate_2/params.svh, tone of bin 31)
the peak SNDR is 92.64 dB at -1 dBFS, 92.04 dB at -3 dBFS and 91.46 dB at 0 dBFS.

| Level (dBFS) | SNDR normal, 8 kHz (dB) | SNDR low power, 4 kHz (dB) | SNDR high resolution, 8 kHz (dB) |
|---|---|---|---|
| -100 | -6.42 | -6.57 | -3.67 |
| -95 | -2.82 | -3.52 | 0.69 |
| -90 | 1.50 | 1.58 | 5.70 |
| -85 | 6.56 | 5.57 | 10.68 |
| -80 | 10.47 | 11.31 | 15.01 |
| -75 | 10.53 | 9.86 | 19.67 |
| -70 | 17.60 | 17.77 | 25.53 |
| -65 | 23.72 | 23.87 | 30.30 |
| -60 | 28.46 | 28.58 | 34.62 |
| -55 | 30.85 | 31.50 | 38.44 |
| -50 | 37.08 | 36.53 | 42.80 |
| -45 | 38.75 | 39.30 | 49.24 |
| -40 | 47.87 | 48.50 | 55.38 |
| -35 | 53.34 | 53.07 | 60.55 |
| -30 | 57.37 | 59.16 | 65.60 |
| -25 | 63.99 | 63.50 | 70.49 |
| -20 | 68.65 | 68.10 | 75.78 |
| -15 | 74.31 | 73.87 | 80.74 |
| -10 | 77.88 | 78.24 | 85.21 |
| -9 | 80.57 | 79.30 | 86.12 |
| -8 | 79.84 | 80.29 | 86.66 |
| -7 | 81.44 | 81.38 | 87.27 |
| -6 | 82.01 | 82.48 | 88.87 |
| -5 | 83.17 | 82.93 | 90.58 |
| -4 | 82.92 | 82.74 | 90.91 |
| -3 | 82.83 | 82.83 | 92.04 |
| -2 | 82.77 | 83.64 | 92.08 |
| -1 | 83.98 | 83.85 | 92.64 |
| 0 | 80.76 | 81.14 | 91.46 |
| 1 | 76.21 | 75.53 | 88.19 |

![SNDR against input level in each mode, model](plots/sndr_level_modes.png)

## Ideal parameter set

With the ideal set the peak SNDR is 85.84 dB at -4 dBFS, 85.32 dB at -3 dBFS and the dynamic range
87.7 dB, against 83.98, 82.83 and 87.4 dB at tt. Its density stays within 0.01 of ideal from -1.350
to +1.350 FS.
