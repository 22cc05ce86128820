import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import predriver_post as post  # noqa: E402

STEP = 0.1e-12


def exponential_edge(tau, start=1e-9, stop=3e-9, rising=True):
    t = np.arange(0, stop, STEP)
    v = np.where(t < start, 0.0, 1 - np.exp(-(t - start) / tau))
    return t, (v if rising else 1 - v)


def single_pole(signal, tau):
    out = np.zeros_like(signal)
    alpha = STEP / (tau + STEP)
    for i in range(1, signal.size):
        out[i] = out[i - 1] + alpha * (signal[i] - out[i - 1])
    return out


@pytest.mark.parametrize("rising", [True, False])
def test_transition_time_of_single_pole(rising):
    tau = 5e-12
    t, v = exponential_edge(tau, rising=rising)
    measured = post.transition_time(t, v, 1e-9, 1.8e-9)
    assert measured == pytest.approx(tau * math.log(9), rel=0.01)


def test_transition_time_needs_an_edge():
    t = np.arange(0, 2e-9, STEP)
    with pytest.raises(post.MeasurementError):
        post.transition_time(t, np.full(t.size, 0.3), 1e-9, 1.8e-9)


def test_ac_figures_single_pole():
    f = np.logspace(8, 12, 400)
    gain = 2.0 / np.abs(1 + 1j * f / 10e9)
    bandwidth, peaking = post.ac_figures(f, gain)
    assert bandwidth == pytest.approx(10e9, rel=0.01)
    assert peaking == 0.0


def test_ac_figures_second_order_peaking():
    f = np.logspace(8, 12, 2000)
    s = 1j * f / 10e9
    gain = np.abs(1 / (1 + s + s * s))
    bandwidth, peaking = post.ac_figures(f, gain)
    assert peaking == pytest.approx(20 * math.log10(2 / math.sqrt(3)), abs=0.01)
    assert bandwidth == pytest.approx(12.72e9, rel=0.01)


def test_ac_figures_reject_flat_or_garbled():
    f = np.logspace(8, 10, 50)
    with pytest.raises(post.MeasurementError):
        post.ac_figures(f, np.ones(50))
    with pytest.raises(post.MeasurementError):
        post.ac_figures(f[::-1], np.ones(50))


def test_edge_bandwidth_of_linear_stage_matches_ac():
    tau_in, tau_stage = 4e-12, 6e-12
    t, v_in = exponential_edge(tau_in)
    v_out = single_pole(v_in, tau_stage)
    f = np.logspace(8, 12.5, 400)
    response = 1 / (1 + 2j * math.pi * f * tau_stage)
    ac_bandwidth, _ = post.ac_figures(f, np.abs(response))
    grid, predicted = post.linear_response(t, v_in, f, response, 0.8e-9, 1.8e-9)
    predicted_time = post.transition_time(grid, predicted, 1e-9, 1.8e-9 - 1e-12)
    output_time = post.transition_time(t, v_out, 1e-9, 1.8e-9)
    bandwidth = post.edge_bandwidth(ac_bandwidth, predicted_time, output_time)
    assert bandwidth == pytest.approx(1 / (2 * math.pi * tau_stage), rel=0.03)
    assert post.edge_bandwidth(ac_bandwidth, predicted_time, 2 * output_time) == \
        pytest.approx(bandwidth / 2, rel=1e-9)


def kicked(settle, offset, sign):
    t = np.arange(0, 4e-9, STEP)
    kick = 2e-9
    after = t >= kick
    v = np.full(t.size, 0.5)
    v[after] += sign * (0.2 * np.exp(-(t[after] - kick) / 0.1e-9) + offset)
    return t, v, kick


@pytest.mark.parametrize("sign", [1, -1])
def test_ring_ratio_sees_a_latched_level(sign):
    t, v, kick = kicked(0.1e-9, 0.05, sign)
    assert post.ring_ratio(t, v, kick) == pytest.approx(0.05 / 0.25, rel=0.01)


