"""The Liberty writer's checks and clear arcs on made-up tables: they come back from the file
in their groups, and OpenSTA and Yosys read the file cleanly."""
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from settle_time import cells, constraint, kit, liberty
from test_liberty import CAPS, GRID1, GRID2, META, TABLES, CU, TU, sta, tool

TT = kit.corner("tt")
HDR = kit.liberty_header("tt")
GRID = [x * TU for x in HDR.index("CONSTRAINT_4x4", 1)]


def made_up_checks(cell):
    """Made-up tables in seconds, (base + 7 a + b + a b / 3) ps at row a, column b, with a base
    per check, so no two corners of any table are equal."""
    out = {}
    for k, (name, check) in enumerate(sorted(constraint.CHECKS.items())):
        base = 20.0 * k - 30.0
        if check.related:
            values = [[(base + 7 * a + b + a * b / 3) * 1e-12 for b in range(4)] for a in range(4)]
            index_2 = GRID
        else:
            values = [[(base + 60 + 7 * a) * 1e-12] for a in range(4)]
            index_2 = None
        out[name] = constraint.Table(name, check.timing_type, check.table,
                                     constraint.pin_of(cell, check), GRID, index_2, values, 0)
    return out


def made_up_clear(cell):
    """Two arcs, CLK high and CLK low, whose tables differ by a base per arc."""
    return [made_up_clear_arc(cell, "CLK", 0.0), made_up_clear_arc(cell, "!CLK", 37.0)]


def made_up_clear_arc(cell, when, shift):
    values = {cell.q: {}}
    if cell.qn:
        values[cell.qn] = {}
    for k, (pin, kinds) in enumerate(((cell.q, ("cell_fall", "fall_transition")),
                                      (cell.qn, ("cell_rise", "rise_transition")))):
        if pin is None:
            continue
        for j, kind in enumerate(kinds):
            base = 300.0 + 100 * k + 40 * j + shift
            values[pin][kind] = [[(base + 9 * a + b + a * b / 5) * 1e-12 for b in range(7)]
                                 for a in range(7)]
    return {"when": when, "index_1": GRID1, "index_2": GRID2, "values": values}


def write(path, cell=cells.cell("sg13g2_dfrbp_1"), **over):
    tables = TABLES if cell.qn else {cell.q: TABLES["Q"]}
    args = dict(tables=tables, index_1=GRID1, index_2=GRID2, caps=CAPS, meta=META,
                run="test_liberty_checks made-up tables", constraints=made_up_checks(cell),
                clear=made_up_clear(cell))
    args.update(over)
    return liberty.write_liberty(path, cell, TT, **args)


@pytest.fixture
def full(tmp_path):
    return write(tmp_path / "full.lib")


def groups(lib_cell, pin):
    return lib_cell.get_group("pin", pin).get_groups("timing")


def test_checks_come_back(full):
    cell = cells.cell("sg13g2_dfrbp_1")
    lib = parse_liberty(Path(full).read_text())
    c = lib.get_group("cell", cell.name)
    checks = made_up_checks(cell)
    seen = set()
    for pin in ("D", "RESET_B", "CLK"):
        for g in groups(c, pin):
            timing_type = str(g["timing_type"])
            related = str(g["related_pin"]).strip('"')
            for table in ("rise_constraint", "fall_constraint"):
                found = g.get_groups(table)
                if not found:
                    continue
                t = found[0]
                [name] = [n for n, ch in constraint.CHECKS.items()
                          if ch.timing_type == timing_type and ch.table == table
                          and constraint.pin_of(cell, ch) == pin]
                want = np.array(checks[name].values)
                got = g.get_group(table).get_array("values") * TU
                if not constraint.CHECKS[name].related:
                    got = got.T
                    assert related == pin
                else:
                    assert related == "CLK"
                    np.testing.assert_allclose(t.get_array("index_2")[0] * TU, GRID, rtol=1e-6)
                np.testing.assert_allclose(t.get_array("index_1")[0] * TU, GRID, rtol=1e-6)
                np.testing.assert_allclose(got, want, rtol=1e-6, atol=1e-18)
                seen.add(name)
    assert seen == set(constraint.CHECKS)


