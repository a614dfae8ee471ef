"""Model sweep plots from the recorded data: python3 doc/plots_sweep.py [CSV] [OUT_FOLDER]."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OVERLOAD_ERROR = 0.01
LABELS = {"tt": "tt parameters", "ideal": "ideal set"}


def read(path):
    with open(path) as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    if not rows:
        raise ValueError(f"{path}: no rows")
    data = {}
    for row in rows:
        data.setdefault((row["sweep"], row["parameters"]), []).append(row)
    for key in (("sine", "tt"), ("sine", "ideal"), ("dc", "tt"), ("dc", "ideal")):
        if key not in data:
            raise ValueError(f"{path}: no {key[0]} rows of the {key[1]} parameters")
    return data


def column(rows, name):
    return np.array([float(row[name]) for row in rows])


def level_plot(data, curves, ylabel, title, path):
    """SNDR against input level, one curve for each (parameters, label, style)."""
    figure, axis = plt.subplots(figsize=(6, 4))
    for name, label, style in curves:
        if ("sine", name) not in data:
            raise ValueError(f"no sine rows of the {name} parameters")
        rows = data[("sine", name)]
        axis.plot(column(rows, "input"), column(rows, "sndr_db"), style, markersize=3, label=label)
    axis.axhline(0, color="k", linewidth=0.5)
    axis.set_xlim(-102, 2)
    axis.set_xlabel("input level (dBFS)")
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=10)
    axis.legend()
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def sndr_level(data, out):
    level_plot(data, [("tt", LABELS["tt"], "o-"), ("ideal", LABELS["ideal"], "s--")], "SNDR in 8 kHz (dB)",
               "SNDR against level, model (tt from signoff sim model)", out / "sndr_level.png")


def sndr_level_modes(data, out):
    curves = [("tt", "normal, 8 kHz", "o-"), ("tt_low_power", "low power, 4 kHz", "s-"),
              ("tt_high_resolution", "high resolution, 8 kHz", "^-")]
    level_plot(data, curves, "SNDR in the mode's band (dB)",
               "SNDR against level in each mode, model (tt from signoff sim model)", out / "sndr_level_modes.png")


def dc_transfer(data, out):
    figure, (density, error) = plt.subplots(2, 1, figsize=(6, 4), sharex=True, height_ratios=[3, 2])
    for name, style in (("tt", "o-"), ("ideal", "s--")):
        rows = data[("dc", name)]
        inputs = column(rows, "input")
        density.plot(inputs, column(rows, "density"), style, markersize=2, label=LABELS[name])
        error.plot(inputs, column(rows, "density_error") * 1e3, style[0], markersize=3)
    rows = data[("dc", "tt")]
    clipped = np.array([row["clipped"] == "yes" for row in rows])
    if clipped.any():
        error.plot(column(rows, "input")[clipped], column(rows, "density_error")[clipped] * 1e3, "x", color="r",
                   markersize=5)
        density.plot([], [], "x", color="r", label="tt, clipped")
    line = np.array([-1.5, 1.5])
    density.plot(line, 0.5 + 0.375 * line, color="k", linewidth=0.5, label="0.5 + 0.375 x")
    density.set_ylabel("ones density")
    density.set_title("DC transfer, model (tt from signoff sim model)", fontsize=10)
    density.legend(fontsize=8)

    # The overload limit of 0.01 is drawn only when the errors come near it, since the
    # count's own error of about 1/4096 would otherwise be a flat line.
    largest = max(np.max(np.abs(column(data[("dc", name)], "density_error"))) for name in ("tt", "ideal"))
    if largest > OVERLOAD_ERROR / 4:
        for limit in (-OVERLOAD_ERROR, OVERLOAD_ERROR):
            error.axhline(limit * 1e3, color="r", linewidth=0.5)
    error.set_ylabel("error (10$^{-3}$)")
    error.set_xlabel("DC input (fraction of full scale)")
    for axis in (density, error):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "dc_transfer.png", dpi=100)
    plt.close(figure)


def main(argv):
    source = Path(argv[0]) if argv else ROOT / "doc/model_sweep.csv"
    out = Path(argv[1]) if len(argv) > 1 else ROOT / "doc/plots"
    data = read(source)
    out.mkdir(parents=True, exist_ok=True)
    sndr_level(data, out)
    sndr_level_modes(data, out)
    dc_transfer(data, out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
