# Behavioural model and ACLR benches

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from abeam import aclr, behaviour, power, twotone  # noqa: E402
from abeam.wrdata import read_wrdata, write_wrdata  # noqa: E402

FREQUENCY = 1.9e9
SOURCE = ROOT / "model" / "abeam_drive.va"

# Drive staircase in dBm available, the lowest step small-signal
# The step at -10 dBm fixes the onset of the expansion, which sets the third-order products
# of a two-tone drive well below P1dB.
DRIVES = (-20.0, -10.0, -4.0, 0.0, 3.0, 6.0, 9.0, 12.0)

# Bias step from idle to the top drive, for the settling time constant
IDLE_PERIODS = 2
HOLD = 30e-9

# Every step settles for four time constants of the slowest bias node, here at most
# TAU_LIMIT, and one period more for the 1 ps edge of the source, before its window.
SETTLE_TAUS = 4
TAU_LIMIT = 5.2e-9
MEASURED_PERIODS = 2

# The lowest drive leaves the bias within 0.03 mV of idle, so it runs first, straight
# from idle, and waits only for the input and output networks to ring up.
SMALL_SIGNAL_PERIODS = 24

POINTS_PER_PERIOD = 64
TRANSIENT_RELTOL = 1e-3
BAND = (1.2e9, 2.4e9)

# The model is cheap, so it takes a finer step, at which the integration error in its
# tanks falls from 0.014 dB to 0.001 dB.
MODEL_POINTS_PER_PERIOD = 256

# Multicarrier signal and ACLR run
SEED = 1
BACKOFF_DB = 3.0
LEVEL_TOLERANCE_DB = 0.1
LEVEL_RUNS = 3
BASEBAND_RATE = 64e6
ACLR_SETTLE = 20e-9
ACLR_POINTS_PER_PERIOD = 32
SPECTRUM_RATE = 8 * FREQUENCY
SPECTRUM_SPAN = 20e6

# Two-tone check at tt: equal tones either side of the fit frequency, both together at
# these back-offs from the transistors' P1dB, in rising order. Each level settles for the
# staircase's settling time and is then measured over one envelope period.
TONE_SPACING = 10e6
TWOTONE_BACKOFFS_DB = (15.0, 9.0, 3.0)
TWOTONE_SETTLE = SETTLE_TAUS * TAU_LIMIT

# At 32 points a period gear moved the transistors' products by up to 2.5 dB against 128 points,
# and trap at 32 points by 0.5 dB against trap at 64 points, which matched gear at 128.
TWOTONE_POINTS_PER_PERIOD = 48
TWOTONE_METHOD = "trap"

# The drive comes from the static fit, so the transistors land near each back-off, not on it.
# A level further off than this means that the fit does not describe them, and the bench stops.
TWOTONE_AIM_DB = 0.5

# Search for the output at the stretch ACLR
# The expansion holds the ACLR within 2.5 dB of -33 dBc from 6 to 13 dB below P1dB, so the
# crossing lies some 10 dB below the drive of the ACLR row and the drive steps down 4 dB at a time.
STRETCH_DBC = -33.0
SEARCH_RUNS = 8
SEARCH_STEP_DB = 4.0
SEARCH_TOLERANCE_DB = 0.1

ERROR_LINE = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|Timestep too small|"
                        r"no such command|Unable to open|Undefined parameter|is not a valid", re.M)


class BenchError(Exception):
    pass


def say(text):
    print(f"model: {text}", flush=True)


def emf(dbm):
    """Open-circuit amplitude of a 50 ohm source with this available power."""
    return float(np.sqrt(8 * power.Z0 * 1e-3 * 10 ** (dbm / 10)))


def fill(template, fields):
    text = template.read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    left = sorted(set(re.findall(r"@[A-Z]+@", text)))
    if left:
        raise BenchError(f"{template.name}: no value for {', '.join(left)}")
    return text


