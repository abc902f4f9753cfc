"""Metal1 tracks that a fold of rdx12t_fa_1 into two device rows a well half would need.

The model: one poly column a gate through all four rows, so a column that both nMOS rows use
carries one gate; pMOS rows that mirror the nMOS rows; one Metal1 layer with no doglegs; poly
joins neighbouring columns of one gate; each node net joined in one channel.
"""
import itertools
import sys

SUPPLY = "G"
BARE = ("n2", "n4", "n5")


class ChannelError(Exception):
    pass


def trails(edges):
    """Every path that uses each device once: (nodes, gates)."""
    found = set()
    nodes = {node for edge in edges for node in edge[1:]}

    def walk(node, used, path, gates):
        if len(gates) == len(edges):
            found.add((tuple(path), tuple(gates)))
            return
        for index, (gate, first, second) in enumerate(edges):
            if used >> index & 1 or node not in (first, second):
                continue
            following = second if node == first else first
            walk(following, used | 1 << index, path + [following], gates + [gate])

    for start in nodes:
        walk(start, 0, [start], [])
    return found


def carry(chain):
    first, second = chain
    return [("A", "n1", SUPPLY), ("B", "n1", SUPPLY), ("CI", "x", "n1"), (first, "x", "n2"), (second, "n2", SUPPLY)]


def total(chain):
    first, second, third = chain
    return [("x", "y", "n3"), ("A", "n3", SUPPLY), ("B", "n3", SUPPLY), ("CI", "n3", SUPPLY),
            (first, "y", "n4"), (second, "n4", "n5"), (third, "n5", SUPPLY)]


CARRY_INVERTER = ("x", "CO", SUPPLY)
SUM_INVERTER = ("y", "S", SUPPLY)


def partitions():
    for carry_chain in itertools.permutations(["A", "B"]):
        for sum_chain in itertools.permutations(["A", "B", "CI"]):
            for carry_side, sum_side in itertools.product((0, 1), repeat=2):
                first = carry(carry_chain) + ([CARRY_INVERTER] if carry_side == 0 else [])
                first += [SUM_INVERTER] if sum_side == 1 else []
                second = total(sum_chain) + ([SUM_INVERTER] if sum_side == 0 else [])
                second += [CARRY_INVERTER] if carry_side == 1 else []
                yield first, second


def terminals(top=(), bottom=(), free=()):
    return {"top": set(top), "bottom": set(bottom), "free": set(free)}


def join(channel, net, top=(), bottom=(), free=()):
    entry = channel.setdefault(net, terminals())
    entry["top"] |= set(top)
    entry["bottom"] |= set(bottom)
    entry["free"] |= set(free)


def tracks(channel, throughs=()):
    """Tracks that the nets of one channel need, or None where they cannot be routed.

    A net has top and bottom terminals, whose wires run straight to its track, and free points
    on poly columns, which need no vertical wire. A through is a wire across the whole channel.
    """
    spans = {}
    for net, entry in channel.items():
        if set(entry) != {"top", "bottom", "free"}:
            raise ChannelError(f"net {net} has terminals of unknown kinds: {sorted(entry)}")
        points = entry["top"] | entry["bottom"] | entry["free"]
        if len(points) >= 2:
            spans[net] = (min(points), max(points), entry)
    for x, owner in throughs:
        if any(net != owner and low <= x <= high for net, (low, high, _) in spans.items()):
            return None

    below = {net: set() for net in spans}
    for upper, (_, _, entry) in spans.items():
        for other, (low, high, other_entry) in spans.items():
            if other == upper:
                continue
            for x in entry["top"]:
                if x in other_entry["top"]:
                    return None
                if low <= x <= high:
                    below[upper].add(other)
            for x in entry["bottom"]:
                if x in other_entry["bottom"]:
                    return None
                if low <= x <= high:
                    below[other].add(upper)

    level = {}
    visiting = set()

    def depth(net):
        if net in level:
            return level[net]
        if net in visiting:
            raise ChannelError("cycle")
        visiting.add(net)
        level[net] = max([depth(other) + 1 for other in below[net]] + [0])
        return level[net]

    try:
        for net in spans:
            depth(net)
    except ChannelError:
        return None

    track = {}
    for net in sorted(spans, key=lambda name: (level[name], spans[name][0], name)):
        low, high, _ = spans[net]
        number = max([track[other] + 1 for other in below[net]] + [0])
        while any(track[other] == number and not (spans[other][1] < low or high < spans[other][0])
                  for other in track):
            number += 1
        track[net] = number
    return max(track.values()) + 1 if track else 0


