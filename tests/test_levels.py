import random

import pytest

from sedge import ROOT
from sedge.build import build_cell, exclusions, synthesise
from sedge.cdl import load_cell
from sedge.cost import cost, energy
from sedge.enumerate import legal_placements, room_left
from sedge.logic import LogicError
from sedge.place import Placement, PlacementTerms, SolveError, interchangeable, place
from sedge.route import ROUTE_LIMIT, Router, placement_terms, strip_blocks
from sedge.weights import objective_weights

from held import held_placement

CASES = ROOT / "tests/cases/solver"


def terms_of(cell, geometry, objective="area"):
    return placement_terms(cell, geometry, objective_weights(cell, objective, geometry.unit))


def stages_of(record):
    return [(tuple(map(tuple, entry["placement"])), tried["sites"], stage["stage"], stage["routed"])
            for entry in record for tried in entry["widths"] for stage in tried["stages"]]


# Metal1 before Metal2 over a level

def class_of(entry):
    """The class key of a placement of a build's record: its columns and the flips of the devices
    that share a strip."""
    alone = set(entry["unshared"])
    return tuple((name, column, None if name in alone else flipped) for name, column, flipped in entry["placement"])


@pytest.mark.seconds(25)
def test_ao21_builds_at_seven_sites_within_the_rounds_in_metal1(template):
    # Listed flip by flip, the first 20 placements of the 5-column level at 7 sites were five
    # arrangements, each four times by the flips of the output inverter, and the build stopped
    # there. Listed by class, the sixth placement routes in the plain stage.
    cell = load_cell("ao21", CASES)
    placement, routed, record = synthesise(cell, template, "area")
    assert (routed.sites, placement.count) == (7, 5)
    assert routed.stage in ("plain", "spread")
    assert all(stage != "metal2" for _, _, stage, _ in stages_of(record))
    classes = [class_of(entry) for entry in record]
    assert len(record) <= 20 and len(set(classes)) == len(classes)


@pytest.mark.seconds(10)
def test_level_past_the_rounds_left_stops_before_metal2(template):
    # the bare transmission-gate pair's 2-column level holds one placement, which needs a strap
    cell = load_cell("tg_pair", CASES)
    with pytest.raises(SolveError, match=r"the level of 2 columns at 4 sites holds at least 1 placements, "
                                         r"more than the 0 rounds left.*no Metal2 model"):
        synthesise(cell, template, "area", rounds=0)
    _, routed, record = synthesise(cell, template, "area", rounds=1)
    assert (routed.sites, routed.stage) == (5, "metal2")
    at_four = [stage for _, sites, stage, _ in stages_of(record) if sites == 4]
    assert at_four == ["plain", "spread", "metal2"]


CALLS = []


def metal2_only(self, limit):
    """Routing replaced in the test: only a Metal2 model routes."""
    from sedge.route import Routed
    CALLS.append((self.placement.key(), self.wanted, self.stage))
    if self.stage != "metal2":
        return None, {"variables": 1, "constraints": 1}, 0.0
    return (Routed(self.cell.name, 0.005, 0, self.wanted, [], {}, {}, 2, 0.0, {}, 1, self.stage),
            {"variables": 1, "constraints": 1}, 0.0)


def strap_then_metal1(self, limit):
    """Routing replaced in the test: the first placement seen routes only with a strap, the second
    only in the plain stage, and no other routes."""
    from sedge.route import Routed
    CALLS.append((self.placement.key(), self.wanted, self.stage))
    seen = list(dict.fromkeys(key for key, _, _ in CALLS))
    index = seen.index(self.placement.key())
    if (index, self.stage) in ((0, "metal2"), (1, "plain")):
        return (Routed(self.cell.name, 0.005, 0, self.wanted, [], {}, {}, 2, 0.0, {}, 1, self.stage),
                {"variables": 1, "constraints": 1}, 0.0)
    return None, {"variables": 1, "constraints": 1}, 0.0


