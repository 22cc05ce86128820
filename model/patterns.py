"""Worst-case bit patterns of the peak-distortion eye at one decision time."""

from dataclasses import dataclass

import numpy as np

from model.blocks import ModelError

# A pattern holds every cursor until those left out add up to less than this share of the eye
OUTSIDE_SHARE = 0.01


@dataclass(frozen=True)
class Pattern:
    """Bits in the order sent, the place of the decided bit in them and its parity in the
    stream, with the decided sample that peak distortion gives over every cursor."""

    bits: np.ndarray
    decided: int
    parity: int
    start: int
    pre: int
    post: int
    value_mv: float
    outside_mv: float

    @property
    def length(self):
        return int(self.bits.size)


@dataclass(frozen=True)
class Patterns:
    top: Pattern
    bottom: Pattern
    eye_mv: float
    limit_mv: float
    bits: np.ndarray


def _cursors(cursors, first, levels):
    values = np.asarray(cursors, dtype=float)
    if values.ndim != 2 or values.shape[0] != 2 or values.shape[1] < 1:
        raise ModelError(f"cursors must be two rows, one a parity of the decided bit, "
                         f"got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise ModelError("the cursors hold NaN or inf")
    if isinstance(first, bool) or not isinstance(first, (int, np.integer)) or first > 0 \
            or first + values.shape[1] <= 0:
        raise ModelError(f"first cursor {first!r} leaves the main cursor out of "
                         f"{values.shape[1]} cursors")
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (2,) or not np.all(np.isfinite(levels)):
        raise ModelError(f"levels must be two finite numbers, got {levels!r}")
    return values, int(first), levels


def extreme(cursors, first, level, top):
    """Decided sample of the worst one (top) or worst zero over every cursor, in mV."""
    main = -first
    others = np.delete(cursors, main)
    if top:
        return float(level + cursors[main] + np.minimum(others, 0).sum())
    return float(level + np.maximum(others, 0).sum())


def window(cursors, first, limit_mv):
    """Shortest window (pre, post) of cursors whose absolute sum left outside is under limit.

    cursors[i] is cursor j = first + i, the decided bit n seeing bit n - j through it, so
    pre counts the bits after n and post the bits before it. Ties go to fewer pre-cursors.
    """
    main = -first
    magnitude = np.abs(cursors)
    before = np.concatenate(([0.0], np.cumsum(magnitude[:main][::-1])))
    beyond = np.concatenate(([0.0], np.cumsum(magnitude[main + 1:])))
    total_pre, total_post = before[-1], beyond[-1]
    best = None
    for pre in range(main + 1):
        left = total_pre - before[pre]
        room = limit_mv - left
        if room <= 0:
            continue
        # smallest post whose tail beyond it is under the room left
        tails = total_post - beyond
        fits = np.nonzero(tails < room)[0]
        if not fits.size:
            continue
        post = int(fits[0])
        if best is None or pre + post < sum(best):
            best = (pre, post)
    if best is None:
        raise ModelError(f"no window of the {cursors.size} cursors leaves less than "
                         f"{limit_mv:.4g} mV outside")
    return best


def _pattern(cursors, first, level, parity, start, pre, post, top):
    main = -first
    j = np.arange(post, -pre - 1, -1)
    values = cursors[main + j]
    if top:
        bits = (values < 0).astype(np.uint8)
    else:
        bits = (values > 0).astype(np.uint8)
    bits[post] = 1 if top else 0
    inside = np.zeros(cursors.size, dtype=bool)
    inside[main + j] = True
    return Pattern(bits=bits, decided=post, parity=parity, start=start, pre=pre, post=post,
                   value_mv=extreme(cursors, first, level, top),
                   outside_mv=float(np.abs(cursors[~inside]).sum()))


def build(cursors, first, levels, start, share=OUTSIDE_SHARE):
    """The worst one and the worst zero of peak distortion as patterns sent from bit start on,
    the top first, then zeros up to a whole word of eight bits and an all-zero last word.

    cursors[p] are the cursors seen by a decided bit of parity p, from cursor first on, and
    levels[p] the all-zero level at its decision time. Each pattern takes the parity that is
    worse for it, and the window of cursors whose left-out sum is under share of the eye that
    the two make. A pattern whose decided bit would land on the other parity takes one more
    bit before it.
    """
    cursors, first, levels = _cursors(cursors, first, levels)
    if isinstance(start, bool) or not isinstance(start, (int, np.integer)) or start < 0:
        raise ModelError(f"start must be a bit index, got {start!r}")
    if not 0 < share < 1:
        raise ModelError(f"share must lie between 0 and 1, got {share!r}")

    ones = [extreme(cursors[p], first, levels[p], True) for p in (0, 1)]
    zeros = [extreme(cursors[p], first, levels[p], False) for p in (0, 1)]
    top_parity, bottom_parity = int(np.argmin(ones)), int(np.argmax(zeros))
    eye = ones[top_parity] - zeros[bottom_parity]
    if eye <= 0:
        raise ModelError(f"the peak-distortion eye is closed ({eye:.4g} mV) at this decision time")
    limit = share * eye

    made = []
    position = int(start)
    for top, parity in ((True, top_parity), (False, bottom_parity)):
        row = cursors[parity]
        pre, post = window(row, first, limit)
        if (position + post) % 2 != parity:
            post += 1
        if post > row.size - 1 + first:
            raise ModelError(f"the cursors end before the {post} post-cursors of the pattern")
        pattern = _pattern(row, first, levels[parity], parity, position, pre, post, top)
        made.append(pattern)
        position += pattern.length

    stream = np.concatenate([pattern.bits for pattern in made])
    pad = np.zeros((-(start + stream.size)) % 8, dtype=np.uint8)
    stream = np.concatenate((stream, pad))
    if stream[-8:].any():
        stream = np.concatenate((stream, np.zeros(8, dtype=np.uint8)))
    return Patterns(made[0], made[1], float(eye), float(limit), stream)
