import json

import numpy as np
import pytest

from benches import lane

GOOD = {
    "generated_by": "flow/delays.py from a test",
    "corners": {
        "slow": {"d8_max_ps": [281, 276, 290, 268, 285, 279, 272, 288],
                 "d8_min_ps": [246, 241, 255, 236, 250, 244, 238, 252],
                 "clock_latency_ps": 185},
        "fast": {"d8_max_ps": [178, 174, 184, 168, 181, 176, 171, 183],
                 "d8_min_ps": [158, 154, 164, 150, 161, 156, 152, 163],
                 "clock_latency_ps": 118},
        "typical": {"d8_max_ps": [222, 217, 229, 211, 225, 220, 214, 227],
                    "d8_min_ps": [197, 193, 204, 188, 200, 195, 190, 202],
                    "clock_latency_ps": 148},
    },
}


def write(tmp_path, data, name="routed_delays.json"):
    path = tmp_path / name
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


def test_each_process_takes_its_corner_and_bound(tmp_path):
    delays = lane.read_routed_delays(write(tmp_path, GOOD))
    for process, name, key in (("ss", "slow", "d8_max_ps"), ("ff", "fast", "d8_min_ps"),
                               ("tt", "typical", "d8_max_ps")):
        arrivals, used, stand_in = lane.routed_launch(delays, process)
        assert used == name and not stand_in
        assert arrivals == pytest.approx([value * 1e-12 for value in GOOD["corners"][name][key]])
    arrivals, _, _ = lane.routed_launch(delays, "ff")
    assert arrivals[0] == pytest.approx(158e-12)
    assert arrivals[7] == pytest.approx(163e-12)


def test_slow_stands_in_for_a_missing_typical(tmp_path):
    data = json.loads(json.dumps(GOOD))
    del data["corners"]["typical"]
    delays = lane.read_routed_delays(write(tmp_path, data))
    arrivals, used, stand_in = lane.routed_launch(delays, "tt")
    assert (used, stand_in) == ("slow", True)
    assert arrivals[2] == pytest.approx(290e-12)
    del data["corners"]["slow"]
    delays = lane.read_routed_delays(write(tmp_path, data))
    with pytest.raises(lane.LaneError, match="slow"):
        lane.routed_launch(delays, "ss")
    with pytest.raises(lane.LaneError):
        lane.routed_launch(delays, "tt")


def garbled(change):
    data = json.loads(json.dumps(GOOD))
    change(data)
    return data


@pytest.mark.parametrize("data", [
    "",
    "{\"generated_by\": \"x\", \"corners\": {",
    garbled(lambda data: data.pop("generated_by")),
    garbled(lambda data: data.update(generated_by=" ")),
    garbled(lambda data: data.update(corners={})),
    garbled(lambda data: data["corners"].update(medium=data["corners"]["slow"])),
    garbled(lambda data: data["corners"]["slow"]["d8_max_ps"].pop()),
    garbled(lambda data: data["corners"]["fast"]["d8_min_ps"].__setitem__(3, "150")),
    garbled(lambda data: data["corners"]["fast"]["d8_min_ps"].__setitem__(3, True)),
    garbled(lambda data: data["corners"]["fast"]["d8_min_ps"].__setitem__(3, -2)),
    garbled(lambda data: data["corners"]["typical"].pop("clock_latency_ps")),
    garbled(lambda data: data["corners"]["typical"]["d8_min_ps"].__setitem__(0, 300)),
    [1, 2, 3],
])
def test_garbled_delays_fail(tmp_path, data):
    with pytest.raises(lane.LaneError):
        lane.read_routed_delays(write(tmp_path, data))


def test_missing_delays_fail(tmp_path):
    with pytest.raises(lane.LaneError, match="missing"):
        lane.read_routed_delays(tmp_path / "absent.json")


def test_process_from_the_header(tmp_path):
    assert lane.corner_process("tests/cases/crossed_header.spice") == "ss"
    header = tmp_path / "header.spice"
    header.write_text("* ff\n.include /opt/pdk/asap7/models/ngspice/7nm_FF.pm\n.temp 0\n")
    assert lane.corner_process(header) == "ff"
    for text in ("* tt\n.temp 25\n", ".include a/7nm_TT.pm\n.include a/7nm_SS.pm\n"):
        header.write_text(text)
        with pytest.raises(lane.LaneError):
            lane.corner_process(header)
    with pytest.raises(lane.LaneError):
        lane.corner_process(tmp_path / "absent.spice")


