import importlib.util
import math
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("detff_layout_sizing", ROOT / "study" / "detff_layout_sizing.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)
sizing = study.sizing

TYPICAL, SLOW = study.TYPICAL, study.SLOW
INVERTER = {TYPICAL: {"rise": 166e-12, "fall": 126e-12}, SLOW: {"rise": 252e-12, "fall": 200e-12}}


def figures(corner, worst=600e-12, gap=0.0, ceff=20e-15, transitions=None):
    """Figures that meet the first stage's rule unless told otherwise: the falling edge holds the worst
    clock-to-Q and the gap."""
    vdd = 1.2 if corner == TYPICAL else 1.08
    rise, fall = transitions or (INVERTER[corner]["rise"], INVERTER[corner]["fall"])
    delay = {"rise-rise": worst - 50e-12, "rise-fall": worst - 50e-12, "fall-rise": worst, "fall-fall": worst - gap}
    found = sizing.Figures(
        delay=delay,
        transition={"rise-rise": rise, "rise-fall": fall, "fall-rise": rise, "fall-fall": fall},
        setup={key: 100e-12 for key in delay}, hold={key: 10e-12 for key in delay},
        clock_cap=ceff, clock_energy=0.0, data_cap=2e-15, vdd=vdd)
    if corner == SLOW:
        found.pulse = {f"{latch}-d{new}": 200e-12 for latch in "rf" for new in (0, 1)}
        found.pulse_limit = {key: "lost" for key in found.pulse}
    return found


def pair(worst=600e-12, ceff=20e-15, gap=0.0, **slow):
    return {TYPICAL: figures(TYPICAL, worst * 0.66, ceff=ceff), SLOW: figures(SLOW, worst, gap=gap, **slow)}


def layouts_from(names):
    text = study.SCHEMATIC.read_text()
    devices = sizing.read_devices(text)
    return [study.prepare(name, study.CANDIDATES[name], text, devices) for name in names]


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "OUT", tmp_path / "layout")
    return tmp_path


def fake_signoff(tmp_path, monkeypatch, body):
    """A stand-in for signoff: body runs with `to`, the folder given after --to."""
    script = tmp_path / "fake_signoff.py"
    script.write_text("import sys\nfrom pathlib import Path\n"
                      "to = Path(sys.argv[sys.argv.index('--to') + 1])\n"
                      "to.mkdir(parents=True, exist_ok=True)\n" + body)
    monkeypatch.setattr(study, "SIGNOFF", (sys.executable, str(script)))


# candidates

def test_candidates_start_from_the_first_stage_and_fit_the_report():
    names = list(study.CANDIDATES)
    assert names[0] == sizing.CHOSEN and study.CANDIDATES[names[0]] == {}
    assert study.CHOSEN in study.CANDIDATES and "inverter" not in study.CANDIDATES
    assert all(len(name) <= study.NAME_WIDTH for name in names)


def test_widths_take_the_first_stage_choice_and_ignore_its_fold_limits():
    devices = sizing.read_devices(study.SCHEMATIC.read_text())
    sizes = study.widths({"clock_first": (0.80, 1.20)}, devices)
    assert sizes["XMN1"] == 0.80 and sizes["XMP1"] == 1.20
    assert sizes["XMN2"] == 0.36 and sizes["XMP4"] == 0.22 and sizes["XMP14"] == 0.45
    with pytest.raises(study.StudyError, match="unknown device group"):
        study.widths({"clock": (0.80, 1.20)}, devices)


def test_task_runs_in_the_second_stage_folder(folder):
    task = study.Task("wide", SLOW, "netlist.spice")
    assert task.folder == folder / "layout" / "wide" / SLOW
    assert task.write


# picking rule

@pytest.mark.parametrize("order", [("fast", "lean"), ("lean", "fast")])
def test_least_energy_delay_wins_in_either_order(order):
    candidates = {"fast": pair(worst=500e-12, ceff=26e-15), "lean": pair(worst=700e-12, ceff=18e-15)}
    results = [(name, candidates[name]) for name in order]
    assert study.energy_delay(candidates["lean"]) < study.energy_delay(candidates["fast"])
    assert study.pick(results, INVERTER) == "lean"


