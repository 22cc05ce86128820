"""Far-end figures of the lane from ngspice waveforms: bit errors, eye and energy."""

from collections.abc import Mapping
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A waveform or argument that no figure can be taken from."""


# Input checks

def _trace(values, name, length=None):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: not numeric ({error})") from None
    if array.ndim != 1 or array.size < 2:
        raise MeasureError(f"{name}: expected a 1-D trace of at least 2 points, got shape {array.shape}")
    if length is not None and array.size != length:
        raise MeasureError(f"{name}: {array.size} points against {length} time points")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: contains NaN or inf at index {int(np.argmin(np.isfinite(array)))}")
    return array


def _time(values):
    t = _trace(values, "time")
    step = np.diff(t)
    if np.any(step <= 0):
        raise MeasureError(f"time: not strictly increasing at index {int(np.argmax(step <= 0)) + 1}")
    return t


def _positive(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: not a number ({value!r})") from None
    if not np.isfinite(number) or number <= 0:
        raise MeasureError(f"{name}: must be positive and finite, got {value!r}")
    return number


def _integer(value, name, minimum):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < minimum:
        raise MeasureError(f"{name}: must be an integer of at least {minimum}, got {value!r}")
    return int(value)


def _finite(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: not a number ({value!r})") from None
    if not np.isfinite(number):
        raise MeasureError(f"{name}: must be finite, got {value!r}")
    return number


def _bits(values):
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"sent_bits: expected a non-empty 1-D sequence, got shape {array.shape}")
    if not np.all((array == 0) | (array == 1)):
        raise MeasureError("sent_bits: values must be 0 or 1")
    return array.astype(np.uint8)


# Reading ngspice output

def _canonical(name):
    name = name.strip().lower()
    if name.endswith("#branch"):
        return f"i({name[:-len('#branch')]})"
    if name != "time" and "(" not in name:
        return f"v({name})"
    return name


def read_wrdata(path, required=(), min_rows=2):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of float arrays keyed by vector name in lower case, "time" included.
    Branch currents can be asked for as i(vname) or vname#branch, and node voltages as
    v(node) or node. Rows that repeat the previous time point are dropped (the last one is
    kept). Every required name must be present.
    """
    if isinstance(required, str):
        raise MeasureError(f"required must be a list of names, got the string {required!r}")
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file (did the simulation finish?)")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    header = lines[0].split()
    try:
        float(header[0])
    except ValueError:
        pass
    else:
        raise MeasureError(f"{path}: first line holds numbers, not names (set wr_vecnames)")
    names = [_canonical(name) for name in header]
    if names[0] != "time":
        raise MeasureError(f"{path}: first column is {header[0]!r}, expected time")
    if names.count("time") > 1:
        raise MeasureError(f"{path}: several time columns (set wr_singlescale)")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasureError(f"{path}: repeated vector names {repeated}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric: {line.strip()[:60]!r}") from None
        if len(row) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(row)} values for {len(names)} "
                               f"names (file cut short or garbled)")
        if not all(np.isfinite(row)):
            bad = names[int(np.argmin(np.isfinite(row)))]
            raise MeasureError(f"{path}: line {number} has NaN or inf in {bad}")
        rows.append(row)
    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least {min_rows} needed")

    table = np.array(rows)
    step = np.diff(table[:, 0])
    if np.any(step < 0):
        raise MeasureError(f"{path}: time goes backwards at line {int(np.argmax(step < 0)) + 3}")
    keep = np.append(step > 0, True)
    table = table[keep]

    data = {name: table[:, column].copy() for column, name in enumerate(names)}
    missing = [name for name in required if _canonical(name) not in data]
    if missing:
        raise MeasureError(f"{path}: missing vectors {missing}, found {names[1:]}")
    return data


def resample(t, v, dt):
    """Linear interpolation of v(t) onto t[0], t[0] + dt, ... up to t[-1]. Returns (t, v)."""
    t = _time(t)
    v = _trace(v, "v", t.size)
    dt = _positive(dt, "dt")
    if dt >= t[-1] - t[0]:
        raise MeasureError(f"dt of {dt:g} s is not below the span of {t[-1] - t[0]:g} s")
    grid = t[0] + dt * np.arange(int(np.floor((t[-1] - t[0]) / dt * (1 + 1e-12))) + 1)
    return grid, np.interp(grid, t, v)


# Bit alignment and comparison

