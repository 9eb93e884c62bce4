import argparse
import json
import resource
import sys
from pathlib import Path

from verification.library import STATUS, LibraryError, build
from verification.run import BenchError, build_logic, run_module
from verification.transistor import TrimError, read_setup

ROOT = Path(__file__).resolve().parents[1]

FIGURES = (
    "rlm_before", "rlm_after", "trim_down_code", "trim_up_code",
    *(f"level{level}_before_mv" for level in range(4)),
    *(f"level{level}_after_mv" for level in range(4)),
    "search_status", "decisions", "word_clocks", "ngspice_cpu_s",
)
FLIPS = tuple(f"flip_{kind}_{polarity}" for kind in ("down", "up") for polarity in ("plain", "swapped"))
NOTES = (*FLIPS, "stop_overshoot_ns")


def cpu_seconds():
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def read_result(path):
    if not path.is_file():
        raise TrimError(f"the trim case wrote no result ({path})")
    try:
        result = json.loads(path.read_text())
        figures = result["figures"]
    except (ValueError, KeyError, TypeError) as error:
        raise TrimError(f"unreadable trim result {path}: {error}") from None
    if result.get("error"):
        raise TrimError(result["error"])
    missing = [name for name in FIGURES + NOTES if name not in figures]
    if missing:
        raise TrimError(f"the trim case gave no {', '.join(missing)}")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m verification.trim")
    parser.add_argument("--header", help="model header, $SIGNOFF_HEADER by default")
    parser.add_argument("--netlist", help="cell netlist, $SIGNOFF_NETLIST by default")
    parser.add_argument("--dir", help="run folder, $SIGNOFF_DIR by default")
    args = parser.parse_args(argv)

    # the runner hands its own sys.path to the simulator as PYTHONPATH
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))

    try:
        setup = read_setup(args.header, args.netlist, args.dir)
        work = setup["dir"] / "cocotb_trim"
        work.mkdir(parents=True, exist_ok=True)
        result_path = work / "trim.json"
        result_path.unlink(missing_ok=True)
        library = build(work / "calibration")
        runner = build_logic(work)
    except (TrimError, BenchError, LibraryError) as error:
        print(f"bench error: {error}", file=sys.stderr)
        return 2

    print(f"# {setup['temp']:g} C, VDD {setup['vdd']:g} V, VDDQ {setup['vddq']:g} V", flush=True)
    environment = {
        "D2D_CAL_LIBRARY": str(library),
        "D2D_TRIM_RESULT": str(result_path),
        "SIGNOFF_HEADER": str(setup["header"]),
        "SIGNOFF_NETLIST": str(setup["netlist"]),
        "SIGNOFF_DIR": str(setup["dir"]),
    }
    outcomes = run_module(runner, work, "verification.test_trim", ["trim_search"], environment)
    log = work / "runs" / "trim_search" / "sim.log"
    try:
        result = read_result(result_path)
        if not outcomes.get("trim_search"):
            raise TrimError("the trim case failed")
    except TrimError as error:
        print(f"bench error: {error}; see {log}", file=sys.stderr)
        return 1

    figures = result["figures"]
    status = result["status"]
    print("# one transistor lane (predriver, driver, pad, tap ladder, calibration comparator) answers "
          "every decision, and all 16 lanes of the logic take it")
    print("# the driver is the schematic, because its layout is not drawn yet")
    print("# flip codes of lane 0, plain and swapped: trim_down {flip_down_plain:.0f} and {flip_down_swapped:.0f}, "
          "trim_up {flip_up_plain:.0f} and {flip_up_swapped:.0f}".format(**figures))
    print(f"# ngspice passed a stop by at most {figures['stop_overshoot_ns'] * 1e3:.1f} ps")
    if status != "ok":
        print(f"# the level search ended flagged: {status}; the ratio is that of the codes the lane was left with")
    for name in FIGURES:
        value = figures[name]
        if name == "search_status":
            print(f"# search status {STATUS.get(int(value), value)}")
        if name.endswith("_code") or name in ("search_status", "decisions", "word_clocks"):
            print(f"{name} = {int(value)}")
        elif name.startswith("rlm"):
            print(f"{name} = {value:.4f}")
        else:
            print(f"{name} = {value:.2f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
