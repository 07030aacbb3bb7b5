import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "bench" / "fa14_swing.sp"
CELLS = ROOT / "tests" / "cases" / "bench" / "ideal_cells.spice"


def run_bench(folder, levels):
    """The swing bench on ideal cells whose outputs settle at the given levels."""
    deck = DECK.read_text().splitlines()
    parameters = " ".join(f"{name}={value}" for name, value in levels.items())
    deck = deck[:1] + [
        ".param vdd=1.2",
        f".include {CELLS}",
    ] + [line.replace("stiltra_sc8__fa14_1", f"stiltra_sc8__fa14_1 {parameters}")
         if line.startswith("xdut") else line for line in deck[1:]]
    (folder / "bench.sp").write_text("\n".join(deck) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    run = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True,
                         text=True, timeout=120, stdin=subprocess.DEVNULL)
    figures = dict(re.findall(r"^(worst_\w+) = (\S+)$", run.stdout, re.MULTILINE))
    return run, {name: float(value) for name, value in figures.items()}


@pytest.mark.parametrize("levels, high, low", [
    ({"sum_high": 0.8, "sum_low": 0.15, "cout_high": 0.95, "cout_low": 0.05}, 0.8, 0.15),
    ({"sum_high": 0.95, "sum_low": 0.05, "cout_high": 0.8, "cout_low": 0.15}, 0.8, 0.15),
    ({"sum_high": 0.85, "sum_low": 0.02, "cout_high": 0.93, "cout_low": 0.12}, 0.85, 0.12),
])
def test_worst_levels(tmp_path, levels, high, low):
    run, figures = run_bench(tmp_path, levels)
    assert run.returncode == 0, run.stdout + run.stderr
    assert figures["worst_high"] == pytest.approx(high, abs=1e-3)
    assert figures["worst_low"] == pytest.approx(low, abs=1e-3)


def test_missing_cell_fails(tmp_path):
    deck = DECK.read_text().replace("stiltra_sc8__fa14_1", "stiltra_sc8__nothing_1")
    (tmp_path / "bench.sp").write_text(deck.replace("\n", "\n.param vdd=1.2\n", 1))
    run = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=120, stdin=subprocess.DEVNULL)
    assert run.returncode != 0 or "worst_high = " not in run.stdout
