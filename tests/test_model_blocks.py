import json
import math
import sys
import types

import numpy as np
import pytest

import benches
from benches import lane, measure, model_blocks, prbs
from benches.model_blocks import BlocksError

UI = lane.UI
PER_UI = model_blocks.SAMPLES_PER_UI
T0 = lane.DATA_START
LATENCY_UI = 13.5


# Pattern

def test_pattern_has_isolated_ones_of_each_parity():
    bits = model_blocks.pulse_pattern(model_blocks.PATTERN_BITS, model_blocks.EVEN_ONE,
                                      model_blocks.ODD_ONE)
    ones = np.nonzero(bits)[0]
    assert list(ones) == [model_blocks.EVEN_ONE, model_blocks.ODD_ONE]
    assert ones[0] % 2 == 0 and ones[1] % 2 == 1
    assert bits.size == model_blocks.PATTERN_BITS and bits.size % 8 == 0


def test_pattern_lanes():
    bits = model_blocks.pulse_pattern(16, 2, 13)
    lanes = prbs.d8_lanes(bits)
    assert lanes[2, 0] == 1 and lanes[5, 1] == 1
    assert lanes.sum() == 2


@pytest.mark.parametrize("args", [
    (50, 18, 39),      # not whole words
    (48, 19, 39),      # even one on an odd bit
    (48, 18, 40),      # odd one on an even bit
    (48, 18, 19),      # ones next to each other
    (48, 39, 18),      # order swapped
    (48, 18, 47),      # odd one at the very end
    (48.0, 18, 39),
])
def test_pattern_refuses(args):
    with pytest.raises(BlocksError):
        model_blocks.pulse_pattern(*args)


def test_pattern_leaves_room_for_windows():
    # both windows inside the data, lead-in and a gap of the all-zero level around them
    start, stop = model_blocks.WINDOW_UI
    even, odd = model_blocks.EVEN_ONE, model_blocks.ODD_ONE
    assert even + start - model_blocks.DATA_FROM_UI >= 4
    assert odd + start > even + stop
    assert odd + stop <= model_blocks.PATTERN_BITS + lane.MAX_LATENCY_UI


# Grid

def test_grid_of_known_waveform():
    t = np.array([0.0, 1.0, 1.5, 4.0, 10.0])
    v = 3.0 * t - 2.0
    (values,) = model_blocks.uniform_grid(t, [v], 0.75, 0.5)
    grid = 0.5 + 0.75 * np.arange(values.size)
    assert values.size == 13 and grid[-1] <= 10.0
    assert np.allclose(values, 3.0 * grid - 2.0)


def test_grid_of_sine_between_points():
    t = np.linspace(0, 1e-9, 4001)
    v = np.sin(2 * np.pi * 4e9 * t)
    (values,) = model_blocks.uniform_grid(t, [v], UI / PER_UI, 1e-10)
    grid = 1e-10 + UI / PER_UI * np.arange(values.size)
    assert np.max(np.abs(values - np.sin(2 * np.pi * 4e9 * grid))) < 1e-4


@pytest.mark.parametrize("t, v, start", [
    ([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], -0.5),          # start before the data
    ([0.0, 1.0, 1.0], [0.0, 1.0, 2.0], 0.0),           # time not increasing
    ([0.0, 1.0, 2.0], [0.0, math.nan, 2.0], 0.0),      # NaN
    ([0.0, 1.0, 2.0], [0.0, 1.0], 0.0),                # lengths differ
    ([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], 1.9),           # less than one step left
])
def test_grid_refuses(t, v, start):
    with pytest.raises((BlocksError, measure.MeasureError)):
        model_blocks.uniform_grid(t, [v], 0.5, start)


# Code sets

def test_code_sets_independent_and_full():
    matrix = model_blocks.check_code_sets(model_blocks.CODE_SETS)
    assert np.linalg.matrix_rank(matrix) == 3
    assert all(codes["main"] + codes["pre"] + codes["post"] == 63 for codes in model_blocks.CODE_SETS)


