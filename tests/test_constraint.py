"""The constraint search (settle_time.constraint) on made-up checks, stimuli and waveforms."""
import json

import numpy as np
import pytest

from settle_time import constraint as ct

RES = ct.RESOLUTION


def check_at(edge):
    """A made-up check that holds above `edge`, with a margin that saturates like a real one."""
    def f(x):
        return float(np.clip((x - edge) / 5e-12, -0.5, 0.3))
    return f


def test_boundary_within_resolution():
    x, runs = ct.boundary(check_at(37.123e-12), 0.0, 20e-12, -1e-9, 1e-9, 0.3)
    assert 37.123e-12 < x <= 37.123e-12 + RES
    assert len(runs) <= 12


def test_boundary_from_above_and_below():
    for guess in (-300e-12, 400e-12):
        x, _ = ct.boundary(check_at(-12.5e-12), guess, 1e-12, -1e-9, 1e-9, 0.3)
        assert -12.5e-12 < x <= -12.5e-12 + RES


def test_boundary_just_past_resolution():
    # a bracket 1.2 resolutions wide takes one more run; one of 0.9 is already closed
    f = check_at(10.05e-12)
    x, runs = ct.boundary(f, 10.0e-12, 0.12e-12, -1e-9, 1e-9, 0.3)
    assert 10.05e-12 < x <= 10.05e-12 + RES
    before = len(runs)
    x2, runs2 = ct.boundary(f, 10.0e-12, 0.12e-12, -1e-9, 1e-9, 0.3, resolution=0.15e-12)
    assert len(runs2) < before
    assert x2 - 10.05e-12 <= 0.15e-12


def test_boundary_cannot_bracket():
    # the check holds over the whole searched range
    with pytest.raises(ct.NotBracketed):
        ct.boundary(check_at(-2e-9), 0.0, 20e-12, -1e-9, 1e-9, 0.3)


@pytest.mark.parametrize("m_hi", [-0.1, 0.0])
def test_boundary_reference_must_hold(m_hi):
    with pytest.raises(ct.ConstraintError, match="does not hold at the reference offset"):
        ct.boundary(check_at(0.0), 0.0, 1e-12, -1e-9, 1e-9, m_hi)
    # just above 0 the search runs
    x, _ = ct.boundary(check_at(0.0), 0.0, 1e-12, -1e-9, 1e-9, 1e-12)
    assert abs(x) <= ct.RESOLUTION


def test_boundary_run_limit():
    with pytest.raises(ct.ConstraintError, match="within 3 runs"):
        ct.boundary(check_at(500e-12), 0.0, 1e-12, -1e-9, 1e-9, 0.3, max_runs=3)


def test_boundary_flat_margin_converges():
    # a step margin (no slope to follow) still closes by the clamp
    def f(x):
        return 0.2 if x > 3.3e-12 else -0.5
    x, runs = ct.boundary(f, 0.0, 1e-12, -1e-9, 1e-9, 0.2)
    assert 3.3e-12 < x <= 3.3e-12 + RES
    assert len(runs) <= ct.MAX_RUNS


def test_guess_from_neighbours():
    v = {(0, 0): 10.0, (0, 1): 14.0, (1, 0): 30.0}
    assert ct.guess_at({}, 0, 0) is None
    assert ct.guess_at(v, 0, 2) == 18.0          # along the row
    assert ct.guess_at(v, 1, 1) == 34.0          # left plus the row above's step
    assert ct.guess_at({(0, 0): 10.0}, 1, 0) == 10.0
    assert ct.guess_at({(0, 0): 10.0, (1, 0): 30.0}, 2, 0) == 50.0


def crossing(points, level, direction):
    t = np.array([p[0] for p in points])
    v = np.array([p[1] for p in points])
    from settle_time import spice
    return spice.crossings(t, v, level, direction)


def test_pulse_crossings_wide_and_narrow():
    for width, ramp in ((100e-12, 30e-12), (20e-12, 50e-12), (30e-12, 30e-12)):
        w = ct.Wave(1.2, 0)
        w.pulse(1e-9, width, ramp)
        up = crossing(w.points, 0.6, "rise")
        down = crossing(w.points, 0.6, "fall")
        assert up[0] == pytest.approx(1e-9, abs=2e-15)
        assert down[0] - up[0] == pytest.approx(width, abs=2e-15)
    w = ct.Wave(1.2, 1)
    w.pulse(1e-9, 40e-12, 60e-12)
    assert min(v for _, v in w.points) == pytest.approx(1.2 * (1 - (0.5 + 40 / 120)))


def test_edges_must_not_overlap():
    w = ct.Wave(1.2, 0)
    w.edge(1e-9, 100e-12, 1)
    with pytest.raises(ct.ConstraintError, match="overlap"):
        w.edge(1.05e-9, 100e-12, 0)
    with pytest.raises(ct.ConstraintError, match="level"):
        ct.Wave(1.2, 0).edge(1e-9, 10e-12, 0)


