import numpy as np
import pytest

from benches import dcc_runs
from benches.dcc_runs import DccError
from benches.measure import MeasureError

VDD = 0.7
PS = 1e-12
PERIOD = 125 * PS


def clock_pair(duty, periods=12, edge=8 * PS, dt=0.25 * PS, delay=30 * PS):
    """Complementary rail-to-rail pair whose crossings give `duty` (fraction)."""
    t = np.arange(0.0, periods * PERIOD, dt)
    times, levels = [0.0], [0.0]
    for k in range(periods):
        rise = delay + k * PERIOD
        fall = rise + duty * PERIOD
        times += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        levels += [0.0, VDD, VDD, 0.0]
    p = np.interp(t, times, levels)
    return t, p, VDD - p


# Duty and average of a pair

def test_pair_duty_known_duty():
    t, p, n = clock_pair(0.42)
    assert dcc_runs.pair_duty(t, p, n, 200 * PS, 1400 * PS) == pytest.approx(42.0, abs=0.01)


def test_pair_duty_swapped_pair_reads_the_complement():
    t, p, n = clock_pair(0.42)
    assert dcc_runs.pair_duty(t, n, p, 200 * PS, 1400 * PS) == pytest.approx(58.0, abs=0.01)


def test_pair_duty_needs_two_rising_crossings():
    t, p, n = clock_pair(0.5)
    with pytest.raises(MeasureError, match="fewer than two"):
        dcc_runs.pair_duty(t, p, n, 200 * PS, 260 * PS)


def test_pair_duty_rejects_nan():
    t, p, n = clock_pair(0.5)
    p[100] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        dcc_runs.pair_duty(t, p, n, 200 * PS, 1400 * PS)


def test_pair_average_follows_duty():
    t, p, n = clock_pair(0.58)
    average = dcc_runs.pair_average(t, p, n, 200 * PS, 1400 * PS)
    assert average == pytest.approx((2 * 0.58 - 1) * VDD, abs=0.5e-3)


# Segments of the stepped run

CLOCK_EDGE = 60 * PS


def bench_clock(periods=40):
    """Rising crossings of the bench clock."""
    return CLOCK_EDGE + PERIOD * np.arange(periods)


def delayed_pair(delay, duty=0.3, periods=40):
    """Pair whose k-th rising crossing comes delay after the k-th edge of the bench clock."""
    return clock_pair(duty, periods=periods, delay=CLOCK_EDGE + delay)


def switches(count=2, length=4):
    """A quarter period before clock edges 7, 7 + length, ..."""
    return [CLOCK_EDGE + (7 + k * length - 0.25) * PERIOD for k in range(count)]


def test_segment_windows_count_from_the_clock_edge_after_the_switch():
    # the pair's crossing from edge 6 lands just before, on, or just after the switch
    for delay in (0.75 * PERIOD - 0.1 * PS, 0.75 * PERIOD, 0.75 * PERIOD + 0.1 * PS, 40 * PS):
        t, p, n = delayed_pair(delay)
        windows = dcc_runs.segment_windows(t, p, n, bench_clock(), switches(), settle=2, measure=1)
        for first_edge, (start, stop) in zip((7, 11), windows):
            assert start == pytest.approx(CLOCK_EDGE + (first_edge + 2) * PERIOD + delay, abs=0.05 * PS)
            assert stop == pytest.approx(CLOCK_EDGE + (first_edge + 3) * PERIOD + delay, abs=0.05 * PS)


def test_segment_windows_read_rising_crossings_only():
    t, p, n = delayed_pair(40 * PS, duty=0.3)
    windows = dcc_runs.segment_windows(t, n, p, bench_clock(), switches(), settle=2, measure=1)
    # swapped, the pair rises where p falls, 0.3 of a period after p rises
    assert windows[0][0] == pytest.approx(CLOCK_EDGE + 9.3 * PERIOD + 40 * PS, abs=0.05 * PS)


