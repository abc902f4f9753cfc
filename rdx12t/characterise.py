import argparse
import itertools
import json
import math
import os
import subprocess
import sys
import time
from dataclasses import dataclass, replace
from pathlib import Path

from . import corners as corner_table
from . import logic
from .cells import CELLS
from .corners import LOADS_PF, SLEWS_NS
from .measure import (DRIVE_CURRENT, SLEW_HIGH, SLEW_LOW, SUPPLY_CURRENT, Edge, MeasureError, NotSettled, RunError,
                      check_log, measure_edge, printed, read_wave)

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"
OUT = ROOT / "build" / "char"

OPTIONS = "method=gear reltol=1e-4 chgtol=1e-17 abstol=1e-12 vntol=1e-6"
EDGE_START = 50e-12
ATTEMPTS = 2
# a point whose output has not settled by its window's end runs once more with its stop time multiplied by this
LONGER = 2


class CharError(Exception):
    pass


@dataclass(frozen=True)
class Deck:
    """The transient settings of the arc sessions: a maximum time step for each load of the table, and the
    window after the input ramp, which grows with the load. Internal energy is integrated over the whole
    window, from the start of the input edge to the stop time."""
    steps: tuple
    settle_base: float
    settle_per_farad: float

    def __post_init__(self):
        if len(self.steps) != len(LOADS_PF):
            raise CharError(f"a deck needs {len(LOADS_PF)} maximum steps, one for each load, not {len(self.steps)}")
        values = list(self.steps) + [self.settle_base, self.settle_per_farad]
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise CharError("a deck's steps and window must be finite numbers")
        if not all(step > 0 for step in self.steps) or self.settle_base <= 0 or self.settle_per_farad < 0:
            raise CharError("a deck's steps and window must be positive")

    def step(self, j):
        return self.steps[j]

    def window(self, slew, load):
        """The input ramp's length and the transient's stop time."""
        ramp = round(slew / (SLEW_HIGH - SLEW_LOW), 15)
        stop = round(EDGE_START + ramp + self.settle_base + self.settle_per_farad * load, 12)
        return ramp, stop


# the cheapest deck of study/char_settings.py that kept every point within 0.5 % or 0.5 ps in delay and 1 % or
# 1 ps in transition of a 1 ps reference; heavier loads move slower, so they take the longer steps
DECK = Deck(steps=(5e-12, 10e-12, 20e-12, 20e-12, 20e-12), settle_base=0.4e-9, settle_per_farad=24e-9 / 1e-12)


@dataclass(frozen=True)
class Session:
    corner: str
    cell: str
    name: str
    arc: object = None
    edge: str = ""
    held: tuple = ()
    out: Path = None

    @property
    def folder(self):
        return (self.out or OUT) / self.corner / self.cell / self.name


def cell_pins(name):
    if name not in CELLS:
        raise CharError(f"unknown cell {name}; known cells: {', '.join(CELLS)}")
    spec = CELLS[name]
    signals = [pin for pin in spec.pins if pin.use == "SIGNAL"]
    inputs = [pin.name for pin in signals if pin.direction == "INPUT"]
    outputs = [pin for pin in signals if pin.direction == "OUTPUT"]
    return inputs, outputs


def arc_name(arc, edge):
    side = "".join(f"-{pin}{value}" for pin, value in arc.side)
    return f"{arc.related}-{arc.output}-{edge}{side}"


def held_inputs(name, output):
    """The inputs that the output's function does not name, each with the level that the cell states for it."""
    inputs, _ = cell_pins(name)
    named = logic.pins_of(logic.parse(output.function))
    held = []
    for pin in CELLS[name].pins:
        if pin.name in inputs and pin.name not in named:
            if pin.held_at is None:
                raise CharError(f"{name}: input {pin.name} is not in the function of {output.name} "
                                "and the cell states no level to hold it at")
            held.append((pin.name, pin.held_at))
    return tuple(held)


