"""Input pin capacitance of a cell by charge over swing, the greatest over the side states.

A side state is a level of every other input and the value the flip-flop holds. For each input
pin and side state one ngspice run (deck template decks/pincap.sp) first loads the held value (D
to it and one clock pulse, the other inputs at their quiet level), then sets the other inputs to
the side state, the clock before the rest, and then moves the pin from its quiet level and back.
Each edge of the pin is a linear ramp over the template's smallest input transition between the
library's slew thresholds (18.6 ps between 20% and 80%, so 0-100% takes slew / 0.6). The current
of the pin's source is integrated from the start of each ramp for WINDOW seconds:

    C_rise = Q_rise / VDD,    C_fall = Q_fall / VDD,

and each pin's rise and fall capacitance is the greatest over its side states. A clear's fall
that clears a held 1 and a clock rise that takes in a new value count, because the pin's driver
gives that charge too; for RESET_B of sg13g2_dfrbp_1 they raise the value by up to 25% over the
quiet state's (reports/pin_capacitance_states.md).
"""
from __future__ import annotations

import itertools
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import exact, kit, netlist as nl, spice
from .cells import Cell

TEMPLATE = "TIMING_DELAY_7x7ds1"  # the kit template whose smallest input transition sets the ramp
SETTLE = 1.0e-9        # s between the drive's steps, and after the last edge
START_DROP = 0.3e-9    # s: D moves to the held value here
SIDE_LAG = 0.5e-9      # s: the other inputs follow the clock to the side state after this
WINDOW = 0.8e-9        # s integrated from the start of each ramp
LEAK_SPAN = 0.2e-9     # s just before each edge over which the steady current is averaged
TMAX = 1e-12           # s, maximum timestep (0.25 ps gives the same CLK value to 1e-7)
OPTIONS = "reltol=1e-5 abstol=1e-15 chgtol=1e-20"
OUTPUT_BAND = 0.10     # an output further than this share of VDD from its expected rail voids the run
MAX_WORKERS = 3        # ngspice runs at once


class PincapError(RuntimeError):
    pass


@dataclass
class PinCap:
    """One run: the pin's two edges at one side state."""
    pin: str
    rise: float        # F
    fall: float        # F
    q_rise: float      # C, net of leakage
    q_fall: float      # C, net of leakage
    leak_rise: float   # A, steady current of the pin's source before the rising edge
    leak_fall: float   # A, before the falling edge
    deck: str          # path of the deck that measured it
    state: str = ""


@dataclass
class Pin:
    """A pin's capacitance: each edge's greatest over the side states, and where it was found."""
    pin: str
    rise: float
    fall: float
    rise_state: str
    fall_state: str
    runs: list = field(default_factory=list)


def quiet_state(cell: Cell) -> dict[str, int]:
    """Logic level of every input where the drive starts: clock low, data low, the rest
    inactive."""
    if cell.kind != "ff":
        raise PincapError(f"cell {cell.name}: no quiet state for kind {cell.kind!r}")
    state = {cell.clock: 0, cell.data: 0, **cell.ties}
    missing = [p for p in cell.inputs if p not in state]
    if missing:
        raise PincapError(f"cell {cell.name}: no quiet level for input {', '.join(missing)}")
    return state


@dataclass(frozen=True)
class SideState:
    levels: tuple      # ((pin, level), ...) of every input but the measured one
    held: int          # the stored value (Q) before the pin moves

    @property
    def name(self) -> str:
        return " ".join([f"{p}={v}" for p, v in self.levels] + [f"Q={self.held}"])

    @property
    def folder(self) -> str:
        return "_".join([f"{p}{v}" for p, v in self.levels] + [f"Q{self.held}"])


def side_states(cell: Cell, pin: str) -> list[SideState]:
    """Every level of the other inputs with either held value; a held 1 only where the side
    state leaves the clear released."""
    quiet = quiet_state(cell)
    if pin not in quiet:
        raise PincapError(f"cell {cell.name} has no input {pin!r}: inputs are "
                          f"{', '.join(cell.inputs)}")
    others = [p for p in cell.inputs if p != pin]
    out = []
    for combo in itertools.product((0, 1), repeat=len(others)):
        levels = tuple(zip(others, combo))
        cleared = cell.clear and dict(levels).get(cell.clear, 1) == 0
        for held in (0, 1):
            if held and cleared:
                continue
            out.append(SideState(levels, held))
    return out


