"""Command-line errors"""

import os
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

CASES = ROOT / "tests" / "cases"
LCLAYOUT_CELLS = CASES / "lclayout_cells"
MODELS = ("sky130A", "libs.tech", "combined", "sky130.lib.spice")


def command(arguments, cwd=ROOT, **env):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"), **env)
    run = subprocess.run([sys.executable, *map(str, arguments)], cwd=cwd, env=environment,
                         capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=120)
    print(f"{' '.join(map(str, arguments[:2]))}: exit {run.returncode}, {run.stderr.strip()}")
    return run


def fails_in_one_line(run, name, *parts):
    """The command must exit non-zero with exactly one line that names its own module and each part."""
    assert run.returncode != 0
    assert "Traceback" not in run.stderr
    lines = run.stderr.splitlines()
    assert len(lines) == 1, run.stderr
    assert lines[0].startswith(f"{name}: "), lines[0]
    for part in parts:
        assert str(part) in lines[0]
    return lines[0]


def fake_kit(folder):
    """A kit folder whose model file exists and is empty, for commands that fail before any simulation."""
    models = folder.joinpath(*MODELS)
    models.parent.mkdir(parents=True)
    models.write_text("")
    return folder


# Rule table mistakes, each read through ovrail.template

TABLE_MISTAKES = [
    ('pdk = "sky130A"', 'pdk = "nokit"', "pdk 'nokit' is not a kit that ovrail is drawn for"),
    ("diff_margin = 0.135", "diff_margin = 0.06", "diff_margin 0.06 gives less than difftap.3"),
    ("n_diff_floor = 0.36", "n_diff_floor = 0.40", "lclayout needs n_diff_floor and p_diff_ceiling"),
    ('symmetry = "Y"\n', "", "symmetry is missing"),
]


@pytest.mark.parametrize("old, new, problem", TABLE_MISTAKES)
def test_template_names_a_table_mistake(tmp_path, write_table, old, new, problem):
    table = write_table(old, new)
    run = command(["-m", "ovrail.template", "--rules", table, "--out", tmp_path / "tech"])
    fails_in_one_line(run, "template", f"template: {table}: ", problem)


def test_template_names_a_missing_table(tmp_path):
    table = tmp_path / "none.toml"
    run = command(["-m", "ovrail.template", "--rules", table, "--out", tmp_path / "tech"])
    fails_in_one_line(run, "template", table, "does not exist")
    assert not (tmp_path / "tech").exists()


def test_template_names_an_output_it_cannot_make(tmp_path):
    blocker = tmp_path / "file"
    blocker.write_text("")
    run = command(["-m", "ovrail.template", "--out", blocker / "tech"])
    fails_in_one_line(run, "template", f"{blocker / 'tech'}: Not a directory")


# Cell builds

@pytest.mark.parametrize("cell, problem", [
    ("ghost_1", f"layout netlist {LCLAYOUT_CELLS / 'ghost_1.layout.sp'} does not exist"),
    ("odd_1", f"{LCLAYOUT_CELLS / 'odd_1.layout.sp'}:3: model nokit_nfet"),
    ("garbled_1", "lclayout failed on garbled_1"),
])
def test_cells_names_a_failed_lclayout_cell(tmp_path, cell, problem):
    run = command(["-m", "ovrail.cells", cell, "--list", LCLAYOUT_CELLS / "cells.toml", "--gds", tmp_path])
    fails_in_one_line(run, "cells", problem)
    assert not (tmp_path / f"{cell}.gds").exists()


def test_cells_names_an_lclayout_table_mistake(tmp_path, write_table):
    table = write_table("n_diff_floor = 0.36", "n_diff_floor = 0.40")
    run = command(["-m", "ovrail.cells", "odd_1", "--list", LCLAYOUT_CELLS / "cells.toml", "--rules", table,
                   "--gds", tmp_path / "gds"])
    fails_in_one_line(run, "cells", f"cells: {table}: lclayout needs n_diff_floor")


def test_cells_names_a_wrong_kit(tmp_path, write_table):
    table = write_table('pdk = "sky130A"', 'pdk = "nokit"')
    run = command(["-m", "ovrail.cells", "inv_1", "--rules", table, "--gds", tmp_path])
    fails_in_one_line(run, "cells", f"cells: {table}: pdk 'nokit'")
    assert not (tmp_path / "inv_1.gds").exists()


