import argparse
import sys
from pathlib import Path

import klayout.db as kdb

from . import layers
from . import template as tp
from .cells import CELLS, spec

HEADER = "# written by rdx12t.lef from the cells' GDS; change the generators, not this file\n"


class LefError(Exception):
    pass


def um(value):
    text = f"{value * tp.DBU:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def rectangles(region):
    """Merged metal as rectangles, bottom to top and left to right."""
    pieces = region.merged().decompose_trapezoids_to_region(kdb.Polygon.TD_htrapezoids)
    boxes = []
    for polygon in pieces.each():
        if not polygon.is_box():
            raise LefError(f"metal shape {polygon} is not Manhattan")
        boxes.append(polygon.bbox())
    return sorted(boxes, key=lambda box: (box.bottom, box.left, box.top, box.right))


def read_cell(name, gds):
    """Size, pins and obstructions of one cell, read from its GDS."""
    gds = Path(gds)
    if not gds.is_file():
        raise LefError(f"{name}: GDS file {gds} is missing")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise LefError(f"{name}: {gds} cannot be read: {error}") from None
    if abs(layout.dbu - tp.DBU) > 1e-12:
        raise LefError(f"{name}: {gds} has a database unit of {layout.dbu} um, not {tp.DBU}")
    cell = layout.cell(name)
    if cell is None:
        raise LefError(f"{name}: {gds} holds no cell named {name}")

    boundary_index = layout.find_layer(*layers.BOUNDARY)
    if boundary_index is None or cell.bbox_per_layer(boundary_index).empty():
        raise LefError(f"{name}: {gds} has no boundary on layer {layers.BOUNDARY}")
    boundary = cell.bbox_per_layer(boundary_index)
    if boundary.left != 0 or boundary.bottom != 0:
        raise LefError(f"{name}: boundary does not start at the origin")
    if boundary.height() != tp.to_dbu(tp.CELL_HEIGHT):
        raise LefError(f"{name}: boundary is {um(boundary.height())} um high, not {tp.CELL_HEIGHT}")
    try:
        tp.sites(boundary.width() * tp.DBU)
    except ValueError as error:
        raise LefError(f"{name}: {error}") from None

    metal = {}
    labels = {}
    for layer, pin_layer in layers.PIN_LAYERS.items():
        index = layout.find_layer(*layer)
        metal[layer] = kdb.Region(cell.begin_shapes_rec(index)) if index is not None else kdb.Region()
        metal[layer].merge()
        pin_index = layout.find_layer(*pin_layer)
        if pin_index is None:
            continue
        for shape in cell.begin_shapes_rec(pin_index).each():
            if shape.shape().is_text():
                text = shape.shape().text.transformed(shape.trans())
                labels.setdefault(text.string, []).append((layer, text.x, text.y))

    pins = {}
    taken = {layer: kdb.Region() for layer in metal}
    for pin in spec(name).pins:
        if pin.name not in labels:
            raise LefError(f"{name}: no label for pin {pin.name} in {gds}")
        shapes = {}
        for layer, x, y in labels[pin.name]:
            probe = kdb.Region(kdb.Box(x - 1, y - 1, x + 1, y + 1))
            under = metal[layer].interacting(probe)
            if under.is_empty():
                raise LefError(f"{name}: label {pin.name} at ({um(x)}, {um(y)}) lies on no metal")
            shapes.setdefault(layer, kdb.Region())
            shapes[layer] += under
        for layer, region in shapes.items():
            if not (taken[layer] & region).is_empty():
                raise LefError(f"{name}: pin {pin.name} shares metal with another pin")
            taken[layer] += region
        pins[pin] = shapes
    for text in labels:
        if text not in {pin.name for pin in spec(name).pins}:
            raise LefError(f"{name}: label {text} names no pin of the cell")

    obstructions = {layer: metal[layer] - taken[layer] for layer in metal}
    antenna = {pin: antenna_areas(layout, cell, shapes.get(layers.METAL1, kdb.Region()))
               for pin, shapes in pins.items() if pin.use == "SIGNAL"}
    return {"width": boundary.width(), "pins": pins, "obs": obstructions, "antenna": antenna}


