#!/usr/bin/env python3
# Layout picture of cal_sar

import os
import struct
import sys
import zlib
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "flow" / "orfs" / "results" / "ihp-sg13g2" / "cal_sar" / "base" / "6_final.gds"
PNG = ROOT / "doc" / "cal_sar_layout.png"
SIZE = 640


def tag_generator(path):
    """Name this script in the PNG's Software field, after the header chunk."""
    data = path.read_bytes()
    text = b"Software\0doc/cal_sar_layout.py"
    chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
    header_end = 8 + 8 + 13 + 4
    path.write_bytes(data[:header_end] + chunk + data[header_end:])


def main():
    if not GDS.is_file():
        sys.exit(f"cal_sar_layout: {GDS.relative_to(ROOT)} is missing, run make flow first")
    if not os.environ.get("FLOW_HOME"):
        sys.exit("cal_sar_layout: FLOW_HOME must name OpenROAD-flow-scripts' flow folder")
    colours = Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2" / "sg13g2.lyp"
    print(f"cal_sar_layout: reading {GDS.relative_to(ROOT)} with the colours of {colours}", flush=True)

    # Show every level of the standard cells
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(colours))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    view.save_image_with_options(str(PNG), SIZE, SIZE, 0, 0, 0, db.DBox(), False)
    tag_generator(PNG)
    print(f"cal_sar_layout: {box.width():.1f} um x {box.height():.1f} um, wrote {PNG.relative_to(ROOT)},"
          f" {PNG.stat().st_size // 1024} kB", flush=True)


if __name__ == "__main__":
    main()
