import json
import math
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from rdx12t import corners as corner_table
from rdx12t import liberty, register, regliberty
from rdx12t.corners import LOADS_PF, SLEWS_NS
from rdx12t.liberty import LibertyError
from rdx12t.register import CONSTRAINT_SLEWS_NS

CORNER = "typ_1p20V_25C"
LEF = Path(__file__).resolve().parent / "cases" / "demo_kit.lef"
DEMO = replace(register.REGISTERS["sg13g2_dfrbpq_1"], cell="demo_dfrq_1")
TWO_EDGE = replace(DEMO, cell="demo_dfrq_2", edges=("rise", "fall"))
DEMO_AREA = 9.6 * 3.78


def delay(job, i, j):
    return 0.15 + (0.02 if job.sense == "fall" else 0.0) + 0.1 * i + 0.5 * j


def bound(job, i, j):
    if job.kind == "setup":
        return 0.06 + (0.01 if job.sense == "fall" else 0.0) + 0.03 * i + 0.005 * j
    return -0.02 - (0.004 if job.sense == "fall" else 0.0) - 0.01 * i + 0.02 * j


def flat(rows):
    return [value for line in rows for value in line]


def table(value, rows, columns):
    return [[value(i, j) for j in range(columns)] for i in range(rows)]


def measured(reg, job):
    if job.kind == "leakage":
        states = []
        for clock in (0, 1):
            for data in (0, 1):
                for q in (0, 1):
                    inputs = {reg.clock: clock, reg.data: data}
                    inputs.update({pin: level for pin, level in reg.held})
                    states.append({"inputs": inputs, "q": q, "power_w": 3e-11 + 1e-12 * len(states)})
        return {"states": states,
                "held_capacitance_pf": {pin: {"rise": [0.0009], "fall": [0.0011]} for pin, _ in reg.held}}
    if job.kind == "clock_to_q":
        rows, columns = len(SLEWS_NS), len(LOADS_PF)
        return {
            "edge": job.edge, "q_edge": job.sense,
            "slews_ns": list(SLEWS_NS), "loads_pf": list(LOADS_PF),
            "delay_ns": table(lambda i, j: delay(job, i, j), rows, columns),
            "transition_ns": table(lambda i, j: 0.04 + 0.05 * i + 0.9 * j, rows, columns),
            "energy_pj": table(lambda i, j: 0.004 + 0.001 * i, rows, columns),
            "window_ns": table(lambda i, j: 1.5 + 0.2 * j, rows, columns),
            "clock_capacitance_pf": {"rise": [0.0021] * rows * columns, "fall": [0.0019] * rows * columns},
            "data_capacitance_pf": {job.sense: [0.0012] * rows * columns},
        }
    size = len(CONSTRAINT_SLEWS_NS)
    return {
        "edge": job.edge, "data_edge": job.sense,
        "data_slews_ns": list(CONSTRAINT_SLEWS_NS), "clock_slews_ns": list(CONSTRAINT_SLEWS_NS),
        "bound_ns": table(lambda i, j: bound(job, i, j), size, size),
        "search_transients": [[12] * size for _ in range(size)],
    }


def result_path(folder, reg, name):
    return folder / CORNER / reg.cell / name / "result.json"


def write_results(folder, reg):
    """A result of every session of the register, as register.run would leave them."""
    for job in register.sessions(CORNER, reg.cell):
        result = measured(reg, job)
        result.update({"kind": job.kind, "cell": reg.cell, "corner": CORNER, "session": job.name,
                       "transients": 100, "reruns": 0})
        path = result_path(folder, reg, job.name)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(result))
    return folder


def edit(folder, reg, name, change):
    path = result_path(folder, reg, name)
    result = json.loads(path.read_text())
    change(result)
    path.write_text(json.dumps(result))


