"""Q's clock-to-Q at any data-to-clock offset: the law near the balance point, a measured
pushout curve beyond its knee, and the NLDM table far out (README, "The clock-to-Q calculator")."""
from __future__ import annotations

import dataclasses
import json
import math
from dataclasses import dataclass
from pathlib import Path

from . import balance, exact, fit, kit, liberty, method, nldm, pulse, table
from .cells import Cell

BOUND_PCT = 5.0           # the calculator's bound: 5% of tcq ...
BOUND_S = 2e-12           # ... or 2 ps, whichever is larger
PUSH_TOP = 10 ** -9.4     # s: the pushout curve's nodes run from the knee up to here (398 ps)
SEARCH_RES = 1e-17        # s: a fresh search resolves dt_b at least this far
TW_POINTS = 3             # runs on the law for Tw at fresh conditions
TW_DELTA_WIDTHS = 5.0     # a run for Tw lies at least this many bracket widths from dt_b
FORMAT = 1


class CalcError(ValueError):
    """The calculator cannot answer at the asked point: the reason names the input."""


def bound(tcq: float) -> float:
    """The error a calculated tcq may have: 5% of it, or 2 ps where that is more."""
    return max(BOUND_PCT / 100.0 * tcq, BOUND_S)


def table_target(tcq: float) -> float:
    """How far the tables may miss between grid points (nldm.refined_tables' target)."""
    return max(nldm.TARGET_PCT / 100.0 * tcq, nldm.TARGET_S)


@dataclass
class Edge:
    """One data edge's calculator data, at the characterised conditions."""
    edge: str
    dt_b: float               # s
    floor: float              # s
    tau: float                # s
    tw: float                 # s
    knee: float               # s, the law's greatest delta
    tcq_ref: float            # s, Q's clock-to-Q with setup met in the balance deck
    offset: list              # [[delta, q]] s, Q's offset from the law at the fitted runs
    pushout: list             # [[delta, p]] s, rising delta, the curve's nodes
    far: float                # s, the far region starts here
    coarse_start: float       # s, of the search that found dt_b (its runs' time grid)
    tstop: float              # s
    # the master's curve past the floor with CLK held high (settle_time.pulse): the curve of
    # settling time against ln(delta), its range, and each pulse's node, time, balance and scale
    master_curve: dict | None = None

    def __post_init__(self):
        if self.edge not in ("rise", "fall"):
            raise CalcError(f"data edge must be rise or fall, not {self.edge!r}")
        for name in ("floor", "tau", "tw", "knee", "far", "tstop"):
            v = getattr(self, name)
            if not (isinstance(v, (int, float)) and math.isfinite(v) and v > 0):
                raise CalcError(f"{self.edge}: {name} must be a positive number, not {v!r}")
        if not math.isfinite(self.dt_b):
            raise CalcError(f"{self.edge}: dt_b is not a number")
        for name in ("offset", "pushout"):
            d = [x for x, _ in getattr(self, name)]
            if len(d) < 2 or any(b <= a for a, b in zip(d, d[1:])) or d[0] <= 0:
                raise CalcError(f"{self.edge}: the {name} curve needs two or more nodes at rising "
                                "positive offsets")
        d = [x for x, _ in self.pushout]
        if not (self.floor < self.knee and self.far <= d[-1]):
            raise CalcError(f"{self.edge}: floor, knee, the curve's nodes and far are out of order")
        if self.master_curve is not None:
            try:
                pulse.committed_knobs(self.master_curve, self.edge)
            except pulse.PulseError as e:
                raise CalcError(str(e)) from None


def far_start(pushout, tcq0: float) -> float:
    """The least node offset from which on every node's pushout is at most the bound less the
    tables' target, so that the table alone meets the bound. None there raises."""
    allowance = bound(tcq0) - table_target(tcq0)
    far = None
    for d, p in reversed(pushout):
        if abs(p) > allowance:
            break
        far = d
    if far is None:
        d, p = pushout[-1]
        raise CalcError(f"the pushout curve does not fall to the table's allowance of "
                        f"{allowance * 1e12:.3g} ps (last node {p * 1e12:.3g} ps at {d * 1e12:.3g} ps)")
    if far == pushout[0][0]:
        raise CalcError("the pushout curve is within the table's allowance at the knee already")
    return far


