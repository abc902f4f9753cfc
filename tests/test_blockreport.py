import json
from pathlib import Path

import pytest

from rdx12t import blockreport
from rdx12t.blockreport import ReportError
from rdx12t.rules import kit_root
from rdx12t.stream import TECH_LEF

from blockcases import edited

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
FIXTURES = Path(__file__).resolve().parent / "fixtures"
SMALL = CASES / "block_small.def"
BLOCK = ROOT / "build" / "block"
SITE_LEF = str(ROOT / "lef" / "rdx12t_site.lef")
CELL_LEF = str(ROOT / "lef" / "rdx12t.lef")
ROWS = ["ROW ROW_0 rdx12t_site 1920 5040 N DO 10 BY 1 STEP 480 0 ;",
        "ROW ROW_1 rdx12t_site 1920 10080 FS DO 10 BY 1 STEP 480 0 ;"]


def lefs():
    return [str(kit_root() / TECH_LEF), SITE_LEF, CELL_LEF]


def with_rows(tmp_path, rows):
    return edited(tmp_path, "\n".join(ROWS) + "\n", "".join(f"{row}\n" for row in rows))


def router_log(path, *counts):
    lines = ["[INFO DRT-0194] Start detail routing."]
    for count in counts:
        lines += [f"[INFO DRT-0199]   Number of violations = {count}.", "Total wire length = 18 um."]
    path.write_text("\n".join(lines + ["[INFO DRT-0198] Complete detail routing."]) + "\n")
    return path


def clean_route(tmp_path):
    (tmp_path / "route_drc.rpt").write_text("")
    return tmp_path / "route_drc.rpt", router_log(tmp_path / "route.log", 0)


# small case

# core: rows from x 1920 to 1920 + 10 * 480 = 6720 and from y 5040 to 10080 + 5040 = 15120,
#   4.8 um by 10.08 um = 48.384 um2, 1920 / 480 = 4 sites and 5040 / 5040 = 1 row from the die's corner
# cells (LEF SIZE): rdx12t_tap 1.44 x 5.04 = 7.2576 um2, rdx12t_inv_1 and rdx12t_tiehi 0.96 x 5.04
#   = 4.8384 um2 each, so logic 9.6768 um2, and rdx12t_fill_1 is a spacer and not counted
# utilisation (9.6768 + 7.2576) / 48.384 = 0.35
# wires (see test_defread): Metal2 420 + 14460 = 14880, Metal3 3240, so 18.12 um, and
#   vias Via1 2, Via2 1
def test_small_case_figures(tmp_path):
    drc, log = clean_route(tmp_path)
    assert blockreport.report(SMALL, lefs(), drc, log) == {
        "design": "block_small",
        "die_um": [9.6, 20.16],
        "core_um": [4.8, 10.08],
        "core_origin_sites": 4.0,
        "core_origin_rows": 1.0,
        "rows": 2,
        "sites_per_row": [10],
        "instances": {"rdx12t_fill_1": 1, "rdx12t_inv_1": 1, "rdx12t_tap": 1, "rdx12t_tiehi": 1},
        "logic_area_um2": 9.6768,
        "tap_area_um2": 7.2576,
        "core_area_um2": 48.384,
        "utilisation": 0.35,
        "wire_length_um": {"Metal2": 14.88, "Metal3": 3.24},
        "wire_length_total_um": 18.12,
        "vias": {"Via1": 2, "Via2": 1},
        "vias_total": 3,
        "signal_nets": 2,
        "pins": 2,
        "router_violations": 0,
    }


# rows of unequal extent, listed in both orders
#   short: 1440 + 8 * 480 = 5280, so core x 1440 to 6720 = 5.28 um, 53.2224 um2, 16.9344 / 53.2224 = 0.3182
#   long: 1440 + 12 * 480 = 7200, so core x 1440 to 7200 = 5.76 um, 58.0608 um2, 16.9344 / 58.0608 = 0.2917
# either way the core starts 1440 / 480 = 3 sites in and spans y 5040 to 15120
LOW_ROWS = {
    "short": ("ROW ROW_0 rdx12t_site 1440 5040 N DO 8 BY 1 STEP 480 0 ;", 5.28, 53.2224, 0.3182, [8, 10]),
    "long": ("ROW ROW_0 rdx12t_site 1440 5040 N DO 12 BY 1 STEP 480 0 ;", 5.76, 58.0608, 0.2917, [10, 12]),
}


