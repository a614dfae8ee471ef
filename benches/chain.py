#!/usr/bin/env python3
"""Chain bench: the whole modulator on transistors and the model on the same stimulus from reset."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import density, wrdata  # noqa: E402
from model import characterise, simulate  # noqa: E402

DC = 0.3
EXPECTED = simulate.ideal_density(DC)
PERIOD = 488.28125e-9
COUNT = 256
# the falling edge that registers decision 32, and DOUT read a quarter period after it
FIRST_EDGE = 17.822265625e-6
READ_OFFSET = 122e-9
THRESHOLD = 0.9
# the logic releases reset at the falling edge 3.5 periods in; the state just before it
RELEASE = 3.5 * PERIOD - 2e-9


def main():
    header, netlist, folder, temp, corner = characterise.environment()

    # The transistor run takes by far the longest, so the model's block simulations run beside it,
    # at a lower priority so that they take a core only where one is free.
    transistors = folder / "transistors"
    deck = characterise.prepare(ROOT / "benches/chain.sp", transistors, header, netlist)
    run = characterise.start_ngspice(deck, transistors)
    try:
        params = characterise.characterise(folder / "blocks", header, netlist, temp, niceness=10)
    finally:
        text = characterise.finish_ngspice(*run)

    # transistors
    time, (dout,) = wrdata.read(transistors / "dout.txt", 1)
    bits_transistors = density.sample_bits(time, dout, FIRST_EDGE, PERIOD, COUNT, READ_OFFSET, THRESHOLD)
    time, (v1, v2) = wrdata.read(transistors / "states.txt", 2)
    v1_reset, v2_reset = (float(np.interp(RELEASE, time, state)) for state in (v1, v2))

    # model, from the state that the transistors hold at the release of reset
    characterise.write_params(params, folder / "params.svh", corner, v1_reset=v1_reset, v2_reset=v2_reset)
    executable = simulate.compile_model(folder, folder)
    bits_model = simulate.run_model(executable, folder / "model_bits.txt", COUNT, dc=DC,
                                    first_read_ns=round((FIRST_EDGE + READ_OFFSET) * 1e9, 6))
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