def test_ring_ratio_of_a_settled_kick_is_small():
    t, v, kick = kicked(0.1e-9, 0.0, 1)
    assert post.ring_ratio(t, v, kick) < 1e-3


def test_ring_ratio_needs_a_kick():
    t = np.arange(0, 4e-9, STEP)
    with pytest.raises(post.MeasurementError):
        post.ring_ratio(t, np.full(t.size, 0.5), 2e-9)


def test_port_current_ratio():
    t = np.linspace(0, 1e-9, 101)
    current_p = 0.5e-3 + 0.2e-3 * np.sin(2 * math.pi * t / 1e-9)
    current_n = 1e-3 - current_p
    ratio = post.port_current_ratio(t, current_p, current_n, np.full(t.size, 1e-3), 0, 1e-9)
    assert ratio == pytest.approx(0.4, rel=0.01)


def case(bandwidth, ring, swing, steering, tail_min=0.1, predriver=1.0, fai=0.2, mux=0.5,
         tail=0.15, output_low=0.40, output_low_min=0.38):
    return {"bandwidth_ghz": bandwidth, "peaking_db": ring, "dm_ring_ratio": ring,
            "cm_ring_ratio": ring, "ac_bandwidth_ghz": bandwidth, "edge_bandwidth_ghz": bandwidth,
            "edge_to_ac": bandwidth / 20, "fai_current_ratio": ring, "common_mode_v": swing,
            "swing_v": swing, "mux_swing_v": swing, "steering_pct": steering,
            "tail_min_v": tail_min, "driver_tail_v": tail, "predriver_ma": predriver,
            "fai_ma": fai, "mux_ma": mux, "output_low_v": output_low,
            "output_low_min_v": output_low_min}


def slices(values):
    """Six cases in the bench's order from a list of six case dicts."""
    return dict(zip(post.CASES, values))


def six(first, second):
    return [first, second, first, first, first, first]


@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_the_worst_case(order):
    pair = [case(20.0, 0.01, 0.35, 99.0), case(15.0, 0.05, 0.33, 96.0)][::order]
    results = slices(six(*pair))
    summary = post.summarize(results)
    assert summary["bandwidth_ghz"] == 15.0
    assert summary["dm_ring_ratio"] == 0.05
    assert summary["swing_v"] == 0.33
    assert summary["steering_taps_pct"] == 96.0
    assert summary["edge_to_ac_low"] == 0.75 and summary["edge_to_ac_high"] == 1.0


@pytest.mark.parametrize("order", [1, -1])
def test_summary_steering_of_main_and_of_every_tap(order):
    shares = [99.9, 97.0, 98.5][::order]
    results = slices([case(20.0, 0.01, 0.35, None) for _ in range(6)])
    for name, share in zip(post.HIGHEST_CODES, shares):
        results[name] = case(20.0, 0.01, 0.35, share)
    summary = post.summarize(results)
    assert summary["steering_pct"] == shares[0]
    assert summary["steering_taps_pct"] == 97.0
    assert summary["steering_post_pct"] == shares[1]
    assert summary["steering_pre_pct"] == shares[2]


def test_summary_needs_steering_of_every_tap():
    results = slices([case(20.0, 0.01, 0.35, 99.0) for _ in range(6)])
    results["xpost_hi"] = case(20.0, 0.01, 0.35, None)
    with pytest.raises(post.MeasurementError, match="xpost_hi"):
        post.summarize(results)


@pytest.mark.parametrize("order", [1, -1])
def test_bare_summary_takes_the_lowest_bandwidth_and_both_swings(order):
    bandwidths = [11.0, 10.0, 9.5, 12.0, 12.5, 14.5][::order]
    swings = [0.42, 0.40, 0.45, 0.38, 0.43, 0.41][::order]
    bare = slices([case(b, 0, s, 99.0) for b, s in zip(bandwidths, swings)])
    summary = post.summarize_bare(bare)
    assert summary["bandwidth_ghz"] == 9.5
    assert summary["swing_v"] == 0.38 and summary["swing_high_v"] == 0.45


