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
model_sweep.csv beside this document. The sweep itself took 3.6 minutes on 2 processes.

## Parameters

The tt set was read from build/sweep_model/spec/model/tt/params.svh. The model is run from reset
with its noise seed (1), so every run repeats exactly.

| Parameter | tt | Ideal set | Unit |
|---|---|---|---|
| ota1 gain, least over its gain table | 61.9 | 200 | dB |
| ota2 gain, least over its gain table | 54.4 | 200 | dB |
| int1 output limit (CLIP1) | 1.000 | 10 | V |
| int2 output limit (CLIP2) | 0.999 | 10 | V |
| int1 time constant (TAU1) | 4.234 | 0.001 | ns |
| int1 slew rate (SLEW1) | 27.5 | 1e6 | V/µs |
| int2 time constant (TAU2) | 8.322 | 0.001 | ns |
| reset-switch leakage of int1 and int2 | 0.00 | 0 | pA |
| comparator offset | 0.074 | 0 | µV |
| comparator hysteresis | 386.1 | 0 | µV |
| input noise per sample (INPUT_NOISE) | 175.2 | 0 | µV rms |

## SNDR against level

Each point is a coherent sine of 63 cycles in a 65536-cycle record (1968.75 Hz), one tone (the model
bench takes the lowest of five), with the bits read from decision 32 after reset onwards. The SNDR
is taken over the 8 kHz band with the Blackman-Harris window of the spectrum measurement. Because
the tone is below the noise at the lowest levels, the signal bin is taken from the stimulus rather
than searched for. Levels are in dBFS of the ±0.8 V differential full scale.

The peak SNDR is 84.01 dB at -2 dBFS, and at -3 dBFS it is 83.65 dB at this tone. The dynamic range
is 87.5 dB: a line of unity slope through the points from -80 to -30 dBFS reaches 0 dB SNDR at -87.5
dBFS. The free slope of those points is 0.953 dB per dB. Near 0 dB SNDR the window's main lobe holds
noise as well as the tone, so those points read high and are left out of the fit.

Over those levels the noise in the band (signal less SNDR) moves between -90.7 and -84.1 dBFS, so
single steps of the curve can be steeper or flatter than 1 dB per dB. The noise of the ideal set
moves by 9.4 dB over the same levels, against 6.5 dB at tt, so the scatter belongs to the loop and
not to the tt parameters.

Above the peak the SNDR falls to 82.8 dB at -1 dBFS, 81.1 dB at 0 dBFS and 76.2 dB at +1 dBFS. The
input is sampled on three of the four Cs1 units, so the conversion gain is 0.375 of the density
range per full scale and a full-scale sine reaches 0.75 of the DAC level. The loop overloads only
beyond the DC limits given under DC transfer. The clipping column compares each run from -10 dBFS up
with the same run with the output limits removed, and a run whose bits differ from those has
clipped. No run of the tt set clips.

| Level (dBFS) | Signal, tt (dBFS) | Noise, tt (dBFS) | SNDR, tt (dB) | SNDR, ideal set (dB) | Clipped, tt |
|---|---|---|---|---|---|
| -100 | -98.08 | -90.95 | -7.12 | -18.24 | not checked |
| -95 | -94.01 | -91.68 | -2.32 | -15.02 | not checked |
| -90 | -89.47 | -91.26 | 1.79 | -5.05 | not checked |
| -85 | -84.74 | -90.51 | 5.77 | 1.97 | not checked |
| -80 | -79.86 | -90.68 | 10.82 | 5.25 | not checked |
| -75 | -74.94 | -84.60 | 9.66 | 7.77 | not checked |
| -70 | -69.96 | -86.53 | 16.57 | 14.82 | not checked |
| -65 | -64.97 | -88.28 | 23.32 | 22.27 | not checked |
| -60 | -59.99 | -87.87 | 27.88 | 29.30 | not checked |
| -55 | -54.99 | -87.18 | 32.19 | 32.47 | not checked |
| -50 | -49.99 | -87.75 | 37.76 | 38.16 | not checked |
| -45 | -45.00 | -84.13 | 39.14 | 37.15 | not checked |
| -40 | -40.00 | -87.62 | 47.62 | 49.29 | not checked |
| -35 | -35.00 | -87.66 | 52.66 | 56.51 | not checked |
| -30 | -30.00 | -87.40 | 57.40 | 58.89 | not checked |
| -25 | -25.00 | -88.31 | 63.31 | 67.08 | not checked |
| -20 | -20.00 | -88.75 | 68.76 | 70.23 | not checked |
| -15 | -15.00 | -88.85 | 73.85 | 77.34 | not checked |
| -10 | -10.00 | -88.05 | 78.05 | 79.81 | no |
| -9 | -9.00 | -87.91 | 78.92 | 81.08 | no |
| -8 | -8.00 | -87.75 | 79.76 | 81.55 | no |
| -7 | -7.00 | -86.57 | 79.57 | 83.03 | no |
| -6 | -6.00 | -87.24 | 81.24 | 83.36 | no |
| -5 | -5.00 | -87.58 | 82.58 | 85.00 | no |
| -4 | -4.00 | -85.54 | 81.54 | 85.84 | no |
| -3 | -3.00 | -86.65 | 83.65 | 85.32 | no |
| -2 | -2.00 | -86.00 | 84.01 | 85.47 | no |
| -1 | -1.00 | -83.78 | 82.78 | 83.23 | no |
| 0 | 0.00 | -81.08 | 81.08 | 81.82 | no |
| 1 | 1.00 | -75.23 | 76.23 | 76.17 | no |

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
| -0.9 | 0.1625 | 0.16260 | +0.00010 | no | +0.00010 |
| -0.8 | 0.2000 | 0.19971 | -0.00029 | no | -0.00005 |
| -0.7 | 0.2375 | 0.23755 | +0.00005 | no | +0.00005 |
| -0.6 | 0.2750 | 0.27490 | -0.00010 | no | -0.00010 |
| -0.5 | 0.3125 | 0.31250 | +0.00000 | no | +0.00000 |
| -0.4 | 0.3500 | 0.34985 | -0.00015 | no | -0.00015 |
| -0.3 | 0.3875 | 0.38745 | -0.00005 | no | -0.00005 |
| -0.2 | 0.4250 | 0.42505 | +0.00005 | no | +0.00005 |
| -0.1 | 0.4625 | 0.46265 | +0.00015 | no | +0.00015 |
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

## Ideal parameter set

With the ideal set the peak SNDR is 85.84 dB at -4 dBFS, 85.32 dB at -3 dBFS and the dynamic range
87.7 dB, against 84.01, 83.65 and 87.5 dB at tt. Its density stays within 0.01 of ideal from -1.350
to +1.350 FS.
