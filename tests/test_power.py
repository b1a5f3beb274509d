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


def bump_gain(drive, gain_ss, expansion, curvature):
    # Flat to -4 dBm, rising by expansion up to 0 dBm, then falling with the square of the drive
    return (gain_ss + expansion * np.clip((drive + 4) / 4, 0, 1)
            - curvature * np.maximum(drive, 0) ** 2)


def bump_sweep(frequency, gain_ss=12.0, expansion=1.0, curvature=0.05):
    """Gain of bump_gain on the steps of knee_sweep, PAE 30 % at every step."""
    drive = np.arange(-10.0, 10.1, 2.0)
    pout = 1e-3 * 10 ** ((drive + bump_gain(drive, gain_ss, expansion, curvature)) / 10)
    pavs = 1e-3 * 10 ** (drive / 10)
    currents = (pout - pavs) / (0.3 * VSUP) - IVDD
    return staircase(frequency, amp_for(drive), np.sqrt(2 * power.Z0 * pout), currents)


def drive_3db(expansion, curvature):
    # Interpolate the step gains of bump_gain linearly between the steps around 3 dB down
    drive = np.arange(-10.0, 10.1, 2.0)
    drop = bump_gain(drive, 0.0, expansion, curvature)
    index = int(np.flatnonzero(drop <= -3)[0])
    return float(drive[index - 1] + 2 * (drop[index - 1] + 3) / (drop[index - 1] - drop[index]))


def device_columns(data, frequency, scale=1.0, swing=40e-3, trap=25e-3):
    """Add node voltages and inductor currents that follow the drive, with known peaks at the top step.

    The swings grow with the drive amplitude and reach their full size at the top step. There the
    terminal peaks are hv VDS 0.8 + 1.2 scale, hv VDG 1.2 scale, lv VGS 0.5 + 1.4 scale,
    lv VGD 0.2 + 1.4 scale (negative side) and lv VDS 0.7 V in half A, and a tenth less swing in half B.
    Each half draws half the VDDPA current plus swing sin(wt), in antiphase.
    """
    time, amp = data["time"], data["amp"]
    size = amp / np.max(amp)
    phase = 2 * np.pi * frequency * time
    clipped = np.clip(1.5 * np.sin(phase), -1, 1)
    data["vcas"] = np.full(time.size, 1.5)
    for half, share, sign in (("a", 1.0, 1.0), ("b", 0.9, -1.0)):
        data["d" + half] = 1.5 + 1.2 * scale * share * sign * size * clipped
        data["x" + half] = np.full(time.size, 0.7)
        data["g" + half] = 0.5 - 1.4 * scale * share * sign * size * clipped
    fundamental = swing * size * np.sin(phase)
    trap_current = trap * size * np.sin(2 * phase)
    data["ipa"] = -(data["ivddpa"] / 2 + fundamental) - trap_current
    data["ipb"] = data["ivddpa"] / 2 - fundamental + trap_current
    data["itrapa"] = trap_current
    data["itrapb"] = trap_current
    return data


def s21_table(values):
    """An AC table on the bench's grid, 1.4 to 2.1 GHz in 50 MHz steps, with S21 from {tag: dB}."""
    frequency = np.linspace(1.4e9, 2.1e9, 15)
    s21 = np.full(frequency.size, 30.0)
    for tag, value in values.items():
        s21[np.argmin(np.abs(frequency - power.frequency_from_tag(tag)))] = value
    return {"frequency": frequency, "s21db": s21}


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


def test_step_powers_without_supply():
    # Check that the output figures stand without the supply columns, and that Pdc and PAE are NaN
    frequency = 1.9e9
    data = staircase(frequency, [0.5, 2.0, 1.0], [0.4, 1.0, 0.8], [5e-3, 10e-3, 8e-3])
    bare = {name: data[name] for name in ("time", "amp", "vout")}
    steps = power.measure_steps(bare, frequency, supply=False)
    assert [step.pout_w for step in steps] == pytest.approx([0.16e-2, 0.64e-2, 1e-2], rel=5e-4)
    assert all(np.isnan(step.pdc_w) and np.isnan(step.pae) for step in steps)
    with pytest.raises(KeyError):
        power.measure_steps(bare, frequency)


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


