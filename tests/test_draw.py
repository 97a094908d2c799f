"""Drawn cells"""

import copy
import os
import re
import shutil
import subprocess
import sys

import pytest

from ovrail import cells, draw, rules

COMMITTED = ["buf_2", "conb_1", "diode_2", "inv_1", "spare_1", "xor2pn_1", "xor2s_1", "xor2tg_1"]


@pytest.fixture
def table(root):
    return rules.load(root / "tech" / "rules.toml")


@pytest.fixture
def ports(root):
    listed = cells.load_list(root / "cells" / "cells.toml")
    return {name: entry["inputs"] + entry["outputs"] for name, entry in listed.items()}


def shapes(library, layer):
    number, datatype = layer
    cell = library.cells[0]
    return [p.bounding_box() for p in cell.polygons if p.layer == number and p.datatype == datatype]


def boxes(library, table, layer):
    return sorted(tuple(round(v, 4) for corner in box for v in corner) for box in shapes(library, table.layer(layer)))


def changed(table, section, **values):
    """The rule table with template numbers changed, past what the loader would accept."""
    data = copy.deepcopy(table.data)
    data["template"][section].update(values)
    return rules.Rules(table.path, data)


def kit_changed(table, name, value):
    """The rule table with one kit rule changed."""
    data = copy.deepcopy(table.data)
    data["kit"][name]["value"] = value
    return rules.Rules(table.path, data)


def problems(cell, table, ports=()):
    """What the template check finds in a source, or nothing."""
    try:
        draw.check("cell", cell, table, list(ports))
    except draw.DrawError as error:
        return str(error)
    return ""


def source(sites=3, shape=(), **extra):
    return {"sites": sites, "shape": [{"layer": layer, "box": list(box)} for layer, box in shape], **extra}


def committed_width(root, name):
    """Width of the cell in its committed LEF."""
    for line in (root / "lef" / f"{name}.lef").read_text().splitlines():
        words = line.split()
        if words[:1] == ["SIZE"]:
            return float(words[1])
    raise AssertionError(f"lef/{name}.lef has no SIZE")


# Layout sources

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


def test_box_of_words_fails(tmp_path):
    path = tmp_path / "words.draw.toml"
    path.write_text('sites = 1\n[[shape]]\nlayer = "li1"\nbox = [0, 0, "wide", 0.2]\n')
    with pytest.raises(draw.DrawError, match="not a number"):
        draw.load_source(path)


def test_source_not_in_utf8_fails(root):
    path = root / "tests" / "cases" / "draw_latin1.draw.toml"
    with pytest.raises(draw.DrawError) as caught:
        draw.load_source(path)
    message = str(caught.value)
    print(message)
    assert message == f"{path}: is not UTF-8 text (byte 0xb5 at offset 51)"


def test_cut_of_one_number_fails(tmp_path):
    path = tmp_path / "cut.draw.toml"
    path.write_text("sites = 1\nlicon = [[0.23]]\n")
    with pytest.raises(draw.DrawError, match=r"licon point \[0.23\] needs two numbers"):
        draw.load_source(path)


def test_unquoted_pin_name_fails(tmp_path):
    path = tmp_path / "pin.draw.toml"
    path.write_text("sites = 1\n[[pin]]\nname = 3\nbox = [0.145, 1.5, 0.315, 2.0]\n")
    with pytest.raises(draw.DrawError, match="name in quotes"):
        draw.load_source(path)


# Outline and layers

def test_shape_past_the_width_fails(table):
    wide = source(1, [("met1", (0.2, 1.0, 0.465, 1.2))])
    with pytest.raises(draw.DrawError, match=r"met1 box \[0.2, 1, 0.465, 1.2\] leaves the cell outline"):
        draw.draw("wide", wide, table, [])
    draw.draw("fits", source(1, [("met1", (0.2, 1.0, 0.39, 1.2))]), table, [])


def test_shape_past_the_height_fails(table):
    with pytest.raises(draw.DrawError, match="leaves the cell outline"):
        draw.draw("tall", source(1, [("li1", (0.145, 3.0, 0.315, 4.085))]), table, [])
    with pytest.raises(draw.DrawError, match="leaves the cell outline"):
        draw.draw("deep", source(1, [("li1", (0.145, -0.005, 0.315, 1.0))]), table, [])


def test_inverted_box_fails(table):
    with pytest.raises(draw.DrawError, match="empty or inverted"):
        draw.draw("inverted", source(1, [("li1", (0.3, 1.0, 0.1, 1.2))]), table, [])


