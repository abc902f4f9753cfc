import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from . import layers
from . import template as tp
from .canvas import Canvas
from .cells import CONTACT, GATE_LENGTH, contact_centres, snap
from .rules import rule

H = tp.CELL_HEIGHT
SUPPLY = {"n": "VSS", "p": "VDD"}

# the schematic's devices: drain, gate, source and width in um, all at L = 0.13 um
DEVICES = {
    "MN1": ("ckb", "CLK", "VSS", 0.42),
    "MP1": ("ckb", "CLK", "VDD", 0.64),
    "MN2": ("ck", "ckb", "VSS", 0.8),
    "MP2": ("ck", "ckb", "VDD", 1.2),
    "MN3": ("dn", "D", "VSS", 0.42),
    "MP3": ("dn", "D", "VDD", 0.64),
    "MN4": ("ar", "ckb", "dn", 0.15),
    "MP4": ("ar", "ck", "dn", 0.22),
    "MN5": ("br", "ar", "VSS", 0.42),
    "MP5": ("br", "ar", "VDD", 0.64),
    "MN6": ("ar", "ck", "knr", 0.15),
    "MN7": ("knr", "br", "VSS", 0.15),
    "MP6": ("ar", "ckb", "kpr", 0.15),
    "MP7": ("kpr", "br", "VDD", 0.15),
    "MN8": ("af", "ck", "dn", 0.15),
    "MP8": ("af", "ckb", "dn", 0.22),
    "MN9": ("bf", "af", "VSS", 0.42),
    "MP9": ("bf", "af", "VDD", 0.64),
    "MN10": ("af", "ckb", "knf", 0.15),
    "MN11": ("knf", "bf", "VSS", 0.15),
    "MP10": ("af", "ck", "kpf", 0.15),
    "MP11": ("kpf", "bf", "VDD", 0.15),
    "MN12": ("x", "ck", "br", 0.42),
    "MP12": ("x", "ckb", "br", 0.64),
    "MN13": ("x", "ckb", "bf", 0.42),
    "MP13": ("x", "ck", "bf", 0.64),
    "MN14": ("xn", "x", "VSS", 0.6),
    "MP14": ("xn", "x", "VDD", 0.68),
    "MN15": ("Q", "xn", "VSS", 0.74),
    "MP15": ("Q", "xn", "VDD", 1.2),
}

# one nMOS strip under one pMOS strip, read left to right: a node name serves both rows unless
# given as n/p, S is the supply, a trailing * marks a node with no contact and = a node strapped
# from row to row through the band, | a diffusion break and |net| a break holding a poly jumper of that net
SEQUENCE = (
    "ckb= MN1/MP1 S MN2/MP2 ck |ck| "
    "S MN3/MP3 dn |dn| "
    "dn MN4/MP4 ar MN6/MP6 knr/kpr* MN7/MP7 S MN5/MP5 br MN12/MP12 x |x| "
    "x MN13/MP13 bf MN9/MP9 S MN11/MP11 knf/kpf* MN10/MP10 af MN8/MP8 dn |dn| "
    "xn MN14/MP14 S MN15/MP15 Q="
)

