import json
from types import SimpleNamespace

from rdx12t import characterise, liberty, logic
from rdx12t.corners import LOADS_PF, SLEWS_NS

CORNER = "typ_1p20V_25C"
PIN_STEP = {"A": 0.0, "B": 1.0, "C": 2.0, "CI": 2.0, "CLR": 3.0}


def delay(job, i, j):
    """Distinct by pin and edge; of the two side states of a pin, each is the greater at half the points."""
    parity = job.arc.side[0][1] if job.arc.side else 0
    bump = 0.005 if (i + j + parity) % 2 else 0.0
    return 1 + PIN_STEP[job.arc.related] + (0.5 if job.edge == "fall" else 0.0) + 0.1 * i + 0.01 * j + bump


def arc_result(job):
    grid = [[delay(job, i, j) for j in range(len(LOADS_PF))] for i in range(len(SLEWS_NS))]
    input_rising = (job.edge == "rise") == (job.arc.sense == "positive_unate")
    return {
        "kind": "arc", "related": job.arc.related, "output": job.arc.output, "edge": job.edge,
        "sense": job.arc.sense, "side": [[pin, value] for pin, value in job.arc.side],
        "input_edge": "rise" if input_rising else "fall",
        "slews_ns": list(SLEWS_NS), "loads_pf": list(LOADS_PF),
        "delay_ns": grid, "transition_ns": [[value / 2 for value in line] for line in grid],
        "energy_pj": [[0.002] * len(LOADS_PF) for _ in SLEWS_NS],
        "capacitance_pf": [[0.0021] * len(LOADS_PF) for _ in SLEWS_NS],
        "leakage_before_w": 4e-11, "leakage_after_w": 8e-11, "cpu_s": 1.0, "runs": 1, "reruns": [],
    }


def leakage_result(cell):
    inputs, states = characterise.input_states(cell)
    _, outputs = characterise.cell_pins(cell)
    found = []
    for state in states:
        values = dict(zip(inputs, state))
        levels = {pin.name: logic.evaluate(logic.parse(pin.function), values) for pin in outputs}
        found.append({"inputs": values, "outputs": levels, "power_w": 5e-11 + 1e-11 * len(found)})
    return {"kind": "leakage", "states": found, "cpu_s": 0.3, "runs": 1}


def result_path(folder, cell, name, corner=CORNER):
    return folder / corner / cell / name / "result.json"


def write_results(folder, cell, corner=CORNER):
    for job in characterise.sessions(corner, cell):
        result = leakage_result(cell) if job.arc is None else arc_result(job)
        result.update({"cell": cell, "corner": corner, "session": job.name,
                       "netlist": f"build/extracted/{cell}.spice",
                       "options": characterise.OPTIONS, "wall_s": 1.0})
        path = result_path(folder, cell, job.name, corner)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(result))
    return folder


def edit_arc(folder, cell, related, output, edge, side, **tables):
    """Put uniform tables into the session of one arc, edge and side state."""
    for job in characterise.sessions(CORNER, cell):
        if job.arc and (job.arc.related, job.arc.output, job.edge, dict(job.arc.side)) == (related, output, edge, side):
            path = result_path(folder, cell, job.name)
            result = json.loads(path.read_text())
            for key, value in tables.items():
                result[key] = [[value] * len(LOADS_PF) for _ in SLEWS_NS]
            path.write_text(json.dumps(result))
            return path
    raise KeyError(f"{cell} has no session {related}-{output}-{edge} at {side}")


def undrawn(monkeypatch, *names):
    """Give cells whose generator is not written yet a width, so the Liberty writer can take an area."""
    real = liberty.build

    def build(name):
        return SimpleNamespace(width=4.8) if name in names else real(name)

    monkeypatch.setattr(liberty, "build", build)


def line_through(points, t):
    """A piecewise-linear waveform through (time, value) points, held flat outside them."""
    if t <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t <= t1:
            return v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    return points[-1][1]
