# Power sweep figure tests

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

# Put the work tree on the path, so plain pytest finds the abeam package too
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from abeam import power  # noqa: E402
from abeam.wrdata import WrdataError, write_wrdata  # noqa: E402

VSUP = 1.5
IVDD = 2e-3


def amp_for(drive_dbm):
    # Open-circuit amplitude that makes Pavs = amp^2 / 400 equal to the drive
    return np.sqrt(8 * power.Z0 * 1e-3 * 10 ** (np.asarray(drive_dbm) / 10))


def staircase(frequency, amps, out_amps, pa_currents, periods=8, seed=1):
    """A wrdata table of sine steps on a jittered time grid.

    Within each step the output settles at half its amplitude for the first
    3.5 periods, so a window that slips by one period reads low.
    """
    rng = np.random.default_rng(seed)
    period, length = 1 / frequency, periods / frequency
    omega = 2 * np.pi * frequency
    columns = {name: [] for name in power.COLUMNS}
    for index, (amp, out_amp, current) in enumerate(zip(amps, out_amps, pa_currents)):
        start = index * length

        # Draw samples from the edge to the end of the step
        times = [start + 1e-12] if index else [0.0]
        while times[-1] < start + length:
            times.append(times[-1] + rng.uniform(period / 40, period / 15))
        times = [time for time in times[:-1] if time < start + length - period / 100] + [start + length]
        time = np.array(times)
        levels = np.full(time.size, amp)

        # Add the edge sample that a PWL source leaves halfway up
        if index:
            time = np.concatenate(([start + 0.5e-12], time))
            levels = np.concatenate(([(amps[index - 1] + amp) / 2], levels))

        envelope = np.where(time - start >= 3.5 * period, out_amp, 0.5 * out_amp)
        vout = envelope * np.sin(omega * time + 0.4) + 0.2 * out_amp * np.sin(3 * omega * time + 0.3) + 0.05
        columns["time"].append(time)
        columns["amp"].append(levels)
        columns["vout"].append(vout)
        columns["ivddpa"].append(current * (1 + 0.3 * np.cos(2 * omega * time)))
        columns["ivdd"].append(np.full(time.size, IVDD))
        columns["vsup"].append(np.full(time.size, VSUP))
    return {name: np.concatenate(parts) for name, parts in columns.items()}


def knee_sweep(frequency, gain_ss=12.0, slope=0.4, pae_offset=12.0):
    """Gain flat to 0 dBm of drive, then falling 0.4 dB for each dB, PAE = 2% per dB above -12 dBm."""
    drive = np.arange(-10.0, 10.1, 2.0)
    gain = gain_ss - slope * np.maximum(drive, 0)
    pout = 1e-3 * 10 ** ((drive + gain) / 10)
    pavs = 1e-3 * 10 ** (drive / 10)
    currents = (pout - pavs) / (0.02 * (drive + pae_offset) * VSUP) - IVDD
    return staircase(frequency, amp_for(drive), np.sqrt(2 * power.Z0 * pout), currents)


def test_tags():
    assert power.frequency_from_tag("1g75") == pytest.approx(1.75e9)
    assert power.frequency_from_tag("1g9") == pytest.approx(1.9e9)
    assert power.frequency_from_tag("2g1") == pytest.approx(2.1e9)
    assert power.frequency_from_tag("1g4") == pytest.approx(1.4e9)
    for tag in ("1.9g", "19", "g9", "1g9x"):
        with pytest.raises(ValueError):
            power.frequency_from_tag(tag)


def test_fundamental_on_uneven_grid():
    # Check a 0.7 V sine at 1.9 GHz with third harmonic and offset over 4 periods
    frequency = 1.9e9
    rng = np.random.default_rng(3)
    time = np.cumsum(rng.uniform(1 / frequency / 40, 1 / frequency / 12, 400))
    values = 0.7 * np.cos(2 * np.pi * frequency * time - 1.0) + 0.3 * np.sin(6 * np.pi * frequency * time) + 0.1
    start = time[-1] - 4 / frequency
    amplitude = power.fundamental(time, values, start, 4, frequency)
    assert abs(amplitude) == pytest.approx(0.7, rel=2e-4)
    assert np.angle(amplitude * np.exp(-2j * np.pi * frequency * start)) == pytest.approx(-1.0, abs=1e-3)