@pytest.mark.parametrize("order", [("one", "two"), ("two", "one")])
def test_first_of_equals_wins(order):
    results = [(name, pair(worst=600e-12, ceff=20e-15)) for name in order]
    assert study.pick(results, INVERTER) == order[0]


def test_effective_clock_bound_is_left_out():
    heavy = pair(ceff=30e-15)
    assert heavy[TYPICAL].effective_clock() > sizing.CLOCK_BOUND
    assert sizing.reasons(heavy[TYPICAL], heavy[SLOW], INVERTER)
    assert study.reasons(heavy[TYPICAL], heavy[SLOW], INVERTER) == []
    assert study.pick([("heavy", heavy)], INVERTER) == "heavy"


@pytest.mark.parametrize("gap, eligible", [(39e-12, True), (41e-12, False), (-39e-12, True), (-41e-12, False)])
def test_gap_just_past_its_bound_keeps_a_faster_candidate_out(gap, eligible):
    results = [("slower", pair(worst=650e-12)), ("faster", pair(worst=550e-12, gap=gap))]
    assert study.pick(results, INVERTER) == ("faster" if eligible else "slower")


def test_q_transition_past_its_bound_keeps_a_candidate_out():
    slow = INVERTER[SLOW]
    results = [("slower", pair(worst=650e-12)),
               ("faster", pair(worst=550e-12, transitions=(slow["rise"] * 1.11, slow["fall"])))]
    assert study.pick(results, INVERTER) == "slower"


@pytest.mark.parametrize("share, eligible", [(1.09, True), (1.11, False), (0.91, True), (0.89, False)])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_q_transition_either_side_of_its_bound(share, eligible, edge):
    slow = dict(INVERTER[SLOW])
    slow[edge] *= share
    results = [("slower", pair(worst=650e-12)),
               ("faster", pair(worst=550e-12, transitions=(slow["rise"], slow["fall"])))]
    assert study.pick(results, INVERTER) == ("faster" if eligible else "slower")


def test_q_transition_at_the_typical_corner_counts():
    typical = INVERTER[TYPICAL]
    faster = pair(worst=550e-12)
    faster[TYPICAL] = figures(TYPICAL, 550e-12 * 0.66, transitions=(typical["rise"] * 1.11, typical["fall"]))
    assert study.pick([("slower", pair(worst=650e-12)), ("faster", faster)], INVERTER) == "slower"


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_energy_delay_takes_the_slow_delay_and_the_typical_clock(order):
    # a is faster at the slow corner but slower at the typical one, and lighter on the clock only at the
    # typical corner, so a swap of either corner changes the winner
    a = {TYPICAL: figures(TYPICAL, 500e-12, ceff=18e-15), SLOW: figures(SLOW, 600e-12, ceff=30e-15)}
    b = {TYPICAL: figures(TYPICAL, 400e-12, ceff=22e-15), SLOW: figures(SLOW, 640e-12, ceff=16e-15)}
    assert study.energy_delay(a) == pytest.approx(600e-12 * a[TYPICAL].effective_clock())
    candidates = {"a": a, "b": b}
    assert study.pick([(name, candidates[name]) for name in order], INVERTER) == "a"


def test_no_eligible_candidate_picks_none():
    assert study.pick([("gapped", pair(gap=60e-12))], INVERTER) is None
    assert study.pick([], INVERTER) is None


@pytest.mark.parametrize("where", ["delay", "clock"])
def test_garbled_figure_fails(where):
    garbled = pair()
    if where == "delay":
        garbled[SLOW].delay["fall-rise"] = math.nan
    else:
        garbled[TYPICAL].clock_cap = math.nan
    with pytest.raises(study.StudyError):
        study.pick([("good", pair()), ("garbled", garbled)], INVERTER)


def test_garbled_worker_result_fails():
    data = sizing.asdict(pair()[SLOW])
    data["delay"]["rise-fall"] = "fast"
    with pytest.raises(study.StudyError):
        sizing.figures_from(data, True)


# refused layouts

