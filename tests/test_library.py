import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from stiltra.library import LibraryError, cells
from stiltra.views.verilog import ModelError, load_functions

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "library"
FUNCTIONS = ROOT / "tests" / "cases" / "verilog" / "functions.toml"


def as_sc8(tmp_path, case):
    """A case under the name of the sc8 configuration, whose stem is the template."""
    path = tmp_path / "sc8.toml"
    shutil.copy(CASES / case, path)
    return path


# Cell list

def test_cells_in_order(tmp_path):
    assert cells(as_sc8(tmp_path, "listed.toml")) == ["stiltra_sc8__inv_1", "stiltra_sc8__tap_1"]


def test_committed_sc8_list():
    listed = cells(ROOT / "signoff" / "sc8.toml")
    assert "stiltra_sc8__fa28_1" in listed and "stiltra_sc8__tap_1" in listed


@pytest.mark.parametrize("case, message", [
    ("garbled.toml", "not readable as TOML"),
    ("unlisted.toml", r"no cell list in \[library\] cells"),
    ("empty.toml", r"no cell list in \[library\] cells"),
    ("other_template.toml", "stiltra_sc16__inv_2 belongs to template sc16, not sc8"),
    ("bad_name.toml", "'inverter' is not a cell name"),
    ("not_text.toml", "7 is not a cell name"),
    ("twice.toml", "stiltra_sc8__inv_1 is listed twice"),
])
def test_cells_refused(tmp_path, case, message):
    with pytest.raises(LibraryError, match=message):
        cells(as_sc8(tmp_path, case))


def test_missing_configuration(tmp_path):
    with pytest.raises(LibraryError, match="no such configuration"):
        cells(tmp_path / "sc8.toml")


def test_cells_command(tmp_path):
    run = subprocess.run([sys.executable, "-m", "stiltra", "cells", str(as_sc8(tmp_path, "listed.toml"))],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert run.stdout.split() == ["stiltra_sc8__inv_1", "stiltra_sc8__tap_1"]


def test_cells_command_fails_on_garbled_list(tmp_path):
    run = subprocess.run([sys.executable, "-m", "stiltra", "cells", str(as_sc8(tmp_path, "garbled.toml"))],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0 and run.stdout == ""
    assert "not readable as TOML" in run.stderr


# Function table against the list

def test_functions_of_a_listed_cell():
    listed = ["stiltra_case__adder", "stiltra_case__inv"]
    assert load_functions(FUNCTIONS, "stiltra_case__inv", listed) == {"Y": "!A"}


def test_functions_of_an_unlisted_cell():
    with pytest.raises(ModelError, match="stiltra_case__inv is not on the library's cell list"):
        load_functions(FUNCTIONS, "stiltra_case__inv", ["stiltra_case__adder"])


def test_functions_for_a_cell_the_library_lacks():
    with pytest.raises(ModelError, match="functions for stiltra_case__inv, which the library does not list"):
        load_functions(FUNCTIONS, "stiltra_case__adder", ["stiltra_case__adder", "stiltra_case__nand2"])
