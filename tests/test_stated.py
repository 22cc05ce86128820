import pytest

from benches import stated


@pytest.mark.parametrize("value, over", [(0.030, -0.006), (0.042, 0.006)])
def test_a_figure_is_signed_against_its_corner(value, over):
    table = {"ss": 0.036, "tt": 0.050}
    figures = stated.beside("tail_dip", value, table, "ss")
    assert figures == {"tail_dip_stated_v": 0.036, "tail_dip_over_stated_v": pytest.approx(over)}


def test_nothing_at_a_corner_with_none_stated():
    assert stated.beside("output_low", 0.35, stated.LANE_OUTPUT_LOW_V, "nocorner") == {}
    assert stated.beside("output_low", 0.35, stated.LANE_OUTPUT_LOW_V, None) == {}


def test_every_locked_corner_is_stated():
    for table in (stated.TAIL_DIP_V, stated.LANE_OUTPUT_LOW_V):
        assert sorted(table) == ["ff", "ss", "tt"]
    assert all(0 < value < 0.1 for value in stated.TAIL_DIP_V.values())
    assert all(0.32 < value < 0.5 for value in stated.LANE_OUTPUT_LOW_V.values())
