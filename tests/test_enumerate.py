"""The enumerator: its placement list and costs against the placement model, its search on tiny
models whose optimum is counted out in the test, its narrowing of a maximum, HiGHS's proof of a
claimed optimum with weights as large as the XOR's, the choice of method by size, the node limits
of both methods, its levels, and its optimum of three library cells against the solver's."""
import itertools
from dataclasses import dataclass

import pytest
from ortools.sat.python import cp_model

from sedge import ROOT
from sedge.build import synthesise, width_bound
from sedge.cdl import load_cell
from sedge.enumerate import (Different, Enumeration, EnumerationError, Search, Table, choices, integer_program,
                             legal_placements, levels, placement_cost, prove, verdict)
from sedge.place import Placement, SolveError, place, run_solver
from sedge.route import Geometry, Router, placement_terms
from sedge.weights import make_weights

CASES = ROOT / "tests/cases/solver"


def terms_of(cell, template):
    geometry = Geometry(template)
    return placement_terms(cell, geometry, make_weights(cell, geometry.unit))


# placements

@pytest.mark.parametrize("name, folder", [("sedge_inv_1", None), pytest.param("two_inv", CASES, marks=pytest.mark.seconds(28))])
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


def test_two_inverters_in_two_columns_counted_out():
    # Each inverter's pair shares its gate net, so in two columns each inverter fills one. The
    # mirror rule puts the first inverter (the lesser rank) in column 0. Neighbours in a row share
    # their touching strip: MN0 unflipped shows VSS on its right, and MN1 shows VSS on its left
    # only flipped; the PMOS row the same with VDD. That is one placement, and in every legal
    # placement no row holds two devices in one column.
    cell = load_cell("two_inv", CASES)
    assert legal_placements(cell, count=2) == [({"MN0": 0, "MN1": 1, "MP0": 0, "MP1": 1},
                                                 {"MN0": False, "MN1": True, "MP0": False, "MP1": True})]
    for columns, _ in legal_placements(cell):
        for kind in ("n", "p"):
            used = [columns[device.name] for device in cell.devices if device.kind == kind]
            assert len(used) == len(set(used))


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


def test_a_clause_over_negated_open_literals():
    # Two literals that no choice fixes, not both true: the least takes the one worth more.
    model = cp_model.CpModel()
    a, c = model.NewBoolVar("a"), model.NewBoolVar("c")
    model.AddBoolOr([a.Not(), c.Not()])
    model.Minimize(-3 * a - 4 * c)
    search = Search(Table(model.Proto()), [], 100)
    solution = search.run()
    assert search.best == -4 and (solution[a.Index()], solution[c.Index()]) == (0, 1)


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


def maximum_model(reverse=False):
    """t = max(x + 1, y) with x in 2..9, y in 4..6 and t in 0..7."""
    model = cp_model.CpModel()
    x, y, t = model.NewIntVar(2, 9, "x"), model.NewIntVar(4, 6, "y"), model.NewIntVar(0, 7, "t")
    expressions = [x + 1, y]
    model.AddMaxEquality(t, expressions[::-1] if reverse else expressions)
    return model, x.Index(), y.Index(), t.Index()


@pytest.mark.parametrize("reverse", [False, True])
def test_a_maximum_narrows_its_target_and_expressions_in_both_orders(reverse):
    # The target is at least y's least, 4, over x + 1's 3, and at most the greater most, 10,
    # which its own 7 undercuts. Each expression is then at most 7, so x falls to 6.
    model, x, y, t = maximum_model(reverse)
    search = Search(Table(model.Proto()), [], 100)
    assert search.propagate(list(range(len(search.low))))
    assert [(search.low[index], search.high[index]) for index in (t, x, y)] == [(4, 7), (2, 6), (4, 6)]


def test_a_scaled_maximum_target_fails():
    model, _, _, _ = maximum_model()
    model.Proto().constraints[0].lin_max.target.coeffs[0] = 2
    with pytest.raises(EnumerationError, match="a maximum whose target is scaled is not read"):
        Search(Table(model.Proto()), [], 100).run()


