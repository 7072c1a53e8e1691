#!/usr/bin/env python3
"""Sizing of the Renvar stage's network and bank from the loss-aware model, with the device
figures fitted to the core bench at each corner."""

import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

import design
from stage import Stage, solve, class_e_values

F0 = 2.4e9
OMEGA = 2 * np.pi * F0
INDUCTOR_Q = 10.0
PEAK_RATIO = 2.2
TARGET_CODE = 7
CODES = 16
UNIT_Q = 20.0
FIGURES = ("vdd", "cap_scale", "ron_um", "c_fixed_pf", "off_share", "duty", "bank_ron_um",
           "pdrv_mw", "paux_mw", "pin_mw")


class SizingError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    """The fitted figures of one corner: the switch's effective on resistance, the fixed shunt
    (switch output capacitance, wiring and detector), the share of a unit that an off unit
    keeps, the duty, the bank switch's on resistance, and the measured driver, aux and input
    powers."""
    vdd: float
    cap_scale: float
    ron_um: float
    c_fixed_pf: float
    off_share: float
    duty: float
    bank_ron_um: float
    pdrv_mw: float
    paux_mw: float
    pin_mw: float

    def __post_init__(self):
        for name in FIGURES:
            value = getattr(self, name)
            if not math.isfinite(value) or value < 0:
                raise SizingError(f"device figure {name} must be a finite positive number, "
                                  f"got {value!r}")
        if not 0 < self.off_share < 1 or not 0 < self.duty < 1:
            raise SizingError("off_share and duty must lie between 0 and 1")


