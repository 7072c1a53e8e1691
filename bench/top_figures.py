#!/usr/bin/env python3
"""Figures of the whole-circuit bench from the windows of waveforms that its deck writes."""

import argparse
import math
import os
import sys

import numpy as np

F0 = 2.4e9
R_LOAD = 50.0
COLUMNS = ["time", "rf_out", "drain", "vdd_pa", "i(vpa)", "vdd_drv",
           "i(vdrv)", "vdd_aux", "i(vaux)", "rf_src", "i(vrf)", "done",
           "cal_err", "code0", "code1", "code2", "code3"]
FILES = {"read": "top_read.txt", "window": "top_window.txt", "wake": "top_wake.txt"}
PEAK_FILE = "top_peak.txt"
TIME_SLACK = 1e-12
MAX_STEP = 50e-12
MIN_ROWS = 100


class MeasureError(Exception):
    pass


def read_waveforms(path, columns=COLUMNS, min_rows=MIN_ROWS):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"no waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"unreadable waveform file {path}: {error}") from None
    names = [name.lower() for name in header]
    # ngspice names branch currents vname#branch
    names = [f"i({name[:-7]})" if name.endswith("#branch") else name for name in names]
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    if data.shape[0] < min_rows or data.shape[1] != len(names):
        raise MeasureError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns, "
                           f"expected at least {min_rows} rows of {len(names)}")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path} holds non-finite values or time does not advance")
    return {name: data[:, names.index(name)] for name in columns}


def read_value(path, name):
    """A single named figure from a file of 'name value' lines."""
    if not os.path.isfile(path):
        raise MeasureError(f"no file {path}")
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) == 2 and words[0] == name:
                try:
                    value = float(words[1])
                except ValueError:
                    break
                if math.isfinite(value):
                    return value
                break
    raise MeasureError(f"{path} holds no finite value of {name}")


def window_mask(time, start, stop):
    if not (start < stop):
        raise MeasureError(f"empty window {start} to {stop}")
    # the decimal window edges round differently from the simulator's last time point
    if time[0] > start + TIME_SLACK or time[-1] < stop - TIME_SLACK:
        raise MeasureError(f"window {start} to {stop} lies outside the run {time[0]} to {time[-1]}")
    mask = (time >= start - TIME_SLACK) & (time <= stop + TIME_SLACK)
    if np.any(np.diff(time[mask]) > MAX_STEP):
        raise MeasureError(f"window {start} to {stop} has a gap in its time points")
    return mask


def covering(segments, start, stop):
    """The first segment of waveforms whose time points cover start to stop."""
    if isinstance(segments, dict):
        segments = [segments]
    for segment in segments:
        time = segment["time"]
        if time[0] <= start + TIME_SLACK and time[-1] >= stop - TIME_SLACK:
            if start < stop:
                window_mask(time, start, stop)
            return segment
    raise MeasureError(f"no written window covers {start} to {stop}")


def average(time, value, start, stop):
    """Time average of a waveform over a window, the mean of 20001 evenly spaced samples
    of its linear interpolation."""
    window_mask(time, start, stop)
    grid = np.linspace(start, stop, 20001)
    return float(np.mean(np.interp(grid, time, value)))


def fundamental_power(time, voltage, start, stop, f0=F0, r_load=R_LOAD):
    """Power of the component at f0 into r_load, over a window of whole periods."""
    window_mask(time, start, stop)
    periods = (stop - start) * f0
    if abs(periods - round(periods)) > 1e-3 or round(periods) < 1:
        raise MeasureError(f"window of {periods:.4f} periods is not a whole number of periods")
    grid = np.linspace(start, stop, int(round(periods)) * 256, endpoint=False)
    samples = np.interp(grid, time, voltage)
    phasor = 2.0 * np.mean(samples * np.exp(-2j * np.pi * f0 * grid))
    return abs(phasor) ** 2 / (2.0 * r_load)


