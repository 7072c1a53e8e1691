#!/usr/bin/env python3
"""Copy of the project with a named set of edits, for the recorded runs of rival designs."""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["Makefile", "xschem", "spice", "bench", "signoff", "rtl", "model"]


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
    side = f"{scaled(88, factor ** 0.5)}u"
    edits += device("drv_last", "C1", w=side, l=side)
    edits += device("drv_last", "C2", w=side, l=side)
    edits += device("drv_pre", "M10", w=f"{scaled(280, factor, 0)}u",
                    ng=str(round(28 * factor)))
    edits += device("drv_pre", "M11", w=f"{scaled(140, factor, 0)}u",
                    ng=str(round(14 * factor)))
    edits.append(("signoff/renvar.toml", r"--switch-um 1000", f"--switch-um {width_um:g}"))
    return edits


def strong_chain():
    """A driver chain with a third more drive in every stage after the nor."""
    edits = []
    for cell, name, width, fingers in [("drv_pre", "M6", 40, 4), ("drv_pre", "M7", 20, 2),
                                       ("drv_pre", "M8", 140, 14), ("drv_pre", "M9", 70, 7),
                                       ("drv_pre", "M10", 400, 40), ("drv_pre", "M11", 200, 20),
                                       ("drv_last", "M1", 800, 80), ("drv_last", "M2", 400, 40)]:
        edits += device(cell, name, w=f"{width}u", ng=str(fingers))
    return edits


VARIANTS = {
    "switch_850um": switch_width(850),
    "strong_chain": strong_chain(),
}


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
