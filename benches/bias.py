#!/usr/bin/env python3
"""Bias bench: the four bias lines into the three tap slices, the tap DACs and the driver."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import spice  # noqa: E402
from benches.measure import MeasureError, _time, _trace, read_wrdata  # noqa: E402
from benches.predriver_post import MeasurementError, ring_ratio  # noqa: E402

TAP_SLICE = ROOT / "circuits" / "tap_slice.sp"
CELLS = ["bias", "mux2_cml", "predriver", "fai", "tap_dac", "driver", "pad_esd"]
SLICES = {"main": 5, "post": 3, "pre": 2}
LINES = ("vbn_mux", "vbn_pd", "vbn_fai", "vbn_dac")

# loop name, amplifier output and common source inside the bias block
LOOPS = {"mux": ("mamp", "mcom"), "pd": ("pamp", "pcom"), "fai": ("tamp", "tcom"),
         "dac": ("damp", "dcom")}

# node that each loop holds on the reference
LOOP_TAPS = {"mux": "mtap", "pd": "ptap", "fai": "trep", "dac": "drep"}
LOOP_LINES = {"mux": "vbn_mux", "pd": "vbn_pd", "fai": "vbn_fai", "dac": "vbn_dac"}

# main DAC codes of the unit-current sweep. A point of the sweep can cost several seconds, so
# the codes are a sample that holds the largest bit's step.
CODES = (10, 20, 30, 31, 32, 42, 50, 63)
CODE_SUBSTEPS = 5
CODE_BITS = 6
DAC_BITS = range(CODE_BITS)
LOOP_FILE = "bias_loop_{loop}.txt"
CODE_FILE = "bias_codes.txt"

# replica tails, as (figure name, device inside xbias, drain node inside xbias)
REPLICA_TAILS = (("mux_replica", "nmrep", "mtail"), ("pd_replica", "nprep", "ptail"))

# Supply ramp from 0, kicks after the slowest start-up. Each line gets a positive and then a
# negative kick, KICK_SPACING apart.
RAMP = 1e-9
FIRST_KICK = 150e-9
KICK_SPACING = 5e-9
KICK_CURRENT = 50e-6
# The DAC line rests on a 1024-fin diode under up to 28k fins of cell gates, so it takes four times
# the kick to move it by the millivolt that a ring ratio needs.
LINE_KICK_CURRENT = {"vbn_dac": 200e-6}
KICK_WIDTH = 30e-12
KICK_EDGE = 10e-12
SETTLE_TOLERANCE = 0.02
NODES_FILE = "bias_nodes.txt"

# threshold spread of one fin, scaled by 1/sqrt(nfin) for each device
SIGMA_VTH_FIN = 0.025
# figures whose spread over the bias devices' thresholds is summed, with the op name of each
SPREAD_FIGURES = {"main_current": "tail_main_ma", "mux_swing": "main_mux_swing_v",
                  "pd_swing": "main_pd_swing_v"}
DEVICE_LINE = re.compile(r"^\s*(n\w+)\s.*\bnfin\s*=\s*(\d+)", re.IGNORECASE)

FIGURE_LINE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class BenchError(RuntimeError):
    pass


# Measurement

def kick_times(line_index, count=len(LINES)):
    """Positive and negative kick of one line."""
    if not 0 <= line_index < count:
        raise BenchError(f"no line {line_index}")
    first = FIRST_KICK + 2 * line_index * KICK_SPACING
    return first, first + KICK_SPACING


def run_stop(count=len(LINES)):
    return FIRST_KICK + 2 * count * KICK_SPACING


def settle_time(t, v, final, stop, tolerance=SETTLE_TOLERANCE):
    """Last time before stop at which v is outside final by more than tolerance (relative)."""
    t = _time(t)
    v = _trace(v, "v", t.size)
    if not np.isfinite(final) or abs(final) < 1e-6:
        raise MeasureError(f"settled value {final!r} is too small to judge a relative error")
    inside = t < stop
    if np.count_nonzero(inside) < 2:
        raise MeasureError("no samples before the stop time")
    error = np.abs(v[inside] / final - 1)
    outside = np.nonzero(error > tolerance)[0]
    if outside.size == 0:
        return float(t[0])
    last = outside[-1]
    if last == np.count_nonzero(inside) - 1:
        raise MeasureError(f"still {error[-1]:.1%} off its settled value at {t[last]:.3e} s")
    return float(t[last + 1])


def amplifier_margin(out, common, vdd):
    """Room of an amplifier output to its two rails: down to its common source, up to vdd."""
    for value, name in ((out, "output"), (common, "common source"), (vdd, "vdd")):
        if not np.isfinite(value):
            raise MeasureError(f"amplifier {name} is not a number")
    return min(out - common, vdd - out)


def gain_ratio(gm, gds):
    """Intrinsic gain gm/gds of a tail from the device's own figures."""
    if not (np.isfinite(gm) and np.isfinite(gds)) or gm <= 0 or gds <= 0:
        raise MeasureError(f"gm {gm!r} and gds {gds!r} must be positive")
    return gm / gds


