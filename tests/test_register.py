import itertools
import json
import re
from collections import Counter

import pytest

from charcases import line_through
from rdx12t import corners, ngshared, register
from rdx12t.measure import MeasureError, RunError, Wave, crossing, value_at
from rdx12t.register import (AMPLE, CONSTRAINT_SLEWS_NS, FIRST_GUESS, GROWTH, HALF_WIDTH, RESOLUTION, WIDENINGS,
                             Bench, Capture, SearchError, Stimulus, measure_capture, passes, ramp, schedule, search,
                             settle, table_point)

VDD = 1.2
CORNER = "typ_1p20V_25C"
FLOP = register.REGISTERS["sg13g2_dfrbpq_1"]
DETFF = register.REGISTERS["rdx12t_detff6_1"]
LOAD = register.CONSTRAINT_LOAD_PF * 1e-12


def wave_of(signals, stop):
    """A wave of straight segments through each signal's (time, volts) points, sampled at every corner."""
    times = sorted({0.0, stop} | {t for points in signals.values() for t, _ in points if 0.0 <= t <= stop})
    return Wave(times, {name: [line_through(points, t) for t in times] for name, points in signals.items()})


# search

class Bound:
    """A capture that passes from bound on, and the offsets it was tried at."""

    def __init__(self, bound):
        self.bound = bound
        self.tried = []

    def __call__(self, offset):
        self.tried.append(offset)
        return offset >= self.bound


GUESS = 100e-12


@pytest.mark.parametrize("bound", [
    GUESS + HALF_WIDTH + 0.4e-12,
    GUESS + HALF_WIDTH + 60e-12,
    GUESS - HALF_WIDTH - 0.4e-12,
    GUESS - HALF_WIDTH - 90e-12,
])
def test_bound_past_the_first_bracket_widens(bound):
    trial = Bound(bound)
    found, count = search(trial, GUESS)
    assert bound <= found <= bound + RESOLUTION
    assert any(abs(offset - GUESS) > HALF_WIDTH for offset in trial.tried)
    assert count == len(trial.tried)


def test_ends_that_both_fail_widen_upward():
    trial = Bound(GUESS + 2 * HALF_WIDTH)
    search(trial, GUESS)
    assert trial.tried[:3] == pytest.approx([GUESS - HALF_WIDTH, GUESS + HALF_WIDTH, GUESS + 5 * HALF_WIDTH],
                                            abs=1e-18)


def test_ends_that_both_pass_widen_downward():
    trial = Bound(GUESS - 2 * HALF_WIDTH)
    search(trial, GUESS)
    assert trial.tried[:3] == pytest.approx([GUESS - HALF_WIDTH, GUESS + HALF_WIDTH, GUESS - 5 * HALF_WIDTH],
                                            abs=1e-18)


def test_fail_low_pass_high_narrows_inside_the_bracket():
    trial = Bound(GUESS + 7.3e-12)
    found, count = search(trial, GUESS)
    assert all(GUESS - HALF_WIDTH <= offset <= GUESS + HALF_WIDTH for offset in trial.tried)

    # two ends, then halving 50 ps down to 1 ps
    assert count == 2 + 6
    assert trial.bound <= found <= trial.bound + RESOLUTION


def test_pass_low_fail_high_fails():
    trial = Bound(GUESS)
    with pytest.raises(SearchError, match="does not improve with margin"):
        search(lambda offset: not trial(offset), GUESS)
    assert len(trial.tried) == 2


def test_capture_that_never_happens_fails():
    tried = []

    def never(offset):
        tried.append(offset)
        return False

    with pytest.raises(SearchError, match=f"every trial fails .* after {WIDENINGS} widenings"):
        search(never, GUESS)
    assert len(tried) == 2 + WIDENINGS


def test_capture_that_always_happens_fails():
    with pytest.raises(SearchError, match="every trial passes"):
        search(lambda offset: True, GUESS)


@pytest.mark.parametrize("bound", [
    GUESS - HALF_WIDTH, GUESS + HALF_WIDTH, GUESS, 83.37e-12, 101.999e-12, -41.5e-12, 0.0, 612.25e-12,
])
def test_returned_bound_is_the_passing_end(bound):
    trial = Bound(bound)
    found, count = search(trial, GUESS)
    assert count == len(trial.tried)
    assert found in trial.tried
    assert bound <= found <= bound + RESOLUTION


# ngspice sessions

NAMES = ["v(clk)", "v(q)"]
STOP = 4e-9


class Shared(ngshared.Shared):
    """libngspice stand-in: each transient plays the next outcome, printing through the real callback."""

    def __init__(self, outcomes):
        self.lines = []
        self.errors = []
        self.exited = None
        self.outcomes = list(outcomes)
        self.commands = []
        self.end = None

    def say(self, line, stream="stdout"):
        self._print(f"{stream} {line}\n".encode(), 0, None)

    def command(self, text):
        self.commands.append(text)
        if text.startswith("tran "):
            self.transient(float(text.split()[2]))

    def transient(self, stop):
        outcome = self.outcomes.pop(0)
        self.end = stop
        self.say("Doing analysis at TEMP = 25.000000 and TNOM = 27.000000")
        if outcome in ("timestep", "refused"):
            self.end = stop * 0.4
            self.say(f"doAnalyses: TRAN:  Timestep too small; time = {self.end:g}, timestep = 1.25e-22: "
                     f'trouble with node "xdut.net5"', "stderr")
            self.say("tran simulation(s) aborted", "stderr")
        elif outcome == "error":
            self.say("Error: vclk: no such parameter pwl", "stderr")
        elif outcome == "short":
            self.end = stop * 0.9
        # the real Shared.command raises so when ngSpice_Command returns non-zero, after the printing
        if outcome == "refused":
            raise RunError(f"ngspice refused: tran at {stop:g}")
        self.say("No. of Data Rows : 3")

    def vector(self, name):
        if name == "time":
            return [0.0, self.end / 2, self.end]
        return [0.0, VDD / 2, VDD]


def ngspice_session(tmp_path, monkeypatch, outcomes):
    monkeypatch.setenv("OMP_NUM_THREADS", "1")
    shared = Shared(outcomes)
    session = ngshared.Session(tmp_path / "session", "* deck\n.end\n", NAMES, register.MAX_STEP, shared=shared)
    return session, shared


def transients(shared):
    return [text for text in shared.commands if text.startswith("tran ")]


