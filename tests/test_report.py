"""Cell figures report"""

import hashlib
import json
import os
import re
import subprocess
import sys

import pytest

from ovrail import catalog as cell_list
from ovrail import report

from conftest import ROOT

CASES = ROOT / "tests" / "cases"

# thresholds of a full-swing library and of the reduced-swing one, in % of the supply
FULL = {"input": 50.0, "output": 50.0, "low": 20.0, "high": 80.0}
PN = {"input": 30.0, "output": 30.0, "low": 10.0, "high": 45.0}
HEADER_MAIN = {"path": "lib/ovrail_tt.lib", "cells": ["inv_1"], "percent": FULL, "main": True}
HEADER_PN = {"path": "lib/ovrail_pn_tt.lib", "cells": ["xor2pn_1"], "percent": PN, "main": False}
HEADER_KIT = {"path": "kit.lib", "cells": None, "percent": FULL, "main": False}
# the xor2pn_1 tree's own figures, beside those that report_trees3.rpt gives
REDUCED = {"derate": (20.0, "-late -cell_delay"), "energy": None,
           "libraries": ["lib/ovrail_pn_tt.lib", "lib/ovrail_pn_ss.lib"], "percent": PN, "main_percent": FULL}


def command(*words):
    # the run's record is refused before the kit is read, so any PDK_ROOT serves
    return subprocess.run([sys.executable, "-m", "ovrail.report", *map(str, words)], cwd=ROOT,
                          capture_output=True, text=True,
                          env=os.environ | {"PYTHONPATH": str(ROOT / "src"), "PDK_ROOT": os.environ.get("PDK_ROOT", "")
                                            or str(ROOT)})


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


# Record of the run

def test_clean_commit_is_stated():
    assert report.run_commit(CASES / "report_commit.txt") == "1a2b3c4"
    assert report.header_lines(("1a2b3c4", ("0,1", 2)), "OPEN")[2] == (
        "This page is generated by `python -m ovrail.report` from the run of `make test` on commit 1a2b3c4, "
        "which could use 2 CPUs (0,1) and ended OPEN. Rerun the generator to change it.")


def test_dirty_commit_is_refused():
    with pytest.raises(report.ReportError, match="records 1a2b3c4-dirty, a run with uncommitted changes"):
        report.run_commit(CASES / "report_commit_dirty.txt")


@pytest.mark.parametrize("text, message", [(None, "does not exist"), ("unknown\n", "names no commit"),
                                           ("", "names no commit"), ("1a2b3c\n", "names no commit"),
                                           ("1a2b3c4\n1a2b3c4\n", "names no commit")])
def test_missing_or_garbled_commit_fails(tmp_path, text, message):
    path = tmp_path / "commit.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(report.ReportError, match=message):
        report.run_commit(path)


@pytest.mark.parametrize("text, expected", [("0-7 8\n", ("0-7", 8)), ("0,1 2\n", ("0,1", 2)),
                                            ("0,2-5,7 6\n", ("0,2-5,7", 6)), ("3 1", ("3", 1))])
def test_cores_are_read(tmp_path, text, expected):
    path = tmp_path / "cores.txt"
    path.write_text(text)
    assert report.run_cores(path) == expected


@pytest.mark.parametrize("text, message", [
    (None, "does not exist; run make test"),
    ("", "not a CPU list and its count"),
    ("0-7\n", "not a CPU list and its count"),
    ("0-7\n8\n", "not a CPU list and its count"),
    ("taskset -c 0,1\n", "not a CPU list and its count"),
    ("0-7 eight\n", "not a CPU list and its count"),
    ("7-0 8\n", "the range 7-0, which runs backwards"),
    ("0-7 9\n", "lists 8 CPUs in 0-7 but gives the count 9"),
    ("0-7 7\n", "lists 8 CPUs in 0-7 but gives the count 7"),
])
def test_missing_or_garbled_cores_fail(tmp_path, text, message):
    path = tmp_path / "cores.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(report.ReportError, match=message):
        report.run_cores(path)


def test_run_text_counts_one_cpu():
    assert report.run_text("1a2b3c4", ("3", 1)) == "commit 1a2b3c4, which could use 1 CPU (3)"


@pytest.mark.parametrize("count, note", [(2, False), (8, True)])
def test_stage_note_names_a_run_on_other_than_2_cores(count, note):
    text = report.stage_note(579, ("0-7" if count == 8 else "0,1", count))
    assert text.startswith("`make test` took 579 s in all")
    assert ("so it does not show the time on 2" in text) == note


def fails_in_one_line(run, message):
    print(run.stdout, run.stderr)
    assert run.returncode == 1
    assert run.stderr.count("\n") == 1 and run.stderr.startswith("report: ") and message in run.stderr


@pytest.mark.parametrize("commit, cores, message", [
    ("report_commit_dirty.txt", "report_cores.txt", "a run with uncommitted changes"),
    ("none.txt", "report_cores.txt", "none.txt does not exist; run make test first"),
    ("report_commit.txt", "none.txt", "none.txt does not exist; run make test, which records the CPUs"),
    ("report_commit.txt", "report_commit.txt", "not a CPU list and its count"),
    ("report_not_utf8.txt", "report_cores.txt", "report_not_utf8.txt: is not UTF-8 text (byte 0xe9 at offset 9)"),
])
def test_command_refuses_the_run_in_one_line(tmp_path, commit, cores, message):
    out = tmp_path / "cells.md"
    run = command("--out", out, "--commit", CASES / commit, "--cores", CASES / cores)
    fails_in_one_line(run, message)
    assert not out.exists()


# Files that are not UTF-8

NOT_UTF8 = CASES / "report_not_utf8.txt"


@pytest.mark.parametrize("read", [
    report.lef_sizes, report.lef_classes, lambda path: report.read_liberty(path, ["inv_1"]),
    lambda path: report.wiring_on(path, "y"), report.stage_times, report.signoff_figures, report.run_commit,
    report.run_cores, lambda path: report.pin_access(path, ["a"]), lambda path: report.derate_lines(path, "x"),
    report.derate_limit, lambda path: report.input_energy(path, path, "1a2b3c4"), report.block_timing,
    lambda path: report.tree_cells(path, {}), report.model_sets,
])
def test_reader_refuses_a_file_that_is_not_utf8(read):
    with pytest.raises(report.ReportError, match=r"report_not_utf8.txt: is not UTF-8 text \(byte 0xe9 at offset 9\)$"):
        read(NOT_UTF8)


# Derate

def test_derate_takes_the_largest_late_factor_in_either_order(tmp_path):
    lines = (CASES / "datasheet_derate.tcl").read_text().splitlines()
    assert report.derate_factor(CASES / "datasheet_derate.tcl", "xor2tg_1") == (1.42, "-late -cell_delay -rise")
    path = tmp_path / "derate.tcl"
    path.write_text("\n".join(reversed(lines)) + "\n")
    assert report.derate_factor(path, "xor2tg_1") == (1.42, "-late -cell_delay -rise")


def test_missing_derate_fails_in_the_report(tmp_path):
    with pytest.raises(report.ReportError, match="derate .* does not exist; run make derate"):
        report.derate_factor(tmp_path / "none.tcl", "xor2tg_1")


def test_derate_of_the_case():
    assert report.derate_factor(CASES / "report_derate.tcl", "xor2tg_1") == (2.5, "-late -cell_delay")


