#!/usr/bin/env python3
"""Layout of the drawn core of aalwaveletfilter, replica_bias and replica_cell, for SKY130."""

import argparse
import pathlib

import gdstk

GRID = 0.005
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20),
    "lvtn": (125, 44), "boundary": (235, 4),
}
LABEL_MET2 = (69, 5)
LABEL_MET1 = (68, 5)

# Device sizes, (w, l) in um, that must equal the schematics. Keys are the
# schematic instance names without their index. A device drawn in halves or
# fingers divides w where it is placed, so that netgen's parallel merge gives
# back these values.
SIZES = {
    # replica_cell
    "xa": (0.42, 18.75), "xb": (0.42, 18.75), "xc": (0.42, 18.75), "xd": (0.42, 18.75),
    "xm2": (50, 20),
    "xm3": (5, 20),
    "xcf": (168, 20),
    "xm4": (4, 4),
    "xm5": (20, 20),
    "xm6": (1, 4),
    "xcg": (2, 4),
    "xk": (40, 20), "xs": (40, 20),
    # replica_bias
    "xmaster": (2, 20), "xtarget": (2, 20),
    "xvcm": (0.42, 20),
    "xvcm_sink": (3, 20),
    "xshift_diode": (1, 4),
    "xshift_source": (10, 4),
    "xr1_source": (5, 20), "xr1_diode": (5, 20), "xr1_sink": (2, 20),
    "xshift_sink": (2, 20),
    "xfollower": (0.5, 20),
    "xlimit": (20, 20), "xreset_limit": (20, 20), "xvbp_assist_limit": (20, 20),
    "xtarget_switch": (0.42, 4), "xreset": (0.42, 4), "xstart_pull": (0.42, 4),
    "xclamp": (0.42, 4),
    "xstart_copy": (0.5, 20),
    "xstart_reference": (1, 20), "xstart_load": (1, 20),
    "xstart_invert": (0.42, 2),
    "xvbp": (20, 20), "xvbp_copy": (20, 20),
    "xvbp_sink": (0.8, 20),
    "xvbp_ready": (0.56, 20),
    "xvbp_wake": (0.42, 2),
    "xvbp_wake_load": (1, 20),
    "xvbp_assist": (1, 1),
    "xvbnc_source": (10, 20),
    "xvbnc_upper": (1, 20),
    "xvbnc_lower": (10, 1), "xvbnc_copy_lower": (10, 1),
    "xvbnc_reference": (2.5, 20),
    "xvbnc_copy": (1, 20),
    "xvbnc_wake": (1, 1),
    "xvbnc_wake_load": (10, 20),
    "xvbnc_assist": (1, 1),
    "xvbnc_assist_limit": (40, 4),
    "xvbcm": (2, 20),
    "xvbcm_sink": (1, 20),
    "xvbcm_copy": (2, 20),
    "xvbcm_ready": (0.5, 20),
    "xvbcm_wake": (0.42, 2),
    "xvbcm_wake_load": (1, 20),
    "xvbcm_assist": (1, 1),
    "xvbcm_assist_limit": (20, 20),
}

# series segments of one string
SEGMENTS = {"xa": 12, "xm3": 10, "xmaster": 4, "xvcm": 14, "xstart_copy": 10}

# MIM sides and the res_high_po strips of R1 (bodies are not compared)
MIM_SIDES = {"xcompensation_low": 148, "xcompensation_high": 105, "xvtune_hold": 32}
R1_STRIP_LENGTH = 125.5

# channel tracks (met1) and spines (met2)
PITCH = 0.8
HALF = 0.16

# MOS strings
END = 0.29
GAP = 0.42
BAR = 0.45
DIFF_Y = 0.94
ITEM_GAP = 1.5
GROUP_GAP = 2.5
TAP_LEAD = 1.2

# past this width, taps above and below no longer keep the middle of a
# diffusion within 15 um of a tap, so tap columns stand between the devices
COLUMN_WIDTH = 26
COLUMN_GAP = 0.58

# res_high_po strips
HEAD = 2.08
STRIP_W = 0.35
STRIP_PITCH = 0.8
RES_Y = 1.3


def snap(value):
    return round(value / GRID) * GRID


