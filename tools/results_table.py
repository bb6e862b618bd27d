"""Results table in Markdown from the sign-off runs' values.csv files.

    python3 tools/results_table.py [--run LABEL] [--write FILE ...] signoff/kiestep.toml ...

With --write, the table replaces the block between BEGIN and END in each file; otherwise it is printed.
"""
import csv
import os
import sys
import tomllib

CORNERS = ("tt", "slow", "fast")
VIEW = {"layout": "extracted", "schematic": "schematic"}


def specs(config):
    """The [[spec]] rows of a configuration and of the files it includes, by name."""
    with open(config, "rb") as f:
        data = tomllib.load(f)
    rows = {}
    if "include" in data:
        rows.update(specs(data["include"]))
    for row in data.get("spec", []):
        rows[row["name"]] = row
    return rows


def limit(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{low:g} .. {high:g}"
    elif low is not None:
        text = f">= {low:g}"
    elif high is not None:
        text = f"<= {high:g}"
    else:
        raise ValueError(f"row {row['name']} has no bound")
    return text + (" (stretch)" if row.get("stretch") else "")


def table(config):
    name = os.path.splitext(os.path.basename(config))[0]
    path = os.path.join("build", "signoff", name, "spec", "values.csv")
    if not os.path.exists(path):
        raise SystemExit(f"results_table: {path} is missing: run signoff run {config} first")
    values = {}
    with open(path, newline="") as f:
        for rec in csv.DictReader(f):
            values.setdefault(rec["row"], {})[rec["where"]] = (float(rec["value"]),
                                                               VIEW.get(rec["netlist"], rec["netlist"]))
    lines = []
    for row_name, row in specs(config).items():
        got = values.get(row_name, {})
        cells = []
        views = set()
        for corner in CORNERS:
            if corner in got:
                value, view = got[corner]
                cells.append(f"{value:.4g}")
                views.add(view)
            else:
                cells.append("")
        others = [f"{where}: {v[0]:.4g}" for where, v in got.items() if where not in CORNERS]
        views.update(v[1] for where, v in got.items() if where not in CORNERS)
        lines.append(f"| {name} | {row_name} | {limit(row)} {row.get('unit', '')} | "
                     + " | ".join(cells) + f" | {'; '.join(others)} | {', '.join(sorted(views)) or 'not run'} |")
    return lines


BEGIN = "<!-- results table: begin -->"
END = "<!-- results table: end -->"


def replace_block(text, block, where="file"):
    """text with the lines between BEGIN and END replaced by block; each marker exactly once."""
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise SystemExit(f"results_table: {where} needs one {BEGIN} line and one {END} line after it")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    return head + BEGIN + "\n" + block + "\n" + END + tail


def main(argv):
    write, run = [], None
    while argv and argv[0] in ("--write", "--run"):
        if len(argv) < 2:
            raise SystemExit(__doc__)
        if argv[0] == "--write":
            write.append(argv[1])
        else:
            run = argv[1]
        argv = argv[2:]
    configs = argv
    if not configs:
        raise SystemExit(__doc__)
    out = [f"<!-- written by tools/results_table.py from build/signoff/*/spec/values.csv -->"]
    if run:
        out += [f"Figures of {run} (`signoff run` of each configuration).", ""]
    out += ["| configuration | row | limit | tt | slow | fast | other | netlist |",
           "|---|---|---|---|---|---|---|---|"]
    for config in configs:
        out += table(config)
    block = "\n".join(out)
    if not write:
        print(block)
    for path in write:
        text = open(path).read()
        new = replace_block(text, block, path)
        with open(path, "w") as f:
            f.write(new)
        print(f"results_table: wrote the table into {path}")


if __name__ == "__main__":
    main(sys.argv[1:])
