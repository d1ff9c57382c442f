import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("sar", ROOT / "tb" / "sar.py")
sar = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sar)

TRIPS = [1.0832 + 1.05e-3 * code for code in range(32)]


# BEST CODE

def test_best_code_is_the_nearest_trip_point():
    assert sar.best_code(TRIPS, TRIPS[10] + 0.3e-3) == 10
    assert sar.best_code(TRIPS, TRIPS[10] + 0.7e-3) == 11
    assert sar.best_code(TRIPS, TRIPS[10] - 0.7e-3) == 9
    assert sar.best_code(TRIPS, TRIPS[0] - 5e-3) == 0
    assert sar.best_code(TRIPS, TRIPS[31] + 5e-3) == 31


# WORST ERROR

def test_code_error_takes_the_largest_distance_in_both_orders():
    assert sar.code_error([3, 10], [3, 12]) == 2
    assert sar.code_error([12, 3], [10, 3]) == 2
    assert sar.code_error([5, 20], [6, 20]) == 1
    assert sar.code_error([20, 5], [20, 6]) == 1
    assert sar.code_error([7, 7], [7, 7]) == 0


def test_code_error_needs_a_pair_for_every_threshold():
    with pytest.raises(sar.SarError):
        sar.code_error([], [])
    with pytest.raises(sar.SarError):
        sar.code_error([1, 2], [1])


# THRESHOLDS

def test_one_search_sees_vin_within_a_fraction_of_a_trip_point():
    applied = [threshold + sar.NOMINAL_LSB / 2 for _, threshold in sar.thresholds(TRIPS)]
    assert applied[1] - TRIPS[21] == pytest.approx(0.2e-3, abs=1e-9)
    near = [abs(threshold - trip) for _, threshold in sar.thresholds(TRIPS) for trip in TRIPS]
    assert 0.1e-3 <= min(near) <= 0.3e-3


def test_thresholds_refuse_trip_points_that_do_not_rise():
    broken = list(TRIPS)
    broken[12], broken[13] = broken[13], broken[12]
    with pytest.raises(sar.SarError):
        sar.thresholds(broken)
    with pytest.raises(sar.SarError):
        sar.thresholds(TRIPS[:31])


# SIMULATOR OUTPUT

def test_values_are_read_from_the_log():
    text = "Circuit: x\ntdo_code = 21\nd_code = 2.1e1\nsearch_done = 1\n"
    assert sar.read_values(text, ["tdo_code", "d_code", "search_done"]) == {"tdo_code": 21, "d_code": 21, "search_done": 1}


@pytest.mark.parametrize("text", [
    "tdo_code = 21\nsearch_done = 1\n",
    "tdo_code = 21\nd_code = \nsearch_done = 1\n",
    "tdo_code = 21\nd_code = nan\nsearch_done = 1\n",
    "tdo_code = 21\nd_code = 2x\nsearch_done = 1\n",
    "tdo_code = 21\nd_code = 21\nd_code = 20\nsearch_done = 1\n",
    "tdo_code = 21\nd_code = 21\n",
    "",
])
def test_missing_or_garbled_values_fail(text):
    with pytest.raises(sar.SarError):
        sar.read_values(text, ["tdo_code", "d_code", "search_done"])
