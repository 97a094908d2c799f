"""Static XOR tree check"""

import importlib.util
import os
import subprocess
import sys

import pytest

from ovrail import characterize as ch
from ovrail import energy

from conftest import ROOT

spec = importlib.util.spec_from_file_location("tree_check", ROOT / "benches" / "tree_check.py")
tree_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tree_check)

CASES = ROOT / "tests" / "cases"
NETLIST = CASES / "block_routed_3.v"
PATH = CASES / "block_path_xor2s_1_tt.rpt"
SPEF = CASES / "tree_parity_3.spef"
TT = ch.Corner("tt", "tt", 1.8, 27)


def extracted(folder):
    """Netlists with the port order of the extracted cells and no devices, for decks that are read, not run."""
    folder.mkdir(exist_ok=True)
    for cell, ports in (("xor2s_1", "a an b bn y VGND VNB VPB VPWR"), ("buf_2", "A X VGND VNB VPB VPWR")):
        (folder / f"{cell}.spice").write_text(f"* {cell} ports, written by tests/test_tree_check.py\n"
                                              f".subckt {cell} {ports}\n.ends {cell}\n")
    return tree_check.Netlists(folder, ["buf_2", "xor2s_1"])


# Comparison with OpenSTA

@pytest.mark.parametrize("spice, within", [(1.1, True), (1.1001, False), (0.9, True), (0.8999, False)],
                         ids=["10 % over", "just past 10 % over", "10 % under", "just past 10 % under"])
def test_comparison_at_and_just_past_ten_percent(spice, within):
    difference, found = tree_check.compare(spice, 1.0)
    print(f"{spice} ns against 1 ns: {difference:+.3f} %")
    assert found is within
    assert difference == pytest.approx((spice - 1.0) * 100)


def test_comparison_refuses_a_delay_of_zero():
    with pytest.raises(tree_check.CheckError, match="is not above zero"):
        tree_check.compare(0.0, 1.0)
    with pytest.raises(tree_check.CheckError, match="is not above zero"):
        tree_check.compare(1.0, 0.0)


# Inputs

def test_spef_gives_each_net_its_wire():
    wires = tree_check.read_spef(SPEF)
    print({net: wires[net] for net in ("s_y_l1_0", "s_yn_l1_0", "sn")})
    assert wires["s_y_l1_0"] > 0 and wires["sn"] > 0
    assert len(wires) == SPEF.read_text().count("*D_NET ")


@pytest.mark.parametrize("old, new, message", [
    ('"PIN_CAP NONE"', '"PIN_CAP C"', "does not state PIN_CAP NONE"),
    ("*C_UNIT 1 PF", "*C_UNIT 1 FF", "does not give capacitance in 1 PF"),
    ("*D_NET *16 ", "*D_NET *16 x", "cannot read the line"),
], ids=["pin caps", "unit", "garbled"])
def test_garbled_spef_fails(tmp_path, old, new, message):
    text = SPEF.read_text()
    assert old in text
    (tmp_path / "parity.spef").write_text(text.replace(old, new, 1))
    with pytest.raises(tree_check.CheckError, match=message):
        tree_check.read_spef(tmp_path / "parity.spef")
    with pytest.raises(tree_check.CheckError, match="does not exist; run make timing"):
        tree_check.read_spef(tmp_path / "none.spef")


@pytest.mark.parametrize("change, error", [
    (lambda text: text.replace("; time in ns and capacitance in pF", ""), energy.EnergyError),
    (lambda text: text.replace("0.295674    0.295832 ^", "0.295674 x ^"), energy.EnergyError),
    (lambda text: text + "                                       0.559882   data arrival time\n",
     tree_check.CheckError),
], ids=["no units", "garbled", "two arrivals"])
def test_garbled_path_fails(tmp_path, change, error):
    (tmp_path / "path.rpt").write_text(change(PATH.read_text()))
    with pytest.raises(error):
        tree_check.path_times(tmp_path / "path.rpt")
    with pytest.raises(energy.EnergyError, match="does not exist"):
        tree_check.path_times(tmp_path / "none.rpt")


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(tree_check.CheckError, match="run make extract"):
        tree_check.Netlists(tmp_path, ["xor2s_1"])


# Input state

