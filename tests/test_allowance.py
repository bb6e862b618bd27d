"""Tests of the threshold comparator's offset allowance search (kiestep.allowance)."""
import sys
import os

import numpy as np
import pytest

from kiestep import allowance

sys.path.insert(0, os.path.dirname(__file__))
from test_model import noisy  # noqa: E402


def window(lo, hi):
    return lambda d: lo < d < hi


def test_known_edges_within_the_resolution():
    lo, hi = allowance.allowance(window(-4.3e-3, 7.6e-3))
    assert -4.3e-3 < lo <= -4.3e-3 + allowance.RESOLUTION_V
    assert 7.6e-3 - allowance.RESOLUTION_V <= hi < 7.6e-3


def test_edges_follow_their_sign():
    lo, hi = allowance.allowance(window(-9.1e-3, 2.2e-3))
    assert lo == pytest.approx(-9.0e-3, abs=allowance.RESOLUTION_V)
    assert hi == pytest.approx(2.1e-3, abs=allowance.RESOLUTION_V)


def test_reach_caps_an_edge_that_never_fails():
    lo, hi = allowance.allowance(window(-1.0, 1.0))
    assert (lo, hi) == (-allowance.REACH_V, allowance.REACH_V)


def test_failing_start_raises():
    with pytest.raises(allowance.AllowanceError):
        allowance.allowance(window(1e-3, 5e-3))


def sweep_figures(t_max=1.8, dnl=0.2, missing=()):
    return {"t_us": np.array([1.2, t_max]), "dnl": {5: dnl, 6: -0.1}, "missing": list(missing)}


def test_rows_hold_on_each_figure():
    assert allowance.rows_hold(sweep_figures())
    assert not allowance.rows_hold(sweep_figures(t_max=2.01))
    assert not allowance.rows_hold(sweep_figures(dnl=-0.6))
    assert not allowance.rows_hold(sweep_figures(missing=[7]))


def test_rows_hold_needs_its_figures():
    with pytest.raises(allowance.AllowanceError):
        allowance.rows_hold({"t_us": np.array([1.0]), "dnl": {}})
    with pytest.raises(allowance.AllowanceError):
        allowance.rows_hold({"t_us": "garbled", "dnl": {1: 0.1}, "missing": []})


def test_ideal_model_allows_a_wide_threshold_offset():
    from kiestep import model_bench
    # The ideal threshold is 88 LSB (86 mV) above VG: an offset of a few mV either way only moves
    # the hand-over, which the fine count takes up.
    sweep = lambda p: model_bench.sweep(p, per_lsb=2)
    lo, hi = allowance.threshold_allowance(noisy(), sweep)
    assert lo <= -4e-3 and hi >= 4e-3
