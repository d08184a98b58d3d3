#!/usr/bin/env python3
"""The wake bench at signoff's corner: an operating point of the macro settled in deep sleep with its periphery
powered down, a short release from it that gives the time from release to ISO falling, an operating point of one
sleeping tile and the light-sleep macro's sleep entry, then both macros released (benches/wake.sp, typed again here
so that the deep macro's ISO falls just after a rise at this corner). Prints the figures; exits 1 where a run fails."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

import gen_wake  # noqa: E402
from stimulus import checkerboard  # noqa: E402
from vhr import state, wake  # noqa: E402
from vhr.waves import WaveError, read_columns  # noqa: E402

MODES = {"deep": "xt", "light": "xl"}
INCLUDE = re.compile(r"^\.include\s+macro/(\w+)\.sp\s*$", re.IGNORECASE)
# a net inside a cell of the tile, which the flat extraction names xc0_0_q
CELL_NET = re.compile(r"\b(xc\d+_\d+)\.([\w.]+)", re.IGNORECASE)
ECHOED = re.compile(r"^(vgnd_\w+_mv|vddp_\w+_mv|wl_powerup_\w+_mv|t_release_iso_\w+_ns)\s*=\s*(\S+)$")


def compose(deck, run, header, netlist, deck_text=None):
    """The deck with signoff's models and cells, leaving out the project's levels that the cells already hold
    (the drawn tile's extraction, once listed); the bench's own includes are written in, and the cells' nets are
    renamed as the extraction names them."""
    text = netlist.read_text()
    defined = {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)}
    extracted = "xc0_0_q" in text.lower()

    def rename(line):
        if not extracted:
            return line
        return CELL_NET.sub(lambda match: match.group(1) + "_" + match.group(2).replace(".", "_"), line)

    def body(lines):
        for line in lines:
            match = INCLUDE.match(line)
            if match and match.group(1).lower() in defined:
                continue
            if match:
                yield f".include {ROOT / 'macro' / (match.group(1) + '.sp')}"
            elif line.lower().startswith(".include benches/"):
                yield from body((ROOT / line.split()[1]).read_text().splitlines())
            else:
                yield rename(line)

    title, *rest = (deck_text if deck_text is not None else (ROOT / deck).read_text()).splitlines()
    lines = [title, f".include {header}", f".include {netlist}", *body(rest)]
    path = run / Path(deck).name
    path.write_text("\n".join(lines) + "\n")
    return path


def simulate(deck, run):
    log = deck.with_suffix(".log")
    with log.open("w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=run, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise WaveError(f"{deck.name} failed, see {log}")
    return text


def node(values, tile, row, column, side):
    for name in (f"{tile}.xc{row}_{column}.{side}", f"{tile}.xc{row}_{column}_{side}"):
        if name in values:
            return name
    raise WaveError(f"the tile's state has no node for cell {row}_{column} {side}")


def deep_state(values, vdd):
    """Every node of the macro settled in deep sleep, once every cell of its 16 tiles holds the checkerboard and the
    always-on block is in deep sleep with ISO up."""
    cells = []
    for tile_row in range(4):
        for tile_column in range(4):
            tile = f"xdeep.xcore.xarray.xt{tile_row}_{tile_column}"
            for row in range(4):
                for column in range(4):
                    bit = checkerboard(4 * tile_row + row) >> (4 * tile_column + column) & 1
                    cells.append((node(values, tile, row, column, "q"), node(values, tile, row, column, "qb"), bit))
    lost = state.held(values, cells, vdd)
    if lost:
        raise WaveError(f"the macro settled in deep sleep lost {len(lost)} cells at its operating point: {' '.join(lost[:4])}")
    for name in ("xdeep.xcore.ds", "xdeep.xcore.iso", "xdeep.xcore.slp", "xdeep.xcore.park"):
        if name not in values or values[name] < vdd / 2:
            raise WaveError(f"the macro's operating point is not in deep sleep: {name} is low")
    return {name: value for name, value in values.items() if not name.startswith("@")}


def tile_state(values, vdd):
    """Every node of the sleeping light tile, moved onto the 16 tiles of the light macro, once every cell holds."""
    cells = []
    for tile in (MODES["light"],):
        for row in range(4):
            for column in range(4):
                bit = (row + column) % 2
                cells.append((node(values, tile, row, column, "q"), node(values, tile, row, column, "qb"), bit))
    lost = state.held(values, cells, vdd)
    if lost:
        raise WaveError(f"the sleeping tile lost {len(lost)} cells at its operating point: {' '.join(lost)}")
    tiles = [f"xt{row}_{column}" for row in range(4) for column in range(4)]
    return state.moved(values, {f"{MODES['light']}.": [f"xlight.xcore.xarray.{name}." for name in tiles]})


def entry_state(values, vdd):
    """Every node of the light macro as its sleep entry left it, once its controller is asleep and Q holds word 1;
    the tiles' own nodes are left out, for the sleeping tile's operating point gives them."""
    word = checkerboard(1)
    for mode in ("light",):
        expected = {f"x{mode}.xcore.slp": 1, f"x{mode}.xcore.park": 1, f"rdy_{mode}": 0,
                    f"x{mode}.xcore.light_n": 1 if mode == "deep" else 0}
        expected.update({f"q{bit}_{mode}": (word >> bit) & 1 for bit in range(16)})
        for name, level in expected.items():
            if (values[name] > vdd / 2) != bool(level):
                raise WaveError(f"the {mode} macro did not reach its asleep state: {name} is not {level}")
    return {name: value for name, value in values.items()
            if name.endswith("_light") or name.startswith("xlight.") and not name.startswith("xlight.xcore.xarray.xt")}


def supply_current_na(path, supply="vdd"):
    """The current a supply source delivers at the last point of a DC sweep's table, nA; its branch must be there."""
    names, data = read_columns(path, least_rows=2)
    branch = f"{supply}#branch"
    if branch not in names:
        raise WaveError(f"{path}: no column {branch}")
    return -1e9 * float(data[-1, names.index(branch)])


def echoed(log, figures):
    for line in log.splitlines():
        match = ECHOED.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))


