"""Published XOR netlists on the study bench"""

import csv
import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("published", ROOT / "benches" / "published.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

FIXTURES = ROOT / "tests" / "fixtures" / "published"
FIGURES = FIXTURES / "figures.csv"


def full_log(skip=None, value="1.0e-11"):
    return "\n".join(f"{name}              =  {value}" for name in bench.BENCH if name != skip)


def changed_figures(tmp_path, old, new):
    """A copy of the published figures with one piece of text replaced."""
    text = FIGURES.read_text(encoding="utf-8")
    assert old in text, f"{old!r} is not in {FIGURES}"
    path = tmp_path / "figures.csv"
    path.write_text(text.replace(old, new, 1), encoding="utf-8")
    return path


# Units

@pytest.mark.parametrize("value, unit, target, expected", [
    (192.3, "pV", "V", 192.3e-12),
    (150.8, "nV", "pV", 150.8e3),
    (1427, "mV", "V", 1.427),
    (1.427, "V", "mV", 1427),
    (431.1, "pA", "nA", 0.4311),
    (116.2, "nA", "pA", 116200),
    (66.45, "ps", "ps", 66.45),
    (300, "mµm²", "µm²", 0.3),
    (0.504, "µm²", "mµm²", 504),
])
def test_unit_converts(value, unit, target, expected):
    assert bench.convert(value, unit, target) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("unit, target, message", [
    ("kV", "V", "unknown unit 'kV'"),
    ("V", "um2", "unknown unit 'um2'"),
    ("nA", "V", "cannot convert nA"),
    ("ps", "µm²", "cannot convert ps"),
])
def test_garbled_unit_fails(unit, target, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.convert(1.0, unit, target)


# Mapping

def test_every_published_figure_maps_to_a_measured_one():
    rows = bench.read_figures(FIGURES)
    print(f"published: {len(rows)} figures of {', '.join(bench.NETLISTS)}")
    assert len(rows) == len(bench.NETLISTS) * len(bench.MAPPING)
    for row in rows:
        name = bench.measured_name(row["figure"])
        assert name == "gate_area" or name in bench.BENCH
        bench.convert(1.0, bench.measured_unit(name), row["unit"])


def test_figure_without_mapping_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="has no measured figure"):
        bench.measured_name("Rise delay, input a")
    path = changed_figures(tmp_path, "xor_2,Gate area", "xor_2,Cell area")
    with pytest.raises(bench.BenchError, match="'Cell area' has no measured figure"):
        bench.read_figures(path)


def test_rows_map_with_units():
    rows = [{"netlist": "xor_1", "figure": "y for a = 0, b = 0", "published": 192.3, "unit": "pV"},
            {"netlist": "xor_1", "figure": "Gate area", "published": 300, "unit": "mµm²"},
            {"netlist": "xor_1", "figure": "Largest current at rest (xor and the next inverter)",
             "published": 431.1, "unit": "pA"}]
    measured = {"xor_1": {"tg_y00": 192.3e-12, "tg_rest": 0.4311, "gate_area": 0.3}}
    table = bench.compare(rows, measured)
    assert [row["measured"] for row in table] == pytest.approx([192.3, 300, 431.1])
    assert [row["difference_pct"] for row in table] == pytest.approx([0, 0, 0], abs=1e-9)


# Difference

@pytest.mark.parametrize("measured, published, expected", [
    (110.0, 100.0, 10.0),
    (100.0, 110.0, -100 / 11),
    (66.4493, 66.45, -0.0010534),
    (-1.1, -1.0, -10.0),
])
def test_difference_matches_a_hand_value(measured, published, expected):
    assert bench.difference_pct(measured, published) == pytest.approx(expected, rel=1e-4)


def test_zero_published_value_fails():
    with pytest.raises(bench.BenchError, match="zero"):
        bench.difference_pct(1.0, 0.0)


def test_negative_zero_difference_reads_zero():
    assert bench.rounded(-0.004, 2) == "0.00"
    assert bench.rounded(-0.006, 2) == "-0.01"


# Measurements

def test_complete_log_parses(tmp_path):
    values = bench.parse(full_log(), 0, "xor_1", tmp_path)
    assert set(values) == set(bench.BENCH)


def test_missing_measurement_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="measurements missing: tg_delay"):
        bench.parse(full_log(skip="tg_delay"), 0, "xor_1", tmp_path)