@pytest.mark.parametrize("sets", [
    [{"pre": 0, "main": 63, "post": 0}, {"pre": 0, "main": 42, "post": 21},
     {"pre": 0, "main": 21, "post": 42}],                                      # post out of range
    [{"pre": 0, "main": 63, "post": 0}, {"pre": 0, "main": 42, "post": 21},
     {"pre": 0, "main": 52, "post": 11}],                                      # pre never used
    [{"pre": 0, "main": 63, "post": 0}, {"pre": 0, "main": 42, "post": 21},
     {"pre": 15, "main": 48, "post": 1}],                                      # sum of 64
    [{"pre": 0, "main": 63, "post": 0}, {"pre": 0, "main": 42, "post": 21}],
    [{"pre": 0, "main": 63}, {"pre": 0, "main": 42, "post": 21},
     {"pre": 15, "main": 48, "post": 0}],
])
def test_code_sets_refused(sets):
    with pytest.raises(BlocksError):
        model_blocks.check_code_sets(sets)


# Records from a finished run

def write_lane_txt(folder, stop, drop=None, garble=False):
    t = np.arange(0.0, stop + 1e-13, 2.5e-12)
    # clk2 rising edges at 550 ps + k * 500 ps, clear of the data changes at 300 ps + k * 500 ps
    clk2 = np.where(((t - T0) % 500e-12) < 250e-12, 0.7, 0.0)
    clk2[t < T0] = 0.0
    pad = 0.3 * np.sin(2 * np.pi * 1e9 * t)
    columns = {
        "v(rxp)": 0.5 + 0.05 * np.cos(2 * np.pi * 1e9 * t), "v(rxn)": np.full(t.size, 0.5),
        "i(vsupply)": np.full(t.size, -0.02), "v(vdd_board)": np.full(t.size, 0.7),
        "i(vterm)": np.full(t.size, -0.005), "v(vterm)": np.full(t.size, 0.7), "v(clk2)": clk2,
        "v(txp)": 0.5 + pad / 2, "v(txn)": 0.5 - pad / 2, "v(xtx.tail_main)": np.full(t.size, 0.2),
        "v(vdd)": np.full(t.size, 0.696),
    }
    for group in lane.SUPPLY_GROUPS:
        columns[f"i(vsense_{group})"] = np.full(t.size, 0.005)
    if drop:
        del columns[drop]
    lines = ["time " + " ".join(columns)]
    for k in range(t.size):
        row = [t[k]] + [column[k] for column in columns.values()]
        lines.append(" ".join(f"{value:.12e}" for value in row))
    if garble:
        lines[len(lines) // 2] = lines[len(lines) // 2][:40]
    (folder / "lane.txt").write_text("\n".join(lines) + "\n")


def finished_run(tmp_path, **options):
    bits = model_blocks.pulse_pattern(48, 18, 39)
    tstop = T0 + (48 + lane.MAX_LATENCY_UI) * UI
    write_lane_txt(tmp_path, options.pop("stop", tstop), **options)
    return model_blocks.pulse_record(tmp_path, {"pre": 0, "main": 63, "post": 0}, bits, tstop, 0.7)


def test_record_resamples_pad_and_far(tmp_path):
    record = finished_run(tmp_path)
    start = T0 + model_blocks.DATA_FROM_UI * UI
    assert record["start_s"] == pytest.approx(start)
    assert record["dt_s"] == pytest.approx(UI / 16)
    assert record["t0_s"] == T0
    grid = start + record["dt_s"] * np.arange(len(record["pad_mv"]))
    assert len(record["far_mv"]) == len(record["pad_mv"])
    assert grid[-1] <= T0 + 72 * UI + 1e-15 and grid[-1] > T0 + 72 * UI - record["dt_s"]
    # millivolts, not volts, and the pad is v(txp) - v(txn), not the reverse
    assert np.max(np.abs(np.array(record["pad_mv"]) - 300 * np.sin(2 * np.pi * 1e9 * grid))) < 0.2
    assert np.max(np.abs(np.array(record["far_mv"]) - 50 * np.cos(2 * np.pi * 1e9 * grid))) < 0.05
    assert record["bits"][18] == 1 and sum(record["bits"]) == 2


def test_record_missing_vector(tmp_path):
    with pytest.raises(measure.MeasureError, match="rxn"):
        finished_run(tmp_path, drop="v(rxn)")


def test_record_garbled_run(tmp_path):
    with pytest.raises(measure.MeasureError):
        finished_run(tmp_path, garble=True)


def test_record_run_stopped_short(tmp_path):
    with pytest.raises(BlocksError, match="stopped"):
        finished_run(tmp_path, stop=3e-9)


def test_record_no_run(tmp_path):
    with pytest.raises(measure.MeasureError):
        model_blocks.pulse_record(tmp_path, {"pre": 0, "main": 63, "post": 0},
                                  model_blocks.pulse_pattern(48, 18, 39), 5e-9, 0.7)


# Pulses of known shape

def shape(ui, centre, width=1.0):
    """Triangle of peak 1 and base 2*width UI."""
    return np.clip(1 - np.abs(ui - centre) / width, 0, None)


UNIT = {  # tap: (peak per unit in mV, offset in UI from the main cursor)
    "main": (9.0, 0.0),
    "pre": (-8.0, -1.0),
    "post": (-10.0, 1.0),
}


def synthetic_record(codes, tail=0.0):
    start_ui = model_blocks.DATA_FROM_UI
    count = (48 + lane.MAX_LATENCY_UI - start_ui) * PER_UI + 1
    ui = start_ui + np.arange(count) / PER_UI
    units = codes["main"] - codes["pre"] - codes["post"]
    pad = -5.0 * units + 0.002 * units * (ui - 40) ** 2 / 10 + 0.03 * units * np.sin(np.pi * ui)
    for n in (18, 39):
        for tap, (peak, offset) in UNIT.items():
            centre = n + LATENCY_UI + offset
            pad = pad + codes[tap] * peak * shape(ui, centre)
            # a tail that lasts to half a UI before the end of the window
            late = (ui > centre + 1) & (ui < n + model_blocks.WINDOW_UI[1] - 0.5)
            pad = pad + codes[tap] * peak * tail * late
    bits = [0] * 48
    bits[18] = bits[39] = 1
    return {"codes": dict(codes), "dcc_code": 32, "bits": bits, "t0_s": T0, "dt_s": UI / PER_UI,
            "start_s": T0 + start_ui * UI, "pad_mv": list(pad), "far_mv": list(0.4 * pad)}


def test_unit_pulses_of_known_taps():
    records = [synthetic_record(codes) for codes in model_blocks.CODE_SETS]
    pulses = model_blocks.unit_pulses(records)
    ui = np.arange(20 * PER_UI) / PER_UI + model_blocks.WINDOW_UI[0]
    for parity in (0, 1):
        for tap, (peak, offset) in UNIT.items():
            expected = peak * shape(ui, LATENCY_UI + offset)
            assert np.max(np.abs(pulses[(tap, parity)] - expected)) < 1e-6


def test_figures_of_known_taps():
    records = [synthetic_record(codes) for codes in model_blocks.CODE_SETS]
    figures = model_blocks.pulse_figures(records)
    assert figures["main_even_peak_mv_per_unit"] == pytest.approx(9.0)
    assert figures["pre_odd_peak_mv_per_unit"] == pytest.approx(-8.0)
    assert figures["post_even_peak_mv_per_unit"] == pytest.approx(-10.0)
    # a triangle of base 2 UI drops below 1 % of its peak within one UI of it
    assert figures["main_odd_settle_ui"] == pytest.approx(1.0, abs=1 / PER_UI)


def test_figures_refuse_a_pulse_that_does_not_settle():
    records = [synthetic_record(codes, tail=0.02) for codes in model_blocks.CODE_SETS]
    with pytest.raises(BlocksError, match="still above"):
        model_blocks.pulse_figures(records)


def test_figures_refuse_an_unsettled_lead_in():
    records = [synthetic_record(codes) for codes in model_blocks.CODE_SETS]
    pad = np.array(records[0]["pad_mv"])
    pad[:2 * PER_UI] += 20.0
    records[0]["pad_mv"] = list(pad)
    with pytest.raises(BlocksError, match="not settled"):
        model_blocks.pulse_figures(records)


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_takes_the_larger_peak_of_either_sign(sign):
    pulse = np.zeros(64)
    pulse[10] = 5.0 * sign
    pulse[12] = -8.0 * sign
    pulse[40] = 0.09 * sign
    peak, settle, spare = model_blocks.settle_ui(pulse, 1 / 16)
    assert peak == -8.0 * sign
    assert settle == pytest.approx(28 / 16)
    assert spare == pytest.approx(23 / 16)


# Blocks data and its file

def blocks(records=None):
    records = records or [synthetic_record(codes) for codes in model_blocks.CODE_SETS]
    return {
        "format": model_blocks.FORMAT,
        "generated_by": model_blocks.GENERATOR,
        "run": "benches/model_blocks.py --corner tt, corner tt, schematic",
        "corner": "tt", "vdd": 0.7, "ui_s": UI,
        "pulse_runs": records,
        "adjuster": {
            "input_pct": 50.0, "codes": [0, 32, 63],
            "duty_mux_pct": [38.0, 50.0, 62.0], "duty_det_pct": [38.5, 50.5, 62.5],
            "inputs": [{"input_pct": 42.0, "code": 32, "duty_mux_pct": 44.0, "duty_det_pct": 44.5},
                       {"input_pct": 58.0, "code": 32, "duty_mux_pct": 56.0, "duty_det_pct": 56.5}],
        },
        "detector": {"trip_pct": [49.6, 50.4]},
    }


def test_text_reads_back_and_names_its_generator():
    data = blocks()
    text = model_blocks.blocks_text(data)
    assert json.loads(text) == data
    first = text.splitlines()[0]
    assert "generated_by" in first and model_blocks.GENERATOR in first and "schematic" in first


def corrupt(data, path, value):
    target = data
    for key in path[:-1]:
        target = target[key]
    if value is KeyError:
        del target[path[-1]]
    else:
        target[path[-1]] = value


@pytest.mark.parametrize("path, value", [
    (("format",), "arkpeak-blocks-0"),
    (("run",), KeyError),
    (("adjuster",), KeyError),
    (("detector", "trip_pct"), [49.5]),
    (("detector", "trip_pct"), [49.5, math.nan]),
    (("pulse_runs", 1, "far_mv"), KeyError),
    (("pulse_runs", 1, "pad_mv"), [1.0, math.nan, 2.0]),
    (("pulse_runs", 0, "far_mv"), [1.0, 2.0]),
    (("pulse_runs", 2, "bits"), [0, 2, 1]),
    (("pulse_runs", 2, "dt_s"), 0.0),
    (("pulse_runs", 2, "codes"), {"pre": 0, "main": 63, "post": 0}),
    (("pulse_runs", 0, "dcc_code"), 64),
    (("adjuster", "codes"), [0, 63, 32]),
    (("adjuster", "duty_det_pct"), [38.5, 50.5]),
    (("adjuster", "inputs", 0, "code"), KeyError),
    (("vdd",), "0.7"),
])
def test_malformed_data_refused(path, value):
    data = blocks()
    corrupt(data, path, value)
    with pytest.raises(BlocksError):
        model_blocks.blocks_text(data)


def test_too_few_runs_refused():
    data = blocks()
    data["pulse_runs"] = data["pulse_runs"][:2]
    with pytest.raises(BlocksError):
        model_blocks.check_blocks(data)


# Duty-cycle parts

def test_no_file_without_duty_cycle_runs(monkeypatch, tmp_path):
    empty = types.ModuleType("benches.dcc_runs")
    monkeypatch.setitem(sys.modules, "benches.dcc_runs", empty)
    monkeypatch.setattr(benches, "dcc_runs", empty, raising=False)

    def no_pulses(*args, **kwargs):
        raise AssertionError("pulse runs started without the duty-cycle runs")

    monkeypatch.setattr(model_blocks, "pulse_runs", no_pulses)
    corner = {"name": "tt", "vdd": 0.7}
    with pytest.raises(BlocksError, match="adjuster"):
        model_blocks.blocks_data(corner, tmp_path, "test")
    assert not list(tmp_path.iterdir())


def test_an_aborted_run_fails_the_set(monkeypatch, tmp_path):
    def run_pulse(corner, codes, folder, bits):
        if codes["post"] == 21:
            raise model_blocks.spice.SpiceError("ngspice reported: Error: timestep too small")
        return {"codes": codes}, {"cpu_s": 1.0, "newton_iterations": 1, "time_points": 1}

    monkeypatch.setattr(model_blocks, "run_pulse", run_pulse)
    with pytest.raises(BlocksError, match="'post': 21.*timestep too small"):
        model_blocks.pulse_runs({"name": "tt", "vdd": 0.7}, tmp_path, workers=2)


def test_corner_passive_spread_from_signoff_or_table(monkeypatch, tmp_path):
    from benches import spice
    for key in ("SIGNOFF_HEADER", "SIGNOFF_RES_SCALE", "SIGNOFF_CAP_SCALE"):
        monkeypatch.delenv(key, raising=False)
    ss = spice.corner_settings("ss", [])
    assert (ss["res_scale"], ss["cap_scale"]) == (1.15, 1.15)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "0.665")
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_t0_v665_r85_c115")
    monkeypatch.setenv("SIGNOFF_RES_SCALE", "0.85")
    monkeypatch.setenv("SIGNOFF_CAP_SCALE", "1.15")
    crossed = spice.corner_settings("ss_t0_v665_r85_c115", [])
    assert (crossed["res_scale"], crossed["cap_scale"]) == (0.85, 1.15)