@pytest.mark.parametrize("name", sorted(ct.CHECKS))
def test_stimulus_places_the_offset(name):
    check = ct.CHECKS[name]
    ramp = 31e-12
    for x in (ct.least_offset(check, ramp, ramp) + 1e-12, 25e-12, ct.reference_offset(check, ramp, ramp)):
        st = ct.stimulus(check, x, ramp, ramp, 1.2)
        pin = {"data": st.data, "clear": st.clear, "clock": st.clock}[check.role]
        direction = "rise" if check.table == "rise_constraint" else "fall"
        edges = crossing(pin.points, 0.6, direction)
        clock = crossing(st.clock.points, 0.6, "rise")
        if check.timing_type in ("setup_rising", "recovery_rising"):
            assert clock[-1] - edges[-1] == pytest.approx(x, abs=2e-15)
        elif check.timing_type in ("hold_rising", "removal_rising"):
            assert edges[-1] - clock[-1] == pytest.approx(x, abs=2e-15)
        else:
            other = crossing(pin.points, 0.6, "fall" if direction == "rise" else "rise")
            assert other[-1] - edges[-1] == pytest.approx(x, abs=2e-15)
        assert st.tstop > max(p[0] for w in (st.clock, st.data, st.clear) for p in w.points)


def ramp_out(t, t50, ramp, up, vdd=1.2):
    v = np.clip((t - (t50 - ramp / 2)) / ramp, 0, 1) * vdd
    return v if up else vdd - v


def made_stimulus(expect="rise"):
    return ct.Stimulus(None, None, None, event=1.0e-9, expect=expect, window=0.9e-9, tstop=3e-9)


def test_margin_pushout_sign():
    t = np.linspace(0, 3e-9, 30001)
    st = made_stimulus("rise")
    m, d = ct.margin(t, ramp_out(t, 1.2e-9, 40e-12, True), st, 1.2, 0.5, None)
    assert d[0] == pytest.approx(200e-12, abs=1e-15) and m > 0
    # 21 ps later than a 200 ps reference: past the 10% criterion; 19 ps: within it
    m, d = ct.margin(t, ramp_out(t, 1.221e-9, 40e-12, True), st, 1.2, 0.5, [200e-12])
    assert m < 0
    m, d = ct.margin(t, ramp_out(t, 1.219e-9, 40e-12, True), st, 1.2, 0.5, [200e-12])
    assert m > 0


def test_margin_falling_output_and_wrong_end():
    t = np.linspace(0, 3e-9, 30001)
    st = made_stimulus("fall")
    m, _ = ct.margin(t, ramp_out(t, 1.2e-9, 40e-12, False), st, 1.2, 0.5, [200e-12])
    assert m > 0
    # falls in time but comes back: the check fails
    v = ramp_out(t, 1.2e-9, 40e-12, False) + ramp_out(t, 2e-9, 40e-12, True)
    m, _ = ct.margin(t, v, st, 1.2, 0.5, [200e-12])
    assert m == -0.5
    with pytest.raises(ct.ConstraintError, match="2 reference delays for 1 events"):
        ct.margin(t, v, st, 1.2, 0.5, [200e-12, 100e-12])


def test_margin_is_the_least_over_two_events():
    """Two clears on one waveform, the second in another side state: each event is judged up
    to its own end, and the check's margin is the worse of the two, in either order."""
    t = np.linspace(0, 5e-9, 50001)
    for slow_first in (True, False):
        first_at, second_at = (1.225e-9, 3.2e-9) if slow_first else (1.2e-9, 3.225e-9)
        v = np.where(t < 2.4e-9, ramp_out(t, first_at, 40e-12, False),
                     np.where(t < 2.9e-9, ramp_out(t, 2.5e-9, 20e-12, True),
                              ramp_out(t, second_at, 40e-12, False)))
        second = ct.Stimulus(None, None, None, event=3.0e-9, expect="fall", window=2.9e-9,
                             tstop=5e-9)
        st = ct.Stimulus(None, None, None, event=1.0e-9, expect="fall", window=0.9e-9,
                         tstop=5e-9, end=2.4e-9, second=second)
        m, d = ct.margin(t, v, st, 1.2, 0.5, None)
        assert m > 0 and d == pytest.approx([first_at - 1e-9, second_at - 3e-9], abs=1e-15)
        m, _ = ct.margin(t, v, st, 1.2, 0.5, [200e-12, 200e-12])
        assert m < 0, "the 225 ps event is past 10% over 200 ps"
        fine = ct.margin(t, v, st, 1.2, 0.5, [225e-12, 225e-12])[0]
        assert fine > 0