# Block timing and netlist

def test_block_timing_is_read():
    assert report.block_timing(CASES / "report_timing.rpt") == {
        "slew_ns": 0.05, "corners": {"tt": (0.5, 0.7), "ss": (0.6, 0.9)}}


@pytest.mark.parametrize("change, message", [
    (("ss worst input to output 0.6000 ns, 0.9000 ns with the derate\n", ""), "no summary line for ss"),
    (("tt worst input to output 0.5000 ns, 0.7000 ns", "tt worst input to output 0.5000 ns, 0.7000 ps"),
     "no summary line for tt"),
    (("ss worst input to output 0.6000 ns", "tt worst input to output 0.6000 ns"), "gives the worst delay at tt twice"),
    (("input slew 0.05 ns, no output load", "no output load"), "does not state an input slew and no output load"),
    (("input slew 0.05 ns, no output load", "input slew 0.05 ns, 10 fF on every output"),
     "does not state an input slew and no output load"),
])
def test_garbled_block_timing_fails(tmp_path, change, message):
    path = tmp_path / "timing.rpt"
    path.write_text((CASES / "report_timing.rpt").read_text().replace(*change))
    with pytest.raises(report.ReportError, match=message):
        report.block_timing(path)


def test_missing_block_timing_fails(tmp_path):
    with pytest.raises(report.ReportError, match="does not exist; run make timing"):
        report.block_timing(tmp_path / "timing.rpt")


@pytest.fixture(scope="module")
def listed():
    return cell_list.load_list(ROOT / "cells" / "cells.toml")


def test_tree_leaves_out_taps_fillers_ties_and_spares(listed):
    assert report.tree_cells(CASES / "report_tree.v", listed) == {"xor2tg_1": 3, "inv_1": 5}


def test_tree_with_an_unlisted_cell_fails(tmp_path, listed):
    path = tmp_path / "tree.v"
    path.write_text((CASES / "report_tree.v").read_text().replace("inv_1 inv_p_l2_0", "absent_1 absent_p_l2_0"))
    with pytest.raises(report.ReportError, match="instance absent_p_l2_0 is of absent_1, which is not in the cell "
                                                 "list"):
        report.tree_cells(path, listed)


def test_tree_without_logic_fails(tmp_path, listed):
    path = tmp_path / "tree.v"
    path.write_text("module empty ();\n    tap_1 TAP_0 ();\nendmodule\n")
    with pytest.raises(report.ReportError, match="holds no logic cell"):
        report.tree_cells(path, listed)


def test_missing_netlist_of_the_block_fails(tmp_path, listed):
    with pytest.raises(report.ReportError, match="does not exist; run make block"):
        report.tree_cells(tmp_path / "none.v", listed)


# Tree figures against sums worked out from the report_tree cases

KIT = "sky130_fd_sc_hd__xor2_1"
KIT_TIMING = CASES / "report_kit_timing.rpt"


def read_trees(path, listed, kit=KIT_TIMING):
    # read the block's trees and the kit's, then set each against the kit's as the report does
    timing = report.block_trees(path, listed)
    timing["kit"] = report.kit_trees(kit, KIT)
    timing["ratios"] = report.tree_ratios(timing, timing["kit"], path)
    return timing


@pytest.fixture
def tree(listed):
    path = CASES / "report_tree.lib"
    library, cells = report.read_liberty(path, ["xor2tg_1", "inv_1", KIT])
    figures = {name: report.cell_figures(library, cell, 0.05, 0.002, path) for name, cell in cells.items()}
    counts = report.tree_cells(CASES / "report_tree.v", listed)
    factor = report.derate_factor(CASES / "report_derate.tcl", "xor2tg_1")[0]
    return report.tree_figures(figures, report.lef_sizes(CASES / "report_tree.lef"), KIT, factor, counts), counts


def test_tree_figures_by_hand(tree):
    # xor2tg_1 40 ps, 1 fJ, 8 um2; inv_1 50 ps, 6 fJ, 6 um2; the kit cell 150 ps, 16 fJ, 9 um2; derate 2.5
    figures, _ = tree
    assert figures["xor"] == pytest.approx({"delay": 40.0, "derated": 100.0, "energy": 1.0})
    a_side, b_side = figures["nodes"]
    assert (a_side["side"], a_side["inverters"]) == ("a", 1) and (b_side["side"], b_side["inverters"]) == ("b", 2)
    assert {key: a_side[key] for key in ("area", "delay", "derated", "energy")} == pytest.approx(
        {"area": 14.0, "delay": 90.0, "derated": 150.0, "energy": 7.0})
    assert {key: b_side[key] for key in ("area", "delay", "derated", "energy")} == pytest.approx(
        {"area": 20.0, "delay": 140.0, "derated": 200.0, "energy": 13.0})
    assert figures["kit"] == pytest.approx({"area": 9.0, "delay": 150.0, "energy": 16.0})
    # 3 xor2tg_1 and 5 inv_1
    assert figures["tree_area"] == pytest.approx(54.0)


def test_tree_section_by_hand(tree, listed):
    figures, _ = tree
    timing = read_trees(CASES / "report_trees3.rpt", listed)
    text = "\n".join(report.tree_section(figures, KIT, (2.5, "-late -cell_delay"), timing, None, REDUCED))
    print(text)
    assert "| Delay with ideal edges (ps) | 40.0 | 150.0 |" in text
    assert "| Delay with the derate (ps) | 100.0 | - |" in text
    assert "| Energy at its rails (fJ) | 1.000 | 16.000 |" in text
    assert "| drives a and an of the next level | `xor2tg_1`, `inv_1` (an) | 14.000 | 90.0 | 150.0 | 7.000 |" in text
    assert ("| drives b and bn of the next level | `xor2tg_1`, `inv_1` (bn), `inv_1` (b) | 20.000 | 140.0 | 200.0 "
            "| 13.000 |") in text
    assert f"| a node of the kit's tree | `{KIT}` | 9.000 | 150.0 | - | 16.000 |" in text
    assert f"| the kit's `{KIT}` tree | p | 3 `{KIT}` | 40.0 | 46.0 | 0.600 | 0.600 | 0.800 | 0.800 | 25.0 | 24.0 |" in text
    # 69 / 46, 0.9 / 0.6 and 19.5 / 24, a hand calculation
    assert "| the `xor2s_1` tree | 1.500 | 1.500 | 1.500 | 1.500 | 1.500 | 1.200 | 1.208 |" in text
    assert "| the `xor2pn_1` tree | 1.957 | 1.333 | 4.000 | 1.250 | 3.750 | 0.800 | 0.812 |" in text
    assert "timed with an input slew of 50.0 ps and no output load" in text
    assert "the users' tree of `sky130_fd_sc_hd__xor2_1` that `make kit-tree` builds" in text
    assert "at our tt and ss" in text and "stated in the plan" not in text
    assert "The energy drawn through b and bn of `xor2tg_1` is not in this run" in text
    assert "The energy drawn through b and bn of `xor2pn_1` is not in this run" in text


