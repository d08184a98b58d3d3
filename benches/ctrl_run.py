#!/usr/bin/env python3
"""The controller's bench (no corner): the self-checking bench around the controller and the macro's model in
Icarus and in Verilator, the reset test in Icarus, and the gate-level cases on the synthesised netlist in Icarus
(tb/), each in the always-on block's model. Prints "failures = N" (failed checks of all runs together, and one for
each instance of a dont_use cell of the platform in the synthesised netlist) and "reset_unknowns = N" (Icarus reset
test).
Logs go to $SIGNOFF_DIR, or build/ctrl_tb when run by hand; builds go to build/ctrl_tb. Exits 1 when a tool is
missing, a compile or a run fails or times out, or a log lacks its final count."""

import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "ctrl_tb"
RTL = ROOT / "rtl" / "vhr_ctrl.sv"
NETLIST = ROOT / "build" / "ctrl" / "vhr_ctrl.v"
MODEL = ROOT / "model" / "vhr_sram_model.sv"
TB = ROOT / "tb"
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
FLOPS_INCLUDE = "vhr_ctrl_gate_flops.svh"
TIMEOUT_S = 600  # a guard against a hung simulator, far above a normal run

# the checks and shared timing, the clock of every bench, and the always-on block and header around the controller
PACKAGE = [TB / "vhr_tb_pkg.sv", TB / "vhr_tb_clock.sv", TB / "vhr_aon_model.sv", TB / "vhr_psw_model.sv"]
POWER_INCLUDE = TB / "vhr_ctrl_power.svh"
CTRL_TB = PACKAGE + [TB / "vhr_ctrl_ref.sv", TB / "vhr_ctrl_seq.sv", TB / "vhr_macro_seq.sv", TB / "vhr_ctrl_tb.sv",
                     MODEL, RTL]
RESET_TB = PACKAGE + [TB / "vhr_reset_tb.sv", MODEL, RTL]
GATE_TB = PACKAGE + [TB / "vhr_ctrl_ref.sv", TB / "vhr_ctrl_seq.sv", TB / "vhr_ctrl_gate_tb.sv", NETLIST,
                     CELLS / "sg13g2_stdcell.v", CELLS / "sg13g2_udp.v"]
# the platform's configuration, whose DONT_USE_CELLS no netlist of the controller may hold
PLATFORM_CONFIG = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2" / "config.mk"

FLOP_CELL = re.compile(r"^sg13g2_s?df\w*$")
INSTANCE = re.compile(r"^\s*(sg13g2_\w+)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\((.*?)\)\s*;", re.MULTILINE | re.DOTALL)
PIN = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")
IDENTIFIER = re.compile(r"^[A-Za-z_][\w$]*$")


class BenchError(Exception):
    pass


def parse_count(text, name):
    """The one line "name = N" of a log, N a count; missing, repeated or garbled fails."""
    lines = [line.strip() for line in text.splitlines() if line.strip().split(" ", 1)[0] == name]
    if not lines:
        raise BenchError(f"no '{name} = N' line")
    if len(lines) > 1:
        raise BenchError(f"{len(lines)} '{name}' lines")
    match = re.fullmatch(re.escape(name) + r" = (\d+)", lines[0])
    if not match:
        raise BenchError(f"garbled line '{lines[0]}'")
    return int(match.group(1))


def parse_log(text):
    """The final count of failed checks of a bench's log and its FAIL lines as (check, what). A FAIL line out of
    form, or a count that disagrees with the FAIL lines (some without a count, a count without any), fails."""
    fails = []
    for line in text.splitlines():
        line = line.strip()
        if line.split(" ", 1)[0] != "FAIL":
            continue
        match = re.fullmatch(r"FAIL (\w+): (.+)", line)
        if not match:
            raise BenchError(f"garbled line '{line}'")
        fails.append((match.group(1), match.group(2)))
    failures = parse_count(text, "failures")
    if failures == 0 and fails:
        raise BenchError(f"failures = 0 with {len(fails)} FAIL lines")
    if failures > 0 and not fails:
        raise BenchError(f"failures = {failures} with no FAIL line")
    return failures, fails


def verilog_name(name):
    """A netlist name as a hierarchical reference takes it: plain, a bit of a plain vector, or escaped."""
    if IDENTIFIER.match(name) or re.fullmatch(r"[A-Za-z_][\w$]*\[\d+\]", name):
        return name
    return (name if name.startswith("\\") else "\\" + name) + " "


def netlist_flops(netlist):
    """Every flip-flop of the netlist, by cell type: (instance, cell, pins) in the netlist's order."""
    return [(name, cell, {pin: value for pin, value in PIN.findall(body)})
            for cell, name, body in INSTANCE.findall(netlist) if FLOP_CELL.match(cell)]


