"""Sign-off benches"""

import os
import re
import sys
import tomllib

import pytest

from conftest import ROOT


def configuration():
    config = tomllib.loads((ROOT / "signoff" / "ovrail.toml").read_text())
    limits = tomllib.loads((ROOT / "signoff" / "ovrail.limits.toml").read_text())
    return config, limits


def built(row):
    """A row is due once the cell that its description names is in the library."""
    cells = tomllib.loads((ROOT / "cells" / "cells.toml").read_text())
    named = row.get("about", "").split(":", 1)[0].split()[0]
    return named in cells or not re.fullmatch(r"\w+_\d", named)


def figures_of(bench, limits):
    return sorted(row["figure"].split(".", 1)[1] for row in limits["spec"]
                  if row["figure"].split(".", 1)[0] == bench and built(row))


def printed(deck_text):
    names = set()
    for line in deck_text.splitlines():
        words = line.split()
        if words[:1] in (["print"], ["echo"]):
            names.update(word for word in words[1:] if re.fullmatch(r"[a-z]\w*", word))
        elif words[:2] and words[0] == "meas":
            names.add(words[2])
    return names


def deck_benches():
    config, _ = configuration()
    return [bench for bench in config.get("bench", []) if "deck" in bench]


@pytest.mark.parametrize("bench", deck_benches(), ids=lambda bench: bench["name"])
def test_deck_prints_every_figure_of_its_rows(bench):
    _, limits = configuration()
    deck = ROOT / bench["deck"]
    assert deck.is_file(), f"{deck} does not exist"
    text = deck.read_text()
    assert text.startswith("* "), f"{deck} needs a title line"
    wanted = figures_of(bench["name"], limits)
    assert wanted, f"no row of the specification reads bench {bench['name']}"
    missing = [name for name in wanted if name not in printed(text)]
    assert not missing, f"{deck} prints no {', '.join(missing)}"


@pytest.mark.parametrize("rival, prefix", [("xor2tg_1", "tg_"), ("xor2pn_1", "pn_"), ("xor2s_1", "s_")])
def test_study_prints_every_row_of_each_rival(rival, prefix):
    _, limits = configuration()
    wanted = [row["figure"].split(".", 1)[1] for row in limits["spec"]
              if row["figure"].startswith(f"study.{prefix}") and row["about"].startswith(f"{rival}:")]
    assert wanted, f"no row of the specification reads the study of {rival}"
    missing = [name for name in wanted if name not in printed((ROOT / "benches" / "study.sp").read_text())]
    print(f"study: {rival} prints {len(wanted) - len(missing)} of {len(wanted)} rows")
    assert not missing, f"benches/study.sp prints no {', '.join(missing)}"


def test_a_deck_without_its_figure_is_caught():
    assert "recover" not in printed("* tie\n.control\nop\nprint hi lo\n.endc\n")
    assert {"hi", "lo"} <= printed("* tie\n.control\nop\nprint hi lo\n.endc\n")


# Gate area

import importlib.util

spec = importlib.util.spec_from_file_location("gates", ROOT / "benches" / "gates.py")
gates = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gates)

TWO_CELLS = """* two cells
.subckt other_1 a y VGND VNB VPB VPWR
X0 y a VGND VNB sky130_fd_pr__nfet_01v8 w=5 l=0.15
.ends
.subckt xor2tg_1 a an b bn y VGND VNB VPB VPWR
X0 bn an y VPB sky130_fd_pr__pfet_01v8 ad=0.2226 pd=2.21 as=0.1176 ps=1.12 w=0.84 l=0.15
X1 y a b VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X2 bn a y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 y an b VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Cw0 VGND y 1e-16
.ends xor2tg_1
"""


def test_gate_area_matches_the_hand_sum():
    # 2 x 0.42 x 0.15 + 2 x 0.84 x 0.15
    assert gates.gate_area(TWO_CELLS, "xor2tg_1", "case") == pytest.approx(0.378, abs=1e-9)


