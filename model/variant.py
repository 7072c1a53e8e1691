#!/usr/bin/env python3
"""Copy of the project with a named set of edits, for the recorded runs of rival designs."""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

import design

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["Makefile", "xschem", "spice", "bench", "signoff", "rtl", "model", "doc"]


def scaled(value, factor, digits=1):
    return f"{round(value * factor, digits):g}"


def device(cell, name, **attributes):
    """Edits of one device's attributes in an xschem schematic."""
    edits = []
    for key, value in attributes.items():
        pattern = r"(\{name=" + name + r" [^}]*?\b" + key + r"=)\S+?([ }])"
        edits.append((f"xschem/{cell}.sch", pattern, r"\g<1>" + value + r"\g<2>"))
    return edits


def switch_width(width_um):
    """The switch at another width, with Cc, drv_last and the last stage of drv_pre scaled
    in proportion, so that the driver's power follows the switch."""
    factor = width_um / 1000.0
    edits = []
    for index in range(1, 11):
        edits += device("pa_switch", f"M{index}", w=f"{scaled(100, factor)}u")
    edits += device("drv_last", "M1", w=f"{scaled(600, factor, 0)}u",
                    ng=str(round(60 * factor)))
    edits += device("drv_last", "M2", w=f"{scaled(260, factor, 0)}u",
                    ng=str(round(26 * factor)))
    side = f"{scaled(29.3, factor ** 0.5)}u"
    for index in range(1, 19):
        edits += device("drv_last", f"C{index}", w=side, l=side)
    edits += device("drv_pre", "M10", w=f"{scaled(280, factor, 0)}u",
                    ng=str(round(28 * factor)))
    edits += device("drv_pre", "M11", w=f"{scaled(140, factor, 0)}u",
                    ng=str(round(14 * factor)))
    edits.append(("signoff/renvar.toml", r"--switch-um 1000", f"--switch-um {width_um:g}"))
    return edits


def cmim_side_um(capacitance):
    """Side of the square cap_cmim of this capacitance, edge term included."""
    area, edge = 1.5e-15, 4 * 40e-18
    return (-edge + (edge ** 2 + 4 * area * capacitance) ** 0.5) / (2 * area)


def network(l_feed_nh, c_out_pf, l_series_nh, c_series_pf):
    """The output network at other values, each capacitor a square cap_cmim. The shunt at
    rf_out includes the wire's estimated load, as in the sizing script."""
    wire = design.read_network().c_out_wire
    series = f"{cmim_side_um(c_series_pf * 1e-12):.1f}e-6"
    shunt = f"{cmim_side_um(c_out_pf * 1e-12 - wire):.1f}e-6"
    return [("spice/outnet.sp", r"(xlf vdd_pa drain ind_q10 l=)\S+", rf"\g<1>{l_feed_nh:g}n"),
            ("spice/outnet.sp", r"(xcs drain mid cap_cmim )w=\S+ l=\S+", rf"\g<1>w={series} l={series}"),
            ("spice/outnet.sp", r"(xls mid rf_out ind_q10 l=)\S+", rf"\g<1>{l_series_nh:g}n"),
            ("spice/outnet.sp", r"(xcp rf_out vss cap_cmim )w=\S+ l=\S+", rf"\g<1>w={shunt} l={shunt}")]


def strong_chain():
    """A driver chain with a third more drive in every stage after the nor."""
    edits = []
    for cell, name, width, fingers in [("drv_pre", "M6", 40, 4), ("drv_pre", "M7", 20, 2),
                                       ("drv_pre", "M8", 140, 14), ("drv_pre", "M9", 70, 7),
                                       ("drv_pre", "M10", 400, 40), ("drv_pre", "M11", 200, 20),
                                       ("drv_last", "M1", 800, 80), ("drv_last", "M2", 400, 40)]:
        edits += device(cell, name, w=f"{width}u", ng=str(fingers))
    return edits


