import re
from dataclasses import dataclass, field
from pathlib import Path


class DefError(Exception):
    pass


@dataclass
class Row:
    name: str
    site: str
    x: int
    y: int
    orient: str
    count: int
    step: int


@dataclass
class Tracks:
    axis: str
    start: int
    count: int
    step: int
    layer: str


@dataclass
class Component:
    name: str
    master: str
    status: str
    x: int
    y: int
    orient: str


@dataclass
class Wire:
    """Routed length in DEF units and vias by name, on one layer of one net."""
    length: dict = field(default_factory=dict)
    vias: dict = field(default_factory=dict)


@dataclass
class Design:
    name: str = ""
    units: int = 0
    die: tuple = ()
    rows: list = field(default_factory=list)
    tracks: list = field(default_factory=list)
    components: dict = field(default_factory=dict)
    pins: int = 0
    special_nets: int = 0
    nets: dict = field(default_factory=dict)
    vias: dict = field(default_factory=dict)

    def um(self, value):
        return value / self.units

    def totals(self):
        """Routed length and vias of all nets, by layer."""
        length = {}
        vias = {}
        for wire in self.nets.values():
            for layer, value in wire.length.items():
                length[layer] = length.get(layer, 0) + value
            for layer, value in wire.vias.items():
                vias[layer] = vias.get(layer, 0) + value
        return length, vias


# top-level statements that carry nothing the reports read
SKIPPED = {"VERSION", "DIVIDERCHAR", "BUSBITCHARS", "GCELLGRID"}
SECTIONS = {"VIAS", "COMPONENTS", "PINS", "SPECIALNETS", "NETS"}


def statements(text):
    """DEF statements as token lists; a statement ends at a ';', and END SECTION stands alone."""
    tokens = []
    for line in text.splitlines():
        if '"' not in line:
            line = line.split("#", 1)[0]
        tokens.extend(line.split())
    statement = []
    for token in tokens:
        if token == ";":
            yield statement
            statement = []
        elif token.endswith(";") and not token.startswith('"'):
            statement.append(token[:-1])
            yield statement
            statement = []
        else:
            statement.append(token)
            if statement[0] == "END" and len(statement) == 2:
                yield statement
                statement = []
    if statement:
        raise DefError(f"statement without its closing ';': {' '.join(statement[:8])}")


def number(token, what):
    try:
        return int(token)
    except ValueError:
        raise DefError(f"{what}: {token!r} is not a whole number of DEF units") from None


def read_row(words):
    # ROW name site x y orient DO count BY 1 STEP step 0
    if len(words) != 13 or words[6] != "DO" or words[8] != "BY" or words[10] != "STEP":
        raise DefError(f"row statement not understood: {' '.join(words)}")
    if words[9] != "1":
        raise DefError(f"row {words[1]} is more than one site high")
    return Row(words[1], words[2], number(words[3], "row x"), number(words[4], "row y"), words[5],
               number(words[7], "row count"), number(words[11], "row step"))


def read_tracks(words):
    # TRACKS X|Y start DO count STEP step LAYER layer...
    if len(words) < 9 or words[1] not in ("X", "Y") or words[3] != "DO" or words[5] != "STEP" \
            or words[7] != "LAYER":
        raise DefError(f"tracks statement not understood: {' '.join(words)}")
    return [Tracks(words[1], number(words[2], "track start"), number(words[4], "track count"),
                   number(words[6], "track step"), layer) for layer in words[8:]]


def read_component(words):
    # - name master [+ SOURCE x] + PLACED|FIXED ( x y ) orient
    if len(words) < 3 or words[0] != "-":
        raise DefError(f"component statement not understood: {' '.join(words)}")
    for index, word in enumerate(words):
        if word in ("PLACED", "FIXED", "COVER"):
            place = words[index + 1:index + 6]
            if len(place) != 5 or place[0] != "(" or place[3] != ")":
                raise DefError(f"component {words[1]}: placement not understood")
            return Component(words[1], words[2], word, number(place[1], "component x"),
                             number(place[2], "component y"), place[4])
    raise DefError(f"component {words[1]} is not placed")


def is_layer(words, index):
    return index < len(words) and words[index] != "NEW" and re.fullmatch(r"[A-Za-z_]\w*", words[index])


