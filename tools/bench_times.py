"""Print how long each sign-off check and each bench run took, from build/signoff/NAME/.

    python3 tools/bench_times.py [build/signoff]

A check's seconds come from its report.json; a bench run's wall time is the span from its command
file (run.log.cmd or command.log.cmd, written when the run starts) to its log. Exits 1 when no
report is found.
"""
import glob
import json
import os
import sys


def run_seconds(folder):
    """Wall time of one bench run folder, or None when it holds no command file and log."""
    for stem in ("run.log", "command.log"):
        cmd, log = os.path.join(folder, stem + ".cmd"), os.path.join(folder, stem)
        if os.path.exists(cmd) and os.path.exists(log):
            return os.path.getmtime(log) - os.path.getmtime(cmd)
    return None


def main(root):
    reports = sorted(glob.glob(os.path.join(root, "*", "report.json")))
    if not reports:
        print(f"bench_times: no report.json under {root}", file=sys.stderr)
        return 1
    for path in reports:
        name = os.path.basename(os.path.dirname(path))
        checks = json.load(open(path)).get("checks", {})
        print(f"{name}: " + ", ".join(f"{k} {v.get('seconds', 0):.0f} s" for k, v in checks.items()
                                      if v.get("seconds")))
        spec = os.path.join(os.path.dirname(path), "spec")
        for bench in sorted(glob.glob(os.path.join(spec, "*", ""))):
            runs = []
            for folder in sorted(glob.glob(os.path.join(bench, "*", ""))):
                s = run_seconds(folder)
                if s is not None:
                    runs.append((os.path.basename(os.path.dirname(folder)), s))
            if len(runs) > 6:
                total = sum(s for _, s in runs)
                slowest = max(runs, key=lambda r: r[1])
                text = f"{len(runs)} runs, {total:.0f} s in all, longest {slowest[0]} {slowest[1]:.0f} s"
            else:
                text = ", ".join(f"{c} {s:.0f} s" for c, s in runs)
            if runs:
                print(f"  {os.path.basename(os.path.dirname(bench))}: {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "signoff")))
