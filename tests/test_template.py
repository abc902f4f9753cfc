import re
from pathlib import Path

import klayout.db as kdb
import pytest

from rdx12t import cells, layers
from rdx12t import template as tp
from rdx12t.lef import read_cell
from rdx12t.rules import rule

ROOT = Path(__file__).resolve().parent.parent
ROW_CELLS = list(cells.CELLS)


def region(gds_folder, name, spec):
    layout = kdb.Layout()
    layout.read(str(gds_folder / f"{name}.gds"))
    index = layout.find_layer(*spec)
    if index is None:
        return kdb.Region(), layout
    return kdb.Region(layout.cell(name).begin_shapes_rec(index)).merged(), layout


def dbu(value):
    return tp.to_dbu(value)


def test_rows_and_tracks():
    assert tp.CELL_HEIGHT == pytest.approx(tp.TRACKS * tp.TRACK_PITCH)
    assert tp.PIN_TRACKS[0] == pytest.approx(0.84)
    assert tp.PIN_TRACKS[-1] == pytest.approx(4.20)
    assert len(tp.PIN_TRACKS) == 9
    assert tp.m2_tracks(0.96) == (0.24, 0.72)


def test_width_must_be_whole_sites():
    assert tp.sites(1.44) == 3
    with pytest.raises(ValueError):
        tp.sites(1.445)


def test_tap_pitch_meets_latchup_reach():
    assert tp.LATCHUP_REACH == rule("LU.a") == rule("LU.b")
    assert tp.sites(tp.TAP_PITCH) == 75
    assert tp.tap_reach() == pytest.approx(17.68)
    assert tp.tap_reach() <= tp.LATCHUP_REACH


def test_tap_pitch_one_site_past_the_reach_fails(monkeypatch):
    limit = 2 * (tp.LATCHUP_REACH + tp.TAP_TIE_WIDTH / 2)
    monkeypatch.setattr(tp, "TAP_PITCH", limit + tp.SITE_WIDTH)
    assert tp.tap_reach() > tp.LATCHUP_REACH


def parse_lef(path):
    text = path.read_text()
    macros = {}
    for match in re.finditer(r"^MACRO (\S+)\n(.*?)^END \1$", text, re.S | re.M):
        body = match.group(2)
        size = re.search(r"SIZE (\S+) BY (\S+) ;", body)
        site = re.search(r"SITE (\S+) ;", body)
        pins = {}
        for pin in re.finditer(r"^  PIN (\S+)\n(.*?)^  END \1$", body, re.S | re.M):
            pins[pin.group(1)] = [tuple(map(float, rect.groups()))
                                  for rect in re.finditer(r"RECT (\S+) (\S+) (\S+) (\S+) ;", pin.group(2))]
        macros[match.group(1)] = {"size": tuple(map(float, size.groups())), "site": site.group(1), "pins": pins}
    return macros


def test_site_lef():
    text = (ROOT / "lef" / "rdx12t_site.lef").read_text()
    assert f"SITE {tp.SITE_NAME}" in text
    assert "SIZE 0.48 BY 5.04 ;" in text
    assert "SYMMETRY Y ;" in text
    assert "CLASS CORE ;" in text


@pytest.mark.parametrize("name", ROW_CELLS)
def test_lef_macro_follows_template(name):
    macro = parse_lef(ROOT / "lef" / "rdx12t.lef")[name]
    width, height = macro["size"]
    assert height == pytest.approx(tp.CELL_HEIGHT)
    tp.sites(width)
    assert macro["site"] == tp.SITE_NAME
    half = tp.RAIL_WIDTH / 2
    assert (0, -half, width, half) in [tuple(round(v, 3) for v in rect) for rect in macro["pins"]["VSS"]]
    top = (0, round(tp.CELL_HEIGHT - half, 3), width, round(tp.CELL_HEIGHT + half, 3))
    assert top in [tuple(round(v, 3) for v in rect) for rect in macro["pins"]["VDD"]]
    for pin, rects in macro["pins"].items():
        if pin in ("VDD", "VSS"):
            continue
        for rect in rects:
            assert 0 < rect[1] and rect[3] < tp.CELL_HEIGHT, f"{name} pin {pin} reaches an edge"


