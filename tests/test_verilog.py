import re
import subprocess
from pathlib import Path

import pytest

from rdx12t import liberty, logic, verilog
from rdx12t.verilog import VerilogError

from charcases import CORNER, edit_arc, undrawn, write_results
from test_regliberty import DETFF
from test_regliberty import write_results as write_register_results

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


# the dual-edge register, written from a Liberty of made-up measurements

def register_model(tmp_path, monkeypatch, change=None):
    undrawn(monkeypatch, DETFF.cell)
    runs = write_register_results(tmp_path / "char", DETFF)
    text = liberty.write(CORNER, [DETFF.cell], runs, tmp_path / "lib").read_text()
    if change:
        changed = change(text)
        assert changed != text
        text = changed
    return verilog.model(DETFF.cell, library(text))


def test_register_stores_d_at_both_clock_edges(tmp_path, monkeypatch):
    text = register_model(tmp_path, monkeypatch)
    assert "  reg IQ;\n\n  always @(posedge CLK or negedge CLK)\n    IQ <= D;\n  assign Q = IQ;\n" in text
    assert "a data slew and a clock slew of 0.51636 ns" in text


def test_register_specify_of_each_clock_edge(tmp_path, monkeypatch):
    # made-up entries at slew index 1 and load index 1: 0.15 + 0.1 + 0.5, plus 0.02 for Q falling and 0.04 for
    # the falling clock; constraints at index 1 of both slews: setup 0.06 + 0.03 + 0.005 and hold
    # -0.02 - 0.01 + 0.02, D falling adds 0.01 to setup and takes 0.004 from hold, the falling clock 0.002 and 0.002
    text = register_model(tmp_path, monkeypatch)
    specify = text[text.index("  specify\n"):text.index("  endspecify\n")].splitlines()[1:]
    assert specify == [
        "    (posedge CLK => (Q : D)) = (0.7500, 0.7700);",
        "    (negedge CLK => (Q : D)) = (0.7900, 0.8100);",
        "    $setuphold(posedge CLK, posedge D, 0.0950, -0.0100);",
        "    $setuphold(posedge CLK, negedge D, 0.1050, -0.0140);",
        "    $setuphold(negedge CLK, posedge D, 0.0970, -0.0120);",
        "    $setuphold(negedge CLK, negedge D, 0.1070, -0.0160);",
    ]


def test_register_model_takes_d_at_each_edge_in_icarus(tmp_path, monkeypatch):
    model = tmp_path / f"{DETFF.cell}.v"
    model.write_text(register_model(tmp_path, monkeypatch))
    bench = tmp_path / "bench.v"
    bench.write_text(BENCH)
    run = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "bench.vvp"), str(bench), str(model)],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    run = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert re.findall(r"^Q (\w)$", run.stdout, re.M) == ["x", "1", "1", "0", "0", "1", "1", "1", "0"]


def after(mark, text, old, new):
    """The text with the first old after mark replaced."""
    start = text.index(mark)
    return text[:start] + text[start:].replace(old, new, 1)


# each step sets CLK and D and then shows Q; D moves only while CLK stands still
BENCH = """`timescale 1ns/1ps
module bench;
  reg clk = 0, d = 1;
  wire q;
  rdx12t_detff6_1 dut(.CLK(clk), .D(d), .Q(q));
  task show; begin #5 $display("Q %b", q); end endtask
  initial begin
    show;
    clk = 1; show;
    d = 0; show;
    clk = 0; show;
    d = 1; show;
    clk = 1; show;
    clk = 0; show;
    d = 0; show;
    clk = 1; show;
    $finish;
  end
endmodule
"""


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("R H : - : H", "R H : - : L"), "cannot model the statetable row 'R H : - : L'"),
    (lambda text: text.replace("F L : - : L", "F L : - : N"), "cannot model the statetable row"),
    (lambda text: text.replace("R L : - : L", "F L : - : L"), "does not store both levels"),
    (lambda text: text.replace("R L : - : L", "@").replace("L - : - : N", "R L : - : L").replace("@", "L - : - : N"),
     "comes after a level row"),
    (lambda text: text.replace("H - : - : N", "L - : - : N"), "does not store both levels"),
    (lambda text: text.replace('statetable ("CLK D", "IQ")', 'statetable ("CLK D Q", "IQ")'),
     "not a clock, a data pin and one node"),
    (lambda text: text.replace('function : "IQ"', 'function : "D"'), "not the statetable's node IQ"),
    (lambda text: text.replace("timing_type : rising_edge", "timing_type : falling_edge"),
     "has two falling_edge groups"),
    (lambda text: text.replace("timing_type : setup_falling", "timing_type : setup_rising"),
     "D has two setup_rising groups"),
    (lambda text: text.replace("timing_type : hold_falling", "timing_type : recovery_falling"),
     "D has no hold_falling group of CLK"),
    (lambda text: after("timing_type : setup_falling", text, 'index_2 ("0.0186, 0.51636, 2.5074")',
                        'index_2 ("0.0186, 0.6408, 2.5074")'),
     "rise_constraint of setup_falling is not on the constraint index"),
    (lambda text: text.replace('statetable ("CLK D", "IQ")', "ff (IQ, IQN)"), "no model is written for a ff group"),
])
def test_register_liberty_that_cannot_be_modelled_fails(tmp_path, monkeypatch, change, message):
    with pytest.raises(VerilogError, match=re.escape(message)):
        register_model(tmp_path, monkeypatch, change)


def test_register_arcs_of_one_edge_fail(tmp_path, monkeypatch):
    def one_edge(text):
        start = text.index("      timing () {\n        related_pin : \"CLK\";\n        timing_sense : non_unate;\n"
                           "        timing_type : falling_edge;")
        end = text.index("      internal_power", start)
        return text[:start] + text[end:]

    with pytest.raises(VerilogError, match="clocked on rise, the statetable on rise and fall"):
        register_model(tmp_path, monkeypatch, one_edge)
