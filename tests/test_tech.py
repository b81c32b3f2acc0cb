"""Layer numbers and rule values against the PDK."""

import json
import os
import re
from decimal import Decimal
from functools import lru_cache
from pathlib import Path
from xml.etree import ElementTree

import pytest

from bide.tech import AREAS, LAYERS, RULES

CASES = Path(__file__).parent / "cases"
DECK_CALL = 'output("'
DECK_LINE = re.compile(r'output\("([^"]+)",\s*"([^"]*)"\)')
DECK_VALUE = re.compile(r"=\s*(\d+(?:\.\d+)?)$")


def read_layer_table(path):
    """Layer name to (GDS layer, datatype) from a KLayout .lyp file."""
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise ValueError(f"{path}: not a layer table ({error})") from error
    if root.tag != "layer-properties":
        raise ValueError(f"{path}: top element is <{root.tag}>, not <layer-properties>")

    table = {}
    for entry in root.iter("properties"):
        name = (entry.findtext("name") or "").strip()
        source = (entry.findtext("source") or "").strip()
        match = re.fullmatch(r"(\d+)/(\d+)", source)
        if not name or not match:
            raise ValueError(f"{path}: cannot read layer {name!r} with source {source!r}")
        if name in table:
            raise ValueError(f"{path}: layer {name} is listed twice")
        table[name] = (int(match[1]), int(match[2]))
    if not table:
        raise ValueError(f"{path}: no layers")
    return table


def unique_keys(pairs):
    table = {}
    for key, value in pairs:
        if key in table:
            raise ValueError(f"key {key} stands twice")
        table[key] = value
    return table


def read_rule_table(path):
    """Rule name to value from the kit's JSON rule table, in um or um2 as the kit gives them."""
    text = Path(path).read_text(encoding="utf-8")
    try:
        data = json.loads(text, parse_float=Decimal, parse_int=Decimal, object_pairs_hook=unique_keys)
    except ValueError as error:
        raise ValueError(f"{path}: not a rule table ({error})") from error

    rules = data.get("drc_rules") if isinstance(data, dict) else None
    if not isinstance(rules, dict) or not rules:
        raise ValueError(f"{path}: no drc_rules table")
    return rules


def read_deck_rules(path):
    """Rule name to (value, unit) from the output lines of a KLayout rule deck, value None where the text gives none."""
    rules = {}
    for number, line in enumerate(Path(path).read_text(encoding="utf-8").splitlines(), 1):
        found = DECK_LINE.findall(line)
        if len(found) != line.count(DECK_CALL):
            raise ValueError(f"{path}:{number}: cannot read {line.strip()!r}")
        for name, text in found:
            if name in rules:
                raise ValueError(f"{path}:{number}: rule {name} stands twice")
            value = DECK_VALUE.search(text)
            unit = "um2" if "(µm²)" in text else "um"
            rules[name] = (Decimal(value[1]) if value else None, unit)
    if not rules:
        raise ValueError(f"{path}: no rule lines")
    return rules


def table_key(name):
    """Key of a rule in the kit's JSON table."""
    layer, rule = name.split(".", 1)

    # the kit's table gives the Metal2 to Metal5 rules once, as Mn_a, Mn_b and so on
    if layer == "M2":
        layer = "Mn"
    return f"{layer}_{rule}"


def check_rule(name, value, unit, table, deck):
    """Kit files that hold the rule, each with this value. Refuses a rule that neither holds."""
    holders = []

    # compare with the JSON table
    key = table_key(name)
    if key in table:
        kit_value = table[key]
        if not isinstance(kit_value, Decimal):
            raise ValueError(f"{name}: the rule table gives {key} as {kit_value!r}, not a number")
        if kit_value != value:
            raise ValueError(f"{name} is {value} {unit}, the rule table gives {key} = {kit_value}")
        holders.append("table")

    # compare with the deck text
    if name in deck:
        kit_value, kit_unit = deck[name]
        if kit_value is None:
            raise ValueError(f"{name}: the deck's text gives no value")
        if kit_unit != unit:
            raise ValueError(f"{name} is in {unit}, the deck gives it in {kit_unit}")
        if kit_value != value:
            raise ValueError(f"{name} is {value} {unit}, the deck gives {kit_value}")
        holders.append("deck")

    if not holders:
        raise ValueError(f"{name} is in neither the rule table nor the deck")
    return holders


def bf33_value(name, unit):
    """A value of RULES (nm) or AREAS (um2) in the kit's units."""
    if unit == "um":
        return Decimal(RULES[name]) / 1000
    return Decimal(repr(AREAS[name]))


