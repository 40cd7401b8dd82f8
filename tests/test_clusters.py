import dataclasses
import shutil

import pytest
from ortools.sat.python import cp_model

from sedge import ROOT
from sedge.build import as_routed, build_cell, check_area, check_cost, check_spacing, exclusions, synthesise
from sedge.build import main as build_main
from sedge.cdl import CellError, load_cell
from sedge.cluster import (Cluster, arranger, blocks_of, boundaries, cluster_lists, clusters_of, densest, gaps, joined, merged, orientation,
                           faces_of, solve_kind, solve_kinds, subcell, synthesise_clusters, together)
from sedge.place import Block, Placement, SolveError, place, run_solver
from sedge.route import ROUTE_LIMIT, Frame, Router, Shape, placement_terms, spacing
from sedge.weights import objective_weights

CASES = ROOT / "tests/cases/solver"


def with_clusters(name, listed):
    cell = load_cell(name, CASES)
    cell.source = {**cell.source, "clusters": listed}
    return cell


def write_case(folder, name, table):
    """A copy of a solver case in folder, its [clusters] table replaced by the given text."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / f"{name}.cdl", folder)
    source = (CASES / f"{name}.toml").read_text().split("[clusters]")[0]
    (folder / f"{name}.toml").write_text(source.rstrip() + "\n\n" + table)
    return folder


# cluster lists

@pytest.mark.parametrize("listed, named", [
    ({"a_inverter": ["MN0", "MP0"], "b_inverter": ["MP1"]}, "MN1"),
    ({"a_inverter": ["MN0", "MP0", "MN1"], "b_inverter": ["MN1", "MP1"]}, "MN1"),
    ({"a_inverter": ["MN0", "MP0", "MN0"], "b_inverter": ["MN1", "MP1"]}, "MN0"),
    ({"a_inverter": ["MN0", "MP0", "MN7"], "b_inverter": ["MN1", "MP1"]}, "MN7")],
    ids=["left out", "in two clusters", "twice in one cluster", "not in the schematic"])
def test_a_cluster_list_names_the_device_that_it_gets_wrong(listed, named):
    with pytest.raises(CellError, match=rf"\b{named}\b"):
        cluster_lists(with_clusters("two_inv", listed))


@pytest.mark.parametrize("listed, message", [
    ({"a_inverter": "MN0", "b_inverter": ["MN1", "MP1", "MP0"]}, "cluster a_inverter is not a list"),
    ({"a_inverter": [], "b_inverter": ["MN0", "MP0", "MN1", "MP1"]}, "cluster a_inverter is not a list"),
    ({"a_inverter": [0, 1], "b_inverter": ["MN1", "MP1"]}, "cluster a_inverter is not a list"),
    ({"a_inverter": {"MN0": 0}, "b_inverter": ["MN1", "MP1"]}, "cluster a_inverter is not a list"),
    (["MN0", "MP0", "MN1", "MP1"], "lists no cluster"),
    ({}, "lists no cluster")], ids=["name", "empty list", "numbers", "table", "bare list", "empty table"])
def test_a_garbled_cluster_table_is_refused(listed, message):
    with pytest.raises(CellError, match=f"two_inv: .*{message}"):
        cluster_lists(with_clusters("two_inv", listed))


def test_a_device_left_out_of_the_clusters_stops_the_build(template, tmp_path):
    cells = write_case(tmp_path / "cells", "two_inv", '[clusters]\na_inverter = ["MN0", "MP0"]\nb_inverter = ["MP1"]\n')
    build = tmp_path / "build"
    with pytest.raises(CellError, match=r"\bMN1\b"):
        build_cell("two_inv", template, build=build, cells=cells)
    with pytest.raises(SystemExit, match=r"sedge build: two_inv: .*\bMN1\b"):
        build_main(["two_inv", "--out", str(build), "--cells", str(cells)])
    assert not build.exists()


def test_an_empty_cluster_table_stops_the_build(template, tmp_path):
    cells = write_case(tmp_path / "cells", "two_inv", "[clusters]\n")
    with pytest.raises(CellError, match="lists no cluster"):
        build_cell("two_inv", template, build=tmp_path / "build", cells=cells)


# cluster types

def test_clusters_that_differ_in_net_names_alone_share_a_type():
    first, second = clusters_of(load_cell("two_buf", CASES))
    assert (first.kind, second.kind) == ("a_buffer", "a_buffer")
    assert (first.internal, second.internal) == ({"n1"}, {"n2"})
    assert first.nets == {"VDD": "VDD", "VSS": "VSS", "n1": "n1", "A": "A", "Y": "Y"}
    assert second.nets == {"VDD": "VDD", "VSS": "VSS", "n1": "n2", "A": "B", "Y": "Z"}


def test_a_shared_type_places_each_cluster_on_its_own_devices():
    clusters = clusters_of(load_cell("two_buf", CASES))
    columns = {"MN0": 0, "MP0": 0, "MN1": 1, "MP1": 1}
    flips = {"MN0": False, "MP0": False, "MN1": True, "MP1": True}
    cell = load_cell("two_buf", CASES)
    devices = [device for device in cell.devices if device.name in columns]
    solved = {"a_buffer": {"placement": Placement(columns, flips, 2, (), 0.0), "capacity": [3], "devices": devices}}
    first, second = blocks_of(clusters, solved)
    assert first.columns == columns
    assert second.columns == {"MN2": 0, "MP2": 0, "MN3": 1, "MP3": 1}
    assert second.flips == {"MN2": False, "MP2": False, "MN3": True, "MP3": True}
    assert (second.width, second.free, second.internal) == (2, [3], {"n2"})


def test_a_device_width_makes_a_type_of_its_own():
    cell = load_cell("two_buf", CASES)
    cell.devices = [dataclasses.replace(device, width=1.0) if device.name == "MP3" else device for device in cell.devices]
    assert [cluster.kind for cluster in clusters_of(cell)] == ["a_buffer", "b_buffer"]


def test_an_internal_net_makes_a_type_of_its_own():
    cell = load_cell("two_buf", CASES)
    # n2 made a port, so the second buffer's middle net leaves its cluster
    cell.ports.insert(-2, "n2")
    cell.directions["n2"] = "output"
    first, second = clusters_of(cell)
    assert (first.internal, second.internal) == ({"n1"}, frozenset())
    assert second.kind == "b_buffer"


# two levels

def on_clusters(name, template, geometry):
    """A case solved on its clusters with the area objective: the cell, its weights, the result of
    synthesise_clusters and the result of every cluster type."""
    cell = load_cell(name, CASES)
    weights = objective_weights(cell, "area", geometry.unit)
    kept = {}

    def keep(*arguments):
        kept.update(solve_kinds(*arguments))
        return kept

    with pytest.MonkeyPatch.context() as patch:
        patch.setattr("sedge.cluster.solve_kinds", keep)
        solved = synthesise_clusters(cell, template, "area", weights)
    return cell, weights, solved, kept


@pytest.fixture(scope="module")
def clustered(template, geometry):
    """The and-or cell solved on its clusters, with the result of every cluster type kept."""
    cell, weights, (placement, routed, _, report), kept = on_clusters("ao21_clustered", template, geometry)
    return cell, weights, placement, routed, report, kept


@pytest.mark.seconds(10)
def test_two_clusters_route_and_pass_the_checks(clustered, template, geometry):
    cell, weights, placement, routed, report, _ = clustered
    check_spacing(routed, template)
    check_area(routed, cell, template)
    check_cost(routed, cell, weights, geometry)
    assert {shape.net for shape in routed.shapes if shape.role == "trunk"} >= {"stack", "pull", "x_n"}

    assert report["clusters"]["aoi"]["internal"] == ["pull", "stack"]
    assert report["clusters"]["output"]["devices"] == ["MN3", "MP3"]
    assert set(report["types"]) == {"aoi", "output"}
    found = report["boundaries"]
    assert len(found) == placement.count - 1
    assert all(len(item["nets"]) <= item["free_tracks"] for item in found)
    least = min(item["free_tracks"] - len(item["nets"]) for item in found)
    densest_boundary = report["densest_boundary"]
    assert densest_boundary["free_tracks"] - densest_boundary["nets"] == least
    assert 0 <= densest_boundary["boundary"] < placement.count - 1


@pytest.mark.seconds(6)
def test_a_buffer_and_an_inverter_route_on_clusters(template, geometry):
    cell = load_cell("buf_inv", CASES)
    _, routed, _, report = synthesise_clusters(cell, template, "area", objective_weights(cell, "area", geometry.unit))
    check_spacing(routed, template)
    check_area(routed, cell, template)
    assert set(report["clusters"]) == {"buffer", "inverter"}


# the boundary count

def straddle_blocks(free):
    """The two fingers of A an empty column apart, and the inverter of B on its own."""
    return [Block("fingers", {"MN0": 0, "MP0": 0, "MN2": 2, "MP2": 2},
                  {"MN0": False, "MP0": False, "MN2": False, "MP2": False}, 3, free, frozenset()),
            Block("inverter", {"MN1": 0, "MP1": 0}, {"MN1": False, "MP1": False}, 1, [], frozenset())]


@pytest.mark.parametrize("short", [0, 1])
def test_a_boundary_inside_a_cluster_one_track_short_is_refused(geometry, short):
    cell = load_cell("straddle", CASES)
    terms = placement_terms(cell, geometry, objective_weights(cell, "area", geometry.unit))
    free = [1, 1]
    free[short] = 0
    assert place(cell, terms=terms, blocks=straddle_blocks(free)) is None

    blocks = straddle_blocks([1, 1])
    placement = place(cell, terms=terms, blocks=blocks)
    assert placement is not None
    assert densest(boundaries(cell, placement, blocks, terms))[1:] == (1, 1)


def test_no_routing_model_is_built_for_a_refused_cluster(template, monkeypatch):
    def refuse(*arguments, **options):
        raise AssertionError("a routing model was built")

    monkeypatch.setattr(Router, "build", refuse)
    monkeypatch.setattr(Router, "solve", refuse)
    cell = load_cell("straddle", CASES)
    with pytest.raises(SolveError, match="straddle: no placement exists"):
        synthesise(cell, template, "area", blocks=straddle_blocks([1, 0]))


@pytest.mark.parametrize("order", [1, -1], ids=["listed", "reversed"])
def test_densest_takes_the_boundary_with_least_to_spare(order):
    roomy = (0, ["A1"], 5)
    tight = (2, ["A1", "B1", "x_n"], 4)
    assert densest([roomy, tight][::order]) == (2, 3, 4)

    fewer = (1, ["A1"], 2)
    more = (3, ["A1", "B1"], 3)
    assert densest([fewer, more][::order]) == (3, 2, 3)


@pytest.mark.parametrize("found, error", [([], ValueError), ([(0, ["A1"])], IndexError)],
                         ids=["empty", "no free count"])
def test_densest_of_a_garbled_boundary_list_raises(found, error):
    with pytest.raises(error):
        densest(found)


# free intervals

def in_cell(cell, placement, routed, block, solved):
    """Where a cluster's own x lands in the cell: a function of x, the x of the cluster's own outline
    in the cell, and the anchors of its inner boundaries."""
    start, mirrored = orientation(cell, block, placement)
    local = solved["routed"].anchors
    origin = routed.anchors[2 * start]

    def move(x):
        return origin + (local[-1] - x if mirrored else x - local[0])

    outline = sorted((move(0), move(solved["routed"].width)))
    inner = [routed.anchors[2 * (start + k) + 1] for k in range(block.width - 1)]
    return move, outline, inner


@pytest.mark.seconds(10)
def test_a_trunk_over_a_cluster_keeps_to_its_free_intervals(clustered, template, geometry):
    cell, _, placement, routed, _, kept = clustered
    clusters = clusters_of(cell)
    blocks = blocks_of(clusters, kept, joined(cell, clusters, kept, geometry))
    internal = set().union(*(cluster.internal for cluster in clusters))
    crossings = []
    for cluster, block in zip(clusters, blocks):
        solved = kept[cluster.kind]
        move, (left_edge, right_edge), inner = in_cell(cell, placement, routed, block, solved)
        free = {track: [tuple(sorted((move(low), move(high)))) for low, high in spans]
                for track, spans in solved["free"].items()}
        for net, segments in routed.trunks.items():
            if net in internal:
                continue
            for track, left, right in segments:
                low, high = max(left, left_edge), min(right, right_edge)
                if low > high:
                    continue
                # a net of the cluster's own may run over its own wiring there
                if net not in cluster.nets.values():
                    assert any(start <= low and high <= end for start, end in free[track]), (net, track)
                if any(left < x < right for x in inner):
                    crossings.append((cluster, net, track, left, right, free))
    assert crossings

    # the crossing trunk moved onto the cluster's own trunk
    cluster, net, track, left, right, free = crossings[0]
    y = geometry.tracks[track]
    trunk = next(shape for shape in routed.shapes if shape.role == "trunk" and shape.net == net
                 and shape.y_lo < y < shape.y_hi and shape.x_lo < left < shape.x_hi)
    wiring = next(shape for shape in routed.shapes if shape.role == "trunk" and shape.net in cluster.internal)
    wiring_track = next(number for number, value in geometry.tracks.items() if wiring.y_lo < value < wiring.y_hi)
    half = geometry.wire // 2
    assert not any(start <= wiring.x_lo + half and wiring.x_hi - half <= end for start, end in free[wiring_track])
    moved = dataclasses.replace(trunk, x_lo=wiring.x_lo, x_hi=wiring.x_hi, y_lo=wiring.y_lo, y_hi=wiring.y_hi)
    edited = dataclasses.replace(routed, shapes=[moved if shape is trunk else shape for shape in routed.shapes])
    check_spacing(routed, template)
    with pytest.raises(SolveError, match=rf"\b{wiring.net}\b"):
        check_spacing(edited, template)


# spans

@pytest.mark.parametrize("spans, expected", [
    ([(0, 5), (3, 8)], [(0, 8)]),
    ([(0, 5), (5, 9)], [(0, 9)]),
    ([(6, 8), (0, 2)], [(0, 2), (6, 8)]),
    ([(0, 10), (2, 4)], [(0, 10)]),
    ([], [])], ids=["overlapping", "touching", "disjoint", "inside", "empty"])
def test_merged(spans, expected):
    assert merged(spans) == expected


@pytest.mark.parametrize("spans, expected", [
    ([(2, 4), (3, 6)], [(0, 2), (6, 10)]),
    ([(2, 4), (4, 6)], [(0, 2), (6, 10)]),
    ([(2, 4), (6, 8)], [(0, 2), (4, 6), (8, 10)]),
    ([(-3, 2), (8, 14)], [(2, 8)]),
    ([(0, 10)], []),
    ([], [(0, 10)])], ids=["overlapping", "touching", "disjoint", "past the ends", "covered", "empty"])
def test_gaps(spans, expected):
    assert gaps(spans, 0, 10) == expected


# both orientations of a cluster

@pytest.fixture(scope="module")
def spaced(template, geometry):
    """The buffer and inverter solved on their clusters, which a break keeps apart."""
    cell, weights, (placement, routed, record, _), kept = on_clusters("buf_inv", template, geometry)
    clusters = clusters_of(cell)
    joins = joined(cell, clusters, kept, geometry)
    blocks = blocks_of(clusters, kept, joins)
    return cell, weights, placement, routed, record, blocks, arranger(cell, clusters, kept, blocks, joins, geometry)


@pytest.mark.seconds(8)
def test_a_cluster_routes_in_its_other_orientation_where_only_that_one_routes(spaced, template, geometry):
    # The inverter stands between a break and the cell edge, so the routing model offers it in
    # both orientations (the buffer was solved with its columns spread and is offered as listed
    # only). Listed, the inverter's Y strip stands between X's piece and its gate, and the
    # placement that routes does so with the inverter turned.
    cell, weights, placement, routed, record, blocks, arrange = spaced
    entry, stage = next((entry, stage) for entry in record for tried in entry["widths"] for stage in tried["stages"]
                        if stage["routed"] and stage.get("turned"))
    assert stage["orientations"] == ["inverter"] and stage["turned"] == ["MN2", "MP2"]
    listed = Placement({name: column for name, column, _ in entry["placement"]},
                       {name: flipped for name, _, flipped in entry["placement"]}, placement.count, (), 0.0)
    inverter = next(block for block in blocks if block.name == "inverter")
    assert orientation(cell, inverter, listed)[1] != orientation(cell, inverter, placement)[1]
    held = dataclasses.replace(cell, source={**cell.source, "held": sorted(name for block in blocks for name in block.held)})
    found = {}
    for other in (False, True):
        router = Router(held, listed, template, routed.sites, routed.stage, weights, arrange(listed))
        router.model.Add(router.orders["@inverter"] == int(other))
        found[other] = router.solve(ROUTE_LIMIT)[0]
    assert found[False] is None and found[True] is not None
    assert as_routed(listed, found[True]) == dataclasses.replace(listed, columns=placement.columns, flips=placement.flips)
    check_spacing(found[True], template)
    check_area(found[True], cell, template)
    check_cost(found[True], cell, weights, geometry)


def test_the_cut_takes_every_offered_cluster_turned(spaced):
    cell, _, placement, _, _, blocks, arrange = spaced
    offered = arrange(placement).mirrors
    variants = arrange.variants(placement)
    assert offered and len(variants) == 2 ** len(offered) - 1
    for variant in variants:
        turned = [block.name for block in blocks
                  if orientation(cell, block, variant)[1] != orientation(cell, block, placement)[1]]
        assert turned and set(turned) <= {mirror.name for mirror in offered}


# the full adder's cluster list

def test_the_full_adder_clusters_are_its_three_multiplexer_stages():
    cell = load_cell("sedge_fa_1")
    clusters = {cluster.name: cluster for cluster in clusters_of(cell)}
    assert sorted(clusters) == ["carry", "propagate", "sum"]
    assert {name: sorted(cluster.internal) for name, cluster in clusters.items()} == {
        "propagate": ["b_n"], "sum": ["ps_n", "s_n"], "carry": ["co_n", "pc_n"]}
    assert sorted(name for cluster in clusters.values() for name in cluster.devices) == sorted(
        device.name for device in cell.devices)
    for cluster in clusters.values():
        part = subcell(cell, cluster.name, cluster.devices)
        assert part.ports == ["VDD", "VSS"] and [device.name for device in part.devices] == cluster.devices
        # straps on its own nets of the cell's list only
        assert set(part.source["metal2"]["nets"]) <= set(cell.source["metal2"]["nets"])


def test_a_placement_that_breaks_a_cluster_has_no_orientation():
    cell = load_cell("two_buf", CASES)
    block = Block("a_buffer", {"MN0": 0, "MP0": 0, "MN1": 1, "MP1": 1},
                  {"MN0": False, "MP0": False, "MN1": True, "MP1": True}, 2, [3], frozenset({"n1"}),
                  frozenset({"MN0", "MP0", "MN1", "MP1"}))
    flips = {"MN0": False, "MP0": False, "MN1": True, "MP1": True}
    assert orientation(cell, block, Placement({"MN0": 4, "MP0": 4, "MN1": 5, "MP1": 5}, flips, 6, (), 0.0)) == (4, False)
    assert orientation(cell, block, Placement({"MN0": 5, "MP0": 5, "MN1": 4, "MP1": 4}, flips, 6, (), 0.0)) == (4, True)
    with pytest.raises(SolveError, match="does not keep cluster a_buffer whole"):
        orientation(cell, block, Placement({"MN0": 4, "MP0": 4, "MN1": 6, "MP1": 6}, flips, 7, (), 0.0))
    # one column: the held devices' flips give the orientation, and must agree
    single = Block("inverter", {"MN0": 0, "MP0": 0}, {"MN0": False, "MP0": False}, 1, [], frozenset(),
                   frozenset({"MN0", "MP0"}))
    assert orientation(cell, single, Placement({"MN0": 2, "MP0": 2}, {"MN0": True, "MP0": True}, 3, (), 0.0)) == (2, True)
    with pytest.raises(SolveError, match="flips only some"):
        orientation(cell, single, Placement({"MN0": 2, "MP0": 2}, {"MN0": True, "MP0": False}, 3, (), 0.0))


# reaching out

def outer_strips(routed, geometry):
    """The x of a type's two outer strip centres in its own solution."""
    return routed.anchors[0] - geometry.half_pitch, routed.anchors[-1] + geometry.half_pitch


