import json
import math
import os
import shutil
from pathlib import Path

import pytest

from charcases import write_results
from rdx12t import cells, characterise, liberty, logic
from rdx12t import corners as corner_table
from rdx12t.cells import CellSpec, Pin
from rdx12t.characterise import CharError
from rdx12t.corners import LOADS_PF, SLEWS_NS
from rdx12t.measure import MeasureError, NotSettled

CASES = Path(__file__).resolve().parent / "cases"
CORNER = "typ_1p20V_25C"


def test_unknown_cell_fails(capsys):
    assert characterise.main(["run", CORNER, "nokit_inv", "leakage"]) == 1
    assert "unknown cell nokit_inv" in capsys.readouterr().err


def test_ports_of_the_subcircuit():
    assert characterise.subcircuit_ports(CASES / "rdx12t_inv_1.spice", "rdx12t_inv_1") == ["A", "Y", "VDD", "VSS"]


def test_netlist_without_the_subcircuit_fails(tmp_path):
    netlist = tmp_path / "rdx12t_inv_1.spice"
    netlist.write_text(".subckt nokit_inv A Y VDD VSS\n.ends nokit_inv\n")
    with pytest.raises(CharError, match="no subcircuit rdx12t_inv_1"):
        characterise.subcircuit_ports(netlist, "rdx12t_inv_1")


@pytest.mark.parametrize("ports", ["A Y VDD", "A Y VDD VSS B"])
def test_subcircuit_with_other_ports_fails(tmp_path, ports):
    netlist = tmp_path / "rdx12t_inv_1.spice"
    netlist.write_text(f".subckt rdx12t_inv_1 {ports}\n.ends\n")
    with pytest.raises(CharError, match="has ports"):
        characterise.subcircuit_ports(netlist, "rdx12t_inv_1")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CharError, match="missing; run signoff extract for rdx12t_inv_1"):
        characterise.subcircuit_ports(tmp_path / "rdx12t_inv_1.spice", "rdx12t_inv_1")


def test_netlist_without_the_subcircuit_fails_the_run(tmp_path, monkeypatch, capsys):
    (tmp_path / "rdx12t_inv_1.spice").write_text(".subckt nokit_inv A Y VDD VSS\n.ends nokit_inv\n")
    monkeypatch.setattr(characterise, "EXTRACTED", tmp_path)
    monkeypatch.setattr(characterise, "OUT", tmp_path / "char")
    assert characterise.main(["run", CORNER, "rdx12t_inv_1", "leakage"]) == 1
    assert "no subcircuit rdx12t_inv_1" in capsys.readouterr().err


def test_inverter_leakage(tmp_path, monkeypatch):
    # run() names the netlist relative to ROOT, so ROOT moves with the copies
    extracted = tmp_path / "build" / "extracted"
    extracted.mkdir(parents=True)
    shutil.copy(CASES / "rdx12t_inv_1.spice", extracted)
    monkeypatch.setattr(characterise, "ROOT", tmp_path)
    monkeypatch.setattr(characterise, "EXTRACTED", extracted)
    monkeypatch.setattr(characterise, "OUT", tmp_path / "build" / "char")

    assert characterise.main(["run", CORNER, "rdx12t_inv_1", "leakage"]) == 0
    result = json.loads((tmp_path / "build" / "char" / CORNER / "rdx12t_inv_1" / "leakage" / "result.json").read_text())
    assert result["runs"] == 1 and result["session"] == "leakage"
    assert [(state["inputs"], state["outputs"]) for state in result["states"]] == [
        ({"A": 0}, {"Y": 1}), ({"A": 1}, {"Y": 0})]
    for state in result["states"]:
        assert 1e-12 < state["power_w"] < 1e-9


# fake ngspice

def fake_ngspice(folder, body):
    counter = folder / "count"
    script = folder / "bin" / "ngspice"
    script.parent.mkdir()
    script.write_text(f"#!/bin/sh\necho run >> {counter}\n{body}\n")
    script.chmod(0o755)
    return script.parent, counter


def runs(counter):
    return len(counter.read_text().splitlines())


