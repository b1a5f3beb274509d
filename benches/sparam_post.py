# S-parameter post-processing

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from abeam import sparams  # noqa: E402

ORDER = ("s21_1g9_db", "s21_peak_db", "f_peak_ghz", "s21_drop_db", "s21_wide_drop_db",
         "s11_max_db", "s22_max_db", "k_min", "b1_min")


def main(arguments):
    try:
        folder = Path(arguments[0] if arguments else os.environ["SIGNOFF_DIR"])
    except KeyError:
        print("error: give the run folder as an argument or in SIGNOFF_DIR", file=sys.stderr)
        return 2

    # Measure the sweep
    source = folder / "sparams.txt"
    try:
        network = sparams.read_network(source)
        print(f"sparam_post: {len(network)} points from {network.f[0] / 1e9:g} to {network.f[-1] / 1e9:g} GHz in {source}")
        figures = sparams.figures(network)
        network.write_touchstone(str(folder / "abeam_drive"))
    except Exception as error:
        print(f"error: sparam_post: {error}", file=sys.stderr)
        return 1

    # Print the figures
    for name in ORDER:
        print(f"{name} = {figures[name]:.6g}")
    print(f"sparam_post: wrote {folder / 'abeam_drive.s2p'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
