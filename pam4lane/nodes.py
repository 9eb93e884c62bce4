"""Highest and lowest node voltage of a bench run, against its rails.

Run by the sign-off tool after a block bench (`post`), in the bench's run folder. The deck writes
every node voltage of its main transient to nodes.raw; this prints the extremes and how far the
worst node goes beyond ground or VDD.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from .rawfile import raw_extremes

RAW_NAME = "nodes.raw"


def node_range(vectors, vdd):
    """Returns (highest node, its voltage, lowest node, its voltage, excursion beyond the rails in V).

    vectors maps each name to its samples, or to its (lowest, highest) pair.

    Only node voltages count: "time" and branch currents are left out. The excursion is the larger
    of the highest voltage above vdd and the lowest below ground, and is negative only when every
    node stays strictly inside both rails.
    """
    if not vdd > 0:
        raise ValueError(f"the VDD rail must be positive, got {vdd}")
    nodes = {name: values for name, values in vectors.items() if name.startswith("v(")}
    if not nodes:
        raise ValueError("the run saved no node voltage")
    high_name = max(nodes, key=lambda name: float(np.max(nodes[name])))
    low_name = min(nodes, key=lambda name: float(np.min(nodes[name])))
    high = float(np.max(nodes[high_name]))
    low = float(np.min(nodes[low_name]))
    return high_name, high, low_name, low, max(high - vdd, -low)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--raw", help=f"raw file (default: {RAW_NAME} in $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="VDD rail in V (default: $SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    try:
        raw = Path(args.raw) if args.raw else Path(os.environ.get("SIGNOFF_DIR", "")) / RAW_NAME
        vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
        high_name, high, low_name, low, beyond = node_range(raw_extremes(raw), vdd)
    except KeyError:
        print("nodes: SIGNOFF_VDD is not set and no --vdd was given", file=sys.stderr)
        return 1
    except (ValueError, FileNotFoundError) as error:
        print(f"nodes: {error}", file=sys.stderr)
        return 1
    print(f"# highest node {high_name}, lowest node {low_name}")
    print(f"node_high_v = {high:.4f}")
    print(f"node_low_v = {low:.4f}")
    print(f"beyond_rail_mv = {beyond * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
