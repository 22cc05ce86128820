"""Bench clock of the lane: seeded edge jitter and input duty."""

import re

import numpy as np
import pytest

from benches import lane

LONG = 2e-6  # 32000 edges


def test_same_seed_gives_the_same_edges():
    ideal, first = lane.clock_edges(20e-9, 42.0, seed=5)
    _, again = lane.clock_edges(20e-9, 42.0, seed=5)
    _, other = lane.clock_edges(20e-9, 42.0, seed=6)
    assert np.array_equal(first, again)
    assert not np.allclose(first, other, rtol=0, atol=1e-15)
    assert ideal.size > 300 and first.size == ideal.size


def test_jitter_is_gaussian_at_its_rms():
    ideal, edges = lane.clock_edges(LONG, 50.0)
    moves = edges - ideal
    assert moves.size > 30000
    assert np.std(moves) == pytest.approx(lane.JITTER_RMS, rel=0.02)
    assert abs(np.mean(moves)) < 0.02 * lane.JITTER_RMS
    # a Gaussian puts 68.3 % of the draws within one sigma
    inside = np.count_nonzero(np.abs(moves) < lane.JITTER_RMS) / moves.size
    assert inside == pytest.approx(0.683, abs=0.01)
    # every edge moves on its own
    assert abs(np.corrcoef(moves[:-1], moves[1:])[0, 1]) < 0.03


@pytest.mark.parametrize("duty", [42.0, 50.0, 58.0])
def test_input_duty_is_the_high_share_of_ckp(duty):
    ideal, _ = lane.clock_edges(20e-9, duty, rms=0.0)
    falls, rises = ideal[0::2], ideal[1::2]
    assert np.allclose(np.diff(falls), lane.CLOCK_PERIOD, rtol=0, atol=1e-18)
    # ckp is low from a fall to the next rise and high from that rise to the next fall
    high = falls[1:] - rises[:-1]
    assert np.allclose(high / lane.CLOCK_PERIOD, duty / 100, rtol=0, atol=1e-9)
    # the falls stay where the 50 % clock had them
    assert falls[0] == pytest.approx(lane.CLOCK_DELAY + lane.CLOCK_RAMP / 2)


def test_clock_pwl_follows_the_edges():
    ideal, edges = lane.clock_edges(1e-9, 42.0)
    text = lane.clock_pwl(edges, 0.7, 0.4)
    values = [float(word) for word in text.split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    assert np.all(np.diff(times) > 0)
    assert levels[0] == 0.7
    middles = 0.5 * (times[1::2] + times[2::2])
    assert np.allclose(middles, edges, rtol=0, atol=1e-20)
    # high first, then low after the first edge, and so on
    assert levels[2] == 0.4 and levels[4] == 0.7


@pytest.mark.parametrize("duty, rms, message", [
    (20.0, 0.2e-12, "30 to 70"),
    (50.0, float("nan"), "rms"),
    (50.0, -1e-12, "rms"),
    (30.0, 20e-12, "overlap"),
])
def test_clock_settings_refused(duty, rms, message):
    with pytest.raises(lane.LaneError, match=message):
        lane.clock_edges(20e-9, duty, rms=rms)


def test_deck_takes_the_jittered_clock(tmp_path):
    corner = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "vdd": 0.7}
    codes = {"pre": 0, "main": 45, "post": 18, "dcc": 32}
    deck = tmp_path / "lane.cir"
    lane.write_deck(corner, [0, 1] * 136, codes, False, deck, clock=(58.0, 3, 0.2e-12))
    text = deck.read_text()
    assert "* input duty 58 %, 0.2 ps rms of jitter from seed 3" in text
    found = re.search(r"^Vckp ckp_src 0 PWL\((.*)\)$", text, re.MULTILINE)
    assert found and "PULSE" not in text
    _, edges = lane.clock_edges(lane.DATA_START + (272 + lane.MAX_LATENCY_UI) * lane.UI, 58.0,
                                seed=3)
    assert found.group(1) == lane.clock_pwl(edges, 0.7, 0.7 - 0.3)

    lane.write_deck(corner, [0, 1] * 136, codes, False, deck)
    assert "Vckp ckp_src 0 PULSE(" in deck.read_text()
