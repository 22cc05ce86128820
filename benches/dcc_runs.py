"""Duty-cycle runs of the clock path and the detector, for the dcc benches."""

import os
import re
from pathlib import Path

import numpy as np

from benches import spice
from benches.measure import MeasureError, _time, _trace, read_wrdata

ROOT = Path(__file__).resolve().parents[1]

PERIOD = 125e-12
EDGE = 20e-12

# Pelgrom mismatch of every clock path and detector device: sigma Vth = 25 mV / sqrt(nfin).
# delvtrand lowers |Vth| of nmos_lvt and pmos_lvt alike by its value (checked on this kit's
# BSIM-CMG), and the draws are symmetric, so the sign convention does not matter.
SIGMA_VTH_ONE_FIN = 0.025
MISMATCH_CELLS = ("clk_rx", "clk_buffer", "dcc_det")

CLOCK_CELLS = ["clk_rx", "clk_buffer", "mux2_cml", "bias", "dcc_det"]
DETECTOR_CELLS = ["dcc_det"]


class DccError(RuntimeError):
    """A run that gave no usable figure."""


# Corner and netlist

def setup(corner_name, cells):
    """Corner header lines and the cell netlist text.

    Inside signoff the header and netlist are the ones it hands over. Outside it, the corner
    comes from benches/spice.py and the cells from circuits/.
    """
    corner = spice.corner_settings(corner_name, [])
    if os.environ.get("SIGNOFF_HEADER"):
        path = Path(os.environ["SIGNOFF_NETLIST"])
        if not path.is_file():
            raise DccError(f"netlist {path} is missing")
        header = [f".include {os.environ['SIGNOFF_HEADER']}"]
        text = path.read_text(errors="replace")
    else:
        header = corner["header"]
        text = "\n".join((ROOT / "circuits" / f"{cell}.sp").read_text() for cell in cells)
    defined = set(re.findall(r"^\s*\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE))
    missing = [cell for cell in cells if cell.lower() not in {name.lower() for name in defined}]
    if missing:
        raise DccError("netlist lacks the cells " + ", ".join(missing))
    return {"name": corner["name"], "vdd": corner["vdd"], "header": header, "netlist": text,
            "dir": corner["dir"]}


def fins(line):
    match = re.search(r"\bnfin\s*=\s*(\d+)", line, re.IGNORECASE)
    if not match:
        raise DccError(f"transistor without nfin: {line.strip()}")
    return int(match.group(1))


def seeded_netlist(text, seed, cells=MISMATCH_CELLS, sigma=SIGMA_VTH_ONE_FIN):
    """Netlist text with a delvtrand on every transistor of those cells that it defines.

    Each cell draws from its own numpy default_rng((seed, k)), k its place in MISMATCH_CELLS,
    so a cell gets the same shifts whichever other cells the netlist holds. A device of nfin
    fins draws sigma / sqrt(nfin), in the order of the netlist. Returns the text and a dict of
    'cell.device' to the shift in V.
    """
    wanted = {cell.lower() for cell in cells}
    order = [cell.lower() for cell in MISMATCH_CELLS]
    unknown = wanted - set(order)
    if unknown:
        raise DccError("no mismatch stream for " + ", ".join(sorted(unknown)))
    lines = text.splitlines()
    shifts = {}
    current = rng = None
    out = []
    index = 0
    while index < len(lines):
        # join continuation lines so that nfin is found wherever it sits
        line = lines[index]
        index += 1
        while index < len(lines) and lines[index].lstrip().startswith("+"):
            line += " " + lines[index].lstrip()[1:]
            index += 1
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            current = words[1].lower()
            rng = np.random.default_rng((seed, order.index(current))) if current in wanted else None
        elif keyword == ".ends":
            current = rng = None
        elif rng is not None and keyword.startswith("n"):
            if "delvtrand" in line.lower():
                raise DccError(f"{words[0]} in {current} already has a delvtrand")
            shift = float(rng.normal(0.0, sigma / np.sqrt(fins(line))))
            shifts[f"{current}.{words[0]}"] = shift
            line = line.split("$")[0].rstrip() + f" delvtrand={shift:.6e}"
        out.append(line)
    if not shifts:
        raise DccError("no transistors of " + ", ".join(sorted(wanted)) + " in the netlist")
    return "\n".join(out) + "\n", shifts


def write_netlist(cfg, folder, seed):
    """The cell netlist for a run, with mismatch when seed is not None."""
    text = cfg["netlist"]
    shifts = {}
    if seed is not None:
        text, shifts = seeded_netlist(text, seed)
    path = Path(folder) / "cells.sp"
    path.write_text(text)
    return path, shifts


# Measurement

def pair_crossings(t, p, n):
    """Rising and falling zero crossings of p - n, linearly interpolated."""
    t = _time(t)
    v = _trace(p, "p", t.size) - _trace(n, "n", t.size)
    above = v > 0
    rise = np.nonzero(~above[:-1] & above[1:])[0]
    fall = np.nonzero(above[:-1] & ~above[1:])[0]

    def at(index):
        return t[index] - v[index] * (t[index + 1] - t[index]) / (v[index + 1] - v[index])

    return at(rise), at(fall)


def pair_duty(t, p, n, start, stop):
    """Duty (%) of the pair p, n at its crossing, over the whole periods between start and stop.

    A period runs from one rising crossing to the next and must hold exactly one falling
    crossing.
    """
    rise, fall = pair_crossings(t, p, n)
    rise = rise[(rise >= start) & (rise <= stop)]
    if rise.size < 2:
        raise MeasureError(f"fewer than two rising crossings between {start:g} and {stop:g} s")
    high = 0.0
    for first, second in zip(rise[:-1], rise[1:]):
        inside = fall[(fall > first) & (fall < second)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} falling crossings in the period at {first:g} s")
        high += inside[0] - first
    return 100.0 * high / (rise[-1] - rise[0])


def pair_average(t, p, n, start, stop, signal=None):
    """Mean of p - n, or of `signal` if given, over the whole periods of the pair between start
    and stop."""
    t = _time(t)
    if signal is None:
        v = _trace(p, "p", t.size) - _trace(n, "n", t.size)
    else:
        v = _trace(signal, "signal", t.size)
    rise, _ = pair_crossings(t, p, n)
    rise = rise[(rise >= start) & (rise <= stop)]
    if rise.size < 2:
        raise MeasureError(f"fewer than two rising crossings between {start:g} and {stop:g} s")
    grid = np.linspace(rise[0], rise[-1], 64 * (rise.size - 1) + 1)
    return float(np.trapezoid(np.interp(grid, t, v), grid) / (rise[-1] - rise[0]))


def trip_point(values, decisions):
    """Where a decision changes from 0 to 1 as the value rises.

    values and decisions are paired, in any order. Every 0 must lie below every 1. Returns the
    midpoint between the highest 0 and the lowest 1.
    """
    values = np.asarray(values, dtype=float)
    decisions = np.asarray(decisions)
    if values.ndim != 1 or values.shape != decisions.shape or values.size < 2:
        raise MeasureError("trip_point needs paired 1-D values and decisions, two at least")
    if not np.all(np.isfinite(values)):
        raise MeasureError("trip_point: NaN or inf among the values")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise MeasureError("trip_point: decisions must be 0 or 1")
    zeros, ones = values[decisions == 0], values[decisions == 1]
    if zeros.size == 0 or ones.size == 0:
        raise MeasureError("trip_point: the decision never changes over the values")
    if zeros.max() >= ones.min():
        raise MeasureError(f"trip_point: a 0 at {zeros.max():g} lies above a 1 at {ones.min():g}")
    return 0.5 * (zeros.max() + ones.min())


# Detector with static inputs

# The static inputs leave the filters settled at the operating point, so one strobe soon after
# the start decides. A maximum step of 2 ps keeps BSIM-CMG from stalling in the regeneration.
DC_STROBE_AT = 20e-12
DC_STROBE_HIGH = 400e-12
DC_STOP = 300e-12
DC_MAX_STEP = 2e-12


def logic_load(node, supply, name):
    """Input inverter of the logic that takes dcc_out, 2 fins."""
    return [f"N{name}_n {name}_y {node} 0 0 nmos_lvt l=20n nfin=2",
            f"N{name}_p {name}_y {node} {supply} {supply} pmos_lvt l=20n nfin=2",
            f"C{name}_y {name}_y 0 {{wire_c}}"]


def detector_dc_deck(cfg, netlist, offsets, vcm, path):
    """One detector for each chop phase, with static pins at vcm +- offset/2 and one strobe.

    offsets maps chop (0 or 1) to the pin difference ck - ckb in V.
    """
    vdd = cfg["vdd"]
    lines = ["* dcc_det decision with static inputs"] + cfg["header"]
    lines += [f".include {netlist}", ".param wire_c=0.15f", "",
              "Vdd vdd 0 {vdd}",
              f"Vstrobe strobe_src 0 PWL(0 0 {DC_STROBE_AT:g} 0 {DC_STROBE_AT + EDGE:g} {vdd} "
              f"{DC_STROBE_AT + DC_STROBE_HIGH:g} {vdd} {DC_STROBE_AT + DC_STROBE_HIGH + EDGE:g} 0)"]
    probes = []
    for chop, offset in sorted(offsets.items()):
        lines += ["", f"* chop {chop}",
                  f"Vp{chop} p{chop}_src 0 {vcm + offset / 2:.9f}",
                  f"Vn{chop} n{chop}_src 0 {vcm - offset / 2:.9f}",
                  f"Rp{chop} p{chop}_src ck{chop} 1k",
                  f"Rn{chop} n{chop}_src ckb{chop} 1k",
                  f"Vc{chop} chop{chop}_src 0 {vdd * chop}",
                  f"Rc{chop} chop{chop}_src chop{chop} 200",
                  f"Rs{chop} strobe_src strobe{chop} 200",
                  f"Xdet{chop} ck{chop} ckb{chop} chop{chop} strobe{chop} out{chop} vdd 0 dcc_det"]
        lines += [f"C{net}{chop} {net}{chop} 0 {{wire_c}}"
                  for net in ("ck", "ckb", "chop", "strobe", "out")]
        lines += logic_load(f"out{chop}", "vdd", f"load{chop}")
        probes.append(f"v(out{chop})")
    lines += ["", ".save " + " ".join(probes),
              f".tran {DC_MAX_STEP:g} {DC_STOP:g} 0 {DC_MAX_STEP:g}",
              ".control", "run", "set wr_singlescale", "set wr_vecnames",
              "wrdata decisions.txt " + " ".join(probes), "quit", ".endc", ".end"]
    Path(path).write_text("\n".join(lines) + "\n")
    return probes


def read_decisions(path, probes, vdd, after):
    """Logic level of each probe at the end of a run, which must sit at a rail after `after`."""
    waves = read_wrdata(path, required=probes)
    t = waves["time"]
    if t[-1] < 0.999 * DC_STOP:
        raise DccError(f"the run stopped at {t[-1]:g} s")
    settled = t >= after
    levels = {}
    for probe in probes:
        v = waves[probe][settled]
        if v.max() - v.min() > 0.1 * vdd or 0.1 * vdd < v[-1] < 0.9 * vdd:
            raise DccError(f"{probe} is not at a rail after the strobe")
        levels[probe] = int(v[-1] > vdd / 2)
    return levels


def detector_offsets(cfg, folder, netlist, vcm, span=0.04, resolution=20e-6):
    """Pin difference ck - ckb (V) where the decision changes, in each chop phase.

    The decision is dcc_out xor chop, which is 1 for a high duty in either phase. Both phases
    are bisected side by side from -span to +span, whose ends must decide 0 and 1.
    Returns ({0: offset, 1: offset}, CPU seconds).
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bounds = {0: [-span, span], 1: [-span, span]}
    tried = {0: [], 1: []}
    cpu = 0.0
    queue = [{chop: -span for chop in bounds}, {chop: span for chop in bounds}]
    while True:
        if queue:
            offsets = queue.pop(0)
        else:
            if all(high - low <= resolution for low, high in bounds.values()):
                break
            offsets = {chop: 0.5 * sum(bounds[chop]) for chop in bounds}
        deck = folder / "detector_dc.cir"
        probes = detector_dc_deck(cfg, netlist, offsets, vcm, deck)
        cpu += spice.run(folder, deck)
        levels = read_decisions(folder / "decisions.txt", probes, cfg["vdd"], DC_STOP - 50e-12)
        for chop, offset in offsets.items():
            decision = levels[f"v(out{chop})"] ^ chop
            tried[chop].append((offset, decision))
            if -span < offset < span:
                bounds[chop][decision] = offset
    result = {}
    for chop, pairs in tried.items():
        values, decisions = zip(*pairs)
        result[chop] = trip_point(values, decisions)
    return result, cpu


# Clock path with its real loads

# Each segment holds one input duty and code. The code pins switch a quarter period before a
# rising edge of the bench clock, 84 ps after the edge before it. The clock path delays a
# rising edge by 31 to 84 ps (ff to ss), so at ss a rising crossing of ck_mux can land on the
# switch, and a count from the switch time would begin a period early or end on the next
# switch. The periods of a segment are therefore counted from the crossing that the first clock
# edge after its switch launches. SETTLE_PERIODS whole periods are dropped and the next
# MEASURE_PERIODS are measured, and the spare period leaves the last measured crossing launched
# 84 ps ahead of the next switch.
SETTLE_PERIODS = 2
MEASURE_PERIODS = 1
# The adjuster bias (vbd) settles slowly from the operating point. Six periods kept code 0,
# the slowest case, within 0.02 % of duty on the first clk_rx, whose bias was weaker.
STARTUP_PERIODS = 6
CLOCK_START = 50e-12
# A 2 ps step keeps the duty within 0.02 % of a 0.5 ps run at codes 0 and 63 (tt). At 4 ps
# the error reached 0.3 %, partly from interpolating crossings between coarse points.
CLOCK_MAX_STEP = 2e-12
CLOCK_METHOD = "trap"
# 1 Tohm from every node to ground (under 1 pA) lets the operating point converge where it
# ended with NaN on every node for some codes and seeds; without it a failed attempt cost
# several CPU minutes of gmin and source stepping before the retry. The stepped run at tt gives
# the same duty with and without it to 0.0005 %. KLU took 23 % less CPU on that transient, but
# its operating point failed at codes and seeds where Sparse 1.3 converged (seed 3's check at
# tt), so Sparse stays.
CLOCK_SOLVER = "rshunt=1e12"
# Which seeds fail changes with any small change of the deck. A seeded run therefore starts its
# operating point from the nominal one, a failed operating point is tried again with a lower
# gmin, and last the transient starts from the nominal operating point with none solved.
SOLVER_RETRIES = ("", "gmin=1e-13")


def run_deck(folder, deck, write):
    """Write the deck with each solver option in turn until its operating point converges.

    write(path, option) writes the deck and returns what the caller needs from it.
    Returns (that, CPU seconds).
    """
    for option in SOLVER_RETRIES:
        made = write(deck, option)
        try:
            return made, spice.run(folder, deck)
        except spice.SpiceError as error:
            if "op failed" not in str(error) or option == SOLVER_RETRIES[-1]:
                raise
    raise DccError("no solver option left")
CLOCK_PROBES = ["v(ck_mux)", "v(ck_muxb)", "v(ck_det)", "v(ck_detb)", "v(ckp)", "v(ckn)"]


def clock_pwl(duties, high, low):
    """PWL text of the bench clock, one duty (fraction) per period, 20 ps edges.

    Period k rises from CLOCK_START + k*PERIOD, so its 50 % points fall at +10 ps and at
    duty*PERIOD + 10 ps.
    """
    points = [(0.0, low)]
    for k, duty in enumerate(duties):
        start = CLOCK_START + k * PERIOD
        points += [(start, low), (start + EDGE, high), (start + duty * PERIOD, high),
                   (start + duty * PERIOD + EDGE, low)]
    return " ".join(f"{time * 1e12:.4f}p {level:.6g}" for time, level in points)


def code_pwl(codes, bit, vdd, starts):
    """PWL text of one code pin over the segments, 20 ps edges centred on each start."""
    points = [(0.0, vdd * ((codes[0] >> bit) & 1))]
    for code, start in zip(codes[1:], starts[1:]):
        before = points[-1][1]
        after = vdd * ((code >> bit) & 1)
        if after != before:
            points += [(start - EDGE / 2, before), (start + EDGE / 2, after)]
    return " ".join(f"{time * 1e12:.4f}p {level:.6g}" for time, level in points)


def segment_starts(count, settle=SETTLE_PERIODS):
    first = CLOCK_START + (STARTUP_PERIODS + 0.75) * PERIOD
    length = settle + MEASURE_PERIODS + 1
    return [first + k * length * PERIOD for k in range(count)]


def launched_rises(t, p, n, clock):
    """Rising crossings of p - n, checked to pair one for one with the rising crossings of the
    bench clock in clock, the k-th crossing of the pair launched by the k-th of the clock."""
    rise, _ = pair_crossings(t, p, n)
    clock = _trace(clock, "clock")
    if np.any(np.diff(clock) <= 0):
        raise MeasureError("clock: the rising crossings of the bench clock do not ascend")
    if rise.size == 0 or rise.size > clock.size:
        raise MeasureError(f"{rise.size} rising crossings of the pair against {clock.size} "
                           f"of the bench clock")
    delay = rise - clock[:rise.size]
    if not 0 < delay[0] < PERIOD:
        raise MeasureError(f"the pair first rises {delay[0]:g} s after the bench clock, "
                           f"not within a period")
    # a lost or added crossing moves the delay by a whole period
    jumps = np.nonzero(np.abs(np.diff(delay)) > PERIOD / 2)[0]
    if jumps.size:
        raise MeasureError(f"a rising crossing of the pair is lost or added near {rise[jumps[0] + 1]:g} s")
    return rise


def segment_windows(t, p, n, clock, starts, settle=SETTLE_PERIODS, measure=MEASURE_PERIODS):
    """(start, stop) of the measured periods of each segment at the pair p, n.

    clock holds the rising crossings of the bench clock. A segment's periods start at the
    crossing that the first clock edge after its switch launched, and the last measured
    crossing must be launched before the next switch.
    """
    rise = launched_rises(t, p, n, clock)
    clock = np.asarray(clock, dtype=float)
    windows = []
    for index, start in enumerate(starts):
        first = int(np.searchsorted(clock, start, side="right"))
        last = first + settle + measure
        if last >= rise.size:
            raise MeasureError(f"segment {index} has {max(rise.size - first, 0)} rising crossings, "
                               f"{settle + measure + 1} needed")
        if index + 1 < len(starts) and clock[last] >= starts[index + 1]:
            raise MeasureError(f"segment {index}: the measured periods run past the next switch")
        windows.append((rise[first + settle], rise[last]))
    return windows


# The tap_retimer's and the divider's clock pins load ck_ret and ck_div, which no duty of the
# bench is read on, and their 326 transistors took two thirds of the clock run's CPU. Each pin
# takes a gate load of FinFETs that draws the charge of the cell's pin: an n-type gate over a
# channel at ground and a p-type gate over one at the supply, 0.094 fF a fin pair at tt,
# 0.082 at ss and 0.113 at ff. The cells' pins drew 1.94, 1.73 and 2.26 fF (retimer) and 0.56,
# 0.49 and 0.65 fF (divider) of charge per volt over a clock period with static data (tt, ss,
# ff), so 21 and 6 fin pairs. With them the stepped run gave every duty of the whole deck within
# 0.0013, 0.0019 and 0.0012 % (tt, ss, ff) in 43, 29 and 32 % of its CPU.
RETIMER_PIN_FINS = 21
DIVIDER_PIN_FINS = 6


def gate_load(node, supply, fins):
    """Gate load of a clock pin: an n-type and a p-type FinFET gate of fins fins each, the n
    channel at ground and the p channel at the supply."""
    return [f"Ng_{node}_n 0 {node} 0 0 nmos_lvt l=20n nfin={fins}",
            f"Ng_{node}_p {supply} {node} {supply} {supply} pmos_lvt l=20n nfin={fins}"]


def clock_deck(cfg, netlist, segments, path, initial_filter=None, settle=SETTLE_PERIODS, option="",
               nodeset=None, operating_point=False, initial_state=None):
    """clk_rx and clk_buffer into three mux2_cml and dcc_det, with gate loads standing for the
    clock pins of the tap_retimer and the divider.

    segments is a list of (input duty %, code), the first of which also covers the start-up.
    nodeset maps node names to starting guesses of the operating point. With operating_point
    the deck only solves and prints the operating point (into op.txt). initial_state maps
    node names to voltages that the transient starts from, with no operating point solved.
    Returns the stop time.
    """
    vdd = cfg["vdd"]
    starts = segment_starts(len(segments), settle)
    stop = starts[-1] + (settle + MEASURE_PERIODS + 1) * PERIOD
    periods = int(np.ceil((stop - CLOCK_START) / PERIOD)) + 1
    duties = []
    for k in range(periods):
        time = CLOCK_START + k * PERIOD
        index = max([i for i, start in enumerate(starts) if start <= time] or [0])
        duties.append(segments[index][0] / 100.0)
    codes = [code for _, code in segments]
    for code in codes:
        if not 0 <= code <= 63:
            raise DccError(f"code {code} is outside 0..63")

    lines = ["* clock path into its real loads, stepped input duty and adjuster code"]
    lines += cfg["header"]
    lines += [f".include {netlist}", ".param wire_c=0.15f", "",
              "* bench clock, 50 ohm a side, 20 ps edges",
              f"Vckp ckp_src 0 PWL({clock_pwl(duties, vdd, vdd - 0.3)})",
              f"Vckn ckn_src 0 PWL({clock_pwl(duties, vdd - 0.3, vdd)})",
              "Rckp ckp_src ckp 50", "Rckn ckn_src ckn 50", "",
              "* adjuster code through 1k a pin"]
    for bit in range(6):
        lines += [f"Vd{bit} dcc{bit}_src 0 PWL({code_pwl(codes, bit, vdd, starts)})",
                  f"Rd{bit} dcc{bit}_src dcc{bit} 1k", f"Cd{bit} dcc{bit} 0 {{wire_c}}"]
    lines += ["", "* one supply a clock block, one for the loads",
              "Vrx vdd_rx 0 {vdd}", "Vbuf vdd_buf 0 {vdd}", "Vdet vdd_det 0 {vdd}", "Vld vdd_ld 0 {vdd}",
              "Xrx ckp ckn dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 clk8 clk8b vdd_rx 0 clk_rx",
              "Xbuf clk8 clk8b ck_mux ck_muxb ck_ret ck_retb ck_div ck_divb ck_det ck_detb vdd_buf 0",
              "+ clk_buffer"]
    lines += [f"Cw_{net} {net} 0 {{wire_c}}" for net in
              ("clk8", "clk8b", "ck_mux", "ck_muxb", "ck_ret", "ck_retb", "ck_div", "ck_divb",
               "ck_det", "ck_detb")]
    lines += ["", "* static CMOS levels through 1k", "Rhi vdd_ld hi 1k", "Rlo lo 0 1k", "",
              "* mux tails from the replica bias",
              "Xbias hi vbn_mux vbn_pd vbn_fai vbn_dac vdd_ld 0 bias", "Cw_vbn_mux vbn_mux 0 {wire_c}",
              "Cw_vbn_dac vbn_dac 0 {wire_c}",
              "",
              "* three tap muxes, one toggling its output every half period, two holding it",
              "Xmux1 hi lo lo hi ck_mux ck_muxb m1p m1n vbn_mux vdd_ld 0 mux2_cml size=5 $ main",
              "Xmux2 hi lo hi lo ck_mux ck_muxb m2p m2n vbn_mux vdd_ld 0 mux2_cml size=3 $ post",
              "Xmux3 lo hi lo hi ck_mux ck_muxb m3p m3n vbn_mux vdd_ld 0 mux2_cml size=2 $ pre"]
    lines += [f"C{net} {net} 0 20f" for net in ("m1p", "m1n", "m2p", "m2n", "m3p", "m3n")]
    lines += ["", "* gate loads of the tap_retimer's and the divider's clock pins"]
    for pin, fins in (("ck_ret", RETIMER_PIN_FINS), ("ck_retb", RETIMER_PIN_FINS),
                      ("ck_div", DIVIDER_PIN_FINS), ("ck_divb", DIVIDER_PIN_FINS)):
        lines += gate_load(pin, "vdd_ld", fins)
    lines += ["", "* detector idle: chop and strobe low from the logic",
              "Rchop chop 0 200", "Rstrobe strobe 0 200",
              "Xdet ck_det ck_detb chop strobe dcc_out vdd_det 0 dcc_det"]
    lines += [f"Cw_{net} {net} 0 {{wire_c}}" for net in ("chop", "strobe", "dcc_out")]
    lines += logic_load("dcc_out", "vdd_ld", "sync")
    if initial_state is not None:
        lines.append(".ic " + " ".join(f"v({node})={value:.6g}" for node, value in initial_state.items()))
    elif initial_filter is not None:
        # The operating point carries fa over to inp through R2, so the first pole is enough.
        lines.append(".ic " + " ".join(f"v(xdet.{node})={initial_filter:.4f}" for node in ("fa", "fb")))
    if nodeset:
        lines.append(".nodeset " + " ".join(f"v({node})={value:.6g}" for node, value in nodeset.items()))
    lines += ["", f".option method={CLOCK_METHOD} {CLOCK_SOLVER} {option}".rstrip()]
    if operating_point:
        lines += [".control", "op", "print all > op.txt", "quit", ".endc", ".end"]
    else:
        start = " uic" if initial_state is not None else ""
        lines += [".save " + " ".join(CLOCK_PROBES) + " i(vrx) i(vbuf) i(vdet)",
                  f".tran {CLOCK_MAX_STEP:g} {stop:.5e} 0 {CLOCK_MAX_STEP:g}{start}",
                  ".control", "run", "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
                  "wrdata clock.txt " + " ".join(CLOCK_PROBES) + " i(vrx) i(vbuf) i(vdet)",
                  "quit", ".endc", ".end"]
    Path(path).write_text("\n".join(lines) + "\n")
    return stop


# Detector behind a clock driver, strobed at set phases

# Each side of the pair comes from a bench source through 50 ohm and two inverters, the second
# the size of the ck_det driver in clk_buffer, so the detector sees the edges and source
# resistance that it has in the lane.
DRIVER_FINS = (4, 1)
DETECTOR_MAX_STEP = 2e-12


def driver_lines(name, source, out, vdd_node):
    lines = []
    node = source
    for stage, count in enumerate(DRIVER_FINS):
        nxt = out if stage == len(DRIVER_FINS) - 1 else f"{name}_s{stage}"
        lines += [f"N{name}_n{stage} {nxt} {node} 0 0 nmos_lvt l=20n nfin={count}",
                  f"N{name}_p{stage} {nxt} {node} {vdd_node} {vdd_node} pmos_lvt l=20n nfin={count}",
                  f"C{name}_{stage} {nxt} 0 {{wire_c}}"]
        node = nxt
    return lines


def strobe_pwl(times, high_time, vdd):
    points = [(0.0, 0.0)]
    for time in times:
        points += [(time - EDGE / 2, 0.0), (time + EDGE / 2, vdd),
                   (time + high_time - EDGE / 2, vdd), (time + high_time + EDGE / 2, 0.0)]
    return " ".join(f"{time * 1e12:.4f}p {level:.6g}" for time, level in points)


def detector_clock_deck(cfg, netlist, cases, strobes, stop, path, vcm, strobe_high=500e-12):
    """Detectors behind their clock drivers, one for each case.

    cases is a list of (chop, source duty %, initial filter difference V). The bench clock
    rises (50 %) at CLOCK_START + 10 ps + k*PERIOD. Every detector is strobed at the times
    given. The filters start at vcm +- half the initial difference on the side that averages
    ck and ckb. Returns the probe names.
    """
    vdd = cfg["vdd"]
    lines = ["* dcc_det behind its clock driver, strobed at set phases"] + cfg["header"]
    lines += [f".include {netlist}", ".param wire_c=0.15f", "",
              "Vdd vdd 0 {vdd}", "Vdet vdd_det 0 {vdd}",
              f"Vstrobe strobe_src 0 PWL({strobe_pwl(strobes, strobe_high, vdd)})"]
    probes = []
    initial = []
    for index, (chop, duty, difference) in enumerate(cases):
        width = duty / 100.0 * PERIOD - EDGE
        # the sources are inverted twice on the way, so ckp_src is in phase with ck
        lines += ["", f"* case {index}: chop {chop}, source duty {duty:.4f} %",
                  f"Vp{index} p{index}_src 0 PULSE(0 {vdd} {CLOCK_START:g} {EDGE:g} {EDGE:g} "
                  f"{width:.6e} {PERIOD:g})",
                  f"Vn{index} n{index}_src 0 PULSE({vdd} 0 {CLOCK_START:g} {EDGE:g} {EDGE:g} "
                  f"{width:.6e} {PERIOD:g})",
                  f"Rp{index} p{index}_src p{index} 50", f"Rn{index} n{index}_src n{index} 50"]
        lines += driver_lines(f"dp{index}", f"p{index}", f"ck{index}", "vdd")
        lines += driver_lines(f"dn{index}", f"n{index}", f"ckb{index}", "vdd")
        lines += [f"Vc{index} chop{index}_src 0 {vdd * chop}",
                  f"Rc{index} chop{index}_src chop{index} 200",
                  f"Rs{index} strobe_src strobe{index} 200",
                  f"Xdet{index} ck{index} ckb{index} chop{index} strobe{index} out{index} vdd_det 0 dcc_det"]
        lines += [f"C{net}{index} {net}{index} 0 {{wire_c}}" for net in ("chop", "strobe", "out")]
        lines += logic_load(f"out{index}", "vdd", f"load{index}")
        # side a averages ck with chop low and ckb with chop high
        side_a = vcm + (difference / 2 if chop == 0 else -difference / 2)
        side_b = 2 * vcm - side_a
        initial += [f"v(xdet{index}.fa)={side_a:.6f}", f"v(xdet{index}.inp)={side_a:.6f}",
                    f"v(xdet{index}.fb)={side_b:.6f}", f"v(xdet{index}.inn)={side_b:.6f}"]
        probes += [f"v(ck{index})", f"v(ckb{index})", f"v(out{index})"]
    lines += ["", ".ic " + " ".join(initial), "",
              ".save " + " ".join(probes) + " i(vdet)",
              f".tran {DETECTOR_MAX_STEP:g} {stop:.5e} 0 {DETECTOR_MAX_STEP:g}",
              ".control", "run", "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
              "wrdata detector.txt " + " ".join(probes) + " i(vdet)", "quit", ".endc", ".end"]
    Path(path).write_text("\n".join(lines) + "\n")
    return probes


def decisions_at(t, out, chop, vdd, strobes, strobe_high):
    """Decision (dcc_out xor chop) after each strobe, read where the strobe falls."""
    t = _time(t)
    out = _trace(out, "dcc_out", t.size)
    result = []
    for time in strobes:
        sample = time + strobe_high
        level = float(np.interp(sample, t, out))
        if 0.1 * vdd < level < 0.9 * vdd:
            raise MeasureError(f"dcc_out at {level:.3f} V {sample:g} s after the start, not at a rail")
        result.append(int(level > vdd / 2) ^ chop)
    return result


# Runs for the blocks data and the dcc bench

# Codes of the stepped run, about a sixth of the range apart. Linear interpolation between
# them stays within 0.36 LSB of every code of a full nominal sweep at tt and ff. Codes 8 apart
# still leave 0.33 LSB and 6 apart 0.21 LSB, because most of it is the adjuster's own
# step-to-step spread, so the cheaper set is kept.
STEPPED_CODES = (0, 11, 21, 32, 42, 53, 63)
OTHER_INPUTS = (42.0, 58.0)
OTHER_CODE = 32


def read_operating_point(path):
    """Node voltages from ngspice's 'print all' of an operating point, without branch currents
    and device-internal nodes."""
    path = Path(path)
    if not path.is_file():
        raise DccError(f"{path} is missing")
    nodes = {}
    for line in path.read_text(errors="replace").splitlines():
        if "=" not in line:
            continue
        name, value = (part.strip() for part in line.split("=", 1))
        if "#" in name or not name:
            continue
        try:
            nodes[name] = float(value)
        except ValueError:
            raise DccError(f"{path}: unreadable line {line.strip()!r}") from None
        if not np.isfinite(nodes[name]):
            raise DccError(f"{path}: {name} is {value}")
    if not nodes:
        raise DccError(f"{path} holds no node voltages")
    return nodes


def nominal_op_file(folder):
    """Where a seeded clock run in folder writes the nominal operating point it starts from."""
    return Path(folder) / "nominal_op" / "op.txt"


def clock_run(cfg, folder, segments, seed=None, settle=SETTLE_PERIODS, nominal_op=None):
    """One clocked run of the clock path over the segments.

    A seeded run starts its operating point from the nominal circuit's: from the file
    nominal_op (an op.txt that an earlier run of the same corner wrote) where given, else from
    one solved here at the first segment.

    Returns a list with, for each segment, the duty of the ck_mux pair, the duty of the ck_det
    pair, and the mean and common mode of the ck_det pair (V), all over its measured periods;
    and the CPU seconds.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    initial = cfg["vdd"] / 2
    cpu = 0.0
    nodeset = None
    if seed is not None and nominal_op is not None:
        nodeset = read_operating_point(nominal_op)
    elif seed is not None:
        # the seeded operating point starts from the nominal one
        nominal = nominal_op_file(folder).parent
        nominal.mkdir(exist_ok=True)
        plain, _ = write_netlist(cfg, nominal, None)
        _, used = run_deck(nominal, nominal / "op.cir", lambda path, option: clock_deck(
            cfg, plain, segments, path, initial_filter=initial, settle=settle, option=option,
            operating_point=True))
        cpu += used
        nodeset = read_operating_point(nominal_op_file(folder))
    netlist, _ = write_netlist(cfg, folder, seed)
    deck = folder / "clock.cir"
    try:
        stop, used = run_deck(folder, deck, lambda path, option: clock_deck(
            cfg, netlist, segments, path, initial_filter=initial, settle=settle, option=option,
            nodeset=nodeset))
    except spice.SpiceError as error:
        if nodeset is None or "op failed" not in str(error):
            raise
        # The transient then starts from the nominal operating point itself, with the averages
        # at mid-rail as the .ic puts them. The seed moves that state by a few mV, which the
        # start-up periods cover.
        state = dict(nodeset)
        state.update({f"xdet.{node}": initial for node in ("fa", "fb", "inp", "inn")})
        stop = clock_deck(cfg, netlist, segments, deck, settle=settle, initial_state=state)
        used = spice.run(folder, deck)
    cpu += used
    waves = read_wrdata(folder / "clock.txt", required=CLOCK_PROBES)
    t = waves["time"]
    if t[-1] < 0.999 * stop:
        raise DccError(f"the clock run stopped at {t[-1]:g} s of {stop:g} s")
    starts = segment_starts(len(segments), settle)
    clock, _ = pair_crossings(t, waves["v(ckp)"], waves["v(ckn)"])
    mux = segment_windows(t, waves["v(ck_mux)"], waves["v(ck_muxb)"], clock, starts, settle)
    det = segment_windows(t, waves["v(ck_det)"], waves["v(ck_detb)"], clock, starts, settle)
    rows = []
    for (mux_start, mux_stop), (det_start, det_stop) in zip(mux, det):
        # the window ends on a crossing, so widen it a little to keep that crossing
        guard = 0.01 * PERIOD
        rows.append({
            "duty_mux_pct": pair_duty(t, waves["v(ck_mux)"], waves["v(ck_muxb)"],
                                      mux_start - guard, mux_stop + guard),
            "duty_det_pct": pair_duty(t, waves["v(ck_det)"], waves["v(ck_detb)"],
                                      det_start - guard, det_stop + guard),
            "average_det_v": pair_average(t, waves["v(ck_det)"], waves["v(ck_detb)"],
                                          det_start - guard, det_stop + guard),
            "common_det_v": pair_average(t, waves["v(ck_det)"], waves["v(ck_detb)"],
                                         det_start - guard, det_stop + guard,
                                         signal=0.5 * (waves["v(ck_det)"] + waves["v(ck_detb)"])),
        })
    return rows, cpu


def adjuster(cfg, folder, seed=None, codes=STEPPED_CODES, others=OTHER_INPUTS, other_code=OTHER_CODE):
    """The stepped-code run at a 50 % input and the other inputs at one code.

    Returns the "adjuster" part of the blocks data, with the mean of ck_det - ckb_det (mV) and
    the common mode of the pair (V) at each point besides, and the CPU seconds.
    """
    codes = list(codes)
    if codes != sorted(set(codes)):
        raise DccError(f"codes must ascend without repeats: {codes}")
    segments = [(50.0, code) for code in codes] + [(duty, other_code) for duty in others]
    rows, cpu = clock_run(cfg, folder, segments, seed)
    stepped, extra = rows[:len(codes)], rows[len(codes):]
    data = {
        "input_pct": 50.0,
        "codes": codes,
        "duty_mux_pct": [row["duty_mux_pct"] for row in stepped],
        "duty_det_pct": [row["duty_det_pct"] for row in stepped],
        "average_det_mv": [1e3 * row["average_det_v"] for row in stepped],
        "common_det_v": float(np.mean([row["common_det_v"] for row in rows])),
        "inputs": [{"input_pct": duty, "code": other_code, "duty_mux_pct": row["duty_mux_pct"],
                    "duty_det_pct": row["duty_det_pct"], "average_det_mv": 1e3 * row["average_det_v"]}
                   for duty, row in zip(others, extra)],
    }
    return data, cpu


def duty_at_average(adjuster_data, average_mv):
    """ck_det duty (%) at which the pair's mean ck_det - ck_detb equals average_mv.

    Interpolates over the stepped run and extends its end slopes beyond it. The other inputs
    are held only to rise with the input duty at their own code.
    """
    averages = np.asarray(adjuster_data["average_det_mv"], dtype=float)
    duties = np.asarray(adjuster_data["duty_det_pct"], dtype=float)
    codes = np.asarray(adjuster_data["codes"], dtype=float)
    if averages.ndim != 1 or averages.shape != duties.shape or averages.shape != codes.shape:
        raise DccError("the stepped run needs one mean and one duty for each code")
    if not (np.all(np.isfinite(averages)) and np.all(np.isfinite(duties))):
        raise DccError("NaN or inf in the ck_det mean or duty of the stepped run")

    # The other inputs stay off the curve. At equal ck_det duty their mean sits up to 2.4 mV
    # (0.18 % of duty) from the stepped run's, at ss with mismatch, so where one of their
    # points lies closer than that to a stepped point the two can come in either order.
    order = np.lexsort((duties, averages))
    averages, duties = averages[order], duties[order]
    if averages.size < 2 or np.any(np.diff(averages) <= 0) or np.any(np.diff(duties) <= 0):
        raise DccError("the ck_det mean does not rise with the duty over the stepped run")
    for code in sorted({row["code"] for row in adjuster_data["inputs"]}):
        column = [(adjuster_data["input_pct"],
                   float(np.interp(code, codes, adjuster_data["duty_det_pct"])),
                   float(np.interp(code, codes, adjuster_data["average_det_mv"])))]
        column += [(row["input_pct"], row["duty_det_pct"], row["average_det_mv"])
                   for row in adjuster_data["inputs"] if row["code"] == code]
        column = np.array(sorted(column), dtype=float)
        if not np.all(np.isfinite(column)) or np.any(np.diff(column, axis=0) <= 0):
            raise DccError(f"the ck_det mean and duty do not rise with the input duty at code {code}")

    if average_mv < averages[0]:
        slope = (duties[1] - duties[0]) / (averages[1] - averages[0])
        return float(duties[0] + slope * (average_mv - averages[0]))
    if average_mv > averages[-1]:
        slope = (duties[-1] - duties[-2]) / (averages[-1] - averages[-2])
        return float(duties[-1] + slope * (average_mv - averages[-1]))
    return float(np.interp(average_mv, averages, duties))


def detector(cfg, folder, adjuster_data, seed=None):
    """Trip point of each chop phase, as a ck_det duty.

    The comparator's input offset in each phase comes from the static search on the seeded
    detector, at the common mode of the clocked ck_det pair, and is placed on the clocked
    mean of the pair from the stepped run. Returns the "detector" part of the blocks data with
    the offsets (mV) besides, and the CPU seconds.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist, _ = write_netlist(cfg, folder, seed)
    offsets, cpu = detector_offsets(cfg, folder, netlist, adjuster_data["common_det_v"])
    trips = [duty_at_average(adjuster_data, 1e3 * offsets[chop]) for chop in (0, 1)]
    return {"trip_pct": trips, "offset_mv": [1e3 * offsets[0], 1e3 * offsets[1]]}, cpu


# A corrected code can sit far from the last, and a jump of 32 codes needs about four periods
# to settle within 0.02 %.
CHECK_SETTLE_PERIODS = 4


def corrected(cfg, folder, cases, seed=None, nominal_op=None):
    """Duty of the ck_mux and ck_det pairs for each (input duty %, code) case.

    nominal_op as for clock_run. The nominal operating point of the stepped run (code 0 at a
    50 % input) serves a seeded check at any code. Solved afresh at the check's first code it
    failed for seed 3's check at tt in the CI run of commit ec146e6, costing minutes of gmin
    and source stepping before the retry; seed 3's check at tt converged at once from the
    stepped run's.
    """
    rows, cpu = clock_run(cfg, folder, list(cases), seed, settle=CHECK_SETTLE_PERIODS,
                          nominal_op=nominal_op)
    return [(row["duty_mux_pct"], row["duty_det_pct"]) for row in rows], cpu
