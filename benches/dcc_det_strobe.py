#!/usr/bin/env python3
"""dcc_det trip point against the strobe phase, in both chop phases."""

import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import dcc_runs, spice  # noqa: E402
from benches.measure import MeasureError, read_wrdata  # noqa: E402

PHASES = 8
# The filters start at the trip voltage from the static search and need about three of the
# slow pole (9 ns at tt, less at ff) to reach the clocked average.
SETTLE = 27e-9
STROBE_INTERVAL = 16 * dcc_runs.PERIOD
STROBE_HIGH = 500e-12
FIRST_HALF_WIDTH = 0.1
BISECTIONS = 4


def strobe_times():
    """One strobe each 2 ns, each an eighth of a clk8 period later in the cycle than the last."""
    step = STROBE_INTERVAL + dcc_runs.PERIOD / PHASES
    return [SETTLE + k * step for k in range(PHASES)]


def stop_time():
    return strobe_times()[-1] + STROBE_HIGH + 200e-12


def run_cases(cfg, folder, netlist, cases, vcm):
    """Clocked run of (chop, source duty, initial difference) cases.

    Returns, for each case, its pin duty over the strobes, the decision at each phase and the
    mean of ck - ckb at the pins.
    """
    strobes = strobe_times()
    stop = stop_time()
    deck = folder / "detector_clock.cir"
    probes = dcc_runs.detector_clock_deck(cfg, netlist, cases, strobes, stop, deck, vcm,
                                          strobe_high=STROBE_HIGH)
    cpu = spice.run(folder, deck)
    waves = read_wrdata(folder / "detector.txt", required=probes)
    if waves["time"][-1] < 0.999 * stop:
        raise dcc_runs.DccError(f"the run stopped at {waves['time'][-1]:g} s")
    results = []
    t = waves["time"]
    start, stop = strobes[0] - 2 * dcc_runs.PERIOD, strobes[-1]
    for index, (chop, _, _) in enumerate(cases):
        p, n = waves[f"v(ck{index})"], waves[f"v(ckb{index})"]
        duty = dcc_runs.pair_duty(t, p, n, start, stop)
        average = dcc_runs.pair_average(t, p, n, start, stop)
        decided = dcc_runs.decisions_at(t, waves[f"v(out{index})"], chop, cfg["vdd"], strobes,
                                        STROBE_HIGH)
        results.append((duty, decided, average))
    current = -float(np.mean(waves["i(vdet)"][waves["time"] > strobes[0]])) / len(cases)
    return results, cpu, current


def _chop_job(job):
    cfg, folder, netlist, cases, vcm = job
    folder.mkdir(parents=True, exist_ok=True)
    return run_cases(cfg, folder, netlist, cases, vcm)


def run_both_chops(cfg, folder, netlist, cases, vcm):
    """run_cases with the cases of each chop phase in a deck and folder of their own, the two
    side by side. Results come back in the order of the cases."""
    chops = sorted({chop for chop, _, _ in cases})
    jobs = [(cfg, Path(folder) / f"chop{chop}", Path(netlist).resolve(),
             [case for case in cases if case[0] == chop], vcm) for chop in chops]
    with ProcessPoolExecutor(max_workers=len(jobs)) as pool:
        runs = list(pool.map(_chop_job, jobs))
    ordered = {chop: iter(results) for chop, (results, _, _) in zip(chops, runs)}
    results = [next(ordered[chop]) for chop, _, _ in cases]
    cpu = sum(used for _, used, _ in runs)
    current = sum(amps * len(job[3]) for (_, _, amps), job in zip(runs, jobs)) / len(cases)
    return results, cpu, current


def phase_brackets(tested, phases=PHASES):
    """Per phase, the highest pin duty that decided 0 and the lowest that decided 1.

    tested is a list of (pin duty, decisions at each phase, ...). Every 0 must lie below every 1
    at each phase.
    """
    brackets = []
    for phase in range(phases):
        values = [case[0] for case in tested]
        decisions = [case[1][phase] for case in tested]
        dcc_runs.trip_point(values, decisions)
        low = max(v for v, d in zip(values, decisions) if d == 0)
        high = min(v for v, d in zip(values, decisions) if d == 1)
        brackets.append((low, high))
    return brackets


