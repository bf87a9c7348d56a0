#!/usr/bin/env python3
import math
import sys
from pathlib import Path

import gdstk

ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2), METAL4: (50, 2)}

GRID = 0.005
PITCH = 0.6
LENGTH = 0.13

# lower half of a top-row tile; the upper half is its mirror about HALF, and the bottom row is the
# top row turned by 180 degrees about the centre of the array
VSS_RAIL = (0.0, 0.40)
PTAP = (0.0, 0.33)
PTAP_PSD = (0.0, 0.36)
N_BOT, N_TOP = 0.55, 3.25
GAP_Y = 3.56
P_BOT, P_TOP = 3.87, 6.87
PSD_P = (3.57, 7.17)
NTAP = (7.20, 7.50)
VDD_RAIL = (7.15, 7.55)
HALF = 7.35
HEIGHT = 2 * HALF

# metal2 rows of a half
INV_ROW = (2.45, 3.60)
NOR_INPUT_ROW = 4.10
PICK_ROW = (1.30, 2.50)
PICK_N_ROW = (4.92, 5.45)
SELECT_ROW = 4.51
DECODER_VDD_ROW = 5.95
DECODER_PAD = 6.75


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Pen:
    """Draws into a gdstk cell through a map of y; the default draws the lower half of a tile."""

    def __init__(self, cell, mirror=False, scale=1, offset=0.0):
        self.cell = cell
        self.scale, self.offset = (-1, HEIGHT) if mirror else (scale, offset)

    def y(self, value):
        return self.scale * value + self.offset

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((self.y(y0), self.y(y1)))
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                      layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size, height=None):
        height = size if height is None else height
        self.rect(layer, x - size / 2, y - height / 2, x + size / 2, y + height / 2)

    def label(self, layer, text, x, y):
        pin = PIN[layer]
        self.square(pin, x, y, 0.2)
        self.cell.add(gdstk.Label(text, (snap(x), snap(self.y(y))), layer=pin[0], texttype=pin[1]))

    # wiring

    def stripe(self, x, y0, y1):
        y0, y1 = sorted((y0, y1))
        self.rect(METAL1, x - 0.105, y0, x + 0.105, y1)

    def row(self, y, x0, x1):
        x0, x1 = sorted((x0, x1))
        self.rect(METAL1, x0, y - 0.105, x1, y + 0.105)

    def track(self, y, x0, x1):
        x0, x1 = sorted((x0, x1))
        if x1 - x0 < 0.46:
            middle = (x0 + x1) / 2
            x0, x1 = middle - 0.23, middle + 0.23
        self.rect(METAL2, x0 - 0.145, y - 0.1, x1 + 0.145, y + 0.1)

    def jog(self, x, y0, y1):
        y0, y1 = sorted((y0, y1))
        if y1 - y0 < 0.44:
            middle = (y0 + y1) / 2
            y0, y1 = middle - 0.22, middle + 0.22
        self.rect(METAL2, x - 0.1, y0 - 0.145, x + 0.1, y1 + 0.145)

    def riser(self, x, y0, y1):
        y0, y1 = sorted((y0, y1))
        if y1 - y0 < 0.44:
            middle = (y0 + y1) / 2
            y0, y1 = middle - 0.22, middle + 0.22
        self.rect(METAL3, x - 0.1, y0 - 0.145, x + 0.1, y1 + 0.145)

    def drop(self, x, y0, y1):
        """Metal4 vertical."""
        y0, y1 = sorted((y0, y1))
        self.rect(METAL4, x - 0.1, y0 - 0.145, x + 0.1, y1 + 0.145)

    def via3(self, x, y):
        self.square(VIA3, x, y, 0.19)
        self.square(METAL3, x, y, 0.38, 0.39)

    def via1(self, x, y):
        self.square(VIA1, x, y, 0.19)

    def via2(self, x, y):
        self.square(VIA2, x, y, 0.19)

    def landing(self, x, y):
        self.square(METAL2, x, y, 0.38, 0.39)

    def stack_via(self, x, y):
        """Metal1 up to metal3."""
        self.via1(x, y)
        self.landing(x, y)
        self.via2(x, y)

    def poly_contact(self, x, y, up_to=None):
        self.square(POLY, x, y, 0.3)
        self.square(CONT, x, y, 0.16)
        self.square(METAL1, x, y, 0.31)
        if up_to is not None:
            self.via1(x, y)
            self.landing(x, y)
        if up_to == "metal3":
            self.via2(x, y)

    def finger(self, x, y0, y1):
        self.rect(POLY, x - LENGTH / 2, y0, x + LENGTH / 2, y1)

    def bar(self, y, x0, x1):
        self.rect(POLY, x0, y - LENGTH / 2, x1, y + LENGTH / 2)

    def contacts(self, x, y0, y1):
        count = max(1, int((y1 - y0 - 0.14 - 0.16) / 0.34 + 1e-6) + 1)
        span = (count - 1) * 0.34
        middle = (y0 + y1) / 2
        for index in range(count):
            self.square(CONT, x, middle - span / 2 + index * 0.34, 0.16)

    def strip(self, x, widths, nets, bottom=None, top=None, only=None):
        """Vertical gates on one diffusion, anchored at its bottom or its top edge."""
        def band(width):
            return (bottom, bottom + width) if top is None else (top - width, top)

        for index, width in enumerate(widths):
            y0, y1 = band(width)
            left = x + index * PITCH - (0.15 if index == 0 else 0)
            right = x + (index + 1) * PITCH + (0.15 if index == len(widths) - 1 else 0)
            self.rect(ACTIV, left, y0, right, y1)
        spans = []
        for index, net in enumerate(nets):
            near = [widths[k] for k in (index - 1, index) if 0 <= k < len(widths)]
            y0, y1 = band(min(near))
            spans.append((y0, y1))
            if only and index in only:
                y0, y1 = only[index]
            if net is not None:
                self.contacts(x + index * PITCH, y0, y1)
        return spans

    def stack(self, x0, x1, y0, nets, contact_from=None, spans=None):
        """Horizontal gates on one diffusion, sd rows at y0 + 0.15 + k * PITCH.

        spans gives each row's contacted x range (default the whole row)."""
        rows = len(nets)
        self.rect(ACTIV, x0, y0, x1, y0 + 0.3 + (rows - 1) * PITCH)
        ends = []
        for index, net in enumerate(nets):
            start, stop = (spans[index] if spans else None) or (contact_from or x0 + 0.15, x1 - 0.15)
            count = max(1, int((stop - start - 0.16) / 0.34 + 1e-6) + 1)
            span = (count - 1) * 0.34
            first = (start + stop) / 2 - span / 2
            if net is not None:
                for column in range(count):
                    self.square(CONT, first + column * 0.34, y0 + 0.15 + index * PITCH, 0.16)
            ends.append((first - 0.08 - 0.05, first + span + 0.08 + 0.05))
        return [y0 + 0.15 + index * PITCH for index in range(rows)], ends