def test_margin_removal_glitch():
    t = np.linspace(0, 3e-9, 30001)
    st = made_stimulus("low")
    bump = 0.11 * 1.2 * np.exp(-((t - 1.5e-9) / 50e-12) ** 2)
    assert ct.margin(t, bump, st, 1.2, 0.5, None)[0] < 0
    assert ct.margin(t, bump * 0.09 / 0.11, st, 1.2, 0.5, [None])[0] > 0


def test_margin_bad_runs_fail():
    t = np.linspace(0, 2e-9, 20001)
    st = made_stimulus("rise")
    with pytest.raises(ct.ConstraintError, match="stopped"):
        ct.margin(t, ramp_out(t, 1.2e-9, 40e-12, True), st, 1.2, 0.5, None)
    t = np.linspace(0, 3e-9, 30001)
    with pytest.raises(ct.ConstraintError, match="starting rail"):
        ct.margin(t, np.full_like(t, 1.2), st, 1.2, 0.5, None)


def test_margin_takes_a_run_that_stops_exactly_at_the_limit():
    st = made_stimulus("rise")
    limit = st.tstop * (1 - 1e-9)
    t = np.linspace(0, limit, 30001)
    t[-1] = limit
    m, d = ct.margin(t, ramp_out(t, 1.2e-9, 40e-12, True), st, 1.2, 0.5, None)
    assert m > 0 and d[0] == pytest.approx(200e-12, abs=1e-15)
    t[-1] = np.nextafter(limit, 0)
    with pytest.raises(ct.ConstraintError, match="stopped"):
        ct.margin(t, ramp_out(t, 1.2e-9, 40e-12, True), st, 1.2, 0.5, None)


@pytest.mark.parametrize("name", sorted(ct.CHECKS))
def test_reference_run_stops_settle_after_the_last_edge(name):
    """At the reference offset the run goes SETTLE past the inputs' last edge: exactly where
    the offset moves the last edge (hold, removal, the widths), further where the clock's own
    edge is last (setup, recovery)."""
    check = ct.CHECKS[name]
    ref = ct.reference_offset(check, 31e-12, 31e-12)
    st = ct.stimulus(check, ref, 31e-12, 31e-12, 1.2)
    last = max(p[0] for w in (st.clock, st.data, st.clear) for p in w.points)
    if name.startswith(("setup", "recovery")):
        assert st.tstop > last + ct.SETTLE
    else:
        assert st.tstop == pytest.approx(last + ct.SETTLE, abs=1e-15)
    if st.second:
        assert st.second.tstop == st.tstop


def test_table_record_round_trip(tmp_path):
    tab = ct.Table("setup_rise", "setup_rising", "rise_constraint", "D", [1e-12, 2e-12],
                   [1e-12, 2e-12], [[1.0, 2.0], [3.0, 4.0]], 17, [{"i": 0}])
    back = ct.Table.from_json(json.loads(json.dumps(tab.to_json())))
    assert back == tab


def test_resolution_and_first_step():
    assert ct.resolution_at(31e-12, 31e-12) == ct.RESOLUTION
    assert ct.resolution_at(31e-12, 4.179e-9) == pytest.approx(0.4179e-12)
    assert ct.resolution_at(4.179e-9, 31e-12) == pytest.approx(0.4179e-12)
    # just past the fixed 0.1 ps: a longer ramp of 1.001 ns
    assert ct.resolution_at(31e-12, 1.001e-9) == pytest.approx(0.1001e-12)
    assert ct.resolution_at(31e-12, 0.999e-9) == ct.RESOLUTION
    assert ct.first_step({}, 0, 0, None, 0.0) == ct.FIRST_STEP
    v = {(0, 0): 10e-12}
    assert ct.first_step(v, 0, 1, 10.2e-12, 1e-9) == ct.WARM_STEP
    assert ct.first_step(v, 0, 1, 50e-12, 1e-9) == pytest.approx(20e-12)
    assert ct.first_step({(0, 1): 90e-12}, 0, 0, 10e-12, 1e-9) == pytest.approx(40e-12)
    # a guess that is the neighbour's value unchanged steps by a share of the ramps' change
    assert ct.first_step(v, 1, 0, 10e-12, 830e-12) == pytest.approx(83e-12)
    assert ct.first_step(v, 1, 0, 10e-12, 1e-12) == ct.WARM_STEP


def test_boundary_saturated_margins_bisect():
    # margins at two levels only, far apart: the bisection fallback bounds the run count
    def f(x):
        return 0.1 if x > 613.7e-12 else -0.9
    x, runs = ct.boundary(f, 0.0, 1e-12, -1e-9, 1e-9, 0.1, resolution=1e-12, max_runs=40)
    assert 613.7e-12 < x <= 614.7e-12
    assert len(runs) <= 26