def test_segment_windows_refuse_overlap():
    t, p, n = delayed_pair(40 * PS)
    with pytest.raises(MeasureError, match="past the next switch"):
        dcc_runs.segment_windows(t, p, n, bench_clock(), switches(length=3), settle=2, measure=1)


def test_segment_windows_refuse_a_cut_run():
    t, p, n = delayed_pair(40 * PS, periods=10)
    with pytest.raises(MeasureError, match="rising crossings"):
        dcc_runs.segment_windows(t, p, n, bench_clock(10), switches(1), settle=2, measure=1)


def test_segment_windows_refuse_a_lost_crossing():
    t, p, n = delayed_pair(40 * PS)
    gone = (t > CLOCK_EDGE + 8.2 * PERIOD) & (t < CLOCK_EDGE + 9.2 * PERIOD)
    p[gone], n[gone] = 0.0, VDD
    with pytest.raises(MeasureError, match="lost or added"):
        dcc_runs.segment_windows(t, p, n, bench_clock(), switches(), settle=2, measure=1)


def test_segment_windows_refuse_a_garbled_clock():
    t, p, n = delayed_pair(40 * PS)
    clock = bench_clock()
    for bad, message in ((clock[::-1], "do not ascend"), (np.append(clock[:-1], np.nan), "NaN"),
                         (clock + 0.5 * PERIOD, "first rises"), (clock[:5], "rising crossings of the pair")):
        with pytest.raises(MeasureError, match=message):
            dcc_runs.segment_windows(t, p, n, bad, switches(), settle=2, measure=1)


# Trip point from decisions

def test_trip_point_ascending():
    assert dcc_runs.trip_point([49.0, 49.5, 50.0, 50.5], [0, 0, 1, 1]) == pytest.approx(49.75)


def test_trip_point_any_order():
    assert dcc_runs.trip_point([50.5, 49.0, 50.0, 49.5], [1, 0, 1, 0]) == pytest.approx(49.75)


def test_trip_point_unequal_spacing():
    assert dcc_runs.trip_point([48.0, 49.9, 50.3, 52.0], [0, 0, 1, 1]) == pytest.approx(50.1)


def test_trip_point_refuses_a_reversed_sense():
    with pytest.raises(MeasureError, match="lies above"):
        dcc_runs.trip_point([49.0, 50.0], [1, 0])


def test_trip_point_refuses_no_change():
    with pytest.raises(MeasureError, match="never changes"):
        dcc_runs.trip_point([49.0, 50.0], [1, 1])


def test_trip_point_refuses_garbled_decisions():
    with pytest.raises(MeasureError, match="0 or 1"):
        dcc_runs.trip_point([49.0, 50.0], [0, 2])
    with pytest.raises(MeasureError, match="paired"):
        dcc_runs.trip_point([49.0, 50.0, 51.0], [0, 1])


def test_decisions_at_reads_each_strobe_and_applies_chop():
    t = np.arange(0.0, 10e-9, 10 * PS)
    out = np.where((t > 3e-9) & (t < 6e-9), VDD, 0.0)
    strobes = [1e-9, 4e-9, 7e-9]
    assert dcc_runs.decisions_at(t, out, 0, VDD, strobes, 0.5e-9) == [0, 1, 0]
    assert dcc_runs.decisions_at(t, out, 1, VDD, strobes, 0.5e-9) == [1, 0, 1]


def test_decisions_at_refuses_a_level_between_rails():
    t = np.arange(0.0, 4e-9, 10 * PS)
    out = np.full(t.size, VDD / 2)
    with pytest.raises(MeasureError, match="not at a rail"):
        dcc_runs.decisions_at(t, out, 0, VDD, [1e-9], 0.5e-9)


# Mismatch written into the netlist

CELLS = """\
.subckt clk_rx a b vdd vss
Na1 a b vss vss nmos_lvt l=20n nfin=4 $ comment
Na2 a b vdd vdd pmos_lvt l=20n
+ nfin=16
.ends clk_rx
.subckt dcc_det a b vdd vss
Nd1 a b vss vss nmos_lvt l=20n nfin=1
Rd1 a b 1k
.ends dcc_det
.subckt mux2_cml a b vdd vss
Nm1 a b vss vss nmos_lvt l=20n nfin=1
.ends mux2_cml
"""


