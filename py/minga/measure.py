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
SMOOTH_BITS = 8
MIN_CROSSINGS = 20
BAND_DB = 1.0
RAIL_FRACTION = 0.05
STEP_FINAL_NS = 100.0
PATTERN_BITS = 127
LOOP_STEP_DB = 1.0
LOOP_REACH = 0.9
TEMPLATE_PERIODS = 2
FINAL_PERIODS = 2
SETTLE_BAND = 0.05
SEGMENT_SETTLES = 5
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


def read_table(path, label=None, min_rows=2, timed=True):
    """Read a wrdata table with a header of column names."""
    label = label or str(path)
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{label}: no such file") from None
    except OSError as error:
        raise MeasureError(f"{label}: {error.strerror}") from None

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


def damping(overshoot):
    """Damping ratio of a second-order step with this fractional overshoot."""
    if overshoot <= 0:
        return 1.0
    logarithm = math.log(overshoot)
    return max(0.0, -logarithm / math.sqrt(math.pi ** 2 + logarithm ** 2))


def phase_margin(zeta):
    """Phase margin in degrees of the loop whose closed-loop damping is zeta."""
    if zeta <= 0:
        return 0.0
    root = math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)
    return math.degrees(math.atan(2 * zeta / root))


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


# ---- AGC loop ----------------------------------------------------------------

class Segment(NamedTuple):
    time: np.ndarray
    values: np.ndarray
    position: np.ndarray


def pattern_positions(env_time, phase, ui, bits=ENVELOPE_BITS, pattern=PATTERN_BITS):
    """Place in the pattern of the first bit of each envelope sample."""
    first = np.rint((env_time - phase) / ui - 0.5 - (bits - 1) / 2).astype(np.int64)
    return np.mod(first, pattern)


def ripple_template(segment, pattern=PATTERN_BITS):
    """Level and relative ripple at each pattern position of a settled segment."""
    counts = np.bincount(segment.position, minlength=pattern)
    sums = np.bincount(segment.position, weights=segment.values, minlength=pattern)
    if counts.min() == 0 or counts.min() != counts.max():
        raise MeasureError("template segment does not hold whole pattern periods")
    level = float(sums.sum() / counts.sum())
    return level, sums / counts / level - 1


def loop_response(segments, t_step, t_stop, sign, smooth_bits=SMOOTH_BITS):
    """Phase margin and settling time of one reference step, or the reason there are none.

    segments holds the envelope before the step (whole pattern periods, the
    last one ending at the step) and after it. sign is +1 for the step up and
    -1 for the step down.
    """
    before, after = segments
    period = len(before.values) // TEMPLATE_PERIODS
    initial, ripple = ripple_template(before)
    expected = abs(initial * (10 ** (sign * LOOP_STEP_DB / 20) - 1))
    band_mv = SETTLE_BAND * expected
    drift = float(before.values[-period:].mean() - before.values[-2 * period:-period].mean())
    if abs(drift) > band_mv:
        return None, None, f"envelope still moving by {drift:+.2f} mV a period before the step"

    # The pattern's ripple is folded from the settled periods before the step and
    # at the end of the segment, and divided out as a fraction of the level. It
    # drifts with the offset loops, so the two templates are interpolated in time.
    # A second run without the step would remove it too, at twice the CPU time.
    tail = after.time >= after.time[-FINAL_PERIODS * period]
    _, ripple_after = ripple_template(Segment(*(column[tail] for column in after)))
    weight = np.clip((after.time - before.time.mean())
                     / (after.time[tail].mean() - before.time.mean()), 0.0, 1.0)
    clean = after.values / (1 + (1 - weight) * ripple[after.position]
                            + weight * ripple_after[after.position])
    final = float(clean[tail].mean())
    change = sign * (final - initial)
    if change < LOOP_REACH * expected:
        if abs(change) < (1 - LOOP_REACH) * expected:
            return None, None, "no response to the step"
        if change < 0:
            return None, None, "response reversed"
        return None, None, (f"response reaches {math.floor(100 * change / expected)} %"
                                f" of the 1 dB step")

    times = running_mean(after.time, smooth_bits)
    smooth = running_mean(clean, smooth_bits)
    last, _ = settle_point(times, smooth, final - band_mv, final + band_mv)
    settle = 0.0 if last is None else last - t_step
    if SEGMENT_SETTLES * settle > t_stop - t_step:
        return None, settle, (f"response not complete, it settles in {settle * 1e9:.0f} ns"
                              f" and the segment is {(t_stop - t_step) * 1e9:.0f} ns")

    # What remains of the ripple in the second half of the segment, which the
    # response has left by then, is taken off the excursion, so that a monotonic
    # response reads no overshoot.
    floor = float(np.abs(smooth[times >= (t_step + t_stop) / 2] - final).max())
    beyond = float((sign * (smooth - final)).max()) - floor
    return phase_margin(damping(max(0.0, beyond) / change)), settle, ""


