# Flow figure tests

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
SCRIPT = ROOT / "benches" / "flow_figures.py"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def read(route="flow_route_clean.json", drc="flow_drc_clean.lyrdb",
         timing=("slow=flow_timing_slow.log", "fast=flow_timing_fast.log")):
    corners = [f"{corner}={CASES / name}" for corner, name in (entry.split("=") for entry in timing)]
    done = subprocess.run([sys.executable, str(SCRIPT), "--route", str(CASES / route), "--drc", str(CASES / drc),
                           "--timing", *corners], capture_output=True, text=True, timeout=60)
    print(done.stdout + done.stderr)
    figures = {match[1]: float(match[2]) for match in map(FIGURE.match, done.stdout.splitlines()) if match}
    return done, figures


@pytest.mark.parametrize("timing", [("slow=flow_timing_slow.log", "fast=flow_timing_fast.log"),
                                    ("fast=flow_timing_fast.log", "slow=flow_timing_slow.log")])
def test_worst_of_both_corners(timing):
    print("setup is worst at slow and hold at fast, given in both orders")
    done, figures = read(timing=timing)
    assert done.returncode == 0
    assert figures == {"route_violations": 0, "setup_slack_ns": 24.7913, "hold_slack_ns": 0.0967}


def test_counts_router_antenna_and_klayout():
    print("3 routing errors, 1 net and 2 pins with antenna errors, one Metal2 and two Metal3 spacing errors")
    done, figures = read(route="flow_route_errors.json", drc="flow_drc_spacing.lyrdb")
    assert done.returncode == 0
    assert figures["route_violations"] == 9
    assert "rule M2.b, count 1" in done.stdout
    assert "rule M3.b, count 2" in done.stdout


@pytest.mark.parametrize("route, drc, timing", [
    ("flow_route_missing.json", "flow_drc_clean.lyrdb", ("slow=flow_timing_slow.log",)),
    ("flow_route_no_antenna.json", "flow_drc_clean.lyrdb", ("slow=flow_timing_slow.log",)),
    ("flow_route_clean.json", "flow_drc_no_rules.lyrdb", ("slow=flow_timing_slow.log",)),
    ("flow_route_clean.json", "flow_route_clean.json", ("slow=flow_timing_slow.log",)),
    ("flow_route_clean.json", "flow_drc_clean.lyrdb", ("slow=flow_timing_slow.log", "fast=flow_missing.log")),
    ("flow_route_clean.json", "flow_drc_clean.lyrdb", ("slow=flow_timing_garbled.log",)),
    ("flow_route_clean.json", "flow_drc_clean.lyrdb", ("slow=flow_timing_no_hold.log",)),
    ("flow_route_clean.json", "flow_drc_clean.lyrdb", ("fast=flow_timing_unconstrained.log",)),
])
def test_bad_input_fails_without_figures(route, drc, timing):
    print(f"reading {route}, {drc} and {', '.join(timing)}, which must fail")
    done, figures = read(route=route, drc=drc, timing=timing)
    assert done.returncode != 0
    assert figures == {}
