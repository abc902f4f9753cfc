import importlib.util
from pathlib import Path

import pytest

PATH = Path(__file__).resolve().parent.parent / "study" / "fa_fold.py"
spec = importlib.util.spec_from_file_location("fa_fold", PATH)
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)
terminals = study.terminals


def test_disjoint_nets_share_one_track():
    channel = {"a": terminals(bottom=[0, 2]), "b": terminals(bottom=[3, 5])}
    assert study.tracks(channel) == 1


def test_touching_nets_need_two_tracks():
    channel = {"a": terminals(bottom=[0, 3]), "b": terminals(bottom=[3.5, 5], free=[3])}
    assert study.tracks(channel) == 2


def test_nested_top_terminals_stack():
    # b comes down from above inside a's span, so a runs below b
    channel = {"a": terminals(top=[0, 5]), "b": terminals(top=[2, 3]), "c": terminals(bottom=[1, 4])}
    assert study.tracks(channel) == 3


@pytest.mark.parametrize("first, second", [("a", "b"), ("b", "a")])
def test_crossing_nets_do_not_route(first, second):
    channel = {first: terminals(top=[0, 3]), second: terminals(top=[2, 5])}
    assert study.tracks(channel) is None


def test_two_wires_down_at_one_place_do_not_route():
    channel = {"a": terminals(top=[0, 2]), "b": terminals(top=[2, 4])}
    assert study.tracks(channel) is None


def test_free_points_need_no_wire_across():
    channel = {"a": terminals(top=[0, 4]), "b": terminals(free=[1, 3])}
    assert study.tracks(channel) == 2


def test_through_wire_just_past_a_span_routes():
    channel = {"a": terminals(bottom=[0, 2])}
    assert study.tracks(channel, [(2.5, "b")]) == 1
    assert study.tracks(channel, [(2, "b")]) is None
    assert study.tracks(channel, [(2, "a")]) == 1


def test_single_terminal_needs_no_track():
    assert study.tracks({"a": terminals(top=[1])}) == 0


def test_garbled_terminals_fail():
    with pytest.raises(study.ChannelError, match="unknown kinds"):
        study.tracks({"a": {"top": {0}, "side": {2}}})


@pytest.mark.parametrize("order", [1, -1])
def test_fewest_takes_the_lower_score_in_either_order(order):
    scored = [((3, 2), "worse"), ((2, 5), "better")][::order]
    assert study.fewest(scored) == ((2, 5), "better")
    assert study.fewest([]) is None


def test_trails_of_an_inverter_pair():
    found = study.trails([("A", "Y", "G"), ("B", "Z", "G")])
    assert (("Y", "G", "Z"), ("A", "B")) in found
    assert all(len(gates) == 2 for _, gates in found)


def test_carry_inside_the_sum_routes_in_three_tracks_a_gap():
    # the arrangement that the whole search ranks best
    key = (("S", "G", "n5", "n4", "y", "n3", "G", "n3", "G"), ("y", "CI", "B", "A", "x", "CI", "A", "B"),
           ("n1", "x", "n2", "G", "n1", "G", "CO"), ("CI", "A", "B", "B", "A", "x"), 5)
    score, _ = study.analyse(*key)
    assert score[0] == 3
