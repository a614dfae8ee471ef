"""Typical delays of the kit cells for Icarus, from the Liberty, as one SDF file per cell type."""

import os
import re
from pathlib import Path

CELL_PREFIX = "sky130_fd_sc_hd__"
SCOPE = re.compile(r'^(S_0x[0-9a-f]+) \.scope (\w+), "((?:[^"\\]|\\.)*)" "((?:[^"\\]|\\.)*)".*?(?:, (S_0x[0-9a-f]+))?;$')
SIMPLE_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*(\[\d+\])?")


class BenchError(Exception):
    pass


def kit_folder():
    if "PDK_ROOT" not in os.environ:
        raise BenchError("PDK_ROOT is not set")
    folder = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd"
    if not folder.is_dir():
        raise BenchError(f"no kit cell library at {folder}")
    return folder


def kit_instances(vvp_file, top):
    """(path below the testbench, cell type) of every kit cell in the compiled design."""
    scopes = {}
    for line in vvp_file.read_text().splitlines():
        match = SCOPE.match(line)
        if match:
            handle, kind, name, definition, parent = match.groups()
            scopes[handle] = (kind, name, definition, parent)

    def path(handle):
        kind, name, definition, parent = scopes[handle]
        if not SIMPLE_NAME.fullmatch(name):
            name = "\\" + name + " "
        if parent is None or parent not in scopes:
            return [name]
        return path(parent) + [name]

    found = []
    for handle, (kind, name, definition, parent) in scopes.items():
        if kind == "module" and definition.startswith(CELL_PREFIX):
            names = path(handle)
            if names[0] != top:
                raise BenchError(f"kit cell {'.'.join(names)} is outside {top}")
            found.append((".".join(names[1:]), definition))
    return found


def liberty_arcs(liberty, cell):
    """{(input pin, output pin): (rise, fall)} in ns, at the second slew and the second load of each table."""
    start = liberty.find(f'cell ("{cell}")')
    if start < 0:
        raise BenchError(f"{cell} is not in the Liberty")
    end = liberty.find('\n    cell ("', start + 1)
    body = liberty[start:end if end > 0 else len(liberty)]
    pins = re.split(r'\n\s*pin \("', body)[1:]
    arcs = {}
    for pin in pins:
        if 'direction : "output"' not in pin:
            continue
        output = pin.split('"', 1)[0]
        for group in pin.split("timing () {")[1:]:
            related = re.search(r'related_pin : "(\w+)"', group)
            delays = []
            for table in ("cell_rise", "cell_fall"):
                values = re.search(table + r' \("\w+"\) \{.*?values\((.*?)\);', group, re.S)
                if not related or not values:
                    break
                rows = re.findall(r'"([^"]*)"', values[1])
                delays.append(float(rows[1].split(",")[1]))
            if len(delays) == 2:
                arcs.setdefault((related[1], output), tuple(delays))
    if not arcs:
        raise BenchError(f"no delay arcs for {cell} in the Liberty")
    return arcs


def write_sdf(path, cell, arcs):
    lines = ["(DELAYFILE", ' (SDFVERSION "3.0")', " (TIMESCALE 1ns)", f' (CELL (CELLTYPE "{cell}") (INSTANCE)', "  (DELAY (ABSOLUTE"]
    lines += [f"   (IOPATH {source} {sink} ({rise:.4f}) ({fall:.4f}))" for (source, sink), (rise, fall) in sorted(arcs.items())]
    lines += ["  ))", " )", ")"]
    path.write_text("\n".join(lines) + "\n")


def annotate(kit, folder, instances):
    """Write the SDF files and cell_delays.svh, which annotates each instance from the testbench."""
    liberty = (kit / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib").read_text()
    if 'time_unit : "1ns"' not in liberty:
        raise BenchError("the Liberty's time unit is not 1 ns")
    annotations = ["initial begin"]
    for cell in sorted({cell for _, cell in instances}):
        write_sdf(folder / f"{cell}.sdf", cell, liberty_arcs(liberty, cell))
    for instance, cell in instances:
        annotations.append(f'  $sdf_annotate("{folder / cell}.sdf", {instance});')
    annotations.append("end")
    (folder / "cell_delays.svh").write_text("\n".join(annotations) + "\n")
