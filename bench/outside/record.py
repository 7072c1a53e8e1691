#!/usr/bin/env python3
"""Tables of the runs outside CI, written into their section of doc/outside_runs.rst."""

import argparse
import csv
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

# the datasheet reads a run's extracted cells from its cells.spice in the same way
sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "doc"))
from datasheet_table import extracted_cells  # noqa: E402

CORNERS = "signoff/corners.toml"
SWEEP_ROWS = [("sweep_peak", "Drain peak (V)"), ("sweep_pout", "Output power (dBm)"),
              ("sweep_pae", "PAE (%)"), ("sweep_de", "Drain efficiency (%)")]


class RecordError(Exception):
    pass


def number(text):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{text!r} is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{text!r} is not a finite number")
    return value


def short(value):
    return f"{value:.4g}"


def read_values(path, allow_empty=False):
    """Rows of a values.csv that signoff sim leaves: row, where, value, unit, netlist."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no values file {path}")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise RecordError(f"{path} lacks the columns row, where, value and netlist")
        rows = []
        for line in reader:
            rows.append({"row": line["row"], "where": line["where"],
                         "value": number(line["value"]), "unit": line.get("unit") or "",
                         "netlist": line["netlist"]})
    if not rows and not allow_empty:
        raise RecordError(f"{path} holds no value")
    return rows


def read_table(path):
    """Rows of a table.md that signoff sim leaves, each a dict of its eight columns."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no table {path}")
    names = ["about", "limit", "worst", "unit", "where", "least", "greatest", "status"]
    rows = []
    for line in path.read_text().splitlines()[2:]:
        if not line.strip():
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(names):
            raise RecordError(f"{path}: cannot read the line {line!r}")
        rows.append(dict(zip(names, cells)))
    if not rows:
        raise RecordError(f"{path} holds no row")
    return rows


def brief_status(status):
    # every figure here comes from the schematic, which the section says once
    match = re.fullmatch(r"(met|missed) on the schematic( \(stretch\))?", status)
    if match:
        return match.group(1) + (match.group(2) or "")
    return status


def csv_table(header, rows, widths=None):
    def cell(text):
        return '"' + str(text).replace('"', '""') + '"'
    lines = [".. csv-table::", "   :header: " + ", ".join(cell(name) for name in header)]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    lines += ["   " + ", ".join(cell(item) for item in row) for row in rows]
    return "\n".join(lines) + "\n"




def view(files):
    """What the runs beside each values.csv or table.md simulated, read from the cells.spice of
    every run in its folder (BENCH/CORNER/cells.spice), since the netlist column of signoff
    says schematic also for runs of a configuration that lists an extracted cell."""
    views = set()
    for path in files:
        runs = sorted(Path(path).parent.glob("*/*/cells.spice"))
        if not runs:
            raise RecordError(f"no run's cells.spice beside {path}")
        for run in runs:
            cells = sorted(extracted_cells(run.parent))
            views.add("schematic, with " + " and ".join(cells) + " extracted" if cells
                      else "schematic")
    if not views:
        raise RecordError("no run to read the view from")
    return " and ".join(sorted(views))


def corners_section(runs):
    """One column for each corner's run, from the table that signoff sim wrote for it."""
    tables = {corner: read_table(path) for corner, path in runs}
    order = []
    limits = {}
    for corner, rows in tables.items():
        for row in rows:
            if row["about"] not in limits:
                order.append(row["about"])
                limits[row["about"]] = (row["limit"], row["unit"])
    body = []
    for about in order:
        line = [about, limits[about][0], limits[about][1]]
        for corner, rows in tables.items():
            found = [row for row in rows if row["about"] == about]
            if not found:
                line.append("not run")
                continue
            status = brief_status(found[0]["status"])
            worst = found[0]["worst"]
            if status == "met":
                line.append(worst)
            else:
                line.append(f"{worst}, {status}" if worst else status)
        body.append(line)
    return csv_table(["Row", "Limit", "Unit"] + list(tables), body)


