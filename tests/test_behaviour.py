# Behavioural model fit tests

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from abeam import behaviour, power  # noqa: E402

FREQUENCY = 1.9e9
DRIVES = np.array([-20.0, -8.0, -4.0, -2.0, 0.0, 2.0, 4.0, 6.0, 9.0, 12.0])
SHAPE = {"expansion": 0.8, "vexp": 0.4, "vsat": 0.7, "knee": 1.6, "sharpness": 1.5}
BAND = {"f1": 1.52e9, "f2": 1.95e9, "q": 2.2, "k": 0.3}


def two_tanks(frequency, f1, f2, q, k):
    # Eliminate the winding currents by hand, as a check on the matrix solution
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    tau1, tau2 = 1 / (2 * np.pi * f1), 1 / (2 * np.pi * f2)
    mutual = k * np.sqrt(tau1 * tau2)
    determinant = tau1 * tau2 - mutual ** 2
    tank1 = s * tau1 + 1 / q + tau2 / (s * determinant)
    tank2 = s * tau2 + 1 / q + tau1 / (s * determinant)
    coupling = mutual / (s * determinant)
    return coupling / (tank1 * tank2 - coupling ** 2)


def test_input_amplitude():
    print("behaviour: 0 and 10 dBm across 50 ohm")
    assert behaviour.input_amplitude(0.0) == pytest.approx(np.sqrt(0.1), rel=1e-12)
    assert behaviour.input_amplitude(10.0) == pytest.approx(1.0, rel=1e-12)


def test_compression_gain_limits():
    print("behaviour: small-signal, hard-limit and half-expansion gains")
    assert behaviour.compression_gain(1e-6, 0.8, 0.4, 0.7, 2.0) == pytest.approx(1.0, abs=1e-9)

    # A sharp knee limits the output amplitude at vsat
    amplitudes = np.array([0.1, 0.5, 2.0, 4.0])
    gains = behaviour.compression_gain(amplitudes, 0.0, 1.0, 1.0, 10.0)
    assert gains[:2] == pytest.approx([1.0, 1.0], abs=1e-3)
    assert gains[2:] * amplitudes[2:] == pytest.approx([1.0, 1.0], rel=1e-3)

    # Half the expansion at vexp, all of it far above, with saturation out of reach
    gains = behaviour.compression_gain([0.4, 40.0], 0.8, 0.4, 1e6, 2.0)
    assert gains == pytest.approx([1.4, 1.8], rel=1e-3)

    # A sharper onset keeps half the expansion at vexp and takes less of it below
    gains = behaviour.compression_gain([0.2, 0.4, 0.8], 0.8, 0.4, 1e6, 2.0, sharpness=2.0)
    assert gains == pytest.approx([1 + 0.8 / 17, 1.4, 1 + 0.8 * 16 / 17], rel=1e-6)


def test_band_response_against_closed_form():
    print("behaviour: coupled tanks against the eliminated form")
    frequency = np.linspace(0.5e9, 3e9, 51)
    assert behaviour.band_response(frequency, **BAND) == pytest.approx(two_tanks(frequency, **BAND), rel=1e-9)
    assert np.all(behaviour.band_response(frequency, 1.5e9, 2e9, 2, 0.0) == 0)


def test_band_response_mode_split():
    print("behaviour: two equal tanks split into f0/sqrt(1+k) and f0/sqrt(1-k)")
    frequency = np.linspace(1.5e9, 2.5e9, 20001)
    magnitude = np.abs(behaviour.band_response(frequency, 2e9, 2e9, 300, 0.2))
    peaks = frequency[1:-1][(magnitude[1:-1] > magnitude[:-2]) & (magnitude[1:-1] > magnitude[2:])]
    assert peaks == pytest.approx([2e9 / np.sqrt(1.2), 2e9 / np.sqrt(0.8)], rel=2e-4)


