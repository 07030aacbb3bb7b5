import json
from fractions import Fraction
from pathlib import Path

from .. import netlist
from . import bound, compact, constraints, emit, fold, geometry, magfile, recognise
from .constraints import Item, VerticalMap
from .magfile import Rect
from .recognise import CONTACTS, GATES


class RetargetError(ValueError):
    pass


DIFF_CONTACTS = {"ndiffc": "ndiff", "pdiffc": "pdiff"}
# Conductors under each contact
BODIES = {
    "ndiffc": ("ndiff", "locali"),
    "pdiffc": ("pdiff", "locali"),
    "polycont": ("poly", "locali"),
    "psubdiffcont": ("psubdiff", "locali"),
    "nsubdiffcont": ("nsubdiff", "locali"),
    "viali": ("locali", "metal1"),
}


def _units(template, value):
    return round(value / template.grid)


def _fold_devices(recognised, target, target_template):
    """Fold every chain to the target's budgets (R1), and each band's ratio of target to drawn finger width."""
    budgets = {"n": target_template.units("ndiff.max_finger"), "p": target_template.units("pdiff.max_finger")}
    least = {"n": target_template.units("devices.nfet_min_width"),
             "p": target_template.units("devices.pfet_min_width")}

    # Target widths
    targets = {}
    for device in recognised.devices:
        instance = target.instance(device.name)
        if instance is None:
            raise RetargetError(f"{target.name}: the schematic has no instance {device.name}, "
                                f"which the source's {device.name} needs for its target width")
        targets[device.name] = instance.width
    unseen = {instance.name for instance in target.instances} - set(targets)
    if unseen:
        raise RetargetError(f"{target.name}: instances {', '.join(sorted(unseen))} have no drawn device in the source")

    # Folded chains
    owner = {id(finger): device for device in recognised.devices for finger in device.fingers}
    folds, folded, breaks = {}, {"n": [], "p": []}, []
    for chain in recognised.chains:
        devices = []
        for finger in chain.fingers:
            if not devices or owner[id(finger)] is not devices[-1]:
                devices.append(owner[id(finger)])
        terminals = [devices[0].fingers[0].left] + [device.fingers[-1].right for device in devices]
        drawn = fold.Chain(tuple(terminals), tuple(
            fold.Device(device.name, device.gate, device.fingers[0].left, device.fingers[0].right,
                        len(device.fingers))
            for device in devices))
        result = fold.fold_chain(drawn, targets, budgets[chain.band], least[chain.band])
        folded[chain.band] += list(result.chains)
        breaks += [{"band": chain.band, "device": cut.device,
                    "reason": f"after folding, {cut.device} no longer ends on {cut.net}, which {cut.next} needs"}
                   for cut in result.breaks]
        for item in result.folds:
            folds[item.device] = item

    # Ratio of each band
    ratios = {"n": set(), "p": set()}
    for device in recognised.devices:
        result = folds[device.name]
        if result.fingers != len(device.fingers):
            raise RetargetError(
                f"{device.name}: fold gives {result.fingers} fingers where {len(device.fingers)} are drawn; "
                f"the emitter re-widths drawn fingers and does not yet draw another count")
        for finger, width in zip(device.fingers, result.widths):
            ratios[device.band].add(Fraction(width, finger.rect.height))
    if breaks:
        raise RetargetError(f"fold breaks the chain at {breaks[0]['device']}; the emitter does not yet split chains")
    for band, found in ratios.items():
        if len(found) > 1:
            raise RetargetError(f"the {band.upper()} band's fingers grow by different ratios "
                                f"({', '.join(str(ratio) for ratio in sorted(found))}); "
                                f"the band map scales a band as one")
    return folds, folded, breaks, {band: (found.pop() if found else Fraction(1)) for band, found in ratios.items()}