@pytest.mark.parametrize("case, ours, reduced", [
    ("report_trees3.rpt", "0.500 | 0.700 | 0.600 | 0.900", "0.800 | 2.400 | 1.000 | 3.000"),
    ("report_trees3_tg_slowest.rpt", "1.300 | 3.500 | 1.600 | 4.000", "0.400 | 1.000 | 0.500 | 1.300"),
], ids=["xor2s_1 tree slowest", "xor2tg_1 tree slowest"])
def test_each_tree_takes_its_own_delays_in_either_order(tree, listed, case, ours, reduced):
    figures, _ = tree
    timing = read_trees(CASES / case, listed)
    text = "\n".join(report.tree_section(figures, KIT, (2.5, "-late -cell_delay"), timing, None, REDUCED))
    assert f"| the `xor2tg_1` tree | p, pn | 3 `xor2tg_1`, 5 `inv_1` | 54.0 | 69.0 | {ours} | 40.0 | 39.0 |" in text
    assert f"| the `xor2pn_1` tree | q, qn | 3 `xor2pn_1`, 6 `inv_1` | 75.0 | 90.0 | {reduced} | 20.0 | 19.5 |" in text
    assert "| the `xor2s_1` tree | s, sn | 6 `xor2s_1` | 54.0 | 69.0 | 0.900 | 0.900 | 1.200 | 1.200 | 30.0 | 29.0 |" in text


def test_tree_section_gives_the_input_energy(tree, listed):
    figures, _ = tree
    timing = read_trees(CASES / "report_trees3.rpt", listed)
    energy = {"load_fF": 10.0, "corners": {"tt": {"supply_bare_fJ": 15.25, "supply_load_fJ": 47.5},
                                           "ss": {"supply_bare_fJ": 15.5, "supply_load_fJ": 48.0}}}
    reduced = {"load_fF": 10.0, "corners": {
        "tt": {"supply_bare_fJ": 3.5, "supply_load_fJ": 23.25, "swing_V": 1.1, "expected_fJ": 19.8},
        "ss": {"supply_bare_fJ": 3.75, "supply_load_fJ": 21.5, "swing_V": 1.0, "expected_fJ": 18.0}}}
    text = "\n".join(report.tree_section(figures, KIT, (2.5, "-late -cell_delay"), timing, energy,
                                         REDUCED | {"energy": reduced}))
    assert ("energy drawn through b and bn of `xor2tg_1` a cycle: 15.25 fJ at tt and 15.50 fJ at ss with y unloaded, "
            "and 47.50 and 48.00 fJ with 10 fF on y") in text
    assert ("energy drawn through b and bn of `xor2pn_1` a cycle: 3.50 fJ at tt and 3.75 fJ at ss with y unloaded, "
            "and 23.25 and 21.50 fJ with 10 fF on y") in text
    assert ("Its y rises by 1.100 V at tt and 1.000 V at ss only, so the bench checks the load's share against "
            "C V dV with that rise (19.80 and 18.00 fJ) and not against C V2.") in text
    assert "not in this run" not in text


def test_tree_of_a_cell_without_size_fails(tree, listed):
    _, counts = tree
    path = CASES / "report_tree.lib"
    library, cells = report.read_liberty(path, ["xor2tg_1", "inv_1", KIT])
    figures = {name: report.cell_figures(library, cell, 0.05, 0.002, path) for name, cell in cells.items()}
    sizes = report.lef_sizes(CASES / "report_tree.lef")
    del sizes["inv_1"]
    with pytest.raises(report.ReportError, match="inv_1 has no size"):
        report.tree_figures(figures, sizes, KIT, 2.5, counts)


# Input energy bench, its run and its commit

def energy_file(tmp_path, commit="1a2b3c4"):
    netlist = tmp_path / "xor2tg_1.spice"
    netlist.write_text("* netlist\n")
    corner = {"folder": "tt", "supply_load_fJ": 47.7, "supply_bare_fJ": 15.3, "load_share_fJ": 32.4,
              "cv2_fJ": 32.4, "ratio": 1.0, "source_load_fJ": 27.0, "source_bare_fJ": 1.9, "rest_pA": {"a&b": 240.0}}
    path = tmp_path / "result.json"
    path.write_text(json.dumps({"commit": commit, "netlist": "xor2tg_1.spice",
                                "netlist_sha256": hashlib.sha256(b"* netlist\n").hexdigest(), "load_fF": 10.0,
                                "slew_ns": 0.05, "tolerance": 0.02, "corners": {"tt": corner}}))
    return path, netlist


def test_input_energy_of_the_run_reads(tmp_path):
    path, netlist = energy_file(tmp_path)
    assert report.input_energy(path, netlist, "1a2b3c4")["corners"]["tt"]["supply_bare_fJ"] == 15.3


@pytest.mark.parametrize("commit", ["1a2b3c4-dirty", "5e6f7a8"])
def test_input_energy_of_another_commit_fails(tmp_path, commit):
    path, netlist = energy_file(tmp_path, commit)
    with pytest.raises(report.ReportError, match=f"was measured on {commit}, not on commit 1a2b3c4 of the run"):
        report.input_energy(path, netlist, "1a2b3c4")


# Model sets

def test_model_sets_table_is_given():
    text = report.model_sets(CASES / "report_model_sets.md")
    lines = "\n".join(report.model_lines(text))
    assert "| tt | 30.00 | 27.00 | 0.9000 |" in lines and "`make model-sets` gives the study's `tg_delay`" in lines
    assert "libs.tech/combined/sky130.lib.spice" in lines and "libs.tech/ngspice" in lines


def test_absent_model_sets_table_is_said(tmp_path):
    assert report.model_sets(tmp_path / "table.md") is None
    lines = "\n".join(report.model_lines(None))
    assert "`build/model_sets/table.md`, which `make model-sets` writes" in lines and "is not in this run" in lines
    assert "libs.tech/combined/sky130.lib.spice" in lines


@pytest.mark.parametrize("text, message", [
    ("", "holds no single table"),
    ("| Corner | combined (ps) |\n| tt | 30.00 |\n| ss | 35.00 |\n", "holds no single table"),
    ("| Corner | combined (ps) |\n|---|---|\n| tt | 30.00 | 27.00 |\n| ss | 35.00 |\n", "holds no single table"),
    ("| Corner | combined (ps) |\n|---|---|\n| tt | 30.00 |\n\n| ss | 35.00 |\n", "holds no single table"),
    ("| Corner | combined (ps) |\n|---|---|\n| tt | 30.00 |\n", "gives no figure at ss"),
])
def test_garbled_model_sets_table_fails(tmp_path, text, message):
    path = tmp_path / "table.md"
    path.write_text(text)
    with pytest.raises(report.ReportError, match=message):
        report.model_sets(path)


def test_cell_without_an_output_gives_capacitance_and_leakage(root):
    path = root / "tests" / "cases" / "report_diode.lib"
    library, cells = report.read_liberty(path, ["diode_1"])
    figures = report.cell_figures(library, cells["diode_1"], 0.0531329, None, path)
    print(figures)
    assert figures == {"leakage": 0.25, "delay": None, "transition": None, "capacitance": (0.0009, "DIODE"),
                       "energy": None}


def test_cell_with_timing_and_no_output_fails(root):
    path = root / "tests" / "cases" / "report_diode.lib"
    library, cells = report.read_liberty(path, ["broken_1"])
    with pytest.raises(report.ReportError, match="broken_1 has timing but no output"):
        report.cell_figures(library, cells["broken_1"], 0.0531329, None, path)