@pytest.mark.seconds(10)
def test_every_external_net_of_a_cluster_type_runs_out_to_an_outer_strip(clustered, geometry):
    cell, _, _, _, _, kept = clustered
    short = (geometry.m1_space + geometry.wire + 1) // 2
    assert geometry.outer_short == short == 34
    checked = 0
    for cluster in clusters_of(cell):
        if cluster.kind != cluster.name:
            continue
        routed = kept[cluster.kind]["routed"]
        first, last = outer_strips(routed, geometry)
        for net, trunks in routed.trunks.items():
            assert all(first <= left and right <= last for _, left, right in trunks), (cluster.name, net)
        for net in set(cluster.nets.values()) - cluster.internal - {cell.power, cell.ground}:
            assert any(left <= first + short or right >= last - short for _, left, right in routed.trunks[net]), (cluster.name, net)
            checked += 1
    assert checked == 6


@pytest.mark.seconds(10)
def test_an_external_net_held_off_both_outer_strips_is_unroutable(clustered, template, geometry):
    # A1 stands at one gate line of the and-or stage, so its trunk reaches the centre of an outer
    # strip. With the trunk held at those centres the stage's solve stands; held one unit inside
    # both, it has none.
    cell, weights, _, _, _, kept = clustered
    cluster = next(cluster for cluster in clusters_of(cell) if cluster.name == "aoi")
    part = subcell(cell, cluster.name, cluster.devices)
    solved = kept["aoi"]
    outward = set(cluster.nets.values()) - cluster.internal - {cell.power, cell.ground}
    found = {}
    for inside in (0, 1):
        router = Router(part, solved["placement"], template, solved["routed"].sites, solved["routed"].stage, weights,
                        Frame(outward=outward))
        router.build()
        first = router.anchor[0] - geometry.half_pitch
        last = router.anchor[-1] + geometry.half_pitch
        for segment in [segment for segment in router.segments if segment.net == "A1"]:
            router.model.Add(segment.left >= first + inside).OnlyEnforceIf(segment.active)
            router.model.Add(segment.right <= last - inside).OnlyEnforceIf(segment.active)
        found[inside] = run_solver(router.model, ROUTE_LIMIT, "held off")[1]
    assert found == {0: cp_model.OPTIMAL, 1: cp_model.INFEASIBLE}


