#!/usr/bin/env python3
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import SD, TAP_H, Layout, capacitor, cuts, gate_bar, mos, stack, tap, via, via1_on, vwire  # noqa: E402

# the pitch of the fine bank; rails, wells and the shared tracks run to both edges
HALF = 12.0
PITCH = 2 * HALF

VSS_LOW = 0.0
IBN_Y = 1.235
TAIL_Y = 1.6
TA_TAIL, TB_TAIL = 2.1, 3.1
ROW_A, ROW_B = 4.8, 16.73
INPUT_W, INPUT_L = 10.0, 0.9
TA_ROW, CN_A, CP_A = 5.6, 10.0, 12.0
TB_ROW, CP_B, CN_B = 17.6, 21.0, 23.0
X_VRP, X_VRN = -0.75, 0.0
X_TA, X_TB, X_CN = -1.6, -4.5, -10.1
CASCODE_Y = 40.1
LOAD_X = (-1.5, -3.5, -5.5)
SEG_X = (-7.15, -8.35, -9.55, -10.75)
LOAD_L, SEG_L = 22.36, 21.505
HEAD = 2.08
X_VDDA = -11.6
X_MID = -6.3
X_CAP_VSS = -10.8

# the latch sits between the input rows and the cascodes, so that the outputs reach its inputs in a few
# um; it is drawn in its own frame and moved down by SHIFT
SHIFT = -34.0
VDDA_Y, VSS_HIGH = 62.8, 73.0
P_TOP, N_BOTTOM = 66.2, 69.5
Y_A, Y_B, Y_C = 66.95, 67.65, 68.35
SPEED_Y, CKF_Y = 62.1, 61.4
VSS_MID = VSS_HIGH + TAP_H / 2 + SHIFT
VDDA_MID = VDDA_Y + TAP_H / 2 + SHIFT
SAMPLE_GATE = N_BOTTOM - 0.365 + SHIFT

# loads above the latch, the switch and a VDDA rail above them
RES_Y = 44.4
SWITCH_Y = 72.1
VDDA_TOP = 74.7

# equalizer on the axis in the switch row; its gate rail runs above it to both edges
EQ_Y = 72.52
EQB_Y = 73.6


def strips(x0, count, length):
    return [x0 + SD / 2 + i * (SD + length) for i in range(count)]


def width(count, length):
    return count * SD + (count - 1) * length


class Side:
    """one half of the comparator; m = 1 draws the outn side left of the axis, m = -1 its mirror"""

    def __init__(self, lay, m):
        self.lay, self.m = lay, m

    def x(self, value):
        return self.m * value

    def rect(self, layer, x0, y0, x1, y1):
        self.lay.rect(layer, self.x(x0), y0, self.x(x1), y1)

    def mos(self, x0, y, kind, w, length, nets):
        if self.m < 0:
            x0 = -(x0 + width(len(nets), length))
            nets = nets[::-1]
        return mos(self.lay, x0, y, kind, w, length, nets)

    def stack(self, x, y, bottom, top):
        stack(self.lay, self.x(x), y, bottom, top)

    def via1(self, x, y, rows=1):
        via1_on(self.lay, self.x(x), y, rows)

    def vwire(self, layer, x, y0, y1, w):
        vwire(self.lay, layer, self.x(x), y0, y1, w)

    def hwire(self, layer, y, x0, x1, w):
        self.rect(layer, x0, y - w / 2, x1, y + w / 2)

    def pad(self, gate_left, length, x, y):
        """poly stub from a gate finger out to a contact at x, up to m1"""
        edge = gate_left + length if x > gate_left else gate_left
        self.rect("poly", edge, y - 0.165, x, y - 0.165 + 0.33)
        self.stack(x, y, "poly", "m1")


