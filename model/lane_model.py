"""Far-end pulses per code unit from the transistor pulse runs, and the eyes they give."""

import math
from dataclasses import dataclass

import numpy as np

from benches import lane, measure, prbs, spice
from model import blocks, channel
from model.blocks import MAX_TAP_UNITS, TAP_MAX, TAPS, ModelError

# The lane's own window, so that model and lane eyes mean the same thing
LEAD_IN_BITS = lane.LEAD_IN_BITS
COMPARED_BITS = lane.COMPARED_BITS
MAX_LATENCY_UI = lane.MAX_LATENCY_UI

# Pad pulse window, in UI from the time its bit leaves d8. A bit reaches the pad about
# 13.5 UI later, and the window only has to hold the driver's current, because the pad
# admittance rebuilds the rest of the pulse.
PULSE_WINDOW_UI = (11, 31)

# All-zero level: a clk8 ripple, plus a quadratic drift of each run that is left over from
# its start-up and belongs to no pulse
LEVEL_PERIOD_UI = 2
DRIFT_ORDER = 2

# The skin branches leave a far-end tail of about 1e-3 of the peak at 4 ns, so the far-end
# pulses are kept far longer than the pad pulses.
FAR_SPAN_S = 64e-9

PHASE_STEPS = 128

# Bits of the word that the lane bench holds on d8 before its data
HISTORY_BITS = 8

# Bits before a pulse run's data whose far-end tails the agreement figure takes off
START_UP_BITS = 32

# Fits of a run's pad with the tails beyond the windows taken off
TAIL_PASSES = 3

# Driver side of the pad, per side: the on-die termination and the pad with its ESD
DRIVER_TERMINATION = 50.0
PAD_CAPACITANCE = 150e-15


@dataclass(frozen=True)
class Eye:
    height_mv: float
    width_ui: float


def fom(eye_height_mv):
    """Partner's figure: offset binary in 2 mV steps, 128 + floor(eye / 2), clipped to 0..255."""
    if isinstance(eye_height_mv, bool) or not isinstance(eye_height_mv, (int, float, np.integer,
                                                                         np.floating)):
        raise ModelError(f"eye height must be a number, got {eye_height_mv!r}")
    value = float(eye_height_mv)
    if not math.isfinite(value):
        raise ModelError(f"eye height must be finite, got {eye_height_mv!r}")
    return int(min(255, max(0, 128 + math.floor(value / 2))))


def code_weights(levels=None):
    """Weight of every code of each tap, indexed by code, in units of the tap's full-code unit.

    A DAC unit carries more current at low codes, where its tail sits higher. Given the DC
    far-end levels per unit at codes 1 to full, code c weighs c * level(c) / level(full), so
    the per-unit pulses are those at full code. Without them a code weighs itself.
    """
    weights = {}
    for tap in TAPS:
        weight = np.arange(TAP_MAX[tap] + 1, dtype=float)
        if levels is not None:
            law = np.asarray(levels[tap], dtype=float)
            weight[1:] *= law / law[-1]
        weights[tap] = weight
    return weights


def tap_weights(levels):
    """Deviation of the pre and post taps from main per code unit, in %.

    levels holds the settled far-end level per unit of pre, main and post in mV. Pre and post
    cross to the opposite outputs, so each is weighed by minus its level over main's, and a
    tap of the wrong polarity reads near -200 %. Returns pre_pct, post_pct and largest_pct,
    the larger of the two in magnitude with its sign.
    """
    if not isinstance(levels, dict):
        raise ModelError(f"tap levels must be a dict of pre, main and post, got {levels!r}")
    values = {}
    for tap in TAPS:
        if tap not in levels:
            raise ModelError(f"tap levels lack {tap}")
        value = levels[tap]
        if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)) \
                or not math.isfinite(value):
            raise ModelError(f"tap level of {tap} is {value!r}, not a finite number")
        values[tap] = float(value)
    if values["main"] == 0:
        raise ModelError("the main tap's level is zero, so no tap can be weighed against it")
    deviation = {f"{tap}_pct": (-values[tap] / values["main"] - 1) * 100 for tap in ("pre", "post")}
    deviation["largest_pct"] = max(deviation.values(), key=abs)
    return deviation