def shifts_of(text):
    return {line.split()[0]: float(line.split("delvtrand=")[1]) for line in text.splitlines()
            if "delvtrand=" in line}


def test_seeded_netlist_marks_only_the_listed_cells():
    text, shifts = dcc_runs.seeded_netlist(CELLS, 3)
    assert set(shifts) == {"clk_rx.Na1", "clk_rx.Na2", "dcc_det.Nd1"}
    assert "Nm1 a b vss vss nmos_lvt l=20n nfin=1\n" in text
    assert "$ comment" not in text
    assert shifts_of(text) == pytest.approx({"Na1": shifts["clk_rx.Na1"], "Na2": shifts["clk_rx.Na2"],
                                             "Nd1": shifts["dcc_det.Nd1"]})


def test_seeded_netlist_repeats_and_differs_by_seed():
    assert dcc_runs.seeded_netlist(CELLS, 3) == dcc_runs.seeded_netlist(CELLS, 3)
    assert dcc_runs.seeded_netlist(CELLS, 3)[1] != dcc_runs.seeded_netlist(CELLS, 4)[1]


def test_seeded_netlist_cell_stream_is_independent_of_other_cells():
    alone = CELLS.split(".ends clk_rx\n")[1]
    _, with_rx = dcc_runs.seeded_netlist(CELLS, 5)
    _, without_rx = dcc_runs.seeded_netlist(alone, 5)
    assert with_rx["dcc_det.Nd1"] == without_rx["dcc_det.Nd1"]


def test_seeded_netlist_sigma_scales_with_fins():
    one = "".join(f"N{k} a b vss vss nmos_lvt l=20n nfin=1\n" for k in range(4000))
    many = "".join(f"N{k} a b vss vss nmos_lvt l=20n nfin=25\n" for k in range(4000))
    for body, sigma in ((one, 0.025), (many, 0.005)):
        _, shifts = dcc_runs.seeded_netlist(f".subckt dcc_det a b vss\n{body}.ends\n", 1)
        values = np.array(list(shifts.values()))
        assert values.std() == pytest.approx(sigma, rel=0.05)
        assert abs(values.mean()) < 0.1 * sigma


def test_seeded_netlist_refuses_a_device_without_fins():
    with pytest.raises(DccError, match="without nfin"):
        dcc_runs.seeded_netlist(".subckt dcc_det a b vss\nN1 a b vss vss nmos_lvt l=20n\n.ends\n", 1)


def test_seeded_netlist_refuses_a_second_shift():
    with pytest.raises(DccError, match="already has"):
        dcc_runs.seeded_netlist(".subckt dcc_det a b vss\nN1 a b vss vss nmos_lvt nfin=1 delvtrand=0.01\n"
                                ".ends\n", 1)


def test_seeded_netlist_refuses_a_netlist_without_the_cells():
    with pytest.raises(DccError, match="no transistors"):
        dcc_runs.seeded_netlist(".subckt mux2_cml a b vss\nN1 a b vss vss nmos_lvt nfin=1\n.ends\n", 1)


# Bench sources

