#!/usr/bin/env python3
# pa_core layout

import math
import re
import sys
from collections import Counter
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
from kit import LAYER, ROOT, box, extent, heads, label, snap, stack, vias  # noqa: E402

GDS = kit.GDS_DIR / "pa_core.gds"

# Envelope detector as in the schematic: width (um) and fingers a side, and of the tail device
# The tail is drawn as two halves, one beside each gate spine, so its finger count must be even.
DETECTOR_WIDTH, DETECTOR_FINGERS = 2.0, 1
TAIL_WIDTH, TAIL_FINGERS = 720.0, 72

# Cascode gate feed xrcas (rppd, 52 ohm at 260 ohm/sq) and feedback capacitor Cf (cap_cmim, square)
RCAS_W, RCAS_L = 20.0, 4.0
CF = 20.0

DEVICES = {
    "lv": ("nmos", {"w": "16u", "l": "0.13u", "ng": "4"}),
    "hv": ("nmosHV", {"w": "64u", "l": "0.45u", "ng": "16"}),
    "tap": ("ptap1", {"w": "1u", "l": "1u"}),
    "cbyp": ("cmim", {"w": "58u", "l": "58u"}),
    "cs1": ("cmim", {"w": "45.3u", "l": "45.3u"}),
    "cs2": ("cmim", {"w": "27.4u", "l": "27.4u"}),
    "cf": ("cmim", {"w": f"{CF:g}u", "l": f"{CF:g}u"}),
    "rf": ("rppd", {"w": "4u", "l": "40u", "b": "0"}),
    "rcas": ("rppd", {"w": f"{RCAS_W:g}u", "l": f"{RCAS_L:g}u", "b": "0"}),
    "det": ("nmos", {"w": f"{DETECTOR_WIDTH:g}u", "l": "0.13u", "ng": str(DETECTOR_FINGERS)}),
    "tail": ("nmos", {"w": f"{TAIL_WIDTH / 2:g}u", "l": "0.13u", "ng": str(TAIL_FINGERS // 2)}),
}

# Array: 9 core rows of 8 slices a half, with a ring of dummy slices
ROWS, COLS = 9, 8
PITCH_X, PITCH_Y = 15.0, 13.6
INNER = 5.0
OUTER = INNER + PITCH_X * (COLS + 2)
SENSE = {(1, 0), (7, 7), (5, 1), (3, 6), (2, 2), (6, 5), (0, 3), (8, 4)}
BIAS = (4, 3)

# Row tracks in Metal2 (row y), and their spines in Metal3 outside the array (x of half A)
TRACK = {"VG": (0.3, 0.7), "VSG": (1.0, 1.4), "G": (1.7, 2.5), "X": (7.1, 7.4), "xs": (7.7, 8.0),
         "vcas": (12.5, 12.9), "ISNS": (13.2, 13.5)}
SHARED = {"VG", "VSG", "xs", "vcas", "ISNS"}
SPINE = {"X": (-155.9, -155.5), "xs": (-156.8, -156.4), "ISNS": (-157.7, -157.3), "VSG": (-158.6, -158.2),
         "VG": (-159.5, -159.1), "vcas": (-161.0, -160.0), "G": (-163.5, -161.5)}
LV_Y, HV_Y = 2.8, 8.3
LV_BANDS = {"S": [(-0.05, 0.71), (2.25, 3.01)], "D": [(0.95, 1.71), (3.25, 4.01)]}
HV_BANDS = {"S": (0.1, 1.8), "D": (2.2, 3.9)}
SLIT = (4.0, 2.8, 28.0, 3.5)
VSS_STRIP = (0.45, 8.6)
ISLAND = (10.35, 12.35)
PORT_Y = -6.0
TUNING_Y = 160.0
# Cf's bottom plate reaches the gate spine in Metal5 here, above the Rf head stack
CF_TAP = (160.0, 166.0)
# Detector corner below the bypass: device bottoms, and the Metal2 tracks to the spines and across
DET_X, DET_Y = -167.8, -1.6
DET_TRACK = {"xd": (-5.9, -4.9), "VG": (-4.5, -3.9), "G": (-3.5, -2.9)}

# Currents at the worst corner (ff_cold, 1.65 V, +12 dBm available) from the power bench on the
# extracted core, in mA
HALF_PEAK, HALF_MEAN, HALF_RMS = 213.0, 83.0, 125.0
TRUNK_RMS = 179.0
# The limits below hold for DC. Every path is sized by the rms current, which exceeds the mean
# that sets electromigration and also bounds the self-heating of the RF current.
SLICE_RMS = HALF_RMS / (COLS * ROWS - len(SENSE))
# The detector's mean current is drawn from VG, whose only DC feed is the DAC: at most 48.5 units
# of 1.12 IREF/22 with IREF at 0.1 mA. Each detector device and tail half is checked at all of it.
DETECTOR_MEAN = 48.5 * 1.12 * 0.1 / 22

# SG13G2 Process Specification, section 2.15 (11 years at 105 C): mA/um of width, or mA a cut
JMAX = {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0, "TopMetal1": 15.0, "TopMetal2": 16.0}
NARROW = {"Metal1": (0.36, 0.36), "Metal2": (0.3, 0.6), "Metal3": (0.3, 0.6)}
CUT = {"Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4, "TopVia2": 10.0}
# Same document, section 2.13 (typical, ohm/sq) and section 2.14 (typical, ohm a cut)
SHEET = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088,
         "TopMetal1": 0.018, "TopMetal2": 0.011}
CUT_OHM = {"Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2, "TopVia2": 1.1}


def device(library, key):
    return kit.device(library, key, *DEVICES[key], "pa_core")



# Slice pieces

def lv(cell, x, y, gate, drain, drain_vias, dummy, tap, count):
    """One lv slice with its active corner at (x, y), strapped for its peak current."""
    cell.add(gdstk.Reference(DEV["lv"], (x, y)))
    stripes = [x + 0.15 + 0.51 * k for k in range(5)]
    for cx in stripes:
        box(cell, "Metal1", cx - 0.13, y, cx + 0.13, y + 4.0)

    # Interleave source and drain bands, so no Metal1 finger carries its whole current
    for net, rows in LV_BANDS.items():
        for b0, b1 in rows:
            box(cell, "Metal2", x - 1.8, y + b0, x + 4.1, y + b1)
            c0, c1 = max(b0 + 0.08, 0.05), min(b1 - 0.08, 3.93)
            for k in range(0 if net == "S" else 1, 5, 2):
                count["lv Via1 " + net] += vias(cell, 1, stripes[k] - 0.13, y + c0, stripes[k] + 0.13, y + c1,
                                                 mx=0.01, my=0, pitch=0.41)

    # Gate bar below the fingers
    box(cell, "GatPoly", x + 0.34, y - 0.56, x + 2.0, y - 0.18)
    for k in range(5):
        box(cell, "Cont", x + 0.41 + 0.34 * k, y - 0.45, x + 0.57 + 0.34 * k, y - 0.29)
    box(cell, "Metal1", x + 0.36, y - 0.52, x + 1.98, y - 0.22)
    if dummy:
        box(cell, "Metal1", x + 0.07, y - 0.52, x + 2.27, y)
    else:
        box(cell, "Metal1", x + 1.02, gate[0], x + 1.32, y - 0.22)
        vias(cell, 1, x + 1.02, gate[0], x + 1.32, gate[1], mx=0.055)

    # Source strip up to TopMetal1
    box(cell, "Metal3", x - 1.8, y - 0.05, x - 0.4, y + 3.01)
    for b0, b1 in LV_BANDS["S"]:
        count["lv Via2 S"] += vias(cell, 2, x - 1.8, y + b0, x - 0.4, y + b1, my=0.08, pitch=0.41)
    count.update({key + " S": value for key, value in stack(cell, 3, 5, x - 1.8, y - 0.05, x - 0.4, y + 3.01).items()})
    count["TopVia1 S"] += vias(cell, 5, x - 1.8, y - 0.05, x - 0.4, y + 3.01, mx=0.1, my=0.1)

    # Drain strip to the middle node
    box(cell, "Metal3", x + 2.7, min(drain[0], y + 0.95), x + 4.1, max(drain[1], y + 4.01))
    for b0, b1 in LV_BANDS["D"]:
        count["lv Via2 D"] += vias(cell, 2, x + 2.7, y + b0, x + 4.1, y + b1, my=0.08, pitch=0.41)
    for y0, y1 in drain_vias:
        count["Via2 to " + ("hv" if y1 - y0 > 1 else "track")] += vias(cell, 2, x + 2.7, y0, x + 4.1, y1)

    if tap:
        cell.add(gdstk.Reference(DEV["tap"], (x - 1.6, y + 2.0)))
        vias(cell, 1, x - 1.52, y + 2.29, x - 0.68, y + 2.97, pitch=0.41)


def hv(cell, x, y, kind, isns, count):
    """One hv slice with its active corner at (x, y); kind is core, sense or dummy."""
    cell.add(gdstk.Reference(DEV["hv"], (x, y)))
    stripes = [x + 0.15 + 0.83 * k for k in range(17)]
    for cx in stripes:
        box(cell, "Metal1", cx - 0.13, y, cx + 0.13, y + 4.0)
    box(cell, "ThickGateOx", x - 0.27, y - 0.52, x + 13.85, y + 4.8)

    # Source band, and drain band over the upper half
    (s0, s1), (d0, d1) = HV_BANDS["S"], HV_BANDS["D"]
    box(cell, "Metal2", x, y + s0, x + 13.58, y + s1)
    for cx in stripes[0::2]:
        count["hv Via1 S"] += vias(cell, 1, cx - 0.13, y + s0, cx + 0.13, y + s1, mx=0.01)
    if kind != "dummy":
        box(cell, "Metal2", x, y + d0, x + 13.58, y + d1)
        for cx in stripes[1::2]:
            count["hv Via1 D"] += vias(cell, 1, cx - 0.13, y + d0, cx + 0.13, y + d1, mx=0.01)

    # Gate bar above the fingers, onto the cascode gate track
    box(cell, "GatPoly", x + 0.34, y + 4.18, x + 13.24, y + 4.56)
    box(cell, "Metal1", x + 0.435, y + 4.22, x + 13.145, y + 4.52)
    for k in range(16):
        cx = x + 0.565 + 0.83 * k
        box(cell, "Cont", cx - 0.08, y + 4.29, cx + 0.08, y + 4.45)
        if kind != "dummy":
            box(cell, "Via1", cx - 0.095, y + 4.275, cx + 0.095, y + 4.465)
    if kind == "dummy":
        box(cell, "Metal1", x + 0.07, y + 3.9, x + 13.51, y + 4.52)

    # Drain up to TopMetal2 for a core slice, to the ISNS track for a sense slice
    if kind == "core":
        count.update({key + " D": value for key, value in stack(cell, 2, 5, x, y + d0, x + 13.58, y + d1).items()})
        island = (x + 0.13, y - HV_Y + ISLAND[0], x + 13.45, y - HV_Y + ISLAND[1])
        box(cell, "TopMetal1", *island)
        count["TopVia1 D"] += vias(cell, 5, *island)
        count["TopVia2 D"] += vias(cell, 6, *island)
    elif kind == "sense":
        box(cell, "Metal3", x + 9.3, y + d0, x + 9.9, isns[1])
        vias(cell, 2, x + 9.3, y + d0, x + 9.9, y + d1)
        vias(cell, 2, x + 9.3, isns[0], x + 9.9, isns[1])


def slot(cell, x, y, kind, bias, count):
    track = {name: (y + a, y + b) for name, (a, b) in TRACK.items()}
    hv_band = (y + HV_Y + HV_BANDS["S"][0], y + HV_Y + HV_BANDS["S"][1])
    gate = {"core": track["G"], "sense": track["VSG"]}.get(kind)
    mid = {"core": [track["X"]], "sense": [track["xs"]], "dummy": []}[kind]
    lv(cell, x + 4.2, y + LV_Y, gate, hv_band, mid + [hv_band], kind == "dummy", True, count if kind == "core" else Counter())
    hv(cell, x + 0.71, y + HV_Y, kind, track["ISNS"], count if kind == "core" else Counter())
    if bias:
        lv(cell, x + 10.5, y + LV_Y, track["VG"], track["VG"], [track["VG"]], False, False, Counter())


# Envelope detector

def strap(cell, x, y, fingers, height, bands, count, name):
    """Metal1 over every stripe of a device at (x, y), with Via1 into the band (S even, D odd) of its net."""
    for k in range(fingers + 1):
        cx = x + 0.15 + 0.51 * k
        box(cell, "Metal1", cx - 0.13, y, cx + 0.13, y + height)
        net = "S" if k % 2 == 0 else "D"
        b0, b1 = bands[net]
        c0, c1 = max(b0 + 0.08, 0.05), min(b1 - 0.08, height - 0.05)
        count[f"{name} Via1 {net}"] += vias(cell, 1, cx - 0.13, y + c0, cx + 0.13, y + c1, mx=0.01, my=0, pitch=0.41)


def gate_bar(cell, x, y, fingers):
    """Poly bar with its contacts below the fingers of a device at (x, y); returns the Metal1 x span."""
    x0, x1 = x + 0.255, x + 0.555 + 0.51 * (fingers - 1)
    box(cell, "GatPoly", x0, y - 0.56, x1, y - 0.18)
    cuts = math.floor((x1 - x0 - 0.3) / 0.34 + 1e-6) + 1
    first = snap((x0 + x1 - (cuts - 1) * 0.34 - 0.16) / 2)
    for k in range(cuts):
        box(cell, "Cont", first + 0.34 * k, y - 0.45, first + 0.34 * k + 0.16, y - 0.29)
    box(cell, "Metal1", first - 0.05, y - 0.52, first + 0.34 * (cuts - 1) + 0.21, y - 0.22)
    return first - 0.05, first + 0.34 * (cuts - 1) + 0.21


def tap(cell, x, y):
    """Substrate tap with its origin at (x, y), with Via1 up to a Metal2 band over it."""
    cell.add(gdstk.Reference(DEV["tap"], (x, y)))
    vias(cell, 1, x + 0.08, y + 0.29, x + 0.92, y + 0.97, pitch=0.41)


def detector(cell, count):
    """Half A's detector device on GA and tail half on VG, beside the gate spine, wired to the spines."""
    fingers, tail_fingers = DETECTOR_FINGERS, TAIL_FINGERS // 2
    width, tail_width = 0.3 + 0.51 * fingers, 0.3 + 0.51 * tail_fingers
    height, tail_height = DETECTOR_WIDTH / fingers, TAIL_WIDTH / TAIL_FINGERS
    x, y = DET_X, DET_Y
    tail_x = x - 3.8 - tail_width
    track = DET_TRACK

    # Devices, taps at both ends of the tail
    cell.add(gdstk.Reference(DEV["det"], (x, y)))
    cell.add(gdstk.Reference(DEV["tail"], (tail_x, y)))
    tap(cell, tail_x - 1.6, y + 2.0)
    tap(cell, x - 3.2, y + 2.0)

    # Detector: source band west to the common source, drain band east to VG
    bands = {"S": (0.05, height / 2 - 0.15), "D": (height / 2 + 0.15, height - 0.05)}
    strap(cell, x, y, fingers, height, bands, count, "det")
    box(cell, "Metal2", x - 1.5, y + bands["S"][0], x + width, y + bands["S"][1])
    box(cell, "Metal2", x, y + bands["D"][0], x + width + 1.5, y + bands["D"][1])

    # Tail: drain band along the bottom to the common source, source band over the rest to VSS
    tail_bands = {"D": (0.05, 1.45), "S": (1.75, tail_height - 0.05)}
    strap(cell, tail_x, y, tail_fingers, tail_height, tail_bands, count, "tail")
    box(cell, "Metal2", tail_x, y + tail_bands["D"][0], x - 0.7, y + tail_bands["D"][1])
    s0, s1 = y + tail_bands["S"][0], y + tail_bands["S"][1]
    box(cell, "Metal2", tail_x - 1.7, s0, x - 2.1, s1)
    count.update({"tail " + key: value for key, value in stack(cell, 2, 5, tail_x, s0, tail_x + tail_width, s1).items()})
    box(cell, "TopMetal1", tail_x - 2.0, VSS_STRIP[0], -OUTER - 12.0, VSS_STRIP[1])
    count["tail TopVia1"] += vias(cell, 5, tail_x, max(s0, VSS_STRIP[0] + 0.32), tail_x + tail_width,
                                  min(s1, VSS_STRIP[1] - 0.32), mx=0.1, my=0.1)

    # Common source down to its track, which crosses the centre line
    drop = (x - 1.5, x - 0.7)
    box(cell, "Metal3", drop[0], track["xd"][0], drop[1], y + tail_bands["D"][1])
    count["Via2 xd"] += vias(cell, 2, drop[0], y + tail_bands["D"][0], drop[1], y + tail_bands["D"][1])
    vias(cell, 2, drop[0], track["xd"][0], drop[1], track["xd"][1])
    box(cell, "Metal2", drop[0], track["xd"][0], 0, track["xd"][1])

    # Detector drain down to the VG track, and the tail gate onto it
    drop = (x + width + 0.7, x + width + 1.5)
    box(cell, "Metal3", drop[0], track["VG"][0], drop[1], y + bands["D"][1])
    count["Via2 VG"] += vias(cell, 2, drop[0], y + bands["D"][0], drop[1], y + bands["D"][1])
    vias(cell, 2, drop[0], track["VG"][0], drop[1], track["VG"][1])
    gate_bar(cell, tail_x, y, tail_fingers)
    gate = (tail_x + tail_width - 2.0, tail_x + tail_width - 1.7)
    box(cell, "Metal1", gate[0], track["VG"][0], gate[1], y - 0.22)
    vias(cell, 1, gate[0], track["VG"][0], gate[1], track["VG"][1], mx=0.055)
    box(cell, "Metal2", gate[0], track["VG"][0], SPINE["VG"][1], track["VG"][1])
    vias(cell, 2, SPINE["VG"][0], track["VG"][0], SPINE["VG"][1], track["VG"][1])

    # Detector gate onto the gate spine
    g0, _ = gate_bar(cell, x, y, fingers)
    box(cell, "Metal1", g0, track["G"][0], g0 + 0.3, y - 0.22)
    vias(cell, 1, g0, track["G"][0], g0 + 0.3, track["G"][1], mx=0.055)
    box(cell, "Metal2", g0, track["G"][0], SPINE["G"][1], track["G"][1])
    vias(cell, 2, SPINE["G"][0], track["G"][0], SPINE["G"][1], track["G"][1])


# Half A, drawn at negative x; half B is its mirror image

def half(library, count):
    cell = library.new_cell("pa_core_half")
    for i in range(ROWS + 2):
        y = PITCH_Y * i
        core = 1 <= i <= ROWS
        print(f"pa_core: row {i}", flush=True)
        for j in range(COLS + 2):
            position = (i - 1, j - 1)
            kind = "dummy" if not core or j in (0, COLS + 1) else ("sense" if position in SENSE else "core")
            slot(cell, -INNER - PITCH_X * (j + 1), y, kind, position == BIAS, count if position == (0, 0) else Counter())
        box(cell, "TopMetal1", -OUTER - 12.45, y + VSS_STRIP[0], 0, y + VSS_STRIP[1])
        if not core:
            continue

        # Tracks to the spines, the shared ones across the centre line
        for name, (a, b) in TRACK.items():
            if name == "VG" and i - 1 != BIAS[0]:
                continue
            box(cell, "Metal2", SPINE[name][0], y + a, 0 if name in SHARED else -INNER - 1, y + b)
            vias(cell, 2, SPINE[name][0], y + a, SPINE[name][1], y + b)

        # Cascode gate spine up to the bypass strips in TopMetal2
        x0, x1 = SPINE["vcas"]
        stack(cell, 3, 5, x0, y + HV_Y + HV_BANDS["D"][0], x1, y + HV_Y + HV_BANDS["D"][1])
        box(cell, "TopMetal1", x0 - 0.45, y + ISLAND[0], x1 + 0.45, y + ISLAND[1])
        vias(cell, 5, x0, y + ISLAND[0], x1, y + ISLAND[1], mx=0.1, my=0.42)
        vias(cell, 6, x0 - 0.45, y + ISLAND[0], x1 + 0.45, y + ISLAND[1])

    # Spines
    top = PITCH_Y * ROWS + TRACK["ISNS"][1]
    for name, (x0, x1) in SPINE.items():
        bottom = PORT_Y if name in {"G", "VG", "VSG", "ISNS"} else PITCH_Y
        box(cell, "Metal3", x0, bottom, x1, top if name != "G" else CF_TAP[1])
    stack(cell, 3, 5, SPINE["G"][0], PORT_Y, SPINE["G"][1], CF_TAP[1])

    # Cascode bypass, top plates on vcas through TopMetal2, bottom plates on the VSS strips
    plates = [(-227.1, 16.0 + 60.4 * k) for k in range(2)]
    for x, y in plates:
        cell.add(gdstk.Reference(DEV["cbyp"], (x, y)))
    # Metal5 bus from the first VSS strip's foot to the upper plate's edge, under every strip's TopVia1
    box(cell, "Metal5", -169.0, PITCH_Y + VSS_STRIP[0], -164.5, 135.0)
    for i in range(1, ROWS + 1):
        y = PITCH_Y * i
        vias(cell, 5, -167.45, y + VSS_STRIP[0], -164.5, y + VSS_STRIP[1], mx=0.42, my=0.42)
        box(cell, "TopMetal2", -227.5, y + ISLAND[0] - 0.5, SPINE["vcas"][1] + 0.45, y + ISLAND[1] + 0.5)
        for x0, y0 in plates:
            y1, y2 = max(y0 + 0.02, y + ISLAND[0] - 0.5), min(y0 + 57.98, y + ISLAND[1] + 0.5)
            vias(cell, 6, x0 + 0.02, y1, x0 + 57.98, y2)

    # Drain plate over the core columns, with its tab out past the tuning capacitors
    plate = (-INNER - PITCH_X * (COLS + 1), PITCH_Y + ISLAND[0], -INNER - PITCH_X, PITCH_Y * ROWS + ISLAND[1])
    tab = (plate[0], plate[3] - 1.0, plate[0] + 26.0, TUNING_Y + 47.2)
    box(cell, "TopMetal2", *plate)
    box(cell, "TopMetal2", *tab)

    # Slit the plate over the source strips, so that no 30 um square of it is solid
    length, height, step, offset = SLIT
    for i in range(2, ROWS + 1):
        x0 = plate[0] + 1.0
        while x0 + length <= plate[2] - 1.0:
            box(cell, "TopMetal2.slit", x0, PITCH_Y * i + offset, x0 + length, PITCH_Y * i + offset + height)
            x0 += step

    # Feedback: Cf above the bypass, Rf across to the drain tab
    cell.add(gdstk.Reference(DEV["cf"], (-170.0 - CF, 153.0)))
    box(cell, "Metal5", -170.0, CF_TAP[0], SPINE["G"][1], CF_TAP[1])
    rf = heads(DEV["rf"], (-125.0, 151.2), math.pi / 2)
    cell.add(gdstk.Reference(DEV["rf"], (-125.0, 151.2), math.pi / 2))
    (l0, ly0, l1, ly1), (r0, ry0, r1, ry1) = rf
    stack(cell, 1, 6, l0 - 2.5, ly0, l1, ly1)
    box(cell, "TopMetal1", -180.0, ly0, l1, ly1)
    stack(cell, 1, 7, r0, ry0, r1 + 2.5, ry1)

    detector(cell, count)
    return cell, plate, tab


def cuts_per_finger(key):
    layer, kind = LAYER["Cont.drawing"]
    return len(DEV[key].get_polygons(layer=layer, datatype=kind)) // {"lv": 5, "hv": 17}[key]


def sizing(count, plate, tab, trunk_top):
    """Check every piece of the drain and source paths against its peak current, and report resistances."""
    checks = []

    def need(name, capacity, current):
        checks.append((name, capacity, current))

    def width(metal, microns):
        low, narrow = NARROW.get(metal, (0, 0))
        return narrow if microns <= low else JMAX[metal] * microns

    # One slice, carrying a 64th of its half
    lv_finger = max(LV_BANDS["D"][0][0] + 0.08, 4.0 - LV_BANDS["S"][-1][1] + 0.08) / 4.0
    need("lv source contacts", 3 * cuts_per_finger("lv") * CUT["Cont"], SLICE_RMS)
    need("lv Metal1 finger, longest run to a cut", width("Metal1", 0.26), lv_finger * SLICE_RMS / 2)
    need("lv Via1 to the source bands", count["lv Via1 S"] * CUT["Via1"], SLICE_RMS)
    need("lv Via1 to the drain bands", count["lv Via1 D"] * CUT["Via1"], SLICE_RMS)
    need("lv Metal2 band", width("Metal2", 0.76), SLICE_RMS / 2)
    need("lv Via2 to the source strip", count["lv Via2 S"] * CUT["Via2"], SLICE_RMS)
    need("lv Via3 source", count["Via3 S"] * CUT["Via3"], SLICE_RMS)
    need("lv Via4 source", count["Via4 S"] * CUT["Via4"], SLICE_RMS)
    need("lv TopVia1 source", count["TopVia1 S"] * CUT["TopVia1"], SLICE_RMS)
    need("lv Metal3 strips", width("Metal3", 1.4), SLICE_RMS)
    need("lv Via2 to the drain strip", count["lv Via2 D"] * CUT["Via2"], SLICE_RMS)
    need("Via2 into the hv source band", count["Via2 to hv"] * CUT["Via2"], SLICE_RMS)
    need("hv Via1 source", count["hv Via1 S"] * CUT["Via1"], SLICE_RMS)
    need("hv Metal2 bands", width("Metal2", HV_BANDS["D"][1] - HV_BANDS["D"][0]), SLICE_RMS)
    need("hv drain contacts", 8 * cuts_per_finger("hv") * CUT["Cont"], SLICE_RMS)
    need("hv Metal1 finger, longest run to a cut", width("Metal1", 0.26), (HV_BANDS["D"][0] + 0.3) / 4.0 * SLICE_RMS / 8)
    for via in ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"):
        key = "hv Via1 D" if via == "Via1" else via + " D"
        need(f"hv {via} drain", count[key] * CUT[via], SLICE_RMS)

    # Straps: source strip of a row, drain plate and tab of a half, source trunk of both halves
    strip = VSS_STRIP[1] - VSS_STRIP[0]
    plate_width, plate_height = plate[2] - plate[0], plate[3] - plate[1]
    tab_width, tab_length = tab[2] - tab[0], tab[3] - plate[3]
    need("TopMetal1 source strip of a row", width("TopMetal1", strip), (COLS + 1) * SLICE_RMS)
    need("TopMetal2 drain plate", width("TopMetal2", min(plate_width, plate_height)), HALF_RMS)
    need("TopMetal2 drain tab", width("TopMetal2", tab_width), HALF_RMS)
    need("TopMetal1 source trunk", width("TopMetal1", 28.0), TRUNK_RMS)
    need("TopMetal2 source trunk", width("TopMetal2", 20.0), TRUNK_RMS)

    # Detector device and tail half, each at the DAC's whole current
    need("detector Via1 to the source band", count["det Via1 S"] * CUT["Via1"], DETECTOR_MEAN)
    need("detector Via1 to the drain band", count["det Via1 D"] * CUT["Via1"], DETECTOR_MEAN)
    need("detector Metal1 stripe", width("Metal1", 0.26), DETECTOR_MEAN * min(1.0, 2 / DETECTOR_FINGERS))
    need("detector Via2 onto VG", count["Via2 VG"] * CUT["Via2"], DETECTOR_MEAN)
    need("detector Via2 onto the common source", count["Via2 xd"] * CUT["Via2"], DETECTOR_MEAN)
    need("tail Via1 to the drain band", count["tail Via1 D"] * CUT["Via1"], DETECTOR_MEAN)
    need("tail Via1 to the source band", count["tail Via1 S"] * CUT["Via1"], DETECTOR_MEAN)
    need("tail TopVia1 source", count["tail TopVia1"] * CUT["TopVia1"], DETECTOR_MEAN)
    need("detector Metal2 tracks", width("Metal2", min(b - a for a, b in DET_TRACK.values())), DETECTOR_MEAN)

    print(f"pa_core: current checks at {HALF_RMS:g} mA rms a half ({SLICE_RMS:.2f} mA a slice), {TRUNK_RMS:g} mA rms in the trunk;"
          f" the peak is {HALF_PEAK:g} mA and the mean {HALF_MEAN:g} mA a half; the detector at {DETECTOR_MEAN:.3f} mA mean")
    for name, capacity, current in checks:
        print(f"  {name:40s} {capacity:8.2f} mA for {current:7.2f} mA")
    failed = [name for name, capacity, current in checks if capacity < current]
    assert not failed, f"under-sized for the rms current: {failed}"

    # Resistance of each strap, end to end, from its sheet resistance; slits narrow the plate where they run
    length, height, step, _ = SLIT
    slit_rows = ROWS - 1
    plate_squares = ((plate_height - slit_rows * height) / plate_width
                     + slit_rows * height / (plate_width * (1 - length / step)))
    lateral = plate[2] - (tab[0] + tab[2]) / 2
    strap = SHEET["TopMetal2"] * (plate_squares + lateral / plate_height + tab_length / tab_width)
    slice_cuts = sum(CUT_OHM[via] / count[("hv Via1 D" if via == "Via1" else via + " D")] for via in CUT_OHM)
    trunk = (trunk_top - PORT_Y) / (28.0 / SHEET["TopMetal1"] + 20.0 / SHEET["TopMetal2"])
    row = SHEET["TopMetal1"] * (OUTER + 12.45) / strip
    print(f"pa_core: drain strap DA (and DB) {strap * 1e3:.1f} mOhm end to end, about {strap:.2f} dB of Psat")
    print(f"pa_core: drain cuts of a half, slices in parallel {slice_cuts / (ROWS * COLS - len(SENSE)) * 1e3:.1f} mOhm")
    print(f"pa_core: source trunk {trunk * 1e3:.1f} mOhm end to end, source strip of a row {row * 1e3:.0f} mOhm end to end")
    assert strap < 0.1, "drain strap over 0.1 ohm"
    return strap, trunk


def detector_netlist():
    """Stop unless the detector drawn is the one in the schematic, in width and fingers."""
    text = (ROOT / "circuits" / "pa_core.spice").read_text()
    drawn = {"xdeta": (DETECTOR_WIDTH, DETECTOR_FINGERS), "xdetb": (DETECTOR_WIDTH, DETECTOR_FINGERS),
             "xtail": (TAIL_WIDTH, TAIL_FINGERS)}
    for name, (width, fingers) in drawn.items():
        match = re.search(rf"(?im)^{name}\s.*\bw=([\d.]+)u\s.*\bng=(\d+)\b", text)
        if not match:
            sys.exit(f"pa_core: circuits/pa_core.spice has no {name} with w= in um and ng=")
        if abs(float(match.group(1)) - width) > 1e-9 or int(match.group(2)) != fingers:
            sys.exit(f"pa_core: {name} is w={match.group(1)}u ng={match.group(2)} in the schematic,"
                     f" the script draws w={width:g}u ng={fingers}")
        print(f"pa_core: {name} w={width:g}u ng={fingers}, {width / fingers:g} um a finger, as in the schematic", flush=True)

    # A finger under 0.3 um must be a multiple of 10 nm, or the PCell draws it without contacts
    finger = DETECTOR_WIDTH / DETECTOR_FINGERS
    assert finger >= 0.3 or abs(finger * 100 - round(finger * 100)) < 1e-6, f"detector finger of {finger} um"
    assert TAIL_FINGERS % 2 == 0, "the tail is drawn in two halves and needs an even finger count"


def main():
    detector_netlist()
    GDS.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("pa_core", unit=1e-6, precision=5e-9)
    global DEV
    DEV = {key: device(library, key) for key in DEVICES}

    # Check that every capacitor came out at the size asked for
    for key in ("cbyp", "cs1", "cs2", "cf"):
        x0, y0, x1, y1 = extent(DEV[key], "MIM.drawing")
        asked = float(DEVICES[key][1]["w"][:-1])
        assert abs(x1 - x0 - asked) < 1e-6 and abs(y1 - y0 - asked) < 1e-6, f"{key} drawn {x1 - x0} x {y1 - y0}"

    count = Counter()
    cell, plate, tab = half(library, count)
    top = library.new_cell("pa_core")
    top.add(gdstk.Reference(cell, (0, 0)))
    top.add(gdstk.Reference(cell, (0, 0), math.pi, x_reflection=True))

    # Source trunk on the centre line, TopMetal1 and TopMetal2 in parallel
    trunk_top = PITCH_Y * (ROWS + 1) + VSS_STRIP[1]
    box(top, "TopMetal1", -14.0, PORT_Y, 14.0, trunk_top)
    box(top, "TopMetal2", -10.0, PORT_Y, 10.0, trunk_top)
    vias(top, 6, -10.0, PORT_Y, 10.0, trunk_top)

    # Cascode gate feed from VDD, at the top of the centre line
    feed_y = 152.0
    (b0, by0, b1, by1), (t0, ty0, t1, ty1) = sorted(heads(DEV["rcas"], (-RCAS_W / 2, feed_y), 0), key=lambda h: h[1])
    top.add(gdstk.Reference(DEV["rcas"], (-RCAS_W / 2, feed_y)))
    stack(top, 1, 3, b0, by0 - 1.2, b1, by1)
    box(top, "Metal3", -0.5, PITCH_Y * ROWS + TRACK["vcas"][0], 0.5, by1)
    vias(top, 2, -0.5, PITCH_Y * ROWS + TRACK["vcas"][0], 0.5, PITCH_Y * ROWS + TRACK["vcas"][1])
    stack(top, 1, 2, t0, ty0, t1, ty1 + 1.2)

    # Tuning capacitors along the drain edge
    for k in range(4):
        top.add(gdstk.Reference(DEV["cs1"], (-111.6 + 48.4 * k, TUNING_Y + 0.6)))
    box(top, "TopMetal1", -110.6, TUNING_Y + 20.0, 78.6, TUNING_Y + 26.0)
    box(top, "Metal5", -112.2, TUNING_Y + 20.0, 80.2, TUNING_Y + 26.0)
    top.add(gdstk.Reference(DEV["cs2"], (81.8, TUNING_Y + 0.6)))
    cs2 = float(DEVICES["cs2"][1]["w"][:-1])

    # Ports and probed nets
    for name, text, x, y in [
        ("TopMetal2", "DA", tab[0] + 14.0, tab[3] - 2.0), ("TopMetal2", "DB", -tab[0] - 14.0, tab[3] - 2.0),
        ("Metal3", "GA", sum(SPINE["G"]) / 2, PORT_Y + 1.0), ("Metal3", "GB", -sum(SPINE["G"]) / 2, PORT_Y + 1.0),
        ("Metal3", "VG", sum(SPINE["VG"]) / 2, PORT_Y + 1.0), ("Metal3", "VSG", sum(SPINE["VSG"]) / 2, PORT_Y + 1.0),
        ("Metal3", "ISNS", sum(SPINE["ISNS"]) / 2, PORT_Y + 1.0), ("TopMetal2", "VSS", 0.0, PORT_Y + 1.0),
        ("Metal2", "VDD", (t0 + t1) / 2, ty1 + 0.6), ("Metal3", "vcas", 0.0, PITCH_Y * ROWS + 16.0),
        ("Metal3", "xa", sum(SPINE["X"]) / 2, PITCH_Y * 5), ("Metal3", "xb", -sum(SPINE["X"]) / 2, PITCH_Y * 5),
        ("TopMetal1", "C1N", -30.0, TUNING_Y + 23.0), ("Metal5", "C1P", -111.9, TUNING_Y + 10.0),
        ("TopMetal1", "C2P", 81.8 + cs2 / 2, TUNING_Y + 0.6 + cs2 / 2),
        ("Metal5", "C2N", 81.8 + cs2 + 0.3, TUNING_Y + 0.6 + cs2 / 2)]:
        label(top, name, text, x, y)

    sizing(count, plate, tab, trunk_top)
    library.write_gds(str(GDS))
    print(f"pa_core: wrote {GDS.relative_to(ROOT)}", flush=True)


if __name__ == "__main__":
    main()