@pytest.fixture(scope="module")
def multiplexer(template, geometry):
    """The pair and select inverter solved on their clusters, and the cell's first placement."""
    cell = load_cell("tg_mux_clustered", CASES)
    weights = objective_weights(cell, "area", geometry.unit)
    clusters = clusters_of(cell)
    solved = solve_kinds(cell, clusters, "area", weights)
    joins = joined(cell, clusters, solved, geometry)
    blocks = blocks_of(clusters, solved, joins)
    arrange = arranger(cell, clusters, solved, blocks, joins, geometry)
    held = sorted(name for block in blocks for name in block.held)
    whole = dataclasses.replace(cell, source={**{key: value for key, value in cell.source.items() if key != "metal2"}, "held": held})
    placement = place(whole, terms=placement_terms(cell, geometry, weights), objective="area", blocks=blocks)
    return whole, weights, placement, arrange(placement)


@pytest.mark.seconds(5)
@pytest.mark.parametrize("second_net, second_cluster, gap", [
    ("A0", "pair", 3), ("A1", "pair", None), ("A0", "select", "apart")],
    ids=["one net, one cluster", "two nets", "two clusters"])
def test_fixed_shapes_of_one_net_in_one_cluster_may_stand_closer_than_their_spacing(
        multiplexer, template, geometry, second_net, second_cluster, gap):
    # A strap's Via1 pad 0.015 um from a strip's bar of its own net, with the net's trunk across
    # both, as a pair's solve draws them (finding S14): fixed at the cell's level, the two stand
    # where they are. The same two shapes of two nets in one cluster, whose distances are held,
    # have no routing; in two clusters the anchors move them together or M1.b apart.
    cell, weights, placement, frame = multiplexer
    pair = next(refs for refs in frame.rigid if len(refs) > 1)
    select = next(ref for ref in range(len(frame.nominal)) if ref % 2 == 0 and all(ref not in refs for refs in frame.rigid))
    y = geometry.tracks[4]
    x = frame.nominal[pair[0]]
    bar = Shape("m1", "A0", x - 16, x + 16, y - 16, y + 16, (), "bar", pair[0], pair[0])
    ref = pair[0] if second_cluster == "pair" else select
    # the second shape follows its own cluster's anchor, 3 grid units right of the bar
    offset = x + 19 - frame.nominal[ref]
    pad = Shape("m1", second_net, frame.nominal[ref] + offset, frame.nominal[ref] + offset + 58, y - 21, y + 21, (), "via_pad", ref, ref)
    assert spacing(geometry, bar, pad) == geometry.m1_space
    fixed = dataclasses.replace(frame, nets=set(), wiring=[bar, pad], mirrors=[], pieces=[])
    routed = Router(cell, placement, template, None, "plain", weights, fixed).solve(ROUTE_LIMIT)[0]
    if gap is None:
        assert routed is None
        return
    drawn = {shape.role: shape for shape in routed.shapes if shape.role in ("bar", "via_pad")}
    found = max(drawn["via_pad"].x_lo - drawn["bar"].x_hi, drawn["bar"].x_lo - drawn["via_pad"].x_hi)
    if gap == "apart":
        assert not 0 < found < geometry.m1_space
    else:
        assert found == gap