def test_good_run_returns_its_wave(tmp_path, monkeypatch):
    session, shared = ngspice_session(tmp_path, monkeypatch, ["good"])
    wave = session.run(["alter cload = 1e-15"], STOP)
    session.close()
    assert wave.time[-1] == STOP and wave["v(q)"][-1] == VDD
    assert (session.transients, session.reruns) == (1, 0)
    assert shared.commands[0].startswith("source ") and "alter cload = 1e-15" in shared.commands
    assert "Doing analysis" in (tmp_path / "session" / "ngspice.log").read_text()


@pytest.mark.parametrize("outcome, message", [
    ("timestep", "Timestep too small"),
    ("error", "no such parameter"),
    ("short", "before"),
])
def test_run_stopped_twice_fails(tmp_path, monkeypatch, outcome, message):
    session, shared = ngspice_session(tmp_path, monkeypatch, [outcome, outcome])
    with pytest.raises(RunError, match=message):
        session.run([], STOP)
    session.close()
    assert len(transients(shared)) == 2 and session.transients == 2


@pytest.mark.parametrize("outcome", ["timestep", "error", "short"])
def test_run_stopped_once_is_run_again(tmp_path, monkeypatch, outcome):
    session, shared = ngspice_session(tmp_path, monkeypatch, [outcome, "good"])
    wave = session.run([], STOP)
    session.close()
    assert wave.time[-1] == STOP
    assert (session.transients, session.reruns) == (2, 1)
    assert "run failed" in (tmp_path / "session" / "ngspice.log").read_text()


def test_refused_run_leaves_nothing_for_the_next(tmp_path, monkeypatch):
    session, shared = ngspice_session(tmp_path, monkeypatch, ["refused", "good"])
    wave = session.run([], STOP)
    session.close()
    assert wave.time[-1] == STOP and session.reruns == 1


def test_deck_that_does_not_load_fails(tmp_path, monkeypatch):
    class Broken(Shared):
        def command(self, text):
            super().command(text)
            if text.startswith("source "):
                self.say("Error on line 4 : xdut clk d q vdd vss sg13g2_dfrbpq_1", "stderr")

    monkeypatch.setenv("OMP_NUM_THREADS", "1")
    with pytest.raises(RunError, match="Error on line 4"):
        ngshared.Session(tmp_path, "* deck\n.end\n", NAMES, register.MAX_STEP, shared=Broken([]))


@pytest.mark.parametrize("reg, edge", [(FLOP, "rise"), (DETFF, "rise"), (DETFF, "fall")])
def test_stopped_run_is_never_a_failed_capture(tmp_path, monkeypatch, reg, edge):
    session, _ = ngspice_session(tmp_path, monkeypatch, ["timestep", "timestep"])
    bench = Bench(reg, VDD, session)
    stim = schedule(reg, edge, 0.0186e-9, 0.0186e-9, LOAD, 0, "setup", 80e-12)
    with pytest.raises(RunError, match="Timestep too small"):
        bench.capture(stim)
    session.close()


# capture measurement

# clock 50 % at 1.05 ns; Q ramps 1.2 to 1.4 ns unless a case says otherwise
CLOCK = [(1.0, 0.0), (1.1, VDD)]
TESTED = 1.0e-9
WINDOW_END = 3.0e-9


def capture_of(q, old=0, clock=CLOCK):
    """Q's (ns, share of VDD) points for a rising Q; a falling Q mirrors them."""
    rising = old == 0
    q = [(t * 1e-9, (share if rising else 1 - share) * VDD) for t, share in q]
    clock = [(t * 1e-9, v) for t, v in clock]
    stim = Stimulus([], [], LOAD, WINDOW_END, TESTED, TESTED + 0.1e-9, True, old, 1 - old)
    return measure_capture(wave_of({"v(clk)": clock, "v(q)": q}, WINDOW_END), stim, VDD)


@pytest.mark.parametrize("old", [0, 1])
def test_capture_by_hand(old):
    capture = capture_of([(0.0, 0.0), (1.2, 0.0), (1.4, 1.0)], old)
    assert capture.captured and capture.settled and capture.held

    # Q 50 % at 1.3 ns; 20 % at 1.24 ns and 80 % at 1.36 ns
    assert capture.delay == pytest.approx(0.25e-9)
    assert capture.transition == pytest.approx(0.12e-9)
    assert table_point(capture) is capture


@pytest.mark.parametrize("old", [0, 1])
@pytest.mark.parametrize("early, settled", [(0.0099, True), (0.0101, False)])
def test_q_must_rest_before_the_tested_edge(old, early, settled):
    q = [(0.0, early), (1.2, early), (1.4, 1.0)]
    if settled:
        assert capture_of(q, old).captured
    else:
        with pytest.raises(MeasureError, match="when the tested clock edge starts"):
            capture_of(q, old)


@pytest.mark.parametrize("old", [0, 1])
def test_q_short_of_its_last_slew_threshold_fails(old):
    capture = capture_of([(0.0, 0.0), (1.2, 0.0), (1.4, 0.75)], old)
    assert capture.captured and capture.transition is None
    with pytest.raises(MeasureError, match="last slew threshold"):
        table_point(capture)


# SETTLE is 1 % of the swing
@pytest.mark.parametrize("old", [0, 1])
@pytest.mark.parametrize("short, settled", [(0.0099, True), (0.0101, False)])
def test_q_must_settle_by_the_window_end(old, short, settled):
    capture = capture_of([(0.0, 0.0), (1.2, 0.0), (1.4, 1.0 - short)], old)
    assert capture.captured and capture.transition is not None
    assert capture.settled == settled
    if settled:
        table_point(capture)
    else:
        with pytest.raises(MeasureError, match="did not settle"):
            table_point(capture)


@pytest.mark.parametrize("old", [0, 1])
def test_q_that_moved_before_the_tested_edge_is_no_capture(old):
    # a glitch that settles back before the edge, then no answer to it
    capture = capture_of([(0.0, 0.0), (0.3, 0.0), (0.4, 1.0), (0.6, 1.0), (0.7, 0.0)], old)
    assert not capture.captured and capture.delay is None
    assert not passes(capture, 0.25e-9)
    with pytest.raises(MeasureError, match="did not take the new data"):
        table_point(capture)


@pytest.mark.parametrize("old", [0, 1])
def test_q_that_crossed_before_the_clock_mid_is_no_capture(old):
    capture = capture_of([(0.0, 0.0), (1.0, 0.0), (1.04, 1.0)], old)
    assert capture.delay is None or capture.delay >= 0
    assert not capture.captured
    with pytest.raises(MeasureError):
        table_point(capture)


