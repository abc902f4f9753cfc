import argparse
import json
import math
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from rdx12t import characterise
from rdx12t import corners as corner_table
from rdx12t.corners import LOADS_PF, SLEWS_NS
from rdx12t.measure import SETTLE, SLEW_HIGH, SLEW_LOW, MeasureError, crossing, read_wave

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "study" / "char_settings"
REPORT = ROOT / "study" / "char_settings.txt"

# name, maximum step by load (ps), settle base (ns), settle per load (ns/pF)
SETTINGS = (
    ("reference", (1, 1, 1, 1, 1), 2, 40),
    ("former", (5, 5, 5, 5, 5), 1, 40),
    ("flat_10", (10, 10, 10, 10, 10), 0.4, 24),
    ("graded_5_10_20", (5, 10, 20, 20, 20), 0.4, 24),
    ("graded_5_10_10_20", (5, 10, 10, 20, 20), 0.4, 24),
    ("graded_10_20", (10, 20, 20, 20, 20), 0.4, 24),
)
REFERENCE = "reference"
FORMER = "former"

CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
SESSIONS = (
    ("rdx12t_fa_1", "A-S-rise-B0-CI0"),
    ("rdx12t_fa_1", "A-S-fall-B0-CI0"),
    ("rdx12t_fa_1", "CI-CO-rise-A1-B0"),
    ("rdx12t_xor2_1", "A-Y-rise-B0"),
    ("rdx12t_xor2_1", "A-Y-fall-B1"),
    ("rdx12t_inv_1", "A-Y-rise"),
    ("rdx12t_inv_1", "A-Y-fall"),
)
JOBS = 5

# quantity: result key, unit, scale from the result's unit
QUANTITIES = {
    "delay": ("delay_ns", "ps", 1e3),
    "transition": ("transition_ns", "ps", 1e3),
    "energy": ("energy_pj", "fJ", 1e3),
    "capacitance": ("capacitance_pf", "fF", 1e3),
}
# a point passes a bound if it is within either its absolute or its relative part: (unit as above, %)
BOUNDS = {"delay": (0.5, 0.5), "transition": (1.0, 1.0)}


class StudyError(Exception):
    pass


def deck(steps_ps, base_ns, per_pf_ns):
    return characterise.Deck(tuple(step * 1e-12 for step in steps_ps), base_ns * 1e-9, per_pf_ns * 1e-9 / 1e-12)


DECKS = {name: deck(steps, base, per_pf) for name, steps, base, per_pf in SETTINGS}


@dataclass(frozen=True)
class Task:
    setting: str
    corner: str
    cell: str
    session: str

    @property
    def label(self):
        return f"{self.setting} {self.cell} {self.session} {self.corner}"


@dataclass(frozen=True)
class Where:
    cell: str
    session: str
    corner: str
    slew: int
    load: int

    def __str__(self):
        return f"{self.cell} {self.session} {self.corner} {SLEWS_NS[self.slew]:g} ns {LOADS_PF[self.load]:g} pF"


@dataclass
class PointError:
    where: Where
    # quantity: (difference in its unit, difference in % of the reference)
    errors: dict


@dataclass
class Summary:
    setting: str
    cpu: float
    points: int
    reruns: int
    worst: dict = field(default_factory=dict)
    past: dict = field(default_factory=dict)

    @property
    def passed(self):
        return not any(self.past.values())


def window(deck, load_index):
    return deck.settle_base + deck.settle_per_farad * LOADS_PF[load_index] * 1e-12


# reading results

def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def grid(result, key):
    table = result.get(key)
    if (not isinstance(table, list) or len(table) != len(SLEWS_NS)
            or not all(isinstance(row, list) and len(row) == len(LOADS_PF) for row in table)):
        raise StudyError(f"{key} is not a {len(SLEWS_NS)} x {len(LOADS_PF)} table")
    if not all(finite(value) for row in table for value in row):
        raise StudyError(f"{key} holds a value that is not a number")
    return table


def check_result(result):
    if not isinstance(result, dict):
        raise StudyError("result is not an object")
    for key, _, _ in QUANTITIES.values():
        grid(result, key)
    if not finite(result.get("cpu_s")) or result["cpu_s"] < 0:
        raise StudyError("result has no cpu time")
    if not isinstance(result.get("reruns"), list):
        raise StudyError("result has no list of reruns")
    return result


