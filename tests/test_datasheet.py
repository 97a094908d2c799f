"""Cell datasheets and the input energy bench"""

import hashlib
import importlib.util
import json
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import gdstk
import pytest

from ovrail import characterize as ch
from ovrail import datasheet
from ovrail import draw
from ovrail import report
from ovrail import rules as rule_table

from conftest import ROOT

CASES = ROOT / "tests" / "cases"
BATCH = CASES / "datasheet_batch2"
WELL_CARD = CASES / "datasheet_well_card.spice"
spec = importlib.util.spec_from_file_location("input_energy", ROOT / "benches" / "input_energy.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

needs_kit = pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="PDK_ROOT is not set")
TT = ch.Corner("tt", "tt", 1.8, 27)


def command(*words, cwd=ROOT, commit=CASES / "report_commit.txt", cores=CASES / "report_cores.txt"):
    return subprocess.run([sys.executable, "-m", "ovrail.datasheet", "--commit", str(commit), "--cores", str(cores),
                           *words], cwd=cwd, capture_output=True, text=True,
                          env=os.environ | {"PYTHONPATH": str(ROOT / "src")})


# Missing views

def test_missing_liberty_fails_with_its_name(tmp_path):
    run = command("--liberty-tt", str(tmp_path / "none.lib"), "--out", str(tmp_path / "out"))
    print(run.stderr)
    assert run.returncode == 1
    assert f"datasheet: Liberty {tmp_path / 'none.lib'} does not exist" in run.stderr
    assert not (tmp_path / "out").exists()


@needs_kit
def test_missing_lef_fails_with_its_name(tmp_path):
    run = command("--lef", str(tmp_path), "--out", str(tmp_path / "out"), "inv_1")
    print(run.stderr)
    assert run.returncode == 1
    assert f"datasheet: LEF {tmp_path / 'inv_1.lef'} does not exist" in run.stderr
    assert not (tmp_path / "out").exists()


def test_missing_lef_fails_in_the_pin_reader(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="LEF .* does not exist"):
        datasheet.lef_pins(tmp_path / "none.lef", "inv_1")


# Pins and devices

def test_pins_of_one_macro_in_file_order():
    pins = datasheet.lef_pins(CASES / "datasheet_pins.lef", "pair_1")
    assert [(pin["name"], pin["direction"], pin["use"], pin["layers"]) for pin in pins] == [
        ("A", "input", "signal", ["li1"]), ("Y", "output", "signal", ["li1", "met1"]),
        ("VGND", "inout", "ground", ["met1"])]


def test_absent_macro_fails():
    with pytest.raises(datasheet.DatasheetError, match="no macro inv_1 with pins"):
        datasheet.lef_pins(CASES / "datasheet_pins.lef", "inv_1")


def test_device_models_of_our_schematic():
    found = datasheet.models(ROOT / "cells" / "xor2tg_1.cdl", "xor2tg_1")
    assert found == {"sky130_fd_pr__nfet_01v8": 2, "sky130_fd_pr__pfet_01v8": 2}
    assert datasheet.pfet_text(found) == "`sky130_fd_pr__pfet_01v8` (standard threshold)"


def test_absent_subcircuit_fails():
    with pytest.raises(datasheet.DatasheetError, match="no .subckt inv_2"):
        datasheet.models(ROOT / "cells" / "inv_1.cdl", "inv_2")


@needs_kit
def test_kit_inverter_uses_high_threshold_pfets():
    found = datasheet.models(os.path.join(os.environ["PDK_ROOT"], datasheet.KIT_SPICE), "sky130_fd_sc_hd__inv_1")
    assert datasheet.pfet_text(found) == "`sky130_fd_pr__pfet_01v8_hvt` (high threshold)"


def test_cell_without_pfet():
    assert datasheet.pfet_text({"sky130_fd_pr__res_generic_po": 2}) == "no pfet"


def test_kit_corners_from_file_names(tmp_path):
    for name in ("sky130_fd_sc_hd__tt_025C_1v80.lib", "sky130_fd_sc_hd__ss_n40C_1v28.lib", "notes.txt"):
        (tmp_path / name).write_text("")
    assert datasheet.kit_corners(tmp_path) == [("ss", -40.0, 1.28), ("tt", 25.0, 1.8)]


def test_kit_folder_without_corners_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="holds no Liberty corner"):
        datasheet.kit_corners(tmp_path)


def test_states_match_across_case_and_order():
    assert datasheet.state_key("!A&B") == datasheet.state_key("b & !a") == "!a&b"


# Picture

@pytest.fixture
def rules():
    return rule_table.load(ROOT / "tech" / "rules.toml")


def small_gds(tmp_path, rules, clockwise=False, extra_top=False, layers=("diff", "poly")):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("small_1")
    points = [(0.1, 0.2), (0.5, 0.2), (0.5, 0.6), (0.1, 0.6)]
    if clockwise:
        points.reverse()
    number, datatype = rules.layer(layers[0])
    cell.add(gdstk.Polygon(points, layer=number, datatype=datatype))
    if len(layers) > 1:
        number, datatype = rules.layer(layers[1])
        cell.add(gdstk.rectangle((0.25, 0.0), (0.4, 0.8), layer=number, datatype=datatype))
    number, datatype = rules.layer("pr_boundary")
    cell.add(gdstk.rectangle((0, 0), (0.92, 0.8), layer=number, datatype=datatype))
    number, datatype = rules.layer("li1_pin")
    cell.add(gdstk.Label("A&B", (0.3, 0.4), layer=number, texttype=datatype))
    cell.add(gdstk.Label("hidden", (0.3, 0.4), layer=1, texttype=0))
    if extra_top:
        library.new_cell("small_2")
    path = tmp_path / "small_1.gds"
    library.write_gds(path)
    return path


def paths(svg):
    root = ElementTree.fromstring(svg)
    return {element.get("id"): element.get("d") for element in root.iter("{http://www.w3.org/2000/svg}path")}


def test_picture_of_a_small_cell(tmp_path, rules):
    svg = datasheet.picture(small_gds(tmp_path, rules), rules, "small_1")
    print(svg)
    assert svg.splitlines()[0] == "<!-- generated by ovrail.datasheet from small_1.gds; do not edit -->"
    assert len(svg.encode()) < 30 * 1024

    # shapes in nm with y flipped, counter-clockwise, each on its own layer
    shapes = paths(svg)
    assert set(shapes) == {"diff", "poly"}
    assert shapes["diff"] == "M100 -200L500 -200L500 -600L100 -600Z"
    assert shapes["poly"] == "M250 0L400 0L400 -800L250 -800Z"

    # the view spans the shapes and the margin; the boundary is drawn, the label escaped, other text left out
    root = ElementTree.fromstring(svg)
    assert root.get("viewBox") == "0 -900 600 1000"
    assert root.get("width") == "60" and root.get("height") == "100"
    assert [text.text for text in root.iter("{http://www.w3.org/2000/svg}text")] == ["A&B"]
    assert 'width="920" height="800" fill="none"' in svg


@pytest.mark.parametrize("size, passes", [(30 * 1024, True), (30 * 1024 + 1, False)])
def test_picture_size_at_its_limit(size, passes):
    svg = "x" * size
    if passes:
        assert datasheet.check_size(svg, "big_1") == svg
    else:
        with pytest.raises(datasheet.DatasheetError, match="over the 30720 allowed"):
            datasheet.check_size(svg, "big_1")


def test_clockwise_polygon_is_turned(tmp_path, rules):
    svg = datasheet.picture(small_gds(tmp_path, rules, clockwise=True), rules, "small_1")
    assert paths(svg)["diff"] == "M100 -200L500 -200L500 -600L100 -600Z"


def test_gds_without_picture_layers_fails(tmp_path, rules):
    path = small_gds(tmp_path, rules, layers=("npc",))
    with pytest.raises(datasheet.DatasheetError, match="no shape on the picture's layers"):
        datasheet.picture(path, rules, "small_1")


def test_gds_with_two_top_cells_fails(tmp_path, rules):
    with pytest.raises(datasheet.DatasheetError, match="2 top cells, not one"):
        datasheet.picture(small_gds(tmp_path, rules, extra_top=True), rules, "small_1")


def test_missing_gds_fails(tmp_path, rules):
    with pytest.raises(datasheet.DatasheetError, match="does not exist; run make lef first"):
        datasheet.picture(tmp_path / "none.gds", rules, "none")


def test_garbled_gds_fails(tmp_path, rules):
    path = tmp_path / "bad.gds"
    path.write_bytes(b"not a stream file")
    with pytest.raises(datasheet.DatasheetError, match="cannot be read as GDS"):
        datasheet.picture(path, rules, "bad")


# Well junction

def rectangle(x0, y0, x1, y1):
    return [(x0, y0), (x1, y0), (x1, y1), (x0, y1)]


def well_gds(tmp_path, rules, wells, boundary=(0, 0, 8, 10)):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("well_1")
    number, datatype = rules.layer("nwell")
    for points in wells:
        cell.add(gdstk.Polygon(points, layer=number, datatype=datatype))
    if boundary:
        number, datatype = rules.layer("pr_boundary")
        cell.add(gdstk.Polygon(rectangle(*boundary), layer=number, datatype=datatype))
    path = tmp_path / "well_1.gds"
    library.write_gds(path)
    return path


def test_well_card_of_the_case():
    card = datasheet.well_card(WELL_CARD)
    assert {name: card[name] for name in ("js", "jsw", "n", "ns", "eg", "xti", "tref")} == {
        "js": 1e-17, "jsw": 1e-19, "n": 1.0, "ns": 1.0, "eg": 1.11, "xti": 3.0, "tref": 27.0}
    assert not card["ns_given"]
    assert card["units"] == {"js": "amper/meter^2", "jsw": "amper/meter"}


@needs_kit
def test_well_card_of_the_kit():
    card = datasheet.well_card(Path(os.environ["PDK_ROOT"]) / datasheet.WELL_CARD)
    print(card)
    assert (card["js"], card["jsw"], card["n"], card["eg"], card["xti"], card["tref"]) == (
        4.21e-18, 4.94e-18, 1.0791, 1.17, 5.2, 30.0)


def test_well_of_a_rectangle_by_hand(tmp_path, rules):
    # a 10 by 10 um well over an 8 by 10 um cell, 1 um past each side and 2 um past the top
    shape = datasheet.well_shape(well_gds(tmp_path, rules, [rectangle(-1, 2, 9, 12)]), rules)
    assert shape["area"] == pytest.approx(100) and shape["perimeter"] == pytest.approx(40)
    assert shape["overhang"] == pytest.approx({"left": 1, "right": 1, "bottom": -2, "top": 2})

    # in a row it keeps the 8 by 8 um inside the cell and only its lower edge
    assert shape["row_area"] == pytest.approx(64) and shape["row_perimeter"] == pytest.approx(8)
    assert shape["layer"] == (64, 20)


def test_overlapping_wells_count_once(tmp_path, rules):
    shape = datasheet.well_shape(well_gds(tmp_path, rules, [rectangle(0, 2, 4, 6), rectangle(2, 2, 6, 6)]), rules)
    assert shape["area"] == pytest.approx(24) and shape["perimeter"] == pytest.approx(20)


