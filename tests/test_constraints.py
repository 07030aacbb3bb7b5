from dataclasses import replace
from fractions import Fraction

import pytest

from stiltra.retarget import constraints
from stiltra.retarget.constraints import ConstraintError, Graph, Item, Rules, VerticalMap
from stiltra.template import Rule

from built_cells import SC8, SC16

RULES = Rules(SC16)


def rule(name):
    """A rule's value in grid units, found by the rule's own name."""
    values = [RULES.r[key] for key, entry in SC16.rules.items() if entry.name == name]
    assert len(values) == 1, name
    return values[0]


# Band map

@pytest.mark.parametrize("ratios", [(2, 2), (1, 1)])
def test_band_map_never_shrinks_a_distance(ratios):
    vmap = VerticalMap(SC8, SC16, *ratios)
    ys = range(-100, 700)
    mapped = {y: vmap(y) for y in ys}
    for a in ys:
        for b in ys:
            if a != b:
                assert (mapped[b] - mapped[a]) * (1 if b > a else -1) >= abs(b - a), (a, b)


def test_band_map_at_the_finger_budgets():
    # 306 / 130 fills the sc16 N budget of 1.53 um from 0.65 um, and 2 the P budget of 2.00 um from 1.00 um.
    VerticalMap(SC8, SC16, Fraction(306, 130), 2)
    # A step past each budget
    with pytest.raises(ConstraintError, match="finger budget"):
        VerticalMap(SC8, SC16, Fraction(307, 130), 2)
    with pytest.raises(ConstraintError, match="finger budget"):
        VerticalMap(SC8, SC16, 1, Fraction(401, 200))


def test_band_map_refuses_a_ratio_under_one():
    VerticalMap(SC8, SC16, 1, 1)
    with pytest.raises(ConstraintError, match="shrink"):
        VerticalMap(SC8, SC16, Fraction(129, 130), 1)
    with pytest.raises(ConstraintError, match="shrink"):
        VerticalMap(SC8, SC16, 1, Fraction(199, 200))


def test_band_map_off_the_grid_fails():
    vmap = VerticalMap(SC8, SC16, Fraction(3, 2), 1)
    assert vmap(49) == 50
    with pytest.raises(ConstraintError, match="maps off the grid"):
        vmap(48)


# Rules between layers

@pytest.mark.parametrize("contact, gate", [("ndiffc", "scnmos"), ("pdiffc", "scpmoshvt")])
def test_diffusion_contact_beside_gate_is_licon_11(contact, gate):
    assert RULES.between(contact, gate) == RULES.between(gate, contact) == rule("licon.11")


def test_poly_contact_beside_diffusion_is_licon_14_or_its_p_value():
    assert RULES.between("polycont", "ndiff") == RULES.between("ndiff", "polycont") == rule("licon.14")
    assert RULES.between("polycont", "pdiff") == RULES.between("pdiff", "polycont") == rule("licon.9 + psdm.5a")
    assert rule("licon.9 + psdm.5a") != rule("licon.14")


def test_hvtp_rules_for_scpmos_beside_scpmoshvt():
    # hvtp.3 and hvtp.4 are both 0.18 um in the table, so we move one a step to tell them apart.
    table = dict(SC16.rules, hvtp_spacing_to_pfet=Rule("hvtp.4", 0.185, "klayout"))
    rules = Rules(replace(SC16, rules=table))
    assert rules.between("hint:HVTP", "scpmos") == rules.between("scpmos", "hint:HVTP") == 37
    assert rules.enclosure("scpmoshvt", "hint:HVTP") == rule("hvtp.3") == 36


# Edge weights, both orders

def test_graph_keeps_the_greater_weight_in_either_order():
    for weights in ((3, 5), (5, 3)):
        graph = Graph([], 3, 0, 1, 100)
        for weight in weights:
            graph.add(0, 2, weight)
        assert graph.edges == {(0, 2): 5}


# Horizontal graph

def li1(x1, y1, width=34, height=100):
    return Item("locali", x1, x1 + width, y1, y1 + height)


def spacing_edge(first, second):
    items = [first, second]
    graph = constraints.build(items, 300, RULES)
    for (a, b), weight in graph.edges.items():
        assert graph.values[b] - graph.values[a] >= weight, "the source breaks its own graph"
    return graph.edges.get((first.right, second.left))


def test_li1_at_the_spacing_keeps_the_rule():
    assert spacing_edge(li1(0, 0), li1(34 + 34, 0)) == rule("li.3") == 34


def test_li1_a_step_under_the_spacing_keeps_the_source_distance():
    assert spacing_edge(li1(0, 0), li1(34 + 33, 0)) == 33


def test_li1_facing_across_a_y_gap_under_the_spacing():
    assert spacing_edge(li1(0, 0), li1(44, 100 + 33)) == 10


def test_li1_across_a_y_gap_at_the_spacing_is_free():
    assert spacing_edge(li1(0, 0), li1(44, 100 + 34)) is None
