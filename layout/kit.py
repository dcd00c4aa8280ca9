"""Kit devices and wiring primitives shared by the layout scripts (IHP SG13G2, gdstk)."""

import hashlib
import json
import os
import subprocess
import tempfile
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "layout"

LAYER = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "nSD": 7, "Metal1": 8, "pSD": 14, "Metal2": 10, "Via1": 19,
    "Via2": 29, "Metal3": 30, "NWell": 31, "MIM": 36, "Via3": 49, "Metal4": 50, "Via4": 66, "Metal5": 67,
    "TopVia1": 125, "TopMetal1": 126, "Vmim": 129,
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
PIN_TEXT = 25

# via and pad sizes that passed the kit's DRC deck
VIA_SIZE = 0.19
VIA_SPACE = 0.22
VIA_PAD = 0.30
TOPVIA_SIZE = 0.42
TOPVIA_SPACE = 0.42
TOPVIA_PAD_M5 = 0.62
TOPVIA_PAD_TM1 = 1.64

_cells = {}


def klayout_env():
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
    env = dict(os.environ)
    env["KLAYOUT_PATH"] = str(kit)
    return env


def pcell(pcell_name, name, **params):
    """The kit's PCell as a gdstk cell called name. Lengths are strings with units ('2u')."""
    if "PDK_ROOT" not in os.environ:
        raise SystemExit("kit: PDK_ROOT is not set")
    if name in _cells:
        return _cells[name]
    params = {key: str(value) for key, value in params.items()}
    key = hashlib.sha1(json.dumps([pcell_name, params], sort_keys=True).encode()).hexdigest()[:12]
    out = BUILD / "pcells" / f"{pcell_name}_{key}.gds"
    if not out.exists():
        out.parent.mkdir(parents=True, exist_ok=True)
        # Layout scripts run side by side and share this cache, so each PCell is written under a
        # name of its own and moved into place whole. The kit's PCell library writes its
        # preprocessed modules to fixed names in the temporary folder, so each run has its own.
        part = out.with_name(f"{out.stem}.{os.getpid()}.part.gds")
        spec = {"pcell": pcell_name, "name": "device", "params": params, "out": str(part)}
        with tempfile.TemporaryDirectory() as scratch:
            result = subprocess.run(["klayout", "-zz", "-r", str(Path(__file__).with_name("pcell_klayout.py"))],
                                    env={**klayout_env(), "PCELL_SPEC": json.dumps(spec), "TMPDIR": scratch},
                                    capture_output=True, text=True)
        if result.returncode != 0 or not part.exists():
            raise SystemExit(f"kit: {pcell_name} {params} failed\n{result.stdout}{result.stderr}")
        os.replace(part, out)
    cell = gdstk.read_gds(str(out)).top_level()[0]
    cell.name = name
    # The PCells' own texts ("well", "sub!") would join unrelated wells by name in the extraction.
    cell.remove(*cell.labels)
    if cell.bounding_box() is None:
        raise SystemExit(f"kit: {pcell_name} {params} is empty")
    _cells[name] = cell
    return cell


def standard_cell(name):
    """A kit standard cell from sg13g2_stdcell.gds, by its own name."""
    if name in _cells:
        return _cells[name]
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
    library = gdstk.read_gds(str(path))
    for cell in library.cells:
        if cell.name == name:
            flat = cell.copy(name)
            flat.flatten()
            flat.remove(*flat.labels)
            _cells[name] = flat
            return flat
    raise SystemExit(f"kit: no standard cell {name}")


def shapes(cell, layer, datatype=0):
    """Bounding boxes of a device's polygons on one layer, sorted left to right, then bottom to top."""
    boxes = [polygon.bounding_box() for polygon in cell.polygons
             if polygon.layer == LAYER[layer] and polygon.datatype == datatype]
    return sorted(boxes, key=lambda box: (round(box[0][0], 3), round(box[0][1], 3)))


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=LAYER[layer]))


def wire(cell, layer, points, width):
    """A path of Manhattan segments with square ends."""
    cell.add(gdstk.FlexPath(points, width, ends="extended", simple_path=True, layer=LAYER[layer]))


def via_array(cell, via, x0, y0, x1, y1, size=VIA_SIZE, space=VIA_SPACE, margin=0.06):
    """As many cuts of one via layer as fit in the box, less the enclosure margin, centred."""
    pitch = size + space
    columns = max(1, int((x1 - x0 - 2 * margin - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y1 - y0 - 2 * margin - size) / pitch + 1e-6) + 1)
    x_start = (x0 + x1) / 2 - ((columns - 1) * pitch + size) / 2
    y_start = (y0 + y1) / 2 - ((rows - 1) * pitch + size) / 2
    for column in range(columns):
        for row in range(rows):
            x = round(x_start + column * pitch, 3)
            y = round(y_start + row * pitch, 3)
            rect(cell, via, x, y, x + size, y + size)


