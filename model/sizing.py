#!/usr/bin/env python3
"""First-cut sizing of the Renvar stage from the loss-aware model."""

import argparse
import json
import sys
from dataclasses import dataclass, asdict

import numpy as np
from scipy.optimize import brentq

from stage import Stage, solve, class_e_values

F0 = 2.4e9
OMEGA = 2 * np.pi * F0
INDUCTOR_Q = 10.0
PEAK_RATIO = 2.2
TARGET_CODE = 7
CODES = 16
LSB_MIN = 0.03
UNIT_Q = 20.0
ISAT_MARGIN = 1.5
SUPPLY_MAX = 40e-3
AUX_POWER = 1e-3
CMIM_PER_M2 = 1.5e-3


@dataclass(frozen=True)
class Device:
    """Switch and bank figures per um of sg13_hv_nmos width at L 0.45 um.

    ron_um and coss_per_um are the switch's effective values over the switching
    cycle, with the gate swinging from Vth - 0.2 V to Vth + 0.8 V. The hv device's
    drift region makes the effective on resistance about twice its small-signal
    figure. isat_per_um is taken at Vth + 0.8 V and 1 V drain at ss and 85 C, the
    weakest corner. bank_ron_um is the bank switch's on resistance with 1.08 V on
    its gate at ss and -40 C, where the unit Q is the lowest.
    """
    ron_um: float
    coss_per_um: float
    isat_per_um: float
    drive_per_um: float
    drain_wiring: float
    detector_load: float
    bank_ron_um: float
    bank_coff_per_um: float

    def __post_init__(self):
        for name, value in asdict(self).items():
            if not np.isfinite(value) or value <= 0:
                raise ValueError(f"device figure {name} must be a positive number, got {value!r}")


# fitted to the stage's transistor sweep over the code at tt (schematic), see doc/model.rst
TYPICAL = Device(ron_um=8960.0, coss_per_um=0.31e-15, isat_per_um=56e-6,
                 drive_per_um=8e-6, drain_wiring=60e-15, detector_load=70e-15,
                 bank_ron_um=6400.0, bank_coff_per_um=0.67e-15)


@dataclass(frozen=True)
class Network:
    width_um: float
    l_feed: float
    c_out: float
    l_series: float
    c_series: float

    @classmethod
    def from_vector(cls, width_um, x):
        return cls(width_um, x[0] * 1e-9, x[1] * 1e-12, x[2] * 1e-9, x[3] * 1e-12)


@dataclass(frozen=True)
class Bank:
    c_unit: float
    c_unit_off: float
    switch_um: float
    c_fixed: float

    def shunt(self, code):
        return self.c_fixed + code * self.c_unit + (CODES - 1 - code) * self.c_unit_off

    def conductance(self, code, device):
        # series loss of the units that are on, as a shunt conductance at f0
        r_unit = device.bank_ron_um / self.switch_um
        return code * (OMEGA * self.c_unit) ** 2 * r_unit


def build_stage(vdd, network, device, c_shunt, g_shunt=0.0):
    return Stage(vdd=vdd, f0=F0, ron=device.ron_um / network.width_um, c_shunt=c_shunt,
                 l_feed=network.l_feed, r_feed=OMEGA * network.l_feed / INDUCTOR_Q,
                 l_series=network.l_series, r_series=OMEGA * network.l_series / INDUCTOR_Q,
                 c_series=network.c_series, c_out=network.c_out, g_shunt=g_shunt)


def drain_resistance(c_out, r_load=50.0):
    q = OMEGA * c_out * r_load
    return r_load / (1 + q * q)


def switch_capacitance(network, device):
    return device.coss_per_um * network.width_um + device.drain_wiring + device.detector_load


def shunt_for_peak(vdd, network, device, low=0.05e-12, high=8e-12):
    """Shunt capacitance at which the drain peak is PEAK_RATIO times vdd, or None."""
    def error(c_shunt):
        return solve(build_stage(vdd, network, device, c_shunt), 240).drain_peak - PEAK_RATIO * vdd
    if error(low) * error(high) > 0:
        return None
    return brentq(error, low, high, xtol=1e-16)


def bank_that_fits(c_shunt, c_switch, device):
    """Bank whose units fill the shunt left over by the switch at the target code.

    The off unit is in series with its own switch's drain capacitance, so only a share
    of the unit is switched, and for a switch sized at UNIT_Q that share does not depend
    on the size.
    """
    switch_per_farad = device.bank_ron_um * UNIT_Q * OMEGA
    off_share = 1.0 - 1.0 / (1.0 + device.bank_coff_per_um * switch_per_farad)
    room = c_shunt - c_switch
    if room <= 0:
        return None
    c_unit = room / (TARGET_CODE + (CODES - 1 - TARGET_CODE) * off_share)
    return Bank(c_unit=c_unit, c_unit_off=off_share * c_unit,
                switch_um=switch_per_farad * c_unit, c_fixed=c_switch)


