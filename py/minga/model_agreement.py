#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_agreement.py  Model fitted from block runs, against the transistors
# ------------------------------------------------------------------------------
import argparse
import math
import os
import re
import resource
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from minga import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
BLOCK_DECKS = ROOT / "benches" / "model"
BENCHES = ROOT / "benches"
CONFIG = ROOT / "signoff" / "minga.toml"
OSDI = ROOT / "build" / "model" / "minga_agc.osdi"
LEVELS = (("8mv", "acquire_8mv"), ("200mv", "acquire_200mv"))
POLES = 5
UI = measure.UI_PS * 1e-12
T_STOP = 600e-9


class FitError(Exception):
    pass


# ---- Simulation ------------------------------------------------------------------

def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def ngspice(deck, folder):
    """Run one deck in folder; return its standard output and the CPU seconds it took."""
    path = Path(folder) / deck[0]
    path.write_text(deck[1])
    start = cpu_seconds()
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                          timeout=1800)
    spent = cpu_seconds() - start
    (Path(folder) / (path.stem + ".log")).write_text(done.stdout + done.stderr)
    errors = [line for line in (done.stdout + done.stderr).splitlines()
              if re.match(r"\s*(Error|ERROR|Fatal)\b|.*simulation\(s\) aborted|.*Timestep too small", line)]
    if done.returncode != 0 or errors:
        raise FitError(f"{path.name}: ngspice failed: {(errors or ['exit %d' % done.returncode])[0]}")
    return done.stdout, spent


def block_deck(name, folder, header, netlist, params=None):
    """A deck of benches/model with the run's cells, header and parameters."""
    text = (BLOCK_DECKS / name).read_text()
    for include in re.findall(r"(?m)^\.include ([^/\s]+\.inc)$", text):
        body = (BLOCK_DECKS / include).read_text().replace(".include cells.spice", f'.include "{netlist}"')
        (Path(folder) / include).write_text(body)
    text = re.sub(r"(?m)^\.include (\S+/\S+)$", lambda match: f'.include "{ROOT / match[1]}"', text)
    text = text.replace(".include cells.spice", f'.include "{netlist}"')
    lines = [f".param {key} = {value:.6g}" for key, value in (params or {}).items()]
    text = text.replace(".include header.spice", "\n".join(lines + [f'.include "{header}"']))
    return name, text