def read_result(path):
    path = Path(path)
    try:
        result = json.loads(path.read_text())
    except FileNotFoundError:
        raise StudyError(f"{path} is missing") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise StudyError(f"{path} is not JSON: {error}") from None
    try:
        return check_result(result)
    except StudyError as error:
        raise StudyError(f"{path}: {error}") from None


# comparison

def percent(difference, reference):
    if reference == 0:
        return 0.0 if difference == 0 else math.inf
    return difference / abs(reference) * 100


def compare(cell, session, corner, test, reference):
    """The difference of every point of a session's tables from the reference's, in each quantity's unit and in %."""
    found = []
    tables = {name: (grid(test, key), grid(reference, key), scale) for name, (key, _, scale) in QUANTITIES.items()}
    for i in range(len(SLEWS_NS)):
        for j in range(len(LOADS_PF)):
            errors = {}
            for name, (ours, theirs, scale) in tables.items():
                difference = (ours[i][j] - theirs[i][j]) * scale
                errors[name] = (difference, percent(difference, theirs[i][j] * scale))
            found.append(PointError(Where(cell, session, corner, i, j), errors))
    return found


def past_bound(error, quantity):
    absolute, relative = error.errors[quantity]
    bound_absolute, bound_percent = BOUNDS[quantity]
    return abs(absolute) > bound_absolute and abs(relative) > bound_percent


def largest(items):
    """The (value, where) pair of greatest magnitude; the first of equals."""
    found = None
    for value, where in items:
        if not isinstance(value, (int, float)) or isinstance(value, bool) or math.isnan(value):
            raise StudyError(f"{where}: {value!r} is not a number")
        if found is None or abs(value) > abs(found[0]):
            found = (value, where)
    if found is None:
        raise StudyError("nothing to pick the largest from")
    return found


def latest(items):
    """The (time, where) pair of the greatest time; the first of equals."""
    found = None
    for value, where in items:
        if not finite(value):
            raise StudyError(f"{where}: {value!r} is not a time")
        if found is None or value > found[0]:
            found = (value, where)
    if found is None:
        raise StudyError("nothing to pick the latest from")
    return found


def summarise(setting, sessions):
    """One setting over its sessions, given as (cell, session, corner, result, reference result)."""
    if not sessions:
        raise StudyError(f"{setting} has no sessions to compare")
    errors = []
    cpu = 0.0
    points = 0
    reruns = 0
    for cell, session, corner, test, reference in sessions:
        check_result(test)
        count = test.get("time_points")
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise StudyError(f"{setting} {cell} {session} {corner} has no count of time points")
        errors += compare(cell, session, corner, test, reference)
        cpu += test["cpu_s"]
        points += count
        reruns += len(test["reruns"])

    summary = Summary(setting, cpu, points, reruns)
    for quantity in QUANTITIES:
        summary.worst[quantity] = tuple(largest((error.errors[quantity][part], error.where) for error in errors)
                                        for part in (0, 1))
    for quantity in BOUNDS:
        summary.past[quantity] = [error for error in errors if past_bound(error, quantity)]
    return summary


def cheapest(summaries):
    """The passing setting of fewest time points other than the reference, or None; the first of equals."""
    found = None
    for summary in summaries:
        if summary.setting == REFERENCE or not summary.passed:
            continue
        if found is None or summary.points < found.points:
            found = summary
    return found


# time points

def wave_files(task, reruns):
    """(file, stop time) of every transient that the session's result accounts for."""
    deck = DECKS[task.setting]
    files = []
    by_point = {}
    for i, j, slew, load in characterise.points():
        stop = deck.window(slew, load)[1]
        files.append((f"point_{i}_{j}.txt", stop))
        by_point[round(slew * 1e9, 6), round(load * 1e12, 6)] = (i, j, stop)
    for rerun in reruns:
        key = (rerun.get("slew_ns"), rerun.get("load_pf")) if isinstance(rerun, dict) else None
        if key not in by_point:
            raise StudyError(f"{task.label}: rerun {rerun!r} is not a point of the table")
        i, j, stop = by_point[key]
        files.append((f"rerun_{i}_{j}.txt", round(characterise.LONGER * stop, 12)))
    return files


