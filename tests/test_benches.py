"""Sign-off benches"""

import re
import tomllib

import pytest

from conftest import ROOT


def configuration():
    config = tomllib.loads((ROOT / "signoff" / "ovrail.toml").read_text())
    limits = tomllib.loads((ROOT / "signoff" / "ovrail.limits.toml").read_text())
    return config, limits


def figures_of(bench, limits):
    return sorted(row["figure"].split(".", 1)[1] for row in limits["spec"]
                  if row["figure"].split(".", 1)[0] == bench)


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


def test_a_deck_without_its_figure_is_caught():
    assert "recover" not in printed("* tie\n.control\nop\nprint hi lo\n.endc\n")
    assert {"hi", "lo"} <= printed("* tie\n.control\nop\nprint hi lo\n.endc\n")
