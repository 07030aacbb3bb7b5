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
# The conductors a contact square stands in, besides its own type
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


def _fold_devices(rec, target, target_template):
    """Fold every chain to the target's budgets (R1), and each band's ratio of target to drawn finger width."""
    budgets = {"n": target_template.units("ndiff.max_finger"), "p": target_template.units("pdiff.max_finger")}
    least = {"n": target_template.units("devices.nfet_min_width"),
             "p": target_template.units("devices.pfet_min_width")}
    targets = {}
    for device in rec.devices:
        instance = target.instance(device.name)
        if instance is None:
            raise RetargetError(f"{target.name}: the schematic has no instance {device.name}, "
                                f"which the source's {device.name} needs for its target width")
        targets[device.name] = instance.width
    unseen = {i.name for i in target.instances} - set(targets)
    if unseen:
        raise RetargetError(f"{target.name}: instances {', '.join(sorted(unseen))} have no drawn device in the source")
    owner = {id(f): d for d in rec.devices for f in d.fingers}
    folds, folded, breaks = {}, {"n": [], "p": []}, []
    for chain in rec.chains:
        devices = []
        for finger in chain.fingers:
            if not devices or owner[id(finger)] is not devices[-1]:
                devices.append(owner[id(finger)])
        terminals = [devices[0].fingers[0].left] + [d.fingers[-1].right for d in devices]
        drawn = fold.Chain(tuple(terminals), tuple(
            fold.Device(d.name, d.gate, d.fingers[0].left, d.fingers[0].right, len(d.fingers)) for d in devices))
        result = fold.fold_chain(drawn, targets, budgets[chain.band], least[chain.band])
        folded[chain.band] += list(result.chains)
        breaks += [{"band": chain.band, "device": b.device,
                    "reason": f"after folding, {b.device} no longer ends on {b.net}, which {b.next} needs"}
                   for b in result.breaks]
        for item in result.folds:
            folds[item.device] = item
    ratios = {"n": set(), "p": set()}
    for device in rec.devices:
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
                                f"({', '.join(str(r) for r in sorted(found))}); the band map scales a band as one")
    return folds, folded, breaks, {band: (found.pop() if found else Fraction(1)) for band, found in ratios.items()}


def _hint_map(source, target):
    """Hint edges move with the nearest edge of their own band, or the nearest rail."""
    def anchors(template, layer):
        u = template.units
        own = [_units(template, v) for v in template[f"implant.{layer.lower()}"]]
        return own, [u("rails.ground_y"), u("rails.power_y")]

    def place(layer, y):
        # A tap's swapped implant lies in the other implant's band, so each
        # edge keeps its distance to the nearest edge of either implant band,
        # its own layer's first, or to the nearest rail.
        options = []
        for priority, kind in enumerate([layer] + [other for other in ("NSDM", "PSDM") if other != layer]):
            source_edges, _ = anchors(source, kind)
            target_edges, _ = anchors(target, kind)
            options += [(abs(y - a), priority, a, b) for a, b in zip(source_edges, target_edges)]
        _, source_rails = anchors(source, layer)
        _, target_rails = anchors(target, layer)
        options += [(abs(y - a), 9, a, b) for a, b in zip(source_rails, target_rails)]
        _, _, a, b = min(options)
        return b + (y - a)
    return place


def _terminals(rec):
    """Each chain's terminals with their x spans and the devices beside them."""
    owner = {id(f): d for d in rec.devices for f in d.fingers}
    spans = []
    for chain in rec.chains:
        fingers = chain.fingers
        for k, net in enumerate(chain.terminals):
            low = fingers[k - 1].rect.x2 if k else None
            high = fingers[k].rect.x1 if k < len(fingers) else None
            beside = []
            if k:
                beside.append(owner[id(fingers[k - 1])])
            if k < len(fingers):
                beside.append(owner[id(fingers[k])])
            spans.append((chain.band, net, low, high, beside))
    return spans


