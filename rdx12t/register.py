import argparse
import json
import os
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import corners as corner_table
from .characterise import CharError, session_rules, shown, subcircuit_ports
from .corners import LOADS_PF, SLEWS_NS
from .measure import DELAY_LEVEL, SETTLE, SLEW_HIGH, SLEW_LOW, MeasureError, RunError, crossing, integral, value_at
from .ngshared import LibraryExit, Session

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"
OUT = ROOT / "build" / "char"

# deck settings of every register session
MAX_STEP = 20e-12
OPTIONS = "method=gear reltol=1e-4 chgtol=1e-17 abstol=1e-12 vntol=1e-6"
EDGE_START = 50e-12
# Q settles within this time after a clock ramp ends, longer with the load
SETTLE_BASE = 1.0e-9
SETTLE_PER_FARAD = 25e-9 / 1e-12
# data ends its ramp this long before the clock ramp starts, or starts its own after it ends
AMPLE = 1.0e-9
# the data pin's charge is read over its ramp and this long after
DATA_SETTLE = 0.2e-9
# least time between two clock edges of a single-edge register
PULSE = 0.5e-9

# constraint tables: index_1 is the data slew, index_2 the clock slew, on the kit's constraint index
CONSTRAINT_SLEWS_NS = (0.0186, 0.51636, 2.5074)
CONSTRAINT_LOAD_PF = LOADS_PF[0]
# data slew of the clock-to-Q tables, and the slew of the clock edges that only set the state
DATA_SLEW_NS = SLEWS_NS[0]
SETTING_SLEW_NS = SLEWS_NS[0]
# a capture passes while clock-to-Q stays within this factor of its value at ample margin
GROWTH = 1.10
RESOLUTION = 1e-12
HALF_WIDTH = 25e-12
WIDENINGS = 8
# first guesses of a table's first search
FIRST_GUESS = {"setup": 100e-12, "hold": 0.0}

# leakage states settle this long before their supply current is read
LEAK_SETTLE = 1e-9
PIN_SLEW_NS = SLEWS_NS[1]


class RegisterError(Exception):
    pass


class SearchError(RegisterError):
    pass


@dataclass(frozen=True)
class Register:
    cell: str
    clock: str
    data: str
    output: str
    edges: tuple
    held: tuple = ()
    clear: str = ""
    library: str = "rdx12t"

    @property
    def netlist(self):
        return EXTRACTED / f"{self.cell}.spice"


REGISTERS = {
    "sg13g2_dfrbpq_1": Register("sg13g2_dfrbpq_1", "CLK", "D", "Q", ("rise",), (("RESET_B", 1),),
                                clear="!RESET_B", library="kitref"),
    "rdx12t_detff6_1": Register("rdx12t_detff6_1", "CLK", "D", "Q", ("rise", "fall")),
}


def register(cell):
    if cell not in REGISTERS:
        raise RegisterError(f"unknown register {cell}; known registers: {', '.join(REGISTERS)}")
    return REGISTERS[cell]


# sessions

@dataclass(frozen=True)
class Job:
    corner: str
    cell: str
    name: str
    kind: str
    edge: str = ""
    sense: str = ""

    @property
    def folder(self):
        return OUT / self.corner / self.cell / self.name


def sessions(corner, cell):
    """One session a table: clock-to-Q by clock edge and Q edge, setup and hold by clock edge and data edge."""
    reg = register(cell)
    found = [Job(corner, cell, "leakage", "leakage")]
    for edge in reg.edges:
        for sense in ("rise", "fall"):
            found.append(Job(corner, cell, f"{reg.clock}-{reg.output}-{edge}-{sense}", "clock_to_q", edge, sense))
        for kind in ("setup", "hold"):
            for sense in ("rise", "fall"):
                found.append(Job(corner, cell, f"{kind}-{edge}-{reg.data}{sense}", kind, edge, sense))
    return found


def session(corner, cell, name):
    for job in sessions(corner, cell):
        if job.name == name:
            return job
    raise RegisterError(f"{cell} has no session {name}")


# stimulus

def old_level(kind, sense):
    """The data's level before the session's tested edge; a hold session's data edge is its move back."""
    if kind == "hold":
        return 1 if sense == "rise" else 0
    return 0 if sense == "rise" else 1


