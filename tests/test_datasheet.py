# Datasheet table tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import datasheet  # noqa: E402


def write_log(run, corner, text):
    folder = run / "power" / corner
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(text)


def test_printed_figures(tmp_path):
    # Check the figures of two corners, a progress line between them and a corner without a log
    print("reading post.log of tt and ss_hot")
    write_log(tmp_path, "tt", "power_post: 11 drive steps\ngain_expansion_db = 2.6726\noverdrive_db = 4.2422\n")
    write_log(tmp_path, "ss_hot", "gain_expansion_db = 1.5\nerror: power_post: 2g1 = broken\n")
    printed = datasheet.read_printed(tmp_path, "power")
    assert printed == {"gain_expansion_db": [("tt", 2.6726), ("ss_hot", 1.5)], "overdrive_db": [("tt", 4.2422)]}
    line = datasheet.line("Gain expansion", "dB", "reported", printed["gain_expansion_db"], "extracted core")
    assert line == "| Gain expansion | 1.5 | 2.673 | 2.673 | dB | reported | ss_hot, tt | extracted core |"
    assert datasheet.line("Gain expansion", "dB", "reported", None, "extracted core").endswith("| not measured |")


@pytest.mark.parametrize("value", ["2.6x", "nan", "inf"])
def test_printed_garbled(tmp_path, value):
    write_log(tmp_path, "tt", f"gain_expansion_db = {value}\n")
    with pytest.raises(ValueError, match="line 1 prints"):
        datasheet.read_printed(tmp_path, "power")
