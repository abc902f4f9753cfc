import shutil
import subprocess
import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

from .rules import kit_root

RUN_DRC = "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"

# the kit's deck reports several hundred rule categories; far fewer means it did not run
MIN_CATEGORIES = 50


class DrcError(Exception):
    pass


def read_report(run_dir, returncode):
    """Violations per rule from the one report of a run_drc.py run."""
    run_dir = Path(run_dir)
    reports = sorted(run_dir.glob("*_full.lyrdb")) or sorted(run_dir.glob("*.lyrdb"))
    if returncode not in (0, 1):
        raise DrcError(f"run_drc.py exited with {returncode}")
    if len(reports) != 1:
        raise DrcError(f"expected one report in {run_dir}, found {[path.name for path in reports]}")
    try:
        root = ET.parse(reports[0]).getroot()
    except ET.ParseError as error:
        raise DrcError(f"{reports[0].name}: {error}") from None
    categories = root.findall(".//categories//category")
    if root.tag != "report-database" or len(categories) < MIN_CATEGORIES:
        raise DrcError(f"{reports[0].name}: {len(categories)} rule categories, the deck did not run")
    counts = Counter()
    for item in root.iter("item"):
        category = item.findtext("category")
        if not category:
            raise DrcError(f"{reports[0].name}: a marker without a rule")
        counts[category.strip("'")] += 1

    # run_drc.py exits 1 both on violations and on a crash
    if bool(counts) != (returncode == 1):
        raise DrcError(f"exit status {returncode} disagrees with {sum(counts.values())} markers")
    return counts


def run(gds, top, run_dir, options=("--no_density",)):
    run_dir = Path(run_dir)
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    command = ["python3", str(kit_root() / RUN_DRC), f"--path={gds}", f"--topcell={top}",
               f"--run_dir={run_dir}", *options]
    done = subprocess.run(command, capture_output=True, text=True)
    (run_dir / "run_drc.out").write_text(done.stdout + done.stderr)
    return read_report(run_dir, done.returncode)


def describe(counts):
    if not counts:
        return "clean"
    rules = ", ".join(f"{rule} {count}" for rule, count in sorted(counts.items()))
    return f"{sum(counts.values())} markers: {rules}"
