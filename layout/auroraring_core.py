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
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2)}

GRID = 0.005
PITCH = 0.6
LENGTH = 0.13

# tile frame, top row; the bottom row is the same frame turned by 180 degrees about the centre
VSS_RAIL = (0.0, 0.5)
PTAP = (0.0, 0.4)
N_BOT, N_TOP = 1.4, 3.8
GAP_Y = 4.2
P_BOT, P_TOP = 4.6, 7.6
TOP_PAD = 8.12
BOTTOM_PAD = 0.88
VDD_RAIL = (8.47, 9.05)
NTAP = (8.55, 8.95)
HEIGHT = 9.05
NWELL_Y = (4.25, 9.25)
PSD_P = (4.3, 7.9)

# metal2 track rows, nmos band then pmos band
N_ROW = [1.65, 2.06, 2.47, 2.88, 3.29, 3.70]
P_ROW = [7.35, 6.94, 6.53, 6.12, 5.71, 5.30, 4.89]
LOCAL_N, OUT_ROW = N_ROW[0], N_ROW[5]
PICK_ROW = N_ROW[1:5]
VDD_ROW, LOCAL_P = P_ROW[0], P_ROW[1]
PICK_N_ROW = P_ROW[2:6]
SEL0_ROW, SEL1_ROW = P_ROW[6], GAP_Y


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Cell:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                      layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size, height=None):
        height = size if height is None else height
        self.rect(layer, x - size / 2, y - height / 2, x + size / 2, y + height / 2)

    def label(self, layer, text, x, y):
        pin = PIN[layer]
        self.square(pin, x, y, 0.2)
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=pin[0], texttype=pin[1]))

    # wiring primitives

    def stripe(self, x, y0, y1):
        self.rect(METAL1, x - 0.105, y0, x + 0.105, y1)

    def track(self, y, x0, x1):
        x0, x1 = sorted((x0, x1))
        if x1 - x0 < 0.46:
            middle = (x0 + x1) / 2
            x0, x1 = middle - 0.23, middle + 0.23
        self.rect(METAL2, x0 - 0.145, y - 0.1, x1 + 0.145, y + 0.1)

    def riser(self, x, y0, y1):
        y0, y1 = sorted((y0, y1))
        if y1 - y0 < 0.44:
            middle = (y0 + y1) / 2
            y0, y1 = middle - 0.22, middle + 0.22
        self.rect(METAL3, x - 0.1, y0 - 0.145, x + 0.1, y1 + 0.145)

    def via1(self, x, y):
        self.square(VIA1, x, y, 0.19)

    def via2(self, x, y):
        self.square(VIA2, x, y, 0.19)

    def landing(self, x, y):
        self.square(METAL2, x, y, 0.38, 0.39)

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

    def contacts(self, x, y0, y1):
        count = max(1, int((y1 - y0 - 0.14 - 0.16) / 0.34 + 1e-6) + 1)
        span = (count - 1) * 0.34
        middle = (y0 + y1) / 2
        for index in range(count):
            self.square(CONT, x, middle - span / 2 + index * 0.34, 0.16)

    def strip(self, x, kind, widths, nets):
        """Diffusion with one gate per width, source and drain regions at x + k * PITCH."""
        def band(width):
            return (P_TOP - width, P_TOP) if kind == "p" else (N_BOT, N_BOT + width)

        for index, width in enumerate(widths):
            y0, y1 = band(width)
            left = x + index * PITCH - (0.15 if index == 0 else 0)
            right = x + (index + 1) * PITCH + (0.15 if index == len(widths) - 1 else 0)
            self.rect(ACTIV, left, y0, right, y1)
        for index, net in enumerate(nets):
            if net is None:
                continue
            near = [widths[k] for k in (index - 1, index) if 0 <= k < len(widths)]
            y0, y1 = band(min(near))
            self.contacts(x + index * PITCH, y0, y1)


def gate_x(base, index):
    return base + (index + 0.5) * PITCH


def sd_x(base, index):
    return base + index * PITCH


