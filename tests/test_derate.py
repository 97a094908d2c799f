"""Pass input derate"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ovrail import characterize as ch
from ovrail import derate

from conftest import ROOT
from test_commands import command, fails_in_one_line

CASES = ROOT / "tests" / "cases"
LIMIT = derate.LOAD_PF
TT = ch.Corner("tt", "tt", 1.8, 27)
LIBERTY = [ROOT / "lib" / "ovrail_tt.lib", ROOT / "lib" / "ovrail_pn_tt.lib"]


def point(corner="tt", ratio=1.5, load=0.01, edge="rise", pin="b", cell="xor2tg_1"):
    """A point whose ratio is exactly the one given, on a 100 ps cell delay."""
    return derate.Point(corner, 0.05, pin, "!a", load, edge, real_ps=200 + (ratio - 1) * 100, driver_ps=50,
                        cell_ps=100, next_ps=50, cell=cell)


def schematic_cells(tmp_path):
    """The cell list with the schematic netlists of tests/cases in place of the extracted ones."""
    folder = tmp_path / "extracted"
    folder.mkdir()
    for name in ("inv_1", "xor2tg_1", "xor2pn_1"):
        shutil.copy(ROOT / "tests" / "cases" / f"derate_{name}.spice", folder / f"{name}.spice")
    cells, passes = derate.load_cells(ROOT / "cells" / "cells.toml", folder)
    netlists = {name: folder / f"{name}.spice" for name in cells}
    return cells, passes, netlists


def models():
    return os.path.join(os.environ["PDK_ROOT"], str(ch.MODELS))


# Load grid

def test_grid_ends_at_the_limit():
    loads = derate.grid(0.0027)
    assert loads[0] == 0.0027 and loads[-1] == pytest.approx(LIMIT)
    print(f"derate grid: {[round(load * 1e3, 2) for load in loads]} fF")


def test_load_at_the_limit_passes():
    derate.check_loads([0.003, 0.01, LIMIT])


def test_load_just_past_the_limit_fails():
    with pytest.raises(derate.DerateError, match="past the load limit"):
        derate.check_loads([0.003, 0.01, LIMIT * 1.001])


def test_grid_short_of_the_limit_fails():
    with pytest.raises(derate.DerateError, match="short of the load limit"):
        derate.check_loads([0.003, LIMIT * 0.999])


def test_grid_that_does_not_rise_fails():
    with pytest.raises(derate.DerateError, match="does not rise"):
        derate.check_loads([0.01, 0.005, LIMIT])


def test_shares_that_stop_short_fail():
    with pytest.raises(derate.DerateError, match="must end at the load limit"):
        derate.grid(0.0027, shares=(0.5, 0.9))


def test_receiver_as_large_as_the_limit_fails():
    with pytest.raises(derate.DerateError, match="not below the load limit"):
        derate.grid(LIMIT)


# Worst point

@pytest.mark.parametrize("ratios", [(1.9, 2.1), (2.1, 1.9)])
def test_worst_corner_is_taken_in_either_order(ratios):
    found = [point("tt", ratios[0]), point("ss", ratios[1])]
    value, worst = derate.derate_value(found, ["tt", "ss"])
    assert worst.corner == ("ss" if ratios[1] > ratios[0] else "tt")
    assert value == pytest.approx(2.1)


@pytest.mark.parametrize("edges", [("rise", "fall"), ("fall", "rise")])
def test_worst_edge_is_taken_in_either_order(edges):
    found = [point(edge=edges[0], ratio=1.4), point(edge=edges[1], ratio=1.6)]
    assert derate.worst(found).edge == edges[1]


@pytest.mark.parametrize("loads", [(0.005, LIMIT), (LIMIT, 0.005)])
def test_worst_load_is_taken_in_either_order(loads):
    found = [point(load=loads[0], ratio=1.7), point(load=loads[1], ratio=1.3)]
    assert derate.worst(found).load_pf == loads[0]


def test_value_is_rounded_up():
    value, _ = derate.derate_value([point(ratio=1.2341)], ["tt"])
    assert value == pytest.approx(1.235)
    value, _ = derate.derate_value([point(ratio=1.234)], ["tt"])
    assert value == pytest.approx(1.234)


def test_ratio_covers_the_whole_excess():
    # 40 ps over the sum on a 100 ps cell delay: the cell delay derated by 1.4 gives the real delay
    found = point(ratio=1.4)
    assert found.excess_ps == pytest.approx(40)
    assert found.driver_ps + found.cell_ps * found.ratio + found.next_ps == pytest.approx(found.real_ps)


def test_point_just_past_the_limit_fails():
    with pytest.raises(derate.DerateError, match="past the load limit"):
        derate.worst([point(load=LIMIT), point(load=LIMIT * 1.001, ratio=1.1)])


def test_missing_corner_fails():
    with pytest.raises(derate.DerateError, match="no measured points at ss"):
        derate.derate_value([point("tt")], ["tt", "ss"])


def test_no_points_fail():
    with pytest.raises(derate.DerateError, match="no measured points"):
        derate.worst([])


# Runs and their logs

def test_missing_measurement_fails():
    log = "d_k0_0_0            =  1.0e-10\n"
    with pytest.raises(derate.DerateError, match="1 measurements missing: d_k0_0_1"):
        derate.spice_values(log, ["d_k0_0_0", "d_k0_0_1"], "tt")


TWO_STAGES = [derate.Stage("k0", None, 0.0027, 0.0), derate.Stage("k1", None, LIMIT, LIMIT - 0.0027)]


def test_names_cover_both_edges_of_every_stage():
    names = derate.spice_names(TWO_STAGES, (0.05,))
    assert sorted(names) == sorted(f"{kind}_{label}_0_{number}" for kind in "dytuv" for label in ("k0", "k1")
                                   for number in (0, 1))


@pytest.mark.parametrize("lost", ["d", "y", "t", "u", "v"])
def test_log_without_a_first_edge_measurement_fails(lost):
    # every measurement the deck writes, less one of the first edge of the first stage
    names = [f"{kind}_{label}_0_{number}" for label in ("k0", "k1") for number in (0, 1) for kind in "dytuv"]
    log = "".join(f"{name}            =  1.0e-10\n" for name in names if name != f"{lost}_k0_0_0")
    with pytest.raises(derate.DerateError, match=f"1 measurements missing: {lost}_k0_0_0$"):
        derate.spice_values(log, derate.spice_names(TWO_STAGES, (0.05,)), "tt")


def test_garbled_measurement_fails():
    with pytest.raises(derate.DerateError, match="not a number"):
        derate.spice_values("d_k0_0_0            =  failed\n", ["d_k0_0_0"], "tt")


def tool_failure(tmp_path, script):
    with pytest.raises(derate.DerateError) as caught:
        derate.run_tool(["sh", "-c", script], tmp_path, "run.log", "tt")
    print(caught.value)
    return str(caught.value)


def test_failed_tool_fails(tmp_path):
    log = tmp_path / "run.log"
    assert tool_failure(tmp_path, "echo Error: no such model; echo done; exit 0") == \
        f"tt: sh failed (exit 0), see {log}: Error: no such model"
    assert tool_failure(tmp_path, "exit 3") == f"tt: sh failed (exit 3), see {log}: no output"
    assert log.is_file()


def test_failed_tool_gives_the_last_line_of_its_log(tmp_path):
    log = tmp_path / "run.log"
    script = "for n in 1 2 3 4 5 6 7 8 9 10 11 12; do echo step $n; done; echo '  last words  '; echo; exit 2"
    assert tool_failure(tmp_path, script) == f"tt: sh failed (exit 2), see {log}: last words"
    assert "step 12" in log.read_text()
    script = "echo 'Error: first'; echo 'fatal: second'; echo 'after both'; exit 1"
    assert tool_failure(tmp_path, script) == f"tt: sh failed (exit 1), see {log}: fatal: second"
    script = "printf 'Error: at the end of a progress line\\r'; exit 1"
    assert tool_failure(tmp_path, script) == f"tt: sh failed (exit 1), see {log}: Error: at the end of a progress line"


def test_tool_output_not_in_utf8_fails(tmp_path):
    with pytest.raises(derate.DerateError) as caught:
        derate.run_tool(["sh", "-c", "printf 'v = 1\\n\\260C\\n'"], tmp_path, "run.log", "tt")
    assert str(caught.value) == f"{tmp_path / 'run.log'}: is not UTF-8 text (byte 0xb0 at offset 6)"
    assert (tmp_path / "run.log").read_bytes() == b"v = 1\n\xb0C\n"


def test_missing_tool_fails(tmp_path):
    with pytest.raises(derate.DerateError, match="is not on the PATH"):
        derate.run_tool(["nokit-spice"], tmp_path, "run.log", "tt")


def test_missing_path_fails():
    log = "point out_k0 0 rise s0 0.0\npoint out_k0 0 rise out_k0 90.0\n"
    with pytest.raises(derate.DerateError, match="reported no path"):
        derate.sta_paths(log, [("out_k0", 0, "rise"), ("out_k0", 0, "fall")], "tt")
    with pytest.raises(derate.DerateError, match="finds no fall path"):
        derate.sta_paths(log + "nopath out_k0 0 fall\n", [("out_k0", 0, "rise")], "tt")


def test_path_splits_into_driver_cell_and_next():
    path = [("s0n", 0.0), ("db_k0/A", 0.0), ("db_k0/Y", 40.0), ("x_k0/b", 40.0), ("x_k0/y", 100.0),
            ("n_k0/A", 100.0), ("n_k0/Y", 150.0), ("out_k0", 150.0)]
    assert derate.split(path, "x_k0") == (40.0, 60.0, 50.0)
    with pytest.raises(derate.DerateError, match="does not pass through x_k1"):
        derate.split(path, "x_k1")


def test_path_split_takes_the_pass_input_not_the_driver_output():
    # a wire delay after each output, so that each pin arrives at its own time
    path = [("s0n", 0.0), ("db_k0/A", 1.0), ("db_k0/Y", 40.0), ("x_k0/b", 43.0), ("x_k0/y", 100.0),
            ("n_k0/A", 104.0), ("n_k0/Y", 150.0), ("out_k0", 152.0)]
    assert derate.split(path, "x_k0") == (43.0, 57.0, 52.0)


def test_load_that_opensta_sees_differently_fails():
    stage = derate.Stage("k0", None, 0.01, 0.0073)
    derate.check_caps({"y_k0": 0.010000004}, [stage], "tt")
    with pytest.raises(derate.DerateError, match="not the grid's"):
        derate.check_caps({"y_k0": 0.0101}, [stage], "tt")
    with pytest.raises(derate.DerateError, match="printed no capacitance"):
        derate.check_caps({}, [stage], "tt")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(derate.DerateError, match="does not exist"):
        derate.load_cells(ROOT / "cells" / "cells.toml", tmp_path)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(derate.DerateError, match="does not exist"):
        derate.liberty_pin(tmp_path / "ovrail_tt.lib", "inv_1", "A")


def test_liberty_not_in_utf8_fails():
    message = r"derate_not_utf8.lib: is not UTF-8 text \(byte 0xb0 at offset 23\)$"
    with pytest.raises(derate.DerateError, match=message):
        derate.liberty_pin(CASES / "derate_not_utf8.lib", "inv_1", "A")


def test_command_with_liberty_not_in_utf8_fails_in_one_line(tmp_path):
    schematic_cells(tmp_path)
    shutil.copy(CASES / "derate_not_utf8.lib", tmp_path / "ovrail_tt.lib")
    shutil.copy(ROOT / "lib" / "ovrail_pn_tt.lib", tmp_path / "ovrail_pn_tt.lib")
    run = command(["-m", "ovrail.derate", "--corners", "tt", "--extracted", tmp_path / "extracted",
                   "--lib-dir", tmp_path, "--out", tmp_path / "out"])
    fails_in_one_line(run, "derate", f"{tmp_path / 'ovrail_tt.lib'}: is not UTF-8 text (byte 0xb0 at offset 23)")
    assert not (tmp_path / "out" / "ovrail_derate.tcl").exists()


def test_liberty_without_the_pin_fails():
    with pytest.raises(derate.DerateError, match="no pin Z of a cell inv_1"):
        derate.liberty_pin(ROOT / "lib" / "ovrail_tt.lib", "inv_1", "Z")


# Deck and netlist

def test_pass_inputs_are_driven_and_the_gates_are_not(tmp_path):
    cells, passes, _ = schematic_cells(tmp_path)
    cell, driver = cells["xor2tg_1"], cells["inv_1"]
    stage_list = derate.stages(cell, [0.0027, LIMIT], 0.0027)
    bench = derate.stage_bench(cell, driver, stage_list)
    by_name = {name: nets for name, _, nets in bench.instances}

    # b arc with a low: b from the complement of its source through inv_1, a on the rail
    b_arc = next(stage for stage in stage_list if stage.arc.pin == "b" and stage.arc.state == {"a": 0})
    nets = by_name[f"x_{b_arc.label}"]
    assert nets["a"] == "lo" and nets["an"] == "hi"
    assert by_name[f"db_{b_arc.label}"] == {"A": f"s{b_arc.arc.index}n", "Y": nets["b"]}
    assert by_name[f"dbn_{b_arc.label}"] == {"A": f"s{b_arc.arc.index}", "Y": nets["bn"]}

    # a arc with b high: a on its source, b held high by inv_1 from the low rail
    a_arc = next(stage for stage in stage_list if stage.arc.pin == "a" and stage.arc.state == {"b": 1})
    nets = by_name[f"x_{a_arc.label}"]
    assert nets["a"] == f"s{a_arc.arc.index}" and nets["an"] == f"s{a_arc.arc.index}n"
    assert by_name[f"db_{a_arc.label}"]["A"] == "lo" and by_name[f"dbn_{a_arc.label}"]["A"] == "hi"

    # ports in the netlist's own order, and the capacitor beside the next inv_1
    lines = derate.spice_lines(bench, cells)
    assert f"Xx_{b_arc.label} y_{b_arc.label} {nets_of(by_name, b_arc)} lo hi hi 0 hi 0 xor2tg_1" in lines
    assert not any(f" y_{stage_list[0].label} " in line for line in lines if line.startswith("Cload"))
    assert f"Cload1 y_{stage_list[1].label} 0 0.0173p" in lines


def nets_of(by_name, stage):
    nets = by_name[f"x_{stage.label}"]
    return f"{nets['b']} {nets['bn']}"


def test_negative_capacitor_fails():
    with pytest.raises(derate.DerateError, match="would need a capacitor"):
        derate.Bench("stages").load("y_k0", -0.001)


def test_derate_file_is_applied_by_opensta(tmp_path):
    found = point(ratio=1.5)
    text = derate.derate_file({"xor2tg_1": (1.5, found)}, ["tt"], ["lib/ovrail_tt.lib"])
    (tmp_path / "derate.tcl").write_text(text)
    first = (tmp_path / "derate.tcl").read_text().splitlines()[0]
    assert first.startswith("# Generated by ovrail.derate") and f"Load limit {LIMIT * 1e3:g} fF" in first
    (tmp_path / "one.v").write_text(
        "module one (b, bn, a, an, y);\n input b, bn, a, an;\n output y;\n"
        " xor2tg_1 x (.a(a), .an(an), .b(b), .bn(bn), .y(y));\nendmodule\n")
    script = (f"read_liberty {ROOT / 'lib' / 'ovrail_tt.lib'}\nread_verilog one.v\nlink_design one\n"
              "set_load 0.01 [get_ports y]\nset_cmd_units -time ps\n"
              "proc delay {} {\n"
              " set path [lindex [find_timing_paths -unconstrained -from [get_ports b] -rise_to [get_ports y]] 0]\n"
              " return [get_property [lindex [get_property $path points] end] arrival]\n}\n"
              "puts \"plain [delay]\"\nsource derate.tcl\nputs \"derated [delay]\"\n")
    (tmp_path / "one.tcl").write_text(script)
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "one.tcl"], cwd=tmp_path, capture_output=True,
                         text=True)
    figures = dict(line.split() for line in run.stdout.splitlines() if line.startswith(("plain", "derated")))
    assert float(figures["derated"]) == pytest.approx(1.5 * float(figures["plain"]), rel=1e-4)
    print(f"derate file: b to y {figures['plain']} ps, derated {figures['derated']} ps")


def test_each_pass_cell_takes_its_own_factor_in_opensta(tmp_path):
    values = {"xor2tg_1": (1.5, point(ratio=1.5)), "xor2pn_1": (3.25, point(ratio=3.25, cell="xor2pn_1"))}
    text = derate.derate_file(values, ["tt"], [str(path) for path in LIBERTY])
    lines = text.splitlines()
    assert lines[0].startswith("# Generated by ovrail.derate") and f"Load limit {LIMIT * 1e3:g} fF" in lines[0]
    assert "set_timing_derate -late -cell_delay 1.500 [get_lib_cells {*/xor2tg_1}]" in lines
    assert "set_timing_derate -late -cell_delay 3.250 [get_lib_cells {*/xor2pn_1}]" in lines
    assert sum(line.startswith("# Worst point of xor2pn_1: tt, b arc, a low") for line in lines) == 1
    (tmp_path / "derate.tcl").write_text(text)
    (tmp_path / "two.v").write_text(
        "module two (b, bn, a, an, y, z);\n input b, bn, a, an;\n output y, z;\n"
        " xor2tg_1 x (.a(a), .an(an), .b(b), .bn(bn), .y(y));\n"
        " xor2pn_1 p (.a(a), .an(an), .b(b), .bn(bn), .y(z));\nendmodule\n")
    script = "".join(f"read_liberty {path}\n" for path in LIBERTY)
    # take the arrival at each cell's own output, since OpenSTA adds the step from the pn library's 30 % to the
    # port's 50 % on the net after it, which no cell derate scales
    script += ("read_verilog two.v\nlink_design two\nset_load 0.01 [get_ports {y z}]\nset_cmd_units -time ps\n"
               "proc delay {out} {\n"
               " set path [lindex [find_timing_paths -unconstrained -from [get_ports b] -rise_to [get_ports $out]] 0]\n"
               " return [get_property [lindex [get_property $path points] end-1] arrival]\n}\n"
               "puts \"plain [delay y] [delay z]\"\nsource derate.tcl\nputs \"derated [delay y] [delay z]\"\n")
    (tmp_path / "two.tcl").write_text(script)
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "two.tcl"], cwd=tmp_path, capture_output=True,
                         text=True)
    print(run.stdout + run.stderr)
    figures = {line.split()[0]: [float(word) for word in line.split()[1:]] for line in run.stdout.splitlines()
               if line.startswith(("plain", "derated"))}
    assert figures["derated"][0] == pytest.approx(1.5 * figures["plain"][0], rel=1e-4)
    assert figures["derated"][1] == pytest.approx(3.25 * figures["plain"][1], rel=1e-4)


@pytest.mark.parametrize("ratios", [(1.9, 2.1), (2.1, 1.9)])
def test_each_cell_takes_its_own_worst_in_either_order(ratios):
    found = [point("tt", ratios[0]), point("ss", ratios[1]), point("tt", 5.0, cell="xor2pn_1"),
             point("ss", 4.0, cell="xor2pn_1")]
    values = derate.derate_values(found, ["tt", "ss"], ["xor2tg_1", "xor2pn_1"])
    assert values["xor2tg_1"][0] == pytest.approx(2.1) and values["xor2pn_1"][0] == pytest.approx(5.0)
    assert values["xor2tg_1"][1].corner == ("ss" if ratios[1] > ratios[0] else "tt")
    assert list(values) == ["xor2tg_1", "xor2pn_1"]


def test_cell_without_a_corner_fails():
    found = [point("tt"), point("ss"), point("tt", cell="xor2pn_1")]
    with pytest.raises(derate.DerateError, match="xor2pn_1: no measured points at ss"):
        derate.derate_values(found, ["tt", "ss"], ["xor2tg_1", "xor2pn_1"])


def test_points_of_an_unmeasured_cell_fail():
    with pytest.raises(derate.DerateError, match="'xor2s_1', which is no pass cell measured"):
        derate.derate_values([point("tt"), point("tt", cell="xor2s_1")], ["tt"], ["xor2tg_1"])


def test_cell_is_found_in_the_one_file_that_holds_it():
    assert derate.holder(LIBERTY, "xor2pn_1") == LIBERTY[1] and derate.holder(LIBERTY, "inv_1") == LIBERTY[0]
    assert derate.cell_pin(LIBERTY, "xor2pn_1", "y", "max_capacitance") == pytest.approx(LIMIT)
    with pytest.raises(derate.DerateError, match="none holds a cell missing_1"):
        derate.holder(LIBERTY, "missing_1")
    with pytest.raises(derate.DerateError, match="2 files hold a cell inv_1"):
        derate.holder([LIBERTY[0], LIBERTY[1], LIBERTY[0]], "inv_1")


def test_each_cell_reads_the_library_it_names(tmp_path):
    cells, passes, _ = schematic_cells(tmp_path)
    assert passes == ["xor2tg_1", "xor2pn_1"]
    assert derate.library_files("lib", "ss", cells) == [Path("lib/ovrail_ss.lib"), Path("lib/ovrail_pn_ss.lib")]


def test_pn_stages_read_y_at_its_own_thresholds(tmp_path):
    cells, _, netlists = schematic_cells(tmp_path)
    cell = cells["xor2pn_1"]
    stage_list = derate.stages(cell, [0.0027], 0.0027)
    text, _ = derate.stage_deck(cell, cells["inv_1"], cells, stage_list, TT, "models.lib", (0.05,), netlists)
    rising = next(stage for stage in stage_list if stage.arc.pin == "b" and stage.arc.state == {"a": 0})
    name = f"{rising.label}_0_0"
    assert f"meas tran y_{name} trig v(s{rising.arc.index}) val=0.9 rise=1 targ v(y_{rising.label}) val=0.54 rise=1" \
        in text
    assert f"meas tran t_{name} when v(y_{rising.label})=0.18 rise=1 td=0n" in text
    assert f"meas tran u_{name} when v(y_{rising.label})=0.81 rise=1 td=0n" in text
    assert f"meas tran u_{rising.label}_0_1 when v(y_{rising.label})=0.18 fall=1" in text
    # the next inv_1 is still timed at 50 %
    assert f"targ v(out_{rising.label}) val=0.9 fall=1" in text


# Table and summary

def grid_points():
    return [point(corner, ratio, load, edge) for corner, ratio in (("tt", 1.3), ("ss", 1.6))
            for load in (0.0027, 0.01, LIMIT) for edge in ("rise", "fall")] + [point("ss", 1.7, LIMIT, "fall", "a")]


def test_table_goes_to_a_file_and_the_summary_is_short(tmp_path, capsys):
    found = grid_points()
    values = derate.report(found, ["tt", "ss"], ["xor2tg_1"], ["lib/ovrail_tt.lib", "lib/ovrail_ss.lib"],
                           tmp_path / "out")
    value, worst = values["xor2tg_1"]
    assert value == pytest.approx(1.7) and worst.pin == "a"

    # the whole table is in points.txt beside the derate file
    table_path = tmp_path / "out" / "points.txt"
    assert table_path.read_text() == derate.table(found) + "\n"
    assert len(table_path.read_text().splitlines()) == len(found) + 1
    assert (tmp_path / "out" / "ovrail_derate.tcl").is_file() and (tmp_path / "out" / "points.json").is_file()

    # the terminal shows the derate, its worst point and where the table is, and no table row
    printed = capsys.readouterr().out.splitlines()
    assert len(printed) <= 5
    assert not any(line.startswith(("corner", "tt ", "ss ")) for line in printed)
    assert any(f"1.700 for xor2tg_1 up to {LIMIT * 1e3:g} fF, set by {worst.describe()}" in line for line in printed)
    assert any(str(table_path) in line for line in printed)
    print(f"derate summary: {len(printed)} lines for {len(found)} points")


def test_table_is_written_when_the_derate_is_refused(tmp_path):
    found = [item for item in grid_points() if item.corner == "tt"]
    with pytest.raises(derate.DerateError, match="no measured points at ss"):
        derate.report(found, ["tt", "ss"], ["xor2tg_1"], ["lib/ovrail_tt.lib"], tmp_path / "out")
    assert len((tmp_path / "out" / "points.txt").read_text().splitlines()) == len(found) + 1
    assert not (tmp_path / "out" / "ovrail_derate.tcl").exists()


# A short real run

def test_short_run_of_xor2pn_1_on_the_schematic(tmp_path):
    cells, passes, netlists = schematic_cells(tmp_path)
    found = derate.measure(cells["xor2pn_1"], cells["inv_1"], cells, TT, models(), LIBERTY, netlists,
                           tmp_path / "run", slews=(0.0531329,), shares=(1.0,))
    assert len(found) == 2 * 4 * 2 and {point.cell for point in found} == {"xor2pn_1"}
    worst = derate.worst(found)
    assert worst.ratio > 1 and all(point.real_ps > 0 and point.cell_ps > 0 for point in found)

    # y slew between 10 % and 45 % against the crossing times in the log
    values = ch.read_values((tmp_path / "run" / "ngspice.log").read_text(), (), "short run")
    for index, found_point in enumerate(found):
        name = f"k{index // 2}_0_{index % 2}"
        assert found_point.y_slew_ps == pytest.approx(abs(values[f"u_{name}"] - values[f"t_{name}"]) * 1e12,
                                                      rel=1e-9)
    print(f"derate short run of xor2pn_1: worst {worst.ratio:.3f} at {worst.describe()}, "
          f"{worst.excess_ps:.1f} ps over the sum on a {worst.cell_ps:.1f} ps cell delay")


def test_short_run_on_the_schematic(tmp_path):
    cells, passes, netlists = schematic_cells(tmp_path)
    found = derate.measure(cells["xor2tg_1"], cells["inv_1"], cells, TT, models(), ROOT / "lib" / "ovrail_tt.lib",
                           netlists, tmp_path / "run", slews=(0.0531329,), shares=(1.0,))
    assert len(found) == 2 * 4 * 2
    pin = derate.liberty_pin(ROOT / "lib" / "ovrail_tt.lib", "inv_1", "A")
    assert sorted({point.load_pf for point in found}) == pytest.approx([pin, LIMIT])
    worst = derate.worst(found)
    assert worst.ratio > 1 and all(point.real_ps > 0 and point.cell_ps > 0 for point in found)

    # y slew of each point against the times at which y crossed 20 % and 80 % in the log
    values = ch.read_values((tmp_path / "run" / "ngspice.log").read_text(), (), "short run")
    for index, found_point in enumerate(found):
        name = f"k{index // 2}_0_{index % 2}"
        first, last = values[f"t_{name}"], values[f"u_{name}"]
        assert found_point.cell == "xor2tg_1"
        assert last > first > 0
        assert found_point.y_slew_ps == pytest.approx((last - first) * 1e12, rel=1e-9)
        assert 1 < found_point.y_slew_ps < 1000
    slews = [found_point.y_slew_ps for found_point in found]
    print(f"derate short run: worst {worst.ratio:.3f} at {worst.describe()}, "
          f"y slew {min(slews):.1f} to {max(slews):.1f} ps")


def test_failed_run_fails(tmp_path):
    cells, passes, netlists = schematic_cells(tmp_path)
    broken = netlists["xor2tg_1"]
    broken.write_text(broken.read_text().replace("sky130_fd_pr__nfet_01v8", "nokit_nfet"))
    with pytest.raises(derate.DerateError, match="ngspice failed"):
        derate.measure(cells["xor2tg_1"], cells["inv_1"], cells, TT, models(), ROOT / "lib" / "ovrail_tt.lib",
                       netlists, tmp_path / "run", slews=(0.0531329,), shares=(1.0,))


def test_command_without_liberty_fails(tmp_path):
    schematic_cells(tmp_path)
    run = subprocess.run([sys.executable, "-m", "ovrail.derate", "--extracted", str(tmp_path / "extracted"),
                          "--lib-dir", str(tmp_path), "--out", str(tmp_path / "out")],
                         cwd=ROOT, capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(ROOT / "src")))
    assert run.returncode == 1
    assert "ovrail_tt.lib does not exist" in run.stderr
    assert not (tmp_path / "out" / "ovrail_derate.tcl").exists()


# Block timing

def block_timing(tmp_path, **settings):
    env = dict(os.environ, OVRAIL_OUT=str(tmp_path / "timing"), **settings)
    return subprocess.run(["openroad", "-exit", "-no_init", "block/timing.tcl"], cwd=ROOT, env=env,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)


def test_block_timing_without_the_block_fails(tmp_path):
    run = block_timing(tmp_path, OVRAIL_ODB=str(tmp_path / "parity.odb"))
    assert run.returncode != 0 and "parity.odb does not exist" in run.stdout + run.stderr


def test_block_timing_without_a_load_limit_fails(tmp_path):
    (tmp_path / "parity.odb").write_text("")
    (tmp_path / "derate.tcl").write_text("set_timing_derate -late -cell_delay 2.0 [get_lib_cells */xor2tg_1]\n")
    run = block_timing(tmp_path, OVRAIL_ODB=str(tmp_path / "parity.odb"), OVRAIL_DERATE=str(tmp_path / "derate.tcl"))
    assert run.returncode != 0 and "states no load limit" in run.stdout + run.stderr


# Liberty limit

@pytest.mark.parametrize("limit, fails", [("0.02", False), ("0.02002", True)])
def test_liberty_limit_past_the_load_limit_fails(tmp_path, limit, fails):
    text = (ROOT / "tests" / "cases" / "derate_limit.lib").read_text()
    path = tmp_path / "limit.lib"
    path.write_text(text.replace("max_capacitance : 0.02;", f"max_capacitance : {limit};"))
    cells, _, _ = schematic_cells(tmp_path)
    if fails:
        with pytest.raises(derate.DerateError, match="past the derate's load limit"):
            derate.check_max_capacitance(path, cells["xor2tg_1"])
    else:
        derate.check_max_capacitance(path, cells["xor2tg_1"])