def test_a_maximum_target_of_two_variables_fails():
    model, x, _, _ = maximum_model()
    target = model.Proto().constraints[0].lin_max.target
    target.vars.append(x)
    target.coeffs.append(1)
    with pytest.raises(EnumerationError, match="target is not one variable"):
        Search(Table(model.Proto()), [], 100).run()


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
    # The inverter's least energy level holds its four placements in one column, which are one
    # class (the flips of its two unshared devices), so only the first is routed. It does not
    # route here, at 3 or 4 sites, so the next level, in two columns, is routed: its four
    # placements are one class too.
    enumeration, ordered, routed = stubbed(monkeypatch, template, "sedge_inv_1", {
        (0, 0): None, (0, 1): (10, 3, 11), (0, 2): (10, 3, 11), (0, 3): (10, 3, 11),
        (1, 0): (900, 4, 901), (1, 1): (800, 4, 805)}, bound=4)
    assert [len(placements) for _, placements in ordered] == [4, 4]
    assert ordered[0][0][1:] == (1, 1) and ordered[1][0][1:] == (2, 2)
    placement, drawn, _ = enumeration.run()
    assert drawn.energy == 900 and placement.key() == ordered[1][1][0].key()
    assert routed == [(0, 0), (0, 0), (1, 0)]


@pytest.mark.parametrize("first, second", [((900, 4, 901), (800, 4, 805)), ((800, 4, 805), (900, 4, 901))])
def test_the_least_of_a_placement_cost_in_both_orders(monkeypatch, template, first, second):
    # two routed placements of the tie cell's first placement cost, which holds four and no
    # mirror pair
    enumeration, ordered, routed = stubbed(monkeypatch, template, "sedge_tie_1", {
        (0, 0): first, (0, 1): second, (0, 2): None, (0, 3): None})
    _, drawn, _ = enumeration.run()
    assert len(ordered[0][1]) == 4
    assert drawn.energy == 800 and sorted(routed) == [(0, 0), (0, 1), (0, 2), (0, 3)]


# HiGHS's proof of a claimed optimum

# per unit of x: a thousand units reach the size of the XOR's objective, about 1.5e12
BIG = 1_510_757_421


def dearer_by_one():
    """x + y = 1000 over 0..1000 each, at BIG per unit of x and BIG + 1 per unit of y: the least is
    x = 1000, and x = 999, y = 1 costs one unit more."""
    model = cp_model.CpModel()
    x, y = model.NewIntVar(0, 1000, "x"), model.NewIntVar(0, 1000, "y")
    model.Add(x + y == 1000)
    model.Minimize(BIG * x + (BIG + 1) * y)
    return model, x.Index(), y.Index()


def claim_of(x, y, values):
    claim = [0, 0]
    claim[x], claim[y] = values
    return claim


def test_a_claim_one_unit_dearer_than_the_least_is_different():
    model, x, y = dearer_by_one()
    table = Table(model.Proto())
    with pytest.raises(Different, match=f"cost {1000 * BIG}, under the solver's {1000 * BIG + 1}"):
        prove(table, claim_of(x, y, (999, 1)))
    assert prove(table, claim_of(x, y, (1000, 0))) >= 0


def twelve_bins():
    """137 units over twelve bins of at most 50, at most four bins open, each unit and each open
    bin at a cost of the XOR's order: unit costs BIG plus 0 to 3, bin costs 1e9 to 1e11."""
    model = cp_model.CpModel()
    units = [1, 0, 2, 0, 3, 3, 3, 3, 1, 0, 3, 0]
    opening = [58508790925, 4294916953, 64118121560, 34508589109, 2363349907, 1095872739, 76804223453,
               56324478169, 29718229497, 60996572738, 4117513184, 33330922172]
    amounts = [model.NewIntVar(0, 50, f"x{index}") for index in range(12)]
    opened = [model.NewBoolVar(f"b{index}") for index in range(12)]
    for amount, bin_open in zip(amounts, opened):
        model.Add(amount <= 50 * bin_open)
    model.Add(sum(amounts) == 137)
    model.Add(sum(opened) <= 4)
    model.Minimize(sum((BIG + unit) * amount for unit, amount in zip(units, amounts))
                   + sum(cost * bin_open for cost, bin_open in zip(opening, opened)))
    return model


