from pathlib import Path

import numpy as np
import pytest

from benches.measure import (Alignment, MeasureError, align_bits, compare_bits, energy_pj_bit,
                             eye_height_mv, eye_width_ui, pattern_eye, read_wrdata, resample)
from benches.prbs import prbs7

CASES = Path(__file__).parent / "cases"
UI = 62.5e-12


# Synthetic far-end waveforms

def _time_points(span, seed=3):
    # Uneven steps between 0.2 and 1.5 ps, like an ngspice transient
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2e-12, 1.5e-12, int(span / 0.2e-12) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= span]


def _gaussian_nrz(bits, delay_ui, amplitude=0.15, sigma_ui=0.2, seed=3):
    """NRZ delayed by delay_ui and smoothed by a zero-phase Gaussian, idle low before."""
    span = (len(bits) + delay_ui + 2) * UI
    fine = np.arange(0.0, span, 0.25e-12)
    index = np.floor((fine - delay_ui * UI) / UI).astype(int)
    valid = (index >= 0) & (index < len(bits))
    levels = np.full(fine.size, -amplitude)
    levels[valid] = np.where(np.asarray(bits)[index[valid]] == 1, amplitude, -amplitude)

    offsets = np.arange(-4 * sigma_ui * UI, 4 * sigma_ui * UI + 1e-15, 0.25e-12)
    kernel = np.exp(-0.5 * (offsets / (sigma_ui * UI)) ** 2)
    padded = np.concatenate((np.full(offsets.size, levels[0]), levels, np.full(offsets.size, levels[-1])))
    smooth = np.convolve(padded, kernel / kernel.sum(), mode="same")[offsets.size:-offsets.size]

    t = _time_points(span - UI, seed)
    return t, np.interp(t, fine, smooth)


def _trapezoid(bits, delay_ui=7.25, rise_ui=0.3, high=0.3, low=-0.1, level=None, shift=None,
               fall_ui=None):
    """NRZ with linear edges that start at each bit boundary.

    level overrides the plateau of a bit and shift moves the edge into a bit, both as
    {bit: value}, the shift in UI.
    """
    level = level or {}
    shift = shift or {}
    fall_ui = rise_ui if fall_ui is None else fall_ui
    plateau = [level.get(n, high if bit else low) for n, bit in enumerate(bits)]
    times, values = [0.0], [plateau[0]]
    for n in range(1, len(bits)):
        start = (delay_ui + n + shift.get(n, 0.0)) * UI
        edge = rise_ui if plateau[n] > plateau[n - 1] else fall_ui
        times += [start, start + edge * UI]
        values += [plateau[n - 1], plateau[n]]
    span = (len(bits) + delay_ui + 1) * UI
    times.append(span)
    values.append(plateau[-1])
    t = _time_points(span)
    return t, np.interp(t, times, values)


def _transitions(bits):
    return [n for n in range(1, len(bits)) if bits[n] != bits[n - 1]]


# Reading wrdata

REQUIRED = ["v(rxp)", "v(rxn)", "i(vsupply)", "v(vdd_pin)", "i(vterm)"]


def test_read_ngspice_file():
    data = read_wrdata(CASES / "wrdata_rc.txt", required=REQUIRED)
    assert set(data) == {"time", *REQUIRED}
    assert data["time"].size == 71
    assert np.all(np.diff(data["time"]) > 0)
    assert data["v(rxp)"][0] == pytest.approx(0.7)
    assert data["v(rxn)"][0] == pytest.approx(0.6)
    assert data["i(vterm)"][0] == pytest.approx(-2e-3)


def test_read_accepts_ngspice_aliases():
    data = read_wrdata(CASES / "wrdata_rc.txt", required=["vterm#branch", "rxp", "V(RXN)"])
    assert "i(vterm)" in data and "v(rxp)" in data


def test_read_drops_repeated_time(tmp_path):
    path = tmp_path / "repeat.txt"
    path.write_text("time v(a)\n0 1\n1e-12 2\n1e-12 3\n2e-12 4\n")
    data = read_wrdata(path)
    assert data["time"].tolist() == [0, 1e-12, 2e-12]
    assert data["v(a)"].tolist() == [1, 3, 4]


def _garble(tmp_path, text):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    return path


def test_read_rejects_name_string():
    with pytest.raises(MeasureError, match="list of names"):
        read_wrdata(CASES / "wrdata_rc.txt", required="v(rxp)")


