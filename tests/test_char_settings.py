import copy
import importlib.util
import json
import math
from pathlib import Path

import pytest

from rdx12t.characterise import EDGE_START
from rdx12t.corners import LOADS_PF, SLEWS_NS
from rdx12t.measure import Wave

PATH = Path(__file__).resolve().parent.parent / "study" / "char_settings.py"
spec = importlib.util.spec_from_file_location("char_settings", PATH)
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

KEYS = ("delay_ns", "transition_ns", "energy_pj", "capacitance_pf")


def result(delay=0.1, transition=0.05, energy=0.002, capacitance=0.0015, cpu=1.0, reruns=(), points=100):
    values = {"delay_ns": delay, "transition_ns": transition, "energy_pj": energy, "capacitance_pf": capacitance}
    tables = {key: [[value] * 5 for _ in range(5)] for key, value in values.items()}
    return dict(tables, cpu_s=cpu, reruns=list(reruns), time_points=points)


def with_point(base, key, value, i=2, j=3):
    changed = copy.deepcopy(base)
    changed[key][i][j] = value
    return changed


def errors_at(test, reference, i=2, j=3):
    found = study.compare("rdx12t_inv_1", "A-Y-rise", "typ_1p20V_25C", test, reference)
    return next(error for error in found if (error.where.slew, error.where.load) == (i, j))


def where(load=4, corner="typ_1p20V_25C"):
    return study.Where("rdx12t_inv_1", "A-Y-rise", corner, 0, load)


# bounds

@pytest.mark.parametrize("key, quantity, reference, test, past", [
    # 0.1 ns: 0.5 % and 0.5 ps are the same difference
    ("delay_ns", "delay", 0.1, 0.1005001, True),
    ("delay_ns", "delay", 0.1, 0.0994999, True),
    ("delay_ns", "delay", 0.1, 0.1004999, False),
    # past 0.5 % but within 0.5 ps, and the other way round
    ("delay_ns", "delay", 0.05, 0.0504, False),
    ("delay_ns", "delay", 0.2, 0.2006, False),
    ("delay_ns", "delay", 0.05, 0.0505001, True),
    # 0.1 ns: 1 % and 1 ps are the same difference
    ("transition_ns", "transition", 0.1, 0.1010001, True),
    ("transition_ns", "transition", 0.1, 0.0989999, True),
    ("transition_ns", "transition", 0.1, 0.1009999, False),
    ("transition_ns", "transition", 0.05, 0.0509, False),
    ("transition_ns", "transition", 0.2, 0.2012, False),
])
def test_point_just_past_a_bound(key, quantity, reference, test, past):
    base = result()
    error = errors_at(with_point(base, key, test), with_point(base, key, reference))
    assert study.past_bound(error, quantity) is past
    other = "transition" if quantity == "delay" else "delay"
    assert study.past_bound(error, other) is False


def test_errors_in_each_unit():
    error = errors_at(result(delay=0.1003, energy=0.0021, capacitance=0.00149), result())
    assert error.errors["delay"] == (pytest.approx(0.3), pytest.approx(0.3))
    assert error.errors["energy"] == (pytest.approx(0.1), pytest.approx(5.0))
    assert error.errors["capacitance"] == (pytest.approx(-0.01), pytest.approx(-2 / 3))
    assert error.errors["transition"] == (0.0, 0.0)


def test_negative_reference_keeps_the_sign_of_the_difference():
    error = errors_at(result(delay=-0.0102), result(delay=-0.01))
    assert error.errors["delay"] == (pytest.approx(-0.2), pytest.approx(-2.0))


# worst picks

@pytest.mark.parametrize("order", [1, -1])
def test_largest_in_either_order(order):
    items = [(0.3, "small"), (-0.7, "large"), (0.6, "middle")][::order]
    assert study.largest(items) == (-0.7, "large")


