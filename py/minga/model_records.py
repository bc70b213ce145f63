#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_records.py  PRBS-15 eyes and acquisition sweep on the model
# ------------------------------------------------------------------------------
import argparse
import math
import os
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from minga import eye, measure, model_agreement, stimulus  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "minga.limits.toml"
PARAMS = ROOT / "build" / "records" / "model_params"
DOC = ROOT / "doc" / "model_records.md"
PLOTS = ROOT / "doc" / "plots"
UI = measure.UI_PS * 1e-12
JOBS = 3
VREF = 0.2

# ---- Eyes ---------------------------------------------------------------------
EYE_CORNERS = ("tt", "ss_cold", "ff_hot")
EYE_LEVELS = (8.0, 200.0)
PERIOD_BITS = 32767
EYE_START = 1.0e-6
EYE_STOP = EYE_START + (PERIOD_BITS + 1) * UI
SHADES = 5

# ---- Sweep --------------------------------------------------------------------
SWEEP_CORNER = "tt"
SWEEP_STOP = 0.6e-6
SWEEP_STEP_DB = 2.0


class RecordError(Exception):
    pass


# ---- Inputs -----------------------------------------------------------------------

def limits():
    """Bands of the specification's rows that the records are held to."""
    rows = {row["name"]: row for row in tomllib.loads(LIMITS.read_text()).get("spec", [])}
    try:
        return {"amplitude": (rows["amplitude_8mv"]["min"], rows["amplitude_8mv"]["max"]),
                "acquire_ns": rows["startup_8mv"]["max"], "ddj_ui": rows["ddj_8mv"]["max"]}
    except KeyError as missing:
        raise RecordError(f"{LIMITS.name}: no row or bound {missing}") from None


def corner_folder(params_root, corner):
    return Path(params_root) / "spec" / "model_params" / corner


def read_params(params_root, corner):
    """The fitted parameters and the corner header that model_params left for a corner."""
    folder = corner_folder(params_root, corner).resolve()
    path = folder / "model.params"
    if not path.is_file():
        raise RecordError(f"{path}: no such file (make model-params)")
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        try:
            value = float(match[2]) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise RecordError(f"{path}: line {number} is not 'name = number'")
        params[match[1]] = value
    if not params:
        raise RecordError(f"{path}: no parameters")
    header = folder / "header.spice"
    if not header.is_file():
        raise RecordError(f"{header}: no such file")
    return params, header


def sweep_levels():
    """8 mVpp up in 2 dB steps, ending at 200 mVpp with the last step short."""
    levels = []
    level = 8.0
    while level < 200.0 * 10 ** (-0.1 / 20):
        levels.append(level)
        level *= 10 ** (SWEEP_STEP_DB / 20)
    return levels + [200.0]


# ---- Model runs -------------------------------------------------------------------

def simulate(folder, title, kind, level_mvpp, stop, params, header):
    """Write the source and deck into folder, run ngspice and read the waveform."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.dat"):
        old.unlink()
    source = stimulus.write_source(folder / f"{kind}.inc", stop, [(0.0, level_mvpp * 1e-3)], kind)
    deck = model_agreement.model_deck(title, source.resolve(), params, header, stop, "vout.dat", VREF)
    model_agreement.ngspice(("model.sp", deck), folder)
    table = measure.read_table(folder / "vout.dat", label=str(folder / "vout.dat"))
    return table.column("time"), table.column("vout"), table.column("vc")


def acquisition(time, vout, vc, params, t_end):
    """measure.py's acquisition figures over the 127 bits before t_end."""
    clamps = (params["clamp_lo"], params["clamp_hi"])
    figures = measure.acquire(time, vout, np.zeros_like(vout), t_end=t_end, vc=vc, vc_range=clamps)
    return {figure.name: figure for figure in figures}


def run_all(jobs):
    """Run every job, at most JOBS ngspice at once; a failed job gives its error."""
    def guarded(job):
        try:
            return job()
        except (RecordError, measure.MeasureError, model_agreement.FitError, OSError,
                KeyError, ValueError) as error:
            return error
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        return list(pool.map(guarded, jobs))


def number(value, form=".1f"):
    return "none" if value is None else format(value, form)


def level_name(level_mvpp):
    return f"{level_mvpp:.4g} mVpp"


# ---- Eyes ---------------------------------------------------------------------

