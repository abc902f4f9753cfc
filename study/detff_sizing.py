import argparse
import hashlib
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import asdict, dataclass, field
from pathlib import Path

from rdx12t import characterise
from rdx12t import corners as corner_table
from rdx12t import register
from rdx12t.measure import (DELAY_LEVEL, SETTLE, SLEW_HIGH, SLEW_LOW, MeasureError, RunError, check_log, crossing,
                            integral, read_wave, value_at)

ROOT = Path(__file__).resolve().parent.parent
CELL = "rdx12t_detff6_1"
SCHEMATIC = ROOT / "cells" / f"{CELL}.spice"
INVERTER = ROOT / "cells" / "rdx12t_inv_1.spice"
OUT = ROOT / "build" / "study" / "detff_sizing"
REPORT = ROOT / "study" / "detff_sizing.txt"
PORTS = {"CLK", "D", "Q", "VDD", "VSS"}

TYPICAL = "typ_1p20V_25C"
SLOW = "slow_1p08V_125C"
CORNERS = (TYPICAL, SLOW)
JOBS = 2

# deck settings of every run
OPTIONS = "method=gear reltol=1e-4 chgtol=1e-17"
MAX_STEP = 5e-12

# the point that the specify delays of the Verilog models stand for
SLEW = 0.174e-9
LOAD = 0.039e-12
RESOLUTION = 2e-12

# clock edges of the pin and energy run are this far apart, so every node settles in between
HALF = 1.5e-9
# supply current over the last part of a clock window is taken as leakage
TAIL = 0.2e-9

# write test: the pulse edges take the fastest slew of the index, so a pulse shorter than the
# 0.174 ns slew's ramp still swings rail to rail
PULSE_SLEW = 0.0186e-9
PULSE_SETTLE = 1.5e-9
GUESS = {"setup": 50e-12, "hold": 0.0, "pulse": 110e-12}

# a netlist whose total nMOS or pMOS width differs by more than this share holds other widths
WIDTH_SHARE = 0.005

# width limits in um: two device rows a well half, and the output driver drawn as two fingers
GRID_NM = 5
LEAST = 0.15
MOST = {"nmos": 0.42, "pmos": 0.64}
DRIVER_MOST = {"XMN15": 0.84, "XMP15": 1.28}

# picking rule: the gap bound halves the first guess's worst gap, and the clock bound is the effective clock
# capacitance of the DET6 sketch of the first design review
GAP_BOUND = 40e-12
CLOCK_BOUND = 10.2e-15
WRITE_SHARE = 0.8
DRIVE_SHARE = 0.10
# candidates this close to the fastest count as equally fast, and the least clock capacitance among them wins;
# at about 630 ps it is three times the setup search's resolution
BAND = 0.01

REGISTER = register.Register(CELL, "CLK", "D", "Q", ("rise", "fall"))
EDGES = ("rise", "fall")
EDGE_NAMES = {"rise": "rising", "fall": "falling"}
SENSES = ("rise", "fall")
LATCHES = ("r", "f")
NAMES = ["v(clk)", "v(d)", "v(q)", "i(vvdd)", "i(vclk)", "i(vdata)"]


class StudyError(Exception):
    pass


# the schematic's widths in um when the study began; every candidate starts from them, so the study does not
# depend on the widths that the schematic holds now, and the schematic gives only the devices and their nets
FIRST_GUESS = {
    "XMN1": 0.42, "XMP1": 0.64, "XMN2": 0.42, "XMP2": 0.64, "XMN3": 0.42, "XMP3": 0.64,
    "XMN4": 0.42, "XMP4": 0.64, "XMN5": 0.42, "XMP5": 0.64,
    "XMN6": 0.30, "XMN7": 0.30, "XMP6": 0.30, "XMP7": 0.30,
    "XMN8": 0.42, "XMP8": 0.64, "XMN9": 0.42, "XMP9": 0.64,
    "XMN10": 0.30, "XMN11": 0.30, "XMP10": 0.30, "XMP11": 0.30,
    "XMN12": 0.42, "XMP12": 0.64, "XMN13": 0.42, "XMP13": 0.64,
    "XMN14": 0.42, "XMP14": 0.64, "XMN15": 0.74, "XMP15": 1.12,
}


# candidates

GROUPS = {
    "clock_first": (("XMN1",), ("XMP1",)),
    "clock_second": (("XMN2",), ("XMP2",)),
    "input": (("XMN3",), ("XMP3",)),
    "latch_pass": (("XMN4", "XMN8"), ("XMP4", "XMP8")),
    "latch_inverter": (("XMN5", "XMN9"), ("XMP5", "XMP9")),
    "keeper_clocked": (("XMN6", "XMN10"), ("XMP6", "XMP10")),
    "keeper_data": (("XMN7", "XMN11"), ("XMP7", "XMP11")),
    "mux": (("XMN12", "XMN13"), ("XMP12", "XMP13")),
    "buffer": (("XMN14",), ("XMP14",)),
    "driver": (("XMN15",), ("XMP15",)),
}


def group_widths(*parts, **changes):
    found = {}
    for part in parts:
        found.update(part)
    found.update(changes)
    return found


KEEPERS = group_widths(keeper_clocked=(0.15, 0.15), keeper_data=(0.15, 0.15))
LATCH = group_widths(KEEPERS, latch_pass=(0.20, 0.30))
CLOCKED = group_widths(LATCH, mux=(0.22, 0.32))
BALANCED = group_widths(CLOCKED, buffer=(0.42, 0.45))
DRIVEN = group_widths(BALANCED, driver=(0.74, 1.20))

