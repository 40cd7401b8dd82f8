import importlib.util
import subprocess
import sys

import pytest

from sedge import ROOT
from sedge.liberty import parse

spec = importlib.util.spec_from_file_location("mux2_select", ROOT / "benches/mux2_select.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

LIBERTY = ROOT / "lib/sedge_typ_1p20V_25C.lib"


def log_of(delays):
    return "\n".join(f"{point.name} = {value * 1e-12:.6e} targ= 1e-09 trig= 2e-10" for point, value in delays.items())


def flat(value=100.0):
    return {point: value for point in bench.points()}


def test_committed_deck_is_generated():
    assert bench.DECK.read_text() == bench.deck()


def test_deck_measures_every_point_once():
    text = bench.deck()
    for point in bench.points():
        assert text.count(f".meas tran {point.name} ") == 1
    assert len(bench.points()) == 48


@pytest.mark.parametrize("state, edge, output", [("01", "rise", "rise"), ("01", "fall", "fall"),
                                                 ("10", "rise", "fall"), ("10", "fall", "rise")])
def test_output_edge_follows_the_selected_level(state, edge, output):
    assert bench.Point("inv", state, 0, 0, edge).output == output


def test_measured_reads_every_point():
    delays = {point: 50.0 + number for number, point in enumerate(bench.points())}
    found = bench.measured("header line\n" + log_of(delays))
    assert found == pytest.approx(delays)


def test_measured_refuses_a_missing_point():
    delays = flat()
    delays.pop(bench.points()[7])
    with pytest.raises(bench.BenchError, match="no delay for"):
        bench.measured(log_of(delays))


def test_measured_refuses_a_failed_measure():
    text = log_of(flat()).replace(f"{bench.points()[3].name} = 1.000000e-10", f"{bench.points()[3].name} = failed")
    with pytest.raises(bench.BenchError, match="did not resolve"):
        bench.measured(text)


def test_measured_refuses_a_point_printed_twice():
    text = log_of(flat())
    with pytest.raises(bench.BenchError, match="twice"):
        bench.measured(text + "\n" + text.splitlines()[0])


@pytest.mark.parametrize("simulated, table, over", [(100.0, 95.1, False), (100.0, 94.9, True),
                                                    (100.0, 104.9, False), (100.0, 105.1, True),
                                                    (20.0, 18.1, False), (20.0, 17.9, True),
                                                    (20.0, 21.9, False), (20.0, 22.1, True)])
def test_tolerance_is_five_percent_or_two_ps(simulated, table, over):
    delays, tables = flat(simulated), flat(simulated)
    tables[bench.points()[0]] = table
    _, worst = bench.compare(delays, tables)
    assert (worst["stiff"]["over_tolerance"] > 1) == over


@pytest.mark.parametrize("order", [(90.0, 80.0), (80.0, 90.0)])
def test_worst_is_taken_in_either_order(order):
    delays, tables = flat(), flat()
    inverter = [point for point in bench.points() if point.holder == "inv"]
    tables[inverter[1]], tables[inverter[6]] = order
    _, worst = bench.compare(delays, tables)
    assert worst["inv"]["over_tolerance"] == pytest.approx(20 / 5)
    assert worst["inv"]["fast_pct"] == pytest.approx(25.0)
    assert worst["stiff"]["over_tolerance"] == 0 and worst["xor"]["over_tolerance"] == 0


def test_a_slow_table_is_not_counted_fast():
    delays, tables = flat(), flat()
    tables[bench.points()[0]] = 120.0
    _, worst = bench.compare(delays, tables)
    assert worst["stiff"]["over_tolerance"] == pytest.approx(4.0)
    assert worst["stiff"]["fast_pct"] == pytest.approx(0.0)


def test_compare_refuses_a_delay_that_is_not_positive():
    delays = flat()
    delays[bench.points()[2]] = -3.0
    with pytest.raises(bench.BenchError, match="delay of"):
        bench.compare(delays, flat())


def test_table_delay_reads_the_arc_of_the_state_and_edge():
    cell = bench.read(LIBERTY).one("cell", bench.CELL)
    rising = bench.table_delay(cell, bench.Point("stiff", "01", 1, 1, "rise"))
    falling = bench.table_delay(cell, bench.Point("stiff", "10", 1, 1, "rise"))
    timings = {group.attributes["when"].strip('"'): group for group in cell.one("pin", "X").named("timing")
               if group.attributes["related_pin"].strip('"') == "S"}
    assert rising == pytest.approx(bench.lookup(timings["!A0&A1"].one("cell_rise"), 0.0966, 0.0234, "") * 1000)
    assert falling == pytest.approx(bench.lookup(timings["A0&!A1"].one("cell_fall"), 0.0966, 0.0234, "") * 1000)


def test_table_delay_refuses_a_missing_arc():
    text = LIBERTY.read_text().replace('when : "A0&!A1";', 'when : "A0&A1";')
    cell = parse(text).one("cell", bench.CELL)
    with pytest.raises(bench.BenchError, match="0 timing groups"):
        bench.table_delay(cell, bench.Point("xor", "10", 0, 0, "fall"))


def test_post_fails_without_a_log(tmp_path):
    with pytest.raises(bench.BenchError, match="no log"):
        bench.post(tmp_path, "typ_1p20V_25C")


def test_post_fails_without_the_corner_liberty(tmp_path):
    (tmp_path / "run.log").write_text(log_of(flat()))
    with pytest.raises(bench.BenchError, match="no Liberty file"):
        bench.post(tmp_path, "nocorner")


def test_post_fails_on_a_garbled_liberty(tmp_path):
    (tmp_path / "run.log").write_text(log_of(flat()))
    (tmp_path / "lib").mkdir()
    (tmp_path / "lib/sedge_typ_1p20V_25C.lib").write_text("library (sedge) { cell (sedge_mux2_1) { area : ; ")
    with pytest.raises(bench.BenchError):
        bench.post(tmp_path, "typ_1p20V_25C", root=tmp_path)


def test_script_exits_non_zero_without_its_environment(tmp_path):
    environment = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)}
    result = subprocess.run([sys.executable, str(ROOT / "benches/mux2_select.py"), "post"], env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 1 and "SIGNOFF_CORNER is not set" in result.stderr


def test_script_prints_each_holder_figure(tmp_path):
    (tmp_path / "run.log").write_text(log_of(flat(150.0)))
    environment = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "typ_1p20V_25C"}
    result = subprocess.run([sys.executable, str(ROOT / "benches/mux2_select.py"), "post"], env=environment,
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == [f"{holder}_{figure}" for holder in bench.HOLDERS for figure in ("over_tolerance", "fast_pct")]
    assert (tmp_path / "mux2_select.csv").read_text().count("\n") == 49
