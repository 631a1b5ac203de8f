"""The clock pulse widths of a committed tt Liberty with Q falling (a 0 taken after a loaded 1),
against the same deck with a wide pulse: design review B3.

    PDK_ROOT=... PYTHONPATH=src:tests python probes/pulse_polarity.py CELL
"""
import sys
from pathlib import Path

from liberty.parser import parse_liberty

from settle_time import cells, constraint as ct, kit, netlist, spice
from test_constraint_sim import plain_deck

FAST = 10e-12


def widths(cell):
    lib = parse_liberty(Path(f"liberty/tt/{cell.name}.lib").read_text())
    pin = lib.get_group("cell", cell.name).get_group("pin", cell.clock)
    out = {}
    for g in pin.get_groups("timing"):
        for table in ("rise_constraint", "fall_constraint"):
            if g.get_groups(table):
                out[table] = [float(x) * 1e-9 for x in g.get_group(table).get_array("values")[0]]
    return out


def q_falls(cell, header, net, ramp, width, high, folder):
    """Q's delay from the edge that ends a pulse of the width (a high pulse's rise, a low
    pulse's rise), or inf where Q does not fall or comes back."""
    clock, data, clear = ct.Wave(1.2, 0), ct.Wave(1.2, 0), ct.Wave(1.2, 0)
    clear.edge(0.2e-9, FAST, 1)
    data.edge(0.4e-9, FAST, 1)
    clock.pulse(0.6e-9, 0.3e-9, FAST)
    if high:
        data.edge(1.1e-9, FAST, 0)
        t0 = 1.3e-9 + ramp / 2
        event = t0
    else:
        clock.edge(1.1e-9, FAST, 1)
        data.edge(1.3e-9, FAST, 0)
        t0 = 2.1e-9 + ramp / 2
        event = t0 + width
    clock.pulse(t0, width, ramp)
    text = plain_deck(cell, header, net, clk=clock.pwl(), data=data.pwl(), clear=clear.pwl(),
                      tstop=event + ramp + 2.5e-9)
    b = spice.read_wrdata(spice.run(text, folder, reuse=False).file("q.txt"))[0]
    t, v = b["time"], b["v(q)"]
    c = spice.crossings(t[t > event - ramp], v[t > event - ramp], 0.6, "fall")
    return float(c[0]) - event if c.size and v[-1] < 0.12 else float("inf")


def main(name):
    cell = cells.cell(name)
    tt = kit.corner("tt")
    header = str(kit.header_file(tt).resolve())
    net = str(netlist.write(cell.name).resolve())
    grid = [x * 1e-9 for x in kit.liberty_header("tt").index("CONSTRAINT_4x4", 1)]
    committed = widths(cell)
    for k, slew in enumerate(grid):
        ramp = slew / 0.6
        for table, high in (("rise_constraint", True), ("fall_constraint", False)):
            w = committed[table][k]
            res = {run: q_falls(cell, header, net, ramp, x, high,
                                Path(f"build/probes/pulse_polarity/{name}/{k}_{table}_{run}"))
                   for run, x in (("ref", ramp + 1e-9), ("at", w), ("over", w + ct.RESOLUTION))}
            verdict = {n: "holds" if res[n] <= 1.1 * res["ref"] else "FAILS" for n in ("at", "over")}
            print(f"{name} slew {slew * 1e12:7.1f} {table}: width {w * 1e12:8.2f} ps, Q falls: "
                  f"ref {res['ref'] * 1e12:.2f} ps, at the width {res['at'] * 1e12:.2f} ps "
                  f"({verdict['at']}), 0.1 ps wider {res['over'] * 1e12:.2f} ps ({verdict['over']})")


if __name__ == "__main__":
    main(sys.argv[1])
