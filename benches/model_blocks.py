#!/usr/bin/env python3
"""Transistor block runs of one corner, written as the blocks data that the model is built from."""

import argparse
import hashlib
import json
import math
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import lane, measure, spice, tap_levels  # noqa: E402
from model.blocks import ModelError, dc_levels as read_dc_levels  # noqa: E402

FORMAT = "arkpeak-blocks-1"
GENERATOR = "benches/model_blocks.py"
UI = lane.UI
SAMPLES_PER_UI = 16
GRID_STEP = UI / SAMPLES_PER_UI
DCC_CODE = 32
TAPS = ("pre", "main", "post")
TAP_RANGE = {"pre": 15, "main": 63, "post": 31}

# Three code sets of 63 units whose matrix has full rank, so each tap's own pulse can be solved
CODE_SETS = [
    {"pre": 0, "main": 63, "post": 0},
    {"pre": 0, "main": 42, "post": 21},
    {"pre": 15, "main": 48, "post": 0},
]

# A fourth run, far from every code set above, that the solve never sees. The model's
# prediction of its far end shows how well the taps superpose between the solve points.
CHECK_CODES = {"pre": 12, "main": 30, "post": 21}

# Pulse pattern. A bit reaches the pad about 13.5 UI after it leaves d8, and the pad pulse is
# within 0.1 % of its peak 13 UI after the peak at tt.
PATTERN_BITS = 48
EVEN_ONE = 18
ODD_ONE = 39

# Before this the pad carries the divider start-up and the serialiser's power-up contents, so
# the data written starts here, in UI from t0.
DATA_FROM_UI = 25

# Pad window of a bit's pulse for the printed figures, in UI from the time the bit leaves d8
WINDOW_UI = (11, 31)
SETTLE_SHARE = 0.01
SETTLED_START_SHARE = 0.005  # of the pulse peak

WORKERS = 3

# committed blocks data of the locked corners, which the lane and supply benches train on
COMMITTED = ROOT / "tests" / "cases"
SETTING_NUMBERS = ("temp", "vdd", "res_scale", "cap_scale")


class BlocksError(RuntimeError):
    pass


# Pattern and grid

def pulse_pattern(n_bits, even_one, odd_one):
    """Zeros with a single one at even_one (an even bit) and one at odd_one (an odd bit)."""
    for name, value in (("n_bits", n_bits), ("even_one", even_one), ("odd_one", odd_one)):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
            raise BlocksError(f"{name} must be an integer, got {value!r}")
    if n_bits <= 0 or n_bits % 8:
        raise BlocksError(f"the lane takes whole d8 words, {n_bits} bits is not a multiple of 8")
    if even_one % 2 or not odd_one % 2:
        raise BlocksError(f"bit {even_one} must be even and bit {odd_one} odd")
    if not 2 <= even_one < odd_one - 2 or odd_one > n_bits - 3:
        raise BlocksError(f"ones at {even_one} and {odd_one} are not isolated inside {n_bits} bits")
    bits = np.zeros(n_bits, dtype=np.uint8)
    bits[[even_one, odd_one]] = 1
    return bits


def uniform_grid(t, traces, step, start):
    """Traces interpolated onto start + k*step, k = 0, 1, ... up to the last time point."""
    t = measure._time(t)
    step = measure._positive(step, "step")
    start = measure._finite(start, "start")
    if start < t[0]:
        raise BlocksError(f"grid start {start:g} s lies before the data ({t[0]:g} s)")
    count = int(math.floor((t[-1] - start) / step * (1 + 1e-12))) + 1
    if count < 2:
        raise BlocksError(f"the data after {start:g} s spans less than one grid step")
    grid = start + step * np.arange(count)
    return [np.interp(grid, t, measure._trace(v, "trace", t.size)) for v in traces]