@pytest.mark.seconds(15)
def test_a_pair_and_its_select_inverter_route_on_clusters(template, geometry):
    cell, weights, (placement, routed, _, _), _ = on_clusters("tg_mux_clustered", template, geometry)
    check_spacing(routed, template)
    check_area(routed, cell, template)
    check_cost(routed, cell, weights, geometry)


@pytest.mark.seconds(10)
def test_a_join_along_a_pieces_trunk_counts_that_trunk_out_of_the_metal1_area(clustered, template, geometry):
    # A cell trunk that joins a piece on the piece's own track may lie along the piece's trunk, so
    # such a join takes that trunk's Metal1 back off the net's area; a drop adds its own run.
    cell, weights, placement, _, _, kept = clustered
    clusters = clusters_of(cell)
    joins = joined(cell, clusters, kept, geometry)
    blocks = blocks_of(clusters, kept, joins)
    frame = arranger(cell, clusters, kept, blocks, joins, geometry)(placement)
    piece = next(piece for piece in frame.pieces if piece.net == "x_n")
    router = Router(cell, placement, template, None, "plain", weights, frame)
    options = router.place_options(piece)
    for index, (track, x, _) in enumerate(piece.ends):
        low, high = sorted((x, piece.ends[index ^ 1][1]))
        along = (high - low + geometry.wire) * geometry.wire
        at = [option for option in options if option.x == x and option.track == track]
        assert at and all(option.area == -along for option in at)
        drops = [option for option in options if option.x == x and option.track != track]
        assert all(option.area == abs(geometry.tracks[option.track] - geometry.tracks[track]) * geometry.wire for option in drops)


