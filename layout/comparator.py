#!/usr/bin/env python3
# comparator layout

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
from kit import ROOT, box, heads, label, stack, vias  # noqa: E402

GDS = kit.GDS_DIR / "comparator.gds"

DEVICES = {
    "unit": ("rppd", {"w": "4u", "l": "8.97u", "b": "0"}),
    "bias": ("nmos", {"w": "2u", "l": "2u", "ng": "1"}),
    "input": ("nmos", {"w": "8u", "l": "4u", "ng": "2"}),
    "load": ("nmos", {"w": "4u", "l": "8u", "ng": "1"}),
    "stage": ("nmos", {"w": "1.5u", "l": "2u", "ng": "1"}),
    "invn": ("nmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}),
    "clamp": ("nmos", {"w": "1u", "l": "0.13u", "ng": "1"}),
    "source": ("pmos", {"w": "4u", "l": "4u", "ng": "1"}),
    "diode": ("pmos", {"w": "3u", "l": "4u", "ng": "1"}),
    "cascode": ("pmos", {"w": "4u", "l": "0.5u", "ng": "1"}),
    "invp": ("pmos", {"w": "1u", "l": "0.13u", "ng": "1"}),
    "ptap": ("ptap1", {"w": "1u", "l": "1u"}),
    "ntap": ("ntap1", {"w": "1u", "l": "1u"}),
}

# Transistor rows, bottom up: the tap at both ends, then device, nets of its stripes from the left, gate
# The input pair is a cross-coupled quad of halves. The folding sources (f1 and f2) run ABBAAB
# with a well tie at the centre, which keeps every PMOS within 20 um of one (LU.a).
ROWS = [
    ("ptap", [("bias", "VSS VSS", "VSS"), ("bias", "VSS tail", "BIASN"), ("bias", "VSS tail", "BIASN"),
              ("bias", "VSS vbf", "BIASN"), ("bias", "VSS vbpc", "BIASN"), ("bias", "VSS tail", "BIASN"),
              ("bias", "VSS tail", "BIASN"), ("bias", "VSS VSS", "VSS")]),
    ("ptap", [("input", "tail f2 tail", "IRF"), ("input", "tail f1 tail", "ISNS")]),
    ("ptap", [("input", "tail f1 tail", "ISNS"), ("input", "tail f2 tail", "IRF")]),
    ("ptap", [("load", "VSS VSS", "VSS"), ("load", "VSS x1", "x2"), ("load", "VSS x2", "x2"),
              ("load", "VSS VSS", "VSS"), ("stage", "VSS y", "x1"), ("invn", "VSS CMP", "y"),
              ("clamp", "VSS y", "enb"), ("invn", "VSS enb", "EN")]),
    ("ntap", [("cascode", "f1 x1", "vbpc"), ("cascode", "f2 x2", "vbpc"), ("invp", "VDD CMP", "y"),
              ("invp", "VDD enb", "EN"), ("invp", "VDD vbf", "EN"), ("invp", "VDD vbpc", "EN")]),
    ("ntap", [("source", "VDD VDD", "VDD"), ("source", "VDD f1", "vbf"), ("source", "VDD f2", "vbf"),
              ("source", "VDD f2", "vbf"), ("ntap", None, None), ("source", "VDD f1", "vbf"), ("source", "VDD f1", "vbf"),
              ("source", "VDD f2", "vbf"), ("source", "VDD VDD", "VDD"), ("ntap", None, None), ("source", "VDD vbf", "vbf"),
              ("source", "VDD y", "vbf"), ("diode", "VDD vbpc", "vbpc")]),
]

# Resistor array: Rref units at the even places, Rsense at the odd ones, the two Rref strings
# alternating, so that the sense and reference units share one centroid at the middle unit.
# The dummies have both heads on VSS, the net of their body, so that LVS drops them.
UNITS = 19
UNIT_PITCH = 5.0
ARRAY_WIDE = {"VDD": 3.0, "ISNS": 3.0, "IRF": 1.6, "VSS": 1.0}

GAP = 1.0
LANE_STEP = 0.4
WIDE = {"VDD": 1.0, "VSS": 1.0}
SPINES = ["VDD", "VSS", "ISNS", "IRF", "BIASN", "CMP", "tail", "vbf", "vbpc", "f1", "f2", "x1", "x2", "y", "EN", "enb"]
PORTS = ["ISNS", "IRF", "BIASN", "EN", "CMP", "VDD", "VSS"]


def size(text):
    return float(text.rstrip("u"))


def spine_x(net):
    """Left and right edges of a net's Metal3 spine, west of the rows."""
    x = -1.5
    for name in SPINES:
        width = 1.6 if name in ("VDD", "VSS") else 0.6
        if name == net:
            return x - width, x
        x -= width + 0.5
    raise KeyError(net)


def lanes(cell, pins, start, side, spans, widths=WIDE, local=0.5, metals=2):
    """Wire pins (net, x0, x1, y) to lanes stacked from start, upwards (side 1) or down (side -1).

    Local nets come nearest and share lanes where they do not overlap. Nets with a spine run their
    lane out to it in Metal2; over the pins a lane is Metal2 up to the level metals.
    Returns the far edge of the last lane and the lane of every net.
    """
    order, reach, span = [], {}, {}
    for net, x0, x1, _ in sorted(pins, key=lambda pin: pin[1]):
        low, high = span.get(net, (x0, x1))
        span[net] = (min(low, x0), max(high, x1))
        left = spine_x(net)[0] if net in SPINES else x0
        reach[net] = (min(left, span[net][0]), span[net][1])
        if net not in order:
            order.append(net)

    # Pack the local nets greedily
    rows = []
    for net in sorted(order, key=lambda net: net in SPINES):
        low, high = reach[net]
        for row in rows:
            if net not in SPINES and all(other not in SPINES and (low > reach[other][1] + GAP or high < reach[other][0] - GAP)
                                         for other in row):
                row.append(net)
                break
        else:
            rows.append([net])

    edge, place = start, {}
    for row in rows:
        width = max(widths.get(net, local) for net in row)
        y0, y1 = (edge, edge + width) if side > 0 else (edge - width, edge)
        for net in row:
            place[net] = (y0, y1)
            box(cell, "Metal2", reach[net][0], y0, reach[net][1], y1)
            if metals > 2:
                stack(cell, 2, metals, span[net][0], y0, span[net][1], y1)
            if net in SPINES:
                spans.setdefault(net, []).append((y0, y1))
        edge = (y1 if side > 0 else y0) + side * LANE_STEP

    # Metal1 from every pin to its lane, with Via1 on the lane
    for net, x0, x1, y in pins:
        y0, y1 = place[net]
        box(cell, "Metal1", x0, min(y, y0), x1, max(y, y1))
        vias(cell, 1, x0, y0, x1, y1, mx=0.01 if x1 - x0 < 0.4 else 0.05)
    return edge - side * LANE_STEP, place


def gate_bar(cell, x, y, length, fingers):
    """Poly bar with contacts below the fingers of a device at (x, y); returns the x span of its Metal1."""
    pitch = length + 0.38
    x0, x1 = x + 0.34, x + 0.34 + (fingers - 1) * pitch + length
    if x1 - x0 < 0.3:
        x0, x1 = (x0 + x1) / 2 - 0.15, (x0 + x1) / 2 + 0.15
    box(cell, "GatPoly", x0, y - 0.56, x1, y - 0.18)
    cuts = int((x1 - x0 - 0.3) / 0.34 + 1e-6) + 1
    first = kit.snap((x0 + x1 - (cuts - 1) * 0.34 - 0.16) / 2)
    for k in range(cuts):
        box(cell, "Cont", first + 0.34 * k, y - 0.45, first + 0.34 * k + 0.16, y - 0.29)
    box(cell, "Metal1", first - 0.05, y - 0.52, first + 0.34 * (cuts - 1) + 0.21, y - 0.22)
    return first - 0.05, first + 0.34 * (cuts - 1) + 0.21


def transistor_row(cell, cells, y, tap, devices, spans):
    """One row of transistors between two taps; returns its top edge."""
    x, top, gates, stripes = 0.0, y, [], []
    entries = [(tap, None, None)] + devices + [(tap, None, None)]
    for key, nets, gate in entries:
        cell.add(gdstk.Reference(cells[key], (x, y)))
        if nets is None:
            net = "VSS" if key == "ptap" else "VDD"
            stripes.append((net, x + 0.08, x + 0.92, y + 0.97))
            x += 1.0 + GAP
            continue
        params = DEVICES[key][1]
        width, length, fingers = size(params["w"]), size(params["l"]), int(params["ng"])
        pitch = length + 0.38
        for k, net in enumerate(nets.split()):
            centre = x + 0.15 + k * pitch
            stripes.append((net, centre - 0.13, centre + 0.13, y + width / fingers))
        g0, g1 = gate_bar(cell, x, y, length, fingers)
        middle = (g0 + g1) / 2
        gates.append((gate, middle - 0.15, middle + 0.15, y - 0.52))
        top = max(top, y + width / fingers)
        x += 0.3 + fingers * pitch + GAP
    lanes(cell, gates, y - 1.0, -1, spans)
    return lanes(cell, stripes, top + 0.8, 1, spans)[0], x - GAP


def check_stripes(cells):
    """Stop unless every transistor's Metal1 stripes sit where the rows expect them."""
    layer, kind = kit.LAYER["Metal1.drawing"]
    for key, (name, params) in DEVICES.items():
        if name not in ("nmos", "pmos"):
            continue
        pitch, fingers = size(params["l"]) + 0.38, int(params["ng"])
        found = sorted({round(sum(polygon.bounding_box()[i][0] for i in (0, 1)) / 2, 3)
                        for polygon in cells[key].get_polygons(layer=layer, datatype=kind)})
        expected = [round(0.15 + k * pitch, 3) for k in range(fingers + 1)]
        assert found == expected, f"{key}: stripes at {found}, expected {expected}"


def row_height(devices):
    return max(size(DEVICES[key][1]["w"]) / int(DEVICES[key][1]["ng"]) for key, nets, _ in devices if nets)


def resistor_array(cell, unit, y, spans):
    """Rsense and Rref units side by side with a dummy at each end; returns the lowest lane edge and the port points."""
    counts = {1: 0, 2: 0}
    top, bottom = [], []
    for place in range(UNITS + 2):
        x = place * UNIT_PITCH
        cell.add(gdstk.Reference(unit, (x, y)))
        (b0, by0, b1, by1), (t0, ty0, t1, ty1) = heads(unit, (x, y), 0)
        k = place - 1
        if place in (0, UNITS + 1):
            ends = ("VSS", "VSS")
        elif k % 2:
            ends = ("VDD", "ISNS")
        else:
            string = 1 if k % 4 == 0 else 2
            counts[string] += 1
            j = counts[string]
            node = ["VDD"] + [f"nr{string}_{n}" for n in range(1, 5)] + ["IRF"]
            ends = (node[j - 1], node[j]) if j % 2 else (node[j], node[j - 1])
        top.append((ends[0], t0, t1, ty1))
        bottom.append((ends[1], b0, b1, by0))
    low, bottom_lanes = lanes(cell, bottom, y - 1.2, -1, spans, ARRAY_WIDE, 2.0, 4)
    _, top_lanes = lanes(cell, top, y + 10.6, 1, spans, ARRAY_WIDE, 2.0, 4)

    # Ports where their currents enter, so that the gate wires carry none
    middle = (UNITS + 1) / 2 * UNIT_PITCH + 2.0
    irf = [x0 for net, x0, _, _ in bottom if net == "IRF"]
    ports = {"ISNS": (middle, sum(bottom_lanes["ISNS"]) / 2), "VDD": (middle, sum(top_lanes["VDD"]) / 2),
             "IRF": ((min(irf) + max(irf)) / 2 + 2.0, sum(bottom_lanes["IRF"]) / 2)}
    return low, ports


def main():
    GDS.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("comparator", unit=1e-6, precision=5e-9)
    cells = {key: kit.device(library, key, name, params, "comparator") for key, (name, params) in DEVICES.items()}
    check_stripes(cells)
    top = library.new_cell("comparator")
    spans = {}

    # Transistor rows, the n-well over the two PMOS rows
    y, well, right = 0.0, [], 0.0
    for tap, devices in ROWS:
        y += 2.0 + sum(WIDE.get(net, 0.5) + LANE_STEP for net in dict.fromkeys(gate for _, _, gate in devices if gate))
        if tap == "ntap" and not well:
            well = [y - 1.2]
        edge, end = transistor_row(top, cells, y, tap, devices, spans)
        if tap == "ntap":
            well.append(y + row_height(devices) + 0.5)
            right = max(right, end)
        print(f"comparator: row at y={y:.2f}, {len(devices)} devices, {end:.2f} um long", flush=True)
        y = edge
    box(top, "NWell", -0.6, well[0], right + 0.6, well[-1])

    # Resistor array above, clear of the well
    array_y = y + 15.0
    low, ports = resistor_array(top, cells["unit"], array_y, spans)
    assert low > y + 1.0, f"resistor lanes reach down to y={low:.2f}, the rows end at y={y:.2f}"
    for net, point in ports.items():
        label(top, "Metal2", net, *point)

    # Spines joining each net's lanes, the other ports labelled at their feet
    for net, found in spans.items():
        x0, x1 = spine_x(net)
        low, high = min(a for a, _ in found), max(b for _, b in found)
        box(top, "Metal3", x0, low, x1, high)
        for a, b in found:
            vias(top, 2, x0, a, x1, b)
        if net in PORTS and net not in ports:
            label(top, "Metal3", net, (x0 + x1) / 2, (low + min(b for _, b in found)) / 2)

    missing = [net for net in PORTS if net not in spans]
    assert not missing, f"ports without a lane: {missing}"
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"comparator: {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2, resistors from y={array_y:.1f}")
    library.write_gds(str(GDS))
    print(f"comparator: wrote {GDS.relative_to(ROOT)}", flush=True)


if __name__ == "__main__":
    main()
