"""StrongARM comparator with output buffers and NOR set-reset latch (spice/comparator.spice)."""

import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

OUT = kit.ROOT / "build" / "layout" / "comparator.gds"

# The block is mirrored about x = 0: the P side (DRAINP, LATCHP) on the left, the N side on the right.
SIDES = (-1, 1)

top = gdstk.Cell("comparator")


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


def box(layer, x0, y0, x1, y1):
    kit.rect(top, layer, snap(x0), snap(y0), snap(x1), snap(y1))


def pad(layer, x, y, width=0.30, height=0.30):
    x, y = snap(x), snap(y)
    box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def hline(layer, x0, x1, y, width=0.20):
    box(layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)


def vline(layer, x, y0, y1, width=0.20):
    box(layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)


def via1(x, y, m1=(0.30, 0.30), m2=(0.30, 0.30)):
    pad("Metal1", x, y, *m1)
    pad("Via1", x, y, 0.19, 0.19)
    pad("Metal2", x, y, *m2)


def via2(x, y, m2=(0.30, 0.30), m3=(0.30, 0.30)):
    pad("Metal2", x, y, *m2)
    pad("Via2", x, y, 0.19, 0.19)
    pad("Metal3", x, y, *m3)


def mos(kind, name, x0, y0, w, l, ng=1, mirror=False):
    """A kit MOS with its Activ's lower left corner at (x0, y0); mirrored about its own centre if asked."""
    cell = kit.pcell(kind, name, w=w, l=l, ng=ng)
    activ = max(kit.shapes(cell, "Activ"), key=lambda b: b[1][0] - b[0][0])
    width, height = activ[1][0], activ[1][1]
    strips = [(b[0][0] + b[1][0]) / 2 for b in kit.shapes(cell, "Metal1")
              if b[1][1] - b[0][1] > height - 0.01]
    strips = sorted(set(round(x, 3) for x in strips))
    gates = sorted({(round(b[0][0], 3), round(b[1][0], 3)) for b in kit.shapes(cell, "GatPoly")})
    if mirror:
        kit.place(top, cell, x0 + width, y0, rotation=math.pi, x_reflection=True)
        strips = [x0 + width - x for x in strips]
        gates = [(x0 + width - right, x0 + width - left) for left, right in gates]
    else:
        kit.place(top, cell, x0, y0)
        strips = [x0 + x for x in strips]
        gates = [(x0 + left, x0 + right) for left, right in gates]
    return {"sd": strips, "gates": gates, "y0": y0, "y1": y0 + height}


def head(gate, y_from, y, contact_x=None):
    """Poly from a gate end to a contacted head at height y, beside the gate if contact_x is given."""
    left, right = gate
    if abs(y_from - y) > 1e-6:
        box("GatPoly", left, min(y_from, y), right, max(y_from, y))
    if contact_x is None:
        x = (left + right) / 2
        pad("GatPoly", x, y, max(0.30, right - left), 0.30)
    else:
        x = contact_x
        box("GatPoly", min(x - 0.15, left), y - 0.15, max(x + 0.15, right), y + 0.15)
    pad("Cont", x, y, 0.16, 0.16)
    pad("Metal1", x, y, 0.22, 0.42)
    return x


def standard_cell(cell_name, x0, y0, mirror=False):
    """A kit cell in a row flipped upside down (VDD at y0); mirrored cells grow leftwards from x0."""
    cell = kit.standard_cell(cell_name)
    if mirror:
        kit.place(top, cell, x0, y0 + 3.78, rotation=math.pi)
    else:
        kit.place(top, cell, x0, y0 + 3.78, x_reflection=True)

    def pin(px, py):
        return (x0 - px if mirror else x0 + px), y0 + 3.78 - py
    return pin


# rows, bottom to top
Y_TAP, Y_TAIL, Y_STRIP_A, Y_STRIP_B = 0.0, 1.8, 4.8, 7.4
Y_LATCH_N, Y_LATCH_P, Y_ROW = 11.2, 14.8, 17.6

# substrate tie
tap = kit.pcell("ptap1", "tap_vssa", w="9.5u", l="0.6u")
kit.place(top, tap, -4.75, Y_TAP)
box("Metal1", -4.75, Y_TAP, 4.75, Y_TAP + 0.6)

