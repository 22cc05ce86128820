"""Synthetic blocks data with known pulses, for the model tests."""

import copy

import numpy as np

UI = 62.5e-12
SAMPLES_PER_UI = 16
DT = UI / SAMPLES_PER_UI
T0 = 5.5e-10
# Runs as the block runs make them: 48 bits with an even and an odd one, recorded from
# 25 UI after t0 to the end of the lane's tail
RUN_BITS = 48
EVEN_ONE, ODD_ONE = 18, 39
DATA_FROM_UI = 25
DATA_TO_UI = RUN_BITS + 24
RUN_CODES = ({"pre": 0, "main": 63, "post": 0},
             {"pre": 0, "main": 42, "post": 21},
             {"pre": 15, "main": 48, "post": 0})
CHECK_CODES = {"pre": 12, "main": 30, "post": 21}
TAPS = ("pre", "main", "post")
LATENCY_UI = 14.0
LEVEL_PERIOD_UI = 2.0


def triangle(tau):
    return np.maximum(1 - np.abs(tau), 0.0)


def knots(tau, values, first):
    """Piecewise-linear pulse through values at whole UIs first, first + 1, ..., zero a UI
    either side of them."""
    values = np.concatenate(([0.0], values, [0.0]))
    return np.interp(tau, first - 1 + np.arange(len(values)), values)


class Shapes:
    """Per-unit pulse and all-zero level of each tap, in mV, as functions of UI."""

    def __init__(self, pulse, level=None):
        self._pulse = pulse
        self._level = level or (lambda tap, phase: np.zeros_like(phase))

    def pulse(self, tap, parity, tau):
        return self._pulse(tap, parity, np.asarray(tau, dtype=float))

    def level(self, tap, phase):
        return self._level(tap, np.asarray(phase, dtype=float))

    def waveform(self, codes, bits, tau):
        """Pad (or, with no channel, far-end) voltage at tau UI after t0."""
        total = np.zeros_like(tau)
        for tap in TAPS:
            total += codes[tap] * self.level(tap, np.mod(tau, LEVEL_PERIOD_UI))
            for n in np.nonzero(np.asarray(bits))[0]:
                total += codes[tap] * self.pulse(tap, n % 2, tau - n)
        return total


def tap_shapes(main_cursors, first=-1, odd_scale=1.0, level_mv=None, ripple_mv=0.0):
    """Main carries the given cursors (mV a unit at whole UIs from LATENCY_UI + first); pre
    and post carry the same shape inverted, one UI earlier and later. Odd bits are scaled.
    The all-zero level is level_mv a unit (main, and inverted for pre and post) plus a
    clk8 ripple."""
    def pulse(tap, parity, tau):
        shift = {"pre": -1.0, "main": 0.0, "post": 1.0}[tap]
        sign = 1.0 if tap == "main" else -1.0
        scale = odd_scale if parity else 1.0
        return sign * scale * knots(tau - LATENCY_UI - shift, main_cursors, first)

    if level_mv is None:
        level_mv = -0.5 * sum(main_cursors)

    def level(tap, phase):
        sign = 1.0 if tap == "main" else -1.0
        return sign * level_mv + ripple(phase, ripple_mv)

    return Shapes(pulse, level)


def ripple(phase, size):
    """Clock ripple on the all-zero level, periodic in 2 UI."""
    return size * (np.sin(np.pi * phase) + 0.5 * np.cos(2 * np.pi * phase))


def run_bits():
    bits = np.zeros(RUN_BITS, dtype=int)
    bits[[EVEN_ONE, ODD_ONE]] = 1
    return bits


def blocks_dict(shapes, far=None, codes=RUN_CODES, bits=None, start_ui=DATA_FROM_UI, drift=None,
                check=None, check_far=None):
    """Blocks data whose pulse runs are built by superposition from the shapes. far maps
    (codes, bits, tau) to the far end and defaults to the pad waveform itself. drift maps
    tau to a start-up drift added to the pad. Given check codes, a check run of them is added,
    its far end from check_far, else from far."""
    bits = run_bits() if bits is None else np.asarray(bits)
    tau = start_ui + np.arange(int(round((DATA_TO_UI - start_ui) * SAMPLES_PER_UI)) + 1) / SAMPLES_PER_UI

    def run(code, far):
        pad = shapes.waveform(code, bits, tau)
        if drift is not None:
            pad = pad + drift(tau)
        far_mv = pad if far is None else far(code, bits, tau)
        return {
            "codes": dict(code), "dcc_code": 32, "bits": [int(b) for b in bits],
            "t0_s": T0, "dt_s": DT, "start_s": T0 + start_ui * UI,
            "pad_mv": pad.tolist(), "far_mv": np.asarray(far_mv).tolist()}

    runs = [run(code, far) for code in codes]
    data = {
        "format": "arkpeak-blocks-1",
        "generated_by": "tests/model_synthetic.py",
        "run": "synthetic pulses, corner tt",
        "corner": "tt", "vdd": 0.70, "ui_s": UI,
        "pulse_runs": runs,
        "adjuster": adjuster_dict(),
        "detector": {"trip_pct": [49.0, 51.0]},
    }
    if check is not None:
        data["check_runs"] = [run(check, check_far or far)]
    return data


def adjuster_dict():
    codes = list(range(0, 64, 9))
    return {
        "input_pct": 50.0,
        "codes": codes,
        "duty_mux_pct": [38.0 + 0.375 * code for code in codes],
        "duty_det_pct": [38.5 + 0.375 * code for code in codes],
        "inputs": [
            {"input_pct": 42.0, "code": 32, "duty_mux_pct": 42.0, "duty_det_pct": 42.5},
            {"input_pct": 58.0, "code": 32, "duty_mux_pct": 58.0, "duty_det_pct": 58.5},
        ],
    }


def altered(data, change):
    """Deep copy of the data with change(copy) applied."""
    result = copy.deepcopy(data)
    change(result)
    return result
