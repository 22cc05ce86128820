#!/usr/bin/env python3
"""Model bench: block runs at the corner, the model built on them, and the logic trained on it."""

import argparse
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import lane, logic_run, measure, model_blocks, noise, prbs, spice  # noqa: E402
from model import ModelError, ber, dcc, lane_model  # noqa: E402

# Icarus runs the training with the partner answering a few cfg_clk cycles late
PARTNER_LATENCY_CYCLES = (4, 16)
LOGIC_SEED = 1
SENT_WORDS = (lane.LEAD_IN_BITS + lane.COMPARED_BITS) // 8
TAPS = ("pre", "main", "post")


class ChainError(RuntimeError):
    pass


@dataclass
class Trained:
    model: object
    result: object
    codes: dict
    bits: object
    figures: dict
    cpu_s: float
    data: dict


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def own_cpu():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def serial_bits(words):
    """Serial bits of d8 words, d8[0] first within a word."""
    if not words:
        raise ChainError("the logic recorded no d8 words")
    bits = []
    for word in words:
        if not 0 <= word <= 0xFF:
            raise ChainError(f"d8 word {word!r} does not fit eight bits")
        bits += [(word >> lane_bit) & 1 for lane_bit in range(8)]
    return bits


def dac_codes(result):
    """Codes at the logic's DAC ports, which are what the driver sees."""
    ports = result.taps_ports
    try:
        return {tap: int(ports[tap]) for tap in ("pre", "main", "post")}
    except (KeyError, TypeError, ValueError):
        raise ChainError(f"the logic gave no tap codes at its ports: {ports!r}") from None


def train(corner, folder, workers=model_blocks.WORKERS, blocks=None, input_pct=50.0):
    """Block runs, the model, and the RTL bring-up with its loops closed on the model.

    The logic's training and duty-cycle loop run on the model of this corner, and its PRBS7
    serialiser gives the d8 words that the lane sends. Given blocks data, the model is built on
    them and no block is run. The duty-cycle loop sees the adjuster at the given input duty."""
    folder = Path(folder)
    start = child_cpu() + own_cpu()
    if blocks is None:
        data, block_figures, costs = model_blocks.blocks_data(
            corner, folder / "blocks", "benches/model_bench.py", workers)
        run_figures = {
            "pulse_cpu_s": sum(cost["cpu_s"] for cost in costs),
            "duty_runs_cpu_s": block_figures["adjuster_cpu_s"] + block_figures["detector_cpu_s"],
            "dc_levels_cpu_s": block_figures["dc_levels_cpu_s"],
        }
    else:
        data, run_figures = blocks, {}
    model = lane_model.LaneModel(data)
    loaded = model.data
    plant = dcc.DutyPlant(loaded.adjuster, loaded.trip_pct, input_pct=input_pct)
    eyes = {}

    def partner(codes):
        key = (codes["pre"], codes["main"], codes["post"])
        if key not in eyes:
            eyes[key] = model.eye(dict(codes))
        return lane_model.fom(eyes[key].height_mv)

    result = logic_run.bring_up(plant, partner, folder / "logic", train=True,
                                words=SENT_WORDS, partner_latency_cycles=PARTNER_LATENCY_CYCLES,
                                seed=LOGIC_SEED)
    codes = dac_codes(result)
    bits = serial_bits(result.d8_words[:SENT_WORDS])
    if len(bits) != lane.LEAD_IN_BITS + lane.COMPARED_BITS:
        raise ChainError(f"the logic gave {len(bits)} bits, the lane sends "
                         f"{lane.LEAD_IN_BITS + lane.COMPARED_BITS}")

    figures = {
        "ready": int(result.state == "READY"),
        "train_done": int(result.train_done),
        "train_fail": int(result.train_fail),
        "proposals": len(result.train_trace),
        "dcc_done": int(result.dcc_done),
        "dcc_code": result.dcc_code,
        "duty_mux_pct": plant.duty_mux_pct(result.dcc_code),
        "code_pre": codes["pre"],
        "code_main": codes["main"],
        "code_post": codes["post"],
        "far_end_mismatch_pct": max(model.far_end_mismatch_pct()),
        "blocks_committed": int(blocks is not None),
        **run_figures,
        **unit_figures(model),
    }
    return Trained(model, result, codes, bits, figures, child_cpu() + own_cpu() - start, data)


def unit_figures(model):
    """Far-end level per unit of each tap at its full code from the model's solve, the
    deviation of pre and post from main, and the same levels read at DC where the data hold
    them."""
    levels = model.unit_levels_mv()
    weights = lane_model.tap_weights(levels)
    figures = {f"unit_level_{tap}_mv": abs(value) for tap, value in levels.items()}
    figures.update(tap_weight_pre_pct=weights["pre_pct"], tap_weight_post_pct=weights["post_pct"],
                   tap_weight_deviation_pct=weights["largest_pct"])
    law = model.data.dc_levels_mv
    if law is not None:
        for tap in TAPS:
            figures[f"dc_unit_level_{tap}_mv"] = abs(float(law[tap][-1]))
        figures["unit_level_dc_mismatch_pct"] = max(
            abs(levels[tap] / float(law[tap][-1]) - 1) * 100 for tap in TAPS)
        figures["dc_main_compression_pct"] = (1 - law["main"][-1] / law["main"][0]) * 100
    return figures


