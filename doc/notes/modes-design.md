# Modes and their testbenches

The modulator has three converting modes and power-down, chosen by two level pins and the clock.
The circuit is the same in every converting mode. LP only moves the bias block's output gates to a
diode at half the current density, so every current the block gives (ota1, sre1, ota2) halves,
while VCMI and the block's own reference stay as they are. PD turns the bias block off and holds
the logic in reset.

| Mode | PD | LP | CLK | Band | OSR | Testbench parameters |
|---|---|---|---|---|---|---|
| normal | 0 | 0 | 2.048 MHz | 8 kHz | 128 | none (lp = 0, rate = 1) |
| low power | 0 | 1 | 1.024 MHz | 4 kHz | 128 | lp = 1, rate = 0.5 |
| high resolution | 0 | 0 | 4.096 MHz | 8 kHz | 256 | rate = 2 |
| power-down | 1 | any | running or stopped | | | powerdown bench |

## How the modes are judged

Every deck that holds the bias block ties PD low and drives LP from `{lp*vdd}`, and every deck
with a clock takes its period from `rate`, so a row selects its mode with `at`. The settle deck
scales its phases from the half period, and the settle_hr and settle_lp entries of the bench list
are the same deck with the measurement window of their clock, because signoff gives a post script
no parameters of its own. The noise_lp and noise_hr entries are the noise deck with the mode's
band and OSR. The model bench and the chain bench read the mode from SIGNOFF_LP and SIGNOFF_RATE
(model/modes.py), run every block deck in that mode, and the model bench takes its five tones at
the same fractions of the mode's band. The model's testbench keeps the normal clock, because the
model steps by the cycle and reads the period only for its leakage term, which comes from the
mode's parameters.

The whole circuit is run in three short benches. The power bench runs the chain deck for 42
cycles in each mode, one after the other, and averages the VDD current over cycles 16 to 40. The powerdown bench holds PD high from the
start, runs the clock for eight cycles and then stops it, and sums the mean currents of VDD, VCM,
VREFP and VREFN over the last four cycles of each window. The wake bench converts from reset,
raises PD in p1 or p2, holds it for 1 us, drops it in p1 or p2, and measures from PD falling to the
decision a quarter period after the first p1 that follows the release, with v2 and both output
common modes read just before the comparator's edge. The whole-circuit chain in the low-power and
high-resolution modes is too long for CI and runs in `make chain-modes`.

## Corners

The modes' rows run at tt and at the corners that bind each figure: ss_cold for low-power
settling and the slow corners for high-resolution settling, the cold corners for the margins,
ff_hot for the residual, the fast and slow cold corners for the phases, ss_hot for the wake-up,
and every corner for the SNDR rows and the power-down current. The high-resolution settling row
takes 16 mismatch samples at ss_cold and ss_hot with the input common mode at VCM - 0.1 V and
VCM + 0.1 V.
