import itertools
import random
from dataclasses import replace
from pathlib import Path

import pytest

from stiltra.retarget.bound import BoundError, Dimensions, band_bound, cell_bound
from stiltra.retarget.fold import Chain, Device, Finger, FoldedChain, fold_chain
from stiltra.template import load

ROOT = Path(__file__).resolve().parent.parent
SC16 = load(ROOT / "templates" / "sc16.toml")
DIMENSIONS = Dimensions.from_template(SC16)
GRID = SC16.grid
RAILS = {"VPWR", "VGND", "VPB", "VNB"}


def strip(*tokens, width=100):
    """A folded chain written as net, gate, net, ..., net."""
    nets, gates = tokens[::2], tokens[1::2]
    return FoldedChain(tuple(nets), tuple(Finger(f"M{i}", gate, width) for i, gate in enumerate(gates)))


def um(units):
    return round(units * GRID, 6)


def test_dimensions_from_the_rule_table():
    # In rule terms these are the gate length, 2 x licon.11 + licon.1, poly.2,
    # licon.11 + licon.1 + licon.5a + difftap.3 / 2 and the site.
    assert DIMENSIONS == Dimensions(length=30, contacted=56, uncontacted=42, end=80, site=92)
    assert [um(v) for v in (DIMENSIONS.contacted, DIMENSIONS.uncontacted, DIMENSIONS.end)] \
        == [0.28, 0.21, 0.40]


# Hand calculation

def inv_4_bands():
    p = fold_chain(Chain(("VPWR", "VPWR"), (Device("MP", "A", "VPWR", "Y", 2),)), {"MP": 800}, 400, 84)
    n = fold_chain(Chain(("VGND", "VGND"), (Device("MN", "A", "VGND", "Y", 2),)), {"MN": 520}, 306, 72)
    return {"n": list(n.chains), "p": list(p.chains)}


def test_inv_4_by_hand():
    bound = cell_bound(inv_4_bands(), RAILS | {"A", "Y"}, DIMENSIONS)
    p = bound.bands["p"]
    assert (p.fingers, p.chains, p.uncontacted) == (2, 1, 0)
    # Two gates of 0.15, one contacted terminal of 0.28 (Y) and two ends of 0.40 (VPWR).
    hand = 2 * 0.15 + 1 * 0.28 + 2 * 1 * 0.40
    assert hand == pytest.approx(1.38)
    assert um(p.width) == pytest.approx(hand)
    assert um(bound.bands["n"].width) == pytest.approx(hand)
    # Exactly three 0.46 um sites
    assert bound.sites == 3
    assert bound.record(GRID) == {
        "sites": 3,
        "bands": {
            "n": {"fingers": 2, "chains": 1, "uncontacted": 0, "width_um": 1.38},
            "p": {"fingers": 2, "chains": 1, "uncontacted": 0, "width_um": 1.38},
        },
    }


def test_one_grid_unit_over_whole_sites_rounds_up():
    wider = replace(DIMENSIONS, contacted=DIMENSIONS.contacted + 1)
    exact = cell_bound(inv_4_bands(), RAILS | {"A", "Y"}, DIMENSIONS)
    over = cell_bound(inv_4_bands(), RAILS | {"A", "Y"}, wider)
    assert (exact.bands["p"].width, exact.sites) == (3 * 92, 3)
    assert (over.bands["p"].width, over.sites) == (3 * 92 + 1, 4)


# Design review R9

def test_needless_split_leaves_the_bound_unchanged():
    whole = strip("VPWR", "A", "n1", "B", "n2", "B", "n1", "B", "n2", "CIN", "y")
    halves = [strip("VPWR", "A", "n1", "B", "n2", "B", "n1"), strip("n1", "B", "n2", "CIN", "y")]
    ports = RAILS | {"A", "B", "CIN", "y"}
    one = cell_bound({"n": [], "p": [whole]}, ports, DIMENSIONS)
    two = cell_bound({"n": [], "p": halves}, ports, DIMENSIONS)
    assert one == two
    p = one.bands["p"]
    assert (p.fingers, p.chains) == (5, 1)
    # 5 x 0.15 + 4 x 0.28 + 2 x 0.40 = 2.67 um, or 6 sites. The split drawn as given would take 7.
    assert um(p.width) == pytest.approx(5 * 0.15 + 4 * 0.28 + 2 * 0.40)
    assert one.sites == 6