def run_wake():
    run = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    temp = float(os.environ["SIGNOFF_TEMP"])
    log = simulate(compose("benches/wake_deep.sp", run, header, netlist, gen_wake.deep_deck(temp)), run)
    if re.search(r"(gmin|source) stepping failed|transient op|falls back", log, re.IGNORECASE):
        raise WaveError("the deep-sleep operating point did not converge, see wake_deep.log")
    deep = deep_state(state.last_values(run / "wake_deep.txt", sweep="temp-sweep"), vdd)
    figures = {"vddp_op_deep_mv": 1e3 * deep["xdeep.xcore.vddp"],
               "i_macro_deep_dc_na": supply_current_na(run / "wake_deep.txt")}
    (run / "wake_deep_state.sp").write_text("\n".join(state.ic_lines(deep)) + "\n")

    probe = {}
    echoed(simulate(compose("benches/wake_probe.sp", run, header, netlist), run), probe)
    if "t_release_iso_probe_ns" not in probe:
        raise WaveError("the probe printed no time from release to ISO")
    iso_ns = probe["t_release_iso_probe_ns"]
    figures["t_release_iso_probe_ns"] = iso_ns

    tile_log = simulate(compose("benches/wake_tile.sp", run, header, netlist), run)
    tile = state.printed_values(tile_log)
    figures.update({"vgnd_op_deep_mv": 1e3 * tile["xt.vgnd"], "vgnd_op_light_mv": 1e3 * tile["xl.vgnd"]})
    initial = tile_state(tile, vdd)
    simulate(compose("benches/wake_entry.sp", run, header, netlist), run)
    initial.update(entry_state(state.last_values(run / "wake_entry.txt"), vdd))
    initial.update(deep)
    (run / "wake_state.sp").write_text("\n".join(state.ic_lines(initial)) + "\n")

    # another clock period (make wake-clock) or a later release phase (make wake-phase): ISO then falls that much
    # later after a rise; the sign-off runs at 10 ns with ISO falling just after the rise
    period = float(os.environ.get("VHR_WAKE_PERIOD_NS", gen_wake.PERIOD_NS))
    shift = float(os.environ.get("VHR_WAKE_PHASE_NS", 0.0))
    text, plan = gen_wake.deck(iso_ns - shift, period)
    (run / "wake.json").write_text(json.dumps(plan, indent=1) + "\n")
    log = simulate(compose("benches/wake.sp", run, header, netlist, text), run)
    echoed(log, figures)
    figures.update(wake.measure(run, run / "wake.json", vdd))
    return figures


def main():
    try:
        figures = run_wake()
    except (WaveError, KeyError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
