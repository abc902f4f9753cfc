import json
from dataclasses import replace

import pytest

from rdx12t import cells, characterise, liberty, logic
from rdx12t.cells import CellSpec, Pin
from rdx12t.corners import LOADS_PF, SLEWS_NS
from rdx12t.liberty import LibertyError

from charcases import CORNER, PIN_STEP, arc_result, edit_arc, result_path, undrawn, write_results


@pytest.fixture
def majority(monkeypatch):
    # every input of a majority gate is unate with two side states
    name = "sample_maj3"
    pins = (Pin("A", "INPUT"), Pin("B", "INPUT"), Pin("C", "INPUT"),
            Pin("Y", "OUTPUT", function="A&B | A&C | B&C")) + cells.SUPPLIES
    monkeypatch.setitem(cells.CELLS, name, CellSpec(name, cells.draw_inv_1, pins, "CORE"))
    return name


# worst

@pytest.mark.parametrize("first, second", [
    ([[1.0, 5.0], [2.0, 0.5]], [[3.0, 2.0], [1.5, 0.7]]),
    ([[3.0, 2.0], [1.5, 0.7]], [[1.0, 5.0], [2.0, 0.5]]),
])
def test_worst_takes_the_greater_in_either_order(first, second):
    assert liberty.worst([first, second]) == [[3.0, 5.0], [2.0, 0.7]]


@pytest.mark.parametrize("other", [[[1.0, 2.0]], [[1.0, 2.0, 3.0], [4.0, 5.0, 6.0]]])
def test_worst_of_different_shapes_fails(other):
    with pytest.raises(LibertyError, match="shapes"):
        liberty.worst([[[1.0, 2.0], [3.0, 4.0]], other])


def test_worst_of_nothing_fails():
    with pytest.raises(LibertyError):
        liberty.worst([])


def test_ragged_table_fails():
    with pytest.raises(LibertyError, match="ragged"):
        liberty.worst([[[1.0, 2.0], [3.0]], [[1.0, 2.0], [3.0]]])


# reading results

def test_reads_every_session(tmp_path):
    found = liberty.read_results(CORNER, "rdx12t_inv_1", write_results(tmp_path, "rdx12t_inv_1"))
    assert sorted(found) == ["A-Y-fall", "A-Y-rise", "leakage"]


def test_missing_session_fails(tmp_path):
    write_results(tmp_path, "rdx12t_inv_1")
    (tmp_path / CORNER / "rdx12t_inv_1" / "A-Y-fall" / "result.json").unlink()
    with pytest.raises(LibertyError, match="session A-Y-fall"):
        liberty.read_results(CORNER, "rdx12t_inv_1", tmp_path)


def test_garbled_result_fails(tmp_path):
    write_results(tmp_path, "rdx12t_inv_1")
    (tmp_path / CORNER / "rdx12t_inv_1" / "leakage" / "result.json").write_text('{"kind": "leak')
    with pytest.raises(LibertyError, match="result.json"):
        liberty.read_results(CORNER, "rdx12t_inv_1", tmp_path)


def test_result_of_another_session_fails(tmp_path):
    write_results(tmp_path, "rdx12t_inv_1")
    folder = tmp_path / CORNER / "rdx12t_inv_1"
    (folder / "A-Y-fall" / "result.json").write_text((folder / "A-Y-rise" / "result.json").read_text())
    with pytest.raises(LibertyError, match="another session"):
        liberty.read_results(CORNER, "rdx12t_inv_1", tmp_path)


# writing

def test_incomplete_results_write_nothing(tmp_path):
    runs = write_results(tmp_path / "char", "rdx12t_inv_1")
    write_results(runs, "rdx12t_tiehi")
    (runs / CORNER / "rdx12t_tiehi" / "leakage" / "result.json").unlink()
    out = tmp_path / "lib"
    with pytest.raises(LibertyError, match="rdx12t_tiehi"):
        liberty.write(CORNER, ["rdx12t_inv_1", "rdx12t_tiehi"], runs, out)
    assert list(out.glob("*")) == []


