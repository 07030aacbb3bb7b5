from dataclasses import dataclass, field

import networkx as nx

from . import geometry
from .magfile import MagCell, Rect


class RecogniseError(ValueError):
    pass


# Magic's layer types
N_DIFF = {"ndiff", "ndiffc"}
P_DIFF = {"pdiff", "pdiffc"}
TAP_DIFF = {"psubdiff", "psubdiffcont", "nsubdiff", "nsubdiffcont"}
DIFF = N_DIFF | P_DIFF | TAP_DIFF
N_GATES = {"scnmos"}
P_GATES = {"scpmoshvt", "scpmos"}
GATES = N_GATES | P_GATES
POLY = {"poly", "polycont"} | GATES
LI = {"locali", "viali", "ndiffc", "pdiffc", "polycont", "psubdiffcont", "nsubdiffcont"}
M1 = {"metal1", "viali"}
WELLS = {"nwell", "pwell"}
CONTACTS = {"ndiffc", "pdiffc", "polycont", "viali", "psubdiffcont", "nsubdiffcont"}
CONDUCTORS = (DIFF, POLY, LI, M1)
KNOWN = DIFF | POLY | LI | M1 | WELLS
LABEL_LAYERS = {"locali": LI, "viali": LI, "metal1": M1, "nwell": {"nwell"}, "pwell": {"pwell"}}
HINTS = ("NSDM", "PSDM", "HVTP", "NPC")


@dataclass
class Shape:
    layer: str
    rect: Rect
    net: str = None
    template: bool = False


@dataclass
class Finger:
    rect: Rect
    band: str
    layer: str
    gate: str
    left: str
    right: str


@dataclass
class Device:
    name: str
    band: str
    model: str
    gate: str
    fingers: list
    # left end's net first
    nets: tuple

    @property
    def width(self):
        return sum(finger.rect.height for finger in self.fingers)


@dataclass
class Chain:
    band: str
    fingers: list
    terminals: list


@dataclass
class Recognised:
    cell: str
    width: int
    shapes: list
    devices: list
    chains: list
    labels: list
    hints: list
    properties: list
    nets: list = field(default_factory=list)

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(name)


def um(units, grid):
    return f"{units * grid:.3f}"


def _where(shape, grid):
    rect = shape.rect
    return (f"{shape.layer} at ({um(rect.x1, grid)}, {um(rect.y1, grid)}) "
            f"to ({um(rect.x2, grid)}, {um(rect.y2, grid)}) um")


class Conventions:
    """The source template's drawing conventions, in grid units."""

    def __init__(self, template):
        self.template = template
        self.grid = template.grid
        units = template.units
        self.height = units("row.height")
        self.site = units("site.width")
        self.ground = units("rails.ground_y")
        self.power = units("rails.power_y")
        self.met1_half = units("rails.met1_width") // 2
        self.li_half = units("rails.li1_width") // 2
        self.n_band = (units("ndiff.bottom"), units("ndiff.bottom") + units("ndiff.max_finger"))
        self.p_band = (units("pdiff.top") - units("pdiff.max_finger"), units("pdiff.top"))
        self.nwell = (units("nwell.bottom"), units("nwell.top"), units("nwell.overhang"))
        self.gate_length = units("devices.length")
        self.types = {template["devices.nfet_type"]: template["devices.nfet"],
                      template["devices.pfet_type"]: template["devices.pfet"],
                      "scpmos": "sky130_fd_pr__pfet_01v8"}
        self.contact = round(template.rules["licon_width"].value / self.grid)


def _fail(shape, grid, convention):
    raise RecogniseError(f"{_where(shape, grid)}: {convention}")


def _width_from(cell, conventions, name):
    box = cell.property("FIXED_BBOX")
    if box is None:
        raise RecogniseError(f"{name}: no FIXED_BBOX property, so the cell has no outline")
    try:
        x1, y1, x2, y2 = (int(word) for word in box.split())
    except ValueError:
        raise RecogniseError(f"FIXED_BBOX {box!r} is not four whole numbers") from None
    if (x1, y1, y2) != (0, 0, conventions.height) or x2 <= 0 or x2 % conventions.site:
        raise RecogniseError(
            f"FIXED_BBOX {box} is not a whole number of {um(conventions.site, conventions.grid)} um sites "
            f"of height {um(conventions.height, conventions.grid)} um from the origin")
    return x2


