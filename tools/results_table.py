#!/usr/bin/env python3
"""Write the README's results table from a finished `signoff run`.

Usage: results_table.py LIMITS_TOML SPEC_DIR RUN_TEXT [ROW=SCOPE ...] > table.md

LIMITS_TOML is the locked copy of the specification's rows; SPEC_DIR is the
spec folder that `signoff run` leaves (table.md and values.csv). Every locked
row gets one line: its limit, worst figure, corner, netlist, status, and the
run named by RUN_TEXT. The figures are copied from signoff's own table; this
script only picks the locked rows and adds the netlist and the run. A
ROW=SCOPE pair appends SCOPE to that row's status, for a verdict that holds
only where the run looked (hd3_gm1_stretch="at the four sign-off corners only").
"""
import csv
import re
import sys
import tomllib
from pathlib import Path


def split_cells(line):
    """Cells of a Markdown table line; a pipe escaped as \\| belongs to its cell."""
    return [c.strip().replace("\\|", "|") for c in re.split(r"(?<!\\)\|", line.strip().strip("|"))]


def read_signoff_table(path):
    """Rows of signoff's table.md keyed by their description ('about')."""
    rows = {}
    lines = Path(path).read_text().splitlines()
    header = split_cells(lines[0])
    for line in lines[2:]:
        if not line.startswith("|"):
            continue
        cells = split_cells(line)
        if len(cells) != len(header):
            raise SystemExit(f"unparsed line in {path}: {line}")
        rows[cells[0]] = dict(zip(header, cells))
    return rows


def read_netlists(path):
    nets = {}
    with open(path, newline="") as f:
        for rec in csv.DictReader(f):
            nets.setdefault(rec["row"], set()).add(rec["netlist"])
    return nets


def read_scopes(pairs, names):
    scopes = {}
    for pair in pairs:
        name, sep, scope = pair.partition("=")
        if not sep or not scope.strip():
            raise SystemExit(f"not ROW=SCOPE: {pair}")
        if name not in names:
            raise SystemExit(f"no locked row {name}")
        scopes[name] = scope.strip()
    return scopes


def main():
    if len(sys.argv) < 4:
        raise SystemExit(__doc__)
    limits = tomllib.loads(Path(sys.argv[1]).read_text())
    spec_dir = Path(sys.argv[2])
    run = sys.argv[3]
    scopes = read_scopes(sys.argv[4:], {spec["name"] for spec in limits["spec"]})
    table = read_signoff_table(spec_dir / "table.md")
    nets = read_netlists(spec_dir / "values.csv")
    print("| Row | Limit | Figure | Unit | Corner | Netlist | Status | Run |")
    print("|---|---|---|---|---|---|---|---|")
    for spec in limits["spec"]:
        about = spec["about"]
        if about not in table:
            raise SystemExit(f"row {spec['name']} is missing from signoff's table")
        t = table[about]
        figure = t["Worst"] or "-"
        where = t["Where"] or "-"
        netlist = ", ".join(sorted(nets.get(spec["name"], []))) or "-"
        status = t["Status"]
        if spec["name"] in scopes:
            status = f"{status}, {scopes[spec['name']]}"
        print(f"| {spec['name']} | {t['Limit']} | {figure} | {t['Unit']} | {where} "
              f"| {netlist} | {status} | {run} |")


if __name__ == "__main__":
    main()
