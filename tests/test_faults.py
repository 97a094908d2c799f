"""Planted faults"""

import shutil
import subprocess
import tomllib

import pytest

FAULTS = ["a_an_swapped_layout", "a_an_swapped", "pfet_removed"]


def copy_cells(root, tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(root / "cells", copy / "cells")
    return copy


def apply(root, copy, name):
    patch = root / "tests" / "faults" / f"{name}.patch"
    return subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)],
                          cwd=copy, capture_output=True, text=True)


def pin_names(folder):
    pins = tomllib.loads((folder / "cells" / "xor2tg_1.draw.toml").read_text())["pin"]
    return {tuple(pin["box"]): pin["name"] for pin in pins}


def devices(folder):
    """Each device line of the xor2tg_1 schematic, by name."""
    lines = (folder / "cells" / "xor2tg_1.cdl").read_text().splitlines()
    return {line.split()[0]: line.split() for line in lines if line.startswith("X")}


def assert_pins_swapped(root, copy):
    before, after = pin_names(root), pin_names(copy)
    changed = {box for box in before if before[box] != after[box]}
    assert sorted(before[box] for box in changed) == ["a", "an"]
    assert sorted(after[box] for box in changed) == ["a", "an"]
    print(f"layout source: a and an exchanged on {len(changed)} pins")


@pytest.mark.parametrize("name", FAULTS)
def test_patch_says_it_is_a_test_bug(root, name):
    first = (root / "tests" / "faults" / f"{name}.patch").read_text().splitlines()[0]
    assert first.lower().startswith("deliberate test bug")


@pytest.mark.parametrize("name", FAULTS)
def test_patch_applies_to_a_copy(root, tmp_path, name):
    copy = copy_cells(root, tmp_path)
    run = apply(root, copy, name)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "FAILED" not in run.stdout and "offset" not in run.stdout
    original = (root / "cells" / "xor2tg_1.draw.toml").read_text()
    patched = (copy / "cells" / "xor2tg_1.draw.toml").read_text()
    assert patched != original


def test_layout_swap_leaves_the_schematic(root, tmp_path):
    copy = copy_cells(root, tmp_path)
    assert apply(root, copy, "a_an_swapped_layout").returncode == 0
    assert_pins_swapped(root, copy)
    assert (copy / "cells" / "xor2tg_1.cdl").read_text() == (root / "cells" / "xor2tg_1.cdl").read_text()


def test_swap_in_both_views(root, tmp_path):
    copy = copy_cells(root, tmp_path)
    assert apply(root, copy, "a_an_swapped").returncode == 0
    assert_pins_swapped(root, copy)

    # check that every gate on a or an moved to the other, and nothing else changed
    before, after = devices(root), devices(copy)
    assert before.keys() == after.keys()
    swap = {"a": "an", "an": "a"}
    for device, tokens in before.items():
        assert tokens[2] in swap, f"{device} has its gate on {tokens[2]}"
        assert after[device] == tokens[:2] + [swap[tokens[2]]] + tokens[3:]
    print(f"schematic: gates of {', '.join(sorted(before))} exchanged between a and an")

    # check that the port list is untouched
    ports = [line for line in (copy / "cells" / "xor2tg_1.cdl").read_text().splitlines()
             if line.upper().startswith(".SUBCKT")]
    assert ports == [".SUBCKT xor2tg_1 a an b bn y VGND VNB VPB VPWR"]


def test_swap_refuses_a_changed_schematic(root, tmp_path):
    copy = copy_cells(root, tmp_path)
    schematic = copy / "cells" / "xor2tg_1.cdl"
    schematic.write_text(schematic.read_text().replace("XMN1 b an y", "XMN1 b b y"))
    run = apply(root, copy, "a_an_swapped")
    assert run.returncode != 0
    assert "FAILED" in run.stdout


def test_swap_refuses_a_copy_already_swapped(root, tmp_path):
    copy = copy_cells(root, tmp_path)
    assert apply(root, copy, "a_an_swapped").returncode == 0
    assert apply(root, copy, "a_an_swapped").returncode != 0


def test_pfet_removed_from_both_views(root, tmp_path):
    copy = copy_cells(root, tmp_path)
    run = apply(root, copy, "pfet_removed")
    assert run.returncode == 0, run.stdout + run.stderr
    before, after = devices(root), devices(copy)
    assert set(before) - set(after) == {"XMP1"}
    assert before["XMP1"][1:4] == ["b", "a", "y"] and "pfet" in before["XMP1"][5]
    source = tomllib.loads((copy / "cells" / "xor2tg_1.draw.toml").read_text())
    original = tomllib.loads((root / "cells" / "xor2tg_1.draw.toml").read_text())
    assert len(source["licon"]) == len(original["licon"]) - 1
    print("pfet_removed: XMP1 and its p diffusion, gate and b contact gone")


def test_pfet_removed_copy_draws(root, tmp_path):
    # the patched source must still pass the drawer's template checks, so the fault is judged by the spec rows
    from ovrail import draw, rules
    copy = copy_cells(root, tmp_path)
    assert apply(root, copy, "pfet_removed").returncode == 0
    draw.build("xor2tg_1", copy / "cells" / "xor2tg_1.draw.toml", rules.load(root / "tech" / "rules.toml"),
               tmp_path / "gds")
    assert (tmp_path / "gds" / "xor2tg_1.gds").is_file()


def limits_rows(path):
    return {row["name"]: row for row in tomllib.loads(path.read_text())["spec"]}


def test_swing_limit_raises_one_row_in_a_copy(root, tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(root / "signoff", copy / "signoff")
    run = apply(root, copy, "swing_limit")
    assert run.returncode == 0, run.stdout + run.stderr
    assert "offset" not in run.stdout

    # check that only the minimum of pn_y01 moved, and upward past the specification's 1.35 V
    before = limits_rows(root / "signoff" / "ovrail.limits.toml")
    after = limits_rows(copy / "signoff" / "ovrail.limits.toml")
    assert before.keys() == after.keys()
    changed = [name for name in before if before[name] != after[name]]
    assert changed == ["pn_y01"]
    assert before["pn_y01"]["min"] == 1.35
    assert 1.35 < after["pn_y01"]["min"] < 1.4
    assert {key: value for key, value in after["pn_y01"].items() if key != "min"} == \
        {key: value for key, value in before["pn_y01"].items() if key != "min"}
    print(f"pn_y01: min {before['pn_y01']['min']} V raised to {after['pn_y01']['min']} V in the copy")


def test_swing_limit_says_it_is_a_test_bug(root):
    first = (root / "tests" / "faults" / "swing_limit.patch").read_text().splitlines()[0]
    assert first.lower().startswith("deliberate test bug")


def test_swing_limit_is_a_fault_of_the_sign_off(root):
    faults = tomllib.loads((root / "signoff" / "ovrail.toml").read_text())["fault"]
    entry = [fault for fault in faults if fault["name"] == "swing_limit"]
    assert entry == [{"name": "swing_limit", "patch": "tests/faults/swing_limit.patch", "fails": "spec:pn_y01"}]