def rails(cell, width, end=0.0):
    cell.rect(METAL1, 0, VSS_RAIL[0], width, VSS_RAIL[1])
    cell.rect(ACTIV, 0, PTAP[0], width - end, PTAP[1])
    cell.rect(PSD, 0, PTAP[0], width, VSS_RAIL[1])
    cell.rect(METAL1, 0, VDD_RAIL[0], width, VDD_RAIL[1])
    cell.rect(ACTIV, 0, NTAP[0], width - end, NTAP[1])
    cell.rect(NWELL, 0, NWELL_Y[0], width, NWELL_Y[1])
    cell.rect(PSD, 0, PSD_P[0], width, PSD_P[1])
    ties = int((width - 0.4 - end) / 0.5)
    for index in range(ties):
        x = 0.2 + (width - 0.4 - end) * (index + 0.5) / ties
        cell.square(CONT, x, (PTAP[0] + PTAP[1]) / 2 + 0.04, 0.16)
        cell.square(CONT, x, (NTAP[0] + NTAP[1]) / 2, 0.16)
    cell.rect(METAL2, 0, VDD_ROW - 0.1, width, VDD_ROW + 0.1)


def through_gap(cell, x):
    cell.stripe(x, N_BOT, P_TOP)


def to_vdd(cell, x):
    cell.stripe(x, P_BOT, VDD_RAIL[0] + 0.1)


def to_vss(cell, x):
    cell.stripe(x, VSS_RAIL[1] - 0.1, N_TOP)


def p_stripe(cell, x):
    cell.stripe(x, P_BOT, P_TOP)


def n_stripe(cell, x):
    cell.stripe(x, N_BOT, N_TOP)


def top_gate(cell, x, bottom, row):
    """Gate finger from the bottom of its diffusion up to a pad, and metal3 down to a track row."""
    cell.finger(x, bottom, TOP_PAD)
    cell.poly_contact(x, TOP_PAD, "metal3")
    cell.riser(x, row, TOP_PAD)
    cell.via2(x, row)


# stage: four power-gated inverters behind their gates, then the select decoder

SLICE_PITCH = 4.6
SLICE_BASE = 0.9
DECODER_BASE = 19.2
DECODER_PITCH = 2.4
SEL0_RISER = 18.75
SEL1_RISER = 29.1
JOG_X = 29.7
STAGE_WIDTH = 30.1


def slice_(cell, base, pick_row, pick_n_row):
    p_widths = [3.0, 3.0, 3.0, 3.0, 3.0, 2.4]
    n_widths = [2.4, 2.4, 2.4, 2.4, 2.4, 1.8]
    nets = ["rail", "vdd", "rail", "vdd", "rail", "inv", "out"]
    cell.strip(base, "p", p_widths, nets)
    cell.strip(base, "n", n_widths, nets)

    # header, footer and gate fingers on poly straps, the inverter across the gap
    for index in (0, 1, 2, 3, 5):
        cell.finger(gate_x(base, index), P_TOP - p_widths[index] - 0.18, TOP_PAD)
        cell.finger(gate_x(base, index), BOTTOM_PAD, N_BOT + n_widths[index] + 0.18)
    strap_left = base - 0.6
    strap_right = gate_x(base, 5) + LENGTH / 2
    cell.rect(POLY, strap_left, TOP_PAD - 0.15, strap_right, TOP_PAD + 0.15)
    cell.rect(POLY, strap_left, BOTTOM_PAD - 0.15, strap_right, BOTTOM_PAD + 0.15)
    pad_x = base - 0.45
    cell.poly_contact(pad_x, TOP_PAD, "metal3")
    cell.riser(pad_x, pick_n_row, TOP_PAD)
    cell.via2(pad_x, pick_n_row)
    cell.poly_contact(pad_x, BOTTOM_PAD, "metal3")
    cell.riser(pad_x, BOTTOM_PAD, pick_row)
    cell.via2(pad_x, pick_row)

    inverter = gate_x(base, 4)
    cell.finger(inverter, N_BOT - 0.18, P_TOP + 0.18)
    cell.rect(POLY, inverter - 0.3, GAP_Y - 0.15, inverter + LENGTH / 2, GAP_Y + 0.15)
    cell.square(CONT, inverter - 0.15, GAP_Y, 0.16)
    cell.square(METAL1, inverter - 0.15, GAP_Y, 0.31)
    cell.via1(inverter - 0.15, GAP_Y)

    # rails of the inverter, supplies, output
    for index in (0, 2, 4):
        p_stripe(cell, sd_x(base, index))
        cell.via1(sd_x(base, index), LOCAL_P)
        n_stripe(cell, sd_x(base, index))
        cell.via1(sd_x(base, index), LOCAL_N)
    cell.track(LOCAL_P, sd_x(base, 0), sd_x(base, 4))
    cell.track(LOCAL_N, sd_x(base, 0), sd_x(base, 4))
    for index in (1, 3):
        to_vdd(cell, sd_x(base, index))
        cell.via1(sd_x(base, index), VDD_ROW)
        to_vss(cell, sd_x(base, index))
    through_gap(cell, sd_x(base, 5))
    through_gap(cell, sd_x(base, 6))
    cell.via1(sd_x(base, 6), OUT_ROW)
    return pad_x


