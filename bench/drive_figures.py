#!/usr/bin/env python3
"""Figures of the gate drive, from the waveforms and the threshold curve that drive.sp writes."""

import argparse
import os
import sys

import numpy as np

from core_figures import (F0, SWEEP_COLUMNS, duty, edge_times, plateau_levels,
                          threshold_voltage)
from top_figures import MeasureError, average, read_waveforms, seconds

RUN_FILE = "drive_run.txt"
VTH_FILE = "drive_vth.txt"
RUN_COLUMNS = ["time", "gate", "vgb", "vdd_drv", "i(vdrv)", "i(vaux_gb)"]
SETTLE_TOLERANCE = 5e-3


def settling_time(time, gate, release, final, stop):
    """Time from release to the end of the last period whose mean lies more than
    SETTLE_TOLERANCE from final."""
    period = 1.0 / F0
    count = int((stop - release) / period)
    if count < 1:
        raise MeasureError("no whole period between the release and the window")
    settled_at = release
    for index in range(count):
        first = release + index * period
        mean = average(time, gate, first, first + period)
        if abs(mean - final) > SETTLE_TOLERANCE:
            settled_at = first + period
    return settled_at - release


def figures(run, vth_sweep, window, release, hold_from, width_um):
    start, stop = window
    if not release < start < stop < hold_from:
        raise MeasureError("the release, the window and the hold must come in that order")
    time = run["time"]
    gate = run["gate"]
    high, low, _ = plateau_levels(time, gate, start, stop)
    rise, fall = edge_times(time, gate, start, stop, high, low)
    vth = threshold_voltage(vth_sweep, width_um)
    final = average(time, gate, start, stop)
    pdrv = average(time, -run["vdd_drv"] * run["i(vdrv)"], start, stop)
    if not pdrv > 0:
        raise MeasureError("the driver supply delivers no power")
    hold = time >= hold_from
    if not np.any(hold):
        raise MeasureError("the run ends before the hold")
    return {
        "gate_high_v": high,
        "gate_low_v": low,
        "gate_mean_v": final,
        "vgb_v": average(time, run["vgb"], start, stop),
        "gate_duty_pct": 100 * duty(time, gate, start, stop, high, low),
        "gate_rise_ps": rise * 1e12,
        "gate_fall_ps": fall * 1e12,
        "switch_vth_v": vth,
        "high_over_vth_v": high - vth,
        "low_over_vth_v": low - vth,
        "low_below_vth_v": vth - low,
        "pdrv_mw": pdrv * 1e3,
        "igb_ua": -1e6 * average(time, run["i(vaux_gb)"], start, stop),
        "gate_settle_ns": 1e9 * settling_time(time, gate, release, final, start),
        "pd_gate_max_mv": 1e3 * float(gate[hold].max()),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--window", nargs=2, type=seconds, required=True)
    parser.add_argument("--release", type=seconds, required=True)
    parser.add_argument("--hold-from", type=seconds, required=True)
    parser.add_argument("--switch-um", type=float, required=True)
    args = parser.parse_args(argv)
    try:
        run = read_waveforms(os.path.join(args.dir, RUN_FILE), RUN_COLUMNS)
        vth_sweep = read_waveforms(os.path.join(args.dir, VTH_FILE), SWEEP_COLUMNS, 50)
        values = figures(run, vth_sweep, tuple(args.window), args.release, args.hold_from,
                         args.switch_um)
    except MeasureError as error:
        print(f"drive_figures: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
