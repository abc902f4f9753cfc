import pytest

from rdx12t import cells
from rdx12t import template as tp
from rdx12t.canvas import Canvas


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
    assert widths == {"rdx12t_inv_1": 2, "rdx12t_tiehi": 2, "rdx12t_tielo": 2, "rdx12t_tap": 3, "rdx12t_fill_1": 1}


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