# tail, gates on a poly bar below
tail = mos("nmos", "tail", -0.66, Y_TAIL, "4u", "0.13u", ng=2)
Y_CLK = 1.35
box("GatPoly", -1.35, Y_CLK - 0.15, 1.35, Y_CLK + 0.15)
for left, right in tail["gates"]:
    box("GatPoly", left, Y_CLK, right, Y_TAIL)
for s in SIDES:
    x = 1.2 * s
    pad("Cont", x, Y_CLK, 0.16, 0.16)
    via1(x, Y_CLK, m1=(0.26, 0.36))
    hline("Metal2", x, 2.35 * s, Y_CLK)
    via2(2.35 * s, Y_CLK)
for x in (tail["sd"][0], tail["sd"][2]):
    box("Metal1", x - 0.08, Y_TAP + 0.3, x + 0.08, Y_TAIL)

# input pair, cross-quad: strip A holds INP left and INN right, strip B the reverse
strip_a = mos("nmos", "input_a", -0.93, Y_STRIP_A, "4u", "0.4u", ng=2)
strip_b = mos("nmos", "input_b", -0.93, Y_STRIP_B, "4u", "0.4u", ng=2)
box("Metal1", -0.08, Y_TAIL + 1.0, 0.08, Y_STRIP_B + 1.0)

# Input gates. Strip A's gates go to the inner columns (INP left, INN right), strip B's to the
# outer ones (INN left, INP right), and the two nets cross below the tail, away from the drains.
Y_IN_A, Y_IN_B = 4.4, 10.5
COLUMN_IN, COLUMN_IN_OUTER = 1.25, 2.9
Y_CROSS_INP, Y_CROSS_INN = -1.0, -0.5
for strip, y, column in ((strip_a, Y_IN_A, COLUMN_IN), (strip_b, Y_IN_B, COLUMN_IN_OUTER)):
    for s, gate in zip(SIDES, strip["gates"]):
        y_gate = strip["y0"] - 0.18 if y < strip["y0"] else strip["y1"] + 0.18
        x = head(gate, y_gate, y)
        via1(x, y, m1=(0.22, 0.42))
        hline("Metal2", x, column * s, y)
        via2(column * s, y)
for s in SIDES:
    vline("Metal3", COLUMN_IN * s, Y_CROSS_INP if s < 0 else Y_CROSS_INN, Y_IN_A)
    vline("Metal3", COLUMN_IN_OUTER * s, Y_CROSS_INN if s < 0 else Y_CROSS_INP, Y_IN_B)
for y, x0, x1 in ((Y_CROSS_INP, -COLUMN_IN, COLUMN_IN_OUTER), (Y_CROSS_INN, COLUMN_IN, -COLUMN_IN_OUTER)):
    via2(x0, y)
    via2(x1, y)
    hline("Metal2", x0, x1, y)

# Drains to the DRAINP (left) and DRAINN (right) columns. Strip B's two drains cross on
# Metal2 near the strip's middle, where the extracted drain capacitances came out closest.
COLUMN_DRAIN = 1.8
Y_DRAIN_A, Y_DRAINN_B, Y_DRAINP_B = 5.3, 7.7, 8.3
for s, x, y in ((-1, strip_a["sd"][0], Y_DRAIN_A), (1, strip_a["sd"][2], Y_DRAIN_A),
                (1, strip_b["sd"][0], Y_DRAINN_B), (-1, strip_b["sd"][2], Y_DRAINP_B)):
    via1(x, y)
    hline("Metal2", x, COLUMN_DRAIN * s, y)
    via2(COLUMN_DRAIN * s, y)

