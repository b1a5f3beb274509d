# Multicarrier signal and ACLR tests

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from abeam import aclr  # noqa: E402

CARRIER = 1.9e9


def test_multicarrier_lines_and_level():
    print("aclr: subcarriers, level and repeatability of the multicarrier signal")
    signal = aclr.multicarrier(1, spacing=250e3, span=9e6, sample_rate=64e6)
    assert signal.carriers == 37
    assert signal.samples.size == 256
    assert signal.period == pytest.approx(4e-6)
    assert aclr.mean_power(signal.samples) == pytest.approx(1.0, rel=1e-12)
    assert np.array_equal(signal.samples, aclr.multicarrier(1, spacing=250e3, span=9e6, sample_rate=64e6).samples)
    assert not np.allclose(signal.samples, aclr.multicarrier(2, spacing=250e3, span=9e6, sample_rate=64e6).samples)

    # Lines sit at -4.5 to +4.5 MHz in 250 kHz steps, nowhere else
    lines = np.abs(np.fft.fft(signal.samples)) ** 2
    occupied = np.r_[0:19, 256 - 18:256]
    assert np.all(lines[occupied] > 1e-3 * lines.max())
    assert np.delete(lines, occupied).max() < 1e-20 * lines.max()


def test_multicarrier_symbols():
    print("aclr: QPSK subcarriers share one magnitude, 16-QAM ones take three")
    for modulation, magnitudes in (("qpsk", 1), ("16qam", 3)):
        signal = aclr.multicarrier(4, spacing=250e3, modulation=modulation)
        lines = np.abs(np.fft.fft(signal.samples))
        occupied = lines[lines > 1e-6 * lines.max()]
        assert len(np.unique(np.round(occupied / occupied.min(), 6))) == magnitudes


def test_multicarrier_refuses_bad_settings():
    print("aclr: unknown modulation, odd sample rate and too few samples")
    with pytest.raises(ValueError, match="modulation"):
        aclr.multicarrier(1, modulation="8psk")
    with pytest.raises(ValueError, match="whole number"):
        aclr.multicarrier(1, spacing=15e3, sample_rate=64e6)
    with pytest.raises(ValueError, match="do not fit"):
        aclr.multicarrier(1, spacing=250e3, span=9e6, sample_rate=16e6)


def test_pwl_power_and_crest_factor():
    print("aclr: mean power and crest factor of straight lines between samples")
    assert aclr.mean_power([0, 1]) == pytest.approx(1 / 3)
    assert aclr.mean_power([2j, 2j]) == pytest.approx(4.0)
    assert aclr.crest_factor_db([1, -1]) == pytest.approx(10 * np.log10(3))
    assert aclr.crest_factor_db([1, 1, 1, 3]) == pytest.approx(10 * np.log10(9 / aclr.mean_power([1, 1, 1, 3])))
    with pytest.raises(ValueError, match="finite"):
        aclr.crest_factor_db([1, np.nan, 1])
    with pytest.raises(ValueError, match="zero"):
        aclr.crest_factor_db([0, 0, 0])


def jittered(period, rate, seed=2):
    rng = np.random.default_rng(seed)
    time = [0.0]
    while time[-1] < period * 1.02:
        time.append(time[-1] + rng.uniform(0.2, 0.6) / rate)
    return np.array(time)


def test_spectrum_of_known_lines():
    print("aclr: spectrum of two carriers on an uneven grid")
    period = 1e-6
    time = jittered(period, 40 * CARRIER)
    values = 1.0 * np.cos(2 * np.pi * CARRIER * time) + 0.1 * np.sin(2 * np.pi * (CARRIER + 7e6) * time + 0.3)
    frequency, powers = aclr.spectrum(time, values, 0.01e-6, period, 8 * CARRIER)
    assert frequency[1] == pytest.approx(1e6)
    assert powers[1900] == pytest.approx(1 / 100, rel=1e-4)
    assert powers[1907] == pytest.approx(0.01 / 100, rel=1e-3)
    assert np.delete(powers, [1900, 1907]).max() < 1e-9 * powers[1900]


