import math
import re
from dataclasses import dataclass
from pathlib import Path

# output thresholds as shares of the swing, as in the kit's Liberty
DELAY_LEVEL = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8

# an output more than this share of the swing away from a rail is not settled
SETTLE = 0.01

# the currents of the driving source and of VDD in an arc session's waveforms
DRIVE_CURRENT = "i(vdrive)"
SUPPLY_CURRENT = "i(vvdd)"

STOPS = ("timestep too small", "singular matrix", "simulation(s) aborted", "no convergence",
         "fatal error", "could not find", "unknown subckt", "error on line", "cannot open")


class MeasureError(Exception):
    pass


class NotSettled(MeasureError):
    """The output has not reached its new rail by the window's end; a longer window may serve."""


class RunError(Exception):
    pass


@dataclass
class Wave:
    time: list
    columns: dict
    final: dict = None

    def __getitem__(self, name):
        return self.columns[name]


def read_wave(path, names, stop):
    """A wrdata file with one time column and a header line; it must reach the transient's stop time."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name}: waveform file is missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path.name}: waveform file is empty")

    header = lines[0].split()
    expected = ["time"] + list(names)
    if [name.lower() for name in header] != [name.lower() for name in expected]:
        raise MeasureError(f"{path.name}: header {' '.join(header)} is not {' '.join(expected)}")

    time = []
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(expected):
            raise MeasureError(f"{path.name}:{number}: {len(fields)} fields, expected {len(expected)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path.name}:{number}: cannot read {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path.name}:{number}: value is not finite")
        if time and values[0] <= time[-1]:
            raise MeasureError(f"{path.name}:{number}: time does not increase")
        time.append(values[0])
        for name, value in zip(names, values[1:]):
            columns[name].append(value)

    if len(time) < 2:
        raise MeasureError(f"{path.name}: fewer than two time points")
    if time[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"{path.name}: ends at {time[-1]:.4g} s, before the stop time {stop:.4g} s")
    return Wave(time, columns)


def check_log(text):
    """ngspice's output of a run; a run that stopped is an error, never a measurement."""
    lowered = text.lower()
    for stop in STOPS:
        if stop in lowered:
            line = next(line for line in text.splitlines() if stop in line.lower())
            raise RunError(f"ngspice stopped: {line.strip()}")


def printed(text, name):
    """A value that ngspice's print wrote as 'name = value'."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, flags=re.M | re.I)
    if len(found) != 1:
        raise MeasureError(f"ngspice printed {name} {len(found)} times, expected once")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"cannot read {name} = {found[0]!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


def value_at(time, values, at):
    if at < time[0] or at > time[-1]:
        raise MeasureError(f"time {at:.4g} s lies outside the waveform")
    for index in range(1, len(time)):
        if time[index] >= at:
            share = (at - time[index - 1]) / (time[index] - time[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def crossing(time, values, level, rising, after):
    """First time after 'after' at which the waveform passes level in the given direction."""
    for index in range(1, len(time)):
        if time[index] < after:
            continue

        # the segment that holds 'after' starts at 'after'
        start = max(time[index - 1], after)
        before = values[index - 1] if start == time[index - 1] else value_at(time, values, start)
        now = values[index]
        if start > time[index - 1] and before == level and (now > before if rising else now < before):
            return start
        if rising and before < level <= now or not rising and before > level >= now:
            share = (level - before) / (now - before)
            return start + share * (time[index] - start)
    sense = "rise" if rising else "fall"
    raise MeasureError(f"no {sense} through {level:.4g} after {after:.4g} s")


def integral(time, values, start, end):
    if start < time[0] or end > time[-1] or end <= start:
        raise MeasureError(f"cannot integrate from {start:.4g} to {end:.4g} s")
    total = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], end)
        if right <= left:
            continue
        low = value_at(time, values, left) if left != time[index - 1] else values[index - 1]
        high = value_at(time, values, right) if right != time[index] else values[index]
        total += (low + high) / 2 * (right - left)
    return total


@dataclass
class Edge:
    """One point of an arc session: the input's straight ramp and the output's load."""
    vdd: float
    start: float
    stop: float
    load: float
    input_rising: bool
    output_rising: bool
    leak_before: float
    leak_after: float


@dataclass
class Point:
    delay: float
    transition: float
    energy: float
    capacitance: float


def measure_edge(wave, edge, input_name, output_name):
    """Delay, transition, internal energy and input capacitance of one edge, in SI units."""
    time = wave.time
    vin, vout = wave[input_name], wave[output_name]
    vdd = edge.vdd
    out_start = 0.0 if edge.output_rising else vdd
    out_end = vdd - out_start

    # the output must rest at its first rail before the edge and at the other at the window's end
    before = value_at(time, vout, edge.start)
    if abs(before - out_start) > SETTLE * vdd:
        raise MeasureError(f"{output_name} is at {before:.4g} V when the input edge starts, not settled at {out_start:g} V")
    after = value_at(time, vout, edge.stop)
    if abs(after - out_end) > SETTLE * vdd:
        raise NotSettled(f"{output_name} is at {after:.4g} V at the window's end, not settled at {out_end:g} V")

    input_mid = crossing(time, vin, DELAY_LEVEL * vdd, edge.input_rising, edge.start)
    output_mid = crossing(time, vout, DELAY_LEVEL * vdd, edge.output_rising, edge.start)
    first, last = (SLEW_LOW, SLEW_HIGH) if edge.output_rising else (SLEW_HIGH, SLEW_LOW)
    output_first = crossing(time, vout, first * vdd, edge.output_rising, edge.start)
    output_last = crossing(time, vout, last * vdd, edge.output_rising, output_first)

    # supply charge less leakage, and less the load's charge where the supply gave it
    supply = -integral(time, wave[SUPPLY_CURRENT], edge.start, edge.stop)
    leakage = edge.leak_before * (input_mid - edge.start) + edge.leak_after * (edge.stop - input_mid)
    load = edge.load * (after - before) if edge.output_rising else 0.0
    energy = vdd * (supply - leakage - load)

    charge = -integral(time, wave[DRIVE_CURRENT], 0.0, edge.stop)
    capacitance = (charge if edge.input_rising else -charge) / vdd

    return Point(output_mid - input_mid, output_last - output_first, energy, capacitance)
