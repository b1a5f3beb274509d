#!/usr/bin/env python3
# Finger merge of an extracted netlist

import argparse
import re
import sys
from collections import Counter, defaultdict
from pathlib import Path

MOS = {"sg13_lv_nmos", "sg13_hv_nmos", "sg13_lv_pmos", "sg13_hv_pmos"}
JUNCTION = ("as", "ad", "ps", "pd")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*")


class MergeError(Exception):
    pass


def number(text, where):
    match = NUMBER.fullmatch(text.lower())
    if not match:
        raise MergeError(f"{where}: {text!r} is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def picometres(metres):
    return round(metres * 1e12)


def logical_lines(path):
    """Yield (line number, text) with continuation lines joined."""
    try:
        raw = Path(path).read_text().splitlines()
    except OSError as error:
        raise MergeError(f"{path}: cannot read ({error.strerror or error})") from None
    current = None
    for line_number, line in enumerate(raw, 1):
        if line.startswith("+"):
            if current is None:
                raise MergeError(f"{path}:{line_number}: continuation with no line before it")
            current = (current[0], current[1] + " " + line[1:].strip())
            continue
        if current is not None:
            yield current
        current = (line_number, line.rstrip())
    if current is not None:
        yield current


def split_instance(tokens, where):
    """Split an X line into name, nodes, model and parameters."""
    positional, params = [], {}
    for token in tokens:
        if "=" in token:
            key, _, text = token.partition("=")
            if not key or not text:
                raise MergeError(f"{where}: cannot parse parameter {token!r}")
            params[key.lower()] = text
        elif params:
            raise MergeError(f"{where}: {token!r} follows the parameters")
        else:
            positional.append(token)
    if len(positional) < 3:
        raise MergeError(f"{where}: an instance needs a name, a node and a model")
    return positional[0], positional[1:-1], positional[-1], params


# Schematic

def read_schematic(paths, cell):
    """Return the transistor slices of cell, flattened, as a list of dicts."""
    subckts, current = {}, None
    for path in paths:
        for line_number, line in logical_lines(path):
            tokens = line.split()
            if not tokens or tokens[0].startswith("*"):
                continue
            head = tokens[0].lower()
            if head == ".subckt":
                current = tokens[1].lower()
                subckts[current] = ([port.lower() for port in tokens[2:] if "=" not in port], [])
            elif head == ".ends":
                current = None
            elif current and head.startswith("x"):
                subckts[current][1].append((f"{path}:{line_number}", tokens))
    if cell not in subckts:
        raise MergeError(f"no subcircuit {cell} in {', '.join(map(str, paths))}")

    slices = []

    def flatten(name, nets, prefix, depth):
        ports, lines = subckts[name]
        if depth > 20:
            raise MergeError(f"subcircuit {name} nests too deep")
        mapping = dict(zip(ports, nets))
        for where, tokens in lines:
            instance, nodes, model, params = split_instance(tokens, where)
            nodes = [mapping.get(node.lower(), prefix + node.lower()) for node in nodes]
            model = model.lower()
            if model in subckts:
                flatten(model, nodes, prefix + instance.lower() + "_", depth + 1)
            elif model in MOS:
                if len(nodes) != 4:
                    raise MergeError(f"{where}: {model} needs four nodes")
                if "m" in params:
                    raise MergeError(f"{where}: m= on a transistor, which the merge does not model")
                if "w" not in params or "l" not in params:
                    raise MergeError(f"{where}: {model} needs w= and l=")
                fingers = round(number(params.get("ng", "1"), where))
                slices.append({"model": model, "nets": nodes, "ng": fingers, "where": where,
                               "w": number(params["w"], where) / fingers, "l": number(params["l"], where)})

    flatten(cell, subckts[cell][0], "", 0)
    return slices


def slice_key(model, w, l, nets):
    drain, gate, source, bulk = nets
    return model, picometres(w), picometres(l), gate, bulk, tuple(sorted((drain, source)))


def describe(key):
    model, w, l, gate, bulk, (first, second) = key
    return f"{model} w={w / 1e6:g}u l={l / 1e6:g}u on {first}/{second}, gate {gate}, bulk {bulk}"


# Extracted netlist

def read_extracted(path):
    """Return the kept lines in order, with None where the transistors go, the fingers and the dropped counts."""
    kept, fingers, dropped, names = [], [], Counter(), set()
    subckt_seen = False
    for line_number, line in logical_lines(path):
        where = f"{path}:{line_number}"
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            kept.append(line)
            continue
        head = tokens[0].lower()

        # Keep the subcircuit frame, which must hold one flat cell
        if head.startswith("."):
            if head == ".subckt":
                if subckt_seen:
                    raise MergeError(f"{where}: a second .subckt, the netlist must be flat")
                subckt_seen = True
            elif head not in (".ends", ".end"):
                raise MergeError(f"{where}: cannot parse {tokens[0]}")
            kept.append(line)
            continue

        # Keep wiring capacitors and resistors as written
        if head[0] in "cr":
            if len(tokens) < 4:
                raise MergeError(f"{where}: cannot parse {line!r}")
            number(tokens[3], where)
            names.add(head)
            kept.append(line)
            continue

        if head[0] != "x":
            raise MergeError(f"{where}: cannot parse {line!r}")
        instance, nodes, model, params = split_instance(tokens, where)
        names.add(instance.lower())
        model = model.lower()

        # Drop every device whose terminals are all on one net
        if len({node.lower() for node in nodes}) == 1:
            dropped[model] += 1
            continue
        if model not in MOS:
            kept.append(line)
            continue

        # Take each transistor finger apart
        if len(nodes) != 4:
            raise MergeError(f"{where}: {model} needs four nodes, it has {len(nodes)}")
        if "m" in params or number(params.get("ng", "1"), where) != 1:
            raise MergeError(f"{where}: a finger with m= or ng= cannot be merged")
        for key in ("w", "l"):
            if key not in params:
                raise MergeError(f"{where}: {model} has no {key}=")
        geometry = {key: number(params[key], where) for key in ("w", "l")}
        geometry.update({key: number(params.get(key, "0"), where) for key in JUNCTION})
        other = tuple((key, text) for key, text in params.items() if key not in geometry and key != "ng")
        if None not in kept:
            kept.append(None)
        fingers.append({"nodes": nodes, "model": model, "other": other, "where": where, **geometry})
    if not subckt_seen:
        raise MergeError(f"{path}: no .subckt line")
    return kept, fingers, dropped, names


def merge(fingers, slices, names):
    """Return the merged instance lines and a summary line for each group."""
    schematic = defaultdict(list)
    for item in slices:
        schematic[slice_key(item["model"], item["w"], item["l"], item["nets"])].append(item)

    groups = defaultdict(list)
    spelling = {}
    for finger in fingers:
        nets = [node.lower() for node in finger["nodes"]]
        spelling.update(zip(nets, finger["nodes"]))
        groups[slice_key(finger["model"], finger["w"], finger["l"], nets), finger["other"]].append(finger)

    missing = set(schematic) - {key for key, _ in groups}
    if missing:
        raise MergeError("the layout has no fingers for " + "; ".join(describe(key) for key in sorted(missing)))

    lines, summary = [], []
    for index, ((key, other), members) in enumerate(sorted(groups.items()), 1):
        if key not in schematic:
            raise MergeError(f"no schematic slice matches {len(members)} fingers of {describe(key)}"
                             f" (first at {members[0]['where']})")
        reference = schematic[key]
        per_slice = {item["ng"] for item in reference}
        if len(per_slice) != 1:
            raise MergeError(f"the schematic mixes ng {sorted(per_slice)} for {describe(key)}")
        per_slice = per_slice.pop()
        if len(members) % per_slice:
            raise MergeError(f"{len(members)} fingers of {describe(key)} are not a whole multiple of"
                             f" the schematic's {per_slice} fingers a slice")
        count = len(members) // per_slice
        if count != len(reference):
            raise MergeError(f"{len(members)} fingers of {describe(key)} make {count} slices,"
                             f" the schematic has {len(reference)}")

        # Sum the junctions on each net, whichever side Magic called the drain
        area, perimeter = Counter(), Counter()
        for finger in members:
            drain, _, source, _ = (node.lower() for node in finger["nodes"])
            area[drain] += finger["ad"]
            area[source] += finger["as"]
            perimeter[drain] += finger["pd"]
            perimeter[source] += finger["ps"]

        # Write the slices in the schematic's orientation, halving the shares where drain and source are one net
        drain, gate, source, bulk = reference[0]["nets"]
        nodes = " ".join(spelling[net] for net in (drain, gate, source, bulk))
        width = f"{members[0]['w'] * per_slice * 1e6:.9g}u"
        share = count * (2 if drain == source else 1)
        shared = (f"as={area[source] / share * 1e12:.6g}p ad={area[drain] / share * 1e12:.6g}p"
                  f" ps={perimeter[source] / share * 1e6:.6g}u pd={perimeter[drain] / share * 1e6:.6g}u")
        extra = "".join(f" {name}={text}" for name, text in other)
        model = members[0]["model"]
        for slice_number in range(1, count + 1):
            name = f"Xslice{index}_{slice_number}"
            if name.lower() in names:
                raise MergeError(f"the extracted netlist already has an instance {name}")
            lines.append(f"{name} {nodes} {model} w={width} l={members[0]['l'] * 1e6:.9g}u ng={per_slice} {shared}{extra}")

        # Check the merged width against the fingers
        magic = sum(finger["w"] for finger in members)
        merged = count * number(width, "merged width")
        if abs(merged - magic) > 1e-6 * magic:
            raise MergeError(f"{describe(key)}: merged width {merged * 1e6:g} um against {magic * 1e6:g} um in the fingers")
        summary.append(f"{len(members):5d} fingers -> {count:3d} x {model} w={width} ng={per_slice} on {nodes},"
                       f" {merged * 1e6:g} um in all")
    return lines, summary


def main():
    parser = argparse.ArgumentParser(description="Merge the gate fingers of an extracted netlist into the schematic's slices.")
    parser.add_argument("extracted", help="flat netlist that signoff extract wrote")
    parser.add_argument("out", help="merged netlist to write")
    parser.add_argument("--schematic", nargs="+", required=True, help="schematic files of the cell")
    parser.add_argument("--cell", required=True)
    arguments = parser.parse_args()

    try:
        print(f"merge_fingers: reading {arguments.extracted}", flush=True)
        kept, fingers, dropped, names = read_extracted(arguments.extracted)
        slices = read_schematic(arguments.schematic, arguments.cell.lower())
        print(f"merge_fingers: {len(fingers)} transistor fingers, {len(slices)} schematic slices", flush=True)
        total = sum(dropped.values())
        print(f"merge_fingers: dropped {total} device{'s' * (total != 1)} with every terminal on one net"
              + "".join(f", {count} {model}" for model, count in sorted(dropped.items())), flush=True)
        lines, summary = merge(fingers, slices, names)
    except MergeError as error:
        sys.exit(f"merge_fingers: error: {error}")
    for line in summary:
        print("  " + line)

    # Put the slices where the first finger was
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    text = []
    for line in kept:
        text.extend(lines if line is None else [line])
    text.insert(1, f"* fingers merged into slices by layout/merge_fingers.py from {arguments.extracted}")
    out.write_text("\n".join(text) + "\n")
    print(f"merge_fingers: wrote {out}, {len(lines)} transistors in place of {len(fingers)}", flush=True)


if __name__ == "__main__":
    main()