def read_figures(path, names, partial=False):
    """name = value lines of an ngspice log, each wanted name at most once, and every one of
    them unless partial."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise MeasureError(f"{path}: {match.group(1)} printed twice")
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing and not partial:
        raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    bad = [name for name, value in found.items() if not np.isfinite(value)]
    if bad:
        raise MeasureError(f"{path}: values that are not finite for {', '.join(bad)}")
    return found


def bias_devices(netlist):
    """Transistors of the bias subcircuit with their fin counts, from the netlist text."""
    path = Path(netlist)
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    devices, inside = {}, False
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == "bias":
            inside = True
        elif inside and words and words[0].lower() == ".ends":
            break
        elif inside:
            match = DEVICE_LINE.match(line)
            if match:
                devices[match.group(1).lower()] = int(match.group(2))
    if not devices:
        raise BenchError(f"{path}: no transistors in a subcircuit bias")
    return devices


def spread_3sigma(nominal, shifted):
    """3 sigma of a figure in % of its nominal, from its value with each device's threshold
    moved by one sigma in turn, the effects summed in quadrature. Returns the spread and the
    device that moves it most."""
    if not np.isfinite(nominal) or abs(nominal) < 1e-9:
        raise MeasureError(f"nominal value {nominal!r} cannot scale a spread")
    if not shifted:
        raise MeasureError("no shifted runs")
    effects = {device: (value - nominal) / nominal for device, value in shifted.items()}
    if not all(np.isfinite(effect) for effect in effects.values()):
        raise MeasureError("a shifted run gave a value that is not a number")
    largest = max(effects, key=lambda device: abs(effects[device]))
    return 300 * float(np.sqrt(sum(effect ** 2 for effect in effects.values()))), largest


def unit_deviation(currents):
    """Largest deviation in % of the current a unit at any code from that at the top code, with
    the code where it occurs. currents maps code to tail current."""
    if not currents:
        raise MeasureError("no code currents")
    top = max(currents)
    if top < 2 or not np.isfinite(currents[top]) or currents[top] <= 0:
        raise MeasureError(f"top code {top} carries {currents[top]!r}")
    unit = currents[top] / top
    deviations = {}
    for code, current in currents.items():
        if code < 1 or not np.isfinite(current):
            raise MeasureError(f"code {code} carries {current!r}")
        deviations[code] = 100 * (current / code / unit - 1)
    worst = max(deviations, key=lambda code: abs(deviations[code]))
    return deviations[worst], worst


def loop_response(frequency, real, imag):
    """DC gain in dB and phase margin in degrees of a loop gain T(f) = real + j imag, positive at
    DC. The phase margin is None when the gain never reaches 1."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(real, dtype=float) + 1j * np.asarray(imag, dtype=float)
    if frequency.size < 2 or gain.size != frequency.size or not np.all(np.isfinite(gain)):
        raise MeasureError("loop gain needs at least two finite points, one a frequency")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must rise")
    if gain[0].real <= 0:
        raise MeasureError(f"loop gain {gain[0]:.3g} at {frequency[0]:.3g} Hz is not positive")
    magnitude = np.abs(gain)
    dc_db = 20 * float(np.log10(magnitude[0]))
    if magnitude[0] <= 1:
        return dc_db, None
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasureError(f"loop gain still {magnitude[-1]:.3g} at {frequency[-1]:.3g} Hz")
    index = below[0]
    phase = np.degrees(np.unwrap(np.angle(gain)))
    share = np.log(magnitude[index - 1]) / (np.log(magnitude[index - 1]) - np.log(magnitude[index]))
    crossing = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return dc_db, 180 + float(crossing)