def test_unknown_cell_fails(tmp_path):
    out = tmp_path / "lib"
    with pytest.raises(LibertyError, match="unknown cell nokit_inv"):
        liberty.write(CORNER, ["nokit_inv"], write_results(tmp_path / "char", "rdx12t_inv_1"), out)
    assert list(out.glob("*")) == []


def test_unate_arc_takes_the_greater_side_state(tmp_path, majority):
    runs = write_results(tmp_path / "char", majority)
    path = liberty.write(CORNER, ["rdx12t_inv_1", majority], write_results(runs, "rdx12t_inv_1"), tmp_path / "lib")
    assert sorted(item.name for item in path.parent.iterdir()) == ["rdx12t_typ_1p20V_25C.lib"]

    library = liberty.parse(path.read_text())
    pin = library.one("cell", majority).one("pin", "Y")
    assert pin.attributes["function"] == "A&B | A&C | B&C"
    for related in ("A", "B", "C"):
        timing = [group for group in pin.find("timing") if group.attributes["related_pin"] == related]
        assert len(timing) == 1 and "when" not in timing[0].attributes
        assert timing[0].attributes["timing_sense"] == "positive_unate"
        for edge, step in (("rise", 0.0), ("fall", 0.5)):
            table = timing[0].one(f"cell_{edge}")
            assert liberty.index(table, 1) == list(SLEWS_NS) and liberty.index(table, 2) == list(LOADS_PF)
            expected = [[1 + PIN_STEP[related] + step + 0.1 * i + 0.01 * j + 0.005 for j in range(5)]
                        for i in range(5)]
            assert liberty.values(table) == [pytest.approx(line) for line in expected]


# non-unate arcs, split by sense

# sense of S from A, written out by hand: with B^CI low S follows A, with it high S is !A
S_FROM_A = {(0, 0): "positive_unate", (0, 1): "negative_unate", (1, 0): "negative_unate", (1, 1): "positive_unate"}


def adder_library(tmp_path, monkeypatch, edit=None):
    undrawn(monkeypatch, "rdx12t_fa_1")
    runs = write_results(tmp_path / "char", "rdx12t_fa_1")
    if edit:
        edit(runs)
    path = liberty.write(CORNER, ["rdx12t_fa_1"], runs, tmp_path / "lib")
    return liberty.parse(path.read_text()).one("cell", "rdx12t_fa_1")


def groups(cell, output, related, kind="timing"):
    return [group for group in cell.one("pin", output).find(kind) if group.attributes["related_pin"] == related]


def by_sense(cell, output, related):
    found = {group.attributes["timing_sense"]: group for group in groups(cell, output, related)}
    assert len(found) == 2 == len(groups(cell, output, related))
    return found


def test_sum_of_side_states_matches_the_hand_table(tmp_path, monkeypatch):
    found = by_sense(adder_library(tmp_path, monkeypatch), "S", "A")
    conditions = {sense: logic.parse(group.attributes["when"]) for sense, group in found.items()}
    for (b, ci), sense in S_FROM_A.items():
        for candidate, tree in conditions.items():
            assert logic.evaluate(tree, {"B": b, "CI": ci}) == (candidate == sense), (b, ci, candidate)


def test_split_groups_carry_when_and_sdf_cond(tmp_path, monkeypatch):
    cell = adder_library(tmp_path, monkeypatch)
    found = by_sense(cell, "S", "A")
    assert found["positive_unate"].attributes["when"] == "!B&!CI | B&CI"
    assert found["positive_unate"].attributes["sdf_cond"] == "(B == 1'b0 && CI == 1'b0) || (B == 1'b1 && CI == 1'b1)"
    assert found["negative_unate"].attributes["when"] == "!B&CI | B&!CI"

    # the carry is unate, so one group with no condition
    for related in ("A", "B", "CI"):
        carry = groups(cell, "CO", related)
        assert len(carry) == 1 and "when" not in carry[0].attributes and "sdf_cond" not in carry[0].attributes


