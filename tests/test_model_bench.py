# Model bench staircase tests

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402


def edges(folder):
    text = (folder / "drive.inc").read_text()
    values = np.array([float(value) for value in text.split("pwl(")[1].rstrip(")\n").split()])
    return values[0::2], values[1::2]


def test_staircase_steps_down_from_idle(tmp_path):
    print("model: idle lead, a long top step, then shorter steps down, edges on whole periods")
    period = 1 / model.FREQUENCY
    stop = model.staircase(tmp_path, [12.0, 0.0, -20.0], [60, 55, 55], lead=2)
    assert stop == pytest.approx((2 + 60 + 55 + 55) * period)
    times, amplitudes = edges(tmp_path)
    assert amplitudes[0] == 0.0
    assert times[1::2][:3] / period == pytest.approx([2, 62, 117], abs=1e-6)
    assert np.diff(times)[1::2][:3] == pytest.approx([1e-12] * 3, rel=1e-6)
    assert amplitudes[2::2][:3] == pytest.approx([model.emf(12.0), model.emf(0.0), model.emf(-20.0)])
    assert model.emf(12.0) == pytest.approx(np.sqrt(8 * 50 * 10 ** 1.2 * 1e-3))


def test_staircase_refuses_mismatched_lengths(tmp_path):
    print("model: a length for each step, or one for all")
    with pytest.raises(model.BenchError, match="3 drive steps take 2 lengths"):
        model.staircase(tmp_path, [12.0, 0.0, -20.0], [60, 55])
    stop = model.staircase(tmp_path, [12.0, 0.0], 10)
    assert stop == pytest.approx(20 / model.FREQUENCY)