# name: group widths (nMOS, pMOS) in um that differ from the first guess, in the order of the report
CANDIDATES = {
    "first_guess": {},
    "keeper_015": KEEPERS,
    "keeper_022": group_widths(keeper_clocked=(0.22, 0.22), keeper_data=(0.22, 0.22)),
    "keeper_042": group_widths(keeper_clocked=(0.42, 0.64), keeper_data=(0.42, 0.64)),
    "pass_030": group_widths(KEEPERS, latch_pass=(0.30, 0.45)),
    "pass_020": LATCH,
    "pass_015": group_widths(KEEPERS, latch_pass=(0.15, 0.22)),
    "mux_030": group_widths(LATCH, mux=(0.30, 0.45)),
    "mux_022": CLOCKED,
    "buffer_p045": BALANCED,
    "buffer_p038": group_widths(CLOCKED, buffer=(0.42, 0.38)),
    "buffer_p030": group_widths(CLOCKED, buffer=(0.42, 0.30)),
    "balanced_pass_015": group_widths(BALANCED, latch_pass=(0.15, 0.22)),
    "clock_first_030": group_widths(BALANCED, clock_first=(0.30, 0.45)),
    "clock_second_030": group_widths(BALANCED, clock_second=(0.30, 0.45)),
    "latch_inverter_n030": group_widths(BALANCED, latch_inverter=(0.30, 0.64)),
    "input_030": group_widths(BALANCED, input=(0.30, 0.45)),
    "driver_p120": DRIVEN,
    "driver_084_128": group_widths(BALANCED, driver=(0.84, 1.28)),
    "driven_pass_015": group_widths(DRIVEN, latch_pass=(0.15, 0.22)),
    "driven_clock_first_036": group_widths(DRIVEN, clock_first=(0.36, 0.55)),
    "driven_clock_second_036": group_widths(DRIVEN, clock_second=(0.36, 0.55)),
    "driven_latch_inverter_n030": group_widths(DRIVEN, latch_inverter=(0.30, 0.64)),
    "driven_lean": group_widths(DRIVEN, latch_pass=(0.15, 0.22), clock_second=(0.36, 0.55)),
    "driven_leanest": group_widths(DRIVEN, latch_pass=(0.15, 0.22), clock_first=(0.36, 0.55),
                                   clock_second=(0.36, 0.55)),
}
CHOSEN = "driven_lean"


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    width: float
    nets: tuple


def read_devices(text):
    devices = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        model = next((field for field in fields if field.startswith("sg13_lv_")), None)
        if model is None:
            raise StudyError(f"device {fields[0]} is not sg13_lv_nmos or sg13_lv_pmos")
        kind = model.removeprefix("sg13_lv_")
        nets = tuple(fields[1:fields.index(model)])
        width = re.search(r"\bw=([0-9.]+)u\b", line)
        length = re.search(r"\bl=([0-9.]+)u\b", line)
        if kind not in MOST or width is None or length is None or len(nets) != 4:
            raise StudyError(f"cannot read device line {line.strip()!r}")
        if abs(float(length.group(1)) - 0.13) > 1e-9:
            raise StudyError(f"device {fields[0]} has L = {length.group(1)} um, not 0.13 um")
        if any(device.name == fields[0] for device in devices):
            raise StudyError(f"device {fields[0]} appears twice")
        devices.append(Device(fields[0], kind, float(width.group(1)), nets))
    return devices


def check_width(name, kind, width):
    nanometres = width * 1000
    if abs(nanometres - round(nanometres)) > 1e-6 or round(nanometres) % GRID_NM:
        raise StudyError(f"{name}: {width:g} um is off the {GRID_NM} nm grid")
    most = DRIVER_MOST.get(name, MOST[kind])
    if width < LEAST - 1e-9 or width > most + 1e-9:
        raise StudyError(f"{name}: {width:g} um lies outside {LEAST:g} to {most:g} um")


def widths(changes, devices):
    """Every device's width for the group changes given, on top of the first guess."""
    kinds = {device.name: device.kind for device in devices}
    if set(kinds) != set(FIRST_GUESS):
        raise StudyError(f"the schematic's devices are not those of the first guess: "
                         f"{', '.join(sorted(set(kinds) ^ set(FIRST_GUESS)))}")
    found = dict(FIRST_GUESS)
    for group, pair in changes.items():
        if group not in GROUPS:
            raise StudyError(f"unknown device group {group}")
        for names, width in zip(GROUPS[group], pair):
            for name in names:
                found[name] = width
    for name, width in found.items():
        check_width(name, kinds[name], width)
    return found


def variant(text, sizes, label):
    """The schematic with each device at its width; every other character is kept."""
    lines = [f"* {CELL} sizing candidate {label}, written by study/detff_sizing.py from "
             f"{SCHEMATIC.relative_to(ROOT)}"]
    done = set()
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] in sizes:
            line, count = re.subn(r"\bw=[0-9.]+u\b", f"w={sizes[fields[0]]:.3f}u", line)
            if count != 1:
                raise StudyError(f"{fields[0]}: cannot set the width in {line.strip()!r}")
            done.add(fields[0])
        lines.append(line)
    if done != set(sizes):
        raise StudyError(f"devices not found in the schematic: {', '.join(sorted(set(sizes) - done))}")
    return "\n".join(lines) + "\n"


# stimulus

@dataclass
class Plan:
    """One transient: clock and data levels as shares of the supply, and its stop time."""
    clock: list
    data: list
    stop: float


