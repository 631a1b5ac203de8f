"""The Liberty writer (settle_time.liberty) on made-up tables: it parses, gives back every value,
and OpenSTA and Yosys read it cleanly. A check whose tool is missing fails; it never skips."""
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from settle_time import cells, kit, liberty


ROOT = Path(__file__).resolve().parents[1]
CELL = cells.cell("sg13g2_dfrbp_1")
TT = kit.corner("tt")
HDR = kit.liberty_header("tt")
TU, CU = HDR.time_unit_s, HDR.cap_unit_f
GRID1 = [x * TU for x in HDR.index(liberty.TEMPLATE, 1)]
GRID2 = [x * CU for x in HDR.index(liberty.TEMPLATE, 2)]

CAPS = {"CLK": {"rise": 3.749e-15, "fall": 3.6123e-15},
        "D": {"rise": 1.7204e-15, "fall": 1.7311e-15},
        "RESET_B": {"rise": 3.7725e-15, "fall": 3.7639e-15}}
META = {"tau_rise": 17.34567e-12, "tau_fall": 18.12345e-12, "tw_rise": 1.2345678e-12,
        "tw_fall": 2.3456789e-12, "knee_rise": 63.09573e-15, "knee_fall": 39.81072e-15,
        "clock_slew": 18.6e-12, "data_slew": 96.6e-12, "load": 23.4e-15,
        "dt_b_rise": 93.740894313156662e-12, "dt_b_fall": -97.518832912345678e-12}


def made_up_tables():
    """Made-up 7x7 tables in seconds: value (base + 10 a + b + a b / 7) ps at index_1 row a,
    index_2 column b, a distinct base for each pin and arc, so every corner of every table
    differs and a transposed or flipped table cannot give the same values."""
    out = {}
    for k, pin in enumerate(("Q", "Q_N")):
        out[pin] = {}
        for j, arc in enumerate(liberty.ARCS):
            base = 100.0 + 200.0 * k + 50.0 * j
            out[pin][arc] = [[(base + 10 * a + b + a * b / 7) * 1e-12 for b in range(7)]
                             for a in range(7)]
    return out


TABLES = made_up_tables()


def write(path, **over):
    args = dict(tables=TABLES, index_1=GRID1, index_2=GRID2, caps=CAPS, meta=META,
                run="test_liberty made-up tables")
    args.update(over)
    return liberty.write_liberty(path, CELL, TT, **args)


def parsed(path):
    lib = parse_liberty(Path(path).read_text())
    cell = lib.get_group("cell", CELL.name)
    return lib, cell


def arc_tables(cell, pin):
    g = cell.get_group("pin", pin)
    timing = g.get_groups("timing")
    assert len(timing) == 1
    return timing[0]


@pytest.fixture
def on_grid(tmp_path):
    return write(tmp_path / "on_grid.lib")


@pytest.fixture
def off_grid(tmp_path):
    return write(tmp_path / "off_grid.lib", index_1=[x * 1.5 for x in GRID1],
                 index_2=[x * 0.5 for x in GRID2], meta=None)


def test_tables_come_back(on_grid):
    lib, cell = parsed(on_grid)
    assert str(lib.args[0]) == f"settle_time_{CELL.name}_tt"
    for pin in ("Q", "Q_N"):
        t = arc_tables(cell, pin)
        assert str(t["related_pin"]).strip('"') == "CLK"
        assert str(t["timing_type"]) == "rising_edge"
        assert str(t["timing_sense"]) == "non_unate"
        for arc in liberty.ARCS:
            g = t.get_group(arc)
            assert str(g.args[0]) == liberty.TEMPLATE
            assert g.get_attribute("index_1") is None, "on the template grid, no own index"
            got = g.get_array("values") * TU
            want = np.array(TABLES[pin][arc])
            np.testing.assert_allclose(got, want, rtol=1e-6, atol=0)


def test_off_grid_tables_carry_their_index(off_grid):
    _, cell = parsed(off_grid)
    for pin in ("Q", "Q_N"):
        t = arc_tables(cell, pin)
        for arc in liberty.ARCS:
            g = t.get_group(arc)
            assert str(g.args[0]) == liberty.TEMPLATE
            np.testing.assert_allclose(g.get_array("index_1")[0] * TU, [x * 1.5 for x in GRID1], rtol=1e-6)
            np.testing.assert_allclose(g.get_array("index_2")[0] * CU, [x * 0.5 for x in GRID2], rtol=1e-6)
            np.testing.assert_allclose(g.get_array("values") * TU, TABLES[pin][arc], rtol=1e-6)