def test_an_optimum_with_large_weights_is_proved():
    # With the bound below C as one row alone, HiGHS took solutions of cost C and over as meeting
    # it on 38 of 40 tables of this kind (a probe run), and the proof failed; the digit rows keep
    # them out.
    model = twelve_bins()
    solver, _ = run_solver(model, 60.0, "twelve bins")
    claim = list(solver.ResponseProto().solution)
    table = Table(model.Proto())
    assert prove(table, claim) >= 0
    dearer = Search(table, [], 0).value(claim) + 1
    assert integer_program(table, table.low, table.high, minimise=False, below=dearer).solution is not None


def test_a_claim_that_breaks_a_constraint_fails():
    model, x, y = dearer_by_one()
    with pytest.raises(EnumerationError, match="breaks a constraint of the table in whole numbers"):
        prove(Table(model.Proto()), claim_of(x, y, (1000, 1)))
    # a claim that does not give every variable a value
    with pytest.raises(EnumerationError, match="breaks a constraint of the table in whole numbers"):
        prove(Table(model.Proto()), [1000])


def test_a_claimed_solution_of_an_infeasible_table_fails():
    model, x, y = dearer_by_one()
    model.Add(model.GetIntVarFromProtoIndex(x) <= 500)
    model.Add(model.GetIntVarFromProtoIndex(y) <= 499)
    table = Table(model.Proto())
    assert prove(table, None) >= 0
    with pytest.raises(EnumerationError, match="breaks a constraint"):
        prove(table, claim_of(x, y, (500, 500)))


def test_an_infeasible_claim_on_a_feasible_table_is_different():
    model, x, y = dearer_by_one()
    with pytest.raises(Different, match="found the model infeasible, and HiGHS found a solution"):
        prove(Table(model.Proto()), None)


def knapsack():
    """Eight literals whose weights sum to 546, which no subset of them does: HiGHS proves it
    infeasible in 19 branch-and-bound nodes (a probe run)."""
    model = cp_model.CpModel()
    weights = [87, 97, 80, 137, 66, 69, 146, 95]
    literals = [model.NewBoolVar(f"x{index}") for index in range(len(weights))]
    model.Add(sum(weight * literal for weight, literal in zip(weights, literals)) == 546)
    assert not any(sum(chosen) == 546 for size in range(len(weights) + 1)
                   for chosen in itertools.combinations(weights, size))
    return Table(model.Proto())


def test_highs_one_node_past_its_limit_fails():
    table = knapsack()
    nodes = integer_program(table, table.low, table.high, minimise=False).nodes
    assert nodes > 1
    assert integer_program(table, table.low, table.high, minimise=False, node_limit=nodes).solution is None
    with pytest.raises(EnumerationError, match=f"node limit of {nodes - 1}"):
        integer_program(table, table.low, table.high, minimise=False, node_limit=nodes - 1)


@pytest.fixture(scope="module")
def tie_model(template):
    """The tie cell's first placement of the energy objective, routed plain at 4 sites."""
    cell = load_cell("sedge_tie_1")
    enumeration = Enumeration(cell, template, bound=width_bound("sedge_tie_1", template))
    placement = next(levels(cell, "energy", enumeration.terms))[1][0]
    router = Router(cell, placement, template, 4, "plain", enumeration.weights)
    router.build()
    return cell, enumeration, router, Table(router.model.Proto())


def test_a_small_model_by_both_methods(tie_model):
    cell, _, router, table = tie_model
    search = Search(table, choices(router, cell), 5000)
    assert search.run() is not None
    solver, _ = run_solver(router.model, 60.0, "tie")
    claim = list(solver.ResponseProto().solution)
    assert search.value(claim) == search.best
    assert prove(table, claim) >= 0


@pytest.mark.seconds(10)
def test_the_method_by_model_size(template, tie_model):
    cell, enumeration, router, table = tie_model
    size = len(table.low)
    results = {}
    for bound in (size, size - 1):
        within = Enumeration(cell, template, bound=enumeration.bound, branch_variables=bound)
        _, cost, method, _ = within.prove_model(router, table, "first model")
        results[method] = cost
    assert set(results) == {"branch", "HiGHS"} and results["branch"] == results["HiGHS"]
    # the branch's nodes, and one node fewer
    search = Search(table, choices(router, cell), 5000)
    search.run()
    tight = Enumeration(cell, template, bound=enumeration.bound, branch_nodes=search.nodes)
    assert tight.prove_model(router, table, "first model")[2] == "branch"
    short = Enumeration(cell, template, bound=enumeration.bound, branch_nodes=search.nodes - 1)
    with pytest.raises(EnumerationError, match=f"branch over the first model: the search reached its limit of "
                                               f"{search.nodes - 1} nodes"):
        short.prove_model(router, table, "first model")


