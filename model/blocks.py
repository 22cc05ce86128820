"""Reader of the blocks data that the block runs write at each corner."""

import json
import math
import os
from dataclasses import dataclass

import numpy as np

FORMAT = "arkpeak-blocks-1"
TAPS = ("pre", "main", "post")
TAP_MAX = {"pre": 15, "main": 63, "post": 31}
MAX_TAP_UNITS = 63
DCC_MAX = 63

# A pulse needs enough samples a UI for the eye scans to mean anything
MIN_SAMPLES_PER_UI = 8


class ModelError(ValueError):
    """Blocks data, codes or arguments that the model cannot use."""


@dataclass(frozen=True)
class PulseRun:
    codes: dict
    dcc_code: int
    bits: np.ndarray
    t0_s: float
    dt_s: float
    start_s: float
    pad_mv: np.ndarray
    far_mv: np.ndarray

    @property
    def time_s(self):
        return self.start_s + self.dt_s * np.arange(self.pad_mv.size)


@dataclass(frozen=True)
class InputPoint:
    input_pct: float
    code: int
    duty_mux_pct: float
    duty_det_pct: float


@dataclass(frozen=True)
class Adjuster:
    input_pct: float
    codes: np.ndarray
    duty_mux_pct: np.ndarray
    duty_det_pct: np.ndarray
    inputs: tuple
    seed: object = None


@dataclass(frozen=True)
class Blocks:
    corner: str
    vdd: float
    ui_s: float
    run: str
    generated_by: str
    pulse_runs: tuple
    adjuster: Adjuster
    trip_pct: tuple
    source: str
    res_scale: object = None
    cap_scale: object = None
    dc_levels_mv: object = None
    check_runs: tuple = ()


# Field checks

def _field(table, key, where):
    if not isinstance(table, dict):
        raise ModelError(f"{where}: expected an object, got {type(table).__name__}")
    if key not in table:
        raise ModelError(f"{where}: missing key {key!r}")
    return table[key]