@pytest.mark.parametrize("old", [0, 1])
def test_q_that_crosses_back_does_not_pass(old):
    capture = capture_of([(0.0, 0.0), (1.2, 0.0), (1.4, 1.0), (1.6, 0.25), (1.8, 1.0)], old)
    assert capture.captured and capture.settled and not capture.held
    assert capture.delay == pytest.approx(0.25e-9)
    assert not passes(capture, capture.delay)
    with pytest.raises(MeasureError):
        table_point(capture)


# passing

REFERENCE = 0.25e-9


@pytest.mark.parametrize("share, passing", [(1 - 1e-6, True), (1 + 1e-6, False)])
def test_growth_limit(share, passing):
    capture = Capture(True, GROWTH * REFERENCE * share, 0.1e-9, True, True)
    assert passes(capture, REFERENCE) == passing


def test_missed_capture_does_not_pass():
    assert not passes(Capture(False), REFERENCE)


# stimulus

def steps(levels):
    found = [levels[0][1]]
    for _, level in levels[1:]:
        if level != found[-1]:
            found.append(level)
    return found


def mid(levels, rising, after=0.0):
    return crossing([t for t, _ in levels], [v for _, v in levels], 0.5, rising, after)


def level_at(levels, at):
    return value_at([t for t, _ in levels], [v for _, v in levels], at)


def last_ramp_end(stim):
    return max(t for levels in (stim.clock, stim.data) for t, _ in levels[:-1])


CLOCK_SLEW = 0.174e-9
DATA_SLEW = 0.6408e-9
REGISTERS = [(FLOP, "rise"), (DETFF, "rise"), (DETFF, "fall")]


@pytest.mark.parametrize("reg, edge, levels", [
    (FLOP, "rise", [0, 1, 0, 1]),
    (DETFF, "rise", [1, 0, 1]),
    (DETFF, "fall", [0, 1, 0]),
])
@pytest.mark.parametrize("mode, offset", [("table", None), ("setup", 80e-12), ("setup", -3e-9), ("hold", 40e-12)])
def test_clock_levels(reg, edge, levels, mode, offset):
    stim = schedule(reg, edge, CLOCK_SLEW, DATA_SLEW, LOAD, 0, mode, offset)
    assert steps(stim.clock) == levels
    assert stim.rising == (edge == "rise")
    assert stim.tested == stim.clock_edges[-1] and len(stim.clock_edges) == len(levels) - 1
    assert stim.tested_end == pytest.approx(stim.tested + ramp(CLOCK_SLEW))
    assert level_at(stim.clock, stim.tested) == levels[-2]


@pytest.mark.parametrize("reg, edge", REGISTERS)
@pytest.mark.parametrize("old", [0, 1])
@pytest.mark.parametrize("offset", [150e-12, 0.0, -70e-12, 4e-9])
def test_setup_data_leads_the_tested_clock_by_offset(reg, edge, old, offset):
    stim = schedule(reg, edge, CLOCK_SLEW, DATA_SLEW, LOAD, old, "setup", offset)
    clock_mid = mid(stim.clock, stim.rising, stim.tested)
    data_mid = mid(stim.data, old == 0)
    assert clock_mid - data_mid == pytest.approx(offset, abs=1e-18)
    assert steps(stim.data) == [old, 1 - old]


@pytest.mark.parametrize("reg, edge", REGISTERS)
@pytest.mark.parametrize("old", [0, 1])
@pytest.mark.parametrize("offset", [60e-12, 0.0, -45e-12, -600e-12])
def test_hold_data_returns_offset_after_the_tested_clock(reg, edge, old, offset):
    stim = schedule(reg, edge, CLOCK_SLEW, DATA_SLEW, LOAD, old, "hold", offset)
    clock_mid = mid(stim.clock, stim.rising, stim.tested)
    arrival = mid(stim.data, old == 0)
    back = mid(stim.data, old == 1, arrival)
    assert back - clock_mid == pytest.approx(offset, abs=1e-18)
    assert steps(stim.data) == [old, 1 - old, old]

    # the data reaches its new level with ample margin before the clock moves
    assert arrival <= clock_mid - AMPLE - ramp(DATA_SLEW) / 2 - ramp(CLOCK_SLEW) / 2 + 1e-18
    assert level_at(stim.data, stim.tested + min(offset, 0.0) - AMPLE) == pytest.approx(1 - old, abs=1e-9)


@pytest.mark.parametrize("data_slew", CONSTRAINT_SLEWS_NS[:2])
@pytest.mark.parametrize("clock_slew", CONSTRAINT_SLEWS_NS)
@pytest.mark.parametrize("offset", [-200e-12, 0.0, 200e-12])
def test_hold_data_times_increase(data_slew, clock_slew, offset):
    stim = schedule(FLOP, "rise", clock_slew * 1e-9, data_slew * 1e-9, LOAD, 0, "hold", offset)
    times = [t for t, _ in stim.data]
    assert all(early < late for early, late in zip(times, times[1:]))


def test_slow_hold_data_reaches_its_new_level():
    stim = schedule(FLOP, "rise", 0.0186e-9, 2.5074e-9, LOAD, 0, "hold", 0.0)
    times = [t for t, _ in stim.data]
    assert all(early < late for early, late in zip(times, times[1:]))
    reached = stim.data_edges[0] + ramp(2.5074e-9)
    assert level_at(stim.data, reached) == 1
    assert stim.data_edges[1] - reached >= AMPLE - 1e-18


@pytest.mark.parametrize("reg, edge", REGISTERS)
@pytest.mark.parametrize("mode, offset", [("table", None), ("setup", 80e-12), ("setup", 6e-9), ("setup", -2e-9),
                                          ("hold", 30e-12), ("hold", -3e-9)])
def test_data_waits_for_the_loading_edge(reg, edge, mode, offset):
    stim = schedule(reg, edge, CLOCK_SLEW, DATA_SLEW, LOAD, 1, mode, offset)
    loaded = stim.clock_edges[0] + ramp(register.SETTING_SLEW_NS * 1e-9)
    assert stim.data_edges[0] == stim.data[1][0]
    assert stim.data_edges[0] >= loaded + AMPLE - 1e-18


def test_early_data_moves_the_tested_edge():
    offset = 6e-9
    stim = schedule(FLOP, "rise", CLOCK_SLEW, DATA_SLEW, LOAD, 0, "setup", offset)
    loaded = stim.clock_edges[0] + ramp(register.SETTING_SLEW_NS * 1e-9)
    assert stim.data_edges[0] == pytest.approx(loaded + AMPLE, abs=1e-18)
    assert mid(stim.clock, True, stim.tested) - mid(stim.data, True) == pytest.approx(offset, abs=1e-18)


