#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# measure.py  Amplitude, jitter, settling and start-up figures
# ------------------------------------------------------------------------------
import argparse
import math
import os
import sys
import warnings
from typing import NamedTuple, Optional

import numpy as np

UI_PS = 800.0
WINDOW_BITS = 127
ENVELOPE_BITS = 8
MIN_CROSSINGS = 20
BAND_DB = 1.0
RAIL_FRACTION = 0.05
STEP_FINAL_NS = 100.0
PATTERN_BITS = 127
INJECTION_STEP = 50e-12
DRIFT_ORDER = 4
SETTLED_DB = 0.5
MIN_SPLIT_RATIO = 20
LIVE_BAND = 0.10
OFF_FRACTION = 0.10
ENABLE_VDD = 0.9
ENABLE_EN = 0.5


class MeasureError(Exception):
    """Input that cannot be measured."""


class Figure(NamedTuple):
    name: str
    value: Optional[float]
    reason: str = ""


# ---- Waveform files ----------------------------------------------------------

class Table:
    """Columns of one wrdata file, found by name."""

    def __init__(self, label, names, data):
        self.label = label
        self.names = names
        self.data = data

    def __len__(self):
        return self.data.shape[0]

    def _index(self, name):
        if name in self.names:
            return self.names.index(name)
        lowered = [column.lower() for column in self.names]
        if name.lower() in lowered:
            return lowered.index(name.lower())
        return None

    def column(self, name):
        index = self._index(name)
        if index is None:
            raise MeasureError(f"{self.label}: no column '{name}'")
        return self.data[:, index]

    def from_time(self, start):
        """Rows from start on, with time counted from start."""
        time = self.column("time")
        if not time[0] <= start < time[-1]:
            raise MeasureError(f"{self.label}: start time {start * 1e9:.3f} ns lies outside the run")
        data = self.data[time >= start].copy()
        data[:, self._index("time")] -= start
        if data.shape[0] < 2:
            raise MeasureError(f"{self.label}: fewer than 2 rows after {start * 1e9:.3f} ns")
        return Table(self.label, self.names, data)


def read_lines(path, label):
    """Lines of a text file, or a one-line reason why it cannot be read."""
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            return handle.read().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{label}: no such file") from None
    except OSError as error:
        raise MeasureError(f"{label}: {error.strerror}") from None


