#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# sizing.py  Device sizes of the Minga chain by gm/ID look-up
# ------------------------------------------------------------------------------
import math
import re
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
TABLES = ROOT / "build" / "tables"
CELLS = ROOT / "cells"
TECHSWEEP = Path(__file__).resolve().parent / "techsweep.py"

# ---- Budgets -----------------------------------------------------------------

VDD = 1.8
TEMPERATURE = 27.0
INPUT_COMMON_MODE = 1.0
VGA_TAIL = 2.0e-3
PA_TAIL = 1.5e-3
OUTBUF_TAIL = 7.0e-3
LOOPS_CURRENT = 1.5e-3
BIAS_CURRENT = 0.5e-3

VGA_GAIN_DB = 10.0
PA_GAIN_DB = 9.5
OUTBUF_GAIN_DB = -2.0
CHAIN_GAIN_DB = 36.0
POLE_TARGET = 2.5e9
CEILING_TARGET = 1.8 * 0.250
PA_DROP_LIMIT = 0.35
VGA_EXCURSION_LIMIT = 0.35

TERMINATION = 100.0
PIN_LOAD = 100e-15
WIRE = 20e-15

# ---- Kit figures -------------------------------------------------------------

# res_high_po as modelled in continuous/models_resistors.spice: one head of
# 345.83 ohm um over the whole resistor, body 325 ohm/sq over l + 0.247 um,
# poly-to-substrate capacitance split between the two ends.
SHEET = 325.0
HEAD = 345.83
HEAD_WIDENING = 0.1558
BODY_EXTENSION = 0.247
WIDTH_LOSS = 0.001
POLY_CAP = 0.106e-15
POLY_CAP_EXTENSION = 2.08
RESISTOR_TC1, RESISTOR_TC2, RESISTOR_TNOM = 0.514e-3, 1.22e-6, 30.0
RESISTOR_MIN_LENGTH = 1.5
FINGER_MAX = 5.0
TAIL_MARGIN = 0.05

# Pairs are read at VDS = 0.6 V, a little below where they sit, so ro and the
# stage gains come out slightly low.
PAIR_VDS = 0.6

# ---- Slow hot derating ---------------------------------------------------------

# The tables are tt at 27 C. The constant-gm tails hold gm * RL, so a stage
# keeps its gain at ss_hot while RL follows the high sheet (370 ohm/sq) and
# the body's temperature coefficient at 85 C. Device and wire capacitance are
# taken 10 % higher. The OUTBUF pole is set by the termination and is derated
# by capacitance only.
RES_DERATE = 370.0 / SHEET * (1 + RESISTOR_TC1 * (85 - RESISTOR_TNOM) + RESISTOR_TC2 * (85 - RESISTOR_TNOM) ** 2)
CAP_DERATE = 1.10


# ---- Tables ------------------------------------------------------------------

class Table:
    def __init__(self, name):
        self.name = name
        with np.load(TABLES / f"{name}.npz") as data:
            self.data = {key: data[key] for key in data.files}
        self.width = float(self.data["W"])

    def curve(self, quantity, length, vds, vsb):
        """One quantity against VGS at a grid length, interpolated in VDS and VSB."""
        grid = self.data["L"]
        if not np.any(np.isclose(grid, length)):
            raise ValueError(f"{self.name}: L = {length} um is not in the table ({grid.tolist()})")
        if quantity == "VGS":
            return self.data["VGS"]
        values = self.data[quantity][int(np.argmin(abs(grid - length)))]
        values = np.array([np.interp(vds, self.data["VDS"], values[:, column, point])
                           for column in range(len(self.data["VSB"])) for point in range(len(self.data["VGS"]))])
        values = values.reshape(len(self.data["VSB"]), len(self.data["VGS"]))
        vsb = min(max(vsb, self.data["VSB"][0]), self.data["VSB"][-1])
        return np.array([np.interp(vsb, self.data["VSB"], values[:, point]) for point in range(values.shape[1])])

    def lookup(self, key, value, length, vds, vsb, quantities):
        """Quantities where the key (GM_ID or ID_W) reaches value, above the gm/ID peak."""
        key_curve = self.curve(key, length, vds, vsb)
        start = int(np.argmax(self.curve("GM_ID", length, vds, vsb)))
        key_curve = key_curve[start:]
        if key == "GM_ID":
            key_curve = -np.minimum.accumulate(key_curve)
            value = -value
        else:
            key_curve = np.maximum.accumulate(key_curve)
        if not key_curve[0] <= value <= key_curve[-1]:
            raise ValueError(f"{self.name}: {key} = {abs(value):.4g} is outside the table at L = {length} um")
        return {quantity: float(np.interp(value, key_curve, self.curve(quantity, length, vds, vsb)[start:]))
                for quantity in quantities}


