import re
from pathlib import Path

import pytest

from rdx12t import defread
from rdx12t.defread import DefError
from rdx12t.rules import kit_root
from rdx12t.stream import TECH_LEF

from blockcases import edited

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SMALL = CASES / "block_small.def"
BLOCK = ROOT / "build" / "block"


@pytest.fixture(scope="module")
def kit_vias():
    return defread.tech_vias((kit_root() / TECH_LEF).read_text())


# small case

def test_small_case_floorplan(kit_vias):
    design = defread.read(SMALL, kit_vias)
    assert design.name == "block_small" and design.units == 1000
    assert design.die == (0, 0, 9600, 20160)
    assert design.rows == [
        defread.Row("ROW_0", "rdx12t_site", 1920, 5040, "N", 10, 480),
        defread.Row("ROW_1", "rdx12t_site", 1920, 10080, "FS", 10, 480),
    ]
    assert [(track.axis, track.layer) for track in design.tracks] == [
        ("X", "Metal1"), ("X", "Metal2"), ("Y", "Metal2"), ("Y", "Metal3")]
    assert all(track.start == 240 and track.count == 20 and track.step == 480
               for track in design.tracks if track.axis == "X")
    assert design.pins == 2 and design.special_nets == 2


def test_small_case_components(kit_vias):
    design = defread.read(SMALL, kit_vias)
    assert design.components == {
        "TAP_TAPCELL_ROW_0_0": defread.Component("TAP_TAPCELL_ROW_0_0", "rdx12t_tap", "FIXED", 1920, 5040, "N"),
        "u_inv": defread.Component("u_inv", "rdx12t_inv_1", "PLACED", 3360, 5040, "N"),
        "u_hi": defread.Component("u_hi", "rdx12t_tiehi", "PLACED", 2400, 10080, "FS"),
        "FILLER_0_5": defread.Component("FILLER_0_5", "rdx12t_fill_1", "PLACED", 4320, 5040, "N"),
    }


# hand count, in DEF units:
#   a  Metal3  (360 7140) to (3600 7140)                         3240
#      Metal2  (3600 7140) to (3600 6720)                         420
#      via2_3_840_440_1_2_410_410 (LAYERS Metal2 Via2 Metal3)     Via2 1
#      Via1_XY                                                    Via1 1
#      RECT patch, no length
#   y  Metal2  6300 to 9960, 4080 to 5040, 9960 to 19800
#              = 3660 + 960 + 9840                              14460
#      Via1_YY                                                    Via1 1
# the extension (120 at the pin of a) is metal past the end point, not routed length
def test_small_case_routing(kit_vias):
    design = defread.read(SMALL, kit_vias)
    assert design.nets["a"].length == {"Metal3": 3240, "Metal2": 420}
    assert design.nets["a"].vias == {"Via1": 1, "Via2": 1}
    assert design.nets["y"].length == {"Metal2": 14460}
    assert design.nets["y"].vias == {"Via1": 1}
    assert set(design.nets) == {"a", "y"}


def test_extension_is_not_length(tmp_path, kit_vias):
    path = edited(tmp_path, "( 360 7140 120 )", "( 360 7140 )")
    assert defread.read(path, kit_vias).nets["a"].length == {"Metal3": 3240, "Metal2": 420}


# garbled or unknown input

