#!/usr/bin/env python3
"""SNDR against sine level and DC transfer of the modulator model, recorded in doc/model_sweep.md."""

import argparse
import concurrent.futures
import csv
import re
import sys
import textwrap
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import spectrum  # noqa: E402
from model import modes, simulate  # noqa: E402

TT_PARAMS = "build/sweep_model/spec/model/tt/params.svh"
# parameter sets of the other modes, from the modes' configuration at tt
MODE_PARAMS = {modes.LOW_POWER: "build/sweep_model_modes/spec/model/tt_lp_1_rate_0.5/params.svh",
               modes.HIGH_RESOLUTION: "build/sweep_model_modes/spec/model/tt_rate_2/params.svh"}
MODE_KEYS = {modes.LOW_POWER: "tt_low_power", modes.HIGH_RESOLUTION: "tt_high_resolution"}
IDEAL_PARAMS = "model/ideal/params.svh"
PRODUCER = "signoff sim signoff/dsm.toml model --corner tt"
MODES_PRODUCER = "signoff sim signoff/modes.toml model --corner tt"

# sine record and the tone of the level sweep (one tone; the model bench takes the lowest of five)
RECORD = 65536
TONE_BAND = 0.25
LEVELS = list(range(-100, -10, 5)) + list(range(-10, 2))
CLIP_CHECK_FROM = -10

# DC points, each counted over DC_RECORD decisions after the bench's usual 32 of warm-up
DC_INPUTS = np.round(np.linspace(-1.5, 1.5, 121), 3)
DC_RECORD = 4096
OVERLOAD_ERROR = 0.01
DOC_DC_STEP = 0.1
STUCK_BITS = 8

# low-level points for the unity-slope fit of the dynamic range
FIT_BELOW_DBFS = -30
FIT_SNDR_DB = (10, 60)

# output limits that no run reaches, as in the ideal set
UNCLIPPED_V = 10.0


def bits_array(bits):
    return np.frombuffer(bits.encode(), dtype=np.uint8) - ord("0")


def unclipped(text):
    """The same parameters with CLIP1 and CLIP2 raised out of reach."""
    text, count = re.subn(r"^(localparam real CLIP[12] = )[^;]+;", rf"\g<1>{UNCLIPPED_V};", text, flags=re.MULTILINE)
    if count != 2:
        raise ValueError("the parameters do not hold exactly one CLIP1 and one CLIP2 line")
    return text


def parameter_values(text):
    """Scalars and gain tables of a params.svh, by name."""
    values = {}
    for name, value in re.findall(r"^localparam (?:real|integer|int) (\w+) = ([^;]+);", text, re.MULTILINE):
        values[name] = float(value)
    for name, numbers in re.findall(r"^real (\w+) \[[^\]]*\] = '\{([^}]*)\};", text, re.MULTILINE):
        values[name] = np.array([float(number) for number in numbers.split(",")])
    return values


def build(name, text, out):
    folder = out / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "params.svh").write_text(text)
    return folder, simulate.compile_model(folder, folder)


# single runs

def mode_tone(mode):
    """Bin of the sweep's tone, a quarter of the mode's band (2 kHz in 8 kHz)."""
    return spectrum.coherent_bin(TONE_BAND * mode.band_hz, RECORD, rate=mode.clock_hz)


def sine_run(folder, executable, level, tone, mode=modes.NORMAL):
    bits = simulate.run_model(executable, folder / f"sine_{level:d}.txt", RECORD,
                              amplitude=10 ** (level / 20), tone=tone)
    result = spectrum.analyse(spectrum.bits_to_levels(bits_array(bits)), mode.clock_hz, mode.band_hz, tone,
                              full_scale=simulate.INPUT_SHARE, require_tone=False)
    return bits, result


def dc_run(folder, executable, dc):
    bits = simulate.run_model(executable, folder / f"dc_{dc:+.3f}.txt", DC_RECORD, dc=dc)
    return bits, bits_array(bits).mean()


# figures of the sweeps

