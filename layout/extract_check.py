#!/usr/bin/env python3
# Merged netlist against Magic's at tt

import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import skrf

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/abeam_drive.toml"
MERGED = ROOT / "build" / "extracted" / "pa_core_merged.spice"
OUT = ROOT / "build" / "extract_check"
SPLIT = OUT / "pa_core_split.spice"
TOLERANCE_DB = 0.05
BAND_GHZ = (1.4, 2.1)
SHOWN = ["s21_1g9_db", "s21_peak_db", "f_peak_ghz", "s21_drop_db", "s21_wide_drop_db", "s11_max_db", "s22_max_db",
         "k_min", "b1_min", "iq_core_ma"]


def split(merged, out):
    """Write each merged slice back as ng single fingers, with its junctions shared equally."""
    lines = []
    for line in merged.read_text().splitlines():
        tokens = line.split()
        if not line.startswith("Xslice"):
            lines.append(line)
            continue
        params = dict(token.split("=") for token in tokens[6:])
        fingers = int(params.pop("ng"))
        for key in ("w", "as", "ad", "ps", "pd"):
            match = re.fullmatch(r"([-+.\deE]+)([up])", params[key])
            if not match:
                sys.exit(f"extract_check: cannot split {key}={params[key]} in {merged.name}")
            params[key] = f"{float(match.group(1)) / fingers:.9g}{match.group(2)}"
        text = " ".join(f"{key}={value}" for key, value in params.items())
        lines.extend(f"{tokens[0]}_{finger} {' '.join(tokens[1:6])} {text}" for finger in range(fingers))
    out.write_text("\n".join(lines) + "\n")


def simulate(name, netlist):
    """Run the sparam bench at tt on one netlist of pa_core; return its figures, S21 and wall time."""
    folder = OUT / name
    command = ["signoff", "sim", CONFIG, "sparam", "--corner", "tt", "--out", str(folder.relative_to(ROOT)),
               "-D", f"pa_core_netlist={netlist}"]
    print(f"extract_check: {' '.join(command)}", flush=True)
    start = time.monotonic()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - start
    (OUT / f"{name}.log").write_text(done.stdout + done.stderr)

    # signoff sim ends non-zero on an unmet row, so the figures line decides
    line = re.search(r"(?m)^sparam tt: (.*)$", done.stdout)
    if not line:
        sys.exit(f"extract_check: the {name} run printed no figures (exit {done.returncode}), see {OUT / name}.log")
    figures = {key: float(value) for key, value in re.findall(r"(\w+)=([-+.\deE]+)", line.group(1))}
    touchstone = folder / "spec" / "sparam" / "tt" / "abeam_drive.s2p"
    if not touchstone.exists():
        sys.exit(f"extract_check: the {name} run wrote no {touchstone.relative_to(ROOT)}")
    network = skrf.Network(str(touchstone))
    print(f"extract_check: {name} took {seconds:.1f} s", flush=True)
    return figures, network, seconds


def band_difference(first, second):
    if not np.array_equal(first.f, second.f):
        sys.exit("extract_check: the two runs swept different frequencies")
    band = (first.f >= BAND_GHZ[0] * 1e9) & (first.f <= BAND_GHZ[1] * 1e9)
    return float(np.max(np.abs(first.s_db[band, 1, 0] - second.s_db[band, 1, 0])))


def main():
    if not MERGED.exists():
        sys.exit(f"extract_check: {MERGED.relative_to(ROOT)} is missing, run make extract")
    OUT.mkdir(parents=True, exist_ok=True)
    split(MERGED, SPLIT)

    # An empty pa_core_netlist leaves signoff on Magic's own netlist
    runs = {}
    for name, netlist in (("magic", ""), ("merged", MERGED.relative_to(ROOT)), ("split", SPLIT.relative_to(ROOT))):
        runs[name] = simulate(name, netlist)
    missing = [key for key in SHOWN if any(key not in runs[name][0] for name in runs)]
    if missing:
        sys.exit(f"extract_check: no {', '.join(missing)} in every run")

    # Print the figures side by side
    print()
    print("| Figure | Magic, one device a finger | merged slices | merged slices split into fingers |")
    print("|---|---|---|---|")
    for key in SHOWN:
        print(f"| {key} | " + " | ".join(f"{runs[name][0][key]:.4g}" for name in runs) + " |")
    print("| wall time (s) | " + " | ".join(f"{runs[name][2]:.1f}" for name in runs) + " |")
    print()

    # Judge S21 at 1.9 GHz and over the band against Magic's netlist
    failed = False
    magic_figures, magic_network, _ = runs["magic"]
    for name, label in (("merged", "merged slices"), ("split", "merged slices split into fingers")):
        figures, network, _ = runs[name]
        at = abs(figures["s21_1g9_db"] - magic_figures["s21_1g9_db"])
        band = band_difference(network, magic_network)
        verdict = "within" if max(at, band) <= TOLERANCE_DB else "over"
        failed |= verdict == "over"
        print(f"extract_check: {label} against Magic, S21 {at:.3f} dB at 1.9 GHz and {band:.3f} dB at most from"
              f" {BAND_GHZ[0]} to {BAND_GHZ[1]} GHz, {verdict} {TOLERANCE_DB} dB")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