def curve(nodes, delta: float) -> float:
    """A curve at delta, linear in ln(delta) between its nodes; inside them only."""
    d = [x for x, _ in nodes]
    if not d[0] <= delta <= d[-1]:
        raise CalcError(f"delta {delta!r} s lies outside the curve's nodes")
    for (d1, p1), (d2, p2) in zip(nodes, nodes[1:]):
        if delta <= d2:
            w = math.log(delta / d1) / math.log(d2 / d1)
            return p1 + w * (p2 - p1)
    raise AssertionError("unreachable")


@dataclass
class Tables:
    """Q's clock-to-Q tables: index_1 clock slews (s), index_2 loads (F), values in s."""
    index_1: list
    index_2: list
    cell_rise: list
    cell_fall: list

    def tcq0(self, edge: str, clock_slew: float, load: float) -> float:
        vals = self.cell_rise if edge == "rise" else self.cell_fall
        i1, i2 = self.index_1, self.index_2
        if not i1[0] <= clock_slew <= i1[-1]:
            raise CalcError(f"clock slew {clock_slew * 1e12:.4g} ps lies outside the characterised "
                            f"{i1[0] * 1e12:.4g} to {i1[-1] * 1e12:.4g} ps")
        if not i2[0] <= load <= i2[-1]:
            raise CalcError(f"load {load * 1e15:.4g} fF lies outside the characterised "
                            f"{i2[0] * 1e15:.4g} to {i2[-1] * 1e15:.4g} fF")
        return table.bilinear(i1, i2, vals, clock_slew, load)


def read_tables(path, cell: str, pin: str = "Q", related: str = "CLK") -> Tables:
    """cell_rise and cell_fall of the clock arc to `pin` from a Liberty file, in seconds and farads."""
    path = Path(path)
    try:
        lib = liberty.parse(path)
    except liberty.LibertyError as e:
        raise CalcError(str(e)) from None
    attrs = {a.name: a.value for a in lib.attributes}
    tu = kit.time_unit_s(attrs.get("time_unit", ""))
    cu = kit.cap_unit_f(attrs.get("capacitive_load_unit"))
    if tu is None:
        raise CalcError(f"{path}: unreadable time_unit")
    templates = {str(t.args[0]).strip('"'): t for t in lib.get_groups("lu_table_template")}

    def index(g, key: str, scale: float, kind: str) -> list[float]:
        # a table on its template's grid gives no index of its own
        if g[key] is not None:
            return _numbers(g[key], scale)
        name = str(g.args[0]).strip('"') if g.args else ""
        if name not in templates or templates[name][key] is None:
            raise CalcError(f"{path}: {cell} {pin} {kind} has no {key}, nor a template {name!r} with one")
        return _numbers(templates[name][key], scale)

    for c in lib.get_groups("cell"):
        if str(c.args[0]).strip('"') != cell:
            continue
        for p in c.get_groups("pin"):
            if str(p.args[0]).strip('"') != pin:
                continue
            for t in p.get_groups("timing"):
                if str(t["related_pin"]).strip('"') != related:
                    continue
                out = {}
                for kind in ("cell_rise", "cell_fall"):
                    g = t.get_groups(kind)
                    if len(g) != 1:
                        raise CalcError(f"{path}: {cell} {pin} has no single {kind}")
                    i1 = index(g[0], "index_1", tu, kind)
                    i2 = index(g[0], "index_2", cu, kind)
                    rows = [_numbers(r, tu) for r in g[0]["values"]]
                    if len(rows) != len(i1) or any(len(r) != len(i2) for r in rows):
                        raise CalcError(f"{path}: {cell} {pin} {kind}: table and indices differ in shape")
                    out[kind] = (i1, i2, rows)
                if out["cell_rise"][:2] != out["cell_fall"][:2]:
                    raise CalcError(f"{path}: {cell} {pin}: cell_rise and cell_fall on other grids")
                i1, i2, _ = out["cell_rise"]
                return Tables(i1, i2, out["cell_rise"][2], out["cell_fall"][2])
            raise CalcError(f"{path}: {cell} {pin} has no arc from {related}")
        raise CalcError(f"{path}: {cell} has no pin {pin}")
    raise CalcError(f"{path}: no cell {cell}")


