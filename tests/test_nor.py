"""NOR2 of spare_1 on the bench of the NOR reference"""

import csv
import importlib.util
import os
import re
import shutil
import subprocess
import sys
import tomllib

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("gates", ROOT / "benches" / "gates.py")
gates = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gates)

DECK = ROOT / "benches" / "nor.sp"
PUBLISHED = ROOT / "tests" / "fixtures" / "published"
MODELS = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "combined", "sky130.lib.spice")
FIGURES = {"rise_a": "Rise delay, input a", "rise_b": "Rise delay, input b",
           "fall_a": "Fall delay, input a", "fall_b": "Fall delay, input b"}
NOR_GATES = ["A3", "B3"]
# the published netlist's nets, as spare_1 names them
STARTER_NETS = {"a": "A3", "b": "B3", "y": "Y3", "vdd": "VPWR", "0": "VGND", "mid": "mid"}
TOLERANCE = 0.005
needs_sim = pytest.mark.skipif(not (os.path.isfile(MODELS) and shutil.which("ngspice")),
                               reason="the kit's models or ngspice are not here")


def agrees(measured, published, tolerance=TOLERANCE):
    return abs(measured - published) <= tolerance * abs(published)


def published_figures(netlist="nor2_1"):
    with open(PUBLISHED / "figures.csv", newline="", encoding="utf-8") as handle:
        rows = {row["figure"]: row for row in csv.DictReader(handle) if row["netlist"] == netlist}
    assert rows, f"figures.csv has no rows for {netlist}"
    return rows


