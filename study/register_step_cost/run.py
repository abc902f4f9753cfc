import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
OUT = ROOT / "build" / "study" / "register_step_cost"
NETLIST = ROOT / "build" / "extracted" / "sg13g2_dfrbpq_1.spice"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

CASES = [("1p", "5n"), ("1p", "10n"), ("10p", "5n"), ("10p", "10n")]
REPEATS = 3
LOOP_RUNS = 9


def seconds(text):
    return float(text[:-1]) * {"p": 1e-12, "n": 1e-9}[text[-1]]


def ngspice(name, deck, defines=()):
    folder = OUT / name
    folder.mkdir(parents=True, exist_ok=True)

    # ngspice 45 starts two threads unless told otherwise
    spiceinit = (KIT / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(spiceinit + "\nset num_threads=1\n")

    # the kit .spiceinit finds its osdi files through $PDK, so pin it here;
    # a shell set up for another kit would otherwise load nothing
    env = dict(os.environ, PDK_ROOT=str(KIT.parent), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")

    command = ["ngspice", "-b"] + [f"-D{define}" for define in defines] + [str(HERE / deck)]
    before = os.times()
    result = subprocess.run(command, cwd=folder, env=env, capture_output=True, text=True)
    after = os.times()
    text = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(text)

    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    return {
        "rc": result.returncode,
        "cpu": cpu,
        "text": text,
        "tran": re.findall(r"^tranline (.*)$", text, re.M),
        "tend": [float(value) for value in re.findall(r"^tend (\S+)", text, re.M)],
        "analysis": [float(value) for value in re.findall(r"^Total analysis time \(seconds\) = (\S+)", text, re.M)],
        "clkq": [float(value) for value in re.findall(r"^clkq\s+=\s+(\S+)", text, re.M)],
    }


def status(run, stop, count):
    if re.search(r"timestep too small", run["text"], re.I):
        return "stopped: timestep too small"
    if re.search(r"aborted|error", run["text"], re.I):
        return "stopped: " + re.search(r".*(aborted|error).*", run["text"], re.I).group(0).strip()
    if run["rc"] != 0:
        return f"stopped: exit {run['rc']}"
    if len(run["tend"]) != count or any(tend < stop * (1 - 1e-6) for tend in run["tend"]):
        return f"stopped: ended at {run['tend']}"
    if len(run["analysis"]) != count or len(run["clkq"]) != count:
        return "stopped: missing analysis time or clk-q"
    return "ok"


if not NETLIST.exists():
    sys.exit(f"missing {NETLIST}; run: signoff extract signoff/rdx12t.toml sg13g2_dfrbpq_1")

# separate runs
print(f"{'tran line':22} {'ns':>4} {'run':>3} {'cpu s':>7} {'tran s':>7} {'clk-q ps':>8}  status")
cpu_per_case = {}
for step, stop in CASES:
    for repeat in range(1, REPEATS + 1):
        run = ngspice(f"tran_{step}_{stop}_{repeat}", "single.cir", [f"step={step}", f"stop={stop}"])
        state = status(run, seconds(stop), 1)
        tran = run["tran"][0] if run["tran"] else f"tran {step} {stop} 0 {step}"
        if state == "ok":
            cpu_per_case.setdefault((step, stop), []).append(run["cpu"])
            print(f"{tran:22} {seconds(stop) * 1e9:4.0f} {repeat:3} {run['cpu']:7.2f} "
                  f"{run['analysis'][0]:7.2f} {run['clkq'][0] * 1e12:8.1f}  ok")
        else:
            print(f"{tran:22} {seconds(stop) * 1e9:4.0f} {repeat:3} {'-':>7} {'-':>7} {'-':>8}  {state}")

# one session, nine transients
run = ngspice("loop_1p_5n", "loop.cir")
state = status(run, 5e-9, LOOP_RUNS)
print()
print(f"one session, {LOOP_RUNS} x tran 1p 5n 0 1p: {state}")
if state == "ok":
    # ngspice reports the analysis time summed over the session
    each = [later - earlier for earlier, later in zip([0.0] + run["analysis"], run["analysis"])]
    for index, (tran, value, clkq) in enumerate(zip(run["tran"], each, run["clkq"]), 1):
        print(f"  {index}  {tran[5:]:40} tran s {value:5.2f}  clk-q ps {clkq * 1e12:6.1f}")
    print(f"  session cpu s {run['cpu']:.2f}, of which analysis {run['analysis'][-1]:.2f}, "
          f"rest {run['cpu'] - run['analysis'][-1]:.2f}")

print()
for (step, stop), values in cpu_per_case.items():
    mean = sum(values) / len(values)
    print(f"tran {step} {stop}: mean cpu s {mean:.2f} over {len(values)} runs, {mean / seconds(stop) * 1e-8:.2f} per 10 ns")