def columns(path, count):
    """Columns of a wrdata file; wrdata repeats the scale before every vector."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] < count:
        raise FitError(f"{Path(path).name}: {data.shape[0]} rows of {data.shape[1]} columns")
    return data


# ---- Block fits --------------------------------------------------------------------

def fit_split_and_vga(stdout):
    rows = np.array([[float(word) for word in line.split()[1:]] for line in stdout.splitlines()
                     if line.startswith("split ")])
    if len(rows) < 10:
        raise FitError("chain_gain.sp printed fewer than 10 points of its vc sweep")
    vc, vc1, vc2, vga, chain = rows.T
    vdiff = vc2 - vc1

    # vc2 - vc1 = offset + swing tanh((centre - vc) / width)
    best = None
    for centre in np.linspace(vc.min(), vc.max(), 121):
        for width in np.linspace(0.02, 0.6, 117):
            basis = np.stack([np.ones_like(vc), np.tanh((centre - vc) / width)], axis=1)
            solution, *_ = np.linalg.lstsq(basis, vdiff, rcond=None)
            error = float(np.sum((basis @ solution - vdiff) ** 2))
            if best is None or error < best[0]:
                best = (error, centre, width, solution)
    _, centre, width, (offset, swing) = best

    # VGA gain = gmax / (1 + exp((vdiff - balance) / slope)) + floor, relative error
    best = None
    for balance in np.linspace(vdiff.min(), vdiff.max(), 161):
        for slope in np.linspace(0.01, 0.15, 141):
            share = 1.0 / (1.0 + np.exp(np.clip((vdiff - balance) / slope, -60, 60)))
            basis = np.stack([share / vga, 1.0 / vga], axis=1)
            solution, *_ = np.linalg.lstsq(basis, np.ones_like(vga), rcond=None)
            if solution[0] <= 0 or solution[1] < 0:
                continue
            error = float(np.sum((basis @ solution - 1.0) ** 2))
            if best is None or error < best[0]:
                best = (error, balance, slope, solution)
    if best is None:
        raise FitError("no VGA gain curve fits the vc sweep")
    _, balance, slope, (gmax, floor) = best
    passed = vga > 0.1 * vga.max()
    post = float(np.median(chain[passed] / vga[passed]))
    return {"split_swing": abs(swing), "split_centre": centre,
            "split_width": width if swing > 0 else -width, "split_offset": offset,
            "vga_gain_max": gmax, "vga_balance": balance, "vga_slope": slope,
            "vga_gain_floor": floor, "post_gain": post}


def crossing(freq, gain, index, level):
    """Frequency where gain crosses level between index and index + 1, on log axes."""
    x = np.log(freq[index:index + 2])
    y = np.log(gain[index:index + 2])
    return float(math.exp(x[0] + (math.log(level) - y[0]) * (x[1] - x[0]) / (y[1] - y[0])))


def fit_chain_ac(stdout, path):
    rest = [line.split() for line in stdout.splitlines() if line.startswith("rest ")]
    if len(rest) != 1:
        raise FitError("chain_ac.sp printed no resting point")
    data = columns(path, 2)
    freq, gain = data[:, 0], data[:, 1]
    passband = float(np.interp(10e6, freq, gain))
    level = passband / math.sqrt(2)
    above = np.nonzero((freq > 10e6) & (gain < level))[0]
    below = np.nonzero((freq < 10e6) & (gain < level))[0]
    if len(above) == 0 or len(below) == 0 or above[0] == 0 or below[-1] + 1 >= len(freq):
        raise FitError("chain_ac.sp shows no -3 dB point above or below its passband")
    f3 = crossing(freq, gain, above[0] - 1, level)
    fhp = crossing(freq, gain, below[-1], level)
    return {"pole_hz": f3 / math.sqrt(2 ** (1 / POLES) - 1), "highpass_hz": fhp,
            "out_cm": float(rest[0][2])}


def fit_outbuf(path):
    data = columns(path, 2)
    drive, vout = data[:, 0], data[:, 1]
    best = None
    for limit in np.linspace(0.1, 0.6, 501):
        basis = np.tanh(np.outer(drive, np.linspace(0.5, 20, 80)) / limit) * limit
        error = np.sum((basis - vout[:, None]) ** 2, axis=0)
        index = int(np.argmin(error))
        if best is None or error[index] < best[0]:
            best = (float(error[index]), limit)
    return {"out_limit": best[1]}


def fit_preamp(path, vref):
    data = columns(path, 10)
    vd, qp, rp, pkp, vrp = data[:, 0], data[:, 1], data[:, 5], data[:, 7], data[:, 9]
    used = vd >= -0.05
    best = None
    for linear in np.linspace(0.02, 0.4, 381):
        basis = np.stack([np.ones(used.sum()), np.tanh(vd[used] / linear)], axis=1)
        solution, *_ = np.linalg.lstsq(basis, qp[used], rcond=None)
        error = float(np.sum((basis @ solution - qp[used]) ** 2))
        if best is None or error < best[0]:
            best = (error, linear, solution)
    _, linear, (centre, swing) = best
    zero = int(np.argmin(np.abs(vd)))
    replica = centre + swing * math.tanh(0.5 * vref / linear) - float(vrp[zero])
    return {"pre_cm": centre, "pre_swing": swing, "pre_linear": linear,
            "follower_drop": float(qp[zero] - pkp[zero]), "replica_drop": replica}


def lowpass(signal, dt, hertz):
    """signal through one pole at each of the frequencies, one column a frequency."""
    alpha = 1.0 - np.exp(-2 * math.pi * np.asarray(hertz) * dt)
    out = np.empty((len(signal), len(alpha)))
    out[0] = signal[0]
    for index in range(1, len(signal)):
        out[index] = out[index - 1] + alpha * (signal[index] - out[index - 1])
    return out


def fit_detector_step(path, params, t_en, t_prbs):
    data = columns(path, 10)
    time = data[:, 0]
    vd, qp, qn, pkp, pkn, rst, bias = (data[:, k] for k in (1, 2, 3, 4, 5, 8, 9))
    vdd = float(rst.max())
    released = np.nonzero((time > t_en) & (rst < vdd / 2))[0]
    if len(released) == 0:
        raise FitError("the detector's reset never released")
    t_release = float(time[released[0]])
    live = (t_release - t_en) / math.log(2)

    # Bias live at half its final monitor voltage, read on the same lag
    risen = np.nonzero((time > t_en) & (bias > 0.5 * bias[-1]))[0]
    if len(risen) == 0 or not bias[-1] > 0 or time[risen[0]] >= t_release:
        raise FitError("the bias monitor does not come up before the detector's release")
    bias_level = 1.0 - math.exp(-(float(time[risen[0]]) - t_en) / live)

    # Uniform grid from the release on
    dt = 5e-12
    grid = np.arange(t_release + 5e-9, time[-1], dt)
    at = {name: np.interp(grid, time, wave) for name, wave in
          (("vd", vd), ("qp", qp), ("qn", qn), ("pkp", pkp), ("pkn", pkn))}

    # Preamplifier pole, from qp against its static transfer
    static = params["pre_cm"] + params["pre_swing"] * np.tanh(at["vd"] / params["pre_linear"])
    settled = grid > grid[0] + 30e-9
    candidates = np.geomspace(2e8, 2e10, 41)
    error = np.mean((lowpass(static, dt, candidates)[settled] - at["qp"][settled, None]) ** 2, axis=0)
    pre_hz = float(candidates[int(np.argmin(error))])

    # Bleed slew, from the fall after the step down of level
    mean = 0.5 * (at["pkp"] + at["pkn"])
    centres = np.arange(0.8e-9, time[-1], 1.6e-9)
    level = np.abs(np.interp(centres, time, vd))
    falls = np.nonzero((centres[1:] > t_release) & (level[1:] < 0.25 * level[:-1]))[0]
    if len(falls) == 0:
        raise FitError("the detector run shows no step down of level")
    t_down = centres[falls[0]]
    fall = (grid > t_down + 2e-9) & (grid < t_down + 20e-9)
    slope = np.polyfit(grid[fall], mean[fall], 1)[0]
    if not slope < 0:
        raise FitError("the hold capacitors do not fall after the step down of level")
    bleed = -float(slope)

    # Follower drop and slope, from the whole run of both hold capacitors
    # The PRBS part, where the loop will hold the detector, counts as much as
    # the rest of the run.
    drops = params["follower_drop"] + np.linspace(-0.06, 0.06, 25)
    slopes = np.linspace(0.02, 0.16, 29)
    drop, ut = np.meshgrid(drops, slopes)
    drop, ut = drop.ravel(), ut.ravel()
    holds = [np.full(drop.shape, at["pkp"][0]), np.full(drop.shape, at["pkn"][0])]
    whole, prbs = np.zeros(drop.shape), np.zeros(drop.shape)
    counts = [0, 0]
    for index in range(len(grid)):
        for side, q in ((0, at["qp"][index]), (1, at["qn"][index])):
            # Exact over one step for the exponential attack, then the bleed
            argument = np.minimum((q - holds[side] - drop) / ut, 60.0)
            holds[side] = holds[side] + ut * np.log1p(dt * bleed * np.exp(argument) / ut) - dt * bleed
        if index % 20 == 0:
            square = (0.5 * (holds[0] + holds[1]) - mean[index]) ** 2
            whole += square
            counts[0] += 1
            if grid[index] > t_prbs + 30e-9:
                prbs += square
                counts[1] += 1
    if counts[1] == 0:
        raise FitError("the detector run holds no settled PRBS part")
    best = int(np.argmin(whole / counts[0] + prbs / counts[1]))
    return {"live_s": live, "bias_level": bias_level, "pre_hz": pre_hz, "bleed_slew": bleed,
            "follower_drop": float(drop[best]), "follower_slope": float(ut[best])}


def boost_shape(excess, knee, width):
    """Zero up to the knee, then rising smoothly to one, as minga_agc.va has it."""
    return np.tanh(np.maximum(excess - knee, 0.0) / width) ** 2


def fit_integrator(folder):
    dc = columns(Path(folder) / "integrator_dc.dat", 2)
    error, into = dc[:, 0], dc[:, 1]
    source = -into
    centre = np.abs(error) <= 0.0201
    gm, intercept = np.polyfit(error[centre], source[centre], 1)
    gm = -float(gm)
    if not gm > 0:
        raise FitError("the integrator's current does not fall as vpk rises")
    offset = float(intercept) / gm

    best = None
    for linear in np.linspace(0.02, 0.3, 57):
        base = -gm * linear * np.tanh((error - offset) / linear)
        rest = source - base
        fit = {}
        total = 0.0
        for side, sign in (("sink", 1.0), ("source", -1.0)):
            part = sign * error > 0
            best_side = None
            for knee in np.linspace(0.0, 0.2, 41):
                for width in np.linspace(0.01, 0.3, 30):
                    shape = boost_shape(sign * error[part], knee, width)
                    amount = float(np.dot(shape, -sign * rest[part]) / max(np.dot(shape, shape), 1e-30))
                    amount = max(amount, 0.0)
                    residual = float(np.sum((-sign * amount * shape - rest[part]) ** 2))
                    if best_side is None or residual < best_side[0]:
                        best_side = (residual, knee, width, amount)
            total += best_side[0]
            fit[side] = best_side
        if best is None or total < best[0]:
            best = (total, linear, fit)
    _, linear, fit = best

    ac = columns(Path(folder) / "integrator_ac.dat", 4)
    freq, real, imag = ac[:, 0], ac[:, 1], ac[:, 3]
    band = (freq >= 1e6) & (freq <= 3.2e7)
    cap = float(np.median(-1.0 / (2 * math.pi * freq[band] * imag[band])))
    zero = float(np.median(real[(freq >= 1e7) & (freq <= 3.2e7)]))

    tran = columns(Path(folder) / "integrator_tran.dat", 2)
    time, vc = tran[:, 0], tran[:, 1]
    vc_low = float(np.interp(290e-9, time, vc))
    vc_high = float(vc[-1])
    sink_at_low = float(np.interp(0.1, error, into))
    return {"int_gm": gm, "int_linear": linear, "int_offset": offset,
            "sink_boost": fit["sink"][3], "sink_knee": fit["sink"][1],
            "source_boost": fit["source"][3], "source_knee": fit["source"][1],
            "sink_width": fit["sink"][2], "source_width": fit["source"][2],
            "int_cap": cap, "zero_res": zero,
            "clamp_lo": vc_low + zero * sink_at_low, "clamp_hi": vc_high}


# ---- Acquisition runs -------------------------------------------------------------

def bench_post(bench):
    """The bench's own measurement options, from its post command in minga.toml."""
    config = tomllib.loads(CONFIG.read_text())
    for entry in config.get("bench", []):
        if entry.get("name") == bench:
            words = shlex.split(entry["post"])
            return words[words.index("acquire") + 2:]
    raise FitError(f"no bench {bench} in {CONFIG.name}")