def code_change(trained, other):
    """Sum of the differences of the tap codes and the duty-cycle code of two trainings."""
    first = dict(trained.codes, dcc=trained.result.dcc_code)
    second = dict(other.codes, dcc=other.result.dcc_code)
    return sum(abs(first[name] - second[name]) for name in ("pre", "main", "post", "dcc"))


def model_figures(trained):
    """Eyes of the model at the trained codes, the best of the search, and the budget."""
    model, codes = trained.model, trained.codes
    figures = {}
    if sum(codes.values()) == 0:
        # The driver is off after a fault. Its far end is flat, which no crossing can align
        # to, so the eye is the peak-distortion one of zero codes: no height and no width.
        worst = model.peak_distortion(codes)
        figures.update(eye_height_mv=worst.height_mv, eye_width_ui=worst.width_ui)
    else:
        eye = model.eye(codes, bits=trained.bits)
        worst = model.peak_distortion(codes)
        figures.update(eye_height_mv=eye.height_mv, eye_width_ui=eye.width_ui,
                       pd_eye_height_mv=worst.height_mv, pd_eye_width_ui=worst.width_ui)
        for name, value in model.budget(codes).items():
            figures[f"budget_{name}"] = value
    best_codes, best = model.search()
    figures.update(best_eye_height_mv=best.height_mv, best_eye_width_ui=best.width_ui,
                   best_pre=best_codes["pre"], best_main=best_codes["main"],
                   best_post=best_codes["post"],
                   train_ratio=figures["eye_height_mv"] / best.height_mv)
    return figures


def bathtub_text(corner_name, codes, noise_sigma_mv, rj_sigma_ps, eye):
    """The bathtub of a BerEye with the settings that made it, for benches/plot_bathtub.py."""
    lines = [
        "# bathtub of the model at 1e-12, written by benches/model_bench.py",
        f"# corner {corner_name}, codes {codes['pre']} {codes['main']} {codes['post']}, "
        f"noise_sigma_mv {noise_sigma_mv:.6g}, rj_sigma_ps {rj_sigma_ps:.6g}, "
        f"threshold_mv {eye.threshold_mv:.6g}, height_mv {eye.height_mv:.6g}, "
        f"width_ui {eye.width_ui:.6g}",
        "phase_ui ber",
    ]
    lines += [f"{phase:.6f} {value:.6e}" for phase, value in zip(eye.phase_ui, eye.ber)]
    return "\n".join(lines) + "\n"


def ber_figures(trained, corner, folder):
    """Far-end noise and clock jitter from .noise runs at the trained codes, and the eye at
    1e-12 that they give. The bathtub goes to folder/bathtub.txt."""
    folder = Path(folder)
    figures = noise.far_end_noise(corner, trained.codes, folder / "far")
    figures.update(noise.clock_jitter(corner, folder / "clock"))
    eye = ber.ber_eye(trained.model, trained.codes, figures["noise_sigma_mv"],
                      figures["rj_sigma_ps"])
    figures.update(ber_eye_height_mv=eye.height_mv, ber_eye_width_ui=eye.width_ui,
                   ber_threshold_mv=eye.threshold_mv)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bathtub.txt").write_text(bathtub_text(
        corner.get("name", "unnamed"), trained.codes, figures["noise_sigma_mv"],
        figures["rj_sigma_ps"], eye))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS),
                        help="corner outside signoff")
    parser.add_argument("--folder", type=Path, help="run folder outside signoff")
    parser.add_argument("--workers", type=int, default=model_blocks.WORKERS,
                        help="ngspice processes at once for the block runs")
    args = parser.parse_args(argv)
    try:
        folder = args.folder or ROOT / "build" / "model_bench" / args.corner
        corner = model_blocks.corner_setup(args.corner, folder)
        if "SIGNOFF_DIR" in corner:
            folder = Path(corner["SIGNOFF_DIR"])
        trained = train(corner, folder, args.workers)
        (folder / "blocks.json").write_text(model_blocks.blocks_text(trained.data))
        figures = dict(trained.figures)
        figures["check_pulse_error_pct"] = max(trained.model.check_pulse_error_pct())
        figures.update(model_figures(trained))
        figures.update(ber_figures(trained, corner, folder / "ber"))

        # the lane and supply benches train on the committed data, which must be these runs'
        committed = model_blocks.committed_data(corner)
        if committed is None:
            print(f"model_bench: tests/cases holds no blocks data of corner {corner['name']} "
                  f"made at this setting on these circuits with the check runs, so none are "
                  f"compared", file=sys.stderr)
        else:
            change = model_blocks.data_change(committed, trained.data)
            figures.update({f"committed_{name}": value for name, value in change.items()})
            again = train(corner, folder / "committed", blocks=committed)
            figures["committed_code_change"] = code_change(trained, again)
    except (ChainError, model_blocks.BlocksError, lane.LaneError, logic_run.LogicRunError,
            spice.SpiceError, measure.MeasureError, prbs.PrbsError, ModelError,
            noise.NoiseError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 2
    figures["cpu_s"] = child_cpu() + own_cpu()
    for name, value in figures.items():
        if isinstance(value, (int, float)):
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