def test_layer_the_template_draws_fails(table):
    with pytest.raises(draw.DrawError, match=r"nsdm box .* a layout source does not draw"):
        draw.draw("implant", source(1, [("nsdm", (0.0, 0.0, 0.46, 1.0))]), table, [])


def test_template_layers_come_from_the_table(table):
    library = draw.draw("blank", {"sites": 2}, table, [])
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
    one = source(1, [("li1", (0.145, 1.5, 0.315, 2.0))], pin=[{"name": "A", "box": [0.145, 1.5, 0.315, 2.0]}])
    library = draw.draw("one", one, table, ["A"])
    assert [label.text for label in library.cells[0].labels] == ["A", "VGND", "VNB", "VPB", "VPWR"]


def test_npc_only_over_poly_contacts(table):
    contacts = source(3, [("poly", (0.34, 1.74, 0.765, 2.07)), ("diff", (0.35, 0.78, 1.03, 1.20)),
                          ("li1", (0.39, 1.735, 0.56, 2.065)), ("li1", (0.82, 0.825, 0.99, 1.155))],
                      licon=[[0.475, 1.9], [0.905, 0.99]])
    library = draw.draw("npc", contacts, table, [])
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


# Rail spacing: each box at the rule and one grid step closer

@pytest.mark.parametrize("layer, rule, clear, close, gap", [
    ("li1", "li.3", (0.145, 0.255, 0.315, 0.6), (0.145, 0.25, 0.315, 0.6), "0.165 um from the VGND"),
    ("li1", "li.3", (0.145, 3.4, 0.315, 3.825), (0.145, 3.4, 0.315, 3.83), "0.165 um from the VPWR"),
    ("met1", "m1.2", (0.145, 0.38, 0.375, 0.6), (0.145, 0.375, 0.375, 0.6), "0.135 um from the VGND"),
    ("met1", "m1.2", (0.145, 3.5, 0.375, 3.70), (0.145, 3.5, 0.375, 3.705), "0.135 um from the VPWR"),
])
def test_shape_near_a_rail(table, layer, rule, clear, close, gap):
    draw.draw("clear", source(1, [(layer, clear)]), table, [])
    with pytest.raises(draw.DrawError, match=rf"{layer} box .* is {gap} rail's {layer} .* under {rule}"):
        draw.draw("close", source(1, [(layer, close)]), table, [])


@pytest.mark.parametrize("layer", ["li1", "met1"])
def test_shape_to_the_centre_line_joins_its_rail(table, layer):
    draw.draw("bottom", source(1, [(layer, (0.145, 0.0, 0.315, 1.0))]), table, [])
    draw.draw("top", source(1, [(layer, (0.145, 3.0, 0.315, 4.08))]), table, [])


@pytest.mark.parametrize("layer, box", [
    ("li1", (0.145, 0.085, 0.315, 1.0)),
    ("li1", (0.145, 3.0, 0.315, 4.0)),
    ("met1", (0.145, 0.2, 0.315, 1.0)),
])
def test_shape_on_a_rail_short_of_its_centre_line_fails(table, layer, box):
    with pytest.raises(draw.DrawError, match="without reaching its centre line"):
        draw.draw("short", source(1, [(layer, box)]), table, [])


def test_shape_across_both_rails_fails(table):
    with pytest.raises(draw.DrawError, match="joins VGND to VPWR"):
        draw.draw("across", source(1, [("li1", (0.145, 0.0, 0.315, 4.08))]), table, [])


# Cell edges: each margin at its value and one grid step short, on either side

@pytest.mark.parametrize("layer, key, low, high", [
    ("diff", "diff_margin", 0.55, 1.20),
    ("tap", "diff_margin", 0.55, 1.20),
    ("poly", "poly_margin", 1.74, 2.07),
    ("li1", "li1_margin", 1.5, 2.0),
    ("met1", "met1_margin", 1.5, 2.0),
])
def test_edge_margin(table, layer, key, low, high):
    margin = table.template["rows"][key]
    width = 3 * table.site_width
    draw.draw("at", source(3, [(layer, (margin, low, width - margin, high))]), table, [])
    with pytest.raises(draw.DrawError, match=rf"left cell edge, under template.rows.{key} "):
        draw.draw("left", source(3, [(layer, (margin - 0.005, low, width - margin, high))]), table, [])
    with pytest.raises(draw.DrawError, match=rf"right cell edge, under template.rows.{key} "):
        draw.draw("right", source(3, [(layer, (margin, low, width - margin + 0.005, high))]), table, [])


