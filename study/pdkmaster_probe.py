import json
import os
import resource
import sys
import time
import traceback
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as kdb
from pdkmaster.technology import geometry as _geo
from pdkmaster.design import cell as _cell, library as _lbry
from pdkmaster.design.layout import MOSFETInstSpec
from pdkmaster.io.klayout import export2db, merge
from c4m.pdk.ihpsg13g2.pdkmaster import tech, cktfab, layoutfab, gds_layers, textgds_layers

from rdx12t import kitdrc
from rdx12t import template as tp

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "probe" / "pdkmaster"
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc"
DRC_OPTIONS = ["--no_density"]

WIDTH = 2 * tp.SITE_WIDTH
HEIGHT = tp.CELL_HEIGHT
RAIL = tp.RAIL_WIDTH
WELL_EDGE = tp.WELL_EDGE
NWELL_OVERHANG = tp.NWELL_OVERHANG
ACTIV_KEEPOUT = tp.ACTIV_KEEPOUT
GATE_X = 0.425
N_CHANNEL = (0.655, 1.395)
P_CHANNEL = (3.19, 4.31)

prims = tech.primitives
nmos, pmos = prims["sg13g2_lv_nmos"], prims["sg13g2_lv_pmos"]
activ, poly, cont = prims["Activ"], prims["GatPoly"], prims["Cont"]
metal1, nwell, psd = prims["Metal1"], prims["NWell"], prims["pSD"]

start_wall = time.time()
summary = []


def say(line=""):
    print(line, flush=True)
    summary.append(line)


def rect(left, bottom, right, top):
    return _geo.Rect(left=left, bottom=bottom, right=right, top=top)


class Log:
    def __init__(self, cell_name):
        self.cell_name = cell_name
        self.steps = []
        self.failed = False

    def step(self, part, how, action):
        try:
            result = action()
        except Exception as error:
            self.failed = True
            message = f"{type(error).__name__}: {error}"
            self.steps.append((part, how, f"FAILED: {message}"))
            (OUT / f"{self.cell_name}.{len(self.steps)}.traceback").write_text(traceback.format_exc())
            return None
        self.steps.append((part, how, "ok"))
        return result


def new_cell(lib, name):
    cell = _cell.Cell(name=name, tech=tech, cktfab=cktfab, layoutfab=layoutfab)
    lib.cells += cell
    circuit = cell.new_circuit()
    nets = {name: circuit.new_net(name=name, external=True) for name in ("A", "Y", "VDD", "VSS")}
    mn = circuit.instantiate(nmos, name="mn", w=0.74, l=0.13)
    mp = circuit.instantiate(pmos, name="mp", w=1.12, l=0.13)
    nets["VSS"].childports += (mn.ports["sourcedrain1"], mn.ports["bulk"])
    nets["VDD"].childports += (mp.ports["sourcedrain1"], mp.ports["bulk"])
    nets["Y"].childports += (mn.ports["sourcedrain2"], mp.ports["sourcedrain2"])
    nets["A"].childports += (mn.ports["gate"], mp.ports["gate"])
    layouter = cell.new_circuitlayouter(boundary=rect(0, 0, WIDTH, HEIGHT))
    return cell, layouter, nets, mn, mp


def frame(log, layouter, nets):
    half = RAIL / 2
    log.step("VSS rail + pin", "add_wire Metal1 rect", lambda: layouter.add_wire(
        net=nets["VSS"], wire=metal1, pin=metal1.pin, shape=rect(0, -half, WIDTH, half)))
    log.step("VDD rail + pin", "add_wire Metal1 rect", lambda: layouter.add_wire(
        net=nets["VDD"], wire=metal1, pin=metal1.pin, shape=rect(0, HEIGHT - half, WIDTH, HEIGHT + half)))
    log.step("template NWell", "add_wire NWell rect", lambda: layouter.add_wire(
        net=nets["VDD"], wire=nwell, shape=rect(0, WELL_EDGE, WIDTH, HEIGHT + NWELL_OVERHANG)))
    log.step("template pSD", "add_portless pSD rect", lambda: layouter.add_portless(
        prim=psd, shape=rect(0, WELL_EDGE, WIDTH, HEIGHT)))
    log.step("prBoundary", "add_portless prBoundary rect", lambda: layouter.add_portless(
        prim=prims["prBoundary"], shape=rect(0, 0, WIDTH, HEIGHT)))


