#!/usr/bin/env python3
"""OTA of savquad (spice/ota.spice), drawn by hand from kit PCells into build/layout/ota.gds and ota_core.gds."""

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bootstrap_switch  # noqa: E402
import kit  # noqa: E402
from kit import box, cuts, snap, stack  # noqa: E402

OUT = kit.ROOT / "build" / "layout" / "ota.gds"

BUS = (0.40, 0.70)      # gate bus poly, from the active edge
BAR = (0.42, 0.68)      # its Metal1 bar


class Mos(kit.PlacedMos):
    """A placed kit MOS with the OTA's own S/D bars and gate buses."""

    def sd(self, strips, y0, y1, left=None, right=None):
        """Metal1 pads and Via1 on the given strips between y0 and y1, under one Metal2 bar."""
        for index in strips:
            x = self.strips[index]
            box(self.parent, "Metal1", x - 0.13, y0, x + 0.13, y1)
            cuts(self.parent, "Via1", x - 0.13, y0, x + 0.13, y1)
        xs = [self.strips[i] for i in strips]
        x0 = min(xs) - 0.2 if left is None else left
        x1 = max(xs) + 0.2 if right is None else right
        box(self.parent, "Metal2", x0, y0, x1, y1)
        return (x0, y0, x1, y1)

    def gate(self, fingers, side, left=None, right=None, reach=None, contacts=True):
        """Poly stubs from the given fingers to a gate bus above ("top") or below, with its Metal1 bar."""
        if side == "top":
            edge, sign = self.y1 + 0.18, 1
            b0, b1 = self.y1 + BUS[0], self.y1 + BUS[1]
            m0, m1 = self.y1 + BAR[0], self.y1 + BAR[1]
        else:
            edge, sign = self.y0 - 0.18, -1
            b0, b1 = self.y0 - BUS[1], self.y0 - BUS[0]
            m0, m1 = self.y0 - BAR[1], self.y0 - BAR[0]
        if reach is not None:
            b0, b1 = (b0, reach) if sign > 0 else (reach, b1)
        for index in fingers:
            g0, g1 = self.gates[index]
            box(self.parent, "GatPoly", g0, edge, g1, b0 if sign > 0 else b1)
        xs = [self.gates[i][0] for i in fingers] + [self.gates[i][1] for i in fingers]
        x0 = min(xs) if left is None else left
        x1 = max(xs) if right is None else right
        box(self.parent, "GatPoly", x0, b0, x1, b1)
        box(self.parent, "Metal1", x0 + 0.02, m0, x1 - 0.02, m1)
        count = int((x1 - x0 - 0.3) / 0.5)
        for k in range(count + 1 if contacts else 0):
            cx = snap(x0 + 0.15 + k * (x1 - x0 - 0.3) / max(count, 1))
            box(self.parent, "Cont", cx - 0.08, (m0 + m1) / 2 - 0.08, cx + 0.08, (m0 + m1) / 2 + 0.08)
        return (m0 + m1) / 2