def test_step_powers():
    # Check Pout = 1 V^2 / 100, Pavs = 2 V^2 / 400 and Pdc = 1.5 V (10 mA + 2 mA) of one step
    frequency = 1.9e9
    data = staircase(frequency, [0.5, 2.0, 1.0], [0.4, 1.0, 0.8], [5e-3, 10e-3, 8e-3])
    steps = power.measure_steps(data, frequency)
    assert [step.amp for step in steps] == [0.5, 1.0, 2.0]
    strong = steps[2]
    print(f"strong step: Pout {strong.pout_w * 1e3:.5f} mW, Pdc {strong.pdc_w * 1e3:.5f} mW")
    assert strong.pout_w == pytest.approx(10e-3, rel=5e-4)
    assert strong.pavs_w == pytest.approx(10e-3, rel=1e-12)
    assert strong.pdc_w == pytest.approx(VSUP * 12e-3, rel=1e-4)
    assert strong.gain_db == pytest.approx(0, abs=2e-3)
    assert steps[0].gain_db == pytest.approx(20 * np.log10(2 * 0.4 / 0.5), abs=2e-3)
    assert steps[1].pae == pytest.approx((0.64e-2 - 2.5e-3) / (VSUP * 10e-3), rel=1e-3)

    # Check the window ends at the last sample of its step
    length = 8 / frequency
    assert [step.stop for step in steps] == pytest.approx([length, 3 * length, 2 * length])
    assert strong.stop - strong.start == pytest.approx(4 / frequency)


def test_window_length_parameter():
    # Check that two periods still avoid the settling half of the step
    frequency = 1.75e9
    data = staircase(frequency, [0.5, 1.0], [0.4, 0.6], [5e-3, 6e-3])
    steps = power.measure_steps(data, frequency, periods=2)
    assert steps[1].pout_w == pytest.approx(0.36 / 100, rel=5e-4)
    with pytest.raises(ValueError, match="fewer than 5 plus 4"):
        power.measure_steps(data, frequency, periods=5, settle_periods=4)


def test_knee_compression():
    # Check 1 dB at 2.5 dBm of drive and 3 dB at 7.5 dBm, so 13.5 and 16.5 dBm out
    frequency = 1.9e9
    figures = power.figures(power.measure_steps(knee_sweep(frequency), frequency))
    print(figures)
    assert figures["gain_ss_db"] == pytest.approx(12.0, abs=0.005)
    assert figures["op1db_dbm"] == pytest.approx(13.5, abs=0.01)
    assert figures["psat_dbm"] == pytest.approx(16.5, abs=0.01)
    assert figures["pae_sat_pct"] == pytest.approx(39.0, abs=0.05)
    assert figures["pout_max_dbm"] == pytest.approx(10 + 12 - 4, abs=0.01)
    assert figures["pae_max_pct"] == pytest.approx(44.0, abs=0.05)


def test_tanh_compression():
    # Check an envelope Vsat tanh(g a / Vsat) on 0.25 dB steps against its exact 1 and 3 dB points
    frequency, gain, saturation = 1.9e9, 4.0, 1.2
    drive = np.arange(-20.0, 12.0, 0.25)
    amps = amp_for(drive)
    out_amps = saturation * np.tanh(gain * amps / (2 * saturation))
    data = staircase(frequency, amps, out_amps, np.full(drive.size, 20e-3))
    figures = power.figures(power.measure_steps(data, frequency))

    def compression(x):
        return 20 * np.log10(np.tanh(x) / x)

    reference = compression(gain * amps[0] / (2 * saturation))
    for name, drop in (("op1db_dbm", 1.0), ("psat_dbm", 3.0)):
        x = brentq(lambda x: compression(x) - reference + drop, 1e-3, 10)
        amp = 2 * saturation * x / gain
        expected = 10 * np.log10(saturation ** 2 * np.tanh(x) ** 2 / (2 * power.Z0) / 1e-3)
        print(f"{name}: {figures[name]:.4f} dBm, exact {expected:.4f} dBm at {amp:.4f} V")
        assert figures[name] == pytest.approx(expected, abs=0.02)
    assert figures["gain_ss_db"] == pytest.approx(20 * np.log10(gain) + reference, abs=0.005)


def test_never_compressed():
    frequency = 1.9e9
    data = knee_sweep(frequency, slope=0.2)
    steps = power.measure_steps(data, frequency)
    assert power.compression_point(steps, 1.0)[0] == pytest.approx(5 + 11, abs=0.01)
    with pytest.raises(ValueError, match="never falls 3 dB"):
        power.figures(steps)


def test_short_or_broken_sweeps():
    frequency = 1.9e9
    with pytest.raises(ValueError, match="lasts 5 periods"):
        power.measure_steps(staircase(frequency, [0.5, 1.0], [0.4, 0.6], [5e-3, 6e-3], periods=5), frequency)
    with pytest.raises(ValueError, match="1 drive steps"):
        power.measure_steps(staircase(frequency, [0.5], [0.4], [5e-3]), frequency)
    with pytest.raises(ValueError, match="share one amplitude"):
        power.measure_steps(staircase(frequency, [0.5, 1.0, 0.5], [0.4, 0.6, 0.4], [5e-3] * 3), frequency)
    with pytest.raises(ValueError, match="no DC power"):
        power.measure_steps(staircase(frequency, [0.5, 1.0], [0.4, 0.6], [-5e-3, 6e-3]), frequency)
    data = staircase(frequency, [0.5, 1.0], [0.4, 0.6], [5e-3, 6e-3])
    data["time"][10] = data["time"][9]
    with pytest.raises(ValueError, match="rise strictly"):
        power.measure_steps(data, frequency)


