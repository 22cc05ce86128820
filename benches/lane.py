#!/usr/bin/env python3
"""Whole transistor lane at one corner: PRBS7 through pads, package and channel."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import measure, prbs, spice  # noqa: E402

UI = 62.5e-12
BIT_RATE = 1.0 / UI
LEAD_IN_BITS = 16
COMPARED_BITS = 256
MAX_LATENCY_UI = 24
MAX_STEP = 2.5e-12
CLK2_PERIOD = 8 * UI

# Register defaults, chosen by hand until the model picks the taps
REGISTER_DEFAULTS = {"pre": 0, "main": 45, "post": 18, "dcc": 32}

LEAF_BLOCKS = [
    "clk_rx", "clk_buffer", "divider", "mux_8to4", "mux_4to2", "tap_retimer",
    "mux2_cml", "predriver", "fai", "driver", "tap_dac", "bias", "pad_esd", "decap", "dcc_det",
]

LEVELS = [
    ROOT / "circuits" / "tap_slice.sp",
    ROOT / "circuits" / "arkpeak_tx.sp",
]
BENCH_PARTS = [
    ROOT / "circuits" / "channel" / "channel.sp",
    ROOT / "circuits" / "bench" / "data_flop.sp",
]

# bench timing
RESET_RELEASE = 200e-12
DATA_START = 550e-12
CLOCK_DELAY = 20e-12
SETUP_GUARD = 100e-12
MAX_TAP_UNITS = 63

# supply groups of the lane top, each metered by its own 0 V source from the lane node vdd
SUPPLY_GROUPS = {"clock": "vdd_clk", "cmos": "vdd_cmos", "cml": "vdd_cml", "driver": "vdd_tx"}
ENERGY_SUM_TOLERANCE = 1e-3  # pJ/bit

WAVES = ["v(rxp)", "v(rxn)", "i(vsupply)", "v(vdd_board)", "i(vterm)", "v(vterm)", "v(clk2)",
         "v(txp)", "v(txn)", "v(xtx.tail_main)", "v(vdd)"]
WAVES += [f"i(vsense_{group})" for group in SUPPLY_GROUPS]


class LaneError(RuntimeError):
    pass


def fail(message):
    print(f"lane: {message}", file=sys.stderr)
    sys.exit(2)


def corner_from_env():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise LaneError("missing environment " + ", ".join(missing))
    corner = {name: os.environ[name] for name in names}
    try:
        corner["vdd"] = float(corner["SIGNOFF_VDD"])
        # a crossed corner has a name of its own, so the model takes its passive spread here
        for key in ("res_scale", "cap_scale"):
            value = os.environ.get(f"SIGNOFF_{key.upper()}")
            corner[key] = float(value) if value else None
    except ValueError:
        raise LaneError("SIGNOFF_VDD, SIGNOFF_RES_SCALE or SIGNOFF_CAP_SCALE is not a number")
    return corner


def check_netlist(path, blocks):
    path = Path(path)
    if not path.is_file():
        raise LaneError(f"netlist {path} is missing")
    text = path.read_text(errors="replace")
    defined = {}
    opened = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if opened or len(words) < 2:
                raise LaneError(f"{path}:{number}: garbled .subckt")
            opened = words[1].lower()
        elif keyword == ".ends":
            if not opened:
                raise LaneError(f"{path}:{number}: .ends without .subckt")
            defined[opened] = True
            opened = None
    if opened:
        raise LaneError(f"{path}: subcircuit {opened} has no .ends")
    absent = [block for block in blocks if block not in defined]
    if absent:
        raise LaneError(f"{path} lacks the blocks " + ", ".join(absent))
    return text


def code_bits(value, width, high):
    """Tie-offs of a code, LSB first: node high for a one, ground for a zero."""
    if not 0 <= value < (1 << width):
        raise LaneError(f"code {value} does not fit {width} bits")
    return [high if (value >> bit) & 1 else "0" for bit in range(width)]


def rtl_lanes(words):
    """d8 levels by port from the logic's words: d8_i of the lane takes bit i of d8_o."""
    if not words:
        raise LaneError("the logic recorded no d8 words")
    if any(not 0 <= word <= 0xFF for word in words):
        raise LaneError("a d8 word does not fit eight bits")
    return np.array([[(word >> port) & 1 for word in words] for port in range(8)], dtype=np.uint8)


