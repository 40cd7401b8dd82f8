"""The energy objective: its whole-number coefficients, the evaluator against a hand calculation,
the placement's estimate, and the two objectives of one cell side by side."""
import copy

import pytest

from sedge import ROOT
from sedge.activity import VDD, weights as energy_weights
from sedge.build import synthesise, width_bound
from sedge.capacitance import junctions, wires
from sedge.cdl import load_cell
from sedge.cost import cost, energy, regions
from sedge.place import SolveError, place
from sedge.route import Router, Shape, placement_terms
from sedge.weights import UNIT_FJ, WeightError, counted_run, make_weights

SOLVER_CASES = ROOT / "tests/cases/solver"


@pytest.fixture(scope="module")
def cards():
    return junctions()


@pytest.fixture(scope="module")
def coefficients():
    return wires()


def test_rounding_of_every_coefficient_is_small(geometry, cards, coefficients):
    # the least weight of the library's cells is a held node's; every coefficient of it is
    # within one part in ten thousand of the unrounded product
    cell = load_cell("sedge_xor2_1")
    found = make_weights(cell, geometry.unit, cards, coefficients)
    least = min(found.vdd_weight.values())
    net = next(net for net, value in found.vdd_weight.items() if value == least)
    for kind, card in cards.items():
        exact = [value * least * 1e12 for value in card.coefficients()]
        exact = [exact[0] * geometry.unit ** 2, exact[1] * geometry.unit, exact[2] * geometry.unit]
        for rounded, value in zip(found.diffusion[net, kind], exact):
            assert abs(rounded - value) < 1e-4 * value
    for layer, (per_area, per_edge) in coefficients.items():
        rounded = found.wire[net, layer]
        assert abs(rounded[0] - per_area * 1e-3 * least * 1e12 * geometry.unit ** 2) < 1e-4 * rounded[0]
        assert abs(rounded[1] - per_edge * 1e-3 * least * 1e12 * geometry.unit) < 1e-4 * rounded[1]


def test_a_net_without_weight_fails(geometry, cards, coefficients):
    cell = load_cell("sedge_inv_1")
    with pytest.raises(WeightError, match=r"no energy weight of \['Y'\]"):
        make_weights(cell, geometry.unit, cards, coefficients, vdd_weight={"A": 0.36})
    with pytest.raises(WeightError, match="negative energy weight"):
        make_weights(cell, geometry.unit, cards, coefficients, vdd_weight={"A": 0.36, "Y": -0.01})
    found = make_weights(cell, geometry.unit, cards, coefficients)
    with pytest.raises(WeightError, match="no energy weight of B"):
        found.weight("B")
    with pytest.raises(WeightError, match="not a region"):
        found.region("Y", "n", 100, 10, 11)


def test_a_wire_of_no_width_fails():
    assert counted_run(Shape("m1", "Y", 0, 40, 0, 400, (), "contact_pad")) is None
    assert counted_run(Shape("m1", "Y", 0, 32, 0, 400, (), "bar")) == (368, 32)
    assert counted_run(Shape("poly", "A", 0, 26, 0, 100, (), "endcap")) == (100, 26)
    with pytest.raises(WeightError, match="not a wire"):
        counted_run(Shape("m1", "Y", 0, 32, 0, 20, (), "bar"))


def test_evaluator_against_a_hand_calculation(solved, geometry, cards, coefficients):
    # sedge_inv_1 worked out in the test in floating point: each diffusion region with the
    # junction coefficients of its device type and each wire shape as a strip of its width, its
    # run less the end caps on Metal1; every net's sum times its transition probability times VDD
    # squared over two
    cell, _, routed = solved("sedge_inv_1")
    unit = geometry.unit
    probability = {"A": 0.5, "Y": 0.5}
    total = 0.0
    for net, kind, area, perimeter, edge in regions(routed, cell):
        if net in probability:
            bottom, gate, side = cards[kind].coefficients()
            capacitance = bottom * area * unit ** 2 + gate * edge * unit + side * (perimeter - edge) * unit
            total += probability[net] * VDD ** 2 / 2 * capacitance
    layers = {"m1": "metal1", "poly": "gatpoly"}
    counted = 0
    for shape in routed.shapes:
        if shape.net not in probability or shape.layer not in layers:
            continue
        if shape.role in ("bar", "drop", "link"):
            run, across = shape.y_hi - shape.y_lo - geometry.wire, shape.x_hi - shape.x_lo
        elif shape.role == "trunk":
            run, across = shape.x_hi - shape.x_lo - geometry.wire, shape.y_hi - shape.y_lo
        elif shape.role in ("endcap", "gate_stub"):
            run, across = shape.y_hi - shape.y_lo, shape.x_hi - shape.x_lo
        else:
            continue
        counted += 1
        per_area, per_edge = coefficients[layers[shape.layer]]
        total += probability[shape.net] * VDD ** 2 / 2 * (per_area * run * across * unit ** 2 + per_edge * 2 * run * unit) / 1000
    assert counted >= 4
    found = energy(routed, cell, make_weights(cell, unit, cards, coefficients))
    assert found * UNIT_FJ == pytest.approx(total, rel=1e-4)
    assert 0.2 < total < 0.5
    assert energy_weights(cell) == {net: value * VDD ** 2 / 2 for net, value in probability.items()}


