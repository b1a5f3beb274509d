#!/usr/bin/env python3
# bias_gen layout

import re
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
from kit import ROOT, box, label, stack, vias  # noqa: E402

GDS = kit.GDS_DIR / "bias_gen.gds"
SCHEMATIC = ROOT / "circuits" / "bias_gen.spice"
PORTS = "IREF D0 D1 D2 D3 D4 DH EN VG VGB VSG IRF BIASN VCAS VDD VSS".split()

# DAC units by letter: instance prefix and drain net
GROUPS = {"X": ("xmfx", "nfx"), "H": ("xmh_", "nh"), "B": ("xmb0_", "nb0"), "D": ("xmb1_", "nb1"),
          "E": ("xmb2_", "nb2"), "T": ("xmt1_", "nt1"), "U": ("xmt2_", "nt2"), "V": ("xmt3_", "nt3"),
          "R": ("xmpr", "npr"), "N": ("xmbn", "nbn")}

# Unit array, top row last. Every unit has its point image about the centre in the same group,
# except the centre pair, which holds the half unit and one reference unit.
ARRAY = ["TUVXTUVXTUV",
         "XVTUXRXUTVX",
         "UXVEXRXEVXT",
         "XTXERDREXUX",
         "XTXDNHRBVUX",
         "XUVBRRNDXTX",
         "XUXERDREXTX",
         "TXVEXRXEVXU",
         "XVTUXRXUTVX",
         "VUTXVUTXVUT"]

# Drain tracks over the units, one a group, offset from the active edge (um)
OVER = {net: 0.15 + 0.6 * k for k, (_, net) in enumerate(GROUPS.values())}

# Ties under the gaps after these items of a unit row, between columns 2 and 3 and 7 and 8
# Ties at the row ends alone leave the centre units over 20 um from one (LU.a).
UNIT_TIES = (4, 9)

# IREF mirror, two rows that are point images of each other, with ties under two gaps of each
MIRROR = [["tap", "dummy:xmin1", "xmin1", "xmirf1", "xmfd1", "xmrf", "xmirfa", "xmirf2", "xmin2", "dummy:xmin1", "tap"],
          ["tap", "dummy:xmin1", "xmin3", "xmirf3", "xmfda", "xmla", "xmfd2", "xmirf4", "xmin4", "dummy:xmin1", "tap"]]
MIRROR_TIES = (3, 6)

# Rows between the mirror and the unit array, bottom up
NMOS_ROWS = [
    ["tap", "xmrd", "xmrc", "xmlac", "xmirfac", "xmfdac", "tap", "xmirfc", "xmfdc", "xmbcn", "xmbnd", "tap",
     "xid0n", "xid1n", "xid2n", "xid4n", "xidhn", "xnor1", "xnor2", "xit1n", "xnand1", "xnand2", "xit3n", "tap"],
    ["tap", "xenn", "xsrn", "xdiin", "xdvbnc", "xdirfg", "xdfdg", "xdbn", "xdvg", "tap"],
]
PMOS_ROWS = [
    ["tap", "xid0p", "xid1p", "xid2p", "xid4p", "xidhp", "xnor3", "xnor4", "xit1p", "xnand3", "xnand4", "xit3p", "tap",
     "xmhon", "xmhoff", "xmb0on", "xmb0off", "xmb1on", "xmb1off", "xmb2on", "xmb2off",
     "xmt1on", "xmt1off", "xmt2on", "xmt2off", "xmt3on", "xmt3off", "tap",
     "xenp", "xpnrf", "xplb", "xpvbp", "xpvbc", "tap"],
    ["tap", "xmrp", "xmrm", "xmlap", "xmirfal", "xmfdal", "xmbcp", "tap", "xmbnc", "xmprc", "tap", "xsrp", "tap"],
    ["tap", "xmfxc", "tap", "xmhc", "xmb0c", "xmb1c", "xmb2c", "tap"],
    ["tap", "xmt1c", "tap", "xmt2c", "tap", "xmt3c", "tap"],
]

# Spacing (um): between devices in a row, between row bands, of Metal2 tracks and Metal3 spines
GAP, ROW_GAP = 0.7, 0.7
TRACK_PITCH, TRACK_WIDTH = 0.52, 0.3
SPINE_PITCH, SPINE_WIDTH = 0.52, 0.3
BAR_PITCH, BAR_WIDTH = 1.4, 0.8


