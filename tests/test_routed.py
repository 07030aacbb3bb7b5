import json
import subprocess
import sys
from pathlib import Path

import pytest

from stiltra.blocks import routed

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "routed"
LEF = [CASES / "site.lef", CASES / "cells.lef"]


def figures_of(def_name="block.def", log_name="routed.log"):
    return routed.figures(CASES / def_name, LEF, CASES / log_name)


# Placement figures

def test_hand_calculation():
    # Two rows of ten 0.46 x 2.72 sites give a core of 4.60 x 5.44 um and
    # 25.024 um2. Two 3-site inverters and a 1-site tap take 7 of the 20
    # sites, 0.35 of the core, and the two fill cells count for nothing.
    found = figures_of()
    assert found["die_um"] == [10.0, 8.0]
    assert found["core_um"] == [4.6, 5.44]
    assert found["core_area_um2"] == pytest.approx(25.024)
    assert found["cell_area_um2"] == pytest.approx(7 * 0.46 * 2.72)
    assert found["utilisation"] == pytest.approx(0.35)
    assert found["rows"] == 2
    assert found["cells"] == {"case_fill": 2, "case_inv": 2, "case_tap": 1}


@pytest.mark.parametrize("case, message", [
    ("miscounted.def", "COMPONENTS declares 6 and holds 5"),
    ("unknown_master.def", "case_nand is in no LEF file given"),
    ("unplaced.def", "inverter_2 is not placed"),
    ("garbled_row.def", "1 ROW lines can't be read"),
    ("other_site.def", "no LEF file given has the site unithddbl"),
    ("missing.def", "no such DEF file"),
])
def test_bad_def(case, message):
    with pytest.raises(routed.FiguresError, match=message):
        figures_of(def_name=case)


def test_missing_lef():
    with pytest.raises(routed.FiguresError, match="no such LEF file"):
        routed.figures(CASES / "block.def", LEF + [CASES / "missing.lef"], CASES / "routed.log")


def test_lef_without_cells():
    with pytest.raises(routed.FiguresError, match="no macro in"):
        routed.figures(CASES / "block.def", [CASES / "site.lef"], CASES / "routed.log")


# Router violations

def test_falling_counts():
    assert routed.router_violations(CASES / "routed.log") == {"first_iteration": 17, "final": 0, "iterations": 5}


def test_rising_counts():
    assert routed.router_violations(CASES / "rising.log") == {"first_iteration": 3, "final": 5, "iterations": 2}


@pytest.mark.parametrize("case, message", [
    ("unfinished.log", "1 starts and 0 ends of detailed routing"),
    ("twice.log", "2 starts and 2 ends of detailed routing"),
    ("uncounted.log", "iteration 1 ends with no violation count"),
    ("garbled_count.log", "can't read the violation count"),
    ("no_iteration.log", "detailed routing ran no iteration"),
    ("missing.log", "no such log"),
])
def test_bad_log(case, message):
    with pytest.raises(routed.FiguresError, match=message):
        routed.router_violations(CASES / case)


# The command

def test_command_writes_json(tmp_path):
    out = tmp_path / "figures.json"
    run = subprocess.run([sys.executable, "-m", "stiltra", "block-figures", "--def", str(CASES / "block.def"),
                          "--log", str(CASES / "routed.log"), "--lef", *map(str, LEF), "-o", str(out)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    written = json.loads(out.read_text())
    assert written["generated_by"].startswith("stiltra.routed from ")
    assert written["router_violations"]["first_iteration"] == 17


def test_command_fails_on_garbled_log(tmp_path):
    out = tmp_path / "figures.json"
    run = subprocess.run([sys.executable, "-m", "stiltra", "block-figures", "--def", str(CASES / "block.def"),
                          "--log", str(CASES / "garbled_count.log"), "--lef", *map(str, LEF), "-o", str(out)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1
    assert "can't read the violation count" in run.stderr
    assert not out.exists()