def open_loop_subckt(netlist):
    """The bias subcircuit as bias_open, each loop broken between its amplifier output and the
    PMOS source's gate by 1 GH, the gate driven from a port inj_LOOP through 1 F."""
    path = Path(netlist)
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    body, inside, done = [], False, False
    for line in path.read_text(errors="replace").splitlines():
        words = line.split("$")[0].split()
        if not inside:
            if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == "bias":
                inside = True
                ports = " ".join(words[2:] + [f"inj_{loop}" for loop in LOOPS])
                body.append(f".subckt bias_open {ports}")
            continue
        if words and words[0].lower() == ".ends":
            done = True
            break
        if words and words[0].startswith("+"):
            raise BenchError(f"{path}: continuation lines in bias are not handled")
        if words and words[0].lower().startswith("n") and len(words) >= 4:
            for loop, (amplifier, _) in LOOPS.items():
                if words[2].lower() == amplifier:
                    words[2] = f"{amplifier}_open"
            body.append(" ".join(words))
        else:
            body.append(line)
    if not done:
        raise BenchError(f"{path}: no complete subcircuit bias")
    for loop, (amplifier, _) in LOOPS.items():
        if not any(line.split()[2:3] == [f"{amplifier}_open"] for line in body[1:] if line.split()):
            raise BenchError(f"{path}: no device has its gate on {amplifier}")
        body += [f"Lopen_{loop} {amplifier} {amplifier}_open 1G",
                 f"Copen_{loop} {amplifier}_open inj_{loop} 1"]
    body.append(".ends bias_open")
    return "\n".join(body) + "\n"


def sensitivity_names(devices):
    return [f"shift_{device}_{figure}" for device in devices for figure in SPREAD_FIGURES]


# Deck

def tail_devices():
    """Every CML tail that a bias line sets: (figure prefix, device, drain node)."""
    tails = [(name, f"xbias.{device}", f"xbias.{node}") for name, device, node in REPLICA_TAILS]
    for tap in SLICES:
        tails.append((f"{tap}_mux", f"xslice_{tap}.xmux.ntail", f"xslice_{tap}.xmux.tail"))
        tails.append((f"{tap}_pd", f"xslice_{tap}.xpre.ntail", f"xslice_{tap}.xpre.tail"))
    return tails


def op_names():
    names = ["vdd_v", "mux_replica_swing_v", "pd_replica_swing_v", "dac_replica_drop_v",
             "bias_supply_ma", "tail_main_ma"]
    names += [f"{line}_v" for line in LINES]
    names += [f"{loop}_replica_ma" for loop in LOOPS]
    for tap in SLICES:
        names += [f"{tap}_mux_swing_v", f"{tap}_pd_swing_v"]
    for prefix, _, _ in tail_devices():
        names += [f"{prefix}_tail_v", f"{prefix}_tail_gm", f"{prefix}_tail_gds"]
    for loop in LOOPS:
        names += [f"{loop}_amp_out_v", f"{loop}_amp_common_v", f"{loop}_loop_error_mv",
                  f"{loop}_source_drop_v"]
    for bit in DAC_BITS:
        names += [f"dac_cell{bit}_gm", f"dac_cell{bit}_gds"]
    return names