def test_pulse_as_wide_as_its_ramp_up_to_float_noise():
    ramp = 0.0186e-9 / (0.8 - 0.2)
    for width in (ramp, 3.1e-11, ramp + 1e-15, ramp - 1e-15):
        w = ct.Wave(1.2, 0)
        w.pulse(1.3155e-9, width, ramp)
        assert crossing(w.points, 0.6, "fall")[0] - crossing(w.points, 0.6, "rise")[0] == \
            pytest.approx(width, abs=3e-15)


def test_stimulus_stops_after_the_reference_delay():
    check = ct.CHECKS["hold_rise"]
    long = ct.stimulus(check, 40e-12, 31e-12, 31e-12, 1.2)
    short = ct.stimulus(check, 40e-12, 31e-12, 31e-12, 1.2, delay_ref=[200e-12])
    last = max(p[0] for p in short.data.points)
    assert short.tstop == pytest.approx(max(short.event, last) + 3 * 200e-12)
    assert short.tstop < long.tstop and short.event == long.event


def test_guess_on_a_table_whose_corners_all_differ():
    """The warm start in the snake order of the search, on a 4 x 4 table f = 3 + 5 i + 2 j +
    i j / 2: the left-plus-step guess misses by the cross term alone, in the last interval too,
    and a first column's guess extrapolates down the column."""
    f = {(i, j): 3 + 5 * i + 2 * j + i * j / 2 for i in range(4) for j in range(4)}
    assert len({f[(0, 0)], f[(0, 3)], f[(3, 0)], f[(3, 3)]}) == 4
    for i, j in ((1, 1), (3, 3), (2, 3), (3, 1)):
        known = {k: v for k, v in f.items() if k != (i, j)}
        assert ct.guess_at(known, i, j) == pytest.approx(f[(i, j)] - 0.5)
    column = {(0, 0): f[(0, 0)], (1, 0): f[(1, 0)]}
    assert ct.guess_at(column, 2, 0) == pytest.approx(f[(2, 0)])
    row = {(3, 0): f[(3, 0)], (3, 1): f[(3, 1)]}
    assert ct.guess_at(row, 3, 2) == pytest.approx(f[(3, 2)])


def test_a_failed_event_ends_the_judging():
    """The first event never happens, so the second starts from the wrong rail: the check
    fails on the first, and the second is not judged."""
    t = np.linspace(0, 5e-9, 50001)
    v = np.zeros_like(t)
    second = ct.Stimulus(None, None, None, event=3.0e-9, expect="fall", window=2.9e-9,
                         tstop=5e-9)
    st = ct.Stimulus(None, None, None, event=1.0e-9, expect="rise", window=0.9e-9,
                     tstop=5e-9, end=2.4e-9, second=second)
    m, d = ct.margin(t, v, st, 1.2, 0.5, [200e-12, 200e-12])
    assert m == -0.5 and d == [None, None]


def test_guess_along_a_row_that_runs_right_to_left():
    """Odd rows run right to left, so the neighbour searched just before a point is on its right:
    the guess takes it, moved by the row above's step, or a straight line along the row."""
    f = {(i, j): 3 + 5 * i + 2 * j + i * j / 2 for i in range(4) for j in range(4)}
    above = {(0, j): f[(0, j)] for j in range(4)}
    row = {**above, (1, 3): f[(1, 3)]}
    assert ct.guess_at(row, 1, 2) == pytest.approx(f[(1, 3)] + f[(0, 2)] - f[(0, 3)])
    assert ct.guess_at({(1, 3): 7.0, (1, 2): 4.0}, 1, 1) == pytest.approx(1.0)
    # with both neighbours known, the left one leads, in either order of their values
    both = {**above, (1, 1): 10.0, (1, 3): 30.0}
    assert ct.guess_at(both, 1, 2) == pytest.approx(10.0 + f[(0, 2)] - f[(0, 1)])
    both = {**above, (1, 1): 30.0, (1, 3): 10.0}
    assert ct.guess_at(both, 1, 2) == pytest.approx(30.0 + f[(0, 2)] - f[(0, 1)])


def test_boundary_bisects_only_after_a_regula_falsi_step_that_did_not_halve():
    """A bisection halves the bracket exactly, so the step after it is regula falsi: on a
    margin that is straight near its zero and saturated beyond, two bisections never follow
    one another."""
    f = check_at(120.06e-12)
    x, runs = ct.boundary(f, 117.0e-12, 2e-12, -1e-9, 1e-9, 0.3, resolution=0.2e-12)
    assert 120.06e-12 < x <= 120.26e-12
    xs = [r[0] for r in runs]
    mids = [k for k in range(2, len(xs))
            if any(abs(xs[k] - (a + b) / 2) < 1e-18 for a in xs[:k] for b in xs[:k] if a < b)]
    assert all(k + 1 not in mids for k in mids), xs
