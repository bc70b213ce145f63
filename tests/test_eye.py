# ------------------------------------------------------------------------------
# test_eye.py  Eye height, width and bit errors on known waveforms
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from minga import eye, measure, model_records, stimulus

UI = 800e-12
PS = 1e-12


# ---- Helpers -----------------------------------------------------------------

def nrz(bits, levels, edge=60 * PS, rise_shift=0.0, fall_shift=0.0, offset=0.0):
    """Corner points of an NRZ wave with linear edges, one level a bit in volts."""
    time, vout = [0.0], [levels[0] + offset]
    for index in range(1, len(bits)):
        before, after = levels[index - 1], levels[index]
        start = index * UI
        if bits[index] != bits[index - 1]:
            start += rise_shift if bits[index] else fall_shift
        time += [start, start + edge]
        vout += [before + offset, after + offset]
    time.append(len(bits) * UI)
    vout.append(levels[-1] + offset)
    return np.array(time), np.array(vout)


def pattern(count=4 * 127):
    return stimulus.prbs7(count)


def flat_levels(bits, high=0.1):
    return [high if bit else -high for bit in bits]


def whole(time):
    return time[0] + 2 * UI, time[-1] - 2 * UI


# ---- Eye height --------------------------------------------------------------

def test_height_is_inner_opening():
    bits = pattern()
    # 80 mV after every change of bit, 100 mV on repeated bits
    levels = [(0.08 if index and bits[index] != bits[index - 1] else 0.1) * (1 if bit else -1)
              for index, bit in enumerate(bits)]
    time, vout = nrz(bits, levels, edge=100 * PS, offset=0.015)
    result = eye.eye(time, vout, *whole(time))
    assert result.height_mv == pytest.approx(160.0, abs=0.5)
    assert 170.0 < result.amplitude_mvpp < 200.0


def test_height_of_flat_eye_and_inverted_sign():
    bits = pattern()
    time, vout = nrz(bits, flat_levels(bits))
    for sign in (1, -1):
        result = eye.eye(time, sign * vout, *whole(time))
        assert result.height_mv == pytest.approx(200.0, abs=0.5)
        assert result.amplitude_mvpp == pytest.approx(200.0, abs=0.5)
        assert abs(result.phase_ps) < 40.0


@pytest.mark.parametrize("weak", [10, 4 * 127 - 10])
def test_weakest_one_sets_height_early_or_late(weak):
    bits = pattern()
    if not bits[weak]:
        weak += 1 if bits[weak + 1] else 2
    levels = flat_levels(bits)
    levels[weak] = 0.03
    time, vout = nrz(bits, levels)
    assert eye.eye(time, vout, *whole(time)).height_mv == pytest.approx(130.0, abs=0.5)


# ---- Eye width and DDJ -------------------------------------------------------

def test_width_from_crossing_spread():
    bits = pattern()
    time, vout = nrz(bits, flat_levels(bits), rise_shift=25 * PS, fall_shift=-25 * PS)
    result = eye.eye(time, vout, *whole(time))
    assert result.ddj_ui == pytest.approx(50 / 800, abs=1e-4)
    assert result.width_ps == pytest.approx(750.0, abs=0.2)
    assert result.height_mv == pytest.approx(200.0, abs=0.5)


def test_clean_eye_is_open_one_ui():
    bits = pattern()
    time, vout = nrz(bits, flat_levels(bits))
    result = eye.eye(time, vout, *whole(time))
    assert result.ddj_ui == pytest.approx(0.0, abs=1e-6)
    assert result.width_ps == pytest.approx(800.0, abs=0.01)


# ---- Bit errors --------------------------------------------------------------

def test_bit_errors_find_latency_and_count():
    sent = np.array(stimulus.prbs15(2000), dtype=bool)
    decided = sent[eye.LATENCY_BITS - 3:eye.LATENCY_BITS - 3 + 1500].copy()
    assert eye.bit_errors(decided, sent) == (0, 3)
    decided[[100, 900]] ^= True
    assert eye.bit_errors(decided, sent) == (2, 3)
    errors, _ = eye.bit_errors(~sent[eye.LATENCY_BITS:eye.LATENCY_BITS + 1500], sent)
    assert errors > 600


def test_bit_errors_need_enough_sent_bits():
    with pytest.raises(measure.MeasureError):
        eye.bit_errors(np.ones(100, dtype=bool), np.ones(110, dtype=bool))


# ---- Garbled input -----------------------------------------------------------

def test_garbled_waveforms_fail():
    bits = pattern()
    time, vout = nrz(bits, flat_levels(bits))
    start, stop = whole(time)
    broken = vout.copy()
    broken[len(broken) // 2] = math.nan
    backwards = time.copy()
    backwards[10], backwards[11] = backwards[11], backwards[10]
    cases = [
        (time, np.full_like(vout, 0.1), start, stop),      # no crossings
        (time, broken, start, stop),
        (backwards, vout, start, stop),
        (time, vout[:-1], start, stop),
        (time, vout, start, time[-1] + UI),                 # window past the run
        (time, vout, start, start + 40 * UI),               # too few bits
    ]
    for case in cases:
        with pytest.raises(measure.MeasureError):
            eye.eye(*case)


def test_garbled_parameter_file_fails(tmp_path):
    folder = model_records.corner_folder(tmp_path, "tt")
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(".param vdd=1.8\n")
    with pytest.raises(model_records.RecordError):
        model_records.read_params(tmp_path, "tt")
    (folder / "model.params").write_text("pole_hz = 3e9\npost_gain = twenty\n")
    with pytest.raises(model_records.RecordError):
        model_records.read_params(tmp_path, "tt")
    (folder / "model.params").write_text("pole_hz = 3e9\npost_gain = 29\n")
    params, _ = model_records.read_params(tmp_path, "tt")
    assert params == {"pole_hz": 3e9, "post_gain": 29.0}


# ---- Sweep levels ------------------------------------------------------------

def test_sweep_levels_step_2db_from_8_to_200():
    levels = model_records.sweep_levels()
    steps = 20 * np.log10(np.diff(levels) / np.array(levels[:-1]) + 1)
    assert levels[0] == 8.0 and levels[-1] == 200.0
    assert np.allclose(steps[:-1], 2.0)
    assert 1.9 < steps[-1] <= 2.0
