"""Bootstrapped NMOS switch, drawn as a subcell for the OTA and the first integrator's network.

The devices stand in one row with their gates contacted below and their source and drain stripes
running up, each net on a Metal2 track in a channel below or above the row. The boost capacitor
sits above. Pins are the right-hand ends of the Metal2 tracks. Metal3 and Metal4 stay free over
the cell, except at the two via stacks that reach the capacitor (CAPACITOR_STACKS, 0.4 um pads). A pin is the
last 0.6 um of its 0.3 um track, which takes one Via2.
"""

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

L = "0.13u"
TRACK = 0.30
PITCH = 0.62

# devices left to right: (name, pcell, w, ng, stripe nets left to right, gate net)
# PMOS in the TOP well carry the boosted node as their bulk; the others sit in a VDDA well.
ROW = [
    ("tap_vssa", "ptap1", None, None, ["VSSA"], None),
    ("MS", "nmos", "12u", 2, ["B", "A", "B"], "GATE"),
    ("MINPUT", "nmos", "2u", 1, ["BOTTOM", "A"], "GATE"),
    ("MBOTTOM", "nmos", "1u", 1, ["BOTTOM", "VSSA"], "CLKB"),
    ("MKICK", "nmos", "0.5u", 1, ["PULL", "BOTTOM"], "CLK"),
    ("MFOLLOW", "nmos", "0.5u", 1, ["PULL", "BOTTOM"], "GATE"),
    ("MCASCODE", "nmos", "2u", 1, ["GATE", "MIDDLE"], "VDDA"),
    ("MDISCHARGE", "nmos", "0.5u", 1, ["MIDDLE", "VSSA"], "CLKB"),
    ("tap_top", "ntap1", None, None, ["TOP"], None),
    ("MCHARGE", "pmos", "1u", 1, ["TOP", "VDDA"], "GATE"),
    ("MTOP", "pmos", "2u", 1, ["GATE", "TOP"], "PULL"),
    ("tap_vdda", "ntap1", None, None, ["VDDA"], None),
    ("MRELEASE", "pmos", "0.5u", 1, ["PULL", "VDDA"], "CLK"),
    ("MHOLD", "pmos", "0.5u", 1, ["MIDDLE", "VDDA"], "CLKB"),
]
# gap before each device, um: NMOS apart, NWell edges, and the two wells of different potential
GAP = {"MS": 0.6, "tap_top": 1.6, "MCHARGE": 0.6, "MTOP": 0.6, "tap_vdda": 2.2, "MRELEASE": 0.6, "MHOLD": 0.6}
DEFAULT_GAP = 0.6

# BOTTOM and TOP lie at the top of the upper channel, so their risers to the capacitor cross no track
UPPER = ["VSSA", "B", "A", "MIDDLE", "GATE", "PULL", "VDDA", "TOP", "BOTTOM"]
LOWER = ["GATE", "PULL", "CLK", "CLKB", "VDDA"]
PIN_NETS = ["A", "B", "CLK", "CLKB", "VDDA", "VSSA"]

CAP_SIDE = 14.0


def stripes(device):
    """Centres of a device's source and drain stripes (or a tap's Metal1), left to right."""
    boxes = kit.shapes(device, "Metal1")
    centres = sorted({round((box[0][0] + box[1][0]) / 2, 3) for box in boxes})
    return centres


def gate_fingers(device):
    boxes = kit.shapes(device, "GatPoly")
    return sorted({(round(box[0][0], 3), round(box[1][0], 3), round(box[0][1], 3)) for box in boxes})


