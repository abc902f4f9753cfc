import pytest

from rdx12t import cells, liberty
from rdx12t.cells import CellSpec, Pin
from rdx12t.corners import LOADS_PF, SLEWS_NS
from rdx12t.liberty import LibertyError

from charcases import CORNER, PIN_STEP, write_results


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


@pytest.mark.parametrize("pick", [liberty.worst, liberty.mean])
def test_ragged_table_fails(pick):
    with pytest.raises(LibertyError, match="ragged"):
        pick([[[1.0, 2.0], [3.0]], [[1.0, 2.0], [3.0]]])


def test_mean_of_nothing_fails():
    with pytest.raises(LibertyError):
        liberty.mean([])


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

