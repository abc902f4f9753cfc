import argparse
import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("kitref_compare", ROOT / "study" / "kitref_compare.py")
kitref_compare = importlib.util.module_from_spec(spec)
spec.loader.exec_module(kitref_compare)

from rdx12t import liberty  # noqa: E402

CompareError = kitref_compare.CompareError
CORNERS = kitref_compare.CORNERS
OURS = "rdx12t_detff6_1"
KIT_CELL = kitref_compare.CELL
CLOCK, DATA, OUTPUT = "CLK", "D", "Q"
DELAY_POINT = (0.174, 0.039)
CHECK_POINT = (0.51636, 0.51636)
EDGES = {"rise": "rising", "fall": "falling"}


def cell_figures(path, name):
    """Area, clock-to-Q at DELAY_POINT and setup and hold at CHECK_POINT for each active edge."""
    where = kitref_compare.shown(path)
    if not Path(path).is_file():
        raise CompareError(f"{where} is missing")
    try:
        library = liberty.parse(Path(path).read_text())
    except (liberty.LibertyError, UnicodeDecodeError) as error:
        raise CompareError(f"{where}: {error}") from None
    kitref_compare.check_units(library, where)
    cell = kitref_compare.one(library, "cell", name, where)
    where = f"{where}: {name}"
    output = kitref_compare.one(cell, "pin", OUTPUT, where)
    data = kitref_compare.one(cell, "pin", DATA, where)
    clock = kitref_compare.one(cell, "pin", CLOCK, where)

    found = {"area, um2": kitref_compare.scalar(cell, "area", where),
             "CLK capacitance, fF": 1e3 * kitref_compare.scalar(clock, "capacitance", f"{where} pin {CLOCK}"),
             "D capacitance, fF": 1e3 * kitref_compare.scalar(data, "capacitance", f"{where} pin {DATA}")}
    edges = [edge for edge, word in EDGES.items()
             if any(group.attributes.get("timing_type") == f"{word}_edge" for group in output.find("timing"))]
    if not edges:
        raise CompareError(f"{where} has no clock-to-Q arc")
    for edge in edges:
        word = EDGES[edge]
        arc = kitref_compare.timing(output, CLOCK, f"{word}_edge", f"{where} pin {OUTPUT}")
        for kind in ("cell_rise", "cell_fall"):
            table = kitref_compare.table_of(library, arc, kind, f"{where} {word} edge")
            value = kitref_compare.entry(table, *DELAY_POINT, f"{where} {word} edge {kind}")
            found[f"CLK {edge} to Q {kind[5:]}, ps"] = 1e3 * value
        for check in ("setup", "hold"):
            group = kitref_compare.timing(data, CLOCK, f"{check}_{word}", f"{where} pin {DATA}")
            for kind in ("rise_constraint", "fall_constraint"):
                table = kitref_compare.table_of(library, group, kind, f"{where} {check}_{word}")
                value = kitref_compare.entry(table, *CHECK_POINT, f"{where} {check}_{word} {kind}")
                found[f"{check} {edge} edge, D {kind[:4]}, ps"] = 1e3 * value
    return found


def table_lines(columns):
    """One row a figure, one column a source; a figure a source lacks is shown as a dash."""
    names = []
    for _, figures in columns:
        names += [name for name in figures if name not in names]
    lines = [f"{'figure':<32}" + "".join(f"{title:>16}" for title, _ in columns)]
    for name in names:
        cells = []
        for _, figures in columns:
            cells.append(f"{figures[name]:>16.1f}" if name in figures else f"{'-':>16}")
        lines.append(f"{name:<32}" + "".join(cells))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"{OURS} beside {KIT_CELL}, from three Liberty files")
    parser.add_argument("--lib", type=Path, default=ROOT / "lib", help="folder of rdx12t_CORNER.lib")
    parser.add_argument("--kitref", type=Path, default=kitref_compare.KITREF, help="folder of kitref_CORNER.lib")
    parser.add_argument("--kit", type=Path, default=kitref_compare.KIT, help="folder of sg13g2_stdcell_CORNER.lib")
    args = parser.parse_args(argv)

    report = []
    try:
        for corner in CORNERS:
            columns = [(OURS[7:], cell_figures(args.lib / f"rdx12t_{corner}.lib", OURS)),
                       ("kit, same stage", cell_figures(args.kitref / f"kitref_{corner}.lib", KIT_CELL)),
                       ("kit Liberty", cell_figures(args.kit / f"sg13g2_stdcell_{corner}.lib", KIT_CELL))]
            report += ["", corner, ""] + table_lines(columns)
    except (CompareError, OSError) as error:
        print(f"register_compare: {error}", file=sys.stderr)
        return 1

    print(f"{OURS} beside {KIT_CELL}: the kit cell characterised by the project's register stage on its")
    print("extracted layout, and the kit's own Liberty")
    print(f"clock-to-Q at a clock slew of {DELAY_POINT[0]} ns and a load of {DELAY_POINT[1]} pF; setup and hold at "
          f"data and clock slews of {CHECK_POINT[0]} ns")
    print("\n".join(report))
    return 0


if __name__ == "__main__":
    sys.exit(main())