def _numbers(v, scale: float) -> list[float]:
    text = ",".join(str(x) for x in v) if isinstance(v, (list, tuple)) else str(v)
    try:
        return [float(x) * scale for x in text.replace('"', "").replace("\\", "").split(",") if x.strip()]
    except ValueError:
        raise CalcError(f"cannot read the numbers {text!r}") from None


@dataclass
class Conditions:
    clock_slew: float         # s
    data_slew: float          # s
    load: float               # F

    def key(self) -> str:
        return (f"clock{self.clock_slew * 1e12:.6g}ps_data{self.data_slew * 1e12:.6g}ps_"
                f"load{self.load * 1e15:.6g}fF")


@dataclass
class Model:
    """A cell's calculator at one corner: the tables and, per data edge, the law and the curve."""
    cell: Cell
    corner: kit.Corner
    char: Conditions          # where the law and the curve were characterised
    edges: dict               # {edge: Edge}
    tables: Tables
    run: str = ""
    source: str = ""

    def data_slews(self) -> tuple[float, float]:
        """Data slews the calculator answers at: the range of the tables' input slews."""
        return self.tables.index_1[0], self.tables.index_1[-1]


@dataclass
class Balance:
    """The balance point and Tw at one set of conditions."""
    dt_b: float
    width: float              # s, the bracket (or, at the characterised conditions, the floor)
    tw: float
    fresh: bool               # from a fresh search here
    runs: int = 0
    coarse_start: float | None = None     # s, the search's time grid (fresh searches)
    tstop: float | None = None


@dataclass
class Answer:
    tcq: float | None         # s; None where Q keeps its old value
    region: str               # law, pushout, nldm, keep
    delta: float              # s
    q_final: int              # Q's value after the edge: 1 or 0
    dt_b: float
    tcq0: float
    tw: float
    fresh: bool               # dt_b and Tw from a fresh search at the asked conditions
    runs: int = 0             # ngspice runs this answer took


def tolerable_dtb_error(tcq: float, tau: float, delta: float) -> float:
    """The dt_b error that moves the law's tcq by half the bound at delta: e with
    tau ln(1 + e / delta) = bound / 2."""
    return delta * math.expm1(bound(tcq) / (2.0 * tau))