def eye_run(params_root, out, corner, level_mvpp, bounds):
    params, header = read_params(params_root, corner)
    folder = Path(out) / f"{corner}_{level_mvpp:g}mv"
    time, vout, vc = simulate(folder, f"PRBS-15 eye at {level_name(level_mvpp)}", "prbs15",
                              level_mvpp, EYE_STOP, params, header)
    opening = eye.eye(time, vout, EYE_START, EYE_STOP)
    figures = acquisition(time, vout, vc, params, EYE_START)

    # Decided bits against the sent pattern
    first = int(round((opening.centres[0] - stimulus.START) / UI - 0.5))
    count = first + len(opening.decided) + 1
    sent = np.array(stimulus.prbs15(count), dtype=bool)[first - eye.LATENCY_BITS:]
    errors, latency = eye.bit_errors(opening.decided, sent)

    missed = []
    acquire_ns = figures["acquire_ns"].value
    if acquire_ns is None:
        missed.append(f"acquisition, {figures['acquire_ns'].reason}")
    elif acquire_ns > EYE_START * 1e9:
        missed.append(f"acquisition {acquire_ns:.1f} ns, after the eye window opens")
    low, high = bounds["amplitude"]
    if not low <= opening.amplitude_mvpp <= high:
        missed.append(f"amplitude {opening.amplitude_mvpp:.1f} mVpp, outside {low} to {high}")
    if opening.ddj_ui > bounds["ddj_ui"]:
        missed.append(f"DDJ {opening.ddj_ui:.4f} UI, over {bounds['ddj_ui']}")
    if errors:
        missed.append(f"{errors} bit errors")

    return {"corner": corner, "level": level_mvpp, "eye": opening, "acquire_ns": acquire_ns,
            "offset_mv": figures["vos_mv"].value, "errors": errors, "latency": latency,
            "missed": missed, "density": eye_density(time, vout, opening)}


def eye_density(time, vout, opening, columns=160, rows=120, oversample=4, block=4096):
    """Histogram of traces of two UI, one from every bit centre of the window."""
    starts = opening.centres[:-2]
    span = (np.arange(columns * oversample) + 0.5) * 2 * UI / (columns * oversample)
    reach = 1.15e3 * float(np.abs(np.interp(opening.centres, time, vout)).max())
    counts = np.zeros((columns, rows))
    for first in range(0, len(starts), block):
        traces = 1e3 * np.interp(starts[first:first + block, None] + span, time, vout)
        phase = np.broadcast_to(span / UI, traces.shape)
        counts += np.histogram2d(phase.ravel(), traces.ravel(), bins=(columns, rows),
                                 range=((0.0, 2.0), (-reach, reach)))[0]
    return counts, reach


def eye_caption(result):
    opening = result["eye"]
    return (f"model, {result['corner']}, {level_name(result['level'])}\n"
            f"height {opening.height_mv:.1f} mV, width {opening.width_ps:.0f} ps,"
            f" DDJ {opening.ddj_ui:.4f} UI")


def eye_plot(results, path):
    figure, axes = plt.subplots(len(EYE_LEVELS), len(EYE_CORNERS), figsize=(9.6, 6.0),
                                squeeze=False)
    for row, level in enumerate(EYE_LEVELS):
        for column, corner in enumerate(EYE_CORNERS):
            panel = axes[row][column]
            result = results.get((corner, level))
            if result is None:
                panel.text(0.5, 0.5, f"model, {corner}, {level_name(level)}\nrun failed",
                           ha="center", va="center", transform=panel.transAxes)
                panel.set_axis_off()
                continue
            counts, reach = result["density"]
            # Few shades of log density, to keep the PNG small
            shade = np.ceil(SHADES * np.log1p(counts.T) / np.log1p(counts.max()))
            panel.imshow(shade, origin="lower", aspect="auto", cmap=plt.get_cmap("Blues", SHADES + 1),
                         extent=(0.0, 2.0, -reach, reach), interpolation="nearest")
            panel.set_title(eye_caption(result), fontsize=8)
            panel.tick_params(labelsize=7)
            if row == len(EYE_LEVELS) - 1:
                panel.set_xlabel("time from a bit centre (UI)", fontsize=8)
            if column == 0:
                panel.set_ylabel("vout (mV)", fontsize=8)
    figure.text(0.01, 0.01, "Generated by make eyes (py/minga/model_records.py) on the Verilog-A model,"
                " PRBS-15, one whole period of 32767 bits from 1.0 us.", fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=80)
    plt.close(figure)


