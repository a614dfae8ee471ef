"""Input-referred noise estimate of the first integrator.

ngspice has no periodic noise analysis, so the in-band noise is an estimate: the
sampling kT/C of Cs1, the OTA's white noise folded by sampling, and the .noise
spectrum integrated over the signal band. The input is sampled on three of Cs1's
four units, so every term is referred to the input at 4/3 of its value at the DAC.
"""

import argparse
import re
import sys

import numpy as np

from . import loop, wrdata

BOLTZMANN = 1.380649e-23

# ota1's device groups, told apart by their connections so that the names of an
# extracted netlist do not matter; its other devices (tail and bias) are one more group
GROUPS = ("pair", "sources", "sinks", "cascodes")


def ktc_noise(capacitance, temp_c, osr):
    """Rms in-band kT/C noise of both sampling phases, 4kT/(C·OSR)."""
    if capacitance <= 0 or osr <= 0:
        raise ValueError("capacitance and OSR must be positive")
    return np.sqrt(4 * BOLTZMANN * (temp_c + 273.15) / (capacitance * osr))


def folded_white(white_psd, unity_hz, osr):
    """Rms in-band share of the sampled white noise, S·(pi/2)·f_u/OSR."""
    if white_psd < 0 or unity_hz <= 0 or osr <= 0:
        raise ValueError("the white level must not be negative, f_u and OSR must be positive")
    return np.sqrt(white_psd * np.pi / 2 * unity_hz / osr)


def band_noise(freq, density, low, high):
    """Rms of a noise density (V/rtHz) integrated from low to high, in log-spaced steps."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.size < 2 or freq.size != density.size or np.any(np.diff(freq) <= 0):
        raise ValueError("need rising frequencies and densities of equal length")
    if not freq[0] <= low < high <= freq[-1]:
        raise ValueError("the band lies outside the spectrum")
    if np.any(density < 0):
        raise ValueError("a noise density is negative")
    grid = np.geomspace(low, high, 2000)
    psd = np.exp(np.interp(np.log(grid), np.log(freq), np.log(np.maximum(density, 1e-30) ** 2)))
    return np.sqrt(np.trapezoid(psd, grid))


def white_level(freq, density, low, high):
    """Lowest noise power density (V²/Hz) between low and high: the white floor above the flicker corner."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    window = (freq >= low) & (freq <= high)
    if not window.any():
        raise ValueError("no point of the spectrum lies between low and high")
    return float(np.min(density[window]) ** 2)


def read_raw(path):
    """Vectors of an ngspice ASCII rawfile of real values, by name."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    header = {}
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            start = number + 1
            break
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip()] = value.strip()
    else:
        raise ValueError(f"{path}: no variable list")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: no variable or point count") from None
    if header.get("Flags") != "real":
        raise ValueError(f"{path}: not a real-valued plot")
    names = [line.split()[1] for line in lines[start:start + count]]
    if lines[start + count].strip() != "Values:":
        raise ValueError(f"{path}: the variable list is not {count} long")
    words = " ".join(lines[start + count + 1:]).split()
    if len(words) != points * (count + 1):
        raise ValueError(f"{path}: {len(words)} values, expected {points * (count + 1)}")
    try:
        table = np.array(words, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise ValueError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: a value is not finite")
    return {name: table[:, k] for k, name in enumerate(names)}


def device_groups(netlist, cell="ota1"):
    """Instance names of the cell's sinks, sources and input pair, from their nets."""
    text = open(netlist).read()
    body = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise ValueError(f"{netlist}: no subcircuit {cell}")
    groups = {group: [] for group in GROUPS}
    for line in body.group(0).replace("\n+", " ").splitlines():
        words = line.lower().split()
        if len(words) < 6 or not words[0].startswith("x") or "fet" not in words[5]:
            continue
        drain, gate, source = words[1:4]
        channel = {drain, source}
        if gate in ("inp", "inn") and "tail" in channel:
            groups["pair"].append(words[0])
        elif gate == "bp" and channel & {"foldp", "foldn"}:
            groups["sources"].append(words[0])
        elif gate == "cmfb" and channel & {"sinkp", "sinkn"}:
            groups["sinks"].append(words[0])
        elif gate in ("bpc", "bnc") and channel & {"outp", "outn"}:
            groups["cascodes"].append(words[0])
    for group, names in groups.items():
        if not names:
            raise ValueError(f"{netlist}: no {group} found in {cell}")
    return groups


