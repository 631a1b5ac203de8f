"""The balance point dt_b of a flip-flop, by bisection on the data-to-clock offset dt in one
ngspice session with one model load, every run recorded at full precision.

dt = t(CLK 50%) - t(D 50%); dt > 0 means the data arrived first. A run's outcome is v(Q) at
tstop: within 10% of the new value's rail it is "new", within 10% of the old one's "keep",
anything else raises as undecided (design review DR4). A keep run has no Q crossing; that
missing crossing is expected and no clock-to-Q is asked of it. Every other missing value raises.
"""
from __future__ import annotations

import math
import dataclasses
from dataclasses import asdict, dataclass, field
from pathlib import Path

from . import exact, guide, kit, spice
from .cells import Cell

RAIL_BAND = 0.10          # outcome must lie within 10% of a rail
# A run has resolved when the slave's storage node (the node Q buffers) is this share of the
# swing past mid-rail toward the new value. Q's own 50% crossing does not mark it: with data
# falling the output inverters read the new value while the latch still sits near mid-rail, so
# Q drifts across 50% before the latch decides.
RESOLVED = 0.25
APPLIED_TOL_S = 1e-20     # the fine path must apply the requested offset to this (DR11)
# The fine path adds dV to the data ramp alone (a unit window on the ramp times dV): at most
# FINE_RAIL of the swing, so an offset of at most FINE_RAIL times the data ramp (620 fs at
# 18.6 ps slews), where the window's 10 fs corners and the shifted corners' second-order terms
# stay below 2% of the offset.
# Larger offsets go by the coarse start (a 10 fs quantum: 6 significant digits of a time near
# 2 ns), which moves the time grid with the data ramp's breakpoints and dt_b with it, by about
# 2 fs at a 2 ps step (tt, data rising: the two paths gave clock-to-Q 0.4 ps apart at 3e-13 s
# above dt_b). When the fine path still held dV on the rails too, a fit run 6.3 ps out held D's
# low rail at 0.22 V and let the old-loading edge store a 1 (seen at ss).
FINE_RAIL = 0.02
WINDOW_EDGE = 10e-15      # s, the fine path's window rises and falls over this at the corners
COARSE_RES = 20e-15       # the coarse session brackets dt_b to this
FIRST_TAU_MIN = 5 * COARSE_RES
TSTOP_TAUS = 32           # tstop = t2 + 0.6 ns + this many first taus (Q decides by
                          # tcq0 + tau ln(Tw/delta), about 23 tau at 1e-21 s for Tw near 8 ps)


PULSE_EDGE = 10e-12       # s, rise and fall of a re-balancing pulse's triangle


class BalanceError(RuntimeError):
    pass


class NotBracketed(BalanceError, guide.NotBracketed):
    """The first two runs of a search do not give the new and the old value."""


def fs(t: float) -> float:
    """A time on the femtosecond grid: PWL corners with float noise in their last digits have
    stopped transients with "Timestep too small"."""
    return round(t * 1e15) / 1e15


def end_time(t: float) -> float:
    """tstop half a femtosecond off the grid of every breakpoint. On the fixed time grid a run
    whose steps from its last breakpoint land on tstop up to float noise took a last step of
    2.5e-24 s and stopped with "Timestep too small" at tstop."""
    return fs(t) + 0.5e-15


@dataclass(frozen=True)
class Pulse:
    """A re-balancing current pulse drawn from a storage node of the cell (a name in its
    netlist), starting `at` seconds after CLK's 50% crossing of the deciding edge."""
    node: str
    at: float


