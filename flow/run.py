#!/usr/bin/env python3
"""Stock OpenROAD flow on vhr_ctrl to 6_final, and its routed figures.

Slacks come from flow/report.tcl, which times 6_final.odb with the flow's extracted SPEF at each corner on its
own; the violation count is the detailed router's, in its metrics and its report, which must agree. The final
netlist may hold no cell of the platform's DONT_USE_CELLS.
"""

import fnmatch
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

PLATFORM = "ihp-sg13g2"
DESIGN = "vhr_ctrl"
VARIANT = "base"
CORNERS = ("slow", "fast")
WORK_HOME = Path("build/flow")
EDGE_TOLERANCE_NS = 1e-4


class FlowError(Exception):
    pass


def sections(text):
    """Lines under each '== NAME' header; the report must close with '== end'."""
    found = {}
    current = None
    for line in text.splitlines():
        if line.startswith("== "):
            current = line[3:].strip()
            if current in found:
                raise FlowError(f"section '{current}' appears twice")
            found[current] = []
        elif current is not None:
            found[current].append(line)
    if "end" not in found:
        raise FlowError("the timing report is cut short (no '== end')")
    return found


def section(found, name):
    if name not in found:
        raise FlowError(f"the timing report has no section '{name}'")
    return found[name]


def group_slacks(lines, name):
    """{path group: slack} from report_checks -format slack_only."""
    slacks = {}
    for line in lines:
        match = re.fullmatch(r"\s*(\S+)\s+(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)\s*", line)
        if match:
            slacks[match.group(1)] = float(match.group(2))
        elif "No paths found" in line:
            raise FlowError(f"'{name}': no paths found")
    if not slacks:
        raise FlowError(f"'{name}': no slack in the section")
    return slacks


def path(lines, name):
    """Endpoint, launch and capture edge times (ns) and slack of one full_clock_expanded path."""
    endpoint = None
    edges = []
    slack = None
    for line in lines:
        if line.startswith("Endpoint:"):
            endpoint = line.split()[1]
        match = re.match(r"\s*-?\d+\.\d+\s+(-?\d+\.\d+)\s+clock \S+ \((?:rise|fall) edge\)", line)
        if match:
            edges.append(float(match.group(1)))
        match = re.match(r"\s*(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)", line)
        if match:
            slack = float(match.group(1))
    if endpoint is None or len(edges) != 2 or slack is None:
        raise FlowError(f"'{name}': no complete path (endpoint, launch and capture edges, slack)")
    return {"endpoint": endpoint, "launch": edges[0], "capture": edges[1], "slack": slack}


def timing(text, corners=CORNERS):
    """Worst setup and hold slack over the corners, RDY's half-cycle paths, PARK's (launched at the rise, required
    before the fall) and SLP's."""
    found = sections(text)
    period_lines = [name for name in found if name.startswith("period ")]
    if len(period_lines) != 1:
        raise FlowError("the timing report has no clock period")
    period = float(period_lines[0].split()[1])
    if period <= 0:
        raise FlowError(f"clock period {period} is not positive")
    unconstrained = [line for line in section(found, "check_setup") if line.strip()]
    if unconstrained:
        raise FlowError("check_setup: " + "; ".join(unconstrained[:5]))
    setup = []
    hold = []
    rdy = {}
    ports = {}
    for corner in corners:
        setup.extend(group_slacks(section(found, f"setup {corner}"), f"setup {corner}").values())
        hold.extend(group_slacks(section(found, f"hold {corner}"), f"hold {corner}").values())
        # launched at CLK fall; captured at the next rise (setup) and checked against the rise before (hold)
        for check, capture in (("setup", period), ("hold", 0.0)):
            name = f"rdy {check} {corner}"
            found_path = path(section(found, name), name)
            if found_path["endpoint"] != "rdy":
                raise FlowError(f"'{name}' ends at {found_path['endpoint']}, not rdy")
            if abs(found_path["launch"] - period / 2) > EDGE_TOLERANCE_NS:
                raise FlowError(f"'{name}' launches at {found_path['launch']} ns, not at CLK fall ({period / 2} ns)")
            if abs(found_path["capture"] - capture) > EDGE_TOLERANCE_NS:
                raise FlowError(f"'{name}' is captured at {found_path['capture']} ns, not at {capture} ns")
            rdy[(check, corner)] = found_path["slack"]
        # launched at CLK rise; PARK captured at the fall, SLP at the next rise
        for port, capture in (("park", period / 2), ("slp", period)):
            name = f"{port} setup {corner}"
            found_path = path(section(found, name), name)
            if found_path["endpoint"] != port:
                raise FlowError(f"'{name}' ends at {found_path['endpoint']}, not {port}")
            if abs(found_path["launch"]) > EDGE_TOLERANCE_NS:
                raise FlowError(f"'{name}' launches at {found_path['launch']} ns, not at CLK rise (0 ns)")
            if abs(found_path["capture"] - capture) > EDGE_TOLERANCE_NS:
                raise FlowError(f"'{name}' is captured at {found_path['capture']} ns, not at {capture} ns")
            ports[(port, corner)] = found_path["slack"]
    return {"setup": min(setup), "hold": min(hold), "rdy": rdy, "ports": ports}


