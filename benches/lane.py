#!/usr/bin/env python3
"""Whole transistor lane at one corner: PRBS7 through pads, package and channel."""

import argparse
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import measure, prbs, spice, stated  # noqa: E402
from model import patterns  # noqa: E402

UI = 62.5e-12
BIT_RATE = 1.0 / UI
LEAD_IN_BITS = 16
COMPARED_BITS = 256
MAX_LATENCY_UI = 24
MAX_STEP = 2.5e-12
# KLU factors the whole lane (about 3600 equations) in about three quarters of the CPU of
# ngspice's default Sparse 1.3, and a pulse run's pad and tail waveforms stay within 30 uV of
# it (design note "CI over its 30 minutes"). The predriver and duty-cycle decks took the same
# CPU with either solver and keep the default.
SOLVER = ".options klu"
# KLU's operating point fails on some lanes where Sparse 1.3's gmin stepping converges (the
# pulse runs at ff on the two-unit replica bias, design note "Lane operating point under KLU"),
# so such a deck runs again on Sparse 1.3, and the failed log is kept beside it.
OP_FAILED = ("op failed", "operating point could not")
XSPICE_TRTOL = ".option xtrtol=7"
CLK2_PERIOD = 8 * UI
CLOCK_PERIOD = 2 * UI
CLOCK_RAMP = 20e-12

# The bench clock moves every edge by its own Gaussian draw from one fixed seed. At ss and ff
# its input duty (ckp above ckn) is off 50 %, one duty a corner because a lane run costs
# minutes, and the logic loads the duty-cycle code that it finds on the model for that input.
JITTER_RMS = 0.2e-12
JITTER_SEED = 1
INPUT_DUTY_PCT = {"tt": 50.0, "ss": 42.0, "ff": 58.0}

# the worst-case patterns follow the PRBS7 bits where the eye binds
PATTERN_PROCESSES = ("ss",)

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
CLOCK_LOAD = ROOT / "circuits" / "bench" / "clock_load.sp"

# bench timing
RESET_RELEASE = 200e-12
DATA_START = 550e-12
CLOCK_DELAY = 20e-12
SETUP_GUARD = 100e-12
MAX_TAP_UNITS = 63

# routed d8 delays of the logic, from clk2 at the divider output to the d8 pins
ROUTED_DELAYS = ROOT / "flow" / "routed_delays.json"
DELAY_CORNERS = {"tt": "typical", "ss": "slow", "ff": "fast"}
# The slow corner launches on its latest arrivals, the setup side, and the fast corner on its
# earliest, the hold side. Typical launches late like slow. Every bit takes the worst of the
# eight, because eight launch times cost a lane deck about a quarter more time points than one.
LAUNCH_BOUND = {"typical": "d8_max_ps", "slow": "d8_max_ps", "fast": "d8_min_ps"}
WORST_OF = {"d8_max_ps": max, "d8_min_ps": min}
DELAY_STAND_IN = {"typical": "slow"}

# Clock to d8 of the bench flop into the lane's mux_8to4 input, middle of its rise and fall,
# measured in 64-bit lane decks at each corner. The flop clock is delayed by the launch time
# less this, so the d8 edge lands on the launch time.
FLOP_DELAY_PS = {"tt": 12.0, "ss": 14.0, "ff": 10.0}
ARRIVAL_TOLERANCE = 10e-12
CLOCK_EDGE = 15e-12

# supply groups of the lane top, each metered by its own 0 V source from the lane node vdd
SUPPLY_GROUPS = {"clock": "vdd_clk", "cmos": "vdd_cmos", "cml": "vdd_cml", "driver": "vdd_tx"}
ENERGY_SUM_TOLERANCE = 1e-3  # pJ/bit

WAVES = ["v(rxp)", "v(rxn)", "i(vsupply)", "v(vdd_board)", "i(vterm)", "v(vterm)", "v(clk2)",
         "v(txp)", "v(txn)", "v(xtx.tail_main)", "v(vdd)"]