def _hints(cell, width, grid):
    hints = []
    for key, value in cell.properties:
        if not key.startswith("MASKHINTS_"):
            continue
        layer = key[len("MASKHINTS_"):]
        try:
            numbers = [int(word) for word in value.split()]
        except ValueError:
            raise RecogniseError(f"property {key}: {value!r} is not whole numbers") from None
        if len(numbers) % 4:
            raise RecogniseError(f"property {key}: {len(numbers)} numbers, not rectangles of four")
        for i in range(0, len(numbers), 4):
            rect = Rect(*numbers[i:i + 4])
            if rect.x2 <= rect.x1 or rect.y2 <= rect.y1:
                raise RecogniseError(f"property {key}: empty rectangle {numbers[i:i + 4]}")
            if layer == "STDCELL":
                continue
            if layer not in HINTS:
                raise RecogniseError(f"property {key}: the conventions carry hints of {', '.join(HINTS)} only")
            hints.append((layer, rect))
    return hints


def _template_shapes(shapes, width, conventions):
    """Mark the rails, rail contacts and the well that the template draws."""
    rails = []
    for centre in (conventions.ground, conventions.power):
        rails.append(("metal1", Rect(0, centre - conventions.met1_half, width, centre + conventions.met1_half)))
        rails.append(("locali", Rect(0, centre - conventions.li_half, width, centre + conventions.li_half)))
    rail_bands = {layer: [rect for kind, rect in rails if kind == layer] for layer in ("metal1", "locali")}
    nwell_rect = Rect(-conventions.nwell[2], conventions.nwell[0],
                      width + conventions.nwell[2], conventions.nwell[1])
    found_nwell = False
    out = []
    for shape in shapes:
        if shape.layer == "nwell":
            if shape.rect != nwell_rect:
                _fail(shape, conventions.grid, "the N well must be the template's, full width with its overhang")
            found_nwell = True
            out.append(Shape(shape.layer, shape.rect, template=True))
            continue
        if shape.layer == "viali" and any(band.contains(shape.rect) for band in rail_bands["metal1"]):
            out.append(Shape(shape.layer, shape.rect, template=True))
            continue
        bands = rail_bands.get(shape.layer, [])
        inside = [band for band in bands if band.overlaps(shape.rect)]
        if not inside:
            out.append(shape)
            continue
        # Rail and the pieces beyond
        out.append(Shape(shape.layer, shape.rect, template=True))
        for piece in geometry.strips([shape.rect], inside):
            out.append(Shape(shape.layer, piece))
    if not found_nwell:
        raise RecogniseError("no N well: the template's well must be drawn full width")
    return out


def _check_layers(cell, conventions):
    # Magic stores tiles, which split a contact wherever a neighbour's edge
    # crosses it, so we join whole layers again before judging anything.
    cell.layers = {layer: geometry.strips(rects) for layer, rects in cell.layers.items()}
    for layer, rects in cell.layers.items():
        if layer not in KNOWN:
            first = rects[0]
            raise RecogniseError(
                f"{layer} at ({um(first.x1, conventions.grid)}, {um(first.y1, conventions.grid)}) "
                f"to ({um(first.x2, conventions.grid)}, {um(first.y2, conventions.grid)}) um: "
                f"layer {layer} is outside the drawing conventions (no signal uses met2 or above, "
                f"and only the template's device types are drawn)")
    # Contacts as single squares
    for layer in CONTACTS:
        for rect in cell.layers.get(layer, []):
            if rect.width != conventions.contact or rect.height != conventions.contact:
                _fail(Shape(layer, rect), conventions.grid,
                      "contacts are single squares of licon.1 or rows of them, never merged slots")


def _connect(shapes):
    joins = geometry.Joins(len(shapes))
    order = sorted(range(len(shapes)), key=lambda i: shapes[i].rect.x1)
    groups = [[kind for kind in CONDUCTORS if shape.layer in kind] for shape in shapes]
    for position, i in enumerate(order):
        current = shapes[i]
        for j in order[position + 1:]:
            neighbour = shapes[j]
            if neighbour.rect.x1 > current.rect.x2:
                break
            if not current.rect.touches(neighbour.rect):
                continue
            if any(neighbour.layer in kind for kind in groups[i]):
                joins.union(i, j)
    return joins


def _name_nets(shapes, joins, labels, conventions):
    names = {}
    for label in labels:
        kinds = LABEL_LAYERS.get(label.layer)
        if kinds is None:
            raise RecogniseError(f"label {label.text} on {label.layer}: pins are li1 labels, and supplies "
                                 f"label the met1 rails and wells")
        if label.layer in WELLS:
            continue
        holders = [i for i, shape in enumerate(shapes) if shape.layer in kinds and shape.rect.touches(label.rect)]
        uncovered = geometry.strips([label.rect], [shapes[i].rect for i in holders]) if label.rect.width \
            and label.rect.height else []
        if not holders or uncovered:
            rect = label.rect
            raise RecogniseError(f"label {label.text} at ({um(rect.x1, conventions.grid)}, "
                                 f"{um(rect.y1, conventions.grid)}) um lies on no "
                                 f"{label.layer} shape, so it names no net")
        root = joins.find(holders[0])
        if names.get(root, label.text) != label.text:
            raise RecogniseError(f"labels {names[root]} and {label.text} name one net")
        names[root] = label.text
    # Unlabelled nets, left to right
    unnamed = sorted({joins.find(i) for i in range(len(shapes))} - set(names),
                     key=lambda root: min((shapes[i].rect.x1, shapes[i].rect.y1)
                                          for i in range(len(shapes)) if joins.find(i) == root))
    for number, root in enumerate(unnamed):
        names[root] = f"net{number + 1}"
    for i, shape in enumerate(shapes):
        shape.net = names[joins.find(i)]


