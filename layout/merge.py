#!/usr/bin/env python3
"""Merge the parallel transistors of an extracted netlist into one instance with m.

Magic gives every finger and every mirror unit a device of its own, so the drawn core has about
eight times the transistors of its schematic, and the whole-circuit runs spend most of their time
evaluating devices. Fingers with the same model, size and nets are one device to the simulator.
Their junction areas and perimeters are averaged, so the totals stay as extracted, and every
capacitor is kept. A merged device takes one mismatch draw, so it also gets the kit's mult=N, which
scales that draw to the area of all N fingers. With m= alone the kit sizes the draw for one finger,
and a 48-finger source would be given the mismatch of a single 2.8 um device.
"""

import argparse
import re
import sys
from pathlib import Path

DEVICE = re.compile(r"^[xXmM]\S*\s")
JUNCTIONS = ("ad", "as", "pd", "ps")


def merge(lines):
    merged, order, out = {}, [], []
    for line in lines:
        words = line.split()
        if not DEVICE.match(line) or len(words) < 6 or "fet" not in words[5]:
            out.append(line)
            continue
        nodes = words[1:5]
        model = words[5]
        params = dict(word.split("=", 1) for word in words[6:])
        if "m" in params or any("=" not in word for word in words[6:]):
            raise SystemExit(f"unexpected device line: {line}")
        drain, gate, source, bulk = nodes
        size = tuple(sorted((key, value) for key, value in params.items() if key not in JUNCTIONS))
        key = (model, frozenset((drain, source)), gate, bulk, size)
        if key not in merged:
            merged[key] = {"name": words[0], "nodes": nodes, "model": model, "size": size, "junctions": []}
            order.append(key)
            out.append(key)
        junctions = {name: float(params[name]) for name in JUNCTIONS if name in params}
        if drain != merged[key]["nodes"][0]:
            # turned round: its drain is the first device's source
            junctions = {{"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[name]: value for name, value in junctions.items()}
        merged[key]["junctions"].append(junctions)
    text = []
    for item in out:
        if not isinstance(item, tuple):
            text.append(item)
            continue
        device = merged[item]
        count = len(device["junctions"])
        averaged = {name: sum(junction.get(name, 0.0) for junction in device["junctions"]) / count
                    for name in JUNCTIONS if name in device["junctions"][0]}
        fields = [device["name"], *device["nodes"], device["model"]]
        fields += [f"{name}={value:.6g}" for name, value in averaged.items()]
        fields += [f"{name}={value}" for name, value in device["size"]]
        if count > 1:
            fields += [f"m={count}", f"mult={count}"]
        text.append(" ".join(fields))
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlists", nargs="+", type=Path)
    parser.add_argument("-o", "--out", type=Path, required=True, help="folder for the merged netlists")
    args = parser.parse_args(argv)

    args.out.mkdir(parents=True, exist_ok=True)
    for path in args.netlists:
        lines = path.read_text().splitlines()
        if any(line.startswith("+") for line in lines):
            raise SystemExit(f"{path}: continuation lines are not handled")
        text = merge(lines)
        (args.out / path.name).write_text("\n".join(text) + "\n")
        before = sum(1 for line in lines if DEVICE.match(line))
        after = sum(1 for line in text if DEVICE.match(line))
        print(f"{path.name}: {before} transistors into {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
