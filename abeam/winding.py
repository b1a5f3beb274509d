# Winding and band-shape figures

import numpy as np

# Columns that the xfmr bench writes to xfmr.txt
XFMR_COLUMNS = ("frequency", "zp", "zp_s1", "zp_s2", "zs1", "zs1_s2", "zs2", "zha", "zhb_ha", "zhb", "zcm",
                "zcm_loaded", "zcm_bond", "zb1", "zb1_s", "zbs", "vout", "pin", "pout")


def _omega(frequency):
    return 2 * np.pi * np.asarray(frequency, dtype=float)


def inductance(frequency, z11):
    return np.imag(z11) / _omega(frequency)


def quality(z11):
    resistance = np.real(np.asarray(z11))
    if np.any(resistance <= 0):
        raise ValueError("a winding shows no positive resistance, so its Q is undefined")
    return np.imag(z11) / resistance


def coupling(z11, z22, z21):
    """Coupling factor, negative where the windings are wound against each other."""
    product = np.imag(z11) * np.imag(z22)
    if np.any(product <= 0):
        raise ValueError("a winding is not inductive, so its coupling is undefined")
    return np.imag(z21) / np.sqrt(product)


def winding(frequency, z11):
    return {"l": inductance(frequency, z11), "q": quality(z11)}


def pair(frequency, z11, z22, z21):
    return {
        "l1": inductance(frequency, z11),
        "l2": inductance(frequency, z22),
        "q1": quality(z11),
        "q2": quality(z22),
        "k": coupling(z11, z22, z21),
    }


def at(frequency, values, point):
    """Linear interpolation of real or complex values at one frequency inside the sweep."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values)
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("the sweep frequencies do not rise strictly")
    if not frequency[0] <= point <= frequency[-1]:
        raise ValueError(f"the sweep {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz does not reach {point / 1e9:g} GHz")
    if np.iscomplexobj(values):
        return complex(np.interp(point, frequency, values.real) + 1j * np.interp(point, frequency, values.imag))
    return float(np.interp(point, frequency, values))


def q_extremes(frequency, self_impedances, point):
    """Least and greatest Q at one frequency over several windings' Z11."""
    qs = [at(frequency, quality(z), point) for z in self_impedances]
    if not qs:
        raise ValueError("no winding given")
    return min(qs), max(qs)


def band_peaks(frequency, s21_db, low, high):
    """Two highest local maxima of |S21| in dB from low to high, and the dip between them.

    Returns (lower frequency, its peak, higher frequency, its peak, dip), the dip
    being the lower peak less the least value between the peaks.
    """
    frequency = np.asarray(frequency, dtype=float)
    s21_db = np.asarray(s21_db, dtype=float)
    if frequency.shape != s21_db.shape or frequency.size < 3:
        raise ValueError("frequency and |S21| must be equal arrays of three or more points")

    # Find the local maxima in range
    middle = np.arange(1, frequency.size - 1)
    rising = s21_db[middle] > s21_db[middle - 1]
    holding = s21_db[middle] >= s21_db[middle + 1]
    inside = (frequency[middle] >= low) & (frequency[middle] <= high)
    peaks = middle[rising & holding & inside]
    if peaks.size < 2:
        raise ValueError(f"{peaks.size} peak(s) of |S21| from {low / 1e9:g} to {high / 1e9:g} GHz, two are needed")

    # Keep the two highest, in frequency order
    first, second = sorted(peaks[np.argsort(s21_db[peaks])[-2:]])
    dip = min(s21_db[first], s21_db[second]) - s21_db[first:second + 1].min()
    return (float(frequency[first]), float(s21_db[first]), float(frequency[second]), float(s21_db[second]), float(dip))


def worst_in_band(frequency, values, low, high):
    """Largest |Z| from low to high, its phase in degrees and its frequency."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values)
    if frequency.shape != values.shape:
        raise ValueError("frequency and impedance must be equal arrays")
    inside = (frequency >= low) & (frequency <= high)
    if frequency[0] > low or frequency[-1] < high or not inside.any():
        raise ValueError(f"the sweep does not reach {low / 1e9:g} to {high / 1e9:g} GHz")
    if not np.all(np.isfinite(values[inside])):
        raise ValueError("the impedance is not finite in band")
    index = np.flatnonzero(inside)[np.argmax(np.abs(values[inside]))]
    return float(np.abs(values[index])), float(np.degrees(np.angle(values[index]))), float(frequency[index])