# latch NMOS and PMOS pairs, one column per side, gates joined in poly
Y_SOURCE, Y_GATE, Y_CROSS_P, Y_CROSS_N, Y_RESET = 11.7, 14.0, 13.6, 14.15, 14.4
Y_LATCH_TRACK, Y_DRAIN_TRACK = 16.2, 15.3
COLUMN_CLK = 2.35
for s, side in zip(SIDES, "PN"):
    mirror = s > 0
    x0 = -1.2 if s < 0 else 0.39
    latch_n = mos("nmos", f"latch_n{side}", x0, Y_LATCH_N, "2u", "0.13u", mirror=mirror)
    latch_p = mos("pmos", f"latch_p{side}", x0, Y_LATCH_P, "2u", "0.13u", mirror=mirror)
    outer, inner = latch_n["sd"]

    # source to the drain column, latch node joined in Metal1
    via1(outer, Y_SOURCE)
    hline("Metal2", outer, COLUMN_DRAIN * s, Y_SOURCE)
    via2(COLUMN_DRAIN * s, Y_SOURCE)
    box("Metal1", inner - 0.08, latch_n["y0"], inner + 0.08, latch_p["y1"])

    # gate head outside the column, reaching both crossing tracks
    gate = latch_n["gates"][0]
    box("GatPoly", gate[0], latch_n["y1"], gate[1], latch_p["y0"])
    head(gate, Y_GATE, Y_GATE, contact_x=1.35 * s)
    box("Metal1", 1.35 * s - 0.11, Y_CROSS_P - 0.15, 1.35 * s + 0.11, Y_CROSS_N + 0.15)

    # cross-coupling: each latch node runs to the far side's gate head on its own track
    y_node = Y_CROSS_P if s < 0 else Y_CROSS_N
    via1(inner, y_node)
    via1(-1.35 * s, y_node, m1=(0.22, 0.30))
    hline("Metal2", inner, -1.35 * s, y_node)

    # reset switches outside the latch PMOS
    reset_latch = mos("pmos", f"reset_l{side}", -2.3 if s < 0 else 1.49, Y_LATCH_P, "1u", "0.13u",
                      mirror=mirror)
    reset_drain = mos("pmos", f"reset_d{side}", -3.4 if s < 0 else 2.59, Y_LATCH_P, "1u", "0.13u",
                      mirror=mirror)
    heads = [head(device["gates"][0], Y_LATCH_P - 0.18, Y_RESET) for device in (reset_latch, reset_drain)]
    for x in heads:
        via1(x, Y_RESET, m1=(0.22, 0.42))
    hline("Metal2", heads[0], heads[1], Y_RESET, width=0.30)
    via2(COLUMN_CLK * s, Y_RESET)
    vline("Metal3", COLUMN_CLK * s, Y_CLK, Y_RESET)

    # supply sources up to the VDDA rail
    for x in (latch_p["sd"][0], reset_latch["sd"][0], reset_drain["sd"][0]):
        box("Metal1", x - 0.08, Y_LATCH_P, x + 0.08, Y_ROW)

    # reset drains: latch node on its track to the buffer, drain node to its column
    box("Metal1", reset_latch["sd"][1] - 0.08, Y_LATCH_P, reset_latch["sd"][1] + 0.08, Y_LATCH_TRACK)
    via1(reset_latch["sd"][1], Y_LATCH_TRACK)
    via1(inner, Y_LATCH_TRACK)
    hline("Metal2", inner, 3.35 * s, Y_LATCH_TRACK)
    via1(reset_drain["sd"][1], Y_DRAIN_TRACK)
    hline("Metal2", reset_drain["sd"][1], COLUMN_DRAIN * s, Y_DRAIN_TRACK)
    via2(COLUMN_DRAIN * s, Y_DRAIN_TRACK)
    vline("Metal3", COLUMN_DRAIN * s, Y_DRAIN_A, Y_DRAIN_TRACK)

    # Well tie above the reset switches. Its own nBuLay must lie inside the one that the deck
    # generates in this large well, or their union leaves slivers that fail NBL.a.
    well_tap = kit.pcell("ntap1", "tap_vdda", w="1.3u", l="1u")
    kit.place(top, well_tap, -3.2 if s < 0 else 1.9, 16.2)
    box("Metal1", 3.33 * s, 16.23, 2.9 * s, Y_ROW)
    box("Metal1", 2.97 * s, 17.0, 2.13 * s, Y_ROW)

