import argparse
import itertools
import json
import os
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import corners as corner_table
from . import logic
from .cells import CELLS
from .corners import LOADS_PF, SLEWS_NS
from .measure import (DRIVE_CURRENT, SLEW_HIGH, SLEW_LOW, SUPPLY_CURRENT, Edge, MeasureError, RunError,
                      check_log, measure_edge, printed, read_wave)

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"
OUT = ROOT / "build" / "char"

# deck settings, the same in every session
MAX_STEP = 5e-12
OPTIONS = "method=gear reltol=1e-4 chgtol=1e-17 abstol=1e-12 vntol=1e-6"
EDGE_START = 50e-12
# the window after the input ramp grows with the load, so a heavy load settles inside it
SETTLE_BASE = 1e-9
SETTLE_PER_FARAD = 40e-9 / 1e-12
ATTEMPTS = 2


class CharError(Exception):
    pass


@dataclass(frozen=True)
class Session:
    corner: str
    cell: str
    name: str
    arc: object = None
    edge: str = ""

    @property
    def folder(self):
        return OUT / self.corner / self.cell / self.name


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


def cell_arcs(name):
    inputs, outputs = cell_pins(name)
    found = []
    for output in outputs:
        if not output.function:
            raise CharError(f"{name}: output {output.name} has no function")
        found += logic.arcs(inputs, output.name, output.function)
    return found


def sessions(corner, cell):
    found = [Session(corner, cell, "leakage")]
    for arc in cell_arcs(cell):
        for edge in ("rise", "fall"):
            found.append(Session(corner, cell, arc_name(arc, edge), arc, edge))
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


def window(slew, load):
    ramp = round(slew / (SLEW_HIGH - SLEW_LOW), 15)
    stop = round(EDGE_START + ramp + SETTLE_BASE + SETTLE_PER_FARAD * load, 12)
    return ramp, stop


def points():
    for i, slew in enumerate(SLEWS_NS):
        for j, load in enumerate(LOADS_PF):
            yield i, j, slew * 1e-9, load * 1e-12


def pwl(levels):
    return "[ " + " ".join(f"{t:.12g} {v:.6g}" for t, v in levels) + " ]"


