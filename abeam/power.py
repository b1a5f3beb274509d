# Large-signal power figures

import re
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline

from abeam.wrdata import read_wrdata

Z0 = 50.0
COLUMNS = ("time", "amp", "vout", "ivddpa", "ivdd", "vsup")
PERIODS = 4
SETTLE_PERIODS = 2
POINTS_PER_PERIOD = 64


@dataclass
class Step:
    amp: float
    begin: float
    start: float
    stop: float
    pavs_w: float
    pout_w: float
    pdc_w: float

    @property
    def pavs_dbm(self):
        return 10 * np.log10(self.pavs_w / 1e-3)

    @property
    def pout_dbm(self):
        return 10 * np.log10(self.pout_w / 1e-3)

    @property
    def gain_db(self):
        return 10 * np.log10(self.pout_w / self.pavs_w)

    @property
    def pae(self):
        return (self.pout_w - self.pavs_w) / self.pdc_w


def frequency_from_tag(tag):
    """Frequency in Hz of a tag such as 1g75."""
    match = re.fullmatch(r"(\d+)g(\d*)", tag)
    if not match:
        raise ValueError(f"the tag {tag!r} is not of the form 1g9")
    return float(f"{match[1]}.{match[2] or 0}") * 1e9


def s21_at(table, frequency):
    """S21 in dB at frequency from an AC table with frequency and s21db columns."""
    frequencies = np.real(np.asarray(table["frequency"]))
    match = np.flatnonzero(np.abs(frequencies - frequency) < 1e-6 * frequency)
    if not match.size:
        raise ValueError(f"the S21 table holds no point at {frequency / 1e9:g} GHz")
    return float(np.real(table["s21db"][match[0]]))


def find_steps(time, amp):
    """Index ranges (first, last) of the drive steps, in time order.

    Single samples, which a source's edge leaves between steps, are dropped, and so
    is any run at zero drive.
    """
    tolerance = 1e-6 * max(float(np.max(np.abs(amp))), 1e-30)
    changes = np.flatnonzero(np.abs(np.diff(amp)) > tolerance) + 1
    firsts = np.concatenate(([0], changes))
    lasts = np.concatenate((changes - 1, [len(amp) - 1]))
    return [(int(first), int(last)) for first, last in zip(firsts, lasts)
            if last > first and abs(amp[first]) > tolerance]


def resample(time, values, start, periods, frequency, points=POINTS_PER_PERIOD):
    """Values on a uniform grid of whole periods from start, by a cubic spline."""
    grid = start + np.arange(periods * points) / (points * frequency)
    first = max(int(np.searchsorted(time, start, side="right")) - 3, 0)
    last = min(int(np.searchsorted(time, grid[-1], side="left")) + 3, len(time))
    return CubicSpline(time[first:last], values[first:last])(grid)


def fundamental(time, values, start, periods, frequency, points=POINTS_PER_PERIOD):
    """Complex amplitude of the component at frequency over whole periods from start."""
    grid_values = resample(time, values, start, periods, frequency, points)
    phase = 2 * np.pi * np.arange(grid_values.size) / points
    return 2 * np.mean(grid_values * np.exp(-1j * phase))


def measure_steps(data, frequency, periods=PERIODS, settle_periods=SETTLE_PERIODS, supply=True):
    """Pout, Pavs and Pdc of every drive step, in rising order of drive.

    With supply False the data need no supply columns, and Pdc and PAE are NaN.
    """
    time = np.asarray(data["time"], dtype=float)
    if np.any(np.diff(time) <= 0):
        raise ValueError("the time column does not rise strictly")
    period = 1 / frequency
    supply_power = data["vsup"] * (data["ivddpa"] + data["ivdd"]) if supply else None

    steps = []
    for first, last in find_steps(time, data["amp"]):
        # Skip runs shorter than one period, which only a source edge can leave
        length = time[last] - time[first]
        if length < period:
            continue
        amp = float(data["amp"][first])
        if length < (periods + settle_periods) * period * (1 - 1e-9):
            raise ValueError(f"the step at {amp:g} V from {time[first] * 1e9:g} ns lasts {length * frequency:.3g} periods, "
                             f"fewer than {periods} plus {settle_periods} to settle")

        # Take the last whole periods of the step
        start = time[last] - periods * period
        selected = slice(first, last + 1)
        vout = fundamental(time[selected], data["vout"][selected], start, periods, frequency)
        pdc = float("nan")
        if supply:
            pdc = float(np.mean(resample(time[selected], supply_power[selected], start, periods, frequency)))
            if pdc <= 0:
                raise ValueError(f"the step at {amp:g} V draws no DC power ({pdc:g} W)")
        steps.append(Step(amp=abs(amp), begin=float(time[first]), start=start, stop=float(time[last]),
                          pavs_w=amp ** 2 / (8 * Z0), pout_w=abs(vout) ** 2 / (2 * Z0), pdc_w=pdc))

    if len(steps) < 2:
        raise ValueError(f"the sweep holds {len(steps)} drive steps, too few to compress")
    steps.sort(key=lambda step: step.amp)
    amps = [step.amp for step in steps]
    if len(set(amps)) < len(amps):
        raise ValueError("two drive steps share one amplitude")
    return steps