def ramp(slew):
    return register.ramp(slew)


def plan_of(stim):
    """The transient of a register stimulus; its stop time is rounded as the deck prints it, so the wave
    reaches it."""
    stim.stop = round(stim.stop, 15)
    return Plan(stim.clock, stim.data, stim.stop)


def pins_plan():
    """Clock edges with D held at 0, D rising with the clock low, the same with D held at 1, and D falling.

    Returns the plan and the windows (start, end, what): the clock's last two edges of each data level
    are measured, since the first ones set the state that the operating point left open."""
    step = ramp(SLEW)
    clock, data, windows = [(0.0, 0)], [(0.0, 0)], []
    level, held = 0, 0
    for index in range(10):
        start = register.EDGE_START + index * HALF
        if index in (4, 9):
            data += [(start, held), (start + step, 1 - held)]
            windows.append((start, start + HALF, f"data-{'rise' if held == 0 else 'fall'}"))
            held = 1 - held
            continue
        clock += [(start, level), (start + step, 1 - level)]
        if index in (2, 3, 7, 8):
            windows.append((start, start + HALF, f"clock-{'rise' if level == 0 else 'fall'}-D{held}"))
        level = 1 - level
    stop = round(register.EDGE_START + 10 * HALF, 15)
    clock.append((stop, level))
    data.append((stop, held))
    return Plan(clock, data, stop), windows


@dataclass
class Pulse:
    plan: Plan
    latch: str
    new: int
    opening: float
    closing: float


def pulse_plan(latch, new, width):
    """Latch r holds old data from a rising edge, D moves to new data, and latch r is open for width
    (clock 50 % to 50 %) from the next falling edge; latch f the same with the clock inverted."""
    step = ramp(PULSE_SLEW)
    if width < step:
        raise StudyError(f"a pulse of {width * 1e12:.1f} ps is shorter than the clock ramp of {step * 1e12:.1f} ps")
    level = 1 if latch == "r" else 0
    old = 1 - new
    starts = [register.EDGE_START, register.EDGE_START + HALF, register.EDGE_START + 2 * HALF]
    starts.append(starts[2] + width)
    clock = [(0.0, level)]
    for start in starts:
        clock += [(start, level), (start + step, 1 - level)]
        level = 1 - level
    data_start = starts[1] + HALF / 3
    data = [(0.0, old), (data_start, old), (data_start + step, new)]
    stop = round(starts[3] + step + PULSE_SETTLE, 15)
    clock.append((stop, level))
    data.append((stop, new))
    return Pulse(Plan(clock, data, stop), latch, new, starts[2], starts[3])


# decks and runs