@pytest.fixture
def demo(tmp_path, monkeypatch):
    """The made-up register in a made-up kit, with every session's results written."""
    monkeypatch.setitem(register.REGISTERS, DEMO.cell, DEMO)
    kit = tmp_path / "pdk"
    lef = kit / "ihp-sg13g2" / regliberty.KIT_LEF
    lef.parent.mkdir(parents=True)
    shutil.copy(LEF, lef)
    monkeypatch.setenv("PDK_ROOT", str(kit))
    return write_results(tmp_path / "char", DEMO)


def library_of(folder, reg=DEMO):
    return regliberty.library(corner_table.corner(CORNER), [reg.cell], folder, "kitref")


# the whole library

def test_complete_results_give_a_register(demo, tmp_path):
    path = regliberty.write(CORNER, [DEMO.cell], demo, tmp_path / "out", "kitref")
    assert path.name == f"kitref_{CORNER}.lib" and not path.with_suffix(".part").exists()
    cell = liberty.parse(path.read_text()).one("cell", DEMO.cell)
    assert float(cell.attributes["area"]) == pytest.approx(DEMO_AREA)

    ff = cell.one("ff")
    assert ff.names == ["IQ", "IQN"]
    assert (ff.attributes["clocked_on"], ff.attributes["next_state"], ff.attributes["clear"]) == \
        ("CLK", "D", "!RESET_B")

    arc = cell.one("pin", "Q").one("timing")
    assert (arc.attributes["timing_type"], arc.attributes["related_pin"]) == ("rising_edge", "CLK")
    job = register.session(CORNER, DEMO.cell, "CLK-Q-rise-fall")
    assert flat(liberty.values(arc.one("cell_fall"))) == pytest.approx(
        flat(table(lambda i, j: delay(job, i, j), len(SLEWS_NS), len(LOADS_PF))))


def test_constraints_are_three_by_three(demo):
    data = liberty.parse(library_of(demo)).one("cell", DEMO.cell).one("pin", "D")
    groups = {group.attributes["timing_type"]: group for group in data.find("timing")}
    assert set(groups) == {"setup_rising", "hold_rising"}
    for kind in ("setup", "hold"):
        assert groups[f"{kind}_rising"].attributes["related_pin"] == "CLK"
        for sense in ("rise", "fall"):
            constraint = groups[f"{kind}_rising"].one(f"{sense}_constraint")
            assert constraint.names == ["constraint_3x3"]
            assert liberty.index(constraint, 1) == list(CONSTRAINT_SLEWS_NS)
            assert liberty.index(constraint, 2) == list(CONSTRAINT_SLEWS_NS)
            job = register.session(CORNER, DEMO.cell, f"{kind}-rise-D{sense}")
            values = liberty.values(constraint)
            assert len(values) == 3 and all(len(line) == 3 for line in values)
            assert flat(values) == pytest.approx(flat(table(lambda i, j: bound(job, i, j), 3, 3)))


def test_held_pin_has_a_capacitance_and_no_arc(demo):
    pin = liberty.parse(library_of(demo)).one("cell", DEMO.cell).one("pin", "RESET_B")
    assert pin.attributes["direction"] == "input" and not pin.find("timing")
    assert float(pin.attributes["rise_capacitance"]) == pytest.approx(0.0009)


# results that must stop the writer

def test_missing_session_fails(demo):
    result_path(demo, DEMO, "hold-rise-Dfall").unlink()
    with pytest.raises(LibertyError, match="no measurements of session hold-rise-Dfall"):
        library_of(demo)


@pytest.mark.parametrize("text", [
    '{"kind": "setup", "bound_ns": [[0.06, ',
    "",
    "result.json\n",
    b"\xff\xfe{\x00\x00",
    "[]",
])
def test_garbled_result_fails(demo, text):
    path = result_path(demo, DEMO, "setup-rise-Drise")
    if isinstance(text, bytes):
        path.write_bytes(text)
    else:
        path.write_text(text)
    with pytest.raises(LibertyError, match="setup-rise-Drise"):
        library_of(demo)


