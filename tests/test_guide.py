"""The law-guided balance search against synthetic runners, no simulation."""
import math

import pytest

from settle_time import guide

XB, TAU, TW = 93.742277766e-12, 64.5e-12, 12.7e-12
CREEP = 0.3e-12           # s of tau per e-fold of Tw / delta
RESOLUTION = 1e-21
QUANTUM = 10e-15


def settling(x, xb=XB, creep=0.0):
    e_folds = math.log(TW / (x - xb))
    return (TAU + creep * e_folds) * e_folds


class Law:
    """Runs of the law: new above the balance with its settling time, keep below it."""

    def __init__(self, creep=0.0, snap=None):
        self.creep, self.snap, self.asked = creep, snap, []

    def __call__(self, x, how):
        self.asked.append(x)
        if self.snap:
            x = self.snap(x)
        if x > XB:
            return guide.Step(x, "new", settling(x, creep=self.creep), how)
        return guide.Step(x, "keep", None, how)


def snap(x):
    return round(x / QUANTUM) * QUANTUM


# the first start puts the third bisection exactly on x_b, a keep, so that no solve can place
# x_b strictly above it until rounding lets one through
@pytest.mark.parametrize("creep, keep, most", [(0.0, 6e-10, 20), (0.0, 6.1e-10, 20),
                                               (CREEP, 6e-10, 40), (CREEP, 6.1e-10, 40)])
def test_search_brackets_the_balance(creep, keep, most):
    res = guide.search(Law(creep), XB + 1e-9, XB - keep, RESOLUTION, 40)
    assert res.monotonic
    assert res.x_keep <= XB < res.x_new
    assert res.x_new - res.x_keep <= RESOLUTION
    assert res.floor == res.x_new - res.x_keep
    assert res.runs <= most
    bisection = 2 + math.ceil(math.log2((1e-9 + keep) / RESOLUTION))
    assert bisection == 43
    if not creep:
        assert res.runs < bisection / 2


def test_solve_on_three_runs():
    distances = (1e-16, 1e-14, 1e-12)
    points = [(XB + d, settling(XB + d)) for d in distances]
    xb, tau = guide.solve(points, XB - 1e-12)
    assert points[0][0] - xb == pytest.approx(distances[0], rel=1e-6)
    assert tau == pytest.approx(TAU, rel=1e-9)

    creeping = [(XB + d, settling(XB + d, creep=CREEP)) for d in distances]
    xb, _ = guide.solve(creeping, XB - 1e-12)
    assert abs(xb - XB) > 1e-3 * distances[0]

    # the second pair rises just under MIN_RISE
    flat = [(1e-12, 200e-12), (2e-12, 150e-12), (3e-12, 150e-12 - 0.9 * guide.MIN_RISE)]
    assert guide.solve(flat, 0.0) is None

    assert guide.solve(points, XB + 1e-17) is None


def test_through_with_a_given_tau():
    # settling falls by tau ln 4 from x1 to x2, so x2 - x_b = 4 (x1 - x_b)
    points = [(2e-12, 300e-12), (5e-12, 300e-12 - TAU * math.log(4.0))]
    assert guide.through(points, 0.0, TAU) == pytest.approx(1e-12, rel=1e-12)
    assert guide.through(points, 1.5e-12, TAU) is None


@pytest.mark.parametrize("x_new, x_keep, message", [
    (XB - 1e-10, XB - 2e-10, "gave keep, .* gave keep"),
    (XB + 2e-10, XB + 1e-10, "gave new, .* gave new")])
def test_start_on_one_side(x_new, x_keep, message):
    with pytest.raises(guide.NotBracketed, match=f"does not bracket the balance: .*{message}"):
        guide.search(Law(), x_new, x_keep, RESOLUTION, 40)


