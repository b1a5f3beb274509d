# Finger merge tests

import importlib.util
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
SCRIPT = ROOT / "layout" / "merge_fingers.py"


def merge(case, tmp_path, schematic="merge_schematic.spice", cell="pair"):
    out = tmp_path / "merged.spice"
    done = subprocess.run([sys.executable, str(SCRIPT), str(CASES / case), str(out), "--cell", cell,
                           "--schematic", *(str(CASES / name) for name in schematic.split())],
                          capture_output=True, text=True, timeout=60)
    print(done.stdout + done.stderr)
    return done, out


def transistors(text):
    found = []
    for line in text.splitlines():
        tokens = line.split()
        if len(tokens) > 5 and tokens[5].startswith("sg13_"):
            params = dict(token.split("=") for token in tokens[6:])
            found.append((tokens[1:5], tokens[5], params))
    return found


def test_known_merge(tmp_path):
    print("merging two lv slices and one hv slice from eight fingers")
    done, out = merge("merge_known.spice", tmp_path)
    assert done.returncode == 0
    devices = transistors(out.read_text())
    lv = [device for device in devices if device[1] == "sg13_lv_nmos"]
    hv = [device for device in devices if device[1] == "sg13_hv_nmos"]
    assert len(lv) == 2 and len(hv) == 1

    # Check the schematic's orientation and the junctions summed over both sides of swapped fingers
    for nodes, _, params in lv:
        assert nodes == ["X", "G", "VSS", "VSS"]
        assert params == {"w": "4u", "l": "0.13u", "ng": "2", "as": "0.8p", "ad": "0.6p", "ps": "4.6u", "pd": "4u",
                          "pre_layout": "0"}
    nodes, _, params = hv[0]
    assert nodes == ["D", "VC", "X", "VSS"]
    assert (params["w"], params["ng"], params["as"], params["ad"], params["ps"], params["pd"]) == \
        ("8u", "4", "3.7p", "2.9p", "12u", "8.8u")
    assert "m" not in params


def test_other_elements_kept(tmp_path):
    print("checking that capacitors, resistors and the frame pass through as written")
    done, out = merge("merge_known.spice", tmp_path)
    assert done.returncode == 0
    kept = [line for line in (CASES / "merge_known.spice").read_text().splitlines()
            if not re.search(r"sg13_|^\+", line)]
    written = out.read_text().splitlines()
    for line in kept:
        assert line in written


def test_dummy_dropped(tmp_path):
    print("dropping the finger with every terminal on VSS")
    done, out = merge("merge_known.spice", tmp_path)
    assert done.returncode == 0
    assert "dropped 1 device with every terminal on one net, 1 sg13_lv_nmos" in done.stdout
    assert not re.search(r"(?m)^X0 ", out.read_text())
    assert all(len(set(nodes)) > 1 for nodes, _, _ in transistors(out.read_text()))


REFUSED = [
    ("refusing a length that is not a number", "merge_bad_line.spice",
     ["merge_bad_line.spice:6: '0.1.3u' is not a number"]),
    ("refusing three lv fingers against two a slice", "merge_odd_fingers.spice",
     ["3 fingers", "not a whole multiple of the schematic's 2 fingers a slice"]),
    ("refusing three lv slices against two in the schematic", "merge_extra_slice.spice",
     ["make 3 slices, the schematic has 2"]),
]


@pytest.mark.parametrize("about, case, messages", REFUSED, ids=[case for _, case, _ in REFUSED])
def test_refused(tmp_path, about, case, messages):
    print(about)
    done, out = merge(case, tmp_path)
    assert done.returncode != 0
    for message in messages:
        assert message in done.stderr
    assert not out.exists()


