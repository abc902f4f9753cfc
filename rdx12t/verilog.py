import argparse
import itertools
import sys
from dataclasses import dataclass
from pathlib import Path

from . import liberty, logic
from .cells import CELLS
from .corners import LOADS_PF, SLEWS_NS
from .register import CONSTRAINT_SLEWS_NS

HEADER = "// written by rdx12t.verilog from the typical Liberty; change the generators, not this file\n"
POINT = "// specify delays are the Liberty entries at an input slew of {slew} ns and a load of {load} pF\n"
CONSTRAINT_POINT = "// setup and hold are the constraint entries at a data slew and a clock slew of {slew} ns\n"

# the table point that every specify delay stands for
SLEW_INDEX = 1
LOAD_INDEX = 1
# the constraint point, the middle of the 3 x 3 grid in both slews
CONSTRAINT_INDEX = 1

STATETABLE_EDGES = {"R": "rise", "F": "fall"}
ARC_EDGES = {"rising_edge": "rise", "falling_edge": "fall"}
KEYWORDS = {"rise": "posedge", "fall": "negedge"}


class VerilogError(Exception):
    pass


def entry(group, name):
    """The table entry at the stated point, checked against the table's own index."""
    table = group.one(name)
    if liberty.index(table, 1) != list(SLEWS_NS) or liberty.index(table, 2) != list(LOADS_PF):
        raise VerilogError(f"{name} of {group.attributes.get('related_pin')} is not on the library's index")
    return liberty.values(table)[SLEW_INDEX][LOAD_INDEX]


def constraint_entry(group, name):
    table = group.one(name)
    if (liberty.index(table, 1) != list(CONSTRAINT_SLEWS_NS)
            or liberty.index(table, 2) != list(CONSTRAINT_SLEWS_NS)):
        raise VerilogError(f"{name} of {group.attributes.get('timing_type')} is not on the constraint index")
    return liberty.values(table)[CONSTRAINT_INDEX][CONSTRAINT_INDEX]


@dataclass(frozen=True)
class Storage:
    clock: str
    data: str
    node: str
    edges: tuple


def storage(cell, group):
    """The clock, data, node and storing edges of a register's statetable, or None for a cell with no storage.

    Only the form that the register writer gives is read: D stored at each listed clock edge, and IQ kept
    while the clock stays low or high.
    """
    tables = group.find("statetable")
    others = [kind for kind in ("ff", "latch", "ff_bank", "latch_bank") if group.find(kind)]
    if others:
        raise VerilogError(f"{cell}: no model is written for a {others[0]} group")
    if not tables:
        return None
    if len(tables) != 1 or len(tables[0].names) != 2:
        raise VerilogError(f"{cell}: the Liberty needs exactly one statetable with its inputs and its node")
    inputs, nodes = tables[0].names[0].split(), tables[0].names[1].split()
    if len(inputs) != 2 or len(nodes) != 1:
        raise VerilogError(f"{cell}: the statetable has inputs {' '.join(inputs)} and nodes {' '.join(nodes)}, "
                           f"not a clock, a data pin and one node")
    text = tables[0].attributes.get("table", "")
    stored, kept = {}, set()
    for row in text.split(","):
        words = row.replace(":", " ").split()
        if len(words) == 4 and words[0] in STATETABLE_EDGES and words[1] in ("L", "H") and words[2] == "-" \
                and words[3] == words[1]:
            # a reader that takes the first row that fits would hold on an edge listed after a level row
            if kept:
                raise VerilogError(f"{cell}: the statetable row {row.strip()!r} comes after a level row")
            stored.setdefault(STATETABLE_EDGES[words[0]], set()).add(words[1])
        elif len(words) == 4 and words[0] in ("L", "H") and words[1:] == ["-", "-", "N"]:
            kept.add(words[0])
        else:
            raise VerilogError(f"{cell}: cannot model the statetable row {row.strip()!r}")
    both = {"L", "H"}
    if kept != both or set(stored) != {"rise", "fall"} or any(levels != both for levels in stored.values()):
        raise VerilogError(f"{cell}: the statetable does not store both levels of {inputs[1]} at both edges "
                           f"of {inputs[0]} and keep {nodes[0]} between them")
    return Storage(inputs[0], inputs[1], nodes[0], tuple(edge for edge in ("rise", "fall") if edge in stored))


