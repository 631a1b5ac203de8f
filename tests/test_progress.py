import io

from settle_time import cli


def test_lines_every_fifty_jobs_with_the_total():
    out = io.StringIO()
    with cli.Lines(out) as bar:
        bar.grow(120)
        for _ in range(cli.Lines.EVERY - 1):
            bar.update()
        assert out.getvalue() == ""
        bar.update()
        assert out.getvalue() == "ngspice jobs: 50 of 120 done\n"
        bar.grow(10)
        bar.update(cli.Lines.EVERY + 3)
    assert out.getvalue().splitlines() == ["ngspice jobs: 50 of 120 done",
                                           "ngspice jobs: 103 of 130 done",
                                           "ngspice jobs: 103 of 130 done"]


def test_no_bar_off_a_terminal(monkeypatch):
    monkeypatch.setattr(cli.sys.stderr, "isatty", lambda: False, raising=False)
    assert isinstance(cli.progress(), cli.Lines)


def test_the_bar_total_grows():
    bar = cli.Bar(total=0, file=io.StringIO(), disable=False)
    bar.grow(5)
    bar.grow(3)
    assert bar.total == 8
    bar.close()
