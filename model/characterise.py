"""Parameters of the modulator model at one corner, from block simulations at that corner."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import loop, settling, wrdata  # noqa: E402
from model import modes  # noqa: E402

MIM_DENSITY = 2e-15          # F/um2, the kit's MIM capacitor, used only for the absolute Ci in the leakage term
GAIN_FLOOR_DB = 40           # below this the OTA is taken as clipped
KIT_SPINIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/ngspice/spinit"
STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# settle bench: 100 ppm band and the step it must make
SETTLE_BAND = 80e-6
SETTLE_STEP = 0.8

BLOCK_DECKS = {
    "gain": ROOT / "model/decks/gain.sp",
    "leak": ROOT / "model/decks/leak.sp",
    "offset": ROOT / "model/decks/offset.sp",
    "settle": ROOT / "benches/settle.sp",
    "int2_loop": ROOT / "model/decks/int2_loop.sp",
    "noise": ROOT / "benches/noise.sp",
    "sumcap": ROOT / "model/decks/sumcap.sp",
    "transfer": ROOT / "benches/transfer.sp",
}


class SimulationError(RuntimeError):
    pass


# deck preparation

def listed_cells(netlist):
    """Names of the subcircuits that signoff's netlist provides."""
    names = set()
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            names.add(words[1])
    return names


def inline(path, cells, seen=None):
    """Lines of a deck with the project's includes written in, leaving out the listed cells' files."""
    path = Path(path).resolve()
    seen = set() if seen is None else seen
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            target = (path.parent / words[1].strip('"')).resolve()
            if target.parent == ROOT / "spice" and target.stem in cells:
                continue
            if ROOT in target.parents:
                if target not in seen:
                    seen.add(target)
                    lines += inline(target, cells, seen)
                continue
            line = f".include {target}"
        lines.append(line)
    return lines


def settle_window(mode):
    """Step instant, end of the measured p2 and p2's width in the settle bench at the mode's clock."""
    half = mode.settle_half
    return 3 * half - 1e-9, 4 * half - 7.56e-9, half - 4.14e-9


def prepare(deck, folder, header, netlist, mode=modes.NORMAL, params=None):
    """Write a deck into folder with signoff's models and cells in place of its own includes, and the
    mode's lp and rate parameters (and any others given) after the deck's own, where they hold."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = inline(deck, listed_cells(netlist))
    text = [lines[0], f".include {header}", f".include {netlist}"]
    # the logic's kit cells, which signoff's netlist holds only for the cells listed
    if any("sky130_fd_sc_hd__" in line for line in lines):
        text.append(f".include {STANDARD_CELLS}")
    ending = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
    if not ending:
        raise SimulationError(f"{deck} has no .end line")
    values = dict(params or {}, lp=mode.lp, rate=mode.rate)
    overrides = ".param " + " ".join(f"{name}={value}" for name, value in values.items())
    text += lines[1:ending[-1]] + [overrides] + lines[ending[-1]:]
    target = folder / Path(deck).name
    target.write_text("\n".join(text) + "\n")
    # The kit's own ngspice settings: without ng_nomodcheck the high-Vt devices of the kit cells
    # fail BSIM4's parameter check at ss and -40 C, as the kit's model bins are built for it.
    kit_settings = KIT_SPINIT.read_text().splitlines()
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", "set norefvalue"] + kit_settings) + "\n")
    return target


def start_ngspice(deck, folder, niceness=0):
    """Start a deck in batch mode in its folder; returns the process and its two log files.

    ngspice's notes go to stderr and can land inside a printed line when both share a file,
    so the two streams are kept apart and figures are read from stdout alone.
    """
    log = Path(folder) / (Path(deck).stem + ".log")
    errors = log.with_suffix(".err")
    with open(log, "w") as out, open(errors, "w") as err:
        process = subprocess.Popen(["nice", "-n", str(niceness), "ngspice", "-b", Path(deck).name], cwd=folder,
                                   stdout=out, stderr=err)
    return process, log, errors


def finish_ngspice(process, log, errors):
    """Wait for a run and return what it printed; a failed run raises."""
    returncode = process.wait()
    text = log.read_text()
    failed = re.compile(r"^\s*(Error|error|Fatal)\b", re.MULTILINE)
    if returncode != 0 or failed.search(text) or failed.search(errors.read_text()):
        raise SimulationError(f"ngspice failed, see {log} and {errors}")
    return text


def ngspice(deck, folder, niceness=0):
    return finish_ngspice(*start_ngspice(deck, folder, niceness))


def printed(text, name):
    """Value of a `name = value` line of an ngspice log."""
    found = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.MULTILINE)
    if not found:
        raise SimulationError(f"no value of {name} in the log")
    return float(found[-1])


def simulate(name, run_folder, header, netlist, niceness=0, mode=modes.NORMAL):
    folder = Path(run_folder) / name
    deck = prepare(BLOCK_DECKS[name], folder, header, netlist, mode)
    return folder, ngspice(deck, folder, niceness)


# capacitor ratios from the integrators' netlists

def capacitor_area(path, subckt, nodes):
    """Summed area W*L*m (um2) of the MIM capacitors of a subcircuit between two nodes."""
    total, inside = 0.0, False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == subckt
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and "sky130_fd_pr__cap_mim_m3_1" in words and set(words[1:3]) == set(nodes):
            values = dict(word.split("=", 1) for word in words if "=" in word)
            total += float(values["w"]) * float(values["l"]) * float(values.get("m", 1))
    if total == 0:
        raise ValueError(f"{path}: no capacitor of {subckt} between {nodes[0]} and {nodes[1]}")
    return total


def capacitors():
    """Ratios and integrating capacitors of the positive halves. The capacitors are built of equal
    units, so their area ratios are their charge ratios."""
    sc1, sc2 = ROOT / "spice/sc1.spice", ROOT / "spice/sc2.spice"
    cs1_input = capacitor_area(sc1, "sc1", ("tsp", "bsp"))
    cs1 = cs1_input + capacitor_area(sc1, "sc1", ("tsp", "bdp"))
    ci1 = capacitor_area(sc1, "sc1", ("gn", "outp"))
    cs2 = capacitor_area(sc2, "sc2", ("topp", "botsp"))
    cd2 = capacitor_area(sc2, "sc2", ("topp", "botdp"))
    ci2 = capacitor_area(sc2, "sc2", ("sump", "outp"))
    return {"A1": cs1 / ci1, "B1": cs1_input / ci1, "CI1": ci1 * MIM_DENSITY, "A2": cs2 / ci2, "B2": cd2 / ci2, "CI2": ci2 * MIM_DENSITY}


def charge_ratios(text):
    """Charge ratios of both integrators from the transfer run, as the corner's cells move charge."""
    ratios = {name.upper(): printed(text, name) for name in ("a1", "b1", "a2", "b2")}
    if not all(0 < value < 1 for value in ratios.values()) or not ratios["B1"] < ratios["A1"]:
        raise SimulationError(f"the transfer run gave ratios out of range: {ratios}")
    return ratios


