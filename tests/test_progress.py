import io

from settle_time import cli


def test_lines_every_fifty_runs():
    out = io.StringIO()
    with cli.Lines(out) as bar:
        for _ in range(cli.Lines.EVERY - 1):
            bar.update()
        assert out.getvalue() == ""
        bar.update()
        assert out.getvalue() == "ngspice runs: 50 done\n"
        bar.update(cli.Lines.EVERY + 3)
    assert out.getvalue().splitlines() == ["ngspice runs: 50 done", "ngspice runs: 103 done",
                                           "ngspice runs: 103 done"]


def test_no_bar_off_a_terminal(monkeypatch):
    monkeypatch.setattr(cli.sys.stderr, "isatty", lambda: False, raising=False)
    assert isinstance(cli.progress(), cli.Lines)
