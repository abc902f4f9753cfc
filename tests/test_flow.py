import os
import subprocess
import sys
from pathlib import Path

from rdx12t import cells

ROOT = Path(__file__).resolve().parent.parent
CROWDED = Path(__file__).resolve().parent / "cases" / "block_crowded.tcl"
STEPS = (("floorplan", "1_floorplan.odb"), ("place", "2_place.odb"), ("route", "3_route.odb"))


def run_step(block, step, output, config):
    command = [sys.executable, "-m", "rdx12t.flowstep", step, "--into", str(block), "--logs", str(block / "logs"),
               "--out", output, "--", "openroad", "-exit", "-no_init", "-threads", "1",
               f"platform/rdx12t/flow/{step}.tcl"]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, BLOCK_CONFIG=str(config)))


def test_route_with_violations_left_fails(tmp_path):
    for step, output in STEPS[:2]:
        assert run_step(tmp_path, step, output, CROWDED).returncode == 0
    done = run_step(tmp_path, "route", "3_route.odb", CROWDED)
    assert done.returncode == 1
    assert "flow step route failed" in done.stderr
    assert "the detailed router left" in done.stderr and "violation type:" in done.stderr
    assert not (tmp_path / "3_route.odb").exists()


def test_platform_reads_the_library_from_another_folder(tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text(f"source {ROOT}/platform/rdx12t/config.tcl\nrdx12t_read_library\n"
                      "set count 0\n"
                      "foreach lib [[ord::get_db] getLibs] { incr count [llength [$lib getMasters]] }\n"
                      "puts \"masters $count\"\n")
    done = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(script)], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "[ERROR" not in done.stdout
    assert f"masters {len(cells.CELLS)}" in done.stdout
