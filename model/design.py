"""Values of the committed stage, read from its netlists, and the corners' supply and
capacitor scale, read from the corner list and the PDK."""

import math
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CMIM_AREA = 1.5e-15
CMIM_EDGE = 40e-18
UNITS = 15
# the row's end dummies, every terminal on vss
DUMMIES = {"C16", "C17", "M16", "M17"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


class DesignError(Exception):
    pass


def number(text):
    """A SPICE number such as 3.7n, 57.2e-6 or 20f."""
    match = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)", text)
    if not match:
        raise DesignError(f"not a number: {text!r}")
    value = float(match.group(1))
    suffix = match.group(2).lower()
    if suffix.startswith("meg"):
        return value * 1e6
    if suffix and suffix[0] in SCALE:
        return value * SCALE[suffix[0]]
    if suffix:
        raise DesignError(f"unknown suffix in {text!r}")
    return value


def cmim(width, length, scale=1.0):
    """cap_cmim of width and length in metres, area and edge terms of the PDK's model."""
    area_um2 = width * length * 1e12
    edge_um = 2 * (width + length) * 1e6
    return scale * (CMIM_AREA * area_um2 + CMIM_EDGE * edge_um)


@dataclass(frozen=True)
class Network:
    l_feed: float
    c_series_w: float
    c_series_l: float
    c_series_bottom: float
    l_series: float
    c_out_w: float
    c_out_l: float
    c_out_wire: float

    def c_series(self, scale=1.0):
        return cmim(self.c_series_w, self.c_series_l, scale)

    def c_out(self, scale=1.0):
        return cmim(self.c_out_w, self.c_out_l, scale) + self.c_out_wire


def attributes(text):
    return {key.lower(): value for key, value in re.findall(r"(\w+)=(\S+)", text)}


def read_network(path=ROOT / "spice" / "outnet.sp"):
    lines = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x"):
            lines[words[0].lower()] = line
    try:
        feed = attributes(lines["xlf"])
        series = attributes(lines["xcs"])
        bottom = attributes(lines["xcs_bottom"])
        arm = attributes(lines["xls"])
        shunt = attributes(lines["xcp"])
        wire = attributes(lines["xrf_wire"])
        return Network(number(feed["l"]), number(series["w"]), number(series["l"]),
                       number(bottom["c"]), number(arm["l"]), number(shunt["w"]),
                       number(shunt["l"]), number(wire["c"]))
    except KeyError as error:
        raise DesignError(f"{path} lacks {error}") from None


def schematic_devices(path, symbol):
    """Attributes of every instance of symbol in an xschem schematic."""
    devices = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("C {") and symbol in line.split("}")[0]:
            devices.append(attributes(line[line.index("{", 3):]))
    return devices


def switch_width_um(path=ROOT / "xschem" / "pa_switch.sch"):
    devices = schematic_devices(path, "sg13_hv_nmos")
    if not devices:
        raise DesignError(f"{path} holds no switch device")
    return sum(number(device["w"]) for device in devices) * 1e6


@dataclass(frozen=True)
class Bank:
    unit_w: float
    unit_l: float
    switch_um: float

    def unit(self, scale=1.0):
        return cmim(self.unit_w, self.unit_l, scale)


def read_bank(path=ROOT / "xschem" / "pa_bank.sch"):
    units = [d for d in schematic_devices(path, "cap_cmim") if d.get("name") not in DUMMIES]
    switches = [d for d in schematic_devices(path, "sg13_hv_nmos") if d.get("name") not in DUMMIES]
    if len(units) != UNITS or len(switches) != UNITS:
        raise DesignError(f"{path} holds {len(units)} units and {len(switches)} switches")
    sizes = {(device["w"], device["l"]) for device in units}
    widths = {device["w"] for device in switches}
    if len(sizes) != 1 or len(widths) != 1:
        raise DesignError(f"the units of {path} are not identical")
    width, length = sizes.pop()
    return Bank(number(width), number(length), number(widths.pop()) * 1e6)


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    temp: float
    cap_scale: float


def kit_cap_scale(section):
    """cap_carea of a section of the PDK's capacitor corners over its typical value."""
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    path = root / "libs.tech" / "ngspice" / "models" / "cornerCAP.lib"
    if not path.is_file():
        raise DesignError(f"no capacitor corners at {path}")
    text = path.read_text()

    def area(name):
        match = re.search(r"^\.LIB\s+" + name + r"\s*$(.*?)^\.ENDL", text,
                          re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not match:
            raise DesignError(f"{path} lacks section {name}")
        value = re.search(r"cap_carea\s*=\s*([0-9.eE*+-]+)", match.group(1))
        if not value:
            raise DesignError(f"section {name} of {path} sets no cap_carea")
        return math.prod(float(factor) for factor in value.group(1).split("*"))

    return area(section) / area("cap_typ")


def read_corners(path=ROOT / "signoff" / "corners.toml"):
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    corners = {}
    for entry in data.get("corner", []):
        cap = entry.get("cap")
        scale = kit_cap_scale(f"cap_{cap}") if cap else 1.0
        corners[entry["name"]] = Corner(entry["name"], float(entry["vdd"]),
                                        float(entry["temp"]), scale)
    if not corners:
        raise DesignError(f"{path} lists no corner")
    return corners


def snapshot(bank_path=ROOT / "xschem" / "pa_bank.sch", network_path=ROOT / "spice" / "outnet.sp",
             switch_path=ROOT / "xschem" / "pa_switch.sch"):
    """The values that a sweep was run with, for the fit to read back."""
    bank = read_bank(bank_path)
    network = read_network(network_path)
    return {"bank": bank.__dict__, "network": network.__dict__,
            "switch_um": switch_width_um(switch_path)}


def from_snapshot(data):
    try:
        return Bank(**data["bank"]), Network(**data["network"]), float(data["switch_um"])
    except (KeyError, TypeError) as error:
        raise DesignError(f"unreadable design snapshot: {error}") from None


def main(argv=None):
    import argparse
    import json
    parser = argparse.ArgumentParser(description="write the committed stage's values")
    parser.add_argument("--bank", default=ROOT / "xschem" / "pa_bank.sch")
    parser.add_argument("--network", default=ROOT / "spice" / "outnet.sp")
    parser.add_argument("--switch", default=ROOT / "xschem" / "pa_switch.sch")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        data = snapshot(args.bank, args.network, args.switch)
    except (DesignError, OSError) as error:
        print(f"design: {error}")
        return 1
    with open(args.out, "w") as handle:
        json.dump(data, handle, indent=1)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