def test_detector_merge(tmp_path):
    print("merging a one-finger detector and a tail drawn in two pieces beside two core slices on the same gate")
    done, out = merge("merge_detector.spice", tmp_path, schematic="merge_detector_schematic.spice", cell="detect")
    assert done.returncode == 0
    devices = {tuple(nodes): params for nodes, _, params in transistors(out.read_text())}
    assert len(transistors(out.read_text())) == 4

    # Check that the fingers of one gate width are kept apart by their nets
    core = [params for nodes, _, params in transistors(out.read_text()) if nodes == ["D", "G", "VSS", "VSS"]]
    assert len(core) == 2 and all(params["ng"] == "2" and params["w"] == "4u" for params in core)

    # Check the detector in the schematic's orientation, which Magic wrote the other way round
    assert devices["VG", "G", "xd", "VSS"] == {"w": "2u", "l": "0.13u", "ng": "1", "as": "0.34p", "ad": "0.3p",
                                                "ps": "2.68u", "pd": "2.6u", "pre_layout": "0"}

    # Check the tail's two pieces written as one instance with every finger and junction
    assert devices["xd", "VG", "VSS", "VSS"] == {"w": "40u", "l": "0.13u", "ng": "4", "as": "6.5p", "ad": "6p",
                                                  "ps": "61.8u", "pd": "42.4u", "pre_layout": "0"}


DETECTOR_REFUSED = [
    ("refusing a detector drawn in two fingers against one in the schematic", "merge_detector_split_finger.spice",
     ["the layout has no fingers for sg13_lv_nmos w=2u l=0.13u on vg/xd, gate g"]),
    ("refusing a tail drawn twice over against one instance in the schematic", "merge_detector_double_tail.spice",
     ["8 fingers of sg13_lv_nmos w=10u", "make 2 slices, the schematic has 1"]),
]


@pytest.mark.parametrize("about, case, messages", DETECTOR_REFUSED, ids=[case for _, case, _ in DETECTOR_REFUSED])
def test_detector_refused(tmp_path, about, case, messages):
    print(about)
    done, out = merge(case, tmp_path, schematic="merge_detector_schematic.spice", cell="detect")
    assert done.returncode != 0
    for message in messages:
        assert message in done.stderr
    assert not out.exists()


def test_missing_schematic_cell(tmp_path):
    print("refusing a cell that the schematic does not hold")
    done, _ = merge("merge_known.spice", tmp_path, cell="nocell")
    assert done.returncode != 0
    assert "no subcircuit nocell" in done.stderr


def test_missing_netlist(tmp_path):
    print("refusing a netlist that does not exist")
    done, _ = merge("missing.spice", tmp_path)
    assert done.returncode != 0
    assert "cannot read" in done.stderr


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_pa_core_schematic():
    print("counting the slices of the pa_core schematic, the detector against the layout script's sizes")
    slices = load("merge_fingers", SCRIPT).read_schematic(
        [ROOT / "circuits" / "pa_core.spice", ROOT / "circuits" / "pa_feedback.spice"], "pa_core")
    nets = Counter(tuple(item["nets"]) for item in slices)
    core = Counter((item["model"], item["ng"], round(item["w"] * 1e12)) for item in slices if "xd" not in item["nets"])
    assert core == {("sg13_lv_nmos", 4, 4_000_000): 146, ("sg13_hv_nmos", 16, 4_000_000): 144}
    assert nets["xa", "ga", "vss", "vss"] == 64

    # Check that the detector is one device a gate and one tail, at the sizes that the layout draws
    layout = load("pa_core_layout", ROOT / "layout" / "pa_core.py")
    detector = {tuple(item["nets"]): item for item in slices if "xd" in item["nets"]}
    assert set(detector) == {("vg", "ga", "xd", "vss"), ("vg", "gb", "xd", "vss"), ("xd", "vg", "vss", "vss")}
    for gate in ("ga", "gb"):
        item = detector["vg", gate, "xd", "vss"]
        assert item["ng"] == layout.DETECTOR_FINGERS
        assert item["w"] * item["ng"] == pytest.approx(layout.DETECTOR_WIDTH * 1e-6)
    item = detector["xd", "vg", "vss", "vss"]
    assert item["ng"] == layout.TAIL_FINGERS
    assert item["w"] * item["ng"] == pytest.approx(layout.TAIL_WIDTH * 1e-6)
