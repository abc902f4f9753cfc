import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("register_compare", ROOT / "study" / "register_compare.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)
CompareError = study.CompareError

DELAY_INDEX = ([0.0186, 0.174, 2.5074], [0.001, 0.039, 0.3])
CHECK_INDEX = ([0.0186, 0.51636, 2.5074], [0.0186, 0.51636, 2.5074])


def grid(middle):
    """A 3 x 3 table whose middle entry is the one the study reads; the others would show a wrong pick."""
    return [[9.0, 9.0, 9.0], [9.0, middle, 9.0], [9.0, 9.0, 9.0]]


def table(kind, template, index, middle):
    rows = ", ".join('"' + ", ".join(f"{value:g}" for value in line) + '"' for line in grid(middle))
    return (f"{kind} ({template}) {{\n"
            f'  index_1 ("{", ".join(f"{v:g}" for v in index[0])}");\n'
            f'  index_2 ("{", ".join(f"{v:g}" for v in index[1])}");\n'
            f"  values ({rows});\n}}\n")


def arcs(word, rise, fall):
    return (f'timing () {{\n related_pin : "CLK";\n timing_type : {word}_edge;\n'
            + table("cell_rise", "delay", DELAY_INDEX, rise) + table("cell_fall", "delay", DELAY_INDEX, fall) + "}\n")


def checks(word, setup, hold):
    text = ""
    for check, (rise, fall) in (("setup", setup), ("hold", hold)):
        text += (f'timing () {{\n related_pin : "CLK";\n timing_type : {check}_{word};\n'
                 + table("rise_constraint", "constraint", CHECK_INDEX, rise)
                 + table("fall_constraint", "constraint", CHECK_INDEX, fall) + "}\n")
    return text


def library(cell, edges, area=49.0):
    """edges maps rising or falling to (clock-to-Q rise, fall, setup rise, fall, hold rise, fall) in ns."""
    q = "".join(arcs(word, values[0], values[1]) for word, values in edges.items())
    d = "".join(checks(word, values[2:4], values[4:6]) for word, values in edges.items())
    return f"""library (sample) {{
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  lu_table_template (delay) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }}
  lu_table_template (constraint) {{
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
  }}
  cell ({cell}) {{
    area : {area};
    pin (Q) {{
{q}    }}
    pin (CLK) {{
      capacitance : 0.003;
    }}
    pin (D) {{
      capacitance : 0.002;
{d}    }}
  }}
}}
"""


BOTH = {"rising": (0.31, 0.32, 0.05, 0.04, -0.02, 0.01), "falling": (0.33, 0.30, 0.03, 0.06, 0.02, -0.03)}


def test_two_edge_register_reads_each_edge(tmp_path):
    path = tmp_path / "ours.lib"
    path.write_text(library("rdx12t_detff6_1", BOTH))
    found = study.cell_figures(path, "rdx12t_detff6_1")
    assert found["CLK rise to Q rise, ps"] == pytest.approx(310.0)
    assert found["CLK fall to Q rise, ps"] == pytest.approx(330.0)
    assert found["CLK fall to Q fall, ps"] == pytest.approx(300.0)
    assert found["setup rise edge, D fall, ps"] == pytest.approx(40.0)
    assert found["hold fall edge, D fall, ps"] == pytest.approx(-30.0)
    assert found["CLK capacitance, fF"] == pytest.approx(3.0)
    assert found["area, um2"] == pytest.approx(49.0)


def test_single_edge_register_has_no_falling_figures(tmp_path):
    path = tmp_path / "kit.lib"
    path.write_text(library("sg13g2_dfrbpq_1", {"rising": BOTH["rising"]}))
    found = study.cell_figures(path, "sg13g2_dfrbpq_1")
    assert "CLK rise to Q fall, ps" in found
    assert not any(name.startswith("CLK fall") or "fall edge" in name for name in found)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_table_shows_a_missing_figure_as_a_dash(tmp_path, order):
    both = {"CLK rise to Q rise, ps": 310.0, "CLK fall to Q rise, ps": 330.0}
    single = {"CLK rise to Q rise, ps": 300.0}
    columns = [("two", both), ("one", single)]
    columns = [columns[index] for index in order]
    lines = study.table_lines(columns)
    fall_line = next(line for line in lines if line.startswith("CLK fall to Q rise"))
    values = fall_line.split()[-2:]
    assert values == (["330.0", "-"] if order == (0, 1) else ["-", "330.0"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(CompareError, match="missing"):
        study.cell_figures(tmp_path / "none.lib", "rdx12t_detff6_1")


def test_missing_cell_fails(tmp_path):
    path = tmp_path / "ours.lib"
    path.write_text(library("rdx12t_detff6_1", BOTH))
    with pytest.raises(CompareError, match="no cell sg13g2_dfrbpq_1"):
        study.cell_figures(path, "sg13g2_dfrbpq_1")


def test_register_with_no_clock_arc_fails(tmp_path):
    path = tmp_path / "ours.lib"
    path.write_text(library("rdx12t_detff6_1", {}))
    with pytest.raises(CompareError, match="no clock-to-Q arc"):
        study.cell_figures(path, "rdx12t_detff6_1")


def test_table_off_the_stated_point_fails(tmp_path):
    path = tmp_path / "ours.lib"
    path.write_text(library("rdx12t_detff6_1", BOTH).replace("0.174", "0.175"))
    with pytest.raises(CompareError, match=r"no point \(0.174, 0.039\)"):
        study.cell_figures(path, "rdx12t_detff6_1")


def test_garbled_library_fails(tmp_path):
    path = tmp_path / "ours.lib"
    path.write_text(library("rdx12t_detff6_1", BOTH)[:-40])
    with pytest.raises(CompareError):
        study.cell_figures(path, "rdx12t_detff6_1")