def deck(title, corner, netlist, ports, transients):
    """One ngspice deck; each transient is (wave file, plan)."""
    vdd = corner.vdd
    lines = [f"* {CELL} {title} at {corner.name}, written by study/detff_sizing.py"]
    lines += corner.model_lines()
    lines += [
        f".temp {corner.temp:g}",
        f".option {OPTIONS}",
        f".include {netlist}",
        f"xdut {' '.join(port.lower() for port in ports)} {CELL}",
        f"vvdd vdd 0 {vdd:g}",
        "vvss vss 0 0",
        "vclk clk 0 pwl(0 0 1 0)",
        "vdata d 0 pwl(0 0 1 0)",
        f"cload q 0 {LOAD:.6g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=10",
        f"save {' '.join(NAMES)}",
    ]
    for wave, plan in transients:
        lines += [
            f"alter @vclk[pwl] = {register.pwl(plan.clock, vdd)}",
            f"alter @vdata[pwl] = {register.pwl(plan.data, vdd)}",
            f"tran {MAX_STEP:g} {plan.stop:.12g} 0 {MAX_STEP:g}",
            f"wrdata {wave} {' '.join(NAMES)}",
            "destroy all",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ngspice(folder, name, text):
    """One batch run; a run that exits non-zero or stops is an error. Returns the run's CPU seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(characterise.spiceinit())
    (folder / f"{name}.cir").write_text(text)
    for stale in folder.glob(f"{name}_*.txt"):
        stale.unlink()
    env = dict(os.environ, OMP_NUM_THREADS="1")
    before = os.times()
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=folder, env=env, capture_output=True,
                                text=True)
    except FileNotFoundError:
        raise RunError("ngspice is not installed") from None
    after = os.times()
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise RunError(f"{folder / name}.cir: ngspice exited with {result.returncode}")
    try:
        check_log(log)
    except RunError as error:
        raise RunError(f"{folder / name}.cir: {error}") from None
    return (after.children_user - before.children_user) + (after.children_system - before.children_system)


class Bench:
    """The runs of one netlist at one corner, each in its own deck in one folder."""

    def __init__(self, folder, corner, netlist):
        self.folder = Path(folder)
        self.corner = corner
        self.netlist = Path(netlist)
        self.ports = characterise.subcircuit_ports(self.netlist, CELL)
        if set(self.ports) != PORTS:
            raise StudyError(f"{netlist}: ports {' '.join(self.ports)} are not {' '.join(sorted(PORTS))}")
        self.cpu = 0.0
        self.runs = 0

    def run(self, name, plans):
        """Waves of the plans given, run in one deck."""
        transients = [(f"{name}_{index}.txt", plan) for index, plan in enumerate(plans)]
        text = deck(name, self.corner, self.netlist, self.ports, transients)
        self.cpu += ngspice(self.folder, name, text)
        self.runs += 1
        return [read_wave(self.folder / wave, NAMES, plan.stop) for wave, plan in transients]


# measurement

def clock_to_q(wave, stim, vdd):
    return register.table_point(register.measure_capture(wave, stim, vdd))


def pins(wave, windows, vdd):
    """Clock pin capacitance, supply energy per clock edge less leakage, and D pin capacitance."""
    time = wave.time
    clock, energy, data = [], [], []
    for start, end, what in windows:
        if what.startswith("clock"):
            charge = -integral(time, wave["i(vclk)"], start, end)
            supply = -integral(time, wave["i(vvdd)"], start, end)
            leakage = -integral(time, wave["i(vvdd)"], end - TAIL, end) / TAIL
            clock.append(abs(charge) / vdd)
            energy.append(vdd * (supply - leakage * (end - start)))
        else:
            data.append(abs(integral(time, wave["i(vdata)"], start, end)) / vdd)
    if len(clock) != 4 or len(data) != 2:
        raise MeasureError(f"expected 4 clock windows and 2 data windows, found {len(clock)} and {len(data)}")
    return sum(clock) / len(clock), sum(energy) / len(energy), max(data)


def pulse_outcome(wave, pulse, vdd):
    """written, filtered or lost.

    Between the two edges Q is taken from the other latch, which holds the new data, and after the closing
    edge from the written latch. Q that never reaches the new level means that the pulse did not switch
    the multiplexer (filtered); Q that reaches it and falls back means that the latch did not take the
    data (lost)."""
    time, clock, q = wave.time, wave["v(clk)"], wave["v(q)"]
    old, new = 1 - pulse.new, pulse.new
    before = value_at(time, q, pulse.opening)
    if abs(before - old * vdd) > SETTLE * vdd:
        raise MeasureError(f"Q is at {before:.4g} V at the opening edge, not settled at {old * vdd:g} V")
    opening_mid = crossing(time, clock, DELAY_LEVEL * vdd, pulse.latch == "f", pulse.opening)
    try:
        taken = crossing(time, q, DELAY_LEVEL * vdd, new == 1, opening_mid)
    except MeasureError:
        return "filtered"
    try:
        crossing(time, q, DELAY_LEVEL * vdd, new == 0, taken)
        return "lost"
    except MeasureError:
        pass
    end = value_at(time, q, pulse.plan.stop)
    return "written" if abs(end - new * vdd) <= SETTLE * vdd else "lost"


def widest_failure(outcomes):
    """The outcome of the widest pulse that did not write."""
    failed = [(width, outcome) for width, outcome in outcomes.items() if outcome != "written"]
    if not failed:
        raise StudyError("no pulse failed to write")
    return max(failed)[1]


def transition(wave, name, vdd, rising, after):
    first, last = (SLEW_LOW, SLEW_HIGH) if rising else (SLEW_HIGH, SLEW_LOW)
    start = crossing(wave.time, wave[name], first * vdd, rising, after)
    return crossing(wave.time, wave[name], last * vdd, rising, start) - start


# figures of one netlist at one corner

@dataclass
class Figures:
    delay: dict = field(default_factory=dict)
    transition: dict = field(default_factory=dict)
    setup: dict = field(default_factory=dict)
    hold: dict = field(default_factory=dict)
    pulse: dict = field(default_factory=dict)
    pulse_limit: dict = field(default_factory=dict)
    clock_cap: float = None
    clock_energy: float = None
    data_cap: float = None
    vdd: float = None
    cpu: float = 0.0
    runs: int = 0

    def worst_delay(self):
        return largest(self.delay.values())

    def gap(self, edge):
        """tplh less tphl at the clock edge."""
        return self.delay[f"{edge}-rise"] - self.delay[f"{edge}-fall"]

    def edge_worst(self, table, edge):
        return largest(value for key, value in table.items() if key.startswith(f"{edge}-"))

    def overhead(self):
        """Setup plus clock-to-Q, each the worse of its two data or Q edges, at the worse clock edge."""
        return largest(self.edge_worst(self.setup, edge) + self.edge_worst(self.delay, edge) for edge in EDGES)

    def write(self, latch):
        return largest(value for key, value in self.pulse.items() if key.startswith(f"{latch}-"))

    def effective_clock(self):
        """Clock energy of one period, the clock source's and the supply's at both edges, over VDD squared."""
        return self.clock_cap + 2 * self.clock_energy / self.vdd ** 2


def largest(values):
    found = None
    for value in values:
        if not finite(value):
            raise StudyError(f"{value!r} is not a number")
        if found is None or value > found:
            found = value
    if found is None:
        raise StudyError("nothing to take the largest of")
    return found


def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def figures_from(data, write):
    """Figures read back from a worker's dictionary, every table complete."""
    if not isinstance(data, dict):
        raise StudyError("figures are not an object")
    figures = Figures(**{key: data[key] for key in asdict(Figures()) if key in data})
    expected = {f"{edge}-{sense}" for edge in EDGES for sense in SENSES}
    for name in ("delay", "transition", "setup", "hold"):
        table = getattr(figures, name)
        if not isinstance(table, dict) or set(table) != expected:
            raise StudyError(f"figures hold no complete {name} table")
        if not all(finite(value) for value in table.values()):
            raise StudyError(f"the {name} table holds a value that is not a number")
    pulses = {f"{latch}-d{new}" for latch in LATCHES for new in (0, 1)} if write else set()
    if not isinstance(figures.pulse, dict) or set(figures.pulse) != pulses:
        raise StudyError("figures hold no complete write table")
    if not all(finite(value) and value > 0 for value in figures.pulse.values()):
        raise StudyError("the write table holds a value that is not a positive number")
    if not isinstance(figures.pulse_limit, dict) or set(figures.pulse_limit) != pulses:
        raise StudyError("figures hold no complete table of write limits")
    for name in ("clock_cap", "clock_energy", "data_cap", "vdd"):
        if not finite(getattr(figures, name)):
            raise StudyError(f"figures have no {name}")
    return figures


def searched(name, passes_at, guess):
    try:
        bound, _ = register.search(passes_at, guess, resolution=RESOLUTION)
    except register.SearchError as error:
        raise StudyError(f"{name}: {error}") from None
    return bound


def measure(bench, write):
    vdd = bench.corner.vdd
    figures = Figures(vdd=vdd)

    # clock-to-Q, pins and clock energy in one deck
    stims = {}
    for edge in EDGES:
        for sense in SENSES:
            old = 0 if sense == "rise" else 1
            stims[f"{edge}-{sense}"] = register.schedule(REGISTER, edge, SLEW, SLEW, LOAD, old, "table")
    plan, windows = pins_plan()
    waves = bench.run("edges", [plan_of(stim) for stim in stims.values()] + [plan])
    for (key, stim), wave in zip(stims.items(), waves):
        try:
            capture = clock_to_q(wave, stim, vdd)
        except MeasureError as error:
            raise MeasureError(f"clock-to-Q {key}: {error}") from None
        figures.delay[key] = capture.delay
        figures.transition[key] = capture.transition
    figures.clock_cap, figures.clock_energy, figures.data_cap = pins(waves[-1], windows, vdd)

    # setup and hold, keyed by clock edge and the constrained data edge
    for kind in ("setup", "hold"):
        for edge in EDGES:
            for sense in SENSES:
                old = int((sense == "rise") == (kind == "hold"))
                reference = figures.delay[f"{edge}-{'rise' if old == 0 else 'fall'}"]
                name = f"{kind}_{edge}_d{sense}"

                def passes_at(offset, kind=kind, edge=edge, old=old, reference=reference, name=name):
                    stim = register.schedule(REGISTER, edge, SLEW, SLEW, LOAD, old, kind, offset)
                    wave = bench.run(name, [plan_of(stim)])[0]
                    return register.passes(register.measure_capture(wave, stim, vdd), reference)

                getattr(figures, kind)[f"{edge}-{sense}"] = searched(name, passes_at, GUESS[kind])

    # shortest pulse that writes each latch with each value
    if write:
        for latch in LATCHES:
            for new in (0, 1):
                name = f"write_{latch}_d{new}"
                outcomes = {}

                def writes(width, latch=latch, new=new, name=name, outcomes=outcomes):
                    pulse = pulse_plan(latch, new, width)
                    outcomes[width] = pulse_outcome(bench.run(name, [pulse.plan])[0], pulse, vdd)
                    return outcomes[width] == "written"

                figures.pulse[f"{latch}-d{new}"] = searched(name, writes, GUESS["pulse"])
                figures.pulse_limit[f"{latch}-d{new}"] = widest_failure(outcomes)
    figures.cpu, figures.runs = bench.cpu, bench.runs
    return figures


def inverter_transitions(folder, corner):
    """Y's rise and fall transitions of rdx12t_inv_1's schematic at the study's slew and load."""
    vdd = corner.vdd
    step = ramp(SLEW)
    rise_at, fall_at = register.EDGE_START, register.EDGE_START + HALF
    stop = round(fall_at + HALF, 15)
    lines = [f"* rdx12t_inv_1 output transitions at {corner.name}, written by study/detff_sizing.py"]
    lines += corner.model_lines()
    lines += [
        f".temp {corner.temp:g}", f".option {OPTIONS}", f".include {INVERTER}",
        "xinv a y vdd vss rdx12t_inv_1", f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0",
        f"va a 0 pwl({rise_at:.12g} 0 {rise_at + step:.12g} {vdd:g} {fall_at:.12g} {vdd:g} "
        f"{fall_at + step:.12g} 0)",
        f"cload y 0 {LOAD:.6g}",
        ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=10", "save v(a) v(y)",
        f"tran {MAX_STEP:g} {stop:.12g} 0 {MAX_STEP:g}", "wrdata inverter_0.txt v(a) v(y)", ".endc", ".end",
    ]
    cpu = ngspice(folder, "inverter", "\n".join(lines) + "\n")
    wave = read_wave(folder / "inverter_0.txt", ["v(a)", "v(y)"], stop)
    return {"rise": transition(wave, "v(y)", vdd, True, fall_at),
            "fall": transition(wave, "v(y)", vdd, False, rise_at), "cpu": cpu}


def check_inverter(result):
    if not isinstance(result, dict) or not all(finite(result.get(key)) and result[key] > 0
                                               for key in ("rise", "fall")):
        raise StudyError("the inverter's transitions are not positive numbers")
    return result


# picking rule

def reasons(typical, slow, inverter):
    """Why a candidate may not win; none if it may."""
    found = []
    for latch in LATCHES:
        if slow.write(latch) > WRITE_SHARE * slow.worst_delay():
            found.append(f"latch {latch} needs a {slow.write(latch) * 1e12:.0f} ps pulse at {SLOW}")
    for name, figures in ((TYPICAL, typical), (SLOW, slow)):
        for edge in EDGES:
            if abs(figures.gap(edge)) > GAP_BOUND:
                found.append(f"tplh - tphl {figures.gap(edge) * 1e12:+.0f} ps at the {EDGE_NAMES[edge]} edge at {name}")
        for sense in SENSES:
            theirs = inverter[name][sense]
            slowest = largest(value for key, value in figures.transition.items() if key.endswith(f"-{sense}"))
            fastest = min(value for key, value in figures.transition.items() if key.endswith(f"-{sense}"))
            outside = [value for value, past in ((slowest, slowest > (1 + DRIVE_SHARE) * theirs),
                                                 (fastest, fastest < (1 - DRIVE_SHARE) * theirs)) if past]
            found += [f"Q {sense} transition {ps(value)} ps against the inverter's {ps(theirs)} ps at {name}"
                      for value in outside]
    if typical.effective_clock() > CLOCK_BOUND:
        found.append(f"effective clock capacitance {typical.effective_clock() * 1e15:.2f} fF at {TYPICAL}")
    return found


def pick(results, inverter):
    """Among candidates with no reason against them, those within BAND of the least setup plus clock-to-Q at
    the slow corner, and of these the one of least effective clock capacitance at the typical corner; the
    first of equals. results: (name, {corner: Figures}) in the study's order."""
    eligible = [(name, figures) for name, figures in results
                if not reasons(figures[TYPICAL], figures[SLOW], inverter)]
    if not eligible:
        return None
    least = min(figures[SLOW].overhead() for _, figures in eligible)
    best = None
    for name, figures in eligible:
        if figures[SLOW].overhead() > (1 + BAND) * least:
            continue
        clock = figures[TYPICAL].effective_clock()
        if best is None or clock < best[1]:
            best = (name, clock)
    return best[0]


# running

@dataclass(frozen=True)
class Task:
    label: str
    corner: str
    netlist: str

    @property
    def write(self):
        return self.corner == SLOW

    @property
    def folder(self):
        return OUT / self.label / self.corner


def run_task(task):
    corner = corner_table.corner(task.corner)
    if task.label == "inverter":
        return inverter_transitions(task.folder, corner)
    figures = measure(Bench(task.folder, corner, task.netlist), task.write)
    (task.folder / "figures.json").write_text(json.dumps(asdict(figures), indent=1) + "\n")
    return asdict(figures)


def run_all(tasks, jobs):
    done, failures = {}, {}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_task, task): task for task in tasks}
        for count, future in enumerate(as_completed(futures), start=1):
            task = futures[future]
            try:
                result = future.result()
                done[task] = check_inverter(result) if task.label == "inverter" else figures_from(result, task.write)
            # a crashed worker is a failed task like any other, and is reported as one
            except Exception as error:
                failures[task] = f"{type(error).__name__}: {error}"
                print(f"[{count}/{len(tasks)}] {task.label} {task.corner} failed: {failures[task]}", file=sys.stderr)
                continue
            print(f"[{count}/{len(tasks)}] {task.label} {task.corner} done", file=sys.stderr)
    return done, failures


