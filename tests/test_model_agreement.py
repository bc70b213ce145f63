# ------------------------------------------------------------------------------
# test_model_agreement.py  Model fits on block runs with known answers
# ------------------------------------------------------------------------------
import math
import subprocess
import sys

import numpy as np
import pytest

from minga import model_agreement as fit

ROOT = fit.ROOT


# ---- Helpers -----------------------------------------------------------------

def write_pairs(path, scale, *vectors):
    """A wrdata file without wr_singlescale, the scale before every vector."""
    np.savetxt(path, np.column_stack([column for vector in vectors for column in (scale, vector)]))


def write_single(path, scale, *vectors):
    np.savetxt(path, np.column_stack([scale, *vectors]))


def split_lines(swing=0.6, centre=0.4, width=0.25, offset=0.01, gain_max=3.5, balance=0.04,
                slope=0.04, floor=2e-4, post=30.0):
    vc = np.arange(0.1, 0.71, 0.02)
    vdiff = offset + swing * np.tanh((centre - vc) / width)
    vc1 = 1.5 - vdiff / 2
    vc2 = 1.5 + vdiff / 2
    vga = gain_max / (1 + np.exp((vdiff - balance) / slope)) + floor
    return "\n".join(f"split {a:.6g} {b:.8g} {c:.8g} {d:.8g} {e:.8g}"
                     for a, b, c, d, e in zip(vc, vc1, vc2, vga, post * vga))


# ---- Chain -------------------------------------------------------------------

def test_split_and_vga_recovered():
    params = fit.fit_split_and_vga(split_lines())
    assert params["split_swing"] == pytest.approx(0.6, rel=0.05)
    assert params["split_centre"] == pytest.approx(0.4, abs=0.01)
    assert params["vga_gain_max"] == pytest.approx(3.5, rel=0.05)
    assert params["vga_slope"] == pytest.approx(0.04, rel=0.1)
    assert params["post_gain"] == pytest.approx(30.0, rel=0.01)


def test_split_gain_doubles_with_vga():
    low = fit.fit_split_and_vga(split_lines(gain_max=2.0))
    high = fit.fit_split_and_vga(split_lines(gain_max=4.0))
    assert high["vga_gain_max"] / low["vga_gain_max"] == pytest.approx(2.0, rel=0.05)


def test_split_too_few_points_fails():
    with pytest.raises(fit.FitError):
        fit.fit_split_and_vga("\n".join(split_lines().splitlines()[:5]))


def chain_ac(tmp_path, pole=3e9, highpass=30e3, gain=100.0):
    freq = np.geomspace(10, 20e9, 361)
    high = (freq / highpass) / np.sqrt(1 + (freq / highpass) ** 2)
    response = gain * high / (1 + (freq / pole) ** 2) ** (fit.POLES / 2)
    path = tmp_path / "chain_ac.dat"
    write_pairs(path, freq, response)
    return path


def test_chain_ac_poles_and_corner(tmp_path):
    params = fit.fit_chain_ac("rest 0.55 1.23", chain_ac(tmp_path))
    assert params["pole_hz"] == pytest.approx(3e9, rel=0.02)
    assert params["highpass_hz"] == pytest.approx(30e3, rel=0.02)
    assert params["out_cm"] == pytest.approx(1.23)


def test_chain_ac_without_rest_fails(tmp_path):
    with pytest.raises(fit.FitError):
        fit.fit_chain_ac("", chain_ac(tmp_path))


def test_chain_ac_garbled_file_fails(tmp_path):
    path = tmp_path / "chain_ac.dat"
    path.write_text("1 2\n")
    with pytest.raises(fit.FitError):
        fit.fit_chain_ac("rest 0.55 1.23", path)


def test_outbuf_limit(tmp_path):
    drive = np.arange(-0.72, 0.721, 0.01)
    path = tmp_path / "outbuf_limit.dat"
    write_pairs(path, drive, 0.3 * np.tanh(5 * drive / 0.3))
    assert fit.fit_outbuf(path)["out_limit"] == pytest.approx(0.3, rel=0.01)


# ---- Detector ----------------------------------------------------------------

def test_preamp_and_replica(tmp_path):
    vd = np.arange(-0.3, 0.301, 0.01)
    qp = 1.05 + 0.25 * np.tanh(vd / 0.12)
    qn = 1.05 - 0.25 * np.tanh(vd / 0.12)
    rp = np.full_like(vd, 1.2)
    pkp = qp - 0.68
    vrp = np.full_like(vd, 0.47)
    path = tmp_path / "detector_dc.dat"
    write_pairs(path, vd, qp, qn, rp, pkp, vrp)
    params = fit.fit_preamp(path, 0.2)
    assert params["pre_swing"] == pytest.approx(0.25, rel=0.02)
    assert params["pre_linear"] == pytest.approx(0.12, rel=0.03)
    assert params["follower_drop"] == pytest.approx(0.68, abs=1e-3)
    replica = params["pre_cm"] + params["pre_swing"] * math.tanh(0.1 / params["pre_linear"]) - params["replica_drop"]
    assert replica == pytest.approx(0.47, abs=1e-3)


