import os
import shutil
import subprocess
import sys

import pytest

from stiltra.retarget import geometry, magfile, pipeline
from stiltra.retarget.pipeline import RetargetError

from built_cells import CASES, ROOT, SC8, SC16, SC16_CELLS, sources

IMPLANT_ENCLOSURE = round(SC16.rules["implant_enclosure_of_diff"].value / SC16.grid)


def run(cell):
    """One sc16 cell retargeted in this process: the written .mag read back, and the record."""
    mag, source_netlist, target_netlist = sources(cell)
    out, record, _, _ = pipeline.retarget(mag, cell, SC8, SC16, source_netlist, target_netlist)
    return magfile.parse(magfile.write(out)), record


@pytest.fixture(scope="module")
def cells():
    return {cell: run(cell) for cell in SC16_CELLS}


def test_same_source_twice_gives_identical_text(tmp_path):
    # Two processes with different string hashes, so that set order can't slip into the output.
    cell = "stiltra_sc16__buf_4"
    mag, source_netlist, target_netlist = sources(cell)
    texts = []
    for seed in ("1", "2"):
        out = tmp_path / seed
        subprocess.run([sys.executable, "-m", "stiltra", "retarget", str(mag), "--template",
                        str(ROOT / "templates" / "sc16.toml"), "--out", str(out), "--json", str(out),
                        "--source-schematic", str(source_netlist), "--target-schematic", str(target_netlist),
                        "--no-drc"], cwd=ROOT, env=dict(os.environ, PYTHONHASHSEED=seed), check=True,
                       capture_output=True, text=True)
        texts.append((out / f"{cell}.mag").read_text())
    assert texts[0] == texts[1]


def fingers(cell, layer):
    return sorted((r.width, r.height) for r in geometry.strips(cell.rects(layer)))


def test_inv_4_fingers_from_the_merged_inv_2_devices(cells):
    # sc8 inv_2's two 1.00 um pull-ups become two 2.00 um fingers (design review R12).
    inv_4, _ = cells["stiltra_sc16__inv_4"]
    assert fingers(inv_4, "scpmoshvt") == [(30, 400), (30, 400)]
    assert fingers(inv_4, "scnmos") == [(30, 260), (30, 260)]


# Tap hints (design review R13)

def hints(cell, layer):
    numbers = [int(word) for word in cell.property(f"MASKHINTS_{layer}").split()]
    return [magfile.Rect(*numbers[i:i + 4]) for i in range(0, len(numbers), 4)]


def tap(cell, layer):
    """The tap diffusion with its contacts, as one rectangle."""
    region = geometry.strips(cell.rects(layer, layer + "cont"))
    assert len(region) == 1, f"{layer} is not one column"
    return region[0]


def holder(cell, layer, diffusion):
    found = [rect for rect in hints(cell, layer) if rect.contains(diffusion)]
    assert len(found) == 1, f"not exactly one {layer} hint holds the tap's diffusion"
    return found[0]


def enclosure(outer, inner):
    return min(inner.x1 - outer.x1, inner.y1 - outer.y1, outer.x2 - inner.x2, outer.y2 - inner.y2)


def span(key):
    low, high = SC16[key]
    return round(low / SC16.grid), round(high / SC16.grid)


def test_tap_psdm_holds_the_psubdiff(cells):
    cell, _ = cells["stiltra_sc16__tap_1"]
    assert round(IMPLANT_ENCLOSURE * SC16.grid, 3) == 0.125
    assert enclosure(holder(cell, "PSDM", tap(cell, "psubdiff")), tap(cell, "psubdiff")) >= IMPLANT_ENCLOSURE


def test_tap_nsdm_holds_the_nsubdiff(cells):
    cell, _ = cells["stiltra_sc16__tap_1"]
    assert enclosure(holder(cell, "NSDM", tap(cell, "nsubdiff")), tap(cell, "nsubdiff")) >= IMPLANT_ENCLOSURE


def test_no_tap_implant_over_the_other_tap(cells):
    cell, _ = cells["stiltra_sc16__tap_1"]
    assert not any(rect.overlaps(tap(cell, "psubdiff")) for rect in hints(cell, "NSDM"))
    assert not any(rect.overlaps(tap(cell, "nsubdiff")) for rect in hints(cell, "PSDM"))


def test_tap_psdm_lies_under_the_ground_rail_and_n_band(cells):
    cell, _ = cells["stiltra_sc16__tap_1"]
    low, high = span("implant.nsdm")
    rect = holder(cell, "PSDM", tap(cell, "psubdiff"))
    assert low <= rect.y1 and rect.y2 <= high


