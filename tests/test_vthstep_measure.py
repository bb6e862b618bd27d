"""Tests of the vthstep bench's measure: the text of benches/vthstep.sp from its first measure to
the end of its control block, run by ngspice on the vth bench's sources with known answers
(tests/cases/vth/)."""
import os

import pytest

from test_vth_measure import ROOT, measure_text, run_case

BENCH = os.path.join(ROOT, "benches", "vthstep.sp")


def run(tmp_path, vbase, tstop=135e-9):
    """Figures and exit code of the measure with VTH at vbase and OUT at 240 mV up to 129 ns."""
    return run_case(tmp_path, f"vbase={vbase} wdev=0 cdev=0 rep=0 tfall=1250n",
                    measure_text(BENCH, "let v0 = -1"), tstop)


@pytest.mark.parametrize("vbase, step_mv", [(0.3, 60.0), (0.32, 80.0), (0.2, -40.0)])
def test_known_answer_either_sign(tmp_path, vbase, step_mv):
    rc, f, log = run(tmp_path, vbase)
    assert rc == 0, log
    assert f["vth_step_mv"] == pytest.approx(step_mv, abs=0.1)


def test_short_run_fails(tmp_path):
    # the sample at 129 ns is beyond the run
    rc, f, log = run(tmp_path, 0.3, tstop=100e-9)
    assert rc != 0
    assert "found nothing" in log
    assert "vth_step_mv" not in f
