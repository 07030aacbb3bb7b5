import math

import pytest

from stiltra import netlist
from stiltra.retarget import compact, constraints, magfile, pipeline, recognise
from stiltra.retarget.compact import CompactError
from stiltra.retarget.constraints import ConstraintError, Graph

from built_cells import SC8, SC16, SC16_CELLS, sources

SITE = SC16.units("site.width")
PINS = (SC16.units("pins.x_first"), SC16.units("pins.x_pitch"))


def graph_of(cell):
    """The horizontal graph of one sc16 cell, built as retarget() builds it."""
    # Recognise and match
    mag, source_netlist, target_netlist = sources(cell)
    rec = recognise.recognise(magfile.read(mag), mag.stem, SC8)
    if source_netlist:
        recognise.match(rec, netlist.read(source_netlist, mag.stem), SC8.grid)
    # Fold to the target
    target = netlist.read(target_netlist, cell)
    folds, _, _, ratios = pipeline._fold_devices(rec, target, SC16)
    # Place and build the graph
    vmap = constraints.VerticalMap(SC8, SC16, ratios["n"], ratios["p"])
    items, _ = pipeline.place(rec, vmap, pipeline._hint_map(SC8, SC16), folds, SC16)
    return constraints.build(items, rec.width, constraints.Rules(SC16))


@pytest.mark.parametrize("cell", SC16_CELLS)
def test_longest_path_equals_solver_width_and_bounds_the_sites(cell):
    graph = graph_of(cell)
    longest = graph.longest()
    assert longest > 0
    assert compact.raw_width(graph) == longest
    solution = compact.compact(graph, SITE, *PINS)
    assert solution.sites >= math.ceil(longest / SITE)
    assert solution.width == solution.sites * SITE


def test_longest_path_by_hand():
    graph = Graph([], 4, 0, 1, 100)
    graph.add(0, 2, 10)
    graph.add(2, 1, 5)
    graph.add(0, 3, 4)
    graph.add(3, 1, 12)
    assert graph.longest() == max(10 + 5, 4 + 12) == 16
    assert compact.raw_width(graph) == 16


def test_graph_with_a_cycle_fails():
    graph = Graph([], 3, 0, 1, 100)
    graph.add(0, 2, 5)
    graph.add(2, 0, 5)
    graph.add(2, 1, 5)
    with pytest.raises(ConstraintError, match="cycle"):
        graph.longest()
    with pytest.raises(CompactError, match="INFEASIBLE"):
        compact.raw_width(graph)
