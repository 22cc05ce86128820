"""Figures of the predriver benches, from the vectors that benches/predriver.sp and
benches/predriver_bare.sp write."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import stated  # noqa: E402

CASES = ("xmain_lo", "xmain_hi", "xpost_lo", "xpost_hi", "xpre_lo", "xpre_hi")
HIGHEST_CODES = ("xmain_hi", "xpost_hi", "xpre_hi")

# cases that the predriver bench also runs without their fai, as CASE_bare, for the edge gain
BARE_BESIDE = ("xpre_lo",)

# stimulus times of both benches, after their start-up time T0
T0 = 150e-9
DM_KICKS = (T0 + 2e-9, T0 + 4e-9)
CM_KICKS = (T0 + 6e-9, T0 + 8e-9)
FALL_EDGE = T0 + 10e-9
RISE_EDGE = T0 + 11e-9
SETTLE = 0.8e-9
LEVEL_SPAN = 0.2e-9

# Windows around the design levels. A case outside them has latched or lost its bias,
# so its bandwidth is reported as 0 and its ring ratios as 1.
COMMON_MODE_BELOW_VDD = (0.16, 0.30)
SWING_PER_SIDE = (0.30, 0.45)

# Without the fai shunt the swing is larger. A bare case outside these windows fails the run,
# since a low bandwidth there would read as a pass of the row that asks for the fai.
BARE_SWING_PER_SIDE = (0.30, 0.60)


class MeasurementError(Exception):
    pass


def short_name(label):
    """v(gp) -> gp, v(xmain_hi.inp) -> inp."""
    if label.startswith("v(") and label.endswith(")"):
        label = label[2:-1]
    return label.rsplit(".", 1)[-1]


def read_table(path, columns):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: missing")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasurementError(f"{path}: unreadable numbers ({error})") from None
    if data.shape[0] < 10 or data.shape[1] != len(header):
        raise MeasurementError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns "
                               f"for a header of {len(header)}")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: values that are not finite")
    table = {}
    for name in columns:
        matches = [i for i, label in enumerate(header) if short_name(label) == name]
        if len(matches) != 1:
            raise MeasurementError(f"{path}: no single column for {name}")
        table[name] = data[:, matches[0]]
    table["x"] = data[:, 0]
    return table


def mean_between(t, v, start, stop):
    mask = (t >= start) & (t <= stop)
    if np.count_nonzero(mask) < 2:
        raise MeasurementError(f"fewer than two points between {start:.3e} and {stop:.3e} s")
    return float(np.mean(v[mask]))


def crossing(t, v, level, start):
    """First time after start at which v crosses level, interpolated."""
    index = np.nonzero(t >= start)[0]
    if index.size < 2:
        raise MeasurementError("no samples after the edge")
    above = v[index] >= level
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if changes.size == 0:
        raise MeasurementError(f"no crossing of {level:.4g}")
    i = index[changes[0]]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def transition_time(t, v, edge, settled):
    """10-90 % time of an edge starting at edge, levels taken just before edge and at settled."""
    before = mean_between(t, v, edge - LEVEL_SPAN, edge)
    after = mean_between(t, v, settled - LEVEL_SPAN, settled)
    step = after - before
    if abs(step) < 1e-3:
        raise MeasurementError(f"no edge at {edge:.3e} s (step {step:.2e} V)")
    t10 = crossing(t, v, before + 0.1 * step, edge)
    t90 = crossing(t, v, before + 0.9 * step, edge)
    if t90 <= t10:
        raise MeasurementError(f"edge at {edge:.3e} s reaches 90 % before 10 %")
    return t90 - t10


def linear_response(t, v_in, frequency, response, start, stop, step=0.25e-12):
    """Output that the ac response predicts for the input between start and stop.

    The input is resampled, differentiated, filtered in the frequency domain and integrated
    again, so the step itself needs no window. The response is held at its first value below
    the sweep and taken as zero above it.
    """
    grid = np.arange(start, stop, step)
    if grid.size < 16:
        raise MeasurementError("edge window too short")
    x = np.interp(grid, t, v_in)
    slope = np.diff(x, prepend=x[0])
    size = 2 * grid.size
    spectrum = np.fft.rfft(slope, size)
    bins = np.fft.rfftfreq(size, step)
    phase = np.unwrap(np.angle(response))
    magnitude = np.abs(response)
    h = (np.interp(bins, frequency, magnitude, right=0.0)
         * np.exp(1j * np.interp(bins, frequency, phase)))
    y = np.cumsum(np.fft.irfft(spectrum * h, size)[:grid.size])
    return grid, y


def edge_bandwidth(ac_bandwidth, predicted_time, output_time):
    """Bandwidth from an edge: the ac bandwidth scaled by how much slower the edge is than the
    ac response predicts for the same input edge. A single pole gives f3dB = 0.35 / t_10-90,
    so for a linear stage the two bandwidths agree, and an fai that clips in transient gives
    a slower edge and a lower figure."""
    if predicted_time <= 0 or output_time <= 0:
        raise MeasurementError("edge times must be positive")
    return ac_bandwidth * predicted_time / output_time


def ac_figures(frequency, gain):
    """-3 dB frequency and peaking, both relative to the gain at the lowest frequency."""
    if np.any(gain <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("ac data is not a rising frequency with positive gain")
    reference = gain[0]
    peaking = max(0.0, 20 * math.log10(np.max(gain) / reference))
    below = np.nonzero(gain < reference / math.sqrt(2))[0]
    if below.size == 0:
        raise MeasurementError("gain never falls 3 dB in the ac sweep")
    i = below[0]
    if i == 0:
        raise MeasurementError("gain is already 3 dB down at the first point")
    level = 20 * math.log10(reference / math.sqrt(2))
    db0, db1 = 20 * math.log10(gain[i - 1]), 20 * math.log10(gain[i])
    f0, f1 = math.log10(frequency[i - 1]), math.log10(frequency[i])
    return 10 ** (f0 + (level - db0) * (f1 - f0) / (db1 - db0)), peaking


def ring_ratio(t, v, kick):
    """Largest deviation from the pre-kick value 1.0 to 1.5 ns after a kick over that in the first 0.5 ns."""
    rest = mean_between(t, v, kick - LEVEL_SPAN, kick)
    early = (t >= kick) & (t <= kick + 0.5e-9)
    late = (t >= kick + 1.0e-9) & (t <= kick + 1.5e-9)
    if np.count_nonzero(early) < 2 or np.count_nonzero(late) < 2:
        raise MeasurementError(f"the run does not cover 1.5 ns after the kick at {kick:.3e} s")
    first = np.max(np.abs(v[early] - rest))
    if first < 1e-3:
        raise MeasurementError(f"kick at {kick:.3e} s moved the output by only {first:.2e} V")
    return float(np.max(np.abs(v[late] - rest)) / first)


def port_current_ratio(t, current_p, current_n, tail, start, stop):
    """Peak differential port current of the fai over its tail current (1 means fully steered)."""
    mask = (t >= start) & (t <= stop)
    if np.count_nonzero(mask) < 2:
        raise MeasurementError("no samples in the edge window")
    tail_mean = float(np.mean(tail[mask]))
    if tail_mean <= 0:
        raise MeasurementError("fai tail carries no current")
    return float(np.max(np.abs(current_p[mask] - current_n[mask])) / tail_mean)


def in_window(value, window):
    return window[0] <= value <= window[1]


def tap_of(case):
    """xpost_hi -> post"""
    tap = case.lstrip("x").split("_")[0]
    if tap not in ("main", "post", "pre"):
        raise MeasurementError(f"case {case} names no tap")
    return tap


def mean_current(t, current, start, stop):
    """Mean of a device current over a quiet window, in mA."""
    value = mean_between(t, current, start, stop) * 1e3
    if value <= 0:
        raise MeasurementError(f"current of {value:.3g} mA between {start:.3e} and {stop:.3e} s")
    return value


def tail_minimum(t, tail, start, stop):
    """Lowest driver tail (or pad) voltage between start and stop."""
    mask = (t >= start) & (t <= stop)
    if np.count_nonzero(mask) < 2 or t[0] > start or t[-1] < stop:
        raise MeasurementError(f"the run does not cover {start:.3e} to {stop:.3e} s")
    return float(np.min(tail[mask]))


def output_low(folder, case):
    """Level of the low pad between edges and its lowest during the edges, in the windows of
    driver_tail_v and tail_min_v. The low pad is the lower of the two pads at each time point.
    Each pad is low across one of the two edges, so the lowest of the lower pad is the lower of
    the two pads' undershoots, whichever pad is low first, and one pad's rise cannot hide the
    other's undershoot."""
    pads = read_table(os.path.join(folder, f"tran_{case}.dat"), ("txp", "txn"))
    low = np.minimum(pads["txp"], pads["txn"])
    between = mean_between(pads["x"], low, FALL_EDGE - LEVEL_SPAN, FALL_EDGE)
    lowest = tail_minimum(pads["x"], low, FALL_EDGE - LEVEL_SPAN, RISE_EDGE + SETTLE)
    return {"output_low_v": between, "output_low_min_v": lowest}