def test_fit_band_recovers_tanks():
    print("behaviour: band fit on a known pair of tanks")
    frequency = np.linspace(0.8e9, 3.0e9, 111)
    s21 = 4.0 * behaviour.band_response(frequency, **BAND) * np.exp(-2j * np.pi * frequency * 0.3e-9)
    result = behaviour.fit_band(frequency, s21, FREQUENCY, 1.2e9, 2.4e9)
    for name, value in BAND.items():
        assert result[name] == pytest.approx(value, rel=0.01), name
    model = result["gain"] * abs(behaviour.band_response(FREQUENCY, *(result[name] for name in BAND))[0])
    assert model == pytest.approx(abs(np.interp(FREQUENCY, frequency, np.abs(s21))), rel=1e-9)
    assert result["rms_db"] < 1e-3


def test_fit_band_orders_tanks():
    print("behaviour: band fit names the lower tank f1 whichever way it is given")
    frequency = np.linspace(0.8e9, 3.0e9, 111)
    swapped = dict(BAND, f1=BAND["f2"], f2=BAND["f1"])
    result = behaviour.fit_band(frequency, behaviour.band_response(frequency, **swapped), FREQUENCY, 1.2e9, 2.4e9)
    assert (result["f1"], result["f2"]) == pytest.approx((BAND["f1"], BAND["f2"]), rel=0.01)


def test_fit_band_refuses_bad_sweeps():
    print("behaviour: band fit refuses short, broken and narrow sweeps")
    frequency = np.linspace(0.8e9, 3.0e9, 111)
    s21 = behaviour.band_response(frequency, **BAND)
    with pytest.raises(ValueError, match="too few"):
        behaviour.fit_band(frequency[:5], s21[:5], FREQUENCY, 1.2e9, 2.4e9)
    broken = s21.copy()
    broken[40] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        behaviour.fit_band(frequency, broken, FREQUENCY, 1.2e9, 2.4e9)
    with pytest.raises(ValueError, match="does not cover"):
        behaviour.fit_band(frequency, s21, FREQUENCY, 0.5e9, 2.4e9)


def test_fit_compression_recovers_curve():
    print("behaviour: compression fit on a known curve")
    amplitude = behaviour.input_amplitude(DRIVES)
    curve = behaviour.compression_gain(amplitude, **SHAPE)
    gain = 13.0 + 20 * np.log10(curve / curve[0])
    result = behaviour.fit_compression(DRIVES, gain)
    assert result["max_db"] < 1e-3
    fine = behaviour.input_amplitude(np.linspace(-20, 12, 65))
    fitted = behaviour.compression_gain(fine, *(result[name] for name in SHAPE))
    assert 20 * np.log10(fitted) == pytest.approx(20 * np.log10(behaviour.compression_gain(fine, **SHAPE)), abs=0.01)


def test_fit_compression_refuses_bad_sweeps():
    print("behaviour: compression fit refuses flat, short, unordered and broken sweeps")
    with pytest.raises(ValueError, match="no compression"):
        behaviour.fit_compression(DRIVES, np.full(DRIVES.size, 13.0) - 0.05 * np.arange(DRIVES.size))
    with pytest.raises(ValueError, match="fewer than"):
        behaviour.fit_compression(DRIVES[:4], [13, 13, 12, 10])
    with pytest.raises(ValueError, match="do not rise"):
        behaviour.fit_compression(DRIVES[::-1], np.linspace(13, 8, DRIVES.size))
    gain = np.linspace(13, 8, DRIVES.size)
    gain[3] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        behaviour.fit_compression(DRIVES, gain)


def staircase(amplitudes, phases_deg, frequency=FREQUENCY, periods=8, seed=3):
    # Sine steps on a jittered grid, the source's edges on whole periods
    rng = np.random.default_rng(seed)
    period = 1 / frequency
    times, amps, outputs = [], [], []
    for index, (amplitude, phase) in enumerate(zip(amplitudes, phases_deg)):
        start = index * periods * period
        time = [start + 1e-12] if index else [0.0]
        while time[-1] < start + periods * period - period / 10:
            time.append(time[-1] + rng.uniform(period / 50, period / 20))
        time = np.array(time[:-1] + [start + periods * period])
        times.append(time)
        amps.append(np.full(time.size, amplitude))
        outputs.append(3 * amplitude * np.sin(2 * np.pi * frequency * time + np.radians(phase)))
    return {"time": np.concatenate(times), "amp": np.concatenate(amps), "vout": np.concatenate(outputs)}


