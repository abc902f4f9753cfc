import importlib.util
import math
from pathlib import Path

import pytest

PATH = Path(__file__).resolve().parent.parent / "study" / "register_accuracy.py"
spec = importlib.util.spec_from_file_location("register_accuracy", PATH)
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)


def row(kind, chosen, reference, corner="typ_1p20V_25C"):
    return study.Row(corner, kind, "Q rise", "clk 0.0186 ns, 0.001 pF", chosen, reference, 1.0, 5.0)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_difference_in_either_order(order):
    small = row("delay", 0.1350, 0.1349)
    large = row("delay", 1.2990, 1.3010, corner="slow_1p08V_125C")
    setup = row("setup", 0.171, 0.170)
    found = study.largest([small, large, setup][::order])
    assert found["delay"] is large
    assert found["setup"] is setup
    assert study.difference_ps(large) == pytest.approx(-2.0)


@pytest.mark.parametrize("chosen, reference", [(None, 0.1), (0.1, None), ("0.1", 0.1), (math.nan, 0.1),
                                               (0.1, math.inf)])
def test_missing_or_garbled_value_fails(chosen, reference):
    with pytest.raises(study.StudyError):
        study.largest([row("delay", 0.1, 0.1), row("delay", chosen, reference)])


def test_missing_result_fails(tmp_path):
    with pytest.raises(study.StudyError, match="missing"):
        study.read_result(tmp_path / "result.json", ("delay",))


@pytest.mark.parametrize("text", ['{"values": {"delay": 0.1', '{"values": {"delay": "fast"}, "cpu_s": 1}',
                                  '{"values": {"transition": 0.1}, "cpu_s": 1}', '{"values": {"delay": 0.1}}',
                                  "\x00\x01"])
def test_garbled_result_fails(tmp_path, text):
    path = tmp_path / "result.json"
    path.write_text(text)
    with pytest.raises(study.StudyError):
        study.read_result(path, ("delay",))


def test_whole_result_reads(tmp_path):
    path = tmp_path / "result.json"
    path.write_text('{"values": {"delay": 0.1346, "transition": 0.0172}, "window_ns": 1.056, "cpu_s": 0.9}')
    assert study.read_result(path, ("delay", "transition"))["values"]["delay"] == 0.1346


def fake_launch(stops):
    def launch(run):
        if run.setting == "reference" and run.point in stops:
            return None, f"{run.corner} {run.name}: ngspice stopped: Timestep too small"
        if run.setting == "reference" and run.point == "broken":
            return None, f"{run.corner} {run.name}: Q did not settle"
        value = 0.2 if run.setting == "chosen" else 0.1999
        kinds = study.KINDS[run.table]
        return {"values": {kind: value for kind in kinds}, "window_ns": 2.0, "cpu_s": 1.0}, None
    return launch


def test_stopped_reference_runs_again_at_the_finer_step(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(study, "launch", fake_launch({"largest"}))
    monkeypatch.setattr(study.register, "register", lambda cell: type("Reg", (), {"netlist": PATH})())
    assert study.study() == 0
    printed = capsys.readouterr().out
    assert "run again at 2 ps" in printed
    steps = {line.split()[-1] for line in printed.splitlines() if "largest" in line or "2.5074" in line}
    assert "2" in steps


def test_reference_that_fails_otherwise_fails_the_study(monkeypatch, capsys):
    monkeypatch.setattr(study, "launch", fake_launch(set()))
    monkeypatch.setattr(study, "runs", lambda: [study.Run("typ_1p20V_25C", "setup", "rise", "smallest", "chosen"),
                                                study.Run("typ_1p20V_25C", "setup", "rise", "broken", "reference")])
    monkeypatch.setattr(study.register, "register", lambda cell: type("Reg", (), {"netlist": PATH})())
    assert study.study() == 1
    assert "Q did not settle" in capsys.readouterr().out
