"""The whole-timed-path bench: `python -m settle_time.pathbench CELL [CONFIG]`.

signoff runs it once a corner (SIGNOFF_HEADER, SIGNOFF_NETLIST of CELL, SIGNOFF_DIR,
SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_TEMP). The configured synchroniser runs in ngspice as
transistors, and OpenSTA times the same design on the committed Liberty of the corner; the
arrival at each stage's endpoint (the next stage's D, or the receiver's), from the clock's 50%
crossing, is compared for both data edges. Prints `path_err_pct`, the worst error.
"""
from __future__ import annotations

import shutil
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import balance, bench, cells as cl, config, design, flow, kit, netlist as nl, spice, sta

EDGES = ("rise", "fall")


class PathBenchError(RuntimeError):
    pass


@dataclass
class Chain:
    design: design.Design
    corner: kit.Corner
    header: str
    netlists: dict               # cell -> netlist file that defines it
    period: float                # s
    high: float                  # s
    clock_slew: float            # s
    data_slew: float             # s
    load: float                  # F
    in_th: float = 0.5
    out_th: float = 0.5
    slew_lo: float = 0.2
    slew_hi: float = 0.8
    reltol: float = 1e-6

    @property
    def flops(self) -> int:
        return len(self.design.chain) + (1 if self.design.receiver else 0)

    @property
    def rc(self) -> float:
        return self.clock_slew / (self.slew_hi - self.slew_lo)

    @property
    def rd(self) -> float:
        return self.data_slew / (self.slew_hi - self.slew_lo)

    @classmethod
    def of(cls, d: design.Design, corner: kit.Corner, header: str, netlists: dict, cfg,
           thresholds: dict) -> Chain:
        """The configured clock, slews and load, at the library's thresholds."""
        return cls(d, corner, header, netlists, cfg.clock_period, cfg.clock_high,
                   cfg.clock_slew, cfg.data_slew, cfg.load, thresholds["in_th"],
                   thresholds["out_th"], thresholds["slew_lo"], thresholds["slew_hi"])

    def edge(self, j: int) -> float:
        """Start of rising clock edge j (its ramp begins here)."""
        return 0.1e-9 + j * self.period

    def q_edge(self, k: int, direction: str) -> int:
        """The clock edge at which stage k's Q rises or falls: D is low for the first `flops`
        edges, which clear every flip-flop, then high for as many."""
        return self.flops + k - 1 + (self.flops if direction == "fall" else 0)

    @property
    def tstop(self) -> float:
        return balance.end_time(self.edge(self.q_edge(len(self.design.chain), "fall"))
                                + self.high + self.rc)

    def clk_pwl(self) -> str:
        v, rc = self.corner.vdd, self.rc
        pts = [(0.0, 0.0)]
        j = 0
        while self.edge(j) < self.tstop:
            t = self.edge(j)
            pts += [(t, 0.0), (t + rc, v), (t + self.high, v), (t + self.high + rc, 0.0)]
            j += 1
        return " ".join(f"{spice.num(balance.fs(t))} {spice.num(x)}" for t, x in pts)

    def d_pwl(self) -> str:
        # D moves halfway through the clock's low phase, far from both of its edges
        v, rd = self.corner.vdd, self.rd
        low = self.period - self.high

        def change(j):
            return self.edge(j) + self.rc / 2 + self.high + low / 2 - rd / 2

        up, down = change(self.flops - 1), change(2 * self.flops - 1)
        pts = [(0.0, 0.0), (up, 0.0), (up + rd, v), (down, v), (down + rd, 0.0)]
        return " ".join(f"{spice.num(balance.fs(t))} {spice.num(x)}" for t, x in pts)

    def nodes(self, cell_name: str, data: str, q: str) -> str:
        c = cl.cell(cell_name)
        fixed = {c.clock: "clk", c.data: data, c.q: q, "VDD": "vdd", "VSS": "vss"}
        fixed.update({p: "vdd" if level else "vss" for p, level in c.ties.items()})
        ports = nl.ports_in(self.netlists[cell_name], cell_name)
        # an output the design leaves open gets a node of its own
        return " ".join(fixed.get(p, f"{q}_{p.lower()}") for p in ports)

    def deck(self) -> str:
        d = self.design
        lines = []
        data = "d"
        for k, name in enumerate(d.chain, 1):
            q = f"q{k}"
            lines.append(f"xs{k} {self.nodes(name, data, q)} {name}")
            data = q
        if d.receiver:
            lines.append(f"xrx {self.nodes(d.receiver, data, 'qrx')} {d.receiver}")
        loads = "\n".join(f"cload_q{k} q{k} 0 {spice.num(self.load)}"
                          for k in range(1, len(d.chain) + 1))
        includes = "\n".join(f".include {f}" for f in
                             dict.fromkeys([self.header] + [self.netlists[c] for c in d.cells()]))
        saves = " ".join(f"v(q{k})" for k in range(1, len(d.chain) + 1))
        tmax = max(2e-12, min(20e-12, self.rc / 10))
        title = (f"{', '.join(d.chain)}, receiver {d.receiver or 'none'}, "
                 f"{self.corner.name}")
        return spice.render("chain.sp", title=title, includes=includes,
                            clk_pwl=self.clk_pwl(), d_pwl=self.d_pwl(),
                            instances="\n".join(lines), loads=loads,
                            options=f"reltol={self.reltol!r}", saves=saves,
                            tstep=spice.num(tmax), tstop=spice.num(self.tstop),
                            tmax=spice.num(tmax))


