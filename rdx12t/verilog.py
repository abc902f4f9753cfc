import argparse
import itertools
import sys
from pathlib import Path

from . import liberty, logic
from .cells import CELLS
from .corners import LOADS_PF, SLEWS_NS

HEADER = "// written by rdx12t.verilog from the typical Liberty; change the generators, not this file\n"
POINT = "// specify delays are the Liberty entries at an input slew of {slew} ns and a load of {load} pF\n"

# the table point that every specify delay stands for
SLEW_INDEX = 1
LOAD_INDEX = 1


class VerilogError(Exception):
    pass


def entry(group, name):
    """The table entry at the stated point, checked against the table's own index."""
    table = group.one(name)
    if liberty.index(table, 1) != list(SLEWS_NS) or liberty.index(table, 2) != list(LOADS_PF):
        raise VerilogError(f"{name} of {group.attributes.get('related_pin')} is not on the library's index")
    return liberty.values(table)[SLEW_INDEX][LOAD_INDEX]


def same_function(first, second, pins):
    trees = [logic.parse(first), logic.parse(second)]
    for values in itertools.product((0, 1), repeat=len(pins)):
        state = dict(zip(pins, values))
        if logic.evaluate(trees[0], state) != logic.evaluate(trees[1], state):
            return False
    return True


def model(cell, library):
    if cell not in CELLS:
        raise VerilogError(f"unknown cell {cell}; known cells: {', '.join(CELLS)}")
    found = library.find("cell", cell)
    if len(found) != 1:
        raise VerilogError(f"the Liberty has no cell {cell}")
    group = found[0]
    signals = [pin for pin in CELLS[cell].pins if pin.use == "SIGNAL"]

    lines = ["`timescale 1ns/1ps", "`celldefine", f"module {cell} ({', '.join(pin.name for pin in signals)});"]
    lines += [f"  {pin.direction.lower()} {pin.name};" for pin in signals]
    if signals:
        lines.append("")

    paths = []
    for pin in signals:
        if pin.direction != "OUTPUT":
            continue
        pins = group.find("pin", pin.name)
        if len(pins) != 1:
            raise VerilogError(f"{cell}: the Liberty has no pin {pin.name}")
        function = pins[0].attributes.get("function")
        if function is None or not same_function(function, pin.function, [p.name for p in signals]):
            raise VerilogError(f"{cell}: the Liberty gives {pin.name} the function {function!r}, not {pin.function!r}")
        lines.append(f"  assign {pin.name} = {logic.verilog(logic.parse(function))};")
        for timing in pins[0].find("timing"):
            related = timing.attributes["related_pin"]
            rise = entry(timing, "cell_rise")
            fall = entry(timing, "cell_fall")
            path = f"({related} => {pin.name}) = ({rise:.4f}, {fall:.4f});"
            when = timing.attributes.get("when")
            paths.append(f"    if ({logic.verilog(logic.parse(when))}) {path}" if when else f"    {path}")

    if paths:
        lines += ["", "  specify"] + paths + ["  endspecify"]
    lines += ["endmodule", "`endcelldefine"]
    point = POINT.format(slew=SLEWS_NS[SLEW_INDEX], load=LOADS_PF[LOAD_INDEX]) if paths else ""
    return HEADER + point + "\n".join(lines) + "\n"


def write(lib_path, cells, out):
    lib_path = Path(lib_path)
    if not lib_path.is_file():
        raise VerilogError(f"{lib_path} is missing")
    library = liberty.parse(lib_path.read_text())
    texts = {cell: model(cell, library) for cell in cells}
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for cell, text in texts.items():
        path = out / f"{cell}.v"
        partial = path.with_suffix(".part")
        partial.write_text(text)
        partial.replace(path)
    return sorted(texts)


def main(argv=None):
    parser = argparse.ArgumentParser(description="write rdx12t Verilog models with specify delays from a Liberty")
    parser.add_argument("--lib", required=True)
    parser.add_argument("--out", default="build/verilog")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    try:
        written = write(args.lib, args.cells, args.out)
    except (VerilogError, liberty.LibertyError, logic.FunctionError) as error:
        print(f"rdx12t.verilog: {error}", file=sys.stderr)
        return 1
    print(f"{len(written)} models in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
