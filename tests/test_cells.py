"""Cell list and build driver"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ovrail import cells, draw, rules

CASES = Path(__file__).resolve().parent / "cases"


def test_committed_list_loads(root):
    listed = cells.load_list(root / "cells" / "cells.toml")
    assert set(listed) == {"tap_1", "fill_1", "fill_2", "decap_4", "conb_1", "inv_1", "xor2tg_1", "xor2pn_1", "xor2s_1",
                           "diode_2", "buf_2", "spare_1"}
    for name, entry in listed.items():
        assert (root / "cells" / f"{name}.cdl").is_file()
        if entry["generator"] == "gdstk":
            assert (root / "cells" / f"{name}.draw.toml").is_file()


def test_missing_list_fails(tmp_path):
    with pytest.raises(cells.BuildError, match="does not exist"):
        cells.load_list(tmp_path / "cells.toml")


def test_unknown_generator_fails(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text('[inv_1]\ngenerator = "magic"\ninputs = ["A"]\noutputs = ["Y"]\n')
    with pytest.raises(cells.BuildError, match="names generator 'magic'"):
        cells.load_list(path)


def test_missing_ports_fail(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text('[inv_1]\ngenerator = "gdstk"\ninputs = ["A"]\n')
    with pytest.raises(cells.BuildError, match="list of outputs"):
        cells.load_list(path)


def build(root, listed, gds, *names):
    environment = dict(os.environ, PYTHONPATH=str(root / "src"))
    print(f"cells: building {' '.join(names)} from {listed}")
    run = subprocess.run([sys.executable, "-m", "ovrail.cells", *names, "--list", str(listed), "--gds", str(gds)],
                         cwd=root, env=environment, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    print(run.stdout + run.stderr)
    return run


def test_failing_generator_stops_the_build(tmp_path, root):
    # Copy the list with inv_1 drawn by lclayout, whose layout netlist is not beside the copy
    text = (root / "cells" / "cells.toml").read_text()
    drawn = '[inv_1]\ngenerator = "gdstk"'
    assert drawn in text
    listed = tmp_path / "cells.toml"
    listed.write_text(text.replace(drawn, '[inv_1]\ngenerator = "lclayout"'))
    shutil.copy(root / "cells" / "xor2tg_1.draw.toml", tmp_path)
    gds = tmp_path / "gds"

    # Stop at inv_1, before xor2tg_1
    run = build(root, listed, gds, "inv_1", "xor2tg_1")
    assert run.returncode == 1
    assert run.stderr == f"cells: layout netlist {tmp_path / 'inv_1.layout.sp'} does not exist\n"
    assert not (gds / "inv_1.gds").exists()
    assert not (gds / "xor2tg_1.gds").exists() and "xor2tg_1" not in run.stdout

    # Build xor2tg_1 from the same copy alone
    run = build(root, listed, gds, "xor2tg_1")
    assert run.returncode == 0, run.stderr
    assert (gds / "xor2tg_1.gds").is_file() and not (gds / "inv_1.gds").exists()


def test_width_comes_from_the_boundary(tmp_path, root):
    table = rules.load(root / "tech" / "rules.toml")
    source = root / "cells" / "inv_1.draw.toml"
    gds = draw.build("inv_1", source, table, tmp_path)
    assert cells.cell_width(gds, table) == pytest.approx((1.38, 4.08))


def test_gds_without_boundary_fails(tmp_path, root):
    import gdstk
    table = rules.load(root / "tech" / "rules.toml")
    library = gdstk.Library()
    library.new_cell("bare").add(gdstk.rectangle((0, 0), (1, 1), layer=67, datatype=20))
    path = tmp_path / "bare.gds"
    library.write_gds(path)
    with pytest.raises(cells.BuildError, match="no placement boundary"):
        cells.cell_width(path, table)


LEF_PIN = """  PIN an
    DIRECTION INPUT ;
    PORT
      LAYER li1 ;
        RECT 1.435 2.130 1.695 2.620 ;
      LAYER met1 ;
        RECT 0.145 2.270 1.665 2.500 ;
    END
  END an
  PIN VPWR
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 1.840 4.165 ;
    END
  END VPWR
