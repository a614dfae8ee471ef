#!/usr/bin/env python3
"""Sweep the enhancer's mirror ratio k and boosting capacitor CB through the reduction testbench.

Each point is a copy of the sre1 schematic with its output mirrors and CB resized, run at tt and
ss_cold with the bias block; the table, misses included, goes to doc/sweep_sre.md.
"""

import argparse
import concurrent.futures
import math
import re
import subprocess
import sys
from pathlib import Path

from crossings import load, write_config

ROOT = Path(__file__).resolve().parent.parent
LINE = re.compile(r"^reduction (\S+): (.*)$")
MIRROR = re.compile(r"^(xmo[pn][12] .* )m=30( .*)$", re.MULTILINE)
CAP = re.compile(r"^(xcb .* )w=[0-9.]+ l=[0-9.]+( .*)$", re.MULTILINE)


def variant(k, cb, folder):
    """sre1 with k output units a side and a square CB of cb pF (about 2 fF/um2)."""
    text = (ROOT / "spice/sre1.spice").read_text()
    text, mirrors = MIRROR.subn(rf"\g<1>m={k:g}\g<2>", text)
    side = math.sqrt(cb * 500) - 0.15
    text, caps = CAP.subn(rf"\g<1>w={side:.2f} l={side:.2f}\g<2>", text)
    if mirrors != 4 or caps != 1:
        sys.exit("spice/sre1.spice no longer has four m=30 output mirrors and one square CB")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sre1.spice").write_text(text)
    return folder / "sre1.spice"


def run(k, cb, out):
    folder = out / f"k{k:g}_cb{cb:g}"
    netlist = variant(k, cb, folder)
    corners = [corner for corner in load("signoff/dsm.toml")["corner"] if corner["name"] in ("tt", "ss_cold")]
    config = folder / "sweep.toml"
    write_config("signoff/dsm.toml", ["reduction"], corners, config, {"sre1": str(netlist.relative_to(ROOT))})
    command = ["signoff", "sim", str(config), "reduction", "--corner", "tt,ss_cold", "--samples", "0",
               "--out", str(folder / "runs")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    rows = []
    for line in result.stdout.splitlines():
        match = LINE.match(line)
        if match:
            figures = dict(item.split("=") for item in match.group(2).split(", ") if "=" in item)
            rows.append({"corner": match.group(1), "k": k, "cb": cb,
                         "with": figures.get("settle_with_ns", "failed"),
                         "without": figures.get("settle_without_ns", "failed"),
                         "reduction": figures.get("reduction_pct", "failed")})
    if not rows:
        sys.exit(f"no results from: {' '.join(command)}\n{result.stdout}\n{result.stderr}")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--k", default="10,20,30,40")
    parser.add_argument("--cb", default="0.1,0.25,0.5,0.67,1", help="pF")
    parser.add_argument("--out", default="build/sweep_sre")
    parser.add_argument("-j", "--cores", type=int, default=2)
    parser.add_argument("--record", default="doc/sweep_sre.md")
    args = parser.parse_args(argv)

    points = [(float(k), float(cb)) for k in args.k.split(",") for cb in args.cb.split(",")]
    with concurrent.futures.ThreadPoolExecutor(args.cores) as pool:
        results = [row for rows in pool.map(lambda point: run(*point, ROOT / args.out), points) for row in rows]

    lines = [
        "# Enhancer sweep",
        "",
        "Settling to 100 ppm of the 0.8 V differential step with and without the enhancer, from the",
        "reduction testbench with the bias block, for each mirror ratio k and boosting capacitor CB. sre1",
        "is a schematic copy with its mirrors and CB resized; every other drawn leaf (sc1, ota1, cmfb1) is",
        "its merged extraction from signoff/dsm.toml, so run `make layout merged` first. The settling row",
        "allows 150 ns and the reduction row asks for 35% at tt (45% stretch).",
        "",
        "Made by `" + " ".join(["python3 benches/sweep_sre.py", *(argv if argv is not None else sys.argv[1:])]) + "`.",
        "",
        "| Corner | k | CB (pF) | With (ns) | Without (ns) | Reduction (%) |",
        "|---|---|---|---|---|---|",
    ]
    for row in sorted(results, key=lambda row: (row["corner"] != "tt", row["k"], row["cb"])):
        lines.append(f"| {row['corner']} | {row['k']:g} | {row['cb']:g} | {row['with']} | {row['without']} | {row['reduction']} |")
    text = "\n".join(lines) + "\n"
    (ROOT / args.record).write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
