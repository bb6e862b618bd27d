"""Tests of the vth bench's measure: the text of benches/vth.sp from its first measure to the end
of its control block, run by ngspice on sources with known answers (tests/cases/vth/)."""
import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "benches", "vth.sp")
SOURCES = os.path.join(ROOT, "tests", "cases", "vth", "sources.inc")
FIGURE = re.compile(r"^(vth_\w+) = (\S+)\s*$")


def measure_text(bench=BENCH, start_at="let vth_mv"):
    """The text of a vth deck's control block from its first measure (start_at) to its end."""
    text = open(bench).read()
    start = text.index(start_at)
    end = text.index(".endc", start)
    return text[start:end]


def run_case(tmp_path, params, measure, tstop):
    """Figures and exit code of a measure run by ngspice on tests/cases/vth/sources.inc with the
    .param line `params`, from 0 to tstop."""
    deck = (f"* vth measure case\n.param {params}\n.include {SOURCES}\n.control\n"
            f"tran 0.1n {tstop} 0 0.5n\n" + measure + ".endc\n.end\n")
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


def run(tmp_path, vbase=0.3, wdev=0.0, cdev=0.0, rep=0.0, tfall=1250e-9, tstop=1480e-9):
    """Figures and exit code of the measure on sources: VTH at vbase with a triangle of wdev in the
    window, cdev in the coarse rundown, and rep after the second reset; CTH falls at tfall."""
    return run_case(tmp_path, f"vbase={vbase} wdev={wdev} cdev={cdev} rep={rep} tfall={tfall}",
                    measure_text(), tstop)


def test_known_answer(tmp_path):
    rc, f, log = run(tmp_path, wdev=0.002, cdev=-0.003, rep=0.0005)
    assert rc == 0, log
    assert f["vth_window_mv"] == pytest.approx(2.0, abs=0.05)
    assert f["vth_coarse_mv"] == pytest.approx(3.0, abs=0.05)
    assert f["vth_move_mv"] == pytest.approx(3.0, abs=0.05)
    assert f["vth_repeat_mv"] == pytest.approx(0.5, abs=0.02)
    # VTH 300 mV against OUT 240 mV at 129 ns
    assert f["vth_step_mv"] == pytest.approx(60.0, abs=0.1)


@pytest.mark.parametrize("wdev, cdev, worst", [(-0.004, 0.001, 4.0), (0.001, -0.004, 4.0),
                                               (0.004, -0.001, 4.0), (-0.001, 0.004, 4.0)])
def test_worst_of_window_and_coarse_either_sign(tmp_path, wdev, cdev, worst):
    rc, f, log = run(tmp_path, wdev=wdev, cdev=cdev)
    assert rc == 0, log
    assert f["vth_move_mv"] == pytest.approx(worst, abs=0.05)
    assert f["vth_window_mv"] == pytest.approx(abs(wdev) * 1e3, abs=0.05)
    assert f["vth_coarse_mv"] == pytest.approx(abs(cdev) * 1e3, abs=0.05)


@pytest.mark.parametrize("tfall", [1475e-9, 1600e-9])
def test_comparator_that_never_falls_in_the_rundown_fails(tmp_path, tfall):
    # it falls only after the rundown (at the second reset), or not at all
    rc, f, log = run(tmp_path, tfall=tfall)
    assert rc != 0
    assert "never fell" in log
    assert "vth_move_mv" not in f


def test_short_run_fails(tmp_path):
    # the second reset's sample at 1469 ns is beyond the run
    rc, f, log = run(tmp_path, tstop=1400e-9)
    assert rc != 0
    assert "found nothing" in log