def _hint_map(source, target):
    """Hint edges move with the nearest edge of their own band, or the nearest rail."""
    def anchors(template, layer):
        units = template.units
        own = [_units(template, value) for value in template[f"implant.{layer.lower()}"]]
        return own, [units("rails.ground_y"), units("rails.power_y")]

    def place(layer, y):
        # A tap's swapped implant lies in the other implant's band, so each
        # edge keeps its distance to the nearest edge of either implant band,
        # its own layer's first, or to the nearest rail.
        options = []
        for priority, kind in enumerate([layer] + [other for other in ("NSDM", "PSDM") if other != layer]):
            source_edges, _ = anchors(source, kind)
            target_edges, _ = anchors(target, kind)
            options += [(abs(y - source_anchor), priority, source_anchor, target_anchor)
                        for source_anchor, target_anchor in zip(source_edges, target_edges)]
        _, source_rails = anchors(source, layer)
        _, target_rails = anchors(target, layer)
        options += [(abs(y - source_anchor), 9, source_anchor, target_anchor)
                    for source_anchor, target_anchor in zip(source_rails, target_rails)]
        _, _, source_anchor, target_anchor = min(options)
        return target_anchor + (y - source_anchor)
    return place


def _terminals(recognised):
    """Each chain's terminals with their x spans and the devices beside them."""
    owner = {id(finger): device for device in recognised.devices for finger in device.fingers}
    spans = []
    for chain in recognised.chains:
        fingers = chain.fingers
        for index, net in enumerate(chain.terminals):
            low = fingers[index - 1].rect.x2 if index else None
            high = fingers[index].rect.x1 if index < len(fingers) else None
            beside = []
            if index:
                beside.append(owner[id(fingers[index - 1])])
            if index < len(fingers):
                beside.append(owner[id(fingers[index])])
            spans.append((chain.band, net, low, high, beside))
    return spans


def place(recognised, band_map, hint_map, folds, target_template):
    """The target's shapes, with y placed and x still the source's."""
    items = []
    grid_pins = (target_template.units("pins.y_first"), target_template.units("pins.y_pitch"))

    # Shapes at mapped heights
    columns = {}
    for shape in recognised.shapes:
        if shape.template:
            continue
        rect = shape.rect
        if shape.layer in DIFF_CONTACTS:
            key = (shape.layer, rect.x1, rect.x2, shape.net)
            columns.setdefault(key, []).append(rect)
            for body in BODIES[shape.layer]:
                items.append(Item(body, rect.x1, rect.x2, band_map(rect.y1), band_map(rect.y2), shape.net))
        elif shape.layer in CONTACTS:
            y1, y2 = band_map.centre(rect.y1, rect.y2)
            items.append(Item(shape.layer, rect.x1, rect.x2, y1, y2, shape.net, role="contact"))
            for body in BODIES[shape.layer]:
                body_low, body_high = band_map(rect.y1), band_map(rect.y2)
                items.append(Item(body, rect.x1, rect.x2, min(body_low, y1), max(body_high, y2), shape.net))
        else:
            items.append(Item(shape.layer, rect.x1, rect.x2, band_map(rect.y1), band_map(rect.y2), shape.net))

    # Gates at their fold widths
    widths = {}
    for device in recognised.devices:
        for finger, width in zip(device.fingers, folds[device.name].widths):
            widths[(finger.rect.x1, finger.rect.y1, finger.layer)] = width
    for item in items:
        if item.layer in GATES:
            key = next(candidate for candidate in widths if candidate[0] == item.x1 and candidate[2] == item.layer
                       and band_map(candidate[1]) <= item.y1 < item.y2)
            if item.y2 - item.y1 != widths[key]:
                raise RetargetError(f"a gate at x = {item.x1} maps to {item.y2 - item.y1} units, its fold "
                                    f"gives {widths[key]}")

    # Diffusion contact columns
    terminals = _terminals(recognised)
    for (layer, x1, x2, net), rects in sorted(columns.items()):
        band = "n" if layer == "ndiffc" else "p"
        beside = []
        for terminal_band, terminal_net, low, high, devices in terminals:
            if terminal_band == band and terminal_net == net and (low is None or low <= x1) \
                    and (high is None or x2 <= high):
                beside = devices
        y1 = band_map(min(rect.y1 for rect in rects))
        y2 = band_map(max(rect.y2 for rect in rects))
        items.append(Item(layer, x1, x2, y1, y2, net, role="column",
                          payload={"devices": [device.name for device in beside],
                                   "folded": any(len(device.fingers) > 1 for device in beside)}))

    # Pin and supply labels
    li1 = [item for item in items if item.layer == "locali"]
    for label in recognised.labels:
        rect = label.rect
        if label.use == "signal":
            y1, y2 = band_map.centre(rect.y1, rect.y2)
            net = _net_at(recognised, label)
            cover = [item for item in li1 if item.net == net]
            y1, y2 = _snap(rect.x1, rect.x2, y1, y2, cover, grid_pins, label.text)
            items.append(Item("label", rect.x1, rect.x2, y1, y2, net, role="label", payload=("pin", label)))
        else:
            y1, y2 = band_map.centre(rect.y1, rect.y2)
            items.append(Item("label", rect.x1, rect.x2, y1, y2, role="label", payload=("supply", label)))

    # Mask hints
    hints = {}
    for layer, rect in recognised.hints:
        placed = Rect(rect.x1, hint_map(layer, rect.y1), rect.x2, hint_map(layer, rect.y2))
        if rect.x1 == 0 and rect.x2 == recognised.width:
            hints.setdefault(layer, []).append(placed)
        else:
            items.append(Item(f"hint:{layer}", rect.x1, rect.x2, placed.y1, placed.y2, role="hint"))
    return items, hints