def test_well_with_a_hole_counts_its_inner_edge(tmp_path, rules):
    ring = [rectangle(0, 0, 6, 2), rectangle(0, 4, 6, 6), rectangle(0, 2, 2, 4), rectangle(4, 2, 6, 4)]
    shape = datasheet.well_shape(well_gds(tmp_path, rules, ring, boundary=(0, 0, 6, 6)), rules)
    assert shape["area"] == pytest.approx(32) and shape["perimeter"] == pytest.approx(32)
    assert shape["row_area"] == pytest.approx(32) and shape["row_perimeter"] == pytest.approx(8)


def test_leakage_by_hand():
    # tref is 27 C, so the current is js A + jsw P: 1e-17 * 100 + 1e-19 * 40 A
    card = datasheet.well_card(WELL_CARD)
    assert datasheet.well_leakage(card, 100, 40, 1.8, 27) == pytest.approx(1.004e-15, rel=1e-6, abs=0)


@pytest.mark.parametrize("area, perimeter, passes", [
    (100, 40, True),
    (40, 100, False),
    (200, 80, False),
    (50, 20, False),
])
def test_hand_value_tells_a_factor_of_two(area, perimeter, passes):
    card = datasheet.well_card(WELL_CARD)
    current = datasheet.well_leakage(card, area, perimeter, 1.8, 27)
    print(f"{area} um2 and {perimeter} um give {current:.4g} A")
    assert (current == pytest.approx(1.004e-15, rel=0.05, abs=0)) is passes


def test_leakage_scaled_from_tref_by_hand(tmp_path):
    # at 27 C from tref = 30 C, with n = ns = 1: exp((300.15 / 303.15 - 1) 1.11 / Vt) (300.15 / 303.15)^3,
    # Vt = 0.0258649 V, is 0.634746
    path = tmp_path / "card.spice"
    path.write_text(WELL_CARD.read_text().replace("+ tref = 27", "+ tref = 30"))
    current = datasheet.well_leakage(datasheet.well_card(path), 100, 40, 1.8, 27)
    assert current == pytest.approx(1.004e-15 * 0.634746, rel=1e-5, abs=0)


@pytest.mark.parametrize("area, perimeter", [(0, 4), (-1, 4), (1, -4)])
def test_well_without_area_fails(area, perimeter):
    with pytest.raises(datasheet.DatasheetError, match="has no junction to work out"):
        datasheet.well_leakage(datasheet.well_card(WELL_CARD), area, perimeter, 1.8, 27)


def test_junction_out_of_reverse_fails():
    with pytest.raises(datasheet.DatasheetError, match="must be in reverse, not at 0 V"):
        datasheet.well_leakage(datasheet.well_card(WELL_CARD), 1, 4, 0, 27)


def test_gds_without_a_well_fails(tmp_path, rules):
    with pytest.raises(datasheet.DatasheetError, match=r"holds no nwell shape \(64/20\), so it has no well junction"):
        datasheet.well_shape(well_gds(tmp_path, rules, []), rules)


def test_slanted_well_fails(tmp_path, rules):
    with pytest.raises(datasheet.DatasheetError, match="neither across nor up"):
        datasheet.well_shape(well_gds(tmp_path, rules, [[(0, 2), (4, 2), (3, 6), (0, 6)]]), rules)


def test_well_without_a_boundary_fails(tmp_path, rules):
    with pytest.raises(datasheet.DatasheetError, match="has 0 cell boundaries, not one"):
        datasheet.well_shape(well_gds(tmp_path, rules, [rectangle(0, 2, 4, 6)], boundary=None), rules)


def test_missing_well_gds_fails(tmp_path, rules):
    with pytest.raises(datasheet.DatasheetError, match="does not exist; run make lef first"):
        datasheet.well_shape(tmp_path / "none.gds", rules)


def test_garbled_well_gds_fails(tmp_path, rules):
    path = tmp_path / "bad.gds"
    path.write_bytes(b"not a stream file")
    with pytest.raises(datasheet.DatasheetError, match="cannot be read as GDS"):
        datasheet.well_shape(path, rules)


def test_missing_well_card_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="junction model card .* does not exist"):
        datasheet.well_card(tmp_path / "none.spice")


@pytest.mark.parametrize("name", ["js", "jsw", "n", "eg", "xti", "tref"])
def test_well_card_without_a_parameter_fails(tmp_path, name):
    path = tmp_path / "card.spice"
    path.write_text(re.sub(rf"^\+ {name} = .*\n", "", WELL_CARD.read_text(), count=1, flags=re.MULTILINE))
    with pytest.raises(datasheet.DatasheetError, match=f"sets no {name}$"):
        datasheet.well_card(path)


@pytest.mark.parametrize("old, new, message", [
    ("+ js = 1.0e-017", "+ js = 'high'", "js = 'high' of .* is not a number"),
    ("+ jsw = 1.0e-019", "+ jsw = {1e-19*mult}", "jsw = {1e-19\\*mult} of .* is not a number"),
    ("+ n = 1.0", "+ n = 1.0 2.0", "cannot read '2.0'"),
    ("+ n = 1.0", "+ n = 1.0\n+ js = 2e-17", "sets js twice"),
    ("+ js = 1.0e-017", "+ js = 0", "js of .* is 0, not above zero"),
    ("*1e-12*", "*", "cj of .* is not scaled by 1e-12"),
    ("+ cjsw =", "+ cjsx =", "sets no cjsw, so the unit of its junction's size is unknown"),
    (".model sky130_fd_pr__model__parasitic__diode_ps2nw d", ".model nokit_diode d", "holds 0 cards of"),
])
def test_garbled_well_card_fails(tmp_path, old, new, message):
    path = tmp_path / "card.spice"
    text = WELL_CARD.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.well_card(path)


@needs_kit
def test_well_leakage_matches_ngspice(tmp_path):
    # gmin is lowered far below the junction's own current so that ngspice shows it
    card_path = Path(os.environ["PDK_ROOT"]) / datasheet.WELL_CARD
    card = datasheet.well_card(card_path)
    model = datasheet.WELL_MODEL
    deck = tmp_path / "well.sp"
    deck.write_text(f"""* well junction at 1.8 V and 27 C
.param {model}__ajunction_mult=1 {model}__pjunction_mult=1
.include {card_path}
.options gmin=1e-30
.temp 27
Varea area 0 1.8
Darea 0 area {model} area=200 pj=6
Vside side 0 1.8
Dside 0 side {model} area=2 pj=600
.control
op
let area_current = -i(varea)
let side_current = -i(vside)
print area_current side_current
.endc
.end
""")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    print(run.stdout, run.stderr)
    assert run.returncode == 0
    found = dict(re.findall(r"^(\w+_current) = (\S+)$", run.stdout, re.MULTILINE))
    for key, area, perimeter in (("area_current", 200, 6), ("side_current", 2, 600)):
        worked = datasheet.well_leakage(card, area, perimeter, 1.8, 27)
        print(f"{area} um2, {perimeter} um: ngspice {float(found[key]):.6g} A, worked out {worked:.6g} A")
        assert worked == pytest.approx(float(found[key]), rel=1e-4, abs=0)


# Gate and diode sizes

@pytest.mark.parametrize("text, value", [("870000u", 0.87), ("1.05e+06u", 1.05), ("4.347e+11", 4.347e11),
                                         ("2Meg", 2e6), ("1m", 1e-3), ("0.84", 0.84)])
def test_spice_numbers_with_their_suffix(text, value):
    assert datasheet.spice_number(text) == pytest.approx(value)


def test_spice_number_that_is_not_one_fails():
    with pytest.raises(ValueError):
        datasheet.spice_number("{w}")


def test_gate_sizes_of_the_case_decap():
    sizes = datasheet.gate_sizes(BATCH / "decap_4.cdl", "decap_4")
    assert sizes == [("sky130_fd_pr__nfet_01v8", 0.84, 1.0, 1.0), ("sky130_fd_pr__pfet_01v8", 1.1, 1.0, 1.0)]
    assert datasheet.gate_area(sizes) == pytest.approx(1.94)


@needs_kit
def test_gate_area_of_the_kit_decap():
    sizes = datasheet.gate_sizes(Path(os.environ["PDK_ROOT"]) / datasheet.KIT_SPICE, "sky130_fd_sc_hd__decap_4")
    assert datasheet.gate_area(sizes) == pytest.approx(0.87 * 1.05 + 0.55 * 1.05)


@pytest.mark.parametrize("device, message", [
    ("XMN LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=wide l=1", "has the size wide, which is not a number"),
    ("XMN LO HI VGND VNB sky130_fd_pr__nfet_01v8 l=1", "has no w or no l"),
    ("XMN LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.84e-6 l=1e-6", "is 8.4e-07 by 1e-06 .*not a size in um"),
    ("XD0 VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 area=0.546 perim=2.98", "has no transistor"),
])
def test_garbled_gate_sizes_fail(tmp_path, device, message):
    path = tmp_path / "decap_4.cdl"
    path.write_text(f".SUBCKT decap_4 VGND VNB VPB VPWR\n{device}\n.ENDS\n")
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.gate_sizes(path, "decap_4")


def test_missing_netlist_fails_in_the_gate_reader(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="netlist .* does not exist"):
        datasheet.gate_sizes(tmp_path / "none.cdl", "decap_4")


def test_junction_of_the_case_diode():
    diode = datasheet.junction(BATCH / "diode_2.cdl", "diode_2")
    assert (diode["model"], diode["nodes"], diode["area"], diode["perimeter"]) == (
        "sky130_fd_pr__diode_pw2nd_05v5", ["VNB", "DIODE"], 0.546, 2.98)


@needs_kit
def test_junction_of_the_kit_diode_in_pm():
    diode = datasheet.junction(Path(os.environ["PDK_ROOT"]) / datasheet.KIT_SPICE, "sky130_fd_sc_hd__diode_2",
                               datasheet.KIT_AREA_UM2, datasheet.KIT_LENGTH_UM)
    assert diode["area"] == pytest.approx(0.4347) and diode["perimeter"] == pytest.approx(2.64)
    assert diode["written"] == ("4.347e+11", "2.64e+06")


@pytest.mark.parametrize("devices, message", [
    ("XD0 VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 perim=2.98", "has no area or no perimeter"),
    ("XD0 VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 area=big perim=2.98", "has the size big, which is not a number"),
    ("XD0 VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 area=0 perim=2.98", "has area 0 and perimeter 2.98"),
    ("XD0 VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4\n"
     "XD1 VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4", "has 2 diodes, not one"),
])
def test_garbled_junction_fails(tmp_path, devices, message):
    path = tmp_path / "diode_2.cdl"
    path.write_text(f".SUBCKT diode_2 DIODE VGND VNB VPB VPWR\n{devices}\n.ENDS\n")
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.junction(path, "diode_2")


def test_missing_netlist_fails_in_the_junction_reader(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="netlist .* does not exist"):
        datasheet.junction(tmp_path / "none.cdl", "diode_2")


def test_diffusion_area_of_the_case_diode():
    pins = datasheet.lef_pins(BATCH / "diode_2.lef", "diode_2")
    assert datasheet.diff_area(pins, BATCH / "diode_2.lef", "diode_2") == ("DIODE", 0.546)


