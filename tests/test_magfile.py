import pytest

from stiltra.retarget import magfile
from stiltra.retarget.magfile import Label, MagError, Rect

from built_cells import CASES


def test_round_trip_gives_equal_cell_and_identical_text():
    text = (CASES / "round_trip.mag").read_text()
    cell = magfile.parse(text)
    assert cell.layers == {"locali": [Rect(0, 0, 34, 100), Rect(60, 0, 94, 100)],
                           "metal1": [Rect(-10, -20, 120, 20)]}
    assert cell.labels[0] == Label("locali", Rect(0, 40, 34, 74), "A", port=1,
                                   port_words=("nsew", "signal", "input"))
    assert (cell.labels[1].text, cell.labels[1].port) == ("VGND", None)
    assert cell.property("FIXED_BBOX") == "0 0 92 544"
    assert magfile.write(cell) == text
    assert magfile.parse(magfile.write(cell)) == cell


def test_garbled_rect_names_its_line():
    path = CASES / "garbled_rect.mag"
    with pytest.raises(MagError, match="whole numbers") as error:
        magfile.read(path)
    assert f"{path}:7:" in str(error.value)


def test_short_label_line_names_its_line():
    path = CASES / "short_label.mag"
    with pytest.raises(MagError, match="short flabel line") as error:
        magfile.read(path)
    assert f"{path}:11:" in str(error.value)


def test_file_cut_short_fails():
    # A file that stops early has no faulty line, so the message names the file.
    path = CASES / "cut_short.mag"
    with pytest.raises(MagError, match="no << end >>; the file is cut short") as error:
        magfile.read(path)
    assert str(path) in str(error.value)


def test_missing_file_fails(tmp_path):
    path = tmp_path / "absent.mag"
    with pytest.raises(MagError, match="no such layout") as error:
        magfile.read(path)
    assert str(path) in str(error.value)
