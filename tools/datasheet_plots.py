#!/usr/bin/env python3
"""The datasheet's curves, drawn from the run folders that `make test` and `make convert` leave.

    PYTHONPATH=. python3 tools/datasheet_plots.py --run "CI on abc1234" [--build build] [--out doc/img]

The PNGs it writes are generated files, committed with this generator.
"""
import argparse
import csv
import glob
import os
import re
import sys

import numpy as np

from kiestep import conversion, model_params

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "#1f77b4", "slow": "#d62728", "fast": "#2ca02c"}
CONVERSION_DIR = re.compile(r"^conv_x(\d+\.\d+)_t(\d+)_v(\d+(?:\.\d+)?)_T(-?\d+(?:\.\d+)?)$")
WAVE_NAMES = ("out", "vg", "vth", "rstn", "win", "cen", "fen", "done")


class PlotError(RuntimeError):
    """An input that is missing or cannot be read."""


def read_table(path, need):
    """Rows of a CSV file as dicts of floats; every column in need must be there."""
    out = []
    for n, row in enumerate(read_table_raw(path, need), 2):
        try:
            out.append({k: float(row[k]) for k in need})
        except (TypeError, ValueError):
            raise PlotError(f"{path} line {n}: unreadable number in {row}")
    return out


def read_values(path):
    """signoff's values.csv as {row: {where: value}}."""
    out = {}
    for rec in read_table_raw(path, ("row", "where", "value")):
        try:
            out.setdefault(rec["row"], {})[rec["where"]] = float(rec["value"])
        except ValueError:
            raise PlotError(f"{path}: unreadable value in {rec}")
    return out


def read_table_raw(path, need):
    if not os.path.exists(path):
        raise PlotError(f"{path} is missing")
    with open(path, newline="") as f:
        rows = list(csv.DictReader(f))
    if not rows or any(k not in rows[0] for k in need):
        raise PlotError(f"{path} lacks rows or columns {', '.join(need)}")
    return rows


def conversions(adc_dir, corner):
    """The adc bench's conversions at one corner: (x, trim, vdd, temp, code, t_conv_us) each, from
    its run folders conv_x<X>_t<TRIM>_v<VDD>_T<TEMP>/conversion.log."""
    found = []
    for path in sorted(glob.glob(os.path.join(adc_dir, corner, "conv_*"))):
        m = CONVERSION_DIR.match(os.path.basename(path))
        if not m:
            raise PlotError(f"{path}: not a conversion folder name")
        log = os.path.join(path, "conversion.log")
        if not os.path.exists(log):
            raise PlotError(f"{log} is missing")
        try:
            f = conversion.parse(open(log, errors="replace").read())
        except conversion.ConversionError as e:
            raise PlotError(f"{log}: {e}")
        found.append((float(m.group(1)), int(m.group(2)), float(m.group(3)), float(m.group(4)),
                      int(f["code"]), f["t_conv_us"]))
    if not found:
        raise PlotError(f"no conversions under {os.path.join(adc_dir, corner)}")
    return found


def ratio_samples(ratio_dir, figure="ratio_err_pct"):
    """The ratio bench's figure of every mismatch sample (run folders *_sample_N/run.log)."""
    values = []
    for path in sorted(glob.glob(os.path.join(ratio_dir, "*_sample_*", "run.log"))):
        try:
            f = model_params.parse(open(path, errors="replace").read(), [figure],
                                   model_params.BENCH_FIGURE)
        except model_params.ParamError as e:
            raise PlotError(f"{path}: {e}")
        values.append(f[figure])
    if not values:
        raise PlotError(f"no mismatch samples under {ratio_dir}")
    return values


