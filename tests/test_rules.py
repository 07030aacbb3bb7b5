import os
import re
from pathlib import Path

import pytest

from stiltra.template import RULES, load_rules

DECKS = {
    "klayout": "klayout/drc/sky130A.lydrc",
    "magic": "magic/sky130A.tech",
}


def kit_file(deck):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit's rule decks can't be read"
    path = Path(root) / "sky130A" / "libs.tech" / DECKS[deck]
    assert path.is_file(), f"no {path}"
    return path.read_text()


def klayout_values(text, name):
    """Values in um of every output of NAME in the KLayout deck."""
    pattern = re.compile(r'output\("' + re.escape(name) + r'",\s*"[^"]*:\s*([0-9.]+)\s*um')
    return [float(value) for value in pattern.findall(text)]


def magic_values(text, name):
    """Values in um of every Magic DRC statement whose message ends in (NAME)."""
    statements = text.replace("\\\n", " ").splitlines()
    values = []
    for statement in statements:
        if statement.rstrip().endswith(f'({name})"'):
            head = statement.split('"')[0].split()
            values += [int(word) / 1000 for word in head if word.isdigit()]
    return values


RULE_TABLE = load_rules()[1]


@pytest.mark.parametrize("key", sorted(RULE_TABLE))
def test_rule_matches_its_deck(key):
    rule = RULE_TABLE[key]
    text = kit_file(rule.deck)
    values = klayout_values(text, rule.name) if rule.deck == "klayout" else magic_values(text, rule.name)
    assert values, f"{rule.name} is not in {DECKS[rule.deck]}"
    assert rule.value in values, f"{rule.name}: the table has {rule.value}, {DECKS[rule.deck]} has {values}"


def test_deck_readers_find_a_known_rule():
    assert klayout_values(kit_file("klayout"), "m1.2") == [0.14]
    assert magic_values(kit_file("magic"), "licon.14") == [0.19]
    assert klayout_values(kit_file("klayout"), "nokit.1") == []


def test_via_pad_matches_the_tech_lef():
    # M1M2_PR pad in the LEF
    flow = os.environ.get("FLOW_HOME")
    assert flow, "FLOW_HOME is not set, so the sky130hd technology LEF can't be read"
    lef = (Path(flow) / "platforms/sky130hd/lef/sky130_fd_sc_hd.tlef").read_text()
    block = re.search(r"VIA M1M2_PR DEFAULT(.*?)END M1M2_PR", lef, re.S).group(1)
    rect = re.search(r"LAYER met1 ;\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", block).groups()
    height = round(float(rect[3]) - float(rect[1]), 6)
    assert height == 0.26
    # Pad from the rule table
    pad = RULE_TABLE["via_width"].value + 2 * RULE_TABLE["met1_enclosure_of_via"].value
    assert round(pad, 6) == height
