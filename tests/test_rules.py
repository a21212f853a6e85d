# ----------------------------------------------------------------------------
# test_rules.py: rule table loading and derived values
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from pexdiv.rules import LAYER_NAMES, RULE_NAMES, TEMPLATE_KEYS, RuleError, load_rules

TABLE = Path(__file__).resolve().parent.parent / "tech" / "sg13g2_rules.toml"


@pytest.fixture(scope="module")
def rules():
    return load_rules(TABLE)


# ----------------------------------------------------------------------------
# Committed table
# ----------------------------------------------------------------------------

def test_committed_table_loads(rules):
    assert set(rules.layers) == set(LAYER_NAMES)
    assert set(rules.template) == set(TEMPLATE_KEYS)
    assert set(rules.rules) == set(RULE_NAMES)
    assert rules.layer("Metal1") == (8, 0)
    assert rules.layer("prBoundary") == (189, 4)
    assert rules["Gat.c"] == 0.18


def test_rule_values_used_below(rules):
    values = {"Gat.a": 0.13, "Cnt.a": 0.16, "Cnt.c": 0.07, "Cnt.d": 0.07, "Cnt.f": 0.11,
              "Act.b": 0.21, "V1.a": 0.19, "V1.c": 0.01, "V1.c1": 0.05}
    assert {name: rules[name] for name in values} == values


def test_unknown_names_fail(rules):
    with pytest.raises(RuleError, match="no rule named Gat.z"):
        rules.rule("Gat.z")
    with pytest.raises(RuleError, match="no layer named Metal9"):
        rules.layer("Metal9")


# ----------------------------------------------------------------------------
# Derived values
# ----------------------------------------------------------------------------

def test_contacted_gate_pitch(rules):
    # Gat.a + 2 x Cnt.f + Cnt.a
    assert rules.contacted_gate_pitch == pytest.approx(0.13 + 2 * 0.11 + 0.16)
    assert rules.contacted_gate_pitch == pytest.approx(0.51)


def test_diffusion_break_pitch(rules):
    # Cnt.a + 2 x Cnt.c + Act.b
    assert rules.diffusion_break_pitch == pytest.approx(0.16 + 2 * 0.07 + 0.21)
    assert rules.diffusion_break_pitch == pytest.approx(0.51)


def test_poly_pad(rules):
    # Cnt.a + 2 x Cnt.d
    assert rules.poly_pad == pytest.approx(0.16 + 2 * 0.07)
    assert rules.poly_pad == pytest.approx(0.30)


def test_contact_to_activ_edge(rules):
    # Cnt.a / 2 + Cnt.c
    assert rules.contact_to_activ_edge == pytest.approx(0.16 / 2 + 0.07)
    assert rules.contact_to_activ_edge == pytest.approx(0.15)


def test_via1_landing(rules):
    # V1.a + 2 x V1.c by V1.a + 2 x V1.c1
    assert rules.via1_landing == pytest.approx((0.19 + 2 * 0.01, 0.19 + 2 * 0.05))
    assert rules.via1_landing == pytest.approx((0.21, 0.29))


def test_grid(rules):
    assert rules.grid == 0.005
    assert rules.to_grid(0.48) == 96
    assert rules.snap(0.1234) == 0.125
    assert rules.snap(0.1224) == 0.12
    assert rules.on_grid(0.125)
    assert not rules.on_grid(0.123)


def test_sites(rules):
    assert rules.sites(1.92) == 4
    assert rules.sites(0.48) == 1
    with pytest.raises(RuleError, match="width 1.0 um is not a whole number of sites"):
        rules.sites(1.0)


def test_metal2_tracks(rules):
    # pitch 0.48 from offset 0
    assert rules.metal2_tracks(0.5, 2.0) == [0.96, 1.44, 1.92]
    assert rules.metal2_tracks(0.48, 0.96) == [0.48, 0.96]
    assert rules.metal2_tracks(0.49, 0.95) == []


# ----------------------------------------------------------------------------
# Broken tables
# ----------------------------------------------------------------------------

def test_missing_table_fails(tmp_path):
    with pytest.raises(RuleError, match="is missing"):
        load_rules(tmp_path / "rules.toml")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "rules.toml"
    path.write_text('[rules\n"Gat.c" = 0.18\n')
    with pytest.raises(RuleError, match="is not valid TOML"):
        load_rules(path)


def test_table_without_one_rule_fails(tmp_path):
    path = tmp_path / "rules.toml"
    lines = TABLE.read_text().splitlines(keepends=True)
    path.write_text("".join(line for line in lines if not line.startswith('"Gat.c"')))
    with pytest.raises(RuleError, match="missing entry 'Gat.c'"):
        load_rules(path)


def test_table_without_one_template_key_fails(tmp_path):
    path = tmp_path / "rules.toml"
    lines = TABLE.read_text().splitlines(keepends=True)
    path.write_text("".join(line for line in lines if not line.startswith("rail_width")))
    with pytest.raises(RuleError, match="missing entry 'rail_width'"):
        load_rules(path)


@pytest.mark.parametrize("pair", ["[6, 0, 1]", "[6]", '["6", 0]', "[6.0, 0]"])
def test_layer_not_a_pair_fails(tmp_path, pair):
    path = tmp_path / "rules.toml"
    text = TABLE.read_text()
    assert "Cont        = [6, 0]" in text
    path.write_text(text.replace("Cont        = [6, 0]", f"Cont        = {pair}"))
    with pytest.raises(RuleError, match="layer Cont is not"):
        load_rules(path)


def test_rule_that_is_not_a_number_fails(tmp_path):
    path = tmp_path / "rules.toml"
    path.write_text(TABLE.read_text().replace('"Gat.c"  = 0.18', '"Gat.c"  = "wide"'))
    with pytest.raises(RuleError, match="unreadable value"):
        load_rules(path)
