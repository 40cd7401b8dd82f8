import json

import pytest

from sedge import ROOT, draw
from sedge.build import check_area, check_spacing, synthesise
from sedge.cdl import load_cell
from sedge.cost import cost, wire_length
from sedge.place import PLACE_LIMIT, Placement, SolveError, place
from sedge.weights import make_weights, objective_weights
from sedge.route import (ROUTE_LIMIT, Geometry, Option, Routed, Router, Shape, free_tracks, least_sites,
                         near_rail_vias)

from held import solve

CASES = ROOT / "tests/cases/solver"


def even(cell):
    """One weight on every signal net, for the router's cases that are not whole cells (the bare
    pair's select nets are two independent inputs, so activity finds a fight)."""
    return make_weights(cell, 0.005, vdd_weight={net: 0.36 for net in cell.nets() if net not in (cell.power, cell.ground)})


def um(geometry, value):
    return geometry.u(value)


# track freedoms over one-contact strips, from the drawn geometry

def test_track_2_over_a_vss_strap_needs_a_wide_finger(geometry):
    g = geometry
    assert 2 in free_tracks(g, "n", um(g, 0.74), 1, rail=True)
    assert 2 not in free_tracks(g, "n", um(g, 0.55), 1, rail=True)
    assert 1 not in free_tracks(g, "n", um(g, 0.74), 1, rail=True)


def test_track_1_over_an_nmos_signal_strip(geometry):
    g = geometry
    assert 1 in free_tracks(g, "n", g.n_max, 1, rail=False)
    assert 1 not in free_tracks(g, "n", g.n_max, 2, rail=False)


def test_tracks_6_and_7_over_a_pmos_signal_strip(geometry):
    g = geometry
    assert {6, 7} <= set(free_tracks(g, "p", g.p_max, 1, rail=False))
    # a second contact reaches track 6; track 7 stays free until the third
    assert 6 not in free_tracks(g, "p", g.p_max, 2, rail=False)
    assert 7 in free_tracks(g, "p", g.p_max, 2, rail=False)
    assert 7 not in free_tracks(g, "p", g.p_max, 3, rail=False)


def test_vdd_strap_blocks_the_outer_pmos_tracks(geometry):
    g = geometry
    assert set(free_tracks(g, "p", g.p_max, 1, rail=True)) == {1, 2, 3, 4, 5}


# M1.d on a series stack

def inner_metal(routed, net):
    shapes = [shape for shape in routed.shapes if shape.net == net and shape.layer == "m1"]
    contacts = [shape for shape in routed.shapes if shape.net == net and shape.layer == "cont"]
    area = sum(polygon.area() for polygon in draw.region(shapes).each()) * routed.unit ** 2
    return area, len(contacts)


def test_inner_strip_meets_m1_area(template):
    cell = load_cell("nand2", CASES)
    routed, _, _ = Router(cell, place(cell), template).solve(60)
    area, contacts = inner_metal(routed, "mid")
    assert area >= template.rules.value("M1.d")
    assert contacts == 2


def test_inner_strip_without_the_area_constraint_takes_one_contact(template):
    # the least-wire solve prefers one contact, so the constraint is what holds M1.d
    cell = load_cell("nand2", CASES)
    router = Router(cell, place(cell), template)
    router.least_area = lambda: None
    routed, _, _ = router.solve(60)
    area, contacts = inner_metal(routed, "mid")
    assert contacts == 1 and area < template.rules.value("M1.d")


# split trunks

def test_a_net_that_needs_two_trunks_routes(solved, template):
    cell, placement, routed = solved("sedge_xor2_1")
    assert any(len(segments) == 2 for segments in routed.trunks.values())
    one_trunk = Router(cell, placement, template, routed.sites, "metal2")
    one_trunk.topologies = lambda net: [None]
    assert one_trunk.solve(60)[0] is None


# cross-coupled transmission gates

def column_gates(cell, placement):
    found = {}
    for device in cell.devices:
        found.setdefault(placement.columns[device.name], set()).add(device.gate)
    return found