def cell_arcs(name):
    """Each output's arcs, with side states over the inputs of its function only, and the held inputs."""
    inputs, outputs = cell_pins(name)
    for pin in CELLS[name].pins:
        if pin.held_at is None:
            continue
        if pin.name not in inputs:
            raise CharError(f"{name}: {pin.name} states a level to hold it at, but it is not an input")
        if type(pin.held_at) is not int or pin.held_at not in (0, 1):
            raise CharError(f"{name}: input {pin.name} is held at {pin.held_at!r}, which is neither 0 nor 1")

    found = []
    named_anywhere = set()
    for output in outputs:
        if not output.function:
            raise CharError(f"{name}: output {output.name} has no function")
        named = logic.pins_of(logic.parse(output.function))
        named_anywhere |= named
        held = held_inputs(name, output)
        found += [(arc, held) for arc in logic.arcs([pin for pin in inputs if pin in named], output.name,
                                                    output.function)]

    # an input that moves no output would get no capacitance
    unnamed = [pin for pin in inputs if pin not in named_anywhere]
    if unnamed:
        raise CharError(f"{name}: no output's function names input {', '.join(unnamed)}")
    return found


def sessions(corner, cell):
    found = [Session(corner, cell, "leakage")]
    for arc, held in cell_arcs(cell):
        for edge in ("rise", "fall"):
            found.append(Session(corner, cell, arc_name(arc, edge), arc, edge, held))
    return found


def session(corner, cell, name):
    for candidate in sessions(corner, cell):
        if candidate.name == name:
            return candidate
    raise CharError(f"{cell} has no session {name}")