def test_run_that_did_not_decide():
    def undecided(x, how):
        return guide.Step(x, "undecided", None, how) if how != "start" else Law()(x, how)

    with pytest.raises(guide.GuideError, match="'undecided', neither new nor keep"):
        guide.search(undecided, XB + 1e-9, XB - 6e-10, RESOLUTION, 40)

    def silent(x, how):
        return guide.Step(x, "new", None, how)

    with pytest.raises(guide.GuideError, match="new run at .* has no settling time"):
        guide.search(silent, XB + 1e-9, XB - 6e-10, RESOLUTION, 40)


def test_step_limit():
    law = Law()
    with pytest.raises(guide.StepLimit, match="did not close to 1e-21 in 5 runs"):
        guide.search(law, XB + 1e-9, XB - 6e-10, RESOLUTION, 5)
    assert len(law.asked) == 5


# Every run is placed inside the bracket, so outcomes that are not a step in x can only show
# where the runner reports an x other than the one asked for (the applied offset). The scripts
# give the new runs and the keep runs in falling and in rising order.
@pytest.mark.parametrize("script, least_new, greatest_keep", [
    ([("new", 8), ("new", 6), ("keep", -1), ("keep", -3), ("new", -2)], -2, -1),
    ([("new", 6), ("new", 8), ("keep", -3), ("keep", -1), ("keep", 7)], 6, 7)])
def test_outcomes_that_are_not_a_step(script, least_new, greatest_keep):
    start, applied = Law(), iter(script)

    def scattered(x, how):
        if how == "start":
            return start(x, how)
        outcome, at = next(applied)
        x = XB + at * 1e-20
        ts = TAU * math.log(TW / abs(x - XB)) if outcome == "new" else None
        return guide.Step(x, outcome, ts, how)

    res = guide.search(scattered, XB + 1e-9, XB - 6e-10, RESOLUTION, 40)
    assert not res.monotonic
    assert res.x_new == XB + least_new * 1e-20 and res.x_keep == XB + greatest_keep * 1e-20
    assert res.floor == pytest.approx(1e-20, rel=1e-5)
    assert res.runs == 2 + len(script)


def test_quantised_path():
    law = Law(snap=snap)
    res = guide.search(law, XB + 1e-9, XB - 6e-10, RESOLUTION, 40, stop_width=310e-15, snap=snap)
    assert res.x_keep <= XB < res.x_new
    assert res.x_new - res.x_keep <= 310e-15
    snapped = [snap(x) for x in law.asked]
    assert len(set(snapped)) == len(snapped)

    law = Law(snap=snap)
    res = guide.search(law, XB + 1e-9, XB - 2e-9, RESOLUTION, 40, stop_width=310e-15, snap=snap,
                       trust=310e-15)
    assert res.x_new - res.x_keep > 310e-15
    assert abs(res.predicted - XB) <= 10e-15


def test_hints_predict_but_never_bound():
    hint_xb = XB + 2e-15
    hints = [(XB + d, settling(XB + d, hint_xb)) for d in (3e-12, 1e-11, 3e-11, 1e-10)]
    plain, hinted = Law(), Law()
    guide.search(plain, XB + 1e-12, XB - 1e-12, RESOLUTION, 40)
    res = guide.search(hinted, XB + 1e-12, XB - 1e-12, RESOLUTION, 40, hints=hints)
    assert [s.how for s in res.steps[:3]] == ["start", "start", "law"]
    assert len(hinted.asked) < len(plain.asked)
    assert res.x_new in hinted.asked and res.x_keep in hinted.asked
    assert res.x_keep <= XB < res.x_new <= XB + RESOLUTION


@pytest.mark.parametrize("x_new, x_keep, resolution, limit", [
    (XB, XB, RESOLUTION, 40), (XB - 1e-10, XB, RESOLUTION, 40),
    (XB + 1e-9, XB - 1e-9, 0.0, 40), (XB + 1e-9, XB - 1e-9, -1e-21, 40),
    (XB + 1e-9, XB - 1e-9, RESOLUTION, 1)])
def test_bad_arguments(x_new, x_keep, resolution, limit):
    law = Law()
    with pytest.raises(guide.GuideError, match="search needs x_new > x_keep"):
        guide.search(law, x_new, x_keep, resolution, limit)
    assert not law.asked
