import argparse
import json
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from rdx12t import corners as corner_table
from rdx12t import register
from rdx12t.corners import LOADS_PF, SLEWS_NS
from rdx12t.measure import MeasureError, RunError

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "study" / "register_accuracy"
CELL = "sg13g2_dfrbpq_1"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
WORKERS = 6

# clock-to-Q points are (clock slew ns, load pF), constraint points (data slew ns, clock slew ns)
CLOCK_TO_Q_POINTS = {"smallest": (SLEWS_NS[0], LOADS_PF[0]), "largest": (SLEWS_NS[-1], LOADS_PF[-1])}
CONSTRAINT_POINTS = {
    "smallest": (register.CONSTRAINT_SLEWS_NS[0], register.CONSTRAINT_SLEWS_NS[0]),
    "largest": (register.CONSTRAINT_SLEWS_NS[-1], register.CONSTRAINT_SLEWS_NS[-1]),
}
TABLES = ("clock_to_q", "setup", "hold")
KINDS = {"clock_to_q": ("delay", "transition"), "setup": ("setup",), "hold": ("hold",)}
SETTINGS = ("chosen", "reference")

# the reference keeps the options line and AMPLE, and only refines the step and widens the window.
# At the largest hold points ngspice stops the 1 ps reference, and a 0.5 ps one, with 'Timestep too
# small' at the tested clock edge, so a stopped reference runs again at 2 ps, still a tenth of the chosen step
REFERENCE_STEP = 1e-12
FINE = "reference_2ps"
FINE_STEP = 2e-12
SETTLE_BASE_FACTOR = 3
SETTLE_PER_FARAD_FACTOR = 2


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Run:
    corner: str
    table: str
    sense: str
    point: str
    setting: str

    @property
    def name(self):
        return f"{self.table}-{self.sense}-{self.point}-{self.setting}"

    @property
    def folder(self):
        return OUT / self.corner / self.name

    @property
    def arguments(self):
        return [self.corner, self.table, self.sense, self.point, self.setting]


@dataclass
class Row:
    corner: str
    kind: str
    sense: str
    point: str
    chosen: float
    reference: float
    chosen_cpu: float
    reference_cpu: float
    reference_step_ps: float = REFERENCE_STEP * 1e12


def runs():
    found = []
    for corner in CORNERS:
        for table in TABLES:
            for sense in ("rise", "fall"):
                for point in ("smallest", "largest"):
                    for setting in SETTINGS:
                        found.append(Run(corner, table, sense, point, setting))
    return found


def settings(setting):
    if setting == "chosen":
        return register.MAX_STEP, register.SETTLE_BASE, register.SETTLE_PER_FARAD
    if setting in ("reference", FINE):
        return (REFERENCE_STEP if setting == "reference" else FINE_STEP, SETTLE_BASE_FACTOR * register.SETTLE_BASE,
                SETTLE_PER_FARAD_FACTOR * register.SETTLE_PER_FARAD)
    raise StudyError(f"unknown setting {setting}")


def described(setting):
    step, base, per_farad = settings(setting)
    return (f"max step {step * 1e12:g} ps, settle {base * 1e9:g} ns + {per_farad * 1e-12 * 1e9:g} ns/pF, "
            f"ample {register.AMPLE * 1e9:g} ns")


def point_text(table, point):
    if table == "clock_to_q":
        slew, load = CLOCK_TO_Q_POINTS[point]
        return f"clk {slew:g} ns, {load:g} pF"
    data_slew, clock_slew = CONSTRAINT_POINTS[point]
    return f"d {data_slew:g} ns, clk {clock_slew:g} ns"


def sense_text(table, sense):
    pin = "Q" if table == "clock_to_q" else "D"
    return f"{pin} {sense}"


# one run, in its own process