@pytest.mark.parametrize("name", ROW_CELLS)
def test_gds_boundary_rails_and_wells(gds_folder, name):
    boundary, _ = region(gds_folder, name, layers.BOUNDARY)
    width = boundary.bbox().width()
    tp.sites(width * tp.DBU)
    assert boundary.bbox() == kdb.Box(0, 0, width, dbu(tp.CELL_HEIGHT))

    metal, _ = region(gds_folder, name, layers.METAL1)
    half = dbu(tp.RAIL_WIDTH / 2)
    for y in (0, dbu(tp.CELL_HEIGHT)):
        rail = kdb.Region(kdb.Box(0, y - half, width, y + half))
        assert (rail - metal).is_empty()
    assert metal.bbox().bottom == -half and metal.bbox().top == dbu(tp.CELL_HEIGHT) + half

    nwell, _ = region(gds_folder, name, layers.NWELL)
    assert nwell.bbox() == kdb.Box(0, dbu(tp.WELL_EDGE), width, dbu(tp.CELL_HEIGHT + tp.NWELL_OVERHANG))
    assert nwell.count() == 1 and nwell.area() == nwell.bbox().area()

    psd, _ = region(gds_folder, name, layers.PSD)
    upper = psd & kdb.Region(kdb.Box(0, dbu(tp.WELL_EDGE) - 1, width, dbu(tp.CELL_HEIGHT)))
    assert upper.bbox().bottom == dbu(tp.WELL_EDGE)
    assert upper.bbox().top == dbu(tp.CELL_HEIGHT)
    if name != tp.TAP_CELL:
        assert psd.bbox().bottom == dbu(tp.WELL_EDGE)


@pytest.mark.parametrize("name", ROW_CELLS)
def test_no_pin_or_wire_reaches_top_or_bottom(gds_folder, name):
    view = read_cell(name, gds_folder / f"{name}.gds")
    height = dbu(tp.CELL_HEIGHT)
    for pin, shapes in view["pins"].items():
        if pin.use != "SIGNAL":
            continue
        for layer, shape in shapes.items():
            box = shape.bbox()
            assert box.bottom > 0 and box.top < height, f"{name} pin {pin.name} reaches an edge"
    for layer, shape in view["obs"].items():
        if not shape.is_empty():
            assert shape.bbox().bottom > 0 and shape.bbox().top < height


@pytest.mark.parametrize("name", ROW_CELLS)
def test_diffusion_and_metal_keep_off_the_edges(gds_folder, name):
    boundary, _ = region(gds_folder, name, layers.BOUNDARY)
    width = boundary.bbox().width()
    activ, _ = region(gds_folder, name, layers.ACTIV)
    keep = dbu(tp.ACTIV_KEEPOUT)
    inside = kdb.Region(kdb.Box(keep, keep, width - keep, dbu(tp.CELL_HEIGHT) - keep))
    assert (activ - inside).is_empty()

    # pMOS diffusion keeps pSD.c below the top edge, for a top row with no pSD above
    psd, _ = region(gds_folder, name, layers.PSD)
    pdiff = activ & psd
    if not pdiff.is_empty():
        assert pdiff.bbox().top <= dbu(tp.CELL_HEIGHT - rule("pSD.c"))

    side = dbu(tp.M1_SIDE_KEEPOUT)
    for shape in signal_metal(gds_folder, name):
        box = shape.bbox()
        assert box.left >= side and box.right <= width - side, f"{name}: {box}"


def signal_metal(gds_folder, name):
    """Metal1 of every net but the supplies, pins and inner wires alike."""
    view = read_cell(name, gds_folder / f"{name}.gds")
    metal = view["obs"][layers.METAL1].dup()
    for pin, shapes in view["pins"].items():
        if pin.use == "SIGNAL":
            metal += shapes[layers.METAL1]
    return list(metal.merged().each())