def schematic():
    """Instances of the block as name: (model, nets, parameters)."""
    text = SCHEMATIC.read_text()
    body = re.search(r"(?ms)^\.subckt bias_gen .*?$(.*?)^\.ends", text)
    if not body:
        sys.exit(f"bias_gen: no subcircuit bias_gen in {SCHEMATIC.relative_to(ROOT)}")
    found = {}
    for line in body.group(1).splitlines():
        words = line.split()
        if not words or not words[0].startswith("x"):
            continue
        params = dict(word.split("=") for word in words if "=" in word)
        nets = [word for word in words[1:] if "=" not in word]
        found[words[0]] = (nets[-1], nets[:-1], params)
    return found


def um(value):
    return float(value.rstrip("u"))


class Block:
    def __init__(self, library):
        self.library = library
        self.cell = library.new_cell("bias_gen")
        self.parts = schematic()
        self.drawn = set()
        self.cells = {}
        self.tracks = {}
        self.width = 0.0

    def device(self, key, name, params):
        if key not in self.cells:
            self.cells[key] = kit.device(self.library, key, name, params, "bias_gen")
        return self.cells[key]

    def resolve(self, item, pmos):
        """Name, cell, width, height, stripe centres, stripe nets and gate (net, length) of one row item."""
        supply = "VDD" if pmos else "VSS"
        if item == "tap":
            key = "ntap" if pmos else "ptap"
            return item, self.device(key, key + "1", {"w": "1u", "l": "1u"}), 1.0, 1.0, [0.5], [supply], None
        dummy = item.startswith("dummy:")
        name = item.split(":")[-1]
        model, nets, params = self.parts[name]
        kind = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}[model]
        assert (kind == "pmos") == pmos, f"{name} is in a row of the other type"
        assert nets[3] == supply, f"{name} has its body on {nets[3]}, the row's well or substrate is on {supply}"
        if not dummy:
            assert name not in self.drawn, f"{name} placed twice"
            self.drawn.add(name)
        length, fingers = um(params["l"]), int(params.get("ng", "1"))
        shape = {"w": params["w"], "l": params["l"], "ng": str(fingers)}
        cell = self.device(f"{kind}_{params['w']}_{params['l']}_{fingers}", kind, shape)

        # Stripes alternate source and drain, from a source at the left
        pitch = length + 0.38
        centres = [0.15 + pitch * k for k in range(fingers + 1)]
        drain, gate, source = nets[:3]
        stripes = [source if k % 2 == 0 else drain for k in range(fingers + 1)]
        if dummy:
            stripes, gate = [supply] * (fingers + 1), supply
        return name, cell, fingers * pitch + 0.3, um(params["w"]) / fingers, centres, stripes, (gate, length)

    def track(self, net, y0, y1, x):
        entry = self.tracks.setdefault((net, y0, y1), [x, x])
        entry[0], entry[1] = min(entry[0], x), max(entry[1], x)

    def via(self, net, y0, y1, x):
        box(self.cell, "Via1", x - 0.095, (y0 + y1) / 2 - 0.095, x + 0.095, (y0 + y1) / 2 + 0.095)
        self.track(net, y0, y1, x)

    def gate_bar(self, x, y, fingers, length):
        """Join the gate fingers of a device at (x, y) by a contacted poly bar below them; returns its ends."""
        pitch = length + 0.38
        first, last = x + 0.34, x + 0.34 + pitch * (fingers - 1) + length
        x0, x1 = min(first, first + length / 2 - 0.15), max(last, last - length / 2 + 0.15)
        box(self.cell, "GatPoly", x0, y - 0.56, x1, y - 0.18)
        cuts = int((x1 - x0 - 0.3) / 0.34 + 1e-6) + 1
        start = (x0 + x1 - (cuts - 1) * 0.34 - 0.16) / 2
        for k in range(cuts):
            box(self.cell, "Cont", start + 0.34 * k, y - 0.45, start + 0.34 * k + 0.16, y - 0.29)
        box(self.cell, "Metal1", start - 0.05, y - 0.52, start + 0.34 * (cuts - 1) + 0.21, y - 0.22)
        return x0, x1

    def row(self, base, items, pmos, over=None, ties=()):
        """Place items left to right above the gate tracks that start at base; returns the row's top.

        Stripes rise to Metal2 tracks above the row, or meet the tracks in over on the devices.
        Gates drop to tracks below, the supply's last, which holds a tie under the gap after each item in ties."""
        over = over or {}
        supply = "VDD" if pmos else "VSS"
        parts = [self.resolve(item, pmos) for item in items]
        height = max(part[3] for part in parts)
        stripe_nets = list(dict.fromkeys(net for part in parts for net in part[5] if net not in over))
        gate_nets = sorted(dict.fromkeys(part[6][0] for part in parts if part[6]), key=lambda net: net == supply)
        depth = {net: k for k, net in enumerate(gate_nets)}
        if ties:
            depth[supply] = max(len(gate_nets) - 1, 1)
        y = base + 0.6 + TRACK_PITCH * (max(depth.values()) + 1)
        upper = {net: (y + height + 0.5 + TRACK_PITCH * k, y + height + 0.5 + TRACK_PITCH * k + TRACK_WIDTH)
                 for k, net in enumerate(stripe_nets)}
        lower = {net: (y - 0.9 - TRACK_PITCH * k - TRACK_WIDTH, y - 0.9 - TRACK_PITCH * k) for net, k in depth.items()}

        # Tracks over the devices across the whole row, so that every unit has the same Metal2 above it
        if any(net in over for part in parts for net in part[5]):
            for net, offset in over.items():
                self.track(net, y + offset, y + offset + TRACK_WIDTH, 0.2)

        x = 0.0
        for index, (name, cell, width, part_height, centres, stripes, gate) in enumerate(parts):
            self.cell.add(gdstk.Reference(cell, (x, y)))

            # Stripes
            for centre, net in zip(centres, stripes):
                if net in over:
                    assert over[net] + TRACK_WIDTH + 0.05 < part_height, f"{name} is too short for the {net} track"
                    y0, y1 = y + over[net], y + over[net] + TRACK_WIDTH
                    top = y + part_height
                else:
                    y0, y1 = upper[net]
                    top = y1
                box(self.cell, "Metal1", x + centre - 0.13, y + (0.0 if gate else 0.5), x + centre + 0.13, top)
                self.via(net, y0, y1, x + centre)

            # Gate bar below the fingers, dropped onto its track
            if gate:
                net, length = gate
                x0, x1 = self.gate_bar(x, y, len(centres) - 1, length)
                y0, y1 = lower[net]
                box(self.cell, "Metal1", (x0 + x1) / 2 - 0.13, y0, (x0 + x1) / 2 + 0.13, y - 0.22)
                self.via(net, y0, y1, (x0 + x1) / 2)
            x += width + GAP

            # Tie under the gap, on the supply's gate track
            if index in ties:
                y0, y1 = lower[supply]
                cx, cy = x - GAP / 2, (y0 + y1) / 2
                key = "ntap" if pmos else "ptap"
                self.cell.add(gdstk.Reference(self.device(key, key + "1", {"w": "1u", "l": "1u"}), (cx - 0.5, cy - 0.5)))
                self.via(supply, y0, y1, cx)

        # N-well, reaching the next row's where the ties sit under the gaps
        top = y + height + 0.2 + TRACK_PITCH * len(stripe_nets)
        if pmos and ties:
            box(self.cell, "NWell", -0.31, lower[supply][0] - 0.7, x - GAP + 0.31, top + ROW_GAP)
        elif pmos:
            box(self.cell, "NWell", -0.31, y - 0.62, x - GAP + 0.31, y + height + 0.31)
        self.width = max(self.width, x - GAP)
        return top

    def cascode_supply(self, x, edge, bar):
        """Draw xcsp and xcsn against the top edge, their wide plates reaching it; returns the VCAS plate."""
        top = self.cell
        _, cell, width, height, centres, stripes, (_, length) = self.resolve("xcsp", True)
        drain, _, source = self.parts["xcsp"][1][:3]
        y = edge - height - 1.5
        split = y + height / 2
        top.add(gdstk.Reference(cell, (x, y)))

        # N-well ties at both ends, under the VDD plate
        ntap = self.device("ntap", "ntap1", {"w": "1u", "l": "1u"})
        ties = (x - 1.7, x + width + 0.7)
        for tie in ties:
            top.add(gdstk.Reference(ntap, (tie, y + 1.0)))
            vias(top, 1, tie + 0.08, y + 1.03, tie + 0.92, y + 1.97)
        box(top, "NWell", ties[0] - 0.31, y - 0.62, ties[1] + 1.31, y + height + 0.31)

        # Sources to the VDD plate on the lower half, drains to the VCAS plate on the upper half
        for centre, net in zip(centres, stripes):
            cx = x + centre
            box(top, "Metal1", cx - 0.13, y + 0.5, cx + 0.13, y + height)
            y0, y1 = (y + 0.5, split - 0.5) if net == source else (split + 0.5, y + height)
            vias(top, 1, cx - 0.13, y0, cx + 0.13, y1, mx=0.035)

        # Pull-down beside it, with its substrate tie
        _, switch, _, _, switch_centres, switch_stripes, _ = self.resolve("xcsn", False)
        tap = ties[1] + 2.6
        xn = tap + 1.7
        top.add(gdstk.Reference(switch, (xn, y)))
        top.add(gdstk.Reference(self.device("ptap", "ptap1", {"w": "1u", "l": "1u"}), (tap, y + 1.0)))
        for centre, net in zip(switch_centres, switch_stripes):
            cx = xn + centre
            if net == drain:
                box(top, "Metal1", cx - 0.13, y + 0.5, cx + 0.13, split + 1.5)
                vias(top, 1, cx - 0.13, split + 0.5, cx + 0.13, split + 1.5, mx=0.035)
            else:
                box(top, "Metal1", tap + 0.5, y + 1.2, cx + 0.08, y + 1.8)

        # Wide plates in Metal2 to Metal4, the VDD one with a strap up to the edge at its left
        # VDD is labelled on that strap as well as on its spine, because the spine is 0.3 um wide
        # and VCAS feeds the core's cascode gates through only 52 ohm.
        plate = (x - 1.2, split + 0.5, xn + 1.2, edge)
        stack(top, 2, 4, *plate)
        stack(top, 2, 4, x - 5.2, y + 0.3, ties[1] + 1.0, split - 0.5)
        for level in (2, 3, 4):
            box(top, kit.METAL[level], x - 5.2, split - 0.5, x - 2.2, edge)
        for level in (2, 3):
            vias(top, level, x - 5.2, split - 0.2, x - 2.2, edge)
        label(top, "Metal3", drain, x + width / 2, edge - 0.5)
        label(top, "Metal3", source, x - 3.7, edge - 0.5)

        # Gates on one Metal2 line, dropped to the enb bar
        gate = self.parts["xcsp"][1][1]
        x0, x1 = self.gate_bar(x, y, len(centres) - 1, length)
        vias(top, 1, x + 1.0, y - 0.52, x + width - 1.0, y - 0.22, my=0.055)
        s0, s1 = self.gate_bar(xn, y, len(switch_centres) - 1, length)
        box(top, "Via1", (s0 + s1) / 2 - 0.095, y - 0.465, (s0 + s1) / 2 + 0.095, y - 0.275)
        box(top, "Metal1", (s0 + s1) / 2 - 0.13, y - 0.9, (s0 + s1) / 2 + 0.13, y - 0.22)
        box(top, "Metal2", x0, y - 0.52, s1, y - 0.22)

        # Link the gates, the VDD plate and the substrate tie down to their bars in Metal3
        stack(top, 1, 3, tap, y + 1.0, tap + 1.0, y + 2.0)
        vias(top, 2, x + 0.5, y - 0.52, x + 1.1, y - 0.22, my=0.055)
        links = [(gate, x + 0.5, x + 1.1, y - 0.22), (source, x - 5.2, x - 2.2, y + 0.3), ("VSS", tap, tap + 1.0, y + 1.0)]
        for net, x0, x1, y1 in links:
            box(top, "Metal3", x0, bar[net][0], x1, y1)
            vias(top, 3, x0, bar[net][0], x1, bar[net][1])
        return plate

    def capacitor(self, name, x, y):
        """Place a MIM capacitor of the schematic; returns its size and nets (top plate, bottom plate)."""
        _, nets, params = self.parts[name]
        size = um(params["w"])
        assert um(params["l"]) == size, f"{name} is not square"
        self.cell.add(gdstk.Reference(self.device(f"cmim_{size:g}", "cmim", {"w": params["w"], "l": params["l"]}), (x, y)))
        self.drawn.add(name)
        return size, nets


