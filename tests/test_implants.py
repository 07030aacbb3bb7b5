import os
import subprocess
from pathlib import Path

import klayout.db as klayout

from stiltra import template

ROOT = Path(__file__).resolve().parent.parent
LAYERS = {"nsdm": (93, 44), "psdm": (94, 20), "hvtp": (78, 44), "npc": (95, 20)}


def kit_inverter_gds(folder):
    magicrc = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    script = folder / "write.tcl"
    gds = folder / "inv_1.gds"
    script.write_text(
        'path search "+ $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag"\n'
        "load sky130_fd_sc_hd__inv_1\n"
        f"gds write {gds}\n"
        "quit -noprompt\n")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), str(script)],
                   cwd=folder, env={**os.environ, "HOME": str(folder)},
                   stdin=subprocess.DEVNULL, capture_output=True, timeout=120, check=True)
    assert gds.is_file(), "Magic wrote no GDS"
    return gds


def test_bands_match_the_kit_inverter(tmp_path):
    sc8 = template.load(ROOT / "templates" / "sc8.toml")
    layout = klayout.Layout()
    layout.read(str(kit_inverter_gds(tmp_path)))
    cell = layout.top_cell()
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        assert index is not None, f"no {name} in the kit inverter's GDS"
        box = klayout.Region(cell.begin_shapes_rec(index)).merged().bbox()
        assert [round(box.bottom * layout.dbu, 3), round(box.top * layout.dbu, 3)] == sc8[f"implant.{name}"], name
        assert (box.left, round(box.right * layout.dbu, 3)) == (0, 1.38), f"{name} spans the whole cell"
