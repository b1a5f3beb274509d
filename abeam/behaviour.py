# Behavioural model fit

from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from abeam import power

Z0 = 50.0
ENVELOPE = 10e6


@dataclass
class Settling:
    tau: float
    idle: float
    final: float
    kick: float
    rms: float

    @property
    def shift(self):
        return self.final - self.idle

    def memory(self, frequency=ENVELOPE):
        """Deviation from the settled response for an envelope at frequency, same swing as the step."""
        product = 2 * np.pi * frequency * self.tau
        return abs(self.kick) * product / np.hypot(1.0, product)


def input_amplitude(pavs_dbm):
    """Voltage amplitude across a matched 50 ohm input at an available power in dBm."""
    return np.sqrt(2 * Z0 * 1e-3 * 10 ** (np.asarray(pavs_dbm, dtype=float) / 10))


def compression_gain(amplitude, expansion, vexp, vsat, knee, sharpness=1.0):
    """Gain of the core at an input amplitude, over its small-signal gain, as the Verilog-A model computes it."""
    r2 = np.asarray(amplitude, dtype=float) ** 2
    onset = (r2 / vexp ** 2) ** sharpness
    expand = 1 + expansion * onset / (1 + onset)
    drive = r2 * expand ** 2 / vsat ** 2
    return expand / (1 + drive ** knee) ** (0.5 / knee)


def phase_shift(amplitude, pm1, pm2, pm3, pm4, vpm):
    """Phase of the core at an input amplitude in degrees, four steps an octave apart ending at vpm."""
    r2 = np.asarray(amplitude, dtype=float) ** 2
    return sum(coefficient * r2 / ((vpm / 2 ** shift) ** 2 + r2)
               for coefficient, shift in zip((pm1, pm2, pm3, pm4), (3, 2, 1, 0)))


def band_response(frequency, f1, f2, q, k):
    """Tank 2 voltage over tank 1 drive current of two coupled 1 ohm tanks."""
    s = 2j * np.pi * np.atleast_1d(np.asarray(frequency, dtype=float))
    tau1, tau2 = 1 / (2 * np.pi * f1), 1 / (2 * np.pi * f2)
    mutual = k * np.sqrt(tau1 * tau2)

    # Solve tank 1, tank 2 and both winding currents at each frequency
    matrix = np.zeros((s.size, 4, 4), dtype=complex)
    matrix[:, 0, 0] = s * tau1 + 1 / q
    matrix[:, 0, 2] = 1
    matrix[:, 1, 1] = s * tau2 + 1 / q
    matrix[:, 1, 3] = 1
    matrix[:, 2, 0] = -1
    matrix[:, 2, 2] = s * tau1
    matrix[:, 2, 3] = s * mutual
    matrix[:, 3, 1] = -1
    matrix[:, 3, 2] = s * mutual
    matrix[:, 3, 3] = s * tau2
    drive = np.zeros((s.size, 4, 1), dtype=complex)
    drive[:, 0, 0] = 1
    return np.linalg.solve(matrix, drive)[:, 1, 0]


def fit_band(frequency, s21, centre, low, high):
    """Tank frequencies, Q, coupling and gain of the model from a complex S21 sweep.

    The gain is set so that the model's S21 equals the sweep's exactly at centre,
    and the shape is fitted in dB from low to high. Both tanks take one Q, because
    the magnitude alone cannot tell the two apart: a family of Q pairs gives one shape.
    """
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(s21))
    if frequency.size != magnitude.size or frequency.size < 8:
        raise ValueError(f"the S21 sweep holds {frequency.size} points, too few for the band fit")
    if not np.all(np.isfinite(magnitude)) or np.any(magnitude <= 0):
        raise ValueError("the S21 sweep holds a zero or a value that is not finite")
    if not frequency[0] <= low < centre < high <= frequency[-1]:
        raise ValueError(f"the S21 sweep from {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz "
                         f"does not cover {low / 1e9:g} to {high / 1e9:g} GHz around {centre / 1e9:g} GHz")
    at_centre = float(np.interp(centre, frequency, magnitude))
    selected = (frequency >= low) & (frequency <= high)
    target = 20 * np.log10(magnitude[selected])
    grid = frequency[selected]

    def residual(vector):
        ratio1, ratio2, q, k = vector
        shape = np.abs(band_response(np.append(grid, centre), ratio1 * centre, ratio2 * centre, q, k))
        return 20 * np.log10(shape[:-1] / shape[-1] * at_centre) - target

    # Start from several tunings on either side of the centre, keep the best
    lower = [0.4, 0.4, 0.3, 0.0]
    upper = [2.5, 2.5, 60.0, 0.95]
    best = None
    for ratio1 in (0.75, 0.85):
        for ratio2 in (1.0, 1.15):
            for q in (2.0, 6.0):
                for k in (0.1, 0.4):
                    result = least_squares(residual, [ratio1, ratio2, q, k], bounds=(lower, upper), max_nfev=2000)
                    if np.all(np.isfinite(result.fun)) and (best is None or result.cost < best.cost):
                        best = result
    if best is None:
        raise ValueError("the band fit found no finite solution")
    ratio1, ratio2, q, k = (float(value) for value in best.x)
    f1, f2 = sorted((ratio1 * centre, ratio2 * centre))
    shape = abs(band_response(centre, f1, f2, q, k)[0])
    return {"f1": f1, "f2": f2, "q": q, "k": k, "gain": at_centre / shape,
            "rms_db": float(np.sqrt(np.mean(best.fun ** 2))), "max_db": float(np.max(np.abs(best.fun)))}


