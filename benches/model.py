#!/usr/bin/env python3
"""Model bench: parameters from block simulations at the corner and mode, then sines at -3 dBFS and full scale in the model."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import spectrum  # noqa: E402
from model import characterise, modes, simulate  # noqa: E402

LEVELS_DBFS = {"": -3, "full_scale_": 0}
RECORD = 65536

# The SNDR of this loop at -3 dBFS moves by a dB or more with the tone, so the figure is the lowest
# over tones spread evenly across the band: in the 8 kHz band at 1 kHz the harmonics up to the
# eighth fall in band, at 2.5 kHz the second and third, at 4 kHz the second at the band edge, and
# at 5.5 and 7 kHz none, where the noise and quantization floor alone set the figure. The low-power
# mode's 4 kHz band takes the same tones at half the frequency.
TONES_BAND = (0.125, 0.3125, 0.5, 0.6875, 0.875)


def main():
    header, netlist, folder, temp, corner = characterise.environment()
    mode = modes.from_environment()
    params = characterise.characterise(folder / "blocks", header, netlist, temp, mode=mode)
    characterise.write_params(params, folder / "params.svh", f"{corner}, {mode.name} mode")

    executable = simulate.compile_model(folder, folder)
    results = {}
    for prefix, level in LEVELS_DBFS.items():
        tones = {}
        for share in TONES_BAND:
            tone = spectrum.coherent_bin(share * mode.band_hz, RECORD, rate=mode.clock_hz)
            bits = simulate.run_model(executable, folder / f"sine_bits_{prefix}{tone}.txt", RECORD,
                                      amplitude=10 ** (level / 20), tone=tone)
            tones[tone] = spectrum.analyse(spectrum.bits_to_levels([int(bit) for bit in bits]), mode.clock_hz,
                                           mode.band_hz, tone, full_scale=simulate.INPUT_SHARE)
        results[prefix] = tones

    figures = {
        "a1": params["A1"],
        "b1": params["B1"],
        "ap1": params["AP1"],
        "cp1_ff": params["cp1"] * 1e15,
        "a2": params["A2"],
        "b2": params["B2"],
        "ap2": params["AP2"],
        "cp2_ff": params["cp2"] * 1e15,
        "gain1_min_db": min(params["GAIN1_DB"][abs(params["GAIN1_V"]) <= 0.7]),
        "gain2_min_db": min(params["GAIN2_DB"][abs(params["GAIN2_V"]) <= 0.62]),
        "clip1_v": params["CLIP1"],
        "clip2_v": params["CLIP2"],
        "tau1_ns": params["TAU1"] * 1e9,
        "slew1_v_us": params["SLEW1"] * 1e-6,
        "settle_ns": params["settle_ns"],
        "tau2_ns": params["TAU2"] * 1e9,
        "leak1_pa": abs(params["LEAK1_I0"]) * 1e12,
        "leak1_cm_pa": params["leak1_cm"] * 1e12,
        "leak2_pa": abs(params["LEAK2_I0"]) * 1e12,
        "leak2_cm_pa": params["leak2_cm"] * 1e12,
        "offset_mv": params["QUANT_OFFSET"] * 1e3,
        "hysteresis_mv": params["QUANT_HYSTERESIS"] * 1e3,
        "noise_uv": params["noise_uv"],
    }
    for prefix, tones in results.items():
        for tone, result in tones.items():
            figures[f"sndr_{prefix}bin{tone}_db"] = result["sndr_db"]
            figures[f"signal_{prefix}bin{tone}_dbfs"] = result["signal_dbfs"]
        worst = min(tones, key=lambda tone: tones[tone]["sndr_db"])
        figures[f"{prefix}tone_bin"] = worst
        figures[f"sndr_{prefix}db"] = tones[worst]["sndr_db"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
