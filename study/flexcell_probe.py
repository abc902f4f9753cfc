import os
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as kdb
from pdkmaster.design import library as _lbry
from pdkmaster.io.klayout import export2db, merge
from c4m.flexcell import factory as _fab
from c4m.pdk.ihpsg13g2.pdkmaster import tech, cktfab, layoutfab, gds_layers, textgds_layers

from rdx12t import kitdrc
from rdx12t import template as tp

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "probe" / "flexcell"
DRC_DIR = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc"
DRC_OPTIONS = ["--no_density"]

HEIGHT = tp.CELL_HEIGHT
VARIANTS = {"rail1p12": 1.12, "rail0p44": 0.44}

start_wall = time.time()
summary = []


def say(line=""):
    print(line, flush=True)
    summary.append(line)


def check_layer_numbers():
    kit = {}
    for name, layer, datatype in re.findall(
        r"^(\w+)_drw = get_polygons\((\d+), (\d+)\)",
        (DRC_DIR / "rule_decks" / "layers_def.drc").read_text(), re.M,
    ):
        kit[name] = (int(layer), int(datatype))
    for name in ("Activ", "GatPoly", "Cont", "Metal1", "NWell", "pSD"):
        if gds_layers[name] != kit[name.lower()]:
            sys.exit(f"layer {name}: export {gds_layers[name]}, kit {kit[name.lower()]}")


def sites(cell):
    count = cell.width/tp.SITE_WIDTH
    return round(count) if abs(count - round(count)) < 1e-6 else f"{count:.3f}"


def build(variant, rail):
    prims = tech.primitives
    canvas = _fab.StdCellCanvas(
        tech=tech,
        nmos=prims["sg13g2_lv_nmos"], nmos_min_w=0.78,
        pmos=prims["sg13g2_lv_pmos"], pmos_min_w=0.78,
        cell_height=HEIGHT, cell_horplacement_grid=tp.SITE_WIDTH,
        m1_vssrail_width=rail, m1_vddrail_width=rail,
        well_edge_height=tp.WELL_EDGE,
    )
    lib = _lbry.RoutingGaugeLibrary(
        name=f"flexprobe_{variant}", tech=tech, routinggauge=canvas.routinggauge,
    )
    fab = _fab.StdCellFactory(lib=lib, cktfab=cktfab, layoutfab=layoutfab, canvas=canvas)

    cells = [fab.fill(), fab.fill(well_tie=True)]
    # a one-pitch tie_diff does not fit; fall back to two pitches like add_fillers() does
    try:
        cells.append(fab.fill(well_tie=True, max_diff=True))
    except _fab.NotEnoughRoom:
        cells.append(fab.fill(well_tie=True, max_diff=True, width=2))
    cells.append(fab.fill(well_tie=True, max_poly=True))
    cells.append(fab.inv(drive=1))
    cells.append(fab.one())
    cells.append(fab.zero())

    # with 1.12 um rails and the edge at 2.22 um the xor's layouter gives up
    unbuilt = {}
    try:
        cells.append(fab.xor())
    except ValueError as error:
        unbuilt["xor2_x0"] = str(error)
    for cell in cells:
        cell.layout
    merge(lib)

    layout = export2db(
        lib, gds_layers=gds_layers, textgds_layers=textgds_layers,
        merge=False, add_pin_label=True,
    )
    gds_dir = OUT / variant
    gds_dir.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        layout.cell(cell.name).write(str(gds_dir / f"{cell.name}.gds"))
    return cells, layout, unbuilt


def run_drc(variant, cell_name):
    gds = OUT / variant / f"{cell_name}.gds"
    try:
        return kitdrc.run(gds, cell_name, OUT / variant / "drc" / cell_name, DRC_OPTIONS), None
    except kitdrc.DrcError as error:
        return None, str(error)


def inverter_findings(layout, cell):
    def region(name):
        layer, datatype = gds_layers[name]
        index = layout.find_layer(layer, datatype)
        if index is None:
            return kdb.Region()
        return kdb.Region(layout.cell(cell.name).begin_shapes_rec(index))

    dbu = layout.dbu
    top = round(HEIGHT/dbu)
    active, psd, nwell = region("Activ"), region("pSD"), region("NWell")
    pins = list(region("Metal1.pin").each())
    vss_rail = kdb.Region([p for p in pins if p.bbox().bottom <= 0])
    vdd_rail = kdb.Region([p for p in pins if p.bbox().top >= top])

    ptap = (active & vss_rail & psd) - nwell
    ntap = (active & vdd_rail & nwell) - psd
    pdiff_under_vdd = active & vdd_rail & psd
    say(f"  NWell drawn: {'yes' if not nwell.is_empty() else 'no'}"
        f" (bbox {nwell.bbox().to_dtype(dbu)})")
    say(f"  substrate tie (Activ+pSD under vss rail): {'yes' if not ptap.is_empty() else 'no'}")
    say(f"  nwell tie (Activ in NWell without pSD under vdd rail): "
        f"{'yes' if not ntap.is_empty() else 'no'}")
    if not pdiff_under_vdd.is_empty():
        say(f"  Activ under vdd rail covered by pSD: {pdiff_under_vdd.area()*dbu*dbu:.4f} um2")
    say(f"  cell width: {cell.width:.2f} um ({sites(cell)} sites)")
    touching = [p for p in pins if p.bbox().bottom <= 0 or p.bbox().top >= top]
    say(f"  Metal1 pins touching y=0 or y={HEIGHT}: {len(touching)}")
    for p in touching:
        say(f"    {p.bbox().to_dtype(dbu)}")


def main():
    check_layer_numbers()

    built = {}
    for variant, rail in VARIANTS.items():
        built[variant] = build(variant, rail)

    jobs = [(v, c.name) for v, (cells, _, _) in built.items() for c in cells]
    with ThreadPoolExecutor(max_workers=os.cpu_count()) as pool:
        results = dict(zip(jobs, pool.map(lambda job: run_drc(*job), jobs)))

    failed = False
    say(f"drc: run_drc.py {' '.join(DRC_OPTIONS)} (deep mode, main deck + sg13g2_maximal)")
    for variant, (cells, _, unbuilt) in built.items():
        say(f"{variant} (Metal1 rails {VARIANTS[variant]} um)")
        for cell in cells:
            counts, error = results[(variant, cell.name)]
            label = f"  {cell.name} ({sites(cell)} sites)"
            failed = failed or bool(error)
            say(f"{label}: DRC FAILED: {error}" if error else f"{label}: {kitdrc.describe(counts)}")
        for name, error in unbuilt.items():
            say(f"  {name}: not built: {error}")
    say()

    cells, layout, _ = built["rail0p44"]
    inverter = next(c for c in cells if c.name.startswith("inv"))
    say(f"rail0p44 {inverter.name}")
    inverter_findings(layout, inverter)
    say()

    xor = next((c for c in cells if c.name.startswith("xor")), None)
    if xor is not None:
        devices = [i for i in xor.circuit.instances if i.prim.name.endswith(("nmos", "pmos"))]
        widths = sorted({(i.prim.name, i.params["w"]) for i in devices})
        say(f"rail0p44 {xor.name}: {sites(xor)} sites, {len(devices)} transistors, widths {widths}")
        say()

    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    cpu = sum(u.ru_utime + u.ru_stime for u in usage)
    say(f"wall {time.time() - start_wall:.1f} s after imports, cpu {cpu:.1f} s incl. drc children")

    (OUT / "summary.txt").write_text("\n".join(summary) + "\n")
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
