#!/usr/bin/env python3
"""Bias mirror of savquad (spice/bias_mirror.spice), drawn by hand from kit PCells into build/layout/bias_mirror.gds."""

import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
from kit import box, cuts, snap, stack  # noqa: E402

OUT = kit.ROOT / "build" / "layout" / "bias_mirror.gds"

# NMOS sink row, 67 fingers of 2.5 um at l = 2 um, all gates on NBOT and sources on VSSA.
# Each letter is one drain strip shared by two fingers; the last strip serves one finger only.
SINK_PATTERN = "VVMVDVRPpdVMVDVV" + "P" + "VVDVMVdrPRVDVMVV" + "p"
SINK_NET = {"M": "NBOT", "P": "N1P", "D": "VBPC1", "R": "N1R", "p": "N2P", "d": "VBPC2", "r": "N2R",
            "V": "VCMI"}
SINK_FINGERS = len(SINK_PATTERN) * 2 - 1
AXIS = (0.3 + 2.38 * SINK_FINGERS) / 2      # stage 2 is stage 1 mirrored about this line

# cascode row on IBIAS: units of two fingers (one finger for "p1"), each with its own diffusion
CASCODE_PATTERN = ["M", "P", "R", "p", "M", "r", "P", "M", "p1", "R", "P", "M"]
CASCODE_NET = {"M": ("NBOT", "IBIAS"), "P": ("N1P", "VBP1"), "R": ("N1R", "VBNC1"), "p": ("N2P", "VBP2"),
               "p1": ("N2P", "VBP2"), "r": ("N2R", "VBNC2")}
# The unit pitch and start put every cascode strip 1.19 um from the sink drain strips, so the risers
# from both rows pass each other in the channel between them.
CASCODE_X, CASCODE_PITCH = 36.89, 7.14

# rows and channels, bottom to top
Y_TIE = -2.0
Y_SINK = 0.0
LOWER = ["VCMI", "VBPC1", "VBPC2", "NBOT", "N1P", "N1R", "N2P", "N2R"]
Y_LOWER = {net: 3.3 + 0.6 * index for index, net in enumerate(LOWER)}
Y_IBIAS_GATE = 8.1
Y_CASCODE = 8.65
UPPER = ["IBIAS", "VBP1", "VBNC1", "VBP2", "VBNC2"]
Y_UPPER = {net: 11.95 + 0.6 * index for index, net in enumerate(UPPER)}
Y_VBPC = 14.95                  # VBPC1 on the left, VBPC2 on the right
Y_DROP = 15.4                   # PMOS drains leave the stage cell here
Y_VBN, Y_QG = 15.9, 16.5
Y_NWELL = 16.5
Y_PCASCODE = 17.5
Y_PSOURCE = 24.25
Y_PTOP = 33.05
Y_NTAP = 34.4
Y_NWELL_TOP = 35.8
Y_ROW_A, Y_ROW_B = 40.0, 75.0   # MIM rows
Y_VCMI_B = 85.0
LEFT = -9.6

TRACK = 0.30


