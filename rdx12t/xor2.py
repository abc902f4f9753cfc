from . import layers
from . import template as tp
from .canvas import Canvas
from .cells import CONTACT, GATE_LENGTH, contact_centres, snap
from .rules import rule

H = tp.CELL_HEIGHT
SITES = 7
WN = 1.19
WP = 1.78

# one gate a column, the same order on both strips: the NOR2 left of the shared
# supply column, the AOI21 right of it
GATES = ("B", "A", "nor", "A", "B")


def contact_stack(canvas, x, low, high):
    """As many contacts as fit between low and high, centred; returns the bottom and top edges."""
    ys = contact_centres(low, high)
    if not ys:
        raise ValueError(f"{canvas.name}: no contact fits at x = {x} between {low} and {high} um")
    for y in ys:
        canvas.contact(x, y)
    return snap(ys[0] - CONTACT / 2), snap(ys[-1] + CONTACT / 2)


def strip(canvas, x, bottom, top):
    canvas.rect(layers.METAL1, snap(x - CONTACT / 2), bottom, snap(x + CONTACT / 2), top)


def poly_pad(canvas, gate, y, shift=0.0):
    """Poly pad and contact on a gate; a shift keeps one pad edge flush with the gate."""
    half = CONTACT / 2 + rule("Cnt.d")
    x = snap(gate + shift)
    canvas.rect(layers.GATPOLY, snap(x - half), snap(y - half), snap(x + half), snap(y + half))
    canvas.contact(x, y)
    return x