def check_codes(codes):
    """Register ranges and a sum of 63 units. Returns the codes as a pre, main, post row."""
    if not isinstance(codes, dict) or set(codes) != set(TAPS):
        raise BlocksError(f"code set {codes!r} does not name exactly pre, main and post")
    for tap in TAPS:
        value = codes[tap]
        if isinstance(value, bool) or not isinstance(value, int) \
                or not 0 <= value <= TAP_RANGE[tap]:
            raise BlocksError(f"{tap} code {value!r} is outside 0..{TAP_RANGE[tap]}")
    if sum(codes.values()) != lane.MAX_TAP_UNITS:
        raise BlocksError(f"code set {codes} does not sum to {lane.MAX_TAP_UNITS}")
    return [codes[tap] for tap in TAPS]


def check_code_sets(code_sets):
    """Register ranges, a sum of 63 each, and three or more independent sets."""
    matrix = [check_codes(codes) for codes in code_sets]
    if len(matrix) < 3 or np.linalg.matrix_rank(np.array(matrix, dtype=float)) < 3:
        raise BlocksError("the code sets are fewer than three or not linearly independent")
    return np.array(matrix, dtype=float)


# Corner

def corner_setup(name, folder):
    """Lane corner from signoff's environment, or from the corner table with files in folder."""
    if os.environ.get("SIGNOFF_HEADER"):
        corner = lane.corner_from_env()
        corner["name"] = corner["SIGNOFF_CORNER"]
        return corner
    settings = spice.corner_settings(name, [])
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.sp"
    header.write_text("\n".join(settings["header"]) + "\n")
    cells = []
    for block in lane.LEAF_BLOCKS:
        path = ROOT / "circuits" / f"{block}.sp"
        if not path.is_file():
            raise BlocksError(f"{path} is missing")
        cells.append(path.read_text())
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(cells))
    return {"name": name, "vdd": settings["vdd"], "SIGNOFF_HEADER": str(header),
            "SIGNOFF_NETLIST": str(netlist), "res_scale": settings["res_scale"],
            "cap_scale": settings["cap_scale"]}