@pytest.mark.parametrize("order", [1, -1])
def test_latest_in_either_order(order):
    items = [(-2e-9, "early"), (1.5e-9, "late"), (1.2e-9, "middle")][::order]
    assert study.latest(items) == (1.5e-9, "late")


@pytest.mark.parametrize("pick", [study.largest, study.latest])
def test_pick_of_nothing_or_not_a_number_fails(pick):
    with pytest.raises(study.StudyError):
        pick([])
    with pytest.raises(study.StudyError):
        pick([(0.1, "a"), (math.nan, "b")])
    with pytest.raises(study.StudyError):
        pick([(0.1, "a"), (None, "b")])


@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_each_worst_over_sessions_in_either_order(order):
    # the larger delay difference in ps is the smaller one in %
    rise_reference = result()
    rise = with_point(with_point(rise_reference, "delay_ns", 0.1004, 1, 1), "energy_pj", 0.0019, 4, 4)
    fall_reference = result(delay=0.05)
    fall = with_point(result(delay=0.05, cpu=2.5, reruns=[{}], points=340), "delay_ns", 0.0503, 0, 0)
    sessions = [("rdx12t_inv_1", "A-Y-rise", "typ_1p20V_25C", rise, rise_reference),
                ("rdx12t_inv_1", "A-Y-fall", "slow_1p08V_125C", fall, fall_reference)]
    summary = study.summarise("flat_10", sessions[::order])
    (delay_ps, at_ps), (delay_percent, at_percent) = summary.worst["delay"]
    assert delay_ps == pytest.approx(0.4) and at_ps.session == "A-Y-rise"
    assert delay_percent == pytest.approx(0.6) and at_percent.session == "A-Y-fall"
    assert summary.worst["energy"][0][0] == pytest.approx(-0.1)
    assert summary.cpu == pytest.approx(3.5)
    assert summary.points == 440
    assert summary.reruns == 1
    assert summary.passed


def test_summary_counts_points_past_each_bound():
    reference = result()
    test = with_point(reference, "delay_ns", 0.1006, 0, 0)
    test = with_point(test, "delay_ns", 0.1007, 4, 4)
    # 1.4 % but 0.7 ps at (2, 2) passes, 2.4 % and 1.2 ps at (1, 1) does not
    test = with_point(test, "transition_ns", 0.0507, 2, 2)
    test["transition_ns"][1][1] = 0.0512
    summary = study.summarise("flat_10", [("rdx12t_inv_1", "A-Y-rise", "typ_1p20V_25C", test, reference)])
    assert [(error.where.slew, error.where.load) for error in summary.past["delay"]] == [(0, 0), (4, 4)]
    assert [(error.where.slew, error.where.load) for error in summary.past["transition"]] == [(1, 1)]
    assert not summary.passed


def summary(setting, points, passed, cpu=10.0):
    past = {"delay": [] if passed else ["a point"], "transition": []}
    return study.Summary(setting, cpu, points, 0, past=past)


@pytest.mark.parametrize("order", [1, -1])
def test_cheapest_passing_setting_in_either_order(order):
    summaries = [summary("reference", 100, True), summary("former", 3000, True), summary("flat_10", 500, False),
                 summary("graded_10_20", 1200, True), summary("graded_5_10_20", 1201, True)]
    assert study.cheapest(summaries[::order]).setting == "graded_10_20"


@pytest.mark.parametrize("order", [1, -1])
def test_cheapest_goes_by_time_points_not_cpu(order):
    summaries = [summary("graded_5_10_20", 1200, True, cpu=40.0), summary("graded_10_20", 1300, True, cpu=37.0)]
    assert study.cheapest(summaries[::order]).setting == "graded_5_10_20"


def test_no_passing_setting():
    assert study.cheapest([summary("reference", 100, True), summary("flat_10", 500, False)]) is None