def slice_figures(folder, case):
    """Levels, bandwidths and currents of one slice, with or without its fai."""
    tap = tap_of(case)
    names = ("gp", "gn", "inp", "inn", "tail_v", "predriver_tail", "mux_tail", f"{tap}_on",
             f"{tap}_off")
    tran = read_table(os.path.join(folder, f"tran_{case}.dat"), names)
    ac = read_table(os.path.join(folder, f"ac_{case}.dat"), ("hr", "hi"))
    response = ac["hr"] + 1j * ac["hi"]
    t = tran["x"]
    gp, gn = tran["gp"], tran["gn"]
    out = gp - gn
    into = tran["inp"] - tran["inn"]
    quiet = (DM_KICKS[0] - LEVEL_SPAN, DM_KICKS[0])

    result = {}
    result["common_mode_v"] = mean_between(t, (gp + gn) / 2, *quiet)
    swings = []
    for side, sign in ((gp, 1), (gn, -1)):
        high = mean_between(t, side, FALL_EDGE - LEVEL_SPAN, FALL_EDGE)
        low = mean_between(t, side, FALL_EDGE + SETTLE - LEVEL_SPAN, FALL_EDGE + SETTLE)
        swings.append(sign * (high - low))
    result["swing_v"] = min(swings)
    result["mux_swing_v"] = abs(mean_between(t, into, FALL_EDGE - LEVEL_SPAN, FALL_EDGE))

    ac_bandwidth, peaking = ac_figures(ac["x"], np.abs(response))
    result["ac_bandwidth_ghz"] = ac_bandwidth / 1e9
    edge_bandwidths = []
    for edge, name in ((FALL_EDGE, "fall_ps"), (RISE_EDGE, "rise_ps")):
        output_time = transition_time(t, out, edge, edge + SETTLE)
        result[name] = output_time * 1e12
        grid, predicted = linear_response(t, into, ac["x"], response,
                                          edge - LEVEL_SPAN, edge + SETTLE)
        predicted_time = transition_time(grid, predicted, edge, edge + SETTLE - 1e-12)
        edge_bandwidths.append(edge_bandwidth(ac_bandwidth, predicted_time, output_time))
    result["edge_bandwidth_ghz"] = min(edge_bandwidths) / 1e9
    result["peaking_db"] = peaking
    result["edge_to_ac"] = result["edge_bandwidth_ghz"] / result["ac_bandwidth_ghz"]
    result["bandwidth_ghz"] = min(result["edge_bandwidth_ghz"], result["ac_bandwidth_ghz"])

    on = mean_between(t, tran[f"{tap}_on"], FALL_EDGE - LEVEL_SPAN, FALL_EDGE)
    off = mean_between(t, tran[f"{tap}_off"], FALL_EDGE - LEVEL_SPAN, FALL_EDGE)
    result["driver_tail_ma"] = (on + off) * 1e3
    result["driver_tail_v"] = mean_between(t, tran["tail_v"], FALL_EDGE - LEVEL_SPAN, FALL_EDGE)
    result["tail_min_v"] = tail_minimum(t, tran["tail_v"], FALL_EDGE - LEVEL_SPAN,
                                        RISE_EDGE + SETTLE)
    result["steering_pct"] = 100 * on / (on + off) if on + off > 1e-6 else None
    result["predriver_ma"] = mean_current(t, tran["predriver_tail"], *quiet)
    result["mux_ma"] = mean_current(t, tran["mux_tail"], *quiet)
    return t, out, (gp + gn) / 2, result