def state_flops(netlist, reset="rst_n"):
    """The flip-flops of the netlist, by cell type, that are not the reset synchroniser's: (instance, cell, pins)
    in the netlist's order. The synchroniser is the chain of flops cleared by the reset port itself whose last Q
    clears other flops."""
    alias = {}
    for left, right in re.findall(r"^\s*assign\s+(\S+)\s*=\s*(\S+?)\s*;", netlist, re.MULTILINE):
        alias[left] = right

    def net(name):
        seen = set()
        while name in alias and name not in seen:
            seen.add(name)
            name = alias[name]
        return name

    flops = []
    for cell, name, body in INSTANCE.findall(netlist):
        if FLOP_CELL.match(cell):
            flops.append((name, cell, {pin: net(value) for pin, value in PIN.findall(body)}))
    reset = net(reset)
    on_port = [flop for flop in flops if flop[2].get("RESET_B") == reset]
    # nets that a synchroniser flop's Q drives: other flops' resets, then the D of a synchroniser flop
    wanted = {pins["RESET_B"] for _, _, pins in flops if pins.get("RESET_B") not in (None, reset)}
    sync = set()
    while True:
        found = {name for name, _, pins in on_port if name not in sync and pins.get("Q") in wanted}
        if not found:
            break
        sync |= found
        wanted = {pins.get("D") for name, _, pins in on_port if name in found}
    return [flop for flop in flops if flop[0] not in sync]


def cell_resets(cells):
    """The kit's flop models that clear through their own inverted reset net int_fwire_r (not (int_fwire_r,
    RESET_B) ahead of the UDP)."""
    found = set()
    for name, body in re.findall(r"^module\s+(sg13g2_\w+)\s*\((.*?)^endmodule", cells, re.MULTILINE | re.DOTALL):
        if re.search(r"\bnot\s*\(\s*int_fwire_r\s*,\s*\w*RESET_B\s*\)", body):
            found.add(name)
    return found


def flops_include(flops, resettable, powered=()):
    """The gate-level bench's view of the state flops: their count, names, and tasks that hold one in reset,
    free it, wait for the net on its reset pin to release, and wait for the next rise at its clock pin (the cells
    are rising-edge flops; a falling-edge one has its clock inverted ahead of the pin). Icarus merges a cell's
    input port with the net that drives it, so a force on the RESET_B pin would hold every flop on that net (and
    RST_N itself); the hold forces the cell's own reset net after the pin's inverter instead. Then VDDP's power
    model over every flop in powered (the synchroniser's too): vddp_down makes each unknown (its output and reset
    nets forced to X, and a change of its timing-check notifier, which clears the cell's state to X), vddp_up
    lets them go, so a flop whose reset pin is low as VDDP returns is cleared and any other stays unknown."""
    held = [(name, cell, pins) for name, cell, pins in flops
            if "RESET_B" in pins and "CLK" in pins and cell in resettable]
    lines = [
        "// the controller's state flops in build/ctrl/vhr_ctrl.v, found by cell type, the reset synchroniser's",
        "// aside; written by benches/ctrl_run.py",
        f"localparam int N_FLOPS = {len(held)};",
        f"localparam int N_UNRESET = {len(flops) - len(held)};  // state flops that cannot be held in reset",
        "",
        "function automatic string flop_name(input int i);",
        "    case (i)",
    ]
    for i, (name, cell, pins) in enumerate(held):
        lines.append(f'        {i}: return "{name.lstrip(chr(92))} ({cell}, Q {pins.get("Q", "?")})";')
    lines += ['        default: return "none";', "    endcase", "endfunction", ""]
    for task, statement in (("hold_reset", "force dut.{name}.int_fwire_r = 1'b1;"),
                            ("free_reset", "release dut.{name}.int_fwire_r;"),
                            ("wait_reset_high", "wait (dut.{net} === 1'b1);"),
                            ("wait_flop_clock", "@(posedge dut.{name}.CLK);")):
        lines += [f"task automatic {task}(input int i);", "    case (i)"]
        for i, (name, _, pins) in enumerate(held):
            text = statement.format(name=verilog_name(name), net=verilog_name(pins["RESET_B"]))
            lines.append(f"        {i}: {text}")
        lines += ["        default: ;", "    endcase", "endtask", ""]
    lines += ["task automatic vddp_down();"]
    for name, _, _ in powered:
        ref = "dut." + verilog_name(name)
        lines += [f"    force {ref}.int_fwire_r = 1'bx;", f"    force {ref}.int_fwire_IQ = 1'bx;",
                  f"    {ref}.notifier = {ref}.notifier !== 1'b1;"]
    lines += ["endtask", "", "task automatic vddp_up();"]
    for name, _, _ in powered:
        ref = "dut." + verilog_name(name)
        lines += [f"    release {ref}.int_fwire_r;", f"    release {ref}.int_fwire_IQ;"]
    lines += ["endtask", ""]
    return "\n".join(lines)


