# ------------------------------------------------------------------------------
# test_stimulus.py  Patterns of the PWL sources
# ------------------------------------------------------------------------------
import pytest

from minga import stimulus


def longest_run(bits):
    best = run = 1
    for before, after in zip(bits, bits[1:]):
        run = run + 1 if after == before else 1
        best = max(best, run)
    return best


def test_prbs7_period_and_runs():
    bits = stimulus.pattern_bits("prbs7", 254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert longest_run(bits) == 7


def test_toggle_alternates():
    bits = stimulus.pattern_bits("toggle", 50)
    assert all(before != after for before, after in zip(bits, bits[1:]))


def test_runs_reach_fifteen_and_cross_often():
    bits = stimulus.pattern_bits("runs", 254)
    assert longest_run(bits) == stimulus.RUN_BITS
    crossings = sum(before != after for before, after in zip(bits[-127:], bits[-126:]))
    assert crossings >= 20


def test_unknown_pattern_fails():
    with pytest.raises(ValueError):
        stimulus.pattern_bits("square", 10)