def via_stack(cell, x, y, lower, upper, width=VIA_PAD, height=VIA_PAD):
    """Pads on every metal from lower to upper, with via cuts between, centred on (x, y)."""
    first, last = METALS.index(lower), METALS.index(upper)
    for level in range(first, last + 1):
        metal = METALS[level]
        if metal == "TopMetal1":
            pad_w, pad_h = max(width, TOPVIA_PAD_TM1), max(height, TOPVIA_PAD_TM1)
        elif level == 4 and last == 5:
            pad_w, pad_h = max(width, TOPVIA_PAD_M5), max(height, TOPVIA_PAD_M5)
        else:
            pad_w, pad_h = width, height
        rect(cell, metal, x - pad_w / 2, y - pad_h / 2, x + pad_w / 2, y + pad_h / 2)
    for level in range(first, last):
        if VIAS[level] == "TopVia1":
            via_array(cell, "TopVia1", x - max(width, 0.62) / 2, y - max(height, 0.62) / 2,
                      x + max(width, 0.62) / 2, y + max(height, 0.62) / 2,
                      size=TOPVIA_SIZE, space=TOPVIA_SPACE, margin=0.1)
        else:
            via_array(cell, VIAS[level], x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def label(cell, text, metal, x, y):
    """A port label on the metal under it."""
    cell.add(gdstk.Label(text, (x, y), layer=LAYER[metal], texttype=PIN_TEXT))


def place(parent, child, x, y, rotation=0, x_reflection=False):
    parent.add(gdstk.Reference(child, (x, y), rotation=rotation, x_reflection=x_reflection))


def write(top, path):
    """The top cell and everything under it into one GDS."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


# Grid-snapped helpers of the hand-wired blocks

def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 3)


def box(cell, layer, x0, y0, x1, y1):
    rect(cell, layer, snap(x0), snap(y0), snap(x1), snap(y1))


def cuts(cell, via, x0, y0, x1, y1, size=VIA_SIZE, space=VIA_SPACE, margin=0.06):
    """via_array with the cuts on the 5 nm grid."""
    pitch = size + space
    columns = max(1, int((x1 - x0 - 2 * margin - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y1 - y0 - 2 * margin - size) / pitch + 1e-6) + 1)
    x_start = snap((x0 + x1) / 2 - ((columns - 1) * pitch + size) / 2)
    y_start = snap((y0 + y1) / 2 - ((rows - 1) * pitch + size) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = round(x_start + column * pitch, 3), round(y_start + row * pitch, 3)
            rect(cell, via, x, y, round(x + size, 3), round(y + size, 3))


# 0.40 um pads meet the smallest metal area on Metal2 to Metal4 (Mn.d)
def stack(cell, x, y, lower, upper, size=0.40):
    """Pads from lower to upper metal with cuts between, centred on (x, y)."""
    x, y = snap(x), snap(y)
    first, last = METALS.index(lower), METALS.index(upper)
    for level in range(first, last + 1):
        box(cell, METALS[level], x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    for level in range(first, last):
        cuts(cell, VIAS[level], x - size / 2, y - size / 2, x + size / 2, y + size / 2)


class PlacedMos:
    """A kit MOS placed in a parent: S/D strip centres, gate spans and active edges in its frame."""

    def __init__(self, parent, kind, w, l, ng, x, y):
        name = f"{kind}_{w}_{l}_{ng}".replace(".", "p")
        self.device = pcell(kind, name, w=f"{w}u", l=f"{l}u", ng=ng)
        place(parent, self.device, x, y)
        self.parent = parent
        self.wf = round(w / ng, 3)
        self.x0, self.y0 = x, y
        self.y1 = round(y + self.wf, 3)
        strips = sorted({round((a[0] + b[0]) / 2, 3) for a, b in shapes(self.device, "Metal1")})
        gates = sorted({(round(a[0], 3), round(b[0], 3)) for a, b in shapes(self.device, "GatPoly")})
        self.strips = [round(x + s, 3) for s in strips]
        self.gates = [(round(x + a, 3), round(x + b, 3)) for a, b in gates]
        self.x1 = round(x + max(b[0] for a, b in shapes(self.device, "Activ")), 3)
        assert len(self.strips) == ng + 1 and len(self.gates) == ng, name