def pwl_points(text):
    values = [float(word.rstrip("p")) * (1e-12 if word.endswith("p") else 1.0) for word in text.split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_clock_pwl_places_the_half_points():
    times, levels = pwl_points(dcc_runs.clock_pwl([0.42, 0.58], VDD, VDD - 0.3))
    t = np.arange(0.0, 2 * PERIOD + dcc_runs.CLOCK_START, 0.05 * PS)
    v = np.interp(t, times, levels)
    mid = VDD - 0.15
    rises = t[1:][(v[:-1] < mid) & (v[1:] >= mid)]
    falls = t[1:][(v[:-1] >= mid) & (v[1:] < mid)]
    start = dcc_runs.CLOCK_START + 10 * PS
    assert rises[:2] == pytest.approx([start, start + PERIOD], abs=0.1 * PS)
    assert falls[:2] == pytest.approx([start + 0.42 * PERIOD, start + 1.58 * PERIOD], abs=0.1 * PS)


def test_code_pwl_follows_each_bit():
    starts = [0.0, 1e-9, 2e-9]
    for bit, expected in ((0, [1, 0, 1]), (1, [1, 1, 0]), (5, [0, 1, 0])):
        times, levels = pwl_points(dcc_runs.code_pwl([3, 34, 1], bit, VDD, starts))
        sampled = np.interp([0.5e-9, 1.5e-9, 2.5e-9], times, levels)
        assert sampled == pytest.approx(VDD * np.array(expected))


def test_read_decisions_refuses_a_missing_or_cut_run(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        dcc_runs.read_decisions(tmp_path / "decisions.txt", ["v(out0)"], VDD, 0.0)
    cut = tmp_path / "cut.txt"
    cut.write_text("time v(out0)\n0 0\n1e-10 0.7\n")
    with pytest.raises(DccError, match="stopped"):
        dcc_runs.read_decisions(cut, ["v(out0)"], VDD, 0.0)


def test_read_decisions_levels(tmp_path):
    path = tmp_path / "decisions.txt"
    stop = dcc_runs.DC_STOP
    path.write_text(f"time v(out0) v(out1)\n0 0.7 0.7\n{stop / 2:g} 0.7 0.0\n{stop:g} 0.7 0.0\n")
    levels = dcc_runs.read_decisions(path, ["v(out0)", "v(out1)"], VDD, stop / 2)
    assert levels == {"v(out0)": 1, "v(out1)": 0}


# Operating point retries

def test_run_deck_retries_only_a_failed_operating_point(tmp_path, monkeypatch):
    tried = []

    def fake_run(folder, deck):
        if len(tried) < len(dcc_runs.SOLVER_RETRIES):
            raise dcc_runs.spice.SpiceError("ngspice reported: Error: Transient op failed")
        return 1.5

    monkeypatch.setattr(dcc_runs.spice, "run", fake_run)
    made, cpu = dcc_runs.run_deck(tmp_path, tmp_path / "x.cir",
                                  lambda path, option: tried.append(option) or option)
    assert tried == list(dcc_runs.SOLVER_RETRIES)
    assert (made, cpu) == (dcc_runs.SOLVER_RETRIES[-1], 1.5)


def test_run_deck_passes_other_errors_and_the_last_failure(tmp_path, monkeypatch):
    def other(folder, deck):
        raise dcc_runs.spice.SpiceError("ngspice reported: Error: unknown subckt")

    monkeypatch.setattr(dcc_runs.spice, "run", other)
    with pytest.raises(dcc_runs.spice.SpiceError, match="unknown subckt"):
        dcc_runs.run_deck(tmp_path, tmp_path / "x.cir", lambda path, option: None)

    def always(folder, deck):
        raise dcc_runs.spice.SpiceError("ngspice reported: Error: Transient op failed")

    monkeypatch.setattr(dcc_runs.spice, "run", always)
    with pytest.raises(dcc_runs.spice.SpiceError, match="op failed"):
        dcc_runs.run_deck(tmp_path, tmp_path / "x.cir", lambda path, option: None)


def test_read_operating_point_keeps_nodes(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("ck_mux = 7.0e-01\nxrx.op = 5.78e-01\nvdd#branch = -1e-3\nn.xbias.nda#di = 0.3\n")
    assert dcc_runs.read_operating_point(path) == {"ck_mux": 0.7, "xrx.op": 0.578}


def test_read_operating_point_refuses_nan_and_garble(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("ck_mux = nan\n")
    with pytest.raises(DccError, match="nan"):
        dcc_runs.read_operating_point(path)
    path.write_text("ck_mux = seven\n")
    with pytest.raises(DccError, match="unreadable"):
        dcc_runs.read_operating_point(path)
    with pytest.raises(DccError, match="missing"):
        dcc_runs.read_operating_point(tmp_path / "none.txt")