@pytest.mark.seconds(11)
def test_bare_cross_coupled_pair_routes_on_a_strap(template):
    # A0 and A1 alternate around the pair (PMOS row A0, S, Y, SN, A1 over NMOS row A1, S, Y, SN, A0)
    cell = load_cell("tg_pair", CASES)
    placement = place(cell)
    assert all(len(gates) == 1 for gates in column_gates(cell, placement).values())
    assert placement.count == 2
    # At the least width of 4 sites no stage routes it: a strap would have to land on track 1 or
    # 7, in the Metal2 spacing of a rail's power via. One site wider the strap stands on tracks 2
    # to 6.
    sites = least_sites(cell, placement, template)
    assert sites == 4
    for stage in ("plain", "spread", "metal2"):
        assert Router(cell, placement, template, sites, stage, weights=even(cell)).solve(ROUTE_LIMIT)[0] is None
    for stage in ("plain", "spread"):
        assert Router(cell, placement, template, sites + 1, stage, weights=even(cell)).solve(ROUTE_LIMIT)[0] is None
    routed = Router(cell, placement, template, sites + 1, "metal2", weights=even(cell)).solve(ROUTE_LIMIT)[0]
    assert routed is not None and routed.sites == sites + 1
    assert {shape.net for shape in routed.shapes if shape.role == "m2_strap"} == {"A0"}
    assert routed.objective == cost(routed, Geometry(template).wire, cell, even(cell))
    check_spacing(routed, template)
    check_area(routed, cell, template)


def test_metal2_keeps_clear_of_the_rail_vias(template):
    # A block's power grid puts a via stack on a rail under each stripe, with a Metal2 pad 0.29 um
    # tall (Via1 and its end caps), so Metal2 of a cell stays M2.b (0.21 um) past it: 0.355 um from
    # a rail's centre. A Via1 on track 2 ends its Metal2 at 0.695 um and is offered; one on track 1
    # ends it at 0.275 um, 0.08 um short, and is refused, as is one on track 7 at the top.
    g = Geometry(template)
    assert g.m2_rail_clear * g.unit == pytest.approx(0.355)
    cell = load_cell("tg_pair", CASES)
    placement = place(cell)
    router = Router(cell, placement, template, least_sites(cell, placement, template) + 1, "metal2", weights=even(cell))
    routed = router.solve(ROUTE_LIMIT)[0]
    metal2 = [option for option in router.options if any(shape.layer == "m2" for shape in option.shapes)]
    ends = {(shape.y_lo, shape.y_hi) for option in metal2 for shape in option.shapes if shape.layer == "m2"}
    assert min(low for low, _ in ends) * g.unit == pytest.approx(0.275)
    assert max(high for _, high in ends) * g.unit == pytest.approx(g.height * g.unit - 0.275)
    drawn = [shape for shape in routed.shapes if shape.layer == "m2"]
    assert drawn
    for shape in drawn:
        assert g.m2_rail_clear <= shape.y_lo and shape.y_hi <= g.height - g.m2_rail_clear
    assert not any(near_rail_vias(g, shape) for shape in drawn)
    # one grid step past the clearance at either rail, and Metal1 is not judged
    clear, top = g.m2_rail_clear, g.height - g.m2_rail_clear
    for low, high, near in ((clear, top, False), (clear - 1, top, True), (clear, top + 1, True)):
        assert near_rail_vias(g, Shape("m2", "A0", 0, 40, low, high)) is near
    assert not near_rail_vias(g, Shape("m1", "A0", 0, 40, 0, g.height))


def test_pair_islands_meet_m1_area_only_with_their_own_bound(template):
    # The strap leaves A0 two Metal1 islands, which the bound on the whole net lets fall short.
    # At 6 sites, two past the least, the shorter island comes out at 0.0697 um2 without its own
    # bound (at 5 sites both islands meet M1.d either way).
    cell = load_cell("tg_pair", CASES)
    placement = place(cell)
    router = Router(cell, placement, template, least_sites(cell, placement, template) + 2, "metal2", weights=even(cell))
    router.island_areas = lambda parts, topology: None
    routed = router.solve(ROUTE_LIMIT)[0]
    with pytest.raises(SolveError, match="Metal1 of A0 is .* under M1.d"):
        check_area(routed, cell, template)