def test_tree_leaves_out_diodes_and_decaps(tmp_path, listed):
    path = tmp_path / "tree.v"
    text = (CASES / "report_tree.v").read_text().replace(
        "    tap_1 TAP_0 ();\n",
        "    tap_1 TAP_0 ();\n    diode_2 diode_x0 (.DIODE(x0));\n    decap_4 FILLER_0_1 ();\n    fill_2 FILLER_0_2 ();\n")
    path.write_text(text)
    assert report.tree_cells(path, listed) == {"xor2tg_1": 3, "inv_1": 5}


# Cells of several gates and output buffers

GATES = CASES / "report_gates.lib"


@pytest.fixture(scope="module")
def gated():
    return cell_list.load_list(CASES / "report_gates.toml")


def test_kit_cell_of_a_cell_and_of_each_gate(gated):
    assert report.kit_gates("buf_2", gated["buf_2"]) == [(None, "sky130_fd_sc_hd__buf_2")]
    assert report.kit_gates("spare_1", gated["spare_1"]) == [
        (["Y1"], "sky130_fd_sc_hd__inv_1"), (["Y2"], "sky130_fd_sc_hd__nand2_1"), (["Y3"], "sky130_fd_sc_hd__nor2_1")]
    assert report.kit_names(gated)[-3:] == ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__nand2_1",
                                            "sky130_fd_sc_hd__nor2_1"]


@pytest.mark.parametrize("change, message", [
    ({"kit_cell": "sky130_fd_sc_hd__inv_1"}, "needs kit_cell or kit_cells, and not both"),
    ({"kit_cells": None}, "needs kit_cell or kit_cells, and not both"),
    ({"kit_cells": {"Y1": "sky130_fd_sc_hd__inv_1", "Y2": "sky130_fd_sc_hd__nand2_1"}},
     "not one kit cell name for each"),
    ({"kit_cells": {"Y1": "a", "Y2": "b", "Y3": "c", "Y4": "d"}}, "not one kit cell name for each"),
    ({"kit_cells": {"Y1": "a", "Y2": "b", "Y3": 3}}, "not one kit cell name for each"),
    ({"kit_cells": ["a", "b", "c"]}, "not one kit cell name for each"),
])
def test_garbled_kit_cells_fail(gated, change, message):
    entry = {key: value for key, value in (gated["spare_1"] | change).items() if value is not None}
    with pytest.raises(report.ReportError, match=f"cells/cells.toml: spare_1 .*{message}"):
        report.kit_gates("spare_1", entry)


def test_kit_cells_of_one_output_fail(gated):
    with pytest.raises(report.ReportError, match="not one kit cell name for each of its outputs \\(X\\)"):
        report.kit_gates("buf_2", {"outputs": ["X"], "kit_cells": {"X": "sky130_fd_sc_hd__buf_2"}})


def gate_figures(outputs):
    library, cells = report.read_liberty(GATES, ["pair_1"])
    return report.cell_figures(library, cells["pair_1"], 0.05, 0.002, GATES, outputs)


def test_each_gate_takes_its_own_arcs_and_inputs():
    # the inverter's figures are the largest of the cell, so the NAND2 shows that it reads its own alone
    nand = gate_figures(["Y2"])
    assert nand["delay"] == (pytest.approx(0.05), "B2 to Y2, when A2, fall")
    assert nand["transition"] == (pytest.approx(0.045), "A2 to Y2, when B2, rise")
    assert nand["energy"] == (pytest.approx(0.003), "B2 to Y2, when A2")
    assert nand["capacitance"] == (0.0025, "B2")
    assert nand["leakage"] is None and nand["whole_leakage"] == 0.3
    inverter = gate_figures(["Y1"])
    assert inverter["delay"] == (pytest.approx(0.09), "A1 to Y1, negative unate, rise")
    assert inverter["capacitance"] == (0.004, "A1")
    assert gate_figures(None)["delay"] == inverter["delay"] and gate_figures(None)["leakage"] == 0.3


def test_gate_without_its_output_fails():
    with pytest.raises(report.ReportError, match="pair_1 has no output Y3 with a function"):
        gate_figures(["Y3"])


def test_gate_rows_and_the_leakage_of_the_whole_cell(root):
    listed = {"pair_1": {"outputs": ["Y1", "Y2"], "kit_cells": {"Y1": "kit_inv", "Y2": "kit_nand"}}}
    rows, ours, kit = report.timing_rows(listed, GATES, GATES, root / "tests" / "cases" / "two_macros.lef")
    assert [(name, outputs, kit_cell) for name, outputs, kit_cell, *_ in rows] == [
        ("pair_1", ["Y1"], "kit_inv"), ("pair_1", ["Y2"], "kit_nand")]
    assert rows[1][5]["delay"] == (pytest.approx(0.07), "A to Y, negative unate, rise")
    # the kit cell's input power table is the pin's own energy, no arc, and stays out of the switching energy
    assert rows[1][5]["energy"] == (pytest.approx(0.0052), "B to Y")
    text = "\n".join(report.timing_section(rows, ours, kit, {(4.08, 2.72)}, [("liberty", 10, 0)],
                                           [HEADER_MAIN | {"cells": ["pair_1"]}, HEADER_KIT], {"pair_1": str(GATES)}))
    print(text)
    assert ("| `pair_1` Y2 | `report_gates.lib` | `kit_nand` | 10.000 | 50.0 (B2 to Y2, when A2, fall) "
            "| 70.0 (A to Y, negative unate, rise) |") in text
    assert "| 2.50 (B2) | 2.20 (A) | - | 0.15 |" in text
    assert ("`pair_1` holds 2 gates, each set beside its own kit cell. Its leakage, 0.3 nW on average over its "
            "input states, is that of every gate at once, against 0.25 nW for its kit cells together") in text


def test_size_of_a_cell_of_gates_against_its_kit_cells_together(gated):
    ours = {"buf_2": (2.3, 4.08), "spare_1": (3.22, 4.08)}
    kit = {"sky130_fd_sc_hd__buf_2": (1.84, 2.72), "sky130_fd_sc_hd__inv_1": (1.38, 2.72),
           "sky130_fd_sc_hd__nand2_1": (1.38, 2.72), "sky130_fd_sc_hd__nor2_1": (1.38, 2.72)}
    listed = {name: gated[name] for name in ("buf_2", "spare_1")}
    rows, heights = report.size_rows(listed, ours, kit, 0.46)
    # 3.22 x 4.08 = 13.1376 against 3 x 1.38 x 2.72 = 11.2608
    assert rows == ["| `buf_2` | 5 | 2.30 | 9.384 | `sky130_fd_sc_hd__buf_2` | 5.005 | 1.87 |",
                    "| `spare_1` | 7 | 3.22 | 13.138 | `sky130_fd_sc_hd__inv_1`, `sky130_fd_sc_hd__nand2_1` and "
                    "`sky130_fd_sc_hd__nor2_1` together | 11.261 | 1.17 |"]
    assert heights == {(4.08, 2.72)}


def test_tree_leaves_out_buffers_and_spares_of_several_gates(gated):
    counts, buffers = report.block_cells(CASES / "report_tree_gates.v", gated)
    assert counts == {"xor2tg_1": 3, "inv_1": 5} and buffers == {"buf_2": 2}
    assert report.tree_cells(CASES / "report_tree_gates.v", gated) == counts