def test_caps_and_cell(on_grid):
    lib, cell = parsed(on_grid)
    assert float(cell["area"]) == pytest.approx(kit.cell_area(CELL.name), rel=1e-9)
    ff = cell.get_group("ff")
    assert [str(a) for a in ff.args] == ["IQ", "IQN"]
    for k, v in CELL.group.items():
        assert str(ff[k]).strip('"') == v
    for pin, c in CAPS.items():
        g = cell.get_group("pin", pin)
        assert str(g["direction"]) == "input"
        assert float(g["rise_capacitance"]) * CU == pytest.approx(c["rise"], rel=1e-6)
        assert float(g["fall_capacitance"]) * CU == pytest.approx(c["fall"], rel=1e-6)
        assert float(g["capacitance"]) * CU == pytest.approx(0.5 * (c["rise"] + c["fall"]), rel=1e-6)
    assert str(cell.get_group("pin", "CLK")["clock"]) == "true"
    assert str(cell.get_group("pin", "D")["nextstate_type"]) == "data"
    for pin, fn in (("Q", "IQ"), ("Q_N", "IQN")):
        assert str(cell.get_group("pin", pin)["function"]).strip('"') == fn


def test_header_from_kit(on_grid):
    lib, _ = parsed(on_grid)
    for k in liberty.THRESHOLDS + liberty.NOMINAL:
        assert float(lib[k]) == float(HDR.attributes[k])
    assert str(lib["delay_model"]) == "table_lookup"
    oc = lib.get_group("operating_conditions")
    assert float(oc["voltage"]) == TT.vdd and float(oc["temperature"]) == TT.temp
    t = lib.get_group("lu_table_template", liberty.TEMPLATE)
    np.testing.assert_allclose(t.get_array("index_1")[0], HDR.index(liberty.TEMPLATE, 1))
    np.testing.assert_allclose(t.get_array("index_2")[0], HDR.index(liberty.TEMPLATE, 2))
    text = Path(on_grid).read_text()
    assert "settle_time.liberty" in text and "test_liberty made-up tables" in text
    assert "mos_tt" in text


def test_metastability_attributes(on_grid):
    lib, cell = parsed(on_grid)
    defines = {d.attribute_name: (d.group_name, d.attribute_type) for d in lib.defines}
    for key, (attr, kind) in liberty.META.items():
        assert defines[attr] == ("cell", "float")
        scale = TU if kind == "time" else CU
        assert float(cell[attr]) * scale == pytest.approx(META[key], rel=1e-6)


def test_balance_point_at_full_precision(on_grid):
    """dt_b goes out at 17 digits: a 1e-20 s offset from it must survive the round trip. A
    negative dt_b (data after the clock) is a number like any other."""
    got = liberty.read_metastability(on_grid)
    for key in liberty.BALANCE:
        assert abs(got[key] - META[key]) < 1e-25, key


def test_metastability_read_back(on_grid):
    got = liberty.read_metastability(on_grid)
    assert set(got) == set(META) and set(liberty.BALANCE) <= set(META)
    for key, value in META.items():
        assert got[key] == pytest.approx(value, rel=1e-7), key


def test_metastability_read_fails_without_an_attribute(tmp_path, on_grid):
    text = Path(on_grid).read_text()
    cut = tmp_path / "cut.lib"
    cut.write_text("\n".join(line for line in text.splitlines()
                             if not line.strip().startswith("metastability_knee_fall")) + "\n")
    with pytest.raises(liberty.LibertyError, match="metastability_knee_fall"):
        liberty.read_metastability(cut)


def test_metastability_read_fails_on_a_missing_or_garbled_file(tmp_path, on_grid):
    with pytest.raises(liberty.LibertyError, match="missing"):
        liberty.read_metastability(tmp_path / "none.lib")
    bad = tmp_path / "bad.lib"
    bad.write_text(Path(on_grid).read_text()[:-40])
    with pytest.raises(liberty.LibertyError, match="not readable"):
        liberty.read_metastability(bad)


def test_no_meta_writes_no_metastability(off_grid):
    lib, cell = parsed(off_grid)
    assert not lib.defines
    assert not [a for a in cell.attributes if a.name.startswith("metastability")]
    assert "metastability" not in Path(off_grid).read_text()


def test_missing_table_raises(tmp_path):
    tables = {p: dict(a) for p, a in TABLES.items()}
    del tables["Q_N"]["fall_transition"]
    with pytest.raises(liberty.LibertyError, match="Q_N: no table fall_transition"):
        write(tmp_path / "x.lib", tables=tables)
    with pytest.raises(liberty.LibertyError, match="tables are for"):
        write(tmp_path / "x.lib", tables={"Q": TABLES["Q"]})