# block figures

def gain_tables(text):
    """Rising output and gain (dB) tables of ota1 and ota2, and the outputs where each clips."""
    rows = [list(map(float, line.split()[1:])) for line in text.splitlines() if line.startswith("gain_point")]
    if len(rows) < 5 or any(len(row) != 4 for row in rows):
        raise SimulationError("the gain sweep printed too few or garbled points")
    rows = np.array(rows)
    tables = {}
    for index, name in ((0, "1"), (2, "2")):
        order = np.argsort(rows[:, index])
        out, gain = rows[order, index], rows[order, index + 1]
        if np.any(np.diff(out) <= 0) or not np.isfinite(gain).all():
            raise SimulationError(f"ota{name}: the sweep's outputs do not rise")
        tables[f"GAIN{name}_V"], tables[f"GAIN{name}_DB"] = out, gain
        tables[f"CLIP{name}"] = clip_level(out, gain)
    return tables


def clip_level(out, gain_db):
    """Largest output magnitude up to which the gain stays above the floor on both sides."""
    centre = int(np.argmin(np.abs(out)))
    if gain_db[centre] < GAIN_FLOOR_DB:
        raise SimulationError("the OTA has no gain at zero output")
    high = centre
    while high + 1 < out.size and gain_db[high + 1] >= GAIN_FLOOR_DB:
        high += 1
    low = centre
    while low > 0 and gain_db[low - 1] >= GAIN_FLOOR_DB:
        low -= 1
    return float(min(out[high], -out[low]))


def leak_terms(text):
    """Differential off current into each integrator's summing nodes, as I0 (A) plus G (A/V) times v."""
    rows = [list(map(float, line.split()[1:])) for line in text.splitlines() if line.startswith("leak_point")]
    if len(rows) != 2 or any(len(row) != 5 for row in rows):
        raise SimulationError("the leakage run printed garbled points")
    (low, *currents_low), (high, *currents_high) = rows
    terms = {}
    for name, p, n in (("1", 0, 1), ("2", 2, 3)):
        i_low = currents_low[p] - currents_low[n]
        i_high = currents_high[p] - currents_high[n]
        terms[f"LEAK{name}_G"] = (i_high - i_low) / (high - low)
        terms[f"LEAK{name}_I0"] = (i_high + i_low) / 2
        # The sides match in a nominal run, so their common current is kept for the record.
        terms[f"leak{name}_cm"] = max(abs(currents_low[p]), abs(currents_high[p]))
    return terms


