"""First integrator's network: Cs1, CiA and CiB with the trim, reference DAC and switches."""

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bootstrap_switch  # noqa: E402
import kit  # noqa: E402

# unit capacitors, um
UNIT_A = 14.38     # CiA and Cs1 units, 312.5 fF
UNIT_B = 14.325    # CiB units: 16 trim LSBs under CiA, less the B side's own wiring
UNIT_TRIM = 1.145  # smallest square that MIM.f allows

# array grid: cell pitch, connector row under the top ring, plate half width
PITCH_X = 26.0
PITCH_Y = 16.4
CONNECTOR = 4.0
PLATE = UNIT_A / 2 + 0.6

# exit lines on Metal4, from the column centre: summing-side plate left, output-side plate right
SUM_LINE = -12.4
OUT_LINE = 11.2
LINE = 1.0

# trim unit columns inside a slot of the top ring, 3.3 um apart
TRIM_PITCH = 3.3
TRIM_LEFT = -9.9

STUB = 0.3
SPACE = 0.25
TRACK = 0.6
POWER_TRACK = 2.0


class Metal4:
    """Vertical Metal4 segments by net, so that no two nets touch."""

    def __init__(self):
        self.segments = []

    def clash(self, x0, x1, y0, y1, net):
        for sx0, sx1, sy0, sy1, snet in self.segments:
            near = x0 < sx1 + SPACE and sx0 < x1 + SPACE and y0 < sy1 + SPACE and sy0 < y1 + SPACE
            # a net may run on in line with itself, but not pass itself closer than the rule
            if near and (snet != net or abs(x0 + x1 - sx0 - sx1) > 1e-6):
                return snet
        return None

    def add(self, x0, x1, y0, y1, net):
        other = self.clash(x0, x1, y0, y1, net)
        if other:
            raise SystemExit(f"stage1_network: {net} meets {other} on Metal4 at x {x0:.2f}, y {y0:.2f} to {y1:.2f}")
        self.segments.append((x0, x1, y0, y1, net))


_wired_devices = {}


def mos(kind, width, fingers, tap=True, reach=2.5):
    """A kit MOS with its gate bus, source and drain buses on Metal2 and pin pads.

    Pins are Metal2 pad centres from the lower left of the diffusion: S left, reach um out, so
    that its stub keeps away from the gate's; G left; D right; and B on a ptap1 (NMOS) or an
    ntap1 in the widened well (PMOS).
    """
    name = f"{kind}_{width:g}_{fingers}"
    if (name, tap, reach) in _wired_devices:
        return _wired_devices[(name, tap, reach)]
    cell = gdstk.Cell(f"{name}_{'tap' if tap else 'bare'}_{round(reach * 100)}")
    device = kit.pcell(kind, name, w=f"{width:g}u", l="0.13u", ng=fingers)
    kit.place(cell, device, 0, 0)
    finger = width / fingers
    diffusion = 0.3 + 0.51 * fingers
    stripes = [0.15 + 0.51 * k for k in range(fingers + 1)]
    found = sorted({round((box[0][0] + box[1][0]) / 2, 3) for box in kit.shapes(device, "Metal1")})
    if found != [round(x, 3) for x in stripes]:
        raise SystemExit(f"stage1_network: {name} stripes at {found}")

    # gate bus below the diffusion, contacted at its left end
    kit.rect(cell, "GatPoly", -0.60, -0.48, 0.34 + 0.51 * (fingers - 1) + 0.13, -0.18)
    kit.rect(cell, "Cont", -0.53, -0.41, -0.37, -0.25)
    kit.rect(cell, "Metal1", -0.63, -0.46, -0.27, -0.20)
    kit.rect(cell, "Via1", -0.545, -0.425, -0.355, -0.235)
    kit.rect(cell, "Metal2", -0.60, -0.48, -0.30, -0.18)

    # sources up, drains down
    for k, x in enumerate(stripes):
        y = finger - 0.30 if k % 2 == 0 else 0.0
        kit.rect(cell, "Metal1", x - 0.15, y, x + 0.15, y + 0.30)
        kit.rect(cell, "Via1", x - 0.095, y + 0.055, x + 0.095, y + 0.245)
    sources, drains = stripes[0::2], stripes[1::2]
    kit.rect(cell, "Metal2", -reach - 0.15, finger - 0.325, sources[-1] + 0.15, finger + 0.025)
    kit.rect(cell, "Metal2", drains[0] - 0.15, -0.025, diffusion + 0.60, 0.325)
    pins = {"S": (-reach, finger - 0.15), "G": (-0.45, -0.33), "D": (diffusion + 0.45, 0.15)}
    right = diffusion + 0.60

    if tap:
        x0, y0 = diffusion + 1.0, finger / 2 - 0.5
        tie = kit.pcell("ptap1" if kind == "nmos" else "ntap1", "ptap" if kind == "nmos" else "ntap")
        kit.place(cell, tie, x0, y0)
        kit.rect(cell, "Via1", x0 + 0.405, y0 + 0.405, x0 + 0.595, y0 + 0.595)
        kit.rect(cell, "Metal2", x0 + 0.35, y0 + 0.35, x0 + 0.65, y0 + 0.65)
        if kind == "pmos":
            kit.rect(cell, "NWell", -0.31, min(-0.31, y0 - 0.24), x0 + 1.24, max(finger + 0.31, y0 + 1.24))
        pins["B"] = (x0 + 0.5, y0 + 0.5)
        right = x0 + 1.24
    _wired_devices[(name, tap, reach)] = cell, pins, (-reach - 0.25, right + 0.1)
    return _wired_devices[(name, tap, reach)]


