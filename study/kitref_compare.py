import argparse
import math
import os
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

from rdx12t import liberty
from rdx12t.corners import LOADS_PF, SLEWS_NS

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
KITREF = ROOT / "build" / "kitref"
CELL = "sg13g2_dfrbpq_1"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
CLOCK, DATA, OUTPUT = "CLK", "D", "Q"
INPUTS = ("CLK", "D", "RESET_B")
DELAYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CHECKS = ("setup_rising", "hold_rising")
CONSTRAINTS = ("rise_constraint", "fall_constraint")
ENERGIES = ("rise_power", "fall_power")
POWER_POINT = (SLEWS_NS[0], LOADS_PF[0])
UNITS = {"time_unit": "1ns", "voltage_unit": "1v", "leakage_power_unit": "1pw"}
LOAD_UNIT = ["1", "pf"]


class CompareError(Exception):
    pass


@dataclass(frozen=True)
class Table:
    rows: list
    columns: list
    values: list
    variables: tuple


@dataclass(frozen=True)
class Point:
    row: float
    column: float
    ours: float
    kit: float

    @property
    def at(self):
        return f"({self.row:g}, {self.column:g})"

    def difference(self):
        return self.ours - self.kit

    def percent(self):
        if self.kit == 0:
            raise CompareError(f"the kit's value at {self.at} is zero, so the difference has no percentage")
        return 100 * (self.ours - self.kit) / self.kit


