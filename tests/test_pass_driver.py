"""Pass input driver bench"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("pass_driver", ROOT / "benches" / "pass_driver.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def full_log(skip=None, value="1.0e-11"):
    return "\n".join(f"{name}               =  {value}" for name in bench.expected_names() if name != skip)


def test_complete_log_parses(tmp_path):
    values = bench.parse(full_log(), 0, "tt", tmp_path)
    assert set(values) == set(bench.expected_names())
    assert values["treal10_rise"] == pytest.approx(1e-11)


def test_missing_measurement_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="measurements missing: treal10_fall"):
        bench.parse(full_log(skip="treal10_fall"), 0, "tt", tmp_path)


def test_garbled_measurement_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.parse(full_log(value="failed"), 0, "tt", tmp_path)


def test_ngspice_error_fails(tmp_path):
    log = full_log() + "\nError: no such model sky130_fd_pr__nfet_01v8\n"
    with pytest.raises(bench.BenchError, match="ngspice failed"):
        bench.parse(log, 0, "tt", tmp_path)


def test_nonzero_exit_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="ngspice failed"):
        bench.parse(full_log(), 1, "tt", tmp_path)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("sign", [1, -1])
def test_ramp_just_inside_and_past_the_tolerance(edge, sign):
    values = {f"sinv_{e}": 40e-12 for e in bench.EDGES} | {f"sramp_{e}": 40e-12 for e in bench.EDGES}
    values[f"sramp_{edge}"] = 40e-12 * (1 + sign * 0.0099)
    bench.check_ramps(values, "tt")
    values[f"sramp_{edge}"] = 40e-12 * (1 + sign * 0.0101)
    with pytest.raises(bench.BenchError, match=f"ideal {edge} ramp slew"):
        bench.check_ramps(values, "tt")


def test_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "REPO", tmp_path)
    with pytest.raises(bench.BenchError, match="does not exist; run the extraction first"):
        bench.write_deck("ss", tmp_path / "run")


def test_deck_takes_the_corner(tmp_path, monkeypatch):
    for cell in ("inv_1", "xor2tg_1"):
        (tmp_path / "build" / "extracted").mkdir(parents=True, exist_ok=True)
        (tmp_path / "build" / "extracted" / f"{cell}.spice").write_text(f".subckt {cell}\n.ends\n")
    monkeypatch.setattr(bench, "REPO", tmp_path)
    deck = bench.write_deck("ss", tmp_path / "run").read_text()
    lib = [line for line in deck.splitlines() if line.startswith(".lib")]
    assert len(lib) == 1 and lib[0].endswith(" ss")
    assert f".include {tmp_path}/build/extracted/xor2tg_1.spice" in deck


def test_resistance_matches_a_hand_calculation():
    # 69 ps more delay for 10 fF more load is 0.69 x 10 kohm x 10 fF
    values = {"tplain10_rise": 100e-12, "tplain20_rise": 169e-12}
    assert bench.inverter_resistance(values, "rise") == pytest.approx(10e3)