def test_expansion_and_3db_drive():
    # Check 1 dB of expansion at 0 dBm and 3 dB of compression at 8.889 dBm of drive,
    # interpolated between 8 dBm (2.2 dB down) and 10 dBm (4 dB down)
    frequency = 1.9e9
    steps = power.measure_steps(bump_sweep(frequency), frequency)
    figures = power.figures(steps)
    print(figures)
    assert figures["gain_ss_db"] == pytest.approx(12.0, abs=0.005)
    assert figures["gain_expansion_db"] == pytest.approx(1.0, abs=0.005)
    assert figures["drive_3db_dbm"] == pytest.approx(8 + 2 * 0.8 / 1.8, abs=0.01)
    assert figures["psat_dbm"] == pytest.approx(figures["drive_3db_dbm"] + 9.0, abs=0.01)
    assert drive_3db(1.0, 0.05) == pytest.approx(8 + 2 * 0.8 / 1.8, abs=1e-9)

    # Check that the drive comes from the same crossing as Pout and PAE
    pout, pae, drive = power.compression_point(steps, 3.0, available=True)
    assert (pout, pae) == power.compression_point(steps, 3.0)
    assert drive == figures["drive_3db_dbm"]
    assert 100 * pae == pytest.approx(30.0, abs=0.05)


def test_expansion_never_negative():
    # Check a sweep that only compresses, its highest gain being its small-signal step
    frequency = 1.9e9
    figures = power.figures(power.measure_steps(bump_sweep(frequency, expansion=0.0), frequency))
    assert 0.0 <= figures["gain_expansion_db"] < 0.005
    assert figures["drive_3db_dbm"] == pytest.approx(drive_3db(0.0, 0.05), abs=0.01)


def test_expanded_never_compressed():
    # Check that 2 dB of expansion with a slow fall never reaches 3 dB down by 10 dBm
    frequency = 1.9e9
    steps = power.measure_steps(bump_sweep(frequency, expansion=2.0, curvature=0.045), frequency)
    assert power.compression_point(steps, 1.0)[0] > 0
    with pytest.raises(ValueError, match="never falls 3 dB"):
        power.compression_point(steps, 3.0, available=True)
    with pytest.raises(ValueError, match="never falls 3 dB"):
        power.figures(steps)


@pytest.mark.parametrize("order", [("1g4", "1g75", "2g1"), ("2g1", "1g75", "1g4")])
def test_band_figures(order):
    # Give the first tag the most expansion and the earliest 3 dB drive and the last the latest
    # The middle tag has the highest Psat and the first the lowest.
    print(f"band figures over {order}")
    results = {
        order[0]: {"gain_expansion_db": 2.5, "drive_3db_dbm": 6.0, "psat_dbm": 15.2},
        order[1]: {"gain_expansion_db": 0.5, "drive_3db_dbm": 7.5, "psat_dbm": 16.0},
        order[2]: {"gain_expansion_db": 1.5, "drive_3db_dbm": 9.5, "psat_dbm": 15.9},
    }
    for tags in (order, order[::-1]):
        values, worst = power.band_figures({tag: results[tag] for tag in tags}, 12.0)
        assert values == pytest.approx({"gain_expansion_db": 2.5, "drive_3db_max_dbm": 9.5, "drive_3db_min_dbm": 6.0,
                                        "drive_3db_spread_db": 3.5, "overdrive_db": 6.0, "psat_flatness_db": 0.8})
        assert worst == {"gain_expansion_db": order[0], "drive_3db_max_dbm": order[2],
                         "drive_3db_min_dbm": order[0], "overdrive_db": order[0], "psat_highest": order[1],
                         "psat_lowest": order[0]}
    with pytest.raises(ValueError, match="no sweeps"):
        power.band_figures({}, 12.0)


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


def test_s21_lookup():
    table = s21_table({"1g75": 12.5, "2g1": 11.0})
    assert power.s21_at(table, 1.75e9) == 12.5
    assert power.s21_at(table, 2.1e9) == 11.0
    with pytest.raises(ValueError, match="no point at 1.92 GHz"):
        power.s21_at(table, 1.92e9)


