# ------------------------------------------------------------------------------
# eye.py  Eye opening and jitter of long PRBS runs
# ------------------------------------------------------------------------------
from typing import NamedTuple

import numpy as np

from minga import measure

UI = measure.UI_PS * 1e-12
PHASES = 81
MIN_BITS = 127
LATENCY_BITS = 16
PLATEAU = 1e-3


class Eye(NamedTuple):
    height_mv: float
    width_ps: float
    ddj_ui: float
    phase_ps: float
    amplitude_mvpp: float
    centres: np.ndarray
    decided: np.ndarray


def check_wave(time, vout, start, stop):
    time = np.asarray(time, dtype=np.float64)
    vout = np.asarray(vout, dtype=np.float64)
    if time.ndim != 1 or time.shape != vout.shape or len(time) < 2:
        raise measure.MeasureError("time and vout must be rows of equal length")
    if not (np.isfinite(time).all() and np.isfinite(vout).all()):
        raise measure.MeasureError("NaN or infinite value in the waveform")
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise measure.MeasureError("time goes backwards or does not advance")
    if not time[0] <= start < stop <= time[-1]:
        raise measure.MeasureError(f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies"
                                   f" outside the run ({time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns)")
    return time, vout


def window_grid(time, vout, start, stop, ui=UI):
    """Bit grid fitted to the crossings of vout inside (start, stop]."""
    crossings = measure.zero_crossings(time, vout)
    crossings = crossings[(crossings > start) & (crossings <= stop)]
    if len(crossings) < measure.MIN_CROSSINGS:
        raise measure.MeasureError(f"{len(crossings)} zero crossings of vout in the window,"
                                   f" at least {measure.MIN_CROSSINGS} needed")
    return measure.Grid(measure.grid_phase(crossings, ui), ui, start, stop, crossings)


def eye(time, vout, start, stop, ui=UI, phases=PHASES):
    """Eye of vout over the bits whose whole UI lies in [start, stop].

    Each bit is decided by the sign of vout at its centre on the bit grid. At
    every sampling phase across the UI the opening is the lowest one less the
    highest zero, and the eye height is the largest opening. The eye width is
    the UI less the peak-to-peak spread of the crossings about the grid, which
    is the DDJ of measure.py. The best phase is the middle of the phases whose
    opening lies within 0.1 % of the height.
    """
    time, vout = check_wave(time, vout, start, stop)
    grid = window_grid(time, vout, start, stop, ui)
    centres = measure.bit_centres(grid.phase, ui, start + ui / 2, stop - ui / 2)
    if len(centres) < MIN_BITS:
        raise measure.MeasureError(f"{len(centres)} bits in the window, at least {MIN_BITS} needed")

    # Samples of every bit at every phase
    offsets = np.linspace(-ui / 2, ui / 2, phases)
    samples = np.interp(centres[:, None] + offsets, time, vout)
    decided = samples[:, phases // 2] > 0
    if decided.all() or not decided.any():
        raise measure.MeasureError("no ones or no zeros at the bit centres of the window")

    opening = samples[decided].min(axis=0) - samples[~decided].max(axis=0)
    best = plateau_middle(opening)
    ddj = measure.jitter_ui(grid)
    return Eye(height_mv=1e3 * float(opening.max()), width_ps=1e12 * ui * (1 - ddj), ddj_ui=ddj,
               phase_ps=1e12 * float(offsets[best]), amplitude_mvpp=measure.amplitude_mvpp(time, vout, grid),
               centres=centres, decided=decided)


def plateau_middle(values, tolerance=PLATEAU):
    """Middle of the run of values within tolerance of the largest, about its first maximum."""
    top = int(np.argmax(values))
    near = values >= values[top] - tolerance * abs(values[top])
    left = right = top
    while left > 0 and near[left - 1]:
        left -= 1
    while right < len(values) - 1 and near[right + 1]:
        right += 1
    return (left + right) // 2


def bit_errors(decided, sent, latency_bits=LATENCY_BITS):
    """Fewest mismatches of the decided bits against the sent bits, and the latency in bits.

    sent holds the bits sent from latency_bits before the first decided bit
    on, so every latency from 0 to latency_bits is tried.
    """
    decided = np.asarray(decided, dtype=bool)
    sent = np.asarray(sent, dtype=bool)
    if len(sent) < len(decided) + latency_bits:
        raise measure.MeasureError("fewer sent bits than decided bits and the latencies tried")
    best = None
    for latency in range(latency_bits + 1):
        start = latency_bits - latency
        errors = int(np.count_nonzero(decided != sent[start:start + len(decided)]))
        if best is None or errors < best[0]:
            best = (errors, latency)
    return best
