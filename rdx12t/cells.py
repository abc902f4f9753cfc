import argparse
import math
import sys
from dataclasses import dataclass

from . import layers
from . import template as tp
from .canvas import Canvas
from .rules import rule

H = tp.CELL_HEIGHT
GATE_LENGTH = 0.13
CONTACT = 0.16


def snap(value):
    return round(round(value / 0.005) * 0.005, 4)


def contact_centres(low, high):
    """Centres of as many contacts as fit between low and high, the stack centred; none is an empty list."""
    pitch = CONTACT + rule("Cnt.b")
    count = int(math.floor((high - low + rule("Cnt.b")) / pitch + 1e-9))
    stack = count * CONTACT + (count - 1) * rule("Cnt.b")
    first = snap((low + high - stack) / 2 + CONTACT / 2)
    return [snap(first + index * pitch) for index in range(max(count, 0))]


@dataclass(frozen=True)
class Pin:
    """A port of a cell. An input that the function of some output does not name states, as held_at,
    the level (0 or 1) that enables the cell's other outputs; the arc sessions of that output hold it there."""
    name: str
    direction: str
    use: str = "SIGNAL"
    function: str = ""
    held_at: object = None


@dataclass(frozen=True)
class CellSpec:
    name: str
    draw: object
    pins: tuple
    lef_class: str


class Column:
    """One gate column: an nMOS and a pMOS with a common gate, sources strapped to the rails."""

    def __init__(self, canvas, wn, wp):
        self.canvas = canvas
        keep = tp.ACTIV_KEEPOUT
        contact_space = rule("Cnt.b")
        activ_enclosure = rule("Cnt.c")
        self.contact_pitch = CONTACT + contact_space

        # x: source side, gate, drain contact column
        self.active_left = 0.13
        self.gate_left = self.active_left + rule("Act.c")
        self.gate_right = self.gate_left + GATE_LENGTH
        self.drain_x = snap(self.gate_right + rule("Cnt.f") + CONTACT / 2)
        self.active_right = snap(self.drain_x + CONTACT / 2 + activ_enclosure)
        if self.active_right > canvas.width - keep + 1e-9 or self.active_left < keep:
            raise ValueError(f"{canvas.name}: gate column does not fit {canvas.width} um")

        # y: strap contact row at the rail, poly end cap, channel; the pMOS strap keeps
        # pSD.c inside the top edge, because a lone row has no pSD above it
        self.strap = {}
        self.poly_end = {}
        for side, edge in (("n", keep), ("p", rule("pSD.c"))):
            contact_y = snap(edge + activ_enclosure + CONTACT / 2)
            inner = snap(contact_y + CONTACT / 2 + activ_enclosure)
            self.strap[side] = (edge, contact_y, inner)
            self.poly_end[side] = snap(inner + rule("Gat.d"))
        self.n_bottom = snap(self.poly_end["n"] + rule("Gat.c"))
        self.n_top = snap(self.n_bottom + wn)
        self.p_top = snap(H - self.poly_end["p"] - rule("Gat.c"))
        self.p_bottom = snap(self.p_top - wp)
        if self.n_top + rule("NW.d") > tp.WELL_EDGE + 1e-9:
            raise ValueError(f"{canvas.name}: nMOS of {wn} um crosses the NWell edge")
        if self.p_bottom - rule("NW.c") < tp.WELL_EDGE - 1e-9:
            raise ValueError(f"{canvas.name}: pMOS of {wp} um crosses the NWell edge")

        self._draw_device(self.n_bottom, self.n_top, below=True)
        self._draw_device(self.p_bottom, self.p_top, below=False)
        canvas.rect(layers.GATPOLY, self.gate_left, self.poly_end["n"],
                    self.gate_right, snap(H - self.poly_end["p"]))

    def _draw_device(self, bottom, top, below):
        canvas = self.canvas
        neck_right = snap(self.gate_left - rule("Gat.d"))
        canvas.rect(layers.ACTIV, self.active_left, bottom, self.active_right, top)

        # source strap down (or up) to a contact row beside the rail
        edge, contact_y, inner = self.strap["n" if below else "p"]
        if below:
            row = (edge, inner)
            neck = (inner, bottom)
        else:
            row = (snap(H - inner), snap(H - edge))
            neck = (top, snap(H - inner))
            contact_y = snap(H - contact_y)
        canvas.rect(layers.ACTIV, self.active_left, neck[0], neck_right, neck[1])
        canvas.rect(layers.ACTIV, self.active_left, row[0], self.active_right, row[1])
        left_x = snap(self.active_left + rule("Cnt.c") + CONTACT / 2)
        strap_xs = (left_x, snap(left_x + self.contact_pitch))
        for x in strap_xs:
            canvas.contact(x, contact_y)
        tab_left = strap_xs[0] - CONTACT / 2
        tab_right = strap_xs[-1] + CONTACT / 2
        endcap = rule("M1.c1")
        if below:
            canvas.rect(layers.METAL1, tab_left, 0, tab_right, snap(contact_y + CONTACT / 2 + endcap))
        else:
            canvas.rect(layers.METAL1, tab_left, snap(contact_y - CONTACT / 2 - endcap), tab_right, H)

        # drain contacts, centred in the channel
        for y in contact_centres(bottom + rule("Cnt.c"), top - rule("Cnt.c")):
            canvas.contact(self.drain_x, y)

    def gate_contact(self, y):
        """Poly pad and contact for the gate, left of the gate column, at height y."""
        canvas = self.canvas
        x = 0.27
        half = CONTACT / 2 + rule("Cnt.d")
        gap_low = self.n_top + rule("Cnt.e") + CONTACT / 2
        gap_high = self.p_bottom - rule("Cnt.e") - CONTACT / 2
        if not gap_low - 1e-9 <= y <= gap_high + 1e-9:
            raise ValueError(f"{canvas.name}: gate contact at {y} um is too close to a channel")
        canvas.rect(layers.GATPOLY, snap(x - half), snap(y - half), self.gate_right, snap(y + half))
        canvas.contact(x, y)
        return x