def data_sources(lanes, vdd):
    lines = []
    for index, levels in enumerate(lanes):
        # change the flop inputs half a clk2 period away from the expected capture edge
        t0 = DATA_START - CLK2_PERIOD / 2
        pwl = prbs.pwl_text(levels, t0, CLK2_PERIOD, 20e-12, vdd, 0.0)
        lines.append(f"Vd{index} dsrc{index} 0 PWL({pwl})")
        lines.append(f"Rd{index} dsrc{index} dq{index} 200")
        lines.append(f"Xflop{index} dq{index} clk2 d8_{index} vdd_logic 0 data_flop")
        lines.append(f"Cd8_{index} d8_{index} 0 {{wire_c}}")
    return lines


def write_deck(corner, bits, codes, stiff_supply, out, lanes=None):
    """The lane deck sending bits, on d8 as prbs.d8_lanes maps them unless lanes are given."""
    vdd = corner["vdd"]
    if lanes is None:
        lanes = prbs.d8_lanes(bits)
    if len(lanes) != 8 or any(len(levels) * 8 != len(bits) for levels in lanes):
        raise LaneError("the d8 lanes do not carry the bits")
    n_bits = len(bits)
    tstop = DATA_START + (n_bits + MAX_LATENCY_UI) * UI
    half = UI
    # the registers refuse a larger sum, which would leave the driver without headroom at ss
    if codes["pre"] + codes["main"] + codes["post"] > MAX_TAP_UNITS:
        raise LaneError(f"tap codes {codes} sum to more than {MAX_TAP_UNITS} units")
    # code pins tie high to their group's supply, so every current drawn from vdd is metered
    clock_supply = SUPPLY_GROUPS["clock"]
    driver_supply = SUPPLY_GROUPS["driver"]
    dcc = code_bits(codes["dcc"], 6, clock_supply)
    pre = code_bits(codes["pre"], 4, driver_supply)
    main = code_bits(codes["main"], 6, driver_supply)
    post = code_bits(codes["post"], 5, driver_supply)

    lines = [
        "* Arkpeak lane, PRBS7 at 16 Gb/s",
        f".include {corner['SIGNOFF_HEADER']}",
        f".include {corner['SIGNOFF_NETLIST']}",
    ]
    lines += [f".include {path}" for path in LEVELS + BENCH_PARTS]
    lines += [
        ".param wire_c=0.15f",
        "",
        "* supplies",
        "Vsupply vdd_board 0 {vdd}",
    ]
    if stiff_supply:
        lines.append("Rpkg vdd_board vdd 1m")
    else:
        lines += ["Lpkg vdd_board vdd_pkg 0.5n", "Rpkg vdd_pkg vdd 0.2"]
    lines += ["Vlogic vdd_logic 0 {vdd}", "", "* supply group meters"]
    lines += [f"Vsense_{group} vdd {port} 0" for group, port in SUPPLY_GROUPS.items()]
    lines += [
        "",
        "* 8 GHz clock, 50 ohm a side, 20 ps edges",
        f"Vckp ckp_src 0 PULSE({vdd} {vdd - 0.3} {CLOCK_DELAY} 20p 20p {half - 20e-12} {2 * half})",
        f"Vckn ckn_src 0 PULSE({vdd - 0.3} {vdd} {CLOCK_DELAY} 20p 20p {half - 20e-12} {2 * half})",
        "Rckp ckp_src ckp 50",
        "Rckn ckn_src ckn 50",
        "",
        "* divider reset from the sequencer",
        f"Vrst rst_src 0 PWL(0 {vdd} {RESET_RELEASE} {vdd} {RESET_RELEASE + 20e-12} 0)",
        "Rrst rst_src div_rst 200",
        "",
        "* data source",
    ]
    lines += data_sources(lanes, vdd)
    lines += [
        "",
        "* lane",
        "Xtx d8_0 d8_1 d8_2 d8_3 d8_4 d8_5 d8_6 d8_7 ckp ckn",
        "+ " + " ".join(dcc),
        "+ " + " ".join(pre + main + post),
        f"+ div_rst {driver_supply} dcc_chop dcc_strobe dcc_out clk2 txp txn",
        "+ " + " ".join(SUPPLY_GROUPS.values()) + " 0 arkpeak_tx",
        "Rdcc_chop dcc_chop 0 200",
        "Rdcc_strobe dcc_strobe 0 200",
        "Cdcc_out dcc_out 0 {wire_c}",
        "",
        "* channel and far end",
        "Xchannel txp txn rxp rxn 0 channel",
        "Rfar_p rxp vterm 50",
        "Rfar_n rxn vterm 50",
        "Cfar_p rxp 0 150f",
        "Cfar_n rxn 0 150f",
        "Vterm vterm 0 {vdd}",
        "",
        ".save " + " ".join(WAVES),
        f".tran {MAX_STEP:.3g} {tstop:.4e} 0 {MAX_STEP:.3g}",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata lane.txt " + " ".join(WAVES),
        "rusage all",
        "quit",
        ".endc",
        ".end",
    ]
    out.write_text("\n".join(lines) + "\n")
    return tstop


