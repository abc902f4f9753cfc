import re
import shutil
from pathlib import Path

import klayout.db as kdb
import pytest

from rdx12t import stream
from rdx12t.rules import kit_root
from rdx12t.stream import StreamError

from blockcases import edited

ROOT = Path(__file__).resolve().parent.parent
SMALL = Path(__file__).resolve().parent / "cases" / "block_small.def"
SITE_LEF = str(ROOT / "lef" / "rdx12t_site.lef")
CELL_LEF = str(ROOT / "lef" / "rdx12t.lef")

# placements of the small case, from the LEF SIZE of each cell
PLACED = {
    ("rdx12t_tap", kdb.Box(1920, 5040, 3360, 10080), False),
    ("rdx12t_inv_1", kdb.Box(3360, 5040, 4320, 10080), False),
    ("rdx12t_tiehi", kdb.Box(2400, 10080, 3360, 15120), True),
    ("rdx12t_fill_1", kdb.Box(4320, 5040, 4800, 10080), False),
}
SIZES = {"rdx12t_tap": (1440, 5040), "rdx12t_inv_1": (960, 5040), "rdx12t_tiehi": (960, 5040),
         "rdx12t_fill_1": (480, 5040)}


def lefs():
    return [str(kit_root() / stream.TECH_LEF), SITE_LEF, CELL_LEF]


def read_gds(path):
    layout = kdb.Layout()
    layout.read(str(path))
    return layout


def cell_region(layout, name, info):
    index = layout.find_layer(info)
    if index is None:
        return kdb.Region()
    return kdb.Region(layout.cell(name).begin_shapes_rec(index))


# streamed small case

@pytest.fixture(scope="module")
def streamed(gds_folder, tmp_path_factory):
    out = tmp_path_factory.mktemp("stream") / "block_small.gds"
    assert stream.stream(SMALL, lefs(), gds_folder, out) == "block_small"
    return read_gds(out)


def test_one_top_cell(streamed):
    assert [cell.name for cell in streamed.top_cells()] == ["block_small"]


def test_cells_come_from_their_gds(streamed, gds_folder):
    for name in SIZES:
        own = read_gds(gds_folder / f"{name}.gds")
        assert streamed.cell(name).bbox() == own.cell(name).bbox(), name
        for index in own.layer_indexes():
            info = own.get_info(index)
            assert (cell_region(streamed, name, info) ^ cell_region(own, name, info)).is_empty(), (name, info)


def test_cells_are_placed_as_in_the_def(streamed):
    top = streamed.top_cells()[0]
    placed = set()
    for instance in top.each_inst():
        name = instance.cell.name
        if name in SIZES:
            box = instance.trans * kdb.Box(0, 0, *SIZES[name])
            placed.add((name, box, instance.trans.is_mirror()))
    assert placed == PLACED


# inputs that can't be streamed

def test_missing_def_fails(tmp_path, gds_folder):
    with pytest.raises(StreamError, match="missing"):
        stream.stream(tmp_path / "4_final.def", lefs(), gds_folder, tmp_path / "out.gds")
    assert not (tmp_path / "out.gds").exists()


def test_missing_lef_fails(tmp_path, gds_folder):
    with pytest.raises(StreamError, match="missing"):
        stream.stream(SMALL, lefs()[:2] + [str(tmp_path / "rdx12t.lef")], gds_folder, tmp_path / "out.gds")


def test_cell_without_gds_fails(tmp_path, gds_folder):
    folder = tmp_path / "gds"
    shutil.copytree(gds_folder, folder)
    (folder / "rdx12t_tiehi.gds").unlink()
    with pytest.raises(StreamError, match="no GDS for placed cell rdx12t_tiehi"):
        stream.stream(SMALL, lefs(), folder, tmp_path / "out.gds")
    assert not (tmp_path / "out.gds").exists()


def test_gds_of_another_cell_fails(tmp_path, gds_folder):
    folder = tmp_path / "gds"
    shutil.copytree(gds_folder, folder)
    shutil.copy(folder / "rdx12t_tielo.gds", folder / "rdx12t_tiehi.gds")
    with pytest.raises(StreamError, match="holds no cell named rdx12t_tiehi"):
        stream.stream(SMALL, lefs(), folder, tmp_path / "out.gds")


@pytest.mark.parametrize("components", ["COMPONENTS 0 ;\nEND COMPONENTS\n", ""], ids=["empty", "no section"])
def test_def_without_component_fails(tmp_path, gds_folder, components):
    text = re.sub(r"(?ms)^COMPONENTS 4 ;.*?^END COMPONENTS\n", components, SMALL.read_text())
    assert "u_inv rdx12t_inv_1" not in text
    path = tmp_path / "empty.def"
    path.write_text(text)
    with pytest.raises(StreamError, match="no placed component"):
        stream.stream(path, lefs(), gds_folder, tmp_path / "out.gds")
    assert not (tmp_path / "out.gds").exists()


def test_def_cut_short_fails(tmp_path, gds_folder):
    text = SMALL.read_text()
    path = tmp_path / "short.def"
    path.write_text(text[:text.index("PINS 2 ;")])
    with pytest.raises(StreamError):
        stream.stream(path, lefs(), gds_folder, tmp_path / "out.gds")


def test_unknown_via_fails(tmp_path, gds_folder):
    path = edited(tmp_path, "Via1_YY", "Via9_YY")
    with pytest.raises(StreamError):
        stream.stream(path, lefs(), gds_folder, tmp_path / "out.gds")


# command line

def test_command_line(tmp_path, gds_folder, capsys):
    out = tmp_path / "block" / "4_final.gds"
    argv = ["--def", str(SMALL), "--lef", SITE_LEF, "--lef", CELL_LEF, "--gds-dir", str(gds_folder),
            "--out", str(out)]
    assert stream.main(argv) == 0
    assert capsys.readouterr().out == f"block_small: {out}\n"
    layout = read_gds(out)
    assert [cell.name for cell in layout.top_cells()] == ["block_small"]

    argv[1] = str(tmp_path / "4_final.def")
    assert stream.main(argv) == 1
    assert capsys.readouterr().err.startswith("error: ")