def logic_level(time, value, supply, at):
    if not (time[0] - TIME_SLACK <= at <= time[-1] + TIME_SLACK):
        raise MeasureError(f"read time {at} lies outside the run {time[0]} to {time[-1]}")
    level = float(np.interp(at, time, value))
    if supply * 0.2 < level < supply * 0.8:
        raise MeasureError(f"logic level {level:.3f} V at {at} s is neither high nor low")
    return level > supply / 2


def figures(segments, window, wake_window, read_at, drain_peak):
    read = covering(segments, read_at, read_at)
    time = read["time"]
    supply = float(np.interp(read_at, time, read["vdd_aux"]))
    if supply <= 0:
        raise MeasureError("no supply")
    code = sum((1 << bit) * logic_level(time, read[f"code{bit}"], supply, read_at)
               for bit in range(4))
    done = logic_level(time, read["done"], supply, read_at)
    error = logic_level(time, read["cal_err"], supply, read_at)

    start, stop = window
    waves = covering(segments, start, stop)
    time = waves["time"]

    def supply_power(node, source):
        return average(time, -waves[node] * waves[source], start, stop)
    ppa = supply_power("vdd_pa", "i(vpa)")
    pdrv = supply_power("vdd_drv", "i(vdrv)")
    paux = supply_power("vdd_aux", "i(vaux)")
    pin = supply_power("rf_src", "i(vrf)")
    pout = fundamental_power(time, waves["rf_out"], start, stop)
    # the drain's highest level at the stored code, as against drain_peak over the whole run
    drain_window = float(np.max(waves["drain"][window_mask(time, start, stop)]))
    wake = covering(segments, *wake_window)
    pout_wake = fundamental_power(wake["time"], wake["rf_out"], *wake_window)
    psupply = ppa + pdrv + paux
    if ppa <= 0 or psupply <= 0 or pout <= 0:
        raise MeasureError("the supplies deliver no power or the load receives none")

    result = {"cal_code": code, "cal_done": int(done), "cal_error": int(error),
              "ppa_mw": ppa * 1e3, "pdrv_mw": pdrv * 1e3, "paux_mw": paux * 1e3,
              "pin_mw": pin * 1e3}
    # every transmit figure needs a finished calibration
    if done and not error:
        result.update({
            "pout_dbm": 10 * math.log10(pout * 1e3),
            "pout_wake_dbm": 10 * math.log10(pout_wake * 1e3),
            "pae_pct": 100 * (pout - pin) / psupply,
            "de_pct": 100 * pout / ppa,
            "psupply_mw": psupply * 1e3,
            "vds_peak_v": drain_peak,
            "vds_window_v": drain_window,
        })
        if drain_window > drain_peak:
            raise MeasureError(f"the transmit window's drain peak {drain_window} lies above the "
                               f"whole run's {drain_peak}")
    return result


def seconds(text):
    scale = {"n": 1e-9, "u": 1e-6, "p": 1e-12}
    if text and text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--window", nargs=2, type=seconds, required=True)
    parser.add_argument("--wake-window", nargs=2, type=seconds, required=True)
    parser.add_argument("--read-at", type=seconds, required=True)
    args = parser.parse_args(argv)
    try:
        segments = [read_waveforms(os.path.join(args.dir, name)) for name in FILES.values()]
        drain_peak = read_value(os.path.join(args.dir, PEAK_FILE), "vds_max")
        peak_at = read_value(os.path.join(args.dir, PEAK_FILE), "vds_max_at")
        rail_peak = read_value(os.path.join(args.dir, PEAK_FILE), "vrail_max")
        values = figures(segments, args.window, args.wake_window, args.read_at, drain_peak)
        # these cover the whole run and every mode change, so they are printed whatever the
        # calibration did
        values["vds_peak_at_ns"] = peak_at * 1e9
        values["vrail_max_v"] = rail_peak
    except MeasureError as error:
        print(f"top_figures: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    if "pout_dbm" not in values:
        print("top_figures: calibration did not finish cleanly, so no transmit figure is printed",
              file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
