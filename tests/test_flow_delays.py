import copy
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))

import delays  # noqa: E402
import flow_report as report  # noqa: E402


def table(shift=0.0, bit=None, latency=87.0):
    corner = {"d8_max_ps": [180.0 + index for index in range(8)],
              "d8_min_ps": [150.0 + index for index in range(8)],
              "clock_latency_ps": latency}
    if bit is not None:
        corner["d8_min_ps"][bit] += shift
    return {"generated_by": "case", "corners": {"typical": corner, "slow": copy.deepcopy(corner)}}


def test_equal_tables_do_not_change():
    assert delays.largest_change_ps(table(), table()) == 0.0


@pytest.mark.parametrize("shift", [3.5, -3.5])
def test_one_moved_bit_in_either_direction_and_order(shift):
    assert delays.largest_change_ps(table(), table(shift, bit=5)) == pytest.approx(3.5)
    assert delays.largest_change_ps(table(shift, bit=5), table()) == pytest.approx(3.5)


def test_clock_latency_counts():
    assert delays.largest_change_ps(table(), table(latency=89.0)) == pytest.approx(2.0)


def test_missing_corner_or_short_bound_fails():
    fresh = table()
    del fresh["corners"]["slow"]
    with pytest.raises(report.ReportError):
        delays.largest_change_ps(table(), fresh)
    short = table()
    short["corners"]["typical"]["d8_max_ps"] = short["corners"]["typical"]["d8_max_ps"][:7]
    with pytest.raises(report.ReportError):
        delays.largest_change_ps(table(), short)


def test_garbled_value_fails():
    garbled = table()
    garbled["corners"]["typical"]["d8_min_ps"][0] = "late"
    with pytest.raises(report.ReportError):
        delays.largest_change_ps(table(), garbled)