def read_figures(log):
    """The four delays that the deck prints, in ps; a missing or unreadable one fails."""
    found = {}
    for name in FIGURES:
        match = re.search(rf"^{name}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
        if not match:
            raise ValueError(f"nor.sp printed no {name}")
        try:
            found[name] = float(match[1])
        except ValueError:
            raise ValueError(f"nor.sp printed {name} = {match[1]}, which is not a number") from None
    return found


def starter_cell():
    """spare_1 from its schematic, with the published starter in place of its NOR2."""
    schematic = (ROOT / "cells" / "spare_1.cdl").read_text().splitlines()
    lines = [line for line in schematic if not (line.startswith("X") and line.split()[2] in NOR_GATES)]
    starter = (PUBLISHED / "nor2_1.sp").read_text().splitlines()
    devices = [line.split() for line in starter if line.startswith("X")]
    assert len(devices) == 4, "the published starter should hold four devices"
    renamed = [" ".join([words[0]] + [STARTER_NETS[node] for node in words[1:5]] + words[5:]) for words in devices]
    end = lines.index(".ENDS")
    return "\n".join(lines[:end] + renamed + lines[end:]) + "\n"


def run_deck(folder, netlist_text):
    """The deck as signoff runs it at tt: models, temperature and supply ahead, the cell included."""
    (folder / "spare_1.spice").write_text(netlist_text)
    body = DECK.read_text().split("\n", 1)[1]
    head = f"* nor bench at tt\n.lib \"{MODELS}\" tt\n.temp 27\n.param vdd=1.8\n.include spare_1.spice\n"
    (folder / "run.sp").write_text(head + body)
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return read_figures(run.stdout)


# The bench against the published starter

@needs_sim
def test_bench_gives_the_starter_its_published_delays(tmp_path):
    print("nor: running benches/nor.sp on the published starter at tt")
    measured = run_deck(tmp_path, starter_cell())
    published = published_figures()
    for name, figure in FIGURES.items():
        value = float(published[figure]["published"])
        print(f"nor2_1 {figure}: published {value} ps, bench {measured[name]:.2f} ps")
        assert agrees(measured[name], value), f"{name}: {measured[name]:.3f} ps against {value} ps"


def test_gate_count_gives_the_starter_its_published_area():
    row = published_figures()["Gate area"]
    assert row["unit"] == "mµm²"
    published = float(row["published"]) * 1e-3
    area = gates.gate_area(starter_cell(), "spare_1", "starter", NOR_GATES)
    print(f"nor2_1 gate area: published {published} um2, counted {area:.4f} um2")
    assert agrees(area, published)


# Comparison, figures and rows

@pytest.mark.parametrize("measured, expected", [(100.4, True), (99.6, True), (100.6, False), (99.4, False)])
def test_comparison_holds_half_a_percent(measured, expected):
    assert agrees(measured, 100.0) is expected


@pytest.mark.parametrize("log, message", [
    ("rise_a = 1\nrise_b = 2\nfall_a = 3\n", "printed no fall_b"),
    ("rise_a = 1\nrise_b = 2\nfall_a = 3\nfall_b = failed\n", "not a number"),
    ("", "printed no rise_a"),
])
def test_missing_or_garbled_figure_fails(log, message):
    with pytest.raises(ValueError, match=message):
        read_figures(log)


def test_deck_prints_every_nor_row_of_the_specification():
    limits = tomllib.loads((ROOT / "signoff" / "ovrail.limits.toml").read_text())
    rows = {row["figure"].split(".", 1)[1] for row in limits["spec"] if row["figure"].startswith("nor.")}
    assert rows == set(FIGURES)
    text = DECK.read_text()
    assert text.startswith("* ")
    printed = {word for line in text.splitlines() if line.startswith("print ") for word in line.split()[1:]}
    assert rows <= printed
    assert any(row["figure"] == "gates_nor.wl" for row in limits["spec"])


# Gate area of the NOR2 alone

def test_nor_gate_area_of_the_committed_schematic():
    # four series pairs of 0.64 um pfets and four nfets of 0.485 um, all 0.15 um long
    text = (ROOT / "cells" / "spare_1.cdl").read_text()
    nor = gates.gate_area(text, "spare_1", "cdl", NOR_GATES)
    whole = gates.gate_area(text, "spare_1", "cdl")
    print(f"spare_1: NOR2 {nor:.4f} um2 of {whole:.4f} um2")
    assert nor == pytest.approx(0.15 * (8 * 0.64 + 4 * 0.485), abs=1e-9)
    assert whole == pytest.approx(nor + 0.15 * (0.65 + 1.0) + 0.15 * (2 * 0.65 + 2 * 1.0), abs=1e-9)


def test_gate_names_are_read_in_any_case():
    text = starter_cell().replace(" A3 ", " a3 ")
    assert gates.gate_area(text, "spare_1", "case", NOR_GATES) == pytest.approx(0.6, abs=1e-9)


@pytest.mark.parametrize("edit, message", [
    ((" B3 ", " C3 "), "no MOS device gated by B3"),
    (("XPA mid A3 VPWR VPWR", "XPA mid A3 VPWR"), "cannot find the gate"),
    ((".SUBCKT spare_1", ".SUBCKT spare_2"), "no .subckt spare_1"),
])
def test_garbled_netlist_fails(edit, message):
    text = starter_cell().replace(*edit)
    with pytest.raises(gates.GateError, match=message):
        gates.gate_area(text, "spare_1", "case", NOR_GATES)


def test_command_prints_the_nor_area(tmp_path):
    netlist = tmp_path / "spare_1.spice"
    netlist.write_text(starter_cell())
    command = [sys.executable, str(ROOT / "benches" / "gates.py"), "spare_1", "--gate", "A3", "--gate", "B3"]
    run = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                         env=dict(os.environ, SIGNOFF_NETLIST=str(netlist)))
    print(f"gates: {run.stdout.strip()}")
    assert run.returncode == 0, run.stderr
    assert run.stdout == "wl = 0.6\n"


def test_command_with_an_absent_gate_fails_in_one_line(tmp_path):
    netlist = tmp_path / "spare_1.spice"
    netlist.write_text(starter_cell())
    command = [sys.executable, str(ROOT / "benches" / "gates.py"), "spare_1", "--gate", "A4"]
    run = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                         env=dict(os.environ, SIGNOFF_NETLIST=str(netlist)))
    assert run.returncode == 1
    assert run.stderr.splitlines() == [f"gates: {netlist}: .subckt spare_1 holds no MOS device gated by A4"]