def test_tap_nsdm_lies_under_the_p_band_and_power_rail(cells):
    cell, _ = cells["stiltra_sc16__tap_1"]
    low, high = span("implant.psdm")
    rect = holder(cell, "NSDM", tap(cell, "nsubdiff"))
    assert low <= rect.y1 and rect.y2 <= high


# Sites against the bound

@pytest.mark.parametrize("cell", SC16_CELLS)
def test_record_sites_against_the_bound(cells, cell):
    _, record = cells[cell]
    over = record["sites"] - record["bound"]["sites"]
    assert record["bound"]["sites"] >= 1
    assert over >= 0, f"{cell} has {-over} sites fewer than its bound"
    assert over == 0, f"{cell} is {over} sites over its bound"


# Sources and their schematics

def test_filler_without_schematic_retargets():
    out, record, _, _ = pipeline.retarget(CASES / "fill.mag", "fill_sc16", SC8, SC16, None,
                                          CASES / "fill_sc16.spice")
    assert (record["sites"], record["folds"]) == (1, [])
    assert out.property("FIXED_BBOX") == f"0 0 {SC16.units('site.width')} {SC16.units('row.height')}"


def test_source_with_devices_needs_its_schematic():
    with pytest.raises(RetargetError, match="has 2 devices, so it needs its schematic netlist"):
        pipeline.retarget(CASES / "inv.mag", "inv_sc16", SC8, SC16, None, CASES / "inv_sc16.spice")


def test_target_schematic_without_a_source_instance_names_it():
    with pytest.raises(RetargetError, match="the schematic has no instance XMP1"):
        pipeline.retarget(CASES / "inv.mag", "inv_sc16", SC8, SC16, CASES / "inv.spice",
                          CASES / "inv_sc16_no_xmp1.spice")


def test_case_inverter_doubles():
    out, record, _, _ = pipeline.retarget(CASES / "inv.mag", "inv_sc16", SC8, SC16, CASES / "inv.spice",
                                          CASES / "inv_sc16.spice")
    assert fingers(out, "scpmoshvt") == [(30, 400)]
    assert fingers(out, "scnmos") == [(30, 260)]
    assert record["sites"] == record["bound"]["sites"] == 3


# A hand run whose source has no row, or two

def hand_run(tmp_path, source, extra_row=""):
    """The retarget command in a copy of the templates, as the README runs it."""
    for folder in ("stiltra", "templates", "rules"):
        shutil.copytree(ROOT / folder, tmp_path / folder, ignore=shutil.ignore_patterns("__pycache__"))
    if extra_row:
        with open(tmp_path / "templates" / "sc16.toml", "a") as template:
            template.write(extra_row + "\n")
    return subprocess.run([sys.executable, "-m", "stiltra", "retarget", f"build/mag/sc8/{source}.mag",
                           "--template", "templates/sc16.toml", "--out", "build/mag/sc16/",
                           "--target-schematic", "build/schematic/sc16/none.spice", "--no-drc"],
                          cwd=tmp_path, capture_output=True, text=True)


def test_source_without_a_row_says_what_to_add(tmp_path):
    run = hand_run(tmp_path, "stiltra_sc8__ha_1")
    assert run.returncode == 1
    assert run.stderr == (
        "stiltra: build/mag/sc8/stiltra_sc8__ha_1.mag: templates/sc16.toml names no target cell for "
        'stiltra_sc8__ha_1. Add a row with source = "stiltra_sc8__ha_1" to its [retarget.cells], in the form of '
        'stiltra_sc16__inv_2 = { source = "stiltra_sc8__inv_1", kit = "sky130_fd_sc_hd__inv_2" }\n')
    assert not (tmp_path / "build").exists()


def test_source_with_two_rows_says_what_to_remove(tmp_path):
    run = hand_run(tmp_path, "stiltra_sc8__inv_1",
                   'stiltra_sc16__inv_3 = { source = "stiltra_sc8__inv_1", kit = "sky130_fd_sc_hd__inv_2" }')
    assert run.returncode == 1
    assert run.stderr == (
        "stiltra: build/mag/sc8/stiltra_sc8__inv_1.mag: templates/sc16.toml names 2 target cells for "
        "stiltra_sc8__inv_1, stiltra_sc16__inv_2, stiltra_sc16__inv_3. Keep one of their rows in [retarget.cells] "
        "and remove the others, because the retargeter finds the target by its source: "
        'stiltra_sc16__inv_2 = { source = "stiltra_sc8__inv_1", kit = "sky130_fd_sc_hd__inv_2" }; '
        'stiltra_sc16__inv_3 = { source = "stiltra_sc8__inv_1", kit = "sky130_fd_sc_hd__inv_2" }\n')
    assert not (tmp_path / "build").exists()