def _draw():
    cell = gdstk.Cell("bootstrap_switch")

    # row
    x = 0.0
    terminals = []   # (net, x, y_top) of stripes going up
    gates = []       # (net, x) of gate heads going down
    wells = {}
    row_top = 0.0
    for name, pcell, width, fingers, nets, gate in ROW:
        x += GAP.get(name, DEFAULT_GAP) if terminals else 0.0
        if width is None:
            device = kit.pcell(pcell, f"bootstrap_{pcell}")
        else:
            device = kit.pcell(pcell, f"bootstrap_{pcell}_{width}_{fingers}", w=width, l=L, ng=fingers)
        (left, bottom), (right, top) = device.bounding_box()
        activ = kit.shapes(device, "Activ")
        activ_left = min(box[0][0] for box in activ)
        origin = x - activ_left
        kit.place(cell, device, origin, 0)
        for net, centre in zip(nets, stripes(device)):
            metal_top = max(box[1][1] for box in kit.shapes(device, "Metal1"))
            terminals.append((net, origin + centre, metal_top))
        if gate:
            fingers_x = gate_fingers(device)
            head_left = origin + fingers_x[0][0]
            head_right = origin + fingers_x[-1][1]
            centre = (head_left + head_right) / 2
            # poly bar joining the fingers below the channel, contacted in its middle
            kit.rect(cell, "GatPoly", min(head_left, centre - 0.15), -0.48, max(head_right, centre + 0.15), -0.18)
            kit.rect(cell, "Cont", centre - 0.08, -0.41, centre + 0.08, -0.25)
            kit.rect(cell, "Metal1", centre - 0.18, -0.46, centre + 0.18, -0.20)
            gates.append((gate, centre))
        if pcell == "ntap1":
            wells[nets[0]] = [x - 0.24, None]
        if pcell == "pmos":
            well_net = "TOP" if name in ("MCHARGE", "MTOP") else "VDDA"
            wells[well_net][1] = origin + right
        row_top = max(row_top, top)
        x = origin + max(box[1][0] for box in activ)
    row_right = x

    # one NWell over each tap and its PMOS, and one pSD over the PMOS of a well
    for left, right in wells.values():
        kit.rect(cell, "NWell", left, -0.31, right, 2.31)
        kit.rect(cell, "pSD", left + 1.2, -0.3, right - 0.13, 2.3)

    # channels: upper for sources and drains, lower for gates
    upper_y = {net: row_top + 0.8 + index * PITCH for index, net in enumerate(UPPER)}
    lower_y = {net: -1.1 - index * PITCH for index, net in enumerate(LOWER)}
    span = {}
    for net, xc, y_top in terminals:
        y = upper_y[net]
        kit.rect(cell, "Metal1", xc - 0.08, y_top - 0.1, xc + 0.08, y)
        kit.via_stack(cell, xc, y, "Metal1", "Metal2")
        span.setdefault(("upper", net), []).append(xc)
    for net, xc in gates:
        y = lower_y[net]
        kit.rect(cell, "Metal1", xc - 0.1, y, xc + 0.1, -0.3)
        kit.via_stack(cell, xc, y, "Metal1", "Metal2")
        span.setdefault(("lower", net), []).append(xc)

    # nets in both channels meet in Metal1 at the left end
    link_x = -0.8
    for index, net in enumerate(["GATE", "PULL", "VDDA"]):
        xc = link_x - index * 0.6
        kit.rect(cell, "Metal1", xc - 0.1, lower_y[net], xc + 0.1, upper_y[net])
        kit.via_stack(cell, xc, lower_y[net], "Metal1", "Metal2")
        kit.via_stack(cell, xc, upper_y[net], "Metal1", "Metal2")
        span[("lower", net)].append(xc)
        span[("upper", net)].append(xc)
    cell_left = link_x - 2 * 0.6 - 0.4

    # capacitor above the upper channel; its TopMetal1 plate is TOP, its Metal5 plate BOTTOM
    cap_x = 0.6
    cap_y = max(upper_y.values()) + 1.4
    capacitor = kit.pcell("cmim", "bootstrap_cmim", w="14u", l="14u")
    kit.place(cell, capacitor, cap_x, cap_y)
    bottom_x, bottom_y = cap_x + 3.0, cap_y - 0.35
    kit.rect(cell, "Metal2", bottom_x - 0.15, upper_y["BOTTOM"], bottom_x + 0.15, bottom_y)
    kit.via_stack(cell, bottom_x, bottom_y, "Metal2", "Metal5", 0.4, 0.4)
    span[("upper", "BOTTOM")].append(bottom_x)

    island_x, island_y = cap_x + CAP_SIDE + 1.6, cap_y + 2.0
    kit.rect(cell, "TopMetal1", cap_x + CAP_SIDE - 1.0, island_y - 0.82, island_x + 0.82, island_y + 0.82)
    kit.via_stack(cell, island_x, island_y, "Metal5", "TopMetal1")
    kit.via_stack(cell, island_x, island_y, "Metal2", "Metal5", 0.4, 0.4)
    kit.rect(cell, "Metal2", island_x - 0.15, upper_y["TOP"], island_x + 0.15, island_y)
    span[("upper", "TOP")].append(island_x)

    # tracks, the pins running out to the right-hand edge
    cell_right = max(row_right, island_x + 0.82) + 0.6
    pins = {}
    for (channel, net), xs in span.items():
        y = (upper_y if channel == "upper" else lower_y)[net]
        right = cell_right if net in PIN_NETS else max(xs)
        kit.rect(cell, "Metal2", min(xs) - TRACK / 2, y - TRACK / 2, right, y + TRACK / 2)
        if net in PIN_NETS:
            pins[net] = (round(right - 0.3, 3), round(y, 3))

    # origin to the lower left corner
    shift_x = -cell_left
    shift_y = -(min(lower_y.values()) - 0.6)
    moved = gdstk.Cell("bootstrap_switch")
    moved.add(gdstk.Reference(cell, (shift_x, shift_y)))
    moved.flatten()
    size = (round(cell_right + shift_x, 3), round(cap_y + CAP_SIDE + 0.6 + shift_y, 3))
    pins = {net: (round(px + shift_x, 3), round(py + shift_y, 3)) for net, (px, py) in pins.items()}
    stacks = [(round(bottom_x + shift_x, 3), round(bottom_y + shift_y, 3)),
              (round(island_x + shift_x, 3), round(island_y + shift_y, 3))]
    return moved, size, pins, stacks


CELL, SIZE, PINS, CAPACITOR_STACKS = _draw()


def draw():
    """The switch as a cell to place; one cell serves every instance."""
    return CELL


if __name__ == "__main__":
    # the switch on its own, labelled, for its own DRC and LVS
    top = gdstk.Cell("bootstrap_switch_test")
    top.add(gdstk.Reference(CELL))
    for net, (px, py) in PINS.items():
        kit.label(top, net, "Metal2", px, py)
    top.flatten()
    top.name = "bootstrap_switch"
    kit.write(top, kit.BUILD / "bootstrap_switch.gds")
    print(f"bootstrap_switch {SIZE[0]} x {SIZE[1]} um, pins {PINS}")
