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


def test_good_file(tmp_path):
    c = config.load(write(tmp_path, GOOD))
    assert c.stages == 2 and c.clock_period == pytest.approx(5e-9)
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
])
def test_garbled_or_missing(tmp_path, old, new, msg):
    with pytest.raises(config.ConfigError, match=msg):
        config.load(write(tmp_path, GOOD.replace(old, new)))


def test_missing_file(tmp_path):
    with pytest.raises(config.ConfigError, match="configuration file missing"):
        config.load(tmp_path / "none.toml")