def route_violations(metrics_text, drc_text):
    """The detailed router's violation count, from its metrics and its report, which must agree."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from None
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FlowError("route metrics have no detailedroute__route__drc_errors count")
    listed = sum(1 for line in drc_text.splitlines() if line.startswith("violation type:"))
    if listed != count:
        raise FlowError(f"the route metrics count {count} violations, the DRC report lists {listed}")
    return count


def dont_use_cells(config_text):
    """The cell names and patterns of DONT_USE_CELLS in a platform's config.mk, over every assignment to it (=, :=,
    ?=, +=, with line continuations). No assignment, or an empty list, fails."""
    text = re.sub(r"\\\n", " ", config_text)
    cells = []
    assigned = False
    for line in text.splitlines():
        match = re.match(r"\s*(?:export\s+)?DONT_USE_CELLS\s*(\+=|:=|\?=|=)(.*)$", line)
        if not match:
            continue
        assigned = True
        words = match.group(2).split("#", 1)[0].split()
        if match.group(1) in ("=", ":="):
            cells = words
        elif match.group(1) == "+=" or not cells:
            cells += words
    if not assigned:
        raise FlowError("the platform's config sets no DONT_USE_CELLS")
    if not cells:
        raise FlowError("the platform's DONT_USE_CELLS is empty")
    return cells


def dont_use_found(netlist, cells):
    """(instance, cell) of every instance in a Verilog netlist whose cell matches a dont_use name or pattern; a
    netlist with no cell instance at all fails."""
    found = []
    instances = re.findall(r"^\s*([A-Za-z_][\w$]*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\(", netlist, re.MULTILINE)
    instances = [(cell, name) for cell, name in instances
                 if cell not in ("module", "input", "output", "inout", "wire", "assign", "reg", "logic")]
    if not instances:
        raise FlowError("the netlist has no cell instance")
    for cell, name in instances:
        if any(fnmatch.fnmatchcase(cell, pattern) for pattern in cells):
            found.append((name, cell))
    return found


def read(file):
    if not file.is_file():
        raise FlowError(f"{file} is missing")
    return file.read_text()


def make(flow_home, config, targets, log, env):
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={config}", *targets]
    log.write(f"$ {' '.join(command)}\n")
    log.flush()
    result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        raise FlowError(f"'{' '.join(targets)}' failed (exit {result.returncode}); see {log.name}")


def run():
    root = Path.cwd()
    if not (root / "rtl" / "vhr_ctrl.sv").is_file():
        raise FlowError("run from the project's root (rtl/vhr_ctrl.sv not found)")
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    config = root / "flow" / "config.mk"
    work = root / WORK_HOME
    stage_dirs = {kind: work / kind / PLATFORM / DESIGN / VARIANT for kind in ("results", "logs", "reports", "objects")}
    for folder in stage_dirs.values():
        shutil.rmtree(folder, ignore_errors=True)

    log_dir = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else work
    log_dir.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ)
    # Yosys's abc hangs under a long TMPDIR
    with tempfile.TemporaryDirectory(prefix="vhr", dir="/tmp") as scratch, open(log_dir / "flow.log", "w") as log:
        env["TMPDIR"] = scratch
        print(f"flow log: {log.name}; results under {work}", file=sys.stderr)
        make(flow_home, config, ["finish"], log, env)
        make(flow_home, config, ["run", f"RUN_SCRIPT={root / 'flow' / 'report.tcl'}", "RUN_LOG_NAME_STEM=6_corners"],
             log, env)

    results, logs, reports = stage_dirs["results"], stage_dirs["logs"], stage_dirs["reports"]
    for name in ("6_final.odb", "6_final.gds", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {results / name}")
    sources = [reports / "6_corners.rpt", logs / "5_2_route.json", reports / "5_route_drc.rpt", reports / "6_finish.rpt"]
    if log_dir != work:
        for source in sources:
            if source.is_file():
                shutil.copy2(source, log_dir / source.name)

    figures = timing(read(sources[0]))
    violations = route_violations(read(sources[1]), read(sources[2]))
    config = Path(flow_home) / "platforms" / PLATFORM / "config.mk"
    banned = dont_use_found(read(results / "6_final.v"), dont_use_cells(read(config)))
    print(f"dont_use cells in 6_final.v: {len(banned)}", file=sys.stderr)
    if banned:
        raise FlowError("the final netlist holds dont_use cells: "
                        + ", ".join(f"{name} ({cell})" for name, cell in banned[:10]))
    for (check, corner), slack in sorted(figures["rdy"].items()):
        print(f"rdy {check} at {corner}: launched at CLK fall, slack {slack:.4f} ns", file=sys.stderr)
    for (port, corner), slack in sorted(figures["ports"].items()):
        print(f"{port} setup at {corner}: launched at CLK rise, slack {slack:.4f} ns", file=sys.stderr)
    return figures["setup"], figures["hold"], violations


def main():
    try:
        setup, hold, violations = run()
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
