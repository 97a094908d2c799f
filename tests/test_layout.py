"""lclayout cell tests"""

import importlib.util

import klayout.db as db
import pytest

from conftest import ROOT
from ovrail import lctech, layout, rules as rule_table


@pytest.fixture(scope="module")
def rules():
    return rule_table.load(ROOT / "tech" / "rules.toml")


def test_tech_module_writes_and_imports(rules, tmp_path):
    path = lctech.write(rules, tmp_path / "tech.py")
    spec = importlib.util.spec_from_file_location("ovrail_test_tech", path)
    tech = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(tech)
    print(f"tech module: {path}")

    # Template numbers in nm
    assert tech.unit_cell_width == 460
    assert tech.unit_cell_height == 4080
    assert tech.grid_offset_x == 230
    assert tech.routing_grid_pitch_x == 230
    assert tech.gate_length == 150
    assert tech.pin_layer == "metal1"
    assert 0 in tech.grid_ys and 4080 in tech.grid_ys


def test_one_rectangle_lands_on_the_kit_layer(rules):
    from lclayout.layout.layers import layermap

    source = db.Layout()
    source.dbu = 0.001
    cell = source.create_cell("probe")
    cell.shapes(source.layer(*layermap["ndiffusion"])).insert(db.Box(0, 0, 420, 650))
    cell.shapes(source.layer(*layermap["nwell"])).insert(db.Box(0, 0, 900, 900))

    target, top = layout.map_layers(source, "probe", lctech.kit_map(rules))
    diff = target.find_layer(*rules.layer("diff"))
    assert diff is not None
    mapped = db.Region(top.shapes(diff))
    assert mapped.bbox() == db.Box(0, 0, 420, 650) and mapped.area() == 420 * 650
    assert target.find_layer(*rules.layer("nwell")) is None
    print("layer map: ndiffusion went to diff, nwell was dropped")


def test_missing_layout_netlist_fails_clearly(rules, tmp_path):
    with pytest.raises(layout.LayoutError, match="layout netlist .*nocell.layout.sp does not exist"):
        layout.build("nocell", rules, tmp_path, tmp_path / "gds")


def test_unknown_model_fails_clearly(rules, tmp_path):
    netlist = tmp_path / "odd.layout.sp"
    netlist.write_text(".subckt odd A Y VPWR VGND VPB VNB\n"
                       "MN0 Y A VGND VNB nokit_nfet W=0.42u L=0.15u\n.ends odd\n")
    with pytest.raises(layout.LayoutError, match="model nokit_nfet"):
        layout.lclayout_netlist(netlist, "odd", rules)


def lclayout_build(rules, tmp_path, cell):
    print(f"running lclayout on {cell} with its committed placement")
    assert (ROOT / "cells" / f"{cell}.place.json").is_file(), f"{cell} has no committed placement"
    gds = layout.build(cell, rules, ROOT / "cells", tmp_path)
    cells = db.Layout()
    cells.read(str(gds))
    return cells, cells.top_cell()


def test_real_lclayout_run_inv_1(rules, tmp_path):
    cells, top = lclayout_build(rules, tmp_path, "inv_1")
    assert top.name == "inv_1"
    assert top.bbox_per_layer(cells.layer(*rules.layer("pr_boundary"))) == db.Box(0, 0, 920, 4080)
    pins = {s.text_string for s in top.shapes(cells.layer(*rules.layer("li1_label"))).each() if s.is_text()}
    assert pins == {"A", "Y"}


# Listed misses: lclayout gives LVS-clean cells that break kit rules against their neighbours,
# so cells/cells.toml draws inv_1 and xor2tg_1 with gdstk.
MISS = "listed miss: lclayout ends the diffusion 0.085 um from the cell edge (difftap.3 with a neighbour)"


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=MISS)
@pytest.mark.parametrize("cell", ["inv_1", "xor2tg_1"])
def test_lclayout_diffusion_clears_the_cell_edge(rules, tmp_path, cell):
    cells, top = lclayout_build(rules, tmp_path, cell)
    diff = db.Region(top.begin_shapes_rec(cells.layer(*rules.layer("diff"))))
    width = top.bbox_per_layer(cells.layer(*rules.layer("pr_boundary"))).width()
    margin = round(rules.template["rows"]["diff_margin"] / layout.DBU)
    box = diff.bbox()
    print(f"{cell}: diffusion from {box.left} to {box.right} nm in a cell {width} nm wide")
    assert box.left >= margin and box.right <= width - margin


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed miss: lclayout's met1 in xor2tg_1 comes within 0.14 um of the VPWR rail (m1.2)")
def test_lclayout_xor2tg_1_met1_clears_the_rails(rules, tmp_path):
    cells, top = lclayout_build(rules, tmp_path, "xor2tg_1")
    met1 = db.Region(top.begin_shapes_rec(cells.layer(*rules.layer("met1")))).merged()
    space = round(rules.kit("m1.2") / layout.DBU)
    errors = met1.space_check(space).count()
    print(f"xor2tg_1: {errors} met1 spacing errors under {space} nm")
    assert errors == 0