@dataclass
class Setup:
    """Everything a balance or fit session of one cell, corner and data edge depends on."""
    cell: Cell
    corner: kit.Corner
    edge: str                      # data edge: "rise" or "fall"
    clock_slew: float              # s, between the library's slew thresholds
    data_slew: float               # s
    load: float                    # F on each output (cells.loads)
    header: str                    # path of the corner header the deck includes
    netlist: str                   # path of the cell netlist
    # Solver options, from the tolerance study (settle_time.study; reports/tolerance_study.md).
    # A fixed time grid: with trtol loosened the truncation-error check never shortens a step,
    # so every run of a session takes the same steps (tmax, and the breakpoints of its sources)
    # and differs from its neighbours only by its offset. Newton's tolerance is ngspice's
    # default: in the study every variant kept the outcome monotonic to the bisection's 6e-22 s
    # (tt and ff, data rising; ff, data falling), and this one was the fastest of those that held
    # one grid. The study looked at outcomes only. With the first fine path, which also moved
    # D's rails, tighter Newton tolerances had given clock-to-Q jumps of up to 100 ps between
    # neighbouring offsets; that path is gone. Accuracy is the timestep's, checked by
    # halving it. tmax is 2 ps less 1 as: with breakpoints on the femtosecond grid, steps of
    # exactly 2 ps landed within float noise of a later breakpoint (31 ps = 15.5 steps after the
    # one before it, counting ngspice's four short steps after a breakpoint) and stopped the run
    # with "Timestep too small"; 1999999 is odd and prime to 2000, so no breakpoint on the
    # femtosecond grid lies a whole number of such steps and a half from another.
    tmax: float = 1.999999e-12
    reltol: float = 1e-3
    extra_options: str = "trtol=1000"
    slew_lo: float = 0.2           # slew thresholds (fractions), from the shipped header
    slew_hi: float = 0.8
    in_th: float = 0.5             # input threshold (fraction of the swing)
    out_th: float = 0.5            # output threshold
    # The deciding clock pulse: None holds CLK high to tstop (the master's law, tau_m); a time
    # is its high time, CLK 50% rising to 50% falling (the slave's segment after the fall).
    high: float | None = None
    # Internal nodes of the cell (names in its netlist) saved and written with every run, for
    # the divergence fit; saving more vectors does not change the solution.
    nodes: tuple = ()

    def __post_init__(self):
        if self.edge not in ("rise", "fall"):
            raise BalanceError(f"data edge must be rise or fall, not {self.edge!r}")
        for name in ("clock_slew", "data_slew", "load", "tmax", "reltol"):
            if not getattr(self, name) > 0:
                raise BalanceError(f"{name} must be positive, not {getattr(self, name)!r}")
        if self.high is not None and not self.high > self.rc:
            raise BalanceError(f"clock high time {self.high!r} s must exceed the clock ramp {self.rc!r} s")

    # -- time layout ---------------------------------------------------------------------
    @property
    def vdd(self) -> float:
        return self.corner.vdd

    @property
    def rc(self) -> float:        # 0-100% clock ramp
        return fs(self.clock_slew / (self.slew_hi - self.slew_lo))

    @property
    def rd(self) -> float:        # 0-100% data ramp, on the 10 fs grid of the coarse start so
        # that ngspice's 6-digit {tdc + rd} ends it where the fine path's slope assumes
        return round(self.data_slew / (self.slew_hi - self.slew_lo) / WINDOW_EDGE) * WINDOW_EDGE

    @property
    def fine_max(self) -> float:  # greatest offset the fine path moves the edge by
        return FINE_RAIL * self.rd

    @property
    def dt_new(self) -> float:    # an offset that surely gives the new value
        return 1.0e-9 + 1.5 * (self.rc + self.rd)

    @property
    def dt_keep(self) -> float:   # an offset that surely keeps the old value
        return -(0.5e-9 + 1.5 * (self.rc + self.rd))

    @property
    def t0(self) -> float:        # first rising clock edge: loads the new value
        return 0.1e-9

    @property
    def t_old(self) -> float:     # data moves from the new to the old value, clock high
        return fs(self.t0 + self.rc + 0.2e-9)

    @property
    def t1(self) -> float:        # second rising clock edge: loads the old value
        return fs(self.t0 + 2 * self.rc + 0.6e-9 + self.rd)

    @property
    def t2(self) -> float:        # the deciding rising clock edge
        return fs(self.t1 + 2 * self.rc + 0.6e-9 + self.rd + self.dt_new)

    @property
    def t_clk(self) -> float:     # CLK 50% of the deciding edge
        return self.t2 + self.in_th * self.rc

    @property
    def t_fall(self) -> float:    # start of the deciding pulse's falling ramp (50% at t_clk + high)
        if self.high is None:
            raise BalanceError("the clock is held high: no falling edge")
        return fs(self.t_clk + self.high - (1.0 - self.in_th) * self.rc)

    @property
    def d_frac(self) -> float:    # where on the data ramp its threshold lies
        return self.in_th if self.edge == "rise" else 1.0 - self.in_th

    @property
    def dslope(self) -> float:    # volts of vfine per second of dt
        return (1 if self.edge == "rise" else -1) * self.vdd / self.rd

    @property
    def old_level(self) -> float:
        return 0.0 if self.edge == "rise" else self.vdd

    @property
    def new_level(self) -> float:
        return self.vdd - self.old_level

    def coarse_for(self, dt: float) -> float:
        """Start of the data ramp for an offset dt, rounded to the 6 significant digits that
        ngspice's parameter substitution keeps."""
        return float(f"{self.t_clk - self.d_frac * self.rd - dt:.6g}")

    def dt_of(self, coarse: float, fine: float) -> float:
        return self.t_clk - (coarse + self.d_frac * self.rd) + fine

    def clk_pwl(self) -> str:
        # Three rising edges. The first loads the new value and the second the old one, so that
        # every run reaches the deciding edge through the same switching history: the operating
        # point of a flip-flop is bistable, and the charge it leaves on floating stack nodes
        # (net12 of sg13g2_dfrbp_1's slave) outlives one clock edge that switches nothing and
        # moved the outcome of runs 1e-15 s apart (seen at tt, data falling).
        v, rc = self.vdd, self.rc
        pts = [(0, 0)]
        for t in (self.t0, self.t1):
            th = t + rc + 0.4e-9
            pts += [(t, 0), (t + rc, v), (th, v), (th + rc, 0)]
        pts += [(self.t2, 0), (self.t2 + rc, v)]
        if self.high is not None:
            pts += [(self.t_fall, v), (self.t_fall + rc, 0)]
        pts = [(fs(t), x) for t, x in pts]
        return " ".join(f"{spice.num(t)} {spice.num(x)}" for t, x in pts)

    def deck(self, *, tstop: float, mode: int = 0, fixed: list[tuple[float, float]] = (),
             n_bisect: int = 0, x_new: float = 0.0, x_keep: float = 0.0,
             sweep: list[float] = (), coarse: float | None = None, tmax: float | None = None,
             pulses: tuple = (), amps: list = ()) -> str:
        """amps holds the run's pulse amplitudes (A), one per pulse: a deck with pulses holds
        one fixed run."""
        cell = self.cell
        fixed = list(fixed)
        amps = [tuple(a) for a in amps]
        if pulses and (n_bisect or sweep or len(fixed) != 1 or len(amps) != 1
                       or len(amps[0]) != len(pulses)):
            raise BalanceError("a deck with pulses holds one fixed run, with an amplitude a pulse")
        if coarse is None:
            coarse = fixed[0][0] if fixed else self.coarse_for(0.0)
        from . import cells as cl, netlist as nl
        pins = cl.nodes(cell, nl.ports_in(self.netlist, cell.name))
        ties = cl.ties(cell)
        options = f"reltol={self.reltol!r} {self.extra_options}".strip()
        tmax = tmax or self.tmax
        # compose reads each value as an expression: a bare "-x" after a number subtracts
        # a vector of one value is a scalar that ngspice will not index, so one gets a spare 0
        nums = lambda xs: (" ".join(f"({float(x)!r})" for x in xs) + (" (0.0)" if len(xs) == 1 else "")
                           if len(xs) else "0")
        # An independent source adds nothing to the circuit's matrix, so a run is the same as
        # the search's to the last bit up to its pulse. A controlled source at zero gain changed
        # the solution before it (reports/past_the_floor.md).
        pulse_lines = []
        for i, pl in enumerate(pulses, 1):
            t0 = fs(self.t_clk + pl.at)
            corners = [(0, 0), (t0, 0), (t0 + PULSE_EDGE, amps[0][i - 1]), (t0 + 2 * PULSE_EDGE, 0)]
            pulse_lines.append(f"ipulse{i} xdut.{pl.node} 0 pwl("
                               f"{' '.join(f'{spice.num(u)} {spice.num(v)}' for u, v in corners)})")
        return spice.render(
            "balance.sp", cell=cell.name, edge=self.edge, header=self.header, netlist=self.netlist,
            coarse=spice.num(coarse), ties=ties, clk_pwl=self.clk_pwl(), d_old=spice.num(self.old_level),
            t_old=spice.num(self.t_old), t_old_end=spice.num(fs(self.t_old + self.rd)),
            eps=spice.num(WINDOW_EDGE), d_ramp_in=spice.num(self.rd - WINDOW_EDGE),
            d_new=spice.num(self.new_level), d_ramp=spice.num(self.rd), pins=" ".join(pins),
            q=cell.q.lower(), saves="".join(f" v(xdut.{n})" for n in self.nodes),
            loads=cl.loads(cell, spice.num(self.load)), options=options, vdd=spice.num(self.vdd),
            new_level=spice.num(self.new_level), dslope=spice.num(self.dslope), mode=mode,
            n_fixed=len(fixed), n_bisect=n_bisect, n_sweep=len(sweep),
            fixed_coarse=nums([c for c, _ in fixed]), fixed_fine=nums([x for _, x in fixed]),
            sweep=nums(list(sweep)), x_new=spice.num(x_new), x_keep=spice.num(x_keep),
            tstep=spice.num(tmax), tstop=spice.num(end_time(tstop)), tstart=spice.num(fs(self.t1 + self.rc + 0.3e-9)),
            tmax=spice.num(tmax), pulses="".join(f"{x}\n" for x in pulse_lines))