# nets that another cluster holds together

def test_nets_that_one_other_cluster_holds_together_are_grouped():
    cell = load_cell("tg_mux_clustered", CASES)
    clusters = clusters_of(cell)
    assert together(cell, clusters, "pair") == [["S", "s_n"]]
    assert together(cell, clusters, "select") == [["S", "s_n"]]
    cell = load_cell("ao21_clustered", CASES)
    assert together(cell, clusters_of(cell), "aoi") == []


def test_the_groups_of_a_shared_type_are_named_as_in_its_first_cluster():
    # The two buffers share a type, and the second one's A and Y are B and Z; a cluster holding
    # B and Z together with the second buffer groups the type's A and Y.
    cell = load_cell("two_buf", CASES)
    clusters = clusters_of(cell)
    assert together(cell, clusters, "a_buffer") == []
    extra = Cluster("both", [], "both", {}, frozenset())
    cell.devices = cell.devices + [dataclasses.replace(cell.devices[0], name="MX0", drain="Z", gate="B", source="VSS")]
    extra.devices = ["MX0"]
    assert together(cell, clusters + [extra], "a_buffer") == [["A", "Y"]]


def selects_out(solved, geometry):
    routed = solved["routed"]
    first, last = outer_strips(routed, geometry)
    return {net: {side for _, left, right in routed.trunks[net] for side, reached in (("left", left <= first), ("right", right >= last))
                  if reached} for net in ("S", "s_n")}