def decoder(cell, base, p_widths, n_widths, p_nets, n_nets, gate_rows):
    cell.strip(base, "p", p_widths, p_nets)
    cell.strip(base, "n", n_widths, n_nets)
    for index, row in enumerate(gate_rows):
        top_gate(cell, gate_x(base, index), N_BOT - 0.18, row)


def stage_cell():
    cell = Cell("auroraring_stage")
    rails(cell, STAGE_WIDTH)

    pads = []
    for index in range(4):
        base = SLICE_BASE + index * SLICE_PITCH
        pads.append(slice_(cell, base, PICK_ROW[index], PICK_N_ROW[index]))
    cell.track(OUT_ROW, sd_x(SLICE_BASE, 6), JOG_X)
    cell.rect(METAL2, 0, GAP_Y - 0.1, gate_x(SLICE_BASE + 3 * SLICE_PITCH, 4) - 0.005, GAP_Y + 0.1)

    # decoder 0: nor of the bits and its inverter
    base = DECODER_BASE
    decoder(cell, base, [1.5, 1.2, 1.2], [1.0, 0.3, 0.3],
            ["pick0_n", "vdd", None, "pick0"], ["pick0_n", "vss", "pick0", "vss"],
            [PICK_ROW[0], SEL0_ROW, SEL1_ROW])
    through_gap(cell, sd_x(base, 0))
    cell.via1(sd_x(base, 0), PICK_N_ROW[0])
    p_stripe(cell, sd_x(base, 1))
    cell.via1(sd_x(base, 1), VDD_ROW)
    p_stripe(cell, sd_x(base, 3))
    cell.via1(sd_x(base, 3), LOCAL_P)
    cell.track(LOCAL_P, sd_x(base, 3), sd_x(base, 3) + 0.3)
    cell.riser(sd_x(base, 3) + 0.3, PICK_ROW[0], LOCAL_P)
    cell.via2(sd_x(base, 3) + 0.3, LOCAL_P)
    cell.via2(sd_x(base, 3) + 0.3, PICK_ROW[0])
    n_stripe(cell, sd_x(base, 2))
    cell.via1(sd_x(base, 2), PICK_ROW[0])
    to_vss(cell, sd_x(base, 1))
    to_vss(cell, sd_x(base, 3))

    # decoders 1, 2 and 3: a nand and its inverter
    for index, select_row in ((1, SEL0_ROW), (2, SEL1_ROW), (3, None)):
        base = DECODER_BASE + index * DECODER_PITCH
        if index == 3:
            rows = [PICK_N_ROW[3], SEL0_ROW, SEL1_ROW]
        else:
            rows = [PICK_N_ROW[index], select_row, PICK_N_ROW[3]]
        decoder(cell, base, [1.5, 0.3, 0.3], [1.0, 1.0, 1.0],
                ["pick", "vdd", "pick_n", "vdd"], ["pick", "vss", None, "pick_n"], rows)
        through_gap(cell, sd_x(base, 0))
        cell.via1(sd_x(base, 0), PICK_ROW[index])
        for column in (1, 3):
            p_stripe(cell, sd_x(base, column))
            cell.via1(sd_x(base, column), VDD_ROW)
        p_stripe(cell, sd_x(base, 2))
        cell.via1(sd_x(base, 2), PICK_N_ROW[index])
        to_vss(cell, sd_x(base, 1))
        n_stripe(cell, sd_x(base, 3))
        cell.via1(sd_x(base, 3), LOCAL_N)
        cell.track(LOCAL_N, sd_x(base, 3), sd_x(base, 3) + 0.3)
        cell.riser(sd_x(base, 3) + 0.3, LOCAL_N, PICK_N_ROW[index])
        cell.via2(sd_x(base, 3) + 0.3, LOCAL_N)
        cell.via2(sd_x(base, 3) + 0.3, PICK_N_ROW[index])

    # select tracks, one from each pad to its decoder
    for index in range(4):
        decoder_base = DECODER_BASE + index * DECODER_PITCH
        cell.track(PICK_ROW[index], pads[index], sd_x(decoder_base, 3) + 0.3)
        cell.track(PICK_N_ROW[index], pads[index], sd_x(decoder_base, 3) + 0.3)
    cell.track(SEL0_ROW, SEL0_RISER, gate_x(DECODER_BASE + 3 * DECODER_PITCH, 1))
    cell.track(SEL1_ROW, gate_x(DECODER_BASE, 2), SEL1_RISER)
    cell.riser(SEL0_RISER, SEL0_ROW, HEIGHT)
    cell.via2(SEL0_RISER, SEL0_ROW)
    cell.riser(SEL1_RISER, SEL1_ROW, HEIGHT)
    cell.via2(SEL1_RISER, SEL1_ROW)

    # output jog onto the gap row at the right edge
    cell.riser(JOG_X, OUT_ROW, GAP_Y)
    cell.via2(JOG_X, OUT_ROW)
    cell.via2(JOG_X, GAP_Y)
    cell.rect(METAL2, JOG_X - 0.145, GAP_Y - 0.1, STAGE_WIDTH, GAP_Y + 0.1)
    return cell


