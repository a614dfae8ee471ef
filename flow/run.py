#!/usr/bin/env python3
"""Control logic through the stock ORFS flow on sky130hd, timed at its slow and fast corners."""
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
CONFIG = ROOT / "flow" / "config.mk"
TIMING_TCL = ROOT / "flow" / "timing.tcl"
THREADS = 2
BUFFER = re.compile(r"sky130_fd_sc_hd__(buf|clkbuf|dlygate|dlymetal|clkdlybuf)\w*$")
TIE = re.compile(r"sky130_fd_sc_hd__conb_\d+$")


class FlowError(Exception):
    pass


def run(command, log, env, cwd):
    with open(log, "w") as out:
        status = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=cwd).returncode
    if status != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        raise FlowError(f"{command[0]} exited with {status}, see {log}:\n" + "\n".join(tail))
    return Path(log).read_text(errors="replace")


def number(pattern, text, what):
    found = re.findall(pattern, text, re.M)
    if not found:
        raise FlowError(f"no {what} found")
    return found[-1]


# structural Verilog

def parse_netlist(path):
    text = Path(path).read_text()
    text = re.sub(r"/\*.*?\*/|\(\*.*?\*\)", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    tokens = re.findall(r"\\\S+|[A-Za-z_][\w$]*|\d+'[bhd][0-9a-fA-FxXzZ]+|\d+|[().,;=\[\]:]", text)
    tokens = [token[1:] if token.startswith("\\") else token for token in tokens]
    statements, current = [], []
    for token in tokens:
        if token == ";":
            statements.append(current)
            current = []
        else:
            current.append(token)

    ports, instances, aliases = set(), {}, []
    for words in statements:
        if not words:
            continue
        if words[0] in ("input", "output", "inout"):
            ports.update(word for word in words[1:] if word not in (",", "wire"))
        elif words[0] in ("module", "wire"):
            continue
        elif words[0] == "assign":
            aliases.append((words[1], words[3]))
        else:
            master, name, pins = words[0], words[1], {}
            index = 2
            while index < len(words):
                if words[index] == "." and words[index + 2] == "(":
                    pin = words[index + 1]
                    end = words.index(")", index + 3)
                    if end > index + 3:
                        pins[pin] = "".join(words[index + 3:end])
                    index = end + 1
                else:
                    index += 1
            instances[name] = (master, pins)
    return ports, instances, aliases


def net_groups(ports, instances, aliases, collapse):
    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    def union(first, second):
        parent[find(first)] = find(second)

    for left, right in aliases:
        union("net:" + left, "net:" + right)
    for name in collapse:
        pins = instances[name][1]
        union("net:" + pins["A"], "net:" + pins["X"])

    terminals = {}
    for port in ports:
        terminals.setdefault(find("net:" + port), set()).add("port:" + port)
    for name, (master, pins) in instances.items():
        if name in collapse:
            continue
        for pin, net in pins.items():
            if TIE.match(master):
                label = "tie:" + pin
            else:
                label = f"{name}/{pin}"
            terminals.setdefault(find("net:" + net), set()).add(label)
    return {frozenset(group) for group in terminals.values() if len(group) > 1}


def compare_netlists(synthesized, routed):
    gold_ports, gold, gold_aliases = parse_netlist(synthesized)
    ports, layout, aliases = parse_netlist(routed)
    if not gold or not layout:
        raise FlowError("a netlist holds no cells")
    if gold_ports != ports:
        raise FlowError(f"ports differ: {sorted(gold_ports ^ ports)}")

    def logical(cells):
        return {name for name, (master, _) in cells.items() if not TIE.match(master)}

    missing = logical(gold) - logical(layout)
    added = logical(layout) - logical(gold)
    buffers = {name for name in added if BUFFER.match(layout[name][0])}
    if missing or added - buffers:
        raise FlowError(f"cells missing {sorted(missing)}, cells added {sorted(added - buffers)}")
    resized = {name for name in logical(gold) if gold[name][0] != layout[name][0]}
    kept = {name for name in resized if name.startswith("u_")}
    if kept:
        raise FlowError(f"kept cells changed: {sorted(kept)}")

    before = net_groups(gold_ports, gold, gold_aliases, set())
    after = net_groups(ports, layout, aliases, buffers)
    mismatches = len(before ^ after)
    return len(logical(gold)), len(buffers), len(resized), mismatches


def main():
    for tool in ("make", "openroad", "yosys", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} not on PATH")
    for variable in ("SIGNOFF_DIR", "FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(variable):
            raise FlowError(f"{variable} is not set")

    work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
    if work.exists():
        shutil.rmtree(work)
    (work / "home").mkdir(parents=True)
    (work / "tmp").mkdir()
    flow_home = Path(os.environ["FLOW_HOME"])
    env = dict(os.environ, HOME=str(work / "home"), TMPDIR=str(work / "tmp"))

    make = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"NUM_CORES={THREADS}"]
    folders = {"RESULTS_DIR": work / "results", "LOG_DIR": work / "logs", "REPORTS_DIR": work / "reports",
               "OBJECTS_DIR": work / "objects"}
    make += [f"{name}={folder}" for name, folder in folders.items()]
    results, logs, reports = folders["RESULTS_DIR"], folders["LOG_DIR"], folders["REPORTS_DIR"]

    # corner settings, from the design config
    printed = run(make + ["-s", "print-CORNERS", "print-SDC_FILE"]
                  + [f"print-{corner}_{kind}" for corner in ("SLOW", "FAST") for kind in ("LIB_FILES", "RCX_RULES")],
                  work / "config.log", env, work)
    settings = dict(re.findall(r"^(\w+): *(.*)$", printed, re.M))
    corners = settings.get("CORNERS", "").split()
    if corners != ["slow", "fast"]:
        raise FlowError(f"corners in the design config are {corners}")

    # ORFS to the finish target, since make lvs fails as installed
    print(f"running ORFS in {work}", file=sys.stderr)
    run(make + ["finish"], work / "flow.log", env, work)
    for name in ("1_2_yosys.v", "6_final.odb", "6_final.v", "6_final.gds"):
        if not (results / name).is_file() or (results / name).stat().st_size == 0:
            raise FlowError(f"{results / name} is missing")

    # detailed router's final DRC count
    route_log = (logs / "5_2_route.log").read_text()
    from_log = int(number(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", route_log, "DRC count in 5_2_route.log"))
    metrics = json.loads((logs / "5_2_route.json").read_text())
    if "detailedroute__route__drc_errors" not in metrics:
        raise FlowError("no DRC count in 5_2_route.json")
    from_metrics = int(metrics["detailedroute__route__drc_errors"])
    drc_report = (reports / "5_route_drc.rpt").read_text()
    from_report = len(re.findall(r"violation type", drc_report))
    if not from_log == from_metrics == from_report:
        raise FlowError(f"DRC counts disagree: log {from_log}, metrics {from_metrics}, report {from_report}")
    antennas = metrics.get("detailedroute__antenna__violating__nets")
    if antennas is None:
        raise FlowError("no antenna count in 5_2_route.json")

    # timing at each corner, on the routed block with its own extraction
    _, layout_cells, _ = parse_netlist(results / "6_final.v")
    floating = {f"{name}/{pin}" for name, (master, pins) in layout_cells.items() if TIE.match(master)
                for pin in ("HI", "LO") if pin not in pins}
    timing = {}
    for corner in corners:
        key = corner.upper()
        corner_env = dict(env, FLOW_ODB=str(results / "6_final.odb"), FLOW_SDC=settings["SDC_FILE"],
                          FLOW_LIB=settings[f"{key}_LIB_FILES"], FLOW_RCX=settings[f"{key}_RCX_RULES"],
                          FLOW_SPEF=str(work / f"{corner}.spef"))
        for name in ("FLOW_SDC", "FLOW_LIB", "FLOW_RCX"):
            if not Path(corner_env[name]).is_file():
                raise FlowError(f"{name} {corner_env[name]} is missing")
        text = run(["openroad", "-no_init", "-no_splash", "-threads", str(THREADS), "-exit", str(TIMING_TCL)],
                   work / f"timing_{corner}.log", corner_env, work)
        unannotated = int(number(r"^Found (\d+) unannotated drivers", text, f"annotation report at {corner}"))
        listed = set(re.findall(r"^ (\S+)$", text.split("unannotated drivers.")[1].split("Found")[0], re.M))
        if unannotated != len(listed) or listed - floating:
            raise FlowError(f"nets without parasitics at {corner}: {sorted(listed - floating)}")
        for check in ("setup", "hold"):
            timing[check, corner] = float(number(rf"^{check}_slack = (-?[\d.]+)$", text, f"{check} slack at {corner}"))
        timing["electrical", corner] = sum(
            int(number(rf"^{kind}_violations = (\d+)$", text, f"{kind} count at {corner}"))
            for kind in ("slew", "capacitance", "fanout"))

    # the flow's own multi-corner figures, for comparison
    final = json.loads((logs / "6_report.json").read_text())
    flow_setup = final.get("finish__timing__setup__ws")
    flow_hold = final.get("finish__timing__hold__ws")
    if flow_setup is None or flow_hold is None:
        raise FlowError("no final slack in 6_report.json")

    # stand-in for make lvs
    cells, buffers, resized, mismatches = compare_netlists(results / "1_2_yosys.v", results / "6_final.v")
    if mismatches:
        raise FlowError(f"{mismatches} nets of the routed netlist differ from the synthesized one")

    print(f"route_violations = {from_log}")
    print(f"setup_slack_ns = {min(timing['setup', corner] for corner in corners):.4f}")
    print(f"hold_slack_ns = {min(timing['hold', corner] for corner in corners):.4f}")
    for corner in corners:
        print(f"setup_slack_{corner}_ns = {timing['setup', corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {timing['hold', corner]:.4f}")
        print(f"electrical_violations_{corner} = {timing['electrical', corner]}")
    print(f"setup_slack_flow_ns = {float(flow_setup):.4f}")
    print(f"hold_slack_flow_ns = {float(flow_hold):.4f}")
    print(f"antenna_violations = {int(antennas)}")
    print(f"netlist_cells = {cells}")
    print(f"netlist_added_buffers = {buffers}")
    print(f"netlist_resized_cells = {resized}")
    print(f"netlist_mismatches = {mismatches}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, ValueError, KeyError, IndexError, json.JSONDecodeError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