def detector_run(tmp_path, bleed=2e6, drop=0.7, slope=0.04, release=75e-9, bias_time=40e-9):
    """A square wave stopped at 199.2 ns, followed by the detector equations."""
    dt = 5e-12
    time = np.arange(0, 260e-9, dt)
    polarity = np.where((time % 3.2e-9) < 1.6e-9, 1.0, -1.0)
    vd = polarity * np.where(time < 199.2e-9, 0.1, 0.0) * (time > 61.6e-9)
    qp = 1.05 + 0.25 * np.tanh(vd / 0.12)
    qn = 1.05 - 0.25 * np.tanh(vd / 0.12)
    holds = np.zeros((2, len(time)))
    for index in range(1, len(time)):
        for side, q in ((0, qp[index]), (1, qn[index])):
            previous = holds[side, index - 1]
            if time[index] < release:
                holds[side, index] = 0.0
                continue
            argument = min((q - previous - drop) / slope, 60.0)
            holds[side, index] = previous + slope * math.log1p(dt * bleed * math.exp(argument) / slope) - dt * bleed
    rst = np.where(time < release, 1.8, 0.0)
    bias = np.where(time < bias_time, 0.0, 0.117)
    path = tmp_path / "detector_step.dat"
    mean = holds.mean(axis=0)
    write_single(path, time, vd, qp, qn, holds[0], holds[1], mean, mean, rst, bias)
    return path


def test_detector_step_recovered(tmp_path):
    params = {"pre_cm": 1.05, "pre_swing": 0.25, "pre_linear": 0.12, "follower_drop": 0.7}
    result = fit.fit_detector_step(detector_run(tmp_path), params, 2.05e-9, 150e-9)
    assert result["bleed_slew"] == pytest.approx(2e6, rel=0.05)
    assert result["follower_slope"] == pytest.approx(0.04, abs=0.006)
    assert result["follower_drop"] == pytest.approx(0.7, abs=0.006)
    assert result["live_s"] * math.log(2) == pytest.approx(75e-9 - 2.05e-9, rel=0.01)
    assert result["bias_level"] == pytest.approx(1 - math.exp(-(40e-9 - 2.05e-9) / result["live_s"]), rel=0.01)


def test_detector_step_bleed_tenfold(tmp_path):
    params = {"pre_cm": 1.05, "pre_swing": 0.25, "pre_linear": 0.12, "follower_drop": 0.7}
    result = fit.fit_detector_step(detector_run(tmp_path, bleed=0.2e6), params, 2.05e-9, 150e-9)
    assert result["bleed_slew"] == pytest.approx(0.2e6, rel=0.1)


def test_detector_bias_after_release_fails(tmp_path):
    path = detector_run(tmp_path, bias_time=100e-9)
    with pytest.raises(fit.FitError):
        fit.fit_detector_step(path, {"pre_cm": 1.05, "pre_swing": 0.25, "pre_linear": 0.12,
                                     "follower_drop": 0.7}, 2.05e-9, 150e-9)


def test_detector_never_released_fails(tmp_path):
    path = detector_run(tmp_path, release=1.0)
    with pytest.raises(fit.FitError):
        fit.fit_detector_step(path, {"pre_cm": 1.05, "pre_swing": 0.25, "pre_linear": 0.12,
                                     "follower_drop": 0.7}, 2.05e-9, 150e-9)


# ---- Integrator --------------------------------------------------------------

def integrator_files(tmp_path, gm=5e-5, cap=11e-12, zero=1800.0, low=0.16, high=0.53):
    error = np.arange(-0.3, 0.301, 0.005)
    source = -gm * 0.1 * np.tanh((error - 0.003) / 0.1) - 30e-6 * fit.boost_shape(error, 0.03, 0.08)
    write_pairs(tmp_path / "integrator_dc.dat", error, -source)
    freq = np.geomspace(1e5, 1e9, 41)
    impedance = zero + 1 / (2j * math.pi * freq * cap)
    write_pairs(tmp_path / "integrator_ac.dat", freq, impedance.real, impedance.imag)
    sink = float(np.interp(0.1, error, -source))
    time = np.arange(0, 700e-9, 1e-9)
    vc = np.where(time < 300e-9, low - zero * sink, high)
    write_single(tmp_path / "integrator_tran.dat", time, vc)


def test_integrator_recovered(tmp_path):
    integrator_files(tmp_path)
    params = fit.fit_integrator(tmp_path)
    assert params["int_gm"] == pytest.approx(5e-5, rel=0.03)
    assert params["int_offset"] == pytest.approx(0.003, abs=5e-4)
    assert params["int_cap"] == pytest.approx(11e-12, rel=0.01)
    assert params["zero_res"] == pytest.approx(1800, rel=0.01)
    assert params["clamp_lo"] == pytest.approx(0.16, abs=1e-3)
    assert params["clamp_hi"] == pytest.approx(0.53, abs=1e-3)
    assert params["sink_boost"] == pytest.approx(30e-6, rel=0.1)


def test_integrator_reversed_fails(tmp_path):
    integrator_files(tmp_path, gm=-5e-5)
    with pytest.raises(fit.FitError):
        fit.fit_integrator(tmp_path)


# ---- Agreement ---------------------------------------------------------------

def test_detector_settings_from_the_decks():
    assert fit.detector_settings() == pytest.approx((2.05e-9, 420e-9, 0.2))


def test_amplitude_error_takes_the_larger_in_either_order():
    small, large = (201.0, 200.0), (180.0, 200.0)
    expected = abs(20 * math.log10(180 / 200))
    assert fit.amplitude_error_db([small, large]) == pytest.approx(expected)
    assert fit.amplitude_error_db([large, small]) == pytest.approx(expected)
    assert fit.amplitude_error_db([(400.0, 200.0)]) == pytest.approx(6.0206, rel=1e-4)


def test_amplitude_error_missing_fails():
    with pytest.raises(fit.FitError):
        fit.amplitude_error_db([(None, 200.0)])
    with pytest.raises(fit.FitError):
        fit.amplitude_error_db([])


def test_command_without_signoff_folders_fails():
    done = subprocess.run([sys.executable, str(ROOT / "py" / "minga" / "model_agreement.py")],
                          capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"}, timeout=60)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr
