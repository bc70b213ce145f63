# ------------------------------------------------------------------------------
# test_measure.py  Waveform figures on known waveforms
# ------------------------------------------------------------------------------
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import make_cases as cases
from minga import measure

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "py" / "minga" / "measure.py"
NS = 1e-9
UI = 800e-12


# ---- Helpers -----------------------------------------------------------------

def run(*args, cwd=ROOT, env=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    environment.update(env or {})
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], cwd=cwd,
                          env=environment, capture_output=True, text=True, timeout=60)


def case(name):
    return CASES / name


def printed(result):
    """Figures and withheld names of a successful run."""
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    values, withheld = {}, {}
    for line in result.stdout.splitlines():
        if line.startswith("# ") and " not printed: " not in line:
            continue
        if line.startswith("# "):
            name, reason = line[2:].split(" not printed: ")
            withheld[name] = reason
        else:
            name, value = line.split(" = ")
            assert "e" not in value.lower(), line
            values[name] = float(value)
    return values, withheld


def assert_refused(result):
    assert result.returncode != 0
    assert result.stdout == ""
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith("measure: ")
    assert "Traceback" not in result.stderr


def by_name(figures):
    return {figure.name: figure for figure in figures}


def reference_step(level_db, t_step, t_stop, span=100 * NS):
    """Settling time and overshoot of an analytic envelope in dB, on a fine grid."""
    time = np.linspace(t_step, t_stop, 1_000_001)[1:]
    level = level_db(time)
    final = level[time >= t_stop - span].mean()
    outside = np.flatnonzero(np.abs(level - final) > 1.0)
    settle = (time[outside[-1]] - t_step) / NS
    first = outside[0]
    side = np.sign(level[first] - final)
    back = first + np.flatnonzero(side * (level[first:] - final) <= 0)[0]
    overshoot = max(0.0, float((-side * (level[back:] - final)).max()))
    return settle, overshoot


# ---- Case files --------------------------------------------------------------

def test_cases_match_their_generator(tmp_path):
    written = cases.write(tmp_path)
    assert written
    for name in written:
        assert (tmp_path / name).read_bytes() == case(name).read_bytes(), name


def test_cases_carry_banner_and_stay_small():
    for path in CASES.glob("*.txt"):
        assert path.read_text().splitlines()[0] == cases.BANNER, path.name
        assert path.stat().st_size < 200_000, path.name


# ---- Garbled input -----------------------------------------------------------

GARBLED = ["garbled_empty.txt", "garbled_header_only.txt", "garbled_one_row.txt",
           "garbled_no_vout.txt", "garbled_text.txt", "garbled_nan.txt",
           "garbled_truncated.txt", "garbled_backwards.txt", "no_such_file.txt"]


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_file_is_refused(name):
    assert_refused(run("acquire", case(name)))


@pytest.mark.parametrize("command", [["step", "--t-up-ns", "20", "--t-down-ns", "60"],
                                     ["injection", "--injection-file", "i.txt", "--tones-file", "t.txt"]])
def test_garbled_file_is_refused_by_every_command(command):
    assert_refused(run(command[0], case("garbled_text.txt"), *command[1:]))
    assert_refused(run(command[0], case("garbled_truncated.txt"), *command[1:]))


