import argparse
import hashlib
import importlib.util
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# the first stage is imported, never copied, so both stages measure with the same decks; it is registered
# by name because the worker processes unpickle its functions and figures
spec = importlib.util.spec_from_file_location("detff_sizing", ROOT / "study" / "detff_sizing.py")
sizing = importlib.util.module_from_spec(spec)
sys.modules["detff_sizing"] = sizing
spec.loader.exec_module(sizing)

from rdx12t import characterise  # noqa: E402
from rdx12t import corners as corner_table  # noqa: E402
from rdx12t import detff_unfolded  # noqa: E402
from rdx12t import template  # noqa: E402
from rdx12t.measure import MeasureError, RunError  # noqa: E402

CELL = sizing.CELL
SCHEMATIC = sizing.SCHEMATIC
GENERATOR = ROOT / "rdx12t" / "detff_unfolded.py"
PROJECT_CONFIG = ROOT / "signoff" / "rdx12t.toml"
OUT = ROOT / "build" / "study" / "detff_layout"
REPORT = ROOT / "study" / "detff_layout_sizing.txt"
SIGNOFF = ("signoff",)

TYPICAL, SLOW, CORNERS = sizing.TYPICAL, sizing.SLOW, sizing.CORNERS
JOBS = sizing.JOBS
NAME_WIDTH = sizing.NAME_WIDTH
STARTING = sizing.CHOSEN
# the first stage words its clock bound reason so; a test keeps the two in step
CLOCK_REASON = "effective clock capacitance "

StudyError = sizing.StudyError
group_widths = sizing.group_widths


# candidates

# the groups that the extracted layout is slow in: the clock inverters drive the ck and ckb wires across
# the cell, and the multiplexer and output buffer the x wire
WIDE = group_widths(clock_first=(0.80, 1.20), clock_second=(0.80, 1.20), mux=(0.42, 0.64), buffer=(0.60, 0.90))

# ck lags ckb by the second inverter's delay, so the multiplexer's nMOS opens late at the rising edge and its
# pMOS at the falling edge; a wider clock_second narrows both gaps, and the buffer's pMOS sets their balance
SECOND = group_widths(clock_second=(0.80, 1.20))
SECOND_MUX = group_widths(SECOND, mux=(0.42, 0.64))

# name: group widths (nMOS, pMOS) in um that differ from the first stage's choice, in the order of the report
CANDIDATES = {
    STARTING: {},
    "clock_first_080": group_widths(clock_first=(0.80, 1.20)),
    "clock_second_080": SECOND,
    "mux_042": group_widths(mux=(0.42, 0.64)),
    "buffer_060": group_widths(buffer=(0.60, 0.90)),
    "wide": WIDE,
    "second_080_first_060": group_widths(SECOND, clock_first=(0.60, 0.90)),
    "second_080_mux_042": SECOND_MUX,
    "second_mux_buffer_p068": group_widths(SECOND_MUX, buffer=(0.60, 0.68)),
    "second_mux_buffer_p090": group_widths(SECOND_MUX, buffer=(0.60, 0.90)),
    "clock_second_100": group_widths(clock_second=(1.00, 1.50)),
}
CHOSEN = "second_mux_buffer_p068"


def widths(changes, devices):
    """Every device's width: the first stage's choice with the group changes given. The first stage's
    fold limits do not apply to the unfolded layout, whose generator refuses what it cannot draw."""
    drawn = {device.name for device in devices}
    if drawn != set(sizing.FIRST_GUESS):
        raise StudyError(f"the schematic's devices are not those of the first stage: "
                         f"{', '.join(sorted(drawn ^ set(sizing.FIRST_GUESS)))}")
    found = dict(sizing.FIRST_GUESS)
    for group, pair in group_widths(sizing.CANDIDATES[STARTING], changes).items():
        if group not in sizing.GROUPS:
            raise StudyError(f"unknown device group {group}")
        for names, width in zip(sizing.GROUPS[group], pair):
            for name in names:
                found[name] = width
    return found


def device_table(sizes, devices):
    """The generator's device table at the widths given; its nets must be the schematic's."""
    table = {}
    by_name = {device.name: device for device in devices}
    for name, (drain, gate, source, _) in detff_unfolded.DEVICES.items():
        device = by_name.get(f"X{name}")
        if device is None or device.nets[:3] != (drain, gate, source):
            raise StudyError(f"the generator's {name} is not the schematic's X{name}")
        table[name] = (drain, gate, source, sizes[device.name])
    if len(table) != len(sizes):
        raise StudyError("the generator and the schematic do not hold the same devices")
    return table


