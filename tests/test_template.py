"""Site LEF and track file"""

import re

import pytest

from ovrail import rules, template


def test_site_lef_takes_the_table(write_table):
    table = rules.load(write_table())
    text = template.site_lef(table)
    assert "SITE ovrail12t" in text
    assert "SIZE 0.460 BY 4.080 ;" in text
    assert "SYMMETRY Y ;" in text
    assert "CLASS CORE ;" in text


def test_site_lef_follows_a_changed_table(write_table):
    table = rules.load(write_table("site_width = 0.46", "site_width = 0.48"))
    assert "SIZE 0.480 BY 4.080 ;" in template.site_lef(table)


def test_tracks_take_the_table(write_table):
    table = rules.load(write_table())
    lines = template.track_file(table).splitlines()
    assert lines[0] == "make_tracks li1 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34"
    layers = [line.split()[1] for line in lines]
    assert layers == ["li1", "met1", "met2", "met3", "met4", "met5"]


def test_tracks_follow_a_changed_table(write_table):
    old = "met4 = { x_offset = 0.46, x_pitch = 0.92"
    table = rules.load(write_table(old, "met4 = { x_offset = 0.46, x_pitch = 1.84"))
    met4 = [line for line in template.track_file(table).splitlines() if " met4 " in line][0]
    assert re.search(r"-x_pitch 1\.84 ", met4)


def test_write_makes_both_files(tmp_path, write_table):
    table = rules.load(write_table())
    written = template.write(table, tmp_path / "tech")
    names = {path.name for path in written}
    assert {"ovrail12t.lef", "tracks.tcl"} <= names
    for path in written:
        assert path.stat().st_size > 0
