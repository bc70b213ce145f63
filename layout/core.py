#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# core.py  Layout of minga_vga and minga_post
# ------------------------------------------------------------------------------
import argparse
import math
from pathlib import Path

import gdstk

# ==== Device sizes ==============================================================
# Total width, length and fingers as in the schematic (um). Loads are
# res_high_po bodies of the given width and length.
SIZES = {
    "minga_post": {
        "pair": dict(w=30,  l=0.15, nf=6),     # M1, M2
        "tail": dict(w=120, l=0.5,  nf=24),    # XMT
        "bias": dict(w=4,   l=0.5,  nf=1),     # XMB
        "load": dict(w=5.73, l=7.2),           # XRLp, XRLn
    },
    "minga_vga": {
        "steer": dict(w=120, l=0.15, nf=12),   # T2p, T2n, T3p, T3n
        "input": dict(w=160, l=0.15, nf=16),   # T1p, T1n
        "tail":  dict(w=480, l=0.5,  nf=96),   # XMT, folded into four rows
        "bias":  dict(w=12,  l=0.5,  nf=1),    # XMB
        "drop":  dict(w=0.69, l=16),           # XRB
        "load":  dict(w=5.73, l=4.5),          # XRLp, XRLn
    },
}

# ==== Layers ====================================================================
DIFF, TAP, POLY, POLYRES = (65, 20), (65, 44), (66, 20), (66, 13)
LICON, LI1, MCON = (66, 44), (67, 20), (67, 44)
MET1, MET1_LABEL, MET1_PIN = (68, 20), (68, 5), (68, 16)
VIA, MET2 = (68, 44), (69, 20)
NSDM, PSDM, NPC, RPM = (93, 44), (94, 20), (95, 20), (86, 20)

# ==== Rules used ================================================================
GRID = 0.005
CONTACT = 0.17          # licon and mcon
STRIP = 0.33            # contacted diffusion between gates
ENDCAP = 0.13
BAR_GAP = 0.34          # diffusion edge to gate bar, endcap plus poly spacing
BAR = 0.33              # gate bar height
MARGIN = BAR_GAP + BAR  # row edge to the outside of its bars
M1_STRIP = 0.26
VIA_SIZE = 0.15
VIA_END = 0.085
TRACK = 0.32
TRACK_TALL = 0.80
TRACK_GAP = 0.20
TAP_WIDTH = 0.41
RES_HEAD = 2.16
RES_GAP = 0.60
SPLIT_GAP = 0.10        # widens the strip where two gate bars meet on one side


def snap(value):
    return round(value / GRID) * GRID


def floor_grid(value):
    return math.floor(value / GRID + 1e-6) * GRID


def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def cuts(cell, layer, x0, y0, x1, y1, size, space):
    """Centred array of square cuts inside a rectangle."""
    pitch = size + space
    nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    sx = floor_grid(x0 + (x1 - x0 - (nx - 1) * pitch - size) / 2)
    sy = floor_grid(y0 + (y1 - y0 - (ny - 1) * pitch - size) / 2)
    for i in range(nx):
        for j in range(ny):
            box(cell, layer, sx + i * pitch, sy + j * pitch,
                sx + i * pitch + size, sy + j * pitch + size)
    return sy, sy + (ny - 1) * pitch + size


def pin(cell, net, x0, y0, x1, y1):
    box(cell, MET1_PIN, x0, y0, x1, y1)
    cell.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                         layer=MET1_LABEL[0], texttype=MET1_LABEL[1]))


