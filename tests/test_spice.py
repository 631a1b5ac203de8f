"""The runner's reading of ngspice logs and data: anything garbled or missing fails."""
from pathlib import Path

import numpy as np
import pytest

from settle_time import spice


def test_error_lines_void_a_run():
    for line in ("Error: no such vector tcq", "Warning from checkvalid: vector x is not valid",
                 "doAnalyses: TRAN:  Timestep too small; time = 3e-09",
                 "tran simulation(s) aborted", "meas tcq failed!"):
        with pytest.raises(spice.SpiceError, match="failed"):
            spice.check_log(f"ok\n{line}\nmore", Path("deck.sp"))


def test_completed_gmin_stepping_passes_and_failed_does_not():
    spice.check_log("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n",
                    Path("deck.sp"))
    with pytest.raises(spice.SpiceError):
        spice.check_log("Warning: Dynamic gmin stepping failed\n", Path("deck.sp"))


def test_expected_line_passes():
    spice.check_log("Error: measure tcq failed (expected)\n", Path("d"), expected=(r"measure tcq",))


def test_garbled_value_line():
    assert spice.printed("k = 3.5\nvq = 1.2e+00\n")["vq"] == [1.2]
    with pytest.raises(spice.SpiceError, match="garbled value line"):
        spice.printed("tcq = 2.0e-1O\n")


def test_wrdata_blocks_and_garbled_line(tmp_path):
    f = tmp_path / "runs.txt"
    f.write_text(" time v(q)\n 0 0\n 1e-9 1.2\n time v(q)\n 0 1.2\n 1e-9 0\n")
    blocks = spice.read_wrdata(f)
    assert len(blocks) == 2 and blocks[1]["v(q)"].tolist() == [1.2, 0.0]
    f.write_text(" time v(q)\n 0 0\n 1e-9\n")
    with pytest.raises(spice.SpiceError, match="garbled data line"):
        spice.read_wrdata(f)
    f.write_text(" time v(q)\n 0 0\n 1e-9 x\n")
    with pytest.raises(spice.SpiceError, match="garbled data line"):
        spice.read_wrdata(f)


def test_crossings_rise_and_fall():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 1.0])
    assert spice.crossings(t, v, 0.25, "rise").tolist() == [0.25, 2.25]
    assert spice.crossings(t, v, 0.25, "fall").tolist() == [1.75]
    with pytest.raises(spice.SpiceError, match="never crosses"):
        spice.first_crossing(t, v, 2.0, "rise", 0.0, "Q")


def test_template_placeholder_missing():
    with pytest.raises(spice.SpiceError, match="no value for placeholder"):
        spice.render("balance.sp", cell="x")


def test_jobs_setting(monkeypatch):
    monkeypatch.setenv("SETTLE_TIME_JOBS", "3")
    assert spice.default_workers() == 3
    monkeypatch.setenv("SETTLE_TIME_JOBS", "0")
    with pytest.raises(ValueError):
        spice.default_workers()
