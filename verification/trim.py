import argparse
import json
import math
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from pam4lane.lane import LaneError, cell_view
from pam4lane.usage import bench_cpu_seconds, print_bench_cpu
from verification.library import STATUS, LibraryError, build
from verification.run import BenchError, build_logic, run_case
from verification.transistor import TrimError, codes_moved, read_setup

ROOT = Path(__file__).resolve().parents[1]

LEVELS = (*(f"level{level}_before_mv" for level in range(4)), *(f"level{level}_after_mv" for level in range(4)))
FIGURES = (
    "rlm_before", "rlm_after", "trim_down_code", "trim_up_code", *LEVELS,
    "search_status", "decisions", "windows", "word_clocks", "ngspice_cpu_s",
)
FLIPS = tuple(f"flip_{kind}_{polarity}" for kind in ("down", "up") for polarity in ("plain", "swapped"))
NOTES = (*FLIPS, "repeat_latency_ps", "repeat_level_uv")
HISTORY = ("rlm_before", "rlm_after", "trim_down_code", "trim_up_code", *LEVELS, "search_status", "decisions",
           "word_clocks", "ngspice_cpu_s", *FLIPS, "stop_overshoot_ns")
NOMINAL = {"temp": 27.0, "vddq": 0.6}


def tt_nominal(environment, setup):
    """True for the typical corner at 27 C and VDDQ 0.6 V with no mismatch sample."""
    if environment.get("SIGNOFF_CORNER") != "tt" or environment.get("SIGNOFF_SEED", "").strip():
        return False
    for name, key in (("SIGNOFF_TEMP", "temp"), ("SIGNOFF_VDDQ", "vddq")):
        text = environment.get(name, "").strip()
        try:
            value = float(text) if text else setup[key]
        except ValueError:
            raise TrimError(f"{name} is not a number: {text!r}") from None
        if not (math.isclose(value, NOMINAL[key]) and math.isclose(setup[key], NOMINAL[key])):
            return False
    return True


def read_result(path, names=FIGURES + NOTES):
    if not path.is_file():
        raise TrimError(f"the trim case wrote no result ({path})")
    try:
        result = json.loads(path.read_text())
        figures = result["figures"]
    except (ValueError, KeyError, TypeError) as error:
        raise TrimError(f"unreadable trim result {path}: {error}") from None
    if result.get("error"):
        raise TrimError(result["error"])
    missing = [name for name in names if name not in figures]
    if missing:
        raise TrimError(f"the trim case gave no {', '.join(missing)}")
    return result


def print_figures(figures, status):
    for name in FIGURES:
        value = figures[name]
        if name == "search_status":
            print(f"# search status {STATUS.get(int(value), value)}")
        if name.endswith("_code") or name in ("search_status", "decisions", "windows", "word_clocks"):
            print(f"{name} = {int(value)}")
        elif name.startswith("rlm"):
            print(f"{name} = {value:.4f}")
        else:
            print(f"{name} = {value:.2f}")
    if status != "ok":
        print(f"# the level search ended flagged: {status}; the ratio is that of the codes the lane was left with")