# ==== Metal 2 tracks ============================================================
class Track:
    def __init__(self, net, y0, height):
        self.net, self.y0, self.y1 = net, y0, y0 + height
        self.xs = []

    def drop(self, cell, x, y_from):
        """Metal 1 from y_from to a via on the track, entering from below or above."""
        if y_from < self.y0:
            vy0 = self.y0 + VIA_END
            box(cell, MET1, x - M1_STRIP / 2, y_from, x + M1_STRIP / 2,
                vy0 + VIA_SIZE + VIA_END)
        else:
            vy0 = self.y1 - VIA_END - VIA_SIZE
            box(cell, MET1, x - M1_STRIP / 2, vy0 - VIA_END, x + M1_STRIP / 2, y_from)
        box(cell, VIA, x - VIA_SIZE / 2, vy0, x + VIA_SIZE / 2, vy0 + VIA_SIZE)
        self.xs.append(x)

    def pad(self, cell, x):
        """Metal 1 pad with a via at x, labelled as the track's net."""
        vy0 = (self.y0 + self.y1 - VIA_SIZE) / 2
        box(cell, MET1, x - 0.25, self.y0, x + 0.25, self.y1)
        box(cell, VIA, x - VIA_SIZE / 2, vy0, x + VIA_SIZE / 2, vy0 + VIA_SIZE)
        pin(cell, self.net, x - 0.25, self.y0, x + 0.25, self.y1)
        self.xs.append(x)

    def draw(self, cell):
        box(cell, MET2, min(self.xs) - 0.2, self.y0, max(self.xs) + 0.2, self.y1)


def stack(items, y):
    """Tracks and tap strips from y upwards; returns them by name and the top.

    An item "space" leaves an empty track's height.
    """
    placed = {}
    for name in items:
        net = name.split(".")[0]
        if net == "space":
            y += TRACK + TRACK_GAP
            continue
        height = TAP_WIDTH if net == "tap" else TRACK_TALL if net == "tail" else TRACK
        placed[name] = Track(net, y, height)
        y += height + TRACK_GAP
    return placed, y - TRACK_GAP


