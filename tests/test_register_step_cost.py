import importlib.util
from pathlib import Path

import pytest

PATH = Path(__file__).resolve().parent.parent / "study" / "register_step_cost" / "run.py"
spec = importlib.util.spec_from_file_location("register_step_cost", PATH)
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

GOOD = """tranline tran 1p 5n 0 1p
clkq                =  1.622e-10 targ=  1.672e-09 trig=  1.510e-09
tend 5e-09
Total analysis time (seconds) = 3.55
"""


def test_whole_run_is_ok():
    found = study.transients(GOOD)
    assert found == [{"tran": "tran 1p 5n 0 1p", "tend": 5e-09, "analysis": 3.55, "clkq": 1.622e-10}]
    assert study.status(0, GOOD, found, 5e-9, 1) == "ok"


def test_timestep_too_small_is_a_stop():
    text = GOOD.replace("tend 5e-09", "doAnalyses: TRAN:  Timestep too small; time = 2.1e-09\ntend 2.1e-09")
    assert study.status(1, text, study.transients(text), 5e-9, 1).startswith("stopped: timestep too small")


def test_run_ending_short_is_a_stop():
    text = GOOD.replace("tend 5e-09", "tend 4.99e-09")
    assert study.status(0, text, study.transients(text), 5e-9, 1).startswith("stopped: tran 1p 5n 0 1p ended")


def test_truncated_log_is_a_stop():
    text = GOOD.split("tend")[0]
    assert study.status(0, text, study.transients(text), 5e-9, 1).startswith("stopped")


def test_missing_transient_is_a_stop():
    assert study.status(0, GOOD, study.transients(GOOD), 5e-9, 2) == "stopped: 1 of 2 transients"


def test_nonzero_exit_is_a_stop():
    assert study.status(1, GOOD, study.transients(GOOD), 5e-9, 1) == "stopped: exit 1"


def test_garbled_log_has_no_transient():
    assert study.transients("ngspice: garbage\n\x00\x01") == []
    assert study.status(0, "garbage", [], 5e-9, 1) == "stopped: 0 of 1 transients"


def test_failed_measure_is_not_a_stop():
    text = GOOD.replace("clkq                =  1.622e-10 targ=  1.672e-09 trig=  1.510e-09",
                        "Error: measure  clkq  (WHEN) : out of interval")
    found = study.transients(text)
    assert found[0]["clkq"] is None
    assert study.status(0, text, found, 5e-9, 1) == "ok"


@pytest.mark.parametrize("text, value", [("5n", 5e-9), ("1p", 1e-12)])
def test_seconds(text, value):
    assert study.seconds(text) == pytest.approx(value)
