import argparse
import json
import math
import re
import sys
from pathlib import Path

from . import characterise, logic
from . import corners as corner_table
from . import template as tp
from .cells import CELLS, build
from .corners import LOADS_PF, SLEWS_NS

ROOT = Path(__file__).resolve().parent.parent
HEADER = ("/* written by rdx12t.liberty from the ngspice measurements of rdx12t.characterise\n"
          "   on the netlists of signoff extract; change the generators, not this file */\n")
LIBRARY = "rdx12t"
MAX_TRANSITION = SLEWS_NS[-1]
MAX_CAPACITANCE = LOADS_PF[-1]
FILLERS = {"rdx12t_fill_1"}
PHYSICAL = {"rdx12t_tap", "rdx12t_fill_1"}


class LibertyError(Exception):
    pass


def number(value):
    text = f"{value:.6g}"
    return "0" if text in ("-0", "0") else text


def row(values):
    return ", ".join(number(value) for value in values)


def read_results(corner, cell, folder, jobs=None):
    """Every session's measurements of one cell; a missing or unfinished session is an error."""
    found = {}
    for job in jobs if jobs is not None else characterise.sessions(corner, cell):
        path = Path(folder) / corner / cell / job.name / "result.json"
        if not path.is_file():
            raise LibertyError(f"{cell}: no measurements of session {job.name} at {corner} ({path})")
        try:
            result = json.loads(path.read_text())
        except (json.JSONDecodeError, UnicodeDecodeError) as error:
            raise LibertyError(f"{path}: {error}") from None
        if (not isinstance(result, dict) or result.get("session") != job.name or result.get("corner") != corner
                or result.get("cell") != cell):
            raise LibertyError(f"{path}: holds another session's measurements")
        found[job.name] = (job, result)
    return found


def worst(tables):
    """The greatest entry at each point, over the tables of several side states."""
    if not tables:
        raise LibertyError("no table to take the worst of")
    rows, columns = shape(tables)
    return [[max(table[i][j] for table in tables) for j in range(columns)] for i in range(rows)]


def shape(tables):
    found = {(len(table),) + tuple(len(line) for line in table) for table in tables}
    if len(found) != 1 or len(set(next(iter(found))[1:])) != 1:
        raise LibertyError("tables of different or ragged shapes")
    rows = len(tables[0])
    return rows, len(tables[0][0]) if rows else 0


def check_table(result, key):
    table = result.get(key)
    if (not isinstance(table, list) or len(table) != len(SLEWS_NS)
            or any(not isinstance(line, list) or len(line) != len(LOADS_PF) for line in table)):
        raise LibertyError(f"{result.get('session')}: {key} is not a {len(SLEWS_NS)} x {len(LOADS_PF)} table")
    if any(isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)
           for line in table for value in line):
        raise LibertyError(f"{result.get('session')}: {key} holds a value that is not a number")
    if result.get("slews_ns") != list(SLEWS_NS) or result.get("loads_pf") != list(LOADS_PF):
        raise LibertyError(f"{result.get('session')}: measured on another index")
    return table


def table_group(name, template, table, indent):
    pad = " " * indent
    lines = [f"{pad}{name} ({template}) {{",
             f'{pad}  index_1 ("{row(SLEWS_NS)}");',
             f'{pad}  index_2 ("{row(LOADS_PF)}");',
             f"{pad}  values ( \\"]
    for index, values in enumerate(table):
        end = ", \\" if index < len(table) - 1 else " \\"
        lines.append(f'{pad}    "{row(values)}"{end}')
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def timing_groups(cell, results):
    """Timing and internal power groups of each output, keyed by output pin."""
    arcs = {}
    for job, result in results.values():
        if job.arc is None:
            continue
        arcs.setdefault((job.arc.output, job.arc.related), []).append((job, result))

    groups = {}
    for (output, related), entries in sorted(arcs.items()):
        by_sense = {}
        for job, result in entries:
            by_sense.setdefault(job.arc.sense, []).append((job, result))

        # a non-unate arc gets one group per sense, whose when allows exactly that sense's side states
        if len(by_sense) == 1:
            splits = [(sense, None, items) for sense, items in by_sense.items()]
        else:
            splits = [(sense, sorted({job.arc.side for job, _ in by_sense[sense]}), by_sense[sense])
                      for sense in ("positive_unate", "negative_unate")]

        for sense, sides, items in splits:
            tables, energies = side_tables(cell, related, output, items)
            pad = " " * 6
            lines = [f"{pad}timing () {{", f'{pad}  related_pin : "{related}";']
            if sides:
                lines += [f'{pad}  when : "{when_of(sides)}";', f'{pad}  sdf_cond : "{sdf_of(sides)}";']
            lines += [f"{pad}  timing_sense : {sense};", f"{pad}  timing_type : combinational;"]
            for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                lines += table_group(key, "delay_5x5", tables[key], 8)
            lines.append(f"{pad}}}")
            # one power group for each side state, so that a tool adds the energy of the state it is in; a
            # group with no when stands for the one state of a unate arc
            for side in sorted(energies):
                lines += [f"{pad}internal_power () {{", f'{pad}  related_pin : "{related}";']
                if sides or len(energies) > 1:
                    lines.append(f'{pad}  when : "{when_of([side])}";')
                for key in ("rise_power", "fall_power"):
                    lines += table_group(key, "energy_5x5", energies[side][key], 8)
                lines.append(f"{pad}}}")
            groups.setdefault(output, []).extend(lines)
    return groups