def test_met1_joined_to_a_rail_keeps_the_margin(table):
    # Only the rails themselves run to the cell's sides
    draw.draw("inside", source(1, [("met1", (0.07, 0.0, 0.39, 0.6))]), table, [])
    with pytest.raises(draw.DrawError, match=r"met1 box \[0, 0, 0.46, 0.6\] is 0 um from the left cell edge, "
                                             r"under template.rows.met1_margin \(0.07\)"):
        draw.draw("across", source(1, [("met1", (0.0, 0.0, 0.46, 0.6))]), table, [])


def test_diff_margin_follows_the_table(table):
    wider = changed(table, "rows", diff_margin=0.20)
    diffusion = source(3, [("diff", (0.135, 0.55, 1.245, 1.20))])
    draw.draw("committed", diffusion, table, [])
    with pytest.raises(draw.DrawError, match=r"0.135 um from the left cell edge, under template.rows.diff_margin"):
        draw.draw("wider", diffusion, wider, [])


# Device rows and implants

@pytest.mark.parametrize("inside, outside", [
    ((0.35, 0.36, 1.03, 1.20), (0.35, 0.355, 1.03, 1.20)),
    ((0.35, 0.36, 1.03, 1.20), (0.35, 0.36, 1.03, 1.205)),
    ((0.35, 2.62, 1.03, 3.72), (0.35, 2.615, 1.03, 3.72)),
    ((0.35, 2.62, 1.03, 3.72), (0.35, 2.62, 1.03, 3.725)),
])
def test_diffusion_in_its_row(table, inside, outside):
    draw.draw("inside", source(3, [("diff", inside)]), table, [])
    with pytest.raises(draw.DrawError, match="lies in neither device row"):
        draw.draw("outside", source(3, [("diff", outside)]), table, [])


def test_diffusion_across_the_implant_edge_fails(table):
    with pytest.raises(draw.DrawError, match=r"crosses the implant edge at y = 1.9"):
        draw.draw("across", source(3, [("diff", (0.35, 1.0, 1.03, 2.8))]), table, [])


@pytest.mark.parametrize("key, inside, outside, rule", [
    ("n_diff_top", (0.35, 1.0, 1.03, 1.775), (0.35, 1.0, 1.03, 1.78), "nsd.5a"),
    ("p_diff_bottom", (0.35, 2.025, 1.03, 3.0), (0.35, 2.02, 1.03, 3.0), "psd.5a"),
])
def test_implant_edge_encloses_diffusion(table, key, inside, outside, rule):
    # The loader keeps the rows clear of the implant edge, so the rows are moved past it here
    moved = changed(table, "rows", **{key: 1.80 if key == "n_diff_top" else 2.0})
    draw.draw("inside", source(3, [("diff", inside)]), moved, [])
    with pytest.raises(draw.DrawError, match=rf"0.12 um inside the (nsdm|psdm) edge at y = 1.9, under {rule}"):
        draw.draw("outside", source(3, [("diff", outside)]), moved, [])


@pytest.mark.parametrize("inside, outside, rule, edge", [
    ((0.145, 0.58, 0.315, 1.08), (0.145, 0.575, 0.315, 1.08), "psd.5b", "0.455"),
    ((0.145, 0.58, 0.315, 1.08), (0.145, 0.58, 0.315, 1.085), "psd.5b", "1.205"),
    ((0.145, 3.0, 0.315, 3.5), (0.145, 2.995, 0.315, 3.5), "nsd.5b", "2.875"),
    ((0.145, 3.0, 0.315, 3.5), (0.145, 3.0, 0.315, 3.505), "nsd.5b", "3.625"),
])
def test_tap_island_encloses_its_tap(table, inside, outside, rule, edge):
    draw.draw("inside", source(1, [("tap", inside)], implants="tap"), table, [])
    with pytest.raises(draw.DrawError, match=rf"0.12 um inside the (nsdm|psdm) edge at y = {edge}, under {rule}"):
        draw.draw("outside", source(1, [("tap", outside)], implants="tap"), table, [])


@pytest.mark.parametrize("inside, outside, implant, side, rule", [
    ((0.125, 0.58, 0.315, 1.08), (0.12, 0.58, 0.315, 1.08), "psdm", "left", "psd.5b"),
    ((0.145, 0.58, 0.335, 1.08), (0.145, 0.58, 0.34, 1.08), "psdm", "right", "psd.5b"),
    ((0.125, 3.0, 0.315, 3.5), (0.12, 3.0, 0.315, 3.5), "nsdm", "left", "nsd.5b"),
    ((0.145, 3.0, 0.335, 3.5), (0.145, 3.0, 0.34, 3.5), "nsdm", "right", "nsd.5b"),
])
def test_tap_island_encloses_its_tap_at_the_cell_sides(table, inside, outside, implant, side, rule):
    # The loader keeps diff_margin at least the implant enclosure, so the margin is lowered here
    narrow = changed(table, "rows", diff_margin=0.10)
    assert problems(source(1, [("tap", inside)], implants="tap"), narrow) == ""
    found = problems(source(1, [("tap", outside)], implants="tap"), narrow)
    assert f"0.12 um inside the {side} side of its {implant} island, where a neighbour has" in found, found
    assert f"under {rule} (0.125)" in found, found


