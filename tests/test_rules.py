"""Rule table loader"""

import pytest

from ovrail import rules


def test_table_loads(root):
    table = rules.load(root / "tech" / "rules.toml")
    assert table.height == pytest.approx(4.08)
    assert table.site_width == pytest.approx(0.46)
    assert table.kit("difftap.3") == pytest.approx(0.27)
    assert table.layer("li1") == (67, 20)


def test_missing_file_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="does not exist"):
        rules.load(tmp_path / "none.toml")


def test_unreadable_toml_fails(write_table):
    path = write_table("row_height = 4.08", "row_height = = 4.08")
    with pytest.raises(rules.RuleError, match="cannot be read as TOML"):
        rules.load(path)


def test_garbled_value_fails(write_table):
    path = write_table("row_height = 4.08", 'row_height = "four"')
    with pytest.raises(rules.RuleError, match="row_height must be a number"):
        rules.load(path)


def test_missing_section_fails(write_table):
    path = write_table("[kit]", "[kitless]")
    with pytest.raises(rules.RuleError, match=r"\[kit\] is missing"):
        rules.load(path)


def test_wrong_kit_fails(write_table):
    path = write_table('pdk = "sky130A"', 'pdk = "nokit"')
    with pytest.raises(rules.RuleError, match="'nokit' is not a kit"):
        rules.load(path)


def test_row_height_must_be_whole_tracks(write_table):
    path = write_table("row_height = 4.08", "row_height = 4.10")
    with pytest.raises(rules.RuleError, match="not tracks times track_pitch"):
        rules.load(path)


# Template values on either side of a kit rule
NARROW_TAP_PSDM = [("tap_psdm = [0.455, 1.205]", "tap_psdm = [0.38, 0.76]")]


@pytest.mark.parametrize("old, inside, outside, message", [
    ("diff_margin = 0.135", "diff_margin = 0.135", "diff_margin = 0.134", "difftap.3"),
    ("poly_margin = 0.105", "poly_margin = 0.105", "poly_margin = 0.104", "poly.2"),
    ("li1_margin = 0.085", "li1_margin = 0.085", "li1_margin = 0.084", "li.3"),
    ("nwell_bottom = 1.90", "nwell_bottom = 1.54", "nwell_bottom = 1.539", "difftap.9"),
    ("nwell_bottom = 1.90", "nwell_bottom = 2.44", "nwell_bottom = 2.441", "difftap.8"),
    ("implant_edge = 1.90", "implant_edge = 1.325", "implant_edge = 1.324", "nsd.5a"),
    ("implant_edge = 1.90", "implant_edge = 2.495", "implant_edge = 2.496", "psd.5a"),
    ("tap_psdm = [0.455, 1.205]", "tap_psdm = [0.38, 1.205]", "tap_psdm = [0.379, 1.205]", "nsd.2"),
    ("tap_nsdm = [2.875, 3.625]", "tap_nsdm = [2.875, 3.70]", "tap_nsdm = [2.875, 3.701]", "nsd.2"),
    ("met1_width = 0.48", "met1_width = 0.14", "met1_width = 0.139", "m1.1"),
    ("mcon_pitch = 0.46", "mcon_pitch = 0.36", "mcon_pitch = 0.359", "ct.2"),
])
def test_kit_rule_limits(write_table, old, inside, outside, message):
    also = NARROW_TAP_PSDM if old.startswith("implant_edge") else ()
    rules.load(write_table(old, inside, also))
    with pytest.raises(rules.RuleError, match=message.replace(".", r"\.")):
        rules.load(write_table(old, outside, also))


def test_tap_distance_past_pitch_fails(write_table):
    rules.load(write_table("tapcell_distance = 14", "tapcell_distance = 14.0"))
    with pytest.raises(rules.RuleError, match="max_pitch"):
        rules.load(write_table("tapcell_distance = 14", "tapcell_distance = 14.01"))


def test_negative_kit_value_fails(write_table):
    path = write_table('"li.1" = { rule = "min_width", value = 0.17 }', '"li.1" = { rule = "min_width", value = -0.17 }')
    with pytest.raises(rules.RuleError, match="negative"):
        rules.load(path)


def test_unknown_kit_rule_lookup_fails(root):
    table = rules.load(root / "tech" / "rules.toml")
    with pytest.raises(rules.RuleError, match="not in the table"):
        table.kit("poly.99")
