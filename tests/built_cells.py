from pathlib import Path

from stiltra import template

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "retarget"
SC8 = template.load(ROOT / "templates" / "sc8.toml")
SC16 = template.load(ROOT / "templates" / "sc16.toml")
SC16_CELLS = sorted(SC16.retarget_cells())


def built(relative):
    path = ROOT / relative
    assert path.is_file(), f"{relative} is missing; run 'make retarget' first"
    return path


def sources(cell):
    """The source layout, its schematic netlist (None for a cell with no device) and the target's netlist."""
    source = SC16.retarget_cells()[cell]["source"]
    mag = built(f"build/mag/sc8/{source}.mag")
    netlist = ROOT / "build" / "schematic" / "sc8" / f"{source}.spice"
    # The Makefile netlists no sc8 filler, since it is a retargeter source only.
    if source == "stiltra_sc8__fill_1":
        assert not netlist.exists(), f"{netlist} exists, but the sc8 filler has no schematic"
        netlist = None
    else:
        netlist = built(f"build/schematic/sc8/{source}.spice")
    return mag, netlist, built(f"build/schematic/sc16/{cell}.spice")
