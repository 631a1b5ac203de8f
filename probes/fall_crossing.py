"""Settling across the clock's fall: runs of one data edge of sg13g2_dfrbp_1 with CLK falling at
the configured high time, re-balanced by pulses into the master, at 40 points a decade of
delta through the fall, each read as Q's clock-to-Q and as crossings of the storage node that Q
buffers (reports/stage_law_probe.md).

    PDK=ihp-sg13g2 PDK_ROOT=... PYTHONPATH=src python probes/fall_crossing.py CORNER EDGE

The method's runs (CLK held high) go to build/probes/fall_crossing/CORNER/EDGE, the probe's own
runs below it in fall/. Times are in ps from CLK's 50% rising crossing.
"""
import dataclasses
import statistics
import sys
from pathlib import Path

import numpy as np

from settle_time import balance, config, exact, flow, method, pulse, spice

LEVELS = (0.25, 0.33, 0.42)      # storage node's levels, share of VDD past its middle
STEP = 0.025                     # decades of delta between runs
ABOVE, BELOW = 0.5, 1.0          # decades scanned above and below the fall's first guess


def crossings(t, v, level, direction, after):
    c = spice.crossings(t, v, level, direction)
    c = c[c > after]
    return (float(c[0]), float(c[-1])) if c.size else (float("nan"), float("nan"))


def main(argv):
    corner, edge = argv[:2]
    cfg = config.load(None)
    s = flow.method_setup(cfg, "sg13g2_dfrbp_1", corner, edge)
    folder = Path("build/probes/fall_crossing") / corner / edge
    r = method.characterise_edge(s, folder, deep=False)

    # the balance at H, warm-started about the method's dt_b
    cell = s.cell
    sh = dataclasses.replace(s, high=cfg.clock_high,
                             nodes=tuple(dict.fromkeys(s.nodes + (cell.storage,) + cell.master + cell.slave)))
    tstop = sh.t_clk + cfg.clock_high + 2.5e-9
    for width in (1e-15, 1e-14, 1e-13):
        try:
            srch = balance.guided_search(sh, folder / "fall", resolution=method.RESOLUTION,
                                         warm=(r.dt_b + width, r.dt_b - width), tstop=tstop,
                                         coarse=r.coarse_start, sweep=[])
            break
        except balance.NotBracketed:
            continue
    else:
        raise SystemExit("no warm start about the method's dt_b brackets the balance at H")
    dt_b = srch.bracket.dt_b

    # master pulses every PULSE_TAUS fitted taus, as the master's curve places them, until the
    # last one's floor lies below the scan; none where the time shift reaches it
    run = pulse.Runner(sh, folder / "fall", dt_b, r.coarse_start, tstop)
    start = pulse.reference(run, [], "ref")
    fall_ts = cfg.clock_high - start.tcq
    guess = exact.ln(pulse.law_delta(fall_ts, r.tau, r.tw)) / exact.ln(10.0)
    deepest = 10.0 ** (guess - BELOW - 1.0)
    knobs = []
    while method.RESOLUTION * exact.exp(-len(knobs) * pulse.PULSE_TAUS) > deepest:
        i = len(knobs) + 1
        at = i * pulse.PULSE_TAUS * r.tau
        if at + 2 * balance.PULSE_EDGE + pulse.READ_TAUS * r.tau > sh.t_fall - sh.t_clk:
            raise SystemExit(f"pulse {i} at {at * 1e12:.0f} ps would be read after CLK's fall")
        kb = pulse.find_balance(run, knobs, cell.master[0], at,
                                method.RESOLUTION * exact.exp(-i * pulse.PULSE_TAUS), start.tres,
                                r.tau, r.tw, f"pulse{i}_")
        pulse.calibrate(run, knobs, kb, start.tres, r.tau, r.tw)
        kb.ref_tres = pulse.reference(run, knobs + [kb], f"ref{i}_").tres
        knobs.append(kb)

    print(f"# {corner}, data {edge}: dt_b at H {dt_b!r} s, tau {r.tau * 1e12:.4g} ps, "
          f"{len(knobs)} pulses, setup-met tcq {start.tcq * 1e12:.2f} ps, CLK's fall at tcq "
          f"{cfg.clock_high * 1e12:.1f} ps")
    names = ["tcq"] + [f"{k}{lv:g}" for lv in LEVELS for k in ("first", "last")]
    print("# log10(delta) " + " ".join(names))
    rows = []
    vdd, sign = sh.vdd, (1 if edge == "rise" else -1)
    n = round((ABOVE + BELOW) / STEP)
    for k in range(n + 1):
        y = guess + ABOVE - k * STEP
        if knobs:
            amps = [kb.balance for kb in knobs]
            amps[-1] = knobs[-1].balance + knobs[-1].sign * 10.0 ** y / knobs[-1].scale
            rec, block = run(tuple(kb.pulse() for kb in knobs), tuple(amps), name="scan")
        else:
            rec, block = run((), (), dt=dt_b + 10.0 ** y, name="scan")
        if rec.outcome != "new":
            raise SystemExit(f"the run at delta 1e{y:.3f} s kept the old value")
        t, v = block["time"], block[f"v(xdut.{cell.storage})"]
        row = [rec.tcq]
        for lv in LEVELS:
            row += crossings(t, v, (0.5 + sign * lv) * vdd, edge, sh.t_clk + start.tcq)
        row = [row[0]] + [x - sh.t_clk for x in row[1:]]
        rows.append(row)
        print(f"{y:8.3f} " + " ".join(f"{x * 1e12:9.2f}" for x in row))

    # each column's largest step between neighbouring runs against its median step
    steps = np.diff(np.array(rows), axis=0) * 1e12
    for j, name in enumerate(names):
        col = steps[:, j]
        print(f"{name}_largest_step_ps = {np.nanmax(col):.2f}, median {statistics.median(col):.2f}")


if __name__ == "__main__":
    main(sys.argv[1:])
