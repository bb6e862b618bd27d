"""The crossings: each block's shortest bench at every combination of the specification's ranges
that the sign-off corners leave out (transistors ss and ff, passives wcs and bcs, -40 and 105 C,
1.08 and 1.32 V), judged against the locked rows and the blocks' own budgets.

    python3 -m kiestep.crossings [--jobs 2]

Writes a configuration of the four process and passive corners under build/crossings/, with the
library and simulator settings of signoff/kiestep.toml, runs `signoff sim` on it once a corner
with the supply and temperature crossed by --at, and rewrites the table of doc/runs/crossings.md
(the text from its "## Notes" heading on is kept). Exits non-zero, and writes nothing, when a run
fails or a figure is missing.
"""
import argparse
import datetime
import os
import re
import shutil
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = ["stb", "startup", "brownout", "comp", "steer", "ratio", "vth"]
PROCESSES = ["ss", "ff"]
PASSIVES = ["wcs", "bcs"]
TEMPS = [-40.0, 105.0]
VDDS = [1.08, 1.32]

# bench, figure, low bound, high bound, what holds it (a locked row or a block budget)
CHECKS = [
    ("stb", "pm_deg", 55.0, None, "row pm"),
    ("startup", "ib_ua", 1.0, None, "row bias_start"),
    ("startup", "vcas_drop_v", 0.69, 0.81, "VCAS budget, VDDA - 0.75 V +- 0.06 V"),
    ("brownout", "ib_ua", 1.0, None, "row brownout"),
    ("comp", "t_dec_ns", None, 4.0, "comparator budget, 1 mV decided in 4 ns"),
    ("comp", "iavg_ua", None, 25.0, "comparator budget, 25 uA"),
    ("steer", "bus_move_mv", None, 10.0, "steering budget, bus move under 10 mV"),
    ("steer", "q_pair_fc", -1.0, 1.0, "steering budget, 1 fC a pair"),
    ("steer", "t_on_err_ps", -50.0, 50.0, "steering budget, on-time error 50 ps"),
    ("steer", "t_clk_cur_ns", None, 1.0, "steering budget, CLK to current 1 ns"),
    ("steer", "trim_step_min", 0.0, None, "trim monotonic"),
    ("steer", "casc_margin_mv", 0.0, None, "source array budget, coarse cascode saturated"),
    ("ratio", "ratio_err_pct", -1.0, 1.0, "ratio within 1 % of 1/32 (nominal sample)"),
    ("vth", "vth_move_mv", None, 6.25, "row vth_hold"),
]

# A figure within this share of its bound's span from the bound counts as close.
CLOSE = 0.05

FIGURE = re.compile(r"^(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
FOLDER = re.compile(r"^(\w+)_temp_(-?[\d.]+)_vdd_([\d.]+)$")


class CrossingError(Exception):
    pass


def corner_name(process, passive):
    return f"{process}_{passive}"


def sweep_config(settings):
    """Text of the sweep's configuration: kind and kit as the locked file, the library and spice
    tables of kiestep.toml, one corner a process and passive pair, the benches."""
    lines = ['kind = "models"', 'kit = "ihp-sg13g2"', "", "[models]",
             'no_liberty = "analog blocks judged by their own benches at the crossings"', "",
             "[library]"]
    for key, value in settings["library"].items():
        lines.append(f"{key} = {toml_value(value)}")
    lines += ["", "[spice]"]
    for key, value in settings["spice"].items():
        lines.append(f"{key} = {toml_value(value)}")
    for process in PROCESSES:
        for passive in PASSIVES:
            lines += ["", "[[corner]]", f'name = "{corner_name(process, passive)}"',
                      f'process = "{process}"', "vdd = 1.2", "temp = 27",
                      f'res = "{passive}"', f'cap = "{passive}"', f'hbt = "{passive}"']
    for bench in BENCHES:
        lines += ["", "[[bench]]", f'name = "{bench}"', f'deck = "benches/{bench}.sp"']
    return "\n".join(lines) + "\n"


def toml_value(value):
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(v) for v in value) + "]"
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    raise CrossingError(f"unexpected setting {value!r} in signoff/kiestep.toml")