def test_spare_on_a_logic_net_is_counted(tmp_path, gated):
    path = tmp_path / "tree.v"
    text = (CASES / "report_tree_gates.v").read_text()
    old = "spare_1 gates_spare_1 (.A1(spare_lo), .A2(spare_lo), .B2(spare_lo), .A3(spare_lo), .B3(spare_lo)"
    assert text.count(old) == 1
    path.write_text(text.replace(old, "spare_1 gates_spare_1 (.A1(y_l1_0), .A2(x0), .B2(x1), .A3(x2), .B3(x3)"))
    assert report.block_cells(path, gated)[0] == {"xor2tg_1": 3, "inv_1": 5, "spare_1": 1}


@pytest.mark.parametrize("function, buffer", [("A", True), ("(A)", True), ("!A", False), ("A&A", False)])
def test_buffer_is_a_cell_that_copies_one_input(function, buffer):
    entry = {"inputs": ["A"], "outputs": ["X"], "functions": {"X": function}}
    assert report.is_buffer("cell_1", entry) is buffer


@pytest.mark.parametrize("functions, message", [({}, "no function for each output"),
                                                ({"X": "A &"}, "a function that cannot be read")])
def test_buffer_without_a_readable_function_fails(functions, message):
    with pytest.raises(report.ReportError, match=f"cell_1 {message}"):
        report.is_buffer("cell_1", {"inputs": ["A"], "outputs": ["X"], "functions": functions})


def test_tree_section_names_the_output_buffers(tree, listed):
    figures, _ = tree
    timing = read_trees(CASES / "report_trees3.rpt", listed)
    text = "\n".join(report.tree_section(figures, KIT, (2.5, "-late -cell_delay"), timing, None, REDUCED))
    assert ("The taps, fillers, decaps, antenna diodes, tie cell and the spares tied to it belong to no tree. "
            "The cells and logic area below leave out the output buffers (2 `buf_2` in each tree).") in text
    assert "its worst input-to-output delay through its output buffers, timed with an input slew" in text
    assert "It gives p alone through 1 `sky130_fd_sc_hd__buf_2`" in text


# Cells of their own library

MAIN_LIB = CASES / "report_main_tt.lib"
PN_LIB = CASES / "report_pn_tt.lib"
OWN = {"inv_1": {"kit_cell": "kit_inv", "outputs": ["Y"]},
       "pass_1": {"kit_cell": "kit_nand", "outputs": ["y"], "library": "pn"}}


def own_rows(paths):
    return report.library_rows(OWN, paths, GATES, CASES / "two_macros.lef")


def test_cell_is_read_from_its_own_library():
    rows, files, ours, _ = own_rows({"": MAIN_LIB, "pn": PN_LIB})
    assert files == {"inv_1": str(MAIN_LIB), "pass_1": str(PN_LIB)}
    assert [row[0] for row in rows] == ["inv_1", "pass_1"] and ours == (27.0, 1.8)
    # 0.0838 ns is in the own library alone
    assert rows[1][4]["delay"] == (pytest.approx(0.0838), "a to y, non unate, rise")
    assert rows[0][4]["delay"] == (pytest.approx(0.0533), "A to Y, negative unate, rise")


def test_cell_of_an_own_library_is_not_in_the_main_one():
    with pytest.raises(report.ReportError, match="report_main_tt.lib has no cell pass_1"):
        own_rows({"": MAIN_LIB, "pn": MAIN_LIB})


def test_missing_own_library_fails(tmp_path):
    with pytest.raises(report.ReportError, match=r"Liberty .*ovrail_pn_tt.lib does not exist"):
        own_rows({"": MAIN_LIB, "pn": tmp_path / "ovrail_pn_tt.lib"})


def test_library_without_a_file_fails():
    with pytest.raises(report.ReportError, match="pass_1 is in the library 'pn', and no Liberty file is given"):
        own_rows({"": MAIN_LIB})


def test_libraries_at_other_conditions_fail(tmp_path):
    path = tmp_path / "ovrail_pn_tt.lib"
    path.write_text(PN_LIB.read_text().replace("temperature : 27.0;", "temperature : 25.0;"))
    with pytest.raises(report.ReportError, match="is at 25 C and 1.8 V, but .*report_main_tt.lib at 27 C and 1.8 V"):
        own_rows({"": MAIN_LIB, "pn": path})


def test_library_paths_follow_the_characteriser(listed):
    libraries = report.own_libraries(listed)
    assert {library: [str(path) for path in item["paths"].values()] for library, item in libraries.items()} == {
        "": ["lib/ovrail_tt.lib", "lib/ovrail_ss.lib"], "pn": ["lib/ovrail_pn_tt.lib", "lib/ovrail_pn_ss.lib"]}
    assert libraries["pn"]["cells"] == ["xor2pn_1"] and "xor2tg_1" in libraries[""]["cells"]


# Thresholds of each library

PN_ENTRY = {"kit_cell": "kit_nand", "outputs": ["y"], "library": "pn",
            "thresholds": {"input": 0.3, "output": 0.3, "slew": [0.1, 0.45]}, "high_level": 0.5}


def library_folder(tmp_path, pn_ss=None, skip=()):
    """Case libraries under the names that the characteriser gives them."""
    texts = {"ovrail_tt.lib": MAIN_LIB.read_text(), "ovrail_ss.lib": MAIN_LIB.read_text(),
             "ovrail_pn_tt.lib": PN_LIB.read_text(), "ovrail_pn_ss.lib": pn_ss or PN_LIB.read_text()}
    for name, text in texts.items():
        if name not in skip:
            (tmp_path / name).write_text(text)
    return report.own_libraries({"inv_1": OWN["inv_1"], "pass_1": PN_ENTRY}, tmp_path)


def test_thresholds_of_each_library(tmp_path):
    headers = report.library_headers(library_folder(tmp_path), MAIN_LIB)
    assert [(header["cells"], header["percent"], header["main"]) for header in headers] == [
        (["inv_1"], FULL, True), (["pass_1"], PN, False), (None, FULL, False)]


def test_missing_own_library_at_ss_fails(tmp_path):
    with pytest.raises(report.ReportError, match=r"Liberty .*ovrail_pn_ss.lib does not exist"):
        report.library_headers(library_folder(tmp_path, skip=["ovrail_pn_ss.lib"]), MAIN_LIB)


def test_own_library_at_other_thresholds_than_the_list_fails(tmp_path):
    text = PN_LIB.read_text().replace("output_threshold_pct_rise : 30.0", "output_threshold_pct_rise : 35.0")
    with pytest.raises(report.ReportError, match="output_threshold_pct 35 rising and 30 falling"):
        report.library_headers(library_folder(tmp_path, pn_ss=text), MAIN_LIB)
    text = text.replace("output_threshold_pct_fall : 30.0", "output_threshold_pct_fall : 35.0")
    with pytest.raises(report.ReportError, match="take their delays and slews at different thresholds"):
        report.library_headers(library_folder(tmp_path, pn_ss=text), MAIN_LIB)
    for name in ("ovrail_pn_tt.lib", "ovrail_pn_ss.lib"):
        (tmp_path / name).write_text(text)
    libraries = report.own_libraries({"inv_1": OWN["inv_1"], "pass_1": PN_ENTRY}, tmp_path)
    with pytest.raises(report.ReportError, match="takes its output thresholds at 35 %, but cells/cells.toml gives "
                                                 "pass_1 30 %; run make lib"):
        report.library_headers(libraries, MAIN_LIB)


