import subprocess
import sys
from pathlib import Path

import pytest

from rdx12t import flowstep
from rdx12t.flowstep import StepError

ROOT = Path(__file__).resolve().parent.parent

# stand-ins for OpenROAD, run with -u so that stdout and stderr keep their order in the log
WRITE = ("import os, sys\n"
         "for name in sys.argv[1:]:\n"
         "    open(os.path.join(os.environ['FLOW_STAGE'], name), 'w').write(name + ' new')\n")
NOISE = f"import os, sys\nfor number in range(1, {flowstep.TAIL_LINES + 1}):\n    print(f'line {{number:02d}}')\n"


def tool(code, *args):
    return [sys.executable, "-u", "-c", code, *args]


def flow(tmp_path, step, outputs, command):
    block = tmp_path / "block"
    argv = [step, "--into", str(block), "--logs", str(block / "logs")]
    for name in outputs:
        argv += ["--out", name]
    return flowstep.main(argv + ["--"] + command)


# success

def test_outputs_are_moved_and_stage_removed(tmp_path, capsys):
    block = tmp_path / "block"
    outputs = ["4_final.odb", "4_final.def"]
    assert flow(tmp_path, "finish", outputs, tool(WRITE + "print('finish done')", *outputs)) == 0
    for name in outputs:
        assert (block / name).read_text() == f"{name} new"
    assert not (block / "stage").exists()
    assert (block / "logs" / "finish.log").read_text() == "finish done\n"
    assert capsys.readouterr().out == "flow step finish: 4_final.odb, 4_final.def\n"


def test_stderr_goes_to_the_log(tmp_path):
    code = WRITE + "sys.stderr.write('[WARNING GRT-0097] no net to route\\n')\n"
    assert flow(tmp_path, "route", ["3_route.odb"], tool(code, "3_route.odb")) == 0
    assert "[WARNING GRT-0097] no net to route" in (tmp_path / "block" / "logs" / "route.log").read_text()


def test_error_tag_inside_a_line_is_not_an_error(tmp_path):
    code = WRITE + "print('[WARNING DRT-0120] see [ERROR GRT-0116] in the manual')\n"
    assert flow(tmp_path, "route", ["3_route.odb"], tool(code, "3_route.odb")) == 0
    assert (tmp_path / "block" / "3_route.odb").is_file()


def test_other_stage_folders_are_kept(tmp_path):
    other = tmp_path / "block" / "stage" / "place" / "2_place.odb"
    other.parent.mkdir(parents=True)
    other.write_text("partial")
    assert flow(tmp_path, "route", ["3_route.odb"], tool(WRITE, "3_route.odb")) == 0
    assert other.read_text() == "partial"
    assert not (tmp_path / "block" / "stage" / "route").exists()


# {stage} and FLOW_STAGE

# {stage} is replaced inside any word, the python code included
def test_stage_is_substituted(tmp_path):
    code = ("import os, sys\n"
            "path = sys.argv[1].split('=', 1)[1]\n"
            "open(path, 'w').write(os.environ['FLOW_STAGE'] + ' {stage}')\n")
    assert flow(tmp_path, "stream", ["4_final.gds"], tool(code, "--out={stage}/4_final.gds")) == 0
    stage = tmp_path / "block" / "stage" / "stream"
    assert (tmp_path / "block" / "4_final.gds").read_text() == f"{stage} {stage}"


# failures

FAILURES = {
    "exit": (NOISE + "sys.stderr.write('placement diverged\\n')\nsys.exit(1)\n", "exit status 1"),
    "killed": (NOISE + "import signal\nprint('killed')\nos.kill(os.getpid(), signal.SIGKILL)\n", "exit status -9"),
    "error line": (NOISE + WRITE + "print('[ERROR GRT-0116] Global routing finished with congestion.')\n",
                   "1 error lines"),
    "missing output": (NOISE + "open(os.path.join(os.environ['FLOW_STAGE'], '3_route.odb'), 'w')\n"
                       "print('route_drc.rpt skipped')\n", "route_drc.rpt was not written"),
}


