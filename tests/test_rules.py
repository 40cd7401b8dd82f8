import functools
import json
import re
import shutil
from pathlib import Path

import pytest

from sedge import ROOT
from sedge import rules as rules_module
from sedge.rules import NOTE, TABLE, USED, RuleError, Rules, deck_dir, load_rules, read_deck, write_table

BASIC = Path(__file__).parent / "cases/rules/basic"


def deck(tmp_path, values=(), maximal=()):
    folder = tmp_path / "deck"
    shutil.copytree(BASIC, folder)
    for name, edits in ((rules_module.VALUES, values), (rules_module.MAXIMAL, maximal)):
        path = folder / name
        text = path.read_text()
        for old, new in edits:
            assert old in text, old
            text = text.replace(old, new)
        path.write_text(text)
    return folder


@functools.cache
def read_kit():
    return read_deck(deck_dir())


def installed():
    # fail rather than skip, so a machine without the kit cannot pass these checks
    try:
        return read_kit()
    except RuleError as error:
        pytest.fail(f"installed kit cannot be read: {error}")


# small deck

def test_basic_deck(tmp_path):
    table = read_deck(BASIC)
    rules = Rules(table)
    assert rules.grid == 0.005
    assert rules["Cnt.e"] == 0.14
    assert table["rules"]["Cnt.e"]["file"] == "feol/5_14_cont.drc"
    assert table["rules"]["Cnt.e"]["line"] == 2
    assert table["rules"]["Cnt.e"]["description"] == "Min. Cont on GatPoly space to Activ is 0.14 um"
    assert table["rules"]["Cnt.e"]["kind"] == "space"
    assert table["rules"]["Gat.c"]["layers"] == ["GatPoly", "Activ"]
    assert (rules["M1.e"], rules.extra("M1.e", "width"), rules.extra("M1.e", "run_length")) == (0.22, 0.3, 1.0)
    assert [rules[f"M{n}.c"] for n in range(2, 6)] == [0.005, 0.01, 0.005, 0.005]
    assert table["disagree"] == []

    write_table(table, tmp_path / "table.json")
    written = json.loads((tmp_path / "table.json").read_text())
    assert next(iter(written)) == "generated" and written["generated"] == NOTE
    assert load_rules(tmp_path / "table.json")["Gat.c"] == 0.18


def test_missing_rule():
    rules = Rules(read_deck(BASIC))
    with pytest.raises(RuleError, match=r"Cnt\.z"):
        rules.value("Cnt.z")
    with pytest.raises(RuleError, match=r"M1\.e"):
        rules.extra("M1.e", "pitch")


@pytest.mark.parametrize("name, value", [("Gat.d", 0.07), ("Cnt.f", 0.11), ("M2.c1", 0.05)])
def test_one_source(name, value):
    rules = Rules(read_deck(BASIC))
    assert rules[name] == value


@pytest.mark.parametrize("values, maximal, name", [
    ([('"Cnt_e": 0.14', '"Cnt_e": "0.1x"')], [], "Cnt.e"),
    ([('"M1_e_w": 0.3', '"M1_e_w": true')], [], "M1.e"),
    ([], [("GatPoly = 0.11", "GatPoly = 0.1.4")], "Cnt.f"),
    ([], [("(end cap) = 0.18", "(end cap) = 0.18 um")], "Gat.c"),
    ([], [("to GatPoly = 0.11", "to GatPoly 0.11")], "Cnt.f"),
])
def test_garbled_value(tmp_path, values, maximal, name):
    with pytest.raises(RuleError, match=name.replace(".", r"\.")):
        read_deck(deck(tmp_path, values, maximal))