def feed(l_feed_nh):
    """The feed inductor alone at another value; the drawn core is unchanged."""
    return [("spice/outnet.sp", r"(xlf vdd_pa drain ind_q10 l=)\S+", rf"\g<1>{l_feed_nh:g}n")]


def light_predriver(factor):
    """drv_pre's last inverter, which drives drv_last, at a fraction of its width; drv_pre is
    not drawn, so the drawn core is unchanged."""
    return (device("drv_pre", "M10", w=f"{scaled(280, factor, 0)}u", ng=str(round(28 * factor)))
            + device("drv_pre", "M11", w=f"{scaled(140, factor, 0)}u", ng=str(round(14 * factor))))


def bank(unit_ff, switch_um):
    """Every bank unit at another capacitance, each with its own switch at another width."""
    side = f"{cmim_side_um(unit_ff * 1e-15):.2f}u"
    fingers = round(switch_um / 9)
    return [("xschem/pa_bank.sch", r"(model=cap_cmim )w=\S+ l=\S+", rf"\g<1>w={side} l={side}"),
            ("xschem/pa_bank.sch", r"(l=0\.45u )w=\S+ ng=\d+", rf"\g<1>w={switch_um:g}u ng={fingers}")]


VARIANTS = {
    "switch_850um": switch_width(850),
    "strong_chain": strong_chain(),
    # the model's choices from the first fit, with the bank that was committed then
    "network_low_reactance": network(3.7, 0.58, 2.5, 7.0),
    "network_low_load": network(4.5, 0.85, 3.6, 3.5),
    "network_between": network(3.7, 0.7, 3.6, 3.5),
    # bank units against the committed 105 fF with 128 um: the former 207 um switch, a switch
    # for q 20 at ss_hot, and a larger unit at that ratio
    "bank_q_between": bank(105, 207),
    "bank_q_wide_switch": bank(105, 300),
    "bank_q_large_unit": bank(150, 432),
    # the budgets of the whole circuit on the drawn core: the feed either side of 3.0 nH, and a
    # lighter last predriver stage
    "budget_feed_2p7nh": feed(2.7),
    "budget_feed_3p3nh": feed(3.3),
    "budget_light_predriver": light_predriver(0.75),
}

# variants that leave the drawn cells as they are take the built layouts and the compiled
# logic with them, so that their benches simulate the same extracted core
BUILT = ["build/layout", "build/extracted", "build/merged", "build/copies", "build/rtl"]


def build(name, folder):
    if name not in VARIANTS:
        raise SystemExit(f"unknown variant {name}; known: {', '.join(sorted(VARIANTS))}")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for source in SOURCES:
        path = ROOT / source
        if path.is_dir():
            shutil.copytree(path, folder / source)
        else:
            shutil.copy2(path, folder / source)
    for relative, pattern, replacement in VARIANTS[name]:
        target = folder / relative
        text = target.read_text()
        text, count = re.subn(pattern, replacement, text)
        if count == 0:
            raise SystemExit(f"{name}: {pattern} matches nothing in {relative}")
        target.write_text(text)
    subprocess.run(["make", "-s", "netlist"], cwd=folder, check=True)
    if name.startswith("budget_"):
        for built in BUILT:
            if not (ROOT / built).is_dir():
                raise SystemExit(f"{name}: {built} is missing; run make all first")
            shutil.copytree(ROOT / built, folder / built)
        subprocess.run(["make", "-s", "build/netlist/pa_core.spice"], cwd=folder, check=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("name", nargs="?")
    parser.add_argument("--folder", type=Path)
    parser.add_argument("--list", metavar="PREFIX", help="print the variants whose names start so")
    args = parser.parse_args(argv)
    if args.list is not None:
        print(" ".join(name for name in VARIANTS if name.startswith(args.list)))
        return 0
    if not args.name:
        parser.error("a variant name is needed")
    build(args.name, args.folder or ROOT / "build" / "variants" / args.name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