def test_tap_takes_the_tap_rule_and_diffusion_the_diffusion_rule(table):
    tighter = kit_changed(kit_changed(table, "psd.5b", 0.13), "nsd.5b", 0.13)
    tap = source(1, [("tap", (0.145, 0.58, 0.315, 1.08))], implants="tap")
    assert "0.125 um inside the psdm edge at y = 0.455, under psd.5b (0.13)" in problems(tap, tighter)
    assert problems(tap, table) == ""
    moved = changed(tighter, "rows", p_diff_bottom=2.0)
    assert problems(source(3, [("diff", (0.35, 2.025, 1.03, 3.0))]), moved) == ""


def test_logic_diffusion_at_the_side_is_not_an_island(table):
    narrow = changed(table, "rows", diff_margin=0.10)
    assert problems(source(3, [("diff", (0.10, 0.55, 1.28, 1.20))]), narrow) == ""


def test_tap_across_its_island_fails(table):
    with pytest.raises(draw.DrawError, match=r"crosses the implant edge at y = 0.455"):
        draw.draw("across", source(1, [("tap", (0.145, 0.40, 0.315, 1.0))], implants="tap"), table, [])


# Diode marker

DIODE = (0.135, 0.36, 0.785, 1.20)


def test_diode_marker_is_drawn_over_its_diffusion(table):
    marked = source(2, [("diff", DIODE), ("areaid_diode", DIODE)])
    library = draw.draw("marked", marked, table, [])
    assert boxes(library, table, "areaid_diode") == [DIODE]
    assert table.layer("areaid_diode") == (81, 23)


@pytest.mark.parametrize("marker, fails", [
    ((0.135, 0.36, 0.785, 1.20), False),
    ((0.13, 0.355, 0.79, 1.205), False),
    ((0.14, 0.36, 0.785, 1.20), True),
    ((0.135, 0.36, 0.785, 1.195), True),
])
def test_diode_marker_covers_the_whole_diffusion(table, marker, fails):
    found = problems(source(2, [("diff", DIODE), ("areaid_diode", marker)]), table)
    assert ("diff box [0.135, 0.36, 0.785, 1.2] is not wholly under the areaid_diode marker" in found) == fails, found


@pytest.mark.parametrize("order", [0, 1])
def test_diode_marker_covers_every_box_of_one_diffusion_in_either_order(table, order):
    # Two diff boxes that touch are one diffusion, so marking one of them marks half a diode
    halves = [("diff", (0.135, 0.36, 0.46, 1.20)), ("diff", (0.46, 0.36, 0.785, 1.20))]
    if order:
        halves = halves[::-1]
    found = problems(source(2, halves + [("areaid_diode", (0.135, 0.36, 0.46, 1.20))]), table)
    assert "diff box [0.46, 0.36, 0.785, 1.2] is not wholly under the areaid_diode marker" in found, found
    assert problems(source(2, halves + [("areaid_diode", DIODE)]), table) == ""


def test_diode_marker_leaves_a_separate_diffusion_alone(table):
    apart = source(3, [("diff", (0.135, 0.36, 0.5, 1.20)), ("diff", (0.77, 0.36, 1.245, 1.20)),
                       ("areaid_diode", (0.135, 0.36, 0.5, 1.20))])
    assert problems(apart, table) == ""


def test_diode_marker_over_no_diffusion_fails(table):
    found = problems(source(2, [("areaid_diode", DIODE)]), table)
    assert found == "cell: areaid_diode box [0.135, 0.36, 0.785, 1.2] marks no diff", found


def test_diode_marker_past_the_outline_fails(table):
    found = problems(source(2, [("diff", DIODE), ("areaid_diode", (0.135, 0.36, 0.925, 1.20))]), table)
    assert "areaid_diode box [0.135, 0.36, 0.925, 1.2] leaves the cell outline" in found, found


# Rail mcons