WAVES += [f"i(vsense_{group})" for group in SUPPLY_GROUPS]
D8_WAVES = [f"v(d8_{index})" for index in range(8)]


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


def corner_process(header):
    """Process of a corner header, from the model file that it includes: tt, ss or ff."""
    path = Path(header)
    if not path.is_file():
        raise LaneError(f"header {path} is missing")
    found = {match.lower() for match in
             re.findall(r"7nm_(TT|SS|FF)\.pm", path.read_text(errors="replace"), re.IGNORECASE)}
    if len(found) != 1:
        raise LaneError(f"{path} includes no single process model file (found {sorted(found)})")
    return found.pop()


def read_routed_delays(path):
    """The routed d8 delays file, checked: corners by name, each with eight arrivals a bound."""
    path = Path(path)
    if not path.is_file():
        raise LaneError(f"routed delays {path} are missing")
    try:
        data = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as error:
        raise LaneError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict) or not isinstance(data.get("generated_by"), str) \
            or not data["generated_by"].strip():
        raise LaneError(f"{path}: no generated_by text")
    corners = data.get("corners")
    if not isinstance(corners, dict) or not corners:
        raise LaneError(f"{path}: no corners")
    checked = {}
    for name, entry in corners.items():
        if name not in LAUNCH_BOUND:
            raise LaneError(f"{path}: unknown corner {name!r}")
        if not isinstance(entry, dict):
            raise LaneError(f"{path}: corner {name} is not a table")
        values = {}
        for key in ("d8_max_ps", "d8_min_ps"):
            delays = entry.get(key)
            if not isinstance(delays, list) or len(delays) != 8 or not all(
                    isinstance(value, (int, float)) and not isinstance(value, bool)
                    and np.isfinite(value) and value > 0 for value in delays):
                raise LaneError(f"{path}: {name}.{key} is not eight positive numbers")
            values[key] = [float(value) for value in delays]
        latency = entry.get("clock_latency_ps")
        if isinstance(latency, bool) or not isinstance(latency, (int, float)) \
                or not np.isfinite(latency) or latency < 0:
            raise LaneError(f"{path}: {name}.clock_latency_ps is not a number of at least 0")
        if any(low > high for low, high in zip(values["d8_min_ps"], values["d8_max_ps"])):
            raise LaneError(f"{path}: {name} has a d8_min_ps above its d8_max_ps")
        values["clock_latency_ps"] = float(latency)
        checked[name] = values
    return checked


def routed_launch(delays, process):
    """Routed arrivals in s of the bound that this process launches on, d8_0 first.

    Returns (arrivals, routed corner used, whether it stands in for the process's own)."""
    if process not in DELAY_CORNERS:
        raise LaneError(f"no routed corner for process {process!r}")
    name = DELAY_CORNERS[process]
    stand_in = False
    if name not in delays:
        substitute = DELAY_STAND_IN.get(name)
        if substitute not in delays:
            raise LaneError(f"the routed delays have no {name} corner")
        name, stand_in = substitute, True
    arrivals = [value * 1e-12 for value in delays[name][LAUNCH_BOUND[name]]]
    return arrivals, name, stand_in


def flop_clock_delays(arrivals, process):
    """Delay of each flop clock behind clk2 that puts its d8 edge on the routed arrival."""
    flop = FLOP_DELAY_PS[process] * 1e-12
    delays = [arrival - flop for arrival in arrivals]
    if min(delays) <= CLOCK_EDGE or max(delays) >= CLK2_PERIOD:
        raise LaneError(f"routed arrivals of {min(arrivals) * 1e12:.1f} to "
                        f"{max(arrivals) * 1e12:.1f} ps leave no flop clock delay inside a clk2 "
                        f"period after the bench flop's own {flop * 1e12:.1f} ps")
    return delays


