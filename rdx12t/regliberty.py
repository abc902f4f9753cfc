import argparse
import math
import sys
from pathlib import Path

from . import corners as corner_table
from . import liberty, logic, register
from .corners import LOADS_PF, SLEWS_NS
from .liberty import LibertyError, library_lines, number, row

ROOT = Path(__file__).resolve().parent.parent
HEADER = ("/* written by rdx12t.regliberty from the ngspice measurements of rdx12t.register\n"
          "   on the netlists of signoff extract; change the characteriser, not this file */\n")
KIT_LEF = Path("libs.ref") / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
TIMING_TYPES = {"rise": "rising_edge", "fall": "falling_edge"}
CONSTRAINT_TYPES = {("setup", "rise"): "setup_rising", ("setup", "fall"): "setup_falling",
                    ("hold", "rise"): "hold_rising", ("hold", "fall"): "hold_falling"}
EDGE_SYMBOLS = {"rise": "R", "fall": "F"}


def read_results(corner, cell, folder):
    """Every session of one register; a missing or foreign result is an error."""
    found = liberty.read_results(corner, cell, folder, register.sessions(corner, cell))
    for job, result in found.values():
        if result.get("kind") != job.kind:
            raise LibertyError(f"{job.name} at {corner}: holds another session's measurements")
    return found


def grid(result, key, rows, columns):
    table = result.get(key)
    if (not isinstance(table, list) or len(table) != rows
            or any(not isinstance(line, list) or len(line) != columns for line in table)):
        raise LibertyError(f"{result.get('session')}: {key} is not a {rows} x {columns} table")
    if any(isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)
           for line in table for value in line):
        raise LibertyError(f"{result.get('session')}: {key} holds a value that is not a number")
    return table


def values_of(entries, what):
    if not entries or any(isinstance(value, bool) or not isinstance(value, (int, float))
                          or not math.isfinite(value) for value in entries):
        raise LibertyError(f"{what} has no measured values")
    return entries


def table_group(name, template, index_1, index_2, table, indent):
    pad = " " * indent
    lines = [f"{pad}{name} ({template}) {{", f'{pad}  index_1 ("{row(index_1)}");',
             f'{pad}  index_2 ("{row(index_2)}");', f"{pad}  values ( \\"]
    for position, values in enumerate(table):
        end = ", \\" if position < len(table) - 1 else " \\"
        lines.append(f'{pad}    "{row(values)}"{end}')
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def kit_area(cell, lef=None):
    """Area of a kit cell from the SIZE of its macro in the kit's LEF."""
    lef = Path(lef) if lef else corner_table.kit() / KIT_LEF
    if not lef.is_file():
        raise LibertyError(f"{lef} is missing")
    inside = False
    for line in lef.read_text().splitlines():
        fields = line.split()
        if fields[:2] == ["MACRO", cell]:
            inside = True
        elif inside and fields[:1] == ["SIZE"]:
            try:
                return float(fields[1]) * float(fields[3])
            except (IndexError, ValueError):
                raise LibertyError(f"{lef}: cannot read {line.strip()!r}") from None
        elif inside and fields[:2] == ["END", cell]:
            break
    raise LibertyError(f"{lef} has no SIZE of {cell}")


def cell_area(reg):
    if reg.library == "kitref":
        return kit_area(reg.cell)
    return liberty.cell_area(reg.cell)


def state_power(entry):
    power = entry.get("power_w") if isinstance(entry, dict) else None
    if isinstance(power, bool) or not isinstance(power, (int, float)) or not math.isfinite(power):
        raise LibertyError(f"leakage state {entry!r} has no power that is a number")
    return power


def leakage_power(results, state):
    """Power of the leakage state with these pin levels and Q."""
    _, result = results["leakage"]
    for entry in result.get("states", []):
        if entry.get("inputs") == state[0] and entry.get("q") == state[1]:
            return state_power(entry)
    raise LibertyError(f"no leakage state with {state[0]} and Q {state[1]}")


def leakage_lines(reg, results):
    _, result = results["leakage"]
    states = result.get("states")
    if not states or not isinstance(states, list):
        raise LibertyError(f"{reg.cell}: leakage session holds no state")
    powers = [state_power(state) * 1e12 for state in states]
    lines = [f"    cell_leakage_power : {number(sum(powers) / len(powers))};"]
    for state, power in zip(states, powers):
        side = list(state["inputs"].items()) + [(reg.output, state["q"])]
        lines += ["    leakage_power () {", f"      value : {number(power)};",
                  f'      when : "{logic.when(side)}";', "    }"]
    return lines