@pytest.mark.parametrize("old, new, message", [
    ("ANTENNADIFFAREA 0.546000 ;", "ANTENNADIFFAREA lots ;", "cannot read the ANTENNADIFFAREA line"),
    ("ANTENNADIFFAREA 0.546000 ;", "", "gives ANTENNADIFFAREA on 0 pins"),
    ("    USE GROUND ;\n    PORT\n      LAYER li1", "    USE GROUND ;\n    ANTENNADIFFAREA 0.1 ;\n    PORT\n      LAYER li1",
     "gives ANTENNADIFFAREA on 2 pins"),
])
def test_garbled_diffusion_area_fails(tmp_path, old, new, message):
    path = tmp_path / "diode_2.lef"
    text = (BATCH / "diode_2.lef").read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.diff_area(datasheet.lef_pins(path, "diode_2"), path, "diode_2")


def fake_kit(tmp_path, kit_area):
    """A kit folder whose LEF and netlist hold one antenna diode."""
    lef = tmp_path / datasheet.report.KIT_LEF
    spice = tmp_path / datasheet.KIT_SPICE
    lef.parent.mkdir(parents=True)
    spice.parent.mkdir(parents=True)
    lef.write_text("MACRO kit_diode\n  PIN DIODE\n    DIRECTION INPUT ;\n    ANTENNADIFFAREA 0.434700 ;\n"
                   "  END DIODE\nEND kit_diode\n")
    spice.write_text(f".subckt kit_diode DIODE VGND VNB VPB VPWR\n"
                     f"XD0 VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 perim=2.64e+06 area={kit_area}\n.ends\n")
    return tmp_path


def case_diode_data():
    cells = {}
    for corner in datasheet.CORNERS:
        _, found = report.read_liberty(BATCH / f"ovrail_{corner}.lib", ["diode_2"])
        cells[corner] = found["diode_2"]
    return {"pins": datasheet.lef_pins(BATCH / "diode_2.lef", "diode_2"), "lef": str(BATCH / "diode_2.lef"),
            "cells": cells}


@pytest.mark.parametrize("kit_area, passes", [("4.347e+11", True), ("4.3513e+11", True), ("4.3518e+11", False),
                                              ("4.3427e+11", True), ("4.3422e+11", False), ("4.347e+17", False)])
def test_kit_diode_read_in_pm_must_match_its_lef(tmp_path, kit_area, passes):
    kit_root = fake_kit(tmp_path, kit_area)
    arguments = ("diode_2", case_diode_data(), BATCH / "diode_2.cdl", kit_root, "kit_diode", None)
    if passes:
        diode = datasheet.diode_figures(*arguments)
        assert diode["capacitance"] == {"tt": 0.000712, "ss": 0.000705}
        assert diode["kit_capacitance"] is None
    else:
        with pytest.raises(datasheet.DatasheetError, match="read in pm2, but its LEF an ANTENNADIFFAREA of 0.4347"):
            datasheet.diode_figures(*arguments)


def test_diode_pin_without_capacitance_fails(tmp_path):
    liberty = tmp_path / "ovrail_ss.lib"
    text = (BATCH / "ovrail_ss.lib").read_text()
    assert "      capacitance : 0.000705;\n" in text
    liberty.write_text(text.replace("      capacitance : 0.000705;\n", ""))
    data = case_diode_data()
    data["cells"]["ss"] = report.read_liberty(liberty, ["diode_2"])[1]["diode_2"]
    with pytest.raises(datasheet.DatasheetError, match="the ss Liberty gives DIODE of diode_2 no capacitance"):
        datasheet.diode_figures("diode_2", data, BATCH / "diode_2.cdl", fake_kit(tmp_path, "4.347e+11"),
                                "kit_diode", None)


def decap_data(values):
    return {"spec": datasheet.spec_rows(ROOT / "signoff" / "ovrail.limits.toml", "decap_4"), "values": values}


@needs_kit
def test_decap_capacitance_by_corner():
    kit = Path(os.environ["PDK_ROOT"]) / datasheet.KIT_SPICE
    decap = datasheet.decap_figures("decap_4", decap_data(datasheet.study_values(BATCH / "values.csv")),
                                    BATCH / "decap_4.cdl", kit, "sky130_fd_sc_hd__decap_4")
    assert decap["row"] == "decap_cap" and decap["capacitance"] == {"tt": 12.62, "ss": 12.48}
    missing = datasheet.decap_figures("decap_4", decap_data(None), BATCH / "decap_4.cdl", kit,
                                      "sky130_fd_sc_hd__decap_4")
    assert missing["capacitance"] == {"tt": None, "ss": None}


def test_decap_capacitance_in_another_unit_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ndecap_cap,tt,0.01262,pF,layout\n")
    with pytest.raises(datasheet.DatasheetError, match="decap_cap at tt is in pF, not fF"):
        datasheet.decap_figures("decap_4", decap_data(datasheet.study_values(path)), BATCH / "decap_4.cdl",
                                BATCH / "decap_4.cdl", "decap_4")


def test_decap_without_a_capacitance_row_fails():
    data = {"spec": datasheet.spec_rows(ROOT / "signoff" / "ovrail.limits.toml", "fill_2"), "values": None}
    with pytest.raises(datasheet.DatasheetError, match="has 0 rows in fF for fill_2, not one"):
        datasheet.decap_figures("fill_2", data, BATCH / "decap_4.cdl", BATCH / "decap_4.cdl", "decap_4")


# Results that may not exist yet

def test_study_values_by_corner():
    values = datasheet.study_values(CASES / "datasheet_values.csv")
    rows = {row["name"]: row for row in datasheet.spec_rows(ROOT / "signoff" / "ovrail.limits.toml", "xor2tg_1")}
    assert datasheet.study_cells(rows["tg_rest"], values) == {"tt": "0.43", "ss": "0.029"}
    assert datasheet.study_cells(rows["tg_width"], values) == {"tt": "2.22 (the bounding box of xor2tg_1)",
                                                               "ss": "2.22 (the bounding box of xor2tg_1)"}
    assert datasheet.study_cells(rows["tg_delay"], values) == {"tt": "not measured yet", "ss": "not measured yet"}


def test_missing_study_values_read_not_measured(tmp_path):
    assert datasheet.study_values(tmp_path / "none.csv") is None
    row = datasheet.spec_rows(ROOT / "signoff" / "ovrail.limits.toml", "conb_1")[0]
    assert datasheet.study_cells(row, None) == {"tt": "not measured yet", "ss": "not measured yet"}


@pytest.mark.parametrize("text, message", [
    ("row,where,value\ntg_rest,tt,0.4\n", "has the header"),
    ("row,where,value,unit,netlist\ntg_rest,tt,low,nA,layout\n", "is not a number"),
    ("row,where,value,unit,netlist\ntg_rest,tt,0.4,nA\n", "4 fields, not 5"),
])
def test_garbled_study_values_fail(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.study_values(path)


def test_study_value_in_another_unit_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ntg_rest,tt,430,pA,layout\n")
    row = [row for row in datasheet.spec_rows(ROOT / "signoff" / "ovrail.limits.toml", "xor2tg_1")
           if row["name"] == "tg_rest"][0]
    with pytest.raises(datasheet.DatasheetError, match="in pA, not nA"):
        datasheet.study_cells(row, datasheet.study_values(path))


def test_derate_of_the_cell_alone():
    assert report.derate_lines(CASES / "datasheet_derate.tcl", "xor2tg_1") == [
        ("-late -cell_delay -rise", 1.42), ("-late -cell_delay -fall", 1.17)]


def test_load_limit_stated_beside_the_derate():
    assert report.derate_limit(CASES / "datasheet_derate.tcl") == pytest.approx(0.02)
    assert report.derate_limit(CASES / "datasheet_derate_no_limit.tcl") is None


@pytest.mark.parametrize("offset, passes", [(0.9e-6, True), (1.1e-6, False), (-0.9e-6, True), (-1.1e-6, False)])
def test_load_limit_just_off_the_max_capacitance(offset, passes):
    max_load = {"tt": 0.02, "ss": 0.02 + offset}
    if passes:
        datasheet.check_limit("derate.tcl", 0.02, max_load)
    else:
        with pytest.raises(datasheet.DatasheetError, match="states a load limit of 20 fF"):
            datasheet.check_limit("derate.tcl", 0.02, max_load)


def test_pass_output_without_max_capacitance_fails():
    with pytest.raises(datasheet.DatasheetError, match="ss Liberty gives the pass output no max_capacitance"):
        datasheet.check_limit("derate.tcl", None, {"tt": 0.02, "ss": None})


def test_missing_derate_reads_not_measured(tmp_path):
    assert report.derate_lines(tmp_path / "none.tcl", "xor2tg_1") is None


@pytest.mark.parametrize("case, message", [
    ("datasheet_derate_early.tcl", "no late cell-delay derate for xor2tg_1"),
    ("datasheet_derate_two_factors.tcl", "needs one factor, not 2"),
])
def test_garbled_derate_fails(case, message):
    with pytest.raises(report.ReportError, match=message):
        report.derate_lines(CASES / case, "xor2tg_1")


def energy_result(tmp_path, netlist_text="* netlist\n", **changes):
    """A result of the input energy bench for xor2tg_1 in tmp_path/energy, with its netlist."""
    netlist = tmp_path / "xor2tg_1.spice"
    netlist.write_text(netlist_text)
    corner = {"folder": "build/datasheet/input_energy/tt", "supply_load_fJ": 47.7, "supply_bare_fJ": 15.3,
              "load_share_fJ": 32.4, "cv2_fJ": 32.4, "ratio": 1.0, "source_load_fJ": 27.0, "source_bare_fJ": 1.9,
              "rest_pA": {"!a&!b": 240.0, "!a&b": 244.0}}
    result = {"cell": "xor2tg_1", "commit": "1a2b3c4", "netlist": "build/extracted/xor2tg_1.spice",
              "netlist_sha256": hashlib.sha256(netlist_text.encode()).hexdigest(), "load_fF": 10.0,
              "slew_ns": 0.0531329, "tolerance": 0.02, "corners": {"tt": corner}} | changes
    path = datasheet.energy_path(tmp_path / "energy", "xor2tg_1")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result))
    return path, netlist


def test_input_energy_result_reads(tmp_path):
    path, netlist = energy_result(tmp_path)
    assert report.input_energy(path, netlist, "1a2b3c4")["corners"]["tt"]["ratio"] == 1.0


def test_missing_input_energy_reads_not_measured(tmp_path):
    assert report.input_energy(tmp_path / "none.json", tmp_path / "none.spice", "1a2b3c4") is None


def test_input_energy_of_another_netlist_fails(tmp_path):
    path, netlist = energy_result(tmp_path)
    netlist.write_text("* redrawn\n")
    with pytest.raises(report.ReportError, match="measured on another xor2tg_1.spice; rerun"):
        report.input_energy(path, netlist, "1a2b3c4")


@pytest.mark.parametrize("text", ['{"corners": ', '{"corners": {"tt": {"ratio": 1.0}}}', "[]"])
def test_garbled_input_energy_fails(tmp_path, text):
    path = tmp_path / "result.json"
    path.write_text(text)
    with pytest.raises(report.ReportError, match="is not a result of benches/input_energy.py"):
        report.input_energy(path, tmp_path / "xor2tg_1.spice", "1a2b3c4")


