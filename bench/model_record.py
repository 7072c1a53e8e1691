#!/usr/bin/env python3
"""Recorded files of the real-number model: parameter files from model bench runs, the code
sweep on the model and on the transistors, and the interpolation check."""

import argparse
import csv
import os
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_bench as mb  # noqa: E402
from top_figures import MeasureError  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
SWEEP_FIELDS = ["corner", "code", "peak_v", "pout_dbm", "pae_pct", "psupply_mw"]


def params(args):
    """Copies each corner's parameter file out of its run, with the run named."""
    os.makedirs(args.out, exist_ok=True)
    missing = []
    for corner in args.corners:
        source = os.path.join(args.runs, "spec", "model", corner, "params.txt")
        if not os.path.isfile(source):
            missing.append(corner)
            continue
        with open(source) as handle:
            text = handle.read()
        mb.read_params(source)
        header = (f"# recorded by make {args.target} from signoff sim signoff/renvar.toml model "
                  f"--corner {corner}, run in {os.path.dirname(source)}\n")
        with open(os.path.join(args.out, f"{corner}.txt"), "w") as handle:
            handle.write(header + text)
        print(f"wrote {args.out}/{corner}.txt")
    if missing:
        raise MeasureError(f"no parameter file from the run at {', '.join(missing)}")


def transistor_rows(corner, path):
    points, scalars = mb.read_params(path)
    rows = []
    for code, peak, pout, ppa, pdrv, paux in points:
        supply = ppa + pdrv + paux
        pae = 100 * (10 ** (pout / 10) - scalars["pin_mw"]) / supply
        rows.append([corner, int(code), peak, pout, pae, supply])
    return rows


def write_csv(path, source, fields, rows):
    with open(path, "w", newline="") as handle:
        handle.write(f"# {source}\n")
        writer = csv.writer(handle)
        writer.writerow(fields)
        for row in rows:
            writer.writerow([f"{value:.6g}" if isinstance(value, float) else value for value in row])
    print(f"wrote {path}")


def sweep(args):
    """Every code on the model from the recorded parameter files, and the transistor points
    that the files hold."""
    model_rows, transistor = [], []
    with tempfile.TemporaryDirectory() as folder:
        for corner in args.corners:
            path = os.path.join(args.params, f"{corner}.txt")
            _, scalars = mb.read_params(path)
            rows, _ = mb.model_sweep(folder, os.path.abspath(path), scalars["vdd"])
            model_rows += [[corner, int(row[0])] + row[1:] for row in rows]
            transistor += [row + ["extracted"] for row in transistor_rows(corner, path)]
    revision = mb.revision()
    write_csv(os.path.join(args.records, "model_sweep.csv"),
              f"make {args.target} on revision {revision}: renvar_model in Icarus at every code, "
              f"parameters from {args.params}", SWEEP_FIELDS, model_rows)
    write_csv(os.path.join(args.records, "transistor_sweep.csv"),
              f"make {args.target} on revision {revision}: the model bench's transistor points held "
              f"in {args.params}, drawn blocks extracted", SWEEP_FIELDS + ["view"], transistor)


def interp(args):
    """The recorded parameter file's interpolation against every code on transistors."""
    points, _ = mb.read_params(args.params)
    direct = {}
    with open(args.direct) as handle:
        for row in csv.DictReader(handle):
            direct[int(row["code"])] = row
    if sorted(direct) != list(range(16)):
        raise MeasureError(f"{args.direct} does not hold every code")
    codes = points[:, 0]
    rows, peak_error, pout_error = [], 0.0, 0.0
    for code in range(16):
        peak = mb.interpolate(codes, points[:, 1], code)
        pout = mb.interpolate(codes, points[:, 2], code)
        direct_peak = float(direct[code]["peak_v"])
        direct_pout = float(direct[code]["pout_dbm"])
        peak_error = max(peak_error, abs(peak - direct_peak))
        pout_error = max(pout_error, abs(pout - direct_pout))
        rows.append([args.corner, code, direct_peak, peak, direct_pout, pout])
    write_csv(args.out, f"make {args.target} on revision {mb.revision()}: every code on transistors "
              f"(extracted) against the interpolation of {args.params}",
              ["corner", "code", "direct_peak_v", "model_peak_v", "direct_pout_dbm", "model_pout_dbm"],
              rows)
    print(f"recorded_peak_error_mv = {peak_error * 1e3:.4g}")
    print(f"recorded_pout_error_db = {pout_error:.4g}")
    if peak_error > 10e-3 or pout_error > 0.2:
        raise MeasureError("the recorded parameter file misses 10 mV or 0.2 dB somewhere")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--target", required=True)
    sub = parser.add_subparsers(dest="command", required=True)
    one = sub.add_parser("params")
    one.add_argument("--runs", required=True)
    one.add_argument("--out", default="model/params")
    one.add_argument("--corners", nargs="+", default=list(CORNERS))
    two = sub.add_parser("sweep")
    two.add_argument("--params", default="model/params")
    two.add_argument("--records", default="model/records")
    two.add_argument("--corners", nargs="+", default=list(CORNERS))
    three = sub.add_parser("interp")
    three.add_argument("--params", required=True)
    three.add_argument("--direct", required=True)
    three.add_argument("--corner", default="tt")
    three.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        {"params": params, "sweep": sweep, "interp": interp}[args.command](args)
    except (MeasureError, OSError, KeyError, ValueError) as error:
        print(f"model_record: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
