import json
import os
import shutil
from pathlib import Path

import pytest

from rdx12t import characterise
from rdx12t.characterise import CharError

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