@pytest.mark.parametrize("reg, edge", REGISTERS)
@pytest.mark.parametrize("mode, offset", [("table", None), ("setup", 80e-12), ("setup", -2e-9), ("hold", 30e-12),
                                          ("hold", 900e-12)])
@pytest.mark.parametrize("load", [register.LOADS_PF[0], register.LOADS_PF[-1]])
def test_window_ends_a_settle_after_the_last_ramp(reg, edge, mode, offset, load):
    stim = schedule(reg, edge, CLOCK_SLEW, DATA_SLEW, load * 1e-12, 0, mode, offset)
    assert stim.stop == pytest.approx(last_ramp_end(stim) + settle(load * 1e-12), abs=1e-18)
    assert stim.clock[-1][0] == stim.data[-1][0] == stim.stop


def test_unknown_mode_or_level_fails():
    with pytest.raises(register.RegisterError, match="unknown mode"):
        schedule(FLOP, "rise", CLOCK_SLEW, DATA_SLEW, LOAD, 0, "recovery", 0.0)
    with pytest.raises(register.RegisterError, match="not 0 or 1"):
        schedule(FLOP, "rise", CLOCK_SLEW, DATA_SLEW, LOAD, 2, "table")


def test_sessions_of_the_kit_register():
    names = [job.name for job in register.sessions(CORNER, FLOP.cell)]
    assert names == ["leakage", "CLK-Q-rise-rise", "CLK-Q-rise-fall", "setup-rise-Drise", "setup-rise-Dfall",
                     "hold-rise-Drise", "hold-rise-Dfall"]
    with pytest.raises(register.RegisterError, match="unknown register nokit"):
        register.sessions(CORNER, "nokit")


# whole sessions on a stand-in flip-flop

PWL = re.compile(r"alter @(\w+)\[pwl\] = \[ (.*) \]$")


def setup_of(data_ramp, clock_ramp):
    return 60e-12 + 0.03 * data_ramp + 0.01 * clock_ramp


def hold_of(data_ramp, clock_ramp):
    return -20e-12 - 0.01 * data_ramp + 0.02 * clock_ramp


class Flop:
    """Simulator stand-in: at an active clock edge Q takes the data when the data holds one level from
    setup_of() before the clock's 50 % point to hold_of() after it, and otherwise keeps its level.
    A time in later is added to both at a clock edge of its direction, and Q powers up at start, or else at
    D's first level."""

    def __init__(self, edges=("rise",), delay=150e-12, q_ramp=60e-12, setup=setup_of, hold=hold_of, later=None,
                 start=None):
        self.edges = edges
        self.start = start
        self.delay = delay
        self.q_ramp = q_ramp
        self.setup = setup
        self.hold = hold
        self.later = later or {}
        self.points = Counter()
        self.transients = 0
        self.histories = 0
        self.started = []
        self.reruns = 0
        self.simulated = 0.0
        self.time_points = 0

    def start_from(self, nodes):
        self.started.append((self.transients, nodes))

    def run(self, alters, stop, final=False):
        self.transients += 1
        sources = {}
        for line in alters:
            found = PWL.match(line)
            if found:
                numbers = [float(text) for text in found.group(2).split()]
                sources[found.group(1)] = list(zip(numbers[0::2], numbers[1::2]))
        clock, data = sources["vclk"], sources["vdata"]
        for levels in (clock, data):
            times = [t for t, _ in levels]
            assert all(early < late for early, late in zip(times, times[1:])), f"pwl times go back: {times}"
            assert times[-1] == pytest.approx(stop, rel=1e-12)

        # the tested edge is the clock's last ramp; the ones before it take the setting slew. A history
        # holds the data still and counts apart from the trials
        clock_ramp = clock[-2][0] - clock[-3][0]
        if len(data) == 2:
            data_ramp = None
            self.histories += 1
        else:
            data_ramp = data[2][0] - data[1][0]
            self.points[round(data_ramp, 15), round(clock_ramp, 15)] += 1

        def level(at):
            return int(line_through(data, at) > VDD / 2)

        q = level(0.0) if self.start is None else self.start
        q_points = [(0.0, q * VDD)]
        for (t0, v0), (t1, v1) in zip(clock, clock[1:]):
            edge = "rise" if v1 > v0 else "fall"
            if v0 == v1 or edge not in self.edges:
                continue
            clock_mid = t0 + (VDD / 2 - v0) / (v1 - v0) * (t1 - t0)
            if data_ramp is None:
                taken = level(clock_mid)
            else:
                taken = self.taken(level, clock_mid, edge, data_ramp, clock_ramp, data)
            if taken is not None and taken != q:
                q_mid = clock_mid + self.delay
                q_points += [(q_mid - self.q_ramp / 2, q * VDD), (q_mid + self.q_ramp / 2, taken * VDD)]
                q = taken
        q_points.append((stop, q * VDD))
        signals = {"v(clk)": clock, "v(d)": data, "v(q)": q_points}
        signals.update(self.currents(clock))
        wave = wave_of(signals, stop)
        if final:
            wave.final = {"q": q * VDD, "xdut.store": q * VDD}
        return wave

    def taken(self, level, clock_mid, edge, data_ramp, clock_ramp, data):
        """The level that the edge stores, or None where the data moved inside its window."""
        extra = self.later.get(edge, 0.0)
        first = level(clock_mid - self.setup(data_ramp, clock_ramp) - extra)
        return first if first == level(clock_mid + self.hold(data_ramp, clock_ramp) + extra) else None

    def currents(self, clock):
        return {name: [(0.0, 0.0)] for name in ("i(vvdd)", "i(vclk)", "i(vdata)", "i(vheld_reset_b)")}


def expected_bounds(rule):
    return [[rule(ramp(data_slew * 1e-9), ramp(clock_slew * 1e-9)) for clock_slew in CONSTRAINT_SLEWS_NS]
            for data_slew in CONSTRAINT_SLEWS_NS]


def check_constraint(result, rule, flop):
    expected = expected_bounds(rule)
    size = len(CONSTRAINT_SLEWS_NS)
    assert len(result["bound_ns"]) == size
    for i, data_slew in enumerate(CONSTRAINT_SLEWS_NS):
        for j, clock_slew in enumerate(CONSTRAINT_SLEWS_NS):
            bound = result["bound_ns"][i][j] * 1e-9
            assert expected[i][j] - 1e-15 <= bound <= expected[i][j] + RESOLUTION + 1e-15, (i, j)
            assert result["reference_delay_ns"][i][j] == pytest.approx(0.15)
            key = round(ramp(data_slew * 1e-9), 15), round(ramp(clock_slew * 1e-9), 15)
            assert result["search_transients"][i][j] == flop.points[key]
    assert sum(map(sum, result["search_transients"])) == flop.transients - flop.histories
    # one history, before the first trial, and the trials start from its end
    assert flop.histories == 1 and [after for after, _ in flop.started] == [1]


