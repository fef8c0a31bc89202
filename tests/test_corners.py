# ============================================================================
# test_corners.py   Corner names and their supply
# ============================================================================
from pathlib import Path

import pytest

from segnest import corners

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "amp3.limits.toml"


def test_signoff_corners_parse_at_1v2():
    for name, known in corners.from_limits(LIMITS).items():
        assert corners.parse(name) == known
        assert known.vdd == 1.2


def test_name_without_supply_takes_the_default():
    assert corners.parse("ss_cold", vdd=1.14).vdd == 1.14
    assert corners.parse("ss_cold").vdd == corners.VDD


def test_supply_in_the_name_wins_over_the_default():
    assert corners.parse("ff_hot_1v14", vdd=1.26).vdd == 1.14
    assert corners.parse("ff_hot_1v14").vdd == 1.14


@pytest.mark.parametrize("vdd", [corners.VDD_MIN, 1.14, 1.26, corners.VDD_MAX])
def test_supply_inside_the_rating(vdd):
    assert corners.parse("tt", vdd=vdd).vdd == vdd


@pytest.mark.parametrize("vdd", [corners.VDD_MIN - 1e-6, corners.VDD_MAX + 1e-6, 0.0, -1.2, float("nan"), True, "1.2",
                                 None])
def test_default_supply_outside_the_rating_fails(vdd):
    with pytest.raises(corners.CornerError, match="outside the accepted 1.08 V to 1.65 V"):
        corners.parse("tt", vdd=vdd)


@pytest.mark.parametrize("name", ["tt_1v07", "tt_1v66", "tt_9v99", "ff_hot_0v5"])
def test_supply_in_the_name_outside_the_rating_fails(name):
    with pytest.raises(corners.CornerError, match=f"corner {name}: supply"):
        corners.parse(name)


def test_corner_built_directly_is_held_to_the_rating():
    with pytest.raises(corners.CornerError, match="outside"):
        corners.Corner("tt_high", "tt", 27.0, 2.5)