def draw_tails(top):
    nets = ["ta" if i % 4 == 0 else ("tb" if i % 2 == 0 else "VSS") for i in range(13)]
    x0 = -width(13, 1.0) / 2
    tail = mos(top, x0, TAIL_Y, "n", 2.0, 1.0, nets)
    gate_bar(top, tail, -1)
    for xc, net in zip(tail.strips, nets):
        if net == "VSS":
            vwire(top, "m1", xc, TAIL_Y + 1.0, VSS_LOW + TAP_H / 2, 0.26)
        else:
            via1_on(top, xc, TA_TAIL if net == "ta" else TB_TAIL)
    top.rect("m2", tail.strips[0] - 0.13, TA_TAIL - 0.16, tail.strips[-1] + 0.13, TA_TAIL + 0.16)
    top.rect("m2", tail.strips[2] - 0.13, TB_TAIL - 0.16, tail.strips[-3] + 0.13, TB_TAIL + 0.16)

    # bias gate, contacted at the two outer tb strips
    top.rect("m2", -HALF, IBN_Y - 0.16, HALF, IBN_Y + 0.16)
    for xc in (tail.strips[2], tail.strips[10]):
        via1_on(top, xc, IBN_Y)
        cuts(top, "mcon", xc - 0.085, IBN_Y - 0.085, xc + 0.085, IBN_Y + 0.085)


def input_row(top, y, tail, outer_bar, drains):
    """ten fingers: a dummy at each end, the outer pair on the fingers next to them and the inner pair
    in the middle, so that both devices of the row have their centroid on the axis"""
    nets = [tail, tail, drains[0], tail, drains[1], tail, drains[1], tail, drains[0], tail, tail]
    x0 = -width(11, INPUT_L) / 2
    row = mos(top, x0, y, "nlvt", INPUT_W, INPUT_L, nets)
    y1 = y + INPUT_W
    outer_fingers = [1, 2, 7, 8]
    inner_fingers = [3, 4, 5, 6]

    # outer bar 0.4 um off the diffusion, clear of the inner fingers' end caps
    if outer_bar > 0:
        bar = (y1 + 0.4, y1 + 0.73)
        inner_bar = (y - 0.53, y - 0.2)
    else:
        bar = (y - 0.73, y - 0.4)
        inner_bar = (y1 + 0.2, y1 + 0.53)
    for i in outer_fingers:
        g = row.gates[i]
        top.rect("poly", g, min(bar[0], y), g + INPUT_L, max(bar[1], y1))
    via(top, "licon", row.gates[1], bar[0], row.gates[8] + INPUT_L, bar[1])
    for i in inner_fingers:
        g = row.gates[i]
        top.rect("poly", g, min(inner_bar[0], y), g + INPUT_L, max(inner_bar[1], y1))
    via(top, "licon", row.gates[3], inner_bar[0], row.gates[6] + INPUT_L, inner_bar[1])

    # dummy gates tied to the outer strips on li
    for i, strip in ((0, 0), (9, 10)):
        g = row.gates[i]
        top.rect("poly", g, min(inner_bar[0], y), g + INPUT_L, max(inner_bar[1], y1))
        via(top, "licon", g, inner_bar[0], g + INPUT_L, inner_bar[1])
        xc = row.strips[strip]
        top.rect("li", min(xc - 0.085, g), inner_bar[0], max(xc + 0.085, g + INPUT_L), inner_bar[1])
        top.rect("li", xc - 0.085, min(inner_bar[0], y + 0.5), xc + 0.085, max(inner_bar[1], y1 - 0.5))
    return row, nets, bar, inner_bar


def draw_inputs(top):
    # row a on tail a: VIP outer, VRP inner; row b on tail b: VIN outer, VRN inner
    rows = ((ROW_A, "ta", 1, ("cn", "cp"), TA_ROW, CN_A, CP_A, X_VRP, "VIP", "VRP"),
            (ROW_B, "tb", -1, ("cp", "cn"), TB_ROW, CN_B, CP_B, X_VRN, "VIN", "VRN"))
    for y, tail, side, drains, tail_y, cn_y, cp_y, x_ref, signal, ref in rows:
        row, nets, bar, inner = input_row(top, y, tail, side, drains)
        tracks = {tail: tail_y, "cn": cn_y, "cp": cp_y}
        for xc, net in zip(row.strips, nets):
            via1_on(top, xc, tracks[net])
        top.rect("m2", row.strips[0] - 0.13, tail_y - 0.16, row.strips[-1] + 0.13, tail_y + 0.16)
        for track in (cn_y, cp_y):
            top.rect("m2", X_CN - 0.185, track - 0.16, -X_CN + 0.185, track + 0.16)
        top.rect("m1", -HALF, bar[0], HALF, bar[1])
        cuts(top, "mcon", row.gates[1], bar[0] + 0.08, row.gates[8] + INPUT_L, bar[1] - 0.08)
        stack(top, x_ref, (inner[0] + inner[1]) / 2, "li", "m3")
        vwire(top, "m3", x_ref, VSS_LOW + 0.3, (inner[0] + inner[1]) / 2, 0.3)
        top.label("m1", signal, -HALF + 1.0, (bar[0] + bar[1]) / 2)
        top.label("m3", ref, x_ref, VSS_LOW + 0.5)

    # tails up to the rows, both sides alike
    for m in (1, -1):
        for x, y0, y1 in ((X_TA, TA_TAIL, TA_ROW), (X_TB, TB_TAIL, TB_ROW)):
            stack(top, m * x, y0, "m2", "m3")
            stack(top, m * x, y1, "m2", "m3")
            vwire(top, "m3", m * x, y0, y1, 0.3)

    # cn rises at the left edge and cp at the right edge to the cascodes, clear of the latch
    for m, low, mid in ((1, CN_A, CN_B), (-1, CP_A, CP_B)):
        for y in (low, mid):
            stack(top, m * X_CN, y, "m2", "m3")
        vwire(top, "m3", m * X_CN, low, CASCODE_Y + 0.5, 0.3)