@pytest.mark.parametrize("body, message", [
    ("echo 'doAnalyses: TRAN:  Timestep too small'\nexit 0", "Timestep too small"),
    ("exit 1", "exited with 1"),
])
def test_failing_run_is_tried_twice(tmp_path, monkeypatch, body, message):
    folder, counter = fake_ngspice(tmp_path, body)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    with pytest.raises(CharError, match=f"{message} in 2 runs"):
        characterise.ngspice(tmp_path / "run", "* deck\n.end\n")
    assert runs(counter) == 2
    assert sorted(path.name for path in (tmp_path / "run").glob("ngspice.*.log")) == ["ngspice.1.log", "ngspice.2.log"]


def test_second_run_that_passes_is_kept(tmp_path, monkeypatch):
    folder, counter = fake_ngspice(tmp_path, f"[ $(wc -l < {tmp_path / 'count'}) -ge 2 ] || exit 1\necho 'leak_before = 1e-11'")
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    cpu, attempt, text = characterise.ngspice(tmp_path / "run", "* deck\n.end\n")
    assert attempt == 2 and runs(counter) == 2
    assert "leak_before = 1e-11" in text


def test_makefile_lists_every_session():
    text = characterise.makefile(["rdx12t_inv_1", "rdx12t_tiehi"], [CORNER, "slow_1p08V_125C"])
    for corner in (CORNER, "slow_1p08V_125C"):
        listed = next(line for line in text.splitlines() if line.startswith(f"RESULTS_{corner} := ")).split()[2:]
        assert listed == [f"build/char/{corner}/{cell}/{name}/result.json" for cell, name in (
            ("rdx12t_inv_1", "leakage"), ("rdx12t_inv_1", "A-Y-rise"), ("rdx12t_inv_1", "A-Y-fall"),
            ("rdx12t_tiehi", "leakage"))]
        for target in listed:
            cell, name = target.split("/")[3:5]
            assert f"{target}: build/extracted/{cell}.spice $(CHARACTERISER)\n" in text
            assert f"\t$(PYTHON) -m rdx12t.characterise run {corner} {cell} {name}\n" in text


# deck settings

def test_deck_needs_a_step_for_each_load():
    with pytest.raises(CharError, match="5 maximum steps"):
        characterise.Deck((5e-12,) * 4, 0.4e-9, 24e-9 / 1e-12)


@pytest.mark.parametrize("steps, base", [((5e-12, 10e-12, 0.0, 20e-12, 20e-12), 0.4e-9), ((5e-12,) * 5, 0.0)])
def test_deck_with_a_zero_step_or_window_fails(steps, base):
    with pytest.raises(CharError, match="positive"):
        characterise.Deck(steps, base, 24e-9 / 1e-12)


@pytest.mark.parametrize("steps, base", [((5e-12, math.inf, 20e-12, 20e-12, 20e-12), 0.4e-9),
                                         ((5e-12,) * 5, math.nan), ((5e-12,) * 5, "0.4n")])
def test_deck_with_a_step_or_window_that_is_no_number_fails(steps, base):
    with pytest.raises(CharError, match="finite numbers"):
        characterise.Deck(steps, base, 24e-9 / 1e-12)


def test_window_by_hand():
    # 0.6 ns of 20 to 80 % is a 1 ns ramp; 50 ps + 1 ns + 0.4 ns + 24 ns/pF x 0.1 pF
    ramp, stop = characterise.DECK.window(0.6e-9, 0.1e-12)
    assert ramp == pytest.approx(1e-9) and stop == pytest.approx(3.85e-9)


# a point settling past its window

SLOW_RC = 6.26e3


@pytest.fixture
def slow_inv(tmp_path, monkeypatch):
    """An inverter whose output settles through a resistor: 4.6 RC to 1 %, against a window that grows by
    24 ns/pF, so at 6.26 kohm only the heavy loads at fast slews settle past the window."""
    name = "slow_inv"
    pins = (Pin("A", "INPUT"), Pin("Y", "OUTPUT", function="!A")) + cells.SUPPLIES
    monkeypatch.setitem(cells.CELLS, name, CellSpec(name, cells.draw_inv_1, pins, "CORE"))
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    monkeypatch.setattr(characterise, "EXTRACTED", extracted)
    monkeypatch.setattr(characterise, "OUT", tmp_path / "char")

    def netlist(resistance):
        text = (CASES / "slow_inv.spice").read_text().replace("r=6.26k", f"r={resistance:g}")
        (extracted / f"{name}.spice").write_text(text)
    return netlist