def test_input_energy_figure_that_is_not_a_number_fails(tmp_path):
    path, netlist = energy_result(tmp_path)
    result = json.loads(path.read_text())
    result["corners"]["tt"]["ratio"] = "one"
    path.write_text(json.dumps(result))
    with pytest.raises(report.ReportError, match="a figure at tt is not a number"):
        report.input_energy(path, netlist, "1a2b3c4")


def test_input_energy_without_a_figure_fails(tmp_path):
    path, netlist = energy_result(tmp_path)
    result = json.loads(path.read_text())
    del result["corners"]["tt"]["supply_bare_fJ"]
    path.write_text(json.dumps(result))
    with pytest.raises(report.ReportError, match="lacks tt.supply_bare_fJ"):
        report.input_energy(path, netlist, "1a2b3c4")


@pytest.mark.parametrize("first, second, expected", [
    (1.0, 2.0, (2.0, "a&b")),
    (2.0, 1.0, (2.0, "!a&b")),
    (2.0, 2.0, (2.0, "!a&b")),
])
def test_largest_rest_current_in_either_order(first, second, expected):
    assert datasheet.largest_rest({"!a&b": first, "a&b": second}) == expected


# Sheets

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """GDS of inv_1 and xor2tg_1 from their layout sources, as make cells draws them."""
    folder = tmp_path_factory.mktemp("gds")
    table = rule_table.load(ROOT / "tech" / "rules.toml")
    for name in ("inv_1", "xor2tg_1"):
        draw.build(name, ROOT / "cells" / f"{name}.draw.toml", table, folder)
    return folder


def write_sheets(tmp_path, drawn, *extra):
    out = tmp_path / "sheets"
    run = command("--gds", str(drawn), "--out", str(out), "--values", str(tmp_path / "none.csv"),
                  "--energy", str(tmp_path / "none"), "--derate", str(tmp_path / "none.tcl"),
                  "--chain", str(tmp_path / "none.json"), *extra,
                  "inv_1", "xor2tg_1")
    print(run.stdout, run.stderr)
    assert run.returncode == 0
    return out


@needs_kit
def test_sheets_hold_pins_function_and_kit(tmp_path, drawn):
    out = write_sheets(tmp_path, drawn)
    inverter = (out / "inv_1.md").read_text()
    assert inverter.splitlines()[0].startswith("<!-- generated by ovrail.datasheet")
    assert "`inv_1` computes Y = `(!A)`" in inverter
    assert "| 0 | 1 |\n| 1 | 0 |" in inverter
    assert "| A | input | signal | li1 |" in inverter and "| Y | output | signal | li1 |" in inverter
    assert "`sky130_fd_sc_hd__inv_1` at tt" in inverter
    assert "`sky130_fd_pr__pfet_01v8_hvt` (high threshold)" in inverter
    assert "| Width in sites of 0.46 um | 3 | 3 |" in inverter

    xor = (out / "xor2tg_1.md").read_text()
    for pin in ("a", "an", "b", "bn"):
        assert f"| {pin} | input | signal |" in xor
    assert "| 0 | 1 | 1 | 0 | 1 |" in xor
    assert "You must drive an with the complement of a and bn with the complement of b." in xor
    assert (out / "xor2tg_1.svg").read_text().startswith("<!-- generated by ovrail.datasheet")


@needs_kit
def test_absent_results_read_not_measured(tmp_path, drawn):
    xor = (write_sheets(tmp_path, drawn) / "xor2tg_1.md").read_text()
    for text in ("The energy drawn through b and bn is not measured yet.",
                 "The current at rest through the inputs is not measured yet.",
                 "The late derate of the pass inputs is not measured yet. Its load limit is not measured yet.",
                 "| largest current at rest, with the receiving inverter | nA | at most 10 | not measured yet "
                 "| not measured yet |"):
        assert text in xor


@needs_kit
def test_results_are_shown_when_they_exist(tmp_path, drawn):
    energy, netlist = energy_result(tmp_path)
    xor = (write_sheets(tmp_path, drawn, "--energy", str(tmp_path / "energy"), "--extracted", str(netlist.parent),
                        "--derate", str(CASES / "datasheet_derate_no_limit.tcl"),
                        "--chain", str(CASES / "datasheet_chain.json")) / "xor2tg_1.md").read_text()
    assert "| tt | 47.70 | 15.30 | 32.40 | 32.40 | 1.0000 |" in xor
    assert "| tt | rise | 1260.0 | 845.4 | 1490.7 |" in xor
    assert "| `!a&b` | 244.0 |" in xor
    assert "The largest is 244.0 pA in state `!a&b` at tt." in xor
    assert "| `-late -cell_delay` | 1.42 |" in xor
    limits = []
    for corner in ("tt", "ss"):
        _, cells = report.read_liberty(ROOT / "lib" / f"ovrail_{corner}.lib", ["xor2tg_1"])
        limits.append(f"{datasheet.pin_limit(cells['xor2tg_1'], 'y', 'max_capacitance') * 1000:.4g} fF at {corner}")
    assert f"`max_capacitance` on y ({', '.join(limits)})" in xor
    assert "not measured yet" not in xor.split("## Specification")[0]


