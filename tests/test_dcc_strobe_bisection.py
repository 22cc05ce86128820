import pytest

from benches import dcc_det_strobe
from benches.measure import MeasureError


def decide(duty, trips):
    return [int(duty > trip) for trip in trips]


def bisect(trips, runs=4):
    tested = [(49.9, decide(49.9, trips)), (50.1, decide(50.1, trips))]
    for _ in range(runs):
        brackets = dcc_det_strobe.phase_brackets(tested, phases=len(trips))
        for duty in dcc_det_strobe.next_duties(brackets):
            tested.append((duty, decide(duty, trips)))
    return dcc_det_strobe.phase_brackets(tested, phases=len(trips)), tested


# Two phases that decide apart at the middle of the first bracket once held the bound at 0.2 %.

@pytest.mark.parametrize("trips", [[50.02, 49.98], [49.98, 50.02]])
def test_bound_shrinks_when_phases_split_at_the_middle(trips):
    brackets, tested = bisect(trips)
    bound = dcc_det_strobe.spread_bound(brackets)
    assert 0.04 <= bound < 0.06
    duties = [duty for duty, _ in tested]
    assert len(set(duties)) == len(duties)


def test_bound_holds_every_trip():
    trips = [50.013, 49.991, 50.004, 50.0004, 49.996, 50.007, 50.001, 49.999]
    brackets, _ = bisect(trips)
    for (low, high), trip in zip(brackets, trips):
        assert low < trip < high
    assert dcc_det_strobe.spread_bound(brackets) < 0.04


def test_one_duty_when_every_phase_shares_its_bracket():
    assert dcc_det_strobe.next_duties([(49.9, 50.1)] * 8) == [pytest.approx(50.0)]


def test_duties_are_the_middles_of_the_outer_brackets():
    brackets = [(50.0, 50.1), (49.9, 50.0), (49.95, 50.0)]
    assert dcc_det_strobe.next_duties(brackets) == [pytest.approx(49.95), pytest.approx(50.05)]


def test_a_zero_above_a_one_still_fails():
    tested = [(49.9, [0]), (50.0, [1]), (50.01, [0]), (50.1, [1])]
    with pytest.raises(MeasureError):
        dcc_det_strobe.phase_brackets(tested, phases=1)