# output row, upside down so that its NWell joins the PMOS well
box("NWell", -5.14, Y_LATCH_P - 0.31, 5.14, Y_ROW)
buffer_p = standard_cell("sg13g2_inv_1", -2.88, Y_ROW, mirror=True)
nor_n = standard_cell("sg13g2_nor2_2", 0.0, Y_ROW, mirror=True)
nor_p = standard_cell("sg13g2_nor2_2", 0.0, Y_ROW)
buffer_n = standard_cell("sg13g2_inv_1", 2.88, Y_ROW)

# rails: VDDA below the row, VSSA above it and down both sides
box("Metal1", -4.9, Y_ROW - 0.22, 4.9, Y_ROW + 0.22)
box("Metal1", -4.75, Y_ROW + 3.56, 4.75, Y_ROW + 4.0)
for s in SIDES:
    for y in (Y_TAP + 0.3, Y_ROW + 3.78):
        via1(4.6 * s, y, m2=(0.30, 0.50))
        via2(4.6 * s, y, m2=(0.30, 0.50))
    vline("Metal3", 4.6 * s, Y_TAP + 0.3, Y_ROW + 3.78)

# buffer inputs from the latch tracks
for s, buffer in ((-1, buffer_p), (1, buffer_n)):
    x, y = buffer(0.4675, 1.685)
    vline("Metal2", x, Y_LATCH_TRACK, y)
    via1(x, y, m1=(0.30, 0.30))

# SETP and SETN in Metal3 from the buffers to the NOR gates beside them
Y_SET = Y_ROW + 2.8
for buffer, nor in ((buffer_p, nor_n), (buffer_n, nor_p)):
    x_out, _ = buffer(0.97, 1.0)
    via1(x_out, Y_SET, m1=(0.23, 0.50), m2=(0.30, 0.50))
    via2(x_out, Y_SET, m2=(0.30, 0.50))
    x_in, y_in = nor(0.94, 1.685)
    hline("Metal3", x_out, x_in, Y_SET)
    vline("Metal3", x_in, Y_SET, y_in)
    via1(x_in, y_in, m1=(0.38, 0.31), m2=(0.50, 0.30))
    via2(x_in, y_in, m2=(0.50, 0.30))

# Set-reset cross-coupling. OUTN on Metal3 and OUTP on Metal4 take mirrored paths along the
# row's lower half, so that both latch nodes see the same output wiring.
Y_OUT = Y_ROW + 0.7
X_OUT = 1.4
for nor_from, nor_to, metal, s in ((nor_n, nor_p, "Metal3", 1), (nor_p, nor_n, "Metal4", -1)):
    x_y, y_y = nor_from(1.935, 2.47)
    x_b, y_b = nor_to(1.96, 1.685)
    via1(x_y, y_y, m1=(0.31, 0.50), m2=(0.30, 0.50))
    via2(x_y, y_y, m2=(0.30, 0.50), m3=(0.30, 0.50))
    via1(x_b, y_b, m1=(0.38, 0.31), m2=(0.50, 0.30))
    via2(x_b, y_b, m2=(0.50, 0.30), m3=(0.50, 0.30))
    if metal == "Metal4":
        pad("Via3", x_y, y_y, 0.19, 0.19)
        pad("Via3", x_b, y_b, 0.19, 0.19)
        pad("Metal4", x_y, y_y, 0.30, 0.50)
        pad("Metal4", x_b, y_b, 0.50, 0.30)
    vline(metal, x_y, y_y, Y_OUT)
    hline(metal, x_y, X_OUT * s, Y_OUT)
    vline(metal, X_OUT * s, Y_OUT, y_b)
    hline(metal, X_OUT * s, x_b, y_b)

# ports
kit.label(top, "INP", "Metal2", 0.5, Y_CROSS_INP)
kit.label(top, "INN", "Metal2", -0.5, Y_CROSS_INN)
kit.label(top, "CLK", "Metal3", -COLUMN_CLK, Y_CLK)
kit.label(top, "OUTP", "Metal4", 0.0, Y_OUT)
kit.label(top, "OUTN", "Metal3", 0.0, Y_OUT)
kit.label(top, "VDDA", "Metal1", 0.0, Y_ROW)
kit.label(top, "VSSA", "Metal1", 0.0, Y_TAP + 0.3)

kit.write(top, OUT)
print(f"wrote {OUT.relative_to(kit.ROOT)}")
