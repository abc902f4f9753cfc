from pathlib import Path

SMALL = Path(__file__).resolve().parent / "cases" / "block_small.def"


def edited(tmp_path, old, new):
    text = SMALL.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "edited.def"
    path.write_text(text.replace(old, new))
    return path
