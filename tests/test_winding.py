# Winding and band-shape tests

import sys
from pathlib import Path

import numpy as np
import pytest

# Put the work tree on the path, so plain pytest finds the abeam package too
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from abeam import winding  # noqa: E402

FREQUENCY = np.linspace(1e9, 3e9, 41)
OMEGA = 2 * np.pi * FREQUENCY
CENTRE = 1.9e9
OMEGA_CENTRE = 2 * np.pi * CENTRE


def coupled(l1, q1, l2, q2, k):
    # Build Z of two windings whose resistance gives the Q asked for at 1.9 GHz
    r1, r2 = OMEGA_CENTRE * l1 / q1, OMEGA_CENTRE * l2 / q2
    mutual = k * np.sqrt(l1 * l2)
    return r1 + 1j * OMEGA * l1, r2 + 1j * OMEGA * l2, 1j * OMEGA * mutual


@pytest.mark.parametrize("sense", [1, -1])
def test_pair(sense):
    print(f"coupled windings, sense {sense:+d}")
    z11, z22, z21 = coupled(2e-9, 10.0, 3e-9, 12.0, 0.7 * sense)
    result = winding.pair(FREQUENCY, z11, z22, z21)
    assert np.allclose(result["l1"], 2e-9)
    assert np.allclose(result["l2"], 3e-9)
    assert np.allclose(result["k"], 0.7 * sense)
    assert winding.at(FREQUENCY, result["q1"], CENTRE) == pytest.approx(10.0)
    assert winding.at(FREQUENCY, result["q2"], CENTRE) == pytest.approx(12.0)
    assert winding.at(FREQUENCY, result["q1"], 2.85e9) == pytest.approx(15.0)


def test_single_winding():
    z11 = coupled(1.5e-9, 9.5, 1e-9, 9.5, 0.5)[0]
    result = winding.winding(FREQUENCY, z11)
    assert np.allclose(result["l"], 1.5e-9)
    assert winding.at(FREQUENCY, result["q"], CENTRE) == pytest.approx(9.5)
    assert winding.at(FREQUENCY, z11, CENTRE) == pytest.approx(complex(OMEGA_CENTRE * 1.5e-9 / 9.5, OMEGA_CENTRE * 1.5e-9))


@pytest.mark.parametrize("first, second", [(9.6, 10.4), (10.4, 9.6)])
def test_q_extremes(first, second):
    primary, secondary, _ = coupled(2e-9, first, 3e-9, second, 0.7)
    assert winding.q_extremes(FREQUENCY, [primary, secondary], CENTRE) == pytest.approx((9.6, 10.4))
    assert winding.q_extremes(FREQUENCY, [secondary, primary], CENTRE) == pytest.approx((9.6, 10.4))


def test_bad_windings():
    z11, z22, z21 = coupled(2e-9, 10.0, 3e-9, 12.0, 0.7)
    with pytest.raises(ValueError, match="positive resistance"):
        winding.quality(1j * OMEGA * 2e-9)
    with pytest.raises(ValueError, match="not inductive"):
        winding.coupling(z11, z22.conjugate(), z21)
    with pytest.raises(ValueError, match="does not reach"):
        winding.at(FREQUENCY, z11, 3.5e9)
    with pytest.raises(ValueError, match="rise strictly"):
        winding.at(FREQUENCY[::-1], z11, CENTRE)
    with pytest.raises(ValueError, match="no winding"):
        winding.q_extremes(FREQUENCY, [], CENTRE)


def double_tuned(knots):
    frequency = np.linspace(0.8e9, 3.0e9, 221)
    return frequency, np.interp(frequency, [f for f, _ in knots], [level for _, level in knots])


@pytest.mark.parametrize("low_peak, high_peak", [(5.0, 4.0), (4.0, 5.0)])
def test_band_peaks(low_peak, high_peak):
    # Check two peaks around a 2 dB floor, with small peaks on both sides and a higher one out of range
    knots = [(0.8e9, -20), (1.2e9, -8), (1.25e9, -5), (1.3e9, -10), (1.5e9, low_peak), (1.8e9, 2), (2.1e9, high_peak), (2.3e9, -3),
             (2.4e9, 0), (2.5e9, -8), (2.9e9, 10), (3.0e9, 0)]
    frequency, s21_db = double_tuned(knots)
    f_low, peak_low, f_high, peak_high, dip = winding.band_peaks(frequency, s21_db, 1.2e9, 2.6e9)
    assert (f_low, f_high) == pytest.approx((1.5e9, 2.1e9))
    assert (peak_low, peak_high) == pytest.approx((low_peak, high_peak))
    assert dip == pytest.approx(2.0)


def test_band_one_peak():
    frequency, s21_db = double_tuned([(0.8e9, -20), (1.8e9, 5), (3.0e9, -20)])
    with pytest.raises(ValueError, match="1 peak"):
        winding.band_peaks(frequency, s21_db, 1.0e9, 2.6e9)
    frequency, s21_db = double_tuned([(0.8e9, -20), (1.5e9, 5), (1.8e9, 2), (2.1e9, 4), (3.0e9, -20)])
    with pytest.raises(ValueError, match="1 peak"):
        winding.band_peaks(frequency, s21_db, 1.0e9, 1.9e9)
    with pytest.raises(ValueError, match="0 peak"):
        winding.band_peaks(frequency, frequency / 1e9, 1.0e9, 2.6e9)
    with pytest.raises(ValueError, match="equal arrays"):
        winding.band_peaks(frequency, s21_db[:-1], 1.0e9, 2.6e9)
