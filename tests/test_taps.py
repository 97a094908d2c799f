"""Tap rule check"""

import os
import random
import shutil
import subprocess
import sys
from fractions import Fraction

import pytest

from ovrail import rules as rule_table
from ovrail import taps


@pytest.fixture
def rules(root):
    return rule_table.load(root / "tech" / "rules.toml")


@pytest.fixture
def check(root, rules):
    """Results of a case by name, or of a DEF by path, keyed by row."""
    def run(case):
        path = case if not isinstance(case, str) else root / "tests" / "cases" / f"taps_{case}.def"
        _, results = taps.check(path, root / "lef" / "tap_1.lef", rules)
        for result in results:
            print(taps.row_line(result))
        return {result.row.name: result for result in results}
    return run


@pytest.fixture
def edited(root, tmp_path):
    """Write a copy of a case with one piece of text replaced."""
    def write(case, old, new):
        text = (root / "tests" / "cases" / f"taps_{case}.def").read_text()
        assert old in text, f"{old!r} is not in taps_{case}.def"
        path = tmp_path / f"{case}.def"
        path.write_text(text.replace(old, new, 1))
        return path
    return write


def breaches(results):
    return [breach.text for result in results.values() for breach in result.breaches]


def command(root, *arguments, cwd=None):
    environment = dict(os.environ, PYTHONPATH=str(root / "src"))
    return subprocess.run([sys.executable, *arguments], cwd=cwd or root, env=environment,
                          capture_output=True, text=True)


def test_cases_assume_the_rule_table(root, rules):
    # every case below is drawn for these values
    assert rules.template["taps"]["cell"] == "tap_1"
    assert rules.template["taps"]["max_pitch"] == 28.0
    assert rules.template["taps"]["max_end"] == 28.0
    assert rules.site_width == 0.46
    assert taps.lef_width(root / "lef" / "tap_1.lef", "tap_1") == Fraction("0.46")


def test_pitch_at_limit_holds(check):
    results = check("pitch_at_limit")
    assert breaches(results) == []
    assert results["ROW_0"].largest == (28, "TAP_0_0", "TAP_0_1")
    assert results["ROW_1"].largest == (28, "TAP_1_0", "TAP_1_1")


def test_pitch_one_step_over_breaks(check):
    results = check("pitch_over")
    assert [breach.text for breach in results["ROW_0"].breaches] == [
        "taps TAP_0_0 and TAP_0_1 stand 28.005 um apart, over the 28.000 um pitch limit"]
    assert results["ROW_1"].breaches == []


def test_ends_at_limit_hold(check):
    results = check("end_at_limit")
    assert breaches(results) == []
    assert results["ROW_0"].left == 28
    assert results["ROW_1"].right == 28
    assert (results["ROW_2"].left, results["ROW_2"].right) == (18, 28)


def test_ends_one_step_over_break(check):
    results = check("end_over")
    assert breaches(results) == [
        "its left end lies 28.005 um from tap TAP_0_0, over the 28.000 um end limit",
        "its right end lies 28.005 um from tap TAP_1_1, over the 28.000 um end limit",
        "its right end lies 28.005 um from tap TAP_2_0, over the 28.000 um end limit"]


def test_flipped_taps_at_limit_hold(check):
    # an S or FN tap measured from its right edge would stand 28.460 um from its neighbour here
    results = check("flipped_at_limit")
    assert breaches(results) == []
    assert [results[row].largest[0] for row in ("ROW_0", "ROW_1")] == [28, 28]


def test_flipped_taps_one_step_over_break(check):
    # and 27.545 um here, which would pass
    results = check("flipped_over")
    assert breaches(results) == [
        "taps TAP_0_0 and TAP_0_1 stand 28.005 um apart, over the 28.000 um pitch limit",
        "taps TAP_1_0 and TAP_1_1 stand 28.005 um apart, over the 28.000 um pitch limit"]


def summary(results):
    return {name: (result.taps, result.largest, result.left, result.right, [breach.text for breach in result.breaches])
            for name, result in results.items()}