def shown(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# reading one Liberty

def one(group, kind, name, where):
    found = group.find(kind, name)
    if not found:
        raise CompareError(f"{where} has no {kind} {name}")
    if len(found) > 1:
        raise CompareError(f"{where} holds {kind} {name} {len(found)} times")
    return found[0]


def chosen(groups, what, where):
    if not groups:
        raise CompareError(f"{where} has no {what}")
    if len(groups) > 1:
        raise CompareError(f"{where} has {len(groups)} groups of {what}")
    return groups[0]


def timing(pin, related, kind, where):
    groups = [group for group in pin.find("timing")
              if group.attributes.get("related_pin") == related and group.attributes.get("timing_type") == kind]
    return chosen(groups, f"{kind} timing from {related}", where)


def internal_power(pin, related, where):
    groups = [group for group in pin.find("internal_power")
              if group.attributes.get("related_pin") == related and "when" not in group.attributes]
    return chosen(groups, f"internal power from {related} without a when", where)


def scalar(group, name, where):
    text = group.attributes.get(name)
    if text is None:
        raise CompareError(f"{where} has no {name}")
    try:
        value = float(text)
    except ValueError:
        raise CompareError(f"{where}: cannot read {name} {text!r}") from None
    if not math.isfinite(value):
        raise CompareError(f"{where}: {name} is {text}")
    return value


def check_units(library, where):
    for name, unit in UNITS.items():
        given = library.attributes.get(name)
        if given is None or given.lower() != unit:
            raise CompareError(f"{where}: {name} is {given}, where this study reads {unit}")
    given = library.complex.get("capacitive_load_unit")
    if not given or [text.lower() for text in given[0]] != LOAD_UNIT:
        raise CompareError(f"{where}: capacitive_load_unit is {given}, where this study reads 1 pf")


def variables(library, table, where):
    name = table.names[0] if table.names else None
    templates = library.find("lu_table_template", name) + library.find("power_lut_template", name)
    if name is None or len(templates) != 1:
        raise CompareError(f"{where}: {table.kind} names template {name}, which the library does not define once")
    return tuple(templates[0].attributes.get(f"variable_{number}") for number in (1, 2))


def table_of(library, group, kind, where):
    found = group.find(kind)
    if not found:
        raise CompareError(f"{where} has no {kind} table")
    if len(found) > 1:
        raise CompareError(f"{where} has {len(found)} {kind} tables")
    table = found[0]
    try:
        rows, columns, values = liberty.index(table, 1), liberty.index(table, 2), liberty.values(table)
    except (liberty.LibertyError, ValueError, IndexError) as error:
        raise CompareError(f"{where}: cannot read {kind}: {error}") from None
    if len(values) != len(rows) or any(len(line) != len(columns) for line in values):
        raise CompareError(f"{where}: {kind} does not fill its {len(rows)} x {len(columns)} index")
    if not all(math.isfinite(value) for value in rows + columns + [value for line in values for value in line]):
        raise CompareError(f"{where}: {kind} holds a value that is not a number")
    return Table(rows, columns, values, variables(library, table, where))


def figures(path):
    """The register's tables and scalars from one Liberty; any missing item is an error."""
    where = shown(path)
    if not Path(path).is_file():
        raise CompareError(f"{where} is missing")
    try:
        library = liberty.parse(Path(path).read_text())
    except (liberty.LibertyError, UnicodeDecodeError) as error:
        raise CompareError(f"{where}: {error}") from None
    check_units(library, where)
    cell = one(library, "cell", CELL, where)
    where = f"{where}: {CELL}"
    pins = {name: one(cell, "pin", name, where) for name in (OUTPUT,) + INPUTS}

    # clock to output
    found = {"delays": {}, "checks": {}, "energies": {}}
    arc = timing(pins[OUTPUT], CLOCK, "rising_edge", f"{where} pin {OUTPUT}")
    for kind in DELAYS:
        found["delays"][kind] = table_of(library, arc, kind, f"{where} {CLOCK} to {OUTPUT}")
    power = internal_power(pins[OUTPUT], CLOCK, f"{where} pin {OUTPUT}")
    for kind in ENERGIES:
        found["energies"][kind] = table_of(library, power, kind, f"{where} {CLOCK} to {OUTPUT} internal power")

    # setup and hold
    for check in CHECKS:
        group = timing(pins[DATA], CLOCK, check, f"{where} pin {DATA}")
        for kind in CONSTRAINTS:
            found["checks"][(check, kind)] = table_of(library, group, kind, f"{where} {check}")

    found["capacitance"] = {name: scalar(pins[name], "capacitance", f"{where} pin {name}") for name in INPUTS}
    found["leakage"] = scalar(cell, "cell_leakage_power", where)
    return found


# comparing at shared points

def position(index, value):
    for number, point in enumerate(index):
        if math.isclose(point, value, rel_tol=1e-6):
            return number
    return None


def shared(ours, kit):
    """Entries at the points that both indexes hold, read straight from the tables."""
    points = []
    for row, slew in enumerate(ours.rows):
        kit_row = position(kit.rows, slew)
        if kit_row is None:
            continue
        for column, other in enumerate(ours.columns):
            kit_column = position(kit.columns, other)
            if kit_column is not None:
                points.append(Point(slew, other, ours.values[row][column], kit.values[kit_row][kit_column]))
    return points


def entry(table, row, column, what):
    found = (position(table.rows, row), position(table.columns, column))
    if None in found:
        raise CompareError(f"{what} has no point ({row:g}, {column:g})")
    return table.values[found[0]][found[1]]


def spread(points, measure):
    """Median of one measure over the points, and the largest in magnitude with its sign and point."""
    if not points:
        raise CompareError("the two tables have no point in common")
    values = [measure(point) for point in points]
    largest = max(range(len(values)), key=lambda number: abs(values[number]))
    return statistics.median(values), values[largest], points[largest]


def paired(kind, ours, kit):
    if ours.variables != kit.variables:
        raise CompareError(f"{kind} is indexed by {' x '.join(map(str, ours.variables))} in the project's Liberty "
                           f"but by {' x '.join(map(str, kit.variables))} in the kit's")
    points = shared(ours, kit)
    if not points:
        raise CompareError(f"{kind}: the project's and the kit's indexes have no point in common")
    return points


def compare(ours_path, kit_path):
    """Every figure of one corner: shared points of each table, then the scalars side by side."""
    ours, kit = figures(ours_path), figures(kit_path)
    tables = {}
    for kind in DELAYS:
        tables[f"{CLOCK} to {OUTPUT} {kind}"] = paired(kind, ours["delays"][kind], kit["delays"][kind])
    for (check, kind), table in ours["checks"].items():
        tables[f"{check} {kind}"] = paired(f"{check} {kind}", table, kit["checks"][(check, kind)])

    scalars = [(f"{name} capacitance, fF", 1e3 * ours["capacitance"][name], 1e3 * kit["capacitance"][name])
               for name in INPUTS]
    scalars.append(("cell_leakage_power, pW", ours["leakage"], kit["leakage"]))
    slew, load = POWER_POINT
    for kind in ENERGIES:
        what = f"{CLOCK} to {OUTPUT} {kind}"
        scalars.append((f"{what} at ({slew:g} ns, {load:g} pF), fJ",
                        1e3 * entry(ours["energies"][kind], slew, load, f"the project's {what}"),
                        1e3 * entry(kit["energies"][kind], slew, load, f"the kit's {what}")))
    return tables, scalars


# report

def signed(value, digits=1):
    return f"{value:+.{digits}f}"


def summary_lines(tables):
    lines = [f"{'table':<30} {'points':>6} {'median ps':>10} {'largest ps':>11}  {'at':<17}"
             f"{'median %':>9} {'largest %':>10}  at"]
    for name, points in tables.items():
        median, largest, where = spread(points, Point.difference)
        line = (f"{name:<30} {len(points):>6} {signed(1e3 * median):>10} {signed(1e3 * largest):>11}  "
                f"{where.at:<17}")
        # setup and hold sit near zero or below it, so they get no percentage
        if name.split()[-1] in DELAYS:
            median, largest, where = spread(points, Point.percent)
            line += f"{signed(median):>9} {signed(largest):>10}  {where.at}"
        lines.append(line.rstrip())
    return lines


def check_lines(tables):
    lines = [f"{'check':<13} {'data ns':>8} {'clock ns':>9}  {'rise: project':>13} {'kit':>7} {'diff':>7}"
             f"  {'fall: project':>13} {'kit':>7} {'diff':>7}"]
    for check in CHECKS:
        sides = [{(point.row, point.column): point for point in tables[f"{check} {kind}"]} for kind in CONSTRAINTS]
        for row, column in sorted(set().union(*sides)):
            line = f"{check:<13} {row:>8g} {column:>9g}"
            for side in sides:
                point = side.get((row, column))
                if point is None:
                    line += f"  {'':>13} {'':>7} {'':>7}"
                else:
                    line += f"  {1e3 * point.ours:>13.1f} {1e3 * point.kit:>7.1f} {signed(1e3 * point.difference()):>7}"
            lines.append(line.rstrip())
    return lines


def scalar_lines(scalars):
    lines = [f"{'figure':<48} {'project':>9} {'kit':>9} {'diff %':>8}"]
    for name, ours, kit in scalars:
        share = signed(100 * (ours - kit) / kit) if kit else "none"
        lines.append(f"{name:<48} {ours:>9.2f} {kit:>9.2f} {share:>8}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"compare the register stage's {CELL} with the kit's Liberty")
    parser.add_argument("--kitref", type=Path, default=KITREF, help="folder of kitref_CORNER.lib")
    parser.add_argument("--kit", type=Path, default=KIT, help="folder of sg13g2_stdcell_CORNER.lib")
    args = parser.parse_args(argv)

    report = []
    try:
        for corner in CORNERS:
            ours, kit = args.kitref / f"kitref_{corner}.lib", args.kit / f"sg13g2_stdcell_{corner}.lib"
            tables, scalars = compare(ours, kit)
            report += ["", f"{corner}: {shown(ours)} against {shown(kit)}", ""]
            report += summary_lines(tables) + [""] + check_lines(tables) + [""] + scalar_lines(scalars)
    except (CompareError, OSError) as error:
        print(f"kitref_compare: {error}", file=sys.stderr)
        return 1

    print(f"{CELL}, the project's register stage beside the kit's Liberty, only at points that both indexes hold")
    print("difference = project - kit; the largest is the largest in magnitude, with its sign")
    print("points are (input slew ns, load pF) for CLK to Q and (data slew ns, clock slew ns) for setup and hold")
    print("\n".join(report))
    return 0


if __name__ == "__main__":
    sys.exit(main())