def test_bad_shape_and_missing_cap_raise(tmp_path):
    tables = {p: dict(a) for p, a in TABLES.items()}
    tables["Q"]["cell_rise"] = [r[:6] for r in tables["Q"]["cell_rise"]]
    with pytest.raises(liberty.LibertyError, match="index_1 x index_2 is 7 x 7"):
        write(tmp_path / "x.lib", tables=tables)
    with pytest.raises(liberty.LibertyError, match="RESET_B"):
        write(tmp_path / "x.lib", caps={k: v for k, v in CAPS.items() if k != "RESET_B"})
    tables = {p: dict(a) for p, a in TABLES.items()}
    tables["Q"]["cell_fall"] = [[float("nan")] * 7] * 7
    with pytest.raises(liberty.LibertyError, match="not finite"):
        write(tmp_path / "x.lib", tables=tables)


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH: this check cannot run"
    return path


def sta(script, **env):
    proc = subprocess.run([tool("sta"), "-no_splash", "-exit", str(ROOT / "sta" / script)],
                          env={**os.environ, **env}, capture_output=True, text=True, timeout=120)
    return proc, proc.stdout + proc.stderr


@pytest.mark.parametrize("which", ["on_grid", "off_grid"])
def test_opensta_reads_without_warning(which, request):
    path = request.getfixturevalue(which)
    proc, out = sta("read_lib.tcl", LIBERTY_FILE=str(path))
    assert proc.returncode == 0, out
    assert not re.search(r"warning|error", out, re.I), out
    assert f"read library settle_time_{CELL.name}_tt" in out
    assert "CLK -> Q\n" in out and "CLK -> Q_N\n" in out


def test_opensta_looks_up_the_tables(on_grid, tmp_path):
    """OpenSTA's delay calculation at a grid point gives back that table entry: index_1 is the
    clock transition and index_2 the load, not the other way round."""
    v = tmp_path / "top.v"
    v.write_text("module top (clk, d, rst_n, q, qn);\n  input clk, d, rst_n;\n  output q, qn;\n"
                 f"  {CELL.name} ff (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q), .Q_N(qn));\n"
                 "endmodule\n")
    a, b = 2, 3
    for pin, port in (("Q", "q"), ("Q_N", "qn")):
        proc, out = sta("dcalc.tcl", LIBERTY_FILE=str(on_grid), VERILOG_FILE=str(v), TOP="top",
                        INSTANCE="ff", CLOCK_PORT="clk", OUT_PORT=port, CLOCK_PIN="CLK",
                        OUT_PIN=pin, CLOCK_SLEW=repr(GRID1[a] / TU), LOAD=repr(GRID2[b] / CU))
        assert proc.returncode == 0, out
        assert not re.search(r"warning|error", out, re.I), out
        rise, fall = out.split("CLK ^ -> " + pin + " v")
        assert f"CLK ^ -> {pin} ^" in rise
        for part, delay, slew in ((rise, "cell_rise", "rise_transition"),
                                  (fall, "cell_fall", "fall_transition")):
            d = float(re.search(r"^Delay = (\S+)", part, re.M).group(1))
            s = float(re.search(r"^Slew = (\S+)", part, re.M).group(1))
            assert d * TU == pytest.approx(TABLES[pin][delay][a][b], rel=1e-6)
            assert s * TU == pytest.approx(TABLES[pin][slew][a][b], rel=1e-6)


@pytest.mark.parametrize("which", ["on_grid", "off_grid"])
def test_yosys_reads(which, request):
    path = request.getfixturevalue(which)
    proc = subprocess.run([tool("yosys"), "-p", f"read_liberty -lib {path}"],
                          capture_output=True, text=True, timeout=120)
    out = proc.stdout + proc.stderr
    assert proc.returncode == 0, out
    assert not re.search(r"warning|error", out, re.I), out
    assert "Imported 1 cell types from liberty file." in out


def test_yosys_maps_a_reset_flop_to_the_cell(on_grid, tmp_path):
    """Yosys reads the ff group: dfflibmap takes the cell for a flop with active-low reset."""
    v = tmp_path / "sync2.v"
    v.write_text("module sync2 (input clk, input rst_n, input a, output reg q);\n"
                 "  reg m;\n"
                 "  always @(posedge clk or negedge rst_n)\n"
                 "    if (!rst_n) begin m <= 1'b0; q <= 1'b0; end\n"
                 "    else begin m <= a; q <= m; end\n"
                 "endmodule\n")
    proc = subprocess.run([tool("yosys"), "-p", f"read_verilog {v}; synth -top sync2; "
                           f"dfflibmap -liberty {on_grid}; stat"],
                          capture_output=True, text=True, timeout=120)
    out = proc.stdout + proc.stderr
    assert proc.returncode == 0, out
    assert f"cell {CELL.name} (noninv, pins=5" in out and "direct match for cell type $_DFF_PN0_" in out
    stat = out.split("Executing DFFLIBMAP pass")[-1]
    assert re.search(rf"^\s+2\s+{CELL.name}$", stat, re.M), stat
    assert not re.search(r"^\s+\d+\s+\$_DFF", stat, re.M), stat