def peak_slope(vdd, network, device, c_shunt):
    delta = 0.02 * c_shunt
    peak_high = solve(build_stage(vdd, network, device, c_shunt - delta), 300).drain_peak
    peak_low = solve(build_stage(vdd, network, device, c_shunt + delta), 300).drain_peak
    return (peak_low - peak_high) / (2 * delta)


def evaluate(network, vdd, device):
    c_shunt = shunt_for_peak(vdd, network, device)
    if c_shunt is None:
        return None
    bank = bank_that_fits(c_shunt, switch_capacitance(network, device), device)
    if bank is None:
        return None
    slope = peak_slope(vdd, network, device, c_shunt)
    lsb = abs(slope) * (bank.c_unit - bank.c_unit_off) / vdd
    result = solve(build_stage(vdd, network, device, c_shunt,
                               bank.conductance(TARGET_CODE, device)), 400)
    pdrive = device.drive_per_um * network.width_um
    supply = result.pdc + pdrive + AUX_POWER
    isat = device.isat_per_um * network.width_um
    return {"c_shunt": c_shunt, "bank": bank, "slope": slope, "lsb": lsb, "result": result,
            "pdrive": pdrive, "supply": supply, "isat": isat,
            "pae": result.pout / supply}


# feed (nH), shunt at rf_out (pF, drain load 30 to 45 ohm), series arm (nH, pF)
GRID = {"l_feed": [2.0, 3.0, 3.7, 4.5, 6.0], "c_out": [0.5, 0.58, 0.7, 0.85, 1.0],
        "l_series": [3.0, 3.6, 4.3, 5.0], "c_series": [3.0, 4.9, 7.0, 10.0]}


def search(vdd, width_um, device, pae_min):
    """Most output power over the grid at a pae of at least pae_min, with the bank in place."""
    best = None
    for l_feed in GRID["l_feed"]:
        for c_out in GRID["c_out"]:
            for l_series in GRID["l_series"]:
                for c_series in GRID["c_series"]:
                    network = Network.from_vector(width_um, [l_feed, c_out, l_series, c_series])
                    point = evaluate(network, vdd, device)
                    if point is None or point["supply"] > SUPPLY_MAX or point["pae"] < pae_min:
                        continue
                    if best is None or point["result"].pout > best[1]["result"].pout:
                        best = (network, point)
    return best


def code_sweep(vdd, network, device, bank):
    rows = []
    pdrive = device.drive_per_um * network.width_um
    for code in range(CODES):
        stage = build_stage(vdd, network, device, bank.shunt(code), bank.conductance(code, device))
        result = solve(stage, 400)
        rows.append({"code": code, "c_shunt_pf": bank.shunt(code) * 1e12,
                     "peak_v": result.drain_peak, "pout_mw": result.pout * 1e3,
                     "pdc_mw": result.pdc * 1e3,
                     "de_pct": 100 * result.drain_efficiency,
                     "pae_pct": 100 * result.pout / (result.pdc + pdrive + AUX_POWER)})
    return rows


def square_side_um(capacitance):
    return np.sqrt(capacitance / CMIM_PER_M2) * 1e6


