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
model_sweep.csv beside this document. The sweep itself took 3.7 minutes on 2 processes.

## Parameters

The tt set was read from build/sweep_model/spec/model/tt/params.svh. The model is run from reset
with its noise seed (1), so every run repeats exactly.

| Parameter | tt | Ideal set | Unit |
|---|---|---|---|
| ota1 gain, least over its gain table | 59.9 | 200 | dB |
| ota2 gain, least over its gain table | 36.6 | 200 | dB |
| int1 output limit (CLIP1) | 1.000 | 10 | V |
| int2 output limit (CLIP2) | 0.898 | 10 | V |
| int1 time constant (TAU1) | 4.234 | 0.001 | ns |
| int1 slew rate (SLEW1) | 27.1 | 1e6 | V/µs |
| int2 time constant (TAU2) | 9.181 | 0.001 | ns |
| reset-switch leakage of int1 and int2 | 0.00 | 0 | pA |
| comparator offset | 0.074 | 0 | µV |
| comparator hysteresis | 386.1 | 0 | µV |
| input noise per sample (INPUT_NOISE) | 167.9 | 0 | µV rms |

## SNDR against level

Each point is a coherent sine of 63 cycles in a 65536-cycle record (1968.75 Hz), one tone (the model
bench takes the lowest of five), with the bits read from decision 32 after reset onwards. The SNDR
is taken over the 8 kHz band with the Blackman-Harris window of the spectrum measurement. Because
the tone is below the noise at the lowest levels, the signal bin is taken from the stimulus rather
than searched for. Levels are in dBFS of the ±0.8 V differential full scale.

The peak SNDR is 84.09 dB at -4 dBFS, and at -3 dBFS it is 81.87 dB at this tone. The dynamic range
is 89.0 dB: a line of unity slope through the points from -80 to -35 dBFS reaches 0 dB SNDR at -89.0
dBFS. The free slope of those points is 0.959 dB per dB. Near 0 dB SNDR the window's main lobe holds
noise as well as the tone, so those points read high and are left out of the fit.

Over those levels the noise in the band (signal less SNDR) moves between -91.5 and -86.3 dBFS, so
single steps of the curve can be steeper or flatter than 1 dB per dB. The noise of the ideal set
moves by 5.5 dB over the same levels, against 5.2 dB at tt, so the scatter belongs to the loop and
not to the tt parameters.

Above the peak the SNDR falls to 72.3 dB at -1 dBFS and 48.4 dB at 0 dBFS. The clipping column
compares each run from -10 dBFS up with the same run with the output limits removed, and a run whose
bits differ from those has clipped. The tt set clips at 0 dBFS only.

| Level (dBFS) | Signal, tt (dBFS) | Noise, tt (dBFS) | SNDR, tt (dB) | SNDR, ideal set (dB) | Clipped, tt |
|---|---|---|---|---|---|
| -100 | -98.09 | -91.75 | -6.34 | -17.69 | not checked |
| -95 | -94.04 | -92.02 | -2.02 | -11.51 | not checked |
| -90 | -89.50 | -91.58 | 2.07 | -0.84 | not checked |
| -85 | -84.76 | -90.86 | 6.10 | 3.80 | not checked |
| -80 | -79.89 | -91.53 | 11.64 | 8.39 | not checked |
| -75 | -74.95 | -86.93 | 11.97 | 12.60 | not checked |
| -70 | -69.97 | -89.61 | 19.64 | 19.09 | not checked |
| -65 | -64.99 | -90.36 | 25.37 | 23.55 | not checked |
| -60 | -60.00 | -90.79 | 30.79 | 33.07 | not checked |
| -55 | -54.99 | -87.97 | 32.98 | 34.38 | not checked |
| -50 | -50.00 | -87.96 | 37.96 | 39.19 | not checked |
| -45 | -45.00 | -86.33 | 41.33 | 46.07 | not checked |
| -40 | -40.00 | -88.59 | 48.59 | 51.20 | not checked |
| -35 | -35.00 | -89.55 | 54.55 | 58.01 | not checked |
| -30 | -30.00 | -90.04 | 60.04 | 63.20 | not checked |
| -25 | -25.00 | -90.26 | 65.26 | 67.36 | not checked |
| -20 | -20.00 | -90.06 | 70.06 | 73.96 | not checked |
| -15 | -15.00 | -89.53 | 74.53 | 78.16 | not checked |
| -10 | -10.00 | -89.89 | 79.89 | 82.20 | no |
| -9 | -9.00 | -90.36 | 81.36 | 82.01 | no |
| -8 | -8.00 | -88.29 | 80.29 | 83.86 | no |
| -7 | -7.00 | -88.43 | 81.43 | 83.54 | no |
| -6 | -6.00 | -88.63 | 82.63 | 84.95 | no |
| -5 | -5.00 | -88.78 | 83.78 | 83.86 | no |
| -4 | -4.00 | -88.09 | 84.09 | 84.68 | no |
| -3 | -3.00 | -84.87 | 81.87 | 82.87 | no |
| -2 | -2.00 | -81.45 | 79.45 | 78.47 | no |
| -1 | -1.00 | -73.33 | 72.33 | 71.93 | no |
| 0 | -0.00 | -48.44 | 48.44 | 45.77 | yes |

