#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist into multi-finger devices.

Magic writes every finger of a drawn transistor as its own device. Fingers that
share gate, bulk, length and width, and whose drain and source are the same two
nets in either order, become one device of that finger's width with m set to
their count. The kit's threshold terms depend on w, so the width stays that of a
finger, and mult is set with m so that one mismatch draw has the spread of the
whole device. Junction areas and perimeters are summed on the net that each side
reaches and shared out again per finger. Every capacitor and every other line is
kept as written.

usage: merge_fingers.py EXTRACTED.spice MERGED.spice
"""
import re
import sys

SIZES = ("ad", "as", "pd", "ps")


def parse_device(line):
    """Terminals, model and parameters of a four-terminal kit transistor, or None."""
    fields = line.split()
    if not fields or fields[0][0] not in "xX" or len(fields) < 6:
        return None
    model = fields[5]
    if not re.fullmatch(r"sky130_fd_pr__[np]fet_\w+", model):
        return None
    params = {}
    for field in fields[6:]:
        key, equals, value = field.partition("=")
        if not equals:
            raise ValueError(f"unparsed device field '{field}' in: {line}")
        params[key.lower()] = value
    for key in ("w", "l") + SIZES:
        if key not in params:
            raise ValueError(f"device without {key}: {line}")
        float(params[key])
    if params.get("nf", "1") != "1" or params.get("m", "1") != "1" or params.get("mult", "1") != "1":
        raise ValueError(f"device already multiplied: {line}")
    extra = set(params) - {"w", "l", "nf", "m", "mult"} - set(SIZES)
    if extra:
        raise ValueError(f"device with unknown parameters {sorted(extra)}: {line}")
    drain, gate, source, bulk = fields[1:5]
    return {"name": fields[0], "drain": drain, "gate": gate, "source": source,
            "bulk": bulk, "model": model, "params": params}


def number(value):
    return f"{value:.6g}"


def merge(lines):
    """Lines of the merged netlist, and the device counts before and after."""
    groups = {}
    order = []
    for line in lines:
        device = parse_device(line)
        if device is None:
            order.append(line)
            continue
        params = device["params"]
        key = (device["model"], device["gate"], device["bulk"],
               frozenset((device["drain"], device["source"])),
               float(params["w"]), float(params["l"]))
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(device)

    merged = []
    for item in order:
        if isinstance(item, str):
            merged.append(item)
            continue
        fingers = groups[item]
        first = fingers[0]
        drain, source = first["drain"], first["source"]
        area = {drain: 0.0, source: 0.0}
        perimeter = {drain: 0.0, source: 0.0}
        for finger in fingers:
            params = finger["params"]
            area[finger["drain"]] += float(params["ad"])
            area[finger["source"]] += float(params["as"])
            perimeter[finger["drain"]] += float(params["pd"])
            perimeter[finger["source"]] += float(params["ps"])
        count = len(fingers)
        # a finger with drain and source on one net puts both sides on it
        if drain == source:
            area_d = area_s = area[drain] / 2
            perimeter_d = perimeter_s = perimeter[drain] / 2
        else:
            area_d, area_s = area[drain], area[source]
            perimeter_d, perimeter_s = perimeter[drain], perimeter[source]
        line = (f"{first['name']} {drain} {first['gate']} {source} {first['bulk']} {first['model']}"
                f" l={first['params']['l']} w={first['params']['w']}"
                f" ad={number(area_d / count)} as={number(area_s / count)}"
                f" pd={number(perimeter_d / count)} ps={number(perimeter_s / count)}")
        if count > 1:
            line += f" mult={count} m={count}"
        merged.append(line)
    before = sum(len(fingers) for fingers in groups.values())
    return merged, before, len(groups)


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__.strip().splitlines()[-1])
    source_path, target_path = argv[1], argv[2]
    with open(source_path) as handle:
        lines = handle.read().splitlines()
    if any(line.startswith("+") for line in lines):
        sys.exit(f"{source_path}: continuation lines are not read")
    if not any(line.lower().startswith(".subckt") for line in lines):
        sys.exit(f"{source_path}: no .subckt")
    try:
        merged, before, after = merge(lines)
    except ValueError as error:
        sys.exit(f"{source_path}: {error}")
    if before == 0:
        sys.exit(f"{source_path}: no transistor")
    header = (f"* written by scripts/merge_fingers.py from {source_path}:"
              f" {before} fingers merged into {after} devices")
    with open(target_path, "w") as handle:
        handle.write("\n".join([header] + merged) + "\n")
    print(f"{target_path}: {before} fingers into {after} devices")


if __name__ == "__main__":
    main(sys.argv)