@pytest.mark.parametrize("kind", FAILURES)
def test_failed_step_leaves_nothing(tmp_path, capsys, kind):
    block = tmp_path / "block"
    outputs = ["3_route.odb", "route_drc.rpt"]
    assert flow(tmp_path, "route", outputs, tool(WRITE, *outputs)) == 0
    assert all((block / name).is_file() for name in outputs)
    capsys.readouterr()

    code, reason = FAILURES[kind]
    assert flow(tmp_path, "route", outputs, tool(code, *outputs)) == 1
    assert not any((block / name).exists() for name in outputs)
    assert not (block / "stage").exists()

    # the log holds one line more than is printed, so line 01 must be left out
    log = (block / "logs" / "route.log").read_text().splitlines()
    assert len(log) == flowstep.TAIL_LINES + 1
    printed = capsys.readouterr().err.splitlines()
    assert printed[0].startswith("flow step route failed: ") and reason in printed[0]
    assert printed[1] == f"last lines of {block / 'logs' / 'route.log'}:"
    assert printed[2:] == [f"  {line}" for line in log[1:]]


def test_missing_tool_fails(tmp_path, capsys):
    block = tmp_path / "block"
    assert flow(tmp_path, "floorplan", ["1_floorplan.odb"], tool(WRITE, "1_floorplan.odb")) == 0
    capsys.readouterr()

    assert flow(tmp_path, "floorplan", ["1_floorplan.odb"], ["openroad-not-installed", "floorplan.tcl"]) == 1
    assert not (block / "1_floorplan.odb").exists()
    assert not (block / "stage").exists()
    printed = capsys.readouterr().err.splitlines()
    assert printed[0] == "flow step floorplan failed: openroad-not-installed is not installed"
    assert printed[1] == f"last lines of {block / 'logs' / 'floorplan.log'}:"


# a file left in the stage by a crashed run must not pass for this run's output
def test_stale_stage_file_is_not_an_output(tmp_path):
    stale = tmp_path / "block" / "stage" / "route" / "3_route.odb"
    stale.parent.mkdir(parents=True)
    stale.write_text("stale")
    with pytest.raises(StepError, match="3_route.odb was not written"):
        flowstep.run("route", tool("pass"), ["3_route.odb"], tmp_path / "block", tmp_path / "block" / "logs")
    assert not (tmp_path / "block" / "3_route.odb").exists()
    assert not (tmp_path / "block" / "stage").exists()


# command line

@pytest.mark.parametrize("argv, message", [
    (["route", "--out", "3_route.odb", sys.executable, "-c", "pass"], "no command after '--'"),
    (["route", "--out", "3_route.odb", "--"], "no command after '--'"),
    (["route", "--", sys.executable, "-c", "pass"], "no --out"),
])
def test_command_line_must_be_complete(tmp_path, capsys, argv, message):
    with pytest.raises(SystemExit) as stopped:
        flowstep.main(["--into", str(tmp_path / "block")] + argv)
    assert stopped.value.code == 2
    assert message in capsys.readouterr().err
    assert not (tmp_path / "block").exists()


def test_module_exit_status(tmp_path):
    block = tmp_path / "block"
    base = [sys.executable, "-m", "rdx12t.flowstep", "place", "--into", str(block), "--logs", str(block / "logs"),
            "--out", "2_place.odb", "--"]
    done = subprocess.run(base + tool(WRITE, "2_place.odb"), cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert (block / "2_place.odb").is_file()

    done = subprocess.run(base + tool("raise SystemExit(2)"), cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stderr.startswith("flow step place failed: exit status 2")
    assert not (block / "2_place.odb").exists()


# files of later steps

def test_later_files_go_before_the_step_runs(tmp_path):
    block = tmp_path / "block"
    block.mkdir()
    for name in ("3_route.odb", "4_final.gds"):
        (block / name).write_text("old")
    argv = ["place", "--into", str(block), "--logs", str(block / "logs"), "--out", "2_place.odb",
            "--later", "3_route.odb", "--later", "4_final.gds", "--"]
    assert flowstep.main(argv + tool("raise SystemExit(1)")) == 1
    assert not (block / "3_route.odb").exists() and not (block / "4_final.gds").exists()


def test_later_files_go_when_the_step_passes(tmp_path):
    block = tmp_path / "block"
    block.mkdir()
    (block / "3_route.odb").write_text("old")
    argv = ["place", "--into", str(block), "--logs", str(block / "logs"), "--out", "2_place.odb",
            "--later", "3_route.odb", "--"]
    assert flowstep.main(argv + tool(WRITE, "2_place.odb")) == 0
    assert (block / "2_place.odb").read_text() == "2_place.odb new"
    assert not (block / "3_route.odb").exists()