def ramp(slew):
    return round(slew / (SLEW_HIGH - SLEW_LOW), 15)


def settle(load):
    return SETTLE_BASE + SETTLE_PER_FARAD * load


@dataclass
class Stimulus:
    """One transient: the clock's and the data's levels, and the times the measurement needs."""
    clock: list
    data: list
    load: float
    stop: float
    tested: float
    tested_end: float
    rising: bool
    old: int
    new: int
    data_edges: list = field(default_factory=list)
    clock_edges: list = field(default_factory=list)


def clock_sequence(reg, edge):
    """Level before the first edge, and the edges up to the tested one; the first loads Q."""
    rising = edge == "rise"
    other = "fall" if rising else "rise"
    if other in reg.edges:
        return (1 if rising else 0), [other, edge]
    return (0 if rising else 1), [edge, other, edge]


def schedule(reg, edge, clock_slew, data_slew, load, old, mode, offset=None, stretch=1):
    """Edge times of one transient; mode is table, setup or hold.

    setup: data moves from old to new with its 50 % point offset before the clock's.
    hold: data moves to new with ample margin, and back to old offset after the clock's 50 % point.
    table: data moves to new with ample margin, and stays.
    """
    if mode not in ("table", "setup", "hold"):
        raise RegisterError(f"unknown mode {mode}")
    if old not in (0, 1):
        raise RegisterError(f"old level {old} is not 0 or 1")
    if edge not in reg.edges:
        raise RegisterError(f"{reg.cell} is not clocked on the {edge} edge")
    clock_ramp, data_ramp = ramp(clock_slew), ramp(data_slew)
    wait = settle(load) * stretch
    ample_setup = AMPLE + data_ramp / 2 + clock_ramp / 2
    new = 1 - old

    # the edges before the tested one only set the state, so they take the fastest slew;
    # a single-edge register's idle edge follows the loading one after a pulse
    level, edges = clock_sequence(reg, edge)
    setting = ramp(SETTING_SLEW_NS * 1e-9)
    ramps = [setting] * (len(edges) - 1) + [clock_ramp]
    starts = [EDGE_START]
    loaded = EDGE_START + setting
    if len(edges) == 3:
        starts.append(loaded + PULSE)
    earliest_data = loaded + AMPLE
    if mode == "table":
        earliest_data = max(earliest_data, starts[-1] + setting)
    earliest_test = max(loaded + wait, starts[-1] + setting + PULSE)

    # the tested edge moves later until the data fits after the loading edge
    if mode == "setup":
        lead = offset
    elif mode == "hold":
        # new data also sits ample time before it moves back, however slow its ramp
        lead = max(ample_setup, data_ramp + AMPLE - offset)
    else:
        lead = ample_setup
    tested = max(earliest_test, earliest_data + data_ramp / 2 + lead - clock_ramp / 2)
    data_start = tested + clock_ramp / 2 - lead - data_ramp / 2
    starts.append(tested)
    tested_mid = tested + clock_ramp / 2

    clock = [(0.0, level)]
    for start, length in zip(starts, ramps):
        clock += [(start, level), (start + length, 1 - level)]
        level = 1 - level
    data = [(0.0, old), (data_start, old), (data_start + data_ramp, new)]
    data_edges = [data_start]
    last = max(tested + clock_ramp, data_start + data_ramp)
    if mode == "hold":
        back = tested_mid + offset - data_ramp / 2
        data += [(back, new), (back + data_ramp, old)]
        data_edges.append(back)
        last = max(last, back + data_ramp)
    stop = last + wait
    clock.append((stop, clock[-1][1]))
    data.append((stop, data[-1][1]))
    return Stimulus(clock, data, load, stop, tested, tested + clock_ramp, edge == "rise", old, new,
                    data_edges, starts)


def history(reg, edge, old):
    """Two clock edges with the data at old, from the first clock level of the tested sequence back to it.

    The operating point alone can leave a closed latch at the new level, so that the loading edge moves it
    and its keeper meets the tested edge as if the data had just changed. Later operating points start from
    the last node voltages of this one, so every latch holds old and the keepers' floating inner nodes take
    their DC levels, as after a long hold.
    """
    level, _ = clock_sequence(reg, edge)
    setting = ramp(SETTING_SLEW_NS * 1e-9)
    load = CONSTRAINT_LOAD_PF * 1e-12
    wait = settle(load)
    first = EDGE_START
    second = first + setting + wait
    stop = second + setting + wait
    clock = [(0.0, level), (first, level), (first + setting, 1 - level), (second, 1 - level),
             (second + setting, level), (stop, level)]
    return Stimulus(clock, [(0.0, old), (stop, old)], load, stop, second, second + setting, level == 0, old, old,
                    [], [first, second])


