"""The run configuration: the embedded default, and a garbled or missing input fails."""
import pytest

from settle_time import config

GOOD = """cells = ["sg13g2_dfrbp_1"]
corners = ["tt"]
clock_period_ns = 5.0
clock_high_ns = 2.5
data_period_ns = 7.519
stages = 2
chain = ["sg13g2_dfrbp_1", "sg13g2_dfrbp_1"]
load_ff = 5.0
clock_slew_ps = 18.6
data_slew_ps = 18.6
downstream_delay_ns = 1.0
receiver = "sg13g2_dfrbp_1"
"""


def write(tmp_path, text):
    p = tmp_path / "c.toml"
    p.write_text(text)
    return p


def test_embedded_default():
    c = config.load(None)
    assert c.cells == ("sg13g2_dfrbp_1",) and c.corners == ("tt",)
    assert c.clock_slew == pytest.approx(18.6e-12) and c.load == pytest.approx(5e-15)
    assert c.clock_high == pytest.approx(c.clock_period / 2)
    assert c.downstream == pytest.approx(1e-9) and c.receiver == "sg13g2_dfrbp_1"


def test_good_file(tmp_path):
    c = config.load(write(tmp_path, GOOD))
    assert c.stages == 2 and c.clock_period == pytest.approx(5e-9)
    assert c.downstream == pytest.approx(1e-9)
    assert c.receiver == "sg13g2_dfrbp_1" and c.receiver_setup is None
    assert c.clock_high == pytest.approx(2.5e-9)
    just = config.load(write(tmp_path, GOOD.replace("clock_high_ns = 2.5", "clock_high_ns = 4.999")))
    assert just.clock_high == pytest.approx(4.999e-9)


@pytest.mark.parametrize("old,new,msg", [
    ('corners = ["tt"]', 'corners = ["nokit"]', "nokit"),
    ('cells = ["sg13g2_dfrbp_1"]', 'cells = ["nokit_dff"]', "nokit_dff"),
    ("stages = 2", "stages = 0", "stages"),
    ("stages = 2", "stages = 3", "chain names 2 cells for 3 stages"),
    ("load_ff = 5.0", "load_ff = 0", "load_ff"),
    ("load_ff = 5.0", 'load_ff = "5"', "load_ff"),
    ("data_slew_ps = 18.6", "", "data_slew_ps is missing"),
    ("clock_high_ns = 2.5", "", "clock_high_ns is missing"),
    ("clock_high_ns = 2.5", "clock_high_ns = 5.0", "must be less than clock_period_ns"),
    ("clock_high_ns = 2.5", "clock_high_ns = 0", "clock_high_ns must be a positive"),
    ("load_ff = 5.0", "load_ff = 5.0\nloads = 1", "unknown key"),
    ("stages = 2", "stages = = 2", "c.toml"),
    ("downstream_delay_ns = 1.0", "", "downstream_delay_ns is missing"),
    ("downstream_delay_ns = 1.0", "downstream_delay_ns = -0.001", "at least 0, not -0.001"),
    ("downstream_delay_ns = 1.0", 'downstream_delay_ns = "1"', "at least 0"),
    ("downstream_delay_ns = 1.0", "downstream_delay_ns = inf", "at least 0, not inf"),
    ('receiver = "sg13g2_dfrbp_1"', "", "not neither"),
    ('receiver = "sg13g2_dfrbp_1"', 'receiver = "sg13g2_dfrbp_1"\nreceiver_setup_ns = 0.1',
     "not receiver and receiver_setup_ns"),
    ('receiver = "sg13g2_dfrbp_1"', 'receiver = "nokit_dff"', "receiver: cell 'nokit_dff'"),
    ('receiver = "sg13g2_dfrbp_1"', "receiver = 1", "receiver must be a cell name"),
    ('receiver = "sg13g2_dfrbp_1"', 'receiver_setup_ns = "x"', "receiver_setup_ns must be a number"),
    ('receiver = "sg13g2_dfrbp_1"', "receiver_setup_ns = nan", "receiver_setup_ns must be a number"),
])
def test_garbled_or_missing(tmp_path, old, new, msg):
    assert old in GOOD
    with pytest.raises(config.ConfigError, match=msg) as e:
        config.load(write(tmp_path, GOOD.replace(old, new)))
    assert "\n" not in str(e.value)


def test_receiving_limits(tmp_path):
    zero = config.load(write(tmp_path, GOOD.replace("downstream_delay_ns = 1.0",
                                                    "downstream_delay_ns = 0")))
    assert zero.downstream == 0.0
    # a receiver's setup can be negative
    port = config.load(write(tmp_path, GOOD.replace('receiver = "sg13g2_dfrbp_1"',
                                                    "receiver_setup_ns = -0.05")))
    assert port.receiver is None and port.receiver_setup == pytest.approx(-0.05e-9)
    other = config.load(write(tmp_path, GOOD.replace('receiver = "sg13g2_dfrbp_1"',
                                                     'receiver = "sg13g2_dfrbpq_2"')))
    assert other.receiver == "sg13g2_dfrbpq_2" and other.chain == ("sg13g2_dfrbp_1",) * 2


def test_missing_file(tmp_path):
    with pytest.raises(config.ConfigError, match="configuration file missing"):
        config.load(tmp_path / "none.toml")
