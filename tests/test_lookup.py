# gm/ID lookup tests

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

# Put the work tree on the path, so plain pytest finds the sizing package too
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sizing import lookup as gmid  # noqa: E402
from sizing.lookup import TableError, lookup  # noqa: E402

LENGTHS = np.array([0.13, 0.25, 0.5, 1.0, 2.0])
GATE = np.round(np.arange(16) * 0.1, 6)
DRAIN = np.round(np.arange(12) * 0.15, 6)
BULK = np.array([0.0, 0.2, 0.4, 0.6])
CGG = 2e-15


def grid():
    return np.meshgrid(LENGTHS, GATE, DRAIN, BULK, indexing="ij")


def current(length, vgs, vds, vsb):
    return 1e-6 * (1 + 4 * vgs) * (1 + 0.5 * vds) * (2 - vsb) * (3 - length)


def falling_ratio(vgs):
    return 20 - 10 * np.abs(vgs - 0.3)


def write_table(folder, kind="multilinear", drop=(), name="sg13_lv_nmos"):
    length, vgs, vds, vsb = grid()
    if kind == "multilinear":
        drain_current = current(length, vgs, vds, vsb)
        transconductance = 3e-5 * (1 + 2 * vgs) * (1 + 0.1 * vds) * (2 - length)
    else:
        drain_current = 1e-6 * (1 + vgs) + 0 * length
        transconductance = falling_ratio(vgs) * drain_current
    ones = np.ones_like(length)
    arrays = {
        "L": LENGTHS, "VGS": GATE, "VDS": DRAIN, "VSB": BULK,
        "ID": drain_current, "GM": transconductance, "GMB": 0.2 * transconductance, "GDS": 1e-6 * (1 + vds),
        "CGG": CGG * ones, "CGS": 0.7 * CGG * ones, "CGD": 0.3 * CGG * ones, "CDD": 0.5 * CGG * ones,
        "VT": 0.45 + 0.1 * vsb, "VDSAT": 0.1 + 0.5 * vgs,
    }
    for key in drop:
        del arrays[key]
    folder.mkdir(parents=True, exist_ok=True)
    np.savez(folder / f"{name}.npz", **arrays)
    return folder


def test_known_answer(tmp_path):
    folder = write_table(tmp_path)
    point = dict(L=0.7, VGS=0.83, VDS=0.47, VSB=0.15)
    expected = current(0.7, 0.83, 0.47, 0.15)
    print(f"ID_W expected {expected:.6e}")
    assert lookup("lv_nmos", "ID_W", folder=folder, **point) == pytest.approx(expected, rel=1e-9)

    # Swapping VGS and VDS would move the answer by far more than the tolerance
    swapped = current(0.7, 0.47, 0.83, 0.15)
    assert abs(swapped / expected - 1) > 0.1

    gm = 3e-5 * (1 + 2 * 0.83) * (1 + 0.1 * 0.47) * (2 - 0.7)
    assert lookup("lv_nmos", "GM_ID", folder=folder, **point) == pytest.approx(gm / expected, rel=1e-9)
    assert lookup("lv_nmos", "FT", folder=folder, **point) == pytest.approx(gm / (2 * math.pi * CGG), rel=1e-9)
    assert lookup("lv_nmos", "CGD_W", folder=folder, **point) == pytest.approx(0.3 * CGG, rel=1e-9)
    assert lookup("lv_nmos", "VT", folder=folder, **point) == pytest.approx(0.465, rel=1e-9)


@pytest.mark.parametrize("cubic", [2e-5, -3e-5])
def test_third_order_coefficient(tmp_path, cubic):
    # A gm of 1e-5 + 4e-5 vgs + 3 c vgs^2 is the slope of ID = ... + c vgs^3, so a3 is c at every VGS
    folder = write_table(tmp_path)
    with np.load(folder / "sg13_lv_nmos.npz") as content:
        arrays = {key: content[key] for key in content.files}
    vgs = GATE[None, :, None, None]
    arrays["GM"] = np.broadcast_to(1e-5 + 4e-5 * vgs + 3 * cubic * vgs ** 2, arrays["ID"].shape).copy()
    np.savez(folder / "sg13_lv_nmos.npz", **arrays)

    values = lookup("lv_nmos", "GM3_W", folder=folder, L=0.25, VGS=np.array([0.0, 0.55, 1.5]), VDS=0.6)
    print(f"GM3_W for c = {cubic:g}: {values}")
    np.testing.assert_allclose(values, cubic, rtol=1e-9)
    gm = 1e-5 + 4e-5 * 0.5 + 3 * cubic * 0.5 ** 2
    assert lookup("lv_nmos", "GM3_GM", folder=folder, L=0.25, VGS=0.5) == pytest.approx(cubic / gm, rel=1e-9)
    assert gmid.unit("GM3_GM") == "1/V2"