def pwl(levels, vdd):
    return "[ " + " ".join(f"{t:.12g} {v * vdd:.6g}" for t, v in levels) + " ]"


# measurement

@dataclass
class Capture:
    captured: bool
    delay: float = None
    transition: float = None
    settled: bool = False
    held: bool = False


def measure_capture(wave, stim, vdd, clock_name="v(clk)", output_name="v(q)"):
    """Q's answer to the tested clock edge; a Q that moved before it is an error, never a delay."""
    time, clock, q = wave.time, wave[clock_name], wave[output_name]
    before = value_at(time, q, stim.tested)
    if abs(before - stim.old * vdd) > SETTLE * vdd:
        raise MeasureError(f"Q is at {before:.4g} V when the tested clock edge starts, "
                           f"not settled at {stim.old * vdd:g} V")
    clock_mid = crossing(time, clock, DELAY_LEVEL * vdd, stim.rising, stim.tested)
    rising = stim.new == 1

    # only a crossing after the clock's own 50 % point answers it, so a delay is never negative
    try:
        q_mid = crossing(time, q, DELAY_LEVEL * vdd, rising, clock_mid)
    except MeasureError:
        return Capture(False)
    end = value_at(time, q, stim.stop)
    settled = abs(end - stim.new * vdd) <= SETTLE * vdd
    try:
        crossing(time, q, DELAY_LEVEL * vdd, not rising, q_mid)
        held = False
    except MeasureError:
        held = True
    transition = None
    first, last = (SLEW_LOW, SLEW_HIGH) if rising else (SLEW_HIGH, SLEW_LOW)
    try:
        first_time = crossing(time, q, first * vdd, rising, stim.tested)
        transition = crossing(time, q, last * vdd, rising, first_time) - first_time
    except MeasureError:
        pass
    return Capture(True, q_mid - clock_mid, transition, settled, held)


def table_point(capture):
    """A clock-to-Q table point must capture, finish its edge and settle in the window."""
    if not capture.captured:
        raise MeasureError("Q did not take the new data at the tested edge")
    if capture.transition is None:
        raise MeasureError("Q did not cross its last slew threshold in the window")
    if not capture.settled or not capture.held:
        raise MeasureError("Q did not settle at its new level by the window's end")
    return capture


def passes(capture, reference):
    return capture.captured and capture.settled and capture.held and capture.delay <= GROWTH * reference


def search(passes_at, guess, half_width=HALF_WIDTH, resolution=RESOLUTION, widenings=WIDENINGS):
    """Least offset that passes, to within resolution, and the number of trials.

    The bracket's two ends must disagree before it narrows; it doubles until they do.
    """
    trials = 0

    def trial(offset):
        nonlocal trials
        trials += 1
        return bool(passes_at(offset))

    low, high = guess - half_width, guess + half_width
    low_pass, high_pass = trial(low), trial(high)
    count = 0
    while low_pass == high_pass:
        if count == widenings:
            what = "passes" if low_pass else "fails"
            raise SearchError(f"every trial {what} from {low * 1e12:.1f} to {high * 1e12:.1f} ps "
                              f"after {widenings} widenings")
        width = 2 * (high - low)
        if low_pass:
            high, high_pass = low, True
            low = high - width
            low_pass = trial(low)
        else:
            low, low_pass = high, False
            high = low + width
            high_pass = trial(high)
        count += 1
    if low_pass and not high_pass:
        raise SearchError(f"passes at {low * 1e12:.1f} ps and fails at {high * 1e12:.1f} ps: "
                          f"the capture does not improve with margin")
    while high - low > resolution:
        middle = (low + high) / 2
        if trial(middle):
            high = middle
        else:
            low = middle
    return high, trials


