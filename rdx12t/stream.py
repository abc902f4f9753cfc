import argparse
import sys
from pathlib import Path

import klayout.db as kdb

from . import defread
from .rules import kit_root

TECH_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
LAYER_MAP = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.map"


class StreamError(Exception):
    pass


def read_cells(gds_dir, names):
    """One layout holding every cell that the DEF places, each from its own GDS."""
    cells = kdb.Layout()
    for name in sorted(names):
        path = Path(gds_dir) / f"{name}.gds"
        if not path.is_file():
            raise StreamError(f"no GDS for placed cell {name}: {path} is missing")
        cells.read(str(path))
        if cells.cell(name) is None:
            raise StreamError(f"{path} holds no cell named {name}")
    return cells


def placed_masters(def_path, tech_lef):
    """Cell names that a DEF places, after the DEF has been read in full.

    KLayout passes over a cut-off DEF or a via that no LEF defines with no more than a
    warning, so the DEF is read by the project's strict reader first."""
    try:
        design = defread.read(def_path, defread.tech_vias(Path(tech_lef).read_text()))
    except defread.DefError as error:
        raise StreamError(str(error)) from None
    names = {component.master for component in design.components.values()}
    if not names:
        raise StreamError(f"{def_path}: no placed component")
    return names


def stream(def_path, lefs, gds_dir, out):
    """The kit's technology LEF comes first in lefs."""
    def_path = Path(def_path)
    if not def_path.is_file():
        raise StreamError(f"{def_path} is missing")
    for lef in lefs:
        if not Path(lef).is_file():
            raise StreamError(f"{lef} is missing")
    masters = placed_masters(def_path, lefs[0])
    cells = read_cells(gds_dir, masters)

    # every placed cell comes from its GDS and never from its LEF abstract
    options = kdb.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = str(kit_root() / LAYER_MAP)
    config.lef_files = [str(Path(lef).resolve()) for lef in lefs]
    config.read_lef_with_def = False
    config.macro_resolution_mode = 2
    config.macro_layouts = [cells]

    layout = kdb.Layout()
    layout.read(str(def_path), options)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise StreamError(f"{def_path}: expected one top cell, found {[cell.name for cell in tops]}")
    for name in masters:
        cell = layout.cell(name)
        if cell is None:
            raise StreamError(f"{def_path}: cell {name} is not in the streamed layout")
        if cell.bbox() != cells.cell(name).bbox():
            raise StreamError(f"{name}: streamed cell differs from its GDS")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return tops[0].name


def main(argv=None):
    parser = argparse.ArgumentParser(description="write a routed DEF as GDS with the cells' own GDS")
    parser.add_argument("--def", dest="def_path", required=True)
    parser.add_argument("--lef", action="append", required=True, help="cell and site LEF, after the kit's")
    parser.add_argument("--gds-dir", default="build/gds")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    lefs = [str(kit_root() / TECH_LEF)] + args.lef
    try:
        top = stream(args.def_path, lefs, args.gds_dir, args.out)
    except StreamError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{top}: {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
