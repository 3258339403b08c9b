# ------------------------------------------------------------------------------
# drawing.py: layers, device generation and guard rings shared by the cells
# ------------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
OUTPUT = ROOT / "build" / "gds"

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
DNWELL = (64, 18)
NWELL = (64, 20)
LVTN = (125, 44)
TAP = (65, 44)
NSDM = (93, 44)
PSDM = (94, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
M1 = (68, 20)
VIA1 = (68, 44)
M2 = (69, 20)
VIA2 = (69, 44)
M3 = (70, 20)
VIA3 = (70, 44)
M4 = (71, 20)
TEXT = {M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5)}


def grid(value):
    return round(value / 0.005) * 0.005


# ------------------------------------------------------------------------------
# Devices from Magic's generators
# ------------------------------------------------------------------------------
def generate(devices, prefix):
    """Write one GDS a device with Magic and return the cells, renamed."""
    folder = BUILD / prefix
    folder.mkdir(parents=True, exist_ok=True)
    lines = []
    for name, (generator, params) in devices.items():
        lines += [f"set cell [magic::gencell_makecell sky130::{generator} {params}]",
                  "load $cell",
                  f"gds write {name}.gds"]
    lines.append("quit -noprompt")
    (folder / "devices.tcl").write_text("\n".join(lines) + "\n")

    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "devices.tcl"],
                         cwd=folder, capture_output=True, text=True, timeout=300)
    (folder / "magic.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        sys.exit(f"magic failed, see {folder / 'magic.log'}")

    cells = {}
    for name in devices:
        library = gdstk.read_gds(folder / f"{name}.gds")
        (top,) = library.top_level()
        top.name = f"{prefix}_{name}"
        cells[name] = top
    return cells


def terminals(cell):
    """Source/drain columns (x, bottom, top) and gate pads of a MOS cell."""
    columns, pads = [], []
    for polygon in cell.get_polygons(layer=M1[0], datatype=M1[1]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if y0 < 0 < y1 and y1 - y0 > x1 - x0:
            columns.append((grid((x0 + x1) / 2), y0, y1))
        else:
            pads.append((x0, y0, x1, y1))
    return sorted(columns), pads


# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((grid(min(x0, x1)), grid(min(y0, y1))),
                                      (grid(max(x0, x1)), grid(max(y0, y1))),
                                      layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        x, y = grid(x), grid(y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via1(self, x, y):
        self.square(VIA1, x, y, 0.15)
        self.square(M1, x, y, 0.32)
        self.square(M2, x, y, 0.32)

    def via2(self, x, y, pad=True):
        self.square(VIA2, x, y, 0.2)
        if pad:
            self.square(M2, x, y, 0.37)
        self.square(M3, x, y, 0.33)

    def via3(self, x, y):
        self.square(VIA3, x, y, 0.2)
        self.square(M3, x, y, 0.4)
        self.square(M4, x, y, 0.4)

    def stub(self, x, y0, y1):
        self.box(M2, x - 0.16, y0, x + 0.16, y1)

    def track(self, y, x0, x1, width=0.5):
        self.box(M3, x0, y - width / 2, x1, y + width / 2)

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (grid(x), grid(y)),
                                  layer=TEXT[layer][0], texttype=TEXT[layer][1]))

    def place(self, device, x, y, mirror=False, rotation=0.0):
        self.cell.add(gdstk.Reference(device, (grid(x), grid(y)), rotation=rotation,
                                      x_reflection=mirror))


def boxes(cell, layer):
    """Bounding boxes (x0, y0, x1, y1) of a cell's shapes on one layer, sorted."""
    return sorted((tuple(p.bounding_box()[0]) + tuple(p.bounding_box()[1]))
                  for p in cell.get_polygons(layer=layer[0], datatype=layer[1]))


def top_plate(cap):
    """The widest metal 4 of a MIM cell, its top plate."""
    return max(boxes(cap, M4), key=lambda box: box[2] - box[0])


def head_pads(resistor):
    """Bottom and top metal 1 head pads of a resistor."""
    pads = sorted(boxes(resistor, M1), key=lambda box: box[1])
    if len(pads) != 2:
        raise ValueError(f"resistor has {len(pads)} metal 1 pads, not 2")
    return pads


# ------------------------------------------------------------------------------
# Guard ring
# ------------------------------------------------------------------------------
def guard_ring(draw, x0, y0, x1, y1, width=0.45, implant=PSDM):
    """Tap ring, p-tap on vss unless implant is NSDM, its inner edge at x0, y0, x1, y1."""
    sides = [(x0 - width, y0 - width, x1 + width, y0),
             (x0 - width, y1, x1 + width, y1 + width),
             (x0 - width, y0, x0, y1),
             (x1, y0, x1 + width, y1)]
    for side in sides:
        tap_strip(draw, *side, implant=implant)


def tap_strip(draw, bx0, by0, bx1, by1, pitch=0.5, implant=PSDM):
    """Tap bar (p-tap unless implant is NSDM) with its contacts up to metal 1."""
    draw.box(TAP, bx0, by0, bx1, by1)
    draw.box(LI, bx0, by0, bx1, by1)
    draw.box(M1, bx0, by0, bx1, by1)
    draw.box(implant, bx0 - 0.125, by0 - 0.125, bx1 + 0.125, by1 + 0.125)
    horizontal = bx1 - bx0 > by1 - by0
    length = (bx1 - bx0) if horizontal else (by1 - by0)
    count = int((length - 0.5) // pitch) + 1
    start = (length - (count - 1) * pitch) / 2
    for index in range(count):
        along = start + index * pitch
        cx = bx0 + along if horizontal else (bx0 + bx1) / 2
        cy = (by0 + by1) / 2 if horizontal else by0 + along
        draw.square(LICON, cx, cy, 0.17)
        draw.square(MCON, cx, cy, 0.17)


def write(top, output):
    """Write top and every cell below it to output/NAME.gds."""
    library = gdstk.Library(top.name)
    library.add(top, *top.dependencies(True))
    output.mkdir(parents=True, exist_ok=True)
    path = output / f"{top.name}.gds"
    library.write_gds(path)
    print(f"wrote {path}")