# ==== Transistor rows ===========================================================
class Row:
    """One diffusion strip of nfet fingers, a dummy at each end.

    strips holds the net of every source or drain strip, the outer strips of the
    dummies included, gates the net of every gate with None for a dummy. Nets in
    up leave towards the tracks above, the rest below. Gate nets in top share a
    poly bar above the row, the rest one below, unless sides gives the side of
    each gate. Each run of one net on one side gets its own bar, whose stubs go
    to the track named net.side if there is one. The strip at gap is drawn
    wider, so that two bars that meet there keep their spacing.
    """

    def __init__(self, strips, gates, w, l, up, top, sides=None, gap=None):
        assert len(gates) == len(strips) - 1
        self.strips, self.gates, self.w, self.l = strips, gates, w, l
        self.up = set(up)
        self.sides = sides or [None if net is None else "top" if net in top else "bottom"
                               for net in gates]
        self.gap = gap
        self.pitch = l + STRIP

    def place(self, x0, y0):
        self.x0, self.y0 = snap(x0), snap(y0)
        self.y1 = y0 + self.w
        return self

    def strip_x(self, i):
        extra = 0.0
        if self.gap is not None and i >= self.gap:
            extra = SPLIT_GAP / 2 if i == self.gap else SPLIT_GAP
        return self.x0 + i * self.pitch + extra

    def gate_x(self, i):
        extra = SPLIT_GAP if self.gap is not None and i >= self.gap else 0.0
        return self.x0 + (i + 0.5) * self.pitch + extra

    @property
    def width(self):
        extra = SPLIT_GAP if self.gap is not None else 0.0
        return (len(self.strips) - 1) * self.pitch + STRIP + extra

    def up_xs(self):
        return [self.strip_x(i) for i, net in enumerate(self.strips) if net in self.up]

    def bar_y(self, side):
        if side == "top":
            return self.y1 + BAR_GAP, self.y1 + MARGIN
        return self.y0 - MARGIN, self.y0 - BAR_GAP

    def draw(self, cell, tracks):
        half = self.l / 2
        x_left = self.strip_x(0) - STRIP / 2
        x_right = self.strip_x(len(self.strips) - 1) + STRIP / 2

        # diffusion and implant
        box(cell, DIFF, x_left, self.y0, x_right, self.y1)
        box(cell, NSDM, x_left - 0.125, self.y0 - 0.125, x_right + 0.125, self.y1 + 0.125)

        # source and drain strips
        self.strip_li = {}
        for i, net in enumerate(self.strips):
            x = self.strip_x(i)
            ly0, ly1 = cuts(cell, LICON, x - CONTACT / 2, self.y0 + 0.06,
                            x + CONTACT / 2, self.y1 - 0.06, CONTACT, CONTACT)
            ly0, ly1 = ly0 - 0.08, ly1 + 0.08
            box(cell, LI1, x - CONTACT / 2, ly0, x + CONTACT / 2, ly1)
            self.strip_li[i] = (ly0, ly1)
            my0, my1 = cuts(cell, MCON, x - CONTACT / 2, ly0, x + CONTACT / 2, ly1,
                            CONTACT, 0.19)
            if net in self.up:
                tracks[net].drop(cell, x, my0 - 0.06)
            else:
                tracks[net].drop(cell, x, my1 + 0.06)

        # gates and their bars
        bars = {}
        for i, (net, side) in enumerate(zip(self.gates, self.sides)):
            if net is not None:
                bars.setdefault((side, net), []).append(i)
        # Where a side has the bars of both gates of a pair, each gate track spans
        # the row and every stub runs out to the farthest of them, so that both
        # gates pass the same neighbours for the same length.
        reach = {"top": -math.inf, "bottom": math.inf}
        shared = {"top": [], "bottom": []}
        for side, net in bars:
            track = tracks.get(f"{net}.{side}") or tracks[net]
            shared[side].append(track)
            if side == "top":
                reach["top"] = max(reach["top"], track.y1)
            else:
                reach["bottom"] = min(reach["bottom"], track.y0)
        for members in shared.values():
            if len(members) > 1:
                for track in members:
                    track.xs += [x_left + M1_STRIP / 2, x_right - M1_STRIP / 2]

        npc = {"top": [], "bottom": []}
        for (side, net), members in bars.items():
            first, last = min(members), max(members)
            assert all(self.gates[i] == net for i in range(first, last + 1)
                       if self.sides[i] == side), f"bars of {side} side interleave"
            track = tracks.get(f"{net}.{side}") or tracks[net]
            by0, by1 = self.bar_y(side)
            box(cell, POLY, self.gate_x(first) - half - 0.1, by0,
                self.gate_x(last) + half + 0.1, by1)
            cy0 = by0 + 0.08
            lx = []
            for i in members:
                x = self.gate_x(i)
                box(cell, LICON, x - CONTACT / 2, cy0, x + CONTACT / 2, cy0 + CONTACT)
                lx += [x - CONTACT / 2 - 0.08, x + CONTACT / 2 + 0.08]
                npc[side] += [x - CONTACT / 2 - 0.1, x + CONTACT / 2 + 0.1]

            # a stub to the gate's track from every strip that leaves the other way
            wanted = "down" if side == "top" else "up"
            for c in range(first, last + 2):
                leaves = "up" if self.strips[c] in self.up else "down"
                if leaves != wanted:
                    continue
                x = self.strip_x(c)
                box(cell, MCON, x - CONTACT / 2, cy0, x + CONTACT / 2, cy0 + CONTACT)
                lx += [x - CONTACT / 2, x + CONTACT / 2]
                if side == "top":
                    track.drop(cell, x, cy0 - 0.06)
                    y_end = (track.y1, reach["top"])
                else:
                    track.drop(cell, x, cy0 + CONTACT + 0.06)
                    y_end = (reach["bottom"], track.y0)
                if y_end[1] > y_end[0]:
                    box(cell, MET1, x - M1_STRIP / 2, y_end[0], x + M1_STRIP / 2, y_end[1])
            box(cell, LI1, min(lx), cy0, max(lx), cy0 + CONTACT)

        for i, net in enumerate(self.gates):
            x = self.gate_x(i)
            y0, y1 = self.y0 - ENDCAP, self.y1 + ENDCAP
            if net is not None:
                if self.sides[i] == "top":
                    y1 = self.bar_y("top")[1]
                else:
                    y0 = self.bar_y("bottom")[0]
                box(cell, POLY, x - half, y0, x + half, y1)
                continue

            # dummy: gate tied to its outer strip, on the side free of the
            # neighbouring finger's bar
            inner = 1 if i == 0 else i - 1
            outer = 0 if i == 0 else i + 1
            side = "bottom" if self.sides[inner] == "top" else "top"
            by0, by1 = self.bar_y(side)
            grow = max(0.0, 0.33 - self.l)
            if i == 0:
                px0, px1 = x - half - grow, x + half
            else:
                px0, px1 = x - half, x + half + grow
            box(cell, POLY, px0, by0, px1, by1)
            if side == "top":
                box(cell, POLY, x - half, y0, x + half, by1)
            else:
                box(cell, POLY, x - half, by0, x + half, y1)
            cx = snap((px0 + px1) / 2)
            cy0 = by0 + 0.08
            box(cell, LICON, cx - CONTACT / 2, cy0, cx + CONTACT / 2, cy0 + CONTACT)
            npc[side] += [cx - CONTACT / 2 - 0.1, cx + CONTACT / 2 + 0.1]
            sx = self.strip_x(outer)
            box(cell, LI1, min(sx - CONTACT / 2, cx - CONTACT / 2 - 0.08), cy0,
                max(sx + CONTACT / 2, cx + CONTACT / 2 + 0.08), cy0 + CONTACT)
            ly0, ly1 = self.strip_li[outer]
            if side == "top":
                box(cell, LI1, sx - CONTACT / 2, ly1 - 0.1, sx + CONTACT / 2, cy0 + CONTACT)
            else:
                box(cell, LI1, sx - CONTACT / 2, cy0, sx + CONTACT / 2, ly0 + 0.1)

        # poly contacts need npc
        for side, xs in npc.items():
            if xs:
                by0, by1 = self.bar_y(side)
                box(cell, NPC, min(xs), by0 - 0.02, max(xs), by1 + 0.02)


