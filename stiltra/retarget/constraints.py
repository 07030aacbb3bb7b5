from dataclasses import dataclass, field
from fractions import Fraction

import networkx as nx

from . import geometry
from .recognise import (CONTACTS, DIFF, GATES, LI, M1, N_DIFF, P_DIFF, P_GATES, POLY, TAP_DIFF)


class ConstraintError(ValueError):
    pass


# Vertical placement

class VerticalMap:
    """Source y to target y, band by band.

    Below the N band nothing moves, and above the P band everything moves
    with the power rail. Each diffusion band is scaled about its outer edge by
    the ratio of its devices' target to drawn finger widths. The gap between
    the bands is cut at its middle: what lies below the cut moves with the N
    band, what lies above it with the P band, and a shape across the cut is
    stretched. The map never shrinks a distance, so every spacing and
    enclosure that held in y in the source holds in the target.
    """

    def __init__(self, source, target, n_ratio, p_ratio):
        u = source.units
        t = target.units
        if u("ndiff.bottom") != t("ndiff.bottom") or u("rails.ground_y") != t("rails.ground_y"):
            raise ConstraintError("the templates' N bands start at different heights")
        if u("rails.power_y") - u("pdiff.top") != t("rails.power_y") - t("pdiff.top"):
            raise ConstraintError("the templates' P bands end at different depths under the power rail")
        self.n_bottom = u("ndiff.bottom")
        self.n_top = self.n_bottom + u("ndiff.max_finger")
        self.p_top = u("pdiff.top")
        self.p_bottom = self.p_top - u("pdiff.max_finger")
        self.target_p_top = t("pdiff.top")
        self.n_ratio = Fraction(n_ratio)
        self.p_ratio = Fraction(p_ratio)
        if self.n_ratio < 1 or self.p_ratio < 1:
            raise ConstraintError("a band would shrink; retargeting to narrower devices is not built yet")
        target_n_top = self.n_bottom + self.n_ratio * u("ndiff.max_finger")
        target_p_bottom = self.target_p_top - self.p_ratio * u("pdiff.max_finger")
        if target_n_top > self.n_bottom + t("ndiff.max_finger") or \
                target_p_bottom < self.target_p_top - t("pdiff.max_finger"):
            raise ConstraintError("a band's scaled devices pass the target's finger budget")
        self.n_shift = target_n_top - self.n_top
        self.p_shift = target_p_bottom - self.p_bottom
        if self.p_shift < self.n_shift:
            raise ConstraintError("the target's gap between the bands is narrower than the source's")
        self.top_shift = self.target_p_top - self.p_top
        self.cut = (self.n_top + self.p_bottom) // 2

    def __call__(self, y):
        if y <= self.n_bottom:
            value = Fraction(y)
        elif y <= self.n_top:
            value = self.n_bottom + self.n_ratio * (y - self.n_bottom)
        elif y < self.cut:
            value = y + self.n_shift
        elif y < self.p_bottom:
            value = y + self.p_shift
        elif y <= self.p_top:
            value = self.target_p_top - self.p_ratio * (self.p_top - y)
        else:
            value = Fraction(y + self.top_shift)
        if value.denominator != 1:
            raise ConstraintError(f"y = {y} maps off the grid ({float(value):.3f}); the band's scale must be whole")
        return int(value)

    def centre(self, y1, y2):
        """A fixed-size shape keeps its size and moves with its centre."""
        if (y1 + y2) % 2:
            raise ConstraintError(f"the shape from y = {y1} to {y2} has no centre on the grid")
        middle = (y1 + y2) // 2
        shift = self((y1 + y2) // 2) - middle
        return y1 + shift, y2 + shift


# Target shapes and the horizontal graph

@dataclass
class Item:
    """One shape of the target, with its x still free."""
    layer: str
    x1: int
    x2: int
    y1: int
    y2: int
    net: str = None
    # what the emitter does with it: 'shape', 'contact', 'column', 'label', 'hint'
    role: str = "shape"
    payload: object = None
    left: int = None
    right: int = None

    def y_overlap(self, other, reach=0):
        return min(self.y2, other.y2) - max(self.y1, other.y1) > -reach

    def x_touch(self, other):
        return min(self.x2, other.x2) - max(self.x1, other.x1) >= 0


@dataclass
class Graph:
    """Difference constraints x[b] - x[a] >= w on merged edge variables."""
    items: list
    variables: int
    origin: int
    end: int
    source_width: int
    edges: dict = field(default_factory=dict)
    pins: list = field(default_factory=list)
    widths: dict = field(default_factory=dict)
    values: dict = field(default_factory=dict)

    def add(self, a, b, weight):
        if a == b:
            if weight > 0:
                raise ConstraintError("an edge's constraint on itself")
            return
        key = (a, b)
        if key not in self.edges or self.edges[key] < weight:
            self.edges[key] = weight

    def digraph(self):
        graph = nx.DiGraph()
        graph.add_nodes_from(range(self.variables))
        for (a, b), weight in self.edges.items():
            graph.add_edge(a, b, weight=weight)
        return graph

    def longest(self):
        """The least raw width: the longest path from the left edge to the right."""
        graph = self.digraph()
        if not nx.is_directed_acyclic_graph(graph):
            raise ConstraintError("the horizontal constraint graph has a cycle")
        distance = {node: None for node in graph}
        distance[self.origin] = 0
        for node in nx.topological_sort(graph):
            if distance[node] is None:
                continue
            for _, after, data in graph.out_edges(node, data=True):
                value = distance[node] + data["weight"]
                if distance[after] is None or value > distance[after]:
                    distance[after] = value
        return distance[self.end]


class Rules:
    """The rule values that compaction reads, in grid units."""

    def __init__(self, template):
        grid = template.grid
        r = {key: round(rule.value / grid) for key, rule in template.rules.items()}
        self.r = r
        # Diffusion spacing holds between diffusion shapes. A contact keeps
        # its distance through its enclosure, and a gate through licon.11.
        self.classes = {
            "diff": DIFF - CONTACTS,
            "poly": POLY,
            "li1": LI,
            "met1": M1,
            "licon": CONTACTS - {"viali"},
            "mcon": {"viali"},
        }
        self.spacing = {
            "diff": r["diff_spacing"], "poly": r["poly_spacing"], "li1": r["li1_spacing"],
            "met1": r["met1_spacing"], "licon": r["licon_spacing"], "mcon": r["mcon_spacing"],
            "hint:HVTP": r["hvtp_spacing"], "hint:NSDM": r["implant_width"],
            "hint:PSDM": r["implant_width"], "hint:NPC": r["npc_spacing"],
        }
        self.width = {
            "diff": r["diff_width"], "poly": r["poly_width"], "li1": r["li1_width"],
            "met1": r["met1_width"], "hint:HVTP": r["hvtp_width"], "hint:NSDM": r["implant_width"],
            "hint:PSDM": r["implant_width"], "hint:NPC": r["implant_width"],
        }

    def classes_of(self, layer):
        if layer.startswith("hint:"):
            return [layer]
        return [name for name, members in self.classes.items() if layer in members]

    def between(self, a, b, one_diffusion=False):
        """Spacing between two layers facing each other, or None.

        Pieces of one diffusion, such as the terminals on either side of a
        gate, keep no diffusion spacing between them.
        """
        r = self.r
        shared = [self.spacing[c] for c in self.classes_of(a) if c in self.classes_of(b) and c in self.spacing
                  and not (one_diffusion and c == "diff")]
        values = list(shared)
        pair = {a, b}
        diff_contacts = {"ndiffc", "pdiffc", "psubdiffcont", "nsubdiffcont"}
        if pair & diff_contacts and pair & (POLY - {"polycont"}):
            values.append(r["licon_spacing_to_gate"])
        if "polycont" in pair and pair & (DIFF | GATES) - {"polycont"}:
            to_p = pair & (P_DIFF | P_GATES | {"nsubdiff", "nsubdiffcont"})
            values.append(r["poly_licon_spacing_to_pdiff"] if to_p else r["poly_licon_spacing_to_diff"])
        if "poly" in pair and pair & (DIFF - CONTACTS):
            values.append(r["poly_spacing_to_diff"])
        if "hint:HVTP" in pair and "scpmos" in pair:
            values.append(r["hvtp_spacing_to_pfet"])
        return max(values) if values else None

    def enclosure(self, inner, outer):
        """Least enclosure of a contact, or of a gate by the threshold hint, in x."""
        r = self.r
        if inner in ("ndiffc", "pdiffc") and outer in N_DIFF | P_DIFF:
            return r["diff_enclosure_of_licon_one_side"]
        if inner in ("psubdiffcont", "nsubdiffcont") and outer in TAP_DIFF:
            return r["tap_enclosure_of_licon_one_side"]
        if inner == "polycont" and outer == "poly":
            return r["poly_enclosure_of_licon_one_side"]
        if inner in CONTACTS - {"viali"} and outer == "locali":
            return r["li1_enclosure_of_licon_one_side"]
        if inner == "viali" and outer == "metal1":
            return r["met1_enclosure_of_mcon_one_side"]
        if inner == "viali" and outer == "locali":
            return 0
        if inner == "scpmoshvt" and outer == "hint:HVTP":
            return r["hvtp_enclosure_of_pfet"]
        return None

    def half_spacing(self, layer):
        values = [self.spacing[c] for c in self.classes_of(layer) if c in self.spacing]
        return (max(values) + 1) // 2 if values else 0

    def min_width(self, layer):
        values = [self.width[c] for c in self.classes_of(layer) if c in self.width]
        return max(values) if values else 0


def _related(a, b, rules):
    """Layers whose shapes join or enclose one another where they touch."""
    if a.role == "label" or b.role == "label":
        return True
    shared = set(rules.classes_of(a.layer)) & set(rules.classes_of(b.layer))
    if shared:
        return True
    return rules.enclosure(a.layer, b.layer) is not None or rules.enclosure(b.layer, a.layer) is not None


def build(items, source_width, rules):
    """The horizontal constraint graph of the target shapes.

    Every x edge is a variable. Edges at one x in the source that belong to
    shapes touching each other stay at one x. Every rule between two shapes
    that face each other across a y interval becomes an edge of the graph,
    weighted by the rule's value, or by the source's own distance where that
    was less, so the source's own x positions always satisfy the graph.
    """
    joins = geometry.Joins(2 + 2 * len(items))
    origin, end = 0, 1
    for k, item in enumerate(items):
        item.left, item.right = 2 + 2 * k, 3 + 2 * k
    order = sorted(range(len(items)), key=lambda k: items[k].x1)

    def coordinate(variable):
        if variable == origin:
            return 0
        if variable == end:
            return source_width
        item = items[(variable - 2) // 2]
        return item.x1 if variable % 2 == 0 else item.x2

    # Edges that coincide in touching shapes
    for item in items:
        if item.role == "hint":
            if item.x1 == 0:
                joins.union(item.left, origin)
            if item.x2 == source_width:
                joins.union(item.right, end)
    for position, i in enumerate(order):
        a = items[i]
        for j in order[position + 1:]:
            b = items[j]
            if b.x1 > a.x2:
                break
            if not (a.y_overlap(b, 1) and a.x_touch(b)):
                continue
            for ea in (a.left, a.right):
                for eb in (b.left, b.right):
                    if coordinate(ea) == coordinate(eb):
                        joins.union(ea, eb)
    roots = sorted({joins.find(v) for v in range(2 + 2 * len(items))})
    index = {root: n for n, root in enumerate(roots)}
    for item in items:
        item.left = index[joins.find(item.left)]
        item.right = index[joins.find(item.right)]
    graph = Graph(items, len(roots), index[joins.find(origin)], index[joins.find(end)], source_width)
    for variable in range(2 + 2 * len(items)):
        graph.values.setdefault(index[joins.find(variable)], coordinate(variable))

    def keep(a_var, b_var, rule):
        """x[b] - x[a] >= min(source distance, rule), where the source has a before b."""
        distance = graph.values[b_var] - graph.values[a_var]
        if distance < 0:
            raise ConstraintError("an edge was ordered against the source")
        graph.add(a_var, b_var, min(distance, rule))

    for item in items:
        if item.role in ("contact", "column", "label") or item.layer in GATES:
            # fixed widths: the graph holds the least, the solver the equality
            keep(item.left, item.right, item.x2 - item.x1)
            graph.widths[(item.left, item.right)] = item.x2 - item.x1
        else:
            keep(item.left, item.right, rules.min_width(item.layer) or 1)
        if item.role == "hint" and item.x1 == 0 and item.x2 == source_width:
            continue
        margin = rules.half_spacing(item.layer) if item.role != "label" else 0
        keep(graph.origin, item.left, margin)
        keep(item.right, graph.end, margin)
        if item.role == "label" and item.payload[0] == "pin":
            graph.pins.append(item)

    # Diffusion regions: a chain's terminals and gates are one
    diffusion = geometry.Joins(len(items))
    active = [k for k, item in enumerate(items) if item.layer in DIFF | GATES]
    for position, i in enumerate(active):
        for j in active[position + 1:]:
            if items[i].y_overlap(items[j], 1) and items[i].x_touch(items[j]):
                diffusion.union(i, j)
    region = {id(items[k]): diffusion.find(k) for k in active}

    for position, i in enumerate(order):
        a = items[i]
        for j in order[position + 1:]:
            b = items[j]
            one = id(a) in region and region.get(id(a)) == region.get(id(b))
            spacing = rules.between(a.layer, b.layer, one)
            reach = max(spacing or 0, 1)
            if not a.y_overlap(b, reach):
                continue
            if a.x2 <= b.x1 or b.x2 <= a.x1:
                # facing across a gap
                if spacing is None:
                    continue
                first, second = (a, b) if a.x2 <= b.x1 else (b, a)
                keep(first.right, second.left, spacing)
                continue
            if not a.y_overlap(b, 1) or not _related(a, b, rules):
                continue
            # overlapping or touching: keep the order of every pair of edges
            for inner, outer in ((a, b), (b, a)):
                enclosure = rules.enclosure(inner.layer, outer.layer)
                if inner.role == "label":
                    enclosure = 0
                if enclosure is not None and outer.x1 <= inner.x1 and inner.x2 <= outer.x2:
                    keep(outer.left, inner.left, enclosure)
                    keep(inner.right, outer.right, enclosure)
            neck = max(rules.min_width(a.layer), rules.min_width(b.layer))
            for ea in (a.left, a.right):
                for eb in (b.left, b.right):
                    if ea == eb:
                        continue
                    xa, xb = graph.values[ea], graph.values[eb]
                    if xa == xb:
                        continue
                    low, high = (ea, eb) if xa < xb else (eb, ea)
                    crossing = (low in (a.left, b.left)) != (high in (a.left, b.left)) and \
                        low in (a.left, b.left)
                    rule = neck if crossing else 0
                    if a.layer in GATES and b.layer in DIFF - CONTACTS - GATES or \
                            b.layer in GATES and a.layer in DIFF - CONTACTS - GATES:
                        rule = max(rule, rules.r["diff_extension_past_gate"])
                    keep(low, high, rule)
    return graph