def gate_and_input(log, layouter, nets, gate_x, gate_top, gate_bottom):
    log.step("poly between the gates", "add_wire GatPoly rect", lambda: layouter.add_wire(
        net=nets["A"], wire=poly, shape=rect(gate_x - 0.065, gate_top, gate_x + 0.065, gate_bottom)))
    log.step("gate contact + poly pad + M1", "add_wire Cont on GatPoly (layouter)", lambda: layouter.add_wire(
        net=nets["A"], wire=cont, bottom=poly, x=0.27, y=2.31))
    log.step("poly pad to gate", "add_wire GatPoly rect", lambda: layouter.add_wire(
        net=nets["A"], wire=poly, shape=rect(0.12, 2.16, gate_x + 0.065, 2.46)))
    log.step("pin A", "add_wire Metal1 rect + pin", lambda: layouter.add_wire(
        net=nets["A"], wire=metal1, pin=metal1.pin, shape=rect(0.09, 1.53, 0.385, 3.09)))


def draw_strap(lib):
    name = "rdx12t_inv_1"
    log = Log(name)
    cell, layouter, nets, mn, mp = new_cell(lib, name)
    frame(log, layouter, nets)

    # transistors
    n_y = sum(N_CHANNEL) / 2
    p_y = sum(P_CHANNEL) / 2
    placed_n = log.step("nMOS Activ+GatPoly", "place(mn)", lambda: layouter.place(mn, x=GATE_X, y=n_y))
    placed_p = log.step("pMOS Activ+GatPoly+pSD+NWell", "place(mp)", lambda: layouter.place(mp, x=GATE_X, y=p_y))

    # drain contact columns
    drain_left = GATE_X + 0.065 + 0.11 - 0.07
    log.step("nMOS drain contacts", "add_wire Cont on Activ, edges given (layouter)", lambda: layouter.add_wire(
        net=nets["Y"], wire=cont, bottom=activ,
        bottom_left=drain_left, bottom_right=0.83, bottom_bottom=N_CHANNEL[0], bottom_top=N_CHANNEL[1]))
    log.step("pMOS drain contacts", "add_wire Cont on Activ+pSD+NWell, edges given (layouter)", lambda: layouter.add_wire(
        net=nets["Y"], wire=cont, bottom=activ, bottom_implant=psd, bottom_well=nwell, well_net=nets["VDD"],
        bottom_left=drain_left, bottom_right=0.83, bottom_bottom=P_CHANNEL[0], bottom_top=P_CHANNEL[1]))
    log.step("pin Y", "add_wire Metal1 rect + pin", lambda: layouter.add_wire(
        net=nets["Y"], wire=metal1, pin=metal1.pin, shape=rect(0.60, 0.69, 0.825, 4.35)))

    # L-shaped sources: contact row beside the rail, neck up the left side
    log.step("nMOS source contact row", "add_wire Cont on Activ, edges given (layouter)", lambda: layouter.add_wire(
        net=nets["VSS"], wire=cont, bottom=activ,
        bottom_left=0.13, bottom_right=0.83, bottom_bottom=ACTIV_KEEPOUT, bottom_top=0.405))
    log.step("nMOS source neck", "add_wire Activ rect", lambda: layouter.add_wire(
        net=nets["VSS"], wire=activ, shape=rect(0.13, 0.405, 0.29, N_CHANNEL[1])))
    log.step("pMOS source contact row", "add_wire Cont on Activ+pSD+NWell, edges given (layouter)", lambda: layouter.add_wire(
        net=nets["VDD"], wire=cont, bottom=activ, bottom_implant=psd, bottom_well=nwell, well_net=nets["VDD"],
        bottom_left=0.13, bottom_right=0.83, bottom_bottom=4.56, bottom_top=4.86))
    log.step("pMOS source neck", "add_wire Activ+pSD+NWell rect", lambda: layouter.add_wire(
        net=nets["VDD"], wire=activ, implant=psd, well=nwell, well_net=nets["VDD"],
        shape=rect(0.13, P_CHANNEL[0], 0.29, 4.56)))
    log.step("source M1 to the rails", "add_wire Metal1 rect", lambda: (
        layouter.add_wire(net=nets["VSS"], wire=metal1, shape=rect(0.2, 0, 0.7, 0.385)),
        layouter.add_wire(net=nets["VDD"], wire=metal1, shape=rect(0.2, 4.58, 0.7, HEIGHT))))

    gate_top = placed_n.bounds(mask=poly.mask).top if placed_n else N_CHANNEL[1] + 0.18
    gate_bottom = placed_p.bounds(mask=poly.mask).bottom if placed_p else P_CHANNEL[0] - 0.18
    gate_and_input(log, layouter, nets, GATE_X, gate_top, gate_bottom)

    # the inverter needs no Via1; build one unplaced to see what the layouter gives
    via = log.step("Via1 on Y, not placed", "wire_layout Via1 (layouter)", lambda: layouter.wire_layout(
        net=nets["Y"], wire=prims["Via1"]))
    if via:
        boxes = {name: via.bounds(mask=prims[name].mask) for name in ("Via1", "Metal1", "Metal2")}
        log.steps.append(("Via1 shapes", "bounds", ", ".join(f"{k} {v}" for k, v in boxes.items())))
    return cell, log


