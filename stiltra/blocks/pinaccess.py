import math
from dataclasses import dataclass
from pathlib import Path

from ..template import TemplateError
from ..views import lef
from ..views.lef import NM_PER_UM, to_nm
from ..views.platform import platform_tracks

SIGNAL_USES = ("SIGNAL", "CLOCK")
NUMBERS = {1: "one", 2: "two", 3: "three", 4: "four"}


class PinAccessError(Exception):
    pass


def read_lef(path):
    try:
        return lef.read_lef(path)
    except lef.LefError as error:
        raise PinAccessError(str(error)) from None


@dataclass
class Rules:
    """What the router drops on a pin: an mcon stack for li1 and a via1 for
    met1, each with its met1 pad, and the met1 spacing that the pads keep."""
    spacing: int
    mcon_li1: tuple
    mcon_met1: tuple
    via1_met1: tuple
    x_offset: int
    x_pitch: int
    y_offset: int
    y_pitch: int


def _via_rects(statements, name, path):
    rects = {}
    inside = False
    layer = None
    for number, words in statements:
        if words[0] == "VIA" and len(words) >= 2 and words[1] == name:
            inside = True
            continue
        if not inside:
            continue
        if words[0] == "END":
            break
        if words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT" and layer:
            rects[layer] = tuple(to_nm(value, f"{path}:{number}") for value in words[1:5])
    if not inside:
        raise PinAccessError(f"{path}: no VIA {name}")
    return rects


def _met1_spacing(statements, path):
    """met1's plain SPACING, or the narrow-wire entry of its SPACINGTABLE
    (the row of width 0), as the sky130hd technology LEF has it."""
    layer = None
    table = False
    for number, words in statements:
        if words[0] == "LAYER" and len(words) == 2:
            layer, table = words[1], False
        elif words[0] == "END":
            layer = None
        elif layer != "met1":
            continue
        elif words[0] == "SPACING" and len(words) == 2:
            return to_nm(words[1], f"{path}:{number}")
        elif words[0] == "SPACINGTABLE":
            table = True
        elif table and words[0] == "WIDTH" and len(words) >= 3 and words[1] in ("0", "0.0"):
            return to_nm(words[2], f"{path}:{number}")
    raise PinAccessError(f"{path}: met1 has neither a plain SPACING nor a SPACINGTABLE row of width 0")


def read_rules(techlef, tracks):
    try:
        return _read_rules(techlef, tracks)
    except lef.LefError as error:
        raise PinAccessError(str(error)) from None


def _read_rules(techlef, tracks):
    """Pads and spacing from the technology LEF, and the met2 columns and met1
    rows of the platform's tracks."""
    techlef = Path(techlef)
    try:
        statements = lef.statements(techlef.read_text(), techlef, strict=False)
    except FileNotFoundError:
        raise PinAccessError(f"{techlef}: no such technology LEF") from None

    # Via pads
    mcon = _via_rects(statements, "L1M1_PR", techlef)
    via1 = _via_rects(statements, "M1M2_PR", techlef)
    for name, rects, layers in (("L1M1_PR", mcon, ("li1", "met1")), ("M1M2_PR", via1, ("met1",))):
        for layer in layers:
            if layer not in rects:
                raise PinAccessError(f"{techlef}: VIA {name} has no {layer} rectangle")

    # Track grid
    try:
        layers = platform_tracks(tracks)
    except TemplateError as error:
        raise PinAccessError(str(error)) from None
    where = str(tracks)
    return Rules(
        spacing=_met1_spacing(statements, techlef),
        mcon_li1=mcon["li1"], mcon_met1=mcon["met1"], via1_met1=via1["met1"],
        x_offset=to_nm(repr(layers["met2"]["x_offset"]), where),
        x_pitch=to_nm(repr(layers["met2"]["x_pitch"]), where),
        y_offset=to_nm(repr(layers["met1"]["y_offset"]), where),
        y_pitch=to_nm(repr(layers["met1"]["y_pitch"]), where))


# Rectangle geometry
def moved(rect, x, y):
    return (rect[0] + x, rect[1] + y, rect[2] + x, rect[3] + y)


def distance(first, second):
    dx = max(first[0] - second[2], second[0] - first[2], 0)
    dy = max(first[1] - second[3], second[1] - first[3], 0)
    return math.hypot(dx, dy)