def test_setup_session_finds_the_known_setup(tmp_path, monkeypatch):
    monkeypatch.setattr(register, "OUT", tmp_path)
    flop = Flop()
    path = register.run(CORNER, FLOP.cell, "setup-rise-Drise", simulator=flop)
    assert path == tmp_path / CORNER / FLOP.cell / "setup-rise-Drise" / "result.json"
    assert not path.with_suffix(".part").exists()

    result = json.loads(path.read_text())
    assert (result["kind"], result["edge"], result["data_edge"]) == ("setup", "rise", "rise")
    assert (result["session"], result["corner"], result["cell"]) == ("setup-rise-Drise", CORNER, FLOP.cell)
    assert result["transients"] == flop.transients and result["reruns"] == 0
    check_constraint(result, setup_of, flop)


@pytest.mark.parametrize("reg, edge, sense", [(FLOP, "rise", "fall"), (DETFF, "fall", "rise")])
def test_setup_bound_on_every_grid_point(reg, edge, sense):
    flop = Flop(reg.edges)
    job = register.Job(CORNER, reg.cell, f"setup-{edge}-D{sense}", "setup", edge, sense)
    result = register.constraint(Bench(reg, VDD, flop), job)
    check_constraint(result, setup_of, flop)


@pytest.mark.parametrize("sense", ["rise", "fall"])
def test_hold_bound_on_the_faster_data_slews(monkeypatch, sense):
    monkeypatch.setattr(register, "CONSTRAINT_SLEWS_NS", CONSTRAINT_SLEWS_NS[:2])
    flop = Flop()
    job = register.Job(CORNER, FLOP.cell, f"hold-rise-D{sense}", "hold", "rise", sense)
    result = register.constraint(Bench(FLOP, VDD, flop), job)
    for i, data_slew in enumerate(CONSTRAINT_SLEWS_NS[:2]):
        for j, clock_slew in enumerate(CONSTRAINT_SLEWS_NS[:2]):
            expected = hold_of(ramp(data_slew * 1e-9), ramp(clock_slew * 1e-9))
            assert expected - 1e-15 <= result["bound_ns"][i][j] * 1e-9 <= expected + RESOLUTION + 1e-15
    assert sum(map(sum, result["search_transients"])) == flop.transients - flop.histories == flop.transients - 1


def test_hold_bound_on_every_grid_point():
    flop = Flop()
    job = register.Job(CORNER, FLOP.cell, "hold-rise-Drise", "hold", "rise", "rise")
    result = register.constraint(Bench(FLOP, VDD, flop), job)
    check_constraint(result, hold_of, flop)


class Failing(Flop):
    def __init__(self, good, edges=("rise",)):
        super().__init__(edges)
        self.good = good

    def run(self, alters, stop, final=False):
        if self.transients == self.good:
            raise RunError("ngspice stopped: doAnalyses: TRAN:  Timestep too small (2 runs)")
        return super().run(alters, stop, final)


@pytest.mark.parametrize("reg, name", [(FLOP, "setup-rise-Drise"), (DETFF, "setup-rise-Dfall"),
                                       (DETFF, "setup-fall-Drise"), (DETFF, "hold-fall-Dfall")])
@pytest.mark.parametrize("good", [0, 1, 2, 6])
def test_stopped_run_stops_the_constraint(reg, name, good):
    job = register.session(CORNER, reg.cell, name)
    with pytest.raises(RunError, match="Timestep too small"):
        register.constraint(Bench(reg, VDD, Failing(good, reg.edges)), job)


# first guesses

SLEWS = [0.0186e-9, 0.51636e-9, 2.5074e-9]


def test_first_column_follows_the_data_slew():
    found = [[100e-12, None, None], [300e-12, None, None], [None, None, None]]
    assert register.first_guess("setup", found, 0, 0, SLEWS) == register.FIRST_GUESS["setup"]
    assert register.first_guess("setup", found, 1, 0, SLEWS) == 100e-12
    slope = 200e-12 / (SLEWS[1] - SLEWS[0])
    assert register.first_guess("setup", found, 2, 0, SLEWS) == pytest.approx(300e-12 + slope * (SLEWS[2] - SLEWS[1]))


def test_later_column_moves_by_the_first_row_shift():
    found = [[171e-12, 77e-12, None], [342e-12, None, None], [656e-12, None, None]]
    assert register.first_guess("setup", found, 0, 1, SLEWS) == 171e-12
    assert register.first_guess("setup", found, 1, 1, SLEWS) == pytest.approx(342e-12 - 94e-12)
    assert register.first_guess("setup", found, 2, 1, SLEWS) == pytest.approx(656e-12 - 94e-12)


# library exits, crashed sessions and short windows

def test_library_exit_is_no_second_run(tmp_path, monkeypatch):
    session, shared = ngspice_session(tmp_path, monkeypatch, ["timestep", "good"])
    original = shared.transient

    def exiting(stop):
        original(stop)
        shared.exited = 1

    shared.transient = exiting
    with pytest.raises(ngshared.LibraryExit, match="library exited"):
        session.run(["alter cload = 1e-15"], STOP)
    assert len(transients(shared)) == 1


@pytest.mark.parametrize("codes, status, runs", [
    ([0], 0, 1),
    ([1], 1, 1),
    ([register.LIBRARY_EXIT, 0], 0, 2),
    ([-11, 0], 0, 2),
    ([-11, -11], 1, 2),
    ([register.LIBRARY_EXIT, 1], 1, 2),
])
def test_session_process_starts_once_more_after_a_crash(monkeypatch, codes, status, runs):
    started = []

    def fake_run(command, cwd):
        started.append(command)
        return type("Done", (), {"returncode": codes[len(started) - 1]})()

    monkeypatch.setattr(register.subprocess, "run", fake_run)
    assert register.session_process("typ_1p20V_25C", "sg13g2_dfrbpq_1", "leakage") == status
    assert len(started) == runs
    assert started[0][-4:] == ["session", "typ_1p20V_25C", "sg13g2_dfrbpq_1", "leakage"]


class SlowFlop(Flop):
    """Q settles only in a window twice the usual length."""

    def run(self, alters, stop, final=False):
        wave = super().run(alters, stop, final)
        if stop < self.needed:
            wave.columns["v(q)"][-1] = VDD / 2
        return wave