def summing_parasitics(text, params):
    """Summing-node parasitic over Ci of each integrator, from the sumcap run.

    The run gives each summing node's whole capacitance in p2 and, from the cell alone, the
    capacitance that its output drives into it, which is Ci. Cs (and Cd) scale with Ci by their
    area ratios, and what is left is the parasitic.
    """
    rows = [list(map(float, line.split()[1:])) for line in text.splitlines() if line.startswith("sumcap_point")]
    if len(rows) != 1 or len(rows[0]) != 4 or min(rows[0]) <= 0:
        raise SimulationError("the summing-node run printed garbled points")
    total1, ci1, total2, ci2 = rows[0]
    parasitic1 = total1 - ci1 * (1 + params["A1"])
    parasitic2 = total2 - ci2 * (1 + params["A2"] + params["B2"])
    if parasitic1 <= 0 or parasitic2 <= 0:
        raise SimulationError("a summing node came out with less capacitance than its capacitors")
    return {"AP1": parasitic1 / ci1, "AP2": parasitic2 / ci2, "cp1": parasitic1, "cp2": parasitic2}


def tail_constant(time, value, start, end, upper=10e-3, lower=0.1e-3):
    """Time constant of the exponential tail, from the error falling from upper to lower."""
    keep = (time >= start) & (time <= end)
    time, value = time[keep], value[keep]
    error = np.abs(value - value[-1])
    crossings = []
    for level in (upper, lower):
        outside = np.flatnonzero(error > level)
        if outside.size == 0:
            raise SimulationError("the step never leaves the tail band")
        crossings.append(time[outside[-1]])
    if crossings[1] <= crossings[0]:
        raise SimulationError("the step's tail does not decay")
    return (crossings[1] - crossings[0]) / math.log(upper / lower)


def slew_for(settle_s, step, tau, band):
    """Slew rate (V/s) for which a slewing step then a single pole settles to band in settle_s."""
    def settle_time(slew):
        linear = slew * tau
        if step <= linear:
            return tau * math.log(step / band)
        return (step - linear) / slew + tau * math.log(linear / band)

    if settle_time(1e15) >= settle_s:
        return 1e15
    low, high = step / settle_s, 1e15
    for _ in range(200):
        middle = math.sqrt(low * high)
        if settle_time(middle) > settle_s:
            low = middle
        else:
            high = middle
    return high


def settling_terms(folder, mode=modes.NORMAL):
    start, end, _ = settle_window(mode)
    time, (value,) = wrdata.read(folder / "settle.txt", 1)
    measured = time <= end
    settle_s = settling.settling_time(time[measured], value[measured], start, SETTLE_BAND)
    tau = tail_constant(time, value, start, end)
    step = abs(np.interp(end, time, value) - np.interp(start, time, value))
    settling.check_step(step, SETTLE_STEP)
    return {"TAU1": tau, "SLEW1": slew_for(settle_s, step, tau, SETTLE_BAND), "settle_ns": settle_s * 1e9}


def int2_constant(folder):
    """Single-pole time constant of int2 from its p2 differential loop crossover."""
    freq, parts = wrdata.read(folder / "loop_p2_dm.txt", 3, complex_values=True)
    _, unity = loop.phase_margin(freq, loop.tian(*parts))
    return 1 / (2 * math.pi * unity)