@dataclass
class Record:
    k: int
    stage: str          # fixed, bisect, sweep
    coarse: float       # s, start of the data ramp
    fine: float         # s, requested fine offset
    dt: float           # s, measured between the CLK and D threshold crossings
    outcome: str        # new or keep
    vq: float           # V, v(Q) at tstop
    tcq: float | None   # s, CLK to Q threshold, new runs only
    tres: float | None = None   # s, CLK to the storage node's resolution, where it was saved


def parse_session(run: spice.Run, s: Setup, n_fixed: int, n_bisect: int) -> list[Record]:
    """Records of every run of a session, from its log and runs.txt."""
    vals = spice.printed(run.log, run.deck)
    for key in ("k", "c", "x", "vq"):
        if key not in vals:
            raise BalanceError(f"ngspice run {run.deck}: no {key} printed")
    n = len(vals["k"])
    if not (len(vals["c"]) == len(vals["x"]) == len(vals["vq"]) == n):
        raise BalanceError(f"ngspice run {run.deck}: printed lines of unequal count")
    blocks = spice.read_wrdata(run.file("runs.txt"))
    if len(blocks) != n:
        raise BalanceError(f"ngspice run {run.deck}: {n} runs printed, {len(blocks)} written")
    recs = []
    q = s.cell.q.lower()
    for i, b in enumerate(blocks):
        for key in ("time", "v(clk)", "v(d)", f"v({q})"):
            if key not in b:
                raise BalanceError(f"ngspice run {run.deck}: run {i} wrote no {key}")
        t = b["time"]
        vq_last = float(b[f"v({q})"][-1])
        if abs(vq_last - vals["vq"][i]) > 1e-9:
            raise BalanceError(f"ngspice run {run.deck}: run {i} printed and written v(Q) differ")
        if abs(vq_last - s.new_level) <= RAIL_BAND * s.vdd:
            outcome = "new"
        elif abs(vq_last - s.old_level) <= RAIL_BAND * s.vdd:
            outcome = "keep"
        else:
            raise BalanceError(f"ngspice run {run.deck}: run {i} undecided, v(Q) = {vq_last:.4g} V at "
                               f"tstop, not within {RAIL_BAND:.0%} of a rail")
        level = s.in_th * s.vdd
        t_clk = spice.first_crossing(t, b["v(clk)"], level, "rise", s.t2 - s.rc, "CLK", run.deck)
        d_dir = s.edge
        t_d = spice.first_crossing(t, b["v(d)"], level, d_dir, 0.0, "D", run.deck)
        tcq = tres = None
        if outcome == "new":
            t_q = spice.first_crossing(t, b[f"v({q})"], s.out_th * s.vdd, s.edge, t_clk, "Q", run.deck)
            tcq = t_q - t_clk
            node = s.cell.storage
            if node and node in s.nodes:
                key = f"v(xdut.{node})"
                if key not in b:
                    raise BalanceError(f"ngspice run {run.deck}: run {i} wrote no {key}")
                resolved_at = (0.5 + RESOLVED * (1 if s.edge == "rise" else -1)) * s.vdd
                tres = spice.first_crossing(t, b[key], resolved_at, s.edge, t_clk, node, run.deck) - t_clk
        stage = "fixed" if i < n_fixed else ("bisect" if i < n_fixed + n_bisect else "sweep")
        recs.append(Record(i, stage, vals["c"][i], vals["x"][i], t_clk - t_d, outcome, vq_last, tcq,
                           tres))
    check_applied(recs, s, run.deck)
    return recs


