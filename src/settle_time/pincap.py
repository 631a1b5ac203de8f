"""Input pin capacitance of a cell, by charge over swing.

For each input pin one ngspice run (deck template decks/pincap.sp) drives the pin from an ideal
source with two pulses, each a linear ramp 0 -> VDD and back. The ramp is the smallest input
transition of the kit's delay template, between the library's slew thresholds (18.6 ps between
20% and 80%, so 0-100% takes slew / 0.6). The first pulse sets the cell's state; on the second,
the current of the pin's source is integrated over each edge, from the start of the ramp for
WINDOW seconds, long enough for the nodes the edge disturbs to settle:

    C_rise = Q_rise / VDD,    C_fall = Q_fall / VDD.

Every other input is held at the cell's quiet state, one where the pin's edges do not switch
the stored value (for a rising-clock flip-flop: clock low, data low, the other inputs at their
inactive level). The run starts with every input, the measured one too, at its quiet level: the
operating point of sg13g2_dfrbp_1 with RESET_B low needs gmin stepping, which voids a run. The
run raises if an output moves by more than a tenth of VDD during the measured pulse.

The charge includes whatever the pin's edge couples in from the nodes it switches inside the
cell (the Miller part) until they settle. Over the ramp alone CLK of sg13g2_dfrbp_1 at tt
drew 2.77 fF, against 3.75 fF settled: signoff's charge over swing (arcs check) gave 3.747 to
3.749 fF and failed the ramp-only figure at its factor of 1.35, so the settled window stands.
Over a settled window the rising and falling charges are equal (the pulse leaves the cell as it
found it); they differ only where a node has not settled (RESET_B falling pushes floating
nodes between series NMOS below ground, and they recover over nanoseconds).
"""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import exact, kit, netlist as nl, spice
from .cells import Cell

TEMPLATE = "TIMING_DELAY_7x7ds1"  # the kit template whose smallest input transition sets the ramp
SETTLE = 1.0e-9        # s from the start to the first pulse, and each level's hold time
START_DROP = 0.3e-9    # s: a pin whose quiet level is high leaves it here for 0 (see Layout.pwl)
WINDOW = 0.8e-9        # s integrated from the start of each ramp
LEAK_SPAN = 0.2e-9     # s just before each edge over which the steady current is averaged
TMAX = 1e-12           # s, maximum timestep (0.25 ps gives the same CLK value to 1e-7)
OPTIONS = "reltol=1e-5 abstol=1e-15 chgtol=1e-20"
OUTPUT_BAND = 0.10     # an output that moves by more than this share of VDD voids the run
MAX_WORKERS = 3        # ngspice runs at once


class PincapError(RuntimeError):
    pass


@dataclass
class PinCap:
    pin: str
    rise: float        # F
    fall: float        # F
    q_rise: float      # C, net of leakage
    q_fall: float      # C, net of leakage
    leak_rise: float   # A, steady current of the pin's source before the rising edge
    leak_fall: float   # A, before the falling edge
    deck: str          # path of the deck that measured it

    @property
    def mean(self) -> float:
        return 0.5 * (self.rise + self.fall)


def quiet_state(cell: Cell) -> dict[str, int]:
    """Logic level of every input while another input is measured."""
    if cell.kind != "ff":
        raise PincapError(f"cell {cell.name}: no quiet state for kind {cell.kind!r}")
    state = {cell.clock: 0, cell.data: 0, **cell.ties}
    missing = [p for p in cell.inputs if p not in state]
    if missing:
        raise PincapError(f"cell {cell.name}: no quiet level for input {', '.join(missing)}")
    return state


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
    def edges(self) -> list[float]:
        """Start of each ramp: first pulse rise, fall, second pulse rise, fall."""
        r, s = self.fs(self.ramp), self.fs(SETTLE)
        return [(s + k * (r + s)) * 1e-15 for k in range(4)]

    @property
    def ramp_grid(self) -> float:
        return self.fs(self.ramp) * 1e-15

    @property
    def tstop(self) -> float:
        return (self.fs(self.edges[-1]) + self.fs(self.ramp) + self.fs(SETTLE)) * 1e-15

    def pwl(self, vdd: float, start: float) -> str:
        """The pin starts at `start` (its quiet level, where the operating point converges
        without gmin or source stepping), goes to 0 at START_DROP, then pulses twice."""
        r = self.fs(self.ramp)
        d = self.fs(START_DROP)
        pts = [(0, start), (d, start), (d + r, 0.0)]
        level = 0.0
        for t in self.edges:
            n = self.fs(t)
            pts.append((n, level))
            level = vdd - level
            pts.append((n + r, level))
        return " ".join(f"{n}e-15 {v!r}" for n, v in pts)