# ---- Devices -----------------------------------------------------------------

@dataclass
class Transistor:
    name: str
    width: float
    length: float
    fingers: int
    current: float
    gm_id: float
    gm: float
    gds: float
    cgg: float
    cgd: float
    cdb: float
    vgs: float
    vdsat: float
    reason: str


@dataclass
class Resistor:
    name: str
    width: float
    length: float
    copies: int
    resistance: float
    end_capacitance: float
    current: float
    reason: str


def fingers_for(width):
    count = max(1, math.ceil(width / FINGER_MAX))
    return count + count % 2 if count > 1 else 1


def transistor(table, name, current, length, vds, vsb, reason, gm_id=None, width=None):
    """A device from its current and either its gm/ID or its width."""
    quantities = ("GM_ID", "ID_W", "GM_GDS", "CGG", "CGD", "CDB", "VGS", "VDSAT")
    if gm_id is not None:
        point = table.lookup("GM_ID", gm_id, length, vds, vsb, quantities)
        width = current / point["ID_W"]
    else:
        point = table.lookup("ID_W", current / width, length, vds, vsb, quantities)
    fingers = fingers_for(width)
    width = round(width / fingers, 2) * fingers
    scale = width / table.width

    # Drains shared between finger pairs halve the drain junction
    drain_share = 1.0 if fingers == 1 else 0.5
    gm = point["GM_ID"] * current
    return Transistor(name, width, length, fingers, current, point["GM_ID"], gm, gm / point["GM_GDS"],
                      point["CGG"] * scale, point["CGD"] * scale, point["CDB"] * scale * drain_share,
                      point["VGS"], point["VDSAT"], reason)


def source_voltage(table, gate, gm_id, length, vds):
    """Common source node of a pair whose gates sit at gate, with body effect."""
    # The tables stop at VSB = 0.3 V, so a higher source reads its VGS there
    # and the result is a little low.
    source = 0.0
    for _ in range(8):
        vgs = table.lookup("GM_ID", gm_id, length, vds, source, ("VGS",))["VGS"]
        source = max(gate - vgs, 0.0)
    return source


def tail(table, name, current, length, headroom, reason):
    """Lowest gm/ID from 6 to 16 whose Vdsat fits the headroom, for mirror accuracy."""
    for gm_id in np.arange(6.0, 16.01, 0.5):
        device = transistor(table, name, current, length, max(headroom, 0.3), 0.0, "", gm_id=gm_id)
        if device.vdsat <= headroom - TAIL_MARGIN:
            device.reason = f"{reason}, Vdsat {device.vdsat:.2f} V of {headroom:.2f} V"
            return device
    device.reason = f"{reason}, Vdsat {device.vdsat:.2f} V exceeds {headroom:.2f} V less {TAIL_MARGIN * 1e3:.0f} mV"
    return device


def resistance(length, width, copies):
    drift = 1 + RESISTOR_TC1 * (TEMPERATURE - RESISTOR_TNOM) + RESISTOR_TC2 * (TEMPERATURE - RESISTOR_TNOM) ** 2
    one = HEAD / (width - WIDTH_LOSS + HEAD_WIDENING) + SHEET * drift * (length + BODY_EXTENSION) / (width - WIDTH_LOSS)
    return one / copies


def resistor(name, target, current, reason, width=1.41):
    """Fewest parallel copies of a res_high_po that keep each body long enough."""
    for copies in range(1, 21):
        head = HEAD / (width - WIDTH_LOSS + HEAD_WIDENING)
        length = (target * copies - head) * (width - WIDTH_LOSS) / SHEET - BODY_EXTENSION
        if length >= RESISTOR_MIN_LENGTH:
            break
    length = round(length, 2)
    value = resistance(length, width, copies)
    end_capacitance = copies * POLY_CAP * (width - WIDTH_LOSS) * (length + POLY_CAP_EXTENSION) / 2
    return Resistor(name, width, length, copies, value, end_capacitance, current,
                    f"{value:.0f} ohm, {reason}")


