#!/usr/bin/env python3
"""Trip point of the detector against the drain peak, from the steps that the det bench writes."""

import argparse
import glob
import math
import os
import re
import sys

import numpy as np

F0 = 2.4e9
TRIP_VDD = 2.2
COLUMNS = ["time", "drain", "tap", "hold", "ref", "strobe", "vdd_aux", "code0", "code1", "code2",
           "code3"]
STEP_FILE = re.compile(r"det_step(\d+)\.txt$")
MIN_ROWS = 50
TIME_SLACK = 1e-12
NEAR_CODES = 3
MIN_CODES = 4


class MeasureError(Exception):
    pass


def read_step(path, columns=COLUMNS, min_rows=MIN_ROWS):
    """Columns of one step written by wrdata with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"no step file {path}")
    with open(path) as handle:
        names = [name.lower() for name in handle.readline().split()]
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"unreadable step file {path}: {error}") from None
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    if data.shape[0] < min_rows or data.shape[1] != len(names):
        raise MeasureError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path} holds non-finite values or time does not advance")
    return {name: data[:, names.index(name)] for name in columns}


def rising_edge(time, value, level):
    """Time of the first rising crossing of level, linearly interpolated."""
    above = value >= level
    edges = np.nonzero(~above[:-1] & above[1:])[0]
    if len(edges) == 0:
        raise MeasureError("the strobe never rises")
    i = edges[0]
    return float(time[i] + (level - value[i]) * (time[i + 1] - time[i]) / (value[i + 1] - value[i]))


def logic_level(time, value, supply, at):
    level = float(np.interp(at, time, value))
    if supply * 0.2 < level < supply * 0.8:
        raise MeasureError(f"logic level {level:.3f} V at {at} s is neither high nor low")
    return level > supply / 2


def peaks(time, value, start, stop, period=1 / F0):
    """Every local maximum of a periodic waveform between start and stop, each refined by a
    parabola through its neighbouring points."""
    if time[0] > start + TIME_SLACK or time[-1] < stop - TIME_SLACK:
        raise MeasureError(f"window {start} to {stop} lies outside {time[0]} to {time[-1]}")
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    inside = inside[(inside > 0) & (inside < len(time) - 1)]
    segment = value[inside]
    threshold = segment.min() + 0.75 * (segment.max() - segment.min())
    candidates = [i for i in inside
                  if value[i] >= value[i - 1] and value[i] > value[i + 1] and value[i] > threshold]
    kept = []
    for i in candidates:
        if kept and time[i] - time[kept[-1]] < period / 2:
            if value[i] > value[kept[-1]]:
                kept[-1] = i
            continue
        kept.append(i)
    expected = (stop - start) / period
    if len(kept) < 0.8 * expected or len(kept) > expected + 2:
        raise MeasureError(f"{len(kept)} peaks in a window of {expected:.1f} periods")
    refined = []
    for i in kept:
        x = time[i - 1:i + 2] - time[i]
        a, b, c = np.polyfit(x, value[i - 1:i + 2], 2)
        vertex = -b / (2 * a) if a < 0 else 0.0
        refined.append(c - b * b / (4 * a) if a < 0 and x[0] <= vertex <= x[2] else value[i])
    return np.array(refined)


def step_figures(wave, cycle):
    """Drain and tap peaks over the acquisition cycle, the held values at the strobe and the
    hold's change up to the end of the strobe cycle, for one step."""
    time = wave["time"]
    supply = float(np.mean(wave["vdd_aux"]))
    if not supply > 0:
        raise MeasureError("no supply")
    strobe = rising_edge(time, wave["strobe"], supply / 2)
    code = sum((1 << bit) * logic_level(time, wave[f"code{bit}"], supply, strobe)
               for bit in range(4))
    if strobe - cycle < time[0] - TIME_SLACK:
        raise MeasureError(f"the acquisition cycle before the strobe at {strobe} s is not written")
    if time[-1] < strobe + cycle / 2:
        raise MeasureError(f"the strobe cycle after {strobe} s is not written")
    drain = peaks(time, wave["drain"], strobe - cycle / 2, strobe)
    tap = peaks(time, wave["tap"], strobe - cycle / 2, strobe)
    period = 1 / F0
    end = (time >= time[-1] - period)
    return {
        "code": code,
        "supply": supply,
        "drain": float(np.mean(drain)),
        "drain_spread": float(np.ptp(drain)),
        "tap": float(np.mean(tap)),
        "hold": float(np.interp(strobe, time, wave["hold"])),
        "difference": float(np.interp(strobe, time, wave["hold"] - wave["ref"])),
        "droop": float(np.mean(wave["hold"][end]) - np.interp(strobe, time, wave["hold"])),
    }