def test_flop_clock_delay_takes_off_the_flop():
    arrivals = [200e-12 + index * 1e-12 for index in range(8)]
    delays = lane.flop_clock_delays(arrivals, "tt")
    flop = lane.FLOP_DELAY_PS["tt"] * 1e-12
    assert delays == pytest.approx([arrival - flop for arrival in arrivals])
    with pytest.raises(lane.LaneError):
        lane.flop_clock_delays([flop / 2] + arrivals[1:], "tt")
    with pytest.raises(lane.LaneError):
        lane.flop_clock_delays(arrivals[:7] + [lane.CLK2_PERIOD + flop], "tt")


def clocked(delays, vdd=0.7, edge=10e-12, rise_first=100e-12):
    """clk2 with rising edges at rise_first + k * period and d8 lanes that toggle at the given
    delay after each, on a 0.5 ps grid."""
    t = np.arange(0.0, 5e-9, 0.5e-12)
    phase = (t - rise_first) % lane.CLK2_PERIOD
    clk2 = np.where(phase < lane.CLK2_PERIOD / 2, vdd, 0.0)
    clk2 = np.convolve(clk2, np.ones(int(edge / 0.5e-12)) / int(edge / 0.5e-12), mode="same")
    lanes = []
    for delay in delays:
        count = np.floor((t - rise_first - delay) / lane.CLK2_PERIOD)
        lanes.append(np.where(count % 2 == 0, vdd, 0.0))
    return t, clk2, lanes


def test_arrivals_of_known_edges():
    t, clk2, lanes = clocked([150e-12, 320e-12])
    measured = lane.d8_arrivals(t, clk2, lanes, 0.7, 1e-9, 4e-9)
    assert measured[0] == pytest.approx((150e-12, 150e-12), abs=1e-12)
    assert measured[1] == pytest.approx((320e-12, 320e-12), abs=1e-12)


def test_arrivals_are_taken_from_rising_clock_edges():
    # against the falling edges the same lanes would read 250 ps earlier
    t, clk2, lanes = clocked([300e-12, 60e-12])
    measured = lane.d8_arrivals(t, clk2, lanes, 0.7, 1e-9, 4e-9)
    assert measured[0][0] == pytest.approx(300e-12, abs=1e-12)
    assert measured[1][1] == pytest.approx(60e-12, abs=1e-12)


def test_lane_without_edges_fails():
    t, clk2, lanes = clocked([150e-12])
    with pytest.raises(lane.LaneError, match="d8_1"):
        lane.d8_arrivals(t, clk2, lanes + [np.zeros(t.size)], 0.7, 1e-9, 4e-9)


def test_deck_delays_each_flop_clock_and_its_data(tmp_path):
    corner = {"vdd": 0.7, "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n"}
    codes = {"pre": 0, "main": 44, "post": 19, "dcc": 32}
    delays = [150e-12 + index * 10e-12 for index in range(8)]
    deck = tmp_path / "lane.cir"
    bits = ([0] * 8 + [1] * 8) * 12
    lane.write_deck(corner, bits, codes, False, deck, clock_delays=delays)
    text = deck.read_text()
    assert "Xclock_load clk2 vdd_logic 0 clock_load" in text
    assert "Aclock_delay3 [clk2_sense] [clk2_event3] clock_delay3" in text
    assert "Rclk2_sense clk2 clk2_sense 1k" in text
    assert "Aclock_edge3 [clk2_event3] [clk2_flop3] clock_edge" in text
    model = next(line for line in text.splitlines() if line.startswith(".model clock_delay3 "))
    assert f"rise_delay={180e-12 - lane.CLOCK_EDGE / 2:.6g}" in model
    assert f"fall_delay={180e-12 - lane.CLOCK_EDGE / 2:.6g}" in model
    assert "Xflop3 dq3 clk2_flop3 d8_3 vdd_logic 0 data_flop" in text
    assert "v(d8_7)" in text.split(".save")[1].splitlines()[0]
    # every lane changes first from word 0 to word 1
    for index in (0, 7):
        pwl = next(line for line in text.splitlines() if line.startswith(f"Vd{index} "))
        first_change = float(pwl.split("PWL(")[1].split()[2])
        expected = lane.DATA_START + lane.CLK2_PERIOD / 2 + delays[index]
        assert first_change == pytest.approx(expected, abs=1e-15)
    with pytest.raises(lane.LaneError):
        lane.write_deck(corner, [0, 1] * 96, codes, False, deck, clock_delays=delays[:7])
    with pytest.raises(lane.LaneError):
        lane.write_deck(corner, [0, 1] * 96, codes, False, deck, clock_delays=[0.0] + delays[1:])