def test_spectrum_refuses_bad_windows():
    print("aclr: spectrum refuses short runs, broken time and odd sample rates")
    period = 1e-6
    time = jittered(period, 40 * CARRIER)
    values = np.cos(2 * np.pi * CARRIER * time)
    with pytest.raises(ValueError, match="does not hold"):
        aclr.spectrum(time, values, 0.1e-6, period, 8 * CARRIER)
    with pytest.raises(ValueError, match="rise strictly"):
        aclr.spectrum(time[::-1], values, 0.0, period, 8 * CARRIER)
    with pytest.raises(ValueError, match="whole number"):
        aclr.spectrum(time, values, 0.0, period, 8.3e6 * np.pi)


def lines(main, lower, upper, step=250e3, centre=CARRIER, reach=20e6):
    # Equal lines across the main channel, one line in each adjacent channel
    frequency = centre + np.arange(-reach, reach + step / 2, step)
    powers = np.zeros(frequency.size)
    offset = frequency - centre
    powers[np.abs(offset) < 4.6e6] = main
    powers[np.argmin(np.abs(offset + 8e6))] = lower
    powers[np.argmin(np.abs(offset - 12e6))] = upper
    return frequency, powers


def test_leakage_of_known_lines():
    print("aclr: adjacent channels at -10 and +10 MHz, each the worse in turn")
    frequency, powers = lines(1e-3, 37e-6, 3.7e-6)
    result = aclr.leakage(frequency, powers, CARRIER)
    assert result["main_w"] == pytest.approx(37e-3)
    assert result["lower_dbc"] == pytest.approx(-30.0, abs=1e-9)
    assert result["upper_dbc"] == pytest.approx(-40.0, abs=1e-9)
    assert aclr.worst_dbc(result) == (pytest.approx(-30.0), "lower")

    frequency, powers = lines(1e-3, 3.7e-6, 37e-6)
    result = aclr.leakage(frequency, powers, CARRIER)
    assert aclr.worst_dbc(result) == (pytest.approx(-30.0), "upper")


def test_channel_edges_count_half():
    print("aclr: a line on a channel edge counts half in each channel")
    frequency = CARRIER + np.arange(-20e6, 20e6 + 1, 1e6)
    powers = np.zeros(frequency.size)
    powers[frequency == CARRIER] = 1.0
    powers[frequency == CARRIER + 5e6] = 0.02
    result = aclr.leakage(frequency, powers, CARRIER)
    assert result["main_w"] == pytest.approx(1.01)
    assert result["upper_dbc"] == pytest.approx(10 * np.log10(0.01 / 1.01))


def test_leakage_refuses_bad_spectra():
    print("aclr: leakage refuses narrow, coarse, negative and empty spectra")
    frequency, powers = lines(1e-3, 1e-6, 1e-6)
    narrow = np.abs(frequency - CARRIER) <= 12e6
    with pytest.raises(ValueError, match="does not reach"):
        aclr.leakage(frequency[narrow], powers[narrow], CARRIER)
    with pytest.raises(ValueError, match="too coarse"):
        aclr.leakage(frequency[::8], powers[::8], CARRIER)
    broken = powers.copy()
    broken[3] = -1e-9
    with pytest.raises(ValueError, match="negative"):
        aclr.leakage(frequency, broken, CARRIER)
    with pytest.raises(ValueError, match="no power"):
        aclr.leakage(frequency, np.zeros(frequency.size), CARRIER)
    with pytest.raises(ValueError, match="as many"):
        aclr.leakage(frequency, powers[:-1], CARRIER)


def straight(slope=2.0, pout0=15.0, aclr0=-23.0):
    """An amplifier whose output follows the drive and whose ACLR rises slope dB a dB."""
    calls = []

    def measure(drive_db):
        calls.append(drive_db)
        pout = pout0 + drive_db
        return pout, aclr0 + slope * (pout - pout0)
    return measure, calls


def test_level_at_known_crossing_in_either_order():
    print("aclr: the crossing of -33 dBc between two points, given in either order")
    points = [(10.0, -35.0), (12.0, -31.0)]
    assert aclr.level_at(points, -33.0) == pytest.approx(11.0)
    assert aclr.level_at(points[::-1], -33.0) == pytest.approx(11.0)
    assert aclr.level_at([(9.0, -36.0), (10.0, -34.0), (12.0, -30.0)], -33.0) == pytest.approx(10.5)


def test_level_at_takes_the_lowest_crossing():
    print("aclr: with two crossings the one at the lower output is taken")
    points = [(8.0, -40.0), (10.0, -30.0), (12.0, -36.0), (14.0, -26.0)]
    assert aclr.level_at(points, -33.0) == pytest.approx(8.0 + 2.0 * 7 / 10)
    assert aclr.level_at(points[::-1], -33.0) == pytest.approx(8.0 + 2.0 * 7 / 10)


