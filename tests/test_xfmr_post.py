# Transformer post-processing tests

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from abeam.wrdata import write_wrdata  # noqa: E402

FREQUENCY = np.linspace(0.5e9, 4.5e9, 401)


def coupled(l1, l2, k, q=10.0):
    """Z11, Z22, Z21 of two windings with series R for Q at 1.9 GHz."""
    omega = 2 * np.pi * FREQUENCY
    r1, r2 = 2 * np.pi * 1.9e9 * l1 / q, 2 * np.pi * 1.9e9 * l2 / q
    return r1 + 1j * omega * l1, r2 + 1j * omega * l2, 1j * omega * k * np.sqrt(l1 * l2)


def table(loss_db=1.5, peaks=(1.5e9, 2.0e9), kh=0.6, q_s1=10.0, zcm_bond=None):
    zp, zs1, zp_s1 = coupled(3.4e-9, 0.7e-9, 0.31)
    _, zs2, zp_s2 = coupled(3.4e-9, 5.0e-9, -0.74)
    _, _, zs1_s2 = coupled(0.7e-9, 5.0e-9, 0.0)
    zha, zhb, zhb_ha = coupled(1.05e-9, 1.05e-9, kh)
    zs1 = coupled(0.7e-9, 0.7e-9, 0, q=q_s1)[0]
    zb1, zbs, zb1_s = coupled(6.0e-9, 12.0e-9, 0.75)

    # Two Lorentzian peaks of equal height with a dip between them
    bump = sum(1 / (1 + ((FREQUENCY - peak) / 0.2e9) ** 2) for peak in peaks)
    vout = (1 + bump) * np.exp(1j * FREQUENCY / 1e9)
    pout = 0.5 * np.abs(vout) ** 2 / 50
    data = {"frequency": FREQUENCY}
    columns = dict(zp=zp, zp_s1=zp_s1, zp_s2=zp_s2, zs1=zs1, zs1_s2=zs1_s2, zs2=zs2, zha=zha, zhb_ha=zhb_ha,
                   zhb=zhb, zcm=np.full(FREQUENCY.size, 7.0 + 4.0j), zcm_loaded=np.where(FREQUENCY >= 2.8e9, 20.0, 50.0),
                   zcm_bond=np.full(FREQUENCY.size, 3.0 + 0j) if zcm_bond is None else zcm_bond,
                   zb1=zb1, zb1_s=zb1_s, zbs=zbs, vout=vout, pin=pout * 10 ** (loss_db / 10), pout=pout)
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            data[name + "_re"], data[name + "_im"] = values.real, values.imag
        else:
            data[name] = values
    return data


def write(folder, data):
    # Name complex columns twice, as ngspice does
    names, arrays = [], []
    for name, values in data.items():
        names.append(name[:-3] if name.endswith(("_re", "_im")) else name)
        arrays.append(values)
    lines = [" " + " ".join(f"{name:<16}" for name in names)]
    lines += [" " + " ".join(f"{value: .9e}" for value in row) for row in np.column_stack(arrays)]
    (folder / "xfmr.txt").write_text("\n".join(lines) + "\n")


def run(folder):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "xfmr_post.py"), str(folder)],
                          capture_output=True, text=True, timeout=120)
    print(done.stdout + done.stderr)
    values = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            values[name] = float(value)
    return done.returncode, values, done.stderr


def test_known_network(tmp_path):
    print("running xfmr_post on a network with known L, Q, k, peaks and loss")
    write(tmp_path, table())
    code, values, _ = run(tmp_path)
    assert code == 0
    assert values["l_p_nh"] == pytest.approx(3.4, rel=1e-3)
    assert values["l_s2_nh"] == pytest.approx(5.0, rel=1e-3)
    assert values["q_p"] == pytest.approx(10.0, rel=1e-3)
    assert values["k_p1"] == pytest.approx(0.31, abs=1e-3)
    assert values["k_p2"] == pytest.approx(-0.74, abs=1e-3)
    assert values["k_h"] == pytest.approx(0.6, abs=1e-3)
    assert values["zcm_2f_ohm"] == pytest.approx(np.hypot(7, 4), rel=1e-6)
    assert values["zcm_2f_loaded_ohm"] == pytest.approx(20.0)
    assert values["zcm_3g8_loaded_ohm"] == pytest.approx(20.0)
    assert values["zcm_2f_bond_ohm"] == pytest.approx(3.0)
    assert values["zcm_2f_max_ohm"] == pytest.approx(20.0)
    assert values["loss_1g9_db"] == pytest.approx(1.5, abs=1e-6)
    assert values["peak_low_ghz"] == pytest.approx(1.5, abs=0.02)
    assert values["peak_high_ghz"] == pytest.approx(2.0, abs=0.02)
    assert values["dip_db"] > 0.1


@pytest.mark.parametrize("low_q", [8.0, 12.0])
def test_q_extremes_in_both_orders(tmp_path, low_q):
    print(f"running xfmr_post with S1 at Q = {low_q}")
    write(tmp_path, table(q_s1=low_q))
    code, values, _ = run(tmp_path)
    assert code == 0
    assert values["q_min"] == pytest.approx(min(low_q, 10.0), rel=1e-3)
    assert values["q_max"] == pytest.approx(max(low_q, 10.0), rel=1e-3)


@pytest.mark.parametrize("peak_ghz", [2.9, 4.1])
def test_common_mode_worst_and_phase(tmp_path, peak_ghz):
    print(f"running xfmr_post with a common-mode peak of 30 ohm at +60 degrees near {peak_ghz} GHz")
    bump = 4.0 + 26.0 * np.exp(-(((FREQUENCY - peak_ghz * 1e9) / 0.05e9) ** 2))
    zcm_bond = bump * np.exp(1j * np.radians(60.0))
    zcm_bond[FREQUENCY > 4.3e9] = 100.0
    write(tmp_path, table(zcm_bond=zcm_bond))
    code, values, _ = run(tmp_path)
    assert code == 0
    assert values["zcm_2f_bond_ohm"] == pytest.approx(30.0, rel=1e-3)
    assert values["zcm_2f_bond_deg"] == pytest.approx(60.0, abs=1e-3)
    assert values["zcm_2f_bond_ghz"] == pytest.approx(peak_ghz, abs=0.01)
    assert values["zcm_2f_max_ohm"] == pytest.approx(30.0, rel=1e-3)


def test_missing_or_one_peak_fails(tmp_path):
    print("running xfmr_post on a missing column, a single peak and no file")
    data = table()
    del data["pout"]
    write(tmp_path, data)
    code, values, message = run(tmp_path)
    assert code != 0 and not values and "pout" in message

    write(tmp_path, table(peaks=(1.75e9, 1.75e9)))
    code, values, message = run(tmp_path)
    assert code != 0 and not values and "peak" in message

    short = table()
    for name in short:
        short[name] = short[name][:351]
    write(tmp_path, short)
    code, values, message = run(tmp_path)
    assert code != 0 and not values and "4.2 GHz" in message

    (tmp_path / "xfmr.txt").unlink()
    code, values, message = run(tmp_path)
    assert code != 0 and not values
