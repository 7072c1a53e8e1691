#!/usr/bin/env python3
"""Edges of the switch gate, from the window that last_edge.sp writes."""

import argparse
import os
import sys

from core_figures import edge_times, plateau_levels
from top_figures import MeasureError, read_waveforms, seconds

RUN_FILE = "edge_run.txt"
RUN_COLUMNS = ["time", "gate"]


def figures(run, window):
    start, stop = window
    time = run["time"]
    gate = run["gate"]
    high, low, _ = plateau_levels(time, gate, start, stop)
    rise, fall = edge_times(time, gate, start, stop, high, low)
    return {
        "gate_high_v": high,
        "gate_low_v": low,
        "gate_rise_ps": rise * 1e12,
        "gate_fall_ps": fall * 1e12,
        "gate_edge_ps": max(rise, fall) * 1e12,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--window", nargs=2, type=seconds, required=True)
    args = parser.parse_args(argv)
    try:
        run = read_waveforms(os.path.join(args.dir, RUN_FILE), RUN_COLUMNS)
        values = figures(run, tuple(args.window))
    except MeasureError as error:
        print(f"edge_figures: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
