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


# small table: rows by slew 0.01, 0.03, 0.07 ns and columns by load 0.001, 0.003 pF
SLEWS = [0.01, 0.03, 0.07]
LOADS = [0.001, 0.003]
VALUES = [[1.0, 2.0], [3.0, 5.0], [7.0, 11.0]]


def test_interpolation_between_indices():
    # halfway on both axes: (1 + 2 + 3 + 5) / 4
    assert report.interpolate(SLEWS, LOADS, VALUES, 0.02, 0.002) == pytest.approx(2.75, abs=1e-12)


def test_interpolation_on_an_index():
    assert report.interpolate(SLEWS, LOADS, VALUES, 0.03, 0.003) == pytest.approx(5.0, abs=1e-12)
    # last slew, a quarter of the way along the loads: 7 + (11 - 7) / 4
    assert report.interpolate(SLEWS, LOADS, VALUES, 0.07, 0.0015) == pytest.approx(8.0, abs=1e-12)


@pytest.mark.parametrize("slew, load, what", [(0.0700001, 0.002, "slew"), (0.02, 0.0030001, "load"),
                                              (0.0099999, 0.002, "slew")])
def test_point_past_the_index_fails(slew, load, what):
    with pytest.raises(report.ReportError, match=f"the {what} .* lies outside the index"):
        report.interpolate(SLEWS, LOADS, VALUES, slew, load)


def two_arcs(root, name):
    path = root / "tests" / "cases" / "report_two_arcs.lib"
    library, cells = report.read_liberty(path, [name])
    return report.cell_figures(library, cells[name], 0.01, 0.001, path)


def test_worst_arc_is_the_first(root):
    figures = two_arcs(root, "first_1")
    assert figures["delay"] == (pytest.approx(0.05), "A to Y, negative unate, rise")
    assert figures["transition"] == (pytest.approx(0.04), "A to Y, negative unate, rise")
    assert figures["energy"] == (pytest.approx(0.006), "A to Y")
    assert figures["capacitance"] == (0.003, "A")
    assert figures["leakage"] == 0.5


def test_worst_arc_is_the_second(root):
    figures = two_arcs(root, "second_1")
    assert figures["delay"] == (pytest.approx(0.05), "B to Y, when A, fall")
    assert figures["transition"] == (pytest.approx(0.04), "B to Y, when A, fall")
    assert figures["energy"] == (pytest.approx(0.006), "B to Y")
    assert figures["capacitance"] == (0.003, "B")


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(report.ReportError, match="Liberty .* does not exist"):
        report.read_liberty(tmp_path / "none.lib", ["inv_1"])


def test_missing_kit_cell_fails(root):
    with pytest.raises(report.ReportError, match="has no cell absent_1"):
        report.read_liberty(root / "tests" / "cases" / "report_two_arcs.lib", ["first_1", "absent_1"])


def test_absent_physical_cell_is_left_out(root):
    _, cells = report.read_liberty(root / "tests" / "cases" / "report_two_arcs.lib", ["first_1", "absent_1"],
                                   optional=["absent_1"])
    assert list(cells) == ["first_1"]


def test_garbled_liberty_fails(root):
    with pytest.raises(report.ReportError, match=r"report_garbled.lib:9: cannot be parsed as Liberty"):
        report.read_liberty(root / "tests" / "cases" / "report_garbled.lib", ["broken_1"])


def test_other_time_unit_fails(root, tmp_path):
    path = tmp_path / "ps.lib"
    path.write_text((root / "tests" / "cases" / "report_two_arcs.lib").read_text().replace('"1ns"', '"1ps"'))
    with pytest.raises(report.ReportError, match="time_unit 1ps, not 1ns"):
        report.read_liberty(path, ["first_1"])


def test_commit_of_the_run(tmp_path):
    path = tmp_path / "commit.txt"
    path.write_text("655590f\n")
    assert report.commit(path) == "commit 655590f"
    path.write_text("655590f-dirty\n")
    assert report.commit(path) == "commit 655590f with uncommitted changes"


@pytest.mark.parametrize("text", [None, "unknown\n", ""])
def test_missing_or_garbled_commit_fails(tmp_path, text):
    path = tmp_path / "commit.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(report.ReportError):
        report.commit(path)


ACCESS = """<!-- run note -->
xor2tg_1: 12 instances in one row of 89.70 um at 80 % utilisation

| Pin | Access points | Heights (um) | Heights on the met1 tracks |
|---|---|---|---|
| a | 7 | 1.53, 1.70, 1.87 | 2 |
| b | 7 | 2.89, 3.06, 3.23 | 2 |
"""


def test_pin_access_table_is_kept_without_its_note(tmp_path):
    path = tmp_path / "access.md"
    path.write_text(ACCESS)
    text = report.pin_access(path, ["a", "b"])
    assert text.startswith("xor2tg_1: 12 instances") and "| b | 7 |" in text and "run note" not in text


def test_pin_access_without_a_pin_fails(tmp_path):
    path = tmp_path / "access.md"
    path.write_text(ACCESS)
    with pytest.raises(report.ReportError, match="no row for y"):
        report.pin_access(path, ["a", "b", "y"])


def test_missing_pin_access_fails(tmp_path):
    with pytest.raises(report.ReportError, match="does not exist"):
        report.pin_access(tmp_path / "access.md", ["a"])
