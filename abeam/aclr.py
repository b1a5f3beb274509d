# Multicarrier signal and adjacent-channel leakage

from dataclasses import dataclass

import numpy as np

from abeam import power

Z0 = 50.0
MODULATIONS = {"qpsk": 2, "16qam": 4}


@dataclass
class Baseband:
    time: np.ndarray
    samples: np.ndarray
    period: float
    spacing: float
    carriers: int

    @property
    def crest_factor_db(self):
        return crest_factor_db(self.samples)


def multicarrier(seed, spacing=62.5e3, span=9e6, modulation="16qam", sample_rate=64e6):
    """One period of a multicarrier baseband signal at unit rms, as PWL samples.

    The subcarriers sit at whole multiples of spacing from -span/2 to span/2, each
    with a random symbol drawn from seed, so the signal repeats every 1/spacing.
    """
    if modulation not in MODULATIONS:
        raise ValueError(f"the modulation {modulation!r} is none of {', '.join(MODULATIONS)}")
    period = 1 / spacing
    count = int(round(period * sample_rate))
    if abs(count / sample_rate - period) > 1e-9 * period:
        raise ValueError(f"the sample rate {sample_rate:g} Hz puts no whole number of samples in {period:g} s")
    half = int(np.floor(span / 2 / spacing + 1e-9))
    if half < 1 or 2 * half >= count / 2:
        raise ValueError(f"{2 * half + 1} subcarriers do not fit {count} samples a period")

    # Draw one symbol a subcarrier, levels -3, -1, 1, 3 for 16-QAM
    rng = np.random.default_rng(seed)
    levels = MODULATIONS[modulation]
    indices = np.arange(-half, half + 1)
    symbols = 2 * rng.integers(0, levels, (2, indices.size)) - (levels - 1)
    symbols = symbols[0] + 1j * symbols[1]

    # Sum the subcarriers on the sample grid
    time = np.arange(count) / sample_rate
    samples = np.exp(2j * np.pi * spacing * np.outer(time, indices)) @ symbols
    samples /= np.sqrt(mean_power(samples))
    return Baseband(time=time, samples=samples, period=period, spacing=spacing, carriers=indices.size)


def mean_power(samples):
    """Mean of |z|^2 of a periodic signal drawn as straight lines between its samples."""
    samples = np.asarray(samples)
    following = np.roll(samples, -1)
    return float(np.mean((np.abs(samples) ** 2 + np.abs(following) ** 2 + np.real(samples * np.conj(following))) / 3))


def crest_factor_db(samples):
    """Peak over mean power of a periodic PWL signal, in dB.

    |z| along a straight segment is convex, so its peak lies on a sample.
    """
    samples = np.asarray(samples)
    if samples.size < 2 or not np.all(np.isfinite(samples)):
        raise ValueError("the signal needs at least two finite samples")
    average = mean_power(samples)
    if average <= 0:
        raise ValueError("the signal is zero")
    return float(10 * np.log10(np.max(np.abs(samples) ** 2) / average))


def spectrum(time, values, start, period, sample_rate):
    """Frequencies and powers into 50 ohm of the lines of a periodic waveform over one period from start."""
    time = np.asarray(time, dtype=float)
    if np.any(np.diff(time) <= 0):
        raise ValueError("the time column does not rise strictly")
    if start < time[0] - 1e-15 or start + period > time[-1] * (1 + 1e-12):
        raise ValueError(f"the run from {time[0] * 1e9:g} to {time[-1] * 1e9:g} ns does not hold "
                         f"the period from {start * 1e9:g} to {(start + period) * 1e9:g} ns")
    count = int(round(period * sample_rate))
    if abs(count / sample_rate - period) > 1e-9 * period:
        raise ValueError(f"the sample rate {sample_rate:g} Hz puts no whole number of samples in {period:g} s")
    grid_values = power.resample(time, np.asarray(values, dtype=float), start, 1, 1 / period, count)
    lines = np.fft.rfft(grid_values) / count
    lines[1:] *= 2
    frequency = np.arange(lines.size) / period
    return frequency, np.abs(lines) ** 2 / (2 * Z0)


def channel_power(frequency, powers, centre, bandwidth):
    """Power of the lines within bandwidth around centre. A line on an edge counts half."""
    offset = np.abs(np.asarray(frequency, dtype=float) - centre)
    tolerance = 1e-6 * bandwidth
    inside = offset < bandwidth / 2 - tolerance
    edge = np.abs(offset - bandwidth / 2) <= tolerance
    return float(np.sum(powers[inside]) + 0.5 * np.sum(powers[edge]))