@pytest.mark.parametrize("first, second", [(0.31, 0.22), (0.22, 0.31)])
def test_split_group_takes_its_own_worst(tmp_path, monkeypatch, first, second):
    # the negative states are the slowest of all, so a group that strays across senses shows it
    def edit(runs):
        for side, value in (({"B": 0, "CI": 0}, first), ({"B": 1, "CI": 1}, second),
                            ({"B": 0, "CI": 1}, 0.9), ({"B": 1, "CI": 0}, 0.8)):
            edit_arc(runs, "rdx12t_fa_1", "A", "S", "rise", side,
                     delay_ns=value, transition_ns=value / 2, energy_pj=value / 100)

    cell = adder_library(tmp_path, monkeypatch, edit)
    expected = {"positive_unate": 0.31, "negative_unate": 0.9}
    for sense, group in by_sense(cell, "S", "A").items():
        assert liberty.values(group.one("cell_rise")) == [[pytest.approx(expected[sense])] * 5] * 5
        assert liberty.values(group.one("rise_transition")) == [[pytest.approx(expected[sense] / 2)] * 5] * 5

    # each state has a power group of its own, and with B != CI the edge also moves CO, which carries half
    # of a flat table
    energy = {"!B&!CI": first / 100, "B&CI": second / 100, "!B&CI": 0.9 / 200, "B&!CI": 0.8 / 200}
    powers = groups(cell, "S", "A", "internal_power")
    assert sorted(group.attributes["when"] for group in powers) == sorted(energy)
    for group in powers:
        assert liberty.values(group.one("rise_power")) == [[pytest.approx(energy[group.attributes["when"]])] * 5] * 5


# internal power groups, one for each side state

CARRY_STATES = ({"B": 0, "CI": 1}, {"B": 1, "CI": 0})


@pytest.mark.parametrize("low, high", [CARRY_STATES, CARRY_STATES[::-1]])
@pytest.mark.parametrize("edge, other", [("rise", "fall"), ("fall", "rise")])
def test_each_side_state_has_a_power_group_with_its_own_energy(tmp_path, monkeypatch, low, high, edge, other):
    # states 1 % apart still have a group each
    def edit(runs):
        edit_arc(runs, "rdx12t_fa_1", "A", "CO", edge, low, energy_pj=0.01)
        edit_arc(runs, "rdx12t_fa_1", "A", "CO", edge, high, energy_pj=0.0101)

    cell = adder_library(tmp_path, monkeypatch, edit)
    found = {group.attributes["when"]: group for group in groups(cell, "CO", "A", "internal_power")}
    assert sorted(found) == ["!B&CI", "B&!CI"] and len(groups(cell, "CO", "A", "internal_power")) == 2

    # the edge moves CO and S, so CO's groups keep half of a flat table
    for state, energy in ((low, 0.005), (high, 0.00505)):
        group = found[logic.when(state.items())]
        assert liberty.values(group.one(f"{edge}_power")) == [[pytest.approx(energy)] * 5] * 5
        assert liberty.values(group.one(f"{other}_power")) == [[pytest.approx(0.001)] * 5] * 5

    # the timing group stays one, with no condition
    timing = groups(cell, "CO", "A")
    assert len(timing) == 1 and "when" not in timing[0].attributes


def test_power_groups_of_a_non_unate_arc_follow_the_states_of_each_sense(tmp_path, monkeypatch):
    cell = adder_library(tmp_path, monkeypatch)
    senses = {group.attributes["timing_sense"]: logic.parse(group.attributes["when"])
              for group in groups(cell, "S", "A")}
    powers = groups(cell, "S", "A", "internal_power")
    assert len(powers) == len(S_FROM_A)

    # in each state exactly one power group holds, and the timing group of its sense holds too
    for (b, ci), sense in S_FROM_A.items():
        state = {"B": b, "CI": ci}
        holding = [group for group in powers if logic.evaluate(logic.parse(group.attributes["when"]), state)]
        assert len(holding) == 1 and holding[0].attributes["when"] == logic.when(state.items())
        assert logic.evaluate(senses[sense], state)


