import os
import sys
from pathlib import Path

from rdx12t import liberty

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
PAIRS = [("rdx12t_inv_1", "sg13g2_inv_1"), ("rdx12t_tiehi", "sg13g2_tiehi"), ("rdx12t_tielo", "sg13g2_tielo")]
SLEW = 0.174
LOAD = 0.039


def entry(table, slew, load):
    row = liberty.index(table, 1).index(slew)
    column = liberty.index(table, 2).index(load)
    return liberty.values(table)[row][column]


def figures(library, name):
    cell = library.one("cell", name)
    found = {"area": float(cell.attributes["area"]), "leakage": float(cell.attributes["cell_leakage_power"])}
    for pin in cell.find("pin"):
        if pin.attributes.get("direction") == "input":
            found["capacitance"] = float(pin.attributes["capacitance"])
        for timing in pin.find("timing"):
            found["rise"] = entry(timing.one("cell_rise"), SLEW, LOAD)
            found["fall"] = entry(timing.one("cell_fall"), SLEW, LOAD)
    return found


def main():
    for corner in ("typ_1p20V_25C", "slow_1p08V_125C"):
        ours = liberty.parse((ROOT / "lib" / f"rdx12t_{corner}.lib").read_text())
        kit = liberty.parse((KIT / f"sg13g2_stdcell_{corner}.lib").read_text())
        print(f"{corner}, input slew {SLEW} ns, load {LOAD} pF")
        print("cell area_um2 capacitance_fF rise_ps fall_ps leakage_pW")
        for mine, theirs in PAIRS:
            for name, library in ((mine, ours), (theirs, kit)):
                values = figures(library, name)
                cap = f"{values['capacitance'] * 1e3:.2f}" if "capacitance" in values else "-"
                rise = f"{values['rise'] * 1e3:.1f}" if "rise" in values else "-"
                fall = f"{values['fall'] * 1e3:.1f}" if "fall" in values else "-"
                print(f"{name} {values['area']:.4f} {cap} {rise} {fall} {values['leakage']:.1f}")
        print()
    return 0


if __name__ == "__main__":
    sys.exit(main())
