import importlib.util
import math
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from charcases import line_through
from rdx12t import corners as corner_table
from rdx12t import register
from rdx12t.measure import MeasureError, RunError, Wave

PATH = Path(__file__).resolve().parent.parent / "study" / "detff_sizing.py"
spec = importlib.util.spec_from_file_location("detff_sizing", PATH)
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

VDD = 1.2
SUBCIRCUIT = """* test netlist
.subckt rdx12t_detff6_1 CLK D Q VDD VSS
XMN1 ckb CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMP1 ckb CLK VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
.ends rdx12t_detff6_1
"""


def wave_of(stop, step=1e-12, **columns):
    time = [index * step for index in range(int(round(stop / step)) + 1)]
    return Wave(time, {name: [line_through(points, t) for t in time] for name, points in columns.items()})


# widths

@pytest.mark.parametrize("name, kind, width, fits", [
    ("XMN4", "nmos", 0.15, True),
    ("XMN4", "nmos", 0.145, False),
    ("XMN4", "nmos", 0.42, True),
    ("XMN4", "nmos", 0.425, False),
    ("XMP4", "pmos", 0.64, True),
    ("XMP4", "pmos", 0.645, False),
    ("XMN15", "nmos", 0.84, True),
    ("XMN15", "nmos", 0.845, False),
    ("XMP15", "pmos", 1.28, True),
    ("XMP15", "pmos", 1.285, False),
    ("XMN4", "nmos", 0.302, False),
    ("XMN4", "nmos", 0.305, True),
])
def test_width_just_past_each_limit(name, kind, width, fits):
    if fits:
        study.check_width(name, kind, width)
    else:
        with pytest.raises(study.StudyError):
            study.check_width(name, kind, width)


def test_every_candidate_lies_within_the_limits():
    devices = study.read_devices(study.SCHEMATIC.read_text())
    assert len(devices) == 30
    for changes in study.CANDIDATES.values():
        study.widths(changes, devices)
    assert study.CHOSEN in study.CANDIDATES


def drawn(width=0.2):
    """A schematic of the first guess's devices, every one drawn at the same width."""
    lines = [".subckt rdx12t_detff6_1 CLK D Q VDD VSS"]
    for index, name in enumerate(study.FIRST_GUESS):
        kind = "nmos" if name.startswith("XMN") else "pmos"
        lines.append(f"{name} n{index} g{index} s{index} b{index} sg13_lv_{kind} w={width:.2f}u l=0.13u ng=1 m=1")
    return "\n".join(lines + [".ends rdx12t_detff6_1"]) + "\n"


def test_variant_takes_every_width_from_the_first_guess_and_the_changes():
    text = drawn()
    sizes = study.widths({"clock_first": (0.30, 0.45)}, study.read_devices(text))
    variant = study.variant(text, sizes, "trial")
    assert "XMN1 n0 g0 s0 b0 sg13_lv_nmos w=0.300u l=0.13u ng=1 m=1" in variant
    assert "XMP1 n1 g1 s1 b1 sg13_lv_pmos w=0.450u l=0.13u ng=1 m=1" in variant
    assert "XMN2 n2 g2 s2 b2 sg13_lv_nmos w=0.420u l=0.13u ng=1 m=1" in variant
    assert "XMP15 n29 g29 s29 b29 sg13_lv_pmos w=1.120u l=0.13u ng=1 m=1" in variant
    assert "w=0.20u" not in variant
    assert variant.splitlines()[0].startswith("* rdx12t_detff6_1 sizing candidate trial")


def test_holding_names_the_candidates_that_the_schematic_draws():
    devices = study.read_devices(drawn())
    sizes = {"first": dict(study.FIRST_GUESS), "narrow": {name: 0.2 for name in study.FIRST_GUESS}}
    assert study.holding(sizes, devices) == ["narrow"]
    assert study.holding({"first": sizes["first"]}, devices) == []


def test_unknown_group_or_device_fails():
    devices = study.read_devices(drawn())
    with pytest.raises(study.StudyError, match="unknown device group"):
        study.widths({"keeper": (0.15, 0.15)}, devices)
    with pytest.raises(study.StudyError, match="not those of the first guess"):
        study.widths({}, study.read_devices(SUBCIRCUIT))
    with pytest.raises(study.StudyError, match="not those of the first guess"):
        study.widths({}, devices + study.read_devices(SUBCIRCUIT.replace("XMN1", "XMN31").replace("XMP1", "XMP31")))
    with pytest.raises(study.StudyError, match="not found"):
        study.variant(SUBCIRCUIT, {"XMN1": 0.3, "XMN9": 0.3}, "trial")
    with pytest.raises(study.StudyError, match="twice"):
        study.read_devices(SUBCIRCUIT + SUBCIRCUIT)