@pytest.mark.parametrize("line", [
    'end.().output("Cnt.f" "Min. Cont on Activ space to GatPoly = 0.11")',
    "end.().output('Cnt.f', 'Min. Cont on Activ space to GatPoly = 0.11')",
    'end.().output("Cnt.f", "Min. Cont on Activ space to GatPoly = 0.11"',
    'end.().output("Cnt", "Min. Cont on Activ space to GatPoly = 0.11")',
])
def test_unreadable_output(tmp_path, line):
    old = 'end.().output("Cnt.f", "Min. Cont on Activ space to GatPoly = 0.11")'
    with pytest.raises(RuleError, match="Cnt"):
        read_deck(deck(tmp_path, maximal=[(old, line)]))


def test_statement_rules():
    # an output without "= value" is a statement rule and never yields a number
    table = read_deck(BASIC)
    rules = Rules(table)
    assert table["rules"]["Gat.f"]["value"] is None
    assert table["rules"]["Gat.f"]["kind"] == "other"
    for name in ("Gat.f", "LBE.h"):
        with pytest.raises(RuleError, match=name.replace(".", r"\.")):
            rules.value(name)


@pytest.mark.parametrize("values, maximal", [
    ([('"Gat_c": 0.18', '"Gat_c": 0.2')], []),
    ([], [("(end cap) = 0.18", "(end cap) = 0.2")]),
])
def test_disagreement(tmp_path, values, maximal):
    table = read_deck(deck(tmp_path, values, maximal))
    assert table["disagree"] == ["Gat.c"]
    sources = table["rules"]["Gat.c"]["sources"]
    assert sorted([sources["json"]["value"], sources["maximal"]["value"]]) == [0.18, 0.2]
    write_table(table, tmp_path / "table.json")
    rules = load_rules(tmp_path / "table.json")
    with pytest.raises(RuleError, match=r"Gat\.c"):
        rules["Gat.c"]
    assert rules["Cnt.f"] == 0.11


def test_missing_kit(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuleError, match="PDK_ROOT"):
        deck_dir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(RuleError, match="no DRC deck"):
        deck_dir()
    with pytest.raises(SystemExit, match="no DRC deck"):
        rules_module.main(["--output", str(tmp_path / "table.json")])
    with pytest.raises(RuleError):
        read_deck(tmp_path / "nokit")


# installed kit

def test_kit_values():
    kit = installed()
    rules = Rules(kit)
    assert rules["Gat.c"] == 0.18
    assert rules["Cnt.f"] == 0.11
    assert rules["LU.b"] == 20
    assert (rules["M1.e"], rules.extra("M1.e", "width"), rules.extra("M1.e", "run_length")) == (0.22, 0.3, 1.0)
    assert kit["rules"]["M2.c"]["sources"]["json"]["key"] == "Mn_c"
    assert rules["NW.c"] == rules["NW.d"] == 0.31


def test_kit_disagreements():
    kit = installed()
    assert kit["disagree"] == ["AFil.b", "GFil.j"]
    sources = kit["rules"]["AFil.b"]["sources"]
    assert (sources["json"]["value"], sources["maximal"]["value"]) == (1.0, 0.42)
    sources = kit["rules"]["GFil.j"]["sources"]
    assert (sources["json"]["value"], sources["maximal"]["value"]) == (20.0, 0.18)


def test_kit_used_rules():
    kit = installed()
    rules = Rules(kit)
    failed = []
    for name in USED:
        try:
            rules.value(name)
        except RuleError as error:
            failed.append(str(error))
    assert not failed


def test_committed_table():
    kit = installed()
    committed = json.loads(TABLE.read_text())
    assert committed.pop("generated") == NOTE
    assert committed == kit


def test_code_asks_only_for_listed_rules():
    asked = set()
    for source in (ROOT / "sedge").glob("*.py"):
        asked |= set(re.findall(r'(?:rule|value|extra)\("([A-Za-z0-9]+\.[A-Za-z0-9.]+)"', source.read_text()))
    assert asked, "no rule request found in the code"
    assert asked <= set(USED), f"asked for but not in USED: {sorted(asked - set(USED))}"