def test_split_poly_column_is_refused(template):
    # both devices of the A0 gate in one column would put S and SN on one poly line
    cell = load_cell("tg_pair", CASES)
    split = Placement({"MP1": 0, "MN1": 0, "MP2": 1, "MN2": 1}, {"MP1": True, "MN1": True, "MP2": False, "MN2": False},
                      2, 0, 0.0)
    with pytest.raises(SolveError, match=r"column 0 holds gates of \['S', 'SN'\]"):
        Router(cell, split, template, weights=even(cell))


def jumpered_inverter(template):
    """The eight-finger inverter's router with a jumper built along the run of A."""
    cell = load_cell("inv8", CASES)
    router = Router(cell, place(cell), template)
    router.columns()
    run, = router.runs("A")
    router.jumper("A", run)
    return router, run


def test_jumper_on_a_data_net_is_refused(template):
    router, run = jumpered_inverter(template)
    with pytest.raises(SolveError, match="not a run of its gate lines"):
        router.jumper("Y", run)
    # in the pair the selects alternate, so no net has a run
    pair = load_cell("tg_pair", CASES)
    router = Router(pair, place(pair), template, weights=even(pair))
    router.columns()
    assert [router.runs(net) for net in ("A0", "A1", "Y", "S", "SN")] == [[]] * 5
    with pytest.raises(SolveError, match="not a run of its gate lines"):
        router.jumper("S", (0, 1))


def test_jumper_joins_its_run_into_one_poly_line(template):
    # drawn with the gate lines, each jumper choice leaves the run one piece of poly of Gat.a width
    router, run = jumpered_inverter(template)
    lines = [shape for shape in router.fixed if shape.layer == "poly" and shape.role == "gate"]
    assert draw.region(lines).count() == len(run)
    least = router.g.u(template.rules.value("Gat.a"))
    assert len(router.options) == len(router.g.contact_tracks)
    for option in router.options:
        poly = draw.region(lines + option.shapes)
        assert poly.count() == 1
        assert poly.width_check(least).is_empty()


def test_bars_join_only_across_the_whole_trunk_band(template):
    cell = load_cell("sedge_inv_1")
    router = Router(cell, place(cell), template)
    g = router.g
    y = g.tracks[4]
    low, high = y - g.wire // 2, y + g.wire // 2
    strips = router.net_terminals("Y")

    def bar(x, bottom, top):
        return Shape("m1", "Y", x, x + g.wire, bottom, top, (), "bar")

    def choice(shape, strip):
        return Option("Y", [shape], 0, 0, track=4, place=strip)

    left = bar(100, g.tracks[2], high)
    right = bar(200, low, g.tracks[6])
    assert router.joined(left, choice(left, strips[0]), right, choice(right, strips[1]))

    # one that starts on the track's centre line crosses half the band only
    short = bar(200, y, g.tracks[6])
    assert not router.joined(left, choice(left, strips[0]), short, choice(short, strips[1]))
    assert not router.joined(short, choice(short, strips[1]), left, choice(left, strips[0]))


def test_strap_nets_must_be_signal_nets(template):
    cell = load_cell("tg_pair", CASES)
    for named in (["A2"], ["VDD"]):
        cell.source["metal2"]["nets"] = named
        for stage in ("plain", "metal2"):
            with pytest.raises(SolveError, match="not signal nets"):
                Router(cell, place(cell), template, stage=stage, weights=even(cell))


# pins