def test_top_step_edges():
    # Check that the top step begins at its first sample and ends at the last one
    frequency = 1.9e9
    steps = power.measure_steps(knee_sweep(frequency), frequency)
    length = 8 / frequency
    assert steps[-1].begin == pytest.approx(10 * length + 1e-12, abs=1e-15)
    assert steps[-1].stop == pytest.approx(11 * length)
    assert steps[0].begin == 0.0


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
    return done.returncode, values, done.stdout + done.stderr


def write_run(folder, gains, scales=None, s21=None, shapes=None, **options):
    """Write one sweep file for each tag and the S21 table, as the bench leaves them.

    A tag in shapes gets a bump_sweep with its (expansion, curvature), every other tag a knee_sweep.
    """
    scales, shapes = scales or {}, shapes or {}
    for tag, gain in gains.items():
        frequency = power.frequency_from_tag(tag)
        if tag in shapes:
            sweep = bump_sweep(frequency, gain, *shapes[tag])
        else:
            sweep = knee_sweep(frequency, gain_ss=gain, **options)
        data = device_columns(sweep, frequency, scales.get(tag, 1.0))
        write_wrdata(folder / f"power_{tag}.txt", data)
    write_wrdata(folder / "power_s21.txt", s21_table(s21 if s21 is not None else gains))


@pytest.mark.parametrize("weakest", ["1g4", "2g1"])
def test_post_script(tmp_path, weakest):
    # Give every tag its own gain so that psat moves with it, the weakest 2 dB down and
    # under the most stress, and S21 furthest from the lowest step there
    print(f"running power_post with {weakest} weakest")
    tags = ["1g4", "1g75", "1g9", "2g1"]
    gains = {"1g4": 11.0, "1g75": 12.5, "1g9": 12.0, "2g1": 11.5}
    gains[weakest] = 10.0
    scales = {tag: 1.0 for tag in tags}
    scales[weakest] = 1.2
    s21 = {tag: gain - 0.05 for tag, gain in gains.items()}
    s21[weakest] = gains[weakest] + 0.15
    write_run(tmp_path, gains, scales, s21)
    code, values, _ = run_post(tmp_path, *tags)
    assert code == 0
    for tag in tags:
        assert values[f"gain_ss_{tag}_db"] == pytest.approx(gains[tag], abs=0.01)
        assert values[f"s21_{tag}_db"] == pytest.approx(s21[tag], abs=1e-4)
        assert values[f"op1db_{tag}_dbm"] == pytest.approx(gains[tag] + 1.5, abs=0.02)
        assert values[f"psat_{tag}_dbm"] == pytest.approx(gains[tag] + 4.5, abs=0.02)
        assert values[f"pae_sat_{tag}_pct"] == pytest.approx(39.0, abs=0.1)
        assert values[f"drive_3db_{tag}_dbm"] == pytest.approx(7.5, abs=0.02)
        assert 0.0 <= values[f"gain_expansion_{tag}_db"] < 0.005
    assert values["op1db_dbm"] == pytest.approx(13.5, abs=0.02)
    assert values["psat_dbm"] == pytest.approx(16.5, abs=0.02)
    assert values["pae_sat_pct"] == pytest.approx(39.0, abs=0.1)
    assert values["psat_band_dbm"] == pytest.approx(14.5, abs=0.02)
    assert values["gain_ss_error_db"] == pytest.approx(0.15, abs=0.01)
    assert values["drive_max_dbm"] == pytest.approx(10.0, abs=1e-4)

    # Check the stress of the weakest tag, which has the largest swing
    assert values["hv_vds_peak_v"] == pytest.approx(0.8 + 1.2 * 1.2, abs=1e-4)
    assert values["hv_vdg_peak_v"] == pytest.approx(1.2 * 1.2, abs=1e-4)
    assert values["hv_vgs_peak_v"] == pytest.approx(1.5 - 0.7, abs=1e-4)
    assert values["lv_vgs_peak_v"] == pytest.approx(0.5 + 1.4 * 1.2, abs=1e-4)
    assert values["lv_vgd_peak_v"] == pytest.approx(0.2 + 1.4 * 1.2, abs=1e-4)
    assert values["lv_vds_peak_v"] == pytest.approx(0.7, abs=1e-4)