# injector: nand with its start buffer, and the start route to the centre of the array

NAND_BASE = 0.9
START_ROW = P_ROW[2]


def nand_cell():
    cell = Cell("auroraring_nand")
    base = NAND_BASE
    riser_x = sd_x(base, 8) + 0.6
    centre = riser_x + 0.9 + 2 * PITCH
    width = 2 * centre
    rails(cell, width)

    # pull-down, 9.6 um a device in four fingers each, the full height of the nmos band
    cell.strip(base, "n", [2.4] * 8,
               ["vss", "mid", "outa", "mid", "vss", "mid", "outa", "mid", "vss"])
    cell.strip(base, "p", [0.3, 2.0, 2.0, 2.0], ["mid", "vdd", "outa", "vdd", "outa"])
    for index, net in enumerate(["start", "in", "in", "start", "start", "in", "in", "start"]):
        top_gate(cell, gate_x(base, index), N_BOT - 0.18, GAP_Y if net == "in" else START_ROW)

    for index in (0, 4, 8):
        to_vss(cell, sd_x(base, index))
    for index in (1, 3, 5, 7):
        n_stripe(cell, sd_x(base, index))
        cell.via1(sd_x(base, index), LOCAL_N)
    cell.track(LOCAL_N, sd_x(base, 0) - 0.3, sd_x(base, 7))
    through_gap(cell, sd_x(base, 2))
    cell.stripe(sd_x(base, 6), N_BOT, OUT_ROW + 0.2)
    for index in (2, 6):
        cell.via1(sd_x(base, index), OUT_ROW)

    # precharge device onto the middle node
    p_stripe(cell, sd_x(base, 0))
    cell.via1(sd_x(base, 0), LOCAL_P)
    cell.track(LOCAL_P, sd_x(base, 0) - 0.3, sd_x(base, 0))
    cell.riser(sd_x(base, 0) - 0.3, LOCAL_N, LOCAL_P)
    cell.via2(sd_x(base, 0) - 0.3, LOCAL_N)
    cell.via2(sd_x(base, 0) - 0.3, LOCAL_P)

    for index in (1, 3):
        p_stripe(cell, sd_x(base, index))
        cell.via1(sd_x(base, index), VDD_ROW)
    p_stripe(cell, sd_x(base, 4))
    for index in (2, 4):
        cell.via1(sd_x(base, index), LOCAL_P)
    cell.track(LOCAL_P, sd_x(base, 2), sd_x(base, 4))

    # ring input on the gap row, output jogged to the right edge
    cell.rect(METAL2, 0, GAP_Y - 0.1, gate_x(base, 6) + 0.145, GAP_Y + 0.1)
    jog = width - 0.4
    cell.track(OUT_ROW, sd_x(base, 2), jog)
    cell.riser(jog, OUT_ROW, GAP_Y)
    cell.via2(jog, OUT_ROW)
    cell.via2(jog, GAP_Y)
    cell.rect(METAL2, jog - 0.145, GAP_Y - 0.1, width, GAP_Y + 0.1)

    # start route: down to the centre line, where the turned copy continues it to nand b
    cell.track(START_ROW, gate_x(base, 0), riser_x)
    cell.riser(riser_x, 0, START_ROW)
    cell.via2(riser_x, START_ROW)
    cell.via2(riser_x, 0)
    cell.rect(METAL2, riser_x - 0.145, -0.1, centre, 0.1)
    return cell, width, centre


