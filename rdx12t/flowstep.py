import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

TAIL_LINES = 20


class StepError(Exception):
    pass


def tail(path, count=TAIL_LINES):
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except FileNotFoundError:
        return [f"(no log: {path} is missing)"]
    return lines[-count:]


def error_lines(path):
    return [line for line in Path(path).read_text(errors="replace").splitlines() if line.startswith("[ERROR")]


def run(step, command, outputs, into, logs, later=()):
    """Run one flow step in its own stage folder; move its outputs into place only if all is well.

    The step's outputs of an earlier run, and the files of the steps after it, are
    removed first, so a failed step leaves nothing that a later step or `signoff run`
    could read."""
    into = Path(into)
    log = Path(logs) / f"{step}.log"
    stage = into / "stage" / step
    for name in list(outputs) + list(later):
        (into / name).unlink(missing_ok=True)
    shutil.rmtree(stage, ignore_errors=True)
    stage.mkdir(parents=True)
    log.parent.mkdir(parents=True, exist_ok=True)

    environment = dict(os.environ, FLOW_STAGE=str(stage), BLOCK_DIR=str(into))
    command = [word.replace("{stage}", str(stage)) for word in command]
    try:
        with open(log, "w") as stream:
            result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL, env=environment)
        if result.returncode != 0:
            raise StepError(f"exit status {result.returncode}")
        errors = error_lines(log)
        if errors:
            raise StepError(f"the log holds {len(errors)} error lines, the first: {errors[0]}")
        missing = [name for name in outputs if not (stage / name).is_file()]
        if missing:
            raise StepError(f"{missing[0]} was not written")
        for name in outputs:
            (stage / name).replace(into / name)
    except FileNotFoundError:
        raise StepError(f"{command[0]} is not installed") from None
    finally:
        shutil.rmtree(stage, ignore_errors=True)
        remove_empty(stage.parent)


def remove_empty(folder):
    try:
        folder.rmdir()
    except OSError:
        pass


def main(argv=None):
    parser = argparse.ArgumentParser(description="run one step of the block flow")
    parser.add_argument("step")
    parser.add_argument("--into", default="build/block")
    parser.add_argument("--logs", default="build/block/logs")
    parser.add_argument("--out", action="append", default=[], help="a file that the step must write")
    parser.add_argument("--later", action="append", default=[], help="a file of a later step, removed first")
    parser.epilog = "The command follows '--'; {stage} in it stands for the stage folder."
    argv = list(sys.argv[1:] if argv is None else argv)
    if "--" not in argv:
        parser.error("no command after '--'")
    split = argv.index("--")
    args = parser.parse_args(argv[:split])
    command = argv[split + 1:]
    if not command:
        parser.error("no command after '--'")
    if not args.out:
        parser.error("no --out: a step must name what it writes")
    try:
        run(args.step, command, args.out, args.into, args.logs, args.later)
    except StepError as error:
        log = Path(args.logs) / f"{args.step}.log"
        print(f"flow step {args.step} failed: {error}", file=sys.stderr)
        print(f"last lines of {log}:", file=sys.stderr)
        for line in tail(log):
            print(f"  {line}", file=sys.stderr)
        return 1
    print(f"flow step {args.step}: {', '.join(args.out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
