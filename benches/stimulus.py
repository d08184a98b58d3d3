"""Pin waveforms for the whole-macro benches: PWL sources behind sg13g2 buffers, the macro, and the loads on Q."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "macro"))

from gen_netlists import TILE_DRAWN  # noqa: E402

EDGE_NS = 0.05
SKEW_NS = 0.1
RESET_SYNC_EDGES = 2
PINS = ["A0", "A1", "A2", "A3", "RE", "WE"] + [f"D{bit}" for bit in range(16)] + ["SLEEP", "DEEP", "RST_N"]


def checkerboard(word, inverse=False):
    """The 16-bit checkerboard word of a row, or its inverse."""
    return sum((((word + bit) % 2) ^ inverse) << bit for bit in range(16))


def heading(title, generator):
    """A deck's title, its generator's note and the macro's levels, which signoff does not supply."""
    return [title, f"* typed out by benches/{generator}, edit the generator and not this file", "",
            ".include macro/vhr_tile4x4.sp", ".include macro/vhr_array.sp", ".include macro/vhr_sram16x16.sp", ""]


class Stimulus:
    """Tracks every input pin as a list of (time, level) steps around a clock of one period."""

    def __init__(self, period_ns):
        self.period = period_ns
        self.rises = []
        self.now = 0.0
        self.steps = {pin: [(0.0, 0)] for pin in PINS}
        self.steps["DEEP"] = [(0.0, 1)]

    def set(self, time, **levels):
        for pin, level in levels.items():
            steps = self.steps[pin]
            if steps[-1][0] > time:
                raise ValueError(f"{pin} would step back in time at {time} ns")
            if time == 0.0:
                steps[:] = [(0.0, level)]
            elif steps[-1][1] != level:
                steps.append((time, level))

    def address(self, time, row, write, read, data):
        levels = {f"A{bit}": (row >> bit) & 1 for bit in range(4)}
        levels |= {f"D{bit}": (data >> bit) & 1 for bit in range(16)}
        self.set(time, RE=int(read), WE=int(write), **levels)

    def reset(self, release_ns):
        """RST_N low from the start and released at release_ns, then the two rises of the controller's reset
        synchroniser: the controller leaves reset at the second, and RDY rises at the fall after it."""
        self.set(0.0, RST_N=0)
        self.set(release_ns, RST_N=1)
        for _ in range(RESET_SYNC_EDGES):
            self.edge()

    def edge(self, sleep=None, deep=None):
        """One more rising edge with the enables low; SLEEP and DEEP move just after the last fall."""
        time = self.now + self.period / 2 + SKEW_NS
        self.address(time, 0, False, False, 0)
        if sleep is not None:
            self.set(time, SLEEP=int(sleep))
        if deep is not None:
            self.set(time, DEEP=int(deep))
        return self._rise()

    def access(self, row, write=False, read=False, data=0, sleep=None, deep=None):
        """An access at the next edge. A decoy (another row, the inverse data, both enables) is applied just after
        the previous rise, while the latches must be closed, and the real inputs just after the previous fall."""
        if self.rises:
            self.address(self.now + SKEW_NS, row ^ 0b1010, True, True, ~data & 0xFFFF)
        time = self.now + self.period / 2 + SKEW_NS
        self.address(time, row, write, read, data)
        if sleep is not None:
            self.set(time, SLEEP=int(sleep))
        if deep is not None:
            self.set(time, DEEP=int(deep))
        return self._rise()

    def access_late(self, row, setup_ns, write=False, read=False, data=0):
        """An access at the next edge whose inputs hold the previous access's until exactly setup_ns before the
        rise: the midpoint of each input's edge at the source lies setup_ns ahead of the clock's."""
        self.address(self.now + self.period - setup_ns - EDGE_NS / 2, row, write, read, data)
        return self._rise()

    def stop_clock(self, duration_ns):
        """CLK stays low for this long after the last fall; the next edge comes one period later."""
        self.now += duration_ns

    def _rise(self):
        self.now += self.period
        self.rises.append(self.now)
        return self.now

    def pwl(self, steps):
        points = []
        for time, level in steps:
            if points:
                points.append((time, points[-1][1]))
            points.append((time + EDGE_NS, level))
        points[0] = (0.0, steps[0][1])
        return " ".join(f"{time:.3f}n {'{vdd}' if level else '0'}" for time, level in points)

    def clock_pwl(self):
        points = ["0n 0"]
        for rise in self.rises:
            fall = rise + self.period / 2
            points += [f"{rise - EDGE_NS / 2:.3f}n 0", f"{rise + EDGE_NS / 2:.3f}n {{vdd}}",
                       f"{fall - EDGE_NS / 2:.3f}n {{vdd}}", f"{fall + EDGE_NS / 2:.3f}n 0"]
        return " ".join(points)

    def sources(self, suffix=""):
        """The PWL sources and their buffers; a suffix keeps two stimuli apart in one deck."""
        lines = ["* pins from PWL sources through kit buffers, on the bench's own supply",
                 f"VCLK{suffix} clk_src{suffix} 0 PWL({self.clock_pwl()})",
                 f"XBCLK{suffix} clk{suffix} clk_src{suffix} vbench 0 sg13g2_buf_4"]
        for pin in PINS:
            net = pin.lower()
            lines.append(f"V{pin}{suffix} {net}_src{suffix} 0 PWL({self.pwl(self.steps[pin])})")
            lines.append(f"XB{pin}{suffix} {net}{suffix} {net}_src{suffix} vbench 0 sg13g2_buf_1")
        return lines


