#!/usr/bin/env python3
"""Table of the figures that signoff sim runs printed, one row per corner and parameter set."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


class CollectError(Exception):
    pass


def figures_of(run):
    """name = value lines of a run's post script and deck, each a finite number."""
    values = {}
    for name in ("run.log", "post.log"):
        path = run / name
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line.strip())
            if not match:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                raise CollectError(f"{path}: unreadable value in {line.strip()!r}") from None
            if not math.isfinite(value):
                raise CollectError(f"{path}: {line.strip()!r}")
            values[match.group(1)] = value
    if not values:
        raise CollectError(f"{run} printed no figure")
    return values


def parameters_of(name, corners):
    """Corner and parameters from a run folder's name, such as ss_hot_code_3.0."""
    for corner in sorted(corners, key=len, reverse=True):
        if name == corner or name.startswith(corner + "_"):
            rest = name[len(corner) + 1:]
            parameters = {}
            for key, value in re.findall(r"([a-z_]+?)_(-?[0-9.]+)(?:_|$)", rest):
                parameters[key] = float(value)
            return corner, parameters
    raise CollectError(f"run folder {name} names no known corner")


def collect(folders, bench, corners, expect=None, label=None):
    rows = []
    for folder in folders:
        runs = sorted(p for p in (Path(folder) / "spec" / bench).glob("*") if p.is_dir())
        if not runs:
            raise CollectError(f"{folder} holds no run of {bench}")
        if expect is not None and len(runs) != expect:
            raise CollectError(f"{folder} holds {len(runs)} runs of {bench}, not {expect}")
        for run in runs:
            corner, parameters = parameters_of(run.name, corners)
            row = {"run": label or Path(folder).name, "corner": corner, **parameters}
            row.update(figures_of(run))
            rows.append(row)
    return rows


def write(rows, path, source):
    names = []
    for row in rows:
        names += [name for name in row if name not in names]
    with open(path, "w", newline="") as handle:
        handle.write(f"# {source}\n")
        writer = csv.DictWriter(handle, fieldnames=names, restval="")
        writer.writeheader()
        writer.writerows(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="--out folders of signoff sim")
    parser.add_argument("--bench", default="core")
    parser.add_argument("--corners", default="tt,ss_hot,ss_cold,ff_cold")
    parser.add_argument("--expect", type=int, help="runs that each folder must hold")
    parser.add_argument("--out", required=True)
    parser.add_argument("--source", required=True, help="first line of the table")
    args = parser.parse_args(argv)
    try:
        rows = collect(args.folders, args.bench, args.corners.split(","), args.expect)
    except CollectError as error:
        print(f"collect_runs: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    write(rows, args.out, args.source)
    print(f"{len(rows)} runs into {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