def deck(cell: Cell, corner: kit.Corner, pin: str, header: Path, netlist: Path,
         extra_cap: float = 0.0, tmax: float = TMAX) -> str:
    if pin not in cell.inputs:
        raise PincapError(f"cell {cell.name} has no input {pin!r}: inputs are {', '.join(cell.inputs)}")
    if extra_cap < 0:
        raise PincapError(f"extra capacitance must not be negative, not {extra_cap!r}")
    state = quiet_state(cell)
    ports = nl.ports(cell.name)
    outputs = [p for p in (cell.q, cell.qn) if p]
    holds = "\n".join(f"vhold_{p.lower()} {p.lower()} 0 {{{'vdd' if state[p] else '0'}}}"
                      for p in cell.inputs if p != pin)
    node = pin.lower()
    extra = (f"cextra {node} 0 {extra_cap!r}" if extra_cap > 0
             else "* no extra capacitance on the pin")
    lay = Layout(ramp_time(corner))
    return spice.render(
        "pincap.sp", cell=cell.name, pin=pin, header=header, netlist=netlist, vdd=repr(corner.vdd),
        holds=holds, node=node, pin_pwl=lay.pwl(corner.vdd, corner.vdd * state[pin]), extra=extra,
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


def parse(run: spice.Run, cell: Cell, corner: kit.Corner, pin: str,
          window: float | None = None) -> PinCap:
    blocks = spice.read_wrdata(run.file("pincap.txt"))
    if len(blocks) != 1:
        raise PincapError(f"ngspice run {run.deck}: {len(blocks)} data blocks, expected 1")
    b = blocks[0]
    node = pin.lower()
    outputs = [p.lower() for p in (cell.q, cell.qn) if p]
    for key in ["time", f"v({node})", "i(vpin)"] + [f"v({o})" for o in outputs]:
        if key not in b:
            raise PincapError(f"ngspice run {run.deck}: no {key} written")
    t, i = b["time"], b["i(vpin)"]
    lay = Layout(ramp_time(corner))
    window = window or WINDOW
    vdd = corner.vdd
    measured = lay.edges[2:]
    if t[-1] < lay.tstop * (1 - 1e-9):
        raise PincapError(f"ngspice run {run.deck}: the transient stopped at {t[-1]:.6g} s, "
                          f"before {lay.tstop:.6g} s")
    # The measured pulse must leave the stored value alone.
    span = (t >= measured[0] - LEAK_SPAN) & (t <= lay.tstop)
    for o in outputs:
        v = b[f"v({o})"][span]
        if v.max() - v.min() > OUTPUT_BAND * vdd:
            raise PincapError(f"ngspice run {run.deck}: output {o.upper()} moves by "
                              f"{v.max() - v.min():.4g} V while {pin} is measured; the held "
                              "state does not keep the stored value")
    # The pin itself must reach the rails (an ideal source: a check of the run, not the cell).
    v = b[f"v({node})"]
    for t0, want in zip(measured, (vdd, 0.0)):
        got = float(np.interp(t0 + lay.ramp_grid, t, v))
        if abs(got - want) > 1e-6 * vdd:
            raise PincapError(f"ngspice run {run.deck}: pin {pin} at {got:.6g} V after its ramp, "
                              f"not {want:g} V")
    charges, leaks = [], []
    for t0 in measured:
        # Leakage is not charge: the steady current just before the edge, averaged over
        # LEAK_SPAN, times the integration window is taken off the integral of the edge.
        leak = integrate(t, i, t0 - LEAK_SPAN, t0) / LEAK_SPAN
        q = integrate(t, i, t0, t0 + window) - leak * window
        charges.append(q)
        leaks.append(leak)
    # ngspice's source current is positive into the + terminal: a rising edge that charges the
    # pin draws negative current from the source, a falling edge positive.
    q_rise, q_fall = -charges[0], charges[1]
    for what, q in (("rising", q_rise), ("falling", q_fall)):
        if not q > 0:
            raise PincapError(f"ngspice run {run.deck}: {what} edge of {pin} moved a charge of "
                              f"{q:.4g} C; a pin capacitance must be positive")
    return PinCap(pin, q_rise / vdd, q_fall / vdd, q_rise, q_fall, leaks[0], leaks[1], str(run.deck))


def measure_pin(cell: Cell, corner: kit.Corner, pin: str, folder: Path, header: Path,
                netlist: Path, extra_cap: float = 0.0, tmax: float = TMAX) -> PinCap:
    # ngspice runs in the run folder: the deck names its includes by absolute path.
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    text = deck(cell, corner, pin, header, netlist, extra_cap, tmax)
    where = folder / f"{pin}{'_extra' if extra_cap > 0 else ''}"
    for what, path in (("header", header), ("netlist", netlist)):
        if not path.is_file():
            raise PincapError(f"ngspice run {where / 'deck.sp'}: {what} file missing: {path}")
    return parse(spice.run(text, where), cell, corner, pin)


write_header = kit.header_file


def measure(cell: Cell, corner: kit.Corner, folder: Path = Path("build/pincap"),
            netlist: Path | None = None, header: Path | None = None, extra_cap: float = 0.0,
            pins: tuple | None = None, workers: int = MAX_WORKERS,
            tmax: float = TMAX) -> dict[str, PinCap]:
    """Capacitance of each input pin (all of cell.inputs unless `pins`), one run a pin, at most
    MAX_WORKERS runs at once. Runs go to folder/<cell>/<corner>/<pin>."""
    where = Path(folder) / cell.name / corner.name
    header = Path(header) if header else write_header(corner, where)
    netlist = Path(netlist) if netlist else nl.write(cell.name, Path(folder) / "netlists")
    pins = tuple(pins or cell.inputs)
    with ThreadPoolExecutor(max_workers=max(1, min(workers, MAX_WORKERS))) as pool:
        futs = {p: pool.submit(measure_pin, cell, corner, p, where, header, netlist, extra_cap, tmax)
                for p in pins}
        return {p: f.result() for p, f in futs.items()}


def caps(measured: dict[str, PinCap]) -> dict[str, dict[str, float]]:
    """The {pin: {"rise": F, "fall": F}} form that settle_time.liberty takes."""
    return {p: {"rise": c.rise, "fall": c.fall} for p, c in measured.items()}