def corner_vdd(path=CORNERS):
    try:
        with open(path, "rb") as handle:
            corners = tomllib.load(handle).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"cannot read {path}: {error}") from None
    return {corner["name"]: float(corner["vdd"]) for corner in corners}


def sweep_section(values, vdd, corners, codes):
    """Figures of the core bench against the code, one table for each corner. A code whose
    run left no figure keeps its line."""
    pattern = re.compile(r"^(\S+) code=([0-9.]+)$")
    points = {}
    for row in values:
        match = pattern.match(row["where"])
        if row["row"] not in dict(SWEEP_ROWS) or not match:
            continue
        corner, code = match.group(1), int(float(match.group(2)))
        points.setdefault(corner, {}).setdefault(code, {})[row["row"]] = row["value"]
    unknown = set(points) - set(corners)
    if unknown:
        raise RecordError(f"values at corners {', '.join(sorted(unknown))} that the sweep did not ask for")
    text = ""
    for corner in corners:
        if corner not in vdd:
            raise RecordError(f"corner {corner} is not in {CORNERS}")
        body = []
        for code in codes:
            figures = points.get(corner, {}).get(code, {})
            line = [code]
            for name, _ in SWEEP_ROWS:
                line.append(short(figures[name]) if name in figures else "no figure")
            peak = figures.get("sweep_peak")
            line.insert(2, short(peak / vdd[corner]) if peak is not None else "no figure")
            body.append(line)
        header = ["Code", SWEEP_ROWS[0][1], "Peak over VDD"] + [label for _, label in SWEEP_ROWS[1:]]
        text += f"{corner}, VDD {vdd[corner]:g} V\n\n" + csv_table(header, body) + "\n"
    return text


def samples_section(values, table):
    """Each sample's figures, then the rows as signoff sim judged them."""
    pattern = re.compile(r"^(\S+) sample (\d+)$")
    samples = {}
    names = []
    for row in values:
        match = pattern.match(row["where"])
        if not match:
            continue
        if row["row"] not in names:
            names.append(row["row"])
        samples.setdefault(int(match.group(2)), {})[row["row"]] = row["value"]
    body = [[sample] + [short(figures[name]) if name in figures else "no figure" for name in names]
            for sample, figures in sorted(samples.items())]
    text = ""
    if body:
        text += csv_table(["Sample"] + names, body) + "\n"
    rows = [[row["about"], row["limit"], row["worst"], row["unit"], row["where"],
             row["least"], row["greatest"], row["status"]] for row in table]
    text += csv_table(["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"],
                      rows)
    return text


def compare_section(values, first, second, single=False):
    """Codes of two rows side by side, paired by corner, or as the one value of each of
    two runs at different corners, and whether they are equal."""
    def by_corner(name):
        found = {}
        for row in values:
            if row["row"] == name:
                found[row["where"]] = row["value"]
        return found
    one, two = by_corner(first), by_corner(second)
    if single:
        if len(one) > 1 or len(two) > 1:
            raise RecordError(f"{first} or {second} has more than one value")
        pairs = [(" and ".join(list(one) + list(two)), next(iter(one.values()), None),
                  next(iter(two.values()), None))]
    else:
        corners = list(one) + [corner for corner in two if corner not in one]
        pairs = [(corner, one.get(corner), two.get(corner)) for corner in corners]
    if not pairs:
        raise RecordError(f"neither {first} nor {second} is in the values")
    # the done and cal_err rows that go with each code row, where the run has them
    companions = []
    for suffix in ("done", "error"):
        names = [name[:-len("code")] + suffix for name in (first, second) if name.endswith("_code")]
        if len(names) == 2 and all(by_corner(name) for name in names):
            companions.append((suffix, by_corner(names[0]), by_corner(names[1])))
    body = []
    missing = False
    for index, (corner, left, right) in enumerate(pairs):
        if left is None or right is None:
            missing = True
            verdict = "no figure"
        else:
            verdict = "equal" if left == right else f"differ by {right - left:+g}"
        line = [corner, "no figure" if left is None else f"{left:g}",
                "no figure" if right is None else f"{right:g}", verdict]
        for _, one_values, two_values in companions:
            if single:
                found = [next(iter(one_values.values())), next(iter(two_values.values()))]
            else:
                found = [one_values.get(corner), two_values.get(corner)]
            line.append(", ".join("no figure" if value is None else f"{value:g}" for value in found))
        body.append(line)
    header = ["Corner", first, second, "Codes"]
    header += [{"done": "Done (both runs)", "error": "cal_err (both runs)"}[suffix]
               for suffix, _, _ in companions]
    return csv_table(header, body), missing