@pytest.mark.parametrize("line", [
    "XMN1 ckb CLK VSS VSS sg13_lv_nmos l=0.13u",
    "XMN1 ckb CLK VSS sg13_lv_nmos w=0.42u l=0.13u",
    "XMN1 ckb CLK VSS VSS sg13_hv_nmos w=0.42u l=0.45u",
    "XMN1 ckb CLK VSS VSS sg13_lv_nmos w=0.42u l=0.15u",
])
def test_garbled_device_line_fails(line):
    with pytest.raises(study.StudyError):
        study.read_devices(line)


# clock-to-Q

def table_stimulus(edge="rise", old=0):
    stim = register.schedule(study.REGISTER, edge, study.SLEW, study.SLEW, study.LOAD, old, "table")
    study.plan_of(stim)
    return stim


def test_clock_to_q_from_a_synthetic_wave():
    stim = table_stimulus()
    ramp = study.ramp(study.SLEW)
    clock_mid = stim.tested + ramp / 2
    q = [(0, 0), (clock_mid + 300e-12, 0), (clock_mid + 500e-12, VDD), (stim.stop, VDD)]
    wave = wave_of(stim.stop, **{"v(clk)": [(t, v * VDD) for t, v in stim.clock], "v(q)": q})
    capture = study.clock_to_q(wave, stim, VDD)
    assert capture.delay == pytest.approx(400e-12, abs=1e-13)
    assert capture.transition == pytest.approx(0.6 * 200e-12, abs=1e-13)


def test_q_moving_before_the_clock_is_an_error_and_a_missed_capture_no_delay():
    stim = table_stimulus()
    early = [(0, 0), (stim.tested - 400e-12, 0), (stim.tested - 200e-12, VDD), (stim.stop, VDD)]
    clock = [(t, v * VDD) for t, v in stim.clock]
    with pytest.raises(MeasureError, match="not settled"):
        study.clock_to_q(wave_of(stim.stop, **{"v(clk)": clock, "v(q)": early}), stim, VDD)
    with pytest.raises(MeasureError, match="did not take"):
        study.clock_to_q(wave_of(stim.stop, **{"v(clk)": clock, "v(q)": [(0, 0), (stim.stop, 0)]}), stim, VDD)


# pins and clock energy

def test_pins_charge_energy_and_leakage():
    plan, windows = study.pins_plan()
    assert [what for _, _, what in windows] == ["clock-rise-D0", "clock-fall-D0", "data-rise", "clock-rise-D1",
                                                "clock-fall-D1", "data-fall"]

    # a 100 ps triangle of peak current carries 50 ps times the peak
    def triangles(peak, kind):
        points = [(0.0, 0.0)]
        for start, _, what in windows:
            if what.startswith(kind):
                points += [(start, 0.0), (start + 50e-12, peak), (start + 100e-12, 0.0)]
        return points + [(plan.stop, 0.0)]

    leakage = 1e-9
    supply = [(t, -(value + leakage)) for t, value in triangles(200e-6, "clock")]
    wave = wave_of(plan.stop, step=2e-12, **{
        "i(vclk)": [(t, -value) for t, value in triangles(48e-6, "clock")],
        "i(vvdd)": supply,
        "i(vdata)": [(t, -value) for t, value in triangles(24e-6, "data")],
    })
    clock_cap, energy, data_cap = study.pins(wave, windows, VDD)
    assert clock_cap == pytest.approx(48e-6 * 50e-12 / VDD, rel=1e-6)
    assert energy == pytest.approx(VDD * 200e-6 * 50e-12, rel=1e-6)
    assert data_cap == pytest.approx(24e-6 * 50e-12 / VDD, rel=1e-6)


def test_pins_without_every_window_fails():
    plan, windows = study.pins_plan()
    wave = wave_of(plan.stop, step=10e-12, **{name: [(0, 0), (plan.stop, 0)]
                                                  for name in ("i(vclk)", "i(vvdd)", "i(vdata)")})
    with pytest.raises(MeasureError):
        study.pins(wave, windows[:-1], VDD)


# write pulses

def pulse_wave(pulse, q):
    clock = [(t, v * VDD) for t, v in pulse.plan.clock]
    return wave_of(pulse.plan.stop, **{"v(clk)": clock, "v(q)": q})