def _chains(shapes, conventions):
    """Fingers and the diffusion chains they sit in, left to right."""
    active = [i for i, shape in enumerate(shapes) if shape.layer in N_DIFF | P_DIFF | GATES]
    joins = geometry.Joins(len(shapes))
    for first in active:
        for second in active:
            if first < second and shapes[first].rect.touches(shapes[second].rect):
                joins.union(first, second)
    chains = []
    for root, members in sorted(joins.groups().items()):
        members = [member for member in members if member in active]
        if not members:
            continue
        gates = sorted((shapes[member] for member in members if shapes[member].layer in GATES),
                       key=lambda shape: shape.rect.x1)
        diffs = [shapes[member] for member in members if shapes[member].layer not in GATES]

        # Band of the chain
        band = "n" if any(shape.layer in N_DIFF | N_GATES for shape in gates + diffs) else "p"
        if any(shape.layer in (P_DIFF | P_GATES if band == "n" else N_DIFF | N_GATES) for shape in gates + diffs):
            _fail(diffs[0], conventions.grid, "N and P diffusion touch")
        low, high = conventions.n_band if band == "n" else conventions.p_band
        for shape in gates + diffs:
            if shape.rect.y1 < low or shape.rect.y2 > high:
                _fail(shape, conventions.grid, f"diffusion runs in the template's {band.upper()} band, "
                                               f"from {um(low, conventions.grid)} to {um(high, conventions.grid)} um")

        # One finger per gate
        fingers = []
        for gate in gates:
            for edge, side in ((gate.rect.x1, "left"), (gate.rect.x2, "right")):
                beside = [diff for diff in diffs
                          if (diff.rect.x2 == edge if side == "left" else diff.rect.x1 == edge)
                          and diff.rect.y1 < gate.rect.y2 and gate.rect.y1 < diff.rect.y2]
                if not beside:
                    _fail(gate, conventions.grid, f"poly gates are vertical, with diffusion on the {side}")
            if gate.rect.width != conventions.gate_length:
                _fail(gate, conventions.grid, f"a gate is {um(conventions.gate_length, conventions.grid)} um long")
            covered = sum(min(diff.rect.y2, gate.rect.y2) - max(diff.rect.y1, gate.rect.y1)
                          for diff in diffs if diff.rect.x2 == gate.rect.x1 and diff.rect.y1 < gate.rect.y2
                          and gate.rect.y1 < diff.rect.y2)
            if covered != gate.rect.height:
                _fail(gate, conventions.grid,
                      "poly gates are vertical: diffusion must face the gate along its whole width")
            left = {diff.net for diff in diffs if diff.rect.x2 == gate.rect.x1 and diff.rect.y1 < gate.rect.y2
                    and gate.rect.y1 < diff.rect.y2}
            right = {diff.net for diff in diffs if diff.rect.x1 == gate.rect.x2 and diff.rect.y1 < gate.rect.y2
                     and gate.rect.y1 < diff.rect.y2}
            if len(left) != 1 or len(right) != 1:
                _fail(gate, conventions.grid, "each side of a gate is one diffusion net")
            fingers.append(Finger(gate.rect, band, gate.layer, gate.net, left.pop(), right.pop()))

        # Neighbouring fingers
        for finger, following in zip(fingers, fingers[1:]):
            if following.rect.x1 < finger.rect.x2:
                _fail(Shape(following.layer, following.rect), conventions.grid,
                      "gates in a chain stand side by side, not over each other")
            if finger.right != following.left:
                _fail(Shape(following.layer, following.rect), conventions.grid,
                      "neighbouring gates share the diffusion between them")
        terminals = [fingers[0].left] + [finger.right for finger in fingers] if fingers else []
        if fingers:
            chains.append(Chain(band, fingers, terminals))
    chains.sort(key=lambda chain: (chain.band, chain.fingers[0].rect.x1))
    return chains


def _merge(chains, types):
    """Parallel fingers side by side in a chain become one device (R12)."""
    devices = []
    for chain in chains:
        run = []
        for finger in chain.fingers:
            if run and finger.gate == run[-1].gate and finger.layer == run[-1].layer \
                    and {finger.left, finger.right} == {run[-1].left, run[-1].right} \
                    and finger.left == run[-1].right:
                run.append(finger)
                continue
            if run:
                devices.append(run)
            run = [finger]
        if run:
            devices.append(run)
    out = []
    for number, run in enumerate(devices):
        first = run[0]
        out.append(Device(f"drawn{number + 1}", first.band, types[first.layer], first.gate, run,
                          (first.left, first.right)))
    return out


