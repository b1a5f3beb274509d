# Power sweep post-processing

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from abeam import drain, power, stress  # noqa: E402
from abeam.wrdata import read_wrdata  # noqa: E402

CENTRE = "1g9"
S21_FILE = "power_s21.txt"


def main(arguments):
    parser = argparse.ArgumentParser(description="Compression, stress and drain-current figures of the power bench.")
    parser.add_argument("tags", nargs="+", help="frequency tags such as 1g4 1g75 1g9 2g1, one file power_TAG.txt each")
    parser.add_argument("--dir", help="run folder (default: SIGNOFF_DIR)")
    parser.add_argument("--periods", type=int, default=power.PERIODS, help="whole periods measured at the end of each step")
    options = parser.parse_args(arguments)

    folder = options.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: give the run folder with --dir or in SIGNOFF_DIR", file=sys.stderr)
        return 2
    if CENTRE not in options.tags:
        print(f"error: power_post: the tags must include {CENTRE}", file=sys.stderr)
        return 2

    # Read the small-signal reference
    try:
        reference = read_wrdata(Path(folder) / S21_FILE, ("frequency", "s21db"))
    except Exception as error:
        print(f"error: power_post: {error}", file=sys.stderr)
        return 1

    # Measure each sweep
    results, peaks, currents, drives = {}, {}, None, set()
    columns = power.COLUMNS + stress.NODES + drain.COLUMNS
    for tag in options.tags:
        source = Path(folder) / f"power_{tag}.txt"
        try:
            frequency = power.frequency_from_tag(tag)
            data = read_wrdata(source, columns)
            steps = power.measure_steps(data, frequency, options.periods)
            print(f"power_post: {len(steps)} drive steps at {frequency / 1e9:g} GHz in {source}")
            results[tag] = power.figures(steps)
            results[tag]["s21_db"] = power.s21_at(reference, frequency)
            top = steps[-1]
            drives.add(round(top.pavs_dbm, 6))
            peaks[tag] = stress.peaks(data, top.begin, top.stop)
            if tag == CENTRE:
                currents = drain.figures(data, top.start, options.periods, frequency)
        except Exception as error:
            print(f"error: power_post: {tag}: {error}", file=sys.stderr)
            return 1
    if len(drives) != 1:
        print(f"error: power_post: the sweeps end at different drives ({', '.join(map(str, sorted(drives)))} dBm)",
              file=sys.stderr)
        return 1

    # Print the compression figures
    for tag, figures in results.items():
        print(f"op1db_{tag}_dbm = {figures['op1db_dbm']:.4f}")
        print(f"psat_{tag}_dbm = {figures['psat_dbm']:.4f}")
        print(f"pae_sat_{tag}_pct = {figures['pae_sat_pct']:.4f}")
        print(f"gain_ss_{tag}_db = {figures['gain_ss_db']:.4f}")
        print(f"s21_{tag}_db = {figures['s21_db']:.4f}")
        print(f"gain_expansion_{tag}_db = {figures['gain_expansion_db']:.4f}")
        print(f"drive_3db_{tag}_dbm = {figures['drive_3db_dbm']:.4f}")
    centre = results[CENTRE]
    print(f"op1db_dbm = {centre['op1db_dbm']:.4f}")
    print(f"psat_dbm = {centre['psat_dbm']:.4f}")
    print(f"pae_sat_pct = {centre['pae_sat_pct']:.4f}")
    print(f"psat_band_dbm = {min(figures['psat_dbm'] for figures in results.values()):.4f}")
    error = max(abs(figures["gain_ss_db"] - figures["s21_db"]) for figures in results.values())
    print(f"gain_ss_error_db = {error:.4f}")

    # Print the expansion and 3 dB drive over the band
    drive_max = drives.pop()
    band, worst = power.band_figures(results, drive_max)
    print(f"power_post: largest gain expansion at {worst['gain_expansion_db']}, 3 dB compression earliest at "
          f"{worst['drive_3db_min_dbm']} and latest at {worst['drive_3db_max_dbm']}, Psat highest at "
          f"{worst['psat_highest']} and lowest at {worst['psat_lowest']}")
    for name, value in band.items():
        print(f"{name} = {value:.4f}")

    # Print the stress figures at the top drive
    print(f"drive_max_dbm = {drive_max:.4f}")
    for name, (volts, half, tag) in stress.worst_of(peaks).items():
        print(f"power_post: {name} worst in half {half.upper()} at {tag}")
        print(f"{name}_peak_v = {volts:.4f}")

    # Print the drain currents at the top drive
    values, worse = currents
    for name, value in values.items():
        if name in worse:
            print(f"power_post: {name} worse in half {worse[name].upper()}")
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