@pytest.mark.parametrize("latch", ["r", "f"])
def test_pulse_outcomes(latch):
    pulse = study.pulse_plan(latch, 1, 150e-12)
    at = pulse.opening + 300e-12
    written = [(0, 0), (at, 0), (at + 100e-12, VDD), (pulse.plan.stop, VDD)]
    lost = [(0, 0), (at, 0), (at + 100e-12, VDD), (at + 300e-12, VDD), (at + 400e-12, 0), (pulse.plan.stop, 0)]
    filtered = [(0, 0), (at, 0), (at + 100e-12, 0.3 * VDD), (at + 200e-12, 0), (pulse.plan.stop, 0)]
    unsettled = [(0, 0), (at, 0), (at + 100e-12, VDD), (pulse.plan.stop - 100e-12, VDD),
                 (pulse.plan.stop, 0.9 * VDD)]
    assert study.pulse_outcome(pulse_wave(pulse, written), pulse, VDD) == "written"
    assert study.pulse_outcome(pulse_wave(pulse, lost), pulse, VDD) == "lost"
    assert study.pulse_outcome(pulse_wave(pulse, filtered), pulse, VDD) == "filtered"
    assert study.pulse_outcome(pulse_wave(pulse, unsettled), pulse, VDD) == "lost"


def test_pulse_with_q_off_its_old_level_fails():
    pulse = study.pulse_plan("r", 0, 150e-12)
    with pytest.raises(MeasureError, match="not settled"):
        study.pulse_outcome(pulse_wave(pulse, [(0, 0), (pulse.plan.stop, 0)]), pulse, VDD)


def test_pulse_plan_widths():
    pulse = study.pulse_plan("r", 1, 150e-12)
    times = [t for t, _ in pulse.plan.clock]
    assert times == sorted(times)
    step = study.ramp(study.PULSE_SLEW)
    assert (pulse.closing + step / 2) - (pulse.opening + step / 2) == pytest.approx(150e-12)
    assert pulse.plan.clock[0][1] == 1 and study.pulse_plan("f", 1, 150e-12).plan.clock[0][1] == 0
    with pytest.raises(study.StudyError, match="shorter than the clock ramp"):
        study.pulse_plan("r", 1, step * 0.9)


@pytest.mark.parametrize("order", [1, -1])
def test_widest_failure_in_either_order(order):
    outcomes = dict(list({90e-12: "filtered", 120e-12: "lost", 110e-12: "filtered", 130e-12: "written"}.items())
                    [::order])
    assert study.widest_failure(outcomes) == "lost"
    with pytest.raises(study.StudyError):
        study.widest_failure({130e-12: "written"})


# picking rule

def figures(delay=500e-12, gap=0.0, setup=100e-12, write=100e-12, transition=None, clock=4.5e-15, vdd=VDD):
    transition = transition or {"rise": 250e-12, "fall": 200e-12}
    delays = {f"{edge}-rise": delay + gap / 2 for edge in study.EDGES}
    delays.update({f"{edge}-fall": delay - gap / 2 for edge in study.EDGES})
    return study.Figures(
        delay=delays,
        transition={f"{edge}-{sense}": transition[sense] for edge in study.EDGES for sense in study.SENSES},
        setup={f"{edge}-{sense}": setup for edge in study.EDGES for sense in study.SENSES},
        hold={f"{edge}-{sense}": 0.0 for edge in study.EDGES for sense in study.SENSES},
        pulse={f"{latch}-d{new}": write for latch in study.LATCHES for new in (0, 1)},
        pulse_limit={f"{latch}-d{new}": "filtered" for latch in study.LATCHES for new in (0, 1)},
        clock_cap=2e-15, clock_energy=(clock - 2e-15) * vdd ** 2 / 2, data_cap=2e-15, vdd=vdd)


INVERTER = {corner: {"rise": 250e-12, "fall": 200e-12} for corner in study.CORNERS}


def pair(typical=None, slow=None):
    return {study.TYPICAL: typical or figures(), study.SLOW: slow or figures()}


def test_a_plain_candidate_meets_the_rule():
    assert study.reasons(figures(), figures(), INVERTER) == []
    assert figures(clock=9e-15).effective_clock() == pytest.approx(9e-15)


@pytest.mark.parametrize("typical, slow, meets", [
    (figures(gap=39.9e-12), figures(gap=-39.9e-12), True),
    (figures(gap=40.1e-12), figures(), False),
    (figures(), figures(gap=-40.1e-12), False),
    (figures(clock=10.19e-15), figures(), True),
    (figures(clock=10.21e-15), figures(), False),
    (figures(), figures(clock=12e-15), True),
    (figures(), figures(write=0.799 * 500e-12), True),
    (figures(), figures(write=0.801 * 500e-12), False),
    (figures(transition={"rise": 1.099 * 250e-12, "fall": 200e-12}), figures(), True),
    (figures(transition={"rise": 1.101 * 250e-12, "fall": 200e-12}), figures(), False),
    (figures(), figures(transition={"rise": 250e-12, "fall": 0.899 * 200e-12}), False),
    (figures(), figures(transition={"rise": 250e-12, "fall": 0.901 * 200e-12}), True),
])
def test_rule_just_past_each_bound(typical, slow, meets):
    assert (study.reasons(typical, slow, INVERTER) == []) is meets