def test_summary_currents_of_the_highest_codes():
    values = [case(20.0, 0, 0.35, 99.0, predriver=10.0, fai=10.0, mux=10.0) for _ in range(6)]
    results = slices(values)
    results["xmain_hi"] = case(20.0, 0, 0.35, 99.0, tail_min=0.08, predriver=1.5, fai=0.4, mux=1.2)
    results["xpost_hi"] = case(20.0, 0, 0.35, 99.0, predriver=0.9, fai=0.25, mux=0.7)
    results["xpre_hi"] = case(20.0, 0, 0.35, 99.0, predriver=0.6, fai=0.15, mux=0.5)
    summary = post.summarize(results)
    assert summary["current_ma"] == pytest.approx(1.5 + 0.4 + 0.9 + 0.25 + 0.6 + 0.15)
    assert summary["mux_current_ma"] == pytest.approx(1.2 + 0.7 + 0.5)
    assert summary["tail_min_v"] == 0.08


def test_tail_dip_of_main_at_its_highest_code_only():
    values = [case(20.0, 0, 0.35, 99.0, tail_min=0.01, tail=0.30) for _ in range(6)]
    results = slices(values)
    results["xmain_hi"] = case(20.0, 0, 0.35, 99.0, tail_min=0.11, tail=0.146)
    assert post.summarize(results)["tail_dip_v"] == pytest.approx(0.036)


def test_output_dip_of_main_at_its_highest_code_only():
    values = [case(20.0, 0, 0.35, 99.0, output_low=0.60, output_low_min=0.30) for _ in range(6)]
    results = slices(values)
    results["xmain_hi"] = case(20.0, 0, 0.35, 99.0, output_low=0.402, output_low_min=0.379)
    summary = post.summarize(results)
    assert summary["output_low_v"] == 0.402
    assert summary["output_low_min_v"] == 0.379
    assert summary["output_dip_v"] == pytest.approx(0.023)


def test_summary_needs_a_case_with_tail_current():
    with pytest.raises(post.MeasurementError):
        post.summarize({0: case(20.0, 0.01, 0.35, None)})


def test_summaries_need_every_case():
    bare = slices([case(10.0, 0, 0.4, 99.0) for _ in range(6)])
    del bare["xpost_lo"]
    with pytest.raises(post.MeasurementError, match="xpost_lo"):
        post.summarize_bare(bare)
    results = slices([case(20.0, 0, 0.35, 99.0) for _ in range(6)])
    del results["xpre_hi"]
    with pytest.raises(post.MeasurementError, match="xpre_hi"):
        post.summarize(results)


def test_tail_minimum_inside_the_window_only():
    t = np.arange(0, 4e-9, STEP)
    tail = np.full(t.size, 0.2)
    tail[(t > 1.2e-9) & (t < 1.3e-9)] = 0.07
    tail[(t > 3.5e-9)] = 0.01
    assert post.tail_minimum(t, tail, 1e-9, 3e-9) == 0.07
    assert post.tail_minimum(t, tail, 1.5e-9, 3e-9) == 0.2
    with pytest.raises(post.MeasurementError):
        post.tail_minimum(t, tail, 5e-9, 6e-9)
    with pytest.raises(post.MeasurementError):
        post.tail_minimum(t, tail, 3e-9, 6e-9)


LOW, HIGH = 0.40, 0.70


