"""Duty-cycle plant of the model."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import blocks, dcc  # noqa: E402
from model.blocks import ModelError  # noqa: E402
from tests import model_synthetic as synthetic  # noqa: E402

# Synthetic adjuster: duty_det = 38.5 + 0.375 * code at a 50 % input, mux 0.5 % lower


def plant(trip=(49.0, 51.0), input_pct=50.0, change=None):
    table = synthetic.adjuster_dict()
    if change:
        change(table)
    return dcc.DutyPlant(table, list(trip), input_pct)


def test_duty_on_and_between_the_stepped_codes():
    duty = plant()
    assert duty.duty_det_pct(0) == pytest.approx(38.5)
    assert duty.duty_det_pct(63) == pytest.approx(38.5 + 0.375 * 63)
    assert duty.duty_mux_pct(32) == pytest.approx(50.0)
    assert duty.duty_det_pct(31.5) == pytest.approx(38.5 + 0.375 * 31.5)


def test_other_input_duties_shift_the_curve():
    assert plant(input_pct=42.0).duty_mux_pct(32) == pytest.approx(42.0)
    assert plant(input_pct=58.0).duty_det_pct(0) == pytest.approx(38.5 + 8.0)
    assert plant(input_pct=46.0).duty_mux_pct(40) == pytest.approx(38.0 + 15.0 - 4.0)


def test_decision_in_both_chop_phases():
    duty = plant(trip=(49.0, 51.0))
    # code 29 gives 49.375 %: above the chop-low trip, below the chop-high one
    assert duty.decision(29, 0) == 1
    assert duty.decision(29, 1) == 1
    assert duty.decision(27, 0) == 0
    assert duty.decision(27, 1) == 1
    assert duty.decision(34, 0) == 1
    assert duty.decision(34, 1) == 0
    for code in range(64):
        for chop in (0, 1):
            high = duty.duty_det_pct(code) > duty.trip_pct[chop]
            assert duty.decision(code, chop) ^ chop == int(high)


def test_trip_points_in_both_orders():
    low, high = plant(trip=(49.0, 51.0)).trip_codes()
    assert (low, high) == pytest.approx((28.0, 12.5 / 0.375))
    swapped = plant(trip=(51.0, 49.0))
    assert swapped.trip_codes() == pytest.approx((12.5 / 0.375, 28.0))
    # At code 30 (49.75 %) chop low sees the duty below its trip and chop high above its
    # own, so the raw output is 0 in both phases
    assert swapped.decision(30, 0) == 0
    assert swapped.decision(30, 1) == 0
    for code in range(64):
        for chop, trip_code in zip((0, 1), swapped.trip_codes()):
            assert swapped.decision(code, chop) ^ chop == int(code > trip_code)


def test_trip_codes_follow_the_input_duty():
    low, high = plant(input_pct=42.0).trip_codes()
    assert (low, high) == pytest.approx((28.0 + 8 / 0.375, 12.5 / 0.375 + 8 / 0.375))


def test_trip_beyond_the_range_gives_a_code_beyond_it():
    low, high = plant(trip=(30.0, 70.0)).trip_codes()
    assert low == pytest.approx((30.0 - 38.5) / 0.375)
    assert high == pytest.approx((70.0 - 38.5) / 0.375)
    assert low < 0 and high > 63


def test_accepts_a_checked_adjuster():
    data = blocks.load(synthetic.blocks_dict(synthetic.tap_shapes([10.0])))
    duty = dcc.DutyPlant(data.adjuster, data.trip_pct)
    assert duty.duty_det_pct(32) == pytest.approx(50.5)


def test_refuses_bad_curves_and_arguments():
    def dip(table):
        table["duty_det_pct"][3] = table["duty_det_pct"][2]
    with pytest.raises(ModelError, match="does not rise from code 18 to 27"):
        plant(change=dip)
    with pytest.raises(ModelError, match="cover 0 to 63"):
        plant(change=lambda t: [t[key].pop() for key in ("codes", "duty_mux_pct", "duty_det_pct")])
    with pytest.raises(ModelError, match="outside the runs"):
        plant(input_pct=40.0)
    with pytest.raises(ModelError, match="given twice"):
        plant(change=lambda t: t["inputs"].append(dict(t["inputs"][0])))
    with pytest.raises(ModelError, match="two trip points"):
        dcc.DutyPlant(synthetic.adjuster_dict(), [50.0])
    with pytest.raises(ModelError, match="duty_mux_pct"):
        plant(change=lambda t: t.pop("duty_mux_pct"))

    duty = plant()
    for code in (-1, 64, float("nan"), "32", None):
        with pytest.raises(ModelError):
            duty.decision(code, 0)
    for chop in (2, -1, 0.5, "1"):
        with pytest.raises(ModelError):
            duty.decision(32, chop)
