"""Every bad input to settle-time ends in one line that names it, and a non-zero status."""
import pytest

from settle_time import cli, divergence, pincap, spice


def one_line(capsys, argv, monkeypatch=None):
    try:
        status = cli.main(argv)
    except SystemExit as e:
        status = e.code
    out = capsys.readouterr()
    lines = out.err.strip().splitlines()
    assert len(lines) == 1, out.err
    assert "Traceback" not in out.err
    return status, lines[0]


def test_bare_command_names_the_commands(capsys):
    status, line = one_line(capsys, [])
    assert status == 2 and "a command is needed: run, tables, grids, mtbf, delay" in line


@pytest.mark.parametrize("value,says", [("-1", "at least 1, not -1"), ("0", "at least 1, not 0"),
                                        ("x", "whole number, not 'x'")])
def test_jobs(capsys, value, says):
    status, line = one_line(capsys, ["run", "--jobs", value])
    assert status == 2 and line.startswith("settle-time run: argument --jobs") and says in line


def test_unknown_command(capsys):
    status, line = one_line(capsys, ["nokit"])
    assert status == 2 and "invalid choice: 'nokit'" in line


def test_missing_argument(capsys):
    status, line = one_line(capsys, ["mtbf", "--tc", "5ns"])
    assert status == 2 and line == "settle-time mtbf: the following arguments are required: --td"


def test_config_with_an_unknown_corner(capsys, tmp_path):
    text = cli.config.default_path().read_text().replace('corners = ["tt"]', 'corners = ["nokit"]')
    path = tmp_path / "c.toml"
    path.write_text(text)
    status, line = one_line(capsys, ["run", str(path)])
    assert status == 2 and line.startswith("settle-time run: ") and "nokit" in line


@pytest.mark.parametrize("root,says", [(None, "PDK_ROOT is not set"), ("/nokit", "kit file missing")])
def test_pdk_root_unset_or_wrong(capsys, monkeypatch, root, says):
    if root is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", root)
    status, line = one_line(capsys, ["run", "--jobs", "1"])
    assert status == 2 and line.startswith("settle-time run: ") and says in line


@pytest.mark.parametrize("error", [divergence.DivergenceError, pincap.PincapError,
                                   spice.SpiceError])
def test_failed_run_ends_in_one_line(capsys, monkeypatch, error):
    def fail(*args, **kwargs):
        raise error("ngspice run nokit/deck.sp failed: made up")
    monkeypatch.setattr(cli.flow, "characterise", fail)
    status, line = one_line(capsys, ["run", "--jobs", "1"])
    assert status == 1 and line == "settle-time run: ngspice run nokit/deck.sp failed: made up"


def test_tables_needs_cell_corner_and_out(capsys):
    status, line = one_line(capsys, ["tables", "--cell", "sg13g2_dfrbpq_2", "--corner", "tt"])
    assert status == 2 and "--out" in line
    status, line = one_line(capsys, ["tables", "--cell", "nokit_cell", "--corner", "tt",
                                     "--out", "x.json"])
    assert status == 2 and "nokit_cell" in line
