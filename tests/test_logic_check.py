import numpy as np
import pytest

from benches import logic_check as check
from benches.prbs import prbs7


def test_lfsr_reproduces_prbs7():
    assert np.array_equal(check.lfsr_bits(7, 6, 300), prbs7(300))
    assert np.array_equal(check.lfsr_bits(7, 6, 50, seed=0x35), prbs7(50, seed=0x35))


def test_prbs31_seed_and_recurrence():
    bits = check.prbs31(400).astype(int)
    assert bits[:31].tolist() == [1] * 31
    # b[n] = b[n-31] ^ b[n-28] gives 28 zeros after the seed, then b[59] = b[28] ^ b[31] = 1
    assert bits[31:60].tolist() == [0] * 28 + [1]
    n = np.arange(31, 400)
    assert np.array_equal(bits[n], bits[n - 31] ^ bits[n - 28])
    # the mirrored polynomial x^31 + x^3 + 1 is another sequence
    assert not np.array_equal(bits, check.lfsr_bits(31, 3, 400).astype(int))


@pytest.mark.parametrize("args", [(7, 7, 10), (7, 0, 10), (7, 6, -1), (7, 6, 10, 0),
                                  (7, 6, 10, 0x80)])
def test_lfsr_refuses_bad_settings(args):
    with pytest.raises(check.CheckError):
        check.lfsr_bits(*args)


def test_serial_bits_send_d8_0_first():
    assert check.serial_bits([0x01, 0x80]).tolist() == [1] + [0] * 14 + [1]
    assert check.serial_bits([0x7F, 0x20]).tolist() == prbs7(16).tolist()


@pytest.mark.parametrize("words", [[], None, [256], [-1], [1.0], ["a"], [True]])
def test_serial_bits_refuse_garbled_words(words):
    with pytest.raises(check.CheckError):
        check.serial_bits(words)


def test_check_stream_catches_one_bit():
    bits = prbs7(200)
    check.check_stream(bits, "prbs7")
    bits[137] ^= 1
    with pytest.raises(check.CheckError, match="bit 137"):
        check.check_stream(bits, "prbs7")


def test_core_word_leaves_bit_0_first():
    check.check_stream(check.serial_bits([0x01, 0, 0, 0] * 3), "core", 0x00000001)
    check.check_stream(check.serial_bits([0, 0, 0, 0x80] * 3), "core", 0x80000000)
    # a serialiser that sends word[31] first puts the single one at the other end
    with pytest.raises(check.CheckError):
        check.check_stream(check.serial_bits([0x80, 0, 0, 0] * 3), "core", 0x00000001)
    with pytest.raises(check.CheckError):
        check.check_stream(check.serial_bits([0, 0, 0, 0x01] * 3), "core", 0x80000000)
    with pytest.raises(check.CheckError):
        check.expected_stream("core", 64)
    with pytest.raises(check.CheckError):
        check.expected_stream("prbs15", 64)


def switched(first, second, boundary, total, word=0x1234ABCD):
    old = check.expected_stream(first, boundary, word)
    new = check.expected_stream(second, total - boundary, word)
    return np.concatenate([old, new])


def test_find_switch_known_boundary():
    bits = switched("prbs31", "prbs7", 320, 1024)
    assert check.find_switch(bits, "prbs31", "prbs7", 150, 480) == (320, 170)
    bits = switched("core", "prbs31", 64, 1024)
    assert check.find_switch(bits, "core", "prbs31", 64, 480, 0x1234ABCD) == (64, 0)


def test_find_switch_misses():
    bits = switched("prbs7", "prbs31", 320, 1024)
    with pytest.raises(check.CheckError, match="more than"):
        check.find_switch(bits, "prbs7", "prbs31", 100, 200)
    # the new pattern may not start before the write was taken
    with pytest.raises(check.CheckError):
        check.find_switch(bits, "prbs7", "prbs31", 400, 480)

    # not reseeded: PRBS31 carries on from a later state
    later = np.concatenate([prbs7(320), check.prbs31(1024)[100:804]])
    with pytest.raises(check.CheckError):
        check.find_switch(later, "prbs7", "prbs31", 100, 480)

    # a third pattern for one word
    third = bits.copy()
    third[320:352] = 0
    with pytest.raises(check.CheckError):
        check.find_switch(third, "prbs7", "prbs31", 100, 480)

    # a boundary off the word grid
    shifted = switched("prbs7", "prbs31", 328, 1024)
    with pytest.raises(check.CheckError):
        check.find_switch(shifted, "prbs7", "prbs31", 100, 480)

    with pytest.raises(check.CheckError):
        check.find_switch(bits[:40], "prbs7", "prbs31", 0, 480)
    with pytest.raises(check.CheckError):
        check.find_switch(bits, "prbs7", "prbs31", None, 480)


