from pathlib import Path

import pytest

from stiltra.retarget.fold import (Break, Chain, Device, Finger, FoldError, FoldedChain, Need,
                          fold, fold_chain)
from stiltra.template import load

ROOT = Path(__file__).resolve().parent.parent
SC8 = load(ROOT / "templates" / "sc8.toml")
SC16 = load(ROOT / "templates" / "sc16.toml")


def units(um):
    steps = round(um / 0.005)
    assert abs(steps * 0.005 - um) < 1e-9, um
    return steps


P_BUDGET = SC16.units("pdiff.max_finger")
N_BUDGET = SC16.units("ndiff.max_finger")
P_LEAST = SC16.units("devices.pfet_min_width")
N_LEAST = SC16.units("devices.nfet_min_width")


def test_template_values_in_grid_units():
    assert (P_BUDGET, N_BUDGET, P_LEAST, N_LEAST) == (400, 306, 84, 72)


def chain(*tokens, fingers=None):
    """A chain written as net, gate, net, gate, ..., net; each device is named after its gate."""
    fingers = fingers or {}
    nets, gates = tokens[::2], tokens[1::2]
    devices = []
    for index, gate in enumerate(gates):
        count = fingers.get(gate, 1)
        left, right = nets[index], nets[index + 1]
        if count % 2:
            devices.append(Device(gate, gate, left, right, count))
        else:
            devices.append(Device(gate, gate, left, fingers[f"{gate}.inside"], count))
    return Chain(tuple(nets), tuple(devices))


def sequence(folded):
    """A folded chain written as net, device, net, ..."""
    out = [folded.terminals[0]]
    for finger, net in zip(folded.fingers, folded.terminals[1:]):
        out += [finger.device, net]
    return out


# One device

@pytest.mark.parametrize("target, widths", [
    (400, (400,)),
    (401, (200, 201)),
])
def test_budget_exactly_and_one_step_over(target, widths):
    result = fold("MP", target, P_BUDGET, P_LEAST)
    assert result.widths == widths
    assert not result.split


def test_budget_one_step_over_inside_a_chain_takes_three():
    result = fold("MP", 401, P_BUDGET, P_LEAST, Need.ODD)
    assert result.widths == (133, 134, 134)
    assert not result.split


def test_widths_spread_smaller_first():
    # 2.00 um in three fingers under a budget below 2.00 um, the example of the
    # architecture's Retargeter section.
    budget = units(1.87)
    assert fold("MP", 400, budget, P_LEAST, Need.ODD).widths == (133, 133, 134)
    assert [w * 0.005 for w in (133, 133, 134)] == pytest.approx([0.665, 0.665, 0.670])
    assert fold("MP", 401, budget, P_LEAST, Need.ODD).widths == (133, 134, 134)
    assert fold("MP", 402, budget, P_LEAST, Need.ODD).widths == (134, 134, 134)


@pytest.mark.parametrize("target, count, split", [
    (3 * 84, 3, False),
    (3 * 84 - 1, 2, True),
])
def test_finger_exactly_at_least_width_and_one_step_under(target, count, split):
    # Under sc8's P budget of 1.00 um two fingers fit, and three land at or just under 0.42 um.
    budget = SC8.units("pdiff.max_finger")
    least = SC8.units("devices.pfet_min_width")
    assert (budget, least) == (200, 84)
    result = fold("MP", target, budget, least, Need.ODD)
    assert result.fingers == count
    assert result.split is split
    assert min(result.widths) >= least
    assert sum(result.widths) == target


def test_target_exactly_at_least_width():
    assert fold("MN", N_LEAST, N_BUDGET, N_LEAST).widths == (N_LEAST,)


def test_target_one_step_under_least_width():
    with pytest.raises(FoldError, match=r"device MN: target 71 is under the least width 72"):
        fold("MN", N_LEAST - 1, N_BUDGET, N_LEAST)


@pytest.mark.parametrize("budget, least, fails", [
    (72, 73, True),
    (73, 72, False),
    (72, 72, False),
])
def test_budget_against_least_width_both_orders(budget, least, fails):
    if fails:
        with pytest.raises(FoldError, match=rf"device MN: finger budget {budget} is under the least width {least}"):
            fold("MN", 144, budget, least)
    else:
        assert fold("MN", 144, budget, least).widths == (72, 72)


@pytest.mark.parametrize("target, count", [
    (N_BUDGET - 1, 1),
    (N_BUDGET + 1, 2),
])
def test_target_against_budget_both_orders(target, count):
    assert fold("MN", target, N_BUDGET, N_LEAST).fingers == count


def test_even_need_bumps_an_odd_count():
    result = fold("MP", 300, P_BUDGET, P_LEAST, Need.EVEN)
    assert result.widths == (150, 150)
    assert fold("MP", 500, P_BUDGET, P_LEAST, Need.EVEN).widths == (250, 250)