def write_variants(names):
    """The candidates' netlists, their widths, the schematic's devices and the fingerprint of the text read."""
    data = SCHEMATIC.read_bytes()
    text = data.decode()
    devices = read_devices(text)
    paths, sizes = {}, {}
    for name in names:
        if name not in CANDIDATES:
            raise StudyError(f"unknown candidate {name}")
        sizes[name] = widths(CANDIDATES[name], devices)
        path = OUT / name / f"{CELL}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(variant(text, sizes[name], name))
        paths[name] = path
    return paths, sizes, devices, hashlib.sha256(data).hexdigest()[:12]


def holding(sizes, devices):
    """The candidates whose widths the schematic holds now."""
    drawn = {device.name: device.width for device in devices}
    return [name for name, found in sizes.items() if all(abs(found[key] - drawn[key]) < 1e-9 for key in drawn)]


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain", "--", ".", f":!{REPORT.relative_to(ROOT)}"],
                            cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0 or status.returncode != 0:
        raise StudyError(f"git cannot name the commit: {(head.stderr or status.stderr).strip()}")
    tree = "an uncommitted tree" if status.stdout.strip() else "a clean tree"
    return f"commit {head.stdout.strip()} on {tree}"


# report

NAME_WIDTH = 26
HEADER = (f"{'candidate':{NAME_WIDTH}} {'corner':16} {'r tplh':>6} {'r tphl':>6} {'f tplh':>6} {'f tphl':>6} "
          f"{'worst':>5} {'r gap':>5} {'f gap':>5} {'r su':>4} {'f su':>4} {'r ho':>4} {'f ho':>4} "
          f"{'su+cq':>5} {'wr r':>5} {'wr f':>5} {'Q tr r':>6} {'Q tr f':>6} {'Cclk':>5} {'Eedge':>5} "
          f"{'Ceff':>5} {'CD':>4}")