def inside(x, y, rect):
    return rect[0] <= x <= rect[2] and rect[1] <= y <= rect[3]


def covered(target, rects):
    """Whether the union of rects covers target, by area on the grid of their
    edges."""
    x_edges = sorted({target[0], target[2], *(rect[0] for rect in rects), *(rect[2] for rect in rects)})
    y_edges = sorted({target[1], target[3], *(rect[1] for rect in rects), *(rect[3] for rect in rects)})
    x_edges = [x for x in x_edges if target[0] <= x <= target[2]]
    y_edges = [y for y in y_edges if target[1] <= y <= target[3]]
    for left, right in zip(x_edges, x_edges[1:]):
        for bottom, top in zip(y_edges, y_edges[1:]):
            middle_x, middle_y = (left + right) / 2, (bottom + top) / 2
            if not any(inside(middle_x, middle_y, rect) for rect in rects):
                return False
    return True


# Via sites
def sites(macro, pin_name, rules):
    """The on-track points where a router can drop a via on the pin and keep
    its met1 pads clear of the cell's other met1."""
    pin = macro.pins[pin_name]
    met1 = pin.shapes.get("met1", [])
    li1 = pin.shapes.get("li1", [])
    others = list(macro.obstructions.get("met1", []))
    for name, other in macro.pins.items():
        if name != pin_name:
            others += other.shapes.get("met1", [])
    found = []
    x = rules.x_offset
    while x <= macro.width:
        y = rules.y_offset
        while y <= macro.height:
            if any(inside(x, y, rect) for rect in met1):
                pads = [moved(rules.via1_met1, x, y)]
            elif li1 and covered(moved(rules.mcon_li1, x, y), li1):
                pads = [moved(rules.mcon_met1, x, y), moved(rules.via1_met1, x, y)]
            else:
                pads = None
            if pads and all(distance(pad, other) >= rules.spacing for pad in pads for other in others):
                found.append((x, y))
            y += rules.y_pitch
        x += rules.x_pitch
    return found


def signal_pins(macro):
    return [name for name, pin in macro.pins.items() if pin.use in SIGNAL_USES]


def count(lef_paths, rules):
    """Sites of every signal pin, as {cell: {pin: [(x, y), ...]}}."""
    result = {}
    for path in lef_paths:
        for name, macro in read_lef(path).items():
            if name in result:
                raise PinAccessError(f"{path}: {name} is in two LEF files")
            result[name] = {pin: sites(macro, pin, rules) for pin in signal_pins(macro)}
    return result


def short_pins(counts, least):
    """(cell, pin, sites) of every pin under the goal, fewest first."""
    short = [(cell, pin, len(found)) for cell, pins in counts.items()
             for pin, found in pins.items() if len(found) < least]
    return sorted(short, key=lambda row: (row[2], row[0], row[1]))


def report(counts, least, sources):
    lines = [f"<!-- Generated by python3 -m stiltra pin-access from {', '.join(sources)}; do not edit -->",
             "# Pin access", "",
             "Each row counts the on-track via sites of one signal pin in its cell's LEF. A site is a crossing",
             "of a met2 track and a met1 track of the sky130hd platform where the router's via1 pad (with the",
             "mcon pad under it, on an li1 pin) lands on the pin and keeps the technology LEF's met1 spacing",
             "from every other met1 shape of the cell, rails included. The library's goal is "
             f"{NUMBERS.get(least, least)} sites a pin.",
             "`make pin-access` writes this page.", "",
             "| cell | pin | sites | at (um) |", "|---|---|---|---|"]
    for cell in sorted(counts):
        for pin in sorted(counts[cell]):
            found = counts[cell][pin]
            places = " ".join(f"({x / NM_PER_UM:g}, {y / NM_PER_UM:g})" for x, y in found)
            lines.append(f"| {cell} | {pin} | {len(found)} | {places} |")
    short = short_pins(counts, least)
    lines += ["", "## Pins under the goal", ""]
    if short:
        lines += [f"{len(short)} pins offer fewer than {NUMBERS.get(least, least)} sites. Each has a row in signoff/pending.",
                  "", "| cell | pin | sites |", "|---|---|---|"]
        lines += [f"| {cell} | {pin} | {number} |" for cell, pin, number in short]
    else:
        lines.append(f"Every signal pin offers at least {least} sites.")
    return "\n".join(lines) + "\n"