def resistor_segment(side, x, y0, w, length, slots):
    y1 = y0 + length + 2 * HEAD
    side.rect("poly", x - w / 2, y0, x + w / 2, y1)
    side.rect("polyres", x - w / 2, y0 + HEAD, x + w / 2, y1 - HEAD)
    for ya, yb in ((y0, y0 + HEAD), (y1 - HEAD, y1)):
        lo, hi = (ya + 0.08, ya + 2.08) if ya == y0 else (yb - 2.08, yb - 0.08)
        for dx in slots:
            side.rect("licon", x + dx - 0.095, lo, x + dx + 0.095, hi)
        side.rect("li", x - w / 2, ya, x + w / 2, yb)
        side.rect("m1", x - w / 2, ya + 0.03, x + w / 2, yb - 0.03)
        lx = min(side.x(x - w / 2), side.x(x + w / 2))
        cuts(side.lay, "mcon", lx + 0.06, ya + 0.1, lx + w - 0.06, yb - 0.1)
    return y1


def join(side, xa, wa, xb, wb, y0, y1):
    for layer in ("li", "m1"):
        side.rect(layer, xa - wa / 2, y0, xb + wb / 2, y1)


def draw_side(top, m):
    side = Side(top, m)

    # cascode in four fingers, gate on VDDA through li to the VDDA line near the edge
    cascode_x = -5.2
    cascode = side.mos(cascode_x, CASCODE_Y, "nlvt", 3.0, 0.5, ["cn", "out", "cn", "out", "cn"])
    cn = strips(cascode_x, 5, 0.5)
    bar = gate_bar(top, cascode, 1)[1]
    side.rect("li", X_VDDA - 0.165, bar, cn[0] + 0.145, bar + 0.33)
    side.stack(X_VDDA, bar + 0.165, "li", "m3")
    side.hwire("m2", CASCODE_Y + 0.5, X_CN - 0.185, cn[4] + 0.13, 0.32)
    for xc in cn[0::2]:
        side.via1(xc, CASCODE_Y + 0.5)
    side.stack(X_CN, CASCODE_Y + 0.5, "m2", "m3")

    # output node: cascode drains, capacitor, latch input below and load above
    out_y = CASCODE_Y + 2.5
    for xc in cn[1::2]:
        side.via1(xc, out_y)
    side.hwire("m2", out_y, -4.265 - 0.13, -2.165, 0.32)
    side.stack(-3.9, out_y, "m2", "m4")
    side.stack(-2.165, out_y, "m2", "m3")
    side.vwire("m3", -2.165, SAMPLE_GATE, EQ_Y, 0.3)
    side.stack(-1.95, RES_Y + 1.04, "m1", "m3")

    # up over the loads to the equalizer
    side.stack(-2.165, EQ_Y, "m2", "m3")
    side.hwire("m2", EQ_Y, -2.165, -0.22, 0.32)
    side.via1(-0.22, EQ_Y)

    # output capacitor beside the cascode, bottom plate down to the latch's VSS rail
    cap = (-7.9, CASCODE_Y + 0.9, -5.7, CASCODE_Y + 3.1)
    if m > 0:
        capacitor(top, *cap)
    else:
        capacitor(top, -cap[2], cap[1], -cap[0], cap[3])
    side.rect("m4", cap[2], out_y - 0.25, -3.65, out_y + 0.25)
    side.vwire("m3", -7.0, VSS_MID, cap[1], 0.3)
    side.stack(-7.0, VSS_MID, "m1", "m3")
    side.rect("m3", X_CAP_VSS - 0.15, VSS_LOW + 0.3, X_CAP_VSS + 0.15, VSS_MID)
    side.stack(X_CAP_VSS, VSS_LOW + 0.3, "m1", "m3")
    side.stack(X_CAP_VSS, VSS_MID, "m1", "m3")

    # loads: three load segments and four low-power segments, joined at alternate ends
    tops = [resistor_segment(side, x, RES_Y, 1.41, LOAD_L, (-0.3, 0.3)) for x in LOAD_X]
    tops += [resistor_segment(side, x, RES_Y, 0.69, SEG_L, (0.0,)) for x in SEG_X]
    xs = list(LOAD_X) + list(SEG_X)
    ws = [1.41] * 3 + [0.69] * 4
    for i in range(6):
        a, b = i + 1, i
        if i % 2 == 0:
            join(side, xs[a], ws[a], xs[b], ws[b], max(tops[a], tops[b]) - HEAD, min(tops[a], tops[b]))
        else:
            join(side, xs[a], ws[a], xs[b], ws[b], RES_Y, RES_Y + HEAD)
    box = (SEG_X[-1] - 0.345 - 0.2, RES_Y - 0.2, LOAD_X[0] + 0.705 + 0.2, tops[0] + 0.2)
    for layer in ("rpm", "psdm", "npc"):
        side.rect(layer, *box)
    side.vwire("m1", SEG_X[-1], tops[-1] - 1.0, VDDA_TOP + TAP_H / 2, 0.26)

    # fast-mode switch over the loads, its gate from the inverter in the latch on m3
    short = side.mos(-9.6, SWITCH_Y, "p", 2.0, 0.15, ["VDDA", "mid", "VDDA", "mid", "VDDA"])
    mid = strips(-9.6, 5, 0.15)
    bar = gate_bar(top, short, -1, contacts=False)
    side.rect("poly", -9.6, bar[1], -9.31, bar[3])
    via(top, "licon", min(side.x(-9.6), side.x(-7.84)), bar[1], max(side.x(-9.6), side.x(-7.84)), bar[3])
    side.stack(-9.4, (bar[1] + bar[3]) / 2, "li", "m3")
    side.vwire("m3", -9.4, 64.6 + SHIFT, (bar[1] + bar[3]) / 2, 0.3)
    for x in mid[0::2]:
        side.vwire("m1", x, SWITCH_Y + 1.0, VDDA_TOP + TAP_H / 2, 0.26)
    for x in mid[1::2]:
        side.via1(x, SWITCH_Y + 1.0)
    side.hwire("m2", SWITCH_Y + 1.0, mid[1] - 0.13, X_MID + 0.13, 0.32)
    side.vwire("m2", X_MID, tops[2] - 1.2, SWITCH_Y + 1.0, 0.26)
    side.via1(X_MID, tops[2] - 1.2)

    # VDDA from the latch rail to the top rail, on m3 over the latch's VSS rail
    side.vwire("m3", X_VDDA, VDDA_MID, VDDA_TOP + TAP_H / 2, 0.3)
    side.stack(X_VDDA, VDDA_MID, "m1", "m3")
    side.stack(X_VDDA, VDDA_TOP + TAP_H / 2, "m1", "m3")