def supplies():
    return ["VDD vdd 0 {vdd}", "VBENCH vbench 0 {vdd}"]


PIN_NETS = (["clk", "a0", "a1", "a2", "a3", "re", "we"] + [f"d{bit}" for bit in range(16)]
            + ["sleep", "deep", "rst_n"] + [f"q{bit}" for bit in range(16)] + ["rdy"])


def macro_lines(name="XDUT", suffix="", subcircuit="vhr_sram16x16", supply="vdd 0", shared_inputs=False):
    """The macro and the loads on its outputs: an inverter and 10 fF on each."""
    outputs = [f"q{bit}" for bit in range(16)] + ["rdy"]
    nets = [f"{net}{suffix}" if net in outputs or not shared_inputs else net for net in PIN_NETS]
    lines = [f"{name} " + " ".join(nets) + f" {supply} {subcircuit}",
             "", "* each output loaded by its next stage"]
    for net in outputs:
        lines += [f"XL{net}{suffix} {net}_load{suffix} {net}{suffix} vbench 0 sg13g2_inv_1", f"C{net}{suffix} {net}{suffix} 0 10f"]
    return lines


def save_lines(nodes):
    return [".save " + " ".join(f"v({node})" for node in nodes[start:start + 8]) for start in range(0, len(nodes), 8)]


def transient(table, nodes, step, stop_ns, tmax):
    """The control block of a whole-macro transient from the cells' initial states, its table of nodes written out."""
    return [
        "* no operating point: with every latch of the macro in it, it fell back on gmin stepping for over ten minutes,",
        "* so the run starts from the cells' initial states under reset, every other node at 0 V",
        ".control",
        f"tran {step} {stop_ns:.1f}n 0 {tmax} uic",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {table} " + " ".join(f"v({node})" for node in nodes),
        ".endc",
        ".end",
    ]


# the whole macro's transient: Newton held to reltol 1e-4, for at the default 1e-3 the function bench stopped at ss_cold
# on a timestep too small at the controller's outputs; trtol 35 puts the step's truncation bound, reltol times trtol,
# at 3.5e-3: with the periphery on its header the bound of ngspice's defaults (7e-3) stopped the sleep entry at ss_cold
# on a timestep too small at a pin buffer. func, setup and leak pass at every corner at 3.5e-3, func in about a fifth
# fewer core-minutes than at 2e-3
MACRO_OPTIONS = [
    "* Newton to reltol 1e-4; the step's truncation bound, reltol times trtol, at 3.5e-3",
    ".option method=gear reltol=1e-4 trtol=35 klu",
]

# the wake bench's decks keep a bound of 2e-3: at 3.5e-3 its release of both macros stopped at ss_cold at 87.5 ns on a
# timestep too small at a read column's inner node (failure note: timestep too small with the periphery on its header)
WAKE_OPTIONS = [
    "* Newton to reltol 1e-4; the step's truncation bound, reltol times trtol, at 2e-3",
    ".option method=gear reltol=1e-4 trtol=20 klu",
]


ACCESS_NODES = (["clk", "rdy"] + [f"q{bit}" for bit in range(16)]
                + [f"xdut.xcore.wwl{row}" for row in range(16)] + [f"xdut.xcore.rwl{row}" for row in range(16)])


def access_deck(title, generator, stim, start_note, word_of_row, nodes, table, step, stop_ns, tmax):
    """A whole-macro deck of one stimulus: the macro and its loads, the pins, the cells' start, one transient."""
    lines = [
        *heading(title, generator),
        *supplies(),
        *macro_lines(),
        "",
        *stim.sources(),
        "",
        start_note,
        *cell_states("xdut.xcore", word_of_row),
        *periphery_powered("xdut.xcore"),
        "",
        *MACRO_OPTIONS,
        *save_lines(nodes),
        *transient(table, nodes, step, stop_ns, tmax),
    ]
    return "\n".join(lines) + "\n"


def periphery_powered(instance):
    """The switched periphery supply starts at VDD, as the pins' supply does, with the header on, and the always-on
    block and the controller's outputs start where reset puts them: DS clear, ISO low, LIGHT_N high."""
    nodes = {"vddp": "{vdd}", "light_n_i": "{vdd}", "light_n": "{vdd}", "xaon.dsb": "{vdd}", "xaon.isob": "{vdd}",
             "xaon.rdn": "{vdd}", "xaon.slpn": "{vdd}", "xaon.parkn": "{vdd}"}
    return [".ic " + " ".join(f"v({instance}.{node})={level}" for node, level in nodes.items())]


def cell_states(instance, word_of_row, extracted=TILE_DRAWN):
    """.ic lines that start every cell of the array at the bits given for each row. signoff renames a tile's inner
    nets only one level below the deck's own instance, so the cells' nets deep in the macro are named here as the
    flat extraction of the drawn tile names them (xc0_0_q)."""
    separator = "_" if extracted else "."
    states = []
    for tile_row in range(4):
        for tile_column in range(4):
            for row in range(4):
                for column in range(4):
                    bit = word_of_row(4 * tile_row + row) >> (4 * tile_column + column) & 1
                    cell = f"v({instance}.xarray.xt{tile_row}_{tile_column}.xc{row}_{column}{separator}"
                    states += [f"{cell}q)={'{vdd}' if bit else 0}", f"{cell}qb)={0 if bit else '{vdd}'}"]
    return [".ic " + " ".join(states[start:start + 6]) for start in range(0, len(states), 6)]
