# ------------------------------------------------------------------------------
# plots.py  Datasheet plots from the typical and curve runs
# ------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from minga import measure  # noqa: E402

LEVELS = (("acquire_8mv", "8 mVpp"), ("acquire_200mv", "200 mVpp"))
GAIN_CORNERS = ("tt", "ss_cold", "ff_hot")
AC_CORNERS = ("tt", "ss_hot")
AC_NETLISTS = ("extracted", "schematic")
SUPPLY_CORNERS = ("tt", "ss_cold", "ff_hot")
SUPPLY_PLACES = (("1.0", "maximum gain", "-"), ("0.5", "mid gain", "--"))
DPI = 80


# ---- Run folders ---------------------------------------------------------------

def netlist(folder):
    """extracted core or schematic, from the cells that signoff gave the run."""
    cells = (Path(folder) / "cells.spice").read_text()
    return "extracted core" if "extracted by the project" in cells else "schematic"


def netlists(folders):
    found = sorted({netlist(folder) for folder in folders})
    return " and ".join(found)


def load(runs, bench):
    folder = Path(runs) / bench / "tt"
    table = measure.read_table(folder / "acquire.dat")
    return folder, table.column("time"), table.column("vout"), table.column("vc")


def frame(axes, xlim, ylim, xlabel, ylabel, title):
    axes.set_xlim(*xlim)
    axes.set_ylim(*ylim)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.grid(which="both", alpha=0.3)


def save(figure, path, stamp, bottom):
    figure.subplots_adjust(bottom=bottom)
    figure.text(0.01, 0.01, f"py/minga/plots.py from {stamp}", fontsize=7)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


# ---- Acquisition ---------------------------------------------------------------

def acquisition(runs, out):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    folders = []
    for bench, label in LEVELS:
        folder, time, vout, vc = load(runs, bench)
        folders.append(folder)
        grid = measure.fit_grid(time, vout, time[-1], measure.UI_PS * 1e-12)
        env_time, env = measure.envelope(time, vout, grid)
        top.plot(env_time * 1e9, env, label=label)
        bottom.plot(time * 1e9, vc, label=label)
    top.axhspan(200 / 10 ** (1.5 / 20), 200 * 10 ** (1.5 / 20), color="0.9")
    top.set_ylabel("envelope (mVpp)")
    top.legend(loc="upper right")
    bottom.set_ylabel("vc (V)")
    bottom.set_xlabel("time (ns)")
    figure.suptitle("Acquisition from power-down, en rising at 2 ns, PRBS-7")
    stamp = f"acquire_8mv and acquire_200mv at tt (make typical), {netlists(folders)}"
    save(figure, out / "acquisition.png", stamp, 0.14)


def eye(runs, out):
    """Traces of two UI each, one starting at every bit centre of the last 127 bits."""
    folder, time, vout, _ = load(runs, "acquire_8mv")
    ui = measure.UI_PS * 1e-12
    grid = measure.fit_grid(time, vout, time[-1], ui)
    span = np.linspace(0.0, 2 * ui, 161)
    starts = measure.bit_centres(grid.phase, ui, grid.start, grid.stop - 2 * ui)
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for start in starts:
        axes.plot(span / ui, np.interp(start + span, time, vout) * 1e3, color="C0",
                  linewidth=0.6, alpha=0.3)
    axes.set_xlim(0, 2)
    axes.set_xlabel("time from a bit centre (UI)")
    axes.set_ylabel("vout (mV)")
    axes.set_title("Eye after acquisition, 8 mVpp PRBS-7, last 127 bits")
    save(figure, out / "eye_8mv.png", f"acquire_8mv at tt (make typical), {netlist(folder)}", 0.2)


# ---- Gain against vc -----------------------------------------------------------

