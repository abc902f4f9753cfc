import re
from pathlib import Path

import pytest

from rdx12t import blockreport, defread, stream
from rdx12t import template as tp
from rdx12t.rules import kit_root

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "platform" / "rdx12t" / "library.tcl"
BLOCK = ROOT / "build" / "block"
TECH_LEF = kit_root() / stream.TECH_LEF
UNITS = 1000


def tcl_settings(path):
    settings = {}
    for line in Path(path).read_text().splitlines():
        if not line or line.startswith("#"):
            continue
        match = re.fullmatch(r"set (rdx12t_\w+) (\{[^}]*\}|\S+)", line)
        assert match, f"line not understood: {line}"
        settings[match.group(1)] = match.group(2)
    return settings


def dbu(value):
    return round(float(value) * UNITS)


def kit_pitch(layer):
    text = TECH_LEF.read_text()
    block = re.search(rf"(?ms)^LAYER {layer}\s*$(.*?)^END {layer}", text).group(1)
    return dbu(re.search(r"PITCH\s+(\S+)\s*;", block).group(1))


def largest_tap_gap(design, tap_cell, tap_width):
    """Greatest distance between neighbouring tap centres in any row, and from a row end to its first tap."""
    worst = 0
    for row in design.rows:
        end = row.x + row.count * row.step
        centres = sorted(component.x + tap_width // 2 for component in design.components.values()
                         if component.master == tap_cell and component.y == row.y)
        if not centres:
            raise AssertionError(f"row {row.name} has no tap")
        gaps = [centres[0] - row.x, end - centres[-1]]
        gaps += [right - left for left, right in zip(centres, centres[1:])]
        worst = max(worst, *gaps)
    return worst


@pytest.fixture(scope="module")
def design():
    lef_vias = defread.tech_vias(TECH_LEF.read_text())
    return defread.read(BLOCK / "4_final.def", lef_vias)


# the generated figures

def test_library_figures_follow_the_template():
    settings = tcl_settings(LIBRARY)
    assert settings["rdx12t_site"] == tp.SITE_NAME
    assert float(settings["rdx12t_site_width"]) == tp.SITE_WIDTH
    assert float(settings["rdx12t_row_height"]) == tp.CELL_HEIGHT
    assert float(settings["rdx12t_horizontal_pitch"]) == tp.TRACK_PITCH
    assert float(settings["rdx12t_horizontal_offset"]) == 0
    assert float(settings["rdx12t_vertical_pitch"]) == tp.M2_PITCH
    assert float(settings["rdx12t_vertical_offset"]) == tp.M2_OFFSET
    assert float(settings["rdx12t_rail_width"]) == tp.RAIL_WIDTH
    assert 2 * float(settings["rdx12t_tap_distance"]) == tp.TAP_PITCH
    assert settings["rdx12t_tap_cell"] == tp.TAP_CELL
    assert settings["rdx12t_fill_cell"] == tp.FILL_CELL


# the built block

def test_metal1_and_metal2_tracks_follow_the_template(design):
    for layer in ("Metal1", "Metal2"):
        tracks = {entry.axis: entry for entry in design.tracks if entry.layer == layer}
        assert tracks["Y"].step == dbu(tp.TRACK_PITCH)
        assert tracks["Y"].start % dbu(tp.TRACK_PITCH) == 0
        assert tracks["X"].step == dbu(tp.M2_PITCH)
        assert (tracks["X"].start - dbu(tp.M2_OFFSET)) % dbu(tp.M2_PITCH) == 0


def test_upper_tracks_take_the_kit_pitch(design):
    preferred = {"Metal3": "Y", "Metal4": "X", "Metal5": "Y"}
    for layer, axis in preferred.items():
        tracks = {entry.axis: entry for entry in design.tracks if entry.layer == layer}
        assert tracks[axis].step == kit_pitch(layer), layer