def measure_case(folder, case, vdd):
    t, out, common, result = slice_figures(folder, case)
    fai = read_table(os.path.join(folder, f"fai_{case}.dat"),
                     ("fai_p", "fai_n", "fai_tail", "fai_supply"))
    if fai["x"].shape != t.shape or not np.allclose(fai["x"], t, rtol=0, atol=1e-18):
        raise MeasurementError(f"fai_{case}.dat is not on the time points of tran_{case}.dat")

    result["dm_ring_ratio"] = max(ring_ratio(t, out, kick) for kick in DM_KICKS)
    result["cm_ring_ratio"] = max(ring_ratio(t, common, kick) for kick in CM_KICKS)
    result["fai_current_ratio"] = port_current_ratio(
        t, fai["fai_p"], fai["fai_n"], fai["fai_tail"], FALL_EDGE, RISE_EDGE + SETTLE)
    result["fai_ma"] = mean_current(t, fai["fai_supply"], DM_KICKS[0] - LEVEL_SPAN, DM_KICKS[0])
    result.update(output_low(folder, case))
    return gate_levels(result, vdd)


def measure_bare(folder, case, vdd):
    """A slice of the bare bench. Its levels must be sane, because nothing gates it."""
    _, _, _, result = slice_figures(folder, case)
    depth = vdd - result["common_mode_v"]
    if not (in_window(depth, COMMON_MODE_BELOW_VDD)
            and in_window(result["swing_v"], BARE_SWING_PER_SIDE)):
        raise MeasurementError(f"{case} without its fai: common mode {depth:.3f} V below vdd "
                               f"and swing {result['swing_v']:.3f} V, outside the windows of a "
                               f"bare slice")
    return result