def test_step_phases_and_change():
    print("behaviour: output phase of each step and the change up to 3 dB compression")
    amplitudes = [0.05, 0.2, 0.5, 1.0, 2.0]
    phases = [10.0, 12.0, 7.0, 4.0, 0.0]
    data = staircase(amplitudes, phases)
    steps = power.measure_steps(data, FREQUENCY, supply=False)
    measured = behaviour.step_phases(data, steps, FREQUENCY)
    assert measured == pytest.approx(phases, abs=0.01)

    # The gain crosses 3 dB below the first step halfway between the last two
    gain = np.array([10.0, 10.5, 9.0, 8.0, 6.0])
    assert behaviour.phase_change([-20, -6, 0, 4, 8], gain, measured) == pytest.approx(8.0, abs=0.02)
    assert behaviour.phase_change([-20, -6, 0, 4, 8], gain, -measured) == pytest.approx(8.0, abs=0.02)


def test_phase_change_wraps_and_stops_at_psat():
    print("behaviour: phase change across +-180 degrees, and only up to 3 dB compression")
    drive = [-20, -6, 0, 4, 8]
    assert behaviour.phase_change(drive, [10, 10, 9, 8, 6], [179, -179, -177, 180, 175]) == pytest.approx(4.0)
    assert behaviour.phase_change(drive, [10, 10, 6, 4, 2], [0, 1, 2, 50, 90]) == pytest.approx(1.75)
    with pytest.raises(ValueError, match="never falls"):
        behaviour.phase_change(drive, [10, 10, 9.5, 9, 8], [0, 1, 2, 3, 4])


def bias_step(tau, kick, shift, idle=0.5, frequency=FREQUENCY, lead=2, hold=30e-9, seed=5):
    # Idle, then an exponential settling with a ripple at twice the drive frequency
    rng = np.random.default_rng(seed)
    period = 1 / frequency
    step = lead * period
    time = [0.0]
    while time[-1] < step + hold:
        time.append(time[-1] + rng.uniform(period / 60, period / 30))
    time = np.array(time[:-1] + [step + hold + period])
    after = np.clip(time - step, 0, None)
    values = idle + np.where(time > step, shift + kick * np.exp(-after / tau), 0.0)
    values += np.where(time > step, 3e-3 * np.sin(4 * np.pi * frequency * time), 0.0)
    return time, values, step


def test_settling_recovers_exponential():
    print("behaviour: settling time constant, kick and shift of a known step")
    for tau, kick, shift in ((5e-9, -0.05, -2e-3), (2e-9, 0.06, 1e-4)):
        time, values, step = bias_step(tau, kick, shift)
        result = behaviour.settling(time, values, step, 30e-9, FREQUENCY)
        assert result.tau == pytest.approx(tau, rel=0.01)
        assert result.kick == pytest.approx(kick, rel=0.01)
        assert result.shift == pytest.approx(shift, abs=2e-5)
        assert result.idle == pytest.approx(0.5, abs=1e-9)


def test_settling_takes_idle_before_a_small_drive():
    print("behaviour: idle value from the samples before a small drive that leads into the step")
    time, values, step = bias_step(5e-9, -0.05, -2e-3, lead=12)
    early = 2 / FREQUENCY
    values = values + np.where((time >= early) & (time <= step), 4e-3, 0.0)
    result = behaviour.settling(time, values, step, 30e-9, FREQUENCY, idle_end=early)
    assert result.idle == pytest.approx(0.5, abs=1e-9)
    assert result.shift == pytest.approx(-2e-3, abs=2e-5)
    assert result.tau == pytest.approx(5e-9, rel=0.01)
    drifted = behaviour.settling(time, values, step, 30e-9, FREQUENCY)
    assert drifted.idle > 0.5 + 3e-3
    with pytest.raises(ValueError, match="after the step"):
        behaviour.settling(time, values, step, 30e-9, FREQUENCY, idle_end=step + early)
    with pytest.raises(ValueError, match="does not hold the idle period"):
        behaviour.settling(time, values, step, 30e-9, FREQUENCY, idle_end=0.5 / FREQUENCY)