# Check run

def test_check_codes_lie_far_from_every_code_set():
    row = np.array(model_blocks.check_codes(model_blocks.CHECK_CODES))
    assert row.sum() == 63
    distances = [np.abs(row - model_blocks.check_codes(codes)).sum()
                 for codes in model_blocks.CODE_SETS]
    assert min(distances) >= 20


def test_pulse_runs_keep_the_check_apart(monkeypatch, tmp_path):
    def run_pulse(corner, codes, folder, bits):
        return {"codes": codes}, {"cpu_s": 1.0, "newton_iterations": 1, "time_points": 1}

    monkeypatch.setattr(model_blocks, "run_pulse", run_pulse)
    solve, check = model_blocks.pulse_runs({"name": "tt", "vdd": 0.7}, tmp_path, workers=2)
    assert [record["codes"] for record, _ in solve] == model_blocks.CODE_SETS
    assert [record["codes"] for record, _ in check] == [model_blocks.CHECK_CODES]


def test_a_failed_check_run_fails_the_set(monkeypatch, tmp_path):
    def run_pulse(corner, codes, folder, bits):
        if codes == model_blocks.CHECK_CODES:
            raise model_blocks.spice.SpiceError("ngspice reported: Error: timestep too small")
        return {"codes": codes}, {"cpu_s": 1.0, "newton_iterations": 1, "time_points": 1}

    monkeypatch.setattr(model_blocks, "run_pulse", run_pulse)
    with pytest.raises(BlocksError, match="'pre': 12.*timestep too small"):
        model_blocks.pulse_runs({"name": "tt", "vdd": 0.7}, tmp_path, workers=2)