def ptap():
    """A lone substrate tie with its Metal2 pad; pin at the centre."""
    cell = gdstk.Cell("ptap_pad")
    kit.place(cell, kit.pcell("ptap1", "ptap"), -0.5, -0.5)
    kit.rect(cell, "Via1", -0.095, -0.095, 0.095, 0.095)
    kit.rect(cell, "Metal2", -0.15, -0.15, 0.15, 0.15)
    return cell


def cap_array(top, x0, y0, columns, rows, slots=()):
    """Unit capacitors by columns inside a ring of dummies, each column one capacitor.

    columns holds (top plate net, bottom plate net, unit side) of the inner columns. Each column
    leaves at the top on two Metal4 lines under the ring: its top plate through a Metal5 island,
    its bottom plate straight from the Metal5. slots are inner columns whose top ring cell holds
    trim units instead of a dummy. Returns the exit lines (x, width, bottom y, net), the top edge,
    the column centres by index, the top ring's centre and the top of the last inner row.
    """
    count = len(columns) + 2

    def cx(c):
        return x0 + (c + 0.5) * PITCH_X

    def cy(r):
        return y0 + (r + 0.5) * PITCH_Y + (CONNECTOR if r == rows + 1 else 0.0)

    dummy = kit.pcell("cmim", f"cmim_{UNIT_A}", w=f"{UNIT_A}u", l=f"{UNIT_A}u")
    ring = {(c, r) for c in range(count) for r in range(rows + 2)
            if c in (0, count - 1) or r in (0, rows + 1)} - {(c, rows + 1) for c in slots}
    exits = []

    # dummies tied to VSSA: both plates bridged around the ring, TopVia1 in the bottom row
    for c, r in sorted(ring):
        kit.place(top, dummy, cx(c) - UNIT_A / 2, cy(r) - UNIT_A / 2)
        if (c, r) == (0, rows + 1):
            kit.via_array(top, "Via4", cx(c) - LINE / 2, cy(r) - 1.5, cx(c) + LINE / 2, cy(r) + 1.5)
            exits.append((cx(c), LINE, cy(r) - 1.5, "VSSA"))
        if (c + 1, r) in ring:
            kit.rect(top, "Metal5", cx(c) + 7.0, cy(r) - 2.0, cx(c + 1) - 7.0, cy(r) + 2.0)
            kit.rect(top, "TopMetal1", cx(c) + 6.0, cy(r) - 2.0, cx(c + 1) - 6.0, cy(r) + 2.0)
            middle = (cx(c) + cx(c + 1)) / 2
            if r == 0:
                kit.via_array(top, "TopVia1", middle - 0.5, cy(r) - 1.0, middle + 0.5, cy(r) + 1.0,
                              size=kit.TOPVIA_SIZE, space=kit.TOPVIA_SPACE, margin=0.0)
        if (c, r + 1) in ring:
            kit.rect(top, "Metal5", cx(c) - 2.0, cy(r) + 7.0, cx(c) + 2.0, cy(r + 1) - 7.0)
            kit.rect(top, "TopMetal1", cx(c) - 2.0, cy(r) + 6.0, cx(c) + 2.0, cy(r + 1) - 6.0)

    ceiling = y0 + (rows + 1) * PITCH_Y
    for index, (plate_net, bottom_net, unit) in enumerate(columns):
        x = cx(index + 1)
        unit_cell = kit.pcell("cmim", f"cmim_{unit}", w=f"{unit}u", l=f"{unit}u")
        # an odd 5 nm unit sits 2.5 nm off centre, on the grid
        corner = round((unit / 2) / 0.005) * 0.005
        for r in range(1, rows + 1):
            kit.place(top, unit_cell, x - corner, cy(r) - corner)

        # bottom plate, one sheet with the connector, and the top plate strap
        kit.rect(top, "Metal5", x - PLATE, cy(1) - PLATE, x + PLATE, ceiling + CONNECTOR - 0.2)
        if rows > 1:
            kit.rect(top, "TopMetal1", x - 2.0, cy(1), x + 2.0, cy(rows))

        # top plate exit: TopMetal1 onto an island beside the sheet, clear of the MIM edge
        kit.rect(top, "Metal5", x - 13.1, ceiling - 1.5, x - 11.7, ceiling + CONNECTOR - 0.5)
        inner = x - corner + kit.shapes(unit_cell, "TopMetal1")[0][0][0]
        kit.rect(top, "TopMetal1", inner, ceiling - 3.0, x - 5.0, ceiling + CONNECTOR - 0.5)
        kit.rect(top, "TopMetal1", x - 13.1, ceiling - 0.4, x - 5.0, ceiling + CONNECTOR - 0.5)
        kit.via_array(top, "TopVia1", x - 12.68, ceiling + 0.02, x - 11.8, ceiling + CONNECTOR - 0.92,
                      size=kit.TOPVIA_SIZE, space=kit.TOPVIA_SPACE, margin=0.0)
        line = x + SUM_LINE
        kit.via_array(top, "Via4", line - LINE / 2, ceiling - 1.4, line + LINE / 2, ceiling + CONNECTOR - 0.6)
        exits.append((line, LINE, ceiling - 1.4, plate_net))

        # bottom plate exit, clear of the trim stacks above a B column
        line = x + OUT_LINE
        kit.via_array(top, "Via4", x + 6.9, ceiling - 3.0, x + PLATE - 0.05, ceiling + CONNECTOR - 0.5)
        kit.rect(top, "Metal4", x + 6.9, ceiling - 3.0, line + LINE / 2, ceiling + CONNECTOR - 0.5)
        exits.append((line, LINE, ceiling - 3.0, bottom_net))
        if index < len(columns) - 1:
            exits.append((x + PITCH_X / 2 - 0.6, 0.4, ceiling - 3.0, "VSSA"))

    top_edge = y0 + (rows + 2) * PITCH_Y + CONNECTOR
    return exits, top_edge, cx, cy(rows + 1), ceiling