def transistor_deck(bench, netlist, header):
    text = (BENCHES / f"{bench}.sp").read_text()
    text = re.sub(r"(?m)^\.include (\S+)$", lambda match: f'.include "{(BENCHES / match[1]).resolve()}"', text)
    title, body = text.split("\n", 1)
    body = body.replace("\n.end\n", f'\n.include "{header}"\n.end\n')
    return f"{bench}.sp", f'{title}\n.include "{netlist}"\n{body}'


def model_deck(title, source, params, header, stop, output, vref=0.2):
    """A deck of the model on a stimulus file, from en rising, into the bench load."""
    values = " ".join(f"{key}={value:.8g}" for key, value in sorted(params.items()))
    values = "\n+ ".join(re.findall(r"(?:\S+\s*){1,4}", values))
    return f"""Minga model, {title}
.control
pre_osdi {OSDI}
.endc
.include "{source}"
Rsp    sp     inp    50
Rsn    sn     inn    50
Vref   vref   0      {vref}
Ven    en     0      pwl(0 0 2n 0 2.1n {{vdd}})
Nagc   inp inn outp outn vref en vctl 0  minga_model
.model minga_model minga_agc
+ {values}
Rterm  outp   outn   100
Clp    outp   0      100f
Cln    outn   0      100f
.control
tran 50p {stop * 1e9:g}n
let vout = v(outp) - v(outn)
let vc   = v(vctl)
let idd  = 0*vout
set wr_singlescale
set wr_vecnames
wrdata {output} vout vc idd
.endc
.include "{header}"
.end
"""


