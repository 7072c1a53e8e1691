#!/usr/bin/env python3
"""CSV record of the top bench's runs over supply and temperature, from the run folders
that signoff sim leaves under OUT/spec/top/."""

import argparse
import csv
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from datasheet_table import TableError, extracted_cells, printed_figures, read_config  # noqa: E402

FIGURES = ["cal_code", "cal_done", "cal_error", "pout_dbm", "pae_pct", "de_pct", "psupply_mw",
           "ppa_mw", "pdrv_mw", "paux_mw", "vds_peak_v"]
COLUMNS = ["revision", "corner", "vdd_v", "temp_c"] + FIGURES + ["view"]
TITLE = re.compile(r"^\* run at (\w+), (-?[0-9.]+) V, (-?[0-9.]+) C$")
ROOT = Path(__file__).resolve().parents[1]


def read_run(folder, drawn):
    """Corner, supply, temperature, figures and view of one run folder."""
    folder = Path(folder)
    deck = folder / "run.sp"
    if not deck.is_file():
        raise TableError(f"no deck run.sp in {folder}")
    first = deck.read_text().splitlines()[:1]
    match = TITLE.match(first[0].strip()) if first else None
    if not match:
        raise TableError(f"{deck} does not begin with '* run at CORNER, VDD V, TEMP C'")
    figures = printed_figures(folder)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise TableError(f"{folder} printed no {', '.join(missing)}, so its run failed")
    extracted = extracted_cells(folder)
    if extracted == drawn:
        view = "extracted core"
    elif not extracted:
        view = "schematic"
    else:
        view = "extracted " + " ".join(sorted(extracted))
    row = {"corner": match.group(1), "vdd_v": float(match.group(2)), "temp_c": float(match.group(3))}
    row.update({name: figures[name] for name in FIGURES})
    row["view"] = view
    return row


def collect(outs, expected, drawn):
    rows = []
    for out in outs:
        folders = sorted(path for path in (Path(out) / "spec" / "top").glob("*") if path.is_dir())
        if not folders:
            raise TableError(f"no run of the top bench under {out}")
        rows.extend(read_run(folder, drawn) for folder in folders)
    points = [(row["vdd_v"], row["temp_c"]) for row in rows]
    if len(set(points)) != len(points):
        raise TableError("two runs at the same supply and temperature")
    absent = [point for point in expected if point not in points]
    if absent:
        raise TableError("no run at " + ", ".join(f"{vdd} V and {temp} C" for vdd, temp in absent))
    return sorted(rows, key=lambda row: (row["temp_c"], row["vdd_v"]))


def point(text):
    try:
        vdd, temp = text.split(",")
        return float(vdd), float(temp)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not VDD,TEMP") from None


def write(rows, handle, comment, revision):
    handle.write(f"# {comment}\n")
    writer = csv.DictWriter(handle, COLUMNS, lineterminator="\n")
    writer.writeheader()
    for row in rows:
        row = {"revision": revision, **row}
        writer.writerow({name: (f"{value:.6g}" if isinstance(value, float) else value)
                         for name, value in row.items()})


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("outs", nargs="+", help="--out folders of signoff sim")
    parser.add_argument("--expect", type=point, action="append", default=[],
                        help="VDD,TEMP that must have a run")
    parser.add_argument("--comment", required=True, help="first line of the record")
    parser.add_argument("--revision", required=True, help="revision of the circuit that was run")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "renvar.toml"))
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)
    try:
        drawn = read_config(Path(args.config), Path(args.config).resolve().parents[1])["drawn"]
        rows = collect(args.outs, args.expect, drawn)
    except TableError as error:
        print(f"record_runs: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        write(rows, handle, args.comment, args.revision)
    return 0


if __name__ == "__main__":
    sys.exit(main())