def check_applied(recs: list[Record], s: Setup, deck) -> None:
    """The offset measured from the CLK and D crossings equals the requested one: for runs of the
    same coarse start, dt - fine is one constant to APPLIED_TOL_S (design review DR11)."""
    groups: dict[float, list[float]] = {}
    for r in recs:
        groups.setdefault(r.coarse, []).append(r.dt - r.fine)
    for c, base in groups.items():
        if max(base) - min(base) > APPLIED_TOL_S:
            raise BalanceError(f"ngspice run {deck}: the applied offset differs from the requested one by "
                               f"{max(base) - min(base):.3g} s at coarse start {c!r}")


@dataclass
class Bracket:
    dt_new: float            # least dt whose outcome was new
    dt_keep: float           # greatest dt whose outcome was keep
    monotonic: bool
    floor: float             # s: width of the non-monotonic region, or the finest bracket

    @property
    def dt_b(self) -> float:
        return 0.5 * (self.dt_new + self.dt_keep)


def bracket(recs: list[Record]) -> Bracket:
    """The balance point from every run of a search. Outcomes must be a step in dt: keep below,
    new above. Where they are not, the floor is the width of the region that holds both (the
    resolution floor); where they are, the floor is bounded above by the finest bracket."""
    new = [r.dt for r in recs if r.outcome == "new"]
    keep = [r.dt for r in recs if r.outcome == "keep"]
    if not new or not keep:
        raise BalanceError("the runs do not bracket the balance point: "
                           f"{len(new)} gave the new value, {len(keep)} kept the old one")
    lo_new, hi_keep = min(new), max(keep)
    if hi_keep < lo_new:
        return Bracket(lo_new, hi_keep, True, lo_new - hi_keep)
    return Bracket(lo_new, hi_keep, False, hi_keep - lo_new)


