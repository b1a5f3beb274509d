#!/usr/bin/env python3
# Layout helpers shared by the drawn blocks

import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "build" / "layout"
GDS_DIR = ROOT / "build" / "gds"

if not os.environ.get("PDK_ROOT"):
    sys.exit("layout: PDK_ROOT must name the kit's folder (the one that holds ihp-sg13g2)")
KLAYOUT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"

METAL = [None, "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIA = [None, "Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
VIA_SIZE = {1: (0.19, 0.48), 2: (0.19, 0.48), 3: (0.19, 0.48), 4: (0.19, 0.48), 5: (0.42, 0.84), 6: (0.9, 1.96)}
VIA_EDGE = {1: 0.05, 2: 0.05, 3: 0.05, 4: 0.05, 5: 0.42, 6: 0.5}


def pcell(name, params, out):
    """Draw one kit device in KLayout's Python and write it flat."""
    # The kit's PCell library writes its preprocessed modules under one fixed name in the temporary
    # folder and deletes them after loading, so two PCell processes at once race for the same file.
    # Each process gets a temporary folder of its own.
    tempfile.tempdir = tempfile.mkdtemp(prefix="pcell-")
    sys.path[:0] = [str(KLAYOUT / "python"), str(KLAYOUT / "python" / "pycell4klayout-api" / "source" / "python")]
    import pya
    import sg13g2_pycell_lib  # noqa: F401

    layout = pya.Layout()
    device = layout.create_cell(name, "SG13_dev", params)
    if device is None:
        sys.exit(f"layout: the kit has no PCell {name} for {params}")
    cell = layout.create_cell(Path(out).stem)
    cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    cell.flatten(True)
    layout.write(out)
    shutil.rmtree(tempfile.tempdir, ignore_errors=True)


if __name__ == "__main__" and sys.argv[1:2] == ["--pcell"]:
    pcell(sys.argv[2], json.loads(sys.argv[3]), sys.argv[4])
    sys.exit(0)

import gdstk  # noqa: E402


def kit_layers():
    text = (KLAYOUT / "tech" / "sg13g2.lyp").read_text()
    return {name: (int(layer), int(kind)) for name, layer, kind in
            re.findall(r"<name>([\w.]+)</name>\s*<source>(\d+)/(\d+)", text)}


LAYER = kit_layers()


def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, name, x0, y0, x1, y1):
    layer, kind = LAYER[name if "." in name else name + ".drawing"]
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer, datatype=kind))


def label(cell, name, text, x, y):
    layer, kind = LAYER[name + ".text"]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer, texttype=kind))


def vias(cell, level, x0, y0, x1, y1, mx=None, my=None, pitch=None):
    """Fill a box with cuts of one via layer, centred; returns the count."""
    size, step = VIA_SIZE[level]
    step = pitch or step
    mx = VIA_EDGE[level] if mx is None else mx
    my = VIA_EDGE[level] if my is None else my
    nx = math.floor((x1 - x0 - 2 * mx - size) / step + 1e-6) + 1
    ny = math.floor((y1 - y0 - 2 * my - size) / step + 1e-6) + 1
    if nx < 1 or ny < 1:
        return 0
    ox = snap((x0 + x1 - (nx - 1) * step - size) / 2)
    oy = snap((y0 + y1 - (ny - 1) * step - size) / 2)
    for i in range(nx):
        for j in range(ny):
            box(cell, VIA[level], ox + i * step, oy + j * step, ox + i * step + size, oy + j * step + size)
    return nx * ny


def stack(cell, low, high, x0, y0, x1, y1):
    """Metal from level low to high over one box, with vias between; returns the cut counts."""
    for level in range(low, high + 1):
        box(cell, METAL[level], x0, y0, x1, y1)
    return Counter({VIA[level]: vias(cell, level, x0, y0, x1, y1) for level in range(low, high)})


def device(library, key, name, params, block):
    """Draw one kit device through a process call and add it to the library as cell key."""
    out = CELLS / block / f"{key}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    print(f"{block}: PCell {name} {params}", flush=True)
    if not os.environ.get("PYTHON_EXE"):
        sys.exit(f"{block}: PYTHON_EXE must name a Python that has the klayout module")
    subprocess.run([os.environ["PYTHON_EXE"], __file__, "--pcell", name, json.dumps(params), str(out)], check=True)
    cell = gdstk.read_gds(str(out)).top_level()[0]
    cell.name = f"{block}_{key}"
    library.add(cell)
    return cell


def extent(cell, name):
    """Bounding box of one layer of a cell."""
    (x0, y0), (x1, y1) = gdstk.Cell("probe").add(*cell.get_polygons(layer=LAYER[name][0], datatype=LAYER[name][1])).bounding_box()
    return x0, y0, x1, y1


def heads(cell, origin, rotation):
    """Metal1 terminals of a resistor placed at origin, turned by rotation."""
    layer, kind = LAYER["Metal1.drawing"]
    placed = gdstk.Reference(cell, origin, rotation)
    found = []
    for polygon in placed.get_polygons(layer=layer, datatype=kind):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.append((x0, y0, x1, y1))
    return sorted(found)