def contact(cell, x, y):
    """Poly contact with its Metal1 pad; the poly under it is the caller's."""
    box(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(cell, "Metal1", x - 0.13, y - 0.18, x + 0.13, y + 0.18)


def via1(cell, x, y):
    box(cell, "Metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box(cell, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def riser(cell, x, y0, y1, width=0.2):
    box(cell, "Metal1", x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def drop(cell, x, y_from, y_track):
    """Metal1 from a strip end to a Metal2 track, with its via."""
    riser(cell, x, y_from, y_track)
    via1(cell, x, y_track)


def island(cell, x, y, lower):
    """TopMetal1 down to a lower metal through a Metal5 island, for a MIM top plate."""
    box(cell, "TopMetal1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)
    box(cell, "Metal5", x - 0.31, y - 0.31, x + 0.31, y + 0.31)
    box(cell, "TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    stack(cell, x, y, lower, "Metal5")


def tab(cell, x, y, plate_y):
    """Metal5 tab from a MIM bottom plate's lower edge down to (x, y), with Via4 to Metal4 there."""
    box(cell, "Metal5", x - 0.4, y - 0.4, x + 0.4, plate_y + 0.1)
    stack(cell, x, y, "Metal4", "Metal5")


def mim(cell, name, side, x, y):
    device = kit.pcell("cmim", name, w=f"{side}u", l=f"{side}u")
    kit.place(cell, device, x, y)


class Mos(kit.PlacedMos):
    """A placed kit MOS with the mirror's own gate buses."""

    def bus(self, side, x0, x1, contacts=(), bar=False):
        """Poly bus 0.40 to 0.70 um beyond one active edge, a stub from every finger, contacts at x."""
        if side == "top":
            b0, b1, edge = self.y1 + 0.40, self.y1 + 0.70, self.y1 + 0.18
        else:
            b0, b1, edge = self.y0 - 0.70, self.y0 - 0.40, self.y0 - 0.18
        for g0, g1 in self.gates:
            box(self.parent, "GatPoly", g0, min(edge, b0), g1, max(edge, b1))
        box(self.parent, "GatPoly", x0, b0, x1, b1)
        y = (b0 + b1) / 2
        for x in contacts:
            contact(self.parent, x, y)
        if bar:
            box(self.parent, "Metal1", x0 + 0.02, b0 + 0.02, x1 - 0.02, b1 - 0.02)
        return y


def draw_stage():
    """One stage's PMOS copies, its replica of the OTA's sink, and its four MIMs; stage 2 is its mirror."""
    cell = gdstk.Cell("bias_stage")

    # source pair (XP1S, XQ1S) on VBP1, cascodes (XP1C, XQ1C) below on VBPC1
    pair = Mos(cell, "pmos", 17.6, 1, 2, 0.0, Y_PSOURCE)
    ps, vdd, qs = pair.strips
    cascode_p = Mos(cell, "pmos", 5.75, 0.5, 1, 0.0, Y_PCASCODE)
    cascode_q = Mos(cell, "pmos", 5.75, 0.5, 1, 1.88, Y_PCASCODE)
    for x in (ps, qs):
        riser(cell, x, cascode_p.y1 - 0.2, pair.y0 + 0.2)
    riser(cell, vdd, pair.y1 - 0.2, Y_NTAP + 0.5)
    gate_y = pair.bus("top", -0.8, pair.gates[-1][1], contacts=[-0.5])

    # triode device (XP1T) with the diode (XP1D) under it
    triode = Mos(cell, "pmos", 2.5, 1, 1, 5.0, Y_PTOP - 2.5)
    diode = Mos(cell, "pmos", 5.75, 0.5, 1, 6.38, Y_PCASCODE)
    riser(cell, triode.strips[0], triode.y1 - 0.2, Y_NTAP + 0.5)
    riser(cell, triode.strips[1], diode.y1 - 0.2, triode.y0 + 0.2)
    head_x, head_y = 5.84, triode.y0 - 0.5
    g0, g1 = triode.gates[0]
    box(cell, "GatPoly", g0, head_y + 0.15, g1, triode.y0 - 0.18)
    box(cell, "GatPoly", head_x - 0.15, head_y - 0.15, head_x + 0.15, head_y + 0.15)
    contact(cell, head_x, head_y)

    # VBPC1: one poly bus under the three cascodes, contacted beside the diode and tied to its drain
    bus_y = cascode_p.bus("bottom", -0.2, diode.gates[0][1], contacts=[head_x])
    for device in (cascode_q, diode):
        for g0, g1 in device.gates:
            box(cell, "GatPoly", g0, bus_y - 0.15, g1, device.y0 - 0.18)
    riser(cell, head_x, bus_y, head_y)
    box(cell, "Metal1", head_x - 0.13, bus_y - 0.13, diode.strips[1] + 0.1, bus_y + 0.13)
    riser(cell, diode.strips[1], Y_DROP, diode.y0 + 0.2)

    # VBP1: the source pair's gate down the left side to XP1C's drain
    riser(cell, -0.5, 16.3, gate_y)
    box(cell, "Metal1", -0.6, 16.2, cascode_p.strips[1] + 0.1, 16.4)
    riser(cell, cascode_p.strips[1], Y_DROP, cascode_p.y0 + 0.2)

    # VBN1: XQ1C's drain on a Metal2 run to the replica and to its MIM
    riser(cell, cascode_q.strips[0], Y_VBN, cascode_q.y0 + 0.2)
    via1(cell, cascode_q.strips[0], Y_VBN)
    box(cell, "Metal2", -1.6 - TRACK / 2, Y_VBN - TRACK / 2, 3.8 + TRACK / 2, Y_VBN + TRACK / 2)

    # regulator pair (XP1R diode, XQ1L) on VBNC1
    regulator = Mos(cell, "pmos", 12, 1, 2, -6.0, Y_PTOP - 6.0)
    vbnc, vdd_r, qg = regulator.strips
    riser(cell, vdd_r, regulator.y1 - 0.2, Y_NTAP + 0.5)
    regulator.bus("top", -6.8, regulator.gates[-1][1], contacts=[-6.5])
    box(cell, "Metal1", -6.63, regulator.y1 - 0.25, vbnc + 0.08, regulator.y1 + 0.73)
    riser(cell, vbnc, Y_DROP, regulator.y0 + 0.2)
    riser(cell, qg, Y_QG, regulator.y0 + 0.2)
    via1(cell, qg, Y_QG)
    box(cell, "Metal2", qg - TRACK / 2 - 0.05, Y_QG - TRACK / 2, -2.3 + TRACK / 2, Y_QG + TRACK / 2)

    # replica of the OTA's sink with its regulated cascode (XQ1G, XQ1K, XQ1N), beside the sink row
    replica_gain = Mos(cell, "nmos", 4.5, 0.5, 1, -8.6, Y_SINK)
    replica_sink = Mos(cell, "nmos", 2.55, 1, 1, -6.6, Y_SINK)
    replica_cascode = Mos(cell, "nmos", 2.7, 0.5, 1, -4.0, Y_SINK)
    for x in (replica_gain.strips[1], replica_sink.strips[0]):
        riser(cell, x, Y_TIE + 0.5, Y_SINK + 0.2)

    # QX1: bridge under the sink and cascode, to the gain device's gate below it
    for x in (replica_sink.strips[1], replica_cascode.strips[0]):
        riser(cell, x, -0.7, Y_SINK + 0.2)
    box(cell, "Metal1", replica_sink.strips[1] - 0.1, -0.75, replica_cascode.strips[0] + 0.1, -0.5)
    gx = sum(replica_gain.gates[0]) / 2
    box(cell, "GatPoly", replica_gain.gates[0][0], -0.55, replica_gain.gates[0][1], -0.18)
    box(cell, "GatPoly", gx - 0.15, -0.7, gx + 0.15, -0.4)
    contact(cell, gx, -0.55)
    via1(cell, gx, -0.55)
    via1(cell, replica_sink.strips[1] + 0.6, -0.6)
    box(cell, "Metal2", gx - 0.15, -0.75, replica_sink.strips[1] + 0.75, -0.4)

    # QG1: the cascode's gate below, the gain device's drain above, up to XQ1L on Metal3
    cx = sum(replica_cascode.gates[0]) / 2
    box(cell, "GatPoly", replica_cascode.gates[0][0], -0.55, replica_cascode.gates[0][1], -0.18)
    box(cell, "GatPoly", cx - 0.15, -0.7, cx + 0.15, -0.4)
    contact(cell, cx, -0.55)
    via1(cell, cx, -0.55)
    box(cell, "Metal2", cx - 0.15, -0.7, -2.3, -0.4)
    stack(cell, -2.3, -0.55, "Metal2", "Metal3")
    riser(cell, replica_gain.strips[0], replica_gain.y1 - 0.2, 5.5)
    stack(cell, replica_gain.strips[0], 5.5, "Metal1", "Metal3")
    box(cell, "Metal3", replica_gain.strips[0], 5.3, -2.1, 5.7)
    box(cell, "Metal3", -2.5, -0.55, -2.1, Y_QG)
    stack(cell, -2.3, Y_QG, "Metal2", "Metal3")

    # VBN1: the cascode's drain to the sink's gate above them, up to XQ1C on Metal3
    sx = sum(replica_sink.gates[0]) / 2
    g0, g1 = replica_sink.gates[0]
    box(cell, "GatPoly", g0, replica_sink.y1 + 0.18, g1, replica_sink.y1 + 0.4)
    box(cell, "GatPoly", sx - 0.15, replica_sink.y1 + 0.4, sx + 0.15, replica_sink.y1 + 0.7)
    contact(cell, sx, replica_sink.y1 + 0.55)
    riser(cell, replica_cascode.strips[1], replica_cascode.y1 - 0.2, 3.25)
    box(cell, "Metal1", sx - 0.13, 2.95, -1.4, 3.25)
    stack(cell, -1.6, 3.1, "Metal1", "Metal3")
    box(cell, "Metal3", -1.8, 3.1, -1.4, Y_VBN)
    stack(cell, -1.6, Y_VBN, "Metal2", "Metal3")

    # MIMs: VBP1 and VBPC1 in row A, VBNC1 and VBN1 in row B
    mim(cell, "cmim_30", 30, -8.5, Y_ROW_A)
    mim(cell, "cmim_30", 30, 25.0, Y_ROW_A)
    mim(cell, "cmim_30", 30, -8.5, Y_ROW_B)
    mim(cell, "cmim_30", 30, 25.0, Y_ROW_B)

    # VBP1 plate from the source pair's gate contact
    stack(cell, -0.5, gate_y, "Metal1", "Metal4")
    box(cell, "Metal4", -0.7, gate_y, -0.3, 37.6)
    tab(cell, -0.5, 37.6, Y_ROW_A - 0.6)

    # VBPC1 plate from the triode's gate contact
    stack(cell, head_x, head_y, "Metal1", "Metal4")
    box(cell, "Metal4", head_x - 0.2, head_y, head_x + 0.2, 37.8)
    box(cell, "Metal4", head_x - 0.2, 37.4, 26.2, 37.8)
    tab(cell, 26.0, 37.6, Y_ROW_A - 0.6)

    # VBNC1 plate (row B) from the regulator's gate contact, under the VBP1 MIM
    stack(cell, -6.5, gate_y, "Metal1", "Metal4")
    box(cell, "Metal4", -6.7, gate_y, -6.3, 72.6)
    tab(cell, -6.5, 72.6, Y_ROW_B - 0.6)

    # VBN1 top plate through an island in the row gap
    stack(cell, 3.8, Y_VBN, "Metal2", "Metal4")
    box(cell, "Metal4", 3.6, Y_VBN, 4.0, 72.8)
    box(cell, "Metal4", 3.6, 72.4, 30.0, 72.8)
    island(cell, 30.0, 72.6, "Metal4")
    box(cell, "TopMetal1", 29.18, 72.6, 30.82, Y_ROW_B + 1.31)

    # VBN1's VSSA plate joins the VCMI MIM beside it
    box(cell, "Metal5", 55.0, 94.0, 60.0, 96.0)

    # VDDA top plates: an island on the tie row, joined plate to plate
    island(cell, 12.0, Y_NTAP + 0.5, "Metal1")
    box(cell, "TopMetal1", 11.18, Y_NTAP + 0.5, 12.82, Y_ROW_A + 1.31)
    box(cell, "TopMetal1", 20.5, 54.0, 26.0, 55.64)
    box(cell, "TopMetal1", 5.0, 69.0, 6.64, 76.0)
    return cell


def draw():
    top = gdstk.Cell("bias_mirror")

    # substrate tie under the whole block
    tie = kit.pcell("ptap1", "ptap1_bias", w=f"{round(2 * (AXIS - LEFT) - 0.6, 2)}u", l="1u")
    kit.place(top, tie, LEFT + 0.3, Y_TIE)

    # sink row, gate bus below, sources on a Metal2 bar strapped to the tie
    sink = Mos(top, "nmos", 2.5 * SINK_FINGERS, 2, SINK_FINGERS, 0.0, Y_SINK)
    right = sink.x1
    contacts = [snap(-1.0 + 0.5 * k) for k in range(int((right + 1.0) / 0.5) + 1)]
    sink.bus("bottom", -1.3, right + 0.3, contacts=contacts, bar=True)
    sources = sink.strips[0::2]
    for x in sources:
        box(top, "Metal1", x - 0.13, 0.15, x + 0.13, 1.05)
        cuts(top, "Via1", x - 0.13, 0.15, x + 0.13, 1.05)
    box(top, "Metal2", -0.2, 0.15, right + 0.2, 1.05)
    for x in sources[0::4] + [sources[-1]]:
        box(top, "Metal2", x - 0.3, Y_TIE + 0.1, x + 0.3, 1.05)
        cuts(top, "Via1", x - 0.3, Y_TIE + 0.1, x + 0.3, Y_TIE + 0.9)

    # sink drains up to the lower channel
    ends = {net: [] for net in LOWER + UPPER}
    for slot, letter in enumerate(SINK_PATTERN):
        net = SINK_NET[letter]
        x = sink.strips[2 * slot + 1]
        drop(top, x, sink.y1 - 0.2, Y_LOWER[net])
        ends[net].append(x)

    # NBOT from its track down to the gate bar, left of the row
    riser(top, -1.0, -0.55, Y_LOWER["NBOT"])
    via1(top, -1.0, Y_LOWER["NBOT"])
    ends["NBOT"].append(-1.0)

    # cascode units, gate bus below on IBIAS, sources down and drains up
    x = CASCODE_X
    gaps = [x - 0.6]
    for unit in CASCODE_PATTERN:
        fingers = 1 if unit == "p1" else 2
        device = Mos(top, "nmos", 2.5 * fingers, 2, fingers, x, Y_CASCODE)
        source, drain = CASCODE_NET[unit]
        for index, strip in enumerate(device.strips):
            if index % 2 == 0:
                drop(top, strip, device.y0 + 0.2, Y_LOWER[source])
                ends[source].append(strip)
            else:
                drop(top, strip, device.y1 - 0.2, Y_UPPER[drain])
                ends[drain].append(strip)
        for g0, g1 in device.gates:
            box(top, "GatPoly", g0, Y_IBIAS_GATE + 0.15, g1, device.y0 - 0.18)
        gaps.append((device.x1 + x + CASCODE_PITCH) / 2)
        x += CASCODE_PITCH
        last = device.x1
    gaps[-1] = last + 0.6
    box(top, "GatPoly", gaps[0] - 0.4, Y_IBIAS_GATE - 0.15, gaps[-1] + 0.4, Y_IBIAS_GATE + 0.15)
    for gx in gaps:
        contact(top, gx, Y_IBIAS_GATE)
        box(top, "Via1", gx - 0.095, Y_IBIAS_GATE - 0.095, gx + 0.095, Y_IBIAS_GATE + 0.095)
    box(top, "Metal2", gaps[0] - 0.4, Y_IBIAS_GATE - TRACK / 2, gaps[-1] + 0.4, Y_IBIAS_GATE + TRACK / 2)

    # IBIAS gate bus up to the diode's drain track
    riser(top, gaps[0], Y_IBIAS_GATE, Y_UPPER["IBIAS"])
    via1(top, gaps[0], Y_UPPER["IBIAS"])
    ends["IBIAS"].append(gaps[0])

    # both stages, stage 2 mirrored
    stage = draw_stage()
    kit.place(top, stage, 0, 0)
    kit.place(top, stage, 2 * AXIS, 0, rotation=math.pi, x_reflection=True)

    def mirror(x):
        return round(2 * AXIS - x, 3)

    # PMOS drains from the stage cells down to the upper channel, VBPC through its own track
    for x, net in ((1.03, "VBP"), (-5.85, "VBNC")):
        for stage_x, suffix in ((x, "1"), (mirror(x), "2")):
            drop(top, stage_x, Y_DROP, Y_UPPER[net + suffix])
            ends[net + suffix].append(stage_x)
    for stage_x, link_x, suffix in ((7.41, 33.0, "1"), (mirror(7.41), mirror(33.0), "2")):
        drop(top, stage_x, Y_DROP, Y_VBPC)
        box(top, "Metal2", min(stage_x, link_x) - 0.2, Y_VBPC - TRACK / 2, max(stage_x, link_x) + 0.2,
            Y_VBPC + TRACK / 2)
        stack(top, link_x, Y_VBPC, "Metal2", "Metal3")
        stack(top, link_x, Y_LOWER["VBPC" + suffix], "Metal2", "Metal3")
        box(top, "Metal3", link_x - 0.2, Y_LOWER["VBPC" + suffix], link_x + 0.2, Y_VBPC)
        ends["VBPC" + suffix].append(link_x)

    # VCMI group: XMA on the VDDA tie row, XMB in its own well on VCA beside it
    vca_diode = Mos(top, "pmos", 160, 1, 16, AXIS - 11.19, Y_PTOP - 10.0)
    for x in vca_diode.strips[0::2]:
        riser(top, x, vca_diode.y1 - 0.2, Y_NTAP + 0.5)
    vca_y = vca_diode.bus("bottom", vca_diode.x0 - 0.3, vca_diode.x1 + 0.3, contacts=vca_diode.strips[0::2])
    for x in vca_diode.strips[0::2]:
        box(top, "Via1", x - 0.095, vca_y - 0.095, x + 0.095, vca_y + 0.095)
    for x in vca_diode.strips[1::2]:
        drop(top, x, vca_diode.y0 + 0.2, 21.9)
    box(top, "Metal2", vca_diode.x0, 21.75, vca_diode.x1, vca_y + 0.15)

    diode_x = vca_diode.x1 + 3.0
    vcmi_diode = Mos(top, "pmos", 26.8, 0.26, 4, diode_x, 21.0)
    vcmi_y = vcmi_diode.bus("bottom", diode_x - 0.15, vcmi_diode.x1 + 0.15, contacts=vcmi_diode.strips[0::2])
    for x in vcmi_diode.strips[0::2]:
        box(top, "Via1", x - 0.095, vcmi_y - 0.095, x + 0.095, vcmi_y + 0.095)
        riser(top, x, vcmi_diode.y1 - 0.2, vcmi_diode.y1 + 1.3)
    for x in vcmi_diode.strips[1::2]:
        drop(top, x, vcmi_diode.y0 + 0.2, 19.95)
    box(top, "Metal2", diode_x - 0.1, 19.8, vcmi_diode.x1 + 0.1, vcmi_y + 0.15)
    well_tie = kit.pcell("ntap1", "ntap1_vca", w=f"{round(vcmi_diode.x1 - diode_x, 2)}u", l="1u")
    kit.place(top, well_tie, diode_x, vcmi_diode.y1 + 0.9)
    box(top, "Metal1", diode_x + 0.05, vcmi_diode.y1 + 0.9, vcmi_diode.x1 - 0.05, vcmi_diode.y1 + 1.3)
    box(top, "NWell", diode_x - 0.4, 20.6, vcmi_diode.x1 + 0.45, vcmi_diode.y1 + 2.4)

    # VCA from XMB's well tie over XMA to its drain bar
    vca_x = vca_diode.x1 - 0.6
    stack(top, vcmi_diode.strips[2], vcmi_diode.y1 + 1.1, "Metal1", "Metal3")
    box(top, "Metal3", vca_x - 0.2, vcmi_diode.y1 + 0.9, vcmi_diode.strips[2], vcmi_diode.y1 + 1.3)
    box(top, "Metal3", vca_x - 0.2, 22.0, vca_x + 0.2, vcmi_diode.y1 + 1.3)
    stack(top, vca_x, 22.2, "Metal2", "Metal3")

    # VCMI from XMB down to the sink row's track
    vcmi_x = vcmi_diode.strips[1]
    stack(top, vcmi_x, 20.0, "Metal2", "Metal3")
    stack(top, vcmi_x, Y_LOWER["VCMI"], "Metal2", "Metal3")
    box(top, "Metal3", vcmi_x - 0.2, Y_LOWER["VCMI"], vcmi_x + 0.2, 20.0)
    ends["VCMI"].append(vcmi_x)

    # tracks
    for net, xs in ends.items():
        y = Y_LOWER[net] if net in Y_LOWER else Y_UPPER[net]
        box(top, "Metal2", min(xs) - 0.2, y - TRACK / 2, max(xs) + 0.2, y + TRACK / 2)

    # VDDA: wells and the tie row
    box(top, "NWell", LEFT, Y_NWELL, 8.5, Y_NWELL_TOP)
    box(top, "NWell", mirror(8.5), Y_NWELL, mirror(LEFT), Y_NWELL_TOP)
    box(top, "NWell", vca_diode.x0 - 0.8, vca_diode.y0 - 0.75, vca_diode.x1 + 0.5, Y_NWELL_TOP)
    box(top, "NWell", LEFT, 33.3, mirror(LEFT), Y_NWELL_TOP)
    row = kit.pcell("ntap1", "ntap1_vdda", w=f"{round(2 * (AXIS - LEFT) - 0.6, 2)}u", l="1u")
    kit.place(top, row, LEFT + 0.3, Y_NTAP)

    # VCMI MIMs stacked on the axis, plates joined across the gap
    mim(top, "cmim_40", 40, AXIS - 20.0, Y_ROW_A)
    mim(top, "cmim_40", 40, AXIS - 20.0, Y_VCMI_B)
    box(top, "TopMetal1", AXIS + 9.0, Y_ROW_A + 39.0, AXIS + 10.64, Y_VCMI_B + 1.0)
    box(top, "Metal5", AXIS - 18.0, Y_ROW_A + 40.0, AXIS - 16.0, Y_VCMI_B)
    vcmi_cap_x = vcmi_diode.x1 - 0.4
    stack(top, vcmi_cap_x, vcmi_y, "Metal2", "Metal4")
    box(top, "Metal4", vcmi_cap_x - 0.2, vcmi_y, vcmi_cap_x + 0.2, 37.3)
    island(top, vcmi_cap_x, 37.3, "Metal4")
    box(top, "TopMetal1", vcmi_cap_x - 0.82, 37.3, vcmi_cap_x + 0.82, Y_ROW_A + 1.31)

    # VSSA to the VCMI plates, and through them to both VBN plates
    vss_x = AXIS - 17.9
    stack(top, vss_x, Y_TIE + 0.5, "Metal1", "Metal4")
    box(top, "Metal4", vss_x - 0.2, Y_TIE + 0.5, vss_x + 0.2, 37.6)
    tab(top, vss_x, 37.6, Y_ROW_A - 0.6)

    # ports
    for port, metal, x, y in [
        ("IBIAS", "Metal2", gaps[0], Y_UPPER["IBIAS"]),
        ("VBP1", "Metal2", 1.03, Y_UPPER["VBP1"]), ("VBPC1", "Metal2", 20.0, Y_VBPC),
        ("VBNC1", "Metal2", -5.85, Y_UPPER["VBNC1"]), ("VBN1", "Metal2", 3.0, Y_VBN),
        ("VBP2", "Metal2", mirror(1.03), Y_UPPER["VBP2"]), ("VBPC2", "Metal2", mirror(20.0), Y_VBPC),
        ("VBNC2", "Metal2", mirror(-5.85), Y_UPPER["VBNC2"]), ("VBN2", "Metal2", mirror(3.0), Y_VBN),
        ("VCMI", "Metal2", AXIS, Y_LOWER["VCMI"]),
        ("VDDA", "Metal1", AXIS, Y_NTAP + 0.5), ("VSSA", "Metal1", AXIS, Y_TIE + 0.5),
    ]:
        kit.label(top, port, metal, x, y)
    return top


if __name__ == "__main__":
    cell = draw()
    cell.flatten()
    kit.write(cell, OUT)
    print(f"wrote {OUT.relative_to(kit.ROOT)}")
