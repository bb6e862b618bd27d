"""Tests of the comparator benches' offset measure (benches/comp.sp and benches/compth.sp): a known
offset planted in series with INP, in both signs, and an offset beyond the bisection's +-16 mV,
which must fail."""
import os
import re
import shutil
import subprocess

import pytest

from kiestep import conversion, corners

# each bench's cell and its instance line; both benches take IB from kiestep_bias
BENCHES = {"comp": ("kiestep_comp", "xdut VDDC 0 {inp} INN cclk OUT IB"),
           "compth": ("kiestep_compth", "xdut VDDA 0 {inp} INN CLKP OUT IB")}


def run_planted(tmp_path, offset_mv, bench="comp", decide=1):
    """The bench at tt with `offset_mv` in series with INP: the comparator trips when INP exceeds
    its own trip point by that much, so the bench must read its offset that much higher. decide 0
    is the bisection alone, as the rows over mismatch samples run it."""
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is needed for these tests")
    cell, line = BENCHES[bench]
    dut = f"{line.format(inp='INP')} {cell}"
    text = open(os.path.join(conversion.ROOT, "benches", f"{bench}.sp")).read()
    assert dut in text, "the bench's device line changed; update this test"
    planted = f"vplant INP INPD dc {offset_mv}m\n{line.format(inp='INPD')} {cell}"
    assert ".param decide=1\n" in text, "the bench's decide parameter changed; update this test"
    text = text.replace(".param decide=1\n", f".param decide={decide}\n")
    title, body = text.split("\n", 1)
    deck = "\n".join([title, corners.header("tt"),
                      f".include {conversion.ROOT}/spice/{cell}.spice",
                      f".include {conversion.ROOT}/spice/kiestep_bias.spice",
                      body.replace(dut, planted)])
    work = tmp_path / f"{bench}_plant{offset_mv}_d{decide}"
    work.mkdir()
    (work / "bench.sp").write_text(deck)
    (work / ".spiceinit").write_text(conversion.spiceinit(corners.pdk_root()))
    res = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=work, capture_output=True, text=True,
                         timeout=300)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", res.stdout, re.M))
    return res.returncode, figures, res.stdout


@pytest.fixture(scope="module", params=sorted(BENCHES))
def bench(request):
    return request.param


@pytest.fixture(scope="module")
def baseline(tmp_path_factory, bench):
    rc, figures, out = run_planted(tmp_path_factory.mktemp(bench), 0, bench)
    assert rc == 0, out[-2000:]
    return float(figures["vos_mv"])


@pytest.mark.parametrize("offset_mv", [4, -7])
def test_planted_offset_is_read(tmp_path, bench, baseline, offset_mv):
    rc, figures, out = run_planted(tmp_path, offset_mv, bench)
    assert rc == 0, out[-2000:]
    # the bisection ends with the trip between two readings 1/16 mV apart; a factor of 2 or a
    # swapped sign misses by 4 mV or more
    assert float(figures["vos_mv"]) - baseline == pytest.approx(offset_mv, abs=0.1)
    assert float(figures["t_dec_ns"]) < 4.9


@pytest.mark.parametrize("offset_mv", [20, -20])
def test_offset_beyond_the_bisection_fails(tmp_path, bench, offset_mv):
    rc, figures, out = run_planted(tmp_path, offset_mv, bench)
    assert rc != 0
    assert "vos_mv" not in figures or figures["vos_mv"] == ""
    assert "at every offset" in out


def test_bisection_alone_reads_the_same_offset(tmp_path, bench, baseline):
    """decide = 0 (the mismatch rows) reads the offset as the whole bench does, and stops there."""
    rc, figures, out = run_planted(tmp_path, 4, bench, decide=0)
    assert rc == 0, out[-2000:]
    assert float(figures["vos_mv"]) - baseline == pytest.approx(4, abs=0.1)
    assert "t_dec_ns" not in figures and "iavg_ua" not in figures
