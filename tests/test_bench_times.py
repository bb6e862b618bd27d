"""Tests of tools/bench_times.py on a made-up sign-off folder with known file times."""
import json
import os
import subprocess
import sys

TOOL = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools", "bench_times.py")


def make_run(folder, start, end, stem="run.log"):
    os.makedirs(folder)
    for name, t in ((stem + ".cmd", start), (stem, end)):
        path = os.path.join(folder, name)
        open(path, "w").close()
        os.utime(path, (t, t))


def run(root):
    return subprocess.run([sys.executable, TOOL, str(root)], capture_output=True, text=True)


def test_known_times(tmp_path):
    cfg = tmp_path / "kiestep"
    os.makedirs(cfg / "spec")
    (cfg / "report.json").write_text(json.dumps({"checks": {"spec": {"seconds": 125.4},
                                                            "lock": {"seconds": 0.0}}}))
    make_run(cfg / "spec" / "stb" / "tt", 1000.0, 1007.0)
    make_run(cfg / "spec" / "stb" / "slow", 2000.0, 2030.0)
    make_run(cfg / "spec" / "model" / "fast", 3000.0, 3100.0, stem="command.log")
    r = run(tmp_path)
    assert r.returncode == 0
    assert "kiestep: spec 125 s" in r.stdout and "lock" not in r.stdout
    assert "stb: slow 30 s, tt 7 s" in r.stdout
    assert "model: fast 100 s" in r.stdout


def test_many_samples_summed(tmp_path):
    cfg = tmp_path / "kiestep"
    os.makedirs(cfg / "spec")
    (cfg / "report.json").write_text(json.dumps({"checks": {}}))
    for k in range(8):
        make_run(cfg / "spec" / "ratio" / f"slow_sample_{k + 1}", 100.0, 110.0 + k)
    r = run(tmp_path)
    assert "ratio: 8 runs, 108 s in all, longest slow_sample_8 17 s" in r.stdout


def test_no_report_fails(tmp_path):
    r = run(tmp_path)
    assert r.returncode == 1 and "no report.json" in r.stderr
