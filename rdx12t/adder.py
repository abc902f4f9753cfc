import math
from dataclasses import dataclass

from . import layers
from . import template as tp
from .canvas import Canvas
from .cells import CONTACT, GATE_LENGTH, contact_centres, snap
from .rules import rule

H = tp.CELL_HEIGHT

# n and p strips, the same columns; "|" breaks the diffusion, "*" marks a node with no contact
SEQUENCE = ("CO X VSS B n2* A x CI n1 A VSS B n1 | VSS A n3 B VSS CI n3 X y CI n4* B n5* A VSS Y S")
GATE_NETS = {"A": "A", "B": "B", "CI": "CI", "X": "x", "Y": "y"}
P_NODES = {"VSS": "VDD", "n1": "p1", "n2": "p2", "n3": "p3", "n4": "p4", "n5": "p5"}

WN = 0.74
WP = 1.12

# horizontal Metal1 tracks of the middle band
LOW_TRACK = 1.26
HIGH_TRACK = 3.36
GATE_TRACKS = {"x": 1.68, "A": 2.10, "B": 2.52, "CI": 2.94}
TRACK_STEP = tp.TRACK_PITCH

# the output strips keep this much extra room to the first gate, for the poly pads beside them
END_ROOM = 0.045
PAD_OFFSET = 0.10


@dataclass
class Gate:
    net: str
    x: float


@dataclass
class Node:
    name: str
    x: float
    contacted: bool


def parse(sequence):
    """Gates and nodes of one strip, left to right, in groups split at the breaks."""
    groups = []
    for part in sequence.split("|"):
        tokens = part.split()
        if len(tokens) % 2 == 0:
            raise ValueError(f"strip part {part!r} does not start and end with a node")
        groups.append(tokens)
    return groups


def place(groups, width=None):
    """x of every node and gate centre; the last group moves right to the cell edge."""
    keep = tp.ACTIV_KEEPOUT
    enclosure = rule("Cnt.c")
    to_gate = rule("Cnt.f")
    half_gate = GATE_LENGTH / 2
    contacted_gap = 2 * to_gate + CONTACT
    # poly pads on neighbouring columns sit on neighbouring tracks, so they need Gat.b corner to corner
    pad = CONTACT + 2 * rule("Cnt.d")
    rise = TRACK_STEP - pad
    beside = math.sqrt(max(rule("Gat.b") ** 2 - rise ** 2, 0.0))
    bare_gap = math.ceil(round((pad - GATE_LENGTH + beside) / 0.005, 6)) * 0.005
    bare_gap = round(max(bare_gap, (pad - GATE_LENGTH) / 2 + rule("Gat.b")), 3)

    placed = []
    x = keep
    for index, tokens in enumerate(groups):
        if index:
            x = snap(x + rule("Act.b"))
        group = {"left": x, "nodes": [], "columns": []}
        first = tokens[0]
        end_room = END_ROOM if index == 0 else 0.0
        node_x = snap(x + enclosure + CONTACT / 2)
        group["nodes"].append(Node(first, node_x, True))
        gate_x = snap(node_x + CONTACT / 2 + to_gate + end_room + half_gate)
        for position in range(1, len(tokens), 2):
            gate = tokens[position]
            node = tokens[position + 1]
            group["columns"].append(Gate(GATE_NETS[gate], gate_x))
            bare = node.endswith("*")
            name = node.rstrip("*")
            last = position + 1 == len(tokens) - 1
            if last:
                extra = END_ROOM if index == len(groups) - 1 else 0.0
                node_x = snap(gate_x + half_gate + to_gate + extra + CONTACT / 2)
                group["nodes"].append(Node(name, node_x, True))
                x = snap(node_x + CONTACT / 2 + enclosure)
            else:
                gap = bare_gap if bare else contacted_gap
                node_x = snap(gate_x + half_gate + gap / 2)
                group["nodes"].append(Node(name, node_x, not bare))
                gate_x = snap(gate_x + GATE_LENGTH + gap)
        group["right"] = x
        placed.append(group)

    needed = x + keep
    cell_width = width or math.ceil(round(needed / tp.SITE_WIDTH, 6)) * tp.SITE_WIDTH
    shift = snap(cell_width - keep - placed[-1]["right"])
    if shift < -1e-9:
        raise ValueError(f"strip needs {needed:.3f} um, more than {cell_width} um")
    last = placed[-1]
    last["left"] = snap(last["left"] + shift)
    last["right"] = snap(last["right"] + shift)
    for node in last["nodes"]:
        node.x = snap(node.x + shift)
    for column in last["columns"]:
        column.x = snap(column.x + shift)
    return placed, round(cell_width, 3)


