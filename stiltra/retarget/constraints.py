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
        source_units = source.units
        target_units = target.units

        # Band ends both templates share
        if source_units("ndiff.bottom") != target_units("ndiff.bottom") \
                or source_units("rails.ground_y") != target_units("rails.ground_y"):
            raise ConstraintError("the templates' N bands start at different heights")
        if source_units("rails.power_y") - source_units("pdiff.top") \
                != target_units("rails.power_y") - target_units("pdiff.top"):
            raise ConstraintError("the templates' P bands end at different depths under the power rail")

        # Source bands and their scale
        self.n_bottom = source_units("ndiff.bottom")
        self.n_top = self.n_bottom + source_units("ndiff.max_finger")
        self.p_top = source_units("pdiff.top")
        self.p_bottom = self.p_top - source_units("pdiff.max_finger")
        self.target_p_top = target_units("pdiff.top")
        self.n_ratio = Fraction(n_ratio)
        self.p_ratio = Fraction(p_ratio)
        if self.n_ratio < 1 or self.p_ratio < 1:
            raise ConstraintError("a band would shrink; retargeting to narrower devices is not built yet")

        # Scaled bands in the target
        target_n_top = self.n_bottom + self.n_ratio * source_units("ndiff.max_finger")
        target_p_bottom = self.target_p_top - self.p_ratio * source_units("pdiff.max_finger")
        if target_n_top > self.n_bottom + target_units("ndiff.max_finger") or \
                target_p_bottom < self.target_p_top - target_units("pdiff.max_finger"):
            raise ConstraintError("a band's scaled devices pass the target's finger budget")

        # Shifts outside the bands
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


# Target shapes and their graph

@dataclass
class Item:
    """One shape of the target, with its x still free."""
    layer: str
    x1: int
    x2: int
    y1: int
    y2: int
    net: str = None
    # The emitter draws it as a shape, contact, column, label or hint.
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

    def add(self, before, after, weight):
        if before == after:
            if weight > 0:
                raise ConstraintError("an edge's constraint on itself")
            return
        key = (before, after)
        if key not in self.edges or self.edges[key] < weight:
            self.edges[key] = weight

    def digraph(self):
        graph = nx.DiGraph()
        graph.add_nodes_from(range(self.variables))
        for (before, after), weight in self.edges.items():
            graph.add_edge(before, after, weight=weight)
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
        units = {key: round(rule.value / grid) for key, rule in template.rules.items()}
        self.r = units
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

        # Spacing and width by class
        self.spacing = {
            "diff": units["diff_spacing"], "poly": units["poly_spacing"], "li1": units["li1_spacing"],
            "met1": units["met1_spacing"], "licon": units["licon_spacing"], "mcon": units["mcon_spacing"],
            "hint:HVTP": units["hvtp_spacing"], "hint:NSDM": units["implant_width"],
            "hint:PSDM": units["implant_width"], "hint:NPC": units["npc_spacing"],
        }
        self.width = {
            "diff": units["diff_width"], "poly": units["poly_width"], "li1": units["li1_width"],
            "met1": units["met1_width"], "hint:HVTP": units["hvtp_width"], "hint:NSDM": units["implant_width"],
            "hint:PSDM": units["implant_width"], "hint:NPC": units["implant_width"],
        }

    def classes_of(self, layer):
        if layer.startswith("hint:"):
            return [layer]
        return [name for name, members in self.classes.items() if layer in members]

    def between(self, first, second, one_diffusion=False):
        """Spacing between two layers facing each other, or None.

        Pieces of one diffusion, such as the terminals on either side of a
        gate, keep no diffusion spacing between them.
        """
        units = self.r
        shared = [self.spacing[name] for name in self.classes_of(first)
                  if name in self.classes_of(second) and name in self.spacing
                  and not (one_diffusion and name == "diff")]
        values = list(shared)

        # Rules across classes
        pair = {first, second}
        diff_contacts = {"ndiffc", "pdiffc", "psubdiffcont", "nsubdiffcont"}
        if pair & diff_contacts and pair & (POLY - {"polycont"}):
            values.append(units["licon_spacing_to_gate"])
        if "polycont" in pair and pair & (DIFF | GATES) - {"polycont"}:
            to_pdiff = pair & (P_DIFF | P_GATES | {"nsubdiff", "nsubdiffcont"})
            values.append(units["poly_licon_spacing_to_pdiff"] if to_pdiff else units["poly_licon_spacing_to_diff"])
        if "poly" in pair and pair & (DIFF - CONTACTS):
            values.append(units["poly_spacing_to_diff"])
        if "hint:HVTP" in pair and "scpmos" in pair:
            values.append(units["hvtp_spacing_to_pfet"])
        return max(values) if values else None

    def enclosure(self, inner, outer):
        """Least enclosure of a contact, or of a gate by the threshold hint, in x."""
        units = self.r
        if inner in ("ndiffc", "pdiffc") and outer in N_DIFF | P_DIFF:
            return units["diff_enclosure_of_licon_one_side"]
        if inner in ("psubdiffcont", "nsubdiffcont") and outer in TAP_DIFF:
            return units["tap_enclosure_of_licon_one_side"]
        if inner == "polycont" and outer == "poly":
            return units["poly_enclosure_of_licon_one_side"]
        if inner in CONTACTS - {"viali"} and outer == "locali":
            return units["li1_enclosure_of_licon_one_side"]
        if inner == "viali" and outer == "metal1":
            return units["met1_enclosure_of_mcon_one_side"]
        if inner == "viali" and outer == "locali":
            return 0
        if inner == "scpmoshvt" and outer == "hint:HVTP":
            return units["hvtp_enclosure_of_pfet"]
        return None

    def half_spacing(self, layer):
        values = [self.spacing[name] for name in self.classes_of(layer) if name in self.spacing]
        return (max(values) + 1) // 2 if values else 0

    def min_width(self, layer):
        values = [self.width[name] for name in self.classes_of(layer) if name in self.width]
        return max(values) if values else 0