def pad_waveforms(fall_dip, rise_dip, txp_low_first=True):
    """Pads of main at code 63 about the data edges: one pad low before the fall edge and after
    the rise edge, the other between them. The pad that falls at an edge undershoots its low
    level by the given dip, which decays in 30 ps, and the pad that rises steps to vdd.
    Deeper undershoots at the first kick and after the window must not count."""
    t = np.arange(post.T0, post.T0 + 12e-9, 1e-12)
    first = np.full(t.size, LOW)
    second = np.full(t.size, HIGH)
    between = (t >= post.FALL_EDGE) & (t < post.RISE_EDGE)
    first[between] = HIGH
    second[between] = LOW - fall_dip * np.exp(-(t[between] - post.FALL_EDGE) / 30e-12)
    after = t >= post.RISE_EDGE
    first[after] = LOW - rise_dip * np.exp(-(t[after] - post.RISE_EDGE) / 30e-12)
    for start in (post.DM_KICKS[0], post.RISE_EDGE + post.SETTLE + 0.1e-9):
        first[(t > start) & (t < start + 20e-12)] = LOW - 0.1
    return (t, first, second) if txp_low_first else (t, second, first)


def write_pads(folder, t, txp, txn, header="time gp txp txn"):
    rows = np.column_stack([t, np.full(t.size, 0.5), txp, txn])
    np.savetxt(folder / "tran_xmain_hi.dat", rows, header=header, comments="")


@pytest.mark.parametrize("txp_low_first", [True, False])
@pytest.mark.parametrize("fall_dip, rise_dip", [(0.012, 0.027), (0.027, 0.012)])
def test_output_low_takes_the_deeper_undershoot_of_either_pad(tmp_path, txp_low_first,
                                                              fall_dip, rise_dip):
    t, txp, txn = pad_waveforms(fall_dip, rise_dip, txp_low_first)
    write_pads(tmp_path, t, txp, txn)
    figures = post.output_low(str(tmp_path), "xmain_hi")
    assert figures["output_low_v"] == pytest.approx(LOW, abs=1e-9)
    assert figures["output_low_min_v"] == pytest.approx(LOW - 0.027, abs=1e-4)


def test_output_low_of_pads_without_undershoot_is_their_low(tmp_path):
    t, txp, txn = pad_waveforms(0.0, 0.0)
    write_pads(tmp_path, t, txp, txn)
    figures = post.output_low(str(tmp_path), "xmain_hi")
    assert figures["output_low_v"] == figures["output_low_min_v"] == pytest.approx(LOW)


def test_output_low_missing_or_garbled_fails(tmp_path):
    with pytest.raises(post.MeasurementError):
        post.output_low(str(tmp_path), "xmain_hi")
    t, txp, txn = pad_waveforms(0.012, 0.027)
    write_pads(tmp_path, t, txp, txn, header="time gp txp tail_v")
    with pytest.raises(post.MeasurementError, match="txn"):
        post.output_low(str(tmp_path), "xmain_hi")
    write_pads(tmp_path, t, txp, txn, header="time gp txp")
    with pytest.raises(post.MeasurementError):
        post.output_low(str(tmp_path), "xmain_hi")
    short = t < post.RISE_EDGE + 0.3e-9
    write_pads(tmp_path, t[short], txp[short], txn[short])
    with pytest.raises(post.MeasurementError):
        post.output_low(str(tmp_path), "xmain_hi")
    garbled = tmp_path / "tran_xmain_hi.dat"
    garbled.write_text("time gp txp txn\n" + "1e-12 0.5 0.4 nan\n" * 20)
    with pytest.raises(post.MeasurementError):
        post.output_low(str(tmp_path), "xmain_hi")
    garbled.write_text("time gp txp txn\n" + "1e-12 0.5 0.4 abc\n" * 20)
    with pytest.raises(post.MeasurementError):
        post.output_low(str(tmp_path), "xmain_hi")


def test_mean_current_in_ma():
    t = np.linspace(0, 1e-9, 101)
    current = 1.2e-3 + 0.1e-3 * np.sin(2 * math.pi * t / 1e-9)
    assert post.mean_current(t, current, 0, 1e-9) == pytest.approx(1.2, rel=1e-3)
    with pytest.raises(post.MeasurementError):
        post.mean_current(t, -current, 0, 1e-9)
    with pytest.raises(post.MeasurementError):
        post.mean_current(t, current, 2e-9, 3e-9)


