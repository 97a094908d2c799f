"""Liberty characteriser"""

import csv
import math
import os
import re
import subprocess
import sys

import pytest

from ovrail import characterize as ch
from liberty.parser import parse_liberty

from ovrail import libfile, logic, text

from conftest import ROOT

XOR_PORTS = ".subckt xor2tg_1 a an b bn y VGND VNB VPB VPWR\n"
XOR_ENTRY = {"inputs": ["a", "an", "b", "bn"], "outputs": ["y"], "functions": {"y": "(a&!b) | (!a&b)"},
             "pairs": {"an": "a", "bn": "b"}, "pass_inputs": ["b", "bn"],
             "loads_pf": [0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05]}
INV_ENTRY = {"inputs": ["A"], "outputs": ["Y"], "functions": {"Y": "(!A)"},
             "loads_pf": [0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05]}
TT = ch.Corner("tt", "tt", 1.8, 27)
needs_kit = pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="PDK_ROOT is not set")


def netlist(tmp_path, text=XOR_PORTS + ".ends xor2tg_1\n", name="xor2tg_1.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


# Functions

@pytest.mark.parametrize("text, values, expected", [
    ("a|b&c", {"a": 0, "b": 1, "c": 0}, 0),
    ("a|b&c", {"a": 1, "b": 0, "c": 0}, 1),
    ("!a^b", {"a": 0, "b": 1}, 0),
    ("(a&!b) | (!a&b)", {"a": 1, "b": 0}, 1),
    ("a'", {"a": 1}, 0),
    ("1", {}, 1),
])
def test_functions_follow_liberty_precedence(text, values, expected):
    assert logic.evaluate(logic.parse(text), values) == expected


@pytest.mark.parametrize("text", ["", "a &", "a $ b", "(a|b", "a b"])
def test_garbled_function_fails(text):
    with pytest.raises(logic.FunctionError):
        logic.parse(text)


# Cell set-up

def test_xor_arcs_have_the_senses_of_the_function(tmp_path):
    cell = ch.make_cell("xor2tg_1", XOR_ENTRY, netlist(tmp_path))
    arcs = [(arc.pin, arc.state, arc.positive) for arc in cell.arcs()]
    assert arcs == [("a", {"b": 0}, True), ("a", {"b": 1}, False),
                    ("b", {"a": 0}, True), ("b", {"a": 1}, False)]


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ch.CharacterizeError, match="does not exist; run signoff extract"):
        ch.make_cell("xor2tg_1", XOR_ENTRY, tmp_path / "xor2tg_1.spice")


@pytest.mark.parametrize("text, message", [
    ("* nothing here\n", "no .subckt xor2tg_1"),
    (XOR_PORTS, "has no .ends"),
    (".subckt xor2tg_1 a an b y VGND VNB VPB VPWR\n.ends\n", "lacks the ports bn"),
    (".subckt xor2tg_1 a an b bn y z VGND VNB VPB VPWR\n.ends\n", "ports z"),
])
def test_garbled_netlist_fails(tmp_path, text, message):
    with pytest.raises(ch.CharacterizeError, match=message):
        ch.make_cell("xor2tg_1", XOR_ENTRY, netlist(tmp_path, text))


def test_function_of_an_unknown_pin_fails(tmp_path):
    entry = XOR_ENTRY | {"functions": {"y": "c ^ b"}}
    with pytest.raises(ch.CharacterizeError, match="reads c"):
        ch.make_cell("xor2tg_1", entry, netlist(tmp_path))


def test_function_of_the_pass_circuit_gives_the_xor_arcs(tmp_path):
    entry = XOR_ENTRY | {"functions": {"y": "(!a&an&b) | (a&!an&bn)"}}
    cell = ch.make_cell("xor2tg_1", entry, netlist(tmp_path))
    arcs = [(arc.pin, arc.state, arc.positive) for arc in cell.arcs()]
    assert arcs == [("a", {"b": 0}, True), ("a", {"b": 1}, False),
                    ("b", {"a": 0}, True), ("b", {"a": 1}, False)]


@pytest.mark.parametrize("loads, message", [
    ([0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.2], None),
    ([0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.3201], "past 0.32 pF"),
    ([0.0, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05], "rise from above zero"),
    ([0.0005, 0.002, 0.001, 0.005, 0.01, 0.02, 0.05], "rise from above zero"),
    ([0.0005, 0.001, 0.002, 0.005, 0.01, 0.02], "seven loads_pf"),
])
def test_load_index_limits(tmp_path, loads, message):
    entry = XOR_ENTRY | {"loads_pf": loads}
    if message is None:
        ch.make_cell("xor2tg_1", entry, netlist(tmp_path))
    else:
        with pytest.raises(ch.CharacterizeError, match=message):
            ch.make_cell("xor2tg_1", entry, netlist(tmp_path))


def test_corner_file_without_corners_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "cells"\n')
    with pytest.raises(ch.CharacterizeError, match="no \\[\\[corner\\]\\]"):
        ch.load_corners(path)


def test_locked_corners_load(root):
    corners = ch.load_corners(root / "signoff" / "ovrail.limits.toml")
    assert corners["ss"].process == "ss" and corners["tt"].vdd == 1.8


# ngspice output

def test_failed_run_fails():
    with pytest.raises(ch.CharacterizeError, match="ngspice failed"):
        ch.parse_log("d0_0_0_0 = 1e-11\n", 1, "xor2tg_1 at tt")


def test_error_line_fails():
    with pytest.raises(ch.CharacterizeError, match="ngspice failed"):
        ch.parse_log("Error: measure d0_0_0_0 out of interval\n", 0, "xor2tg_1 at tt")


def test_garbled_value_fails():
    with pytest.raises(ch.CharacterizeError, match="not a number"):
        ch.parse_log("d0_0_0_0 = nan(ind)x\n", 0, "xor2tg_1 at tt")