def test_rows_start_on_whole_sites_and_rows(design):
    site = dbu(tp.SITE_WIDTH)
    row = dbu(tp.CELL_HEIGHT)
    assert design.die[:2] == (0, 0)
    for entry in design.rows:
        assert entry.site == tp.SITE_NAME
        assert entry.step == site
        assert entry.x % site == 0 and entry.y % row == 0, entry
        # the centre of the row's first site lies on a Metal2 track
        assert (entry.x + site // 2 - dbu(tp.M2_OFFSET)) % dbu(tp.M2_PITCH) == 0


def test_every_row_keeps_its_taps_within_the_pitch(design):
    cells, _ = blockreport.read_lefs([ROOT / "lef/rdx12t.lef"])
    width = dbu(cells[tp.TAP_CELL][0])
    assert largest_tap_gap(design, tp.TAP_CELL, width) <= dbu(tp.TAP_PITCH)


def test_row_length_needs_taps_inside_the_row(design):
    # a row longer than the pitch proves that tapcell's distance gives taps between the ends
    longest = max(entry.count * entry.step for entry in design.rows)
    assert longest > dbu(tp.TAP_PITCH)


# the tap gap measure

def row_with_taps(positions, count=100):
    design = defread.Design(units=UNITS, die=(0, 0, 60000, 5040))
    design.rows = [defread.Row("ROW_0", tp.SITE_NAME, 0, 0, "N", count, 480)]
    design.components = {f"tap{index}": defread.Component(f"tap{index}", tp.TAP_CELL, "FIXED", x, 0, "N")
                         for index, x in enumerate(positions)}
    return design


def test_tap_gap_at_the_pitch_and_just_past_it():
    # centres at 720, 36720 and 47280 (the row's end is 48000)
    assert largest_tap_gap(row_with_taps([0, 36000, 46560]), tp.TAP_CELL, 1440) == 36000
    assert largest_tap_gap(row_with_taps([0, 36480, 46560]), tp.TAP_CELL, 1440) == 36480


def test_tap_gap_is_the_greatest_in_either_order():
    first_wide = largest_tap_gap(row_with_taps([0, 30000, 40000, 46560]), tp.TAP_CELL, 1440)
    last_wide = largest_tap_gap(row_with_taps([0, 10000, 40000, 46560]), tp.TAP_CELL, 1440)
    assert first_wide == 30000 and last_wide == 30000


def test_row_end_counts_as_a_gap():
    assert largest_tap_gap(row_with_taps([10000, 20000, 30000, 40000, 46560]), tp.TAP_CELL, 1440) == 10720


def test_row_without_tap_fails():
    with pytest.raises(AssertionError, match="no tap"):
        largest_tap_gap(row_with_taps([]), tp.TAP_CELL, 1440)


# the report against OpenROAD's own figures

def test_wire_length_and_vias_agree_with_the_router_log():
    figures = blockreport.report(BLOCK / "4_final.def",
                                 [str(TECH_LEF), str(ROOT / "lef/rdx12t_site.lef"), str(ROOT / "lef/rdx12t.lef")],
                                 BLOCK / "route_drc.rpt", BLOCK / "logs/route.log")
    log = (BLOCK / "logs/route.log").read_text()
    length = float(re.findall(r"Total wire length = (\d+) um\.", log)[-1])
    vias = int(re.findall(r"Total number of vias = (\d+)\.", log)[-1])
    assert abs(figures["wire_length_total_um"] - length) <= 1.0
    assert figures["vias_total"] == vias


def test_utilisation_agrees_with_openroad():
    figures = blockreport.report(BLOCK / "4_final.def",
                                 [str(TECH_LEF), str(ROOT / "lef/rdx12t_site.lef"), str(ROOT / "lef/rdx12t.lef")],
                                 BLOCK / "route_drc.rpt", BLOCK / "logs/route.log")
    log = (BLOCK / "logs/finish.log").read_text()
    area, percent = re.search(r"Design area (\d+) um\^2 (\d+)% utilization\.", log).groups()
    cells = figures["logic_area_um2"] + figures["tap_area_um2"]
    assert abs(cells - float(area)) <= 1.0
    assert abs(100 * figures["utilisation"] - float(percent)) <= 1.0
