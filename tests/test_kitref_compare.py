import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("kitref_compare", ROOT / "study" / "kitref_compare.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)
CompareError = study.CompareError
Point = study.Point

# each index holds a row and a column that the other lacks, so only the four corners are shared
OUR_DELAY_INDEX = ([0.0186, 0.5, 2.5074], [0.001, 0.07, 0.1])
KIT_DELAY_INDEX = ([0.0186, 0.174, 2.5074], [0.001, 0.039, 0.1])
OUR_CHECK_INDEX = ([0.0186, 0.51636, 2.5074], [0.0186, 0.51636, 2.5074])
KIT_CHECK_INDEX = ([0.0186, 0.51636, 1.263, 2.5074], [0.0186, 0.51636, 1.263, 2.5074])

KIT_DELAY = [[0.100, 0.150, 0.200], [0.120, 0.170, 0.220], [0.300, 0.350, 0.400]]
KIT_CHECK = [[0.10, 0.05, 0.02, 0.00], [0.20, 0.15, 0.12, 0.10], [0.30, 0.25, 0.22, 0.20],
             [0.40, 0.35, 0.32, 0.30]]
OUR_CHECK = [[0.11, 0.05, 0.00], [0.20, 0.13, 0.10], [0.40, 0.35, 0.30]]

KIT_TABLES = {**{kind: KIT_DELAY for kind in study.DELAYS}, **{kind: KIT_DELAY for kind in study.ENERGIES},
              **{(check, kind): KIT_CHECK for check in study.CHECKS for kind in study.CONSTRAINTS}}
OUR_TABLES = {
    "cell_rise": [[0.105, 9.0, 0.190], [9.0, 9.0, 9.0], [0.330, 9.0, 0.400]],
    "cell_fall": [[0.080, 9.0, 0.210], [9.0, 9.0, 9.0], [0.310, 9.0, 0.400]],
    "rise_transition": [[0.100, 9.0, 0.200], [9.0, 9.0, 9.0], [0.300, 9.0, 0.400]],
    "fall_transition": [[0.100, 9.0, 0.200], [9.0, 9.0, 9.0], [0.300, 9.0, 0.400]],
    "rise_power": [[0.090, 9.0, 0.200], [9.0, 9.0, 9.0], [0.300, 9.0, 0.400]],
    "fall_power": [[0.120, 9.0, 0.200], [9.0, 9.0, 9.0], [0.300, 9.0, 0.400]],
    **{(check, kind): OUR_CHECK for check in study.CHECKS for kind in study.CONSTRAINTS},
}


def joined(values):
    return ", ".join(f"{value:g}" for value in values)


def table(kind, template, index, values):
    if isinstance(values, str):
        body = values
    else:
        body = ", ".join(f'"{joined(line)}"' for line in values)
    return (f"{kind} ({template}) {{\n"
            f'  index_1 ("{joined(index[0])}");\n  index_2 ("{joined(index[1])}");\n'
            f"  values ({body});\n}}\n")


def register(tables, delay_index, check_index):
    """A Liberty of the register with the given tables; a table left out of the map is left out of the text."""
    def some(kinds, template, index):
        return "".join(table(kind[-1] if isinstance(kind, tuple) else kind, template, index, tables[kind])
                       for kind in kinds if kind in tables)

    checks = {check: some([(check, kind) for kind in study.CONSTRAINTS], "constraint", check_index)
              for check in study.CHECKS}
    return f"""library (sample) {{
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  lu_table_template (delay) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }}
  power_lut_template (energy) {{
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
  }}
  lu_table_template (constraint) {{
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
  }}
  cell (sg13g2_dfrbpq_1) {{
    cell_leakage_power : 500;
    pin (Q) {{
      timing () {{
        related_pin : "CLK";
        timing_type : rising_edge;
{some(study.DELAYS, "delay", delay_index)}
      }}
      internal_power () {{
        related_pin : "CLK";
{some(study.ENERGIES, "energy", delay_index)}
      }}
    }}
    pin (CLK) {{
      capacitance : 0.003;
    }}
    pin (D) {{
      capacitance : 0.002;
      timing () {{
        related_pin : "CLK";
        timing_type : setup_rising;
{checks["setup_rising"]}
      }}
      timing () {{
        related_pin : "CLK";
        timing_type : hold_rising;
{checks["hold_rising"]}
      }}
    }}
    pin (RESET_B) {{
      capacitance : 0.005;
    }}
  }}
}}
"""


def write(folder, ours=None, kit=None):
    our_path, kit_path = folder / "ours.lib", folder / "kit.lib"
    our_path.write_text(ours if ours is not None else register(OUR_TABLES, OUR_DELAY_INDEX, OUR_CHECK_INDEX))
    kit_path.write_text(kit if kit is not None else register(KIT_TABLES, KIT_DELAY_INDEX, KIT_CHECK_INDEX))
    return our_path, kit_path


def without(tables, kind):
    return {key: value for key, value in tables.items() if key != kind}


# median and largest

@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0), (1, 0, 2)])
def test_largest_is_found_wherever_it_sits(order):
    points = [Point(0.0186, 0.001, 0.105, 0.100), Point(0.0186, 0.1, 0.190, 0.200), Point(2.5074, 0.001, 0.330, 0.300)]
    points = [points[number] for number in order]
    median, largest, where = study.spread(points, Point.difference)
    assert median == pytest.approx(0.005)
    assert largest == pytest.approx(0.030)
    assert where.at == "(2.5074, 0.001)"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_largest_keeps_a_negative_sign(order):
    points = [Point(0.0186, 0.001, 0.080, 0.100), Point(2.5074, 0.1, 0.410, 0.400)]
    points = [points[number] for number in order]
    median, largest, where = study.spread(points, Point.difference)
    assert median == pytest.approx(-0.005)
    assert largest == pytest.approx(-0.020)
    assert where.at == "(0.0186, 0.001)"


