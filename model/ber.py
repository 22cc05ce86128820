"""Statistical eye of the far-end pulses at a bit error ratio, with Gaussian noise and jitter."""

import math
from dataclasses import dataclass

import numpy as np

from model import lane_model
from model.blocks import ModelError

TARGET_BER = 1e-12

# Voltage grid of the distributions. A cursor is placed on the nearest bin, and cursors
# smaller than one bin join the Gaussian noise with their own variance.
BIN_MV = 0.01

# Decision times per UI of the scan that finds the height and the threshold
PHASE_STEPS = 128

# Tails of the noise kernel and of the jitter weights, in sigmas
KERNEL_SIGMAS = 9.0

# Finest step of the scan of each bathtub wall, in UI, and the wall's ends
FINEST_STEP_UI = 1.0 / 8192
FLOOR_BER = 1e-20
WALL_TOP = 0.25


@dataclass(frozen=True)
class BerEye:
    height_mv: float
    width_ui: float
    threshold_mv: float
    phase_ui: np.ndarray     # bathtub phases, UI from the best decision time
    ber: np.ndarray          # bathtub at the threshold, equal ones and zeros


def q_inverse(probability):
    """x with Q(x) = probability, for 1e-300 < probability < 0.5."""
    if not 0 < probability < 0.5:
        raise ModelError(f"a tail probability must lie between 0 and 0.5, got {probability!r}")
    low, high = 0.0, 40.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        if 0.5 * math.erfc(middle / math.sqrt(2)) > probability:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def _sigma(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ModelError(f"{name} must be a number, got {value!r}")
    number = float(value)
    if not math.isfinite(number) or number < 0:
        raise ModelError(f"{name} must be finite and not negative, got {value!r}")
    return number


def _gaussian_bins(sigma_bins):
    """Probability of each bin of a zero-mean Gaussian, bins one unit wide. Returns (reach,
    probabilities of bins -reach to reach)."""
    reach = max(1, int(math.ceil(KERNEL_SIGMAS * sigma_bins)))
    scale = sigma_bins * math.sqrt(2)

    # Upper tails from erfc keep their precision far out, and the kernel is symmetric
    tails = np.array([0.5 * math.erfc((k + 0.5) / scale) for k in range(reach + 1)])
    side = np.concatenate(([1.0 - 2 * tails[0]], tails[:-1] - tails[1:]))
    return reach, np.concatenate((side[:0:-1], side))


def _isi_distribution(cursors, noise_bins):
    """Distribution of the sum of b_j * c_j over independent equally likely bits b_j, plus noise.

    Returns (first bin, probabilities, mean left over from the rounding, in bins). Cursors are
    given in bins.
    """
    cursors = np.asarray(cursors, dtype=float)
    small = np.abs(cursors) < 1.0
    variance = noise_bins ** 2 + float(np.sum(cursors[small] ** 2)) / 4
    shifts = np.rint(cursors[~small]).astype(int)
    leftover = float(np.sum(cursors[small]) / 2 + np.sum(cursors[~small] - shifts) / 2)

    first = int(np.sum(np.minimum(shifts, 0)))
    probabilities = np.zeros(int(np.sum(np.abs(shifts))) + 1)
    probabilities[-first] = 1.0
    low, high = -first, -first
    for shift in shifts:
        if shift > 0:
            probabilities[low + shift:high + shift + 1] += probabilities[low:high + 1]
            probabilities[low:high + shift + 1] *= 0.5
            high += shift
        elif shift < 0:
            probabilities[low + shift:high + shift + 1] += probabilities[low:high + 1]
            probabilities[low + shift:high + 1] *= 0.5
            low += shift
    probabilities = probabilities[low:high + 1]
    first += low

    if variance > 0:
        reach, kernel = _gaussian_bins(math.sqrt(variance))
        probabilities = np.convolve(probabilities, kernel)
        first -= reach
    return first, probabilities, leftover


class StatisticalEye:
    """Eye of pulses of one or two parities over random bits, with noise and jitter.

    pulses[q] is the far-end pulse of a bit of parity q and levels[q] the all-zero level at
    the same decision times, both in mV, samples_per_ui samples a UI from the pulse start.
    A bit of parity q decided at t sees bit n - j through the pulse of that bit's parity at
    t + j UI.
    """

    def __init__(self, pulses, levels, samples_per_ui, noise_sigma_mv, rj_sigma_ui,
                 target=TARGET_BER):
        self.pulses = np.atleast_2d(np.asarray(pulses, dtype=float))
        self.levels = np.atleast_2d(np.asarray(levels, dtype=float))
        if self.pulses.shape != self.levels.shape or self.pulses.shape[0] not in (1, 2):
            raise ModelError(f"pulses {self.pulses.shape} and levels {self.levels.shape} must "
                             f"have the same shape, one or two parities")
        if not (np.all(np.isfinite(self.pulses)) and np.all(np.isfinite(self.levels))):
            raise ModelError("pulses and levels must be finite")
        if self.pulses.shape[1] < 2 * samples_per_ui:
            raise ModelError("a pulse must span at least two UI")
        self.samples_per_ui = int(samples_per_ui)
        self.noise_bins = _sigma(noise_sigma_mv, "noise_sigma_mv") / BIN_MV
        self.rj_sigma_ui = _sigma(rj_sigma_ui, "rj_sigma_ui")
        if not 0 < target < 0.5:
            raise ModelError(f"target must lie between 0 and 0.5, got {target!r}")
        self.target = target
        self.uis = self.pulses.shape[1] / self.samples_per_ui
        self._cache = {}

    def _sample(self, array, time_ui):
        position = np.asarray(time_ui, dtype=float) * self.samples_per_ui
        inside = (position >= 0) & (position <= array.size - 1)
        return np.where(inside, np.interp(position, np.arange(array.size), array), 0.0)

    def distribution(self, parity, time_ui):
        """(bin of the ones, bin of the zeros, probabilities) at one decision time. The
        probabilities start at those bins."""
        key = (parity, round(time_ui * 1e9))
        if key in self._cache:
            return self._cache[key]
        parities = self.pulses.shape[0]
        j = np.arange(-math.floor(time_ui), math.ceil(self.uis - time_ui) + 1)
        j = j[j != 0]
        cursors = np.zeros(j.size)
        for source in range(parities):
            chosen = (parity - j) % parities == source
            cursors[chosen] = self._sample(self.pulses[source], time_ui + j[chosen])
        main = float(self._sample(self.pulses[parity], time_ui)) / BIN_MV
        level = float(self._sample(self.levels[parity], time_ui)) / BIN_MV
        first, probabilities, leftover = _isi_distribution(cursors / BIN_MV, self.noise_bins)
        zero = first + int(round(level + leftover))
        one = first + int(round(level + leftover + main))
        self._cache[key] = (one, zero, probabilities)
        return self._cache[key]

    # Error probabilities

    @staticmethod
    def _below(first, probabilities, threshold_bins):
        """P(value < threshold) for values in bins first, first + 1, ..., a bin counting below
        by the share of it that lies below."""
        cumulative = np.concatenate(([0.0], np.cumsum(probabilities)))
        position = threshold_bins - first + 0.5
        return float(np.interp(position, np.arange(cumulative.size), cumulative))

    @staticmethod
    def _above(first, probabilities, threshold_bins):
        upper = np.concatenate((np.cumsum(probabilities[::-1])[::-1], [0.0]))
        position = threshold_bins - first + 0.5
        return float(np.interp(position, np.arange(upper.size), upper))

    def _errors(self, time_ui, threshold_bins):
        """Error probability of the ones and of the zeros at a decision time, parities averaged."""
        ones, zeros = 0.0, 0.0
        parities = self.pulses.shape[0]
        for parity in range(parities):
            one, zero, probabilities = self.distribution(parity, time_ui)
            ones += self._below(one, probabilities, threshold_bins) / parities
            zeros += self._above(zero, probabilities, threshold_bins) / parities
        return ones, zeros

    def _contours(self, time_ui):
        """Highest voltage that the ones stay above and lowest that the zeros stay below, each
        with an error probability of target, in mV."""
        parities = self.pulses.shape[0]
        spans = [self.distribution(parity, time_ui) for parity in range(parities)]
        low = min(min(one, zero) for one, zero, _ in spans)
        high = max(max(one, zero) + p.size for one, zero, p in spans)
        grid = np.arange(low - 1, high + 2)
        ones = np.zeros(grid.size)
        zeros = np.zeros(grid.size)
        for one, zero, probabilities in spans:
            cumulative = np.concatenate(([0.0], np.cumsum(probabilities)))
            upper = np.concatenate((np.cumsum(probabilities[::-1])[::-1], [0.0]))
            ones += np.interp(grid - one + 0.5, np.arange(cumulative.size), cumulative) / parities
            zeros += np.interp(grid - zero + 0.5, np.arange(upper.size), upper) / parities
        top = _crossing(grid, ones, self.target, rising=True)
        bottom = _crossing(grid, zeros, self.target, rising=False)
        return top * BIN_MV, bottom * BIN_MV

    # Eye

    def _centre_ui(self):
        mean = np.abs(self.pulses.mean(axis=0))
        return float(np.argmax(mean)) / self.samples_per_ui

    def _scan(self, times, threshold_bins):
        errors = np.array([self._errors(time, threshold_bins) for time in times])
        return errors[:, 0], errors[:, 1]

    def _jittered(self, times, threshold_bins, step):
        """Error probabilities at evenly spaced times, each a Gaussian mixture over decision
        times around it."""
        if self.rj_sigma_ui == 0:
            return self._scan(times, threshold_bins)
        reach = int(math.ceil(KERNEL_SIGMAS * self.rj_sigma_ui / step))
        weights = np.exp(-0.5 * (np.arange(-reach, reach + 1) * step / self.rj_sigma_ui) ** 2)
        weights /= weights.sum()
        wide = times[0] + (np.arange(len(times) + 2 * reach) - reach) * step
        ones, zeros = self._scan(wide, threshold_bins)
        return (np.convolve(ones, weights, mode="valid"),
                np.convolve(zeros, weights, mode="valid"))

    def eye(self):
        centre = self._centre_ui()
        coarse = 1.0 / PHASE_STEPS
        times = centre + np.arange(-PHASE_STEPS, PHASE_STEPS + 1) * coarse
        times = times[(times >= 0) & (times <= self.uis - 1)]

        # Height and threshold at the best decision time, where jitter moves the levels only
        # to second order
        contours = np.array([self._contours(time) for time in times])
        openings = contours[:, 0] - contours[:, 1]
        best = _middle_of_best(openings)
        height = float(openings[best])
        threshold_mv = float(contours[best].mean())
        threshold_bins = threshold_mv / BIN_MV
        best_time = float(times[best])

        ones, zeros = self._jittered(times, threshold_bins, coarse)
        self._cache.clear()
        worse = np.maximum(ones, zeros)
        phases = [times - best_time]
        bers = [0.5 * (ones + zeros)]
        if worse[best] > self.target:
            return BerEye(height, 0.0, threshold_mv, *_merged(phases, bers))

        # Each wall of the bathtub again on a step fine enough for the jitter, from where the
        # errors vanish to where half of the bits err
        step = coarse / 32
        if self.rj_sigma_ui > 0:
            step = max(FINEST_STEP_UI, min(coarse / 8, self.rj_sigma_ui / 4))
        edges = []
        for direction in (-1, 1):
            inner = outer = best
            while 0 <= outer + direction < len(times) and worse[outer] < WALL_TOP:
                outer += direction
                if worse[outer] <= FLOOR_BER:
                    inner = outer
            if worse[outer] <= self.target:
                raise ModelError("the eye stays open over the whole scan of two UI")
            start, stop = sorted((times[inner], times[outer]))
            count = int(round((stop - start + 2 * coarse) / step)) + 1
            fine = start - coarse + np.arange(count) * step
            fine_ones, fine_zeros = self._jittered(fine, threshold_bins, step)
            self._cache.clear()
            fine_worse = np.maximum(fine_ones, fine_zeros)
            edges.append(_edge(fine, fine_worse, self.target, direction))
            phases.append(fine - best_time)
            bers.append(0.5 * (fine_ones + fine_zeros))
        return BerEye(height, float(edges[1] - edges[0]), threshold_mv, *_merged(phases, bers))


def _middle_of_best(openings):
    """Index of the largest opening, the middle one where a run of them ties."""
    first = int(np.argmax(openings))
    last = first
    while last + 1 < openings.size and openings[last + 1] >= openings[first] - 1e-9:
        last += 1
    return (first + last) // 2


def _log(values):
    return np.log10(np.maximum(values, 1e-300))


def _crossing(grid, probability, target, rising):
    """Grid position where a monotonic probability passes target, in log steps between bins."""
    values = _log(probability)
    goal = math.log10(target)
    if rising:
        inside = np.nonzero(values <= goal)[0]
        if inside.size == 0:
            return float(grid[0])
        k = int(inside[-1])
        if k == grid.size - 1:
            return float(grid[-1])
        share = (goal - values[k]) / (values[k + 1] - values[k])
        return float(grid[k] + share)
    inside = np.nonzero(values <= goal)[0]
    if inside.size == 0:
        return float(grid[-1])
    k = int(inside[0])
    if k == 0:
        return float(grid[0])
    share = (values[k - 1] - goal) / (values[k - 1] - values[k])
    return float(grid[k - 1] + share)


def _edge(times, worse, target, direction):
    """Time where the worse error probability passes target, the eye open before it in the
    scan's order (rising times for direction 1, falling for -1)."""
    values = _log(worse)
    goal = math.log10(target)
    order = range(times.size - 1) if direction > 0 else range(times.size - 1, 0, -1)
    for k in order:
        after = k + direction
        if values[k] <= goal < values[after]:
            share = (goal - values[k]) / (values[after] - values[k])
            return float(times[k] + share * (times[after] - times[k]))
    raise ModelError("no eye edge inside the scan around it")


def _merged(phases, bers):
    """One bathtub from the scan and the edge scans, the scan's points inside an edge scan
    left out."""
    keep = np.ones(phases[0].size, dtype=bool)
    for fine in phases[1:]:
        keep &= (phases[0] < fine[0]) | (phases[0] > fine[-1])
    phase = np.concatenate([phases[0][keep]] + phases[1:])
    ber = np.concatenate([bers[0][keep]] + bers[1:])
    order = np.argsort(phase, kind="stable")
    return phase[order], ber[order]


def ber_eye(model, codes, noise_sigma_mv, rj_sigma_ps, target=TARGET_BER):
    """Eye of a LaneModel at the codes, at a bit error ratio of target."""
    S = model.samples_per_ui
    vector = model._code_vector(codes)
    pulses = np.einsum("t,qtk->qk", vector, model.far_unit)
    period = vector @ model.far_level_unit
    first = lane_model.PULSE_WINDOW_UI[0]
    index = np.arange(pulses.shape[1])
    levels = np.array([period[((q + first) * S + index) % period.size] for q in (0, 1)])
    rj_ui = _sigma(rj_sigma_ps, "rj_sigma_ps") * 1e-12 / model.ui_s
    return StatisticalEye(pulses, levels, S, noise_sigma_mv, rj_ui, target).eye()