def draw_equalizer(top):
    # one finger, outn strip left and outp strip right; the gate leaves on poly to the right, under the
    # outp track, and climbs on m1 to the EQB rail
    device = mos(top, -0.365, SWITCH_Y, "p", 0.84, 0.15, ["outn", "outp"])
    bar = gate_bar(top, device, -1, contacts=False)
    top.rect("poly", bar[0], bar[1], 1.065, bar[3])
    middle = (bar[1] + bar[3]) / 2
    stack(top, 0.9, middle, "poly", "m1")
    vwire(top, "m1", 0.9, middle, EQB_Y, 0.26)
    stack(top, 0.9, EQB_Y, "m1", "m2")
    top.rect("m2", -HALF, EQB_Y - 0.15, HALF, EQB_Y + 0.15)


def draw_latch_side(side):
    # p row, tops aligned at P_TOP
    reset = side.mos(-2.54, P_TOP - 1.0, "p", 1.0, 0.5, ["l", "VDDA", "d"])
    side.mos(-3.54, P_TOP - 2.0, "p", 2.0, 0.15, ["l", "VDDA"])
    side.mos(-5.3, P_TOP - 1.0, "p", 1.0, 0.3, ["s", "VDDA"])
    side.mos(-7.0, P_TOP - 2.0, "p", 2.0, 0.15, ["q", "qa", "VDDA"])
    side.mos(-8.3, P_TOP - 0.84, "p", 0.84, 0.15, ["off", "VDDA"])

    # n row, bottoms aligned at N_BOTTOM
    inputs = side.mos(-3.1, N_BOTTOM, "n", 3.0, 0.5, ["d", "tail", "d"])
    side.mos(-3.54, N_BOTTOM, "n", 3.0, 0.15, ["l", "d"])
    side.mos(-5.3, N_BOTTOM, "n", 1.0, 0.3, ["s", "VSS"])
    side.mos(-7.0, N_BOTTOM, "n", 0.5, 0.15, ["VSS", "q", "VSS"])
    side.mos(-8.3, N_BOTTOM, "n", 0.42, 0.15, ["off", "VSS"])

    # gates straight across the channel
    for gate, length in ((-3.25, 0.15), (-5.01, 0.3), (-6.71, 0.15), (-6.27, 0.15), (-8.01, 0.15)):
        side.rect("poly", gate, P_TOP, gate + length, N_BOTTOM)

    # rails
    for x in (-2.955, -1.605, -4.565, -5.975, -7.715):
        side.vwire("m1", x, P_TOP - 0.5, VDDA_Y + TAP_H / 2, 0.26)
    for x in (-4.565, -6.855, -5.975, -7.715):
        side.vwire("m1", x, N_BOTTOM + 0.2, VSS_HIGH + TAP_H / 2, 0.26)

    # reset gates on CKF through a bar under the p row
    gate_bar(side.lay, reset, -1)
    side.stack(-1.1, P_TOP - 1.365, "li", "m3")
    side.vwire("m3", -1.1, P_TOP - 1.365, CKF_Y, 0.3)
    side.stack(-1.1, CKF_Y, "m3", "m4")

    # strongarm input gates on out, tail and d joins in the n row
    gate_bar(side.lay, inputs, -1)
    side.stack(-2.165, N_BOTTOM - 0.365, "li", "m3")
    side.via1(-2.165, 70.5)
    side.via1(-2.955, 72.0)
    side.via1(-1.375, 72.0)
    side.hwire("m2", 72.0, -2.955 - 0.13, -1.375 + 0.13, 0.32)

    # l: p and n drains straight, the reset's drain and the buffer gate on m1
    side.vwire("m1", -3.395, P_TOP - 1.0, N_BOTTOM + 1.0, 0.26)
    side.vwire("m1", -2.395, P_TOP - 0.5, Y_A, 0.26)
    side.hwire("m1", Y_A, -3.395, -2.395, 0.26)
    side.pad(-5.01, 0.3, -4.1, Y_B)
    side.hwire("m1", Y_B, -4.1, -3.395, 0.26)

    # d: the reset's drain up to the input pair
    side.vwire("m1", -0.815, P_TOP - 0.5, 68.6, 0.26)
    side.hwire("m1", 68.6, -1.375, -0.815, 0.26)
    side.vwire("m1", -1.375, 68.6, N_BOTTOM + 0.5, 0.26)

    # cross-coupled gate of this side
    side.pad(-3.25, 0.15, -2.6, Y_B)
    side.via1(-2.6, Y_B)

    # buffer output to the sr latch
    side.vwire("m1", -5.155, P_TOP - 0.5, N_BOTTOM + 0.5, 0.26)
    side.pad(-6.27, 0.15, -5.6, Y_B)
    side.hwire("m1", Y_B, -5.6, -5.155, 0.26)

    # q: p drain and n drain joined in the channel
    side.vwire("m1", -6.855, P_TOP - 1.0, Y_A, 0.26)
    side.hwire("m1", Y_A, -6.855, -6.415, 0.26)
    side.pad(-6.71, 0.15, -7.45, Y_C)
    side.stack(-7.45, Y_C, "m1", "m4")

    # SPEED inverter and the switch gate
    side.pad(-8.01, 0.15, -8.6, Y_B)
    side.stack(-8.6, Y_B, "m1", "m3")
    side.vwire("m3", -8.6, Y_B, SPEED_Y, 0.3)
    side.stack(-8.6, SPEED_Y, "m2", "m3")
    side.vwire("m1", -8.155, 64.6, N_BOTTOM + 0.2, 0.26)
    side.hwire("m1", 64.6, -9.4, -8.155, 0.26)
    side.stack(-9.4, 64.6, "m1", "m3")


