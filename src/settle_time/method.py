"""The metastability method on one cell, corner and data edge: the balance search, the floor,
fresh runs on the setup side and the fit of tau and Tw; and, for the sign-off bench, the same
search repeated at half the maximum timestep."""
from __future__ import annotations

import dataclasses
import json
from dataclasses import asdict, dataclass
from pathlib import Path

from . import balance, divergence, fit, nldm, pulse

FIT_TOP = 3e-11           # s: the grid runs past the knee to here, where tcq is near tcq0
FLOOR_FACTOR = 10.0       # the fit starts at this multiple of the resolution floor
RESOLUTION = 1e-21        # s: bisection stops at this bracket width
WARM_TRIES = 4            # warm starts of 1 fs, 10 fs, 100 fs and 1 ps about dt_b


class MethodError(RuntimeError):
    pass


@dataclass
class EdgeResult:
    edge: str
    dt_b: float
    floor: float
    monotonic: bool
    tcq0: float
    tau: float
    tw: float
    knee: float
    delta_lo: float
    tau_heldout: float
    heldout_err_pct: float
    n_fit: int
    n_held: int
    runs: int
    tau_div: float | None = None            # s, from the master latch's divergence
    div_err_pct: float | None = None        # fitted tau against it
    tcq_ref: float | None = None            # s, Q's clock-to-Q in the reference run
    tstop: float | None = None              # s, of the search's sessions
    coarse_start: float | None = None       # s, the data ramp's start of the fine session
    # Q's offset from the law, at the fitted runs from delta_lo to the knee: [[delta, s]], Q's
    # clock-to-Q less the storage node's resolution time, each less its run with setup met
    q_offset: list | None = None
    search_runs: int | None = None          # the law-guided search's runs to its bracket
    sweep_runs: int | None = None           # and the floor sweep's about it
    deep: dict | None = None                # the master's curve past the floor (pulse.Deep)

    def to_json(self) -> dict:
        return asdict(self)


def tcq0_of(s: balance.Setup, folder: Path) -> float:
    """Clock-to-Q with setup met, from the clock-to-Q deck at the same slews and load."""
    p = nldm.Point(s.cell, s.corner, s.clock_slew, s.load, s.cell.q, s.header, s.netlist,
                   data_slew=s.data_slew, slew_lo=s.slew_lo, slew_hi=s.slew_hi,
                   in_th=s.in_th, out_th=s.out_th)
    vals = nldm.measure(p, folder / "tcq0")
    return vals["cell_rise" if s.edge == "rise" else "cell_fall"]


def fit_points(s: balance.Setup, folder: Path, br: balance.Bracket, tstop: float,
               floor: float, coarse: float, tcq0: float, roles=("fit", "held"),
               tmax: float | None = None, name: str = "fit") -> tuple[list, list[balance.Record]]:
    """Fresh runs on the lattice, and one with setup met as the reference. A run's settling time
    is its storage node's resolution time less the reference's (balance.RESOLVED); the points
    carry it as tcq0 + Ts, so that the fit's Tw is the law's."""
    lo = FLOOR_FACTOR * floor
    pts = [g for g in fit.grid(lo, FIT_TOP) if g.role in roles]
    probe = dataclasses.replace(s, nodes=(s.cell.storage,))
    recs = balance.offsets_session(probe, folder, [br.dt_b + g.delta for g in pts] + [s.dt_new],
                                   tstop, coarse=coarse, tmax=tmax, name=name)
    ref = recs.pop()
    if ref.outcome != "new" or ref.tres is None:
        raise MethodError(f"{folder}/{name}: the reference run with setup met did not resolve")
    out = []
    for g, r in zip(pts, recs):
        if r.outcome != "new":
            raise MethodError(f"{folder}/{name}: the run at delta {g.delta:.3g} s kept the old value; "
                              "the outcome is not monotonic above the floor")
        out.append((r.dt - br.dt_b, tcq0 + r.tres - ref.tres, g.role))
    return out, recs + [ref]


