"""Drawn cells"""

import gdstk
import pytest

from ovrail import draw, rules


@pytest.fixture
def table(root):
    return rules.load(root / "tech" / "rules.toml")


def shapes(library, layer):
    number, datatype = layer
    cell = library.cells[0]
    return [p.bounding_box() for p in cell.polygons if p.layer == number and p.datatype == datatype]


def test_missing_source_fails(tmp_path):
    with pytest.raises(draw.DrawError, match="does not exist"):
        draw.load_source(tmp_path / "none.draw.toml")


def test_garbled_source_fails(tmp_path):
    path = tmp_path / "bad.draw.toml"
    path.write_text("sites = three\n")
    with pytest.raises(draw.DrawError, match="cannot be read as TOML"):
        draw.load_source(path)


def test_key_after_a_table_fails(tmp_path):
    # A top-level key written after [[shape]] lands in that shape
    path = tmp_path / "late.draw.toml"
    path.write_text('sites = 1\n[[shape]]\nlayer = "li1"\nbox = [0, 0, 0.2, 0.2]\nlicon = [[0.1, 0.1]]\n')
    with pytest.raises(draw.DrawError, match="exactly box, layer"):
        draw.load_source(path)


def test_fractional_sites_fail(tmp_path):
    path = tmp_path / "half.draw.toml"
    path.write_text("sites = 1.5\n")
    with pytest.raises(draw.DrawError, match="whole number"):
        draw.load_source(path)


def test_shape_past_the_width_fails(table):
    source = {"sites": 1, "shape": [{"layer": "li1", "box": [0.0, 1.0, 0.461, 1.2]}]}
    with pytest.raises(draw.DrawError, match="leaves the cell's width"):
        draw.draw("wide", source, table)
    source["shape"][0]["box"][2] = 0.46
    draw.draw("fits", source, table)


def test_inverted_box_fails(table):
    source = {"sites": 1, "shape": [{"layer": "li1", "box": [0.3, 1.0, 0.1, 1.2]}]}
    with pytest.raises(draw.DrawError, match="empty or inverted"):
        draw.draw("inverted", source, table)


def test_template_layers_come_from_the_table(table):
    library = draw.draw("blank", {"sites": 2}, table)
    boundary = shapes(library, table.layer("pr_boundary"))
    assert len(boundary) == 1
    (x0, y0), (x1, y1) = boundary[0]
    assert (x0, y0, x1, y1) == pytest.approx((0, 0, 0.92, 4.08))
    (nx0, ny0), (nx1, ny1) = shapes(library, table.layer("nwell"))[0]
    assert (ny0, ny1) == pytest.approx((1.90, 4.27))
    assert (nx0, nx1) == pytest.approx((-0.19, 1.11))
    rails = sorted(box[0][1] for box in shapes(library, table.layer("met1")))
    assert rails == pytest.approx([-0.24, 3.84])
    assert len(shapes(library, table.layer("mcon"))) == 4


def test_labels_in_schematic_order(table):
    source = {"sites": 1, "pin": [{"name": "A", "box": [0.145, 1.5, 0.315, 2.0]}]}
    library = draw.draw("one", source, table)
    assert [label.text for label in library.cells[0].labels] == ["A", "VGND", "VNB", "VPB", "VPWR"]


def test_npc_only_over_poly_contacts(table):
    source = {
        "sites": 3,
        "licon": [[0.475, 1.9], [0.905, 0.99]],
        "shape": [
            {"layer": "poly", "box": [0.34, 1.74, 0.765, 2.07]},
            {"layer": "diff", "box": [0.35, 0.78, 1.03, 1.20]},
        ],
    }
    library = draw.draw("npc", source, table)
    npc = shapes(library, table.layer("npc"))
    assert len(npc) == 1
    (x0, y0), (x1, y1) = npc[0]
    assert (x0, y0, x1, y1) == pytest.approx((0.29, 1.715, 0.66, 2.085))


@pytest.mark.parametrize("order", [0, 1])
def test_close_boxes_merge_in_either_order(order):
    boxes = [[0.0, 0.0, 0.4, 0.4], [0.6, 0.0, 1.0, 0.4]]
    merged = draw._merge_close(boxes if order == 0 else boxes[::-1], 0.27)
    assert merged == [[0.0, 0.0, 1.0, 0.4]]


@pytest.mark.parametrize("order", [0, 1])
def test_distant_boxes_stay_apart_in_either_order(order):
    boxes = [[0.0, 0.0, 0.4, 0.4], [0.67, 0.0, 1.0, 0.4]]
    merged = draw._merge_close(boxes if order == 0 else boxes[::-1], 0.27)
    assert len(merged) == 2


def test_committed_sources_draw(root, table):
    for path in sorted((root / "cells").glob("*.draw.toml")):
        name = path.name.removesuffix(".draw.toml")
        library = draw.draw(name, draw.load_source(path), table)
        assert library.cells[0].name == name
