# Bias block

The bias block (spice/bias.spice) gives the three OTA bias currents and VCMI, the common mode of the integrator top plates and OTA inputs.

| Port | Direction | Use |
|---|---|---|
| vdd, vss | supply | |
| vcm | input | 0.9 V reference, only loaded by the VCMI divider (about 2 uA) |
| vcmi | output | 0.77 V, low impedance, 5 pF on chip |
| ib_ota1, ib_sre1, ib_ota2 | output | 11.9, 8.75 and 10 uA at tt (ota1, sre1, ota2), sourced from PMOS mirrors into the consumer's NMOS diode (0.4 to 0.9 V) |

## Reference

The core is a beta multiplier: an NMOS diode (w = 2 um, l = 4 um) against four of the same with 41 kOhm of res_high_po in the source, closed by an LVT PMOS mirror. Each branch carries 2.5 uA, and the outputs are PMOS copies at four times the diode's width with l = 4 um. LVT PMOS devices are needed because a standard-Vt PMOS of that length needs 1.3 V of VSG at 5 uA, which leaves the K = 4 device in triode at 1.7 V.

The current follows 1/(mu R^2). It falls to 0.74 of tt at ss_cold, where the OTAs are slowest, and rises to 1.45 at ff_hot with low resistors. The startup testbench gives (with the mode switches in place):

| Corner | ib (uA) | vcmi (V) | start_us | block supply (uA) | kick (mV) | kick after 100 ns (mV) |
|---|---|---|---|---|---|---|
| tt | 9.92 | 0.777 | 1.11 | 53.5 | 14.9 | 0.8 |
| ss_hot | 10.14 | 0.776 | 1.83 | 54.6 | 14.7 | 1.8 |
| ff_cold | 10.16 | 0.779 | 1.34 | 55.1 | 14.6 | 0.3 |
| ss_cold | 7.38 | 0.773 | 2.21 | 38.6 | 15.3 | 2.6 |
| ff_hot | 14.43 | 0.782 | 1.83 | 80.0 | 12.9 | 0.1 |

The block supply includes the 30 uA (at tt) sourced into the three consumers, so the block itself draws about 24 uA at tt. With a 100 us supply ramp (scratch run at tt and ss_cold, earlier 5 uA version of the reference) the currents settle with the supply, about 95 us after the start of the ramp.

The same deck was also run by hand once at the crossings outside the five corners, all at -40 C and 1.7 V unless noted:

| Crossing | ib (uA) | vcmi (V) | start_us | kick after 100 ns (mV) |
|---|---|---|---|---|
| sf | 8.01 | 0.772 | 1.91 | 1.8 |
| fs | 8.71 | 0.777 | 2.04 | 0.8 |
| ff, 125 C, 1.7 V | 10.98 | 0.779 | 2.14 | 0.6 |
| ss, low R and C | 11.37 | 0.773 | 1.81 | 0.5 |
| ss, 125 C, low R and C | 16.24 | 0.774 | 1.97 | 0.2 |
| ff, 1.9 V, high R and C | 6.67 | 0.780 | 2.03 | 1.7 |
| ff, 125 C, 1.9 V, high R and C | 9.18 | 0.784 | 2.21 | 1.1 |

A start-up leg watches vn. While the loop carries no current, vn sits at vss, the weak LVT pull-up (w = 0.42 um, l = 20 um, gate on vn) holds node st high and xms3 pulls vp low, which turns on the PMOS mirror. Once vn has risen, xms2 pulls st to within 10 mV of ground (vst_v in the testbench) and xms3 is off. We put the pull-up's gate on vn rather than on vss so that it idles at about 0.1 uA instead of 1.1 uA.

## VCMI

The VCMI target is 6/7 of VCM from seven equal res_high_po units (65 kOhm each), which is 0.7714 V whenever VCM is 0.9 V, at every corner and with no dependence on vdd. We chose to derive VCMI from VCM rather than from a threshold or from vdd because the window that the enhancer needs (0.74 to 0.80 V) is absolute and VCM is a fixed external reference, while thresholds move by about 100 mV over the corners and vdd by 200 mV. VCMI then tracks VCM in ratio (a VCM error of 20 mV moves VCMI by 17 mV). The OTA inputs sit at VCMI + VCM - VINcm, so with the input common mode at VCM they sit at VCMI, and a common error of VCM and VINcm does not reach them.

The top plates connect to VCMI during p1, so VCMI has to absorb charge kicks of a few pF times 50 mV each cycle. A single-stage OTA driving a decoupling capacitor was tried first (see bias-failures). The buffer is now a class-AB source follower pair (xmn2, xmp2, 5 uA idle) whose gates are set by a level-shift string (xmn1, xmp1 between two 2.5 uA sources). The OTA regulates the string's middle node so that a quarter-size replica follower (xmn3, xmp3) sits at the divider voltage, so it never sees the kicks and does not ring. The main follower copies the replica to within about 1 mV. The remaining error of VCMI is the OTA's offset, most of it from the difference between the currents into and out of the string (about 6 mV at tt and 11 mV at ff_hot). With 5 pF of MIM on vcmi, a 3 pF capacitor charged to 0.82 V in p2 and shared onto vcmi through a tgate in p1 raises it by 15 mV at tt, and 100 ns later it is within 1 mV of its level before the kick (the startup testbench runs this after the start-up, table above).