def mirrored(channel):
    return {f"p_{net}": terminals(entry["bottom"], entry["top"], entry["free"]) for net, entry in channel.items()}


def arrangements():
    seen = set()
    for first, second in partitions():
        first_trails, second_trails = trails(first), trails(second)
        for outer_set, inner_set in ((first_trails, second_trails), (second_trails, first_trails)):
            for outer, inner in itertools.product(outer_set, inner_set):
                outer_nodes, outer_gates = outer
                inner_nodes, inner_gates = inner
                for offset in range(-len(inner_nodes) + 2, len(outer_nodes) - 1):
                    shared = all(outer_gates[column - 1] == gate
                                 for column, gate in ((index + 1 + offset, gate) for index, gate in enumerate(inner_gates))
                                 if 1 <= column <= len(outer_gates))
                    key = (outer_nodes, outer_gates, inner_nodes, inner_gates, offset)
                    if shared and key not in seen:
                        seen.add(key)
                        yield key


def copy(channel):
    return {net: {kind: set(points) for kind, points in entry.items()} for net, entry in channel.items()}


def fewest(scored):
    """The arrangement with the lowest score; the first of equals."""
    best = None
    for score, item in scored:
        if best is None or score < best[0]:
            best = (score, item)
    return best


def analyse(outer_nodes, outer_gates, inner_nodes, inner_gates, offset):
    outer = dict(enumerate(outer_nodes))
    inner = {index + offset: node for index, node in enumerate(inner_nodes)}
    columns = {index + 1: gate for index, gate in enumerate(outer_gates)}
    columns.update({index + 1 + offset: gate for index, gate in enumerate(inner_gates)})
    places = {}
    for row, nodes in (("outer", outer), ("inner", inner)):
        for position, node in nodes.items():
            places.setdefault(node, []).append((row, position))
    if any(len(places.get(node, [])) > 1 for node in BARE):
        return None
    outer_span = (min(outer), max(outer))
    inner_span = (min(inner), max(inner))
    width = max(outer_span[1], inner_span[1]) - min(outer_span[0], inner_span[0])

    def outer_absent(x):
        return not outer_span[0] <= x <= outer_span[1]

    def inner_absent(x):
        return not inner_span[0] <= x <= inner_span[1]

    # adjacent columns of one gate are joined by poly
    groups = {}
    for column in sorted(columns):
        runs = groups.setdefault(columns[column], [])
        if runs and runs[-1][-1] == column - 1:
            runs[-1].append(column)
        else:
            runs.append([column])
    gate_points = {gate: [run[0] - 0.5 for run in runs] for gate, runs in groups.items()}

    gap_throughs, middle_throughs = [], []
    for output in ("CO", "S"):
        for row, position in places.get(output, []):
            if row == "inner":
                middle_throughs.append((position, output))
            elif inner_absent(position):
                gap_throughs.append((position, output))
                middle_throughs.append((position, output))
            else:
                return None

    inner_supply = [position for row, position in places[SUPPLY] if row == "inner"]
    outer_supply = [position for row, position in places[SUPPLY] if row == "outer"]
    supply_options = []
    for position in inner_supply:
        options = []
        if position in outer_supply or outer_absent(position):
            options.append(("down", position))
        left = [other for other in outer_supply if other < position]
        right = [other for other in outer_supply if other > position]
        if left:
            options.append(("gap", max(left)))
        if right:
            options.append(("gap", min(right)))
        options += [("middle", other) for other in inner_supply if other != position]
        supply_options.append(options)

    node_options = []
    for node in ("n1", "n3"):
        found = places.get(node, [])
        if len(found) >= 2:
            rows = {row for row, _ in found}
            node_options.append([(node, "gap"), (node, "middle")] if rows == {"inner"} else [(node, "gap")])
    attach_options = [[(gate, point) for point in gate_points[gate]] for gate in ("x", "y")]

    scored = []
    for supply in itertools.product(*supply_options):
        plan = dict(zip(inner_supply, supply))

        def grounded(position, trail=()):
            kind, other = plan[position]
            if kind != "middle":
                return True
            return other not in trail and grounded(other, trail + (position,))

        if not all(grounded(position) for position in inner_supply):
            continue
        for nodes, attach in itertools.product(itertools.product(*node_options), itertools.product(*attach_options)):
            gap, middle = {}, {}
            gap_through = list(gap_throughs)
            for position, (kind, other) in plan.items():
                if kind == "down":
                    gap_through.append((position, SUPPLY))
                elif kind == "gap":
                    join(gap, f"{SUPPLY}{position}", top=[position], bottom=[other])
                else:
                    join(middle, SUPPLY, bottom=[position, other])
            for node, channel in nodes:
                found = places[node]
                if channel == "gap":
                    join(gap, node, bottom=[p for row, p in found if row == "outer"],
                         top=[p for row, p in found if row == "inner"])
                else:
                    join(middle, node, bottom=[p for _, p in found])
            for gate, point in attach:
                found = places.get(gate, [])
                outer_points = [p for row, p in found if row == "outer"]
                inner_points = [p for row, p in found if row == "inner"]
                if outer_points:
                    join(gap, gate, bottom=outer_points, free=[point])
                if inner_points:
                    join(middle, gate, bottom=inner_points, top=inner_points, free=[point])

            # the pMOS side of every nMOS-only net of the middle comes from above
            both = {}
            for net, entry in middle.items():
                both[net] = entry
                if not entry["top"]:
                    both[f"p_{net}"] = terminals(top=entry["bottom"], free=entry["free"])
            if tracks(gap, gap_through) is None or tracks(both, middle_throughs) is None:
                continue

            links = [(gate, gate_points[gate]) for gate in ("A", "B", "CI", "x", "y") if len(gate_points[gate]) > 1]
            for channels in itertools.product(("gap", "middle", "pgap"), repeat=len(links)):
                trial = {"gap": copy(gap), "middle": copy(both), "pgap": mirrored(gap)}
                for (gate, points), channel in zip(links, channels):
                    # a link joins the wire that the same net already has in that channel
                    join(trial[channel], f"p_{gate}" if channel == "pgap" and gate in ("x", "y") else gate, free=points)
                counts = (tracks(trial["gap"], gap_through), tracks(trial["middle"], middle_throughs),
                          tracks(trial["pgap"], gap_through))
                if None in counts:
                    continue
                nmos, between, pmos = counts
                score = (max(nmos, pmos), between, nmos, pmos, width)
                scored.append((score, {"supply": plan, "nodes": nodes, "attach": attach,
                                       "links": dict(zip([gate for gate, _ in links], channels))}))
    return fewest(scored)


def main():
    count = 0
    results = []
    for key in arrangements():
        count += 1
        best = analyse(*key)
        if best:
            results.append((best[0], key, best[1]))
    print(f"arrangements with one gate per column: {count}")
    print(f"routable on one layer: {len(results)}")
    if not results:
        return 1
    score, key, plan = min(results, key=lambda item: item[0])
    print(f"fewest tracks in the busier row gap: {score[0]}")
    print(f"best: tracks nMOS gap {score[2]}, middle {score[1]}, pMOS gap {score[3]}, width {score[4]} columns")
    print(f"  outer {' '.join(key[0])} / gates {' '.join(key[1])}")
    print(f"  inner {' '.join(key[2])} / gates {' '.join(key[3])}, offset {key[4]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