def test_read_table_errors(tmp_path):
    with pytest.raises(post.MeasurementError):
        post.read_table(str(tmp_path / "missing.dat"), ("gp",))
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" time v(x.gp)\n" + "1e-12 abc\n" * 20)
    with pytest.raises(post.MeasurementError):
        post.read_table(str(garbled), ("gp",))
    good = tmp_path / "good.dat"
    good.write_text(" time v(x.gp)\n" + "".join(f"{i}e-12 0.5\n" for i in range(20)))
    assert post.read_table(str(good), ("gp",))["gp"][0] == 0.5
    with pytest.raises(post.MeasurementError):
        post.read_table(str(good), ("gn",))


@pytest.mark.parametrize("common_mode, swing, passes", [
    (0.47, 0.35, True),
    (0.47, 0.44, True),
    (0.47, 0.47, False),
    (0.65, 0.35, False),
    (0.47, 0.05, False),
    (0.05, 0.35, False),
])
def test_levels_outside_window_fail_the_figures(common_mode, swing, passes):
    result = {"common_mode_v": common_mode, "swing_v": swing, "bandwidth_ghz": 30.0,
              "dm_ring_ratio": 0.01, "cm_ring_ratio": 0.01}
    gated = post.gate_levels(result, 0.7)
    assert gated["levels_ok"] is passes
    assert (gated["bandwidth_ghz"] == 30.0) is passes
    assert (gated["cm_ring_ratio"] == 0.01) is passes


def test_tap_of_case_names():
    assert post.tap_of("xmain_hi") == "main"
    assert post.tap_of("xpost_lo") == "post"
    assert post.tap_of("xpre_hi") == "pre"
    with pytest.raises(post.MeasurementError):
        post.tap_of("xclock_hi")


def write_slice(folder, name, t, gp, gn, inp, inn, columns=None):
    """A tran and an ac file as the bench writes them for one slice."""
    names = ["gp", "gn", "inp", "inn", "tail_v", "predriver_tail", "mux_tail", "main_on",
             "main_off", "post_on", "post_off", "pre_on", "pre_off"]
    values = {"gp": gp, "gn": gn, "inp": inp, "inn": inn, "tail_v": np.full(t.size, 0.15),
              "predriver_tail": np.full(t.size, 1.1e-3), "mux_tail": np.full(t.size, 1.5e-3),
              "main_on": np.full(t.size, 11.9e-3), "main_off": np.full(t.size, 0.1e-3)}
    if columns is not None:
        names = columns
    header = "time " + " ".join(f"v({n})" if n in ("gp", "gn") else n for n in names)
    rows = np.column_stack([t] + [values.get(n, np.zeros(t.size)) for n in names])
    np.savetxt(folder / f"tran_{name}.dat", rows, header=header, comments="")
    f = np.logspace(8, 12, 200)
    h = 1.2 / (1 + 1j * f / 10e9)
    np.savetxt(folder / f"ac_{name}.dat", np.column_stack([f, h.real, h.imag]),
               header="frequency hr hi", comments="")


def bare_slice_waveforms(swing, depth, vdd=0.7, tau=16e-12):
    t = np.arange(post.T0, post.T0 + 12e-9, 1e-12)
    state = np.where((t >= post.FALL_EDGE) & (t < post.RISE_EDGE), -1.0, 1.0)
    into = 0.3 * state
    out = np.zeros_like(into)
    alpha = 1e-12 / (tau + 1e-12)
    out[0] = into[0]
    for i in range(1, t.size):
        out[i] = out[i - 1] + alpha * (into[i] - out[i - 1])
    scale = swing / 0.3
    common = vdd - depth
    gp = common + scale * out / 2
    gn = common - scale * out / 2
    return t, gp, gn, vdd - 0.15 + into / 2, vdd - 0.15 - into / 2


