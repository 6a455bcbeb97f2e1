"""Run time of a sign-off run, summed for each bench from the sign-off tool's run folders.

A run folder is one that holds a command file NAME.log.cmd, which the tool writes
as it starts the command, beside its log NAME.log, which the command writes until
it ends. A run's time is from the earliest command file to the latest log, wall
time under the load of the whole run. Runs under faults/ are the planted faults'
reruns; the others are the rows'.
"""

import argparse
import sys
from collections import defaultdict
from pathlib import Path

from shred import DataError, MeasureError


def run_time(folder):
    """Seconds from the first command file to the last log of one run folder."""
    commands = sorted(folder.glob("*.log.cmd"))
    if not commands:
        raise DataError(f"{folder}: no command file")
    starts, ends = [], []
    for command in commands:
        log = command.with_suffix("")
        if not log.is_file():
            raise DataError(f"{folder}: {command.name} has no log {log.name}")
        starts.append(command.stat().st_mtime)
        ends.append(log.stat().st_mtime)
    seconds = max(ends) - min(starts)
    if seconds < 0:
        raise DataError(f"{folder}: log older than its command file")
    return seconds


def place(folder, top):
    """(bench, part) of a run folder under a configuration's output folder top, or None outside the benches."""
    parts = folder.relative_to(top).parts
    if "spec" not in parts[:-1]:
        return None
    index = len(parts) - 1 - parts[::-1].index("spec")
    part = "faults" if "faults" in parts[:index] else "rows"
    return parts[index + 1], part


def sums(tops):
    """{(config, bench): {"rows": (runs, s), "faults": (runs, s)}} over the configurations' output folders."""
    table = defaultdict(lambda: {"rows": [0, 0.0], "faults": [0, 0.0]})
    for top in tops:
        top = Path(top)
        if not top.is_dir():
            raise DataError(f"{top}: no such run folder")
        folders = sorted({command.parent for command in top.rglob("*.log.cmd")})
        found = 0
        for folder in folders:
            where = place(folder, top)
            if where is None:
                continue
            bench, part = where
            entry = table[(top.name, bench)][part]
            entry[0] += 1
            entry[1] += run_time(folder)
            found += 1
        if not found:
            raise DataError(f"{top}: no bench run folder")
    return table


def table(sums_by_bench):
    """Lines of the printed table, hours in the totals."""
    lines = [f"{'configuration':<14} {'bench':<10} {'runs':>5} {'rows (s)':>10} {'faults (s)':>11}"]
    totals = {"rows": 0.0, "faults": 0.0}
    for (config, bench), parts in sorted(sums_by_bench.items()):
        runs = parts["rows"][0] + parts["faults"][0]
        lines.append(f"{config:<14} {bench:<10} {runs:>5} {parts['rows'][1]:>10.0f} {parts['faults'][1]:>11.0f}")
        for part in totals:
            totals[part] += parts[part][1]
    rows, faults = totals["rows"] / 3600, totals["faults"] / 3600
    lines.append(f"sum of run times: rows {rows:.2f} h, faults {faults:.2f} h, in all {rows + faults:.2f} h")
    return lines


def parse(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m shred.runtime",
        description="Sum of the run times of each bench, read from the sign-off tool's run folders.",
    )
    parser.add_argument("folders", nargs="+", type=Path, help="a configuration's output folder, build/signoff/NAME")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse(argv)
    try:
        lines = table(sums(args.folders))
    except MeasureError as error:
        print(f"shred.runtime: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
