#!/usr/bin/env python3
"""Run each block's shortest bench once at the crossings of the specification's ranges.

The crossing configuration is written from signoff/dsm.toml (its cells, benches and rows) with the
crossing corners in place of the sign-off ones, so the blocks, decks and limits are those of the
sign-off run. Every figure and row result, misses too, goes to doc/crossings.md.
"""

import argparse
import concurrent.futures
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# sf and fs cold at low supply, ff hot at low supply, and passives opposite to the transistors
CORNERS = [
    {"name": "sf_cold", "process": "sf", "vdd": 1.7, "temp": -40},
    {"name": "fs_cold", "process": "fs", "vdd": 1.7, "temp": -40},
    {"name": "ff_hot_lv", "process": "ff", "vdd": 1.7, "temp": 125},
    {"name": "ss_cold_rclow", "process": "ss", "vdd": 1.7, "temp": -40, "res": "low", "cap": "low"},
    {"name": "ff_hot_rchigh", "process": "ff", "vdd": 1.9, "temp": 125, "res": "high", "cap": "high"},
]

BLOCKS = {
    "settle": "int1 (sc1, ota1, sre1, cmfb1)",
    "loop1": "int1 (sc1, ota1, sre1, cmfb1)",
    "gain": "ota1",
    "loop2": "int2 (sc2, ota2, cmfb2)",
    "quant": "quant",
    "startup": "bias",
    "phases": "logic",
}

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
ROW = re.compile(r"^row (\S+), (.*)$")


def load(path):
    """A configuration with its includes folded in (lists of tables appended)."""
    data = tomllib.loads((ROOT / path).read_text())
    includes = data.pop("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        for key, value in load(include).items():
            if isinstance(value, list) and key in data:
                data[key] = data[key] + value
            else:
                data.setdefault(key, value)
    return data


def toml_value(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    return repr(value)


def table(name, entries):
    return [f"[{name}]"] + [f"{key} = {toml_value(value)}" for key, value in entries.items()] + [""]


def write_config(source, benches, corners, path, schematics=None):
    """The source's cells, the benches asked for and every row on them that holds at every corner.

    schematics maps a cell to a netlist of its own, which then stands in for its layout too.
    """
    config = load(source)
    lines = [f'kind = "{config["kind"]}"', f'kit = "{config["kit"]}"', ""]
    for key in ("models", "library", "spice"):
        if key in config:
            lines += table(key, config[key])
    cells = {cell["name"]: cell for cell in config.get("cell", [])}
    for name, netlist in (schematics or {}).items():
        cells[name] = {"name": name, "schematic": netlist, "layout": ""}
    for cell in cells.values():
        lines += table("[cell]", cell)
    for corner in corners:
        lines += table("[corner]", corner)
    for bench in config["bench"]:
        if bench["name"] in benches:
            lines += table("[bench]", bench)
    for spec in config["spec"]:
        if spec["figure"].split(".")[0] in benches and "corners" not in spec:
            lines += table("[spec]", {key: value for key, value in spec.items() if key != "samples"})
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


def run(config, bench, corner, out):
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--samples", "0", "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    rows = [ROW.match(line).groups() for line in result.stdout.splitlines() if ROW.match(line)]
    figures = {}
    for log in sorted(out.glob(f"spec/{bench}/{corner}*/*.log")):
        point = log.parent.name.removeprefix(corner).lstrip("_") or "-"
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                figures.setdefault(point, {})[match.group(1)] = f"{float(match.group(2)):.4g}"
    error = "" if figures else (result.stdout + result.stderr).strip()[-400:]
    return {"bench": bench, "corner": corner, "rows": rows, "figures": figures, "error": error}


def report(results, command):
    lines = [
        "# Crossing runs",
        "",
        "Each block's shortest testbench, run once at the crossings of the specification's supply,",
        "temperature and process ranges, with the netlists of the sign-off configuration (both",
        "integrators' leaves extracted from their layouts, the quantizer, bias and logic schematic) and",
        "its rows that hold at every corner. Misses are kept. Made by `" + command + "`.",
        "",
        "| Corner | Process | Supply (V) | Temperature (C) | Resistors and capacitors |",
        "|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} | {corner.get('res', 'typical')} |")
    for bench, block in BLOCKS.items():
        if not any(result["bench"] == bench for result in results):
            continue
        lines += ["", f"## {bench} ({block})", "", "| Corner | Rows | Figures |", "|---|---|---|"]
        for result in results:
            if result["bench"] != bench:
                continue
            rows = "<br>".join(f"{name}: {verdict}" for name, verdict in result["rows"]) or "none"
            if result["error"]:
                rows = "failed to run: " + result["error"].replace("\n", " ").replace("|", "/")
            figures = "<br>".join(
                (f"{point}: " if point != "-" else "") + ", ".join(f"{name} = {value}" for name, value in values.items())
                for point, values in result["figures"].items())
            lines.append(f"| {result['corner']} | {rows} | {figures} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/dsm.toml")
    parser.add_argument("--bench", action="append", choices=sorted(BLOCKS), help="default: all")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("-j", "--cores", type=int, default=4)
    parser.add_argument("--record", default="doc/crossings.md")
    args = parser.parse_args(argv)

    benches = args.bench or list(BLOCKS)
    out = ROOT / args.out
    config = out / "crossings.toml"
    write_config(args.config, benches, CORNERS, config)
    jobs = [(bench, corner["name"]) for bench in benches for corner in CORNERS]
    with concurrent.futures.ThreadPoolExecutor(args.cores) as pool:
        results = list(pool.map(lambda job: run(config, *job, out / f"{job[0]}_{job[1]}"), jobs))

    command = " ".join(["python3 benches/crossings.py", *(argv if argv is not None else sys.argv[1:])])
    text = report(results, command)
    (ROOT / args.record).write_text(text)
    print(text)
    failed = [f"{result['bench']} at {result['corner']}" for result in results if result["error"]]
    if failed:
        print("did not run: " + ", ".join(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
