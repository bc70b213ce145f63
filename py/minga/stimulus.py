# ------------------------------------------------------------------------------
# stimulus.py  PRBS PWL sources for the Minga testbenches
# ------------------------------------------------------------------------------
"""Write the differential NRZ sources that the benches include.

Each file holds two PWL voltage sources (sp, sn) about the input common mode.
The bench puts 50 ohm in series with each, so the pair is a 100 ohm source.
"""

import argparse
import sys
from pathlib import Path

UI = 800e-12
EDGE = 60e-12
COMMON_MODE = 1.0
START = 2e-9                     # zero differential before this time
SEED = 0x7F                      # LFSR state, x^7 + x^6 + 1
SEED15 = 0x7FFF                  # LFSR state, x^15 + x^14 + 1

# ---- Profiles -----------------------------------------------------------------
# name: (stop time, [(from time, amplitude in Vpp)])
PROFILES = {
    "prbs7_8mv":    (0.6e-6,  [(0.0, 0.008)]),
    "prbs7_20mv":   (0.6e-6,  [(0.0, 0.020)]),
    "prbs7_200mv":  (0.6e-6,  [(0.0, 0.200)]),
    # 20 mVpp is held to 0.85 us and again for 0.7 us after the step down, so
    # that the level before the step up and the final one are both regulated
    "prbs7_step":   (2.05e-6, [(0.0, 0.020), (0.85e-6, 0.200), (1.35e-6, 0.020)]),
    "prbs7_loop_8mv":   (4.7e-6, [(0.0, 0.008)]),
    "prbs7_loop_200mv": (3.5e-6, [(0.0, 0.200)]),
    "prbs7_reenable":   (1.4e-6, [(0.0, 0.200), (0.7e-6, 0.008)]),
    "toggle_8mv":       (0.6e-6, [(0.0, 0.008)]),
    "runs_8mv":         (0.6e-6, [(0.0, 0.008)]),
    "prbs15_8mv":       (1.2e-6, [(0.0, 0.008)]),
    "prbs15_200mv":     (1.2e-6, [(0.0, 0.200)]),
    "prbs15_late_8mv":  (1.2e-6, [(0.0, 0.008)]),
    "prbs7_idle_20mv":  (1.6e-6, [(0.0, 0.020)]),
    "prbs7_idle_200mv": (1.6e-6, [(0.0, 0.200)]),
}

# Data other than PRBS-7, at both ends of a 1.25 Gb/s link's spectrum
RUN_BITS = 15
PATTERNS = {
    "toggle_8mv":   "toggle",
    "runs_8mv":     "runs",
    "prbs15_8mv":   "prbs15",
    "prbs15_200mv": "prbs15",
    "prbs15_late_8mv": "prbs15_late",
}

# PRBS-15 begun this many bits before its seed, so that the sparse stretch that
# follows the seed (17 ones in 100 bits, 79 in 250) falls in the last 250 bits
# of a 1.2 us run
LATE_BITS = 1250

# Data that starts late, after idle inputs at the common mode
DATA_STARTS = {
    "prbs7_idle_20mv":  1.0e-6,
    "prbs7_idle_200mv": 1.0e-6,
}


def prbs7(count, seed=SEED):
    state = seed & 0x7F
    if state == 0:
        raise ValueError("PRBS-7 seed must be non-zero")
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits.append(state & 1)
        state = ((state << 1) | new) & 0x7F
    return bits


def prbs15(count, seed=SEED15):
    state = seed & 0x7FFF
    if state == 0:
        raise ValueError("PRBS-15 seed must be non-zero")
    bits = []
    for _ in range(count):
        new = ((state >> 14) ^ (state >> 13)) & 1
        bits.append(state & 1)
        state = ((state << 1) | new) & 0x7FFF
    return bits