@pytest.mark.parametrize("old, new, message", [
    pytest.param("( 3600 * )", "( 3600 x7140 )", "not a whole number", id="letter in point"),
    pytest.param("( 3600 * )", "( 3600 )", "point not understood", id="one value"),
    pytest.param("( 360 7140 120 )", "( 360 7140 120 5 )", "point not understood", id="four values"),
    pytest.param("( 4080 6300 ) ( * 9960 )", "( * 6300 ) ( * 9960 )", "point", id="star first"),
    pytest.param("NEW Metal1 ( 4080 6300 ) Via1_YY", "NEW Metal1 ( 4080 6300 Via1_YY", "point", id="point not closed"),
    pytest.param("( 3600 * )", "( 3600 7000 )", "diagonal wire", id="diagonal"),
    pytest.param("Via1_YY", "Via9_YY", "unknown via", id="unknown via"),
    pytest.param("NEW Metal1 ( 4080 6300 ) Via1_YY", "NEW Metal1 Via1_YY", "without a point", id="via alone"),
    pytest.param("RECT ( -100 -570 100 0 )", "RECT ( -100 -570 100 )", "RECT not understood", id="short rect"),
    pytest.param("( u_inv Y ) ( PIN y ) + USE SIGNAL", "( u_inv Y ) ( PIN y ) + USE SIGNAL + WEIGHT 2",
                 r"\+ WEIGHT", id="net option"),
    pytest.param("\nNETS 2 ;", "\nNETS 3 ;", "declares 3 items and holds 2", id="nets over"),
    pytest.param("\nNETS 2 ;", "\nNETS 1 ;", "declares 1 items and holds 2", id="nets under"),
    pytest.param("COMPONENTS 4 ;", "COMPONENTS 5 ;", "declares 5 items and holds 4", id="components over"),
    pytest.param("COMPONENTS 4 ;", "COMPONENTS 3 ;", "declares 3 items and holds 4", id="components under"),
    pytest.param("PINS 2 ;", "PINS 1 ;", "declares 1 items and holds 2", id="pins under"),
    pytest.param("END NETS\n", "", "net statement not understood", id="no END NETS"),
    pytest.param("END DESIGN\n", "", "no END DESIGN", id="no END DESIGN"),
    pytest.param("END DESIGN\n", "END DESIGN\nVERSION 5.8\n", "closing ';'", id="no semicolon"),
    pytest.param("GCELLGRID X 0 DO 2 STEP 7200 ;", "BLOCKAGES 0 ;\nEND BLOCKAGES", "statement not understood",
                 id="unknown statement"),
    pytest.param("1920 10080 FS DO 10 BY 1", "1920 10080 FS DO 10 BY 2", "more than one site high",
                 id="double row"),
    pytest.param("+ PLACED ( 3360 5040 ) N", "+ UNPLACED", "not placed", id="unplaced"),
    pytest.param("+ LAYERS Metal2 Via2 Metal3", "+ RECT Via2 ( -95 -95 ) ( 95 95 )", "without LAYERS",
                 id="fixed via"),
    pytest.param("DIEAREA ( 0 0 ) ( 9600 20160 ) ;", "DIEAREA ( 0 0 ) ( 9600 0 ) ( 9600 20160 ) ;",
                 "not a rectangle", id="die polygon"),
    pytest.param("UNITS DISTANCE MICRONS 1000 ;", "UNITS DISTANCE MICRONS ;", "units", id="units without value"),
    pytest.param("    - u_hi rdx12t_tiehi", "    - u_inv rdx12t_tiehi", "u_inv", id="component twice"),
])
def test_garbled_def_fails(tmp_path, kit_vias, old, new, message):
    path = edited(tmp_path, old, new)
    with pytest.raises(DefError, match=message):
        defread.read(path, kit_vias)


def test_missing_def_fails(tmp_path):
    with pytest.raises(DefError, match="missing"):
        defread.read(tmp_path / "4_final.def")


def test_vias_need_the_tech_lef():
    with pytest.raises(DefError, match="unknown via or keyword 'Via1_XY'"):
        defread.read(SMALL)


# in DEF a wire goes on in the via's other layer after a via. The reader knows only the
# cut layer, so it must refuse such a net rather than count the length below the via.
def test_wire_past_a_via(tmp_path, kit_vias):
    path = edited(tmp_path, "NEW Metal2 ( 3600 7140 ) via2_3_840_440_1_2_410_410",
                  "NEW Metal2 ( 3600 7140 ) via2_3_840_440_1_2_410_410 ( 3600 7560 )")
    try:
        design = defread.read(path, kit_vias)
    except DefError:
        return
    assert design.nets["a"].length == {"Metal3": 3240 + 420, "Metal2": 420}