# ---- Cells as built ------------------------------------------------------------

# One side of each sized device, by stage
BUILT_AS = {
    "VGA":    ("minga_vga",    {"T1 input pair": "XT1p", "T2 steering pair": "XT2p",
                                "T3 shunt pair": "XT3p", "RL": "XRLp", "tail": "XMT"}),
    "PA":     ("minga_post",   {"M1/M2 pair": "XM1", "RL": "XRLp", "M3 tail": "XMT"}),
    "OUTBUF": ("minga_outbuf", {"M1/M2 pair": "XM1", "RL": "XRLp1", "M3 tail": "XMT"}),
}

# Sizes within 1 % count as built, as in the LVS comparison.
SIZE_TOLERANCE = 0.01


@dataclass
class Built:
    name: str
    model: str
    nodes: list
    width: float
    length: float
    fingers: int
    reason: str


def cards(text):
    """Instance cards with continuations joined, each with the note above it and its $ remarks."""
    found, note = [], []
    for line in text.splitlines():
        body, remark = [part.strip() for part in (re.split(r"\s\$\s*", line, maxsplit=1) + [""])[:2]]
        if not body:
            note = []
        elif body.startswith("*"):
            words = body.lstrip("*").strip()
            note = [] if not words or words.startswith("--") else note + [words]
        elif body.startswith("+") and found:
            found[-1][0].append(body[1:])
            found[-1][2].extend([remark] if remark else [])
        else:
            found.append(([body], " ".join(note), [remark] if remark else []))
            note = []
    return [(" ".join(parts).split(), above, " ".join(remarks)) for parts, above, remarks in found]


def read_cell(text):
    """Kit devices of a cell netlist by instance name.

    A resistor's width comes from its model name (res_high_po_5p73 is 5.73 um)
    and its fingers count the copies in parallel between the same two nodes.
    The reason is the note above the device, or else the remark beside it.
    """
    devices = {}
    for words, note, remark in cards(text):
        values = dict(word.lower().split("=", 1) for word in words if "=" in word)
        names = [word for word in words if "=" not in word]
        if not names[0].upper().startswith("X") or not names[-1].startswith("sky130_fd_pr__"):
            continue
        model = names[-1]
        fixed = re.search(r"_(\d+)p(\d+)$", model)
        width = float(f"{fixed[1]}.{fixed[2]}") if fixed else float(values["w"])
        devices[names[0]] = Built(names[0], model, names[1:-1], width, float(values["l"]),
                                  int(values.get("nf", 1)), (note or remark).rstrip("."))
    for device in devices.values():
        if "__res_" in device.model:
            device.fingers = sum(other.model == device.model and other.length == device.length
                                 and set(other.nodes[:2]) == set(device.nodes[:2])
                                 for other in devices.values())
    return devices


def built_devices(stage):
    """The built device beside each sized one of a stage, by the sized name."""
    cell, instances = BUILT_AS[stage.name]
    devices = read_cell((CELLS / f"{cell}.spice").read_text())
    missing = [instance for instance in instances.values() if instance not in devices]
    if missing:
        raise SystemExit(f"sizing: {cell} has no {', '.join(missing)}")
    return {device.name: devices[instances[device.name]] for device in stage.devices}


def sizes(device):
    count = device.copies if isinstance(device, Resistor) else device.fingers
    return device.width, device.length, count


def departures(device, built):
    """Which of W, L and nf of the built device differ from the sized one."""
    width, length, count = sizes(device)
    return (abs(built.width - width) > SIZE_TOLERANCE * width,
            abs(built.length - length) > SIZE_TOLERANCE * length,
            built.fingers != count)


# ---- Circuit relations ---------------------------------------------------------

def parallel(*resistances):
    return 1 / sum(1 / value for value in resistances)


def decibels(ratio):
    return 20 * math.log10(ratio)


def ratio(decibel):
    return 10 ** (decibel / 20)


def pole(resistance, capacitance):
    return 1 / (2 * math.pi * resistance * capacitance)


def input_capacitance(pair, gain):
    """Cgg counts Cgd once; a differential stage of gain A adds Cgd times A."""
    return pair.cgg + pair.cgd * gain


