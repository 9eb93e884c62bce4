import argparse
import copy
import json
import os
import pickle
import sys
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from pam4lane.usage import print_bench_cpu
from verification.library import LibraryError, build

ROOT = Path(__file__).resolve().parents[1]

# The first case of each list is the power-up, whose calibration state the later cases load, so it
# runs alone; the rest run side by side, each simulator in its own folder.
CASE_JOBS = 4

SUITES = {
    "logic": [
        ("verification.test_logic", [
            "power_up_two_dies",
            "vddq_beyond_trim_range",
            "vddq_just_out_with_offset",
            "broken_comparators_flagged",
            "comparator_never_answers",
            "comparator_muted_in_retrim",
            "all_zero_stream_loss_of_signal",
            "one_bit_error_counted_once",
            "stopped_receive_clock",
            "rx_word_at_rx_clock_phases",
            "framing_all_16_rotations",
            "retrim_idle_withdrawn",
            "phase_held_by_far_traffic",
            "retrim_20_without_drift",
            "retrim_20_with_drift",
            "retrim_both_dies_with_traffic",
            "one_die_reset_in_traffic",
            "receive_clock_stops_in_traffic",
            "far_hold_level_request",
            "sideband_messages_dropped",
            "sideband_message_cut_and_flipped",
            "both_dies_ask_at_once",
            "vddq_difference_10mv",
            "unmapped_address_pslverr",
            "register_reset_values",
        ]),
        ("verification.test_reset", None),
    ],
    "corner": [
        ("verification.test_corner", [
            "calibration_time",
            "retrim_time",
            "level_drift",
            "phase_drift",
        ]),
    ],
}

# many power-ups of the library against the model at register level, with no RTL
STATISTICS_CASE = "power_ups_1000_at_register_level"
STATISTICS_RUNS = 1000

FIGURES = {
    "logic": ("healthy_lanes_failed", "healthy_lanes", "broken_comparators_passed", "broken_comparators"),
    "corner": ("cal_word_clocks", "retrim_word_clocks", "rlm_drift_min", "drift_offset_ps", "drift_error_estimate_log10"),
}


class BenchError(RuntimeError):
    pass


def parse_results(path):
    if not path.is_file():
        return {}
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        print(f"# unreadable results {path}: {error}", flush=True)
        return {}
    outcomes = {}
    for case in root.iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        skipped = case.find("skipped") is not None
        outcomes[case.get("name")] = not (failed or skipped)
    return outcomes


def read_figures(path):
    figures = {}
    if path.is_file():
        for line in path.read_text().splitlines():
            if line.strip():
                entry = json.loads(line)
                figures[entry["name"]] = entry["value"]
    return figures


def build_logic(work, top="d2d_logic"):
    """The RTL in Icarus, packages first; top two_dies adds the bench's two-die wrapper."""
    from cocotb_tools.runner import get_runner

    sources = sorted((ROOT / "rtl").glob("*.sv"), key=lambda path: (not path.stem.endswith("_pkg"), path.name))
    if not sources:
        raise BenchError("no RTL sources in rtl/")
    if top == "two_dies":
        sources.append(ROOT / "verification" / "two_dies.sv")
    runner = get_runner("icarus")
    runner.top = top
    try:
        runner.build(sources=sources, hdl_toplevel=top, build_dir=work / "sim", timescale=("1ns", "1ps"),
                     always=True, log_file=work / "build.log")
    except (SystemExit, Exception) as error:  # noqa: BLE001
        raise BenchError(f"RTL build failed ({error}), see {work / 'build.log'}") from None
    return runner


def run_case(runner, work, module, batch, environment):
    """One simulator run of some cases of a module; {case: passed}, a case without a result failing."""
    label = batch[0] if batch else module.rsplit(".", 1)[1]
    test_dir = work / "runs" / label
    test_dir.mkdir(parents=True, exist_ok=True)
    results = test_dir / "results.xml"
    results.unlink(missing_ok=True)
    try:
        # each run takes its own copy, because the runner keeps the settings of its last test
        copy.copy(runner).test(test_module=module, testcase=batch, hdl_toplevel=getattr(runner, "top", "d2d_logic"), build_dir=work / "sim",
                               test_dir=test_dir, results_xml=str(results), seed=1, extra_env=environment,
                               timescale=("1ns", "1ps"), log_file=test_dir / "sim.log")
    except (SystemExit, Exception) as error:  # noqa: BLE001
        print(f"# {label}: simulator ended abnormally ({error}), see {test_dir / 'sim.log'}", flush=True)
    found = parse_results(results)
    outcomes = {case: found.get(case, False) for case in batch or found}
    if not batch and not found:
        outcomes[label] = False
    return outcomes


def run_module(runner, work, module, cases, environment, jobs=CASE_JOBS):
    """Runs the cases of one module, each in its own simulator run: the first alone, the rest side by side."""
    if not cases:
        return run_case(runner, work, module, None, environment)
    outcomes = run_case(runner, work, module, [cases[0]], environment)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for found in pool.map(lambda case: run_case(runner, work, module, [case], environment), cases[1:]):
            outcomes.update(found)
    return {case: outcomes[case] for case in cases}