def test_a_needed_split_counts_two_chains():
    # B folded to two fingers between n1 and n2 leaves four nets of odd degree.
    split = [strip("VPWR", "A", "n1", "B", "n2", "B", "n1"), strip("n2", "CIN", "y")]
    bound = cell_bound({"n": [], "p": split}, RAILS | {"A", "B", "CIN", "y"}, DIMENSIONS)
    assert (bound.bands["p"].fingers, bound.bands["p"].chains) == (4, 2)
    assert um(bound.bands["p"].width) == pytest.approx(4 * 0.15 + 2 * 0.28 + 2 * 2 * 0.40)


def test_two_components_count_both_ends():
    apart = cell_bound({"n": [strip("VGND", "A", "x"), strip("VGND2", "B", "z")], "p": []},
                       RAILS | {"VGND2", "A", "B", "x", "z"}, DIMENSIONS)
    joined = cell_bound({"n": [strip("VGND", "A", "x"), strip("VGND", "B", "z")], "p": []},
                        RAILS | {"A", "B", "x", "z"}, DIMENSIONS)
    assert apart.bands["n"].chains == 2
    assert um(apart.bands["n"].width) == pytest.approx(2 * 0.15 + 0 * 0.28 + 2 * 2 * 0.40)
    assert apart.sites == 5
    assert joined.bands["n"].chains == 1
    assert um(joined.bands["n"].width) == pytest.approx(2 * 0.15 + 1 * 0.28 + 2 * 1 * 0.40)
    assert joined.sites == 3


# Uncontacted terminal

def nand2(n_band=None, extra_ports=()):
    return {
        "n": n_band or [strip("VGND", "A", "n1", "B", "Y")],
        "p": [strip("Y", "A", "VPWR", "B", "Y")],
    }, RAILS | {"A", "B", "Y"} | set(extra_ports)


def test_series_node_saves_a_contact():
    bands, ports = nand2()
    bound = cell_bound(bands, ports, DIMENSIONS)
    n, p = bound.bands["n"], bound.bands["p"]
    assert n.uncontacted == 1
    assert um(n.width) == pytest.approx(2 * 0.15 + 0.21 + 2 * 0.40)
    # VPWR joins two fingers too, but it is a rail.
    assert p.uncontacted == 0
    assert um(p.width) == pytest.approx(2 * 0.15 + 0.28 + 2 * 0.40)
    assert bound.sites == 3


@pytest.mark.parametrize("case", ["port", "gate", "other band", "three terminals"])
def test_series_node_that_needs_a_contact(case):
    bands, ports = nand2()
    if case == "port":
        ports = ports | {"n1"}
    elif case == "gate":
        bands["p"].append(strip("VPWR", "n1", "w"))
        ports = ports | {"w"}
    elif case == "other band":
        bands["p"].append(strip("VPWR", "C", "n1"))
        ports = ports | {"C"}
    else:
        bands["n"] = [strip("VGND", "A", "n1", "B", "Y"), strip("n1", "C", "VGND")]
        ports = ports | {"C"}
    assert cell_bound(bands, ports, DIMENSIONS).bands["n"].uncontacted == 0


def test_closed_ring_of_series_nodes_keeps_one_end_contacted():
    bound = band_bound([("a", "b", "G"), ("b", "a", "H")], set(), DIMENSIONS)
    assert (bound.fingers, bound.chains, bound.uncontacted) == (2, 1, 1)


# Larger band, both orders

@pytest.mark.parametrize("wide", ["n", "p"])
def test_larger_band_sets_the_sites(wide):
    narrow = "p" if wide == "n" else "n"
    bands = {wide: [strip("a", "A", "x"), strip("b", "B", "z")], narrow: [strip("c", "C", "q")]}
    bound = cell_bound(bands, RAILS | set("abcxzqABC"), DIMENSIONS)
    assert um(bound.bands[wide].width) == pytest.approx(1.90)
    assert um(bound.bands[narrow].width) == pytest.approx(0.95)
    assert bound.sites == 5


