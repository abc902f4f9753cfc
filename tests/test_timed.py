import os
import subprocess
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "timed"
BUSY = "import time\nstart = time.process_time()\nwhile time.process_time() - start < 0.6:\n    pass\n"


def run(*command):
    environment = {key: value for key, value in os.environ.items() if key != "TIMES_FILE"}
    done = subprocess.run([str(SCRIPT), "busy", *command], capture_output=True, text=True, env=environment)
    line = done.stdout.strip().splitlines()[-1]
    fields = line.split()
    return done.returncode, float(fields[3]), float(fields[6]), line


def test_cpu_of_a_child_is_counted():
    status, wall, cpu, line = run("python3", "-c", BUSY)
    assert status == 0
    assert 0.55 <= cpu <= 1.5, line
    assert wall >= cpu - 0.1, line


def test_idle_child_takes_no_cpu():
    status, wall, cpu, line = run("sleep", "0.5")
    assert wall >= 0.5 and cpu < 0.1, line


def test_exit_status_passes_through():
    status, _, _, line = run("python3", "-c", "raise SystemExit(3)")
    assert status == 3 and line.endswith("exit 3")
