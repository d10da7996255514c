import pytest

from glidetrack import rules

from conftest import CASES, ROOT, table_without


def test_table_names_each_row_by_its_rule(table):
    assert table.need("spacing", "poly", "poly") == 210
    assert table.get("spacing", "nwell", "ndiff") == 340
    assert "licon.11" in table


def test_missing_file_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="no such rule table"):
        rules.load(tmp_path / "sky130.toml")


def test_garbled_row_names_file_and_row():
    with pytest.raises(rules.RuleError, match=r"rules_garbled.toml: row 1 \(poly.2\): value must be"):
        rules.load(CASES / "rules_garbled.toml")


def test_unknown_rule_fails():
    with pytest.raises(rules.RuleError, match=r"row 1 \(poly.99\): 'poly.99' is no rule"):
        rules.load(CASES / "rules_unknown.toml")


def test_file_that_is_not_toml_fails():
    with pytest.raises(rules.RuleError, match="not TOML"):
        rules.load(CASES / "rules_not_toml.toml")


def test_row_given_twice_fails(tmp_path):
    text = (ROOT / "rules" / "sky130.toml").read_text()
    path = tmp_path / "twice.toml"
    path.write_text(text + '\n[[rule]]\nname = "poly.2"\nkind = "spacing"\nlayers = ["poly", "poly"]\nvalue = 0.3\n')
    with pytest.raises(rules.RuleError, match="poly.2 is given twice"):
        rules.load(path)


def test_table_builds_from_the_rows_present(tmp_path):
    table = table_without(tmp_path, "poly.2")
    assert "poly.2" not in table
    assert table.get("spacing", "poly", "poly") is None
    assert table.half_spacing(["poly"]) == rules.GRID


def test_values_round_up_to_the_grid():
    rule = rules.Rule("li.3", "spacing", ("li1", "li1"), 0.1701)
    assert rule.nm == 175


@pytest.mark.parametrize("values", [(0.21, 0.3), (0.3, 0.21)])
def test_two_rows_on_one_pair_give_the_larger_in_either_order(tmp_path, values):
    names = ("poly.2", "poly.3")
    rows = [f'[[rule]]\nname = "{name}"\nkind = "spacing"\nlayers = ["poly", "poly"]\nvalue = {value}\n'
            for name, value in zip(names, values)]
    path = tmp_path / "two.toml"
    path.write_text("\n".join(rows))
    assert rules.load(path).get("spacing", "poly", "poly") == 300


def test_value_just_past_its_bound_fails(tmp_path):
    path = tmp_path / "zero.toml"
    path.write_text('[[rule]]\nname = "poly.2"\nkind = "spacing"\nlayers = ["poly", "poly"]\nvalue = 0\n')
    with pytest.raises(rules.RuleError, match="value must be a positive number"):
        rules.load(path)