# vias of a LEF

VIA_LEF = """\
LAYER Metal1
  TYPE ROUTING ;
END Metal1
LAYER Via1
  TYPE CUT ;
END Via1
LAYER Metal2
  TYPE ROUTING ;
END Metal2
LAYER Via2
  TYPE CUT ;
END Via2

VIA Via1_XY DEFAULT
  LAYER Metal1 ;
    RECT -0.145 -0.145 0.145 0.145 ;
  LAYER {cut} ;
    RECT -0.095 -0.095 0.095 0.095 ;
  LAYER Metal2 ;
    RECT -0.145 -0.145 0.145 0.145 ;
END Via1_XY
"""


def test_tech_vias_of_a_small_lef():
    assert defread.tech_vias(VIA_LEF.format(cut="Via1")) == {"Via1_XY": "Via1"}


@pytest.mark.parametrize("cut, message", [
    ("Metal1", r"found \[\]"),
    ("Via1 ;\n  LAYER Via2", r"found \['Via1', 'Via2'\]"),
])
def test_via_needs_one_cut_layer(cut, message):
    with pytest.raises(DefError, match=message):
        defread.tech_vias(VIA_LEF.format(cut=cut))


def test_kit_vias(kit_vias):
    assert kit_vias["Via1_XY"] == "Via1" and kit_vias["Via4_YX"] == "Via4"
    assert kit_vias["TopVia1EWNS"] == "TopVia1" and kit_vias["TopVia2EWNS"] == "TopVia2"
    assert set(kit_vias.values()) == {"Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"}


# built block against the detailed router's own totals

def last_totals(log):
    """Wire length in um by layer and up-vias by lower layer, from the last summary of the log."""
    text = log.read_text()
    start = text.rindex("Total wire length on LAYER")
    start = text.rindex("Total wire length =", 0, start)
    summary = text[start:]
    length = {layer: int(value) for layer, value in
              re.findall(r"Total wire length on LAYER (\S+) = (\d+) um\.", summary)}
    table = summary[summary.index("Up-via summary"):].split("-----------------")[1]
    vias = {layer: int(value) for layer, value in re.findall(r"^\s*(\S+)\s+(\d+)\s*$", table, re.M)}
    total = int(re.search(r"Total number of vias = (\d+)\.", summary).group(1))
    return length, vias, total


def test_built_block_agrees_with_the_router(kit_vias):
    path = BLOCK / "4_final.def"
    log = BLOCK / "logs" / "route.log"
    assert path.is_file() and log.is_file(), "make block writes build/block"
    design = defread.read(path, kit_vias)
    length_logged, vias_logged, total_logged = last_totals(log)

    length, vias = design.totals()

    # the router prints whole um, cut down
    assert set(length) == {layer for layer, value in length_logged.items() if value}
    for layer, value in length.items():
        assert length_logged[layer] <= design.um(value) < length_logged[layer] + 1, layer

    upper = {"GatPoly": "Cont", "Metal5": "TopVia1", "TopMetal1": "TopVia2"}
    cut = {layer: upper.get(layer, layer.replace("Metal", "Via")) for layer in vias_logged}
    assert vias == {cut[layer]: count for layer, count in vias_logged.items() if count}
    assert sum(vias.values()) == total_logged


@pytest.mark.parametrize("old, new", [
    pytest.param("NEW Metal1 ( 4080 6300 ) Via1_YY ;", "NEW ;", id="new without layer"),
    pytest.param("+ ROUTED Metal3 ( 360 7140 120 )", "+ ROUTED", id="routed without layer"),
])
def test_routing_without_a_layer_fails(tmp_path, kit_vias, old, new):
    text = SMALL.read_text()
    if old not in text:
        pytest.fail(f"the case holds no {old!r}")
    path = tmp_path / "edited.def"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(DefError, match="without a layer"):
        defread.read(path, kit_vias)
