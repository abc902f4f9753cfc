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

from charcases import undrawn
from charcases import write_results as write_cell_results

CORNER = "typ_1p20V_25C"
LEF = Path(__file__).resolve().parent / "cases" / "demo_kit.lef"
DEMO = replace(register.REGISTERS["sg13g2_dfrbpq_1"], cell="demo_dfrq_1")
TWO_EDGE = replace(DEMO, cell="demo_dfrq_2", edges=("rise", "fall"))
DETFF = register.REGISTERS["rdx12t_detff6_1"]
DEMO_AREA = 9.6 * 3.78


def delay(job, i, j):
    return 0.15 + (0.02 if job.sense == "fall" else 0.0) + (0.04 if job.edge == "fall" else 0.0) + 0.1 * i + 0.5 * j


def bound(job, i, j):
    step = 0.002 if job.edge == "fall" else 0.0
    if job.kind == "setup":
        return 0.06 + (0.01 if job.sense == "fall" else 0.0) + step + 0.03 * i + 0.005 * j
    return -0.02 - (0.004 if job.sense == "fall" else 0.0) - step - 0.01 * i + 0.02 * j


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


def test_register_clocked_on_both_edges_with_a_held_pin_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(register.REGISTERS, TWO_EDGE.cell, TWO_EDGE)
    monkeypatch.setattr(regliberty, "cell_area", lambda reg: DEMO_AREA)
    folder = write_results(tmp_path, TWO_EDGE)
    assert len(register.sessions(CORNER, TWO_EDGE.cell)) == 13
    with pytest.raises(LibertyError, match="statetable is written only .* with no held pin"):
        library_of(folder, TWO_EDGE)


# the dual-edge register of the rdx12t library

ROWS = ["R L : - : L", "R H : - : H", "F L : - : L", "F H : - : H", "L - : - : N", "H - : - : N"]


@pytest.fixture
def detff(tmp_path, monkeypatch):
    undrawn(monkeypatch, DETFF.cell)
    return write_results(tmp_path / "char", DETFF)


def detff_cell(folder):
    return liberty.parse(library_of(folder, DETFF)).one("cell", DETFF.cell)


def test_dual_edge_register_has_a_statetable(detff):
    cell = detff_cell(detff)
    assert not cell.find("ff")
    table = cell.one("statetable")
    assert table.names == ["CLK D", "IQ"]
    rows = [" ".join(row.split()) for row in table.attributes["table"].split(",")]
    assert rows == ROWS
    assert cell.one("pin", "Q").attributes["function"] == "IQ"
    assert "clocked_on_also" not in library_of(detff, DETFF)


def test_statetable_text():
    text = "\n".join(regliberty.statetable_lines(DETFF))
    assert text == ('    statetable ("CLK D", "IQ") {\n'
                    '      table : "R L : - : L, \\\n'
                    '               R H : - : H, \\\n'
                    '               F L : - : L, \\\n'
                    '               F H : - : H, \\\n'
                    '               L - : - : N, \\\n'
                    '               H - : - : N";\n'
                    '    }')


@pytest.mark.parametrize("edges", [("rise",), ("fall", "fall"), ("rise", "rise")])
def test_statetable_of_other_edges_fails(edges):
    with pytest.raises(LibertyError, match="statetable is written only"):
        regliberty.statetable_lines(replace(DETFF, edges=edges))


def test_each_clock_edge_has_its_own_arc(detff):
    arcs = detff_cell(detff).one("pin", "Q").find("timing")
    assert [arc.attributes["timing_type"] for arc in arcs] == ["rising_edge", "falling_edge"]
    for arc, edge in zip(arcs, ("rise", "fall")):
        assert (arc.attributes["related_pin"], arc.attributes["timing_sense"]) == ("CLK", "non_unate")
        for sense in ("rise", "fall"):
            job = register.session(CORNER, DETFF.cell, f"CLK-Q-{edge}-{sense}")
            assert flat(liberty.values(arc.one(f"cell_{sense}"))) == pytest.approx(
                flat(table(lambda i, j: delay(job, i, j), len(SLEWS_NS), len(LOADS_PF))))


def test_each_clock_edge_has_its_own_setup_and_hold(detff):
    data = detff_cell(detff).one("pin", "D")
    groups = {group.attributes["timing_type"]: group for group in data.find("timing")}
    assert len(groups) == len(data.find("timing")) == 4
    for (kind, edge), timing_type in regliberty.CONSTRAINT_TYPES.items():
        assert groups[timing_type].attributes["related_pin"] == "CLK"
        for sense in ("rise", "fall"):
            job = register.session(CORNER, DETFF.cell, f"{kind}-{edge}-D{sense}")
            values = liberty.values(groups[timing_type].one(f"{sense}_constraint"))
            assert flat(values) == pytest.approx(flat(table(lambda i, j: bound(job, i, j), 3, 3)))


def test_clock_capacitance_by_edge(detff):
    clock = detff_cell(detff).one("pin", "CLK")
    assert clock.attributes["clock"] == "true"
    assert float(clock.attributes["rise_capacitance"]) == pytest.approx(0.0021)
    assert float(clock.attributes["fall_capacitance"]) == pytest.approx(0.0019)


