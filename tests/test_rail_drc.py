import os
import re
import shutil
import subprocess
import xml.etree.ElementTree as xml
from pathlib import Path

import klayout.db as klayout
import pytest

from stiltra.template import load

ROOT = Path(__file__).resolve().parent.parent
SC16 = ROOT / "templates" / "sc16.toml"
LAYERS = {"met1": (68, 20), "via": (68, 44), "met2": (69, 20)}


def via_rects():
    """M1M2_PR of the sky130hd technology LEF, as {layer: (x1, y1, x2, y2)}."""
    flow = os.environ.get("FLOW_HOME")
    assert flow, "FLOW_HOME is not set, so the sky130hd technology LEF can't be read"
    lef = (Path(flow) / "platforms/sky130hd/lef/sky130_fd_sc_hd.tlef").read_text()
    block = re.search(r"VIA M1M2_PR DEFAULT(.*?)END M1M2_PR", lef, re.S).group(1)
    rects = re.findall(r"LAYER (\w+) ;\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", block)
    return {layer: tuple(float(v) for v in numbers) for layer, *numbers in rects}


def beside_rails(template):
    """The first usable met1 track above the ground rail and below the power rail."""
    tracks = [track for track in template.met1_tracks() if track.use != "none"]
    return [tracks[0], tracks[-1]]


def write_case(template, path, pads_everywhere=False):
    layout = klayout.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("rail_case")
    layers = {name: layout.layer(*number) for name, number in LAYERS.items()}
    length = 6 * template["site.width"]
    half = template["rails.met1_width"] / 2
    wire = template.rules["met1_width"].value / 2
    # Two rails six sites long
    for y in (template["rails.ground_y"], template["rails.power_y"]):
        cell.shapes(layers["met1"]).insert(klayout.DBox(0, y - half, length, y + half))
    # Via or wire, each track
    via = via_rects()
    for track in beside_rails(template):
        x = length / 2
        if track.use == "pin" or pads_everywhere:
            for name, (x1, y1, x2, y2) in via.items():
                cell.shapes(layers[name]).insert(klayout.DBox(x + x1, track.y + y1, x + x2, track.y + y2))
        else:
            cell.shapes(layers["met1"]).insert(klayout.DBox(0.5, track.y - wire, length - 0.5, track.y + wire))
    layout.write(str(path))


def kit_drc(gds, folder):
    """Categories of every violation that the kit's KLayout deck reports, with counts."""
    assert shutil.which("klayout"), "klayout is not on the PATH"
    deck = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/drc/sky130A_mr.drc"
    assert deck.is_file(), f"no {deck}"
    report = folder / "drc.lyrdb"
    run = subprocess.run(
        ["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", "top_cell=rail_case",
         "-rd", f"report={report}", "-rd", "beol=1", "-rd", "thr=1"],
        cwd=folder, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    assert report.is_file(), "the deck wrote no report"
    root = xml.parse(report).getroot()
    names = {category.findtext("name") for category in root.iter("category")}
    assert "m1.2" in names, "the deck ran without its met1 rules"
    counts = {}
    for item in root.iter("item"):
        name = item.findtext("category").strip("'")
        counts[name] = counts.get(name, 0) + 1
    return counts


def rail(tmp_path, width):
    text = SC16.read_text()
    assert text.count("met1_width = 0.48\n") == 1
    path = tmp_path / "sc16.toml"
    path.write_text(text.replace("met1_width = 0.48\n", f"met1_width = {width}\n"))
    return load(path)


# Loader against the kit deck

@pytest.mark.parametrize("width, use", [(0.48, "pin"), (0.49, "wire"), (0.6, "wire")])
def test_loader_agrees_with_the_kit_deck(tmp_path, width, use):
    template = rail(tmp_path, width)
    assert [track.use for track in beside_rails(template)] == [use, use]
    write_case(template, tmp_path / "case.gds")
    assert kit_drc(tmp_path / "case.gds", tmp_path) == {}


def test_pad_just_past_the_rail_limit_fails_m1_2(tmp_path):
    template = rail(tmp_path, 0.49)
    write_case(template, tmp_path / "case.gds", pads_everywhere=True)
    assert kit_drc(tmp_path / "case.gds", tmp_path) == {"m1.2": 2}