def side_tables(cell, related, output, items):
    """Worst delay and transition over the side states of one group, and each state's energy less the share
    that the other outputs of its edge carry."""
    sides = {job.arc.side for job, _ in items}
    tables = {}
    energies = {side: {} for side in sides}
    for edge in ("rise", "fall"):
        chosen = {job.arc.side: (job, result) for job, result in items if job.edge == edge}
        missing = sides - set(chosen)
        if missing:
            states = "; ".join(logic.when(side) or "no side state" for side in sorted(missing))
            raise LibertyError(f"{cell}: {related} to {output} has no {edge} session ({states})")
        results = [result for _, result in chosen.values()]
        tables[f"cell_{edge}"] = worst([check_table(result, "delay_ns") for result in results])
        tables[f"{edge}_transition"] = worst([check_table(result, "transition_ns") for result in results])
        for side, (job, result) in chosen.items():
            energies[side][f"{edge}_power"] = shared_energy(cell, job, check_table(result, "energy_pj"))
    return tables, energies


def moving_outputs(cell, job):
    """The outputs that the session's input edge moves, with its side state and held inputs in place."""
    input_rising, _ = characterise.edge_senses(job)
    levels = dict(job.arc.side + job.held)
    before = dict(levels, **{job.arc.related: 1 - int(input_rising)})
    after = dict(levels, **{job.arc.related: int(input_rising)})
    _, outputs = characterise.cell_pins(cell)
    moving = []
    for output in outputs:
        tree = logic.parse(output.function)
        if logic.evaluate(tree, before) != logic.evaluate(tree, after):
            moving.append(output.name)
    if job.arc.output not in moving:
        raise LibertyError(f"{cell}: session {job.name} does not move its own output {job.arc.output}")
    return moving


def shared_energy(cell, job, table):
    """The session's energy less the part that the groups of the edge's other moving outputs carry.

    A session leaves the other outputs open, so on an edge that moves n outputs its energy at the least
    load stands for the edge's energy with every output open. Each of the n groups keeps 1/n of that, so
    a tool that adds them counts it once.
    """
    count = len(moving_outputs(cell, job))
    least = LOADS_PF.index(min(LOADS_PF))
    return [[value - (count - 1) / count * line[least] for value in line] for line in table]


def when_of(sides):
    return " | ".join(logic.when(side) for side in sides)


def sdf_of(sides):
    terms = [" && ".join(f"{pin} == 1'b{value}" for pin, value in side) for side in sides]
    if len(terms) == 1:
        return terms[0]
    return " || ".join(f"({term})" if "&&" in term else term for term in terms)


def capacitances(results, pin):
    """Input capacitance by edge of the input, from every arc session that drives the pin."""
    found = {"rise": [], "fall": []}
    for job, result in results.values():
        if job.arc is None or job.arc.related != pin:
            continue
        edge = result.get("input_edge")
        if edge not in found:
            raise LibertyError(f"{result.get('session')}: input edge {edge!r} is neither rise nor fall")
        found[edge] += [value for line in check_table(result, "capacitance_pf") for value in line]
    if not found["rise"] or not found["fall"]:
        raise LibertyError(f"input {pin} has no capacitance for both edges")
    return found