def test_refused_layout_is_reported_and_never_picked(folder, monkeypatch):
    monkeypatch.setattr(study, "SIGNOFF", ("no-such-signoff",))
    refused, = layouts_from(["clock_second_100"])
    assert refused.refusal and "Cnt.e" in refused.refusal
    assert refused.netlist is None and not (folder / "layout" / "clock_second_100" / "layout").exists()

    lines, winner = study.verdict_lines([refused], [], INVERTER)
    assert winner is None
    assert lines == [f"clock_second_100: refused by the generator ({refused.refusal})"]


def test_refused_layout_beside_a_measured_one(folder, monkeypatch):
    monkeypatch.setattr(study, "SIGNOFF", ("no-such-signoff",))
    refused, = layouts_from(["clock_second_100"])
    measured = study.Layout("wide", {}, 23, Path("netlist.spice"))
    lines, winner = study.verdict_lines([measured, refused], [("wide", pair())], INVERTER)
    assert winner == "wide"
    assert lines[0].startswith("wide: EDP") and lines[0].endswith("meets the rule")
    assert lines[1].startswith("clock_second_100: refused")


# extraction

def test_configuration_points_at_the_candidate_folder(folder, tmp_path, monkeypatch):
    fake_signoff(tmp_path, monkeypatch, "sys.exit(1)\n")
    with pytest.raises(study.StudyError):
        layouts_from(["wide"])
    candidate = folder / "layout" / "wide"
    config = tomllib.loads((candidate / f"{study.CELL}.toml").read_text())
    library = config["library"]
    assert library["cells"] == [study.CELL]
    assert library["layout"] == f"{candidate.resolve()}/layout/{{cell}}.gds"
    assert library["schematic"] == f"{candidate.resolve()}/schematic/{{cell}}.spice"
    assert config["include"] == "signoff/rdx12t.limits.toml" and library["tap"] == "rdx12t_tap"
    assert (candidate / "layout" / f"{study.CELL}.gds").is_file()
    assert (candidate / "schematic" / f"{study.CELL}.spice").is_file()


def test_extraction_that_succeeds(folder, tmp_path, monkeypatch):
    fake_signoff(tmp_path, monkeypatch,
                 "schematic = to.parent / 'schematic' / 'rdx12t_detff6_1.spice'\n"
                 "(to / 'rdx12t_detff6_1.spice').write_text(schematic.read_text())\n"
                 "print(f'wrote {to}/rdx12t_detff6_1.spice')\n")
    layout, = layouts_from(["wide"])
    assert layout.refusal is None and layout.sites == 23
    assert layout.netlist == folder / "layout" / "wide" / "extracted" / f"{study.CELL}.spice"
    assert layout.netlist != folder / "layout" / "wide" / "schematic" / f"{study.CELL}.spice"


@pytest.mark.parametrize("body", [
    "print('FAIL  rdx12t_detff6_1: the layout does not match the schematic')\nsys.exit(1)\n",
    "print(f'wrote {to}/rdx12t_detff6_1.spice')\n",
    "(to / 'rdx12t_detff6_1.spice').write_text('* old\\n')\nprint('FAIL  rdx12t_detff6_1: crashed')\n",
    "schematic = to.parent / 'schematic' / 'rdx12t_detff6_1.spice'\n"
    "(to / 'rdx12t_detff6_1.spice').write_text(schematic.read_text().replace('w=0.800u', 'w=0.420u'))\n"
    "print(f'wrote {to}/rdx12t_detff6_1.spice')\n",
    "(to / 'rdx12t_detff6_1.spice').write_text('XMN1 ckb CLK VSS VSS sg13_lv_nmos l=0.13u\\n')\n"
    "print(f'wrote {to}/rdx12t_detff6_1.spice')\n",
], ids=["exit 1", "no netlist", "no wrote line", "other widths", "garbled netlist"])
def test_failed_extraction_fails(folder, tmp_path, monkeypatch, body):
    fake_signoff(tmp_path, monkeypatch, body)
    with pytest.raises(study.StudyError):
        layouts_from(["wide"])


def test_missing_signoff_fails(folder, monkeypatch):
    monkeypatch.setattr(study, "SIGNOFF", ("no-such-signoff",))
    with pytest.raises(study.StudyError, match="not installed"):
        layouts_from(["wide"])