def kick_source(index, line):
    pieces = ["0 0"]
    for sign, start in zip((1, -1), kick_times(index)):
        amplitude = sign * LINE_KICK_CURRENT.get(line, KICK_CURRENT)
        pieces += [f"{start:.6e} 0", f"{start + KICK_EDGE:.6e} {amplitude:g}",
                   f"{start + KICK_EDGE + KICK_WIDTH:.6e} {amplitude:g}",
                   f"{start + 2 * KICK_EDGE + KICK_WIDTH:.6e} 0"]
    return f"Ikick_{line} 0 {line} pwl({' '.join(pieces)})"


def circuit_lines(corner, open_subckt=None, code_sources=False):
    """The bench circuit, with the loops of the bias block broken for their loop gain when
    open_subckt names the file of bias_open, and the main DAC on code lines code0 to code5
    if asked."""
    lines = ["* bias lines into their consumers"]
    lines += corner["header"]
    if open_subckt is not None:
        lines.append(f".include {open_subckt}")
    lines += [f".include {TAP_SLICE}", ".param wire_c=0.15f start=vdd", "",
              "* supplies, the bias on its own",
              f"Vsupply vdd 0 pwl(0 {{start}} {RAMP:g} {{vdd}})",
              f"Vbias vdd_bias 0 pwl(0 {{start}} {RAMP:g} {{vdd}})",
              f"Vterm vterm 0 pwl(0 {{start}} {RAMP:g} {{vdd}})",
              "Rbias_en vdd_bias bias_en 1k", ""]
    if open_subckt is None:
        lines.append("Xbias bias_en " + " ".join(LINES) + " vdd_bias 0 bias")
    else:
        injections = " ".join(f"inj_{loop}" for loop in LOOPS)
        lines.append("Xbias bias_en " + " ".join(LINES) + f" vdd_bias 0 {injections} bias_open")
        lines += [f"Vinj_{loop} inj_{loop} 0 dc 0 ac 0" for loop in LOOPS]
    lines += [f"Cw_{line} {line} 0 {{wire_c}}" for line in LINES]
    lines += ["", "* current kicks of both signs, one line at a time"]
    lines += [kick_source(index, line) for index, line in enumerate(LINES)]
    lines += ["", "* A breakpoint every 10 ps from the first kick keeps the step short there.",
              f"Vgrid grid 0 pwl(0 0 10p 0) td={FIRST_KICK:g} r=0", "Rgrid grid 0 1k", "",
              "* static data, ones, mux clocks on the even input",
              "Rck vdd ck 50", "Rckb ckb 0 50", "Rd vdd d 50", "Rdb db 0 50",
              "Cw_ck ck 0 {wire_c}", "Cw_ckb ckb 0 {wire_c}", "",
              "* tap slices, driver and DACs, main 63"]
    for tap, size in SLICES.items():
        lines += [f"Xslice_{tap} d db d db ck ckb g{tap}_p g{tap}_n vbn_mux vbn_pd vbn_fai vdd 0 "
                  f"tap_slice size={size}",
                  f"Cw_g{tap}_p g{tap}_p 0 {{wire_slice}}", f"Cw_g{tap}_n g{tap}_n 0 {{wire_slice}}"]
    if not code_sources:
        codes = ["vdd"] * CODE_BITS
    else:
        codes = [f"code{bit}" for bit in range(CODE_BITS)]
    lines += ["Xdac_main " + " ".join(codes) + " dac_main vbn_dac vdd 0 tap_dac",
              "Vimain tail_main dac_main 0",
              "Xdac_post 0 0 0 0 0 0 tail_post vbn_dac vdd 0 tap_dac",
              "Xdac_pre 0 0 0 0 0 0 tail_pre vbn_dac vdd 0 tap_dac",
              "Cw_tail_main tail_main 0 {wire_c}",
              "Xdriver gmain_p gmain_n gpre_p gpre_n gpost_p gpost_n tail_main tail_pre tail_post "
              "txp txn vdd 0 driver",
              "Xpad_p txp vdd 0 pad_esd", "Xpad_n txn vdd 0 pad_esd",
              "Rfar_p txp vterm 50", "Rfar_n txn vterm 50", ""]
    return lines