def pair_row(pattern, drain_a, drain_b, gate_a, gate_b, source, w, l, split=None):
    """Common-source pair in units of two fingers, a pattern such as ABBAAB.

    Gate a has its bar above the row and gate b below. From unit split on the
    two change sides, so that each gate meets the rising drains and the falling
    sources alike.
    """
    strips, gates, sides = [source, source], [None], [None]
    for k, unit in enumerate(pattern):
        drain, gate = (drain_a, gate_a) if unit == "A" else (drain_b, gate_b)
        side = "top" if (unit == "A") == (split is None or k < split) else "bottom"
        strips += [drain, source]
        gates += [gate, gate]
        sides += [side, side]
    strips.append(source)
    gates.append(None)
    sides.append(None)
    gap = None
    if split is not None and pattern[split - 1] != pattern[split]:
        gap = 2 * split + 1
    return Row(strips, gates, w, l, up=[drain_a, drain_b], top=[], sides=sides, gap=gap)


def centroid_pattern(units):
    """ABBA repeated; an odd unit count ends in AB, off centre by 1/units."""
    return ("ABBA" * units)[: 2 * units]


def swapped_halves(units):
    """AABB repeated over one half and its complement over the other.

    The halves are alike with A and B exchanged, so the pair is exactly common
    centroid, and split at the middle it needs no wider strip.
    """
    half = ("AABB" * units)[:units]
    return half + half.translate(str.maketrans("AB", "BA"))