@pytest.mark.parametrize("order", [1, -1])
def test_least_window_ratio_in_either_order(order):
    deck = study.DECKS["graded_5_10_20"]
    heavy, light = where(load=4), where(load=0)
    # windows of 7.6 ns at 0.3 pF and 0.424 ns at 0.001 pF
    needs = dict([(heavy, 2e-9), (light, 0.2e-9), (where(load=2), -0.1e-9)][::order])
    ratio, at = study.least_ratio(deck, needs)
    assert at == light
    assert ratio == pytest.approx(0.424 / 0.2)


@pytest.mark.parametrize("needs", [{}, {where(): math.nan}, {where(): -1e-9}])
def test_window_ratio_without_a_measured_need_fails(needs):
    with pytest.raises(study.StudyError):
        study.least_ratio(study.DECKS["reference"], needs)


# missing or garbled input

@pytest.mark.parametrize("garble", [
    lambda value: value.pop("delay_ns"),
    lambda value: value.pop("cpu_s"),
    lambda value: value.pop("reruns"),
    lambda value: value.update(transition_ns=[[0.05] * 5 for _ in range(4)]),
    lambda value: value.update(energy_pj=[[0.002] * 4 for _ in range(5)]),
    lambda value: value.update(capacitance_pf=[[0.0015] * 5] * 4 + [[0.0015] * 4 + [None]]),
    lambda value: value.update(delay_ns=[[0.1] * 5] * 4 + [[0.1] * 4 + ["0.1"]]),
    lambda value: value.update(delay_ns=[[0.1] * 5] * 4 + [[0.1] * 4 + [math.nan]]),
    lambda value: value.update(delay_ns=0.1),
    lambda value: value.update(cpu_s=math.inf),
    lambda value: value.pop("time_points"),
    lambda value: value.update(time_points=0),
    lambda value: value.update(time_points=12.5),
    lambda value: value.update(time_points=True),
])
def test_garbled_table_fails_the_comparison(garble):
    test = result()
    garble(test)
    with pytest.raises(study.StudyError):
        study.summarise("flat_10", [("rdx12t_inv_1", "A-Y-rise", "typ_1p20V_25C", test, result())])


def test_garbled_reference_fails_the_comparison():
    reference = result()
    reference.pop("transition_ns")
    with pytest.raises(study.StudyError, match="transition_ns"):
        study.compare("rdx12t_inv_1", "A-Y-rise", "typ_1p20V_25C", result(), reference)


def test_missing_result_fails(tmp_path):
    with pytest.raises(study.StudyError, match="missing"):
        study.read_result(tmp_path / "result.json")


@pytest.mark.parametrize("text", ['{"delay_ns": [[0.1', "\x00\x01", "[]",
                                  json.dumps(dict(result(), delay_ns=[[0.1] * 5] * 6))])
def test_garbled_result_fails(tmp_path, text):
    path = tmp_path / "result.json"
    path.write_text(text)
    with pytest.raises(study.StudyError):
        study.read_result(path)


def test_whole_result_reads(tmp_path):
    path = tmp_path / "result.json"
    path.write_text(json.dumps(result(cpu=4.2)))
    assert study.read_result(path)["cpu_s"] == 4.2


def test_no_sessions_fails():
    with pytest.raises(study.StudyError):
        study.summarise("flat_10", [])


# settling of a hand-made waveform

def ramp_wave(points):
    times = [time * 1e-9 for time, _ in points]
    return Wave(times, {"v(y)": [value for _, value in points]})


RAMP_END = EDGE_START + 0.5e-9


def test_settling_of_a_rising_output_with_overshoot():
    # crosses 0.96 V (80 %) at 0.74 ns, last leaves the band above 1.212 V at 1.2 ns, 0.65 ns after the ramp's end
    wave = ramp_wave([(0, 0.0), (0.05, 0.0), (0.5, 0.0), (0.9, 1.2 * 4 / 3), (1.0, 1.23), (1.1, 1.212 + 0.009),
                      (1.3, 1.212 - 0.009), (5.0, 1.2)])
    crossed, settled = study.settling(wave, "v(y)", 1.2, True, RAMP_END)
    assert crossed == pytest.approx(0.74e-9 - RAMP_END)
    assert settled == pytest.approx(1.2e-9 - RAMP_END)


