# Verilog-A model against the fit's equations

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from abeam import behaviour, power  # noqa: E402
from abeam.wrdata import read_wrdata  # noqa: E402

FREQUENCY = 1.9e9
PARAMETERS = {"fc": FREQUENCY, "expansion": 0.9, "vexp": 0.3, "sharpness": 1.6, "vsat": 0.5, "knee": 1.4,
              "pm1": 3.0, "pm2": -8.0, "pm3": 6.0, "pm4": 12.0, "vpm": 1.26,
              "f1": 1.55e9, "f2": 1.95e9, "q": 2.1, "k": 0.33, "gain": 5.0}
DRIVES = (-20.0, -6.0, 0.0, 4.0, 8.0, 12.0)
PERIODS = 24

DECK = """abeam-drive model check
.model abeam abeam_drive {parameters}
.option method=gear reltol=1e-5
vamp namp 0 pwl({staircase})
bsrc nsrc 0 v=v(namp)*sin(2*pi*{frequency}*time)
vac nin nsrc dc 0 ac 1
rs nin rfin 50
rl rfout 0 50
nmodel rfin rfout abeam
.control
pre_osdi {osdi}
set wr_singlescale
set wr_vecnames
option numdgt=10
ac lin 23 0.8e9 3.0e9
let s21r = real(2*v(rfout))
let s21i = imag(2*v(rfout))
wrdata s21.txt s21r s21i
tran {tmax} {tstop} 0 {tmax}
let amp = v(namp)
let vout = v(rfout)
wrdata sweep.txt amp vout
.endc
.end
"""


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model_va")
    print(f"model_va: compiling model/abeam_drive.va and running it in {folder}")
    osdi = folder / "abeam_drive.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "abeam_drive.va"), "-o", str(osdi)], check=True,
                   capture_output=True)

    # Staircase of source amplitudes with edges on whole periods
    period = 1 / FREQUENCY
    amps = [np.sqrt(8 * 50 * 1e-3 * 10 ** (drive / 10)) for drive in DRIVES]
    points = [(0.0, amps[0])]
    for index, amp in enumerate(amps[1:], 1):
        edge = index * PERIODS * period
        points += [(edge, amps[index - 1]), (edge + 1e-12, amp)]
    stop = len(amps) * PERIODS * period
    points.append((stop + period, amps[-1]))
    deck = DECK.format(parameters=" ".join(f"{name}={value:g}" for name, value in PARAMETERS.items()),
                       staircase=" ".join(f"{time:.12e} {value:.9e}" for time, value in points),
                       frequency=f"{FREQUENCY:g}", osdi=osdi, tmax=f"{period / 256:.6e}", tstop=f"{stop:.9e}")
    (folder / "check.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return (read_wrdata(folder / "s21.txt", ("frequency", "s21r", "s21i")),
            read_wrdata(folder / "sweep.txt", ("time", "amp", "vout")))


def test_band_matches_fit_equations(simulated):
    print("model_va: S21 of the compiled model against the fit's band response")
    table, _ = simulated
    frequency = np.real(table["frequency"])
    s21 = table["s21r"] + 1j * table["s21i"]
    band = {name: PARAMETERS[name] for name in ("f1", "f2", "q", "k")}
    expected = PARAMETERS["gain"] * behaviour.band_response(frequency, **band)
    assert np.abs(s21) == pytest.approx(np.abs(expected), rel=1e-6)
    assert np.abs(s21).max() > 2


def test_compression_matches_fit_equations(simulated):
    print("model_va: gain of each drive step against the fit's compression curve")
    _, sweep = simulated
    steps = power.measure_steps(sweep, FREQUENCY, settle_periods=PERIODS - power.PERIODS - 1, supply=False)
    assert len(steps) == len(DRIVES)
    band = {name: PARAMETERS[name] for name in ("f1", "f2", "q", "k")}
    linear = PARAMETERS["gain"] * abs(behaviour.band_response(FREQUENCY, **band)[0])
    shape = {name: PARAMETERS[name] for name in ("expansion", "vexp", "vsat", "knee", "sharpness")}
    expected = 20 * np.log10(linear * behaviour.compression_gain(behaviour.input_amplitude(DRIVES), **shape))
    difference = np.array([step.gain_db for step in steps]) - expected
    print(f"model_va: largest gain difference {np.max(np.abs(difference)):.4f} dB")
    assert np.max(np.abs(difference)) < 0.005


def test_phase_matches_fit_equations(simulated):
    print("model_va: phase of each drive step against the fit's AM-PM steps")
    _, sweep = simulated
    steps = power.measure_steps(sweep, FREQUENCY, settle_periods=PERIODS - power.PERIODS - 1, supply=False)
    phases = behaviour.step_phases(sweep, steps, FREQUENCY)
    shift = behaviour.phase_shift(behaviour.input_amplitude(DRIVES), *(PARAMETERS[name] for name in
                                                                       ("pm1", "pm2", "pm3", "pm4", "vpm")))
    difference = (phases - phases[0]) - (shift - shift[0])
    print(f"model_va: largest phase difference {np.max(np.abs(difference)):.4f} degrees")
    assert np.max(np.abs(shift - shift[0])) > 5
    assert np.max(np.abs(difference)) < 0.05