def draw_centre(top):
    # strongarm tail switch on the axis; its gates cross the channel on poly to the reset gate bars, so
    # that no CKF metal runs between the cross-coupled lines
    x0 = -width(3, 0.15) / 2
    tail = mos(top, x0, N_BOTTOM, "n", 2.0, 0.15, ["VSS", "tail", "VSS"])
    for gate in tail.gates:
        top.rect("poly", gate, P_TOP - 1.53, gate + 0.15, N_BOTTOM)
    top.rect("poly", -0.96, P_TOP - 1.53, 0.96, P_TOP - 1.2)
    for xc in (tail.strips[0], tail.strips[2]):
        vwire(top, "m1", xc, N_BOTTOM + 1.0, VSS_HIGH + TAP_H / 2, 0.26)
    via1_on(top, 0.0, 70.5)
    top.rect("m2", -2.165 - 0.13, 70.5 - 0.16, 2.165 + 0.13, 70.5 + 0.16)

    # cross-coupling: each side's gate pad to the other side's drain column, twisted at the axis so that
    # both nets run half their length next to the p row and half next to the n row; they cross on m3
    # and m4, which load them alike
    for m in (1, -1):
        top.rect("m2", m * 2.6 - 0.13, Y_B, m * 2.6 + 0.13, Y_C)
        via1_on(top, -m * 3.395, Y_A)
    top.rect("m2", -2.6 - 0.13, Y_C - 0.13, -0.45, Y_C + 0.13)
    stack(top, -0.45, Y_C, "m2", "m3")
    vwire(top, "m3", -0.45, Y_C, Y_B, 0.3)
    top.rect("m3", -0.45, Y_B - 0.15, 0.45, Y_B + 0.15)
    vwire(top, "m3", 0.45, Y_B, Y_A, 0.3)
    stack(top, 0.45, Y_A, "m2", "m3")
    top.rect("m2", 0.45, Y_A - 0.13, 3.395 + 0.13, Y_A + 0.13)
    top.rect("m2", 0.45, Y_C - 0.13, 2.6 + 0.13, Y_C + 0.13)
    stack(top, 0.45, Y_C, "m2", "m4")
    vwire(top, "m4", 0.45, Y_C, Y_B, 0.3)
    top.rect("m4", -0.45, Y_B - 0.15, 0.45, Y_B + 0.15)
    vwire(top, "m4", -0.45, Y_B, Y_A, 0.3)
    stack(top, -0.45, Y_A, "m2", "m4")
    top.rect("m2", -3.395 - 0.13, Y_A - 0.13, -0.45, Y_A + 0.13)

    # sr latch: q and qb leave their drain columns upward and cross on m4
    for x, y in ((-6.415, 72.3), (6.415, 71.4)):
        vwire(top, "m1", x, Y_A, y, 0.26)
        stack(top, x, y, "m1", "m4")
    top.rect("m4", -7.45 - 0.15, Y_C, -7.45 + 0.15, 71.4)
    top.rect("m4", -7.45 - 0.15, 71.4 - 0.15, 6.415, 71.4 + 0.15)
    top.rect("m4", 7.45 - 0.15, Y_C, 7.45 + 0.15, 72.3)
    top.rect("m4", -6.415, 72.3 - 0.15, 7.45 + 0.15, 72.3 + 0.15)


