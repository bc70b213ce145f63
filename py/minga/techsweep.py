#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# techsweep.py  gm/ID tables of the SKY130 core transistors
# ------------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
TABLES = ROOT / "build" / "tables"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_LIBRARY = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"

# ---- Sweep grid --------------------------------------------------------------

DEVICES = {
    "nfet_01v8": ("sky130_fd_pr__nfet_01v8", +1),
    "pfet_01v8": ("sky130_fd_pr__pfet_01v8", -1),
}
LENGTHS = np.array([0.15, 0.25, 0.5, 1.0])
VGS = np.round(np.arange(0.0, 1.8 + 1e-9, 0.025), 4)
VDS = np.array([0.3, 0.6, 0.9])
VSB = np.array([0.0, 0.3])
TEMPERATURE = 27
WIDTH = 5.0
DIFFUSION = 0.29

QUANTITIES = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "cdd", "capbd")
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


def instances():
    """Every (L, VDS, VSB) combination, one transistor each, in array order."""
    return [(length, drain, body) for length in LENGTHS for drain in VDS for body in VSB]


def internal(index, model):
    return f"m.x{index}.m{model}"


# ---- Deck --------------------------------------------------------------------

def deck(name):
    # Every combination gets its own transistor and drain and body sources, so
    # one DC sweep of the shared gate covers the whole grid. The kit sets
    # scale=1e-6 in models_global.spice, so W, L, AD and PD are in microns.
    model, sign = DEVICES[name]
    area, perimeter = WIDTH * DIFFUSION, 2 * (WIDTH + DIFFUSION)
    lines = [
        f"{name} gm/ID sweep, tt, {TEMPERATURE} C",
        f".lib {KIT_LIBRARY} tt",
        f".temp {TEMPERATURE}",
        "",
        "vg g 0 0",
    ]
    for index, (length, drain, body) in enumerate(instances()):
        lines += [
            f"vd{index} d{index} 0 {sign * drain:g}",
            f"vb{index} b{index} 0 {-sign * body:g}",
            f"x{index} d{index} g 0 b{index} {model} w={WIDTH:g} l={length:g} nf=1"
            f" ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}",
        ]
    probes = [f"@{internal(index, model)}[{quantity}]"
              for index in range(len(instances())) for quantity in QUANTITIES]
    lines += [""] + [f".save {probe}" for probe in probes]

    # One instance of each length names its bin's overlap capacitances
    first = {}
    for index, (length, _, _) in enumerate(instances()):
        first.setdefault(length, index)
    lines += [
        "",
        ".control",
        "set filetype=ascii",
        f"dc vg 0 {sign * VGS[-1]:g} {sign * (VGS[1] - VGS[0]):g}",
        f"write {name}.raw",
    ]
    for length in LENGTHS:
        lines += [f"echo overlap {length:g}", f"showmod {internal(first[length], model)} : cgso cgdo cgbo"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ---- Output readers ------------------------------------------------------------

def read_raw(path):
    """Vectors of an ASCII rawfile, by name."""
    text = path.read_text()
    header, _, values = text.partition("Values:\n")
    count = int(re.search(r"No\. Variables:\s*(\d+)", header)[1])
    points = int(re.search(r"No\. Points:\s*(\d+)", header)[1])
    names = re.findall(r"^\s+\d+\s+(?:[iv]\()?(\S+?)\)?\s+\S+$", header.split("Variables:\n", 1)[1], re.M)[:count]
    # Each point starts with its bare integer index, and every value is in
    # exponent form, so the indices are dropped by their missing exponent.
    numbers = [float(word.split(",")[0]) for word in values.split() if re.search(r"[eE.]", word)]
    if len(names) != count or len(numbers) != count * points:
        raise RuntimeError(f"{path}: {len(numbers)} values for {count} vectors of {points} points")
    table = np.array(numbers).reshape(points, count)
    return {name: table[:, column] for column, name in enumerate(names)}


def read_overlaps(log):
    """Overlap capacitances (F/m) of each length's bin from the showmod lines."""
    overlaps = {}
    for block in re.split(r"^overlap ", log, flags=re.M)[1:]:
        length = float(block.split()[0])
        values = dict(re.findall(r"^\s+(cg[sdb]o)\s+(\S+)", block, re.M))
        if set(values) != {"cgso", "cgdo", "cgbo"}:
            raise RuntimeError(f"no overlap capacitances in the log for L = {length}")
        overlaps[length] = {key: float(value) for key, value in values.items()}
    if set(overlaps) != set(LENGTHS.tolist()):
        raise RuntimeError("the log lacks the overlap capacitances of some lengths")
    return overlaps


# ---- Table -------------------------------------------------------------------

def run(name):
    TABLES.mkdir(parents=True, exist_ok=True)
    (TABLES / ".spiceinit").write_text(SPICEINIT)
    (TABLES / f"{name}.spice").write_text(deck(name))
    (TABLES / f"{name}.raw").unlink(missing_ok=True)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(TABLES))
    return subprocess.Popen(["ngspice", "-b", f"{name}.spice", "-o", f"{name}.log"], cwd=TABLES,
                            env=environment, stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)


