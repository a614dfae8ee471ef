"""Loop gain and phase margin from injection probes."""

import argparse
import sys

import numpy as np

from . import wrdata


def tian(v_driver, v_load, i_probe, injected=1.0):
    """Return ratio T from the two runs of a probe placed where the loop is broken.

    The probe is a voltage source from the driving node (x) to the loaded node (y)
    and a current source into x. The first run injects voltage only and gives v(x)
    and v(y); the second injects the current `injected` only and gives the probe
    current from x to y. The two injection ratios combine as in Middlebrook's
    double injection, which holds for a bilateral loop.
    """
    v_driver, v_load, i_probe = (np.asarray(part, dtype=complex) for part in (v_driver, v_load, i_probe))
    if np.any(v_load == 0) or np.any(i_probe == 0):
        raise ValueError("a probe quantity is zero")
    voltage_ratio = -v_driver / v_load
    current_ratio = (injected - i_probe) / i_probe
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(freq, loop_gain):
    """(phase margin in degrees, unity-gain frequency in Hz) of a return ratio.

    T is positive at low frequency for negative feedback. The margin is 180 degrees
    less the size of the phase of T, unwrapped from the lowest frequency, where |T|
    first falls through 1. A band-pass loop, below 1 at the lowest frequency, is
    judged at its peak for the sign, and its margin is the lower of those at the
    crossing where |T| rises through 1 and the one where it falls again.
    """
    freq = np.asarray(freq, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if freq.size < 3 or freq.size != loop_gain.size:
        raise ValueError("need at least 3 points of frequency and loop gain, of equal length")
    if np.any(np.diff(freq) <= 0):
        raise ValueError("frequency is not rising")
    magnitude = np.abs(loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))

    # the sign is read where the loop gain is largest
    if magnitude[0] > 1:
        reference = 0
    else:
        reference = int(np.argmax(magnitude))
        if magnitude[reference] <= 1:
            raise ValueError("the loop gain never reaches 1")
    phase -= 360.0 * np.round(phase[reference] / 360.0)
    if abs(phase[reference]) > 90:
        raise ValueError("the loop gain is not positive where it is largest: probe turned round or positive feedback")

    crossings = []
    if reference > 0:
        crossings.append(np.flatnonzero(magnitude[:reference + 1] <= 1)[-1] + 1)
    below = np.flatnonzero(magnitude[reference:] <= 1)
    if below.size == 0:
        raise ValueError("the loop gain never falls to 1")
    crossings.append(reference + below[0])

    margins = []
    for k in crossings:
        # log-log interpolation between the points around the crossing
        fraction = np.log(magnitude[k - 1]) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
        unity = np.exp(np.log(freq[k - 1]) + fraction * (np.log(freq[k]) - np.log(freq[k - 1])))
        phase_at_unity = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
        margins.append((180.0 - abs(phase_at_unity), unity))
    return min(margins)


def peak_db(loop_gain):
    """Largest |T| in dB."""
    return 20 * np.log10(np.max(np.abs(np.asarray(loop_gain, dtype=complex))))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.loop", description=__doc__)
    parser.add_argument("runs", nargs="+", metavar="LABEL=FILE",
                        help="wrdata file of one complex vector (T) or three (v(x) and v(y) of the "
                             "voltage run, probe current of the current run)")
    parser.add_argument("--name", required=True, help="figure for the lowest margin, e.g. pm_dm_deg")
    parser.add_argument("--injected", type=float, default=1.0, help="AC current of the current run")
    parser.add_argument("--no-loop", action="append", default=[], metavar="LABEL",
                        help="configuration expected to stay below unity (reset), which prints its peak and is "
                             "judged for margin only if it crosses 1. Repeatable. Every other "
                             "configuration must cross 1.")
    args = parser.parse_args(argv)

    runs = []
    for run in args.runs:
        label, _, path = run.partition("=")
        if not label or not path:
            parser.error(f"{run!r} is not LABEL=FILE")
        runs.append((label, path))
    labels = [label for label, _ in runs]
    for label in args.no_loop:
        if label not in labels:
            parser.error(f"--no-loop {label} names no configuration among {', '.join(labels)}")

    base = args.name.removesuffix("_deg")
    margins = []
    for label, path in runs:
        with open(path) as handle:
            columns = len(handle.readline().split())
        if columns == 3:
            freq, (loop_gain,) = wrdata.read(path, 1, complex_values=True)
        else:
            freq, parts = wrdata.read(path, 3, complex_values=True)
            loop_gain = tian(*parts, injected=args.injected)

        # A listed configuration that does reach 1 is a real loop, so it is judged like the others.
        if label in args.no_loop:
            print(f"{base}_{label}_peak_db = {peak_db(loop_gain):.3f}")
            if np.max(np.abs(loop_gain)) <= 1:
                continue
        try:
            margin, unity = phase_margin(freq, loop_gain)
        except ValueError as error:
            raise ValueError(f"{label} ({path}): {error}") from None
        print(f"{base}_{label}_deg = {margin:.3f}")
        print(f"{base}_{label}_unity_mhz = {unity / 1e6:.4f}")
        margins.append(margin)
    if not margins:
        raise ValueError("no configuration crosses unity, so there is no margin to report")
    print(f"{args.name} = {min(margins):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
