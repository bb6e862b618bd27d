"""The hand-over sweep across a coarse boundary, on transistors (design review R1).

    python3 -m kiestep.handover [--corner tt] [--trim 32] [--center 224] [--half-width 6] [--jobs 6]
                                [--from-runs build/handover/FOLDER]

It writes doc/runs/handover_<corner>.md, and --from-runs rewrites that record from the logs of an
earlier sweep. It exits non-zero when a conversion fails.
"""
import argparse
import concurrent.futures
import datetime
import os
import sys

from kiestep import constants, conversion, corners


def counts(result):
    """(Nc, Nf) of a conversion from its code, FINE_PER_COARSE Nc + Nf, and its time,
    OVERHEAD_CYCLES + Nc + Nf cycles."""
    n = round(result["t_conv_us"] * 1e-6 / conversion.T_CLK) - constants.OVERHEAD_CYCLES
    nc, rem = divmod(result["code"] - n, constants.FINE_PER_COARSE - 1)
    if rem or nc < 0 or n - nc < 0:
        raise conversion.ConversionError(
            f"code {result['code']} and {n} rundown cycles give no whole Nc and Nf")
    return nc, n - nc


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt", choices=sorted(corners.CORNERS))
    ap.add_argument("--trim", type=int, default=32)
    ap.add_argument("--center", type=int, default=224, help="the code at the sweep's middle, on a coarse hand-over where Nc steps up")
    ap.add_argument("--half-width", type=int, default=6, help="LSB each side of the boundary")
    ap.add_argument("--jobs", type=int, default=6)
    ap.add_argument("--from-runs", help="an earlier sweep's folder: read its conversion logs")
    a = ap.parse_args(argv)
    base = a.from_runs or os.path.join(conversion.ROOT, "build", "handover", f"{a.corner}_{os.getpid()}")
    os.makedirs(base, exist_ok=True)
    netlist = vvp = None
    if not a.from_runs:
        netlist = conversion.cell_netlist(base)
        vvp = conversion.compile_logic(base)
    vdd, temp = corners.CORNERS[a.corner][5:7]
    header = corners.header(a.corner)
    steps = range(-2 * a.half_width, 2 * a.half_width + 1)
    xs = [(a.center + 0.5 * k) / constants.FULL_SCALE_CODE for k in steps]

    def one(x):
        wd = os.path.join(base, f"x{x:.6f}")
        if a.from_runs:
            log = os.path.join(wd, "conversion.log")
            if not os.path.exists(log):
                raise conversion.ConversionError(f"no log {log}")
            r = conversion.parse(open(log).read())
        else:
            r = conversion.run(wd, header, netlist, vvp, x, a.trim, vdd, temp, corners.pdk_root())
        r["nc"], r["nf"] = counts(r)
        return r

    results, failures = {}, {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=a.jobs) as pool:
        futs = {pool.submit(one, x): x for x in xs}
        for fut in concurrent.futures.as_completed(futs):
            x = futs[fut]
            try:
                results[x] = fut.result()
            except conversion.ConversionError as e:
                failures[x] = str(e)

    lines = [f"# Hand-over sweep at {a.corner}, TRIM {a.trim}",
             "",
             f"Made by `python3 -m kiestep.handover --corner {a.corner} --trim {a.trim} --center {a.center}"
             f" --half-width {a.half_width}` on {datetime.date.today().isoformat()}: whole circuit on"
             " transistors (schematic), control logic under d_cosim, one conversion an input"
             + (f"; this record was rewritten from the logs in {os.path.relpath(base, conversion.ROOT)}"
                if a.from_runs else "") + ".",
             "",
             "| input (LSB) | raw code | step from previous | Nc | Nf |",
             "|---|---|---|---|---|"]
    prev = None
    bad_steps = []
    coarse = set()
    for x in xs:
        lsb = x * constants.FULL_SCALE_CODE
        if x in failures:
            lines.append(f"| {lsb:.1f} | failed: {failures[x]} | | | |")
            prev = None
            continue
        c = results[x]["code"]
        step = "" if prev is None else str(c - prev)
        if prev is not None and not 0 <= c - prev <= 1:
            bad_steps.append((lsb, c - prev))
        nc, nf = results[x]["nc"], results[x]["nf"]
        coarse.add(nc)
        lines.append(f"| {lsb:.1f} | {c} | {step} | {nc} | {nf} |")
        prev = c
    lines.append("")
    if failures:
        verdict = f"FAILED: {len(failures)} conversions did not finish"
    elif bad_steps:
        verdict = "MISSED: code steps other than 0 or 1 per 1/2 LSB at " + ", ".join(
            f"{l:.1f} LSB ({s:+d})" for l, s in bad_steps)
    elif len(coarse) < 2:
        verdict = f"MISSED: the sweep stays at Nc = {min(coarse)} and crosses no coarse boundary"
    else:
        verdict = (f"met: every 1/2 LSB step moves the code by 0 or 1, across the hand-over from "
                   f"Nc = {min(coarse)} to {max(coarse)}")
    lines.append(f"Verdict: {verdict}.")
    os.makedirs(os.path.join(conversion.ROOT, "doc", "runs"), exist_ok=True)
    out = os.path.join(conversion.ROOT, "doc", "runs", f"handover_{a.corner}.md")
    open(out, "w").write("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"written {os.path.relpath(out, conversion.ROOT)}")
    if failures:
        sys.exit(1)


if __name__ == "__main__":
    main()
