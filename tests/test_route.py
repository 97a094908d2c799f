"""Parity block flow driver"""

import os
import shutil
import subprocess
import sys

import pytest

from ovrail import route

CLEAN = """[WARNING ODB-0220] WARNING (LEFPARS-2008): NOWIREEXTENSIONATPIN statement is obsolete in version 5.6 or later.
[INFO DRT-0199]   Number of violations = 0.
Total wire length = 106 um.
[INFO ANT-0002] Found 0 net violations.
Design area 303 um^2 20% utilization.
flow: wrote build/block/parity.odb and build/block/parity.def
"""


def test_clean_log_gives_its_figures():
    assert route.summary(CLEAN, "flow.log") == {"violations": 0, "antenna": 0, "wire_um": 106.0,
                                                "cell_um2": 303.0, "utilisation_pct": 20.0}


def test_last_violation_count_is_taken():
    log = CLEAN.replace("Number of violations = 0.", "Number of violations = 7.\n[INFO DRT-0199]   Number of violations = 2.")
    assert route.summary(log, "flow.log")["violations"] == 2


def test_pin_not_found_stops_the_flow():
    log = "[WARNING STA-0201] parity.v line 12, instance xor_l1_0 port q not found.\n"
    with pytest.raises(route.RouteError, match="linking the netlist warned"):
        route.check_link(log, "link.log")


def test_lef_notice_does_not_stop_the_link():
    route.check_link(CLEAN.splitlines()[0] + "\nlink: 12 instances\n", "link.log")


@pytest.mark.parametrize("text, message", [
    (CLEAN.replace("flow: wrote", "flow: stopped"), "did not reach its end"),
    (CLEAN.replace("Total wire length = 106 um.\n", ""), "no routing result"),
    (CLEAN + "[ERROR DRT-0509] -bottom_routing_layer is deprecated.\n", "DRT-0509"),
])
def test_unfinished_or_failed_flow_fails(text, message):
    with pytest.raises(route.RouteError, match=message):
        route.summary(text, "flow.log")


def test_missing_log_fails(tmp_path):
    with pytest.raises(route.RouteError, match="does not exist"):
        route.read_log(tmp_path / "flow.log")


@pytest.mark.skipif(not shutil.which("openroad") or not os.environ.get("FLOW_HOME"),
                    reason="OpenROAD and its platforms are not here")
def test_netlist_with_an_unknown_pin_stops_at_the_link(tmp_path, root):
    netlist = tmp_path / "parity.v"
    netlist.write_text("module parity (x, y);\ninput x;\noutput y;\ninv_1 u0 (.A(x), .Q(y));\nendmodule\n")
    tracks = tmp_path / "tracks.tcl"
    tracks.write_text("# the link stops before the tracks are read\n")
    env = dict(os.environ, PYTHONPATH=str(root / "src"))
    run = subprocess.run([sys.executable, "-m", "ovrail.route", "--netlist", str(netlist), "--tracks", str(tracks),
                          "--out", str(tmp_path / "out")], cwd=root, env=env, capture_output=True, text=True)
    print(run.stdout + run.stderr)
    assert run.returncode == 1
    assert "linking the netlist warned" in run.stderr and "Traceback" not in run.stderr
    assert not (tmp_path / "out" / "parity.odb").exists()
