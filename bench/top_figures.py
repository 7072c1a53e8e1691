#!/usr/bin/env python3
"""Figures of the whole-circuit bench from the waveforms that its deck writes."""

import argparse
import math
import os
import sys

import numpy as np

F0 = 2.4e9
R_LOAD = 50.0
COLUMNS = ["time", "v(rf_out)", "v(xdut.drain)", "v(vdd_pa)", "i(vpa)", "v(vdd_drv)",
           "i(vdrv)", "v(vdd_aux)", "i(vaux)", "v(rf_src)", "i(vrf)", "v(done)",
           "v(cal_err)", "v(code0)", "v(code1)", "v(code2)", "v(code3)"]


class MeasureError(Exception):
    pass


def read_waveforms(path):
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
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    if data.shape[0] < 100 or data.shape[1] != len(names):
        raise MeasureError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns, "
                           f"expected many rows of {len(names)}")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path} holds non-finite values or time runs backwards")
    return {name: data[:, names.index(name)] for name in COLUMNS}


TIME_SLACK = 1e-12


def window_mask(time, start, stop):
    if not (start < stop):
        raise MeasureError(f"empty window {start} to {stop}")
    # the decimal window edges round differently from the simulator's last time point
    if time[0] > start + TIME_SLACK or time[-1] < stop - TIME_SLACK:
        raise MeasureError(f"window {start} to {stop} lies outside the run {time[0]} to {time[-1]}")
    return (time >= start) & (time <= stop)


def average(time, value, start, stop):
    """Time average of a waveform over a window, by the trapezoid rule."""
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
    level = float(np.interp(at, time, value))
    if supply * 0.2 < level < supply * 0.8:
        raise MeasureError(f"logic level {level:.3f} V at {at} s is neither high nor low")
    return level > supply / 2


def figures(waves, window, wake_window, read_at):
    time = waves["time"]
    supply = float(np.interp(read_at, time, waves["v(vdd_aux)"]))
    if supply <= 0:
        raise MeasureError("no supply")
    code = sum((1 << bit) * logic_level(time, waves[f"v(code{bit})"], supply, read_at)
               for bit in range(4))
    done = logic_level(time, waves["v(done)"], supply, read_at)
    error = logic_level(time, waves["v(cal_err)"], supply, read_at)

    start, stop = window
    window_mask(time, start, stop)

    def supply_power(node, source):
        return average(time, -waves[node] * waves[source], start, stop)
    ppa = supply_power("v(vdd_pa)", "i(vpa)")
    pdrv = supply_power("v(vdd_drv)", "i(vdrv)")
    paux = supply_power("v(vdd_aux)", "i(vaux)")
    pin = supply_power("v(rf_src)", "i(vrf)")
    pout = fundamental_power(time, waves["v(rf_out)"], start, stop)
    pout_wake = fundamental_power(time, waves["v(rf_out)"], *wake_window)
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
            "vds_peak_v": float(np.max(waves["v(xdut.drain)"])),
        })
    return result


def seconds(text):
    scale = {"n": 1e-9, "u": 1e-6, "p": 1e-12}
    if text and text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "top.txt"))
    parser.add_argument("--window", nargs=2, type=seconds, required=True)
    parser.add_argument("--wake-window", nargs=2, type=seconds, required=True)
    parser.add_argument("--read-at", type=seconds, required=True)
    args = parser.parse_args(argv)
    try:
        values = figures(read_waveforms(args.file), args.window, args.wake_window, args.read_at)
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
