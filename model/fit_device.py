#!/usr/bin/env python3
"""Fit of the stage model's device figures, corner by corner, to the recorded core bench sweep."""

import argparse
import csv
import json
import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

import design
from stage import Stage, solve

F0 = 2.4e9
OMEGA = 2 * np.pi * F0
INDUCTOR_Q = 10.0
PEAK_RATIO = 2.2
CODES = 16
NEEDED = ("code", "vds_peak_v", "pout_mw", "ppa_mw", "pdrv_mw", "paux_mw", "pin_mw",
          "bank_loss_mw")
# fitted figures: switch ron (ohm um), fixed shunt (pF), off unit's share, duty, bank switch ron
START = [9000.0, 0.5, 0.5, 0.5, 6000.0]
LOWER = [2000.0, 0.05, 0.05, 0.35, 500.0]
UPPER = [40000.0, 3.0, 1.0, 0.65, 60000.0]


class FitError(Exception):
    pass


def read_sweep(path):
    """Rows of the crossing sweep by corner, each with every figure the fit needs."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"no sweep at {path}")
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    corners = {}
    for row in rows:
        try:
            values = {name: float(row[name]) for name in NEEDED}
        except (KeyError, TypeError, ValueError):
            raise FitError(f"{path}: a row of {row.get('corner')} lacks a figure") from None
        if not all(math.isfinite(value) for value in values.values()):
            raise FitError(f"{path}: a row of {row.get('corner')} holds a non-finite figure")
        corners.setdefault(row["corner"], []).append(values)
    for corner, runs in corners.items():
        codes = sorted(int(run["code"]) for run in runs)
        if len(codes) < 4 or len(set(codes)) != len(codes):
            raise FitError(f"{path}: {corner} holds codes {codes}")
    if not corners:
        raise FitError(f"{path} holds no run")
    return corners


def build(figures, corner, network, bank, width_um, code):
    ron_um, c_fixed_pf, off_share, duty, bank_ron_um = figures
    c_unit = bank.unit(corner.cap_scale)
    c_shunt = c_fixed_pf * 1e-12 + c_unit * (code + (CODES - 1 - code) * off_share)
    r_unit = bank_ron_um / bank.switch_um
    g_bank = code * (OMEGA * c_unit) ** 2 * r_unit
    return Stage(vdd=corner.vdd, f0=F0, ron=ron_um / width_um, c_shunt=c_shunt,
                 l_feed=network.l_feed, r_feed=OMEGA * network.l_feed / INDUCTOR_Q,
                 l_series=network.l_series, r_series=OMEGA * network.l_series / INDUCTOR_Q,
                 c_series=network.c_series(corner.cap_scale),
                 c_out=network.c_out(corner.cap_scale), g_shunt=g_bank, duty=duty)


def predict(figures, corner, network, bank, width_um, code):
    """Drain peak (V), output power, drain feed power and bank loss (mW) of the model."""
    stage = build(figures, corner, network, bank, width_um, code)
    result = solve(stage, 300)
    phasor = 2.0 * np.mean(result.drain * np.exp(-2j * np.pi * F0 * result.time))
    bank_loss = 0.5 * stage.g_shunt * abs(phasor) ** 2
    return result.drain_peak, result.pout * 1e3, result.pdc * 1e3, bank_loss * 1e3


def residuals(figures, runs, corner, network, bank, width_um):
    out = []
    for run in runs:
        peak, pout, ppa, bank_loss = predict(figures, corner, network, bank, width_um,
                                             int(run["code"]))
        # 30 mV of peak, 0.1 dB of power, 0.5 mW of feed power and 0.1 mW of bank loss weigh alike
        out += [(peak - run["vds_peak_v"]) / 0.03,
                10 * math.log10(pout / run["pout_mw"]) / 0.1,
                (ppa - run["ppa_mw"]) / 0.5,
                (bank_loss - run["bank_loss_mw"]) / 0.1]
    return out


def measured_step(runs, vdd):
    """Mean fall of the drain peak per code, in units of vdd, by a straight line over the codes."""
    codes = np.array([run["code"] for run in runs])
    peaks = np.array([run["vds_peak_v"] for run in runs])
    return -float(np.polyfit(codes, peaks, 1)[0]) / vdd


def crossing(runs, vdd):
    """The calibration's code, the smallest whose drain peak does not exceed 2.2 vdd (16 when
    none does), and the crossing itself, interpolated between codes or extrapolated past
    either end."""
    ordered = sorted(runs, key=lambda run: run["code"])
    codes = np.array([run["code"] for run in ordered])
    excess = np.array([run["vds_peak_v"] for run in ordered]) - PEAK_RATIO * vdd
    below = np.nonzero(excess <= 0)[0]
    code = int(codes[below[0]]) if len(below) else CODES
    if len(below) and 0 < below[0]:
        first, second = below[0] - 1, below[0]
    elif len(below):
        first, second = 0, 1
    else:
        first, second = len(codes) - 2, len(codes) - 1
    slope = (excess[second] - excess[first]) / (codes[second] - codes[first])
    if not slope < 0:
        raise FitError("the drain peak does not fall with the code")
    return code, float(codes[first] - excess[first] / slope)


def fit_corner(runs, corner, network, bank, width_um):
    fit = least_squares(residuals, START, bounds=(LOWER, UPPER),
                        args=(runs, corner, network, bank, width_um))
    if not fit.success:
        raise FitError(f"the fit at {corner.name} did not converge: {fit.message}")
    errors_db, errors_v = [], []
    for run in runs:
        peak, pout, _, _ = predict(fit.x, corner, network, bank, width_um, int(run["code"]))
        errors_db.append(10 * math.log10(pout / run["pout_mw"]))
        errors_v.append(peak - run["vds_peak_v"])
    ron_um, c_fixed_pf, off_share, duty, bank_ron_um = fit.x
    return {
        "vdd": corner.vdd, "cap_scale": corner.cap_scale,
        "ron_um": float(ron_um), "c_fixed_pf": float(c_fixed_pf), "off_share": float(off_share),
        "duty": float(duty), "bank_ron_um": float(bank_ron_um),
        "pdrv_mw": float(np.mean([run["pdrv_mw"] for run in runs])),
        "paux_mw": float(np.mean([run["paux_mw"] for run in runs])),
        "pin_mw": float(np.mean([run["pin_mw"] for run in runs])),
        "step_vdd": measured_step(runs, corner.vdd),
        "crossing_code": crossing(runs, corner.vdd)[0],
        "crossing": crossing(runs, corner.vdd)[1],
        "error_db": float(max(errors_db, key=abs)),
        "error_v": float(max(errors_v, key=abs)),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sweep", required=True, help="table written by make crossing-sweep")
    parser.add_argument("--design", required=True,
                        help="values the sweep was run with, written beside it by the same target")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        sweep = read_sweep(args.sweep)
        try:
            with open(args.design) as handle:
                bank, network, width_um = design.from_snapshot(json.load(handle))
        except (OSError, ValueError) as error:
            raise FitError(f"unreadable design {args.design}: {error}") from None
        corners = design.read_corners()
        missing = [name for name in sweep if name not in corners]
        if missing:
            raise FitError(f"the sweep names unknown corners {missing}")
        fits = {name: fit_corner(runs, corners[name], network, bank, width_um)
                for name, runs in sweep.items()}
    except (FitError, design.DesignError) as error:
        print(f"fit_device: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        json.dump({"source": f"model/fit_device.py on {args.sweep}", "switch_um": width_um,
                   "bank": bank.__dict__, "corners": fits}, handle, indent=1)
    print(f"{'corner':<8}{'ron ohm um':>11}{'fixed pF':>9}{'off':>6}{'duty':>6}{'bank ron':>9}"
          f"{'pdrv mW':>8}{'step vdd':>9}{'code':>5}{'cross':>7}{'err dB':>7}{'err V':>7}")
    for name, fit in fits.items():
        print(f"{name:<8}{fit['ron_um']:11.0f}{fit['c_fixed_pf']:9.3f}{fit['off_share']:6.2f}"
              f"{fit['duty']:6.2f}{fit['bank_ron_um']:9.0f}{fit['pdrv_mw']:8.1f}"
              f"{fit['step_vdd']:9.4f}{fit['crossing_code']:5d}{fit['crossing']:7.2f}{fit['error_db']:7.2f}"
              f"{fit['error_v']:7.3f}")
    worst = max((fit["error_db"] for fit in fits.values()), key=abs)
    print(f"fit_error_db = {worst:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
