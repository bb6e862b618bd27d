"""Tests of the vthstep bench's measure: the text of benches/vthstep.sp from its first measure to
the end of its control block, run by ngspice on the vth bench's sources with known answers
(tests/cases/vth/)."""
import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "benches", "vthstep.sp")
SOURCES = os.path.join(ROOT, "tests", "cases", "vth", "sources.inc")
FIGURE = re.compile(r"^(vth_\w+) = (\S+)\s*$")


def measure_text():
    text = open(BENCH).read()
    start = text.index("let v0 = -1")
    end = text.index(".endc", start)
    return text[start:end]


def run(tmp_path, vbase, tstop=135e-9):
    """Figures and exit code of the measure with VTH at vbase and OUT at 240 mV up to 129 ns."""
    deck = (f"* vthstep measure case\n.param vbase={vbase} wdev=0 cdev=0 rep=0 tfall=1250n\n"
            f".include {SOURCES}\n.control\ntran 0.1n {tstop} 0 0.5n\n"
            + measure_text() + ".endc\n.end\n")
    path = tmp_path / "case.sp"
    path.write_text(deck)
    res = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=60,
                         cwd=tmp_path)
    out = {}
    for line in (res.stdout + res.stderr).splitlines():
        m = FIGURE.match(line.strip())
        if m:
            out[m.group(1)] = float(m.group(2))
    return res.returncode, out, res.stdout + res.stderr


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
