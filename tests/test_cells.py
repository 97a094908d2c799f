"""Cell list and build driver"""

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


def test_failing_generator_stops_the_build(tmp_path, root):
    table = rules.load(root / "tech" / "rules.toml")
    entry = {"generator": "gdstk", "inputs": [], "outputs": []}
    with pytest.raises(draw.DrawError, match="does not exist"):
        cells.build_gds("ghost_1", entry, table, tmp_path, tmp_path / "gds")
    assert not (tmp_path / "gds" / "ghost_1.gds").exists()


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
