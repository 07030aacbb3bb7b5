from dataclasses import dataclass

from ortools.sat.python import cp_model


class CompactError(ValueError):
    pass


SEED = 1
CONFLICTS = 200_000


@dataclass
class Solution:
    x: dict
    sites: int
    width: int
    status: str
    conflicts: int
    li1: int


def _model(graph, site=None, pins=None):
    model = cp_model.CpModel()
    # The model has room for twice the source's width, so that pins can
    # reach site centres.
    bound = 2 * graph.source_width
    x = {variable: model.NewIntVar(0, bound, f"x{variable}") for variable in range(graph.variables)}
    model.Add(x[graph.origin] == 0)

    # Graph edges and fixed widths
    for (left, right), weight in sorted(graph.edges.items()):
        model.Add(x[right] - x[left] >= weight)
    for (left, right), width in sorted(graph.widths.items()):
        model.Add(x[right] - x[left] == width)

    # Whole sites
    sites = None
    if site:
        sites = model.NewIntVar(1, max(1, bound // site), "sites")
        model.Add(x[graph.end] == site * sites)

        # Pins on site centres
        first, pitch = pins
        for number, label in enumerate(graph.pins):
            column = model.NewIntVar(0, bound // pitch + 1, f"column{number}")
            width = label.x2 - label.x1
            model.Add(2 * x[label.left] + width == 2 * first + 2 * pitch * column)
    return model, x, sites


def _solve(model, what):
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = SEED
    solver.parameters.max_number_of_conflicts = CONFLICTS
    status = solver.Solve(model)
    if status == cp_model.INFEASIBLE:
        raise CompactError(f"{what}: CP-SAT finds the constraints INFEASIBLE; no placement fits in twice "
                           f"the source's width with the pins on site centres")
    if status != cp_model.OPTIMAL:
        raise CompactError(f"{what}: CP-SAT ended {solver.StatusName(status)} within {CONFLICTS} conflicts, "
                           f"so the fewest sites are not proven")
    return solver


def raw_width(graph):
    """The least width without sites or pins, as CP-SAT finds it."""
    model, x, _ = _model(graph)
    model.Minimize(x[graph.end])
    solver = _solve(model, "raw width")
    return solver.Value(x[graph.end])


def compact(graph, site, pin_first, pin_pitch, pin_nets=(), li1_layers=("locali",)):
    """Fewest sites first, then the shortest li1, then the least movement from the source.

    The li1 of a pin's net is left out of the li1 objective: shortened, a pin
    loses its reach over the pin grid's columns, where a router drops its vias.
    The last objective holds whatever the first two leave free at the source's
    own x, so the solution does not depend on the solver's search.
    """
    # Fewest sites
    model, x, sites = _model(graph, site, (pin_first, pin_pitch))
    model.Minimize(sites)
    first = _solve(model, "fewest sites")
    least = first.Value(sites)
    conflicts = first.NumConflicts()

    # Shortest li1, then least movement
    model, x, sites = _model(graph, site, (pin_first, pin_pitch))
    model.Add(sites == least)
    spans = sorted({(item.left, item.right) for item in graph.items
                    if item.layer in li1_layers and item.net not in pin_nets})
    moves = []
    for variable in range(graph.variables):
        move = model.NewIntVar(0, 2 * graph.source_width, f"move{variable}")
        model.AddAbsEquality(move, x[variable] - graph.values[variable])
        moves.append(move)
    # One unit of li1 outweighs the largest total movement, so li1 comes first.
    weight = 2 * graph.variables * graph.source_width + 1
    model.Minimize(weight * sum(x[right] - x[left] for left, right in spans) + sum(moves))
    second = _solve(model, "shortest li1")
    conflicts += second.NumConflicts()
    values = {variable: second.Value(solved) for variable, solved in x.items()}
    li1 = sum(values[right] - values[left] for left, right in spans)
    return Solution(values, least, least * site, "OPTIMAL", conflicts, li1)