@pytest.mark.parametrize("script, message", [
    ("exit 0", "measurements missing"),
    ("echo 'leak_0 = 1e-12'; exit 0", "measurements missing"),
    ("exit 3", "ngspice failed"),
])
def test_session_without_measurements_fails(tmp_path, monkeypatch, script, message):
    stub = tmp_path / "bin"
    stub.mkdir()
    (stub / "ngspice").write_text(f"#!/bin/sh\n{script}\n")
    (stub / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{stub}{os.pathsep}{os.environ['PATH']}")
    cell = ch.make_cell("xor2tg_1", XOR_ENTRY, netlist(tmp_path))
    with pytest.raises(ch.CharacterizeError, match=message):
        ch.simulate(cell, TT, tmp_path / "xor2tg_1.spice", tmp_path / "models", tmp_path / "run")


# Figures

def settled_values(cell, level):
    values = {}
    for row, _ in enumerate(cell.slews):
        for arc in cell.arcs():
            for column, _ in enumerate(cell.loads):
                for number, _, _, out_edge, _ in ch.measured_edges(arc):
                    rail = 1.8 if out_edge == "rise" else 0.0
                    values[f"v{row}_{arc.index}_{column}_{number}"] = rail
    return values


@pytest.mark.parametrize("offset, fails", [(0.0359, False), (0.0361, True)])
@pytest.mark.parametrize("rail", [0.0, 1.8])
def test_output_just_past_the_settle_limit_fails(tmp_path, offset, fails, rail):
    cell = ch.make_cell("xor2tg_1", XOR_ENTRY, netlist(tmp_path))
    values = settled_values(cell, None)
    key = next(name for name, value in values.items() if value == rail)
    values[key] = rail + offset if rail == 0.0 else rail - offset
    if fails:
        with pytest.raises(ch.CharacterizeError, match="window is too short"):
            ch.settle_check(cell, TT, values)
    else:
        ch.settle_check(cell, TT, values)


@pytest.mark.parametrize("first, second", [(2e-15, 3e-15), (3e-15, 2e-15)])
def test_pin_capacitance_is_the_larger_state(tmp_path, first, second):
    cell = ch.make_cell("xor2tg_1", XOR_ENTRY, netlist(tmp_path))
    values = {}
    for pin, _, state, number in ch.plan(cell)[1]:
        charge = {0: first, 1: second}[number] * 1.8
        values[f"qr_q{pin}_{number}".lower()] = -charge
        values[f"qf_q{pin}_{number}".lower()] = charge
    found = ch.capacitances(cell, TT, values)
    assert found["b"] == pytest.approx((3e-3, 3e-3))
    assert found["an"] == pytest.approx((3e-3, 3e-3))


def test_charge_of_the_wrong_sign_fails(tmp_path):
    cell = ch.make_cell("xor2tg_1", XOR_ENTRY, netlist(tmp_path))
    values = {}
    for pin, _, _, number in ch.plan(cell)[1]:
        values[f"qr_q{pin}_{number}".lower()] = 1e-15
        values[f"qf_q{pin}_{number}".lower()] = 1e-15
    with pytest.raises(ch.CharacterizeError, match="wrong sign"):
        ch.capacitances(cell, TT, values)


# Cells of several gates

PAIR = ROOT / "tests" / "cases" / "multi_pair_1.cdl"
PAIR_ENTRY = {"inputs": ["A1", "A2", "B2"], "outputs": ["Y1", "Y2"],
              "functions": {"Y1": "(!A1)", "Y2": "(!(A2&B2))"},
              "loads_pf": [0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05]}


def pair_cell():
    return ch.make_cell("multi_pair_1", PAIR_ENTRY, PAIR)


def test_each_gate_takes_the_states_of_its_own_inputs():
    arcs = [(arc.pin, arc.output, arc.state, arc.positive, arc.idle) for arc in pair_cell().arcs()]
    assert arcs == [("A1", "Y1", {}, False, {"A2": 0, "B2": 0}),
                    ("A2", "Y2", {"B2": 1}, False, {"A1": 0}),
                    ("B2", "Y2", {"A2": 1}, False, {"A1": 0})]


def test_pin_charge_runs_over_the_inputs_of_its_own_gate():
    timing, charge, leakage = ch.plan(pair_cell())
    assert charge == [("A1", "A1", {"A2": 0, "B2": 0}, 0),
                      ("A2", "A2", {"A1": 0, "B2": 0}, 0), ("A2", "A2", {"A1": 0, "B2": 1}, 1),
                      ("B2", "B2", {"A1": 0, "A2": 0}, 0), ("B2", "B2", {"A1": 0, "A2": 1}, 1)]
    assert len(timing) == 3 * 7
    assert len(leakage) == 8 and leakage[5] == {"A1": 1, "A2": 0, "B2": 1}


def test_inputs_outside_the_gate_are_held_low_in_the_deck():
    text = ch.deck(pair_cell(), TT, PAIR, "models.lib")
    assert "Xt0_0 in_0 lo lo Y1_t0_0 Y2_t0_0 0 0 s_t0_0 s_t0_0 multi_pair_1" in text
    assert "Xt1_6 lo in_1 hi Y1_t1_6 Y2_t1_6 0 0 s_t1_6 s_t1_6 multi_pair_1" in text
    assert "XqA2_1 lo qin_qA2_1 hi Y1_qA2_1 Y2_qA2_1 0 0 s_qA2_1 s_qA2_1 multi_pair_1" in text
    assert "Xl5 hi lo hi Y1_l5 Y2_l5 0 0 s_l5 s_l5 multi_pair_1" in text


def test_each_group_of_instances_runs_in_a_session_of_its_own():
    cell = pair_cell()
    assert ch.sessions(cell) == [("transient", "multi_pair_1.sp", "ngspice.log"),
                                 ("reversed", "multi_pair_1_reversed.sp", "reversed.log"),
                                 ("charge", "multi_pair_1_charge.sp", "charge.log"),
                                 ("leakage", "multi_pair_1_leakage.sp", "leakage.log")]
    transient = ch.deck(cell, TT, PAIR, "models.lib", "transient")
    charge = ch.deck(cell, TT, PAIR, "models.lib", "charge")
    leakage = ch.deck(cell, TT, PAIR, "models.lib", "leakage")
    whole = ch.deck(cell, TT, PAIR, "models.lib")
    assert "Xt0_0 " in transient and "Xq" not in transient and "Xl" not in transient and "leak_" not in transient
    assert "XqA2_1 " in charge and "Xt" not in charge and "Vin_" not in charge and "Xl" not in charge
    assert "print leak_7" in leakage and "tran " not in leakage and "meas " not in leakage and "tran " in transient
    # the charge session runs the slew of the pin capacitance alone
    runs = [len(re.findall(r"^tran ", text, re.MULTILINE)) for text in (charge, transient)]
    assert runs == [1, len(cell.slews)]
    # the leakage comes from the operating point of the whole plan, as it did in one session
    cut = whole.index(".control")
    assert leakage[:cut] == whole[:cut]
    kept = [line for line in whole[:cut].splitlines() if not re.match(r"(Vs_l|Xl|Vs_q|Xq|Vq_|C\w+_q)", line)]
    assert transient[:transient.index(".control")] == "\n".join(kept) + "\n"


@pytest.mark.parametrize("part", ["transient", "reversed", "charge"])
def test_session_saves_what_its_measurements_read(part):
    text = ch.deck(pair_cell(), TT, PAIR, "models.lib", part)
    saved = next(line for line in text.splitlines() if line.startswith("save ")).split()[1:]
    read = re.findall(r"\b[vi]\(\w+\)", text[text.index("\nop\n"):])
    assert read and sorted(set(read)) == sorted(saved)
    assert "save " not in ch.deck(pair_cell(), TT, PAIR, "models.lib", "leakage")


def test_cell_without_transients_runs_one_session(tmp_path):
    path = netlist(tmp_path, ".subckt conb_1 HI LO VGND VNB VPB VPWR\n.ends\n", "conb_1.spice")
    cell = ch.make_cell("conb_1", {"inputs": [], "outputs": ["HI", "LO"], "functions": {"HI": "1", "LO": "0"}}, path)
    assert ch.sessions(cell) == [("whole", "conb_1.sp", "ngspice.log")]


def test_leakage_session_without_its_values_fails(tmp_path, monkeypatch):
    # the stub answers the transient session alone, as an ngspice that stopped before the leakage would
    stub = tmp_path / "bin"
    stub.mkdir()
    names = [name for name in ch.expected(diode_cell(tmp_path)) if not name.startswith("leak_")]
    echo = "; ".join(f"echo '{name} = 1e-15'" for name in names)
    (stub / "ngspice").write_text(f"#!/bin/sh\ncase $2 in *_leakage.sp) exit 0;; esac\n{echo}\nexit 0\n")
    (stub / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{stub}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(ch.CharacterizeError, match="leakage.log\\): 2 measurements missing: leak_0, leak_1$"):
        ch.simulate(diode_cell(tmp_path), TT, tmp_path / "diode_2.spice", tmp_path / "models", tmp_path / "run")


def test_input_of_two_gates_takes_the_states_of_both():
    entry = {"inputs": ["A", "B"], "outputs": ["Y1", "Y2"], "functions": {"Y1": "!A", "Y2": "!(A&B)"},
             "loads_pf": PAIR_ENTRY["loads_pf"]}
    path = ROOT / "tests" / "cases" / "multi_shared_1.cdl"
    cell = ch.make_cell("multi_shared_1", entry, path)
    assert cell.shared("A") == ["A", "B"] and cell.shared("B") == ["A", "B"]
    assert [(arc.pin, arc.output, arc.state) for arc in cell.arcs()] == [
        ("A", "Y1", {}), ("A", "Y2", {"B": 1}), ("B", "Y2", {"A": 1})]
    assert [(pin, state) for pin, _, state, _ in ch.plan(cell)[1]] == [
        ("A", {"B": 0}), ("A", {"B": 1}), ("B", {"A": 0}), ("B", {"A": 1})]


def test_pass_cell_keeps_its_complements_with_a_second_gate(tmp_path):
    # a and an feed y alone, c feeds z alone; the complement follows a through every state
    entry = {"inputs": ["a", "an", "c"], "outputs": ["y", "z"], "functions": {"y": "a&!an", "z": "!c"},
             "pairs": {"an": "a"}, "loads_pf": PAIR_ENTRY["loads_pf"]}
    path = netlist(tmp_path, ".subckt two_1 a an c y z VGND VNB VPB VPWR\n.ends\n", "two_1.spice")
    cell = ch.make_cell("two_1", entry, path)
    assert [(arc.pin, arc.output, arc.state, arc.idle) for arc in cell.arcs()] == [
        ("a", "y", {}, {"c": 0}), ("c", "z", {}, {"a": 0})]
    text = ch.deck(cell, TT, path, "models.lib")
    assert "Xt1_0 lo hi in_1 y_t1_0 z_t1_0 0 0 s_t1_0 s_t1_0 two_1" in text
    assert "Xqan_0 qin_qan_0n qin_qan_0 lo y_qan_0 z_qan_0 0 0 s_qan_0 s_qan_0 two_1" in text


def pair_tables():
    return {key: [[0.01 * (row + 1) + 0.001 * column for column in range(7)] for row in range(7)]
            for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}


def test_liberty_conditions_name_the_gate_inputs_alone():
    cell = pair_cell()
    figures = {"leakage": [(logic.condition(state), 1.0 + number) for number, state in
                           enumerate(logic.states(cell.free))],
               "capacitance": {pin: (0.002, 0.002) for pin in cell.inputs},
               "tables": {arc.index: pair_tables() for arc in cell.arcs()}}
    group = libfile.cell_group(cell, figures, 7.5072)
    pins = {str(pin.args[0]): pin for pin in group.get_groups("pin")}
    first = [(str(item["related_pin"]), item.get("when")) for item in pins["Y1"].get_groups("timing")]
    second = [(str(item["related_pin"]), str(item["when"])) for item in pins["Y2"].get_groups("timing")]
    assert first == [('"A1"', None)]
    assert second == [('"A2"', '"B2"'), ('"B2"', '"A2"')]
    assert len(group.get_groups("leakage_power")) == 8
    assert str(group.get_groups("leakage_power")[5]["when"]) == '"A1&!A2&B2"'
    assert float(group["cell_leakage_power"]) == 4.5


@pytest.mark.parametrize("first, second", [(2e-15, 3e-15), (3e-15, 2e-15)])
def test_pin_capacitance_of_a_gate_input_is_the_larger_state(first, second):
    cell = pair_cell()
    values = {}
    for pin, _, state, number in ch.plan(cell)[1]:
        charge = {0: first, 1: second}[number] * 1.8
        values[f"qr_q{pin}_{number}".lower()] = -charge
        values[f"qf_q{pin}_{number}".lower()] = charge
    found = ch.capacitances(cell, TT, values)
    assert found["A2"] == pytest.approx((3e-3, 3e-3))
    assert found["A1"] == pytest.approx((first * 1e12, first * 1e12))


def test_leakage_subtracted_from_an_arc_is_that_of_the_whole_state():
    # the inverter's arc holds A2 and B2 low, so its energy loses the leakage of states !A1&!A2&!B2 and A1&!A2&!B2
    cell = pair_cell()
    cell.slews = (0.0531329,)
    values = {f"leak_{number}": (number + 1) * 1e-9 for number in range(8)}
    for arc, column, load in ch.plan(cell)[0]:
        for number, _, _, out_edge, _ in ch.measured_edges(arc):
            name = f"0_{arc.index}_{column}_{number}"
            values |= {f"d{name}": 1e-11, f"s{name}": 1e-11, f"e{name}": 0.0,
                       f"v{name}": 1.8 if out_edge == "rise" else 0.0}
    tables = ch.tables(cell, TT, values)
    middle = ch.window_ns(0.0531329) * 1e-9
    # rising A1 ends in A1&!A2&!B2 (state 4), falling A1 in state 0
    assert tables[0]["fall_power"][0][0] == pytest.approx(-(5e-9 * 1.8 * middle + 0.5 * 0.0005e-12 * 1.8 ** 2) * 1e12)
    assert tables[0]["rise_power"][0][0] == pytest.approx(-(1e-9 * 1.8 * middle + 0.5 * 0.0005e-12 * 1.8 ** 2) * 1e12)


def history_values(cell, delays, slews):
    """Values of a one-slew plan whose numbered edges take the given delays and slews in s, every rail reached."""
    values = {f"leak_{number}": 0.0 for number, _ in enumerate(ch.plan(cell)[2])}
    for arc, column, _ in ch.plan(cell)[0]:
        for number, kind, _, out_edge, _ in ch.measured_edges(arc):
            name = f"0_{arc.index}_{column}_{number}"
            values |= {f"d{name}": delays[number], f"s{name}": slews[number],
                       f"v{name}": 1.8 if out_edge == "rise" else 0.0}
            if kind == "t":
                values |= {f"e{name}": -1e-15 * (number + 1), f"w{name}": 0.0}
    return values


@pytest.mark.parametrize("rest, after", [(10e-12, 13e-12), (13e-12, 10e-12)])
def test_each_table_holds_the_slower_history(rest, after):
    # the inverter falls on edges 0 (from rest) and 3 (6 ns after a fall) and rises on edges 1 and 2
    cell = pair_cell()
    cell.slews = (0.0531329,)
    inverter = next(arc for arc in cell.arcs() if arc.output == "Y1")
    assert [(number, out_edge, history) for number, _, _, out_edge, history in ch.measured_edges(inverter)] == [
        (0, "fall", "rest"), (1, "rise", "after"), (2, "rise", "rest"), (3, "fall", "after")]
    delays = {0: rest, 3: after, 1: 2 * after, 2: 2 * rest}
    # the slews are slower the other way round, so that each figure is picked on its own
    slews = {0: after, 3: rest, 1: 2 * rest, 2: 2 * after}
    tables = ch.tables(cell, TT, history_values(cell, delays, slews))[inverter.index]
    slower = max(rest, after) * 1e9
    assert tables["cell_fall"][0][0] == pytest.approx(slower)
    assert tables["fall_transition"][0][0] == pytest.approx(slower)
    assert tables["cell_rise"][0][0] == pytest.approx(2 * slower)
    assert tables["rise_transition"][0][0] == pytest.approx(2 * slower)
    # energy comes from the plain instance alone, edge 0 falling and edge 1 rising
    assert tables["fall_power"][0][0] == pytest.approx(1e-15 * 1.8 * 1e12 - 0.5 * 0.0005 * 1.8 ** 2)
    assert tables["rise_power"][0][0] == pytest.approx(2e-15 * 1.8 * 1e12 - 0.5 * 0.0005 * 1.8 ** 2)


def test_reversed_session_starts_each_pin_high(tmp_path):
    cell = ch.make_cell("xor2tg_1", XOR_ENTRY, netlist(tmp_path))
    cell.slews = (0.0531329,)
    plain = ch.deck(cell, TT, tmp_path / "xor2tg_1.spice", "models.lib", "transient")
    flipped = ch.deck(cell, TT, tmp_path / "xor2tg_1.spice", "models.lib", "reversed")
    arc = next(arc for arc in cell.arcs() if arc.pin == "a" and arc.state == {"b": 0})
    assert f"Xt{arc.index}_0 in_{arc.index} in_{arc.index}n lo hi y_t{arc.index}_0" in plain
    assert f"Xr{arc.index}_0 in_{arc.index}n in_{arc.index} lo hi y_r{arc.index}_0" in flipped
    assert "Xr" not in plain and "Xt" not in flipped and "Xq" not in flipped and "meas tran qr_" not in flipped
    # the pin falls first in the reversed instance, and its rise comes 6 ns later
    assert (f"meas tran d0_{arc.index}_0_2 trig v(in_{arc.index}n) val=0.9 fall=1 "
            f"targ v(y_r{arc.index}_0) val=0.9 fall=1") in flipped
    assert (f"meas tran d0_{arc.index}_0_3 trig v(in_{arc.index}n) val=0.9 rise=1 "
            f"targ v(y_r{arc.index}_0) val=0.9 rise=1") in flipped
    assert f"meas tran e0_{arc.index}_0_2" not in flipped and f"meas tran e0_{arc.index}_0_1" in plain


# Inputs without arcs

DIODE_PORTS = ".subckt diode_2 DIODE VGND VNB VPB VPWR\n.ends diode_2\n"
DIODE_ENTRY = {"inputs": ["DIODE"], "outputs": []}


def diode_cell(tmp_path):
    return ch.make_cell("diode_2", DIODE_ENTRY, netlist(tmp_path, DIODE_PORTS, "diode_2.spice"))


def test_input_without_arc_needs_no_load_index(tmp_path):
    cell = diode_cell(tmp_path)
    assert cell.arcs() == [] and cell.loads == []


def test_outputs_without_arcs_still_need_the_load_index(tmp_path):
    # The pin charge runs load each output with the smallest load of the index
    entry = {"inputs": ["A"], "outputs": ["Y"], "functions": {"Y": "1"}}
    path = netlist(tmp_path, ".subckt tie_1 A Y VGND VNB VPB VPWR\n.ends tie_1\n", "tie_1.spice")
    with pytest.raises(ch.CharacterizeError, match="tie_1 needs seven loads_pf, not 0"):
        ch.make_cell("tie_1", entry, path)


def test_input_without_arc_gets_one_charge_run(tmp_path):
    cell = diode_cell(tmp_path)
    text = ch.deck(cell, TT, tmp_path / "diode_2.spice", tmp_path / "models")
    slew = ch.SLEWS_NS[ch.CAP_SLEW]
    assert [line for line in text.splitlines() if line.startswith("tran ")] == \
        [f"tran {slew / 20:.6g}n {2 * ch.window_ns(slew):.6g}n"]
    assert "meas tran qr_qDIODE_0 integ i(vq_qDIODE_0)" in text and "meas tran qf_qDIODE_0" in text
    assert "meas tran d" not in text
    assert ch.expected(cell) == ["leak_0", "leak_1", "qr_qdiode_0", "qf_qdiode_0"]


def test_input_without_arc_gets_its_capacitance(tmp_path, monkeypatch):
    cell = diode_cell(tmp_path)
    values = {"leak_0": 0.0, "leak_1": 0.0, "qr_qdiode_0": -2.1e-15, "qf_qdiode_0": 1.8e-15}
    monkeypatch.setattr(ch, "simulate", lambda *args: values)
    figures = ch.characterize(cell, TT, tmp_path / "diode_2.spice", tmp_path / "models", tmp_path)
    assert "tables" not in figures
    assert figures["capacitance"]["DIODE"] == pytest.approx((2.1e-15 / 1.8 * 1e12, 1e-3))
    assert figures["leakage"] == [("!DIODE", 0.0), ("DIODE", 0.0)]


def test_input_without_arc_and_without_its_charge_fails(tmp_path, monkeypatch):
    stub = tmp_path / "bin"
    stub.mkdir()
    (stub / "ngspice").write_text("#!/bin/sh\necho 'leak_0 = 0'; echo 'leak_1 = 0'; exit 0\n")
    (stub / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{stub}{os.pathsep}{os.environ['PATH']}")
    cell = diode_cell(tmp_path)
    with pytest.raises(ch.CharacterizeError, match="2 measurements missing: qr_qdiode_0, qf_qdiode_0"):
        ch.simulate(cell, TT, tmp_path / "diode_2.spice", tmp_path / "models", tmp_path / "run")


def test_liberty_writes_an_input_without_arc(tmp_path):
    cell = diode_cell(tmp_path)
    figures = {"leakage": [("!DIODE", 0.0), ("DIODE", 0.0)], "capacitance": {"DIODE": (0.00116, 0.00117)}}
    (tmp_path / "diode_2.lef").write_text("MACRO diode_2\n  SIZE 0.920 BY 4.080 ;\nEND diode_2\n")
    path = libfile.write(tmp_path / "lib" / "ovrail_tt.lib", TT, {"diode_2": cell}, {"diode_2": figures},
                         tmp_path, {})
    group = parse_liberty(path.read_text()).get_groups("cell")[0]
    assert float(group["area"]) == pytest.approx(3.7536)
    pins = group.get_groups("pin")
    assert [str(pin.args[0]) for pin in pins] == ["DIODE"]
    assert pins[0]["direction"] == "input"
    assert float(pins[0]["capacitance"]) == 0.00117 and float(pins[0]["rise_capacitance"]) == 0.00116
    assert not pins[0].get_groups("timing") and not pins[0].get_groups("internal_power")
    assert [str(item["when"]) for item in group.get_groups("leakage_power")] == ['"!DIODE"', '"DIODE"']


# Liberty

def test_liberty_carries_both_polarities(tmp_path):
    cell = ch.make_cell("xor2tg_1", XOR_ENTRY, netlist(tmp_path))
    tables = {key: [[0.01 * (row + 1) + 0.001 * column for column in range(7)] for row in range(7)]
              for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power",
                          "fall_power")}
    figures = {"leakage": [("!a&!b", 1.0), ("!a&b", 2.0), ("a&!b", 2.0), ("a&b", 1.0)],
               "capacitance": {pin: (0.002, 0.002) for pin in cell.inputs},
               "tables": {arc.index: tables for arc in cell.arcs()}}
    group = libfile.cell_group(cell, figures, 7.5072)
    text = str(group)
    assert text.count("timing ()") == 8
    assert 'related_pin : "an";' in text and 'when : "!b";' in text
    pin = next(item for item in group.groups if item.group_name == "pin" and item.args == ["y"])
    senses = {(str(timing["related_pin"]), str(timing["when"])): timing["timing_sense"]
              for timing in pin.groups if timing.group_name == "timing"}
    assert senses[('"a"', '"!b"')] == "positive_unate"
    assert senses[('"an"', '"!b"')] == "negative_unate"
    assert senses[('"bn"', '"a"')] == "positive_unate"


def test_missing_lef_fails(tmp_path):
    with pytest.raises(libfile.LibertyError, match="does not exist"):
        libfile.lef_area(tmp_path / "inv_1.lef")


def test_garbled_lef_size_fails(tmp_path):
    lef = tmp_path / "inv_1.lef"
    lef.write_text("MACRO inv_1\n  SIZE 1.38 BY ;\nEND inv_1\n")
    with pytest.raises(libfile.LibertyError, match="cannot read the SIZE"):
        libfile.lef_area(lef)


def test_command_line_names_the_problem(tmp_path, root):
    env = dict(os.environ, PYTHONPATH=str(root / "src"))
    run = subprocess.run([sys.executable, "-m", "ovrail.characterize", "inv_1", "--extracted", str(tmp_path),
                          "--list", str(root / "cells" / "cells.toml"),
                          "--corner-file", str(root / "signoff" / "ovrail.limits.toml")],
                         cwd=tmp_path, env=env, capture_output=True, text=True)
    assert run.returncode == 1
    assert "Traceback" not in run.stderr
    assert run.stderr.startswith("characterize: ") and "inv_1.spice does not exist" in run.stderr


# Libraries of their own

PN_PORTS = ".subckt xor2pn_1 a an b bn y VGND VNB VPB VPWR\n.ends xor2pn_1\n"
PN_ENTRY = XOR_ENTRY | {"library": "pn", "thresholds": {"input": 0.3, "output": 0.3, "slew": [0.1, 0.45]},
                        "high_level": 0.5}
SS = ch.Corner("ss", "ss", 1.8, 27)


def pn_cell(tmp_path, entry=None, **changes):
    return ch.make_cell("xor2pn_1", (entry or PN_ENTRY) | changes, netlist(tmp_path, PN_PORTS, "xor2pn_1.spice"))


def test_cell_of_the_main_library_keeps_the_rails_thresholds(tmp_path):
    cell = ch.make_cell("xor2tg_1", XOR_ENTRY, netlist(tmp_path))
    assert cell.library == "" and cell.thresholds == ch.FULL_SWING and cell.thresholds.high_level is None
    assert str(ch.library_path("build/lib", "ss")) == "build/lib/ovrail_ss.lib"


def test_own_library_reads_its_thresholds(tmp_path):
    cell = pn_cell(tmp_path)
    assert cell.library == "pn"
    assert cell.thresholds == ch.Thresholds(0.3, 0.3, 0.1, 0.45, 0.5)
    assert cell.thresholds.span == pytest.approx(0.35)
    assert str(ch.library_path("build/lib", "ss", "pn")) == "build/lib/ovrail_pn_ss.lib"


@pytest.mark.parametrize("changes, message", [
    ({"thresholds": {"input": 0.3, "output": 0.1001, "slew": [0.1, 0.45]}}, None),
    ({"thresholds": {"input": 0.3, "output": 0.1, "slew": [0.1, 0.45]}}, "must lie between the slew thresholds"),
    ({"thresholds": {"input": 0.3, "output": 0.4499, "slew": [0.1, 0.45]}}, None),
    ({"thresholds": {"input": 0.3, "output": 0.45, "slew": [0.1, 0.45]}}, "must lie between the slew thresholds"),
    ({"high_level": 0.4501}, None),
    ({"high_level": 0.45}, "must lie above the upper slew threshold"),
    ({"high_level": 1.0}, None),
    ({"high_level": 1.0001}, "not above 1"),
    ({"thresholds": {"input": 0.0001, "output": 0.3, "slew": [0.1, 0.45]}}, None),
    ({"thresholds": {"input": 0.0, "output": 0.3, "slew": [0.1, 0.45]}}, "between 0 and 1"),
    ({"thresholds": {"input": 1.0, "output": 0.3, "slew": [0.1, 0.45]}}, "between 0 and 1"),
])
def test_thresholds_just_past_their_limits_fail(tmp_path, changes, message):
    if message is None:
        pn_cell(tmp_path, **changes)
    else:
        with pytest.raises(ch.CharacterizeError, match=message):
            pn_cell(tmp_path, **changes)


@pytest.mark.parametrize("changes, message", [
    ({"library": "Pn"}, "must be a lower-case word"),
    ({"library": 3}, "must be a lower-case word"),
    ({"thresholds": "low"}, "must be a table"),
    ({"thresholds": {"input": 0.3, "middle": 0.3}}, "not middle"),
    ({"thresholds": {"input": 0.3, "output": 0.3, "slew": [0.1]}}, "must be shares of the supply"),
    ({"thresholds": {"input": "thirty", "output": 0.3, "slew": [0.1, 0.45]}}, "must be shares of the supply"),
    ({"high_level": "half"}, "must be shares of the supply"),
])
def test_garbled_library_keys_fail(tmp_path, changes, message):
    with pytest.raises(ch.CharacterizeError, match=message):
        pn_cell(tmp_path, **changes)


def test_own_library_without_a_high_level_fails(tmp_path):
    entry = {key: value for key, value in PN_ENTRY.items() if key != "high_level"}
    with pytest.raises(ch.CharacterizeError, match="needs high_level"):
        pn_cell(tmp_path, entry)


@pytest.mark.parametrize("changes", [{"high_level": 0.5}, {"thresholds": {"output": 0.3}}])
def test_main_library_cell_cannot_loosen_its_rails(tmp_path, changes):
    # a high level or thresholds of its own would judge a full-swing cell against less than its rails
    with pytest.raises(ch.CharacterizeError, match="need a library of the cell's own"):
        ch.make_cell("xor2tg_1", XOR_ENTRY | changes, netlist(tmp_path))


def rise_and_fall(cell, rise, fall=0.0):
    """End-of-window levels with every rising output at rise and every falling one at fall."""
    values = {}
    for row, _ in enumerate(cell.slews):
        for arc in cell.arcs():
            for column, _ in enumerate(cell.loads):
                for number, _, _, out_edge, _ in ch.measured_edges(arc):
                    values[f"v{row}_{arc.index}_{column}_{number}"] = rise if out_edge == "rise" else fall
    return values


@pytest.mark.parametrize("level, fails", [
    (0.9, False), (math.nextafter(0.9, 0.0), True), (1.835, False), (1.837, True)])
def test_pn_rise_is_judged_against_its_high_level(tmp_path, level, fails):
    cell = pn_cell(tmp_path)
    values = rise_and_fall(cell, level)
    print(f"xor2pn_1: rise ends at {level!r} V against a high level of {0.5 * 1.8!r} V")
    if fails:
        with pytest.raises(ch.CharacterizeError, match="outside its high level of 0.900 V"):
            ch.settle_check(cell, TT, values)
    else:
        ch.settle_check(cell, TT, values)


@pytest.mark.parametrize("fall, fails", [(0.0359, False), (0.0361, True)])
def test_pn_fall_is_still_judged_against_its_rail(tmp_path, fall, fails):
    cell = pn_cell(tmp_path)
    values = rise_and_fall(cell, 1.1, fall)
    if fails:
        with pytest.raises(ch.CharacterizeError, match="fall window"):
            ch.settle_check(cell, TT, values)
    else:
        ch.settle_check(cell, TT, values)


def test_full_swing_rise_at_a_pn_level_fails(tmp_path):
    cell = ch.make_cell("xor2tg_1", XOR_ENTRY, netlist(tmp_path))
    with pytest.raises(ch.CharacterizeError, match="rise window"):
        ch.settle_check(cell, TT, rise_and_fall(cell, 1.1))


@pytest.mark.parametrize("first, second", [(1.0, 1.1), (1.1, 1.0)])
def test_rise_level_is_the_lowest_on_the_heaviest_load(tmp_path, first, second):
    cell = pn_cell(tmp_path)
    cell.slews = (0.01, 0.05)
    values = rise_and_fall(cell, 1.2)
    heaviest = len(cell.loads) - 1
    rising = [(arc.index, number) for arc in cell.arcs() for number, _, _, out_edge, _ in ch.measured_edges(arc)
              if out_edge == "rise"]
    values[f"v0_{rising[0][0]}_{heaviest}_{rising[0][1]}"] = first
    values[f"v1_{rising[-1][0]}_{heaviest}_{rising[-1][1]}"] = second
    # a lighter load below both is not the heaviest
    values[f"v0_{rising[0][0]}_{heaviest - 1}_{rising[0][1]}"] = 0.95
    assert ch.rise_levels(cell, TT, values) == {"y": (cell.loads[-1], 1.0)}


def edge_crossings(text, share, vdd=1.8):
    """Times in ns at which a PULSE source crosses a share of the supply on its first and second edges."""
    words = [float(word.rstrip("n")) for word in text.split()]
    first, second, delay, rise, fall, width = words[:6]
    level = share * vdd
    ramp = lambda start, edge, source, target: start + edge * (level - source) / (target - source)  # noqa: E731
    return (ramp(delay, rise, first, second), ramp(delay + rise + width, fall, second, first))


def test_main_library_pulses_are_unchanged():
    assert ch.pulse(0.0531329, 1.8) == "0 1.8 0.1n 0.0885548n 0.0885548n 6n 24.7542n"
    assert ch.pulse(0.0531329, 1.8, True) == "1.8 0 0.1n 0.0885548n 0.0885548n 6n 24.7542n"
    assert ch.window_ns(0.0531329) == pytest.approx(6.188554833333333)


@pytest.mark.parametrize("slew", ch.SLEWS_NS)
def test_pair_crosses_the_input_threshold_at_once(tmp_path, slew):
    # the sign-off drives a pair so that both cross the input threshold together
    cell = pn_cell(tmp_path)
    primary = edge_crossings(ch.cell_pulse(cell, slew, 1.8), 0.3)
    complement = edge_crossings(ch.cell_pulse(cell, slew, 1.8, True), 0.3)
    # the deck writes six digits, which leaves some fs
    assert primary == pytest.approx(complement, abs=1e-5)
    # the later input of a pair ends SETTLE_NS before its window closes
    window = ch.cell_window(cell, slew)
    ramp = ch.ramp_ns(slew, 0.35)
    assert primary[0] - 0.3 * ramp + ramp == pytest.approx(window - ch.SETTLE_NS, abs=1e-5)
    print(f"xor2pn_1 at {slew} ns: pair crosses 30 % at {primary[0]:.4f} and {primary[1]:.4f} ns")


def test_pn_deck_measures_at_its_own_thresholds(tmp_path):
    cell = pn_cell(tmp_path)
    text = ch.deck(cell, TT, tmp_path / "xor2pn_1.spice", "models.lib")
    assert "meas tran d0_0_0_0 trig v(in_0) val=0.54 rise=1 targ v(y_t0_0) val=0.54 rise=1" in text
    assert "meas tran s0_0_0_0 trig v(y_t0_0) val=0.18 rise=1 targ v(y_t0_0) val=0.81 rise=1" in text
    assert "meas tran s0_0_0_1 trig v(y_t0_0) val=0.81 fall=1 targ v(y_t0_0) val=0.18 fall=1" in text
    assert "val=0.9 " not in text and "val=0.36 " not in text


def test_main_library_deck_keeps_the_rails_thresholds(tmp_path):
    cell = ch.make_cell("xor2tg_1", XOR_ENTRY, netlist(tmp_path))
    text = ch.deck(cell, TT, tmp_path / "xor2tg_1.spice", "models.lib")
    assert "meas tran d0_0_0_0 trig v(in_0) val=0.9 rise=1 targ v(y_t0_0) val=0.9 rise=1" in text
    assert "meas tran s0_0_0_0 trig v(y_t0_0) val=0.36 rise=1 targ v(y_t0_0) val=1.44 rise=1" in text


def test_cells_of_one_library_share_its_thresholds(tmp_path):
    tg = ch.make_cell("xor2tg_1", XOR_ENTRY, netlist(tmp_path))
    pn = pn_cell(tmp_path)
    assert ch.libraries({"xor2tg_1": tg, "xor2pn_1": pn}) == {"": ["xor2tg_1"], "pn": ["xor2pn_1"]}
    other = pn_cell(tmp_path, thresholds={"input": 0.25, "output": 0.25, "slew": [0.1, 0.45]})
    with pytest.raises(ch.CharacterizeError, match="share the library pn but not its thresholds"):
        ch.libraries({"xor2pn_1": pn, "xor2pn_2": other})


def pn_figures(cell, levels=True):
    figures = {"leakage": [(logic.condition(state), 0.0) for state in logic.states(cell.free)],
               "capacitance": {pin: (0.002, 0.003) for pin in cell.inputs},
               "tables": {arc.index: pair_tables() for arc in cell.arcs()}}
    if levels:
        figures["rise_levels"] = {"y": (cell.loads[-1], 0.996)}
    return figures


def write_pn(tmp_path, cell, levels):
    (tmp_path / "xor2pn_1.lef").write_text("MACRO xor2pn_1\n  SIZE 1.380 BY 4.080 ;\nEND xor2pn_1\n")
    return libfile.write(tmp_path / "lib" / "ovrail_pn_ss.lib", SS, {"xor2pn_1": cell},
                         {"xor2pn_1": pn_figures(cell)}, tmp_path, {}, "pn", levels)


def test_own_library_states_its_thresholds_and_levels(tmp_path):
    cell = pn_cell(tmp_path)
    levels = {"tt": {"xor2pn_1": {"y": (0.05, 1.04)}}, "ss": {"xor2pn_1": {"y": (0.05, 0.996)}}}
    path = write_pn(tmp_path, cell, levels)
    text = path.read_text()
    library = parse_liberty(text)
    assert str(library.args[0]) == "ovrail_pn_ss"
    for key, value in (("input_threshold_pct", 30.0), ("output_threshold_pct", 30.0),
                       ("slew_lower_threshold_pct", 10.0), ("slew_upper_threshold_pct", 45.0)):
        assert float(library[f"{key}_rise"]) == value and float(library[f"{key}_fall"]) == value
    note = text[:text.index("*/")]
    print(note)
    assert note.startswith("/* ovrail_pn_ss at ss: generated by ovrail.characterize")
    assert "Inputs are taken at 30 % and outputs at 30 % of the supply, and slews between 10 % and 45 %" in note
    assert "50 % of the supply or more by the end of its window" in note
    assert "xor2pn_1 y 1.040 V at tt, xor2pn_1 y 0.996 V at ss" in note and "(0.05 pF)" in note


def test_own_library_without_its_levels_fails(tmp_path):
    with pytest.raises(libfile.LibertyError, match="no rise level was measured for xor2pn_1"):
        write_pn(tmp_path, pn_cell(tmp_path), {})


def test_main_library_header_keeps_the_rails(tmp_path):
    cell = ch.make_cell("xor2tg_1", XOR_ENTRY, netlist(tmp_path))
    (tmp_path / "xor2tg_1.lef").write_text("MACRO xor2tg_1\n  SIZE 1.840 BY 4.080 ;\nEND xor2tg_1\n")
    path = libfile.write(tmp_path / "ovrail_tt.lib", TT, {"xor2tg_1": cell}, {"xor2tg_1": pn_figures(cell, False)},
                         tmp_path, {})
    text = path.read_text()
    assert text.startswith("/* ovrail at tt: generated by ovrail.characterize from the netlists that signoff "
                           "extract writes; do not edit. Pin capacitance is charge over swing")
    library = parse_liberty(text)
    assert str(library.args[0]) == "ovrail_tt"
    assert float(library["output_threshold_pct_rise"]) == 50.0
    assert float(library["slew_upper_threshold_pct_fall"]) == 80.0


def test_one_file_of_two_thresholds_fails(tmp_path):
    tg = ch.make_cell("xor2tg_1", XOR_ENTRY, netlist(tmp_path))
    with pytest.raises(libfile.LibertyError, match="differ in their thresholds"):
        libfile.write(tmp_path / "mixed.lib", TT, {"xor2tg_1": tg, "xor2pn_1": pn_cell(tmp_path)}, {}, tmp_path, {})


def test_command_writes_each_library_on_its_own(tmp_path, root, monkeypatch):
    kit = tmp_path / "kit"
    models = kit.joinpath(*ch.MODELS.parts)
    models.parent.mkdir(parents=True)
    models.write_text("")
    monkeypatch.setenv("PDK_ROOT", str(kit))
    (tmp_path / "cells.toml").write_text(
        "[xor2tg_1]\ngenerator = \"gdstk\"\ninputs = [\"a\", \"an\", \"b\", \"bn\"]\noutputs = [\"y\"]\n"
        "functions = { y = \"(a&!b) | (!a&b)\" }\npairs = { an = \"a\", bn = \"b\" }\n"
        "loads_pf = [0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05]\n\n"
        "[xor2pn_1]\ngenerator = \"gdstk\"\ninputs = [\"a\", \"an\", \"b\", \"bn\"]\noutputs = [\"y\"]\n"
        "functions = { y = \"(a&!b) | (!a&b)\" }\npairs = { an = \"a\", bn = \"b\" }\n"
        "loads_pf = [0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05]\nlibrary = \"pn\"\n"
        "thresholds = { input = 0.3, output = 0.3, slew = [0.1, 0.45] }\nhigh_level = 0.5\n")
    for name in ("xor2tg_1", "xor2pn_1"):
        netlist(tmp_path, f".subckt {name} a an b bn y VGND VNB VPB VPWR\n.ends {name}\n", f"{name}.spice")
        (tmp_path / f"{name}.lef").write_text(f"MACRO {name}\n  SIZE 1.840 BY 4.080 ;\nEND {name}\n")

    # stand in for the sessions with figures of the right shape
    monkeypatch.setattr(ch, "run_session", lambda *args: {})
    monkeypatch.setattr(ch, "gathered", lambda *args: {})
    monkeypatch.setattr(ch, "figures_of", lambda cell, *args: pn_figures(cell, cell.library == "pn"))
    ch.main(["--list", str(tmp_path / "cells.toml"), "--extracted", str(tmp_path), "--lef", str(tmp_path),
             "--corner-file", str(root / "signoff" / "ovrail.limits.toml"), "--out", str(tmp_path / "lib"),
             "--runs", str(tmp_path / "runs"), "--jobs", "1"])
    written = sorted(path.name for path in (tmp_path / "lib").iterdir())
    assert written == ["ovrail_pn_ss.lib", "ovrail_pn_tt.lib", "ovrail_ss.lib", "ovrail_tt.lib"]
    for corner in ("tt", "ss"):
        main = parse_liberty((tmp_path / "lib" / f"ovrail_{corner}.lib").read_text())
        own = parse_liberty((tmp_path / "lib" / f"ovrail_pn_{corner}.lib").read_text())
        assert [str(cell.args[0]) for cell in main.get_groups("cell")] == ["xor2tg_1"]
        assert [str(cell.args[0]) for cell in own.get_groups("cell")] == ["xor2pn_1"]
        assert float(own["output_threshold_pct_rise"]) == 30.0 and float(main["output_threshold_pct_rise"]) == 50.0


# Files that are not UTF-8

CASES = ROOT / "tests" / "cases"


def test_corner_file_that_is_not_utf8_fails():
    path = CASES / "utf8_corners.toml"
    with pytest.raises(ch.CharacterizeError, match=f"^{path}: is not UTF-8 text \\(byte 0xff at offset 41\\)$"):
        ch.load_corners(path)


def test_netlist_that_is_not_utf8_fails():
    path = CASES / "utf8_xor2tg_1.spice"
    with pytest.raises(ch.CharacterizeError, match=f"^{path}: is not UTF-8 text \\(byte 0xff at offset 51\\)$"):
        ch.make_cell("xor2tg_1", XOR_ENTRY, path)


def test_lef_that_is_not_utf8_fails():
    path = CASES / "utf8_inv_1.lef"
    with pytest.raises(libfile.LibertyError, match=f"^{path}: is not UTF-8 text \\(byte 0xff at offset 37\\)$"):
        libfile.lef_area(path)


def test_ngspice_log_that_is_not_utf8_fails(tmp_path, monkeypatch):
    stub = tmp_path / "bin"
    stub.mkdir()
    (stub / "ngspice").write_text(f"#!/bin/sh\ncat {CASES / 'utf8_ngspice_log.txt'}\n")
    (stub / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{stub}{os.pathsep}{os.environ['PATH']}")
    cell = ch.make_cell("xor2tg_1", XOR_ENTRY, netlist(tmp_path))
    log = tmp_path / "run" / "ngspice.log"
    with pytest.raises(ch.CharacterizeError, match=f"^{log}: is not UTF-8 text \\(byte 0xff at offset 28\\)$"):
        ch.simulate(cell, TT, tmp_path / "xor2tg_1.spice", tmp_path / "models", tmp_path / "run")
    assert log.read_bytes() == (CASES / "utf8_ngspice_log.txt").read_bytes()


def test_session_log_reads_carriage_returns_as_newlines(tmp_path):
    # ngspice ends each progress line with a bare carriage return
    log = text.write_log(b" Reference value :  1.4e-09\rleak_0 = 1e-12\r\nleak_1 = 2e-12\n", tmp_path / "ngspice.log",
                         ch.CharacterizeError)
    assert log == " Reference value :  1.4e-09\nleak_0 = 1e-12\nleak_1 = 2e-12\n"
    assert (tmp_path / "ngspice.log").read_bytes() == log.encode()
    assert ch.read_values(log, ["leak_0", "leak_1"], "case") == {"leak_0": 1e-12, "leak_1": 2e-12}


def test_command_line_names_a_corner_file_that_is_not_utf8(tmp_path, root):
    kit = tmp_path / "kit"
    models = kit.joinpath(*ch.MODELS.parts)
    models.parent.mkdir(parents=True)
    models.write_text("")
    corners = CASES / "utf8_corners.toml"
    env = dict(os.environ, PYTHONPATH=str(root / "src"), PDK_ROOT=str(kit))
    run = subprocess.run([sys.executable, "-m", "ovrail.characterize", "inv_1", "--corner-file", str(corners),
                          "--out", str(tmp_path / "lib")], cwd=tmp_path, env=env, capture_output=True, text=True)
    print(run.stderr)
    assert run.returncode == 1
    assert run.stderr.splitlines() == [f"characterize: {corners}: is not UTF-8 text (byte 0xff at offset 41)"]


# Cross-checks on ngspice

@pytest.fixture(scope="module")
def models():
    path = os.path.join(os.environ.get("PDK_ROOT", ""), ch.MODELS)
    if not os.path.isfile(path):
        pytest.skip("the kit's models are not here")
    return path


@pytest.fixture(scope="module")
def inverter(tmp_path_factory, models):
    """inv_1 from its schematic, the largest load index the kit's own."""
    folder = tmp_path_factory.mktemp("inv")
    schematic = (ROOT / "cells" / "inv_1.cdl").read_text()
    path = folder / "inv_1.spice"
    path.write_text(schematic)
    entry = INV_ENTRY | {"loads_pf": [0.0005, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.181284]}
    cell = ch.make_cell("inv_1", entry, path)
    cell.slews = (0.0531329,)
    values = ch.simulate(cell, TT, path, models, folder / "run")
    return cell, values


@needs_kit
def test_nor_starter_delays_match_the_published_figures(tmp_path, root, models):
    # the reference's bench: tt, 27 C, 1.8 V, 10 fF, 50 ps edges, which are 30 ps between 20 and 80 %
    fixture = (root / "tests" / "fixtures" / "published" / "nor2_1.sp").read_text()
    wrapper = (root / "tests" / "cases" / "nor2_cell.sp").read_text()
    path = netlist(tmp_path, fixture + wrapper, "nor2_cell.spice")
    entry = {"inputs": ["a", "b"], "outputs": ["y"], "functions": {"y": "!(a|b)"},
             "loads_pf": [0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05]}
    cell = ch.make_cell("nor2_cell", entry, path)
    cell.loads = [0.01]
    cell.slews = (0.03,)
    values = ch.simulate(cell, TT, path, models, tmp_path / "run")
    tables = ch.tables(cell, TT, values)
    measured = {}
    for arc in cell.arcs():
        measured[f"Rise delay, input {arc.pin}"] = tables[arc.index]["cell_rise"][0][0] * 1e3
        measured[f"Fall delay, input {arc.pin}"] = tables[arc.index]["cell_fall"][0][0] * 1e3
    with open(root / "tests" / "fixtures" / "published" / "figures.csv") as handle:
        published = {row["figure"]: float(row["published"]) for row in csv.DictReader(handle)
                     if row["netlist"] == "nor2_1" and "delay" in row["figure"]}
    assert sorted(published) == sorted(measured)
    for figure, value in published.items():
        print(f"nor2_1 {figure}: published {value} ps, measured {measured[figure]:.2f} ps")
        assert measured[figure] == pytest.approx(value, rel=0.01)


@needs_kit
def test_pin_capacitance_matches_a_hand_calculation(inverter):
    # oxide thickness and overlap capacitance as showmod prints them for the kit's tt models
    cell, values = inverter
    epsilon = 3.9 * 8.854e-12
    nfet = epsilon / 4.148e-9 * 0.65e-6 * 0.15e-6 + 2 * 2.449e-10 * 0.65e-6
    pfet = epsilon / 4.23e-9 * 1.0e-6 * 0.15e-6 + 2 * 5.249e-11 * 1.0e-6
    hand = (nfet + pfet) * 1e12
    rise, fall = ch.capacitances(cell, TT, values)["A"]
    print(f"inv_1 A: hand {hand * 1e3:.3f} fF, charge over swing {rise * 1e3:.3f} and {fall * 1e3:.3f} fF")
    assert rise == pytest.approx(hand, rel=0.2)
    assert fall == pytest.approx(hand, rel=0.2)


@needs_kit
def test_leakage_matches_the_settled_transient(inverter):
    # after the rising input edge A is high; its window's last 0.5 ns is settled
    cell, values = inverter
    leakage = dict((logic.condition(state), power) for state, power in ch.leakages(cell, TT, values))
    for condition, number in (("A", 0), ("!A", 1)):
        settled = -values[f"w0_0_0_{number}"] * 1.8 * 1e9
        print(f"inv_1 leakage {condition}: operating point {leakage[condition]:.4f} nW, "
              f"transient {settled:.4f} nW")
        assert settled == pytest.approx(leakage[condition], rel=0.05)
    assert leakage["A"] > 10 * leakage["!A"]


@needs_kit
def test_energy_matches_the_cv2_of_the_load(inverter):
    # over a whole cycle the supply gives the load C V2, plus a few per cent inside the cell
    cell, values = inverter
    load = cell.loads[-1] * 1e-12
    drawn = -(values["e0_0_6_0"] + values["e0_0_6_1"]) * 1.8
    print(f"inv_1 at {load * 1e15:.1f} fF: {drawn * 1e15:.1f} fJ drawn a cycle, C V2 {load * 1.8 ** 2 * 1e15:.1f} fJ")
    assert 1.0 < drawn / (load * 1.8 ** 2) < 1.05
    tables = ch.tables(cell, TT, values)[0]
    internal = tables["rise_power"][0][6] + tables["fall_power"][0][6]
    assert internal * 1e-12 == pytest.approx(drawn - load * 1.8 ** 2, abs=2e-17)


@needs_kit
def test_diode_capacitance_matches_its_depletion_charge(tmp_path, models):
    # junction values as showmod prints them for the kit's tt models, at the model's own 30 C, which
    # moves them by under 0.5 % at 27 C
    area, perimeter, swing = 0.546, 2.98, 1.8
    bottom = 1.35e-15 * area * 0.729 / (1 - 0.44) * ((1 + swing / 0.729) ** (1 - 0.44) - 1)
    side = 3.6001e-17 * perimeter * 0.2 / (1 - 0.0009) * ((1 + swing / 0.2) ** (1 - 0.0009) - 1)
    hand = (bottom + side) / swing * 1e12
    path = netlist(tmp_path, (ROOT / "cells" / "diode_2.cdl").read_text(), "diode_2.spice")
    cell = ch.make_cell("diode_2", DIODE_ENTRY, path)
    values = ch.simulate(cell, TT, path, models, tmp_path / "run")
    rise, fall = ch.capacitances(cell, TT, values)["DIODE"]
    print(f"diode_2 DIODE: depletion charge over swing {hand * 1e3:.4f} fF, measured {rise * 1e3:.4f} and "
          f"{fall * 1e3:.4f} fF")
    assert rise == pytest.approx(hand, rel=0.01)
    assert fall == pytest.approx(hand, rel=0.01)


@needs_kit
def test_inverter_beside_a_nand2_matches_inv_1_alone(tmp_path, inverter, models):
    # the NAND2 of the case stands still while the inverter switches, so the inverter's figures are inv_1's
    alone, alone_values = inverter
    cell = ch.make_cell("multi_pair_1", PAIR_ENTRY | {"loads_pf": alone.loads}, PAIR)
    cell.slews = alone.slews
    values = ch.simulate(cell, TT, PAIR, models, tmp_path / "run")
    ours, theirs = ch.tables(cell, TT, values)[0], ch.tables(alone, TT, alone_values)[0]
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"):
        print(f"{kind} at the largest load: {ours[kind][0][6]:.6g} beside the NAND2, {theirs[kind][0][6]:.6g} alone")
        assert ours[kind][0] == pytest.approx(theirs[kind][0], rel=1e-3)
    pair_caps, alone_caps = ch.capacitances(cell, TT, values), ch.capacitances(alone, TT, alone_values)
    print(f"A1 {pair_caps['A1'][0] * 1e3:.4f} fF beside the NAND2, A {alone_caps['A'][0] * 1e3:.4f} fF alone")
    assert pair_caps["A1"] == pytest.approx(alone_caps["A"], rel=1e-3)
    print(f"A2 {pair_caps['A2'][0] * 1e3:.4f} fF and B2 {pair_caps['B2'][0] * 1e3:.4f} fF")
    assert sorted(pair_caps) == ["A1", "A2", "B2"]
    assert len(ch.leakages(cell, TT, values)) == 8


SECOND_DECK = """* xor2pn_1 at tt, written for this test: one b edge each way with a low, and one a edge each way with b low,
* each from both starting levels
.lib "{models}" tt
.include "{netlist}"
.temp 27
Vlo lo 0 0
Vhi hi 0 1.8
* each pair crosses 0.54 V together: the falling input starts 0.4 ramp ahead of the rising one
Vb b 0 PWL(0 0 {b_up} 0 {b_top} 1.8 {b_down} 1.8 {b_bottom} 0)
Vbn bn 0 PWL(0 1.8 {bn_down} 1.8 {bn_bottom} 0 {bn_up} 0 {bn_top} 1.8)
Xb yb b bn lo hi hi 0 hi 0 xor2pn_1
Cb yb 0 {load}
Xa ya lo hi b bn hi 0 hi 0 xor2pn_1
Ca ya 0 {load}
* the same with each pair on the other source, so that the pin falls first
Xbr ybr bn b lo hi hi 0 hi 0 xor2pn_1
Cbr ybr 0 {load}
Xar yar lo hi bn b hi 0 hi 0 xor2pn_1
Car yar 0 {load}
.control
set num_threads=1
tran 0.5p {stop}n
meas tran b_rise when v(b)=0.54 rise=1
meas tran b_fall when v(b)=0.54 fall=1
meas tran yb_up when v(yb)=0.54 rise=1
meas tran yb_down when v(yb)=0.54 fall=1
meas tran yb_low when v(yb)=0.18 rise=1
meas tran yb_high when v(yb)=0.81 rise=1
meas tran ya_up when v(ya)=0.54 rise=1
meas tran ya_down when v(ya)=0.54 fall=1
meas tran ya_low when v(ya)=0.18 rise=1
meas tran ya_high when v(ya)=0.81 rise=1
meas tran ybr_up when v(ybr)=0.54 rise=1
meas tran ybr_down when v(ybr)=0.54 fall=1
meas tran ybr_low when v(ybr)=0.18 rise=1
meas tran ybr_high when v(ybr)=0.81 rise=1
meas tran yar_up when v(yar)=0.54 rise=1
meas tran yar_down when v(yar)=0.54 fall=1
meas tran yar_low when v(yar)=0.18 rise=1
meas tran yar_high when v(yar)=0.81 rise=1
.endc
.end
"""


@needs_kit
def test_pn_delay_at_its_own_thresholds_matches_a_second_simulation(tmp_path, models):
    # The characteriser's b and a arcs against a deck written with PWL sources and crossing times.
    # In the hand deck the a arc toggles the pair on the b sources, so a and b there are the same edges.
    # Each table holds the slower of the edge from rest and the edge 6 ns after the opposite one.
    path = ROOT / "tests" / "cases" / "derate_xor2pn_1.spice"
    entry = PN_ENTRY | {"functions": {"y": "(!a&an&b) | (a&!an&bn)"}}
    cell = ch.make_cell("xor2pn_1", entry, path)
    load, slew = 0.02, 0.0531329
    cell.loads = [load]
    cell.slews = (slew,)
    values = ch.simulate(cell, TT, path, models, tmp_path / "run")
    tables = ch.tables(cell, TT, values)
    arcs = {(arc.pin, tuple(arc.state.items())): arc.index for arc in cell.arcs()}
    b_arc, a_arc = tables[arcs[("b", (("a", 0),))]], tables[arcs[("a", (("b", 0),))]]

    # one edge each way, the ramp's 10 % to 45 % time being the slew, with the characteriser's 6 ns between
    # the end of the first ramp and the start of the second, so that y falls from the same level
    ramp = slew / 0.35
    lead = 0.4 * ramp
    first = 1.0
    second = first + lead + ramp + ch.SETTLE_NS
    times = {"b_up": first + lead, "b_top": first + lead + ramp, "b_down": second, "b_bottom": second + ramp,
             "bn_down": first, "bn_bottom": first + ramp, "bn_up": second + lead, "bn_top": second + lead + ramp}
    deck = SECOND_DECK.format(models=models, netlist=path, load=f"{load}p", stop=second + 6,
                              **{key: f"{value}n" for key, value in times.items()})
    (tmp_path / "second").mkdir()
    (tmp_path / "second" / "second.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "second.sp"], cwd=tmp_path / "second", capture_output=True, text=True)
    found = ch.read_values(run.stdout, ["b_rise", "b_fall"] + [f"{y}_{kind}" for y in ("yb", "ya", "ybr", "yar")
                                                            for kind in ("up", "down", "low", "high")],
                           "second simulation")
    histories = {}
    for pin in ("b", "a"):
        plain, flipped = f"y{pin}", f"y{pin}r"
        histories[f"{pin} rise"] = (found[f"{plain}_up"] - found["b_rise"], found[f"{flipped}_up"] - found["b_fall"])
        histories[f"{pin} fall"] = (found[f"{plain}_down"] - found["b_fall"],
                                    found[f"{flipped}_down"] - found["b_rise"])
        histories[f"{pin} slew"] = (found[f"{plain}_high"] - found[f"{plain}_low"],
                                    found[f"{flipped}_high"] - found[f"{flipped}_low"])
    hand = {figure: max(pair) for figure, pair in histories.items()}
    liberty = {"b rise": b_arc["cell_rise"][0][0], "b fall": b_arc["cell_fall"][0][0],
               "b slew": b_arc["rise_transition"][0][0], "a rise": a_arc["cell_rise"][0][0],
               "a fall": a_arc["cell_fall"][0][0], "a slew": a_arc["rise_transition"][0][0]}
    for figure, seconds in hand.items():
        print(f"xor2pn_1 {figure} at 30 % (slews 10 % to 45 %), {load * 1e3:g} fF: characteriser "
              f"{liberty[figure] * 1e3:.2f} ps, second simulation {seconds * 1e12:.2f} ps, the slower of "
              f"{histories[figure][0] * 1e12:.2f} ps from the pin low and {histories[figure][1] * 1e12:.2f} ps "
              f"from it high")
        assert liberty[figure] * 1e-9 == pytest.approx(seconds, rel=0.002)

    # the b arc's rise and fall, and the two histories of each fall, differ by far more than the tolerance, so
    # neither a swapped edge nor the faster history can pass
    assert abs(b_arc["cell_rise"][0][0] / b_arc["cell_fall"][0][0] - 1) > 0.1
    for figure in ("b fall", "a fall"):
        assert abs(histories[figure][1] / histories[figure][0] - 1) > 0.1
