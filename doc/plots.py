"""Datasheet plots from a sign-off run: python3 doc/plots.py [RUN_FOLDER] [OUT_FOLDER]."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import loop, spectrum, wrdata  # noqa: E402
from model.simulate import INPUT_SHARE  # noqa: E402

PERIOD = 488.28125e-9


def settling(spec, out):
    with_sre, (v_with,) = wrdata.read(spec / "reduction/tt/with.txt", 1)
    without, (v_without,) = wrdata.read(spec / "reduction/tt/without.txt", 1)
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(with_sre * 1e9, v_with, label="with sre1")
    axis.plot(without * 1e9, v_without, label="without sre1")
    axis.set_xlim(700, 980)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("v1 differential (V)")
    axis.set_title("First integrator, 0.8 V step at tt (both integrators extracted, reduction bench)")
    axis.legend()
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "settling.png", dpi=90)


def loop_gain(spec, out):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for mode in ("dm", "cm"):
        for phase_name in ("p1", "p2", "rst"):
            freq, parts = wrdata.read(spec / f"loop1/tt/loop_{phase_name}_{mode}.txt", 3, complex_values=True)
            gain = loop.tian(*parts)
            magnitude.semilogx(freq, 20 * np.log10(np.abs(gain)), label=f"{mode} {phase_name}")
            phase.semilogx(freq, np.degrees(np.unwrap(np.angle(gain))))
    magnitude.axhline(0, color="k", linewidth=0.5)
    magnitude.set_ylabel("|T| (dB)")
    magnitude.set_ylim(-40, 100)
    magnitude.legend(ncol=2, fontsize=7)
    magnitude.set_title("First integrator loop gain at tt (int1 extracted, loop1)")
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axis in (magnitude, phase):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "loop1.png", dpi=90)


def chain(spec, out):
    time, (v1, v2) = wrdata.read(spec / "chain/tt/transistors/states.txt", 2)
    bit_time, (dout,) = wrdata.read(spec / "chain/tt/transistors/dout.txt", 1)
    figure, (states, bits) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True, height_ratios=[3, 1])
    states.plot(time / PERIOD, v1, label="v1")
    states.plot(time / PERIOD, v2, label="v2")
    states.set_ylabel("differential (V)")
    states.set_title("Whole modulator at tt, +0.3 FS DC (both integrators extracted, chain bench)")
    states.legend()
    bits.plot(bit_time / PERIOD, dout, color="k")
    bits.set_ylabel("DOUT (V)")
    bits.set_xlabel("clock cycles")
    bits.set_xlim(0, 60)
    for axis in (states, bits):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "chain.png", dpi=90)


def noise(spec, out):
    folder = next((spec / "noise").glob("tt*"))
    freq, (density,) = wrdata.read(folder / "inoise.txt", 1)
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.loglog(freq, density * 1e9)
    axis.axvline(8e3, color="k", linewidth=0.5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/rtHz)")
    axis.set_title("ota1 with sre1, input-referred, tt at 125 C (extracted, .noise estimate)")
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(out / "noise.png", dpi=90)


def sine_spectrum(spec, out):
    # the lowest tone of each level's set, which gives its row the figure
    figure, axes = plt.subplots(2, 1, figsize=(6, 5.6), sharex=True)
    for axis, (prefix, dbfs) in zip(axes, (("sine_bits_", -3), ("sine_bits_full_scale_", 0))):
        runs = []
        for path in sorted((spec / "model/tt").glob(f"{prefix}*.txt")):
            tone = path.stem[len(prefix):]
            if not tone.isdigit():
                continue
            record = spectrum.bits_to_levels(spectrum.read_bits(path))
            result = spectrum.analyse(record, spectrum.RATE, spectrum.BAND, int(tone), full_scale=INPUT_SHARE)
            runs.append((result, int(tone), record))
        if not runs:
            raise FileNotFoundError(spec / f"model/tt/{prefix}*.txt")
        result, tone, record = min(runs, key=lambda run: run[0]["sndr_db"])
        window = spectrum.window(record.size)

        # per-bin level against a full-scale input, which reaches INPUT_SHARE of the DAC level
        level = 2 * np.abs(np.fft.rfft(record * window)) / np.sum(window) / INPUT_SHARE
        freq = np.arange(level.size) * spectrum.RATE / record.size
        axis.semilogx(freq[1:], 20 * np.log10(level[1:] + 1e-10), linewidth=0.6)
        axis.axvline(spectrum.BAND, color="k", linewidth=0.5)
        axis.set_xlim(100, spectrum.RATE / 2)
        axis.set_ylim(-160, 10)
        axis.set_ylabel("dBFS per bin")
        frequency = tone * spectrum.RATE / record.size
        axis.set_title(f"{dbfs} dBFS at {frequency / 1e3:.2f} kHz, model at tt, SNDR {result['sndr_db']:.1f} dB in 8 kHz",
                       fontsize=10)
        axis.grid(alpha=0.3, which="both")
    axes[-1].set_xlabel("frequency (Hz)")
    figure.tight_layout()
    figure.savefig(out / "spectrum.png", dpi=90)


def model_against_transistors(spec, out):
    rows = np.loadtxt(spec / "chain/tt/bits.txt", skiprows=1, dtype=int)
    cycles, transistors, model = rows.T
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for bits, label in ((transistors, "transistors"), (model, "model")):
        running = np.cumsum(bits) / np.arange(1, bits.size + 1)
        axis.plot(cycles, running, label=f"{label}, {bits.mean():.4f} over {bits.size}")
    axis.axhline(0.65, color="k", linewidth=0.5)
    axis.set_ylim(0.55, 0.75)
    axis.set_xlabel("clock cycle")
    axis.set_ylabel("running ones density")
    axis.set_title("+0.3 FS DC at tt, chain bench (both integrators extracted) and model")
    axis.legend()
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "model_match.png", dpi=90)


def main():
    spec = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/dsm") / "spec"
    out = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/plots")
    out.mkdir(parents=True, exist_ok=True)
    for plot in (settling, loop_gain, chain, noise, sine_spectrum, model_against_transistors):
        plot(spec, out)


if __name__ == "__main__":
    main()