# Metal1 in the band between the strips: net, track, and what the track joins. A device name is a
# poly contact on that device's gate, NAME.d and NAME.s its drain or source node, Jk the k-th jumper.
ROUTES = (
    ("ckb", 5, "MN1.d MN2 MN4 MP6 MP12 MN13 MN10 MP8"),
    ("ck", 3, "MN2.d J0 MN6 MN12 MN8"),
    ("ck", 7, "MP2.d J0 MP4 MP13 MP10"),
    ("CLK", 4, "MN1"),
    ("D", 6, "MN3"),
    ("dn", 1, "MN3.d J1 MN4.s"),
    ("dn", 9, "MP3.d J1 MP4.s"),
    ("dn", 4, "J1 J3"),
    ("dn", 1, "MN8.s J3"),
    ("dn", 9, "MP8.s J3"),
    ("ar", 2, "MN4.d MN5"),
    ("ar", 8, "MP4.d MP5"),
    ("br", 1, "MN7 MN5.d"),
    ("br", 9, "MP7 MP5.d"),
    ("x", 1, "MN12.d J2 MN13.d"),
    ("x", 9, "MP12.d J2 MP13.d"),
    ("x", 6, "J2 MN14"),
    ("bf", 1, "MN13.s MN11"),
    ("bf", 9, "MP13.s MP11"),
    ("af", 2, "MN9 MN10.d"),
    ("af", 8, "MP9 MP10.d"),
    ("xn", 2, "MN14.d MN15"),
    ("xn", 7, "MP14.d MP15"),
    ("Q", 4, "MN15.d"),
)
PINS = ("CLK", "D", "Q")

# nine tracks from Cnt.e above a 0.42 um nMOS; at 0.37 um a pin bar wide enough for its Via1
# keeps M1.b to the tracks either side
TRACK_BOTTOM = 0.91
TRACK_PITCH = 0.37
TRACK_COUNT = 9

LANDINGS = 2


def track_y(track):
    if not 1 <= track <= TRACK_COUNT:
        raise ValueError(f"track {track} is outside 1 to {TRACK_COUNT}")
    return round(TRACK_BOTTOM + TRACK_PITCH * (track - 1), 3)


@dataclass
class Node:
    nets: dict
    kind: str
    x: float = 0.0
    heights: dict = field(default_factory=dict)
    rows: dict = field(default_factory=dict)


@dataclass
class Gate:
    devices: dict
    x: float = 0.0


@dataclass
class Jumper:
    net: str
    x: float = 0.0


def parse(sequence, devices=DEVICES):
    """Strips of alternating nodes and gates, and the breaks between them."""
    items = []
    for token in sequence.split():
        if token.startswith("|"):
            if not token.endswith("|") or not items or not isinstance(items[-1], Node):
                raise ValueError(f"break {token!r} must follow a node")
            items.append(Jumper(token.strip("|")) if token != "|" else "|")
            continue
        expect_node = not items or items[-1] == "|" or isinstance(items[-1], (Gate, Jumper))
        if expect_node:
            items.append(parse_node(token))
        else:
            names = token.split("/")
            if len(names) != 2 or any(name not in devices for name in names):
                raise ValueError(f"gate token {token!r} must name an nMOS and a pMOS of the schematic")
            items.append(Gate({"n": names[0], "p": names[1]}))
    if not items or not isinstance(items[-1], Node):
        raise ValueError("the sequence must end with a node")
    check_nodes(items, devices)
    return items


def parse_node(token):
    kind = "signal"
    if token.endswith("*"):
        kind, token = "bare", token[:-1]
    elif token.endswith("="):
        kind, token = "wall", token[:-1]
    if token == "S":
        return Node(dict(SUPPLY), "supply")
    names = token.split("/")
    if len(names) == 1:
        names = names * 2
    if len(names) != 2 or not all(names):
        raise ValueError(f"node token {token!r} is not a net or an n/p pair")
    return Node({"n": names[0], "p": names[1]}, kind)


def check_nodes(items, devices):
    for index, item in enumerate(items):
        if not isinstance(item, Gate):
            continue
        left, right = items[index - 1], items[index + 1]
        for side, name in item.devices.items():
            drain, _, source, _ = devices[name]
            if {left.nets[side], right.nets[side]} != {drain, source}:
                raise ValueError(f"{name} sits between {left.nets[side]} and {right.nets[side]}, "
                                 f"not between its drain {drain} and source {source}")
    used = [name for item in items if isinstance(item, Gate) for name in item.devices.values()]
    if sorted(used) != sorted(devices):
        raise ValueError("the sequence must place every device of the schematic once")