@pytest.mark.seconds(25)
def test_a_pairs_selects_run_out_on_the_side_of_the_cluster_that_holds_both(template, geometry):
    # With the group of the select inverter, both selects reach one outer strip; without it, the
    # pair's cheapest solve takes them to opposite strips, and the cell does not route (S11).
    cell = load_cell("tg_mux_clustered", CASES)
    weights = objective_weights(cell, "area", geometry.unit)
    pair = next(cluster for cluster in clusters_of(cell) if cluster.name == "pair")
    grouped = selects_out(solve_kind(cell, pair, "area", weights, [["S", "s_n"]]), geometry)
    assert grouped["S"] & grouped["s_n"]
    alone = selects_out(solve_kind(cell, pair, "area", weights), geometry)
    assert not alone["S"] & alone["s_n"]


@pytest.fixture(scope="module")
def multiplexer_types(template, geometry):
    """The types of the multiplexer's two clusters, solved with the select group."""
    cell = load_cell("tg_mux_clustered", CASES)
    weights = objective_weights(cell, "area", geometry.unit)
    clusters = clusters_of(cell)
    return cell, weights, clusters, solve_kinds(cell, clusters, "area", weights)


def test_a_pair_faces_its_select_inverter_on_the_side_where_its_selects_run_out(multiplexer_types, geometry):
    cell, _, clusters, solved = multiplexer_types
    joins = joined(cell, clusters, solved, geometry)
    faces = faces_of(cell, clusters, solved, joins, geometry)
    side = next(iter(selects_out(solved["pair"], geometry)["S"] & selects_out(solved["pair"], geometry)["s_n"]))
    assert faces == {"pair": (("select", side),), "select": ()}