def time_points(task, folder, reruns):
    """The time points that ngspice accepted in the waveforms the session left in its folder."""
    names = characterise.arc_names(characterise.session(task.corner, task.cell, task.session))
    total = 0
    for name, stop in wave_files(task, reruns):
        try:
            total += len(read_wave(Path(folder) / name, names, stop).time)
        except MeasureError as error:
            raise StudyError(f"{task.label}: {error}") from None
        except (UnicodeDecodeError, OSError) as error:
            raise StudyError(f"{task.label}: {name} cannot be read: {error}") from None
    return total


# settling of the reference

def settling(wave, output, vdd, rising, ramp_end):
    """Times after the input ramp's end at which the output crosses its last slew threshold, and after which it
    stays within SETTLE of the supply of its final rail."""
    time, values = wave.time, wave[output]
    first, last = (SLEW_LOW, SLEW_HIGH) if rising else (SLEW_HIGH, SLEW_LOW)
    try:
        start = crossing(time, values, first * vdd, rising, characterise.EDGE_START)
        end = crossing(time, values, last * vdd, rising, start)
    except MeasureError as error:
        raise StudyError(f"{output}: {error}") from None

    rail = vdd if rising else 0.0
    band = SETTLE * vdd
    outside = [index for index, value in enumerate(values) if abs(value - rail) > band]
    if not outside:
        raise StudyError(f"{output} never leaves {rail:g} V")
    index = outside[-1]
    if index == len(values) - 1:
        raise StudyError(f"{output} is at {values[-1]:.4g} V at the window's end, not settled at {rail:g} V")

    # it enters the band from the side it was on
    edge = rail + band if values[index] > rail else rail - band
    share = (edge - values[index]) / (values[index + 1] - values[index])
    settled = time[index] + share * (time[index + 1] - time[index])
    return end - ramp_end, settled - ramp_end


def least_ratio(deck, needs):
    """The least ratio of the deck's window to the settle time, over the points that need one."""
    found = None
    for where, need in needs.items():
        if not finite(need):
            raise StudyError(f"{where}: settle time {need!r} is not a number")
        if need <= 0:
            continue
        ratio = window(deck, where.load) / need
        if found is None or ratio < found[0]:
            found = (ratio, where)
    if found is None:
        raise StudyError("no point needs a window")
    return found


def reference_settling(task, folder):
    deck = DECKS[task.setting]
    job = characterise.session(task.corner, task.cell, task.session)
    names = characterise.arc_names(job)
    _, rising = characterise.edge_senses(job)
    vdd = corner_table.corner(task.corner).vdd
    found = {}
    for i, j, slew, load in characterise.points():
        where = Where(task.cell, task.session, task.corner, i, j)
        ramp, stop = deck.window(slew, load)
        try:
            wave = read_wave(Path(folder) / f"point_{i}_{j}.txt", names, stop)
            found[where] = settling(wave, names[1], vdd, rising, characterise.EDGE_START + ramp)
        except (MeasureError, StudyError) as error:
            raise StudyError(f"reference {where}: {error}") from None
    return found


# running

def tasks():
    order = [cell for cell, _ in SESSIONS]
    found = [Task(setting, corner, cell, session) for setting in DECKS for corner in CORNERS
             for cell, session in SESSIONS]

    # the finest steps and the largest cell first, so no long session is left to the end
    return sorted(found, key=lambda task: (min(DECKS[task.setting].steps), order.index(task.cell)))


def run_session(task):
    out = OUT / task.setting
    shutil.rmtree(out / task.corner / task.cell / task.session, ignore_errors=True)
    path = characterise.run(task.corner, task.cell, task.session, deck=DECKS[task.setting], out=out)
    points = time_points(task, path.parent, read_result(path)["reruns"])
    needs = reference_settling(task, path.parent) if task.setting == REFERENCE else None
    return str(path), needs, points


def accepted(task, result):
    if task.setting == REFERENCE and result["reruns"]:
        stops = ", ".join(f"{rerun.get('slew_ns')} ns {rerun.get('load_pf')} pF" for rerun in result["reruns"])
        raise StudyError(f"reference did not settle in its window at {stops}")
    return result