def register_paths(cell, group, kept, output):
    """Specify lines of a register: each edge's clock-to-output delay and the data's setup and hold."""
    paths = []
    arcs = {}
    for timing in output.find("timing"):
        edge = ARC_EDGES.get(timing.attributes.get("timing_type"))
        if edge is None or timing.attributes.get("related_pin") != kept.clock:
            raise VerilogError(f"{cell}: {output.names[0]} has a timing group that is not an edge of {kept.clock}")
        if edge in arcs:
            raise VerilogError(f"{cell}: {output.names[0]} has two {timing.attributes['timing_type']} groups")
        arcs[edge] = timing
    if set(arcs) != set(kept.edges):
        clocked = " and ".join(sorted(arcs)) or "no edge"
        raise VerilogError(f"{cell}: the arcs of {output.names[0]} are clocked on {clocked}, "
                           f"the statetable on {' and '.join(kept.edges)}")
    for edge in kept.edges:
        rise, fall = entry(arcs[edge], "cell_rise"), entry(arcs[edge], "cell_fall")
        paths.append(f"    ({KEYWORDS[edge]} {kept.clock} => ({output.names[0]} : {kept.data})) = "
                     f"({rise:.4f}, {fall:.4f});")

    pins = group.find("pin", kept.data)
    if len(pins) != 1:
        raise VerilogError(f"{cell}: the Liberty has no pin {kept.data}")
    constraints = {}
    for timing in pins[0].find("timing"):
        timing_type = timing.attributes.get("timing_type")
        if timing_type in constraints:
            raise VerilogError(f"{cell}: {kept.data} has two {timing_type} groups")
        constraints[timing_type] = timing
    for edge in kept.edges:
        for data_edge in ("rise", "fall"):
            limits = []
            for kind in ("setup", "hold"):
                timing_type = f"{kind}_{'rising' if edge == 'rise' else 'falling'}"
                timing = constraints.get(timing_type)
                if timing is None or timing.attributes.get("related_pin") != kept.clock:
                    raise VerilogError(f"{cell}: {kept.data} has no {timing_type} group of {kept.clock}")
                limits.append(constraint_entry(timing, f"{data_edge}_constraint"))
            paths.append(f"    $setuphold({KEYWORDS[edge]} {kept.clock}, {KEYWORDS[data_edge]} {kept.data}, "
                         f"{limits[0]:.4f}, {limits[1]:.4f});")
    return paths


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
    kept = storage(cell, group)

    lines = ["`timescale 1ns/1ps", "`celldefine", f"module {cell} ({', '.join(pin.name for pin in signals)});"]
    lines += [f"  {pin.direction.lower()} {pin.name};" for pin in signals]
    if signals:
        lines.append("")
    if kept:
        if kept.clock not in [pin.name for pin in signals] or kept.data not in [pin.name for pin in signals]:
            raise VerilogError(f"{cell}: the statetable's inputs {kept.clock} and {kept.data} are not both pins")
        events = " or ".join(f"{KEYWORDS[edge]} {kept.clock}" for edge in kept.edges)
        lines += [f"  reg {kept.node};", "", f"  always @({events})", f"    {kept.node} <= {kept.data};"]

    paths = []
    for pin in signals:
        if pin.direction != "OUTPUT":
            continue
        pins = group.find("pin", pin.name)
        if len(pins) != 1:
            raise VerilogError(f"{cell}: the Liberty has no pin {pin.name}")
        function = pins[0].attributes.get("function")
        if kept:
            if function != kept.node:
                raise VerilogError(f"{cell}: the Liberty gives {pin.name} the function {function!r}, "
                                   f"not the statetable's node {kept.node}")
            lines.append(f"  assign {pin.name} = {kept.node};")
            paths += register_paths(cell, group, kept, pins[0])
            continue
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
    if kept:
        point += CONSTRAINT_POINT.format(slew=CONSTRAINT_SLEWS_NS[CONSTRAINT_INDEX])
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