def read_wave(path):
    """The columns that kiestep.convert --wave writes: (time, value) pairs of WAVE_NAMES."""
    if not os.path.exists(path):
        raise PlotError(f"{path} is missing")
    try:
        data = np.loadtxt(path)
    except ValueError as e:
        raise PlotError(f"{path}: {e}")
    if data.ndim != 2 or data.shape[1] != 2 * len(WAVE_NAMES):
        raise PlotError(f"{path} does not hold the {len(WAVE_NAMES)} waves expected")
    return data[:, 0], {n: data[:, 2 * i + 1] for i, n in enumerate(WAVE_NAMES)}


# ---- plots -------------------------------------------------------------------------------------

def plot_linearity(plt, model_dir, run, png):
    fig, (ax_t, ax_d, ax_i) = plt.subplots(3, 1, figsize=(7, 6.4), sharex=False)
    for corner in CORNERS:
        sweep = read_table(os.path.join(model_dir, corner, "model_sweep.csv"), ("x", "code"))
        codes = read_table(os.path.join(model_dir, corner, "model_codes.csv"),
                           ("code", "dnl_lsb", "inl_lsb"))
        x = np.array([r["x"] for r in sweep])
        code = np.array([r["code"] for r in sweep])
        c = [r["code"] for r in codes]
        ax_t.step(x * 2, code, where="post", lw=0.8, color=COLOURS[corner], label=corner)
        ax_d.plot(c, [r["dnl_lsb"] for r in codes], lw=0.7, color=COLOURS[corner], label=corner)
        ax_i.plot(c, [r["inl_lsb"] for r in codes], lw=0.9, color=COLOURS[corner], label=corner)
    ax_t.set_xlabel("input current (uA)")
    ax_t.set_ylabel("raw code")
    ax_t.set_title(f"Transfer curve, DNL and INL at TRIM 32 (model; {run})", fontsize=9)
    ax_d.set_ylabel("DNL (LSB)")
    ax_i.set_ylabel("INL (LSB)")
    ax_i.set_xlabel("code")
    for ax in (ax_t, ax_d, ax_i):
        ax.grid(alpha=0.3)
        ax.legend(fontsize=7, loc="upper left")
    fig.tight_layout()
    fig.savefig(png, dpi=80)
    plt.close(fig)


def plot_time(plt, model_dir, adc_dir, run, png):
    fig, ax = plt.subplots(figsize=(7, 3.4))
    for corner in CORNERS:
        sweep = read_table(os.path.join(model_dir, corner, "model_sweep.csv"), ("x", "t_us"))
        ax.plot([2 * r["x"] for r in sweep], [r["t_us"] for r in sweep], lw=0.7,
                color=COLOURS[corner], label=f"{corner}, model")
        points = conversions(adc_dir, corner)
        ax.plot([2 * p[0] for p in points], [p[5] for p in points], "o", ms=4, mfc="none",
                color=COLOURS[corner], label=f"{corner}, transistors")
    ax.axhline(2.0, color="k", lw=0.8, ls="--")
    ax.set_xlabel("input current (uA)")
    ax.set_ylabel("window start to DONE (us)")
    ax.set_title(f"Conversion time (model at TRIM 32; transistor points at their trim, "
                 f"extracted array; {run})", fontsize=8)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, ncol=3, loc="lower right")
    fig.tight_layout()
    fig.savefig(png, dpi=80)
    plt.close(fig)


def plot_ratio(plt, ratio_dir, run, png):
    values = ratio_samples(ratio_dir)
    fig, ax = plt.subplots(figsize=(6, 3))
    ax.hist(values, bins=20, color="#1f77b4", edgecolor="white")
    for edge in (-1.0, 1.0):
        ax.axvline(edge, color="k", lw=0.8, ls="--")
    ax.set_xlabel("untrimmed fine-to-coarse ratio error (%)")
    ax.set_ylabel("samples")
    ax.set_title(f"Ratio over {len(values)} mismatch samples, slow, 1.08 V, -40 C "
                 f"(extracted array; {run})", fontsize=8)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(png, dpi=80)
    plt.close(fig)


