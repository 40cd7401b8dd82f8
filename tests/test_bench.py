import json

import pytest

from sedge import ROOT, bench
from sedge.build import load_solved, write_solved
from sedge.place import Placement, SolveError
from sedge.route import Routed, Shape

CASES = ROOT / "tests" / "cases" / "bench"


def report(name, wall=1.0, peak=300.0, objectives=("energy",)):
    """A solve report with the figures that the table reads, for the cell's own objective first."""
    figures = {"sites": 3, "stage": "plain", "placements_tried": 2, "route_solves": 3, "place_work": 0.25,
               "route_work": 1.5, "build_s": wall / 4, "solve_s": wall / 2, "wall_s": wall}
    return {"cell": name, "sites": 3, "objective": objectives[0], "peak_memory_mb": peak,
            "objectives": {objective: dict(figures) for objective in objectives}}


def body_rows(text):
    lines = text.splitlines()
    rules = [index for index, line in enumerate(lines) if set(line) == {"-"}]
    return [line.split() for line in lines[rules[0] + 1:rules[1]]], lines[rules[1] + 1].split()


def test_unknown_cell_fails():
    with pytest.raises(SystemExit, match="unknown cell sedge_nokit_1"):
        bench.main(["sedge_nokit_1"])


def test_failing_build_fails():
    # an inverter whose source states the wrong function, which the build refuses
    with pytest.raises(SystemExit, match="the build of wrong_function failed"):
        bench.main(["--cells", str(CASES), "wrong_function"])


def test_table_has_a_row_for_every_cell(capsys):
    bench.main(["sedge_inv_1", "sedge_tap_1"])
    rows, total = body_rows(capsys.readouterr().out)
    assert [row[0] for row in rows] == ["sedge_inv_1", "sedge_tap_1"]
    inverter = rows[0]
    assert inverter[1:4] == ["energy", "3", "plain"]
    # the process's peak, measured by the bench, holds at least the interpreter and its modules
    assert float(inverter[-1]) > 50 and float(inverter[-2]) > float(inverter[-3])
    assert total[0] == "total"


def test_process_figures_against_the_report(tmp_path):
    # the parent's measure of the build process against the figures that the build recorded of
    # itself: its peak memory, taken when the report was written, can only be lower, and the
    # synthesis is a part of the process's wall time, made of building and solving the models
    report, wall, peak = bench.build_one("sedge_inv_1", tmp_path / "inverter", compare=False)
    assert report["peak_memory_mb"] <= peak < 1.2 * report["peak_memory_mb"]
    figures = report["objectives"]["energy"]
    assert wall > figures["wall_s"] > 0
    assert 0.5 * figures["wall_s"] < figures["build_s"] + figures["solve_s"] <= figures["wall_s"] + 0.01


def test_reports_table_and_totals(tmp_path, capsys):
    (tmp_path / "one.json").write_text(json.dumps(report("one", wall=2.0, peak=300.0)))
    (tmp_path / "two.json").write_text(json.dumps(report("two", wall=6.0, peak=500.0, objectives=("area", "energy"))))
    (tmp_path / "three.json").write_text(json.dumps({"cell": "three", "sites": 1}))
    text = bench.table([(json.loads((tmp_path / f"{name}.json").read_text()), None, None)
                        for name in ("one", "two", "three")])
    rows, total = body_rows(text)
    # the cell's own objective first, then the other one
    assert [row[:2] for row in rows] == [["one", "energy"], ["two", "area"], ["two", "energy"], ["three", "-"]]
    # totals: placements 2 * 3, routing models 3 * 3, work 0.25 * 3 and 1.5 * 3, wall 2 + 6 + 6
    assert total[1:5] == ["6", "9", "0.7500", "4.5000"]
    assert total[-4:-2] == ["7.0", "14.0"] and total[-1] == "500"
    # no process was timed, so the column has no total
    assert total[-2] == "-"


