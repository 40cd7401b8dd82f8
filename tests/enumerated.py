"""Checks of the enumerator's run in make test, which runs beside pytest: make test runs this file
once both have ended, and it reads the records that `python3 -m sedge enumerate --record` wrote
into build/enumerate. pytest does not collect it with the other tests, since the records are
written while they run."""
import json

import pytest

from sedge.build import BUILD
from sedge.enumerate import model_line

RECORDS = BUILD / "enumerate"


def record(name):
    path = RECORDS / f"{name}.json"
    if not path.is_file():
        pytest.fail(f"no enumerator record {path}: make test writes it")
    return json.loads(path.read_text())


def test_inverter_confirmed():
    # One class in one column, both devices unshared: a single routing model, with MP0 in both
    # orders and MN0 in its listed one (the column is its own mirror image), searched by the
    # branch over choices. Listed flip by flip it was two models of 2,843 and 841 nodes.
    found = record("sedge_inv_1")
    assert found["result"] == "CONFIRMED" and found["stage"] == "plain"
    assert found["placements"] == 1 and [item["method"] for item in found["models"]] == ["branch"]
    assert all(0 < item["nodes"] <= 5000 for item in found["models"])


def test_tie_cell_routes_every_placement_of_its_level():
    # the tie cell's four placements of least cost are one level, and all four route
    found = record("sedge_tie_1")
    assert found["result"] == "CONFIRMED" and found["objective"] == found["build_objective"]
    assert found["placements"] == 4 and [item["routed"] for item in found["models"]] == [True] * 4
    assert len({json.dumps(item["placement"]) for item in found["models"]}) == 4
    assert all(" 4 plain   branch " in model_line(item) and "cost" in model_line(item) for item in found["models"])
    assert found["total"].startswith("  total: 4 routing models of 4 placements; 4 by the branch over choices")


def test_xor_confirmed():
    # Its first placement of least energy estimate, at 7 and 8 sites: the Metal1-and-poly models
    # of both widths proved infeasible before either Metal2 model, and the 8-site Metal2 model
    # proved to hold nothing cheaper than the build's optimum, each by HiGHS (every model of the
    # XOR has more than 500 variables).
    found = record("sedge_xor2_1")
    assert found["result"] == "CONFIRMED"
    assert [(item["sites"], item["stage"], item["method"], item["routed"]) for item in found["models"]] == [
        (7, "plain", "HiGHS", False), (7, "spread", "HiGHS", False), (8, "plain", "HiGHS", False),
        (8, "spread", "HiGHS", False), (7, "metal2", "HiGHS", False), (8, "metal2", "HiGHS", True)]
