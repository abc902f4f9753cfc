import shutil

import klayout.db as kdb
import pytest

from rdx12t import cells, layers, lef


def test_writes_site_and_library(gds_folder, tmp_path):
    assert lef.main(["--gds", str(gds_folder), "--out", str(tmp_path)]) == 0
    library = (tmp_path / "rdx12t.lef").read_text()
    assert library.startswith(lef.HEADER)
    assert library.count("\nMACRO ") + library.startswith("MACRO ") == len(cells.CELLS)
    assert "RECT 0.09 1.53 0.385 3.09 ;" in library
    assert (tmp_path / "rdx12t_site.lef").is_file()


def test_obstruction_holds_inner_metal(tmp_path):
    canvas = cells.build("rdx12t_tiehi")
    canvas.write(tmp_path / "rdx12t_tiehi.gds")
    text = lef.macro_text("rdx12t_tiehi", lef.read_cell("rdx12t_tiehi", tmp_path / "rdx12t_tiehi.gds"))
    assert "  OBS\n    LAYER Metal1 ;\n      RECT 0.6 0.69 0.825 1.575 ;" in text


def written_nothing(folder):
    return not (folder / "rdx12t.lef").exists() and not (folder / "rdx12t_site.lef").exists()


def test_missing_gds_fails(gds_folder, tmp_path, capsys):
    source = tmp_path / "gds"
    shutil.copytree(gds_folder, source)
    (source / "rdx12t_tielo.gds").unlink()
    out = tmp_path / "lef"
    assert lef.main(["--gds", str(source), "--out", str(out)]) == 1
    message = capsys.readouterr().err
    assert "rdx12t_tielo" in message and "missing" in message
    assert written_nothing(out)


def test_gds_without_the_cell_fails(tmp_path, capsys):
    layout = kdb.Layout()
    layout.dbu = 0.001
    layout.create_cell("nokit_inv")
    layout.write(str(tmp_path / "rdx12t_inv_1.gds"))
    out = tmp_path / "lef"
    assert lef.main(["--gds", str(tmp_path), "--out", str(out), "rdx12t_inv_1"]) == 1
    assert "holds no cell named rdx12t_inv_1" in capsys.readouterr().err
    assert written_nothing(out)


def without_label(path, cell_name, label):
    layout = kdb.Layout()
    layout.read(str(path))
    cell = layout.cell(cell_name)
    shapes = cell.shapes(layout.find_layer(*layers.METAL1_PIN))
    for shape in list(shapes.each()):
        if shape.is_text() and shape.text.string == label:
            shapes.erase(shape)
    layout.write(str(path))


def test_cell_without_a_pin_label_fails(gds_folder, tmp_path, capsys):
    source = tmp_path / "gds"
    shutil.copytree(gds_folder, source)
    without_label(source / "rdx12t_inv_1.gds", "rdx12t_inv_1", "A")
    out = tmp_path / "lef"
    out.mkdir()
    (out / "rdx12t.lef").write_text("earlier\n")
    assert lef.main(["--gds", str(source), "--out", str(out)]) == 1
    assert "rdx12t_inv_1: no label for pin A" in capsys.readouterr().err
    assert (out / "rdx12t.lef").read_text() == "earlier\n"


def test_label_off_metal_fails(tmp_path):
    canvas = cells.build("rdx12t_inv_1")
    canvas.label(layers.METAL1_PIN, "A", 0.48, 0.50)
    canvas.write(tmp_path / "rdx12t_inv_1.gds")
    with pytest.raises(lef.LefError, match="label A at .* lies on no metal"):
        lef.read_cell("rdx12t_inv_1", tmp_path / "rdx12t_inv_1.gds")


def test_two_pins_on_one_piece_of_metal_fail(tmp_path):
    canvas = cells.build("rdx12t_inv_1")
    canvas.label(layers.METAL1_PIN, "Y", 0.20, 2.0)
    canvas.write(tmp_path / "rdx12t_inv_1.gds")
    with pytest.raises(lef.LefError, match="shares metal"):
        lef.read_cell("rdx12t_inv_1", tmp_path / "rdx12t_inv_1.gds")


def test_unknown_label_fails(tmp_path):
    canvas = cells.build("rdx12t_inv_1")
    canvas.label(layers.METAL1_PIN, "B", 0.20, 2.0)
    canvas.write(tmp_path / "rdx12t_inv_1.gds")
    with pytest.raises(lef.LefError, match="label B names no pin"):
        lef.read_cell("rdx12t_inv_1", tmp_path / "rdx12t_inv_1.gds")


def test_boundary_off_the_row_height_fails(tmp_path):
    canvas = cells.build("rdx12t_fill_1")
    canvas.rect(layers.BOUNDARY, 0, 0, 0.48, 5.045)
    canvas.write(tmp_path / "rdx12t_fill_1.gds")
    with pytest.raises(lef.LefError, match="5.045 um high"):
        lef.read_cell("rdx12t_fill_1", tmp_path / "rdx12t_fill_1.gds")


def test_garbled_gds_fails(tmp_path):
    (tmp_path / "rdx12t_fill_1.gds").write_bytes(b"\x00\x06\x00\x02garbage")
    with pytest.raises(lef.LefError, match="rdx12t_fill_1.gds cannot be read"):
        lef.read_cell("rdx12t_fill_1", tmp_path / "rdx12t_fill_1.gds")


def test_antenna_areas_match_the_hand_calculation(gds_folder):
    view = lef.read_cell("rdx12t_inv_1", gds_folder / "rdx12t_inv_1.gds")
    antenna = {pin.name: areas for pin, areas in view["antenna"].items()}

    # gate: both channels at L = 0.13 um; drain: 0.34 um from gate to diffusion edge
    assert antenna["A"] == (pytest.approx((0.74 + 1.12) * 0.13), 0)
    assert antenna["Y"] == (0, pytest.approx((0.74 + 1.12) * 0.34))