def revision():
    try:
        result = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True,
                                text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "an unknown revision"
    return f"revision {result.stdout.strip()}"


def write_section(doc, section, text):
    path = Path(doc)
    if not path.is_file():
        raise RecordError(f"no document {doc}")
    lines = path.read_text().splitlines(keepends=True)
    begin = [index for index, line in enumerate(lines) if line.strip() == f".. {section} begin"]
    end = [index for index, line in enumerate(lines) if line.strip() == f".. {section} end"]
    if len(begin) != 1 or len(end) != 1 or begin[0] > end[0]:
        raise RecordError(f"{doc} needs one '.. {section} begin' line and one '.. {section} end' after it")
    new = lines[:begin[0] + 1] + ["\n", text.rstrip("\n") + "\n", "\n"] + lines[end[0]:]
    path.write_text("".join(new))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--doc", required=True)
    parser.add_argument("--section", required=True)
    parser.add_argument("--target", required=True, help="make target that made the run")
    parser.add_argument("--revision", help="git revision that the run started on")
    commands = parser.add_subparsers(dest="command", required=True)
    corners = commands.add_parser("corners")
    corners.add_argument("runs", nargs="+", metavar="CORNER=TABLE")
    sweep = commands.add_parser("sweep")
    sweep.add_argument("--corners", required=True, help="corners with commas between them")
    sweep.add_argument("--codes", required=True, help="codes with commas between them")
    sweep.add_argument("values", nargs="+",
                       help="values.csv of each run, with its header alone where the run failed")
    samples = commands.add_parser("samples")
    samples.add_argument("values")
    samples.add_argument("table")
    compare = commands.add_parser("compare")
    compare.add_argument("--values", action="append", required=True)
    compare.add_argument("first")
    compare.add_argument("second")
    compare.add_argument("--single", action="store_true",
                         help="pair the one value of each row, whatever its corner")
    args = parser.parse_args(argv)

    where = f"revision {args.revision}" if args.revision else revision()
    missing = False
    try:
        if args.command == "corners":
            runs = []
            for item in args.runs:
                corner, _, path = item.partition("=")
                if not corner or not path:
                    raise RecordError(f"{item!r} is not CORNER=TABLE")
                runs.append((corner, path))
            body = corners_section(runs)
            kind = view([path for _, path in runs])
        elif args.command == "sweep":
            corners = args.corners.split(",")
            try:
                codes = sorted(int(code) for code in args.codes.split(","))
            except ValueError:
                raise RecordError(f"{args.codes!r} is not a list of codes") from None
            # a failed run leaves a values file with its header alone, or none
            values = [row for path in args.values if Path(path).exists()
                      for row in read_values(path, allow_empty=True)]
            if not values:
                raise RecordError("no run of the sweep left a figure")
            body = sweep_section(values, corner_vdd(), corners, codes)
            missing = "no figure" in body
            kind = view([path for path in args.values if Path(path).exists()])
        elif args.command == "samples":
            values = read_values(args.values)
            body = samples_section(values, read_table(args.table))
            kind = view([args.values])
        else:
            values = [row for path in args.values for row in read_values(path)]
            body, missing = compare_section(values, args.first, args.second, args.single)
            kind = view(args.values)
        head = f"Made by ``make {args.target}`` on {where}, from the {kind}.\n\n"
        write_section(args.doc, args.section, head + body)
    except RecordError as error:
        print(f"record: {error}", file=sys.stderr)
        try:
            write_section(args.doc, args.section,
                          f"``make {args.target}`` on {where} left no record: {error}.\n")
        except RecordError:
            pass
        return 1
    if missing:
        print("record: a run left no figure, which the record shows", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