def draw_string(lib):
    # the layouter's own transistor string, one contact column each side of the gate
    name = "rdx12t_inv_1_string"
    log = Log(name)
    cell, layouter, nets, mn, mp = new_cell(lib, name)
    frame(log, layouter, nets)

    strings = {}
    for label, inst in (("nMOS", mn), ("pMOS", mp)):
        strings[label] = log.step(
            f"{label} string: Activ+GatPoly+2 contact columns", "transistors_layout (layouter)",
            lambda inst=inst: layouter.transistors_layout(trans_specs=[
                MOSFETInstSpec(inst=inst, contact_left=cont, contact_right=cont)]))
    if not all(strings.values()):
        return cell, log, None

    span = strings["nMOS"].bounds(mask=activ.mask)
    shift = round(WIDTH / 2 - (span.left + span.right) / 2, 3)
    n_y = sum(N_CHANNEL) / 2
    p_y = sum(P_CHANNEL) / 2
    placed = {
        "nMOS": log.step("nMOS string", "place(layout)", lambda: layouter.place(strings["nMOS"], x=shift, y=n_y)),
        "pMOS": log.step("pMOS string", "place(layout)", lambda: layouter.place(strings["pMOS"], x=shift, y=p_y)),
    }
    active = placed["nMOS"].bounds(mask=activ.mask)
    fit = (round(active.left, 3), round(active.right, 3), round(active.right - active.left, 3))

    gate = placed["nMOS"].bounds(mask=poly.mask)
    contacts = placed["nMOS"].bounds(mask=cont.mask)
    gate_x = round((gate.left + gate.right) / 2, 3)
    source_x = round(contacts.left + cont.width / 2, 3)
    drain_x = round(contacts.right - cont.width / 2, 3)
    n_m1 = placed["nMOS"].bounds(mask=metal1.mask)
    p_m1 = placed["pMOS"].bounds(mask=metal1.mask)
    log.step("source M1 to the rails", "add_wire Metal1 rect", lambda: (
        layouter.add_wire(net=nets["VSS"], wire=metal1, shape=rect(source_x - 0.08, 0, source_x + 0.08, n_m1.top)),
        layouter.add_wire(net=nets["VDD"], wire=metal1, shape=rect(source_x - 0.08, p_m1.bottom, source_x + 0.08, HEIGHT))))
    log.step("pin Y", "add_wire Metal1 rect + pin", lambda: layouter.add_wire(
        net=nets["Y"], wire=metal1, pin=metal1.pin, shape=rect(drain_x - 0.08, n_m1.bottom, drain_x + 0.08, p_m1.top)))

    gate_top = placed["nMOS"].bounds(mask=poly.mask).top
    gate_bottom = placed["pMOS"].bounds(mask=poly.mask).bottom
    gate_and_input(log, layouter, nets, gate_x, gate_top, gate_bottom)
    return cell, log, fit


def region(layout, cell, name):
    index = layout.find_layer(*gds_layers[name])
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def write_pair(layout, name):
    # a second copy abutted on the right exposes rules the single cell cannot see
    pair = layout.create_cell(f"{name}_pair")
    single = layout.cell(name)
    for x in (0, round(WIDTH / layout.dbu)):
        pair.insert(kdb.CellInstArray(single.cell_index(), kdb.Trans(x, 0)))
    return pair