def spread_bound(brackets):
    """Largest possible spread of the trip points: highest upper end less lowest lower end."""
    return max(high for _, high in brackets) - min(low for low, _ in brackets)


def next_duties(brackets):
    """Pin duties for the next run: the middles of the two brackets that set the spread bound.

    These are the bracket with the lowest lower end and the one with the highest upper end.
    The middle of the whole span would not do. Once two phases decide apart there, their
    brackets meet at that duty and the span keeps the same middle, so every later run would
    repeat it.
    """
    lowest = min(brackets, key=lambda bracket: (bracket[0], bracket[1]))
    highest = max(brackets, key=lambda bracket: (bracket[1], bracket[0]))
    duties = [0.5 * (lowest[0] + lowest[1])]
    if highest != lowest:
        duties.append(0.5 * (highest[0] + highest[1]))
    return duties


def measure(corner_name, folder):
    cfg = dcc_runs.setup(corner_name, dcc_runs.DETECTOR_CELLS)
    if cfg["dir"] is not None:
        folder = cfg["dir"]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist, _ = dcc_runs.write_netlist(cfg, folder, None)
    vdd = cfg["vdd"]
    vcm = vdd / 2

    # static search gives the starting point
    offsets, cpu = dcc_runs.detector_offsets(cfg, folder / "static", netlist, vcm)
    scale = 100.0 / (2 * vdd)
    guess = {chop: 50.0 + offset * scale for chop, offset in offsets.items()}

    # bracket each chop phase, then halve the bracket that holds every phase
    tested = {0: [], 1: []}
    lag = {0: 0.0, 1: 0.0}
    half = FIRST_HALF_WIDTH
    current = None
    for _ in range(3):
        cases = [(chop, guess[chop] + sign * half, offsets[chop]) for chop in (0, 1) for sign in (-1, 1)]
        results, used, current = run_both_chops(cfg, folder, netlist, cases, vcm)
        cpu += used
        for (chop, duty, _), result in zip(cases, results):
            tested[chop].append(result)
            lag[chop] = duty - result[0]
        low_ends, high_ends = (results[0], results[2]), (results[1], results[3])
        if all(set(case[1]) == {0} for case in low_ends) and all(set(case[1]) == {1} for case in high_ends):
            break
        half *= 4
    else:
        raise dcc_runs.DccError(f"no bracket of the trip point within +-{half / 4:g} % of the static guess")

    for _ in range(BISECTIONS):
        cases = []
        for chop in (0, 1):
            # the driver moves the duty a little between the source and the pins
            for duty in next_duties(phase_brackets(tested[chop])):
                cases.append((chop, duty + lag[chop], offsets[chop]))
        results, used, current = run_both_chops(cfg, folder, netlist, cases, vcm)
        cpu += used
        for (chop, duty, _), result in zip(cases, results):
            tested[chop].append(result)
            lag[chop] = duty - result[0]

    figures = {}
    spreads = []
    for chop in (0, 1):
        brackets = phase_brackets(tested[chop])
        spread = spread_bound(brackets)
        spreads.append(spread)
        name = "low" if chop == 0 else "high"
        for phase, (low, high) in enumerate(brackets):
            figures[f"chop_{name}_phase{phase}_trip_pct"] = 0.5 * (low + high)
        figures[f"chop_{name}_spread_pct"] = spread
        # the static offset placed on the clocked pin average, as the dcc bench does it
        pins = sorted((case[2], case[0]) for case in tested[chop])
        static = float(np.interp(offsets[chop], [a for a, _ in pins], [d for _, d in pins]))
        mean = float(np.mean([0.5 * (low + high) for low, high in brackets]))
        figures[f"chop_{name}_static_pct"] = static
        figures[f"chop_{name}_static_error_pct"] = mean - static
    figures["trip_spread_pct"] = max(spreads)
    figures["detector_ua"] = 1e6 * current
    figures["cpu_s"] = cpu
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ff", choices=sorted(spice.CORNERS))
    parser.add_argument("--folder", type=Path, default=None,
                        help="run folder (default build/dcc_det_strobe/<corner>)")
    args = parser.parse_args(argv)
    folder = args.folder or ROOT / "build" / "dcc_det_strobe" / args.corner
    try:
        figures = measure(args.corner, folder)
    except (dcc_runs.DccError, spice.SpiceError, MeasureError) as error:
        print(f"dcc_det_strobe: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