def d8_arrivals(t, clk2, d8, vdd, start, stop):
    """Earliest and latest d8 edge of each lane after the clk2 rising edge before it, in s.

    Edges are vdd/2 crossings either way over start to stop, and a lane without an edge
    there is an error."""
    t = measure._time(t)
    clk2 = measure._trace(clk2, "clk2", t.size)
    above = clk2 > vdd / 2
    k = np.nonzero(~above[:-1] & above[1:])[0]
    rising = t[k] + (vdd / 2 - clk2[k]) * (t[k + 1] - t[k]) / (clk2[k + 1] - clk2[k])
    result = []
    for index, trace in enumerate(d8):
        edges = measure._crossings(t, measure._trace(trace, f"d8_{index}", t.size) - vdd / 2)
        edges = edges[(edges >= start) & (edges <= stop)]
        before = np.searchsorted(rising, edges) - 1
        edges, before = edges[before >= 0], before[before >= 0]
        if edges.size == 0:
            raise LaneError(f"d8_{index} has no edge after a clk2 edge in the window")
        delays = edges - rising[before]
        result.append((float(delays.min()), float(delays.max())))
    return result


def clock_edges(tstop, duty_pct, seed=JITTER_SEED, rms=JITTER_RMS):
    """Middle of every bench clock edge up to tstop, ideal and jittered, ckp falling first.

    The falls keep the times of a 50 % clock, and each rise follows its fall by the low
    share of the period."""
    duty = float(duty_pct) / 100
    if not 0.3 <= duty <= 0.7:
        raise LaneError(f"input duty {duty_pct!r} % lies outside 30 to 70 %")
    if not (np.isfinite(rms) and rms >= 0):
        raise LaneError(f"jitter of {rms!r} s rms is not a number of at least 0")
    first = CLOCK_DELAY + CLOCK_RAMP / 2
    count = int(np.ceil((tstop - first) / CLOCK_PERIOD)) + 1
    falls = first + CLOCK_PERIOD * np.arange(count)
    ideal = np.column_stack((falls, falls + (1 - duty) * CLOCK_PERIOD)).ravel()
    jittered = ideal + np.random.default_rng(seed).normal(0.0, rms, ideal.size)
    if np.any(np.diff(jittered) <= CLOCK_RAMP):
        raise LaneError("two bench clock edges overlap")
    return ideal, jittered


def clock_pwl(edges, high, low):
    """PWL text of ckp over the edge middles, high first, each edge a full-swing ramp."""
    points = [(0.0, high)]
    level, other = high, low
    for middle in edges:
        points += [(middle - CLOCK_RAMP / 2, level), (middle + CLOCK_RAMP / 2, other)]
        level, other = other, level
    return " ".join(f"{time:.12g} {volt:.6g}" for time, volt in points)


def data_sources(lanes, vdd, clock_delays=None):
    """Bench flops onto d8, clocked from clk2 itself or, given clock delays in s, through a
    digital delay for each distinct value."""
    lines = []
    clocks = ["clk2"] * len(lanes)
    if clock_delays is not None:
        # The bridge senses clk2 through a 0.5 ps RC. Sensing the divider's edge itself, its
        # threshold search stopped stiff-supply runs at ff with "Timestep too small" just
        # after a clk2 rising edge.
        lines += [
            "Xclock_load clk2 vdd_logic 0 clock_load",
            "Rclk2_sense clk2 clk2_sense 1k",
            "Cclk2_sense clk2_sense 0 0.5f",
            f".model clock_edge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} "
            f"t_rise={CLOCK_EDGE:.3g} t_fall={CLOCK_EDGE:.3g} input_load=0)",
        ]
        for number, delay in enumerate(sorted(set(clock_delays))):
            # The bridge delay takes off the half edge of the clock that it puts out. Its
            # thresholds sit 0.1 vdd either side of the middle, because a band of 2 mV stopped
            # a packaged run at ff with "Timestep too small" on a clk2 edge.
            bridge = delay - CLOCK_EDGE / 2
            lines += [
                f".model clock_delay{number} adc_bridge(in_low={0.4 * vdd:.6g} "
                f"in_high={0.6 * vdd:.6g} rise_delay={bridge:.6g} fall_delay={bridge:.6g})",
                f"Aclock_delay{number} [clk2_sense] [clk2_event{number}] clock_delay{number}",
                f"Aclock_edge{number} [clk2_event{number}] [clk2_flop{number}] clock_edge",
            ]
            clocks = [f"clk2_flop{number}" if value == delay else clock
                      for value, clock in zip(clock_delays, clocks)]

    for index, levels in enumerate(lanes):
        delay = 0.0 if clock_delays is None else clock_delays[index]

        # change the flop inputs half a clk2 period away from the expected capture edge
        t0 = DATA_START - CLK2_PERIOD / 2 + delay
        pwl = prbs.pwl_text(levels, t0, CLK2_PERIOD, 20e-12, vdd, 0.0)
        lines.append(f"Vd{index} dsrc{index} 0 PWL({pwl})")
        lines.append(f"Rd{index} dsrc{index} dq{index} 200")
        lines.append(f"Xflop{index} dq{index} {clocks[index]} d8_{index} vdd_logic 0 data_flop")
        lines.append(f"Cd8_{index} d8_{index} 0 {{wire_c}}")
    return lines