def ps(value):
    return f"{value * 1e12:.0f}"


def write_column(figures, latch):
    if not figures.pulse:
        return "-"
    limit = max((value, figures.pulse_limit[key]) for key, value in figures.pulse.items()
                if key.startswith(f"{latch}-"))[1]
    return ps(figures.write(latch)) + {"filtered": "c", "lost": "l"}[limit]


def table_line(label, corner, figures):
    delay = figures.delay
    transitions = [largest(value for key, value in figures.transition.items() if key.endswith(f"-{sense}"))
                   for sense in SENSES]
    return (f"{label:{NAME_WIDTH}} {corner:16} {ps(delay['rise-rise']):>6} {ps(delay['rise-fall']):>6} "
            f"{ps(delay['fall-rise']):>6} {ps(delay['fall-fall']):>6} {ps(figures.worst_delay()):>5} "
            f"{figures.gap('rise') * 1e12:+5.0f} {figures.gap('fall') * 1e12:+5.0f} "
            f"{ps(figures.edge_worst(figures.setup, 'rise')):>4} {ps(figures.edge_worst(figures.setup, 'fall')):>4} "
            f"{ps(figures.edge_worst(figures.hold, 'rise')):>4} {ps(figures.edge_worst(figures.hold, 'fall')):>4} "
            f"{ps(figures.overhead()):>5} {write_column(figures, 'r'):>5} {write_column(figures, 'f'):>5} "
            f"{ps(transitions[0]):>6} {ps(transitions[1]):>6} "
            f"{figures.clock_cap * 1e15:5.2f} {figures.clock_energy * 1e15:5.2f} "
            f"{figures.effective_clock() * 1e15:5.2f} {figures.data_cap * 1e15:4.2f}")