def strips(items):
    """Runs of items between breaks."""
    groups, current = [], []
    for item in items:
        if item == "|" or isinstance(item, Jumper):
            groups.append(current)
            current = []
        else:
            current.append(item)
    groups.append(current)
    return groups


def node_heights(items, devices):
    """Diffusion height of every node: its widest gate, and room for its contacts."""
    rail_clear = tp.RAIL_WIDTH / 2 + rule("M1.b")
    n_bottom, p_top = row_edges()
    for group in strips(items):
        for index in range(0, len(group), 2):
            node = group[index]
            for side in ("n", "p"):
                widths = [devices[group[neighbour].devices[side]][3]
                          for neighbour in (index - 1, index + 1) if 0 <= neighbour < len(group)]
                height = max(widths)
                if node.kind != "bare":
                    signal = node.kind != "supply"
                    while not contact_rows(side, n_bottom, p_top, height, signal, rail_clear):
                        height = snap(height + 0.005)
                node.heights[side] = height
                node.rows[side] = contact_rows(side, n_bottom, p_top, height, node.kind != "supply",
                                               rail_clear) if node.kind != "bare" else []


def contact_rows(side, n_bottom, p_top, height, signal, rail_clear):
    enclosure = rule("Cnt.c")
    if side == "n":
        low, high = n_bottom + enclosure, n_bottom + height - enclosure
        if signal:
            low = max(low, rail_clear)
    else:
        low, high = p_top - height + enclosure, p_top - enclosure
        if signal:
            high = min(high, H - rail_clear)
    if high - low < CONTACT - 1e-9:
        return []
    return contact_centres(low, high)


def row_edges():
    """Bottom of the nMOS strip and top of the pMOS strip."""
    n_bottom = snap(rule("Gat.b") / 2 + rule("Gat.c"))
    # a lone row has no pSD above, so the pMOS gate keeps pSD.i to the top edge
    p_top = snap(min(H - rule("Gat.b") / 2 - rule("Gat.c"), H - rule("pSD.i")))
    return n_bottom, p_top


def gate_space(node, gate, devices):
    """Gate edge to contact: Cnt.f, or Gat.d and Cnt.c where the node is wider than the gate."""
    space = rule("Cnt.f")
    for side in ("n", "p"):
        if node.heights[side] > devices[gate.devices[side]][3] + 1e-9:
            space = max(space, rule("Gat.d") + rule("Cnt.c"))
    if node.kind == "wall":
        # the gate's pads keep M1.b from the strap; pads moved off the gate instead came
        # within Gat.b of the pads on the next gate
        strap = strap_half(node)
        space = max(space, strap + rule("M1.b") + CONTACT / 2 + rule("M1.c1") - GATE_LENGTH / 2 - CONTACT / 2)
    return space


def strap_half(node):
    """Inward reach of a strap's metal from its node; a pin strap at the cell edge widens to its Via1
    landing on the site centre, which lies between the node and the edge."""
    if node.nets["n"] not in PINS:
        return CONTACT / 2
    edge = tp.ACTIV_KEEPOUT + rule("Cnt.c") + CONTACT / 2
    return max(CONTACT / 2, rule("V1.a") / 2 + rule("V1.c") - (edge - tp.M2_OFFSET))


def bare_pitch(left, right, devices):
    """Gates either side of a node with no contact: a pad keeps Gat.b from the other gate, and where
    the gates differ in width the step in the diffusion keeps Act.c from the wider one."""
    pitch = CONTACT / 2 + rule("Cnt.d") + rule("Gat.b") + GATE_LENGTH / 2
    for side in ("n", "p"):
        if devices[left.devices[side]][3] != devices[right.devices[side]][3]:
            pitch = max(pitch, GATE_LENGTH + rule("Act.c") + rule("Gat.d"))
    return snap(math.ceil(round(pitch / 0.01, 6)) * 0.01)