# drain metal: the strip over the drain contacts, wide enough for Via1 on the site centre
DRAIN_LEFT = 0.60
DRAIN_RIGHT = 0.825
STRIP_LOW = 0.69
STRIP_HIGH = 4.35
BAR_HALF = 0.105


def track_bar(canvas, name, y, right, left=0.095):
    """A horizontal Metal1 pin bar on a pin track, wide enough for Via1 at x = 0.24."""
    canvas.pin(name, left, snap(y - BAR_HALF), right, snap(y + BAR_HALF))


def draw_inv_1(name):
    canvas = Canvas(name, 2 * tp.SITE_WIDTH)
    canvas.frame()
    column = Column(canvas, wn=0.74, wp=1.12)
    column.gate_contact(2.31)
    canvas.pin("A", 0.09, 1.53, 0.385, 3.09)
    canvas.pin("Y", DRAIN_LEFT, STRIP_LOW, DRAIN_RIGHT, STRIP_HIGH)
    return canvas


def draw_tiehi(name):
    canvas = Canvas(name, 2 * tp.SITE_WIDTH)
    canvas.frame()
    column = Column(canvas, wn=0.74, wp=1.12)

    # diode-connected nMOS holds the pMOS gate low
    column.gate_contact(1.68)
    canvas.rect(layers.METAL1, DRAIN_LEFT, STRIP_LOW, DRAIN_RIGHT, 1.785)
    canvas.rect(layers.METAL1, 0.14, 1.575, DRAIN_RIGHT, 1.785)

    canvas.pin("L_HI", DRAIN_LEFT, 2.415, DRAIN_RIGHT, STRIP_HIGH)
    track_bar(canvas, "L_HI", 2.52, DRAIN_RIGHT)
    return canvas


def draw_tielo(name):
    canvas = Canvas(name, 2 * tp.SITE_WIDTH)
    canvas.frame()
    column = Column(canvas, wn=0.74, wp=1.12)

    # diode-connected pMOS holds the nMOS gate high
    column.gate_contact(2.94)
    canvas.rect(layers.METAL1, DRAIN_LEFT, 2.835, DRAIN_RIGHT, STRIP_HIGH)
    canvas.rect(layers.METAL1, 0.14, 2.835, DRAIN_RIGHT, 3.045)

    canvas.pin("L_LO", DRAIN_LEFT, STRIP_LOW, DRAIN_RIGHT, 2.205)
    track_bar(canvas, "L_LO", 2.10, DRAIN_RIGHT)
    return canvas