def test_post_script_currents(tmp_path):
    # Check the drain currents at 1.9 GHz against the closed forms of the top step
    write_run(tmp_path, {"1g9": 12.0, "2g1": 11.0}, scales={"2g1": 1.3})
    code, values, _ = run_post(tmp_path, "1g9", "2g1")
    assert code == 0
    data = knee_sweep(1.9e9)
    supply = data["ivddpa"][-1] / (1 + 0.3 * np.cos(2 * 2 * np.pi * 1.9e9 * data["time"][-1]))
    phase = np.linspace(0, 2 * np.pi, 200001)
    half = supply / 2 * (1 + 0.3 * np.cos(2 * phase)) + 40e-3 * np.sin(phase)
    print(f"top step VDDPA current {1e3 * supply:.3f} mA")
    assert values["id_half_peak_ma"] == pytest.approx(1e3 * np.max(np.abs(half)), rel=1e-3)
    assert values["id_half_mean_ma"] == pytest.approx(1e3 * supply / 2, rel=1e-3)
    assert values["id_half_rms_ma"] == pytest.approx(1e3 * np.sqrt(np.mean(half ** 2)), rel=1e-3)
    assert values["id_sum_peak_ma"] == pytest.approx(1e3 * 1.3 * supply, rel=1e-3)
    assert values["id_sum_mean_ma"] == pytest.approx(1e3 * supply, rel=1e-3)
    assert values["id_sum_rms_ma"] == pytest.approx(1e3 * supply * np.sqrt(1 + 0.3 ** 2 / 2), rel=1e-3)


def test_post_script_one_tag(tmp_path):
    write_run(tmp_path, {"1g9": 12.0})
    code, values, _ = run_post(tmp_path, "1g9")
    assert code == 0
    assert set(values) == {"op1db_1g9_dbm", "psat_1g9_dbm", "pae_sat_1g9_pct", "gain_ss_1g9_db", "s21_1g9_db",
                           "op1db_dbm", "psat_dbm", "pae_sat_pct", "psat_band_dbm", "gain_ss_error_db",
                           "gain_expansion_1g9_db", "drive_3db_1g9_dbm", "gain_expansion_db", "drive_3db_max_dbm",
                           "drive_3db_min_dbm", "drive_3db_spread_db", "overdrive_db", "psat_flatness_db",
                           "drive_max_dbm", "hv_vds_peak_v", "hv_vdg_peak_v", "hv_vgs_peak_v", "lv_vgs_peak_v",
                           "lv_vgd_peak_v", "lv_vds_peak_v", "id_half_peak_ma", "id_half_mean_ma", "id_half_rms_ma", "id_sum_peak_ma",
                           "id_sum_mean_ma", "id_sum_rms_ma"}
    assert values["psat_band_dbm"] == pytest.approx(16.5, abs=0.02)
    assert values["gain_ss_error_db"] == pytest.approx(0.0, abs=0.01)
    assert values["drive_3db_spread_db"] == pytest.approx(0.0, abs=1e-4)
    assert values["overdrive_db"] == pytest.approx(10.0 - 7.5, abs=0.02)
    assert values["psat_flatness_db"] == pytest.approx(0.0, abs=1e-4)


@pytest.mark.parametrize("order", [("1g4", "1g75", "1g9", "2g1"), ("2g1", "1g9", "1g75", "1g4")])
def test_post_script_band(tmp_path, order):
    # Give the first tag the most expansion, the second the earliest 3 dB drive and the last the latest
    print(f"running power_post with the shapes in the order {order}")
    shapes = dict(zip(order, [(2.0, 0.07), (0.5, 0.07), (1.0, 0.05), (0.0, 0.035)]))
    expected = {tag: drive_3db(*shape) for tag, shape in shapes.items()}
    assert min(expected, key=expected.get) == order[1] and max(expected, key=expected.get) == order[3]
    write_run(tmp_path, {tag: 12.0 for tag in order}, shapes=shapes)
    code, values, output = run_post(tmp_path, *order)
    assert code == 0
    for tag, (expansion, _) in shapes.items():
        assert values[f"gain_expansion_{tag}_db"] == pytest.approx(expansion, abs=0.005)
        assert values[f"drive_3db_{tag}_dbm"] == pytest.approx(expected[tag], abs=0.01)
    assert values["gain_expansion_db"] == pytest.approx(2.0, abs=0.005)
    assert values["drive_3db_min_dbm"] == pytest.approx(expected[order[1]], abs=0.01)
    assert values["drive_3db_max_dbm"] == pytest.approx(expected[order[3]], abs=0.01)
    assert values["drive_3db_spread_db"] == pytest.approx(expected[order[3]] - expected[order[1]], abs=0.02)
    assert values["overdrive_db"] == pytest.approx(10.0 - expected[order[1]], abs=0.01)
    psat = {tag: values[f"psat_{tag}_dbm"] for tag in order}
    assert max(psat.values()) - min(psat.values()) > 0.1
    assert values["psat_flatness_db"] == pytest.approx(max(psat.values()) - min(psat.values()), abs=1e-3)
    assert (f"largest gain expansion at {order[0]}, 3 dB compression earliest at {order[1]} "
            f"and latest at {order[3]}") in output