def dynamic_range(levels, sndr):
    """Level where the SNDR reaches 0 dB, from a unity-slope line through the low-level points,
    and the free slope of those points."""
    levels, sndr = np.asarray(levels, float), np.asarray(sndr, float)
    keep = (levels <= FIT_BELOW_DBFS) & (sndr >= FIT_SNDR_DB[0]) & (sndr <= FIT_SNDR_DB[1])
    if keep.sum() < 3:
        raise ValueError("fewer than three low-level points to fit the dynamic range")
    offset = np.mean(sndr[keep] - levels[keep])
    slope = np.polyfit(levels[keep], sndr[keep], 1)[0]
    return -offset, slope, levels[keep]


def linear_range(inputs, error):
    """Largest inputs on each side of zero up to which every point is within the overload error."""
    inputs, error = np.asarray(inputs), np.abs(np.asarray(error))
    centre = int(np.argmin(np.abs(inputs)))
    if error[centre] > OVERLOAD_ERROR:
        raise ValueError("the density is off by more than the overload error at zero input")
    high = centre
    while high + 1 < inputs.size and error[high + 1] <= OVERLOAD_ERROR:
        high += 1
    low = centre
    while low > 0 and error[low - 1] <= OVERLOAD_ERROR:
        low -= 1
    return low, high


def first_clipped(inputs, clipped):
    """Smallest input on each side of zero whose bits show clipping, or None."""
    negative = [x for x, flag in zip(inputs, clipped) if flag and x < 0]
    positive = [x for x, flag in zip(inputs, clipped) if flag and x >= 0]
    return (max(negative) if negative else None), (min(positive) if positive else None)


def summary(sine_rows, dc_rows):
    levels = [row["level"] for row in sine_rows]
    sndr = [row["sndr_db"] for row in sine_rows]
    best = int(np.argmax(sndr))
    dr_level, slope, fitted = dynamic_range(levels, sndr)
    inputs = [row["dc"] for row in dc_rows]
    low, high = linear_range(inputs, [row["error"] for row in dc_rows])
    inside = dc_rows[low:high + 1]
    density = np.array([row["density"] for row in inside])
    return {
        "peak_db": sndr[best], "peak_level": levels[best],
        "at_minus3_db": sndr[levels.index(-3)],
        "dr_db": -dr_level, "slope": slope, "fit_levels": (int(min(fitted)), int(max(fitted))),
        "linear": (inputs[low], inputs[high]),
        "overload": (inputs[low - 1] if low > 0 else None, inputs[high + 1] if high + 1 < len(inputs) else None),
        "linear_error": max(abs(row["error"]) for row in inside),
        "monotonic": bool(np.all(np.diff(density) > 0)),
    }


# record

