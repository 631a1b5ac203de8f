"""The kit: corners, the shipped header, the LEF area and missing files."""
import pytest

from settle_time import kit


def test_corners_match_the_locked_spec():
    assert (kit.corner("tt").vdd, kit.corner("tt").temp) == (1.2, 25.0)
    assert (kit.corner("ss").vdd, kit.corner("ss").temp) == (1.08, 125.0)
    assert (kit.corner("ff").vdd, kit.corner("ff").temp) == (1.32, -40.0)


def test_unknown_corner_names_itself():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.corner("nokit")


def test_header_of_the_shipped_liberty():
    h = kit.liberty_header("tt")
    assert h.time_unit_s == 1e-9 and h.cap_unit_f == 1e-12
    assert h.threshold("input_threshold_pct_rise") == 0.5
    assert (h.threshold("slew_lower_threshold_pct_fall"), h.threshold("slew_upper_threshold_pct_fall")) == (0.2, 0.8)
    assert len(h.index("TIMING_DELAY_7x7ds1", 1)) == 7 and len(h.index("TIMING_DELAY_7x7ds1", 2)) == 7
    assert h.operating_conditions["voltage"] == 1.2


def test_unknown_template_raises():
    with pytest.raises(kit.KitError, match="NO_SUCH"):
        kit.liberty_header("tt").index("NO_SUCH", 1)


def test_missing_kit_file_names_it(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="kit file missing: standard-cell CDL"):
        kit.cdl_path()
    with pytest.raises(kit.KitError, match="shipped Liberty of corner ss"):
        kit.shipped_liberty_path(kit.corner("ss"))


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.pdk_root()


def test_cell_area_from_lef():
    assert kit.cell_area("sg13g2_dfrbp_1") == pytest.approx(13.92 * 3.78, rel=1e-12)
    with pytest.raises(kit.KitError, match="not in the kit's LEF"):
        kit.cell_area("nokit_dff")


@pytest.mark.parametrize("text, seconds", [('"1ns"', 1e-9), ("1ps", 1e-12), ("10ps", 1e-11)])
def test_time_unit(text, seconds):
    assert kit.time_unit_s(text) == pytest.approx(seconds, rel=1e-15)


@pytest.mark.parametrize("text", ["1", "ns", "1xs", "1 ns", ""])
def test_garbled_time_unit_is_not_read(text):
    assert kit.time_unit_s(text) is None


@pytest.mark.parametrize("value, farads", [((1, "pf"), 1e-12), (("1", "ff"), 1e-15), ((2, "PF"), 2e-12)])
def test_cap_unit(value, farads):
    assert kit.cap_unit_f(value) == pytest.approx(farads, rel=1e-15)


@pytest.mark.parametrize("value", [(1, "f"), (1, "p"), (1, "xf"), ("one", "pf"), (1,), None])
def test_garbled_cap_unit_fails(value):
    with pytest.raises(kit.KitError, match="capacitive_load_unit"):
        kit.cap_unit_f(value)
