from dataclasses import replace

import pytest

from charcases import line_through
from rdx12t import measure
from rdx12t.measure import Edge, MeasureError, RunError, Wave

NAMES = ["v(a)", "v(y)"]
STOP = 5e-9


def write_wave(path, rows, header="time v(a) v(y)"):
    path.write_text("\n".join([header] + rows) + "\n")
    return path


def rows_to(end):
    return ["0 1.2 0", f"{end / 2:.12g} 0.6 0.6", f"{end:.12g} 0 1.2"]


# reading waves

def test_reads_columns(tmp_path):
    wave = measure.read_wave(write_wave(tmp_path / "w.txt", rows_to(STOP)), NAMES, STOP)
    assert wave.time == [0, 2.5e-9, 5e-9]
    assert wave["v(a)"] == [1.2, 0.6, 0] and wave["v(y)"] == [0, 0.6, 1.2]


def test_header_case_is_ignored(tmp_path):
    path = write_wave(tmp_path / "w.txt", rows_to(STOP), header="Time V(A) V(Y)")
    assert measure.read_wave(path, NAMES, STOP).time[-1] == STOP


# ngspice's last point may fall short of the stop time by a part in a million, no more
@pytest.mark.parametrize("end, short", [
    (STOP, False),
    (STOP * (1 - 0.5e-6), False),
    (STOP * (1 - 2e-6), True),
    (STOP * 0.9, True),
])
def test_wave_must_reach_stop(tmp_path, end, short):
    path = write_wave(tmp_path / "w.txt", rows_to(end))
    if short:
        with pytest.raises(MeasureError, match="before the stop time"):
            measure.read_wave(path, NAMES, STOP)
    else:
        measure.read_wave(path, NAMES, STOP)


@pytest.mark.parametrize("rows, header, message", [
    (["0 1.2 0", "1e-9 abc 0.6", "5e-9 0 1.2"], "time v(a) v(y)", "cannot read"),
    (["0 1.2 0", "1e-9 0.6", "5e-9 0 1.2"], "time v(a) v(y)", "2 fields, expected 3"),
    (["0 1.2 0", "1e-9 0.6 0.6 0.1", "5e-9 0 1.2"], "time v(a) v(y)", "4 fields"),
    (rows_to(STOP), "time v(a) v(z)", "header"),
    (rows_to(STOP), "time v(a)", "header"),
    (["0 1.2 0", "0 0.6 0.6", "5e-9 0 1.2"], "time v(a) v(y)", "does not increase"),
    (["0 1.2 0", "3e-9 0.6 0.6", "2e-9 0 1.2", "5e-9 0 1.2"], "time v(a) v(y)", "does not increase"),
    (["0 1.2 0", "1e-9 nan 0.6", "5e-9 0 1.2"], "time v(a) v(y)", "not finite"),
    (["0 1.2 0", "1e-9 0.6 inf", "5e-9 0 1.2"], "time v(a) v(y)", "not finite"),
    (["5e-9 0 1.2"], "time v(a) v(y)", "fewer than two"),
])
def test_garbled_wave_fails(tmp_path, rows, header, message):
    path = write_wave(tmp_path / "w.txt", rows, header)
    with pytest.raises(MeasureError, match=message):
        measure.read_wave(path, NAMES, STOP)


def test_empty_wave_fails(tmp_path):
    (tmp_path / "w.txt").write_text("")
    with pytest.raises(MeasureError, match="empty"):
        measure.read_wave(tmp_path / "w.txt", NAMES, STOP)


def test_missing_wave_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure.read_wave(tmp_path / "point_0_0.txt", NAMES, STOP)


# logs and printed values

def test_stopped_run_fails():
    log = ("Circuit: * rdx12t_inv_1 A-Y-rise\n"
           "doAnalyses: TRAN:  Timestep too small; time = 1.2e-10, timestep = 1.25e-22: trouble with node \"y\"\n"
           "tran simulation(s) aborted\n")
    with pytest.raises(RunError, match="Timestep too small"):
        measure.check_log(log)


def test_clean_log_passes():
    log = ("Circuit: * rdx12t_inv_1 leakage at typ_1p20V_25C\n"
           "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n"
           "No. of Data Rows : 1\n"
           "power_0 = 3.748123e-11\n")
    measure.check_log(log)


def test_printed_value():
    assert measure.printed("leak_before = 3.5e-11\nleak_after = 7.25e-11\n", "leak_after") == 7.25e-11


@pytest.mark.parametrize("text, message", [
    ("leak_after = 7.25e-11\n", "0 times"),
    ("leak_before = 3.5e-11\nleak_before = 3.6e-11\n", "2 times"),
    ("leak_before = 3.5e-11x\n", "cannot read"),
    ("leak_before = nan\n", "not finite"),
])
def test_printed_value_fails(text, message):
    with pytest.raises(MeasureError, match=message):
        measure.printed(text, "leak_before")


# crossings and integrals

TIME = [0, 1, 2, 3]
RISE = [0, 0, 1, 1]


def test_crossing_found_after_start():
    assert measure.crossing(TIME, RISE, 0.5, True, 1.0) == 1.5


def test_crossing_exactly_at_after_is_found():
    assert measure.crossing(TIME, RISE, 0.5, True, 1.5) == 1.5