def run_all(planned, jobs):
    results, settles, failures = {}, {}, {}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_session, task): task for task in planned}
        for done, future in enumerate(as_completed(futures), start=1):
            task = futures[future]
            try:
                path, needs, points = future.result()
                result = accepted(task, read_result(path))
                result["time_points"] = points
            # any exception, a crashed worker included, is a failed session and is reported as one
            except Exception as error:
                failures[task] = f"{type(error).__name__}: {error}"
                print(f"[{done}/{len(planned)}] {task.label} failed", file=sys.stderr)
                continue
            results[task] = result
            if needs is not None:
                settles.update(needs)
            print(f"[{done}/{len(planned)}] {task.label} {result['cpu_s']:.1f} s, {points} time points",
                  file=sys.stderr)
    return results, settles, failures


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    # the study's own report does not count as a change
    status = subprocess.run(["git", "status", "--porcelain", "--", ".", f":!{REPORT.relative_to(ROOT)}"], cwd=ROOT,
                            capture_output=True, text=True)
    if head.returncode != 0 or status.returncode != 0:
        raise StudyError(f"git cannot name the commit: {(head.stderr or status.stderr).strip()}")
    return head.stdout.strip() + ("+changes" if status.stdout.strip() else "")


# report

def steps_text(deck):
    return " ".join(f"{step * 1e12:g}" for step in deck.steps)


def same_deck(first, second):
    numbers = [deck.steps + (deck.settle_base, deck.settle_per_farad) for deck in (first, second)]
    return all(math.isclose(a, b) for a, b in zip(*numbers))


def setting_lines():
    lines = []
    for name, deck in DECKS.items():
        note = "  (the characteriser's DECK)" if same_deck(deck, characterise.DECK) else ""
        lines.append(f"  {name:18} max step {steps_text(deck):14} ps by load, window {deck.settle_base * 1e9:g} ns"
                     f" + {deck.settle_per_farad * 1e-3:g} ns/pF{note}")
    return lines


def settle_lines(settles):
    crossed = latest((times[0], where) for where, times in settles.items())
    settled = latest((times[1], where) for where, times in settles.items())
    lines = ["reference, after the input ramp's end, latest over all points and corners",
             f"  last slew threshold crossed  {crossed[0] * 1e9:7.3f} ns  {crossed[1]}",
             f"  within {SETTLE * 100:g} % of the supply    {settled[0] * 1e9:7.3f} ns  {settled[1]}",
             "least ratio of window to settle time"]
    needs = {where: times[1] for where, times in settles.items()}
    for name, deck in DECKS.items():
        ratio, where = least_ratio(deck, needs)
        lines.append(f"  {name:18} {ratio:6.2f}  {where}")
    return lines


HEADER = (f"{'setting':18} {'cpu s':>7} {'/former':>7} {'time points':>11} {'/former':>7} {'delay %':>8} "
          f"{'delay ps':>9} {'trans %':>8} {'trans ps':>9} {'energy fJ':>10} {'energy %':>9} {'cap fF':>8} "
          f"{'cap %':>7} {'past delay':>10} {'past trans':>10} {'reruns':>6}")


def share(value, former):
    return f"{value / former:7.2f}" if former else f"{'-':>7}"


def table_line(summary, former):
    line = (f"{summary.setting:18} {summary.cpu:7.1f} {share(summary.cpu, former and former.cpu)}"
            f" {summary.points:11d} {share(summary.points, former and former.points)}")
    if summary.setting == REFERENCE:
        return line + f" {'-':>8} {'-':>9} {'-':>8} {'-':>9} {'-':>10} {'-':>9} {'-':>8} {'-':>7} " \
                      f"{'-':>10} {'-':>10} {summary.reruns:6d}"
    worst = summary.worst
    return (line + f" {worst['delay'][1][0]:+8.3f} {worst['delay'][0][0]:+9.3f}"
            f" {worst['transition'][1][0]:+8.3f} {worst['transition'][0][0]:+9.3f}"
            f" {worst['energy'][0][0]:+10.3f} {worst['energy'][1][0]:+9.2f}"
            f" {worst['capacitance'][0][0]:+8.4f} {worst['capacitance'][1][0]:+7.3f}"
            f" {len(summary.past['delay']):10d} {len(summary.past['transition']):10d} {summary.reruns:6d}")


def past_lines(summaries):
    lines = []
    for summary in summaries:
        past = {}
        for quantity, errors in summary.past.items():
            for error in errors:
                past.setdefault(error.where, error)
        if not past:
            continue
        lines.append(f"{summary.setting}: {len(past)} points past the bounds")
        for where, error in past.items():
            delay, transition = error.errors["delay"], error.errors["transition"]
            lines.append(f"  {where}  delay {delay[0]:+.3f} ps {delay[1]:+.3f} %  "
                         f"transition {transition[0]:+.3f} ps {transition[1]:+.3f} %")
    return lines


