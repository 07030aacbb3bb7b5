import os
import re
import subprocess
from pathlib import Path

import klayout.db as klayout
import pytest

from built_cells import SC16, built
from stiltra import library

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "maskhints"
MESSAGE = "Mask-hint property number of values is not divisible by four.  Truncated."
# GDS layer of each hint, and the .mag unit at magscale 1 2 in GDS nm
GDS_LAYERS = {"NSDM": (93, 44), "PSDM": (94, 20), "HVTP": (78, 44), "NPC": (95, 20), "STDCELL": (81, 4)}
UNIT_NM = 5


def run_magic(folder, script):
    """Magic's whole output, with its messages and our puts in the order printed."""
    magicrc = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    (folder / "run.tcl").write_text(script + "quit -noprompt\n")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), "run.tcl"],
                            cwd=folder, env={**os.environ, "HOME": str(folder)}, stdin=subprocess.DEVNULL,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:]
    assert "stiltra-done" in result.stdout, f"Magic stopped early:\n{result.stdout[-2000:]}"
    return result.stdout


def hint_script(mag, gds):
    """Load one cell, print each hint as Magic holds it, and write the GDS."""
    cell = mag.with_suffix("")
    return (f"load {cell}\n"
            "foreach entry [property] {\n"
            "    set key [lindex $entry 0]\n"
            "    if {[string match MASKHINTS_* $key]} { puts \"stiltra-hint $key [property $key]\" }\n"
            "}\n"
            f"gds write {gds}\n"
            "puts stiltra-done\n")


def held_hints(output):
    return {key: [int(word) for word in values.split()]
            for key, values in re.findall(r"^stiltra-hint (\S+) ?(.*)$", output, re.M)}


def file_hints(mag):
    assert "magscale 1 2" in mag.read_text(), f"{mag} is not in Magic's internal units"
    return {words[1]: [int(word) for word in words[2:]]
            for words in (line.split() for line in mag.read_text().splitlines())
            if len(words) > 1 and words[0] == "string" and words[1].startswith("MASKHINTS_")}


def region(numbers):
    assert len(numbers) % 4 == 0, f"{numbers} is not whole rectangles"
    shapes = klayout.Region()
    for index in range(0, len(numbers), 4):
        shapes.insert(klayout.Box(*(value * UNIT_NM for value in numbers[index:index + 4])))
    return shapes.merged()


def gds_layer(gds, cell, layer):
    layout = klayout.Layout()
    layout.read(str(gds))
    assert layout.dbu == 0.001, f"{gds} is not in nm"
    index = layout.find_layer(*layer)
    if index is None:
        return klayout.Region()
    return klayout.Region(layout.cell(cell).begin_shapes_rec(index)).merged()


# Magic 8.3.629 prints its "not divisible by four" message once for each whole
# rectangle of a hint and keeps the rectangle, and drops a hint that really is
# cut short without a word (doc/architecture.rst, Magic's mask-hint message)

@pytest.mark.parametrize("case, messages, held", [
    ("one_hint", 1, [0, 250, 276, 544]),
    ("two_rects", 2, [0, 250, 92, 544, 184, 250, 276, 544]),
    ("three_values", 0, []),
])
def test_message_counts_whole_rectangles(tmp_path, case, messages, held):
    mag = tmp_path / f"{case}.mag"
    mag.write_text((CASES / f"{case}.mag").read_text())
    gds = tmp_path / f"{case}.gds"
    output = run_magic(tmp_path, hint_script(mag, gds))
    assert output.count(MESSAGE) == messages
    stored = held_hints(output).get("MASKHINTS_HVTP", [])
    assert (region(stored) ^ region(held)).is_empty(), f"Magic holds {stored}"
    assert (gds_layer(gds, case, GDS_LAYERS["HVTP"]) ^ region(held)).is_empty()


# Every built cell, sc8 from Magic's own save and sc16 from our emitter

def built_layouts():
    names = {(template, cell) for template in ("sc8", "sc16")
             for cell in library.cells(ROOT / "signoff" / f"{template}.toml")}
    names |= {("sc8", row["source"]) for row in SC16.retarget_cells().values()}
    return [built(f"build/mag/{template}/{cell}.mag") for template, cell in sorted(names)]


def test_built_cells_keep_every_hint(tmp_path):
    cells = built_layouts()
    script = "".join(f"puts \"stiltra-cell {mag.stem}\"\n" + hint_script(mag, tmp_path / f"{mag.stem}.gds")
                     for mag in cells)
    output = run_magic(tmp_path, script)
    sections = re.split(r"^stiltra-cell (\S+)$", output, flags=re.M)[1:]
    by_cell = dict(zip(sections[0::2], sections[1::2]))
    assert sorted(by_cell) == sorted(mag.stem for mag in cells)
    for mag in cells:
        written = file_hints(mag)
        assert written, f"{mag.name} has no hints"
        section = by_cell[mag.stem]
        assert "stiltra-done" in section, f"Magic stopped in {mag.name}"
        rectangles = sum(len(numbers) // 4 for numbers in written.values())
        assert section.count(MESSAGE) == rectangles, mag.name
        held = held_hints(section)
        assert sorted(held) == sorted(written), mag.name
        for key, numbers in written.items():
            assert (region(held[key]) ^ region(numbers)).is_empty(), f"{mag.name} {key}: Magic holds {held[key]}"
            implant = gds_layer(tmp_path / f"{mag.stem}.gds", mag.stem, GDS_LAYERS[key.removeprefix("MASKHINTS_")])
            assert (region(numbers) - implant).is_empty(), f"{mag.name}: {key} is not all in the GDS"