@pytest.mark.seconds(5)
def test_a_strap_is_not_taken_where_the_level_routes_in_metal1(template, monkeypatch):
    # the first energy level of tg_mux2 (the multiplexer with its data pins on the pass gates):
    # its first placement would route with a strap, its second in Metal1, and the build takes the
    # second without building a Metal2 model
    monkeypatch.setattr(Router, "solve", strap_then_metal1)
    CALLS[:] = []
    placement, routed, record = synthesise(load_cell("tg_mux2", CASES), template, "energy", bound=10)
    keys = list(dict.fromkeys(key for key, _, _ in CALLS))
    assert routed.stage == "plain" and placement.key() == keys[1]
    assert all(stage != "metal2" for _, _, stage in CALLS) and len(keys) == len(record) == 2


@pytest.mark.seconds(5)
def test_every_metal1_model_of_a_level_comes_before_its_metal2_models(template, monkeypatch):
    # the first energy level of tg_mux2 holds two arrangements of one cost, each tried at 9 and 10
    # sites
    monkeypatch.setattr(Router, "solve", metal2_only)
    CALLS[:] = []
    _, routed, record = synthesise(load_cell("tg_mux2", CASES), template, "energy", bound=10)
    assert routed.stage == "metal2" and len(record) == 2
    stages = [stage for _, _, stage in CALLS]
    assert stages == ["plain", "spread"] * 4 + ["metal2"] * 4
    assert len({key for key, _, _ in CALLS}) == 2


# ties by constraints, and steps that prove

@pytest.mark.parametrize("objective", ["area", "energy"])
@pytest.mark.seconds(18)
def test_multiplexer_steps_prove_after_twenty_exclusions(template, geometry, objective):
    cell = load_cell("tg_mux2", CASES)
    terms = terms_of(cell, geometry, objective)
    excluded = []
    for _ in range(21):
        placement = place(cell, excluded, terms=terms, objective=objective, max_count=8)
        assert placement is not None and len(placement.objective) == 3
        excluded.extend(exclusions(cell, placement))


@pytest.mark.xfail(strict=True, raises=SolveError, reason="listed miss: the first placement step of the "
                                                          "24-device transmission-gate full adder ends FEASIBLE, "
                                                          "unproved, within the placement limit")
@pytest.mark.parametrize("objective", ["area", "energy"])
@pytest.mark.seconds(110)
def test_transmission_gate_adder_steps_prove(geometry, objective):
    cell = load_cell("fa_tgate", CASES)
    assert place(cell, terms=terms_of(cell, geometry, objective), objective=objective) is not None


def test_mirror_image_is_kept_out_by_rank(geometry):
    # the buffer's first column holds its first schematic device's pair, never its last column
    cell = load_cell("sedge_buf_2")
    terms = terms_of(cell, geometry)
    placement = place(cell, terms=terms)
    rank = {device.name: index for index, same in enumerate(interchangeable(cell.devices)) for device in same}
    ends = [min(rank[name] for name, column in placement.columns.items() if column == end)
            for end in (0, placement.count - 1)]
    assert ends[0] < ends[1]
    mirror = exclusions(cell, placement)[-1]
    assert not feasible(cell, terms, mirror)
    assert feasible(cell, terms, placement.key())


# the boundary count

def feasible(cell, terms, key):
    columns = {name: column for name, column, _ in key}
    flips = {name: flipped for name, _, flipped in key if flipped is not None}
    return held_placement(cell, terms, columns, flips) is not None


def test_strip_blocks_follow_the_finger(geometry):
    g = geometry
    # a one-contact signal strip in either row blocks one track; a VSS strap blocks track 2 as
    # well below a 0.72 um finger, and a VDD strap blocks tracks 6 and 7 on every library finger
    assert strip_blocks(g, "n", g.u(0.55), False) == strip_blocks(g, "p", g.u(0.84), False) == 1
    assert (strip_blocks(g, "n", g.u(0.55), True), strip_blocks(g, "n", g.u(0.74), True)) == (2, 1)
    assert strip_blocks(g, "p", g.u(0.84), True) == strip_blocks(g, "p", g.u(1.12), True) == 2


def test_shared_strip_blocks_as_its_narrower_finger(geometry):
    # The AO21's output NMOS (0.74 um) blocks one track with a VSS strap of its own. Shared with
    # a 0.55 um finger the strap is drawn on the narrower one, whose own figure of two counts.
    cell = load_cell("ao21", CASES)
    terms = terms_of(cell, geometry)
    assert terms.blocked["MN3", "source"] == strip_blocks(geometry, "n", geometry.u(0.74), True) == 1
    assert terms.blocked["MN2", "source"] == strip_blocks(geometry, "n", geometry.u(0.55), True) == 2
    assert terms.blocked["MN0", "drain"] == 1