def test_library_without_thresholds_fails():
    with pytest.raises(report.ReportError, match="gives no input_threshold_pct_rise in its header"):
        report.library_headers({"": {"cells": ["pair_1"], "thresholds": report.ch.FULL_SWING,
                                     "paths": {"tt": GATES}}}, MAIN_LIB)


def test_ramp_of_the_point_slew_by_hand():
    # 0.0531329 ns over 35 % and over 60 % of the supply
    assert report.ramp_ps(PN) == pytest.approx(151.808, abs=1e-3)
    assert report.ramp_ps(FULL) == pytest.approx(88.555, abs=1e-3)


def test_timing_section_names_each_library_and_its_thresholds():
    rows, files, ours, kit = own_rows({"": MAIN_LIB, "pn": PN_LIB})
    headers = [HEADER_MAIN | {"path": str(MAIN_LIB)}, HEADER_PN | {"path": str(PN_LIB), "cells": ["pass_1"]},
               HEADER_KIT]
    text = "\n".join(report.timing_section(rows, ours, kit, {(4.08, 2.72)}, [("liberty", 10, 0)], headers, files))
    print(text)
    assert "| `pass_1` | `report_pn_tt.lib` | `kit_nand` | 10.000 | 83.8 (a to y, non unate, rise) |" in text
    assert "| `inv_1` | `report_main_tt.lib` | `kit_inv` | 10.000 | 53.3 (A to Y, negative unate, rise) |" in text
    assert f"| `{PN_LIB}` | `pass_1` | 30 | 30 | 10 and 45 | 151.8 |" in text
    assert f"| `{MAIN_LIB}` | every other cell | 50 | 50 | 20 and 80 | 88.6 |" in text
    assert "| `kit.lib` | the kit's cells | 50 | 50 | 20 and 80 | 88.6 |" in text
    assert ("The delays of `pass_1` run from 30 % of the supply at the input to 30 % at the output, and its slews "
            "are taken from 10 % to 45 %") in text
    assert "therefore not comparable with the kit's, and this page does not convert them" in text
    assert text.count("not comparable") == 1


# Derate of each pass cell

@pytest.mark.parametrize("reverse", [False, True], ids=["xor2tg_1 first", "xor2pn_1 first"])
def test_derate_of_each_pass_cell_in_either_order(tmp_path, reverse):
    lines = (CASES / "report_derate_two.tcl").read_text().splitlines()
    path = tmp_path / "derate.tcl"
    path.write_text("\n".join(lines[:3] + (lines[5:] + lines[3:5] if reverse else lines[3:])) + "\n")
    assert report.derate_factor(path, "xor2tg_1") == (2.218, "-late -cell_delay")
    assert report.derate_factor(path, "xor2pn_1") == (24.411, "-late -cell_delay")


def test_derate_without_the_pn_line_fails(tmp_path):
    path = tmp_path / "derate.tcl"
    path.write_text((CASES / "report_derate_two.tcl").read_text().replace("*/xor2pn_1", "*/xor2pn_10"))
    assert report.derate_factor(path, "xor2tg_1") == (2.218, "-late -cell_delay")
    with pytest.raises(report.ReportError, match="holds no late cell-delay derate for xor2pn_1"):
        report.derate_factor(path, "xor2pn_1")


# Every tree of the block

TREES = CASES / "report_trees3.rpt"


def test_both_trees_are_read(listed):
    timing = read_trees(TREES, listed)
    ours, pn = timing["trees"]["xor2tg_1"], timing["trees"]["xor2pn_1"]
    assert ours["corners"] == {"tt": (0.5, 0.7), "ss": (0.6, 0.9)}
    assert pn["corners"] == {"tt": (0.8, 2.4), "ss": (1.0, 3.0)}
    assert timing["corners"] == {"tt": (0.9, 2.4), "ss": (1.2, 3.0)}
    assert ours["logic"] == {"xor2tg_1": 3, "inv_1": 5} and ours["buffers"] == {"buf_2": 2}
    assert pn["logic"] == {"xor2pn_1": 3, "inv_1": 6} and (pn["area_um2"], pn["logic_um2"]) == (90.0, 75.0)
    assert pn["outputs"] == ("q", "qn") and ours["outputs"] == ("p", "pn")


def test_rest_current_by_hand(tree, listed):
    # 3 x 115.5 = 346.5 nA at tt and 3 x 51.25 = 153.75 nA at ss
    timing = read_trees(TREES, listed)
    rest = timing["rest"]
    assert (rest["receivers"], rest["cell"]) == (3, "inv_1")
    assert rest["total"] == {"tt": report.Decimal("346.5"), "ss": report.Decimal("153.75")}
    text = "\n".join(report.tree_section(tree[0], KIT, (2.5, "-late -cell_delay"), timing, None, REDUCED))
    assert "| 3 `inv_1` | 115.5 | 51.25 | 346.5 | 153.75 |" in text
    assert "takes the current of one from the study's `pn_rest` row in `build/signoff/ovrail/spec/values.csv`" in text
    # 2.4 / 0.8 with the derate of the case's REDUCED, 20, against 2.5
    assert ("The late derate of `xor2pn_1` in `lib/ovrail_derate.tcl` is 20 (`-late -cell_delay`) against 2.5 for "
            "`xor2tg_1`, and with it the tree's worst delay at tt is 3.00 times the one without.") in text
    assert ("adds the delays of `xor2pn_1`, taken from 30 % to 30 % of the supply in `lib/ovrail_pn_tt.lib` and "
            "`lib/ovrail_pn_ss.lib`, to those of `inv_1` and `buf_2`, taken from 50 % to 50 %") in text


def test_rest_current_without_a_figure_is_said(tmp_path, tree, listed):
    path = tmp_path / "timing.rpt"
    lines = TREES.read_text().splitlines()
    lines[[number for number, line in enumerate(lines) if line.startswith("tree xor2pn_1: its")][0]] = (
                 "tree xor2pn_1: its xor2pn_1 outputs drive 3 inv_1, and their current at rest has no figure: "
                 "build/signoff/ovrail/spec/values.csv does not exist")
    # the table says none where the line gives no figure
    text = "\n".join(lines) + "\n"
    text = text.replace("-         346.5     -", "-         none      -").replace("-         153.75    -", "-         none      -")
    path.write_text(text)
    timing = read_trees(path, listed)
    text = "\n".join(report.tree_section(tree[0], KIT, (2.5, "-late -cell_delay"), timing, None, REDUCED))
    assert ("The `xor2pn_1` outputs drive 3 `inv_1`, and their current at rest has no figure in this run: "
            "build/signoff/ovrail/spec/values.csv does not exist") in text


LINES = TREES.read_text().splitlines(keepends=True)


def line_of(start):
    found = [line for line in LINES if line.startswith(start)]
    assert len(found) == 1, start
    return found[0]