# layout and extraction

@dataclass
class Layout:
    name: str
    sizes: dict
    sites: int = None
    netlist: Path = None
    refusal: str = None


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def config_text(folder):
    """A configuration that draws on the candidate's own layout and schematic, with the project's limits
    and tap cell."""
    try:
        project = tomllib.loads(PROJECT_CONFIG.read_text())
        include, tap = project["include"], project["library"]["tap"]
    except (FileNotFoundError, KeyError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"{shown(PROJECT_CONFIG)}: cannot read include and library.tap: {error}") from None
    where = shown(folder)
    return "\n".join([
        f"# {CELL} candidate {folder.name}, written by study/detff_layout_sizing.py",
        f'include = "{include}"',
        "",
        "[library]",
        f'cells = ["{CELL}"]',
        f'layout = "{where}/layout/{{cell}}.gds"',
        f'schematic = "{where}/schematic/{{cell}}.spice"',
        f'tap = "{tap}"',
    ]) + "\n"


def extract(folder):
    """signoff extract on the candidate's configuration; anything but a written netlist is an error."""
    config = folder / f"{CELL}.toml"
    target = folder / "extracted"
    netlist = target / f"{CELL}.spice"
    netlist.unlink(missing_ok=True)
    command = [*SIGNOFF, "extract", shown(config), CELL, "--to", shown(target),
               "--out", shown(target / "log")]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise StudyError(f"{command[0]} is not installed") from None
    (folder / "extract.log").write_text(f"$ {' '.join(command)}\n{result.stdout}{result.stderr}")
    lines = result.stdout.strip().splitlines()
    last = lines[-1].strip() if lines else ""
    if result.returncode != 0 or last != f"wrote {shown(netlist)}" or not netlist.is_file():
        tail = (result.stdout + result.stderr).strip().splitlines()
        raise StudyError(f"{folder.name}: signoff extract wrote no netlist (exit {result.returncode}): "
                         f"{tail[-1] if tail else 'no output'}")
    return netlist


def check_extracted(netlist, sizes, devices):
    """The extracted netlist holds the candidate's widths, so it is not an older layout's."""
    kinds = {device.name: device.kind for device in devices}
    try:
        found = sizing.read_devices(Path(netlist).read_text())
    except (FileNotFoundError, UnicodeDecodeError) as error:
        raise StudyError(f"{netlist}: {error}") from None
    theirs = sorted((device.kind, round(device.width, 3)) for device in found)
    ours = sorted((kinds[name], round(width, 3)) for name, width in sizes.items())
    if theirs != ours:
        raise StudyError(f"{netlist}: the extracted widths are not the candidate's")


def prepare(name, changes, text, devices):
    """The candidate's schematic, layout and extracted netlist in its own folder, or the generator's
    refusal."""
    folder = OUT / name
    if folder.exists():
        shutil.rmtree(folder)
    sizes = widths(changes, devices)
    schematic = folder / "schematic" / f"{CELL}.spice"
    schematic.parent.mkdir(parents=True)
    schematic.write_text(sizing.variant(text, sizes, name))

    table = device_table(sizes, devices)
    try:
        canvas = detff_unfolded.draw(CELL, table)
    except ValueError as error:
        return Layout(name, sizes, refusal=str(error))
    canvas.write(folder / "layout" / f"{CELL}.gds")
    (folder / f"{CELL}.toml").write_text(config_text(folder))
    netlist = extract(folder)
    check_extracted(netlist, sizes, devices)
    return Layout(name, sizes, template.sites(canvas.width), netlist)


# runs

@dataclass(frozen=True)
class Task(sizing.Task):
    @property
    def folder(self):
        return OUT / self.label / self.corner


# picking rule

def reasons(typical, slow, inverter):
    """The first stage's reasons against a candidate, less its bound on the effective clock capacitance."""
    return [reason for reason in sizing.reasons(typical, slow, inverter) if not reason.startswith(CLOCK_REASON)]