def _number(value, where, low=None, high=None, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ModelError(f"{where}: not a number ({value!r})")
    number = float(value)
    if not math.isfinite(number):
        raise ModelError(f"{where}: must be finite, got {value!r}")
    if positive and number <= 0:
        raise ModelError(f"{where}: must be positive, got {value!r}")
    if low is not None and number < low or high is not None and number > high:
        raise ModelError(f"{where}: {number:g} lies outside {low:g} to {high:g}")
    return number


def _integer(value, where, low, high):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise ModelError(f"{where}: must be an integer, got {value!r}")
    if not low <= value <= high:
        raise ModelError(f"{where}: {value} lies outside {low} to {high}")
    return int(value)


def _text(value, where):
    if not isinstance(value, str) or not value.strip():
        raise ModelError(f"{where}: must be a non-empty string, got {value!r}")
    return value


def _array(value, where, minimum=2):
    if not isinstance(value, (list, tuple, np.ndarray)):
        raise ModelError(f"{where}: expected a list of numbers, got {type(value).__name__}")
    items = list(value)
    for index, item in enumerate(items):
        if isinstance(item, bool) or not isinstance(item, (int, float, np.integer, np.floating)):
            raise ModelError(f"{where}[{index}]: not a number ({item!r})")
    array = np.asarray(items, dtype=float)
    if array.ndim != 1 or array.size < minimum:
        raise ModelError(f"{where}: expected at least {minimum} values, got {array.size}")
    bad = np.nonzero(~np.isfinite(array))[0]
    if bad.size:
        raise ModelError(f"{where}[{bad[0]}]: NaN or inf")
    return array


def tap_codes(codes, where="codes", exact_sum=None):
    """Validated {"pre", "main", "post"} codes. Other keys are ignored."""
    if not isinstance(codes, dict):
        raise ModelError(f"{where}: expected a dict of pre, main and post, got {type(codes).__name__}")
    result = {}
    for tap in TAPS:
        result[tap] = _integer(_field(codes, tap, where), f"{where}.{tap}", 0, TAP_MAX[tap])
    total = sum(result.values())
    if total > MAX_TAP_UNITS:
        raise ModelError(f"{where}: {result} sum to {total} units, above {MAX_TAP_UNITS}")
    if exact_sum is not None and total != exact_sum:
        raise ModelError(f"{where}: {result} sum to {total} units, not {exact_sum}")
    return result


# Sections

def _bits(value, where):
    if not isinstance(value, (list, tuple)) or not value:
        raise ModelError(f"{where}: expected a non-empty list of 0 and 1")
    for index, bit in enumerate(value):
        if isinstance(bit, bool) or bit not in (0, 1) or not isinstance(bit, (int, np.integer)):
            raise ModelError(f"{where}[{index}]: bits must be the integers 0 or 1, got {bit!r}")
    bits = np.asarray(value, dtype=np.uint8)
    if not bits.any():
        raise ModelError(f"{where}: no bit is 1, so the run carries no pulse")
    return bits


def _pulse_run(run, where, ui):
    codes = tap_codes(_field(run, "codes", where), f"{where}.codes", exact_sum=MAX_TAP_UNITS)
    dcc_code = _integer(_field(run, "dcc_code", where), f"{where}.dcc_code", 0, DCC_MAX)
    bits = _bits(_field(run, "bits", where), f"{where}.bits")
    t0 = _number(_field(run, "t0_s", where), f"{where}.t0_s")
    dt = _number(_field(run, "dt_s", where), f"{where}.dt_s", positive=True)
    start = _number(_field(run, "start_s", where), f"{where}.start_s")
    pad = _array(_field(run, "pad_mv", where), f"{where}.pad_mv")
    far = _array(_field(run, "far_mv", where), f"{where}.far_mv")
    if far.size != pad.size:
        raise ModelError(f"{where}: far_mv has {far.size} points against {pad.size} in pad_mv")
    if ui / dt < MIN_SAMPLES_PER_UI * (1 - 1e-9):
        raise ModelError(f"{where}: dt_s of {dt:g} s gives {ui / dt:.3g} samples a UI, "
                         f"at least {MIN_SAMPLES_PER_UI} are needed")

    # A run that carries its own time axis must sit on the stated grid
    if "t_s" in run:
        time = _array(run["t_s"], f"{where}.t_s")
        if time.size != pad.size:
            raise ModelError(f"{where}: t_s has {time.size} points against {pad.size} in pad_mv")
        grid = start + dt * np.arange(pad.size)
        worst = int(np.argmax(np.abs(time - grid)))
        if abs(time[worst] - grid[worst]) > 1e-3 * dt:
            raise ModelError(f"{where}: t_s is not the uniform grid start_s + k*dt_s "
                             f"(index {worst} is {time[worst]:.6g} s, the grid says {grid[worst]:.6g} s)")
    return PulseRun(codes, dcc_code, bits, t0, dt, start, pad, far)


def _adjuster(table, where):
    input_pct = _number(_field(table, "input_pct", where), f"{where}.input_pct", 0, 100)
    raw_codes = _field(table, "codes", where)
    if not isinstance(raw_codes, (list, tuple)) or len(raw_codes) < 2:
        raise ModelError(f"{where}.codes: expected a list of at least two codes")
    codes = np.array([_integer(code, f"{where}.codes[{index}]", 0, DCC_MAX)
                      for index, code in enumerate(raw_codes)])
    if np.any(np.diff(codes) <= 0):
        raise ModelError(f"{where}.codes: must be strictly ascending, got {codes.tolist()}")
    duty = {}
    for key in ("duty_mux_pct", "duty_det_pct"):
        duty[key] = _array(_field(table, key, where), f"{where}.{key}")
        if duty[key].size != codes.size:
            raise ModelError(f"{where}.{key}: {duty[key].size} values against {codes.size} codes")
        if np.any((duty[key] <= 0) | (duty[key] >= 100)):
            raise ModelError(f"{where}.{key}: a duty lies outside 0 to 100 %")

    raw_inputs = _field(table, "inputs", where)
    if not isinstance(raw_inputs, (list, tuple)):
        raise ModelError(f"{where}.inputs: expected a list")
    inputs = []
    for index, entry in enumerate(raw_inputs):
        place = f"{where}.inputs[{index}]"
        inputs.append(InputPoint(
            _number(_field(entry, "input_pct", place), f"{place}.input_pct", 0, 100),
            _integer(_field(entry, "code", place), f"{place}.code", 0, DCC_MAX),
            _number(_field(entry, "duty_mux_pct", place), f"{place}.duty_mux_pct", 0, 100),
            _number(_field(entry, "duty_det_pct", place), f"{place}.duty_det_pct", 0, 100)))
    return Adjuster(input_pct, codes, duty["duty_mux_pct"], duty["duty_det_pct"], tuple(inputs),
                    table.get("seed"))


def adjuster(table, where="adjuster"):
    """Validated adjuster section, from a dict or an Adjuster already checked."""
    if isinstance(table, Adjuster):
        return table
    return _adjuster(table, where)


def dc_levels(table, where="dc_levels_mv"):
    """Far-end level per unit of each tap against its code, from DC runs, as an array of
    every code from 1 to full.

    Each tap gives [code, level] pairs at ascending codes from 1 to its full code, the levels
    finite, non-zero and of one sign. Codes between them take the straight line."""
    if not isinstance(table, dict):
        raise ModelError(f"{where}: expected an object of pre, main and post levels")
    levels = {}
    for tap in TAPS:
        pairs = _field(table, tap, where)
        if not isinstance(pairs, (list, tuple)) or len(pairs) < 2 or any(
                not isinstance(pair, (list, tuple)) or len(pair) != 2 for pair in pairs):
            raise ModelError(f"{where}.{tap}: expected at least two [code, level] pairs")
        codes = np.array([_integer(pair[0], f"{where}.{tap}[{index}][0]", 1, TAP_MAX[tap])
                          for index, pair in enumerate(pairs)])
        values = _array([pair[1] for pair in pairs], f"{where}.{tap} levels")
        if np.any(np.diff(codes) <= 0) or codes[0] != 1 or codes[-1] != TAP_MAX[tap]:
            raise ModelError(f"{where}.{tap}: codes must ascend from 1 to {TAP_MAX[tap]}, got "
                             f"{codes.tolist()}")
        if not (np.all(values > 0) or np.all(values < 0)):
            raise ModelError(f"{where}.{tap}: levels must be non-zero and of one sign")
        levels[tap] = np.interp(np.arange(1, TAP_MAX[tap] + 1), codes, values)
    return levels


def trip_points(value, where="detector.trip_pct"):
    if not isinstance(value, (list, tuple, np.ndarray)) or len(value) != 2:
        raise ModelError(f"{where}: expected two trip points (chop low, chop high), got {value!r}")
    return tuple(_number(item, f"{where}[{index}]", 0, 100) for index, item in enumerate(value))


# Loading

def load(source):
    """Blocks data from a JSON file or a dict, checked in full. Raises ModelError."""
    if isinstance(source, Blocks):
        return source
    if isinstance(source, (str, os.PathLike)):
        name = os.fspath(source)
        try:
            with open(name, encoding="utf-8") as handle:
                table = json.load(handle)
        except OSError as error:
            raise ModelError(f"{name}: cannot read ({error.strerror})") from None
        except (json.JSONDecodeError, UnicodeDecodeError) as error:
            raise ModelError(f"{name}: not valid JSON ({error})") from None
    elif isinstance(source, dict):
        name, table = "blocks data", source
    else:
        raise ModelError(f"blocks data must be a path or a dict, got {type(source).__name__}")

    try:
        return _blocks(table, name)
    except ModelError as error:
        if name == "blocks data":
            raise
        raise ModelError(f"{name}: {error}") from None


def _blocks(table, name):
    if not isinstance(table, dict):
        raise ModelError(f"top level must be an object, got {type(table).__name__}")
    found = _field(table, "format", "top level")
    if found != FORMAT:
        raise ModelError(f"format is {found!r}, expected {FORMAT!r}")
    generated_by = _text(_field(table, "generated_by", "top level"), "generated_by")
    run = _text(_field(table, "run", "top level"), "run")
    corner = _text(_field(table, "corner", "top level"), "corner")
    vdd = _number(_field(table, "vdd", "top level"), "vdd", positive=True)
    ui = _number(_field(table, "ui_s", "top level"), "ui_s", positive=True)

    raw_runs = _field(table, "pulse_runs", "top level")
    if not isinstance(raw_runs, (list, tuple)) or len(raw_runs) < 3:
        raise ModelError("pulse_runs: at least three runs are needed")
    runs = tuple(_pulse_run(item, f"pulse_runs[{index}]", ui) for index, item in enumerate(raw_runs))
    matrix = np.array([[run.codes[tap] for tap in TAPS] for run in runs], dtype=float)
    if np.linalg.matrix_rank(matrix) < len(TAPS):
        raise ModelError("pulse_runs: the code sets are not linearly independent, so the "
                         "pre, main and post pulses cannot be told apart")

    # Runs that the solve leaves out, kept to check the model against
    raw_checks = table.get("check_runs", [])
    if not isinstance(raw_checks, (list, tuple)) or "check_runs" in table and not raw_checks:
        raise ModelError("check_runs: expected a non-empty list of runs")
    checks = tuple(_pulse_run(item, f"check_runs[{index}]", ui)
                   for index, item in enumerate(raw_checks))

    adjust = _adjuster(_field(table, "adjuster", "top level"), "adjuster")
    detector = _field(table, "detector", "top level")
    trip = trip_points(_field(detector, "trip_pct", "detector"))

    # Passive spread of the corner, when the runs state it
    scales = {key: _number(table[key], key, positive=True) if key in table else None
              for key in ("res_scale", "cap_scale")}
    law = dc_levels(table["dc_levels_mv"]) if "dc_levels_mv" in table else None
    return Blocks(corner, vdd, ui, run, generated_by, runs, adjust, trip, name, **scales,
                  dc_levels_mv=law, check_runs=checks)