def stub_tracks(items, routes, devices):
    """Net and track that the metal of each routed node reaches, keyed by node and row."""
    reach = {}
    for net, track, terminals in routes:
        for terminal in terminals.split():
            if "." in terminal:
                node, side = locate_node(items, terminal, devices)
                reach[(id(node), side)] = (net, track)
    return reach


def locate_node(items, terminal, devices):
    name, end = terminal.split(".")
    if name not in devices or end not in ("d", "s"):
        raise ValueError(f"terminal {terminal!r} names no drain or source of a device")
    net = devices[name][0 if end == "d" else 2]
    side = "n" if name.startswith("MN") else "p"
    for index, item in enumerate(items):
        if isinstance(item, Gate) and item.devices[side] == name:
            for neighbour in (items[index - 1], items[index + 1]):
                if neighbour.nets[side] == net:
                    return neighbour, side
    raise ValueError(f"terminal {terminal!r} is not placed")


def jumper_tracks(routes):
    tracks = {}
    for net, track, terminals in routes:
        for terminal in terminals.split():
            if terminal.startswith("J") and terminal[1:].isdigit():
                tracks.setdefault(int(terminal[1:]), []).append((net, track))
    return tracks


def crosses(node, side, net, tracks, reach):
    """True when the metal of a node of another net crosses one of the given tracks."""
    if node.kind == "wall":
        return node.nets[side] != net
    if (id(node), side) not in reach:
        return False
    owner, level = reach[(id(node), side)]
    if owner == net:
        return False
    return any(track <= level for track in tracks) if side == "n" else any(track >= level for track in tracks)


def place(items, devices=DEVICES, routes=ROUTES):
    """x of every node, gate and jumper; the last strip moves right to the cell edge."""
    node_heights(items, devices)
    reach = stub_tracks(items, routes, devices)
    jumpers = jumper_tracks(routes)
    half = CONTACT / 2
    edge = rule("Cnt.c") + half
    x = snap(tp.ACTIV_KEEPOUT + edge)
    jumper_index = 0
    last_strip = 0
    previous = None
    for index, item in enumerate(items):
        if isinstance(item, Node):
            if previous is None:
                item.x = x
            elif isinstance(previous, Gate):
                if item.kind == "bare":
                    item.x = snap(previous.x + bare_pitch(previous, items[index + 1], devices) / 2)
                else:
                    item.x = snap(previous.x + GATE_LENGTH / 2 + gate_space(item, previous, devices) + half)
            else:
                item.x = x
        elif isinstance(item, Gate):
            node = previous
            if node.kind == "bare":
                item.x = snap(node.x + bare_pitch(items[index - 2], item, devices) / 2)
            else:
                item.x = snap(node.x + half + gate_space(node, item, devices) + GATE_LENGTH / 2)
        else:
            left = previous
            right = items[index + 1]
            gap = snap(left.x + 2 * edge + rule("Act.b"))
            if isinstance(item, Jumper):
                tracks = [track for net, track in jumpers.get(jumper_index, [])]
                if not tracks or any(net != item.net for net, _ in jumpers.get(jumper_index, [])):
                    raise ValueError(f"jumper {jumper_index} must carry routes of net {item.net} only")
                middle = snap(left.x + (gap - left.x) / 2)
                # a jumper pad keeps M1.b from the metal of a neighbouring node of another net
                clear = snap(CONTACT / 2 + rule("M1.c1") + rule("M1.b") + half)
                if any(crosses(left, side, item.net, tracks, reach) for side in ("n", "p")):
                    middle = max(middle, snap(left.x + clear))
                item.x = middle
                if any(crosses(right, side, item.net, tracks, reach) for side in ("n", "p")):
                    gap = max(gap, snap(middle + clear))
                jumper_index += 1
            x = gap
            last_strip = index + 1
        previous = item if item != "|" else previous

    right_edge = snap(items[-1].x + edge)
    needed = right_edge + tp.ACTIV_KEEPOUT
    cell_width = math.ceil(round(needed / tp.SITE_WIDTH, 6)) * tp.SITE_WIDTH
    shift = snap(cell_width - tp.ACTIV_KEEPOUT - right_edge)
    for item in items[last_strip:]:
        item.x = snap(item.x + shift)
    return round(cell_width, 3)


