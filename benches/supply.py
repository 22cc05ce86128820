#!/usr/bin/env python3
"""Lane eye from a stiff supply and through the package path, at the trained codes."""

import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import lane, logic_run, measure, model_bench, model_blocks, prbs, spice  # noqa: E402
from model import ModelError  # noqa: E402

# the first 25 words of the chain, one PRBS7 period compared after 65 bits of lead-in, and a
# word after it so that the last compared bits have PRBS7 neighbours on every tap
SENT_WORDS = 25
COMPARED_BITS = 127
LEAD_IN_BITS = 65

# the start-up droop of the package resonance must die out before the compared bits
MIN_LEAD_IN_BITS = 64

SUPPLIES = {"stiff": True, "package": False}

# A stiff supply has no resonance to wait for, so its lane starts six words later and keeps
# the lane bench's 16 lead-in bits and one more. Both compare the same bits.
FIRST_WORD = {"stiff": 6, "package": 0}


class SupplyError(RuntimeError):
    pass


def eye_loss_pct(stiff_height, package_height):
    """Eye height lost through the package path, as a share of the stiff supply's."""
    for name, value in (("stiff", stiff_height), ("package", package_height)):
        if not np.isfinite(value):
            raise SupplyError(f"the {name} eye height is not a number")
    if stiff_height <= 0:
        raise SupplyError(f"the eye from the stiff supply is closed ({stiff_height:.4g} mV), "
                          f"so no loss can be taken against it")
    return (stiff_height - package_height) / stiff_height * 100


def chain_bits(trained):
    """Bits, d8 lanes and reference of the first SENT_WORDS words that the logic sent."""
    words = list(trained.result.d8_words[:SENT_WORDS])
    if len(words) < SENT_WORDS:
        raise SupplyError(f"the logic sent {len(words)} words, the bench needs {SENT_WORDS}")
    bits = np.asarray(trained.bits[:SENT_WORDS * 8], dtype=np.uint8)
    return bits, lane.rtl_lanes(words), prbs.prbs7(SENT_WORDS * 8)


def from_word(name, bits, lanes, reference):
    """Bits, d8 lanes, reference and lead-in of the supply's run, from its first word on."""
    first = FIRST_WORD[name]
    lead_in = LEAD_IN_BITS - 8 * first
    if not 0 <= first < SENT_WORDS or lead_in < lane.LEAD_IN_BITS:
        raise SupplyError(f"the {name} run starts at word {first}, which leaves {lead_in} "
                          f"lead-in bits")
    return bits[8 * first:], lanes[:, first:], reference[8 * first:], lead_in


def run_supply(job):
    """One lane deck from one supply. Returns (figures, message of a failure)."""
    name, corner, bits, lanes, reference, codes, clock_delays, arrivals, folder = job
    try:
        bits, lanes, reference, lead_in = from_word(name, bits, lanes, reference)
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / "lane.cir"
        # The stiff deck at ff stopped on its time step under the relaxed truncation that the
        # packaged deck needs (design note "Stiff supply deck stopped on its time step at ff").
        tstop = lane.write_deck(corner, bits, codes, SUPPLIES[name], deck, lanes, clock_delays,
                                relaxed_trtol=not SUPPLIES[name])
        cpu = lane.run_deck(folder, deck)
        iterations, timepoints = spice.transient_counts(folder / "lane.log")
        figures = lane.measure_lane(folder, reference, corner["vdd"], tstop, lead_in,
                                    COMPARED_BITS, arrivals)
        figures.update(lane.cost_figures(cpu, iterations, timepoints, len(bits)))
        figures["lead_in_bits"] = lead_in
        return figures, None
    except (SupplyError, lane.LaneError, spice.SpiceError, measure.MeasureError,
            prbs.PrbsError) as error:
        return None, f"{name}: {error}"


def supply_figures(runs):
    """The bench's figures from the figures of the stiff and the packaged run."""
    stiff, package = runs["stiff"], runs["package"]
    figures = {
        "eye_loss_pct": eye_loss_pct(stiff["eye_height_mv"], package["eye_height_mv"]),
        "ripple_mvpp": package["supply_ripple_mvpp"],
        "ripple_stiff_mvpp": stiff["supply_ripple_mvpp"],
    }
    for name, run in runs.items():
        for key in ("eye_height_mv", "eye_width_ui", "errors", "bits", "latency_ui",
                    "energy_pj_bit", "d8_arrival_min_ps", "d8_arrival_max_ps",
                    "newton_iterations", "time_points", "cpu_s", "lead_in_bits"):
            figures[f"{name}_{key}"] = run[key]
    figures["cpu_s"] = stiff["cpu_s"] + package["cpu_s"]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--delays", type=Path, default=lane.ROUTED_DELAYS,
                        help="routed d8 delays in place of the flow's")
    args = parser.parse_args(argv)

    figures = {}
    try:
        if LEAD_IN_BITS < MIN_LEAD_IN_BITS:
            raise SupplyError(f"{LEAD_IN_BITS} lead-in bits, at least {MIN_LEAD_IN_BITS} needed")
        corner = lane.corner_from_env()
        lane.check_netlist(corner["SIGNOFF_NETLIST"], lane.LEAF_BLOCKS)
        for path in lane.LEVELS + lane.BENCH_PARTS + [lane.CLOCK_LOAD]:
            if not path.is_file():
                raise SupplyError(f"{path} is missing")
        arrivals, clock_delays, launch = lane.launch_setup(corner, args.delays)
        figures.update(launch)
        folder = Path(corner["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)

        corner["name"] = corner["SIGNOFF_CORNER"]
        trained = model_bench.train(corner, folder / "chain",
                                    blocks=model_blocks.committed_data(corner))
        codes = dict(trained.codes, dcc=trained.result.dcc_code)
        bits, lanes, reference = chain_bits(trained)
        figures["rtl_stream_errors"] = int(np.count_nonzero(bits != reference))

        # both supplies side by side, one ngspice process and folder each
        jobs = [(name, corner, bits, lanes, reference, codes, clock_delays, arrivals,
                 folder / name) for name in SUPPLIES]
        with ProcessPoolExecutor(max_workers=len(jobs)) as pool:
            results = list(pool.map(run_supply, jobs))
        failures = [message for _, message in results if message]
        if failures:
            raise SupplyError("; ".join(failures))
        runs = {name: result for name, (result, _) in zip(SUPPLIES, results)}
        figures.update(supply_figures(runs))
    except (SupplyError, lane.LaneError, spice.SpiceError, measure.MeasureError,
            prbs.PrbsError, model_bench.ChainError, model_blocks.BlocksError,
            logic_run.LogicRunError, ModelError) as error:
        print(f"supply: {error}", file=sys.stderr)
        return 2

    figures.update({f"code_{tap}": codes[tap] for tap in ("pre", "main", "post")})
    figures["dcc_code"] = codes["dcc"]
    figures["lead_in_bits"] = LEAD_IN_BITS
    figures["chain_cpu_s"] = trained.cpu_s
    figures["blocks_committed"] = trained.figures["blocks_committed"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