def _net_at(recognised, label):
    for shape in recognised.shapes:
        if shape.net and shape.layer in recognise.LI and shape.rect.touches(label.rect):
            return shape.net
    raise RetargetError(f"pin {label.text} lies on no li1")


def _snap(x1, x2, y1, y2, cover, pins, name):
    """The track nearest the pin's mapped centre where its net's li1 holds the label whole."""
    first, pitch = pins
    height = y2 - y1
    middle = (y1 + y2) // 2
    region = [Rect(item.x1, item.y1, item.x2, item.y2) for item in cover]
    if not region:
        raise RetargetError(f"pin {name}: no li1 of its net")
    low = min(rect.y1 for rect in region)
    high = max(rect.y2 for rect in region)
    tracks = []
    track = max(0, (low - first) // pitch)
    while first + track * pitch - height // 2 < high:
        y = first + track * pitch
        box = Rect(x1, y - height // 2, x2, y - height // 2 + height)
        if not geometry.strips([box], region):
            tracks.append(y)
        track += 1
    if not tracks:
        raise RetargetError(f"pin {name}: its li1 covers no track of the target's pin grid")
    best = min(tracks, key=lambda y: (abs(y - middle), y))
    return best - height // 2, best - height // 2 + height


def retarget(source_mag, target_cell, source_template, target_template, source_netlist, target_netlist):
    source_cell = Path(source_mag).stem
    grid = target_template.grid

    # Recognise and match
    cell = magfile.read(source_mag)
    recognised = recognise.recognise(cell, source_cell, source_template)
    if source_netlist is not None:
        recognise.match(recognised, netlist.read(source_netlist, source_cell, grid), grid)
    elif recognised.devices:
        raise RetargetError(f"{source_cell} has {len(recognised.devices)} devices, so it needs its schematic netlist")

    # Fold and bound
    target = netlist.read(target_netlist, target_cell, grid)
    folds, folded, breaks, ratios = _fold_devices(recognised, target, target_template)
    least = bound.cell_bound(folded, set(target.ports), bound.Dimensions.from_template(target_template))

    # Place and compact
    band_map = VerticalMap(source_template, target_template, ratios["n"], ratios["p"])
    items, hints = place(recognised, band_map, _hint_map(source_template, target_template), folds, target_template)
    rules = constraints.Rules(target_template)
    site = target_template.units("site.width")
    pin_first, pin_pitch = target_template.units("pins.x_first"), target_template.units("pins.x_pitch")
    graph = constraints.build(items, recognised.width, rules)
    longest = graph.longest()
    pin_nets = {item.net for item in items if item.role == "label" and item.payload[0] == "pin"}
    solution = compact.compact(graph, site, pin_first, pin_pitch, pin_nets)

    # Cell and record
    drawing = draw(items, hints, solution, target_template, rules)
    properties = [("FIXED_BBOX", f"0 0 {solution.width} {target_template.units('row.height')}"),
                  ("LEFclass", cell.property("LEFclass") or "CORE"),
                  ("LEFsite", target_template["site.name"]),
                  ("LEFsymmetry", cell.property("LEFsymmetry") or "X Y")]
    out = emit.write(drawing, cell.tech, properties)
    record = {
        "generator": "stiltra retarget",
        "cell": target_cell,
        "source": source_cell,
        "template": target_template.name,
        "sites": solution.sites,
        "width_um": round(solution.width * grid, 6),
        "source_sites": recognised.width // site,
        "bound": least.record(grid),
        "over_bound": solution.sites - least.sites,
        "breaks": breaks,
        "folds": [{"device": device.name, "band": device.band, "width_um": round(folds[device.name].target * grid, 6),
                   "drawn_fingers": len(device.fingers), "fingers": folds[device.name].fingers,
                   "finger_widths_um": [round(width * grid, 6) for width in folds[device.name].widths]}
                  for device in recognised.devices],
        "longest_path_um": round(longest * grid, 6),
        "solver": {"status": solution.status, "conflicts": solution.conflicts, "li1_um": round(solution.li1 * grid, 6)},
    }
    return out, record, recognised, folds


def draw(items, hints, solution, target_template, rules):
    width = solution.width
    height = target_template.units("row.height")
    drawing = emit.Drawing(width, height)
    x = solution.x
    contact = rules.r["licon_width"]
    pitch = contact + rules.r["licon_spacing"]
    enclosure = rules.r["li1_enclosure_of_licon_one_side"]

    # Shapes at solved x
    for item in items:
        x1, x2 = x[item.left], x[item.right]
        if item.role == "label":
            _, label = item.payload
            drawing.labels.append((label.layer, Rect(x1, item.y1, x2, item.y2), label.text, label.style,
                                   label.port, label.port_words))
        elif item.role == "column":
            contacts = emit.column_contacts(x1, x2, item.y1, item.y2, contact, pitch)
            if not contacts:
                raise RetargetError(f"a contact column of {item.net} has no room for a contact")
            for rect in contacts:
                drawing.add(item.layer, rect)
            zone = Rect(x1, contacts[0].y1 - enclosure, x2, contacts[-1].y2 + enclosure)
            drawing.straps.append((zone, dict(item.payload, net=item.net)))
        elif item.role == "hint":
            drawing.hints.setdefault(item.layer[len("hint:"):], []).append(Rect(x1, item.y1, x2, item.y2))
        else:
            drawing.add(item.layer, Rect(x1, item.y1, x2, item.y2))

    # Rails, rail contacts, well
    units = target_template.units
    site = units("site.width")
    for centre in (units("rails.ground_y"), units("rails.power_y")):
        half_m1 = units("rails.met1_width") // 2
        half_li = units("rails.li1_width") // 2
        drawing.add("metal1", Rect(0, centre - half_m1, width, centre + half_m1))
        drawing.add("locali", Rect(0, centre - half_li, width, centre + half_li))
        half = rules.r["mcon_width"] // 2
        mcon = units("rails.mcon_first_x")
        while mcon < width:
            drawing.add("viali", Rect(mcon - half, centre - half, mcon + half, centre + half))
            mcon += units("rails.mcon_pitch")
    overhang = units("nwell.overhang")
    drawing.add("nwell", Rect(-overhang, units("nwell.bottom"), width + overhang, units("nwell.top")))

    # Full-width hints
    for layer, rects in hints.items():
        for rect in rects:
            drawing.hints.setdefault(layer, []).append(Rect(0, rect.y1, width, rect.y2))
    drawing.hints["STDCELL"] = [Rect(0, 0, width, height)]
    _npc_band(drawing, rules, target_template)
    return drawing


def _npc_band(drawing, rules, template):
    """Stretch the NPC band, full width, over the nitride that Magic draws round every gate contact.

    After the band map a gate contact row no longer lies inside the
    template's NPC band. Magic's own nitride round such a contact, ending a
    few nm from the band or from a neighbour's, breaks npc.2 inside the cell
    and across abutment, so the band grows to hold every contact's nitride.
    The kit's cells carry full-width nitride strips of their own heights too,
    and strips of two heights meet at a cell's side as a step.
    """
    bands = drawing.hints.get("NPC", [])
    polycont = drawing.layers.get("polycont", [])
    if not polycont:
        return
    grow = round(template.rules["npc_enclosure_of_poly_licon"].value / template.grid)
    low = min(rect.y1 for rect in polycont) - grow
    high = max(rect.y2 for rect in polycont) + grow
    if bands:
        low = min(low, min(strip.y1 for strip in bands))
        high = max(high, max(strip.y2 for strip in bands))
    band = Rect(0, low, drawing.width, high)
    to_gate = rules.r["npc_spacing_to_gate"]
    for layer in sorted(GATES):
        for gate in drawing.layers.get(layer, []):
            if gate.y1 - to_gate < band.y2 and band.y1 < gate.y2 + to_gate:
                raise RetargetError(
                    f"the NPC band that holds every gate contact ({band.y1} to {band.y2}) comes within "
                    f"npc.4 of the {layer} gate at x = {gate.x1}; the gate contact rows need their own strips")
    drawing.hints["NPC"] = [band]


def main(args):
    """The retarget command: one source cell to its target, its record and Magic's DRC count."""
    import sys
    from .. import template
    from . import magic
    from .fold import FoldError
    from .bound import BoundError
    source = Path(args.source)
    try:
        target_template = template.load(args.template)
        source_template = template.load(Path(args.template).with_name(f"{target_template.source_template}.toml"))
        rows = target_template.retarget_cells()
        wanted = [cell for cell, entry in rows.items() if entry["source"] == source.stem]

        def row(cell):
            values = ", ".join(f'{key} = "{value}"' for key, value in rows[cell].items())
            return f"{cell} = {{ {values} }}"
        if not wanted:
            raise RetargetError(f"{args.template} names no target cell for {source.stem}. Add a row with "
                                f"source = \"{source.stem}\" to its [retarget.cells], in the form of "
                                f"{row(next(iter(rows)))}")
        if len(wanted) > 1:
            raise RetargetError(f"{args.template} names {len(wanted)} target cells for {source.stem}, "
                                f"{', '.join(wanted)}. Keep one of their rows in [retarget.cells] and remove "
                                f"the others, because the retargeter finds the target by its source: "
                                + "; ".join(row(cell) for cell in wanted))
        cell = wanted[0]
        out, record, _, _ = retarget(source, cell, source_template, target_template,
                                     args.source_schematic, args.target_schematic)
        mag_path = Path(args.out) / f"{cell}.mag"
        json_path = Path(args.json) / f"{cell}.json"
        mag_path.parent.mkdir(parents=True, exist_ok=True)
        mag_path.write_text(magfile.write(out))
        if not args.no_drc:
            count, errors = magic.drc(mag_path, Path(args.json) / f"{cell}.drc")
            rules = {}
            for reason, _ in errors:
                rules[reason] = rules.get(reason, 0) + 1
            record["magic_drc_errors"] = count
            record["magic_drc_rules"] = rules
        json_path.parent.mkdir(parents=True, exist_ok=True)
        json_path.write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")
    except (RetargetError, template.TemplateError, recognise.RecogniseError, netlist.NetlistError,
            magfile.MagError, constraints.ConstraintError, compact.CompactError, FoldError,
            BoundError, magic.MagicError) as error:
        print(f"stiltra: {source}: {error}", file=sys.stderr)
        return 1
    print(f"{cell}: {record['sites']} sites from {record['source']}'s {record['source_sites']}")
    return 0