def unit_rows():
    """Rows of the unit array with its dummy ring, bottom row first."""
    count = {letter: 0 for letter in GROUPS}
    ring = ["tap"] + ["dummy:xmfx1"] * (len(ARRAY[0]) + 2) + ["tap"]
    rows = [ring]
    for line in ARRAY:
        items = ["tap", "dummy:xmfx1"]
        for letter in line:
            count[letter] += 1
            items.append(f"{GROUPS[letter][0]}{count[letter]}")
        rows.append(items + ["dummy:xmfx1", "tap"])
    return rows + [ring]


def check_array():
    """Stop unless the unit array is point-symmetric but for its centre pair; print each group's centroid."""
    rows, columns = len(ARRAY), len(ARRAY[0])
    assert all(len(line) == columns for line in ARRAY), "unit array rows of unequal length"
    odd = [(i, j) for i in range(rows) for j in range(columns) if ARRAY[i][j] != ARRAY[rows - 1 - i][columns - 1 - j]]
    assert sorted(ARRAY[i][j] for i, j in odd) == ["H", "R"], f"units without a point image at {odd}"
    for letter, (prefix, net) in GROUPS.items():
        places = [(i, j) for i in range(rows) for j in range(columns) if ARRAY[i][j] == letter]
        row = sum(i for i, _ in places) / len(places) - (rows - 1) / 2
        column = sum(j for _, j in places) / len(places) - (columns - 1) / 2
        print(f"bias_gen: {net:4s} {len(places):2d} units, centroid {row:+.2f} rows {column:+.2f} columns from the centre")