def test_listing_order_does_not_matter(root, tmp_path, check):
    ascending = summary(check("order_ascending"))
    assert summary(check("order_descending")) == ascending

    # check the picks, whose names do not sort as their places do
    assert ascending["ROW_0"][1] == (Fraction("28.005"), "TAP_7", "TAP_2")
    assert ascending["ROW_1"][1] == (Fraction("27.5"), "TAP_1", "TAP_4")
    assert ascending["ROW_0"][4] == ["taps TAP_7 and TAP_2 stand 28.005 um apart, over the 28.000 um pitch limit"]
    assert ascending["ROW_1"][4] == []

    # shuffle the component lines with a fixed seed
    lines = (root / "tests" / "cases" / "taps_order_ascending.def").read_text().splitlines()
    first = next(index for index, line in enumerate(lines) if line.startswith("COMPONENTS"))
    last = lines.index("END COMPONENTS")
    shuffler = random.Random(7)
    for attempt in range(4):
        components = lines[first + 1:last]
        shuffler.shuffle(components)
        path = tmp_path / f"shuffled_{attempt}.def"
        path.write_text("\n".join(lines[:first + 1] + components + lines[last:]) + "\n")
        print(f"shuffle {attempt}: {' '.join(line.split()[1] for line in components)}")
        assert summary(check(path)) == ascending


def test_one_tap_rows_hold(check):
    results = check("one_per_row")
    assert breaches(results) == []
    assert all(result.largest is None and result.left == result.right == 23 for result in results.values())


def test_other_sections_are_passed_over(check):
    results = check("sections")
    assert breaches(results) == []
    assert [len(result.taps) for result in results.values()] == [3, 2]


@pytest.mark.parametrize("case, message", [
    ("no_components", "no COMPONENTS section"),
    ("no_taps", "COMPONENTS holds no tap_1"),
    ("no_rows", "no ROW statements"),
    ("off_row", "tap TAP_0_2 at (57.380, 6.000) stands on no row"),
    ("row_without_tap", "row ROW_1 has no tap_1"),
    ("garbled", "cut short or garbled"),
])
def test_unusable_def_fails(check, case, message):
    with pytest.raises(taps.TapError, match=message.replace("(", r"\(").replace(")", r"\)")):
        check(case)


def test_missing_def_fails(check, tmp_path):
    with pytest.raises(taps.TapError, match="does not exist"):
        check(tmp_path / "parity.def")


@pytest.mark.parametrize("old, new, message", [
    ("PLACED ( 29380 4080 ) N", "PLACED ( 29380 ) N", "cannot read the placement of component TAP_0_1"),
    ("PLACED ( 29380 4080 ) N", "PLACED ( 29.38 4080 ) N", "whole number of database units"),
    ("PLACED ( 29380 4080 ) N", "UNPLACED", "TAP_0_1 is UNPLACED, so it stands on no row"),
    ("PLACED ( 29380 4080 ) N", "PLACED ( 29380 4080 ) E", r"TAP_0_1 is turned \(E\)"),
    ("PLACED ( 29380 4080 ) N", "PLACED ( 29380 4080 ) Q", "orientation 'Q'"),
    ("PLACED ( 57380 4080 ) N", "PLACED ( 61000 4080 ) N", "TAP_0_2 at .* stands on no row"),
    ("COMPONENTS 7 ;", "COMPONENTS 8 ;", "declares 8 and lists 7"),
    ("UNITS DISTANCE MICRONS 1000 ;", "", "a ROW comes before UNITS"),
    ("UNITS DISTANCE MICRONS 1000 ;", "UNITS DISTANCE MICRONS 0 ;", "MICRONS is 0"),
    ("ovrail12t 1380 4080 N", "othersite 1380 4080 N", "on site othersite, not ovrail12t"),
    ("4080 N DO 130 BY 1 STEP 460 0", "4080 N DO 130 BY 2 STEP 460 0", "not a horizontal row"),
    ("4080 N DO 130 BY 1 STEP 460 0", "4080 N DO 130 BY 1 STEP 500 0", "not the site width of 460"),
    ("4080 N DO 130 BY 1 STEP 460 0", "4080 N", "needs DO count BY 1 STEP"),
    ("ROW ROW_1", "ROW ROW_0", "two rows are named ROW_0"),
    ("END DESIGN", "", "no END DESIGN"),
    ("END COMPONENTS", "", "'NETS 0 ;' where a component or END COMPONENTS belongs"),
])
def test_garbled_statement_fails(check, edited, old, new, message):
    with pytest.raises(taps.TapError, match=message):
        check(edited("pitch_at_limit", old, new))


def test_missing_lef_fails(root, rules, tmp_path):
    with pytest.raises(taps.TapError, match="does not exist"):
        taps.check(root / "tests" / "cases" / "taps_pitch_at_limit.def", tmp_path / "tap_1.lef", rules)