def measure(run):
    """The run's values in ns, from a bench whose deck settings were set before ngspice started."""
    step, base, per_farad = settings(run.setting)
    register.MAX_STEP = step
    register.SETTLE_BASE = base
    register.SETTLE_PER_FARAD = per_farad

    reg = register.register(CELL)
    corner = corner_table.corner(run.corner)
    ports = register.subcircuit_ports(reg.netlist, CELL)
    simulator = register.Ngspice(run.folder, reg, corner, ports)
    bench = register.Bench(reg, corner.vdd, simulator)
    edge = reg.edges[0]

    if run.table == "clock_to_q":
        slew, load = CLOCK_TO_Q_POINTS[run.point]
        old = register.old_level(run.table, run.sense)
        bench.hold(edge, old)
        stim = register.schedule(reg, edge, slew * 1e-9, register.DATA_SLEW_NS * 1e-9, load * 1e-12, old, "table")
        _, capture = bench.capture(stim)
        register.table_point(capture)
        values = {"delay": capture.delay * 1e9, "transition": capture.transition * 1e9}
    else:
        data_slew, clock_slew = CONSTRAINT_POINTS[run.point]
        load = register.CONSTRAINT_LOAD_PF * 1e-12
        old = register.old_level(run.table, run.sense)
        bench.hold(edge, old)
        ample = register.schedule(reg, edge, clock_slew * 1e-9, data_slew * 1e-9, load, old, "table")
        _, reference = bench.capture(ample)
        register.table_point(reference)

        def passes_at(offset):
            stim = register.schedule(reg, edge, clock_slew * 1e-9, data_slew * 1e-9, load, old, run.table, offset)
            _, capture = bench.capture(stim)
            return register.passes(capture, reference.delay)

        # both settings start from the stage's first guess, so their bisections share one grid
        bound, _ = register.search(passes_at, register.FIRST_GUESS[run.table])
        stim = ample
        values = {run.table: bound * 1e9}

    times = os.times()
    return {
        "values": values, "window_ns": (stim.stop - stim.tested) * 1e9,
        "transients": simulator.transients, "reruns": simulator.reruns,
        "cpu_s": times.user + times.system,
    }


def run_one(arguments):
    run = Run(*arguments)
    result = measure(run)
    path = run.folder / "result.json"
    partial = path.with_suffix(".part")
    partial.write_text(json.dumps(result, indent=1) + "\n")
    partial.replace(path)


# the whole study

