# Drain currents of the core halves

import numpy as np

from abeam import power

COLUMNS = ("ipa", "ipb", "itrapa", "itrapb")
POINTS_PER_PERIOD = 256
SUPPLY_TOLERANCE = 0.01


def half_currents(data):
    """Current into the core at DA and DB, in amperes.

    The columns are inductor branch currents, each positive from the element's first node to
    its second. The primary half lpa runs from DA to the centre tap, lpb from the centre tap to
    DB, and each trap inductor from its drain towards VSS. The winding and inter-winding
    capacitances at the drains (75 fF each) are left out.
    """
    missing = [name for name in COLUMNS if name not in data]
    if missing:
        raise ValueError(f"the sweep has no column {', '.join(missing)}")
    ipa, ipb, itrapa, itrapb = (np.asarray(data[name], dtype=float) for name in COLUMNS)
    return {"a": -ipa - itrapa, "b": ipb - itrapb}


def statistics(values):
    return {"peak": float(np.max(np.abs(values))), "mean": float(np.mean(values)),
            "rms": float(np.sqrt(np.mean(values ** 2)))}


def figures(data, start, periods, frequency):
    """Peak, mean and rms drain current over whole periods from start, in mA.

    Each half figure is the worse of the two halves, and the sum is taken sample by sample.
    Returns ({figure: mA}, {figure: half}).
    """
    time = np.asarray(data["time"], dtype=float)
    halves = half_currents(data)
    end = start + periods / frequency
    if start < time[0] or end > time[-1] * (1 + 1e-9):
        raise ValueError(f"the window from {start * 1e9:g} to {end * 1e9:g} ns lies outside the sweep")
    grids = {half: power.resample(time, values, start, periods, frequency, POINTS_PER_PERIOD)
             for half, values in halves.items()}
    total = grids["a"] + grids["b"]

    # Check the halves against the VDDPA supply, which feeds nothing else
    supply = float(np.mean(power.resample(time, np.asarray(data["ivddpa"], dtype=float), start, periods,
                                          frequency, POINTS_PER_PERIOD)))
    if abs(np.mean(total) - supply) > SUPPLY_TOLERANCE * abs(supply):
        raise ValueError(f"the drain currents add up to {1e3 * np.mean(total):.3f} mA on average, "
                         f"the VDDPA supply gives {1e3 * supply:.3f} mA")

    values, worse = {}, {}
    per_half = {half: statistics(grid) for half, grid in grids.items()}
    for name in ("peak", "mean", "rms"):
        half = max(per_half, key=lambda key: per_half[key][name])
        values[f"id_half_{name}_ma"] = 1e3 * per_half[half][name]
        worse[f"id_half_{name}_ma"] = half
    for name, value in statistics(total).items():
        values[f"id_sum_{name}_ma"] = 1e3 * value
    return values, worse