![SNDR against input level, model](plots/sndr_level.png)

## DC transfer

Each of the 81 DC inputs from -1 to +1 of full scale is counted over 4096 decisions after the usual
32 of warm-up, and its ones density is compared with the ideal (1 + x)/2. The modulator is taken as
overloaded where the density is off by more than 0.01. Clipping is found as for the sine, by the
comparison with the output limits removed.

With the tt set the density stays within 0.01 of ideal over the whole sweep, from -1.000 to +1.000
FS, so by that measure the modulator does not overload. Inside that range the largest error is
0.00029, or 1.2 counts of 4096, and the density rises at every step. The largest error of the ideal
set is 0.00029, so at this record length the error is that of the count and not of the tt
parameters.

The integrators clip from -0.825 FS and from +0.900 FS on. Clipping changes the bits but moves the
density by at most 0.00024 against the runs without output limits. The comparison can only show
clipping that changes a bit, so it is not made where fewer than 8 bits of the record differ from the
rest (-1.000, +1.000 FS). Every point is in the CSV, and the table shows every 0.1 FS.

| DC input (FS) | Ideal density | Density, tt | Error, tt | Clipped, tt | Error, ideal set |
|---|---|---|---|---|---|
| -1.0 | 0.0000 | 0.00000 | +0.00000 | not checked | +0.00000 |
| -0.9 | 0.0500 | 0.05029 | +0.00029 | yes | +0.00029 |
| -0.8 | 0.1000 | 0.10010 | +0.00010 | no | +0.00010 |
| -0.7 | 0.1500 | 0.14990 | -0.00010 | no | -0.00010 |
| -0.6 | 0.2000 | 0.20020 | +0.00020 | no | -0.00005 |
| -0.5 | 0.2500 | 0.25000 | +0.00000 | no | +0.00000 |
| -0.4 | 0.3000 | 0.30005 | +0.00005 | no | +0.00005 |
| -0.3 | 0.3500 | 0.34985 | -0.00015 | no | -0.00015 |
| -0.2 | 0.4000 | 0.40015 | +0.00015 | no | +0.00015 |
| -0.1 | 0.4500 | 0.44995 | -0.00005 | no | -0.00005 |
| +0.0 | 0.5000 | 0.50024 | +0.00024 | no | +0.00000 |
| +0.1 | 0.5500 | 0.55005 | +0.00005 | no | +0.00005 |
| +0.2 | 0.6000 | 0.59985 | -0.00015 | no | -0.00015 |
| +0.3 | 0.6500 | 0.64990 | -0.00010 | no | +0.00015 |
| +0.4 | 0.7000 | 0.69995 | -0.00005 | no | -0.00005 |
| +0.5 | 0.7500 | 0.75000 | +0.00000 | no | +0.00000 |
| +0.6 | 0.8000 | 0.79980 | -0.00020 | no | +0.00005 |
| +0.7 | 0.8500 | 0.85010 | +0.00010 | no | +0.00010 |
| +0.8 | 0.9000 | 0.89990 | -0.00010 | no | -0.00010 |
| +0.9 | 0.9500 | 0.94971 | -0.00029 | yes | -0.00029 |
| +1.0 | 1.0000 | 0.99976 | -0.00024 | not checked | +0.00000 |

![DC transfer, model](plots/dc_transfer.png)

## Ideal parameter set

With the ideal set the peak SNDR is 84.95 dB at -6 dBFS, 82.87 dB at -3 dBFS and the dynamic range
90.2 dB, against 84.09, 81.87 and 89.0 dB at tt. Its density stays within 0.01 of ideal from -1.000
to +1.000 FS.
