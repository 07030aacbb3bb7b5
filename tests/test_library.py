import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from stiltra.library import LibraryError, cells, nearest, retarget_sources
from stiltra.template import TemplateError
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


# Typo hints

@pytest.mark.parametrize("name, candidates, found", [
    ("stiltra_sc8__ivn_2", ["stiltra_sc8__inv_1", "stiltra_sc8__inv_2"], "stiltra_sc8__inv_2"),
    # At the least likeness, 0.75, and just under it, 0.67
    ("stiltra_sc8__ha_2", ["stiltra_sc8__ha_1"], "stiltra_sc8__ha_1"),
    ("stiltra_sc8__fa14_1", ["stiltra_sc8__fa28_1"], None),
    # The nearer of two, in either order (0.91 and 0.83)
    ("stiltra_sc8__bufx_2", ["stiltra_sc8__buf_2", "stiltra_sc8__bufx_4"], "stiltra_sc8__buf_2"),
    ("stiltra_sc8__bufx_2", ["stiltra_sc8__bufx_4", "stiltra_sc8__buf_2"], "stiltra_sc8__buf_2"),
    # Never the name itself, nor a cell of another template
    ("stiltra_sc8__inv_2", ["stiltra_sc8__inv_2", "stiltra_sc16__inv_2"], None),
    ("stiltra_sc8__mux4_1", [], None),
])
def test_nearest(name, candidates, found):
    assert nearest(name, candidates) == found


def test_typo_hint_command():
    run = subprocess.run([sys.executable, "-m", "stiltra", "typo-hint", "stiltra_sc8__ivn_2", "stiltra_sc8__inv_2",
                          "stiltra_sc8__buf_2", "--kind", "drawn cell"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert run.stdout == "If the name is a typo, the nearest drawn cell is stiltra_sc8__inv_2.\n"
    alone = subprocess.run([sys.executable, "-m", "stiltra", "typo-hint", "stiltra_sc8__mux4_1"], cwd=ROOT,
                           capture_output=True, text=True)
    assert alone.returncode == 0 and alone.stdout == ""


# The list and the retarget rows

def sc16_pair(tmp_path, listed, changed):
    """signoff/sc16.toml with one change to its list, and templates/sc16.toml as committed."""
    (tmp_path / "signoff").mkdir()
    config = tmp_path / "signoff" / "sc16.toml"
    config.write_text((ROOT / "signoff" / "sc16.toml").read_text().replace(listed, changed))
    return config, ROOT / "templates" / "sc16.toml"


def test_committed_retarget_sources():
    pairs = retarget_sources(ROOT / "signoff" / "sc16.toml", ROOT / "templates" / "sc16.toml")
    assert list(pairs) == cells(ROOT / "signoff" / "sc16.toml")
    assert pairs["stiltra_sc16__inv_4"] == "stiltra_sc8__inv_2"


@pytest.mark.parametrize("listed, changed, message", [
    ('"stiltra_sc16__tie_2"', '"stiltra_sc16__tie_2", "stiltra_sc16__mux4_1"',
     "stiltra_sc16__mux4_1 is on the cell list of {config} but has no row in [retarget.cells] of {target}."),
    ('"stiltra_sc16__tie_2", ', "",
     "stiltra_sc16__tie_2 has a row in [retarget.cells] of {target} but is not on the cell list of {config}."),
])
def test_list_and_rows_differ(tmp_path, listed, changed, message):
    config, target = sc16_pair(tmp_path, listed, changed)
    with pytest.raises(LibraryError) as refused:
        retarget_sources(config, target)
    assert str(refused.value) == message.format(config=config, target=target)


def test_retarget_sources_refuse_a_garbled_template():
    with pytest.raises(TemplateError, match="not readable as TOML"):
        retarget_sources(ROOT / "signoff" / "sc16.toml", ROOT / "tests" / "cases" / "templates" / "not_toml.toml")


def test_retarget_sources_need_the_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kits"))
    with pytest.raises(TemplateError, match="kit 'sky130A' is not installed under PDK_ROOT"):
        retarget_sources(ROOT / "signoff" / "sc16.toml", ROOT / "templates" / "sc16.toml")


def test_retarget_sources_command_names_both(tmp_path):
    config, target = sc16_pair(tmp_path, '"stiltra_sc16__inv_4"', '"stiltra_sc16__inv_5"')
    run = subprocess.run([sys.executable, "-m", "stiltra", "retarget-sources", str(config), "--template",
                          str(target)], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1 and run.stdout == ""
    assert run.stderr.splitlines() == [
        f"stiltra: stiltra_sc16__inv_5 is on the cell list of {config} but has no row in [retarget.cells] of "
        f"{target}. If the name is a typo, the nearest row is stiltra_sc16__inv_4.",
        f"stiltra: stiltra_sc16__inv_4 has a row in [retarget.cells] of {target} but is not on the cell list of "
        f"{config}. If the name is a typo, the nearest listed cell is stiltra_sc16__inv_5.",
    ]


def test_retarget_sources_command_pairs():
    run = subprocess.run([sys.executable, "-m", "stiltra", "retarget-sources", "signoff/sc16.toml", "--template",
                          "templates/sc16.toml"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "stiltra_sc16__inv_2:stiltra_sc8__inv_1" in run.stdout.split()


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
