"""Tests of the stability measure (benches/stb_margin.ctl) on loops built from ideal elements."""
import math
import os
import re
import shutil
import subprocess

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def run_deck(name):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice not found: the stability measure can't be tested"
    result = subprocess.run([ngspice, "-b", name + ".sp"], cwd=CASES, capture_output=True,
                            text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result.returncode, figures, result.stdout + result.stderr


def crossings(loop_gain):
    """Unity crossings of a closed-form loop gain on a dense grid: (frequency, margin) pairs."""
    f = np.logspace(0, 10, 400001)
    t = loop_gain(2j * np.pi * f)
    magnitude = np.abs(t)
    phase = np.unwrap(np.angle(t)) * 180 / np.pi
    above = magnitude >= 1
    found = []
    for k in np.nonzero(above[:-1] != above[1:])[0]:
        w = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
        found.append((f[k] * (f[k + 1] / f[k]) ** w, 180 + phase[k] + w * (phase[k + 1] - phase[k])))
    return found


def two_pole_margin(a0, f1, f2):
    """Crossing and margin of a0 / ((1 + jf/f1)(1 + jf/f2)), solved exactly."""
    b = 1 / f1**2 + 1 / f2**2
    c = 1 - a0**2
    a = 1 / (f1**2 * f2**2)
    fc = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return fc, 180 - math.degrees(math.atan(fc / f1)) - math.degrees(math.atan(fc / f2))


# deck loops: a0 2e4 into a 1k/1k divider, so the loop's DC gain is 1e4
def test_two_pole_margin():
    rc, figures, log = run_deck("stb_two_pole")
    assert rc == 0, log
    fc, pm = two_pole_margin(1e4, 1e3, 10e6)
    assert abs(pm - 51.83) < 0.01
    assert figures["pm_deg"] == pytest.approx(pm, abs=0.1)
    assert figures["fc_hz"] == pytest.approx(fc, rel=0.005)
    assert figures["crossings"] == 1


@pytest.mark.parametrize("deck", ["stb_two_loops_ab", "stb_two_loops_ba"])
def test_worst_of_two_loops_in_either_order(deck):
    rc, figures, log = run_deck(deck)
    assert rc == 0, log
    _, pm_a = two_pole_margin(1e4, 1e3, 10e6)
    _, pm_b = two_pole_margin(1e4, 1e3, 3e6)
    assert figures["pm_a_deg"] == pytest.approx(pm_a, abs=0.1)
    assert figures["pm_b_deg"] == pytest.approx(pm_b, abs=0.1)
    assert figures["pm_deg"] == pytest.approx(pm_b, abs=0.1)


def resonance_loop(s):
    w0 = 2 * np.pi * 5e6
    return 1e4 / (1 + s / (2 * np.pi * 100)) / (1 + s / (w0 * 10) + (s / w0) ** 2)


def notch_loop(s):
    wn = 2 * np.pi * 1e6
    return 3e4 / (1 + s / (2 * np.pi * 100)) * (1 + 0.3 * s / wn + (s / wn) ** 2) / (
        1 + 1.3 * s / wn + (s / wn) ** 2)


@pytest.mark.parametrize("deck, loop_gain, worst", [
    ("stb_resonance", resonance_loop, 2),
    ("stb_notch", notch_loop, 0),
])
def test_smallest_margin_over_crossings(deck, loop_gain, worst):
    expected = crossings(loop_gain)
    assert len(expected) == 3
    margins = [pm for _, pm in expected]
    assert int(np.argmin(margins)) == worst
    rc, figures, log = run_deck(deck)
    assert rc == 0, log
    assert figures["crossings"] == 3
    assert figures["fc_hz"] == pytest.approx(expected[0][0], rel=0.005)
    assert figures["pm_deg"] == pytest.approx(min(margins), abs=0.3)


@pytest.mark.parametrize("deck, reason", [
    ("stb_no_crossing_high", "still at or above 1 at the highest frequency"),
    ("stb_no_crossing_low", "not above 1 at the lowest frequency"),
    ("stb_positive_feedback", "not negative feedback"),
    ("stb_one_frequency", "fewer than two frequencies"),
])
def test_unmeasurable_loop_fails(deck, reason):
    rc, figures, log = run_deck(deck)
    assert rc == 1, log
    failures = [line for line in log.splitlines() if line.startswith("stb: test loop: ")]
    assert len(failures) == 1 and reason in failures[0], log
    assert "pm_deg" not in figures


def test_bench_uses_the_shared_measure():
    bench = open(os.path.join(ROOT, "benches", "stb.sp")).read()
    assert bench.count(".include $ROOT/benches/stb_margin.ctl") == 2
    assert "while" not in bench
    assert "pm_deg = $&pm_worst" in bench or "let pm_deg = pm_worst" in bench