def test_file_errors(tmp_path):
    data = knee_sweep(1.9e9)
    del data["ivdd"]
    write_wrdata(tmp_path / "power_1g9.txt", data)
    with pytest.raises(WrdataError, match="no column ivdd"):
        power.measure_file(tmp_path / "power_1g9.txt", 1.9e9)
    with pytest.raises(WrdataError, match="cannot read"):
        power.measure_file(tmp_path / "power_2g1.txt", 2.1e9)


def run_post(folder, *tags):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "power_post.py"), *tags], capture_output=True, text=True,
                          timeout=300, env=os.environ | {"SIGNOFF_DIR": str(folder)})
    print(done.stdout + done.stderr)
    values = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done.returncode, values, done.stderr


@pytest.mark.parametrize("weakest", ["1g4", "2g1"])
def test_post_script(tmp_path, weakest):
    # Give every tag its own gain so that psat moves with it, the weakest 2 dB down
    print(f"running power_post with {weakest} weakest")
    tags = ["1g4", "1g75", "1g9", "2g1"]
    gains = {"1g4": 11.0, "1g75": 12.5, "1g9": 12.0, "2g1": 11.5}
    gains[weakest] = 10.0
    for tag in tags:
        write_wrdata(tmp_path / f"power_{tag}.txt", knee_sweep(power.frequency_from_tag(tag), gain_ss=gains[tag]))
    code, values, _ = run_post(tmp_path, *tags)
    assert code == 0
    for tag in tags:
        assert values[f"gain_ss_{tag}_db"] == pytest.approx(gains[tag], abs=0.01)
        assert values[f"op1db_{tag}_dbm"] == pytest.approx(gains[tag] + 1.5, abs=0.02)
        assert values[f"psat_{tag}_dbm"] == pytest.approx(gains[tag] + 4.5, abs=0.02)
        assert values[f"pae_sat_{tag}_pct"] == pytest.approx(39.0, abs=0.1)
    assert values["op1db_dbm"] == pytest.approx(13.5, abs=0.02)
    assert values["psat_dbm"] == pytest.approx(16.5, abs=0.02)
    assert values["pae_sat_pct"] == pytest.approx(39.0, abs=0.1)
    assert values["psat_band_dbm"] == pytest.approx(14.5, abs=0.02)


def test_post_script_one_tag(tmp_path):
    write_wrdata(tmp_path / "power_1g9.txt", knee_sweep(1.9e9))
    code, values, _ = run_post(tmp_path, "1g9")
    assert code == 0
    assert set(values) == {"op1db_1g9_dbm", "psat_1g9_dbm", "pae_sat_1g9_pct", "gain_ss_1g9_db",
                           "op1db_dbm", "psat_dbm", "pae_sat_pct", "psat_band_dbm"}
    assert values["psat_band_dbm"] == pytest.approx(16.5, abs=0.02)


def test_post_script_fails(tmp_path):
    print("running power_post on missing, uncompressed and unlisted sweeps")
    write_wrdata(tmp_path / "power_1g9.txt", knee_sweep(1.9e9))
    code, values, message = run_post(tmp_path, "1g9", "2g1")
    assert code != 0 and not values and "power_2g1.txt" in message

    write_wrdata(tmp_path / "power_2g1.txt", knee_sweep(2.1e9, slope=0.2))
    code, values, message = run_post(tmp_path, "1g9", "2g1")
    assert code != 0 and not values and "never falls 3 dB" in message

    code, values, message = run_post(tmp_path, "2g1")
    assert code != 0 and not values and "1g9" in message

    (tmp_path / "power_1g9.txt").write_text((ROOT / "tests" / "cases" / "wrdata_short_row.txt").read_text())
    code, values, _ = run_post(tmp_path, "1g9")
    assert code != 0 and not values


def test_post_script_combined(tmp_path):
    # Join two sweeps in one file, the weaker one first, and a third frequency missing
    print("running power_post on one combined file")
    parts = []
    offset = 0.0
    for frequency, gain in ((1.4e9, 10.0), (1.9e9, 12.0)):
        data = knee_sweep(frequency, gain_ss=gain)
        data["time"] = data["time"] + offset
        data["freq"] = np.full(data["time"].size, frequency / 1e9)
        offset = data["time"][-1] + 1e-12
        parts.append(data)
    joined = {name: np.concatenate([part[name] for part in parts]) for name in parts[0]}
    write_wrdata(tmp_path / "power.txt", joined)
    code, values, _ = run_post(tmp_path, "--combined", "power.txt", "1g4", "1g9")
    assert code == 0
    assert values["psat_1g4_dbm"] == pytest.approx(14.5, abs=0.02)
    assert values["psat_dbm"] == pytest.approx(16.5, abs=0.02)
    assert values["psat_band_dbm"] == pytest.approx(14.5, abs=0.02)

    code, values, message = run_post(tmp_path, "--combined", "power.txt", "1g4", "1g9", "2g1")
    assert code != 0 and not values and "2.1 GHz" in message
