"""The enumerator: its placement list and costs against the placement model, its search on tiny
models whose optimum is counted out in the test, its levels, its node limit, and its optimum of
two library cells against the solver's."""
import itertools
from dataclasses import dataclass

import pytest
from ortools.sat.python import cp_model

from sedge import ROOT
from sedge.build import synthesise, width_bound
from sedge.cdl import load_cell
from sedge.enumerate import Enumeration, EnumerationError, Search, Table, legal_placements, levels, placement_cost
from sedge.place import Placement, SolveError, place
from sedge.route import Geometry, placement_terms
from sedge.weights import make_weights

CASES = ROOT / "tests/cases/solver"


def terms_of(cell, template):
    geometry = Geometry(template)
    return placement_terms(cell, geometry, make_weights(cell, geometry.unit))


# placements

@pytest.mark.parametrize("name, folder", [("sedge_inv_1", None), ("two_inv", CASES)])
def test_legal_placements_are_the_placement_models(name, folder):
    # every placement that the CP-SAT placement model yields, one exclusion at a time, against
    # the enumerator's own backtracking
    cell = load_cell(name, folder) if folder else load_cell(name)
    found, excluded = [], []
    while (placement := place(cell, exclude=excluded)) is not None:
        found.append(placement.key())
        excluded.append(placement.key())
        assert len(found) <= 3000
    listed = [Placement(columns, flips, 0, (), 0.0).key() for columns, flips in legal_placements(cell)]
    assert len(listed) == len(set(listed)) == len(found)
    assert set(listed) == set(found)


@pytest.mark.parametrize("objective", ["area", "energy"])
def test_placement_cost_is_the_placement_models(template, objective):
    for name, folder in (("nand2", CASES), ("sedge_xor2_1", None)):
        cell = load_cell(name, folder) if folder else load_cell(name)
        terms = terms_of(cell, template)
        count = 6 if objective == "energy" else None
        solved = place(cell, objective=objective, terms=terms, max_count=count)
        assert placement_cost(cell, solved.columns, solved.flips, objective, terms) == solved.objective
        assert next(levels(cell, objective, terms, count))[0] == solved.objective


# the search on tiny models

def one_of(costs):
    model = cp_model.CpModel()
    literals = [model.NewBoolVar(f"x{index}") for index in range(len(costs))]
    model.AddExactlyOne(literals)
    model.Minimize(sum(cost * literal for cost, literal in zip(costs, literals)))
    return Table(model.Proto()), [literal.Index() for literal in literals]


@pytest.mark.parametrize("costs", [[5, 3], [3, 5]])
def test_search_keeps_the_cheaper_of_two_in_both_orders(costs):
    table, order = one_of(costs)
    search = Search(table, order, 100)
    solution = search.run()
    assert search.best == 3 and solution[order[costs.index(3)]] == 1 and solution[order[costs.index(5)]] == 0


def positions_model():
    """A choice b, a literal a that the choices leave open, and a position x in 0..10. Each
    literal enforces one bound on x in each polarity."""
    model = cp_model.CpModel()
    b, a = model.NewBoolVar("b"), model.NewBoolVar("a")
    x = model.NewIntVar(0, 10, "x")
    model.Add(x >= 7).OnlyEnforceIf(b)
    model.Add(x <= 2).OnlyEnforceIf(b.Not())
    model.Add(x <= 8).OnlyEnforceIf(a)
    model.Add(x >= 9).OnlyEnforceIf(a.Not())
    model.Add(x >= 1)
    return model, b, a, x


@pytest.mark.parametrize("weights", [(2, 1, 3), (2, -30, 3), (-1, 1, 3), (1, 20, -5)])
def test_positions_of_a_complete_choice_against_counting(weights):
    # the integer program of the open literal and the position, against every assignment counted
    # out here; the weights of x, b and a in both signs
    model, b, a, x = positions_model()
    wx, wb, wa = weights
    model.Minimize(wx * x + wb * b + wa * a)
    best = min(wx * xv + wb * bv + wa * av for bv, av, xv in itertools.product((0, 1), (0, 1), range(11))
               if (xv >= 7 if bv else xv <= 2) and (xv <= 8 if av else xv >= 9) and xv >= 1)
    search = Search(Table(model.Proto()), [b.Index()], 100)
    solution = search.run()
    assert search.best == best and search.solves >= 1
    assert wx * solution[x.Index()] + wb * solution[b.Index()] + wa * solution[a.Index()] == best


def test_a_choice_with_no_positions_is_dropped():
    model, b, a, x = positions_model()
    model.Add(x == 5)
    model.Minimize(x)
    search = Search(Table(model.Proto()), [b.Index()], 100)
    assert search.run() is None


def test_a_model_it_cannot_read_fails():
    model = cp_model.CpModel()
    x, y = model.NewIntVar(0, 3, "x"), model.NewIntVar(0, 3, "y")
    model.AddMultiplicationEquality(x, [y, y])
    with pytest.raises(EnumerationError, match="does not read"):
        Table(model.Proto())
    model = cp_model.CpModel()
    model.NewIntVarFromDomain(cp_model.Domain.FromIntervals([[0, 2], [5, 7]]), "z")
    with pytest.raises(EnumerationError, match="not one interval"):
        Table(model.Proto())
    model = cp_model.CpModel()
    z = model.NewIntVar(0, 7, "z")
    model.Add(z != 3)
    with pytest.raises(EnumerationError, match="not one interval"):
        Table(model.Proto())


# levels

@dataclass
class Drawn:
    energy: int
    sites: int
    objective: int


