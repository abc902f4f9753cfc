import json
import sys
from pathlib import Path

from rdx12t import characterise

ROOT = Path(__file__).resolve().parent.parent
REFERENCE_STEP = 1e-12
CELL = "rdx12t_inv_1"
KEYS = {"delay_ns": "ps", "transition_ns": "ps", "energy_pj": "fJ", "capacitance_pf": "fF"}


def run(corner, name, step, folder):
    characterise.MAX_STEP = step
    characterise.OUT = folder
    path = characterise.run(corner, CELL, name)
    return json.loads(path.read_text())


def main():
    chosen = characterise.MAX_STEP
    out = ROOT / "build" / "study" / "char_step"
    print(f"{CELL}: each table at a {chosen * 1e12:g} ps maximum step against a {REFERENCE_STEP * 1e12:g} ps one")
    print("corner session quantity worst_pct worst_abs unit cpu_s cpu_reference_s")
    for corner in ("typ_1p20V_25C", "slow_1p08V_125C"):
        for job in characterise.sessions(corner, CELL):
            if job.arc is None:
                continue
            test = run(corner, job.name, chosen, out / "chosen")
            reference = run(corner, job.name, REFERENCE_STEP, out / "reference")
            for key, unit in KEYS.items():
                pairs = [(a, b) for row_a, row_b in zip(test[key], reference[key]) for a, b in zip(row_a, row_b)]
                relative = max(abs(a - b) / abs(b) for a, b in pairs) * 100
                absolute = max(abs(a - b) for a, b in pairs) * 1000
                print(f"{corner} {job.name} {key} {relative:.2f} {absolute:.3f} {unit} "
                      f"{test['cpu_s']:.1f} {reference['cpu_s']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
