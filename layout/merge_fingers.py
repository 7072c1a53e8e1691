#!/usr/bin/env python3
"""Extracted netlist with each drawn transistor as one multi-finger instance.

Magic extracts every finger of a transistor as a device of its own. The kit's MOS cards add
a fixed gate resistance offset to each instance, so a switch drawn as ten 10-finger devices
would be simulated with a hundred offsets in parallel. This script gives each device of the
schematic the fingers that the layout draws for it, with their summed widths and junction
areas and perimeters, and keeps every parasitic element of the extraction as it is.
"""

import argparse
import os
import sys
from collections import defaultdict

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
WIDTH_TOLERANCE = 0.01


class MergeError(Exception):
    pass


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    text = text.strip().lower()
    try:
        if text and text[-1] in scale:
            return float(text[:-1]) * scale[text[-1]]
        return float(text)
    except ValueError:
        raise MergeError(f"not a number: {text!r}") from None


def logical_lines(path):
    if not os.path.isfile(path):
        raise MergeError(f"no netlist {path}")
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    return lines


def parse_mos(line):
    words = line.split()
    if len(words) < 6 or words[5] not in MOS_MODELS:
        return None
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise MergeError(f"unreadable parameter {word!r} in: {line}")
        key, value = word.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise MergeError(f"device without {key}: {line}")
    return {"name": words[0], "drain": words[1], "gate": words[2], "source": words[3],
            "body": words[4], "model": words[5], "params": params,
            "w": number(params["w"]), "l": number(params["l"])}


def key_of(device):
    return (device["model"], round(device["l"] * 1e9), device["gate"], device["body"],
            frozenset((device["drain"], device["source"])))


def read_subckt(path):
    """Header, MOS devices and the other element lines of the netlist's one subcircuit."""
    header, devices, others = None, [], []
    for line in logical_lines(path):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        lowered = stripped.lower()
        if lowered.startswith(".subckt"):
            if header is not None:
                raise MergeError(f"{path} holds more than one subcircuit")
            header = stripped
        elif lowered.startswith(".ends"):
            continue
        elif lowered.startswith("."):
            raise MergeError(f"unexpected control line in {path}: {stripped}")
        else:
            device = parse_mos(stripped)
            if device is None:
                others.append(stripped)
            else:
                devices.append(device)
    if header is None:
        raise MergeError(f"{path} holds no subcircuit")
    return header, devices, others


def read_subckts(path):
    """Every subcircuit of a netlist by name: its ports, MOS devices and instances."""
    cells, current = {}, None
    for line in logical_lines(path):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        lowered = stripped.lower()
        if lowered.startswith(".subckt"):
            words = stripped.split()
            current = {"ports": words[2:], "devices": [], "instances": []}
            cells[words[1]] = current
        elif lowered.startswith(".ends"):
            current = None
        elif lowered.startswith(".") or current is None:
            continue
        else:
            device = parse_mos(stripped)
            if device is not None:
                current["devices"].append(device)
            elif lowered.startswith("x"):
                words = [word for word in stripped.split() if "=" not in word]
                sized = len(words) < len(stripped.split())
                current["instances"].append((words[0], words[1:-1], words[-1], sized))
    return cells


def flatten(cells, name, prefix="", nets=None):
    """MOS devices of a cell with its instances expanded, inner nets named as Magic's flat
    extraction names them (x1/n becomes x1_n)."""
    cell = cells[name]
    nets = nets or {}
    def net(local):
        return nets.get(local, prefix + local)
    devices = []
    for device in cell["devices"]:
        devices.append(dict(device, name=prefix + device["name"], drain=net(device["drain"]),
                            gate=net(device["gate"]), source=net(device["source"]),
                            body=net(device["body"])))
    for instance, connections, child, sized in cell["instances"]:
        # kit devices other than MOS carry their sizes and are left to the extraction
        if child not in cells and sized:
            continue
        if child not in cells:
            raise MergeError(f"{instance} of {name}: no subcircuit {child}")
        ports = cells[child]["ports"]
        if len(ports) != len(connections):
            raise MergeError(f"{instance} of {name}: {len(connections)} nets for "
                             f"{len(ports)} ports of {child}")
        inner = {port: net(outer) for port, outer in zip(ports, connections)}
        devices += flatten(cells, child, f"{prefix}{instance}_", inner)
    return devices


def merge(schematic_devices, fingers):
    """One instance line for each schematic device, from the extracted fingers."""
    wanted = defaultdict(list)
    for device in schematic_devices:
        wanted[key_of(device)].append(device)
    drawn = defaultdict(list)
    for finger in fingers:
        drawn[key_of(finger)].append(finger)
    unknown = set(drawn) - set(wanted)
    if unknown:
        names = ", ".join(sorted(finger["name"] for key in unknown for finger in drawn[key]))
        raise MergeError(f"extracted devices with no schematic device on their nets: {names}")

    lines = []
    for key, devices in wanted.items():
        pool = drawn.get(key, [])
        total_drawn = sum(finger["w"] for finger in pool)
        total_wanted = sum(device["w"] for device in devices)
        if abs(total_drawn - total_wanted) > WIDTH_TOLERANCE * total_wanted:
            raise MergeError(f"{', '.join(d['name'] for d in devices)}: drawn width "
                             f"{total_drawn * 1e6:.3f} um against {total_wanted * 1e6:.3f} um")
        pool = list(pool)
        for device in devices:
            taken, width = [], 0.0
            while pool and width < device["w"] * (1 - WIDTH_TOLERANCE / 2):
                finger = pool.pop(0)
                taken.append(finger)
                width += finger["w"]
            if abs(width - device["w"]) > WIDTH_TOLERANCE * device["w"]:
                raise MergeError(f"{device['name']}: the fingers drawn on its nets do not "
                                 f"add up to its {device['w'] * 1e6:.3f} um")
            ng = int(round(number(device["params"].get("ng", "1"))))
            if len(taken) != ng:
                raise MergeError(f"{device['name']}: {len(taken)} fingers drawn, ng = {ng}")
            sums = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            for finger in taken:
                same = finger["drain"] == device["drain"]
                for side, other in (("d", "s"), ("s", "d")):
                    source_side = side if same else other
                    sums["a" + side] += number(finger["params"].get("a" + source_side, "0"))
                    sums["p" + side] += number(finger["params"].get("p" + source_side, "0"))
            lines.append(
                f"{device['name']} {device['drain']} {device['gate']} {device['source']} "
                f"{device['body']} {device['model']} w={width:.6g} l={device['l']:.6g} ng={ng} "
                f"ad={sums['ad']:.6g} as={sums['as']:.6g} pd={sums['pd']:.6g} "
                f"ps={sums['ps']:.6g} pre_layout=0")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted")
    parser.add_argument("schematic")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        header, fingers, others = read_subckt(args.extracted)
        name = header.split()[1]
        cells = read_subckts(args.schematic)
        if name not in cells:
            raise MergeError(f"{args.extracted} and {args.schematic} name different cells")
        schematic_devices = flatten(cells, name)
        lines = merge(schematic_devices, fingers)
    except MergeError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(f"* {name}, extracted by Magic, fingers merged into the schematic's devices\n")
        handle.write(header + "\n")
        for line in lines + others:
            handle.write(line + "\n")
        handle.write(f".ends {name}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
