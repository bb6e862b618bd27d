"""Tests of the crossing sweep's reading and judging (kiestep.crossings) on logs whose figures are
known, with no simulation."""
import os
import tomllib

import pytest

from kiestep import crossings

CASES = os.path.join(os.path.dirname(__file__), "cases", "crossings")


def case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def test_parse_log_reads_the_deck_figures():
    figures = crossings.parse_log(case("stb_run.log"))
    assert figures["pm_deg"] == pytest.approx(62.7804)
    assert figures["pm_reset_deg"] == pytest.approx(62.7804)
    assert figures["pm_integ_deg"] == pytest.approx(72.8705)
    assert figures["idd_ua"] == pytest.approx(66.691)
    # simulator lines with an equals sign are not figures
    assert "TEMP" not in figures and "info" not in figures


def test_parse_log_exponent_sign_and_last_value():
    figures = crossings.parse_log("a = 1\nq_pair_fc = -1.5e-1\nx = 2.0e+3\na = 4\n"
                                  "idip = -1.7e-04 at= 2.1e-05\nb = abc\n")
    assert figures == {"a": 4.0, "q_pair_fc": -0.15, "x": 2000.0}


def test_failed_brownout_log_has_no_judged_figure():
    figures = crossings.parse_log(case("brownout_failed_run.log"))
    assert "ib_ua" not in figures
    assert figures["ipre"] == pytest.approx(2.265122e-05)


@pytest.mark.parametrize("value, low, high, verdict", [
    (53.9, 55.0, None, "miss"),
    (56.5, 55.0, None, "close"),
    (62.8, 55.0, None, "met"),
    (4.2, None, 4.0, "miss"),
    (3.9, None, 4.0, "close"),
    (1.6, None, 4.0, "met"),
    (0.87, 0.69, 0.81, "miss"),
    (0.64, 0.69, 0.81, "miss"),
    (0.806, 0.69, 0.81, "close"),
    (0.80, 0.69, 0.81, "met"),
    (0.694, 0.69, 0.81, "close"),
    (0.75, 0.69, 0.81, "met"),
    (-1.2, -1.0, 1.0, "miss"),
    (1.2, -1.0, 1.0, "miss"),
    (-0.12, -1.0, 1.0, "met"),
    (-0.05, 0.0, None, "miss"),
    (0.99, 0.0, None, "met"),
])
def test_judge(value, low, high, verdict):
    assert crossings.judge(value, low, high) == verdict


def test_judge_half_and_double_of_a_bound():
    assert crossings.judge(0.5, 1.0, None) == "miss"
    assert crossings.judge(2.0, 1.0, None) == "met"
    assert crossings.judge(8.0, None, 4.0) == "miss"
    assert crossings.judge(2.0, None, 4.0) == "met"


def write_tree(root, figures_of):
    """A sweep output tree as signoff sim leaves it, one run.log a bench and crossing."""
    for process, passive, temp, vdd in crossings.crossings():
        corner = crossings.corner_name(process, passive)
        for bench in crossings.BENCHES:
            run = os.path.join(root, corner, "spec", bench, f"{corner}_temp_{temp:.1f}_vdd_{vdd:g}")
            os.makedirs(run)
            lines = [f"{name} = {value}" for name, value in
                     figures_of(bench, process, passive, temp, vdd).items()]
            with open(os.path.join(run, "run.log"), "w") as f:
                f.write("Doing analysis at TEMP = 27\n" + "\n".join(lines) + "\n")


GOOD = {"stb": {"pm_deg": 62.0}, "startup": {"ib_ua": 6.0, "vcas_drop_v": 0.75},
        "brownout": {"ib_ua": 6.0, "t_recover_us": 0.8},
        "comp": {"t_dec_ns": 1.5, "iavg_ua": 20.0},
        "steer": {"bus_move_mv": 3.0, "q_pair_fc": 0.1, "t_on_err_ps": 10.0, "t_clk_cur_ns": 0.8,
                  "trim_step_min": 0.99, "casc_margin_mv": 80.0},
        "ratio": {"ratio_err_pct": 0.01}, "vth": {"vth_move_mv": 2.0}}