def draw_latch_rails(band):
    tap(band, "p", -HALF, VSS_HIGH, HALF, VSS_HIGH + TAP_H)
    # the n tap stops short of the edges, where the well of a single cell ends
    tap(band, "n", -HALF + 0.2, VDDA_Y, HALF - 0.2, VDDA_Y + TAP_H)
    band.rect("m1", -HALF, VDDA_Y, HALF, VDDA_Y + TAP_H)
    band.rect("nsdm", -HALF, VDDA_Y - 0.125, HALF, VDDA_Y + TAP_H + 0.125)
    band.rect("nwell", -HALF, VDDA_Y - 0.3, HALF, 67.3)
    band.rect("m2", -HALF, SPEED_Y - 0.16, HALF, SPEED_Y + 0.16)
    band.rect("m4", -HALF, CKF_Y - 0.15, HALF, CKF_Y + 0.15)

    # implants joined across the latch rows
    band.rect("nsdm", -8.425, N_BOTTOM - 0.125, 8.425, N_BOTTOM + 3.125)
    band.rect("psdm", -8.425, P_TOP - 2.125, 8.425, P_TOP + 0.125)


def draw_rails(top):
    tap(top, "p", -HALF, VSS_LOW, HALF, VSS_LOW + TAP_H)
    tap(top, "n", -HALF + 0.2, VDDA_TOP, HALF - 0.2, VDDA_TOP + TAP_H)
    top.rect("m1", -HALF, VDDA_TOP, HALF, VDDA_TOP + TAP_H)
    top.rect("nsdm", -HALF, VDDA_TOP - 0.125, HALF, VDDA_TOP + TAP_H + 0.125)
    top.rect("nwell", -HALF, SWITCH_Y - 0.7, HALF, VDDA_TOP + TAP_H + 0.3)

    # substrate ties beside the input rows; m1 breaks under the VIP and VIN tracks and li carries VSS
    # across
    for m in (1, -1):
        x0, x1 = m * X_CAP_VSS - 0.205, m * X_CAP_VSS + 0.205
        top.rect("tap", x0, TAP_H, x1, 27.4)
        top.rect("psdm", x0 - 0.125, TAP_H, x1 + 0.125, 27.525)
        top.rect("li", x0, TAP_H, x1, 27.4)
        cuts(top, "licon", x0 + 0.06, 1.12, x1 - 0.06, 27.28)
        for y0, y1 in ((TAP_H, 14.9), (16.7, 27.4)):
            top.rect("m1", x0, y0, x1, y1)
            cuts(top, "mcon", x0 + 0.03, y0 + 0.06, x1 - 0.03, y1 - 0.06)
            stack(top, m * X_CAP_VSS, (y0 + y1) / 2, "m1", "m3")


