#!/usr/bin/env python3
"""CTLE stage layout"""

import argparse
import math
import pathlib

import gdstk

# sky130 layers
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
RPM = (86, 20)
LVTN = (125, 44)
BOUNDARY = (235, 4)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
PIN = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}

GRID = 0.005

# contact sizes and pitches
CUTS = {
    LICON: (0.17, 0.17),
    MCON: (0.17, 0.19),
    VIA1: (0.15, 0.17),
    VIA2: (0.20, 0.20),
    VIA3: (0.20, 0.20),
}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    return (x0, y0, x1, y1)


def cuts(cell, layer, x0, y0, x1, y1):
    """Fill a region with the largest centred array of cuts."""
    size, space = CUTS[layer]
    pitch = size + space
    nx = max(1, int((x1 - x0 + space + 1e-6) // pitch))
    ny = max(1, int((y1 - y0 + space + 1e-6) // pitch))
    if x1 - x0 < size - 1e-6 or y1 - y0 < size - 1e-6:
        raise ValueError(f"no room for a cut of {layer} in {x0} {y0} {x1} {y1}")
    sx = snap((x0 + x1 - (nx * pitch - space)) / 2)
    sy = snap((y0 + y1 - (ny * pitch - space)) / 2)
    for i in range(nx):
        for j in range(ny):
            box(cell, layer, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)


def label(cell, layer, text, x, y, size=0.3):
    """Pin shape and text on a metal layer."""
    box(cell, PIN[layer], x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


class Terminal:
    """A named rectangle on one layer, for routing."""

    def __init__(self, layer, rect):
        self.layer = layer
        self.rect = rect

    @property
    def cx(self):
        return (self.rect[0] + self.rect[2]) / 2

    @property
    def cy(self):
        return (self.rect[1] + self.rect[3]) / 2


def mosfet(lib, name, w, l, nf, kind="n", lvt=False, gate="top", split=0.5, short_strips=False):
    """Multi-finger MOSFET with met2 source and drain buses over the diffusion.

    Fingers are vertical. Source regions are the even ones (outer ones), drains the odd ones.
    With short_strips, each met1 strip covers only its own bus and li1 carries the rest of the
    finger, which takes most of the drain-to-source strip coupling out of a fast output node.
    Returns the cell and its terminals S, D (met2) and G (met1).
    """
    cell = lib.new_cell(name)
    sd = 0.33
    pitch = l + sd
    span = (nf - 1) * pitch + l
    box(cell, DIFF, -0.31, 0, span + 0.31, w)

    # gates
    top = gate == "top"
    for i in range(nf):
        x = i * pitch
        if top:
            box(cell, POLY, x, -0.13, x + l, w + 0.25)
        else:
            box(cell, POLY, x, -0.25, x + l, w + 0.13)
    if top:
        bar = (w + 0.25, w + 0.60)
    else:
        bar = (-0.60, -0.25)
    box(cell, POLY, 0, bar[0], span, bar[1])
    cy = (bar[0] + bar[1]) / 2
    x_start, x_end = 0.0, span
    if span < 0.45:
        x_start, x_end = -0.1, span + 0.1
        box(cell, POLY, x_start, bar[0], x_end, bar[1])
    box(cell, NPC, x_start - 0.1, cy - 0.185, x_end + 0.1, cy + 0.185)
    cuts(cell, LICON, x_start + 0.08, cy - 0.085, x_end - 0.08, cy + 0.085)
    box(cell, LI, x_start + 0.0, cy - 0.085, x_end - 0.0, cy + 0.085)
    cuts(cell, MCON, x_start + 0.0, cy - 0.085, x_end - 0.0, cy + 0.085)
    g = box(cell, MET1, x_start - 0.03, cy - 0.145, x_end + 0.03, cy + 0.145)

    # buses, source below and drain above
    gap = 0.15 if w > 3 else 0.07
    ys, yd = (0.0, w * split - gap), (w * split + gap, w)

    # source and drain strips
    n_licon = max(1, int((w - 0.26 + 0.17 + 1e-6) // 0.34))
    y_first = (w - (n_licon * 0.34 - 0.17)) / 2
    strips = []
    for j in range(nf + 1):
        xc = j * pitch - 0.165
        for k in range(n_licon):
            y = y_first + k * 0.34
            box(cell, LICON, xc - 0.085, y, xc + 0.085, y + 0.17)
        li_y0, li_y1 = y_first - 0.08, y_first + n_licon * 0.34 - 0.17 + 0.08
        box(cell, LI, xc - 0.085, li_y0, xc + 0.085, li_y1)
        m1 = (0, w)
        if short_strips:
            m1 = ys if j % 2 == 0 else yd
        cuts(cell, MCON, xc - 0.085, max(li_y0, m1[0] + 0.06), xc + 0.085, min(li_y1, m1[1] - 0.06))
        box(cell, MET1, xc - 0.13, m1[0], xc + 0.13, m1[1])
        strips.append(xc)

    bus_x0, bus_x1 = strips[0] - 0.2, strips[-1] + 0.2
    s = box(cell, MET2, bus_x0, ys[0], bus_x1, ys[1])
    d = box(cell, MET2, bus_x0, yd[0], bus_x1, yd[1])
    for j, xc in enumerate(strips):
        region = ys if j % 2 == 0 else yd
        cuts(cell, VIA1, xc - 0.075, region[0] + 0.09, xc + 0.075, region[1] - 0.09)

    # implants and wells
    if kind == "n":
        box(cell, NSDM, -0.31 - 0.125, -0.125, span + 0.31 + 0.125, w + 0.125)
    else:
        box(cell, PSDM, -0.31 - 0.125, -0.125, span + 0.31 + 0.125, w + 0.125)
        box(cell, NWELL, -0.31 - 0.2, -0.2, span + 0.31 + 0.2, w + 0.2)
    if lvt:
        box(cell, LVTN, -0.18, -0.18, span + 0.18, w + 0.18)
    return cell, {"S": Terminal(MET2, s), "D": Terminal(MET2, d), "G": Terminal(MET1, g)}


def resistor(lib, name, w, l):
    """res_high_po of width w and body length l, current along y, centred on the origin."""
    cell = lib.new_cell(name)
    h = l / 2
    box(cell, POLYRES, -w / 2, -h, w / 2, h)
    box(cell, POLY, -w / 2, -h - 2.08, w / 2, h + 2.08)
    box(cell, RPM, -w / 2 - 0.2, -h - 2.28, w / 2 + 0.2, h + 2.28)
    box(cell, PSDM, -w / 2 - 0.11, -h - 2.19, w / 2 + 0.11, h + 2.19)
    box(cell, NPC, -w / 2 - 0.095, -h - 2.175, w / 2 + 0.095, h + 2.175)
    n = int((w - 0.72 + 1e-6) // 0.71) + 1
    x0 = snap(-((n - 1) * 0.71 + 0.19) / 2)
    ends = {}
    for sign, key in ((1, "top"), (-1, "bottom")):
        for i in range(n):
            ya, yb = sorted((sign * h, sign * (h + 2.0)))
            box(cell, LICON, x0 + i * 0.71, ya, x0 + i * 0.71 + 0.19, yb)
        ya, yb = sorted((sign * (h - 0.08), sign * (h + 2.08)))
        box(cell, LI, -w / 2, ya, w / 2, yb)
        ya, yb = sorted((sign * (h - 0.025), sign * (h + 2.02)))
        m1 = box(cell, MET1, -w / 2 + 0.02, ya, w / 2 - 0.02, yb)
        cuts(cell, MCON, -w / 2 + 0.08, ya + 0.06, w / 2 - 0.08, yb - 0.06)
        ends[key] = Terminal(MET1, m1)
    return cell, ends


def mimcap(lib, name, side):
    """cap_mim_m3_1, capm square of the given side; top plate on met4, bottom plate met3."""
    cell = lib.new_cell(name)
    box(cell, CAPM, 0, 0, side, side)
    bottom = box(cell, MET3, -0.2, -0.2, side + 0.2, side + 0.2)
    top = box(cell, MET4, 0.195, 0.195, side - 0.195, side - 0.195)
    cuts(cell, VIA3, 0.325, 0.325, side - 0.325, side - 0.325)
    return cell, {"top": Terminal(MET4, top), "bottom": Terminal(MET3, bottom)}


def tap(cell, x0, y0, x1, y1, kind="p", metal=True):
    """Substrate (p) or well (n) tap strip with li1, and met1 unless metal is False."""
    box(cell, TAP, x0, y0, x1, y1)
    box(cell, PSDM if kind == "p" else NSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    horizontal = (x1 - x0) >= (y1 - y0)
    if horizontal:
        yc = (y0 + y1) / 2
        cuts(cell, LICON, x0 + 0.12, yc - 0.085, x1 - 0.12, yc + 0.085)
        box(cell, LI, x0 + 0.04, yc - 0.085, x1 - 0.04, yc + 0.085)
        if metal:
            cuts(cell, MCON, x0 + 0.04, yc - 0.085, x1 - 0.04, yc + 0.085)
            return box(cell, MET1, x0, yc - 0.145, x1, yc + 0.145)
    else:
        xc = (x0 + x1) / 2
        cuts(cell, LICON, xc - 0.085, y0 + 0.12, xc + 0.085, y1 - 0.12)
        box(cell, LI, xc - 0.085, y0 + 0.04, xc + 0.085, y1 - 0.04)
        if metal:
            cuts(cell, MCON, xc - 0.085, y0 + 0.04, xc + 0.085, y1 - 0.04)
            return box(cell, MET1, xc - 0.145, y0, xc + 0.145, y1)
    return None


METALS = [None, MET1, MET2, MET3, MET4]
VIAS = [None, VIA1, VIA2, VIA3]


def stack(cell, x0, y0, x1, y1, lo, hi):
    """Via stack from met<lo> to met<hi> over one region of cuts."""
    for level in range(lo, hi + 1):
        box(cell, METALS[level], x0 - 0.09, y0 - 0.09, x1 + 0.09, y1 + 0.09)
    for level in range(lo, hi):
        cuts(cell, VIAS[level], x0, y0, x1, y1)


def stack_at(cell, x, y, lo, hi, size=0.4):
    stack(cell, x - size / 2, y - size / 2, x + size / 2, y + size / 2, lo, hi)


def transform(rect, origin, rotation=0, mirror=False):
    points = [(rect[0], rect[1]), (rect[2], rect[3])]
    out = []
    for x, y in points:
        if mirror:
            y = -y
        for _ in range(rotation // 90):
            x, y = -y, x
        out.append((x + origin[0], y + origin[1]))
    xs = sorted(p[0] for p in out)
    ys = sorted(p[1] for p in out)
    return (round(xs[0], 4), round(ys[0], 4), round(xs[1], 4), round(ys[1], 4))


def place(top, device, origin, rotation=0, mirror=False):
    """Place a device cell and return its terminals and outline in top-cell coordinates."""
    cell, terms = device
    top.add(gdstk.Reference(cell, origin, rotation=math.radians(rotation), x_reflection=mirror))
    (bx0, by0), (bx1, by1) = cell.bounding_box()
    placed = {key: Terminal(t.layer, transform(t.rect, origin, rotation, mirror)) for key, t in terms.items()}
    placed["box"] = Terminal(None, transform((bx0, by0, bx1, by1), origin, rotation, mirror))
    return placed


def build():
    lib = gdstk.Library("ctle_stage")
    top = lib.new_cell("ctle_stage")

    # device cells, finger width first, sizes as in spice/ctle_stage.sp
    tail = mosfet(lib, "tail", 10, 0.5, 32, gate="bottom")
    diode = mosfet(lib, "diode", 8, 0.5, 2, gate="top")
    gate_switch = mosfet(lib, "gate_switch", 2, 0.15, 1, gate="bottom")
    enable_n = mosfet(lib, "enable_n", 1, 0.15, 1, gate="bottom")
    enable_p = mosfet(lib, "enable_p", 2, 0.15, 1, kind="p", gate="bottom")
    header = mosfet(lib, "header", 10, 0.35, 20, kind="p", lvt=True, gate="bottom")
    # half of one input device, so that two units a side make the common-centroid row
    pair_unit = mosfet(lib, "pair_unit", 6, 0.15, 4, gate="bottom", short_strips=True)
    rs_switch = [mosfet(lib, "rs0_switch", 5, 0.15, 2, gate="bottom"),
                 mosfet(lib, "rs1_switch", 10, 0.15, 2, gate="bottom")]
    cs_switch = [mosfet(lib, "cs0_switch", 4, 0.15, 1, gate="bottom"),
                 mosfet(lib, "cs1_switch", 8, 0.15, 1, gate="bottom"),
                 mosfet(lib, "cs2_switch", 8, 0.15, 2, gate="bottom"),
                 mosfet(lib, "cs3_switch", 8, 0.15, 4, gate="bottom")]
    load = resistor(lib, "load", 2.85, 3)
    rs_fixed = resistor(lib, "rs_fixed", 5.73, 9.3)
    rs_leg = [resistor(lib, "rs0_leg", 5.73, 8.23), resistor(lib, "rs1_leg", 5.73, 3.47)]
    cs_side = [4.85, 6.92, 9.85, 13.99]
    caps = [mimcap(lib, f"cs{k}_cap", side) for k, side in enumerate(cs_side)]

    x_left, x_right = -39.0, 31.0
    trunk = {"srcp": (-15.75, -14.25), "srcn": (14.25, 15.75)}
    line_x = {"en": (-38.2, -37.6), "enb": (-37.0, -36.4)}

    # substrate rail
    tap(top, x_left, 0, x_right, 0.6)
    cuts(top, VIA1, x_left + 0.2, 0.225, x_right - 0.2, 0.375)
    box(top, MET2, x_left, 0, x_right, 1.3)

    # split tails, sources strapped down to the rail
    y_tail = 2.4
    tails = {}
    for net, x in (("srcp", -27.69), ("srcn", 1.46)):
        t = place(top, tail, (x, y_tail))
        tails[net] = t
        for k in range(5):
            xs = t["S"].rect[0] + 0.2 + k * (t["S"].rect[2] - t["S"].rect[0] - 1.4) / 4
            box(top, MET2, xs, 1.0, xs + 1.0, t["S"].rect[1] + 1.0)
        x0, x1 = trunk[net]
        stack(top, x0 + 0.15, t["D"].rect[1] + 0.2, x1 - 0.15, t["D"].rect[3] - 0.2, 2, 4)
    tgate_y = tails["srcp"]["G"].rect
    box(top, MET1, tails["srcp"]["G"].rect[2] - 0.1, tgate_y[1], tails["srcn"]["G"].rect[0] + 0.1, tgate_y[3])

    # bias diode and tail gate switches
    d = place(top, diode, (-31.2, y_tail))
    box(top, MET2, d["S"].rect[0], 1.0, d["S"].rect[2], d["S"].rect[1] + 0.5)

    # strap the diode's gate to its drain above the device
    stack_at(top, d["G"].cx, d["G"].cy, 1, 2, size=0.3)
    box(top, MET2, d["G"].cx - 0.3, d["D"].rect[3] - 0.3, d["G"].cx + 0.3, d["G"].cy)

    off = place(top, gate_switch, (-34.4, y_tail))
    pas = place(top, gate_switch, (-34.4, y_tail + 5.0))
    box(top, MET2, off["S"].rect[0], 1.0, off["S"].rect[2], off["S"].rect[1] + 0.3)

    # tail gate net from the off and pass drains
    tg_x = -33.0
    box(top, MET2, off["D"].rect[0], off["D"].rect[1], tg_x + 0.5, off["D"].rect[3])
    box(top, MET2, pas["D"].rect[0], pas["D"].rect[1], tg_x + 0.5, pas["D"].rect[3])
    stack(top, tg_x + 0.1, off["D"].rect[1] + 0.1, tg_x + 0.4, off["D"].rect[3] - 0.1, 1, 2)
    stack(top, tg_x + 0.1, pas["D"].rect[1] + 0.1, tg_x + 0.4, pas["D"].rect[3] - 0.1, 1, 2)
    box(top, MET1, tg_x, tgate_y[1], tails["srcp"]["G"].rect[0] + 0.2, tgate_y[3])
    box(top, MET1, tg_x, tgate_y[1], tg_x + 0.5, pas["D"].rect[3])

    # pass source to the diode drain (ibias)
    box(top, MET2, pas["S"].rect[0], pas["S"].rect[1], d["D"].rect[0] + 0.3, pas["S"].rect[3])
    box(top, MET2, d["D"].rect[0], pas["S"].rect[1], d["D"].rect[0] + 0.6, d["D"].rect[3])
    label(top, MET2, "ibias", d["D"].cx, d["D"].cy)

    # enable inverter, n side
    en_n = place(top, enable_n, (-34.4, y_tail + 9.0))
    box(top, MET2, en_n["S"].rect[0] - 1.2, en_n["S"].rect[1], en_n["S"].rect[0] + 0.2, en_n["S"].rect[3])

    # vertical enable lines
    en_gates = [pas["G"], en_n["G"]]
    for g in en_gates:
        box(top, MET1, line_x["en"][0], g.rect[1], g.rect[2], g.rect[3])
        stack_at(top, sum(line_x["en"]) / 2, g.cy, 1, 3)
    g = off["G"]
    box(top, MET1, line_x["enb"][0], g.rect[1], g.rect[2], g.rect[3])
    stack_at(top, sum(line_x["enb"]) / 2, g.cy, 1, 3)
    box(top, MET2, line_x["enb"][0], en_n["D"].rect[1], en_n["D"].rect[2], en_n["D"].rect[3])
    stack_at(top, sum(line_x["enb"]) / 2, en_n["D"].cy, 2, 3)
    # enable inverter source down to the rail
    box(top, MET2, en_n["S"].rect[0] - 1.2, 1.0, en_n["S"].rect[0] - 0.6, en_n["S"].rect[3])

    # switched capacitors, bit 3 at the bottom
    tap(top, -28.0, 13.0, 28.0, 13.41)
    y = 14.4
    for k in (3, 2, 1, 0):
        side = cs_side[k]
        cell = cs_switch[k][0]
        finger = {0: 4, 1: 8, 2: 8, 3: 8}[k]
        tap(top, -13.5, y, 13.5, y + 0.41)
        y_sw = y + 1.3
        span = cell.bounding_box()[1][0] - 0.31
        sw_n = place(top, cs_switch[k], (-5.0, y_sw))
        sw_p = place(top, cs_switch[k], (5.0 - span + 0.05, y_sw))
        cap_p = place(top, caps[k], (-17.0 - side, y + 0.6))
        cap_n = place(top, caps[k], (17.0, y + 0.6))

        # top plates to the trunks
        cy = y + 0.6 + side / 2
        half = min(1.0, side / 2 - 0.6)
        box(top, MET4, cap_p["top"].rect[2] - 0.5, cy - half, trunk["srcp"][0] + 0.2, cy + half)
        box(top, MET4, trunk["srcn"][1] - 0.2, cy - half, cap_n["top"].rect[0] + 0.5, cy + half)

        # bottom plates across the centre to the far switch
        d_lo = sw_n["D"].rect[1]
        bar_n = (d_lo + 0.15, d_lo + 0.65)
        bar_p = (d_lo + 1.05, d_lo + 1.55)
        box(top, MET3, cap_p["bottom"].rect[2] - 0.3, bar_p[0], sw_p["D"].cx + 0.35, bar_p[1])
        box(top, MET3, sw_n["D"].cx - 0.35, bar_n[0], cap_n["bottom"].rect[0] + 0.3, bar_n[1])
        stack_at(top, sw_p["D"].cx, sum(bar_p) / 2, 2, 3)
        stack_at(top, sw_n["D"].cx, sum(bar_n) / 2, 2, 3)

        # switch sources to the opposite trunk
        s_y = (sw_n["S"].rect[1] + 0.1, sw_n["S"].rect[3] - 0.1)
        box(top, MET2, trunk["srcp"][0], s_y[0], sw_n["S"].rect[0] + 0.3, s_y[1])
        stack(top, trunk["srcp"][0] + 0.7, s_y[0] + 0.1, trunk["srcp"][1] - 0.2, s_y[1] - 0.1, 2, 4)
        box(top, MET2, sw_p["S"].rect[2] - 0.3, s_y[0], trunk["srcn"][1], s_y[1])
        stack(top, trunk["srcn"][0] + 0.2, s_y[0] + 0.1, trunk["srcn"][1] - 0.7, s_y[1] - 0.1, 2, 4)

        # gates
        g = sw_n["G"].rect
        box(top, MET1, g[0], g[1], sw_p["G"].rect[2], g[3])
        label(top, MET1, f"cs_{k}", 0.0, (g[1] + g[3]) / 2, size=0.2)
        y += max(side + 1.2, 1.3 + finger + 0.3) + 1.0

    # degeneration: fixed leg, then the two switched legs
    def to_trunk(head, net, y0, y1):
        x0, x1 = trunk[net]
        stack(top, max(head.rect[0], x1 - 5) + 0.2 if net == "srcp" else head.rect[0] + 0.2, y0,
              head.rect[2] - 0.2 if net == "srcp" else min(head.rect[2], x0 + 5) - 0.2, y1, 1, 2)
        if net == "srcp":
            box(top, MET2, x0, y0 - 0.09, head.rect[0] + 0.5, y1 + 0.09)
        else:
            box(top, MET2, head.rect[2] - 0.5, y0 - 0.09, x1, y1 + 0.09)
        stack(top, x0 + 0.2, y0, x1 - 0.2, y1, 2, 4)

    tap(top, -13.5, y, 13.5, y + 0.41)
    cy = y + 1.4 + 2.865
    fixed = place(top, rs_fixed, (0.0, cy), rotation=90)
    to_trunk(fixed["top"], "srcp", cy - 1.0, cy + 1.0)
    to_trunk(fixed["bottom"], "srcn", cy - 1.0, cy + 1.0)
    y = cy + 2.865 + 1.2

    for k, (x_leg, finger) in enumerate(((8.0, 5), (10.1, 10))):
        tap(top, -13.5, y, 13.5, y + 0.41)
        height = max(5.73, finger + 0.6)
        cy = y + 1.2 + height / 2
        leg_p = place(top, rs_leg[k], (-x_leg, cy), rotation=90)
        leg_n = place(top, rs_leg[k], (x_leg, cy), rotation=90)
        sw = place(top, rs_switch[k], (-0.405, cy - finger / 2 + 0.3))
        to_trunk(leg_p["top"], "srcp", cy - 1.0, cy + 1.0)
        to_trunk(leg_n["bottom"], "srcn", cy - 1.0, cy + 1.0)

        # legs to the switch
        inner_p, inner_n = leg_p["bottom"], leg_n["top"]
        yd = (sw["D"].rect[1] + 0.1, min(sw["D"].rect[3], inner_p.rect[3]) - 0.1)
        ys = (max(sw["S"].rect[1], inner_n.rect[1]) + 0.1, sw["S"].rect[3] - 0.1)
        stack(top, inner_p.rect[0] + 0.2, yd[0] + 0.1, inner_p.rect[2] - 0.2, yd[1] - 0.1, 1, 2)
        box(top, MET2, inner_p.rect[0], yd[0], sw["D"].rect[0] + 0.3, yd[1])
        stack(top, inner_n.rect[0] + 0.2, ys[0] + 0.1, inner_n.rect[2] - 0.2, ys[1] - 0.1, 1, 2)
        box(top, MET2, sw["S"].rect[2] - 0.3, ys[0], inner_n.rect[2], ys[1])
        label(top, MET1, f"rs_{k}", sw["G"].cx, sw["G"].cy, size=0.2)
        y = cy + height / 2 + 1.2

    # source, gate and drain lines of the pair
    tap(top, -13.5, y, 13.5, y + 0.41)
    y += 1.2
    src_line = {"srcn": (y, y + 0.8), "srcp": (y + 1.2, y + 2.0)}
    gate_line = {"inn": (y + 2.4, y + 2.9), "inp": (y + 3.3, y + 3.8)}
    y_pair = y + 5.0
    out_line = {"outn": (y_pair + 6.8, y_pair + 7.6), "outp": (y_pair + 8.6, y_pair + 9.4)}
    box(top, MET4, trunk["srcp"][0], src_line["srcp"][0], 5.8, src_line["srcp"][1])
    box(top, MET4, -2.6, src_line["srcn"][0], trunk["srcn"][1], src_line["srcn"][1])
    for net, (x0, x1) in trunk.items():
        box(top, MET4, x0, 6.0, x1, src_line[net][1])
        label(top, MET4, net, (x0 + x1) / 2, src_line[net][0] + 0.4)
    box(top, MET2, -7.6, gate_line["inn"][0], 6.6, gate_line["inn"][1])
    box(top, MET2, -6.6, gate_line["inp"][0], 7.6, gate_line["inp"][1])
    label(top, MET2, "inp", 7.2, sum(gate_line["inp"]) / 2)
    label(top, MET2, "inn", -7.2, sum(gate_line["inn"]) / 2)
    box(top, MET4, -5.5, out_line["outn"][0], 5.5, out_line["outn"][1])
    box(top, MET4, -5.5, out_line["outp"][0], 5.5, out_line["outp"][1])

    # input pair in ABBA order with dummy poly at the row ends
    order = (("A", -4.8), ("B", -1.6), ("B", 1.6), ("A", 4.8))
    for side, xc in order:
        unit = place(top, pair_unit, (xc - 0.795, y_pair))
        gate_net, src_net, out_net = ("inp", "srcp", "outn") if side == "A" else ("inn", "srcn", "outp")
        gl = gate_line[gate_net]
        box(top, MET1, xc - 0.25, gl[0], xc + 0.25, unit["G"].rect[3])
        stack_at(top, xc, sum(gl) / 2, 1, 2, size=0.32)
        sl = src_line[src_net]
        box(top, MET3, xc - 0.3, sl[0], xc + 0.3, unit["S"].cy)
        stack_at(top, xc, unit["S"].cy, 2, 3)
        stack_at(top, xc, sum(sl) / 2, 3, 4)
        ol = out_line[out_net]
        box(top, MET3, xc - 0.3, unit["D"].cy, xc + 0.3, ol[1])
        stack_at(top, xc, unit["D"].cy, 2, 3)
        stack_at(top, xc, sum(ol) / 2, 3, 4)
    # tie each dummy to the guard ring, since a floating poly net would carry signoff's 1e15 ohm tie
    ring_li = {-6.4: -7.2, 6.25: 7.2}
    for x in (-6.4, 6.25):
        box(top, POLY, x, y_pair - 0.6, x + 0.15, y_pair + 6.13)
        box(top, POLY, x - 0.1, y_pair - 0.6, x + 0.25, y_pair - 0.25)
        box(top, NPC, x - 0.2, y_pair - 0.7, x + 0.35, y_pair - 0.15)
        cuts(top, LICON, x - 0.01, y_pair - 0.51, x + 0.16, y_pair - 0.34)
        box(top, LI, min(x - 0.09, ring_li[x]), y_pair - 0.51, max(x + 0.24, ring_li[x]), y_pair - 0.34)

    # guard ring around the pair, li only so that the gate straps cross it
    ring = (-7.4, y_pair - 1.3, 7.4, y_pair + 7.0)
    tap(top, ring[0], ring[1], ring[2], ring[1] + 0.41, metal=False)
    tap(top, ring[0], ring[3] - 0.41, ring[2], ring[3], metal=False)
    tap(top, ring[0], ring[1] + 0.41, ring[0] + 0.41, ring[3] - 0.41, metal=False)
    tap(top, ring[2] - 0.41, ring[1] + 0.41, ring[2], ring[3] - 0.41, metal=False)
    for x in (ring[0] + 0.205, ring[2] - 0.205):
        box(top, LI, x - 0.085, ring[1] + 0.12, x + 0.085, ring[3] - 0.12)

    # loads
    y_load = y_pair + 10.2 + 1.5 + 2.08
    loads = {}
    for net, x, head in (("outn", -3.0, "headp"), ("outp", 3.0, "headn")):
        r = place(top, load, (x, y_load))
        loads[net] = r
        b = r["bottom"].rect
        stack(top, b[0] + 0.3, b[1] + 0.3, b[2] - 0.3, b[1] + 0.9, 1, 3)
        box(top, MET3, x - 0.4, out_line[net][0], x + 0.4, b[1] + 0.9)
        stack_at(top, x, sum(out_line[net]) / 2, 3, 4)
        label(top, MET4, net, x + 1.2 if net == "outp" else x - 1.2, sum(out_line[net]) / 2)

    # headers, mirrored so that the drain bus faces the loads
    y_head = y_load + 1.5 + 2.08 + 2.0
    heads = {}
    for net, x in (("outn", -14.79), ("outp", 1.52)):
        h = place(top, header, (x, y_head + 10.0), mirror=True)
        heads[net] = h
        t = loads[net]["top"].rect
        stack(top, t[0] + 0.3, t[3] - 0.9, t[2] - 0.3, t[3] - 0.3, 1, 2)
        box(top, MET2, t[0] + 0.2, t[3] - 1.0, t[2] - 0.2, h["D"].rect[1] + 1.0)
    label(top, MET2, "headp", heads["outn"]["D"].cx, heads["outn"]["D"].cy)
    label(top, MET2, "headn", heads["outp"]["D"].cx, heads["outp"]["D"].cy)
    gh = heads["outn"]["G"].rect
    box(top, MET1, gh[0], gh[1], heads["outp"]["G"].rect[2], gh[3])

    # enable inverter, p side
    en_p = place(top, enable_p, (-18.0, y_head + 10.0), mirror=True)

    # supply rail and well
    y_rail = y_head + 11.2
    tap(top, -19.6, y_rail, 15.7, y_rail + 0.6, kind="n")
    cuts(top, VIA1, -19.4, y_rail + 0.225, 15.5, y_rail + 0.375)
    box(top, MET2, -19.8, y_rail - 0.2, 15.9, y_rail + 1.3)
    box(top, NWELL, -20.2, y_head - 0.6, 16.3, y_rail + 1.0)
    for h in heads.values():
        srect = h["S"].rect
        for k in range(5):
            xs = srect[0] + 0.2 + k * (srect[2] - srect[0] - 1.4) / 4
            box(top, MET2, xs, srect[1] + 0.5, xs + 1.0, y_rail + 0.5)
    box(top, MET2, en_p["S"].rect[0], en_p["S"].rect[1] + 0.1, en_p["S"].rect[2], y_rail + 0.5)
    label(top, MET2, "vdd", 0.0, y_rail + 0.9)
    label(top, MET2, "vss", 0.0, 0.9)

    # enable nets at the top
    box(top, MET1, gh[0] - 1.2, gh[1], gh[0] + 0.2, gh[3])
    box(top, MET3, line_x["enb"][0], gh[1] - 0.05, gh[0] - 0.6, gh[3] + 0.05)
    stack_at(top, gh[0] - 0.9, (gh[1] + gh[3]) / 2, 1, 3, size=0.3)
    ge = en_p["G"].rect
    box(top, MET1, line_x["en"][0], ge[1], ge[2], ge[3])
    stack_at(top, sum(line_x["en"]) / 2, (ge[1] + ge[3]) / 2, 1, 3, size=0.3)
    de = en_p["D"].rect
    box(top, MET2, line_x["enb"][0], de[1], de[2], de[3])
    stack_at(top, sum(line_x["enb"]) / 2, (de[1] + de[3]) / 2, 2, 3)
    for net in ("en", "enb"):
        x0, x1 = line_x[net]
        box(top, MET3, x0, 1.4, x1, y_rail)
    label(top, MET3, "en", sum(line_x["en"]) / 2, 4.0)
    label(top, MET3, "enb", sum(line_x["enb"]) / 2, 4.0)
    return lib, top


def main():
    parser = argparse.ArgumentParser(description="Write the CTLE stage GDS.")
    parser.add_argument("out", nargs="?", default="build/gds/ctle_stage.gds")
    args = parser.parse_args()
    lib, top = build()
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"ctle_stage: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2, written to {out}")


if __name__ == "__main__":
    main()