def check_clock(t, clk2, vdd):
    """The flop inputs must not change near a clk2 rising edge."""
    above = clk2 > vdd / 2
    rising = np.nonzero(~above[:-1] & above[1:])[0]
    if len(rising) < 4:
        raise LaneError("clk2 does not run")
    edges = t[rising]
    changes = DATA_START - CLK2_PERIOD / 2 + CLK2_PERIOD * np.arange(0, 64)
    for edge in edges:
        if np.min(np.abs(changes - edge)) < SETUP_GUARD:
            raise LaneError(f"clk2 edge at {edge * 1e12:.0f} ps falls within "
                            f"{SETUP_GUARD * 1e12:.0f} ps of a data change")
    return edges


def read_waves(folder):
    return measure.read_wrdata(Path(folder) / "lane.txt", required=WAVES)


def far_end(waves, bits):
    """Far-end difference of a finished run, aligned to the sent bits."""
    vdiff = waves["v(rxp)"] - waves["v(rxn)"]
    alignment = measure.align_bits(waves["time"], vdiff, np.asarray(bits), UI, t0=DATA_START,
                                   first_bit=LEAD_IN_BITS, n_bits=COMPARED_BITS,
                                   max_latency_ui=MAX_LATENCY_UI)
    return vdiff, alignment


def energy_breakdown(waves, start, stop):
    """Energy per bit over start to stop as (total, items by name, sum of the items less the total).

    The total is drawn from the board supply and the far-end termination rail. The items are
    the supply groups at the lane node vdd, the package path and the termination.
    """
    needed = ["time", "v(vdd)", "i(vsupply)", "v(vdd_board)", "v(vterm)", "i(vterm)"]
    needed += [f"i(vsense_{group})" for group in SUPPLY_GROUPS]
    absent = [name for name in needed if name not in waves]
    if absent:
        raise LaneError("no energy breakdown without " + ", ".join(absent))
    t = measure._time(waves["time"])
    waves = {name: measure._trace(waves[name], name, t.size) for name in needed[1:]}
    vdd = waves["v(vdd)"]
    board_current = -waves["i(vsupply)"]
    supply = waves["v(vdd_board)"] * board_current
    termination = -waves["v(vterm)"] * waves["i(vterm)"]

    def energy(name, trace):
        return measure.energy_pj_bit(t, {name: trace}, start, stop, BIT_RATE)

    total = measure.energy_pj_bit(t, {"supply": supply, "termination": termination}, start,
                                  stop, BIT_RATE)
    items = {group: energy(group, vdd * waves[f"i(vsense_{group})"]) for group in SUPPLY_GROUPS}
    items["package"] = energy("package", (waves["v(vdd_board)"] - vdd) * board_current)
    items["termination"] = energy("termination", termination)
    error = sum(items.values()) - total
    if not abs(error) <= ENERGY_SUM_TOLERANCE:
        listed = ", ".join(f"{name} {value:.4g}" for name, value in items.items())
        raise LaneError(f"the energy items ({listed}) add up to {total + error:.4g} pJ/bit, "
                        f"not the {total:.4g} pJ/bit drawn from the board and the termination "
                        f"rail (tolerance {ENERGY_SUM_TOLERANCE:g} pJ/bit)")
    return total, items, error


def measure_lane(folder, bits, vdd, tstop):
    waves = read_waves(folder)
    t = waves["time"]
    if t[-1] < tstop * 0.999:
        raise LaneError(f"the run stopped at {t[-1]:.3e} s of {tstop:.3e} s")
    check_clock(t, waves["v(clk2)"], vdd)

    vdiff, alignment = far_end(waves, bits)
    sent = np.asarray(bits)
    window = dict(first_bit=LEAD_IN_BITS, n_bits=COMPARED_BITS)
    errors, count = measure.compare_bits(t, vdiff, sent, UI, alignment, **window)
    height = measure.eye_height_mv(t, vdiff, sent, UI, alignment, **window)
    width = measure.eye_width_ui(t, vdiff, sent, UI, alignment, **window)

    start = DATA_START + alignment.latency + LEAD_IN_BITS * UI
    stop = start + COMPARED_BITS * UI
    energy, items, energy_error = energy_breakdown(waves, start, stop)

    # driver operating point at the pad
    low_p, high_p = measure.window_extremes(t, waves["v(txp)"], start, stop)
    low_n, high_n = measure.window_extremes(t, waves["v(txn)"], start, stop)
    launch_low, launch_high = measure.window_extremes(t, waves["v(txp)"] - waves["v(txn)"],
                                                      start, stop)
    tail_low, _ = measure.window_extremes(t, waves["v(xtx.tail_main)"], start, stop)
    figures = {
        "errors": errors,
        "bits": count,
        "eye_height_mv": height,
        "eye_width_ui": width,
        "energy_pj_bit": energy,
        "latency_ui": alignment.latency / UI,
        "launch_mvppd": (launch_high - launch_low) * 1e3,
        "output_low_v": min(low_p, low_n),
        "tail_main_v": tail_low,
    }
    figures.update({f"energy_{name}_pj_bit": value for name, value in items.items()})
    figures["energy_sum_error_pj_bit"] = energy_error
    return figures


