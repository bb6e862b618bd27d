"""Tests of the hand-over sweep's count arithmetic (kiestep.handover.counts)."""
import pytest

from kiestep import conversion, handover


def test_counts_from_code_and_time():
    # Nc = 4, Nf = 10: code 138, 103 + 14 cycles = 1.17 us
    assert handover.counts({"code": 138, "t_conv_us": 1.17}) == (4, 10)
    # fine only: Nc = 0, Nf = 60
    assert handover.counts({"code": 60, "t_conv_us": 1.63}) == (0, 60)
    # either side of a hand-over: Nc = 3, Nf = 42 (45 cycles) and Nc = 4, Nf = 11 (15 cycles)
    assert handover.counts({"code": 138, "t_conv_us": 1.48}) == (3, 42)
    assert handover.counts({"code": 139, "t_conv_us": 1.18}) == (4, 11)


@pytest.mark.parametrize("result", [
    {"code": 139, "t_conv_us": 1.48},     # 45 cycles cannot give code 139
    {"code": 10, "t_conv_us": 1.50},      # more cycles than the code allows
])
def test_counts_that_do_not_fit_fail(result):
    with pytest.raises(conversion.ConversionError):
        handover.counts(result)