def devices_drawn(items, devices=DEVICES):
    """Kind, drain, gate, source, body and width of every device the sequence places."""
    drawn = []
    for item in items:
        if isinstance(item, Gate):
            for side, name in item.devices.items():
                drain, gate, source, width = devices[name]
                kind = "sg13_lv_nmos" if side == "n" else "sg13_lv_pmos"
                drawn.append((name, kind, drain, gate, source, SUPPLY[side], width))
    return sorted(drawn)


class Drawing:
    def __init__(self, name, devices, sequence, routes):
        self.devices = devices
        self.items = parse(sequence, devices)
        self.routes = routes
        self.width = place(self.items, devices, routes)
        self.canvas = Canvas(name, self.width)
        self.n_bottom, self.p_top = row_edges()
        self.jumpers = [item for item in self.items if isinstance(item, Jumper)]
        self.metal = []

    def gate_of(self, name):
        side = "n" if name.startswith("MN") else "p"
        for item in self.items:
            if isinstance(item, Gate) and item.devices[side] == name:
                return item, side
        raise ValueError(f"device {name} is not placed")

    def draw(self):
        canvas = self.canvas
        canvas.frame()
        for group in strips(self.items):
            self.diffusion(group)
        contacts = self.poly_contacts()
        self.check_bare_nodes(contacts)
        self.poly(contacts)
        self.node_metal()
        self.route_metal(contacts)
        return canvas

    def diffusion(self, group):
        canvas = self.canvas
        half_gate = GATE_LENGTH / 2
        jog = rule("Gat.d")
        edge = rule("Cnt.c") + CONTACT / 2
        for side in ("n", "p"):
            for index, item in enumerate(group):
                if isinstance(item, Gate):
                    width = self.devices[item.devices[side]][3]
                    self.activ(side, snap(item.x - half_gate - jog), snap(item.x + half_gate + jog), width)
                    continue
                height = item.heights[side]
                if index == 0:
                    left = snap(item.x - edge)
                else:
                    gate = group[index - 1]
                    taller = height > self.devices[gate.devices[side]][3] + 1e-9
                    left = snap(gate.x + half_gate + (jog if taller else 0.0))
                if index == len(group) - 1:
                    right = snap(item.x + edge)
                else:
                    gate = group[index + 1]
                    taller = height > self.devices[gate.devices[side]][3] + 1e-9
                    right = snap(gate.x - half_gate - (jog if taller else 0.0))
                self.activ(side, left, right, height)

    def activ(self, side, left, right, height):
        if side == "n":
            self.canvas.rect(layers.ACTIV, left, self.n_bottom, right, snap(self.n_bottom + height))
        else:
            self.canvas.rect(layers.ACTIV, left, snap(self.p_top - height), right, self.p_top)

    def poly_contacts(self):
        """Poly contacts on gates and jumpers: (x, y, net) keyed by the gate part or jumper."""
        contacts = {}
        for net, track, terminals in self.routes:
            y = track_y(track)
            for terminal in terminals.split():
                if "." in terminal:
                    continue
                if terminal.startswith("J") and terminal[1:].isdigit():
                    jumper = self.jumpers[int(terminal[1:])]
                    contacts.setdefault(("J", id(jumper)), []).append((jumper.x, y, net))
                    continue
                gate, side = self.gate_of(terminal)
                gate_net = self.devices[terminal][1]
                if gate_net != net:
                    raise ValueError(f"route of {net} contacts {terminal}, whose gate is {gate_net}")
                full = self.devices[gate.devices["n"]][1] == self.devices[gate.devices["p"]][1]
                key = (id(gate), "np" if full else side)
                contacts.setdefault(key, []).append((gate.x, y, net))
        return contacts

    def check_bare_nodes(self, contacts):
        """Pads on the two gates beside a node with no contact must sit two tracks apart."""
        pad = CONTACT + 2 * rule("Cnt.d")
        for index, item in enumerate(self.items):
            if not isinstance(item, Node) or item.kind != "bare":
                continue
            left, right = self.items[index - 1], self.items[index + 1]
            left_ys = [y for key, points in contacts.items() if key[0] == id(left) for _, y, _ in points]
            right_ys = [y for key, points in contacts.items() if key[0] == id(right) for _, y, _ in points]
            for first in left_ys:
                for second in right_ys:
                    if abs(first - second) < pad + rule("Gat.b") - 1e-9:
                        raise ValueError(f"pads at {first} and {second} um beside the {item.nets['n']} node "
                                         "are too close")

    def poly(self, contacts):
        canvas = self.canvas
        half_gate = GATE_LENGTH / 2
        pad = CONTACT / 2 + rule("Cnt.d")
        bottom = snap(self.n_bottom - rule("Gat.c"))
        top = snap(self.p_top + rule("Gat.c"))
        for item in self.items:
            if not isinstance(item, Gate):
                continue
            nets = {side: self.devices[name][1] for side, name in item.devices.items()}
            parts = [("np", bottom, top)] if nets["n"] == nets["p"] else [("n", bottom, None), ("p", None, top)]
            for part, low, high in parts:
                points = contacts.get((id(item), part), [])
                if not points:
                    raise ValueError(f"gate {'/'.join(item.devices.values())} ({part}) has no contact")
                ys = [y for _, y, _ in points]
                low = low if low is not None else snap(min(ys) - pad)
                high = high if high is not None else snap(max(ys) + pad)
                canvas.rect(layers.GATPOLY, snap(item.x - half_gate), low, snap(item.x + half_gate), high)
            if nets["n"] != nets["p"]:
                n_top = max(y for _, y, _ in contacts[(id(item), "n")]) + pad
                p_bottom = min(y for _, y, _ in contacts[(id(item), "p")]) - pad
                if p_bottom - n_top < rule("Gat.b") - 1e-9:
                    raise ValueError(f"gate {'/'.join(item.devices.values())}: its two parts are too close")
        for jumper in self.jumpers:
            points = contacts.get(("J", id(jumper)))
            if not points:
                raise ValueError(f"jumper of {jumper.net} has no contact")
            ys = [y for _, y, _ in points]
            canvas.rect(layers.GATPOLY, snap(jumper.x - half_gate), snap(min(ys) - pad),
                        snap(jumper.x + half_gate), snap(max(ys) + pad))
        for points in contacts.values():
            for x, y, _ in points:
                canvas.rect(layers.GATPOLY, snap(x - pad), snap(y - pad), snap(x + pad), snap(y + pad))
                canvas.contact(x, y)

    def node_metal(self):
        """Contacts of every node and their metal up to the rails or the band."""
        canvas = self.canvas
        pad_half = CONTACT / 2 + rule("M1.c1")
        for item in self.items:
            if not isinstance(item, Node) or item.kind == "bare":
                continue
            for side in ("n", "p"):
                rows = item.rows[side]
                for y in rows:
                    canvas.contact(item.x, y)
                left, right = snap(item.x - pad_half), snap(item.x + pad_half)
                low, high = snap(rows[0] - CONTACT / 2), snap(rows[-1] + CONTACT / 2)
                if item.kind == "supply":
                    if side == "n":
                        canvas.rect(layers.METAL1, left, 0, right, high)
                    else:
                        canvas.rect(layers.METAL1, left, low, right, H)
                else:
                    canvas.rect(layers.METAL1, left, low, right, high)
            if item.kind == "wall":
                self.wall(item)

    def wall(self, node):
        half = CONTACT / 2
        left, right = snap(node.x - half), snap(node.x + half)
        if node.nets["n"] in PINS:
            centre = nearest_site(node.x)
            landing = rule("V1.a") / 2 + rule("V1.c")
            left, right = min(left, snap(centre - landing)), max(right, snap(centre + landing))
        keep = tp.M1_SIDE_KEEPOUT
        if left < keep - 1e-9 or right > self.width - keep + 1e-9:
            raise ValueError(f"strap of {node.nets['n']} reaches the side keep-out")
        bottom = snap(node.rows["n"][0] - half)
        top = snap(node.rows["p"][-1] + half)
        self.canvas.rect(layers.METAL1, left, bottom, right, top)
        self.metal.append((node.nets["n"], left, right, bottom, top))

    def route_metal(self, contacts):
        canvas = self.canvas
        half = CONTACT / 2
        pad_half = half + rule("M1.c1")
        pieces = []
        for net, track, terminals in self.routes:
            y = track_y(track)
            xs = []
            for terminal in terminals.split():
                if "." in terminal:
                    node, side = locate_node(self.items, terminal, self.devices)
                    xs.append((node.x, half))
                    if node.kind == "wall":
                        continue
                    if side == "n":
                        canvas.rect(layers.METAL1, snap(node.x - half), snap(node.rows["n"][-1]),
                                    snap(node.x + half), snap(y + half))
                    else:
                        canvas.rect(layers.METAL1, snap(node.x - half), snap(y - half),
                                    snap(node.x + half), snap(node.rows["p"][0]))
                elif terminal.startswith("J") and terminal[1:].isdigit():
                    xs.append((self.jumpers[int(terminal[1:])].x, pad_half))
                else:
                    gate, _ = self.gate_of(terminal)
                    xs.append((gate.x, pad_half))
            left = snap(min(x - reach for x, reach in xs))
            right = snap(max(x + reach for x, reach in xs))
            pieces.append([net, track, left, right])
        for piece in pieces:
            net, track, left, right = piece
            y = track_y(track)
            if net in PINS:
                left, right = self.landings(net, track, left, right, pieces)
                bar = rule("V1.a") / 2 + rule("V1.c")
                canvas.pin(net, left, snap(y - bar), right, snap(y + bar))
            else:
                canvas.rect(layers.METAL1, left, snap(y - half), right, snap(y + half))

    def landings(self, net, track, left, right, pieces):
        """Stretch a pin bar over up to two site centres that its track leaves free."""
        space = rule("M1.b")
        y = track_y(track)
        low, high = tp.M1_SIDE_KEEPOUT, self.width - tp.M1_SIDE_KEEPOUT
        for other, other_track, other_left, other_right in pieces:
            if other_track == track and other != net:
                if other_right <= left:
                    low = max(low, other_right + space)
                elif other_left >= right:
                    high = min(high, other_left - space)
        for other, other_left, other_right, bottom, top in self.metal:
            if other != net and bottom <= y <= top:
                if other_right <= left:
                    low = max(low, other_right + space)
                elif other_left >= right:
                    high = min(high, other_left - space)
        for item in self.items:
            if not isinstance(item, Node) or item.kind in ("bare", "supply", "wall"):
                continue
            for side in ("n", "p"):
                owner = self.stub_owner(item, side)
                if owner is None or owner[0] == net:
                    continue
                level = owner[1]
                if (side == "n" and track <= level) or (side == "p" and track >= level):
                    edge_left, edge_right = item.x - CONTACT / 2, item.x + CONTACT / 2
                    if edge_right <= left:
                        low = max(low, edge_right + space)
                    elif edge_left >= right:
                        high = min(high, edge_left - space)
        landing = rule("V1.a") / 2 + rule("V1.c1")
        centres = [tp.M2_OFFSET + tp.M2_PITCH * index for index in range(tp.sites(self.width))]
        centres = [centre for centre in centres if centre - landing >= low - 1e-9 and centre + landing <= high + 1e-9]
        middle = (left + right) / 2
        chosen = sorted(centres, key=lambda centre: abs(centre - middle))[:LANDINGS]
        if not chosen and not any(other == net for other, *_ in self.metal):
            raise ValueError(f"pin {net} has no free site centre for its Via1")
        for centre in chosen:
            left = min(left, snap(centre - landing))
            right = max(right, snap(centre + landing))
        return left, right

    def stub_owner(self, node, side):
        for net, track, terminals in self.routes:
            for terminal in terminals.split():
                if "." in terminal and locate_node(self.items, terminal, self.devices) == (node, side):
                    return net, track
        return None


