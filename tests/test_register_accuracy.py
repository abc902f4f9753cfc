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
