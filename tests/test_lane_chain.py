import math

import numpy as np
import pytest

from benches import lane, model_bench, prbs


def test_rtl_lanes_follow_port_order():
    lanes = lane.rtl_lanes([0x01, 0x80, 0x02])
    assert lanes.shape == (8, 3)
    assert list(lanes[0]) == [1, 0, 0]
    assert list(lanes[7]) == [0, 1, 0]
    assert list(lanes[1]) == [0, 0, 1]
    assert lanes[2:7].sum() == 0


def test_rtl_lanes_match_serial_order():
    words = [0x35, 0xC1, 0x7E, 0x00, 0xFF, 0x96]
    bits = model_bench.serial_bits(words)
    assert np.array_equal(lane.rtl_lanes(words), prbs.d8_lanes(bits))


@pytest.mark.parametrize("words", [[], [256], [-1], [0x12, 0x1FF]])
def test_rtl_lanes_refuse_garbled_words(words):
    with pytest.raises(lane.LaneError):
        lane.rtl_lanes(words)


def test_serial_bits_send_bit_0_first():
    assert model_bench.serial_bits([0x01, 0x80]) == [1, 0, 0, 0, 0, 0, 0, 0,
                                                     0, 0, 0, 0, 0, 0, 0, 1]


@pytest.mark.parametrize("words", [[], [0x100], [-3]])
def test_serial_bits_refuse_garbled_words(words):
    with pytest.raises(model_bench.ChainError):
        model_bench.serial_bits(words)


def test_model_error_against_the_lane():
    assert lane.model_error_pct(100.0, 80.0) == pytest.approx(25.0)
    assert lane.model_error_pct(80.0, 100.0) == pytest.approx(20.0)
    assert lane.model_error_pct(107.7, 107.7) == 0.0


@pytest.mark.parametrize("model, lane_height", [(50.0, 0.0), (50.0, -3.0), (math.nan, 90.0),
                                                (90.0, math.inf)])
def test_model_error_refuses_closed_or_garbled_eyes(model, lane_height):
    with pytest.raises(lane.LaneError):
        lane.model_error_pct(model, lane_height)


def test_worst_pattern_error_against_the_model():
    # a share of the model's height, so the two orders differ
    assert lane.worst_pattern_error_pct(100.0, 80.0) == pytest.approx(20.0)
    assert lane.worst_pattern_error_pct(80.0, 100.0) == pytest.approx(25.0)
    # a closed lane eye is a figure, not an error
    assert lane.worst_pattern_error_pct(50.0, -5.0) == pytest.approx(110.0)


@pytest.mark.parametrize("model, lane_height", [(0.0, 50.0), (-3.0, 50.0), (math.nan, 90.0),
                                                (90.0, math.inf)])
def test_worst_pattern_error_refuses_closed_or_garbled_eyes(model, lane_height):
    with pytest.raises(lane.LaneError):
        lane.worst_pattern_error_pct(model, lane_height)


class _Result:
    def __init__(self, ports):
        self.taps_ports = ports


def test_dac_codes_from_the_ports():
    assert model_bench.dac_codes(_Result({"pre": 1, "main": 41, "post": 21})) == \
        {"pre": 1, "main": 41, "post": 21}


@pytest.mark.parametrize("ports", [{}, {"pre": 1, "main": 41}, None, {"pre": "x", "main": 1,
                                                                       "post": 2}])
def test_dac_codes_refuse_missing_ports(ports):
    with pytest.raises(model_bench.ChainError):
        model_bench.dac_codes(_Result(ports))