def loop_segments(env_time, env, position, t_step, t_stop, reach, pattern=PATTERN_BITS):
    """Envelope samples of whole pattern periods before a step, and those after it."""
    ahead = np.flatnonzero(env_time + reach < t_step)
    count = TEMPLATE_PERIODS * pattern
    if len(ahead) < count:
        raise MeasureError(f"fewer than {TEMPLATE_PERIODS} pattern periods of envelope"
                           f" before the step at {t_step * 1e9:.3f} ns")
    chosen = ahead[-count:]
    after = (env_time - reach > t_step) & (env_time + reach <= t_stop)
    if after.sum() < FINAL_PERIODS * pattern:
        raise MeasureError(f"fewer than {FINAL_PERIODS} pattern periods of envelope"
                           f" after the step at {t_step * 1e9:.3f} ns")
    return (Segment(env_time[chosen], env[chosen], position[chosen]),
            Segment(env_time[after], env[after], position[after]))


def loop(time, vout, t_up, t_down, t_end=None, ui=UI_PS * 1e-12, smooth_bits=SMOOTH_BITS,
         vc=None, vc_range=None, ib=None, ib_nominal=None, dark_start=False):
    """AGC loop phase margin from 1 dB reference steps up and down."""
    names = ("pm_deg", "pm_up_deg", "pm_down_deg", "loop_settle_up_ns", "loop_settle_down_ns")
    if bias_low(ib, ib_nominal, dark_start):
        return withheld(names, "bias below half nominal")
    t_end = check_span(time, t_end)
    check_steps(time, (t_up, t_down), t_end)
    grid = fit_grid(time, vout, t_end, ui)
    env_time, env = envelope(time, vout, grid)
    position = pattern_positions(env_time, grid.phase, ui)
    reach = (ENVELOPE_BITS - 1) / 2 * ui

    margins, settling = [], []
    for direction, t_step, t_stop, sign in (("up", t_up, t_down, +1), ("down", t_down, t_end, -1)):
        segments = loop_segments(env_time, env, position, t_step, t_stop, reach)
        names = (f"pm_{direction}_deg", f"loop_settle_{direction}_ns")
        if railed(time, vc, t_stop, vc_range):
            margins.append(Figure(names[0], None, "vc parked at a rail"))
            settling.append(Figure(names[1], None, "vc parked at a rail"))
            continue
        value, settle, reason = loop_response(segments, t_step, t_stop, sign, smooth_bits)
        margins.append(Figure(names[0], value, reason))
        settling.append(Figure(names[1], None if settle is None else settle * 1e9, reason))

    failed = [figure for figure in margins if figure.value is None]
    if failed:
        worst = Figure("pm_deg", None, "; ".join(f"{figure.name}, {figure.reason}" for figure in failed))
    else:
        worst = Figure("pm_deg", min(figure.value for figure in margins))
    return [worst] + margins + settling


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

    command = commands.add_parser("loop", parents=[common, steps])
    command.add_argument("file")
    command.add_argument("--smooth-bits", type=int, default=SMOOTH_BITS)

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
    columns = _columns(table, ("time", "vout"), optional)
    t_up_ns, t_down_ns = args.t_up_ns, args.t_down_ns
    if args.t_steps_file is not None:
        if t_up_ns is not None or t_down_ns is not None:
            raise MeasureError("--t-steps-file replaces --t-up-ns and --t-down-ns")
        times = read_row(where(args.t_steps_file), args.t_steps_file)
        t_up_ns, t_down_ns = float(times.column("t_up_ns")[0]), float(times.column("t_down_ns")[0])
    if t_up_ns is None or t_down_ns is None:
        raise MeasureError("the step times need --t-steps-file or both --t-up-ns and --t-down-ns")
    if args.command == "step":
        return step(**columns, t_up=seconds(t_up_ns), t_down=seconds(t_down_ns),
                    dark_start=args.dark_start, **shared)
    if args.smooth_bits < 1:
        raise MeasureError("--smooth-bits must be at least 1")
    return loop(**columns, t_up=seconds(t_up_ns), t_down=seconds(t_down_ns),
                dark_start=args.dark_start,
                smooth_bits=args.smooth_bits, **shared)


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


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        with warnings.catch_warnings(), np.errstate(divide="raise", invalid="raise"):
            warnings.simplefilter("error", RuntimeWarning)
            figures = run(args)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    except Exception as error:  # a traceback is never printed
        text = " ".join(str(error).split()) or type(error).__name__
        print(f"measure: cannot measure: {text}", file=sys.stderr)
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