def leakage_lines(cell, results):
    job, result = results["leakage"]
    states = result.get("states")
    if not states:
        raise LibertyError(f"{cell}: leakage session holds no state")
    powers = []
    lines = []
    for state in states:
        value = state["power_w"] * 1e12
        powers.append(value)
        if state["inputs"]:
            condition = logic.when(state["inputs"].items())
            lines += ["    leakage_power () {", f"      value : {number(value)};",
                      f'      when : "{condition}";', "    }"]
    return [f"    cell_leakage_power : {number(sum(powers) / len(powers))};"] + lines


def cell_area(cell):
    return build(cell).width * tp.CELL_HEIGHT


def cell_lines(corner, cell, folder):
    results = read_results(corner, cell, folder)
    spec = CELLS[cell]
    lines = [f"  cell ({cell}) {{", f"    area : {number(cell_area(cell))};"]
    if cell in PHYSICAL:
        lines += ["    dont_touch : true;", "    dont_use : true;"]
    if cell in FILLERS:
        lines.append("    is_filler_cell : true;")
    lines += leakage_lines(cell, results)

    groups = timing_groups(cell, results)
    for pin in spec.pins:
        if pin.use != "SIGNAL":
            continue
        if pin.direction == "INPUT":
            caps = capacitances(results, pin.name)
            rise = sum(caps["rise"]) / len(caps["rise"])
            fall = sum(caps["fall"]) / len(caps["fall"])
            lines += [f"    pin ({pin.name}) {{", "      direction : input;",
                      f"      capacitance : {number((rise + fall) / 2)};",
                      f"      rise_capacitance : {number(rise)};",
                      f"      rise_capacitance_range ({number(min(caps['rise']))}, {number(max(caps['rise']))});",
                      f"      fall_capacitance : {number(fall)};",
                      f"      fall_capacitance_range ({number(min(caps['fall']))}, {number(max(caps['fall']))});",
                      f"      max_transition : {number(MAX_TRANSITION)};", "    }"]
        else:
            lines += [f"    pin ({pin.name}) {{", "      direction : output;",
                      f'      function : "{pin.function}";']
            if pin.name in groups:
                lines.append(f"      max_capacitance : {number(MAX_CAPACITANCE)};")
                lines += groups[pin.name]
            lines.append("    }")
    lines.append("  }")
    return lines


def library(corner, cells, folder):
    """Every cell of the library; a register takes the register stage's sessions and its writer."""
    from . import register, regliberty

    for cell in cells:
        if cell not in CELLS:
            raise LibertyError(f"unknown cell {cell}; known cells: {', '.join(CELLS)}")
    registers = [cell for cell in cells if cell in register.REGISTERS]
    for cell in registers:
        if register.REGISTERS[cell].library != LIBRARY:
            raise LibertyError(f"{cell} is a register of the {register.REGISTERS[cell].library} library")
    lines = library_lines(f"{LIBRARY}_{corner.name}", corner)
    if registers:
        lines += regliberty.constraint_template()
    for cell in cells:
        if cell in registers:
            lines += regliberty.register_lines(corner.name, cell, folder)
        else:
            lines += cell_lines(corner.name, cell, folder)
    lines.append("}")
    return HEADER + "\n".join(lines) + "\n"


def library_lines(name, corner):
    """The library group's opening: units, thresholds, the corner and the 5 x 5 templates."""
    lines = [
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1, pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0;",
        "  default_input_pin_cap : 0;",
        "  default_output_pin_cap : 0;",
        f"  default_max_transition : {number(MAX_TRANSITION)};",
        "  in_place_swap_mode : match_footprint;",
    ]
    for edge in ("rise", "fall"):
        lines += [f"  input_threshold_pct_{edge} : 50;", f"  output_threshold_pct_{edge} : 50;",
                  f"  slew_lower_threshold_pct_{edge} : 20;", f"  slew_upper_threshold_pct_{edge} : 80;"]
    lines += [
        "  slew_derate_from_library : 1;",
        "  nom_process : 1;",
        f"  nom_temperature : {number(corner.temp)};",
        f"  nom_voltage : {number(corner.vdd)};",
        f"  operating_conditions ({name}) {{",
        "    process : 1;",
        f"    temperature : {number(corner.temp)};",
        f"    voltage : {number(corner.vdd)};",
        "  }",
        f"  default_operating_conditions : {name};",
        "  lu_table_template (delay_5x5) {",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{row(SLEWS_NS)}");',
        f'    index_2 ("{row(LOADS_PF)}");',
        "  }",
        "  power_lut_template (energy_5x5) {",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{row(SLEWS_NS)}");',
        f'    index_2 ("{row(LOADS_PF)}");',
        "  }",
    ]
    return lines


