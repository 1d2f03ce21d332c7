#!/usr/bin/env python3
import sys

import gdstk

GRID = 0.005

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44),
    "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "via4": (71, 44),
    "m5": (72, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "capm": (89, 44), "rpm": (86, 20), "polyres": (66, 13),
}
TEXT = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}
PIN = {"li": (67, 16), "m1": (68, 16), "m2": (69, 16), "m3": (70, 16), "m4": (71, 16)}

# cut: size, spacing, layer below and its enclosure, layer above and its enclosure
CUT = {
    "licon": (0.17, 0.17, "poly", 0.08, "li", 0.08),
    "mcon": (0.17, 0.19, "li", 0.0, "m1", 0.06),
    "via1": (0.15, 0.17, "m1", 0.085, "m2", 0.085),
    "via2": (0.20, 0.20, "m2", 0.085, "m3", 0.065),
    "via3": (0.20, 0.20, "m3", 0.09, "m4", 0.065),
    "via4": (0.80, 0.80, "m4", 0.19, "m5", 0.31),
}
STACK = ["poly", "li", "m1", "m2", "m3", "m4", "m5"]
CUT_ABOVE = {"poly": "licon", "li": "mcon", "m1": "via1", "m2": "via2", "m3": "via3", "m4": "via4"}
# smallest square pad that holds one cut from below and one from above and meets min area
PAD = {"poly": 0.33, "li": 0.33, "m1": 0.32, "m2": 0.37, "m3": 0.49, "m4": 0.49, "m5": 2.0}

SD = 0.29        # contacted source or drain strip
ENDCAP = 0.13    # poly past diffusion
BAR_GAP = 0.2    # diffusion to gate bar, keeps its li 0.17 off the strips
BAR = 0.33


def snap(value):
    return round(value / GRID) * GRID


class Layout:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 < GRID / 2 or y1 - y0 < GRID / 2:
            return
        number, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def label(self, layer, text, x, y, size=0.3):
        number, datatype = PIN[layer]
        self.cell.add(gdstk.rectangle((snap(x - size / 2), snap(y - size / 2)),
                                      (snap(x + size / 2), snap(y + size / 2)),
                                      layer=number, datatype=datatype))
        number, texttype = TEXT[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=texttype))

    def merge_mirrored(self, other):
        for polygon in other.cell.polygons:
            self.cell.add(polygon.copy(), polygon.copy().mirror((0, 0), (0, 1)))