def leakage(frequency, powers, centre, bandwidth=10e6, spacing=10e6):
    """Main-channel power and the power of the channels at -spacing and +spacing relative to it, in dB."""
    frequency = np.asarray(frequency, dtype=float)
    powers = np.asarray(powers, dtype=float)
    if frequency.size != powers.size or frequency.size < 3:
        raise ValueError("the spectrum needs as many powers as frequencies, and at least three")
    if not np.all(np.isfinite(powers)) or np.any(powers < 0):
        raise ValueError("the spectrum holds a power that is negative or not finite")
    reach = spacing + bandwidth / 2
    step = float(np.min(np.diff(frequency)))
    if frequency[0] > centre - reach + 1e-6 * step or frequency[-1] < centre + reach - 1e-6 * step:
        raise ValueError(f"the spectrum from {frequency[0] / 1e6:g} to {frequency[-1] / 1e6:g} MHz does not reach "
                         f"{reach / 1e6:g} MHz either side of {centre / 1e6:g} MHz")
    if step > bandwidth / 10:
        raise ValueError(f"the lines lie {step / 1e6:g} MHz apart, too coarse for a {bandwidth / 1e6:g} MHz channel")
    main = channel_power(frequency, powers, centre, bandwidth)
    if main <= 0:
        raise ValueError("the main channel holds no power")
    lower = channel_power(frequency, powers, centre - spacing, bandwidth)
    upper = channel_power(frequency, powers, centre + spacing, bandwidth)
    floor = 1e-30
    return {"main_w": main,
            "lower_dbc": float(10 * np.log10(max(lower, floor) / main)),
            "upper_dbc": float(10 * np.log10(max(upper, floor) / main))}


def worst_dbc(result):
    """The worse of the two adjacent channels, and which one it is."""
    if result["upper_dbc"] > result["lower_dbc"]:
        return result["upper_dbc"], "upper"
    return result["lower_dbc"], "lower"


def level_at(points, target):
    """Output power in dBm where the ACLR crosses target, from (pout_dbm, aclr_dbc) points.

    The crossing is taken between the lowest point in output power that is worse than
    target and the point just below it, linearly in dB against dBm, so it is the top of
    the range over which the ACLR meets target.
    """
    points = sorted(points)
    for pout, leak in points:
        if not (np.isfinite(pout) and np.isfinite(leak)):
            raise ValueError(f"the point ({pout}, {leak}) is not finite")
    worse = [index for index, (_, leak) in enumerate(points) if leak > target]
    if not worse or worse[0] == 0:
        raise ValueError(f"the points do not bracket {target:g} dBc from below in output power")
    low, high = points[worse[0] - 1], points[worse[0]]
    share = (target - low[1]) / (high[1] - low[1])
    return float(low[0] + share * (high[0] - low[0]))


def search_level(measure, start_db, target, runs, step_db=3.0, tolerance_db=0.1, first=None):
    """Output power in dBm at which the ACLR reaches target, by a search over the drive.

    measure(drive_db) runs the amplifier at a drive in dB and returns its output power
    in dBm and its worse adjacent channel in dBc. first is an optional (pout_dbm,
    aclr_dbc) already measured at start_db. The drive steps by step_db from start_db
    until target is bracketed, and the crossing is then refined by false position in
    drive until a point lies within tolerance_db of target. The result
    is read from ACLR against output power by level_at. No more than runs calls are
    made, and the search fails when target is not bracketed within them.
    """
    if runs < 1 or step_db <= 0:
        raise ValueError("the search needs at least one run and a positive step")
    drives, points = [], []
    calls = 0

    def run(drive):
        nonlocal calls
        calls += 1
        pout, leak = measure(drive)
        if not (np.isfinite(pout) and np.isfinite(leak)):
            raise ValueError(f"the run at {drive:g} dB gave an output of {pout} dBm and an ACLR of {leak} dBc")
        drives.append(float(drive))
        points.append((float(pout), float(leak)))

    if first is None:
        run(start_db)
    else:
        drives.append(float(start_db))
        points.append(tuple(float(value) for value in first))
        if not all(np.isfinite(points[0])):
            raise ValueError(f"the first point {first} is not finite")

    # Step the drive down while every point is worse than target, up while none is
    def bracketed():
        return any(leak > target for _, leak in points) and any(leak <= target for _, leak in points)

    while not bracketed():
        if calls >= runs:
            raise ValueError(f"{target:g} dBc is not bracketed after {calls} runs, "
                             f"ACLR from {min(leak for _, leak in points):.2f} to "
                             f"{max(leak for _, leak in points):.2f} dBc")
        sign = -1.0 if points[-1][1] > target else 1.0
        run(drives[-1] + sign * step_db)

    # Take the two drives around the lowest crossing
    ordered = sorted(zip(drives, (leak - target for _, leak in points)))
    index = next(index for index in range(1, len(ordered)) if (ordered[index - 1][1] > 0) != (ordered[index][1] > 0))
    (kept, kept_error), (last, last_error) = ordered[index - 1], ordered[index]

    # Refine by false position, halving the error of an end that is kept twice
    # Plain false position on a bent curve keeps one end for ever and creeps up on the crossing.
    while calls < runs and min(abs(leak - target) for _, leak in points) > tolerance_db:
        drive = last - last_error * (last - kept) / (last_error - kept_error)
        run(drive)
        error = points[-1][1] - target
        if (error > 0) != (last_error > 0):
            kept, kept_error = last, last_error
        else:
            kept_error /= 2
        last, last_error = drive, error
    return level_at(points, target), points