class Searcher:
    """Fresh balance searches at conditions other than the characterised ones, cached in
    `root` by edge and conditions. header and netlist are the decks' includes."""

    def __init__(self, model: Model, root: Path, header: str, netlist: str, thresholds: dict):
        self.model, self.root = model, Path(root)
        self.header, self.netlist, self.th = header, netlist, thresholds

    def setup(self, edge: str, c: Conditions) -> balance.Setup:
        m = self.model
        return balance.Setup(cell=m.cell, corner=m.corner, edge=edge, clock_slew=c.clock_slew,
                             data_slew=c.data_slew, load=c.load, header=self.header,
                             netlist=self.netlist, nodes=(m.cell.storage,), **self.th)

    def __call__(self, edge: str, c: Conditions, resolution: float) -> Balance:
        folder = self.root / edge / c.key()
        folder.mkdir(parents=True, exist_ok=True)
        state_file = folder / "search.json"
        s = self.setup(edge, c)
        resolution = min(resolution, SEARCH_RES)
        runs = 0
        if state_file.is_file():
            state = json.loads(state_file.read_text())
        else:
            srch = balance.guided_search(s, folder, resolution=resolution, sweep=[])
            state = {"coarse_start": srch.coarse_start, "tstop": srch.tstop,
                     "bracket": dataclasses.asdict(srch.bracket), "sessions": 1}
            runs += len(srch.coarse) + len(srch.fine)
        br = balance.Bracket(**state["bracket"])
        if br.floor > resolution:
            n = state["sessions"]
            warm = balance.guided_search(s, folder, resolution=resolution, sweep=[],
                                         warm=(br.dt_new, br.dt_keep), coarse=state["coarse_start"],
                                         tstop=state["tstop"], name=f"warm{n}")
            state["bracket"] = dataclasses.asdict(warm.bracket)
            state["sessions"] = n + 1
            runs += len(warm.fine)
            br = warm.bracket
        if not br.monotonic:
            raise CalcError(f"{folder}: the outcome is not monotonic in dt at {br.floor:.3g} s")
        if "tw_runs" not in state:
            runs += self.tw_runs(s, folder, state, br)
        state_file.write_text(json.dumps(state, indent=1))
        tw = self.tw(edge, state, br)
        return Balance(br.dt_b, br.floor, tw, True, runs, state["coarse_start"], state["tstop"])

    def tw_runs(self, s: balance.Setup, folder: Path, state: dict, br: balance.Bracket) -> int:
        """Runs on the law for Tw, TW_POINTS of them from ten times the least offset the law
        may take here up to a tenth of the knee, and one with setup met, in one session."""
        e = self.model.edges[s.edge]
        lo = 10 * max(TW_DELTA_WIDTHS * br.floor, e.offset[0][0])
        hi = e.knee / 10
        if not lo < hi:
            raise CalcError(f"{s.edge}: no room on the law for Tw between {lo:.3g} and {hi:.3g} s")
        ds = [lo * (hi / lo) ** (k / (TW_POINTS - 1)) for k in range(TW_POINTS)]
        recs = balance.offsets_session(s, folder, [br.dt_b + d for d in ds] + [s.dt_new],
                                       state["tstop"], coarse=state["coarse_start"], name="tw")
        ref = recs.pop()
        for r in recs + [ref]:
            if r.outcome != "new" or r.tres is None:
                raise CalcError(f"{folder}/tw: the run at dt {r.dt!r} s did not take the new value")
        state["tw_runs"] = [[r.dt, r.tres] for r in recs]
        state["ref_tres"] = ref.tres
        return len(recs) + 1

    def tw(self, edge: str, state: dict, br: balance.Bracket) -> float:
        """ln Tw = mean(Ts / tau + ln delta) over the runs for Tw, Ts their storage node's
        resolution less that of the run with setup met, delta from the present dt_b."""
        e = self.model.edges[edge]
        logs = []
        for dt, tres in state["tw_runs"]:
            d = dt - br.dt_b
            if not d > TW_DELTA_WIDTHS * br.floor:
                raise CalcError(f"{edge}: a run for Tw lies {d:.3g} s from dt_b, within "
                                f"{TW_DELTA_WIDTHS:g} bracket widths")
            logs.append((tres - state["ref_tres"]) / e.tau + math.log(d))
        if len(logs) < TW_POINTS:
            raise CalcError(f"{edge}: {len(logs)} runs for Tw; {TW_POINTS} are needed")
        return math.exp(exact.mean(logs))


def _same(a: float, b: float) -> bool:
    return abs(a - b) <= 1e-9 * max(abs(a), abs(b))