def test_power_group_of_a_non_unate_arc_with_one_state_a_sense_carries_its_when(tmp_path):
    runs = write_results(tmp_path / "char", "rdx12t_xor2_1")
    path = liberty.write(CORNER, ["rdx12t_xor2_1"], runs, tmp_path / "lib")
    cell = liberty.parse(path.read_text()).one("cell", "rdx12t_xor2_1")
    for related, whens in (("A", ["!B", "B"]), ("B", ["!A", "A"])):
        powers = groups(cell, "Y", related, "internal_power")
        assert sorted(group.attributes["when"] for group in powers) == whens


# energy of an edge that moves both outputs

def graded_energy(runs):
    """Energy that differs by session and slew, and grows with load but for the last slew, where it falls,
    so a wrong column or session or the least entry of a row in place of the least load's shows."""
    for job in characterise.sessions(CORNER, "rdx12t_fa_1"):
        if job.arc is None:
            continue
        path = result_path(runs, "rdx12t_fa_1", job.name)
        result = json.loads(path.read_text())
        result["energy_pj"] = [[graded(job.arc.related, job.arc.output, i, j) for j in range(len(LOADS_PF))]
                               for i in range(len(SLEWS_NS))]
        path.write_text(json.dumps(result))


def graded(related, output, i, j):
    slope = -0.001 if i == len(SLEWS_NS) - 1 else 0.001
    return 0.02 + 0.004 * PIN_STEP[related] + (0.002 if output == "S" else 0.0) + 0.0001 * i + slope * j


@pytest.mark.parametrize("related, side, moving", [
    ("A", (("B", 0), ("CI", 1)), ["CO", "S"]),
    ("B", (("A", 1), ("CI", 0)), ["CO", "S"]),
    ("A", (("B", 1), ("CI", 1)), ["S"]),
    ("CI", (("A", 0), ("B", 0)), ["S"]),
])
def test_moving_outputs_of_an_adder_edge(related, side, moving):
    found = [job for job in characterise.sessions(CORNER, "rdx12t_fa_1")
             if job.arc and job.arc.related == related and job.arc.side == side and job.arc.output == "S"]
    assert len(found) == 2
    for job in found:
        assert liberty.moving_outputs("rdx12t_fa_1", job) == moving


def test_session_that_does_not_move_its_own_output_fails():
    job = next(job for job in characterise.sessions(CORNER, "rdx12t_fa_1")
               if job.arc and job.arc.output == "CO" and job.arc.related == "A")
    stray = replace(job, arc=replace(job.arc, side=(("B", 1), ("CI", 1))))
    with pytest.raises(LibertyError, match="does not move its own output CO"):
        liberty.moving_outputs("rdx12t_fa_1", stray)


def test_session_with_an_input_at_no_level_fails():
    job = next(job for job in characterise.sessions(CORNER, "rdx12t_fa_1")
               if job.arc and job.arc.output == "CO" and job.arc.related == "A")
    with pytest.raises(logic.FunctionError, match="has no value"):
        liberty.moving_outputs("rdx12t_fa_1", replace(job, arc=replace(job.arc, side=(("B", 1),))))


