"""Collect the figures that the datasheet runs printed: python3 datasheet/summary.py ROOT OUT.md BENCH ..."""

import argparse
import os
import pathlib
import re
import sys

# "bench corner: name=value, name=value" as signoff sim prints a run
RUN_LINE = re.compile(r"^(\w+) (\w+): (.*)$")
FIGURE = re.compile(r"^(\w+)=(\S+)$")

UNITS = [("_dbm", "dBm"), ("_dbc", "dBc"), ("_db", "dB"), ("_ns", "ns"), ("_v", "V"), ("_k", "K")]


def unit_of(name):
    for suffix, unit in UNITS:
        if name.endswith(suffix):
            return unit
    return ""


def run_seconds(folder):
    deck, log = folder / "run.sp", folder / "run.log"
    if not (deck.is_file() and log.is_file()):
        return None
    return os.path.getmtime(log) - os.path.getmtime(deck)


def read_bench(root, bench):
    log = root / f"{bench}.log"
    if not log.is_file():
        return [], [f"{bench}: no {log}"]
    rows, problems = [], []
    seen = False
    for line in log.read_text().splitlines():
        match = RUN_LINE.match(line)
        if not match or match.group(1) != bench:
            continue
        seen = True
        corner, rest = match.group(2), match.group(3)
        folder = root / bench / "spec" / bench / corner
        pairs = [FIGURE.match(item.strip()) for item in rest.split(",")]
        if not all(pairs):
            problems.append(f"{bench} {corner}: {rest}")
            continue
        seconds = run_seconds(folder)
        for pair in pairs:
            rows.append((bench, pair.group(1), pair.group(2), corner, folder, seconds))
    if not seen:
        problems.append(f"{bench}: {log} names no run")
    return rows, problems


def main():
    parser = argparse.ArgumentParser(description="Tabulate the datasheet runs' figures.")
    parser.add_argument("root", help="folder holding BENCH.log and BENCH/ for each bench")
    parser.add_argument("out")
    parser.add_argument("benches", nargs="+")
    args = parser.parse_args()
    root = pathlib.Path(args.root)

    rows, problems = [], []
    for bench in args.benches:
        found, failed = read_bench(root, bench)
        rows += found
        problems += failed

    lines = ["# Datasheet runs", "",
             "Every figure that the datasheet runs printed, on the drawn core's merged extraction.",
             "Run time is the simulator's own, from its deck to the last line of its log.", "",
             "| Bench | Figure | Value | Unit | Corner | Run time (s) | Run folder |",
             "|---|---|---|---|---|---|---|"]
    for bench, name, value, corner, folder, seconds in rows:
        time = f"{seconds:.1f}" if seconds is not None else ""
        lines.append(f"| {bench} | {name} | {value} | {unit_of(name)} | {corner} | {time} | {folder} |")
    curves = sorted(root.glob("*/spec/*/*/*.dat"))
    if curves:
        lines += ["", "## Curves", ""] + [f"- {path}" for path in curves]
    if problems:
        lines += ["", "## Runs that failed", ""] + [f"- {problem}" for problem in problems]
    pathlib.Path(args.out).write_text("\n".join(lines) + "\n")
    print(f"{args.out}: {len(rows)} figures, {len(problems)} failed")
    if problems:
        print("\n".join(problems), file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
