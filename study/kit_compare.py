import argparse
import itertools
import json
import math
import os
import re
import subprocess
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from rdx12t import liberty, logic

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
ADDER = ROOT / "study" / "kit_adder"
OUT = ROOT / "build" / "study" / "kit_adder"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
PAIRS = [("rdx12t_inv_1", "sg13g2_inv_1"), ("rdx12t_tiehi", "sg13g2_tiehi"), ("rdx12t_tielo", "sg13g2_tielo")]
XOR = ("rdx12t_xor2_1", "sg13g2_xor2_1")
FULL_ADDER = "rdx12t_fa_1"
SLEW = 0.174
LOAD = 0.039
OPENROAD = ["openroad", "-exit", "-no_init", "-threads", "1"]
ARRIVAL = re.compile(r"arrival (\S+) (\S+) (\S+) (\S+)")

# ports of the synthesised adder and the pins of rdx12t_fa_1 that stand for them
INPUTS = {"a": "A", "b": "B", "ci": "CI"}
OUTPUTS = {"s": "S", "co": "CO"}


class CompareError(Exception):
    pass


class MissingCell(CompareError):
    pass


@dataclass(frozen=True)
class Arc:
    related: str
    output: str
    sense: str
    when: str
    rise: float
    fall: float


def point(values, wanted, name):
    found = [number for number, value in enumerate(values) if math.isclose(value, wanted, rel_tol=1e-9)]
    if len(found) != 1:
        raise CompareError(f"{name} has no point {wanted} (index {', '.join(f'{value:g}' for value in values)})")
    return found[0]


def entry(table, slew=SLEW, load=LOAD):
    row = point(liberty.index(table, 1), slew, f"index_1 of {table.kind}")
    column = point(liberty.index(table, 2), load, f"index_2 of {table.kind}")
    values = liberty.values(table)
    if len(values) != len(liberty.index(table, 1)) or any(len(line) != len(liberty.index(table, 2)) for line in values):
        raise CompareError(f"{table.kind} does not fill its index")
    return values[row][column]


def worst(values):
    values = list(values)
    if not values:
        raise CompareError("no delay to take the worst of")
    return max(values)


def read_library(path):
    if not path.is_file():
        raise CompareError(f"{shown(path)} is missing")
    return liberty.parse(path.read_text())


def cell_of(library, name, path):
    found = library.find("cell", name)
    if not found:
        raise MissingCell(f"{name} is not in {shown(path)}")
    if len(found) > 1:
        raise CompareError(f"{shown(path)} holds {name} {len(found)} times")
    return found[0]


