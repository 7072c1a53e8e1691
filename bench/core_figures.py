#!/usr/bin/env python3
"""Figures of the stage at a held code, from the window and the dc curves that core.sp writes."""

import argparse
import math
import os
import sys

import numpy as np

from top_figures import MeasureError, average, fundamental_power, read_waveforms, seconds

F0 = 2.4e9
R_LOAD = 50.0
VTH_DENSITY = 100e-9
GRID_STEP = 0.25e-12
MIN_EDGES = 4

WINDOW_FILE = "core_window.txt"
ISAT_FILE = "core_isat.txt"
VTH_FILE = "core_vth.txt"
WINDOW_COLUMNS = ["time", "rf_out", "drain", "gate", "vdd_pa", "i(vpa)", "vdd_drv", "i(vdrv)",
                  "vdd_aux", "i(vaux)", "rf_src", "i(vrf)", "i(vswitch)",
                  "feed_mid", "series_top", "series_mid", "feed_current", "series_current"]
SWEEP_COLUMNS = ["v-sweep", "i(vcopy_drain)"]


def uniform(time, value, start, stop):
    """Samples of the linear interpolation on an even grid, so that every mean is a time mean."""
    average(time, value, start, stop)
    count = int(round((stop - start) / GRID_STEP))
    grid = np.linspace(start, stop, count + 1)
    return grid, np.interp(grid, time, value)


def plateau_levels(time, gate, start, stop):
    """Settled high and low levels of the gate, the means of the top and bottom quarters of
    its swing. A short coupling spike moves the maximum but hardly these means."""
    _, samples = uniform(time, gate, start, stop)
    low, high = samples.min(), samples.max()
    span = high - low
    if not span > 0.05:
        raise MeasureError(f"the gate swings by {span:.3f} V only")
    top = samples[samples >= low + 0.75 * span]
    bottom = samples[samples <= low + 0.25 * span]
    return float(top.mean()), float(bottom.mean()), float(low + 0.75 * span)


def crossings(time, value, level, rising):
    """Times at which the waveform crosses level in one direction, by linear interpolation."""
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    return time[index] + (level - v0) / (v1 - v0) * (time[index + 1] - time[index])


def edge_times(time, gate, start, stop, high, low):
    """Mean 10 to 90 % rise and 90 to 10 % fall of the gate between its plateau levels."""
    mask = (time >= start) & (time <= stop)
    t, v = time[mask], gate[mask]
    level10 = low + 0.1 * (high - low)
    level90 = low + 0.9 * (high - low)
    results = []
    for rising, first_level, second_level in ((True, level10, level90), (False, level90, level10)):
        starts = crossings(t, v, first_level, rising)
        ends = crossings(t, v, second_level, rising)
        # a ringing edge that recrosses a level gives a spurious short edge, so each
        # period's edge is the longest that starts in it
        by_period = {}
        for moment in starts:
            later = ends[ends > moment]
            if len(later):
                key = int((moment - start) * F0)
                by_period[key] = max(by_period.get(key, 0.0), later[0] - moment)
        if len(by_period) < MIN_EDGES:
            side = "rising" if rising else "falling"
            raise MeasureError(f"only {len(by_period)} {side} gate edges in the window")
        results.append(float(np.mean(list(by_period.values()))))
    return results[0], results[1]


def sweep_curve(sweep):
    gate = sweep["v-sweep"]
    current = -sweep["i(vcopy_drain)"]
    if np.any(current[1:] < current[:-1] - 1e-9 - 1e-3 * np.abs(current[:-1])):
        raise MeasureError("the switch copy's current falls as its gate rises")
    return gate, current


def saturation_current(sweep, gate_level):
    gate, current = sweep_curve(sweep)
    if not gate[0] <= gate_level <= gate[-1]:
        raise MeasureError(f"gate level {gate_level:.3f} V lies outside the sweep "
                           f"{gate[0]:.3f} to {gate[-1]:.3f} V")
    return float(np.interp(gate_level, gate, current))


def threshold_voltage(sweep, width_um, density=VTH_DENSITY):
    """Gate voltage at which the switch copy carries density per um at the sweep's drain."""
    if not width_um > 0:
        raise MeasureError(f"switch width {width_um} um")
    gate, current = sweep_curve(sweep)
    target = density * width_um
    if not current[0] < target < current[-1]:
        raise MeasureError(f"the sweep does not cross {target:.3g} A")
    # the subthreshold current is exponential, so the interpolation is in its logarithm
    positive = current > 0
    return float(np.interp(math.log(target), np.log(current[positive]), gate[positive]))


def duty(time, gate, start, stop, high, low):
    """Share of the time that the gate spends above the middle of its plateau levels."""
    _, samples = uniform(time, gate, start, stop)
    return float(np.mean(samples > 0.5 * (high + low)))


def plateau_peak(time, gate, current, start, stop, threshold):
    """Largest switch current while the gate lies in the top quarter of its swing."""
    grid, gate_samples = uniform(time, gate, start, stop)
    current_samples = np.interp(grid, time, current)
    on = gate_samples >= threshold
    if not np.any(on):
        raise MeasureError("the gate never reaches its plateau")
    return float(current_samples[on].max())


