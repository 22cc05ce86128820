"""Figures of benches/predriver_edge.sp: edge and ac bandwidth of main at code 63 against step
amplitude and against a fixed gate load."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.predriver_post import (  # noqa: E402
    FALL_EDGE, LEVEL_SPAN, RISE_EDGE, SETTLE, MeasurementError, ac_figures, edge_bandwidth,
    linear_response, mean_between, read_table, transition_time)

MUX_CASES = ("m_drv_bare", "m_drv_fai", "m_c34_bare", "m_c34_fai", "m_c50_bare", "m_c50_fai")
AMPLITUDES = ("s05", "s25", "s50", "s75", "s100")
STEPPED_CASES = tuple(f"{a}_{load}" for a in AMPLITUDES for load in ("drv", "c34"))
FAI_PAIRS = ("m_drv", "m_c34", "m_c50")


def case_figures(folder, case):
    """Ac and edge bandwidth of one case, its 10-90 % output edges and its steps a side."""
    tran = read_table(os.path.join(folder, f"tran_{case}.dat"), ("gp", "gn", "inp", "inn"))
    ac = read_table(os.path.join(folder, f"ac_{case}.dat"), ("hr", "hi"))
    response = ac["hr"] + 1j * ac["hi"]
    t = tran["x"]
    out = tran["gp"] - tran["gn"]
    into = tran["inp"] - tran["inn"]

    ac_bandwidth, _ = ac_figures(ac["x"], np.abs(response))
    result = {"ac_bandwidth_ghz": ac_bandwidth / 1e9}
    edge_bandwidths, output_times, input_times = [], [], []
    for edge in (FALL_EDGE, RISE_EDGE):
        output_times.append(transition_time(t, out, edge, edge + SETTLE))
        input_times.append(transition_time(t, into, edge, edge + SETTLE))
        grid, predicted = linear_response(t, into, ac["x"], response,
                                          edge - LEVEL_SPAN, edge + SETTLE)
        predicted_time = transition_time(grid, predicted, edge, edge + SETTLE - 1e-12)
        edge_bandwidths.append(edge_bandwidth(ac_bandwidth, predicted_time, output_times[-1]))
    result["edge_bandwidth_ghz"] = min(edge_bandwidths) / 1e9
    result["edge_to_ac"] = result["edge_bandwidth_ghz"] / result["ac_bandwidth_ghz"]
    result["fall_ps"], result["rise_ps"] = (time * 1e12 for time in output_times)
    result["input_edge_ps"] = max(input_times) * 1e12

    before = FALL_EDGE - LEVEL_SPAN, FALL_EDGE
    after = FALL_EDGE + SETTLE - LEVEL_SPAN, FALL_EDGE + SETTLE
    result["input_step_v"] = abs(mean_between(t, into, *before) - mean_between(t, into, *after)) / 2
    result["output_step_v"] = abs(mean_between(t, out, *before) - mean_between(t, out, *after)) / 2
    return result


def fai_edge_gains(results):
    """Bare 10-90 % edge over the edge with the fai, the smaller of fall and rise, per load."""
    gains = {}
    for pair in FAI_PAIRS:
        bare, fai = results[f"{pair}_bare"], results[f"{pair}_fai"]
        gains[f"{pair}_fai_edge_gain"] = min(bare["fall_ps"] / fai["fall_ps"],
                                             bare["rise_ps"] / fai["rise_ps"])
    return gains


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    results = {case: case_figures(folder, case) for case in MUX_CASES + STEPPED_CASES}
    for case, result in results.items():
        for key, value in result.items():
            print(f"{case}_{key} = {value:.4g}")
    for key, value in fai_edge_gains(results).items():
        print(f"{key} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, ValueError) as error:
        print(f"predriver_edge_post: {error}", file=sys.stderr)
        sys.exit(1)
