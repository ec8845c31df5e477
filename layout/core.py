import os
import sys

import klayout.db as db

# sizes from cells/core.spice
INV_N, INV_P = 0.42, 0.84
BUF_N, BUF_P = 0.84, 1.68
PHASE0_L = 1.0
NAND_W = 0.84
SAMPLE_N, SAMPLE_P, SAMPLE_LP = 10.0, 20.0, 0.5
HALF_N, HALF_P, HALF_LP = 7.5, 10.0, 0.35
BALANCE_W, BALANCE_L = 34.0, 0.35
PAIR_W, PAIR_L, PAIR_FINGERS = 60.0, 1.0, 8
TAIL_W, TAIL_L = 2.0, 1.0
TAIL_UP_W = 0.42
RESET_W = 0.42
BREF_W, BREF_L = 0.42, 16.0
BDIO_W, BDIO_L = 3.0, 1.0
DELAY_RESET_W = 0.42
DELAY_W, DELAY_L = 2.0, 1.0
DELAY_SWITCH_W = 0.42
STROBE_BUFFER_L = 1.0
LATCH_TAIL_W = 2.0
LATCH_P_W, LATCH_N_W = 1.0, 0.42
HOLD_W, HOLD_L = 0.42, 0.5
UNIT_SIDE = 22.2
INTEGRATOR_SIDE = 2.0
DELAY_SIDE = 3.0
STROBE_SIDE = 7.0
LATCH_LOAD_SIDE = 7.0

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "lvtn": (125, 44), "capm": (89, 44),
    "met3_label": (70, 5), "met3_pin": (70, 16),
}

# input, inverted, buffered, second stage widths, length
BUFFERS = [
    ("ph0", "ph0b", "ph0n", INV_N, INV_P, PHASE0_L),
    ("ph1", "ph1b", "ph1n", BUF_N, BUF_P, 0.15),
    ("ph2", "ph2b", "ph2n", BUF_N, BUF_P, 0.15),
    ("clkc", "clkb", "clk", BUF_N, BUF_P, 0.15),
]

SD = 0.29
GATE_REACH = 0.45
STRAP_GAP = 0.35
STRAP_H = 0.33
DEVICE_GAP = 0.3
TAP_Y = (-1.65, -1.24)
STRAP_Y = (-1.05, -0.77)
TRACK_W = 0.4
TRACK_PITCH = 0.8
STUB_W = 0.28

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("core")
layer_index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def nm(value):
    return int(round(value * 1000 / 5)) * 5