@dataclass(frozen=True)
class Alignment:
    """Where the far end carries the sent bits.

    Bit n starts at t0 + latency + n*ui and is sampled at phase (a fraction of ui) into it.
    errors and bits are the decisions over the bits used to align.
    """
    latency: float
    phase: float
    ui: float
    t0: float
    errors: int
    bits: int

    @property
    def latency_ui(self):
        return self.latency / self.ui

    def bit_start(self, n):
        return self.t0 + self.latency + np.asarray(n) * self.ui


def _crossings(t, v):
    """Zero crossings of v by linear interpolation, as times."""
    positive = v > 0
    k = np.nonzero(positive[:-1] != positive[1:])[0]
    return t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def align_bits(t, vdiff, sent_bits, ui, t0=0.0, max_latency_ui=40.0, first_bit=0, n_bits=None,
               oversample=32):
    """Find the latency and sampling phase of the far end against the sent bits.

    vdiff is v(rxp) - v(rxn) and a sent one must be positive, so an inverted lane never
    aligns cleanly. Sent bit n leaves over t0 + n*ui. Every sampling offset from 0 to
    max_latency_ui + 1 UI is tried in steps of ui/oversample, and the one with the fewest
    sign errors wins, ties going to the largest inner opening. Bits from first_bit on are
    used, n_bits of them or all that fit. The latency comes from the mean zero crossing
    around that offset, so it is not tied to whole UI. Returns an Alignment with latency in
    s and phase in UI.
    """
    t = _time(t)
    vdiff = _trace(vdiff, "vdiff", t.size)
    bits = _bits(sent_bits)
    ui = _positive(ui, "ui")
    t0 = _finite(t0, "t0")
    max_latency_ui = _positive(max_latency_ui, "max_latency_ui")
    oversample = _integer(oversample, "oversample", 4)
    first_bit = _integer(first_bit, "first_bit", 0)

    # Bits that every offset can see
    offsets = int(np.ceil((max_latency_ui + 1) * oversample))
    dt = ui / oversample
    if t0 + first_bit * ui < t[0]:
        raise MeasureError(f"bit {first_bit} leaves at {t0 + first_bit * ui:g} s, before the data starts")
    last_time = t0 + (offsets - 1) * dt
    end_bit = min(bits.size, int(np.floor((t[-1] - last_time) / ui + 1e-9)) + 1)
    if n_bits is not None:
        wanted = first_bit + _integer(n_bits, "n_bits", 1)
        if wanted > end_bit:
            raise MeasureError(f"bits {first_bit} to {wanted - 1} do not fit the data for a latency "
                               f"up to {max_latency_ui:g} UI (last is {end_bit - 1})")
        end_bit = wanted
    count = end_bit - first_bit
    if count < 16:
        raise MeasureError(f"only {max(count, 0)} bits fit the data for a latency up to "
                           f"{max_latency_ui:g} UI, at least 16 needed")
    window = bits[first_bit:end_bit]
    if window.all() or not window.any():
        raise MeasureError("the bits used to align hold a single level")

    # Sign errors and inner opening at every offset
    grid = t0 + dt * np.arange(offsets + (end_bit - 1) * oversample)
    samples = np.interp(grid, t, vdiff)
    index = np.arange(offsets)[:, None] + np.arange(first_bit, end_bit)[None, :] * oversample
    values = samples[index]
    errors = np.count_nonzero((values > 0) != window.astype(bool), axis=1)
    ones = window.astype(bool)
    opening = values[:, ones].min(axis=1) - values[:, ~ones].max(axis=1)

    # Take the middle of the tied offsets, because a flat eye top ties over many of them
    fewest = errors.min()
    candidates = np.nonzero(errors == fewest)[0]
    top = np.isclose(opening[candidates], opening[candidates].max(), rtol=0, atol=1e-9)
    best = candidates[top][np.count_nonzero(top) // 2]

    # A repeating pattern can align at two offsets
    far = np.abs(np.arange(offsets) - best) >= 2 * oversample
    if fewest < count // 4 and far.any() and errors[far].min() == fewest:
        raise MeasureError("two latencies fit the bits equally well (keep max_latency_ui below "
                           "the pattern period)")

    # Latency from the mean crossing position, taken on the circle
    sample_time = t0 + best * dt
    start = sample_time + (first_bit - 1) * ui
    stop = sample_time + (end_bit - 1) * ui
    crossings = _crossings(t, vdiff)
    crossings = crossings[(crossings > start) & (crossings < stop)]
    if crossings.size == 0:
        raise MeasureError("vdiff never crosses zero over the aligned bits")
    angle = 2 * np.pi * (((crossings - sample_time) / ui) % 1.0)
    mean_crossing = (np.angle(np.mean(np.exp(1j * angle))) / (2 * np.pi)) % 1.0
    phase = (1.0 - mean_crossing) % 1.0

    return Alignment(latency=float(best * dt - phase * ui), phase=float(phase), ui=ui, t0=t0,
                     errors=int(fewest), bits=int(count))


def _compared(t, sent_bits, ui, alignment, first_bit, n_bits):
    """Indices of the compared bits. Each needs its UI and half a UI either side in the data."""
    if not isinstance(alignment, Alignment):
        raise MeasureError(f"alignment must come from align_bits, got {type(alignment).__name__}")
    if not np.isclose(_positive(ui, "ui"), alignment.ui, rtol=1e-9, atol=0):
        raise MeasureError(f"ui of {ui:g} s differs from the alignment's {alignment.ui:g} s")
    first = _integer(first_bit, "first_bit", 0)
    ui = alignment.ui
    low = int(np.ceil((t[0] - alignment.bit_start(0)) / ui + 0.5 - 1e-9))
    high = int(np.floor((t[-1] - alignment.bit_start(0)) / ui - 1.5 + 1e-9))

    if n_bits is None:
        last = min(high, sent_bits.size - 1)
    else:
        last = first + _integer(n_bits, "n_bits", 1) - 1
        if last >= sent_bits.size:
            raise MeasureError(f"window ends at bit {last}, only {sent_bits.size} bits were sent")
        if last > high:
            raise MeasureError(f"window ends at bit {last}, the data covers bits up to {high}")
    if first < low:
        raise MeasureError(f"window starts at bit {first}, the data covers bits from {low}")
    if last < first:
        raise MeasureError(f"no bit from {first} on fits the data (last is {high})")
    return np.arange(first, last + 1)


def _eye_inputs(t, vdiff, sent_bits, ui, alignment, first_bit, n_bits):
    t = _time(t)
    vdiff = _trace(vdiff, "vdiff", t.size)
    bits = _bits(sent_bits)
    n = _compared(t, bits, ui, alignment, first_bit, n_bits)
    return t, vdiff, bits[n].astype(bool), n


def _eye_bits(expected):
    if expected.all() or not expected.any():
        raise MeasureError("the compared bits hold a single level, the eye is undefined")


def compare_bits(t, vdiff, sent_bits, ui, alignment, first_bit, n_bits=None):
    """Decide each bit by the sign of vdiff at the aligned phase and count the errors.

    Bits first_bit to first_bit + n_bits - 1 are compared (all that fit the data when n_bits
    is None). ui must be the one that was aligned with. A sample at exactly zero counts as a
    zero. Returns (errors, bits compared).
    """
    t, vdiff, expected, n = _eye_inputs(t, vdiff, sent_bits, ui, alignment, first_bit, n_bits)
    samples = np.interp(alignment.bit_start(n + alignment.phase), t, vdiff)
    return int(np.count_nonzero((samples > 0) != expected)), int(n.size)


def _phase_scan(t, vdiff, alignment, n, start, stop, steps):
    phases = np.linspace(start, stop, steps, endpoint=False)
    times = alignment.bit_start(n[None, :] + phases[:, None])
    return phases, np.interp(times, t, vdiff)


def eye_height_mv(t, vdiff, sent_bits, ui, alignment, first_bit, n_bits=None, steps=128):
    """Inner eye height in mV of vdiff, negative when the eye is closed.

    The opening is the smallest sample of a sent one minus the largest of a sent zero over
    the compared bits (chosen as in compare_bits). Phases across the UI are tried in
    steps of 1/steps UI and the largest opening is returned.
    """
    t, vdiff, expected, n = _eye_inputs(t, vdiff, sent_bits, ui, alignment, first_bit, n_bits)
    _eye_bits(expected)
    _, samples = _phase_scan(t, vdiff, alignment, n, 0.0, 1.0, _integer(steps, "steps", 8))
    opening = samples[:, expected].min(axis=1) - samples[:, ~expected].max(axis=1)
    return float(opening.max() * 1e3)


def eye_width_ui(t, vdiff, sent_bits, ui, alignment, first_bit, n_bits=None, steps=256):
    """Eye width at zero differential in UI, 0 when no phase decides every bit.

    The phases over which every compared bit has the sign of its sent value are found on
    a grid first. The edges are then taken from the crossings of vdiff nearest each
    sample, which are interpolated between the time points.
    """
    t, vdiff, expected, n = _eye_inputs(t, vdiff, sent_bits, ui, alignment, first_bit, n_bits)
    _eye_bits(expected)

    # Open phases on a grid, wide enough for skewed crossings
    phases, samples = _phase_scan(t, vdiff, alignment, n, -0.5, 1.5, 2 * _integer(steps, "steps", 8))
    correct = np.all((samples > 0) == expected[None, :], axis=1)
    if not correct.any():
        return 0.0
    edges = np.diff(np.concatenate(([0], correct.astype(int), [0])))
    starts, stops = np.nonzero(edges == 1)[0], np.nonzero(edges == -1)[0]
    widest = np.argmax(stops - starts)
    centre = 0.5 * (phases[starts[widest]] + phases[stops[widest] - 1])

    # Exact edges from the crossings either side of each sample
    crossings = np.concatenate(([-np.inf], _crossings(t, vdiff), [np.inf]))
    after = np.searchsorted(crossings, alignment.bit_start(n + centre))
    left = (crossings[after - 1] - alignment.bit_start(n)) / alignment.ui
    right = (crossings[after] - alignment.bit_start(n)) / alignment.ui
    return float(max(right.min() - left.max(), 0.0))


@dataclass(frozen=True)
class PatternEye:
    height_mv: float
    lowest_one_mv: float
    highest_zero_mv: float


def pattern_eye(t, vdiff, sent_bits, ui, alignment, top, bottom):
    """Worst-pattern eye in mV at the aligned phase: the lowest sample of a one of the top
    pattern less the highest sample of a zero of the bottom pattern.

    top and bottom are (first bit, bit count) of each pattern in sent_bits, and each must
    hold a bit of its own level.
    """
    t = _time(t)
    vdiff = _trace(vdiff, "vdiff", t.size)
    bits = _bits(sent_bits)
    picked = {}
    for name, span, level in (("top", top, 1), ("bottom", bottom, 0)):
        try:
            first, count = span
        except (TypeError, ValueError):
            raise MeasureError(f"{name}: expected (first bit, bit count), got {span!r}") from None
        n = _compared(t, bits, ui, alignment, first, count)
        n = n[bits[n] == level]
        if n.size == 0:
            raise MeasureError(f"the {name} pattern holds no {level}")
        picked[name] = np.interp(alignment.bit_start(n + alignment.phase), t, vdiff)
    low, high = float(picked["top"].min()), float(picked["bottom"].max())
    return PatternEye((low - high) * 1e3, low * 1e3, high * 1e3)


# Windows

def _window(t, t_start, t_stop):
    t_start = _finite(t_start, "t_start")
    t_stop = _finite(t_stop, "t_stop")
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise MeasureError(f"window {t_start:g} to {t_stop:g} s is not inside the data "
                           f"({t[0]:g} to {t[-1]:g} s) or is empty")
    return t_start, t_stop


def _clip(t, values, t_start, t_stop):
    """A trace over the window, with its ends interpolated at t_start and t_stop."""
    inside = (t > t_start) & (t < t_stop)
    return np.concatenate(([np.interp(t_start, t, values)], values[inside],
                           [np.interp(t_stop, t, values)]))


# Energy

def energy_pj_bit(t, power_traces, t_start, t_stop, bit_rate):
    """Energy per bit in pJ from the mean summed power over t_start to t_stop.

    Each trace is a power in W, positive when the source delivers it. ngspice gives a
    source that delivers current a negative branch current, so a supply trace is
    -v(node) * i(vsource). Traces may be a dict (names appear in errors) or a list. Any
    trace whose mean over the window is negative is rejected as a sign slip.
    """
    t = _time(t)
    if isinstance(power_traces, Mapping):
        named = list(power_traces.items())
    else:
        try:
            named = [(f"trace {index}", trace) for index, trace in enumerate(power_traces)]
        except TypeError:
            raise MeasureError("power_traces must be a dict or a list of traces") from None
    if not named:
        raise MeasureError("power_traces is empty")
    bit_rate = _positive(bit_rate, "bit_rate")
    t_start, t_stop = _window(t, t_start, t_stop)

    window = _clip(t, t, t_start, t_stop)
    total = 0.0
    for name, trace in named:
        clipped = _clip(t, _trace(trace, str(name), t.size), t_start, t_stop)
        mean = np.sum(0.5 * (clipped[1:] + clipped[:-1]) * np.diff(window)) / (t_stop - t_start)
        if mean < 0:
            raise MeasureError(f"{name}: mean power {mean * 1e3:.4g} mW is negative, "
                               f"check the sign of the current")
        total += mean
    return float(total / bit_rate * 1e12)


# Operating point over a window

def window_extremes(t, v, t_start, t_stop):
    """Lowest and highest value of a trace over t_start to t_stop, edges interpolated."""
    t = _time(t)
    t_start, t_stop = _window(t, t_start, t_stop)
    values = _clip(t, _trace(v, "trace", t.size), t_start, t_stop)
    return float(values.min()), float(values.max())