@pytest.mark.parametrize("name", ["sedge_inv_1", "sedge_tie_1", "sedge_buf_2"])
def test_objective_equals_the_evaluator(solved, geometry, name):
    cell, _, routed = solved(name)
    found = make_weights(cell, geometry.unit)
    assert routed.objective == cost(routed, geometry.wire, cell, found)
    assert routed.energy == energy(routed, cell, found)


def test_evaluator_sees_a_longer_trunk(solved, geometry):
    cell, _, routed = solved("sedge_inv_1")
    found = make_weights(cell, geometry.unit)
    longer = copy.deepcopy(routed)
    trunk = next(shape for shape in longer.shapes if shape.role == "trunk")
    trunk.x_hi += 10
    assert cost(longer, geometry.wire, cell, found) == routed.objective + 10 + 10 * found.per_run(trunk.net, "m1", geometry.wire)


def test_placement_estimate_is_the_drawn_diffusion_at_the_least_distance(template, geometry):
    # the NAND's placement shares its stack strip; where the routed columns stand at their least
    # distance, the estimate's diffusion is the drawn regions' energy exactly
    cell = load_cell("nand2", SOLVER_CASES)
    found = make_weights(cell, geometry.unit)
    terms = placement_terms(cell, geometry, found)
    placement, routed, _ = synthesise(cell, template, "area", found)
    drawn = sum(found.region(*region) for region in regions(routed, cell))
    estimate = terms.constant
    for first in cell.devices:
        for second in cell.devices:
            if first.kind == second.kind and placement.columns[second.name] == placement.columns[first.name] + 1:
                estimate += terms.shared[first.name, second.name, placement.right(first)]
    router = Router(cell, placement, template, routed.sites, weights=found)
    router.columns()
    assert any(key[:2] == ("MN1", "MN0") or key[:2] == ("MN0", "MN1") for key in terms.shared)
    assert drawn >= estimate
    if router.slack == 0:
        assert drawn == estimate


def test_column_bound_just_past(template):
    # three devices a row need three columns
    cell = load_cell("sedge_buf_2")
    found = place(cell, objective="energy", max_count=3)
    assert found is not None and found.count == 3
    assert place(cell, objective="energy", max_count=2) is None
    with pytest.raises(SolveError, match="objective 'speed'"):
        place(cell, objective="speed")


def test_width_bound_from_the_locked_goal(template, tmp_path):
    assert width_bound("sedge_mux2_1", template) == 10
    assert width_bound("nand2", template) is None
    limits = tmp_path / "limits.toml"
    limits.write_text('[[goal]]\nfigure = "x.area_um2"\nmax = 16.128\n[[goal]]\nfigure = "y.area_um2"\nmax = 16.127\n')
    assert width_bound("x", template, limits) == 10
    assert width_bound("y", template, limits) == 9
    with pytest.raises(SolveError, match="no limits file"):
        width_bound("x", template, tmp_path / "none.toml")


def test_energy_bound_under_the_narrowest_fails(template):
    with pytest.raises(SolveError, match="under the narrowest"):
        synthesise(load_cell("sedge_inv_1"), template, "energy", bound=2)


def test_energy_objective_beats_area_where_they_differ(template, geometry):
    # the NAND has no goal, so the energy solve may take one site more than the narrowest; it
    # routes its nets shorter there, and the evaluator finds less energy than the area solve's
    cell = load_cell("nand2", SOLVER_CASES)
    found = make_weights(cell, geometry.unit)
    _, area, _ = synthesise(cell, template, "area")
    _, least, _ = synthesise(cell, template, "energy", found)
    assert (area.sites, least.sites) == (4, 5)
    assert energy(least, cell, found) < energy(area, cell, found)
    assert least.energy == energy(least, cell, found)


ENERGIES, CALLS = [], []


def fake_solve(self, limit):
    """The routing of a placement replaced in the test: the placements in the order that the
    build routes them get the energies of ENERGIES, each at its width."""
    from sedge.route import Routed
    energy = ENERGIES[len(CALLS)]
    CALLS.append(energy)
    routed = Routed(self.cell.name, 0.005, 0, self.wanted, [], {}, {}, energy + 1, 0.0, {}, energy, self.stage)
    return routed, {"variables": 1, "constraints": 1}, 0.0


@pytest.mark.parametrize("energies", [[900, 800, 950, 990], [800, 900, 950, 990]])
def test_build_keeps_the_least_of_a_level_in_both_orders(template, monkeypatch, energies):
    # the tie cell's least level holds four placements; every one is routed and the least kept
    monkeypatch.setattr(Router, "solve", fake_solve)
    ENERGIES[:], CALLS[:] = energies, []
    _, routed, record = synthesise(load_cell("sedge_tie_1"), template, "energy", bound=4)
    assert CALLS == energies and len(record) == 4 and routed.energy == 800