def test_settling_of_a_falling_output():
    # 20 % of 1.08 V is 0.216 V, reached at 1.0 ns; within 10.8 mV of 0 V from 2.0 ns on
    wave = ramp_wave([(0, 1.08), (0.5, 1.08), (1.0, 0.216), (1.5, 0.0216), (2.5, 0.0)])
    crossed, settled = study.settling(wave, "v(y)", 1.08, False, RAMP_END)
    assert crossed == pytest.approx(1.0e-9 - RAMP_END)
    assert settled == pytest.approx(2.0e-9 - RAMP_END)


def test_output_that_settles_before_the_ramp_ends_gives_negative_times():
    wave = ramp_wave([(0, 1.2), (0.06, 1.2), (0.1, 0.0), (0.6, 0.0)])
    crossed, settled = study.settling(wave, "v(y)", 1.2, False, RAMP_END)
    assert crossed < 0 and settled < 0


@pytest.mark.parametrize("points, match", [
    ([(0, 0.0), (0.5, 0.0), (1.0, 1.1), (2.0, 1.17)], "not settled"),
    ([(0, 0.0), (0.5, 0.0), (1.0, 0.5), (2.0, 0.0)], "no rise"),
    ([(0, 1.2), (2.0, 1.2)], "never leaves|no rise"),
])
def test_output_that_does_not_settle_fails(points, match):
    with pytest.raises(study.StudyError, match=match):
        study.settling(ramp_wave(points), "v(y)", 1.2, True, RAMP_END)


def test_unreadable_reference_waveform_fails(tmp_path):
    task = study.Task("reference", "typ_1p20V_25C", "rdx12t_inv_1", "A-Y-rise")
    (tmp_path / "point_0_0.txt").write_text("time v(a) v(y) i(vdrive) i(vvdd)\n0 0 0 0\n")
    with pytest.raises(study.StudyError, match="reference rdx12t_inv_1 A-Y-rise typ_1p20V_25C 0.0186 ns 0.001 pF"):
        study.reference_settling(task, tmp_path)


def test_missing_reference_waveform_fails(tmp_path):
    task = study.Task("reference", "typ_1p20V_25C", "rdx12t_inv_1", "A-Y-fall")
    with pytest.raises(study.StudyError, match="missing"):
        study.reference_settling(task, tmp_path)


# time points of a hand-made session folder

COUNTED = study.Task("flat_10", "typ_1p20V_25C", "rdx12t_inv_1", "A-Y-rise")
RERUN = {"slew_ns": 0.174, "load_pf": 0.18, "stop_ns": 5.06, "longer_stop_ns": 10.12}


def write_wave(path, stop, count):
    names = study.characterise.arc_names(study.characterise.session("typ_1p20V_25C", "rdx12t_inv_1", "A-Y-rise"))
    lines = ["time " + " ".join(names)] + [f"{stop * k / (count - 1):.12g} 0 0 0 0" for k in range(count)]
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def session_folder(tmp_path):
    # 2 + i + j time points at point (i, j), 150 in all
    deck = study.DECKS["flat_10"]
    for i, slew in enumerate(SLEWS_NS):
        for j, load in enumerate(LOADS_PF):
            write_wave(tmp_path / f"point_{i}_{j}.txt", deck.window(slew * 1e-9, load * 1e-12)[1], 2 + i + j)
    return tmp_path


def test_time_points_of_every_waveform(session_folder):
    assert study.time_points(COUNTED, session_folder, []) == 150


def test_time_points_of_a_rerun(session_folder):
    write_wave(session_folder / "rerun_1_3.txt", 10.12e-9, 7)
    assert study.time_points(COUNTED, session_folder, [RERUN]) == 157


