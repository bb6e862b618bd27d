"""The failure and the signoff variables that every command bench shares."""
import os
import sys


def fail(bench, msg):
    print(f"{bench}: {msg}", file=sys.stderr)
    sys.exit(1)


def env(bench, name):
    value = os.environ.get(name)
    if not value:
        fail(bench, f"{name} is not set: run this bench through signoff")
    return value


def corner(bench):
    """(run folder, header text, netlist path, vdd, temp, PDK root) of this run of a command bench."""
    return (env(bench, "SIGNOFF_DIR"), open(env(bench, "SIGNOFF_HEADER")).read(),
            env(bench, "SIGNOFF_NETLIST"), float(env(bench, "SIGNOFF_VDD")),
            float(env(bench, "SIGNOFF_TEMP")), env(bench, "PDK_ROOT"))