def test_state_by_hand():
    # a ^ b = 1, b ^ c = 0 and b = 1 give a = 0, b = 1 and c = 1; d is free and taken low
    assert tree_check.solve([({"a", "b"}, 1), ({"b", "c"}, 0), ({"b"}, 1)], {"a", "b", "c", "d"}) == {
        "a": 0, "b": 1, "c": 1, "d": 0}
    assert tree_check.solve([({"a", "b"}, 1), ({"a", "b"}, 0)], {"a", "b"}) is None


# Deck

def test_plan_and_deck_of_the_three_input_tree(tmp_path):
    # x1 falls; s_xorn_l1_0, the twin, rises only if x0 is low, and s_xorn_l2_0 falls only if x2 is high
    found = tree_check.plan(PATH, NETLIST)
    print(found["held"])
    assert [name for name, _, _ in found["cells"]] == ["s_buf_s_l2_0", "s_buf_sn_l2_0", "s_xor_l1_0", "s_xor_l2_0",
                                                      "s_xorn_l1_0", "s_xorn_l2_0"]
    assert found["switched"] == ["s", "s_y_l1_0", "s_y_l2_0", "s_yn_l1_0", "s_yn_l2_0", "sn", "x1", "xn1"]
    assert found["held"] == {"x0": 0, "xn0": 1, "x2": 1, "xn2": 0}
    assert found["rising"]["s_yn_l1_0"] and not found["rising"]["s_y_l1_0"] and found["rising"]["xn1"]
    assert found["arrival_ns"] == pytest.approx(0.559882)

    text = tree_check.deck(found, tree_check.read_spef(SPEF), TT, "models.spice", extracted(tmp_path / "cells"),
                           0.0531329)
    print(text)
    lines = text.splitlines()
    assert lines[0] == "* Worst path of the xor2s_1 tree at tt, written by benches/tree_check.py"
    assert "Xs_xorn_l1_0 hi lo x1 xn1 s_yn_l1_0 0 0 vdd vdd xor2s_1" in lines
    assert "Xs_xor_l2_0 s_y_l1_0 s_yn_l1_0 hi lo s_y_l2_0 0 0 vdd vdd xor2s_1" in lines
    assert "Vx1 x1 0 PWL(0 {vdd} 0.1n {vdd} 0.188555n 0)" in lines
    assert "Vxn1 xn1 0 PWL(0 0 0.1n 0 0.188555n {vdd})" in lines
    assert sum(line.startswith("Cw_") for line in lines) == 6
    assert [line for line in lines if line.startswith("meas")] == [
        "meas tran t0 when v(x1)=0.9 fall=1", "meas tran t1 when v(s_yn_l1_0)=0.9 rise=1",
        "meas tran t2 when v(s_yn_l2_0)=0.9 fall=1", "meas tran t3 when v(sn)=0.9 fall=1",
        "meas tran t4 when v(sn)=0.9 fall=1", "meas tran level find v(sn) at=6.18855n"]


def test_deck_needs_every_wire(tmp_path):
    found = tree_check.plan(PATH, NETLIST)
    wires = tree_check.read_spef(SPEF)
    del wires["s_yn_l1_0"]
    with pytest.raises(tree_check.CheckError, match="the SPEF gives no capacitance of s_yn_l1_0"):
        tree_check.deck(found, wires, TT, "models.spice", extracted(tmp_path / "cells"), 0.0531329)


def test_plan_refuses_a_path_off_the_netlist(tmp_path):
    (tmp_path / "path.rpt").write_text(PATH.read_text().replace("s_xorn_l2_0/a (xor2s_1)", "s_xorn_l2_0/q (xor2s_1)"))
    with pytest.raises(tree_check.CheckError, match="is on no net of"):
        tree_check.plan(tmp_path / "path.rpt", NETLIST)


def test_command_fails_in_one_line_without_its_inputs(tmp_path):
    environment = {**os.environ, "PYTHONPATH": str(ROOT / "src")}
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "tree_check.py"), "--path", str(tmp_path / "none.rpt"),
                          "--out", str(tmp_path / "out")], capture_output=True, text=True, cwd=ROOT, env=environment)
    print(run.stderr)
    assert run.returncode == 1
    assert run.stderr.startswith("tree_check: ") and "does not exist" in run.stderr
    assert len(run.stderr.splitlines()) == 1