def expected_q(cell: Cell, pin: str, state: SideState) -> tuple[int, int]:
    """Q before the pin moves and after its pulse: the clock's rise takes D in, the clear's
    fall clears, and nothing else moves the held value."""
    side = dict(state.levels)
    before = state.held
    if pin == cell.clock and side.get(cell.clear, 1):
        return before, side[cell.data]
    if pin == cell.clear:
        return before, 0
    return before, before


def ramp_time(corner: kit.Corner) -> float:
    """0-100% time of the drive ramp: the template's smallest transition over the slew span."""
    hdr = kit.liberty_header(corner.name)
    slew = min(hdr.index(TEMPLATE, 1)) * hdr.time_unit_s
    lo, hi = hdr.threshold("slew_lower_threshold_pct_rise"), hdr.threshold("slew_upper_threshold_pct_rise")
    lo_f, hi_f = hdr.threshold("slew_lower_threshold_pct_fall"), hdr.threshold("slew_upper_threshold_pct_fall")
    if (lo, hi) != (lo_f, hi_f):
        raise PincapError(f"library {hdr.name}: rise and fall slew thresholds differ; one ramp "
                          "cannot stand for both")
    return slew / (hi - lo)


@dataclass
class Layout:
    """Times of the drive, on a whole-femtosecond grid. With corners printed by repr (e.g.
    6.0309999999999995e-09) one transient stopped with "timestep too small" at that corner;
    the same deck with the corner printed as 6.031e-09 ran."""
    ramp: float

    @staticmethod
    def fs(t: float) -> int:
        return int(round(t * 1e15))

    @property
    def load_clock(self) -> tuple[int, int]:
        """The loading clock pulse's rise and fall, fs."""
        r, s = self.fs(self.ramp), self.fs(SETTLE)
        return s, 2 * s + r

    @property
    def side(self) -> int:
        """The clock goes to its side level here (fs), the other inputs SIDE_LAG later."""
        return self.load_clock[1] + self.fs(self.ramp) + self.fs(SETTLE)

    @property
    def edges(self) -> list[float]:
        """Start of the pin's two measured ramps, s."""
        r, s = self.fs(self.ramp), self.fs(SETTLE)
        first = self.side + self.fs(SIDE_LAG) + r + s
        return [first * 1e-15, (first + r + s) * 1e-15]

    @property
    def ramp_grid(self) -> float:
        return self.fs(self.ramp) * 1e-15

    @property
    def tstop(self) -> float:
        return (self.fs(self.edges[-1]) + self.fs(self.ramp) + self.fs(SETTLE)) * 1e-15

    def pwl(self, cell: Cell, pin: str, state: SideState, vdd: float) -> str:
        """One input's drive: from its quiet level through the load of the held value to its
        side level; the measured pin then leaves its quiet level and comes back."""
        quiet = quiet_state(cell)
        side = dict(state.levels)
        r, d = self.fs(self.ramp), self.fs(START_DROP)
        level = quiet[pin] * vdd
        pts = [(0, level)]

        def go(t, to):
            nonlocal level
            pts.extend([(t, level), (t + r, to)])
            level = to

        if pin == cell.data:
            go(d, state.held * vdd)
        if pin == cell.clock:
            go(self.load_clock[0], vdd)
            go(self.load_clock[1], 0.0)
        target = side.get(pin, quiet[pin]) * vdd
        if target != level:
            go(self.side + (0 if pin == cell.clock else self.fs(SIDE_LAG)), target)
        if pin not in side:
            first, second = (self.fs(t) for t in self.edges)
            go(first, vdd - level)
            go(second, vdd - level)
        pts.append((self.fs(self.tstop), level))
        return " ".join(f"{n}e-15 {v!r}" for n, v in pts)