def trim_slot(top, x, y, ceiling, y_stack, bits):
    """Trim units in one top-ring cell centred at (x, y), one bit or a shield per unit column.

    A bit's units fill its unit column from the top; its TopMetal1 strip runs up out of the array
    to a stack at y_stack. Shields are VSSA strips between bits, because the TopMetal1 strips
    couple about 0.08 fF/um across the minimum space, and an off bit coupled to the bit under
    test adds to it. Bottom plates join in rows and reach the column's sheet through one Metal5
    finger. Returns {bit: [(x, y) of its strips' lowest units]} and the shields' x.
    """
    unit = kit.pcell("cmim", "cmim_trim", w=f"{UNIT_TRIM}u", l=f"{UNIT_TRIM}u")
    corner = 0.575   # the unit's lower left from its strip centre, on the 5 nm grid
    count = {bit: bits.count(bit) for bit in set(bits) if bit != "S"}
    xs = [x + TRIM_LEFT + TRIM_PITCH * j for j in range(len(bits))]
    ys = [y + (i - 1.5) * TRIM_PITCH for i in range(4)]
    filled, strips, shields = [], {}, []
    for j, bit in enumerate(bits):
        if bit == "S":
            shields.append(xs[j])
            kit.rect(top, "TopMetal1", xs[j] - 0.82, ys[0] - 0.82, xs[j] + 0.82, y_stack + 0.82)
            continue
        lowest = 4 - (2 ** bit) // count[bit]
        for i in range(lowest, 4):
            kit.place(top, unit, xs[j] - corner, ys[i] - corner)
            filled.append((j, i))
        strips.setdefault(bit, []).append((xs[j], ys[lowest]))
        kit.rect(top, "TopMetal1", xs[j] - 0.82, ys[lowest] - 0.82, xs[j] + 0.82, y_stack + 0.82)

    # bottom plates: each joins the next one in its row, under any shield between
    for i in range(4):
        row = sorted(j for j, k in filled if k == i)
        for left, right in zip(row, row[1:]):
            kit.rect(top, "Metal5", xs[left] + 1.1, ys[i] - 0.2, xs[right] - 1.1, ys[i] + 0.2)
    finger = x + TRIM_LEFT + TRIM_PITCH * 1.5
    kit.rect(top, "Metal5", finger - 0.2, ceiling + CONNECTOR - 0.4, finger + 0.2, ys[3] + 0.2)
    return strips, shields