def steps_for(width: float, resolution: float) -> int:
    if width <= 0 or resolution <= 0:
        raise BalanceError("bracket width and resolution must be positive")
    return max(0, math.ceil(math.log2(width / resolution)))


@dataclass
class Search:
    """A whole balance search of one edge: coarse and fine sessions and the floor sweep."""
    coarse: list[Record] = field(default_factory=list)
    fine: list[Record] = field(default_factory=list)
    bracket: Bracket | None = None
    coarse_start: float = 0.0
    tstop: float = 0.0
    tau_first: float = 0.0       # s, first estimate of tau (sets tstop)

    def to_json(self) -> dict:
        return {"coarse": [asdict(r) for r in self.coarse], "fine": [asdict(r) for r in self.fine],
                "bracket": asdict(self.bracket) if self.bracket else None,
                "coarse_start": self.coarse_start, "tstop": self.tstop, "tau_first": self.tau_first}


# Offsets about the final bracket that probe the floor (s), both signs.
SWEEP = [sgn * d for d in (1e-21, 3e-21, 1e-20, 1e-19, 1e-18, 1e-17) for sgn in (1, -1)]


def first_tau(recs: list[Record], br: Bracket) -> float:
    """A first estimate of tau from the coarse session's new runs: the steepest slope of tcq
    against ln(delta) between neighbours at least FIRST_TAU_MIN above the bracket (where its
    width hardly moves delta). It only sets tstop."""
    pts = sorted((r.dt - br.dt_b, r.tcq) for r in recs
                 if r.outcome == "new" and r.dt - br.dt_b >= FIRST_TAU_MIN)
    slopes = []
    for (d1, t1), (d2, t2) in zip(pts, pts[1:]):
        if d2 > d1 * 1.5:
            slopes.append((t1 - t2) / exact.ln(d2 / d1))
    if not slopes:
        raise BalanceError("no two new runs to estimate tau from")
    return max(slopes)


