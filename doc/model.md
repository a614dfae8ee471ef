# Real-number model

The model (model/dsm_model.sv) stands for the analog part of the modulator: both integrators and the quantizer. It is driven by the real control logic (rtl/, kit cells with typical Liberty delays annotated by SDF), so phases, DAC selects, reset and DOUT come from the same logic that the transistor netlist is built from. Each integrator moves once a cycle, at the end of p2, and the quantizer decides at the rising edge of p1. There is no continuous-time state, so a 65536-cycle record takes about 7 s in Icarus.

## Equations

With u the input sampled at the end of p1 on the three input units of Cs1, y = ±(VREFP − VREFN) the DAC level picked by rp or rn in p2 on all four units, and v1, v2 the differential outputs, each cycle does:

| Step | Equation | Parameters |
|---|---|---|
| int1 charge transfer | v1' = p1·v1 + g1·(b1·u − a1·y), with g1 = 1/(1 + (1 + a1 + ap1)/A1) and p1 = (1 + (1 + ap1)/A1)·g1 | a1, b1, ap1, A1(v1) |
| int1 settling | v1' −= ε(v1' − v1), the error left after slewing at SR1 and then a single pole τ1 in the window | τ1, SR1, window |
| int1 leakage | v1' −= (I0 + G·v1)·T/Ci1 | reset-switch off current |
| int1 clipping | v1' limited to ±CLIP1 | gain sweep |
| int2 | the same with a2·v1 − b2·y, the v1 that Cs2 sampled in p1, and ota2's table | a2, b2, ap2, A2(v2), τ2 |
| quantizer | q = 1 if v2 > offset ∓ hysteresis/2 (the sign set by the last decision) | offset run |
| noise | u carries a Gaussian sample of rms vn·√OSR, so the in-band noise is the estimate vn | noise bench |

A1(v) and A2(v) are linear in dB between the 21 points of the gain sweep. The settling error of a step Δ is Δ·exp(−W/τ) when |Δ| ≤ SR·τ; otherwise the output slews for (|Δ| − SR·τ)/SR and the rest decays from SR·τ. While rst is high both integrators hold their reset state, which is zero in the model bench and the transistors' own v1 and v2 just before release in the chain bench. If rp and rn do not give exactly one pulse in a p2, the next decision is unknown, so a slip in the DAC select logic shows up as X in the logic testbench.

## Parameters

model/characterise.py runs these block simulations at the corner, through signoff's header and netlist (so every drawn leaf is simulated extracted), and writes params.svh into the run folder. Each line of that file carries its source and unit. model/ideal/params.svh is a hand-written ideal set for the logic testbench and the unit tests.

| Parameter | Source |
|---|---|
| a1, b1, a2, b2 | benches/transfer.sp: sc1 and sc2 as the corner's netlist holds them (drawn cells extracted) around ideal amplifiers, each step's charge over Ci; b1 is the three input units of Cs1, a1 all four as the DAC moves them |
| Ci1, Ci2 | capacitor areas in the schematics of sc1 and sc2 |
| ap1, ap2 | model/decks/sumcap.sp: each summing node driven in antiphase in p2 with the outputs held, less Ci and the switched-in capacitors, which a second run of the cell alone gives; so the OTA's and the enhancer's inputs and the extracted wiring of sc1 and sc2 are in it |
| A1(v), CLIP1 | model/decks/gain.sp: ota1 with sre1, DC-closed and AC-open, output swept over ±1 V differential; CLIP is where the gain first falls below 40 dB |
| A2(v), CLIP2 | the same deck, ota2 |
| τ1, SR1 | benches/settle.sp: τ1 from the tail (10 mV to 0.1 mV), SR1 chosen so that slewing then τ1 gives the bench's own 100 ppm settling time |
| τ2 | model/decks/int2_loop.sp, the p2 differential configuration of the loop2 bench: 1/(2π·f_u) of that loop. int2 is taken as unlimited in slew, because its errors reach the output through the first integrator's gain |
| I0, G | model/decks/leak.sp: sc1 and sc2 held in p1 with reset off, summing nodes held at VCMI, outputs at VCM ± 0.35 V |
| offset, hysteresis | model/decks/offset.sp: ±2 mV ramps up and down at the quantizer's input |
| vn | benches/noise.sp with measure/noise.py at the corner's temperature: kT/C, folded white noise and the in-band .noise integral (flicker included), an estimate |

Note that the reset switches tie the summing nodes to VCMI and the outputs to VCM, so no switch is placed across Ci1 or Ci2. Both halves then leak alike and the differential off current of a nominal run is zero. The leak run still prints the current of one side, which is 0.77 pA at −40 C (about what the simulator's default gmin of 1e-12 S gives across 0.77 V) and 0.52 nA at 125 C, in the model bench runs at each corner.

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| model | the block simulations above, then coherent sines at −3 dBFS and at 0 dBFS at five tones (1, 2.5, 4, 5.5 and 7 kHz, bins 31, 79, 127, 175 and 223 of 65536, 4-term Blackman-Harris window) | sndr_db and sndr_full_scale_db (each the lowest of its five tones), each tone's SNDR, every parameter |
| chain | the whole circuit on transistors (+0.3 FS DC, 32 cycles after reset, then 256 counted) and, beside it, the block simulations; then the model from the transistors' reset state with the same stimulus and the same DOUT read instants | density_err, power_mw, model_delta, bits_differ |
| logic | the logic with the model (ideal parameters) in a self-checking testbench | failures |

Each bench makes its own parameters, because benches share no results. The chain bench keeps both bit streams side by side in bits.txt of its run folder.

The SNDR of this loop at −3 dBFS depends on the tone and even on the last digits of its amplitude. With the ideal parameter set (model/ideal) and the input still sharing the DAC capacitor (b1 = a1), the model testbench gave 82.9 dB at bin 63 and 84.5 dB at bin 131 of the same 65536-cycle record at exactly −3 dBFS, and 82.0 dB at bin 63 with the amplitude 0.00005 dB higher (0.70795 of full scale). So the figure is a property of the quantization pattern as much as of the circuit, and a difference of a dB between corners means little. For this reason the model bench takes the lowest SNDR over five tones fixed across the band.

## Limits of the model

The model has no signal-dependent charge injection or sampling-switch nonlinearity, no ota1 slew that depends on the enhancer's state, and no noise from int2 or the quantizer, which the loop shapes. Its noise is a white input-referred term sized from the estimate, and flicker noise is folded into that white term rather than given its own spectrum.