def cascade_bandwidth(poles):
    """The -3 dB frequency of real poles in cascade, by bisection."""
    low, high = 0.0, min(poles)
    for _ in range(60):
        middle = (low + high) / 2
        loss = sum(math.log10(1 + (middle / one) ** 2) for one in poles)
        low, high = (middle, high) if loss < math.log10(2) else (low, middle)
    return low


@dataclass
class Stage:
    name: str
    devices: list
    gain: float
    resistance: float
    own_capacitance: float
    output_common_mode: float
    derate: float
    notes: list
    next_input: float = 0.0
    load: str = ""

    @property
    def capacitance(self):
        return self.own_capacitance + self.next_input

    @property
    def pole(self):
        return pole(self.resistance, self.capacitance)

    @property
    def pole_ss_hot(self):
        return self.pole / self.derate

    @property
    def input_capacitance(self):
        return input_capacitance(self.devices[0], self.gain)


# ---- VGA ---------------------------------------------------------------------

def vga(nfet):
    current = VGA_TAIL / 2
    source = source_voltage(nfet, INPUT_COMMON_MODE, 10.0, 0.15, PAIR_VDS)
    input_pair = transistor(nfet, "T1 input pair", current, 0.15, PAIR_VDS, source,
                            "gm/ID 10 for compression at 200 mVpp", gm_id=10.0)
    steering = transistor(nfet, "T2 steering pair", current, 0.15, PAIR_VDS, 0.3,
                          "all of T1's current at maximum gain", gm_id=10.0)
    shunt = transistor(nfet, "T3 shunt pair", current / 2, 0.15, PAIR_VDS, 0.3,
                       "as T2, equal split at the midpoint", width=steering.width)
    mirror = tail(nfet, "tail", VGA_TAIL, 0.5, source, "constant-gm mirror")

    # Cascode output of T2 over T1, with T3 off at maximum gain
    ro1, ro2 = 1 / input_pair.gds, 1 / steering.gds
    cascode = ro1 + ro2 + steering.gm * ro1 * ro2
    target = ratio(VGA_GAIN_DB)
    load = resistor("RL", 1 / (input_pair.gm / target - 1 / cascode), current,
                    f"gain {VGA_GAIN_DB:+.1f} dB at maximum")

    output = parallel(load.resistance, cascode)
    gain = input_pair.gm * output
    capacitance = steering.cdb + steering.cgd + load.end_capacitance + WIRE

    # Node x: T1's drain, T2's and T3's sources
    node_x = (input_pair.cdb + input_pair.cgd + steering.cgg - steering.cgd + steering.cdb
              + shunt.cgg - shunt.cgd + shunt.cdb)
    headroom = ", ".join(f"{value:.0f}: {source_voltage(nfet, INPUT_COMMON_MODE, value, 0.15, PAIR_VDS):.2f} V"
                         for value in (12.0, 14.0, 16.0))
    notes = [f"T1 VGS {input_pair.vgs:.2f} V at {INPUT_COMMON_MODE:.1f} V input common mode "
             f"leaves {source:.2f} V for the tail",
             f"tail headroom at T1 gm/ID {headroom}",
             f"node x pole {pole(1 / steering.gm, node_x) / 1e9:.1f} GHz ({node_x * 1e15:.0f} fF on 1/gm of T2)",
             f"output common-mode rise to minimum gain {current * load.resistance:.2f} V "
             f"(budget <= {VGA_EXCURSION_LIMIT:.2f} V)"]
    return Stage("VGA", [input_pair, steering, shunt, load, mirror], gain, output, capacitance,
                 VDD - current * load.resistance, RES_DERATE * CAP_DERATE, notes)


# ---- Post amplifier ----------------------------------------------------------

def post_amplifier(nfet, gate, gm_id):
    current = PA_TAIL / 2
    source = source_voltage(nfet, gate, gm_id, 0.15, PAIR_VDS)
    pair = transistor(nfet, "M1/M2 pair", current, 0.15, PAIR_VDS, source, "", gm_id=gm_id)
    target = ratio(PA_GAIN_DB)

    # gm (RL || ro) = A gives the load conductance
    load = resistor("RL", 1 / (pair.gm / target - pair.gds), current, f"gain {PA_GAIN_DB:+.1f} dB with ro")
    mirror = tail(nfet, "M3 tail", PA_TAIL, 0.5, source, "constant-gm mirror")

    output = parallel(load.resistance, 1 / pair.gds)
    gain = pair.gm * output
    capacitance = pair.cdb + pair.cgd + load.end_capacitance + WIRE
    drop = current * load.resistance
    notes = [f"load drop {drop:.2f} V (budget <= {PA_DROP_LIMIT:.2f} V), "
             f"input common mode {gate:.2f} V at maximum gain"]
    return Stage("PA", [pair, load, mirror], gain, output, capacitance, VDD - drop,
                 RES_DERATE * CAP_DERATE, notes)