def test_level_at_refuses_unbracketed_and_garbled_points():
    print("aclr: no point on one side of the target, or a point that is not finite")
    with pytest.raises(ValueError, match="bracket"):
        aclr.level_at([(10.0, -30.0), (12.0, -25.0)], -33.0)
    with pytest.raises(ValueError, match="bracket"):
        aclr.level_at([(10.0, -40.0), (12.0, -35.0)], -33.0)
    with pytest.raises(ValueError, match="not finite"):
        aclr.level_at([(10.0, -40.0), (np.nan, -30.0)], -33.0)
    with pytest.raises(ValueError, match="bracket"):
        aclr.level_at([], -33.0)


def test_search_steps_down_to_known_answer():
    print("aclr: a search from a drive that is too high finds the known crossing")
    measure, calls = straight()
    level, points = aclr.search_level(measure, 0.0, -33.0, 6, first=measure(0.0))
    assert level == pytest.approx(10.0, abs=1e-9)
    assert len(calls) - 1 <= 6
    assert min(leak for _, leak in points) <= -33.0 < max(leak for _, leak in points)


def test_search_steps_up_to_known_answer():
    print("aclr: a search from a drive that is too low steps up to the known crossing")
    measure, calls = straight()
    level, _ = aclr.search_level(measure, -9.0, -33.0, 6)
    assert level == pytest.approx(10.0, abs=1e-9)
    assert all(drive >= -9.0 for drive in calls)


def test_search_refines_a_curved_response():
    print("aclr: a curved ACLR is refined to within a tenth of a dB of the crossing")
    def measure(drive_db):
        pout = 15.0 + drive_db
        return pout, -23.0 + 3.0 * drive_db + 0.1 * drive_db ** 2
    exact = 15.0 + (-3.0 + np.sqrt(9.0 - 4 * 0.1 * 10.0)) / (2 * 0.1)
    level, points = aclr.search_level(measure, 0.0, -33.0, 8, tolerance_db=0.01)
    assert level == pytest.approx(exact, abs=0.02)
    assert min(abs(leak + 33.0) for _, leak in points) <= 0.01


def test_search_crosses_below_a_plateau():
    print("aclr: an ACLR that rises again on a plateau, crossing -33 dBc only far below P1dB")
    backoff = [0.0, 3.0, 5.0, 7.7, 11.1, 17.0, 30.0]
    leakage = [-15.0, -23.0, -28.3, -31.4, -30.3, -33.6, -59.6]

    def measure(drive_db):
        pout = 15.7 + drive_db
        return pout, float(np.interp(18.7 - pout, backoff, leakage))
    exact = 18.7 - (11.1 + 5.9 * 2.7 / 3.3)
    level, points = aclr.search_level(measure, 0.0, -33.0, 8, step_db=4.0, tolerance_db=0.1)
    assert level == pytest.approx(exact, abs=0.1)
    assert len(points) <= 9
    level, _ = aclr.search_level(measure, 0.0, -33.0, 8, step_db=4.0, tolerance_db=0.01)
    assert level == pytest.approx(exact, abs=0.01)


def test_search_fails_when_not_bracketed():
    print("aclr: a search that never meets -33 dBc within its runs fails")
    measure, calls = straight(slope=0.05)
    with pytest.raises(ValueError, match="not bracketed after 4 runs"):
        aclr.search_level(measure, 0.0, -33.0, 4)
    assert len(calls) == 4
    with pytest.raises(ValueError, match="not bracketed"):
        aclr.search_level(lambda drive: (15.0 + drive, -20.0), 0.0, -33.0, 5)


def test_search_refuses_garbled_runs():
    print("aclr: a run that returns no number, or a bad bound, stops the search")
    with pytest.raises(ValueError, match="ACLR of nan"):
        aclr.search_level(lambda drive: (15.0 + drive, float("nan")), 0.0, -33.0, 5)
    with pytest.raises(ValueError, match="not finite"):
        aclr.search_level(lambda drive: (15.0, -30.0), 0.0, -33.0, 5, first=(np.inf, -23.0))
    with pytest.raises(ValueError, match="at least one run"):
        aclr.search_level(lambda drive: (15.0, -30.0), 0.0, -33.0, 0)