def draw_tap(name):
    width = 3 * tp.SITE_WIDTH
    canvas = Canvas(name, width)
    canvas.frame(wells=False)
    centre = width / 2
    tie_left = snap(centre - tp.TAP_TIE_WIDTH / 2)
    tie_right = snap(centre + tp.TAP_TIE_WIDTH / 2)
    pitch = CONTACT + rule("Cnt.b")
    xs = (snap(centre - pitch / 2), snap(centre + pitch / 2))
    tie_height = CONTACT + 2 * rule("Cnt.c")
    endcap = rule("M1.c1")
    psd_gap = rule("pSD.c1")

    # substrate tie; its pSD keeps half of pSD.b off the edge, so mirrored taps stay apart
    psd_bottom = rule("pSD.b") / 2
    bottom = snap(psd_bottom + psd_gap)
    top = snap(bottom + tie_height)
    canvas.rect(layers.ACTIV, tie_left, bottom, tie_right, top)
    canvas.rect(layers.PSD, 0.30, psd_bottom, width - 0.30, snap(top + psd_gap))
    y = snap((bottom + top) / 2)
    for x in xs:
        canvas.contact(x, y)
    canvas.rect(layers.METAL1, xs[0] - CONTACT / 2, 0, xs[1] + CONTACT / 2, snap(y + CONTACT / 2 + endcap))

    # NWell tie in a closed pSD hole; an open one leaves pSD slivers against offset taps above
    top = snap(H - rule("pSD.a") - psd_gap)
    bottom = snap(top - tie_height - 0.04)
    canvas.rect(layers.NWELL, 0, tp.WELL_EDGE, width, H + tp.NWELL_OVERHANG)
    canvas.rect(layers.ACTIV, tie_left, bottom, tie_right, top)
    hole_left = snap(tie_left - psd_gap)
    hole_right = snap(tie_right + psd_gap)
    hole_bottom = snap(bottom - psd_gap)
    hole_top = snap(top + psd_gap)
    canvas.rect(layers.PSD, 0, tp.WELL_EDGE, hole_left, H)
    canvas.rect(layers.PSD, hole_right, tp.WELL_EDGE, width, H)
    canvas.rect(layers.PSD, hole_left, tp.WELL_EDGE, hole_right, hole_bottom)
    canvas.rect(layers.PSD, hole_left, hole_top, hole_right, H)
    y = snap((bottom + top) / 2)
    for x in xs:
        canvas.contact(x, y)
    canvas.rect(layers.METAL1, xs[0] - CONTACT / 2, snap(y - CONTACT / 2 - endcap), xs[1] + CONTACT / 2, H)
    return canvas


def draw_xor2_1(name):
    from .xor2 import draw
    return draw(name)


def draw_fa_1(name):
    from .adder import draw
    return draw(name)


def draw_detff6_1(name):
    from .detff_unfolded import draw
    return draw(name)


def draw_fill_1(name):
    canvas = Canvas(name, tp.SITE_WIDTH)
    canvas.frame()
    return canvas


SUPPLIES = (Pin("VDD", "INOUT", "POWER"), Pin("VSS", "INOUT", "GROUND"))

CELLS = {
    spec.name: spec for spec in (
        CellSpec("rdx12t_inv_1", draw_inv_1,
                 (Pin("A", "INPUT"), Pin("Y", "OUTPUT", function="!A")) + SUPPLIES, "CORE"),
        CellSpec("rdx12t_tiehi", draw_tiehi, (Pin("L_HI", "OUTPUT", function="1"),) + SUPPLIES, "CORE TIEHIGH"),
        CellSpec("rdx12t_tielo", draw_tielo, (Pin("L_LO", "OUTPUT", function="0"),) + SUPPLIES, "CORE TIELOW"),
        CellSpec("rdx12t_xor2_1", draw_xor2_1,
                 (Pin("A", "INPUT"), Pin("B", "INPUT"), Pin("Y", "OUTPUT", function="A^B")) + SUPPLIES, "CORE"),
        CellSpec("rdx12t_fa_1", draw_fa_1,
                 (Pin("A", "INPUT"), Pin("B", "INPUT"), Pin("CI", "INPUT"),
                  Pin("CO", "OUTPUT", function="(A&B)|(A&CI)|(B&CI)"), Pin("S", "OUTPUT", function="A^B^CI"))
                 + SUPPLIES, "CORE"),
        CellSpec("rdx12t_detff6_1", draw_detff6_1,
                 (Pin("CLK", "INPUT"), Pin("D", "INPUT"), Pin("Q", "OUTPUT")) + SUPPLIES, "CORE"),
        CellSpec("rdx12t_tap", draw_tap, SUPPLIES, "CORE WELLTAP"),
        CellSpec("rdx12t_fill_1", draw_fill_1, SUPPLIES, "CORE SPACER"),
    )
}


def spec(name):
    if name not in CELLS:
        raise KeyError(f"no generator for cell {name}; known cells: {', '.join(CELLS)}")
    return CELLS[name]


def build(name):
    return spec(name).draw(name)


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw rdx12t cells as GDS")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    names = args.cells or list(CELLS)
    try:
        for name in names:
            path = build(name).write(f"{args.out}/{name}.gds")
            print(f"{name}: {path}")
    except (KeyError, ValueError, RuntimeError) as error:
        print(f"error: {error.args[0]}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
