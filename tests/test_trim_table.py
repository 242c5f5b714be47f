"""The trim-code verdicts on made-up figures with known answers."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from trim_table import CASES, case_vccd, verdict  # noqa: E402


def figures(**changes):
    values = {}
    for reading in ("low", "check", "high"):
        values[f"vo_v_{reading}3"] = 0.5
        values[f"error_mv_{reading}3"] = 0.1
    values.update(changes)
    return values


def test_a_code_inside_every_limit_holds():
    assert verdict(figures(), 3) == "holds"


@pytest.mark.parametrize("changes, expected", [
    ({"vo_v_high3": 0.036}, "VO 0.036 V (high)"),
    ({"vo_v_check3": 1.65}, "VO 1.650 V (check)"),
    ({"error_mv_low3": 2.5}, "2.50 mV (low)"),
    ({"error_mv_check3": 18.2}, "18.20 mV (check)"),
])
def test_the_breaking_reading_is_named(changes, expected):
    assert verdict(figures(**changes), 3) == expected


def test_the_first_breaking_reading_is_named_in_either_order():
    assert verdict(figures(vo_v_low3=0.01, vo_v_high3=0.02), 3) == "VO 0.010 V (low)"
    assert verdict(figures(vo_v_low3=0.5, error_mv_check3=3.0, vo_v_high3=0.02), 3) == "3.00 mV (check)"


def test_a_missing_reading_fails():
    values = figures()
    del values["error_mv_check3"]
    with pytest.raises(SystemExit, match="missing"):
        verdict(values, 3)


def test_every_case_has_its_vccd():
    vccds = {case[:3]: case_vccd(case) for case in CASES}
    assert vccds[("tt", 3.3, 27.0)] == 1.8
    assert vccds[("ss", 3.0, 0.0)] == 1.6
    assert vccds[("ff", 3.6, 70.0)] == 1.95
    assert len(vccds) == len(CASES)
