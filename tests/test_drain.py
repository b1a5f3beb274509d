# Drain current figure tests

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from abeam import drain  # noqa: E402

FREQUENCY = 1.9e9
IDLE = 9e-3
SWING = 60e-3
SECOND = 20e-3
TRAP = 30e-3


def branches(scale_a=1.0, scale_b=1.0, periods=6, seed=2):
    """Inductor branch currents in ngspice's sense for known drain currents, on a jittered grid.

    Half A draws IDLE + SWING sin + SECOND cos(2wt), times its scale, and half B the same
    with the fundamental reversed. Each trap carries TRAP sin(2wt), which the drain current
    does not contain.
    """
    rng = np.random.default_rng(seed)
    period = 1 / FREQUENCY
    time = np.cumsum(rng.uniform(period / 90, period / 50, int(periods * 80)))
    time = time[time < periods * period]
    phase = 2 * np.pi * FREQUENCY * time
    drains = {"a": scale_a * (IDLE + SWING * np.sin(phase) + SECOND * np.cos(2 * phase)),
              "b": scale_b * (IDLE - SWING * np.sin(phase) + SECOND * np.cos(2 * phase))}
    trap = TRAP * np.sin(2 * phase)
    return {
        "time": time,
        "ipa": -drains["a"] - trap,
        "ipb": drains["b"] + trap,
        "itrapa": trap,
        "itrapb": trap,
        "ivddpa": drains["a"] + drains["b"],
    }


def test_known_currents():
    # Check peak, mean and rms of one half and of the sum against their closed forms
    data = branches()
    values, worse = drain.figures(data, 1 / FREQUENCY, 4, FREQUENCY)
    print(values)
    half_peak = np.max(np.abs(IDLE + SWING * np.sin(np.linspace(0, 2 * np.pi, 100001))
                              + SECOND * np.cos(2 * np.linspace(0, 2 * np.pi, 100001))))
    assert values["id_half_peak_ma"] == pytest.approx(1e3 * half_peak, rel=1e-3)
    assert values["id_half_mean_ma"] == pytest.approx(1e3 * IDLE, rel=1e-4)
    assert values["id_half_rms_ma"] == pytest.approx(1e3 * np.sqrt(IDLE ** 2 + SWING ** 2 / 2 + SECOND ** 2 / 2),
                                                     rel=1e-4)
    assert values["id_sum_peak_ma"] == pytest.approx(1e3 * (2 * IDLE + 2 * SECOND), rel=1e-3)
    assert values["id_sum_mean_ma"] == pytest.approx(1e3 * 2 * IDLE, rel=1e-4)
    assert values["id_sum_rms_ma"] == pytest.approx(1e3 * np.sqrt(4 * IDLE ** 2 + 2 * SECOND ** 2), rel=1e-4)
    assert set(worse) == {"id_half_peak_ma", "id_half_mean_ma", "id_half_rms_ma"}


@pytest.mark.parametrize("scale_a, scale_b", [(1.0, 1.5), (1.5, 1.0)])
def test_worse_half(scale_a, scale_b):
    # Check that the larger half is picked in either order
    print(f"drain currents with half A at {scale_a} and half B at {scale_b}")
    values, worse = drain.figures(branches(scale_a, scale_b), 1 / FREQUENCY, 4, FREQUENCY)
    larger = "a" if scale_a > scale_b else "b"
    assert set(worse.values()) == {larger}
    assert values["id_half_mean_ma"] == pytest.approx(1e3 * 1.5 * IDLE, rel=1e-4)
    assert values["id_sum_mean_ma"] == pytest.approx(1e3 * 2.5 * IDLE, rel=1e-4)


def test_trap_sign():
    # Check that a trap current of the wrong sense moves the figures
    data = branches()
    data["itrapa"] = -data["itrapa"]
    values, _ = drain.figures(data, 1 / FREQUENCY, 4, FREQUENCY)
    assert values["id_sum_rms_ma"] == pytest.approx(1e3 * np.sqrt(4 * IDLE ** 2 + 2 * SECOND ** 2 + 2 * TRAP ** 2),
                                                    rel=1e-4)


@pytest.mark.parametrize("column", ["ipa", "ipb"])
def test_supply_mismatch(column):
    # Check that a primary current of the wrong sense fails against the supply
    data = branches()
    data[column] = -data[column]
    with pytest.raises(ValueError, match="VDDPA supply"):
        drain.figures(data, 1 / FREQUENCY, 4, FREQUENCY)


def test_broken_input():
    data = branches()
    del data["itrapb"]
    with pytest.raises(ValueError, match="no column itrapb"):
        drain.figures(data, 1 / FREQUENCY, 4, FREQUENCY)
    with pytest.raises(ValueError, match="outside the sweep"):
        drain.figures(branches(periods=3), 1 / FREQUENCY, 4, FREQUENCY)