"""


def test_cuts_inside_a_signal_pin_join_it():
    boxes = [(1.435, 2.3, 1.605, 2.47), (1.525, 3.995, 1.695, 4.165), (0.39, 0.41, 0.56, 0.58)]
    text = cells.add_cuts(LEF_PIN, boxes, ["an"])
    an = text[:text.index("END an")]
    assert "LAYER mcon ;\n        RECT 1.435 2.300 1.605 2.470 ;" in an
    assert "0.390" not in text and "RECT 1.525 3.995" not in text


def test_cuts_leave_a_pin_without_cuts_alone():
    assert cells.add_cuts(LEF_PIN, [], ["an"]) == LEF_PIN


# Views of an earlier build


def build_views(root, listed, gds, lef, *names):
    environment = dict(os.environ, PYTHONPATH=str(root / "src"))
    print(f"cells: building {' '.join(names)} from {listed} with LEF")
    run = subprocess.run([sys.executable, "-m", "ovrail.cells", *names, "--list", str(listed), "--gds", str(gds),
                          "--lef", str(lef)],
                         cwd=root, env=environment, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    print(run.stdout + run.stderr)
    return run


def test_failed_drawing_removes_the_earlier_views(tmp_path, root):
    shutil.copy(root / "cells" / "cells.toml", tmp_path)
    source = tmp_path / "inv_1.draw.toml"
    shutil.copy(root / "cells" / "inv_1.draw.toml", source)
    gds, lef = tmp_path / "gds", tmp_path / "lef"

    # Build the good cell
    run = build_views(root, tmp_path / "cells.toml", gds, lef, "inv_1")
    assert run.returncode == 0, run.stderr
    assert (gds / "inv_1.gds").is_file() and (lef / "inv_1.lef").is_file()

    # Move the n diffusion against the left edge in the copy and build again
    text = source.read_text()
    assert "box = [0.35, 0.55, 1.03, 1.20]" in text
    source.write_text(text.replace("box = [0.35, 0.55, 1.03, 1.20]", "box = [0.10, 0.55, 1.03, 1.20]"))
    run = build_views(root, tmp_path / "cells.toml", gds, lef, "inv_1")
    assert run.returncode == 1
    assert run.stderr.splitlines() == [
        f"cells: {source}: inv_1: diff box [0.1, 0.55, 1.03, 1.2] is 0.1 um from the left cell edge, "
        f"under template.rows.diff_margin (0.135)"]
    assert not (gds / "inv_1.gds").exists() and not (lef / "inv_1.lef").exists()
    assert f"cells: removed {gds / 'inv_1.gds'} of an earlier build" in run.stdout
    assert f"cells: removed {lef / 'inv_1.lef'} of an earlier build" in run.stdout


def test_failed_lclayout_cell_removes_the_earlier_views(tmp_path, root):
    # inv_1 drawn by lclayout fails the template check with its diffusion at the cell edge
    for name in ("inv_1.layout.sp", "inv_1.place.json"):
        shutil.copy(root / "cells" / name, tmp_path)
    text = (root / "cells" / "cells.toml").read_text()
    listed = tmp_path / "cells.toml"
    listed.write_text(text.replace('[inv_1]\ngenerator = "gdstk"', '[inv_1]\ngenerator = "lclayout"'))
    gds, lef = tmp_path / "gds", tmp_path / "lef"
    for path in (gds / "inv_1.gds", lef / "inv_1.lef"):
        path.parent.mkdir(exist_ok=True)
        path.write_text("earlier build\n")

    run = build_views(root, listed, gds, lef, "inv_1")
    assert run.returncode == 1 and "Traceback" not in run.stderr
    lines = run.stderr.splitlines()
    assert len(lines) == 1
    assert lines[0].startswith(f"cells: {tmp_path / 'inv_1.layout.sp'} as drawn by lclayout: inv_1: ")
    assert "0.085 um from the left cell edge, under template.rows.diff_margin (0.135)" in lines[0]
    assert not (gds / "inv_1.gds").exists() and not (lef / "inv_1.lef").exists()


def test_lclayout_cell_that_fails_early_removes_the_earlier_views(tmp_path, root):
    listed = CASES / "lclayout_cells" / "cells.toml"
    gds, lef = tmp_path / "gds", tmp_path / "lef"
    for path in (gds / "odd_1.gds", lef / "odd_1.lef", gds / "ghost_1.gds"):
        path.parent.mkdir(exist_ok=True)
        path.write_text("earlier build\n")
    run = build_views(root, listed, gds, lef, "odd_1")
    assert run.returncode == 1 and "model nokit_nfet" in run.stderr
    assert not (gds / "odd_1.gds").exists() and not (lef / "odd_1.lef").exists()

    # Only the failed cell's views go
    assert (gds / "ghost_1.gds").exists()


def fake_magic(tmp_path, monkeypatch, script):
    """A magic on PATH that runs script, and a kit folder that holds only the start-up file."""
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "magic").write_text(f"#!/bin/sh\n{script}\n")
    (folder / "magic").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    rc = tmp_path / "kit" / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    rc.parent.mkdir(parents=True)
    rc.write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))


@pytest.mark.parametrize("script, problem", [
    ("exit 1", "magic could not write the LEF of inv_1 into {lef}: exit 1, no LEF"),
    ('echo "MACRO inv_1" > "$OVRAIL_LEF"; echo "lef: no pin A"', "magic could not write the LEF of inv_1 into "
                                                                   "{lef}: lef: no pin A"),
    (f'cp {CASES / "utf8_inv_1.lef"} "$OVRAIL_LEF"',
     "{lef}: is not UTF-8 text (byte 0xff at offset 37)"),
])
def test_failed_lef_leaves_no_lef(tmp_path, root, monkeypatch, script, problem):
    table = rules.load(root / "tech" / "rules.toml")
    gds = draw.build("inv_1", root / "cells" / "inv_1.draw.toml", table, tmp_path / "gds")
    lef = tmp_path / "lef" / "inv_1.lef"
    lef.parent.mkdir()
    lef.write_text("earlier build\n")
    fake_magic(tmp_path, monkeypatch, script)
    entry = cells.load_list(root / "cells" / "cells.toml")["inv_1"]
    with pytest.raises(cells.BuildError) as caught:
        cells.build_lef("inv_1", entry, table, gds, tmp_path / "lef")
    print(caught.value)
    assert str(caught.value) == problem.format(lef=lef)
    assert not lef.exists()


# Files that are not UTF-8

def test_cell_list_that_is_not_utf8_fails(root):
    path = CASES / "utf8_cells.toml"
    with pytest.raises(cells.BuildError) as caught:
        cells.load_list(path)
    assert str(caught.value) == f"{path}: is not UTF-8 text (byte 0xe9 at offset 33)"


def test_layout_source_that_is_not_utf8_fails_in_one_line(tmp_path, root):
    shutil.copy(root / "cells" / "cells.toml", tmp_path)
    shutil.copy(CASES / "utf8_inv_1.draw.toml", tmp_path / "inv_1.draw.toml")
    gds = tmp_path / "gds"
    gds.mkdir()
    (gds / "inv_1.gds").write_text("earlier build\n")
    run = build(root, tmp_path / "cells.toml", gds, "inv_1")
    assert run.returncode == 1
    assert run.stderr.splitlines() == [f"cells: {tmp_path / 'inv_1.draw.toml'}: is not UTF-8 text "
                                       f"(byte 0xff at offset 53)"]
    assert not (gds / "inv_1.gds").exists()


DIODE_PIN = """MACRO diode_2
  CLASS CORE ANTENNACELL ;
  PIN DIODE
    DIRECTION INPUT ;
    ANTENNAGATEAREA 0.546000 ;
    ANTENNADIFFAREA 0.546000 ;
  END DIODE
END diode_2
"""


def test_antenna_cell_loses_its_gate_area():
    text = cells.drop_gate_area(DIODE_PIN)
    print(text)
    assert "ANTENNAGATEAREA" not in text
    assert "    ANTENNADIFFAREA 0.546000 ;\n" in text
    assert text == DIODE_PIN.replace("    ANTENNAGATEAREA 0.546000 ;\n", "")


def test_built_diode_lef_has_diffusion_area_alone(root, tmp_path):
    listed = cells.load_list(root / "cells" / "cells.toml")
    table = rules.load(root / "tech" / "rules.toml")
    gds = cells.build_gds("diode_2", listed["diode_2"], table, root / "cells", tmp_path / "gds")
    text = cells.build_lef("diode_2", listed["diode_2"], table, gds, tmp_path / "lef").read_text()
    print(text)
    assert "ANTENNAGATEAREA" not in text
    assert "ANTENNADIFFAREA 0.546000 ;" in text
