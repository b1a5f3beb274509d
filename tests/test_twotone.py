# Two-tone intermodulation tests

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from abeam import twotone  # noqa: E402

LOWER = 1.895e9
UPPER = 1.905e9
ENVELOPE = 100e-9

# Amplitudes in volts of the lower product, the tones and the upper product
AMPLITUDES = (0.03, 0.9, 0.6, 0.012)


def jittered_time(stop, seed=1):
    """A rising time grid with steps of 1/80 to 1/40 of a 1.9 GHz period, like a transient's."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(1 / (80 * 1.9e9), 1 / (40 * 1.9e9), int(stop * 1.9e9 * 80) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def two_tone(time, amplitudes=AMPLITUDES, baseband=0.0, second=0.0):
    """Tones and third-order products, a third harmonic, and optional even-order content."""
    values = np.zeros_like(time)
    for amplitude, frequency, phase in zip(amplitudes, twotone.lines(LOWER, UPPER), (0.3, 1.1, -0.7, 2.0)):
        values += amplitude * np.sin(2 * np.pi * frequency * time + phase)
    values += 0.05 * np.sin(2 * np.pi * 3 * LOWER * time) + 0.02 * np.cos(2 * np.pi * (2 * UPPER + LOWER) * time)
    values += baseband * np.cos(2 * np.pi * (UPPER - LOWER) * time) + second * np.sin(2 * np.pi * 2 * UPPER * time)
    return values


def test_lines_of_the_tones():
    print("twotone: products at 2 f1 - f2 and 2 f2 - f1")
    assert twotone.lines(LOWER, UPPER) == pytest.approx((1.885e9, 1.895e9, 1.905e9, 1.915e9))


def test_known_tones_and_products():
    print("twotone: unequal tones and products over one envelope period, on a jittered grid")
    time = jittered_time(130e-9)
    result = twotone.measure(time, two_tone(time), 23e-9, ENVELOPE, LOWER, UPPER)
    watts = [amplitude ** 2 / 100 for amplitude in AMPLITUDES]
    assert result.lower_product_w == pytest.approx(watts[0], rel=1e-4)
    assert result.lower_tone_w == pytest.approx(watts[1], rel=1e-4)
    assert result.upper_tone_w == pytest.approx(watts[2], rel=1e-4)
    assert result.upper_product_w == pytest.approx(watts[3], rel=1e-4)

    # Each product against the tone next to it
    assert result.dbc("lower") == pytest.approx(20 * np.log10(0.03 / 0.9), abs=1e-3)
    assert result.dbc("upper") == pytest.approx(20 * np.log10(0.012 / 0.6), abs=1e-3)
    assert result.tones_dbm == pytest.approx(10 * np.log10((watts[1] + watts[2]) / 1e-3), abs=1e-4)
    assert result.product_dbm("upper") == pytest.approx(10 * np.log10(watts[3] / 1e-3), abs=1e-3)


def test_even_order_content_over_two_envelope_periods():
    print("twotone: baseband and second-harmonic lines drop out over two envelope periods")
    time = jittered_time(230e-9)
    result = twotone.measure(time, two_tone(time, baseband=0.2, second=0.3), 25e-9, 2 * ENVELOPE, LOWER, UPPER)
    assert result.lower_product_w == pytest.approx(0.03 ** 2 / 100, rel=1e-4)
    assert result.upper_product_w == pytest.approx(0.012 ** 2 / 100, rel=1e-4)


def test_worst_difference_in_both_orders():
    print("twotone: the largest product difference, model above and below, either side")
    tones = {"lower_tone_w": 1e-2, "upper_tone_w": 1e-2}
    reference = [twotone.Intermodulation(lower_product_w=1e-5, upper_product_w=1e-6, **tones),
                 twotone.Intermodulation(lower_product_w=1e-4, upper_product_w=1e-4, **tones)]

    # The model's lower product at the second level is 3 dB high
    model = [twotone.Intermodulation(lower_product_w=1e-5, upper_product_w=1e-6 * 10 ** 0.1, **tones),
             twotone.Intermodulation(lower_product_w=2e-4, upper_product_w=1e-4, **tones)]
    difference, index, side = twotone.worst_difference(reference, model)
    assert difference == pytest.approx(10 * np.log10(2), abs=1e-9)
    assert (index, side) == (1, "lower")

    # The model's upper product at the first level is 4 dB low
    model = [twotone.Intermodulation(lower_product_w=1e-5 * 10 ** 0.1, upper_product_w=1e-6 * 10 ** -0.4, **tones),
             twotone.Intermodulation(lower_product_w=1e-4, upper_product_w=1e-4 * 10 ** 0.2, **tones)]
    difference, index, side = twotone.worst_difference(reference, model)
    assert difference == pytest.approx(4.0, abs=1e-9)
    assert (index, side) == (0, "upper")
    assert twotone.worst_difference(model, reference)[0] == pytest.approx(4.0, abs=1e-9)


def test_refuses_a_short_window_and_bad_samples():
    print("twotone: a window under one envelope period, off whole periods, past the run, non-finite samples")
    time = jittered_time(130e-9)
    values = two_tone(time)
    with pytest.raises(ValueError, match="shorter than the 100 ns envelope period"):
        twotone.measure(time, values, 23e-9, 0.5 * ENVELOPE, LOWER, UPPER)
    with pytest.raises(ValueError, match="no whole number of periods"):
        twotone.measure(time, values, 20e-9, 1.05 * ENVELOPE, LOWER, UPPER)
    with pytest.raises(ValueError, match="does not hold the window"):
        twotone.measure(time, values, 40e-9, ENVELOPE, LOWER, UPPER)
    garbled = values.copy()
    garbled[500] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        twotone.measure(time, garbled, 23e-9, ENVELOPE, LOWER, UPPER)
    with pytest.raises(ValueError, match="does not rise"):
        twotone.measure(time[::-1], values, 23e-9, ENVELOPE, LOWER, UPPER)
    with pytest.raises(ValueError, match="times and"):
        twotone.measure(time, values[:-1], 23e-9, ENVELOPE, LOWER, UPPER)


def test_refuses_bad_tones_and_levels():
    print("twotone: swapped tones, no tone power, unequal level counts, an unknown side")
    time = jittered_time(130e-9)
    with pytest.raises(ValueError, match="third-order products"):
        twotone.measure(time, two_tone(time), 23e-9, ENVELOPE, UPPER, LOWER)
    with pytest.raises(ValueError, match="no power"):
        twotone.measure(time, np.zeros_like(time), 23e-9, ENVELOPE, LOWER, UPPER)
    level = twotone.Intermodulation(1e-2, 1e-2, 1e-5, 1e-5)
    with pytest.raises(ValueError, match="2 levels against 1"):
        twotone.worst_difference([level, level], [level])
    with pytest.raises(ValueError, match="0 levels"):
        twotone.worst_difference([], [])
    with pytest.raises(ValueError, match="neither"):
        level.dbc("middle")