def test_grid_vectors_and_defaults(tmp_path, monkeypatch):
    monkeypatch.setenv(gmid.FOLDER_VARIABLE, str(write_table(tmp_path)))
    values = lookup("sg13_lv_nmos", "ID_W", L=0.5, VGS=GATE, VDS=0.6)
    assert values.shape == GATE.shape
    np.testing.assert_allclose(values, current(0.5, GATE, 0.6, 0.0), rtol=1e-12)
    assert lookup("lv_nmos", "ID_W", L=0.5, VGS=0.9) == lookup("lv_nmos", "ID_W", L=0.5, VGS=0.9, VDS=0.6, VSB=0)


def test_inverse_gm_id(tmp_path):
    folder = write_table(tmp_path, kind="peaked")

    # gm/ID of 18 is reached at 0.1 V on the rising side and 0.5 V on the falling side
    vgs = lookup("lv_nmos", "VGS", folder=folder, GM_ID=18, L=0.25, VDS=0.6)
    print(f"VGS at gm/ID 18: {vgs:.6f} V")
    assert vgs == pytest.approx(0.5, abs=1e-9)

    vgs = lookup("lv_nmos", "VGS", folder=folder, GM_ID=14.5, L=0.25, VDS=0.6)
    assert vgs == pytest.approx(0.85, abs=1e-9)
    assert lookup("lv_nmos", "ID_W", folder=folder, GM_ID=14.5, L=0.25, VDS=0.6) == pytest.approx(1.85e-6, rel=1e-9)
    np.testing.assert_allclose(
        lookup("lv_nmos", "VGS", folder=folder, GM_ID=[19, 12], L=1.0), [0.4, 1.1], atol=1e-9)

    with pytest.raises(TableError, match="reachable range"):
        lookup("lv_nmos", "ID_W", folder=folder, GM_ID=25, L=0.25)
    with pytest.raises(TableError, match="exactly one"):
        lookup("lv_nmos", "ID_W", folder=folder, GM_ID=15, VGS=0.5, L=0.25)


def test_missing_table(tmp_path):
    with pytest.raises(TableError, match="no table"):
        lookup("lv_nmos", "ID_W", folder=tmp_path, L=0.13, VGS=0.6)


@pytest.mark.parametrize("damage", ["missing array", "nan", "shape", "bytes"])
def test_garbled_table(tmp_path, damage):
    folder = tmp_path / damage.replace(" ", "_")
    path = folder / "sg13_lv_nmos.npz"
    if damage == "missing array":
        write_table(folder, drop=("CGG",))
    else:
        write_table(folder)
        arrays = dict(np.load(path))
        if damage == "nan":
            arrays["ID"][1, 2, 3, 0] = np.nan
        elif damage == "shape":
            arrays["GM"] = arrays["GM"][:, :-1]
        np.savez(path, **arrays)
        if damage == "bytes":
            path.write_bytes(path.read_bytes()[:200])
    print(f"damaged table: {damage}")
    with pytest.raises(TableError):
        lookup("lv_nmos", "FT", folder=folder, L=0.13, VGS=0.6)


def test_bad_requests(tmp_path):
    folder = write_table(tmp_path)
    with pytest.raises(TableError, match="unknown device"):
        lookup("nokit_nmos", "ID_W", folder=folder, L=0.13, VGS=0.6)
    with pytest.raises(TableError, match="unknown quantity"):
        lookup("lv_nmos", "XX_W", folder=folder, L=0.13, VGS=0.6)
    with pytest.raises(TableError, match="outside the table"):
        lookup("lv_nmos", "ID_W", folder=folder, L=0.13, VGS=1.6)
    with pytest.raises(TableError, match="outside the table"):
        lookup("lv_nmos", "ID_W", folder=folder, L=0.1, VGS=0.6)
    with pytest.raises(TableError, match="unknown axis"):
        lookup("lv_nmos", "ID_W", folder=folder, L=0.13, VGS=0.6, VBS=0.1)


def test_command_line(tmp_path):
    folder = write_table(tmp_path)
    environment = dict(os.environ, **{gmid.FOLDER_VARIABLE: str(folder)})
    command = [sys.executable, "-m", "sizing.lookup", "lv_nmos", "ID_W", "L=0.7", "VGS=0.83", "VDS=0.47", "VSB=0.15"]
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    print(result.stdout.strip())
    assert result.returncode == 0, result.stderr
    value, unit = result.stdout.split()
    assert float(value) == pytest.approx(current(0.7, 0.83, 0.47, 0.15), rel=1e-3)
    assert unit == "A/um"

    result = subprocess.run(command[:-1] + ["VSB=0.9"], cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode == 2
    assert "outside the table" in result.stderr