def test_percent_is_of_the_kit_value():
    assert Point(0.0186, 0.001, 0.080, 0.100).percent() == pytest.approx(-20)
    assert Point(0.0186, 0.001, 0.100, 0.080).percent() == pytest.approx(25)


def test_percent_of_a_zero_kit_value_fails():
    with pytest.raises(CompareError, match="zero"):
        Point(0.0186, 0.001, 0.01, 0.0).percent()


def test_spread_of_no_points_fails():
    with pytest.raises(CompareError, match="no point in common"):
        study.spread([], Point.difference)


def test_tables_from_two_liberties(tmp_path):
    tables, _ = study.compare(*write(tmp_path))
    rise = tables["CLK to Q cell_rise"]
    median, largest, where = study.spread(rise, Point.difference)
    assert (median, largest, where.at) == (pytest.approx(0.0025), pytest.approx(0.030), "(2.5074, 0.001)")
    median, largest, where = study.spread(rise, Point.percent)
    assert (median, largest, where.at) == (pytest.approx(2.5), pytest.approx(10), "(2.5074, 0.001)")
    median, largest, where = study.spread(tables["CLK to Q cell_fall"], Point.difference)
    assert (median, largest, where.at) == (pytest.approx(0.005), pytest.approx(-0.020), "(0.0186, 0.001)")


# shared points

def test_point_on_one_index_only_is_left_out(tmp_path):
    tables, _ = study.compare(*write(tmp_path))
    rise = tables["CLK to Q cell_rise"]
    assert [(point.row, point.column) for point in rise] == [(0.0186, 0.001), (0.0186, 0.1),
                                                              (2.5074, 0.001), (2.5074, 0.1)]
    assert all(point.ours < 9 for point in rise)


def test_constraint_points_are_the_projects_three_by_three(tmp_path):
    tables, _ = study.compare(*write(tmp_path))
    setup = tables["setup_rising rise_constraint"]
    assert len(setup) == 9
    assert 1.263 not in {point.row for point in setup} | {point.column for point in setup}
    corner = next(point for point in setup if (point.row, point.column) == (2.5074, 2.5074))
    assert (corner.ours, corner.kit) == (0.30, 0.30)


def test_scalars_side_by_side(tmp_path):
    _, scalars = study.compare(*write(tmp_path))
    found = {name: (ours, kit) for name, ours, kit in scalars}
    assert found["CLK capacitance, fF"] == (pytest.approx(3), pytest.approx(3))
    assert found["cell_leakage_power, pW"] == (500, 500)
    assert found["CLK to Q rise_power at (0.0186 ns, 0.001 pF), fJ"] == (pytest.approx(90), pytest.approx(100))
    assert found["CLK to Q fall_power at (0.0186 ns, 0.001 pF), fJ"] == (pytest.approx(120), pytest.approx(100))