class Canvas:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        layer_number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                      layer=layer_number, datatype=datatype))

    def square(self, layer, x, y, half_x, half_y=None):
        half_y = half_x if half_y is None else half_y
        x, y = snap(x), snap(y)
        self.box(layer, x - half_x, y - half_y, x + half_x, y + half_y)

    def label(self, text, x, y, layer=LABEL_MET2):
        layer_number, texttype = layer
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer_number,
                                  texttype=texttype))

    def li_to_met2(self, x, y):
        self.square("mcon", x, y, 0.085)
        self.square("met1", x, y, HALF)
        self.square("via1", x, y, 0.075)
        self.square("met2", x, y, 0.13, HALF)

    def met3_to_met2(self, x, y):
        self.square("via2", x, y, 0.1)
        self.square("met2", x, y, HALF, 0.185)


def chain(first, last, gates):
    return [first] + [None] * (gates - 1) + [last]


def fingers(outer, inner, gates):
    return [outer if index % 2 == 0 else inner for index in range(gates + 1)]


# device drawing; each returns (width, pins) with pins as (x, y, net)

class Mos:
    def __init__(self, device, w, l, nodes, gate):
        self.device, self.w, self.l, self.nodes, self.gate = device, w, l, nodes, gate
        self.kind = "n" if device == "nfet" else "p"
        self.height = w + BAR + 0.4

    def nets(self):
        return {net for net in self.nodes if net} | {self.gate}

    def width(self):
        return 2 * END + len(self.nodes[1:]) * self.l + (len(self.nodes) - 2) * GAP

    def draw(self, canvas, x, y):
        w, l = self.w, self.l
        gates = len(self.nodes) - 1
        length = self.width()
        canvas.box("diff", x, y, x + length, y + w)
        if self.device == "pfet_lvt":
            canvas.box("lvtn", x - 0.3, y - 0.3, x + length + 0.3, y + w + 0.3)

        gate_x = [x + END + index * (l + GAP) for index in range(gates)]
        for gx in gate_x:
            canvas.box("poly", gx, y - 0.2, gx + l, y + w + BAR)
        canvas.box("poly", gate_x[0], y + w + BAR, gate_x[-1] + l, y + w + BAR + 0.4)

        pins = []
        cx = gate_x[gates // 2] + l / 2
        cy = y + w + BAR + 0.2
        canvas.square("licon", cx, cy, 0.085)
        canvas.square("npc", cx, cy, 0.185)
        canvas.square("li", cx, cy, 0.165, 0.125)
        canvas.li_to_met2(cx, cy)
        pins.append((cx, cy, self.gate))

        count = max(1, int((w - 0.29) / 0.34 + 1e-9) + 1)
        span = 0.34 * count - 0.17
        bottom = snap(y + (w - span) / 2)
        for index, net in enumerate(self.nodes):
            if net is None:
                continue
            if index == 0:
                nx = x + END / 2
            elif index == gates:
                nx = gate_x[-1] + l + END / 2
            else:
                nx = gate_x[index] - GAP / 2
            for row in range(count):
                canvas.box("licon", nx - 0.085, bottom + 0.34 * row,
                           nx + 0.085, bottom + 0.34 * row + 0.17)
            canvas.box("li", nx - 0.085, bottom - 0.08, nx + 0.085, bottom + span + 0.08)
            top = snap(bottom + span - 0.085)
            canvas.li_to_met2(nx, top)
            pins.append((nx, top, net))
        return length, pins


class Resistor:
    """res_high_po strips in meanders; a group is (start, end), or None for a dummy strip."""

    def __init__(self, groups, strips, length, dummy_net):
        self.groups, self.strips, self.length, self.dummy_net = groups, strips, length, dummy_net
        self.kind = "r"
        self.height = RES_Y - DIFF_Y + 2 * HEAD + length + 0.5

    def nets(self):
        found = {self.dummy_net}
        for group in self.groups:
            if group:
                found |= set(group)
        return found

    def strip_count(self):
        return sum(self.strips if group else 1 for group in self.groups)

    def width(self):
        return (self.strip_count() - 1) * STRIP_PITCH + STRIP_W

    def draw(self, canvas, x, base):
        y = base + RES_Y
        top = y + 2 * HEAD + self.length
        pins = []
        strip = 0
        for group in self.groups:
            count = self.strips if group else 1
            first = strip
            for index in range(count):
                sx = x + (strip + index) * STRIP_PITCH
                canvas.box("poly", sx, y, sx + STRIP_W, top)
                canvas.box("polyres", sx, y + HEAD, sx + STRIP_W, top - HEAD)
                canvas.box("licon", sx + 0.08, y + 0.08, sx + 0.27, y + HEAD)
                canvas.box("licon", sx + 0.08, top - HEAD, sx + 0.27, top - 0.08)
                canvas.box("li", sx, y, sx + STRIP_W, y + HEAD + 0.08)
                canvas.box("li", sx, top - HEAD - 0.08, sx + STRIP_W, top)
                if index < count - 1:
                    next_x = sx + STRIP_PITCH
                    if index % 2 == 0:
                        canvas.box("li", sx, y, next_x + STRIP_W, y + 0.5)
                    else:
                        canvas.box("li", sx, top - 0.5, next_x + STRIP_W, top)
            strip += count
            first_x = x + first * STRIP_PITCH + STRIP_W / 2
            last_x = x + (strip - 1) * STRIP_PITCH + STRIP_W / 2
            pin_y = top - 0.4
            if group:
                canvas.li_to_met2(first_x, pin_y)
                canvas.li_to_met2(last_x, pin_y)
                pins += [(first_x, pin_y, group[0]), (last_x, pin_y, group[1])]
            else:
                # dummy strip: bottom head runs down to the substrate tap
                canvas.box("li", first_x - STRIP_W / 2, base, first_x + STRIP_W / 2, y + 0.5)
                canvas.li_to_met2(first_x, pin_y)
                pins.append((first_x, pin_y, self.dummy_net))

        right = x + self.width()
        canvas.box("npc", x - 0.095, y - 0.095, right + 0.095, top + 0.095)
        canvas.box("rpm", x - 0.2, y - 0.2, right + 0.2, top + 0.2)
        canvas.box("psdm", x - 0.3, base + 0.5, right + 0.3, top + 0.3)
        return self.width(), pins


class Mim:
    def __init__(self, side, top_net, bottom_net):
        self.side, self.top_net, self.bottom_net = side, top_net, bottom_net
        self.kind = "r"
        self.height = side + 3.9

    def nets(self):
        return {self.top_net, self.bottom_net}

    def width(self):
        return self.side + 0.4

    def draw(self, canvas, x, base):
        s = self.side
        y = base + 1.0
        canvas.box("met3", x, y, x + s + 0.4, y + s + 1.2)
        canvas.box("capm", x + 0.2, y + 0.2, x + 0.2 + s, y + 0.2 + s)
        canvas.box("met4", x + 0.35, y + 0.35, x + s + 0.05, y + s + 0.05)
        steps = int((s - 0.8) / 2.0)
        offset = (s - steps * 2.0) / 2
        for column in range(steps + 1):
            for row in range(steps + 1):
                canvas.square("via3", x + 0.2 + offset + 2.0 * column,
                              y + 0.2 + offset + 2.0 * row, 0.1)

        xc = x + 0.2 + s / 2
        island = y + s + 2.7
        canvas.box("met4", xc - 0.3, y + s, xc + 0.3, island + 1.2)
        canvas.box("met3", xc - 0.3, island, xc + 0.3, island + 1.2)
        canvas.square("via3", xc, island + 0.9, 0.1)
        canvas.met3_to_met2(xc, island + 0.3)
        canvas.met3_to_met2(x + 1.0, y + s + 0.8)
        pins = [(xc, island + 0.3, self.top_net), (x + 1.0, y + s + 0.8, self.bottom_net)]
        return self.width(), pins


# rows, channels and spines

def draw_group(canvas, x, base, body, items):
    kind = items[0].kind
    start = x
    x += TAP_LEAD
    pins = []
    spans = []
    for item in items:
        if kind != "r":
            width, item_pins = item.draw(canvas, x, base + DIFF_Y)
        else:
            width, item_pins = item.draw(canvas, x, base)
        pins += item_pins
        spans.append((x, x + width))
        x += width + ITEM_GAP
    end = x - ITEM_GAP
    widest = max(item.w for item in items) if kind != "r" else 0
    columns = widest > COLUMN_WIDTH
    if columns:
        end += ITEM_GAP

    tap_implant, diff_implant = ("nsdm", "psdm") if kind == "p" else ("psdm", "nsdm")
    draw_tap(canvas, start, end, base, tap_implant)
    canvas.li_to_met2(start + 0.3, base + 0.17)
    pins.append((start + 0.3, base + 0.17, body))

    height = max(item.height for item in items) + DIFF_Y
    well_top = base
    if kind != "r":
        implant_top = base + DIFF_Y + widest + 0.3
        if columns:
            for x0, x1 in spans:
                canvas.box(diff_implant, x0 - COLUMN_GAP / 2, base + 0.64,
                           x1 + COLUMN_GAP / 2, implant_top)
        else:
            canvas.box(diff_implant, start + TAP_LEAD - 0.3, base + 0.64, end + 0.3, implant_top)
        well_top = base + DIFF_Y + widest + 0.4
        # wide devices get a second tap above their gate contacts, to keep
        # every diffusion within 15 um of a tap (LU.2, LU.3)
        if widest > 12:
            top_tap = base + DIFF_Y + widest + BAR + 1.0
            draw_tap(canvas, start, end, top_tap, tap_implant)
            canvas.box("li", start + 0.6, base, start + 0.8, top_tap + 0.34)
            well_top = top_tap + 0.74
            height = max(height, top_tap + 0.34 - base)
        if columns:
            edges = [x0 - COLUMN_GAP - 0.34 for x0, x1 in spans] + [spans[-1][1] + COLUMN_GAP]
            for index, left in enumerate(edges):
                low = start - 0.3 if index == 0 else left - COLUMN_GAP / 2
                high = end + 0.3 if index == len(edges) - 1 else left + 0.34 + COLUMN_GAP / 2
                draw_column(canvas, left, base, top_tap, tap_implant, low, high)
    if kind == "p":
        canvas.box("nwell", start - 0.4, base - 0.4, end + 0.4, well_top)
    return end, pins, height


def draw_column(canvas, left, bottom, top, implant, implant_left, implant_right):
    canvas.box("tap", left, bottom, left + 0.34, top + 0.34)
    canvas.box("li", left, bottom, left + 0.34, top + 0.34)
    canvas.box(implant, implant_left, bottom + 0.64, implant_right, top - 0.3)
    for index in range(int((top - bottom - 0.8) / 1.0)):
        canvas.square("licon", left + 0.17, bottom + 0.9 + index * 1.0, 0.085)


def draw_tap(canvas, start, end, y, implant):
    canvas.box("tap", start, y, end, y + 0.34)
    canvas.box("li", start, y, end, y + 0.34)
    canvas.box(implant, start - 0.3, y - 0.3, end + 0.3, y + 0.64)
    for index in range(int((end - start - 0.55) / 1.0) + 1):
        canvas.square("licon", start + 0.25 + index * 1.0, y + 0.17, 0.085)


def draw_rows(canvas, rows, ports, min_tracks=0):
    row_nets = [set().union(*(item.nets() | {body} for body, items in row for item in items))
                for row in rows]
    seen = {}
    for nets in row_nets:
        for net in nets:
            seen[net] = seen.get(net, 0) + 1
    spine_nets = sorted({net for net, count in seen.items() if count > 1} | set(ports))
    spine_x = {net: 0.4 + index * PITCH for index, net in enumerate(spine_nets)}
    left = 0.4 + len(spine_nets) * PITCH + 2.0

    spans = {}
    base = 0.6
    right = left
    for row in rows:
        x = left
        pins = []
        height = 0
        for body, items in row:
            end, group_pins, group_height = draw_group(canvas, x, base, body, items)
            pins += group_pins
            height = max(height, group_height)
            x = end + GROUP_GAP
        right = max(right, x - GROUP_GAP)

        order = []
        for px, py, net in sorted(pins):
            if net not in order:
                order.append(net)
        channel = base + height + 0.6
        track_y = {net: channel + HALF + index * PITCH for index, net in enumerate(order)}
        for px, py, net in pins:
            ty = track_y[net]
            canvas.box("met2", px - 0.13, py - HALF, px + 0.13, ty + HALF)
            canvas.square("via1", px, ty, 0.075)
        for net in order:
            xs = [px for px, py, pin_net in pins if pin_net == net]
            ty = track_y[net]
            if net in spine_x:
                xs.append(spine_x[net])
                canvas.square("via1", spine_x[net], ty, 0.075)
                spans.setdefault(net, []).append(ty)
            canvas.box("met1", min(xs) - HALF, ty - HALF, max(xs) + HALF, ty + HALF)
            # A row's own nets keep their schematic names in the extraction too,
            # so that the benches' nodesets reach them.
            if net not in spine_x:
                canvas.label(net, min(xs), ty, LABEL_MET1)
        base = channel + max(len(order), min_tracks) * PITCH + 0.8

    for net in spine_nets:
        sx = spine_x[net]
        ys = spans.get(net, [base - 2.0])
        low, high = min(ys), max(ys)
        if high - low < 2.0:
            high = low + 2.0
        canvas.box("met2", sx - HALF, low - HALF, sx + HALF, high + HALF)
        canvas.label(net, sx, (low + high) / 2)

    canvas.box("boundary", 0, 0, right + 1.0, base)
    return right + 1.0, base


def sized(device, key, nodes, gate, parts=1):
    w, l = SIZES[key]
    return Mos(device, w / parts, l, nodes, gate)


def nfet(key, nodes, gate, parts=1):
    return sized("nfet", key, nodes, gate, parts)


def pfet(key, nodes, gate, parts=1):
    return sized("pfet", key, nodes, gate, parts)


def pfet_lvt(key, nodes, gate, parts=1):
    return sized("pfet_lvt", key, nodes, gate, parts)


def halves(device, key, nodes, gate):
    """One device as two of half the width with every node contacted, so that
    netgen merges them again; keeps wide devices within 15 um of a tap."""
    return [sized(device, key, nodes, gate, 2), sized(device, key, nodes, gate, 2)]


# replica_bias

def replica_bias():
    units = SEGMENTS["xmaster"]
    master = nfet("xmaster", chain("vss", "vbn", units), "vbn")
    target_fixed = nfet("xtarget", chain("vss", "replica_outp", units), "vbn")
    target_switched = nfet("xtarget", chain("vss", "target_switched", units), "vbn")
    dummy = nfet("xmaster", ["vss"] * (units + 1), "vss")

    # 9 x 5 array in point symmetry about the fixed target in the centre: the
    # rest of the fixed target next to it, the switched units around those,
    # then the 20 master units and dummies at the corners. Fixed and switched
    # counts are both odd, so one switched unit and one dummy take a mirrored
    # pair of places; this leaves the switched centroid 0.1 of a column off.
    rows_count, columns = 9, 5
    middle = (rows_count // 2, columns // 2)
    places = sorted(((r, c) for r in range(rows_count) for c in range(columns)
                     if (r, c) < middle),
                    key=lambda rc: ((rc[1] - middle[1]) ** 2 * 25 + (rc[0] - middle[0]) ** 2, rc))
    mirror = lambda rc: (2 * middle[0] - rc[0], 2 * middle[1] - rc[1])
    order = ["fixed"] * 2 + ["switched"] * 7 + ["split"] + ["master"] * 10 + ["dummy"] * 2
    kinds = {"fixed": target_fixed, "switched": target_switched, "master": master,
             "dummy": dummy}
    array = [[None] * columns for _ in range(rows_count)]
    array[middle[0]][middle[1]] = target_fixed
    for place, kind in zip(places, order):
        other = mirror(place)
        if kind == "split":
            array[place[0]][place[1]] = target_switched
            array[other[0]][other[1]] = dummy
        else:
            array[place[0]][place[1]] = array[other[0]][other[1]] = kinds[kind]

    # R1 in halves of ten strips, common centroid A to H and back between dummies
    ends = ["r1_top"] + [f"r1_{unit}" for unit in range(1, 8)] + ["r1_bottom"]
    middles = [f"r1_{letter}" for letter in "abcdefgh"]
    first = [(ends[unit], middles[unit]) for unit in range(8)]
    second = [(middles[unit], ends[unit + 1]) for unit in reversed(range(8))]
    r1 = Resistor([None] + first + second + [None], strips=10, length=R1_STRIP_LENGTH,
                  dummy_net="vss")
    mims = [Mim(MIM_SIDES["xcompensation_low"], "replica_outp", "vss"),
            Mim(MIM_SIDES["xcompensation_high"], "replica_outp", "vdd"),
            Mim(MIM_SIDES["xvtune_hold"], "vtune_m", "vdd")]

    # R1 current: the diode's five pairs in a row between two rows of five
    # mirror pairs, and its five master units in a row under the master array
    r1_source_units = ["vdd", None, "r1_top", None] * 2 + ["vdd", None, "r1_top"]
    r1_diode_units = ["vdd", None, "r1_gate", None] * 2 + ["vdd", None, "r1_gate"]
    r1_sink = nfet("xr1_sink", chain("vss", "r1_gate", units), "vbn")

    rows = [
        [("vss", [r1] + mims),
         ("vss", [
             nfet("xlimit", ["limit", "vss"], "vbn"),
             nfet("xreset_limit", ["reset_mid", "vss"], "vbn"),
             nfet("xvbp_assist_limit", ["vbp_assist", "vss"], "vbn"),
             nfet("xvbcm_assist_limit", ["vbcm_assist", "vss"], "vbn"),
         ]),
         ("vcm", [pfet_lvt("xshift_diode", ["shift", "vcm"], "shift")]),
         ("r1_bottom", [pfet_lvt("xshift_source", fingers("r1_bottom", "vss", 3), "shift")])],
    ]
    rows += [[("vss", array[row])] for row in range(rows_count)]
    rows += [[("vss", [r1_sink] * 5)]]
    rows += [
        [("vss", [
            nfet("xvbp_sink", ["vss", None, "vbp", None, "vss", None, "vbp", None, "vss", None,
                               "vbp"], "vbn"),
            nfet("xvbnc_upper", ["vbnc_mid", None, "vbnc", None, "vbnc_mid", None, "vbnc", None,
                                 "vbnc_mid", None, "vbnc"], "vbnc"),
            nfet("xvbnc_lower", fingers("vss", "vbnc_mid", 5), "vbnc_mid"),
            nfet("xvbnc_copy_lower", ["vss", "vbnc_copy_mid"], "vbnc_copy_mid"),
        ])],
        [("vss", [
            nfet("xvcm_sink", chain("vss", "vcm", 2), "vbn"),
            nfet("xshift_sink", chain("vss", "shift", 2), "vbn"),
            nfet("xstart_reference", chain("vss", "start_sense", 2), "vbn"),
            nfet("xstart_load", chain("vss", "start", 2), "vbn"),
            nfet("xvbp_ready", chain("vss", "vbp_ready", 2), "vbn"),
            nfet("xvbp_wake_load", chain("vss", "vbp_wake", 2), "vbn"),
            nfet("xvbnc_copy", chain("vbnc_copy_mid", "vbnc_low", 2), "vbnc"),
            nfet("xvbcm_sink", chain("vss", "vbcm", 2), "vbn"),
            nfet("xvbcm_ready", chain("vss", "vbcm_ready", 2), "vbn"),
            nfet("xvbcm_wake_load", chain("vss", "vbcm_wake", 2), "vbn"),
            nfet("xtarget_switch", ["replica_outp", "target_switched"], "range"),
            nfet("xreset", ["replica_outp", "reset_mid"], "vbp_assist"),
            nfet("xstart_pull", ["replica_outp", "reset_mid"], "start"),
            nfet("xclamp", ["vdd", "replica_outp"], "limit"),
            nfet("xvbp_assist", ["vbp", "vbp_assist"], "vbp_wake"),
            nfet("xvbnc_wake", ["vbnc_wake", "vss"], "vbnc_low"),
            nfet("xvbcm_assist", ["vbcm", "vbcm_assist"], "vbcm_wake"),
        ])],
        [("vdd", [
            pfet_lvt("xvcm", chain("vdd", "vcm", SEGMENTS["xvcm"]), "vcm"),
            pfet("xfollower", ["vtune_m", "limit"], "replica_outp"),
            pfet("xstart_invert", ["start", "vdd"], "start_sense"),
            pfet("xvbp_wake", ["vbp_wake", "vdd"], "vbp_ready"),
            pfet("xvbnc_assist", ["vbnc_assist", "vdd"], "vbnc_wake"),
            pfet("xvbcm", ["vbcm", "vdd"], "vbcm"),
            pfet("xvbcm_copy", ["vbcm_ready", "vdd"], "vbcm"),
            pfet("xvbcm_wake", ["vbcm_wake", "vdd"], "vbcm_ready"),
            pfet("xvbnc_reference", ["vbnc_low", "vdd"], "vbp"),
            pfet("xvbnc_wake_load", ["vbnc_wake", "vdd"], "vbp"),
        ])],
        [("vdd", [
            pfet("xstart_copy", chain("vdd", "start_sense", SEGMENTS["xstart_copy"]),
                 "replica_outp"),
            pfet("xvbp", ["vdd", None, "vbp", None, "vdd", None, "vbp", None, "vdd", None, "vbp"],
                 "vbp"),
        ])],
        [("vdd", [
            pfet("xvbp_copy", chain("vdd", "vbp_ready", 2), "vbp"),
            pfet("xvbnc_source", fingers("vdd", "vbnc", 5), "vbp"),
            pfet("xvbnc_assist_limit", ["vbnc", "vbnc_assist", "vbnc"], "vbp", parts=2),
        ])],
        [("vdd", [pfet("xr1_source", r1_source_units, "r1_gate")])],
        [("vdd", [pfet("xr1_diode", r1_diode_units, "r1_gate")])],
        [("vdd", [pfet("xr1_source", r1_source_units, "r1_gate")])],
    ]
    ports = ["vbn", "r1_top", "r1_bottom", "replica_outp", "replica_outn", "range", "vtune_m",
             "vc", "vcm", "vbp", "vbnc", "vbcm", "vdd", "vss"]
    return rows, ports


# replica_cell

def replica_cell():
    segments = SEGMENTS["xa"]

    # one whole string to a row, 24 rows between dummies. The p side (A and C)
    # and the n side (B and D) have the same sum of row positions, so a linear
    # gradient across the stack moves both sides alike
    strings = []
    for kind in "ababababbbacdbaaabababab":
        gate = "inp" if kind in "ad" else "inn"
        drain = "p" if kind in "ac" else "n"
        strings.append(pfet_lvt(f"x{kind}", chain("vdd", drain, segments), gate))
    dummy = pfet_lvt("xa", ["vdd"] * (segments + 1), "vdd")
    stack = [dummy] + strings + [dummy]

    # output sinks and cascodes of both sides in common centroid
    sink_p = halves("nfet", "xs", ["vss", "sp_1", "sp_2", "sp_3", "kp"], "vcmfb")
    sink_n = halves("nfet", "xs", ["vss", "sn_1", "sn_2", "sn_3", "kn"], "vcmfb")
    cascode_p = halves("nfet", "xk", ["kp", "kp_1", "kp_2", "kp_3", "outp"], "vbnc")
    cascode_n = halves("nfet", "xk", ["kn", "kn_1", "kn_2", "kn_3", "outn"], "vbnc")

    # M2, six devices on each side in mirror order around a dummy. Each is drawn
    # whole, because two halves in parallel sit about 1 mV off the cells' single
    # device and give a 2.5 % higher gm ratio
    m2_dummy = pfet("xm2", ["vdd", "vdd"], "vdd")
    m2_row = [pfet("xm2", [side, f"h{side}"], "vc") if side != "-" else m2_dummy
              for side in "pnnppn-nppnnp"]

    # M2 sinks, six strings on each side, each in halves with the middle node
    # contacted; the halves sit in common centroid over eight rows
    middle = SEGMENTS["xm3"] // 2
    m3 = {}
    for side in "pn":
        for copy in range(1, 7):
            name = f"{side}{copy}"
            inner = f"m3{name}_{middle}"
            m3[name] = (nfet("xm3", chain("vss", inner, middle), "vbn"),
                        nfet("xm3", chain(inner, f"h{side}", middle), "vbn"))
    second_stages = [
        nfet("xm6", ["gp", "vss"], "hp"),
        nfet("xcg", ["vss", "vss"], "gp"),
        nfet("xcg", ["vss", "vss"], "gn"),
        nfet("xm6", ["gn", "vss"], "hn"),
    ]
    triples = [("p1", "n1", "p2"), ("n2", "p3", "n3"), ("n4", "p4", "n5"), ("p5", "n6", "p6")]
    lower_halves = [[m3[name][0] for name in triple] for triple in triples]
    upper_halves = [[m3[name][1] for name in reversed(triple)] for triple in reversed(triples)]
    upper_halves[-1] += second_stages
    m3_rows = [[("vss", items)] for items in lower_halves + upper_halves]

    rows = [
        [("vss", [sink_p[0], sink_n[0], sink_n[1], sink_p[1]])],
        [("vss", [cascode_p[0], cascode_n[0], cascode_n[1], cascode_p[1]])],
    ]
    rows += m3_rows
    # Each compensation capacitor is drawn as four devices of w = 42 um, so that
    # tap columns stand between them and the row stays within the strings'
    # width. The second-stage loads sit in groups of their own, because the
    # taps of the tall capacitor group would be too far from them.
    quarters = {side: [pfet("xcf", [side, side], f"h{side}", parts=4) for _ in range(4)]
                for side in "pn"}
    rows += [
        [("vdd", [pfet("xm5", chain("vddr", "gp", 2), "vbp"), pfet("xm4", ["outn", "p"], "gp")]),
         ("vdd", quarters["p"] + quarters["n"]),
         ("vdd", [pfet("xm4", ["outp", "n"], "gn"), pfet("xm5", chain("vddr", "gn", 2), "vbp")])],
        [("vdd", m2_row)],
    ]
    # every row of the stack gets four tracks, so the strings sit at one pitch
    rows += [[("vdd", [string])] for string in stack]
    ports = ["inp", "inn", "outp", "outn", "vc", "vbp", "vbn", "vbnc", "vcmfb", "vdd", "vddr",
             "vss"]
    return rows, ports


def build(name, rows, ports, out_dir, min_tracks=0):
    canvas = Canvas(name)
    width, height = draw_rows(canvas, rows, ports, min_tracks)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(canvas.cell)
    path = out_dir / f"{name}.gds"
    library.write_gds(path)
    print(f"{path}: {width:.1f} x {height:.1f} um, {width * height:.0f} um2")
    return canvas.cell


# overview picture: wells, diffusion, poly, resistors and the MIM plates
PICTURE = [("nwell", "#d8ecd0"), ("diff", "#3c9c3c"), ("tap", "#8fd18f"), ("rpm", "#f3d2e6"),
           ("poly", "#c0392b"), ("met2", "#2e6fd0"), ("met1", "#5aa0e8"), ("capm", "#e0a030")]


def draw_picture(cells, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    figure, axes = plt.subplots(1, len(cells), figsize=(4.2 * len(cells), 4.2), dpi=110)
    for axis, cell in zip(figure.axes, cells):
        for layer, colour in PICTURE:
            layer_number, datatype = LAYERS[layer]
            shapes = [polygon.points for polygon in cell.polygons
                      if (polygon.layer, polygon.datatype) == (layer_number, datatype)]
            axis.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none",
                                               alpha=0.45 if layer in ("met1", "met2") else 1.0))
        (x0, y0), (x1, y1) = cell.bounding_box()
        axis.set_xlim(x0, x1)
        axis.set_ylim(y0, y1)
        axis.set_aspect("equal")
        axis.set_title(f"{cell.name}, {x1 - x0:.0f} x {y1 - y0:.0f} um", fontsize=9)
        axis.tick_params(labelsize=7)
    figure.tight_layout()
    figure.savefig(path, bbox_inches="tight")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds", help="folder for the GDS files")
    parser.add_argument("--picture", help="also draw an overview PNG to this path")
    args = parser.parse_args()
    out_dir = pathlib.Path(args.out)
    out_dir.mkdir(parents=True, exist_ok=True)
    cells = [build("replica_bias", *replica_bias(), out_dir),
             build("replica_cell", *replica_cell(), out_dir, min_tracks=4)]
    if args.picture:
        draw_picture(cells, args.picture)


if __name__ == "__main__":
    main()
