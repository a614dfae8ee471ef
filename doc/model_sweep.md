# Model sweep

The real-number model of the modulator's analog part (two switched-capacitor integrators and the
1-bit quantizer, with the control logic from the RTL) is run over its input range in two sweeps: the
SNDR against the level of a sine, and the ones density against a DC input. Every figure here is from
the model, with tt parameters from `signoff sim signoff/dsm.toml model --corner tt` (block runs with
ota1, sre1 and cmfb1 extracted from their layouts, the other blocks schematic), and the ideal
parameter set of the model for comparison. Only the tt corner was run, and no transistor run of the
whole modulator was made for this record.

Made by `make sweep-model`, which runs that simulation and then `python3 model/sweep.py
build/sweep_model/spec/model/tt/params.svh` and `python3 doc/plots_sweep.py`. The data are in
model_sweep.csv beside this document. The sweep itself took 5.4 minutes on 2 processes.

## Parameters

The tt set was read from build/sweep_model/spec/model/tt/params.svh. The model is run from reset
with its noise seed (1), so every run repeats exactly.

| Parameter | tt | Ideal set | Unit |
|---|---|---|---|
| ota1 gain, least over its gain table | 59.9 | 200 | dB |
| ota2 gain, least over its gain table | 53.6 | 200 | dB |
| int1 output limit (CLIP1) | 1.000 | 10 | V |
| int2 output limit (CLIP2) | 0.999 | 10 | V |
| int1 time constant (TAU1) | 3.366 | 0.001 | ns |
| int1 slew rate (SLEW1) | 32.4 | 1e6 | V/µs |
| int2 time constant (TAU2) | 5.004 | 0.001 | ns |
| reset-switch leakage of int1 and int2 | 0.00 | 0 | pA |
| comparator offset | 0.074 | 0 | µV |
| comparator hysteresis | 386.1 | 0 | µV |
| input noise per sample (INPUT_NOISE) | 171.5 | 0 | µV rms |

## SNDR against level

Each point is a coherent sine of 63 cycles in a 65536-cycle record (1968.75 Hz), as in the model
bench, with the bits read from decision 32 after reset onwards. The SNDR is taken over the 8 kHz
band with the Blackman-Harris window of the spectrum measurement. Because the tone is below the
noise at the lowest levels, the signal bin is taken from the stimulus rather than searched for.
Levels are in dBFS of the ±0.8 V differential full scale.

The peak SNDR is 83.25 dB at -4 dBFS, and at -3 dBFS it is 82.10 dB, the same figure as the model
bench. The dynamic range is 88.9 dB: a line of unity slope through the points from -80 to -35 dBFS
reaches 0 dB SNDR at -88.9 dBFS. The free slope of those points is 0.948 dB per dB. Near 0 dB SNDR
the window's main lobe holds noise as well as the tone, so those points read high and are left out
of the fit.

Over those levels the noise in the band (signal less SNDR) moves between -91.3 and -86.5 dBFS, so
single steps of the curve can be steeper or flatter than 1 dB per dB. The noise of the ideal set
moves by 5.5 dB over the same levels, against 4.8 dB at tt, so the scatter belongs to the loop and
not to the tt parameters.

Above the peak the SNDR falls to 72.4 dB at -1 dBFS and 48.8 dB at 0 dBFS. The clipping column
compares each run from -10 dBFS up with the same run with the output limits removed, and a run whose
bits differ from those has clipped. The tt set clips at 0 dBFS only.

| Level (dBFS) | Signal, tt (dBFS) | Noise, tt (dBFS) | SNDR, tt (dB) | SNDR, ideal set (dB) | Clipped, tt |
|---|---|---|---|---|---|
| -100 | -97.96 | -91.50 | -6.46 | -17.69 | not checked |
| -95 | -93.97 | -91.48 | -2.48 | -11.51 | not checked |
| -90 | -89.49 | -91.53 | 2.04 | -0.84 | not checked |
| -85 | -84.76 | -91.41 | 6.66 | 3.80 | not checked |
| -80 | -79.85 | -91.27 | 11.42 | 8.39 | not checked |
| -75 | -74.93 | -87.44 | 12.51 | 12.60 | not checked |
| -70 | -69.96 | -90.08 | 20.12 | 19.09 | not checked |
| -65 | -64.98 | -90.02 | 25.04 | 23.55 | not checked |
| -60 | -59.99 | -90.79 | 30.80 | 33.07 | not checked |
| -55 | -54.99 | -87.40 | 32.41 | 34.38 | not checked |
| -50 | -50.00 | -87.56 | 37.56 | 39.19 | not checked |
| -45 | -45.00 | -86.52 | 41.52 | 46.07 | not checked |
| -40 | -40.00 | -88.67 | 48.67 | 51.20 | not checked |
| -35 | -35.00 | -88.97 | 53.97 | 58.01 | not checked |
| -30 | -30.00 | -90.05 | 60.05 | 63.20 | not checked |
| -25 | -25.00 | -89.38 | 64.38 | 67.36 | not checked |
| -20 | -20.00 | -89.07 | 69.07 | 73.96 | not checked |
| -15 | -15.00 | -88.97 | 73.97 | 78.16 | not checked |
| -10 | -10.00 | -89.81 | 79.81 | 82.20 | no |
| -9 | -9.00 | -89.44 | 80.44 | 82.01 | no |
| -8 | -8.00 | -89.94 | 81.94 | 83.86 | no |
| -7 | -7.00 | -88.83 | 81.83 | 83.54 | no |
| -6 | -6.00 | -88.90 | 82.90 | 84.95 | no |
| -5 | -5.00 | -87.60 | 82.60 | 83.86 | no |
| -4 | -4.00 | -87.25 | 83.25 | 84.68 | no |
| -3 | -3.00 | -85.10 | 82.10 | 82.87 | no |
| -2 | -2.00 | -80.51 | 78.51 | 78.47 | no |
| -1 | -1.00 | -73.39 | 72.39 | 71.93 | no |
| 0 | -0.00 | -48.82 | 48.82 | 45.77 | yes |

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

The integrators clip from -0.825 FS and from +0.900 FS on. Clipping changes the bits but leaves
every density as it is without output limits. The comparison can only show clipping that changes a
bit, so it is not made where fewer than 8 bits of the record differ from the rest (-1.000, +1.000
FS). Every point is in the CSV, and the table shows every 0.1 FS.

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
| +0.6 | 0.8000 | 0.80005 | +0.00005 | no | +0.00005 |
| +0.7 | 0.8500 | 0.85010 | +0.00010 | no | +0.00010 |
| +0.8 | 0.9000 | 0.89990 | -0.00010 | no | -0.00010 |
| +0.9 | 0.9500 | 0.94971 | -0.00029 | yes | -0.00029 |
| +1.0 | 1.0000 | 0.99976 | -0.00024 | not checked | +0.00000 |

![DC transfer, model](plots/dc_transfer.png)

## Ideal parameter set

With the ideal set the peak SNDR is 84.95 dB at -6 dBFS, 82.87 dB at -3 dBFS and the dynamic range
90.2 dB, against 83.25, 82.10 and 88.9 dB at tt. Its density stays within 0.01 of ideal from -1.000
to +1.000 FS.