def shown(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def figures(cell):
    found = {"area": float(cell.attributes["area"]), "leakage": float(cell.attributes["cell_leakage_power"]),
             "capacitance": {}, "arcs": []}
    for pin in cell.find("pin"):
        name = pin.names[0]
        if pin.attributes.get("direction") == "input":
            found["capacitance"][name] = float(pin.attributes["capacitance"])
        for timing in pin.find("timing"):
            found["arcs"].append(Arc(timing.attributes["related_pin"], name, timing.attributes.get("timing_sense", ""),
                                     timing.attributes.get("when", ""),
                                     entry(timing.one("cell_rise")), entry(timing.one("cell_fall"))))
    return found


def worst_arc(arcs, related, output):
    """The slowest edge of every group from one input to one output."""
    return worst(value for arc in arcs if (arc.related, arc.output) == (related, output)
                 for value in (arc.rise, arc.fall))


# synthesised adder

def synthesise():
    OUT.mkdir(parents=True, exist_ok=True)
    for stale in ("fa_kit.v", "fa_kit.json"):
        (OUT / stale).unlink(missing_ok=True)
    done = subprocess.run(["yosys", "-q", "-c", str(ADDER / "synth.tcl"), "-l", "synth.log"],
                          cwd=OUT, capture_output=True, text=True)
    if done.returncode != 0:
        raise CompareError(f"yosys exited with {done.returncode}; see {shown(OUT / 'synth.log')}")

    # the committed netlist is the record behind the manual's figures, so a new result must be copied over it
    fresh = (OUT / "fa_kit.v").read_text().splitlines()[1:]
    kept = (ADDER / "fa_kit.v").read_text().splitlines()[1:]
    if fresh != kept:
        raise CompareError(f"{shown(OUT / 'fa_kit.v')} differs from {shown(ADDER / 'fa_kit.v')}; "
                           "copy it over if the change is wanted")
    return netlist(json.loads((OUT / "fa_kit.json").read_text()))


def netlist(design):
    """Ports and instances of module fa from Yosys's JSON, one bit a pin."""
    try:
        module = design["modules"]["fa"]
        ports = {name: port["bits"] for name, port in module["ports"].items()}
        instances = [(cell["type"], cell["connections"]) for cell in module["cells"].values()]
    except (KeyError, TypeError) as error:
        raise CompareError(f"the adder's netlist has no {error}") from None
    for name, bits in list(ports.items()) + [(pin, bits) for _, pins in instances for pin, bits in pins.items()]:
        if not isinstance(bits, list) or len(bits) != 1 or not isinstance(bits[0], int):
            raise CompareError(f"the adder's netlist gives {name} the bits {bits!r}, not one net")
    if set(ports) != set(INPUTS) | set(OUTPUTS):
        raise CompareError(f"the adder's netlist has ports {', '.join(sorted(ports))}")
    return {name: bits[0] for name, bits in ports.items()}, \
        [(kind, {pin: bits[0] for pin, bits in pins.items()}) for kind, pins in instances]


def kit_pins(kit, kind, pins):
    """Direction and Liberty group of each connected pin of a kit cell."""
    cell = cell_of(kit, kind, "the kit's Liberty")
    if cell.attributes.get("dont_use") == "true":
        raise CompareError(f"the adder uses {kind}, which the kit marks dont_use")
    found = {}
    for name in pins:
        groups = cell.find("pin", name)
        if len(groups) != 1 or groups[0].attributes.get("direction") not in ("input", "output"):
            raise CompareError(f"the adder connects pin {name} of {kind}, which the kit's Liberty does not give")
        found[name] = (groups[0].attributes["direction"], groups[0])
    return found


def check_function(ports, instances, kit):
    """The netlist against s = a ^ b ^ ci and co = majority, in all eight input states."""
    for values in itertools.product((0, 1), repeat=3):
        nets = {ports[name]: value for name, value in zip(INPUTS, values)}
        pending = list(instances)
        while pending:
            waiting = []
            for kind, pins in pending:
                specs = kit_pins(kit, kind, pins)
                inputs = [pin for pin in pins if specs[pin][0] == "input"]
                if any(pins[pin] not in nets for pin in inputs):
                    waiting.append((kind, pins))
                    continue
                known = {pin: nets[pins[pin]] for pin in inputs}
                for pin, (direction, group) in specs.items():
                    if direction == "output":
                        if "function" not in group.attributes:
                            raise CompareError(f"output {pin} of {kind} has no function")
                        nets[pins[pin]] = logic.evaluate(logic.parse(group.attributes["function"]), known)
            if len(waiting) == len(pending):
                raise CompareError("the adder's netlist has a loop or an undriven net")
            pending = waiting
        a, b, ci = values
        if (nets.get(ports["s"]), nets.get(ports["co"])) != (a ^ b ^ ci, int(a + b + ci >= 2)):
            raise CompareError(f"the adder's netlist is not a full adder at a={a} b={b} ci={ci}")


def adder_figures(ports, instances, kit):
    loads = {}
    for name in INPUTS:
        total = 0.0
        for kind, pins in instances:
            for pin, (direction, group) in kit_pins(kit, kind, pins).items():
                if pins[pin] == ports[name] and direction == "input":
                    total += float(group.attributes["capacitance"])
        loads[name] = total
    area = sum(float(cell_of(kit, kind, "the kit's Liberty").attributes["area"]) for kind, _ in instances)
    return {"area": area, "capacitance": loads}


def time_adder(corner):
    environment = dict(os.environ, ADDER_CORNER=corner, ADDER_SLEW=f"{SLEW}", ADDER_LOAD=f"{LOAD}")
    done = subprocess.run(OPENROAD + [str(ADDER / "time.tcl")], cwd=OUT, env=environment,
                          capture_output=True, text=True)
    text = done.stdout + done.stderr
    (OUT / f"time_{corner}.log").write_text(text)
    if done.returncode != 0 or "[ERROR" in text or "[WARNING" in text:
        raise CompareError(f"OpenSTA on the adder at {corner} failed or warned; see {shown(OUT / f'time_{corner}.log')}")
    return arrivals(text)


def arrivals(text):
    """Arrival at each output edge from each input, as time.tcl prints it."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("arrival"):
            continue
        match = ARRIVAL.fullmatch(line.strip())
        if not match:
            raise CompareError(f"cannot read {line!r}")
        source, sink, edge, value = match.groups()
        if value == "none":
            raise CompareError(f"OpenSTA found no path from {source} to a {edge} of {sink}")
        try:
            value = float(value)
        except ValueError:
            raise CompareError(f"cannot read {line!r}") from None
        if not math.isfinite(value) or (source, sink, edge) in found:
            raise CompareError(f"cannot take {line!r}")
        found[(source, sink, edge)] = value
    expected = set(itertools.product(INPUTS, OUTPUTS, ("rise", "fall")))
    if set(found) - expected:
        raise CompareError(f"OpenSTA gave arrivals not asked for: {', '.join(' '.join(key) for key in sorted(set(found) - expected))}")
    if expected - set(found):
        raise CompareError(f"OpenSTA gave no arrival for {', '.join(' '.join(key) for key in sorted(expected - set(found)))}")
    return {(source, sink): worst(found[(source, sink, edge)] for edge in ("rise", "fall"))
            for source, sink in itertools.product(INPUTS, OUTPUTS)}


def kit_adder(kits):
    """Figures of the synthesised adder at each corner, with its cell list."""
    ports, instances = synthesise()
    check_function(ports, instances, kits[CORNERS[0]])
    found = {}
    for corner in CORNERS:
        found[corner] = adder_figures(ports, instances, kits[corner])
        found[corner]["delay"] = time_adder(corner)
    counts = Counter(kind for kind, _ in instances)
    cells = ", ".join(kind if count == 1 else f"{count} x {kind}" for kind, count in sorted(counts.items()))
    return found, cells


# tables for doc/cells.rst

def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        first, *rest = row
        lines.append(f"   * - {first}")
        lines += [f"     - {text}" if text else "     -" for text in rest]
    return "\n".join(lines)


def capacitance(value):
    return f"{value * 1e3:.2f}"


def delay(value):
    return f"{value * 1e3:.1f}"


def simple_rows(corner, pairs):
    rows = []
    for name, cell in pairs:
        values = figures(cell)
        caps = " / ".join(capacitance(value) for value in values["capacitance"].values())
        delays = " / ".join(f"{delay(arc.rise)} / {delay(arc.fall)}" for arc in values["arcs"])
        rows.append([corner, name, f"{values['area']:.4f}", caps, delays, f"{values['leakage']:.1f}"])
    return rows


def arc_rows(corner, name, cell):
    rows = []
    for arc in figures(cell)["arcs"]:
        rows.append([corner, name, f"{arc.related} to {arc.output}", arc.sense, arc.when or "none",
                     f"{delay(arc.rise)} / {delay(arc.fall)}"])
    return rows


def adder_row(corner, name, area, loads, delays):
    row = [corner, name, f"{area:.4f}", " / ".join(capacitance(value) for value in loads)]
    for output in OUTPUTS:
        row.append(" / ".join(delay(delays[(source, output)]) for source in INPUTS))
    return row


def main(argv=None):
    parser = argparse.ArgumentParser(description="compare rdx12t cells with the kit's at one table point")
    parser.add_argument("--lib", type=Path, default=ROOT / "lib", help="folder of rdx12t_CORNER.lib")
    args = parser.parse_args(argv)

    missing = []
    simple, xor_cells, xor_arcs, adders = [], [], [], []
    try:
        kits = {corner: read_library(KIT / f"sg13g2_stdcell_{corner}.lib") for corner in CORNERS}
        adder, adder_cells = kit_adder(kits)
        for corner in CORNERS:
            path = args.lib / f"rdx12t_{corner}.lib"
            ours = read_library(path)
            kit = kits[corner]
            pairs = []
            for mine, theirs in PAIRS:
                pairs += [(mine, cell_of(ours, mine, path)), (theirs, cell_of(kit, theirs, "the kit's Liberty"))]
            simple += simple_rows(corner, pairs)

            for name, library, where in ((XOR[0], ours, path), (XOR[1], kit, "the kit's Liberty")):
                try:
                    cell = cell_of(library, name, where)
                except MissingCell as error:
                    missing.append(str(error))
                    continue
                values = figures(cell)
                xor_cells.append([corner, name, f"{values['area']:.4f}",
                                  " / ".join(capacitance(value) for value in values["capacitance"].values()),
                                  f"{values['leakage']:.1f}"])
                xor_arcs += arc_rows(corner, name, cell)

            try:
                values = figures(cell_of(ours, FULL_ADDER, path))
                delays = {(source, output): worst_arc(values["arcs"], pin, OUTPUTS[output])
                          for source, pin in INPUTS.items() for output in OUTPUTS}
                adders.append(adder_row(corner, FULL_ADDER, values["area"],
                                        [values["capacitance"][pin] for pin in INPUTS.values()], delays))
            except MissingCell as error:
                missing.append(str(error))
            adders.append(adder_row(corner, "kit adder", adder[corner]["area"],
                                    list(adder[corner]["capacitance"].values()), adder[corner]["delay"]))
    except (CompareError, liberty.LibertyError, logic.FunctionError, OSError) as error:
        print(f"kit_compare: {error}", file=sys.stderr)
        return 1

    print(f"input slew {SLEW} ns, load {LOAD} pF; delays in ps, capacitances in fF, area in um2, leakage in pW\n")
    print(list_table(["Corner", "Cell", "Area, um2", "Input capacitance, fF", "Delay rise / fall, ps",
                      "Leakage, pW"], simple))
    print()
    print(list_table(["Corner", "Cell", "Area, um2", "Input capacitance A / B, fF", "Leakage, pW"], xor_cells))
    print()
    print(list_table(["Corner", "Cell", "Arc", "Sense", "when", "Delay rise / fall, ps"], xor_arcs))
    print()
    print(f"kit adder: {adder_cells}, synthesised by Yosys from study/kit_adder/fa.v, timed by OpenSTA\n")
    print(list_table(["Corner", "Cell", "Area, um2", "Input capacitance A / B / CI, fF",
                      "Worst delay to S from A / B / CI, ps", "Worst delay to CO from A / B / CI, ps"], adders))
    for text in missing:
        print(f"kit_compare: {text}, so its rows are left out", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