def test_missing_waveform_fails_the_count(session_folder):
    (session_folder / "point_4_4.txt").unlink()
    with pytest.raises(study.StudyError, match="point_4_4.txt: waveform file is missing"):
        study.time_points(COUNTED, session_folder, [])


def test_rerun_short_of_its_longer_window_fails_the_count(session_folder):
    write_wave(session_folder / "rerun_1_3.txt", 5.06e-9, 7)
    with pytest.raises(study.StudyError, match="rerun_1_3.txt: ends at"):
        study.time_points(COUNTED, session_folder, [RERUN])


def test_missing_rerun_waveform_fails_the_count(session_folder):
    with pytest.raises(study.StudyError, match="rerun_1_3.txt: waveform file is missing"):
        study.time_points(COUNTED, session_folder, [RERUN])


def test_rerun_off_the_table_fails_the_count(session_folder):
    with pytest.raises(study.StudyError, match="not a point of the table"):
        study.time_points(COUNTED, session_folder, [dict(RERUN, slew_ns=0.2)])


@pytest.mark.parametrize("garble", [
    lambda path: path.write_text(path.read_text().replace("0 0 0 0\n", "0 0 x 0\n", 1)),
    lambda path: path.write_text(path.read_text().replace("0 0 0 0\n", "0 0 0\n", 1)),
    lambda path: path.write_text(path.read_text().replace("v(y)", "v(z)")),
    lambda path: path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n"),
    lambda path: path.write_text(""),
    lambda path: path.write_bytes(b"time v(a) v(y) i(vdrive) i(vvdd)\n\xff\xfe 0 0 0 0\n"),
])
def test_garbled_waveform_fails_the_count(session_folder, garble):
    garble(session_folder / "point_2_3.txt")
    with pytest.raises(study.StudyError, match="point_2_3.txt"):
        study.time_points(COUNTED, session_folder, [])


# settings

def test_settings_table():
    assert list(study.DECKS)[:2] == ["reference", "former"]
    reference = study.DECKS["reference"]
    assert reference.steps == pytest.approx((1e-12,) * 5)
    assert study.window(reference, 4) == pytest.approx(2e-9 + 12e-9)
    assert study.window(study.DECKS["graded_10_20"], 0) == pytest.approx(0.424e-9)
    assert study.same_deck(study.DECKS["graded_5_10_20"],
                           study.characterise.Deck((5e-12, 10e-12, 20e-12, 20e-12, 20e-12), 0.4e-9, 24e-9 / 1e-12))
    assert not study.same_deck(study.DECKS["graded_5_10_20"], study.DECKS["graded_5_10_10_20"])


def test_reference_runs_first():
    planned = study.tasks()
    assert len(planned) == len(study.DECKS) * len(study.CORNERS) * len(study.SESSIONS)
    assert planned[0].setting == "reference" and planned[0].cell == "rdx12t_fa_1"


def test_sessions_exist():
    for corner in study.CORNERS:
        for cell, name in study.SESSIONS:
            assert study.characterise.session(corner, cell, name).arc is not None


def test_reference_that_ran_again_fails():
    rerun = {"slew_ns": 0.0186, "load_pf": 0.3, "stop_ns": 7.67, "longer_stop_ns": 15.34}
    with pytest.raises(study.StudyError, match="did not settle in its window at 0.0186 ns 0.3 pF"):
        study.accepted(study.Task("reference", "typ_1p20V_25C", "rdx12t_inv_1", "A-Y-rise"), result(reruns=[rerun]))
    other = study.Task("flat_10", "typ_1p20V_25C", "rdx12t_inv_1", "A-Y-rise")
    assert study.accepted(other, result(reruns=[rerun]))["reruns"] == [rerun]


# the whole study, without ngspice

# time points a session; flat_10 is the cheapest by cpu, graded_10_20 is past the delay bound
POINTS = {"reference": 5000, "former": 1000, "flat_10": 400, "graded_5_10_20": 300, "graded_5_10_10_20": 350,
          "graded_10_20": 200}