def compression_point(steps, drop_db, available=False):
    """Pout in dBm and PAE where gain first falls drop_db below the lowest step's gain.

    With available True the available drive in dBm at that point follows as a third value.
    """
    drive = np.array([step.pavs_dbm for step in steps])
    gain = np.array([step.gain_db for step in steps])
    pae = np.array([step.pae for step in steps])
    target = gain[0] - drop_db
    below = np.flatnonzero(gain[1:] <= target)
    if not below.size:
        raise ValueError(f"the gain never falls {drop_db:g} dB below {gain[0]:.2f} dB "
                         f"(least {gain.min():.2f} dB at up to {drive[-1]:.2f} dBm available)")

    # Interpolate linearly in dB of drive between the two steps around the crossing
    index = int(below[0]) + 1
    share = (gain[index - 1] - target) / (gain[index - 1] - gain[index])
    drive_point = drive[index - 1] + share * (drive[index] - drive[index - 1])
    pae_point = pae[index - 1] + share * (pae[index] - pae[index - 1])
    if available:
        return float(drive_point + target), float(pae_point), float(drive_point)
    return float(drive_point + target), float(pae_point)


def figures(steps):
    gains = [step.gain_db for step in steps]
    if not np.all(np.isfinite(gains)):
        raise ValueError("a drive step has no finite gain")
    op1db, _ = compression_point(steps, 1.0)
    psat, pae_sat, drive_3db = compression_point(steps, 3.0, available=True)
    return {
        "gain_ss_db": float(gains[0]),
        "gain_expansion_db": float(max(gains) - gains[0]),
        "op1db_dbm": op1db,
        "psat_dbm": psat,
        "drive_3db_dbm": drive_3db,
        "pae_sat_pct": 100 * pae_sat,
        "pout_max_dbm": float(max(step.pout_dbm for step in steps)),
        "pae_max_pct": float(100 * max(step.pae for step in steps)),
    }


def band_figures(results, drive_max_dbm):
    """Expansion, 3 dB drive and Psat flatness over the sweeps of several frequencies.

    results is {tag: figures}. Returns the figures and {figure: tag} for those set by one sweep.
    """
    if not results:
        raise ValueError("no sweeps to compare")
    expansion = max(results, key=lambda tag: results[tag]["gain_expansion_db"])
    latest = max(results, key=lambda tag: results[tag]["drive_3db_dbm"])
    earliest = min(results, key=lambda tag: results[tag]["drive_3db_dbm"])
    highest = max(results, key=lambda tag: results[tag]["psat_dbm"])
    lowest = min(results, key=lambda tag: results[tag]["psat_dbm"])
    drive_max = results[latest]["drive_3db_dbm"]
    drive_min = results[earliest]["drive_3db_dbm"]
    values = {
        "gain_expansion_db": results[expansion]["gain_expansion_db"],
        "drive_3db_max_dbm": drive_max,
        "drive_3db_min_dbm": drive_min,
        "drive_3db_spread_db": drive_max - drive_min,
        "overdrive_db": drive_max_dbm - drive_min,
        "psat_flatness_db": results[highest]["psat_dbm"] - results[lowest]["psat_dbm"],
    }
    tags = {"gain_expansion_db": expansion, "drive_3db_max_dbm": latest, "drive_3db_min_dbm": earliest,
            "overdrive_db": earliest, "psat_highest": highest, "psat_lowest": lowest}
    return values, tags


def measure_file(path, frequency, periods=PERIODS, settle_periods=SETTLE_PERIODS):
    data = read_wrdata(path, COLUMNS)
    return figures(measure_steps(data, frequency, periods, settle_periods))
