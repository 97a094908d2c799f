"""Liberty against both input histories"""

import importlib.util
import math
import os
import re

import pytest

from ovrail import characterize as ch

from conftest import ROOT

spec = importlib.util.spec_from_file_location("history", ROOT / "benches" / "history.py")
history = importlib.util.module_from_spec(spec)
spec.loader.exec_module(history)

CASES = ROOT / "tests" / "cases"
LIBERTY = CASES / "history_tt.lib"
PN_NETLIST = CASES / "derate_xor2pn_1.spice"
PN_PORTS = ["y", "b", "bn", "a", "an", "VPWR", "VGND", "VPB", "VNB"]
PAIRS = {"an": "a", "bn": "b"}
TT = ch.Corner("tt", "tt", 1.8, 27)
B_CASE = history.Case("xor2pn_1", "b", "!a", ("rise", "fall"), ((0.0531329, 0.0026791),))


# Judgement

@pytest.mark.parametrize("rest, after", [(100.0, 80.0), (80.0, 100.0)])
def test_table_at_the_slower_history_holds(rest, after):
    assert history.judge(100.0, rest, after)[0]


@pytest.mark.parametrize("rest, after", [(100.0, 80.0), (80.0, 100.0)])
def test_table_at_the_faster_history_fails(rest, after):
    passed, reason = history.judge(80.0, rest, after)
    slower = "rest" if rest > after else "after"
    assert not passed and reason == f"below the {slower} edge"


@pytest.mark.parametrize("table, passed", [(105.0, True), (105.01, False)])
def test_table_just_past_five_percent_above_the_slower_fails(table, passed):
    assert history.judge(table, 100.0, 90.0)[0] is passed


@pytest.mark.parametrize("table, passed", [(95.0, True), (94.99, False)])
def test_table_just_past_five_percent_below_one_history_fails(table, passed):
    assert history.judge(table, 100.0, 100.0)[0] is passed


@pytest.mark.parametrize("table, passed", [(12.0, True), (12.01, False), (8.0, True), (7.99, False)])
def test_short_delays_take_two_picoseconds(table, passed):
    assert history.judge(table, 10.0, 10.0)[0] is passed


@pytest.mark.parametrize("figures", [(math.nan, 10.0, 10.0), (10.0, 0.0, 10.0), (10.0, 10.0, -1.0),
                                     (10.0, "10", 10.0), (math.inf, 10.0, 10.0)])
def test_figure_that_is_no_time_fails(figures):
    with pytest.raises(history.HistoryError, match="is not a time above zero"):
        history.judge(*figures)


@pytest.mark.parametrize("misses, listed, passed, words", [
    (1, True, True, "listed as brief:liberty:history"),
    (0, True, False, "drop brief:liberty:history"),
    (1, False, False, "1 of 2 table figures miss"),
    (0, False, True, "all 2 table figures hold"),
])
def test_misses_pass_only_while_the_pending_row_stands(misses, listed, passed, words):
    found = [{"passed": index >= misses} for index in range(2)]
    outcome, message = history.verdict(found, listed)
    assert outcome is passed and words in message


