"""Pass XOR chain check"""

import importlib.util
import math
import os
import shutil
import subprocess
import sys

import pytest

from ovrail import characterize as ch
from ovrail import derate

from conftest import ROOT

spec = importlib.util.spec_from_file_location("chain", ROOT / "benches" / "chain.py")
chain = importlib.util.module_from_spec(spec)
spec.loader.exec_module(chain)

LIBERTY = [ROOT / "lib" / "ovrail_tt.lib", ROOT / "lib" / "ovrail_pn_tt.lib"]
TT = ch.Corner("tt", "tt", 1.8, 27)


@pytest.fixture
def schematic(tmp_path):
    """Cells from the schematic netlists of tests/cases, with their paths."""
    folder = tmp_path / "extracted"
    folder.mkdir()
    for name in ("inv_1", "xor2tg_1", "xor2pn_1"):
        shutil.copy(ROOT / "tests" / "cases" / f"derate_{name}.spice", folder / f"{name}.spice")
    cells, _ = derate.load_cells(ROOT / "cells" / "cells.toml", folder)
    return cells, {name: folder / f"{name}.spice" for name in cells}


def bench_of(cells, text=None):
    bench, head, sources, tail = chain.read_deck(text or chain.DECK.read_text(), cells)
    chain.hold_rails(bench, cells)
    bench.outputs = chain.outputs(bench, cells)
    return bench, head, sources, tail


# Deck

def test_deck_reads_as_four_levels_of_each_pass_cell(schematic):
    cells, _ = schematic
    bench, head, sources, tail = bench_of(cells)
    kinds = [cell for _, cell, _ in bench.instances]
    # the pn chain restores each of its first three nodes with two inv_1
    assert kinds.count("xor2tg_1") == 4 and kinds.count("xor2pn_1") == 4 and kinds.count("inv_1") == 11 + 13
    assert bench.sources == [("in", False)] and bench.outputs == ["out", "pout"]
    assert bench.chains == {"xor2tg_1": "out", "xor2pn_1": "pout"}
    assert bench.capacitors == [("out", pytest.approx(0.004)), ("pout", pytest.approx(0.004))]
    assert tail[0] == ".control" and tail[-1] == ".endc"
    assert chain.spice_names(bench) == ["d_rise_out", "d_fall_out", "v_rise_out", "v_fall_out",
                                        "d_rise_pout", "d_fall_pout", "v_rise_pout", "v_fall_pout"]
    print(f"chain deck: {len(bench.instances)} cells, {len(head)} header lines, {len(tail)} control lines")


def test_every_pass_input_is_driven_by_inv_1(schematic):
    cells, _ = schematic
    bench, *_ = bench_of(cells)
    drivers = {nets["Y"]: name for name, cell, nets in bench.instances if cell == "inv_1"}
    for name, cell, nets in bench.instances:
        for pin in cells[cell].pass_inputs:
            assert nets[pin] in drivers, f"{name}.{pin} on {nets[pin]} is not driven by inv_1"


def test_every_pn_node_is_restored_before_the_next_level(schematic):
    cells, _ = schematic
    bench, *_ = bench_of(cells)
    inverters = {nets["Y"]: nets["A"] for _, cell, nets in bench.instances if cell == "inv_1"}
    nodes = {nets["y"] for _, cell, nets in bench.instances if cell == "xor2pn_1"}
    assert nodes == {"py1", "py2", "py3", "py4"}
    for name, cell, nets in bench.instances:
        inputs = [nets[pin] for pin in cells[cell].inputs]
        if cell == "inv_1":
            continue
        # no node drives another cell's input but through inv_1
        assert not set(inputs) & nodes, f"{name} reads a pn node directly"
        if cell != "xor2pn_1":
            continue
        for pair in (("a", "an"), ("b", "bn")):
            true, complement = nets[pair[0]], nets[pair[1]]
            if inverters.get(complement) in nodes:
                # the complement from one inv_1 on the node, the true polarity from a second one after it
                assert inverters[true] == complement, f"{name}.{pair[0]} is not the second inv_1 after its node"
    levels = [nets for _, cell, nets in bench.instances if cell == "xor2pn_1"]
    restored = sum(inverters.get(nets[pin]) in nodes for nets in levels for pin in ("an", "bn"))
    assert restored == 3


def test_output_without_a_declared_chain_fails(schematic):
    cells, _ = schematic
    text = chain.DECK.read_text().replace("* chain xor2pn_1 pout\n", "")
    bench, *_ = bench_of(cells, text)
    with pytest.raises(derate.DerateError, match="the outputs out, pout are not the declared chains' out"):
        chain.check_outputs(bench)


