"""Tests of the datasheet's generators: the readers of tools/datasheet_plots.py and the table block
of tools/results_table.py, on small run folders in tests/cases/plots/."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import datasheet_plots as plots   # noqa: E402
import results_table              # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "plots")
GOOD = os.path.join(CASES, "good")
BAD = os.path.join(CASES, "bad")


def test_conversions_read_input_trim_and_time_from_each_folder():
    found = plots.conversions(os.path.join(GOOD, "adc"), "tt")
    # sorted by folder name: the 5 % conversion first
    assert found == [(0.05, 34, 1.2, 27.0, 29, 1.12), (0.95, 34, 1.2, 27.0, 490, 1.59)]


def test_conversions_fail_on_garbled_missing_or_misnamed_runs():
    with pytest.raises(plots.PlotError, match="unreadable"):
        plots.conversions(os.path.join(BAD, "adc"), "tt")
    with pytest.raises(plots.PlotError, match="lacks"):
        plots.conversions(os.path.join(BAD, "adc"), "slow")
    with pytest.raises(plots.PlotError, match="folder name"):
        plots.conversions(os.path.join(BAD, "adc"), "fast")
    with pytest.raises(plots.PlotError, match="no conversions"):
        plots.conversions(os.path.join(GOOD, "adc"), "slow")


def test_ratio_samples_keep_sign_and_order():
    assert plots.ratio_samples(os.path.join(GOOD, "ratio")) == [-0.25, 0.4]


def test_ratio_samples_fail_without_the_figure_or_any_sample():
    with pytest.raises(plots.PlotError, match="lacks ratio_err_pct"):
        plots.ratio_samples(os.path.join(BAD, "ratio"))
    with pytest.raises(plots.PlotError, match="no mismatch samples"):
        plots.ratio_samples(os.path.join(GOOD, "adc"))


def test_values_by_row_and_corner():
    v = plots.read_values(os.path.join(GOOD, "values.csv"))
    assert v["pm"] == {"tt": 76.17, "slow": 74.26, "fast": 72.45}
    assert v["t95"] == {"tt": 1.59}
    with pytest.raises(plots.PlotError, match="unreadable"):
        plots.read_values(os.path.join(BAD, "values.csv"))
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_values(os.path.join(BAD, "no_such.csv"))


def test_wave_columns_and_a_short_file():
    t, w = plots.read_wave(os.path.join(GOOD, "wave.txt"))
    assert list(t) == [0.0, 1e-6]
    assert list(w["out"]) == [1.0, 1.1]
    assert list(w["vg"]) == [0.24, 0.24]
    assert list(w["rstn"]) == [0.0, 1.2]
    with pytest.raises(plots.PlotError, match="waves expected"):
        plots.read_wave(os.path.join(BAD, "wave.txt"))


def test_table_block_replaced_between_its_markers():
    text = f"# Title\n\n{results_table.BEGIN}\nold table\n{results_table.END}\n\nafter\n"
    new = results_table.replace_block(text, "| new |")
    assert new == f"# Title\n\n{results_table.BEGIN}\n| new |\n{results_table.END}\n\nafter\n"
    # a second replacement gives the same file
    assert results_table.replace_block(new, "| new |") == new


def test_table_block_needs_both_markers_once_in_order():
    for text in ("no markers\n", f"{results_table.BEGIN}\n", f"{results_table.END}\n{results_table.BEGIN}\n",
                 f"{results_table.BEGIN}\n{results_table.BEGIN}\n{results_table.END}\n"):
        with pytest.raises(SystemExit):
            results_table.replace_block(text, "| new |")


def test_crossing_values_keep_each_crossing():
    v = plots.read_values(os.path.join(GOOD, "crossing_values.csv"))
    assert v["pm_crossing"] == {"ss_wcs_cold_1v32": 68.77, "ff_wcs_cold_1v32": 66.6}