def amplitude_error_db(pairs):
    """The larger magnitude of model over transistor amplitude, in dB, over (model, transistor) pairs."""
    if not pairs:
        raise FitError("no amplitudes to compare")
    for model, circuit in pairs:
        if model is None or circuit is None or not (model > 0 and circuit > 0):
            raise FitError("an amplitude is missing or not positive")
    return max(abs(20 * math.log10(model / circuit)) for model, circuit in pairs)


def acquire_figures(folder, name, options):
    args = measure.build_parser().parse_args(["acquire", name, "--dir", str(folder), *options])
    return {figure.name: figure.value for figure in measure.run(args)}


# ---- Main -----------------------------------------------------------------------

def detector_settings():
    """en's rising edge, the start of PRBS-7 and vref, as the detector decks set them."""
    step = (BLOCK_DECKS / "detector_step.sp").read_text()
    dut = (BLOCK_DECKS / "detector_dut.inc").read_text()
    enable = re.search(r"(?m)^Ven\s+en\s+0\s+pwl\(0 0 ([\d.]+)n 0 ([\d.]+)n", step)
    prbs = re.search(r"time < ([\d.]+)n", step)
    vref = re.search(r"(?m)^Vref\s+vref\s+0\s+([\d.]+)$", dut)
    if not (enable and prbs and vref):
        raise FitError("the detector decks no longer give en's edge, the PRBS start or vref")
    t_en = 0.5 * (float(enable[1]) + float(enable[2])) * 1e-9
    return t_en, float(prbs[1]) * 1e-9, float(vref[1])