def test_post_script_fails(tmp_path):
    print("running power_post on missing, uncompressed, unlisted and incomplete sweeps")
    write_run(tmp_path, {"1g9": 12.0})
    code, values, message = run_post(tmp_path, "1g9", "2g1")
    assert code != 0 and not values and "power_2g1.txt" in message

    write_wrdata(tmp_path / "power_2g1.txt", device_columns(knee_sweep(2.1e9, slope=0.2), 2.1e9))
    code, values, message = run_post(tmp_path, "1g9", "2g1")
    assert code != 0 and not values and "never falls 3 dB" in message

    code, values, message = run_post(tmp_path, "2g1")
    assert code != 0 and not values and "1g9" in message

    (tmp_path / "power_1g9.txt").write_text((ROOT / "tests" / "cases" / "wrdata_short_row.txt").read_text())
    code, values, _ = run_post(tmp_path, "1g9")
    assert code != 0 and not values


@pytest.mark.parametrize("column", ["amp", "vout", "vcas", "xb", "itrapa", "ivdd"])
def test_post_script_missing_column(tmp_path, column):
    write_run(tmp_path, {"1g9": 12.0})
    data = device_columns(knee_sweep(1.9e9), 1.9e9)
    del data[column]
    write_wrdata(tmp_path / "power_1g9.txt", data)
    code, values, message = run_post(tmp_path, "1g9")
    assert code != 0 and not values and f"no column {column}" in message


def test_post_script_garbled_column(tmp_path):
    # Check that a text field in the output column and a dead output both fail
    write_run(tmp_path, {"1g9": 12.0})
    path = tmp_path / "power_1g9.txt"
    lines = path.read_text().splitlines()
    vout = lines[0].split().index("vout")
    fields = lines[400].split()
    fields[vout] = fields[vout].replace("e", "x")
    lines[400] = " " + " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    code, values, message = run_post(tmp_path, "1g9")
    assert code != 0 and not values and "line 401" in message

    data = device_columns(knee_sweep(1.9e9), 1.9e9)
    data["vout"] = np.zeros(data["time"].size)
    write_wrdata(path, data)
    code, values, message = run_post(tmp_path, "1g9")
    assert code != 0 and not values and "no finite gain" in message


def test_post_script_reference_missing(tmp_path):
    write_run(tmp_path, {"1g9": 12.0, "2g1": 11.0})
    (tmp_path / "power_s21.txt").unlink()
    code, values, message = run_post(tmp_path, "1g9", "2g1")
    assert code != 0 and not values and "power_s21.txt" in message

    table = s21_table({"1g9": 12.0})
    keep = np.abs(table["frequency"] - 2.1e9) > 1e6
    write_wrdata(tmp_path / "power_s21.txt", {name: values[keep] for name, values in table.items()})
    code, values, message = run_post(tmp_path, "1g9", "2g1")
    assert code != 0 and not values and "no point at 2.1 GHz" in message


def test_post_script_unequal_tops(tmp_path):
    # Check that sweeps ending at different drives fail
    write_run(tmp_path, {"1g9": 12.0})
    data = knee_sweep(2.1e9)
    keep = data["time"] <= 10 * 8 / 2.1e9
    data = device_columns({name: values[keep] for name, values in data.items()}, 2.1e9)
    write_wrdata(tmp_path / "power_2g1.txt", data)
    code, values, message = run_post(tmp_path, "1g9", "2g1")
    assert code != 0 and not values and "different drives" in message
