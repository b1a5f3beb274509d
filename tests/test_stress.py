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

    With scale 1 the peaks are hv VDS 2.0 V, hv VDG 1.2 V, hv VGS 0.8 V, lv VGS 1.9 V, lv VGD 1.6 V
    (on the negative side) and lv VDS 0.7 V. Half B swings in antiphase. hv VGS is 1.5 - 0.7 scale, so it
    grows as the scale falls.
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
    worse, better = ("a", "b") if scale_a > scale_b else ("b", "a")
    expected = {name: worse for name in stress.FIGURES} | {"hv_vgs": better}
    assert {name: half for name, (_, half) in peaks.items()} == expected
    assert peaks["hv_vds"][0] == pytest.approx(2.0, abs=1e-6)
    assert peaks["hv_vdg"][0] == pytest.approx(1.2, abs=1e-6)
    assert peaks["hv_vgs"][0] == pytest.approx(1.5 - 0.7 * 0.8, abs=1e-6)
    assert peaks["lv_vgs"][0] == pytest.approx(1.9, abs=1e-6)
    assert peaks["lv_vgd"][0] == pytest.approx(1.6, abs=1e-6)
    assert peaks["lv_vds"][0] == pytest.approx(0.7, abs=1e-6)


def test_peaks_by_terminal():
    # Check that each figure follows its own pair of nodes
    data = nodes()
    data["vcas"] = data["vcas"] + 0.3
    data["xa"] = data["xa"] + 0.1
    peaks = {name: value for name, (value, _) in stress.peaks(data, 0.0, data["time"][-1]).items()}
    assert peaks == pytest.approx({"hv_vds": 2.0, "hv_vdg": 1.5, "hv_vgs": 1.1, "lv_vgs": 1.9, "lv_vgd": 1.7,
                                   "lv_vds": 0.8}, abs=1e-6)


def test_hv_vgs_sign():
    # Check hv VGS as the cascode gate over its source, with the source swinging about 0.5 V
    data = nodes()
    phase = 2 * np.pi * FREQUENCY * data["time"]
    data["xa"] = 0.5 + 0.4 * np.sin(phase)
    data["xb"] = np.full(phase.size, 0.5)
    vgs = stress.terminal_voltages(data, "a")["hv_vgs"]
    assert vgs.min() == pytest.approx(0.6, abs=1e-6)
    assert vgs.max() == pytest.approx(1.4, abs=1e-6)
    assert vgs[np.argmax(data["xa"])] == pytest.approx(0.6, abs=1e-6)
    assert stress.peaks(data, 0.0, data["time"][-1])["hv_vgs"] == pytest.approx((1.4, "a"), abs=1e-6)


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


@pytest.mark.parametrize("scale_b, offset_b, high, low", [(0.8, -0.3, (1.9, "a"), (-1.02, "b")),
                                                          (1.25, 0.3, (2.675, "b"), (-0.9, "a"))])
def test_gate_swing(scale_b, offset_b, high, low):
    # Check the gate peaks 1.9 scale and -0.9 scale, with half B shifted so that each comes from its own half
    print(f"gate swing with half B at scale {scale_b} and shifted by {offset_b} V")
    data = nodes(1.0, scale_b)
    data["gb"] = data["gb"] + offset_b
    measured = stress.gate_swing(data, 0.0, data["time"][-1])
    assert [half for _, half in measured] == [high[1], low[1]]
    assert [volts for volts, _ in measured] == pytest.approx([high[0], low[0]], abs=1e-6)


def test_broken_input():
    data = nodes()
    del data["vcas"]
    with pytest.raises(ValueError, match="no column vcas"):
        stress.peaks(data, 0.0, 1e-9)
    with pytest.raises(ValueError, match="no samples"):
        stress.peaks(nodes(), 1.0, 2.0)
    data = nodes()
    del data["gb"]
    with pytest.raises(ValueError, match="no column gb"):
        stress.gate_swing(data, 0.0, 1e-9)