def search(s: Setup, folder: Path, resolution: float = 1e-21, tstop_coarse: float = 3e-9,
           warm: tuple[float, float] | None = None, tmax: float | None = None,
           sweep: list[float] = SWEEP, tstop: float | None = None,
           coarse: float | None = None, name: str | None = None) -> Search:
    """Bracket dt_b to `resolution` s. Without `warm`, a coarse session first brackets it to
    0.2 ps by moving the data ramp's start; the fine session then moves the edge by the voltage
    offset. With warm = (dt_new, dt_keep) the fine session starts from that bracket."""
    out = Search()
    if warm is None:
        c_new, c_keep = s.coarse_for(s.dt_new), s.coarse_for(s.dt_keep)
        n = steps_for(abs(c_keep - c_new), COARSE_RES)
        # The keep run's data edge comes 0.5 ns and one and a half ramps after the clock's, so
        # with slow ramps (a 1 ns clock slew) it fell after the fixed 3 ns and D never crossed.
        coarse_stop = max(s.t2 + tstop_coarse, c_keep + s.rd + 0.5e-9)
        deck = s.deck(tstop=coarse_stop, mode=1, fixed=[(c_new, 0.0), (c_keep, 0.0)],
                      n_bisect=n, x_new=c_new, x_keep=c_keep, tmax=tmax)
        run = spice.run(deck, folder / "coarse")
        out.coarse = parse_session(run, s, 2, n)
        _check_start(out.coarse, run.deck)
        br = bracket(out.coarse)
        if not br.monotonic:
            raise BalanceError(f"coarse search {run.deck}: outcome not monotonic in dt above "
                               f"{COARSE_RES:g} s")
        # the law's own local tau where the path stopped on it: the bracket may still be wide
        out.tau_first = got.tau if got.predicted is not None else first_tau(out.coarse, br)
        lo_dt, hi_dt = br.dt_keep - 5e-15, br.dt_new + 5e-15
    else:
        hi_dt, lo_dt = warm
    # A warm start keeps the coarse start of the search it continues: moving the data ramp's
    # start by even 10 fs moves the solver's time grid, and dt_b with it, by more than the floor.
    c0, base = fine_start(s, hi_dt, lo_dt, 0.5 * (lo_dt + hi_dt), coarse)
    xn, xk = hi_dt - base, lo_dt - base
    out.tstop = tstop = fine_tstop(s, tstop, out.tau_first)
    n = steps_for(abs(xn - xk), resolution)
    deck = s.deck(tstop=tstop, mode=0, coarse=c0, fixed=[(c0, xn), (c0, xk)], n_bisect=n,
                  x_new=xn, x_keep=xk, sweep=sweep, tmax=tmax)
    run = spice.run(deck, folder / (name or ("fine" if warm is None else "warm")))
    out.fine = parse_session(run, s, 2, n)
    _check_start(out.fine, run.deck)
    out.coarse_start = c0
    out.bracket = bracket(out.fine)
    return out


