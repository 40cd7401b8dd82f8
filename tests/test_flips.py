import pytest

from sedge import ROOT
from sedge.build import exclusions
from sedge.cdl import load_cell
from sedge.enumerate import legal_placements
from sedge.place import Placement, mirror_partner, mirrored, place, unshared
from sedge.route import ROUTE_LIMIT, Router, placement_terms
from sedge.weights import objective_weights

from held import held_placement, solve

CASES = ROOT / "tests/cases/solver"


def terms_of(cell, geometry, objective):
    return placement_terms(cell, geometry, objective_weights(cell, objective, geometry.unit))


def orbit(cell, placement):
    """A placement's class with the mirror image of that class."""
    return frozenset((placement.class_key(cell), mirrored(cell, placement).class_key(cell)))


# classes

def test_unshared_devices_have_no_row_neighbour():
    cell = load_cell("ao21", CASES)
    columns = {"MN0": 0, "MN1": 1, "MN2": 2, "MN3": 4, "MP0": 1, "MP1": 0, "MP2": 2, "MP3": 4}
    assert unshared(cell, columns) == ["MN3", "MP3"]
    columns["MN3"] = 3
    assert unshared(cell, columns) == ["MP3"]


def test_a_class_drops_only_the_flips_of_unshared_devices():
    cell = load_cell("ao21", CASES)
    columns = {"MN0": 0, "MN1": 1, "MN2": 2, "MN3": 4, "MP0": 1, "MP1": 0, "MP2": 2, "MP3": 4}
    flips = {name: False for name in columns}
    one = Placement(columns, flips, 5, (), 0.0)
    other = Placement(columns, {**flips, "MN3": True, "MP3": True}, 5, (), 0.0)
    shared = Placement(columns, {**flips, "MN0": True}, 5, (), 0.0)
    assert one.key() != other.key() and one.class_key(cell) == other.class_key(cell)
    assert shared.class_key(cell) != one.class_key(cell)
    assert dict((name, flipped) for name, _, flipped in one.class_key(cell))["MN3"] is None


@pytest.mark.seconds(13)
@pytest.mark.parametrize("name, folder, objective, count, rounds", [
    ("sedge_buf_2", ROOT / "cells", "energy", 4, 60),
    ("ao21", CASES, "area", None, 30)])
def test_no_two_listed_placements_share_a_class_or_its_mirror(geometry, name, folder, objective, count, rounds):
    # Listed flip by flip, 6 of the buffer's 28 arrangements within 4 columns came twice, as
    # a placement and the mirror image of one of its flips.
    cell = load_cell(name, folder)
    terms = terms_of(cell, geometry, objective)
    excluded, orbits = [], []
    while len(orbits) < rounds and (placement := place(cell, excluded, terms=terms, objective=objective,
                                                       max_count=count)) is not None:
        orbits.append(orbit(cell, placement))
        excluded.extend(exclusions(cell, placement))
    assert len(orbits) > 5 and len(set(orbits)) == len(orbits)
    if count is not None:
        # every orbit listed, as the enumerator lists them
        listed = {orbit(cell, Placement(columns, flips, max(columns.values()) + 1, (), 0.0))
                  for columns, flips in legal_placements(cell, max_count=count, terms=terms)}
        assert len(orbits) < rounds and set(orbits) == listed


# the boundary count at the listed flip

R25 = {"MP1": 0, "MN2": 0, "MN1": 1, "MP2": 1, "MN4": 3, "MP4": 3, "MN0": 4, "MP0": 5, "MN3": 6, "MP3": 6}


def test_multiplexer_arrangement_is_listed_with_the_flip_that_the_count_allows(geometry):
    # MP4 stands alone in its row. Unflipped, its VDD strap (2 tracks) would face the boundary
    # that four nets cross, beside MN0's 0.55 um VSS strap (2 tracks): 8 tracks against 7.
    # Flipped, X stands there and blocks one.
    cell = load_cell("tg_mux2", CASES)
    terms = terms_of(cell, geometry, "energy")
    assert unshared(cell, R25) == ["MN3", "MP4"]
    flips = held_placement(cell, terms, R25)
    assert flips is not None and flips["MP4"]
    assert held_placement(cell, terms, R25, {"MP4": False}) is None
    assert held_placement(cell, terms, R25, {"MP4": True, "MN3": False}) is not None
    assert held_placement(cell, terms, R25, {"MP4": True, "MN3": True}) is not None
    listed = [flips for columns, flips in legal_placements(cell, max_count=7, terms=terms) if columns == R25]
    assert listed and all(flips["MP4"] for flips in listed)


# the routing model's orders

