import math
import re
from pathlib import Path

import pytest

from frond_keeper.rules import KINDS, RuleError, load_rules, parse
from kit import kit_file
from toml_text import toml_value

CASES = Path(__file__).parent / "cases" / "rules"
PERIPHERY = "SkyWater SKY130 periphery rules, rule "
DECK_SOURCE = "as the kit's KLayout deck states it"
MAGIC_SOURCE = "as the kit's Magic rules state it"

# Rules that neither kit tool checks as the periphery rules state them. Magic draws npc
# and hvtp around the shapes, and checks hvtp.4 only as its sum with hvtp.3.
NEITHER_TOOL = {"licon.15", "hvtp.3", "hvtp.4"}

# Names the table used before it took the kit's spelling; the generator must not find them.
OLD_NAMES = ["difftap.2", "nsd.1", "nsd.2", "psd.1", "psd.2"]

GOOD_ROW = {
    "name": "poly.2",
    "layers": ["poly"],
    "kind": "spacing",
    "minimum": 0.21,
    "margin": 0.02,
    "relaxed": 0.23,
    "source": "SkyWater SKY130 periphery rules, rule poly.2",
    "about": "poly to poly",
}
MISSING = object()


def row(**changes):
    result = dict(GOOD_ROW)
    for key, value in changes.items():
        if value is MISSING:
            result.pop(key)
        else:
            result[key] = value
    return result


def table(*rows):
    return "\n\n".join(
        "[[rule]]\n" + "\n".join(f"{key} = {toml_value(value)}" for key, value in item.items())
        for item in rows)


def failure(text):
    with pytest.raises(RuleError) as caught:
        parse(text, "case.toml")
    return str(caught.value)


def kit_text(*parts):
    return kit_file("libs.tech", *parts).read_text()


def stated_name(rule):
    """The name under which the kit file that the row cites states its number."""
    named = re.search(r"\(named (.+?) there", rule.source)
    return named.group(1) if named else rule.name


def deck_rules():
    """Each rule name the KLayout deck reports, with the numbers its messages state (None for none)."""
    text = kit_text("klayout", "drc", "sky130A_mr.drc")
    outputs = re.findall(r"""\.output\(\s*(["'])(.+?)\1\s*,\s*(["'])(.*?)\3\s*\)""", text)
    assert outputs and len(outputs) == text.count(".output("), "some deck outputs were not parsed"
    rules = {}
    for _, name, _, message in outputs:
        numbers = re.findall(r":\s*([0-9]+(?:\.[0-9]+)?)\s*um", message)
        rules.setdefault(name, set()).add(float(numbers[-1]) if numbers else None)
    return rules


# where the value stands among a statement's words
MAGIC_VALUE = {"width": 2, "area": 2, "spacing": 3, "surround": 3, "overhang": 3,
               "extend": 3, "edge4way": 3, "widespacing": 4}


def magic_rules():
    """Each rule name Magic's drc section gives in a message, with (micrometres, message) pairs."""
    text = kit_text("magic", "sky130A.tech")
    section = re.search(r"^drc\s*$(.*?)^end\s*$", text, re.M | re.S)
    assert section, "the Magic tech file has no drc section"
    statements = re.sub(r"\\\n", " ", section.group(1)).splitlines()
    rules = {}
    count = 0
    for statement in statements:
        words = statement.split()
        if not words or words[0] not in MAGIC_VALUE:
            continue
        message = re.search(r'"([^"]*)"', statement)
        assert message, f"Magic rule without a message: {statement.strip()}"
        value = int(statement[:message.start()].split()[MAGIC_VALUE[words[0]]])

        # Magic works in nanometres, and in square nanometres for areas
        scale = 1e6 if words[0] == "area" else 1e3
        name = re.search(r"\(([^()]*)\)\s*$", message.group(1))
        key = name.group(1).strip() if name else message.group(1)
        rules.setdefault(key, []).append((value / scale, message.group(1)))
        count += 1
    assert count > 100, f"only {count} Magic drc rules were read"
    return rules


def magic_drawn_growth(layer, around):
    """The first growth, in micrometres, with which Magic's GDS output draws a layer around a type."""
    text = kit_text("magic", "sky130A.tech")
    blocks = [body for name, types, body
              in re.findall(r"^\s*layer (\w+) (\S+)\s*\n(.*?)^\s*calma", text, re.M | re.S)
              if name == layer and around in types.split(",")]
    assert len(blocks) == 1, f"Magic's output rules draw {layer} around {around} {len(blocks)} times"
    grow = re.search(r"^\s*grow\s+(\d+)", blocks[0], re.M)
    assert grow, f"Magic draws {layer} around {around} without growing it"
    return int(grow.group(1)) / 1e3


