#!/usr/bin/env python3
"""RST tables of the datasheet from the values.csv files that signoff leaves under
build/signoff/NAME/spec/, with the figures that the same runs printed."""

import argparse
import csv
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
TYPICAL = "tt"

# electrical rows in datasheet order
LABELS = {
    "pout": "Output power into 50 ohm after calibration",
    "pae": "PAE, every supply of the macro counted",
    "drain_efficiency": "Drain efficiency",
    "supply_power": "Supply power while transmitting",
    "vds_peak": "Switch drain peak over the whole run",
    "pd_current": "Power-down current",
    "detector_trip": "Detector trip error at the drain",
    "switch_isat": "Switch saturation over peak current, code 7",
    "gate_rise": "Switch gate rise, code 7",
    "gate_fall": "Switch gate fall, code 7",
    "gate_high": "Switch gate high level over Vth",
    "gate_low": "Switch gate low level under Vth",
    "last_gate_edge": "Slower gate edge, drv_last alone, code 7",
    "wake_bank_lead": "Bank at its code ahead of the driver at wake",
    "sleep_driver_lead": "Driver off ahead of the bank at sleep",
    "bank_unit_q": "Bank unit Q at 2.4 GHz",
    "switch_gate_resistance": "Switch gate resistance at 2.4 GHz",
    "cal_code": "Calibrated code less the model's 2.2 VDD crossing",
    "model_pout": "Model output power less the transistors'",
    "logic_bench": "Logic bench failures",
    "logic_cases": "Logic bench cases checked",
    "logic_reset": "renvar_cal outputs unknown after reset",
    "flow_setup": "renvar_cal setup slack, slow and fast corners",
    "flow_hold": "renvar_cal hold slack, slow and fast corners",
    "flow_routed": "renvar_cal routing and DRC violations",
}

# the same figure at the same corner as another row
DUPLICATES = {"function_typical": "pout"}

# figures that a bench prints beside its rows: bench, figure, label, unit
PRINTED = [
    ("top", "cal_code", "Calibrated code", ""),
    ("top", "pdrv_mw", "Driver chain power", "mW"),
    ("det", "trip_vdd", "Detector trip point at the drain over VDD", ""),
    ("det", "lsb_mv", "Drain peak step of one code near the crossing", "mV"),
    ("drive", "gate_settle_ns", "Gate DC level within 5 mV after pd falls", "ns"),
]

MISMATCH_PRINTED = [
    ("top", "cal_code", "Calibrated code", ""),
    ("top", "pout_dbm", "Output power", "dBm"),
    ("top", "pae_pct", "PAE", "%"),
    ("top", "psupply_mw", "Supply power", "mW"),
]

POWER = [
    ("top", "ppa_mw", "Drain feed (vdd_pa)", "mW"),
    ("top", "pdrv_mw", "Driver chain (vdd_drv)", "mW"),
    ("top", "paux_mw", "Bias, detector, comparator and dig_if (vdd_aux)", "mW"),
    ("top", "psupply_mw", "Total from the supplies", "mW"),
    ("top", "pin_mw", "RF input (rf_in through 50 ohm)", "mW"),
    ("top", "pout_dbm", "Output power", "dBm"),
    ("top", "de_pct", "Drain efficiency", "%"),
    ("top", "pae_pct", "PAE", "%"),
    ("pdown", "ipa_ua", "Power-down current of vdd_pa at 1.32 V and 85 C", "uA"),
    ("pdown", "idrv_ua", "Power-down current of vdd_drv at 1.32 V and 85 C", "uA"),
    ("pdown", "iaux_ua", "Power-down current of vdd_aux at 1.32 V and 85 C", "uA"),
    ("pdown", "idd_ua", "Power-down current, total, at 1.32 V and 85 C", "uA"),
]

PRINTED_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
EXTRACTED_LINE = re.compile(r"^\* (\w+), extracted by the project$")


class TableError(Exception):
    pass


def number(text):
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"{text!r} is not a number") from None
    if not math.isfinite(value):
        raise TableError(f"{text!r} is not a finite number")
    return value


def short(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.4g}"