def routes_in(cell, placement, template, sites, orders):
    """Whether the placement's routing model at the given width has a solution with the given
    devices held in their listed (0) or other (1) order."""
    router = Router(cell, placement, template, sites)
    router.build()
    for name, value in orders.items():
        router.model.Add(router.orders[name] == value)
    router.model.ClearObjective()
    return solve(router.model) is not None


def test_inverter_keeps_the_listed_flip_of_its_first_device(template):
    # one column, its own mirror image: MN0 ranks first and keeps its listed flip, MP0 takes both
    cell = load_cell("sedge_inv_1")
    placement = Placement({"MN0": 0, "MP0": 0}, {"MN0": False, "MP0": True}, 1, (), 0.0)
    router = Router(cell, placement, template, 3)
    assert router.offered == ["MN0", "MP0"] and router.mirror == ("MN0", "MN0")
    routed, _, _ = router.solve(ROUTE_LIMIT)
    assert routed is not None and routed.flips["MN0"] is False
    assert not routes_in(cell, placement, template, 3, {"MN0": 1})


def split_inverter():
    cell = load_cell("split_inv", CASES)
    return cell, Placement({"MN0": 0, "MP0": 1, "MN1": 2}, {"MN0": False, "MP0": False, "MN1": False}, 3, (), 0.0)


@pytest.mark.seconds(18)
def test_a_mirror_that_trades_two_fingers_ties_their_orders(template):
    cell, placement = split_inverter()
    router = Router(cell, placement, template)
    assert router.offered == ["MN0", "MN1", "MP0"] and router.mirror == ("MN0", "MN1")
    # the listed flips are equal, so MN0 in the other order needs MN1 in its listed one
    for orders, allowed in (((1, 1), False), ((1, 0), True), ((0, 1), True), ((0, 0), True)):
        held = dict(zip(("MN0", "MN1"), orders))
        assert routes_in(cell, placement, template, None, held) == allowed, orders


@pytest.mark.seconds(30)
@pytest.mark.parametrize("flips", [(False, False), (False, True)])
def test_the_mirror_rule_loses_no_optimum(template, flips):
    # with the listed flips of the two NMOS fingers equal or not, the model with the rule costs
    # what the model without it costs
    cell, placement = split_inverter()
    placement.flips.update(zip(("MN0", "MN1"), flips))
    costs = []
    for keep in (True, False):
        router = Router(cell, placement, template)
        if not keep:
            router.mirror = None
        routed, _, _ = router.solve(ROUTE_LIMIT)
        costs.append(routed.objective)
    assert costs[0] == costs[1]


AO21 = {"MN0": 1, "MN1": 3, "MN2": 0, "MN3": 4, "MP0": 2, "MP1": 3, "MP2": 0, "MP3": 4}
AO21_FLIPS = {"MN0": False, "MN1": False, "MN2": True, "MN3": True, "MP0": True, "MP1": False, "MP2": True, "MP3": True}


@pytest.mark.seconds(6)
def test_a_placement_routes_in_the_order_that_was_not_listed(geometry, template):
    # MP2 stands alone in the first column of the PMOS row. Listed flipped, as the placement model
    # allows, it does not route at 7 sites in the plain stage; in its other order it does.
    cell = load_cell("ao21", CASES)
    assert held_placement(cell, terms_of(cell, geometry, "area"), AO21, AO21_FLIPS) is not None
    placement = Placement(AO21, AO21_FLIPS, 5, (), 0.0)
    routed, _, _ = Router(cell, placement, template, 7).solve(ROUTE_LIMIT)
    assert routed is not None and routed.flips["MP2"] is False
    assert not routes_in(cell, placement, template, 7, {"MP2": 0})


def test_the_mirror_rule_takes_the_device_of_least_rank_in_both_orders(tmp_path):
    # with MP0 first in the schematic it ranks first and stays in its own column, so it keeps its
    # listed flip; with the NMOS fingers first, MN0 ranks first and trades places with MN1
    _, placement = split_inverter()
    lines = (CASES / "split_inv.cdl").read_text().splitlines(keepends=True)
    devices = [line for line in lines if line.startswith("M")]
    reordered = [line for line in lines if not line.startswith("M")]
    reordered[-1:-1] = [devices[2], devices[0], devices[1]]
    (tmp_path / "split_inv.cdl").write_text("".join(reordered))
    (tmp_path / "split_inv.toml").write_text((CASES / "split_inv.toml").read_text())
    offered = ["MN0", "MN1", "MP0"]
    assert mirror_partner(load_cell("split_inv", CASES), placement, offered) == ("MN0", "MN1")
    assert mirror_partner(load_cell("split_inv", tmp_path), placement, offered) == ("MP0", "MP0")
    # a class that is not its own mirror image has no partner
    shifted = Placement({"MN0": 0, "MP0": 1, "MN1": 3}, placement.flips, 4, (), 0.0)
    assert mirror_partner(load_cell("split_inv", CASES), shifted, offered) is None