def fit_detector(folder, header, netlist):
    """Output common mode from the chain at rest, then the detector alone."""
    stdout, cpu = ngspice(block_deck("chain_ac.sp", folder, header, netlist), folder)
    params = fit_chain_ac(stdout, Path(folder) / "chain_ac.dat")
    detector = {"out_cm": params["out_cm"]}
    cpu += ngspice(block_deck("detector_dc.sp", folder, header, netlist, detector), folder)[1]
    t_en, t_prbs, vref = detector_settings()
    params |= fit_preamp(Path(folder) / "detector_dc.dat", vref)
    cpu += ngspice(block_deck("detector_step.sp", folder, header, netlist, detector), folder)[1]
    params |= fit_detector_step(Path(folder) / "detector_step.dat", params, t_en, t_prbs)
    return params, cpu


def fit_blocks(folder, header, netlist):
    params, cpu = fit_detector(folder, header, netlist)
    stdout, spent = ngspice(block_deck("chain_gain.sp", folder, header, netlist), folder)
    params |= fit_split_and_vga(stdout)
    cpu += spent
    cpu += ngspice(block_deck("outbuf_limit.sp", folder, header, netlist), folder)[1]
    params |= fit_outbuf(Path(folder) / "outbuf_limit.dat")
    vrp = params["pre_cm"] + params["pre_swing"] * math.tanh(0.1 / params["pre_linear"]) - params["replica_drop"]
    cpu += ngspice(block_deck("integrator.sp", folder, header, netlist, {"vrp_level": vrp}), folder)[1]
    params |= fit_integrator(folder)
    return params, cpu