def op_values():
    """The deck expression of every operating-point figure."""
    values = {"vdd_v": "v(vdd)",
              "mux_replica_swing_v": "v(vdd) - v(xbias.mrep)",
              "pd_replica_swing_v": "v(vdd) - v(xbias.prep)",
              "dac_replica_drop_v": "v(vdd) - v(xbias.drep)",
              "bias_supply_ma": "-i(vbias)*1000",
              "tail_main_ma": "i(vimain)*1000",
              "mux_replica_ma": "@n.xbias.nmrep[ids]*1000",
              "pd_replica_ma": "@n.xbias.nprep[ids]*1000",
              "fai_replica_ma": "@n.xbias.ntrep[ids]*1000",
              "dac_replica_ma": "@n.xbias.ndrep[ids]*1000"}
    values.update({f"{line}_v": f"v({line})" for line in LINES})
    for tap in SLICES:
        values[f"{tap}_mux_swing_v"] = f"abs(v(xslice_{tap}.mp) - v(xslice_{tap}.mn))"
        values[f"{tap}_pd_swing_v"] = f"abs(v(g{tap}_p) - v(g{tap}_n))"
    for prefix, device, node in tail_devices():
        values[f"{prefix}_tail_v"] = f"v({node})"
        values[f"{prefix}_tail_gm"] = f"@n.{device}[gm]"
        values[f"{prefix}_tail_gds"] = f"@n.{device}[gds]"
    for loop, (out, common) in LOOPS.items():
        values[f"{loop}_amp_out_v"] = f"v(xbias.{out})"
        values[f"{loop}_amp_common_v"] = f"v(xbias.{common})"
        values[f"{loop}_loop_error_mv"] = f"(v(xbias.{LOOP_TAPS[loop]}) - v(xbias.ref))*1000"
        values[f"{loop}_source_drop_v"] = f"v(vdd_bias) - v({LOOP_LINES[loop]})"
    for bit in DAC_BITS:
        values[f"dac_cell{bit}_gm"] = f"@n.xdac_main.ncell{bit}[gm]"
        values[f"dac_cell{bit}_gds"] = f"@n.xdac_main.ncell{bit}[gds]"
    if sorted(values) != sorted(op_names()):
        raise BenchError("the deck's operating-point figures differ from op_names()")
    return values


def write_deck(corner, path):
    """Operating point, every node voltage for the threshold deck, then the start-up from a
    supply ramp and the kicks."""
    values = op_values()
    names = op_names()
    vectors = [f"v({line})" for line in LINES] + ["i(vimain)"]
    lines = circuit_lines(corner)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8 rshunt=1e12",
              "op", f"print all > {NODES_FILE}"]
    lines += [f"let {name} = {values[name]}" for name in names]
    lines += [f"print {name}" for name in names]
    lines += ["", "alterparam start=0", "reset",
              "save " + " ".join(vectors), f"tran 1p {run_stop():.6e} 0 50p",
              "wrdata bias_tran.txt " + " ".join(vectors), "quit", ".endc", ".end"]
    path.write_text("\n".join(lines) + "\n")
    return names, vectors


def write_loop_deck(corner, path, open_subckt, nodes):
    """Loop gain of each loop in turn about the nominal operating point."""
    lines = circuit_lines(corner, open_subckt)
    lines += [f".nodeset v({node})={value:.8g}" for node, value in nodes.items()]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8 rshunt=1e12",
              "op"]
    for loop, (amplifier, _) in LOOPS.items():
        lines += [f"alter @vinj_{loop}[acmag] = 1", "ac dec 10 1 1e10",
                  f"let gain = -v(xbias.{amplifier})/v(xbias.{amplifier}_open)",
                  "let gain_re = real(gain)", "let gain_im = imag(gain)",
                  f"wrdata {LOOP_FILE.format(loop=loop)} gain_re gain_im",
                  f"alter @vinj_{loop}[acmag] = 0"]
    lines += ["quit", ".endc", ".end"]
    path.write_text("\n".join(lines) + "\n")


