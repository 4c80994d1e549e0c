#!/usr/bin/env python3
"""Run benches once per case with signoff sim and tabulate the row verdicts that signoff prints.

A case is a corner, optionally with one parameter (ss_cold@code=0). Each case is its own signoff sim, so each
verdict belongs to exactly one case. Usage:

    run_cases.py [--jobs N] [--cores N] OUT CONFIG BENCH[,BENCH...] CASE...
    run_cases.py --table OUT CASE...
"""
import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

ROW_LINE = re.compile(r"^row (?P<row>\S+), (?P<status>[^:]+): (?P<value>\S+)(?: (?P<unit>[^\s(]+))? "
                      r"\((?P<limit>[^)]*)\) at (?P<where>.+)$")
UNJUDGED_LINE = re.compile(r"^row (?P<row>\S+), (?P<status>[^:]+): (?P<reason>.+)$")


def case_name(case):
    return case.replace("@", "_").replace("=", "_")


def command(config, benches, case, cores, folder):
    corner, _, setting = case.partition("@")
    cmd = ["signoff", "sim", config, *benches, "--corner", corner, "--samples", "0", "-j", str(cores),
           "--out", str(folder)]
    if setting:
        cmd += ["--at", setting]
    return cmd


def run(out, config, benches, cases, jobs, cores):
    out.mkdir(parents=True, exist_ok=True)
    waiting = list(cases)
    running = {}
    failed = []
    while waiting or running:
        while waiting and len(running) < jobs:
            case = waiting.pop(0)
            log = open(out / f"{case_name(case)}.log", "w")
            cmd = command(config, benches, case, cores, out / case_name(case))
            print("started:", " ".join(cmd), flush=True)
            running[case] = (subprocess.Popen(cmd, stdout=log, stderr=subprocess.STDOUT), log, time.time())
        time.sleep(5)
        for case, (proc, log, start) in list(running.items()):
            if proc.poll() is None:
                continue
            log.close()
            print(f"finished: {case} (exit {proc.returncode}, {(time.time() - start) / 60:.1f} min)", flush=True)
            if proc.returncode != 0:
                failed.append(case)
            del running[case]
    return failed


def read_rows(log):
    rows = []
    for line in log.read_text().splitlines():
        match = ROW_LINE.match(line.strip())
        if match:
            rows.append(match.groupdict())
            continue
        # a row with no figure, or one that signoff would not judge, keeps its reason as the status
        match = UNJUDGED_LINE.match(line.strip())
        if match:
            rows.append({"row": match["row"], "value": "-", "unit": None, "limit": "-",
                         "status": f"{match['status']}: {match['reason'][:160]}"})
    return rows


def table(out, cases):
    """One line a row and case, as signoff printed it; a case that printed no row is a failure."""
    missing = []
    print("| Case | Row | Figure | Unit | Limit | Status |")
    print("|---|---|---|---|---|---|")
    for case in cases:
        log = out / f"{case_name(case)}.log"
        rows = read_rows(log) if log.exists() else []
        if not rows:
            missing.append(case)
            print(f"| {case} | - | - | | - | no row printed (see {log}) |")
        for row in rows:
            print(f"| {case} | {row['row']} | {row['value']} | {row['unit'] or ''} | {row['limit']} "
                  f"| {row['status']} |")
    return missing


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=1, help="cases at once")
    parser.add_argument("--cores", type=int, default=1, help="signoff sim -j of each case")
    parser.add_argument("--table", action="store_true", help="only tabulate the logs in OUT")
    parser.add_argument("out", type=Path)
    parser.add_argument("rest", nargs="+")
    args = parser.parse_args()

    if args.table:
        cases = args.rest
        failed = []
    else:
        if len(args.rest) < 3:
            parser.error("CONFIG, BENCH and at least one CASE are needed")
        config, benches, *cases = args.rest
        failed = run(args.out, config, benches.split(","), cases, args.jobs, args.cores)

    missing = table(args.out, cases)
    for case in failed:
        print(f"signoff sim exited non-zero for {case}", file=sys.stderr)
    return 1 if failed or missing else 0


if __name__ == "__main__":
    sys.exit(main())
