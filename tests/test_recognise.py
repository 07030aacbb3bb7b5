import pytest

from stiltra import netlist
from stiltra.retarget import magfile, recognise
from stiltra.retarget.recognise import RecogniseError

from built_cells import CASES, SC8, built


def recognised(case):
    return recognise.recognise(magfile.read(CASES / case), "inv", SC8)


def test_the_case_inverter_matches_its_schematic():
    rec = recognised("inv.mag")
    recognise.match(rec, netlist.read(CASES / "inv.spice", "inv"), SC8.grid)
    assert [(d.name, d.band, d.width, len(d.fingers), d.gate) for d in rec.devices] == \
        [("XMN1", "n", 130, 1, "A"), ("XMP1", "p", 200, 1, "A")]


# Refused drawings

REFUSED = {
    "inv_met2.mag": ("metal2 at (0.000, 0.500) to (1.380, 0.650) um", "no signal uses met2"),
    "inv_contact_slot.mag": ("ndiffc at (0.175, 0.305) to (0.345, 0.815) um", "never merged slots"),
    "inv_square_horizontal_gate.mag": ("scnmos at (0.400, 0.500) to (0.550, 0.650) um", "poly gates are vertical"),
    "inv_short_nwell.mag": ("nwell at (-0.190, 1.305) to (1.570, 2.800) um", "the N well must be the template's"),
    "inv_label_off_li1.mag": ("label Y at (0.400, 2.000) um lies on no locali shape", "names no net"),
}


@pytest.mark.parametrize("case", sorted(REFUSED))
def test_refused_drawing(case):
    shape, convention = REFUSED[case]
    with pytest.raises(RecogniseError) as error:
        recognised(case)
    assert shape in str(error.value)
    assert convention in str(error.value)


def test_horizontal_gate_is_refused_as_horizontal():
    with pytest.raises(RecogniseError) as error:
        recognised("inv_horizontal_gate.mag")
    assert "scnmos at (0.135, 0.500) to (0.835, 0.650) um" in str(error.value)
    assert "poly gates are vertical" in str(error.value)


def test_schematic_of_another_width_names_the_drawn_device():
    rec = recognised("inv.mag")
    with pytest.raises(RecogniseError) as error:
        recognise.match(rec, netlist.read(CASES / "inv_other_width.spice", "inv"), SC8.grid)
    message = str(error.value)
    assert "the drawn N device at x = 0.400 um" in message
    assert "W 0.650 um in 1 finger(s), gate A, nets VGND and Y" in message


def test_schematic_of_another_length_fails():
    rec = recognised("inv.mag")
    with pytest.raises(RecogniseError, match="the drawn N device at x = 0.400 um"):
        recognise.match(rec, netlist.read(CASES / "inv_other_length.spice", "inv"), SC8.grid)


def test_swapped_taps_are_refused():
    with pytest.raises(RecogniseError, match=r"psubdiff\w* at \(0\.145, [0-9.]+\) to \(0\.315, "):
        recognise.recognise(magfile.read(CASES / "tap_swapped.mag"), "tap", SC8)


# Design review R12

def test_inv_2_fingers_merge_into_schematic_devices():
    cell = "stiltra_sc8__inv_2"
    rec = recognise.recognise(magfile.read(built(f"build/mag/sc8/{cell}.mag")), cell, SC8)
    recognise.match(rec, netlist.read(built(f"build/schematic/sc8/{cell}.spice"), cell), SC8.grid)
    found = [(d.name, d.band, round(d.width * SC8.grid, 3), len(d.fingers)) for d in rec.devices]
    assert found == [("XMN1", "n", 1.30, 2), ("XMP1", "p", 2.00, 2)]
