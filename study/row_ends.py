import sys
from pathlib import Path

import klayout.db as kdb

from rdx12t import kitdrc, layers
from rdx12t import template as tp

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds"
OUT = ROOT / "build" / "study" / "row_ends"

# two rows flipped about their shared VSS rail, each ended by fill_1 alone
ROW = ["rdx12t_fill_1", "rdx12t_inv_1", "rdx12t_tap", "rdx12t_tielo", "rdx12t_tiehi", "rdx12t_fill_1"]


def main():
    layout = kdb.Layout()
    layout.dbu = tp.DBU
    top = layout.create_cell("row_ends")
    masters = {}
    for name in set(ROW):
        source = kdb.Layout()
        source.read(str(GDS / f"{name}.gds"))
        masters[name] = layout.create_cell(name)
        masters[name].copy_tree(source.cell(name))
    for mirror in (False, True):
        x = 0
        for name in ROW:
            trans = kdb.Trans(kdb.Trans.M0 if mirror else kdb.Trans.R0, x, 0)
            top.insert(kdb.CellInstArray(masters[name].cell_index(), trans))
            x += masters[name].bbox_per_layer(layout.layer(*layers.BOUNDARY)).width()
    OUT.mkdir(parents=True, exist_ok=True)
    path = OUT / "row_ends.gds"
    layout.write(str(path))
    counts = kitdrc.run(path, "row_ends", OUT / "drc", options=("--no_density",))
    print(f"row ends with rdx12t_fill_1, {len(ROW)} cells in each of two rows flipped about VSS:",
          kitdrc.describe(counts))
    return 1 if counts else 0


if __name__ == "__main__":
    sys.exit(main())
