#!/usr/bin/env python3
"""Chain bench: the whole modulator on transistors and the model on the same stimulus from reset, in one mode."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import density, wrdata  # noqa: E402
from model import characterise, modes, simulate  # noqa: E402

DC = 0.3
EXPECTED = simulate.ideal_density(DC)
COUNT = 256
THRESHOLD = 0.9


def main():
    header, netlist, folder, temp, corner = characterise.environment()
    mode = modes.from_environment()
    period = mode.period
    # the falling edge that registers decision 32, DOUT read a quarter period after it, and the
    # state just before the logic releases reset at the falling edge 3.5 periods in
    first_edge = 36.5 * period
    read_offset = 122e-9 / mode.rate
    release = 3.5 * period - 2e-9

    # The transistor run takes by far the longest, so the model's block simulations run beside it,
    # at a lower priority so that they take a core only where one is free.
    transistors = folder / "transistors"
    deck = characterise.prepare(ROOT / "benches/chain.sp", transistors, header, netlist, mode)
    run = characterise.start_ngspice(deck, transistors)
    try:
        params = characterise.characterise(folder / "blocks", header, netlist, temp, niceness=10, mode=mode)
    finally:
        text = characterise.finish_ngspice(*run)

    # transistors
    time, (dout,) = wrdata.read(transistors / "dout.txt", 1)
    bits_transistors = density.sample_bits(time, dout, first_edge, period, COUNT, read_offset, THRESHOLD)
    time, (v1, v2) = wrdata.read(transistors / "states.txt", 2)
    v1_reset, v2_reset = (float(np.interp(release, time, state)) for state in (v1, v2))

    # model, from the state that the transistors hold at the release of reset; its testbench keeps
    # the normal mode's clock, because its loop moves by the cycle and only its leakage term reads time
    characterise.write_params(params, folder / "params.svh", f"{corner}, {mode.name} mode", v1_reset=v1_reset,
                               v2_reset=v2_reset)
    executable = simulate.compile_model(folder, folder)
    bits_model = simulate.run_model(executable, folder / "model_bits.txt", COUNT, dc=DC)
    bits_model = np.array([int(bit) for bit in bits_model])

    with open(folder / "bits.txt", "w") as handle:
        handle.write("cycle transistors model\n")
        for cycle, (ours, theirs) in enumerate(zip(bits_transistors, bits_model)):
            handle.write(f"{cycle + 32} {ours} {theirs}\n")

    figures = {
        "idle_ua": characterise.printed(text, "idle_ua"),
        "power_mw": characterise.printed(text, "power_mw"),
        "v1_reset_mv": v1_reset * 1e3,
        "v2_reset_mv": v2_reset * 1e3,
        "density": bits_transistors.mean(),
        "density_err": density.density_error(bits_transistors, EXPECTED),
        "model_density": bits_model.mean(),
        "model_delta": abs(bits_model.mean() - bits_transistors.mean()),
        "bits_differ": int(np.sum(bits_model != bits_transistors)),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