def tail_row(fingers, w, l, flipped=False):
    """Tail mirror fingers on vss sources, gates on ib."""
    strips = ["vss", "vss"] + ["tail", "vss"] * (fingers // 2) + ["vss"]
    gates = [None] + ["ib"] * fingers + [None]
    if flipped:
        return Row(strips, gates, w, l, up=["vss"], top=[])
    return Row(strips, gates, w, l, up=["tail"], top=["ib"])


def bias_row(w, l, drain):
    """Mirror input device alone, gate on ib."""
    return Row(["vss", "vss", drain, drain], [None, "ib", None], w, l,
               up=[drain], top=["ib"])


def mirror_rows(tail, bias, w_tail, w_bias):
    return tail_row(tail["nf"], w_tail, tail["l"]), bias_row(w_bias, bias["l"], "ib")


# ==== Resistor rows =============================================================
def resistor_row(cell, x0, y0, width, length, nets_bottom, net_top, label=True):
    """res_high_po bodies side by side, top heads on one bus.

    nets_bottom holds the bottom head's net of each resistor, None for a dummy,
    whose bottom head is strapped to the bus over its body.
    """
    n = len(nets_bottom)
    top = y0 + 2 * RES_HEAD + length
    slots = int((width - 0.4 - 0.19) / 0.71) + 1
    inset = snap((width - (slots - 1) * 0.71 - 0.19) / 2)
    heads = []
    for k in range(n):
        xl = x0 + k * (width + RES_GAP)
        xr = xl + width
        box(cell, POLY, xl, y0, xr, top)
        box(cell, POLYRES, xl, y0 + RES_HEAD, xr, top - RES_HEAD)
        pads = []
        for hy0 in (y0, top - RES_HEAD):
            for s in range(slots):
                sx = xl + inset + s * 0.71
                box(cell, LICON, sx, hy0 + 0.08, sx + 0.19, hy0 + 2.08)
            lx0, lx1 = xl + inset - 0.08, xr - inset + 0.08
            box(cell, LI1, lx0, hy0, lx1, hy0 + RES_HEAD)
            cuts(cell, MCON, lx0 + 0.06, hy0 + 0.06, lx1 - 0.06, hy0 + RES_HEAD - 0.06,
                 CONTACT, 0.19)
            box(cell, MET1, lx0, hy0, lx1, hy0 + RES_HEAD)
            pads.append((lx0, hy0, lx1, hy0 + RES_HEAD))
        if nets_bottom[k] is None:
            xc = (xl + xr) / 2
            box(cell, MET1, xc - 0.5, y0 + 1.0, xc + 0.5, top - 1.0)
        heads.append(pads)

    # bus over the top heads
    bus = (heads[0][1][0], top - RES_HEAD, heads[-1][1][2], top)
    box(cell, MET1, *bus)
    if label:
        pin(cell, net_top, *bus)

    # implants over the whole row, rpm at least 1.27 wide
    xr = x0 + n * width + (n - 1) * RES_GAP
    grow = max(0.2, snap((1.27 - (xr - x0)) / 2 + GRID))
    box(cell, RPM, x0 - grow, y0 - 0.2, xr + grow, top + 0.2)
    box(cell, PSDM, x0 - 0.11, y0 - 0.11, xr + 0.11, top + 0.11)
    box(cell, NPC, x0 - 0.095, y0 - 0.095, xr + 0.095, top + 0.095)
    return [h[0] for h in heads], top + 0.2, heads


def descend(cell, track, pad, blocked):
    """Metal 1 from a head pad down to a track, clear of strips rising below."""
    centre = (pad[0] + pad[2]) / 2
    for k in range(0, 200):
        x = snap(centre + (k + 1) // 2 * 0.02 * (1 if k % 2 else -1))
        if all(abs(x - b) >= M1_STRIP + 0.14 for b in blocked):
            track.drop(cell, x, pad[1] + 0.5)
            return
    raise RuntimeError(f"no free column for {track.net}")


# ==== Substrate ring ============================================================
def ring(cell, x0, y0, x1, y1):
    """Contacted p tap around the cell on vss, li1 and metal 1 over it."""
    t = TAP_WIDTH
    sides = [(x0, y0, x1, y0 + t), (x0, y1 - t, x1, y1),
             (x0, y0 + t, x0 + t, y1 - t), (x1 - t, y0 + t, x1, y1 - t)]
    for sx0, sy0, sx1, sy1 in sides:
        box(cell, TAP, sx0, sy0, sx1, sy1)
        box(cell, LI1, sx0, sy0, sx1, sy1)
        box(cell, MET1, sx0, sy0, sx1, sy1)
        cuts(cell, LICON, sx0 + 0.12, sy0 + 0.12, sx1 - 0.12, sy1 - 0.12, CONTACT, 0.33)
        cuts(cell, MCON, sx0 + 0.12, sy0 + 0.12, sx1 - 0.12, sy1 - 0.12, CONTACT, 0.33)
    box(cell, PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + t + 0.125)
    box(cell, PSDM, x0 - 0.125, y1 - t - 0.125, x1 + 0.125, y1 + 0.125)
    box(cell, PSDM, x0 - 0.125, y0, x0 + t + 0.125, y1)
    box(cell, PSDM, x1 - t - 0.125, y0, x1 + 0.125, y1)
    pin(cell, "vss", x0, y0, x1, y0 + t)


def tap_strip(cell, strip, x0, x1):
    """Horizontal tap across the ring, tied to it in li1.

    psdm encloses the tap by 0.125 on every side, the free end of a strip that
    stops short of the ring included (psd.5a).
    """
    box(cell, TAP, x0, strip.y0, x1, strip.y1)
    box(cell, PSDM, x0 - 0.125, strip.y0 - 0.125, x1 + 0.125, strip.y1 + 0.125)
    box(cell, LI1, x0, strip.y0, x1, strip.y1)
    cuts(cell, LICON, x0 + 0.5, strip.y0 + 0.12, x1 - 0.5, strip.y1 - 0.12, CONTACT, 0.33)


def spine(cell, x, members):
    """Vertical metal 1 joining tracks of one net, a via on each."""
    y0 = min(t.y0 for t in members)
    y1 = max(t.y1 for t in members)
    box(cell, MET1, x - M1_STRIP / 2, y0, x + M1_STRIP / 2, y1)
    for t in members:
        vy0 = (t.y0 + t.y1 - VIA_SIZE) / 2
        box(cell, VIA, x - VIA_SIZE / 2, vy0, x + VIA_SIZE / 2, vy0 + VIA_SIZE)
        t.xs.append(x)


def join_gates(cell, row, tracks, gate_a, gate_b):
    """Top and bottom tracks of each gate joined beside the row, gate a on the left.

    Only one track of each gate runs on to its pin, so the input capacitance
    grows by no more than the short tracks over the row.
    """
    left = row.strip_x(0) - STRIP / 2 - 0.5
    right = row.strip_x(len(row.strips) - 1) + STRIP / 2 + 0.5
    spine(cell, left, [tracks[f"{gate_a}.top"], tracks[f"{gate_a}.bottom"]])
    spine(cell, right, [tracks[f"{gate_b}.top"], tracks[f"{gate_b}.bottom"]])


def finish(cell, tracks, pins, taps, res_top, x_min, x_max, y_min, spines=()):
    """Pins at the track ends, the ring, the taps across and the metal 2."""
    x_pin = x_min - 1.0 - 0.6 * len(spines)
    for k, members in enumerate(spines):
        spine(cell, x_pin + 0.9 + 0.6 * k, members)
    for name in pins:
        tracks[name].pad(cell, x_pin)
    rx0, rx1 = x_pin - 1.2, x_max + 1.0
    ry0, ry1 = y_min - 1.0, res_top + 1.0
    ring(cell, rx0, ry0, rx1, ry1)
    for v in tracks.values():
        if v.net != "vss":
            continue
        for x in (rx0 + TAP_WIDTH / 2, rx1 - TAP_WIDTH / 2):
            vy0 = (v.y0 + v.y1 - VIA_SIZE) / 2
            box(cell, VIA, x - VIA_SIZE / 2, vy0, x + VIA_SIZE / 2, vy0 + VIA_SIZE)
            v.xs.append(x)
    for strip, x_end in taps:
        tap_strip(cell, strip, rx0 + 0.1, x_end or rx1 - 0.1)
    for track in tracks.values():
        if track.xs:
            track.draw(cell)


# ==== minga_post ================================================================
def post(sizes):
    cell = gdstk.Cell("minga_post")
    pair, tail, bias, load = sizes["pair"], sizes["tail"], sizes["bias"], sizes["load"]
    finger = pair["w"] / pair["nf"]
    units = pair["nf"] // 2
    inputs = pair_row(centroid_pattern(units), "outn", "outp", "inp", "inn", "tail", finger,
                      pair["l"], split=units)
    main, diode = mirror_rows(tail, bias, tail["w"] / tail["nf"], bias["w"])

    # rows and tracks from the bottom up
    below, y = stack(["vss"], 0.0)
    y0 = y + TRACK_GAP + MARGIN
    centre = inputs.width / 2
    span = main.width + 1.0 + diode.width
    main.place(centre - span / 2 + STRIP / 2, y0)
    diode.place(main.strip_x(len(main.strips) - 1) + 1.0 + STRIP, y0)
    # Gaps rather than vss tracks part the outer gate tracks from tail and outn,
    # because every femtofarad on the inputs loads the previous stage.
    middle, y = stack(["ib", "tail", "space", "inp.bottom", "tap", "inn.bottom"],
                      y0 + main.w + MARGIN + TRACK_GAP)
    inputs.place(0.0, y + TRACK_GAP + MARGIN)
    above, y = stack(["inp.top", "tap.2", "inn.top", "space", "outn", "outp"],
                     inputs.y1 + MARGIN + TRACK_GAP)
    tracks = {**below, **middle, **above}

    for row in (main, diode, inputs):
        row.draw(cell, tracks)
    join_gates(cell, inputs, tracks, "inp", "inn")

    # loads, dummies outside
    res_width = 4 * load["w"] + 3 * RES_GAP
    rx0 = snap(centre - res_width / 2)
    pads, res_top, _ = resistor_row(cell, rx0, y + 0.6, load["w"], load["l"],
                                    [None, "outp", "outn", None], "vdd")
    blocked = inputs.up_xs()
    descend(cell, tracks["outp"], pads[1], blocked)
    descend(cell, tracks["outn"], pads[2], blocked)
    pin(cell, "outp", *pads[1])
    pin(cell, "outn", *pads[2])

    x_min = min(main.strip_x(0), rx0) - 0.4
    x_max = max(diode.strip_x(3), rx0 + res_width) + 0.4
    taps = [(tracks.pop("tap"), None), (tracks.pop("tap.2"), None)]
    finish(cell, tracks, ["inp.top", "inn.bottom", "ib"], taps, res_top, x_min, x_max, -0.2)
    return cell


# ==== minga_vga =================================================================
def steering_row(steer):
    """T2 and T3 of both sides in units T3 T2 T2 T3 on shared vdd strips."""
    # Each T2 drain strip (a1) runs beside its source strips (x). Their coupling,
    # about 19 fF a side, cancels T2's own drain-source feed at deep attenuation,
    # so the strips must stay adjacent (design note 24, "Feedthrough through
    # T2's drain-source capacitance").
    units = steer["nf"] // 2
    order = centroid_pattern(units).replace("A", "p").replace("B", "n")
    strips, gates = ["vdd", "vdd"], [None]
    for side in order:
        x, a1 = "x" + side, "a1" + side
        strips += [x, a1, x, "vdd"]
        gates += ["vc2", "vc1", "vc1", "vc2"]
    strips.append("vdd")
    gates.append(None)
    finger = steer["w"] / steer["nf"]
    return Row(strips, gates, finger, steer["l"],
               up=["vdd", "a1p", "a1n"], top=["vc1"])


def vga(sizes):
    cell = gdstk.Cell("minga_vga")
    steer, inp, tail, bias, drop, load = (
        sizes[k] for k in ("steer", "input", "tail", "bias", "drop", "load"))
    upper = steering_row(steer)
    units = inp["nf"] // 2
    inputs = pair_row(swapped_halves(units), "xn", "xp", "inp", "inn", "tail",
                      inp["w"] / inp["nf"], inp["l"], split=units)
    fingers = tail["nf"] // 4
    finger = tail["w"] / tail["nf"]
    mirror = [tail_row(fingers, finger, tail["l"], flipped=k % 2 == 1) for k in range(4)]
    diode = bias_row(bias["w"], bias["l"], "nb")
    centre = upper.width / 2

    # input row offset by an odd number of strips, so that its drains rise
    # between the falling source strips of the steering row
    assert inp["l"] == steer["l"]
    shift = round((centre - inputs.width / 2) / upper.pitch)
    if shift % 2 == 0:
        shift += 1

    # tail mirror, four rows from the bottom, every other one upside down
    res_span = drop["w"] + 2 * 0.29
    span = mirror[0].width + 1.0 + diode.width + 1.3 + res_span + 0.6
    mx = centre - span / 2 + STRIP / 2
    groups = [["vss"], ["ib.a", "tail.a"], ["vss.b", "tap.b"], ["ib.c", "tail.c", "nb"],
              ["vss.1", "tail", "vss.4", "inp.bottom", "tap", "inn.bottom"]]
    tracks, y = stack(groups[0], 0.0)
    for row, group in zip(mirror, groups[1:]):
        row.place(mx, y + TRACK_GAP + MARGIN)
        placed, y = stack(group, row.y1 + MARGIN + TRACK_GAP)
        tracks.update(placed)
    track_sets = [
        {"vss": tracks["vss"], "tail": tracks["tail.a"], "ib": tracks["ib.a"]},
        {"vss": tracks["vss.b"], "tail": tracks["tail.a"], "ib": tracks["ib.a"]},
        {"vss": tracks["vss.b"], "tail": tracks["tail.c"], "ib": tracks["ib.c"]},
        {"vss": tracks["vss.1"], "tail": tracks["tail.c"], "ib": tracks["ib.c"]},
    ]

    # input pair and steering row, xp and xn between vss tracks so that vc2
    # and the gate tracks see both alike
    inputs.place(shift * upper.pitch, y + TRACK_GAP + MARGIN)
    placed, y = stack(["inp.top", "tap.2", "inn.top", "vss.3", "xn", "xp", "vss.2", "vc2"],
                      inputs.y1 + MARGIN + TRACK_GAP)
    tracks.update(placed)
    upper.place(0.0, y + TRACK_GAP + MARGIN)
    placed, y = stack(["vc1", "a1n", "a1p", "vdd"], upper.y1 + MARGIN + TRACK_GAP)
    tracks.update(placed)

    for row, track_set in zip(mirror, track_sets):
        row.draw(cell, track_set)
    inputs.draw(cell, tracks)
    upper.draw(cell, tracks)
    join_gates(cell, inputs, tracks, "inp", "inn")

    # mirror input beside the rows, its drop resistor beyond
    diode.place(mirror[0].strip_x(len(mirror[0].strips) - 1) + 1.0 + STRIP,
                mirror[2].y1 - bias["w"])
    diode.draw(cell, {"vss": tracks["vss"], "nb": tracks["nb"], "ib": tracks["ib.c"]})
    bx0 = snap(diode.strip_x(3) + STRIP / 2 + 1.3 + 0.29)
    by1 = tracks["ib.c"].y0 - 1.0
    by0 = snap(by1 - 2 * RES_HEAD - drop["l"] - 0.2)
    bottom, _, heads = resistor_row(cell, bx0, by0, drop["w"], drop["l"], ["nb"], "ib",
                                    label=False)
    top_pad = heads[0][1]
    tracks["ib.c"].drop(cell, (top_pad[0] + top_pad[2]) / 2, top_pad[3] - 0.5)
    x_route = snap(bx0 + drop["w"] + 0.29 + 0.4)
    pad = bottom[0]
    box(cell, MET1, pad[0], pad[1] + 0.8, x_route + M1_STRIP / 2, pad[1] + 1.3)
    tracks["nb"].drop(cell, x_route, pad[1] + 0.8)

    # loads, dummies outside
    res_width = 4 * load["w"] + 3 * RES_GAP
    rx0 = snap(centre - res_width / 2)
    pads, res_top, _ = resistor_row(cell, rx0, y + 0.6, load["w"], load["l"],
                                    [None, "a1p", "a1n", None], "vdd")
    blocked = upper.up_xs()
    descend(cell, tracks["vdd"], pads[0], blocked)
    descend(cell, tracks["a1p"], pads[1], blocked)
    descend(cell, tracks["a1n"], pads[2], blocked)
    descend(cell, tracks["vdd"], pads[3], blocked)
    pin(cell, "a1p", *pads[1])
    pin(cell, "a1n", *pads[2])

    taps = [(tracks.pop("tap.b"), diode.strip_x(0) - 1.0), (tracks.pop("tap"), None),
            (tracks.pop("tap.2"), None)]
    spines = [[tracks["tail.a"], tracks["tail.c"], tracks["tail"]],
              [tracks["ib.a"], tracks["ib.c"]]]
    x_min = min(mirror[0].strip_x(0), rx0) - 0.4
    x_max = max(x_route, rx0 + res_width) + 0.4
    finish(cell, tracks, ["inp.top", "inn.bottom", "ib.c", "xp", "xn", "vc1", "vc2"], taps,
           res_top, x_min, x_max, -0.2, spines)
    return cell


# ==== Output ====================================================================
def main():
    parser = argparse.ArgumentParser(description="Layout of minga_vga and minga_post")
    parser.add_argument("--out", default="build/gds", type=Path)
    parser.add_argument("cells", nargs="*", default=["minga_post", "minga_vga"])
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    builders = {"minga_post": post, "minga_vga": vga}
    for name in args.cells:
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        lib.add(builders[name](SIZES[name]))
        lib.write_gds(args.out / f"{name}.gds")
        print(f"wrote {args.out / name}.gds")


if __name__ == "__main__":
    main()