def buffer_cell(centre):
    cell = Cell("auroraring_start_buffer")
    base = centre - 2 * PITCH
    cell.strip(base, "p", [1.8, 3.0, 3.0], ["start_n", "vdd", "start_buf", "vdd"])
    cell.strip(base, "n", [1.2, 2.4, 2.4], ["start_n", "vss", "start_buf", "vss"])
    for index in range(3):
        x = gate_x(base, index)
        cell.finger(x, N_BOT - 0.18, TOP_PAD)
        cell.poly_contact(x, TOP_PAD, "metal3")
    cell.riser(gate_x(base, 0), TOP_PAD, HEIGHT)
    for index in (1, 2):
        cell.riser(gate_x(base, index), LOCAL_P, TOP_PAD)
        cell.via2(gate_x(base, index), LOCAL_P)
    through_gap(cell, sd_x(base, 0))
    cell.via1(sd_x(base, 0), LOCAL_P)
    cell.track(LOCAL_P, sd_x(base, 0), gate_x(base, 2))
    for index in (1, 3):
        p_stripe(cell, sd_x(base, index))
        cell.via1(sd_x(base, index), VDD_ROW)
        to_vss(cell, sd_x(base, index))
    through_gap(cell, centre)
    cell.via1(centre, LOCAL_N)
    cell.track(LOCAL_N, centre, centre)
    cell.via2(centre, LOCAL_N)
    cell.riser(centre, 0, LOCAL_N)
    cell.via2(centre, 0)
    return cell, gate_x(base, 0)


# row end: the ring turns to the other row, and the tap buffer or its dummy hangs on the node

TURN_X = 0.5
TAP_BASE = 1.4
LOAD_BASE = TAP_BASE + 4.2
TURN_WIDTH = LOAD_BASE + 2.4
TAP_X = TAP_BASE + 3.6
VDD_STRAP = TURN_WIDTH - 0.3


def turn_cell():
    cell = Cell("auroraring_turn")
    rails(cell, TURN_WIDTH, end=0.3)
    cell.rect(METAL1, 0, -VSS_RAIL[1], TURN_WIDTH, 0)
    cell.rect(ACTIV, 0, -PTAP[1], TURN_WIDTH - 0.3, 0)
    cell.rect(PSD, 0, -VSS_RAIL[1], TURN_WIDTH, 0)
    cell.rect(METAL1, 0, -VDD_RAIL[1], TURN_WIDTH, -VDD_RAIL[0])
    cell.rect(NWELL, 0, -NWELL_Y[1], 0.6, -NWELL_Y[0])

    # supply strap between the two rows
    middle = (VDD_RAIL[0] + VDD_RAIL[1]) / 2
    for y in (middle, -middle):
        cell.via1(VDD_STRAP, y)
        cell.landing(VDD_STRAP, y)
        cell.via2(VDD_STRAP, y)
    cell.riser(VDD_STRAP, -middle, middle)

    # ring turn
    cell.rect(METAL2, 0, GAP_Y - 0.1, gate_x(TAP_BASE, 0) + 0.145, GAP_Y + 0.1)
    cell.rect(METAL2, 0, -GAP_Y - 0.1, TURN_X + 0.145, -GAP_Y + 0.1)
    cell.riser(TURN_X, -GAP_Y, GAP_Y)
    cell.via2(TURN_X, GAP_Y)
    cell.via2(TURN_X, -GAP_Y)

    # tap buffer, four inverters
    first, second = TAP_BASE, TAP_BASE + 3 * PITCH
    cell.strip(first, "p", [0.7, 1.1], ["s1", "vdd", "s2"])
    cell.strip(first, "n", [0.5, 0.8], ["s1", "vss", "s2"])
    cell.strip(second, "p", [1.8, 2.8], ["s3", "vdd", "out"])
    cell.strip(second, "n", [1.3, 2.0], ["s3", "vss", "out"])
    top_gate(cell, gate_x(first, 0), N_BOT - 0.18, GAP_Y)
    links = [(first, 0, first, 1, LOCAL_P), (first, 2, second, 0, P_ROW[2]),
             (second, 0, second, 1, P_ROW[3])]
    for source_base, source, gate_base, gate, row in links:
        top_gate(cell, gate_x(gate_base, gate), N_BOT - 0.18, row)
        through_gap(cell, sd_x(source_base, source))
        cell.via1(sd_x(source_base, source), row)
        cell.track(row, sd_x(source_base, source), gate_x(gate_base, gate))
    for base in (first, second):
        p_stripe(cell, sd_x(base, 1))
        cell.via1(sd_x(base, 1), VDD_ROW)
        to_vss(cell, sd_x(base, 1))
    through_gap(cell, sd_x(second, 2))
    cell.via1(sd_x(second, 2), P_ROW[4])
    cell.track(P_ROW[4], sd_x(second, 2), TAP_X)
    cell.via2(TAP_X, P_ROW[4])
    cell.riser(TAP_X, P_ROW[4], HEIGHT)
    return cell