def test_point_settling_past_its_window_runs_once_more(slow_inv):
    slow_inv(SLOW_RC)
    result = json.loads(characterise.run(CORNER, "slow_inv", "A-Y-fall").read_text())
    reruns = {(rerun["slew_ns"], rerun["load_pf"]): rerun for rerun in result["reruns"]}

    # 4.6 RC at 0.3 pF is 8.65 ns against 7.6 ns plus half the ramp
    assert (SLEWS_NS[0], LOADS_PF[-1]) in reruns
    assert (SLEWS_NS[-1], LOADS_PF[-1]) not in reruns
    assert all(load > 0.039 for _, load in reruns)
    for rerun in reruns.values():
        assert rerun["longer_stop_ns"] == pytest.approx(2 * rerun["stop_ns"])
        assert "not settled" in rerun["reason"]

    # the rerun point against RC ln 2 and RC ln 4
    tau = SLOW_RC * LOADS_PF[-1] * 1e-12 * 1e9
    assert result["delay_ns"][0][-1] == pytest.approx(tau * math.log(2), rel=0.01)
    assert result["transition_ns"][0][-1] == pytest.approx(tau * math.log(4), rel=0.01)


def doubled_edge():
    """The resistance at which the output at 0.0186 ns and 0.3 pF is within 1 % of its rail exactly at the
    doubled stop: the switch is at the ramp's middle, and 1 % takes RC ln 100."""
    ramp, stop = characterise.DECK.window(SLEWS_NS[0] * 1e-9, LOADS_PF[-1] * 1e-12)
    after_switch = 2 * stop - (characterise.EDGE_START + ramp / 2)
    return after_switch / (math.log(100) * LOADS_PF[-1] * 1e-12)


def test_point_settling_just_inside_twice_its_window_passes(slow_inv):
    slow_inv(0.97 * doubled_edge())
    result = json.loads(characterise.run(CORNER, "slow_inv", "A-Y-fall").read_text())
    assert (SLEWS_NS[0], LOADS_PF[-1]) in {(rerun["slew_ns"], rerun["load_pf"]) for rerun in result["reruns"]}


def test_point_settling_past_twice_its_window_fails(slow_inv):
    slow_inv(1.03 * doubled_edge())
    with pytest.raises(CharError, match="slew 0.0186 ns load 0.3 pF.*also with its stop time doubled"):
        characterise.run(CORNER, "slow_inv", "A-Y-fall")
    assert not (characterise.OUT / CORNER / "slow_inv" / "A-Y-fall" / "result.json").exists()


def test_rerun_that_stops_is_tried_twice_then_fails(slow_inv, monkeypatch):
    slow_inv(SLOW_RC)
    real = characterise.ngspice

    def stopping(folder, deck, name="deck", **names):
        if name == "rerun":
            deck = deck.replace(".control", ".include nokit_missing.spice\n.control", 1)
        return real(folder, deck, name, **names)

    monkeypatch.setattr(characterise, "ngspice", stopping)
    with pytest.raises(CharError, match="rerun.cir: ngspice exited with 1 in 2 runs"):
        characterise.run(CORNER, "slow_inv", "A-Y-fall")
    folder = characterise.OUT / CORNER / "slow_inv" / "A-Y-fall"
    assert sorted(path.name for path in folder.glob("rerun.*.log")) == ["rerun.1.log", "rerun.2.log"]
    assert not (folder / "result.json").exists()


def test_output_off_its_rail_before_the_edge_fails_without_a_rerun(tmp_path, monkeypatch):
    name = "stuck_inv"
    pins = (Pin("A", "INPUT"), Pin("Y", "OUTPUT", function="!A")) + cells.SUPPLIES
    monkeypatch.setitem(cells.CELLS, name, CellSpec(name, cells.draw_inv_1, pins, "CORE"))
    shutil.copy(CASES / "stuck_inv.spice", tmp_path)
    monkeypatch.setattr(characterise, "EXTRACTED", tmp_path)
    monkeypatch.setattr(characterise, "OUT", tmp_path / "char")
    with pytest.raises(MeasureError, match="when the input edge starts") as error:
        characterise.run(CORNER, name, "A-Y-rise")
    assert not isinstance(error.value, NotSettled)
    assert not list((tmp_path / "char" / CORNER / name / "A-Y-rise").glob("rerun*"))