@pytest.mark.parametrize("old, new, message", [
    ("SIZE 0.460 BY 4.080 ;", "SIZE 0.460 4.080 ;", "cannot read the SIZE line"),
    ("SIZE 0.460 BY 4.080 ;", "SIZE 0.000 BY 4.080 ;", "cannot read the SIZE line"),
    ("MACRO tap_1", "MACRO tap_2", "no SIZE for macro tap_1"),
])
def test_garbled_lef_fails(root, rules, tmp_path, old, new, message):
    lef = tmp_path / "tap_1.lef"
    lef.write_text((root / "lef" / "tap_1.lef").read_text().replace(old, new))
    with pytest.raises(taps.TapError, match=message):
        taps.check(root / "tests" / "cases" / "taps_pitch_at_limit.def", lef, rules)


def test_command_passes_a_good_def(root):
    run = command(root, "-m", "ovrail.taps", "tests/cases/taps_pitch_at_limit.def")
    print(run.stdout)
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.splitlines()[-1].startswith("taps: PASS, each of the 2 rows holds the tap_1 rule")


def test_command_fails_a_broken_row(root):
    run = command(root, "-m", "ovrail.taps", "tests/cases/taps_pitch_over.def")
    print(run.stdout)
    assert run.returncode == 1
    assert ("taps: row ROW_0 breaks the rule, taps TAP_0_0 and TAP_0_1 stand 28.005 um apart, "
            "over the 28.000 um pitch limit") in run.stdout.splitlines()
    assert run.stdout.splitlines()[-1].startswith("taps: FAIL, 1 of 2 rows breaks the tap_1 rule")


@pytest.mark.parametrize("path, message", [
    ("build/block/none.def", "taps: DEF build/block/none.def does not exist"),
    ("tests/cases/taps_garbled.def", "taps: tests/cases/taps_garbled.def: a component never ends with a semicolon"),
])
def test_command_fails_an_unusable_def_in_one_line(root, path, message):
    run = command(root, "-m", "ovrail.taps", path)
    print(run.stderr)
    assert run.returncode == 1
    assert "Traceback" not in run.stderr
    assert len(run.stderr.splitlines()) == 1 and run.stderr.startswith(message)
    assert "PASS" not in run.stdout


def plant(root, folder, *arguments):
    return command(root, str(root / "tests" / "faults" / "move_tap.py"), *arguments,
                   "--lef", str(root / "lef" / "tap_1.lef"), "--rules", str(root / "tech" / "rules.toml"), cwd=folder)


def test_fault_says_it_is_a_test_bug(root):
    first = (root / "tests" / "faults" / "move_tap.py").read_text().splitlines()[0]
    assert first.lstrip('"').lower().startswith("deliberate test bug")


@pytest.mark.parametrize("case", ["pitch_at_limit", "sections", "end_at_limit"])
def test_fault_breaks_a_passing_def(root, tmp_path, check, case):
    # copy the case to where the fault looks by default
    original = root / "tests" / "cases" / f"taps_{case}.def"
    target = tmp_path / "build" / "block" / "parity.def"
    target.parent.mkdir(parents=True)
    shutil.copy(original, target)
    assert breaches(check(target)) == []

    run = plant(root, tmp_path)
    print(run.stdout)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "deliberate test bug" in run.stdout and "move_tap: moved TAP_" in run.stdout

    # check that one tap line changed and that the row now breaks the pitch
    before, after = original.read_text().splitlines(), target.read_text().splitlines()
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert len(before) == len(after) and len(changed) == 1
    assert changed[0][0].split()[:3] == changed[0][1].split()[:3]
    found = breaches(check(target))
    assert len(found) == 1 and "pitch limit" in found[0]

    run = command(root, "-m", "ovrail.taps", str(target))
    assert run.returncode == 1 and "taps: FAIL" in run.stdout


def test_fault_fails_loudly_without_a_row_of_two_taps(root, tmp_path):
    target = tmp_path / "parity.def"
    shutil.copy(root / "tests" / "cases" / "taps_one_per_row.def", target)
    run = plant(root, tmp_path, str(target))
    print(run.stderr)
    assert run.returncode == 1
    assert "move_tap: FAILED, no row" in run.stderr
    assert target.read_text() == (root / "tests" / "cases" / "taps_one_per_row.def").read_text()


def test_fault_fails_loudly_on_a_missing_def(root, tmp_path):
    run = plant(root, tmp_path)
    assert run.returncode == 1
    assert "move_tap: FAILED, DEF build/block/parity.def does not exist" in run.stderr
