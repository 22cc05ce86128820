"""Statistical eye at 1e-12 on pulses with known answers."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import ber, lane_model  # noqa: E402
from model.blocks import ModelError  # noqa: E402

S = 16
A = 100.0
RAMP_UI = 0.2
Q_ONE = ber.q_inverse(1e-12)
# Q at twice the target, where half of the ones or zeros sit at the worst level
Q_HALF = ber.q_inverse(2e-12)


def trapezoid(amplitude, centre=3.0, ramp=RAMP_UI, uis=8):
    """Flat top of 1 - ramp UI, straight ramps, nothing outside its own UI."""
    t = np.arange(uis * S) / S
    return np.clip((0.5 - np.abs(t - centre)) / ramp, 0.0, 1.0) * amplitude


def eye(pulses, levels, noise_mv=0.0, rj_ui=0.0):
    pulses = np.atleast_2d(pulses)
    levels = np.atleast_2d(levels)
    return ber.StatisticalEye(pulses, levels, S, noise_mv, rj_ui).eye()


def flat(value, size=8 * S):
    return np.full(size, value)


def test_q_inverse():
    assert Q_ONE == pytest.approx(7.0345, abs=1e-3)
    assert Q_HALF == pytest.approx(6.9372, abs=1e-3)


def test_height_without_isi():
    sigma = 1.0
    result = eye(trapezoid(2 * A), flat(-A), noise_mv=sigma)
    assert result.height_mv == pytest.approx(2 * (A - Q_ONE * sigma), abs=0.01)
    assert result.threshold_mv == pytest.approx(0.0, abs=0.01)


def test_width_without_noise_or_jitter():
    result = eye(trapezoid(2 * A), flat(-A))
    assert result.height_mv == pytest.approx(2 * A, abs=0.01)
    assert result.width_ui == pytest.approx(1 - RAMP_UI, abs=1e-3)


def test_width_shrinks_with_jitter():
    sigma_ui = 0.02
    still = eye(trapezoid(2 * A), flat(-A))
    shaken = eye(trapezoid(2 * A), flat(-A), rj_ui=sigma_ui)
    assert still.width_ui - shaken.width_ui == pytest.approx(2 * Q_ONE * sigma_ui, abs=5e-4)
    assert shaken.height_mv == pytest.approx(still.height_mv, abs=0.01)


def test_noise_on_the_ramps_narrows_the_eye():
    # On a ramp of 2A over RAMP_UI the noise is a timing error of sigma * RAMP_UI / 2A
    sigma = 1.0
    result = eye(trapezoid(2 * A), flat(-A), noise_mv=sigma)
    shift = Q_ONE * sigma * RAMP_UI / (2 * A)
    assert result.width_ui == pytest.approx(1 - RAMP_UI - 2 * shift, abs=5e-4)


@pytest.mark.parametrize("post", [-40.0, 40.0])
def test_post_cursor_either_sign(post):
    # Ones at A and A + post, zeros at -A and -A + post, each with half the bits
    sigma = 0.5
    pulse = trapezoid(2 * A) + trapezoid(post, centre=4.0)
    result = eye(pulse, flat(-A), noise_mv=sigma)
    assert result.height_mv == pytest.approx(2 * A - abs(post) - 2 * Q_HALF * sigma, abs=0.02)
    assert result.threshold_mv == pytest.approx(post / 2, abs=0.02)


def test_inverted_pulse_closes_the_eye():
    # Ones sit below zeros wherever the pulse is, so the best is where it has gone and ones
    # and zeros share the all-zero level
    sigma = 0.5
    result = eye(-trapezoid(2 * A), flat(A), noise_mv=sigma)
    assert result.height_mv == pytest.approx(-2 * Q_ONE * sigma, abs=0.02)
    assert result.width_ui == 0.0


@pytest.mark.parametrize("first, second", [(100.0, 80.0), (80.0, 100.0)])
def test_smaller_parity_sets_the_eye(first, second):
    sigma = 0.5
    pulses = [trapezoid(2 * first), trapezoid(2 * second)]
    levels = [flat(-first), flat(-second)]
    result = eye(pulses, levels, noise_mv=sigma)
    assert result.height_mv == pytest.approx(2 * (80.0 - Q_HALF * sigma), abs=0.02)


def test_bathtub_reaches_the_target_at_the_edges():
    result = eye(trapezoid(2 * A), flat(-A), noise_mv=0.5, rj_ui=0.01)
    assert np.all(np.diff(result.phase_ui) >= 0)
    assert result.ber.min() < 1e-14

    # Zeros never err here, so the bathtub sits at half the target at each edge
    level = np.log10(np.maximum(result.ber, 1e-300)) - math.log10(0.5e-12)
    inside = np.nonzero(level <= 0)[0]
    left, right = inside[0], inside[-1]
    left_edge = np.interp(0.0, [level[left], level[left - 1]],
                          result.phase_ui[[left, left - 1]])
    right_edge = np.interp(0.0, [level[right], level[right + 1]],
                           result.phase_ui[[right, right + 1]])
    assert left_edge == pytest.approx(-0.5 * result.width_ui, abs=1e-3)
    assert right_edge - left_edge == pytest.approx(result.width_ui, abs=1e-3)


@pytest.mark.parametrize("value", [None, float("nan"), -0.1, "0.3", True, float("inf")])
def test_garbled_noise_fails(value):
    with pytest.raises(ModelError):
        eye(trapezoid(2 * A), flat(-A), noise_mv=value)
    with pytest.raises(ModelError):
        eye(trapezoid(2 * A), flat(-A), rj_ui=value)


def test_garbled_pulses_fail():
    pulse = trapezoid(2 * A)
    broken = pulse.copy()
    broken[5] = np.nan
    with pytest.raises(ModelError):
        eye(broken, flat(-A))
    with pytest.raises(ModelError):
        eye(pulse, flat(-A, size=pulse.size - 1))
    with pytest.raises(ModelError):
        eye([pulse, pulse, pulse], [flat(-A)] * 3)


def test_lane_model_eye_lies_above_the_worst_case():
    model = lane_model.LaneModel(ROOT / "tests" / "cases" / "blocks_tt.json")
    codes = {"pre": 0, "main": 44, "post": 19}
    worst = model.peak_distortion(codes)
    quiet = ber.ber_eye(model, codes, 0.0, 0.0)
    noisy = ber.ber_eye(model, codes, 0.3, 0.1)
    assert quiet.height_mv >= worst.height_mv - 0.1
    assert quiet.width_ui >= worst.width_ui - 0.01
    assert noisy.height_mv < quiet.height_mv - 0.3
    assert noisy.width_ui < quiet.width_ui


def test_bathtub_file_reads_back(tmp_path):
    from benches import model_bench, plot_bathtub

    result = eye(trapezoid(2 * A), flat(-A), noise_mv=0.5, rj_ui=0.01)
    path = tmp_path / "bathtub.txt"
    text = model_bench.bathtub_text("ss", {"pre": 1, "main": 41, "post": 21}, 0.5, 0.625, result)
    path.write_text(text)
    settings, phase, ber_values = plot_bathtub.read_bathtub(path)
    assert settings["codes"] == (1, 41, 21)
    assert settings["width_ui"] == pytest.approx(result.width_ui, abs=1e-5)
    assert phase == pytest.approx(result.phase_ui, abs=1e-6)

    lines = text.splitlines()
    garbled = {
        "missing": None,
        "no_settings": "\n".join(lines[:1] + lines[2:]),
        "cut_row": "\n".join(lines[:-1] + [lines[-1].split()[0]]),
        "ber_above_one": "\n".join(lines + ["0.9 1.5"]),
        "no_rows": "\n".join(lines[:3]),
    }
    for name, content in garbled.items():
        broken = tmp_path / f"{name}.txt"
        if content is not None:
            broken.write_text(content + "\n")
        with pytest.raises(plot_bathtub.BathtubError):
            plot_bathtub.read_bathtub(broken)
