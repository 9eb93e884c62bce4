"""CPU minutes of a CI run, bench by bench, from the sign-off run's folders and the shell's `times`."""

import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^bench_cpu_s = ([0-9.eE+-]+)\s*$")
TIMES = re.compile(r"^(\d+)m([\d.]+)s (\d+)m([\d.]+)s$")


class UsageError(RuntimeError):
    pass


def read_times(path):
    """Children's user plus system seconds from a file holding the output of bash's `times`."""
    path = Path(path)
    if not path.is_file():
        raise UsageError(f"no times file at {path}")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 2:
        raise UsageError(f"{path} holds {len(lines)} lines, not the two that `times` prints")
    match = TIMES.match(lines[1])
    if not match:
        raise UsageError(f"garbled times line in {path}: {lines[1]!r}")
    minutes_user, seconds_user, minutes_system, seconds_system = match.groups()
    return 60 * int(minutes_user) + float(seconds_user) + 60 * int(minutes_system) + float(seconds_system)


def bench_seconds(log):
    """The last bench_cpu_s that a command bench printed in its log."""
    values = []
    for line in Path(log).read_text(errors="replace").splitlines():
        if line.startswith("bench_cpu_s"):
            match = FIGURE.match(line.strip())
            if not match:
                raise UsageError(f"garbled CPU line in {log}: {line.strip()!r}")
            values.append(float(match.group(1)))
    if not values:
        raise UsageError(f"{log} has no bench_cpu_s line")
    return values[-1]


def bench_table(runs):
    """{bench: (runs, seconds or None)} from a sign-off output folder. A deck bench has no figure of its own."""
    spec = Path(runs) / "spec"
    if not spec.is_dir():
        raise UsageError(f"no sign-off runs under {spec}")
    table = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        points = sorted(path for path in bench.iterdir() if path.is_dir())
        commands = [point / "command.log" for point in points if (point / "command.log").is_file()]
        if commands and len(commands) != len(points):
            raise UsageError(f"bench {bench.name} has runs without a command log")
        seconds = sum(bench_seconds(log) for log in commands) if commands else None
        table[bench.name] = (len(points), seconds)
    if not table:
        raise UsageError(f"no bench ran under {spec}")
    return table


def report(table, before_s, after_s):
    """Lines of the CPU table; the deck benches and the tool's own work are the total less the rest."""
    if after_s < before_s:
        raise UsageError("the CPU time after the tests is less than before them")
    lines = ["| Bench | Runs | CPU minutes |", "| --- | --- | --- |"]
    counted = 0.0
    decks = []
    for name, (count, seconds) in table.items():
        if seconds is None:
            decks.append(f"{name} ({count} runs)")
            continue
        counted += seconds
        lines.append(f"| {name} | {count} | {seconds / 60:.1f} |")
    tests = after_s - before_s
    rest = tests - counted
    if rest < 0:
        raise UsageError(f"the benches printed {counted:.0f} CPU s, more than the {tests:.0f} s that the tests took")
    label = ", ".join(decks + ["pytest", "the sign-off tool"])
    lines.append(f"| {label}, by difference | | {rest / 60:.1f} |")
    lines.append(f"| set-up before the tests | | {before_s / 60:.1f} |")
    lines.append(f"| whole CI run | | {after_s / 60:.1f} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", required=True, action="append",
                        help="a sign-off run's output folder (once for each configuration)")
    parser.add_argument("--before", required=True, help="`times` before the tests")
    parser.add_argument("--after", required=True, help="`times` after the tests")
    args = parser.parse_args(argv)
    try:
        table = {}
        for runs in args.runs:
            for name, entry in bench_table(runs).items():
                if name in table:
                    raise UsageError(f"bench {name} ran in two configurations")
                table[name] = entry
        lines = report(table, read_times(args.before), read_times(args.after))
    except UsageError as error:
        print(f"cpu: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