def edge_result(edge: str, br: balance.Bracket, tcq0: float, pts: list,
                recs: list[balance.Record], div_tau: float, runs: int, tstop: float,
                coarse_start: float) -> EdgeResult:
    """The fit and Q's offset from the law, from the fresh runs (fit_points' points and records,
    the run with setup met last). What a committed file carries is computed here, with
    settle_time.exact, so that a recorded case rebuilds it to the bit on any host."""
    f = fit.characterise(pts, tcq0)
    ref = recs[-1]
    q_offset = [[d, (r.tcq - ref.tcq) - (r.tres - ref.tres)] for (d, _, role), r in zip(pts, recs)
                if role == "fit" and f.delta_lo <= d <= f.knee]
    return EdgeResult(edge, br.dt_b, br.floor, br.monotonic, tcq0, f.tau, f.tw, f.knee,
                      f.delta_lo, f.tau_heldout, f.heldout_err_pct, f.n_fit, f.n_held, runs,
                      tau_div=div_tau, div_err_pct=divergence.error_pct(f.tau, div_tau),
                      tcq_ref=ref.tcq, tstop=tstop, coarse_start=coarse_start, q_offset=q_offset)


def characterise_edge(s: balance.Setup, folder: Path, deep: bool = True) -> EdgeResult:
    """The method on one edge; with deep, the master's curve past the floor as well."""
    folder.mkdir(parents=True, exist_ok=True)
    tcq0 = tcq0_of(s, folder)
    srch = balance.guided_search(s, folder, resolution=RESOLUTION)
    br = srch.bracket
    pts, recs = fit_points(s, folder, br, srch.tstop, br.floor, srch.coarse_start, tcq0)
    div = divergence.master(s, folder, br.dt_b, srch.tstop, srch.coarse_start)
    runs = len(srch.coarse) + len(srch.fine) + len(recs) + div.runs + 1
    res = edge_result(s.edge, br, tcq0, pts, recs, div.tau, runs, srch.tstop, srch.coarse_start)
    res.sweep_runs = sum(r.stage == "sweep" for r in srch.fine)
    res.search_runs = len(srch.coarse) + len(srch.fine) - res.sweep_runs
    if deep:
        law = pulse.deep_law(s, folder / "deep", br.dt_b, srch.coarse_start, res.tau, res.tw,
                             br.floor, res.knee,
                             [(d, ts - tcq0, r.tcq, role) for (d, ts, role), r in zip(pts, recs)],
                             RESOLUTION, FLOOR_FACTOR)
        res.deep = law.to_json()
        res.runs += law.runs
    (folder / "result.json").write_text(json.dumps(
        {"result": res.to_json(), "search": srch.to_json(),
         "points": [list(p) for p in pts], "divergence": div.to_json(),
         "q_tcq": [[r.dt - br.dt_b, r.tcq] for r in recs[:-1]],
         "fit_runs": [asdict(r) for r in recs]}, indent=1))
    return res


@dataclass
class HalfStep:
    """The search and the fit again at half the maximum timestep (the sign-off bench)."""
    dt_b: float
    floor: float
    warm_width: float         # s, half-width of the warm start that bracketed dt_b
    tau: float                # over the committed fit's range
    tw: float
    tau_heldout: float        # from the held-out points' slope in that range
    runs: int


def half_step(s: balance.Setup, folder: Path, dt_b: float, floor: float, delta_lo: float,
              knee: float, tstop: float, coarse: float, tcq0: float) -> HalfStep:
    """The balance search at half the maximum timestep, warm-started about a committed dt_b on
    its time grid, and fresh runs on the committed fit's lattice (fitted and held out) about the
    new balance; tau and Tw are fitted over the committed range delta_lo to knee."""
    folder.mkdir(parents=True, exist_ok=True)
    half = s.tmax / 2
    # Warm start from dt_b +- 1 fs; where the halved timestep moved dt_b farther, the start
    # widens tenfold, at most WARM_TRIES times, and the width that bracketed is reported.
    for k in range(WARM_TRIES):
        width = 1e-15 * 10 ** k
        try:
            warm = balance.guided_search(s, folder, resolution=RESOLUTION, tmax=half, sweep=[],
                                         warm=(dt_b + width, dt_b - width), tstop=tstop,
                                         coarse=coarse, name=f"warm{k}")
            break
        except balance.NotBracketed:
            if k == WARM_TRIES - 1:
                raise
    bw = warm.bracket
    if not bw.monotonic:
        raise MethodError(f"{folder}/warm{k}: outcome not monotonic at half the timestep")
    pts, recs = fit_points(s, folder, bw, tstop, floor, coarse, tcq0, tmax=half, name="fit_half")
    tau, tw = fit.fit_in_range([(d, t) for d, t, role in pts if role == "fit"], delta_lo, knee, tcq0)
    held = fit.heldout_tau([(d, t) for d, t, role in pts if role == "held"], delta_lo, knee)
    return HalfStep(bw.dt_b, bw.floor, width, tau, tw, held, len(warm.fine) + len(recs))