def delay(model: Model, edge: str, dt: float | None = None, load: float | None = None,
          clock_slew: float | None = None, data_slew: float | None = None,
          high: float | None = None, searcher: Searcher | None = None,
          delta: float | None = None) -> Answer:
    """Q's clock-to-Q at offset dt (s, CLK 50% less D 50%), or at delta from the balance point,
    and the given conditions (the characterised ones where None). high is the clock high time
    (s); None holds CLK high."""
    if (dt is None) == (delta is None):
        raise CalcError("give either dt or delta")
    if edge not in model.edges:
        raise CalcError(f"data edge must be rise or fall, not {edge!r}")
    e = model.edges[edge]
    c = Conditions(model.char.clock_slew if clock_slew is None else clock_slew,
                   model.char.data_slew if data_slew is None else data_slew,
                   model.char.load if load is None else load)
    for name, v in (("dt" if delta is None else "delta", dt if delta is None else delta),
                    ("load", c.load), ("clock slew", c.clock_slew), ("data slew", c.data_slew)):
        if not (isinstance(v, (int, float)) and math.isfinite(v)):
            raise CalcError(f"{name} is not a number: {v!r}")
    if c.load <= 0:
        raise CalcError(f"load must be positive, not {c.load * 1e15:.4g} fF")
    lo, hi = model.data_slews()
    if not lo <= c.data_slew <= hi:
        raise CalcError(f"data slew {c.data_slew * 1e12:.4g} ps lies outside the characterised "
                        f"{lo * 1e12:.4g} to {hi * 1e12:.4g} ps")
    tcq0 = model.tables.tcq0(edge, c.clock_slew, c.load)
    q_new = 1 if edge == "rise" else 0
    same = all(_same(getattr(c, k), getattr(model.char, k)) for k in ("clock_slew", "data_slew", "load"))
    if same:
        bal = Balance(e.dt_b, e.floor, e.tw, False)
    else:
        if searcher is None:
            raise CalcError("near the balance point at conditions other than the characterised "
                            f"ones ({model.char.key()}) a fresh balance search is needed, and no "
                            "simulator was given")
        bal = searcher(edge, c, SEARCH_RES)
        need = tolerable_dtb_error(tcq0, e.tau, abs(dt - bal.dt_b if delta is None else delta)) * 2.0
        if bal.width > need:
            more = searcher(edge, c, max(need, method.RESOLUTION))
            bal = dataclasses.replace(more, runs=bal.runs + more.runs)
        if bal.width > need:
            raise CalcError(f"the fresh search resolves dt_b to {bal.width:.3g} s, and this offset "
                            f"needs {need:.3g} s")
    if delta is None:
        delta = dt - bal.dt_b
    ans = dict(delta=delta, dt_b=bal.dt_b, tcq0=tcq0, tw=bal.tw, fresh=bal.fresh, runs=bal.runs)
    if delta <= 0:
        return Answer(None, "keep", q_final=1 - q_new, **ans)
    u = delta * (e.tw / bal.tw)         # the characterised curves' offset with the same Ts
    least = e.offset[0][0]
    if u < least or delta < e.floor:
        raise CalcError(f"delta {delta:.3g} s lies under the law's least fitted offset "
                        f"{least * bal.tw / e.tw:.3g} s (the floor is {e.floor:.3g} s)")
    if u <= e.pushout[0][0]:        # the curve's first node is a run at the knee
        region = "law"
        settle = e.tau * math.log(bal.tw / delta)
        ts = settle + curve(e.offset, min(u, e.offset[-1][0]))
    elif u < e.far:
        region, ts = "pushout", curve(e.pushout, u)
        settle = ts
    else:
        region, ts, settle = "nldm", 0.0, 0.0
    if high is not None:
        if not high > tcq0:
            raise CalcError(f"clock high time {high * 1e12:.4g} ps is not longer than tcq0 "
                            f"{tcq0 * 1e12:.4g} ps")
        if settle > high - tcq0:
            raise CalcError(f"the latch settles {settle * 1e12:.4g} ps after tcq0, past the clock's fall at "
                            f"{high * 1e12:.4g} ps high time (less tcq0); the slave segment of the "
                            "law is not built")
    return Answer(tcq0 + ts, region, q_final=q_new, **ans)


# -- the model file, written beside the Liberty -------------------------------------------

