import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "rdx12t.limits.toml"

# a subset of the kit's 7 x 7 index, so entries compare point for point
SLEWS_NS = (0.0186, 0.174, 0.6408, 1.263, 2.5074)
LOADS_PF = (0.001, 0.039, 0.108, 0.18, 0.3)

MOS_SECTIONS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}


class CornerError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"

    def model_lines(self):
        models = kit() / "libs.tech" / "ngspice" / "models"
        return [
            f".lib {models / 'cornerMOSlv.lib'} {MOS_SECTIONS[self.process]}",
            f".lib {models / 'cornerRES.lib'} res_{self.res}",
            f".lib {models / 'cornerCAP.lib'} cap_{self.cap}",
        ]


def kit():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def read(path=LIMITS):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CornerError(f"{path}: file is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: {error}") from None

    corners = {}
    for entry in data.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                            entry.get("res", "typ"), entry.get("cap", "typ"))
        except KeyError as error:
            raise CornerError(f"{path}: a corner has no {error.args[0]}") from None
        if corner.process not in MOS_SECTIONS:
            raise CornerError(f"{path}: corner {corner.name} has unknown process {corner.process}")
        corners[corner.name] = corner
    if not corners:
        raise CornerError(f"{path}: no corner")
    return corners


def corner(name, path=LIMITS):
    corners = read(path)
    if name not in corners:
        raise CornerError(f"unknown corner {name}; known corners: {', '.join(corners)}")
    return corners[name]