def test_clear_arcs_come_back(full):
    cell = cells.cell("sg13g2_dfrbp_1")
    c = parse_liberty(Path(full).read_text()).get_group("cell", cell.name)
    for arc in made_up_clear(cell):
        for pin, sense, kind in (("Q", "positive_unate", "clear"),
                                 ("Q_N", "negative_unate", "preset")):
            [g] = [g for g in groups(c, pin) if str(g["related_pin"]).strip('"') == "RESET_B"
                   and str(g["when"]).strip('"') == arc["when"]]
            assert str(g["timing_sense"]) == sense and str(g["timing_type"]) == kind
            level = "0" if arc["when"].startswith("!") else "1"
            assert str(g["sdf_cond"]).strip('"') == f"CLK == 1'b{level}"
            for table, values in arc["values"][pin].items():
                np.testing.assert_allclose(g.get_group(table).get_array("values") * TU, values,
                                           rtol=1e-6)
                np.testing.assert_allclose(g.get_group(table).get_array("index_2")[0] * CU,
                                           GRID2, rtol=1e-6)


def test_comment_states_the_criterion(full):
    text = Path(full).read_text()
    assert "at most 10%\n       over its delay" in text and "Not in this file" not in text
    no_checks = write(Path(full).parent / "bare.lib", constraints=None, clear=None)
    assert "Not in this file: the setup, hold" in Path(no_checks).read_text()


def test_cell_without_q_n(tmp_path):
    cell = cells.cell("sg13g2_dfrbpq_2")
    path = write(tmp_path / "q2.lib", cell=cell)
    c = parse_liberty(Path(path).read_text()).get_group("cell", cell.name)
    assert not c.get_groups("pin", "Q_N")
    assert len(groups(c, "Q")) == 3
    proc, out = sta("read_lib.tcl", LIBERTY_FILE=str(path))
    assert proc.returncode == 0 and not re.search(r"warning|error", out, re.I), out


def test_missing_or_wrong_tables_raise(tmp_path):
    cell = cells.cell("sg13g2_dfrbp_1")
    checks = made_up_checks(cell)
    del checks["removal"]
    with pytest.raises(liberty.LibertyError, match="constraints must be exactly"):
        write(tmp_path / "x.lib", constraints=checks)
    checks = made_up_checks(cell)
    checks["hold_rise"], checks["hold_fall"] = checks["hold_fall"], checks["hold_rise"]
    with pytest.raises(liberty.LibertyError, match="is not hold_rise"):
        write(tmp_path / "x.lib", constraints=checks)
    checks = made_up_checks(cell)
    checks["setup_rise"].values = checks["setup_rise"].values[:3]
    with pytest.raises(liberty.LibertyError, match="4 x 4"):
        write(tmp_path / "x.lib", constraints=checks)
    clear = made_up_clear(cell)
    del clear[1]["values"]["Q_N"]
    with pytest.raises(liberty.LibertyError, match="clear tables are for"):
        write(tmp_path / "x.lib", clear=clear)
    clear = made_up_clear(cell)
    clear[0]["values"]["Q"]["cell_rise"] = clear[0]["values"]["Q"].pop("cell_fall")
    with pytest.raises(liberty.LibertyError, match="must be exactly"):
        write(tmp_path / "x.lib", clear=clear)
    clear = made_up_clear(cell)
    clear[1]["when"] = "CLK"
    with pytest.raises(liberty.LibertyError, match="conditions"):
        write(tmp_path / "x.lib", clear=clear)
    clear = made_up_clear(cell)
    clear[1]["when"] = "D"
    with pytest.raises(liberty.LibertyError, match="is not CLK or !CLK"):
        write(tmp_path / "x.lib", clear=clear)
    with pytest.raises(liberty.LibertyError, match="no clear arc"):
        write(tmp_path / "x.lib", clear=[])


def test_opensta_reads_checks_without_warning(full):
    proc, out = sta("read_lib.tcl", LIBERTY_FILE=str(full))
    assert proc.returncode == 0, out
    assert not re.search(r"warning|error", out, re.I), out
    for arc in ("CLK -> D", "CLK -> RESET_B", "RESET_B -> Q\n", "RESET_B -> Q_N"):
        assert arc in out, arc


def test_yosys_reads_checks(full):
    proc = subprocess.run([tool("yosys"), "-p", f"read_liberty -lib {full}"],
                          capture_output=True, text=True, timeout=120)
    out = proc.stdout + proc.stderr
    assert proc.returncode == 0 and not re.search(r"warning|error", out, re.I), out