def test_rail_mcon_past_the_cell_edge_fails(table):
    moved = changed(table, "rails", mcon_offset=0.40)
    with pytest.raises(draw.DrawError, match=r"mcon box \[0.315, -0.085, 0.485, 0.085\] of the VGND rail leaves"):
        draw.draw("fill", {"sites": 1}, moved, [])


def test_rail_without_mcon_fails(table):
    moved = changed(table, "rails", mcon_offset=0.50)
    with pytest.raises(draw.DrawError, match="the VGND rail has no mcon"):
        draw.draw("fill", {"sites": 1}, moved, [])


def test_rail_li1_encloses_its_mcons(table):
    draw.draw("at", {"sites": 1}, changed(table, "rails", li1_width=0.17), [])
    with pytest.raises(draw.DrawError, match=r"enclosed by the rail's li1 by -0.0025 um, under ct.4"):
        draw.draw("narrow", {"sites": 1}, changed(table, "rails", li1_width=0.165), [])


def test_rail_met1_encloses_its_mcons_across_the_rail(table):
    draw.draw("at", {"sites": 1}, changed(table, "rails", met1_width=0.23), [])
    narrow = changed(table, "rails", met1_width=0.225)
    with pytest.raises(draw.DrawError, match=r"enclosed by met1 by 0.0275 um, under m1.4"):
        draw.draw("narrow", {"sites": 1}, narrow, [])


def test_rail_met1_encloses_its_mcons_along_the_rail(table):
    # Offsets this small are refused by the loader, and are also off the mirrored pattern
    assert "m1.4" not in problems({"sites": 1}, changed(table, "rails", mcon_offset=0.115))
    assert "enclosed by met1 by 0.025 um, under m1.4" in problems({"sites": 1},
                                                                  changed(table, "rails", mcon_offset=0.11))


@pytest.mark.parametrize("met1_width, offset, fails", [
    (0.23, 0.145, False),
    (0.23, 0.14, True),
    (0.23, 0.23, False),
    (0.48, 0.14, False),
])
def test_rail_met1_encloses_its_mcons_one_way(table, met1_width, offset, fails):
    found = problems({"sites": 1}, changed(table, "rails", met1_width=met1_width, mcon_offset=offset))
    assert "m1.4" not in found
    assert ("m1.5" in found) == fails, found


@pytest.mark.parametrize("offset, pitch, distance", [
    (0.21, 0.46, "0.04"),
    (0.27, 0.46, "0.08"),
    (0.23, 0.50, "0.04"),
])
def test_rail_mcons_off_the_mirrored_pattern_fail(table, offset, pitch, distance):
    found = problems({"sites": 4}, changed(table, "rails", mcon_offset=offset, mcon_pitch=pitch))
    assert f"has its centre {distance} um from that of a rail mcon" in found, found
    assert "VGND" in found and "VPWR" in found


def test_rail_mcons_on_every_other_site(table):
    assert problems({"sites": 4}, changed(table, "rails", mcon_pitch=0.92)) == ""


@pytest.mark.parametrize("at, fails", [((0.23, 0.36), False), ((0.23, 0.355), True)])
def test_source_mcon_near_a_rail_mcon(table, at, fails):
    strap = source(1, [("met1", (0.07, 0.0, 0.39, 0.6))], mcon=[list(at)])
    found = problems(strap, table)
    assert ("from a VGND rail mcon, under ct.2" in found) == fails, found


# Pins

def test_pin_for_every_port(table):
    pinned = source(3, [("li1", (0.145, 1.5, 0.315, 2.0)), ("li1", (1.065, 1.5, 1.235, 2.0))],
                    pin=[{"name": "A", "box": [0.145, 1.5, 0.315, 2.0]}])
    assert problems(pinned, table, ["A"]) == ""
    assert "port Y of the cell list has no [[pin]] box" in problems(pinned, table, ["A", "Y"])


def test_pin_that_is_no_port_fails(table):
    pinned = source(3, [("li1", (0.145, 1.5, 0.315, 2.0))], pin=[{"name": "Q", "box": [0.145, 1.5, 0.315, 2.0]}])
    assert "is named Q, which is not a port of the cell list (A)" in problems(pinned, table, ["A"])


def test_pin_off_its_li1_fails(table):
    pinned = source(3, [("li1", (0.145, 1.5, 0.315, 2.0))], pin=[{"name": "A", "box": [0.145, 1.5, 0.315, 2.05]}])
    assert "of A lies on no single li1 shape" in problems(pinned, table, ["A"])


