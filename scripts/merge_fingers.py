#!/usr/bin/env python3
# ============================================================================
# merge_fingers.py  one device a finger group in an extracted netlist
# ============================================================================
"""Merges the fingers of each MOS device in a flat extracted netlist.

Magic writes every finger of a drawn transistor as a device of its own, which
makes the extracted OTA six times the devices of its schematic and a bench
about half again as slow. Fingers that share gate, bulk, drain and source
(either way round), model and length are written back as one device whose
width, finger count and junction areas are the sums. A device whose four
terminals are one net (a shorted dummy) carries no current and no charge and
is dropped. Wiring capacitors and every other line pass through unchanged.
"""

import argparse
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class BadNetlist(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([fpnum]?)", text)
    if not match:
        raise BadNetlist(f"{text!r} is not a number")
    return float(match.group(1)) * SCALE[match.group(2)]


def parse_device(line, number_of_line):
    fields = line.split()
    if len(fields) < 6 or fields[5] not in MOS_MODELS:
        return None
    params = {}
    for field in fields[6:]:
        if "=" not in field:
            raise BadNetlist(f"line {number_of_line}: {field!r} is not a parameter")
        key, value = field.split("=", 1)
        params[key.lower()] = value
    for key in SUMMED + ("l",):
        if key not in params:
            raise BadNetlist(f"line {number_of_line}: no {key} on {fields[0]}")
        number(params[key])
    drain, gate, source, bulk = fields[1:5]
    return {"name": fields[0], "d": drain, "g": gate, "s": source, "b": bulk,
            "model": fields[5], "params": params}


def group_key(device):
    return (device["model"], device["g"], device["b"], frozenset((device["d"], device["s"])),
            number(device["params"]["l"]))


def merged_line(group):
    first = group[0]
    params = dict(first["params"])
    totals = dict.fromkeys(SUMMED, 0.0)
    for item in group:
        # a finger drawn the other way round brings its drain area to the source
        same = item["d"] == first["d"]
        for key in SUMMED:
            target = key if same or key == "w" else {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[key]
            totals[target] += number(item["params"][key])
    for key in SUMMED:
        params[key] = f"{totals[key]:.6g}"
    params["ng"] = str(sum(int(item["params"].get("ng", "1")) for item in group))
    text = " ".join(f"{key}={value}" for key, value in params.items())
    return f"{first['name']} {first['d']} {first['g']} {first['s']} {first['b']} {first['model']} {text}"


def merge(lines):
    """The netlist's lines with each finger group as one device."""
    groups, order, out = {}, [], []
    for index, line in enumerate(lines, start=1):
        stripped = line.strip()
        device = parse_device(stripped, index) if stripped[:1] in "Xx" else None
        if device is None:
            out.append(("line", line.rstrip("\n")))
            continue
        if len({device["d"], device["g"], device["s"], device["b"]}) == 1:
            continue
        key = group_key(device)
        if key not in groups:
            groups[key] = []
            out.append(("group", key))
        groups[key].append(device)
    if not groups:
        raise BadNetlist("no MOS device found")
    if not any(kind == "line" and text.lower().startswith(".ends") for kind, text in out):
        raise BadNetlist("no .ends line")
    return [text if kind == "line" else merged_line(groups[text]) for kind, text in out]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source", help="flat extracted netlist")
    parser.add_argument("target", help="netlist to write")
    args = parser.parse_args(argv)
    try:
        with open(args.source) as handle:
            lines = merge(handle.readlines())
    except (OSError, BadNetlist) as error:
        print(f"merge_fingers.py: {error}", file=sys.stderr)
        return 1
    with open(args.target, "w") as handle:
        handle.write("* fingers merged by scripts/merge_fingers.py from " + args.source + "\n")
        handle.write("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