def gate_levels(result, vdd):
    """Fail the bandwidth and ring figures of a case whose levels are off their design values."""
    depth = vdd - result["common_mode_v"]
    result["levels_ok"] = (in_window(depth, COMMON_MODE_BELOW_VDD)
                           and in_window(result["swing_v"], SWING_PER_SIDE))
    if not result["levels_ok"]:
        result["bandwidth_ghz"] = 0.0
        result["dm_ring_ratio"] = result["cm_ring_ratio"] = 1.0
    return result


def fai_edge_gains(results, bare, cases=BARE_BESIDE):
    """10-90 % edge time of each case without its fai over the time with it, the smaller of the
    fall and rise ratios. A case whose levels failed with the fai gets a gain of 0."""
    missing = [case for case in cases if case not in bare or case not in results]
    if missing:
        raise MeasurementError(f"no run of {', '.join(missing)} with and without its fai")
    gains = {}
    for case in cases:
        with_fai, without = results[case], bare[case]
        if not with_fai["levels_ok"]:
            gains[case] = 0.0
            continue
        gains[case] = min(without["fall_ps"] / with_fai["fall_ps"],
                          without["rise_ps"] / with_fai["rise_ps"])
    return gains


def summarize(results):
    """Worst case over the runs: lowest bandwidth and swing, highest peaking and ratios, the
    steering of main and the lowest of the three taps, and the supply currents of the slices,
    all steering and currents at the highest codes."""
    values = list(results.values())
    missing = [case for case in HIGHEST_CODES if case not in results]
    if missing:
        raise MeasurementError(f"no run of {', '.join(missing)} for the supply currents")
    steered = {case: results[case]["steering_pct"] for case in HIGHEST_CODES}
    unsteered = [case for case, share in steered.items() if share is None]
    if unsteered:
        raise MeasurementError(f"no tail current in {', '.join(unsteered)} to judge its steering")
    ratios = [r["edge_to_ac"] for r in values]
    return {
        "bandwidth_ghz": min(r["bandwidth_ghz"] for r in values),
        "peaking_db": max(r["peaking_db"] for r in values),
        "dm_ring_ratio": max(r["dm_ring_ratio"] for r in values),
        "cm_ring_ratio": max(r["cm_ring_ratio"] for r in values),
        "ac_bandwidth_ghz": min(r["ac_bandwidth_ghz"] for r in values),
        "edge_bandwidth_ghz": min(r["edge_bandwidth_ghz"] for r in values),
        "edge_to_ac_low": min(ratios),
        "edge_to_ac_high": max(ratios),
        "fai_current_ratio": max(r["fai_current_ratio"] for r in values),
        "common_mode_low_v": min(r["common_mode_v"] for r in values),
        "common_mode_high_v": max(r["common_mode_v"] for r in values),
        "swing_v": min(r["swing_v"] for r in values),
        "mux_swing_v": min(r["mux_swing_v"] for r in values),
        "steering_pct": steered["xmain_hi"],
        "steering_taps_pct": min(steered.values()),
        "steering_post_pct": steered["xpost_hi"],
        "steering_pre_pct": steered["xpre_hi"],
        "tail_min_v": results["xmain_hi"]["tail_min_v"],
        "tail_dip_v": results["xmain_hi"]["driver_tail_v"] - results["xmain_hi"]["tail_min_v"],
        "output_low_v": results["xmain_hi"]["output_low_v"],
        "output_low_min_v": results["xmain_hi"]["output_low_min_v"],
        "output_dip_v": (results["xmain_hi"]["output_low_v"]
                         - results["xmain_hi"]["output_low_min_v"]),
        "current_ma": sum(results[c]["predriver_ma"] + results[c]["fai_ma"] for c in HIGHEST_CODES),
        "mux_current_ma": sum(results[c]["mux_ma"] for c in HIGHEST_CODES),
    }