@pytest.mark.parametrize("field, value", [
    ("session", "setup-rise-Drise"),
    ("corner", "slow_1p08V_125C"),
    ("cell", "sg13g2_dfrbpq_1"),
    ("kind", "setup"),
])
def test_result_of_another_session_fails(demo, field, value):
    edit(demo, DEMO, "hold-rise-Drise", lambda result: result.update({field: value}))
    with pytest.raises(LibertyError, match="another session's measurements"):
        library_of(demo)


def test_copied_result_fails(demo):
    shutil.copy(result_path(demo, DEMO, "CLK-Q-rise-rise"), result_path(demo, DEMO, "CLK-Q-rise-fall"))
    with pytest.raises(LibertyError, match="another session's measurements"):
        library_of(demo)


@pytest.mark.parametrize("name, key", [
    ("setup-rise-Drise", "bound_ns"),
    ("hold-rise-Dfall", "bound_ns"),
    ("CLK-Q-rise-rise", "delay_ns"),
    ("CLK-Q-rise-fall", "transition_ns"),
    ("CLK-Q-rise-fall", "energy_pj"),
    ("CLK-Q-rise-rise", "window_ns"),
])
@pytest.mark.parametrize("value", [math.nan, math.inf, True, False, "0.1", None])
def test_table_entry_that_is_not_a_number_fails(demo, name, key, value):
    def spoil(result):
        result[key][1][2] = value

    edit(demo, DEMO, name, spoil)
    with pytest.raises(LibertyError, match=f"{name}: {key} holds a value that is not a number"):
        library_of(demo)


@pytest.mark.parametrize("shape", [lambda rows: rows[:2], lambda rows: [line[:2] for line in rows], lambda rows: 0.1])
def test_table_of_another_shape_fails(demo, shape):
    edit(demo, DEMO, "setup-rise-Dfall", lambda result: result.update(bound_ns=shape(result["bound_ns"])))
    with pytest.raises(LibertyError, match="bound_ns is not a 3 x 3 table"):
        library_of(demo)


def test_constraint_on_another_index_fails(demo):
    edit(demo, DEMO, "hold-rise-Drise", lambda result: result.update(clock_slews_ns=[0.0186, 0.174, 2.5074]))
    with pytest.raises(LibertyError, match="measured on another index"):
        library_of(demo)


def test_held_pin_without_a_capacitance_fails(demo):
    edit(demo, DEMO, "leakage", lambda result: result.update(held_capacitance_pf={}))
    with pytest.raises(LibertyError, match="no capacitance of RESET_B"):
        library_of(demo)


@pytest.mark.parametrize("value", [math.nan, True])
def test_leakage_power_that_is_not_a_number_fails(demo, value):
    edit(demo, DEMO, "leakage", lambda result: result["states"][3].update(power_w=value))
    with pytest.raises(LibertyError):
        library_of(demo)


def test_register_clocked_on_both_edges_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(register.REGISTERS, TWO_EDGE.cell, TWO_EDGE)
    monkeypatch.setattr(regliberty, "cell_area", lambda reg: DEMO_AREA)
    folder = write_results(tmp_path, TWO_EDGE)
    assert len(register.sessions(CORNER, TWO_EDGE.cell)) == 13
    with pytest.raises(LibertyError, match="needs a statetable"):
        library_of(folder, TWO_EDGE)


# kit area

def test_kit_area_reads_the_macro_size():
    assert regliberty.kit_area("demo_dfrq_1", LEF) == pytest.approx(DEMO_AREA)
    assert regliberty.kit_area("demo_inv_1", LEF) == pytest.approx(1.44 * 3.78)


def test_kit_area_of_a_macro_not_in_the_lef_fails():
    with pytest.raises(LibertyError, match="has no SIZE of nokit"):
        regliberty.kit_area("nokit", LEF)


def test_kit_area_without_the_kit_lef_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(LibertyError, match="is missing"):
        regliberty.kit_area("demo_dfrq_1")