def deck(cell: Cell, corner: kit.Corner, pin: str, header: Path, netlist: Path,
         state: SideState | None = None, extra_cap: float = 0.0, tmax: float = TMAX) -> str:
    """The run of one pin at one side state (default: the first of side_states)."""
    states = side_states(cell, pin)
    state = state or states[0]
    if state not in states:
        raise PincapError(f"cell {cell.name} pin {pin}: {state.name} is no side state")
    if extra_cap < 0:
        raise PincapError(f"extra capacitance must not be negative, not {extra_cap!r}")
    ports = nl.ports(cell.name)
    outputs = [p for p in (cell.q, cell.qn) if p]
    lay = Layout(ramp_time(corner))
    holds = "\n".join(f"vhold_{p.lower()} {p.lower()} 0 pwl({lay.pwl(cell, p, state, corner.vdd)})"
                      for p in cell.inputs if p != pin)
    node = pin.lower()
    extra = (f"cextra {node} 0 {extra_cap!r}" if extra_cap > 0
             else "* no extra capacitance on the pin")
    return spice.render(
        "pincap.sp", cell=cell.name, pin=pin, state=state.name, header=header, netlist=netlist,
        vdd=repr(corner.vdd), holds=holds, node=node,
        pin_pwl=lay.pwl(cell, pin, state, corner.vdd), extra=extra,
        pins=" ".join({"VDD": "vdd", "VSS": "vss"}.get(p, p.lower()) for p in ports),
        options=OPTIONS, save=" ".join(f"v({p.lower()})" for p in outputs),
        tstep=repr(tmax), tstop=f"{lay.fs(lay.tstop)}e-15", tmax=repr(tmax))


def integrate(t: np.ndarray, y: np.ndarray, a: float, b: float) -> float:
    """Trapezoidal integral of y over [a, b], y linear between time points."""
    if not (t[0] <= a < b <= t[-1]):
        raise PincapError(f"integration window [{a:.6g}, {b:.6g}] s lies outside the run")
    inside = (t > a) & (t < b)
    tt = np.concatenate(([a], t[inside], [b]))
    yy = np.concatenate(([np.interp(a, t, y)], y[inside], [np.interp(b, t, y)]))
    # correctly rounded, whatever order the additions take
    return exact.fsum((0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)).tolist())


def parse(run: spice.Run, cell: Cell, corner: kit.Corner, pin: str, state: SideState,
          window: float | None = None) -> PinCap:
    blocks = spice.read_wrdata(run.file("pincap.txt"))
    if len(blocks) != 1:
        raise PincapError(f"ngspice run {run.deck}: {len(blocks)} data blocks, expected 1")
    b = blocks[0]
    node = pin.lower()
    outputs = [p for p in (cell.q, cell.qn) if p]
    for key in ["time", f"v({node})", "i(vpin)"] + [f"v({o.lower()})" for o in outputs]:
        if key not in b:
            raise PincapError(f"ngspice run {run.deck}: no {key} written")
    t, i = b["time"], b["i(vpin)"]
    lay = Layout(ramp_time(corner))
    window = window or WINDOW
    vdd = corner.vdd
    if t[-1] < lay.tstop * (1 - 1e-9):
        raise PincapError(f"ngspice run {run.deck}: the transient stopped at {t[-1]:.6g} s, "
                          f"before {lay.tstop:.6g} s")
    # The outputs hold the loaded value before the pin moves, and the expected one after.
    before, after = expected_q(cell, pin, state)
    for o in outputs:
        v = b[f"v({o.lower()})"]
        for when, at, q in (("before", lay.edges[0] - LEAK_SPAN, before),
                            ("after", lay.tstop, after)):
            want = (q if o == cell.q else 1 - q) * vdd
            got = float(np.interp(at, t, v))
            if abs(got - want) > OUTPUT_BAND * vdd:
                raise PincapError(f"ngspice run {run.deck}: output {o} at {got:.4g} V {when} "
                                  f"{pin} moves, not {want:g} V ({state.name})")
    # The pin itself must reach the rails (an ideal source: a check of the run, not the cell).
    v = b[f"v({node})"]
    start = quiet_state(cell)[pin] * vdd
    for t0, want in zip(lay.edges, (vdd - start, start)):
        got = float(np.interp(t0 + lay.ramp_grid, t, v))
        if abs(got - want) > 1e-6 * vdd:
            raise PincapError(f"ngspice run {run.deck}: pin {pin} at {got:.6g} V after its ramp, "
                              f"not {want:g} V")
    charges, leaks = [], []
    for t0 in lay.edges:
        # Leakage is not charge: the steady current just before the edge, averaged over
        # LEAK_SPAN, times the integration window is taken off the integral of the edge.
        leak = integrate(t, i, t0 - LEAK_SPAN, t0) / LEAK_SPAN
        charges.append(integrate(t, i, t0, t0 + window) - leak * window)
        leaks.append(leak)
    # ngspice's source current is positive into the + terminal: a rising edge that charges the
    # pin draws negative current from the source, a falling edge positive.
    if start == 0:
        (q_rise, leak_rise), (q_fall, leak_fall) = (-charges[0], leaks[0]), (charges[1], leaks[1])
    else:
        (q_fall, leak_fall), (q_rise, leak_rise) = (charges[0], leaks[0]), (-charges[1], leaks[1])
    for what, q in (("rising", q_rise), ("falling", q_fall)):
        if not q > 0:
            raise PincapError(f"ngspice run {run.deck}: {what} edge of {pin} moved a charge of "
                              f"{q:.4g} C; a pin capacitance must be positive")
    return PinCap(pin, q_rise / vdd, q_fall / vdd, q_rise, q_fall, leak_rise, leak_fall,
                  str(run.deck), state.name)