def gate_x(base, index):
    return base + (index + 0.5) * PITCH


def sd_x(base, index):
    return base + index * PITCH


def band_rails(pen, x0, x1, end=0.0, outer=False):
    """Supply rails, ties, well and implants of one half between x0 and x1; end keeps the ties
    that far from x1, where the array ends."""
    pen.rect(METAL1, x0, VSS_RAIL[0], x1, VSS_RAIL[1])
    pen.rect(METAL1, x0, VDD_RAIL[0], x1, HALF)
    pen.rect(ACTIV, x0, PTAP[0] + (0.03 if outer else 0), x1 - end, PTAP[1])
    pen.rect(PSD, x0, PTAP_PSD[0], x1, PTAP_PSD[1])
    pen.rect(ACTIV, x0, NTAP[0], x1 - end, HALF)
    pen.rect(NWELL, x0, GAP_Y, x1, HALF)
    pen.rect(PSD, x0, PSD_P[0], x1, PSD_P[1])
    count = int((x1 - x0 - end - 0.2) / 0.5)
    for index in range(count):
        x = x0 + (x1 - x0 - end) * (index + 0.5) / count
        pen.square(CONT, x, 0.18, 0.16)
        pen.square(CONT, x, (NTAP[0] + NTAP[1]) / 2, 0.16)


# stage tile: in each half two inverters with their inputs at the left edge, their gates at the
# right edge, and the headers, footers and select decoder between them

ISLAND = (0.75, 1.86)
IN_PAD = 0.35
VDD_JOIN = 2.86
HEADER_X = (3.06, 9.06)
FOOTER_X = (4.26, 9.06)
VSS_JOIN = 4.0
RAIL_EXIT = 3.4
GROUND_EXIT = 4.51
LINK_PAD = 9.31
DECODER_BASE = (9.75, 12.15)
DECODER_N_BOT = 0.66
DECODER_P_TOP = 6.27
TG_X = 15.2
TG_PAD = (14.55, 14.95)
JOG_A, JOG_B = TG_X + 1.0, TG_X + 0.5
TG_N_BOT = 1.50
STAGE_WIDTH = 17.95
OUT_X = STAGE_WIDTH - 0.25
HEADER_BOT = P_TOP - 2.7


def inverters(pen):
    """Slot a at ISLAND[0] and slot b at ISLAND[1], one input."""
    first, second = ISLAND
    n_bot = N_TOP - 2.4
    for base in ISLAND:
        nets = ["rail", "inv"]
        pen.strip(base, [3.0], nets, top=P_TOP)
        pen.strip(base, [2.4], nets, top=N_TOP)
        pen.finger(gate_x(base, 0), n_bot - 0.18, P_TOP + 0.18)

    # input bar in the gap, contacted at the input edge and linked to the previous tile's output
    pen.rect(POLY, IN_PAD - 0.15, GAP_Y - 0.1, gate_x(second, 0) + LENGTH / 2, GAP_Y + 0.1)
    pen.poly_contact(IN_PAD, GAP_Y)
    pen.row(GAP_Y, OUT_X - STAGE_WIDTH - 0.105, IN_PAD)

    # drains through the gap onto their rows, sources out to the headers and footers
    for x, row, at in ((sd_x(first, 1), INV_ROW[0], 1.90), (sd_x(second, 1), INV_ROW[1], INV_ROW[1])):
        pen.stripe(x, n_bot + 0.05, P_TOP - 0.05)
        pen.stack_via(x, at)
        pen.riser(x, at, row)
    for x in (sd_x(first, 0), sd_x(second, 0)):
        pen.stripe(x, n_bot + 0.05, N_TOP - 0.05)
        pen.stripe(x, P_BOT + 0.05, P_TOP - 0.05)
    for x, row, end in ((sd_x(first, 1), INV_ROW[0], JOG_A), (sd_x(second, 1), INV_ROW[1], JOG_B)):
        pen.rect(METAL3, x - 0.145, row - 0.1, end + 0.145, row + 0.1)
        pen.via2(end, row)


