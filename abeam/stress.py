# Device terminal stress

import numpy as np

NODES = ("ga", "gb", "xa", "xb", "da", "db", "vcas")
FIGURES = ("hv_vds", "hv_vdg", "hv_vgs", "lv_vgs", "lv_vgd", "lv_vds")
HALVES = ("a", "b")


def terminal_voltages(data, half):
    """Terminal voltages of the lv and hv devices of one half, sources of the lv devices at VSS."""
    gate, middle, drain = (np.asarray(data[name + half], dtype=float) for name in ("g", "x", "d"))
    cascode = np.asarray(data["vcas"], dtype=float)
    return {
        "hv_vds": drain - middle,
        "hv_vdg": drain - cascode,
        "hv_vgs": cascode - middle,
        "lv_vgs": gate,
        "lv_vgd": gate - middle,
        "lv_vds": middle,
    }


def window(data, begin, end, nodes=NODES):
    """Mask of the samples from begin to end, after checking the columns."""
    missing = [name for name in ("time",) + tuple(nodes) if name not in data]
    if missing:
        raise ValueError(f"the sweep has no column {', '.join(missing)}")
    time = np.asarray(data["time"], dtype=float)
    inside = (time >= begin) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"no samples from {begin * 1e9:g} to {end * 1e9:g} ns to judge stress on")
    return inside


def peaks(data, begin, end):
    """Largest magnitude of each terminal voltage from begin to end, worst of both halves.

    Returns {figure: (volts, half)}.
    """
    inside = window(data, begin, end)

    worst = {}
    for half in HALVES:
        for name, values in terminal_voltages(data, half).items():
            peak = float(np.max(np.abs(values[inside])))
            if name not in worst or peak > worst[name][0]:
                worst[name] = (peak, half)
    return worst


def worst_of(results):
    """Worst of several {figure: (volts, half)} results, keyed by tag.

    Returns {figure: (volts, half, tag)}.
    """
    worst = {}
    for tag, figures in results.items():
        for name, (volts, half) in figures.items():
            if name not in worst or volts > worst[name][0]:
                worst[name] = (volts, half, tag)
    return worst


def gate_swing(data, begin, end):
    """Highest and lowest lv gate voltage against its source (VSS) from begin to end, worst of both halves.

    Returns ((volts, half), (volts, half)), the positive peak first.
    """
    inside = window(data, begin, end, ("ga", "gb"))
    highs = {half: float(np.max(np.asarray(data["g" + half], dtype=float)[inside])) for half in HALVES}
    lows = {half: float(np.min(np.asarray(data["g" + half], dtype=float)[inside])) for half in HALVES}
    high = max(HALVES, key=highs.get)
    low = min(HALVES, key=lows.get)
    return (highs[high], high), (lows[low], low)