def run_drc(gds, top):
    run_dir = OUT / "drc" / (top if gds.parent == OUT else f"reference_{top}")
    try:
        return kitdrc.run(gds, top, run_dir, DRC_OPTIONS), None
    except kitdrc.DrcError as error:
        return None, str(error)


def well_rules():
    activ_rules = {
        "min_well_enclosure": activ.min_well_enclosure,
        "min_well_enclosure_same_type": activ.min_well_enclosure_same_type,
        "min_substrate_enclosure_same_type": activ.min_substrate_enclosure_same_type,
    }
    kit = json.loads((KIT / "rule_decks" / "sg13g2_tech_default.json").read_text())["drc_rules"]
    say("NWell enclosure of Activ, PDKMaster technology vs kit deck")
    for key, value in activ_rules.items():
        say(f"  Activ.{key} = {', '.join(str(e) for e in value) if isinstance(value, tuple) else value}")
    say(f"  pmos computed.min_active_well_enclosure = {pmos.computed.min_active_well_enclosure}")
    for rule in ("NW_c", "NW_d", "NW_e", "NW_f"):
        say(f"  kit {rule.replace('_', '.')} = {kit[rule]}")
    say()


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    for stale in OUT.glob("*.traceback"):
        stale.unlink()
    well_rules()

    lib = _lbry.Library(name="pdkprobe", tech=tech)
    strap_cell, strap_log = draw_strap(lib)
    string_cell, string_log, fit = draw_string(lib)
    logs = [strap_log, string_log]

    merged = Log("merge")
    merged.step("merge(lib)", "pdkmaster.io.klayout.merge", lambda: merge(lib))
    layout = export2db(
        lib, gds_layers=gds_layers, textgds_layers=textgds_layers,
        merge=False, add_pin_label=True,
    )

    jobs = []
    for cell in (strap_cell, string_cell):
        gds = OUT / f"{cell.name}.gds"
        layout.cell(cell.name).write(str(gds))
        jobs.append((gds, cell.name))
        pair = write_pair(layout, cell.name)
        pair_gds = OUT / f"{pair.name}.gds"
        pair.write(str(pair_gds))
        jobs.append((pair_gds, pair.name))
    # the project's rdx12t_inv_1 through the same deck, to tell template effects from layouter ones
    reference = ROOT / "build" / "gds" / "rdx12t_inv_1.gds"
    if reference.exists():
        jobs.append((reference, "rdx12t_inv_1"))
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        results = list(pool.map(lambda job: run_drc(*job), jobs))

    for log in logs + [merged]:
        say(f"{log.cell_name}: build steps")
        for part, how, outcome in log.steps:
            say(f"  {part} [{how}]: {outcome}")
        say()

    if fit:
        room = WIDTH - 2 * ACTIV_KEEPOUT
        say(f"string Activ x {fit[0]}..{fit[1]}, {fit[2]} um wide; {room:.2f} um inside the "
            f"{ACTIV_KEEPOUT} um keep-out, edge margin {fit[0]} um")
        say()

    say("geometry of the exported cells, um")
    for cell in (strap_cell, string_cell):
        kcell = layout.cell(cell.name)
        say(f"  {cell.name}")
        for name in ("Activ", "NWell", "pSD", "prBoundary"):
            shapes = region(layout, kcell, name)
            say(f"    {name}: {shapes.count()} polygons, bbox {shapes.bbox().to_dtype(layout.dbu)}")
        labels = [s.text.string for s in kcell.shapes(layout.layer(*textgds_layers["Metal1.pin"])).each() if s.is_text()]
        say(f"    Metal1.pin labels: {sorted(labels)}")
    say()

    failed = any(log.failed for log in logs + [merged])
    say(f"drc: run_drc.py {' '.join(DRC_OPTIONS)}")
    for (gds, top), (counts, error) in zip(jobs, results):
        if gds.parent != OUT:
            top = f"{top} ({gds.relative_to(ROOT)}, reference)"
        failed = failed or bool(error)
        say(f"  {top}: DRC FAILED: {error}" if error else f"  {top}: {kitdrc.describe(counts)}")
    say()

    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    cpu = sum(u.ru_utime + u.ru_stime for u in usage)
    say(f"wall {time.time() - start_wall:.1f} s after imports, cpu {cpu:.1f} s incl. drc children")

    (OUT / "summary.txt").write_text("\n".join(summary) + "\n")
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
