import pytest

from benches import dcc, dcc_det_strobe, dcc_runs
from benches.dcc_runs import DccError
from benches.measure import MeasureError


# Trip duty from the clocked ck_det mean

ADJUSTER = {
    "input_pct": 50.0,
    "codes": [0, 16, 32, 48, 63],
    "average_det_mv": [-140.0, -70.0, 0.0, 70.0, 140.0],
    "duty_det_pct": [40.0, 45.0, 50.0, 55.0, 60.0],
    "inputs": [{"input_pct": 42.0, "code": 32, "average_det_mv": -112.0, "duty_det_pct": 42.0},
               {"input_pct": 58.0, "code": 32, "average_det_mv": 112.0, "duty_det_pct": 58.0}],
}

# stepped run of seed 9 at tt, whose 58 % input at code 32 has a lower duty but a higher mean
# than code 53
SEED9_TT = {
    "input_pct": 50.0,
    "codes": [0, 11, 21, 32, 42, 53, 63],
    "average_det_mv": [-160.993, -92.261, -38.468, 23.151, 77.359, 136.887, 200.777],
    "duty_det_pct": [38.2797, 43.2794, 47.1589, 51.6641, 55.6348, 59.9370, 64.5926],
    "inputs": [{"input_pct": 42.0, "code": 32, "average_det_mv": -88.746, "duty_det_pct": 43.4612},
               {"input_pct": 58.0, "code": 32, "average_det_mv": 137.072, "duty_det_pct": 59.9315}],
}


def with_input(adjuster, index, **values):
    inputs = [dict(row) for row in adjuster["inputs"]]
    inputs[index].update(values)
    return {**adjuster, "inputs": inputs}


def test_duty_at_average_interpolates():
    assert dcc_runs.duty_at_average(ADJUSTER, 7.0) == pytest.approx(50.5)
    assert dcc_runs.duty_at_average(ADJUSTER, -7.0) == pytest.approx(49.5)


def test_duty_at_average_extends_the_end_slopes():
    assert dcc_runs.duty_at_average(ADJUSTER, 168.0) == pytest.approx(62.0)
    assert dcc_runs.duty_at_average(ADJUSTER, -168.0) == pytest.approx(38.0)


def test_duty_at_average_reads_the_stepped_run_only():
    # a 42 % input 36 mV above the stepped curve, inside the interval of the trip
    off = with_input(ADJUSTER, 0, average_det_mv=-20.0, duty_det_pct=46.0)
    assert dcc_runs.duty_at_average(off, -14.0) == pytest.approx(49.0)


def test_duty_at_average_takes_another_input_on_either_side_of_a_stepped_point():
    assert dcc_runs.duty_at_average(SEED9_TT, 0.0) == pytest.approx(49.9714, abs=1e-4)
    assert dcc_runs.duty_at_average(SEED9_TT, 150.0) == pytest.approx(60.8925, abs=1e-4)
    swapped = with_input(SEED9_TT, 1, average_det_mv=136.702, duty_det_pct=59.9425)
    assert dcc_runs.duty_at_average(swapped, 0.0) == pytest.approx(49.9714, abs=1e-4)


def test_duty_at_average_refuses_a_falling_mean():
    broken = {**ADJUSTER, "average_det_mv": [-140.0, -70.0, 80.0, 70.0, 140.0]}
    with pytest.raises(DccError, match="does not rise"):
        dcc_runs.duty_at_average(broken, 0.0)


def test_duty_at_average_refuses_inputs_that_do_not_rise_with_the_input():
    for broken in (with_input(ADJUSTER, 1, duty_det_pct=49.0),
                   with_input(ADJUSTER, 0, average_det_mv=10.0),
                   with_input(with_input(ADJUSTER, 0, input_pct=58.0), 1, input_pct=42.0)):
        with pytest.raises(DccError, match="input duty at code 32"):
            dcc_runs.duty_at_average(broken, 0.0)


def test_duty_at_average_refuses_a_garbled_run():
    with pytest.raises(DccError, match="one mean and one duty"):
        dcc_runs.duty_at_average({**ADJUSTER, "duty_det_pct": [40.0, 45.0, 50.0, 55.0]}, 0.0)
    with pytest.raises(DccError, match="NaN"):
        dcc_runs.duty_at_average({**ADJUSTER, "average_det_mv": [-140.0, float("nan"), 0.0, 70.0, 140.0]},
                                 0.0)
    with pytest.raises(DccError, match="input duty at code 32"):
        dcc_runs.duty_at_average(with_input(ADJUSTER, 1, duty_det_pct=float("nan")), 0.0)
    with pytest.raises(KeyError):
        dcc_runs.duty_at_average({key: value for key, value in ADJUSTER.items() if key != "inputs"}, 0.0)


