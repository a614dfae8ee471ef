"""Settling time reduction of an integrator with its slew-rate enhancer."""

import argparse
import sys

from . import settling


def reduction_pct(t_with, t_without):
    """Percent of the settling time that the enhancer removes."""
    if t_without <= 0 or t_with < 0:
        raise ValueError("settling times must be positive")
    return 100.0 * (1.0 - t_with / t_without)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.reduction", description=__doc__)
    parser.add_argument("with_file", help="wrdata file of the step with the enhancer")
    parser.add_argument("without_file", help="wrdata file of the same step without it")
    parser.add_argument("--start", type=float, required=True, help="time of the step, s")
    parser.add_argument("--tolerance", type=float, required=True, help="settling band, V")
    parser.add_argument("--end", type=float, help="ignore both records after this time, s")
    parser.add_argument("--step", type=float, help="size of the step both records must make, V (1%% tolerance)")
    args = parser.parse_args(argv)

    (t_with, step_with), (t_without, step_without) = (
        settling.from_file(path, args.start, args.tolerance, args.end, args.step)
        for path in (args.with_file, args.without_file))
    print(f"step_with_v = {step_with:.5f}")
    print(f"step_without_v = {step_without:.5f}")
    print(f"settle_with_ns = {t_with * 1e9:.4f}")
    print(f"settle_without_ns = {t_without * 1e9:.4f}")
    print(f"reduction_pct = {reduction_pct(t_with, t_without):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
