import copy

import pytest

from sedge.cdl import load_cell
from sedge.cost import cost
from sedge.place import PLACE_LIMIT, SolveError, mirrored, place
from sedge.route import ROUTE_LIMIT, Geometry, route

UNPROVED = r"ended (FEASIBLE|UNKNOWN) within its deterministic limit"


# limits

def test_normal_limits_give_a_result(solved):
    cell, placement, routed = solved("sedge_buf_2")
    assert placement.work < PLACE_LIMIT
    assert routed is not None and routed.work < ROUTE_LIMIT


def test_tiny_placement_limit_stops():
    # at 0.001 the solver holds a placement but has not proved it least
    with pytest.raises(SolveError, match=UNPROVED):
        place(load_cell("sedge_buf_2"), limit=0.001)


@pytest.mark.parametrize("name", ["sedge_buf_2", "sedge_inv_1"])
def test_tiny_routing_limit_stops(solved, template, name):
    cell, placement, _ = solved(name)
    with pytest.raises(SolveError, match=UNPROVED):
        route(cell, placement, template, limit=0.001)


# objective against the evaluator

@pytest.mark.parametrize("name", ["sedge_inv_1", "sedge_tie_1", "sedge_buf_2"])
def test_objective_equals_evaluated_cost(solved, template, name):
    _, _, routed = solved(name)
    assert routed.objective == cost(routed, Geometry(template).wire)


@pytest.mark.parametrize("name", ["sedge_inv_1", "sedge_tie_1"])
def test_longer_trunk_changes_cost(solved, template, name):
    _, _, routed = solved(name)
    wire = Geometry(template).wire
    longer = copy.deepcopy(routed)
    trunk = next(shape for shape in longer.shapes if shape.role == "trunk")
    trunk.x_hi += 10
    assert cost(longer, wire) == routed.objective + 10
    assert cost(routed, wire) == routed.objective


# placement

@pytest.mark.parametrize("name, columns", [("sedge_inv_1", 1), ("sedge_tie_1", 2), ("sedge_buf_2", 3)])
def test_column_count(solved, name, columns):
    assert solved(name)[1].count == columns


def test_excluded_placement_is_not_repeated(solved):
    cell, first, _ = solved("sedge_buf_2")
    second = place(cell, exclude=[first.key()])
    assert second is not None and second.key() != first.key()
    assert second.objective >= first.objective


def test_every_placement_excluded_gives_none():
    # two devices on columns 0 and 1 with no column empty (0 0, 0 1 or 1 0), either way round: 12
    cell = load_cell("sedge_inv_1")
    found = []
    while (placement := place(cell, exclude=found)) is not None:
        found.append(placement.key())
        assert len(found) <= 12
    assert len(set(found)) == 12


def test_mirror_routes_like_its_placement(solved, template):
    cell, placement, routed = solved("sedge_buf_2")
    mirror = route(cell, mirrored(cell, placement), template, routed.sites)
    assert mirror is not None and mirror.objective == routed.objective