@pytest.mark.seconds(10)
@pytest.mark.parametrize("side", ["left", "right"])
def test_a_placement_keeps_a_faced_cluster_on_its_side(multiplexer_types, geometry, side):
    # Each placement, of the first ten, has the select inverter left of the pair where the pair is
    # read as solved and faces left, and right of it where the pair is turned; the other way
    # round for a right face. Without the face, some placement breaks that, and more are listed.
    cell, weights, clusters, solved = multiplexer_types
    joins = joined(cell, clusters, solved, geometry)
    terms = placement_terms(cell, geometry, weights)

    def relations(faces):
        blocks = blocks_of(clusters, solved, joins, faces)
        held = sorted(name for block in blocks for name in block.held)
        whole = dataclasses.replace(cell, source={**cell.source, "held": held})
        found, excluded = [], []
        for _ in range(10):
            placement = place(whole, excluded, terms=terms, objective="area", blocks=blocks)
            if placement is None:
                break
            excluded.extend(exclusions(whole, placement))
            start, turned = orientation(whole, blocks[0], placement)
            found.append((placement.columns["MN0"] < start) == ((side == "left") != turned))
        return found

    faced = relations({"pair": (("select", side),)})
    assert faced and all(faced)
    free = relations({})
    assert len(free) > len(faced) and not all(free)