def load_fit(path):
    try:
        with open(path) as handle:
            data = json.load(handle)
        corners = data["corners"]
        devices = {name: Device(**{key: float(figures[key]) for key in FIGURES})
                   for name, figures in corners.items()}
        width = float(data["switch_um"])
        reference = design.Bank(**data["bank"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SizingError(f"unreadable fit {path}: {error}") from None
    if "tt" not in devices or not width > 0:
        raise SizingError(f"{path} holds no typical corner or no switch width")
    return devices, width, reference


@dataclass(frozen=True)
class Network:
    l_feed: float
    c_out: float
    l_series: float
    c_series: float

    @classmethod
    def from_units(cls, l_feed_nh, c_out_pf, l_series_nh, c_series_pf):
        return cls(l_feed_nh * 1e-9, c_out_pf * 1e-12, l_series_nh * 1e-9, c_series_pf * 1e-12)


@dataclass(frozen=True)
class Bank:
    c_unit: float
    switch_um: float


def junction_per_um(device, reference):
    """Off capacitance of the bank switch per um, from the fitted share of the reference bank."""
    c_unit = reference.unit(device.cap_scale)
    return c_unit * device.off_share / (1 - device.off_share) / reference.switch_um


def shunt(device, bank, code, c_junction_um):
    c_unit = bank.c_unit * device.cap_scale
    c_junction = c_junction_um * bank.switch_um
    c_off = c_unit * c_junction / (c_unit + c_junction)
    return device.c_fixed_pf * 1e-12 + code * c_unit + (CODES - 1 - code) * c_off


def stage_of(device, network, width_um, c_shunt, bank=None, code=0):
    g_bank = 0.0
    if bank is not None:
        c_unit = bank.c_unit * device.cap_scale
        g_bank = code * (OMEGA * c_unit) ** 2 * device.bank_ron_um / bank.switch_um
    return Stage(vdd=device.vdd, f0=F0, ron=device.ron_um / width_um, c_shunt=c_shunt,
                 l_feed=network.l_feed, r_feed=OMEGA * network.l_feed / INDUCTOR_Q,
                 l_series=network.l_series, r_series=OMEGA * network.l_series / INDUCTOR_Q,
                 c_series=network.c_series * device.cap_scale,
                 c_out=network.c_out * device.cap_scale, g_shunt=g_bank, duty=device.duty)


def figures(device, result):
    pout = result.pout
    supply = result.pdc + 1e-3 * (device.pdrv_mw + device.paux_mw)
    return {"peak_v": result.drain_peak, "pout_dbm": 10 * math.log10(pout * 1e3),
            "de_pct": 100 * pout / result.pdc,
            "pae_pct": 100 * (pout - 1e-3 * device.pin_mw) / supply,
            "psupply_mw": supply * 1e3, "ipeak_ma": result.switch_peak_current * 1e3}


def code_sweep(device, network, width_um, bank, c_junction_um):
    rows = []
    for code in range(CODES):
        c_shunt = shunt(device, bank, code, c_junction_um)
        result = solve(stage_of(device, network, width_um, c_shunt, bank, code), 300)
        rows.append({"code": code, **figures(device, result)})
    return rows


def peak_code(rows, vdd):
    """The calibration's code: the smallest whose peak does not exceed 2.2 vdd, 16 if none."""
    return next((row["code"] for row in rows if row["peak_v"] <= PEAK_RATIO * vdd), CODES)


def shunt_for_peak(device, network, width_um, low=0.05e-12, high=10e-12):
    def excess(c_shunt):
        result = solve(stage_of(device, network, width_um, c_shunt), 200)
        return result.drain_peak - PEAK_RATIO * device.vdd
    if excess(low) * excess(high) > 0:
        return None
    return brentq(excess, low, high, xtol=1e-16)


def bank_for_target(device, ss_hot, network, width_um, c_junction_um):
    """Units whose code TARGET_CODE puts the typical drain peak at 2.2 vdd, each switched for
    a unit Q of UNIT_Q at ss_hot, where the bank switch's on resistance is highest."""
    c_target = shunt_for_peak(device, network, width_um)
    if c_target is None:
        return None
    room = c_target - device.c_fixed_pf * 1e-12
    if room <= 0:
        return None
    # the unit switch scales with the unit, so the off share is the same for every size
    switch_per_farad = ss_hot.bank_ron_um * UNIT_Q * OMEGA
    c_junction = c_junction_um * switch_per_farad
    off_share = c_junction / (1 + c_junction)
    c_unit = room / (TARGET_CODE + (CODES - 1 - TARGET_CODE) * off_share)
    return Bank(c_unit=c_unit, switch_um=switch_per_farad * c_unit)


GRID = {"l_feed": [3.0, 3.7, 4.5, 5.5, 6.5], "c_out": [0.58, 0.7, 0.85, 1.0, 1.2],
        "l_series": [2.5, 3.0, 3.6, 4.3], "c_series": [2.5, 3.5, 4.9, 7.0]}


def search(devices, width_um, c_junction_um, pae_min, supply_max):
    """Most typical output power over the grid at the target code, with the typical supply
    power under supply_max and the typical PAE at least pae_min."""
    best = None
    for l_feed in GRID["l_feed"]:
        for c_out in GRID["c_out"]:
            for l_series in GRID["l_series"]:
                for c_series in GRID["c_series"]:
                    network = Network.from_units(l_feed, c_out, l_series, c_series)
                    bank = bank_for_target(devices["tt"], devices["ss_hot"], network, width_um,
                                           c_junction_um)
                    if bank is None:
                        continue
                    rows = code_sweep(devices["tt"], network, width_um, bank, c_junction_um)
                    at_code = rows[TARGET_CODE]
                    if at_code["psupply_mw"] > supply_max or at_code["pae_pct"] < pae_min:
                        continue
                    if best is None or at_code["pout_dbm"] > best[2]["pout_dbm"]:
                        best = (network, bank, at_code)
    return best


def corner_table(devices, network, width_um, bank, c_junction_um):
    print(f"{'corner':<8}{'peak code':>10}{'best pae code':>14}{'pout dBm':>9}{'pae %':>7}"
          f"{'de %':>6}{'peak V':>7}{'pae best %':>11}")
    for name, device in devices.items():
        rows = code_sweep(device, network, width_um, bank, c_junction_um)
        code = peak_code(rows, device.vdd)
        best = max(rows, key=lambda row: row["pae_pct"])
        row = rows[min(code, CODES - 1)]
        print(f"{name:<8}{code:10d}{best['code']:14d}{row['pout_dbm']:9.2f}{row['pae_pct']:7.1f}"
              f"{row['de_pct']:6.1f}{row['peak_v']:7.3f}{best['pae_pct']:11.1f}")
        print(f"{name}_peak_code = {code}")
        print(f"{name}_best_pae_code = {best['code']}")


def crossing_shunt(device, network, width_um, bank, code_guess=7):
    """Shunt at which the drain peak is 2.2 vdd, with the bank's loss of code_guess."""
    def excess(c_shunt):
        result = solve(stage_of(device, network, width_um, c_shunt, bank, code_guess), 200)
        return result.drain_peak - PEAK_RATIO * device.vdd
    low, high = 0.05e-12, 10e-12
    if excess(low) * excess(high) > 0:
        raise SizingError("no shunt puts the drain peak at 2.2 vdd")
    return brentq(excess, low, high, xtol=1e-16)


def fractional_code(device, bank, c_target, c_junction_um, added=0.0):
    """The code, continuous and unbounded, at which the bank reaches c_target."""
    c_unit = bank.c_unit * device.cap_scale
    c_junction = c_junction_um * bank.switch_um
    c_off = c_unit * c_junction / (c_unit + c_junction)
    c_fixed = device.c_fixed_pf * 1e-12 + added * device.cap_scale + (CODES - 1) * c_off
    return (c_target - c_fixed) / (c_unit - c_off)


def bank_table(devices, network, width_um, ss_hot, c_junction_um, units_ff):
    """Crossing codes at each corner for units of several sizes, each unit switched for a Q
    of UNIT_Q at ss_hot and a fixed cap_cmim added so that typical crosses at TARGET_CODE."""
    switch_per_farad = ss_hot.bank_ron_um * UNIT_Q * OMEGA
    targets = {name: crossing_shunt(device, network, width_um,
                                    Bank(units_ff[0] * 1e-15, switch_per_farad * units_ff[0] * 1e-15))
               for name, device in devices.items()}
    print(f"{'unit fF':>8}{'switch um':>10}{'added fF':>9}" +
          "".join(f"{name:>9}" for name in devices) + f"{'step vdd':>9}")
    for unit_ff in units_ff:
        bank = Bank(unit_ff * 1e-15, switch_per_farad * unit_ff * 1e-15)
        typical = devices["tt"]
        # fixed cap_cmim that moves the typical crossing down to the target code, if any
        c_unit = bank.c_unit * typical.cap_scale
        c_junction = c_junction_um * bank.switch_um
        c_off = c_unit * c_junction / (c_unit + c_junction)
        above = fractional_code(typical, bank, targets["tt"], c_junction_um) - TARGET_CODE
        added = max(0.0, above * (c_unit - c_off) / typical.cap_scale)
        codes = {name: fractional_code(device, bank, targets[name], c_junction_um, added)
                 for name, device in devices.items()}
        rows = code_sweep(typical, network, width_um, bank, c_junction_um)
        step = (rows[6]["peak_v"] - rows[8]["peak_v"]) / 2 / typical.vdd
        print(f"{unit_ff:8.1f}{bank.switch_um:10.0f}{added * 1e15:9.1f}" +
              "".join(f"{codes[name]:9.2f}" for name in devices) + f"{step:9.4f}")


def report_network(device, network, bank):
    r_drain = 50.0 / (1 + (OMEGA * network.c_out * 50.0) ** 2)
    textbook = class_e_values(F0, r_drain)
    x_series = OMEGA * network.l_series - 1 / (OMEGA * network.c_series)
    x_section = math.sqrt(r_drain * (50.0 - r_drain))
    print(f"l_feed = {network.l_feed * 1e9:.2f} nH, c_out = {network.c_out * 1e12:.3f} pF, "
          f"l_series = {network.l_series * 1e9:.2f} nH, c_series = {network.c_series * 1e12:.2f} pF")
    print(f"drain load = {r_drain:.1f} ohm")
    print(f"excess reactance = {x_series - x_section:.1f} ohm (class E {OMEGA * textbook['l_excess']:.1f})")
    c_total = device.c_fixed_pf * 1e-12 + TARGET_CODE * bank.c_unit
    print(f"shunt at the target code over class E = {c_total / textbook['c_shunt']:.2f}")
    print(f"bank unit = {bank.c_unit * 1e15:.1f} fF, unit switch = {bank.switch_um:.0f} um")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fit", default=Path(__file__).resolve().parent / "records" / "device_fit.json",
                        help="figures written by make stage-fit")
    parser.add_argument("--committed", action="store_true",
                        help="the committed network and bank instead of a search")
    parser.add_argument("--values", nargs=6, type=float,
                        metavar=("L_FEED_NH", "C_OUT_PF", "L_SERIES_NH", "C_SERIES_PF",
                                 "UNIT_FF", "UNIT_SWITCH_UM"))
    parser.add_argument("--bank-units", nargs="+", type=float, metavar="UNIT_FF",
                        help="print the crossing codes at each corner for these unit sizes")
    parser.add_argument("--pae-min-pct", type=float, default=24.0)
    parser.add_argument("--supply-max-mw", type=float, default=50.0,
                        help="the specification's limit at typical")
    args = parser.parse_args(argv)
    if not 0 < args.pae_min_pct < 100:
        parser.error("the pae floor must lie between 0 and 100 %")
    if args.values and min(args.values) <= 0:
        parser.error("every value must be positive")
    try:
        devices, width_um, reference = load_fit(args.fit)
        c_junction_um = junction_per_um(devices["tt"], reference)
        if args.committed or args.values:
            if args.values:
                network = Network.from_units(*args.values[:4])
                bank = Bank(args.values[4] * 1e-15, args.values[5])
            else:
                net = design.read_network()
                committed = design.read_bank()
                network = Network(net.l_feed, net.c_out(), net.l_series, net.c_series())
                bank = Bank(committed.unit(), committed.switch_um)
        else:
            best = search(devices, width_um, c_junction_um, args.pae_min_pct, args.supply_max_mw)
            if best is None:
                raise SizingError("no point of the grid meets the pae floor with the bank in place")
            network, bank, _ = best
    except (SizingError, design.DesignError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    report_network(devices["tt"], network, bank)
    corner_table(devices, network, width_um, bank, c_junction_um)
    if args.bank_units:
        try:
            bank_table(devices, network, width_um, devices["ss_hot"], c_junction_um,
                       args.bank_units)
        except SizingError as error:
            print(f"sizing: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
