"""Worst-case patterns of peak distortion, on cursors and pulses with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import lane, prbs  # noqa: E402
from model import lane_model, patterns  # noqa: E402
from model.blocks import ModelError  # noqa: E402
from tests import model_synthetic as synthetic  # noqa: E402
from tests.test_model_lane import unity  # noqa: E402


def geometric(second_pre):
    """Cursors from j = -2: pre-cursors second_pre and 5, main 100, post 16 halving each UI
    out to j = 40, so the post tail beyond P cursors is just under 32 * 0.5**P."""
    post = 16 * 0.5 ** np.arange(40)
    return np.concatenate(([second_pre, 5.0, 100.0], post)), -2


# Window rule

@pytest.mark.parametrize("second_pre, expected", [
    (0.9, (2, 5)),   # one pre-cursor would leave the tail 0.3, seven post-cursors
    (0.1, (1, 5)),   # leaving 0.1 out still fits the tail of 1.0 beyond five
    (0.5, (1, 6)),   # a tie of seven goes to the fewer pre-cursors
])
def test_window_of_a_known_tail(second_pre, expected):
    cursors, first = geometric(second_pre)
    assert patterns.window(cursors, first, 1.2) == expected


def test_window_left_out_is_under_the_limit():
    cursors, first = geometric(0.9)
    pre, post = patterns.window(cursors, first, 1.2)
    main = -first
    outside = np.abs(cursors[:main - pre]).sum() + np.abs(cursors[main + post + 1:]).sum()
    assert outside < 1.2
    # one cursor fewer on the post side breaks it
    assert outside + abs(cursors[main + post]) >= 1.2


def test_window_without_room_fails():
    cursors, first = geometric(0.9)
    with pytest.raises(ModelError, match="no window"):
        patterns.window(cursors, first, 0.0)


# Patterns of known cursors

def known_cursors():
    # j = -1 .. 3: pre-cursor +10, main 100, posts -20, +5, -3
    row = np.array([10.0, 100.0, -20.0, 5.0, -3.0])
    return np.array([row, 0.8 * row]), -1, np.array([-60.0, -40.0])


def test_worst_patterns_of_known_cursors():
    cursors, first, levels = known_cursors()
    found = patterns.build(cursors, first, levels, start=17, share=0.001)

    # worst one: parity 0 gives -60 + 100 - 20 - 3 = 17, parity 1 gives -40 + 0.8 * 77 = 21.6
    top = found.top
    assert top.parity == 0 and top.value_mv == pytest.approx(17.0)
    # bits n-3 .. n+1: the negative cursors at j = 3 and 1 set, j = 2 clear, n set, n+1 clear
    assert top.bits.tolist() == [1, 0, 1, 1, 0]
    assert (top.start, top.decided, top.pre, top.post) == (17, 3, 1, 3)

    # worst zero: parity 0 gives -60 + 15 = -45, parity 1 gives -40 + 12 = -28
    bottom = found.bottom
    assert bottom.parity == 1 and bottom.value_mv == pytest.approx(-28.0)
    assert bottom.bits.tolist() == [0, 1, 0, 0, 1]
    assert (bottom.start, bottom.decided) == (22, 3)
    assert found.eye_mv == pytest.approx(45.0)
    assert found.limit_mv == pytest.approx(0.045)

    # from bit 16 the top's decided bit would be odd, and the one more bit that it takes
    # lies past the cursors given
    with pytest.raises(ModelError, match="cursors end"):
        patterns.build(cursors, first, levels, start=16, share=0.001)


def test_worst_patterns_fit_parity_and_pad_to_a_zero_word():
    row = np.array([10.0, 100.0, -20.0, 5.0, -3.0, 0.0, 0.0])
    cursors, first, levels = np.array([row, 0.8 * row]), -1, np.array([-60.0, -40.0])
    found = patterns.build(cursors, first, levels, start=16, share=0.001)
    top, bottom = found.top, found.bottom
    # one more bit before the top puts its decided bit on the even parity
    assert top.bits.tolist() == [0, 1, 0, 1, 1, 0] and top.post == 4
    assert (top.start + top.decided) % 2 == top.parity == 0
    assert bottom.start == top.start + top.length == 22
    assert (bottom.start + bottom.decided) % 2 == bottom.parity == 1
    assert bottom.bits.tolist() == [0, 1, 0, 0, 1]
    # 11 bits and 5 zeros end on a word that holds the bottom's last one, so a zero word follows
    stream = found.bits
    assert stream.size == 24 and not stream[-8:].any()
    assert stream[:11].tolist() == top.bits.tolist() + bottom.bits.tolist()


@pytest.mark.parametrize("change, message", [
    (lambda c, f, lv: (c[:1], f, lv), "two rows"),
    (lambda c, f, lv: (c, 1, lv), "main cursor"),
    (lambda c, f, lv: (np.where(c == 100.0, np.nan, c), f, lv), "NaN"),
    (lambda c, f, lv: (c, f, lv[:1]), "levels"),
    (lambda c, f, lv: (c * 0.01, f, lv), "closed"),
])
def test_garbled_cursors_fail(change, message):
    with pytest.raises(ModelError, match=message):
        patterns.build(*change(*known_cursors()), start=16)


# Cursors and worst-pattern eye of a model with a known pulse

@pytest.fixture(scope="module")
def knot_model():
    # Cursors 0.1, 1, 0.4, -0.1 (x10 mV a unit) from 13 UI after a bit leaves d8
    shapes = synthetic.tap_shapes([1.0, 10.0, 4.0, -1.0])
    return lane_model.LaneModel(synthetic.blocks_dict(shapes), bench=unity)


def test_model_cursors_at_the_main_cursor(knot_model):
    codes = {"pre": 0, "main": 63, "post": 0}
    cursors, first, levels = knot_model.cursors(codes, synthetic.LATENCY_UI)
    main = -first
    for parity in (0, 1):
        assert cursors[parity][main - 1:main + 3] == pytest.approx([63.0, 630.0, 252.0, -63.0])
        assert np.abs(np.delete(cursors[parity], range(main - 1, main + 3))).max() < 1e-9
    assert levels == pytest.approx([-441.0, -441.0])
    with pytest.raises(ModelError, match="before the pulse window"):
        knot_model.cursors(codes, 5.0)


def test_model_cursor_levels_follow_the_clock_ripple():
    # the ripple repeats every 2 UI, so even and odd decided bits see it half a period apart
    shapes = synthetic.tap_shapes([1.0, 10.0, 4.0, -1.0], ripple_mv=0.5)
    model = lane_model.LaneModel(synthetic.blocks_dict(shapes), bench=unity)
    codes = {"pre": 0, "main": 63, "post": 0}
    delay = synthetic.LATENCY_UI + 0.25
    _, _, levels = model.cursors(codes, delay)
    for parity in (0, 1):
        phase = (parity + delay) % 2
        assert levels[parity] == pytest.approx(63 * (-7.0 + synthetic.ripple(phase, 0.5)), abs=1e-6)
    assert abs(levels[0] - levels[1]) > 10


def test_model_worst_pattern_eye_is_peak_distortion(knot_model):
    # The pulse ends inside the window, so the patterns leave nothing out and their eye
    # in the model's waveform is the peak-distortion one, 63 * (10 - 1 - 4 - 1) mV
    codes = {"pre": 0, "main": 63, "post": 0}
    bits = prbs.prbs7(272)
    found = lane.worst_patterns(knot_model, codes, bits)
    assert found.top.bits[found.top.decided] == 1 and found.bottom.bits[found.bottom.decided] == 0
    assert found.top.outside_mv < 1e-9 and found.bottom.outside_mv < 1e-9
    sent = np.concatenate((bits, found.bits))
    eye, alignment = knot_model.pattern_eye(codes, sent, *lane.spans_of(found))
    assert eye.height_mv == pytest.approx(252.0, abs=1e-6)
    assert eye.lowest_one_mv == pytest.approx(126.0, abs=1e-6)
    assert eye.highest_zero_mv == pytest.approx(-126.0, abs=1e-6)
    # decided on the main cursor, 14 UI after the bit leaves d8
    delay_ui = alignment.latency / synthetic.UI + alignment.phase
    assert delay_ui == pytest.approx(synthetic.LATENCY_UI, abs=1e-6)