def test_short_window_runs_once_more_at_twice_its_length():
    flop = SlowFlop()
    usual = schedule(FLOP, "rise", CLOCK_SLEW, DATA_SLEW, LOAD, 0, "table")
    flop.needed = usual.stop + 1e-12
    stim, _, capture, reruns = register.settled_point(
        Bench(FLOP, VDD, flop), lambda stretch: schedule(FLOP, "rise", CLOCK_SLEW, DATA_SLEW, LOAD, 0, "table",
                                                         stretch=stretch))
    assert reruns == 1 and capture.settled
    assert stim.stop - stim.tested_end == pytest.approx(2 * register.settle(LOAD))


def test_window_short_at_twice_its_length_fails():
    flop = SlowFlop()
    flop.needed = 1.0
    with pytest.raises(MeasureError, match="did not settle"):
        register.settled_point(Bench(FLOP, VDD, flop), lambda stretch: schedule(
            FLOP, "rise", CLOCK_SLEW, DATA_SLEW, LOAD, 0, "table", stretch=stretch))



class LateFlop(Flop):
    """Q needs more than the usual settle time after the tested edge to reach its rail."""

    def run(self, alters, stop, final=False):
        wave = super().run(alters, stop, final)
        clock = [float(text) for text in PWL.match(alters[0]).group(2).split()][0::2]
        data = [float(text) for text in PWL.match(alters[1]).group(2).split()][0::2]
        if len(data) > 2 and stop - clock[-2] < 1.5 * register.settle(LOAD):
            wave.columns["v(q)"][-1] = VDD / 2
        return wave


def test_search_trials_take_the_window_of_their_reference():
    flop = LateFlop()
    job = register.Job(CORNER, FLOP.cell, "setup-rise-Drise", "setup", "rise", "rise")
    result = register.constraint(Bench(FLOP, VDD, flop), job)
    assert result["longer_windows"] == len(CONSTRAINT_SLEWS_NS) ** 2
    expected = expected_bounds(setup_of)
    for i in range(len(CONSTRAINT_SLEWS_NS)):
        for j in range(len(CONSTRAINT_SLEWS_NS)):
            assert expected[i][j] - 1e-15 <= result["bound_ns"][i][j] * 1e-9 <= expected[i][j] + RESOLUTION + 1e-15


# history before the trials

@pytest.mark.parametrize("kind, sense, old", [("clock_to_q", "rise", 0), ("clock_to_q", "fall", 1),
                                              ("setup", "rise", 0), ("setup", "fall", 1),
                                              ("hold", "rise", 1), ("hold", "fall", 0)])
def test_old_level_of_each_session(kind, sense, old):
    assert register.old_level(kind, sense) == old



@pytest.mark.parametrize("reg, edge", [(FLOP, "rise"), (DETFF, "rise"), (DETFF, "fall")])
@pytest.mark.parametrize("old", [0, 1])
def test_history_returns_to_the_first_level_of_the_trials(reg, edge, old):
    stim = register.history(reg, edge, old)
    trial = schedule(reg, edge, CLOCK_SLEW, DATA_SLEW, LOAD, old, "setup", 80e-12)
    level = trial.clock[0][1]
    assert trial.data[0][1] == old
    setting = ramp(register.SETTING_SLEW_NS * 1e-9)
    assert [value for _, value in stim.clock] == [level, level, 1 - level, 1 - level, level, level]
    times = [time for time, _ in stim.clock]
    assert times[2] - times[1] == pytest.approx(setting) and times[4] - times[3] == pytest.approx(setting)
    assert times[3] - times[2] >= register.settle(LOAD) and stim.stop - times[4] >= register.settle(LOAD)
    assert stim.data == [(0.0, old), (stim.stop, old)]
    assert stim.clock[-1][0] == stim.stop


@pytest.mark.parametrize("reg, edge", [(FLOP, "rise"), (DETFF, "rise"), (DETFF, "fall")])
@pytest.mark.parametrize("old", [0, 1])
def test_history_brings_q_powered_up_at_the_new_level_to_the_old(reg, edge, old):
    flop = Flop(reg.edges, start=1 - old)
    Bench(reg, VDD, flop).hold(edge, old)
    assert flop.started == [(1, {"q": old * VDD, "xdut.store": old * VDD})]


@pytest.mark.parametrize("old", [0, 1])
def test_history_that_leaves_q_at_the_new_level_fails(old):
    # a stand-in clocked on no edge keeps the level it powered up at
    flop = Flop((), start=1 - old)
    with pytest.raises(MeasureError, match=f"after the history with data at {old}"):
        Bench(DETFF, VDD, flop).hold("fall", old)
    assert flop.started == []


class Drifting(Flop):
    """Q ends a run off its level by a share of the supply, away from the other rail."""

    def __init__(self, edges, share):
        super().__init__(edges)
        self.share = share

    def run(self, alters, stop, final=False):
        wave = super().run(alters, stop, final)
        end = wave.columns["v(q)"][-1]
        wave.columns["v(q)"][-1] = end + self.share * VDD if end < VDD / 2 else end - self.share * VDD
        return wave


@pytest.mark.parametrize("old", [0, 1])
@pytest.mark.parametrize("share, passing", [(0.009, True), (0.011, False)])
def test_history_q_limit(old, share, passing):
    flop = Drifting(DETFF.edges, share)
    bench = Bench(DETFF, VDD, flop)
    if passing:
        bench.hold("rise", old)
        assert len(flop.started) == 1
    else:
        with pytest.raises(MeasureError, match="after the history"):
            bench.hold("rise", old)
        assert flop.started == []


class Forgetful(Flop):
    """Runs the history, then ignores its node voltages, so every later run powers up at the new level."""

    def start_from(self, nodes):
        super().start_from(nodes)
        self.start = 1 - self.start


@pytest.mark.parametrize("reg, name", [(DETFF, "setup-fall-Drise"), (DETFF, "hold-rise-Drise"),
                                       (DETFF, "CLK-Q-rise-fall"), (FLOP, "setup-rise-Dfall")])
def test_operating_point_that_loses_the_history_fails(reg, name):
    job = register.session(CORNER, reg.cell, name)
    old = register.old_level(job.kind, job.sense)
    flop = Forgetful(reg.edges, start=old)
    run = register.clock_to_q if job.kind == "clock_to_q" else register.constraint
    with pytest.raises(MeasureError, match="lost the history's state"):
        run(Bench(reg, VDD, flop), job)
    assert flop.transients == 1 + 2