def collect(name, process):
    _, errors = process.communicate()
    log = (TABLES / f"{name}.log").read_text(errors="replace")
    raw = TABLES / f"{name}.raw"
    if process.returncode != 0 or not raw.exists() or re.search(r"^\s*Error|simulation\(s\) aborted", log, re.M):
        raise RuntimeError(f"ngspice failed on {name}.spice, see {TABLES / (name + '.log')}\n{errors}")
    vectors = read_raw(raw)
    if not np.allclose(np.abs(vectors["v-sweep"]), VGS):
        raise RuntimeError(f"{raw}: the gate sweep is not the table's VGS grid")
    overlaps = read_overlaps(log)
    model, _ = DEVICES[name]

    shape = (len(LENGTHS), len(VDS), len(VSB), len(VGS))
    data = {quantity: np.empty(shape) for quantity in QUANTITIES}
    for index, (length, drain, body) in enumerate(instances()):
        position = (np.flatnonzero(LENGTHS == length)[0], np.flatnonzero(VDS == drain)[0],
                    np.flatnonzero(VSB == body)[0])
        for quantity in QUANTITIES:
            data[quantity][position] = vectors[f"@{internal(index, model)}[{quantity}]"]

    # Overlap capacitances
    # BSIM4 reports intrinsic capacitances only, so the overlaps of the bin
    # (cgso, cgdo per metre of width, cgbo per metre of length) are added.
    # The pfet's bias-dependent overlap (cgsl, cgdl) is left out, which put its
    # Cgg 3 % below an AC measurement at |VGS| = |VDS| = 0.9 V, L = 0.15 um.
    width, length = WIDTH * 1e-6, LENGTHS[:, None, None, None] * 1e-6
    cgso = np.array([overlaps[value]["cgso"] for value in LENGTHS])[:, None, None, None] * width
    cgdo = np.array([overlaps[value]["cgdo"] for value in LENGTHS])[:, None, None, None] * width
    cgbo = np.array([overlaps[value]["cgbo"] for value in LENGTHS])[:, None, None, None] * length

    # Table arrays, indexed [L, VDS, VSB, VGS], in A, S, F and V, with W in um
    # and ID_W in A/um
    table = {
        "L": LENGTHS, "VGS": VGS, "VDS": VDS, "VSB": VSB, "W": np.array(WIDTH),
        "TEMP": np.array(TEMPERATURE),
        "ID": np.abs(data["id"]),
        "GM": data["gm"],
        "GDS": data["gds"],
        "GMB": data["gmbs"],
        "VTH": np.abs(data["vth"]),
        "VDSAT": np.abs(data["vdsat"]),
        "CGG": data["cgg"] + cgso + cgdo + cgbo,
        "CGS": -data["cgs"] + cgso,
        "CGD": -data["cgd"] + cgdo,
        "CDB": data["capbd"],
        "CDD": data["cdd"] + cgdo + data["capbd"],
    }
    table["GM_ID"] = table["GM"] / np.maximum(table["ID"], 1e-18)
    table["GM_GDS"] = table["GM"] / table["GDS"]
    table["ID_W"] = table["ID"] / WIDTH
    table["FT"] = table["GM"] / (2 * np.pi * table["CGG"])
    np.savez(TABLES / f"{name}.npz", **table)
    return table


def main():
    processes = {name: run(name) for name in DEVICES}
    tables = {name: collect(name, process) for name, process in processes.items()}
    for name, table in tables.items():
        at = (0, 2, 0, int(np.flatnonzero(np.isclose(VGS, 0.9))[0]))
        print(f"{name}: W {WIDTH:g} um, L {LENGTHS[0]:g} um, |VGS| = |VDS| = 0.9 V: "
              f"ID {table['ID'][at] * 1e3:.3f} mA, gm/ID {table['GM_ID'][at]:.2f} /V, "
              f"fT {table['FT'][at] / 1e9:.1f} GHz -> {TABLES / (name + '.npz')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