def test_source_cut_short_stops_the_build(root, tmp_path, table):
    text = (root / "cells" / "inv_1.draw.toml").read_text()
    cut = text[:text.rindex("[[pin]]")]
    folder = tmp_path / "cells"
    folder.mkdir()
    shutil.copy(root / "cells" / "cells.toml", folder / "cells.toml")
    (folder / "inv_1.draw.toml").write_text(cut)
    print(f"inv_1 source cut to {len(cut)} of {len(text)} characters")
    with pytest.raises(draw.DrawError, match=r"inv_1.draw.toml: inv_1: port Y of the cell list has no \[\[pin\]\]"):
        draw.build("inv_1", folder / "inv_1.draw.toml", table, tmp_path / "gds")
    assert not (tmp_path / "gds" / "inv_1.gds").exists()


def test_missing_cell_list_fails(root, tmp_path, table):
    shutil.copy(root / "cells" / "inv_1.draw.toml", tmp_path / "inv_1.draw.toml")
    with pytest.raises(draw.DrawError, match="cells.toml does not exist"):
        draw.build("inv_1", tmp_path / "inv_1.draw.toml", table, tmp_path / "gds")


def test_unlisted_cell_fails(root, tmp_path, table):
    shutil.copy(root / "cells" / "inv_1.draw.toml", tmp_path / "inv_2.draw.toml")
    with pytest.raises(draw.DrawError, match="inv_2 is not listed"):
        draw.build("inv_2", tmp_path / "inv_2.draw.toml", table, tmp_path / "gds",
                   cell_list=root / "cells" / "cells.toml")


# Committed sources

def test_committed_table_draws_every_cell(root, tmp_path, table):
    for name in COMMITTED:
        gds = draw.build(name, root / "cells" / f"{name}.draw.toml", table, tmp_path)
        assert gds.is_file()
        print(f"{name}: drawn clean into {gds.name}")


def test_committed_sources_draw(root, table, ports):
    assert sorted(path.name.removesuffix(".draw.toml") for path in (root / "cells").glob("*.draw.toml")) == COMMITTED
    height = table.height
    for name in COMMITTED:
        library = draw.draw(name, draw.load_source(root / "cells" / f"{name}.draw.toml"), table, ports[name])
        cell = library.cells[0]
        assert cell.name == name

        # Outline of the committed LEF width
        width = committed_width(root, name)
        outline = (0.0, 0.0, width, height)
        assert boxes(library, table, "pr_boundary") == [outline]
        assert boxes(library, table, "areaid_sc") == [outline]

        # Rails, wells and implants
        for layer, key in (("met1", "met1_width"), ("li1", "li1_width"), ("met1_pin", "met1_width")):
            half = table.template["rails"][key] / 2
            for y in (0.0, height):
                rail = pytest.approx((0.0, y - half, width, y + half))
                assert any(box == rail for box in boxes(library, table, layer)), f"{name} has no {layer} rail at {y}"
        for layer in ("nwell", "nsdm", "psdm", "mcon"):
            assert boxes(library, table, layer), f"{name} has no {layer}"

        # Each port labelled inside its own pin shape, then the supplies
        pins = boxes(library, table, "li1_pin")
        labels = {label.text: label for label in cell.labels}
        assert list(labels)[-4:] == ["VGND", "VNB", "VPB", "VPWR"]
        for port in ports[name]:
            assert (labels[port].layer, labels[port].texttype) == table.layer("li1_pin")
            x, y = labels[port].origin
            assert any(x0 < x < x1 and y0 < y < y1 for x0, y0, x1, y1 in pins), f"{name}: {port} label off its pin"
        assert set(labels) == set(ports[name]) | {"VGND", "VNB", "VPB", "VPWR"}
        print(f"{name}: {width:.2f} um outline, rails and {len(ports[name])} signal pins")


# The review's rule-table values. The loader refuses the mcon offsets, so no cell is drawn with them (see
# test_review_mcon_offsets_stop_at_the_table). The wider rails stopped the build at
# the 4-site xor2tg_1 with its met1 jumper and its an pad beside VGND; the redrawn cell fits them, and
# signoff's drc, abutment, lef and lvs passed on copies of the project drawn with each of them (and with
# li1_width 0.34 and met1_width 0.60), so the build must go on. li1_width 0.35 is the first value on the
# 0.01 um steps that a drawn cell no longer fits.

ROWS = [
    ("li1_width = 0.17", "li1_width = 0.19", set(), None),
    ("met1_width = 0.48", "met1_width = 0.49", set(), None),
    ("li1_width = 0.17", "li1_width = 0.34", set(), None),
    ("li1_width = 0.17", "li1_width = 0.35", {"xor2tg_1"},
     r"li1 box \[1.445, 0.34, 1.695, 1.9\] is 0.165 um from the VGND rail's li1 .* under li.3"),
    ("met1_width = 0.48", "met1_width = 0.60", set(), None),
]


