import os
import re
import subprocess
from pathlib import Path

import pytest

from rdx12t import characterise, corners, liberty, logic

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
TYPICAL = ROOT / "lib" / "rdx12t_typ_1p20V_25C.lib"


def netlist(cell):
    path = ROOT / "build" / "extracted" / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing; make extract writes it"
    return path


def ngspice(folder, case, **paths):
    deck = (CASES / case).read_text().format(models=KIT / "models", **paths)
    (folder / "deck.cir").write_text(deck)
    osdi = [f"osdi '{KIT / 'osdi' / name}'" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", "set ng_nomodcheck"] + osdi) + "\n")
    result = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert "too small" not in result.stdout.lower()
    return result.stdout


def measured(text, name):
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", text, flags=re.M | re.I)
    assert len(found) == 1, f"{name} printed {len(found)} times"
    return float(found[0])


def cell(name):
    return liberty.parse(TYPICAL.read_text()).one("cell", name)


def test_tie_leakage_against_a_second_simulation(tmp_path):
    text = ngspice(tmp_path, "tie_leakage.cir", tiehi=netlist("rdx12t_tiehi"), tielo=netlist("rdx12t_tielo"))
    assert measured(text, "v(l_hi)") > 1.1 and measured(text, "v(l_lo)") < 0.1

    # watts here, pW in the Liberty
    for name, printed in (("rdx12t_tiehi", "power_hi"), ("rdx12t_tielo", "power_lo")):
        second = measured(text, printed) * 1e12
        table = float(cell(name).attributes["cell_leakage_power"])
        assert second > 0
        assert table == pytest.approx(second, rel=0.05), name


def test_inverter_rise_energy_against_a_second_simulation(tmp_path):
    text = ngspice(tmp_path, "inv_rise_energy.cir", netlist=netlist("rdx12t_inv_1"))
    vdd, load, window = 1.2, 1e-15, 3e-9 - 200e-12

    # supply energy less leakage and the load's share, which the supply gave on a rising Y
    charge = -measured(text, "charge")
    leakage = -measured(text, "leak") * window
    swing = measured(text, "vend") - measured(text, "vstart")
    second = vdd * (charge - leakage - load * swing) * 1e12

    timing = cell("rdx12t_inv_1").one("pin", "Y").one("internal_power")
    rise = liberty.values(timing.one("rise_power"))[0][0]
    fall = liberty.values(timing.one("fall_power"))[0][0]
    assert swing > 1.18
    assert rise == pytest.approx(second, rel=0.05)
    assert abs(fall - second) > 0.5 * second


def test_register_rise_energy_against_a_second_simulation(tmp_path):
    kitref = ROOT / "build" / "kitref" / "kitref_typ_1p20V_25C.lib"
    assert kitref.is_file(), f"{kitref} is missing; make kitref writes it"
    text = ngspice(tmp_path, "dfrbpq_rise_energy.cir", netlist=netlist("sg13g2_dfrbpq_1"))
    vdd, load, window = 1.2, 1e-15, 3.1e-9 - 2e-9

    charge = -measured(text, "charge")
    leakage = -measured(text, "leak") * window
    swing = measured(text, "vend") - measured(text, "vstart")
    second = vdd * (charge - leakage - load * swing) * 1e12

    power = liberty.parse(kitref.read_text()).one("cell", "sg13g2_dfrbpq_1").one("pin", "Q").one("internal_power")
    rise = liberty.values(power.one("rise_power"))[0][0]
    fall = liberty.values(power.one("fall_power"))[0][0]
    assert swing > 1.18
    assert rise == pytest.approx(second, rel=0.03)
    assert abs(fall - second) > 0.05 * second


def clock_to_q(text):
    """tq less tclk in seconds, or None where ngspice found no tq."""
    clock = measured(text, "tclk")
    found = re.findall(r"^tq\s*=\s*(\S+)", text, flags=re.M | re.I)
    return float(found[0]) - clock if found else None


def register_capture(folder, lead):
    """Clock-to-Q in seconds with D rising lead before the clock, or None where Q did not rise after it."""
    mid = 3015.5e-12 - lead
    text = ngspice(folder, "dfrbpq_setup.cir", netlist=netlist("sg13g2_dfrbpq_1"), lead=f"{lead * 1e12:g} ps",
                   start=f"{(mid - 15.5e-12) * 1e12:.3f}p", end=f"{(mid + 15.5e-12) * 1e12:.3f}p")
    return clock_to_q(text)


def test_register_setup_against_a_second_simulation(tmp_path):
    kitref = ROOT / "build" / "kitref" / "kitref_typ_1p20V_25C.lib"
    assert kitref.is_file(), f"{kitref} is missing; make kitref writes it"
    setup = [group for group in liberty.parse(kitref.read_text()).one("cell", "sg13g2_dfrbpq_1").one("pin", "D")
             .find("timing") if group.attributes.get("timing_type") == "setup_rising"]
    assert len(setup) == 1
    rise = liberty.values(setup[0].one("rise_constraint"))[0][0] * 1e-9
    fall = liberty.values(setup[0].one("fall_constraint"))[0][0] * 1e-9

    # D rising captures at its own setup with clock-to-Q within 10 % of its ample value, and not at the
    # falling edge's setup, which is more than 10 ps shorter here
    runs = {}
    for name, lead in (("ample", 1.5e-9), ("at", rise + 2e-12), ("short", fall)):
        folder = tmp_path / name
        folder.mkdir()
        runs[name] = register_capture(folder, lead)
    assert rise - fall > 10e-12
    assert runs["ample"] is not None and runs["at"] is not None
    assert runs["at"] <= 1.10 * runs["ample"]
    assert runs["short"] is None or runs["short"] > 1.10 * runs["ample"]


def power_groups(lib, cell_name, pin, related):
    return [group for group in liberty.parse(lib.read_text()).one("cell", cell_name).one("pin", pin)
            .find("internal_power") if group.attributes.get("related_pin") == related]


def shared_edge(folder, corner_name, moving, rising, levels, slew, load_co, load_s):
    """The internal power groups that a tool adds for an adder edge that moves CO and S, and the cell's own
    energy in ngspice, both in pJ, at the slew in ns and the loads in pF given."""
    corner = corners.corner(corner_name)
    lib = ROOT / "lib" / f"rdx12t_{corner_name}.lib"
    fa = netlist("rdx12t_fa_1")
    assert characterise.subcircuit_ports(fa, "rdx12t_fa_1") == ["A", "B", "CI", "CO", "S", "VDD", "VSS"]
    vdd = corner.vdd
    loads = {"co": load_co * 1e-12, "s": load_s * 1e-12}
    # the window ends 3 ns plus 40 ns/pF of the greater load after the ramp, where the supply current has
    # fallen to the leakage of the new state (checked below)
    start, ramp = 200e-12, slew * 1e-9 / 0.6
    stop = start + ramp + 3e-9 + 40e-9 * max(load_co, load_s)
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    sources = {pin.lower(): f"{vdd * level:g}" for pin, level in levels.items()}
    sources[moving.lower()] = f"pwl(0 {low:g} {start:.12g} {low:g} {start + ramp:.12g} {high:g})"
    text = ngspice(folder, "fa_shared_edge_energy.cir", netlist=fa, model_lines="\n".join(corner.model_lines()),
                   temp=f"{corner.temp:g}", vdd=f"{vdd:g}", edge_before="150p", edge_start=f"{start:.12g}",
                   load_co=f"{loads['co']:g}", load_s=f"{loads['s']:g}", settle=f"{stop - 1e-9:g}", end=f"{stop:g}",
                   stop=f"{stop + 10e-12:g}", **sources)

    # both outputs reach the levels of the functions
    before = dict(levels, **{moving: int(not rising)})
    after = dict(levels, **{moving: int(rising)})
    outputs = {"co": "A&B | A&CI | B&CI", "s": "A^B^CI"}
    moved = {}
    for name, function in outputs.items():
        first, last = (logic.evaluate(logic.parse(function), state) for state in (before, after))
        assert first != last
        assert measured(text, f"{name}_start") == pytest.approx(first * vdd, abs=0.01 * vdd)
        assert measured(text, f"{name}_end") == pytest.approx(last * vdd, abs=0.01 * vdd)
        moved[name] = "rise_power" if last else "fall_power"

    # supply energy less leakage on either side of the input's midpoint, less C V dV of each rising output
    middle = start + ramp / 2
    leakage = -measured(text, "leak_before") * (middle - start) - measured(text, "leak_after") * (stop - middle)
    charged = sum(loads[name] * (measured(text, f"{name}_end") - measured(text, f"{name}_start"))
                  for name, table in moved.items() if table == "rise_power")
    cell_energy = vdd * (-measured(text, "charge") - leakage - charged) * 1e12

    # the current still moving in the window's last ns would move the leakage by less than 1 % of the energy
    drift = abs(measured(text, "leak_after") - measured(text, "leak_settle")) * (stop - middle)
    assert vdd * drift * 1e12 < 0.01 * cell_energy

    # what a power tool adds for this edge: the group of each output whose when holds or that has none
    added = 0.0
    for name, load in (("co", load_co), ("s", load_s)):
        chosen = [group for group in power_groups(lib, "rdx12t_fa_1", name.upper(), moving)
                  if "when" not in group.attributes
                  or logic.evaluate(logic.parse(group.attributes["when"]), levels)]
        assert len(chosen) == 1
        table = chosen[0].one(moved[name])
        row = liberty.index(table, 1).index(slew)
        column = liberty.index(table, 2).index(load)
        added += liberty.values(table)[row][column]
    return added, cell_energy


SHARED_EDGES = [(moving, rising, dict(zip([pin for pin in ("A", "B", "CI") if pin != moving], others)))
                for moving in ("A", "B", "CI") for others in ((0, 1), (1, 0)) for rising in (True, False)]

# the input slew in ns and the loads on CO and S in pF of each tested table point
SHARED_POINTS = [(0.0186, 0.001, 0.001), (0.174, 0.039, 0.039), (0.174, 0.039, 0.18), (0.6408, 0.108, 0.108)]


def shared_cases():
    for corner_name in ("typ_1p20V_25C", "slow_1p08V_125C"):
        for slew, load_co, load_s in SHARED_POINTS:
            for moving, rising, levels in SHARED_EDGES:
                name = f"{corner_name}-{slew}ns-{load_co}-{load_s}pF-{moving}{'rise' if rising else 'fall'}-" + "".join(
                    f"{pin}{level}" for pin, level in levels.items())
                yield pytest.param(corner_name, moving, rising, levels, slew, load_co, load_s, id=name)


@pytest.mark.parametrize("corner_name, moving, rising, levels, slew, load_co, load_s", shared_cases())
def test_adder_edge_that_moves_both_outputs_against_a_second_simulation(tmp_path, corner_name, moving, rising,
                                                                        levels, slew, load_co, load_s):
    added, cell_energy = shared_edge(tmp_path, corner_name, moving, rising, levels, slew, load_co, load_s)
    assert cell_energy > 0
    assert added == pytest.approx(cell_energy, rel=0.05)


def test_adder_edge_with_unequal_loads_against_a_second_simulation(tmp_path):
    # the two groups are read at their own loads
    added, cell_energy = shared_edge(tmp_path, "typ_1p20V_25C", "B", False, {"A": 1, "CI": 0}, 0.174, 0.039, 0.108)
    assert added == pytest.approx(cell_energy, rel=0.05)


def held_capture(folder, corner, edge, old, lead):
    """Clock-to-Q in seconds of rdx12t_detff6_1 at its tested clock edge, with D moving from old lead before
    it after holding old from power-up, or None where Q did not move after that edge."""
    mid = 4215.5e-12 - lead
    vdd = corner.vdd
    first, second = (vdd, 0.0) if edge == "fall" else (0.0, vdd)
    text = ngspice(folder, "detff_held_setup.cir", netlist=netlist("rdx12t_detff6_1"),
                   model_lines="\n".join(corner.model_lines()), temp=f"{corner.temp:g}", vdd=f"{vdd:g}",
                   half=f"{vdd / 2:g}", first=f"{first:g}", second=f"{second:g}", old=f"{old * vdd:g}",
                   new=f"{(1 - old) * vdd:g}", clock_edge=edge, q_edge="rise" if old == 0 else "fall",
                   lead=f"{lead * 1e12:g} ps", start=f"{(mid - 15.5e-12) * 1e12:.3f}p",
                   end=f"{(mid + 15.5e-12) * 1e12:.3f}p")
    assert measured(text, "qbefore") == pytest.approx(old * vdd, abs=0.01 * vdd)
    return clock_to_q(text)


@pytest.mark.parametrize("corner_name, edge, old", [("slow_1p08V_125C", "fall", 0), ("typ_1p20V_25C", "rise", 1)])
def test_dual_edge_setup_after_a_held_level_against_a_second_simulation(tmp_path, corner_name, edge, old):
    corner = corners.corner(corner_name)
    lib = ROOT / "lib" / f"rdx12t_{corner_name}.lib"
    kind = "setup_rising" if edge == "rise" else "setup_falling"
    setup = [group for group in liberty.parse(lib.read_text()).one("cell", "rdx12t_detff6_1").one("pin", "D")
             .find("timing") if group.attributes.get("timing_type") == kind]
    assert len(setup) == 1
    table = setup[0].one("rise_constraint" if old == 0 else "fall_constraint")
    assert liberty.index(table, 1)[0] == 0.0186 and liberty.index(table, 2)[0] == 0.0186
    bound = liberty.values(table)[0][0] * 1e-9

    # at the table's setup clock-to-Q stays within 1.10 times its value at 1 ns of margin, and 3 ps short of it
    # the capture is slower or missed
    runs = {}
    for name, lead in (("ample", 1e-9), ("table", bound), ("short", bound - 3e-12)):
        folder = tmp_path / name
        folder.mkdir()
        runs[name] = held_capture(folder, corner, edge, old, lead)
    assert runs["ample"] is not None and runs["table"] is not None
    assert runs["table"] <= 1.10 * runs["ample"]
    assert runs["short"] is None or runs["short"] > 1.10 * runs["ample"]
