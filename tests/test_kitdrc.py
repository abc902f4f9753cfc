import pytest

from rdx12t import kitdrc


def report(folder, markers, categories=60, name="cell_full.lyrdb"):
    rules = "".join(f"<category><name>R.{index}</name></category>" for index in range(categories))
    items = "".join(f"<item><category>'{rule}'</category><cell>top</cell></item>" for rule in markers)
    text = (f"<?xml version='1.0'?><report-database><categories>{rules}</categories>"
            f"<items>{items}</items></report-database>")
    (folder / name).write_text(text)
    return folder


def test_counts_markers_per_rule(tmp_path):
    counts = kitdrc.read_report(report(tmp_path, ["M1.b", "pSD.c", "M1.b"]), 1)
    assert counts == {"M1.b": 2, "pSD.c": 1}


def test_clean_run(tmp_path):
    assert kitdrc.read_report(report(tmp_path, []), 0) == {}


def test_markers_with_a_clean_exit_fail(tmp_path):
    with pytest.raises(kitdrc.DrcError, match="disagrees"):
        kitdrc.read_report(report(tmp_path, ["M1.b"]), 0)


def test_failed_exit_without_markers_fails(tmp_path):
    with pytest.raises(kitdrc.DrcError, match="disagrees"):
        kitdrc.read_report(report(tmp_path, []), 1)


def test_crash_exit_fails(tmp_path):
    with pytest.raises(kitdrc.DrcError, match="exited with 2"):
        kitdrc.read_report(report(tmp_path, []), 2)


def test_missing_report_fails(tmp_path):
    with pytest.raises(kitdrc.DrcError, match="found \\[\\]"):
        kitdrc.read_report(tmp_path, 1)


def test_two_reports_fail(tmp_path):
    report(tmp_path, ["M1.b"], name="a_full.lyrdb")
    report(tmp_path, ["M1.b"], name="b_full.lyrdb")
    with pytest.raises(kitdrc.DrcError, match="expected one report"):
        kitdrc.read_report(tmp_path, 1)


def test_garbled_report_fails(tmp_path):
    (tmp_path / "cell_full.lyrdb").write_text("<report-database><categories><categ")
    with pytest.raises(kitdrc.DrcError, match="cell_full.lyrdb"):
        kitdrc.read_report(tmp_path, 1)


def test_report_one_category_short_fails(tmp_path):
    kitdrc.read_report(report(tmp_path, [], categories=kitdrc.MIN_CATEGORIES), 0)
    with pytest.raises(kitdrc.DrcError, match="did not run"):
        kitdrc.read_report(report(tmp_path, [], categories=kitdrc.MIN_CATEGORIES - 1), 0)


def test_marker_without_rule_fails(tmp_path):
    report(tmp_path, [])
    path = tmp_path / "cell_full.lyrdb"
    path.write_text(path.read_text().replace("<items></items>", "<items><item><cell>top</cell></item></items>"))
    with pytest.raises(kitdrc.DrcError, match="without a rule"):
        kitdrc.read_report(tmp_path, 1)


def test_describe():
    assert kitdrc.describe({}) == "clean"
    assert kitdrc.describe({"pSD.c": 1, "M1.b": 2}) == "3 markers: M1.b 2, pSD.c 1"