# ---- OUTBUF ------------------------------------------------------------------

def outbuf(nfet, gate):
    current = OUTBUF_TAIL / 2
    half_termination = TERMINATION / 2
    load = resistor("RL", 150.0, current, "ceiling and output common mode")
    target = ratio(OUTBUF_GAIN_DB)

    # Gain sets gm, and gds comes back from the device chosen
    gds, source = 0.0, 0.3
    for _ in range(6):
        gm = target * (1 / load.resistance + 1 / half_termination + gds)
        source = source_voltage(nfet, gate, gm / current, 0.15, PAIR_VDS)
        pair = transistor(nfet, "M1/M2 pair", current, 0.15, PAIR_VDS, source, "", gm_id=gm / current)
        gds = pair.gds
    pair.reason = f"gain {OUTBUF_GAIN_DB:+.1f} dB into RL || 50 ohm"
    mirror = tail(nfet, "M3 tail", OUTBUF_TAIL, 0.5, source, "ibias copy")

    output = parallel(load.resistance, half_termination, 1 / pair.gds)
    capacitance = PIN_LOAD + pair.cdb + pair.cgd + load.end_capacitance + WIRE
    ceiling = 2 * OUTBUF_TAIL * parallel(load.resistance, half_termination)
    notes = [f"ceiling {ceiling * 1e3:.0f} mVpp (target >= {CEILING_TARGET * 1e3:.0f}) with the tail fully steered",
             f"output common mode {VDD - current * load.resistance:.2f} V, input {gate:.2f} V"]
    return Stage("OUTBUF", [pair, load, mirror], pair.gm * output, output, capacitance,
                 VDD - current * load.resistance, CAP_DERATE, notes, load="100 fF pin")


# ---- Report ------------------------------------------------------------------

def built_columns(device, built):
    """Built W, L and nf, each marked where it departs from the sized value."""
    flags = departures(device, built)
    marks = ["*" if departs else " " for departs in flags]
    return (f"{built.width:>8.2f}{marks[0]} {built.length:>5.2f}{marks[1]} {built.fingers:>3}{marks[2]}",
            any(flags))


def device_rows(devices, built):
    header = (f"  {'device':<18} {'W um':>7} {'L um':>6} {'nf':>3} {'built W':>9} {'L':>6} {'nf':>4} "
              f"{'ID mA':>6} {'gm/ID':>6} {'gm mS':>6} {'gds uS':>7} {'Cgg fF':>7}  reason")
    lines = [header, "  " + "-" * 98]
    for device in devices:
        columns, departed = built_columns(device, built[device.name])
        reason = device.reason
        if departed:
            reason += f"; built: {built[device.name].reason or 'no reason in the cell'}"
        if isinstance(device, Resistor):
            lines.append(f"  {device.name + ' _' + f'{device.width:.2f}'.replace('.', 'p'):<18} "
                         f"{device.width:>7.2f} {device.length:>6.2f} {device.copies:>3} {columns} "
                         f"{device.current * 1e3:>6.2f} {'-':>6} {'-':>6} {'-':>7} {'-':>7}  {reason}")
        else:
            lines.append(f"  {device.name:<18} {device.width:>7.2f} {device.length:>6.2f} {device.fingers:>3} "
                         f"{columns} {device.current * 1e3:>6.2f} {device.gm_id:>6.1f} {device.gm * 1e3:>6.2f} "
                         f"{device.gds * 1e6:>7.0f} {device.cgg * 1e15:>7.1f}  {reason}")
    return lines