@pytest.mark.parametrize("narrow, wide", [(900, 800), (800, 900)])
def test_two_widths_of_one_placement_keep_the_cheaper_in_both_orders(monkeypatch, template, narrow, wide):
    # the inverter's first placement routed at 3 and at 4 sites, of unequal energy; nothing else
    # of its level routes
    cell = load_cell("sedge_inv_1")
    enumeration = Enumeration(cell, template, bound=4)
    first = next(levels(cell, "energy", enumeration.terms, 3))[1][0]

    def route(placement, sites, stages):
        if placement.key() != first.key():
            return None
        energy = narrow if sites == 3 else wide
        return placement, Drawn(energy, sites, energy + 1), "plain"

    monkeypatch.setattr(enumeration, "route", route)
    _, drawn, _ = enumeration.run()
    assert drawn.energy == 800 and drawn.sites == (3 if narrow == 800 else 4)


def test_the_area_walk_stops_at_a_level_wider_than_its_width(monkeypatch, template):
    # The tie cell's levels of the area objective are its column counts, 2 to 4. Nothing routes,
    # and only placements of 2 columns fit: the walk routes that level, finds that no placement of
    # 3 columns fits, and stops there without asking about 4 columns.
    cell = load_cell("sedge_tie_1")
    enumeration = Enumeration(cell, template, objective="area")
    monkeypatch.setattr(enumeration, "route", lambda placement, sites, stages: None)
    asked = []

    def widths_of(placement):
        asked.append(placement.count)
        return [4] if placement.count <= 2 else None

    assert sorted({value[0] for value, _ in levels(cell, "area", enumeration.terms)}) == [2, 3, 4]
    assert enumeration.walk("area", widths_of, str) is None
    assert max(asked) == 3 and 2 in asked


@dataclass
class Solved:
    energy: int
    sites: int
    objective: int
    stage: str


def test_a_strap_where_the_level_routes_in_metal1_is_different(monkeypatch, template):
    # The AO21 case allows straps on every net. Here its first placement at 7 sites is given a
    # route only with a strap and the second placement a route in Metal1 and poly (stubbed
    # results: in a probe run of the router none of its first 22 placements at 7 sites routes in
    # Metal2). The enumerator, like the build, routes the Metal1-and-poly stages of the whole level
    # first and keeps the second placement without building a Metal2 model. A walk that stopped at
    # the first placement that routes in any stage would keep the strapped one, and its verdict
    # against the Metal1 result, either way round, is DIFFERENT.
    cell = load_cell("ao21", CASES)
    calls = []
    enumeration = Enumeration(cell, template, rounds=25)
    monkeypatch.setattr(enumeration, "route", lambda placement, sites, stages: calls.append((placement.key(), sites, stages)))
    with pytest.raises(EnumerationError, match="more than the 25 rounds left"):
        enumeration.run()
    first, second = calls[0][0], calls[1][0]
    assert calls[0][1] == 7 and all(stages == ("plain", "spread") for _, _, stages in calls)
    strapped, metal1 = Drawn(700, 7, 700), Drawn(900, 7, 900)
    calls.clear()

    def route(placement, sites, stages):
        calls.append((placement.key(), sites, stages))
        if placement.key() == first and "metal2" in stages:
            return placement, strapped, "metal2"
        if placement.key() == second and "plain" in stages:
            return placement, metal1, "plain"
        return None

    enumeration = Enumeration(cell, template, rounds=25)
    monkeypatch.setattr(enumeration, "route", route)
    placement, drawn, stage = enumeration.run()
    assert (placement.key(), drawn, stage) == (second, metal1, "plain")
    assert all(stages == ("plain", "spread") for _, _, stages in calls)
    assert verdict((drawn, stage), Solved(700, 7, 700, "metal2")) == "DIFFERENT"
    assert verdict((strapped, "metal2"), Solved(900, 7, 900, "plain")) == "DIFFERENT"
    assert verdict((drawn, stage), Solved(900, 7, 900, "plain")) == "CONFIRMED"
    assert verdict((drawn, stage), Solved(900, 7, 900, "spread")) == "DIFFERENT"


# library cells

@pytest.mark.seconds(29)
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
