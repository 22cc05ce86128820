"""Blocks data reader of the model."""

import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import blocks  # noqa: E402
from model.blocks import ModelError  # noqa: E402
from tests import model_synthetic as synthetic  # noqa: E402


@pytest.fixture(scope="module")
def good():
    return synthetic.blocks_dict(synthetic.tap_shapes([1.0, 10.0, 4.0, -1.0]))


def test_reads_a_dict_and_a_file(good, tmp_path):
    data = blocks.load(good)
    assert data.corner == "tt" and data.ui_s == synthetic.UI
    assert len(data.pulse_runs) == 3
    run = data.pulse_runs[1]
    assert run.codes == {"pre": 0, "main": 42, "post": 21}
    assert run.time_s[1] - run.time_s[0] == pytest.approx(synthetic.DT)
    assert data.trip_pct == (49.0, 51.0)
    assert data.adjuster.inputs[0].input_pct == 42.0

    path = tmp_path / "blocks_tt.json"
    path.write_text(json.dumps(good))
    again = blocks.load(path)
    assert np.array_equal(again.pulse_runs[2].pad_mv, data.pulse_runs[2].pad_mv)


def _fails(good, change, message):
    with pytest.raises(ModelError, match=message):
        blocks.load(synthetic.altered(good, change))


def test_wrong_format(good):
    _fails(good, lambda d: d.update(format="arkpeak-blocks-0"), "format")


@pytest.mark.parametrize("key", ["format", "generated_by", "run", "corner", "vdd", "ui_s",
                                 "pulse_runs", "adjuster", "detector"])
def test_missing_top_key(good, key):
    _fails(good, lambda d: d.pop(key), repr(key))


@pytest.mark.parametrize("key", ["codes", "dcc_code", "bits", "t0_s", "dt_s", "start_s",
                                 "pad_mv", "far_mv"])
def test_missing_run_key(good, key):
    _fails(good, lambda d: d["pulse_runs"][1].pop(key), rf"pulse_runs\[1\]: missing key '{key}'")


@pytest.mark.parametrize("key", ["input_pct", "codes", "duty_mux_pct", "duty_det_pct", "inputs"])
def test_missing_adjuster_key(good, key):
    _fails(good, lambda d: d["adjuster"].pop(key), repr(key))


def test_missing_trip_points(good):
    _fails(good, lambda d: d["detector"].pop("trip_pct"), "trip_pct")


def test_nan_and_inf(good):
    _fails(good, lambda d: d["pulse_runs"][0]["pad_mv"].__setitem__(40, float("nan")),
           r"pad_mv\[40\]: NaN")
    _fails(good, lambda d: d["pulse_runs"][2]["far_mv"].__setitem__(3, float("inf")), r"far_mv\[3\]")
    _fails(good, lambda d: d["adjuster"]["duty_det_pct"].__setitem__(2, float("nan")), "duty_det_pct")
    _fails(good, lambda d: d.update(ui_s=float("nan")), "ui_s")


def test_nan_in_a_file(good, tmp_path):
    path = tmp_path / "blocks_ss.json"
    path.write_text(json.dumps(good).replace('"vdd": 0.7', '"vdd": NaN'))
    with pytest.raises(ModelError, match="blocks_ss.json: vdd"):
        blocks.load(path)


def test_unequal_lengths(good):
    _fails(good, lambda d: d["pulse_runs"][0]["far_mv"].pop(), "far_mv has")
    _fails(good, lambda d: d["adjuster"]["duty_mux_pct"].pop(), "duty_mux_pct")


def test_non_uniform_grid(good):
    def stretched(d):
        run = d["pulse_runs"][0]
        time = run["start_s"] + run["dt_s"] * np.arange(len(run["pad_mv"]))
        time[100:] += 0.3 * run["dt_s"]
        run["t_s"] = time.tolist()
    _fails(good, stretched, "not the uniform grid")
    _fails(good, lambda d: d["pulse_runs"][0].update(dt_s=-synthetic.DT), "dt_s")
    _fails(good, lambda d: d["pulse_runs"][0].update(dt_s=synthetic.UI / 4), "samples a UI")


def test_uniform_time_axis_passes(good):
    def with_time(d):
        run = d["pulse_runs"][0]
        run["t_s"] = (run["start_s"] + run["dt_s"] * np.arange(len(run["pad_mv"]))).tolist()
    blocks.load(synthetic.altered(good, with_time))


def test_codes(good):
    _fails(good, lambda d: d["pulse_runs"][1]["codes"].update(pre=16, main=47), "pre")
    _fails(good, lambda d: d["pulse_runs"][1]["codes"].update(main=40), "not 63")
    _fails(good, lambda d: d["pulse_runs"][1]["codes"].update(main=48.0), "integer")
    _fails(good, lambda d: d["pulse_runs"][2].update(codes={"pre": 0, "main": 42, "post": 21}),
           "not linearly independent")
    _fails(good, lambda d: d["pulse_runs"].pop(), "three runs")


def test_garbled_values(good):
    _fails(good, lambda d: d["pulse_runs"][0]["bits"].__setitem__(5, 2), r"bits\[5\]")
    _fails(good, lambda d: d["pulse_runs"][0].update(bits=[0] * 48), "no bit is 1")
    _fails(good, lambda d: d["pulse_runs"][0]["pad_mv"].__setitem__(7, "0.5"), r"pad_mv\[7\]")
    _fails(good, lambda d: d["adjuster"].update(codes=[0, 18, 9, 27, 36, 45, 54, 63]), "ascending")
    _fails(good, lambda d: d["detector"].update(trip_pct=[49.0]), "two trip points")
    _fails(good, lambda d: d.update(pulse_runs="none"), "three runs")


def test_unreadable_sources(tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        blocks.load(tmp_path / "absent.json")
    garbled = tmp_path / "cut.json"
    garbled.write_text('{"format": "arkpeak-blocks-1", "pulse_runs": [')
    with pytest.raises(ModelError, match="not valid JSON"):
        blocks.load(garbled)
    with pytest.raises(ModelError, match="path or a dict"):
        blocks.load(42)


def test_reads_the_check_runs():
    shapes = synthetic.tap_shapes([1.0, 10.0, 4.0, -1.0])
    data = blocks.load(synthetic.blocks_dict(shapes, check=synthetic.CHECK_CODES))
    assert len(data.pulse_runs) == 3
    assert [run.codes for run in data.check_runs] == [synthetic.CHECK_CODES]
    assert blocks.load(synthetic.blocks_dict(shapes)).check_runs == ()


@pytest.mark.parametrize("change, message", [
    (lambda d: d.update(check_runs=[]), "check_runs"),
    (lambda d: d.update(check_runs={"codes": synthetic.CHECK_CODES}), "check_runs"),
    (lambda d: d["check_runs"][0].pop("far_mv"), r"check_runs\[0\]: missing key 'far_mv'"),
    (lambda d: d["check_runs"][0]["codes"].update(main=31), r"check_runs\[0\].codes"),
    (lambda d: d["check_runs"][0]["far_mv"].pop(), r"check_runs\[0\]: far_mv"),
])
def test_garbled_check_runs_fail(change, message):
    shapes = synthetic.tap_shapes([1.0, 10.0, 4.0, -1.0])
    good = synthetic.blocks_dict(shapes, check=synthetic.CHECK_CODES)
    _fails(good, change, message)