def checked_sweep(pavs_dbm, values, count_name, value_name, fit_name):
    """Drive and values of a sweep as arrays, refused when short, not finite or not rising in drive."""
    drive = np.asarray(pavs_dbm, dtype=float)
    values = np.asarray(values, dtype=float)
    if drive.size != values.size or drive.size < 5:
        raise ValueError(f"the sweep holds {drive.size} {count_name}, fewer than the 5 that the {fit_name} fit needs")
    if not np.all(np.isfinite(drive)) or not np.all(np.isfinite(values)):
        raise ValueError(f"the sweep holds a drive or {value_name} that is not finite")
    if np.any(np.diff(drive) <= 0):
        raise ValueError("the drive steps do not rise")
    return drive, values


def fit_compression(pavs_dbm, gain_db):
    """Expansion, its sharpness, saturation and knee of the model from the gain of a drive sweep.

    The gains are taken relative to the lowest drive, which must be small-signal.
    """
    drive, gain = checked_sweep(pavs_dbm, gain_db, "drive steps", "gain", "compression")
    if gain.min() > gain[0] - 1:
        raise ValueError(f"the gain never falls 1 dB below {gain[0]:.2f} dB, so the sweep shows no compression")
    amplitude = input_amplitude(drive)
    relative = gain - gain[0]

    def residual(vector):
        model = compression_gain(amplitude, *vector)
        return 20 * np.log10(model / model[0]) - relative

    # Start from several knees, expansions and onsets, keep the best
    # The sharpness stays at 1 or above, where the gain is smooth in the input at zero drive.
    top = float(amplitude[-1])
    lower = [0.0, 1e-3 * top, 1e-3 * top, 1.0, 1.0]
    upper = [20.0, 10 * top, 10 * top, 10.0, 4.0]
    best = None
    for expansion in (0.05, 0.3, 1.0):
        for vexp in (0.1 * top, 0.3 * top):
            for knee in (1.5, 3.0):
                for sharpness in (1.0, 2.0):
                    result = least_squares(residual, [expansion, vexp, 0.5 * top, knee, sharpness],
                                           bounds=(lower, upper), x_scale=[1.0, top, top, 1.0, 1.0], max_nfev=2000)
                    if np.all(np.isfinite(result.fun)) and (best is None or result.cost < best.cost):
                        best = result
    if best is None:
        raise ValueError("the compression fit found no finite solution")
    expansion, vexp, vsat, knee, sharpness = (float(value) for value in best.x)
    return {"expansion": expansion, "vexp": vexp, "vsat": vsat, "knee": knee, "sharpness": sharpness,
            "rms_db": float(np.sqrt(np.mean(best.fun ** 2))), "max_db": float(np.max(np.abs(best.fun)))}


def fit_phase(pavs_dbm, phase_deg):
    """AM-PM steps of the model from the output phase of a drive sweep, relative to the lowest drive.

    The steps sit an octave apart up to the top drive's amplitude, so the fit is linear.
    """
    drive, phase = checked_sweep(pavs_dbm, phase_deg, "phases", "phase", "AM-PM")
    amplitude = input_amplitude(drive)
    change = (phase - phase[0] + 180) % 360 - 180
    vpm = float(amplitude[-1])

    # Solve for the four step heights, each taken relative to the lowest drive
    basis = np.column_stack([phase_shift(amplitude, *np.eye(4)[index], vpm) for index in range(4)])
    basis -= basis[0]
    coefficients, *_ = np.linalg.lstsq(basis[1:], change[1:], rcond=None)
    residual = basis @ coefficients - change
    result = {f"pm{index + 1}": float(value) for index, value in enumerate(coefficients)}
    return result | {"vpm": vpm, "rms_deg": float(np.sqrt(np.mean(residual[1:] ** 2))),
                     "max_deg": float(np.max(np.abs(residual)))}