def place(rec, vmap, hint_map, folds, target_template):
    """The target's shapes, with y placed and x still the source's."""
    items = []
    grid_pins = (target_template.units("pins.y_first"), target_template.units("pins.y_pitch"))
    columns = {}
    for shape in rec.shapes:
        if shape.template:
            continue
        r = shape.rect
        if shape.layer in DIFF_CONTACTS:
            key = (shape.layer, r.x1, r.x2, shape.net)
            columns.setdefault(key, []).append(r)
            for body in BODIES[shape.layer]:
                items.append(Item(body, r.x1, r.x2, vmap(r.y1), vmap(r.y2), shape.net))
        elif shape.layer in CONTACTS:
            y1, y2 = vmap.centre(r.y1, r.y2)
            items.append(Item(shape.layer, r.x1, r.x2, y1, y2, shape.net, role="contact"))
            for body in BODIES[shape.layer]:
                b1, b2 = vmap(r.y1), vmap(r.y2)
                items.append(Item(body, r.x1, r.x2, min(b1, y1), max(b2, y2), shape.net))
        else:
            items.append(Item(shape.layer, r.x1, r.x2, vmap(r.y1), vmap(r.y2), shape.net))
    # Gates take their fold widths, which the band map must give
    widths = {}
    for device in rec.devices:
        for finger, width in zip(device.fingers, folds[device.name].widths):
            widths[(finger.rect.x1, finger.rect.y1, finger.layer)] = width
    for item in items:
        if item.layer in GATES:
            key = next(k for k in widths if k[0] == item.x1 and k[2] == item.layer
                       and vmap(k[1]) <= item.y1 < item.y2)
            if item.y2 - item.y1 != widths[key]:
                raise RetargetError(f"a gate at x = {item.x1} maps to {item.y2 - item.y1} units, its fold "
                                    f"gives {widths[key]}")
    terminals = _terminals(rec)
    for (layer, x1, x2, net), rects in sorted(columns.items()):
        band = "n" if layer == "ndiffc" else "p"
        beside = []
        for t_band, t_net, low, high, devices in terminals:
            if t_band == band and t_net == net and (low is None or low <= x1) and (high is None or x2 <= high):
                beside = devices
        y1 = vmap(min(r.y1 for r in rects))
        y2 = vmap(max(r.y2 for r in rects))
        items.append(Item(layer, x1, x2, y1, y2, net, role="column",
                          payload={"devices": [d.name for d in beside],
                                   "folded": any(len(d.fingers) > 1 for d in beside)}))
    # Labels: pins snap to the nearest track that their net's li1 covers
    li1 = [i for i in items if i.layer == "locali"]
    for label in rec.labels:
        r = label.rect
        if label.use == "signal":
            y1, y2 = vmap.centre(r.y1, r.y2)
            net = _net_at(rec, label)
            cover = [i for i in li1 if i.net == net]
            y1, y2 = _snap(r.x1, r.x2, y1, y2, cover, grid_pins, label.text)
            items.append(Item("label", r.x1, r.x2, y1, y2, net, role="label", payload=("pin", label)))
        else:
            y1, y2 = vmap.centre(r.y1, r.y2)
            items.append(Item("label", r.x1, r.x2, y1, y2, role="label", payload=("supply", label)))
    hints = {}
    for layer, rect in rec.hints:
        placed = Rect(rect.x1, hint_map(layer, rect.y1), rect.x2, hint_map(layer, rect.y2))
        if rect.x1 == 0 and rect.x2 == rec.width:
            hints.setdefault(layer, []).append(placed)
        else:
            items.append(Item(f"hint:{layer}", rect.x1, rect.x2, placed.y1, placed.y2, role="hint"))
    return items, hints


def _net_at(rec, label):
    for shape in rec.shapes:
        if shape.net and shape.layer in recognise.LI and shape.rect.touches(label.rect):
            return shape.net
    raise RetargetError(f"pin {label.text} lies on no li1")


