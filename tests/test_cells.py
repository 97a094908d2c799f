"""Cell list and build driver"""

import os
import shutil
import subprocess
import sys

import pytest

from ovrail import cells, draw, rules


def test_committed_list_loads(root):
    listed = cells.load_list(root / "cells" / "cells.toml")
    assert set(listed) == {"tap_1", "fill_1", "conb_1", "inv_1", "xor2tg_1"}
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
