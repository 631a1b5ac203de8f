"""sg13g2_dfrbpq_2's written clock-to-Q at tt against one direct ngspice run per Q edge, at the
smallest clock slew and 0.3 pF, where rise and fall differ by about 16%: a table with its rise
and fall swapped misses both runs."""
from pathlib import Path

from liberty.parser import parse_liberty

from settle_time import cells, kit, netlist, spice

ROOT = Path(__file__).resolve().parents[1]
CELL = cells.cell("sg13g2_dfrbpq_2")
TT = kit.corner("tt")
LIB = ROOT / "liberty" / "tt" / f"{CELL.name}.lib"
SLEW = 18.6e-12
LOAD = 0.3e-12

# Q rises at the clock edge from a cleared flip-flop with D high; Q falls at it from a loaded 1
# with D low. The edges that set the state up are fast and long before.
DECK = """* direct clock-to-Q run, Q {edge}
.include {header}
.include {netlist}
vsup vdd 0 {{vdd}}
vgnd vss 0 0
vclr reset_b 0 pwl(0 0 0.2n 0 0.21n {vdd})
vdat d 0 pwl({d_pwl})
vclk clk 0 pwl({clk_pwl})
xdut {pins} {cell}
cq q 0 {load}
.options reltol=1e-6
.control
set num_threads=1
set numdgt=17
set wr_singlescale
set wr_vecnames
tran 1p 9n 0 1p
wrdata q.txt v(clk) v(q)
.endc
.end
"""


def direct(edge, folder):
    vdd, ramp, tc = TT.vdd, SLEW / 0.6, 5e-9
    if edge == "rise":
        d_pwl = f"0 0 0.5n 0 0.51n {vdd}"
        clk_pwl = f"0 0 {tc - ramp / 2!r} 0 {tc + ramp / 2!r} {vdd}"
    else:
        d_pwl = f"0 0 0.5n 0 0.51n {vdd} 3n {vdd} 3.01n 0"
        clk_pwl = (f"0 0 1n 0 1.01n {vdd} 2n {vdd} 2.01n 0 "
                   f"{tc - ramp / 2!r} 0 {tc + ramp / 2!r} {vdd}")
    net = netlist.write(CELL.name).resolve()
    pins = " ".join(p.lower() for p in netlist.ports_in(str(net), CELL.name))
    text = DECK.format(edge=edge, header=kit.header_file(TT).resolve(), netlist=net, vdd=vdd,
                       d_pwl=d_pwl, clk_pwl=clk_pwl, pins=pins, cell=CELL.name, load=LOAD)
    run = spice.run(text, folder, reuse=False)
    b = spice.read_wrdata(run.file("q.txt"))[0]
    t_clk = spice.first_crossing(b["time"], b["v(clk)"], 0.5 * vdd, "rise", tc - ramp, "CLK")
    t_q = spice.first_crossing(b["time"], b["v(q)"], 0.5 * vdd, edge, tc - ramp, "Q")
    return t_q - t_clk


def written(kind):
    """The Liberty's value at the smallest clock slew and at 0.3 pF, in seconds."""
    lib = parse_liberty(LIB.read_text())
    tu = 1e-9 if str(lib["time_unit"]).strip('"') == "1ns" else None
    assert tu, f"{LIB}: time_unit {lib['time_unit']} not read"
    pin = lib.get_group("cell", CELL.name).get_group("pin", "Q")
    [arc] = [t for t in pin.get_groups("timing") if str(t["timing_type"]) == "rising_edge"]
    g = arc.get_group(kind)
    if g.get_attributes("index_1"):
        i1, i2 = g.get_array("index_1")[0], g.get_array("index_2")[0]
    else:
        template = lib.get_group("lu_table_template", str(g.args[0]))
        i1, i2 = template.get_array("index_1")[0], template.get_array("index_2")[0]
    a = [k for k, x in enumerate(i1) if abs(x * tu - SLEW) < 1e-15]
    b = [k for k, x in enumerate(i2) if abs(x * 1e-12 - LOAD) < 1e-18]
    assert a and b, f"{LIB}: no {kind} entry at {SLEW} s and {LOAD} F"
    return float(g.get_array("values")[a[0]][b[0]]) * tu


def test_written_rise_and_fall_match_direct_runs(tmp_path):
    assert LIB.is_file(), f"{LIB} is missing"
    rise, fall = direct("rise", tmp_path / "rise"), direct("fall", tmp_path / "fall")
    assert abs(rise - fall) > 0.10 * min(rise, fall), "the edges do not tell a swap apart"
    for kind, sim in (("cell_rise", rise), ("cell_fall", fall)):
        lib = written(kind)
        assert abs(lib - sim) <= max(0.05 * sim, 2e-12), \
            f"{kind} written {lib * 1e12:.2f} ps, direct run {sim * 1e12:.2f} ps"
