"""Medians, worst picks and failures of the kit-median report, on hand-written reference CSVs."""
from pathlib import Path

import pytest

from settle_time import report

CASES = Path(__file__).resolve().parent / "cases" / "report"


def pooled(rows, cell, kind):
    [row] = [s for s in rows if s.cell == cell and s.kind == kind]
    return row


@pytest.fixture(scope="module")
def good():
    return report.summaries(report.read(CASES / "good" / "models" / "reference.tt.csv"))


# Medians
def test_median_even_count_is_mean_of_middle_two(good):
    assert pooled(good, "cell_a", "delays_slews").median_pct == pytest.approx(6.0)
    assert pooled(good, "cell_a", "constraints").median_pct == pytest.approx(10.0)


def test_median_odd_count(good):
    row = pooled(good, "cell_c", "delays_slews")
    assert row.count == 3 and row.median_pct == pytest.approx(5.0)
    assert pooled(good, "all", "delays_slews").median_pct == pytest.approx(5.0)


# Worst picks
def test_worst_in_both_orders(good):
    first_small = pooled(good, "cell_a", "delays_slews")
    first_large = pooled(good, "cell_b", "delays_slews")
    assert first_small.worst_pct == pytest.approx(-7.0) and "cell_fall" in first_small.worst_at
    assert first_large.worst_pct == pytest.approx(-7.0) and "rise_transition" in first_large.worst_at
    assert pooled(good, "cell_c", "delays_slews").worst_pct == pytest.approx(7.0)


def test_negative_kit_hold_reads_positive_when_ours_is_larger():
    points = report.read(CASES / "good" / "models" / "reference.tt.csv")
    [hold] = [p for p in points if p.timing_type == "hold_rising"]
    assert hold.kind == "constraints" and 100 * hold.error == pytest.approx(10.0)
    assert pooled(report.summaries(points), "cell_a", "constraints").worst_pct == pytest.approx(-25.0)


# Placing rows
@pytest.mark.parametrize("timing_type,table,kind", [
    ("rising_edge", "cell_rise", "delays_slews"), ("", "fall_transition", "delays_slews"),
    ("setup_falling", "rise_constraint", "constraints"), ("removal_rising", "fall_constraint", "constraints"),
    ("min_pulse_width", "constraint_high", "constraints"), ("non_seq_hold_rising", "rise_constraint", "constraints")])
def test_kind(timing_type, table, kind):
    assert report.kind(timing_type, table) == kind


@pytest.mark.parametrize("case,says", [
    ("unknown_kind", "reference.tt.csv:3: cannot place table 'rise_constraint' with timing_type 'rising_edge'"),
    ("delay_under_setup", "a cell_rise table under constraint timing_type 'setup_rising'"),
    ("garbled", "reference.tt.csv:3: own_ps is '10.5.1', not a number"),
    ("zero_kit", "kit_ps is 0"),
    ("empty", "the file is empty"),
    ("no_csv", "no reference.CORNER.csv"),
    ("nothing_here", "no such folder")])
def test_bad_input_fails(case, says, tmp_path, capsys):
    status = report.main([str(CASES / case), "--out", str(tmp_path)])
    err = capsys.readouterr().err.strip().splitlines()
    assert status == 1 and len(err) == 1 and says in err[0]
    assert not list(tmp_path.iterdir())


def test_missing_file():
    with pytest.raises(report.ReportError, match="no such file"):
        report.read(CASES / "good" / "models" / "reference.ff.csv")


# Outputs
def test_outputs_and_same_png_bytes(tmp_path, capsys):
    for out in ("one", "two"):
        assert report.main([str(CASES / "good"), "--out", str(tmp_path / out)]) == 0
    summary = capsys.readouterr().out
    assert "report.json has no time or commit" in summary
    assert "| tt | delays and slews | 7 | 5.0000 | -7.0000 | 6.0000 |" in summary
    assert "| ss | constraints | 0 | - | - | - |" in summary

    for corner in ("tt", "ss"):
        png = (tmp_path / "one" / f"kit_median_{corner}.png").read_bytes()
        assert png.startswith(b"\x89PNG") and png == (tmp_path / "two" / f"kit_median_{corner}.png").read_bytes()
        assert int.from_bytes(png[16:20], "big") == 1000 and int.from_bytes(png[20:24], "big") == 420
    lines = (tmp_path / "one" / "kit_median_tt.csv").read_text().splitlines()
    assert lines[0] == "cell,kind,count,median_error_pct,worst_error_pct,worst_at"
    assert "cell_a,constraints,4,10.0000,-25.0000,RESET_B min_pulse_width rise_constraint []" in lines


def test_finer_kinds():
    def point(timing_type, table):
        return report.Point("c", "A-B", timing_type, table, "0 0", 1.0, 1.0,
                            report.kind(timing_type, table))
    assert report.group(point("setup_rising", "rise_constraint")) == "constraints/setup"
    assert report.group(point("hold_rising", "fall_constraint")) == "constraints/hold"
    assert report.group(point("min_pulse_width", "fall_constraint")) == "constraints/pulse_width"
    assert report.group(point("rising_edge", "cell_rise")) == "delays_slews/clock"
    assert report.group(point("clear", "cell_fall")) == "delays_slews/clear"
    rows = report.summaries([point("setup_rising", "rise_constraint"),
                             point("hold_rising", "rise_constraint")])
    assert {s.kind for s in rows} == {"constraints", "constraints/setup", "constraints/hold"}