def parse_log(text):
    """Figures that a deck printed as "name = number" (the last of each name)."""
    figures = {}
    for line in text.splitlines():
        m = FIGURE.match(line.strip())
        if m:
            figures[m.group(1)] = float(m.group(2))
    return figures


def collect(out):
    """Figures of every run under the sweep's output folders: {(bench, corner, temp, vdd):
    {name: value}}. signoff sim keeps each run in spec/BENCH/CORNER_temp_T_vdd_V/run.log."""
    found = {}
    for corner in sorted(os.listdir(out)):
        spec = os.path.join(out, corner, "spec")
        if not os.path.isdir(spec):
            continue
        for bench in sorted(os.listdir(spec)):
            if not os.path.isdir(os.path.join(spec, bench)):
                continue
            for run in sorted(os.listdir(os.path.join(spec, bench))):
                m = FOLDER.match(run)
                log = os.path.join(spec, bench, run, "run.log")
                if not m or not os.path.exists(log):
                    continue
                with open(log, errors="replace") as f:
                    found[(bench, m.group(1), float(m.group(2)), float(m.group(3)))] = parse_log(f.read())
    return found


def judge(value, low, high):
    """'miss' outside the bounds, 'close' within CLOSE of a bound, else 'met'."""
    if (low is not None and value < low) or (high is not None and value > high):
        return "miss"
    if low is not None and high is not None:
        span = high - low
    else:
        span = abs(low if low is not None else high) or 1.0
    if (low is not None and value < low + CLOSE * span) or \
       (high is not None and value > high - CLOSE * span):
        return "close"
    return "met"


def crossings():
    return [(p, r, t, v) for p in PROCESSES for r in PASSIVES for t in TEMPS for v in VDDS]


def evaluate(found):
    """Every check at every crossing: [(crossing, bench, figure, value, verdict, holder)].
    A crossing or figure that is missing is an error."""
    out = []
    for process, passive, temp, vdd in crossings():
        corner = corner_name(process, passive)
        for bench, figure, low, high, holder in CHECKS:
            key = (bench, corner, temp, vdd)
            if key not in found:
                raise CrossingError(f"no figures from {bench} at {corner}, {temp:g} C, {vdd:g} V")
            if figure not in found[key]:
                raise CrossingError(f"{bench} printed no {figure} at {corner}, {temp:g} C, {vdd:g} V")
            value = found[key][figure]
            out.append(((process, passive, temp, vdd), bench, figure, value,
                        judge(value, low, high), holder))
    return out


def check_sim(corner, returncode, text):
    """A sweep run fails on a non-zero exit, or on any run that signoff reports as failed: such a
    run's log may still hold figures printed before the deck quit."""
    bad = [line for line in text.splitlines()
           if "SIGNOFF ERROR" in line or ": ngspice: " in line or "not measured" in line]
    if returncode != 0 or bad:
        detail = "; ".join(bad[:3]) or "no reason printed"
        raise CrossingError(f"signoff sim failed at {corner} (exit {returncode}): {detail}")


def run_sweep(config, out, jobs):
    """One `signoff sim` a corner, supply and temperature crossed by --at; stale runs are removed
    first, so that only this sweep's logs are read."""
    shutil.rmtree(os.path.join(ROOT, out), ignore_errors=True)
    for process in PROCESSES:
        for passive in PASSIVES:
            corner = corner_name(process, passive)
            cmd = ["signoff", "sim", config, *BENCHES, "--corner", corner,
                   "--at", "vdd=" + ",".join(f"{v:g}" for v in VDDS),
                   "--at", "temp=" + ",".join(f"{t:g}" for t in TEMPS),
                   "-j", str(jobs), "--out", os.path.join(out, corner)]
            print(" ".join(cmd), flush=True)
            proc = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
            sys.stdout.write(proc.stdout)
            sys.stderr.write(proc.stderr)
            check_sim(corner, proc.returncode, proc.stdout + proc.stderr)