def read_loop_gain(path):
    """Frequency and the real and imaginary loop gain from a wrdata file of the loop deck."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or [name.lower() for name in lines[0]] != ["frequency", "gain_re", "gain_im"]:
        raise MeasureError(f"{path}: expected the columns frequency, gain_re, gain_im")
    try:
        table = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError:
        raise MeasureError(f"{path}: a line that is not numeric") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != 3:
        raise MeasureError(f"{path}: too few rows or a short row")
    return table[:, 0], table[:, 1], table[:, 2]


def loop_figures(folder, op, currents):
    """Loop gains and phase margins from the loop files, errors and source drops from the
    operating point, and the unit current against code from currents (code to mA)."""
    figures, gains, margins = {}, [], []
    for loop in LOOPS:
        dc_db, margin = loop_response(*read_loop_gain(Path(folder) / LOOP_FILE.format(loop=loop)))
        figures[f"{loop}_loop_gain_db"] = dc_db
        gains.append(dc_db)
        if margin is not None:
            figures[f"{loop}_phase_margin_deg"] = margin
            margins.append(margin)
    figures["loop_gain_min_db"] = min(gains)
    if margins:
        figures["phase_margin_min_deg"] = min(margins)
    figures["loop_error_max_mv"] = max(abs(op[f"{loop}_loop_error_mv"]) for loop in LOOPS)
    figures["source_drop_min_v"] = min(op[f"{loop}_source_drop_v"] for loop in LOOPS)
    deviation, code = unit_deviation(currents)
    figures["main_unit_deviation_pct"] = deviation
    figures["main_unit_deviation_code"] = code
    for code in CODES:
        figures[f"main_unit_ua_code{code}"] = 1000 * currents[code] / code
    return figures


def read_nodes(path):
    """Node voltages of an operating point printed by 'print all', for .nodeset."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    nodes = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"^\s*([\w.:]+)\s*=\s*(\S+)\s*$", line)
        if match and "#" not in match.group(1):
            try:
                nodes[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{path}: unreadable value for {match.group(1)}") from None
    if "vbn_mux" not in nodes or "vdd" not in nodes:
        raise MeasureError(f"{path}: no node voltages of the bias lines")
    return nodes


def write_shift_deck(corner, path, devices, nodes):
    """One operating point for each bias device with its threshold one sigma up. Each starts
    from the nominal point, since a point solved from zero was lost at some corners."""
    values = op_values()
    lines = circuit_lines(corner)
    lines += [f".nodeset v({node})={value:.8g}" for node, value in nodes.items()]
    lines += ["", ".control", "option numdgt=8 rshunt=1e12"]
    for device, fins in devices.items():
        lines += [f"alter @n.xbias.{device}[delvtrand] = {SIGMA_VTH_FIN / np.sqrt(fins):.6g}", "op"]
        for figure, source in SPREAD_FIGURES.items():
            lines += [f"let shift_{device}_{figure} = {values[source]}",
                      f"print shift_{device}_{figure}"]
        lines.append(f"alter @n.xbias.{device}[delvtrand] = 0")
    lines += ["quit", ".endc", ".end"]
    path.write_text("\n".join(lines) + "\n")
    return sensitivity_names(devices)


def code_table(bit=None):
    """pwl arguments that map a sweep index to the codes of CODES, 63 first, or to one bit of
    them (0 or 1)."""
    order = sorted(CODES, reverse=True)
    values = order if bit is None else [code >> bit & 1 for code in order]
    return ", ".join(f"{index}, {value}" for index, value in enumerate(values))


def write_code_deck(corner, path, nodes):
    """The main current at every code of CODES in one DC sweep from 63 down. Between two codes
    the bit lines that change ramp over CODE_SUBSTEPS points, so that every point starts from a
    near one. Operating points solved one by one were lost at some codes at ff, 0 C, 0.735 V,
    res +15 %, and a sweep that switched the bits in one step lost code 31 after 32 at tt."""
    lines = circuit_lines(corner, code_sources=True)
    lines += [f".nodeset v({node})={value:.8g}" for node, value in nodes.items()]
    lines += ["", "* sweep index to code, and to each bit line",
              "Vcodeindex codeindex 0 0", f"Bcode code 0 v=pwl(v(codeindex), {code_table()})"]
    lines += [f"Bcode{bit} code{bit} 0 v={{vdd}}*pwl(v(codeindex), {code_table(bit)})"
              for bit in range(CODE_BITS)]
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=8 rshunt=1e12 itl1=300 itl2=300",
              f"dc vcodeindex 0 {len(CODES) - 1} {1 / CODE_SUBSTEPS:g}",
              "let main_ma = i(vimain)*1000", f"wrdata {CODE_FILE} v(code) main_ma",
              "quit", ".endc", ".end"]
    path.write_text("\n".join(lines) + "\n")