def nearest_site(x):
    return round(tp.M2_OFFSET + tp.M2_PITCH * round((x - tp.M2_OFFSET) / tp.M2_PITCH), 3)


def check_widths(devices):
    for name, (_, _, _, width) in devices.items():
        if width < rule("Act.a") - 1e-9 or abs(width / 0.005 - round(width / 0.005)) > 1e-6:
            raise ValueError(f"{name}: width {width} um is under Act.a or off the 5 nm grid")


def check_poly_contacts(canvas):
    """Contacts on poly keep Cnt.e from the diffusion, which a device wider than the band allows breaks."""
    layout, cell = canvas.layout, canvas.cell
    activ = kdb.Region(cell.shapes(layout.layer(*layers.ACTIV))).merged()
    contacts = kdb.Region(cell.shapes(layout.layer(*layers.CONT)))
    on_poly = contacts.outside(activ)
    close = on_poly.separation_check(activ, tp.to_dbu(rule("Cnt.e")))
    if not close.is_empty():
        box = close.bbox()
        raise ValueError(f"{canvas.name}: a poly contact near ({box.center().x * tp.DBU:.3f}, "
                         f"{box.center().y * tp.DBU:.3f}) is within Cnt.e of the diffusion")


def draw(name, devices=DEVICES):
    check_widths(devices)
    canvas = Drawing(name, devices, SEQUENCE, ROUTES).draw()
    check_poly_contacts(canvas)
    return canvas


