import argparse
import sys
from pathlib import Path

from . import corners
from . import template as tp

HEADER = ("# written by rdx12t.platform from rdx12t/template.py and the locked corners; "
          "change those, not this file\n")


def figures():
    """The template's figures that the OpenROAD platform needs, by Tcl variable name."""
    return {
        "site": tp.SITE_NAME,
        "site_width": tp.SITE_WIDTH,
        "row_height": tp.CELL_HEIGHT,
        "horizontal_offset": 0.0,
        "horizontal_pitch": tp.TRACK_PITCH,
        "vertical_offset": tp.M2_OFFSET,
        "vertical_pitch": tp.M2_PITCH,
        "rail_width": tp.RAIL_WIDTH,
        # tapcell staggers its taps by this distance from row to row, so each row
        # gets one tap every two distances
        "tap_distance": tp.TAP_PITCH / 2,
        "tap_cell": tp.TAP_CELL,
        "fill_cell": tp.FILL_CELL,
        "corners": list(corners.read()),
    }


def tcl_value(value):
    if isinstance(value, list):
        return "{" + " ".join(value) + "}"
    if isinstance(value, float):
        return f"{value:.3f}".rstrip("0").rstrip(".") if value else "0"
    return str(value)


def text():
    lines = [HEADER]
    for name, value in figures().items():
        lines.append(f"set rdx12t_{name} {tcl_value(value)}\n")
    return "".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the template figures of the OpenROAD platform")
    parser.add_argument("--out", default="platform/rdx12t/library.tcl")
    args = parser.parse_args(argv)
    try:
        content = text()
    except corners.CornerError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    path = Path(args.out)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(content)
    print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