@pytest.mark.parametrize("line, message", [
    ("* chain inv_1 out\n", "declares a chain of inv_1, which is not a measured pass cell"),
    ("* chain xor2tg_1 pout\n", "declares the chain of xor2tg_1 twice"),
])
def test_garbled_chain_declaration_fails(schematic, line, message):
    cells, _ = schematic
    text = chain.DECK.read_text().replace("* chain xor2pn_1 pout\n", "* chain xor2pn_1 pout\n" + line)
    with pytest.raises(derate.DerateError, match=message):
        chain.read_deck(text, cells)


def test_deck_without_a_chain_fails(schematic):
    cells, _ = schematic
    text = chain.DECK.read_text().replace("* chain xor2tg_1 out\n", "").replace("* chain xor2pn_1 pout\n", "")
    with pytest.raises(derate.DerateError, match="declares no chain"):
        chain.read_deck(text, cells)


def test_rails_on_signal_pins_become_held_nets(schematic):
    cells, _ = schematic
    bench, *_ = bench_of(cells)
    nets = {name: nets for name, _, nets in bench.instances}
    assert nets["u_x1"]["a"] == "lo" and nets["u_x1"]["an"] == "hi"
    assert nets["u_x1"]["VPWR"] == "vpwr" and nets["u_x1"]["VGND"] == "0"


def test_verilog_and_spice_keep_the_same_connections(schematic):
    cells, _ = schematic
    bench, *_ = bench_of(cells)
    text = derate.verilog(bench, cells)
    assert "xor2tg_1 u_x2 (.a(y1), .an(an2), .b(hb2), .bn(hbn2), .y(y2));" in text
    assert "wire vpwr" not in text and "wire 0" not in text
    # the schematic lists y first, so the deck's order is rewritten
    assert "Xu_x2 y2 hb2 hbn2 y1 an2 vpwr 0 vpwr 0 xor2tg_1" in derate.spice_lines(bench, cells)


def test_undeclared_cell_fails(schematic):
    cells, _ = schematic
    text = chain.DECK.read_text().replace("* ports inv_1 A Y VGND VNB VPB VPWR\n", "")
    with pytest.raises(derate.DerateError, match="whose port order the deck does not name"):
        chain.read_deck(text, cells)


def test_declared_order_that_misses_a_port_fails(schematic):
    cells, _ = schematic
    text = chain.DECK.read_text().replace("* ports xor2tg_1 a an b bn y VGND VNB VPB VPWR",
                                          "* ports xor2tg_1 a an b bn y VGND VNB VPB VDD")
    with pytest.raises(derate.DerateError, match="are not the extracted"):
        chain.read_deck(text, cells)


def test_instance_with_a_net_too_few_fails(schematic):
    cells, _ = schematic
    text = chain.DECK.read_text().replace("Xout y4 out 0 0 vpwr vpwr inv_1", "Xout y4 out 0 vpwr vpwr inv_1")
    with pytest.raises(derate.DerateError, match="has 5 nets for the 6 ports"):
        chain.read_deck(text, cells)


# Loads

def test_each_y_carries_the_load_limit(schematic):
    cells, _ = schematic
    bench, *_ = bench_of(cells)
    loaded = chain.load_nets(bench, cells, LIBERTY)
    assert loaded == ["py1", "py2", "py3", "py4", "y1", "y2", "y3", "y4"]
    extra = dict(bench.capacitors)
    inverter = derate.cell_pin(LIBERTY, "inv_1", "A")
    gate = derate.cell_pin(LIBERTY, "xor2tg_1", "a")
    assert extra["y1"] == pytest.approx(derate.LOAD_PF - inverter - gate)
    assert extra["y2"] == pytest.approx(derate.LOAD_PF - inverter)
    # each pn node drives its complement's inv_1 alone
    for net in ("py1", "py2", "py3", "py4"):
        assert extra[net] == pytest.approx(derate.LOAD_PF - inverter)


def test_pins_past_the_limit_fail(schematic):
    cells, _ = schematic
    bench, *_ = bench_of(cells)
    with pytest.raises(derate.DerateError, match="would need a capacitor"):
        chain.load_nets(bench, cells, LIBERTY, limit=0.004)


def test_farads_read_suffixes():
    assert chain.farads("4f") == pytest.approx(4e-15)
    assert chain.farads("0.02p") == pytest.approx(2e-14)
    with pytest.raises(derate.DerateError, match="cannot read the capacitance"):
        chain.farads("4ff")


# Verdict

def paths(plain, derated, output="out", other=("pout", 9999.0, 9999.0)):
    """OpenSTA's arrivals at one output, and at a second output that must not be read for the first."""
    found = {}
    for name, first, second in ((output, plain, derated), other):
        for edge in ("rise", "fall"):
            found[(f"plain_{name}", 0, edge)] = [(name, first)]
            found[(f"derated_{name}", 0, edge)] = [(name, second)]
    return found


