# Two-tone intermodulation

from dataclasses import dataclass

import numpy as np

from abeam import power

Z0 = 50.0
SIDES = ("lower", "upper")
POINTS_PER_PERIOD = 64


@dataclass
class Intermodulation:
    lower_tone_w: float
    upper_tone_w: float
    lower_product_w: float
    upper_product_w: float

    @property
    def tones_dbm(self):
        return float(10 * np.log10((self.lower_tone_w + self.upper_tone_w) / 1e-3))

    def tone_dbm(self, side):
        return float(10 * np.log10(getattr(self, f"{checked_side(side)}_tone_w") / 1e-3))

    def product_dbm(self, side):
        return float(10 * np.log10(max(getattr(self, f"{checked_side(side)}_product_w"), 1e-30) / 1e-3))

    def dbc(self, side):
        """Third-order product on this side against the tone next to it, in dB."""
        return self.product_dbm(side) - self.tone_dbm(side)


def checked_side(side):
    if side not in SIDES:
        raise ValueError(f"the side {side!r} is neither lower nor upper")
    return side


def lines(lower, upper):
    """Frequencies of the lower product, the two tones and the upper product."""
    if not (np.isfinite(lower) and np.isfinite(upper)) or not 0 < lower < upper or 2 * lower <= upper:
        raise ValueError(f"tones at {lower:g} and {upper:g} Hz do not make two third-order products above zero")
    return 2 * lower - upper, lower, upper, 2 * upper - lower


def measure(time, values, start, window, lower, upper, points_per_period=POINTS_PER_PERIOD):
    """Power into 50 ohm of both tones and both third-order products, by projection over a window.

    The window must hold at least one envelope period, 1 / (upper - lower), and every sum and
    difference of two of the four lines must make whole periods in it, so that the lines and
    their images are orthogonal over it. The waveform is resampled on a uniform grid of
    points_per_period points for each period of the upper product.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    frequencies = np.array(lines(lower, upper))
    if time.size != values.size or time.size < 4:
        raise ValueError(f"the waveform holds {time.size} times and {values.size} values")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError("the waveform holds a time or a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("the time column does not rise strictly")

    # Check the window against the envelope period and the run
    envelope = 1 / (upper - lower)
    if not window >= envelope * (1 - 1e-9):
        raise ValueError(f"the window of {window * 1e9:g} ns is shorter than the {envelope * 1e9:g} ns envelope period")
    if start < time[0] - 1e-15 or start + window > time[-1] * (1 + 1e-12):
        raise ValueError(f"the run from {time[0] * 1e9:g} to {time[-1] * 1e9:g} ns does not hold the window "
                         f"from {start * 1e9:g} to {(start + window) * 1e9:g} ns")
    cycles = window * np.concatenate([np.subtract.outer(frequencies, frequencies).ravel(),
                                      np.add.outer(frequencies, frequencies).ravel()])
    if np.max(np.abs(cycles - np.round(cycles))) > 1e-6:
        raise ValueError(f"the window of {window * 1e9:g} ns holds no whole number of periods of every sum and "
                         f"difference of the lines")

    # Project on each line
    count = int(np.ceil(window * frequencies[-1] * points_per_period))
    grid = power.resample(time, values, start, 1, 1 / window, count)
    offsets = np.arange(count) * window / count
    amplitudes = [2 * np.mean(grid * np.exp(-2j * np.pi * frequency * offsets)) for frequency in frequencies]
    powers = [float(abs(amplitude) ** 2 / (2 * Z0)) for amplitude in amplitudes]
    if min(powers[1], powers[2]) <= 0:
        raise ValueError("a tone carries no power")
    return Intermodulation(lower_tone_w=powers[1], upper_tone_w=powers[2], lower_product_w=powers[0],
                           upper_product_w=powers[3])


def worst_difference(reference, other):
    """Largest absolute difference in dBc of the third-order products over every level and both sides.

    reference and other are lists of Intermodulation, one for each drive level in the same order.
    Returns the difference in dB, the index of its level and its side.
    """
    if len(reference) != len(other) or not reference:
        raise ValueError(f"{len(reference)} levels against {len(other)}")
    worst = None
    for index, (first, second) in enumerate(zip(reference, other)):
        for side in SIDES:
            difference = abs(second.dbc(side) - first.dbc(side))
            if not np.isfinite(difference):
                raise ValueError(f"level {index + 1} gives no finite {side} product")
            if worst is None or difference > worst[0]:
                worst = (float(difference), index, side)
    return worst