def write_deck(corner, bits, codes, stiff_supply, out, lanes=None, clock_delays=None,
               clock=None, relaxed_trtol=True):
    """The lane deck sending bits, on d8 as prbs.d8_lanes maps them unless lanes are given.

    Without clock delays the bench flops run straight from clk2. With them, in s and d8_0
    first, each flop clock follows clk2 through a digital delay. Given clock as (input duty
    in %, seed, rms jitter in s), the bench clock is a PWL with those edges, otherwise a
    jitter-free pulse at 50 %."""
    vdd = corner["vdd"]
    if lanes is None:
        lanes = prbs.d8_lanes(bits)
    if len(lanes) != 8 or any(len(levels) * 8 != len(bits) for levels in lanes):
        raise LaneError("the d8 lanes do not carry the bits")
    if clock_delays is not None:
        clock_delays = [float(delay) for delay in clock_delays]
        if len(clock_delays) != 8 or not all(CLOCK_EDGE < delay < CLK2_PERIOD
                                             for delay in clock_delays):
            raise LaneError(f"flop clock delays {clock_delays} are not eight values inside a "
                            f"clk2 period")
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

    waves = WAVES + (D8_WAVES if clock_delays is not None else [])
    lines = [
        "* Arkpeak lane, PRBS7 at 16 Gb/s",
        f".include {corner['SIGNOFF_HEADER']}",
        f".include {corner['SIGNOFF_NETLIST']}",
    ]
    parts = BENCH_PARTS + ([CLOCK_LOAD] if clock_delays is not None else [])
    lines += [f".include {path}" for path in LEVELS + parts]
    lines.append(".param wire_c=0.15f")
    if clock_delays is not None and relaxed_trtol:
        # ngspice cuts trtol from 7 to 1 for the whole deck once it holds an XSPICE bridge,
        # which cost the lane a quarter more time points and stopped a packaged run at ff
        lines.append(XSPICE_TRTOL)
    lines += [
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
    lines += ["", "* 8 GHz clock, 50 ohm a side, 20 ps edges"]
    if clock is None:
        timing = f"{CLOCK_DELAY} 20p 20p {half - 20e-12} {2 * half}"
        lines += [f"Vckp ckp_src 0 PULSE({vdd} {vdd - 0.3} {timing})",
                  f"Vckn ckn_src 0 PULSE({vdd - 0.3} {vdd} {timing})"]
    else:
        duty, seed, rms = clock
        _, edges = clock_edges(tstop, duty, seed, rms)
        lines += [
            f"* input duty {duty:g} %, {rms * 1e12:g} ps rms of jitter from seed {seed}",
            f"Vckp ckp_src 0 PWL({clock_pwl(edges, vdd, vdd - 0.3)})",
            f"Vckn ckn_src 0 PWL({clock_pwl(edges, vdd - 0.3, vdd)})",
        ]
    lines += [
        "Rckp ckp_src ckp 50",
        "Rckn ckn_src ckn 50",
        "",
        "* divider reset from the sequencer",
        f"Vrst rst_src 0 PWL(0 {vdd} {RESET_RELEASE} {vdd} {RESET_RELEASE + 20e-12} 0)",
        "Rrst rst_src div_rst 200",
        "",
        "* data source",
    ]
    lines += data_sources(lanes, vdd, clock_delays)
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
        SOLVER,
        ".save " + " ".join(waves),
        f".tran {MAX_STEP:.3g} {tstop:.4e} 0 {MAX_STEP:.3g}",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata lane.txt " + " ".join(waves),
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
    periods = max(64, int(np.ceil((t[-1] - DATA_START) / CLK2_PERIOD)) + 2)
    changes = DATA_START - CLK2_PERIOD / 2 + CLK2_PERIOD * np.arange(0, periods)
    for edge in edges:
        if np.min(np.abs(changes - edge)) < SETUP_GUARD:
            raise LaneError(f"clk2 edge at {edge * 1e12:.0f} ps falls within "
                            f"{SETUP_GUARD * 1e12:.0f} ps of a data change")
    return edges


def run_deck(folder, deck):
    """Run a lane deck on KLU, and again on Sparse 1.3 where KLU's operating point fails.

    Returns the CPU seconds of both runs; the log of the last run is the deck's own."""
    folder, deck = Path(folder), Path(deck)
    try:
        return spice.run(folder, deck)
    except spice.SpiceError as error:
        if not any(text in str(error) for text in OP_FAILED):
            raise
        first = error
    log = folder / (deck.stem + ".log")
    log.replace(folder / (deck.stem + "_klu_failed.log"))
    text = deck.read_text()
    if text.count(SOLVER + "\n") != 1:
        raise LaneError(f"{deck} does not hold the solver line once")
    deck.write_text(text.replace(SOLVER + "\n", "* Sparse 1.3: KLU's operating point failed\n"))
    print(f"lane: {deck}: {first}; run again on Sparse 1.3", file=sys.stderr)
    return first.cpu_s + spice.run(folder, deck)


def read_waves(folder, required=WAVES):
    return measure.read_wrdata(Path(folder) / "lane.txt", required=required)


def far_end(waves, bits, lead_in=LEAD_IN_BITS, compared=COMPARED_BITS):
    """Far-end difference of a finished run, aligned to the sent bits."""
    vdiff = waves["v(rxp)"] - waves["v(rxn)"]
    alignment = measure.align_bits(waves["time"], vdiff, np.asarray(bits), UI, t0=DATA_START,
                                   first_bit=lead_in, n_bits=compared,
                                   max_latency_ui=MAX_LATENCY_UI)
    return vdiff, alignment


def ripple_mvpp(t, v, start, stop):
    """Peak-to-peak of a trace over start to stop, in mV."""
    low, high = measure.window_extremes(t, v, start, stop)
    return (high - low) * 1e3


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


def own_energy(items):
    """Energy per bit that the IP draws from its own supply: every item but the far end's
    termination, which the partner's receiver would carry."""
    if "termination" not in items or len(items) < 2:
        raise LaneError("no own energy without the supply items and the termination")
    return sum(value for name, value in items.items() if name != "termination")


def measure_lane(folder, bits, vdd, tstop, lead_in=LEAD_IN_BITS, compared=COMPARED_BITS,
                 arrivals=None, spans=None):
    """Figures of a finished lane run. Given the launch times, the d8 edges are measured
    against them. Given the (first bit, bit count) of the top and bottom worst-case patterns,
    their bits are compared too and their eye is taken at the phase that decides the rest."""
    waves = read_waves(folder, WAVES + (D8_WAVES if arrivals is not None else []))
    t = waves["time"]
    if t[-1] < tstop * 0.999:
        raise LaneError(f"the run stopped at {t[-1]:.3e} s of {tstop:.3e} s")
    check_clock(t, waves["v(clk2)"], vdd)

    vdiff, alignment = far_end(waves, bits, lead_in, compared)
    sent = np.asarray(bits)
    window = dict(first_bit=lead_in, n_bits=compared)
    errors, count = measure.compare_bits(t, vdiff, sent, UI, alignment, **window)
    height = measure.eye_height_mv(t, vdiff, sent, UI, alignment, **window)
    width = measure.eye_width_ui(t, vdiff, sent, UI, alignment, **window)

    start = DATA_START + alignment.latency + lead_in * UI
    stop = start + compared * UI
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
    figures["energy_own_pj_bit"] = own_energy(items)
    figures["supply_ripple_mvpp"] = ripple_mvpp(t, waves["v(vdd)"], start, stop)
    figures["sampling_phase_ui"] = alignment.phase

    if spans is not None:
        figures.update(pattern_figures(t, vdiff, sent, alignment, spans))
        figures["errors"] += figures["pattern_errors"]
        (first, _), (last, count) = spans
        low_p, _ = measure.window_extremes(t, waves["v(txp)"], alignment.bit_start(first),
                                           alignment.bit_start(last + count))
        low_n, _ = measure.window_extremes(t, waves["v(txn)"], alignment.bit_start(first),
                                           alignment.bit_start(last + count))
        figures["pattern_output_low_v"] = min(low_p, low_n)

    # d8 edges against their launch times
    if arrivals is not None:
        launch_start = DATA_START + lead_in * UI
        launch_stop = DATA_START + (lead_in + compared) * UI
        measured = d8_arrivals(t, waves["v(clk2)"], [waves[name] for name in D8_WAVES], vdd,
                               launch_start, launch_stop)
        for index, ((early, late), arrival) in enumerate(zip(measured, arrivals)):
            if max(abs(early - arrival), abs(late - arrival)) > ARRIVAL_TOLERANCE:
                raise LaneError(f"d8_{index} arrives {early * 1e12:.1f} to {late * 1e12:.1f} ps "
                                f"after clk2, not within {ARRIVAL_TOLERANCE * 1e12:.0f} ps of its "
                                f"launch at {arrival * 1e12:.1f} ps")
        figures["d8_arrival_min_ps"] = min(early for early, _ in measured) * 1e12
        figures["d8_arrival_max_ps"] = max(late for _, late in measured) * 1e12
    return figures


def pattern_figures(t, vdiff, sent, alignment, spans):
    """Errors, eye and width of the worst-case patterns at the aligned phase."""
    (first, _), (last, count) = spans
    window = dict(first_bit=first, n_bits=last + count - first)
    errors, _ = measure.compare_bits(t, vdiff, sent, UI, alignment, **window)
    eye = measure.pattern_eye(t, vdiff, sent, UI, alignment, *spans)
    return {
        "pattern_errors": errors,
        "worst_pattern_eye_mv": eye.height_mv,
        "worst_pattern_one_mv": eye.lowest_one_mv,
        "worst_pattern_zero_mv": eye.highest_zero_mv,
        "worst_pattern_eye_width_ui": measure.eye_width_ui(t, vdiff, sent, UI, alignment, **window),
    }


def worst_patterns(model, taps, bits):
    """Peak distortion's worst one and worst zero for the taps as patterns after the bits.

    The decision time is the one at which the model decides its own PRBS7 bits."""
    _, _, alignment = model.aligned(taps, bits)
    delay_ui = alignment.latency / UI + alignment.phase
    cursors, first, levels = model.cursors(taps, delay_ui)
    return patterns.build(cursors, first, levels, start=len(bits))


def spans_of(found):
    return tuple((pattern.start, pattern.length) for pattern in (found.top, found.bottom))


def launch_setup(corner, path):
    """Routed arrivals and flop clock delays of this corner, with the figures that name them."""
    process = corner_process(corner["SIGNOFF_HEADER"])
    delays = read_routed_delays(path)
    arrivals, name, stand_in = routed_launch(delays, process)
    if stand_in:
        print(f"lane: {path} has no {DELAY_CORNERS[process]} corner, so the {name} delays "
              f"stand in", file=sys.stderr)
    launch = WORST_OF[LAUNCH_BOUND[name]](arrivals)
    figures = {
        "d8_launch_ps": launch * 1e12,
        "d8_routed_min_ps": min(arrivals) * 1e12,
        "d8_routed_max_ps": max(arrivals) * 1e12,
        "d8_clock_latency_ps": delays[name]["clock_latency_ps"],
        "d8_delays_stand_in": int(stand_in),
    }
    launches = [launch] * len(arrivals)
    return launches, flop_clock_delays(launches, process), figures


def cost_figures(cpu, iterations, timepoints, sent_bits):
    """Cost of a transient run, in all and per sent bit."""
    return {
        "newton_iterations": iterations,
        "time_points": timepoints,
        "newton_iterations_per_bit": iterations / sent_bits,
        "time_points_per_bit": timepoints / sent_bits,
        "cpu_s": cpu,
        "cpu_s_per_bit": cpu / sent_bits,
    }


def model_error_pct(model_height, lane_height):
    """Model eye height against the lane's, as a share of the lane's."""
    for name, value in (("model", model_height), ("lane", lane_height)):
        if not np.isfinite(value):
            raise LaneError(f"the {name} eye height is not a number")
    if lane_height <= 0:
        raise LaneError(f"the lane's eye is closed ({lane_height:.4g} mV), so no agreement "
                        f"can be taken against it")
    return abs(model_height - lane_height) / lane_height * 100


def worst_pattern_error_pct(model_height, lane_height):
    """The lane's worst-pattern eye height against the model's, as a share of the model's."""
    for name, value in (("model", model_height), ("lane", lane_height)):
        if not np.isfinite(value):
            raise LaneError(f"the {name} worst-pattern eye height is not a number")
    if model_height <= 0:
        raise LaneError(f"the model's worst-pattern eye is closed ({model_height:.4g} mV)")
    return abs(lane_height - model_height) / model_height * 100


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stiff-supply", action="store_true",
                        help="feed the lane from the board supply without the package path")
    parser.add_argument("--bench-parts", type=Path,
                        help="folder with stand-ins for the channel and the data flop")
    parser.add_argument("--taps", type=int, nargs=3, metavar=("PRE", "MAIN", "POST"),
                        help="hand-set tap codes and bench PRBS7 in place of the logic and model")
    parser.add_argument("--delays", type=Path, default=ROUTED_DELAYS,
                        help="routed d8 delays in place of the flow's")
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
        for path in LEVELS + BENCH_PARTS + [CLOCK_LOAD]:
            if not path.is_file():
                raise LaneError(f"{path} is missing")
        arrivals, clock_delays, launch = launch_setup(corner, args.delays)
        figures.update(launch)
        folder = Path(corner["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)
        reference = prbs.prbs7(LEAD_IN_BITS + COMPARED_BITS)
        process = corner_process(corner["SIGNOFF_HEADER"])
        spans = None

        if args.taps:
            codes = dict(REGISTER_DEFAULTS)
            codes.update(zip(("pre", "main", "post"), args.taps))
            bits, lanes, trained = reference, None, None
            # no loop to find a duty-cycle code for another input
            clock = (50.0, JITTER_SEED, JITTER_RMS)
        else:
            corner["name"] = corner["SIGNOFF_CORNER"]
            clock = (INPUT_DUTY_PCT[process], JITTER_SEED, JITTER_RMS)
            trained = model_bench.train(corner, folder / "chain",
                                        blocks=model_blocks.committed_data(corner),
                                        input_pct=clock[0])
            codes = dict(trained.codes, dcc=trained.result.dcc_code)
            taps = {tap: codes[tap] for tap in ("pre", "main", "post")}
            bits = np.asarray(trained.bits, dtype=np.uint8)
            lanes = rtl_lanes(trained.result.d8_words[:len(bits) // 8])
            figures.update({f"chain_{name}": value for name, value in trained.figures.items()})
            figures["rtl_stream_errors"] = int(np.count_nonzero(bits != reference))

            # worst-case patterns from the same flops after the logic's words
            if process in PATTERN_PROCESSES:
                found = worst_patterns(trained.model, taps, bits)
                spans = spans_of(found)
                bits = np.concatenate((bits, found.bits))
                lanes = np.concatenate((lanes, prbs.d8_lanes(found.bits)), axis=1)
                reference = np.concatenate((reference, found.bits))
                for name, pattern in (("top", found.top), ("bottom", found.bottom)):
                    figures[f"pattern_{name}_bits"] = pattern.length
                    figures[f"pattern_{name}_post"] = pattern.post
                    figures[f"pattern_{name}_pre"] = pattern.pre
                    figures[f"pattern_{name}_outside_mv"] = pattern.outside_mv
                    print(f"lane: {name} pattern, {pattern.length} bits from bit {pattern.start}: "
                          + "".join(str(bit) for bit in pattern.bits), file=sys.stderr)
                figures["pattern_bits"] = found.bits.size
                figures["pattern_limit_mv"] = found.limit_mv
                figures["model_pd_eye_mv"] = found.eye_mv

        deck = folder / "lane.cir"
        tstop = write_deck(corner, bits, codes, args.stiff_supply, deck, lanes, clock_delays,
                           clock)
        cpu = run_deck(folder, deck)
        iterations, timepoints = spice.transient_counts(folder / "lane.log")

        # the far end is held to the standard sequence, whatever the logic sent
        figures.update(measure_lane(folder, reference, corner["vdd"], tstop, arrivals=arrivals,
                                    spans=spans))
        figures.update(stated.beside("output_low", figures["output_low_v"], stated.LANE_OUTPUT_LOW_V,
                                     corner["SIGNOFF_CORNER"]))
        if trained is not None:
            model_eye = trained.model.eye(taps, bits=bits)
            figures["model_eye_height_mv"] = model_eye.height_mv
            figures["model_eye_width_ui"] = model_eye.width_ui
            figures["model_error_pct"] = model_error_pct(model_eye.height_mv,
                                                         figures["eye_height_mv"])
        if spans is not None:
            t_s, v, alignment = trained.model.aligned(taps, bits)
            worst = pattern_figures(t_s, v, bits, alignment, spans)
            figures["model_sampling_phase_ui"] = alignment.phase
            figures["model_pattern_errors"] = worst["pattern_errors"]
            figures["model_worst_pattern_eye_mv"] = worst["worst_pattern_eye_mv"]
            figures["model_worst_pattern_eye_width_ui"] = worst["worst_pattern_eye_width_ui"]
            figures["worst_pattern_model_error_pct"] = worst_pattern_error_pct(
                worst["worst_pattern_eye_mv"], figures["worst_pattern_eye_mv"])
    except (LaneError, spice.SpiceError, measure.MeasureError, prbs.PrbsError,
            model_bench.ChainError, model_blocks.BlocksError, logic_run.LogicRunError,
            ModelError) as error:
        fail(str(error))

    figures["code_pre"] = codes["pre"]
    figures["code_main"] = codes["main"]
    figures["code_post"] = codes["post"]
    figures["dcc_code"] = codes["dcc"]
    figures["input_duty_pct"] = clock[0]
    figures["jitter_rms_ps"] = clock[2] * 1e12
    figures["jitter_seed"] = clock[1]
    figures.update(cost_figures(cpu, iterations, timepoints, len(bits)))
    if trained is not None:
        figures["chain_cpu_s"] = trained.cpu_s
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
