import argparse
import json
import re
import sys
from pathlib import Path

from . import defread
from .rules import kit_root
from .stream import TECH_LEF

SPACER = "CORE SPACER"
WELLTAP = "CORE WELLTAP"


class ReportError(Exception):
    pass


def size_of(path, kind, name, body):
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body, re.M)
    if not size:
        raise ReportError(f"{path}: {kind} {name} has no SIZE")
    try:
        return float(size.group(1)), float(size.group(2))
    except ValueError:
        raise ReportError(f"{path}: {kind} {name} has a SIZE that is not a number: {size.group(0).strip()}") \
            from None


def blocks(path, text):
    """MACRO and SITE blocks of a LEF as (kind, name, body); a block must end with its own name."""
    found = []
    current = None
    for line in text.splitlines():
        words = line.split()
        if words[:1] in (["MACRO"], ["SITE"]) and len(words) == 2:
            if current:
                raise ReportError(f"{path}: {current[0].lower()} {current[1]} has no END before {line.strip()}")
            current = (words[0], words[1], [])
        elif current and words[:1] == ["END"] and len(words) == 2:
            if words[1] == current[1]:
                found.append((current[0], current[1], "\n".join(current[2])))
                current = None
            elif words[1] in ("MACRO", "SITE") or not current[2] or current[0] == "SITE":
                raise ReportError(f"{path}: {current[0].lower()} {current[1]} ends as {words[1]}")
            else:
                current[2].append(line)
        elif current:
            current[2].append(line)
    if current:
        raise ReportError(f"{path}: {current[0].lower()} {current[1]} has no END")
    return found


def read_lefs(lef_paths):
    """Size in um and LEF class of each macro, and size of each site."""
    found = {}
    sites = {}
    for path in lef_paths:
        try:
            text = Path(path).read_text()
        except FileNotFoundError:
            raise ReportError(f"{path} is missing") from None
        for kind, name, body in blocks(path, text):
            if kind == "SITE":
                sites[name] = size_of(path, "site", name, body)
                continue
            kind_match = re.search(r"^\s*CLASS\s+([^;]+?)\s*;", body, re.M)
            if not kind_match or not re.search(r"^\s*SIZE\b", body, re.M):
                raise ReportError(f"{path}: macro {name} has no SIZE or CLASS")
            found[name] = size_of(path, "macro", name, body) + (kind_match.group(1),)
    if not found:
        raise ReportError(f"no macro in {', '.join(map(str, lef_paths))}")
    return found, sites


def violations(report, log):
    """Violations left by the detailed router, from its report, checked against its log."""
    try:
        lines = Path(report).read_text().splitlines()
    except FileNotFoundError:
        raise ReportError(f"{report} is missing") from None
    count = 0
    for line in lines:
        stripped = line.strip()
        if stripped.startswith("violation type:"):
            count += 1
        elif not (stripped.startswith(("srcs:", "bbox =", "comment:")) or not stripped):
            raise ReportError(f"{report}: line not understood: {line}")
    try:
        logged = re.findall(r"Number of violations = (\d+)\.", Path(log).read_text())
    except FileNotFoundError:
        raise ReportError(f"{log} is missing") from None
    if not logged:
        raise ReportError(f"{log}: no count of violations from the detailed router")
    if int(logged[-1]) != count:
        raise ReportError(f"{report} lists {count} violations and {log} ends with {logged[-1]}")
    return count


def figures(design, cells, sites):
    um = design.um
    if not design.rows:
        raise ReportError("the DEF has no row")
    names = {row.site for row in design.rows}
    if len(names) != 1 or not names <= set(sites):
        raise ReportError(f"rows must share one site of the LEF, found {sorted(names)}")
    site_width, row_height = sites[names.pop()]
    left = min(row.x for row in design.rows)
    bottom = min(row.y for row in design.rows)
    right = max(row.x + row.count * row.step for row in design.rows)
    top = max(row.y for row in design.rows) + round(row_height * design.units)
    core_area = um(right - left) * um(top - bottom)

    counts = {}
    area = {"logic": 0.0, "tap": 0.0, "fill": 0.0}
    for component in design.components.values():
        if component.master not in cells:
            raise ReportError(f"instance {component.name}: cell {component.master} is not in the LEF")
        width, height, kind = cells[component.master]
        group = {SPACER: "fill", WELLTAP: "tap"}.get(kind, "logic")
        area[group] += width * height
        counts[component.master] = counts.get(component.master, 0) + 1

    length, vias = design.totals()

    return {
        "design": design.name,
        "die_um": [um(design.die[2] - design.die[0]), um(design.die[3] - design.die[1])],
        "core_um": [um(right - left), um(top - bottom)],
        "core_origin_sites": (left - design.die[0]) / (site_width * design.units),
        "core_origin_rows": (bottom - design.die[1]) / (row_height * design.units),
        "rows": len(design.rows),
        "sites_per_row": sorted({row.count for row in design.rows}),
        "instances": dict(sorted(counts.items())),
        "logic_area_um2": round(area["logic"], 4),
        "tap_area_um2": round(area["tap"], 4),
        "core_area_um2": round(core_area, 4),
        "utilisation": round((area["logic"] + area["tap"]) / core_area, 4),
        "wire_length_um": {layer: um(value) for layer, value in sorted(length.items())},
        "wire_length_total_um": um(sum(length.values())),
        "vias": dict(sorted(vias.items())),
        "vias_total": sum(vias.values()),
        "signal_nets": len(design.nets),
        "pins": design.pins,
    }


def report(def_path, lefs, drc, log):
    cells, sites = read_lefs(lefs)
    try:
        via_layers = defread.tech_vias(Path(lefs[0]).read_text())
        design = defread.read(def_path, via_layers)
    except defread.DefError as error:
        raise ReportError(str(error)) from None
    result = figures(design, cells, sites)
    result["router_violations"] = violations(drc, log)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the routed block")
    parser.add_argument("--def", dest="def_path", default="build/block/4_final.def")
    parser.add_argument("--lef", action="append", default=None, help="site and cell LEF, after the kit's")
    parser.add_argument("--drc", default="build/block/route_drc.rpt")
    parser.add_argument("--log", default="build/block/logs/route.log")
    parser.add_argument("--out", default="build/block/report.json")
    args = parser.parse_args(argv)
    lefs = [str(kit_root() / TECH_LEF)] + (args.lef or ["lef/rdx12t_site.lef", "lef/rdx12t.lef"])
    try:
        result = report(args.def_path, lefs, args.drc, args.log)
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(json.dumps(result, indent=1) + "\n")
    print(json.dumps(result, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