def noise_terms(folder, temp, mode=modes.NORMAL):
    result = subprocess.run([sys.executable, "-m", "measure.noise", str(folder / "inoise.txt"),
                             "--loop", str(folder / "loop_p2_dm.txt"), "--temp", str(temp),
                             "--osr", str(mode.osr), "--band", str(mode.band_hz)],
                            cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise SimulationError(f"noise estimate failed: {result.stderr.strip()[-300:]}")
    return printed(result.stdout, "vn_uv") * 1e-6


# parameters of the corner

def characterise(run_folder, header, netlist, temp, niceness=0, mode=modes.NORMAL):
    """Block runs in the mode's bias and clock give the model's parameters."""
    params = {"PERIOD": mode.period, "WINDOW": settle_window(mode)[2]}
    params.update(capacitors())
    _, text = simulate("transfer", run_folder, header, netlist, niceness, mode)
    params.update(charge_ratios(text))

    _, text = simulate("sumcap", run_folder, header, netlist, niceness, mode)
    params.update(summing_parasitics(text, params))

    _, text = simulate("gain", run_folder, header, netlist, niceness, mode)
    params.update(gain_tables(text))

    _, text = simulate("leak", run_folder, header, netlist, niceness, mode)
    params.update(leak_terms(text))

    _, text = simulate("offset", run_folder, header, netlist, niceness, mode)
    params["QUANT_OFFSET"] = printed(text, "offset_mv") * 1e-3
    params["QUANT_HYSTERESIS"] = printed(text, "hysteresis_mv") * 1e-3

    folder, _ = simulate("settle", run_folder, header, netlist, niceness, mode)
    params.update(settling_terms(folder, mode))

    folder, _ = simulate("int2_loop", run_folder, header, netlist, niceness, mode)
    params["TAU2"] = int2_constant(folder)
    # int2's errors are shaped by the first integrator's gain, so it settles as a single pole
    params["SLEW2"] = 1e15

    folder, _ = simulate("noise", run_folder, header, netlist, niceness, mode)
    params["noise_uv"] = noise_terms(folder, temp, mode) * 1e6
    params["INPUT_NOISE"] = params["noise_uv"] * 1e-6 * math.sqrt(mode.osr)
    return params


UNITS = {
    "PERIOD": "clock period, s",
    "WINDOW": "integration window of p2 (settle bench), s",
    "A1": "Cs1/Ci1, all four units as the DAC moves them (transfer run: sc1 as configured)",
    "B1": "Cs1's three input units over Ci1 (transfer run: sc1 as configured)",
    "AP1": "summing-node parasitic over Ci1 in p2 (sumcap run: sc1, ota1 and sre1 as configured)",
    "CI1": "Ci1 from its area, F",
    "A2": "Cs2/Ci2 (transfer run: sc2 as configured)",
    "B2": "Cd2/Ci2 (transfer run: sc2 as configured)",
    "AP2": "summing-node parasitic over Ci2 in p2 (sumcap run: sc2 and ota2 as configured)",
    "CI2": "Ci2 from its area, F",
    "CLIP1": "ota1 output where its gain falls below 40 dB (gain sweep), differential V",
    "CLIP2": "ota2 output where its gain falls below 40 dB (gain sweep), differential V",
    "TAU1": "int1 tail time constant (settle bench), s",
    "TAU2": "int2 time constant from the p2 loop crossover (int2 loop run), s",
    "SLEW1": "int1 slew rate that gives the settle bench's settling time, differential V/s",
    "SLEW2": "int2 slew rate, taken as unlimited, differential V/s",
    "LEAK1_I0": "int1 summing-node differential off current at zero output (leak run: sc1 held in p1), A",
    "LEAK1_G": "its slope with the output, A/V",
    "LEAK2_I0": "int2 summing-node differential off current at zero output (leak run: sc2 held in p1), A",
    "LEAK2_G": "its slope with the output, A/V",
    "QUANT_OFFSET": "comparator offset (offset run), V",
    "QUANT_HYSTERESIS": "comparator hysteresis (offset run), V",
    "INPUT_NOISE": "input-referred noise per sample, the noise estimate times sqrt(OSR), V rms",
    "NOISE_SEED": "seed of the noise generator",
    "V1_RESET": "int1 differential output at the release of reset, V",
    "V2_RESET": "int2 differential output at the release of reset, V",
}


def write_params(params, path, corner, seed=1, v1_reset=0.0, v2_reset=0.0):
    """params.svh for the model, each value with its source and unit."""
    values = dict(params, NOISE_SEED=seed, V1_RESET=v1_reset, V2_RESET=v2_reset)
    lines = [f"// Model parameters at {corner}, written by model/characterise.py from block simulations."]
    for name, comment in UNITS.items():
        value = values[name]
        kind = "integer" if name == "NOISE_SEED" else "real"
        lines.append(f"localparam {kind} {name} = {value:.9g};  // {comment}" if kind == "real"
                     else f"localparam integer {name} = {value};  // {comment}")
    points = len(values["GAIN1_V"])
    if len(values["GAIN2_V"]) != points:
        raise ValueError("the two gain tables differ in length")
    lines.append(f"localparam int GAIN_POINTS = {points};")
    for name, comment in (("GAIN1_V", "ota1 differential output, V"), ("GAIN1_DB", "ota1 gain, dB"),
                          ("GAIN2_V", "ota2 differential output, V"), ("GAIN2_DB", "ota2 gain, dB")):
        numbers = ", ".join(f"{value:.6g}" for value in values[name])
        lines.append(f"real {name} [0:GAIN_POINTS-1] = '{{{numbers}}};  // {comment} (gain sweep)")
    Path(path).write_text("\n".join(lines) + "\n")


def environment():
    """Header, netlist, folder and temperature of the corner that signoff runs."""
    try:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"]),
                float(os.environ["SIGNOFF_TEMP"]), os.environ["SIGNOFF_CORNER"])
    except KeyError as missing:
        raise SystemExit(f"{missing} is not set: run this from a signoff command bench")