def ngspice(folder, name, text):
    """Run one deck in the run folder, and fail on any error that ngspice reports."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    errors = ERROR_LINE.findall(log.read_text(errors="replace"))
    if done.returncode != 0 or errors:
        raise BenchError(f"ngspice failed on {deck} (exit {done.returncode}), see {log}")


def staircase(folder, levels, periods, lead=0):
    """Write drive.inc, a PWL of the source amplitude with edges on whole periods. Returns the stop time.

    periods is one count for every step, or a list with a count for each.
    """
    period = 1 / FREQUENCY
    counts = [periods] * len(levels) if np.isscalar(periods) else list(periods)
    if len(counts) != len(levels):
        raise BenchError(f"{len(levels)} drive steps take {len(counts)} lengths")
    points = [(0.0, 0.0 if lead else emf(levels[0]))]
    time = lead * period
    for index, (level, count) in enumerate(zip(levels, counts)):
        if index or lead:
            points += [(time, points[-1][1]), (time + 1e-12, emf(level))]
        time += count * period
    # End the PWL a period after the run, because a breakpoint at the stop time repeats its last sample
    points.append((time + period, points[-1][1]))
    pairs = " ".join(f"{moment:.12e} {value:.9e}" for moment, value in points)
    (folder / "drive.inc").write_text(f"* drive staircase\nvamp namp 0 pwl({pairs})\n")
    return time


def transistors(folder, environment, name, stop, drive="drive.inc", points=POINTS_PER_PERIOD, method="gear"):
    fields = {"HEADER": environment["header"], "NETLIST": environment["netlist"], "ANALOG": folder / "analog.spice",
              "ROOT": ROOT, "FREQUENCY": f"{FREQUENCY:g}", "RELTOL": f"{TRANSIENT_RELTOL:g}", "NAME": name,
              "DRIVE": drive, "METHOD": method, "TMAX": f"{1 / (points * FREQUENCY):.6e}", "TSTOP": f"{stop:.9e}"}
    ngspice(folder, name, fill(ROOT / "benches" / "model_transistors.sp", fields))
    s21 = read_wrdata(folder / f"{name}_s21.txt", ("frequency", "s21r", "s21i"))
    return s21, read_wrdata(folder / f"{name}.txt", ("time", "amp", "vout", "vgb", "vcas"))


def model_line(parameters):
    return " ".join(f"{name}={value:.9g}" for name, value in parameters.items())


def behavioural(folder, osdi, parameters, name, stop, drive="drive.inc"):
    fields = {"PARAMETERS": model_line(parameters), "OSDI": osdi, "FREQUENCY": f"{FREQUENCY:g}", "NAME": name,
              "DRIVE": drive, "TMAX": f"{1 / (MODEL_POINTS_PER_PERIOD * FREQUENCY):.6e}", "TSTOP": f"{stop:.9e}"}
    ngspice(folder, name, fill(ROOT / "benches" / "model_behaviour.sp", fields))
    s21 = read_wrdata(folder / f"{name}_s21.txt", ("frequency", "s21r", "s21i"))
    return s21, read_wrdata(folder / f"{name}.txt", ("time", "amp", "vout"))


def s21_db(table, frequency=FREQUENCY):
    values = np.asarray(table["s21r"]) + 1j * np.asarray(table["s21i"])
    return power.s21_at({"frequency": table["frequency"], "s21db": 20 * np.log10(np.abs(values))}, frequency)


def compile_model(folder):
    osdi = folder / "abeam_drive.osdi"
    osdi.unlink(missing_ok=True)
    done = subprocess.run(["openvaf", str(SOURCE), "-o", str(osdi)], capture_output=True, text=True)
    (folder / "openvaf.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not osdi.is_file():
        raise BenchError(f"openvaf failed on {SOURCE} (exit {done.returncode}), see {folder / 'openvaf.log'}")
    return osdi


def fit(folder, environment):
    """Simulate the transistors, fit the model, and simulate the model on the same source and load."""
    figures = {}
    period = 1 / FREQUENCY

    # Resolve the top level's includes for a deck outside signoff
    analog = (ROOT / "circuits" / "abeam_analog.spice").read_text().replace("$ROOT", str(ROOT))
    (folder / "analog.spice").write_text(analog)

    # Run the lowest drive, step to the top drive, then walk the staircase down
    # The top step doubles as the bias step, so the staircase runs downwards. Its step
    # lengths are fixed before the run for TAU_LIMIT, and the fitted time constant is
    # checked against it afterwards. The idle periods ahead of the lowest drive give the
    # bias its idle value.
    settle = int(np.ceil(SETTLE_TAUS * TAU_LIMIT * FREQUENCY))
    periods = settle + 1 + MEASURED_PERIODS
    lowest, *higher = sorted(DRIVES)
    levels = [lowest] + higher[::-1]
    counts = [SMALL_SIGNAL_PERIODS, max(periods, int(np.ceil(HOLD * FREQUENCY)))] + [periods] * (len(higher) - 1)
    shortest = min(counts) - 1 - MEASURED_PERIODS
    step_time = (IDLE_PERIODS + SMALL_SIGNAL_PERIODS) * period
    stop = staircase(folder, levels, counts, lead=IDLE_PERIODS)
    say(f"stepping the transistors from idle to {lowest:g} dBm at {FREQUENCY / 1e9:g} GHz for "
        f"{SMALL_SIGNAL_PERIODS} periods, to {levels[1]:g} dBm, then down over {len(higher) - 1} drive steps "
        f"of {periods} periods")
    s21_table, sweep = transistors(folder, environment, "transistors", stop)

    # Fit the bias settling after the step
    settled = {node: behaviour.settling(sweep["time"], sweep[node], step_time, HOLD, FREQUENCY,
                                        idle_end=IDLE_PERIODS * period)
               for node in ("vgb", "vcas")}
    for node, result in settled.items():
        say(f"{node}: time constant {result.tau * 1e9:.3g} ns, kick {result.kick * 1e3:.3g} mV, "
            f"settled shift {result.shift * 1e3:.3g} mV, fit rms {result.rms * 1e3:.2g} mV")
    node, slowest = behaviour.slowest(settled)
    say(f"{node} settles slowest")
    if slowest.tau > TAU_LIMIT:
        raise BenchError(f"{node} settles with a time constant of {slowest.tau * 1e9:.3g} ns, beyond the "
                         f"{TAU_LIMIT * 1e9:g} ns that the staircase's {settle} settling periods a step allow for")
    figures["bias_tau_ns"] = slowest.tau * 1e9
    for node, result in settled.items():
        figures[f"bias_tau_{node}_ns"] = result.tau * 1e9
        figures[f"bias_kick_{node}_mv"] = result.kick * 1e3
        figures[f"bias_shift_{node}_mv"] = result.shift * 1e3
    figures["bias_memory_mv"] = max(result.memory() for result in settled.values()) * 1e3

    # Fit the band from the S21 sweep
    frequency = np.real(np.asarray(s21_table["frequency"]))
    s21 = np.asarray(s21_table["s21r"]) + 1j * np.asarray(s21_table["s21i"])
    band = behaviour.fit_band(frequency, s21, FREQUENCY, *BAND)
    say(f"band fit from {BAND[0] / 1e9:g} to {BAND[1] / 1e9:g} GHz: rms {band['rms_db']:.3f} dB, "
        f"largest {band['max_db']:.3f} dB")

    steps = power.measure_steps(sweep, FREQUENCY, periods=MEASURED_PERIODS, settle_periods=shortest,
                                supply=False)
    if len(steps) != len(DRIVES):
        raise BenchError(f"the transistor sweep shows {len(steps)} drive steps, not {len(DRIVES)}")
    drive = np.array([step.pavs_dbm for step in steps])
    gain = np.array([step.gain_db for step in steps])
    for one in steps:
        say(f"transistors at {one.pavs_dbm:6.2f} dBm: gain {one.gain_db:6.3f} dB, Pout {one.pout_dbm:6.2f} dBm")

    # Measure how far the bias still moves over the measured periods of each step
    drift = 0.0
    for one in steps:
        for node in ("vgb", "vcas"):
            before = np.mean(power.resample(sweep["time"], sweep[node], one.start - period, 1, FREQUENCY))
            last = np.mean(power.resample(sweep["time"], sweep[node], one.stop - period, 1, FREQUENCY))
            drift = max(drift, abs(last - before))
    figures["bias_window_drift_mv"] = drift * 1e3

    # Measure the transistors' compression and phase
    figures["p1db_transistor_dbm"], _ = power.compression_point(steps, 1.0)
    figures["psat_transistor_dbm"], _ = power.compression_point(steps, 3.0)
    phases = behaviour.step_phases(sweep, steps, FREQUENCY, MEASURED_PERIODS)
    figures["ampm_transistor_deg"] = behaviour.phase_change(drive, gain, phases)
    figures["s21_transistor_db"] = s21_db(s21_table)
    figures["gain_ss_transistor_db"] = float(gain[0])

    # Fit the compression and the phase
    compression = behaviour.fit_compression(drive, gain)
    say(f"compression fit: rms {compression['rms_db']:.3f} dB, largest {compression['max_db']:.3f} dB")
    turn = behaviour.fit_phase(drive, phases)
    say(f"AM-PM fit: rms {turn['rms_deg']:.3f} degrees, largest {turn['max_deg']:.3f} degrees")
    parameters = {"fc": FREQUENCY, "expansion": compression["expansion"], "vexp": compression["vexp"],
                  "sharpness": compression["sharpness"], "vsat": compression["vsat"], "knee": compression["knee"],
                  "pm1": turn["pm1"], "pm2": turn["pm2"], "pm3": turn["pm3"], "pm4": turn["pm4"], "vpm": turn["vpm"],
                  "f1": band["f1"], "f2": band["f2"], "q": band["q"], "k": band["k"], "gain": band["gain"]}
    (folder / "model_parameters.txt").write_text(f".model abeam abeam_drive {model_line(parameters)}\n")
    say(f"model parameters: {model_line(parameters)}")

    # Run the compiled model on the same staircase
    osdi = compile_model(folder)
    model_s21, model_sweep = behavioural(folder, osdi, parameters, "model_sweep", stop)
    model_steps = power.measure_steps(model_sweep, FREQUENCY, periods=MEASURED_PERIODS,
                                      settle_periods=shortest, supply=False)
    if len(model_steps) != len(DRIVES):
        raise BenchError(f"the model sweep shows {len(model_steps)} drive steps, not {len(DRIVES)}")
    for one in model_steps:
        say(f"model at {one.pavs_dbm:6.2f} dBm: gain {one.gain_db:6.3f} dB, Pout {one.pout_dbm:6.2f} dBm")
    figures["p1db_model_dbm"], _ = power.compression_point(model_steps, 1.0)
    figures["psat_model_dbm"], _ = power.compression_point(model_steps, 3.0)
    model_drive = np.array([one.pavs_dbm for one in model_steps])
    model_gain = np.array([one.gain_db for one in model_steps])
    model_phases = behaviour.step_phases(model_sweep, model_steps, FREQUENCY, MEASURED_PERIODS)
    figures["ampm_model_deg"] = behaviour.phase_change(model_drive, model_gain, model_phases)
    change = (model_phases - model_phases[0]) - (phases - phases[0])
    figures["ampm_error_deg"] = float(np.max(np.abs((change + 180) % 360 - 180)))
    figures["gain_error_db"] = float(np.max(np.abs(model_gain - gain)))
    figures["s21_model_db"] = s21_db(model_s21)
    model_frequency = np.real(np.asarray(model_s21["frequency"]))
    if not np.allclose(model_frequency, frequency, rtol=1e-9):
        raise BenchError("the model's S21 sweep is not on the transistors' grid")
    model_values = np.asarray(model_s21["s21r"]) + 1j * np.asarray(model_s21["s21i"])
    selected = (frequency >= BAND[0]) & (frequency <= BAND[1])
    difference = 20 * np.log10(np.abs(model_values[selected]) / np.abs(s21[selected]))
    figures["band_error_rms_db"] = float(np.sqrt(np.mean(difference ** 2)))
    figures["p1db_error_db"] = abs(figures["p1db_model_dbm"] - figures["p1db_transistor_dbm"])
    figures["compression_fit_max_db"] = compression["max_db"]
    figures["ampm_fit_max_deg"] = turn["max_deg"]
    figures["band_fit_rms_db"] = band["rms_db"]
    for name, value in parameters.items():
        figures[f"model_{name}"] = value
    return figures, parameters, osdi


def quasi_static_pout(scale, baseband, parameters):
    """Average output power in W that the fitted compression gives for a baseband EMF scale."""
    source = scale * baseband.samples
    amplitude = np.abs(source) / 2
    gain = parameters["gain"] * abs(behaviour.band_response(
        FREQUENCY, parameters["f1"], parameters["f2"], parameters["q"], parameters["k"])[0])
    compression = behaviour.compression_gain(amplitude, parameters["expansion"], parameters["vexp"],
                                             parameters["vsat"], parameters["knee"], parameters["sharpness"])
    return aclr.mean_power(gain * compression * amplitude) / (2 * power.Z0)


def write_iq(path, baseband, scale, stop):
    """Write the baseband PWL pair, repeated up to the stop time."""
    count = int(np.ceil(stop * BASEBAND_RATE)) + 2
    indices = np.arange(count)
    values = scale * baseband.samples[indices % baseband.samples.size]
    times = indices / BASEBAND_RATE
    lines = ["* baseband pair, EMF in volts"]
    for name, part in (("vi", values.real), ("vq", values.imag)):
        pairs = "\n+ ".join(" ".join(f"{moment:.9e} {value:.9e}" for moment, value in zip(times[first:first + 8], part[first:first + 8]))
                            for first in range(0, count, 8))
        lines.append(f"{name} {name} 0 pwl(\n+ {pairs})")
    path.write_text("\n".join(lines) + "\n")


def aclr_run(folder, baseband, scale, fields, stop):
    """Run the model on the multicarrier signal at an EMF scale. Returns the spectrum and the leakage."""
    name = fields["NAME"]
    write_iq(folder / f"{name}_iq.inc", baseband, scale, stop)
    ngspice(folder, name, fill(ROOT / "benches" / "aclr_behaviour.sp", fields))
    wave = read_wrdata(folder / f"{name}.txt", ("time", "vout"))
    frequency, powers = aclr.spectrum(wave["time"], wave["vout"], stop - baseband.period, baseband.period,
                                      SPECTRUM_RATE)
    result = aclr.leakage(frequency, powers, FREQUENCY)
    return frequency, powers, result


def available_dbm(baseband, scale):
    return float(10 * np.log10(scale ** 2 * aclr.mean_power(baseband.samples) / (8 * power.Z0) / 1e-3))


def run_aclr(folder, figures, parameters, osdi):
    baseband = aclr.multicarrier(SEED, sample_rate=BASEBAND_RATE)
    figures["crest_factor_db"] = baseband.crest_factor_db
    say(f"multicarrier signal: {baseband.carriers} 16-QAM subcarriers {baseband.spacing / 1e3:g} kHz apart, "
        f"seed {SEED}, period {baseband.period * 1e6:g} us, crest factor {baseband.crest_factor_db:.2f} dB")

    # Find the drive from the fitted compression, then correct it on the model's own output
    target = figures["p1db_model_dbm"] - BACKOFF_DB
    target_w = 1e-3 * 10 ** (target / 10)
    scale = brentq(lambda value: np.log(quasi_static_pout(value, baseband, parameters) / target_w), 1e-4, 1e2)
    stop = ACLR_SETTLE + baseband.period
    fields = {"PARAMETERS": model_line(parameters), "OSDI": osdi, "FREQUENCY": f"{FREQUENCY:g}", "NAME": "aclr_wave",
              "TMAX": f"{1 / (ACLR_POINTS_PER_PERIOD * FREQUENCY):.6e}", "TSTOP": f"{stop:.9e}",
              "TSTART": f"{ACLR_SETTLE / 2:.9e}"}
    for run in range(1, LEVEL_RUNS + 1):
        pavs = available_dbm(baseband, scale)
        say(f"run {run}: {pavs:.3f} dBm average available, aiming at {target:.3f} dBm average out")
        frequency, powers, result = aclr_run(folder, baseband, scale, fields, stop)
        pout = 10 * np.log10(result["main_w"] / 1e-3)
        say(f"run {run}: {pout:.3f} dBm in the main channel, lower {result['lower_dbc']:.2f} dBc, "
            f"upper {result['upper_dbc']:.2f} dBc")
        if abs(pout - target) <= LEVEL_TOLERANCE_DB:
            break
        scale *= 10 ** ((target - pout) / 20)
    else:
        raise BenchError(f"the main channel reached {pout:.3f} dBm against {target:.3f} dBm after {LEVEL_RUNS} runs")

    # Record the spectrum around the carrier
    near = np.abs(frequency - FREQUENCY) <= SPECTRUM_SPAN
    write_wrdata(folder / "aclr_spectrum.txt", {
        "offset_mhz": (frequency[near] - FREQUENCY) / 1e6,
        "power_dbm": 10 * np.log10(np.maximum(powers[near], 1e-30) / 1e-3)})
    say(f"wrote {folder / 'aclr_spectrum.txt'}")
    worst, side = aclr.worst_dbc(result)
    say(f"the {side} adjacent channel is the worse")
    figures.update({"aclr_dbc": worst, "aclr_lower_dbc": result["lower_dbc"], "aclr_upper_dbc": result["upper_dbc"],
                    "aclr_pout_dbm": pout, "aclr_pavs_dbm": pavs})

    # Search the drive for the output at which the worse adjacent channel reaches the stretch limit
    # The search runs under its own name, so the run folder keeps the files of the ACLR row.
    search_fields = fields | {"NAME": "aclr_search"}

    def measure(drive_db):
        trial = scale * 10 ** (drive_db / 20)
        _, _, leak = aclr_run(folder, baseband, trial, search_fields, stop)
        level = 10 * np.log10(leak["main_w"] / 1e-3)
        worse, _ = aclr.worst_dbc(leak)
        say(f"search at {available_dbm(baseband, trial):.3f} dBm available: {level:.3f} dBm in the main channel, "
            f"{worse:.2f} dBc")
        return level, worse

    say(f"searching the drive for {STRETCH_DBC:g} dBc in at most {SEARCH_RUNS} runs")
    level, points = aclr.search_level(measure, 0.0, STRETCH_DBC, SEARCH_RUNS, step_db=SEARCH_STEP_DB,
                                      tolerance_db=SEARCH_TOLERANCE_DB, first=(pout, worst))
    say(f"{STRETCH_DBC:g} dBc at {level:.3f} dBm in the main channel, from {len(points)} points")
    figures["pout_aclr33_dbm"] = level


def two_tone_power(level, parameters, samples=1024):
    """Power in W of one output tone that the fitted static model gives for a tone EMF.

    The complex envelope of the input is level * sin(pi * spacing * t), so over its period
    of 2 / spacing the tones sit on its first lines.
    """
    time = np.arange(2 * samples) / (2 * samples * TONE_SPACING / 2)
    envelope = level * np.sin(np.pi * TONE_SPACING * time)
    amplitude = np.abs(envelope)
    gain = parameters["gain"] * abs(behaviour.band_response(
        FREQUENCY, parameters["f1"], parameters["f2"], parameters["q"], parameters["k"])[0])
    compression = behaviour.compression_gain(amplitude, parameters["expansion"], parameters["vexp"],
                                             parameters["vsat"], parameters["knee"], parameters["sharpness"])
    turn = behaviour.phase_shift(amplitude, *(parameters[name] for name in ("pm1", "pm2", "pm3", "pm4", "vpm")))
    lines = np.fft.fft(gain * compression * np.exp(1j * np.radians(turn)) * envelope) / envelope.size
    return np.abs(lines[1]) ** 2 / (2 * power.Z0)


def two_tone_drive(folder, levels, settle, window):
    """Write twotone_drive.inc, the tone EMF of each level held for settle and window. Returns the stop time."""
    points = [(0.0, levels[0])]
    time = 0.0
    for index, level in enumerate(levels):
        if index:
            points += [(time, levels[index - 1]), (time + 1e-12, level)]
        time += settle + window
    points.append((time + window, levels[-1]))
    pairs = " ".join(f"{moment:.12e} {value:.9e}" for moment, value in points)
    (folder / "twotone_drive.inc").write_text(
        "* two-tone drive, equal tones at -+ half the spacing from the carrier, each of EMF v(nlevel)\n"
        f"vlevel nlevel 0 pwl({pairs})\n"
        f"bamp namp 0 v=2*v(nlevel)*sin(pi*{TONE_SPACING:g}*time)\n")
    return time


def run_twotone(folder, environment, figures, parameters, osdi):
    lower, upper = FREQUENCY - TONE_SPACING / 2, FREQUENCY + TONE_SPACING / 2
    window = 1 / TONE_SPACING
    period = 1 / FREQUENCY

    # Set each level's drive from the fitted static model, aiming at the transistors' P1dB less the back-off
    levels = []
    for backoff in TWOTONE_BACKOFFS_DB:
        target = 1e-3 * 10 ** ((figures["p1db_transistor_dbm"] - backoff) / 10)
        level = brentq(lambda value: np.log(2 * two_tone_power(value, parameters) / target), 1e-4, 1e2)
        levels.append(level)
        say(f"two tones at {backoff:g} dB below the transistors' P1dB: {10 * np.log10(level ** 2 / 400 / 1e-3):.3f} "
            f"dBm available a tone")
    stop = two_tone_drive(folder, levels, TWOTONE_SETTLE, window)
    starts = [index * (TWOTONE_SETTLE + window) + TWOTONE_SETTLE for index in range(len(levels))]

    # Drive the transistors and the model with the same tones
    say(f"two tones at {lower / 1e9:g} and {upper / 1e9:g} GHz, {len(levels)} levels, each settling for "
        f"{TWOTONE_SETTLE * 1e9:g} ns and measured over {window * 1e9:g} ns, {TWOTONE_METHOD} at "
        f"{TWOTONE_POINTS_PER_PERIOD} points a period")
    _, sweep = transistors(folder, environment, "twotone_transistors", stop, drive="twotone_drive.inc",
                           points=TWOTONE_POINTS_PER_PERIOD, method=TWOTONE_METHOD)
    _, model_sweep = behavioural(folder, osdi, parameters, "twotone_model", stop, drive="twotone_drive.inc")

    # Measure the tones and products of both over each level's window
    measured, modelled = [], []
    drift = 0.0
    for index, (backoff, start) in enumerate(zip(TWOTONE_BACKOFFS_DB, starts), 1):
        one = twotone.measure(sweep["time"], sweep["vout"], start, window, lower, upper)
        other = twotone.measure(model_sweep["time"], model_sweep["vout"], start, window, lower, upper)
        measured.append(one)
        modelled.append(other)
        first = np.mean(power.resample(sweep["time"], sweep["vgb"], start, 1, FREQUENCY))
        last = np.mean(power.resample(sweep["time"], sweep["vgb"], start + window - period, 1, FREQUENCY))
        drift = max(drift, abs(last - first))
        say(f"level {index}, {backoff:g} dB back-off: transistors {one.tones_dbm:.3f} dBm in both tones, IM3 "
            f"{one.dbc('lower'):.2f} / {one.dbc('upper'):.2f} dBc; model {other.tones_dbm:.3f} dBm, IM3 "
            f"{other.dbc('lower'):.2f} / {other.dbc('upper'):.2f} dBc")
        achieved = figures["p1db_transistor_dbm"] - one.tones_dbm
        if abs(achieved - backoff) > TWOTONE_AIM_DB:
            raise BenchError(f"level {index} lies {achieved:.2f} dB below the transistors' P1dB, more than "
                             f"{TWOTONE_AIM_DB:g} dB from the {backoff:g} dB aimed at")
        figures[f"twotone_pavs_{index}_dbm"] = float(10 * np.log10(levels[index - 1] ** 2 / 400 / 1e-3))
        figures[f"twotone_pout_transistor_{index}_dbm"] = one.tones_dbm
        figures[f"twotone_pout_model_{index}_dbm"] = other.tones_dbm
        figures[f"twotone_backoff_{index}_db"] = achieved
        for side in twotone.SIDES:
            figures[f"im3_{side}_transistor_{index}_dbc"] = one.dbc(side)
            figures[f"im3_{side}_model_{index}_dbc"] = other.dbc(side)
    figures["twotone_bias_drift_mv"] = drift * 1e3

    worst, index, side = twotone.worst_difference(measured, modelled)
    say(f"the largest difference is on the {side} product at level {index + 1}")
    figures["im3_error_db"] = worst


ORDER = {
    "model": ("p1db_error_db", "p1db_transistor_dbm", "p1db_model_dbm", "s21_transistor_db", "s21_model_db",
              "gain_ss_transistor_db", "psat_transistor_dbm", "psat_model_dbm", "ampm_transistor_deg",
              "ampm_model_deg", "gain_error_db", "ampm_error_deg",
              "bias_tau_ns", "bias_tau_vgb_ns", "bias_tau_vcas_ns", "bias_kick_vgb_mv", "bias_kick_vcas_mv",
              "bias_shift_vgb_mv", "bias_shift_vcas_mv", "bias_memory_mv", "bias_window_drift_mv",
              "band_error_rms_db", "compression_fit_max_db", "ampm_fit_max_deg", "band_fit_rms_db"),
    "aclr": ("aclr_dbc", "pout_aclr33_dbm", "aclr_lower_dbc", "aclr_upper_dbc", "crest_factor_db", "aclr_pout_dbm",
             "aclr_pavs_dbm", "p1db_model_dbm", "p1db_transistor_dbm", "p1db_error_db", "im3_error_db")
    + tuple(f"{name}_{index}_{unit}" for index in range(1, len(TWOTONE_BACKOFFS_DB) + 1)
            for name, unit in (("twotone_pavs", "dbm"), ("twotone_pout_transistor", "dbm"),
                               ("twotone_pout_model", "dbm"), ("twotone_backoff", "db"),
                               ("im3_lower_transistor", "dbc"), ("im3_upper_transistor", "dbc"),
                               ("im3_lower_model", "dbc"), ("im3_upper_model", "dbc")))
    + ("twotone_bias_drift_mv", "gain_error_db", "bias_tau_ns"),
}


def main(arguments):
    parser = argparse.ArgumentParser(description="Fit the behavioural model to the transistors and run it.")
    parser.add_argument("bench", choices=sorted(ORDER), help="model: P1dB against the transistors; aclr: ACLR of the "
                        "model, and its third-order products under two tones against the transistors'")
    options = parser.parse_args(arguments)
    try:
        environment = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"]}
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        print(f"error: model: {error.args[0]} is not set; run this bench through signoff", file=sys.stderr)
        return 2

    # Fit, then run the model's own bench
    # The two-tone check shares the ACLR bench's fit at tt, which takes about three quarters as long as the check.
    try:
        figures, parameters, osdi = fit(folder, environment)
        if options.bench == "aclr":
            run_aclr(folder, figures, parameters, osdi)
            run_twotone(folder, environment, figures, parameters, osdi)
    except (BenchError, ValueError, OSError) as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1

    # Print the figures
    for name in ORDER[options.bench]:
        print(f"{name} = {figures[name]:.6g}")
    if options.bench == "model":
        for name, value in figures.items():
            if name.startswith("model_"):
                print(f"{name} = {value:.6g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    say(f"simulation CPU time {usage.ru_utime + usage.ru_stime:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
