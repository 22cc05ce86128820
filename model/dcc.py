"""Duty-cycle plant: adjuster duty against code and the chopped detector's raw decision."""

import math

import numpy as np

from model import blocks
from model.blocks import DCC_MAX, ModelError

PAIRS = ("duty_mux_pct", "duty_det_pct")


def _real(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ModelError(f"{name} must be a number, got {value!r}")
    if not math.isfinite(float(value)):
        raise ModelError(f"{name} must be finite, got {value!r}")
    return float(value)


class DutyPlant:
    """Duty at the ck_mux and ck_det pairs for a code, at one input duty."""

    def __init__(self, adjuster, trip_pct, input_pct=50.0):
        self.adjuster = blocks.adjuster(adjuster)
        self.trip_pct = blocks.trip_points(trip_pct)
        self.input_pct = _real(input_pct, "input_pct")

        codes = self.adjuster.codes
        if codes[0] != 0 or codes[-1] != DCC_MAX:
            raise ModelError(f"the stepped-code run covers codes {codes[0]} to {codes[-1]}, "
                             f"it must cover 0 to {DCC_MAX}")
        self._curves = {}
        for pair in PAIRS:
            duty = getattr(self.adjuster, pair)
            falls = np.nonzero(np.diff(duty) <= 0)[0]
            if falls.size:
                step = falls[0]
                raise ModelError(f"{pair} does not rise from code {codes[step]} to "
                                 f"{codes[step + 1]} ({duty[step]:.4g} to {duty[step + 1]:.4g} %)")
            self._curves[pair] = duty + self._input_shift(pair, duty)

    def _input_shift(self, pair, duty):
        """Shift of the whole curve for the plant's input duty, interpolated between inputs.

        Each entry of "inputs" gives the shift at its own input duty against the stepped
        run at the same code, and the stepped run's input has no shift.
        """
        codes = self.adjuster.codes
        points = {self.adjuster.input_pct: 0.0}
        for entry in self.adjuster.inputs:
            if entry.input_pct in points:
                raise ModelError(f"input duty {entry.input_pct:g} % is given twice")
            points[entry.input_pct] = getattr(entry, pair) - float(np.interp(entry.code, codes, duty))
        inputs = np.array(sorted(points))
        if not inputs[0] <= self.input_pct <= inputs[-1]:
            raise ModelError(f"input duty {self.input_pct:g} % lies outside the runs, "
                             f"{inputs[0]:g} to {inputs[-1]:g} %")
        return float(np.interp(self.input_pct, inputs, [points[value] for value in inputs]))

    def _duty(self, pair, code):
        code = _real(code, "code")
        if not 0 <= code <= DCC_MAX:
            raise ModelError(f"code {code:g} lies outside 0 to {DCC_MAX}")
        return float(np.interp(code, self.adjuster.codes, self._curves[pair]))

    def duty_mux_pct(self, code):
        return self._duty("duty_mux_pct", code)

    def duty_det_pct(self, code):
        return self._duty("duty_det_pct", code)

    def decision(self, code, chop):
        """Raw dcc_out. The chopper swaps the comparator's inputs while chop is high."""
        if isinstance(chop, bool):
            chop = int(chop)
        if chop not in (0, 1) or not isinstance(chop, (int, np.integer)):
            raise ModelError(f"chop must be 0 or 1, got {chop!r}")
        high = self.duty_det_pct(code) > self.trip_pct[chop]
        return int(high) ^ int(chop)

    def trip_codes(self):
        """Real-valued code at which each chop phase's decision changes, (chop low, chop high).

        A trip point beyond the adjuster's range gives a code beyond 0 to 63, taken on the
        line through the nearest two stepped codes.
        """
        codes = self.adjuster.codes.astype(float)
        duty = self._curves["duty_det_pct"]
        result = []
        for trip in self.trip_pct:
            if trip < duty[0]:
                segment = 0
            elif trip > duty[-1]:
                segment = len(duty) - 2
            else:
                result.append(float(np.interp(trip, duty, codes)))
                continue
            slope = (codes[segment + 1] - codes[segment]) / (duty[segment + 1] - duty[segment])
            result.append(float(codes[segment] + (trip - duty[segment]) * slope))
        return tuple(result)