@pytest.mark.parametrize("old, new, failing, pattern", ROWS, ids=[row[1] for row in ROWS])
def test_review_value_stops_the_build_where_a_cell_no_longer_fits(root, tmp_path, write_table, old, new, failing,
                                                                   pattern):
    table = rules.load(write_table(old, new))
    found = {}
    for name in COMMITTED:
        try:
            draw.build(name, root / "cells" / f"{name}.draw.toml", table, tmp_path / "gds")
        except draw.DrawError as error:
            found[name] = str(error)
            assert not (tmp_path / "gds" / f"{name}.gds").exists()
    assert set(found) == failing
    for name, message in found.items():
        assert message.startswith(f"{root / 'cells' / name}.draw.toml: {name}: ")
        assert re.search(pattern, message), message
    print(f"{new}: build stops at {', '.join(sorted(found)) or 'no cell'}")


@pytest.mark.parametrize("offset, distance", [(0.21, "0.04"), (0.27, "0.08")])
def test_review_mcon_offsets_stop_at_the_table(root, write_table, table, offset, distance):
    with pytest.raises(rules.RuleError, match=rf"template.rails.mcon_offset {offset} and template.rails.mcon_pitch "
                                              rf"0.46 put rail mcon centres {distance}0 um apart"):
        rules.load(write_table("mcon_offset = 0.23", f"mcon_offset = {offset}"))

    # The drawer refuses every committed cell with the same offset
    moved = changed(table, "rails", mcon_offset=offset)
    for name in COMMITTED:
        found = problems(draw.load_source(root / "cells" / f"{name}.draw.toml"), moved)
        assert f"of the VGND rail has its centre {distance} um" in found, f"{name}: {found}"


# Template grid

@pytest.mark.parametrize("edge", range(4))
def test_shape_off_the_grid_fails(table, edge):
    box = [0.145, 1.5, 0.825, 2.0]
    assert problems(source(3, [("li1", box)]), table) == ""
    box[edge] += 0.002
    found = problems(source(3, [("li1", box)]), table)
    assert f"has an edge at {round(box[edge], 4):g}, off the 0.005 um grid" in found, found


def test_li1_edge_at_0_823_fails(table):
    found = problems(source(3, [("li1", (0.145, 1.5, 0.823, 2.0))]), table)
    assert found == "cell: li1 box [0.145, 1.5, 0.823, 2] has an edge at 0.823, off the 0.005 um grid", found


COVER = [("li1", (0.145, 1.5, 1.235, 2.4))]


@pytest.mark.parametrize("key, on, off, cut", [
    ("licon", [0.475, 1.905], [0.4775, 1.905], "[0.3925, 1.82, 0.5625, 1.99]"),
    ("licon", [0.475, 1.905], [0.475, 1.902], "[0.39, 1.817, 0.56, 1.987]"),
    ("mcon", [0.685, 1.955], [0.6875, 1.955], "[0.6025, 1.87, 0.7725, 2.04]"),
    ("mcon", [0.685, 1.955], [0.685, 1.958], "[0.6, 1.873, 0.77, 2.043]"),
])
def test_cut_off_the_grid_fails(table, key, on, off, cut):
    assert problems(source(3, COVER, **{key: [on]}), table) == ""
    found = problems(source(3, COVER, **{key: [off]}), table)
    assert f"{key} at {draw._text(off)} gives a 0.17 um cut {cut} with an edge at" in found, found
    assert "off the 0.005 um grid" in found


def test_cut_grid_follows_the_cut_size(table):
    # A cut of odd grid steps needs its centre between grid points
    odd = kit_changed(table, "licon.1", 0.175)
    assert "off the 0.005 um grid" in problems(source(3, COVER, licon=[[0.475, 1.905]]), odd)
    assert "grid" not in problems(source(3, COVER, licon=[[0.4775, 1.9075]]), odd)


@pytest.mark.parametrize("top, fails", [(2.0, False), (2.002, True)])
def test_pin_off_the_grid_fails(table, top, fails):
    pinned = source(3, [("li1", (0.145, 1.5, 0.315, 2.1))], pin=[{"name": "A", "box": [0.145, 1.5, 0.315, top]}])
    found = problems(pinned, table, ["A"])
    assert ("li1_pin box [0.145, 1.5, 0.315, 2.002] of A has an edge at 2.002, off the 0.005 um grid" in found) == fails


# li.5: li1 over each licon, by 0.08 um on one pair of opposite sides