def energy_table(reg, results, job, result):
    """Energy of the tested edge, less leakage of the state it leaves over its window."""
    energy = grid(result, "energy_pj", len(SLEWS_NS), len(LOADS_PF))
    window = grid(result, "window_ns", len(SLEWS_NS), len(LOADS_PF))
    new = 1 if job.sense == "rise" else 0
    clock_after = 1 if job.edge == "rise" else 0
    inputs = {reg.clock: clock_after, reg.data: new}
    inputs.update({pin: level for pin, level in reg.held})
    power = leakage_power(results, (inputs, new))
    return [[energy[i][j] - power * window[i][j] * 1e-9 * 1e12 for j in range(len(LOADS_PF))]
            for i in range(len(SLEWS_NS))]


def capacitance_lines(pin, rise, fall, clock=False):
    rise = values_of(rise, f"{pin} rise capacitance")
    fall = values_of(fall, f"{pin} fall capacitance")
    rise_mean, fall_mean = sum(rise) / len(rise), sum(fall) / len(fall)
    lines = [f"    pin ({pin}) {{", "      direction : input;"]
    if clock:
        lines.append("      clock : true;")
    lines += [f"      capacitance : {number((rise_mean + fall_mean) / 2)};",
              f"      rise_capacitance : {number(rise_mean)};",
              f"      rise_capacitance_range ({number(min(rise))}, {number(max(rise))});",
              f"      fall_capacitance : {number(fall_mean)};",
              f"      fall_capacitance_range ({number(min(fall))}, {number(max(fall))});",
              f"      max_transition : {number(SLEWS_NS[-1])};"]
    return lines


def statetable_lines(reg):
    """D at either clock edge, then the clock's levels hold IQ.

    The edge rows come first because a reader may take the first row that fits a change. Hold rows written
    with ~R and ~F draw a warning from OpenSTA, so the levels stand in for them.
    """
    if sorted(reg.edges) != ["fall", "rise"] or reg.held or reg.clear:
        raise LibertyError(f"{reg.cell}: a statetable is written only for a register clocked on both edges "
                           f"with no held pin")
    rows = [f"{EDGE_SYMBOLS[edge]} {level} : - : {level}" for edge in reg.edges for level in ("L", "H")]
    rows += [f"{level} - : - : N" for level in ("L", "H")]
    lines = [f'    statetable ("{reg.clock} {reg.data}", "IQ") {{']
    for position, text in enumerate(rows):
        opening = '      table : "' if position == 0 else " " * 15
        closing = '";' if position == len(rows) - 1 else ", \\"
        lines.append(f"{opening}{text}{closing}")
    return lines + ["    }"]


def storage_lines(reg):
    if len(reg.edges) != 1:
        return statetable_lines(reg)
    clocked = reg.clock if reg.edges[0] == "rise" else f"!{reg.clock}"
    lines = ["    ff (IQ, IQN) {", f'      clocked_on : "{clocked}";', f'      next_state : "{reg.data}";']
    if reg.clear:
        lines.append(f'      clear : "{reg.clear}";')
    return lines + ["    }"]