@pytest.mark.parametrize("order", [1, -1])
def test_pick_takes_the_least_overhead_in_either_order(order):
    results = [("slower", pair(slow=figures(delay=520e-12))),
               ("fastest_but_wide_gap", pair(typical=figures(gap=60e-12), slow=figures(delay=400e-12))),
               ("faster", pair(slow=figures(delay=480e-12))),
               ("less_setup", pair(slow=figures(delay=490e-12, setup=80e-12)))][::order]
    assert study.pick(results, INVERTER) == "less_setup"


@pytest.mark.parametrize("order", [1, -1])
def test_overhead_takes_the_worse_edge_in_either_order(order):
    result = figures()
    keys = list(result.setup)[::order]
    result.setup = {key: 100e-12 for key in keys}
    result.setup["fall-rise"] = 140e-12
    result.delay["rise-fall"] = 530e-12
    assert result.overhead() == pytest.approx(max(100e-12 + 530e-12, 140e-12 + 500e-12))


@pytest.mark.parametrize("order", [1, -1])
def test_pick_within_the_band_takes_the_least_clock_in_either_order(order):
    # the least overhead is 600 ps, so the band ends at 606 ps
    results = [("fastest", pair(typical=figures(clock=10e-15))),
               ("inside", pair(typical=figures(clock=9e-15), slow=figures(delay=505.9e-12))),
               ("leaner_inside", pair(typical=figures(clock=8.5e-15), slow=figures(delay=503e-12))),
               ("outside", pair(typical=figures(clock=8e-15), slow=figures(delay=506.1e-12)))][::order]
    assert study.pick(results, INVERTER) == "leaner_inside"
    assert study.pick([item for item in results if item[0] != "leaner_inside"], INVERTER) == "inside"


def test_pick_of_equals_takes_the_first_and_of_none_gives_none():
    assert study.pick([("a", pair()), ("b", pair())], INVERTER) == "a"
    assert study.pick([("a", pair(slow=figures(gap=50e-12)))], INVERTER) is None


@pytest.mark.parametrize("values", [[], [1.0, math.nan], [1.0, None], [True, 1.0]])
def test_largest_of_nothing_or_not_a_number_fails(values):
    with pytest.raises(study.StudyError):
        study.largest(values)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_in_either_order(order):
    assert study.largest([3e-12, -5e-12, 4e-12][::order]) == 4e-12


# figures read back from a worker

def test_figures_round_trip_and_incomplete_tables_fail():
    from dataclasses import asdict
    data = asdict(figures())
    assert study.figures_from(data, True).overhead() == pytest.approx(600e-12)
    for key, change in [("delay", {"rise-rise": 1e-10}), ("setup", dict(data["setup"], **{"rise-rise": math.nan})),
                        ("pulse", {}), ("clock_energy", None)]:
        with pytest.raises(study.StudyError):
            study.figures_from(dict(data, **{key: change}), True)
    with pytest.raises(study.StudyError, match="write"):
        study.figures_from(data, False)
    with pytest.raises(study.StudyError):
        study.figures_from([], True)


def test_report_line_has_every_column():
    line = study.table_line("first_guess", study.SLOW, figures())
    assert len(line.split()) == 22
    assert line.split()[14:16] == ["100c", "100c"]
    assert study.table_line("x", study.TYPICAL, replace(figures(), pulse={}, pulse_limit={})).split()[14:16] == \
        ["-", "-"]


# ngspice runs