def test_packaged_table_rows_are_well_formed():
    rules = load_rules()
    assert len(rules) > 0
    for rule in rules:
        assert rule.name and not any(character.isspace() for character in rule.name)
        assert rule.kind in KINDS, rule.name
        assert rule.layers and all(isinstance(layer, str) and layer for layer in rule.layers), rule.name
        assert rule.minimum >= 0 and rule.margin >= 0, rule.name
        assert rule.relaxed >= rule.minimum, rule.name
        assert math.isclose(rule.relaxed, rule.minimum + rule.margin, abs_tol=1e-9), rule.name
        assert rule.source.startswith(PERIPHERY), rule.name
        assert rule.about.strip(), rule.name
        assert rules[rule.name] is rule
        assert rules.relaxed(rule.name) == rule.relaxed
        assert rules.minimum(rule.name) == rule.minimum
        assert rule.value() == rule.relaxed and rule.value(fallback=True) == rule.minimum


def test_packaged_table_is_read_once():
    assert load_rules() is load_rules()


def test_case_file_loads():
    rules = load_rules(CASES / "two_rows.toml")
    assert [rule.name for rule in rules] == ["poly.1a", "poly.2"]
    assert rules["poly.2"].relaxed == 0.23
    assert rules["poly.2"].layers == ("poly",)


def test_bad_toml_fails():
    message = failure('[[rule]]\nname = "poly.2"\nlayers = ["poly"\n')
    assert "case.toml is not valid TOML" in message


def test_bad_toml_file_fails_and_names_the_file():
    path = CASES / "garbled.toml"
    with pytest.raises(RuleError, match="garbled.toml is not valid TOML"):
        load_rules(path)


@pytest.mark.parametrize("changes, expected", [
    ({"margin": MISSING}, "row 1 (poly.2): missing margin"),
    ({"minimum": MISSING, "about": MISSING}, "row 1 (poly.2): missing minimum, about"),
    ({"name": MISSING}, "row 1: missing name"),
    ({"kind": "length"}, "row 1 (poly.2): kind 'length' is not one of width, spacing"),
    ({"minimum": "0.21"}, "row 1 (poly.2): minimum must be a number, got '0.21'"),
    ({"relaxed": True}, "row 1 (poly.2): relaxed must be a number, got True"),
    ({"margin": float("nan")}, "row 1 (poly.2): margin must be a number, got nan"),
    ({"minimum": -0.21}, "row 1 (poly.2): minimum must not be negative, got -0.21"),
    ({"margin": -0.02, "relaxed": 0.19}, "row 1 (poly.2): margin must not be negative, got -0.02"),
    ({"layers": []}, "row 1 (poly.2): layers must be a list of layer names"),
    ({"layers": "poly"}, "row 1 (poly.2): layers must be a list of layer names"),
    ({"source": " "}, "row 1 (poly.2): source must be a non-empty string"),
    ({"name": "poly. 2"}, "row 1 (poly. 2): name 'poly. 2' must not hold spaces"),
    ({"value": 0.21}, "row 1 (poly.2): unknown keys value"),
    ({"minimum": 0.212, "relaxed": 0.232}, "row 1 (poly.2): minimum 0.212 is not on the 0.005 um grid"),
])
def test_garbled_row_fails_and_names_the_row(changes, expected):
    message = failure(table(row(**changes)))
    assert message.startswith("case.toml, ")
    assert expected in message


def test_garbled_row_is_named_among_good_rows():
    message = failure(table(row(name="poly.1a"), row(name="poly.4", kind="gap")))
    assert "case.toml, row 2 (poly.4): kind 'gap'" in message


def test_area_need_not_lie_on_the_grid():
    rules = parse(table(row(name="li.6", kind="area", minimum=0.0561, margin=0.0, relaxed=0.0561)))
    assert rules["li.6"].minimum == 0.0561


def test_row_that_is_not_a_table_fails():
    assert "case.toml, row 1: a rule row must be a table" in failure("rule = [1]")


def test_empty_table_fails():
    assert "case.toml holds no [[rule]] rows" in failure("")


def test_unknown_top_level_key_fails():
    assert "unknown top-level keys grid" in failure(table(row()) + "\n\n[grid]\nstep = 0.005\n")


def test_unknown_rule_fails_on_lookup():
    rules = load_rules()
    for lookup in (lambda: rules["poly.99"], lambda: rules.relaxed("poly.99"),
                   lambda: rules.minimum("poly.99")):
        with pytest.raises(RuleError, match=r"no rule 'poly\.99' in the rule table frond_keeper/rules/sky130\.toml"):
            lookup()
    assert "poly.99" not in rules


@pytest.mark.parametrize("name", OLD_NAMES)
def test_names_replaced_by_the_kit_spelling_are_gone(name):
    with pytest.raises(RuleError, match="no rule"):
        load_rules()[name]