def test_no_device_is_one_site():
    bound = cell_bound({"n": [], "p": []}, RAILS, DIMENSIONS)
    assert bound.sites == 1
    assert all((b.fingers, b.chains, b.width) == (0, 0, 0) for b in bound.bands.values())


# Brute force on small bands

def brute_force(edges, contacted, dimensions):
    degree = {}
    for a, b, _ in edges:
        degree[a] = degree.get(a, 0) + 1
        degree[b] = degree.get(b, 0) + 1
    free = {net for net, count in degree.items() if count == 2 and net not in contacted}
    best = None
    for order in itertools.permutations(edges):
        for turns in itertools.product((False, True), repeat=len(order)):
            placed = [(b, a) if turn else (a, b) for (a, b, _), turn in zip(order, turns)]
            width = len(placed) * dimensions.length + 2 * dimensions.end
            for (_, right), (left, _) in zip(placed, placed[1:]):
                if right == left:
                    width += dimensions.uncontacted if right in free else dimensions.contacted
                else:
                    width += 2 * dimensions.end
            best = width if best is None else min(best, width)
    return best


def test_bound_matches_brute_force_on_small_bands():
    generator = random.Random(7)
    for _ in range(150):
        nets = ["a", "b", "c", "d", "e"][:generator.randint(2, 5)]
        edges = [(generator.choice(nets), generator.choice(nets), f"G{i}")
                 for i in range(generator.randint(1, 5))]
        contacted = {net for net in nets if generator.random() < 0.4}
        assert band_bound(edges, contacted, DIMENSIONS).width == brute_force(edges, contacted, DIMENSIONS), \
            (edges, contacted)


# Garbled input

@pytest.mark.parametrize("bands, ports, dimensions, message", [
    # Wrong band sets
    ({"n": []}, RAILS, DIMENSIONS, r"expected the bands n, p, found \['n'\]"),
    ({"n": [], "p": [], "q": []}, RAILS, DIMENSIONS, r"expected the bands n, p"),
    ([], RAILS, DIMENSIONS, r"expected the bands n, p, found list"),
    # Bad dimensions
    ({"n": [], "p": []}, RAILS, replace(DIMENSIONS, length=-30), r"dimension length = -30"),
    ({"n": [], "p": []}, RAILS, replace(DIMENSIONS, site=0), r"dimension site = 0"),
    ({"n": [], "p": []}, RAILS, replace(DIMENSIONS, end=0.4), r"dimension end = 0.4"),
    ({"n": [], "p": []}, RAILS, None, r"expected Dimensions, found NoneType"),
    # Bad ports
    ({"n": [], "p": []}, "VPWR", DIMENSIONS, r"ports: expected a collection"),
    ({"n": [], "p": []}, {""}, DIMENSIONS, r"port '' is not a net name"),
    # Bad chains
    ({"n": "VGND A Y", "p": []}, RAILS, DIMENSIONS, r"band n: expected a list of folded chains"),
    ({"n": [("VGND", "A", "Y")], "p": []}, RAILS, DIMENSIONS, r"band n: expected a FoldedChain, found tuple"),
    ({"n": [FoldedChain(("VGND",), (Finger("M", "A", 100),))], "p": []}, RAILS, DIMENSIONS,
     r"band n: a chain of 1 fingers has 1 terminals"),
    ({"n": [FoldedChain(("VGND",), ())], "p": []}, RAILS, DIMENSIONS, r"band n: a chain of 0 fingers"),
    ({"n": [], "p": [FoldedChain(("VPWR", "Y"), (Finger("M", "A", -100),))]}, RAILS, DIMENSIONS,
     r"band p: finger of M has width -100"),
    ({"n": [], "p": [FoldedChain(("VPWR", "Y"), (Finger("M", "", 100),))]}, RAILS, DIMENSIONS,
     r"band p: finger of M has gate ''"),
    ({"n": [], "p": [FoldedChain(("VPWR", None), (Finger("M", "A", 100),))]}, RAILS, DIMENSIONS,
     r"band p: terminal None is not a net name"),
])
def test_garbled_bound(bands, ports, dimensions, message):
    with pytest.raises(BoundError, match=message):
        cell_bound(bands, ports, dimensions)