def headers_footers(pen):
    """Two headers and two footers, two horizontal fingers each, linked at the right end."""
    header, header_ends = pen.stack(HEADER_X[0], HEADER_X[1], HEADER_BOT,
                                    ["vdd", "rail_a", "vdd", "rail_b", "vdd"],
                                    contact_from=RAIL_EXIT - 0.1)
    header_ends = header_ends[0]
    footer, footer_ends = pen.stack(FOOTER_X[0], FOOTER_X[1], N_BOT,
                                    ["vss", "ground_a", "vss", "ground_b", "vss"],
                                    contact_from=GROUND_EXIT - 0.1)
    footer_ends = footer_ends[0]
    for rows, x0 in ((header, HEADER_X[0]), (footer, FOOTER_X[0])):
        for pair in range(2):
            middle = rows[1 + 2 * pair]
            for y in (middle - PITCH / 2, middle + PITCH / 2):
                pen.bar(y, x0 - 0.18, LINK_PAD + 0.15)
            pen.rect(POLY, LINK_PAD - 0.15, middle - PITCH / 2 - LENGTH / 2,
                     LINK_PAD + 0.15, middle + PITCH / 2 + LENGTH / 2)

    # supply rows joined at the left end, the outer ones into the rails
    for y in (header[0], header[2], header[4]):
        pen.row(y, VDD_JOIN - 0.105, header_ends[1])
    pen.stripe(VDD_JOIN, header[0] - 0.105, VDD_RAIL[0] + 0.1)
    pen.rect(METAL1, VDD_JOIN - 0.105, header[4], header_ends[1], VDD_RAIL[0] + 0.1)
    for y in (footer[0], footer[2], footer[4]):
        pen.row(y, VSS_JOIN - 0.105, footer_ends[1])
    pen.stripe(VSS_JOIN, footer[4] + 0.105, VSS_RAIL[1] - 0.1)
    pen.rect(METAL1, VSS_JOIN - 0.105, VSS_RAIL[1] - 0.1, footer_ends[1], footer[0])

    # rails and grounds out to the inverters
    first, second = ISLAND
    for y, x, start, end in ((header[1], sd_x(first, 0), RAIL_EXIT, header_ends[1]),
                             (header[3], sd_x(second, 0), RAIL_EXIT, header_ends[1]),
                             (footer[1], sd_x(first, 0), GROUND_EXIT, footer_ends[1]),
                             (footer[3], sd_x(second, 0), GROUND_EXIT, footer_ends[1])):
        pen.row(y, start - 0.2, end)
        pen.via1(start, y)
        pen.via1(x, y)
        pen.track(y, x, start)
    return header, footer


def decoder_fingers(pen, base):
    for index in range(3):
        pen.finger(gate_x(base, index), DECODER_N_BOT - 0.18, DECODER_PAD)
        pen.poly_contact(gate_x(base, index), DECODER_PAD, "metal3")


def nand_unit(pen, base, pick_row, pick_n_row):
    """Nand of two inputs and its output inverter; output pick through the gap."""
    p_spans = pen.strip(base, [1.5, 0.3, 0.3], ["pick", "vdd", "pick_n", "vdd"], top=DECODER_P_TOP)
    n_spans = pen.strip(base, [1.0, 1.0, 1.0], ["pick", "vss", None, "pick_n"],
                        bottom=DECODER_N_BOT)
    decoder_fingers(pen, base)

    pen.stripe(sd_x(base, 0), n_spans[0][0], p_spans[0][1])
    pen.via1(sd_x(base, 0), pick_row)
    for column in (1, 3):
        pen.stripe(sd_x(base, column), DECODER_VDD_ROW - 0.145, p_spans[column][1])
        pen.via1(sd_x(base, column), DECODER_VDD_ROW)
    pen.stripe(sd_x(base, 1), n_spans[1][1], VSS_RAIL[1] - 0.1)
    pen.stripe(sd_x(base, 2), pick_n_row - 0.145, p_spans[2][1])
    pen.via1(sd_x(base, 2), pick_n_row)
    pen.stripe(sd_x(base, 3), n_spans[3][0], pick_n_row + 0.145)
    pen.via1(sd_x(base, 3), pick_n_row)

    pen.riser(gate_x(base, 0), pick_n_row, DECODER_PAD)
    pen.via2(gate_x(base, 0), pick_n_row)
    pen.track(pick_n_row, gate_x(base, 0), sd_x(base, 3))