def test_no_count_fits():
    # In sc8's N band 0.70 um needs two fingers, and two fingers fall under 0.36 um.
    with pytest.raises(FoldError, match=r"device MN: target 140 fits no finger count"):
        fold("MN", 140, SC8.units("ndiff.max_finger"), SC8.units("devices.nfet_min_width"))


@pytest.mark.parametrize("budget, least", [(P_BUDGET, P_LEAST), (N_BUDGET, N_LEAST)])
@pytest.mark.parametrize("need", list(Need))
def test_widths_add_up_and_stay_within_limits(budget, least, need):
    for target in range(least, 6 * budget + 1):
        result = fold("M", target, budget, least, need)
        widths = result.widths
        assert sum(widths) == target
        assert max(widths) - min(widths) <= 1
        assert list(widths) == sorted(widths)
        assert max(widths) <= budget and min(widths) >= least
        fewest = -(-target // budget)
        assert result.fingers in (fewest, fewest + 1)
        if need is not Need.FREE and not result.split:
            assert result.fingers % 2 == (need is Need.ODD)
        if result.split:
            assert result.fingers == fewest


# Garbled arguments

@pytest.mark.parametrize("args, message", [
    (("MP", -400, 400, 84), r"device MP: target -400 is not a positive"),
    (("MP", 400, 0, 84), r"device MP: budget 0 is not a positive"),
    (("MP", 400, 400, 0), r"device MP: least width 0 is not a positive"),
    (("MP", 2.0, 400, 84), r"device MP: target 2.0 is not a positive whole number"),
    (("MP", True, 400, 84), r"device MP: target True"),
    (("", 400, 400, 84), r"device name '' is not a name"),
    (("MP", 400, 400, 84, "odd"), r"device MP: need 'odd' is not one of free, odd, even"),
])
def test_garbled_fold(args, message):
    with pytest.raises(FoldError, match=message):
        fold(*args)


# Design review R1

def r1_chain():
    return chain("VPWR", "A", "n1", "B", "n2", "CIN", "y")


def test_r1_odd_count_keeps_both_end_nets():
    targets = {"A": units(2.00), "B": units(2.10), "CIN": units(2.00)}
    result = fold_chain(r1_chain(), targets, P_BUDGET, P_LEAST)
    assert result.breaks == ()
    (folded,) = result.chains
    assert sequence(folded) == ["VPWR", "A", "n1", "B", "n2", "B", "n1", "B", "n2", "CIN", "y"]
    # n2, not n1, before CIN
    assert folded.terminals[folded.fingers.index(Finger("CIN", "CIN", 400))] == "n2"
    needs = {f.device: f.need for f in result.folds}
    assert needs == {"A": Need.FREE, "B": Need.ODD, "CIN": Need.FREE}
    assert [f.widths for f in result.folds] == [(400,), (140, 140, 140), (400,)]


def test_r1_split_when_three_fingers_fall_under_least_width():
    # Under sc8's P limits 1.20 um fits two 0.60 um fingers, and three would be 0.40 um.
    budget, least = SC8.units("pdiff.max_finger"), SC8.units("devices.pfet_min_width")
    targets = {"A": units(1.00), "B": units(1.20), "CIN": units(1.00)}
    result = fold_chain(r1_chain(), targets, budget, least)
    assert result.breaks == (Break("B", "CIN", "n2"),)
    assert [sequence(c) for c in result.chains] == [
        ["VPWR", "A", "n1", "B", "n2", "B", "n1"],
        ["n2", "CIN", "y"],
    ]
    split = {f.device: f.split for f in result.folds}
    assert split == {"A": False, "B": True, "CIN": False}
    assert result.folds[1].widths == (120, 120)


def test_r1_transmission_gate_pair_of_one_finger_each():
    # A transmission gate's P half
    result = fold_chain(chain("a", "SN", "b"), {"SN": units(2.00)}, P_BUDGET, P_LEAST)
    assert [sequence(c) for c in result.chains] == [["a", "SN", "b"]]


def test_r1_two_device_chain_over_budget_turns_the_end_device():
    # Neither device has neighbours on both sides, so neither needs a parity.
    result = fold_chain(chain("VPWR", "A", "n1", "B", "y"),
                        {"A": units(2.10), "B": units(2.10)}, P_BUDGET, P_LEAST)
    assert [sequence(c) for c in result.chains] == [
        ["n1", "A", "VPWR", "A", "n1", "B", "y", "B", "n1"]]
    assert result.breaks == ()


# Chain ends, both orders

def test_left_end_device_turns_round():
    result = fold_chain(chain("VPWR", "A", "n1", "B", "y"),
                        {"A": units(2.10), "B": units(1.00)}, P_BUDGET, P_LEAST)
    assert [sequence(c) for c in result.chains] == [["n1", "A", "VPWR", "A", "n1", "B", "y"]]


def test_right_end_device_keeps_its_left_net():
    result = fold_chain(chain("VPWR", "A", "n1", "B", "y"),
                        {"A": units(1.00), "B": units(2.10)}, P_BUDGET, P_LEAST)
    assert [sequence(c) for c in result.chains] == [["VPWR", "A", "n1", "B", "y", "B", "n1"]]


# Shared net at both ends

def shared_chain():
    # Two fingers between VPWR neighbours
    return chain("a", "A", "VPWR", "D", "VPWR", "E", "b", fingers={"D": 2, "D.inside": "Y"})


def test_even_need_between_neighbours_on_one_net():
    result = fold_chain(shared_chain(), {"A": 200, "D": 300, "E": 200}, P_BUDGET, P_LEAST)
    assert result.folds[1].need is Need.EVEN
    assert [sequence(c) for c in result.chains] == [
        ["a", "A", "VPWR", "D", "Y", "D", "VPWR", "E", "b"]]


def test_even_need_split_breaks_before_the_right_neighbour():
    result = fold_chain(shared_chain(), {"A": 200, "D": 100, "E": 200}, P_BUDGET, P_LEAST)
    assert result.breaks == (Break("D", "E", "VPWR"),)
    assert [sequence(c) for c in result.chains] == [
        ["a", "A", "VPWR", "D", "Y"],
        ["VPWR", "E", "b"],
    ]


def test_device_after_a_break_may_turn_round():
    # B splits, and CIN then opens the second chain and turns to keep n3 towards D.
    budget, least = SC8.units("pdiff.max_finger"), SC8.units("devices.pfet_min_width")
    targets = {"A": 200, "B": 240, "CIN": 240, "D": 200}
    result = fold_chain(chain("VPWR", "A", "n1", "B", "n2", "CIN", "n3", "D", "y"),
                        targets, budget, least)
    assert result.breaks == (Break("B", "CIN", "n2"),)
    assert [sequence(c) for c in result.chains] == [
        ["VPWR", "A", "n1", "B", "n2", "B", "n1"],
        ["n3", "CIN", "n2", "CIN", "n3", "D", "y"],
    ]


# Design review R12

def test_r12_merged_inverter_refolds_from_the_total():
    # sc8's inv_2 is drawn as P 2 x 1.00 um and N 2 x 0.65 um and merged into one device each.
    pull_up = Chain(("VPWR", "VPWR"), (Device("MP", "A", "VPWR", "Y", 2),))
    pull_down = Chain(("VGND", "VGND"), (Device("MN", "A", "VGND", "Y", 2),))
    p = fold_chain(pull_up, {"MP": units(4.00)}, P_BUDGET, P_LEAST)
    n = fold_chain(pull_down, {"MN": units(2.60)}, N_BUDGET, N_LEAST)
    assert p.chains == (FoldedChain(("VPWR", "Y", "VPWR"),
                                    (Finger("MP", "A", units(2.00)), Finger("MP", "A", units(2.00)))),)
    assert n.chains == (FoldedChain(("VGND", "Y", "VGND"),
                                    (Finger("MN", "A", units(1.30)), Finger("MN", "A", units(1.30)))),)
    assert p.breaks == n.breaks == ()


# Widths over a chain

def test_widths_of_a_chain_add_up():
    targets = {"A": 401, "B": 777, "CIN": 1203}
    result = fold_chain(r1_chain(), targets, P_BUDGET, P_LEAST)
    for name, target in targets.items():
        assert sum(f.width for c in result.chains for f in c.fingers if f.device == name) == target


# Garbled chains

@pytest.mark.parametrize("make, targets, message", [
    (lambda: Chain(("a",), ()), {}, r"chain has no devices"),
    (lambda: Chain(("a", "b"), (Device("M", "G", "a", "b", 1),) * 2), {"M": 100},
     r"2 devices but 2 terminals"),
    (lambda: Chain(("a", "c"), (Device("M", "G", "a", "b", 1),)), {"M": 100},
     r"device M runs a to b but sits between terminals a and c"),
    (lambda: Chain(("a", "b", "c"), (Device("M", "G", "a", "b", 1), Device("M", "H", "b", "c", 1))),
     {"M": 100}, r"device name 'M' is missing or repeated"),
    (lambda: Chain(("a", "b"), (Device("M", "G", "a", "b", 0),)), {"M": 100}, r"device M: 0 fingers drawn"),
    (lambda: Chain(("a", "b"), (Device("M", "G", "a", "b", 1),)), {}, r"device M: no target width"),
    (lambda: Chain(("a", "b"), (Device("M", "G", "a", "b", 1),)), {"M": -5}, r"device M: target -5"),
    (lambda: Chain(("a", ""), (Device("M", "G", "a", "", 1),)), {"M": 100}, r"terminal '' is not a net"),
    (lambda: ["a", "b"], {}, r"expected a Chain, found list"),
])
def test_garbled_chain(make, targets, message):
    with pytest.raises(FoldError, match=message):
        fold_chain(make(), targets, P_BUDGET, P_LEAST)