COLUMNS = [("stb", "pm_deg", "pm (deg)"), ("startup", "ib_ua", "start (uA)"),
           ("startup", "vcas_drop_v", "VDDA - VCAS (V)"), ("brownout", "ib_ua", "after dip (uA)"),
           ("brownout", "t_recover_us", "recovery (us)"), ("comp", "t_dec_ns", "t_dec (ns)"),
           ("comp", "iavg_ua", "comp (uA)"), ("steer", "bus_move_mv", "bus (mV)"),
           ("steer", "q_pair_fc", "q_pair (fC)"), ("steer", "t_on_err_ps", "t_on_err (ps)"),
           ("steer", "t_clk_cur_ns", "CLK to I (ns)"), ("steer", "trim_step_min", "trim step min"),
           ("steer", "casc_margin_mv", "cascode margin (mV)"),
           ("ratio", "ratio_err_pct", "ratio (%)"), ("vth", "vth_move_mv", "VTH move (mV)")]


def table(found, results):
    verdict = {(c, b, f): v for c, b, f, _, v, _ in results}
    head = "| process | passives | temp (C) | vdd (V) | " + " | ".join(c[2] for c in COLUMNS) + " |"
    lines = [head, "|" + "---|" * (4 + len(COLUMNS))]
    for crossing in crossings():
        process, passive, temp, vdd = crossing
        corner = corner_name(process, passive)
        cells = []
        for bench, figure, _ in COLUMNS:
            value = found[(bench, corner, temp, vdd)].get(figure)
            text = "" if value is None else f"{value:.4g}"
            mark = verdict.get((crossing, bench, figure))
            if mark in ("miss", "close"):
                text += f" ({mark})"
            cells.append(text)
        lines.append(f"| {process} | {passive} | {temp:g} | {vdd:g} | " + " | ".join(cells) + " |")
    return lines


def document(found, results, commit, today, notes):
    flagged = [r for r in results if r[4] != "met"]
    lines = ["# Crossings: each block's shortest bench outside the sign-off corners", "",
             f"Made by `make crossings` (`python3 -m kiestep.crossings`) on {today} at commit {commit},"
             " from the schematic netlists. For each pair of transistor and passive corners (res, cap"
             " and hbt together) it ran",
             "",
             "```",
             "signoff sim build/crossings/sweep.toml " + " ".join(BENCHES) +
             " --corner ss_wcs --at vdd=1.08,1.32 --at temp=-40,105",
             "```",
             "",
             "where `build/crossings/sweep.toml` holds the four corners ss_wcs, ss_bcs, ff_wcs and ff_bcs"
             " with the library and simulator settings of `signoff/kiestep.toml`. The ratio figure is"
             " the nominal sample (no mismatch). A figure marked miss is outside its bound, and one"
             f" marked close lies within {CLOSE:.0%} of the bound's span from it.",
             "",
             *table(found, results),
             ""]
    if flagged:
        lines += ["| crossing | figure | value | verdict | bound |", "|---|---|---|---|---|"]
        for (process, passive, temp, vdd), bench, figure, value, mark, holder in flagged:
            lines.append(f"| {process} {passive}, {temp:g} C, {vdd:g} V | {bench}.{figure} |"
                         f" {value:.4g} | {mark} | {holder} |")
    else:
        lines.append("Every figure met its bound with more than the close margin.")
    lines.append("")
    return "\n".join(lines) + (("\n" + notes) if notes else "")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    ap.add_argument("--doc", default=os.path.join(ROOT, "doc", "runs", "crossings.md"))
    a = ap.parse_args(argv)
    with open(os.path.join(ROOT, "signoff", "kiestep.toml"), "rb") as f:
        settings = tomllib.load(f)
    os.makedirs(os.path.join(ROOT, "build", "crossings"), exist_ok=True)
    config = os.path.join("build", "crossings", "sweep.toml")
    out = os.path.join("build", "crossings", "runs")
    with open(os.path.join(ROOT, config), "w") as f:
        f.write(sweep_config(settings))
    try:
        run_sweep(config, out, a.jobs)
        results = evaluate(found := collect(os.path.join(ROOT, out)))
    except CrossingError as e:
        print(f"crossings: {e}", file=sys.stderr)
        return 1
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    notes = ""
    if os.path.exists(a.doc):
        old = open(a.doc).read()
        at = old.find("\n## Notes")
        if at >= 0:
            notes = old[at + 1:]
    with open(a.doc, "w") as f:
        f.write(document(found, results, commit, datetime.date.today().isoformat(), notes))
    misses = sum(1 for r in results if r[4] == "miss")
    print(f"crossings: {len(crossings())} crossings, {misses} figures outside their bounds; {a.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
