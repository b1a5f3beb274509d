# S-parameter figures

import numpy as np
import skrf

from abeam.wrdata import read_wrdata

Z0 = 50.0
COLUMNS = ("frequency", "s11r", "s11i", "s21r", "s21i", "s12r", "s12i", "s22r", "s22i")
BAND = (1.4e9, 2.1e9)
WIDE_BAND = (1.0e9, 2.3e9)
STABILITY_BAND = (0.1e9, 6.0e9)
CENTRE = 1.9e9

# Sweep ends that ngspice prints to nine digits still count as covering a range edge
EDGE_TOLERANCE = 1e-6


def read_network(path):
    """Read the sparam bench's file into a 50 ohm two-port."""
    data = read_wrdata(path, COLUMNS)
    return network_from_columns(data)


def network_from_columns(data):
    frequency = np.asarray(data["frequency"], dtype=float)
    if frequency.size < 2:
        raise ValueError("the sweep has fewer than two frequencies")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("the sweep frequencies do not rise strictly")
    s = np.empty((frequency.size, 2, 2), dtype=complex)
    for row in (1, 2):
        for column in (1, 2):
            name = f"s{row}{column}"
            s[:, row - 1, column - 1] = np.asarray(data[name + "r"]) + 1j * np.asarray(data[name + "i"])
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=Z0, name="abeam_drive")


def rollett_k(network):
    return np.asarray(network.stability, dtype=float)


def b1(network):
    s = network.s
    determinant = s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]
    return 1 + np.abs(s[:, 0, 0]) ** 2 - np.abs(s[:, 1, 1]) ** 2 - np.abs(determinant) ** 2


def db(values):
    # Floor magnitudes at -300 dB so that an ideal match prints as a number
    return 20 * np.log10(np.maximum(np.abs(values), 1e-15))


def window(frequency, values, low, high):
    """Values from low to high, with the edges interpolated onto the sweep."""
    slack = EDGE_TOLERANCE * high
    if frequency[0] > low + slack or frequency[-1] < high - slack:
        raise ValueError(f"the sweep {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz "
                         f"does not cover {low / 1e9:g} to {high / 1e9:g} GHz")
    low, high = max(low, frequency[0]), min(high, frequency[-1])
    inside = (frequency > low) & (frequency < high)
    edges = np.interp([low, high], frequency, values)
    return np.concatenate(([low], frequency[inside], [high])), np.concatenate(([edges[0]], values[inside], [edges[1]]))


def value_at(frequency, values, point):
    if not frequency[0] <= point <= frequency[-1]:
        raise ValueError(f"the sweep {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz does not reach {point / 1e9:g} GHz")
    return float(np.interp(point, frequency, values))


def figures(network):
    """The small-signal figures of the amplifier, in dB, GHz and plain numbers."""
    frequency = network.f
    s11, s21, s22 = (db(network.s[:, row, column]) for row, column in ((0, 0), (1, 0), (1, 1)))
    peak = int(np.argmax(s21))

    result = {
        "s21_1g9_db": value_at(frequency, s21, CENTRE),
        "s21_peak_db": float(s21[peak]),
        "f_peak_ghz": float(frequency[peak] / 1e9),
        "s21_drop_db": float(s21[peak] - window(frequency, s21, *BAND)[1].min()),
        "s21_wide_drop_db": float(s21[peak] - window(frequency, s21, *WIDE_BAND)[1].min()),
        "s11_max_db": float(window(frequency, s11, *BAND)[1].max()),
        "s22_max_db": float(window(frequency, s22, *BAND)[1].max()),
        "k_min": float(window(frequency, rollett_k(network), *STABILITY_BAND)[1].min()),
        "b1_min": float(window(frequency, b1(network), *STABILITY_BAND)[1].min()),
    }

    # Refuse figures that signoff could not read as numbers
    broken = [name for name, value in result.items() if not np.isfinite(value)]
    if broken:
        raise ValueError(f"{', '.join(broken)} not finite (an S-parameter is zero)")
    return result
