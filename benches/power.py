#!/usr/bin/env python3
"""Power bench: the whole modulator on transistors for a short run in each mode, one after the other."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import characterise, modes  # noqa: E402

# 16 cycles from reset bring both integrators to their running state at +0.3 FS; the power is the
# mean over the 24 after them
RUN = {"cycles": 42, "warm": 16, "measured": 24}
NAMES = {modes.NORMAL: "normal", modes.LOW_POWER: "lp", modes.HIGH_RESOLUTION: "hr"}


def main():
    header, netlist, folder, _, _ = characterise.environment()
    power = {}
    for mode, name in NAMES.items():
        run_folder = folder / name
        deck = characterise.prepare(ROOT / "benches/chain.sp", run_folder, header, netlist, mode, RUN)
        power[name] = characterise.printed(characterise.ngspice(deck, run_folder), "power_mw")

    figures = {f"power_{name}_mw": value for name, value in power.items()}
    figures["lp_share_pct"] = 100 * power["lp"] / power["normal"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (characterise.SimulationError, OSError) as error:
        print(f"power bench: {error}", file=sys.stderr)
        sys.exit(1)