def antenna_areas(layout, cell, metal):
    """Gate and diffusion area, in um2, reached from a pin's Metal1 through its contacts."""
    def region(spec):
        index = layout.find_layer(*spec)
        return kdb.Region(cell.begin_shapes_rec(index)).merged() if index is not None else kdb.Region()

    activ, poly = region(layers.ACTIV), region(layers.GATPOLY)
    contacts = region(layers.CONT).inside(metal)
    gate = poly.interacting(contacts) & activ
    diffusion = (activ - poly).interacting(contacts)
    scale = tp.DBU * tp.DBU
    return gate.area() * scale, diffusion.area() * scale


def macro_text(name, view):
    cell = spec(name)
    lines = [
        f"MACRO {name}",
        f"  CLASS {cell.lef_class} ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {um(view['width'])} BY {tp.CELL_HEIGHT:g} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {tp.SITE_NAME} ;",
    ]
    for pin, shapes in view["pins"].items():
        lines += [f"  PIN {pin.name}", f"    DIRECTION {pin.direction} ;", f"    USE {pin.use} ;"]
        gate, diffusion = view["antenna"].get(pin, (0, 0))
        if gate:
            lines += ["    ANTENNAMODEL OXIDE1 ;", f"    ANTENNAGATEAREA {gate:.4f} LAYER Metal1 ;"]
        if diffusion:
            lines.append(f"    ANTENNADIFFAREA {diffusion:.4f} LAYER Metal1 ;")
        if pin.use != "SIGNAL":
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for layer, region in shapes.items():
            lines.append(f"      LAYER {layers.LEF_NAMES[layer]} ;")
            for box in rectangles(region):
                lines.append(f"        RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;")
        lines += ["    END", f"  END {pin.name}"]
    obstructed = [(layer, region) for layer, region in view["obs"].items() if not region.is_empty()]
    if obstructed:
        lines.append("  OBS")
        for layer, region in obstructed:
            lines.append(f"    LAYER {layers.LEF_NAMES[layer]} ;")
            for box in rectangles(region):
                lines.append(f"      RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;")
        lines.append("  END")
    lines.append(f"END {name}")
    return "\n".join(lines) + "\n"


def site_text():
    return (
        HEADER
        + "VERSION 5.8 ;\n\n"
        + f"SITE {tp.SITE_NAME}\n"
        + "  CLASS CORE ;\n"
        + "  SYMMETRY Y ;\n"
        + f"  SIZE {tp.SITE_WIDTH:g} BY {tp.CELL_HEIGHT:g} ;\n"
        + f"END {tp.SITE_NAME}\n\n"
        + "END LIBRARY\n"
    )


def library_text(gds_folder, names):
    macros = [macro_text(name, read_cell(name, Path(gds_folder) / f"{name}.gds")) for name in names]
    return (
        HEADER
        + "VERSION 5.8 ;\n"
        + 'BUSBITCHARS "[]" ;\n'
        + 'DIVIDERCHAR "/" ;\n\n'
        + "\n".join(macros)
        + "\nEND LIBRARY\n"
    )


def write_atomic(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".tmp")
    temporary.write_text(text)
    temporary.replace(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the rdx12t LEF from the cells' GDS")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="build/lef")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    names = args.cells or list(CELLS)
    try:
        library = library_text(args.gds, names)
    except (LefError, KeyError) as error:
        print(f"error: {error.args[0]}", file=sys.stderr)
        return 1
    write_atomic(Path(args.out) / "rdx12t.lef", library)
    write_atomic(Path(args.out) / f"{tp.SITE_NAME}.lef", site_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
