"""Runs the shortest bench of every block at each crossed corner, two runs side by side."""

import argparse
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = Path("benches/crossed.toml")
LANE = Path("signoff/lane.toml")
OUT = Path("build/crossed")

# shortest bench of each block, delay_step standing for the delay line (467 against 526 CPU s at tt)
BENCHES = [
    "retimer", "encoder", "mux4", "predriver", "driver", "pad", "channel_ac",
    "clock_receiver", "delay_step", "reset_retimer", "iq_divider", "strongarm", "rx_ladder", "demux",
    "clock_path",
]

# cells whose bench of the same name joins the list once the cell is in the library
LATER = ["cal_comparator", "tx_ladder"]


class CrossedError(Exception):
    pass


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise CrossedError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise CrossedError(f"{path}: {error}") from None


def crossings(config):
    """Names of the corners that the crossed configuration adds, in its own order."""
    corners = config.get("corner")
    if not corners:
        raise CrossedError("the crossed configuration has no [[corner]]")
    names = []
    for corner in corners:
        name = corner.get("name")
        if not isinstance(name, str) or not name:
            raise CrossedError(f"a crossed corner has no name: {corner!r}")
        if name in names:
            raise CrossedError(f"crossed corner {name} is given twice")
        names.append(name)
    return names


def benches(lane):
    """Benches to run: the fixed list, then those of the later cells that the library lists.

    Every bench must be a [[bench]] of the lane configuration, because a bench that cannot run
    at a crossing is a failure.
    """
    cells = lane.get("library", {}).get("cells")
    if not isinstance(cells, list):
        raise CrossedError("the lane configuration has no [library] cells")
    chosen = BENCHES + [cell for cell in LATER if cell in cells]
    defined = {bench.get("name") for bench in lane.get("bench", [])}
    missing = [name for name in chosen if name not in defined]
    if missing:
        raise CrossedError(f"no [[bench]] in the lane configuration for {', '.join(missing)}")
    return chosen


def run(command, log):
    """Runs command with its output in log; returns (exit status, CPU seconds of it and its children)."""
    with open(log, "w") as handle:
        process = subprocess.Popen(command, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def run_bench(signoff, config, out, bench, crossing):
    folder = out / crossing
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / f"{bench}.txt"
    command = [signoff, "sim", str(config), bench, "--corner", crossing, "-j", "1", "--out", str(folder / bench)]
    status, cpu = run(command, log)
    with open(log, "a") as handle:
        handle.write(f"cpu_s = {cpu:.1f}\nexit_status = {status}\n")
    return crossing, bench, status, cpu


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--lane", type=Path, default=LANE)
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    args = parser.parse_args(argv)
    try:
        names = crossings(read_toml(args.config))
        chosen = benches(read_toml(args.lane))
    except CrossedError as error:
        print(f"crossed: {error}", file=sys.stderr)
        return 1

    args.out.mkdir(parents=True, exist_ok=True)
    runs = [(bench, crossing) for crossing in names for bench in chosen]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda pair: run_bench(args.signoff, args.config, args.out, *pair), runs))

    failed = 0
    with open(args.out / "summary.txt", "w") as summary:
        for crossing, bench, status, cpu in results:
            line = f"{crossing} {bench} exit {status} cpu_s {cpu:.1f}"
            summary.write(line + "\n")
            print(line)
            failed += status != 0
    if failed:
        print(f"crossed: {failed} of {len(results)} runs failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