def test_settling_memory():
    print("behaviour: bias memory of a first-order settling")
    result = behaviour.Settling(tau=1 / (2 * np.pi * 10e6), idle=0.5, final=0.5, kick=-0.01, rms=0.0)
    assert result.memory() == pytest.approx(0.01 / np.sqrt(2), rel=1e-9)
    assert result.memory(1e3) == pytest.approx(0.01 * 2 * np.pi * 1e3 * result.tau, rel=1e-6)


def test_slowest_node_in_either_order():
    print("behaviour: the slower of two nodes, given in both orders")
    fast = behaviour.Settling(tau=2e-9, idle=1.5, final=1.5, kick=-0.1, rms=0.0)
    slow = behaviour.Settling(tau=5e-9, idle=0.5, final=0.5, kick=-0.07, rms=0.0)
    assert behaviour.slowest({"vgb": slow, "vcas": fast}) == ("vgb", slow)
    assert behaviour.slowest({"vcas": fast, "vgb": slow}) == ("vgb", slow)
    assert behaviour.slowest({"vgb": fast, "vcas": slow}) == ("vcas", slow)
    with pytest.raises(ValueError, match="no node"):
        behaviour.slowest({})


def test_settling_refuses_bad_runs():
    print("behaviour: settling refuses short holds, short runs, slow nodes and broken time")
    time, values, step = bias_step(5e-9, -0.05, -2e-3)
    with pytest.raises(ValueError, match="shorter than 8 periods"):
        behaviour.settling(time, values, step, 2e-9, FREQUENCY)
    with pytest.raises(ValueError, match="does not hold"):
        behaviour.settling(time, values, step, 60e-9, FREQUENCY)
    slow_time, slow_values, slow_step = bias_step(20e-9, -0.05, -2e-3)
    with pytest.raises(ValueError, match="over a third"):
        behaviour.settling(slow_time, slow_values, slow_step, 30e-9, FREQUENCY)
    with pytest.raises(ValueError, match="rise strictly"):
        behaviour.settling(time[::-1], values, step, 30e-9, FREQUENCY)


def test_fit_phase_recovers_steps():
    print("behaviour: AM-PM fit on known steps, and the sign of each")
    top = behaviour.input_amplitude(DRIVES[-1])
    for heights in ((2.0, -6.0, 9.0, 4.0), (-2.0, 6.0, -9.0, -4.0)):
        phase = 40.0 + behaviour.phase_shift(behaviour.input_amplitude(DRIVES), *heights, top)
        result = behaviour.fit_phase(DRIVES, phase)
        assert [result[f"pm{index}"] for index in range(1, 5)] == pytest.approx(heights, abs=1e-6)
        assert result["vpm"] == pytest.approx(top)
        assert result["max_deg"] < 1e-6


def test_fit_phase_wraps_and_refuses_bad_sweeps():
    print("behaviour: AM-PM fit across +-180 degrees, and on short or broken sweeps")
    top = behaviour.input_amplitude(DRIVES[-1])
    phase = 178.0 + behaviour.phase_shift(behaviour.input_amplitude(DRIVES), 0, 0, 3.0, 4.0, top)
    result = behaviour.fit_phase(DRIVES, (phase + 180) % 360 - 180)
    assert (result["pm3"], result["pm4"]) == pytest.approx((3.0, 4.0), abs=1e-6)
    with pytest.raises(ValueError, match="fewer than"):
        behaviour.fit_phase(DRIVES[:4], [0, 1, 2, 3])
    broken = np.zeros(DRIVES.size)
    broken[2] = np.inf
    with pytest.raises(ValueError, match="not finite"):
        behaviour.fit_phase(DRIVES, broken)
    with pytest.raises(ValueError, match="do not rise"):
        behaviour.fit_phase(DRIVES[::-1], np.zeros(DRIVES.size))