def stubbed(monkeypatch, template, name, results, bound=None):
    """A cell's enumeration with each placement's routing replaced by results, keyed by (index of
    its placement cost, position among the placements of that cost): (energy, sites, objective),
    or None where it does not route."""
    cell = load_cell(name)
    enumeration = Enumeration(cell, template, bound=bound or width_bound(name, template))
    ordered = list(levels(cell, "energy", enumeration.terms, 3))
    routed = []

    def route(placement, sites, stages):
        for (group, position), value in results.items():
            if ordered[group][1][position].key() == placement.key():
                routed.append((group, position))
                return None if value is None else (placement, Drawn(*value), "plain")
        routed.append(None)
        return None

    monkeypatch.setattr(enumeration, "route", route)
    return enumeration, ordered, routed


def test_the_cheapest_placement_cost_that_does_not_route_is_passed_over(monkeypatch, template):
    # The inverter's least energy level holds its four placements in one column, two of them the
    # mirror images of the other two, which are left out. Neither of the two routes here, at 3
    # or 4 sites, so the next level, in two columns, is routed and its cheaper routed placement
    # kept.
    enumeration, ordered, routed = stubbed(monkeypatch, template, "sedge_inv_1", {
        (0, 0): None, (0, 1): None, (0, 2): (10, 3, 11), (0, 3): (10, 3, 11),
        (1, 0): (900, 4, 901), (1, 1): (800, 4, 805)}, bound=4)
    assert [len(placements) for _, placements in ordered] == [4, 4]
    assert ordered[0][0][1:] == (1, 1) and ordered[1][0][1:] == (2, 2)
    placement, drawn, _ = enumeration.run()
    assert drawn.energy == 800 and placement.key() == ordered[1][1][1].key()
    assert routed[:4] == [(0, 0), (0, 0), (0, 1), (0, 1)] and not {(0, 2), (0, 3)} & set(routed)
    assert {(1, 0), (1, 1)} <= set(routed)


@pytest.mark.parametrize("first, second", [((900, 4, 901), (800, 4, 805)), ((800, 4, 805), (900, 4, 901))])
def test_the_least_of_a_placement_cost_in_both_orders(monkeypatch, template, first, second):
    # two routed placements of the tie cell's first placement cost, which holds four and no
    # mirror pair
    enumeration, ordered, routed = stubbed(monkeypatch, template, "sedge_tie_1", {
        (0, 0): first, (0, 1): second, (0, 2): None, (0, 3): None})
    _, drawn, _ = enumeration.run()
    assert len(ordered[0][1]) == 4
    assert drawn.energy == 800 and sorted(routed) == [(0, 0), (0, 1), (0, 2), (0, 3)]


# library cells

def test_inverter_confirmed_and_one_node_past_the_limit_fails(template):
    cell = load_cell("sedge_inv_1")
    bound = width_bound("sedge_inv_1", template)
    enumeration = Enumeration(cell, template, bound=bound)
    _, routed, stage = enumeration.run()
    _, solved, _ = synthesise(cell, template, "energy", bound=bound)
    assert (routed.objective, routed.energy, routed.sites, stage) == (solved.objective, solved.energy, solved.sites, "plain")
    assert enumeration.nodes > 100
    with pytest.raises(EnumerationError, match=f"enumeration reached its limit of {enumeration.nodes - 1} nodes"):
        Enumeration(cell, template, bound=bound, limit=enumeration.nodes - 1).run()


def test_tie_cell_routes_every_placement_of_its_level(template):
    # the tie cell's four placements of least cost are one level, and all four route
    cell = load_cell("sedge_tie_1")
    bound = width_bound("sedge_tie_1", template)
    enumeration = Enumeration(cell, template, bound=bound)
    _, routed, _ = enumeration.run()
    assert enumeration.placements == 4 and [item["routed"] for item in enumeration.record] == [True] * 4
    assert len({item["placement"] for item in enumeration.record}) == 4
    _, solved, _ = synthesise(cell, template, "energy", bound=bound)
    assert routed.objective == solved.objective


@pytest.mark.xfail(strict=True, raises=EnumerationError,
                   reason="listed miss: the enumerator does not finish sedge_xor2_1. It proves the plain model of "
                          "its first placement at 7 sites infeasible in 4,325 nodes, but the spread model at 7 sites "
                          "was not finished in 20,000 nodes in a probe run (finding S7); row "
                          "solver:enumerator:sedge_xor2_1")
def test_xor_confirmed(template):
    cell = load_cell("sedge_xor2_1")
    bound = width_bound("sedge_xor2_1", template)
    _, routed, _ = Enumeration(cell, template, bound=bound, limit=5000).run()
    _, solved, _ = synthesise(cell, template, "energy", bound=bound)
    assert routed.objective == solved.objective


def test_rounds_as_the_build_counts_them(template):
    # The tie cell's first placement cost holds four placements. With three rounds both the
    # enumerator and the build stop inside it; with four both route it whole and agree. With
    # none both fail.
    cell = load_cell("sedge_tie_1")
    with pytest.raises(EnumerationError, match="rounds end inside the placement cost"):
        Enumeration(cell, template, bound=4, rounds=3).run()
    with pytest.raises(SolveError, match="rounds end inside the placement cost"):
        synthesise(cell, template, "energy", bound=4, rounds=3)
    enumeration = Enumeration(cell, template, bound=4, rounds=4)
    _, routed, _ = enumeration.run()
    _, solved, record = synthesise(cell, template, "energy", bound=4, rounds=4)
    assert enumeration.placements == len(record) == 4 and routed.objective == solved.objective
    with pytest.raises(EnumerationError, match="trying 0 placements"):
        Enumeration(cell, template, bound=4, rounds=0).run()
    with pytest.raises(EnumerationError, match="under the narrowest"):
        Enumeration(cell, template, bound=3).run()