LICON = [0.475, 1.905]


@pytest.mark.parametrize("li1, fails", [
    ([(0.39, 1.74, 0.56, 2.07)], False),
    ([(0.39, 1.745, 0.56, 2.07)], True),
    ([(0.39, 1.74, 0.56, 2.065)], True),
    ([(0.31, 1.82, 0.64, 1.99)], False),
    ([(0.315, 1.82, 0.64, 1.99)], True),
    ([(0.31, 1.82, 0.635, 1.99)], True),
    ([(0.145, 1.74, 0.56, 2.07)], False),
])
def test_li1_encloses_a_licon(table, li1, fails):
    found = problems(source(3, [("li1", box) for box in li1], licon=[LICON]), table)
    assert ("on neither pair of opposite sides by li.5 (0.08)" in found) == fails, found


def test_li1_enclosure_is_measured(table):
    found = problems(source(3, [("li1", (0.315, 1.745, 0.64, 2.07))], licon=[LICON]), table)
    assert ("licon box [0.39, 1.82, 0.56, 1.99] is enclosed by li1 by 0.075 um on its left and right and 0.075 um "
            "on its top and bottom, so on neither pair of opposite sides by li.5 (0.08)") in found, found


@pytest.mark.parametrize("order", [0, 1])
def test_li1_of_two_shapes_encloses_a_licon_in_either_order(table, order):
    joined = [(0.39, 1.74, 0.56, 1.905), (0.39, 1.905, 0.56, 2.07)]
    split = [(0.39, 1.74, 0.56, 1.90), (0.39, 1.905, 0.56, 2.07)]
    if order:
        joined, split = joined[::-1], split[::-1]
    assert problems(source(3, [("li1", box) for box in joined], licon=[LICON]), table) == ""
    found = problems(source(3, [("li1", box) for box in split], licon=[LICON]), table)
    assert "licon box [0.39, 1.82, 0.56, 1.99] is not covered by li1, under li.5 (0.08)" in found, found


def test_licon_without_li1_fails(table):
    found = problems(source(3, [("poly", (0.34, 1.74, 0.765, 2.07))], licon=[LICON]), table)
    assert "licon box [0.39, 1.82, 0.56, 1.99] is not covered by li1" in found, found


def test_li1_enclosure_follows_the_table(table):
    wider = kit_changed(table, "li.5", 0.085)
    exact = source(3, [("li1", (0.39, 1.74, 0.56, 2.07))], licon=[LICON])
    assert problems(exact, table) == ""
    assert "by li.5 (0.085)" in problems(exact, wider)


# Command line

def run(root, *args):
    env = dict(os.environ, PYTHONPATH=str(root / "src"))
    return subprocess.run([sys.executable, "-m", "ovrail.draw", *args], cwd=root, env=env,
                          capture_output=True, text=True)


def test_command_line_draws_a_cell(root, tmp_path):
    done = run(root, "inv_1", "--out", str(tmp_path))
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "inv_1.gds").is_file()
    assert done.stdout.startswith("draw: wrote")


@pytest.mark.parametrize("case", ["missing source", "review value", "garbled table", "source not in UTF-8",
                                  "unknown option"])
def test_command_line_error_is_one_line(root, tmp_path, write_table, case):
    out = ["--out", str(tmp_path)]
    if case == "missing source":
        arguments, expected = ["ghost_1", *out], "cells/ghost_1.draw.toml does not exist"
    elif case == "review value":
        table = write_table("li1_width = 0.17", "li1_width = 0.35")
        arguments, expected = ["xor2tg_1", *out, "--rules", str(table)], "cells/xor2tg_1.draw.toml: xor2tg_1: li1 box"
    elif case == "garbled table":
        table = write_table("row_height = 4.08", "row_height = = 4.08")
        arguments, expected = ["inv_1", *out, "--rules", str(table)], "rules.toml: cannot be read as TOML"
    elif case == "source not in UTF-8":
        latin = "tests/cases/draw_latin1.draw.toml"
        arguments, expected = ["inv_1", *out, "--source", latin], f"{latin}: is not UTF-8 text"
    else:
        arguments, expected = ["inv_1", "--colour"], "command line: unrecognized arguments: --colour"
    done = run(root, *arguments)
    print(f"{case}: exit {done.returncode}, {done.stderr.strip()}")
    assert done.returncode == 1
    assert done.stdout == ""
    assert len(done.stderr.splitlines()) == 1
    assert done.stderr.startswith("draw: ") and expected in done.stderr
    assert "Traceback" not in done.stderr
    assert not list(tmp_path.glob("*.gds"))