def pinned_pair(template, index):
    """The two inverters with B three columns right of A and Z's NMOS and PMOS strips on either
    side of B's gate, routed with A's trunk on track 4, its pin on the given Metal2 track, and Z's
    trunk on track 5 with the lowest PMOS bar, every device in its listed order; None where that
    does not route."""
    cell = load_cell("two_inv", CASES)
    placement = Placement({"MN0": 0, "MP0": 0, "MN1": 3, "MP1": 3},
                          {"MN0": False, "MP0": False, "MN1": True, "MP1": False}, 4, 0, 0.0)
    router = Router(cell, placement, template, least_sites(cell, placement, template))
    g, model = router.g, router.model
    least_area = router.least_area

    def pinned():
        least_area()
        for literal in router.orders.values():
            model.Add(literal == 0)
        trunk, = [segment for segment in router.segments if segment.net == "A"]
        model.Add(trunk.tracks[4] == 1)
        model.Add(router.pins["A"] == g.metal2_offset + g.metal2_pitch * index)
        strip, = [terminal for terminal in router.terminals
                  if terminal.net == "Z" and terminal.kind == "p" and terminal.when == ("MP1", False)]
        options = [option for option in router.place_options(strip) if option.track == 5]
        lowest = min(option.shapes[0].y_lo for option in options)
        model.Add(sum(option.literal for option in options if option.shapes[0].y_lo == lowest) == 1)

    router.least_area = pinned
    return router.solve(ROUTE_LIMIT)[0]


def test_pin_pad_keeps_clear_of_metal_past_the_trunk_places(template):
    # Z's PMOS bar starts 0.18 um above A's trunk on track 4, so the trunk may pass it, but A's
    # pin pad is 0.21 um tall and comes within 0.155 um. The pin may sit on any Metal2 track, so
    # its trunk runs out past the columns that A itself reaches.
    check_spacing(pinned_pair(template, 3), template)
    # a pad over Z's PMOS bar, and one whose trunk runs into Z's NMOS bar a column further on
    assert pinned_pair(template, 4) is None
    assert pinned_pair(template, 5) is None


# cases that stopped the build before

@pytest.mark.seconds(12)
def test_and4_builds(template):
    # its pin pad of A came 0.155 um from the bar of s3, past the reach of A's trunk places, and
    # the spacing check after the solve stopped the build
    cell = load_cell("and4", CASES)
    _, routed, _ = synthesise(cell, template, "area")
    check_spacing(routed, template)
    check_area(routed, cell, template)
    assert (routed.sites, routed.stage) == (8, "plain")


@pytest.mark.seconds(51)
def test_chain_objective_equals_evaluated_cost(template):
    cell = load_cell("chain4", CASES)
    _, routed, _ = synthesise(cell, template)
    assert routed.objective == cost(routed, Geometry(template).wire, cell,
                                    objective_weights(cell, "area", Geometry(template).unit))


@pytest.mark.seconds(31)
def test_identical_fingers_place_within_the_limit(template):
    cell = load_cell("inv8", CASES)
    placement = place(cell)
    assert placement.count == 8 and placement.work < PLACE_LIMIT
    # one jumper joins the eight gates, so the trunk of A reaches one column of the run only
    routed, _, _ = Router(cell, placement, template).solve(60)
    assert routed is not None and routed.sites == 10


def routes_every_model(self, limit):
    """Routing replaced in the test: every model routes, at one cost."""
    return (Routed(self.cell.name, 0.005, 0, self.wanted, [], {}, {}, 2, 0.0, {}, 1, self.stage),
            {"variables": 1, "constraints": 1}, 0.0)


def test_rounds_limit_stops(template, monkeypatch):
    with pytest.raises(SolveError, match="no placement routes"):
        synthesise(load_cell("sedge_inv_1"), template, rounds=0)
    assert synthesise(load_cell("sedge_inv_1"), template, rounds=1)[1].sites == 3
    # the first energy level of tg_mux2 holds two arrangements of one placement cost
    monkeypatch.setattr(Router, "solve", routes_every_model)
    cell = load_cell("tg_mux2", CASES)
    with pytest.raises(SolveError, match="rounds end inside the placement cost"):
        synthesise(cell, template, "energy", rounds=1, bound=10)
    assert len(synthesise(cell, template, "energy", rounds=2, bound=10)[2]) == 2