def nor_unit(pen, base, pick_row, pick_n_row):
    """Nor of the two bits and its output inverter; output pick_n through the gap."""
    p_spans = pen.strip(base, [1.5, 1.2, 1.2], ["pick_n", "vdd", None, "pick"], top=DECODER_P_TOP)
    n_spans = pen.strip(base, [1.0, 0.3, 0.3], ["pick_n", "vss", "pick", "vss"],
                        bottom=DECODER_N_BOT)
    decoder_fingers(pen, base)

    pen.stripe(sd_x(base, 0), n_spans[0][0], p_spans[0][1])
    pen.via1(sd_x(base, 0), pick_n_row)
    pen.stripe(sd_x(base, 1), p_spans[1][0], p_spans[1][1])
    pen.via1(sd_x(base, 1), DECODER_VDD_ROW)
    for column in (1, 3):
        pen.stripe(sd_x(base, column), n_spans[column][1], VSS_RAIL[1] - 0.1)
    pen.stripe(sd_x(base, 2), n_spans[2][0], pick_row + 0.145)
    pen.via1(sd_x(base, 2), pick_row)
    pen.stripe(sd_x(base, 3), pick_row - 0.145, p_spans[3][1])
    pen.via1(sd_x(base, 3), pick_row)

    pen.track(pick_row, gate_x(base, 0), sd_x(base, 3))
    pen.riser(gate_x(base, 0), NOR_INPUT_ROW, DECODER_PAD)
    pen.via2(gate_x(base, 0), NOR_INPUT_ROW)
    pen.via1(sd_x(base, 3), NOR_INPUT_ROW)
    pen.track(NOR_INPUT_ROW, gate_x(base, 0), sd_x(base, 3))


def gates(pen):
    """Two transmission gates with horizontal fingers on one output row in each diffusion."""
    # short contact rows: the inputs only at their jogs, the output near the strap, so the
    # output metal runs beside no input row
    at_a, at_b = (JOG_A - 0.25, JOG_A + 0.25), (JOG_B - 0.25, JOG_B + 0.25)
    n_rows, n_ends = pen.stack(TG_X, TG_X + 1.8, TG_N_BOT, ["inv_a", "out", "inv_b"],
                               spans=[at_a, (TG_X + 1.2, TG_X + 1.7), at_b])
    p_rows, p_ends = pen.stack(TG_X, TG_X + 2.4, P_BOT, ["inv_b", "out", "inv_a"],
                               spans=[at_b, (TG_X + 1.6, TG_X + 2.25), at_a])
    n_gates = [n_rows[0] + PITCH / 2, n_rows[1] + PITCH / 2]
    p_gates = [p_rows[0] + PITCH / 2, p_rows[1] + PITCH / 2]

    # slot a on the outer fingers; pads at the left end, two of them rising to their rows
    pads = [(n_gates[0], TG_PAD[0], TG_X + 1.8, "metal3"), (n_gates[1], TG_PAD[1], TG_X + 1.8, "metal2"),
            (p_gates[1], TG_PAD[1], TG_X + 2.4, "metal2"), (p_gates[0], TG_PAD[0], TG_X + 2.4, "metal3")]
    for y, pad, end, up_to in pads:
        pen.bar(y, pad - 0.15, end + 0.18)
        pen.poly_contact(pad, y, up_to)

    for rows, ends in ((n_rows, n_ends), (p_rows, p_ends)):
        pen.row(rows[0], *ends[0])
        pen.row(rows[2], *ends[2])
        pen.row(rows[1], ends[1][0], OUT_X)
    return n_rows, p_rows, n_gates, p_gates


def half_tile(pen, unit):
    """One half of a stage tile; unit is 'nor' for slots 0 and 1, 'nand' for slots 3 and 2."""
    band_rails(pen, 0, STAGE_WIDTH, outer=pen.scale < 0)
    inverters(pen)
    header, footer = headers_footers(pen)

    # select decoder and its supply row
    first, second = DECODER_BASE
    (nor_unit if unit == "nor" else nand_unit)(pen, first, PICK_ROW[0], PICK_N_ROW[0])
    nand_unit(pen, second, PICK_ROW[1], PICK_N_ROW[1])
    pen.track(DECODER_VDD_ROW, sd_x(first, 1), sd_x(second, 3))
    supply_x = sd_x(first, 3) + 0.3
    pen.jog(supply_x, DECODER_VDD_ROW, HALF)
    pen.via1(supply_x, HALF)

    # selects out to the header and footer pads and to the gates
    n_rows, p_rows, n_gates, p_gates = gates(pen)
    for row, pad_row, end in ((PICK_ROW[0], footer[1], TG_PAD[0]), (PICK_ROW[1], footer[3], TG_PAD[1]),
                              (PICK_N_ROW[0], header[1], TG_PAD[1])):
        pen.poly_contact(LINK_PAD, pad_row, "metal2")
        pen.track(row, LINK_PAD, end)
    pen.poly_contact(LINK_PAD, header[3], "metal3")
    pen.riser(LINK_PAD, header[3], PICK_N_ROW[1])
    pen.via2(LINK_PAD, PICK_N_ROW[1])
    pen.track(PICK_N_ROW[1], LINK_PAD, TG_PAD[0])
    pen.riser(TG_PAD[0], PICK_ROW[0], n_gates[0])
    pen.via2(TG_PAD[0], PICK_ROW[0])
    pen.riser(TG_PAD[0], p_gates[0], PICK_N_ROW[1])
    pen.via2(TG_PAD[0], PICK_N_ROW[1])

    # gate inputs from the inverter drains
    pen.jog(JOG_A, n_rows[0], p_rows[2])
    pen.jog(JOG_B, n_rows[2], p_rows[0])
    for x, y in ((JOG_A, n_rows[0]), (JOG_A, p_rows[2]), (JOG_B, n_rows[2]), (JOG_B, p_rows[0])):
        pen.via1(x, y)

    # output strap: both rows, the next tile's input through the gap, the other half through the rail
    pen.stripe(OUT_X, n_rows[1] - 0.105, p_rows[1] + 0.15)
    pen.via1(OUT_X, p_rows[1])
    pen.jog(OUT_X, p_rows[1], HALF)


