# S-parameter figure tests

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

# Put the work tree on the path, so plain pytest finds the abeam package too
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from abeam import sparams  # noqa: E402
from abeam.wrdata import write_wrdata  # noqa: E402

SWEEP = np.linspace(0.1e9, 6e9, 591)


def columns(frequency, s11, s21, s12, s22):
    data = {"frequency": frequency}
    for name, value in (("s11", s11), ("s21", s21), ("s12", s12), ("s22", s22)):
        value = np.broadcast_to(np.asarray(value, dtype=complex), frequency.shape)
        data[name + "r"], data[name + "i"] = value.real.copy(), value.imag.copy()
    return data


def measure(*parts):
    return sparams.figures(sparams.network_from_columns(columns(*parts)))


def run_post(*arguments, env=None):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "sparam_post.py"), *map(str, arguments)],
                          capture_output=True, text=True, timeout=120, env=env)
    print(done.stdout + done.stderr)
    values = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    return done.returncode, {name: float(value) for name, value in values.items()}, done.stderr


def test_attenuator():
    # Check a matched 6.02 dB pad, K = (1 + t^4) / (2 t^2) and B1 = 1 - t^4
    figures = measure(SWEEP, 0, 0.5, 0.5, 0)
    assert figures["s21_1g9_db"] == pytest.approx(-6.0206, abs=1e-4)
    assert figures["k_min"] == pytest.approx(2.125, abs=1e-9)
    assert figures["b1_min"] == pytest.approx(0.9375, abs=1e-9)
    assert figures["s21_drop_db"] == pytest.approx(0, abs=1e-9)


def test_series_resistor():
    # Check 50 ohm in series between 50 ohm ports, S11 = 1/3 and S21 = 2/3
    resistance = 50.0
    reflection = resistance / (resistance + 2 * sparams.Z0)
    figures = measure(SWEEP, reflection, 1 - reflection, 1 - reflection, reflection)
    assert figures["k_min"] == pytest.approx(1.0, abs=1e-9)
    assert figures["b1_min"] == pytest.approx(8 / 9, abs=1e-9)
    assert figures["s21_1g9_db"] == pytest.approx(20 * np.log10(2 / 3), abs=1e-6)
    assert figures["s11_max_db"] == pytest.approx(20 * np.log10(1 / 3), abs=1e-6)


def test_unilateral_parts_in_place():
    # Check S11 0.5, S21 2, S12 0.1, S22 0.2, so K = 0.72 / 0.4 and B1 = 1.2 (0.78 with the ports swapped)
    figures = measure(SWEEP, 0.5, 2.0, 0.1, 0.2)
    assert figures["s21_1g9_db"] == pytest.approx(6.0206, abs=1e-4)
    assert figures["s21_peak_db"] == pytest.approx(6.0206, abs=1e-4)
    assert figures["s11_max_db"] == pytest.approx(-6.0206, abs=1e-4)
    assert figures["s22_max_db"] == pytest.approx(-13.9794, abs=1e-4)
    assert figures["k_min"] == pytest.approx(1.8, abs=1e-9)
    assert figures["b1_min"] == pytest.approx(1.2, abs=1e-9)


def knotted(frequency, knots):
    return np.interp(frequency, [f for f, _ in knots], [level for _, level in knots])


@pytest.mark.parametrize("low_edge, high_edge", [(12.0, 13.0), (13.0, 12.0)])
def test_band_drop(low_edge, high_edge):
    # Check a gain curve that is linear in dB between knots lying on the sweep
    frequency = np.linspace(0.1e9, 6e9, 591)
    knots = [(0.1e9, 0), (1.0e9, 6), (1.4e9, low_edge), (1.8e9, 15), (2.1e9, high_edge), (2.3e9, 8), (6e9, 0)]
    gain = 10 ** (knotted(frequency, knots) / 20)
    figures = measure(frequency, 0.1, gain, 0.01, 0.1)
    assert figures["s21_peak_db"] == pytest.approx(15, abs=1e-9)
    assert figures["f_peak_ghz"] == pytest.approx(1.8, abs=1e-9)
    assert figures["s21_drop_db"] == pytest.approx(3, abs=1e-9)
    assert figures["s21_wide_drop_db"] == pytest.approx(9, abs=1e-9)
    assert figures["s21_1g9_db"] == pytest.approx(15 - (15 - high_edge) / 3, abs=1e-9)


