import importlib.util
import json
from pathlib import Path

import pytest

from rdx12t import liberty

from charcases import undrawn, write_results

ROOT = Path(__file__).resolve().parent.parent
CELLS = Path(__file__).resolve().parent / "cases" / "kit_compare_cells.lib"
spec = importlib.util.spec_from_file_location("kit_compare", ROOT / "study" / "kit_compare.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)
CompareError = study.CompareError

TABLE = """library (sample) {
  cell (sample_inv) {
    pin (Y) {
      timing () {
        cell_rise (delay) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.039, 0.108");
          values ("1, 2, 3", "4, 5, 6", "7, 8, 9");
        }
      }
    }
  }
}
"""


def table(text=TABLE):
    return liberty.parse(text).one("cell").one("pin").one("timing").one("cell_rise")


def arrival_text(**changes):
    values = {"a s rise": 0.62, "a s fall": 0.74, "a co rise": 0.40, "a co fall": 0.28,
              "b s rise": 0.60, "b s fall": 0.70, "b co rise": 0.37, "b co fall": 0.26,
              "ci s rise": 0.62, "ci s fall": 0.74, "ci co rise": 0.40, "ci co fall": 0.29}
    values.update(changes)
    return "[INFO ORD-0030] Using 1 thread(s).\n" + "".join(
        f"arrival {key} {value}\n" for key, value in values.items() if value is not None)


# table entry

def test_entry_reads_the_point():
    assert study.entry(table()) == 5


@pytest.mark.parametrize("slew, load, name", [(0.1741, 0.039, "index_1"), (0.174, 0.0391, "index_2"),
                                              (0.0966, 0.039, "index_1")])
def test_point_missing_from_the_index_fails(slew, load, name):
    with pytest.raises(CompareError, match=f"{name} of cell_rise has no point"):
        study.entry(table(), slew, load)


def test_table_short_of_its_index_fails():
    with pytest.raises(CompareError, match="does not fill its index"):
        study.entry(table(TABLE.replace('"1, 2, 3", "4, 5, 6", "7, 8, 9"', '"1, 2, 3", "4, 5, 6"')))


def test_table_without_values_fails():
    text = TABLE.replace('values ("1, 2, 3", "4, 5, 6", "7, 8, 9");', "")
    with pytest.raises(liberty.LibertyError, match="no values"):
        study.entry(table(text))


# worst

@pytest.mark.parametrize("values", [[0.3, 0.5], [0.5, 0.3]])
def test_worst_takes_the_greater_in_either_order(values):
    assert study.worst(values) == 0.5


def test_worst_of_nothing_fails():
    with pytest.raises(CompareError):
        study.worst([])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_arc_spans_groups_and_edges_of_one_pair(order):
    arcs = [study.Arc("A", "S", "positive_unate", "!B&!CI | B&CI", 0.30, 0.20),
            study.Arc("A", "S", "negative_unate", "!B&CI | B&!CI", 0.25, 0.40),
            study.Arc("A", "CO", "positive_unate", "", 0.90, 0.90)][::order]
    assert study.worst_arc(arcs, "A", "S") == 0.40


def test_worst_arc_of_a_missing_pair_fails():
    with pytest.raises(CompareError):
        study.worst_arc([study.Arc("A", "CO", "positive_unate", "", 0.9, 0.9)], "B", "S")


# arrivals from OpenSTA

def test_arrivals_take_the_slower_edge_in_either_order():
    found = study.arrivals(arrival_text())
    assert found[("a", "s")] == 0.74 and found[("a", "co")] == 0.40
    assert found[("b", "s")] == 0.70 and found[("b", "co")] == 0.37


@pytest.mark.parametrize("changes, message", [
    ({"ci co fall": None}, "no arrival for ci co fall"),
    ({"b s rise": "0.6x"}, "cannot read"),
    ({"b s rise": "nan"}, "cannot take"),
    ({"a co rise": "none"}, "no path from a to a rise of co"),
    ({"a co both": 0.5}, "not asked for"),
])
def test_bad_arrivals_fail(changes, message):
    with pytest.raises(CompareError, match=message):
        study.arrivals(arrival_text(**changes))


def test_arrival_named_twice_fails():
    with pytest.raises(CompareError, match="cannot take"):
        study.arrivals(arrival_text() + "arrival a s rise 0.1\n")


# synthesised netlist

def design(*instances, ports=None):
    ports = ports or {"a": [2], "b": [3], "ci": [4], "s": [5], "co": [6]}
    cells = {f"cell{number}": {"type": kind, "connections": pins} for number, (kind, pins) in enumerate(instances)}
    return {"modules": {"fa": {"ports": {name: {"bits": bits} for name, bits in ports.items()}, "cells": cells}}}


ADDER = [("sample_xor2", {"A": [2], "B": [3], "Y": [7]}), ("sample_xor2", {"A": [7], "B": [4], "Y": [5]}),
         ("sample_maj3", {"A": [2], "B": [3], "C": [4], "Y": [6]})]


def test_adder_is_checked_and_summed():
    kit = liberty.parse(CELLS.read_text())
    ports, instances = study.netlist(design(*ADDER))
    study.check_function(ports, instances, kit)
    found = study.adder_figures(ports, instances, kit)
    assert found["area"] == 40
    assert found["capacitance"] == pytest.approx({"a": 0.0032, "b": 0.0034, "ci": 0.0036})


def test_adder_with_swapped_outputs_fails():
    swapped = [ADDER[0], ("sample_xor2", {"A": [7], "B": [4], "Y": [6]}),
               ("sample_maj3", {"A": [2], "B": [3], "C": [4], "Y": [5]})]
    kit = liberty.parse(CELLS.read_text())
    with pytest.raises(CompareError, match="not a full adder"):
        study.check_function(*study.netlist(design(*swapped)), kit)


def test_adder_with_an_undriven_net_fails():
    kit = liberty.parse(CELLS.read_text())
    with pytest.raises(CompareError, match="undriven"):
        study.check_function(*study.netlist(design(*ADDER[1:])), kit)


def test_adder_using_a_dont_use_cell_fails():
    kit = liberty.parse(CELLS.read_text())
    buffered = ADDER + [("sample_buf", {"A": [6], "X": [8]})]
    with pytest.raises(CompareError, match="sample_buf, which the kit marks dont_use"):
        study.check_function(*study.netlist(design(*buffered)), kit)


@pytest.mark.parametrize("broken, message", [
    ({"modules": {}}, "no 'fa'"),
    (design(*ADDER, ports={"a": [2, 9], "b": [3], "ci": [4], "s": [5], "co": [6]}), "not one net"),
    (design(("sample_xor2", {"A": ["0"], "B": [3], "Y": [7]})), "not one net"),
    (design(*ADDER, ports={"a": [2], "b": [3], "ci": [4], "s": [5]}), "has ports a, b, ci, s"),
])
def test_garbled_netlist_fails(broken, message):
    with pytest.raises(CompareError, match=message):
        study.netlist(json.loads(json.dumps(broken)))


def test_unknown_kit_cell_fails():
    kit = liberty.parse(CELLS.read_text())
    with pytest.raises(study.MissingCell, match="nokit_xor2 is not in"):
        study.check_function(*study.netlist(design(("nokit_xor2", {"A": [2], "B": [3], "Y": [5]}))), kit)


# the whole run

def libraries(folder, cells):
    for corner in study.CORNERS:
        for cell in cells:
            write_results(folder / "char", cell, corner)
        liberty.write(corner, cells, folder / "char", folder / "lib")
    return folder / "lib"


@pytest.fixture
def stub_adder(monkeypatch):
    figures = {"area": 48.951, "capacitance": {"a": 0.009, "b": 0.0087, "ci": 0.0089},
               "delay": {(source, sink): 0.5 for source in study.INPUTS for sink in study.OUTPUTS}}
    monkeypatch.setattr(study, "kit_adder", lambda kits: ({corner: figures for corner in study.CORNERS}, "sample"))


def test_missing_cells_are_named_and_fail(tmp_path, stub_adder, capsys):
    folder = libraries(tmp_path, ["rdx12t_inv_1", "rdx12t_tiehi", "rdx12t_tielo"])
    assert study.main(["--lib", str(folder)]) == 1
    out, err = capsys.readouterr()
    for corner in study.CORNERS:
        assert f"rdx12t_xor2_1 is not in {folder}/rdx12t_{corner}.lib" in err
        assert f"rdx12t_fa_1 is not in {folder}/rdx12t_{corner}.lib" in err
    assert "rdx12t_fa_1" not in out and "rdx12t_xor2_1" not in out
    assert "     - kit adder" in out and "     - sg13g2_xor2_1" in out


def test_split_arcs_print_both_cases(tmp_path, monkeypatch, stub_adder, capsys):
    undrawn(monkeypatch, "rdx12t_xor2_1", "rdx12t_fa_1")
    folder = libraries(tmp_path, ["rdx12t_inv_1", "rdx12t_tiehi", "rdx12t_tielo", "rdx12t_xor2_1", "rdx12t_fa_1"])
    assert study.main(["--lib", str(folder)]) == 0
    out = capsys.readouterr().out
    rows = out.split("   * - ")
    # synthetic delays of A at slew index 1 and load index 1, where only the state B = 1 has the 5 ps bump
    for when, sense, delays in (("!B", "positive_unate", "1110.0 / 1610.0"), ("B", "negative_unate", "1115.0 / 1615.0")):
        row = f"typ_1p20V_25C\n     - rdx12t_xor2_1\n     - A to Y\n     - {sense}\n     - {when}\n     - {delays}\n"
        assert row in rows

    # worst of both groups and edges, from A, B and CI, to S and to CO alike
    adder = [row for row in rows if "- rdx12t_fa_1\n" in row]
    assert len(adder) == 2
    assert all(row.count("     - 1615.0 / 2615.0 / 3615.0\n") == 2 for row in adder)

def test_pin_unknown_to_the_kit_fails():
    kit = liberty.parse(CELLS.read_text())
    wrong = [("sample_xor2", {"A": [2], "C": [3], "Y": [7]})] + ADDER[1:]
    with pytest.raises(CompareError, match="pin C of sample_xor2"):
        study.check_function(*study.netlist(design(*wrong)), kit)