def measure_pin(cell: Cell, corner: kit.Corner, pin: str, folder: Path, header: Path,
                netlist: Path, state: SideState | None = None, extra_cap: float = 0.0,
                tmax: float = TMAX) -> PinCap:
    """One run of a pin at one side state (default: the first), in folder/PIN/STATE."""
    # ngspice runs in the run folder: the deck names its includes by absolute path.
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    state = state or side_states(cell, pin)[0]
    text = deck(cell, corner, pin, header, netlist, state, extra_cap, tmax)
    where = folder / pin / f"{state.folder}{'_extra' if extra_cap > 0 else ''}"
    for what, path in (("header", header), ("netlist", netlist)):
        if not path.is_file():
            raise PincapError(f"ngspice run {where / 'deck.sp'}: {what} file missing: {path}")
    return parse(spice.run(text, where), cell, corner, pin, state)


def greatest(pin: str, runs: list[PinCap]) -> Pin:
    """Each edge's greatest capacitance over the runs; a tie goes to the run listed first."""
    if not runs:
        raise PincapError(f"pin {pin}: no side state was measured")
    rise = max(runs, key=lambda r: r.rise)
    fall = max(runs, key=lambda r: r.fall)
    return Pin(pin, rise.rise, fall.fall, rise.state, fall.state, list(runs))


def submit(cell: Cell, corner: kit.Corner, folder: Path, header: Path, netlist: Path, pool,
           pins: tuple | None = None) -> dict:
    """Every side state of every pin (all of cell.inputs unless pins) as one job each on
    pool: {pin: [future of PinCap, ...]}."""
    return {p: [pool.submit(measure_pin, cell, corner, p, folder, header, netlist, s)
                for s in side_states(cell, p)]
            for p in (pins or cell.inputs)}


def collect(futures: dict) -> dict[str, Pin]:
    return {p: greatest(p, [f.result() for f in fs]) for p, fs in futures.items()}


def jobs(cell: Cell, pins: tuple | None = None) -> int:
    return sum(len(side_states(cell, p)) for p in (pins or cell.inputs))


write_header = kit.header_file


def measure(cell: Cell, corner: kit.Corner, folder: Path = Path("build/pincap"),
            netlist: Path | None = None, header: Path | None = None,
            pins: tuple | None = None, workers: int = MAX_WORKERS) -> dict[str, Pin]:
    """Capacitance of each input pin (all of cell.inputs unless `pins`) over its side states,
    at most `workers` runs at once. Runs go to folder/<cell>/<corner>/<pin>/<state>."""
    where = Path(folder) / cell.name / corner.name
    header = Path(header) if header else write_header(corner, where)
    netlist = Path(netlist) if netlist else nl.write(cell.name, Path(folder) / "netlists")
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        return collect(submit(cell, corner, where, header, netlist, pool, pins))


def caps(measured: dict[str, Pin]) -> dict[str, dict[str, float]]:
    """The {pin: {"rise": F, "fall": F}} form that settle_time.liberty takes."""
    return {p: {"rise": c.rise, "fall": c.fall} for p, c in measured.items()}