# the library cells keep their widths

@pytest.mark.parametrize("name, sites", [("sedge_inv_1", 3), ("sedge_buf_2", 5), ("sedge_tie_1", 4)])
def test_widths_kept(solved, name, sites):
    assert solved(name)[2].sites <= sites


# solve report

def test_solve_report(built):
    # the energy solve of the XOR routes its first placement at neither 7 sites (its narrowest)
    # nor in the first two stages at 8, and on straps at 8
    report = json.loads((built / "solve" / "sedge_xor2_1.json").read_text())
    assert report["objective"] == "energy" and report["width_bound_sites"] == 8
    assert report["sites"] == 8 and report["stage"] == "metal2"
    first, = report["rounds"]
    assert [tried["sites"] for tried in first["widths"]] == [7, 8]
    assert [stage["routed"] for stage in first["widths"][0]["stages"]] == [False, False, False]
    assert [stage["stage"] for stage in first["widths"][1]["stages"]] == ["plain", "spread", "metal2"]
    for item in report["rounds"]:
        assert item["place_model"]["variables"] > 0 and item["place_work"] >= 0 and item["place_wall_s"] >= 0
        assert len(item["place_objective"]) == 3
        for tried in item["widths"]:
            for stage in tried["stages"]:
                assert stage["route_model"]["variables"] > 0 and stage["route_model"]["constraints"] > 0
                assert stage["route_work"] >= 0 and stage["route_wall_s"] > 0
    assert report["wall_s"] > 0 and report["peak_memory_mb"] > 0 and report["route_solves"] == 6
    side = report["objectives"]["energy"]
    assert side["sites"] == 8 and side["energy_fJ"] == pytest.approx(report["energy_fJ"])
    assert side["weighted_capacitance_fF"] == pytest.approx(side["energy_fJ"] / 0.72, abs=1e-4)
    # the NOR node is 1 in one input state of four
    assert report["activity"]["nor_ab"] == 0.375 and report["activity"]["X"] == 0.5


def test_multiplexer_report(built):
    # The transmission-gate multiplexer's energy solve within its 10-site goal: the six
    # placements of the first two levels are proved unroutable at every width and stage, and of
    # the four staggered ones of the third level, tried at 9 and 10 sites, the second routes at
    # 10 on straps of the nets that its source allows and the others are proved unroutable.
    report = json.loads((built / "solve" / "sedge_mux2_1.json").read_text())
    assert report["objective"] == "energy" and report["sites"] == 10 and report["stage"] == "metal2"
    rounds = report["rounds"]
    assert [[tried["sites"] for tried in item["widths"]] for item in rounds] == \
        [[10], [10], [9, 10], [10], [10], [10]] + [[9, 10]] * 4
    routed = [[stage["routed"] for tried in item["widths"] for stage in tried["stages"]] for item in rounds]
    assert [index for index, stages in enumerate(routed) if any(stages)] == [7]
    assert routed[7] == [False] * 5 + [True]
    for item in rounds:
        for tried in item["widths"]:
            assert [stage["stage"] for stage in tried["stages"]] == ["plain", "spread", "metal2"]
    assert len({tuple(item["place_objective"]) for item in rounds[6:]}) == 1
    stages = [stage for item in rounds for tried in item["widths"] for stage in tried["stages"]]
    # each figure is rounded to the millisecond
    assert report["wall_s"] > 0 and report["peak_memory_mb"] > 0
    assert report["wall_s"] >= sum(stage["route_wall_s"] for stage in stages) - 0.001 * len(stages)
    # a strap joins an NMOS-side trunk to a PMOS-side one, so each strap net has two trunks
    split = {net for net, trunks in report["trunks"].items() if len(trunks) == 2}
    assert {"a0_n", "a1_n"} <= split


def test_metal2_needs_the_source(template):
    cell = load_cell("sedge_inv_1")
    router = Router(cell, place(cell), template, stage="metal2")
    assert router.strap_tracks == []
    with pytest.raises(SolveError, match="no routing stage"):
        Router(cell, place(cell), template, stage="nostage")