def report(vdd, network, device, point, sweep):
    result = point["result"]
    bank = point["bank"]
    r_drain = drain_resistance(network.c_out)
    textbook = class_e_values(F0, r_drain)
    x_series = OMEGA * network.l_series - 1 / (OMEGA * network.c_series)
    x_l_section = np.sqrt(r_drain * (50.0 - r_drain))
    crossing = next((row["code"] for row in sweep if row["peak_v"] <= PEAK_RATIO * vdd), CODES - 1)
    best_de = max(sweep, key=lambda row: row["de_pct"])
    best_pae = max(sweep, key=lambda row: row["pae_pct"])

    print(f"vdd = {vdd:.3f} V")
    print(f"switch width = {network.width_um:.0f} um, effective ron = {device.ron_um / network.width_um:.2f} ohm")
    print(f"drain load = {r_drain:.1f} ohm")
    print(f"{'':<26}{'class E':>10}{'chosen':>10}")
    print(f"{'excess reactance (ohm)':<26}{OMEGA * textbook['l_excess']:10.1f}{x_series - x_l_section:10.1f}")
    print(f"{'shunt capacitance (pF)':<26}{textbook['c_shunt'] * 1e12:10.3f}{point['c_shunt'] * 1e12:10.3f}")
    print(f"shunt over class E = {point['c_shunt'] / textbook['c_shunt']:.2f}")
    print(f"l_feed = {network.l_feed * 1e9:.2f} nH, c_out = {network.c_out * 1e12:.3f} pF "
          f"({square_side_um(network.c_out):.1f} um), l_series = {network.l_series * 1e9:.2f} nH, "
          f"c_series = {network.c_series * 1e12:.2f} pF ({square_side_um(network.c_series):.1f} um)")
    print(f"switch and wiring = {switch_capacitance(network, device) * 1e12:.3f} pF")
    print(f"lsb_vdd = {point['lsb']:.4f}" + ("" if point["lsb"] >= LSB_MIN else
          f" (under {LSB_MIN} vdd: the bank that fits at the target code cannot reach it)"))
    print(f"peak slope = {point['slope'] * 1e-12:.3f} V/pF, unit = {bank.c_unit * 1e15:.1f} fF "
          f"({square_side_um(bank.c_unit):.2f} um), unit off = {bank.c_unit_off * 1e15:.1f} fF, "
          f"unit switch = {bank.switch_um:.0f} um")
    print(f"pout_dbm = {10 * np.log10(result.pout * 1e3):.2f}")
    print(f"de_pct = {100 * result.drain_efficiency:.1f}")
    print(f"pae_pct = {100 * point['pae']:.1f}")
    print(f"psupply_mw = {point['supply'] * 1e3:.1f}")
    print(f"vds_peak_v = {result.drain_peak:.3f}")
    print(f"isat_ratio = {point['isat'] / result.switch_peak_current:.2f}")
    print(f"{'code':>4}{'C (pF)':>8}{'peak (V)':>10}{'Pout (mW)':>11}{'DE (%)':>8}{'PAE (%)':>9}")
    for row in sweep:
        print(f"{row['code']:4d}{row['c_shunt_pf']:8.3f}{row['peak_v']:10.3f}{row['pout_mw']:11.2f}"
              f"{row['de_pct']:8.1f}{row['pae_pct']:9.1f}")
    print(f"peak_code = {crossing}")
    print(f"best_de_code = {best_de['code']}")
    print(f"best_pae_code = {best_pae['code']}")
    print(f"codes_from_pae_optimum = {crossing - best_pae['code']}")


def predict(vdd, width_um, device, values, code):
    """The model's figures at committed values, to set beside the transistors'."""
    l_feed, c_out, l_series, c_series, unit_ff, unit_um = values
    if min(values) <= 0 or not 0 <= code < CODES:
        print("every value must be positive and the code within 0 to 15", file=sys.stderr)
        return 1
    network = Network.from_vector(width_um, [l_feed, c_out, l_series, c_series])
    c_junction = device.bank_coff_per_um * unit_um
    c_unit = unit_ff * 1e-15
    bank = Bank(c_unit=c_unit, c_unit_off=c_unit * c_junction / (c_unit + c_junction),
                switch_um=unit_um, c_fixed=switch_capacitance(network, device))
    row = code_sweep(vdd, network, device, bank)[code]
    print(f"code = {code}")
    print(f"pout_dbm = {10 * np.log10(row['pout_mw']):.2f}")
    print(f"de_pct = {row['de_pct']:.1f}")
    print(f"pae_pct = {row['pae_pct']:.1f}")
    print(f"vds_peak_v = {row['peak_v']:.3f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--width-um", type=float, default=700.0,
                        help="switch width, set on transistors because the model's linear "
                             "switch overstates what width buys")
    parser.add_argument("--pae-min-pct", type=float, default=27.0,
                        help="pae floor at tt, with room for the slow corners")
    parser.add_argument("--values", nargs=6, type=float,
                        metavar=("L_FEED_NH", "C_OUT_PF", "L_SERIES_NH", "C_SERIES_PF",
                                 "UNIT_FF", "UNIT_SWITCH_UM"),
                        help="predict the figures at these values instead of searching")
    parser.add_argument("--code", type=int, default=TARGET_CODE)
    parser.add_argument("--json", help="write the chosen values here")
    args = parser.parse_args(argv)
    if not (0.5 <= args.vdd <= 2.0) or not (0 < args.pae_min_pct < 100) or args.width_um <= 0:
        parser.error("vdd must lie between 0.5 and 2 V, pae between 0 and 100 % and width above 0")
    device = TYPICAL
    if args.values:
        return predict(args.vdd, args.width_um, device, args.values, args.code)
    best = search(args.vdd, args.width_um, device, args.pae_min_pct / 100)
    if best is None:
        print("no point of the grid reaches the drain peak target with the bank in place",
              file=sys.stderr)
        return 1
    network, point = best
    sweep = code_sweep(args.vdd, network, device, point["bank"])
    report(args.vdd, network, device, point, sweep)
    if args.json:
        values = {"vdd": args.vdd, **asdict(network), **asdict(point["bank"]),
                  "c_shunt": point["c_shunt"], "sweep": sweep}
        with open(args.json, "w") as handle:
            json.dump(values, handle, indent=1)
    return 0


if __name__ == "__main__":
    sys.exit(main())