def contact_rows(bottom, top, low_limit, high_limit):
    """Centres of a stack of contacts inside the diffusion and inside the given limits."""
    low = max(bottom + rule("Cnt.c"), low_limit)
    high = min(top - rule("Cnt.c"), high_limit)
    rows = contact_centres(low, high)
    if not rows:
        raise ValueError(f"no contact fits between {low} and {high} um")
    return rows


def draw(name):
    groups = parse(SEQUENCE)
    placed, width = place(groups)
    canvas = Canvas(name, width)
    canvas.frame()

    rail_clear = tp.RAIL_WIDTH / 2 + rule("M1.b")
    endcap = rule("M1.c1")
    poly_end = rule("Gat.c")
    edge_clear = rule("Gat.b") / 2
    n_bottom = snap(edge_clear + poly_end)
    n_top = snap(n_bottom + WN)
    # a lone row has no pSD above, so the pMOS gate keeps pSD.i to the top edge
    p_top = snap(min(H - edge_clear - poly_end, H - rule("pSD.i")))
    p_bottom = snap(p_top - WP)
    if n_top + rule("NW.d") > tp.WELL_EDGE + 1e-9 or p_bottom - rule("NW.c") < tp.WELL_EDGE - 1e-9:
        raise ValueError(f"{name}: devices cross the NWell edge")

    n_signal = contact_rows(n_bottom, n_top, rail_clear, H)
    n_supply = contact_rows(n_bottom, n_top, 0, H)
    p_signal = contact_rows(p_bottom, p_top, 0, H - rail_clear)
    p_supply = contact_rows(p_bottom, p_top, 0, H)
    pad_half = CONTACT / 2 + endcap

    # diffusion and gates
    for group in placed:
        canvas.rect(layers.ACTIV, group["left"], n_bottom, group["right"], n_top)
        canvas.rect(layers.ACTIV, group["left"], p_bottom, group["right"], p_top)
        for column in group["columns"]:
            canvas.rect(layers.GATPOLY, snap(column.x - GATE_LENGTH / 2), snap(n_bottom - poly_end),
                        snap(column.x + GATE_LENGTH / 2), snap(p_top + poly_end))

    # diffusion contacts: supplies to their rails, signals up or down to the band
    links = {}
    for group in placed:
        for node in group["nodes"]:
            if not node.contacted:
                continue
            for side, name_map, signal, supply in (("n", {}, n_signal, n_supply),
                                                   ("p", P_NODES, p_signal, p_supply)):
                net = name_map.get(node.name, node.name)
                rows = supply if net in ("VSS", "VDD") else signal
                for y in rows:
                    canvas.contact(node.x, y)
                left, right = snap(node.x - pad_half), snap(node.x + pad_half)
                if net == "VSS":
                    canvas.rect(layers.METAL1, left, 0, right, snap(rows[-1] + CONTACT / 2))
                elif net == "VDD":
                    canvas.rect(layers.METAL1, left, snap(rows[0] - CONTACT / 2), right, H)
                else:
                    canvas.rect(layers.METAL1, left, snap(rows[0] - CONTACT / 2), right,
                                snap(rows[-1] + CONTACT / 2))
                    links.setdefault((side, net), []).append(node.x)

    columns = [column for group in placed for column in group["columns"]]
    left_end = placed[0]["nodes"][0]
    right_end = placed[-1]["nodes"][-1]

    def poly_contact(column, y, offset=0.0):
        x = snap(column.x + offset)
        half = CONTACT / 2 + rule("Cnt.d")
        canvas.rect(layers.GATPOLY, snap(min(x - half, column.x - GATE_LENGTH / 2)), snap(y - half),
                    snap(max(x + half, column.x + GATE_LENGTH / 2)), snap(y + half))
        canvas.contact(x, y)
        return x

    def offset_of(column):
        if column is columns[0]:
            return PAD_OFFSET
        if column is columns[-1]:
            return -PAD_OFFSET
        return 0.0

    via_half = rule("V1.a") / 2 + rule("V1.c")

    def track(y, xs, net=None):
        left, right = snap(min(xs) - pad_half), snap(max(xs) + pad_half)
        half = via_half if net else CONTACT / 2
        if net:
            canvas.pin(net, left, snap(y - half), right, snap(y + half))
        else:
            canvas.rect(layers.METAL1, left, snap(y - half), right, snap(y + half))

    # node links on the low (n) and high (p) tracks; x and y also reach their gate columns
    for (side, net), xs in sorted(links.items()):
        if net in ("CO", "S"):
            continue
        y = LOW_TRACK if side == "n" else HIGH_TRACK
        points = list(xs)
        for x in xs:
            if side == "n":
                canvas.rect(layers.METAL1, snap(x - CONTACT / 2), snap(n_signal[-1]), snap(x + CONTACT / 2), y)
            else:
                canvas.rect(layers.METAL1, snap(x - CONTACT / 2), y, snap(x + CONTACT / 2), snap(p_signal[0]))
        if net in ("x", "y"):
            gate = nearest([column for column in columns if column.net == net], xs[0])
            points.append(poly_contact(gate, y, offset_of(gate)))
        if len(points) > 1:
            track(y, points)

    # gate nets on their own tracks, the inputs as pins
    for net, y in GATE_TRACKS.items():
        points = [poly_contact(column, y, offset_of(column)) for column in columns if column.net == net]
        if net == "x":
            # the first x column also holds the low and high contacts, so one tall pad covers all three
            first = min((column for column in columns if column.net == "x"), key=lambda column: column.x)
            x = snap(first.x + offset_of(first))
            half = CONTACT / 2 + rule("Cnt.d")
            canvas.rect(layers.GATPOLY, snap(first.x - GATE_LENGTH / 2), snap(LOW_TRACK - half),
                        snap(x + half), snap(y + half))
            track(y, points)
        else:
            track(y, points, net)

    # outputs: vertical strips through the band at the strip ends, on the site centre, with a stub
    # to the next site centre on a gate track that ends far enough away
    via_end = rule("V1.a") / 2 + rule("V1.c1")
    for node, net, stub_y, step in ((left_end, "CO", GATE_TRACKS["A"], 1), (right_end, "S", GATE_TRACKS["CI"], -1)):
        centre = round(tp.M2_OFFSET + tp.M2_PITCH * round((node.x - tp.M2_OFFSET) / tp.M2_PITCH), 3)
        left = snap(min(node.x - CONTACT / 2, centre - via_half))
        right = snap(max(node.x + CONTACT / 2, centre + via_half))
        canvas.pin(net, left, snap(n_signal[0] - CONTACT / 2), right, snap(p_signal[-1] + CONTACT / 2))
        reach = snap(centre + step * (tp.M2_PITCH + via_end))
        canvas.pin(net, min(left, reach), snap(stub_y - via_half), max(right, reach), snap(stub_y + via_half))
    return canvas


def nearest(columns, x):
    return min(columns, key=lambda column: abs(column.x - x))
