#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# implants.py  Enclosure of diffusion and tap by their implant (psd.5a, nsd.5a)
# ------------------------------------------------------------------------------
# The kit's rule: psdm encloses p diffusion and p tap by 0.125 um, and nsdm
# encloses n diffusion and n tap by 0.125 um, except at an edge where the
# diffusion butts onto one of the other implant. Neither DRC deck that signoff
# runs reports it, so this check reads the drawn GDS itself.
#
# Each diffusion under an implant is grown by the enclosure (round corners, as
# the rule is measured) and what the implant does not cover is a miss, unless
# the other implant covers it within the enclosure of a diffusion that touches
# this one (a butted edge).
import argparse
import sys

import gdstk

from core import DIFF, GRID, NSDM, PSDM, TAP

ENCLOSURE = 0.125
RULES = {"psd.5a": (PSDM, NSDM), "nsd.5a": (NSDM, PSDM)}


def layer(cell, key):
    return cell.get_polygons(depth=None, layer=key[0], datatype=key[1])


def misses(cell, rule):
    """Bounding boxes of the places where the rule's implant falls short."""
    implant_key, other_key = RULES[rule]
    diffusion = gdstk.boolean(layer(cell, DIFF), layer(cell, TAP), "or")
    implant, other = layer(cell, implant_key), layer(cell, other_key)
    doped = gdstk.boolean(diffusion, implant, "and")
    # diffusion of the other implant that touches this one butts onto it, and
    # near it the other implant may take the place of this one
    partners = [p for p in gdstk.boolean(diffusion, other, "and")
                if gdstk.boolean(gdstk.offset(p, GRID / 5), doped, "and")]
    excused = gdstk.boolean(gdstk.offset(partners, ENCLOSURE, join="miter"), other, "and")
    # a hair under the enclosure, so that a miss of one grid step still shows
    # and the arcs of the round corners leave no slivers
    grown = gdstk.offset(doped, ENCLOSURE - GRID / 5, join="round", tolerance=64,
                         use_union=True)
    short = gdstk.boolean(gdstk.boolean(grown, implant, "not"), excused, "not")
    boxes = [p.bounding_box() for p in short]
    return [tuple(round(float(v), 3) for v in (*low, *high)) for low, high in boxes]


def main():
    parser = argparse.ArgumentParser(description="psd.5a and nsd.5a on drawn cells")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args()
    found = 0
    for path in args.gds:
        cells = gdstk.read_gds(path).top_level()
        if not cells:
            sys.exit(f"{path}: no top cell to check")
        for cell in cells:
            for rule in RULES:
                for x0, y0, x1, y1 in misses(cell, rule):
                    print(f"{cell.name} {rule}: implant short of {ENCLOSURE} um "
                          f"in ({x0}, {y0}) to ({x1}, {y1})")
                    found += 1
    print(f"{found} misses")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