def legend():
    return [
        f"clock and data slew {SLEW * 1e9:g} ns (20 % to 80 %), load {LOAD * 1e12:g} pF, max step "
        f"{MAX_STEP * 1e12:g} ps, .option {OPTIONS}",
        "times in ps: clock-to-Q tplh and tphl at the rising (r) and falling (f) clock edge, the worst of the four,",
        "  tplh - tphl at each edge, setup and hold at each edge (the larger over D rising and falling, bisected to "
        f"{RESOLUTION * 1e12:g} ps where",
        f"  clock-to-Q grows by {(register.GROWTH - 1) * 100:.0f} %), setup plus clock-to-Q at the worse edge, "
        f"the shortest clock pulse that writes latch r (low)",
        f"  and latch f (high) at {SLOW} with {PULSE_SLEW * 1e9:g} ns edges, the larger over D = 0 and 1, marked c "
        "where the widest failing pulse",
        "  never switched the multiplexer (the clock inverters limit) and l where Q fell back (the latch limits),",
        "  and the slowest Q rise and fall transitions; Cclk clock pin capacitance (fF, mean over four edges), "
        "Eedge supply energy per",
        "  clock edge with D held, less leakage (fJ, mean over both edges and D levels), Ceff = Cclk + 2 Eedge / "
        "VDD^2 (fF), CD D pin capacitance",
        "  (fF, the larger of D rising and falling with CLK low)",
    ]


def rule_lines():
    return [
        f"rule: the least setup plus clock-to-Q at {SLOW}, among candidates that write each latch at {SLOW} in a "
        f"pulse of at most {WRITE_SHARE:g} of",
        f"  the worst clock-to-Q there, keep |tplh - tphl| within {GAP_BOUND * 1e12:g} ps at each edge and "
        f"corner, keep every Q transition within {DRIVE_SHARE * 100:g} %",
        f"  of rdx12t_inv_1's at each corner, and keep Ceff within {CLOCK_BOUND * 1e15:g} fF at {TYPICAL}; "
        f"candidates within {BAND * 100:g} % of the least",
        f"  setup plus clock-to-Q count as equal, and of these the least Ceff at {TYPICAL} wins, the first of "
        "equals",
    ]


def size_lines(sizes):
    """Each candidate's groups whose widths differ from the first guess, as nMOS / pMOS in um."""
    first = FIRST_GUESS
    lines = []
    for name in sizes:
        changed = []
        for group, (nmos, pmos) in GROUPS.items():
            pair = (sizes[name][nmos[0]], sizes[name][pmos[0]])
            if any(abs(sizes[name][device] - first[device]) > 1e-9 for device in nmos + pmos):
                changed.append(f"{group} {pair[0]:.2f}/{pair[1]:.2f}")
        lines.append(f"  {name:{NAME_WIDTH}} {', '.join(changed) if changed else 'as drawn'}")
    return lines


def failure_lines(tasks, failures):
    if not failures:
        return []
    return [f"{len(failures)} runs failed:"] + [f"  {task.label} {task.corner}: {failures[task]}"
                                               for task in tasks if task in failures]


def study(jobs, names):
    state = commit()
    paths, sizes, devices, schematic = write_variants(names)
    tasks = [Task("inverter", corner, str(INVERTER)) for corner in CORNERS]
    tasks += [Task(name, corner, str(paths[name])) for name in names for corner in CORNERS]
    done, failures = run_all(tasks, jobs)

    inverter = {task.corner: result for task, result in done.items() if task.label == "inverter"}
    results = [(name, {corner: done[Task(name, corner, str(paths[name]))] for corner in CORNERS})
               for name in names if all(Task(name, corner, str(paths[name])) in done for corner in CORNERS)]
    cpu = sum(figures.cpu for _, pair in results for figures in pair.values())
    cpu += sum(value["cpu"] for value in inverter.values())
    runs = sum(figures.runs for _, pair in results for figures in pair.values()) + len(inverter)

    held = holding(sizes, devices)
    lines = [f"written by study/detff_sizing.py at {state}, devices and nets from {SCHEMATIC.relative_to(ROOT)} "
             f"sha256 {schematic}, which holds the widths of {' and '.join(held) if held else 'no candidate'}",
             f"{len(names)} candidates at {' and '.join(CORNERS)}, {runs} ngspice runs, {jobs} at a time with "
             f"one thread each, {cpu:.0f} CPU s"]
    lines += legend() + rule_lines()
    lines.append("candidates, the device groups whose widths (nMOS/pMOS, um) differ from the first guess")
    lines += size_lines(sizes)
    if len(inverter) == len(CORNERS):
        lines.append("rdx12t_inv_1 Y transitions, rise / fall: " + ", ".join(
            f"{ps(inverter[corner]['rise'])} / {ps(inverter[corner]['fall'])} ps at {corner}" for corner in CORNERS))
    lines += ["", HEADER]
    for name, pair in results:
        for corner in CORNERS:
            lines.append(table_line(name, corner, pair[corner]))
    lines.append("")

    winner = None
    if len(inverter) == len(CORNERS):
        for name, pair in results:
            against = reasons(pair[TYPICAL], pair[SLOW], inverter)
            lines.append(f"{name}: {'meets the rule' if not against else '; '.join(against)}")
        winner = pick(results, inverter)
    lines.append(f"the rule picks {winner}" if winner else "no candidate meets the rule")
    stale = f"the rule picks {winner}, but CHOSEN names {CHOSEN}" if winner and winner != CHOSEN else None
    if stale:
        lines.append(stale)
    lines += failure_lines(tasks, failures)

    return finish(lines, failures, names == list(CANDIDATES), winner, stale, OUT, REPORT, "detff_sizing")


