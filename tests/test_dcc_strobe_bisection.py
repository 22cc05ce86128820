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


def test_both_chops_come_back_in_the_order_of_the_cases(tmp_path, monkeypatch):
    def fake_run(cfg, folder, netlist, cases, vcm):
        # duty of each case as its result, CPU by chop, current 1 uA a case of chop 0, 3 of chop 1
        chop = cases[0][0]
        assert all(case[0] == chop for case in cases) and folder.name == f"chop{chop}"
        return [(duty, [chop], None) for _, duty, _ in cases], 10.0 + chop, 1e-6 + 2e-6 * chop

    monkeypatch.setattr(dcc_det_strobe, "run_cases", fake_run)
    cases = [(1, 50.2, 0.0), (0, 49.8, 0.0), (1, 50.4, 0.0), (0, 49.6, 0.0), (0, 49.7, 0.0)]
    results, cpu, current = dcc_det_strobe.run_both_chops({}, tmp_path, tmp_path / "cells.sp",
                                                          cases, 0.35)
    assert [result[0] for result in results] == [50.2, 49.8, 50.4, 49.6, 49.7]
    assert [result[1] for result in results] == [[1], [0], [1], [0], [0]]
    assert cpu == pytest.approx(21.0)
    assert current == pytest.approx((3 * 1e-6 + 2 * 3e-6) / 5)
