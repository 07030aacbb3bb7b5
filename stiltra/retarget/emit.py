from . import geometry
from .magfile import Label, MagCell, Rect
from .recognise import GATES

ACTIVE_CONTACTS = ("ndiffc", "pdiffc", "polycont", "psubdiffcont", "nsubdiffcont")
ACTIVE = ("ndiff", "pdiff", "psubdiff", "nsubdiff", "poly")
ORDER = ("nwell", "pwell", "scnmos", "scpmos", "scpmoshvt", "ndiff", "pdiff", "psubdiff", "nsubdiff",
         "ndiffc", "pdiffc", "psubdiffcont", "nsubdiffcont", "poly", "polycont", "locali", "viali", "metal1")


class Drawing:
    """Rectangles of the target cell, layer by layer, before each plane is made disjoint."""

    def __init__(self, width, height):
        self.width = width
        self.height = height
        self.layers = {}
        self.labels = []
        self.hints = {}
        self.straps = []

    def add(self, layer, rect):
        self.layers.setdefault(layer, []).append(rect)


def column_contacts(x1, x2, y1, y2, contact, pitch):
    """Contacts that fill a diffusion contact region at the rule pitch, centred."""
    count = (y2 - y1 - contact) // pitch + 1
    if count < 1:
        return []
    used = (count - 1) * pitch + contact
    start = y1 + (y2 - y1 - used) // 2
    return [Rect(x1, start + number * pitch, x2, start + number * pitch + contact) for number in range(count)]


def strap(zone, li1):
    """The li1 over one terminal's contacts, as the source's wires bring it."""
    return [Rect(max(wire.x1, zone.x1), max(wire.y1, zone.y1), min(wire.x2, zone.x2), min(wire.y2, zone.y2))
            for wire in li1 if wire.overlaps(zone)]


def straps(drawing):
    """Every drain and source is strapped in li1 over its contacts."""
    li1 = drawing.layers.get("locali", [])
    zones = [zone for zone, _ in drawing.straps]
    bare = geometry.strips(li1, zones)
    kept = []
    for zone, _terminal in drawing.straps:
        kept += strap(zone, li1) + [zone]
    drawing.layers["locali"] = bare + kept


def planes(drawing):
    """Disjoint tiles on each plane, contacts over devices over diffusion and poly."""
    layers = drawing.layers
    out = {}

    # Contacts, gates, diffusion, poly
    contacts = []
    for layer in ACTIVE_CONTACTS:
        out[layer] = geometry.strips(layers.get(layer, []))
        contacts += out[layer]
    gates = []
    for layer in sorted(GATES):
        out[layer] = geometry.strips(layers.get(layer, []), contacts)
        gates += out[layer]
    for layer in ACTIVE:
        out[layer] = geometry.strips(layers.get(layer, []), contacts + gates)

    # Interconnect and wells
    out["viali"] = geometry.strips(layers.get("viali", []))
    li_contacts = contacts + out["viali"]
    out["locali"] = geometry.strips(layers.get("locali", []), li_contacts)
    out["metal1"] = geometry.strips(layers.get("metal1", []), out["viali"])
    out["nwell"] = geometry.strips(layers.get("nwell", []))
    out["pwell"] = geometry.strips(layers.get("pwell", []))
    return {layer: out[layer] for layer in ORDER if out.get(layer)}


def write(drawing, tech, properties):
    straps(drawing)
    cell = MagCell(tech=tech, magscale=(1, 2), timestamp=0)
    cell.layers = planes(drawing)
    cell.labels = [Label(layer, rect, text, style, port, words)
                   for layer, rect, text, style, port, words in drawing.labels]
    hints = []
    for layer in sorted(drawing.hints):
        rects = sorted(drawing.hints[layer], key=lambda rect: (rect.y1, rect.x1, rect.y2, rect.x2))
        hints.append((f"MASKHINTS_{layer}", " ".join(f"{rect.x1} {rect.y1} {rect.x2} {rect.y2}" for rect in rects)))
    cell.properties = sorted(list(properties) + hints)
    return cell