def main():
    top = gdstk.Cell("stage1_network")
    metal4 = Metal4()

    # sampling capacitors Cs1: P N N P, two rows
    cs_columns = [("TSP", "BSP", UNIT_A), ("TSN", "BSN", UNIT_A), ("TSN", "BSN", UNIT_A), ("TSP", "BSP", UNIT_A)]
    # integrating capacitors: A P, A N, B P, B N, mirrored
    ci_nets = {"AP": ("SAP", "OAP", UNIT_A), "AN": ("SAN", "OAN", UNIT_A),
               "BP": ("SBP", "OBP", UNIT_B), "BN": ("SBN", "OBN", UNIT_B)}
    ci_order = ["AP", "AN", "BP", "BN", "BN", "BP", "AN", "AP"]
    ci_columns = [ci_nets[name] for name in ci_order]
    ci_height = 10 * PITCH_Y + CONNECTOR
    cs_height = 4 * PITCH_Y + CONNECTOR
    ci_x = 6 * PITCH_X + 10.0

    # trim slots: bits 4 and 1 in the first B column of each side, bits 3, 2 and 0 in the second
    slots = {3: ("P", [4, 4, 4, 4, "S", 1, "S"]), 4: ("N", [4, 4, 4, 4, "S", 1, "S"]),
             5: ("N", [3, 3, "S", 2, "S", 0, "S"]), 6: ("P", [3, 3, "S", 2, "S", 0, "S"])}
    cs_exits, array_top, _, _, _ = cap_array(top, 0.0, ci_height - cs_height, cs_columns, 2)
    ci_exits, _, ci_cx, ring_y, ceiling = cap_array(top, ci_x, 0.0, ci_columns, 8, slots=slots)
    up = cs_exits + ci_exits   # (x, width, y from, net) reaching up to the channel

    # trim zone above the array: stacks, local tracks, switches
    y_stack = array_top + 1.8
    y_ground = array_top + 3.6
    y_source = array_top + 5.0
    y_switch = array_top + 9.0
    channel_bottom = array_top + 12.0
    switch_size = {0: (0.5, 1), 1: (1.0, 1), 2: (2.0, 2), 3: (4.0, 4), 4: (8.0, 8)}
    stack_column = {4: 2, 3: 1, 2: 3, 1: 5, 0: 5}
    tie = ptap()
    for c, (side, bits) in slots.items():
        x = ci_cx(c)
        strips, shields = trim_slot(top, x, ring_y, ceiling, y_stack, bits)
        sum_line = x + SUM_LINE
        sources = [sum_line]

        # each bit: strips joined above the array, one Metal4 line from the stack to the switch drain
        for bit, units in strips.items():
            net = f"TRIM{side}_N{bit}"
            column_xs = [ux for ux, _ in units]
            kit.rect(top, "TopMetal1", min(column_xs) - 0.82, y_stack - 0.82, max(column_xs) + 0.82, y_stack + 0.82)
            stack_x = x + TRIM_LEFT + TRIM_PITCH * stack_column[bit]
            kit.via_stack(top, stack_x, y_stack, "Metal4", "TopMetal1")
            width, fingers = switch_size[bit]
            switch, pins, _ = mos("nmos", width, fingers, tap=False, reach=1.05)
            origin = stack_x - pins["D"][0]
            kit.place(top, switch, origin, y_switch)
            dy = y_switch + pins["D"][1]
            kit.via_stack(top, stack_x, dy, "Metal2", "Metal4", 0.3, 0.5)
            metal4.add(stack_x - STUB / 2, stack_x + STUB / 2, y_stack - 0.15, dy + 0.25, net)
            kit.rect(top, "Metal4", stack_x - STUB / 2, y_stack, stack_x + STUB / 2, dy)

            # source down to the column's summing line, gate up to the channel
            sx, sy = origin + pins["S"][0], y_switch + pins["S"][1]
            kit.via_stack(top, sx, sy, "Metal2", "Metal4", 0.3, 0.5)
            metal4.add(sx - STUB / 2, sx + STUB / 2, y_source - 0.15, sy + 0.25, f"SB{side}")
            kit.rect(top, "Metal4", sx - STUB / 2, y_source, sx + STUB / 2, sy)
            kit.via_stack(top, sx, y_source, "Metal3", "Metal4")
            sources.append(sx)
            gx, gy = origin + pins["G"][0], y_switch + pins["G"][1]
            kit.via_stack(top, gx, gy, "Metal2", "Metal4", 0.3, 0.5)
            up.append((gx, STUB, gy, f"TRIM{bit}"))
        kit.rect(top, "Metal3", min(sources) - LINE / 2 - 0.1, y_source - 0.25, max(sources) + 0.25, y_source + 0.25)
        kit.via_array(top, "Via3", sum_line - LINE / 2, y_source - 0.25, sum_line + LINE / 2, y_source + 0.25,
                      margin=0.03)

        # shields and the switches' substrate tie on a local VSSA track
        tx, ty = x + (-4.5 if 3 in strips else 0.0), y_switch + 0.5
        kit.place(top, tie, tx, ty)
        kit.via_stack(top, tx, ty, "Metal2", "Metal4", 0.3, 0.5)
        up.append((tx, STUB, y_ground, "VSSA"))
        kit.via_stack(top, tx, y_ground, "Metal3", "Metal4")
        for shield_x in shields:
            kit.via_stack(top, shield_x, y_stack, "Metal4", "TopMetal1")
            metal4.add(shield_x - STUB / 2, shield_x + STUB / 2, y_stack - 0.15, y_ground + 0.15, "VSSA")
            kit.rect(top, "Metal4", shield_x - STUB / 2, y_stack, shield_x + STUB / 2, y_ground)
            kit.via_stack(top, shield_x, y_ground, "Metal3", "Metal4")
        ground = shields + [tx]
        kit.rect(top, "Metal3", min(ground) - 0.25, y_ground - 0.25, max(ground) + 0.25, y_ground + 0.25)

    # channel tracks, bottom to top; summing-side nets far from output-side ones
    # Each P and N net sees the same neighbours, A the same as B, and the summing nodes, VCMI and
    # the outputs sit between VSSA shields ("G"), so parasitics stay alike on both sides and both paths.
    order = ["TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "VSSA",
             "SAP", "SBP", "G", "SBN", "SAN", "G", "SUMP", "TSP", "G", "TSN", "SUMN", "G", "VCMI", "G",
             "P1E", "P2E", "AS", "AX", "BS", "BX", "P1", "P2", "D", "DB",
             "ASB", "AXB", "BSB", "BXB", "P1B", "P2B", "D_N", "DB_N", "VDDA",
             "INP", "BSP", "VREFP", "VREFN", "BSN", "INN", "G",
             "OAP", "OBP", "G", "OBN", "OAN", "G", "OUTP", "G", "OUTN", "G"]
    shields = []
    track_y, track_w = {}, {}
    cursor = channel_bottom
    for net in order:
        width = POWER_TRACK if net in ("VSSA", "VDDA") else TRACK
        if net == "G":
            shields.append(cursor + width / 2)
        else:
            track_y[net], track_w[net] = cursor + width / 2, width
        cursor += width + 0.6
    channel_top = cursor
    spans = {net: [] for net in track_y}

    # lines and stubs from below up to their tracks
    for x, width, y_from, net in up:
        y_to = track_y[net]
        metal4.add(x - width / 2, x + width / 2, y_from, y_to + track_w[net] / 2, net)
        kit.rect(top, "Metal4", x - width / 2, y_from, x + width / 2, y_to + 0.2)
        kit.via_array(top, "Via3", x - width / 2, y_to - TRACK / 2, x + width / 2, y_to + TRACK / 2, margin=0.03)
        spans[net].append(x)

    # devices above the channel, left to right, each moved right until its stubs are clear
    y_row = channel_top + 3.0
    switch = bootstrap_switch.draw()
    # pins leave on Metal3 to stubs 0.6 um apart, A and B kept apart by a supply
    jog = {"A": 0.6, "VDDA": 1.2, "B": 1.8, "VSSA": 2.4, "CLK": 3.0, "CLKB": 3.6}
    devices = [
        ("boot", "INP BSP P1 P1B"), ("boot", "INN BSN P1 P1B"),
        ("pmos 24 8", "BSP D_N VREFP VDDA"), ("pmos 24 8", "BSN DB_N VREFP VDDA"),
        ("nmos 8 4", "BSP DB VREFN VSSA"), ("nmos 8 4", "BSN D VREFN VSSA"),
        ("nmos 8 4", "TSP P1E VCMI VSSA"), ("nmos 8 4", "TSN P1E VCMI VSSA"),
        ("nmos 12 6", "TSP P2E SUMP VSSA"), ("nmos 12 6", "TSN P2E SUMN VSSA"),
        ("nmos 20 10", "SAP AS SUMP VSSA"), ("nmos 20 10", "SAN AS SUMN VSSA"),
        ("nmos 20 10", "SAP AX SUMN VSSA"), ("nmos 20 10", "SAN AX SUMP VSSA"),
        ("nmos 20 10", "SBP BS SUMP VSSA"), ("nmos 20 10", "SBN BS SUMN VSSA"),
        ("nmos 20 10", "SBP BX SUMN VSSA"), ("nmos 20 10", "SBN BX SUMP VSSA"),
        ("boot", "OUTP OAP AS ASB"), ("boot", "OUTN OAN AS ASB"),
        ("boot", "OUTN OAP AX AXB"), ("boot", "OUTP OAN AX AXB"),
        ("boot", "OUTP OBP BS BSB"), ("boot", "OUTN OBN BS BSB"),
        ("boot", "OUTN OBP BX BXB"), ("boot", "OUTP OBN BX BXB"),
    ]
    cursor = 0.0
    for kind, nets in devices:
        nets = nets.split()
        if kind == "boot":
            names = dict(zip(["A", "B", "CLK", "CLKB"], nets), VDDA="VDDA", VSSA="VSSA")
            pins = {names[p]: (px + jog[p], py, px, p) for p, (px, py) in bootstrap_switch.PINS.items()}
            extent = (0.0, bootstrap_switch.SIZE[0] + 4.2)
            cell, y_origin = switch, y_row
        else:
            device_kind, width, fingers = kind.split()
            cell, device_pins, extent = mos(device_kind, float(width), int(fingers))
            names = dict(zip(["D", "G", "S", "B"], nets))
            pins = {names[p]: (px, py, px, p) for p, (px, py) in device_pins.items()}
            y_origin = y_row + 1.0
        x = cursor - extent[0]
        for attempt in range(200):
            if not any(metal4.clash(x + px - STUB / 2, x + px + STUB / 2, track_y[net] - track_w[net] / 2,
                                    y_origin + py + 0.15, net) for net, (px, py, _, _) in pins.items()):
                break
            x += 0.5
        else:
            raise SystemExit(f"stage1_network: no room for {kind} {nets}")
        kit.place(top, cell, x, y_origin)
        for net, (px, py, pad_x, pin) in pins.items():
            px, py, pad_x = x + px, y_origin + py, x + pad_x
            if pad_x != px:
                # a pin jogs right on Metal3 to its own stub
                kit.via_stack(top, pad_x, py, "Metal2", "Metal3")
                kit.rect(top, "Metal3", pad_x - 0.15, py - 0.15, px + 0.15, py + 0.15)
                kit.via_stack(top, px, py, "Metal3", "Metal4")
            else:
                kit.via_stack(top, px, py, "Metal2", "Metal4", 0.3, 0.5)
            y_to = track_y[net]
            metal4.add(px - STUB / 2, px + STUB / 2, y_to - track_w[net] / 2, py + 0.15, net)
            kit.rect(top, "Metal4", px - STUB / 2, y_to - 0.2, px + STUB / 2, py)
            kit.via_array(top, "Via3", px - STUB / 2, y_to - TRACK / 2, px + STUB / 2, y_to + TRACK / 2, margin=0.03)
            spans[net].append(px)
        cursor = x + extent[1] + 1.0

    # tracks; the four summing-side plates share one length, as do the four output-side ones and each pair
    groups = [["SAP", "SAN", "SBP", "SBN"], ["OAP", "OAN", "OBP", "OBN"], ["SUMP", "SUMN"], ["TSP", "TSN"],
              ["OUTP", "OUTN"], ["BSP", "BSN"], ["INP", "INN"], ["VREFP", "VREFN"]]
    for group in groups:
        left = min(min(spans[net]) for net in group)
        right = max(max(spans[net]) for net in group)
        for net in group:
            spans[net] += [left, right]
    ports = ("INP INN VREFP VREFN VCMI SUMP SUMN OUTP OUTN P1 P1B P1E P2 P2B P2E D D_N DB DB_N "
             "AS ASB AX AXB BS BSB BX BXB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDDA VSSA").split()
    for net in track_y:
        if not spans[net]:
            # P2 and P2B are ports that nothing inside uses: a labelled piece of track
            spans[net] = [0.0, 2.0]
        left, right = min(spans[net]) - 0.5, max(spans[net]) + 0.5
        y, width = track_y[net], track_w[net]
        kit.rect(top, "Metal3", left, y - width / 2, right, y + width / 2)
        if net in ports:
            kit.label(top, net, "Metal3", left + 0.3, y)

    # shield tracks across the whole channel, tied to VSSA at both ends
    left = min(min(xs) for xs in spans.values()) - 2.0
    right = max(max(xs) for xs in spans.values()) + 2.0
    for y in shields:
        kit.rect(top, "Metal3", left, y - TRACK / 2, right, y + TRACK / 2)
    for x in (left + 0.5, right - 0.5):
        bottom = track_y["VSSA"]
        metal4.add(x - 0.5, x + 0.5, bottom - 0.5, shields[-1] + 0.5, "VSSA")
        kit.rect(top, "Metal4", x - 0.5, bottom - 0.5, x + 0.5, shields[-1] + 0.5)
        for y in [bottom] + shields:
            kit.via_array(top, "Via3", x - 0.5, y - TRACK / 2, x + 0.5, y + TRACK / 2, margin=0.03)
    kit.rect(top, "Metal3", left, bottom - POWER_TRACK / 2, right, bottom + POWER_TRACK / 2)

    kit.write(top, kit.BUILD / "stage1_network.gds")
    box = top.bounding_box()
    print(f"stage1_network {box[1][0] - box[0][0]:.1f} x {box[1][1] - box[0][1]:.1f} um")


if __name__ == "__main__":
    main()