def test_cells_names_a_missing_list(tmp_path):
    run = command(["-m", "ovrail.cells", "--list", tmp_path / "cells.toml", "--gds", tmp_path])
    fails_in_one_line(run, "cells", tmp_path / "cells.toml", "does not exist")


# lclayout cells one at a time

@pytest.mark.parametrize("cell, problem", [
    ("ghost_1", f"layout netlist {LCLAYOUT_CELLS / 'ghost_1.layout.sp'} does not exist"),
    ("odd_1", f"{LCLAYOUT_CELLS / 'odd_1.layout.sp'}:3: model nokit_nfet"),
])
def test_layout_names_a_bad_netlist(tmp_path, cell, problem):
    run = command(["-m", "ovrail.layout", cell, "--cells", LCLAYOUT_CELLS, "--out", tmp_path])
    fails_in_one_line(run, "layout", problem)


def test_layout_names_the_log_of_a_failed_lclayout_run(tmp_path):
    run = command(["-m", "ovrail.layout", "garbled_1", "--cells", LCLAYOUT_CELLS, "--out", tmp_path])
    log = tmp_path / "lclayout" / "garbled_1" / "lclayout.log"
    line = fails_in_one_line(run, "layout", f"layout: {log}: lclayout failed on garbled_1 (exit ")
    assert log.is_file()
    assert line.split("): ", 1)[1] in log.read_text()
    assert not (tmp_path / "garbled_1.gds").exists()
    assert (LCLAYOUT_CELLS / "garbled_1.place.json").read_text().startswith('{"placement": [garbled')


def test_layout_names_a_wrong_kit(tmp_path, write_table):
    table = write_table('pdk = "sky130A"', 'pdk = "nokit"')
    run = command(["-m", "ovrail.layout", "odd_1", "--cells", LCLAYOUT_CELLS, "--rules", table,
                   "--out", tmp_path / "gds"])
    fails_in_one_line(run, "layout", f"layout: {table}: pdk 'nokit'")


# Views, block and checks

def test_report_names_a_wrong_kit(tmp_path, write_table):
    table = write_table('pdk = "sky130A"', 'pdk = "nokit"')
    (tmp_path / "tech").mkdir()
    table.rename(tmp_path / "tech" / "rules.toml")
    run = command(["-m", "ovrail.report", "--out", tmp_path / "cells.md"], cwd=tmp_path, PDK_ROOT=str(tmp_path))
    fails_in_one_line(run, "report", "report: tech/rules.toml: pdk 'nokit'")
    assert not (tmp_path / "cells.md").exists()


def test_characterize_names_a_missing_corner_file(tmp_path):
    kit = fake_kit(tmp_path / "kit")
    corners = tmp_path / "none.toml"
    run = command(["-m", "ovrail.characterize", "inv_1", "--corner-file", corners, "--out", tmp_path / "lib"],
                  PDK_ROOT=str(kit))
    fails_in_one_line(run, "characterize", f"corner file {corners} does not exist")


def test_characterize_names_a_run_folder_it_cannot_make(tmp_path):
    kit = fake_kit(tmp_path / "kit")
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    (extracted / "inv_1.spice").write_text(".subckt inv_1 A Y VGND VNB VPB VPWR\n.ends\n")
    blocker = tmp_path / "file"
    blocker.write_text("")
    run = command(["-m", "ovrail.characterize", "inv_1", "--corners", "tt", "--jobs", "1",
                   "--list", ROOT / "cells" / "cells.toml", "--corner-file", ROOT / "signoff" / "ovrail.limits.toml",
                   "--extracted", extracted, "--runs", blocker / "runs", "--out", tmp_path / "lib"],
                  PDK_ROOT=str(kit))
    fails_in_one_line(run, "characterize", f"characterize: {blocker / 'runs'}", "Not a directory")
    assert not (tmp_path / "lib").exists()


def test_verilog_names_a_missing_liberty_file(tmp_path):
    lib = tmp_path / "none.lib"
    run = command(["-m", "ovrail.verilog", "--lib", lib, "--out", tmp_path / "verilog"])
    fails_in_one_line(run, "verilog", f"verilog: {lib}: the Liberty file does not exist")
    assert not (tmp_path / "verilog").exists()


