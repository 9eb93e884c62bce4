#!/usr/bin/env python3
"""Draws the eye at the slicer input from a finished lane bench folder.

Usage: python3 scripts/plot_eye.py RUN_FOLDER [--out doc/eye_tt.png] [--title TEXT]
RUN_FOLDER is where the lane bench ran at one corner (it holds lane0/, lane1/, ...).
"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from pam4lane import lane, rawfile  # noqa: E402


def folded(folder, runs):
    traces = []
    for n, run in enumerate(lane.segments(runs)):
        raw = folder / f"lane{n}" / f"lane{n}.raw"
        if not raw.is_file():
            raise SystemExit(f"plot_eye: {raw} is missing; run the lane bench with --runs {runs} first")
        data = rawfile.read_raw(raw)
        t = data["time"]
        v = data["v(xlane.rxd)"]
        thresholds = [float(np.median(data[f"v(xlane.xrx.vref{k})"])) for k in (1, 3, 5)]
        start = lane.symbol_start(t, v, run["sent"], lane.UI, thresholds) + run["offset"] * lane.UI
        for symbol in range(len(run["compared"]) - 1):
            # two UI per trace, centred on the symbol
            grid = np.linspace(-0.5, 1.5, 201) * lane.UI
            traces.append(np.interp(start + symbol * lane.UI + grid, t, v))
    return grid, np.array(traces), thresholds


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=Path)
    parser.add_argument("--runs", type=int, default=lane.RUNS)
    parser.add_argument("--out", default="doc/eye_tt.png")
    parser.add_argument("--title", default="Slicer input, tt, schematic, 127 symbols")
    args = parser.parse_args()
    grid, traces, thresholds = folded(args.folder, args.runs)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axis = plt.subplots(figsize=(4.2, 3.0), dpi=100)
    for trace in traces:
        axis.plot(grid * 1e12, trace * 1e3, color="tab:blue", linewidth=0.4, alpha=0.35)
    for threshold in thresholds:
        axis.axhline(threshold * 1e3, color="tab:red", linewidth=0.6, linestyle="--")
    axis.set_xlabel("Time in UI window (ps)")
    axis.set_ylabel("Slicer input (mV)")
    axis.set_title(args.title, fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"wrote {args.out} from {len(traces)} symbols")


if __name__ == "__main__":
    main()