def pattern_bits(kind, count):
    """Bits of the named pattern: PRBS-7, PRBS-15 from its seed or begun late, 1010 toggling,
    or runs of 15 equal bits.

    The runs alternate with six toggling bits, so the last 127 bits still hold
    enough crossings for the bit grid.
    """
    if kind == "prbs7":
        return prbs7(count)
    if kind == "prbs15":
        return prbs15(count)
    if kind == "prbs15_late":
        period = prbs15(2 ** 15 - 1)
        start = len(period) - LATE_BITS
        return [period[(start + index) % len(period)] for index in range(count)]
    if kind == "toggle":
        return [(index + 1) % 2 for index in range(count)]
    if kind == "runs":
        block = [1] * RUN_BITS + [0, 1] * 3 + [0] * RUN_BITS + [1, 0] * 3
        return [block[index % len(block)] for index in range(count)]
    raise ValueError(f"unknown pattern {kind}")


def amplitude_at(time, steps):
    level = steps[0][1]
    for start, value in steps:
        if time >= start:
            level = value
    return level


def differential_points(stop, steps, kind="prbs7", data_start=START):
    """Corner points (t, vdiff) of the NRZ waveform with linear edges."""
    count = int((stop - data_start) / UI) + 2
    bits = pattern_bits(kind, count)
    points = [(0.0, 0.0), (data_start, 0.0)]
    level = 0.0
    for index, bit in enumerate(bits):
        edge = data_start + index * UI
        if edge > stop:
            break
        amplitude = amplitude_at(edge, steps)
        target = (amplitude / 2) if bit else (-amplitude / 2)
        if target != level:
            if edge > points[-1][0]:
                points.append((edge, level))
            points.append((edge + EDGE, target))
            level = target
    points.append((stop, level))
    return points


def source_lines(name, node, points, sign):
    body = []
    for time, vdiff in points:
        body.append(f"{time:.5e} {COMMON_MODE + sign * vdiff / 2:.6f}")
    lines = [f"{name} {node} 0 PWL("]
    for index in range(0, len(body), 4):
        lines.append("+ " + "  ".join(body[index:index + 4]))
    lines.append("+ )")
    return lines


def write_profile(name, folder):
    stop, steps = PROFILES[name]
    return write_source(Path(folder) / f"{name}.inc", stop, steps, PATTERNS.get(name, "prbs7"),
                        DATA_STARTS.get(name, START))


def write_source(path, stop, steps, kind="prbs7", data_start=START):
    """Sources of any pattern and amplitude steps, written to path."""
    path = Path(path)
    name = path.stem
    points = differential_points(stop, steps, kind, data_start)
    what = {"prbs7": f"PRBS-7 seed {SEED:#04x}", "prbs15": f"PRBS-15 seed {SEED15:#06x}",
            "prbs15_late": f"PRBS-15 seed {SEED15:#06x} begun {LATE_BITS} bits before the seed",
            "toggle": "1010 toggling", "runs": f"runs of {RUN_BITS} equal bits between toggles"}[kind]
    text = [f"* {name}.inc  generated by py/minga/stimulus.py, do not edit",
            f"* {what}, UI {UI * 1e12:.0f} ps, edges {EDGE * 1e12:.0f} ps,"
            f" common mode {COMMON_MODE} V"]
    # Times of the first data edge and of the level changes, for the decks that measure from them
    if data_start != START:
        text.append(f".param t_data = {data_start * 1e9:.6g}n")
    text += [f".param t_level{index} = {start * 1e9:.6g}n" for index, (start, _) in enumerate(steps[1:], 1)]
    text += source_lines("Vsrcp", "sp", points, +1)
    text += source_lines("Vsrcn", "sn", points, -1)
    path.write_text("\n".join(text) + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="benches/stim")
    parser.add_argument("names", nargs="*", default=sorted(PROFILES))
    args = parser.parse_args(argv)
    Path(args.out).mkdir(parents=True, exist_ok=True)
    for name in args.names:
        if name not in PROFILES:
            sys.exit(f"stimulus: unknown profile {name}")
        write_profile(name, args.out)


if __name__ == "__main__":
    main()
