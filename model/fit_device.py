#!/usr/bin/env python3
"""Fit of the switch's effective figures to a transistor sweep of the stage at tt."""

import sys

import numpy as np
from scipy.optimize import least_squares

from stage import Stage, solve

F0 = 2.4e9
OMEGA = 2 * np.pi * F0
WIRING = 130e-15
BANK_RON_UM = 6400.0

# schematic runs of the stage at tt with a 0.42 to 1.42 V gate pulse of 30 ps edges: network
# (width um, l_feed, c_series, l_series, c_out, unit, unit switch um), then code: (peak V,
# pout mW, supply mW)
POINTS = [
    ((700, 3.7e-9, 4.9e-12, 4.3e-9, 0.58e-12, 72e-15, 144),
     {0: (2.858, 7.377, 22.84), 3: (2.754, 7.681, 21.71), 7: (2.621, 7.823, 20.20),
      11: (2.503, 7.768, 18.98), 15: (2.404, 7.603, 18.15)}),
    ((700, 6e-9, 6.83e-12, 3.96e-9, 0.72e-12, 54e-15, 108),
     {0: (2.644, 7.413, 20.41), 7: (2.448, 7.699, 18.95), 15: (2.271, 7.549, 17.88)}),
    ((700, 3.12e-9, 6.0e-12, 3.22e-9, 0.65e-12, 73e-15, 146),
     {0: (2.65, 7.214, 23.51), 7: (2.469, 8.036, 22.25), 15: (2.288, 8.216, 20.72)}),
]


def model(figures, network, code):
    ron_um, coss_ff, duty, coff_ff = figures
    width, l_feed, c_series, l_series, c_out, c_unit, unit_um = network
    c_junction = coff_ff * 1e-15 * unit_um
    c_off = c_unit * c_junction / (c_unit + c_junction)
    c_shunt = coss_ff * 1e-15 * width + WIRING + code * c_unit + (15 - code) * c_off
    g_bank = code * (OMEGA * c_unit) ** 2 * BANK_RON_UM / unit_um
    stage = Stage(vdd=1.2, f0=F0, ron=ron_um / width, c_shunt=c_shunt, l_feed=l_feed,
                  r_feed=OMEGA * l_feed / 10, l_series=l_series, r_series=OMEGA * l_series / 10,
                  c_series=c_series, c_out=c_out, g_shunt=g_bank, duty=duty)
    result = solve(stage, 300)
    return result.drain_peak, result.pout * 1e3, result.pdc * 1e3


def residuals(figures):
    out = []
    for network, sweep in POINTS:
        for code, (peak, pout, supply) in sweep.items():
            predicted = model(figures, network, code)
            # 30 mV of peak, 0.1 dB of power and 0.5 mW of supply weigh alike
            out += [(predicted[0] - peak) / 0.03,
                    10 * np.log10(predicted[1] / pout) / 0.1,
                    (predicted[2] - supply) / 0.5]
    return out


def main():
    fit = least_squares(residuals, [8800, 0.3, 0.5, 0.5],
                        bounds=([2000, 0.05, 0.35, 0.1], [30000, 2.0, 0.75, 1.5]))
    ron_um, coss_ff, duty, coff_ff = fit.x
    print(f"ron_um = {ron_um:.0f}")
    print(f"coss_ff_per_um = {coss_ff:.3f}")
    print(f"duty = {duty:.3f}")
    print(f"bank_coff_ff_per_um = {coff_ff:.3f}")
    for network, sweep in POINTS:
        for code, measured in sweep.items():
            predicted = model(fit.x, network, code)
            print(f"l_feed {network[1] * 1e9:.2f} nH code {code:2d}: transistors "
                  f"{measured[0]:.3f} V {measured[1]:.2f} mW, model {predicted[0]:.3f} V "
                  f"{predicted[1]:.2f} mW")
    return 0


if __name__ == "__main__":
    sys.exit(main())