def line(x, y):
    slope, offset = np.polyfit(np.asarray(x, float), np.asarray(y, float), 1)
    return float(slope), float(offset)


def figures(steps):
    """Trip error in LSB of the bank's own step, with the figures it rests on."""
    codes = [step["code"] for step in steps]
    if len(set(codes)) != len(codes):
        raise MeasureError(f"a code was stepped twice: {sorted(codes)}")
    if len(steps) < MIN_CODES:
        raise MeasureError(f"{len(steps)} steps, at least {MIN_CODES} are needed")
    steps = sorted(steps, key=lambda step: step["code"])
    code = np.array([step["code"] for step in steps], float)
    drain = np.array([step["drain"] for step in steps])
    difference = np.array([step["difference"] for step in steps])
    supply = float(np.mean([step["supply"] for step in steps]))
    if np.any(np.diff(code) != 1):
        raise MeasureError(f"the codes are not consecutive: {code.astype(int).tolist()}")
    if np.any(np.diff(drain) >= 0):
        raise MeasureError("the drain peak does not fall from code to code")

    # the difference falls with the code, so a crossing is a change from >= 0 to < 0
    above = difference >= 0
    changes = np.nonzero(above[:-1] != above[1:])[0]
    if len(changes) > 1:
        raise MeasureError(f"the difference changes sign {len(changes)} times")
    if len(changes) == 0:
        side = f"below code {code[0]:.0f}" if not above[0] else f"above code {code[-1]:.0f}"
        raise MeasureError(f"the detector trips {side}, outside the measured codes")
    i = changes[0]
    if not above[i]:
        raise MeasureError("the difference rises with the code, the hold and reference are swapped")
    share = difference[i] / (difference[i] - difference[i + 1])
    trip = drain[i] + share * (drain[i + 1] - drain[i])
    crossing = code[i] + share

    # the drain's own 2.2 vdd crossing must lie between two measured codes as well
    target = TRIP_VDD * supply
    if not drain[-1] <= target <= drain[0]:
        side = f"below code {code[0]:.0f}" if drain[0] < target else f"above code {code[-1]:.0f}"
        raise MeasureError(f"the drain peak crosses {TRIP_VDD} vdd {side}, outside the measured codes")
    j = int(np.nonzero(drain >= target)[0][-1])
    j = min(j, len(code) - 2)
    peak_crossing = code[j] + (drain[j] - target) / (drain[j] - drain[j + 1])

    near = np.abs(code - crossing) <= NEAR_CODES
    if near.sum() < 3:
        raise MeasureError("fewer than three codes lie near the crossing")
    lsb = -line(code[near], drain[near])[0]
    if not lsb > 0:
        raise MeasureError("the bank's step of drain peak is not positive")
    hold = np.array([step["hold"] for step in steps])
    tap = np.array([step["tap"] for step in steps])
    droop = np.array([step["droop"] for step in steps])
    spread = np.array([step["drain_spread"] for step in steps])
    hold_step = abs(line(code[near], hold[near])[0])
    if not hold_step > 0:
        raise MeasureError("the hold does not move with the code")

    return {
        "trip_error_lsb": (trip - target) / lsb,
        "trip_v": trip,
        "trip_vdd": trip / supply,
        "lsb_mv": lsb * 1e3,
        "lsb_vdd": lsb / supply,
        "hold_slope": line(tap[near], hold[near])[0],
        "hold_droop_lsb": float(np.max(np.abs(droop[near]))) / hold_step,
        "drain_spread_lsb": float(np.max(spread[near])) / lsb,
        "crossing_code": float(crossing),
        "peak_crossing_code": float(peak_crossing),
    }


def seconds(text):
    scale = {"n": 1e-9, "u": 1e-6, "p": 1e-12}
    if text and text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--cycle", type=seconds, required=True)
    args = parser.parse_args(argv)
    try:
        paths = sorted(path for path in glob.glob(os.path.join(args.dir, "det_step*.txt"))
                       if STEP_FILE.search(path))
        if not paths:
            raise MeasureError(f"no det_step files in {args.dir}")
        values = figures([step_figures(read_step(path), args.cycle) for path in paths])
    except MeasureError as error:
        print(f"det_figures: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        if not math.isfinite(value):
            print(f"det_figures: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
