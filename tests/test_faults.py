"""Planted faults"""

import shutil
import subprocess

import pytest

FAULTS = ["a_an_swapped_layout"]


@pytest.mark.parametrize("name", FAULTS)
def test_patch_says_it_is_a_test_bug(root, name):
    first = (root / "tests" / "faults" / f"{name}.patch").read_text().splitlines()[0]
    assert first.lower().startswith("deliberate test bug")


@pytest.mark.parametrize("name", FAULTS)
def test_patch_applies_to_a_copy(root, tmp_path, name):
    copy = tmp_path / "copy"
    shutil.copytree(root / "cells", copy / "cells")
    patch = root / "tests" / "faults" / f"{name}.patch"
    run = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)],
                         cwd=copy, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "FAILED" not in run.stdout and "offset" not in run.stdout
    original = (root / "cells" / "xor2tg_1.draw.toml").read_text()
    patched = (copy / "cells" / "xor2tg_1.draw.toml").read_text()
    assert patched != original


def test_swap_exchanges_only_a_and_an(root, tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(root / "cells", copy / "cells")
    patch = root / "tests" / "faults" / "a_an_swapped_layout.patch"
    subprocess.run(["patch", "-p1", "--batch", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    import tomllib
    before = tomllib.loads((root / "cells" / "xor2tg_1.draw.toml").read_text())["pin"]
    after = tomllib.loads((copy / "cells" / "xor2tg_1.draw.toml").read_text())["pin"]
    names_before = {tuple(pin["box"]): pin["name"] for pin in before}
    names_after = {tuple(pin["box"]): pin["name"] for pin in after}
    changed = {box for box in names_before if names_before[box] != names_after[box]}
    assert sorted(names_before[box] for box in changed) == ["a", "an"]
    assert sorted(names_after[box] for box in changed) == ["a", "an"]
