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
    return result.returncode, cpu, text


def transients(text):
    found = []
    for block in re.split(r"^(?=tranline )", text, flags=re.M)[1:]:
        tend = re.search(r"^tend (\S+)", block, re.M)
        analysis = re.search(r"^Total analysis time \(seconds\) = (\S+)", block, re.M)
        clkq = re.search(r"^clkq\s+=\s+(\S+)", block, re.M)
        found.append({
            "tran": block.splitlines()[0][len("tranline "):],
            "tend": float(tend.group(1)) if tend else None,
            "analysis": float(analysis.group(1)) if analysis else None,
            "clkq": float(clkq.group(1)) if clkq else None,
        })
    return found


def status(rc, text, found, stop, count):
    if re.search(r"timestep too small", text, re.I):
        return "stopped: timestep too small"
    # a failed clk-q measure is a missed capture, not a stopped run
    for line in text.splitlines():
        if re.search(r"error|abort", line, re.I) and "measure" not in line:
            return "stopped: " + line.strip()
    if rc != 0:
        return f"stopped: exit {rc}"
    if len(found) != count:
        return f"stopped: {len(found)} of {count} transients"
    for each in found:
        if each["tend"] is None or each["tend"] < stop * (1 - 1e-6) or each["analysis"] is None:
            return f"stopped: {each['tran']} ended at {each['tend']}"
    return "ok"


def main():
    if not NETLIST.exists():
        sys.exit(f"missing {NETLIST}; run: signoff extract signoff/rdx12t.toml sg13g2_dfrbpq_1")

    # separate runs
    # ngspice times the analysis by the wall clock, the cpu column is user + sys of the process
    print(f"{'tran line':22} {'ns':>4} {'run':>3} {'cpu s':>7} {'tran s':>7} {'rest s':>7} {'clk-q ps':>8}  status")
    cpu_per_case = {}
    for step, stop in CASES:
        for repeat in range(1, REPEATS + 1):
            rc, cpu, text = ngspice(f"tran_{step}_{stop}_{repeat}", "single.cir", [f"step={step}", f"stop={stop}"])
            found = transients(text)
            state = status(rc, text, found, seconds(stop), 1)
            if state == "ok" and found[0]["clkq"] is None:
                state = "ok, but no clk-q edge"
            tran = found[0]["tran"] if found else f"tran {step} {stop} 0 {step}"
            head = f"{tran:22} {seconds(stop) * 1e9:4.0f} {repeat:3}"
            if state.startswith("ok"):
                cpu_per_case.setdefault((step, stop), []).append(cpu)
                clkq = f"{found[0]['clkq'] * 1e12:8.1f}" if found[0]["clkq"] else f"{'-':>8}"
                analysis = found[0]["analysis"]
                print(f"{head} {cpu:7.2f} {analysis:7.2f} {cpu - analysis:7.2f} {clkq}  {state}")
            else:
                print(f"{head} {'-':>7} {'-':>7} {'-':>7} {'-':>8}  {state}")

    # one session, nine transients
    rc, cpu, text = ngspice("loop_1p_5n", "loop.cir")
    found = transients(text)
    state = status(rc, text, found, 5e-9, LOOP_RUNS)
    print()
    print(f"one session, {LOOP_RUNS} x tran 1p 5n 0 1p: {state}")
    if state == "ok":
        # ngspice sums the analysis time over the session
        total = 0.0
        for index, each in enumerate(found, 1):
            clkq = f"{each['clkq'] * 1e12:6.1f}" if each["clkq"] else "none, not captured"
            print(f"  {index}  {each['tran']:40} tran s {each['analysis'] - total:5.2f}  clk-q ps {clkq}")
            total = each["analysis"]
        print(f"  session cpu s {cpu:.2f}, of which analysis {total:.2f}, rest {cpu - total:.2f}")

    print()
    for (step, stop), values in cpu_per_case.items():
        mean = sum(values) / len(values)
        print(f"tran {step} {stop} 0 {step}: mean cpu s {mean:.2f} over {len(values)} runs, "
              f"{mean / seconds(stop) * 1e-8:.2f} per 10 ns")


if __name__ == "__main__":
    main()