def stage_cell():
    cell = gdstk.Cell("auroraring_stage")
    lower, upper = Pen(cell), Pen(cell, mirror=True)
    half_tile(lower, "nor")
    half_tile(upper, "nand")

    # bits from the top edge: sel0 and sel1 down through both decoders, branches to the nands of
    # slots 1 and 2, and pick3_n from the nand of slot 3 to both
    first, second = DECODER_BASE
    sel0, sel1, branch, pick3 = gate_x(first, 1), gate_x(first, 2), gate_x(second, 1), gate_x(second, 2)
    # the bits come down on metal4, over the gate input lines of metal3
    lower.drop(sel0, SELECT_ROW, HEIGHT - 0.2)
    lower.drop(sel1, DECODER_PAD, HEIGHT - 0.2)
    for pen in (lower, upper):
        pen.via3(sel0, DECODER_PAD)
        pen.via3(sel1, DECODER_PAD)
    for pen, source in ((lower, sel0), (upper, sel1)):
        pen.track(SELECT_ROW, source, branch)
        pen.via3(source, SELECT_ROW)
        pen.via2(source, SELECT_ROW)
        pen.via2(branch, SELECT_ROW)
        pen.riser(branch, SELECT_ROW, DECODER_PAD)
    lower.riser(pick3, DECODER_PAD, HEIGHT - PICK_N_ROW[0])
    upper.via2(pick3, PICK_N_ROW[0])
    return cell, (sel0, sel1)




# injector tile: nand a in its lower half; nand b is the same tile in the bottom row, and the start
# route of each runs down to the centre of the array, where the buffer drives both

NAND_N = 0.9
NAND_N_TOP = 3.10
NAND_N_PAD = 3.45
NAND_P = 6.4
NAND_P_PAD = 4.47
INA_ROW = 3.96
MID_ROW = 0.95
OUTA_ROW = 2.75
P_OUTA_ROW = 5.87
MID_RISER = 9.0
START_Y = 0.25
NAND_WIDTH = 9.75
NAND_OUT = NAND_WIDTH - 0.25
BUFFER_X = 6.2
BUFFER_RISER = 6.05
START_N_ROW = 5.45
START_BUF_ROW = 2.05