def read_table(path, label=None, min_rows=2, timed=True):
    """Read a wrdata table with a header of column names."""
    label = label or str(path)
    lines = read_lines(path, label)

    # Header after any leading comment lines
    number = 0
    while number < len(lines) and (not lines[number].strip()
                                   or lines[number].lstrip().startswith("#")):
        number += 1
    if number == len(lines):
        raise MeasureError(f"{label}: empty file")
    names = lines[number].split()
    if all(_is_number(name) for name in names):
        raise MeasureError(f"{label}: no header of column names")
    if len(set(names)) != len(names):
        raise MeasureError(f"{label}: repeated column name in the header")

    # Rows
    rows = []
    numbers = []
    for offset, line in enumerate(lines[number + 1:], start=number + 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise MeasureError(f"{label}: line {offset} has {len(fields)} fields,"
                               f" the header {len(names)}")
        rows.append(fields)
        numbers.append(offset)
    if len(rows) < min_rows:
        raise MeasureError(f"{label}: {len(rows)} data rows, at least {min_rows} needed")
    try:
        data = np.array(rows, dtype=np.float64)
    except ValueError:
        for offset, fields in zip(numbers, rows):
            for field in fields:
                if not _is_number(field):
                    raise MeasureError(f"{label}: line {offset}: '{field}' is not a number") from None
        raise MeasureError(f"{label}: unreadable number") from None
    bad = ~np.isfinite(data)
    if bad.any():
        row = int(np.flatnonzero(bad.any(axis=1))[0])
        raise MeasureError(f"{label}: line {numbers[row]}: NaN or infinite value")

    table = Table(label, names, data)
    if timed:
        time = table.column("time")
        if np.any(np.diff(time) < 0):
            row = int(np.flatnonzero(np.diff(time) < 0)[0]) + 1
            raise MeasureError(f"{label}: line {numbers[row]}: time goes backwards")
        if time[-1] <= time[0]:
            raise MeasureError(f"{label}: time does not advance")
    return table


def read_row(path, label):
    """The one row of an untimed wrdata table."""
    table = read_table(path, label=label, min_rows=1, timed=False)
    if len(table) != 1:
        raise MeasureError(f"{label}: {len(table)} rows, one expected")
    return table


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# ---- Signal helpers ----------------------------------------------------------

def zero_crossings(time, signal):
    """Times at which the signal changes sign, by linear interpolation."""
    above = signal > 0
    index = np.flatnonzero(above[1:] != above[:-1])
    before, after = signal[index], signal[index + 1]
    start, stop = time[index], time[index + 1]
    return start + (stop - start) * before / (before - after)


def grid_phase(crossings, ui):
    """Edge phase of the bit grid, the circular mean of crossings modulo UI."""
    angle = 2 * np.pi * np.mod(crossings, ui) / ui
    return ui * float(np.angle(np.mean(np.exp(1j * angle)))) / (2 * np.pi)


def grid_deviation(crossings, phase, ui):
    """Offset of each crossing from its nearest grid edge."""
    return np.mod(crossings - phase + ui / 2, ui) - ui / 2


def bit_centres(phase, ui, start, stop):
    """Bit centres of the grid inside (start, stop]."""
    first = math.floor((start - phase) / ui - 0.5) + 1
    last = math.floor((stop - phase) / ui - 0.5)
    centres = phase + (np.arange(first, last + 1) + 0.5) * ui
    return centres[(centres > start) & (centres <= stop)]


def running_mean(values, count):
    """Mean of every run of count consecutive values."""
    values = np.asarray(values, dtype=np.float64)
    if count <= 1:
        return values.copy()
    if len(values) < count:
        return values[:0].copy()
    total = np.concatenate(([0.0], np.cumsum(values)))
    return (total[count:] - total[:-count]) / count


def window_mean(time, values, start, stop):
    """Time-weighted mean over [start, stop] of a piecewise-linear signal."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2 / (stop - start))


def band(final, db=BAND_DB):
    return final * 10 ** (-db / 20), final * 10 ** (db / 20)


def settle_point(time, values, low, high):
    """Last time the values lie outside [low, high], and whether they end inside.

    The time is None when the values never leave the band. When they end
    outside it is the last sample time.
    """
    outside = (values < low) | (values > high)
    if not outside.any():
        return None, True
    last = int(np.flatnonzero(outside)[-1])
    if last == len(values) - 1:
        return float(time[last]), False
    bound = high if values[last] > high else low
    fraction = (bound - values[last]) / (values[last + 1] - values[last])
    return float(time[last] + fraction * (time[last + 1] - time[last])), True


def overshoot_db(values, final, low, high):
    """Largest excursion past final after the first return to it, in dB."""
    outside = (values < low) | (values > high)
    if not outside.any():
        return 0.0
    first = int(np.flatnonzero(outside)[0])
    tiny = 1e-12 * abs(final)
    if values[first] > high:
        returned = np.flatnonzero(values[first:] <= final)
        if not len(returned):
            return 0.0
        lowest = max(float(values[first + returned[0]:].min()), tiny)
        return max(0.0, 20 * math.log10(final / lowest))
    returned = np.flatnonzero(values[first:] >= final)
    if not len(returned):
        return 0.0
    highest = float(values[first + returned[0]:].max())
    return max(0.0, 20 * math.log10(highest / final))


# ---- Bit grid and envelope ---------------------------------------------------

class Grid(NamedTuple):
    phase: float
    ui: float
    start: float
    stop: float
    crossings: np.ndarray


def fit_grid(time, vout, t_end, ui, bits=WINDOW_BITS):
    """Bit grid fitted to the crossings of the last bits (127 unless given) before t_end."""
    start = t_end - bits * ui
    if start < time[0]:
        raise MeasureError(f"run starts {(time[0] - start) * 1e9:.3f} ns too late"
                           f" for {bits} bits before {t_end * 1e9:.3f} ns")
    crossings = zero_crossings(time, vout)
    crossings = crossings[(crossings > start) & (crossings <= t_end)]
    if len(crossings) < MIN_CROSSINGS:
        raise MeasureError(f"{len(crossings)} zero crossings of vout in the last"
                           f" {bits} bits, at least {MIN_CROSSINGS} needed")
    return Grid(grid_phase(crossings, ui), ui, start, t_end, crossings)


def envelope(time, vout, grid, bits=ENVELOPE_BITS):
    """Amplitude of every run of bits bit centres up to the grid's end, in mVpp.

    Each run is fitted by least squares as v = s (a + b t) + c, where s is the
    sign of each bit, t its place from the run's middle, and c the output
    offset; the amplitude is 2a, the peak-to-peak level at the middle. A
    constant or slowly moving offset then adds nothing, however the run
    balances ones and zeros, and an amplitude that changes linearly across the
    run is read at its middle, as the running mean of 2|vout| reads it without
    offset. A run of ones only or zeros only has no offset of its own to fit,
    so it takes the offset fitted in the nearest mixed run before it (after
    it, where none comes before), and reads twice its mean magnitude less that
    offset. PRBS-15 has such runs, and with the offset counted twice each one
    would read a step of amplitude. The time of each value is the mean of its
    bit centres.
    """
    centres = bit_centres(grid.phase, grid.ui, time[0], grid.stop)
    if len(centres) < bits:
        raise MeasureError("run shorter than the envelope's running mean")
    levels = 1e3 * np.interp(centres, time, vout)
    runs = np.lib.stride_tricks.sliding_window_view(levels, bits)
    signs = np.where(runs > 0, 1.0, -1.0)
    place = np.arange(bits) - (bits - 1) / 2
    basis = np.stack([signs, signs * place, np.ones_like(signs)], axis=-1)
    ones = (signs > 0).sum(axis=1)
    mixed = (ones > 0) & (ones < bits)
    normal = np.einsum("nki,nkj->nij", basis[mixed], basis[mixed])
    right = np.einsum("nki,nk->ni", basis[mixed], runs[mixed])
    fit = np.linalg.solve(normal, right[..., None])[..., 0]
    amplitude = np.empty(len(runs))
    amplitude[mixed] = 2 * fit[:, 0]

    # Offset of the nearest mixed run for runs of equal bits
    offset = np.zeros(len(runs))
    if mixed.any():
        where = np.flatnonzero(mixed)
        offset[mixed] = fit[:, 2]
        before = np.maximum.accumulate(np.where(mixed, np.arange(len(runs)), -1))
        nearest = np.where(before >= 0, before, where[0])
        offset = offset[nearest]
    equal = ~mixed
    amplitude[equal] = 2 * np.abs(runs[equal].mean(axis=1) - offset[equal])
    return running_mean(centres, bits), amplitude


def bit_levels(time, vout, grid):
    """Mean levels of ones and of zeros at the bit centres of the window."""
    centres = bit_centres(grid.phase, grid.ui, grid.start, grid.stop)
    levels = np.interp(centres, time, vout)
    ones = levels > 0
    if ones.all() or not ones.any():
        raise MeasureError("no ones or no zeros at the bit centres of the window")
    return float(levels[ones].mean()), float(levels[~ones].mean())


def amplitude_mvpp(time, vout, grid):
    """Mean of ones less mean of zeros at the bit centres of the window, in mV."""
    one, zero = bit_levels(time, vout, grid)
    return 1e3 * (one - zero)


def offset_mv(time, vout, grid):
    """Magnitude of the mid-level of ones and zeros at the bit centres of the window, in mV."""
    one, zero = bit_levels(time, vout, grid)
    return 1e3 * abs(one + zero) / 2


def peak_mv(time, vout, grid):
    """Largest excursion of vout past the level of its own bits in the window, in mV."""
    one, zero = bit_levels(time, vout, grid)
    inside = (time >= grid.start) & (time <= grid.stop)
    return 1e3 * max(float(vout[inside].max()) - one, zero - float(vout[inside].min()))


def jitter_ui(grid):
    deviation = grid_deviation(grid.crossings, grid.phase, grid.ui)
    return float(deviation.max() - deviation.min()) / grid.ui


# ---- Guards ------------------------------------------------------------------

def bias_low(ib, nominal, dark_start=False):
    """True when the bias monitor is below half nominal at the first or last row.

    A run that starts from power-down has a dark bias at its first row, so only
    its last row is judged.
    """
    if nominal is None:
        return False
    return ib[-1] < nominal / 2 or (not dark_start and ib[0] < nominal / 2)


def railed(time, vc, at, vc_range):
    """True when vc at the given time lies within 5 % of the range of a rail."""
    if vc_range is None:
        return False
    low, high = vc_range
    margin = RAIL_FRACTION * (high - low)
    value = float(np.interp(at, time, vc))
    return not (low + margin < value < high - margin)


def withheld(names, reason):
    return [Figure(name, None, reason) for name in names]


def check_span(time, t_end):
    if t_end is None:
        return float(time[-1])
    if t_end > time[-1] * (1 + 1e-9) or t_end <= time[0]:
        raise MeasureError(f"end time {t_end * 1e9:.3f} ns lies outside the run"
                           f" ({time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns)")
    return float(t_end)


def check_steps(time, steps, t_end):
    previous = time[0]
    for step in steps:
        if not previous < step < t_end:
            raise MeasureError("step times must increase inside the run and before its end")
        previous = step


# ---- Acquisition -------------------------------------------------------------

ACQUIRE_FIGURES = ("vout_mvpp", "ddj_ui", "acquire_ns", "idd_ma", "vos_mv", "peak_mv")


def acquire(time, vout, idd, t_end=None, ui=UI_PS * 1e-12,
            vc=None, vc_range=None, ib=None, ib_nominal=None, dark_start=False,
            window_bits=WINDOW_BITS):
    """Amplitude, jitter, acquisition time and supply current of a PRBS run."""
    if bias_low(ib, ib_nominal, dark_start):
        return withheld(ACQUIRE_FIGURES, "bias below half nominal")
    t_end = check_span(time, t_end)
    grid = fit_grid(time, vout, t_end, ui, window_bits)

    mvpp = amplitude_mvpp(time, vout, grid)
    ddj = jitter_ui(grid)
    idd_ma = abs(window_mean(time, idd, grid.start, grid.stop)) * 1e3

    # Last exit from the 1 dB band about the final amplitude
    env_time, env = envelope(time, vout, grid)
    low, high = band(mvpp)
    last, _ = settle_point(env_time, env, low, high)
    if railed(time, vc, t_end, vc_range):
        acquire_figure = Figure("acquire_ns", None, "vc parked at a rail")
    else:
        acquire_figure = Figure("acquire_ns", 0.0 if last is None else last * 1e9)

    return [Figure("vout_mvpp", mvpp), Figure("ddj_ui", ddj), acquire_figure,
            Figure("idd_ma", idd_ma), Figure("vos_mv", offset_mv(time, vout, grid)),
            Figure("peak_mv", peak_mv(time, vout, grid))]


# ---- Gain steps --------------------------------------------------------------

def step_response(env_time, env, t_step, t_stop, reach=0.0, final_span=STEP_FINAL_NS * 1e-9):
    """Settling time, overshoot and final value of the envelope after one step.

    reach is how far each envelope sample's running mean looks ahead, so that
    no sample of the segment sees the next step. Returns (settle_s,
    overshoot_db, final_mvpp), or None when the envelope is still outside the
    1 dB band of its final value at the end of the segment.
    """
    inside = (env_time > t_step) & (env_time + reach <= t_stop)
    times, values = env_time[inside], env[inside]
    tail = times + reach >= t_stop - final_span
    if not tail.any():
        raise MeasureError(f"no envelope samples in the segment ending at {t_stop * 1e9:.3f} ns")
    final = float(values[tail].mean())
    if final <= 0:
        return None
    low, high = band(final)
    last, settled = settle_point(times, values, low, high)
    if not settled:
        return None
    settle = 0.0 if last is None else last - t_step
    return settle, overshoot_db(values, final, low, high), final


def held_level(env_time, env, t_step, reach=0.0, span=STEP_FINAL_NS * 1e-9):
    """Mean envelope over the span before a step, from samples that do not see it."""
    last_bit = env_time + reach
    chosen = (last_bit <= t_step) & (last_bit >= t_step - span)
    if not chosen.any():
        raise MeasureError(f"no envelope samples in the {span * 1e9:.0f} ns before the step"
                           f" at {t_step * 1e9:.3f} ns")
    return float(env[chosen].mean())


def stepped_envelope(time, vout, t_up, t_down, t_end, ui):
    """Run end and bit-centre envelope of a run with steps at t_up and t_down."""
    t_end = check_span(time, t_end)
    check_steps(time, (t_up, t_down), t_end)
    grid = fit_grid(time, vout, t_end, ui)
    return (t_end, *envelope(time, vout, grid))


def step(time, vout, t_up, t_down, t_end=None, ui=UI_PS * 1e-12,
         vc=None, vc_range=None, ib=None, ib_nominal=None, dark_start=False):
    """Settling and overshoot of the envelope after a gain step up and down,
    and the output offset at the end of each segment.

    A segment's figures are given only if its final value lies within 1 dB of
    the level regulated before the step up, so that a response that settles
    somewhere else, such as a loop that does not regulate, gives none.
    """
    names = ("settle_up_ns", "overshoot_up_db", "settle_down_ns", "overshoot_down_db",
             "vos_up_mv", "vos_down_mv")
    if bias_low(ib, ib_nominal, dark_start):
        return withheld(names, "bias below half nominal")
    t_end, env_time, env = stepped_envelope(time, vout, t_up, t_down, t_end, ui)
    reach = (ENVELOPE_BITS - 1) / 2 * ui
    regulated = held_level(env_time, env, t_up, reach)
    low, high = band(regulated)

    figures, offsets = [], []
    for direction, t_step, t_stop in (("up", t_up, t_down), ("down", t_down, t_end)):
        pair = (f"settle_{direction}_ns", f"overshoot_{direction}_db")
        response = step_response(env_time, env, t_step, t_stop, reach)
        if railed(time, vc, t_stop, vc_range):
            figures += withheld(pair, "vc parked at a rail")
        elif response is None:
            figures += withheld(pair, "step not reached")
        else:
            settle, overshoot, final = response
            if low <= final <= high:
                figures += [Figure(pair[0], settle * 1e9), Figure(pair[1], overshoot)]
            else:
                figures += withheld(pair, f"not regulated: the segment ends at {final:.1f} mVpp,"
                                          f" {20 * math.log10(final / regulated):+.2f} dB from the"
                                          f" {regulated:.1f} mVpp held before the step up")
        grid = fit_grid(time, vout, t_stop, ui)
        offsets.append(Figure(f"vos_{direction}_mv", offset_mv(time, vout, grid)))
    return figures + offsets


# ---- AGC loop gain by injection ----------------------------------------------

class Tone(NamedTuple):
    frequency: float
    gain: complex          # loop gain, -vce/vc
    split_ratio: float     # |Z into the control split| / |Z of the integrator|


def fit_tones(time, values, start, window, frequencies, drift_order=DRIFT_ORDER):
    """Tones and polynomial drift of samples over the window, by least squares.

    Returns the phasor P of each tone, with values = Re(P exp(j 2 pi f t)) and
    t from the window's start, and the drift at the window's start and end.
    Fitting the drift with the tones keeps the slow settling of the offset
    loops out of the lowest tone.
    """
    span = (time - start) / window - 0.5
    columns = [span ** degree for degree in range(drift_order + 1)]
    for frequency in frequencies:
        angle = 2 * math.pi * frequency * (time - start)
        columns += [np.cos(angle), np.sin(angle)]
    fit, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    drift = np.polynomial.polynomial.polyval([-0.5, 0.5], fit[:drift_order + 1])
    tones = fit[drift_order + 1:]
    return tones[0::2] - 1j * tones[1::2], drift


def tone_phasors(time, signals, start, window, frequencies, ui, step=INJECTION_STEP):
    """Phasors of each tone in each signal over a window of whole pattern periods.

    Each signal is resampled on a uniform grid and the part that repeats with
    the pattern is taken out by folding, which leaves every tone that is not a
    multiple of the pattern rate untouched. Without this the pattern's ripple,
    though orthogonal to the tones, leaks into them through the drift fit.
    """
    period = PATTERN_BITS * ui
    periods = int(round(window / period))
    if periods < 1 or abs(window / period - periods) > 1e-6:
        raise MeasureError(f"injection window of {window * 1e9:.3f} ns is not a whole number"
                           f" of pattern periods ({period * 1e9:.3f} ns)")
    per_period = int(round(period / step))
    grid = start + (np.arange(periods * per_period) + 0.5) * period / per_period
    phasors = []
    for signal in signals:
        folded = np.interp(grid, time, signal).reshape(periods, per_period)
        values = (folded - folded.mean(axis=0)).ravel()
        phasors.append(fit_tones(grid, values, start, window, frequencies)[0])
    return phasors


def loop_tones(time, vc, vce, current, start, window, frequencies, ui, zero_ohm, integrator_farad):
    """Loop gain at each tone, with the impedance ratio that series injection needs."""
    vc_tone, vce_tone, current_tone = tone_phasors(time, (vc, vce, current), start, window,
                                                   frequencies, ui)
    tones = []
    for frequency, at_vc, at_vce, into_split in zip(frequencies, vc_tone, vce_tone, current_tone):
        if abs(at_vc) == 0 or abs(into_split) == 0:
            raise MeasureError(f"no response at the tone of {frequency / 1e6:.3f} MHz")
        split = abs(at_vc / into_split)
        integrator = abs(zero_ohm + 1 / (2j * math.pi * frequency * integrator_farad))
        tones.append(Tone(frequency, -at_vce / at_vc, split / integrator))
    return tones


def crossover(tones):
    """Unity-gain frequency and phase margin between the tones, or the reason there are none."""
    magnitude = np.array([abs(tone.gain) for tone in tones])
    phase = np.degrees(np.unwrap(np.angle([tone.gain for tone in tones])))
    frequency = np.array([tone.frequency for tone in tones])
    if not -180 < phase[0] < 0:
        return None, None, (f"loop gain not negative feedback: {phase[0]:+.1f} deg at"
                            f" {frequency[0] / 1e6:.3f} MHz")
    falls = [index for index in range(len(tones) - 1)
             if magnitude[index] >= 1 > magnitude[index + 1]]
    if not falls:
        return None, None, (f"crossover outside the tones: |T| is {magnitude[0]:.3g} at"
                            f" {frequency[0] / 1e6:.3f} MHz and {magnitude[-1]:.3g} at"
                            f" {frequency[-1] / 1e6:.3f} MHz")
    index = falls[-1]
    low, high = np.log(frequency[index:index + 2])
    fraction = -math.log(magnitude[index]) / math.log(magnitude[index + 1] / magnitude[index])
    unity = math.exp(low + fraction * (high - low))
    at_unity = phase[index] + fraction * (phase[index + 1] - phase[index])
    if min(tone.split_ratio for tone in tones[index:index + 2]) < MIN_SPLIT_RATIO:
        return None, unity, ("series injection not valid: the control split's input is less than"
                             f" {MIN_SPLIT_RATIO} times the integrator's impedance at the crossover")
    return 180.0 + at_unity, unity, ""


def injection(time, vout, vc, vce, iinj, t_start, t_window, frequencies, zero_ohm,
              integrator_farad, ui=UI_PS * 1e-12, vc_range=None, ib=None, ib_nominal=None,
              dark_start=False):
    """AGC loop phase margin and crossover from tones injected in series at vc."""
    names = ("pm_deg", "crossover_mhz")
    t_stop = t_start + t_window
    if not time[0] <= t_start < t_stop <= time[-1] * (1 + 1e-9):
        raise MeasureError(f"window {t_start * 1e9:.1f} to {t_stop * 1e9:.1f} ns lies outside the run")
    if bias_low(ib, ib_nominal, dark_start):
        return withheld(names, "bias below half nominal"), []
    if vc_range is not None and (railed(time, vc, t_start, vc_range) or railed(time, vc, t_stop, vc_range)):
        return withheld(names, "not regulating: vc at a rail in the window"), []

    # Regulating: the envelope, less the tones, holds its level across the window
    grid = fit_grid(time, vout, t_stop, ui, bits=int(t_window / ui))
    env_time, env = envelope(time, vout, grid)
    chosen = env_time >= t_start
    if chosen.sum() < MIN_CROSSINGS:
        raise MeasureError("too few envelope samples in the window")
    _, ends = fit_tones(env_time[chosen], env[chosen], t_start, t_window, frequencies)
    if min(ends) <= 0:
        return withheld(names, "not regulating: no output envelope in the window"), []
    drift_db = 20 * math.log10(ends[1] / ends[0])
    if abs(drift_db) > SETTLED_DB:
        return withheld(names, f"not regulating: the envelope drifts by {drift_db:+.2f} dB"
                               " across the window"), []

    tones = loop_tones(time, vc, vce, -iinj, t_start, t_window, frequencies, ui, zero_ohm,
                       integrator_farad)
    margin, unity, reason = crossover(tones)
    if margin is None:
        figures = [Figure("pm_deg", None, reason),
                   Figure("crossover_mhz", None if unity is None else unity / 1e6, reason)]
        return figures, tones
    return [Figure("pm_deg", margin), Figure("crossover_mhz", unity / 1e6)], tones


# ---- Gain modulation by the supply ---------------------------------------------

class SupplyTone(NamedTuple):
    frequency: float
    am_db: float           # amplitude modulation, dB of output amplitude per 10 mV
    pm_mrad: float         # phase modulation of the carrier, mrad per 10 mV


def supply_modulation(time, vout, vsupply, t_start, t_window, carrier, frequencies,
                      tone_v=None, carrier_v=None):
    """Amplitude and phase modulation of the carrier by each supply tone.

    With the carrier C, the sidebands U at fc + fm and L at fc - fm and the
    supply tone M, the amplitude part is (U/C + conj(L)/conj(C))/M and the
    phase part (U/C - conj(L)/conj(C))/M. A lower sideband below zero
    frequency appears at fm - fc as conj(L).
    """
    inside = (time >= t_start) & (time <= t_start + t_window)
    if inside.sum() < 1000:
        raise MeasureError("fewer than 1000 samples in the supply window")
    lower = [carrier - frequency for frequency in frequencies]
    components = sorted({carrier, *frequencies, *(carrier + f for f in frequencies),
                         *(abs(f) for f in lower)})
    if len(components) != 1 + 3 * len(frequencies):
        raise MeasureError("supply tones and sidebands fall on one another")
    index = {frequency: number for number, frequency in enumerate(components)}
    output = fit_tones(time[inside], vout[inside], t_start, t_window, components, drift_order=0)[0]
    supply = fit_tones(time[inside], vsupply[inside], t_start, t_window, components, drift_order=0)[0]
    at_carrier = output[index[carrier]]
    if abs(at_carrier) == 0 or (carrier_v is not None and abs(at_carrier) < carrier_v / 2):
        raise MeasureError(f"carrier of {1e3 * abs(at_carrier):.3g} mV at the output, less than"
                           " half of the amplitude the deck set")
    tones = []
    for frequency, low in zip(frequencies, lower):
        upper = output[index[carrier + frequency]] / at_carrier
        side = output[index[abs(low)]]
        side = np.conj(side) if low > 0 else side
        below = side / np.conj(at_carrier)
        tone = supply[index[frequency]]
        if abs(tone) == 0 or (tone_v is not None and abs(abs(tone) / tone_v - 1) > 0.1):
            raise MeasureError(f"supply tone at {frequency / 1e6:g} MHz is {1e3 * abs(tone):.3g} mV,"
                               " not the amplitude the deck set")
        amplitude = abs((upper + below) / tone) * 0.01
        phase = abs((upper - below) / tone) * 0.01
        tones.append(SupplyTone(frequency, 20 * math.log10(1 + amplitude), 1e3 * phase))
    return tones


# ---- Bias start-up -----------------------------------------------------------

class Event(NamedTuple):
    time: float
    kind: str            # enable, disable, or supply (loss of vdd, no event)
    hold_until: float    # start of the next change, or the end of the run


def _crossing_fraction(before, after):
    return before / (before - after)


def supply_events(time, vdd, en):
    """Enable and disable events of a run, with the time each must hold until."""
    en_margin = en - ENABLE_EN * vdd
    vdd_margin = vdd - ENABLE_VDD * float(vdd.max())
    live = (en_margin >= 0) & (vdd_margin >= 0)
    changes = np.flatnonzero(live[1:] != live[:-1])

    marks = []
    for index in changes:
        span = time[index + 1] - time[index]
        margins = (en_margin, vdd_margin)
        if live[index + 1]:
            fraction = max(_crossing_fraction(m[index], m[index + 1])
                           for m in margins if m[index] < 0)
            kind = "enable"
        else:
            fraction = min(_crossing_fraction(m[index], m[index + 1])
                           for m in margins if m[index + 1] < 0)
            kind = "disable" if vdd_margin[index + 1] >= 0 else "supply"
        at = float(time[index] + fraction * span)
        marks.append((at, kind, edge_start(time, en_margin, index, kind, at)))

    events = []
    for number, (at, kind, _) in enumerate(marks):
        if number + 1 < len(marks):
            following, _, edge = marks[number + 1]
            until = edge if edge > at else following
        else:
            until = float(time[-1])
        events.append(Event(at, kind, until))
    return events


def edge_start(time, en_margin, index, kind, at):
    """Time at which the en edge behind a change leaves its settled level.

    Block currents can begin to move before en reaches half of vdd, so the
    previous event is held only until the edge starts. The edge is followed
    back from the crossing for as long as it keeps its direction.
    """
    rising = kind == "enable"
    moved = en_margin[index] < 0 if rising else en_margin[index + 1] < 0
    if not moved:
        return at
    direction = 1 if rising else -1
    start = index
    while start > 0 and direction * (en_margin[start] - en_margin[start - 1]) > 0:
        start -= 1
    return float(time[start])


def ready_time(time, currents, live, event):
    """Time from an event until every block current holds its state, or None."""
    inside = (time > event.time) & (time < event.hold_until)
    points = np.concatenate(([event.time], time[inside], [event.hold_until]))
    latest = event.time
    for name, samples in currents.items():
        values = np.interp(points, time, samples)
        if event.kind == "enable":
            low, high = (1 - LIVE_BAND) * live[name], (1 + LIVE_BAND) * live[name]
        else:
            low, high = -math.inf, OFF_FRACTION * live[name]
        last, settled = settle_point(points, values, low, high)
        if not settled:
            return None
        if last is not None:
            latest = max(latest, last)
    return latest - event.time


def startup(runs, live):
    """Longest ready time over every enable and disable event of the runs.

    runs is a list of (label, time, vdd, en, {name: current}), and live maps
    each current to its value at the live operating point.
    """
    for name, value in live.items():
        if not value > 0:
            return [Figure("ready_ns", None, f"live current {name} is not positive")]
    longest = None
    enabled = False
    for label, time, vdd, en, currents in runs:
        if float(vdd.max()) <= 0:
            raise MeasureError(f"{label}: vdd never rises above zero")
        for event in supply_events(time, vdd, en):
            if event.kind == "supply":
                continue
            enabled |= event.kind == "enable"
            ready = ready_time(time, currents, live, event)
            if ready is None:
                return [Figure("ready_ns", None, f"not ready after {event.kind}"
                               f" at t = {event.time * 1e9:.3f} ns in {label}")]
            longest = ready if longest is None else max(longest, ready)
    if not enabled:
        raise MeasureError("no enable event in any run")
    return [Figure("ready_ns", longest * 1e9)]


# ---- Command line ------------------------------------------------------------

def format_value(value):
    if value == 0:
        return "0"
    decimals = min(12, max(0, 5 - math.floor(math.log10(abs(value)))))
    text = f"{value:.{decimals}f}"
    if "." in text:
        text = text.rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def report(figures, stream=None):
    stream = stream or sys.stdout
    for figure in figures:
        if figure.value is None:
            print(f"# {figure.name} not printed: {figure.reason}", file=stream)
        elif not math.isfinite(figure.value):
            print(f"# {figure.name} not printed: not a finite number", file=stream)
        else:
            print(f"{figure.name} = {format_value(figure.value)}", file=stream)


class Parser(argparse.ArgumentParser):
    """Argument parser whose errors are one line."""

    def error(self, message):
        self.exit(2, f"measure: {message}\n")


def build_parser():
    common = Parser(add_help=False)
    common.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="folder that file names are relative to")
    common.add_argument("--ui-ps", type=float, default=UI_PS)
    common.add_argument("--vc-lo", type=float, help="low end of vc's clamped swing, V")
    common.add_argument("--vc-hi", type=float, help="high end of vc's clamped swing, V")
    common.add_argument("--vc-range-columns", action="store_true",
                        help="read vc's clamped swing from columns vclo and vchi at the end")
    common.add_argument("--ib-nominal", type=float, help="nominal bias monitor current, A")
    common.add_argument("--t-end-ns", type=float, help="end of the measured run")
    common.add_argument("--t-start-ns", type=float,
                        help="measure from this time on, counting every time from it")
    common.add_argument("--t-start-file",
                        help="as --t-start-ns, from column t_start_ns of a one-row table that the deck wrote")
    common.add_argument("--dark-start", action="store_true",
                        help="the run starts from power-down, so judge the bias at its end only")

    parser = Parser(prog="measure.py", description="Minga waveform figures")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("acquire", parents=[common])
    command.add_argument("file")
    command.add_argument("--window-bits", type=int, default=WINDOW_BITS,
                         help="bits before the end of the run that the figures are taken over")

    steps = Parser(add_help=False)
    steps.add_argument("--t-up-ns", type=float)
    steps.add_argument("--t-down-ns", type=float)
    steps.add_argument("--t-steps-file",
                       help="as --t-up-ns and --t-down-ns, from columns t_up_ns and t_down_ns "
                            "of a one-row table that the deck wrote")

    command = commands.add_parser("step", parents=[common, steps])
    command.add_argument("file")

    command = commands.add_parser("injection", parents=[common])
    command.add_argument("file")
    command.add_argument("--injection-file", required=True,
                         help="one-row table of t_start_ns, t_win_ns and the integrator's"
                              " zero_ohm and integrator_farad that the deck wrote")
    command.add_argument("--tones-file", required=True,
                         help="table of the injected tones in column bin, multiples of 1/t_win")

    command = commands.add_parser("supply")
    command.add_argument("file")
    command.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    command.add_argument("--window-file", required=True,
                         help="one-row table of t_start_ns, t_win_ns and carrier_mhz")
    command.add_argument("--tones-file", required=True, help="supply tones in column f_mhz")

    command = commands.add_parser("startup")
    command.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    command.add_argument("files", nargs="+")
    command.add_argument("--live", required=True, help="operating-point currents, one row")
    return parser


def _columns(table, names, optional):
    values = {name: table.column(name) for name in names}
    for name, wanted in optional.items():
        values[name] = table.column(name) if wanted else None
    return values


def run(args):
    def where(name):
        return os.path.join(args.dir, name)

    def seconds(nanoseconds):
        return None if nanoseconds is None else nanoseconds * 1e-9

    if args.command == "startup":
        return run_startup(args, where)
    if args.command == "supply":
        return run_supply(args, where)

    if (args.vc_lo is None) != (args.vc_hi is None):
        raise MeasureError("--vc-lo and --vc-hi go together")
    vc_range = None if args.vc_lo is None else (args.vc_lo, args.vc_hi)
    if vc_range is not None and not vc_range[0] < vc_range[1]:
        raise MeasureError("--vc-lo must lie below --vc-hi")
    if not args.ui_ps > 0:
        raise MeasureError("--ui-ps must be positive")
    table = read_table(where(args.file), label=args.file)
    t_start_ns = args.t_start_ns
    if args.t_start_file is not None:
        if t_start_ns is not None:
            raise MeasureError("--t-start-file replaces --t-start-ns")
        t_start_ns = float(read_row(where(args.t_start_file), args.t_start_file).column("t_start_ns")[0])
    if t_start_ns is not None:
        table = table.from_time(seconds(t_start_ns))
    if args.vc_range_columns:
        if vc_range is not None:
            raise MeasureError("--vc-range-columns replaces --vc-lo and --vc-hi")
        vc_range = (float(table.column("vclo")[-1]), float(table.column("vchi")[-1]))
        if not vc_range[0] < vc_range[1]:
            raise MeasureError("column vclo must lie below vchi")
    optional = {"vc": vc_range is not None, "ib": args.ib_nominal is not None}
    shared = dict(t_end=seconds(args.t_end_ns), ui=args.ui_ps * 1e-12,
                  vc_range=vc_range, ib_nominal=args.ib_nominal)
    if args.command == "acquire":
        if args.window_bits < 1:
            raise MeasureError("--window-bits must be at least 1")
        columns = _columns(table, ("time", "vout", "idd"), optional)
        return acquire(**columns, **shared, dark_start=args.dark_start,
                       window_bits=args.window_bits)
    if args.command == "injection":
        return run_injection(args, table, where, optional, shared, dark_start=args.dark_start)
    columns = _columns(table, ("time", "vout"), optional)
    t_up_ns, t_down_ns = args.t_up_ns, args.t_down_ns
    if args.t_steps_file is not None:
        if t_up_ns is not None or t_down_ns is not None:
            raise MeasureError("--t-steps-file replaces --t-up-ns and --t-down-ns")
        times = read_row(where(args.t_steps_file), args.t_steps_file)
        t_up_ns, t_down_ns = float(times.column("t_up_ns")[0]), float(times.column("t_down_ns")[0])
    if t_up_ns is None or t_down_ns is None:
        raise MeasureError("the step times need --t-steps-file or both --t-up-ns and --t-down-ns")
    return step(**columns, t_up=seconds(t_up_ns), t_down=seconds(t_down_ns),
                dark_start=args.dark_start, **shared)


def run_injection(args, table, where, optional, shared, dark_start):
    window = read_row(where(args.injection_file), args.injection_file)
    t_start = float(window.column("t_start_ns")[0]) * 1e-9
    t_window = float(window.column("t_win_ns")[0]) * 1e-9
    if not t_window > 0:
        raise MeasureError(f"{args.injection_file}: t_win_ns must be positive")
    bins = read_table(where(args.tones_file), label=args.tones_file, min_rows=2, timed=False).column("bin")
    if np.any(bins < 1) or np.any(bins != np.rint(bins)) or np.any(np.diff(bins) <= 0):
        raise MeasureError(f"{args.tones_file}: bins must be rising whole numbers from 1")
    zero_ohm = float(window.column("zero_ohm")[0])
    integrator_farad = float(window.column("integrator_farad")[0])
    if not (zero_ohm >= 0 and integrator_farad > 0):
        raise MeasureError(f"{args.injection_file}: zero_ohm and integrator_farad must be positive")
    columns = _columns(table, ("time", "vout", "vc", "vce", "iinj"), {"ib": optional["ib"]})
    figures, tones = injection(**columns, t_start=t_start, t_window=t_window,
                               frequencies=bins / t_window, ui=shared["ui"],
                               vc_range=shared["vc_range"], ib_nominal=shared["ib_nominal"],
                               dark_start=dark_start, zero_ohm=zero_ohm,
                               integrator_farad=integrator_farad)
    for tone in tones:
        print(f"# {tone.frequency / 1e6:.3f} MHz: |T| {abs(tone.gain):.3f},"
              f" {math.degrees(np.angle(tone.gain)):.1f} deg, split input"
              f" {tone.split_ratio:.0f} times the integrator's impedance")
    return figures


def run_supply(args, where):
    table = read_table(where(args.file), label=args.file)
    window = read_row(where(args.window_file), args.window_file)
    t_start = float(window.column("t_start_ns")[0]) * 1e-9
    t_window = float(window.column("t_win_ns")[0]) * 1e-9
    carrier = float(window.column("carrier_mhz")[0]) * 1e6
    time = table.column("time")
    if not (t_window > 0 and time[0] <= t_start and t_start + t_window <= time[-1] * (1 + 1e-9)):
        raise MeasureError("supply window lies outside the run")
    frequencies = read_table(where(args.tones_file), label=args.tones_file, min_rows=1,
                             timed=False).column("f_mhz") * 1e6
    for frequency in [carrier, *frequencies]:
        if frequency <= 0 or abs(frequency * t_window - round(frequency * t_window)) > 1e-6:
            raise MeasureError(f"{frequency / 1e6:g} MHz is not a whole number of periods"
                               " in the window")
    tones = supply_modulation(time, table.column("vout"), table.column("vsupply"), t_start,
                              t_window, carrier, list(frequencies),
                              tone_v=float(window.column("tone_mv")[0]) * 1e-3,
                              carrier_v=float(window.column("carrier_mv")[0]) * 1e-3)
    for tone in tones:
        print(f"# supply {tone.frequency / 1e6:g} MHz: {tone.am_db:.4f} dB per 10 mV,"
              f" {tone.pm_mrad:.3f} mrad per 10 mV")
    worst = max(tones, key=lambda tone: tone.am_db)
    return [Figure("gain_vdd_db", worst.am_db), Figure("gain_vdd_mhz", worst.frequency / 1e6)]


def run_startup(args, where):
    operating = read_row(where(args.live), args.live)
    live = {name: float(operating.column(name)[0])
            for name in operating.names if name.startswith("i_")}
    if not live:
        raise MeasureError(f"{args.live}: no i_ columns")

    runs = []
    for name in args.files:
        table = read_table(where(name), label=name)
        currents = {column: table.column(column) for column in table.names if column.startswith("i_")}
        if set(currents) != set(live):
            raise MeasureError(f"{name}: block currents {sorted(currents)} differ from"
                               f" {args.live}'s {sorted(live)}")
        runs.append((name, table.column("time"), table.column("vdd"), table.column("en"), currents))
    return startup(runs, live)


def guarded(program, command, args):
    """Figures of command(args) printed, or one line on stderr and exit status 1."""
    try:
        figures = command(args)
    except MeasureError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    except Exception as error:  # a traceback is never printed
        text = " ".join(str(error).split()) or type(error).__name__
        print(f"{program}: cannot measure: {text}", file=sys.stderr)
        return 1
    report(figures)
    return 0


def strict(args):
    with warnings.catch_warnings(), np.errstate(divide="raise", invalid="raise"):
        warnings.simplefilter("error", RuntimeWarning)
        return run(args)


def main(argv=None):
    return guarded("measure", strict, build_parser().parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
