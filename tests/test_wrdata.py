# wrdata reader tests

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

# Put the work tree on the path, so plain pytest finds the abeam package too
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from abeam.wrdata import WrdataError, read_wrdata, write_wrdata  # noqa: E402

CASES = Path(__file__).parent / "cases"


def check_rc(tran, ac):
    # Check the ramp response of the 1 ns RC at the end of the ramp
    time = tran["time"]
    assert list(tran) == ["time", "v(in)", "v(out)", "i(v1)"]
    assert time[0] == 0 and np.all(np.diff(time) > 0)
    assert np.interp(1e-9, time, tran["v(out)"]) == pytest.approx(math.exp(-1), abs=2e-3)
    assert np.allclose(tran["i(v1)"], -(tran["v(in)"] - tran["v(out)"]) / 1e3, atol=1e-8)

    # Check the complex transfer function
    assert list(ac) == ["frequency", "v(out)"]
    expected = 1 / (1 + 2j * np.pi * ac["frequency"] * 1e-9)
    assert np.iscomplexobj(ac["v(out)"])
    assert np.allclose(ac["v(out)"], expected, atol=1e-6)


def test_committed_ngspice_output():
    print("reading the committed ngspice output")
    check_rc(read_wrdata(CASES / "wrdata_rc_tran.txt"), read_wrdata(CASES / "wrdata_rc_ac.txt"))


def test_installed_ngspice_output(tmp_path):
    print("running ngspice on wrdata_rc.sp")
    shutil.copy(CASES / "wrdata_rc.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "wrdata_rc.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=60)
    check_rc(read_wrdata(tmp_path / "wrdata_rc_tran.txt"), read_wrdata(tmp_path / "wrdata_rc_ac.txt"))


def test_round_trip(tmp_path):
    data = {"frequency": np.array([1e9, 2e9]), "s21r": np.array([0.5, -0.25]), "s21i": np.array([1e-3, 2.0])}
    write_wrdata(tmp_path / "round.txt", data)
    back = read_wrdata(tmp_path / "round.txt", ["s21r", "s21i"])
    assert list(back) == list(data)
    for name in data:
        assert np.allclose(back[name], data[name], rtol=1e-8)


def test_requested_column_missing():
    with pytest.raises(WrdataError, match="no column ivdd"):
        read_wrdata(CASES / "wrdata_rc_tran.txt", ["time", "ivdd"])


@pytest.mark.parametrize("name, message", [
    ("wrdata_short_row.txt", "line 3 has 2 fields"),
    ("wrdata_text_field.txt", "'nan-ish', not a number"),
    ("wrdata_no_header.txt", "not vector names"),
    ("wrdata_header_only.txt", "no data rows"),
])
def test_garbled_file(name, message):
    print(f"reading {name}")
    with pytest.raises(WrdataError, match=message):
        read_wrdata(CASES / name)


def test_missing_file(tmp_path):
    with pytest.raises(WrdataError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt")


def test_empty_and_non_finite(tmp_path):
    (tmp_path / "empty.txt").write_text("\n")
    with pytest.raises(WrdataError, match="empty"):
        read_wrdata(tmp_path / "empty.txt")
    (tmp_path / "nan.txt").write_text(" time v(out)\n 0 nan\n")
    with pytest.raises(WrdataError, match="not finite"):
        read_wrdata(tmp_path / "nan.txt")


def test_long_row_and_repeated_name(tmp_path):
    (tmp_path / "long.txt").write_text(" time v(out)\n 0 1 2\n")
    with pytest.raises(WrdataError, match="3 fields"):
        read_wrdata(tmp_path / "long.txt")
    (tmp_path / "twice.txt").write_text(" time a b a\n 0 1 2 3\n")
    with pytest.raises(WrdataError, match="names a more often"):
        read_wrdata(tmp_path / "twice.txt")