def run_code_deck(corner, folder, nodes):
    """The code sweep from the nominal point, and again from no nodeset if that is lost, with
    the failed log kept. At ss, 0 C, 0.665 V, passives -15 % the first point was lost from the
    nodeset and solved from zero. Returns the CPU seconds of both."""
    deck = Path(folder) / "bias_codes.cir"
    write_code_deck(corner, deck, nodes)
    try:
        return spice.run(folder, deck)
    except spice.SpiceError as error:
        cpu = error.cpu_s
        log = Path(folder) / "bias_codes.log"
        if log.is_file():
            log.replace(Path(folder) / "bias_codes_nodeset_failed.log")
        print(f"bias: code sweep lost from the nominal point, run again without it ({error})",
              file=sys.stderr)
    write_code_deck(corner, deck, {})
    return cpu + spice.run(folder, deck)


def read_code_currents(path):
    """Main current in mA at each code of CODES from the code sweep's wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    rows = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not rows or [name.lower() for name in rows[0]] != ["v-sweep", "v(code)", "main_ma"]:
        raise MeasureError(f"{path}: expected the columns v-sweep, v(code), main_ma")
    currents = {}
    for row in rows[1:]:
        try:
            index, code, current = float(row[0]), float(row[1]), float(row[2])
        except (ValueError, IndexError):
            raise MeasureError(f"{path}: unreadable row {' '.join(row)[:60]!r}") from None
        if abs(index - round(index)) > 0.01:
            continue
        if abs(code - round(code)) > 1e-3 or round(code) in currents or not np.isfinite(current):
            raise MeasureError(f"{path}: code {code!r} repeated, not whole or without a current")
        currents[round(code)] = current
    if sorted(currents) != sorted(CODES):
        raise MeasureError(f"{path}: codes {sorted(currents)} against {sorted(CODES)}")
    return currents


def analyse(folder, logs, names, vectors):
    op = {}
    for log in logs:
        op.update(read_figures(log, [name for name in names if name not in op], partial=True))
    missing = [name for name in names if name not in op]
    if missing:
        raise MeasureError(f"no value for {', '.join(missing[:5])} in {', '.join(map(str, logs))}")
    waves = read_wrdata(folder / "bias_tran.txt", required=vectors)
    t = waves["time"]
    stop = run_stop()
    if t[-1] < 0.999 * stop:
        raise BenchError(f"the run stopped at {t[-1]:.4e} s of {stop:.4e} s")

    figures = {name: op[name] for name in names
               if not name.startswith("shift_")
               and not name.endswith(("_gm", "_gds", "_amp_out_v", "_amp_common_v"))}
    ratios = []
    for prefix, _, _ in tail_devices():
        ratio = gain_ratio(op[f"{prefix}_tail_gm"], op[f"{prefix}_tail_gds"])
        figures[f"{prefix}_tail_gm_gds"] = ratio
        ratios.append(ratio)
    figures["tail_gm_gds_min"] = min(ratios)
    cells = []
    for bit in DAC_BITS:
        ratio = gain_ratio(op[f"dac_cell{bit}_gm"], op[f"dac_cell{bit}_gds"])
        figures[f"dac_cell{bit}_gm_gds"] = ratio
        cells.append(ratio)
    figures["dac_cell_gm_gds_min"] = min(cells)

    margins = []
    for loop in LOOPS:
        margin = amplifier_margin(op[f"{loop}_amp_out_v"], op[f"{loop}_amp_common_v"], op["vdd_v"])
        figures[f"{loop}_amp_margin_v"] = margin
        margins.append(margin)
    figures["amp_margin_min_v"] = min(margins)

    first = f"_{next(iter(SPREAD_FIGURES))}"
    devices = [name[len("shift_"):-len(first)] for name in names
               if name.startswith("shift_") and name.endswith(first)]
    for figure, source in SPREAD_FIGURES.items():
        shifted = {device: op[f"shift_{device}_{figure}"] for device in devices}
        spread, largest = spread_3sigma(op[source], shifted)
        figures[f"{figure}_3sigma_pct"] = spread
        figures[f"{figure}_largest_{largest}_pct"] = 100 * (shifted[largest] / op[source] - 1)

    figures["mux_swing_min_v"] = min(op[f"{tap}_mux_swing_v"] for tap in SLICES)
    figures["pd_swing_min_v"] = min(op[f"{tap}_pd_swing_v"] for tap in SLICES)

    settles = []
    for line in LINES:
        settle = settle_time(t, waves[f"v({line})"], op[f"{line}_v"], FIRST_KICK)
        figures[f"{line}_settle_ns"] = settle * 1e9
        settles.append(settle)
    tail = settle_time(t, waves["i(vimain)"] * 1000, op["tail_main_ma"], FIRST_KICK)
    figures["tail_main_settle_ns"] = tail * 1e9
    figures["settle_ns"] = max(settles + [tail]) * 1e9

    rings = []
    for index, line in enumerate(LINES):
        try:
            ratio = max(ring_ratio(t, waves[f"v({line})"], kick) for kick in kick_times(index))
        except MeasurementError as error:
            raise MeasureError(f"{line}: {error}") from None
        figures[f"{line}_ring_ratio"] = ratio
        rings.append(ratio)
    figures["ring_ratio"] = max(rings)
    return figures


def run(corner_name, folder):
    corner = spice.corner_settings(corner_name, CELLS)
    if corner["dir"] is not None:
        folder = corner["dir"]
    folder.mkdir(parents=True, exist_ok=True)
    netlist = os.environ.get("SIGNOFF_NETLIST") or ROOT / "circuits" / "bias.sp"
    devices = bias_devices(netlist)
    deck = folder / "bias.cir"
    names, vectors = write_deck(corner, deck)
    cpu = spice.run(folder, deck)
    shift_deck = folder / "bias_shift.cir"
    nodes = read_nodes(folder / NODES_FILE)
    shifts = write_shift_deck(corner, shift_deck, devices, nodes)
    cpu += spice.run(folder, shift_deck)
    cpu += run_code_deck(corner, folder, nodes)
    open_subckt = folder / "bias_open.sp"
    open_subckt.write_text(open_loop_subckt(netlist))
    loop_deck = folder / "bias_loop.cir"
    write_loop_deck(corner, loop_deck, open_subckt, nodes)
    cpu += spice.run(folder, loop_deck)
    logs = [folder / "bias.log", folder / "bias_shift.log"]
    figures = analyse(folder, logs, names + shifts, vectors)
    op = read_figures(folder / "bias.log", op_names())
    figures.update(loop_figures(folder, op, read_code_currents(folder / CODE_FILE)))
    figures["cpu_s"] = cpu
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--folder", type=Path, default=None,
                        help="run folder (default build/bias/<corner>)")
    args = parser.parse_args(argv)
    folder = args.folder or ROOT / "build" / "bias" / args.corner
    try:
        figures = run(args.corner, folder)
    except (BenchError, spice.SpiceError, MeasureError) as error:
        print(f"bias: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
