"""Cell figures report"""

import pytest

from ovrail import report


def test_sizes_of_each_macro(root):
    sizes = report.lef_sizes(root / "tests" / "cases" / "two_macros.lef")
    assert sizes == {"first_1": (0.46, 4.08), "second_2": (1.84, 2.72)}


def test_missing_lef_fails(tmp_path):
    with pytest.raises(report.ReportError, match="does not exist"):
        report.lef_sizes(tmp_path / "none.lef")


def test_garbled_size_fails(tmp_path):
    path = tmp_path / "bad.lef"
    path.write_text("MACRO bad_1\n  SIZE 0.46 4.08 ;\nEND bad_1\n")
    with pytest.raises(report.ReportError, match="cannot read the SIZE line"):
        report.lef_sizes(path)


def test_wiring_matches_the_hand_sum(root):
    # 0.25 + 0.125 + 0.5 fF, the sum stated in the case's first line
    assert report.wiring_on(root / "tests" / "cases" / "wiring.spice", "y") == pytest.approx(0.875, abs=1e-9)


def test_wiring_leaves_out_other_nets(root):
    assert report.wiring_on(root / "tests" / "cases" / "wiring.spice", "a") == pytest.approx(0.825, abs=1e-9)


def test_wiring_on_an_absent_net_fails(root):
    with pytest.raises(report.ReportError, match="no wiring capacitor on q"):
        report.wiring_on(root / "tests" / "cases" / "wiring.spice", "q")


def test_garbled_capacitor_fails(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text("Cw0 y VGND 2.5f\n")
    with pytest.raises(report.ReportError, match="cannot read the value"):
        report.wiring_on(path, "y")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(report.ReportError, match="does not exist"):
        report.wiring_on(tmp_path / "none.spice", "y")


def test_stage_times_read(tmp_path):
    path = tmp_path / "stages.txt"
    path.write_text("setup         12 s  exit 0\nsignoff      301 s  exit 1\n")
    assert report.stage_times(path) == [("setup", 12, 0), ("signoff", 301, 1)]


def test_garbled_stage_line_fails(tmp_path):
    path = tmp_path / "stages.txt"
    path.write_text("setup twelve seconds\n")
    with pytest.raises(report.ReportError, match="cannot read the stage line"):
        report.stage_times(path)


def test_empty_stage_file_fails(tmp_path):
    path = tmp_path / "stages.txt"
    path.write_text("")
    with pytest.raises(report.ReportError, match="lists no stage"):
        report.stage_times(path)


def test_report_without_verdict_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text('{"figures": {"xor2tg_1.wiring_fF": 3.3}}')
    with pytest.raises(report.ReportError, match="no verdict"):
        report.signoff_figures(path)


def test_garbled_report_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text('{"figures": ')
    with pytest.raises(report.ReportError, match="cannot be read as JSON"):
        report.signoff_figures(path)
