import klayout.db as kdb
import pytest

from rdx12t import cells, layers, xor2
from rdx12t import template as tp
from rdx12t.canvas import Canvas
from rdx12t.rules import rule


def test_unknown_cell_fails(tmp_path, capsys):
    with pytest.raises(KeyError, match="no generator for cell nokit_inv_1"):
        cells.build("nokit_inv_1")
    assert cells.main(["--out", str(tmp_path), "nokit_inv_1"]) == 1
    assert "no generator for cell nokit_inv_1" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_every_cell_draws(tmp_path):
    assert cells.main(["--out", str(tmp_path)]) == 0
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted(f"{name}.gds" for name in cells.CELLS)


def test_widths_in_sites():
    widths = {name: tp.sites(cells.build(name).width) for name in cells.CELLS}
    assert widths == {"rdx12t_inv_1": 2, "rdx12t_tiehi": 2, "rdx12t_tielo": 2, "rdx12t_xor2_1": 7, "rdx12t_fa_1": 17,
                      "rdx12t_detff6_1": 23,
                      "rdx12t_tap": 3, "rdx12t_fill_1": 1}


def canvas():
    frame = Canvas("nokit_column", 0.96)
    frame.frame()
    return frame


def test_widest_nmos_fits_and_one_step_more_fails():
    cells.Column(canvas(), wn=1.255, wp=1.12)
    with pytest.raises(ValueError, match="nMOS of 1.26 um crosses the NWell edge"):
        cells.Column(canvas(), wn=1.26, wp=1.12)


def test_widest_pmos_fits_and_one_step_more_fails():
    cells.Column(canvas(), wn=0.74, wp=1.78)
    with pytest.raises(ValueError, match="pMOS of 1.785 um crosses the NWell edge"):
        cells.Column(canvas(), wn=0.74, wp=1.785)


def test_gate_contact_limits():
    column = cells.Column(canvas(), wn=0.74, wp=1.12)
    low = round(column.n_top + 0.14 + 0.08, 3)
    high = round(column.p_bottom - 0.14 - 0.08, 3)
    column.gate_contact(low)
    column.gate_contact(high)
    with pytest.raises(ValueError, match="too close to a channel"):
        column.gate_contact(low - 0.005)
    with pytest.raises(ValueError, match="too close to a channel"):
        column.gate_contact(high + 0.005)


def test_column_needs_two_sites():
    with pytest.raises(ValueError, match="does not fit"):
        frame = Canvas("nokit_narrow", 0.48)
        cells.Column(frame, wn=0.74, wp=1.12)


def test_canvas_off_site_width_fails():
    with pytest.raises(ValueError, match="not a whole number of sites"):
        Canvas("nokit_odd", 0.5)


def pin_metal(path, name):
    """The merged Metal1 under each pin label of a cell's GDS."""
    layout = kdb.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    metal = kdb.Region(cell.begin_shapes_rec(layout.find_layer(*layers.METAL1))).merged()
    pins = {}
    for shape in cell.shapes(layout.find_layer(*layers.METAL1_PIN)).each():
        if shape.is_text():
            x, y = shape.text.x, shape.text.y
            under = metal.interacting(kdb.Region(kdb.Box(x - 1, y - 1, x + 1, y + 1)))
            pins[shape.text.string] = pins.get(shape.text.string, kdb.Region()) + under
    return pins


def landings(metal, width):
    """Site centres and pin tracks where a Via1 with its Metal1 enclosure fits inside the metal."""
    half = rule("V1.a") / 2
    found = []
    for x in tp.m2_tracks(width):
        for y in tp.PIN_TRACKS:
            for side, end in ((rule("V1.c"), rule("V1.c1")), (rule("V1.c1"), rule("V1.c"))):
                box = kdb.Box(tp.to_dbu(x - half - side), tp.to_dbu(y - half - end),
                              tp.to_dbu(x + half + side), tp.to_dbu(y + half + end))
                if (kdb.Region(box) - metal).is_empty():
                    found.append((x, y))
                    break
    return found


def test_landing_just_fits_and_one_step_less_fails(tmp_path):
    short = rule("V1.a") + 2 * rule("V1.c")
    long = rule("V1.a") + 2 * rule("V1.c1")
    for height, expected in ((short, [(0.24, 0.84)]), (short - 0.005, [])):
        frame = Canvas("nokit_pin", 0.96)
        frame.frame()
        frame.pin("A", 0.24 - long / 2, 0.84 - height / 2, 0.24 + long / 2, 0.84 + height / 2)
        frame.write(tmp_path / "nokit_pin.gds")
        assert landings(pin_metal(tmp_path / "nokit_pin.gds", "nokit_pin")["A"], 0.96) == expected


def test_xor2_pins_offer_two_landings(tmp_path):
    canvas = cells.build("rdx12t_xor2_1")
    canvas.write(tmp_path / "rdx12t_xor2_1.gds")
    pins = pin_metal(tmp_path / "rdx12t_xor2_1.gds", "rdx12t_xor2_1")
    assert sorted(pins) == ["A", "B", "VDD", "VSS", "Y"]
    found = {name: landings(pins[name], canvas.width) for name in ("A", "B", "Y")}
    assert found == {"A": [(1.2, 1.68), (1.68, 1.68)], "B": [(0.72, 4.2), (1.2, 4.2)],
                     "Y": [(1.68, 1.26), (2.16, 1.26)]}


@pytest.mark.parametrize("setting, value, message", [
    ("SITES", 6, "5 gates do not fit 6 sites"),
    ("WP", 1.785, "pMOS of 1.785 um runs into the VDD strap"),
    ("WN", 1.195, "the nor pad does not fit between the strips"),
])
def test_xor2_limits(monkeypatch, setting, value, message):
    xor2.draw("rdx12t_xor2_1")
    monkeypatch.setattr(xor2, setting, value)
    with pytest.raises(ValueError, match=message):
        xor2.draw("rdx12t_xor2_1")