def test_bare_slice_with_known_levels(tmp_path):
    t, gp, gn, inp, inn = bare_slice_waveforms(swing=0.42, depth=0.22)
    write_slice(tmp_path, "xmain_hi", t, gp, gn, inp, inn)
    result = post.measure_bare(str(tmp_path), "xmain_hi", 0.7)
    assert result["swing_v"] == pytest.approx(0.42, rel=0.01)
    assert result["ac_bandwidth_ghz"] == pytest.approx(10.0, rel=0.02)
    assert result["predriver_ma"] == pytest.approx(1.1)
    assert result["mux_ma"] == pytest.approx(1.5)
    assert result["tail_min_v"] == pytest.approx(0.15)


@pytest.mark.parametrize("swing, depth", [(0.65, 0.22), (0.42, 0.05), (0.2, 0.22)])
def test_bare_slice_off_its_levels_fails(tmp_path, swing, depth):
    t, gp, gn, inp, inn = bare_slice_waveforms(swing=swing, depth=depth)
    write_slice(tmp_path, "xmain_hi", t, gp, gn, inp, inn)
    with pytest.raises(post.MeasurementError):
        post.measure_bare(str(tmp_path), "xmain_hi", 0.7)


def test_bare_slice_missing_or_garbled_fails(tmp_path):
    with pytest.raises(post.MeasurementError):
        post.measure_bare(str(tmp_path), "xmain_hi", 0.7)
    t, gp, gn, inp, inn = bare_slice_waveforms(swing=0.42, depth=0.22)
    write_slice(tmp_path, "xmain_hi", t, gp, gn, inp, inn,
                columns=["gp", "gn", "inp", "inn", "tail_v", "main_on", "main_off"])
    with pytest.raises(post.MeasurementError):
        post.measure_bare(str(tmp_path), "xmain_hi", 0.7)


def test_case_without_its_fai_vectors_fails(tmp_path):
    t, gp, gn, inp, inn = bare_slice_waveforms(swing=0.36, depth=0.22)
    write_slice(tmp_path, "xmain_hi", t, gp, gn, inp, inn)
    with pytest.raises(post.MeasurementError):
        post.measure_case(str(tmp_path), "xmain_hi", 0.7)