def test_crossing_just_before_after_is_not_found():
    with pytest.raises(MeasureError):
        measure.crossing(TIME, RISE, 0.5, True, 1.6)


def test_earlier_crossing_is_skipped():
    assert measure.crossing([0, 1, 2, 3, 4], [0, 1, 1, 0, 1], 0.5, True, 2.0) == 3.5


def test_wrong_direction_is_not_a_crossing():
    with pytest.raises(MeasureError, match="no fall"):
        measure.crossing(TIME, RISE, 0.5, False, 0.0)


def test_value_at_ends():
    assert measure.value_at(TIME, RISE, 3) == 1
    with pytest.raises(MeasureError, match="outside"):
        measure.value_at(TIME, RISE, 3.001)


def test_integral_of_part_segments():
    # 0.5 * (0.5 + 1) / 2 on the ramp from 1.5 to 2, then 0.5 * 1 to 2.5
    assert measure.integral(TIME, RISE, 1.5, 2.5) == pytest.approx(0.875)
    with pytest.raises(MeasureError):
        measure.integral(TIME, RISE, 1.0, 3.001)


# one edge, by hand

def edge_wave(output_rising, start_offset=0.0, end_offset=0.0):
    """Straight ramps in ns: input 1.0 to 1.4, output 1.3 to 2.8 rising or 1.4 to 2.4 falling."""
    if output_rising:
        vin = [(1.0, 1.2), (1.4, 0.0)]
        vout = [(1.3, start_offset), (2.8, 1.2 - end_offset)]
        iin = [(1.0, 0.0), (1.2, 12e-6), (1.4, 0.0)]
    else:
        vin = [(1.0, 0.0), (1.4, 1.2)]
        vout = [(1.4, 1.2 - start_offset), (2.4, end_offset)]
        iin = [(1.0, 0.0), (1.2, -15e-6), (1.4, 0.0)]
    signals = {"v(a)": vin, "v(y)": vout, "i(vdrive)": iin, "i(vvdd)": [(0.0, -20e-6)]}
    times = sorted({0.0, 5.0} | {t for points in signals.values() for t, _ in points})
    columns = {name: [line_through(points, t) for t in times] for name, points in signals.items()}
    return Wave([t * 1e-9 for t in times], columns)


def edge(output_rising):
    return Edge(vdd=1.2, start=1e-9, stop=5e-9, load=20e-15, input_rising=not output_rising,
                output_rising=output_rising, leak_before=2e-6, leak_after=5e-6)


def test_output_rise_by_hand():
    point = measure.measure_edge(edge_wave(True), edge(True), "v(a)", "v(y)")

    # input 50 % at 1.2 ns, output 50 % at 1.3 + 1.5 / 2 = 2.05 ns
    assert point.delay == pytest.approx(0.85e-9)
    # output 20 % at 1.6 ns, 80 % at 2.5 ns
    assert point.transition == pytest.approx(0.9e-9)
    # supply 20 uA * 4 ns = 80 fC; leakage 2 uA * 0.2 ns + 5 uA * 3.8 ns = 19.4 fC;
    # load 20 fF * 1.2 V = 24 fC; 1.2 V * (80 - 19.4 - 24) fC = 43.92 fJ
    assert point.energy == pytest.approx(43.92e-15)
    # the falling input hands back 12 uA * 0.4 ns / 2 = 2.4 fC; 2.4 fC / 1.2 V = 2 fF
    assert point.capacitance == pytest.approx(2e-15)


def test_output_fall_by_hand():
    point = measure.measure_edge(edge_wave(False), edge(False), "v(a)", "v(y)")

    # input 50 % at 1.2 ns, output 50 % at 1.4 + 1.0 / 2 = 1.9 ns
    assert point.delay == pytest.approx(0.7e-9)
    # output 80 % at 1.6 ns, 20 % at 2.2 ns
    assert point.transition == pytest.approx(0.6e-9)
    # 80 fC supply less 19.4 fC leakage; the load discharges to ground, so no load term:
    # 1.2 V * 60.6 fC = 72.72 fJ
    assert point.energy == pytest.approx(72.72e-15)
    # the rising input draws 15 uA * 0.4 ns / 2 = 3 fC; 3 fC / 1.2 V = 2.5 fF
    assert point.capacitance == pytest.approx(2.5e-15)


# SETTLE is 1 % of 1.2 V, 12 mV
@pytest.mark.parametrize("output_rising", [True, False])
@pytest.mark.parametrize("place", ["start", "end"])
@pytest.mark.parametrize("offset, settled", [(0.0119, True), (0.0121, False)])
def test_output_must_settle(output_rising, place, offset, settled):
    wave = edge_wave(output_rising, **{f"{place}_offset": offset})
    if settled:
        measure.measure_edge(wave, edge(output_rising), "v(a)", "v(y)")
    else:
        message = "when the input edge starts" if place == "start" else "at the window's end"
        with pytest.raises(MeasureError, match=message):
            measure.measure_edge(wave, edge(output_rising), "v(a)", "v(y)")


def test_wave_short_of_the_window_fails():
    wave = edge_wave(True)
    short = replace(edge(True), stop=5.001e-9)
    with pytest.raises(MeasureError, match="outside"):
        measure.measure_edge(wave, short, "v(a)", "v(y)")
