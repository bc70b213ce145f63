#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# merge_fingers.py  Parallel fingers of an extraction as one device
# ------------------------------------------------------------------------------
"""Write an extracted netlist with its parallel MOS fingers merged.

Magic extracts every finger as its own device, which made each transient of
the chain five to eight times slower. Fingers with the same terminals, model
and length become one instance with nf fingers, their widths and junction
areas and perimeters summed, as the schematic writes them. Resistors,
capacitors and every other line are copied unchanged.
"""

import argparse
import re
import sys
from collections import OrderedDict

MOS = re.compile(r"sky130_fd_pr__[np]fet_01v8\b")
SUMMED = ("w", "ad", "as", "pd", "ps")


def parse_device(line):
    """(name, nodes, model, parameters) of a MOS line, or None."""
    fields = line.split()
    if not fields or fields[0][0] not in "Xx" or len(fields) < 6 or not MOS.fullmatch(fields[5]):
        return None
    parameters = OrderedDict()
    for field in fields[6:]:
        if "=" not in field:
            raise ValueError(f"unparsed field '{field}' in: {line.strip()}")
        key, value = field.split("=", 1)
        parameters[key.lower()] = float(value)
    for key in ("w", "l"):
        if key not in parameters:
            raise ValueError(f"no {key}= in: {line.strip()}")
    return fields[0], fields[1:5], fields[5], parameters


def merge(lines):
    """Merged netlist lines, and the number of devices before and after."""
    out, groups, before = [], None, 0
    for line in lines:
        if line.lower().startswith(".subckt"):
            groups = OrderedDict()
            out.append(line)
            continue
        if line.lower().startswith(".ends"):
            for (drain, gate, source, bulk, model, length), group in groups.items():
                name = group["name"]
                total = group["sums"]
                text = (f"{name} {drain} {gate} {source} {bulk} {model}"
                        f" ad={total['ad']:.6g} pd={total['pd']:.6g}"
                        f" as={total['as']:.6g} ps={total['ps']:.6g}"
                        f" w={total['w']:.6g} l={length:.6g} nf={group['count']}\n")
                out.append(text)
            groups = None
            out.append(line)
            continue
        device = parse_device(line) if groups is not None else None
        if device is None:
            out.append(line)
            continue
        before += 1
        name, (drain, gate, source, bulk), model, parameters = device
        swapped = source < drain
        if swapped:
            drain, source = source, drain
            parameters["ad"], parameters["as"] = parameters.get("as", 0.0), parameters.get("ad", 0.0)
            parameters["pd"], parameters["ps"] = parameters.get("ps", 0.0), parameters.get("pd", 0.0)
        key = (drain, gate, source, bulk, model, parameters["l"])
        group = groups.setdefault(key, {"name": name, "count": 0,
                                        "sums": {field: 0.0 for field in SUMMED}})
        group["count"] += 1
        for field in SUMMED:
            group["sums"][field] += parameters.get(field, 0.0)
    after = sum(1 for line in out if parse_device(line) is not None)
    return out, before, after


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source")
    parser.add_argument("target")
    args = parser.parse_args(argv)
    try:
        with open(args.source, encoding="utf-8") as handle:
            lines = handle.readlines()
        if any(line.startswith("+") for line in lines):
            raise ValueError("continuation lines are not handled")
        merged, before, after = merge(lines)
    except (OSError, ValueError) as error:
        sys.exit(f"merge_fingers: {args.source}: {error}")
    if before == 0:
        sys.exit(f"merge_fingers: {args.source}: no MOS device found")
    with open(args.target, "w", encoding="utf-8") as handle:
        handle.writelines(merged)
    print(f"{args.target}: {before} fingers as {after} devices")


if __name__ == "__main__":
    main()