def eye_table(results, failures):
    lines = ["The table below gives the figures of every eye run.", "",
             "| corner | input (mVpp) | eye height (mV) | eye width (ps) | DDJ (UI) | amplitude (mVpp)"
             " | acquisition (ns) | offset at 1.0 us (mV) | bit errors | state |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for level in EYE_LEVELS:
        for corner in EYE_CORNERS:
            result = results.get((corner, level))
            if result is None:
                lines.append(f"| {corner} | {level:g} | | | | | | | | run failed: {failures[(corner, level)]} |")
                continue
            opening = result["eye"]
            state = "**missed**: " + ", ".join(result["missed"]) if result["missed"] else "met"
            lines.append(f"| {corner} | {level:g} | {opening.height_mv:.1f} | {opening.width_ps:.0f}"
                         f" | {opening.ddj_ui:.4f} | {opening.amplitude_mvpp:.1f}"
                         f" | {number(result['acquire_ns'])} | {number(result['offset_mv'])}"
                         f" | {result['errors']} of {len(opening.decided)} | {state} |")
    return lines


def eyes(params_root, out, plots, doc):
    bounds = limits()
    cases = [(corner, level) for level in EYE_LEVELS for corner in EYE_CORNERS]
    outcomes = run_all([lambda case=case: eye_run(params_root, out, *case, bounds) for case in cases])
    results, failures, missed = {}, {}, []
    for case, outcome in zip(cases, outcomes):
        label = f"{case[0]}, {level_name(case[1])}"
        if isinstance(outcome, Exception):
            failures[case] = " ".join(str(outcome).split())
            missed.append(f"{label}: run failed: {failures[case]}")
            continue
        results[case] = outcome
        print(f"{label}: {eye_caption(outcome).splitlines()[1]}, amplitude"
              f" {outcome['eye'].amplitude_mvpp:.1f} mVpp, acquisition {number(outcome['acquire_ns'])} ns,"
              f" offset at {EYE_START * 1e6:g} us {number(outcome['offset_mv'])} mV,"
              f" {outcome['errors']} bit errors at a latency of {outcome['latency']} bits")
        missed += [f"{label}: {text}" for text in outcome["missed"]]

    eye_plot(results, Path(plots) / "model_eyes.png")
    write_section(doc, "eyes", eye_table(results, failures))
    return missed


# ---- Sweep --------------------------------------------------------------------

def sweep_run(params, header, out, level_mvpp, bounds):
    folder = Path(out) / f"{level_mvpp:.2f}mv"
    time, vout, vc = simulate(folder, f"PRBS-7 acquisition at {level_name(level_mvpp)}", "prbs7",
                              level_mvpp, SWEEP_STOP, params, header)
    figures = acquisition(time, vout, vc, params, SWEEP_STOP)
    missed = []
    amplitude, acquire = figures["vout_mvpp"], figures["acquire_ns"]
    low, high = bounds["amplitude"]
    if amplitude.value is None:
        missed.append(f"no amplitude, {amplitude.reason}")
    elif not low <= amplitude.value <= high:
        missed.append(f"amplitude {amplitude.value:.1f} mVpp, outside {low} to {high}")
    if acquire.value is None:
        missed.append(f"no acquisition time, {acquire.reason}")
    elif acquire.value > bounds["acquire_ns"]:
        missed.append(f"acquisition {acquire.value:.1f} ns, over {bounds['acquire_ns']}")
    return {"level": level_mvpp, "vout_mvpp": amplitude.value, "acquire_ns": acquire.value,
            "ddj_ui": figures["ddj_ui"].value, "missed": missed}


def sweep_table(levels, outcomes):
    lines = ["The table below gives the figures at every input level.", "",
             "| input (mVpp) | vout_mvpp | acquire_ns | ddj_ui | state |",
             "|---|---|---|---|---|"]
    for level, outcome in zip(levels, outcomes):
        if isinstance(outcome, Exception):
            lines.append(f"| {level:.2f} | | | | run failed: {' '.join(str(outcome).split())} |")
            continue
        cells = [number(outcome[name], form)
                 for name, form in (("vout_mvpp", ".1f"), ("acquire_ns", ".1f"), ("ddj_ui", ".4f"))]
        state = "**missed**: " + ", ".join(outcome["missed"]) if outcome["missed"] else "met"
        lines.append(f"| {level:.2f} | {' | '.join(cells)} | {state} |")
    return lines


def sweep_plot(levels, outcomes, bounds, path):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    low, high = bounds["amplitude"]
    top.axhspan(low, high, color="0.9")
    bottom.axhline(bounds["acquire_ns"], color="0.5", linestyle="--", linewidth=1)
    done = [(level, outcome) for level, outcome in zip(levels, outcomes) if not isinstance(outcome, Exception)]
    for panel, name in ((top, "vout_mvpp"), (bottom, "acquire_ns")):
        points = [(level, outcome[name], bool(outcome["missed"])) for level, outcome in done
                  if outcome[name] is not None]
        if not points:
            continue
        x, y, miss = (np.array(column) for column in zip(*points))
        panel.plot(x, y, color="C0", marker="o", markersize=4, label="model, tt")
        if miss.any():
            panel.plot(x[miss], y[miss], linestyle="none", marker="x", color="C3", markersize=9,
                       label="missed")
        panel.legend(loc="best", fontsize=8)
    top.set_ylabel("vout (mVpp)")
    bottom.set_ylabel("acquisition (ns)")
    bottom.set_xlabel("input (mVpp)")
    bottom.set_xscale("log")
    bottom.set_xticks([8, 20, 50, 100, 200], labels=["8", "20", "50", "100", "200"])
    top.set_title("Acquisition sweep on the model at tt, PRBS-7, 0.6 us runs")
    figure.text(0.01, 0.01, "Generated by make sweep (py/minga/model_records.py) on the Verilog-A model.\n"
                "Grey band and dashed line: the specification's bounds. A cross marks a missed level.",
                fontsize=7)
    figure.subplots_adjust(bottom=0.16)
    figure.savefig(path, dpi=80)
    plt.close(figure)


def sweep(params_root, out, plots, doc):
    bounds = limits()
    params, header = read_params(params_root, SWEEP_CORNER)
    levels = sweep_levels()
    outcomes = run_all([lambda level=level: sweep_run(params, header, out, level, bounds)
                        for level in levels])
    missed = []
    for level, outcome in zip(levels, outcomes):
        if isinstance(outcome, Exception):
            missed.append(f"{level_name(level)}: run failed: {' '.join(str(outcome).split())}")
            continue
        print(f"{level_name(level)}: vout_mvpp {number(outcome['vout_mvpp'])},"
              f" acquire_ns {number(outcome['acquire_ns'])}, ddj_ui {number(outcome['ddj_ui'], '.4f')}")
        missed += [f"{level_name(level)}: {text}" for text in outcome["missed"]]
    sweep_plot(levels, outcomes, bounds, Path(plots) / "model_sweep.png")
    write_section(doc, "sweep", sweep_table(levels, outcomes))
    return missed


# ---- Document -----------------------------------------------------------------

def write_section(doc, name, lines):
    """Replace the lines between the section's markers in doc."""
    doc = Path(doc)
    begin, end = f"<!-- model_records.py {name}: begin -->", f"<!-- model_records.py {name}: end -->"
    text = doc.read_text()
    if text.count(begin) != 1 or text.count(end) != 1:
        raise RecordError(f"{doc}: needs one pair of markers for {name}")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    doc.write_text(head + begin + "\n" + "\n".join(lines) + "\n" + end + tail)


# ---- Main -----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Minga records on the Verilog-A model")
    parser.add_argument("record", choices=("eyes", "sweep"))
    parser.add_argument("--params", default=str(PARAMS), help="--out folder of the model_params runs")
    parser.add_argument("--out", required=True, help="folder for the runs")
    parser.add_argument("--plots", default=str(PLOTS))
    parser.add_argument("--doc", default=str(DOC))
    args = parser.parse_args(argv)

    # One thread a run, because other work shares the machine
    os.environ["OMP_NUM_THREADS"] = "1"
    try:
        if not model_agreement.OSDI.exists():
            raise RecordError(f"{model_agreement.OSDI}: no such file (make model)")
        record = eyes if args.record == "eyes" else sweep
        missed = record(args.params, Path(args.out).resolve(), args.plots, args.doc)
    except (RecordError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    if missed:
        print(f"Missed figures of {args.record}:")
        for line in missed:
            print(f"  {line}")
        return 1
    print(f"Every figure of {args.record} met.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
