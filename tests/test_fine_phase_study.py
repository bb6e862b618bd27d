"""Tests of tools/fine_phase_study.py on the ideal parameters of tests/test_model.py: two replica
cycles fewer before the check lower the check threshold by two replica steps (16 LSB with one unit
on C/8), the preamps scale as asked, and bad arguments raise."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
import fine_phase_study  # noqa: E402
from kiestep import constants  # noqa: E402
from test_model import ideal  # noqa: E402


def params():
    return ideal(v_n_comp=0.0, v_n_integ=0.0, s_n_coarse=0.0, s_n_fine=0.0, tau_p=2e-9,
                 tau_p_th=1e-9)


def test_fewer_check_cycles_lower_the_longest_fine_count():
    base = fine_phase_study.study_params(params(), 1.0, constants.N_CHK, 0)
    fewer = fine_phase_study.study_params(params(), 1.0, constants.N_CHK - 2, 0)
    assert base["nf_max"] - fewer["nf_max"] == pytest.approx(16, abs=1)
    assert fewer["t_max_us"] < base["t_max_us"]


def test_preamps_scale_and_the_input_is_left_alone():
    p = params()
    r = fine_phase_study.study_params(p, 0.5, constants.N_CHK, 0)
    assert r["tau_p_ns"] == pytest.approx(1.0)
    assert r["tau_p_th_ns"] == pytest.approx(0.5)
    assert p["tau_p"] == 2e-9


@pytest.mark.parametrize("scale, n_chk, n_add", [(0.0, 10, 4), (-1.0, 10, 4),
                                                 (1.0, constants.N_CHK + 1, 4), (1.0, -1, 4),
                                                 (1.0, 10, -1)])
def test_bad_arguments_raise(scale, n_chk, n_add):
    with pytest.raises(ValueError):
        fine_phase_study.study_params(params(), scale, n_chk, n_add)
