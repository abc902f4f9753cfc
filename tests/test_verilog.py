from pathlib import Path

import pytest

from rdx12t import liberty, verilog
from rdx12t.verilog import VerilogError

CASE = Path(__file__).resolve().parent / "cases" / "rdx12t_inv_1_delays.lib"


def library(text=None):
    return liberty.parse(text if text is not None else CASE.read_text())


def timing(parsed):
    return parsed.one("cell", "rdx12t_inv_1").one("pin", "Y").one("timing")


def test_case_entries_are_distinct():
    group = timing(library())
    entries = [value for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
               for line in liberty.values(group.one(name)) for value in line]
    assert len(entries) == 100 and len(set(entries)) == 100


def test_specify_carries_rise_then_fall(tmp_path):
    # row 2 (0.174 ns), column 2 (0.039 pF) of the case file: cell_rise 0.1988, cell_fall 0.1377
    assert verilog.write(CASE, ["rdx12t_inv_1"], tmp_path) == ["rdx12t_inv_1"]
    text = (tmp_path / "rdx12t_inv_1.v").read_text()
    assert "    (A => Y) = (0.1988, 0.1377);\n" in text
    assert "  assign Y = ~A;\n" in text
    assert "0.174 ns and a load of 0.039 pF" in text


@pytest.mark.parametrize("index_1, index_2", [
    ("0.001, 0.039, 0.108, 0.18, 0.3", "0.0186, 0.174, 0.6408, 1.263, 2.5074"),
    ("0.0186, 0.175, 0.6408, 1.263, 2.5074", "0.001, 0.039, 0.108, 0.18, 0.3"),
    ("0.0186, 0.174, 0.6408, 1.263, 2.5074", "0.001, 0.039, 0.108, 0.18"),
])
def test_table_on_another_index_fails(index_1, index_2):
    parsed = library()
    table = timing(parsed).one("cell_fall")
    table.complex["index_1"] = [[index_1]]
    table.complex["index_2"] = [[index_2]]
    with pytest.raises(VerilogError, match="cell_fall of A is not on the library's index"):
        verilog.model("rdx12t_inv_1", parsed)


def test_cell_missing_from_the_liberty_fails():
    with pytest.raises(VerilogError, match="no cell rdx12t_tiehi"):
        verilog.model("rdx12t_tiehi", library())


def test_unknown_cell_fails():
    with pytest.raises(VerilogError, match="unknown cell nokit_inv"):
        verilog.model("nokit_inv", library())


def test_function_that_disagrees_fails():
    text = CASE.read_text().replace('function : "!A";', 'function : "A";')
    with pytest.raises(VerilogError, match="function 'A', not '!A'"):
        verilog.model("rdx12t_inv_1", library(text))


def test_function_spelt_otherwise_is_the_same():
    text = CASE.read_text().replace('function : "!A";', "function : \"A'\";")
    assert "  assign Y = ~A;\n" in verilog.model("rdx12t_inv_1", library(text))


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(VerilogError, match="missing"):
        verilog.write(tmp_path / "nokit.lib", ["rdx12t_inv_1"], tmp_path / "verilog")


def test_conditional_arc_gets_an_if():
    text = CASE.read_text().replace('related_pin : "A";', 'related_pin : "A";\n        when : "!A";', 1)
    assert "    if (~A) (A => Y) = (0.1988, 0.1377);\n" in verilog.model("rdx12t_inv_1", library(text))
