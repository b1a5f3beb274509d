# Whole-circuit post script tests

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from abeam import power  # noqa: E402
from abeam.wrdata import write_wrdata  # noqa: E402

FREQUENCY = 1.9e9
SCRIPT = ROOT / "benches" / "whole_post.py"


def drive_file(folder, gains_db, idle_periods=20, step_periods=8):
    """An idle stretch, then one drive step at -20 dBm and one at +12 dBm with the given gains."""
    period = 1 / FREQUENCY
    drives = (-20.0, 12.0)
    times, amps, vouts = [], [], []
    idle = np.linspace(0, idle_periods * period, 200, endpoint=False)
    times.append(idle)
    amps.append(np.zeros(idle.size))
    vouts.append(np.zeros(idle.size))
    for index, (drive, gain) in enumerate(zip(drives, gains_db)):
        start = (idle_periods + index * step_periods) * period
        time = start + np.arange(1, step_periods * 64 + 1) * period / 64
        amp = np.sqrt(8 * power.Z0 * 1e-3 * 10 ** (drive / 10))
        out_amp = amp / 2 * 10 ** (gain / 20)
        times.append(time)
        amps.append(np.full(time.size, amp))
        vouts.append(-out_amp * np.sin(2 * np.pi * FREQUENCY * time))
    time = np.concatenate(times)
    columns = {"time": time, "amp": np.concatenate(amps), "vout": np.concatenate(vouts),
               "ivddpa": np.full(time.size, 0.05), "ivdd": np.full(time.size, 0.003),
               "vsup": np.full(time.size, 1.5)}
    write_wrdata(Path(folder) / "whole_1g9.txt", columns)


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin"})


def figure(output, name):
    for line in output.splitlines():
        if line.startswith(f"{name} = "):
            return float(line.split("=")[1])
    raise AssertionError(f"{name} not printed in {output!r}")


@pytest.mark.parametrize("gains, expected", [
    ((13.0, 7.0), (13.0, 19.0)),
    ((7.0, 13.0), (7.0, 25.0)),
])
def test_gains_of_both_steps(tmp_path, gains, expected):
    print(f"whole_post: {gains[0]:g} dB at -20 dBm and {gains[1]:g} dB at +12 dBm")
    drive_file(tmp_path, gains)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert abs(figure(result.stdout, "whole_gain_ss_db") - expected[0]) < 0.01
    assert abs(figure(result.stdout, "whole_pout_top_dbm") - expected[1]) < 0.01


def test_missing_file_fails(tmp_path):
    print("whole_post: no drive file")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "whole_gain_ss_db" not in result.stdout


def test_garbled_file_fails(tmp_path):
    print("whole_post: a garbled drive file")
    (tmp_path / "whole_1g9.txt").write_text("time amp vout ivddpa ivdd vsup\n0 0 x 0 0 0\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "whole_gain_ss_db" not in result.stdout
