# Power sweep post-processing

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from abeam import power  # noqa: E402
from abeam.wrdata import read_wrdata  # noqa: E402

CENTRE = "1g9"


def main(arguments):
    parser = argparse.ArgumentParser(description="Compression figures of the power bench's sweeps.")
    parser.add_argument("tags", nargs="+", help="frequency tags such as 1g4 1g75 1g9 2g1")
    parser.add_argument("--dir", help="run folder (default: SIGNOFF_DIR)")
    parser.add_argument("--periods", type=int, default=power.PERIODS, help="whole periods measured at the end of each step")
    parser.add_argument("--combined", help="one file holding every sweep in turn, with a freq column in GHz")
    options = parser.parse_args(arguments)

    folder = options.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: give the run folder with --dir or in SIGNOFF_DIR", file=sys.stderr)
        return 2
    if CENTRE not in options.tags:
        print(f"error: power_post: the tags must include {CENTRE}", file=sys.stderr)
        return 2

    # Read the combined file once
    combined = None
    if options.combined:
        source = Path(folder) / options.combined
        try:
            combined = read_wrdata(source, power.COLUMNS + ("freq",))
        except Exception as error:
            print(f"error: power_post: {error}", file=sys.stderr)
            return 1

    # Measure each sweep
    results = {}
    for tag in options.tags:
        source = Path(folder) / (options.combined or f"power_{tag}.txt")
        try:
            frequency = power.frequency_from_tag(tag)
            if combined is None:
                data = read_wrdata(source, power.COLUMNS)
            else:
                data = power.segment(combined, frequency)
            steps = power.measure_steps(data, frequency, options.periods)
            print(f"power_post: {len(steps)} drive steps at {frequency / 1e9:g} GHz in {source}")
            results[tag] = power.figures(steps)
        except Exception as error:
            print(f"error: power_post: {tag}: {error}", file=sys.stderr)
            return 1

    # Print the figures
    for tag, figures in results.items():
        print(f"op1db_{tag}_dbm = {figures['op1db_dbm']:.4f}")
        print(f"psat_{tag}_dbm = {figures['psat_dbm']:.4f}")
        print(f"pae_sat_{tag}_pct = {figures['pae_sat_pct']:.4f}")
        print(f"gain_ss_{tag}_db = {figures['gain_ss_db']:.4f}")
    centre = results[CENTRE]
    print(f"op1db_dbm = {centre['op1db_dbm']:.4f}")
    print(f"psat_dbm = {centre['psat_dbm']:.4f}")
    print(f"pae_sat_pct = {centre['pae_sat_pct']:.4f}")
    print(f"psat_band_dbm = {min(figures['psat_dbm'] for figures in results.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
