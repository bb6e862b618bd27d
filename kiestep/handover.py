"""The hand-over sweep (design review R1): conversions on transistors at inputs stepped by 1/2 LSB
across a coarse boundary, so that every code there is seen and the hand-over from coarse to fine
shows no missing or doubled code.

    python3 -m kiestep.handover [--corner tt] [--trim 32] [--center 224] [--half-width 6] [--jobs 6]

Runs the whole circuit (as kiestep.convert does) at inputs (center - half_width .. center +
half_width) / 512 of full scale in 1/2 LSB steps, in folders of its own under build/handover/, and
writes doc/runs/handover_<corner>.md: each input, its raw code and the code steps, with
a verdict line. Failures are recorded too. Exits non-zero when a conversion fails.
"""
import argparse
import concurrent.futures
import datetime
import os
import sys

from kiestep import conversion, corners


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt", choices=sorted(corners.CORNERS))
    ap.add_argument("--trim", type=int, default=32)
    ap.add_argument("--center", type=int, default=224, help="the code at the sweep's middle: put it on a coarse hand-over, where Nc steps up (not at a multiple of 32; near 32 k + 22 at tt)")
    ap.add_argument("--half-width", type=int, default=6, help="LSB each side of the boundary")
    ap.add_argument("--jobs", type=int, default=6)
    a = ap.parse_args(argv)
    base = os.path.join(conversion.ROOT, "build", "handover", f"{a.corner}_{os.getpid()}")
    os.makedirs(base, exist_ok=True)
    netlist = conversion.cell_netlist(base)
    vvp = conversion.compile_logic(base)
    vdd, temp = corners.CORNERS[a.corner][5:7]
    header = corners.header(a.corner)
    steps = range(-2 * a.half_width, 2 * a.half_width + 1)
    xs = [(a.center + 0.5 * k) / 512.0 for k in steps]

    def one(x):
        wd = os.path.join(base, f"x{x:.6f}")
        return conversion.run(wd, header, netlist, vvp, x, a.trim, vdd, temp, corners.pdk_root())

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
             " transistors (schematic), control logic under d_cosim, one conversion an input.",
             "",
             "| input (LSB) | raw code | step from previous |",
             "|---|---|---|"]
    prev = None
    bad_steps = []
    for x in xs:
        lsb = x * 512
        if x in failures:
            lines.append(f"| {lsb:.1f} | failed: {failures[x]} | |")
            prev = None
            continue
        c = results[x]["code"]
        step = "" if prev is None else str(c - prev)
        if prev is not None and not 0 <= c - prev <= 1:
            bad_steps.append((lsb, c - prev))
        lines.append(f"| {lsb:.1f} | {c} | {step} |")
        prev = c
    lines.append("")
    if failures:
        verdict = f"FAILED: {len(failures)} conversions did not finish"
    elif bad_steps:
        verdict = "MISSED: code steps other than 0 or 1 per 1/2 LSB at " + ", ".join(
            f"{l:.1f} LSB ({s:+d})" for l, s in bad_steps)
    else:
        verdict = "met: every 1/2 LSB step moves the code by 0 or 1, across the coarse boundary"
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