# Strobe phase brackets

def test_phase_brackets_per_phase():
    tested = [(49.9, [0, 0, 0]), (50.1, [1, 1, 0]), (50.3, [1, 1, 1]), (50.0, [0, 1, 0])]
    brackets = dcc_det_strobe.phase_brackets(tested, phases=3)
    assert brackets == [(50.0, 50.1), (49.9, 50.0), (50.1, 50.3)]
    assert dcc_det_strobe.spread_bound(brackets) == pytest.approx(0.4)


def test_phase_brackets_any_order():
    tested = [(50.3, [1]), (49.9, [0]), (50.1, [1]), (50.0, [0])]
    assert dcc_det_strobe.phase_brackets(tested, phases=1) == [(50.0, 50.1)]


def test_phase_brackets_refuse_a_reversal():
    with pytest.raises(MeasureError, match="lies above"):
        dcc_det_strobe.phase_brackets([(49.9, [1]), (50.1, [0])], phases=1)


def test_phase_brackets_refuse_an_open_bracket():
    with pytest.raises(MeasureError, match="never changes"):
        dcc_det_strobe.phase_brackets([(49.9, [0]), (50.1, [0])], phases=1)


def test_strobe_times_step_an_eighth_period():
    times = dcc_det_strobe.strobe_times()
    phases = [(time % dcc_runs.PERIOD) / dcc_runs.PERIOD for time in times]
    steps = [(b - a) % 1.0 for a, b in zip(phases, phases[1:])]
    assert len(times) == 8
    assert steps == pytest.approx([0.125] * 7)


# Summary of the seed records

def record(seed, duties, done=(True, True, True)):
    loops = {}
    for (duty, corrected), finished in zip(zip(dcc.INPUTS, duties), done):
        loop = {"code": 32, "done": finished, "state": "READY" if finished else "FAULT_DCC",
                "trip_codes": [31.5, 32.5], "model_mux_pct": corrected}
        if finished:
            loop["duty_mux_pct"] = corrected
        loops[f"{duty:g}"] = loop
    return {"seed": seed, "adjuster": {"duty_mux_pct": [36.0, 50.0, 64.0]},
            "detector": {"trip_pct": [49.9, 50.1], "offset_mv": [1.0, -1.0]}, "loops": loops}


def test_summary_takes_the_extremes_over_seeds():
    figures = dcc.summary([record(None, (50.1, 50.0, 49.9)), record(1, (51.5, 50.2, 49.0)),
                           record(2, (48.7, 50.3, 50.9))])
    assert figures["duty_min_pct"] == pytest.approx(48.7)
    assert figures["duty_max_pct"] == pytest.approx(51.5)
    assert (figures["input_low_pct"], figures["input_high_pct"]) == (42.0, 58.0)
    assert figures["seeds"] == 2
    assert figures["loop_failures"] == 0


def test_summary_order_does_not_matter():
    records = [record(None, (50.1, 50.0, 49.9)), record(1, (51.5, 50.2, 49.0))]
    assert dcc.summary(records) == dcc.summary(records[::-1])


def test_summary_failed_loop_drops_its_seed_and_input():
    figures = dcc.summary([record(None, (50.1, 50.0, 49.9)),
                           record(1, (30.0, 50.2, 49.0), done=(False, True, True))])
    assert figures["seeds"] == 0
    assert figures["input_low_pct"] == 50.0
    assert figures["input_high_pct"] == 58.0
    assert figures["duty_min_pct"] == pytest.approx(49.0)
    assert figures["loop_failures"] == 1


def test_summary_failed_middle_input_closes_the_range():
    figures = dcc.summary([record(None, (50.1, 50.0, 49.9), done=(True, False, True))])
    assert (figures["input_low_pct"], figures["input_high_pct"]) == (50.0, 50.0)


def test_summary_refuses_a_garbled_record():
    broken = record(1, (50.0, 50.0, 50.0))
    del broken["loops"]["58"]
    with pytest.raises(KeyError):
        dcc.summary([broken])