def _bits(bits):
    array = np.asarray(bits)
    if array.ndim != 1 or array.size == 0 or not np.all((array == 0) | (array == 1)):
        raise ModelError("bits must be a non-empty 1-D sequence of 0 and 1")
    return array.astype(np.uint8)


def _samples_per_ui(ui, runs):
    ratio = max(ui / run.dt_s for run in runs)
    nearest = round(ratio)
    return nearest if abs(ratio - nearest) < 1e-6 * ratio else math.ceil(ratio)


def _longest_open(margin, steps):
    """Length in UI of the longest stretch where margin > 0, edges interpolated."""
    open_ = margin > 0
    if not open_.any():
        return 0.0
    edges = np.diff(np.concatenate(([0], open_.astype(int), [0])))
    starts, stops = np.nonzero(edges == 1)[0], np.nonzero(edges == -1)[0] - 1
    best = 0.0
    for first, last in zip(starts, stops):
        left = float(first)
        if first > 0:
            left = first - margin[first] / (margin[first] - margin[first - 1])
        right = float(last)
        if last < margin.size - 1:
            right = last + margin[last] / (margin[last] - margin[last + 1])
        best = max(best, (right - left) / steps)
    return float(best)


@dataclass(frozen=True)
class Bench:
    """What lies around the pad: the transfer to the far end and the pad's admittance to
    ground per side. Without an admittance the pad pulses end with their window."""

    transfer: object
    pad_admittance: object = None


def lane_bench(data):
    """The lane bench's channel and far end, and its pad at the corner's passive spread."""
    scales = {}
    for key in ("res_scale", "cap_scale"):
        value = getattr(data, key)
        if value is None:
            if data.corner not in spice.CORNERS:
                raise ModelError(f"corner {data.corner!r} is not in the corner table and the "
                                 f"blocks data gives no {key}")
            value = spice.CORNERS[data.corner][key]
        scales[key] = value

    def pad_admittance(frequency):
        omega = 2 * math.pi * np.asarray(frequency, dtype=float)
        return (1 / (DRIVER_TERMINATION * scales["res_scale"])
                + 1j * omega * PAD_CAPACITANCE * scales["cap_scale"]
                + channel.input_admittance(frequency))

    return Bench(channel.far_end_transfer, pad_admittance)


@dataclass(frozen=True)
class _PadFit:
    level_mv: np.ndarray       # one period of the all-zero level, from t0, at the run's end
    pulses_mv: dict            # parity -> windowed pad pulse of that run's codes
    residual_pct: float


