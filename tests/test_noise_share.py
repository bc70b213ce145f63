# ------------------------------------------------------------------------------
# test_noise_share.py  Noise shares on integrated noise files of known answer
# ------------------------------------------------------------------------------
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

import make_noise_cases as cases
from minga import noise_share

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "py" / "minga" / "noise_share.py"

# The cases are written by their generator for each test session, so that no
# file in the raw format of a simulator's output is committed.
FOLDER = tempfile.TemporaryDirectory(prefix="noise_cases_")
CASES = Path(FOLDER.name)
WRITTEN = cases.write(CASES)


# ---- Helpers -----------------------------------------------------------------

def run(*args):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    return subprocess.run([sys.executable, str(SCRIPT), "--dir", str(CASES), *map(str, args)],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)


def printed(result):
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def assert_refused(result, words=""):
    assert result.returncode != 0
    assert result.stdout == ""
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith("noise_share: ")
    assert words in lines[0]


# ---- Case files --------------------------------------------------------------

def test_cases_carry_title_and_stay_small():
    assert WRITTEN
    for name in WRITTEN:
        path = CASES / name
        assert path.read_text().splitlines()[0] == f"Title: {cases.TITLE}", path.name
        assert path.stat().st_size < 20_000, path.name


# ---- Known answer ------------------------------------------------------------

def test_shares_of_known_file():
    values = printed(run("noise_known.raw"))
    assert set(values) == {"res_pct", "mos_pct", "source_pct", "load_pct"}
    for kind, share in cases.SHARES.items():
        assert values[f"{kind}_pct"] == pytest.approx(share, rel=1e-4), kind
    assert sum(values.values()) == pytest.approx(100, abs=1e-3)


def test_parts_are_not_counted_twice():
    devices = noise_share.contributions(noise_share.read_totals(CASES / "noise_known.raw"))
    assert "m.xdut.xvga.x7.msky130_fd_pr__nfet_01v8" in devices
    assert "rsp" in devices
    assert not any(name.endswith(("_thermal", "_1overf", ".id", ".rd")) for name in devices)


def test_tags_name_each_file():
    values = printed(run("noise_known.raw", "8mv=noise_known.raw"))
    assert values["res_8mv_pct"] == pytest.approx(cases.SHARES["res"], rel=1e-4)
    assert values["mos_pct"] == values["mos_8mv_pct"]
    assert len(values) == 8


def test_load_named_as_source_moves_its_share():
    values = printed(run("noise_known.raw", "--source", "rsp,rterm", "--load", "rsn"))
    source = 100 * (cases.SOURCE["rsp"] ** 2 + cases.LOAD["rterm"] ** 2) / cases.TOTAL ** 2
    load = 100 * cases.SOURCE["rsn"] ** 2 / cases.TOTAL ** 2
    assert values["source_pct"] == pytest.approx(source, rel=1e-4)
    assert values["load_pct"] == pytest.approx(load, rel=1e-4)


# ---- Refused input -----------------------------------------------------------

@pytest.mark.parametrize("name, words", [
    ("noise_silent_poly.raw", "no noise from any res device"),
    ("noise_stranger.raw", "of no known kind"),
    ("noise_short_sum.raw", "add up to"),
    ("noise_spectrum.raw", "not 'Integrated Noise'"),
    ("noise_op.raw", "not 'Integrated Noise'"),
    ("noise_truncated.raw", "values"),
    ("noise_nan.raw", "nan"),
    ("no_such_file.raw", "no such file"),
])
def test_bad_file_is_refused(name, words):
    assert_refused(run(name), words)


def test_missing_source_is_refused():
    assert_refused(run("noise_known.raw", "--source", "rsp,rsx"), "no noise from rsx")


def test_noisy_resistor_of_no_kind_is_refused():
    assert_refused(run("noise_known.raw", "--source", "rsp"), "rsn adds noise")


def test_repeated_tag_is_refused():
    assert_refused(run("a=noise_known.raw", "a=noise_known.raw"), "twice")
    assert_refused(run("=noise_known.raw"), "empty tag")


def test_bad_options_give_one_line():
    assert_refused(run("noise_known.raw", "--no-such-option"))
    assert_refused(run())