def test_history_without_node_voltages_fails():
    class Blank(Flop):
        def run(self, alters, stop, final=False):
            wave = super().run(alters, stop, final)
            wave.final = {}
            return wave

    flop = Blank(DETFF.edges)
    with pytest.raises(MeasureError, match="no node voltages"):
        Bench(DETFF, VDD, flop).hold("rise", 0)
    assert flop.started == []


def test_trials_run_on_the_held_deck(tmp_path, monkeypatch):
    session, shared = ngspice_session(tmp_path, monkeypatch, ["good", "good"])
    session.run([], STOP)
    session.load("held", "* held\n.nodeset v(xdut.af)=1.2\n.end\n")
    session.run([], STOP)
    session.close()
    sources = [text for text in shared.commands if text.startswith("source ")]
    assert sources == [f"source {tmp_path / 'session' / 'deck.cir'}", f"source {tmp_path / 'session' / 'held.cir'}"]
    runs = [index for index, text in enumerate(shared.commands) if text.startswith("tran ")]
    assert runs[0] < shared.commands.index(sources[1]) < runs[1]
    assert ".nodeset v(xdut.af)=1.2" in (tmp_path / "session" / "held.cir").read_text()


def test_held_deck_sets_every_node_but_the_driven_ones():
    text = register.deck(DETFF, corners.corner(CORNER), ["CLK", "D", "Q", "VDD", "VSS"],
                         nodes={"xdut.af": 1.2, "xdut.knf": 0.7, "q": 0.0, "clk": 1.2, "d": 0.0})
    assert [line for line in text.splitlines() if line.startswith(".nodeset")] == [
        ".nodeset v(q)=0", ".nodeset v(xdut.af)=1.2", ".nodeset v(xdut.knf)=0.7"]


# the dual-edge register

def test_sessions_of_the_dual_edge_register():
    names = [job.name for job in register.sessions(CORNER, DETFF.cell)]
    assert names == ["leakage",
                     "CLK-Q-rise-rise", "CLK-Q-rise-fall", "setup-rise-Drise", "setup-rise-Dfall",
                     "hold-rise-Drise", "hold-rise-Dfall",
                     "CLK-Q-fall-rise", "CLK-Q-fall-fall", "setup-fall-Drise", "setup-fall-Dfall",
                     "hold-fall-Drise", "hold-fall-Dfall"]
    assert (DETFF.edges, DETFF.held, DETFF.library) == (("rise", "fall"), (), "rdx12t")


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_loading_edge_of_the_dual_edge_register_is_the_other_edge(edge):
    level, edges = register.clock_sequence(DETFF, edge)
    assert edges == (["fall", "rise"] if edge == "rise" else ["rise", "fall"])
    assert level == (1 if edge == "rise" else 0)

    # Q powers up at the new level, and only the loading edge brings it to the old one before the tested edge
    for old in (0, 1):
        stim = schedule(DETFF, edge, CLOCK_SLEW, DATA_SLEW, LOAD, old, "table")
        _, capture = Bench(DETFF, VDD, Flop(DETFF.edges, start=1 - old)).capture(stim)
        assert capture.captured and capture.delay == pytest.approx(150e-12)
        with pytest.raises(MeasureError, match="when the tested clock edge starts"):
            Bench(DETFF, VDD, Flop((edge,), start=1 - old)).capture(stim)


class ChargedFlop(Flop):
    """Each clock ramp draws a charge from the clock source and from the supply that tells its direction."""

    CLOCK = {"rise": 2e-15, "fall": 3e-15}
    SUPPLY = {"rise": 20e-15, "fall": 30e-15}

    def currents(self, clock):
        found = {"i(vclk)": [(0.0, 0.0)], "i(vvdd)": [(0.0, 0.0)]}
        for (t0, v0), (t1, v1) in zip(clock, clock[1:]):
            if v0 == v1:
                continue
            edge = "rise" if v1 > v0 else "fall"
            for name, charges in (("i(vclk)", self.CLOCK), ("i(vvdd)", self.SUPPLY)):
                peak = -2 * charges[edge] / (t1 - t0)
                found[name] += [(t0, 0.0), ((t0 + t1) / 2, peak), (t1, 0.0)]
        found.update({name: [(0.0, 0.0)] for name in ("i(vdata)", "i(vheld_reset_b)")})
        return found


@pytest.mark.parametrize("reg, name", [(DETFF, "CLK-Q-rise-rise"), (DETFF, "CLK-Q-rise-fall"),
                                       (DETFF, "CLK-Q-fall-rise"), (DETFF, "CLK-Q-fall-fall"),
                                       (FLOP, "CLK-Q-rise-rise")])
def test_clock_to_q_reads_the_tested_edge_only(reg, name):
    job = register.session(CORNER, reg.cell, name)
    flop = ChargedFlop(reg.edges)
    result = register.clock_to_q(Bench(reg, VDD, flop), job)
    points = len(register.SLEWS_NS) * len(register.LOADS_PF)
    assert flop.histories == 1 and [after for after, _ in flop.started] == [1]
    assert flat(result["delay_ns"]) == pytest.approx([0.15] * points)

    # a dual-edge register's loading edge is the other edge, and only the tested edge is counted
    other = "fall" if job.edge == "rise" else "rise"
    charges = result["clock_capacitance_pf"]
    assert charges[job.edge] == pytest.approx([ChargedFlop.CLOCK[job.edge] / VDD * 1e12] * points)
    if reg is DETFF:
        assert charges[other] == []
    else:
        assert charges[other] == pytest.approx([ChargedFlop.CLOCK[other] / VDD * 1e12] * points)

    # the supply's charge from the tested edge on, less the load's where Q rises
    swing = VDD if job.sense == "rise" else 0.0
    expected = [VDD * (ChargedFlop.SUPPLY[job.edge] - load * 1e-12 * swing) * 1e12
                for _ in register.SLEWS_NS for load in register.LOADS_PF]
    assert flat(result["energy_pj"]) == pytest.approx(expected)


def flat(rows):
    return [value for line in rows for value in line]


def later_rule(rule, extra):
    return lambda data_ramp, clock_ramp: rule(data_ramp, clock_ramp) + extra


# the falling edge needs 30 ps more, so a search at the wrong edge gives the wrong bound
LATER = {"fall": 30e-12}


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("sense", ["rise", "fall"])
@pytest.mark.parametrize("kind, rule", [("setup", setup_of), ("hold", hold_of)])
def test_dual_edge_bounds_on_every_grid_point(edge, sense, kind, rule):
    flop = Flop(DETFF.edges, later=LATER)
    job = register.session(CORNER, DETFF.cell, f"{kind}-{edge}-D{sense}")
    result = register.constraint(Bench(DETFF, VDD, flop), job)
    assert (result["kind"], result["edge"], result["data_edge"]) == (kind, edge, sense)
    check_constraint(result, later_rule(rule, LATER.get(edge, 0.0)), flop)