@pytest.fixture
def bench(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(SUBCIRCUIT)
    return study.Bench(tmp_path / "run", corner_table.corner(study.TYPICAL), netlist)


def fake_run(monkeypatch, code=0, output="", waves=None):
    def run(command, cwd, **_):
        for name, text in (waves or {}).items():
            (Path(cwd) / name).write_text(text)
        return subprocess.CompletedProcess(command, code, output, "")
    monkeypatch.setattr(study.subprocess, "run", run)


def good_wave(stop):
    rows = [" ".join(["time"] + study.NAMES)]
    rows += [" ".join([f"{t:.6e}"] + ["0"] * len(study.NAMES)) for t in (0.0, stop / 2, stop)]
    return "\n".join(rows) + "\n"


PLAN = study.Plan([(0, 0), (1e-9, 0)], [(0, 0), (1e-9, 0)], 1e-9)


def test_a_clean_run_reads_its_wave(monkeypatch, bench):
    fake_run(monkeypatch, waves={"trial_0.txt": good_wave(1e-9)})
    wave = bench.run("trial", [PLAN])[0]
    assert wave.time == [0.0, 0.5e-9, 1e-9]
    assert bench.runs == 1
    deck = (bench.folder / "trial.cir").read_text()
    assert ".option method=gear reltol=1e-4 chgtol=1e-17" in deck
    assert "tran 5e-12 1e-09 0 5e-12" in deck
    assert "set num_threads=1" in (bench.folder / ".spiceinit").read_text()


@pytest.mark.parametrize("code, output", [(1, ""), (0, "Error: timestep too small; trouble with node x"),
                                          (0, "doAnalyses: no convergence")])
def test_a_run_that_stops_is_an_error(monkeypatch, bench, code, output):
    fake_run(monkeypatch, code, output, {"trial_0.txt": good_wave(1e-9)})
    with pytest.raises(RunError):
        bench.run("trial", [PLAN])


@pytest.mark.parametrize("waves", [
    {},
    {"trial_0.txt": ""},
    {"trial_0.txt": good_wave(0.5e-9)},
    {"trial_0.txt": good_wave(1e-9).replace("0.000000e+00 0", "0.000000e+00 x", 1)},
    {"trial_0.txt": good_wave(1e-9).replace("v(q)", "v(qn)")},
])
def test_missing_or_garbled_output_fails(monkeypatch, bench, waves):
    fake_run(monkeypatch, waves=waves)
    with pytest.raises(MeasureError):
        bench.run("trial", [PLAN])


def test_missing_ngspice_is_an_error(monkeypatch, bench):
    def run(*_, **__):
        raise FileNotFoundError("ngspice")
    monkeypatch.setattr(study.subprocess, "run", run)
    with pytest.raises(RunError, match="not installed"):
        bench.run("trial", [PLAN])


def test_a_netlist_without_the_cell_or_its_ports_fails(tmp_path):
    corner = corner_table.corner(study.TYPICAL)
    netlist = tmp_path / "cell.spice"
    netlist.write_text(SUBCIRCUIT.replace("CLK D Q", "CLK D QN"))
    with pytest.raises(Exception, match="ports"):
        study.Bench(tmp_path / "run", corner, netlist)
    with pytest.raises(Exception, match="missing"):
        study.Bench(tmp_path / "run", corner, tmp_path / "none.spice")


# width check of another netlist

OURS = {"nmos": 4.54, "pmos": 6.44}


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("sign", [1, -1])
def test_widths_just_inside_the_share_agree(kind, sign):
    theirs = dict(OURS, **{kind: OURS[kind] * (1 + sign * 0.0049)})
    assert not study.widths_differ(theirs, OURS)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("sign", [1, -1])
def test_widths_just_past_the_share_differ(kind, sign):
    theirs = dict(OURS, **{kind: OURS[kind] * (1 + sign * 0.0051)})
    assert study.widths_differ(theirs, OURS)


def test_widths_of_other_device_kinds_fail():
    with pytest.raises(study.StudyError, match="device kinds"):
        study.widths_differ({"nmos": 4.54}, OURS)


@pytest.mark.parametrize("line", ["XMN2 ck ckb VSS VSS sg13_lv_nmos w=0.4xu l=0.13u",
                                  "XMN2 ck ckb VSS sg13_lv_nmos w=0.42u l=0.13u",
                                  "XMN2 ck ckb VSS VSS sg13_lv_nmos l=0.13u"])
def test_netlist_that_cannot_be_read_fails(line):
    with pytest.raises(study.StudyError, match="cannot read device line"):
        study.read_devices(SUBCIRCUIT.replace(".ends", line + "\n.ends"))


# the report

@pytest.mark.parametrize("failures, complete, winner, stale, status, written", [
    ([], True, "lean", None, 0, True),
    (["run"], True, "lean", None, 1, False),
    ([], False, "lean", None, 0, False),
    ([], True, None, None, 1, True),
    ([], True, "lean", "the rule picks lean, but CHOSEN names fast", 1, True),
])
def test_report_is_kept_only_from_a_complete_run(tmp_path, failures, complete, winner, stale, status, written):
    report = tmp_path / "report.txt.committed"
    assert study.finish(["line"], failures, complete, winner, stale, tmp_path / "out", report, "tool") == status
    assert (tmp_path / "out" / "report.txt").read_text() == "line\n"
    assert report.exists() == written
