# Whole-circuit drive figures

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from abeam import power  # noqa: E402
from abeam.wrdata import read_wrdata  # noqa: E402

FREQUENCY = 1.9e9


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not folder:
        print("error: whole_post: give the run folder in SIGNOFF_DIR or as the argument", file=sys.stderr)
        return 2

    # Measure the two drive steps after the search
    source = Path(folder) / "whole_1g9.txt"
    try:
        steps = power.measure_steps(read_wrdata(source, power.COLUMNS), FREQUENCY)
    except Exception as error:
        print(f"error: whole_post: {error}", file=sys.stderr)
        return 1
    if len(steps) != 2:
        print(f"error: whole_post: {source} holds {len(steps)} drive steps, not 2", file=sys.stderr)
        return 1
    small, top = steps
    print(f"whole_post: steps at {small.pavs_dbm:.2f} and {top.pavs_dbm:.2f} dBm available in {source}")
    print(f"whole_gain_ss_db = {small.gain_db:.4f}")
    print(f"whole_pout_top_dbm = {top.pout_dbm:.4f}")
    print(f"whole_pae_top_pct = {100 * top.pae:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