def test_band_edges_between_points():
    # Check a V-shaped gain on a 30 MHz grid that misses 1.4 and 2.1 GHz
    frequency = 0.1e9 + 0.03e9 * np.arange(198)
    gain_db = 20 - 4 * np.abs(frequency - 1.75e9) / 1e9
    figures = measure(frequency, 0, 10 ** (gain_db / 20), 0.01, 0)
    assert figures["s21_peak_db"] == pytest.approx(20, abs=1e-9)
    assert figures["s21_drop_db"] == pytest.approx(1.4, abs=1e-9)
    assert figures["s21_wide_drop_db"] == pytest.approx(3.0, abs=1e-9)
    assert figures["s21_1g9_db"] == pytest.approx(19.4, abs=1e-9)


@pytest.mark.parametrize("worst", [0.5e9, 5.5e9])
def test_stability_worst_in_range(worst):
    # Check a pad whose loss dips to a = 0.8 inside the range and reaches 0.95 outside it
    frequency = np.concatenate(([0.05e9], SWEEP, [6.5e9]))
    through = 0.5 + 0.3 * np.exp(-((frequency - worst) / 0.3e9) ** 2)
    through[[0, -1]] = 0.95
    figures = measure(frequency, 0, through, through, 0)
    assert figures["k_min"] == pytest.approx((1 + 0.8 ** 4) / (2 * 0.8 ** 2), abs=1e-9)
    assert figures["b1_min"] == pytest.approx(1 - 0.8 ** 4, abs=1e-9)


def test_k_below_one():
    # Check an active two-port with K = 0.6 / 1.0 and B1 = 0.6
    figures = measure(SWEEP, 0.6, 5.0, 0.1, 0.6)
    determinant = 0.36 - 0.5
    assert figures["k_min"] == pytest.approx((1 - 0.72 + determinant ** 2) / 1.0, abs=1e-9)
    assert figures["b1_min"] == pytest.approx(1 - determinant ** 2, abs=1e-9)


@pytest.mark.parametrize("start, stop", [(0.2e9, 6e9), (0.1e9, 5e9), (1.5e9, 2.0e9)])
def test_sweep_too_short(start, stop):
    with pytest.raises(ValueError, match="does not cover|does not reach"):
        measure(np.linspace(start, stop, 50), 0, 0.5, 0.5, 0)


def test_unordered_or_dead_sweep():
    with pytest.raises(ValueError, match="rise strictly"):
        measure(SWEEP[::-1].copy(), 0, 0.5, 0.5, 0)
    with pytest.raises(ValueError, match="not finite"):
        measure(SWEEP, 0, 0.0, 0.5, 0)


def test_post_script(tmp_path):
    print("running sparam_post on a synthetic sweep")
    write_wrdata(tmp_path / "sparams.txt", columns(SWEEP, 0.5, 2.0 + 0.1j, 0.1, 0.2j))
    code, values, _ = run_post(tmp_path)
    assert code == 0
    assert list(values) == ["s21_1g9_db", "s21_peak_db", "f_peak_ghz", "s21_drop_db", "s21_wide_drop_db",
                            "s11_max_db", "s22_max_db", "k_min", "b1_min"]
    assert values["s21_1g9_db"] == pytest.approx(20 * np.log10(abs(2.0 + 0.1j)), abs=1e-4)
    assert values["s22_max_db"] == pytest.approx(-13.9794, abs=1e-4)

    # Check the Touchstone file keeps S21 and S12 apart
    network = skrf.Network(str(tmp_path / "abeam_drive.s2p"))
    assert np.allclose(network.f, SWEEP)
    assert np.allclose(network.s[:, 1, 0], 2.0 + 0.1j)
    assert np.allclose(network.s[:, 0, 1], 0.1)
    assert np.allclose(network.s[:, 1, 1], 0.2j)
    assert np.allclose(network.z0, 50)


def test_post_script_from_environment(tmp_path):
    write_wrdata(tmp_path / "sparams.txt", columns(SWEEP, 0, 0.5, 0.5, 0))
    code, values, _ = run_post(env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert code == 0
    assert values["k_min"] == pytest.approx(2.125, abs=1e-5)


def test_post_script_fails(tmp_path):
    print("running sparam_post on missing and garbled sweeps")
    code, values, message = run_post(tmp_path)
    assert code != 0 and not values and "cannot read" in message

    data = columns(SWEEP, 0, 0.5, 0.5, 0)
    del data["s12i"]
    write_wrdata(tmp_path / "sparams.txt", data)
    code, values, message = run_post(tmp_path)
    assert code != 0 and not values and "no column s12i" in message

    text = (ROOT / "tests" / "cases" / "wrdata_text_field.txt").read_text()
    (tmp_path / "sparams.txt").write_text(text)
    code, values, _ = run_post(tmp_path)
    assert code != 0 and not values

    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    code, values, message = run_post(env=environment)
    assert code != 0 and "SIGNOFF_DIR" in message
