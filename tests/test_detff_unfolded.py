from pathlib import Path

import klayout.db as kdb
import pytest

from rdx12t import detff_unfolded as unfolded
from rdx12t import layers
from rdx12t import template as tp

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "rdx12t_detff6_1.spice"


def resized(changes):
    devices = dict(unfolded.DEVICES)
    for name, width in changes.items():
        drain, gate, source, _ = devices[name]
        devices[name] = (drain, gate, source, width)
    return devices


def gate_widths(canvas):
    """Widths of the drawn channels, nMOS and pMOS, from poly over diffusion."""
    layout, cell = canvas.layout, canvas.cell
    activ = kdb.Region(cell.shapes(layout.layer(*layers.ACTIV))).merged()
    poly = kdb.Region(cell.shapes(layout.layer(*layers.GATPOLY))).merged()
    widths = {"n": [], "p": []}
    for channel in (activ & poly).each():
        box = channel.bbox()
        assert channel.is_box() and box.width() == tp.to_dbu(0.13)
        side = "n" if box.top * tp.DBU < tp.WELL_EDGE else "p"
        widths[side].append(round(box.height() * tp.DBU, 3))
    return {side: sorted(values) for side, values in widths.items()}


def schematic_widths(schematic):
    widths = {"n": [], "p": []}
    for kind, _, _, _, _, width, _ in schematic.values():
        widths["n" if kind.endswith("nmos") else "p"].append(width)
    return {side: sorted(values) for side, values in widths.items()}


def edited(tmp_path, old, new):
    text = SCHEMATIC.read_text()
    assert old in text
    path = tmp_path / "rdx12t_detff6_1.spice"
    path.write_text(text.replace(old, new))
    return path


# schematic against the sequence and the drawing

def test_sequence_places_the_schematic_devices():
    assert unfolded.compare(unfolded.read_schematic(SCHEMATIC)) == []


def test_drawn_channels_have_the_schematic_widths():
    widths = gate_widths(unfolded.draw("rdx12t_detff6_1"))
    assert widths == schematic_widths(unfolded.read_schematic(SCHEMATIC))
    assert len(widths["n"]) == len(widths["p"]) == 15


def test_width_is_23_sites():
    assert tp.sites(unfolded.draw("rdx12t_detff6_1").width) == 23


def test_missing_line_is_a_difference(tmp_path):
    line = "XMN7 knr br VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1\n"
    differences = unfolded.compare(unfolded.read_schematic(edited(tmp_path, line, "")))
    assert len(differences) == 1 and differences[0].startswith("MN7:")


@pytest.mark.parametrize("width", ["1.18", "1.22"])
def test_other_width_is_a_difference(tmp_path, width):
    path = edited(tmp_path, "XMP15 Q xn VDD VDD sg13_lv_pmos w=1.2u", f"XMP15 Q xn VDD VDD sg13_lv_pmos w={width}u")
    differences = unfolded.compare(unfolded.read_schematic(path))
    assert len(differences) == 1 and differences[0].startswith("MP15:")


@pytest.mark.parametrize("old, new", [("XMN4 ar ckb dn", "XMN4 ar ck dn"), ("XMN4 ar ckb dn VSS", "XMN4 ar ckb dn dn")])
def test_other_gate_or_body_is_a_difference(tmp_path, old, new):
    path = edited(tmp_path, old, new)
    assert [line[:4] for line in unfolded.compare(unfolded.read_schematic(path))] == ["MN4:"]


@pytest.mark.parametrize("old, new", [
    ("w=0.42u l=0.13u ng=1 m=1\nXMP1", "w=0.42u l=0.13u\nXMP1"),
    ("XMN2 ck ckb VSS VSS sg13_lv_nmos w=0.8u", "XMN2 ck ckb VSS VSS sg13_lv_nmos w=0.8xu"),
    ("XMN3 dn D VSS VSS", "XMN3 dn D VSS"),
    (".ends rdx12t_detff6_1", ""),
    ("XMP14 xn x VDD VDD", "RMP14 xn x VDD VDD"),
])
def test_garbled_schematic_fails(tmp_path, old, new):
    with pytest.raises(ValueError):
        unfolded.read_schematic(edited(tmp_path, old, new))


def test_repeated_device_fails(tmp_path):
    line = "XMN7 knr br VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1\n"
    with pytest.raises(ValueError, match="given twice"):
        unfolded.read_schematic(edited(tmp_path, line, line + line))


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(OSError):
        unfolded.read_schematic(tmp_path / "none.spice")


# widths a sizing study may draw

def test_narrowest_widths_draw():
    devices = resized({name: 0.15 for name in unfolded.DEVICES})
    widths = gate_widths(unfolded.draw("rdx12t_detff6_1", devices))
    assert widths == {"n": [0.15] * 15, "p": [0.15] * 15}


@pytest.mark.parametrize("width", [0.145, 0.1525])
def test_width_under_act_a_or_off_grid_fails(width):
    with pytest.raises(ValueError, match="Act.a or off the 5 nm grid"):
        unfolded.draw("rdx12t_detff6_1", resized({"MN4": width}))


def test_device_crowding_a_poly_contact_fails():
    unfolded.draw("rdx12t_detff6_1", resized({"MN4": 0.42}))
    with pytest.raises(ValueError, match="Cnt.e"):
        unfolded.draw("rdx12t_detff6_1", resized({"MN4": 0.425}))


@pytest.mark.parametrize("left, right, pitch", [(0.30, 0.30, 0.40), (0.30, 0.305, 0.43), (0.305, 0.30, 0.43)])
def test_bare_node_pitch(left, right, pitch):
    devices = resized({"MN6": left, "MN7": right})
    items = unfolded.parse(unfolded.SEQUENCE, devices)
    unfolded.place(items, devices)
    gates = [item for item in items if isinstance(item, unfolded.Gate)]
    first = next(gate for gate in gates if gate.devices["n"] == "MN6")
    second = next(gate for gate in gates if gate.devices["n"] == "MN7")
    assert second.x - first.x == pytest.approx(pitch)


# sequence and routes

def test_device_between_wrong_nodes_fails():
    sequence = unfolded.SEQUENCE.replace("S MN3/MP3 dn", "S MN3/MP3 ar")
    with pytest.raises(ValueError, match="MN3 sits between"):
        unfolded.parse(sequence)


def test_device_left_out_fails():
    sequence = unfolded.SEQUENCE.replace("|ck| S MN3/MP3 dn |dn|", "|ck|")
    with pytest.raises(ValueError, match="every device"):
        unfolded.parse(sequence)


@pytest.mark.parametrize("br_track, ck_track, fails", [(1, 3, False), (2, 3, True), (1, 2, True)])
def test_pads_beside_a_bare_node_two_tracks_apart(br_track, ck_track, fails):
    moved = {("br", 1): br_track, ("ck", 3): ck_track}
    routes = [(net, moved.get((net, track), track), terminals) for net, track, terminals in unfolded.ROUTES]
    drawing = unfolded.Drawing("rdx12t_detff6_1", unfolded.DEVICES, unfolded.SEQUENCE, routes)
    if fails:
        with pytest.raises(ValueError, match="too close"):
            drawing.draw()
    else:
        drawing.draw()


def test_track_outside_the_band_fails():
    with pytest.raises(ValueError, match="outside"):
        unfolded.track_y(10)