def nand_cell(name="auroraring_nand", finger=2.4):
    cell = gdstk.Cell(name)
    lower, upper = Pen(cell), Pen(cell, mirror=True)
    band_rails(lower, 0, NAND_WIDTH)
    band_rails(upper, 0, NAND_WIDTH, outer=True)

    # ring input
    lower.row(GAP_Y, OUT_X - STAGE_WIDTH - 0.105, IN_PAD)
    lower.stripe(IN_PAD, GAP_Y - 0.105, INA_ROW + 0.15)
    lower.via1(IN_PAD, INA_ROW)

    # pull-down, two devices in four vertical fingers each
    nets = ["vss", "mid", "outa", "mid", "vss", "mid", "outa", "mid", "vss"]
    bottom = NAND_N_TOP - finger
    near = {index: ((bottom, min(bottom + 0.6, NAND_N_TOP)) if net == "mid" else (max(NAND_N_TOP - 0.7, bottom), NAND_N_TOP))
            for index, net in enumerate(nets) if net != "vss"}
    spans = lower.strip(NAND_N, [finger] * 8, nets, top=NAND_N_TOP, only=near)
    starts = []
    for index, net in enumerate(["start", "in", "in", "start", "start", "in", "in", "start"]):
        x = gate_x(NAND_N, index)
        lower.finger(x, NAND_N_TOP - finger - 0.18, NAND_N_PAD)
        lower.poly_contact(x, NAND_N_PAD, "metal3")
        if net == "in":
            lower.riser(x, NAND_N_PAD, INA_ROW)
            lower.via2(x, INA_ROW)
        else:
            starts.append(x)
    for index, net in enumerate(nets):
        x = sd_x(NAND_N, index)
        y0, y1 = spans[index]
        if net == "vss":
            lower.stripe(x, y1 - 0.05, VSS_RAIL[1] - 0.1)
        else:
            row = MID_ROW if net == "mid" else OUTA_ROW
            lower.stripe(x, min(near[index][0], row - 0.15), max(near[index][1], row + 0.15))
            lower.via1(x, row)

    # pull-up on the ring input and on start, and the precharge of the middle node
    p_nets = ["outa", "vdd", "outa", "vdd", "mid"]
    p_near = {0: (P_OUTA_ROW - 0.3, P_OUTA_ROW + 0.3), 2: (P_OUTA_ROW - 0.3, P_OUTA_ROW + 0.3)}
    p_spans = lower.strip(NAND_P, [2.0, 2.0, 2.0, 0.3], p_nets, top=P_TOP, only=p_near)
    for index, net in enumerate(["in", "in", "start", "start"]):
        x = gate_x(NAND_P, index)
        lower.finger(x, NAND_P_PAD, P_TOP + 0.18)
        lower.poly_contact(x, NAND_P_PAD, "metal3")
        if net == "in":
            lower.riser(x, NAND_P_PAD, INA_ROW)
            lower.via2(x, INA_ROW)
        else:
            starts.append(x)
    for index, net in enumerate(p_nets):
        x = sd_x(NAND_P, index)
        y0, y1 = p_spans[index]
        if net == "vdd":
            lower.stripe(x, y0, VDD_RAIL[0] + 0.1)
        elif net == "outa":
            lower.stripe(x, *p_near[index])
        else:
            lower.stripe(x, y0 - 0.12, y1 + 0.05)
    for index in (0, 2):
        lower.via1(sd_x(NAND_P, index), P_OUTA_ROW)
    mid_x = sd_x(NAND_P, 4)
    lower.via1(mid_x, (P_TOP - 0.15))
    lower.rect(METAL2, mid_x - 0.145, P_TOP - 0.32, MID_RISER + 0.145, P_TOP + 0.02)
    lower.via2(MID_RISER, P_TOP - 0.15)
    lower.riser(MID_RISER, MID_ROW, P_TOP - 0.15)
    lower.via2(MID_RISER, MID_ROW)

    lower.track(INA_ROW, IN_PAD, gate_x(NAND_P, 1))
    lower.track(MID_ROW, sd_x(NAND_N, 1), MID_RISER)
    lower.track(OUTA_ROW, sd_x(NAND_N, 2), NAND_OUT)
    lower.track(P_OUTA_ROW, sd_x(NAND_P, 0), NAND_OUT)

    # start down to the centre line
    for x in starts:
        lower.riser(x, START_Y, NAND_N_PAD if x < NAND_P else NAND_P_PAD)
        lower.via2(x, START_Y)
    lower.rect(METAL2, min(starts) - 0.145, -0.1, max(starts) + 0.145, START_Y + 0.1)

    # the buffer's riser; nand b carries the same one unused, so both ring nodes see it
    lower.riser(BUFFER_RISER, START_Y, HEIGHT - START_BUF_ROW)
    lower.via2(BUFFER_RISER, START_Y)

    # output strap through both gaps
    lower.stripe(NAND_OUT, OUTA_ROW - 0.15, P_OUTA_ROW + 0.15)
    lower.via1(NAND_OUT, OUTA_ROW)
    lower.via1(NAND_OUT, P_OUTA_ROW)
    lower.jog(NAND_OUT, P_OUTA_ROW, HALF)
    upper.square(METAL1, NAND_OUT, GAP_Y, 0.29)
    upper.via1(NAND_OUT, GAP_Y)
    upper.jog(NAND_OUT, GAP_Y, HALF)
    return cell


def buffer_cell():
    """Start buffer, drawn once in the upper half of nand a's tile."""
    cell = gdstk.Cell("auroraring_start_buffer")
    pen = Pen(cell, mirror=True)
    base = BUFFER_X
    p_nets = ["start_n", "vdd", "start_buf", "vdd", "start_buf"]
    n_nets = ["start_n", "vss", "start_buf", "vss", "start_buf"]
    p_spans = pen.strip(base, [1.8, 2.0, 2.0, 2.0], p_nets, top=DECODER_P_TOP)
    n_spans = pen.strip(base, [1.2, 1.6, 1.6, 1.6], n_nets, bottom=DECODER_N_BOT)
    for index in range(4):
        x = gate_x(base, index)
        pen.finger(x, DECODER_N_BOT - 0.18, DECODER_PAD)
        pen.poly_contact(x, DECODER_PAD, "metal3")
        if index:
            pen.riser(x, START_N_ROW, DECODER_PAD)
            pen.via2(x, START_N_ROW)
    start_x = gate_x(base, 0)
    pen.riser(start_x, 0.2, DECODER_PAD)

    for index, net in enumerate(p_nets):
        x = sd_x(base, index)
        if net == "vdd":
            pen.stripe(x, min(p_spans[index][0], DECODER_VDD_ROW - 0.145), p_spans[index][1])
            pen.via1(x, DECODER_VDD_ROW)
            pen.stripe(x, n_spans[index][1], VSS_RAIL[1] - 0.1)
        else:
            pen.stripe(x, n_spans[index][0], p_spans[index][1])
            pen.via1(x, START_N_ROW if net == "start_n" else START_BUF_ROW)
    supply_x = BUFFER_X - 0.45
    pen.track(DECODER_VDD_ROW, supply_x, sd_x(base, 3))
    pen.jog(supply_x, DECODER_VDD_ROW, HALF)
    pen.via1(supply_x, HALF)
    pen.track(START_N_ROW, sd_x(base, 0), gate_x(base, 3))
    pen.track(START_BUF_ROW, BUFFER_RISER, sd_x(base, 4))
    pen.via2(BUFFER_RISER, START_BUF_ROW)
    return cell, start_x


