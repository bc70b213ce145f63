#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# noise_share.py  Output noise shares by kind of device
# ------------------------------------------------------------------------------
import argparse
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from minga import measure  # noqa: E402
from minga.measure import Figure, MeasureError, read_lines  # noqa: E402

TOTAL = "onoise_total"
PLOTNAME = "Integrated Noise"
KINDS = ("res", "mos", "source", "load")
SUM_TOLERANCE = 1e-3


# ---- Raw file ----------------------------------------------------------------

def read_totals(path, label=None):
    """Names and values of the one point of an ASCII raw file of integrated noise."""
    label = label or str(path)
    lines = read_lines(path, label)

    header = {}
    number = 0
    while number < len(lines) and lines[number].strip() != "Variables:":
        key, colon, value = lines[number].partition(":")
        if colon:
            header[key.strip()] = value.strip()
        number += 1
    if number == len(lines):
        raise MeasureError(f"{label}: no Variables section")
    if header.get("Plotname") != PLOTNAME:
        raise MeasureError(f"{label}: plot '{header.get('Plotname', '')}', not '{PLOTNAME}'")
    if "complex" in header.get("Flags", ""):
        raise MeasureError(f"{label}: complex values")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{label}: no count of variables and points") from None
    if points != 1:
        raise MeasureError(f"{label}: {points} points, one expected")

    # Variables
    names = []
    for offset in range(count):
        index = number + 1 + offset
        fields = lines[index].split() if index < len(lines) else []
        if len(fields) < 2 or fields[0] != str(offset):
            raise MeasureError(f"{label}: line {index + 1}: variable {offset} expected")
        name = fields[1]
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        names.append(name)
    number += 1 + count
    if number >= len(lines) or lines[number].strip() != "Values:":
        raise MeasureError(f"{label}: no Values section after {count} variables")

    # Values, the first field being the point's index
    fields = " ".join(lines[number + 1:]).split()
    if len(fields) != count + 1 or fields[0] != "0":
        raise MeasureError(f"{label}: {max(len(fields) - 1, 0)} values, {count} expected")
    values = {}
    for name, field in zip(names, fields[1:]):
        try:
            value = float(field)
        except ValueError:
            raise MeasureError(f"{label}: value of {name} '{field}' is not a number") from None
        if not math.isfinite(value) or value < 0:
            raise MeasureError(f"{label}: {name} is {field}")
        if name in values:
            raise MeasureError(f"{label}: {name} repeated")
        values[name] = value
    return values


# ---- Shares ------------------------------------------------------------------

def contributions(values):
    """Each noise generator's integrated output noise, V rms, by device name."""
    generators = {}
    for name, value in values.items():
        if name.startswith(TOTAL) and len(name) > len(TOTAL) + 1 and name[len(TOTAL)] in "_.":
            generators[name[len(TOTAL) + 1:]] = value

    # A device's parts (a MOS's .id or .1overf, a resistor's _thermal) are
    # listed beside its own total, so a name that is another name plus one
    # more segment is a part.
    devices = {}
    for name, value in generators.items():
        parent = max(name.rfind("."), name.rfind("_"))
        if parent > 0 and name[:parent] in generators:
            continue
        devices[name] = value
    return devices


def classify(name, device, sources, loads):
    """Kind of a noisy device: res, mos, source or load, else None."""
    if name in sources:
        return "source"
    if name in loads:
        return "load"
    letter, dot, path = name.partition(".")
    if dot and path.startswith(device + "."):
        return {"r": "res", "m": "mos"}.get(letter.lower())
    return None


def shares(values, device="xdut", sources=("rsp", "rsn"), loads=("rterm",), label="noise"):
    """Share of output noise power of each kind, percent."""
    if TOTAL not in values:
        raise MeasureError(f"{label}: no {TOTAL}")
    total = values[TOTAL]
    if not total > 0:
        raise MeasureError(f"{label}: {TOTAL} is zero")
    devices = contributions(values)
    for name in (*sources, *loads):
        if name not in devices:
            raise MeasureError(f"{label}: no noise from {name}")

    power = dict.fromkeys(KINDS, 0.0)
    for name, value in devices.items():
        kind = classify(name, device, sources, loads)
        if kind is None:
            if value > 0:
                raise MeasureError(f"{label}: {name} adds noise but is of no known kind")
            continue
        power[kind] += value ** 2
    for kind in ("res", "mos"):
        if not power[kind] > 0:
            raise MeasureError(f"{label}: no noise from any {kind} device of {device}")

    summed = sum(power.values())
    if abs(summed / total ** 2 - 1) > SUM_TOLERANCE:
        raise MeasureError(f"{label}: the devices add up to {math.sqrt(summed):.6g} V,"
                           f" {TOTAL} is {total:.6g} V")
    return {kind: 100 * power[kind] / total ** 2 for kind in KINDS}


# ---- Command line ------------------------------------------------------------

class Parser(argparse.ArgumentParser):
    """Argument parser whose errors are one line."""

    def error(self, message):
        self.exit(2, f"noise_share: {message}\n")


def build_parser():
    parser = Parser(prog="noise_share.py",
                            description="Shares of output noise power by kind of device")
    parser.add_argument("files", nargs="+",
                        help="ASCII raw files of integrated noise, each as FILE or TAG=FILE")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="folder that file names are relative to")
    parser.add_argument("--device", default="xdut", help="instance of the device")
    parser.add_argument("--source", default="rsp,rsn", help="resistors of the source")
    parser.add_argument("--load", default="rterm", help="resistors of the load")
    return parser


def run(args):
    sources = tuple(name for name in args.source.lower().split(",") if name)
    loads = tuple(name for name in args.load.lower().split(",") if name)
    if not sources or not loads:
        raise MeasureError("--source and --load each name at least one resistor")
    figures = []
    tags = set()
    for entry in args.files:
        tag, equals, name = entry.rpartition("=")
        if equals and not tag:
            raise MeasureError(f"'{entry}': empty tag")
        if tag in tags:
            raise MeasureError(f"tag '{tag}' given twice")
        tags.add(tag)
        values = read_totals(os.path.join(args.dir, name), label=name)
        found = shares(values, args.device.lower(), sources, loads, label=name)
        suffix = f"_{tag}" if tag else ""
        figures += [Figure(f"{kind}{suffix}_pct", found[kind]) for kind in KINDS]
    return figures


def main(argv=None):
    return measure.guarded("noise_share", run, build_parser().parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