def test_boundary_one_net_over_its_tracks_is_refused_and_one_at_them_kept(geometry):
    cell = load_cell("ao21", CASES)
    terms = terms_of(cell, geometry)
    rooms = [(min(room_left(cell, columns, flips, terms)), Placement(columns, flips, 0, (), 0.0).key())
             for columns, flips in legal_placements(cell, max_count=6)]
    over = [key for room, key in rooms if room == -1]
    at = [key for room, key in rooms if room == 0]
    assert over and at
    random.seed(1)
    for key in random.sample(over, 5):
        assert not feasible(cell, terms, key)
    for key in random.sample(at, 5):
        assert feasible(cell, terms, key)
    listed = {Placement(columns, flips, 0, (), 0.0).key() for columns, flips in legal_placements(cell, 6, terms=terms)}
    assert not listed & set(over) and set(at) <= listed


@pytest.mark.parametrize("figures", [(3, 1), (1, 3)])
def test_shared_strip_takes_the_larger_figure_in_both_orders(geometry, figures):
    # The NAND's first placement shares the stack node between its NMOS and Y between its PMOS
    # at the one boundary; both nets stand on the strip, so nothing is counted as crossing. With
    # made-up figures the NMOS strip blocks the larger of its two devices' figures.
    cell = load_cell("nand2", CASES)
    terms = terms_of(cell, geometry)
    placement = place(cell, terms=terms)
    assert placement.count == 2 and placement.left(cell.devices[1]) == placement.right(cell.devices[0]) == "mid"
    blocked = {key: 0 for key in terms.blocked}
    blocked["MN0", "source"], blocked["MN1", "drain"] = figures
    for tracks, kept in ((3, True), (2, False)):
        made_up = PlacementTerms(terms.constant, terms.shared, terms.span, tracks, blocked)
        assert room_left(cell, placement.columns, placement.flips, made_up) == [tracks - 3]
        assert feasible(cell, made_up, placement.key()) == kept


def test_boundary_count_without_a_strip_figure_fails(geometry):
    cell = load_cell("ao21", CASES)
    terms = terms_of(cell, geometry)
    blocked = dict(terms.blocked)
    del blocked["MN1", "drain"]
    partial = PlacementTerms(terms.constant, terms.shared, terms.span, terms.tracks, blocked)
    with pytest.raises(SolveError, match="no blocked tracks stated for the drain of MN1"):
        place(cell, terms=partial)


# the area objective

@pytest.mark.seconds(11)
def test_area_objective_reads_no_activity(template, geometry):
    # the bare pair is driven only where SN is the complement of S, so its activity cannot be
    # evaluated; the area objective does not ask for it
    cell = load_cell("tg_pair", CASES)
    with pytest.raises(LogicError):
        objective_weights(cell, "energy", geometry.unit)
    weights = objective_weights(cell, "area", geometry.unit)
    assert len(set(weights.wire[net, "metal1"] for net in ("A0", "A1", "Y", "S", "SN"))) == 1
    assert synthesise(cell, template, "area")[1] is not None


def test_area_and_energy_differ_at_one_width_each_least_in_its_own(template, geometry):
    # the NAND's output switches less often than its inputs; at 4 sites the two solves route
    # one placement differently
    cell = load_cell("nand2", CASES)
    by_energy = objective_weights(cell, "energy", geometry.unit)
    by_area = objective_weights(cell, "area", geometry.unit)
    _, area, _ = synthesise(cell, template, "area")
    _, least, _ = synthesise(cell, template, "energy", bound=4)
    assert area.sites == least.sites == 4
    assert energy(least, cell, by_energy) < energy(area, cell, by_energy)
    assert cost(area, geometry.wire, cell, by_area) < cost(least, geometry.wire, cell, by_area)


# one objective a build

def test_build_solves_its_own_objective_unless_compared(template, tmp_path):
    report = build_cell("sedge_inv_1", template, build=tmp_path)
    assert set(report["objectives"]) == {"energy"}
    both = build_cell("sedge_inv_1", template, build=tmp_path, compare=True)
    assert set(both["objectives"]) == {"energy", "area"}
    assert both["objectives"]["area"]["sites"] == both["sites"] == 3