def cuts(lay, cut, x0, y0, x1, y1):
    """fill the rectangle with as many cuts as fit, centred"""
    size, space = CUT[cut][:2]
    columns = max(1, int((x1 - x0 + space + 1e-6) // (size + space)))
    rows = max(1, int((y1 - y0 + space + 1e-6) // (size + space)))
    left = (x0 + x1 - columns * size - (columns - 1) * space) / 2
    bottom = (y0 + y1 - rows * size - (rows - 1) * space) / 2
    for i in range(columns):
        for j in range(rows):
            x = left + i * (size + space)
            y = bottom + j * (size + space)
            lay.rect(cut, x, y, x + size, y + size)


def via(lay, cut, x0, y0, x1, y1):
    """both metals over the rectangle and cuts inside their enclosures"""
    size, space, below, enclosure_below, above, enclosure_above = CUT[cut]
    lay.rect(below, x0, y0, x1, y1)
    lay.rect(above, x0, y0, x1, y1)
    margin = max(enclosure_below, enclosure_above)
    cuts(lay, cut, x0 + margin, y0 + margin, x1 - margin, y1 - margin)
    if cut == "licon":
        lay.rect("npc", x0 + margin - 0.1, y0 + margin - 0.1, x1 - margin + 0.1, y1 - margin + 0.1)


def stack(lay, x, y, bottom, top):
    """one cut on every level from bottom to top, centred on x, y"""
    low, high = STACK.index(bottom), STACK.index(top)
    for layer in STACK[low:high + 1]:
        half = PAD[layer] / 2
        lay.rect(layer, x - half, y - half, x + half, y + half)
    for layer in STACK[low:high]:
        cut = CUT_ABOVE[layer]
        half = CUT[cut][0] / 2
        lay.rect(cut, x - half, y - half, x + half, y + half)
        if cut == "licon":
            lay.rect("npc", x - half - 0.1, y - half - 0.1, x + half + 0.1, y + half + 0.1)


class Device:
    def __init__(self, x0, y0, x1, y1, strips, gates, length):
        self.x0, self.y0, self.x1, self.y1 = x0, y0, x1, y1
        self.strips = strips     # x centres of source and drain strips
        self.gates = gates       # x left edges of the fingers
        self.length = length

    def gate_centre(self, i):
        return self.gates[i] + self.length / 2


def mos(lay, x, y, kind, width, length, nets, li_only=(), span=None):
    """fingers of one diffusion, lower left corner at x, y; nets names each strip, None for a bare one;
    the strips numbered in li_only get li and no m1, over span um at mid-height if span is given"""
    fingers = len(nets) - 1
    pitch = SD + length
    strips = [x + SD / 2 + i * pitch for i in range(fingers + 1)]
    gates = [x + SD + i * pitch for i in range(fingers)]
    x1 = x + (fingers + 1) * SD + fingers * length
    y1 = y + width
    lay.rect("diff", x, y, x1, y1)
    implant = "nsdm" if kind.startswith("n") else "psdm"
    lay.rect(implant, x - 0.125, y - 0.125, x1 + 0.125, y1 + 0.125)
    if kind.endswith("lvt"):
        lay.rect("lvtn", x + SD - 0.18, y - 0.18, x1 - SD + 0.18, y1 + 0.18)
    for gate in gates:
        lay.rect("poly", gate, y - ENDCAP, gate + length, y1 + ENDCAP)

    for i, (xc, net) in enumerate(zip(strips, nets)):
        if net is None:
            continue
        reach = span if span and i in li_only else width
        count = max(1, int((reach - 0.12 + 0.17 + 1e-6) // 0.34))
        column = count * 0.34 - 0.17
        bottom = y + (width - column) / 2
        for j in range(count):
            lay.rect("licon", xc - 0.085, bottom + j * 0.34, xc + 0.085, bottom + j * 0.34 + 0.17)
        li_bottom, li_top = bottom - 0.08, bottom + column + 0.08
        if li_top - li_bottom < 0.34:
            li_bottom, li_top = (li_bottom + li_top) / 2 - 0.17, (li_bottom + li_top) / 2 + 0.17
        lay.rect("li", xc - 0.085, li_bottom, xc + 0.085, li_top)
        if i in li_only:
            continue
        mcons = max(1, int((column + 0.19 + 1e-6) // 0.36))
        mcon_column = mcons * 0.36 - 0.19
        mcon_bottom = y + (width - mcon_column) / 2
        for j in range(mcons):
            lay.rect("mcon", xc - 0.085, mcon_bottom + j * 0.36, xc + 0.085, mcon_bottom + j * 0.36 + 0.17)
        m1_bottom, m1_top = mcon_bottom - 0.06, mcon_bottom + mcon_column + 0.06
        if m1_top - m1_bottom < 0.34:
            m1_bottom, m1_top = (m1_bottom + m1_top) / 2 - 0.17, (m1_bottom + m1_top) / 2 + 0.17
        lay.rect("m1", xc - 0.13, m1_bottom, xc + 0.13, m1_top)
    return Device(x, y, x1, y1, strips, gates, length)


def gate_bar(lay, device, side, contacts=True):
    """poly bar joining every finger above (side 1) or below (side -1) the diffusion"""
    x0 = device.gates[0]
    x1 = device.gates[-1] + device.length
    if side > 0:
        y0 = device.y1 + BAR_GAP
        for gate in device.gates:
            lay.rect("poly", gate, device.y1, gate + device.length, y0 + BAR)
    else:
        y0 = device.y0 - BAR_GAP - BAR
        for gate in device.gates:
            lay.rect("poly", gate, y0, gate + device.length, device.y0)
    x0, x1 = min(x0, x1 - BAR), max(x1, x0 + BAR)
    lay.rect("poly", x0, y0, x1, y0 + BAR)
    if contacts:
        via(lay, "licon", x0, y0, x1, y0 + BAR)
    return x0, y0, x1, y0 + BAR


def tap(lay, kind, x0, y0, x1, y1, metal=None):
    """horizontal substrate (kind p) or well (kind n) tie; m1 over the x ranges in metal, all of it by default"""
    lay.rect("tap", x0, y0, x1, y1)
    implant = "psdm" if kind == "p" else "nsdm"
    lay.rect(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    cuts(lay, "licon", x0 + 0.12, y0 + 0.06, x1 - 0.12, y1 - 0.06)
    lay.rect("li", x0, y0, x1, y1)
    for m0, m1 in metal or [(x0, x1)]:
        lay.rect("m1", m0, y0, m1, y1)
        cuts(lay, "mcon", m0 + 0.06, y0 + 0.03, m1 - 0.06, y1 - 0.03)


def hwire(lay, layer, y, x0, x1, width):
    lay.rect(layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)


def vwire(lay, layer, x, y0, y1, width):
    lay.rect(layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)


def capacitor(lay, x0, y0, x1, y1, margins=(0.14,) * 4):
    """cap_mim_m3_1: bottom plate on m3 past the top plate by margins (left, bottom, right, top), top plate
    reached through via3 to m4"""
    lay.rect("m3", x0 - margins[0], y0 - margins[1], x1 + margins[2], y1 + margins[3])
    lay.rect("capm", x0, y0, x1, y1)
    lay.rect("m4", x0, y0, x1, y1)
    cuts(lay, "via3", x0 + 0.34, y0 + 0.34, x1 - 0.34, y1 - 0.34)


def via1_on(lay, x, y, rows=1):
    """via1 with m1 and m2 long enough along y for the one-direction enclosure"""
    span = rows * 0.15 + (rows - 1) * 0.17
    cuts(lay, "via1", x - 0.075, y - span / 2, x + 0.075, y + span / 2)
    for layer in ("m1", "m2"):
        lay.rect(layer, x - 0.13, y - span / 2 - 0.085, x + 0.13, y + span / 2 + 0.085)


# capacitor quad, lower row at y = 0, gap between plates in both directions
CAP_W, CAP_H, GAP = 27.0, 26.0, 6.0
QUAD_MID = CAP_H + GAP / 2
X_GP = -10.3       # gate net taken down from the lower left capacitor, at the follower's inner end


def draw_quad(half, top):
    inner = GAP / 2
    # the bottom plates reach past the top plates and take part of their fringe off the substrate, and on the
    # outer edge they also cover the IBP and VSS spines
    margins = (1.4, 0.8, 0.8, 0.8)
    capacitor(half, -inner - CAP_W, 0, -inner, CAP_H, margins)                       # gp
    capacitor(half, -inner - CAP_W, CAP_H + GAP, -inner, 2 * CAP_H + GAP, margins)   # gn

    # diagonal joins through the centre: bp and gp straight, bn and gn hop under on m2 and over on m5
    # the straight join is 0.5 um wide and keeps 1.2 um from the m5 beside the crossing, because gn over gp
    # loads both gates
    y = QUAD_MID
    for layer in ("m3", "m4"):
        top.rect(layer, -3.5, y - 3.5, 0.25, y - 2.0)
        top.rect(layer, -0.25, y - 3.5, 0.25, y + 3.5)
        top.rect(layer, -0.25, y + 2.0, 3.5, y + 3.5)
        top.rect(layer, -3.5, y - 0.6, -1.4, y + 3.5)
        top.rect(layer, 1.4, y - 3.5, 3.5, y + 0.6)
    top.rect("m2", -3.3, y - 0.5, 3.3, y + 0.5)
    for x in (-2.35, 2.35):
        cuts(top, "via2", x - 0.8, y - 0.4, x + 0.8, y + 0.4)
        cuts(top, "via4", x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    top.rect("m5", -3.4, y - 0.8, 3.4, y + 0.8)

    # gp drops below the quad, where its m3 keeps the 1.34 um that Magic wants from the capacitor;
    # bp goes down the left edge to the sampling switch
    half.rect("m4", X_GP - 0.25, -1.95, X_GP + 0.25, 0.5)
    stack(half, X_GP, -1.7, "m1", "m4")
    half.rect("m3", -inner - CAP_W - 0.14, -4.6, -28.9, 0)


# current sources: five rows of twenty fingers a side; each row has its VDDA tap on one side and
# its gate bar on the other, and the rows of a pair share one bar, contacted once
SOURCE_X = -29.7
SOURCE_ROWS = [(14.96, -1, 1, True), (20.69, 1, -1, False), (26.8, -1, 1, True), (32.53, 1, -1, False),
               (38.64, -1, 1, True)]
SOURCE_TAPS = [14.2, 26.04, 37.88]
IBP_X = -31.05
IBP_Y = 44.8
OUTP_X = -30.15
VSS_X = -31.0
VDDA_X = -8.0
TAP_H = 0.41


def draw_sources(half, top):
    for y in SOURCE_TAPS:
        tap(half, "n", SOURCE_X, y, 0, y + TAP_H)
    half.rect("nwell", SOURCE_X - 0.2, SOURCE_TAPS[0] - 0.18, 0, SOURCE_ROWS[-1][0] + 5.0 + 0.2)
    nets = ["VDDA" if i % 2 == 0 else "OUTP" for i in range(21)]
    for y, tap_side, bar_side, contacted in SOURCE_ROWS:
        row = mos(half, SOURCE_X, y, "p", 5.0, 1.0, nets)
        tap_y = y - 0.35 - TAP_H / 2 if tap_side < 0 else y + 5.0 + 0.35 + TAP_H / 2
        for xc, net in zip(row.strips, nets):
            if net == "VDDA":
                vwire(half, "m1", xc, y + 2.5, tap_y, 0.26)
            else:
                via1_on(half, xc, y + 2.5, rows=2)
        half.rect("m2", OUTP_X - 0.25, y + 2.05, row.strips[-2] + 0.2, y + 2.95)
        bar = gate_bar(half, row, bar_side, contacts=contacted)
        if contacted:
            half.rect("li", IBP_X - 0.25, bar[1], bar[0], bar[3])
            cuts(half, "mcon", IBP_X - 0.085, bar[1] + 0.08, IBP_X + 0.085, bar[3] - 0.08)

    # spines: IBP on m1 across above the top row, where the bottom plates shield it from the gates, and OUTP
    # on m2 down to the followers
    half.rect("m1", IBP_X - 0.25, SOURCE_ROWS[0][0] + 5.0, IBP_X + 0.25, IBP_Y + 0.25)
    half.rect("m1", IBP_X - 0.25, IBP_Y - 0.25, 0, IBP_Y + 0.25)
    half.rect("m2", OUTP_X - 0.25, 11.9, OUTP_X + 0.25, SOURCE_ROWS[-1][0] + 2.95)
    top.rect("m1", -0.4, 9.95, 0.4, SOURCE_TAPS[-1] + TAP_H)

    # VDDA down the corridor between the follower and the centre well
    half.rect("m2", VDDA_X - 0.25, -2.2, VDDA_X + 0.25, SOURCE_TAPS[0] + TAP_H)
    cuts(half, "via1", VDDA_X - 0.075, SOURCE_TAPS[0] + 0.13, VDDA_X + 0.075, SOURCE_TAPS[0] + 0.28)
    stack(half, VDDA_X, -2.2, "m2", "m3")


FOLLOWER_X = -29.6
FOLLOWER_Y = 0.5
FOLLOWER_TAP = 12.05
# the follower's drain strips are contacted on li over their middle 2.7 um only, so that little VSS and dp1
# metal lies along the gates, and the uncontacted p+ takes up to 30 mV off the drain-source voltage at the
# strip ends (60 mV in low-power mode, where the VSS half carries the whole current)
DRAIN_SPAN = 2.7


def draw_followers(half, top):
    nets = ["OUTP" if i % 2 == 0 else ("VSS" if i < 10 else "dp1") for i in range(21)]
    drains = [i for i, net in enumerate(nets) if net != "OUTP"]
    follower = mos(half, FOLLOWER_X, FOLLOWER_Y, "plvt", 11.2, 0.7, nets, li_only=drains, span=DRAIN_SPAN)
    bar = gate_bar(half, follower, -1)
    tap(half, "n", follower.x0, FOLLOWER_TAP, follower.x1, FOLLOWER_TAP + TAP_H)
    half.rect("m1", OUTP_X - 0.25, FOLLOWER_TAP, -5.0, FOLLOWER_TAP + TAP_H)
    cuts(half, "via1", OUTP_X - 0.075, FOLLOWER_TAP + 0.13, OUTP_X + 0.075, FOLLOWER_TAP + 0.28)
    # the well covers the gate bar, which then couples to OUTP rather than to the substrate
    half.rect("nwell", follower.x0 - 0.18, bar[1] - 0.3, follower.x1 + 0.18, FOLLOWER_TAP + TAP_H + 0.18)

    mid = FOLLOWER_Y + 5.6
    for xc, net in zip(follower.strips, nets):
        if net == "OUTP":
            vwire(half, "m1", xc, mid, FOLLOWER_TAP + TAP_H / 2, 0.26)
        else:
            cuts(half, "mcon", xc - 0.085, mid - 0.26, xc + 0.085, mid + 0.26)
            via1_on(half, xc, mid, rows=2)
    half.rect("m2", VSS_X - 0.2, mid - 0.45, follower.strips[9] + 0.2, mid + 0.45)
    half.rect("m2", follower.strips[11] - 0.2, mid - 0.45, -8.85, mid + 0.45)
    half.rect("m2", VSS_X - 0.2, -23.8, VSS_X + 0.2, mid + 0.45)
    half.rect("m2", -9.25, -6.0, -8.85, mid + 0.45)

    # gp onto the gate bar
    half.rect("m1", X_GP - 0.16, -1.85, X_GP + 0.16, 0.295)
    cuts(half, "mcon", X_GP - 0.085, 0.05, X_GP + 0.085, 0.22)

    # boost pmos beside the equaliser, in the centre well
    boost = mos(half, -6.2, FOLLOWER_Y, "p", 6.0, 0.5, ["VDDA", "OUTP", "VDDA"])
    gate_bar(half, boost, -1)
    vwire(half, "m1", boost.strips[1], 6.0, FOLLOWER_TAP + TAP_H / 2, 0.26)
    for xc in (boost.strips[0], boost.strips[2]):
        via1_on(half, xc, 1.3)
    half.rect("m2", VDDA_X - 0.25, 1.0, boost.strips[2] + 0.2, 1.6)
    xb = boost.strips[1]
    half.rect("m1", xb - 0.16, -1.26, xb + 0.16, 0.295)
    cuts(half, "mcon", xb - 0.085, 0.05, xb + 0.085, 0.22)
    cuts(half, "via1", xb - 0.075, -1.175, xb + 0.075, -1.025)
    half.rect("m2", xb - 0.16, -1.25, 0, -0.95)

    # equaliser, eleven fingers astride the axis so that each output has six strips
    nets = ["OUTP" if i % 2 == 0 else "OUTN" for i in range(12)]
    equal = mos(top, -3.665, FOLLOWER_Y, "plvt", 9.09, 0.35, nets)
    gate_bar(top, equal, -1)
    for xc, net in zip(equal.strips, nets):
        via1_on(top, xc, 6.9 if net == "OUTP" else 2.9, rows=2)
    top.rect("m2", xb - 0.2, 6.5, equal.strips[-2] + 0.2, 7.3)
    top.rect("m2", equal.strips[1] - 0.2, 2.5, -xb + 0.2, 3.3)
    via1_on(top, xb, 6.9, rows=2)
    via1_on(top, -xb, 2.9, rows=2)
    tap(top, "n", -6.2, 9.95, 6.2, 9.95 + TAP_H, metal=[(-0.6, 0.6)])
    top.rect("nwell", -6.45, FOLLOWER_Y - 0.18, 6.45, 9.95 + TAP_H + 0.18)

    # equalb and boostb arrive on m3 from the logic
    stack(top, -1.2, -0.5, "m1", "m3")
    top.rect("m1", -1.36, -0.5, -1.04, 0.295)
    cuts(top, "mcon", -1.285, 0.05, -1.115, 0.22)
    stack(top, 1.5, -1.1, "m2", "m3")


# switch band below the quad, gate bars at the bottom facing the distribution tracks
SWITCH_TOP = -3.3
NTAP = -2.9
TRACK_BP, TRACK_INN, TRACK_DP1, TRACK_VCM = -4.25, -7.05, -5.7, -9.25
X_VCM_CLAMP = -3.0   # gp strip of the clamp to VCM, beside the gate clamp so that the clamp net stays short
X_CLAMP = -4.2       # gate contact of the clamp to VCM
X_CLAMP_M1 = -0.78   # m1 of the gate clamp's gp strip
DIST = {"clamp": -18.7, "hold": -19.5, "sample": -20.3, "SPEED": -21.1, "equalb": -21.9, "boostb": -22.7}


def draw_switches(half, top):
    segments = [(-30.4, X_VCM_CLAMP - 0.5), (X_VCM_CLAMP + 0.5, X_CLAMP_M1 - 0.35)]
    tap(half, "p", -30.4, NTAP, -0.8, NTAP + TAP_H, metal=segments)
    cuts(half, "via1", VSS_X - 0.075, NTAP + 0.13, VSS_X + 0.075, NTAP + 0.28)
    half.rect("m1", VSS_X - 0.2, NTAP, -30.4, NTAP + TAP_H)

    # sampling switch, bp at both ends
    nets = ["bp" if i % 2 == 0 else "INN" for i in range(17)]
    switch = mos(half, -29.6, SWITCH_TOP - 10.0, "nlvt", 10.0, 0.15, nets)
    bar = gate_bar(half, switch, -1)
    for xc, net in zip(switch.strips, nets):
        via1_on(half, xc, TRACK_BP if net == "bp" else TRACK_INN, rows=2)
    half.rect("m2", -30.0, TRACK_BP - 0.35, -20.2, TRACK_BP + 0.35)
    half.rect("m2", -29.6, TRACK_INN - 0.35, -22.3, TRACK_INN + 0.35)
    cuts(half, "via2", -29.9, TRACK_BP - 0.25, -29.1, TRACK_BP + 0.25)
    stack(half, -26.0, (bar[1] + bar[3]) / 2, "li", "m3")

    # hold switch to VCM
    hold = mos(half, -21.4, SWITCH_TOP - 8.0, "n", 8.0, 0.15, ["bp", "VCM", "bp"])
    bar = gate_bar(half, hold, -1)
    via1_on(half, hold.strips[0], TRACK_BP, rows=2)
    via1_on(half, hold.strips[2], TRACK_BP, rows=2)
    via1_on(half, hold.strips[1], TRACK_VCM, rows=2)
    stack(half, -20.8, (bar[1] + bar[3]) / 2, "li", "m3")

    # clamp of gp to VCM
    clamp = mos(half, X_VCM_CLAMP - 0.585, SWITCH_TOP - 2.0, "nlvt", 2.0, 0.15, ["VCM", "gp"])
    bar = gate_bar(half, clamp, -1, contacts=False)
    half.rect("poly", X_CLAMP - 0.2, bar[1], bar[2], bar[3])
    via(half, "licon", X_CLAMP - 0.165, bar[1], X_CLAMP + 0.165, bar[3])
    stack(half, X_CLAMP, (bar[1] + bar[3]) / 2, "li", "m3")
    vwire(half, "m1", clamp.strips[0], SWITCH_TOP - 1.0, TRACK_VCM - 0.2, 0.26)
    via1_on(half, clamp.strips[0], TRACK_VCM, rows=2)
    vwire(half, "m1", X_VCM_CLAMP, SWITCH_TOP - 1.0, -1.7, 0.26)
    half.rect("m1", X_GP, -1.83, X_CLAMP_M1, -1.57)
    half.rect("m2", -21.0, TRACK_VCM - 0.35, 0, TRACK_VCM + 0.35)

    # SPEED switch under the switched follower half
    speed = mos(half, -11.6, SWITCH_TOP - 8.0, "n", 8.0, 0.15, ["VSS", "dp1", "VSS"])
    bar = gate_bar(half, speed, -1)
    for xc in (speed.strips[0], speed.strips[2]):
        vwire(half, "m1", xc, SWITCH_TOP - 1.0, NTAP + TAP_H / 2, 0.26)
    via1_on(half, speed.strips[1], TRACK_DP1, rows=2)
    half.rect("m2", speed.strips[1] - 0.2, TRACK_DP1 - 0.3, -8.85, TRACK_DP1 + 0.3)
    stack(half, -11.0, (bar[1] + bar[3]) / 2, "li", "m3")

    # gate clamp between the two gates, one finger on the axis
    between = mos(top, -0.365, SWITCH_TOP - 14.0, "nlvt", 14.0, 0.15, ["gp", "gn"], li_only=(0, 1))
    bar = gate_bar(top, between, -1)
    stack(top, 0.0, (bar[1] + bar[3]) / 2, "li", "m3")

    # the li of each strip reaches out to an m1 column 0.78 um from the axis, so that the gp and gn m1 do
    # not run side by side
    y0, y1 = between.y0 + 0.1, between.y1 - 0.1
    half.rect("li", X_CLAMP_M1 - 0.17, y0, between.strips[0], y1)
    cuts(half, "mcon", X_CLAMP_M1 - 0.085, y0 + 0.03, X_CLAMP_M1 + 0.085, y1 - 0.03)
    half.rect("m1", X_CLAMP_M1 - 0.115, y0, X_CLAMP_M1 + 0.115, y1)
    vwire(half, "m1", X_CLAMP_M1, y1, -1.7, 0.26)

    # distribution tracks from the logic, and the drops onto the gate bars
    ends = {"clamp": -X_CLAMP, "hold": 20.8, "sample": 26.0, "SPEED": 11.0}
    drops = {"clamp": -5.665, "hold": -11.665, "sample": -13.665, "SPEED": -11.665}
    for net, x in ends.items():
        y = DIST[net]
        top.rect("m2", -x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        stack(half, -x, y, "m2", "m3")
        vwire(half, "m3", -x, y, drops[net], 0.3)
    stack(top, 0.0, DIST["clamp"], "m2", "m3")
    vwire(top, "m3", 0.0, DIST["clamp"], -17.665, 0.3)
    vwire(top, "m3", -1.2, DIST["equalb"], -0.5, 0.3)
    vwire(top, "m3", 1.5, DIST["boostb"], -1.1, 0.3)
    vwire(half, "m3", VDDA_X, -2.2, -39.355, 0.3)


# logic row: nmos under the VSS rail, pmos over the VDDA rail, poly gates straight across the channel
LOGIC_N, LOGIC_P = -28.1, -30.8
ROW_N, ROW_J, ROW_P = -28.65, -29.45, -30.25
VSS_RAIL, VDDA_RAIL = -23.71, -39.56
RES_X = -29.0


class Stage:
    def __init__(self, lay, x, n_nets, p_nets, wn, wp, out):
        self.lay, self.x = lay, x
        self.n = mos(lay, x, LOGIC_N, "n", wn, 0.15, n_nets)
        self.p = mos(lay, x, LOGIC_P - wp, "p", wp, 0.15, p_nets)
        self.x1 = self.n.x1
        for gate in self.n.gates:
            lay.rect("poly", gate, LOGIC_P, gate + 0.15, LOGIC_N)
        outs = []
        for xc, net in zip(self.n.strips, n_nets):
            if net == "VSS":
                vwire(lay, "m1", xc, LOGIC_N + wn / 2, VSS_RAIL + TAP_H / 2, 0.26)
            elif net == out:
                vwire(lay, "m1", xc, LOGIC_N + wn / 2, ROW_J, 0.26)
                outs.append(xc)
        for xc, net in zip(self.p.strips, p_nets):
            if net == "VDDA":
                vwire(lay, "m1", xc, LOGIC_P - wp / 2, VDDA_RAIL + TAP_H / 2, 0.26)
            elif net == out:
                vwire(lay, "m1", xc, LOGIC_P - wp / 2, ROW_J, 0.26)
                outs.append(xc)
        self.out_x = (min(outs), max(outs))
        hwire(lay, "m1", ROW_J, min(outs), max(outs), 0.26)

    def pad(self, finger, side, row):
        """input contact left (side -1) or right (side 1) of the stage, tied to a finger on poly"""
        x = self.x - 0.45 if side < 0 else self.x1 + 0.45
        gate = self.n.gates[finger]
        if side < 0:
            self.lay.rect("poly", x - 0.165, row - 0.165, gate + 0.15, row + 0.165)
        else:
            self.lay.rect("poly", gate, row - 0.165, x + 0.165, row + 0.165)
        stack(self.lay, x, row, "poly", "m1")
        return x

    def bar(self, row):
        """contact left of the stage joining every finger, which all take the same input"""
        x = self.x - 0.45
        self.lay.rect("poly", x - 0.165, row - 0.165, self.n.gates[-1] + 0.15, row + 0.165)
        stack(self.lay, x, row, "poly", "m1")
        return x


def chain(lay, source, x, row):
    """output joint of one stage along the channel to the next stage's input contact"""
    hwire(lay, "m1", ROW_J, source.out_x[1], x, 0.26)
    vwire(lay, "m1", x, ROW_J, row, 0.26)


def up(lay, x, y0, y1):
    """m1 at x, y0 up through m2 to an m3 line ending on an m2 track at y1"""
    stack(lay, x, y0, "m1", "m3")
    vwire(lay, "m3", x, y0, y1, 0.3)
    stack(lay, x, y1, "m2", "m3")


def resistor(lay, x, y0, length):
    """res_high_po_0p35 standing upright, heads of 2 um slot contacts at both ends"""
    head = 2.08
    y1 = y0 + length + 2 * head
    lay.rect("poly", x - 0.175, y0, x + 0.175, y1)
    lay.rect("polyres", x - 0.175, y0 + head, x + 0.175, y1 - head)
    lay.rect("rpm", x - 0.635, y0 - 0.2, x + 0.635, y1 + 0.2)
    lay.rect("npc", x - 0.27, y0 - 0.095, x + 0.27, y1 + 0.095)
    lay.rect("psdm", x - 0.95, y0 - 0.775, x + 0.95, y1 + 0.775)
    # each slot contact runs from the body's edge to 0.08 um short of its poly end, so that the
    # npc around the poly (0.095 um beyond it) encloses the contact by 0.175 um (0.1 needed)
    for ya, yb, ca, cb in ((y0, y0 + head, y0 + 0.08, y0 + head), (y1 - head, y1, y1 - head, y1 - 0.08)):
        lay.rect("licon", x - 0.095, ca, x + 0.095, cb)
        lay.rect("li", x - 0.175, ya, x + 0.175, yb)
        cuts(lay, "mcon", x - 0.085, ya + 0.1, x + 0.085, yb - 0.1)
        lay.rect("m1", x - 0.145, ya + 0.03, x + 0.145, yb - 0.03)
    return y0 + head / 2, y1 - head / 2


def draw_logic(top):
    x = -17.7

    def place(n_nets, p_nets, wn, wp, out, gap=1.0):
        nonlocal x
        stage = Stage(top, x, n_nets, p_nets, wn, wp, out)
        x = stage.x1 + gap
        return stage

    def inverter(out, wn, wp, fingers=1, gap=1.0):
        n_nets = ["VSS" if i % 2 == 0 else out for i in range(fingers + 1)]
        p_nets = ["VDDA" if i % 2 == 0 else out for i in range(fingers + 1)]
        return place(n_nets, p_nets, wn, wp, out, gap)

    # track and pulse path; the nand's fingers are trkb, pulselate, SPEED from the left,
    # in the order of its nmos stack
    trkb = inverter("trkb", 1.0, 8.0)
    pulsed = inverter("pulsed", 1.0, 2.0)
    lateb = inverter("pulselateb", 0.65, 1.3)
    late = inverter("pulselate", 0.65, 1.3)
    boost = place(["boostb", None, None, "VSS"], ["boostb", "VDDA", "boostb", "VDDA"], 3.0, 2.0, "boostb", gap=2.4)

    # acquisition delay, then the nors with fingers ckclateb or ckcdelayedb, then trkb, so that their
    # pmos stacks run from the output to VDDA in the schematic's order
    sizes = {"ckcd1": (0.5, 1.0), "ckcd2": (0.5, 1.0), "ckcdelayedb": (3.0, 6.0), "ckcd4": (0.5, 1.0),
             "ckcd5": (0.5, 1.0), "ckcd6": (0.42, 0.84), "ckclateb": (2.0, 4.0)}
    ckc = [inverter(name, wn, wp) for name, (wn, wp) in sizes.items()]

    # spare room: two more delay stages move the nors 3.5 um right, and no logic m3 may come within
    # 0.7 um of the VDDA drops at x = -8 and 8
    x += 3.2
    clamp = place(["VSS", "clamp", "VSS"], ["clamp", None, "VDDA"], 3.0, 6.0, "clamp")
    start = place(["VSS", "start", "VSS"], ["start", None, "VDDA"], 4.0, 8.0, "start", gap=1.6)
    sampleb = inverter("sampleb", 4.0, 8.0)
    sample = inverter("sample", 4.0, 8.0, fingers=4)
    hold = inverter("hold", 3.0, 8.0)
    equal = inverter("equalb", 4.0, 8.0)

    # inputs from the ports, on m3 to the bottom edge
    bottom = VDDA_RAIL - 0.75
    ports = {"TRK": trkb.pad(0, -1, ROW_N), "CKC": ckc[0].pad(0, -1, ROW_N), "SPEED": boost.pad(2, 1, ROW_N)}
    for name, x in ports.items():
        stack(top, x, ROW_N, "m1", "m3")
        vwire(top, "m3", x, ROW_N, bottom, 0.3)
        top.label("m3", name, x, bottom + 0.2)
    up(top, ports["SPEED"], ROW_N, DIST["SPEED"])

    # trkb along the p side of the channel
    trkb_pads = [pulsed.pad(0, -1, ROW_P), boost.pad(0, -1, ROW_P), clamp.pad(1, 1, ROW_P), start.pad(1, 1, ROW_P)]
    chain(top, trkb, trkb_pads[0], ROW_P)
    hwire(top, "m2", ROW_P, trkb_pads[0], trkb_pads[-1], 0.26)
    for x in trkb_pads:
        via1_on(top, x, ROW_P)

    # pulse: pulsed through the resistor into the capacitor
    res_bottom, res_top = resistor(top, RES_X, VDDA_RAIL + 0.06, 14.0)
    x = pulsed.out_x[1]
    via1_on(top, x, ROW_J)
    hwire(top, "m2", ROW_J, x, RES_X, 0.26)
    vwire(top, "m2", RES_X, ROW_J, res_bottom, 0.26)
    via1_on(top, RES_X, res_bottom)
    slow = lateb.pad(0, -1, ROW_N)
    via1_on(top, RES_X, res_top + 0.7)
    hwire(top, "m2", res_top + 0.7, RES_X, slow, 0.26)
    vwire(top, "m2", slow, res_top + 0.7, ROW_N, 0.26)
    via1_on(top, slow, ROW_N)
    capacitor(top, -26.8, -31.0, -19.8, -24.0)
    top.rect("m4", -20.0, -26.25, slow + 0.245, -25.75)
    stack(top, slow, -26.0, "m2", "m4")
    top.rect("m3", -25.5, -23.9, -24.5, -23.3)
    stack(top, -25.0, VSS_RAIL + TAP_H / 2, "m1", "m3")

    x = late.pad(0, -1, ROW_N)
    chain(top, lateb, x, ROW_N)
    jog = late.x1 + 0.35
    hwire(top, "m1", ROW_J, late.out_x[1], jog, 0.26)
    vwire(top, "m1", jog, ROW_J, ROW_N, 0.26)
    via1_on(top, jog, ROW_N)
    middle = boost.n.gate_centre(1)
    hwire(top, "m2", ROW_N, jog, middle, 0.26)
    top.rect("poly", middle - 0.135, ROW_N - 0.165, middle + 0.135, ROW_N + 0.165)
    top.rect("licon", middle - 0.085, ROW_N - 0.085, middle + 0.085, ROW_N + 0.085)
    top.rect("npc", middle - 0.185, ROW_N - 0.185, middle + 0.185, ROW_N + 0.185)
    stack(top, middle, ROW_N, "li", "m1")
    via1_on(top, middle, ROW_N)

    # delay chain
    for source, stage in zip(ckc, ckc[1:]):
        chain(top, source, stage.pad(0, -1, ROW_N), ROW_N)
    chain(top, ckc[-1], clamp.pad(0, -1, ROW_N), ROW_N)
    x0, x1 = ckc[3].x - 0.45, start.pad(0, -1, ROW_N)
    hwire(top, "m2", ROW_N, x0, x1, 0.26)
    via1_on(top, x0, ROW_N)
    via1_on(top, x1, ROW_N)

    # start and the switch drivers behind it
    x0 = sampleb.pad(0, -1, ROW_N)
    chain(top, start, x0, ROW_N)
    chain(top, sampleb, sample.bar(ROW_N), ROW_N)
    x1 = hold.pad(0, -1, ROW_N)
    x2 = equal.pad(0, -1, ROW_N)
    hwire(top, "m2", ROW_N, x0, x2, 0.26)
    for x in (x0, x1, x2):
        via1_on(top, x, ROW_N)

    # outputs up to the distribution tracks
    for stage, net in ((boost, "boostb"), (clamp, "clamp"), (sample, "sample"), (hold, "hold"), (equal, "equalb")):
        x = sum(stage.out_x) / 2
        up(top, x, ROW_J, DIST[net])
        hwire(top, "m2", DIST[net], x, 0.0, 0.37)
    hwire(top, "m2", DIST["boostb"], 0.0, 1.5, 0.37)
    stack(top, 1.5, DIST["boostb"], "m2", "m3")
    hwire(top, "m2", DIST["equalb"], 0.0, -1.2, 0.37)
    stack(top, -1.2, DIST["equalb"], "m2", "m3")

    # rails and well
    x0, x1 = trkb.x - 0.3, equal.x1 + 0.3
    tap(top, "p", x0, VSS_RAIL, x1, VSS_RAIL + TAP_H)
    # the rail crosses the resistor's upper head on m2
    top.rect("m1", RES_X + 0.4, VSS_RAIL, -VSS_X + 0.2, VSS_RAIL + TAP_H)
    top.rect("m2", VSS_X - 0.2, VSS_RAIL, RES_X + 0.8, VSS_RAIL + TAP_H)
    for x in (RES_X + 0.6, -VSS_X):
        cuts(top, "via1", x - 0.075, VSS_RAIL + 0.13, x + 0.075, VSS_RAIL + 0.28)
    tap(top, "n", x0, VDDA_RAIL, x1, VDDA_RAIL + TAP_H)
    for x in (VDDA_X, -VDDA_X):
        stack(top, x, VDDA_RAIL + TAP_H / 2, "m1", "m3")
    top.rect("nwell", x0 - 0.2, VDDA_RAIL - 0.18, x1 + 0.2, ROW_J)


def labels(top):
    ports = [("m2", "INN", -26.0, TRACK_INN), ("m2", "INP", 26.0, TRACK_INN), ("m2", "VCM", -15.0, TRACK_VCM),
             ("m1", "OUTP", -20.0, FOLLOWER_TAP + TAP_H / 2), ("m1", "OUTN", 20.0, FOLLOWER_TAP + TAP_H / 2),
             ("m1", "IBP", 0.0, IBP_Y), ("m1", "VDDA", 0.0, 20.0), ("m1", "VSS", -25.0, VSS_RAIL + TAP_H / 2)]
    for layer, name, x, y in ports:
        top.label(layer, name, x, y)


def main(path):
    top = Layout("subtha")
    half = Layout("half")
    draw_quad(half, top)
    draw_sources(half, top)
    draw_followers(half, top)
    draw_switches(half, top)
    top.merge_mirrored(half)
    draw_logic(top)
    labels(top)
    library = gdstk.Library()
    library.add(top.cell)
    library.write_gds(path)


if __name__ == "__main__":
    main(sys.argv[1])