def recognise(cell, name, template):
    conventions = Conventions(template)
    cell = MagCell(cell.tech, cell.magscale, cell.timestamp, dict(cell.layers), list(cell.labels),
                   list(cell.properties))

    # Layers, outline and site
    _check_layers(cell, conventions)
    width = _width_from(cell, conventions, name)
    site = cell.property("LEFsite")
    if site != template["site.name"]:
        raise RecogniseError(f"LEFsite {site} is not the {template.name} site {template['site.name']}")

    # Nets and devices
    shapes = [Shape(layer, rect) for layer, rects in cell.layers.items() for rect in rects]
    shapes = _template_shapes(shapes, width, conventions)
    joins = _connect(shapes)
    _name_nets(shapes, joins, cell.labels, conventions)
    chains = _chains(shapes, conventions)
    devices = _merge(chains, conventions.types)

    # Taps under their rails
    middle = (conventions.n_band[1] + conventions.p_band[0]) // 2
    for shape in shapes:
        if shape.layer in ("psubdiff", "psubdiffcont") and shape.rect.y2 > middle:
            _fail(shape, conventions.grid, "a substrate tap is a contact column under the ground rail")
    for shape in shapes:
        if shape.layer in ("nsubdiff", "nsubdiffcont") and shape.rect.y1 < middle:
            _fail(shape, conventions.grid, "a well tap is a contact column under the power rail")

    hints = _hints(cell, width, conventions.grid)
    nets = sorted({shape.net for shape in shapes if shape.net})
    return Recognised(name, width, shapes, devices, chains, list(cell.labels), hints,
                      list(cell.properties), nets)


# Matching against the schematic

def _graph(devices, ports):
    graph = nx.Graph()
    for index, (model, width, length, gate, nets) in enumerate(devices):
        node = ("device", index)
        graph.add_node(node, kind="device", model=model, width=width, length=length)
        roles = {}
        roles.setdefault(gate, []).append("g")
        for net in nets:
            roles.setdefault(net, []).append("sd")
        for net, kinds in roles.items():
            graph.add_node(("net", net), kind="net", port=net if net in ports else "")
            graph.add_edge(node, ("net", net), roles=tuple(sorted(kinds)))
    return graph


def match(recognised, subckt, grid):
    """Name every drawn device after the schematic instance it matches."""
    ports = set(subckt.ports)
    drawn = [(device.model, device.width, device.fingers[0].rect.width, device.gate, device.nets)
             for device in recognised.devices]
    schematic = [(instance.model, instance.width, instance.length, instance.gate, (instance.drain, instance.source))
                 for instance in subckt.instances]
    left = _graph(drawn, ports)
    right = _graph(schematic, ports)
    matcher = nx.algorithms.isomorphism.GraphMatcher(
        left, right,
        node_match=lambda a, b: a["kind"] == b["kind"] and a.get("model") == b.get("model")
        and a.get("width") == b.get("width") and a.get("length") == b.get("length")
        and a.get("port") == b.get("port"),
        edge_match=lambda a, b: a["roles"] == b["roles"])
    if matcher.is_isomorphic():
        mapping = matcher.mapping
        for index, device in enumerate(recognised.devices):
            device.name = subckt.instances[mapping[("device", index)][1]].name
        recognised.devices.sort(key=lambda device: (device.band, device.fingers[0].rect.x1))
        return

    # First unmatched drawn device
    for index, device in enumerate(recognised.devices):
        model, width, length, gate, nets = drawn[index]
        candidates = [instance for instance in subckt.instances if instance.model == model
                      and instance.width == width and instance.length == length
                      and (gate not in ports or instance.gate == gate)
                      and all(net not in ports or net in (instance.drain, instance.source) for net in nets)]
        if not candidates:
            break
    else:
        index = 0
        device = recognised.devices[0] if recognised.devices else None
    if device is None:
        raise RecogniseError(f"{subckt.name}: the layout has no device but the schematic has "
                             f"{len(subckt.instances)}")
    rect = device.fingers[0].rect
    raise RecogniseError(
        f"{recognised.cell}: the drawn {device.band.upper()} device at x = {um(rect.x1, grid)} um "
        f"({device.model}, W {um(device.width, grid)} um in {len(device.fingers)} finger(s), gate {device.gate}, "
        f"nets {device.nets[0]} and {_other(device)}) matches no instance of {subckt.name}'s schematic")


def _other(device):
    first = device.fingers[0]
    return first.right if first.left == device.nets[0] else first.left