def labels(top):
    ports = [("m2", "IBN", -HALF + 1.0, IBN_Y), ("m1", "VSS", 0.0, VSS_LOW + TAP_H / 2),
             ("m1", "VDDA", 0.0, VDDA_MID), ("m2", "SPEED", -HALF + 1.0, SPEED_Y + SHIFT),
             ("m4", "CKF", -HALF + 1.0, CKF_Y + SHIFT), ("m2", "EQB", -HALF + 1.0, EQB_Y)]
    for layer, name, x, y in ports:
        top.label(layer, name, x, y)
    top.label("m1", "Q", -6.415, 71.0 + SHIFT, size=0.2)
    top.label("m1", "QB", 6.415, 70.6 + SHIFT, size=0.2)


def place(band, top):
    for polygon in band.cell.polygons:
        top.cell.add(polygon.copy().translate(0, SHIFT))


def comparator():
    top = Layout("comp_fine")
    band = Layout("latch")
    draw_rails(top)
    draw_tails(top)
    draw_inputs(top)
    draw_latch_rails(band)
    for m in (1, -1):
        draw_side(top, m)
        draw_latch_side(Side(band, m))
    draw_centre(band)
    draw_equalizer(top)
    place(band, top)
    labels(top)
    return top.cell


def pair(cell):
    """two comparators at the bank's pitch; VIP, VIN, CKF, EQB, SPEED, IBN and the rails abut"""
    top = gdstk.Cell("fine_pair")
    top.add(gdstk.Reference(cell, (-PITCH / 2, 0)), gdstk.Reference(cell, (PITCH / 2, 0)))
    return top


def main(folder):
    os.makedirs(folder, exist_ok=True)
    cell = comparator()
    library = gdstk.Library()
    library.add(cell)
    library.write_gds(os.path.join(folder, "comp_fine.gds"))
    library = gdstk.Library()
    library.add(cell, pair(cell))
    library.write_gds(os.path.join(folder, "fine_pair.gds"))


if __name__ == "__main__":
    main(sys.argv[1])