def arrivals(ch: Chain, folder: Path) -> dict[tuple[int, str], float]:
    run = spice.run(ch.deck(), folder)
    blocks = spice.read_wrdata(run.file("runs.txt"))
    if len(blocks) != 1:
        raise PathBenchError(f"ngspice run {run.deck}: expected one data block, found {len(blocks)}")
    return measure(ch, blocks[0], run.deck)


def measure(ch: Chain, b: dict, deck="?") -> dict[tuple[int, str], float]:
    """Each stage's Q crossing from its clock edge's 50% crossing, per Q edge. Each Q must
    switch exactly once each way after the flip-flops are cleared, before the clock falls."""
    for name in ["time", "v(clk)"] + [f"v(q{k})" for k in range(1, len(ch.design.chain) + 1)]:
        if name not in b:
            raise PathBenchError(f"ngspice run {deck}: {name} missing")
    t, clk = b["time"], b["v(clk)"]
    vdd = ch.corner.vdd
    cleared = ch.edge(ch.flops - 1) + ch.high + ch.rc
    out = {}
    for k in range(1, len(ch.design.chain) + 1):
        v = b[f"v(q{k})"]
        for direction in EDGES:
            seen = spice.crossings(t, v, ch.out_th * vdd, direction)
            seen = seen[seen > cleared]
            if seen.size != 1:
                raise PathBenchError(f"ngspice run {deck}: q{k} crosses {seen.size} times "
                                     f"({direction}) after the flip-flops were cleared, not once")
            j = ch.q_edge(k, direction)
            t_clk = spice.first_crossing(t, clk, ch.in_th * vdd, "rise", ch.edge(j), "CLK", deck)
            t_q = float(seen[0])
            if not t_clk < t_q < ch.edge(j) + ch.high:
                raise PathBenchError(f"ngspice run {deck}: q{k} {direction} at {t_q:.6g} s, "
                                     f"outside clock edge {j}'s high phase")
            out[(k, direction)] = t_q - t_clk
    return out


def error_pct(model: float, sim: float) -> float:
    if not sim > 0:
        raise PathBenchError(f"a simulated arrival of {sim!r} s is not positive")
    return abs(model - sim) / sim * 100.0


def compare(sim: dict, timed: dict) -> dict[tuple[int, str], float]:
    """OpenSTA's arrival against ngspice's at each point; both must hold the same points."""
    if not sim or set(sim) != set(timed):
        raise PathBenchError(f"ngspice gave points {sorted(sim)}, OpenSTA {sorted(timed)}")
    return {key: error_pct(timed[key].arrival, sim[key]) for key in sorted(sim)}


def env(name: str) -> str:
    return bench.env(name, "settle_time.pathbench")


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if not 1 <= len(argv) <= 2:
        raise SystemExit("usage: python -m settle_time.pathbench CELL [CONFIG]")
    bench_cell = cl.cell(argv[0])
    cfg = config.load(argv[1] if len(argv) > 1 else None)
    d = design.design(cfg.chain, cfg.receiver)
    if bench_cell.name not in d.cells():
        raise SystemExit(f"settle_time.pathbench: {bench_cell.name} is not in the chain")
    name = env("SIGNOFF_CORNER")
    known = kit.corner(name)
    libs = [Path("liberty") / name / f"{c}.lib" for c in d.cells()]
    absent = [p.as_posix() for p in libs if not p.is_file()]
    if absent:
        print(f"# {', '.join(d.chain)} at {name}: no committed {', '.join(absent)}, so the chain "
              "has no timed path at this corner")
        return 0

    corner = bench.signoff_corner("settle_time.pathbench")
    header, own = bench.signoff_files("settle_time.pathbench")
    netlists = {}
    for c in d.cells():
        # signoff's netlist of the bench's cell; our own file, which signoff's `netlist` key
        # names, for another cell of the chain that it does not define
        try:
            nl.ports_in(own, c)
            netlists[c] = own
        except nl.NetlistError:
            netlists[c] = str(nl.write(c).resolve())
    th = flow.thresholds(known)
    folder = Path(env("SIGNOFF_DIR")) / "path"
    # an empty folder, so that the chain is simulated again
    shutil.rmtree(folder, ignore_errors=True)
    start = time.monotonic()
    ch = Chain.of(d, corner, header, netlists, cfg, th)
    try:
        sim = arrivals(ch, folder / "spice")
        timed = sta.run(d, libs, sta.Conditions.of(cfg), folder / "sta")
    except flow.FAILED + (PathBenchError,) as e:
        print(f"settle_time.pathbench: {e}", file=sys.stderr)
        return 1

    print(f"# {', '.join(d.chain)}, receiver {d.receiver or 'none'}, at {name}: ngspice against "
          f"OpenSTA on {', '.join(p.as_posix() for p in libs)}, {time.monotonic() - start:.1f} s")
    errors = compare(sim, timed)
    for (k, e), err in errors.items():
        p = timed[(k, e)]
        print(f"# stage {k} to {p.endpoint}, {e}: OpenSTA {p.arrival * 1e12:.3f} ps, "
              f"ngspice {sim[(k, e)] * 1e12:.3f} ps, {err:.3f}%")
    print(f"path_err_pct = {max(errors.values()):.4f}")
    print(f"path_points = {len(sim)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