class LaneModel:
    """Superposition of per-unit pulses of pre, main and post, for even and odd bits."""

    def __init__(self, data, bench=None):
        self.data = blocks.load(data)
        self.bench = bench or lane_bench(self.data)
        self._weights = code_weights(self.data.dc_levels_mv)
        runs = self.data.pulse_runs
        self.ui_s = self.data.ui_s
        self.samples_per_ui = _samples_per_ui(self.ui_s, runs)
        self.dt_s = self.ui_s / self.samples_per_ui
        self.t0_s = runs[0].t0_s
        self.pulse_offset_s = PULSE_WINDOW_UI[0] * self.ui_s

        # The ripple is locked to the clock, so every run must start its bits at the same phase
        for index, run in enumerate(runs):
            periods = (run.t0_s - self.t0_s) / (LEVEL_PERIOD_UI * self.ui_s)
            if abs(periods - round(periods)) * LEVEL_PERIOD_UI * self.samples_per_ui > 0.01:
                raise ModelError(f"pulse_runs[{index}]: t0_s differs from the first run's by "
                                 f"{periods:.4g} periods of {LEVEL_PERIOD_UI} UI, not a whole number")

        self._points = 1 << math.ceil(math.log2(FAR_SPAN_S / self.dt_s))
        self._frequency = np.fft.rfftfreq(self._points, self.dt_s)
        self._admittance = None
        if self.bench.pad_admittance is not None:
            self._admittance = self.bench.pad_admittance(self._frequency)
        self._fits = [self._fit_pad(run, index) for index, run in enumerate(runs)]
        self._codes_matrix = np.array([self._code_vector(run.codes) for run in runs])
        self._solve_units()
        self._far_end()
        self._waves = {}
        self._default_bits = prbs.prbs7(LEAD_IN_BITS + COMPARED_BITS)

    # Pad pulses of each run

    def _grid(self, run, values):
        """Run samples on the model grid t0 + k*dt. Returns (k, values)."""
        time = run.time_s
        first = math.ceil((time[0] - run.t0_s) / self.dt_s - 1e-9)
        last = math.floor((time[-1] - run.t0_s) / self.dt_s + 1e-9)
        k = np.arange(first, last + 1)
        return k, np.interp(run.t0_s + k * self.dt_s, time, values)

    def _extend(self, pulses):
        """Spectra of pad pulses from their windows out to FAR_SPAN_S.

        The channel's input impedance settles over nanoseconds, so a pad pulse has a slow
        tail that its window cuts off. The driver's current is short, so the current that
        the window implies is cut instead, and the pad admittance rebuilds the tail and the
        reflections. Without an admittance the pulses end with their window.
        """
        spectrum = np.fft.rfft(pulses, self._points)
        if self._admittance is None:
            return spectrum
        current = np.fft.irfft(spectrum * self._admittance, self._points)
        current[..., pulses.shape[-1]:] = 0.0
        return np.fft.rfft(current, self._points) / self._admittance

    def _fit_pad(self, run, index):
        """Split a run's pad waveform into its all-zero level and a pulse per parity.

        The tails that run past the windows are taken off the run and the fit repeated,
        because the level would otherwise take them up.
        """
        S = self.samples_per_ui
        k, y = self._grid(run, run.pad_mv)
        ones = np.nonzero(run.bits)[0]
        tails = np.zeros_like(y)
        span = (PULSE_WINDOW_UI[1] - PULSE_WINDOW_UI[0]) * S
        for _ in range(TAIL_PASSES if self._admittance is not None else 1):
            fit = self._fit_window(k, y - tails, ones, index)
            tails[:] = 0.0
            for parity, pulse in fit.pulses_mv.items():
                tail = np.fft.irfft(self._extend(pulse), self._points)[span:]
                for n in ones[ones % 2 == parity]:
                    offset = k - (n + PULSE_WINDOW_UI[0]) * S - span
                    inside = (offset >= 0) & (offset < tail.size)
                    tails[inside] += tail[offset[inside]]
        return fit

    def _fit_window(self, k, y, ones, index):
        """Level, drift and windowed pulses of one run.

        Every sample is the all-zero level plus the pulses of the ones whose windows hold
        it. A whole number of samples a UI makes each sub-UI phase its own small least
        squares problem.
        """
        S = self.samples_per_ui
        first, stop = PULSE_WINDOW_UI
        span, period = stop - first, LEVEL_PERIOD_UI
        parities = sorted({int(n % 2) for n in ones})
        nuisance = period + DRIFT_ORDER
        columns = nuisance + span * len(parities)
        position = (k - k[-1]) / max(k[-1] - k[0], 1)

        level = np.zeros(period * S)
        pulses = {q: np.zeros(span * S) for q in parities}
        fitted = np.empty_like(y)
        for phase in range(S):
            rows = np.nonzero(k % S == phase)[0]
            ui_index = (k[rows] - phase) // S
            matrix = np.zeros((rows.size, columns))
            matrix[np.arange(rows.size), ui_index % period] = 1.0
            for order in range(DRIFT_ORDER):
                matrix[:, period + order] = position[rows] ** (order + 1)
            for n in ones:
                offset = ui_index - n - first
                inside = np.nonzero((offset >= 0) & (offset < span))[0]
                matrix[inside, nuisance + parities.index(n % 2) * span + offset[inside]] += 1.0
            solution, _, rank, _ = np.linalg.lstsq(matrix, y[rows], rcond=None)
            if rank < columns:
                raise ModelError(
                    f"pulse_runs[{index}]: its bits and span do not separate the pulses from "
                    f"the all-zero level. Each pulse needs {first} to {stop} UI after its bit "
                    f"inside the data, windows of even and odd ones must not overlap, and at "
                    f"least {nuisance} UIs of both parities must lie outside every window")
            level[phase::S] = solution[:period]
            for position_index, q in enumerate(parities):
                start = nuisance + position_index * span
                pulses[q][phase::S] = solution[start:start + span]
            fitted[rows] = matrix @ solution

        peak = max(np.max(np.abs(pulse)) for pulse in pulses.values())
        if peak == 0:
            raise ModelError(f"pulse_runs[{index}]: the pad pulse is zero")
        residual = float(np.sqrt(np.mean((fitted - y) ** 2)) / peak * 100)
        return _PadFit(level, pulses, residual)

    def _solve_units(self):
        """Pad pulses and all-zero level per code unit of each tap, from the runs' code sets."""
        span = (PULSE_WINDOW_UI[1] - PULSE_WINDOW_UI[0]) * self.samples_per_ui
        self.pad_unit = np.zeros((2, len(TAPS), span))
        for parity, name in ((0, "even"), (1, "odd")):
            which = [r for r, fit in enumerate(self._fits) if parity in fit.pulses_mv]
            matrix = self._codes_matrix[which]
            if matrix.shape[0] == 0 or np.linalg.matrix_rank(matrix) < len(TAPS):
                raise ModelError(f"the runs that send {name} bits have code sets of rank "
                                 f"{np.linalg.matrix_rank(matrix) if which else 0}, "
                                 f"three independent ones are needed")
            pulses = np.array([self._fits[r].pulses_mv[parity] for r in which])
            self.pad_unit[parity] = np.linalg.lstsq(matrix, pulses, rcond=None)[0]
        levels = np.array([fit.level_mv for fit in self._fits])
        self.pad_level_unit = np.linalg.lstsq(self._codes_matrix, levels, rcond=None)[0]

    def _far_end(self):
        """Pad to far end through the loaded channel, T(f) = 1 / (A + B / Z_L)."""
        pad = self._extend(self.pad_unit)
        self.pad_full_unit = np.fft.irfft(pad, self._points)
        self.far_unit = np.fft.irfft(pad * self.bench.transfer(self._frequency), self._points)

        # The all-zero level is periodic, so each of its harmonics goes through on its own.
        # Its mean in a run still carries the run's start-up, so the mean is taken from the
        # pulses instead: a differential driver without offset sits at minus half of what
        # all ones would give.
        points = LEVEL_PERIOD_UI * self.samples_per_ui
        transfer = self.bench.transfer(np.fft.rfftfreq(points, self.dt_s))
        ripple = self.pad_level_unit - self.pad_level_unit.mean(axis=1, keepdims=True)
        all_ones = self.far_unit.sum(axis=(0, 2)) / (2 * self.samples_per_ui)
        self.far_level_unit = (np.fft.irfft(np.fft.rfft(ripple) * transfer, points)
                               - all_ones[:, None] / 2)

    # Codes and waveforms

    def _code_vector(self, codes):
        checked = blocks.tap_codes(codes)
        return np.array([self._weights[tap][checked[tap]] for tap in TAPS])

    def pulse(self, codes, parity, side="far"):
        """Pulse of one bit of the given parity, (t_s from the bit leaving d8, v_mv)."""
        if parity not in (0, 1):
            raise ModelError(f"parity must be 0 (even) or 1 (odd), got {parity!r}")
        units = {"far": self.far_unit, "pad": self.pad_full_unit}.get(side)
        if units is None:
            raise ModelError(f"side must be 'far' or 'pad', got {side!r}")
        v_mv = self._code_vector(codes) @ units[parity]
        return self.pulse_offset_s + self.dt_s * np.arange(v_mv.size), v_mv

    def _unit_waves(self, bits, history):
        """Far-end waveform per code unit of each tap over the bits, on the model grid.

        The grid starts at t0 or at the first window, whichever is earlier.
        """
        key = (bits.tobytes(), history.tobytes())
        if key not in self._waves:
            S = self.samples_per_ui
            first = min(0, PULSE_WINDOW_UI[0]) * S
            reach = self.far_unit.shape[2]
            length = (bits.size + MAX_LATENCY_UI + 2) * S - first
            k = first + np.arange(length)
            waves = self.far_level_unit[:, k % (LEVEL_PERIOD_UI * S)].copy()

            # Earlier bits, as far back as a far-end pulse reaches, then the bits themselves
            earliest = -(reach // S + PULSE_WINDOW_UI[0] + 1)
            for n in range(earliest, bits.size):
                if not (bits[n] if n >= 0 else history[n % history.size]):
                    continue
                start = (n + PULSE_WINDOW_UI[0]) * S - first
                skip = max(0, -start)
                count = min(length - start - skip, reach - skip)
                if count > 0:
                    waves[:, start + skip:start + skip + count] += \
                        self.far_unit[n % 2, :, skip:skip + count]

            if len(self._waves) >= 8:
                self._waves.pop(next(iter(self._waves)))
            self._waves[key] = (self.t0_s + k * self.dt_s, waves)
        return self._waves[key]

    def waveform(self, codes, bits, history=None):
        """Far-end differential (t_s, v_mv) over the bits.

        Before bits[0] the history is sent over and over, its last bit just before bits[0],
        and after the last bit zeros are sent. The default history is the first word of the
        bits, because the lane bench holds its d8 flops at that word until the data starts.
        """
        vector = self._code_vector(codes)
        bits = _bits(bits)
        history = bits[:HISTORY_BITS] if history is None else _bits(history)
        t_s, waves = self._unit_waves(bits, history)
        return t_s, vector @ waves

    # Eyes

    def eye(self, codes, bits=None, first_bit=LEAD_IN_BITS, n_bits=COMPARED_BITS, history=None):
        """PRBS eye at the far end, measured exactly as the lane measures its own."""
        bits = self._default_bits if bits is None else _bits(bits)
        t_s, v, alignment = self.aligned(codes, bits, first_bit, n_bits, history)
        window = dict(first_bit=first_bit, n_bits=n_bits)
        try:
            height = measure.eye_height_mv(t_s, v, bits, self.ui_s, alignment, **window)
            width = measure.eye_width_ui(t_s, v, bits, self.ui_s, alignment, **window)
        except measure.MeasureError as error:
            raise ModelError(f"eye at {blocks.tap_codes(codes)}: {error}") from None
        return Eye(height, width)

    def aligned(self, codes, bits, first_bit=LEAD_IN_BITS, n_bits=COMPARED_BITS, history=None):
        """Far end in V over the bits, with the alignment that the lane takes on its own."""
        bits = _bits(bits)
        t_s, v_mv = self.waveform(codes, bits, history)
        v = v_mv * 1e-3
        try:
            alignment = measure.align_bits(t_s, v, bits, self.ui_s, t0=self.t0_s,
                                           max_latency_ui=MAX_LATENCY_UI, first_bit=first_bit,
                                           n_bits=n_bits)
        except measure.MeasureError as error:
            raise ModelError(f"eye at {blocks.tap_codes(codes)}: {error}") from None
        return t_s, v, alignment

    def pattern_eye(self, codes, bits, top, bottom):
        """Worst-pattern eye over the bits at the phase where the PRBS7 bits are decided.

        top and bottom are (first bit, bit count) of the two patterns. Returns the
        measure.PatternEye and the alignment."""
        bits = _bits(bits)
        t_s, v, alignment = self.aligned(codes, bits)
        try:
            eye = measure.pattern_eye(t_s, v, bits, self.ui_s, alignment, top, bottom)
        except measure.MeasureError as error:
            raise ModelError(f"worst-pattern eye at {blocks.tap_codes(codes)}: {error}") from None
        return eye, alignment

    def cursors(self, codes, delay_ui):
        """Cursors and all-zero level seen by a bit decided delay_ui after it leaves d8.

        Returns (cursors, first, levels): cursors[p][i] is what bit n - j adds to a decided
        bit n of parity p, j = first + i, and levels[p] the all-zero level at its decision."""
        delay = float(delay_ui)
        if not math.isfinite(delay) or delay <= PULSE_WINDOW_UI[0]:
            raise ModelError(f"decision time {delay_ui!r} UI lies before the pulse window")
        S = self.samples_per_ui
        vector = self._code_vector(codes)
        pulses = np.einsum("t,qtk->qk", vector, self.far_unit)
        first = math.ceil(PULSE_WINDOW_UI[0] - delay)
        last = math.floor((pulses.shape[1] - 1) / S + PULSE_WINDOW_UI[0] - delay)
        j = np.arange(first, last + 1)
        positions = (delay + j - PULSE_WINDOW_UI[0]) * S
        samples = np.arange(pulses.shape[1])
        sampled = np.array([np.interp(positions, samples, pulse) for pulse in pulses])
        cursors = np.array([sampled[(parity - j) % 2, np.arange(j.size)] for parity in (0, 1)])

        period = LEVEL_PERIOD_UI * S
        level = vector @ self.far_level_unit
        wrapped = np.append(level, level[0])
        levels = np.array([np.interp(((parity + delay) * S) % period, np.arange(period + 1),
                                     wrapped) for parity in (0, 1)])
        return cursors, int(first), levels

    def _worst_case(self, codes):
        """Worst-case one and zero at every decision time, for the peak-distortion eye.

        Returns (ones, zeros, grid), the first two indexed by [UI from the pulse start,
        phase step]. A bit n of parity q decided at d UI after it leaves d8 sees bit n - j
        through the pulse of that bit's parity at d + j.
        """
        S, R = self.samples_per_ui, PHASE_STEPS
        vector = self._code_vector(codes)
        pulses = np.einsum("t,qtk->qk", vector, self.far_unit)
        uis = pulses.shape[1] // S
        positions = np.arange(uis)[:, None] * S + np.arange(R)[None, :] * S / R
        samples = np.arange(pulses.shape[1])
        grid = np.array([np.interp(positions, samples, pulse) for pulse in pulses])

        # All-zero level at each decision time, for bits at each place in its period
        period = LEVEL_PERIOD_UI
        level = vector @ self.far_level_unit
        fine = np.interp(np.arange(period * R) * S / R, np.arange(period * S + 1),
                         np.append(level, level[0])).reshape(period, R)

        # Cursor sums for both alignments of the parity pattern
        index = np.arange(uis)
        pattern = np.array([grid[(x - index) % 2, index] for x in (0, 1)])
        positive = np.maximum(pattern, 0).sum(axis=1)
        negative = np.minimum(pattern, 0).sum(axis=1)

        ones = np.full((uis, R), np.inf)
        zeros = np.full((uis, R), -np.inf)
        for place in range(period):
            q = place % 2
            x = (q + index) % 2
            main = grid[q]
            base = fine[(place + PULSE_WINDOW_UI[0] + index) % period]
            ones = np.minimum(ones, base + main + negative[x] - np.minimum(main, 0))
            zeros = np.maximum(zeros, base + positive[x] - np.maximum(main, 0))
        return ones, zeros, grid

    def peak_distortion(self, codes):
        """Worst-case eye over every pattern of the pulse's cursors, threshold at 0 V."""
        ones, zeros, _ = self._worst_case(codes)
        height = float(np.max(ones - zeros))
        width = _longest_open(np.minimum(ones, -zeros).ravel(), PHASE_STEPS)
        return Eye(height, width)

    def budget(self, codes):
        """Voltage and timing terms that add up to the PRBS eye at the lane's bits.

        Terms ending in _mv add up to eye_height_mv and those ending in _ui to
        eye_width_ui, the totals left out of their own sums.
        """
        ones, zeros, grid = self._worst_case(codes)
        opening = ones - zeros
        best_ui, best_phase = np.unravel_index(int(np.argmax(opening)), opening.shape)
        height = float(opening[best_ui, best_phase])
        centre = 0.5 * (ones[best_ui, best_phase] + zeros[best_ui, best_phase])

        # Cursors at the best decision time, for each parity of the decided bit
        main, before, after = [], [], []
        index = np.arange(grid.shape[1])
        for q in (0, 1):
            cursors = np.abs(grid[(q + best_ui - index) % 2, index, best_phase])
            main.append(grid[q, best_ui, best_phase])
            before.append(cursors[:best_ui].sum())
            after.append(cursors[best_ui + 1:].sum())
        main_mv = float(np.mean(main))
        pre_mv, post_mv = -float(np.mean(before)), -float(np.mean(after))

        width = _longest_open(np.minimum(ones, -zeros).ravel(), PHASE_STEPS)
        centred = _longest_open(np.minimum(ones - centre, centre - zeros).ravel(), PHASE_STEPS)
        eye = self.eye(codes)
        return {
            "main_cursor_mv": main_mv,
            "precursor_isi_mv": pre_mv,
            "postcursor_isi_mv": post_mv,
            "even_odd_mv": height - (main_mv + pre_mv + post_mv),
            "prbs7_pattern_mv": eye.height_mv - height,
            "eye_height_mv": eye.height_mv,
            "unit_interval_ui": 1.0,
            "isi_ui": centred - 1.0,
            "offset_ui": width - centred,
            "prbs7_pattern_ui": eye.width_ui - width,
            "eye_width_ui": eye.width_ui,
        }

    def _height_bounds(self, candidates):
        """Upper bound of the PRBS eye height of each code set, over every decision time.

        Between two grid points a linearly interpolated sample lies between its ends, so a
        one is at most the larger end and a zero at least the smaller one.
        """
        S = self.samples_per_ui
        bits = self._default_bits
        _, waves = self._unit_waves(bits, bits[:HISTORY_BITS])
        offsets = np.arange(-S, (MAX_LATENCY_UI + 2) * S + 1)
        compared = np.arange(LEAD_IN_BITS, LEAD_IN_BITS + COMPARED_BITS)
        first = min(0, PULSE_WINDOW_UI[0]) * S
        sampled = waves[:, compared[:, None] * S + offsets[None, :] - first]
        ones = bits[compared].astype(bool)
        vectors = np.array([self._code_vector(codes) for codes in candidates])
        bounds = []
        for batch in range(0, len(vectors), 32):
            v = np.tensordot(vectors[batch:batch + 32], sampled, axes=1)
            high = np.maximum(v[:, :, :-1], v[:, :, 1:])
            low = np.minimum(v[:, :, :-1], v[:, :, 1:])
            opening = high[:, ones].min(axis=1) - low[:, ~ones].max(axis=1)
            bounds.extend(opening.max(axis=1))
        return np.array(bounds)

    def search(self):
        """Largest PRBS eye over every code set of 63 units, ties to the wider eye.

        Code sets are measured in order of their height bound, and the search stops once no
        bound reaches the best height found, so it returns what measuring all 512 would.
        """
        candidates = [{"pre": pre, "main": MAX_TAP_UNITS - pre - post, "post": post}
                      for pre in range(TAP_MAX["pre"] + 1) for post in range(TAP_MAX["post"] + 1)]
        bounds = self._height_bounds(candidates)
        best, best_key = None, None
        for order in np.argsort(-bounds, kind="stable"):
            if best_key is not None and bounds[order] < best_key[0] - 1e-9:
                break
            eye = self.eye(candidates[order])
            key = (eye.height_mv, eye.width_ui, -order)
            if best_key is None or key > best_key:
                best, best_key = (candidates[order], eye), key
        return best

    def unit_levels_mv(self):
        """Settled far-end level per code unit of each tap at its full code: a long run of
        ones less all zeros.

        A run of ones puts every bit's pulse on the far end in turn, so the level is the mean
        of the even and the odd pulse summed over the model's whole far-end span."""
        levels = self.far_unit.sum(axis=(0, 2)) / (2 * self.samples_per_ui)
        return {tap: float(levels[index]) for index, tap in enumerate(TAPS)}

    # Agreement with the runs

    def far_end_mismatch_pct(self):
        """Largest difference between the model's far end and ngspice's over each pulse run.

        The window runs from the first pulse window of the run to its end. Whatever the run
        sent before its bits still reaches the far end there through the channel's tail, and
        it is no part of the model. So a clk8 ripple and the far-end pulses of the
        START_UP_BITS bits before bit 0, in any amounts, are fitted to the difference and
        taken off. The rest is given as a share of the run's far-end pulse peak.
        """
        return [self._run_mismatch_pct(run) for run in self.data.pulse_runs]

    def check_pulse_error_pct(self):
        """The same difference over each check run, whose codes the solve never saw."""
        if not self.data.check_runs:
            raise ModelError("the blocks data hold no check run")
        return [self._run_mismatch_pct(run) for run in self.data.check_runs]

    def _run_mismatch_pct(self, run):
        S = self.samples_per_ui
        k, far = self._grid(run, run.far_mv)
        vector = self._code_vector(run.codes)
        level = (vector @ self.far_level_unit)[k % (LEVEL_PERIOD_UI * S)]
        pulses = np.einsum("t,qtk->qk", vector, self.far_unit)

        def bit(n):
            offset = k - (n + PULSE_WINDOW_UI[0]) * S
            inside = (offset >= 0) & (offset < pulses.shape[1])
            return np.where(inside, pulses[n % 2, np.clip(offset, 0, pulses.shape[1] - 1)], 0.0)

        ones = np.nonzero(run.bits)[0]
        model = level + sum(bit(n) for n in ones)
        window = k >= (ones[0] + PULSE_WINDOW_UI[0]) * S
        difference = far[window] - model[window]
        columns = np.zeros((k.size, LEVEL_PERIOD_UI * S + START_UP_BITS))
        columns[np.arange(k.size), k % (LEVEL_PERIOD_UI * S)] = 1.0
        for n in range(1, START_UP_BITS + 1):
            columns[:, LEVEL_PERIOD_UI * S + n - 1] = bit(-n)
        columns = columns[window]
        start_up = columns @ np.linalg.lstsq(columns, difference, rcond=None)[0]
        peak = np.max(np.abs(far[window] - start_up - level[window]))
        return float(np.max(np.abs(difference - start_up)) / peak * 100)

    def pad_residual_pct(self):
        """RMS misfit of each run's pad waveform by its level and pulses, % of its pulse peak."""
        return [fit.residual_pct for fit in self._fits]
