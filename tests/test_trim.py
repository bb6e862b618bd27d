"""Tests of the trim arithmetic (kiestep.trim) on code sets whose answers are worked by hand."""
import math

import pytest

from kiestep import trim

X10, X10H, X90, X90H = trim.TRIM_READS


def reads(c10, c10h, c90, c90h):
    return {X10: c10, X10H: c10h, X90: c90, X90H: c90h}


def test_gain_known_answer():
    # (mean(461, 461) - mean(51, 52)) / 409.6 = 409.5 / 409.6
    assert trim.gain(reads(51, 52, 461, 461)) == pytest.approx(409.5 / 409.6, abs=1e-12)


def test_gain_catches_doubled_span_and_swapped_ends():
    assert trim.gain(reads(102, 103, 921, 921)) == pytest.approx((921 - 102.5) / 409.6)
    # swapped ends give a negative gain, which no trim accepts
    g = trim.gain(reads(461, 461, 51, 52))
    assert g < 0
    with pytest.raises(ValueError):
        trim.trim_from_gain(g)


def test_trim_from_gain_both_signs():
    assert trim.trim_from_gain(1.0) == 32
    assert trim.trim_from_gain(1.01) == 42     # 32 (32.32 - 31) = 42.24
    assert trim.trim_from_gain(0.99) == 22     # 32 (31.68 - 31) = 21.76
    assert trim.trim_from_gain(1.02) == 52     # 32 (32.64 - 31) = 52.48


@pytest.mark.parametrize("g", [0.96, 1.04, 2.0])
def test_trim_out_of_range_is_reported_not_clamped(g):
    with pytest.raises(trim.TrimError):
        trim.trim_from_gain(g)


def test_trim_range_ends_are_legal():
    assert trim.trim_from_gain(31.0 / 32.0) == 0
    assert trim.trim_from_gain((31.0 + 63.0 / 32.0) / 32.0) == 63


def test_acceptance_band():
    assert trim.accepted(1.0016)
    assert trim.accepted(0.9984)
    assert not trim.accepted(1.0018)
    assert not trim.accepted(0.9982)


def test_step_direction_and_range():
    assert trim.step_toward_one(32, 1.002) == 33
    assert trim.step_toward_one(32, 0.998) == 31
    with pytest.raises(trim.TrimError):
        trim.step_toward_one(63, 1.01)
    with pytest.raises(trim.TrimError):
        trim.step_toward_one(0, 0.99)


def test_better_in_both_orders():
    a, b = (32, 1.003), (33, 0.999)
    assert trim.better([a, b]) == b
    assert trim.better([b, a]) == b
    c, d = (40, 0.995), (41, 1.004)
    assert trim.better([c, d]) == d
    assert trim.better([d, c]) == d


def test_offset_word_quarter_lsb():
    # code - ideal: 1.8, 1.3, 2.2, 1.7; mean 1.75
    assert trim.offset_word(reads(53, 53, 463, 463)) == 1.75
    # code - ideal: -1.2, -1.7, -0.8, -1.3; mean -1.25 (the four ideals sum to 1025, so the mean
    # of four reads always falls on a quarter LSB)
    assert trim.offset_word(reads(50, 50, 460, 460)) == -1.25
    # the sign follows the codes: 1031 / 4 - 256.25 = 1.5
    assert trim.offset_word(reads(52, 53, 463, 463)) == 1.5


def test_error_and_host_code():
    assert trim.error_lsb(0.95, 490, 1.75) == pytest.approx(1.85)
    assert trim.error_lsb(0.05, 27, 1.75) == pytest.approx(-0.35)
    assert trim.error_lsb(0.05, 27, -1.75) == pytest.approx(3.15)
    # the host subtracts first, then saturates: a raw count over 511 is still a valid input
    assert trim.host_code(515, 6.0) == (509, False)
    assert trim.host_code(520, 2.0) == (511, True)
    assert trim.host_code(3, 6.0) == (0, False)


@pytest.mark.parametrize("bad", [
    {X10: 51, X10H: 52, X90: 461},                      # a read missing
    {X10: 51, X10H: 52, X90: 461, X90H: "461"},         # garbled code
    {X10: 51, X10H: 52, X90: 461, X90H: 1024},          # not a 10-bit count
    {X10: 51, X10H: 52, X90: 461, X90H: 460.5},         # not a count
    [51, 52, 461, 461],                                 # not a mapping
])
def test_garbled_reads_fail(bad):
    with pytest.raises(ValueError):
        trim.gain(bad)
    with pytest.raises(ValueError):
        trim.offset_word(bad)


def test_garbled_scalars_fail():
    with pytest.raises(ValueError):
        trim.trim_from_gain(float("nan"))
    with pytest.raises(ValueError):
        trim.error_lsb(0.95, "490", 1.0)
    with pytest.raises(ValueError):
        trim.ideal_code(math.nan)