def kit_file(*parts):
    # a missing PDK must fail the run, never skip it
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    path = Path(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", *parts)
    assert path.is_file(), f"{path} is missing"
    return path


@lru_cache(maxsize=None)
def kit_layers():
    return read_layer_table(kit_file("sg13g2.lyp"))


@lru_cache(maxsize=None)
def kit_rule_table():
    return read_rule_table(kit_file("drc", "rule_decks", "sg13g2_tech_default.json"))


@lru_cache(maxsize=None)
def kit_deck_rules():
    return read_deck_rules(kit_file("drc", "rule_decks", "sg13g2_maximal.drc"))


@pytest.mark.parametrize("name", sorted(LAYERS))
def test_layer_matches_kit(name):
    table = kit_layers()
    assert name in table, f"{name} is not in the kit's layer table"
    assert LAYERS[name] == table[name]


def test_kit_table_is_read():
    table = kit_layers()
    assert table["Activ.drawing"] == (1, 0)
    assert len(table) > len(LAYERS)


@pytest.mark.parametrize("case", ["garbled.lyp", "garbled_source.lyp"])
def test_garbled_table_is_refused(case):
    with pytest.raises(ValueError, match=re.escape(case)):
        read_layer_table(CASES / case)


@pytest.mark.parametrize("name, unit", [(name, "um") for name in sorted(RULES)] + [(name, "um2") for name in sorted(AREAS)])
def test_rule_matches_kit(name, unit):
    value = bf33_value(name, unit)
    holders = check_rule(name, value, unit, kit_rule_table(), kit_deck_rules())
    print(f"{name} = {value} {unit} in the kit's {' and '.join(holders)}")


def test_kit_rule_files_are_read():
    assert kit_rule_table()["Act_a"] == Decimal("0.15")
    assert kit_deck_rules()["M2.c1"] == (Decimal("0.05"), "um")
    assert kit_deck_rules()["M2.d"] == (Decimal("0.144"), "um2")


def test_metal2_rules_take_the_metaln_keys():
    assert table_key("M2.c1") == "Mn_c1"
    assert table_key("M1.c1") == "M1_c1"
    assert table_key("pSD.c1") == "pSD_c1"


@pytest.mark.parametrize("name, unit, holders", [
    ("M2.c", "um", ["table", "deck"]),
    ("M2.c1", "um", ["deck"]),
    ("M2.d", "um2", ["table", "deck"]),
    ("Act.a", "um", ["table"]),
])
def test_case_rule_is_found(name, unit, holders):
    table = read_rule_table(CASES / "rules_table.json")
    deck = read_deck_rules(CASES / "rules_deck.drc")
    assert check_rule(name, bf33_value(name, unit), unit, table, deck) == holders


@pytest.mark.parametrize("case", ["rules_table_above.json", "rules_table_below.json"])
def test_table_value_past_bf33_is_refused(case):
    table = read_rule_table(CASES / case)
    deck = read_deck_rules(CASES / "rules_deck.drc")
    with pytest.raises(ValueError, match="rule table gives Mn_c = "):
        check_rule("M2.c", bf33_value("M2.c", "um"), "um", table, deck)


@pytest.mark.parametrize("case", ["rules_deck_above.drc", "rules_deck_below.drc"])
def test_deck_value_past_bf33_is_refused(case):
    table = read_rule_table(CASES / "rules_table.json")
    deck = read_deck_rules(CASES / case)
    with pytest.raises(ValueError, match="the deck gives "):
        check_rule("M2.c1", bf33_value("M2.c1", "um"), "um", table, deck)


@pytest.mark.parametrize("name, table_case, deck_case", [
    ("Act.a", "rules_table_missing.json", "rules_deck.drc"),
    ("M2.c1", "rules_table.json", "rules_deck_no_m2c1.drc"),
])
def test_rule_in_neither_file_is_refused(name, table_case, deck_case):
    table = read_rule_table(CASES / table_case)
    deck = read_deck_rules(CASES / deck_case)
    with pytest.raises(ValueError, match="in neither"):
        check_rule(name, bf33_value(name, "um"), "um", table, deck)


def test_table_text_value_is_refused():
    table = read_rule_table(CASES / "rules_table_text.json")
    with pytest.raises(ValueError, match="not a number"):
        check_rule("M2.c", bf33_value("M2.c", "um"), "um", table, {})


def test_deck_text_without_value_is_refused():
    deck = read_deck_rules(CASES / "rules_deck_no_value.drc")
    with pytest.raises(ValueError, match="gives no value"):
        check_rule("M2.c1", bf33_value("M2.c1", "um"), "um", {}, deck)


@pytest.mark.parametrize("name, unit", [("M2.c1", "um"), ("M2.d", "um2")])
def test_deck_unit_other_than_bf33_is_refused(name, unit):
    deck = read_deck_rules(CASES / "rules_deck_units.drc")
    with pytest.raises(ValueError, match="the deck gives it in"):
        check_rule(name, bf33_value(name, unit), unit, {}, deck)


@pytest.mark.parametrize("case, reason", [
    ("rules_table_garbled.json", "not a rule table"),
    ("rules_table_twice.json", "stands twice"),
    ("rules_table_list.json", "no drc_rules table"),
    ("rules_table_no_rules.json", "no drc_rules table"),
    ("rules_table_rules_list.json", "no drc_rules table"),
    ("rules_table_empty.json", "no drc_rules table"),
])
def test_garbled_rule_table_is_refused(case, reason):
    with pytest.raises(ValueError, match=f"{re.escape(case)}.*{reason}"):
        read_rule_table(CASES / case)


@pytest.mark.parametrize("case, reason", [
    ("rules_deck_twice.drc", "stands twice"),
    ("rules_deck_split.drc", "cannot read"),
    ("rules_deck_empty.drc", "no rule lines"),
])
def test_garbled_deck_is_refused(case, reason):
    with pytest.raises(ValueError, match=f"{re.escape(case)}.*{reason}"):
        read_deck_rules(CASES / case)


@pytest.mark.parametrize("reader, case", [
    (read_rule_table, "rules_table_absent.json"),
    (read_deck_rules, "rules_deck_absent.drc"),
])
def test_missing_rule_file_is_refused(reader, case):
    with pytest.raises(FileNotFoundError):
        reader(CASES / case)


def test_kit_file_without_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(AssertionError, match="PDK_ROOT is not set"):
        kit_file("drc", "rule_decks", "sg13g2_maximal.drc")


def test_kit_file_missing_from_the_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(AssertionError, match="is missing"):
        kit_file("drc", "rule_decks", "sg13g2_tech_default.json")