def model_error_pct(model_height, lane_height):
    """Model eye height against the lane's, as a share of the lane's."""
    for name, value in (("model", model_height), ("lane", lane_height)):
        if not np.isfinite(value):
            raise LaneError(f"the {name} eye height is not a number")
    if lane_height <= 0:
        raise LaneError(f"the lane's eye is closed ({lane_height:.4g} mV), so no agreement "
                        f"can be taken against it")
    return abs(model_height - lane_height) / lane_height * 100


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stiff-supply", action="store_true",
                        help="feed the lane from the board supply without the package path")
    parser.add_argument("--bench-parts", type=Path,
                        help="folder with stand-ins for the channel and the data flop")
    parser.add_argument("--taps", type=int, nargs=3, metavar=("PRE", "MAIN", "POST"),
                        help="hand-set tap codes and bench PRBS7 in place of the logic and model")
    args = parser.parse_args(argv)
    if args.bench_parts:
        BENCH_PARTS[:] = [args.bench_parts.resolve() / path.name for path in BENCH_PARTS]

    # the model bench imports this module
    from benches import logic_run, model_bench, model_blocks
    from model import ModelError

    figures = {}
    try:
        corner = corner_from_env()
        check_netlist(corner["SIGNOFF_NETLIST"], LEAF_BLOCKS)
        for path in LEVELS + BENCH_PARTS:
            if not path.is_file():
                raise LaneError(f"{path} is missing")
        folder = Path(corner["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)
        reference = prbs.prbs7(LEAD_IN_BITS + COMPARED_BITS)

        if args.taps:
            codes = dict(REGISTER_DEFAULTS)
            codes.update(zip(("pre", "main", "post"), args.taps))
            bits, lanes, trained = reference, None, None
        else:
            corner["name"] = corner["SIGNOFF_CORNER"]
            trained = model_bench.train(corner, folder / "chain")
            codes = dict(trained.codes, dcc=trained.result.dcc_code)
            bits = np.asarray(trained.bits, dtype=np.uint8)
            lanes = rtl_lanes(trained.result.d8_words[:len(bits) // 8])
            figures.update({f"chain_{name}": value for name, value in trained.figures.items()})
            figures["rtl_stream_errors"] = int(np.count_nonzero(bits != reference))

        deck = folder / "lane.cir"
        tstop = write_deck(corner, bits, codes, args.stiff_supply, deck, lanes)
        cpu = spice.run(folder, deck)
        iterations, timepoints = spice.transient_counts(folder / "lane.log")

        # the far end is held to the standard sequence, whatever the logic sent
        figures.update(measure_lane(folder, reference, corner["vdd"], tstop))
        if trained is not None:
            model_eye = trained.model.eye({tap: codes[tap] for tap in ("pre", "main", "post")},
                                          bits=bits)
            figures["model_eye_height_mv"] = model_eye.height_mv
            figures["model_eye_width_ui"] = model_eye.width_ui
            figures["model_error_pct"] = model_error_pct(model_eye.height_mv,
                                                         figures["eye_height_mv"])
    except (LaneError, spice.SpiceError, measure.MeasureError, prbs.PrbsError,
            model_bench.ChainError, model_blocks.BlocksError, logic_run.LogicRunError,
            ModelError) as error:
        fail(str(error))

    figures["code_pre"] = codes["pre"]
    figures["code_main"] = codes["main"]
    figures["code_post"] = codes["post"]
    figures["dcc_code"] = codes["dcc"]
    figures["newton_iterations"] = iterations
    figures["time_points"] = timepoints
    figures["cpu_s"] = cpu
    figures["cpu_s_per_bit"] = cpu / len(bits)
    if trained is not None:
        figures["chain_cpu_s"] = trained.cpu_s
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