def subcircuit_ports(netlist, cell):
    """Ports of the cell's subcircuit in the extracted netlist."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CharError(f"{netlist} is missing; run signoff extract for {cell}")
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            ports = fields[2:]
            expected = {pin.name for pin in CELLS[cell].pins} if cell in CELLS else set(ports)
            if set(ports) != expected:
                raise CharError(f"{netlist}: subcircuit {cell} has ports {' '.join(ports)}, "
                                f"not {' '.join(sorted(expected))}")
            return ports
    raise CharError(f"{netlist} has no subcircuit {cell}")


def spiceinit():
    osdi = corner_table.kit() / "libs.tech" / "ngspice" / "osdi"
    lines = [f"osdi '{osdi / name}'" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    return "\n".join(["* written by rdx12t.characterise", "set num_threads=1", "set ng_nomodcheck"] + lines) + "\n"


def header(cell, title, corner, netlist, ports):
    lines = [f"* {cell} {title}, written by rdx12t.characterise"]
    lines += corner.model_lines()
    lines += [
        f".temp {corner.temp:g}",
        f".option {OPTIONS}",
        f".include {netlist}",
        f"xdut {' '.join(port.lower() for port in ports)} {cell}",
        f"vvdd vdd 0 {corner.vdd:g}",
        "vvss vss 0 0",
    ]
    return lines


def points():
    for i, slew in enumerate(SLEWS_NS):
        for j, load in enumerate(LOADS_PF):
            yield i, j, slew * 1e-9, load * 1e-12


def pwl(levels):
    return "[ " + " ".join(f"{t:.12g} {v:.6g}" for t, v in levels) + " ]"


def arc_names(job):
    """The vectors that an arc session writes for each point."""
    return [f"v({job.arc.related.lower()})", f"v({job.arc.output.lower()})", DRIVE_CURRENT, SUPPLY_CURRENT]


def edge_senses(job):
    output_rising = job.edge == "rise"
    return output_rising == (job.arc.sense == "positive_unate"), output_rising


def arc_deck(job, corner, netlist, ports, transients, leakage=True):
    """An arc session's deck: its sources, and a transient for each (file, slew, load, step, stop) given."""
    arc = job.arc
    vdd = corner.vdd
    input_rising, _ = edge_senses(job)
    low, high = (0.0, vdd) if input_rising else (vdd, 0.0)

    # every input has a source: the moving one, the side state, and the inputs that the function leaves out;
    # outputs other than the arc's are unloaded
    lines = header(job.cell, f"{job.name} at {corner.name}", corner, netlist, ports)
    lines.append(f"vdrive {arc.related.lower()} 0 pwl(0 {low:g} 1 {low:g})")
    for pin, value in arc.side + job.held:
        lines.append(f"vpin_{pin.lower()} {pin.lower()} 0 {vdd * value:g}")
    lines.append(f"cload {arc.output.lower()} 0 1f")

    names = arc_names(job)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=10",
              f"save {' '.join(names)}"]

    # leakage of the states before and after the edge
    if leakage:
        for label, level in (("before", low), ("after", high)):
            lines += [f"alter @vdrive[pwl] = {pwl([(0, level), (1, level)])}", "op",
                      f"let leak_{label} = -i(vvdd)", f"print leak_{label}", "destroy all"]

    for wave, slew, load, step, stop in transients:
        ramp = round(slew / (SLEW_HIGH - SLEW_LOW), 15)
        levels = [(0, low), (EDGE_START, low), (EDGE_START + ramp, high), (stop, high)]
        lines += [
            f"alter @vdrive[pwl] = {pwl(levels)}",
            f"alter cload = {load:.6g}",
            f"tran {step:g} {stop:.12g} 0 {step:g}",
            f"wrdata {wave} {' '.join(names)}",
            "destroy all",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def input_states(cell):
    inputs, _ = cell_pins(cell)
    return inputs, list(itertools.product((0, 1), repeat=len(inputs)))


def leakage_deck(job, corner, netlist, ports):
    inputs, states = input_states(job.cell)
    _, outputs = cell_pins(job.cell)
    vdd = corner.vdd
    lines = header(job.cell, f"leakage at {corner.name}", corner, netlist, ports)
    for pin in inputs:
        lines.append(f"vpin_{pin.lower()} {pin.lower()} 0 0")
    lines += [".control", "set numdgt=10"]
    for index, state in enumerate(states):
        for pin, value in zip(inputs, state):
            lines.append(f"alter vpin_{pin.lower()} dc = {vdd * value:g}")
        lines.append("op")
        power = " + ".join([f"-{vdd:g} * i(vvdd)"] + [f"-v({pin.lower()}) * i(vpin_{pin.lower()})" for pin in inputs])
        lines += [f"let power_{index} = {power}", f"print power_{index}"]
        for output in outputs:
            lines += [f"let level_{index}_{output.name.lower()} = v({output.name.lower()})",
                      f"print level_{index}_{output.name.lower()}"]
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ngspice(folder, deck, name="deck", log="ngspice", waves="point"):
    """One batch run in its own folder, run once more if it stops; CPU seconds and the log text."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / f"{name}.cir").write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")

    cpu = 0.0
    failure = None
    for attempt in range(1, ATTEMPTS + 1):
        for stale in folder.glob(f"{waves}_*.txt"):
            stale.unlink()
        before = os.times()
        result = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=folder, env=env, capture_output=True,
                                text=True)
        text = result.stdout + result.stderr
        code = result.returncode
        after = os.times()
        cpu += (after.children_user - before.children_user) + (after.children_system - before.children_system)
        (folder / f"{log}.{attempt}.log").write_text(text)
        try:
            if code != 0:
                raise RunError(f"ngspice exited with {code}")
            check_log(text)
            return cpu, attempt, text
        except RunError as error:
            failure = error
    raise CharError(f"{folder / name}.cir: {failure} in {ATTEMPTS} runs")


def measure_point(job, corner, wave_path, slew, load, stop, leakage):
    input_rising, output_rising = edge_senses(job)
    names = arc_names(job)
    wave = read_wave(wave_path, names, stop)
    edge = Edge(corner.vdd, EDGE_START, stop, load, input_rising, output_rising, *leakage)
    try:
        return measure_edge(wave, edge, names[0], names[1])
    except MeasureError as error:
        kind = NotSettled if isinstance(error, NotSettled) else MeasureError
        raise kind(f"{job.folder.name} slew {slew * 1e9:g} ns load {load * 1e12:g} pF: {error}") from None


def run_arc(job, corner, netlist, ports, deck):
    """The 25 points in one run; a point that has not settled by its window's end runs once more, in a
    second run, with its stop time doubled, and is an error only if it has not settled then either."""
    for stale in list(job.folder.glob("rerun*")) if job.folder.is_dir() else []:
        stale.unlink()
    first = [(f"point_{i}_{j}.txt", slew, load, deck.step(j), deck.window(slew, load)[1])
             for i, j, slew, load in points()]
    cpu, attempts, text = ngspice(job.folder, arc_deck(job, corner, netlist, ports, first))
    leakage = (printed(text, "leak_before"), printed(text, "leak_after"))

    measured = {}
    short = []
    for (i, j, slew, load), (wave, _, _, step, stop) in zip(points(), first):
        try:
            measured[i, j] = measure_point(job, corner, job.folder / wave, slew, load, stop, leakage)
        except NotSettled as error:
            short.append((i, j, slew, load, step, stop, str(error)))

    reruns = []
    if short:
        again = [(f"rerun_{i}_{j}.txt", slew, load, step, round(LONGER * stop, 12))
                 for i, j, slew, load, step, stop, _ in short]
        more, rerun_attempts, _ = ngspice(job.folder, arc_deck(job, corner, netlist, ports, again, leakage=False),
                                          name="rerun", log="rerun", waves="rerun")
        cpu += more
        for (i, j, slew, load, _, stop, reason), (wave, _, _, _, longer) in zip(short, again):
            try:
                measured[i, j] = measure_point(job, corner, job.folder / wave, slew, load, longer, leakage)
            except NotSettled as error:
                raise CharError(f"{error}, also with its stop time doubled to {longer * 1e9:.4g} ns") from None
            reruns.append({"slew_ns": round(slew * 1e9, 6), "load_pf": round(load * 1e12, 6),
                           "stop_ns": round(stop * 1e9, 6), "longer_stop_ns": round(longer * 1e9, 6),
                           "reason": reason, "runs": rerun_attempts})

    tables = {key: [[None] * len(LOADS_PF) for _ in SLEWS_NS]
              for key in ("delay", "transition", "energy", "capacitance")}
    for (i, j), point in measured.items():
        tables["delay"][i][j] = point.delay * 1e9
        tables["transition"][i][j] = point.transition * 1e9
        tables["energy"][i][j] = point.energy * 1e12
        tables["capacitance"][i][j] = point.capacitance * 1e12

    input_rising, _ = edge_senses(job)
    return {
        "kind": "arc", "related": job.arc.related, "output": job.arc.output, "edge": job.edge,
        "sense": job.arc.sense, "side": [[pin, value] for pin, value in job.arc.side],
        "held": [[pin, value] for pin, value in job.held],
        "input_edge": "rise" if input_rising else "fall",
        "slews_ns": list(SLEWS_NS), "loads_pf": list(LOADS_PF),
        "delay_ns": tables["delay"], "transition_ns": tables["transition"],
        "energy_pj": tables["energy"], "capacitance_pf": tables["capacitance"],
        "leakage_before_w": leakage[0], "leakage_after_w": leakage[1],
        "cpu_s": cpu, "runs": attempts, "reruns": reruns,
    }


def run_leakage(job, corner, netlist, ports):
    inputs, states = input_states(job.cell)
    _, outputs = cell_pins(job.cell)
    cpu, attempts, text = ngspice(job.folder, leakage_deck(job, corner, netlist, ports))
    found = []
    for index, state in enumerate(states):
        values = dict(zip(inputs, state))
        levels = {}
        for output in outputs:
            level = printed(text, f"level_{index}_{output.name.lower()}")
            expected = logic.evaluate(logic.parse(output.function), values)
            if abs(level - expected * corner.vdd) > 0.1 * corner.vdd:
                raise MeasureError(f"{job.cell}: {output.name} is at {level:.4g} V with "
                                   f"{values or 'no inputs'}, but its function gives {expected}")
            levels[output.name] = expected
        power = printed(text, f"power_{index}")
        found.append({"inputs": values, "outputs": levels, "power_w": power})
    return {"kind": "leakage", "states": found, "cpu_s": cpu, "runs": attempts}


def run(corner_name, cell, name, deck=DECK, out=None):
    """One session; out moves the results from build/char, as a study does."""
    corner = corner_table.corner(corner_name)
    job = session(corner_name, cell, name)
    if out is not None:
        job = replace(job, out=Path(out))
    netlist = EXTRACTED / f"{cell}.spice"
    ports = subcircuit_ports(netlist, cell)

    result_path = job.folder / "result.json"
    if result_path.exists():
        result_path.unlink()
    started = time.monotonic()
    if job.arc is None:
        result = run_leakage(job, corner, netlist, ports)
    else:
        result = run_arc(job, corner, netlist, ports, deck)
        result.update({"max_steps_s": list(deck.steps), "settle_base_s": deck.settle_base,
                       "settle_per_farad_s": deck.settle_per_farad})
    result.update({"cell": cell, "corner": corner_name, "session": name, "netlist": shown(netlist),
                   "options": OPTIONS, "wall_s": time.monotonic() - started})
    partial = result_path.with_suffix(".part")
    partial.write_text(json.dumps(result, indent=1) + "\n")
    partial.replace(result_path)
    return result_path


def shown(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def session_rules(corner, cells, sessions_of, module, stage):
    """Make rules for one corner's sessions of a stage, and the list of their results."""
    lines = []
    results = []
    for cell in cells:
        for job in sessions_of(corner, cell):
            target = f"build/char/{corner}/{cell}/{job.name}/result.json"
            results.append(target)
            lines.append(f"{target}: build/extracted/{cell}.spice $({stage})")
            lines.append(f"\t$(PYTHON) -m rdx12t.{module} run {corner} {cell} {job.name}")
    return lines, results


def makefile(cells, corners):
    """Make rules for every session, so make -j runs them one a core."""
    lines = ["# written by rdx12t.characterise; every session of every corner", "",
             f"CORNERS := {' '.join(corners)}", ""]
    for corner in corners:
        rules, results = session_rules(corner, cells, sessions, "characterise", "CHARACTERISER")
        lines += rules + [f"RESULTS_{corner} := {' '.join(results)}", ""]
    return "\n".join(lines)


def budget(cells, corners, folder=None):
    """Sessions, CPU time and reruns of each corner and cell; a missing or unreadable session is an error."""
    lines = []
    for corner in corners:
        cpu = wall = 0.0
        count = 0
        reruns = []
        by_cell = []
        for cell in cells:
            jobs = sessions(corner, cell)
            cell_cpu = 0.0
            for job in jobs:
                path = (Path(folder) if folder else OUT) / corner / cell / job.name / "result.json"
                try:
                    result = json.loads(path.read_text())
                    cell_cpu += float(result["cpu_s"])
                    wall += float(result["wall_s"])
                    for rerun in result["reruns"] if job.arc else []:
                        reruns.append(f"  rerun: {cell} {job.name} at {float(rerun['slew_ns']):g} ns, "
                                      f"{float(rerun['load_pf']):g} pF")
                except (OSError, ValueError, KeyError, TypeError) as error:
                    raise CharError(f"{path}: {error!r}") from None
            cpu += cell_cpu
            count += len(jobs)
            by_cell.append(f"  {cell}: {len(jobs)} sessions, cpu {cell_cpu:.1f} s")
        lines.append(f"{corner}: {count} sessions, cpu {cpu:.1f} s, wall {wall:.1f} s summed over the sessions, "
                     f"points run again at twice the stop time: {len(reruns)}")
        lines += by_cell + reruns
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the characterisation sessions of rdx12t cells in ngspice")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("run", help="one session")
    one.add_argument("corner")
    one.add_argument("cell")
    one.add_argument("session")
    listing = commands.add_parser("makefile", help="make rules for every session")
    listing.add_argument("--out", required=True)
    listing.add_argument("cells", nargs="+")
    cost = commands.add_parser("budget", help="CPU time and reruns of every session of the cells")
    cost.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)

    try:
        if args.command == "run":
            path = run(args.corner, args.cell, args.session)
            print(f"{args.corner} {args.cell} {args.session}: {shown(path)}")
        elif args.command == "budget":
            print(budget(args.cells, list(corner_table.read())))
        else:
            for cell in args.cells:
                cell_pins(cell)
            text = makefile(args.cells, list(corner_table.read()))
            out = Path(args.out)
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_text(text)
    except (CharError, MeasureError, corner_table.CornerError, logic.FunctionError) as error:
        print(f"rdx12t.characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