@pytest.mark.parametrize("start, message", [
    ("tree xor2tg_1 tt worst", "has no worst delay of the tree of xor2tg_1 at tt"),
    ("tree xor2tg_1 ss worst", "has no worst delay of the tree of xor2tg_1 at ss"),
    ("tree xor2pn_1 tt worst", "has no worst delay of the tree of xor2pn_1 at tt"),
    ("tree xor2pn_1 ss worst", "has no worst delay of the tree of xor2pn_1 at ss"),
    ("tree xor2tg_1: outputs", "gives no cells of the xor2tg_1 tree"),
    ("tree xor2pn_1: outputs", "gives no cells of the xor2pn_1 tree"),
    ("tree xor2pn_1: its", "gives no rest current of the xor2pn_1 tree"),
])
def test_missing_tree_line_fails(tmp_path, listed, start, message):
    path = tmp_path / "timing.rpt"
    path.write_text(TREES.read_text().replace(line_of(start), ""))
    with pytest.raises(report.ReportError, match=message):
        report.block_trees(path, listed)


@pytest.mark.parametrize("start, message", [
    ("tree xor2tg_1 tt worst", "gives the xor2tg_1 tree at tt twice"),
    ("tree xor2pn_1 ss worst", "gives the xor2pn_1 tree at ss twice"),
    ("tree xor2tg_1: outputs", "gives the cells of the xor2tg_1 tree twice"),
    ("tree xor2pn_1: outputs", "gives the cells of the xor2pn_1 tree twice"),
    ("tree xor2pn_1: its", "gives the rest current of the xor2pn_1 tree twice"),
])
def test_doubled_tree_line_fails(tmp_path, listed, start, message):
    path = tmp_path / "timing.rpt"
    path.write_text(TREES.read_text() + line_of(start))
    with pytest.raises(report.ReportError, match=message):
        report.block_trees(path, listed)


@pytest.mark.parametrize("change, message", [
    (("tree xor2tg_1 tt worst input to output 0.5000 ns, 0.7000 ns", "tree xor2tg_1 tt worst input to output 0.5000 "
      "ns, 0.7000 ps"), "cannot read the tree line 'tree xor2tg_1 tt worst"),
    (("tree xor2tg_1: outputs p", "tree xor2xx_1: outputs p"), "cannot read the tree line 'tree xor2xx_1"),
    (("10 cells (3 xor2tg_1, 2 buf_2, 5 inv_1)", "10 cells (3 xor2tg_1, 2 buf_2, 4 inv_1)"),
     "the xor2tg_1 tree gives 10 cells, but 3 xor2tg_1, 2 buf_2, 4 inv_1 are 9"),
    (("3 xor2pn_1, 2 buf_2", "3 absent_1, 2 buf_2"), "the tree holds absent_1, which is not in the cell list"),
    (("346.5 nA at tt", "346 nA at tt"), "'3 x 115.5 nA = 346 nA at tt' is not 3 x 115.5 nA"),
    ((" and 3 x 51.25 nA = 153.75 nA at ss", ""), "the rest current has no figure at ss"),
    (("from pn_rest in build/signoff/ovrail/spec", "from pn_rest in build/signoff/wip-other/spec"),
     "comes from build/signoff/wip-other/spec/values.csv, not from the sign-off of the run"),
    (("\nss worst input to output 1.2000 ns, 3.0000 ns", "\nss worst input to output 1.0000 ns, 3.0000 ns"),
     "the block's worst delay at ss without the derate, 1.0000 ns, is not the slower tree's 1.2000 ns"),
])
def test_garbled_tree_line_fails(tmp_path, listed, change, message):
    path = tmp_path / "timing.rpt"
    text = TREES.read_text()
    assert text.count(change[0]) == 1
    path.write_text(text.replace(*change))
    with pytest.raises(report.ReportError, match=re.escape(message)):
        report.block_trees(path, listed)


def test_trees_must_hold_the_netlist_logic(listed):
    timing = read_trees(TREES, listed)
    counts, buffers = {"xor2tg_1": 3, "xor2pn_1": 3, "xor2s_1": 6, "inv_1": 11}, {"buf_2": 6}
    report.check_tree_cells(timing["trees"], counts, buffers, "timing.rpt", "parity_final.v")
    with pytest.raises(report.ReportError, match="the trees of timing.rpt hold 6 buf_2, 11 inv_1, 3 xor2pn_1, "
                                                 "6 xor2s_1, 3 xor2tg_1, but the logic of parity_final.v is 6 buf_2, "
                                                 "10 inv_1"):
        report.check_tree_cells(timing["trees"], counts | {"inv_1": 10}, buffers, "timing.rpt", "parity_final.v")


def test_reader_of_the_trees_refuses_a_file_that_is_not_utf8(listed):
    with pytest.raises(report.ReportError, match=r"report_not_utf8.txt: is not UTF-8 text"):
        report.block_trees(NOT_UTF8, listed)


def test_missing_trees_report_fails(tmp_path, listed):
    with pytest.raises(report.ReportError, match="does not exist; run make timing"):
        report.block_trees(tmp_path / "timing.rpt", listed)


# Input energy of each pass cell

def pn_energy(tmp_path, **changes):
    netlist = tmp_path / "xor2pn_1.spice"
    netlist.write_text("* netlist\n")
    # C V dV of 10 fF, 1.8 V and a rise of 1.1 V: 19.8 fJ
    corner = {"folder": "tt", "supply_load_fJ": 23.3, "supply_bare_fJ": 3.5, "load_share_fJ": 19.8, "cv2_fJ": 32.4,
              "ratio": 1.0, "source_load_fJ": 27.0, "source_bare_fJ": 1.9, "rest_pA": {"a&b": 240.0}, "vdd": 1.8,
              "swing_V": 1.1, "expected_fJ": 19.8} | changes
    path = report.energy_path(tmp_path / "energy", "xor2pn_1")
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"cell": "xor2pn_1", "commit": "1a2b3c4", "netlist": "xor2pn_1.spice",
                                "netlist_sha256": hashlib.sha256(b"* netlist\n").hexdigest(), "load_fF": 10.0,
                                "slew_ns": 0.05, "tolerance": 0.02, "corners": {"tt": corner}}))
    return path, netlist


def test_input_energy_of_each_cell_reads(tmp_path):
    path, netlist = pn_energy(tmp_path)
    assert path == tmp_path / "energy" / "xor2pn_1" / "result.json"
    result = report.input_energy(path, netlist, "1a2b3c4", "xor2pn_1", reduced=True)
    assert result["corners"]["tt"]["expected_fJ"] == 19.8


def test_input_energy_of_another_cell_fails(tmp_path):
    path, netlist = pn_energy(tmp_path)
    with pytest.raises(report.ReportError, match="holds the figures of 'xor2pn_1', not of xor2tg_1"):
        report.input_energy(path, netlist, "1a2b3c4", "xor2tg_1")


@pytest.mark.parametrize("changes, message", [
    ({"expected_fJ": 32.4}, "gives 32.4 fJ at tt as the load's due, not C V dV = 10 fF x 1.8 V x 1.1 V = 19.8 fJ"),
    ({"swing_V": None}, "gives no number for load_fF and each of vdd, swing_V, expected_fJ at tt"),
    ({"vdd": "1.8"}, "gives no number for load_fF and each of vdd, swing_V, expected_fJ at tt"),
])
def test_reduced_input_energy_without_its_c_v_dv_fails(tmp_path, changes, message):
    path, netlist = pn_energy(tmp_path, **changes)
    with pytest.raises(report.ReportError, match=re.escape(message)):
        report.input_energy(path, netlist, "1a2b3c4", "xor2pn_1", reduced=True)


# The kit's tree and the ratios against it