def is_wide(shape):
    """Whether a part of the shape is wide in the sense of M1.e, as the kit's deck opens it."""
    half = dbu(rule("M1.e_w")) // 2
    return not kdb.Region(shape).sized(-half).sized(half).is_empty()


@pytest.mark.parametrize("name", ROW_CELLS)
def test_signal_metal_is_never_wide(gds_folder, name):
    for shape in signal_metal(gds_folder, name):
        assert not is_wide(shape), f"{name}: wide metal at {shape.bbox()}"


def test_wide_metal_just_past_the_limit_is_found():
    assert not is_wide(kdb.Box(0, 0, dbu(0.30), dbu(2.0)))
    assert is_wide(kdb.Box(0, 0, dbu(0.305), dbu(2.0)))


def via_landings(metal, width):
    """Site-centre tracks on which a Via1 at a pin track meets V1.c and V1.c1."""
    size = dbu(0.19)
    side, endcap = dbu(rule("V1.c")), dbu(rule("V1.c1"))
    tracks = set()
    for x in tp.m2_tracks(width * tp.DBU):
        for y in tp.PIN_TRACKS:
            cx, cy = dbu(x), dbu(y)
            for ex, ey in ((endcap, side), (side, endcap)):
                need = kdb.Region(kdb.Box(cx - size // 2 - ex, cy - size // 2 - ey,
                                          cx + size // 2 + ex, cy + size // 2 + ey))
                if (need - metal).is_empty():
                    tracks.add(x)
    return tracks


# rdx12t_detff6_1 routes its band on nine tracks of its own at a 0.37 um pitch, and its CLK and D bars
# lie at y = 2.02 and 2.76 um, between the template's pin tracks
OFF_GRID_PINS = pytest.mark.xfail(strict=True, reason="listed miss: rdx12t_detff6_1's CLK and D pin bars lie "
                                  "off the template's pin tracks (pending row plan:template:rdx12t_detff6_1_pins)")


@pytest.mark.parametrize("name", [pytest.param(name, marks=OFF_GRID_PINS) if name == "rdx12t_detff6_1" else name
                                  for name in ROW_CELLS])
def test_every_pin_has_metal2_access(gds_folder, name):
    view = read_cell(name, gds_folder / f"{name}.gds")
    signals = [pin for pin in view["pins"] if pin.use == "SIGNAL"]
    for pin in signals:
        tracks = via_landings(view["pins"][pin][layers.METAL1], view["width"])
        wanted = 2 if tp.sites(view["width"] * tp.DBU) >= 2 * len(signals) else 1
        assert len(tracks) >= wanted, f"{name} pin {pin.name} lands on {sorted(tracks)}"


def test_via_landing_just_short_of_the_endcap_fails():
    width = dbu(0.96)
    x, y = dbu(0.24), dbu(2.52)
    half = dbu(0.19) // 2
    endcap, side = dbu(0.05), dbu(0.01)
    good = kdb.Region(kdb.Box(x - half - endcap, y - half - side, x + half + endcap, y + half + side))
    assert via_landings(good, width) == {0.24}
    short = kdb.Region(kdb.Box(x - half - endcap + 1, y - half - side, x + half + endcap, y + half + side))
    assert via_landings(short, width) == set()


@pytest.mark.parametrize("name", ROW_CELLS)
def test_row_cells_leave_metal2_and_above_free(gds_folder, name):
    allowed = {layers.ACTIV, layers.GATPOLY, layers.CONT, layers.PSD, layers.NWELL,
               layers.METAL1, layers.METAL1_PIN, layers.BOUNDARY}
    layout = kdb.Layout()
    layout.read(str(gds_folder / f"{name}.gds"))
    drawn = {(info.layer, info.datatype) for index, info in zip(layout.layer_indexes(), layout.layer_infos())
             if not layout.cell(name).bbox_per_layer(index).empty()}
    assert drawn <= allowed, f"{name} draws {sorted(drawn - allowed)}"
    assert layers.METAL1 in drawn
