"""Checks of the logic bench: serial streams, pattern switches, training and duty-cycle results."""

import numpy as np

from benches import prbs

WORD_BITS = 32
DCC_CODE_MAX = 63
TAP_UNITS = 63


class CheckError(ValueError):
    """A stream or result that does not pass, or cannot be checked."""


def _is_int(value):
    return not isinstance(value, bool) and isinstance(value, (int, np.integer))


# Reference streams

def lfsr_bits(degree, tap, n_bits, seed=None):
    """Fibonacci LFSR for x^degree + x^tap + 1, as benches/prbs.py and the RTL build it.

    The register shifts towards its MSB and each bit is the MSB that leaves it, so the seed
    comes out first (bit degree-1 down to bit 0), and after it b[n] = b[n - degree] xor
    b[n - tap]. The default seed is all ones.
    """
    if not 1 <= tap < degree:
        raise CheckError(f"lfsr_bits: need 1 <= tap < degree, got tap {tap}, degree {degree}")
    if not _is_int(n_bits) or n_bits < 0:
        raise CheckError(f"lfsr_bits: n_bits must be a non-negative integer, got {n_bits!r}")
    mask = (1 << degree) - 1
    state = mask if seed is None else int(seed)
    if not 1 <= state <= mask:
        raise CheckError(f"lfsr_bits: seed must be a non-zero {degree}-bit value, got {seed!r}")
    bits = np.empty(int(n_bits), dtype=np.uint8)
    for n in range(int(n_bits)):
        bits[n] = (state >> (degree - 1)) & 1
        feedback = ((state >> (degree - 1)) ^ (state >> (tap - 1))) & 1
        state = ((state << 1) | feedback) & mask
    return bits


def prbs31(n_bits, seed=None):
    """x^31 + x^28 + 1 from the all-ones seed, the RTL's PRBS31."""
    return lfsr_bits(31, 28, n_bits, seed)


def word_bits(word, n_words):
    """A core word repeated, bit 0 first."""
    if not _is_int(word) or not 0 <= word < 1 << 32:
        raise CheckError(f"word must be a 32-bit integer, got {word!r}")
    one = np.array([(int(word) >> i) & 1 for i in range(WORD_BITS)], dtype=np.uint8)
    return np.tile(one, int(n_words))