def run_statistics(library, figures_path):
    """The statistics case in this process; its counts go to the figures, a failure of its own fails it."""
    from verification.library import Library
    from verification.statistics import StatisticsError, count_failures, passed

    try:
        counts = count_failures(Library(library), runs=STATISTICS_RUNS, seed=1)
    except (StatisticsError, LibraryError, ValueError) as error:
        print(f"# {STATISTICS_CASE}: {error}", flush=True)
        return False
    with open(figures_path, "a") as stream:
        for name, value in counts.items():
            stream.write(json.dumps({"name": name, "value": float(value)}) + "\n")
    print(f"# {STATISTICS_CASE}: {counts['power_ups']} power-ups of {counts['lanes'] // counts['power_ups']} lanes, "
          f"{counts['healthy_lanes_failed']} of {counts['healthy_lanes']} healthy lanes failed, "
          f"{counts['broken_comparators_passed']} of {counts['broken_comparators']} broken comparators passed", flush=True)
    return passed(counts)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m verification.run")
    parser.add_argument("--suite", choices=sorted(SUITES), required=True)
    parser.add_argument("--parameters", type=Path, help="model parameters written by the model bench")
    parser.add_argument("--dir", type=Path, default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder, $SIGNOFF_DIR by default")
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    parser.add_argument("--strict", action="store_true", help="exit 1 when a case fails, for a fault's own test")
    args = parser.parse_args(argv)

    if args.dir is None:
        parser.error("no run folder: give --dir or set SIGNOFF_DIR")
    if args.strict:
        args.dir.mkdir(parents=True, exist_ok=True)
    if not args.dir.is_dir():
        parser.error(f"run folder {args.dir} does not exist")
    if args.suite == "corner" and args.parameters is None:
        parser.error("suite corner needs --parameters")
    if args.parameters is not None and not args.parameters.is_file():
        parser.error(f"parameters file {args.parameters} does not exist")

    # the runner hands its own sys.path to the simulator as PYTHONPATH
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))

    work = (args.dir / f"cocotb_{args.suite}").resolve()
    work.mkdir(parents=True, exist_ok=True)
    figures_path = work / "figures.jsonl"
    figures_path.unlink(missing_ok=True)
    (work / "calibration.json").unlink(missing_ok=True)
    try:
        library = build(work / "calibration")
        runner = build_logic(work, top="two_dies")
    except (BenchError, LibraryError) as error:
        print(f"bench error: {error}", file=sys.stderr)
        return 2

    # The model's parameters are built once here and handed to every case.
    try:
        from model.parameters import Parameters
        parameters = Parameters.load(args.parameters) if args.parameters is not None else Parameters.design()
    except Exception as error:  # noqa: BLE001
        print(f"bench error: model parameters could not be built ({type(error).__name__}: {error})", file=sys.stderr)
        return 2
    parameters_path = work / "parameters.pickle"
    parameters_path.write_bytes(pickle.dumps(parameters))

    environment = {
        "D2D_PARAMETERS_PICKLE": str(parameters_path),
        "D2D_CAL_LIBRARY": str(library),
        "D2D_FIGURES": str(figures_path),
        "D2D_CALIBRATION": str(work / "calibration.json"),
    }

    outcomes = {}
    for module, cases in SUITES[args.suite]:
        if args.case:
            cases = [case for case in (cases or []) if case in args.case]
            if not cases:
                continue
        outcomes.update(run_module(runner, work, module, cases, environment))
    if args.suite == "logic" and (not args.case or STATISTICS_CASE in args.case):
        outcomes[STATISTICS_CASE] = run_statistics(library, figures_path)
    unknown = set(args.case or []) - set(outcomes)
    if unknown:
        print(f"bench error: no case named {', '.join(sorted(unknown))}", file=sys.stderr)
        return 2

    for case, passed in outcomes.items():
        print(f"case {case}: {'pass' if passed else 'fail'}")
    misses = [case for case, passed in outcomes.items() if not passed]
    for case in misses:
        print(f"miss {case}")

    figures = read_figures(figures_path)
    if args.suite == "logic":
        if "cal_word_clocks" in figures:
            print(f"# two-die power-up at the design values, resets 64 word clocks apart: {figures['cal_word_clocks']:.0f} word clocks")
        print(f"failures = {len(misses)}")
        print(f"cases = {len(outcomes)}")
    for name in FIGURES[args.suite]:
        if name in figures:
            print(f"{name} = {figures[name]:.6g}")
        else:
            reason = "its case failed" if misses or not args.case else "its case was not selected"
            print(f"# {name}: not measured ({reason})")
    # the corner suite runs inside the model and lane benches, which print their own total
    if args.suite == "logic":
        print_bench_cpu()
    return 1 if args.strict and misses else 0


if __name__ == "__main__":
    sys.exit(main())