def test_edge_that_moves_both_outputs_counts_its_open_output_energy_once(tmp_path, monkeypatch):
    cell = adder_library(tmp_path, monkeypatch, graded_energy)
    for related in ("A", "B", "CI"):
        others = [pin for pin in ("A", "B", "CI") if pin != related]
        for levels in ((0, 1), (1, 0), (0, 0), (1, 1)):
            when = logic.when(zip(others, levels))
            carry = [group for group in groups(cell, "CO", related, "internal_power")
                     if group.attributes["when"] == when]
            sums = [group for group in groups(cell, "S", related, "internal_power")
                    if group.attributes["when"] == when]
            assert len(sums) == 1 and len(carry) == (1 if levels[0] != levels[1] else 0)
            for edge in ("rise_power", "fall_power"):
                s = liberty.values(sums[0].one(edge))
                for i in range(len(SLEWS_NS)):
                    for j in range(len(LOADS_PF)):
                        if not carry:
                            # an edge that moves S alone keeps its whole energy
                            assert s[i][j] == pytest.approx(graded(related, "S", i, j))
                            continue
                        # the two groups add up to the two sessions less half of their least-load energy
                        co = liberty.values(carry[0].one(edge))
                        whole = graded(related, "CO", i, j) + graded(related, "S", i, j)
                        least = graded(related, "CO", i, 0) + graded(related, "S", i, 0)
                        assert co[i][j] + s[i][j] == pytest.approx(whole - least / 2)
                        assert co[i][j] == pytest.approx(graded(related, "CO", i, j) - graded(related, "CO", i, 0) / 2)


def test_edge_of_a_one_output_cell_keeps_its_energy(tmp_path):
    runs = write_results(tmp_path / "char", "rdx12t_inv_1")
    edit_arc(runs, "rdx12t_inv_1", "A", "Y", "rise", {}, energy_pj=0.0031)
    path = liberty.write(CORNER, ["rdx12t_inv_1"], runs, tmp_path / "lib")
    power = liberty.parse(path.read_text()).one("cell", "rdx12t_inv_1").one("pin", "Y").one("internal_power")

    # a unate arc with one side state has one group, with no condition
    assert "when" not in power.attributes
    assert liberty.values(power.one("rise_power")) == [[pytest.approx(0.0031)] * 5] * 5
    assert liberty.values(power.one("fall_power")) == [[pytest.approx(0.002)] * 5] * 5


def test_split_arc_with_a_missing_session_fails(tmp_path, monkeypatch):
    def edit(runs):
        edit_arc(runs, "rdx12t_fa_1", "A", "S", "fall", {"B": 1, "CI": 0}).unlink()

    with pytest.raises(LibertyError, match="no measurements of session A-S-fall-B1-CI0"):
        adder_library(tmp_path, monkeypatch, edit)


def test_split_arc_with_a_garbled_result_fails(tmp_path, monkeypatch):
    def edit(runs):
        edit_arc(runs, "rdx12t_fa_1", "A", "S", "rise", {"B": 1, "CI": 1}).write_text('{"kind": "arc", "delay')

    with pytest.raises(LibertyError, match="A-S-rise-B1-CI1.*result.json"):
        adder_library(tmp_path, monkeypatch, edit)


@pytest.mark.parametrize("value", ["0.2", float("nan"), float("inf"), True])
def test_split_arc_with_a_table_entry_that_is_no_number_fails(tmp_path, monkeypatch, value):
    def edit(runs):
        edit_arc(runs, "rdx12t_fa_1", "A", "S", "rise", {"B": 0, "CI": 1}, delay_ns=value)

    with pytest.raises(LibertyError, match="A-S-rise-B0-CI1: delay_ns holds a value that is not a number"):
        adder_library(tmp_path, monkeypatch, edit)


def test_group_without_a_side_state_fails():
    # a session list that lost one side state's fall edge
    runs = {}
    for job in characterise.sessions(CORNER, "rdx12t_xor2_1"):
        if job.arc and not (job.edge == "fall" and job.arc.side == (("B", 1),) and job.arc.related == "A"):
            runs[job.name] = (job, arc_result(job))
    with pytest.raises(LibertyError, match=r"A to Y has no fall session \(B\)"):
        liberty.timing_groups("rdx12t_xor2_1", runs)