def _related(first, second, rules):
    """Layers whose shapes join or enclose one another where they touch."""
    if first.role == "label" or second.role == "label":
        return True
    shared = set(rules.classes_of(first.layer)) & set(rules.classes_of(second.layer))
    if shared:
        return True
    return rules.enclosure(first.layer, second.layer) is not None \
        or rules.enclosure(second.layer, first.layer) is not None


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
    for number, item in enumerate(items):
        item.left, item.right = 2 + 2 * number, 3 + 2 * number
    order = sorted(range(len(items)), key=lambda number: items[number].x1)

    def coordinate(variable):
        if variable == origin:
            return 0
        if variable == end:
            return source_width
        item = items[(variable - 2) // 2]
        return item.x1 if variable % 2 == 0 else item.x2

    # Shared edges of touching shapes
    for item in items:
        if item.role == "hint":
            if item.x1 == 0:
                joins.union(item.left, origin)
            if item.x2 == source_width:
                joins.union(item.right, end)
    for position, i in enumerate(order):
        first = items[i]
        for j in order[position + 1:]:
            second = items[j]
            if second.x1 > first.x2:
                break
            if not (first.y_overlap(second, 1) and first.x_touch(second)):
                continue
            for first_edge in (first.left, first.right):
                for second_edge in (second.left, second.right):
                    if coordinate(first_edge) == coordinate(second_edge):
                        joins.union(first_edge, second_edge)

    # One variable per joined edge
    roots = sorted({joins.find(variable) for variable in range(2 + 2 * len(items))})
    index = {root: number for number, root in enumerate(roots)}
    for item in items:
        item.left = index[joins.find(item.left)]
        item.right = index[joins.find(item.right)]
    graph = Graph(items, len(roots), index[joins.find(origin)], index[joins.find(end)], source_width)
    for variable in range(2 + 2 * len(items)):
        graph.values.setdefault(index[joins.find(variable)], coordinate(variable))

    def keep(before, after, rule):
        """Hold x[after] - x[before] to the rule, or to the source's own distance where that is less."""
        distance = graph.values[after] - graph.values[before]
        if distance < 0:
            raise ConstraintError("an edge was ordered against the source")
        graph.add(before, after, min(distance, rule))

    # Widths and edge margins
    for item in items:
        if item.role in ("contact", "column", "label") or item.layer in GATES:
            # A fixed width is a least width in the graph and an equality in the solver.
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

    # One region per diffusion chain
    diffusion = geometry.Joins(len(items))
    active = [number for number, item in enumerate(items) if item.layer in DIFF | GATES]
    for position, i in enumerate(active):
        for j in active[position + 1:]:
            if items[i].y_overlap(items[j], 1) and items[i].x_touch(items[j]):
                diffusion.union(i, j)
    region = {id(items[member]): diffusion.find(member) for member in active}

    # Rules between pairs of shapes
    for position, i in enumerate(order):
        first = items[i]
        for j in order[position + 1:]:
            second = items[j]
            same_region = id(first) in region and region.get(id(first)) == region.get(id(second))
            spacing = rules.between(first.layer, second.layer, same_region)
            reach = max(spacing or 0, 1)
            if not first.y_overlap(second, reach):
                continue

            # Facing across a gap
            if first.x2 <= second.x1 or second.x2 <= first.x1:
                if spacing is None:
                    continue
                left, right = (first, second) if first.x2 <= second.x1 else (second, first)
                keep(left.right, right.left, spacing)
                continue

            # Overlapping or touching
            if not first.y_overlap(second, 1) or not _related(first, second, rules):
                continue
            for inner, outer in ((first, second), (second, first)):
                enclosure = rules.enclosure(inner.layer, outer.layer)
                if inner.role == "label":
                    enclosure = 0
                if enclosure is not None and outer.x1 <= inner.x1 and inner.x2 <= outer.x2:
                    keep(outer.left, inner.left, enclosure)
                    keep(inner.right, outer.right, enclosure)

            # Order of edge pairs
            neck = max(rules.min_width(first.layer), rules.min_width(second.layer))
            for first_edge in (first.left, first.right):
                for second_edge in (second.left, second.right):
                    if first_edge == second_edge:
                        continue
                    first_x, second_x = graph.values[first_edge], graph.values[second_edge]
                    if first_x == second_x:
                        continue
                    low, high = (first_edge, second_edge) if first_x < second_x else (second_edge, first_edge)
                    crossing = (low in (first.left, second.left)) != (high in (first.left, second.left)) and \
                        low in (first.left, second.left)
                    rule = neck if crossing else 0
                    if first.layer in GATES and second.layer in DIFF - CONTACTS - GATES or \
                            second.layer in GATES and first.layer in DIFF - CONTACTS - GATES:
                        rule = max(rule, rules.r["diff_extension_past_gate"])
                    keep(low, high, rule)
    return graph
