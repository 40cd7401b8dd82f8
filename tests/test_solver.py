import os
import subprocess
import sys

import pytest

from sedge import ROOT
from sedge.build import exclusions
from sedge.cdl import load_cell
from sedge.place import PLACE_LIMIT, SolveError, mirrored, place
from sedge.route import ROUTE_LIMIT, Geometry, route

CASES = ROOT / "tests/cases/solver"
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


# the objective against the evaluator: tests/test_weights.py


# placement

@pytest.mark.parametrize("name, columns", [("sedge_inv_1", 1), ("sedge_tie_1", 2), ("sedge_buf_2", 3)])
def test_column_count(solved, name, columns):
    assert solved(name)[1].count == columns


def test_excluded_placement_is_not_repeated():
    cell = load_cell("sedge_buf_2")
    first = place(cell)
    second = place(cell, exclude=[first.key()])
    assert second is not None and second.key() != first.key()
    assert second.objective >= first.objective


def test_every_placement_excluded_gives_none():
    # two devices on columns 0 and 1 (0 0, 0 1 or 1 0), either way round: 12, less the 4 of the
    # PMOS in the first column and the NMOS, first in the schematic, in the last. Two devices
    # span at most two columns, so no empty column fits between them.
    cell = load_cell("sedge_inv_1")
    found = []
    while (placement := place(cell, exclude=found)) is not None:
        found.append(placement.key())
        assert len(found) <= 8
    assert len(set(found)) == 8
    assert all(dict((name, column) for name, column, _ in key)["MN0"] == 0 for key in found)


@pytest.mark.seconds(54)
def test_empty_columns_stand_between_used_ones():
    # Every placement of two inverters within their span of four columns, each taken with its
    # mirror image. A column empty in both rows is offered between two used ones (0 and 2), never
    # at an end and never beside a second empty column (0 and 3).
    cell = load_cell("two_inv", CASES)
    found, excluded = [], []
    while (placement := place(cell, exclude=excluded)) is not None:
        found.append(placement.key())
        excluded.extend(exclusions(cell, placement))
        assert len(found) <= 500
    used = [sorted({column for _, column, _ in key}) for key in found]
    assert len(found) == len(set(found))
    assert any(columns == [0, 2] for columns in used)
    assert any(columns == [0, 2, 3] for columns in used)
    assert all(columns == list(range(columns[-1] + 1)) or
               all(column + 1 in columns and column - 1 in columns
                   for column in range(columns[-1]) if column not in columns) for columns in used)
    assert [0, 3] not in used


def test_groups_stand_between_empty_columns():
    # The select inverter, transmission-gate pair and output inverters of tg_mux2 share no
    # diffusion. Its least count is 7 columns with or without empty ones; the placement holds
    # each gate pair in one column and leaves two columns between the groups empty, the select
    # inverter (first in the schematic) standing alone in the first column.
    cell = load_cell("tg_mux2", CASES)
    placement = place(cell)
    assert placement.count == 7
    by_column = {}
    for device in cell.devices:
        by_column.setdefault(placement.columns[device.name], []).append(device)
    assert sorted(by_column) == [0, 2, 3, 5, 6]
    assert {device.name for device in by_column[0]} == {"MN0", "MP0"}
    for devices in by_column.values():
        assert sorted(device.kind for device in devices) == ["n", "p"]


PLACEMENTS = """
import sys
from sedge import ROOT
from sedge.build import exclusions
from sedge.cdl import load_cell
from sedge.place import place
cell, excluded = load_cell("tg_mux2", ROOT / "tests/cases/solver"), []
for _ in range(8):
    placement = place(cell, excluded)
    print(placement.key())
    excluded.extend(exclusions(cell, placement))
"""


@pytest.mark.seconds(8)
def test_placements_tried_do_not_follow_string_hashing():
    # The placements that the build tries in turn, from two processes whose string hashing
    # differs. Equal-cost placements of tg_mux2 make the order of exclusions matter.
    runs = []
    for seed in ("0", "1"):
        result = subprocess.run([sys.executable, "-c", PLACEMENTS], cwd=ROOT, capture_output=True, text=True,
                                env={**os.environ, "PYTHONHASHSEED": seed})
        assert result.returncode == 0, result.stderr
        runs.append(result.stdout.splitlines())
    assert len(runs[0]) == 8 and runs[0] == runs[1]


def test_mirror_routes_like_its_placement(solved, template):
    cell, placement, routed = solved("sedge_buf_2")
    mirror = route(cell, mirrored(cell, placement), template, routed.sites)
    assert mirror is not None and mirror.objective == routed.objective