def finish(lines, failures, complete, winner, stale, out, report, tool):
    """Print the report and keep it in out; the committed report only from a complete run with no failure."""
    text = "\n".join(lines) + "\n"
    print(text, end="")
    out.mkdir(parents=True, exist_ok=True)
    (out / "report.txt").write_text(text)
    if failures:
        print(f"{tool}: {len(failures)} runs failed, {report.name} is not written", file=sys.stderr)
        return 1
    if complete:
        report.write_text(text)
    else:
        print(f"{tool}: a subset of the candidates ran, {report.name} is not written", file=sys.stderr)
    if winner is None or stale:
        print(f"{tool}: {stale or 'no candidate meets the rule'}", file=sys.stderr)
        return 1
    return 0


# another netlist

def total_widths(sizes, kinds):
    found = {"nmos": 0.0, "pmos": 0.0}
    for name, width in sizes.items():
        found[kinds[name]] += width
    return found


def widths_differ(theirs, ours, share=WIDTH_SHARE):
    """True where the total nMOS or pMOS width of a netlist lies more than share away from the candidate's."""
    if set(theirs) != set(ours):
        raise StudyError(f"device kinds {sorted(theirs)} and {sorted(ours)} differ")
    return any(abs(theirs[kind] - ours[kind]) > share * ours[kind] for kind in ours)


def check_netlist(jobs, netlist):
    """The chosen widths' figures on another netlist of the cell, beside the schematic's, and the rule."""
    source = Path(netlist).resolve()
    if not source.is_file():
        raise StudyError(f"{source} is missing")
    state = commit()
    paths, sizes, devices, _ = write_variants([CHOSEN])
    ours = total_widths(sizes[CHOSEN], {device.name: device.kind for device in devices})

    # the runs read a copy, so that the figures belong to the text fingerprinted here
    data = source.read_bytes()
    netlist = OUT / "netlist" / source.name
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_bytes(data)
    extracted = read_devices(data.decode())
    theirs = total_widths({device.name: device.width for device in extracted},
                          {device.name: device.kind for device in extracted})

    tasks = [Task("inverter", corner, str(INVERTER)) for corner in CORNERS]
    tasks += [Task(CHOSEN, corner, str(paths[CHOSEN])) for corner in CORNERS]
    tasks += [Task("netlist", corner, str(netlist)) for corner in CORNERS]
    done, failures = run_all(tasks, jobs)

    lines = [f"written by study/detff_sizing.py --netlist at {state}",
             f"netlist {source} sha256 {hashlib.sha256(data).hexdigest()[:12]}, beside candidate {CHOSEN} on the "
             "schematic's devices"]
    lines += legend() + rule_lines()
    lines.append(f"total device width, nMOS / pMOS: netlist {theirs['nmos']:.3f} / {theirs['pmos']:.3f} um, "
                 f"{CHOSEN} {ours['nmos']:.3f} / {ours['pmos']:.3f} um")
    mismatch = widths_differ(theirs, ours)
    if mismatch:
        lines.append(f"the netlist's total widths differ from {CHOSEN}'s by more than 0.5 %")
    lines += ["", HEADER]
    for task in tasks[len(CORNERS):]:
        if task in done:
            lines.append(table_line(task.label, task.corner, done[task]))
    inverter = {task.corner: result for task, result in done.items() if task.label == "inverter"}
    pair = {corner: done.get(Task("netlist", corner, str(netlist))) for corner in CORNERS}
    against = None
    if len(inverter) == len(CORNERS) and all(pair.values()):
        against = reasons(pair[TYPICAL], pair[SLOW], inverter)
        lines.append(f"netlist: {'meets the rule' if not against else '; '.join(against)}")
    lines += failure_lines(tasks, failures)

    text = "\n".join(lines) + "\n"
    print(text, end="")
    (OUT / "netlist_report.txt").write_text(text)
    return 1 if failures or mismatch or against is None or against else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"device sizing of {CELL} in ngspice at two corners")
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at a time, 1 or 2")
    parser.add_argument("--only", nargs="+", metavar="CANDIDATE", help="run these candidates only")
    parser.add_argument("--netlist", metavar="PATH",
                        help=f"run the chosen widths' measurements on this netlist of {CELL} instead")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= 2:
        parser.error("--jobs must be 1 or 2")
    try:
        if args.netlist:
            return check_netlist(args.jobs, args.netlist)
        return study(args.jobs, args.only or list(CANDIDATES))
    except (StudyError, characterise.CharError, corner_table.CornerError, RunError, MeasureError) as error:
        print(f"detff_sizing: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
