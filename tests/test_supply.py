import math
from types import SimpleNamespace

import numpy as np
import pytest

from benches import lane, model_bench, prbs, supply


def test_ripple_of_a_known_sine():
    t = np.linspace(0.0, 10e-9, 20001)
    vdd = 0.69 + 0.004 * np.sin(2 * np.pi * 0.5e9 * t)
    assert lane.ripple_mvpp(t, vdd, 1e-9, 9e-9) == pytest.approx(8.0, rel=1e-4)
    # a step outside the window is not counted
    vdd[t < 0.5e-9] = 0.6
    assert lane.ripple_mvpp(t, vdd, 1e-9, 9e-9) == pytest.approx(8.0, rel=1e-4)
    assert lane.ripple_mvpp(t, vdd, 0.0, 9e-9) > 90


def test_eye_loss_sign_and_order():
    assert supply.eye_loss_pct(140.0, 126.0) == pytest.approx(10.0)
    assert supply.eye_loss_pct(126.0, 140.0) == pytest.approx(-100 * 14 / 126)
    assert supply.eye_loss_pct(100.0, -20.0) == pytest.approx(120.0)


@pytest.mark.parametrize("stiff, package", [(0.0, 10.0), (-5.0, 10.0), (math.nan, 10.0),
                                            (100.0, math.inf)])
def test_eye_loss_refuses_a_closed_or_garbled_eye(stiff, package):
    with pytest.raises(supply.SupplyError):
        supply.eye_loss_pct(stiff, package)


def run_figures(height, ripple, errors):
    figures = {key: 1.0 for key in ("eye_width_ui", "bits", "latency_ui", "energy_pj_bit",
                                    "d8_arrival_min_ps", "d8_arrival_max_ps",
                                    "newton_iterations", "time_points")}
    figures.update(eye_height_mv=height, supply_ripple_mvpp=ripple, errors=errors, cpu_s=100.0,
                   lead_in_bits=17)
    return figures


def test_both_supplies_compare_the_same_bits():
    reference = prbs.prbs7(supply.SENT_WORDS * 8)
    lanes = prbs.d8_lanes(reference)
    runs = {name: supply.from_word(name, reference.copy(), lanes, reference)
            for name in supply.SUPPLIES}
    bits, stiff_lanes, stiff_reference, lead_in = runs["stiff"]
    assert lead_in == supply.LEAD_IN_BITS - 48 == 17
    assert len(bits) == len(stiff_reference) == 8 * stiff_lanes.shape[1] == 152
    assert np.array_equal(stiff_lanes, prbs.d8_lanes(bits))
    assert runs["package"][3] == supply.LEAD_IN_BITS and len(runs["package"][0]) == 200
    compared = {name: run[2][run[3]:run[3] + supply.COMPARED_BITS] for name, run in runs.items()}
    assert np.array_equal(compared["stiff"], compared["package"])
    assert np.array_equal(compared["stiff"], reference[65:192])


def test_a_start_that_leaves_too_short_a_lead_in_fails(monkeypatch):
    reference = prbs.prbs7(supply.SENT_WORDS * 8)
    monkeypatch.setitem(supply.FIRST_WORD, "stiff", 7)
    with pytest.raises(supply.SupplyError):
        supply.from_word("stiff", reference, prbs.d8_lanes(reference), reference)


def test_figures_keep_the_two_runs_apart():
    figures = supply.supply_figures({"stiff": run_figures(150.0, 0.2, 0),
                                     "package": run_figures(120.0, 9.0, 3)})
    assert figures["eye_loss_pct"] == pytest.approx(20.0)
    assert figures["ripple_mvpp"] == 9.0
    assert figures["ripple_stiff_mvpp"] == 0.2
    assert (figures["stiff_errors"], figures["package_errors"]) == (0, 3)
    assert figures["package_eye_height_mv"] == 120.0
    assert figures["cpu_s"] == 200.0


def test_lead_in_and_compared_bits_from_the_chain():
    assert supply.LEAD_IN_BITS >= 64
    # a whole word follows the last compared bit
    assert supply.LEAD_IN_BITS + supply.COMPARED_BITS + 8 <= supply.SENT_WORDS * 8
    assert supply.SENT_WORDS * 8 <= lane.LEAD_IN_BITS + lane.COMPARED_BITS


def trained(words):
    return SimpleNamespace(result=SimpleNamespace(d8_words=words),
                           bits=model_bench.serial_bits(words))


def test_chain_bits_take_the_first_words():
    reference = prbs.prbs7(272)
    words = [int("".join(str(bit) for bit in reversed(reference[8 * n:8 * n + 8])), 2)
             for n in range(34)]
    bits, lanes, sent = supply.chain_bits(trained(words))
    assert len(bits) == supply.SENT_WORDS * 8
    assert np.array_equal(bits, reference[:len(bits)])
    assert np.array_equal(sent, reference[:len(bits)])
    assert np.array_equal(lanes, prbs.d8_lanes(bits))


def test_chain_bits_refuse_a_short_stream():
    with pytest.raises(supply.SupplyError):
        supply.chain_bits(trained([0x55] * (supply.SENT_WORDS - 1)))


def test_supply_fails_on_missing_delays(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".include /opt/pdk/asap7/models/ngspice/7nm_SS.pm\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {block} a b\n.ends {block}\n"
                               for block in lane.LEAF_BLOCKS))
    for name, value in (("HEADER", header), ("NETLIST", netlist), ("DIR", tmp_path / "run"),
                        ("CORNER", "ss"), ("VDD", "0.665")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    assert supply.main(["--delays", str(tmp_path / "absent.json")]) == 2
    (tmp_path / "garbled.json").write_text("{\"generated_by\": \"x\"}")
    assert supply.main(["--delays", str(tmp_path / "garbled.json")]) == 2
