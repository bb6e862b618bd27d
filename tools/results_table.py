"""Results table in Markdown from the sign-off runs' values.csv files.

    python3 tools/results_table.py signoff/kiestep.toml signoff/srcarray.toml ...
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


def main(configs):
    if not configs:
        raise SystemExit(__doc__)
    out = [f"<!-- written by tools/results_table.py from build/signoff/*/spec/values.csv -->",
           "| configuration | row | limit | tt | slow | fast | other | netlist |",
           "|---|---|---|---|---|---|---|---|"]
    for config in configs:
        out += table(config)
    print("\n".join(out))


if __name__ == "__main__":
    main(sys.argv[1:])