def test_stale_rerun_files_go_before_a_session(slow_inv):
    slow_inv(1e3)
    folder = characterise.OUT / CORNER / "slow_inv" / "A-Y-fall"
    folder.mkdir(parents=True)
    (folder / "rerun.1.log").write_text("from an earlier run\n")
    result = json.loads(characterise.run(CORNER, "slow_inv", "A-Y-fall").read_text())
    assert result["reruns"] == [] and not list(folder.glob("rerun*"))


# inputs outside an output's function

@pytest.fixture
def adder_with_clear(monkeypatch):
    name = "sample_faclr"
    pins = (Pin("A", "INPUT"), Pin("B", "INPUT"), Pin("CI", "INPUT"), Pin("CLR", "INPUT", held_at=0),
            Pin("CO", "OUTPUT", function="(A&B)|(A&CI)|(B&CI)"), Pin("P", "OUTPUT", function="A^B^CI"),
            Pin("S", "OUTPUT", function="(A^B^CI)&!CLR")) + cells.SUPPLIES
    monkeypatch.setitem(cells.CELLS, name, CellSpec(name, cells.draw_inv_1, pins, "CORE"))
    return name, pins


def test_input_outside_the_function_is_held_at_its_level(adder_with_clear, tmp_path):
    name, pins = adder_with_clear
    jobs = [job for job in characterise.sessions(CORNER, name) if job.arc]

    # CO: 3 inputs x 2 side states; P: 3 x 4; S: 3 x 4 with CLR low, and CLR in 4 states
    outputs = [job.arc.output for job in jobs]
    assert (outputs.count("CO"), outputs.count("P"), outputs.count("S")) == (12, 24, 32)
    for job in jobs:
        named = logic.pins_of(logic.parse(next(pin.function for pin in pins if pin.name == job.arc.output)))
        assert {pin for pin, _ in job.arc.side} | {job.arc.related} == named
        assert job.held == (() if "CLR" in named else (("CLR", 0),))
        assert ("CLR" in job.name) == ("CLR" in named)

    # every input of the deck has a source, CLR at 0 V where the function leaves it out
    corner = corner_table.corner(CORNER)
    ports = ["A", "B", "CI", "CLR", "CO", "P", "S", "VDD", "VSS"]
    for job in jobs:
        deck = characterise.arc_deck(job, corner, "netlist.spice", ports, [])
        sources = {line.split()[1]: line for line in deck.splitlines() if line.startswith(("vpin_", "vdrive "))}
        assert set(sources) == {"a", "b", "ci", "clr"}
        if job.held:
            assert sources["clr"] == "vpin_clr clr 0 0"
        assert "1e12" not in deck

    # no when term names CLR for CO or P
    folder = write_results(tmp_path / "char", name)
    library = liberty.parse("library (test) {\n" + "\n".join(liberty.cell_lines(CORNER, name, folder)) + "\n}\n")
    cell = library.one("cell", name)
    for output in ("CO", "P"):
        for timing in cell.one("pin", output).find("timing"):
            assert "CLR" not in timing.attributes.get("when", "")
    assert any("CLR" in timing.attributes.get("when", "") for timing in cell.one("pin", "S").find("timing"))


def test_input_outside_the_function_without_a_level_fails(adder_with_clear, monkeypatch):
    name, pins = adder_with_clear
    pins = tuple(Pin("CLR", "INPUT") if pin.name == "CLR" else pin for pin in pins)
    monkeypatch.setitem(cells.CELLS, name, CellSpec(name, cells.draw_inv_1, pins, "CORE"))
    with pytest.raises(CharError, match="CLR is not in the function of CO"):
        characterise.sessions(CORNER, name)