def test_dual_edge_setup_session_writes_its_result(tmp_path, monkeypatch):
    monkeypatch.setattr(register, "OUT", tmp_path)
    flop = Flop(DETFF.edges, later=LATER)
    path = register.run(CORNER, DETFF.cell, "setup-fall-Dfall", simulator=flop)
    assert path == tmp_path / CORNER / DETFF.cell / "setup-fall-Dfall" / "result.json"
    result = json.loads(path.read_text())
    assert (result["kind"], result["edge"], result["data_edge"], result["cell"]) == \
        ("setup", "fall", "fall", DETFF.cell)
    check_constraint(result, later_rule(setup_of, LATER["fall"]), flop)


def constant(value):
    return lambda data_ramp, clock_ramp: value


def one_point(monkeypatch):
    monkeypatch.setattr(register, "CONSTRAINT_SLEWS_NS", CONSTRAINT_SLEWS_NS[:1])


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("kind, bound, past", [
    ("setup", FIRST_GUESS["setup"] + HALF_WIDTH - 0.4e-12, False),
    ("setup", FIRST_GUESS["setup"] + HALF_WIDTH + 0.4e-12, True),
    ("setup", FIRST_GUESS["setup"] - HALF_WIDTH + 0.4e-12, False),
    ("setup", FIRST_GUESS["setup"] - HALF_WIDTH - 0.4e-12, True),
    ("hold", FIRST_GUESS["hold"] + HALF_WIDTH - 0.4e-12, False),
    ("hold", FIRST_GUESS["hold"] + HALF_WIDTH + 0.4e-12, True),
    ("hold", FIRST_GUESS["hold"] - HALF_WIDTH + 0.4e-12, False),
    ("hold", FIRST_GUESS["hold"] - HALF_WIDTH - 0.4e-12, True),
])
def test_dual_edge_bound_just_past_the_first_bracket(monkeypatch, edge, kind, bound, past):
    one_point(monkeypatch)
    rules = {"setup": setup_of, "hold": hold_of, kind: constant(bound)}
    flop = Flop(DETFF.edges, setup=rules["setup"], hold=rules["hold"])
    job = register.session(CORNER, DETFF.cell, f"{kind}-{edge}-Drise")
    result = register.constraint(Bench(DETFF, VDD, flop), job)
    found = result["bound_ns"][0][0] * 1e-9
    assert bound - 1e-15 <= found <= bound + RESOLUTION + 1e-15

    # two ends and the halvings of a 50 ps bracket, with one doubling more when the bound is past it
    halvings = 6 if not past else 7
    assert result["search_transients"][0][0] == 1 + 2 + (1 if past else 0) + halvings


class Inverted(Flop):
    """Takes the new data when it arrives at most 100 ps before the clock, or with ample margin, and not between."""

    def taken(self, level, clock_mid, edge, data_ramp, clock_ramp, data):
        if edge != self.tested:
            return level(clock_mid)
        lead = clock_mid - (data[1][0] + data[2][0]) / 2
        return level(clock_mid + 1e-9) if 0 < lead <= 100e-12 or lead >= 900e-12 else None


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_dual_edge_capture_that_worsens_with_margin_fails(monkeypatch, edge):
    one_point(monkeypatch)
    flop = Inverted(DETFF.edges)
    flop.tested = edge
    job = register.session(CORNER, DETFF.cell, f"setup-{edge}-Drise")
    with pytest.raises(SearchError, match="does not improve with margin"):
        register.constraint(Bench(DETFF, VDD, flop), job)
    assert flop.transients == 1 + 3


@pytest.mark.parametrize("name", ["setup-fall-Drise", "hold-rise-Dfall", "CLK-Q-fall-rise"])
def test_dual_edge_register_that_never_captures_fails(tmp_path, monkeypatch, name):
    # a stand-in clocked on the loading edge only never answers the tested one
    monkeypatch.setattr(register, "OUT", tmp_path)
    job = register.session(CORNER, DETFF.cell, name)
    other = "fall" if job.edge == "rise" else "rise"
    with pytest.raises(MeasureError, match="did not take the new data"):
        register.run(CORNER, DETFF.cell, name, simulator=Flop((other,)))
    assert not (tmp_path / CORNER / DETFF.cell / name / "result.json").exists()


@pytest.mark.parametrize("name", ["hold-rise-Drise", "hold-fall-Dfall"])
def test_dual_edge_hold_that_no_trial_meets_fails(tmp_path, monkeypatch, name):
    # the data must stay 40 ns after the edge, past the widest bracket (25.5 ns)
    monkeypatch.setattr(register, "OUT", tmp_path)
    one_point(monkeypatch)
    flop = Flop(DETFF.edges, hold=constant(40e-9))
    with pytest.raises(SearchError, match=f"every trial fails .* after {WIDENINGS} widenings"):
        register.run(CORNER, DETFF.cell, name, simulator=flop)
    assert flop.transients == 1 + 1 + 2 + WIDENINGS
    assert not (tmp_path / CORNER / DETFF.cell / name / "result.json").exists()


@pytest.mark.parametrize("good", [0, 3])
def test_dual_edge_session_stopped_in_ngspice_leaves_no_result(tmp_path, monkeypatch, good):
    monkeypatch.setattr(register, "OUT", tmp_path)
    failing = Failing(good, DETFF.edges)
    with pytest.raises(RunError, match="Timestep too small"):
        register.run(CORNER, DETFF.cell, "hold-fall-Drise", simulator=failing)
    assert failing.transients == good
    assert not (tmp_path / CORNER / DETFF.cell / "hold-fall-Drise" / "result.json").exists()


@pytest.mark.parametrize("clock, data, q", list(itertools.product((0, 1), repeat=3)))
def test_leakage_states_of_the_dual_edge_register(clock, data, q):
    # the clock's move to its state is an active edge of this register, so it comes while D still equals Q
    stim = register.leakage_stimulus(DETFF, clock, data, q)
    wave = Bench(DETFF, VDD, Flop(DETFF.edges)).run(stim)
    end = stim.stop
    assert value_at(wave.time, wave["v(q)"], end) == pytest.approx(q * VDD)
    assert value_at(wave.time, wave["v(clk)"], end) == pytest.approx(clock * VDD)
    assert value_at(wave.time, wave["v(d)"], end) == pytest.approx(data * VDD)