def fine_start(s: Setup, hi_dt: float, lo_dt: float, centre: float,
               coarse: float | None) -> tuple[float, float]:
    """The fine path's coarse start (the given one, or the one nearest centre) and the offset it
    gives with no fine part; both bracket ends must lie within the fine path's reach of it."""
    c0 = coarse if coarse is not None else s.coarse_for(centre)
    base = s.dt_of(c0, 0.0)
    reach = max(abs(hi_dt - base), abs(lo_dt - base))
    if reach > s.fine_max:
        raise BalanceError(f"fine bracket reaches {reach:.3g} s from its coarse start, past the "
                           f"fine path's {s.fine_max:.3g} s")
    return c0, base


def fine_tstop(s: Setup, tstop: float | None, tau_first: float) -> float:
    if tstop is not None:
        return tstop
    if not tau_first:
        raise BalanceError("no tstop: give it, or run the coarse path first")
    return s.t2 + 0.6e-9 + TSTOP_TAUS * tau_first


def _check_start(recs: list[Record], deck) -> None:
    if len(recs) < 2 or recs[0].outcome != "new" or recs[1].outcome != "keep":
        got = ", ".join(r.outcome for r in recs[:2])
        raise NotBracketed(f"ngspice run {deck}: the start does not bracket the balance point "
                           f"(first runs gave {got}; expected new, keep)")


def offsets_session(s: Setup, folder: Path, dts: list[float], tstop: float,
                    coarse: float, tmax: float | None = None, name: str = "fit") -> list[Record]:
    """Fresh runs at the given offsets, in one session. Offsets within fine_max of the search's
    coarse start keep it and move by the fine path (so that they share the time grid of the
    search that found dt_b); farther ones get a coarse start of their own."""
    c_near = coarse
    fixed = []
    for dt in dts:
        c = c_near if abs(dt - s.dt_of(c_near, 0.0)) <= s.fine_max else s.coarse_for(dt)
        if abs(dt - s.dt_of(c, 0.0)) > s.fine_max:
            raise BalanceError(f"offset {dt!r} s lies {abs(dt - s.dt_of(c, 0.0)):.3g} s from the "
                               f"nearest coarse start, past the fine path's {s.fine_max:.3g} s")
        fixed.append((c, dt - s.dt_of(c, 0.0)))
    order = sorted(range(len(fixed)), key=lambda i: (fixed[i][0] != c_near, fixed[i][0]))
    deck = s.deck(tstop=tstop, mode=0, fixed=[fixed[i] for i in order], coarse=c_near, tmax=tmax)
    run = spice.run(deck, folder / name)
    recs = parse_session(run, s, len(fixed), 0)
    back = [None] * len(fixed)
    for pos, i in enumerate(order):
        back[i] = recs[pos]
    return back


# The law-guided search (settle_time.guide) on the data edge's two paths.
COARSE_SPAN = 0.5         # the coarse path stops at a bracket of this share of the fine path's reach
FINE_START = 10e-15       # s, the fine path starts this far either side of the coarse prediction
GUIDED_LIMIT = 40         # runs a path of the guided search may take
FINE_TRIES = 3


def one_run(s: Setup, folder: Path, coarse: float, fine: float, tstop: float,
            tmax: float | None = None, pulses: tuple = (), amps: tuple = ()) -> Record:
    """One run in a session of its own: the model load is about a sixth of a run at tt."""
    deck = s.deck(tstop=tstop, mode=0, fixed=[(coarse, fine)], coarse=coarse, tmax=tmax,
                  pulses=pulses, amps=[amps] if pulses else ())
    return parse_session(spice.run(deck, folder), s, 1, 0)[0]


def _settling(s: Setup, r: Record) -> float | None:
    return r.tres if r.tres is not None else r.tcq