DEVICE_LINE = re.compile(r"X(M[NP]\d+) (\S+) (\S+) (\S+) (\S+) (sg13_lv_[np]mos) w=([0-9.]+)u l=([0-9.]+)u ng=1 m=1")


def read_schematic(path):
    """Devices of a one-cell SPICE deck: name, kind, drain, gate, source, body, width and length in um."""
    text = Path(path).read_text()
    found = {}
    opened = closed = False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith(".subckt"):
            opened = True
            continue
        if line.startswith(".ends"):
            closed = True
            continue
        match = DEVICE_LINE.fullmatch(" ".join(line.split()))
        if not match or not opened or closed:
            raise ValueError(f"{path}:{number}: cannot read {line!r}")
        name, drain, gate, source, body, kind, width, length = match.groups()
        if name in found:
            raise ValueError(f"{path}:{number}: device {name} is given twice")
        found[name] = (kind, drain, gate, source, body, float(width), float(length))
    if not opened or not closed:
        raise ValueError(f"{path}: no .subckt ... .ends block")
    return found


def compare(schematic, devices=DEVICES):
    """Differences between the schematic's devices and those the sequence places."""
    drawn = {name: (*device, GATE_LENGTH) for name, *device in devices_drawn(parse(SEQUENCE, devices), devices)}
    differences = []
    for name in sorted(set(schematic) | set(drawn)):
        if schematic.get(name) != drawn.get(name):
            differences.append(f"{name}: schematic {schematic.get(name)}, drawn {drawn.get(name)}")
    return differences