def template_gds(folder, rules, name, sites, extra=()):
    """GDS of a support cell on the template: boundary, n-well with its overhang, rails."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(name)
    width = sites * rules.site_width
    shapes = [("pr_boundary", (0, 0), (width, 4.08)), ("nwell", (-0.19, 1.90), (width + 0.19, 4.27)),
              ("met1", (0, -0.24), (width, 0.24)), ("met1", (0, 3.84), (width, 4.32)), *extra]
    for layer, lower, upper in shapes:
        number, datatype = rules.layer(layer)
        cell.add(gdstk.rectangle(lower, upper, layer=number, datatype=datatype))
    library.write_gds(folder / f"{name}.gds")


@pytest.fixture(scope="module")
def support_gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("support_gds")
    table = rule_table.load(ROOT / "tech" / "rules.toml")
    template_gds(folder, table, "tap_1", 1)
    template_gds(folder, table, "fill_2", 2)
    template_gds(folder, table, "decap_4", 4, [("poly", (0.3, 0.6), (1.5, 3.4))])
    template_gds(folder, table, "diode_2", 2, [("diff", (0.14, 0.59), (0.79, 1.43))])
    return folder


def batch_sheets(tmp_path, gds, values=BATCH / "values.csv", card=WELL_CARD):
    out = tmp_path / "sheets"
    run = command("--list", str(BATCH / "cells.toml"), "--cells", str(BATCH), "--lef", str(BATCH),
                  "--liberty-tt", str(BATCH / "ovrail_tt.lib"), "--liberty-ss", str(BATCH / "ovrail_ss.lib"),
                  "--gds", str(gds), "--values", str(values), "--signoff-report", str(BATCH / "report.json"),
                  "--well-card", str(card), "--out", str(out), "fill_2", "decap_4", "diode_2")
    print(run.stdout, run.stderr)
    assert run.returncode == 0
    return {name: (out / f"{name}.md").read_text() for name in ("fill_2", "decap_4", "diode_2")}


@needs_kit
def test_second_batch_sheets_from_case_files(tmp_path, support_gds):
    sheets = batch_sheets(tmp_path, support_gds)
    for name, text in sheets.items():
        for heading in ("## Pins", "## Size", "## Leakage per state", "## Conditions", "## Specification",
                        "## Source of the figures"):
            assert heading in text
        assert "commit 1a2b3c4, which could use 2 CPUs (0,1)" in text
        assert "the kit's combined models (`sky130A/libs.tech/combined/sky130.lib.spice`)" in text
        assert f"The nearest cell of the kit is `sky130_fd_sc_hd__{name}`." in text
        assert f"`{BATCH / 'values.csv'}`, written by the sign-off run that ended OPEN" in text

    # fill_2: a filler with its well, worked out as 1.3 by 2.37 um alone and 0.92 by 2.18 um in a row
    fill = sheets["fill_2"]
    assert "`fill_2` is a filler." in fill
    assert "| Width in sites of 0.46 um | 2 | 2 |" in fill
    assert "| The cell alone, as drawn | 3.081 | 7.34 | 3.15e-08 | 3.15e-08 |" in fill
    assert "| Its share in a row | 2.006 | 0.92 | 2.01e-08 | 2.01e-08 |" in fill
    assert "including its overhang past the cell boundary (0.19 um on the left, right and top)" in fill
    assert "| leakage between the rails at 1.8 V | nA | at most 0.01 | 0 | 0 |" in fill

    # decap_4: the bench's capacitance a um2 of cell, and the kit's from its gate area
    decap = sheets["decap_4"]
    assert "`decap_4` is a decoupling capacitor." in decap
    assert "## Well junction" in decap
    assert "| Gate area (um2) | 1.94 | 1.491 |" in decap
    assert "| Gate area a um2 of cell | 0.258 | 0.298 |" in decap
    assert "| Capacitance at tt (fF) | 12.62 | 9.699, estimated |" in decap
    assert "| Capacitance a um2 of cell at tt (fF/um2) | 1.681 | 1.938, estimated |" in decap
    assert "| Capacitance at ss (fF) | 12.48 | 9.592, estimated |" in decap
    assert "`sky130_fd_pr__pfet_01v8_hvt` 0.87 by 1.05 um, `sky130_fd_pr__nfet_01v8` 0.55 by 1.05 um" in decap
    assert "| capacitance between the rails at 1.8 V | fF | at least 11.8 | 12.62 | 12.48 |" in decap

    # diode_2: its diffusion against the kit's, and no well section
    diode = sheets["diode_2"]
    assert "`diode_2` is an antenna diode." in diode
    assert "junction runs from DIODE to the substrate (VNB)" in diode
    assert "## Well junction" not in diode
    assert "| DIODE | input | signal | li1 | 0.712 | 0.705 |" in diode
    assert "| ANTENNADIFFAREA of DIODE (um2) | 0.546 | 0.4347 |" in diode
    assert "| Junction area in the netlist (um2) | 0.546 | 0.4347 |" in diode
    assert "| Capacitance of DIODE at tt (fF) | 0.712 | 0.878 |" in diode
    assert "`area=4.347e+11 perim=2.64e+06`" in diode
    assert "| `DIODE` | 0.002702 | 0.002161 | 9.406e-06 |" in diode
    assert "| reverse leakage at 1.8 V | nA | at most 1 | 0.0015 | 0.0012 |" in diode
    assert "| DIODE with 100 uA drawn out of it | V | at least -0.9 | -0.7391 | -0.7614 |" in diode


@needs_kit
def test_second_batch_without_results_reads_not_measured(tmp_path, support_gds):
    decap = batch_sheets(tmp_path, support_gds, values=tmp_path / "none.csv")["decap_4"]
    assert "| Capacitance at tt (fF) | not measured yet | not measured yet |" in decap
    assert "| Gate area (um2) | 1.94 | 1.491 |" in decap
    assert "estimated" not in decap


@needs_kit
def test_tap_sheet_gives_the_well_junction(tmp_path, support_gds):
    # the committed views of tap_1 with the kit's card; 1.991 um2 and 6.42 um as drawn
    out = tmp_path / "sheets"
    run = command("--gds", str(support_gds), "--out", str(out), "--values", str(tmp_path / "none.csv"), "tap_1")
    print(run.stdout, run.stderr)
    assert run.returncode == 0
    text = (out / "tap_1.md").read_text()
    print(text.split("## Well junction")[1].split("## Conditions")[0])
    assert "| The cell alone, as drawn | 1.991 | 6.42 | 2.45e-08 | 2.45e-08 |" in text
    assert "| Its share in a row | 1.003 | 0.46 | 4.04e-09 | 4.04e-09 |" in text
    assert "| `js` | 4.21e-18 |" in text and "| `jsw` | 4.94e-18 |" in text and "| `tref` | 30 |" in text
    assert f"model card in `{datasheet.WELL_CARD}`" in text
    assert "about 7e+04 times the current of the cell alone, so a simulation reads gmin" in text


@needs_kit
def test_sheet_with_a_garbled_well_card_fails_in_one_line(tmp_path, support_gds):
    card = tmp_path / "card.spice"
    card.write_text(WELL_CARD.read_text().replace("+ js = 1.0e-017", "+ js = 'high'"))
    out = tmp_path / "sheets"
    run = command("--list", str(BATCH / "cells.toml"), "--cells", str(BATCH), "--lef", str(BATCH),
                  "--liberty-tt", str(BATCH / "ovrail_tt.lib"), "--liberty-ss", str(BATCH / "ovrail_ss.lib"),
                  "--gds", str(support_gds), "--values", str(tmp_path / "none.csv"), "--well-card", str(card),
                  "--out", str(out), "fill_2")
    fails_in_one_line(run, "js = 'high' of sky130_fd_pr__model__parasitic__diode_ps2nw is not a number")
    assert not out.exists()


# Input energy bench

def energy_values(q_b=-24e-15, q_bn=-2.4e-15, q_b_bare=-6.1e-15, q_bn_bare=-2.4e-15):
    values = {"q_b_load": q_b, "q_bn_load": q_bn, "q_b_bare": q_b_bare, "q_bn_bare": q_bn_bare,
              "e_source_load": 27e-15, "e_source_bare": 1.9e-15, "y_start": 0.0, "y_high": 1.8, "y_bare_high": 1.8,
              "y_low": 0.0}
    return values | {f"rest_{state}": 240e-12 for state in bench.STATES}


def test_energy_figures_by_hand():
    # a load share of 18 fC at 1.8 V is 32.4 fJ, the C V2 of 10 fF
    result = bench.figures(energy_values(q_b=-24.1e-15, q_b_bare=-6.1e-15), 1.8, 10.0)
    assert result["cv2_fJ"] == pytest.approx(32.4)
    assert result["load_share_fJ"] == pytest.approx(32.4)
    assert result["supply_bare_fJ"] == pytest.approx((6.1 + 2.4) * 1.8)
    assert result["rest_pA"]["!a&b"] == pytest.approx(240.0)


@pytest.mark.parametrize("share, passes", [(1.0199, True), (1.0201, False), (0.9801, True), (0.9799, False),
                                           (2.0, False), (0.5, False)])
def test_energy_check_at_its_limit(share, passes):
    result = {"ratio": share, "load_share_fJ": 32.4 * share, "cv2_fJ": 32.4, "expected_fJ": 32.4,
              "supply_bare_fJ": 15.0}
    if passes:
        bench.check_energy(result, "tt")
    else:
        with pytest.raises(bench.BenchError, match="times its C V2"):
            bench.check_energy(result, "tt")


def test_unloaded_cell_that_draws_nothing_fails():
    with pytest.raises(bench.BenchError, match="unloaded cell draws"):
        bench.check_energy({"ratio": 1.0, "load_share_fJ": 32.4, "cv2_fJ": 32.4, "expected_fJ": 32.4,
                            "supply_bare_fJ": 0.0}, "tt")


@pytest.mark.parametrize("name, level, passes", [("y_high", 1.8 - 0.0359, True), ("y_high", 1.8 - 0.0361, False),
                                                 ("y_low", 0.0359, True), ("y_low", 0.0361, False)])
def test_y_just_short_of_its_rail(name, level, passes):
    values = energy_values() | {name: level}
    if passes:
        bench.check_settled(values, "tt", 1.8)
    else:
        with pytest.raises(bench.BenchError, match="y stands at"):
            bench.check_settled(values, "tt", 1.8)


def bench_log(skip=None, value="1.0e-15"):
    return "\n".join(f"{name}  =  {value}" for name in bench.expected_names() if name != skip)


def test_bench_log_without_a_measurement_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="measurements missing: q_bn_bare"):
        bench.parse(bench_log(skip="q_bn_bare"), 0, "tt", tmp_path)


def test_garbled_bench_measurement_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.parse(bench_log(value="failed"), 0, "tt", tmp_path)


def test_bench_error_line_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="ngspice failed"):
        bench.parse(bench_log() + "\nError: unknown model\n", 0, "tt", tmp_path)


def test_bench_without_netlist_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="does not exist; run the extraction first"):
        bench.write_deck("xor2tg_1", TT, tmp_path / "none.spice", 10.0, 0.0531329, tmp_path / "run", "models.lib")


def test_bench_deck_takes_the_corner_and_point(tmp_path):
    netlist = tmp_path / "xor2tg_1.spice"
    netlist.write_text(".subckt xor2tg_1 a an b bn y VGND VNB VPB VPWR\n.ends\n")
    corner = ch.Corner("ss", "ss", 1.8, 27)
    deck = bench.write_deck("xor2tg_1", corner, netlist, 4.0, 0.0531329, tmp_path / "run",
                            "/kit/models.lib").read_text()
    assert ".lib /kit/models.lib ss\n" in deck
    assert f".include {netlist}\n" in deck
    assert ".param vdd=1.8 cload=4f edge=88.5548p\n" in deck
    assert (tmp_path / "run" / ".spiceinit").read_text() == "set num_threads=1\n"


@needs_kit
def test_energy_through_b_and_bn_is_the_cv2_of_the_load(tmp_path):
    # the schematic at tt, 10 fF on y: the loaded copy draws C V2 more than the unloaded one
    models = os.path.join(os.environ["PDK_ROOT"], ch.MODELS)
    netlist = tmp_path / "xor2tg_1.spice"
    netlist.write_text((ROOT / "cells" / "xor2tg_1.cdl").read_text())
    result = bench.simulate("xor2tg_1", TT, netlist, 10.0, 0.0531329, tmp_path / "tt", models)
    cv2 = 10e-15 * 1.8 ** 2 * 1e15
    print(f"xor2tg_1 schematic at tt: {result['supply_load_fJ']:.2f} fJ with 10 fF, "
          f"{result['supply_bare_fJ']:.2f} fJ unloaded, C V2 {cv2:.2f} fJ")
    assert result["load_share_fJ"] == pytest.approx(cv2, rel=0.02)
    assert cv2 < result["supply_load_fJ"] < 2 * cv2
    assert 0 < result["supply_bare_fJ"] < cv2


def test_chain_check_table_and_its_absence(tmp_path):
    assert "not measured yet" in "\n".join(datasheet.chain_lines(None))
    path = tmp_path / "result.json"
    path.write_text('{"corners": {"tt": {"rise": {"ngspice_ps": 1260.0, "opensta_ps": 845.4, "derated_ps": 1490.7}}}}')
    text = "\n".join(datasheet.chain_lines(datasheet.read_chain(path)))
    assert "| tt | rise | 1260.0 | 845.4 | 1490.7 |" in text
    assert datasheet.read_chain(tmp_path / "none.json") is None


def test_garbled_chain_result_fails(tmp_path):
    path = tmp_path / "result.json"
    path.write_text('{"corners": {"tt": {"rise": {"ngspice_ps": "fast"}}}}')
    with pytest.raises(datasheet.DatasheetError, match="cannot read the chain"):
        datasheet.read_chain(path)


# Record of the run

def fails_in_one_line(run, message):
    print(run.stdout, run.stderr)
    assert run.returncode == 1
    assert run.stderr.count("\n") == 1 and run.stderr.startswith("datasheet: ") and message in run.stderr


@pytest.mark.parametrize("commit, cores, message", [
    ("report_commit_dirty.txt", "report_cores.txt", "records 1a2b3c4-dirty, a run with uncommitted changes"),
    ("none.txt", "report_cores.txt", "none.txt does not exist; run make test first"),
    ("report_cores.txt", "report_cores.txt", "names no commit: '0,1 2'"),
    ("report_commit.txt", "none.txt", "none.txt does not exist; run make test, which records the CPUs"),
    ("report_commit.txt", "report_commit.txt", "holds '1a2b3c4', not a CPU list and its count"),
    ("report_commit.txt", "report_not_utf8.txt", "report_not_utf8.txt: is not UTF-8 text (byte 0xe9 at offset 9)"),
])
def test_command_refuses_the_run_in_one_line(tmp_path, commit, cores, message):
    out = tmp_path / "sheets"
    run = command("--out", str(out), commit=CASES / commit, cores=CASES / cores)
    fails_in_one_line(run, message)
    assert not out.exists()


@needs_kit
def test_sheets_state_the_run_and_the_models(tmp_path, drawn):
    out = write_sheets(tmp_path, drawn)
    for name in ("inv_1", "xor2tg_1"):
        text = (out / f"{name}.md").read_text()
        assert ("The figures come from the run of `make test` on commit 1a2b3c4, which could use 2 CPUs (0,1). "
                in text)
        assert "uncommitted" not in text
        assert "the kit's combined models (`sky130A/libs.tech/combined/sky130.lib.spice`)" in text
        assert "The older set in `sky130A/libs.tech/ngspice` gives other figures" in text


@needs_kit
def test_sheets_refuse_input_energy_of_another_commit(tmp_path, drawn):
    energy, netlist = energy_result(tmp_path, commit="1a2b3c4-dirty")
    out = tmp_path / "sheets"
    run = command("--gds", str(drawn), "--out", str(out), "--values", str(tmp_path / "none.csv"),
                  "--energy", str(tmp_path / "energy"), "--extracted", str(netlist.parent),
                  "--derate", str(tmp_path / "none.tcl"),
                  "--chain", str(tmp_path / "none.json"), "inv_1", "xor2tg_1")
    fails_in_one_line(run, "was measured on 1a2b3c4-dirty, not on commit 1a2b3c4 of the run")
    assert not out.exists()


# Files that are not UTF-8

@pytest.mark.parametrize("read", [
    lambda path: datasheet.lef_pins(path, "inv_1"), lambda path: datasheet.models(path, "inv_1"),
    lambda path: datasheet.spec_rows(path, "inv_1"), datasheet.study_values, datasheet.signoff_run,
    datasheet.read_chain, datasheet.well_card, lambda path: datasheet.gate_sizes(path, "inv_1"),
])
def test_reader_refuses_a_file_that_is_not_utf8(read):
    with pytest.raises(report.ReportError, match=r"report_not_utf8.txt: is not UTF-8 text \(byte 0xe9 at offset 9\)$"):
        read(CASES / "report_not_utf8.txt")


# Cells of several gates

GATES = CASES / "datasheet_gates"


def test_rows_of_a_gate_of_the_cell_are_found():
    rows = datasheet.spec_rows(ROOT / "signoff" / "ovrail.limits.toml", "spare_1")
    assert [row["name"] for row in rows] == ["nor_rise_a", "nor_rise_b", "nor_fall_a", "nor_fall_b", "nor_gate_area"]
    assert rows[0]["about"] == "NOR2: rise delay from its first input, 10 fF, 50 ps edges"
    assert rows[0]["corners"] == ["tt"] and rows[4]["corners"] == ["tt", "ss"]
    assert datasheet.spec_rows(ROOT / "signoff" / "ovrail.limits.toml", "spare") == []


def test_row_of_one_corner_shows_no_other():
    rows = {row["name"]: row for row in datasheet.spec_rows(ROOT / "signoff" / "ovrail.limits.toml", "spare_1")}
    values = datasheet.study_values(GATES / "values.csv")
    assert datasheet.study_cells(rows["nor_rise_a"], values) == {"tt": "41.2", "ss": "-"}
    assert datasheet.study_cells(rows["nor_gate_area"], values) == {"tt": "0.795", "ss": "0.795"}
    assert datasheet.study_cells(rows["nor_rise_a"], None) == {"tt": "not measured yet", "ss": "-"}


def test_garbled_corners_of_a_row_fail(tmp_path):
    path = tmp_path / "limits.toml"
    text = (ROOT / "signoff" / "ovrail.limits.toml").read_text()
    assert text.count('corners = ["tt"]') == 4
    path.write_text(text.replace('corners = ["tt"]', 'corners = "tt"', 1))
    with pytest.raises(datasheet.DatasheetError, match="row nor_rise_a gives the corners 'tt', not a list of them"):
        datasheet.spec_rows(path, "spare_1")


def margin_row(minimum=None, maximum=None):
    return {"name": "nor_rise_a", "unit": "ps", "minimum": minimum, "maximum": maximum, "stretch": False}


@pytest.mark.parametrize("first, second, expected", [
    (40.0, 60.0, (0.25, "ss")), (60.0, 40.0, (0.25, "tt")), (50.0, 50.0, (0.375, "tt"))])
def test_margin_is_the_least_in_either_order(first, second, expected):
    values = {("nor_rise_a", "tt"): (first, "ps"), ("nor_rise_a", "ss"): (second, "ps"), ("other", "tt"): (1.0, "ps")}
    assert datasheet.row_margin(margin_row(maximum=80), values) == pytest.approx(expected)


@pytest.mark.parametrize("value, expected", [(80.0, 0.0), (80.08, -0.001), (40.0, 0.5)])
def test_margin_at_and_past_its_limit(value, expected):
    values = {("nor_rise_a", "tt"): (value, "ps")}
    assert datasheet.row_margin(margin_row(maximum=80), values)[0] == pytest.approx(expected)
    if value != 40.0:
        assert datasheet.row_margin(margin_row(minimum=80), values)[0] == pytest.approx(-expected)


def test_margin_without_values_reads_not_measured():
    assert datasheet.row_margin(margin_row(maximum=80), None) is None
    assert datasheet.row_margin(margin_row(maximum=80), {("other", "tt"): (1.0, "ps")}) is None
    lines = datasheet.spec_lines([margin_row(maximum=80) | {"about": "NOR2: rise", "limit": "at most 80",
                                                            "corners": ["tt"]}], None, margins=True)
    assert lines[2] == "| NOR2: rise | ps | at most 80 | not measured yet | - | not measured yet |"


def test_gates_that_share_no_input_get_a_table_each():
    from liberty.parser import parse_liberty
    cell = parse_liberty((CASES / "multi_spare_1.lib").read_text()).get_groups("cell")[0]
    entry = {"inputs": ["A1", "A2", "B2", "A3", "B3"], "outputs": ["Y1", "Y2", "Y3"]}
    text = "\n".join(datasheet.function_lines("spare_1", entry, "CORE", cell))
    print(text)
    assert text.startswith("`spare_1` computes Y1 = `(!A1)`, Y2 = `(!(A2&B2))`, Y3 = `(!(A3|B3))`")
    assert "| A1 | Y1 |\n|---|---|\n| 0 | 1 |\n| 1 | 0 |" in text
    assert "| A3 | B3 | Y3 |\n|---|---|---|\n| 0 | 0 | 1 |\n| 0 | 1 | 0 |\n| 1 | 0 | 0 |\n| 1 | 1 | 0 |" in text
    assert "| A1 | A2 |" not in text


@pytest.fixture(scope="module")
def gate_gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gate_gds")
    table = rule_table.load(ROOT / "tech" / "rules.toml")
    template_gds(folder, table, "buf_2", 5, [("poly", (0.3, 0.6), (0.45, 3.4))])
    template_gds(folder, table, "spare_1", 7, [("poly", (0.3, 0.6), (0.45, 3.4))])
    return folder


def gate_sheets(tmp_path, gds, values=GATES / "values.csv"):
    out = tmp_path / "sheets"
    run = command("--list", str(GATES / "cells.toml"), "--cells", str(GATES), "--lef", str(GATES),
                  "--liberty-tt", str(GATES / "ovrail_tt.lib"), "--liberty-ss", str(GATES / "ovrail_ss.lib"),
                  "--gds", str(gds), "--values", str(values), "--signoff-report", str(GATES / "report.json"),
                  "--out", str(out), "buf_2", "spare_1")
    print(run.stdout, run.stderr)
    assert run.returncode == 0
    return {name: (out / f"{name}.md").read_text() for name in ("buf_2", "spare_1")}


@needs_kit
def test_spare_sheet_sets_each_gate_beside_its_own_kit_cell(tmp_path, gate_gds):
    spare = gate_sheets(tmp_path, gate_gds)["spare_1"]
    print(spare)
    assert ("Each gate is set beside its nearest cell of the kit: Y1 beside `sky130_fd_sc_hd__inv_1`, Y2 beside "
            "`sky130_fd_sc_hd__nand2_1` and Y3 beside `sky130_fd_sc_hd__nor2_1`.") in spare
    assert ("| | `spare_1` | `sky130_fd_sc_hd__inv_1` | `sky130_fd_sc_hd__nand2_1` | `sky130_fd_sc_hd__nor2_1` "
            "| Kit cells together |") in spare
    assert "| Width in sites of 0.46 um | 7 | 3 | 3 | 3 | 9 |" in spare
    assert "| Area (um2) | 13.138 | 3.754 | 3.754 | 3.754 | 11.261 |" in spare
    for output, kit, inputs in (("Y1", "inv_1", "A1"), ("Y2", "nand2_1", "A2|B2"), ("Y3", "nor2_1", "A3|B3")):
        section = spare.split(f"### {output} beside `sky130_fd_sc_hd__{kit}`")[1].split("###")[0]
        assert f"| Figure | `spare_1` at tt | `spare_1` at ss | `sky130_fd_sc_hd__{kit}` at tt |" in section
        assert re.search(rf"\| Delay \(ps\) \| [0-9.]+ \(({inputs}) to {output}", section), section
        assert re.search(rf"\| Input capacitance \(fF\) \| [0-9.]+ \(({inputs})\)", section), section
        assert "Leakage, average" not in section
    assert "The leakage belongs to the cell as a whole" in spare
    assert "`sky130_fd_sc_hd__nor2_1` " in spare.split("The leakage belongs")[1].split("\n")[0]

    # 32 states of the whole cell, without a kit column
    leakage = spare.split("## Leakage per state")[1].split("## Conditions")[0]
    assert "| State | `spare_1` at tt (nW) | `spare_1` at ss (nW) |\n|---|---|---|\n" in leakage
    assert len(re.findall(r"^\| `!?A1&!?A2&!?B2&!?A3&!?B3` \|", leakage, re.MULTILINE)) == 32

    # the NOR2 rows with their margins, the delays at tt alone
    assert "| Row | Unit | Limit | tt | ss | Margin |" in spare
    assert ("| NOR2: rise delay from its first input, 10 fF, 50 ps edges | ps | at most 80 | 41.2 | - "
            "| +48.500 % at tt |") in spare
    assert ("| NOR2: fall delay from its second input, 10 fF, 50 ps edges | ps | at most 51 | 52 | - "
            "| -1.961 % at tt |") in spare
    assert "| NOR2: sum of W times L | um2 | at most 1.06 | 0.795 | 0.795 | +25.000 % at tt |" in spare
    assert ("`sky130_fd_sc_hd__inv_1` uses `sky130_fd_pr__pfet_01v8_hvt` (high threshold), "
            "`sky130_fd_sc_hd__nand2_1` `sky130_fd_pr__pfet_01v8_hvt`") in spare


@needs_kit
def test_buffer_sheet_stands_beside_the_kit_buffer(tmp_path, gate_gds):
    buffer = gate_sheets(tmp_path, gate_gds)["buf_2"]
    print(buffer)
    assert "`buf_2` computes X = `(A)`, as its Liberty states." in buffer
    assert "| 0 | 0 |\n| 1 | 1 |" in buffer
    assert "The nearest cell of the kit is `sky130_fd_sc_hd__buf_2`." in buffer
    assert "| | `buf_2` | `sky130_fd_sc_hd__buf_2` |" in buffer and "| Width in sites of 0.46 um | 5 | 4 |" in buffer
    assert "| Figure | `buf_2` at tt | `buf_2` at ss | `sky130_fd_sc_hd__buf_2` at tt |" in buffer
    assert re.search(r"\| Leakage, average \(nW\) \| [0-9.e-]+ \| [0-9.e-]+ \| [0-9.e-]+ \|", buffer)
    assert "The specification has no row for this cell." in buffer and "| Margin |" not in buffer


@needs_kit
def test_spare_sheet_without_results_reads_not_measured(tmp_path, gate_gds):
    spare = gate_sheets(tmp_path, gate_gds, values=tmp_path / "none.csv")["spare_1"]
    assert "| NOR2: rise delay from its first input, 10 fF, 50 ps edges | ps | at most 80 | not measured yet | - " \
           "| not measured yet |" in spare


@needs_kit
def test_sheet_of_a_kit_cell_not_in_the_kit_fails_in_one_line(tmp_path, gate_gds):
    listed = tmp_path / "cells.toml"
    text = (GATES / "cells.toml").read_text()
    assert text.count('Y3 = "sky130_fd_sc_hd__nor2_1"') == 1
    listed.write_text(text.replace('Y3 = "sky130_fd_sc_hd__nor2_1"', 'Y3 = "nokit__nor2_1"'))
    out = tmp_path / "sheets"
    run = command("--list", str(listed), "--cells", str(GATES), "--lef", str(GATES),
                  "--liberty-tt", str(GATES / "ovrail_tt.lib"), "--liberty-ss", str(GATES / "ovrail_ss.lib"),
                  "--gds", str(gate_gds), "--values", str(GATES / "values.csv"),
                  "--signoff-report", str(GATES / "report.json"), "--out", str(out), "spare_1")
    fails_in_one_line(run, "the kit's LEF has no nokit__nor2_1, named as the kit cell of spare_1")
    assert not out.exists()


# Reduced swing

PN_VALUES = CASES / "datasheet_pn_values.csv"
LIMITS = ROOT / "signoff" / "ovrail.limits.toml"


@pytest.fixture(scope="module")
def pn_gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pn_gds")
    draw.build("xor2pn_1", ROOT / "cells" / "xor2pn_1.draw.toml", rule_table.load(ROOT / "tech" / "rules.toml"),
               folder)
    return folder


def pn_libraries(folder):
    """The main library of the second batch and the case library of xor2pn_1 beside it, as make lib names them."""
    folder.mkdir(parents=True, exist_ok=True)
    for corner in ("tt", "ss"):
        (folder / f"ovrail_{corner}.lib").write_text((BATCH / f"ovrail_{corner}.lib").read_text())
        (folder / f"ovrail_pn_{corner}.lib").write_text((CASES / f"datasheet_pn_{corner}.lib").read_text())
    return folder


def pn_energy(tmp_path, **changes):
    """A result of the input energy bench for xor2pn_1, y rising by 1.076 V at tt, with its netlist."""
    netlist = tmp_path / "extracted" / "xor2pn_1.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text("* netlist\n")
    corner = {"folder": "build/datasheet/input_energy/xor2pn_1/tt", "supply_load_fJ": 32.19,
              "supply_bare_fJ": 13.08, "load_share_fJ": 19.12, "cv2_fJ": 32.4, "swing_V": 1.076, "y_high_V": 1.076,
              "y_bare_high_V": 1.144, "expected_fJ": 19.37, "ratio": 0.9868, "source_load_fJ": 12.15,
              "source_bare_fJ": 1.17, "rest_pA": {"!a&!b": 2.0, "!a&b": 4.8}}
    result = {"cell": "xor2pn_1", "commit": "1a2b3c4", "netlist": "build/extracted/xor2pn_1.spice",
              "netlist_sha256": hashlib.sha256(b"* netlist\n").hexdigest(), "load_fF": 10.0,
              "slew_ns": 0.0531329, "tolerance": 0.02, "high_level": 0.5, "period_ns": 4.2,
              "corners": {"tt": corner}} | changes
    path = datasheet.energy_path(tmp_path / "energy", "xor2pn_1")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result))
    return path, netlist


def pn_command(tmp_path, gds, *extra, values=PN_VALUES, libraries=None):
    libraries = libraries or pn_libraries(tmp_path / "lib")
    return command("--list", str(CASES / "datasheet_pn_cells.toml"), "--liberty-tt", str(libraries / "ovrail_tt.lib"),
                   "--liberty-ss", str(libraries / "ovrail_ss.lib"), "--gds", str(gds), "--values", str(values),
                   "--signoff-report", str(GATES / "report.json"), "--energy", str(tmp_path / "none"),
                   "--derate", str(tmp_path / "none.tcl"), "--chain", str(tmp_path / "none.json"), *extra,
                   "--out", str(tmp_path / "sheets"), "xor2pn_1")


def pn_sheet(tmp_path, gds, *extra, **options):
    run = pn_command(tmp_path, gds, *extra, **options)
    print(run.stdout, run.stderr)
    assert run.returncode == 0
    return (tmp_path / "sheets" / "xor2pn_1.md").read_text()


@needs_kit
def test_pn_sheet_reads_its_own_library(tmp_path, pn_gds):
    energy, netlist = pn_energy(tmp_path)
    text = pn_sheet(tmp_path, pn_gds, "--energy", str(tmp_path / "energy"), "--extracted", str(netlist.parent),
                    "--derate", str(CASES / "datasheet_pn_derate.tcl"))
    print(text)
    libraries = tmp_path / "lib"
    assert (f"come from a library of its own, `{libraries / 'ovrail_pn_tt.lib'}` and "
            f"`{libraries / 'ovrail_pn_ss.lib'}`, and not from the full-swing library "
            f"`{libraries / 'ovrail_tt.lib'}`") in text
    assert ("| Threshold (% of the supply) | `ovrail_pn_tt.lib` | `ovrail_tt.lib` | "
            "`sky130_fd_sc_hd__tt_025C_1v80.lib` |") in text
    for row in ("| Input, for delays | 30 | 50 | 50 |", "| Output, for delays | 30 | 50 | 50 |",
                "| Slew, lower | 10 | 20 | 20 |", "| Slew, upper | 45 | 80 | 80 |"):
        assert row in text

    # flat case tables, read at the third slew of the pn library's own thresholds
    assert "at an input slew of 0.0531329 ns (10 % to 45 %)" in text
    assert "| Delay (ps) | 95.0 (a to y, when !b, rise) | 142.5 (a to y, when !b, rise) |" in text
    assert "| Input capacitance (fF) | 3.30 (bn) | 3.33 (bn) |" in text
    assert "| b | input | signal | li1 | 3.200 | 3.232 |" in text
    assert "| `!a&b` | 0.001 | 0.0009 |" in text

    # the two high levels, the swing limit and the rest currents from the study's rows
    assert ("| High level at rest, the lower of `pn_y01` and `pn_y10` (V) | 1.427 (`pn_y01`) | 1.371 (`pn_y01`) "
            "| at least 1.35, the swing limit |") in text
    assert "| Margin of the level at rest over the swing limit | +5.681 % | +1.578 % | - |" in text
    assert ("| y 1.8 ns after a rising b edge with a = 0 (V) | 1.098 | 1.052 | at least 1 (stretch, gates nothing) |"
            in text)
    assert "| largest current at rest, with the receiving inverter (nA) | tt | ss | Limit |" in text
    assert ("The highest threshold of its library, 45 % of the supply (0.81 V), lies below the level after an edge "
            "at both corners.") in text
    assert "| `xor2pn_1` (`pn_rest`) | 115.9 | 51.79 | at most 10 (stretch, gates nothing) |" in text
    assert "| `xor2tg_1` (`tg_rest`) | 0.4277 | 0.02944 | at most 10 |" in text

    # the energy drawn through b and bn against C V dV, the derate and the chain
    assert "| Corner | With the load (fJ) | Unloaded (fJ) | Load's share (fJ) | Rise of y (V) | C V dV (fJ) " in text
    assert "| tt | 32.19 | 13.08 | 19.12 | 1.076 | 19.37 | 0.9868 |" in text
    assert "a period of 4.2 ns" in text and "(1.144 V against 1.076 V at tt)" in text
    assert f"`{CASES / 'datasheet_pn_derate.tcl'}` derates `xor2pn_1` as follows." in text
    assert "| `-late -cell_delay` | 24.411 |" in text
    assert "`max_capacitance` on y (20 fF at tt, 20 fF at ss)" in text
    assert "The chain check of the derate is not measured yet." in text
    assert f"The Liberty figures come from the committed `{libraries / 'ovrail_pn_tt.lib'}`" in text


@needs_kit
def test_pn_sheet_without_a_sign_off_run_reads_not_measured(tmp_path, pn_gds):
    text = pn_sheet(tmp_path, pn_gds, values=tmp_path / "none.csv")
    assert "The high levels of y are not measured yet." in text
    assert "| Margin of the level" not in text


@needs_kit
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_missing_pn_library_fails_in_one_line(tmp_path, pn_gds, corner):
    libraries = pn_libraries(tmp_path / "lib")
    (libraries / f"ovrail_pn_{corner}.lib").unlink()
    run = pn_command(tmp_path, pn_gds, libraries=libraries)
    fails_in_one_line(run, f"Liberty {libraries / f'ovrail_pn_{corner}.lib'}, the pn library that holds xor2pn_1 "
                           f"at {corner}, does not exist; run make lib")
    assert not (tmp_path / "sheets").exists()


@needs_kit
@pytest.mark.parametrize("row, corner", [("pn_switch", "ss"), ("pn_y10", "tt"), ("tg_rest", "ss")])
def test_missing_study_row_fails_in_one_line(tmp_path, pn_gds, row, corner):
    values = tmp_path / "values.csv"
    lines = PN_VALUES.read_text().splitlines(keepends=True)
    values.write_text("".join(line for line in lines if not line.startswith(f"{row},{corner},")))
    run = pn_command(tmp_path, pn_gds, values=values)
    fails_in_one_line(run, f"{values} holds no {row} at {corner}, a row of the specification")
    assert not (tmp_path / "sheets").exists()


def test_specification_without_the_switching_row_fails(tmp_path):
    rows = [row for row in datasheet.spec_rows(LIMITS, "xor2pn_1") if row["name"] != "pn_switch"]
    with pytest.raises(datasheet.DatasheetError, match=r"has 0 rows of xor2pn_1 named \*_switch, not one"):
        datasheet.swing_figures("xor2pn_1", rows, datasheet.spec_rows(LIMITS, "xor2tg_1"), None, "values.csv")


def swing_values(y01, y10):
    values = datasheet.study_values(PN_VALUES)
    for corner in ("tt", "ss"):
        values[("pn_y01", corner)] = (y01, "V")
        values[("pn_y10", corner)] = (y10, "V")
    return values


def pn_swing(values):
    return datasheet.swing_figures("xor2pn_1", datasheet.spec_rows(LIMITS, "xor2pn_1"),
                                   datasheet.spec_rows(LIMITS, "xor2tg_1"), values, "values.csv")


@pytest.mark.parametrize("y01, y10, level, row", [(1.40, 1.38, 1.38, "pn_y10"), (1.38, 1.40, 1.38, "pn_y01"),
                                                  (1.39, 1.39, 1.39, "pn_y01")])
def test_lower_high_level_in_either_order(y01, y10, level, row):
    tt = pn_swing(swing_values(y01, y10))["corners"]["tt"]
    assert (tt["level"], tt["row"]["name"]) == (level, row)
    assert tt["margin"] == pytest.approx((level - 1.35) / 1.35)


@pytest.mark.parametrize("level, shown", [(1.35, "+0.000 %"), (1.3499, "-0.007 %"), (1.3501, "+0.007 %")])
def test_swing_margin_at_and_just_past_its_limit(level, shown):
    figures = pn_swing(swing_values(1.40, level))
    assert figures["corners"]["ss"]["margin"] == pytest.approx((level - 1.35) / 1.35)
    assert (figures["corners"]["ss"]["margin"] < 0) == (level < 1.35)
    data = {"swing": figures, "conditions": [(27.0, 1.8), (27.0, 1.8), (25.0, 1.8)]}
    text = "\n".join(datasheet.swing_lines("xor2pn_1", data))
    assert f"| Margin of the level at rest over the swing limit | {shown} | {shown} | - |" in text


def test_swing_margin_by_hand():
    # (1.4267 - 1.35) / 1.35 = 5.6815 % at tt and (1.371304 - 1.35) / 1.35 = 1.5781 % at ss
    corners = pn_swing(datasheet.study_values(PN_VALUES))["corners"]
    assert corners["tt"]["margin"] == pytest.approx(0.056815, abs=1e-6)
    assert corners["ss"]["margin"] == pytest.approx(0.015781, abs=1e-6)
    assert (corners["tt"]["switch"], corners["tt"]["rest"], corners["tt"]["chosen_rest"]) == (1.09824, 115.9212,
                                                                                            0.4277366)


def test_ramp_of_the_pn_thresholds_by_hand():
    # 0.0531329 ns between 10 % and 45 % is 0.0531329 / 0.35 = 0.151808 ns from rail to rail, and between
    # 20 % and 80 % it is 0.0531329 / 0.6 = 0.0885548 ns
    libraries = {corner: str(CASES / f"datasheet_pn_{corner}.lib") for corner in ("tt", "ss")}
    figures = datasheet.library_figures(libraries, (BATCH / "ovrail_tt.lib",), BATCH / "ovrail_tt.lib")
    assert figures["ramp_ns"]["own"] == pytest.approx(0.151808, abs=1e-6)
    assert figures["ramp_ns"]["kit"] == pytest.approx(0.0885548, abs=1e-7)
    assert figures["own"]["output_threshold_pct_rise"] == 30.0


def test_own_library_path_beside_the_main_one():
    paths = datasheet.own_liberty({"library": "pn"}, ("lib/ovrail_tt.lib", "build/lib/ovrail_ss.lib"))
    assert paths == {"tt": "lib/ovrail_pn_tt.lib", "ss": "build/lib/ovrail_pn_ss.lib"}
    assert datasheet.own_liberty({}, ("a.lib", "b.lib")) == {"tt": "a.lib", "ss": "b.lib"}


@pytest.mark.parametrize("old, new, changed, message", [
    ("output_threshold_pct_fall : 30.0;\n", "", ("ss",), "gives no output_threshold_pct_fall in its header"),
    ("slew_upper_threshold_pct_fall : 45.0;", "slew_upper_threshold_pct_fall : 50.0;", ("tt", "ss"),
     "spans its slews over 0.35 of the supply rising and 0.4 falling"),
    ("input_threshold_pct_rise : 30.0;", "input_threshold_pct_rise : 35.0;", ("ss",),
     "take their delays and slews at different thresholds"),
])
def test_garbled_pn_thresholds_fail(tmp_path, old, new, changed, message):
    libraries = {}
    for corner in ("tt", "ss"):
        text = (CASES / f"datasheet_pn_{corner}.lib").read_text()
        assert text.count(old) == 1
        libraries[corner] = str(tmp_path / f"ovrail_pn_{corner}.lib")
        Path(libraries[corner]).write_text(text.replace(old, new) if corner in changed else text)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.library_figures(libraries, (BATCH / "ovrail_tt.lib",), BATCH / "ovrail_tt.lib")


def test_pn_energy_without_the_rise_of_y_fails(tmp_path):
    path, netlist = pn_energy(tmp_path)
    result = json.loads(path.read_text())
    del result["corners"]["tt"]["swing_V"]
    path.write_text(json.dumps(result))
    with pytest.raises(datasheet.DatasheetError, match="gives no number swing_V at tt"):
        datasheet.input_energy(tmp_path / "energy", "xor2pn_1", netlist, "1a2b3c4", True)


def test_energy_of_another_cell_fails(tmp_path):
    path, netlist = pn_energy(tmp_path, cell="xor2tg_1")
    with pytest.raises(datasheet.DatasheetError, match="holds the figures of 'xor2tg_1', not of xor2pn_1"):
        datasheet.input_energy(tmp_path / "energy", "xor2pn_1", netlist, "1a2b3c4", True)


def test_chain_of_each_cell_from_the_table_of_chains(tmp_path):
    path = tmp_path / "result.json"
    row = {"ngspice_ps": 1.0, "opensta_ps": 2.0, "derated_ps": 3.0}
    path.write_text(json.dumps({"corners": {"tt": {"rise": row}}, "chains": {"xor2pn_1": {"ss": {"fall": row}}}}))
    assert datasheet.read_chain(path, "xor2pn_1") == {"ss": {"fall": row}}
    assert datasheet.read_chain(path, "xor2tg_1") is None
    (tmp_path / "old.json").write_text(json.dumps({"corners": {"tt": {"rise": row}}}))
    assert datasheet.read_chain(tmp_path / "old.json", "xor2tg_1") == {"tt": {"rise": row}}
    assert datasheet.read_chain(tmp_path / "old.json", "xor2pn_1") is None
    assert "four levels of `inv_1` and `xor2pn_1`" in "\n".join(datasheet.chain_lines({"ss": {"fall": row}},
                                                                                        "xor2pn_1"))


# Input energy bench of a cell that stops short of the supply

def test_reduced_swing_energy_by_hand():
    # y rises from 0.02 V to 1.10 V: 10 fF x 1.8 V x 1.08 V = 19.44 fJ, and a share of 10.8 fC is 19.44 fJ
    values = energy_values(q_b=-(10.8e-15 + 5.2e-15), q_b_bare=-5.2e-15) | {"y_start": 0.02, "y_high": 1.10,
                                                                            "y_bare_high": 1.16}
    result = bench.figures(values, 1.8, 10.0, full_swing=False)
    assert result["swing_V"] == pytest.approx(1.08)
    assert result["expected_fJ"] == pytest.approx(19.44)
    assert result["load_share_fJ"] == pytest.approx(19.44)
    assert result["ratio"] == pytest.approx(1.0)
    assert result["cv2_fJ"] == pytest.approx(32.4)
    bench.check_energy(result, "tt")

    # the same charge judged as a full swing is short of C V2
    with pytest.raises(bench.BenchError, match="0.600 times its C V2 of 32.40 fJ"):
        bench.check_energy(bench.figures(values, 1.8, 10.0), "tt")


@pytest.mark.parametrize("share, passes", [(1.0199, True), (1.0201, False), (0.9801, True), (0.9799, False)])
def test_reduced_swing_energy_check_at_its_limit(share, passes):
    result = {"ratio": share, "load_share_fJ": 19.44 * share, "cv2_fJ": 32.4, "expected_fJ": 19.44,
              "supply_bare_fJ": 13.0}
    if passes:
        bench.check_energy(result, "tt")
    else:
        with pytest.raises(bench.BenchError, match="times its C V dV of 19.44 fJ"):
            bench.check_energy(result, "tt")


@pytest.mark.parametrize("level, passes", [(0.9001, True), (0.8999, False), (1.8 * 1.02 - 1e-4, True),
                                           (1.8 * 1.02 + 1e-4, False)])
def test_high_level_of_a_reduced_swing_just_either_side(level, passes):
    values = energy_values() | {"y_high": level}
    if passes:
        bench.check_settled(values, "tt", 1.8, high_level=0.5)
    else:
        with pytest.raises(bench.BenchError, match="outside its high level of 0.900 V to the supply"):
            bench.check_settled(values, "tt", 1.8, high_level=0.5)


def test_reduced_swing_must_still_fall_to_ground():
    with pytest.raises(bench.BenchError, match="not within 36 mV of 0 V"):
        bench.check_settled(energy_values() | {"y_high": 1.1, "y_low": 0.0361}, "tt", 1.8, high_level=0.5)


def test_full_swing_cell_below_the_rail_still_fails():
    # a level that passes a cell with a high level fails one without
    with pytest.raises(bench.BenchError, match="not within 36 mV of 1.8 V"):
        bench.check_settled(energy_values() | {"y_high": 1.1}, "tt", 1.8)


def test_bench_deck_names_the_cell_in_every_instance(tmp_path):
    netlist = tmp_path / "xor2pn_1.spice"
    netlist.write_text(".subckt xor2pn_1 a an b bn y VGND VNB VPB VPWR\n.ends\n")
    deck = bench.write_deck("xor2pn_1", TT, netlist, 10.0, 0.0531329, tmp_path / "run", "/kit/models.lib").read_text()
    instances = [line for line in deck.splitlines() if line.startswith("X")]
    assert len(instances) == 6 and all(line.endswith(" xor2pn_1") for line in instances)
    assert "xor2tg_1" not in deck
    assert f".include {netlist}\n" in deck


def test_bench_netlist_with_other_ports_fails(tmp_path):
    netlist = tmp_path / "xor2pn_1.spice"
    netlist.write_text(".subckt xor2pn_1 a an bn b y VGND VNB VPB VPWR\n.ends\n")
    with pytest.raises(bench.BenchError, match="has the ports a an bn b y VGND VNB VPB VPWR, not a an b bn y"):
        bench.write_deck("xor2pn_1", TT, netlist, 10.0, 0.0531329, tmp_path / "run", "models.lib")


def test_bench_netlist_without_the_cell_fails(tmp_path):
    netlist = tmp_path / "xor2pn_1.spice"
    netlist.write_text(".subckt xor2tg_1 a an b bn y VGND VNB VPB VPWR\n.ends\n")
    with pytest.raises(bench.BenchError, match="has no .subckt xor2pn_1"):
        bench.write_deck("xor2pn_1", TT, netlist, 10.0, 0.0531329, tmp_path / "run", "models.lib")


def test_bench_takes_every_pass_cell_by_default():
    listed = {"inv_1": {"inputs": ["A"]}, "xor2tg_1": {"pass_inputs": ["b", "bn"]},
              "xor2pn_1": {"pass_inputs": ["b", "bn"]}}
    assert bench.pass_cells(listed, [], "cells.toml") == ["xor2tg_1", "xor2pn_1"]
    assert bench.pass_cells(listed, ["xor2pn_1"], "cells.toml") == ["xor2pn_1"]
    with pytest.raises(bench.BenchError, match="inv_1 has the pass inputs"):
        bench.pass_cells(listed, ["inv_1"], "cells.toml")
    with pytest.raises(bench.BenchError, match="has no cell nokit_1"):
        bench.pass_cells(listed, ["nokit_1"], "cells.toml")
    with pytest.raises(bench.BenchError, match="lists no cell with pass inputs"):
        bench.pass_cells({"inv_1": {}}, [], "cells.toml")


@pytest.mark.parametrize("level", [0.0, 1.5, "half", True])
def test_garbled_high_level_fails(level):
    with pytest.raises(bench.BenchError, match="not a share of the supply"):
        bench.high_level({"high_level": level}, "xor2pn_1", "cells.toml")


def test_deck_toggles_with_one_period():
    assert bench.deck_period() == 4.2


@needs_kit
def test_energy_of_the_reduced_swing_is_c_v_dv_of_the_load(tmp_path):
    # the schematic at tt, 10 fF on y: y stops near 1.1 V, and the loaded copy draws C V dV more
    models = os.path.join(os.environ["PDK_ROOT"], ch.MODELS)
    netlist = tmp_path / "xor2pn_1.spice"
    netlist.write_text((ROOT / "cells" / "xor2pn_1.cdl").read_text())
    result = bench.simulate("xor2pn_1", TT, netlist, 10.0, 0.0531329, tmp_path / "tt", models, high_level=0.5)
    print(f"xor2pn_1 schematic at tt: {result['supply_load_fJ']:.2f} fJ with 10 fF, y rising by "
          f"{result['swing_V']:.3f} V, share {result['load_share_fJ']:.2f} fJ against C V dV "
          f"{result['expected_fJ']:.2f} fJ, unloaded y at {result['y_bare_high_V']:.3f} V")
    assert 0.9 < result["swing_V"] < 1.35
    assert result["load_share_fJ"] == pytest.approx(10 * 1.8 * result["swing_V"], rel=0.02)
    assert result["y_bare_high_V"] > result["y_high_V"]


@pytest.mark.parametrize("top, where", [
    (45.0, "45 % of the supply (0.81 V), lies below the level after an edge at both corners"),
    (60.0, "60 % of the supply (1.08 V), lies below the level after an edge at tt alone"),
    (62.0, "62 % of the supply (1.12 V), lies above the level after an edge at both corners"),
])
def test_highest_threshold_against_the_level_after_an_edge(top, where):
    # the level after an edge is 1.098 V at tt and 1.052 V at ss
    own = {f"{stem}_{edge}": 30.0 for _, stem in datasheet.THRESHOLDS for edge in ("rise", "fall")}
    own["slew_upper_threshold_pct_fall"] = top
    data = {"swing": pn_swing(datasheet.study_values(PN_VALUES)), "library": {"own": own},
            "conditions": [(27.0, 1.8), (27.0, 1.8), (25.0, 1.8)]}
    assert f"The highest threshold of its library, {where}." in "\n".join(datasheet.swing_lines("xor2pn_1", data))