def study(jobs):
    state = commit()
    for cell in sorted({cell for cell, _ in SESSIONS}):
        netlist = characterise.EXTRACTED / f"{cell}.spice"
        if not netlist.is_file():
            raise StudyError(f"{netlist} is missing; run make build/extracted/{cell}.spice")

    planned = tasks()
    results, settles, failures = run_all(planned, jobs)

    head = [f"commit {state}, {len(SESSIONS)} sessions at {len(CORNERS)} corners "
            f"({', '.join(CORNERS)}), {len(SLEWS_NS) * len(LOADS_PF)} points a session, {jobs} workers",
            f"a point passes with delay within {BOUNDS['delay'][1]:g} % or {BOUNDS['delay'][0]:g} ps "
            f"and transition within {BOUNDS['transition'][1]:g} % or {BOUNDS['transition'][0]:g} ps of the reference",
            "each error below is the signed difference of greatest magnitude over all points", "settings"]
    head += setting_lines()
    body = []
    references_done = all(Task(REFERENCE, corner, cell, session) in results
                          for corner in CORNERS for cell, session in SESSIONS)
    if references_done:
        body += settle_lines(settles)

    summaries = []
    for name in DECKS:
        pairs = []
        for corner in CORNERS:
            for cell, session in SESSIONS:
                test, reference = (results.get(Task(setting, corner, cell, session)) for setting in (name, REFERENCE))
                if test is not None and reference is not None:
                    pairs.append((cell, session, corner, test, reference))
        if len(pairs) == len(CORNERS) * len(SESSIONS):
            summaries.append(summarise(name, pairs))
    former = next((summary for summary in summaries if summary.setting == FORMER), None)

    body += ["", HEADER] + [table_line(summary, former) for summary in summaries]
    compared = {summary.setting for summary in summaries}
    body += [f"{name:18} not compared, a session of it or of the reference failed"
             for name in DECKS if name not in compared]
    best = cheapest(summaries)
    stale = None
    if best is None:
        body.append("no setting has every point within the bounds")
        stale = "no setting confirms the characteriser's DECK"
    else:
        points = f"{best.points} time points"
        cpu = f"{best.cpu:.1f} s cpu"
        if former and former.cpu:
            points += f", {best.points / former.points:.2f} of the former's"
            cpu += f", {best.cpu / former.cpu:.2f} of the former's"
        body.append(f"cheapest setting with no point past the bounds: {best.setting} ({points}, {cpu})")
        if same_deck(DECKS[best.setting], characterise.DECK):
            body.append(f"the characteriser's DECK is {best.setting}")
        else:
            stale = (f"the characteriser's DECK differs from {best.setting} "
                     "and must be set to it in rdx12t/characterise.py")
            body.append(stale)
    body.append(f"{len(results)} of {len(planned)} sessions ran")

    tail = past_lines(summaries)
    if failures:
        tail += [f"{len(failures)} sessions failed:"] + [f"  {task.label}: {failures[task]}" for task in planned
                                                          if task in failures]

    lines = head + body + ([""] + tail if tail else [])
    print("\n".join(lines))
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "report.txt").write_text("\n".join(lines) + "\n")
    if failures:
        print(f"char_settings: {len(failures)} sessions failed, {REPORT.name} is not written", file=sys.stderr)
        return 1

    # the committed report stays under 60 lines, so a long list of points past the bounds is left to report.txt
    short = [f"written by study/char_settings.py at {head[0]}"] + head[1:] + body
    if len(short) + len(tail) < 59:
        short += [""] + tail if tail else []
    else:
        short.append(f"the points past the bounds are listed in {OUT.relative_to(ROOT)}/report.txt")
    REPORT.write_text("\n".join(short) + "\n")
    if stale:
        print(f"char_settings: {stale}", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="accuracy and cost of deck settings of the arc sessions "
                                                 "against a 1 ps reference")
    parser.add_argument("--jobs", type=int, default=JOBS, help="worker processes, one session each")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    try:
        return study(args.jobs)
    except (StudyError, characterise.CharError, corner_table.CornerError) as error:
        print(f"char_settings: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