def test_zero_byte_file_is_refused(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    assert_refused(run("acquire", "empty.txt", "--dir", tmp_path))


def test_file_without_header_is_refused(tmp_path):
    rows = case("acquire_short.txt").read_text().splitlines()[2:]
    (tmp_path / "bare.txt").write_text("\n".join(rows) + "\n")
    result = run("acquire", tmp_path / "bare.txt")
    assert_refused(result)
    assert "header" in result.stderr


def test_garbled_base_is_clean():
    values, withheld = printed(run("acquire", case("acquire_short.txt")))
    assert not withheld
    assert values["vout_mvpp"] == pytest.approx(200.0, abs=0.01)
    assert values["ddj_ui"] == pytest.approx(0.0, abs=1e-4)
    assert values["acquire_ns"] == 0
    assert values["idd_ma"] == pytest.approx(12.0, abs=1e-6)


def test_missing_column_is_refused(tmp_path):
    assert_refused(run("startup", case("acquire_short.txt"), "--live", case("bias_live.txt")))
    lines = case("acquire_short.txt").read_text().splitlines()[1:]
    without_vc = [" ".join(field for index, field in enumerate(line.split()) if index != 2) for line in lines]
    (tmp_path / "without_vc.txt").write_text("\n".join(without_vc) + "\n")
    assert printed(run("acquire", tmp_path / "without_vc.txt"))[0]
    assert_refused(run("acquire", tmp_path / "without_vc.txt", "--vc-lo", "0.2", "--vc-hi", "1.6"))


def test_columns_are_found_by_name(tmp_path):
    lines = case("acquire_200mv.txt").read_text().splitlines()
    order = [4, 2, 0, 3, 1]
    shuffled = [" ".join(line.split()[index] for index in order) for line in lines[1:]]
    (tmp_path / "shuffled.txt").write_text("\n".join(shuffled) + "\n")
    assert printed(run("acquire", tmp_path / "shuffled.txt")) == \
        printed(run("acquire", case("acquire_200mv.txt")))


def test_bad_options_give_one_line():
    assert_refused(run("injection", case("acquire_200mv.txt")))
    assert_refused(run("acquire", case("acquire_200mv.txt"), "--vc-lo", "0.2"))
    assert_refused(run("acquire", case("acquire_200mv.txt"), "--vc-lo", "1.5", "--vc-hi", "0.5"))
    assert_refused(run("acquire", case("acquire_200mv.txt"), "--t-end-ns", "900"))
    assert_refused(run("acquire", case("acquire_200mv.txt"), "--t-end-ns", "80"))
    assert_refused(run("frobnicate", case("acquire_200mv.txt")))


# ---- Crossings and grid ------------------------------------------------------

def test_crossings_interpolate_both_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([-1.0, 3.0, 3.0, -1.0, -1.0])
    assert measure.zero_crossings(time, signal) == pytest.approx([0.25, 2.75])


def test_grid_phase_wraps_about_the_edge():
    crossings = np.arange(40) * UI + np.where(np.arange(40) % 2, 0.03, -0.03) * UI + 5 * NS
    phase = measure.grid_phase(crossings, UI)
    assert math.remainder(phase - 5 * NS, UI) == pytest.approx(0.0, abs=1e-15)
    deviation = measure.grid_deviation(crossings, phase, UI)
    assert (deviation.max() - deviation.min()) / UI == pytest.approx(0.06)


def test_bit_centres_lie_half_a_ui_from_edges():
    centres = measure.bit_centres(0.1 * UI, UI, 0.0, 10 * UI)
    assert len(centres) == 10
    assert centres[0] == pytest.approx(0.6 * UI)
    assert np.diff(centres) == pytest.approx(np.full(9, UI))


def test_ddj_ignores_a_disturbance_just_before_the_window():
    # Edges of the 18 bits that end 2 bits before the window come 0.3 UI late.
    count = int(round(600 * NS / UI))
    first = count - measure.WINDOW_BITS
    shift = np.zeros(count)
    shift[first - 20:first - 2] = 0.3 * UI
    time, vout = cases.nrz(600 * NS, lambda t: np.full_like(t, 0.1), shift)
    crossings = measure.zero_crossings(time, vout)
    start = time[-1] - measure.WINDOW_BITS * UI
    assert ((crossings > start - 20 * UI) & (crossings <= start)).sum() > 5
    figures = by_name(measure.acquire(time, vout, np.zeros_like(time)))
    assert figures["ddj_ui"].value == pytest.approx(0.0, abs=1e-6)


def sparse_nrz(bits, run):
    """Differential NRZ of 100 mV a side that toggles every run bits, as (time, vout)."""
    return nrz(np.where((np.arange(bits) // run) % 2 == 0, 1.0, -1.0))


def nrz(level):
    """Differential NRZ of 100 mV a side with the given bit signs, as (time, vout)."""
    bits = len(level)
    edges = np.flatnonzero(level[1:] != level[:-1]) + 1
    time = np.concatenate(([0.0], (np.arange(bits) + 0.5) * UI, edges * UI - cases.EDGE / 2,
                           edges * UI + cases.EDGE / 2, [bits * UI]))
    signs = np.concatenate(([level[0]], level, level[edges - 1], level[edges], [level[-1]]))
    order = np.argsort(time, kind="stable")
    return time[order], 0.1 * signs[order]


def test_too_few_crossings_in_the_window_are_refused(tmp_path):
    # A short record that toggles every 12 bits has 10 crossings in its last 127 bits.
    time, vout = sparse_nrz(140, 12)
    window = measure.zero_crossings(time, vout) > time[-1] - measure.WINDOW_BITS * UI
    assert 3 <= window.sum() < measure.MIN_CROSSINGS
    with pytest.raises(measure.MeasureError, match="zero crossings"):
        measure.acquire(time, vout, np.zeros_like(time))
    table = np.column_stack((time, vout, np.zeros_like(time)))
    np.savetxt(tmp_path / "sparse.dat", table, header="time vout idd", comments="")
    result = run("acquire", tmp_path / "sparse.dat")
    assert_refused(result)
    assert "zero crossings" in result.stderr
    assert printed(run("acquire", case("acquire_short.txt")))[0]


# ---- Acquisition -------------------------------------------------------------

def test_envelope_of_long_runs_leaves_the_offset_out():
    # Toggling data with a run of 12 ones and one of 12 zeros, 200 mVpp, 10 mV offset
    level = np.tile([1.0, -1.0], 150)
    level[100:112] = 1.0
    level[200:212] = -1.0
    time, vout = nrz(level)
    vout = vout + 0.010
    grid = measure.fit_grid(time, vout, time[-1], UI, 250)
    env_time, env = measure.envelope(time, vout, grid)
    assert np.abs(env - 200.0).max() < 1.0
    figures = by_name(measure.acquire(time, vout, np.zeros_like(time), window_bits=250))
    assert figures["vos_mv"].value == pytest.approx(10.0, abs=0.1)
    assert figures["acquire_ns"].value == pytest.approx(0.0, abs=1e-9)


def test_acquire_rising_amplitude():
    values, withheld = printed(run("acquire", case("acquire_200mv.txt")))
    tau = cases.ACQUIRE_200["tau"] / NS
    assert not withheld
    assert values["vout_mvpp"] == pytest.approx(200.0, abs=0.1)
    assert values["ddj_ui"] == pytest.approx(0.10, abs=0.002)
    assert values["acquire_ns"] == pytest.approx(-tau * math.log(1 - 10 ** (-1 / 20)), abs=0.3)
    assert values["idd_ma"] == pytest.approx(10 + 5 * (600 - 127 * 0.4) / 600, abs=0.005)


def test_acquire_falling_amplitude():
    values, withheld = printed(run("acquire", case("acquire_150mv.txt"),
                                   "--vc-lo", "0.2", "--vc-hi", "1.8", "--ib-nominal", "100e-6"))
    tau = cases.ACQUIRE_150["tau"] / NS
    assert not withheld
    assert values["vout_mvpp"] == pytest.approx(150.0, abs=0.1)
    assert values["ddj_ui"] == pytest.approx(0.05, abs=0.002)
    assert values["acquire_ns"] == pytest.approx(tau * math.log(2 / (10 ** (1 / 20) - 1)), abs=0.3)
    assert values["idd_ma"] == pytest.approx(6 + 4 * (600 - 127 * 0.4) / 600, abs=0.005)


def test_acquire_window_ends_at_t_end():
    values, _ = printed(run("acquire", case("acquire_200mv.txt"), "--t-end-ns", "400"))
    assert values["vout_mvpp"] == pytest.approx(200.0, abs=0.1)
    assert values["idd_ma"] == pytest.approx(10 + 5 * (400 - 127 * 0.4) / 600, abs=0.005)


def last_envelope_time(time, vout):
    return envelope_of(time, vout)[0][-1] / NS


def test_acquire_still_rising_reads_the_last_sample():
    # 2 dB across the window, faster towards its end: the envelope ends
    # outside the 1 dB band about the window's amplitude.
    window = measure.WINDOW_BITS * UI
    start = 600 * NS - window
    rise_db = lambda t: 2 * np.expm1(3 * (t - start) / window) / math.expm1(3)
    time, vout = cases.nrz(600 * NS, lambda t: 0.1 * 10 ** (rise_db(t) / 20))
    figures = by_name(measure.acquire(time, vout, np.zeros_like(time)))
    _, env = envelope_of(time, vout)
    assert 20 * math.log10(env[-1] / figures["vout_mvpp"].value) > 1.0
    assert figures["acquire_ns"].value == pytest.approx(last_envelope_time(time, vout), abs=1e-6)
    assert figures["acquire_ns"].value > 590


def test_acquire_that_never_settles_reads_the_last_sample():
    # 3 dB for every window length, from the start of the run to its end
    window = measure.WINDOW_BITS * UI
    time, vout = cases.nrz(600 * NS, lambda t: 0.1 * 10 ** (3 * (t - 600 * NS) / window / 20))
    figures = by_name(measure.acquire(time, vout, np.zeros_like(time)))
    assert figures["acquire_ns"].value == pytest.approx(last_envelope_time(time, vout), abs=1e-6)


def test_acquire_after_498_ns_reads_its_true_time():
    # A 900 ns run whose amplitude starts to rise at 450 ns with a 60 ns time constant
    start, tau = 450 * NS, 60 * NS
    rise = lambda t: 0.1 * (1 - 0.9 * np.exp(-np.maximum(t - start, 0.0) / tau))
    time, vout = cases.nrz(900 * NS, rise)
    figures = by_name(measure.acquire(time, vout, np.zeros_like(time)))
    low = figures["vout_mvpp"].value * 10 ** (-1 / 20)
    expected = (start + tau * math.log(0.9 * 200 / (200 - low))) / NS
    assert expected > 570
    assert figures["acquire_ns"].value == pytest.approx(expected, abs=0.5)


def test_acquire_polarity_of_supply_and_data():
    time, vout = cases.nrz(200 * NS, lambda t: np.full_like(t, 0.075))
    idd = np.full_like(time, -9e-3)
    plain = by_name(measure.acquire(time, vout, idd))
    inverted = by_name(measure.acquire(time, -vout, -idd))
    for name in ("vout_mvpp", "ddj_ui", "idd_ma"):
        assert plain[name].value == pytest.approx(inverted[name].value, abs=1e-9)
    assert plain["vout_mvpp"].value == pytest.approx(150.0, abs=1e-6)
    assert plain["idd_ma"].value == pytest.approx(9.0)


def test_acquire_amplitude_ignores_offset():
    time, vout = cases.nrz(200 * NS, lambda t: np.full_like(t, 0.1), offset=5e-3)
    figures = by_name(measure.acquire(time, vout, np.zeros_like(time)))
    assert figures["vout_mvpp"].value == pytest.approx(200.0, abs=1e-6)
    assert figures["ddj_ui"].value == pytest.approx(2 * 0.5 * cases.EDGE * 5 / 100 / UI, abs=1e-4)


@pytest.mark.parametrize("offset", [5e-3, -5e-3, 12e-3])
def test_acquire_offset_magnitude(offset):
    time, vout = cases.nrz(200 * NS, lambda t: np.full_like(t, 0.1), offset=offset)
    figures = by_name(measure.acquire(time, vout, np.zeros_like(time)))
    assert figures["vos_mv"].value == pytest.approx(abs(offset) * 1e3, abs=1e-6)


def test_acquire_offset_zero_for_balanced_data():
    values, _ = printed(run("acquire", case("acquire_200mv.txt")))
    assert values["vos_mv"] == pytest.approx(0.0, abs=0.05)


def spiked(height, lead=0.2 * UI, rising=True, falling=True, outward=True, offset=0.0):
    """NRZ of 100 mV a side with a triangular spike 0.2 UI ahead of chosen crossings."""
    coarse, level = cases.nrz(200 * NS, lambda t: np.full_like(t, 0.1), offset=offset)
    time = np.arange(0.0, coarse[-1], 5e-12)
    vout = np.interp(time, coarse, level)
    for crossing in measure.zero_crossings(time, vout - offset):
        up = np.interp(crossing + 1e-12, time, vout) > np.interp(crossing - 1e-12, time, vout)
        if (up and not rising) or (not up and not falling):
            continue
        sign = -1.0 if up else 1.0
        vout += (sign if outward else -sign) * height * np.clip(
            1 - np.abs(time - (crossing - lead)) / 40e-12, 0.0, None)
    return time, vout


def peak(time, vout):
    return by_name(measure.acquire(time, vout, np.zeros_like(time)))["peak_mv"].value


@pytest.mark.parametrize("offset", [0.0, 8e-3])
def test_acquire_peak_of_clean_data(offset):
    time, vout = cases.nrz(200 * NS, lambda t: np.full_like(t, 0.1), offset=offset)
    assert peak(time, vout) == pytest.approx(0.0, abs=1e-6)
    values, _ = printed(run("acquire", case("acquire_200mv.txt")))
    assert values["peak_mv"] == pytest.approx(0.0, abs=0.5)


@pytest.mark.parametrize("height", [5e-3, 12.4e-3, 26.2e-3])
def test_acquire_peak_reads_the_spike(height):
    assert peak(*spiked(height)) == pytest.approx(height * 1e3, rel=0.03)


@pytest.mark.parametrize("rising, falling", [(True, False), (False, True)])
def test_acquire_peak_on_either_edge(rising, falling):
    assert peak(*spiked(15e-3, rising=rising, falling=falling)) == pytest.approx(15.0, rel=0.03)


def test_acquire_peak_same_for_inverted_data():
    time, vout = spiked(15e-3, rising=True, falling=False, offset=6e-3)
    assert peak(time, -vout) == pytest.approx(peak(time, vout), rel=1e-9)
    assert peak(time, vout) == pytest.approx(15.0, rel=0.03)


@pytest.mark.parametrize("ones, zeros", [(20e-3, 8e-3), (8e-3, 20e-3)])
def test_acquire_peak_takes_the_larger_side(ones, zeros):
    time, first = spiked(ones, rising=False)
    _, second = spiked(zeros, falling=False)
    vout = first + second - spiked(0.0)[1]
    assert peak(time, vout) == pytest.approx(20.0, rel=0.03)


def test_acquire_peak_ignores_inward_spikes():
    assert peak(*spiked(30e-3, outward=False)) == pytest.approx(0.0, abs=1e-6)


def test_acquire_peak_ignores_spikes_before_the_window():
    time, vout = cases.nrz(200 * NS, lambda t: np.full_like(t, 0.1))
    early = time < 200 * NS - 130 * UI
    vout = np.where(early, 3 * vout, vout)
    assert peak(time, vout) == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("name", ["garbled_nan.txt", "garbled_truncated.txt", "acquire_dead.txt"])
def test_acquire_peak_refused_with_the_rest(name):
    result = run("acquire", case(name))
    assert_refused(result)
    assert "peak_mv" not in result.stdout


@pytest.mark.parametrize("low, high, parked", [
    (0.0, 1.0 / 0.96, True), (0.0, 1.0 / 0.94, False),
    (0.92 / 0.96, 2.0, True), (0.88 / 0.94, 2.0, False)])
def test_acquire_vc_rail(low, high, parked):
    values, withheld = printed(run("acquire", case("acquire_200mv.txt"),
                                   "--vc-lo", f"{low:.6f}", "--vc-hi", f"{high:.6f}"))
    assert {"vout_mvpp", "ddj_ui", "idd_ma"} <= set(values)
    if parked:
        assert withheld == {"acquire_ns": "vc parked at a rail"}
    else:
        assert not withheld and "acquire_ns" in values


@pytest.mark.parametrize("nominal, low", [(190e-6, False), (210e-6, True)])
def test_acquire_bias_threshold(nominal, low):
    values, withheld = printed(run("acquire", case("acquire_200mv.txt"), "--ib-nominal", nominal))
    if low:
        assert not values and set(withheld) == set(measure.ACQUIRE_FIGURES)
    else:
        assert not withheld and len(values) == len(measure.ACQUIRE_FIGURES)


@pytest.mark.parametrize("row", [0, -1])
def test_acquire_bias_at_first_and_last_row(row):
    time, vout = cases.nrz(200 * NS, lambda t: np.full_like(t, 0.1))
    ib = np.full_like(time, 100e-6)
    ib[row] = 40e-6
    figures = measure.acquire(time, vout, np.zeros_like(time), ib=ib, ib_nominal=100e-6)
    assert all(figure.value is None for figure in figures)
    ib[row] = 100e-6
    ib[len(ib) // 2] = 40e-6
    figures = measure.acquire(time, vout, np.zeros_like(time), ib=ib, ib_nominal=100e-6)
    assert all(figure.value is not None for figure in figures)


def test_acquire_from_power_down_judges_the_end():
    time, vout = cases.nrz(200 * NS, lambda t: np.full_like(t, 0.1))
    ib = np.full_like(time, 100e-6)
    ib[: len(ib) // 4] = 0.0
    figures = measure.acquire(time, vout, np.zeros_like(time), ib=ib, ib_nominal=100e-6,
                              dark_start=True)
    assert all(figure.value is not None for figure in figures)
    figures = measure.acquire(time, vout, np.zeros_like(time), ib=ib, ib_nominal=100e-6)
    assert all(figure.value is None for figure in figures)
    ib[-1] = 40e-6
    figures = measure.acquire(time, vout, np.zeros_like(time), ib=ib, ib_nominal=100e-6,
                              dark_start=True)
    assert all(figure.value is None for figure in figures)


def write_run(folder):
    """600 ns of data that settles at 300 ns, as run.dat with no supply current."""
    time, vout = cases.nrz(600 * NS, lambda t: np.where(t < 300 * NS, 0.02, 0.1))
    table = np.column_stack((time, vout, np.zeros_like(time)))
    np.savetxt(folder / "run.dat", table, header="time vout idd", comments="")


def test_acquire_counts_from_start_time(tmp_path):
    # Settles at 300 ns on an absolute clock, so 100 ns after a start at 200 ns
    write_run(tmp_path)
    values, _ = printed(run("acquire", "run.dat", "--dir", tmp_path))
    late, _ = printed(run("acquire", "run.dat", "--dir", tmp_path, "--t-start-ns", 200))
    assert values["acquire_ns"] == pytest.approx(300, abs=8)
    assert late["acquire_ns"] == pytest.approx(values["acquire_ns"] - 200, abs=0.01)
    assert late["vout_mvpp"] == pytest.approx(values["vout_mvpp"], rel=1e-9)
    assert_refused(run("acquire", "run.dat", "--dir", tmp_path, "--t-start-ns", 700))


def test_acquire_reads_start_time_from_file(tmp_path):
    write_run(tmp_path)
    (tmp_path / "start.dat").write_text("t_start_ns\n200\n")
    given, _ = printed(run("acquire", "run.dat", "--dir", tmp_path, "--t-start-ns", 200))
    read, _ = printed(run("acquire", "run.dat", "--dir", tmp_path, "--t-start-file", "start.dat"))
    assert read == given
    assert_refused(run("acquire", "run.dat", "--dir", tmp_path, "--t-start-file", "start.dat",
                       "--t-start-ns", 200))
    assert_refused(run("acquire", "run.dat", "--dir", tmp_path, "--t-start-file", "absent.dat"))


@pytest.mark.parametrize("text", ["t_start_ns\n200\n300\n", "t_end_ns\n200\n", "t_start_ns\n"])
def test_bad_start_file_is_refused(tmp_path, text):
    write_run(tmp_path)
    (tmp_path / "start.dat").write_text(text)
    assert_refused(run("acquire", "run.dat", "--dir", tmp_path, "--t-start-file", "start.dat"))


def test_acquire_window_length_in_bits():
    default, _ = printed(run("acquire", case("acquire_window.txt")))
    short, _ = printed(run("acquire", case("acquire_window.txt"), "--window-bits", 127))
    long, withheld = printed(run("acquire", case("acquire_window.txt"), "--window-bits", 250))
    assert short == default
    assert default["ddj_ui"] == pytest.approx(0.0, abs=1e-4)
    assert not withheld
    assert long["ddj_ui"] == pytest.approx(cases.WINDOW["ddj_ui"], abs=0.002)
    assert long["vout_mvpp"] == pytest.approx(cases.WINDOW["mvpp"], abs=0.1)


def test_acquire_window_longer_than_the_run_is_refused():
    assert printed(run("acquire", case("acquire_short.txt"), "--window-bits", 127))[0]
    result = run("acquire", case("acquire_short.txt"), "--window-bits", 250)
    assert_refused(result)
    assert "250 bits" in result.stderr
    assert_refused(run("acquire", case("acquire_short.txt"), "--window-bits", 0))


def test_dead_circuit_prints_nothing():
    values, withheld = printed(run("acquire", case("acquire_dead.txt"), "--ib-nominal", "100e-6"))
    assert not values
    assert set(withheld.values()) == {"bias below half nominal"}


def test_flat_output_is_refused():
    assert_refused(run("acquire", case("acquire_dead.txt")))


# ---- Envelope ----------------------------------------------------------------

def decaying_offset(time, start, t0=0.0, tau=1000 * NS):
    """Output offset that appears at t0 with start volts and decays with tau."""
    return np.where(time >= t0, start * np.exp(-np.maximum(time - t0, 0.0) / tau), 0.0)


def envelope_of(time, vout, bits=measure.ENVELOPE_BITS):
    grid = measure.fit_grid(time, vout, time[-1], UI)
    return measure.envelope(time, vout, grid, bits)


@pytest.mark.parametrize("offset", [0.0, 0.012, -0.03])
def test_envelope_reads_amplitude_not_offset(offset):
    time, vout = cases.nrz(400 * NS, lambda t: np.full_like(t, 0.1), offset=offset)
    _, env = envelope_of(time, vout)
    assert np.allclose(env, 200.0, atol=1e-6)


def test_envelope_follows_a_decaying_offset_without_ripple():
    time, vout = cases.nrz(1600 * NS, lambda t: np.full_like(t, 0.1))
    _, env = envelope_of(time, vout + decaying_offset(time, 0.008, tau=500 * NS))
    # what is left is the offset's change across one window of eight bits
    assert np.allclose(env, 200.0, atol=0.1)
    # Twice the mean magnitude, the envelope of a single-sided run, moves with
    # the pattern's balance of ones and zeros over eight bits.
    centres = measure.bit_centres(0.0, UI, time[0], time[-1])
    magnitude = measure.running_mean(2e3 * np.abs(np.interp(centres, time, vout + 0.008)), 8)
    assert magnitude.max() - magnitude.min() > 10.0


def test_envelope_of_a_one_sided_run_is_twice_its_mean_magnitude():
    time, vout = cases.nrz(400 * NS, lambda t: np.full_like(t, 0.01), offset=0.05)
    grid = measure.Grid(0.0, UI, time[-1] - 127 * UI, time[-1], np.array([]))
    centres, env = measure.envelope(time, vout, grid)
    levels = np.interp(measure.bit_centres(0.0, UI, time[0], time[-1]), time, vout)
    assert np.allclose(env, 2e3 * measure.running_mean(levels, 8))
    assert np.allclose(centres, measure.running_mean(measure.bit_centres(0.0, UI, time[0], time[-1]), 8))


# ---- Gain steps --------------------------------------------------------------

STEP_TIMES = ("--t-up-ns", cases.STEP["t_up"] / NS, "--t-down-ns", cases.STEP["t_down"] / NS)


def test_step_settling_and_overshoot():
    values, withheld = printed(run("step", case("agc_step.txt"), "--ib-nominal", "100e-6",
                                   "--vc-lo", "0.2", "--vc-hi", "1.8", *STEP_TIMES))
    assert not withheld
    step = cases.STEP
    for direction, start, stop in (("up", step["t_up"], step["t_down"]),
                                   ("down", step["t_down"], step["t_end"])):
        settle, overshoot = reference_step(cases.step_level_db, start, stop)
        assert values[f"settle_{direction}_ns"] == pytest.approx(settle, abs=0.5)
        assert values[f"overshoot_{direction}_db"] == pytest.approx(overshoot, abs=0.02)
    assert values["overshoot_up_db"] == pytest.approx(20 * step["up_overshoot"], abs=0.03)
    assert values["overshoot_down_db"] == pytest.approx(20 * step["down_overshoot"], abs=0.03)
    assert values["vos_up_mv"] == pytest.approx(0.0, abs=0.05)
    assert values["vos_down_mv"] == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("low, high, railed", [(0.58, 1.8, "up"), (0.2, 1.25, "down")])
def test_step_vc_rail(low, high, railed):
    values, withheld = printed(run("step", case("agc_step.txt"), "--vc-lo", low, "--vc-hi", high,
                                   *STEP_TIMES))
    other = "down" if railed == "up" else "up"
    assert withheld == {f"settle_{railed}_ns": "vc parked at a rail",
                        f"overshoot_{railed}_db": "vc parked at a rail"}
    assert set(values) == {f"settle_{other}_ns", f"overshoot_{other}_db", "vos_up_mv", "vos_down_mv"}


def test_step_not_reached():
    stuck = cases.STEP_STUCK
    values, withheld = printed(run("step", case("agc_step_stuck.txt"),
                                   "--t-up-ns", stuck["t_up"] / NS, "--t-down-ns", stuck["t_down"] / NS))
    assert withheld == {"settle_down_ns": "step not reached", "overshoot_down_db": "step not reached"}
    settle, _ = reference_step(cases.stuck_level_db, stuck["t_up"], stuck["t_down"])
    assert values["settle_up_ns"] == pytest.approx(settle, abs=0.5)


def test_step_bias_guard():
    values, withheld = printed(run("step", case("agc_step.txt"), "--ib-nominal", "300e-6", *STEP_TIMES))
    assert not values and len(withheld) == 6


def test_step_times_from_the_deck_file(tmp_path):
    shutil.copy(case("agc_step.txt"), tmp_path / "step.dat")
    (tmp_path / "times.dat").write_text(f"t_up_ns t_down_ns\n{STEP_TIMES[1]} {STEP_TIMES[3]}\n")
    from_file, _ = printed(run("step", "step.dat", "--dir", tmp_path, "--t-steps-file", "times.dat"))
    given, _ = printed(run("step", "step.dat", "--dir", tmp_path, *STEP_TIMES))
    assert from_file == given


@pytest.mark.parametrize("extra", [[], ["--t-up-ns", "450"], ["--t-steps-file", "absent.dat"],
                                   ["--t-steps-file", "times.dat", "--t-up-ns", "450"]])
def test_step_times_missing_or_doubled_are_refused(tmp_path, extra):
    shutil.copy(case("agc_step.txt"), tmp_path / "step.dat")
    (tmp_path / "times.dat").write_text("t_up_ns t_down_ns\n450 950\n")
    assert_refused(run("step", "step.dat", "--dir", tmp_path, *extra))


def test_step_without_departure_reads_zero():
    time, vout = cases.nrz(1450 * NS, lambda t: np.full_like(t, 0.1))
    figures = by_name(measure.step(time, vout, 450 * NS, 950 * NS))
    assert [figures[name].value for name in ("settle_up_ns", "overshoot_up_db",
                                             "settle_down_ns", "overshoot_down_db")] == [0, 0, 0, 0]


def test_step_offset_after_the_step_leaves_the_reading():
    # An offset of 30 mV appears with the step up and decays over microseconds,
    # as the T2 and T3 mismatch does at intermediate gain (design note 12).
    step = cases.STEP
    time, vout = cases.nrz(step["t_end"], lambda t: step["mvpp"] / 2e3 * 10 ** (cases.step_level_db(t) / 20))
    clean = by_name(measure.step(time, vout, step["t_up"], step["t_down"]))
    shifted = by_name(measure.step(time, vout + decaying_offset(time, 0.03, step["t_up"], 3000 * NS),
                                   step["t_up"], step["t_down"]))
    for name in ("settle_up_ns", "settle_down_ns"):
        assert shifted[name].value == pytest.approx(clean[name].value, abs=0.5), name
    for name in ("overshoot_up_db", "overshoot_down_db"):
        assert shifted[name].value == pytest.approx(clean[name].value, abs=0.02), name


def step_figures(level_mvpp, step=cases.STEP):
    time, vout = cases.nrz(step["t_end"], lambda t: level_mvpp(t) / 2e3)
    return by_name(measure.step(time, vout, step["t_up"], step["t_down"]))


def ceiling_level(tau, ceiling=586.0, regulated=200.0, step=cases.STEP):
    """Envelope that jumps to the ceiling at the step up and returns to the
    regulated level with tau, then falls 20 dB and recovers with tau."""
    t_up, t_down = step["t_up"], step["t_down"]
    at_down = regulated + (ceiling - regulated) * math.exp(-(t_down - t_up) / tau)

    def level(t):
        up = regulated + (ceiling - regulated) * np.exp(-(t - t_up) / tau)
        down = regulated - (regulated - at_down / 10) * np.exp(-(t - t_down) / tau)
        return np.where(t <= t_up, regulated, np.where(t <= t_down, up, down))
    return level


STEP_FIGURES = ("settle_up_ns", "overshoot_up_db", "settle_down_ns", "overshoot_down_db")


@pytest.mark.parametrize("tau", [2000 * NS, 5000 * NS], ids=["2us", "5us"])
def test_step_withholds_a_loop_that_does_not_regulate(tau):
    # Without the check the 2 us case reads settle_up 80.9 ns, overshoot_up
    # 1.22 dB and settle_down 306.4 ns, while the output is 501 mVpp at the
    # step down and 83 mVpp at the end.
    figures = step_figures(ceiling_level(tau))
    for name in STEP_FIGURES:
        assert figures[name].value is None, name
        assert figures[name].reason.startswith("not regulated"), name
        assert "from the 200.0 mVpp held before the step up" in figures[name].reason
    assert figures["vos_up_mv"].value == pytest.approx(0.0, abs=0.5)
    assert figures["vos_down_mv"].value == pytest.approx(0.0, abs=0.5)


def test_step_withheld_reason_is_printed(tmp_path):
    time, vout = cases.nrz(cases.STEP["t_end"], lambda t: ceiling_level(2000 * NS)(t) / 2e3)
    np.savetxt(tmp_path / "step.dat", np.column_stack((time, vout)), header="time vout", comments="")
    values, withheld = printed(run("step", tmp_path / "step.dat", *STEP_TIMES))
    assert set(values) == {"vos_up_mv", "vos_down_mv"}
    assert set(withheld) == set(STEP_FIGURES)
    assert "ends at 80.1 mVpp, -7.95 dB from the 200.0 mVpp" in withheld["settle_down_ns"]


def test_step_ceiling_with_a_fast_return_gives_figures():
    # The same ceiling, left with a 40 ns time constant, regulates.
    tau = 40 * NS
    figures = step_figures(ceiling_level(tau))
    assert all(figures[name].value is not None for name in STEP_FIGURES)
    band = 200 * (10 ** (1 / 20) - 1)
    assert figures["settle_up_ns"].value == pytest.approx(tau * math.log(386 / band) / NS, abs=4)
    band = 200 * (1 - 10 ** (-1 / 20))
    assert figures["settle_down_ns"].value == pytest.approx(tau * math.log(180 / band) / NS, abs=4)


@pytest.mark.parametrize("shift_db, given", [(-1.1, False), (-0.9, True), (0.9, True), (1.1, False)])
def test_step_final_within_one_db_of_the_level_before(shift_db, given):
    # The regulating case of agc_step.txt, with its last segment moved by shift_db
    step = cases.STEP
    shifted = lambda t: cases.step_level_db(t) + np.where(t > step["t_down"], shift_db, 0.0)
    figures = step_figures(lambda t: step["mvpp"] * 10 ** (shifted(t) / 20))
    assert figures["settle_up_ns"].value is not None
    assert figures["overshoot_up_db"].value is not None
    for name in ("settle_down_ns", "overshoot_down_db"):
        if given:
            assert figures[name].value is not None, name
        else:
            assert figures[name].value is None, name
            reason = figures[name].reason
            assert reason.startswith("not regulated") and "dB from the 200.0 mVpp" in reason
            assert float(reason.split(" dB from")[0].split()[-1]) == pytest.approx(shift_db, abs=0.03)


@pytest.mark.parametrize("up_mv, down_mv", [(6.0, -9.0), (-11.0, 3.0)])
def test_step_offset_of_each_segment(up_mv, down_mv):
    # An offset of 14 mV before the step up must not count.
    step = cases.STEP
    time, vout = cases.nrz(step["t_end"], lambda t: step["mvpp"] / 2e3 * 10 ** (cases.step_level_db(t) / 20))
    offset = np.where(time <= step["t_up"], 0.014, np.where(time <= step["t_down"], up_mv, down_mv) * 1e-3)
    figures = by_name(measure.step(time, vout + offset, step["t_up"], step["t_down"]))
    assert figures["vos_up_mv"].value == pytest.approx(abs(up_mv), abs=0.01)
    assert figures["vos_down_mv"].value == pytest.approx(abs(down_mv), abs=0.01)


# ---- AGC loop gain by injection ----------------------------------------------

UNITY = 2 * math.pi * 1e6


def integrator_loop(unity_hz, margin_deg):
    """Integrator with a constant excess phase: |T| = 1 at unity_hz, margin everywhere."""
    lag = math.radians(90 - margin_deg)
    return lambda f: unity_hz / (1j * f) * np.exp(-1j * lag)


def two_pole_loop(gain_hz, pole_hz, doublet=None):
    """Integrator and one pole, with an optional low pole-zero doublet (zero, pole)."""
    def loop_gain(f):
        value = gain_hz / (1j * f) / (1 + 1j * f / pole_hz)
        if doublet is not None:
            zero, pole = doublet
            value = value * (1 + 1j * f / zero) / (1 + 1j * f / pole)
        return value
    return loop_gain


def true_crossover(loop_gain):
    """Unity-gain frequency and phase margin of a loop gain, on a fine grid."""
    frequency = np.logspace(4, 8, 400_001)
    gain = loop_gain(frequency)
    index = np.flatnonzero(np.abs(gain) >= 1)[-1]
    return frequency[index], 180 + math.degrees(np.angle(gain[index]))


def injection_figures(columns, **options):
    case = cases.INJECTION
    bins = np.array(options.pop("bins", case["bins"]), dtype=float)
    t_win = options.pop("t_win", case["t_win"])
    figures, tones = measure.injection(
        columns["time"], columns["vout"], columns["vc"], columns["vce"], columns["iinj"],
        case["t_start"], t_win, bins / t_win, case["zero_ohm"], case["integrator_farad"],
        ib=columns["ib"], **options)
    return by_name(figures), tones


@pytest.mark.parametrize("unity_mhz, margin", [(1.0, 40.0), (1.9, 60.0), (3.0, 85.0)])
def test_injection_reads_a_known_margin(unity_mhz, margin):
    figures, tones = injection_figures(cases.injection_run(integrator_loop(unity_mhz * 1e6, margin)))
    assert figures["pm_deg"].value == pytest.approx(margin, abs=0.3)
    assert figures["crossover_mhz"].value == pytest.approx(unity_mhz, rel=0.01)
    assert len(tones) == 6


@pytest.mark.parametrize("loop_gain", [two_pole_loop(1.5e6, 3e6), two_pole_loop(1.0e6, 20e6),
                                       two_pole_loop(2.0e6, 2.5e6, doublet=(0.9e6, 1.1e6))],
                         ids=["pole", "far_pole", "creep"])
def test_injection_follows_a_loop_with_poles(loop_gain):
    unity, margin = true_crossover(loop_gain)
    figures, _ = injection_figures(cases.injection_run(loop_gain))
    assert figures["pm_deg"].value == pytest.approx(margin, abs=2.0)
    assert figures["crossover_mhz"].value == pytest.approx(unity / 1e6, rel=0.04)


def test_injection_reads_a_low_margin_that_a_creep_hid():
    # 38.3 deg at 2 MHz, with a slow doublet near 1 MHz that leaves a creep in the step
    loop_gain = two_pole_loop(3.23e6, 1.58e6, doublet=(1.1e6, 1.0e6))
    unity, margin = true_crossover(loop_gain)
    assert margin < 45
    figures, _ = injection_figures(cases.injection_run(loop_gain))
    assert figures["pm_deg"].value == pytest.approx(margin, abs=2.0)
    assert figures["pm_deg"].value < 45


@pytest.mark.parametrize("unity_mhz, where", [(0.4, "0.820 MHz"), (6.0, "3.554 MHz")])
def test_injection_withholds_a_crossover_outside_the_tones(unity_mhz, where):
    figures, _ = injection_figures(cases.injection_run(integrator_loop(unity_mhz * 1e6, 70.0)))
    for name in ("pm_deg", "crossover_mhz"):
        assert figures[name].value is None
        assert "crossover outside the tones" in figures[name].reason
        assert where in figures[name].reason


@pytest.mark.parametrize("loop_gain, words", [
    (lambda f: -integrator_loop(2e6, 60.0)(f), "not negative feedback"),
    (lambda f: 1e-3 * integrator_loop(2e6, 60.0)(f), "crossover outside the tones")],
    ids=["reversed", "dead"])
def test_injection_withholds_a_reversed_or_dead_loop(loop_gain, words):
    figures, _ = injection_figures(cases.injection_run(loop_gain))
    for name in ("pm_deg", "crossover_mhz"):
        assert figures[name].value is None
        assert words in figures[name].reason


def test_injection_withholds_a_loop_that_does_not_regulate():
    # The output falls by 1 dB across the window
    case = cases.INJECTION
    fall = lambda t: -1.0 * np.clip((t - case["t_start"]) / case["t_win"], 0.0, 1.0)
    figures, _ = injection_figures(cases.injection_run(integrator_loop(2e6, 60.0), envelope_db=fall))
    assert figures["pm_deg"].value is None
    assert "not regulating" in figures["pm_deg"].reason
    steady, _ = injection_figures(cases.injection_run(integrator_loop(2e6, 60.0),
                                                      envelope_db=lambda t: 0.2 * fall(t)))
    assert steady["pm_deg"].value == pytest.approx(60.0, abs=0.3)


def test_injection_withholds_vc_at_a_rail_and_a_dark_bias():
    columns = cases.injection_run(integrator_loop(2e6, 60.0))
    figures, _ = injection_figures(columns, vc_range=(0.05, 0.37))
    assert "vc at a rail" in figures["pm_deg"].reason
    assert injection_figures(columns, vc_range=(0.05, 0.6))[0]["pm_deg"].value is not None
    columns["ib"] = np.full_like(columns["time"], 20e-6)
    figures, _ = injection_figures(columns, ib_nominal=100e-6, dark_start=True)
    assert "bias below half nominal" in figures["pm_deg"].reason


def test_injection_withholds_a_split_that_loads_the_integrator():
    columns = cases.injection_run(integrator_loop(2e6, 60.0), split_farad=20e-12)
    figures, tones = injection_figures(columns)
    assert figures["pm_deg"].value is None
    assert "series injection not valid" in figures["pm_deg"].reason
    assert max(tone.split_ratio for tone in tones) < measure.MIN_SPLIT_RATIO


def test_injection_ripple_and_drift_stay_out_of_the_tones():
    loop_gain = integrator_loop(2e6, 60.0)
    columns = cases.injection_run(loop_gain)
    _, tones = injection_figures(columns)
    for tone in tones:
        assert abs(tone.gain) == pytest.approx(abs(loop_gain(tone.frequency)), rel=0.005)
        assert np.angle(tone.gain) == pytest.approx(np.angle(loop_gain(tone.frequency)), abs=0.005)


def test_injection_refuses_a_window_of_part_periods():
    loop_gain = integrator_loop(2e6, 60.0)
    short = 36 * 127 * UI - 3 * UI
    with pytest.raises(measure.MeasureError, match="whole number of pattern periods"):
        injection_figures(cases.injection_run(loop_gain, t_win=short), t_win=short)


def write_injection(folder, columns, bins="3 5 7 9 11 13", t_win=None):
    case = cases.INJECTION
    t_win = case["t_win"] if t_win is None else t_win
    (folder / "loop.txt").write_text("\n".join(cases.render(columns)) + "\n")
    (folder / "injection.txt").write_text(
        f"t_start_ns t_win_ns a_tone_v zero_ohm integrator_farad\n{case['t_start'] / NS}"
        f" {t_win / NS} {case['tone']} {case['zero_ohm']} {case['integrator_farad']}\n")
    (folder / "tones.txt").write_text("bin\n" + "\n".join(bins.split()) + "\n")


def run_injection(folder, *extra):
    return run("injection", "loop.txt", "--dir", folder, "--injection-file", "injection.txt",
               "--tones-file", "tones.txt", "--vc-range-columns", "--ib-nominal", "100e-6",
               "--dark-start", *extra)


def test_injection_command_prints_margin_crossover_and_tones(tmp_path):
    write_injection(tmp_path, cases.injection_run(integrator_loop(1.5e6, 70.0)))
    result = run_injection(tmp_path)
    values, withheld = printed(result)
    assert not withheld
    assert values["pm_deg"] == pytest.approx(70.0, abs=0.3)
    assert values["crossover_mhz"] == pytest.approx(1.5, rel=0.01)
    assert sum(line.startswith("# ") and "MHz: |T|" in line for line in result.stdout.splitlines()) == 6


@pytest.mark.parametrize("bins", ["3", "3 5 5 7", "0 3 5", "3 4.5 7"])
def test_injection_command_refuses_bad_tones(tmp_path, bins):
    write_injection(tmp_path, cases.injection_run(integrator_loop(1.5e6, 70.0)), bins=bins)
    assert_refused(run_injection(tmp_path))


def test_injection_command_refuses_a_window_outside_the_run(tmp_path):
    write_injection(tmp_path, cases.injection_run(integrator_loop(1.5e6, 70.0)),
                    t_win=cases.INJECTION["t_win"] + 100 * NS)
    assert_refused(run_injection(tmp_path))


@pytest.mark.parametrize("missing", ["vce", "iinj", "vc"])
def test_injection_command_refuses_a_missing_column(tmp_path, missing):
    columns = cases.injection_run(integrator_loop(1.5e6, 70.0))
    del columns[missing]
    write_injection(tmp_path, columns)
    assert_refused(run_injection(tmp_path))


@pytest.mark.parametrize("name", GARBLED + ["acquire_dead.txt"])
def test_injection_refuses_garbled_or_flat_files(tmp_path, name):
    write_injection(tmp_path, cases.injection_run(integrator_loop(1.5e6, 70.0)))
    if case(name).exists():
        shutil.copy(case(name), tmp_path / "loop.txt")
    else:
        (tmp_path / "loop.txt").unlink()
    assert_refused(run_injection(tmp_path))


# ---- Bias start-up -----------------------------------------------------------

def bias_runs(*configurations, ratio=cases.SETTLED_RATIO):
    runs = []
    for number, configuration in enumerate(configurations):
        columns = cases.bias_run(configuration, ratio)
        currents = {name: columns[name] for name in cases.LIVE}
        runs.append((f"run{number}", columns["time"], columns["vdd"], columns["en"], currents))
    return runs


def enable_ready(delay, tau, ratio=cases.SETTLED_RATIO):
    return delay + tau * math.log(ratio / (ratio - 0.9))


def disable_ready(delay, tau, ratio=cases.SETTLED_RATIO):
    return delay + tau * math.log(ratio / 0.1)


def test_startup_events_on_both_edges():
    columns = cases.bias_run(cases.BIAS_EN)
    events = measure.supply_events(columns["time"], columns["vdd"], columns["en"])
    assert [event.kind for event in events] == ["enable", "disable", "enable", "disable"]
    assert [event.time / NS for event in events] == pytest.approx([200.5, 600.5, 1000.5, 1400.5])
    columns = cases.bias_run(cases.BIAS_RAMP)
    events = measure.supply_events(columns["time"], columns["vdd"], columns["en"])
    assert [(event.kind, round(event.time / NS, 6)) for event in events] == [("enable", 110.0)]


def test_startup_single_run():
    values, withheld = printed(run("startup", case("bias_startup_en.txt"), "--live", case("bias_live.txt")))
    assert not withheld
    assert values["ready_ns"] == pytest.approx(enable_ready(5, 60), abs=0.1)


@pytest.mark.parametrize("order", [("bias_startup_en.txt", "bias_startup_ramp.txt"),
                                   ("bias_startup_ramp.txt", "bias_startup_en.txt")])
def test_startup_worst_over_runs(order):
    values, _ = printed(run("startup", *order, "--live", "bias_live.txt", "--dir", CASES))
    assert values["ready_ns"] == pytest.approx(enable_ready(20, 100), abs=0.1)


def test_startup_worst_over_edges_both_orders():
    first_slow = dict(cases.BIAS_EN, blocks=dict(cases.BIAS_EN["blocks"], i_vga=[(5, 70), (2, 10), (5, 30), (2, 10)]))
    second_slow = cases.BIAS_EN
    for configuration, expected in ((first_slow, enable_ready(5, 70)), (second_slow, enable_ready(5, 60))):
        figure = measure.startup(bias_runs(configuration), cases.LIVE)[0]
        assert figure.value == pytest.approx(expected, abs=0.1)


def test_startup_disable_counts():
    slow_off = dict(cases.BIAS_EN, blocks=dict(cases.BIAS_EN["blocks"], i_buf=[(3, 20), (1, 80), (3, 20), (1, 8)]))
    figure = measure.startup(bias_runs(slow_off), cases.LIVE)[0]
    assert figure.value == pytest.approx(disable_ready(1, 80), abs=0.1)


def test_startup_reads_against_live_value():
    figure = measure.startup(bias_runs(cases.BIAS_EN, ratio=1.15), cases.LIVE)[0]
    assert figure.value is None and "enable at t = 200.500 ns" in figure.reason
    figure = measure.startup(bias_runs(cases.BIAS_EN, ratio=0.95), cases.LIVE)[0]
    assert figure.value == pytest.approx(enable_ready(5, 60, 0.95), abs=0.1)


def test_startup_enable_never_ready():
    values, withheld = printed(run("startup", case("bias_startup_stuck.txt"), "--live", case("bias_live.txt")))
    assert not values
    assert withheld["ready_ns"].startswith("not ready after enable at t = 1000.500 ns")


def test_startup_disable_never_off():
    runs = bias_runs(cases.BIAS_EN)
    time, current = runs[0][1], runs[0][4]["i_pa"]
    late = time > 620 * NS
    current[late] = np.maximum(current[late], 0.3 * cases.LIVE["i_pa"])
    figure = measure.startup(runs, cases.LIVE)[0]
    assert figure.value is None and "disable at t = 600.500 ns" in figure.reason


def test_startup_slow_enable_edge():
    time = np.linspace(0, 800, 4001) * NS
    vdd = np.full_like(time, cases.VDD)
    en = np.interp(time, np.array([0, 100, 101, 500, 540]) * NS, [0, 0, cases.VDD, cases.VDD, 0])
    falling = np.clip((time - 500 * NS) / (40 * NS), 0, 1)
    rising = 1 - np.exp(-np.maximum(time - 110 * NS, 0) / (20 * NS))
    currents = {name: value * np.where(time > 100 * NS, rising, 0) * (1 - falling)
                for name, value in cases.LIVE.items()}
    figure = measure.startup([("slow", time, vdd, en, currents)], cases.LIVE)[0]
    assert figure.value is not None
    events = measure.supply_events(time, vdd, en)
    assert events[0].hold_until == pytest.approx(500 * NS, abs=0.2 * NS)


def test_startup_without_enable_is_refused():
    result = run("startup", case("bias_startup_dark.txt"), "--live", case("bias_live.txt"))
    assert_refused(result)
    assert "no enable event" in result.stderr


def test_startup_with_disable_alone_is_refused():
    time = np.linspace(0, 400, 401) * NS
    vdd = np.full_like(time, cases.VDD)
    en = np.interp(time, np.array([0, 200, 201]) * NS, [cases.VDD, cases.VDD, 0])
    currents = {name: np.where(time < 205 * NS, value, 0.0) for name, value in cases.LIVE.items()}
    with pytest.raises(measure.MeasureError, match="no enable event"):
        measure.startup([("off", time, vdd, en, currents)], cases.LIVE)


@pytest.mark.parametrize("live", ["bias_live_two_rows.txt", "bias_live_no_buf.txt", "no_such_file.txt"])
def test_startup_bad_live_file_is_refused(live):
    assert_refused(run("startup", case("bias_startup_en.txt"), "--live", case(live)))


def test_startup_dead_live_point():
    live = dict(cases.LIVE, i_pa=0.0)
    figure = measure.startup(bias_runs(cases.BIAS_EN), live)[0]
    assert figure.value is None and "i_pa" in figure.reason


# ---- Command line ------------------------------------------------------------

def test_run_folder_from_environment(tmp_path):
    direct = printed(run("acquire", case("acquire_short.txt")))
    assert printed(run("acquire", "acquire_short.txt", cwd=tmp_path,
                       env={"SIGNOFF_DIR": str(CASES)})) == direct
    assert printed(run("acquire", "acquire_short.txt", "--dir", CASES, cwd=tmp_path)) == direct


@pytest.mark.parametrize("value, text", [
    (201.35, "201.35"), (0.0001234, "0.0001234"), (-3.5e-5, "-0.000035"), (123456.7, "123457"),
    (0.0, "0"), (-1e-13, "0"), (76.3454152, "76.3454"), (4e-13, "0")])
def test_plain_decimal_output(value, text):
    assert measure.format_value(value) == text


@pytest.mark.parametrize("low, high, parked", [
    (0.0, 1.0 / 0.96, True), (0.0, 1.0 / 0.94, False),
    (0.92 / 0.96, 2.0, True), (0.88 / 0.94, 2.0, False)])
def test_acquire_vc_range_from_columns(tmp_path, low, high, parked):
    lines = case("acquire_200mv.txt").read_text().splitlines()
    body = [line for line in lines if not line.startswith("#")]
    rows = [body[0] + " vclo vchi"] + [f"{row} {low:.6f} {high:.6f}" for row in body[1:]]
    path = tmp_path / "acquire.dat"
    path.write_text("\n".join(rows) + "\n")
    values, withheld = printed(run("acquire", path, "--vc-range-columns"))
    assert {"vout_mvpp", "ddj_ui", "idd_ma"} <= set(values)
    if parked:
        assert withheld == {"acquire_ns": "vc parked at a rail"}
    else:
        assert not withheld and "acquire_ns" in values


def test_vc_range_columns_missing_is_refused():
    assert_refused(run("acquire", case("acquire_200mv.txt"), "--vc-range-columns"))


# ---- Gain modulation by the supply -----------------------------------------------

SUPPLY_TONES = (1e6, 3e6, 10e6, 31e6, 97e6, 293e6, 997e6)


def modulated_run(am_per_volt, pm_per_volt, carrier=200e6, t_stop=1.3e-6, step=20e-12):
    """Carrier whose amplitude and phase follow 5 mV supply tones by known transfers."""
    time = np.arange(0.0, t_stop, step)
    supply = np.full_like(time, 1.8)
    amplitude = np.ones_like(time)
    phase = np.zeros_like(time)
    for number, frequency in enumerate(SUPPLY_TONES):
        tone = 5e-3 * np.cos(2 * np.pi * frequency * time + number)
        supply += tone
        amplitude += am_per_volt(frequency) * tone
        phase += pm_per_volt(frequency) * tone
    vout = 0.1 * amplitude * np.cos(2 * np.pi * carrier * time + 0.3 + phase)
    return time, vout, supply


@pytest.mark.parametrize("am, pm", [(lambda f: 3.0, lambda f: 0.0),
                                    (lambda f: 0.5 + 2.0 * (f > 50e6), lambda f: 1.0),
                                    (lambda f: 0.0, lambda f: 2.0)])
def test_supply_modulation_reads_known_transfers(am, pm):
    time, vout, supply = modulated_run(am, pm)
    tones = measure.supply_modulation(time, vout, supply, 300e-9, 1e-6, 200e6, list(SUPPLY_TONES))
    for tone in tones:
        expected = 20 * math.log10(1 + 0.01 * am(tone.frequency))
        assert tone.am_db == pytest.approx(expected, abs=1e-3), tone.frequency
        assert tone.pm_mrad == pytest.approx(10 * pm(tone.frequency), abs=0.05), tone.frequency


def test_supply_modulation_refuses_colliding_sidebands():
    time, vout, supply = modulated_run(lambda f: 1.0, lambda f: 0.0)
    with pytest.raises(measure.MeasureError, match="fall on one another"):
        measure.supply_modulation(time, vout, supply, 300e-9, 1e-6, 200e6, [100e6, 300e6])


def test_supply_command_prints_the_worst_tone(tmp_path):
    time, vout, supply = modulated_run(lambda f: 1.0 + 4.0 * (f == 31e6), lambda f: 0.0)
    lines = ["time vout vsupply"] + [f"{t:.7e} {v:.9g} {s:.9g}" for t, v, s in zip(time, vout, supply)]
    (tmp_path / "supply.dat").write_text("\n".join(lines) + "\n")
    (tmp_path / "window.dat").write_text("t_start_ns t_win_ns carrier_mhz tone_mv carrier_mv\n300 1000 200 5 100\n")
    (tmp_path / "tones.dat").write_text("f_mhz\n" + "\n".join(f"{f / 1e6:g}" for f in SUPPLY_TONES) + "\n")
    arguments = ("supply", "supply.dat", "--dir", tmp_path, "--window-file", "window.dat",
                 "--tones-file", "tones.dat")
    values, withheld = printed(run(*arguments))
    assert not withheld
    assert values["gain_vdd_mhz"] == 31
    assert values["gain_vdd_db"] == pytest.approx(20 * math.log10(1.05), abs=2e-4)
    (tmp_path / "window.dat").write_text("t_start_ns t_win_ns carrier_mhz tone_mv carrier_mv\n300 1000.5 200 5 100\n")
    assert_refused(run(*arguments))
    # A dead chain, and a tone list that does not match the deck's sources
    (tmp_path / "window.dat").write_text("t_start_ns t_win_ns carrier_mhz tone_mv carrier_mv\n300 1000 200 5 400\n")
    assert_refused(run(*arguments))
    (tmp_path / "window.dat").write_text("t_start_ns t_win_ns carrier_mhz tone_mv carrier_mv\n300 1000 200 5 100\n")
    (tmp_path / "tones.dat").write_text("f_mhz\n1\n3\n11\n31\n97\n293\n997\n")
    assert_refused(run(*arguments))
