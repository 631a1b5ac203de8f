import pytest

from settle_time import units


@pytest.mark.parametrize("text, unit, value", [
    ("5ns", "s", 5e-9), ("1.759n", "s", 1.759e-9), ("39.83ps", "s", 39.83e-12),
    ("2as", "s", 2e-18), ("0.5fs", "s", 0.5e-15), ("1e-9", "s", 1e-9), ("3s", "s", 3.0),
    ("10fF", "f", 10e-15), ("10f", "f", 10e-15), ("2meg", "s", 2e6), ("4ms", "s", 4e-3),
    (" 7.519NS ", "s", 7.519e-9)])
def test_spice_quantities(text, unit, value):
    assert units.parse(text, unit) == pytest.approx(value, rel=1e-15)


@pytest.mark.parametrize("text", ["", "ns", "5 ns", "5xs", "5nss", "5nf", "inf", "nan", "1e400",
                                  "5e", "--5ns"])
def test_garbled_quantities_fail_with_their_name(text):
    with pytest.raises(units.UnitError, match="stage 1 ts"):
        units.parse(text, "s", "stage 1 ts")
