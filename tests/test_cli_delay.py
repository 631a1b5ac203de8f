"""settle-time delay on the committed tt model: its printed lines, and every bad input ending in
one line that names it."""

import pytest

from settle_time import calc, cli

from test_cli_errors import one_line
from test_calc import MODEL

BASE = ["delay", "--cell", "sg13g2_dfrbp_1", "--corner", "tt", "--edge", "rise"]


def lines(capsys, argv):
    assert cli.main(argv) == 0
    return dict(line.split(" = ", 1) for line in capsys.readouterr().out.splitlines())


def test_far_and_law_lines(capsys):
    m = calc.read_model(MODEL)
    e = m.edges["rise"]
    far = lines(capsys, BASE + ["--dt", f"{(e.dt_b + 1e-9) * 1e12!r}ps"])
    assert far["region"] == "nldm" and far["q_final"] == "1" and far["balance"] == "characterised"
    tcq0 = m.tables.tcq0("rise", m.char.clock_slew, m.char.load)
    assert float(far["tcq_ps"]) == pytest.approx(tcq0 * 1e12, rel=1e-6)
    d = e.offset[2][0]
    law = lines(capsys, BASE + ["--dt", f"{(e.dt_b + d) * 1e12!r}ps", "--high", "2.5ns"])
    assert law["region"] == "law" and float(law["delta_s"]) == pytest.approx(d, rel=1e-3)
    assert float(law["tcq_ps"]) == pytest.approx(calc.delay(m, "rise", e.dt_b + d).tcq * 1e12, rel=1e-6)


def test_keep_prints_none(capsys):
    m = calc.read_model(MODEL)
    assert cli.main(BASE + [f"--dt={(m.edges['rise'].dt_b - 1e-12) * 1e12!r}ps"]) == 0
    out = capsys.readouterr()
    assert "tcq_ps = none" in out.out and "region = keep" in out.out and "q_final = 0" in out.out
    assert "keeps its old value" in out.err


@pytest.mark.parametrize("change,says", [
    ({"--cell": "sg13g2_nokit_1"}, "cell 'sg13g2_nokit_1' has no method yet"),
    ({"--corner": "nokit"}, "nokit"),
    ({"--dt": "12.3 parsecs"}, "--dt: cannot read '12.3 parsecs'"),
    ({"--load": "-5fF"}, "--load must be positive"),
    ({"--load": "5pV"}, "--load: cannot read '5pV'"),
    ({"--edge": "up"}, "--edge must be rise or fall"),
    ({"--clock-slew": "3ns"}, "clock slew 3000 ps lies outside the characterised 18.6 to 2507 ps"),
    ({"--lib-dir": "nokit"}, "calculator model missing: nokit/tt/sg13g2_dfrbp_1.calc.json"),
])
def test_bad_input_names_itself(capsys, change, says):
    args = {"--cell": "sg13g2_dfrbp_1", "--corner": "tt", "--edge": "rise", "--dt": "1ns"}
    args.update(change)
    argv = ["delay"] + [f"{k}={v}" for k, v in args.items()]
    status, line = one_line(capsys, argv)
    assert status == 2 and line.startswith("settle-time delay: ") and says in line, line


def test_missing_argument(capsys):
    status, line = one_line(capsys, ["delay", "--cell", "sg13g2_dfrbp_1"])
    assert status == 2 and "required: --corner, --edge" in line
    status, line = one_line(capsys, BASE)
    assert status == 2 and line == "settle-time delay: give either --dt or --delta"
    status, line = one_line(capsys, BASE + ["--dt", "1ns", "--delta", "1fs"])
    assert status == 2 and line == "settle-time delay: give either --dt or --delta"


def test_delta_is_from_the_balance_point(capsys):
    m = calc.read_model(MODEL)
    e = m.edges["fall"]
    by_delta = lines(capsys, BASE[:-1] + ["fall", "--delta", "1fs"])
    assert float(by_delta["delta_s"]) == 1e-15
    assert float(by_delta["tcq_ps"]) == pytest.approx(calc.delay(m, "fall", delta=1e-15).tcq * 1e12, rel=1e-7)
    assert by_delta["region"] == "law" and by_delta["q_final"] == "0"


def test_a_high_time_shorter_than_the_settling_raises(capsys):
    e = calc.read_model(MODEL).edges["rise"]
    status, line = one_line(capsys, BASE + ["--dt", f"{(e.dt_b + 1e-19) * 1e12!r}ps", "--high", "0.5ns"])
    assert status == 2 and "the slave segment of the law is not built" in line