def step_phases(data, steps, frequency, periods=power.PERIODS):
    """Phase in degrees of the output fundamental against the source sine, for every step."""
    time = np.asarray(data["time"], dtype=float)
    phases = []
    for step in steps:
        window = slice(int(np.searchsorted(time, step.begin)), int(np.searchsorted(time, step.stop)) + 1)
        output = power.fundamental(time[window], data["vout"][window], step.start, periods, frequency)
        source = -1j * np.exp(2j * np.pi * frequency * step.start)
        phases.append(float(np.degrees(np.angle(output / source))))
    return np.array(phases)


def phase_change(pavs_dbm, gain_db, phase_deg, drop_db=3.0):
    """Largest phase change from the lowest drive up to the drop_db compression point, in degrees."""
    drive = np.asarray(pavs_dbm, dtype=float)
    gain = np.asarray(gain_db, dtype=float)
    change = (np.asarray(phase_deg, dtype=float) - phase_deg[0] + 180) % 360 - 180
    below = np.flatnonzero(gain[1:] <= gain[0] - drop_db)
    if not below.size:
        raise ValueError(f"the gain never falls {drop_db:g} dB below {gain[0]:.2f} dB, so the phase up to it is unknown")
    index = int(below[0]) + 1
    share = (gain[index - 1] - (gain[0] - drop_db)) / (gain[index - 1] - gain[index])
    last = change[index - 1] + share * (change[index] - change[index - 1])
    return float(max(np.max(np.abs(change[:index])), abs(last)))


def settling(time, values, step_time, hold, frequency, idle_end=None):
    """Time constant, idle and settled value and extrapolated kick of a bias node after a drive step.

    The samples before idle_end, with no drive, give the idle value. idle_end is the
    step unless a small drive runs between them. After the step the node is averaged
    over whole periods, and an exponential is fitted from the second period to the
    end of the hold.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size != values.size or np.any(np.diff(time) <= 0):
        raise ValueError("the time column does not rise strictly, or its length differs from the node's")
    period = 1 / frequency
    idle_end = step_time if idle_end is None else idle_end
    if idle_end > step_time:
        raise ValueError(f"the idle samples end at {idle_end * 1e9:g} ns, after the step at {step_time * 1e9:g} ns")
    count = int(np.floor(hold * frequency + 1e-6))
    if count < 8:
        raise ValueError(f"the hold of {hold * 1e9:g} ns after the step is shorter than 8 periods")
    if idle_end - period < time[0] - 1e-15 or step_time + count * period > time[-1] * (1 + 1e-9):
        raise ValueError(f"the run from {time[0] * 1e9:g} to {time[-1] * 1e9:g} ns does not hold the idle period "
                         f"and the {hold * 1e9:g} ns after the step at {step_time * 1e9:g} ns")
    idle = float(np.mean(values[time < idle_end - 1e-3 * period]))
    averages = np.array([np.mean(power.resample(time, values, step_time + index * period, 1, frequency))
                         for index in range(count)])
    middles = (np.arange(count) + 0.5) * period

    # Fit final value, kick and time constant from the second period on
    fitted = slice(1, count)
    scale = max(float(np.max(np.abs(averages[fitted] - averages[-1]))), 1e-12)

    def residual(vector):
        final, kick, log_tau = vector
        return (final + kick * np.exp(-middles[fitted] / np.exp(log_tau)) - averages[fitted]) / scale

    start = [averages[-1], averages[1] - averages[-1], np.log(hold / 5)]
    result = least_squares(residual, start, method="lm", max_nfev=4000)
    final, kick, log_tau = result.x
    tau = float(np.exp(log_tau))
    if not np.all(np.isfinite(result.x)) or not result.success:
        raise ValueError("the settling fit did not converge")
    if tau * 3 > hold:
        raise ValueError(f"the fitted time constant of {tau * 1e9:.3g} ns is over a third of the {hold * 1e9:g} ns hold")
    rms = float(np.sqrt(np.mean(result.fun ** 2)) * scale)
    return Settling(tau=tau, idle=idle, final=float(final), kick=float(kick), rms=rms)


def slowest(settlings):
    """Name and settling of the node with the longest time constant, from {name: Settling}."""
    if not settlings:
        raise ValueError("no node was measured")
    name = max(settlings, key=lambda node: settlings[node].tau)
    return name, settlings[name]