def main(argv=None):
    parser = argparse.ArgumentParser(description="Minga model against the transistors")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--blocks-only", action="store_true",
                        help="fit and print the parameters, without the acquisition runs")
    parser.add_argument("--params-out", help="also write the fitted parameters, one 'name = value' a line")
    parser.add_argument("--detector-only", action="store_true",
                        help="fit the detector alone and print its decay and follower figures")
    args = parser.parse_args(argv)
    if not (args.dir and args.header and args.netlist):
        print("model_agreement: needs SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST", file=sys.stderr)
        return 2
    if not OSDI.exists():
        print(f"model_agreement: {OSDI.relative_to(ROOT)} is missing (make model)", file=sys.stderr)
        return 2
    folder = Path(args.dir).resolve()
    header, netlist = Path(args.header).resolve(), Path(args.netlist).resolve()
    try:
        if args.detector_only:
            params, _ = fit_detector(folder, header, netlist)
            print(f"decay_v_us = {params['bleed_slew'] * 1e-6:.4g}")
            print(f"follower_slope_mv = {params['follower_slope'] * 1e3:.4g}")
            print(f"release_ns = {params['live_s'] * math.log(2) * 1e9:.4g}")
            return 0
        params, cpu_blocks = fit_blocks(folder, header, netlist)
        for key in sorted(params):
            print(f"# {key} = {params[key]:.6g}")
        print(f"fit_cpu_s = {cpu_blocks:.2f}")
        if args.params_out:
            Path(args.params_out).write_text("".join(f"{key} = {params[key]:.8g}\n" for key in sorted(params)))
        if args.blocks_only:
            return 0
        pairs, cpu = [], {"model": 0.0, "transistor": 0.0}
        for level, bench in LEVELS:
            options = bench_post(bench)
            run_folder = folder / f"transistor_{level}"
            run_folder.mkdir(exist_ok=True)
            cpu["transistor"] += ngspice(transistor_deck(bench, netlist, header), run_folder)[1]
            circuit = acquire_figures(run_folder, "acquire.dat", options)
            stimulus = (BENCHES / "stim" / f"prbs7_{level}.inc").resolve()
            deck = model_deck(f"acquisition of PRBS-7 at {level}", stimulus, params, header, T_STOP,
                              f"model_{level}.dat")
            cpu["model"] += ngspice((f"model_{level}.sp", deck), folder)[1]
            clamps = ["--vc-lo", f"{params['clamp_lo']:.6g}", "--vc-hi", f"{params['clamp_hi']:.6g}"]
            model = acquire_figures(folder, f"model_{level}.dat", ["--t-end-ns", f"{T_STOP * 1e9:g}"] + clamps)
            print(f"# {level} ddj_ui: transistor {circuit['ddj_ui']}, model {model['ddj_ui']}")
            if circuit["vout_mvpp"] is None or model["vout_mvpp"] is None:
                raise FitError(f"no regulated amplitude at {level}")
            pairs.append((model["vout_mvpp"], circuit["vout_mvpp"]))
            print(f"amp_model_{level}_mvpp = {model['vout_mvpp']:.4g}")
            print(f"amp_transistor_{level}_mvpp = {circuit['vout_mvpp']:.4g}")
            for source, figures in (("model", model), ("transistor", circuit)):
                if figures["acquire_ns"] is not None:
                    print(f"acquire_{source}_{level}_ns = {figures['acquire_ns']:.4g}")
        print(f"amp_err_db = {amplitude_error_db(pairs):.4g}")
        print(f"cpu_model_s = {cpu['model']:.3g}")
        print(f"cpu_transistor_s = {cpu['transistor']:.4g}")
        print(f"speed_ratio = {cpu['transistor'] / max(cpu['model'], 1e-3):.4g}")
    except (FitError, measure.MeasureError, OSError, ValueError) as error:
        print(f"model_agreement: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