def test_missing_measurement_in_the_comparison_fails():
    rows = [{"netlist": "xor_1", "figure": "Slower of the two delays, b to y", "published": 66.45, "unit": "ps"}]
    with pytest.raises(bench.BenchError, match="no measured tg_delay"):
        bench.compare(rows, {"xor_1": {"tg_rest": 116.2}})


def test_garbled_measurement_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.parse(full_log(value="failed"), 0, "xor_1", tmp_path)


@pytest.mark.parametrize("log, status", [
    (full_log() + "\nError: tg_rise: no such vector\n", 0),
    (full_log(), 1),
])
def test_failed_run_fails_in_one_line(tmp_path, log, status):
    with pytest.raises(bench.BenchError, match="ngspice failed") as caught:
        bench.parse(log, status, "xor_1", tmp_path)
    assert "\n" not in str(caught.value)


@pytest.mark.parametrize("script, message", [
    ("exit 3", "ngspice failed"),
    ("echo 'tg_y00 = 1e-10'; exit 0", "measurements missing"),
])
def test_session_without_measurements_fails(tmp_path, monkeypatch, script, message):
    stub = tmp_path / "bin"
    stub.mkdir()
    (stub / "ngspice").write_text(f"#!/bin/sh\n{script}\n")
    (stub / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{stub}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(bench.BenchError, match=message):
        bench.simulate("xor_1", tmp_path / "run", tmp_path / "models.lib")


# Published figures file

@pytest.mark.parametrize("old, new, message", [
    ("netlist,figure,published,unit", "netlist,figure,value,unit", "header"),
    ("xor_1,Gate area,300,", "xor_1,Gate area,3OO,", "'3OO' is not a number"),
    ("xor_1,Gate area,300,", "xor_1,Gate area,nan,", "'nan' is not a number"),
    ("xor_3,Gate area,504,mµm²", "xor_3,Gate area,504,um2", "unknown unit 'um2'"),
    ("xor_2,Gate area,150,mµm²", "xor_2,Gate area,150", "3 fields"),
    ("xor_2,Gate area,150,mµm²", "xor_2,Gate area,150,mµm²\r\nxor_2,Gate area,151,mµm²", "lists 'Gate area' twice"),
    ("xor_3,Gate area,504,mµm²", "", "xor_3 lacks 'Gate area'"),
    ("xor_3,Gate area,504,mµm²", "xor_3,Gate area,504,mµm²\r\nxor_4,Gate area,504,mµm²", "xor_4 is not among"),
])
def test_garbled_figures_fail(tmp_path, old, new, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.read_figures(changed_figures(tmp_path, old, new))


def test_netlist_without_figures_fails(tmp_path):
    text = FIGURES.read_text(encoding="utf-8")
    path = tmp_path / "figures.csv"
    path.write_text("".join(line for line in text.splitlines(keepends=True) if not line.startswith("xor_3")),
                    encoding="utf-8")
    with pytest.raises(bench.BenchError, match="no published figures for xor_3"):
        bench.read_figures(path)


def test_missing_figures_file_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="does not exist"):
        bench.read_figures(tmp_path / "figures.csv")


# Deck

def test_missing_netlist_fails():
    with pytest.raises(bench.BenchError, match="xor_9.sp does not exist"):
        bench.read_netlist("xor_9")


def test_netlist_with_other_ports_fails(tmp_path):
    text = (FIXTURES / "xor_1.sp").read_text().replace(".subckt xor a an b bn y vdd", ".subckt xor b bn a an y vdd")
    (tmp_path / "xor_1.sp").write_text(text)
    with pytest.raises(bench.BenchError, match="has ports 'b bn a an y vdd'"):
        bench.read_netlist("xor_1", tmp_path)


def test_deck_is_the_study_with_the_adapter(tmp_path):
    deck = bench.write_deck("xor_1", tmp_path / "run", "/kit/sky130.lib.spice").read_text()
    lines = deck.splitlines()
    assert lines[0].startswith("* xor_1 on the XOR study bench")
    assert ".lib /kit/sky130.lib.spice tt" in lines and ".temp 27" in lines
    assert ".subckt xor2tg_1 a an b bn y VGND VNB VPB VPWR" in lines
    assert ".subckt xor2pn_1 a an b bn y VGND VNB VPB VPWR" in lines
    assert ".subckt xor2s_1 a an b bn y VGND VNB VPB VPWR" in lines
    assert lines.count("Xpublished a an b bn y VPWR xor") == 3
    assert (ROOT / "cells" / "inv_1.cdl").read_text().strip() in deck
    assert (ROOT / "benches" / "study.sp").read_text().replace("{vdd}", "1.8") in deck
    assert "{vdd}" not in deck and lines[-1] == ".end"
    assert (tmp_path / "run" / ".spiceinit").read_text() == "set num_threads=1\n"


@pytest.mark.parametrize("rival", ["xor2pn_1", "xor2s_1"])
def test_study_with_its_own_rival_fails(tmp_path, rival):
    study = tmp_path / "study.sp"
    study.write_text((ROOT / "benches" / "study.sp").read_text() + f".subckt {rival} a an b bn y VGND VNB VPB VPWR\n.ends\n")
    with pytest.raises(bench.BenchError, match="its own cell"):
        bench.write_deck("xor_1", tmp_path / "run", "/kit/sky130.lib.spice", study=study)


def test_study_with_another_placeholder_fails(tmp_path):
    study = tmp_path / "study.sp"
    study.write_text((ROOT / "benches" / "study.sp").read_text().replace("PULSE(0 {vdd}", "PULSE({vss} {vdd}"))
    with pytest.raises(bench.BenchError, match="uses vss"):
        bench.write_deck("xor_1", tmp_path / "run", "/kit/sky130.lib.spice", study=study)


def test_every_rival_of_the_study_is_replaced():
    # Each cell that the study deck instantiates, but for its inverters, must be a rival that the adapter defines
    study = (ROOT / "benches" / "study.sp").read_text()
    used = {line.split()[-1] for line in study.splitlines() if line.startswith("X") and "=" not in line}
    cells = used - {"receiver", "inv_1"}
    print(f"published: the study deck holds {', '.join(sorted(cells))}")
    assert cells == set(bench.RIVALS)


def test_table_has_its_columns(tmp_path):
    table = [{"netlist": "xor_1", "figure": "Gate area", "unit": "mµm²", "published": 300.0, "measured": 300.0,
              "difference_pct": -1e-6}]
    bench.write_table(table, tmp_path / "table.csv")
    with open(tmp_path / "table.csv", newline="", encoding="utf-8") as handle:
        rows = list(csv.reader(handle))
    assert rows == [list(bench.COLUMNS), ["xor_1", "Gate area", "mµm²", "300", "300", "0.000"]]


# Command

def test_missing_fixture_exits_in_one_line(tmp_path):
    # Copy the script beside a fixture folder without xor_2, since it finds its inputs next to itself
    for name in ("benches/published.py", "benches/gates.py", "benches/study.sp", "cells/inv_1.cdl",
                 "src/ovrail/__init__.py", "src/ovrail/text.py"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    shutil.copytree(FIXTURES, tmp_path / "tests" / "fixtures" / "published")
    (tmp_path / "tests" / "fixtures" / "published" / "xor_2.sp").unlink()
    run = subprocess.run([sys.executable, tmp_path / "benches" / "published.py", "--out", tmp_path / "runs"],
                         capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=60)
    print(f"published: exit {run.returncode}, {run.stderr.strip()}")
    assert run.returncode != 0
    assert run.stderr.splitlines() == [f"published: {tmp_path}/tests/fixtures/published/xor_2.sp does not exist; "
                                       "run tools/copy_published.py"]
    assert not (tmp_path / "runs").exists()


# Files that are not UTF-8

CASES = ROOT / "tests" / "cases"


def test_figures_that_are_not_utf8_fail():
    # The published figures saved in Latin-1, where the micro sign is the byte 0xb5
    path = CASES / "utf8_figures.csv"
    with pytest.raises(bench.BenchError) as caught:
        bench.read_figures(path)
    assert str(caught.value) == f"{path}: is not UTF-8 text (byte 0xb5 at offset 203)"


def test_netlist_that_is_not_utf8_fails(tmp_path):
    shutil.copy(CASES / "utf8_deck.sp", tmp_path / "xor_1.sp")
    with pytest.raises(bench.BenchError) as caught:
        bench.read_netlist("xor_1", tmp_path)
    assert str(caught.value) == f"{tmp_path / 'xor_1.sp'}: is not UTF-8 text (byte 0xff at offset 38)"


def test_study_deck_that_is_not_utf8_fails(tmp_path):
    study = CASES / "utf8_deck.sp"
    with pytest.raises(bench.BenchError) as caught:
        bench.write_deck("xor_1", tmp_path / "run", "/kit/sky130.lib.spice", study=study)
    assert str(caught.value) == f"{study}: is not UTF-8 text (byte 0xff at offset 38)"


def test_inverter_that_is_not_utf8_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "INVERTER", CASES / "utf8_pass_1.cdl")
    with pytest.raises(bench.BenchError) as caught:
        bench.write_deck("xor_1", tmp_path / "run", "/kit/sky130.lib.spice")
    assert str(caught.value) == f"{CASES / 'utf8_pass_1.cdl'}: is not UTF-8 text (byte 0xff at offset 50)"


def test_log_that_is_not_utf8_fails(tmp_path, monkeypatch):
    stub = tmp_path / "bin"
    stub.mkdir()
    (stub / "ngspice").write_text(f"#!/bin/sh\ncat {CASES / 'utf8_ngspice_log.txt'}\n")
    (stub / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{stub}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(bench.BenchError) as caught:
        bench.simulate("xor_1", tmp_path / "run", tmp_path / "models.lib")
    assert str(caught.value) == f"{tmp_path / 'run' / 'ngspice.log'}: is not UTF-8 text (byte 0xff at offset 28)"


def test_log_after_progress_lines_parses(tmp_path, monkeypatch):
    # ngspice ends each progress line with a bare carriage return, right before the first figure
    stub = tmp_path / "bin"
    stub.mkdir()
    (stub / "ngspice").write_text("#!/bin/sh\nprintf ' Reference value :  5.4e-09\\r'\n"
                                  f"cat <<'END'\n{full_log()}\nEND\n")
    (stub / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{stub}{os.pathsep}{os.environ['PATH']}")
    values = bench.simulate("xor_1", tmp_path / "run", tmp_path / "models.lib")
    assert set(values) == set(bench.BENCH)
    assert b"\r" not in (tmp_path / "run" / "ngspice.log").read_bytes()


def test_figures_that_are_not_utf8_exit_in_one_line(tmp_path):
    for name in ("benches/published.py", "benches/gates.py", "benches/study.sp", "cells/inv_1.cdl",
                 "src/ovrail/__init__.py", "src/ovrail/text.py"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    fixtures = tmp_path / "tests" / "fixtures" / "published"
    shutil.copytree(FIXTURES, fixtures)
    shutil.copy(CASES / "utf8_figures.csv", fixtures / "figures.csv")
    run = subprocess.run([sys.executable, tmp_path / "benches" / "published.py", "--out", tmp_path / "runs"],
                         capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=60)
    print(f"published: exit {run.returncode}, {run.stderr.strip()}")
    assert run.returncode == 1
    assert run.stderr.splitlines() == [f"published: {fixtures / 'figures.csv'}: is not UTF-8 text "
                                       f"(byte 0xb5 at offset 203)"]
    assert not (tmp_path / "runs").exists()


# Real run

def test_xor_1_reproduces_its_published_figures(tmp_path):
    models = Path(os.environ["PDK_ROOT"]) / bench.MODELS
    text, source = bench.read_netlist("xor_1")
    measured = {"xor_1": bench.simulate("xor_1", tmp_path / "xor_1", models)
                | {"gate_area": bench.load_gates().gate_area(text, "xor", source)}}
    rows = [row for row in bench.read_figures(FIGURES) if row["netlist"] == "xor_1"]
    for row in bench.compare(rows, measured):
        print(f"published: xor_1: {row['figure']}: {row['measured']:.6g} {row['unit']} "
              f"against {row['published']:.6g} ({row['difference_pct']:+.3f} %)")
        assert float(f"{row['measured']:.4g}") == row["published"], row["figure"]