def gain_curve(curves, out):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True,
                                         gridspec_kw={"height_ratios": (2, 1)})
    folders = []
    for number, corner in enumerate(GAIN_CORNERS):
        folder = Path(curves) / "gain_curve" / "spec" / "gain_curve" / corner
        folders.append(folder)
        table = measure.read_table(folder / "gain_curve.dat", timed=False)
        ends = measure.read_row(folder / "gain_ends.dat", str(folder / "gain_ends.dat"))
        vc, gain = table.column("vc"), table.column("gain_db")
        colour = f"C{number}"
        top.plot(vc, gain, color=colour, label=f"{corner}, 10 MHz")
        top.plot(vc, table.column("gain_625_db"), color=colour, linestyle="--", linewidth=0.8,
                 label=f"{corner}, 625 MHz")

        # Ends of the integrator swing on the curve
        swing = [ends.column("vc_bottom")[0], ends.column("vc_top")[0]]
        top.plot(swing, np.interp(swing, vc, gain), "o", color=colour, markersize=4)
        bottom.plot(vc, table.column("vc1"), color=colour)
        bottom.plot(vc, table.column("vc2"), color=colour, linestyle="--")
    for level, label in ((28, "8 mVpp in"), (0, "200 mVpp in")):
        top.axhline(level, color="0.6", linewidth=0.8, linestyle=":")
        top.text(0.01, level + 1.5, label, fontsize=7, color="0.4")
    top.set_ylabel("chain gain (dB)")
    top.legend(loc="lower right", title="dots: ends of the vc swing", title_fontsize=7,
               fontsize=7, ncol=2)
    top.grid(alpha=0.3)
    top.set_title("Chain gain against vc, vc forced")
    bottom.plot([], [], color="0.3", label="vc1")
    bottom.plot([], [], color="0.3", linestyle="--", label="vc2")
    bottom.legend(loc="upper center", ncol=2, fontsize=7)
    bottom.set_ylabel("vc1, vc2 (V)")
    bottom.set_xlabel("vc (V)")
    bottom.grid(alpha=0.3)
    stamp = f"gain_curve at tt, ss_cold and ff_hot (make curves), {netlists(folders)}"
    save(figure, out / "gain_curve.png", stamp, 0.11)


# ---- Response at maximum gain --------------------------------------------------

def ac_response(curves, out):
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for number, corner in enumerate(AC_CORNERS):
        for kind, style in zip(AC_NETLISTS, ("-", "--")):
            folder = Path(curves) / f"ac_{kind}" / "spec" / "ac_curve" / corner
            table = measure.read_table(folder / "ac_curve.dat", timed=False)
            frequency, gain = table.column("frequency"), table.column("gain_db")
            axes.semilogx(frequency, gain, color=f"C{number}", linestyle=style,
                          label=f"{corner}, {netlist(folder)}")

            # -3 dB point from the 10 MHz gain, as ac_maxgain reads it
            level = np.interp(10e6, frequency, gain) - 3
            above = np.flatnonzero((frequency > 10e6) & (gain < level))[0]
            corner_hz = np.interp(level, gain[above - 1:above + 1][::-1],
                                  frequency[above - 1:above + 1][::-1])
            axes.plot(corner_hz, level, "o", color=f"C{number}", markersize=4)
    axes.axvline(750e6, color="0.6", linewidth=0.8, linestyle=":")
    axes.text(730e6, 16, "750 MHz", fontsize=7, color="0.4", ha="right")
    frame(axes, (1e6, 1e10), (15, 50), "frequency (Hz)", "gain (dB)",
          "Small-signal response at maximum gain, zero input")
    axes.legend(loc="lower left", title="dots: -3 dB", title_fontsize=7, fontsize=8)
    save(figure, out / "ac_maxgain.png",
         "ac_curve at tt and ss_hot on each netlist (make curves)", 0.17)


def supply_tones(folder):
    """Frequency in Hz and modulation in dB per 10 mV, from the lines that measure.py printed."""
    points = []
    for line in (Path(folder) / "post.log").read_text().splitlines():
        if line.startswith("# supply "):
            frequency, rest = line[len("# supply "):].split(" MHz: ")
            points.append((float(frequency) * 1e6, float(rest.split(" dB")[0])))
    if not points:
        raise SystemExit(f"plots: {folder}: no supply tones in post.log")
    return np.array(points).T


def supply_curve(curves, out):
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    folders = []
    for number, corner in enumerate(SUPPLY_CORNERS):
        for place, label, style in SUPPLY_PLACES:
            folder = Path(curves) / "supply_gain" / "spec" / "supply_gain" / f"{corner}_vc_place_{place}"
            frequency, modulation = supply_tones(folder)
            folders.append(folder)
            axes.semilogx(frequency, modulation, style, marker="o", markersize=3,
                          color=f"C{number}", label=f"{corner}, {label}")
    axes.axhline(0.2, color="0.6", linewidth=0.8, linestyle=":")
    frame(axes, (5e5, 2e9), (0, 0.25), "supply frequency (Hz)",
          "amplitude modulation (dB per 10 mV)", "Gain modulation by the supply, vc held")
    axes.legend(loc="upper left", fontsize=7, ncol=2)
    save(figure, out / "supply_gain.png",
         f"supply_gain at {', '.join(SUPPLY_CORNERS)}, {netlists(folders)} (make curves)", 0.17)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots")
    parser.add_argument("--runs", required=True)
    parser.add_argument("--curves", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    acquisition(args.runs, out)
    eye(args.runs, out)
    gain_curve(args.curves, out)
    ac_response(args.curves, out)
    supply_curve(args.curves, out)


if __name__ == "__main__":
    main()