def register_lines(corner, cell, folder):
    reg = register.register(cell)
    results = read_results(corner, cell, folder)
    by_kind = {}
    for job, result in results.values():
        by_kind.setdefault(job.kind, []).append((job, result))
    lines = [f"  cell ({cell}) {{", f"    area : {number(cell_area(reg))};"]
    lines += leakage_lines(reg, results)

    # output and its clock arcs
    lines += [f"    pin ({reg.output}) {{", "      direction : output;", '      function : "IQ";',
              f"      max_capacitance : {number(LOADS_PF[-1])};"]
    clock_q = {(job.edge, job.sense): (job, result) for job, result in by_kind.get("clock_to_q", [])}
    energies = {}
    for edge in reg.edges:
        lines += ["      timing () {", f'        related_pin : "{reg.clock}";', "        timing_sense : non_unate;",
                  f"        timing_type : {TIMING_TYPES[edge]};"]
        for sense in ("rise", "fall"):
            if (edge, sense) not in clock_q:
                raise LibertyError(f"{cell}: no clock-to-Q session of the {edge} edge and Q {sense}")
            job, result = clock_q[(edge, sense)]
            delay = grid(result, "delay_ns", len(SLEWS_NS), len(LOADS_PF))
            transition = grid(result, "transition_ns", len(SLEWS_NS), len(LOADS_PF))
            lines += table_group(f"cell_{sense}", "delay_5x5", SLEWS_NS, LOADS_PF, delay, 8)
            lines += table_group(f"{sense}_transition", "delay_5x5", SLEWS_NS, LOADS_PF, transition, 8)
            energies.setdefault(sense, []).append(energy_table(reg, results, job, result))
        lines.append("      }")

    # both edges of a register clocked on both share one group, so it takes their mean
    lines += ["      internal_power () {", f'        related_pin : "{reg.clock}";']
    for sense in ("rise", "fall"):
        tables = energies[sense]
        mean = [[sum(table[i][j] for table in tables) / len(tables) for j in range(len(LOADS_PF))]
                for i in range(len(SLEWS_NS))]
        lines += table_group(f"{sense}_power", "energy_5x5", SLEWS_NS, LOADS_PF, mean, 8)
    lines += ["      }", "    }"]

    # clock
    rise, fall = [], []
    for job, result in by_kind.get("clock_to_q", []):
        charges = result.get("clock_capacitance_pf") or {}
        rise += charges.get("rise", [])
        fall += charges.get("fall", [])
    lines += capacitance_lines(reg.clock, rise, fall, clock=True) + ["    }"]

    # data and its constraints
    data = {"rise": [], "fall": []}
    for job, result in by_kind.get("clock_to_q", []):
        for sense, entries in (result.get("data_capacitance_pf") or {}).items():
            if sense not in data:
                raise LibertyError(f"{job.name}: data edge {sense!r} is neither rise nor fall")
            data[sense] += entries
    lines += capacitance_lines(reg.data, data["rise"], data["fall"])
    constraints = {(job.kind, job.edge, job.sense): result
                   for kind in ("setup", "hold") for job, result in by_kind.get(kind, [])}
    size = len(register.CONSTRAINT_SLEWS_NS)
    for kind in ("setup", "hold"):
        for edge in reg.edges:
            lines += ["      timing () {", f'        related_pin : "{reg.clock}";',
                      f"        timing_type : {CONSTRAINT_TYPES[(kind, edge)]};"]
            for sense in ("rise", "fall"):
                result = constraints.get((kind, edge, sense))
                if result is None:
                    raise LibertyError(f"{cell}: no {kind} session of the {edge} edge and data {sense}")
                if (result.get("data_slews_ns") != list(register.CONSTRAINT_SLEWS_NS)
                        or result.get("clock_slews_ns") != list(register.CONSTRAINT_SLEWS_NS)):
                    raise LibertyError(f"{result.get('session')}: measured on another index")
                bound = grid(result, "bound_ns", size, size)
                lines += table_group(f"{sense}_constraint", "constraint_3x3", register.CONSTRAINT_SLEWS_NS,
                                     register.CONSTRAINT_SLEWS_NS, bound, 8)
            lines.append("      }")
    lines.append("    }")

    # held pins: a capacitance, and no arc
    _, leakage = results["leakage"]
    held = leakage.get("held_capacitance_pf") or {}
    for pin, _ in reg.held:
        if pin not in held:
            raise LibertyError(f"{cell}: no capacitance of {pin}")
        lines += capacitance_lines(pin, held[pin].get("rise"), held[pin].get("fall")) + ["    }"]

    lines += storage_lines(reg)
    lines.append("  }")
    return lines


def constraint_template():
    slews = row(register.CONSTRAINT_SLEWS_NS)
    return ["  lu_table_template (constraint_3x3) {", "    variable_1 : constrained_pin_transition;",
            "    variable_2 : related_pin_transition;", f'    index_1 ("{slews}");', f'    index_2 ("{slews}");',
            "  }"]


def library(corner, cells, folder, name):
    lines = library_lines(f"{name}_{corner.name}", corner) + constraint_template()
    for cell in cells:
        lines += register_lines(corner.name, cell, folder)
    lines.append("}")
    return HEADER + "\n".join(lines) + "\n"


def write(corner_name, cells, folder, out, name):
    corner = corner_table.corner(corner_name)
    return liberty.write_text(library(corner, cells, folder, name), Path(out) / f"{name}_{corner.name}.lib")


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the Liberty of registers from the register sessions")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--runs", default="build/char")
    parser.add_argument("--out", required=True)
    parser.add_argument("--name", required=True, help="library name, before the corner")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    try:
        path = write(args.corner, args.cells, args.runs, args.out, args.name)
    except (LibertyError, register.RegisterError, corner_table.CornerError) as error:
        print(f"rdx12t.regliberty: {error}", file=sys.stderr)
        return 1
    print(f"{args.corner}: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