@pytest.mark.parametrize("reverse", [False, True], ids=["listed", "reversed"])
@pytest.mark.parametrize("low", LOW_ROWS)
def test_core_spans_every_row(tmp_path, low, reverse):
    row, width, area, utilisation, counts = LOW_ROWS[low]
    rows = [row, ROWS[1]]
    drc, log = clean_route(tmp_path)
    result = blockreport.report(with_rows(tmp_path, rows[::-1] if reverse else rows), lefs(), drc, log)
    assert result["core_um"] == [width, 10.08]
    assert result["core_area_um2"] == area and result["utilisation"] == utilisation
    assert result["core_origin_sites"] == 3.0 and result["core_origin_rows"] == 1.0
    assert result["sites_per_row"] == counts


# (1920 + 480) / 480 = 5 sites and (5040 + 5040) / 5040 = 2 rows
def test_core_origin_from_a_shifted_die(tmp_path):
    drc, log = clean_route(tmp_path)
    path = edited(tmp_path, "DIEAREA ( 0 0 ) ( 9600 20160 )", "DIEAREA ( -480 -5040 ) ( 9600 20160 )")
    result = blockreport.report(path, lefs(), drc, log)
    assert result["die_um"] == [10.08, 25.2]
    assert result["core_origin_sites"] == 5.0 and result["core_origin_rows"] == 2.0


# block that can't be reported

@pytest.mark.parametrize("old, new, message", [
    pytest.param("u_hi rdx12t_tiehi", "u_hi rdx12t_nand2_1", "rdx12t_nand2_1 is not in the LEF",
                 id="unknown cell"),
    pytest.param(ROWS[1], ROWS[1].replace("rdx12t_site", "CoreSite"), "one site", id="two sites"),
    pytest.param("\n".join(ROWS) + "\n", "", "no row", id="no row"),
    pytest.param("END DESIGN\n", "", "no END DESIGN", id="garbled def"),
])
def test_bad_block_fails(tmp_path, old, new, message):
    drc, log = clean_route(tmp_path)
    with pytest.raises(ReportError, match=message):
        blockreport.report(edited(tmp_path, old, new), lefs(), drc, log)


def test_site_must_be_in_the_lef(tmp_path):
    drc, log = clean_route(tmp_path)
    with pytest.raises(ReportError, match="one site of the LEF"):
        blockreport.report(SMALL, [str(kit_root() / TECH_LEF), CELL_LEF], drc, log)


def test_missing_def_fails(tmp_path):
    drc, log = clean_route(tmp_path)
    with pytest.raises(ReportError, match="missing"):
        blockreport.report(tmp_path / "4_final.def", lefs(), drc, log)


# LEF

MACRO = """\
MACRO rdx12t_inv_1
  CLASS CORE ;
{size}
END rdx12t_inv_1
"""


def test_lef_sizes_and_classes():
    cells, sites = blockreport.read_lefs([SITE_LEF, CELL_LEF])
    assert sites == {"rdx12t_site": (0.48, 5.04)}
    assert cells["rdx12t_tap"] == (1.44, 5.04, "CORE WELLTAP")
    assert cells["rdx12t_fill_1"] == (0.48, 5.04, "CORE SPACER")
    assert cells["rdx12t_tiehi"] == (0.96, 5.04, "CORE TIEHIGH")


@pytest.mark.parametrize("size, message", [
    pytest.param("", "no SIZE or CLASS", id="no size"),
    pytest.param("  SIZE 0.96 BY 5.04 ;\nEND rdx12t_inv_2\n\nMACRO rdx12t_tap\n  CLASS CORE WELLTAP ;", "rdx12t_",
                 id="misnamed end"),
    pytest.param("  SIZE 0.96 BY five ;", "SIZE", id="size in words"),
])
def test_garbled_lef_fails(tmp_path, size, message):
    path = tmp_path / "cells.lef"
    path.write_text(MACRO.format(size=size))
    with pytest.raises(ReportError, match=message):
        blockreport.read_lefs([SITE_LEF, path])