def draw(name):
    canvas = Canvas(name, SITES * tp.SITE_WIDTH)
    canvas.frame()
    endcap = rule("M1.c1")
    space = rule("M1.b")
    wire = rule("M1.a")
    landing_long = rule("V1.a") + 2 * rule("V1.c1")
    landing_short = rule("V1.a") + 2 * rule("V1.c")
    pad_half = CONTACT / 2 + rule("Cnt.d")
    pad_shift = pad_half - GATE_LENGTH / 2

    # x: contact columns between gates, each gate Cnt.f from its contacts
    step = CONTACT / 2 + rule("Cnt.f") + GATE_LENGTH / 2
    left = tp.ACTIV_KEEPOUT
    first = snap(left + rule("Cnt.c") + CONTACT / 2)
    columns = [snap(first + 2 * step * index) for index in range(len(GATES) + 1)]
    gates = [snap(first + step * (2 * index + 1)) for index in range(len(GATES))]
    right = snap(columns[-1] + CONTACT / 2 + rule("Cnt.c"))
    if right > canvas.width - tp.ACTIV_KEEPOUT + 1e-9:
        raise ValueError(f"{name}: {len(GATES)} gates do not fit {SITES} sites")
    s0, s2, s4, s6, s8, s10 = columns
    g_b1, g_a1, g_nor, g_a2, g_b2 = gates

    # y: strips, the VDD strap under the top rail, the poly ends
    poly_bottom = rule("Gat.b") / 2
    n_bottom = snap(poly_bottom + rule("Gat.c"))
    n_top = snap(n_bottom + WN)
    p_bottom = snap(tp.WELL_EDGE + rule("NW.c"))
    p_top = snap(p_bottom + WP)
    strap_top = snap(H - rule("pSD.c"))
    strap_y = snap(strap_top - rule("Cnt.c") - CONTACT / 2)
    strap_bottom = snap(strap_y - CONTACT / 2 - rule("Cnt.c"))
    poly_top = snap(p_top + rule("Gat.c"))
    if n_top + rule("NW.d") > tp.WELL_EDGE + 1e-9:
        raise ValueError(f"{name}: nMOS of {WN} um crosses the NWell edge")
    if poly_top + rule("Gat.d") > strap_bottom + 1e-9:
        raise ValueError(f"{name}: pMOS of {WP} um runs into the VDD strap")

    # y: A on the lowest pin track that clears the nMOS, Y on the track below it,
    # the nor pad one poly space above the A pads, B above the pMOS under the strap
    a_y = min(track for track in tp.PIN_TRACKS if track - CONTACT / 2 - rule("Cnt.e") >= n_top - 1e-9)
    y_track = snap(a_y - tp.TRACK_PITCH)
    nor_y = snap(a_y + 2 * pad_half + rule("Gat.b"))
    if nor_y + CONTACT / 2 + rule("Cnt.e") > p_bottom + 1e-9:
        raise ValueError(f"{name}: the nor pad does not fit between the strips")
    b_y = snap(p_top + rule("Cnt.e") + CONTACT / 2)
    b_top = snap(strap_y - CONTACT / 2 - space)
    b_bottom = snap(b_top - wire)
    b_track = tp.PIN_TRACKS[-1]
    link_top = snap(b_bottom - space)
    link_bottom = snap(link_top - CONTACT)

    # diffusion, with the VDD strap as a neck between the A1 and nor gates up to
    # a row of two contacts over the poly ends
    canvas.rect(layers.ACTIV, left, n_bottom, right, n_top)
    canvas.rect(layers.ACTIV, left, p_bottom, right, p_top)
    canvas.rect(layers.ACTIV, snap(g_a1 + GATE_LENGTH / 2 + rule("Gat.d")), p_top,
                snap(g_nor - GATE_LENGTH / 2 - rule("Gat.d")), strap_bottom)
    half_pitch = (CONTACT + rule("Cnt.b")) / 2
    strap_xs = (snap(s4 - half_pitch), snap(s4 + half_pitch))
    canvas.rect(layers.ACTIV, snap(strap_xs[0] - CONTACT / 2 - rule("Cnt.c")), strap_bottom,
                snap(strap_xs[1] + CONTACT / 2 + rule("Cnt.c")), strap_top)
    for x in strap_xs:
        canvas.contact(x, strap_y)
    canvas.rect(layers.METAL1, snap(strap_xs[0] - CONTACT / 2 - endcap), snap(strap_y - CONTACT / 2),
                snap(strap_xs[1] + CONTACT / 2 + endcap), H)

    for gate in gates:
        canvas.rect(layers.GATPOLY, snap(gate - GATE_LENGTH / 2), poly_bottom,
                    snap(gate + GATE_LENGTH / 2), poly_top)

    # nMOS columns: VSS, nor, VSS, Y, none, VSS
    n_low = snap(n_bottom + rule("Cnt.c"))
    n_high = snap(n_top - rule("Cnt.c"))
    signal_low = snap(tp.RAIL_WIDTH / 2 + space + endcap)
    under_a = snap(a_y - CONTACT / 2 - endcap - space - endcap)
    for x, high in ((s0, n_high), (s4, under_a), (s10, n_high)):
        _, top = contact_stack(canvas, x, n_low, high)
        strip(canvas, x, 0, snap(top + endcap))
    contact_stack(canvas, s2, signal_low, n_high)
    strip(canvas, s2, snap(signal_low - endcap), snap(nor_y + CONTACT / 2))
    contact_stack(canvas, s6, signal_low, under_a)
    strip(canvas, s6, snap(signal_low - endcap), snap(under_a + endcap))

    # pMOS columns: nor, none, strap, link, Y, link
    p_low = snap(p_bottom + rule("Cnt.c"))
    _, top = contact_stack(canvas, s0, p_low, snap(b_bottom - space - endcap))
    strip(canvas, s0, snap(nor_y - CONTACT / 2), snap(top + endcap))
    for x in (s6, s10):
        bottom, _ = contact_stack(canvas, x, p_low, link_top)
        strip(canvas, x, snap(bottom - endcap), link_top)
    canvas.rect(layers.METAL1, snap(s6 - CONTACT / 2 - endcap), link_bottom,
                snap(s10 + CONTACT / 2 + endcap), link_top)
    _, top = contact_stack(canvas, s8, p_low, snap(link_bottom - space - endcap))
    strip(canvas, s8, snap(y_track - landing_short / 2), snap(top + endcap))

    # nor: the pMOS and nMOS drains meet on the pad of the AOI21's nor gate
    poly_pad(canvas, g_nor, nor_y)
    canvas.rect(layers.METAL1, snap(s0 - CONTACT / 2), snap(nor_y - CONTACT / 2),
                snap(g_nor + CONTACT / 2 + endcap), snap(nor_y + CONTACT / 2))

    # A: pads shifted toward the nor gate so that the nor and Y strips pass beside them
    a_left = poly_pad(canvas, g_a1, a_y, pad_shift)
    a_right = poly_pad(canvas, g_a2, a_y, -pad_shift)
    for x in (a_left, a_right):
        canvas.rect(layers.METAL1, snap(x - CONTACT / 2), snap(a_y - CONTACT / 2 - endcap),
                    snap(x + CONTACT / 2), snap(a_y + CONTACT / 2 + endcap))
    canvas.pin("A", snap(a_left - CONTACT / 2), snap(a_y - landing_short / 2),
               snap(a_right + CONTACT / 2), snap(a_y + landing_short / 2))

    # Y: a bar over the nMOS from the Y drains to the strip up to the pMOS drains
    canvas.pin("Y", snap(s4 + CONTACT / 2 + space), snap(y_track - landing_short / 2),
               snap(s8 + CONTACT / 2), snap(y_track + landing_short / 2))

    # B: pads above the pMOS, a wire under the VDD strap, landings on the top pin track
    for gate in (g_b1, g_b2):
        poly_pad(canvas, gate, b_y)
        canvas.rect(layers.METAL1, snap(gate - CONTACT / 2 - endcap), b_bottom,
                    snap(gate + CONTACT / 2 + endcap), snap(b_y + CONTACT / 2))
    canvas.rect(layers.METAL1, snap(g_b1 - CONTACT / 2 - endcap), b_bottom,
                snap(g_b2 + CONTACT / 2 + endcap), b_top)
    landings = [x for x in tp.m2_tracks(canvas.width)
                if x - landing_long / 2 >= g_b1 - CONTACT / 2 - endcap - 1e-9
                and x + landing_long / 2 + space <= s6 - CONTACT / 2 + 1e-9]
    for x in landings[:2]:
        canvas.pin("B", snap(x - landing_long / 2), snap(b_track - landing_short / 2),
                   snap(x + landing_long / 2), b_top)
    return canvas