def arc_deck(job, corner, netlist, ports):
    arc = job.arc
    vdd = corner.vdd
    output_rising = job.edge == "rise"
    input_rising = output_rising == (arc.sense == "positive_unate")
    low, high = (0.0, vdd) if input_rising else (vdd, 0.0)

    lines = header(job.cell, f"{job.name} at {corner.name}", corner, netlist, ports)
    lines.append(f"vdrive {arc.related.lower()} 0 pwl(0 {low:g} 1 {low:g})")
    for pin, value in arc.side:
        lines.append(f"vpin_{pin.lower()} {pin.lower()} 0 {vdd * value:g}")
    lines.append(f"cload {arc.output.lower()} 0 1f")
    for pin in ports:
        if pin in (arc.related, arc.output, "VDD", "VSS") or pin in dict(arc.side):
            continue
        lines.append(f"rfloat_{pin.lower()} {pin.lower()} 0 1e12")

    names = [f"v({arc.related.lower()})", f"v({arc.output.lower()})", DRIVE_CURRENT, SUPPLY_CURRENT]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=10",
              f"save {' '.join(names)}"]

    # leakage of the states before and after the edge
    for label, level in (("before", low), ("after", high)):
        lines += [f"alter @vdrive[pwl] = {pwl([(0, level), (1, level)])}", "op",
                  f"let leak_{label} = -i(vvdd)", f"print leak_{label}", "destroy all"]

    for i, j, slew, load in points():
        ramp, stop = window(slew, load)
        levels = [(0, low), (EDGE_START, low), (EDGE_START + ramp, high), (stop, high)]
        lines += [
            f"alter @vdrive[pwl] = {pwl(levels)}",
            f"alter cload = {load:.6g}",
            f"tran {MAX_STEP:g} {stop:.12g} 0 {MAX_STEP:g}",
            f"wrdata point_{i}_{j}.txt {' '.join(names)}",
            "destroy all",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names, input_rising, output_rising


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


def ngspice(folder, deck):
    """One batch run in its own folder, run once more if it stops; CPU seconds and the log text."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "deck.cir").write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")

    cpu = 0.0
    failure = None
    for attempt in range(1, ATTEMPTS + 1):
        for stale in folder.glob("point_*.txt"):
            stale.unlink()
        before = os.times()
        result = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, env=env, capture_output=True, text=True)
        text = result.stdout + result.stderr
        code = result.returncode
        after = os.times()
        cpu += (after.children_user - before.children_user) + (after.children_system - before.children_system)
        (folder / f"ngspice.{attempt}.log").write_text(text)
        try:
            if code != 0:
                raise RunError(f"ngspice exited with {code}")
            check_log(text)
            return cpu, attempt, text
        except RunError as error:
            failure = error
    raise CharError(f"{folder}: {failure} in {ATTEMPTS} runs")


def run_arc(job, corner, netlist, ports):
    deck, names, input_rising, output_rising = arc_deck(job, corner, netlist, ports)
    cpu, attempts, text = ngspice(job.folder, deck)
    leak_before = printed(text, "leak_before")
    leak_after = printed(text, "leak_after")

    tables = {key: [[None] * len(LOADS_PF) for _ in SLEWS_NS]
              for key in ("delay", "transition", "energy", "capacitance")}
    for i, j, slew, load in points():
        _, stop = window(slew, load)
        wave = read_wave(job.folder / f"point_{i}_{j}.txt", names, stop)
        edge = Edge(corner.vdd, EDGE_START, stop, load, input_rising, output_rising, leak_before, leak_after)
        try:
            point = measure_edge(wave, edge, names[0], names[1])
        except MeasureError as error:
            raise MeasureError(f"{job.folder.name} slew {slew * 1e9:g} ns load {load * 1e12:g} pF: {error}") from None
        tables["delay"][i][j] = point.delay * 1e9
        tables["transition"][i][j] = point.transition * 1e9
        tables["energy"][i][j] = point.energy * 1e12
        tables["capacitance"][i][j] = point.capacitance * 1e12

    return {
        "kind": "arc", "related": job.arc.related, "output": job.arc.output, "edge": job.edge,
        "sense": job.arc.sense, "side": [[pin, value] for pin, value in job.arc.side],
        "input_edge": "rise" if input_rising else "fall",
        "slews_ns": list(SLEWS_NS), "loads_pf": list(LOADS_PF),
        "delay_ns": tables["delay"], "transition_ns": tables["transition"],
        "energy_pj": tables["energy"], "capacitance_pf": tables["capacitance"],
        "leakage_before_w": leak_before, "leakage_after_w": leak_after,
        "cpu_s": cpu, "runs": attempts,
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


def run(corner_name, cell, name):
    corner = corner_table.corner(corner_name)
    job = session(corner_name, cell, name)
    netlist = EXTRACTED / f"{cell}.spice"
    ports = subcircuit_ports(netlist, cell)

    result_path = job.folder / "result.json"
    if result_path.exists():
        result_path.unlink()
    started = time.monotonic()
    if job.arc is None:
        result = run_leakage(job, corner, netlist, ports)
    else:
        result = run_arc(job, corner, netlist, ports)
    result.update({"cell": cell, "corner": corner_name, "session": name, "netlist": shown(netlist),
                   "max_step_s": MAX_STEP, "options": OPTIONS, "wall_s": time.monotonic() - started})
    partial = result_path.with_suffix(".part")
    partial.write_text(json.dumps(result, indent=1) + "\n")
    partial.replace(result_path)
    return result_path


def shown(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def makefile(cells, corners):
    """Make rules for every session, so make -j runs them one a core."""
    lines = ["# written by rdx12t.characterise; every session of every corner", "",
             f"CORNERS := {' '.join(corners)}", ""]
    for corner in corners:
        results = []
        for cell in cells:
            for job in sessions(corner, cell):
                target = f"build/char/{corner}/{cell}/{job.name}/result.json"
                results.append(target)
                lines.append(f"{target}: build/extracted/{cell}.spice $(CHARACTERISER)")
                lines.append(f"\t$(PYTHON) -m rdx12t.characterise run {corner} {cell} {job.name}")
        lines.append(f"RESULTS_{corner} := {' '.join(results)}")
        lines.append("")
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
    args = parser.parse_args(argv)

    try:
        if args.command == "run":
            path = run(args.corner, args.cell, args.session)
            print(f"{args.corner} {args.cell} {args.session}: {shown(path)}")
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