def read_net(words, via_layers):
    """Length and vias of one routed net, by layer."""
    if len(words) < 2 or words[0] != "-":
        raise DefError(f"net statement not understood: {' '.join(words[:6])}")
    name = words[1]
    wire = Wire()
    index = 2
    routing = False
    layer = None
    last = None
    after_via = False
    while index < len(words):
        word = words[index]
        if word == "+":
            keyword = words[index + 1] if index + 1 < len(words) else ""
            if keyword in ("ROUTED", "FIXED", "COVER"):
                if not is_layer(words, index + 2):
                    raise DefError(f"net {name}: + {keyword} without a layer")
                routing = True
                layer, last, after_via = words[index + 2], None, False
                index += 3
                continue
            if keyword == "USE":
                index += 3
                continue
            raise DefError(f"net {name}: + {keyword} not understood")
        if not routing:
            # connections: ( instance pin ) or ( PIN name )
            if word != "(" or index + 3 >= len(words) or words[index + 3] != ")":
                raise DefError(f"net {name}: connection not understood near {word!r}")
            index += 4
            continue
        if word == "NEW":
            if not is_layer(words, index + 1):
                raise DefError(f"net {name}: NEW without a layer")
            layer, last, after_via = words[index + 1], None, False
            index += 2
        elif word == "(":
            if after_via:
                raise DefError(f"net {name}: a wire goes on past a via, which this reader does not place")
            close = index + 1
            while close < len(words) and words[close] != ")":
                close += 1
            values = words[index + 1:close]
            if close == len(words) or len(values) not in (2, 3) or "(" in values:
                raise DefError(f"net {name}: point not understood: ( {' '.join(values[:4])}")
            if last is None and "*" in values[:2]:
                raise DefError(f"net {name}: point ( {' '.join(values)} ) repeats a coordinate with no point before it")
            x = last[0] if values[0] == "*" else number(values[0], f"net {name}")
            y = last[1] if values[1] == "*" else number(values[1], f"net {name}")
            if last is not None:
                if x != last[0] and y != last[1]:
                    raise DefError(f"net {name}: diagonal wire from {last} to {(x, y)}")
                wire.length[layer] = wire.length.get(layer, 0) + abs(x - last[0]) + abs(y - last[1])
            last = (x, y)
            index = close + 1
        elif word == "RECT":
            # a patch of metal at the last point, no length
            if words[index + 1:index + 2] != ["("] or words[index + 6:index + 7] != [")"]:
                raise DefError(f"net {name}: RECT not understood")
            index += 7
        elif word == "MASK":
            index += 2
        elif re.fullmatch(r"[A-Za-z_][\w\[\]]*", word):
            if word not in via_layers:
                raise DefError(f"net {name}: unknown via or keyword {word!r}")
            if last is None:
                raise DefError(f"net {name}: via {word} without a point")
            cut = via_layers[word]
            wire.vias[cut] = wire.vias.get(cut, 0) + 1
            after_via = True
            index += 1
        else:
            raise DefError(f"net {name}: token {word!r} not understood")
    return name, wire


def tech_vias(lef_text):
    """Cut layer of each fixed via in a LEF, by via name."""
    cut_layers = set(re.findall(r"(?im)^\s*LAYER\s+(\S+)\s*\n\s*TYPE\s+CUT\s*;", lef_text))
    vias = {}
    for match in re.finditer(r"(?ims)^\s*VIA\s+(\S+)(.*?)^\s*END\s+\1\b", lef_text):
        layers = re.findall(r"(?im)^\s*LAYER\s+(\S+)\s*;", match.group(2))
        cuts = sorted({layer for layer in layers if layer in cut_layers})
        if len(cuts) != 1:
            raise DefError(f"LEF via {match.group(1)}: expected one cut layer, found {cuts}")
        vias[match.group(1)] = cuts[0]
    return vias


def read(path, lef_vias=None):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DefError(f"{path} is missing") from None
    design = Design()
    via_layers = dict(lef_vias or {})
    section = None
    expected = 0
    items = 0
    ended = False
    for words in statements(text):
        if not words:
            raise DefError(f"{path}: empty statement")
        head = words[0]
        if section:
            if words[:2] == ["END", section]:
                if items != expected:
                    raise DefError(f"{path}: {section} declares {expected} items and holds {items}")
                section = None
                continue
            # a section's items each end with ';' and start with '-'
            items += 1
            if section == "COMPONENTS":
                component = read_component(words)
                if component.name in design.components:
                    raise DefError(f"{path}: component {component.name} is placed twice")
                design.components[component.name] = component
            elif section == "NETS":
                name, wire = read_net(words, via_layers)
                if name in design.nets:
                    raise DefError(f"{path}: net {name} is listed twice")
                design.nets[name] = wire
            elif section == "VIAS":
                if "LAYERS" not in words:
                    raise DefError(f"{path}: via {words[1]} without LAYERS")
                at = words.index("LAYERS")
                via_layers[words[1]] = words[at + 2]
            elif head != "-":
                raise DefError(f"{path}: {section} item not understood: {' '.join(words[:6])}")
            continue
        if head in SECTIONS:
            if len(words) != 2:
                raise DefError(f"{path}: section header not understood: {' '.join(words)}")
            section, expected, items = head, number(words[1], head), 0
            if head == "PINS":
                design.pins = expected
            if head == "SPECIALNETS":
                design.special_nets = expected
        elif head == "DESIGN":
            design.name = words[1]
        elif head == "UNITS":
            if words[1:3] != ["DISTANCE", "MICRONS"] or len(words) != 4:
                raise DefError(f"{path}: units not understood: {' '.join(words)}")
            design.units = number(words[3], "units")
        elif head == "DIEAREA":
            values = [word for word in words[1:] if word not in "()"]
            if len(values) != 4:
                raise DefError(f"{path}: die area is not a rectangle: {' '.join(words)}")
            design.die = tuple(number(value, "die area") for value in values)
        elif head == "ROW":
            design.rows.append(read_row(words))
        elif head == "TRACKS":
            design.tracks.extend(read_tracks(words))
        elif words[:2] == ["END", "DESIGN"]:
            ended = True
        elif head not in SKIPPED:
            raise DefError(f"{path}: statement not understood: {' '.join(words[:6])}")
    if section:
        raise DefError(f"{path}: section {section} has no END")
    if not ended:
        raise DefError(f"{path}: no END DESIGN")
    if not design.units or not design.die:
        raise DefError(f"{path}: no UNITS or DIEAREA")
    return design