def corner_setting(header):
    """Process, temperature, supply, passive spread and wire loads that a corner header sets."""
    path = Path(header)
    if not path.is_file():
        raise BlocksError(f"header {path} is missing")
    text = path.read_text(errors="replace")
    try:
        setting = {"process": lane.corner_process(path)}
    except lane.LaneError as error:
        raise BlocksError(str(error)) from None
    temps = re.findall(r"^\s*\.temp\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)
    params = dict(re.findall(r"\b(vdd|res_scale|cap_scale)\s*=\s*([^\s,]+)",
                             "\n".join(re.findall(r"^\s*\.param\s+(.*)$", text,
                                                   re.IGNORECASE | re.MULTILINE))))
    wires = set(re.findall(r"circuits/wire/([\w.-]+)\.sp", text))
    if len(temps) != 1 or len(wires) != 1 or set(params) != set(SETTING_NUMBERS[1:]):
        raise BlocksError(f"{path} sets no single temperature, wire load and vdd, res_scale "
                          f"and cap_scale")
    try:
        setting["temp"] = float(temps[0])
        setting.update({name: float(value) for name, value in params.items()})
    except ValueError:
        raise BlocksError(f"{path}: a temperature or parameter is not a number") from None
    setting["wire"] = wires.pop()
    return setting


def netlist_lines(text):
    """SPICE text as signoff hands it over: comments and blank lines dropped, continuation
    lines joined, case and spacing folded, and subcircuits in name order."""
    lines = []
    for line in text.splitlines():
        line = line.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BlocksError("a netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    lines = [" ".join(line.lower().split()) for line in lines]

    loose, blocks, current = [], {}, None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            if current is not None or len(words) < 2:
                raise BlocksError(f"garbled subcircuit at '{line}'")
            current = words[1]
            blocks.setdefault(current, []).append(line)
        elif current is not None:
            blocks[current].append(line)
            if words[0] == ".ends":
                current = None
        else:
            loose.append(line)
    if current is not None:
        raise BlocksError(f"subcircuit {current} has no .ends")
    return loose + [line for name in sorted(blocks) for line in blocks[name]]


def circuits_digest(netlist, wire):
    """SHA-256 of the circuits that the block runs simulate: the leaf cells handed over, the
    levels and bench parts that the lane deck includes, and the wire loads."""
    paths = [Path(netlist)] + lane.LEVELS + lane.BENCH_PARTS + [lane.CLOCK_LOAD,
                                                                ROOT / "circuits" / "wire" / f"{wire}.sp"]
    digest = hashlib.sha256()
    for path in paths:
        if not path.is_file():
            raise BlocksError(f"{path} is missing")
        digest.update("\n".join(netlist_lines(path.read_text(errors="replace"))).encode())
        digest.update(b"\n\f\n")
    return digest.hexdigest()


def run_setting(corner):
    """The setting of a corner's header with the digest of the circuits that it runs."""
    setting = corner_setting(corner["SIGNOFF_HEADER"])
    setting["circuits"] = circuits_digest(corner["SIGNOFF_NETLIST"], setting["wire"])
    return setting


def _check_setting(setting, where):
    _keys(setting, ("process", "wire", "circuits") + SETTING_NUMBERS, where)
    for name in ("process", "wire", "circuits"):
        if not isinstance(setting[name], str) or not setting[name]:
            raise BlocksError(f"{where}.{name} must be a non-empty string")
    for name in SETTING_NUMBERS:
        _number(setting[name], f"{where}.{name}")


def committed_data(corner, folder=COMMITTED):
    """The committed blocks data of this corner when they were made at exactly its setting, on
    the same circuits and with the check runs, else None. A committed file that cannot be read
    is an error, never a miss."""
    path = Path(folder) / f"blocks_{corner['name']}.json"
    if not path.is_file():
        return None
    try:
        data = check_blocks(json.loads(path.read_text()))
    except ValueError as error:
        raise BlocksError(f"{path} is not JSON ({error})") from None
    except BlocksError as error:
        raise BlocksError(f"{path}: {error}") from None
    if "setting" not in data:
        raise BlocksError(f"{path} states no setting")
    if data["setting"] != run_setting(corner) or "check_runs" not in data:
        return None
    return data


def data_change(committed, fresh):
    """Largest differences between two blocks data of one setting: pulse samples as a share of
    their trace's peak (%), and duty cycles and trip points in points of duty (%)."""
    for data in (committed, fresh):
        check_blocks(data)
    if committed.get("setting") != fresh.get("setting"):
        raise BlocksError("the two blocks data are of different settings")
    pairs = []
    for part in ("pulse_runs", "check_runs"):
        old_runs, new_runs = committed.get(part, []), fresh.get(part, [])
        if len(old_runs) != len(new_runs):
            raise BlocksError(f"the two blocks data hold different numbers of {part}")
        pairs += zip(old_runs, new_runs)
    pulse = 0.0
    for old, new in pairs:
        for name in ("codes", "dcc_code", "bits", "t0_s", "dt_s", "start_s"):
            if old[name] != new[name]:
                raise BlocksError(f"pulse run {new['codes']} differs in {name}, so its samples "
                                  f"cannot be compared")
        for name in ("pad_mv", "far_mv"):
            before, after = np.asarray(old[name], float), np.asarray(new[name], float)
            if before.shape != after.shape:
                raise BlocksError(f"pulse run {new['codes']}: {name} differs in length")
            peak = np.max(np.abs(after))
            if not peak > 0:
                raise BlocksError(f"pulse run {new['codes']}: {name} is flat")
            pulse = max(pulse, float(np.max(np.abs(after - before)) / peak * 100))

    duty = []
    for name in ("duty_mux_pct", "duty_det_pct"):
        duty.append((committed["adjuster"][name], fresh["adjuster"][name]))
    if committed["adjuster"]["codes"] != fresh["adjuster"]["codes"] or \
            len(committed["adjuster"]["inputs"]) != len(fresh["adjuster"]["inputs"]):
        raise BlocksError("the adjuster runs differ in their codes or inputs")
    for old, new in zip(committed["adjuster"]["inputs"], fresh["adjuster"]["inputs"]):
        if (old["input_pct"], old["code"]) != (new["input_pct"], new["code"]):
            raise BlocksError("the adjuster runs differ in their codes or inputs")
        duty.append(([old["duty_mux_pct"], old["duty_det_pct"]],
                     [new["duty_mux_pct"], new["duty_det_pct"]]))
    duty.append((committed["detector"]["trip_pct"], fresh["detector"]["trip_pct"]))
    largest = max(float(np.max(np.abs(np.asarray(new, float) - np.asarray(old, float))))
                  for old, new in duty)
    change = {"pulse_change_pct": pulse, "duty_change_pct": largest}

    # DC levels as a share of the tap's largest level, where both data hold them
    if "dc_levels_mv" in committed and "dc_levels_mv" in fresh:
        levels = 0.0
        before, after = (read_dc_levels(data["dc_levels_mv"]) for data in (committed, fresh))
        for tap in TAPS:
            levels = max(levels, float(np.max(np.abs(after[tap] - before[tap]))
                                       / np.max(np.abs(after[tap])) * 100))
        change["dc_change_pct"] = levels
    return change


# Pulse runs

def pulse_record(folder, codes, bits, tstop, vdd):
    """The blocks-data entry of one finished pulse run."""
    waves = lane.read_waves(folder)
    t = waves["time"]
    if t[-1] < tstop * 0.999:
        raise BlocksError(f"{folder}: the run stopped at {t[-1]:.4g} s of {tstop:.4g} s")
    lane.check_clock(t, waves["v(clk2)"], vdd)
    start = lane.DATA_START + DATA_FROM_UI * UI
    pad, far = uniform_grid(t, [waves["v(txp)"] - waves["v(txn)"],
                                waves["v(rxp)"] - waves["v(rxn)"]], GRID_STEP, start)
    return {
        "codes": dict(codes),
        "dcc_code": DCC_CODE,
        "bits": [int(bit) for bit in bits],
        "t0_s": lane.DATA_START,
        "dt_s": GRID_STEP,
        "start_s": start,
        "pad_mv": [round(float(value) * 1e3, 4) for value in pad],
        "far_mv": [round(float(value) * 1e3, 4) for value in far],
    }


def run_pulse(corner, codes, folder, bits):
    """One lane deck sending the pattern at these codes. Returns its record and its cost."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "lane.cir"
    tstop = lane.write_deck(corner, bits, dict(codes, dcc=DCC_CODE), False, deck)
    cpu = lane.run_deck(folder, deck)
    iterations, timepoints = spice.transient_counts(folder / "lane.log")
    record = pulse_record(folder, codes, bits, tstop, corner["vdd"])
    return record, {"cpu_s": cpu, "newton_iterations": iterations, "time_points": timepoints}


def _pulse_job(job):
    corner, codes, folder, bits = job
    try:
        return run_pulse(corner, codes, folder, bits), None
    except (BlocksError, lane.LaneError, spice.SpiceError, measure.MeasureError) as error:
        return None, f"{codes}: {error}"


def pulse_runs(corner, folder, workers=WORKERS):
    """The pulse runs of every code set and of the check codes, side by side, one ngspice
    process and folder each. Returns the results of the code sets and those of the check."""
    check_code_sets(CODE_SETS)
    check_codes(CHECK_CODES)
    bits = pulse_pattern(PATTERN_BITS, EVEN_ONE, ODD_ONE)
    jobs = []
    for codes in CODE_SETS + [CHECK_CODES]:
        name = f"pulse_{codes['pre']}_{codes['main']}_{codes['post']}"
        jobs.append((corner, codes, Path(folder) / name, bits))
    with ProcessPoolExecutor(max_workers=min(workers, len(jobs))) as pool:
        results = list(pool.map(_pulse_job, jobs))
    failures = [message for _, message in results if message]
    if failures:
        raise BlocksError("pulse run failed: " + "; ".join(failures))
    results = [result for result, _ in results]
    return results[:len(CODE_SETS)], results[len(CODE_SETS):]


# Pulse figures

def _ui_means(record):
    """Mean pad level of every whole UI in the record, keyed by UI from t0."""
    pad = np.asarray(record["pad_mv"], dtype=float)
    per_ui = UI / record["dt_s"]
    first = (record["start_s"] - record["t0_s"]) / UI
    if abs(per_ui - round(per_ui)) > 1e-6 or abs(first - round(first)) > 1e-6:
        raise BlocksError("the record's grid is not a whole number of samples a UI from t0")
    per_ui, first = int(round(per_ui)), int(round(first))
    count = pad.size // per_ui
    return first + np.arange(count), pad[:count * per_ui].reshape(count, per_ui).mean(axis=1)


def _windows(record):
    ones = np.nonzero(record["bits"])[0]
    return [(int(n), int(n) + WINDOW_UI[0], int(n) + WINDOW_UI[1]) for n in ones]


def zero_level(record):
    """All-zero level of a run at every sample: a quadratic drift in time plus a 2-UI ripple.

    Both are fitted together to the samples outside every pulse window. Returns the slope of
    the drift in mV a UI at the middle of the windows, and the level in mV at each sample.
    """
    uis, _ = _ui_means(record)
    outside = np.ones(uis.size, dtype=bool)
    windows = _windows(record)
    for _, first, stop in windows:
        outside &= (uis < first) | (uis >= stop)
    if np.count_nonzero(outside) < 4 or len({int(ui) % 2 for ui in uis[outside]}) < 2:
        raise BlocksError("fewer than four UI of the all-zero level, or only one parity of them, "
                          "lie outside the pulse windows")

    per_ui = int(round(UI / record["dt_s"]))
    pad = np.asarray(record["pad_mv"], dtype=float)
    middle = np.mean([first for _, first, _ in windows])
    position = uis[0] + np.arange(pad.size) / per_ui - middle
    phase = np.arange(pad.size) % (2 * per_ui)
    columns = np.zeros((pad.size, 2 + 2 * per_ui))
    columns[:, 0] = position
    columns[:, 1] = position ** 2
    columns[np.arange(pad.size), 2 + phase] = 1.0
    quiet = np.repeat(outside, per_ui)
    quiet = np.concatenate((quiet, np.zeros(pad.size - quiet.size, dtype=bool)))
    solution = np.linalg.lstsq(columns[quiet], pad[quiet], rcond=None)[0]
    return float(solution[0]), columns @ solution


def check_settled_start(record):
    """The lead-in must hold steady over the first 4 UI of the data. Returns its change in mV."""
    uis, means = _ui_means(record)
    first_window = min(first for _, first, _ in _windows(record))
    if uis.size < 4 or uis[3] >= first_window:
        raise BlocksError("less than 4 UI of lead-in precede the first pulse window")
    pad = np.asarray(record["pad_mv"], dtype=float)
    peak = np.max(np.abs(pad - zero_level(record)[1]))
    early, late = means[0:2].mean(), means[2:4].mean()
    if abs(late - early) > SETTLED_START_SHARE * peak:
        raise BlocksError(f"the lead-in moves from {early:.2f} to {late:.2f} mV over its first "
                          f"4 UI, more than {SETTLED_START_SHARE:.1%} of the {peak:.0f} mV pulse, "
                          f"it has not settled")
    return float(late - early)


def unit_pulses(records):
    """Pad pulse per code unit of each tap for each parity, against each run's zero level.

    Returns {(tap, parity): array in mV} over WINDOW_UI, parity 0 for the even bit.
    """
    matrix = check_code_sets([record["codes"] for record in records])
    solved = {}
    for parity in (0, 1):
        rows = []
        for record in records:
            windows = [w for w in _windows(record) if w[0] % 2 == parity]
            if len(windows) != 1:
                raise BlocksError(f"a run holds {len(windows)} ones of parity {parity}, not one")
            _, first, stop = windows[0]
            uis, _ = _ui_means(record)
            if first < uis[0] or stop > uis[-1] + 1:
                raise BlocksError(f"the window from UI {first} to {stop} does not fit the data")
            per_ui = int(round(UI / record["dt_s"]))
            index = np.arange((first - uis[0]) * per_ui, (stop - uis[0]) * per_ui)
            pad = np.asarray(record["pad_mv"], dtype=float)
            rows.append(pad[index] - zero_level(record)[1][index])
        units = np.linalg.lstsq(matrix, np.array(rows), rcond=None)[0]
        for index, tap in enumerate(TAPS):
            solved[(tap, parity)] = units[index]
    return solved


def settle_ui(pulse, step_ui, share=SETTLE_SHARE):
    """Peak (signed) and the UI from the peak to the last sample beyond share of it."""
    pulse = np.asarray(pulse, dtype=float)
    peak_index = int(np.argmax(np.abs(pulse)))
    peak = float(pulse[peak_index])
    if peak == 0:
        raise BlocksError("the pulse is flat")
    last = int(np.nonzero(np.abs(pulse) > share * abs(peak))[0][-1])
    return peak, (last - peak_index) * step_ui, (pulse.size - 1 - last) * step_ui


def pulse_figures(records, checks=()):
    """Printed figures of the pulse runs. Fails if a pulse does not settle inside its window,
    or if a run's lead-in, the check runs' included, has not settled."""
    figures = {}
    for index, record in enumerate(records):
        figures[f"run{index}_start_drift_mv"] = check_settled_start(record)
        figures[f"run{index}_zero_level_slope_mv_per_ui"] = zero_level(record)[0]
    for index, record in enumerate(checks):
        figures[f"check{index}_start_drift_mv"] = check_settled_start(record)
    step_ui = GRID_STEP / UI
    for (tap, parity), pulse in unit_pulses(records).items():
        name = f"{tap}_{'even' if parity == 0 else 'odd'}"
        peak, settle, spare = settle_ui(pulse, step_ui)
        if spare < 2:
            raise BlocksError(f"the {name} pulse is still above {SETTLE_SHARE:.0%} of its peak "
                              f"{spare:.2f} UI before the end of its window")
        figures[f"{name}_peak_mv_per_unit"] = peak
        figures[f"{name}_settle_ui"] = settle
    return figures


# Duty-cycle parts

DUTY_FUNCTIONS = ("setup", "adjuster", "detector")


def duty_runs():
    """The duty-cycle runs, once they hold the functions that make the blocks data's parts."""
    try:
        from benches import dcc_runs
    except ImportError as error:
        raise BlocksError(f"the duty-cycle runs cannot be imported ({error}), so the adjuster "
                          f"and detector parts cannot be made") from None
    missing = [name for name in DUTY_FUNCTIONS if not hasattr(dcc_runs, name)]
    if missing:
        raise BlocksError("benches/dcc_runs.py has no " + ", ".join(missing) + ", so the "
                          "adjuster and detector parts cannot be made")
    return dcc_runs


def duty_parts(corner_name, folder):
    """Adjuster and detector parts of the blocks data (nominal devices) and their CPU seconds."""
    dcc_runs = duty_runs()
    folder = Path(folder)
    try:
        settings = dcc_runs.setup(corner_name, dcc_runs.CLOCK_CELLS)
        adjuster, adjuster_cpu = dcc_runs.adjuster(settings, folder / "adjuster")
        detector, detector_cpu = dcc_runs.detector(settings, folder / "detector", adjuster)
    except dcc_runs.DccError as error:
        raise BlocksError(f"duty-cycle run failed: {error}") from None
    return adjuster, detector, {"adjuster_cpu_s": adjuster_cpu, "detector_cpu_s": detector_cpu}


# Blocks data

def _finite_list(values, where, length=None):
    if not isinstance(values, list) or not values:
        raise BlocksError(f"{where} must be a non-empty list")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise BlocksError(f"{where} holds {value!r}, not a finite number")
    if length is not None and len(values) != length:
        raise BlocksError(f"{where} has {len(values)} values against {length}")
    return values


def _number(value, where):
    _finite_list([value], where)
    return value


def _keys(mapping, names, where):
    if not isinstance(mapping, dict):
        raise BlocksError(f"{where} must be an object")
    missing = [name for name in names if name not in mapping]
    if missing:
        raise BlocksError(f"{where} lacks " + ", ".join(missing))


def _check_run(run, where):
    _keys(run, ("codes", "dcc_code", "bits", "t0_s", "dt_s", "start_s", "pad_mv", "far_mv"), where)
    for name in ("t0_s", "dt_s", "start_s"):
        _number(run[name], f"{where}.{name}")
    if not run["dt_s"] > 0:
        raise BlocksError(f"{where}.dt_s must be positive")
    if run["dcc_code"] not in range(64) or isinstance(run["dcc_code"], bool):
        raise BlocksError(f"{where}.dcc_code must be an integer 0..63")
    bits = run["bits"]
    if not isinstance(bits, list) or not bits or any(bit not in (0, 1) or isinstance(bit, bool)
                                                     for bit in bits):
        raise BlocksError(f"{where}.bits must be a non-empty list of 0 and 1")
    pad = _finite_list(run["pad_mv"], f"{where}.pad_mv")
    _finite_list(run["far_mv"], f"{where}.far_mv", len(pad))


def check_blocks(data):
    """Raise BlocksError unless data holds every part of the blocks format, well formed."""
    _keys(data, ("format", "generated_by", "run", "corner", "vdd", "ui_s", "pulse_runs",
                 "adjuster", "detector"), "blocks data")
    if data["format"] != FORMAT:
        raise BlocksError(f"format is {data['format']!r}, not {FORMAT!r}")
    for name in ("generated_by", "run", "corner"):
        if not isinstance(data[name], str) or not data[name]:
            raise BlocksError(f"{name} must be a non-empty string")
    _number(data["vdd"], "vdd")
    _number(data["ui_s"], "ui_s")

    runs = data["pulse_runs"]
    if not isinstance(runs, list):
        raise BlocksError("pulse_runs must be a list")
    for index, run in enumerate(runs):
        _check_run(run, f"pulse_runs[{index}]")
    check_code_sets([run["codes"] for run in runs])

    # check runs, which older data lack
    checks = data.get("check_runs", [])
    if not isinstance(checks, list) or "check_runs" in data and not checks:
        raise BlocksError("check_runs must be a non-empty list")
    for index, run in enumerate(checks):
        _check_run(run, f"check_runs[{index}]")
        check_codes(run["codes"])

    adjuster = data["adjuster"]
    _keys(adjuster, ("input_pct", "codes", "duty_mux_pct", "duty_det_pct", "inputs"), "adjuster")
    _number(adjuster["input_pct"], "adjuster.input_pct")
    codes = _finite_list(adjuster["codes"], "adjuster.codes")
    if any(not isinstance(code, int) or not 0 <= code <= 63 for code in codes) or \
            any(b <= a for a, b in zip(codes, codes[1:])):
        raise BlocksError("adjuster.codes must be ascending integers 0..63")
    _finite_list(adjuster["duty_mux_pct"], "adjuster.duty_mux_pct", len(codes))
    _finite_list(adjuster["duty_det_pct"], "adjuster.duty_det_pct", len(codes))
    if not isinstance(adjuster["inputs"], list):
        raise BlocksError("adjuster.inputs must be a list")
    for index, entry in enumerate(adjuster["inputs"]):
        where = f"adjuster.inputs[{index}]"
        _keys(entry, ("input_pct", "code", "duty_mux_pct", "duty_det_pct"), where)
        for name in ("input_pct", "code", "duty_mux_pct", "duty_det_pct"):
            _number(entry[name], f"{where}.{name}")

    _keys(data["detector"], ("trip_pct",), "detector")
    _finite_list(data["detector"]["trip_pct"], "detector.trip_pct", 2)
    if "dc_levels_mv" in data:
        try:
            read_dc_levels(data["dc_levels_mv"])
        except ModelError as error:
            raise BlocksError(str(error)) from None
    if "setting" in data:
        _check_setting(data["setting"], "setting")
    return data


def blocks_data(corner, folder, command, workers=WORKERS):
    """Every part of one corner's blocks data. Returns (data, figures, costs of the runs)."""
    folder = Path(folder)
    adjuster, detector, duty_costs = duty_parts(corner["name"], folder / "dcc")
    try:
        levels, levels_cpu = tap_levels.code_law(corner, folder / "dc", workers)
    except (tap_levels.LevelError, spice.SpiceError) as error:
        raise BlocksError(str(error)) from None
    results, checks = pulse_runs(corner, folder, workers)
    records = [record for record, _ in results]
    check_records = [record for record, _ in checks]
    figures = pulse_figures(records, check_records)
    figures.update(duty_costs)
    figures["dc_levels_cpu_s"] = levels_cpu
    data = {
        "format": FORMAT,
        "generated_by": GENERATOR,
        "run": f"{command}, corner {corner['name']}, schematic",
        "corner": corner["name"],
        "vdd": corner["vdd"],
        "ui_s": UI,
        "pulse_runs": records,
        "check_runs": check_records,
        "adjuster": adjuster,
        "detector": detector,
        "dc_levels_mv": levels,
    }
    for key in ("res_scale", "cap_scale"):
        if corner.get(key) is not None:
            data[key] = corner[key]
    data["setting"] = run_setting(corner)
    return check_blocks(data), figures, [cost for _, cost in results + checks]


def blocks_text(data):
    """JSON text whose first line names the format, the generator and the run."""
    check_blocks(data)
    head = ("format", "generated_by", "run")
    lines = ["{" + ", ".join(f"{json.dumps(key)}: {json.dumps(data[key])}" for key in head) + ","]
    rest = [key for key in data if key not in head]
    for position, key in enumerate(rest):
        end = "," if position < len(rest) - 1 else ""
        if key in ("pulse_runs", "check_runs"):
            lines.append(f' "{key}": [')
            for index, run in enumerate(data[key]):
                lines.append("  " + json.dumps(run) + ("," if index < len(data[key]) - 1 else ""))
            lines.append(" ]" + end)
        else:
            lines.append(f" {json.dumps(key)}: {json.dumps(data[key])}{end}")
    text = "\n".join(lines + ["}"]) + "\n"
    if json.loads(text) != data:
        raise BlocksError("the JSON text does not read back as the data")
    return text


# Command line

def report(figures, costs):
    for index, cost in enumerate(costs):
        codes = (CODE_SETS + [CHECK_CODES])[index]
        name = f"run{index}" if index < len(CODE_SETS) else f"check{index - len(CODE_SETS)}"
        print(f"{name}_codes = {codes['pre']} {codes['main']} {codes['post']}")
        for key, value in cost.items():
            print(f"{name}_{key} = {value:.6g}")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    duty = sum(value for key, value in figures.items() if key.endswith("_cpu_s"))
    print(f"cpu_s = {sum(cost['cpu_s'] for cost in costs) + duty:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--out", type=Path, help="blocks data file to write")
    parser.add_argument("--folder", type=Path,
                        help="run folder (default build/model_blocks/CORNER)")
    parser.add_argument("--pulses-only", action="store_true",
                        help="make the pulse runs and print their figures, write no file")
    parser.add_argument("--workers", type=int, default=WORKERS)
    args = parser.parse_args(argv)
    if not args.pulses_only and not args.out and not os.environ.get("SIGNOFF_DIR"):
        parser.error("--out is needed unless --pulses-only is given")

    folder = args.folder or ROOT / "build" / "model_blocks" / args.corner
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        corner = corner_setup(args.corner, folder)
        command = f"{GENERATOR} --corner {corner['name']}"
        if os.environ.get("SIGNOFF_HEADER"):
            command = f"{GENERATOR} under signoff"
        if args.pulses_only:
            results, checks = pulse_runs(corner, folder, args.workers)
            report(pulse_figures([record for record, _ in results],
                                 [record for record, _ in checks]),
                   [cost for _, cost in results + checks])
            return 0
        data, figures, costs = blocks_data(corner, folder, command, args.workers)
        text = blocks_text(data)
    except (BlocksError, lane.LaneError, spice.SpiceError, measure.MeasureError) as error:
        print(f"model_blocks: {error}", file=sys.stderr)
        return 2
    report(figures, costs)
    if args.out:
        args.out.parent.mkdir(parents=True, exist_ok=True)
        args.out.write_text(text)
        print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