# row end: the ring turns to the other row, and the tap buffer (or, turned, its dummy) hangs on
# the turning node; stages 0 and 1 sit in the top row, stages 2 and 3 in the bottom row

TAP_BUFFER = [(1.2, 1.2), (3.2, 4.4), (1.6, 2.2), (2.0, 2.8)]  # n and p widths of each stage, um
DUMMY_LOAD = [(1.0, 1.0), (1.2, 1.2)]  # the counter's clock gates, n and p widths, um
TURN_X = 0.25
TAP_BASE = 0.75
TAP_ROWS = (GAP_Y, 2.50, 1.30, 2.50, 4.51)  # input of each stage, then the output
VDD_STRAP = 3.7
VSS_STRAP = 4.15
TURN_WIDTH = 4.55


def tap_stage(pen, base, widths, input_row, output_row, first=False):
    """One inverter of the tap buffer in as few vertical fingers as the bands allow; the first
    takes the ring node in the gap, as a stage does, and keeps it short."""
    n, p = widths
    fingers = max(math.ceil(n / 2.4 - 1e-9), math.ceil(p / 2.4 - 1e-9))
    nets = ["supply" if (index + fingers) % 2 else "out" for index in range(fingers + 1)]
    if first:
        p_spans = pen.strip(base, [p / fingers] * fingers, nets, bottom=P_BOT)
        n_spans = pen.strip(base, [n / fingers] * fingers, nets, top=N_TOP)
        for index in range(fingers):
            pen.finger(gate_x(base, index), N_TOP - n / fingers - 0.18, P_BOT + p / fingers + 0.18)
        pen.rect(POLY, IN_PAD - 0.15, GAP_Y - 0.1, gate_x(base, fingers - 1) + LENGTH / 2, GAP_Y + 0.1)
        pen.poly_contact(IN_PAD, GAP_Y)
    else:
        p_spans = pen.strip(base, [p / fingers] * fingers, nets, top=DECODER_P_TOP)
        n_spans = pen.strip(base, [n / fingers] * fingers, nets, bottom=DECODER_N_BOT)
        for index in range(fingers):
            x = gate_x(base, index)
            pen.finger(x, DECODER_N_BOT - 0.18, DECODER_PAD)
            pen.poly_contact(x, DECODER_PAD, "metal3")
            pen.riser(x, input_row, DECODER_PAD)
            pen.via2(x, input_row)
    outs = []
    for index, net in enumerate(nets):
        x = sd_x(base, index)
        if net == "out":
            pen.stripe(x, min(n_spans[index][0], output_row - 0.15), max(p_spans[index][1], output_row + 0.15))
            pen.via1(x, output_row)
            outs.append(x)
        elif first:
            pen.stripe(x, n_spans[index][1], VSS_RAIL[1] - 0.1)
            pen.stripe(x, p_spans[index][0], VDD_RAIL[0] + 0.1)
        else:
            pen.stripe(x, min(p_spans[index][0], DECODER_VDD_ROW - 0.145), p_spans[index][1])
            pen.via1(x, DECODER_VDD_ROW)
            pen.stripe(x, n_spans[index][1], VSS_RAIL[1] - 0.1)
    pen.track(output_row, min(outs), max(outs))
    end = base + fingers * PITCH
    return [gate_x(base, index) for index in range(fingers)], outs, end


def turn_cell():
    cell = gdstk.Cell("auroraring_turn")
    top_lower, top_upper = Pen(cell), Pen(cell, mirror=True)
    bottom_near, bottom_far = Pen(cell, scale=-1), Pen(cell, scale=1, offset=-HEIGHT)
    for pen in (top_lower, top_upper, bottom_near, bottom_far):
        band_rails(pen, 0, TURN_WIDTH, end=0.3, outer=pen in (top_upper, bottom_far))

    # ring turn: the last output of this row down to both inputs of the first tile of the other
    top_lower.row(GAP_Y, OUT_X - STAGE_WIDTH, IN_PAD)
    top_lower.riser(TURN_X, -(HEIGHT - GAP_Y), GAP_Y)
    for y in (GAP_Y, -GAP_Y, -(HEIGHT - GAP_Y)):
        top_lower.square(METAL1, TURN_X, y, 0.29)
        top_lower.stack_via(TURN_X, y)

    # tap buffer
    base, stages = TAP_BASE, []
    for index, widths in enumerate(TAP_BUFFER):
        pen = top_lower if index < 2 else bottom_near
        if index == 2:
            base = TAP_BASE + PITCH / 2
        row_in, row_out = TAP_ROWS[index], TAP_ROWS[index + 1]
        if index == 2:
            row_in = -TAP_ROWS[2]
        gates_x, outs, end = tap_stage(pen, base, widths, row_in, row_out, first=index == 0)
        stages.append((pen, gates_x, outs, end))
        base = end + PITCH
    for index in (0, 2):
        pen, _, outs, _ = stages[index]
        pen.track(TAP_ROWS[index + 1], min(outs), max(stages[index + 1][1]))
    top_lower.track(TAP_ROWS[2], min(stages[1][2]), stages[2][1][0])
    for pen, index in ((top_lower, 0), (bottom_near, 2)):
        last = max(stages[index + 1][3], stages[index][3])
        pen.track(DECODER_VDD_ROW, TAP_BASE, last)
        supply_x = stages[index][3] + PITCH / 2
        pen.jog(supply_x, DECODER_VDD_ROW, HALF)
        pen.via1(supply_x, HALF)

    # supply straps between the rows
    top_lower.riser(VDD_STRAP, -HALF, HALF)
    for y in (-HALF, HALF):
        top_lower.stack_via(VDD_STRAP, y)
    top_lower.riser(VSS_STRAP, -HEIGHT + 0.2, HEIGHT - 0.2)
    for y in (-HEIGHT + 0.2, 0.0, HEIGHT - 0.2):
        top_lower.stack_via(VSS_STRAP, y)
    tap_x = max(stages[3][2])
    return cell, tap_x