def first_guess(kind, found, i, j, slews):
    """Where the search at data slew i and clock slew j starts, from the bounds found so far.

    The first column follows the data slew in a line through its last two bounds. The first row
    takes its left neighbour, and the other points their left neighbour moved by the shift that
    the first row saw between the two columns.
    """
    def line(x0, y0, x1, y1, x):
        return y1 + (y1 - y0) * (x - x1) / (x1 - x0)

    if j == 0:
        if i == 0:
            return FIRST_GUESS[kind]
        if i == 1:
            return found[0][0]
        return line(slews[i - 2], found[i - 2][0], slews[i - 1], found[i - 1][0], slews[i])
    if i == 0:
        return found[0][j - 1]
    return found[i][j - 1] + found[0][j] - found[0][j - 1]


# decks

def deck(reg, corner, ports, levels=None, nodes=None):
    """The session's circuit; with levels, every input is a DC source and nodes give .nodeset values."""
    expected = {reg.clock, reg.data, reg.output, "VDD", "VSS"} | {pin for pin, _ in reg.held}
    if set(ports) != expected:
        raise RegisterError(f"{reg.cell}: subcircuit ports {' '.join(ports)} are not {' '.join(sorted(expected))}")
    vdd = corner.vdd
    lines = [f"* {reg.cell} register session at {corner.name}, written by rdx12t.register"]
    lines += corner.model_lines()
    lines += [
        f".temp {corner.temp:g}",
        f".option {OPTIONS}",
        f".include {reg.netlist}",
        f"xdut {' '.join(port.lower() for port in ports)} {reg.cell}",
        f"vvdd vdd 0 {vdd:g}",
        "vvss vss 0 0",
    ]
    sources = [("vclk", reg.clock), ("vdata", reg.data)] + [(f"vheld_{pin.lower()}", pin) for pin, _ in reg.held]
    held = dict(reg.held)
    for name, pin in sources:
        if levels is not None:
            lines.append(f"{name} {pin.lower()} 0 {levels[pin] * vdd:g}")
        else:
            level = held.get(pin, 0) * vdd
            lines.append(f"{name} {pin.lower()} 0 pwl(0 {level:g} 1 {level:g})")
    lines.append(f"cload {reg.output.lower()} 0 1f")
    driven = {"vdd", "vss"} | {pin.lower() for _, pin in sources}
    for node, value in sorted((nodes or {}).items()):
        if node.lower() not in driven:
            lines.append(f".nodeset v({node})={value:.6g}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def wave_names(reg):
    names = [f"v({reg.clock.lower()})", f"v({reg.data.lower()})", f"v({reg.output.lower()})",
             "i(vvdd)", "i(vclk)", "i(vdata)"]
    return names + [f"i(vheld_{pin.lower()})" for pin, _ in reg.held]


class Bench:
    """Transients of one register in one simulator session; the simulator may be a stand-in."""

    def __init__(self, reg, vdd, simulator):
        self.reg = reg
        self.vdd = vdd
        self.simulator = simulator
        self.clock_name = f"v({reg.clock.lower()})"
        self.output_name = f"v({reg.output.lower()})"
        self.held = None

    def run(self, stim, held=None, final=False):
        """One transient; held pins keep their level unless held gives them levels over time."""
        held = held or {}
        alters = [f"alter @vclk[pwl] = {pwl(stim.clock, self.vdd)}",
                  f"alter @vdata[pwl] = {pwl(stim.data, self.vdd)}",
                  f"alter cload = {stim.load:.6g}"]
        for pin, level in self.reg.held:
            levels = held.get(pin, [(0.0, level), (stim.stop, level)])
            alters.append(f"alter @vheld_{pin.lower()}[pwl] = {pwl(levels, self.vdd)}")
        return self.simulator.run(alters, stim.stop, final)

    def capture(self, stim):
        wave = self.run(stim)

        # at the first clock level Q shows the capturing latch, so a held operating point that lost its
        # state shows at time 0
        if self.held is not None:
            start = wave[self.output_name][0]
            if abs(start - self.held * self.vdd) > SETTLE * self.vdd:
                raise MeasureError(f"Q starts at {start:.4g} V, not at the held level {self.held}: the operating "
                                   "point lost the history's state")
        return wave, measure_capture(wave, stim, self.vdd, self.clock_name, self.output_name)

    def hold(self, edge, old):
        """Run the history of a register that has held old, and start every later transient from its end."""
        stim = history(self.reg, edge, old)
        wave = self.run(stim, final=True)
        q = value_at(wave.time, wave[self.output_name], stim.stop)
        if abs(q - old * self.vdd) > SETTLE * self.vdd:
            raise MeasureError(f"Q is at {q:.4g} V after the history with data at {old}, not at {old * self.vdd:g} V")
        if not wave.final:
            raise MeasureError("the history gave no node voltages to start from")
        self.simulator.start_from(wave.final)
        self.held = old


def settled_point(bench, make):
    """A table point, run once more with twice the settle time when Q did not settle in its window."""
    failure = None
    for stretch in (1, 2):
        stim = make(stretch)
        try:
            wave, capture = bench.capture(stim)
            table_point(capture)
            return stim, wave, capture, stretch - 1
        except MeasureError as error:
            failure = error
    raise failure


def clock_to_q(bench, job):
    """Delay, transition, energy and pin charges of one clock edge and Q edge over the 25 points."""
    reg, vdd = bench.reg, bench.vdd
    old = old_level(job.kind, job.sense)
    bench.hold(job.edge, old)
    tables = {key: [[None] * len(LOADS_PF) for _ in SLEWS_NS]
              for key in ("delay", "transition", "energy", "window")}
    charges = {"clock_rise": [], "clock_fall": [], "data": []}
    longer = 0
    for i, slew in enumerate(SLEWS_NS):
        for j, load in enumerate(LOADS_PF):
            def make(stretch):
                return schedule(reg, job.edge, slew * 1e-9, DATA_SLEW_NS * 1e-9, load * 1e-12, old, "table",
                                stretch=stretch)
            try:
                stim, wave, capture, rerun = settled_point(bench, make)
            except MeasureError as error:
                raise MeasureError(f"{job.name} slew {slew:g} ns load {load:g} pF: {error}") from None
            longer += rerun

            # supply energy from the tested edge on, less the load's share where the supply charged it
            supply = -integral(wave.time, wave["i(vvdd)"], stim.tested, stim.stop)
            swing = vdd if stim.new == 1 else 0.0
            tables["delay"][i][j] = capture.delay * 1e9
            tables["transition"][i][j] = capture.transition * 1e9
            tables["energy"][i][j] = vdd * (supply - stim.load * swing) * 1e12
            tables["window"][i][j] = (stim.stop - stim.tested) * 1e9
            for start, end, key in clock_spans(stim):
                charge = -integral(wave.time, wave["i(vclk)"], start, end)
                charges[key].append(abs(charge) / vdd * 1e12)
            data_start = stim.data_edges[0]
            data_end = data_start + ramp(DATA_SLEW_NS * 1e-9) + DATA_SETTLE
            charges["data"].append(abs(integral(wave.time, wave["i(vdata)"], data_start, data_end)) / vdd * 1e12)
    return {
        "kind": "clock_to_q", "edge": job.edge, "q_edge": job.sense,
        "slews_ns": list(SLEWS_NS), "loads_pf": list(LOADS_PF), "data_slew_ns": DATA_SLEW_NS,
        "delay_ns": tables["delay"], "transition_ns": tables["transition"], "energy_pj": tables["energy"],
        "window_ns": tables["window"], "longer_windows": longer,
        "clock_capacitance_pf": {"rise": charges["clock_rise"], "fall": charges["clock_fall"]},
        "data_capacitance_pf": {job.sense: charges["data"]},
    }


def clock_spans(stim):
    """Each clock edge after the loading one, from its start to the next event."""
    starts = stim.clock_edges
    level = stim.clock[0][1]
    spans = []
    for index, start in enumerate(starts):
        end = starts[index + 1] if index + 1 < len(starts) else stim.stop
        if stim.data_edges and start < stim.data_edges[0] < end:
            end = stim.data_edges[0]
        key = "clock_rise" if level == 0 else "clock_fall"
        if index > 0:
            spans.append((start, end, key))
        level = 1 - level
    return spans


def constraint(bench, job):
    """Setup or hold on the 3 x 3 grid, each bound searched to 1 ps against clock-to-Q at ample margin."""
    reg = bench.reg
    load = CONSTRAINT_LOAD_PF * 1e-12
    old = old_level(job.kind, job.sense)
    bench.hold(job.edge, old)
    size = len(CONSTRAINT_SLEWS_NS)
    bounds = [[None] * size for _ in range(size)]
    references = [[None] * size for _ in range(size)]
    trials = [[None] * size for _ in range(size)]
    found = [[None] * size for _ in range(size)]
    slews = [slew * 1e-9 for slew in CONSTRAINT_SLEWS_NS]
    longer = 0
    for j, clock_slew in enumerate(CONSTRAINT_SLEWS_NS):
        for i, data_slew in enumerate(CONSTRAINT_SLEWS_NS):
            def make(stretch):
                return schedule(reg, job.edge, clock_slew * 1e-9, data_slew * 1e-9, load, old, "table",
                                stretch=stretch)
            try:
                _, _, reference, rerun = settled_point(bench, make)
                longer += rerun
            except MeasureError as error:
                raise MeasureError(f"{job.name} at ample margin, data slew {data_slew:g} ns, "
                                   f"clock slew {clock_slew:g} ns: {error}") from None

            # the trials get the window that the reference needed, so a slow Q is not read as a failure
            def passes_at(offset, stretch=rerun + 1):
                stim = schedule(reg, job.edge, clock_slew * 1e-9, data_slew * 1e-9, load, old, job.kind, offset,
                                stretch=stretch)
                _, capture = bench.capture(stim)
                return passes(capture, reference.delay)

            try:
                bound, count = search(passes_at, first_guess(job.kind, found, i, j, slews))
            except SearchError as error:
                raise SearchError(f"{job.name} data slew {data_slew:g} ns, clock slew {clock_slew:g} ns: "
                                  f"{error}") from None
            found[i][j] = bound
            bounds[i][j] = bound * 1e9
            references[i][j] = reference.delay * 1e9
            trials[i][j] = count + 1
    return {
        "kind": job.kind, "edge": job.edge, "data_edge": job.sense,
        "data_slews_ns": list(CONSTRAINT_SLEWS_NS), "clock_slews_ns": list(CONSTRAINT_SLEWS_NS),
        "load_pf": CONSTRAINT_LOAD_PF, "growth": GROWTH, "resolution_ps": RESOLUTION * 1e12,
        "bound_ns": bounds, "reference_delay_ns": references, "search_transients": trials,
        "longer_windows": longer,
    }


def leakage_stimulus(reg, clock_level, data_level, q_level):
    """Load Q with its level, move the clock to its state while data still equals Q, then the data."""
    slew = PIN_SLEW_NS * 1e-9
    load = LOADS_PF[0] * 1e-12
    stim = schedule(reg, reg.edges[0], slew, slew, load, 1 - q_level, "table")
    edge_ramp = ramp(slew)
    wait = settle(load)
    clock_at = stim.stop
    data_at = clock_at + edge_ramp + wait
    stop = data_at + edge_ramp + LEAK_SETTLE
    stim.clock = stim.clock[:-1] + [(clock_at, stim.clock[-1][1]), (clock_at + edge_ramp, clock_level),
                                    (stop, clock_level)]
    stim.data = stim.data[:-1] + [(data_at, stim.data[-1][1]), (data_at + edge_ramp, data_level),
                                  (stop, data_level)]
    stim.stop = stop
    return stim


def leakage(bench, job):
    """Power at each state of clock, data and Q, with the held pins at their levels.

    A transient sets each state, and an operating point that starts from its last node voltages
    gives the power: nodes behind off switches take hundreds of nanoseconds to settle in a transient.
    """
    reg, vdd = bench.reg, bench.vdd
    found = []
    for clock_level in (0, 1):
        for data_level in (0, 1):
            for q_level in (0, 1):
                stim = leakage_stimulus(reg, clock_level, data_level, q_level)
                wave = bench.run(stim, final=True)
                q = value_at(wave.time, wave[bench.output_name], stim.stop)
                if abs(q - q_level * vdd) > SETTLE * vdd:
                    raise MeasureError(f"{reg.cell}: Q did not hold {q_level} with the clock at {clock_level} "
                                       f"and data at {data_level}")
                levels = {reg.clock: clock_level, reg.data: data_level}
                levels.update({pin: level for pin, level in reg.held})
                found.append((levels, q_level, wave.final))

    # operating points come after every transient, since each loads a circuit of its own
    held = held_charges(bench)
    states = []
    for index, (levels, q_level, nodes) in enumerate(found):
        values = bench.simulator.operating_point(f"state_{index}", levels, nodes)
        q = values[bench.output_name]
        if abs(q - q_level * vdd) > SETTLE * vdd:
            raise MeasureError(f"{reg.cell}: the operating point of {levels} left Q at {q:.4g} V, not {q_level}")
        power = -vdd * values["i(vvdd)"]
        for pin, level in levels.items():
            power -= level * vdd * values[source_current(reg, pin)]
        states.append({"inputs": levels, "q": q_level, "power_w": power})
    return {"kind": "leakage", "states": states, "held_capacitance_pf": held}


def source_current(reg, pin):
    if pin == reg.clock:
        return "i(vclk)"
    if pin == reg.data:
        return "i(vdata)"
    return f"i(vheld_{pin.lower()})"


def held_charges(bench):
    """Charge of each held pin's edges away from its level and back, with Q loaded at 0 and the clock still."""
    reg, vdd = bench.reg, bench.vdd
    slew = PIN_SLEW_NS * 1e-9
    load = LOADS_PF[0] * 1e-12
    edge_ramp = ramp(slew)
    wait = settle(load)
    found = {}
    for pin, level in reg.held:
        stim = schedule(reg, reg.edges[0], slew, slew, load, 1, "table")
        away = stim.stop
        back = away + edge_ramp + wait
        stop = back + edge_ramp + wait
        stim.clock = stim.clock[:-1] + [(stop, stim.clock[-1][1])]
        stim.data = stim.data[:-1] + [(stop, stim.data[-1][1])]
        stim.stop = stop
        held = [(0.0, level), (away, level), (away + edge_ramp, 1 - level), (back, 1 - level),
                (back + edge_ramp, level), (stop, level)]
        wave = bench.run(stim, {pin: held})
        name = f"i(vheld_{pin.lower()})"
        leaving = abs(integral(wave.time, wave[name], away, back)) / vdd * 1e12
        returning = abs(integral(wave.time, wave[name], back, stop)) / vdd * 1e12
        rising, falling = (returning, leaving) if level == 1 else (leaving, returning)
        found[pin] = {"rise": [rising], "fall": [falling]}
    return found


# one session

class Ngspice:
    def __init__(self, folder, reg, corner, ports):
        self.reg, self.corner, self.ports = reg, corner, ports
        self.session = Session(folder, deck(reg, corner, ports), wave_names(reg), MAX_STEP)

    def run(self, alters, stop, final=False):
        return self.session.run(alters, stop, final)

    def start_from(self, nodes):
        self.session.load("held", deck(self.reg, self.corner, self.ports, nodes=nodes))

    def operating_point(self, name, levels, nodes):
        text = deck(self.reg, self.corner, self.ports, levels, nodes)
        return self.session.operating_point(name, text, wave_names(self.reg))

    @property
    def transients(self):
        return self.session.transients

    @property
    def reruns(self):
        return self.session.reruns

    @property
    def simulated(self):
        return self.session.simulated

    @property
    def time_points(self):
        return self.session.time_points


def run(corner_name, cell, name, simulator=None):
    corner = corner_table.corner(corner_name)
    job = session(corner_name, cell, name)
    reg = register(cell)
    result_path = job.folder / "result.json"
    job.folder.mkdir(parents=True, exist_ok=True)
    if result_path.exists():
        result_path.unlink()
    started = time.monotonic()
    before = os.times()
    if simulator is None:
        ports = subcircuit_ports(reg.netlist, cell)
        simulator = Ngspice(job.folder, reg, corner, ports)
    bench = Bench(reg, corner.vdd, simulator)
    if job.kind == "leakage":
        result = leakage(bench, job)
    elif job.kind == "clock_to_q":
        result = clock_to_q(bench, job)
    else:
        result = constraint(bench, job)
    after = os.times()
    result.update({
        "cell": cell, "corner": corner_name, "session": name, "netlist": shown(reg.netlist),
        "max_step_s": MAX_STEP, "options": OPTIONS,
        "transients": simulator.transients, "reruns": simulator.reruns,
        "simulated_ns": simulator.simulated * 1e9, "time_points": simulator.time_points,
        "cpu_s": (after.user - before.user) + (after.system - before.system),
        "wall_s": time.monotonic() - started,
    })
    partial = result_path.with_suffix(".part")
    partial.write_text(json.dumps(result, indent=1) + "\n")
    partial.replace(result_path)
    return result_path


def makefile(cells, corners, variable):
    lines = ["# written by rdx12t.register; every register session of every corner", ""]
    for cell in cells:
        register(cell)
    for corner in corners:
        rules, results = session_rules(corner, cells, sessions, "register", "REGISTER_STAGE")
        lines += rules + [f"{variable}_{corner} := {' '.join(results)}", ""]
    return "\n".join(lines)


def budget(cells, corners, folder=OUT):
    """CPU time and transients of every register session, by cell and corner; a missing session is an error."""
    lines = []
    for cell in cells:
        for corner in corners:
            cpu = wall = 0.0
            transients = reruns = points = 0
            simulated = 0.0
            trials = []
            for job in sessions(corner, cell):
                path = Path(folder) / corner / cell / job.name / "result.json"
                try:
                    result = json.loads(path.read_text())
                    cpu += float(result["cpu_s"])
                    wall += float(result["wall_s"])
                    transients += int(result["transients"])
                    reruns += int(result["reruns"])
                    simulated += float(result["simulated_ns"])
                    points += int(result["time_points"])
                    if job.kind in ("setup", "hold"):
                        trials += [int(count) for line in result["search_transients"] for count in line]
                except (OSError, ValueError, KeyError, TypeError) as error:
                    raise RegisterError(f"{path}: {error}") from None
            if not trials:
                raise RegisterError(f"{cell} at {corner}: no search")
            lines.append(f"{cell} {corner}: {len(sessions(corner, cell))} sessions, {transients} transients "
                         f"({reruns} reruns), {simulated:.0f} ns simulated in {points} time points, "
                         f"cpu {cpu:.1f} s, wall {wall:.1f} s summed over the sessions; "
                         f"{len(trials)} searches of {min(trials)} to {max(trials)} transients, "
                         f"mean {sum(trials) / len(trials):.1f}")
    return "\n".join(lines)


# exit status of a session whose ngspice exited or whose process died, which starts once more
LIBRARY_EXIT = 3
ATTEMPTS = 2


def session_process(corner, cell, name):
    """The session in a process of its own, started once more if ngspice exited or the process died."""
    command = [sys.executable, "-m", "rdx12t.register", "session", corner, cell, name]
    for attempt in range(1, ATTEMPTS + 1):
        code = subprocess.run(command, cwd=ROOT).returncode
        if code == 0 or (code > 0 and code != LIBRARY_EXIT):
            return code
        print(f"rdx12t.register: {corner} {cell} {name} ended with status {code} in run {attempt}", file=sys.stderr)
    return 1


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the register sessions of the characteriser in ngspice")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("run", help="one session, in a process that is started once more after a crash")
    one.add_argument("corner")
    one.add_argument("cell")
    one.add_argument("session")
    inner = commands.add_parser("session", help="one session in this process")
    inner.add_argument("corner")
    inner.add_argument("cell")
    inner.add_argument("session")
    listing = commands.add_parser("makefile", help="make rules for every register session")
    listing.add_argument("--out", required=True)
    listing.add_argument("--variable", default="REGISTER_RESULTS")
    listing.add_argument("cells", nargs="+")
    totals = commands.add_parser("budget", help="CPU time and transients of the register sessions")
    totals.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    if args.command == "run":
        return session_process(args.corner, args.cell, args.session)
    try:
        if args.command == "session":
            path = run(args.corner, args.cell, args.session)
            print(f"{args.corner} {args.cell} {args.session}: {shown(path)}")
        elif args.command == "budget":
            print(budget(args.cells, list(corner_table.read())))
        else:
            for cell in args.cells:
                register(cell)
            text = makefile(args.cells, list(corner_table.read()), args.variable)
            out = Path(args.out)
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_text(text)
    except LibraryExit as error:
        print(f"rdx12t.register: {error}", file=sys.stderr)
        return LIBRARY_EXIT
    except (RegisterError, CharError, MeasureError, RunError, corner_table.CornerError) as error:
        print(f"rdx12t.register: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