def launch(run):
    """Run one configuration in a fresh process; the answer is its result, or the reason it has none."""
    run.folder.mkdir(parents=True, exist_ok=True)
    result_path = run.folder / "result.json"
    if result_path.exists():
        result_path.unlink()
    command = [sys.executable, str(Path(__file__).resolve()), "run"] + run.arguments
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (run.folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        lines = done.stderr.strip().splitlines() or [f"exit {done.returncode}"]
        return None, f"{run.corner} {run.name}: {lines[-1]}"
    try:
        return read_result(result_path, KINDS[run.table]), None
    except StudyError as error:
        return None, f"{run.corner} {run.name}: {error}"


def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def read_result(path, kinds):
    path = Path(path)
    try:
        result = json.loads(path.read_text())
    except FileNotFoundError:
        raise StudyError(f"{path.name} is missing") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise StudyError(f"{path.name} is not JSON: {error}") from None
    if not isinstance(result, dict) or not isinstance(result.get("values"), dict):
        raise StudyError(f"{path.name} has no values")
    for key in kinds:
        if not finite(result["values"].get(key)):
            raise StudyError(f"{path.name} has no number for {key}")
    if not finite(result.get("cpu_s")):
        raise StudyError(f"{path.name} has no cpu time")
    return result


def difference_ps(row):
    if not finite(row.chosen) or not finite(row.reference):
        raise StudyError(f"{row.corner} {row.kind} {row.sense} {row.point}: no value to compare")
    return (row.chosen - row.reference) * 1e3


def largest(rows):
    """The row of each kind whose chosen value is farthest from its reference, either way."""
    found = {}
    for row in rows:
        difference = abs(difference_ps(row))
        if row.kind not in found or difference > abs(difference_ps(found[row.kind])):
            found[row.kind] = row
    return found


def percent(row):
    if row.reference == 0:
        return "-"
    return f"{difference_ps(row) / abs(row.reference * 1e3) * 100:.2f}"


def table_rows(answers):
    rows = []
    for corner in CORNERS:
        for table in TABLES:
            for kind in KINDS[table]:
                for sense in ("rise", "fall"):
                    for point in ("smallest", "largest"):
                        pair = [answers.get(Run(corner, table, sense, point, setting)) for setting in SETTINGS]
                        if None in pair:
                            continue
                        chosen, reference = pair
                        rows.append(Row(corner, kind, sense_text(table, sense), point_text(table, point),
                                        chosen["values"][kind], reference["values"][kind],
                                        chosen["cpu_s"], reference["cpu_s"],
                                        reference.get("step_ps", REFERENCE_STEP * 1e12)))
    return rows


def report(rows, windows):
    print(f"{CELL}, one transient a clock-to-Q point, a {register.RESOLUTION * 1e12:g} ps search a constraint point")
    for setting in SETTINGS:
        print(f"  {setting:9}  {described(setting)}")
    print(f"  {'':9}  {FINE_STEP * 1e12:g} ps where ngspice stopped the 1 ps reference")
    print(f"  options    {register.OPTIONS}")
    print(f"  window after the tested clock edge: chosen {windows['chosen'][0]:.3g} to {windows['chosen'][1]:.3g} ns, "
          f"reference {windows['reference'][0]:.3g} to {windows['reference'][1]:.3g} ns")
    print()
    print(f"{'corner':16} {'kind':10} {'edge':6} {'point':22} {'chosen ns':>10} {'ref ns':>10} "
          f"{'diff ps':>8} {'diff %':>7} {'cpu s':>7} {'ref cpu s':>9} {'ref step ps':>11}")
    for row in rows:
        print(f"{row.corner:16} {row.kind:10} {row.sense:6} {row.point:22} {row.chosen:10.5f} {row.reference:10.5f} "
              f"{difference_ps(row):8.2f} {percent(row):>7} {row.chosen_cpu:7.1f} {row.reference_cpu:9.1f} "
              f"{row.reference_step_ps:11g}")
    print()
    print("largest difference by kind")
    for kind, row in largest(rows).items():
        print(f"  {kind:10} {difference_ps(row):8.2f} ps {percent(row):>7} %  {row.corner} {row.sense} {row.point}")


def study():
    netlist = register.register(CELL).netlist
    if not netlist.is_file():
        print(f"register_accuracy: {netlist} is missing; run signoff extract for {CELL}", file=sys.stderr)
        return 1

    # the slowest runs first, so that the last workers do not wait on one long reference
    planned = sorted(runs(), key=lambda run: (run.setting != "reference", run.table == "clock_to_q",
                                              run.point != "largest"))
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        outcomes = dict(zip(planned, pool.map(launch, planned)))

    # a stopped 1 ps reference runs again at the finer step, and the table says so
    stopped = [run for run, (result, failure) in outcomes.items()
               if result is None and run.setting == "reference" and "timestep too small" in failure.lower()]
    finer = [Run(run.corner, run.table, run.sense, run.point, FINE) for run in stopped]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for run, fine, outcome in zip(stopped, finer, pool.map(launch, finer)):
            print(f"1 ps reference stopped, run again at {FINE_STEP * 1e12:g} ps: {outcomes[run][1]}")
            result, failure = outcome
            if result is not None:
                result["step_ps"] = FINE_STEP * 1e12
            outcomes[run] = (result, failure)
    if stopped:
        print()

    answers = {run: result for run, (result, _) in outcomes.items() if result is not None}
    failures = [failure for _, failure in outcomes.values() if failure is not None]
    windows = {}
    for setting in SETTINGS:
        spans = [result["window_ns"] for run, result in answers.items()
                 if run.setting == setting and finite(result.get("window_ns"))]
        windows[setting] = (min(spans), max(spans)) if spans else (math.nan, math.nan)
    rows = table_rows(answers)
    if rows:
        report(rows, windows)

    times = os.times()
    cpu = times.user + times.system + times.children_user + times.children_system
    print()
    print(f"{len(answers)} of {len(planned)} runs, cpu of the whole study {cpu:.0f} s")
    if failures:
        print(f"{len(failures)} runs failed:")
        for failure in failures:
            print(f"  {failure}")
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="accuracy of the register stage's deck settings against a 1 ps reference")
    commands = parser.add_subparsers(dest="command")
    one = commands.add_parser("run", help="one configuration, in this process")
    one.add_argument("corner", choices=CORNERS)
    one.add_argument("table", choices=TABLES)
    one.add_argument("sense", choices=("rise", "fall"))
    one.add_argument("point", choices=tuple(CLOCK_TO_Q_POINTS))
    one.add_argument("setting", choices=SETTINGS + (FINE,))
    args = parser.parse_args(argv)
    if args.command != "run":
        return study()
    try:
        run_one([args.corner, args.table, args.sense, args.point, args.setting])
    except (StudyError, register.RegisterError, MeasureError, RunError, corner_table.CornerError) as error:
        print(f"register_accuracy: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