# capacity probe

@pytest.mark.xfail(strict=True, reason="listed miss: the placement of the 28-device mirror full adder ends "
                                       "FEASIBLE, unproved, within the placement limit")
@pytest.mark.seconds(75)
def test_mirror_full_adder_capacity_probe(template):
    cell = load_cell("fa_mirror", CASES)
    _, routed, _ = synthesise(cell, template)
    assert routed is not None


# checks after the solve

def flat(shapes, width=480):
    return Routed("probe", 0.005, width, width // 96, shapes, {}, {}, 0, 0.0)


def test_spacing_check_just_past_the_rule(geometry, template):
    g = geometry
    left = Shape("m1", "a", 100, 100 + g.wire, 300, 400, (), "bar")
    apart = Shape("m1", "b", 100 + g.wire + g.m1_space, 100 + 2 * g.wire + g.m1_space, 300, 400, (), "bar")
    check_spacing(flat([left, apart]), template)
    closer = Shape("m1", "b", apart.x_lo - 1, apart.x_hi - 1, 300, 400, (), "bar")
    with pytest.raises(SolveError, match="closer than their spacing rule"):
        check_spacing(flat([left, closer]), template)
    # shapes of one net are joined, not spaced
    check_spacing(flat([left, Shape("m1", "a", closer.x_lo, closer.x_hi, 300, 400, (), "bar")]), template)


def test_area_check_just_past_m1d(geometry, template):
    cell = load_cell("sedge_inv_1")
    height = 3600 // 40
    assert 40 * height * geometry.unit ** 2 == pytest.approx(template.rules.value("M1.d"))
    check_area(flat([Shape("m1", "Y", 100, 140, 300, 300 + height, (), "bar")]), cell, template)
    with pytest.raises(SolveError, match="under M1.d"):
        check_area(flat([Shape("m1", "Y", 100, 140, 300, 300 + height - 1, (), "bar")]), cell, template)


def test_wire_length_counts_metal2_and_refuses_a_bad_wire(geometry):
    g = geometry
    strap = Shape("m2", "X", 100, 140, 100, 500, (), "m2_strap")
    bar = Shape("m1", "X", 200, 200 + g.wire, 100, 300, (), "bar")
    assert wire_length(flat([strap, bar]), g.wire) == {"X": (400 - 40) + (200 - g.wire)}
    wide = Shape("m1", "X", 200, 201 + g.wire, 100, 300, (), "bar")
    with pytest.raises(ValueError, match="not a wire"):
        wire_length(flat([wide]), g.wire)


@pytest.mark.parametrize("name", ["sedge_xor2_1", "sedge_mux2_1"])
def test_no_pin_stands_on_the_metal2_track_of_a_strap(solved, name):
    # a pin under its cell's own strap leaves the block's router no access point (DRT-0073)
    _, _, routed = solved(name)
    straps = [(shape.x_lo, shape.x_hi) for shape in routed.shapes if shape.role == "m2_strap"]
    assert straps
    for net, (x, _) in routed.pins.items():
        assert not any(low <= x <= high for low, high in straps), net


def pin_beside_a_strap(template, pin_track):
    """The bare pair at 5 sites in the Metal2 stage, with a strap on Metal2 track 1 and the pin of
    SN held on the given Metal2 track: whether the model has a solution."""
    cell = load_cell("tg_pair", CASES)
    router = Router(cell, place(cell), template, 5, "metal2", weights=even(cell))
    least_area = router.least_area

    def held():
        least_area()
        router.model.Add(sum(router.metal2_straps[1]) == 1)
        router.model.Add(router.pin_tracks["SN"] == pin_track)

    router.least_area = held
    router.build()
    router.model.ClearObjective()
    return solve(router.model) is not None


@pytest.mark.seconds(8)
def test_a_pin_one_metal2_track_from_a_strap_is_kept_and_one_on_it_refused(template):
    assert pin_beside_a_strap(template, 2)
    assert not pin_beside_a_strap(template, 1)