def test_lef_without_macro_fails():
    with pytest.raises(ReportError, match="no macro"):
        blockreport.read_lefs([SITE_LEF])


def test_missing_lef_fails(tmp_path):
    with pytest.raises(ReportError, match="missing"):
        blockreport.read_lefs([SITE_LEF, tmp_path / "rdx12t.lef"])


TWO_CUT_VIA = """\
LAYER Via1
  TYPE CUT ;
END Via1
LAYER Via2
  TYPE CUT ;
END Via2
VIA Via12 DEFAULT
  LAYER Via1 ;
    RECT -0.095 -0.095 0.095 0.095 ;
  LAYER Via2 ;
    RECT -0.095 -0.095 0.095 0.095 ;
END Via12
"""


def test_garbled_tech_lef_fails(tmp_path):
    drc, log = clean_route(tmp_path)
    tech = tmp_path / "tech.lef"
    tech.write_text(TWO_CUT_VIA)
    with pytest.raises(ReportError, match="Via12"):
        blockreport.report(SMALL, [str(tech), SITE_LEF, CELL_LEF], drc, log)


# router violations

def test_two_violations():
    assert blockreport.violations(FIXTURES / "route_drc_two.rpt", FIXTURES / "route_two.log") == 2


def test_clean_route(tmp_path):
    assert blockreport.violations(*clean_route(tmp_path)) == 0


# only the log's last count stands, because the others are from earlier iterations
@pytest.mark.parametrize("report, counts, expected", [
    ("", (3, 0), 0),
    ("", (0, 3), None),
    ("two", (0, 2), 2),
    ("two", (2, 0), None),
    ("two", (3,), None),
    ("two", (1,), None),
])
def test_report_must_match_the_last_count(tmp_path, report, counts, expected):
    path = tmp_path / "route_drc.rpt"
    path.write_text((FIXTURES / "route_drc_two.rpt").read_text() if report else "")
    log = router_log(tmp_path / "route.log", *counts)
    if expected is None:
        with pytest.raises(ReportError, match=f"ends with {counts[-1]}"):
            blockreport.violations(path, log)
    else:
        assert blockreport.violations(path, log) == expected


def test_log_without_count_fails(tmp_path):
    (tmp_path / "route_drc.rpt").write_text("")
    with pytest.raises(ReportError, match="no count"):
        blockreport.violations(tmp_path / "route_drc.rpt", router_log(tmp_path / "route.log"))


def test_missing_report_fails(tmp_path):
    with pytest.raises(ReportError, match="missing"):
        blockreport.violations(tmp_path / "route_drc.rpt", FIXTURES / "route_two.log")


def test_missing_log_fails(tmp_path):
    with pytest.raises(ReportError, match="missing"):
        blockreport.violations(FIXTURES / "route_drc_two.rpt", tmp_path / "route.log")


def test_unparsed_report_line_fails(tmp_path):
    path = tmp_path / "route_drc.rpt"
    path.write_text((FIXTURES / "route_drc_two.rpt").read_text() + "Total violations: 2\n")
    with pytest.raises(ReportError, match="line not understood: Total violations: 2"):
        blockreport.violations(path, FIXTURES / "route_two.log")


# the built block's router log counts 2 and then 0
def test_built_block_route_is_clean():
    report = BLOCK / "route_drc.rpt"
    log = BLOCK / "logs" / "route.log"
    assert report.is_file() and log.is_file(), "make block writes build/block"
    assert blockreport.violations(report, log) == 0


# command line

def test_command_line_writes_the_figures(tmp_path, capsys):
    drc, log = clean_route(tmp_path)
    out = tmp_path / "report.json"
    argv = ["--def", str(SMALL), "--lef", SITE_LEF, "--lef", CELL_LEF, "--drc", str(drc), "--log", str(log),
            "--out", str(out)]
    assert blockreport.main(argv) == 0
    result = json.loads(out.read_text())
    assert result["utilisation"] == 0.35 and result["vias_total"] == 3
    capsys.readouterr()

    argv[1] = str(tmp_path / "4_final.def")
    out.unlink()
    assert blockreport.main(argv) == 1
    assert capsys.readouterr().err.startswith("error: ")
    assert not out.exists()