def test_level_on_an_input_that_every_function_names_is_checked(monkeypatch):
    name = "sample_inv"
    pins = (Pin("A", "INPUT", held_at=7), Pin("Y", "OUTPUT", function="!A")) + cells.SUPPLIES
    monkeypatch.setitem(cells.CELLS, name, CellSpec(name, cells.draw_inv_1, pins, "CORE"))
    with pytest.raises(CharError, match="A is held at 7"):
        characterise.sessions(CORNER, name)


def test_level_on_an_output_fails(monkeypatch):
    name = "sample_inv"
    pins = (Pin("A", "INPUT"), Pin("Y", "OUTPUT", function="!A", held_at=0)) + cells.SUPPLIES
    monkeypatch.setitem(cells.CELLS, name, CellSpec(name, cells.draw_inv_1, pins, "CORE"))
    with pytest.raises(CharError, match="Y states a level to hold it at, but it is not an input"):
        characterise.sessions(CORNER, name)


def test_input_that_no_function_names_fails(monkeypatch):
    # no session would drive EN, so it would have no capacitance
    name = "sample_inv"
    pins = (Pin("A", "INPUT"), Pin("EN", "INPUT", held_at=1), Pin("Y", "OUTPUT", function="!A")) + cells.SUPPLIES
    monkeypatch.setitem(cells.CELLS, name, CellSpec(name, cells.draw_inv_1, pins, "CORE"))
    with pytest.raises(CharError, match="no output's function names input EN"):
        characterise.sessions(CORNER, name)


@pytest.mark.parametrize("level", ["0", "low", 2, -1, 0.0, True, None])
def test_garbled_level_fails(adder_with_clear, monkeypatch, level):
    name, pins = adder_with_clear
    pins = tuple(Pin("CLR", "INPUT", held_at=level) if pin.name == "CLR" else pin for pin in pins)
    monkeypatch.setitem(cells.CELLS, name, CellSpec(name, cells.draw_inv_1, pins, "CORE"))
    with pytest.raises(CharError, match="CLR"):
        characterise.sessions(CORNER, name)


def test_library_cells_keep_their_sessions():
    # every input of today's cells is in every function
    counts = {cell: len(characterise.sessions(CORNER, cell)) for cell in ("rdx12t_inv_1", "rdx12t_xor2_1", "rdx12t_fa_1")}
    assert counts == {"rdx12t_inv_1": 3, "rdx12t_xor2_1": 9, "rdx12t_fa_1": 37}
    assert all(not job.held for cell in counts for job in characterise.sessions(CORNER, cell))


# budget

def test_budget_sums_cpu_and_names_each_rerun(tmp_path):
    folder = write_results(tmp_path / "char", "rdx12t_inv_1")
    path = folder / CORNER / "rdx12t_inv_1" / "A-Y-rise" / "result.json"
    result = json.loads(path.read_text())
    result["cpu_s"] = 2.5
    result["reruns"] = [{"slew_ns": 0.0186, "load_pf": 0.3}]
    path.write_text(json.dumps(result))

    text = characterise.budget(["rdx12t_inv_1"], [CORNER], folder)
    assert text.splitlines() == [
        f"{CORNER}: 3 sessions, cpu 3.8 s, wall 3.0 s summed over the sessions, points run again at twice the stop time: 1",
        "  rdx12t_inv_1: 3 sessions, cpu 3.8 s",
        "  rerun: rdx12t_inv_1 A-Y-rise at 0.0186 ns, 0.3 pF"]


@pytest.mark.parametrize("edit", ["missing", "garbled", "no reruns"])
def test_budget_of_a_missing_or_garbled_session_fails(tmp_path, edit):
    folder = write_results(tmp_path / "char", "rdx12t_inv_1")
    path = folder / CORNER / "rdx12t_inv_1" / "A-Y-fall" / "result.json"
    if edit == "missing":
        path.unlink()
    elif edit == "garbled":
        path.write_text("{\"cpu_s\": ")
    else:
        result = json.loads(path.read_text())
        del result["reruns"]
        path.write_text(json.dumps(result))
    with pytest.raises(CharError, match="A-Y-fall"):
        characterise.budget(["rdx12t_inv_1"], [CORNER], folder)
