# ------------------------------------------------------------------------------
# test_sizing.py  Cell netlists as the sizing script reads them
# ------------------------------------------------------------------------------
from pathlib import Path

import pytest

from minga import sizing

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def devices():
    return sizing.read_cell((CASES / "sizing_cell.spice").read_text())


def test_kit_devices_alone_are_read(devices):
    assert sorted(devices) == ["XM1", "XM2", "XMB", "XMT", "XRLn", "XRLp1", "XRLp2"]


def test_transistor_sizes(devices):
    pair, mirror, diode = devices["XM1"], devices["XMT"], devices["XMB"]
    assert (pair.width, pair.length, pair.fingers) == (30.0, 0.15, 6)
    assert (mirror.width, mirror.length, mirror.fingers) == (120.0, 0.5, 24)
    assert (diode.width, diode.length, diode.fingers) == (4.0, 0.5, 1)
    assert pair.nodes == ["outn", "inp", "tail", "vss"]


def test_upper_case_parameters(devices):
    assert (devices["XM2"].width, devices["XM2"].length, devices["XM2"].fingers) == (30.0, 0.15, 6)


def test_resistor_width_from_model_and_copies(devices):
    load, single = devices["XRLp1"], devices["XRLn"]
    assert (load.width, load.length, load.fingers) == (5.73, 4.0, 2)
    assert devices["XRLp2"].fingers == 2
    assert (single.width, single.length, single.fingers) == (1.41, 2.5, 1)


def test_reason_is_the_note_above_or_the_remark_beside(devices):
    assert devices["XRLp1"].reason == "Two sections in parallel per side"
    assert devices["XM1"].reason == "gm/ID 10 at 0.75 mA"
    assert devices["XMT"].reason == "x30, 1.5 mA"
    assert devices["XM2"].reason == ""
    assert devices["XRLn"].reason == ""


def test_departures_of_each_size(devices):
    resistor = sizing.Resistor("RL", 5.73, 4.02, 2, 150.0, 0.0, 3.5e-3, "")
    assert sizing.departures(resistor, devices["XRLp1"]) == (False, False, False)
    resistor = sizing.Resistor("RL", 1.41, 4.5, 1, 150.0, 0.0, 3.5e-3, "")
    assert sizing.departures(resistor, devices["XRLp1"]) == (True, True, True)


def test_every_sized_device_is_in_its_cell():
    for cell, instances in sizing.BUILT_AS.values():
        devices = sizing.read_cell((ROOT / "cells" / f"{cell}.spice").read_text())
        assert set(instances.values()) <= set(devices), cell