def test_collect_and_evaluate_find_the_one_miss(tmp_path):
    def figures_of(bench, process, passive, temp, vdd):
        figures = dict(GOOD[bench])
        if bench == "stb" and (process, passive, temp, vdd) == ("ff", "wcs", -40.0, 1.32):
            figures["pm_deg"] = 53.9
        if bench == "stb" and (process, passive, temp, vdd) == ("ss", "wcs", -40.0, 1.32):
            figures["pm_deg"] = 56.5
        return figures

    write_tree(str(tmp_path), figures_of)
    found = crossings.collect(str(tmp_path))
    assert len(found) == 16 * len(crossings.BENCHES)
    results = crossings.evaluate(found)
    flagged = [(r[0], r[2], r[4]) for r in results if r[4] != "met"]
    assert flagged == [(("ss", "wcs", -40.0, 1.32), "pm_deg", "close"),
                       (("ff", "wcs", -40.0, 1.32), "pm_deg", "miss")]
    text = crossings.document(found, results, "abc1234", "2026-12-23", "## Notes\n\nkept\n")
    assert "| ff | wcs | -40 | 1.32 | 53.9 (miss) |" in text
    assert "| ss | wcs | -40 | 1.32 | 56.5 (close) |" in text
    assert text.endswith("## Notes\n\nkept\n")


def test_missing_figure_fails(tmp_path):
    def figures_of(bench, process, passive, temp, vdd):
        figures = dict(GOOD[bench])
        if bench == "brownout" and (process, temp) == ("ss", -40.0):
            del figures["ib_ua"]
        return figures

    write_tree(str(tmp_path), figures_of)
    with pytest.raises(crossings.CrossingError, match="brownout printed no ib_ua"):
        crossings.evaluate(crossings.collect(str(tmp_path)))


def test_missing_run_fails(tmp_path):
    write_tree(str(tmp_path), lambda bench, *rest: dict(GOOD[bench]))
    run = os.path.join(str(tmp_path), "ff_bcs", "spec", "comp", "ff_bcs_temp_105.0_vdd_1.32", "run.log")
    os.remove(run)
    with pytest.raises(crossings.CrossingError, match="no figures from comp at ff_bcs"):
        crossings.evaluate(crossings.collect(str(tmp_path)))


def test_garbled_figure_fails(tmp_path):
    write_tree(str(tmp_path), lambda bench, *rest: dict(GOOD[bench]))
    run = os.path.join(str(tmp_path), "ss_bcs", "spec", "stb", "ss_bcs_temp_-40.0_vdd_1.08", "run.log")
    with open(run, "w") as f:
        f.write("pm_deg = nan-ish\n")
    with pytest.raises(crossings.CrossingError, match="stb printed no pm_deg"):
        crossings.evaluate(crossings.collect(str(tmp_path)))


@pytest.mark.parametrize("code, text", [
    (1, "startup ss_wcs temp=-40.0 vdd=1.08: ib_ua=5.2\n"),
    (0, "brownout ss_wcs temp=-40.0 vdd=1.08: ngspice: error: the bias had not started\n"),
    (0, "row brownout, not measured: 1 of 1 runs gave no value\n"),
    (0, "SIGNOFF ERROR: at.vdd takes numbers\n"),
])
def test_check_sim_fails_a_failed_run(code, text):
    with pytest.raises(crossings.CrossingError):
        crossings.check_sim("ss_wcs", code, text)


def test_check_sim_passes_a_clean_run():
    crossings.check_sim("ss_wcs", 0, "startup ss_wcs temp=-40.0 vdd=1.08: ib_ua=5.2\n"
                                     "Not a sign-off. Schematic of kiestep_bias\n")


def test_sweep_config_keeps_the_signoff_settings():
    with open(os.path.join(crossings.ROOT, "signoff", "kiestep.toml"), "rb") as f:
        settings = tomllib.load(f)
    config = tomllib.loads(crossings.sweep_config(settings))
    assert config["spice"] == settings["spice"]
    assert config["library"] == settings["library"]
    assert [c["name"] for c in config["corner"]] == ["ss_wcs", "ss_bcs", "ff_wcs", "ff_bcs"]
    assert [(c["process"], c["res"], c["cap"], c["hbt"]) for c in config["corner"]] == [
        ("ss", "wcs", "wcs", "wcs"), ("ss", "bcs", "bcs", "bcs"),
        ("ff", "wcs", "wcs", "wcs"), ("ff", "bcs", "bcs", "bcs")]
    assert [b["name"] for b in config["bench"]] == crossings.BENCHES
    assert "include" not in config
