"""The clock pulse widths of a committed tt Liberty with Q falling (a 0 taken after a loaded 1),
against the same deck with a wide pulse: design review B3.

    PDK_ROOT=... PYTHONPATH=src:tests python probes/pulse_polarity.py CELL
"""
import sys
from pathlib import Path
import numpy as np
from settle_time import cells, kit, netlist, spice, constraint as ct


cellname = sys.argv[1]
CELL = cells.cell(cellname); TT = kit.corner("tt")
header = str(kit.header_file(TT).resolve()); net = str(netlist.write(CELL.name).resolve())
from liberty.parser import parse_liberty
lib = parse_liberty(Path(f"liberty/tt/{cellname}.lib").read_text())
pin = lib.get_group("cell", cellname).get_group("pin", "CLK")
vals = {}
for g in pin.get_groups("timing"):
    for tab in ("rise_constraint", "fall_constraint"):
        if g.get_groups(tab):
            vals[tab] = [float(x) * 1e-9 for x in g.get_group(tab).get_array("values")[0]]
idx = [x * 1e-9 for x in kit.liberty_header("tt").index("CONSTRAINT_4x4", 1)]
pins = " ".join(cl for cl in ["q"] + (["q_n"] if CELL.qn else []))
for k in range(4):
    ramp = idx[k] / 0.6
    for tab, high in (("rise_constraint", True), ("fall_constraint", False)):
        w = vals[tab][k]
        res = {}
        for name, x in (("ref", ramp + 1e-9), ("at", w), ("over", w + ct.RESOLUTION)):
            clock, data, clear = ct.Wave(1.2, 0), ct.Wave(1.2, 0), ct.Wave(1.2, 0)
            clear.edge(0.2e-9, 10e-12, 1)
            data.edge(0.4e-9, 10e-12, 1)
            clock.pulse(0.6e-9, 0.3e-9, 10e-12)          # Q = 1
            if high:
                data.edge(1.1e-9, 10e-12, 0)
                t0 = 1.3e-9 + ramp / 2
                clock.pulse(t0, x, ramp); event = t0
            else:
                clock.edge(1.1e-9, 10e-12, 1)
                data.edge(1.3e-9, 10e-12, 0)
                t0 = 2.1e-9 + ramp / 2
                clock.pulse(t0, x, ramp); event = t0 + x
            tstop = event + ramp + 2.5e-9
            loads = "cq q 0 1f" + ("\ncqn q_n 0 1f" if CELL.qn else "")
            deck = f"""* probe
.include {header}
.include {net}
vsup vdd 0 {{vdd}}
vgnd vss 0 0
vclk clk 0 pwl({clock.pwl()})
vdat d 0 pwl({data.pwl()})
vclr reset_b 0 pwl({clear.pwl()})
xdut {" ".join(p.lower() for p in netlist.ports_in(net, cellname))} {cellname}
{loads}
.options reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=17
tran 5p {tstop!r} 0 5p
wrdata q.txt v(q)
.endc
.end
"""
            b = spice.read_wrdata(spice.run(deck, Path(f"build/probes/mpw/{cellname}/{k}_{tab}_{name}"), reuse=False).file("q.txt"))[0]
            t, v = b["time"], b["v(q)"]
            c = spice.crossings(t[t > event - ramp], v[t > event - ramp], 0.6, "fall")
            ends = v[-1] < 0.12
            res[name] = (float(c[0]) - event) if c.size and ends else float("inf")
        verdict = {n: "holds" if res[n] <= 1.1 * res["ref"] else "FAILS" for n in ("at", "over")}
        print(f"{cellname} slew {idx[k]*1e12:7.1f} {tab}: width {w*1e12:8.2f} ps, Q falls: "
              f"ref {res['ref']*1e12:.2f} ps, at the width {res['at']*1e12:.2f} ps "
              f"({verdict['at']}), 0.1 ps wider {res['over']*1e12:.2f} ps ({verdict['over']})")