def flow_module():
    """flow/run.py, whose readers of the platform's dont_use list this bench shares."""
    spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def dont_use_failures(netlist, config_text):
    """One failure for each instance of a dont_use cell of the platform in the netlist; an unreadable list fails."""
    flow = flow_module()
    try:
        found = flow.dont_use_found(netlist, flow.dont_use_cells(config_text))
    except flow.FlowError as error:
        raise BenchError(f"dont_use: {error}") from None
    for name, cell in found:
        print(f"FAIL dont_use: {name} is a {cell}, which the platform does not use", file=sys.stderr)
    return len(found)


def run(command, log, cwd=ROOT):
    """Runs a tool into a log; a missing tool, a non-zero exit or a time-out fails."""
    if shutil.which(command[0]) is None and not Path(command[0]).exists():
        raise BenchError(f"{command[0]} not found")
    with log.open("w") as output:
        output.write(" ".join(str(part) for part in command) + "\n")
        output.flush()
        try:
            # no tool may wait on an input that is never closed
            result = subprocess.run([str(part) for part in command], cwd=cwd, stdin=subprocess.DEVNULL,
                                    stdout=output, stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{command[0]} timed out after {TIMEOUT_S} s, see {log}") from None
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return log.read_text(errors="replace")


def icarus(name, top, sources, logs, defines=()):
    vvp = BUILD / f"{name}.vvp"
    run(["iverilog", "-g2012", "-I", BUILD, "-I", TB, "-s", top, "-o", vvp, *defines, *sources],
        logs / f"{name}_compile.log")
    return run(["vvp", "-n", vvp], logs / f"{name}.log")


def verilator(name, top, sources, logs, parameters=()):
    mdir = BUILD / name
    # -O1 for the C++: half the build time of Verilator's -Os, and the bench runs about as fast
    run(["verilator", "--binary", "--timing", "-j", "2", "-Wno-fatal", "--timescale", "1ns/1ps", "-Mdir", mdir,
         "--top-module", top, "-o", top, "-MAKEFLAGS", "OPT_FAST=-O1", "-MAKEFLAGS", "OPT_GLOBAL=-O1",
         "-MAKEFLAGS", "OPT_SLOW=-O0", f"-I{TB}", *parameters, *sources], logs / f"{name}_compile.log")
    return run([mdir / top], logs / f"{name}.log")


def judged(name, text, logs):
    try:
        failures, fails = parse_log(text)
    except BenchError as error:
        raise BenchError(f"{name}: {error}, see {logs / (name + '.log')}") from None
    for check in sorted({check for check, _ in fails}):
        print(f"{name}: FAIL {check}", file=sys.stderr)
    return failures


def main():
    logs = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else BUILD
    logs.mkdir(parents=True, exist_ok=True)
    BUILD.mkdir(parents=True, exist_ok=True)
    for source in (RTL, MODEL, POWER_INCLUDE, *CTRL_TB, *RESET_TB, *GATE_TB):
        if source != NETLIST and not source.exists():
            raise BenchError(f"{source} is missing")
    if not NETLIST.exists() or NETLIST.stat().st_mtime < RTL.stat().st_mtime:
        try:
            run(["make", "ctrl"], logs / "make_ctrl.log")
        finally:
            # Yosys's own log lives in the tree's build folder, which a planted fault's copy loses: keep a copy
            if (BUILD.parent / "ctrl" / "yosys.log").exists() and logs != BUILD:
                shutil.copy(BUILD.parent / "ctrl" / "yosys.log", logs / "yosys.log")
    netlist = NETLIST.read_text()
    flops = state_flops(netlist)
    resettable = cell_resets((CELLS / "sg13g2_stdcell.v").read_text())
    (BUILD / FLOPS_INCLUDE).write_text(flops_include(flops, resettable, netlist_flops(netlist)) + "\n")
    print(f"state flops: {', '.join(name for name, _, _ in flops) or 'none'}", file=sys.stderr)
    if not PLATFORM_CONFIG.is_file():
        raise BenchError(f"dont_use: {PLATFORM_CONFIG} is missing")
    failures = dont_use_failures(netlist, PLATFORM_CONFIG.read_text())

    failures += judged("icarus_ctrl", icarus("icarus_ctrl", "vhr_ctrl_tb", CTRL_TB, logs), logs)
    text = icarus("icarus_reset", "vhr_reset_tb", RESET_TB, logs)
    failures += judged("icarus_reset", text, logs)
    try:
        unknowns = parse_count(text, "reset_unknowns")
    except BenchError as error:
        raise BenchError(f"icarus_reset: {error}") from None
    failures += judged("icarus_gate", icarus("icarus_gate", "vhr_ctrl_gate_tb", GATE_TB, logs, ["-DVHR_GATE"]),
                       logs)
    # Verilator runs the bench fast enough to place the orders in a window of three cycles, not two
    failures += judged("verilator_ctrl", verilator("verilator_ctrl", "vhr_ctrl_tb", CTRL_TB, logs, ["-GWINDOW=3"]),
                       logs)
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"ctrl: {error}", file=sys.stderr)
        sys.exit(1)