def read_values(path):
    """Rows of a values.csv: row, where, value, unit, netlist."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no values file {path}")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit", "netlist"} <= set(reader.fieldnames):
            raise TableError(f"{path} lacks the columns row, where, value, unit and netlist")
        rows = [{"row": line["row"], "where": line["where"], "value": number(line["value"]),
                 "unit": line["unit"] or "", "netlist": line["netlist"]} for line in reader]
    if not rows:
        raise TableError(f"{path} holds no value")
    return rows


def read_config(path, root):
    """Rows, benches and drawn cells of a configuration and every file that it includes."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no configuration {path}")
    with open(path, "rb") as handle:
        try:
            data = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise TableError(f"{path}: {error}") from None
    config = {"specs": {}, "benches": {}, "drawn": set()}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        inner = read_config(root / include, root)
        config["specs"].update(inner["specs"])
        config["benches"].update(inner["benches"])
        config["drawn"] |= inner["drawn"]
    for spec in data.get("spec", []):
        config["specs"][spec["name"]] = spec
    for bench in data.get("bench", []):
        config["benches"][bench["name"]] = bench
    config["drawn"] |= {cell["name"] for cell in data.get("cell", []) if "layout" in cell}
    return config


def read_statuses(path):
    """Status of each row of a table.md, by the row's about text."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no table {path}")
    statuses = {}
    for line in path.read_text().splitlines()[2:]:
        if not line.strip():
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise TableError(f"{path}: cannot read the line {line!r}")
        statuses[cells[0]] = cells[7]
    return statuses


def brief_status(status):
    match = re.fullmatch(r"(met|missed)( on the schematic| on the layout)?( \(stretch\))?", status)
    if not match:
        raise TableError(f"unknown status {status!r}")
    return match.group(1) + (", stretch" if match.group(3) else "")


def folder_name(where):
    return re.sub(r"[ =]", "_", where)


def printed_figures(folder):
    """Figures that a run printed as 'name = number' in its logs."""
    figures = {}
    for log in ("run.log", "post.log"):
        path = Path(folder) / log
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                match = PRINTED_LINE.match(line.strip())
                if match:
                    try:
                        figures[match.group(1)] = number(match.group(2))
                    except TableError:
                        pass
    return figures


def printed(folder, name):
    figures = printed_figures(folder)
    if name not in figures:
        raise TableError(f"{folder} holds no printed figure {name}")
    return figures[name]


def extracted_cells(folder):
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise TableError(f"no cells.spice in {folder}")
    return {match.group(1) for match in map(EXTRACTED_LINE.match, path.read_text().splitlines()) if match}


def view_of(folder, netlist, bench, drawn):
    """The netlists that a run simulated, from its cells.spice."""
    if netlist == "layout":
        return "extracted"
    if netlist == "configured" and "command" in bench:
        return f"command {bench['command']}"
    if netlist != "schematic":
        raise TableError(f"unknown netlist {netlist!r}")
    extracted = extracted_cells(folder)
    if not extracted:
        view = "schematic"
    elif extracted == drawn:
        view = "extracted core"
    else:
        view = "extracted " + ", ".join(sorted(extracted))
    return f"command {bench['command']} on the {view}" if "command" in bench else view


def revision(root):
    try:
        head = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"],
                              capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "-C", str(root), "status", "--porcelain",
                                  "--untracked-files=no"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise TableError(f"{root} is not a git checkout, so the runs have no revision") from None
    return head + ("-dirty" if changed else "")


class Runs:
    """The runs of one configuration, from its values.csv under build/signoff/NAME/spec/."""

    def __init__(self, values_path, revision_text=None):
        values_path = Path(values_path).resolve()
        self.spec_dir = values_path.parent
        # signoff sim of some benches writes to build/signoff/NAME.sim.BENCHES/
        self.name = re.sub(r"\.sim\..*$", "", self.spec_dir.parent.name)
        if self.spec_dir.name != "spec" or self.spec_dir.parent.parent.name != "signoff":
            raise TableError(f"{values_path} does not lie in build/signoff/NAME/spec/")
        self.root = self.spec_dir.parents[3]
        self.config = read_config(self.root / "signoff" / f"{self.name}.toml", self.root)
        self.rows = read_values(values_path)
        self.statuses = read_statuses(self.spec_dir / "table.md")
        self.revision = revision_text or revision(self.root)

    def spec(self, row):
        if row not in self.config["specs"]:
            raise TableError(f"{self.name} has no row {row}")
        return self.config["specs"][row]

    def bench_of(self, row):
        return self.spec(row)["figure"].split(".")[0]

    def folder(self, bench, where):
        return self.spec_dir / bench / folder_name(where)

    def view(self, bench, where, netlist):
        if bench not in self.config["benches"]:
            raise TableError(f"{self.name} has no bench {bench}")
        return view_of(self.folder(bench, where), netlist, self.config["benches"][bench],
                       self.config["drawn"])

    def status(self, row):
        about = self.spec(row).get("about", "")
        if about not in self.statuses:
            raise TableError(f"{self.spec_dir / 'table.md'} has no line for {row}")
        return brief_status(self.statuses[about])


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{short(low)} to {short(high)}"
    if low is not None:
        return f"at least {short(low)}"
    if high is not None:
        return f"at most {short(high)}"
    return ""


def conditions(spec, once=False):
    words = []
    for key, value in spec.get("at", {}).items():
        unit = {"vdd": " V", "temp": " C"}.get(key, "")
        words.append(f"{value}{unit}" if unit else f"{key} {value}")
    if spec.get("corners") == [TYPICAL] and not once:
        words.append(f"{TYPICAL} only")
    return f" ({', '.join(words)})" if words else ""


def corner_of(where):
    return where.split()[0]


def spread(values):
    """Least, typical and greatest of corner values, each with its corner."""
    if set(values) - set(CORNERS):
        raise TableError(f"unknown corners {sorted(set(values) - set(CORNERS))}")
    typical = short(values[TYPICAL]) if TYPICAL in values else ""
    if len(values) < 2:
        return "", typical, ""
    low = min(values, key=values.get)
    high = max(values, key=values.get)
    return f"{short(values[low])} ({low})", typical, f"{short(values[high])} ({high})"


def source_text(bench, views, revisions, single_revision):
    text = f"{bench}, {' and '.join(sorted(views))}"
    if not single_revision:
        text += f", {' and '.join(sorted(revisions))}"
    return text


def list_table(title, header, body, comment):
    lines = [f".. {comment}", "", f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + body:
        for index, cell in enumerate(row):
            lines.append((("   * - " if index == 0 else "     - ") + str(cell)).rstrip())
    return "\n".join(lines) + "\n"


def electrical(runs_list, comment):
    revisions = {runs.revision for runs in runs_list}
    body = []
    order = list(LABELS)
    entries = []
    for runs in runs_list:
        names = []
        for line in runs.rows:
            if line["row"] not in names:
                names.append(line["row"])
        for row in names:
            spec = runs.spec(row)
            if row in DUPLICATES or spec.get("samples"):
                continue
            entries.append((order.index(row) if row in order else len(order), runs, row))
    entries.sort(key=lambda entry: entry[0])

    for _, runs, row in entries:
        spec = runs.spec(row)
        lines = [line for line in runs.rows if line["row"] == row]
        values = {}
        views = set()
        bench = runs.bench_of(row)
        for line in lines:
            corner = corner_of(line["where"])
            if corner in values:
                raise TableError(f"{runs.name}: row {row} holds two values at {corner}")
            values[corner] = line["value"]
            views.add(runs.view(bench, line["where"], line["netlist"]))
        low, typical, high = spread(values)
        once = "no_corners" in runs.config["benches"].get(bench, {})
        label = LABELS.get(row, spec.get("about", row)) + conditions(spec, once)
        body.append([row, label, low, typical, high, spec.get("unit", lines[0]["unit"]), limit_text(spec),
                     runs.status(row), source_text(bench, views, {runs.revision}, len(revisions) == 1)])

    for bench, name, label, unit in PRINTED:
        for runs in runs_list:
            if bench not in runs.config["benches"]:
                continue
            values, views = {}, set()
            for corner in CORNERS:
                folder = runs.folder(bench, corner)
                if folder.is_dir():
                    values[corner] = printed(folder, name)
                    views.add(runs.view(bench, corner, "schematic"))
            if values:
                low, typical, high = spread(values)
                body.append([f"{bench}.{name}", label, low, typical, high, unit, "", "",
                             source_text(bench, views, {runs.revision}, len(revisions) == 1)])

    if not body:
        raise TableError("no row to print")
    title = "Electrical characteristics, runs of " + " and ".join(sorted(revisions))
    header = ["Row", "Parameter", "Min", "Typ", "Max", "Unit", "Limit", "Status", "Bench, view"]
    return list_table(title, header, body, comment)


def mismatch(runs_list, comment):
    body = []
    revisions = set()
    for runs in runs_list:
        for row, spec in runs.config["specs"].items():
            if not spec.get("samples"):
                continue
            lines = [line for line in runs.rows if line["row"] == row]
            if not lines:
                continue
            bench = runs.bench_of(row)
            views = {runs.view(bench, line["where"], line["netlist"]) for line in lines}
            values = [line["value"] for line in lines]
            revisions.add(runs.revision)
            body.append([LABELS.get(row.removesuffix("_mismatch"), spec.get("about", row)),
                         short(min(values)), short(sum(values) / len(values)), short(max(values)),
                         spec.get("unit", lines[0]["unit"]), limit_text(spec), runs.status(row),
                         len(values), source_text(bench, views, set(), True)])
            folders = [runs.folder(bench, line["where"]) for line in lines]
            for printed_bench, name, label, unit in MISMATCH_PRINTED:
                if printed_bench != bench:
                    continue
                samples = [printed(folder, name) for folder in folders]
                body.append([label, short(min(samples)), short(sum(samples) / len(samples)),
                             short(max(samples)), unit, "", "", len(samples),
                             source_text(bench, views, set(), True)])
    if not body:
        raise TableError("no row with mismatch samples")
    title = "Mismatch at tt, runs of " + " and ".join(sorted(revisions))
    header = ["Parameter", "Min", "Mean", "Max", "Unit", "Limit", "Status", "Samples", "Bench, view"]
    return list_table(title, header, body, comment)


def power(runs_list, comment):
    body = []
    revisions = set()
    for bench, name, label, unit in POWER:
        for runs in runs_list:
            if bench not in runs.config["benches"]:
                continue
            folders = {}
            for corner in CORNERS:
                matches = sorted(path for path in (runs.spec_dir / bench).glob(f"{corner}*")
                                 if path.name == corner or path.name.startswith(corner + "_temp")
                                 or path.name.startswith(corner + "_vdd"))
                if len(matches) > 1:
                    raise TableError(f"{runs.spec_dir / bench} holds {len(matches)} runs at {corner}")
                if matches:
                    folders[corner] = matches[0]
            if not folders:
                continue
            if set(folders) != set(CORNERS):
                raise TableError(f"{runs.spec_dir / bench} lacks corners "
                                 f"{sorted(set(CORNERS) - set(folders))}")
            views = {runs.view(bench, folders[corner].name, "schematic") for corner in CORNERS}
            revisions.add(runs.revision)
            body.append([label, unit] + [short(printed(folders[corner], name)) for corner in CORNERS]
                        + [source_text(bench, views, set(), True)])
    if not body:
        raise TableError("no run of the top or pdown bench")
    title = "Power accounting, runs of " + " and ".join(sorted(revisions))
    header = ["Figure", "Unit"] + CORNERS + ["Bench, view"]
    return list_table(title, header, body, comment)


TABLES = {"electrical": electrical, "mismatch": mismatch, "power": power}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", nargs="+", help="build/signoff/NAME/spec/values.csv")
    parser.add_argument("--table", choices=sorted(TABLES), default="electrical")
    parser.add_argument("--revision", help="revision of the runs, where their checkout has no git")
    args = parser.parse_args(argv)
    try:
        runs_list = [Runs(path, args.revision) for path in args.values]
        comment = (f"generated by doc/datasheet_table.py --table {args.table} from "
                   + " ".join(f"build/signoff/{runs.name}/spec/values.csv" for runs in runs_list))
        sys.stdout.write(TABLES[args.table](runs_list, comment))
    except TableError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