def energy_delay(pair):
    """Worst clock-to-Q at the slow corner times the effective clock capacitance at the typical corner."""
    figure = pair[SLOW].worst_delay() * pair[TYPICAL].effective_clock()
    if not sizing.finite(figure) or figure <= 0:
        raise StudyError(f"energy-delay figure {figure!r} is not a positive number")
    return figure


def pick(results, inverter):
    """Among candidates with no reason against them, the least energy-delay figure; the first of equals.
    results: (name, {corner: Figures}) in the study's order, refused candidates left out."""
    best = None
    for name, pair in results:
        figure = energy_delay(pair)
        if reasons(pair[TYPICAL], pair[SLOW], inverter):
            continue
        if best is None or figure < best[1]:
            best = (name, figure)
    return best[0] if best else None


# report

def same_widths(sizes, other):
    return set(sizes) == set(other) and all(abs(sizes[name] - other[name]) < 1e-9 for name in sizes)


def fingerprint(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:12]


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain", "--", ".", f":!{REPORT.relative_to(ROOT)}"],
                            cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0 or status.returncode != 0:
        raise StudyError(f"git cannot name the commit: {(head.stderr or status.stderr).strip()}")
    tree = "an uncommitted tree" if status.stdout.strip() else "a clean tree"
    return f"commit {head.stdout.strip()} on {tree}"


def changed_groups(sizes, start):
    changed = []
    for group, (nmos, pmos) in sizing.GROUPS.items():
        if any(abs(sizes[device] - start[device]) > 1e-9 for device in nmos + pmos):
            changed.append(f"{group} {sizes[nmos[0]]:.2f}/{sizes[pmos[0]]:.2f}")
    return ", ".join(changed) if changed else "as chosen on the schematic"


def size_lines(layouts, start):
    lines = []
    for layout in layouts:
        drawn = "refused by the generator" if layout.refusal else f"{layout.sites} sites"
        lines.append(f"  {layout.name:{NAME_WIDTH}} {changed_groups(layout.sizes, start)}; {drawn}")
    return lines


def device_lines(sizes):
    """Every device's width, four nMOS and pMOS pairs to a line."""
    cells = [f"{name} {sizes[name]:.2f} XMP{name[3:]} {sizes['XMP' + name[3:]]:.2f}"
             for name in sizes if name.startswith("XMN")]
    return ["  " + ", ".join(cells[index:index + 4]) for index in range(0, len(cells), 4)]


def rule_lines():
    return [
        f"rule: the least energy-delay figure EDP = worst clock-to-Q at {SLOW} x Ceff at {TYPICAL} (ps fF), "
        "the first of equals,",
        f"  among candidates that the generator draws and that meet every criterion of the first stage's rule "
        f"except its Ceff bound of {sizing.CLOCK_BOUND * 1e15:g} fF:",
        f"  each latch written at {SLOW} in a pulse of at most {sizing.WRITE_SHARE:g} of the worst clock-to-Q "
        f"there, |tplh - tphl| within {sizing.GAP_BOUND * 1e12:g} ps",
        f"  at each edge and corner, and every Q transition within {sizing.DRIVE_SHARE * 100:g} % of "
        "rdx12t_inv_1's at each corner",
    ]


def verdict_lines(layouts, results, inverter):
    """A line for each candidate, and the candidate that the rule picks."""
    measured = dict(results)
    lines = []
    for layout in layouts:
        if layout.refusal:
            lines.append(f"{layout.name}: refused by the generator ({layout.refusal})")
        elif layout.name in measured:
            pair = measured[layout.name]
            against = reasons(pair[TYPICAL], pair[SLOW], inverter)
            lines.append(f"{layout.name}: EDP {energy_delay(pair) * 1e27:.0f} ps fF, "
                         f"{'meets the rule' if not against else '; '.join(against)}")
        else:
            lines.append(f"{layout.name}: not measured")
    return lines, pick(results, inverter)