def expected_stream(select, n_bits, word=None):
    """Serial bits of a pattern from its seed: select is prbs7, prbs31 or core."""
    if select == "prbs7":
        return prbs.prbs7(n_bits)
    if select == "prbs31":
        return prbs31(n_bits)
    if select == "core":
        if word is None:
            raise CheckError("the core pattern needs its word")
        return word_bits(word, -(-n_bits // WORD_BITS))[:n_bits]
    raise CheckError(f"unknown pattern {select!r}")


def serial_bits(d8_words):
    """Serial stream of a list of d8 words, d8[0] first in time within each word."""
    words = list(d8_words) if d8_words is not None else []
    if not words:
        raise CheckError("no d8 words")
    for word in words:
        if not _is_int(word) or not 0 <= word <= 255:
            raise CheckError(f"d8 word {word!r} is not an integer 0..255")
    array = np.array(words, dtype=np.uint16)
    return ((array[:, None] >> np.arange(8)) & 1).astype(np.uint8).ravel()


# Stream checks

def first_mismatch(bits, expected):
    """Index of the first bit that differs, or None when they agree over the shorter one."""
    bits, expected = np.asarray(bits), np.asarray(expected)
    length = min(bits.size, expected.size)
    differs = np.nonzero(bits[:length] != expected[:length])[0]
    return int(differs[0]) if differs.size else None


def check_stream(bits, select, word=None):
    """The whole stream must be the pattern from its seed on."""
    bits = np.asarray(bits)
    if bits.size == 0:
        raise CheckError("empty stream")
    miss = first_mismatch(bits, expected_stream(select, bits.size, word))
    if miss is not None:
        raise CheckError(f"{select} differs from bit {miss} of {bits.size}")


def find_switch(bits, first, second, switch_bit, max_latency_bits, word=None):
    """Where the second pattern takes over from the first, at a word boundary.

    The stream must be the first pattern from its seed up to some word boundary k*32, and
    from there the second pattern from its seed, to the end. The switch must not come before
    switch_bit (where the write was taken) nor more than max_latency_bits after it. Returns
    (lock_bit, latency_bits).
    """
    bits = np.asarray(bits)
    if bits.size < 2 * WORD_BITS:
        raise CheckError(f"stream of {bits.size} bits is too short to see a switch")
    if switch_bit is None or switch_bit < 0 or switch_bit > bits.size:
        raise CheckError(f"switch bit {switch_bit!r} lies outside the stream")
    old = expected_stream(first, bits.size, word)
    old_miss = first_mismatch(bits, old)
    limit = bits.size if old_miss is None else old_miss
    for boundary in range(0, limit + 1, WORD_BITS):
        if boundary >= bits.size:
            break
        new = expected_stream(second, bits.size - boundary, word)
        if first_mismatch(bits[boundary:], new) is None:
            if boundary < switch_bit:
                continue
            latency = boundary - switch_bit
            if latency > max_latency_bits:
                raise CheckError(f"{second} starts {latency} bits after the write, more than "
                                 f"{max_latency_bits}")
            return boundary, latency
    raise CheckError(f"no word boundary after bit {switch_bit} where {first} hands over to "
                     f"{second} from its seed (first departs from {first} at bit {limit})")


def counting_words(bits):
    """Core words of a counting core: each word the last plus one, bit 0 first. Returns the
    first word."""
    bits = np.asarray(bits)
    if bits.size < 2 * WORD_BITS or bits.size % WORD_BITS:
        raise CheckError(f"need whole words, at least two, got {bits.size} bits")
    weights = 1 << np.arange(WORD_BITS, dtype=np.uint64)
    words = (bits.reshape(-1, WORD_BITS).astype(np.uint64) * weights).sum(axis=1)
    steps = np.diff(words.astype(np.int64)) % (1 << 32)
    wrong = np.nonzero(steps != 1)[0]
    if wrong.size:
        index = int(wrong[0])
        raise CheckError(f"core word {index + 1} is {int(words[index + 1]):#010x} after "
                         f"{int(words[index]):#010x}")
    return int(words[0])


# Training

def keep_rule_misses(trace):
    """Proposals whose kept flag disagrees with the rule: the first is kept, and later ones
    only at one fom step or more above the best so far. Returns their indices."""
    misses, best = [], None
    for position, entry in enumerate(trace):
        index, _codes, figure, kept = entry
        if figure is None:
            raise CheckError(f"proposal {index} has no figure")
        should_keep = best is None or figure > best
        if kept != should_keep:
            misses.append(index)
        if should_keep:
            best = figure
    return misses


def codes_valid(codes):
    """Code fields in range and summing to exactly 63 units."""
    ranges = {"pre": 15, "main": 63, "post": 31}
    for name, high in ranges.items():
        value = codes.get(name)
        if not _is_int(value) or not 0 <= value <= high:
            return False
    return codes["pre"] + codes["main"] + codes["post"] == TAP_UNITS


def eye_ratio(eye_mv, best_mv):
    """Trained eye over the exhaustive best; the best must be an open eye."""
    for name, value in (("eye", eye_mv), ("best", best_mv)):
        if not np.isfinite(value):
            raise CheckError(f"{name} eye height is not finite: {value!r}")
    if best_mv <= 0:
        raise CheckError(f"the best eye is closed ({best_mv:.4g} mV), no ratio to judge")
    return float(eye_mv) / float(best_mv)


# Duty-cycle loop

def lsb_pct(plant):
    """One adjuster LSB: the mean slope of the detector duty over codes 0 to 63."""
    span = plant.duty_det_pct(DCC_CODE_MAX) - plant.duty_det_pct(0)
    if not np.isfinite(span) or span <= 0:
        raise CheckError(f"the detector duty does not rise over the codes (span {span!r} %)")
    return span / DCC_CODE_MAX


def dcc_expected_state(trip_codes):
    """READY when both phases' trip codes lie within 0 to 63, else FAULT_DCC."""
    codes = list(trip_codes)
    if len(codes) != 2 or not all(np.isfinite(code) for code in codes):
        raise CheckError(f"expected two finite trip codes, got {trip_codes!r}")
    inside = all(0 <= code <= DCC_CODE_MAX for code in codes)
    return "READY" if inside else "FAULT_DCC"


def worst_error(errors):
    """Name and value of the largest magnitude among (name, value) pairs."""
    pairs = list(errors)
    if not pairs:
        raise CheckError("no values to pick a worst from")
    for name, value in pairs:
        if not np.isfinite(value):
            raise CheckError(f"{name}: value {value!r} is not finite")
    return max(pairs, key=lambda pair: abs(pair[1]))