def with_check():
    data = blocks()
    data["check_runs"] = [synthetic_record(model_blocks.CHECK_CODES)]
    return data


def test_text_with_a_check_run_reads_back():
    data = with_check()
    assert json.loads(model_blocks.blocks_text(data)) == data


@pytest.mark.parametrize("path, value", [
    (("check_runs",), []),
    (("check_runs",), {"codes": {"pre": 12, "main": 30, "post": 21}}),
    (("check_runs", 0, "far_mv"), KeyError),
    (("check_runs", 0, "pad_mv"), [1.0, math.nan]),
    (("check_runs", 0, "codes"), {"pre": 12, "main": 31, "post": 21}),
])
def test_malformed_check_run_refused(path, value):
    data = with_check()
    corrupt(data, path, value)
    with pytest.raises(BlocksError):
        model_blocks.blocks_text(data)


def test_figures_refuse_an_unsettled_check_lead_in():
    records = [synthetic_record(codes) for codes in model_blocks.CODE_SETS]
    check = synthetic_record(model_blocks.CHECK_CODES)
    figures = model_blocks.pulse_figures(records, [check])
    assert abs(figures["check0_start_drift_mv"]) < 0.1
    pad = np.array(check["pad_mv"])
    pad[:2 * PER_UI] += 20.0
    check["pad_mv"] = list(pad)
    with pytest.raises(BlocksError, match="not settled"):
        model_blocks.pulse_figures(records, [check])