def write_csv(path, sine, dc, command):
    with open(path, "w", newline="") as handle:
        handle.write(f"# Generated by `{command}` (make sweep-model). Model, tt parameters from `{PRODUCER}`.\n")
        handle.write("# sine rows: input in dBFS; dc rows: input as a fraction of full scale\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["sweep", "parameters", "input", "signal_dbfs", "sndr_db", "density", "density_error", "clipped"])
        for name, rows in sine.items():
            for row in rows:
                writer.writerow(["sine", name, row["level"], f"{row['signal_dbfs']:.3f}", f"{row['sndr_db']:.3f}",
                                 "", "", {None: "", True: "yes", False: "no"}[row["clipped"]]])
        for name, rows in dc.items():
            for row in rows:
                writer.writerow(["dc", name, f"{row['dc']:.3f}", "", "", f"{row['density']:.6f}",
                                 f"{row['error']:+.6f}", {None: "", True: "yes", False: "no"}[row["clipped"]]])


def parameter_table(tt, ideal):
    rows = [
        ("ota1 gain, least over its gain table", lambda p: min(p["GAIN1_DB"]), "dB", 1),
        ("ota2 gain, least over its gain table", lambda p: min(p["GAIN2_DB"]), "dB", 1),
        ("int1 output limit (CLIP1)", lambda p: p["CLIP1"], "V", 3),
        ("int2 output limit (CLIP2)", lambda p: p["CLIP2"], "V", 3),
        ("int1 time constant (TAU1)", lambda p: p["TAU1"] * 1e9, "ns", 3),
        ("int1 slew rate (SLEW1)", lambda p: p["SLEW1"] * 1e-6, "V/µs", 1),
        ("int2 time constant (TAU2)", lambda p: p["TAU2"] * 1e9, "ns", 3),
        ("reset-switch leakage of int1 and int2", lambda p: max(abs(p["LEAK1_I0"]), abs(p["LEAK2_I0"])) * 1e12, "pA", 2),
        ("comparator offset", lambda p: p["QUANT_OFFSET"] * 1e6, "µV", 3),
        ("comparator hysteresis", lambda p: p["QUANT_HYSTERESIS"] * 1e6, "µV", 1),
        ("input noise per sample (INPUT_NOISE)", lambda p: p["INPUT_NOISE"] * 1e6, "µV rms", 1),
    ]
    lines = ["| Parameter | tt | Ideal set | Unit |", "|---|---|---|---|"]
    for label, pick, unit, digits in rows:
        lines.append(f"| {label} | {pick(tt):.{digits}f} | {pick(ideal):g} | {unit} |".replace("e+0", "e"))
    return lines


def side(value):
    return "none in the sweep" if value is None else f"{value:+.3f} FS"


def overload_text(figure):
    low, high = figure["linear"]
    if figure["overload"] == (None, None):
        return (f"With the tt set the density stays within {OVERLOAD_ERROR} of ideal over the whole sweep, from"
                f" {low:+.3f} to {high:+.3f} FS, so by that measure the modulator does not overload.")
    return (f"With the tt set the density stays within {OVERLOAD_ERROR} of ideal from {low:+.3f} to {high:+.3f} FS"
            f" and overloads at {side(figure['overload'][0])} and {side(figure['overload'][1])}.")


def reflow(lines, width=100):
    """Markdown text with each paragraph filled to width, tables, headings and images as they are."""
    blocks, paragraph = [], []
    for line in lines + [""]:
        if line and not line.startswith(("|", "#", "!")):
            paragraph.append(line)
            continue
        if paragraph:
            blocks.append(textwrap.fill(" ".join(paragraph), width, break_long_words=False, break_on_hyphens=False))
            paragraph = []
        blocks.append(line)
    return "\n".join(blocks).rstrip("\n") + "\n"


def write_record(path, command, params_path, mode_paths, values, sine, dc, figures, tone, seconds, jobs):
    tt, ideal = figures["tt"], figures["ideal"]
    sine_tt = {row["level"]: row for row in sine["tt"]}
    sine_ideal = {row["level"]: row for row in sine["ideal"]}
    dc_tt = {row["dc"]: row for row in dc["tt"]}
    dc_ideal = {row["dc"]: row for row in dc["ideal"]}
    clip_negative, clip_positive = first_clipped([row["dc"] for row in dc["tt"]], [row["clipped"] for row in dc["tt"]])
    sine_clipped = [row["level"] for row in sine["tt"] if row["clipped"]]
    tone_hz = tone * spectrum.RATE / RECORD
    low, high = tt["fit_levels"]
    floors = {name: [rows[level]["signal_dbfs"] - rows[level]["sndr_db"] for level in LEVELS if low <= level <= high]
              for name, rows in (("tt", sine_tt), ("ideal", sine_ideal))}
    spread = {name: max(floor) - min(floor) for name, floor in floors.items()}
    unchecked = [row["dc"] for row in dc["tt"] if row["clipped"] is None]
    clip_shift = max(abs(row["density"] - row["unclipped_density"]) for row in dc["tt"])
    resolution = 1 / DC_RECORD

    lines = [
        "# Model sweep",
        "",
        "The real-number model of the modulator's analog part (two switched-capacitor integrators and",
        "the 1-bit quantizer, with the control logic from the RTL) is run over its input range in two",
        "sweeps: the SNDR against the level of a sine, and the ones density against a DC input. Every",
        "figure here is from the model, with tt parameters from",
        f"`{PRODUCER}` (block runs with both integrators' leaves extracted",
        "from their layouts, the quantizer and bias schematic), and the ideal parameter set of the model for",
        "comparison. Only the tt corner was run, and no transistor run of the whole modulator was made",
        "for this record.",
        "",
        f"Made by `make sweep-model`, which runs that simulation and then `{command}`",
        "and `python3 doc/plots_sweep.py`. The data are in model_sweep.csv beside this document.",
        f"The sweep itself took {seconds / 60:.1f} minutes on {jobs} processes.",
        "",
        "## Parameters",
        "",
        f"The tt set was read from {params_path}. The model is run from reset with its noise seed",
        f"({int(values['tt']['NOISE_SEED'])}), so every run repeats exactly.",
        "",
        *parameter_table(values["tt"], values["ideal"]),
        "",
        "## SNDR against level",
        "",
        f"Each point is a coherent sine of {tone} cycles in a {RECORD}-cycle record ({tone_hz:.2f} Hz), one tone",
        "(the model bench takes the lowest of five), with the bits read from decision 32 after reset onwards. The SNDR is taken over the 8 kHz band with",
        "the Blackman-Harris window of the spectrum measurement. Because the tone is below the noise at",
        "the lowest levels, the signal bin is taken from the stimulus rather than searched for. Levels",
        "are in dBFS of the ±0.8 V differential full scale.",
        "",
        f"The peak SNDR is {tt['peak_db']:.2f} dB at {tt['peak_level']:d} dBFS, and at -3 dBFS it is",
        f"{tt['at_minus3_db']:.2f} dB at this tone. The dynamic range is {tt['dr_db']:.1f} dB: a line of",
        f"unity slope through the points from {tt['fit_levels'][0]:d} to {tt['fit_levels'][1]:d} dBFS reaches 0 dB SNDR at",
        f"{-tt['dr_db']:.1f} dBFS. The free slope of those points is {tt['slope']:.3f} dB per dB. Near 0 dB SNDR the",
        "window's main lobe holds noise as well as the tone, so those points read high and are left out",
        "of the fit.",
        "",
        f"Over those levels the noise in the band (signal less SNDR) moves between {min(floors['tt']):.1f} and",
        f"{max(floors['tt']):.1f} dBFS, so single steps of the curve can be steeper or flatter than 1 dB per dB.",
        f"The noise of the ideal set moves by {spread['ideal']:.1f} dB over the same levels, against {spread['tt']:.1f} dB at tt"
        + (", so the scatter belongs to the loop and not to the tt parameters." if spread["ideal"] >= spread["tt"] / 2
           else "."),
        "",
        f"Above the peak the SNDR falls to {sine_tt[-1]['sndr_db']:.1f} dB at -1 dBFS, {sine_tt[0]['sndr_db']:.1f} dB at 0 dBFS",
        f"and {sine_tt[1]['sndr_db']:.1f} dB at +1 dBFS. The input is sampled on three of the four Cs1 units, so the",
        f"conversion gain is {simulate.CONVERSION_GAIN} of the density range per full scale and a full-scale sine reaches",
        f"{simulate.INPUT_SHARE} of the DAC level. The loop overloads only beyond the DC limits given under DC transfer.",
        f"The clipping column compares each run from {CLIP_CHECK_FROM} dBFS up with the same run with the",
        "output limits removed, and a run whose bits differ from those has clipped.",
        (f"The tt set clips at {', '.join(f'{level:d}' for level in sine_clipped)} dBFS only." if sine_clipped
         else "No run of the tt set clips."),
        "",
        "| Level (dBFS) | Signal, tt (dBFS) | Noise, tt (dBFS) | SNDR, tt (dB) | SNDR, ideal set (dB) | Clipped, tt |",
        "|---|---|---|---|---|---|",
    ]
    for level in LEVELS:
        row = sine_tt[level]
        clipped = {None: "not checked", True: "yes", False: "no"}[row["clipped"]]
        lines.append(f"| {level:d} | {row['signal_dbfs']:.2f} | {row['signal_dbfs'] - row['sndr_db']:.2f} | "
                     f"{row['sndr_db']:.2f} | {sine_ideal[level]['sndr_db']:.2f} | {clipped} |")
    lines += [
        "",
        "![SNDR against input level, model](plots/sndr_level.png)",
        "",
        "## DC transfer",
        "",
        f"Each of the {DC_INPUTS.size} DC inputs from {DC_INPUTS[0]:+.1f} to {DC_INPUTS[-1]:+.1f} of full scale is counted over {DC_RECORD} decisions",
        f"after the usual 32 of warm-up, and its ones density is compared with the ideal 0.5 + {simulate.CONVERSION_GAIN} x.",
        f"The modulator is taken as overloaded where the density is off by more than {OVERLOAD_ERROR}.",
        "Clipping is found as for the sine, by the comparison with the output limits removed.",
        "",
        overload_text(tt),
        f"Inside that range the largest error is {tt['linear_error']:.5f}, or {tt['linear_error'] / resolution:.1f} counts of",
        f"{DC_RECORD}, and the density " + ("rises at every step." if tt["monotonic"] else "does not rise at every step."),
        f"The largest error of the ideal set is {ideal['linear_error']:.5f}, so at this record length the error is",
        "that of the count and not of the tt parameters.",
        "",
        (f"The integrators clip from {side(clip_negative)} and from {side(clip_positive)} on. Clipping changes"
         if (clip_negative, clip_positive) != (None, None) else "Neither integrator clips in the sweep. The comparison"),
        ("the bits but leaves every density as it is without output limits." if clip_shift == 0 else
         f"the bits but moves the density by at most {clip_shift:.5f} against the runs without output limits."),
        "The comparison can only show clipping that changes a bit, so it is not made where fewer than",
        f"{STUCK_BITS} bits of the record differ from the rest ({', '.join(f'{x:+.3f}' for x in unchecked)} FS).",
        f"Every point is in the CSV, and the table shows every {DOC_DC_STEP} FS.",
        "",
        "| DC input (FS) | Ideal density | Density, tt | Error, tt | Clipped, tt | Error, ideal set |",
        "|---|---|---|---|---|---|",
    ]
    for dc_value in DC_INPUTS:
        if abs(round(dc_value / DOC_DC_STEP) * DOC_DC_STEP - dc_value) > 1e-9:
            continue
        row = dc_tt[dc_value]
        clipped = {None: "not checked", True: "yes", False: "no"}[row["clipped"]]
        lines.append(f"| {dc_value:+.1f} | {simulate.ideal_density(dc_value):.4f} | {row['density']:.5f} | {row['error']:+.5f} | "
                     f"{clipped} | {dc_ideal[dc_value]['error']:+.5f} |")
    lines += [
        "",
        "![DC transfer, model](plots/dc_transfer.png)",
        "",
        "## Other modes",
        "",
        f"`{MODES_PRODUCER}` gives a tt parameter set for each other mode, from block runs in that",
        "mode's bias and clock: low power (LP high, half the bias currents, 1.024 MHz) and high resolution",
        "(4.096 MHz). Each curve is the level sweep of the first section at a tone of a quarter of the mode's",
        "band, analysed over that band: 4 kHz at OSR 128 in the low-power mode, 8 kHz at OSR 256 in the",
        "high-resolution mode. Neither set was checked for clipping.",
        "",
    ]
    mode_rows = {key: {row["level"]: row for row in sine[key]} for key in MODE_KEYS.values()}
    for mode, key in MODE_KEYS.items():
        rows = mode_rows[key]
        peak = max(rows.values(), key=lambda row: row["sndr_db"])
        lines.append(f"In the {mode.name} mode (from {mode_paths[mode]}, tone of bin {mode_tone(mode)}) the peak SNDR is "
                     f"{peak['sndr_db']:.2f} dB at {peak['level']:d} dBFS, {rows[-3]['sndr_db']:.2f} dB at -3 dBFS and "
                     f"{rows[0]['sndr_db']:.2f} dB at 0 dBFS.")
    lines += [
        "",
        "| Level (dBFS) | SNDR normal, 8 kHz (dB) | SNDR low power, 4 kHz (dB) | SNDR high resolution, 8 kHz (dB) |",
        "|---|---|---|---|",
    ]
    for level in LEVELS:
        low, high = (mode_rows[MODE_KEYS[mode]][level]["sndr_db"] for mode in (modes.LOW_POWER, modes.HIGH_RESOLUTION))
        lines.append(f"| {level:d} | {sine_tt[level]['sndr_db']:.2f} | {low:.2f} | {high:.2f} |")
    lines += [
        "",
        "![SNDR against input level in each mode, model](plots/sndr_level_modes.png)",
        "",
        "## Ideal parameter set",
        "",
        f"With the ideal set the peak SNDR is {ideal['peak_db']:.2f} dB at {ideal['peak_level']:d} dBFS, {ideal['at_minus3_db']:.2f} dB",
        f"at -3 dBFS and the dynamic range {ideal['dr_db']:.1f} dB, against {tt['peak_db']:.2f}, {tt['at_minus3_db']:.2f} and",
        f"{tt['dr_db']:.1f} dB at tt. Its density stays within {OVERLOAD_ERROR} of ideal from {ideal['linear'][0]:+.3f} to",
        f"{ideal['linear'][1]:+.3f} FS.",
        "",
    ]
    Path(path).write_text(reflow(lines))


# sweep

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", nargs="?", default=TT_PARAMS, help="params.svh of the tt corner")
    parser.add_argument("--ideal", default=IDEAL_PARAMS, help="params.svh of the comparison set")
    parser.add_argument("--low-power", default=MODE_PARAMS[modes.LOW_POWER], help="params.svh of the low-power mode at tt")
    parser.add_argument("--high-resolution", default=MODE_PARAMS[modes.HIGH_RESOLUTION],
                        help="params.svh of the high-resolution mode at tt")
    parser.add_argument("--out", default="build/sweep_model/sweep")
    parser.add_argument("-j", "--jobs", type=int, default=2, choices=(1, 2))
    parser.add_argument("--record", default="doc/model_sweep.md")
    parser.add_argument("--csv", default="doc/model_sweep.csv")
    args = parser.parse_args(argv)
    command = " ".join(["python3 model/sweep.py", *(argv if argv is not None else sys.argv[1:])])
    started = time.monotonic()

    params_path = Path(args.params)
    if not params_path.is_file():
        sys.exit(f"{params_path}: no parameters, run `{PRODUCER} --out build/sweep_model` first")
    texts = {"tt": params_path.read_text(), "ideal": (ROOT / args.ideal).read_text()}
    mode_paths = {modes.LOW_POWER: Path(args.low_power), modes.HIGH_RESOLUTION: Path(args.high_resolution)}
    for mode, path in mode_paths.items():
        if not path.is_file():
            sys.exit(f"{path}: no parameters of the {mode.name} mode, run `{MODES_PRODUCER} --out build/sweep_model_modes` first")
        texts[MODE_KEYS[mode]] = path.read_text()
    texts["tt_unclipped"] = unclipped(texts["tt"])
    values = {name: parameter_values(text) for name, text in texts.items()}
    out = ROOT / args.out
    builds = {name: build(name, text, out) for name, text in texts.items()}
    tone = mode_tone(modes.NORMAL)

    # every run, the unclipped ones only where clipping is looked for
    jobs = [(name, "sine", level) for name in ("tt", "ideal") for level in LEVELS]
    jobs += [("tt_unclipped", "sine", level) for level in LEVELS if level >= CLIP_CHECK_FROM]
    jobs += [(name, "dc", float(x)) for name in ("tt", "ideal", "tt_unclipped") for x in DC_INPUTS]
    jobs += [(MODE_KEYS[mode], "sine", level) for mode in MODE_KEYS for level in LEVELS]
    mode_of = {key: mode for mode, key in MODE_KEYS.items()}

    def run(job):
        name, kind, value = job
        folder, executable = builds[name]
        if kind == "sine":
            mode = mode_of.get(name, modes.NORMAL)
            return sine_run(folder, executable, value, mode_tone(mode), mode)
        return dc_run(folder, executable, value)

    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        results = dict(zip(jobs, pool.map(run, jobs)))

    sine, dc = {}, {}
    for name in ("tt", "ideal"):
        sine[name] = []
        for level in LEVELS:
            bits, result = results[(name, "sine", level)]
            reference = results.get(("tt_unclipped", "sine", level)) if name == "tt" else None
            sine[name].append({"level": level, "signal_dbfs": result["signal_dbfs"], "sndr_db": result["sndr_db"],
                               "clipped": None if reference is None else bits != reference[0]})
        dc[name] = []
        for x in DC_INPUTS:
            bits, density = results[(name, "dc", float(x))]
            reference = results[("tt_unclipped", "dc", float(x))] if name == "tt" else None
            stuck = min(bits.count("0"), bits.count("1")) < STUCK_BITS
            dc[name].append({"dc": float(x), "density": density, "error": density - simulate.ideal_density(x),
                             "clipped": None if reference is None or stuck else bits != reference[0],
                             "unclipped_density": None if reference is None else reference[1]})

    for mode, key in MODE_KEYS.items():
        sine[key] = [{"level": level, "signal_dbfs": results[(key, "sine", level)][1]["signal_dbfs"],
                      "sndr_db": results[(key, "sine", level)][1]["sndr_db"], "clipped": None} for level in LEVELS]

    figures = {name: summary(sine[name], dc[name]) for name in ("tt", "ideal")}
    seconds = time.monotonic() - started

    for level in LEVELS:
        row, ideal = sine["tt"][LEVELS.index(level)], sine["ideal"][LEVELS.index(level)]
        print(f"sine {level:+4d} dBFS: signal {row['signal_dbfs']:8.2f} dBFS, sndr {row['sndr_db']:7.2f} dB "
              f"(ideal set {ideal['sndr_db']:7.2f} dB)" + (", clipped" if row["clipped"] else ""))
    for row, ideal in zip(dc["tt"], dc["ideal"]):
        print(f"dc {row['dc']:+.3f}: density {row['density']:.5f}, error {row['error']:+.5f} "
              f"(ideal set {ideal['error']:+.5f})" + (", clipped" if row["clipped"] else ""))
    for name, figure in figures.items():
        print(f"{name}: peak {figure['peak_db']:.2f} dB at {figure['peak_level']:d} dBFS, "
              f"-3 dBFS {figure['at_minus3_db']:.2f} dB, dynamic range {figure['dr_db']:.2f} dB "
              f"(slope {figure['slope']:.3f}), linear {figure['linear'][0]:+.3f} to {figure['linear'][1]:+.3f} FS, "
              f"error there {figure['linear_error']:.5f}, monotonic {figure['monotonic']}")
    for mode, key in MODE_KEYS.items():
        rows = {row["level"]: row["sndr_db"] for row in sine[key]}
        print(f"{mode.name}: peak {max(rows.values()):.2f} dB, -3 dBFS {rows[-3]:.2f} dB, 0 dBFS {rows[0]:.2f} dB")
    print(f"sweep time {seconds:.0f} s on {args.jobs} processes")

    write_csv(ROOT / args.csv, sine, dc, command)
    write_record(ROOT / args.record, command, args.params, mode_paths, values, sine, dc, figures, tone, seconds,
                 args.jobs)
    return 0


if __name__ == "__main__":
    sys.exit(main())
