#!/usr/bin/env python3
"""Configurations of the top bench's runs outside CI, derived from the project's own."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

SCALE = {"p": 1e-12, "n": 1e-9, "u": 1e-6}
TIME_OPTIONS = {"--window": 2, "--wake-window": 2, "--read-at": 1}
CONFIG = "signoff/renvar.toml"
CORNERS = "signoff/corners.toml"


class DeriveError(Exception):
    pass


def seconds(text):
    try:
        if text and text[-1] in SCALE:
            return float(text[:-1]) * SCALE[text[-1]]
        return float(text)
    except ValueError:
        raise DeriveError(f"{text!r} is not a time") from None


def nanoseconds(value):
    return f"{round(value * 1e9, 6):g}n"


def shift_post(post, delay):
    """The post command with every read time and window moved later by delay."""
    words = post.split()
    for option, count in TIME_OPTIONS.items():
        places = [index for index, word in enumerate(words) if word == option]
        if len(places) != 1:
            raise DeriveError(f"the post command names {option} {len(places)} times, not once")
        first = places[0] + 1
        if first + count > len(words):
            raise DeriveError(f"{option} lacks its values")
        for index in range(first, first + count):
            words[index] = nanoseconds(seconds(words[index]) + delay)
    return " ".join(words)


def finer_deck(text, old, new):
    """The deck with its .options reltol changed from old to new, which must occur once."""
    pattern = re.compile(rf"^(\.options\b.*\breltol=){re.escape(old)}(?=\s|$)",
                         re.IGNORECASE | re.MULTILINE)
    found = pattern.findall(text)
    if len(found) != 1:
        raise DeriveError(f"the deck sets reltol={old} on {len(found)} .options lines, not one")
    return pattern.sub(lambda match: match.group(1) + new, text)


def precise_deck(text, digits=12):
    """The deck with the digits that wrdata prints raised to at least digits.

    At 8 digits a time near 1.5 us is written to 10 fs, while the simulator steps by less
    than that at the clock's breakpoints, so two rows of a window would carry equal times.
    """
    pattern = re.compile(r"^(\s*option\s+numdgt\s*=\s*)(\d+)\s*$", re.IGNORECASE | re.MULTILINE)
    found = pattern.findall(text)
    if len(found) != 1:
        raise DeriveError(f"the deck sets numdgt on {len(found)} lines, not one")
    return pattern.sub(lambda match: match.group(1) + str(max(int(match.group(2)), digits)), text)


def copy_deck(source, target, change):
    try:
        text = Path(source).read_text()
    except OSError as error:
        raise DeriveError(f"cannot read {source}: {error}") from None
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(change(text))
    return str(target)


def load(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DeriveError(f"cannot read {path}: {error}") from None


def entry(table, key, name, path):
    matches = [item for item in table.get(key, []) if item.get("name") == name]
    if len(matches) != 1:
        raise DeriveError(f"{path} has {len(matches)} {key} entries named {name}, not one")
    return matches[0]


def toml_value(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    raise DeriveError(f"cannot write {value!r}")


def block(header, fields):
    lines = [header]
    lines += [f"{key} = {toml_value(value)}" for key, value in fields.items()]
    return "\n".join(lines) + "\n"


def head(config):
    """The project's kind, models and library settings, without its rows and benches, so
    that only the rows written here are judged."""
    if not isinstance(config.get("library"), dict):
        raise DeriveError(f"{CONFIG} has no [library] table")
    text = f'include = "{CORNERS}"\nkind = "models"\n\n'
    text += block("[models]", {"no_liberty": "this run outside CI judges ngspice benches only"})
    text += "\n" + block("[library]", config["library"]) + "\n"
    for cell in config.get("cell", []):
        text += block("[[cell]]", cell) + "\n"
    return text


def record_rows(bench, prefix, corners):
    """Rows that put the calibration's outcome of one bench into values.csv."""
    rows = [
        ("code", "cal_code", {"min": 0, "max": 15, "stretch": True}, "calibrated code"),
        ("done", "cal_done", {"min": 1}, "calibration finished"),
        ("error", "cal_error", {"max": 0}, "no presence or verify failure"),
    ]
    text = ""
    for suffix, figure, bounds, about in rows:
        fields = {"name": f"{prefix}_{suffix}", "figure": f"{bench}.{figure}", **bounds}
        text += "\n" + block("[[spec]]", fields)
        text += f"corners = [{', '.join(toml_value(name) for name in corners)}]\n"
        text += 'reason = "recorded by a run outside CI"\n'
        text += f"about = {toml_value(about + ', ' + bench)}\n"
    return text


def late(args):
    config = load(CONFIG)
    top = entry(config, "bench", "top", CONFIG)
    corner = dict(entry(load(CORNERS), "corner", args.corner, CORNERS))
    late_corner = f"{args.corner}_late"
    delay = seconds(args.delay)
    corner["name"] = late_corner
    params = dict(corner.pop("params", {}))
    params["start_delay"] = delay

    deck = copy_deck(top["deck"], args.deck, precise_deck)

    text = head(config)
    text += block("[[corner]]", corner)
    text += "params = {" + ", ".join(f"{key} = {toml_value(value)}"
                                     for key, value in params.items()) + "}\n\n"
    text += block("[[bench]]", {**top, "deck": deck}) + "\n"
    fields = {"name": "top_late", "deck": deck, "post": shift_post(top["post"], delay)}
    if "minutes" in top:
        fields["minutes"] = top["minutes"]
    text += block("[[bench]]", fields)
    text += record_rows("top", "prompt", [args.corner])
    text += record_rows("top_late", "late", [late_corner])
    return text


def reltol(args):
    config = load(CONFIG)
    top = entry(config, "bench", "top", CONFIG)
    fine = copy_deck(top["deck"], args.deck,
                     lambda text: precise_deck(finer_deck(text, args.old, args.new)))

    corners = [corner["name"] for corner in load(CORNERS).get("corner", [])]
    if not corners:
        raise DeriveError(f"{CORNERS} holds no corner")
    text = head(config)
    text += block("[[bench]]", top) + "\n"
    fields = {"name": "top_fine", "deck": fine, "post": top["post"]}
    if "minutes" in top:
        fields["minutes"] = 3 * top["minutes"]
    text += block("[[bench]]", fields)
    text += record_rows("top", "coarse", corners)
    text += record_rows("top_fine", "fine", corners)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    late_parser = commands.add_parser("late", help="start and every later event moved by a delay")
    late_parser.add_argument("--corner", required=True)
    late_parser.add_argument("--delay", required=True)
    late_parser.add_argument("--deck", required=True)
    late_parser.add_argument("--out", required=True)
    fine_parser = commands.add_parser("reltol", help="the top deck at a finer reltol")
    fine_parser.add_argument("--old", required=True)
    fine_parser.add_argument("--new", required=True)
    fine_parser.add_argument("--deck", required=True)
    fine_parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        text = late(args) if args.command == "late" else reltol(args)
    except DeriveError as error:
        print(f"derive: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