def _snap(x1, x2, y1, y2, cover, pins, name):
    """The track nearest the pin's mapped centre where its net's li1 holds the label whole."""
    first, pitch = pins
    height = y2 - y1
    middle = (y1 + y2) // 2
    region = [Rect(i.x1, i.y1, i.x2, i.y2) for i in cover]
    if not region:
        raise RetargetError(f"pin {name}: no li1 of its net")
    low = min(r.y1 for r in region)
    high = max(r.y2 for r in region)
    tracks = []
    k = max(0, (low - first) // pitch)
    while first + k * pitch - height // 2 < high:
        y = first + k * pitch
        box = Rect(x1, y - height // 2, x2, y - height // 2 + height)
        if not geometry.strips([box], region):
            tracks.append(y)
        k += 1
    if not tracks:
        raise RetargetError(f"pin {name}: its li1 covers no track of the target's pin grid")
    best = min(tracks, key=lambda y: (abs(y - middle), y))
    return best - height // 2, best - height // 2 + height


def retarget(source_mag, target_cell, source_template, target_template, source_netlist, target_netlist):
    source_cell = Path(source_mag).stem
    grid = target_template.grid
    cell = magfile.read(source_mag)
    rec = recognise.recognise(cell, source_cell, source_template)
    if source_netlist is not None:
        recognise.match(rec, netlist.read(source_netlist, source_cell, grid), grid)
    elif rec.devices:
        raise RetargetError(f"{source_cell} has {len(rec.devices)} devices, so it needs its schematic netlist")
    target = netlist.read(target_netlist, target_cell, grid)
    folds, folded, breaks, ratios = _fold_devices(rec, target, target_template)
    least = bound.cell_bound(folded, set(target.ports), bound.Dimensions.from_template(target_template))
    vmap = VerticalMap(source_template, target_template, ratios["n"], ratios["p"])
    items, hints = place(rec, vmap, _hint_map(source_template, target_template), folds, target_template)
    rules = constraints.Rules(target_template)
    site = target_template.units("site.width")
    pin_first, pin_pitch = target_template.units("pins.x_first"), target_template.units("pins.x_pitch")
    graph = constraints.build(items, rec.width, rules)
    longest = graph.longest()
    pin_nets = {item.net for item in items if item.role == "label" and item.payload[0] == "pin"}
    solution = compact.compact(graph, site, pin_first, pin_pitch, pin_nets)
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
        "source_sites": rec.width // site,
        "bound": least.record(grid),
        "over_bound": solution.sites - least.sites,
        "breaks": breaks,
        "folds": [{"device": d.name, "band": d.band, "width_um": round(folds[d.name].target * grid, 6),
                   "drawn_fingers": len(d.fingers), "fingers": folds[d.name].fingers,
                   "finger_widths_um": [round(w * grid, 6) for w in folds[d.name].widths]}
                  for d in rec.devices],
        "longest_path_um": round(longest * grid, 6),
        "solver": {"status": solution.status, "conflicts": solution.conflicts, "li1_um": round(solution.li1 * grid, 6)},
    }
    return out, record, rec, folds


def draw(items, hints, solution, target_template, rules):
    t = target_template
    width = solution.width
    height = t.units("row.height")
    drawing = emit.Drawing(width, height)
    x = solution.x
    contact = rules.r["licon_width"]
    pitch = contact + rules.r["licon_spacing"]
    enclosure = rules.r["li1_enclosure_of_licon_one_side"]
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
    # Template shapes: rails, their contacts, the well
    u = t.units
    site = u("site.width")
    for centre in (u("rails.ground_y"), u("rails.power_y")):
        half_m1 = u("rails.met1_width") // 2
        half_li = u("rails.li1_width") // 2
        drawing.add("metal1", Rect(0, centre - half_m1, width, centre + half_m1))
        drawing.add("locali", Rect(0, centre - half_li, width, centre + half_li))
        half = rules.r["mcon_width"] // 2
        mcon = u("rails.mcon_first_x")
        while mcon < width:
            drawing.add("viali", Rect(mcon - half, centre - half, mcon + half, centre + half))
            mcon += u("rails.mcon_pitch")
    overhang = u("nwell.overhang")
    drawing.add("nwell", Rect(-overhang, u("nwell.bottom"), width + overhang, u("nwell.top")))
    for layer, rects in hints.items():
        for rect in rects:
            drawing.hints.setdefault(layer, []).append(Rect(0, rect.y1, width, rect.y2))
    drawing.hints["STDCELL"] = [Rect(0, 0, width, height)]
    _npc_band(drawing, rules, t)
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
    low = min(r.y1 for r in polycont) - grow
    high = max(r.y2 for r in polycont) + grow
    if bands:
        low = min(low, min(b.y1 for b in bands))
        high = max(high, max(b.y2 for b in bands))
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