def guided_search(s: Setup, folder: Path, resolution: float = 1e-21, tstop_coarse: float = 3e-9,
                  warm: tuple[float, float] | None = None, tmax: float | None = None,
                  sweep: list[float] = SWEEP, tstop: float | None = None,
                  coarse: float | None = None, name: str = "guided",
                  limit: int = GUIDED_LIMIT) -> Search:
    """Bracket dt_b to `resolution` s by the law-guided search: on the data ramp's start until
    the bracket fits the fine path, then on the fine path from one start, so that every run that
    sets the bracket shares one time grid. With warm = (dt_new, dt_keep) only the fine path runs,
    from that bracket on the given coarse start. The floor sweep follows in one session."""
    s = dataclasses.replace(s, nodes=tuple(dict.fromkeys(s.nodes + ((s.cell.storage,) if s.cell.storage else ()))))
    out = Search()
    root = folder / name
    hints, tau_hint = (), None
    if warm is None:
        c_keep = s.coarse_for(s.dt_keep)
        coarse_stop = max(s.t2 + tstop_coarse, c_keep + s.rd + 0.5e-9)

        def coarse_run(x, how):
            c = s.coarse_for(x)
            r = one_run(s, root / f"coarse{len(out.coarse):02d}", c, 0.0, coarse_stop, tmax)
            r.k, r.stage = len(out.coarse), how
            out.coarse.append(r)
            return guide.Step(r.dt, r.outcome, _settling(s, r), how, r)

        got = guide.search(coarse_run, s.dt_new, s.dt_keep, COARSE_RES, limit,
                           stop_width=COARSE_SPAN * s.fine_max,
                           snap=lambda x: s.dt_of(s.coarse_for(x), 0.0), trust=COARSE_SPAN * s.fine_max)
        br = bracket(out.coarse)
        if not br.monotonic:
            raise BalanceError(f"coarse path {root}: outcome not monotonic in dt above "
                               f"{COARSE_RES:g} s")
        # the law's own local tau where the path stopped on it: the bracket may still be wide
        out.tau_first = got.tau if got.predicted is not None else first_tau(out.coarse, br)
        hints = [(st.x, st.ts) for st in got.steps if st.outcome == "new"]
        tau_hint = got.tau or out.tau_first
        centre = got.predicted if got.predicted is not None else br.dt_b
        # the nearest new run and its mirror about the prediction, at least FINE_START out
        reach = max(FINE_START, br.dt_new - centre)
        hi_dt, lo_dt = centre + reach, centre - reach
    else:
        hi_dt, lo_dt = warm
        centre = 0.5 * (hi_dt + lo_dt)
    c0, base = fine_start(s, hi_dt, lo_dt, centre, coarse)
    out.tstop = tstop = fine_tstop(s, tstop, out.tau_first)

    def fine_run(x, how):
        if abs(x - base) > s.fine_max:
            raise BalanceError(f"offset {x!r} s lies past the fine path's reach from {c0!r}")
        r = one_run(s, root / f"fine{len(out.fine):02d}", c0, x - base, tstop, tmax)
        r.k, r.stage = len(out.fine), how
        out.fine.append(r)
        return guide.Step(r.dt, r.outcome, _settling(s, r), how, r)

    # The coarse path's prediction is good to its own time grid, and dt_b moves by a few fs
    # between grids: a start that does not bracket widens fourfold, FINE_TRIES times at most.
    for attempt in range(FINE_TRIES if warm is None else 1):
        try:
            guide.search(fine_run, hi_dt, lo_dt, resolution, limit - len(out.fine), hints=hints,
                         tau_hint=tau_hint)
            break
        except guide.NotBracketed as e:
            if attempt == (FINE_TRIES if warm is None else 1) - 1:
                raise NotBracketed(f"{root}: {e}") from None
            width = 4 * (hi_dt - centre)
            hi_dt, lo_dt = centre + width, centre - width
        except guide.GuideError as e:
            raise BalanceError(f"{root}: {e}") from None
    out.coarse_start = c0
    if sweep:
        mid = bracket(out.fine).dt_b
        deck = s.deck(tstop=tstop, mode=0, coarse=c0, tmax=tmax,
                      fixed=[(c0, mid + d - base) for d in sweep])
        recs = parse_session(spice.run(deck, root / "sweep"), s, len(sweep), 0)
        for r in recs:
            r.k, r.stage = len(out.fine), "sweep"
            out.fine.append(r)
    out.bracket = bracket(out.fine)
    return out
