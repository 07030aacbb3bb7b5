import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from stiltra import library
from stiltra.blocks import pinaccess

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "pinaccess"
REPORT = ROOT / "doc" / "results" / "pin_access.md"
PENDING = ROOT / "signoff" / "pending"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")


def platform():
    home = os.environ.get("FLOW_HOME")
    assert home, "FLOW_HOME is not set, so the sky130hd platform can't be read"
    return Path(home) / "platforms" / "sky130hd"


def techlef():
    return platform() / "lef" / "sky130_fd_sc_hd.tlef"


def tracks():
    return platform() / "make_tracks.tcl"


@pytest.fixture(scope="module")
def rules():
    return pinaccess.read_rules(techlef(), tracks())


def counts_of(path, rules):
    return {cell: {pin: len(found) for pin, found in pins.items()}
            for cell, pins in pinaccess.count([path], rules).items()}


# Platform rules
def test_pads_and_tracks_come_from_the_platform(rules):
    assert rules.spacing == 140
    assert rules.via1_met1 == (-160, -130, 160, 130)
    assert rules.mcon_met1 == (-145, -115, 145, 115)
    assert rules.mcon_li1 == (-85, -85, 85, 85)
    assert (rules.x_offset, rules.x_pitch, rules.y_offset, rules.y_pitch) == (230, 460, 170, 340)


# At and past each limit
@pytest.mark.parametrize("cell, expected", [
    ("pad_at_spacing", 1),
    ("pad_under_spacing", 0),
    ("corner_at_spacing", 1),
    ("corner_under_spacing", 0),
    ("li1_covered", 1),
    ("li1_short", 0),
])
def test_spacing_and_cover_limits(rules, cell, expected):
    assert counts_of(CASES / "spacing.lef", rules)[cell] == {"A": expected}


def test_a_pin_with_no_site(rules):
    assert counts_of(CASES / "spacing.lef", rules)["no_site"] == {"A": 0, "Y": 0}


def test_supplies_are_not_counted(rules):
    assert set(counts_of(CASES / "spacing.lef", rules)["pad_at_spacing"]) == {"A"}


# Short pins, both orders
@pytest.mark.parametrize("order", [("x", "y"), ("y", "x")])
def test_short_pins_fewest_first(order):
    found = {"x": {"A": [(1, 1)], "B": [(1, 1), (2, 2)]}, "y": {"A": []}}
    counts = {cell: found[cell] for cell in order}
    assert pinaccess.short_pins(counts, 2) == [("y", "A", 0), ("x", "A", 1)]


# Inputs that must fail
@pytest.mark.parametrize("name, message", [
    ("garbled_rect.lef", "RECT needs four numbers"),
    ("unterminated.lef", "ends inside cut_short"),
    ("missing.lef", "no such LEF"),
])
def test_bad_lef_fails(rules, name, message):
    with pytest.raises(pinaccess.PinAccessError, match=message):
        pinaccess.count([CASES / name], rules)


def test_bad_lef_fails_the_command(tmp_path):
    run = subprocess.run([sys.executable, "-m", "stiltra", "pin-access", CASES / "garbled_rect.lef",
                          "--techlef", techlef(), "--tracks", tracks(), "--report", tmp_path / "out.md"],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1
    assert "RECT needs four numbers" in run.stderr
    assert not (tmp_path / "out.md").exists()


def test_technology_lef_without_via1_fails(tmp_path):
    text = techlef().read_text()
    cut = re.sub(r"VIA M1M2_PR DEFAULT.*?END M1M2_PR\n", "", text, flags=re.S)
    assert cut != text
    path = tmp_path / "no_via1.tlef"
    path.write_text(cut)
    with pytest.raises(pinaccess.PinAccessError, match="no VIA M1M2_PR"):
        pinaccess.read_rules(path, tracks())


def test_tracks_without_met2_fail(tmp_path):
    path = tmp_path / "make_tracks.tcl"
    path.write_text("".join(line + "\n" for line in tracks().read_text().splitlines()
                            if not line.startswith("make_tracks met2")))
    with pytest.raises(pinaccess.PinAccessError, match="no make_tracks line for met2"):
        pinaccess.read_rules(techlef(), path)


# Counts by hand
def test_trial_fa28_matches_the_hand_count(rules):
    """fa28_1 as it stood in the architecture's place-and-route trial, which
    found A 5, B 1, CIN 1, COUT 2 and SUM 2. From the rectangles: at y = 0.85
    A's pads at x 1.61, 2.07, 2.99, 3.91, 4.83 and 5.29 sit 0.11 over the via
    landings of the 0.495 line; at y = 1.53 B's pads under the CIN line are
    0.11 from it, leaving x = 1.15; at y = 1.87 CIN keeps only x = 3.45, clear
    of the landings above and of B's below."""
    assert counts_of(CASES / "fa28_trial.lef", rules)["stiltra_sc8__fa28_1"] == {
        "A": 5, "B": 1, "CIN": 1, "COUT": 2, "SUM": 2}


def test_kit_full_adder_has_eight_on_a_and_b(rules):
    kit = PDK / "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef"
    counts = pinaccess.count([kit], rules)["sky130_fd_sc_hd__fa_1"]
    assert (len(counts["A"]), len(counts["B"])) == (8, 8)


# Committed report and pending list
def committed_lefs():
    return [ROOT / "lef" / template / f"{cell}.lef" for template in ("sc8", "sc16")
            for cell in library.cells(ROOT / "signoff" / f"{template}.toml")]


def test_report_is_fresh(rules):
    sources = [str(path.relative_to(ROOT)) for path in committed_lefs()]
    sources += ["$FLOW_HOME/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef",
                "$FLOW_HOME/platforms/sky130hd/make_tracks.tcl"]
    counts = pinaccess.count(committed_lefs(), rules)
    assert REPORT.read_text() == pinaccess.report(counts, 2, sources), "run make pin-access"


def test_every_short_pin_has_its_pending_row(rules):
    counts = pinaccess.count(committed_lefs(), rules)
    short = {f"{cell}.{pin}": number for cell, pin, number in pinaccess.short_pins(counts, 2)}
    rows = {}
    for line in PENDING.read_text().splitlines():
        match = re.match(r"stiltra:pin_access:(\S+)\s+(\d+) ", line)
        if match:
            rows[match.group(1)] = int(match.group(2))
    assert rows == short
