# ------------------------------------------------------------------------------
# test_merge_fingers.py  Junction geometry of merged fingers
# ------------------------------------------------------------------------------
from collections import Counter
from pathlib import Path

import pytest

import merge_fingers

CASE = Path(__file__).resolve().parent / "cases" / "extracted_fingers.spice"

# ---- Drawn geometry ----------------------------------------------------------
# The case is a pair row and a tail row of fingers 2 um wide. Each strip is
# 0.5 um across, so 1.0 um2 and 5.0 um of perimeter, split in halves where two
# gates share it.
#   pair row  t | t | o1 | t | o2 | t | t   dummy, A, A, B, B, dummy
#   tail row  vss | t | vss                 two tail fingers
# t has five strips in the pair row and one in the tail row.
DRAWN = {
    "t":   (6.0, 30.0),
    "o1":  (1.0, 5.0),
    "o2":  (1.0, 5.0),
    "vss": (2.0, 10.0),
}

# The dummies hold what the fingers leave of t: 6.0 - 4 x 0.5 (pair) - 2 x 0.5
# (tail) = 3.0 um2, and 30 - 6 x 2.5 = 15 um, a quarter on each terminal.
DUMMY = {"ad": 0.75, "pd": 3.75, "as": 0.75, "ps": 3.75}


def devices(lines):
    found = {}
    for line in lines:
        device = merge_fingers.parse_device(line)
        if device is not None:
            found[device[0]] = device
    return found


def junctions(lines):
    area, perimeter = Counter(), Counter()
    for _, (drain, _, source, _), _, parameters in devices(lines).values():
        count = parameters.get("m", 1.0)
        area[drain] += count * parameters["ad"]
        area[source] += count * parameters["as"]
        perimeter[drain] += count * parameters["pd"]
        perimeter[source] += count * parameters["ps"]
    return area, perimeter


@pytest.fixture
def lines():
    return CASE.read_text().splitlines(keepends=True)


def test_magic_counts_the_dummy_net_twice(lines):
    area, perimeter = junctions(lines)
    assert area["t"] == pytest.approx(10.5)
    assert perimeter["t"] == pytest.approx(52.5)


def test_each_drawn_junction_counted_once(lines):
    area, perimeter = junctions(merge_fingers.merge(lines)[0])
    for net, (drawn_area, drawn_perimeter) in DRAWN.items():
        assert area[net] == pytest.approx(drawn_area), net
        assert perimeter[net] == pytest.approx(drawn_perimeter), net


def test_fingers_merged_with_their_own_width(lines):
    out, before, after = merge_fingers.merge(lines)
    assert (before, after) == (8, 4)
    found = devices(out)
    pair = found["X1"]
    assert pair[1] == ["o1", "ga", "t", "vss"]
    assert {key: pair[3][key] for key in ("w", "l", "m", "mult")} == dict(
        w=2.0, l=0.15, m=2.0, mult=2.0)
    assert (pair[3]["ad"], pair[3]["as"]) == (0.5, 0.5)
    tail = found["X6"]
    assert tail[1] == ["t", "ib", "vss", "vss"]
    assert (tail[3]["ad"], tail[3]["as"], tail[3]["m"]) == (0.5, 1.0, 2.0)


def test_dummies_hold_the_rest_of_their_net(lines):
    dummy = devices(merge_fingers.merge(lines)[0])["X0"]
    assert dummy[1] == ["t", "t", "t", "vss"]
    assert dummy[3]["m"] == 2.0
    for key, value in DUMMY.items():
        assert dummy[3][key] == pytest.approx(value), key


def test_other_lines_copied(lines):
    out = merge_fingers.merge(lines)[0]
    assert "X8 vdd o1 vss sky130_fd_pr__res_high_po_0p69 l=4\n" in out
    assert "Cw0 o1 o2 1.5e-15\n" in out


def test_record_below_the_shares_is_refused(lines):
    broken = [line.replace("as=6 ps=30", "as=2 ps=30") for line in lines]
    with pytest.raises(ValueError, match="node record of t"):
        merge_fingers.merge(broken)
