# ------------------------------------------------------------------------------
# test_implants.py  Known answers of the implant enclosure check (psd.5a, nsd.5a)
# ------------------------------------------------------------------------------
import gdstk
import pytest

import implants

from core import DIFF, NSDM, PSDM, TAP


def drawn(*shapes):
    """A cell of rectangles given as (layer, x0, y0, x1, y1)."""
    cell = gdstk.Cell("case")
    for (lay, dt), x0, y0, x1, y1 in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=lay, datatype=dt))
    return cell


def p_tap(enclosure_left, enclosure_right=0.125):
    """A 2.0 x 0.41 um p tap whose psdm reaches the given distance beyond its ends."""
    return drawn((TAP, 0.0, 0.0, 2.0, 0.41),
                 (PSDM, -enclosure_left, -0.125, 2.0 + enclosure_right, 0.535))


def test_full_enclosure_is_clean():
    assert implants.misses(p_tap(0.125), "psd.5a") == []
    assert implants.misses(p_tap(0.2, 0.3), "psd.5a") == []


def test_flush_end_is_a_miss_at_that_end():
    found = implants.misses(p_tap(0.125, 0.0), "psd.5a")
    assert len(found) == 1
    x0, y0, x1, y1 = found[0]
    assert x0 == pytest.approx(2.0, abs=0.002)
    assert x1 == pytest.approx(2.125, abs=0.002)


def test_one_grid_step_short_is_a_miss():
    assert len(implants.misses(p_tap(0.12), "psd.5a")) == 1


def test_implant_in_two_boxes_counts_as_one():
    cell = drawn((TAP, 0.0, 0.0, 2.0, 0.41), (PSDM, -0.125, -0.125, 1.0, 0.535),
                 (PSDM, 0.9, -0.125, 2.125, 0.535))
    assert implants.misses(cell, "psd.5a") == []


def test_short_side_is_a_miss():
    cell = drawn((TAP, 0.0, 0.0, 2.0, 0.41), (PSDM, -0.125, -0.025, 2.125, 0.535))
    assert len(implants.misses(cell, "psd.5a")) == 1


def test_butted_edge_is_allowed():
    # p tap butting onto n diffusion: each implant stops at the shared edge
    cell = drawn((TAP, 0.0, 0.0, 1.0, 0.41), (PSDM, -0.125, -0.125, 1.0, 0.535),
                 (DIFF, 1.0, 0.0, 3.0, 0.41), (NSDM, 1.0, -0.125, 3.125, 0.535))
    assert implants.misses(cell, "psd.5a") == []
    assert implants.misses(cell, "nsd.5a") == []


def test_gap_is_not_a_butted_edge():
    # the same two with 0.1 um between them: the implants stop 0.05 from each
    cell = drawn((TAP, 0.0, 0.0, 1.0, 0.41), (PSDM, -0.125, -0.125, 1.05, 0.535),
                 (DIFF, 1.1, 0.0, 3.0, 0.41), (NSDM, 1.05, -0.125, 3.125, 0.535))
    assert len(implants.misses(cell, "psd.5a")) == 1
    assert len(implants.misses(cell, "nsd.5a")) == 1


def test_implants_butted_without_the_diffusions_is_a_miss():
    # implants butted at 1.0 but the n diffusion starts 0.2 further on, so
    # nsdm encloses it by 0.2 and psdm falls short of the tap's end
    cell = drawn((TAP, 0.0, 0.0, 1.0, 0.41), (PSDM, -0.125, -0.125, 1.0, 0.535),
                 (DIFF, 1.2, 0.0, 3.0, 0.41), (NSDM, 1.0, -0.125, 3.125, 0.535))
    assert len(implants.misses(cell, "psd.5a")) == 1
    assert implants.misses(cell, "nsd.5a") == []


def test_n_diffusion_is_checked_by_nsd5a():
    cell = drawn((DIFF, 0.0, 0.0, 2.0, 0.42), (NSDM, 0.0, -0.125, 2.125, 0.545))
    assert implants.misses(cell, "psd.5a") == []
    assert len(implants.misses(cell, "nsd.5a")) == 1
