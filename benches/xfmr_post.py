# Transformer and output network figures

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from abeam import winding  # noqa: E402
from abeam.wrdata import read_wrdata  # noqa: E402

CENTRE = 1.9e9
BAND = (1.4e9, 2.1e9)
SECOND_HARMONIC = (2.8e9, 4.2e9)
PEAK_SEARCH = (1.2e9, 2.4e9)
WINDINGS = {"p": "zp", "s1": "zs1", "s2": "zs2", "bp": "zb1", "bs": "zbs"}
COUPLINGS = {"p1": ("zp", "zs1", "zp_s1"), "p2": ("zp", "zs2", "zp_s2"), "12": ("zs1", "zs2", "zs1_s2"),
             "h": ("zha", "zhb", "zhb_ha"), "balun": ("zb1", "zbs", "zb1_s")}


def figures(data):
    frequency = np.real(data["frequency"])
    result = {}

    # Winding L and Q at the band centre
    for name, column in WINDINGS.items():
        result[f"l_{name}_nh"] = 1e9 * winding.at(frequency, winding.inductance(frequency, data[column]), CENTRE)
        result[f"q_{name}"] = winding.at(frequency, winding.quality(data[column]), CENTRE)
    result["q_min"], result["q_max"] = winding.q_extremes(frequency, [data[c] for c in WINDINGS.values()], CENTRE)

    # Couplings, sign kept
    for name, (first, second, mutual) in COUPLINGS.items():
        k = winding.coupling(data[first], data[second], data[mutual])
        result[f"k_{name}"] = winding.at(frequency, k, CENTRE)

    # Common-mode impedance at one drain over the second-harmonic band
    # The loaded cases carry the core, the traps and the tap decoupling, the tap on the supply or on a bond wire.
    result["zcm_2f_ohm"], _, _ = winding.worst_in_band(frequency, data["zcm"], *SECOND_HARMONIC)
    for case in ("loaded", "bond"):
        magnitude, phase, where = winding.worst_in_band(frequency, data[f"zcm_{case}"], *SECOND_HARMONIC)
        result[f"zcm_2f_{case}_ohm"] = magnitude
        result[f"zcm_2f_{case}_deg"] = phase
        result[f"zcm_2f_{case}_ghz"] = where / 1e9
    result["zcm_2f_max_ohm"] = max(result["zcm_2f_loaded_ohm"], result["zcm_2f_bond_ohm"])
    result["zcm_3g8_loaded_ohm"] = abs(winding.at(frequency, data["zcm_loaded"], 2 * CENTRE))

    # Loaded network, peaks, dip and loss
    gain = 20 * np.log10(np.abs(data["vout"]))
    low, peak_low, high, peak_high, dip = winding.band_peaks(frequency, gain, *PEAK_SEARCH)
    result.update(peak_low_ghz=low / 1e9, peak_high_ghz=high / 1e9, dip_db=dip)
    pin, pout = np.real(data["pin"]), np.real(data["pout"])
    if np.any(pin <= 0) or np.any(pout <= 0):
        raise ValueError("the loaded network shows no power flowing to the load")
    loss = 10 * np.log10(pin / pout)
    band = (frequency >= BAND[0]) & (frequency <= BAND[1])
    result["loss_1g9_db"] = winding.at(frequency, loss, CENTRE)
    result["loss_band_max_db"] = float(loss[band].max())
    return result


def main(arguments):
    folder = Path(arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder):
        print("error: give the run folder as an argument or in SIGNOFF_DIR", file=sys.stderr)
        return 2

    # Measure the windings and the network
    source = folder / "xfmr.txt"
    try:
        data = read_wrdata(source, winding.XFMR_COLUMNS)
        print(f"xfmr_post: {len(data['frequency'])} points in {source}")
        result = figures(data)
    except Exception as error:
        print(f"error: xfmr_post: {error}", file=sys.stderr)
        return 1

    # Print the figures
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
