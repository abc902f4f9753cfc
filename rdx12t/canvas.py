from pathlib import Path

import klayout.db as kdb

from . import layers
from . import template as tp


class Canvas:
    """One cell drawn with klayout.db in um on the template's grid."""

    def __init__(self, name, width):
        tp.sites(width)
        self.name = name
        self.width = width
        self.layout = kdb.Layout()
        self.layout.dbu = tp.DBU
        self.cell = self.layout.create_cell(name)

    def _layer(self, spec):
        return self.layout.layer(*spec)

    def rect(self, spec, left, bottom, right, top):
        box = kdb.Box(tp.to_dbu(left), tp.to_dbu(bottom), tp.to_dbu(right), tp.to_dbu(top))
        if box.empty() or box.width() <= 0 or box.height() <= 0:
            raise ValueError(f"{self.name}: empty rectangle on {spec}")
        self.cell.shapes(self._layer(spec)).insert(box)
        return box

    def label(self, spec, text, x, y):
        self.cell.shapes(self._layer(spec)).insert(kdb.Text(text, tp.to_dbu(x), tp.to_dbu(y)))

    def pin(self, name, left, bottom, right, top, spec=layers.METAL1):
        """Metal of a pin, its pin shape and its label at the centre."""
        self.rect(spec, left, bottom, right, top)
        pin_spec = layers.PIN_LAYERS[spec]
        self.rect(pin_spec, left, bottom, right, top)
        self.label(pin_spec, name, (left + right) / 2, (bottom + top) / 2)

    def frame(self, wells=True):
        """Boundary, rails, and the NWell and pSD of the upper half."""
        width, height = self.width, tp.CELL_HEIGHT
        half = tp.RAIL_WIDTH / 2
        self.rect(layers.BOUNDARY, 0, 0, width, height)
        self.pin("VSS", 0, -half, width, half)
        self.pin("VDD", 0, height - half, width, height + half)
        if wells:
            self.rect(layers.NWELL, 0, tp.WELL_EDGE, width, height + tp.NWELL_OVERHANG)
            self.rect(layers.PSD, 0, tp.WELL_EDGE, width, height)

    def contact(self, x, y, spec=layers.CONT):
        size = 0.16 if spec == layers.CONT else 0.19
        self.rect(spec, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def merge(self):
        for index in self.layout.layer_indexes():
            region = kdb.Region(self.cell.shapes(index))
            region.merge()
            texts = [shape.text for shape in self.cell.shapes(index).each() if shape.is_text()]
            self.cell.shapes(index).clear()
            self.cell.shapes(index).insert(region)
            for text in texts:
                self.cell.shapes(index).insert(text)

    def write(self, path):
        self.merge()
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        temporary = path.with_suffix(".tmp.gds")
        self.layout.write(str(temporary))
        temporary.replace(path)
        return path