def test_derated_equal_to_ngspice_passes():
    rows, short = chain.compare({"rise": 500.0, "fall": 480.0}, paths(400.0, 500.0), "out")
    assert short == [] and rows["rise"] == (500.0, 400.0, 500.0)


def test_derated_just_below_ngspice_fails():
    rows, short = chain.compare({"rise": 500.0, "fall": 480.0}, paths(400.0, 499.9), "out")
    assert short == ["rise"]


def test_each_chain_is_judged_on_its_own_output():
    rows, short = chain.compare({"rise": 500.0, "fall": 480.0},
                                paths(400.0, 499.9, "pout", ("out", 400.0, 9999.0)), "pout")
    assert short == ["rise"] and rows["fall"] == (480.0, 400.0, 499.9)


@pytest.mark.parametrize("levels", [(0.9, 0.9), (1.75, 1.8), (0.0, 0.0)])
def test_output_off_its_rails_fails(levels):
    with pytest.raises(derate.DerateError, match="pout stands at .* not at opposite rails"):
        chain.settled({"v_rise_pout": levels[0], "v_fall_pout": levels[1]}, 1.8, "tt", "pout")


def test_output_at_opposite_rails_passes():
    chain.settled({"v_rise_out": 0.02, "v_fall_out": 1.79}, 1.8, "tt", "out")
    chain.settled({"v_rise_out": 1.79, "v_fall_out": 0.02}, 1.8, "tt", "out")


@pytest.mark.parametrize("low", ["v_rise_out", "v_fall_out"])
def test_output_exactly_at_the_settle_bound_passes(low):
    # only the low rail gives a level exactly on the bound in floating point, so the high side sits on its rail
    bound = derate.SETTLED * 1.8
    high = "v_fall_out" if low == "v_rise_out" else "v_rise_out"
    chain.settled({low: bound, high: 1.8}, 1.8, "tt", "out")
    with pytest.raises(derate.DerateError, match="not at opposite rails"):
        chain.settled({low: math.nextafter(bound, 1.0), high: 1.8}, 1.8, "tt", "out")


def test_deck_not_in_utf8_fails(schematic, tmp_path, monkeypatch):
    cells, netlists = schematic
    deck = ROOT / "tests" / "cases" / "chain_not_utf8.sp"
    monkeypatch.setattr(chain, "DECK", deck)
    with pytest.raises(derate.DerateError) as error:
        chain.run(TT, cells, netlists, "models.lib", LIBERTY, tmp_path / "derate.tcl", tmp_path / "run")
    assert str(error.value) == f"{deck}: is not UTF-8 text (byte 0xb0 at offset 38)"
    assert not (tmp_path / "run" / "chain.sp").exists()


def test_missing_derate_file_fails(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "chain.py"), "--derate", str(tmp_path / "none.tcl"),
                          "--out", str(tmp_path / "out")], capture_output=True, text=True)
    assert run.returncode == 1 and "none.tcl does not exist" in run.stderr


# A short real run

def test_run_on_the_schematic(schematic, tmp_path):
    cells, netlists = schematic
    found = derate.Point("tt", 0.05, "b", "!a", 0.01, "rise", 200, 50, 100, 50)
    values = {"xor2tg_1": (2.0, found), "xor2pn_1": (3.0, found)}
    (tmp_path / "derate.tcl").write_text(derate.derate_file(values, ["tt"], [str(path) for path in LIBERTY]))
    models = os.path.join(os.environ["PDK_ROOT"], str(ch.MODELS))
    results = chain.run(TT, cells, netlists, models, LIBERTY, tmp_path / "derate.tcl", tmp_path / "run")
    assert sorted(results) == ["xor2pn_1", "xor2tg_1"]
    for cell, (rows, short) in results.items():
        for edge, (spice, plain, derated) in rows.items():
            assert spice > 0 and derated > plain > 0
            print(f"chain short run {cell} {edge}: ngspice {spice:.1f} ps, OpenSTA {plain:.1f} ps, "
                  f"derated {derated:.1f} ps")


def test_failed_ngspice_run_fails(schematic, tmp_path):
    cells, netlists = schematic
    netlists["inv_1"].write_text(netlists["inv_1"].read_text().replace("sky130_fd_pr__pfet_01v8", "nokit_pfet"))
    (tmp_path / "derate.tcl").write_text("set_timing_derate -late -cell_delay 2.0 [get_lib_cells */xor2tg_1]\n")
    models = os.path.join(os.environ["PDK_ROOT"], str(ch.MODELS))
    with pytest.raises(derate.DerateError, match="ngspice failed"):
        chain.run(TT, cells, netlists, models, LIBERTY, tmp_path / "derate.tcl", tmp_path / "run")
