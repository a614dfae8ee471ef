"""Settling time of a step response."""

import argparse
import sys

import numpy as np

from . import wrdata


def settling_time(time, value, start, tolerance, final=None):
    """Seconds after start until value stays within tolerance of its final value.

    The final value is the mean of the last 2% of the record unless given. The record
    must end settled, so its last 2% must lie inside the band.
    """
    time, value = wrdata.waveform(time, value, 10)
    if tolerance <= 0:
        raise ValueError("tolerance must be positive")
    if not time[0] <= start < time[-1]:
        raise ValueError("start lies outside the record")

    after = time >= start
    time, value = time[after], value[after]
    tail = time >= time[-1] - 0.02 * (time[-1] - time[0])
    if final is None:
        final = value[tail].mean()
    outside = np.abs(value - final) > tolerance
    if np.any(outside[tail]):
        raise ValueError("the record ends unsettled")
    if not outside.any():
        return 0.0

    # interpolate the last exit from the band
    last = np.flatnonzero(outside)[-1]
    error = np.abs(value - final) - tolerance
    t0, t1 = time[last], time[last + 1]
    e0, e1 = error[last], error[last + 1]
    crossing = t0 + (t1 - t0) * e0 / (e0 - e1)
    return crossing - start


def step_size(time, value, start):
    """Size of the step: the record's last value against its value at start."""
    time, value = wrdata.waveform(time, value, 10)
    if not time[0] <= start < time[-1]:
        raise ValueError("start lies outside the record")
    return float(value[-1] - np.interp(start, time, value))


def check_step(size, expected, share=0.01):
    """A settling time means nothing on another step, so a step off by more than share fails."""
    if not abs(abs(size) - expected) <= share * expected:
        raise ValueError(f"the step was {size:.4f} V, not {expected} V within {100 * share:g}%")


def from_file(path, start, tolerance, end=None, step=None):
    """Settling time of the one vector in a wrdata file, read up to `end` where given, and the
    step's size; with step given, a step of another size fails."""
    time, (value,) = wrdata.read(path, 1)
    if end is not None:
        keep = time <= end
        time, value = time[keep], value[keep]
    size = step_size(time, value, start)
    if step is not None:
        check_step(size, step)
    return settling_time(time, value, start, tolerance), size


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.settling", description=__doc__)
    parser.add_argument("file", help="wrdata file of one real vector")
    parser.add_argument("--start", type=float, required=True, help="time of the step, s")
    parser.add_argument("--tolerance", type=float, required=True, help="settling band, V")
    parser.add_argument("--end", type=float, help="ignore the record after this time, s")
    parser.add_argument("--step", type=float, help="size of the step the bench must make, V (1%% tolerance)")
    parser.add_argument("--name", default="settle_ns")
    args = parser.parse_args(argv)

    settle, size = from_file(args.file, args.start, args.tolerance, args.end, args.step)
    print(f"step_v = {size:.5f}")
    print(f"{args.name} = {settle * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
