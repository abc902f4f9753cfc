import pytest

from rdx12t import adder
from rdx12t import template as tp


def test_sequence_has_fourteen_gates_and_one_break():
    groups = adder.parse(adder.SEQUENCE)
    assert len(groups) == 2
    assert sum(len(tokens) // 2 for tokens in groups) == 14


def test_part_ending_on_a_gate_fails():
    with pytest.raises(ValueError, match="does not start and end with a node"):
        adder.parse("CO X VSS B")


def test_unknown_gate_fails():
    with pytest.raises(KeyError):
        adder.place(adder.parse("CO nokit VSS"))


def test_strip_fills_its_last_site():
    placed, width = adder.place(adder.parse(adder.SEQUENCE))
    assert tp.sites(width) == 17
    assert placed[-1]["right"] == pytest.approx(width - tp.ACTIV_KEEPOUT)
    assert placed[0]["left"] == pytest.approx(tp.ACTIV_KEEPOUT)


def test_strip_one_site_short_fails():
    _, width = adder.place(adder.parse(adder.SEQUENCE))
    adder.place(adder.parse(adder.SEQUENCE), width)
    with pytest.raises(ValueError, match="more than"):
        adder.place(adder.parse(adder.SEQUENCE), round(width - tp.SITE_WIDTH, 3))


def test_neighbouring_gates_keep_their_gaps():
    placed, _ = adder.place(adder.parse(adder.SEQUENCE))
    for group in placed:
        gates = [gate.x for gate in group["columns"]]
        nodes = group["nodes"]
        for index, (left, right) in enumerate(zip(gates, gates[1:])):
            contacted = nodes[index + 1].contacted
            # contacted: two Cnt.f and a contact; bare: pads on neighbouring tracks keep Gat.b
            assert right - left == pytest.approx(0.51 if contacted else 0.435)
    assert placed[1]["left"] - placed[0]["right"] >= 0.21 - 1e-9


@pytest.mark.parametrize("top, count", [(0.30, 1), (0.295, 0), (0.64, 2), (0.635, 1)])
def test_contact_rows_at_their_limits(top, count):
    if count == 0:
        with pytest.raises(ValueError, match="no contact fits"):
            adder.contact_rows(0.0, top, 0.0, 9.0)
    else:
        assert len(adder.contact_rows(0.0, top, 0.0, 9.0)) == count


def test_contact_rows_keep_inside_both_limits():
    rows = adder.contact_rows(0.0, 2.0, 0.40, 1.0)
    assert rows[0] - 0.08 >= 0.40 - 1e-9 and rows[-1] + 0.08 <= 1.0 + 1e-9