def test_missing_kit_report_says_that_make_kit_tree_has_not_run(tree, listed, tmp_path):
    timing = read_trees(CASES / "report_trees3_no_kit.rpt", listed, tmp_path / "timing.rpt")
    assert timing["kit"]["missing"] == "make kit-tree has not run"
    text = "\n".join(report.tree_section(tree[0], KIT, (2.5, "-late -cell_delay"), timing, None, REDUCED))
    assert f"| the kit's `{KIT}` tree |" + " make kit-tree has not run |" * 10 in text
    assert "No tree is set against the kit's, since make kit-tree has not run." in text
    assert "| 0.000 |" not in text


def test_kit_report_beside_a_table_without_it_fails(listed):
    with pytest.raises(report.ReportError, match="run make timing after make kit-tree"):
        read_trees(CASES / "report_trees3_no_kit.rpt", listed)


def test_missing_kit_report_beside_a_table_with_it_fails(listed, tmp_path):
    with pytest.raises(report.ReportError, match="which does not exist"):
        read_trees(CASES / "report_trees3.rpt", listed, tmp_path / "timing.rpt")


def test_ratio_by_hand(listed):
    # 0.7 / 0.6 with the derate at tt, and 90 / 46 of area
    ratios = read_trees(CASES / "report_trees3.rpt", listed)["ratios"]
    assert float(ratios["xor2tg_1"][("tt", 1)]) == pytest.approx(0.7 / 0.6)
    assert float(ratios["xor2pn_1"]["area"]) == pytest.approx(90 / 46)


def test_ratio_that_disagrees_with_the_table_fails(listed, tmp_path):
    path = tmp_path / "timing.rpt"
    text = (CASES / "report_trees3.rpt").read_text()
    assert text.count("1.167     4.000") == 1
    path.write_text(text.replace("1.167     4.000", "1.170     4.000"))
    with pytest.raises(report.ReportError, match="with the derate over the kit tree's of xor2tg_1 as 1.170"):
        read_trees(path, listed)


@pytest.mark.parametrize("start, message", [
    ("tree sky130_fd_sc_hd__xor2_1: outputs", "gives no cells of the sky130_fd_sc_hd__xor2_1 tree"),
    ("tree sky130_fd_sc_hd__xor2_1 ss switching", "no switching energy of the sky130_fd_sc_hd__xor2_1 tree at ss"),
    ("tree sky130_fd_sc_hd__xor2_1 tt worst", "has no worst delay of the tree of sky130_fd_sc_hd__xor2_1 at tt"),
])
def test_missing_kit_tree_line_fails(tmp_path, start, message):
    path = tmp_path / "timing.rpt"
    lines = KIT_TIMING.read_text().splitlines(keepends=True)
    path.write_text("".join(line for line in lines if not line.startswith(start)))
    with pytest.raises(report.ReportError, match=message):
        report.kit_trees(path, KIT)


@pytest.mark.parametrize("start, message", [
    ("tree sky130_fd_sc_hd__xor2_1: outputs", "gives the cells of the sky130_fd_sc_hd__xor2_1 tree twice"),
    ("tree sky130_fd_sc_hd__xor2_1 tt switching", "energy of the sky130_fd_sc_hd__xor2_1 tree at tt twice"),
    ("tree sky130_fd_sc_hd__xor2_1 ss worst", "gives the sky130_fd_sc_hd__xor2_1 tree at ss twice"),
    ("tree xor2s_1 tt switching", "gives the switching energy of the xor2s_1 tree at tt twice"),
])
def test_doubled_kit_or_energy_line_fails(tmp_path, listed, start, message):
    path = tmp_path / "timing.rpt"
    source = KIT_TIMING if "sky130" in start else CASES / "report_trees3.rpt"
    lines = source.read_text().splitlines(keepends=True)
    path.write_text("".join(lines) + next(line for line in lines if line.startswith(start)))
    with pytest.raises(report.ReportError, match=message):
        report.kit_trees(path, KIT) if source == KIT_TIMING else report.block_trees(path, listed)


def test_missing_energy_line_of_a_tree_fails(tmp_path, listed):
    path = tmp_path / "timing.rpt"
    lines = (CASES / "report_trees3.rpt").read_text().splitlines(keepends=True)
    path.write_text("".join(line for line in lines if not line.startswith("tree xor2s_1 ss switching")))
    with pytest.raises(report.ReportError, match="no switching energy of the tree of xor2s_1 at ss"):
        report.block_trees(path, listed)


def test_rest_current_in_the_table_must_match_its_line(tmp_path, listed):
    path = tmp_path / "timing.rpt"
    path.write_text((CASES / "report_trees3.rpt").read_text().replace("-         346.5     -", "-         346.0     -"))
    with pytest.raises(report.ReportError, match="gives '346.0' in 'Rest current of the receivers at tt"):
        read_trees(path, listed)


def test_energy_without_a_figure_is_said(tmp_path, tree, listed):
    path = tmp_path / "timing.rpt"
    text = (CASES / "report_trees3.rpt").read_text()
    line = "tree xor2pn_1 tt switching energy of one input edge 20.0000 fJ: made up for the tests"
    assert text.count(line) == 1
    text = text.replace(line, "tree xor2pn_1 tt switching energy of one input edge has no figure: no pn_switch row")
    text = text.replace("40.0      20.0      30.0", "40.0      none      30.0")
    text = text.replace("1.600     0.800     1.200", "1.600     none      1.200")
    path.write_text(text)
    timing = read_trees(path, listed)
    page = "\n".join(report.tree_section(tree[0], KIT, (2.5, "-late -cell_delay"), timing, None, REDUCED))
    assert "| 0.800 | 2.400 | 1.000 | 3.000 | none | 19.5 |" in page
    assert "The `xor2pn_1` tree's energy at tt has no figure: no pn_switch row." in page
    assert "| the `xor2pn_1` tree | 1.957 | 1.333 | 4.000 | 1.250 | 3.750 | none | 0.812 |" in page


def test_trees_report_without_the_table_fails(tmp_path, listed):
    path = tmp_path / "timing.rpt"
    text = (CASES / "report_trees3.rpt").read_text()
    path.write_text(text[:text.index("Every tree of the block")])
    with pytest.raises(report.ReportError, match="gives the table of every tree 0 times, not once"):
        report.block_trees(path, listed)


def test_garbled_kit_tree_line_fails(tmp_path):
    path = tmp_path / "timing.rpt"
    text = KIT_TIMING.read_text()
    assert text.count("4 cells (3 sky130") == 1
    path.write_text(text.replace("4 cells (3 sky130", "5 cells (3 sky130"))
    with pytest.raises(report.ReportError, match="tree gives 5 cells"):
        report.kit_trees(path, KIT)


def test_kit_tree_words_match_the_kit_tree_module():
    from ovrail import kit_tree
    assert (report.KIT_BUFFER, report.KIT_NOT_RUN) == (kit_tree.BUFFER, kit_tree.NOT_RUN)


def test_kit_tree_of_another_kit_fails(tmp_path):
    path = tmp_path / "timing.rpt"
    path.write_text(KIT_TIMING.read_text().replace("tree sky130_fd_sc_hd__xor2_1: outputs", "tree nokit_xor2_1: outputs"))
    with pytest.raises(report.ReportError, match="cannot read the tree line 'tree nokit_xor2_1: outputs"):
        report.kit_trees(path, KIT)