def load_cell():
    """Stand-in for the counter's clock input on the dummy: the tspc's two main clock gate pairs."""
    cell = Cell("auroraring_clock_load")
    base = LOAD_BASE
    cell.strip(base, "p", [1.0, 1.2], ["load1", "vdd", "load2"])
    cell.strip(base, "n", [1.0, 1.2], ["load1", "vss", "load2"])
    for index in range(2):
        x = gate_x(base, index)
        cell.finger(x, N_BOT - 0.18, TOP_PAD)
        cell.poly_contact(x, TOP_PAD, "metal2")
    cell.rect(METAL2, TAP_X - 0.19, TOP_PAD - 0.195, gate_x(base, 1) + 0.19, TOP_PAD + 0.195)
    cell.via2(TAP_X, TOP_PAD)
    through_gap(cell, sd_x(base, 0))
    through_gap(cell, sd_x(base, 2))
    p_stripe(cell, sd_x(base, 1))
    cell.via1(sd_x(base, 1), VDD_ROW)
    to_vss(cell, sd_x(base, 1))
    return cell


# array: two rows of nine tiles, the bottom row the top row turned about the centre

TOP_ROW = [13, 14, 15, 16, 0, 1, 2, 3, 4]


def core_cell(stage, nand, nand_width, buffer, start_x, turn, load):
    top = Cell("auroraring_core")
    cell = top.cell
    width = 8 * STAGE_WIDTH + nand_width
    centre = width / 2
    x = 0.0
    for element in TOP_ROW:
        tile = nand if element == 0 else stage
        cell.add(gdstk.Reference(tile.cell, (x, 0)))
        cell.add(gdstk.Reference(tile.cell, (2 * centre - x, 0), rotation=math.pi))
        if element:
            for bit, riser in enumerate((SEL0_RISER, SEL1_RISER)):
                top.label(METAL3, f"cfg{2 * element - 2 + bit}", x + riser, HEIGHT - 0.3)
                mirror = (element + 8 - 1) % 16 + 1
                top.label(METAL3, f"cfg{2 * mirror - 2 + bit}", 2 * centre - x - riser,
                          -HEIGHT + 0.3)
        else:
            cell.add(gdstk.Reference(buffer.cell, (x, 0)))
            top.label(METAL3, "start", x + start_x, HEIGHT - 0.3)
        x += nand_width if element == 0 else STAGE_WIDTH
    cell.add(gdstk.Reference(turn.cell, (width, 0)))
    cell.add(gdstk.Reference(turn.cell, (0, 0), rotation=math.pi))
    cell.add(gdstk.Reference(load.cell, (0, 0), rotation=math.pi))
    top.label(METAL3, "tap", width + TAP_X, HEIGHT - 0.3)
    top.label(METAL1, "vdd", centre, (VDD_RAIL[0] + VDD_RAIL[1]) / 2)
    top.label(METAL1, "vss", centre + 1.0, 0.25)
    return top, width


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/auroraring_core.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("auroraring", unit=1e-6, precision=1e-9)
    stage = stage_cell()
    nand, nand_width, centre = nand_cell()
    buffer, start_x = buffer_cell(centre)
    turn = turn_cell()
    load = load_cell()
    core, width = core_cell(stage, nand, nand_width, buffer, start_x, turn, load)
    library.add(stage.cell, nand.cell, buffer.cell, turn.cell, load.cell, core.cell)
    library.write_gds(str(out))
    (x0, y0), (x1, y1) = core.cell.bounding_box()
    print(f"auroraring_core: {x1 - x0:.2f} um x {y1 - y0:.2f} um = {(x1 - x0) * (y1 - y0):.0f} um2,"
          f" budget 2000 um2 for ring and injector")


if __name__ == "__main__":
    main()