def test_relaxed_just_below_minimum_fails():
    message = failure(table(row(name="poly.1a", kind="width", minimum=0.15, margin=0.0, relaxed=0.145)))
    assert "row 1 (poly.1a): relaxed value 0.145 is below the kit minimum 0.15" in message


def test_relaxed_equal_to_minimum_passes():
    rules = parse(table(row(name="poly.1a", kind="width", minimum=0.15, margin=0.0, relaxed=0.15)))
    assert rules["poly.1a"].relaxed == rules["poly.1a"].minimum == 0.15


@pytest.mark.parametrize("relaxed", [0.225, 0.235])
def test_relaxed_other_than_minimum_plus_margin_fails(relaxed):
    message = failure(table(row(relaxed=relaxed)))
    assert f"row 1 (poly.2): relaxed value {relaxed} is not the minimum 0.21 plus the margin 0.02" in message


def test_duplicate_rule_fails():
    message = failure(table(row(), row(name="poly.4"), row(minimum=0.21, margin=0.0, relaxed=0.21)))
    assert "case.toml: rule poly.2 appears twice, in rows 1 and 3" in message


def test_missing_table_file_fails(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(RuleError, match=f"cannot read rule table {re.escape(str(path))}: No such file"):
        load_rules(path)


def test_table_file_that_is_not_text_fails(tmp_path):
    path = tmp_path / "binary.toml"
    path.write_bytes(b"[[rule]]\nname = \"\xff\xfe\"\n")
    with pytest.raises(RuleError, match="is not UTF-8 text"):
        load_rules(path)


def test_minimum_matches_the_kit_klayout_deck():
    deck = deck_rules()
    rules = load_rules()
    checked = 0
    for rule in rules:
        kit_name = stated_name(rule)
        if DECK_SOURCE in rule.source:
            assert kit_name in deck, f"{rule.name} claims the KLayout deck, which has no rule {kit_name}"
            checked += 1
        for name in {rule.name, kit_name} & set(deck):
            assert DECK_SOURCE in rule.source, f"the KLayout deck states {name}, so {rule.name} must take it from there"
            stated = deck[name]
            if stated == {None}:
                # the deck states only that one layer covers the other, or another part of the rule
                assert name != kit_name or (rule.kind == "enclosure" and rule.minimum == 0), \
                    f"the KLayout deck states {name} without a number, as a cover rule"
                continue
            assert len(stated) == 1, f"the KLayout deck states {name} as {sorted(stated)}"
            (value,) = stated
            assert math.isclose(rule.minimum, value, abs_tol=1e-9), \
                f"{rule.name}: table {rule.minimum}, KLayout deck {name} {value}"
    assert checked > 0


def test_minimum_matches_the_kit_magic_rules_where_the_deck_lacks_the_rule():
    deck = deck_rules()
    magic = magic_rules()
    for rule in load_rules():
        if DECK_SOURCE in rule.source:
            continue
        kit_name = stated_name(rule)
        assert rule.name not in deck and kit_name not in deck, rule.name
        if rule.name in NEITHER_TOOL:
            assert MAGIC_SOURCE not in rule.source, rule.name
            continue
        assert MAGIC_SOURCE in rule.source, f"{rule.name} is not in the KLayout deck and does not claim Magic"
        assert kit_name in magic, f"{rule.name} claims Magic, whose drc section has no rule {kit_name}"
        values = [value for value, _ in magic[kit_name]]
        assert any(math.isclose(rule.minimum, value, abs_tol=1e-9) for value in values), \
            f"{rule.name}: table {rule.minimum}, Magic {kit_name} {values}"


@pytest.mark.parametrize("name", ["licon.11", "diff/tap.2"])
def test_gate_rules_take_the_standard_cell_value(name):
    # every cell carries areaid.standardc, so Magic reads its transistors as standard-cell devices
    stated = [value for value, message in magic_rules()[name] if "standard cell" in message]
    assert len(stated) == 1, f"Magic states {name} for standard cells as {stated}"
    assert math.isclose(load_rules()[name].minimum, stated[0], abs_tol=1e-9)


def test_hvtp_rules_sum_to_the_magic_gate_spacing():
    rules = load_rules()
    stated = [value for value, _ in magic_rules()["hvtp.4"]]
    assert len(stated) == 1
    assert math.isclose(rules["hvtp.3"].minimum + rules["hvtp.4"].minimum, stated[0], abs_tol=1e-9)


@pytest.mark.parametrize("name, layer, around", [("licon.15", "NPC", "pc"), ("hvtp.3", "HVTP", "scpfethvt")])
def test_drawn_layers_match_the_magic_output_rules(name, layer, around):
    assert math.isclose(load_rules()[name].minimum, magic_drawn_growth(layer, around), abs_tol=1e-9)