def test_deck_without_delays_runs_flops_from_clk2(tmp_path):
    corner = {"vdd": 0.7, "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n"}
    codes = {"pre": 0, "main": 44, "post": 19, "dcc": 32}
    deck = tmp_path / "lane.cir"
    lane.write_deck(corner, [0, 1] * 96, codes, False, deck)
    text = deck.read_text()
    assert "Xflop0 dq0 clk2 d8_0 vdd_logic 0 data_flop" in text
    assert "clock_load" not in text and "v(d8_0)" not in text


def test_cost_per_sent_bit():
    figures = lane.cost_figures(315.0, 37971, 9791, 272)
    assert figures["time_points_per_bit"] == pytest.approx(9791 / 272)
    assert figures["newton_iterations_per_bit"] == pytest.approx(37971 / 272)
    assert figures["cpu_s_per_bit"] == pytest.approx(315.0 / 272)


def test_lane_fails_on_missing_delays(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".include /opt/pdk/asap7/models/ngspice/7nm_TT.pm\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {block} a b\n.ends {block}\n"
                               for block in lane.LEAF_BLOCKS))
    for name, value in (("HEADER", header), ("NETLIST", netlist), ("DIR", tmp_path / "run"),
                        ("CORNER", "tt"), ("VDD", "0.7")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    with pytest.raises(SystemExit) as stop:
        lane.main(["--delays", str(tmp_path / "absent.json")])
    assert stop.value.code == 2
    write(tmp_path, "{", "garbled.json")
    with pytest.raises(SystemExit) as stop:
        lane.main(["--delays", str(tmp_path / "garbled.json")])
    assert stop.value.code == 2


def test_every_bit_launches_on_the_worst_arrival(tmp_path):
    path = write(tmp_path, GOOD)
    for process, launch, latency in (("ss", 290, 185), ("ff", 150, 118), ("tt", 229, 148)):
        header = tmp_path / "header.spice"
        header.write_text(f".include /opt/pdk/asap7/models/ngspice/7nm_{process.upper()}.pm\n")
        launches, clock_delays, figures = lane.launch_setup({"SIGNOFF_HEADER": str(header)}, path)
        assert launches == pytest.approx([launch * 1e-12] * 8)
        flop = lane.FLOP_DELAY_PS[process]
        assert clock_delays == pytest.approx([(launch - flop) * 1e-12] * 8)
        assert figures["d8_launch_ps"] == pytest.approx(launch)
        assert figures["d8_clock_latency_ps"] == latency
        assert figures["d8_delays_stand_in"] == 0


def test_one_delay_drives_every_flop_of_equal_launch(tmp_path):
    corner = {"vdd": 0.7, "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n"}
    codes = {"pre": 0, "main": 44, "post": 19, "dcc": 32}
    deck = tmp_path / "lane.cir"
    lane.write_deck(corner, [0, 1] * 96, codes, False, deck, clock_delays=[200e-12] * 8)
    text = deck.read_text()
    assert text.count("adc_bridge(") == 1
    assert all(f"Xflop{index} dq{index} clk2_flop0 d8_{index}" in text for index in range(8))


def test_deck_relaxes_xspice_truncation_unless_told_not_to(tmp_path):
    corner = {"vdd": 0.7, "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n"}
    codes = {"pre": 0, "main": 44, "post": 19, "dcc": 32}
    delays = [150e-12] * 8
    bits = ([0] * 8 + [1] * 8) * 12
    relaxed, strict = tmp_path / "relaxed.cir", tmp_path / "strict.cir"
    lane.write_deck(corner, bits, codes, False, relaxed, clock_delays=delays)
    lane.write_deck(corner, bits, codes, True, strict, clock_delays=delays, relaxed_trtol=False)
    assert relaxed.read_text().splitlines().count(lane.XSPICE_TRTOL) == 1
    assert lane.XSPICE_TRTOL not in strict.read_text()
