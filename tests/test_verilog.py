from pathlib import Path

import pytest

from rdx12t import liberty, logic, verilog
from rdx12t.verilog import VerilogError

from charcases import CORNER, edit_arc, undrawn, write_results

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


# sense of S from A, by hand, keyed by (B, CI)
S_FROM_A = {(0, 0): "positive", (0, 1): "negative", (1, 0): "negative", (1, 1): "positive"}


def adder_model(tmp_path, monkeypatch):
    undrawn(monkeypatch, "rdx12t_fa_1")
    runs = write_results(tmp_path / "char", "rdx12t_fa_1")
    for (b, ci), sense in S_FROM_A.items():
        edit_arc(runs, "rdx12t_fa_1", "A", "S", "rise", {"B": b, "CI": ci},
                 delay_ns=0.31 if sense == "positive" else 0.9)
    path = liberty.write(CORNER, ["rdx12t_fa_1"], runs, tmp_path / "lib")
    return verilog.model("rdx12t_fa_1", liberty.parse(path.read_text()))


def test_split_arc_gets_one_if_for_each_sense(tmp_path, monkeypatch):
    # fall of S from A is the synthetic 1 + 0.5 + 0.1 + 0.01 + 0.005 at slew index 1, load index 1
    text = adder_model(tmp_path, monkeypatch)
    assert "    if (((~B & ~CI) | (B & CI))) (A => S) = (0.3100, 1.6150);\n" in text
    assert "    if (((~B & CI) | (B & ~CI))) (A => S) = (0.9000, 1.6150);\n" in text
    assert text.count("(A => CO)") == 1 and "    (A => CO) = (" in text


def test_split_conditions_cover_each_side_state_once(tmp_path, monkeypatch):
    text = adder_model(tmp_path, monkeypatch)
    paths = [line.strip() for line in text.splitlines() if "(A => S)" in line]
    assert len(paths) == 2
    for (b, ci), sense in S_FROM_A.items():
        allowed = []
        for path in paths:
            condition = path[len("if ("):path.index(") (A => S)")].replace("~", "!")
            if logic.evaluate(logic.parse(condition), {"B": b, "CI": ci}):
                allowed.append(path)
        assert len(allowed) == 1, (b, ci)
        assert ("0.3100" if sense == "positive" else "0.9000") in allowed[0]