def fake_run_all(failing=None, points=POINTS, past=("graded_10_20",)):
    def run_all(planned, jobs):
        results, settles, failures = {}, {}, {}
        for task in planned:
            if task == failing:
                failures[task] = "CharError: ngspice stopped: timestep too small"
                continue
            delay = 0.1006 if task.setting in past else 0.1
            cpu = 10.0 if task.setting == "flat_10" else 20.0
            results[task] = result(delay=delay, cpu=cpu, points=points[task.setting])
            if task.setting == "reference":
                for i in range(5):
                    for j in range(5):
                        settles[study.Where(task.cell, task.session, task.corner, i, j)] = (0.5e-9, 1e-9 + j * 1e-9)
        return results, settles, failures
    return run_all


@pytest.fixture
def quiet_study(monkeypatch, tmp_path):
    monkeypatch.setattr(study, "OUT", tmp_path / "build" / "study" / "char_settings")
    monkeypatch.setattr(study, "ROOT", tmp_path)
    monkeypatch.setattr(study, "REPORT", tmp_path / "char_settings.txt")
    monkeypatch.setattr(study, "commit", lambda: "0000000+changes")
    return tmp_path


def test_whole_study_names_the_cheapest_passing_setting(monkeypatch, quiet_study, capsys):
    monkeypatch.setattr(study, "run_all", fake_run_all())
    assert study.study(5) == 0
    printed = capsys.readouterr().out
    assert ("cheapest setting with no point past the bounds: graded_5_10_20 (4200 time points, 0.30 of the former's, "
            "280.0 s cpu, 1.00 of the former's)") in printed
    assert "the characteriser's DECK is graded_5_10_20" in printed
    assert "graded_10_20: 350 points past the bounds" in printed
    report = (quiet_study / "char_settings.txt").read_text().splitlines()
    assert report[0].startswith("written by study/char_settings.py at commit 0000000+changes")
    assert len(report) < 60
    assert report[-1] == "the points past the bounds are listed in build/study/char_settings/report.txt"
    rows = {line.split()[0]: line.split() for line in report if line.startswith(tuple(study.DECKS))}
    assert rows["flat_10"][1:5] == ["140.0", "0.50", "5600", "0.40"]
    assert study.HEADER in report
    assert study.HEADER.split()[:7] == ["setting", "cpu", "s", "/former", "time", "points", "/former"]


def test_stale_deck_fails_the_study(monkeypatch, quiet_study, capsys):
    monkeypatch.setattr(study, "run_all", fake_run_all(points=dict(POINTS, flat_10=250)))
    assert study.study(5) == 1
    captured = capsys.readouterr()
    stale = "the characteriser's DECK differs from flat_10 and must be set to it in rdx12t/characterise.py"
    assert stale in captured.out and stale in captured.err
    assert stale in (quiet_study / "char_settings.txt").read_text()


def test_study_without_a_passing_setting_fails(monkeypatch, quiet_study, capsys):
    monkeypatch.setattr(study, "run_all", fake_run_all(past=tuple(study.DECKS)[1:]))
    assert study.study(5) == 1
    captured = capsys.readouterr()
    assert "no setting has every point within the bounds" in captured.out
    assert "no setting confirms the characteriser's DECK" in captured.err
    assert (quiet_study / "char_settings.txt").exists()


def test_failed_session_fails_the_study(monkeypatch, quiet_study, capsys):
    failing = study.Task("reference", "slow_1p08V_125C", "rdx12t_xor2_1", "A-Y-fall-B1")
    monkeypatch.setattr(study, "run_all", fake_run_all(failing))
    assert study.study(5) == 1
    printed = capsys.readouterr().out
    assert "1 sessions failed" in printed and "timestep too small" in printed
    assert "flat_10            not compared" in printed
    assert "least ratio" not in printed
    assert not (quiet_study / "char_settings.txt").exists()