def test_gate_area_of_the_committed_schematic(root):
    assert gates.gate_area((root / "cells" / "xor2tg_1.cdl").read_text(), "xor2tg_1", "cdl") == \
        pytest.approx(0.378, abs=1e-9)


def test_gate_area_of_the_static_rival():
    # eight devices of 0.42 um by 0.15 um, the published 0.504 um2
    text = (ROOT / "cells" / "xor2s_1.cdl").read_text()
    assert gates.gate_area(text, "xor2s_1", "cdl") == pytest.approx(8 * 0.42 * 0.15, abs=1e-9)
    assert gates.gate_area(text, "xor2s_1", "cdl", ["a", "an"]) == pytest.approx(4 * 0.42 * 0.15, abs=1e-9)


def test_parallel_copies_count():
    text = TWO_CELLS.replace("X2 bn a y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
                             "X2 bn a y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2")
    assert gates.gate_area(text, "xor2tg_1", "case") == pytest.approx(0.378 + 0.063, abs=1e-9)


@pytest.mark.parametrize("text, message", [
    (TWO_CELLS.replace("w=0.42 l=0.15\nX3", "w=0.42\nX3"), "without w and l"),
    (TWO_CELLS.replace(".subckt xor2tg_1", ".subckt xor2s_1"), "no .subckt xor2tg_1"),
    (".subckt xor2tg_1 a y\nCw0 a y 1e-16\n.ends\n", "holds no MOS device"),
    (TWO_CELLS.replace("w=0.84 l=0.15\nX2", "w=0.84 l=-0.15\nX2"), "zero or less"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(gates.GateError, match=message):
        gates.gate_area(text, "xor2tg_1", "case")


# The study deck's own worst picks

import shutil
import subprocess


def evaluate(tmp_path, inputs, names):
    """Run the deck's let lines for the named figures on given inputs, in ngspice with no circuit."""
    deck = (ROOT / "benches" / "study.sp").read_text()
    lets = [line for line in deck.splitlines() if line.startswith("let ") and line.split()[1] in names]
    assert len(lets) == len(names), f"study.sp lacks a let line for one of {names}"
    lines = ["* worst picks", "V1 1 0 1", "R1 1 0 1", ".control", "op"]
    lines += [f"let {name} = {value}" for name, value in inputs.items()]
    lines += lets + [f"print {name}" for name in names] + [".endc", ".end"]
    path = tmp_path / "picks.sp"
    path.write_text("\n".join(lines) + "\n")
    run = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    return {name: float(re.search(rf"^{name} = (\S+)", run.stdout, re.MULTILINE)[1]) for name in names}


# Each delay figure and the two edges that it takes the slower of
EDGES = [("tg_delay", "tg_rise", "tg_fall"), ("tg_driven", "tgd_rise", "tgd_fall"),
         ("s_delay", "s_rise", "s_fall"), ("s_driven", "sd_rise", "sd_fall")]


@pytest.mark.skipif(not shutil.which("ngspice"), reason="ngspice is not here")
@pytest.mark.parametrize("figure, rise_name, fall_name", EDGES, ids=[row[0] for row in EDGES])
@pytest.mark.parametrize("rise, fall", [(2e-11, 3e-11), (3e-11, 2e-11)])
def test_study_takes_the_slower_edge(tmp_path, figure, rise_name, fall_name, rise, fall):
    values = evaluate(tmp_path, {rise_name: rise, fall_name: fall}, [figure])
    assert values[figure] == pytest.approx(30.0)


@pytest.mark.skipif(not shutil.which("ngspice"), reason="ngspice is not here")
@pytest.mark.parametrize("prefix", ["tg", "s"])
@pytest.mark.parametrize("row", ["00", "01", "10", "11"])
def test_study_takes_the_largest_rest_current_of_any_row(tmp_path, prefix, row):
    # supply currents are negative when the supply delivers them
    inputs = {f"{prefix}_i{name}": -1e-11 for name in ("00", "01", "10", "11")}
    inputs[f"{prefix}_i{row}"] = -4e-9
    values = evaluate(tmp_path, inputs, [f"{prefix}_first", f"{prefix}_second", f"{prefix}_rest"])
    assert values[f"{prefix}_rest"] == pytest.approx(4.0)


# Files that are not UTF-8

CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("input_energy", ROOT / "benches" / "input_energy.py")
input_energy = importlib.util.module_from_spec(spec)
spec.loader.exec_module(input_energy)


def fake_kit(folder):
    models = folder.joinpath("sky130A", "libs.tech", "combined", "sky130.lib.spice")
    models.parent.mkdir(parents=True)
    models.write_text("")
    return folder


def stub_ngspice(tmp_path, monkeypatch, log):
    stub = tmp_path / "bin"
    stub.mkdir()
    (stub / "ngspice").write_text(f"#!/bin/sh\ncat {log}\n")
    (stub / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{stub}{os.pathsep}{os.environ['PATH']}")


def test_gates_names_a_netlist_that_is_not_utf8():
    netlist = CASES / "utf8_xor2tg_1.spice"
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "gates.py"), "xor2tg_1"], capture_output=True,
                         text=True, env=dict(os.environ, SIGNOFF_NETLIST=str(netlist)), stdin=subprocess.DEVNULL)
    print(run.stderr)
    assert run.returncode == 1
    assert run.stderr.splitlines() == [f"gates: {netlist}: is not UTF-8 text (byte 0xff at offset 51)"]


def test_input_energy_deck_that_is_not_utf8_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(input_energy, "DECK", CASES / "utf8_deck.sp")
    netlist = tmp_path / "xor2tg_1.spice"
    netlist.write_text(".subckt xor2tg_1 a an b bn y VGND VNB VPB VPWR\n.ends\n")
    corner = input_energy.ch.Corner("tt", "tt", 1.8, 27)
    with pytest.raises(input_energy.BenchError) as caught:
        input_energy.write_deck("xor2tg_1", corner, netlist, 10.0, 0.05, tmp_path / "run", "models.lib")
    assert str(caught.value) == f"{CASES / 'utf8_deck.sp'}: is not UTF-8 text (byte 0xff at offset 38)"


def test_input_energy_log_that_is_not_utf8_fails(tmp_path, monkeypatch):
    stub_ngspice(tmp_path, monkeypatch, CASES / "utf8_ngspice_log.txt")
    netlist = tmp_path / "xor2tg_1.spice"
    netlist.write_text(".subckt xor2tg_1 a an b bn y VGND VNB VPB VPWR\n.ends\n")
    corner = input_energy.ch.Corner("tt", "tt", 1.8, 27)
    with pytest.raises(input_energy.BenchError) as caught:
        input_energy.simulate("xor2tg_1", corner, netlist, 10.0, 0.05, tmp_path / "run", "models.lib")
    assert str(caught.value) == f"{tmp_path / 'run' / 'ngspice.log'}: is not UTF-8 text (byte 0xff at offset 28)"


def test_input_energy_names_a_netlist_that_is_not_utf8(tmp_path):
    netlist = tmp_path / "extracted" / "xor2tg_1.spice"
    netlist.parent.mkdir()
    netlist.write_bytes((CASES / "utf8_xor2tg_1.spice").read_bytes())
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "input_energy.py"), "xor2tg_1", "--extracted",
                          str(netlist.parent), "--corners", "tt", "--out", str(tmp_path / "out")],
                         capture_output=True, text=True,
                         env=dict(os.environ, PDK_ROOT=str(fake_kit(tmp_path / "kit"))), stdin=subprocess.DEVNULL)
    print(run.stderr)
    assert run.returncode == 1
    assert run.stderr.splitlines() == [f"input_energy: {netlist}: is not UTF-8 text (byte 0xff at offset 51)"]
    assert not (tmp_path / "out").exists()