def test_pending_row_is_read_from_the_list(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# brief:liberty:history  not this one\nbrief:cell:hvt  not built yet\n")
    assert not history.read_pending(path)
    path.write_text("brief:liberty:history     unmet: the tables\n")
    assert history.read_pending(path)
    with pytest.raises(history.HistoryError, match="does not exist"):
        history.read_pending(tmp_path / "absent")


# Cases

CASE_TEXT = '[[case]]\ncell = "xor2pn_1"\npin = "b"\nwhen = "!a"\nedges = ["fall"]\npoints = [[0.01, 0.0769143]]\n'


def test_case_list_reads(tmp_path):
    path = tmp_path / "cases.toml"
    path.write_text(CASE_TEXT)
    (case,) = history.load_cases(path)
    assert case == history.Case("xor2pn_1", "b", "!a", ("fall",), ((0.01, 0.0769143),))
    assert case.held() == {"a": 0}


@pytest.mark.parametrize("old, new, message", [
    ('edges = ["fall"]', 'edges = ["down"]', "must name rise or fall"),
    ('edges = ["fall"]', "edges = []", "must name rise or fall"),
    ("[[0.01, 0.0769143]]", "[[0.01]]", "must be pairs"),
    ("[[0.01, 0.0769143]]", "[[0.01, -0.001]]", "above zero"),
    ('pin = "b"\n', "", "missing keys \\['pin'\\]"),
    ('pin = "b"\n', 'pin = "b"\nload = 1\n', "unknown keys \\['load'\\]"),
    ("[[case]]", "[[case]", "cannot be read as TOML"),
    ("[[case]]", "[[other]]", "no \\[\\[case\\]\\] entries"),
])
def test_garbled_case_list_fails(tmp_path, old, new, message):
    path = tmp_path / "cases.toml"
    path.write_text(CASE_TEXT.replace(old, new))
    with pytest.raises(history.HistoryError, match=message):
        history.load_cases(path)


def test_missing_case_list_fails(tmp_path):
    with pytest.raises(history.HistoryError, match="does not exist"):
        history.load_cases(tmp_path / "cases.toml")


def test_garbled_condition_fails():
    with pytest.raises(history.HistoryError, match="cannot read the condition"):
        history.Case("xor2pn_1", "b", "a|!c", ("fall",), ((0.01, 0.001),)).held()


# Liberty

def test_table_reads_its_own_grid_point():
    library = history.read_library(LIBERTY)
    _, cell = history.find_cell([library], "xor2pn_1")
    group, positive = history.timing_group(cell, "y", "b", "!a", "case")
    assert positive
    assert history.table_value(library, group, "cell_fall", 0.0531329, 0.0026791, "case") == pytest.approx(42.0)
    assert history.table_value(library, group, "rise_transition", 0.01, 0.0769143, "case") == pytest.approx(113.0)
    assert not history.timing_group(cell, "y", "bn", "!a", "case")[1]


def test_point_off_the_grid_fails():
    library = history.read_library(LIBERTY)
    _, cell = history.find_cell([library], "xor2pn_1")
    group, _ = history.timing_group(cell, "y", "b", "!a", "case")
    with pytest.raises(history.HistoryError, match="slew 0.0231 is not a point of the index"):
        history.table_value(library, group, "cell_fall", 0.0231, 0.0026791, "case")
    with pytest.raises(history.HistoryError, match="load 0.003 is not a point of the index"):
        history.table_value(library, group, "cell_fall", 0.01, 0.003, "case")


def test_arc_or_cell_missing_from_the_liberty_fails():
    library = history.read_library(LIBERTY)
    _, cell = history.find_cell([library], "xor2pn_1")
    with pytest.raises(history.HistoryError, match="0 timing groups from a to y when !b"):
        history.timing_group(cell, "y", "a", "!b", "case")
    with pytest.raises(history.HistoryError, match="xor2s_1 is in 0 of the Liberty files"):
        history.find_cell([library], "xor2s_1")
    with pytest.raises(history.HistoryError, match="xor2pn_1 is in 2 of the Liberty files"):
        history.find_cell([library, library], "xor2pn_1")


@pytest.mark.parametrize("old, new, message", [
    ("input_threshold_pct_fall : 30.0", "input_threshold_pct_fall : 50.0", "differ"),
    ("slew_upper_threshold_pct_rise : 45.0;", "", "cannot read slew_upper_threshold_pct_rise"),
    ("time_unit : \"1ns\";", "time_unit : \"1 parsec\";", "cannot read time_unit"),
    ("cell (xor2pn_1) {", "cell (xor2pn_1) {{", "cannot be parsed as Liberty"),
])
def test_garbled_liberty_fails(tmp_path, old, new, message):
    path = tmp_path / "case.lib"
    path.write_text(LIBERTY.read_text().replace(old, new))
    with pytest.raises(history.HistoryError, match=message):
        history.read_library(path)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(history.HistoryError, match="does not exist"):
        history.read_library(tmp_path / "ovrail_tt.lib")


# Deck

def pwl_crossings(line, level):
    """Times in ns at which a PWL source line crosses a level."""
    words = re.search(r"PWL\((.*)\)", line)[1].split()
    points = [(float(time.rstrip("n")), float(value)) for time, value in zip(words[::2], words[1::2])]
    found = []
    for (start, low), (end, high) in zip(points, points[1:]):
        if (low - level) * (high - level) < 0:
            found.append(start + (end - start) * (level - low) / (high - low))
    return found


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_pair_crosses_the_input_threshold_at_once(edge):
    library = history.read_library(LIBERTY)
    text = history.deck(B_CASE, B_CASE.points[0], edge, library, PN_PORTS, PAIRS, "y", TT, "models.lib",
                        PN_NETLIST, True)
    sources = {line.split()[0]: line for line in text.splitlines() if line.startswith("V") and "PWL" in line}
    ramp = 0.0531329 / 0.35
    for name in ("rest", "after"):
        pin, partner = pwl_crossings(sources[f"Vp_{name}"], 0.54), pwl_crossings(sources[f"Vn_{name}"], 0.54)
        assert pin == pytest.approx(partner, abs=1e-6)
        assert pin == pytest.approx(history.crossings(name, ramp, 0.3), abs=1e-6)
    # the pin follows the output edge, which the rest run takes first and the after run second
    first = sources["Vp_rest"].split("PWL(")[1].split()[1]
    assert first == ("0" if edge == "rise" else "1.8")
    assert sources["Vp_after"].split("PWL(")[1].split()[1] == ("1.8" if edge == "rise" else "0")
    assert "Xrest y_rest p_rest n_rest lo hi hi 0 hi 0 xor2pn_1" in text


def test_after_edge_starts_six_ns_after_the_opposite_edge_ends():
    ramp = 1.5 / 0.35
    first, second = history.crossings("after", ramp, 0.3)
    # the falling ramp ends 0.3 of a ramp after its crossing and the next falling one starts 0.7 before
    assert (second - 0.7 * ramp) - (first + 0.7 * ramp) == pytest.approx(6.0)
    assert history.crossings("rest", ramp, 0.3) == [first]


def test_port_outside_the_case_fails():
    library = history.read_library(LIBERTY)
    case = history.Case("xor2pn_1", "b", "", ("fall",), ((0.0531329, 0.0026791),))
    with pytest.raises(history.HistoryError, match="port a is neither"):
        history.deck(case, case.points[0], "fall", library, PN_PORTS, PAIRS, "y", TT, "models.lib", PN_NETLIST, True)


# Runs

@pytest.mark.parametrize("script, message", [
    ("exit 0", "4 measurements missing"),
    ("echo 'd_rest = 1e-11'; echo 's_rest = 1e-11'; echo 'd_after = 2e-11'; exit 0", "1 measurements missing"),
    ("echo 'd_rest = -1e-12'; echo 's_rest = 1e-11'; echo 'd_after = 1e-11'; echo 's_after = 1e-11'",
     "the rest edge gives a delay of -1.000 ps"),
    ("echo 'd_rest = 1e-11'; echo 's_rest = x1'; echo 'd_after = 1e-11'; echo 's_after = 1e-11'", "not a number"),
    ("echo 'Error: no such vector t_after'; exit 0", "ngspice failed"),
    ("exit 3", "ngspice failed"),
])
def test_run_without_its_figures_fails(tmp_path, monkeypatch, script, message):
    stub = tmp_path / "bin"
    stub.mkdir()
    (stub / "ngspice").write_text(f"#!/bin/sh\n{script}\n")
    (stub / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{stub}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(history.HistoryError, match=message):
        history.simulate("* deck\n.end\n", tmp_path / "run", "case")


@pytest.fixture(scope="module")
def models():
    path = os.path.join(os.environ.get("PDK_ROOT", ""), ch.MODELS)
    if not os.path.isfile(path):
        pytest.skip("the kit's models are not here")
    return path


def test_both_histories_match_the_characteriser(tmp_path, models):
    # The check's runs against the characteriser's four edges of the b arc at one point, a second simulation
    # written apart from it: edges 0 and 3 of the characteriser rise, 1 and 2 fall, and 0 and 2 come from rest.
    slew, load = B_CASE.points[0]
    entry = {"inputs": ["a", "an", "b", "bn"], "outputs": ["y"], "functions": {"y": "(!a&an&b) | (a&!an&bn)"},
             "pairs": PAIRS, "pass_inputs": ["b", "bn"], "loads_pf": [load * (step + 1) for step in range(7)],
             "library": "pn", "thresholds": {"input": 0.3, "output": 0.3, "slew": [0.1, 0.45]}, "high_level": 0.5}
    cell = ch.make_cell("xor2pn_1", entry, PN_NETLIST)
    cell.loads, cell.slews = [load], (slew,)
    values = ch.simulate(cell, TT, PN_NETLIST, models, tmp_path / "characterize")
    arc = next(arc for arc in cell.arcs() if arc.pin == "b")
    library = history.read_library(LIBERTY)
    found = {edge: history.simulate(history.deck(B_CASE, (slew, load), edge, library, PN_PORTS, PAIRS, "y", TT,
                                                 models, PN_NETLIST, True), tmp_path / edge, edge)
             for edge in ("rise", "fall")}
    numbers = {("rise", "rest"): 0, ("fall", "after"): 1, ("fall", "rest"): 2, ("rise", "after"): 3}
    for (edge, name), number in numbers.items():
        key = f"0_{arc.index}_0_{number}"
        for figure, kind in (("delay", "d"), ("transition", "s")):
            theirs = values[f"{kind}{key}"] * 1e12
            print(f"xor2pn_1 b when !a, y {edge} {name}: {figure} {found[edge][name][figure]:.2f} ps here, "
                  f"{theirs:.2f} ps in the characteriser")
            assert found[edge][name][figure] == pytest.approx(theirs, rel=0.005)
    # the two histories of the fall differ by far more than the tolerance, so a swapped history cannot pass
    assert found["fall"]["after"]["transition"] > 1.1 * found["fall"]["rest"]["transition"]


def test_run_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(history.HistoryError, match="ngspice is not on the PATH"):
        history.simulate("* deck\n.end\n", tmp_path / "run", "case")