def plot_phase_margin(plt, kiestep_values, crossing_values, run, png):
    pm = read_values(kiestep_values).get("pm", {})
    missing = [c for c in CORNERS if c not in pm]
    if missing:
        raise PlotError(f"{kiestep_values} lacks pm at {', '.join(missing)}")
    crossing = read_values(crossing_values).get("pm_crossing", {})
    if not crossing:
        raise PlotError(f"{crossing_values} lacks pm_crossing")
    names = list(CORNERS) + sorted(crossing)
    values = [pm[c] for c in CORNERS] + [crossing[c] for c in sorted(crossing)]
    fig, ax = plt.subplots(figsize=(6, 3))
    ax.bar(range(len(names)), values, color=["#1f77b4"] * 3 + ["#ff7f0e"] * len(crossing))
    ax.axhline(55, color="k", lw=0.8, ls="--")
    ax.set_xticks(range(len(names)), names, fontsize=7, rotation=15)
    ax.set_ylabel("phase margin (deg)")
    ax.set_title(f"Integrator phase margin, corners and crossings (schematic; {run})", fontsize=8)
    ax.grid(alpha=0.3, axis="y")
    fig.tight_layout()
    fig.savefig(png, dpi=80)
    plt.close(fig)


def plot_conversion(plt, wave, run, png):
    t, w = read_wave(wave)
    t = t * 1e6
    vdd = max(float(w["rstn"].max()), 1e-3)
    fig, (ax, axp) = plt.subplots(2, 1, figsize=(7, 4.2), sharex=True,
                                  gridspec_kw={"height_ratios": [3, 1]})
    ax.plot(t, w["out"], label="OUT", lw=1.2)
    ax.plot(t, w["vth"], label="VTH", lw=0.9)
    ax.plot(t, w["vg"], label="VG", lw=0.9)
    ax.set_ylabel("V")
    ax.legend(loc="upper left", fontsize=8)
    ax.set_title(f"One conversion at 95 % of full scale, tt, TRIM 32 (schematic; {run})",
                 fontsize=8)
    ax.grid(alpha=0.3)
    for k, (n, label) in enumerate([("rstn", "RSTN"), ("win", "WIN"), ("cen", "CEN"),
                                    ("fen", "FEN"), ("done", "DONE")]):
        axp.plot(t, w[n] / vdd * 0.8 + k, lw=0.9)
        axp.text(t[0], k + 0.2, label, fontsize=7)
    axp.set_yticks([])
    axp.set_xlabel("time (us)")
    fig.tight_layout()
    fig.savefig(png, dpi=80)
    plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run", required=True, help="the run the figures come from, for the titles")
    ap.add_argument("--build", default="build")
    ap.add_argument("--out", default=os.path.join("doc", "img"))
    a = ap.parse_args(argv)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    spec = os.path.join(a.build, "signoff", "kiestep", "spec")
    os.makedirs(a.out, exist_ok=True)
    jobs = [
        ("linearity.png", lambda png: plot_linearity(plt, os.path.join(spec, "model"), a.run, png)),
        ("conversion_time.png", lambda png: plot_time(plt, os.path.join(spec, "model"),
                                                      os.path.join(spec, "adc"), a.run, png)),
        ("ratio_mc.png", lambda png: plot_ratio(plt, os.path.join(spec, "ratio"), a.run, png)),
        ("phase_margin.png", lambda png: plot_phase_margin(
            plt, os.path.join(spec, "values.csv"),
            os.path.join(a.build, "signoff", "crossings", "spec", "values.csv"), a.run, png)),
        ("conversion_95_tt.png", lambda png: plot_conversion(
            plt, os.path.join(a.build, "convert", "wave_95_tt.txt"), a.run, png)),
    ]
    failed = 0
    for name, job in jobs:
        try:
            job(os.path.join(a.out, name))
            print(f"datasheet_plots: wrote {os.path.join(a.out, name)}")
        except PlotError as e:
            print(f"datasheet_plots: {name}: {e}", file=sys.stderr)
            failed += 1
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