def test_bare_bench_prints_each_case_under_the_name_of_the_fai_bench(tmp_path, monkeypatch, capsys):
    for index, name in enumerate(post.CASES):
        t, gp, gn, inp, inn = bare_slice_waveforms(swing=0.36 + 0.01 * index, depth=0.22)
        write_slice(tmp_path, name, t, gp, gn, inp, inn)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    post.main(["--bare"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    for name in post.CASES:
        label = name[1:]
        assert float(printed[f"{label}_ac_bandwidth_ghz"]) == pytest.approx(10.0, rel=0.02)
        assert printed[f"{label}_bandwidth_ghz"] == min(
            (printed[f"{label}_{kind}_bandwidth_ghz"] for kind in ("ac", "edge")), key=float)
    assert float(printed["pre_hi_swing_v"]) == pytest.approx(0.41, rel=0.01)
    assert float(printed["swing_v"]) == pytest.approx(0.36, rel=0.01)
    assert float(printed["swing_high_v"]) == pytest.approx(0.41, rel=0.01)


def edges(fall_ps, rise_ps, levels_ok=True):
    return {"fall_ps": fall_ps, "rise_ps": rise_ps, "levels_ok": levels_ok}


TWO_CASES = ("xmain_hi", "xpre_lo")


@pytest.mark.parametrize("tau_bare, tau_fai", [(16e-12, 12e-12), (12e-12, 16e-12)])
def test_fai_edge_gain_of_single_pole_edges(tmp_path, tau_bare, tau_fai):
    for name, tau, swing in (("xpre_lo_bare", tau_bare, 0.40), ("xpre_lo", tau_fai, 0.36)):
        t, gp, gn, inp, inn = bare_slice_waveforms(swing=swing, depth=0.22, tau=tau)
        write_slice(tmp_path, name, t, gp, gn, inp, inn)
    bare = post.measure_bare(str(tmp_path), "xpre_lo_bare", 0.7)
    sampled_tau = 1e-12 / math.log(1 + 1e-12 / tau_bare)
    assert bare["fall_ps"] == pytest.approx(sampled_tau * math.log(9) * 1e12, rel=0.01)
    assert bare["rise_ps"] == pytest.approx(bare["fall_ps"], rel=0.01)
    _, _, _, with_fai = post.slice_figures(str(tmp_path), "xpre_lo")
    with_fai["levels_ok"] = True
    gains = post.fai_edge_gains({"xpre_lo": with_fai}, {"xpre_lo": bare})
    assert list(gains) == list(post.BARE_BESIDE)
    assert gains["xpre_lo"] == pytest.approx(tau_bare / tau_fai, rel=0.02)


@pytest.mark.parametrize("order", [1, -1])
def test_fai_edge_gain_takes_the_worse_edge_and_case(order):
    gains_by_case = dict(zip(TWO_CASES, [(1.3, 2.0), (1.6, 1.15)][::order]))
    results = {case: edges(10.0, 20.0) for case in TWO_CASES}
    bare = {case: edges(10.0 * fall, 20.0 * rise) for case, (fall, rise) in gains_by_case.items()}
    gains = post.fai_edge_gains(results, bare, TWO_CASES)
    assert gains == pytest.approx({case: min(pair) for case, pair in gains_by_case.items()})
    assert min(gains.values()) == pytest.approx(1.15)


def test_fai_edge_gain_of_a_case_off_its_levels_is_zero():
    results = {case: edges(10.0, 10.0) for case in TWO_CASES}
    results["xmain_hi"]["levels_ok"] = False
    bare = {case: edges(13.0, 13.0) for case in TWO_CASES}
    gains = post.fai_edge_gains(results, bare, TWO_CASES)
    assert gains["xmain_hi"] == 0.0
    assert gains["xpre_lo"] == pytest.approx(1.3)


def test_fai_edge_gain_needs_both_runs_of_every_case(tmp_path):
    results = {case: edges(10.0, 10.0) for case in TWO_CASES}
    bare = {case: edges(13.0, 13.0) for case in TWO_CASES}
    del bare["xpre_lo"]
    with pytest.raises(post.MeasurementError, match="xpre_lo"):
        post.fai_edge_gains(results, bare, TWO_CASES)
    with pytest.raises(post.MeasurementError, match="xpre_lo"):
        post.fai_edge_gains(results, {})
    with pytest.raises(post.MeasurementError):
        post.measure_bare(str(tmp_path), "xpre_lo_bare", 0.7)
    t, gp, gn, inp, inn = bare_slice_waveforms(swing=0.40, depth=0.22)
    write_slice(tmp_path, "xpre_lo_bare", t, gp, gn, inp, inn)
    garbled = tmp_path / "tran_xpre_lo_bare.dat"
    garbled.write_text(garbled.read_text().replace("0.", "x.", 50))
    with pytest.raises(post.MeasurementError):
        post.measure_bare(str(tmp_path), "xpre_lo_bare", 0.7)


def test_edge_gain_just_under_its_limit_does_not_print_as_the_limit(monkeypatch, capsys):
    figures = {key: 1.0 for key in post.CASE_FIGURES}
    monkeypatch.setattr(post, "measure_case",
                        lambda folder, case, vdd: {**figures, **edges(10.0, 10.0)})
    monkeypatch.setattr(post, "measure_bare", lambda folder, case, vdd: edges(10.998, 11.5))
    monkeypatch.setattr(post, "summarize", lambda results: {"tail_dip_v": 0.03})
    monkeypatch.setattr(post.stated, "beside", lambda *args: {})
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    post.main([])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["fai_edge_gain"] == "1.0998"
    assert printed["pre_lo_fai_edge_gain"] == "1.0998"