def test_study_prints_both_corners(tmp_path, capsys):
    ours, kit = write(tmp_path)
    for corner in study.CORNERS:
        (tmp_path / f"kitref_{corner}.lib").write_text(ours.read_text())
        (tmp_path / f"sg13g2_stdcell_{corner}.lib").write_text(kit.read_text())
    assert study.main(["--kitref", str(tmp_path), "--kit", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "CLK to Q cell_rise                  4       +2.5       +30.0  (2.5074, 0.001)" in printed
    assert printed.count("hold_rising     2.5074    2.5074") == 2


# missing and garbled inputs

@pytest.mark.parametrize("side", ["ours", "kit"])
@pytest.mark.parametrize("kind", ["cell_rise", "fall_transition", "rise_power", ("hold_rising", "fall_constraint")])
def test_missing_table_fails(tmp_path, side, kind):
    ours = register(without(OUR_TABLES, kind), OUR_DELAY_INDEX, OUR_CHECK_INDEX) if side == "ours" else None
    kit = register(without(KIT_TABLES, kind), KIT_DELAY_INDEX, KIT_CHECK_INDEX) if side == "kit" else None
    name = kind[-1] if isinstance(kind, tuple) else kind
    with pytest.raises(CompareError, match=f"has no {name} table"):
        study.compare(*write(tmp_path, ours, kit))


@pytest.mark.parametrize("values, message", [
    ('"0.105, 9, x", "9, 9, 9", "0.33, 9, 0.4"', "cannot read cell_rise"),
    ('"0.105, 9, 0.19", "9, 9, 9"', "does not fill"),
    ('"0.105, 9, 0.19", "9, 9", "0.33, 9, 0.4"', "does not fill"),
    ('"0.105, 9, 0.19", "9, 9, nan", "0.33, 9, 0.4"', "not a number"),
])
def test_garbled_table_fails(tmp_path, values, message):
    ours = register({**OUR_TABLES, "cell_rise": values}, OUR_DELAY_INDEX, OUR_CHECK_INDEX)
    with pytest.raises(CompareError, match=message):
        study.compare(*write(tmp_path, ours))


def test_table_without_an_index_fails(tmp_path):
    text = register(OUR_TABLES, OUR_DELAY_INDEX, OUR_CHECK_INDEX)
    text = text.replace('  index_2 ("0.001, 0.07, 0.1");\n', "", 1)
    with pytest.raises(CompareError, match="no index_2"):
        study.compare(*write(tmp_path, text))


def test_missing_liberty_fails(tmp_path):
    ours, kit = write(tmp_path)
    kit.unlink()
    with pytest.raises(CompareError, match="kit.lib is missing"):
        study.compare(ours, kit)


def test_missing_liberty_ends_the_study_with_an_error(tmp_path, capsys):
    assert study.main(["--kitref", str(tmp_path), "--kit", str(tmp_path)]) == 1
    assert "kitref_typ_1p20V_25C.lib is missing" in capsys.readouterr().err


@pytest.mark.parametrize("change, message", [
    (("cell (sg13g2_dfrbpq_1)", "cell (sg13g2_dfrbpq_2)"), "has no cell sg13g2_dfrbpq_1"),
    (("pin (RESET_B)", "pin (RN)"), "has no pin RESET_B"),
    (("timing_type : hold_rising", "timing_type : hold_falling"), "has no hold_rising timing"),
    (('internal_power () {\n        related_pin : "CLK";', 'internal_power () {\n        related_pin : "D";'),
     "has no internal power"),
    (("cell_leakage_power : 500;", ""), "has no cell_leakage_power"),
    (("capacitance : 0.002;", "capacitance : two;"), "cannot read capacitance"),
    (('time_unit : "1ns";', 'time_unit : "1ps";'), "time_unit"),
])
def test_missing_item_fails(tmp_path, change, message):
    kit = register(KIT_TABLES, KIT_DELAY_INDEX, KIT_CHECK_INDEX).replace(*change)
    with pytest.raises(CompareError, match=message):
        study.compare(*write(tmp_path, kit=kit))


def test_transposed_constraint_template_fails(tmp_path):
    kit = register(KIT_TABLES, KIT_DELAY_INDEX, KIT_CHECK_INDEX)
    kit = kit.replace("variable_1 : constrained_pin_transition;\n    variable_2 : related_pin_transition;",
                      "variable_1 : related_pin_transition;\n    variable_2 : constrained_pin_transition;")
    with pytest.raises(CompareError, match="indexed by"):
        study.compare(*write(tmp_path, kit=kit))


def test_power_point_off_the_index_fails(tmp_path):
    index = ([0.0186, 0.5, 2.5074], [0.002, 0.07, 0.1])
    ours = register(OUR_TABLES, index, OUR_CHECK_INDEX)
    kit = register(KIT_TABLES, ([0.0186, 0.174, 2.5074], [0.002, 0.039, 0.1]), KIT_CHECK_INDEX)
    with pytest.raises(CompareError, match=r"has no point \(0.0186, 0.001\)"):
        study.compare(*write(tmp_path, ours, kit))