@pytest.mark.parametrize("peaks, worst", [((300.0, 2100.0), "second"), ((2100.0, 300.0), "first")])
def test_memory_target_names_the_greatest(peaks, worst):
    entries = [(report("first", peak=peaks[0]), None, None), (report("second", peak=peaks[1]), None, None)]
    assert bench.targets(entries) == [f"target: every build under 2048 MB resident: 2100 MB ({worst}), missed"]


@pytest.mark.parametrize("peak, result", [(2047.9, "met"), (2048.0, "missed")])
def test_memory_target_at_its_limit(peak, result):
    assert bench.targets([(report("one", peak=peak), None, None)])[-1].endswith(result)


@pytest.mark.parametrize("wall, result", [(39.9, "met"), (40.0, "missed")])
def test_wall_target_at_its_limit(wall, result):
    line = bench.targets([(report("sedge_xor2_1", wall=wall), None, None)])[0]
    assert line == f"target: sedge_xor2_1 under 40 s of wall time: {wall:.1f} s, {result}"


def test_process_peak_overrides_the_report():
    assert bench.targets([(report("one", peak=100.0), 1.0, 3000.0)])[-1].endswith("3000 MB (one), missed")


def test_missing_report_fails(tmp_path):
    with pytest.raises(SystemExit, match="no solve report"):
        bench.main(["--reports", str(tmp_path), "sedge_inv_1"])


@pytest.mark.parametrize("text, message", [("{", "not JSON"), ('{"cell": "x"}', "names no cell and width"),
                                           (json.dumps({**report("x"), "peak_memory_mb": None} | {"objectives": {"energy": {"sites": 3}}}),
                                            "gives no stage")])
def test_garbled_report_fails(tmp_path, text, message):
    (tmp_path / "sedge_inv_1.json").write_text(text)
    with pytest.raises(SystemExit, match=message):
        bench.main(["--reports", str(tmp_path), "sedge_inv_1"])


def test_solved_cell_round_trip(tmp_path):
    placement = Placement({"MN0": 0, "MP0": 0}, {"MN0": False, "MP0": True}, 1, (5, 1, 1), 0.5, {"variables": 3}, 0.1)
    routed = Routed("sedge_inv_1", 0.005, 288, 3, [Shape("m1", "Y", 1, 2, 3, 4, (), "trunk", 0, 2)], {"Y": [(3, 10, 20)]},
                    {"Y": (15, 300)}, 123, 0.25, {"variables": 9}, 100, "plain")
    write_solved(tmp_path / "routed" / "sedge_inv_1.json", placement, routed)
    cell, read_placement, read_routed = load_solved("sedge_inv_1", tmp_path)
    assert cell.name == "sedge_inv_1" and read_placement == placement and read_routed == routed


def test_missing_solved_cell_fails_with_a_message(tmp_path):
    with pytest.raises(SolveError, match=r"sedge_inv_1: no solved cell .*sedge_inv_1.json; build it first"):
        load_solved("sedge_inv_1", tmp_path)


@pytest.mark.parametrize("text", ["{", '{"placement": {}}', '{"placement": {"columns": {}}, "routed": {}}'])
def test_garbled_solved_cell_fails(tmp_path, text):
    (tmp_path / "routed").mkdir()
    (tmp_path / "routed" / "sedge_inv_1.json").write_text(text)
    with pytest.raises(SolveError, match="does not hold a solved cell"):
        load_solved("sedge_inv_1", tmp_path)



def test_process_time_counted_once_for_two_objectives():
    rows, total = body_rows(bench.table([(report("one", objectives=("energy", "area")), 3.0, 200.0)]))
    assert [row[-2] for row in rows] == ["3.0", "-"] and total[-2] == "3.0"


@pytest.mark.parametrize("peaks", [(300.0, 500.0), (500.0, 300.0)])
def test_table_total_takes_the_greatest_peak(peaks):
    _, total = body_rows(bench.table([(report("one", peak=peaks[0]), None, None), (report("two", peak=peaks[1]), None, None)]))
    assert total[-1] == "500"