def test_energy_of_both_edges_is_their_mean(detff):
    # the falling edge's energy is 0.002 pJ higher, and leakage is taken off over each window
    edit(detff, DETFF, "CLK-Q-fall-rise",
         lambda result: result.update(energy_pj=[[value + 0.002 for value in line] for line in result["energy_pj"]]))
    power = detff_cell(detff).one("pin", "Q").one("internal_power")
    rises = liberty.values(power.one("rise_power"))
    leakage = {edge: 3e-11 + 1e-12 * (7 if edge == "rise" else 3) for edge in ("rise", "fall")}
    for i in range(len(SLEWS_NS)):
        for j in range(len(LOADS_PF)):
            window = (1.5 + 0.2 * j) * 1e-9
            energies = [0.004 + 0.001 * i + extra - leakage[edge] * window * 1e12
                        for edge, extra in (("rise", 0.0), ("fall", 0.002))]
            assert rises[i][j] == pytest.approx(sum(energies) / 2)


@pytest.mark.parametrize("name", ["CLK-Q-fall-rise", "CLK-Q-fall-fall", "setup-fall-Drise", "hold-fall-Dfall",
                                  "setup-rise-Dfall", "leakage"])
def test_dual_edge_register_with_a_missing_session_fails(detff, name):
    result_path(detff, DETFF, name).unlink()
    with pytest.raises(LibertyError, match=f"no measurements of session {name}"):
        library_of(detff, DETFF)


@pytest.mark.parametrize("name, key", [
    ("CLK-Q-fall-fall", "delay_ns"),
    ("CLK-Q-fall-rise", "transition_ns"),
    ("setup-fall-Drise", "bound_ns"),
    ("hold-fall-Dfall", "bound_ns"),
])
def test_dual_edge_register_with_a_garbled_table_fails(detff, name, key):
    edit(detff, DETFF, name, lambda result: result[key][1].__setitem__(2, "0.2"))
    with pytest.raises(LibertyError, match=f"{name}: {key} holds a value that is not a number"):
        library_of(detff, DETFF)


def test_dual_edge_register_with_a_garbled_file_fails(detff):
    result_path(detff, DETFF, "hold-fall-Drise").write_text('{"kind": "hold", "bound_ns": [[')
    with pytest.raises(LibertyError, match="hold-fall-Drise"):
        library_of(detff, DETFF)


def test_session_of_the_other_edge_fails(detff):
    shutil.copy(result_path(detff, DETFF, "setup-rise-Drise"), result_path(detff, DETFF, "setup-fall-Drise"))
    with pytest.raises(LibertyError, match="another session's measurements"):
        library_of(detff, DETFF)


# the rdx12t library, with its register

def test_rdx12t_library_holds_the_register(detff, tmp_path):
    write_cell_results(detff, "rdx12t_inv_1")
    path = liberty.write(CORNER, ["rdx12t_inv_1", DETFF.cell], detff, tmp_path / "lib")
    text = path.read_text()
    assert path.name == f"rdx12t_{CORNER}.lib" and text.count("lu_table_template (constraint_3x3)") == 1
    parsed = liberty.parse(text)
    assert parsed.names == [f"rdx12t_{CORNER}"]
    assert [cell.names[0] for cell in parsed.find("cell")] == ["rdx12t_inv_1", DETFF.cell]
    assert parsed.one("cell", DETFF.cell).one("statetable").names == ["CLK D", "IQ"]
    assert not parsed.one("cell", "rdx12t_inv_1").find("statetable")


def test_rdx12t_library_without_a_register_has_no_constraint_template(detff, tmp_path):
    write_cell_results(detff, "rdx12t_inv_1")
    text = liberty.write(CORNER, ["rdx12t_inv_1"], detff, tmp_path / "lib").read_text()
    assert "constraint_3x3" not in text


def test_rdx12t_library_with_a_missing_register_session_writes_nothing(detff, tmp_path):
    write_cell_results(detff, "rdx12t_inv_1")
    result_path(detff, DETFF, "hold-rise-Drise").unlink()
    out = tmp_path / "lib"
    with pytest.raises(LibertyError, match="hold-rise-Drise"):
        liberty.write(CORNER, ["rdx12t_inv_1", DETFF.cell], detff, out)
    assert list(out.glob("*")) == []


def test_kit_register_is_not_a_cell_of_the_rdx12t_library(detff, tmp_path):
    with pytest.raises(LibertyError, match="unknown cell sg13g2_dfrbpq_1"):
        liberty.write(CORNER, ["sg13g2_dfrbpq_1"], detff, tmp_path / "lib")


def test_register_of_another_library_fails(detff, tmp_path, monkeypatch):
    monkeypatch.setitem(register.REGISTERS, DETFF.cell, replace(DETFF, library="kitref"))
    with pytest.raises(LibertyError, match="register of the kitref library"):
        liberty.write(CORNER, [DETFF.cell], detff, tmp_path / "lib")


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