def main():
    if not all((TABLES / f"{name}.npz").exists() for name in ("nfet_01v8", "pfet_01v8")):
        subprocess.run([sys.executable, str(TECHSWEEP)], check=True)
    nfet = Table("nfet_01v8")

    # Post amplifier gm/ID
    # The lowest gm/ID from 10 up that keeps the load drop in budget and PA3's
    # pole on target with OUTBUF's input on it.
    amplifier = vga(nfet)
    for gm_id in np.arange(10.0, 14.01, 0.5):
        post = post_amplifier(nfet, amplifier.output_common_mode, gm_id)
        buffer = outbuf(nfet, post.output_common_mode)
        post.next_input = buffer.input_capacitance
        if post.output_common_mode >= VDD - PA_DROP_LIMIT and post.pole_ss_hot >= POLE_TARGET:
            post.devices[0].reason = f"gm/ID {gm_id:.1f}, lowest from 10 meeting drop and PA3 pole"
            break
    else:
        post.devices[0].reason = f"gm/ID {gm_id:.1f}, none up to it meets drop and PA3 pole"

    # Stage loads
    amplifier.next_input, amplifier.load = post.input_capacitance, "PA1 input"
    inner = replace(post, next_input=post.input_capacitance, load="PA input")
    post.load = "OUTBUF input"

    print("Minga chain sizing from the nfet_01v8 tables (tt, 27 C), sizes per side")
    print("Resistor rows give one res_high_po body (W, L) and its parallel copies (nf), each its own")
    print("instance, because the kit's fixed-width resistors ignore m= and mult=.")
    print(f"The built columns are read from cells/. A * marks a W or L more than {SIZE_TOLERANCE * 100:.0f} % from the")
    print("script's, or another count of fingers or copies, and the reason after 'built:' is the cell's")
    print("comment on that device. Gains and poles follow the script's sizes.")
    print()
    for title, stage in (("VGA", amplifier), ("PA1 to PA3 (identical, sized for PA3's load)", post),
                         ("OUTBUF", buffer)):
        print(f"---- {title} " + "-" * (74 - len(title)))
        print("\n".join(device_rows(stage.devices, built_devices(stage))))
        for note in stage.notes:
            print(f"  {note}")
        print()

    # Derived figures
    stages = {"VGA": amplifier, "PA1": inner, "PA2": inner, "PA3": post, "OUTBUF": buffer}
    print("---- Derived figures " + "-" * 59)
    print(f"  {'stage':<8} {'gain dB':>8} {'Rout ohm':>9} {'Cload fF':>9} {'pole tt':>8} "
          f"{'ss_hot':>7} {'target':>7}  load")
    for name, stage in stages.items():
        flag = "" if stage.pole_ss_hot >= POLE_TARGET else ", short of target"
        print(f"  {name:<8} {decibels(stage.gain):>8.2f} {stage.resistance:>9.0f} {stage.capacitance * 1e15:>9.1f} "
              f"{stage.pole / 1e9:>7.2f}G {stage.pole_ss_hot / 1e9:>6.2f}G {POLE_TARGET / 1e9:>6.2f}G"
              f"  {stage.load}{flag}")
    print()

    chain = sum(decibels(stage.gain) for stage in stages.values())
    bandwidth = cascade_bandwidth([stage.pole for stage in stages.values()])
    bandwidth_ss_hot = cascade_bandwidth([stage.pole_ss_hot for stage in stages.values()])
    supply = {"VGA": VGA_TAIL, "PA x 3": 3 * PA_TAIL, "OUTBUF": OUTBUF_TAIL,
              "loops (budget)": LOOPS_CURRENT, "bias (budget)": BIAS_CURRENT}
    print(f"  chain gain at maximum   {chain:6.2f} dB (target >= {CHAIN_GAIN_DB:.0f} dB typical)")
    print(f"  chain bandwidth         {bandwidth / 1e9:6.2f} GHz tt, {bandwidth_ss_hot / 1e9:.2f} GHz ss_hot estimate")
    print(f"  supply current          {sum(supply.values()) * 1e3:6.2f} mA ("
          + ", ".join(f"{name} {value * 1e3:.1f}" for name, value in supply.items()) + ")")
    print(f"  ss_hot derating         RL x {RES_DERATE:.3f}, C x {CAP_DERATE:.2f}, "
          f"pole x {1 / (RES_DERATE * CAP_DERATE):.2f} (OUTBUF x {1 / CAP_DERATE:.2f})")
    print(f"  input capacitance       PA {post.input_capacitance * 1e15:.1f} fF, "
          f"OUTBUF {buffer.input_capacitance * 1e15:.1f} fF (Cgg + Cgd x gain)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