def model_path(lib_path) -> Path:
    p = Path(lib_path)
    return p.with_name(p.stem + ".calc.json")


def write_model(path, cell: Cell, corner: kit.Corner, char: Conditions, edges: dict,
                liberty_name: str, run: str) -> None:
    data = {"note": "generated by settle-time run (settle_time.calc.write_model); do not edit",
            "format": FORMAT, "cell": cell.name, "corner": corner.name, "run": run,
            "liberty": liberty_name, "conditions": dataclasses.asdict(char),
            "edges": {k: dataclasses.asdict(v) for k, v in edges.items()}}
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


def read_model(path, cell: str | None = None) -> Model:
    from . import cells as cl

    path = Path(path)
    if not path.is_file():
        raise CalcError(f"calculator model missing: {path} (settle-time run writes it beside "
                        "the Liberty)")
    try:
        d = json.loads(path.read_text())
        if d.get("format") != FORMAT:
            raise CalcError(f"{path}: format {d.get('format')!r}, expected {FORMAT}")
        if cell is not None and d["cell"] != cell:
            raise CalcError(f"{path}: holds {d['cell']}, not {cell}")
        char = Conditions(**d["conditions"])
        edges = {k: Edge(**v) for k, v in d["edges"].items()}
        lib = path.with_name(d["liberty"])
        tables = read_tables(lib, d["cell"])
        return Model(cl.cell(d["cell"]), kit.corner(d["corner"]), char, edges, tables,
                     d.get("run", ""), str(path))
    except CalcError as e:
        raise CalcError(f"{path}: {e}") from None
    except (KeyError, TypeError) as e:
        raise CalcError(f"{path}: not a calculator model ({e!r})") from None
    except json.JSONDecodeError as e:
        raise CalcError(f"{path}: not JSON ({e})") from None


# -- the pushout curve, measured by settle-time run ------------------------------------------

def pushout_nodes(knee: float, top: float = PUSH_TOP) -> list[float]:
    """The curve's nodes: the knee, then the fit's lattice (fit.PER_DECADE a decade) from
    above the knee up to top."""
    return [knee] + [g.delta for g in fit.grid(knee * 1.05, top)]


def edge_from(r, pushout: list) -> Edge:
    """One edge's calculator data from the method's result (method.EdgeResult) and its curve."""
    master = None
    if r.deep and not pulse.Deep.from_json(r.deep).misses():
        d = r.deep
        master = {"clock": "held high", "curve": d["curve"], "tstop": d["tstop"],
                  "deepest": d["deepest"], "switch": d["switch"],
                  "knobs": [{k: kb[k] for k in ("index", "node", "at", "balance", "sign", "scale",
                                                "floor", "ref_tres")} for kb in d["knobs"]]}
    return Edge(r.edge, r.dt_b, r.floor, r.tau, r.tw, r.knee, r.tcq_ref, r.q_offset, pushout,
                far_start(pushout, r.tcq0), r.coarse_start, r.tstop, master)


def measure_pushout(s: balance.Setup, folder: Path, dt_b: float, knee: float, tstop: float,
                    coarse: float) -> list[list[float]]:
    """Fresh runs at the curve's nodes and one with setup met; p = Q's clock-to-Q less the
    reference's. Every run must take the new value."""
    nodes = pushout_nodes(knee)
    recs = balance.offsets_session(s, folder, [dt_b + d for d in nodes] + [s.dt_new], tstop,
                                   coarse=coarse, name="pushout")
    ref = recs.pop()
    if ref.outcome != "new" or ref.tcq is None:
        raise CalcError(f"{folder}/pushout: the run with setup met did not take the new value")
    out = []
    for d, r in zip(nodes, recs):
        if r.outcome != "new" or r.tcq is None:
            raise CalcError(f"{folder}/pushout: the run at delta {d:.3g} s kept the old value")
        out.append([r.dt - dt_b, r.tcq - ref.tcq])
    return out