def test_read_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt")


def test_read_missing_vector():
    with pytest.raises(MeasureError, match=r"missing vectors \['v\(rxq\)'\]"):
        read_wrdata(CASES / "wrdata_rc.txt", required=["v(rxp)", "v(rxq)"])


def test_read_cut_file():
    with pytest.raises(MeasureError, match="line 13 has 3 values for 6 names"):
        read_wrdata(CASES / "wrdata_cut.txt")


@pytest.mark.parametrize("text, message", [
    ("", "empty file"),
    ("time v(a)\n", "0 data rows"),
    ("time v(a)\n0 1\n", "1 data rows"),
    ("0 1\n1e-12 2\n", "set wr_vecnames"),
    ("time v(a) time v(b)\n0 1 0 2\n1 1 1 2\n", "set wr_singlescale"),
    ("v(a) time\n0 1\n1 1\n", "expected time"),
    ("time v(a) a\n0 1 1\n1 1 1\n", "repeated vector names"),
    ("time v(a)\n0 1\ndoAnalyses: TRAN:  Timestep too small\n", "line 3 is not numeric"),
    ("time v(a)\n0 1\n1e-12 2 3\n", "line 3 has 3 values for 2 names"),
    ("time v(a)\n0 1\n1e-12 nan\n2e-12 1\n", "line 3 has NaN or inf in v\\(a\\)"),
    ("time v(a)\n0 1\n2e-12 1\n1e-12 1\n", "time goes backwards at line 4"),
])
def test_read_garbled(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(_garble(tmp_path, text))


def test_resample_linear():
    t = np.array([0.0, 0.3e-12, 1.7e-12, 2.0e-12, 5.0e-12])
    grid, values = resample(t, 2.0 + 1e11 * t, 0.5e-12)
    assert grid.size == 11
    assert np.allclose(np.diff(grid), 0.5e-12)
    assert np.allclose(values, 2.0 + 1e11 * grid)


@pytest.mark.parametrize("t, v, dt", [
    ([0, 1, 2], [0, 1, 2], 0),
    ([0, 1, 2], [0, 1, 2], 5),
    ([0, 2, 1], [0, 1, 2], 0.1),
    ([0, 1, 2], [0, np.nan, 2], 0.1),
    ([0, 1, 2], [0, 1], 0.1),
    ([0], [0], 0.1),
])
def test_resample_rejects(t, v, dt):
    with pytest.raises(MeasureError):
        resample(t, v, dt)


# Alignment and bit compare

@pytest.mark.parametrize("delay_ui", [0.0, 13.3, 39.6])
def test_alignment_finds_delay(delay_ui):
    bits = prbs7(381)
    t, vdiff = _gaussian_nrz(bits, delay_ui)
    alignment = align_bits(t, vdiff, bits, UI, max_latency_ui=40)
    assert alignment.latency_ui == pytest.approx(delay_ui, abs=0.05)
    assert 0.35 < alignment.phase < 0.65
    assert alignment.errors == 0

    assert compare_bits(t, vdiff, bits, UI, alignment, first_bit=40, n_bits=254) == (0, 254)


def test_alignment_from_later_start():
    # Bits that leave from 8 UI on: the latency counts from there
    bits = prbs7(381)
    t, vdiff = _gaussian_nrz(bits, 8 + 13.3)
    alignment = align_bits(t, vdiff, bits, UI, t0=8 * UI)
    assert alignment.latency_ui == pytest.approx(13.3, abs=0.05)
    assert compare_bits(t, vdiff, bits, UI, alignment, 40, 254) == (0, 254)


def test_alignment_over_stated_bits():
    bits = prbs7(381)
    t, vdiff = _gaussian_nrz(bits, 13.3)
    alignment = align_bits(t, vdiff, bits, UI, first_bit=40, n_bits=254)
    assert (alignment.errors, alignment.bits) == (0, 254)
    assert alignment.latency_ui == pytest.approx(13.3, abs=0.05)
    with pytest.raises(MeasureError, match="do not fit the data"):
        align_bits(t, vdiff, bits, UI, first_bit=40, n_bits=320)


def test_alignment_not_fooled_by_inversion():
    bits = prbs7(381)
    t, vdiff = _gaussian_nrz(bits, 13.3)
    alignment = align_bits(t, -vdiff, bits, UI)
    errors, compared = compare_bits(t, -vdiff, bits, UI, alignment, first_bit=40, n_bits=254)
    assert compared == 254
    assert errors > 0.3 * compared
    assert alignment.errors > 0.3 * alignment.bits


def test_alignment_of_unrelated_waveform_gives_errors():
    bits = prbs7(381)
    other = np.random.default_rng(11).integers(0, 2, 381)
    t, vdiff = _gaussian_nrz(other, 13.3)
    alignment = align_bits(t, vdiff, bits, UI)
    errors, compared = compare_bits(t, vdiff, bits, UI, alignment, first_bit=40, n_bits=254)
    assert errors > 0.2 * compared


def test_alignment_rejects_repeating_pattern_within_range():
    bits = prbs7(508)
    t, vdiff = _gaussian_nrz(bits, 13.3)
    with pytest.raises(MeasureError, match="two latencies"):
        align_bits(t, vdiff, bits, UI, max_latency_ui=200)


@pytest.mark.parametrize("change, message", [
    (lambda t, v, b: (t, np.full_like(v, 0.2), b), "never crosses zero"),
    (lambda t, v, b: (t, np.where(t > 3e-9, np.nan, v), b), "NaN"),
    (lambda t, v, b: (t[::-1], v, b), "not strictly increasing"),
    (lambda t, v, b: (t, v[:-1], b), "points against"),
    (lambda t, v, b: (t, v, np.where(b == 1, 2, 0)), "0 or 1"),
    (lambda t, v, b: (t, v, np.ones_like(b)), "single level"),
    (lambda t, v, b: (t[t < 30 * UI], v[t < 30 * UI], b), "bits fit"),
])
def test_alignment_rejects_garbled(change, message):
    bits = prbs7(381)
    t, vdiff = _gaussian_nrz(bits, 13.3)
    with pytest.raises(MeasureError, match=message):
        align_bits(*change(t, vdiff, bits), UI)


@pytest.mark.parametrize("arguments, message", [
    (dict(ui=0.0), "ui"), (dict(t0=float("nan")), "t0"), (dict(first_bit=-1), "first_bit"),
    (dict(max_latency_ui=None), "max_latency_ui"), (dict(oversample=2), "oversample")])
def test_alignment_rejects_bad_arguments(arguments, message):
    bits = prbs7(381)
    t, vdiff = _gaussian_nrz(bits, 13.3)
    with pytest.raises(MeasureError, match=message):
        align_bits(t, vdiff, bits, **{"ui": UI, **arguments})


def _aligned_trapezoid(bits, **shape):
    t, vdiff = _trapezoid(bits, **shape)
    return t, vdiff, align_bits(t, vdiff, bits, UI)


@pytest.mark.parametrize("flip, expected", [(40, 1), (293, 1), (39, 0), (294, 0)])
def test_compare_window_edges(flip, expected):
    # The window is bits 40 to 293: a wrong bit just inside counts, just outside not
    bits = prbs7(320)
    t, vdiff, alignment = _aligned_trapezoid(bits)
    sent = bits.copy()
    sent[flip] ^= 1
    assert compare_bits(t, vdiff, sent, UI, alignment, first_bit=40, n_bits=254) == (expected, 254)


def test_compare_window_outside_data():
    bits = prbs7(320)
    t, vdiff, alignment = _aligned_trapezoid(bits)
    with pytest.raises(MeasureError, match="data covers bits up to"):
        compare_bits(t, vdiff, prbs7(500), UI, alignment, first_bit=100, n_bits=300)
    with pytest.raises(MeasureError, match="only 300 bits were sent"):
        compare_bits(t, vdiff, bits[:300], UI, alignment, first_bit=100, n_bits=210)
    with pytest.raises(MeasureError, match="n_bits"):
        compare_bits(t, vdiff, bits, UI, alignment, first_bit=40, n_bits=0)
    with pytest.raises(MeasureError, match="first_bit"):
        compare_bits(t, vdiff, bits, UI, alignment, first_bit=None)
    with pytest.raises(MeasureError, match="from align_bits"):
        compare_bits(t, vdiff, bits, UI, (7.25 * UI, 0.5), first_bit=40)
    with pytest.raises(MeasureError, match="differs from the alignment"):
        compare_bits(t, vdiff, bits, UI / 2, alignment, first_bit=40)


# Eye

HEIGHT_MV = 400.0
WIDTH_UI = 1.0 - 0.5 * 0.3


def test_trapezoid_eye():
    bits = prbs7(320)
    t, vdiff, alignment = _aligned_trapezoid(bits)
    assert eye_height_mv(t, vdiff, bits, UI, alignment, 40, 254) == pytest.approx(HEIGHT_MV, rel=0.01)
    assert eye_width_ui(t, vdiff, bits, UI, alignment, 40, 254) == pytest.approx(WIDTH_UI, rel=0.01)


def test_eye_scales_with_signal():
    bits = prbs7(320)
    t, vdiff, alignment = _aligned_trapezoid(bits, high=0.6, low=-0.2)
    assert eye_height_mv(t, vdiff, bits, UI, alignment, 40, 254) == pytest.approx(2 * HEIGHT_MV, rel=0.01)
    assert eye_width_ui(t, vdiff, bits, UI, alignment, 40, 254) == pytest.approx(WIDTH_UI, rel=0.01)


def test_eye_with_slow_rise_fast_fall():
    # Ones settle 0.8 UI into the bit, so the best phase sits late, and the crossings at
    # 0.4 UI (rising) and 1.05 UI (falling) bound the width
    bits = prbs7(320)
    t, vdiff, alignment = _aligned_trapezoid(bits, rise_ui=0.8, fall_ui=0.1, high=0.2, low=-0.2)
    assert eye_height_mv(t, vdiff, bits, UI, alignment, 40, 254) == pytest.approx(400.0, rel=0.01)
    assert eye_width_ui(t, vdiff, bits, UI, alignment, 40, 254) == pytest.approx(0.65, rel=0.01)
    assert compare_bits(t, vdiff, bits, UI, alignment, 40, 254) == (0, 254)


@pytest.mark.parametrize("bit, expected", [
    (40, 360.0), (293, 360.0), (39, HEIGHT_MV), (294, HEIGHT_MV)])
def test_eye_height_takes_worst_bit(bit, expected):
    # A one 40 mV low or a zero 40 mV high, first or last in the window, or just outside
    bits = prbs7(320)
    worse = {bit: 0.26 if bits[bit] else -0.06}
    t, vdiff, alignment = _aligned_trapezoid(bits, level=worse)
    assert eye_height_mv(t, vdiff, bits, UI, alignment, 40, 254) == pytest.approx(expected, rel=0.01)


def _edge_cases():
    bits = prbs7(320)
    edges = _transitions(bits)
    inside = [n for n in edges if 40 <= n <= 294]
    outside_before = max(n for n in edges if n < 40)
    outside_after = min(n for n in edges if n > 294)
    return [(inside[0], WIDTH_UI - 0.05), (inside[-1], WIDTH_UI - 0.05),
            (outside_before, WIDTH_UI), (outside_after, WIDTH_UI)]


@pytest.mark.parametrize("boundary, expected", _edge_cases())
def test_eye_width_takes_worst_edge(boundary, expected):
    # An early rising or late falling edge by 0.05 UI closes the eye from one side
    bits = prbs7(320)
    skew = -0.05 if bits[boundary] else 0.05
    t, vdiff, alignment = _aligned_trapezoid(bits, shift={boundary: skew})
    assert eye_width_ui(t, vdiff, bits, UI, alignment, 40, 254) == pytest.approx(expected, rel=0.01)


def test_closed_eye():
    # A lone one 50 mV below the zeros
    bits = prbs7(320)
    lone = next(n for n in range(100, 290) if bits[n - 1:n + 2].tolist() == [0, 1, 0])
    t, vdiff, alignment = _aligned_trapezoid(bits, level={lone: -0.15})
    assert compare_bits(t, vdiff, bits, UI, alignment, 40, 254) == (1, 254)
    assert eye_height_mv(t, vdiff, bits, UI, alignment, 40, 254) == pytest.approx(-50.0, rel=0.01)
    assert eye_width_ui(t, vdiff, bits, UI, alignment, 40, 254) == 0.0


def test_eye_rejects_garbled():
    bits = prbs7(320)
    t, vdiff, alignment = _aligned_trapezoid(bits)
    with pytest.raises(MeasureError, match="NaN"):
        eye_height_mv(t, np.where(t > 5e-9, np.nan, vdiff), bits, UI, alignment, 40)
    with pytest.raises(MeasureError, match="single level"):
        eye_height_mv(t, vdiff, np.zeros_like(bits), UI, alignment, 40)
    early = Alignment(latency=0.0, phase=0.5, ui=UI, t0=0.0, errors=0, bits=254)
    with pytest.raises(MeasureError, match="data covers bits from 1"):
        eye_width_ui(t, vdiff, bits, UI, early, 0)
    with pytest.raises(MeasureError, match="single level"):
        eye_width_ui(t, np.full_like(vdiff, 0.3), np.ones_like(bits), UI, alignment, 40)
    with pytest.raises(MeasureError, match="not strictly increasing"):
        eye_width_ui(np.sort(t)[::-1], vdiff, bits, UI, alignment, 40)
    late = Alignment(latency=alignment.latency + 400 * UI, phase=alignment.phase, ui=UI, t0=0.0,
                     errors=0, bits=254)
    with pytest.raises(MeasureError, match="no bit"):
        eye_height_mv(t, vdiff, bits, UI, late, 40)


def test_wrdata_round_trip(tmp_path):
    bits = prbs7(300)
    t, vdiff = _gaussian_nrz(bits, 13.3)
    rows = np.column_stack((t, 0.4 + vdiff / 2, 0.4 - vdiff / 2))
    path = tmp_path / "far_end.txt"
    np.savetxt(path, rows, fmt="% .8e", header=" time            v(rxp)          v(rxn)",
               comments="")
    data = read_wrdata(path, required=["v(rxp)", "v(rxn)"])
    far = data["v(rxp)"] - data["v(rxn)"]
    alignment = align_bits(data["time"], far, bits, UI)
    assert alignment.latency_ui == pytest.approx(13.3, abs=0.05)
    assert compare_bits(data["time"], far, bits, UI, alignment, 40, 220) == (0, 220)


# Energy

def _supply(current, t):
    # ngspice gives a source that delivers current a negative branch current
    return -0.7 * np.full(t.size, -current)


def test_energy_constant_current():
    t = _time_points(2e-9)
    energy = energy_pj_bit(t, [_supply(31e-3, t)], 0.2e-9, 1.9e-9, 16e9)
    assert energy == pytest.approx(1.356, abs=5e-4)


def test_energy_sums_named_traces():
    t = _time_points(2e-9)
    traces = {"supply": _supply(25e-3, t), "termination": _supply(6e-3, t)}
    assert energy_pj_bit(t, traces, 0.2e-9, 1.9e-9, 16e9) == pytest.approx(1.356, abs=5e-4)


def test_energy_weights_uneven_steps():
    # Dense samples at 10 mW, sparse ones at 30 mW: the mean is over time, not samples
    t = np.concatenate((np.linspace(0, 5e-9, 5001), np.linspace(5e-9 + 1e-15, 10e-9, 11)))
    power = np.where(t <= 5e-9, 10e-3, 30e-3)
    assert energy_pj_bit(t, [power], 0.0, 10e-9, 16e9) == pytest.approx(20e-3 / 16e9 * 1e12, rel=1e-3)
    assert energy_pj_bit(t, [power], 6e-9, 9e-9, 16e9) == pytest.approx(30e-3 / 16e9 * 1e12, rel=1e-6)


@pytest.mark.parametrize("swapped", ["supply", "termination"])
def test_energy_rejects_swapped_sign(swapped):
    t = _time_points(2e-9)
    traces = {"supply": _supply(25e-3, t), "termination": _supply(6e-3, t)}
    traces[swapped] = -traces[swapped]
    with pytest.raises(MeasureError, match=f"{swapped}: mean power .* negative"):
        energy_pj_bit(t, traces, 0.2e-9, 1.9e-9, 16e9)


@pytest.mark.parametrize("start, stop", [(-1e-12, 1e-9), (0.5e-9, 2.5e-9), (1e-9, 1e-9),
                                         (1.5e-9, 1e-9), (None, 1e-9)])
def test_energy_rejects_window_outside_data(start, stop):
    t = _time_points(2e-9)
    with pytest.raises(MeasureError, match="window|not a number"):
        energy_pj_bit(t, [_supply(31e-3, t)], start, stop, 16e9)


def test_energy_rejects_garbled():
    t = _time_points(2e-9)
    good = _supply(31e-3, t)
    with pytest.raises(MeasureError, match="NaN"):
        energy_pj_bit(t, [np.where(t > 1e-9, np.nan, good)], 0, 1.9e-9, 16e9)
    with pytest.raises(MeasureError, match="points against"):
        energy_pj_bit(t, [good[:-5]], 0, 1.9e-9, 16e9)
    with pytest.raises(MeasureError, match="empty"):
        energy_pj_bit(t, {}, 0, 1.9e-9, 16e9)
    with pytest.raises(MeasureError, match="bit_rate"):
        energy_pj_bit(t, [good], 0, 1.9e-9, 0)


# Worst-pattern eye

def _held_levels(levels):
    """A waveform that holds each bit's level over its UI from t = 0, bits on a 1 ps grid."""
    t = np.arange(0.0, (len(levels) + 2) * UI, 1e-12)
    index = np.minimum((t / UI).astype(int), len(levels) - 1)
    return t, np.asarray(levels, dtype=float)[index]


# Bits 0-7 hold a lower one and a higher zero than either pattern, bits 8-11 are the top
# pattern and bits 12-15 the bottom one, then idle
PATTERN_BITS = [1, 0, 1, 0, 1, 0, 1, 0, 0, 1, 1, 0, 1, 0, 0, 1, 0, 0]
PATTERN_LEVELS = [0.01, -0.01, 0.3, -0.3, 0.3, -0.3, 0.3, -0.3,
                  -0.2, 0.25, 0.18, -0.35, 0.4, -0.12, -0.05, 0.22, -0.3, -0.3]
TOP, BOTTOM = (8, 4), (12, 4)


def _pattern_alignment(phase=0.5):
    return Alignment(latency=0.0, phase=phase, ui=UI, t0=0.0, errors=0, bits=16)


def test_pattern_eye_of_known_levels():
    t, v = _held_levels(PATTERN_LEVELS)
    eye = pattern_eye(t, v, PATTERN_BITS, UI, _pattern_alignment(), TOP, BOTTOM)
    # lowest one of the top is bit 10 (0.18), highest zero of the bottom bit 14 (-0.05)
    assert eye.lowest_one_mv == pytest.approx(180.0)
    assert eye.highest_zero_mv == pytest.approx(-50.0)
    assert eye.height_mv == pytest.approx(230.0)


def test_pattern_eye_with_top_and_bottom_swapped_differs():
    t, v = _held_levels(PATTERN_LEVELS)
    swapped = pattern_eye(t, v, PATTERN_BITS, UI, _pattern_alignment(), BOTTOM, TOP)
    # lowest one of bits 12-15 (0.22) less the highest zero of bits 8-11 (-0.2)
    assert swapped.height_mv == pytest.approx(420.0)


def test_pattern_eye_samples_at_the_aligned_phase():
    # A ramp inside bit 10 only: 0.18 V at the middle, 0.1 V a quarter UI in
    t, v = _held_levels(PATTERN_LEVELS)
    inside = (t >= 10 * UI) & (t < 11 * UI)
    v = v.copy()
    v[inside] = 0.02 + 0.32 * (t[inside] / UI - 10)
    assert pattern_eye(t, v, PATTERN_BITS, UI, _pattern_alignment(0.5), TOP,
                       BOTTOM).lowest_one_mv == pytest.approx(180.0, abs=0.5)
    assert pattern_eye(t, v, PATTERN_BITS, UI, _pattern_alignment(0.25), TOP,
                       BOTTOM).lowest_one_mv == pytest.approx(100.0, abs=0.5)


@pytest.mark.parametrize("top, bottom, message", [
    ((8, 1), BOTTOM, "top pattern holds no 1"),
    (TOP, (15, 1), "bottom pattern holds no 0"),
    (None, BOTTOM, "top"),
    (TOP, (12,), "bottom"),
    (TOP, (12, 40), "window ends"),
])
def test_pattern_eye_rejects_missing_or_garbled(top, bottom, message):
    t, v = _held_levels(PATTERN_LEVELS)
    with pytest.raises(MeasureError, match=message):
        pattern_eye(t, v, PATTERN_BITS, UI, _pattern_alignment(), top, bottom)
    v[3] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        pattern_eye(t, v, PATTERN_BITS, UI, _pattern_alignment(), TOP, BOTTOM)
