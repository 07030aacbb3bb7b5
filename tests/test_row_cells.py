import os
from pathlib import Path

import pytest

from stiltra import library
from stiltra.blocks import pinaccess

ROOT = Path(__file__).resolve().parent.parent
ROW_CELLS = ["stiltra_sc8__inv_1", "stiltra_sc8__inv_2", "stiltra_sc8__buf_1",
             "stiltra_sc8__buf_2", "stiltra_sc8__tie_1"]
PINS = {
    "stiltra_sc8__inv_1": ["A", "Y"],
    "stiltra_sc8__inv_2": ["A", "Y"],
    "stiltra_sc8__buf_1": ["A", "X"],
    "stiltra_sc8__buf_2": ["A", "X"],
    "stiltra_sc8__tie_1": ["HI", "LO"],
}


@pytest.fixture(scope="module")
def rules():
    flow = os.environ.get("FLOW_HOME")
    assert flow, "FLOW_HOME is not set, so the sky130hd platform can't be read"
    platform = Path(flow) / "platforms" / "sky130hd"
    return pinaccess.read_rules(platform / "lef" / "sky130_fd_sc_hd.tlef", platform / "make_tracks.tcl")


@pytest.fixture(scope="module")
def counts(rules):
    return pinaccess.count([ROOT / "lef" / "sc8" / f"{cell}.lef" for cell in ROW_CELLS], rules)


@pytest.mark.parametrize("cell", ROW_CELLS)
def test_every_pin_offers_two_sites(counts, cell):
    assert sorted(counts[cell]) == PINS[cell]
    short = {pin: len(found) for pin, found in counts[cell].items() if len(found) < 2}
    assert short == {}


def test_inverter_input_column(counts):
    # A's li1 runs up the pin column x = 0.23 from y = 0.425 to 1.615, so the
    # mcon's li1 square fits on the met1 tracks at 0.51, 0.85, 1.19 and 1.53.
    assert counts["stiltra_sc8__inv_1"]["A"] == [(230, 510), (230, 850), (230, 1190), (230, 1530)]


def test_two_contact_input_reaches_both_ends(counts):
    # inv_2's A has a gate contact at each end of its poly bar, and the LEF
    # carries both li1 pieces in the one pin.
    assert counts["stiltra_sc8__inv_2"]["A"] == [(230, 1190), (1150, 1190)]


def test_filler_stays_off_the_list():
    # The sc8 filler equals the kit's fill_1 in every layer that 'original'
    # compares, so it is drawn only as the retargeter's source.
    assert "stiltra_sc8__fill_1" not in library.cells(ROOT / "signoff" / "sc8.toml")
    assert (ROOT / "cells" / "sc8" / "stiltra_sc8__fill_1.tcl").exists()
