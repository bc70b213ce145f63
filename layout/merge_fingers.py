#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# merge_fingers.py  Parallel fingers of an extraction as one device
# ------------------------------------------------------------------------------
"""Write an extracted netlist with its parallel MOS fingers merged.

Magic extracts every finger as its own device, which made each transient of
the chain five to eight times slower. Fingers with the same terminals, model,
length and width become one instance with a multiplier, carrying the mean
junction geometry of its fingers. Resistors, capacitors and every other line
are copied unchanged.
"""

import argparse
import re
import sys
from collections import OrderedDict

MOS = re.compile(r"sky130_fd_pr__[np]fet_01v8\b")
JUNCTION = ("ad", "as", "pd", "ps")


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
    for key in JUNCTION:
        parameters.setdefault(key, 0.0)
    return fields[0], fields[1:5], fields[5], parameters


# ==== Junction geometry ==========================================================
# Magic writes the area and perimeter of each source or drain as an attribute
# of that terminal: a strip between two gates goes half to each finger, an outer
# strip wholly to its own. ext2spice prints these shares. A terminal without
# them is given the whole node's area and perimeter (the node record) the first
# time the node is reached, and zero after that. Magic writes such a terminal
# only where source and drain are one node: the joined diffusion becomes one
# terminal carrying the share of part of it, and the other is an empty
# placeholder. Every net with a dummy therefore counts its diffusion about
# twice, and the dummies' outer strips are partly lost.
def shorted(device):
    return device[1][0] == device[1][2]


def repair_junctions(devices):
    """Give the dummies of each net what the node record leaves after the fingers."""
    records = {}
    for device in filter(shorted, devices):
        net, parameters = device[1][0], device[3]
        area, perimeter = records.get(net, (0.0, 0.0))
        records[net] = (max(area, parameters["ad"], parameters["as"]),
                        max(perimeter, parameters["pd"], parameters["ps"]))

    shares = {net: [0.0, 0.0] for net in records}
    for _, (drain, _, source, _), _, parameters in devices:
        if drain == source:
            continue
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            if net in shares:
                shares[net][0] += parameters[area]
                shares[net][1] += parameters[perimeter]

    for net, (area, perimeter) in records.items():
        dummies = [d for d in devices if shorted(d) and d[1][0] == net]
        width = sum(d[3]["w"] for d in dummies)
        rest_area = area - shares[net][0]
        rest_perimeter = perimeter - shares[net][1]
        if rest_area < -1e-6 or rest_perimeter < -1e-6:
            raise ValueError(f"node record of {net} is smaller than its fingers' shares")
        for _, _, _, parameters in dummies:
            part = parameters["w"] / width / 2
            parameters["ad"] = parameters["as"] = max(rest_area, 0.0) * part
            parameters["pd"] = parameters["ps"] = max(rest_perimeter, 0.0) * part


# ==== Merge ======================================================================
# Fingers become one instance with m fingers of their own width, not one of
# nf fingers and the summed width. The kit's corner shift of threshold
# (delvto) is a function of the instance width, so a summed width moves it
# away from that of a single finger. mult keeps the kit's mismatch scaled to
# the whole area.
def canonical(device):
    """The device with the lower-named node of drain and source as drain."""
    name, (drain, gate, source, bulk), model, parameters = device
    if source < drain:
        drain, source = source, drain
        parameters["ad"], parameters["as"] = parameters["as"], parameters["ad"]
        parameters["pd"], parameters["ps"] = parameters["ps"], parameters["pd"]
    return name, (drain, gate, source, bulk), model, parameters


def merged_line(name, nodes, model, width, length, fingers, sums):
    mean = {key: sums[key] / fingers for key in JUNCTION}
    return (f"{name} {' '.join(nodes)} {model}"
            f" ad={mean['ad']:.6g} pd={mean['pd']:.6g}"
            f" as={mean['as']:.6g} ps={mean['ps']:.6g}"
            f" w={width:.6g} l={length:.6g} mult={fingers} m={fingers}\n")


def write_groups(devices):
    groups = OrderedDict()
    for device in devices:
        name, nodes, model, parameters = canonical(device)
        key = (*nodes, model, parameters["l"], parameters["w"])
        group = groups.setdefault(key, {"name": name, "count": 0,
                                        "sums": dict.fromkeys(JUNCTION, 0.0)})
        group["count"] += 1
        for field in JUNCTION:
            group["sums"][field] += parameters[field]
    return [merged_line(group["name"], key[:4], key[4], key[6], key[5], group["count"],
                        group["sums"])
            for key, group in groups.items()]


def merge(lines):
    """Merged netlist lines, and the number of devices before and after."""
    out, devices, before, after = [], None, 0, 0
    for line in lines:
        if line.lower().startswith(".subckt"):
            devices = []
            out.append(line)
            continue
        if line.lower().startswith(".ends"):
            repair_junctions(devices)
            merged = write_groups(devices)
            after += len(merged)
            out += merged
            devices = None
            out.append(line)
            continue
        device = parse_device(line) if devices is not None else None
        if device is None:
            out.append(line)
            continue
        before += 1
        devices.append(device)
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