Supply current of the block at tt: 5 uA in the reference, 4 uA in the OTA, 5 uA for the two string bias diodes, 2.5 uA in the string and 6.25 uA in the followers, about 23 uA in all, plus the 30 uA that it sources into the consumers.

## Power-down and low power

Two pins set the mode. PD and LP are levels in the VDD domain, and the block makes pdb and lpb with its own minimum-size inverters.

| pd | lp | Mode | ib_ota1, ib_sre1, ib_ota2 | VCMI |
|---|---|---|---|---|
| 0 | 0 | normal | 11.9, 8.75 and 10 uA at tt | 0.777 V |
| 0 | 1 | low power | half of the normal mode | unchanged |
| 1 | x | power-down | tied to vss | tied to vss |

In power-down every gate line of the block goes to the rail that turns its devices off: vn, st, bn, g1 and rep to vss, and vp, vo, bp and g2 to vdd. The output lines are tied to vss by small NMOS clamps, so the NMOS diodes in the OTAs and every mirror behind them stop with no switch inside the drawn cores. The start-up pull-up xms1 is fed through xms0, which is off in power-down, because with vn at vss it would otherwise be fully on and fight the st clamp. The divider is opened at its bottom end by xmdo, where the switch sees the full gate drive, and its nodes then sit at VCM through the resistors. vcmi is tied to vss, because the summing nodes are reset to it throughout power-down and must not float. Every clamp is a standard-Vt device with l = 0.5 um, so its leakage in the normal mode stays in the nanoamperes at ff_hot.

In low power the three output devices keep their size and only their common gate node vo moves. In the normal mode xmov ties vo to vp. In low power vo goes through a T switch to vq, the diode of xmq, which runs at half the current density of xm3: a 7.5 um device on two copies of xm1 in series, which give about 1.17 uA (6% under half of xm1's 2.5 uA, from the upper device's body effect, so xmq is 6% under one 8 um unit). Each output then gives half of its normal current (49.0% to 51.3% over the five corners). The branch is off in the normal mode (xmqs), and the middle of the T switch is held at vss there, because a single LVT switch between vq (near vdd) and vo leaks enough into vp to move the reference at ff_hot. The reference and the VCMI buffer are the same in both modes. The branch costs about 1.2 uA of the block's own current in low power. A first version fed a 32 um copy with 5 uA from two parallel copies of xm1, and those 5 uA took the low-power power to 55.8% of the normal mode's in the power bench, over its 55% row; the series pair and the smaller diode took it to 53.9%.

### Measured figures

Normal mode and low power come from the startup testbench (the low-power column with lp = 1 in a scratch copy). The power-down current and the wake-up come from a scratch deck with the extracted ota1, sre1 and ota2 as the loads of the three lines, each CMFB node tied to its OTA's ib line through 1 kOhm, the summing nodes as 21 pF behind 100 Ohm on vcmi and the OTA outputs on VCM through 300 Ohm, as the reset holds them. PD is high from 12 us to 30 us. The power-down current is the block's own, averaged over the last 5 us of power-down and summed over VDD and VCM. The wake-up is the last time after PD falls at which any of the three currents is more than 1% from its value 15 us later or VCMI more than 5 mV from its own.

| Corner | ib before (uA) | ib after (uA) | vcmi before (V) | vcmi after (V) | ib low power (uA) | power-down (uA) | wake-up (us) | wake-up in low power (us) | VCMI wake-up (us) | start_us |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 9.9195 | 9.9194 | 0.77711 | 0.77725 | 4.972 | 0.012 | 1.47 | 0.61 | 0.35 | 1.11 |
| ss_hot | 10.138 | 10.138 | 0.77547 | 0.77565 | 4.971 | 0.037 | 1.65 | 0.71 | 0.49 | 1.83 |
| ff_cold | 10.159 | 10.159 | 0.77927 | 0.77938 | 5.209 | 0.008 | 1.31 | 0.50 | 0.25 | 1.34 |
| ss_cold | 7.3777 | 7.3777 | 0.77335 | 0.77345 | 3.736 | 0.005 | 1.05 | 0.51 | 0.27 | 2.21 |
| ff_hot | 14.425 | 14.425 | 0.78199 | 0.78219 | 7.167 | 0.52 | 1.68 | 0.63 | 0.30 | 1.83 |

The columns give the 32 um output (ib_ota2); ib_ota1 and ib_sre1 scale with their widths (38 and 28 um). The low-power column is of the present diode (xmq at 7.5 um on the series pair), from `signoff sim signoff/dsm.toml startup --at lp=1` at each corner; the other columns are of the first version. Low power gives 49.0% (ss_hot) to 51.3% (ff_cold) of the normal current, and VCMI in low power is within 3 uV of the normal mode. VCMI rises by 0.1 to 0.2 mV against the block without the modes, mostly from the divider switch. Of the power-down current, VCM carries at most 0.12 nA. The logic releases reset 2.9 us after PD falls at 4.096 MHz, and the slowest wake-up is 1.68 us (ff_hot).

The wake-up deck uses Gear integration. With the default trapezoidal method, the ammeter currents rang by ±0.75% from one time step to the next after the PD edge and never decayed, which reads as a wake-up that never ends.