def print_history(figures, history, judged):
    moved = codes_moved(figures, history)
    print("# history check: the same search against one continuous session in step with the logic")
    for label, run in (("windows", figures), ("continuous", history)):
        print(f"#   {label}: trim_down {run['trim_down_code']:.0f}, trim_up {run['trim_up_code']:.0f}, "
              f"ratio {run['rlm_before']:.4f} before and {run['rlm_after']:.4f} after, flips "
              + ", ".join(f"{run[name]:.0f}" for name in FLIPS) + f", ngspice {run['ngspice_cpu_s']:.1f} s")
    compared = [name for name in LEVELS if "before" in name or moved == 0]
    difference = max(abs(figures[name] - history[name]) for name in compared)
    print(f"# pad levels at the operating point against the continuous run's settled levels on the same codes "
          f"({'before and after trim' if moved == 0 else 'before trim'}): largest difference {difference:.4f} mV")
    print(f"# the continuous run passed a stop by at most {history['stop_overshoot_ns'] * 1e3:.1f} ps")
    if judged:
        print(f"history_codes_moved = {moved}")
    else:
        print(f"# history codes moved by {moved} (by hand, off the typical nominal point, not judged)")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m verification.trim")
    parser.add_argument("--header", help="model header, $SIGNOFF_HEADER by default")
    parser.add_argument("--netlist", help="cell netlist, $SIGNOFF_NETLIST by default")
    parser.add_argument("--dir", help="run folder, $SIGNOFF_DIR by default")
    parser.add_argument("--history", action="store_true",
                        help="run the continuous session beside the windows at any corner or sample")
    args = parser.parse_args(argv)

    # the runner hands its own sys.path to the simulator as PYTHONPATH
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))

    try:
        setup = read_setup(args.header, args.netlist, args.dir)
        judged = tt_nominal(os.environ, setup)
        work = setup["dir"] / "cocotb_trim"
        work.mkdir(parents=True, exist_ok=True)
        cases = {"trim_search": work / "trim.json"}
        if judged or args.history:
            cases["trim_history"] = work / "history.json"
        for path in cases.values():
            path.unlink(missing_ok=True)
        library = build(work / "calibration")
        runner = build_logic(work)
        built_s = bench_cpu_seconds((resource.RUSAGE_CHILDREN,))
    except (TrimError, BenchError, LibraryError) as error:
        print(f"bench error: {error}", file=sys.stderr)
        return 2

    print(f"# {setup['temp']:g} C, VDD {setup['vdd']:g} V, VDDQ {setup['vddq']:g} V", flush=True)
    environment = {
        "D2D_CAL_LIBRARY": str(library),
        "SIGNOFF_HEADER": str(setup["header"]),
        "SIGNOFF_NETLIST": str(setup["netlist"]),
        "SIGNOFF_DIR": str(setup["dir"]),
    }

    # the history run is a second simulator beside the first, with its own ngspice
    def run(case):
        return run_case(runner, work, "verification.test_trim", [case],
                        {**environment, "D2D_TRIM_RESULT": str(cases[case])})

    with ThreadPoolExecutor(max_workers=len(cases)) as pool:
        outcomes = {}
        for found in pool.map(run, cases):
            outcomes.update(found)

    results = {}
    for case, path in cases.items():
        log = work / "runs" / case / "sim.log"
        try:
            results[case] = read_result(path, FIGURES + NOTES if case == "trim_search" else HISTORY)
            if not outcomes.get(case):
                raise TrimError(f"the {case} case failed")
        except TrimError as error:
            print(f"bench error: {error}; see {log}", file=sys.stderr)
            return 1

    figures = results["trim_search"]["figures"]
    print("# one transistor lane (predriver, driver, pad, tap ladder, calibration comparator) answers "
          "every decision, and all 16 lanes of the logic take it")
    print("# each distinct decision is one window from the operating point, and its repeats take its answer")
    try:
        view = cell_view(setup["netlist"].read_text(errors="replace"), "driver")
    except LaneError as error:
        print(f"bench error: {error}", file=sys.stderr)
        return 1
    print(f"# the driver is its {view} netlist")
    print("# flip codes of lane 0, plain and swapped: trim_down {flip_down_plain:.0f} and {flip_down_swapped:.0f}, "
          "trim_up {flip_up_plain:.0f} and {flip_up_swapped:.0f}".format(**figures))
    print(f"# the first window repeated at the end: the same decision, latency within "
          f"{figures['repeat_latency_ps']:.4f} ps, inputs within {figures['repeat_level_uv']:.3f} uV")
    print_figures(figures, results["trim_search"]["status"])
    ngspice_s = figures["ngspice_cpu_s"]
    if "trim_history" in results:
        print_history(figures, results["trim_history"]["figures"], judged)
        ngspice_s += results["trim_history"]["figures"]["ngspice_cpu_s"]
    simulators_s = bench_cpu_seconds((resource.RUSAGE_CHILDREN,)) - built_s
    print(f"# CPU s: ngspice {ngspice_s:.1f}, Icarus with cocotb and the library {simulators_s - ngspice_s:.1f}, "
          f"builds {built_s:.1f}, this script {bench_cpu_seconds((resource.RUSAGE_SELF,)):.1f}")
    print(f"cpu_s = {bench_cpu_seconds():.1f}")
    print_bench_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