def write(corner_name, cells, folder, out):
    """The whole library or nothing: a failure leaves no file behind."""
    corner = corner_table.corner(corner_name)
    return write_text(library(corner, cells, folder), Path(out) / f"{LIBRARY}_{corner.name}.lib")


def write_text(text, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".part")
    partial.write_text(text)
    partial.replace(path)
    return path


# reading, for the Verilog writer and the tests

LEXEME = re.compile(r'\s*(?:/\*.*?\*/|"((?:[^"\\]|\\.)*)"|([^\s{}();:,"]+)|([{}();:,]))', re.S)


def lexemes(text):
    text = text.replace("\\\n", " ")
    position = 0
    found = []
    while position < len(text):
        match = LEXEME.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip() == "":
                break
            raise LibertyError(f"cannot read Liberty near {text[position:position + 40]!r}")
        position = match.end()
        quoted, word, symbol = match.groups()
        if quoted is not None:
            found.append(("string", quoted))
        elif word is not None:
            found.append(("word", word))
        elif symbol is not None:
            found.append(("symbol", symbol))
    return found


class Group:
    def __init__(self, kind, names):
        self.kind = kind
        self.names = names
        self.attributes = {}
        self.complex = {}
        self.groups = []

    def find(self, kind, name=None):
        return [group for group in self.groups if group.kind == kind and (name is None or name in group.names)]

    def one(self, kind, name=None):
        found = self.find(kind, name)
        if len(found) != 1:
            raise LibertyError(f"{self.kind} {' '.join(self.names)}: {len(found)} groups {kind} {name or ''}")
        return found[0]


def parse(text):
    items = lexemes(text)
    position = 0

    def expect(symbol):
        nonlocal position
        if position >= len(items) or items[position] != ("symbol", symbol):
            got = items[position][1] if position < len(items) else "the end"
            raise LibertyError(f"expected {symbol!r} in Liberty, found {got!r}")
        position += 1

    def statement(parent):
        nonlocal position
        kind = items[position][1]
        position += 1
        if items[position] == ("symbol", ":"):
            position += 1
            parent.attributes[kind] = items[position][1]
            position += 1
            if position < len(items) and items[position] == ("symbol", ";"):
                position += 1
            return
        expect("(")
        values = []
        while items[position] != ("symbol", ")"):
            if items[position][0] != "symbol":
                values.append(items[position][1])
            position += 1
        expect(")")
        if position < len(items) and items[position] == ("symbol", "{"):
            position += 1
            group = Group(kind, values)
            while items[position] != ("symbol", "}"):
                statement(group)
            expect("}")
            parent.groups.append(group)
        else:
            if position < len(items) and items[position] == ("symbol", ";"):
                position += 1
            parent.complex.setdefault(kind, []).append(values)

    root = Group("root", [])
    try:
        while position < len(items):
            statement(root)
    except IndexError:
        raise LibertyError("Liberty ends inside a group") from None
    return root.one("library")


def values(group):
    """A table's values as rows of floats."""
    rows = group.complex.get("values")
    if not rows:
        raise LibertyError(f"table {group.kind} has no values")
    return [[float(value) for value in line.split(",")] for line in rows[0]]


def index(group, number):
    found = group.complex.get(f"index_{number}")
    if not found:
        raise LibertyError(f"table {group.kind} has no index_{number}")
    return [float(value) for value in found[0][0].split(",")]


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the rdx12t Liberty of one corner from the characterisation runs")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--runs", default="build/char")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    try:
        path = write(args.corner, args.cells, args.runs, args.out)
    except (LibertyError, characterise.CharError, corner_table.CornerError, logic.FunctionError) as error:
        print(f"rdx12t.liberty: {error}", file=sys.stderr)
        return 1
    print(f"{args.corner}: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