@pytest.mark.seconds(25)
@pytest.mark.parametrize("net, side, expected", [
    ("A2", "right", "none"), ("A2", "left", "routes"), ("B1", "left", "none"), ("B1", "right", "routes"),
    ("A1", "left", "routes")])
def test_a_trunk_run_out_past_its_places_keeps_clear_of_the_shapes_there(clustered, template, geometry, net, side, expected):
    # The and-or stage's solve with one input's trunk sent to a given outer strip, which may lie
    # beyond the span of the input's own places. Where a solution exists it passes the spacing
    # check; A2 to the right and B1 to the left have none. Before the trunks' conflicts reached
    # the outer strips, those two were solved with A2's trunk on x_n's bar and B1's trunk on A2's
    # gate contact, and the spacing check refused them.
    cell, weights, _, _, _, kept = clustered
    cluster = next(cluster for cluster in clusters_of(cell) if cluster.name == "aoi")
    part = subcell(cell, cluster.name, cluster.devices)
    solved = kept["aoi"]
    outward = set(cluster.nets.values()) - cluster.internal - {cell.power, cell.ground}
    router = Router(part, solved["placement"], template, solved["routed"].sites, "spread", weights, Frame(outward=outward))
    router.build()
    segments = [segment for segment in router.segments if segment.net == net]
    reach = []
    for segment in segments:
        literal = router.model.NewBoolVar("")
        router.model.AddImplication(literal, segment.active)
        if side == "left":
            router.model.Add(segment.left <= router.anchor[0] - geometry.half_pitch).OnlyEnforceIf(literal)
        else:
            router.model.Add(segment.right >= router.anchor[-1] + geometry.half_pitch).OnlyEnforceIf(literal)
        reach.append(literal)
    router.model.AddBoolOr(reach)
    solver, status = run_solver(router.model, ROUTE_LIMIT, "sent out")
    assert status == (cp_model.INFEASIBLE if expected == "none" else cp_model.OPTIMAL)
    if status == cp_model.OPTIMAL:
        routed = router.extract(solver.Value, solver.BooleanValue, solver.Value(router.objective), solver.Value(router.energy),
                                solver.deterministic_time, {})
        check_spacing(routed, template)