def rect(layer, x1, y1, x2, y2):
    top.shapes(layer_index[layer]).insert(
        db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def square(layer, x, y, side):
    rect(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def cuts(low, high, size, space, margin):
    room = high - low - 2 * margin
    count = max(1, int((room + space) / (size + space) + 1e-9))
    span = count * size + (count - 1) * space
    start = low + (high - low - span) / 2 + size / 2
    return [round((start + k * (size + space)) / 0.005) * 0.005 for k in range(count)]


# stubs and tracks
stubs = []
drops = []


def stub(net, x, y):
    stubs.append((net, x, y))


def gate_contact(x, y):
    square("licon", x, y, 0.17)
    rect("poly", x - 0.135, y - 0.165, x + 0.135, y + 0.165)
    rect("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    rect("li", x - 0.165, y - 0.095, x + 0.165, y + 0.095)
    square("mcon", x, y, 0.17)
    rect("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    square("via1", x, y, 0.15)


def mos(x0, width, length, columns, gates, far=(), strapped=None):
    fingers = len(gates)
    finger_w = width / fingers
    x_end = x0 + (fingers + 1) * SD + fingers * length
    rect("diff", x0, 0, x_end, finger_w)

    # columns of the strapped net join below the diffusion and reach the channel by one stub in the middle
    strap_x = [x0 + SD / 2 + k * (SD + length) for k, net in enumerate(columns) if net == strapped]
    if strap_x:
        rect("met1", strap_x[0] - 0.13, STRAP_Y[0], strap_x[-1] + 0.13, STRAP_Y[1])

    for k, net in enumerate(columns):
        x = x0 + SD / 2 + k * (SD + length)
        licons = cuts(0, finger_w, 0.17, 0.17, 0.06)
        for y in licons:
            square("licon", x, y, 0.17)
        rect("li", x - 0.085, licons[0] - 0.165, x + 0.085, licons[-1] + 0.165)
        for y in cuts(licons[0] - 0.085, licons[-1] + 0.085, 0.17, 0.19, 0):
            square("mcon", x, y, 0.17)
        rect("met1", x - 0.13, STRAP_Y[0] if net == strapped else 0, x + 0.13, finger_w)
        if net == strapped and x != strap_x[len(strap_x) // 2]:
            continue
        y_via = finger_w - 0.16
        square("via1", x, y_via, 0.15)
        stub(net, x, y_via)

    # gates reach a near strap, or a far one for the second device of a pair
    near_y = finger_w + STRAP_GAP
    far_y = -STRAP_GAP - STRAP_H
    x_near = x_end + GATE_REACH
    x_far = x0 - GATE_REACH
    for k, net in enumerate(gates):
        x = x0 + SD + k * (SD + length)
        if k in far:
            rect("poly", x, far_y, x + length, finger_w + 0.13)
            rect("poly", x, far_y, x_far, far_y + STRAP_H)
        else:
            rect("poly", x, -0.13, x + length, near_y + STRAP_H)
            rect("poly", x, near_y, x_near, near_y + STRAP_H)
    near_nets = {net for k, net in enumerate(gates) if k not in far}
    far_nets = {net for k, net in enumerate(gates) if k in far}
    for net in near_nets:
        gate_contact(x_near, near_y + STRAP_H / 2)
        stub(net, x_near, near_y + STRAP_H / 2)
    for net in far_nets:
        gate_contact(x_far, far_y + STRAP_H / 2)
        stub(net, x_far, far_y + STRAP_H / 2)

    left = x_far - 0.16 if far else x0
    return left, x_near + 0.16


class Row:
    def __init__(self, x):
        self.x = x
        self.lvt = []
        self.height = 0

    def add(self, width, length, drain, gate, source, lvt=False, fingers=1):
        if fingers == 1:
            columns, gates = [source, drain], [gate]
        else:
            columns = [source if k % 2 == 0 else drain for k in range(fingers + 1)]
            gates = [gate] * fingers
        self.place(width, length, columns, gates, lvt=lvt)

    def place(self, width, length, columns, gates, far=(), lvt=False, strapped=None):
        x0 = self.x + (GATE_REACH + 0.16 if far else 0)
        left, right = mos(x0, width, length, columns, gates, far, strapped)
        self.height = max(self.height, width / len(gates))
        if lvt:
            self.lvt.append((left, right, width / len(gates)))
        self.x = right + DEVICE_GAP


def tap_strip(x1, x2, net, implant):
    y1, y2 = TAP_Y
    rect("tap", x1, y1, x2, y2)
    rect(implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    xs = cuts(x1, x2, 0.17, 0.34, 0.06)
    for x in xs:
        square("licon", x, (y1 + y2) / 2, 0.17)
    rect("li", x1 - 0.1, y1 + 0.085, x2 + 0.1, y2 - 0.085)
    for x in cuts(x1, x2, 0.17, 0.33, 0.1):
        square("mcon", x, (y1 + y2) / 2, 0.17)
    rect("met1", x1 - 0.5, y1, x2, y2)
    x_via = x1 - 0.3
    square("via1", x_via, (y1 + y2) / 2, 0.15)
    stub(net, x_via, (y1 + y2) / 2)


def lvt_cover(row):
    if row.lvt:
        rect("lvtn", min(a for a, _, _ in row.lvt) - 0.2, -0.9,
             max(b for _, b, _ in row.lvt) + 0.2, max(h for _, _, h in row.lvt) + 0.9)


# pmos group
p_start = 1.0
pmos = Row(p_start)

# phase buffers
for phase, inverted, buffered, _, second_p, length in BUFFERS:
    pmos.add(INV_P, length, inverted, phase, "vdd")
    pmos.add(second_p, length, buffered, inverted, "vdd")

# sr latch, output inverters, latch and its tail, bias, strobe and reset
pmos.add(NAND_W, 0.15, "cmp", "setb", "vdd")
pmos.add(NAND_W, 0.15, "cmp", "cmpb", "vdd")
pmos.add(NAND_W, 0.15, "cmpb", "resetb", "vdd")
pmos.add(NAND_W, 0.15, "cmpb", "cmp", "vdd")
pmos.add(INV_P, 0.15, "setb", "outp", "vdd")
pmos.add(INV_P, 0.15, "resetb", "outm", "vdd")
pmos.add(LATCH_TAIL_W, 0.15, "top", "strobeb", "vdd")
pmos.add(LATCH_P_W, 0.15, "outp", "outm", "top")
pmos.add(LATCH_P_W, 0.15, "outm", "outp", "top")
pmos.add(BREF_W, BREF_L, "bias", "vss", "vdd")
pmos.add(INV_P, STROBE_BUFFER_L, "strobeb", "strobe", "vdd")
pmos.add(INV_P, 0.15, "strobe", "dly", "vdd")
pmos.add(DELAY_RESET_W, 0.15, "dly", "clk", "vdd")
pmos.add(RESET_W, 0.15, "dip", "clk", "vdd")
pmos.add(RESET_W, 0.15, "dim", "clk", "vdd")
pmos.x += 0.5

# switches
pmos.add(SAMPLE_P, SAMPLE_LP, "vin", "ph0b", "vs", lvt=True, fingers=2)
pmos.add(HALF_P, HALF_LP, "vs", "ph1b", "top1", lvt=True, fingers=2)
pmos.add(HALF_P, HALF_LP, "vs", "ph2b", "top2", lvt=True, fingers=2)

# tail pull-up last, next to the pair, which keeps the tail track short
pmos.x += 0.5
pmos.add(TAIL_UP_W, 0.15, "tail", "ph0b", "vdd")
p_end = pmos.x

# taps, implant and well
tap_strip(p_start, p_end, "vdd", "nsdm")
rect("psdm", p_start - 0.2, -0.3, p_end, pmos.height + 0.3)
rect("nwell", p_start - 1.0, TAP_Y[0] - 0.4, p_end + 0.3, pmos.height + 1.0)
lvt_cover(pmos)


def lying_pmos(x_right, y_top, width, length, drain, gate, source):
    x_left = x_right - width
    y_gate = y_top - SD - length
    rect("diff", x_left, y_gate - SD, x_right, y_top)
    rect("poly", x_left - 0.13, y_gate, x_right + GATE_REACH + 0.135, y_gate + length)
    gate_contact(x_right + GATE_REACH, y_gate + length / 2)
    stub(gate, x_right + GATE_REACH, y_gate + length / 2)

    # each column's stub rises at its own x, between the groups
    for k, (net, y) in enumerate(((source, y_top - SD / 2), (drain, y_gate - SD / 2))):
        licons = cuts(x_left, x_right, 0.17, 0.17, 0.06)
        for x in licons:
            square("licon", x, y, 0.17)
        rect("li", licons[0] - 0.165, y - 0.085, licons[-1] + 0.165, y + 0.085)
        for x in cuts(licons[0] - 0.085, licons[-1] + 0.085, 0.17, 0.19, 0):
            square("mcon", x, y, 0.17)
        rect("met1", x_left, y - 0.13, x_right, y + 0.13)
        x_via = x_right - 0.16 - 0.7 * k
        square("via1", x_via, y, 0.15)
        stub(net, x_via, y)
    return x_left, y_gate - SD


# balance devices of top1 and top2, lying under the tap strip with their stubs between the groups
# each is one finger, so its area and edge are those of the schematic
# the source goes to vs, not to top, because magic counts a diffusion twice when drain and source share a net
BALANCE_STEP = 2.0
balance_right = p_end + 1.0
balance_top = TAP_Y[0] - 0.75
balance_left, _ = lying_pmos(balance_right, balance_top, BALANCE_W, BALANCE_L, "top1", "vdd", "vs")
_, balance_bottom = lying_pmos(balance_right + BALANCE_STEP, balance_top - 1.4, BALANCE_W, BALANCE_L,
                               "top2", "vdd", "vs")
balance_right += BALANCE_STEP
rect("psdm", balance_left - 0.125, balance_bottom - 0.125, balance_right + 0.125, balance_top + 0.125)
rect("lvtn", balance_left - 0.2, balance_bottom - 0.2, balance_right + 0.2, balance_top + 0.2)
rect("nwell", balance_left - 0.5, balance_bottom - 0.5, balance_right + 0.8, TAP_Y[0] - 0.4)

# nmos group
n_start = p_end + 6.0
nmos = Row(n_start)

# switches
nmos.add(SAMPLE_N, 0.15, "vs", "ph0n", "vin", lvt=True, fingers=2)
nmos.add(HALF_N, 0.15, "vs", "ph1n", "top1", lvt=True, fingers=2)
nmos.add(HALF_N, 0.15, "vs", "ph2n", "top2", lvt=True, fingers=2)

# input pair, finger pairs in thue-morse order (abbabaab) around their own drain columns
# eight fingers a side, not the schematic's six, keep the pairs common-centroid with tail columns at both ends,
# so dip and dim get the same drain area
# the tail columns are strapped below the diffusion, because a stub on every column coupled dip and dim into the
# tail, which then rose at each reset and settled too slowly, leaving a kick on vs
pairs = "".join("AB"[bin(k).count("1") % 2] for k in range(PAIR_FINGERS))
order = "".join(side * 2 for side in pairs)
columns = []
for k in range(len(order) + 1):
    if k % 2 == 0:
        columns.append("tail")
    else:
        columns.append("dip" if pairs[k // 2] == "A" else "dim")
gates = ["vs" if side == "A" else "vdac" for side in order]
far = [k for k, side in enumerate(order) if side == "B"]
nmos.place(PAIR_W * 2, PAIR_L, columns, gates, far=far, lvt=True, strapped="tail")
nmos.x += 0.5

# hold devices, tail and bias, strobe, latch, output inverters, sr latch
nmos.add(HOLD_W, HOLD_L, "outp", "dip", "vss")
nmos.add(HOLD_W, HOLD_L, "outm", "dim", "vss")
nmos.add(TAIL_W, TAIL_L, "tail", "bias", "vss")
nmos.add(BDIO_W, BDIO_L, "bias", "bias", "vss")
nmos.add(DELAY_W, DELAY_L, "dly", "bias", "dmid")
nmos.add(DELAY_SWITCH_W, 0.15, "dmid", "clk", "vss")
nmos.add(INV_N, 0.15, "strobe", "dly", "vss")
nmos.add(INV_N, STROBE_BUFFER_L, "strobeb", "strobe", "vss")
nmos.add(LATCH_N_W, 0.15, "outp", "outm", "vss")
nmos.add(LATCH_N_W, 0.15, "outm", "outp", "vss")
nmos.add(INV_N, 0.15, "setb", "outp", "vss")
nmos.add(INV_N, 0.15, "resetb", "outm", "vss")
nmos.add(NAND_W, 0.15, "cmp", "setb", "set_mid")
nmos.add(NAND_W, 0.15, "set_mid", "cmpb", "vss")
nmos.add(NAND_W, 0.15, "cmpb", "resetb", "reset_mid")
nmos.add(NAND_W, 0.15, "reset_mid", "cmp", "vss")

# phase buffers
for phase, inverted, buffered, second_n, _, length in BUFFERS:
    nmos.add(INV_N, length, inverted, phase, "vss")
    nmos.add(second_n, length, buffered, inverted, "vss")
n_end = nmos.x

# taps and implant
tap_strip(n_start, n_end, "vss", "psdm")
rect("nsdm", n_start - 0.2, -0.3, n_end, nmos.height + 0.3)
lvt_cover(nmos)

# channel tracks, comparator inputs first
# vs sits beside vdac so that the pair's two gate stubs are equally short, and dip and dim sit last between vss
# shields and around the vss track, because a neighbour that moves during integration (dly falls then) couples
# into one side only and shifts the trip point
# top1 and top2 sit on their own vss shield, because strobeb ran 2.4 um below top1 over most of its length
# and its fall at the strobe coupled about 3 fF into the held network, which read as kickback on vs
row_top = max(pmos.height, nmos.height) + STRAP_GAP + STRAP_H + 1.5
net_order = sorted({net for net, _, _ in stubs} | {"top1", "top2"})
ports = ["vin", "vdac", "ph0", "ph1", "ph2", "clkc", "cmp", "vdd", "vss"]
net_order = ports + [net for net in net_order if net not in ports]
inputs = ["vin", "vdac", "vs"]
held = ["shield", "top1", "top2"]
shielded = ["shield", "dip", "vss", "dim", "shield"]

# the slow sampling switch gates get a shield or a quiet net on each side, because beside each other and beside
# ph1b and outp their wiring bent the edge that opens the switch and bowed the held value at ff_hot
# bias sits between vdd and a shield, outp and outm are kept apart, since their coupling counts twice against
# regeneration, and dly lies between shields, away from its own inverter's output
# tail lies between ph0b and vdd, both still while the comparator works, because beside strobeb and top it
# carried the latch's edges onto vs through the pair
middle = ["ph0", "ph1", "ph2", "clkc", "cmp", "shield", "ph0n", "shield", "ph0b", "tail", "vdd", "bias", "shield",
          "ph1b", "ph1n", "ph2b", "ph2n", "clk", "clkb", "cmpb", "set_mid", "setb", "reset_mid", "resetb", "dmid",
          "shield", "dly", "shield", "strobe", "strobeb", "top", "outp", "shield", "outm"]
middle += [net for net in net_order if net not in inputs + held + shielded + middle]
rows = inputs + middle + held + shielded
track_y = {net: row_top + k * TRACK_PITCH for k, net in enumerate(rows) if net != "shield"}
shield_y = [row_top + k * TRACK_PITCH for k, net in enumerate(rows) if net == "shield"]
channel_top = row_top + len(rows) * TRACK_PITCH

# cap array, c1 and c2 on a checkerboard inside a ring of dummies
GAP = 3.0
PITCH = UNIT_SIDE + GAP
LINE_W = 0.6
STRAP_W = 1.0
REACH = 4.0
array_x = 10.0

# comparator caps in strips under the array
# the integrating and delay caps sit between two of its middle lines, close to the pair, which keeps the dip,
# dim and dly tracks short, and the latch loads and the strobe cap sit right of the last line, so their drops cross
# neither top1 nor top2
CAP_SPACE = 2.0
middle_caps = [("dip", INTEGRATOR_SIDE), ("dim", INTEGRATOR_SIDE), ("dly", DELAY_SIDE)]
right_caps = [("strobeb", STROBE_SIDE), ("outp", LATCH_LOAD_SIDE), ("outm", LATCH_LOAD_SIDE)]
middle_width = sum(side for _, side in middle_caps) + CAP_SPACE * (len(middle_caps) - 1)
cap_strips = [
    (array_x + 2.5 * PITCH - GAP / 2 - middle_width / 2, middle_caps),
    (array_x + 5 * PITCH - GAP / 2 + 3.0, right_caps),
]
caps_y = channel_top + 1.5
caps_top = caps_y + max(side for _, caps in cap_strips for _, side in caps)
array_y = caps_top + 5.0
array_top = array_y + 6 * PITCH - GAP

# bottom plates, one band per column joined along the top, so no met3 lies under the lines
for column in range(6):
    x = array_x + column * PITCH
    left = x - (5.0 if column == 0 else 0.5)
    right = x + UNIT_SIDE + (5.0 if column == 5 else 0.5)
    rect("met3", left, array_y - 3.0, right, array_top + 3.0)
rect("met3", array_x - 5.0, array_top + 1.8, array_x + 6 * PITCH - GAP + 5.0, array_top + 3.0)


def contacts(x1, y1, x2, y2):
    rect("met4", x1, y1, x2, y2)
    if x2 - x1 > y2 - y1:
        for x in cuts(x1, x2, 0.2, 1.8, 0.3):
            square("via3", x, (y1 + y2) / 2, 0.2)
    else:
        for y in cuts(y1, y2, 0.2, 1.8, 0.3):
            square("via3", (x1 + x2) / 2, y, 0.2)


def gap_x(gap):
    return array_x + (gap + 1) * PITCH - GAP / 2


def unit_net(column, row):
    return "top1" if (column + row) % 2 == 0 else "top2"


def tie(x1, y1, x2, y2):
    rect("met4", x1, y1, x2, y2)
    for vx in cuts(x1, x2, 0.2, 0.8, 0.2):
        for vy in cuts(y1, y2, 0.2, 0.8, 0.2):
            square("via3", vx, vy, 0.2)


# magic counts met4 over the bottom plate as wiring even where capm lies between,
# so each unit is contacted by a short strap only, to keep that false load off top1 and top2
for column in range(6):
    for row in range(6):
        x = array_x + column * PITCH
        y = array_y + row * PITCH
        x_mid, y_mid = x + UNIT_SIDE / 2, y + UNIT_SIDE / 2
        rect("capm", x, y, x + UNIT_SIDE, y + UNIT_SIDE)
        if column in (0, 5) or row in (0, 5):
            # dummies short their plates to the bottom plate, so lvs drops them
            if row in (0, 5):
                contacts(x_mid - STRAP_W / 2, y, x_mid + STRAP_W / 2, y + UNIT_SIDE)
            else:
                contacts(x, y_mid - STRAP_W / 2, x + UNIT_SIDE, y_mid + STRAP_W / 2)
            if row == 0:
                tie(x, y - 1.6, x + UNIT_SIDE, y)
            elif row == 5:
                tie(x, y + UNIT_SIDE, x + UNIT_SIDE, y + UNIT_SIDE + 1.6)
            elif column == 0:
                tie(x - 1.6, y, x, y + UNIT_SIDE)
            else:
                tie(x + UNIT_SIDE, y, x + UNIT_SIDE + 1.6, y + UNIT_SIDE)
            continue
        net = unit_net(column, row)
        left_gap = column - 1
        if (left_gap % 2 == 0) == (net == "top1"):
            line = gap_x(left_gap)
            contacts(x, y_mid - STRAP_W / 2, x + REACH, y_mid + STRAP_W / 2)
            rect("met4", line, y_mid - STRAP_W / 2, x, y_mid + STRAP_W / 2)
        else:
            line = gap_x(column)
            contacts(x + UNIT_SIDE - REACH, y_mid - STRAP_W / 2, x + UNIT_SIDE, y_mid + STRAP_W / 2)
            rect("met4", x + UNIT_SIDE, y_mid - STRAP_W / 2, line, y_mid + STRAP_W / 2)

for gap in range(5):
    net = "top1" if gap % 2 == 0 else "top2"
    x = gap_x(gap)
    rect("met4", x - LINE_W / 2, track_y[net] - 0.2, x + LINE_W / 2, array_y + 5 * PITCH - GAP)
    drops.append((net, x))

# comparator caps, each strip on a plate joined to the top shield
plates = []
for x, caps in cap_strips:
    width = sum(side for _, side in caps) + CAP_SPACE * (len(caps) - 1)
    plates.append((x - 1.0, x + width + 1.0))
    rect("met3", x - 1.0, shield_y[-1] - TRACK_W / 2, x + width + 1.0, caps_top + 1.0)
    for net, side in caps:
        rect("capm", x, caps_y, x + side, caps_y + side)
        line = x + side / 2
        contacts(line - 0.5, caps_y, line + 0.5, caps_y + side)
        rect("met4", line - 0.5, track_y[net] - 0.2, line + 0.5, caps_y)
        drops.append((net, line))
        x += side + CAP_SPACE

# vs cap under the nmos group, so its drop crosses only vin and vdac on the way to the vs track
VS_CAP_X = n_start + 6.5
vs_cap_top = TAP_Y[0] - 3.0
vs_cap_bottom = vs_cap_top - UNIT_SIDE
rect("met3", VS_CAP_X - 1.0, vs_cap_bottom - 1.0, VS_CAP_X + UNIT_SIDE + 3.0, vs_cap_top + 1.0)
rect("capm", VS_CAP_X, vs_cap_bottom, VS_CAP_X + UNIT_SIDE, vs_cap_top)
line = VS_CAP_X + UNIT_SIDE / 2
contacts(line - 0.5, vs_cap_bottom, line + 0.5, vs_cap_top)
rect("met4", line - 0.5, vs_cap_top, line + 0.5, track_y["vs"] + 0.2)
drops.append(("vs", line))
x = VS_CAP_X + UNIT_SIDE + 1.3
tie(x, vs_cap_bottom, x + 1.2, vs_cap_top)
rect("met4", x, vs_cap_top, x + 1.2, track_y["vss"] + 0.2)
drops.append(("vss", x + 0.6))

# bottom plates to vss
x = array_x - 3.5
tie(x, array_y, x + 1.2, array_y + 6 * PITCH - GAP)
rect("met4", x, track_y["vss"] - 0.2, x + 1.2, array_y)
drops.append(("vss", x + 0.6))

# stubs up to the channel
for net, x, y in stubs:
    taps = [track_y[net]] + (shield_y if net == "vss" else [])
    rect("met2", x - STUB_W / 2, y - 0.16, x + STUB_W / 2, max(taps) + 0.185)
    for y_track in taps:
        square("via2", x, y_track, 0.2)
for net, x in drops:
    square("via3", x, track_y[net], 0.2)


def track_span(net):
    xs = [x for name, x, _ in stubs if name == net] + [x for name, x in drops if name == net]
    return min(xs) - 0.6, max(xs) + 0.6


for net in net_order:
    x1, x2 = track_span(net)
    y = track_y[net]
    rect("met3", x1, y - TRACK_W / 2, x2, y + TRACK_W / 2)

# vss shields
spans = [track_span(net) for net in ("dip", "dim", "vss")] + plates
for y in shield_y:
    rect("met3", min(a for a, _ in spans), y - TRACK_W / 2, max(b for _, b in spans), y + TRACK_W / 2)

# labels
for net in net_order:
    if net.endswith("_mid"):
        continue
    xs = [x for name, x, _ in stubs if name == net] + [x for name, x in drops if name == net]
    x, y = min(xs) - 0.4, track_y[net]
    if net in ports:
        rect("met3_pin", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    top.shapes(layer_index["met3_label"]).insert(db.Text(net, db.Trans(nm(x), nm(y))))

output = sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds"
os.makedirs(os.path.dirname(output), exist_ok=True)
layout.write(output)
