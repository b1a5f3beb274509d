# Device stress figure tests

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from abeam import stress  # noqa: E402

FREQUENCY = 1.9e9


def nodes(scale_a=1.0, scale_b=1.0, periods=6, points=200):
    """Node voltages of both halves whose terminal peaks are known.

    With scale 1 the peaks are hv VDS 2.0 V, hv VDG 1.2 V, lv VGS 1.9 V, lv VGD 1.6 V
    (on the negative side) and lv VDS 0.7 V. Half B swings in antiphase.
    """
    time = np.arange(periods * points + 1) / (points * FREQUENCY)
    phase = 2 * np.pi * FREQUENCY * time
    data = {"time": time, "vcas": np.full(time.size, 1.5)}
    for half, scale, sign in (("a", scale_a, 1.0), ("b", scale_b, -1.0)):
        swing = sign * np.sin(phase)
        data["d" + half] = 1.5 + 1.2 * scale * swing
        data["x" + half] = np.full(time.size, 0.7 * scale)
        data["g" + half] = 0.5 * scale - 1.4 * scale * swing
    return data


@pytest.mark.parametrize("scale_a, scale_b", [(1.0, 0.8), (0.8, 1.0)])
def test_peaks_known_signal(scale_a, scale_b):
    # Check every figure against hand values, the larger half in either order
    print(f"stress peaks with half A at {scale_a} and half B at {scale_b}")
    data = nodes(scale_a, scale_b)
    peaks = stress.peaks(data, 0.0, data["time"][-1])
    worse = "a" if scale_a > scale_b else "b"
    assert {name: half for name, (_, half) in peaks.items()} == {name: worse for name in stress.FIGURES}
    assert peaks["hv_vds"][0] == pytest.approx(2.0, abs=1e-6)
    assert peaks["hv_vdg"][0] == pytest.approx(1.2, abs=1e-6)
    assert peaks["lv_vgs"][0] == pytest.approx(1.9, abs=1e-6)
    assert peaks["lv_vgd"][0] == pytest.approx(1.6, abs=1e-6)
    assert peaks["lv_vds"][0] == pytest.approx(0.7, abs=1e-6)


def test_peaks_by_terminal():
    # Check that each figure follows its own pair of nodes
    data = nodes()
    data["vcas"] = data["vcas"] + 0.3
    data["xa"] = data["xa"] + 0.1
    peaks = {name: value for name, (value, _) in stress.peaks(data, 0.0, data["time"][-1]).items()}
    assert peaks == pytest.approx({"hv_vds": 2.0, "hv_vdg": 1.5, "lv_vgs": 1.9, "lv_vgd": 1.7, "lv_vds": 0.8},
                                  abs=1e-6)


def test_peaks_window():
    # Check that a spike outside the window is ignored and one inside is caught
    data = nodes()
    period = 1 / FREQUENCY
    spike = np.flatnonzero(data["time"] > 1.25 * period)[0]
    data["ga"][spike] = -2.5
    assert stress.peaks(data, 2 * period, 6 * period)["lv_vgs"][0] == pytest.approx(1.9, abs=1e-6)
    assert stress.peaks(data, 0.0, 6 * period)["lv_vgs"][0] == pytest.approx(2.5, abs=1e-9)


@pytest.mark.parametrize("order", [("1g4", "2g1"), ("2g1", "1g4")])
def test_worst_of_tags(order):
    # Give each tag a different worst figure and check both orders
    print(f"worst of {order}")
    results = {
        "1g4": {"hv_vds": (3.1, "a"), "lv_vgs": (1.5, "b")},
        "2g1": {"hv_vds": (2.9, "b"), "lv_vgs": (1.7, "a")},
    }
    worst = stress.worst_of({tag: results[tag] for tag in order})
    assert worst == {"hv_vds": (3.1, "a", "1g4"), "lv_vgs": (1.7, "a", "2g1")}


def test_broken_input():
    data = nodes()
    del data["vcas"]
    with pytest.raises(ValueError, match="no column vcas"):
        stress.peaks(data, 0.0, 1e-9)
    with pytest.raises(ValueError, match="no samples"):
        stress.peaks(nodes(), 1.0, 2.0)