def main():
    check_array()
    GDS.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("bias_gen", unit=1e-6, precision=5e-9)
    block = Block(library)
    top = block.cell

    # Rows, bottom up
    plan = [(items, False, None, MIRROR_TIES) for items in MIRROR]
    plan += [(items, False, None, ()) for items in NMOS_ROWS]
    plan += [(items, True, None, ()) for items in PMOS_ROWS]
    plan += [(items, True, OVER, UNIT_TIES) for items in unit_rows()]
    rows_top = 0.0
    for items, pmos, over, ties in plan:
        rows_top = block.row(rows_top + ROW_GAP, items, pmos, over, ties)
    print(f"bias_gen: {len(plan)} rows, {len(block.drawn)} transistors", flush=True)

    # Spines for nets with more than one track, ports and capacitor plates
    per_net = {}
    for net, y0, y1 in block.tracks:
        per_net.setdefault(net, []).append((y0, y1))
    plates = {net for name, (model, nets, _) in block.parts.items() if model == "cap_cmim" for net in nets}
    needed = [net for net in per_net if len(per_net[net]) > 1 or net in PORTS or net in plates]

    # Supplies in the middle of the field, under the loop capacitors' bottom plates
    needed = [net for net in needed if net not in ("VDD", "VSS")]
    needed[len(needed) // 2:len(needed) // 2] = ["VDD", "VSS"]
    left = block.width + 2.0
    spine = {net: (left + SPINE_PITCH * k, left + SPINE_PITCH * k + SPINE_WIDTH) for k, net in enumerate(needed)}
    right = left + SPINE_PITCH * len(needed) + 1.0
    ends = {net: [y for pair in per_net[net] for y in pair] for net in spine}

    # Tracks to their spines
    for (net, y0, y1), (x0, x1) in block.tracks.items():
        end = spine[net][1] if net in spine else x1 + 0.2
        box(top, "Metal2", x0 - 0.2, y0, end, y1)
        if net in spine:
            vias(top, 2, spine[net][0], y0, spine[net][1], y1)

    # Loop capacitors over the spine field
    y = min(y0 for _, y0, _ in block.tracks) + 4.0
    for name in ("xcirfg", "xcfdg"):
        x = left + 0.7
        size, (plate, ground) = block.capacitor(name, x, y)
        assert x + 1.0 < spine[plate][0] and spine[plate][1] < x + size - 1.0 and x < spine[ground][0] < x + size

        # Bottom plate straight down onto its spine
        stack(top, 3, 5, spine[ground][0], y + 1.0, spine[ground][1], y + 3.0)

        # Top plate out past the bottom plate in TopMetal1, then down onto its spine
        island = (y - 3.2, y - 1.2)
        centre = sum(spine[plate]) / 2
        box(top, "TopMetal1", centre - 1.0, island[0], centre + 1.0, y + 1.0)
        box(top, "Metal5", centre - 1.0, island[0], centre + 1.0, island[1])
        vias(top, 5, centre - 1.0, island[0], centre + 1.0, island[1], mx=0.42, my=0.42)
        stack(top, 3, 5, spine[plate][0], island[0], spine[plate][1], island[1])
        ends[plate] += island
        y += size + 5.0

    # Metal4 bars above the rows
    bar = {}
    for k, net in enumerate(("VSS", "VG", "VDD", "enb")):
        bar[net] = (rows_top + 1.0 + BAR_PITCH * k, rows_top + 1.0 + BAR_PITCH * k + BAR_WIDTH)
        box(top, "Metal4", 0.0, bar[net][0], right, bar[net][1])
        vias(top, 3, spine[net][0], bar[net][0], spine[net][1], bar[net][1])
        ends[net] += bar[net]

    # VG decoupling along the top edge
    line = max(b1 for _, b1 in bar.values()) + 5.0
    x = 0.0
    for name in ("xcdec1", "xcdec2"):
        size, (plate, ground) = block.capacitor(name, x, line)
        edge = line + size

        # Bottom plate straight down to its bar
        b0, b1 = bar[ground]
        box(top, "Metal5", x + 1.0, b0, x + 2.0, line - 0.6)
        vias(top, 4, x + 1.0, b0, x + 2.0, b1)

        # Top plate out past the bottom plate in TopMetal1, then down to its bar in Metal5
        island = (line - 3.2, line - 1.2)
        box(top, "TopMetal1", x + 4.0, island[0], x + 6.0, line + 1.0)
        box(top, "Metal5", x + 4.0, island[0], x + 6.0, island[1])
        vias(top, 5, x + 4.0, island[0], x + 6.0, island[1], mx=0.42, my=0.42)
        b0, b1 = bar[plate]
        box(top, "Metal5", x + 4.5, b0, x + 5.5, island[1])
        vias(top, 4, x + 4.5, b0, x + 5.5, b1)
        label(top, "TopMetal1", plate, x + size / 2, edge - 1.0)
        x += size + 3.0

    # Cascode gate supply under the first capacitor, whose bottom plate leaves Metal2 to Metal4 free
    plate = block.cascode_supply(5.6, edge, bar)

    # Feed resistors beside them, the VG head down to its bar and the port head at the top edge
    for name in ("xrgb", "xrsg"):
        _, (near, far, _), params = block.parts[name]
        width, length = um(params["w"]), um(params["l"])
        y = edge - length - 0.41
        top.add(gdstk.Reference(block.device(name, "rhigh", {"w": params["w"], "l": params["l"], "b": "0"}), (x, y)))
        block.drawn.add(name)
        pad = (x + width / 2 - 1.0, y - 1.2, x + width / 2 + 1.0, y - 0.15)
        stack(top, 1, 5, *pad)
        b0, b1 = bar[near]
        box(top, "Metal5", pad[0] + 0.5, b0, pad[2] - 0.5, pad[1] + 0.5)
        vias(top, 4, pad[0] + 0.5, b0, pad[2] - 0.5, b1)
        label(top, "Metal1", far, x + width / 2, y + length + 0.28)
        x += max(width, 2.0) + 3.0

    # Spines, the ports among them down to the bottom edge
    bottom = min(min(values) for values in ends.values())
    for net, (x0, x1) in spine.items():
        low = bottom if net in PORTS and net != "VG" else min(ends[net])
        box(top, "Metal3", x0, low, x1, max(ends[net]))
        if net in PORTS and net != "VG":
            label(top, "Metal3", net, (x0 + x1) / 2, low + 0.5)

    missing = sorted(set(block.parts) - block.drawn)
    assert not missing, f"not drawn: {missing}"
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"bias_gen: VCAS plate {plate[2] - plate[0]:.1f} x {plate[3] - plate[1]:.1f} um in Metal2 to Metal4", flush=True)
    print(f"bias_gen: {len(block.drawn)} devices, {len(spine)} spines, {x1 - x0:.1f} x {y1 - y0:.1f} um,"
          f" {(x1 - x0) * (y1 - y0):.0f} um2", flush=True)
    library.write_gds(str(GDS))
    print(f"bias_gen: wrote {GDS.relative_to(ROOT)}", flush=True)


if __name__ == "__main__":
    main()