def study(jobs, names):
    state = commit()
    text = SCHEMATIC.read_text()
    devices = sizing.read_devices(text)
    start = widths({}, devices)

    # layouts, one extraction at a time
    layouts = []
    for name in names:
        if name not in CANDIDATES or name == "inverter":
            raise StudyError(f"unknown candidate {name}")
        layout = prepare(name, CANDIDATES[name], text, devices)
        print(f"{name}: {'refused: ' + layout.refusal if layout.refusal else 'extracted'}", file=sys.stderr)
        layouts.append(layout)
    drawn = [layout for layout in layouts if not layout.refusal]

    tasks = [Task("inverter", corner, str(sizing.INVERTER)) for corner in CORNERS]
    tasks += [Task(layout.name, corner, str(layout.netlist)) for layout in drawn for corner in CORNERS]
    done, failures = sizing.run_all(tasks, jobs)

    inverter = {task.corner: result for task, result in done.items() if task.label == "inverter"}
    results = [(layout.name, {corner: done[Task(layout.name, corner, str(layout.netlist))] for corner in CORNERS})
               for layout in drawn
               if all(Task(layout.name, corner, str(layout.netlist)) in done for corner in CORNERS)]
    cpu = sum(figures.cpu for _, pair in results for figures in pair.values())
    cpu += sum(value["cpu"] for value in inverter.values())
    runs = sum(figures.runs for _, pair in results for figures in pair.values()) + len(inverter)

    schematic = {device.name: device.width for device in devices}
    generator = {f"X{name}": device[3] for name, device in detff_unfolded.DEVICES.items()}
    held = [layout.name for layout in layouts if same_widths(layout.sizes, schematic)]
    drawn_now = [layout.name for layout in layouts if same_widths(layout.sizes, generator)]
    lines = [
        f"written by study/detff_layout_sizing.py at {state}",
        f"layouts drawn by rdx12t.detff_unfolded.draw (sha256 {fingerprint(GENERATOR)}) and extracted by signoff "
        f"extract with a configuration of each candidate's own under build/study/detff_layout/",
        f"devices and nets from {SCHEMATIC.relative_to(ROOT)} sha256 {fingerprint(SCHEMATIC)}, which holds the "
        f"widths of {' and '.join(held) if held else 'no candidate'}; the generator's own table holds those of "
        f"{' and '.join(drawn_now) if drawn_now else 'no candidate'}",
        f"{len(layouts)} candidates, {len(drawn)} drawn and extracted, {len(layouts) - len(drawn)} refused by the "
        f"generator; the extracted netlists measured by study/detff_sizing.py at {' and '.join(CORNERS)},",
        f"  {runs} ngspice runs, {jobs} at a time with one thread each, {cpu:.0f} CPU s",
    ]
    lines += sizing.legend() + rule_lines()
    lines.append(f"candidates, the device groups whose widths (nMOS/pMOS, um) differ from {STARTING}, the first "
                 "stage's choice, and the cell's width")
    lines += size_lines(layouts, start)
    if len(inverter) == len(CORNERS):
        lines.append("rdx12t_inv_1 Y transitions, rise / fall: " + ", ".join(
            f"{sizing.ps(inverter[corner]['rise'])} / {sizing.ps(inverter[corner]['fall'])} ps at {corner}"
            for corner in CORNERS))
    lines += ["", sizing.HEADER]
    measured = dict(results)
    for layout in layouts:
        if layout.refusal:
            lines.append(f"{layout.name:{NAME_WIDTH}} {'-':16} refused by the generator")
        elif layout.name in measured:
            lines += [sizing.table_line(layout.name, corner, measured[layout.name][corner]) for corner in CORNERS]
    lines.append("")

    winner = None
    if len(inverter) == len(CORNERS):
        verdicts, winner = verdict_lines(layouts, results, inverter)
        lines += verdicts
    lines.append(f"the rule picks {winner}" if winner else "no candidate meets the rule")
    if winner:
        lines.append(f"{winner} widths, um:")
        lines += device_lines(next(layout.sizes for layout in layouts if layout.name == winner))
    stale = f"the rule picks {winner}, but CHOSEN names {CHOSEN}" if winner and winner != CHOSEN else None
    if stale:
        lines.append(stale)
    lines += sizing.failure_lines(tasks, failures)

    return sizing.finish(lines, failures, names == list(CANDIDATES), winner, stale, OUT, REPORT,
                         "detff_layout_sizing")


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"device sizing of {CELL} on its extracted layout")
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at a time, 1 or 2")
    parser.add_argument("--only", nargs="+", metavar="CANDIDATE", help="run these candidates only")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= 2:
        parser.error("--jobs must be 1 or 2")
    try:
        return study(args.jobs, args.only or list(CANDIDATES))
    except (StudyError, characterise.CharError, corner_table.CornerError, RunError, MeasureError) as error:
        print(f"detff_layout_sizing: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