def island(cell, x, y, lower="Metal4"):
    """TopMetal1 down to a lower metal through a Metal5 island, for a MIM top plate."""
    x, y = snap(x), snap(y)
    box(cell, "TopMetal1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)
    box(cell, "Metal5", x - 0.31, y - 0.31, x + 0.31, y + 0.31)
    box(cell, "TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    stack(cell, x, y, lower, "Metal5")


def strap(cell, x0, x1, y0, y1, buses):
    """A vertical Metal3 strap over y0 to y1 and every Metal2 bus it lands on, with Via2 to each."""
    ys = [y0, y1] + [bus[1] for bus in buses] + [bus[3] for bus in buses]
    box(cell, "Metal3", x0, min(ys), x1, max(ys))
    for bx0, by0, bx1, by1 in buses:
        cuts(cell, "Via2", max(x0, bx0), by0, min(x1, bx1), by1)


def tap(cell, kind, x0, x1, y0):
    """A row of substrate or well ties, 1 um tall, from x0 to x1."""
    width = round(x1 - x0, 2)
    device = kit.pcell(kind, f"{kind}_{width}".replace(".", "p"), w=f"{width}u", l="1u")
    kit.place(cell, device, x0, y0)
    return (x0 + 0.16, y0 + 0.03, x1 - 0.16, y0 + 0.97)


def alternate(count, first):
    return [i for i in range(count + 1) if i % 2 == first]


# floor plan of the left half, mirrored about x = 0 for the right half
CENTRE = 20.85          # half width of the tail rows
SIDE = -24.85           # inner edge of the side columns
OUTER = -70.0           # outer edge of the well and tie rows
TRUNK_OUT = (-24.5, -23.7)
TRUNK_FOLD = (-22.6, -21.8)
TRUNK_VDD = (-22.9, -21.9)
TRUNK_GATE = (-53.0, -52.2)
ROW1 = -8.8             # tail and source row, tops at 0
ROW2_TOP = -11.0        # cascode, load and second tail row, tops here
WELL_TIE = -21.8        # lower VDDA well tie row
INPUT = -36.6           # input pair, 10 um tall
NMOS_TOP = -24.5        # NMOS cascode and regulator tops
SINK_A, SINK_B = -39.55, -43.2
SUB_TIE_A, SUB_TIE_B = -36.0, -45.2


def upper(device, margin=0.15):
    return device.y0 + device.wf / 2 + margin, device.y1 - 0.15


def lower(device, margin=0.15):
    return device.y0 + 0.15, device.y0 + device.wf / 2 - margin


def draw_half(name, sense_tied):
    """Left half of the core: P side sources, cascodes, regulator, sinks."""
    half = gdstk.Cell(f"{name}_half")

    # PMOS sources and cascodes
    source = Mos(half, "pmos", 264, 1, 30, SIDE - 41.7, ROW1)
    for index in alternate(30, 0):
        x = source.strips[index]
        box(half, "Metal1", x - 0.08, source.y1, x + 0.08, 1.5)
    source_drain = source.sd(alternate(30, 1), ROW1 + 0.15, ROW1 + 4.65)
    source.gate(range(30), "bottom", left=OUTER + 2.6, right=-CENTRE - 0.6)
    stack(half, OUTER + 2.9, ROW1 - 0.55, "Metal1", "Metal2")
    box(half, "GatPoly", -CENTRE - 0.8, ROW1 - BUS[1], -CENTRE, ROW1 - BUS[0])

    cascode = Mos(half, "pmos", 172.5, 0.5, 30, SIDE - 26.7, ROW2_TOP - 5.75)
    cascode_source = cascode.sd(alternate(30, 1), *upper(cascode, 0.0))
    cascode_drain = cascode.sd(alternate(30, 0), *lower(cascode, 0.3))
    cascode.gate(range(30), "top", right=SIDE + 1.0)
    stack(half, SIDE + 0.65, ROW2_TOP + 0.55, "Metal1", "Metal4")
    box(half, "Metal4", SIDE + 0.45, ROW2_TOP + 0.35, 0, ROW2_TOP + 0.75)
    for k in range(6):
        x = cascode.x0 + 1.0 + k * 4.7
        strap(half, x, x + 1.0, source_drain[1], cascode_source[3], [source_drain, cascode_source])

    # regulator load
    load = Mos(half, "pmos", 60, 1, 10, TRUNK_GATE[0] - 0.55 - 14.1, ROW2_TOP - 6.0)
    for index in alternate(10, 0):
        x = load.strips[index]
        box(half, "Metal1", x - 0.08, WELL_TIE + 0.5, x + 0.08, load.y0)
    load_drain = load.sd(alternate(10, 1), *upper(load, -1.0), right=TRUNK_GATE[1])
    load.gate(range(10), "top", right=TRUNK_GATE[0] - 0.05)
    bus_y = ROW2_TOP + 0.55
    x = TRUNK_GATE[0] - 0.45
    stack(half, x, bus_y, "Metal1", "Metal3")
    box(half, "Metal3", x - 0.2, bus_y, x + 0.2, ROW2_TOP + 1.55)
    stack(half, x, ROW2_TOP + 1.35, "Metal3", "Metal4")
    box(half, "Metal4", x - 0.2, ROW2_TOP + 1.15, 0, ROW2_TOP + 1.55)

    # NMOS cascode and regulator
    nmos = Mos(half, "nmos", 81, 0.5, 30, SIDE - 26.7, NMOS_TOP - 2.7)
    nmos_drain = nmos.sd(alternate(30, 0), *upper(nmos), right=TRUNK_OUT[1])
    nmos_source = nmos.sd(alternate(30, 1), *lower(nmos), right=TRUNK_FOLD[1])
    gate_y = nmos.gate(range(30), "top", left=TRUNK_GATE[0] + 0.1)
    stack(half, sum(TRUNK_GATE) / 2, gate_y, "Metal1", "Metal3")
    for k in range(6):
        x = cascode.x0 + 1.0 + k * 4.7
        strap(half, x, x + 1.0, nmos_drain[1], cascode_drain[3], [cascode_drain, nmos_drain])

    regulator = Mos(half, "nmos", 45, 0.5, 5, TRUNK_GATE[0] - 0.55 - 4.7, NMOS_TOP - 9.0)
    regulator_drain = regulator.sd([1, 3, 5], *upper(regulator), right=TRUNK_GATE[1])
    regulator_source = regulator.sd([0, 2, 4], *lower(regulator))
    sense_y = regulator.gate(range(5), "bottom", right=-49.8)
    if sense_tied:
        stack(half, -50.3, sense_y, "Metal1", "Metal3")
    strap(half, TRUNK_GATE[0], TRUNK_GATE[1], regulator_drain[1], load_drain[3], [load_drain, regulator_drain])
    strap(half, -57.0, -56.2, SUB_TIE_A + 0.5, regulator_source[3], [regulator_source])
    stack(half, -56.6, SUB_TIE_A + 0.5, "Metal1", "Metal3", 0.8)

    # sinks, VBN and CMC units of five fingers, with one centroid per side
    sink_a = Mos(half, "nmos", 76.5, 1, 30, SIDE - 41.7, SINK_A)
    sink_b = Mos(half, "nmos", 76.5, 1, 30, SIDE - 41.7, SINK_B)
    pattern_a, pattern_b = "VCCVVC", "CVVCCV"

    def fingers(pattern, unit):
        return [5 * group + k for group, name in enumerate(pattern) if name == unit for k in range(5)]

    sink_a.gate(fingers(pattern_a, "V"), "top", left=OUTER + 2.8)
    sink_a.gate(fingers(pattern_a, "C"), "bottom", left=OUTER + 1.5, right=-20.2, reach=sink_b.y1 + BUS[0])
    sink_b.gate(fingers(pattern_b, "C"), "top", left=OUTER + 1.5, contacts=False)
    sink_b.gate(fingers(pattern_b, "V"), "bottom", left=OUTER + 2.8, right=-20.2)
    drain_a = sink_a.sd(alternate(30, 1), *upper(sink_a), right=TRUNK_FOLD[1])
    vss_a = sink_a.sd(alternate(30, 0), *lower(sink_a))
    vss_b = sink_b.sd(alternate(30, 0), *upper(sink_b))
    drain_b = sink_b.sd(alternate(30, 1), *lower(sink_b), right=TRUNK_FOLD[1])
    box(half, "Metal2", vss_a[0], vss_b[3], vss_a[2], vss_a[1])
    for x in (-65.0, -59.0, -53.0, -47.0, -41.0, -35.0, -29.0):
        strap(half, x - 0.4, x + 0.4, SUB_TIE_B + 0.5, SUB_TIE_A + 0.5, [vss_a, vss_b])
        stack(half, x, SUB_TIE_A + 0.5, "Metal1", "Metal3", 0.8)
        stack(half, x, SUB_TIE_B + 0.5, "Metal1", "Metal3", 0.8)
    for x in (-50.3, -44.0, -38.0, -32.0, -26.3):
        strap(half, x - 0.4, x + 0.4, drain_b[1], nmos_source[3], [nmos_source, drain_a, drain_b])
    vbn_x = OUTER + 3.1
    stack(half, vbn_x, sink_a.y1 + 0.55, "Metal1", "Metal3")
    stack(half, vbn_x, sink_b.y0 - 0.55, "Metal1", "Metal3")
    box(half, "Metal3", vbn_x - 0.2, sink_b.y0 - 0.55, vbn_x + 0.2, sink_a.y1 + 0.55)
    stack(half, OUTER + 1.8, sink_b.y1 + 0.55, "Metal1", "Metal4")

    # trunks beside the centre column
    strap(half, *TRUNK_FOLD, drain_b[1], INPUT + 9.8, [nmos_source, drain_a, drain_b])
    strap(half, *TRUNK_OUT, SUB_TIE_B - 1.0, nmos_drain[3], [nmos_drain])
    for y in (1.5, WELL_TIE + 0.5):
        stack(half, sum(TRUNK_VDD) / 2, y, "Metal1", "Metal3", 0.8)
        stack(half, OUTER + 0.8, y, "Metal1", "Metal3", 0.8)
    box(half, "Metal3", TRUNK_VDD[0], WELL_TIE + 0.1, TRUNK_VDD[1], 1.9)
    box(half, "Metal3", OUTER + 0.4, WELL_TIE + 0.1, OUTER + 1.2, 1.9)

    # substrate ties
    tap(half, "ptap1", OUTER + 0.5, -23.0, SUB_TIE_A)
    tap(half, "ptap1", OUTER + 0.5, -23.0, SUB_TIE_B)

    draw_refresh(half)
    return half


SWITCH_OUT = (-44.0, -78.5)     # XSOP, output side in PH2
SWITCH_VCM = (-70.0, -80.5)     # XSVP, VCM side in PH1, lower so its tracks pass between XSOP's pins
SENSE_CAP = (-13.0, -59.0)      # XCCP, 10 um
REFRESH_CAP = (-11.0, -70.0)    # XCRP, 7 um
CMC_Y, VBN_Y = SINK_B + 3.1, SINK_B - 0.55


def draw_refresh(half):
    """Common-mode refresh of the P side: two bootstrapped switches, two MIMs, two NMOS switches."""
    switch = bootstrap_switch.draw()
    pins = {}
    for name, (x, y) in (("out", SWITCH_OUT), ("vcm", SWITCH_VCM)):
        kit.place(half, switch, x, y)
        pins[name] = {net: (x + px, y + py) for net, (px, py) in bootstrap_switch.PINS.items()}
        for px, py in pins[name].values():
            stack(half, px, py, "Metal2", "Metal4")

    def track(pin, x1, width=0.3):
        px, py = pin
        box(half, "Metal4", px, py - width / 2, x1, py + width / 2)

    # shared nets run to the axis, where the mirror half meets them
    for net in ("VDDA", "CLK", "CLKB", "VSSA"):
        track(pins["out"][net], 0)
        track(pins["vcm"][net], 0)
    track(pins["vcm"]["A"], 0)
    vdd_low = pins["vcm"]["VDDA"][1]
    box(half, "Metal4", OUTER + 0.4, vdd_low - 0.15, pins["vcm"]["VDDA"][0], vdd_low + 0.15)
    box(half, "Metal3", OUTER + 0.4, vdd_low - 0.2, OUTER + 1.2, WELL_TIE + 0.1)
    cuts(half, "Via3", OUTER + 0.4, vdd_low - 0.15, OUTER + 1.2, vdd_low + 0.15, margin=0.05)
    for x, y0, y1 in ((-17.5, vdd_low, pins["out"]["VDDA"][1]),
                      (-11.0, pins["vcm"]["VSSA"][1], pins["out"]["VSSA"][1])):
        box(half, "Metal3", x - 0.2, y0 - 0.2, x + 0.2, y1 + 0.2)
        stack(half, x, y0, "Metal3", "Metal4")
        stack(half, x, y1, "Metal3", "Metal4")
    # core VSSA down to the switches' ground
    vss_y = pins["vcm"]["VSSA"][1]
    box(half, "Metal3", -29.4, vss_y - 0.2, -28.6, SUB_TIE_B + 0.5)
    stack(half, -29.0, vss_y, "Metal3", "Metal4")

    # output: trunk to XSOP's A and to the sense capacitor's Metal5 plate
    out_x, out_y = pins["out"]["A"]
    box(half, "Metal3", TRUNK_OUT[0], out_y - 0.15, out_x, out_y + 0.15)
    box(half, "Metal3", TRUNK_OUT[0], out_y - 0.15, TRUNK_OUT[1], SUB_TIE_B - 1.0)
    sense = kit.pcell("cmim", "cmim_10", w="10u", l="10u")
    kit.place(half, sense, *SENSE_CAP)
    tab_y = SENSE_CAP[1] + 5.0
    box(half, "Metal4", TRUNK_OUT[0], tab_y - 0.2, SENSE_CAP[0] - 1.3, tab_y + 0.2)
    cuts(half, "Via3", TRUNK_OUT[0], tab_y - 0.2, TRUNK_OUT[1], tab_y + 0.2)
    box(half, "Metal5", SENSE_CAP[0] - 2.2, tab_y - 0.3, SENSE_CAP[0] - 0.6, tab_y + 0.3)
    cuts(half, "Via4", SENSE_CAP[0] - 2.2, tab_y - 0.2, SENSE_CAP[0] - 1.3, tab_y + 0.2)

    # refresh capacitor: RESP below on Metal5, REFP above on TopMetal1
    refresh = kit.pcell("cmim", "cmim_7", w="7u", l="7u")
    kit.place(half, refresh, *REFRESH_CAP)
    tab_x0, tab_x1 = REFRESH_CAP[0] - 2.0, REFRESH_CAP[0] - 0.6
    box(half, "Metal5", tab_x0, pins["vcm"]["B"][1] - 0.2, tab_x1, pins["out"]["B"][1] + 0.2)
    for pin in (pins["out"]["B"], pins["vcm"]["B"]):
        track(pin, tab_x1 - 0.4)
        cuts(half, "Via4", tab_x0, pin[1] - 0.15, tab_x1 - 0.4, pin[1] + 0.15, margin=0.05)
    ref_x = REFRESH_CAP[0] + 3.5
    ref_y = REFRESH_CAP[1] - 3.0
    box(half, "TopMetal1", ref_x - 0.82, ref_y, ref_x + 0.82, REFRESH_CAP[1] + 1.2)
    island(half, ref_x, ref_y)

    # NMOS refresh switches: XSBP to VBN in PH1, XSCP to CMC in PH2
    switch_y = -75.5
    to_vbn = Mos(half, "nmos", 1, 0.13, 1, -15.0, switch_y)
    to_cmc = Mos(half, "nmos", 1, 0.13, 1, -4.0, switch_y)
    jog_y = switch_y + 0.5
    for device, left_net, right_net in ((to_vbn, "VBN", "REFP"), (to_cmc, "REFP", "CMC")):
        left, right = device.strips
        box(half, "Metal1", left - 1.15, jog_y - 0.2, left, jog_y + 0.2)
        box(half, "Metal1", right, jog_y - 0.2, right + 0.9, jog_y + 0.2)
        for x, net in ((left - 1.15, left_net), (right + 0.9, right_net)):
            stack(half, x, jog_y, "Metal1", "Metal4" if net == "REFP" else "Metal3")
        gx = sum(device.gates[0]) / 2
        device.gate([0], "bottom", left=gx - 0.365, right=gx + 0.365)
    refp_left, refp_right = to_vbn.strips[1] + 0.9, to_cmc.strips[0] - 1.15
    box(half, "Metal4", refp_left, jog_y - 0.2, refp_right, jog_y + 0.2)
    box(half, "Metal4", ref_x - 0.2, jog_y, ref_x + 0.2, ref_y)
    gate_y = switch_y - 0.55
    vbn_gate_x = sum(to_vbn.gates[0]) / 2
    stack(half, vbn_gate_x, gate_y, "Metal1", "Metal3")
    ph1_y = pins["vcm"]["CLK"][1]
    box(half, "Metal3", vbn_gate_x - 0.2, ph1_y - 0.2, vbn_gate_x + 0.2, gate_y)
    stack(half, vbn_gate_x, ph1_y, "Metal3", "Metal4")
    cmc_gate_x = sum(to_cmc.gates[0]) / 2
    stack(half, cmc_gate_x, gate_y, "Metal1", "Metal4")
    box(half, "Metal4", cmc_gate_x - 0.2, pins["out"]["CLK"][1], cmc_gate_x + 0.2, gate_y)
    box(half, "Metal3", -16.4, jog_y - 0.2, -15.6, VBN_Y + 0.2)
    stack(half, -16.0, VBN_Y, "Metal3", "Metal4")
    box(half, "Metal3", to_cmc.strips[1] + 0.9, jog_y - 0.2, 0, jog_y + 0.2)
    tie = tap(half, "ptap1", -11.5, -10.5, switch_y - 1.1)
    stack(half, -11.0, (tie[1] + tie[3]) / 2, "Metal1", "Metal3")
    box(half, "Metal3", -11.2, (tie[1] + tie[3]) / 2, -10.8, pins["vcm"]["VSSA"][1])

    # VBN and CMC from the sink buses to the axis
    for y in (CMC_Y, VBN_Y):
        stack(half, -20.6, y, "Metal1", "Metal4")
        box(half, "Metal4", -20.8, y - 0.2, 0, y + 0.2)


def draw(name="ota"):
    """The OTA, or with name "ota_core" the same core with its regulator sense pins left open."""
    top = gdstk.Cell(name)
    half = draw_half(name, name == "ota")
    kit.place(top, half, 0, 0)
    kit.place(top, half, 0, 0, rotation=3.141592653589793, x_reflection=True)

    # tail, two rows of 30 fingers joined by one gate bus
    tail_a = Mos(top, "pmos", 264, 1, 30, -CENTRE, ROW1)
    tail_b = Mos(top, "pmos", 264, 1, 30, -CENTRE, ROW2_TOP - 8.8)
    for index in alternate(30, 0):
        x = tail_a.strips[index]
        box(top, "Metal1", x - 0.08, tail_a.y1, x + 0.08, 1.5)
        box(top, "Metal1", x - 0.08, WELL_TIE + 0.5, x + 0.08, tail_b.y0)
    tail_drain_a = tail_a.sd(alternate(30, 1), ROW1 + 0.15, ROW1 + 4.65)
    tail_drain_b = tail_b.sd(alternate(30, 1), tail_b.y1 - 4.65, tail_b.y1 - 0.15)
    tail_a.gate(range(30), "bottom", left=-CENTRE - 0.3, right=CENTRE + 0.3, reach=tail_b.y1 + BUS[0])
    tail_b.gate(range(30), "top")

    # VDDA well and its ties
    box(top, "NWell", OUTER - 0.3, WELL_TIE - 0.5, -OUTER + 0.3, 2.3)
    for y in (1.0, WELL_TIE):
        row = tap(top, "ntap1", OUTER, -OUTER, y)
        box(top, "Metal2", *row)
        for x0, x1 in ((OUTER + 1.6, TRUNK_VDD[0] - 0.3), (TRUNK_VDD[1] + 0.3, -TRUNK_VDD[1] - 0.3),
                       (-TRUNK_VDD[0] + 0.3, -OUTER - 1.6)):
            cuts(top, "Via1", x0, row[1], x1, row[3])

    # input pair in its own well on TAIL
    # Drains sit on the even strips, so each drain serves two fingers of one side (one at the
    # ends); alternating the pairs keeps the halves' centroids within 1/15 of a finger pitch.
    pair = Mos(top, "pmos", 300, 0.26, 30, -9.75, INPUT)
    foldp = [0] + [2 * k for k in range(1, 15) if k % 2 == 0]
    foldn = [2 * k for k in range(1, 15) if k % 2 == 1] + [30]
    inn = [0] + [f for k in range(2, 15, 2) for f in (2 * k - 1, 2 * k)]
    inp = [f for f in range(30) if f not in inn]
    foldp_bus = pair.sd(foldp, INPUT + 7.0, INPUT + 9.8, left=TRUNK_FOLD[0])
    tail_bus = pair.sd(alternate(30, 1), INPUT + 3.6, INPUT + 6.4)
    foldn_bus = pair.sd(foldn, INPUT + 0.2, INPUT + 3.0, right=-TRUNK_FOLD[0])
    for bus, x in ((foldp_bus, TRUNK_FOLD), (foldn_bus, (-TRUNK_FOLD[1], -TRUNK_FOLD[0]))):
        cuts(top, "Via2", min(x), bus[1], max(x), bus[1] + 1.5)
    pair.gate(inn, "top", left=-10.6)
    pair.gate(inp, "bottom", right=10.6)
    stack(top, -10.35, pair.y1 + 0.55, "Metal1", "Metal2")
    stack(top, 10.35, pair.y0 - 0.55, "Metal1", "Metal2")
    box(top, "NWell", -11.4, INPUT - 2.3, 11.4, NMOS_TOP + 0.3)
    input_tie_top = tap(top, "ntap1", -10.9, 10.9, pair.y1 + 1.1)
    input_tie_bottom = tap(top, "ntap1", -10.9, 10.9, pair.y0 - 2.0)
    for x in (-8.0, -4.0, 0.0, 4.0, 8.0):
        strap(top, x - 0.5, x + 0.5, input_tie_bottom[1], tail_drain_a[3],
              [tail_drain_a, tail_drain_b, tail_bus])
        stack(top, x, input_tie_top[1] + 0.47, "Metal1", "Metal2", 0.8)
        stack(top, x, input_tie_bottom[1] + 0.47, "Metal1", "Metal2", 0.8)
        cuts(top, "Via2", x - 0.4, input_tie_top[1] + 0.07, x + 0.4, input_tie_top[1] + 0.87)
        cuts(top, "Via2", x - 0.4, input_tie_bottom[1] + 0.07, x + 0.4, input_tie_bottom[1] + 0.87)
    for x in (-19.6, -16.0, -12.4, 12.4, 16.0, 19.6):
        strap(top, x - 0.5, x + 0.5, tail_drain_b[1], tail_drain_a[3], [tail_drain_a, tail_drain_b])

    # CMC spine on the axis, with the sense capacitors' top plates bridged across it
    box(top, "Metal3", -0.4, -75.2, 0.4, CMC_Y + 0.2)
    cuts(top, "Via3", -0.4, CMC_Y - 0.2, 0.4, CMC_Y + 0.2)
    bridge_y = SENSE_CAP[1] + 5.0
    box(top, "TopMetal1", SENSE_CAP[0] + 8.8, bridge_y - 0.82, -SENSE_CAP[0] - 8.8, bridge_y + 0.82)
    island(top, 0, bridge_y, "Metal3")

    # ports
    for port, metal, x, y in [
        ("PH1", "Metal4", 0, SWITCH_VCM[1] + bootstrap_switch.PINS["CLK"][1]),
        ("PH1B", "Metal4", 0, SWITCH_VCM[1] + bootstrap_switch.PINS["CLKB"][1]),
        ("PH2", "Metal4", 0, SWITCH_OUT[1] + bootstrap_switch.PINS["CLK"][1]),
        ("PH2B", "Metal4", 0, SWITCH_OUT[1] + bootstrap_switch.PINS["CLKB"][1]),
        ("VCM", "Metal4", 0, SWITCH_VCM[1] + bootstrap_switch.PINS["A"][1]),
        ("INN", "Metal2", -10.35, pair.y1 + 0.55), ("INP", "Metal2", 10.35, pair.y0 - 0.55),
        ("VDDA", "Metal1", 0, 1.5), ("VSSA", "Metal1", OUTER + 1.5, SUB_TIE_B + 0.5),
        ("VBP", "Metal2", OUTER + 2.9, ROW1 - 0.55), ("VBPC", "Metal4", 0, ROW2_TOP + 0.55),
        ("VBNC", "Metal4", 0, ROW2_TOP + 1.35), ("VBN", "Metal3", OUTER + 3.1, SINK_A - 1.8),
        ("CMC", "Metal4", OUTER + 1.8, SINK_B + 3.1),
        ("OUTP", "Metal3", sum(TRUNK_OUT) / 2, SUB_TIE_B - 0.5),
        ("OUTN", "Metal3", -sum(TRUNK_OUT) / 2, SUB_TIE_B - 0.5),
    ]:
        kit.label(top, port, metal, x, y)
    if name == "ota_core":
        sense_y = NMOS_TOP - 9.0 - 0.55
        fold_y = INPUT + 8.0
        for port, metal, x, y in [("SENSEP", "Metal1", -50.3, sense_y), ("SENSEN", "Metal1", 50.3, sense_y),
                                  ("FOLDP", "Metal3", sum(TRUNK_FOLD) / 2, fold_y),
                                  ("FOLDN", "Metal3", -sum(TRUNK_FOLD) / 2, fold_y)]:
            kit.label(top, port, metal, x, y)
    return top


if __name__ == "__main__":
    for name in ("ota", "ota_core"):
        cell = draw(name)
        cell.flatten()
        path = OUT.with_name(f"{name}.gds")
        kit.write(cell, path)
        print(f"wrote {path}")
