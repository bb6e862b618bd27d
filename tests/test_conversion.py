"""Tests of the conversion bench's measurements (kiestep.conversion): the control logic under d_cosim
with comparator decisions at known times in place of the macro's core, so that code, conversion time
and supply current have known answers; and the parsing of a conversion's log."""
import os
import shutil
import subprocess

import pytest

from kiestep import constants, conversion, corners

TOOLS = all(shutil.which(t) for t in ("ngspice", "iverilog"))


def known_dut(cth_fall_ns, czc_fall_ns, load_ohm=10e3):
    """CTH high until cth_fall_ns and CZC high until czc_fall_ns (1 = OUT above the threshold),
    driven as the comparators' buffers would be; a resistor loads VDDA."""
    def src(name, t):
        if t is None:
            return f"v{name.lower()} {name} 0 0"
        return f"v{name.lower()} {name} 0 pwl(0 1.2 {t}n 1.2 {t + 0.05:g}n 0)"
    return "\n".join([src("CTH", cth_fall_ns), src("CZC", czc_fall_ns),
                      f"rload VDDA 0 {load_ohm:g}"])


@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    if not TOOLS:
        pytest.fail("ngspice and iverilog are needed for these tests")
    out = tmp_path_factory.mktemp("logic") / "kiestep_ctrl.vvp"
    src = [os.path.join(conversion.ROOT, "rtl", f) for f in conversion.RTL]
    subprocess.run(["iverilog", "-g2012", "-o", str(out)] + src, check=True)
    return str(out)


def run_known(tmp_path, vvp, cth_ns, czc_ns, **kw):
    return conversion.run(str(tmp_path), corners.header("tt"), "", vvp, 0.95, 32, 1.2, 27.0,
                          corners.pdk_root(), timeout_s=300, dut=known_dut(cth_ns, czc_ns, **kw))


def test_95_percent_sequence(tmp_path, vvp):
    # The window opens at 160 ns (START seen at 30 ns, 3 + N_CHK = 13 reset cycles). The check
    # strobe is read at 1170 ns; CTH falling at 1305 ns is first seen at 1310 ns: Nc = 14. CZC
    # falling at 1695 ns is first seen at 1700 ns: Nf = 39. CODE loads at 1710 ns and DONE rises at
    # 1720 ns: 1.56 us (103 + Nc + Nf cycles) after the window opened.
    r = run_known(tmp_path, vvp, 1305, 1695)
    assert r["code"] == 14 * 32 + 39
    assert r["ovr"] == 0
    assert r["t_conv_us"] == pytest.approx(1.56, abs=0.002)
    # 1.2 V into 10 kohm through the bench's 0.5 ohm
    assert r["iavdd_ua"] == pytest.approx(1.2 / 10000.5 * 1e6, rel=0.005)


def test_folders_with_capitals(tmp_path, vvp):
    # ngspice lowercases .model strings: a run folder and a logic file under folders with capitals
    # (as a clone under /tmp/tmp.RQd... has) must still convert
    logic = tmp_path / "Logic" / "Ctrl.vvp"
    logic.parent.mkdir()
    shutil.copyfile(vvp, logic)
    r = conversion.run(str(tmp_path / "RunHere"), corners.header("tt"), "", str(logic), 0.95, 32,
                       1.2, 27.0, corners.pdk_root(), timeout_s=300, dut=known_dut(1305, 1695))
    assert r["code"] == 14 * 32 + 39


def test_logic_compiled_into_the_run_folder(tmp_path, vvp):
    # the main job compiles the logic into the folder it converts in, so the file to be copied in
    # is already there
    shutil.copyfile(vvp, tmp_path / conversion.LOGIC)
    r = run_known(tmp_path, str(tmp_path / conversion.LOGIC), 1305, 1695)
    assert r["code"] == 14 * 32 + 39


def test_fine_only_and_other_load(tmp_path, vvp):
    # CTH already low at the check: no coarse phase. CZC first seen low at 1430 ns: Nf = 26.
    r = run_known(tmp_path, vvp, None, 1425, load_ohm=20e3)
    assert r["code"] == 26
    assert r["t_conv_us"] == pytest.approx(1.29, abs=0.002)
    assert r["iavdd_ua"] == pytest.approx(1.2 / 20000.5 * 1e6, rel=0.005)


def test_coarse_cap_sets_ovr(tmp_path, vvp):
    # CTH never falls: the coarse count stops at its cap with OVR.
    r = run_known(tmp_path, vvp, 5000, 5000)
    assert r["code"] == constants.NC_MAX * constants.FINE_PER_COARSE
    assert r["ovr"] == 1


def test_no_done_is_a_failure(tmp_path, vvp):
    d = conversion.deck(corners.header("tt"), "", vvp, 0.5, 32, 1.2, 27.0, t_stop=400e-9,
                        dut=known_dut(1305, 1695))
    (tmp_path / ".spiceinit").write_text(conversion.spiceinit(corners.pdk_root()))
    (tmp_path / "conversion.sp").write_text(d)
    res = subprocess.run(["ngspice", "-b", "conversion.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=120)
    with pytest.raises(conversion.ConversionError):
        conversion.parse(res.stdout + res.stderr)


def test_parse_known_log():
    log = "x\nKIESTEP code = 487\nKIESTEP ovr = 0\nKIESTEP t_conv_us = 1.55\nKIESTEP iavdd_ua = 120.0\n"
    r = conversion.parse(log)
    assert r == {"code": 487, "ovr": 0, "t_conv_us": 1.55, "iavdd_ua": 120.0}


@pytest.mark.parametrize("log", [
    "",
    "KIESTEP code = 487\nKIESTEP ovr = 0\nKIESTEP t_conv_us = 1.55\n",            # a figure missing
    "KIESTEP code = 4x7\nKIESTEP ovr = 0\nKIESTEP t_conv_us = 1.55\nKIESTEP iavdd_ua = 1\n",
    "KIESTEP code = 487.5\nKIESTEP ovr = 0\nKIESTEP t_conv_us = 1.55\nKIESTEP iavdd_ua = 1\n",
    "KIESTEP code = 2048\nKIESTEP ovr = 0\nKIESTEP t_conv_us = 1.55\nKIESTEP iavdd_ua = 1\n",
    "KIESTEP code = 487\nKIESTEP ovr = 0\nKIESTEP t_conv_us = -1.55\nKIESTEP iavdd_ua = 1\n",
])
def test_parse_garbled_fails(log):
    with pytest.raises(conversion.ConversionError):
        conversion.parse(log)


def test_deck_trim_bits_and_input():
    d = conversion.deck(corners.header("tt"), "cells.spice", "x.vvp", 0.25, 33, 1.2, 27.0)
    assert "vtrim0 trim0_s 0 1.2" in d and "vtrim5 trim5_s 0 1.2" in d
    assert "vtrim1 trim1_s 0 0" in d and "vtrim4 trim4_s 0 0" in d
    assert "iin IIN 0 pwl(0 0 20n 5.000000e-07)" in d
    with pytest.raises(ValueError):
        conversion.deck(corners.header("tt"), "c", "x", 0.25, 64, 1.2, 27.0)


def test_corner_header_sets_trim_conditions():
    h = conversion.corner_header(corners.header("slow"), 1.2, 27.0)
    assert "mos_ss" in h
    assert ".temp -40" not in h and ".param vdd=1.08" not in h
    assert h.rstrip().endswith(".param vdd=1.2")
    assert ".temp 27" in h