def summarize_bare(bare):
    """Lowest bandwidth of the bare slices, and their narrowest and widest swing."""
    missing = [case for case in CASES if case not in bare]
    if missing:
        raise MeasurementError(f"no bare run of {', '.join(missing)}")
    values = [bare[case] for case in CASES]
    return {
        "bandwidth_ghz": min(r["bandwidth_ghz"] for r in values),
        "ac_bandwidth_ghz": min(r["ac_bandwidth_ghz"] for r in values),
        "edge_bandwidth_ghz": min(r["edge_bandwidth_ghz"] for r in values),
        "swing_v": min(r["swing_v"] for r in values),
        "swing_high_v": max(r["swing_v"] for r in values),
    }


# per-case figures, printed as main_hi_NAME and so on
CASE_FIGURES = ("ac_bandwidth_ghz", "edge_bandwidth_ghz", "peaking_db", "dm_ring_ratio",
                "cm_ring_ratio", "fai_current_ratio", "common_mode_v", "swing_v", "mux_swing_v",
                "driver_tail_ma", "driver_tail_v", "predriver_ma", "fai_ma", "bandwidth_ghz")
BARE_FIGURES = ("ac_bandwidth_ghz", "edge_bandwidth_ghz", "common_mode_v", "swing_v",
                "bandwidth_ghz")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bare", action="store_true", help="the bench without the fai")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    if args.bare:
        results = {case: measure_bare(folder, case, vdd) for case in CASES}
        names, summary = BARE_FIGURES, summarize_bare(results)
    else:
        results = {case: measure_case(folder, case, vdd) for case in CASES}
        names, summary = CASE_FIGURES, summarize(results)
        bare = {case: measure_bare(folder, f"{case}_bare", vdd) for case in BARE_BESIDE}
        gains = fai_edge_gains(results, bare)
        summary["fai_edge_gain"] = min(gains.values())
    for case, result in results.items():
        for key in names:
            print(f"{case[1:]}_{key} = {result[key]:.4g}")
    # The edge gain gets five digits, so that a gain just under its 1.1 does not print as 1.1.
    if not args.bare:
        for case, gain in gains.items():
            print(f"{case[1:]}_fai_edge_gain = {gain:.5g}")
    if not args.bare:
        summary.update(stated.beside("tail_dip", summary["tail_dip_v"], stated.TAIL_DIP_V,
                                     os.environ.get("SIGNOFF_CORNER")))
    for key, value in summary.items():
        print(f"{key} = {value:.5g}" if key == "fai_edge_gain" else f"{key} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, ValueError) as error:
        print(f"predriver_post: {error}", file=sys.stderr)
        sys.exit(1)