def group_noise(vectors, groups, instance, low, high, enhancer="xsren"):
    """Input-referred rms of each group over the band: each device's output density over the gain.

    Devices of ota1 (instance) outside the named groups form "tail_bias", those of the enhancer
    "enhancer", and every other device of the testbench "other".
    """
    try:
        freq = vectors["frequency"]
        gain = vectors["onoise_spectrum"] / vectors["inoise_spectrum"]
    except KeyError as missing:
        raise ValueError(f"the band run lacks {missing}") from None
    power = {group: 0.0 for group in (*groups, "tail_bias", "enhancer", "other")}
    for group, names in groups.items():
        for name in names:
            keys = [key for key in vectors if re.fullmatch(rf"onoise\.m\.{instance}\.{name}\.m[^.]+", key)]
            if len(keys) != 1:
                raise ValueError(f"no single noise vector for {instance}.{name}")
    owner = {name: group for group, names in groups.items() for name in names}
    for key, density in vectors.items():
        # a device's total is onoise.KIND.PATH.MODEL; its parts add one more name to it
        match = re.fullmatch(r"onoise\.[a-z]+\.(.+)\.[^.]+", key)
        if not match or key.rsplit(".", 1)[0] in vectors:
            continue
        path = match.group(1).split(".")
        if path[0] == instance:
            group = owner.get(path[1], "tail_bias")
        elif path[0] == enhancer:
            group = "enhancer"
        else:
            group = "other"
        power[group] += band_noise(freq, density / gain, low, high) ** 2
    return {group: np.sqrt(value) for group, value in power.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.noise", description=__doc__)
    parser.add_argument("file", help="wrdata file of the input-referred noise density of the OTA, V/rtHz")
    crossover = parser.add_mutually_exclusive_group(required=True)
    crossover.add_argument("--unity", type=float, help="p2 loop crossover, Hz")
    crossover.add_argument("--loop", help="wrdata file of the p2 loop's Tian probe (three complex vectors)")
    parser.add_argument("--cs", type=float, default=2e-12, help="sampling capacitor per side, all units, F")
    parser.add_argument("--share", type=float, default=0.75, help="the input's share of Cs1")
    parser.add_argument("--osr", type=float, default=128)
    parser.add_argument("--band", type=float, default=8e3, help="signal band, Hz")
    parser.add_argument("--temp", type=float, required=True, help="temperature, C")
    parser.add_argument("--split", help="ASCII rawfile of a band .noise run with each device's output noise")
    parser.add_argument("--netlist", help="netlist holding ota1, to find its groups (with --split)")
    parser.add_argument("--instance", default="xotan", help="ota1's instance in the noise testbench")
    args = parser.parse_args(argv)
    if not 0 < args.share <= 1:
        parser.error("--share must lie in (0, 1]")
    if bool(args.split) != bool(args.netlist):
        parser.error("--split and --netlist go together")

    freq, (density,) = wrdata.read(args.file, 1)
    unity = args.unity
    if args.loop:
        loop_freq, parts = wrdata.read(args.loop, 3, complex_values=True)
        _, unity = loop.phase_margin(loop_freq, loop.tian(*parts))
    white = white_level(freq, density, 1e6, 1e7)
    refer = 1 / args.share
    terms = {
        "vn_ktc_uv": refer * ktc_noise(args.cs, args.temp, args.osr),
        "vn_fold_uv": refer * folded_white(white, unity, args.osr),
        "vn_band_uv": refer * band_noise(freq, density, 1.0, args.band),
    }
    for name, value in terms.items():
        print(f"{name} = {value * 1e6:.4f}")
    if args.split:
        groups = group_noise(read_raw(args.split), device_groups(args.netlist), args.instance, 1.0, args.band)
        for group, value in groups.items():
            print(f"vn_band_{group}_uv = {refer * value * 1e6:.4f}")
    print(f"vn_white_nv = {np.sqrt(white) * 1e9:.4f}")
    print(f"unity_mhz = {unity / 1e6:.4f}")
    print(f"vn_uv = {np.sqrt(sum(value ** 2 for value in terms.values())) * 1e6:.4f}")
    print(f"noise figures are an estimate from .noise plus kT/C and folding, not a transient noise simulation;"
          f" each is referred to the input at {refer:.4g} times its value at the DAC")
    return 0


if __name__ == "__main__":
    sys.exit(main())