def load_cell():
    """Stand-in for the counter's clock input on the dummy, in the turned row end only."""
    cell = gdstk.Cell("auroraring_clock_load")
    pen, near = Pen(cell, scale=1, offset=-HEIGHT), Pen(cell, scale=-1)
    base = TAP_BASE + 1.5 * PITCH
    (n1, p1), (n2, p2) = DUMMY_LOAD
    nets = ["load1", "supply", "load2"]
    p_spans = pen.strip(base, [p1, p2], nets, top=DECODER_P_TOP)
    n_spans = pen.strip(base, [n1, n2], nets, bottom=DECODER_N_BOT)
    for index in range(2):
        x = gate_x(base, index)
        pen.finger(x, DECODER_N_BOT - 0.18, DECODER_PAD)
        pen.poly_contact(x, DECODER_PAD, "metal3" if index == 0 else "metal2")
    pen.track(DECODER_PAD, gate_x(base, 0), gate_x(base, 1))
    for index, net in enumerate(nets):
        x = sd_x(base, index)
        if net == "supply":
            pen.stripe(x, min(p_spans[index][0], DECODER_VDD_ROW - 0.145), p_spans[index][1])
            pen.via1(x, DECODER_VDD_ROW)
            pen.stripe(x, n_spans[index][1], VSS_RAIL[1] - 0.1)
        else:
            pen.stripe(x, n_spans[index][0], p_spans[index][1])
    pen.track(DECODER_VDD_ROW, base - PITCH / 2, sd_x(base, 1))
    pen.jog(base - PITCH / 2, DECODER_VDD_ROW, HALF)
    pen.via1(base - PITCH / 2, HALF)

    # dummy output, the last row of the tap buffer, up to the gates
    gate = gate_x(base, 0)
    near.track(TAP_ROWS[4], gate, TAP_BASE + 2.5 * PITCH)
    near.via2(gate, TAP_ROWS[4])
    near.riser(gate, TAP_ROWS[4], HEIGHT - DECODER_PAD)
    return cell


# array: two rows of nine tiles, the bottom row the top row turned about the centre

TOP_ROW = [13, 14, 15, 16, 0, 1, 2, 3, 4]


def core_cell(stage, bits, nand, buffer, start_x, turn, tap_x, load):
    cell = gdstk.Cell("auroraring_core")
    pen = Pen(cell)
    width = 8 * STAGE_WIDTH + NAND_WIDTH
    centre = width / 2
    x = 0.0
    for element in TOP_ROW:
        tile = nand if element == 0 else stage
        cell.add(gdstk.Reference(tile, (x, 0)))
        cell.add(gdstk.Reference(tile, (2 * centre - x, 0), rotation=math.pi))
        if element:
            mirror = (element + 8 - 1) % 16 + 1
            for bit, bit_x in enumerate(bits):
                pen.label(METAL4, f"cfg{2 * element - 2 + bit}", x + bit_x, HEIGHT - 0.3)
                pen.label(METAL4, f"cfg{2 * mirror - 2 + bit}", 2 * centre - x - bit_x,
                          -HEIGHT + 0.3)
        else:
            cell.add(gdstk.Reference(buffer, (x, 0)))
            pen.label(METAL3, "start", x + start_x, HEIGHT - 0.3)
        x += NAND_WIDTH if element == 0 else STAGE_WIDTH
    cell.add(gdstk.Reference(turn, (width, 0)))
    cell.add(gdstk.Reference(turn, (0, 0), rotation=math.pi))
    cell.add(gdstk.Reference(load, (0, 0), rotation=math.pi))
    pen.label(METAL2, "tap", width + tap_x, -TAP_ROWS[4])
    pen.label(METAL1, "vdd", centre, HALF)
    pen.label(METAL1, "vss", centre + 1.0, 0.2)
    return cell


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/auroraring_core.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("auroraring", unit=1e-6, precision=1e-9)
    stage, bits = stage_cell()
    nand = nand_cell()
    buffer, start_x = buffer_cell()
    turn, tap_x = turn_cell()
    load = load_cell()
    core = core_cell(stage, bits, nand, buffer, start_x, turn, tap_x, load)
    library.add(stage, nand, buffer, turn, load, core)
    library.write_gds(str(out))
    (x0, y0), (x1, y1) = core.bounding_box()
    print(f"auroraring_core: {x1 - x0:.2f} um x {y1 - y0:.2f} um = {(x1 - x0) * (y1 - y0):.0f} um2,"
          f" budget 4800 um2 for ring and injector")


if __name__ == "__main__":
    main()