def late_conduction(time, gate, drain, current, vth, start, stop):
    """Power and charge per period of the switch's channel after its gate falls below Vth.

    The source strap also carries the gate-source displacement current, which is large on
    the gate's edges, so the gate-source capacitance is fitted on the rising edges below Vth,
    where the channel is off, and its current is taken out."""
    grid, gate_samples = uniform(time, gate, start, stop)
    drain_samples = np.interp(grid, time, drain)
    current_samples = np.interp(grid, time, current)
    slope = np.gradient(gate_samples, grid)
    off = gate_samples < vth
    if not np.any(off) or np.all(off):
        raise MeasureError("the gate does not cross Vth")
    rising = (gate_samples < vth - 0.02) & (slope > 0.2 * slope.max())
    if np.count_nonzero(rising) < 20:
        raise MeasureError("too few rising samples below Vth to fit the gate-source capacitance")
    design = np.column_stack([slope[rising], np.ones(np.count_nonzero(rising))])
    (capacitance, _), *_ = np.linalg.lstsq(design, current_samples[rising], rcond=None)
    # what is left can dip below zero where the fit misses, and only conduction counts
    channel = np.clip(current_samples - capacitance * slope, 0, None)
    power = float(np.mean(drain_samples * channel * off))
    charge = float(np.mean(channel * off) / F0)
    return power, charge, float(capacitance)


def loss_budget(waves, start, stop):
    """Where the supply power goes, each share measured on its own element."""
    time = waves["time"]

    def mean(value):
        return average(time, value, start, stop)

    ppa = mean(-waves["vdd_pa"] * waves["i(vpa)"])
    pdrv = mean(-waves["vdd_drv"] * waves["i(vdrv)"])
    paux = mean(-waves["vdd_aux"] * waves["i(vaux)"])
    pin = mean(-waves["rf_src"] * waves["i(vrf)"])
    if ppa <= 0 or pdrv <= 0 or paux <= 0:
        raise MeasureError("a supply delivers no power")
    pout = fundamental_power(time, waves["rf_out"], start, stop)
    load = mean(waves["rf_out"] ** 2) / R_LOAD
    series = waves["series_current"]
    parts = {
        "pout_mw": pout,
        "harmonics_mw": load - pout,
        "feed_loss_mw": mean((waves["feed_mid"] - waves["drain"]) * waves["feed_current"]),
        "series_cap_loss_mw": mean((waves["drain"] - waves["series_top"]) * series),
        "series_inductor_loss_mw": mean((waves["series_mid"] - waves["rf_out"]) * series),
        "output_cap_loss_mw": mean(waves["rf_out"] * series) - load,
        "switch_loss_mw": mean(waves["drain"] * waves["i(vswitch)"]),
        "driver_mw": pdrv,
        "aux_mw": paux,
    }
    supply = ppa + pdrv + paux
    parts["unaccounted_mw"] = supply - sum(parts.values())
    totals = {"ppa_mw": ppa, "pdrv_mw": pdrv, "paux_mw": paux, "pin_mw": pin,
              "psupply_mw": supply}
    return {name: value * 1e3 for name, value in {**totals, **parts}.items()}


def figures(waves, isat_sweep, vth_sweep, window, width_um):
    start, stop = window
    time = waves["time"]
    budget = loss_budget(waves, start, stop)
    pout = budget["pout_mw"] * 1e-3
    psupply = budget["psupply_mw"] * 1e-3
    pin = budget["pin_mw"] * 1e-3

    high, low, threshold = plateau_levels(time, waves["gate"], start, stop)
    rise, fall = edge_times(time, waves["gate"], start, stop, high, low)
    vth = threshold_voltage(vth_sweep, width_um)
    isat = saturation_current(isat_sweep, high)
    peak = plateau_peak(time, waves["gate"], waves["i(vswitch)"], start, stop, threshold)
    if not peak > 0:
        raise MeasureError("the switch carries no current on its plateau")
    late_power, late_charge, gate_source = late_conduction(time, waves["gate"], waves["drain"],
                                              waves["i(vswitch)"], vth, start, stop)
    mask = (time >= start) & (time <= stop)
    half = 0.5 * (start + stop)

    result = {
        "pout_dbm": 10 * math.log10(pout * 1e3),
        "de_pct": 100 * pout / (budget["ppa_mw"] * 1e-3),
        "pae_pct": 100 * (pout - pin) / psupply,
        "vds_peak_v": float(waves["drain"][mask].max()),
        "gate_high_v": high,
        "gate_low_v": low,
        "gate_duty_pct": 100 * duty(time, waves["gate"], start, stop, high, low),
        "gate_drift_mv": 1e3 * (average(time, waves["gate"], half, stop)
                                - average(time, waves["gate"], start, half)),
        "gate_rise_ps": rise * 1e12,
        "gate_fall_ps": fall * 1e12,
        "switch_vth_v": vth,
        "high_over_vth_v": high - vth,
        "low_over_vth_v": low - vth,
        "isat_ma": isat * 1e3,
        "ipeak_ma": peak * 1e3,
        "isat_ratio": isat / peak,
        "late_loss_mw": late_power * 1e3,
        "late_charge_pc": late_charge * 1e12,
        "gate_source_pf": gate_source * 1e12,
    }
    result.update(budget)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--window", nargs=2, type=seconds, required=True)
    parser.add_argument("--switch-um", type=float, required=True)
    args = parser.parse_args(argv)
    try:
        waves = read_waveforms(os.path.join(args.dir, WINDOW_FILE), WINDOW_COLUMNS)
        isat_sweep = read_waveforms(os.path.join(args.dir, ISAT_FILE), SWEEP_COLUMNS, 50)
        vth_sweep = read_waveforms(os.path.join(args.dir, VTH_FILE), SWEEP_COLUMNS, 50)
        values = figures(waves, isat_sweep, vth_sweep, tuple(args.window), args.switch_um)
    except MeasureError as error:
        print(f"core_figures: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