def test_block_names_an_output_it_cannot_write(tmp_path):
    blocker = tmp_path / "file"
    blocker.write_text("")
    run = command(["-m", "ovrail.block", "--out", blocker / "parity.v"])
    fails_in_one_line(run, "block", f"block: {blocker / 'parity.v'}: cannot be written")


def test_route_names_a_missing_netlist(tmp_path):
    platform = tmp_path / "flow" / "platforms" / "sky130hd"
    (platform / "lef").mkdir(parents=True)
    (platform / "lef" / "sky130_fd_sc_hd.tlef").write_text("")
    (platform / "sky130hd.lyt").write_text("")
    netlist = tmp_path / "none.v"
    run = command(["-m", "ovrail.route", "--netlist", netlist, "--out", tmp_path / "out"],
                  FLOW_HOME=str(tmp_path / "flow"))
    fails_in_one_line(run, "route", f"route: {netlist} does not exist")
    assert not (tmp_path / "out").exists()


def test_taps_names_a_missing_def(tmp_path):
    layout = tmp_path / "none.def"
    run = command(["-m", "ovrail.taps", layout])
    fails_in_one_line(run, "taps", f"DEF {layout} does not exist")


def test_taps_names_a_wrong_kit(tmp_path, write_table):
    table = write_table('pdk = "sky130A"', 'pdk = "nokit"')
    run = command(["-m", "ovrail.taps", CASES / "taps_one_per_row.def", "--rules", table])
    fails_in_one_line(run, "taps", f"taps: {table}: pdk 'nokit'")


# Bench and tools

def test_pass_driver_names_missing_models(tmp_path):
    run = command([ROOT / "benches" / "pass_driver.py", "--out", tmp_path / "runs"], PDK_ROOT=str(tmp_path))
    fails_in_one_line(run, "pass_driver", tmp_path.joinpath(*MODELS), "do not exist")
    assert not (tmp_path / "runs").exists()


def test_pass_driver_names_a_run_folder_it_cannot_make(tmp_path):
    # Copy the bench beside stand-in netlists, since it finds them next to itself
    (tmp_path / "benches").mkdir()
    for name in ("pass_driver.py", "pass_driver.sp"):
        shutil.copy(ROOT / "benches" / name, tmp_path / "benches" / name)
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    for cell in ("inv_1", "xor2tg_1"):
        (tmp_path / "build" / "extracted" / f"{cell}.spice").write_text("")
    kit = fake_kit(tmp_path / "kit")
    blocker = tmp_path / "file"
    blocker.write_text("")
    run = command([tmp_path / "benches" / "pass_driver.py", "--corners", "tt", "--out", blocker / "runs"],
                  PDK_ROOT=str(kit))
    fails_in_one_line(run, "pass_driver", f"pass_driver: {blocker / 'runs' / 'tt'}: Not a directory")


def test_copy_published_names_a_missing_document(tmp_path):
    run = command([ROOT / "tools" / "copy_published.py", tmp_path, "--out", tmp_path / "published"])
    fails_in_one_line(run, "copy_published", tmp_path / "nor2-sizing-problem.txt", "does not exist")
    assert not (tmp_path / "published" / "figures.csv").exists()


def test_copy_published_names_an_output_it_cannot_make(tmp_path):
    blocker = tmp_path / "file"
    blocker.write_text("")
    run = command([ROOT / "tools" / "copy_published.py", tmp_path, "--out", blocker / "published"])
    fails_in_one_line(run, "copy_published", f"copy_published: {blocker / 'published'}: Not a directory")


@pytest.mark.parametrize("module, option", [("ovrail.template", "--rules"), ("ovrail.cells", "--list")])
def test_file_that_is_not_text_names_itself(tmp_path, root, module, option):
    path = tmp_path / "binary.toml"
    path.write_bytes(b"\xff\xfe\x00garbage")
    env = dict(os.environ, PYTHONPATH=str(root / "src"))
    run = subprocess.run([sys.executable, "-m", module, option, str(path)], cwd=root, env=env,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "Traceback" not in run.stderr and str(path) in run.stderr