def counter_bits(start, count):
    words = [(start + k) % (1 << 32) for k in range(count)]
    return np.concatenate([check.word_bits(word, 1) for word in words])


def test_counting_words():
    assert check.counting_words(counter_bits(0xFFFFFFFE, 5)) == 0xFFFFFFFE
    skipped = np.concatenate([counter_bits(7, 2), counter_bits(10, 2)])
    with pytest.raises(check.CheckError, match="0x0000000a after 0x00000008"):
        check.counting_words(skipped)
    reversed_words = np.concatenate([check.word_bits(7, 1)[::-1], check.word_bits(8, 1)[::-1]])
    with pytest.raises(check.CheckError):
        check.counting_words(reversed_words)
    with pytest.raises(check.CheckError):
        check.counting_words(counter_bits(1, 3)[:70])


def test_keep_rule():
    codes = {"pre": 0, "main": 45, "post": 18}
    good = [(0, codes, 160, True), (1, codes, 161, True), (2, codes, 161, False),
            (3, codes, 158, False), (4, codes, 163, True)]
    assert check.keep_rule_misses(good) == []
    # a change kept on an equal figure, and a better one reverted
    bad = [(0, codes, 160, True), (1, codes, 160, True), (2, codes, 170, False)]
    assert check.keep_rule_misses(bad) == [1, 2]
    with pytest.raises(check.CheckError):
        check.keep_rule_misses([(0, codes, None, None)])


def test_codes_valid():
    assert check.codes_valid({"pre": 0, "main": 63, "post": 0})
    assert check.codes_valid({"pre": 15, "main": 17, "post": 31})
    assert not check.codes_valid({"pre": 0, "main": 45, "post": 17})
    assert not check.codes_valid({"pre": 16, "main": 16, "post": 31})
    assert not check.codes_valid({"pre": 0, "main": 63})
    assert not check.codes_valid({"pre": 0.0, "main": 63, "post": 0})


def test_eye_ratio():
    assert check.eye_ratio(95.0, 100.0) == pytest.approx(0.95)
    assert check.eye_ratio(50.0, 100.0) == pytest.approx(0.5)
    for eye, best in ((50.0, 0.0), (50.0, -20.0), (float("nan"), 100.0), (50.0, float("inf"))):
        with pytest.raises(check.CheckError):
            check.eye_ratio(eye, best)


class LinearPlant:
    def __init__(self, slope, start=40.0):
        self.slope, self.start = slope, start

    def duty_det_pct(self, code):
        return self.start + self.slope * code


def test_lsb():
    assert check.lsb_pct(LinearPlant(0.4)) == pytest.approx(0.4)
    assert check.lsb_pct(LinearPlant(0.8)) == pytest.approx(0.8)
    with pytest.raises(check.CheckError):
        check.lsb_pct(LinearPlant(-0.4, 60.0))


def test_dcc_expected_state():
    assert check.dcc_expected_state((10.5, 40.2)) == "READY"
    assert check.dcc_expected_state((40.2, 10.5)) == "READY"
    assert check.dcc_expected_state((-0.3, 30.0)) == "FAULT_DCC"
    assert check.dcc_expected_state((30.0, -0.3)) == "FAULT_DCC"
    assert check.dcc_expected_state((30.0, 63.2)) == "FAULT_DCC"
    assert check.dcc_expected_state((63.2, 30.0)) == "FAULT_DCC"
    for bad in ((30.0,), (30.0, float("nan")), None):
        with pytest.raises((check.CheckError, TypeError)):
            check.dcc_expected_state(bad)


def test_worst_error_both_orders():
    pairs = [("a", 0.2), ("b", -0.7), ("c", 0.5)]
    assert check.worst_error(pairs) == ("b", -0.7)
    assert check.worst_error(pairs[::-1]) == ("b", -0.7)
    with pytest.raises(check.CheckError):
        check.worst_error([])
    with pytest.raises(check.CheckError):
        check.worst_error([("a", float("nan")), ("b", 0.1)])
