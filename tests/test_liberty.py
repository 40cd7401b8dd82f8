import json
import shutil
import subprocess

import pytest

from sedge import ROOT
from sedge.cdl import load_cell
from sedge.liberty import LibertyError, function, library, lookup, parse, read
from sedge.spice import Corner
from sedge.verilog import delays, model
from sedge.verilog import write as write_models

TYPICAL = Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
SLEWS = [0.0186, 0.0966, 2.5074]
LOADS = [0.001, 0.0234, 0.3]


def grid(base):
    return [[round(base + 0.1 * row + 0.01 * column, 4) for column in range(len(LOADS))] for row in range(len(SLEWS))]


def xor_data():
    """Made-up figures of sedge_xor2_1 with one arc for each side state, as the characteriser gives them."""
    found = []
    for number, (pin, side, sense) in enumerate([("A", "B", "positive_unate"), ("A", "B", "negative_unate"),
                                                 ("B", "A", "positive_unate"), ("B", "A", "negative_unate")]):
        level = number % 2
        found.append({"input": pin, "output": "X", "sense": sense, "when": {side: level},
                      "index_1": SLEWS, "index_2": LOADS,
                      "cell_rise": grid(1.0 + number), "rise_transition": grid(2.0), "cell_fall": grid(1.5 + number),
                      "fall_transition": grid(4.0), "rise_power": grid(0.5), "fall_power": grid(0.25)})
    vectors = [{"A": a, "B": b} for a in (0, 1) for b in (0, 1)]
    return inverter_data(cell="sedge_xor2_1", arcs=found,
                         leakage=[{"when": vector, "power_pw": 100.0, "supply_pw": 100.0} for vector in vectors],
                         pins={"A": {"rise_capacitance": 0.006, "fall_capacitance": 0.0058},
                               "B": {"rise_capacitance": 0.0054, "fall_capacitance": 0.0053}})


def inverter_data(**changes):
    arc = {"input": "A", "output": "Y", "sense": "negative_unate", "index_1": SLEWS, "index_2": LOADS,
           "cell_rise": grid(1.0), "rise_transition": grid(2.0), "cell_fall": grid(3.0),
           "fall_transition": grid(4.0), "rise_power": grid(0.5), "fall_power": grid(0.25)}
    data = {"cell": "sedge_inv_1", "corner": TYPICAL.name, "vdd": 1.2, "temp": 25.0, "max_capacitance": 0.3,
            "max_transition": 2.5074, "arcs": [arc], "transients": 0,
            "leakage": [{"when": {"A": 0}, "power_pw": 40.0, "supply_pw": 40.0},
                        {"when": {"A": 1}, "power_pw": 80.0, "supply_pw": 50.0}],
            "pins": {"A": {"rise_capacitance": 0.003, "fall_capacitance": 0.0028}}}
    data.update(changes)
    return data


@pytest.fixture
def folder(tmp_path):
    """A build folder holding the committed LEF and made-up characterisation of the inverter."""
    shutil.copytree(ROOT / "lef", tmp_path / "lef")
    # sedge_xor2_1 has no layout yet, so its area is made up too
    (tmp_path / "lef" / "sedge_xor2_1.lef").write_text("MACRO sedge_xor2_1\n  SIZE 5.760 BY 3.360 ;\nEND sedge_xor2_1\n")
    return tmp_path


def store(folder, data):
    path = folder / "char" / data["cell"] / f"{data['corner']}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data))


# functions

@pytest.mark.parametrize("stated, expected", [
    ("!A", "!A"),
    ("A", "A"),
    ("A ^ B", "A^B"),
    ("!(A & B)", "!(A&B)"),
    ("S ? A1 : A0", "(S&A1)|(!S&A0)"),
    ("1", "1"),
])
def test_function(stated, expected):
    assert function(stated) == expected


# writing

def test_inverter_written_and_read_back(folder):
    store(folder, inverter_data())
    text = library(["sedge_inv_1"], TYPICAL, build=folder)
    top = parse(text)
    cell = top.one("cell", "sedge_inv_1")
    assert float(cell.attributes["area"]) == pytest.approx(4.8384)
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(60.0)
    pin = cell.one("pin", "Y")
    assert pin.attributes["function"] == "!A"
    timing = pin.one("timing")
    assert timing.attributes["timing_sense"] == "negative_unate"
    assert lookup(timing.one("cell_rise"), 0.0966, 0.0234, "rise") == pytest.approx(1.11)
    assert lookup(timing.one("cell_fall"), 2.5074, 0.3, "fall") == pytest.approx(3.22)
    power = pin.one("internal_power")
    assert lookup(power.one("fall_power"), 0.0186, 0.001, "power") == pytest.approx(0.25)
    assert float(cell.one("pin", "A").attributes["capacitance"]) == pytest.approx(0.003)


def test_xor_groups_carry_their_side_state(folder):
    store(folder, xor_data())
    cell = parse(library(["sedge_xor2_1"], TYPICAL, build=folder)).one("cell", "sedge_xor2_1")
    pin = cell.one("pin", "X")
    assert pin.attributes["function"] == "A^B"
    assert [(group.attributes["related_pin"], group.attributes["when"], group.attributes["sdf_cond"],
             group.attributes["timing_sense"]) for group in pin.named("timing")] == [
        ("A", "!B", "B == 1'b0", "positive_unate"), ("A", "B", "B == 1'b1", "negative_unate"),
        ("B", "!A", "A == 1'b0", "positive_unate"), ("B", "A", "A == 1'b1", "negative_unate")]
    assert [group.attributes["when"] for group in pin.named("internal_power")] == ["!B", "B", "!A", "A"]
    assert [group.attributes["when"] for group in cell.named("leakage_power")] == ["!A&!B", "!A&B", "A&!B", "A&B"]
    assert float(cell.one("pin", "B").attributes["capacitance"]) == pytest.approx(0.0054)


@pytest.mark.parametrize("state", [{"A": 1}, {"B": 1, "C": 0}, {"B": 2}])
def test_when_that_is_no_state_of_the_other_inputs_fails(folder, state):
    data = xor_data()
    data["arcs"][0]["when"] = state
    store(folder, data)
    with pytest.raises(LibertyError, match="not one state"):
        library(["sedge_xor2_1"], TYPICAL, build=folder)


def test_stated_max_capacitance_past_the_simulated_loads_fails(folder):
    loads = LOADS[:-1] + [0.299]
    data = inverter_data()
    data["arcs"][0]["index_2"] = loads
    store(folder, data)
    with pytest.raises(LibertyError, match="simulated up to"):
        library(["sedge_inv_1"], TYPICAL, build=folder)


def test_max_transition_past_the_simulated_slews_fails(folder):
    store(folder, inverter_data(max_transition=2.5075))
    with pytest.raises(LibertyError, match="simulated up to"):
        library(["sedge_inv_1"], TYPICAL, build=folder)


@pytest.mark.parametrize("index", ["index_1", "index_2"])
def test_index_out_of_order_fails(folder, index):
    # the first two points swapped, the last one still the largest
    data = inverter_data()
    arc = data["arcs"][0]
    first, second, *rest = arc[index]
    arc[index] = [second, first, *rest]
    store(folder, data)
    with pytest.raises(LibertyError, match="not in order"):
        library(["sedge_inv_1"], TYPICAL, build=folder)


def test_the_last_simulated_point_is_written(folder):
    store(folder, inverter_data(max_capacitance=0.3, max_transition=2.5074))
    assert "max_capacitance : 0.3;" in library(["sedge_inv_1"], TYPICAL, build=folder)


def test_table_that_does_not_fit_its_index_fails(folder):
    data = inverter_data()
    data["arcs"][0]["cell_rise"] = grid(1.0)[:-1]
    store(folder, data)
    with pytest.raises(LibertyError, match="does not fit"):
        library(["sedge_inv_1"], TYPICAL, build=folder)


def test_missing_characterisation_fails(folder):
    with pytest.raises(LibertyError, match="not characterised"):
        library(["sedge_inv_1"], TYPICAL, build=folder)


def test_garbled_characterisation_fails(folder):
    path = folder / "char" / "sedge_inv_1" / f"{TYPICAL.name}.json"
    path.parent.mkdir(parents=True)
    path.write_text('{"cell": "sedge_inv_1", ')
    with pytest.raises(LibertyError):
        library(["sedge_inv_1"], TYPICAL, build=folder)


def test_characterisation_of_another_corner_fails(folder):
    store(folder, inverter_data(vdd=1.08))
    with pytest.raises(LibertyError, match="voltage or temperature"):
        library(["sedge_inv_1"], TYPICAL, build=folder)


def test_missing_figure_fails(folder):
    data = inverter_data()
    del data["arcs"][0]["fall_power"]
    store(folder, data)
    with pytest.raises(LibertyError, match="lacks"):
        library(["sedge_inv_1"], TYPICAL, build=folder)


def test_value_that_is_not_a_number_fails(folder):
    data = inverter_data()
    data["arcs"][0]["cell_rise"][1][1] = float("nan")
    store(folder, data)
    with pytest.raises(LibertyError, match="finite"):
        library(["sedge_inv_1"], TYPICAL, build=folder)


def test_missing_lef_fails(folder):
    store(folder, inverter_data())
    (folder / "lef" / "sedge_inv_1.lef").unlink()
    with pytest.raises(LibertyError, match="no LEF"):
        library(["sedge_inv_1"], TYPICAL, build=folder)


def test_fill_and_tap_need_no_characterisation(folder):
    top = parse(library(["sedge_fill_1", "sedge_tap_1"], TYPICAL, build=folder))
    fill = top.one("cell", "sedge_fill_1")
    assert fill.attributes["dont_use"] == "true"
    assert not fill.named("pin")


# reading

@pytest.mark.parametrize("text", [
    "library (x) { cell (a) { area : 1; }",
    "library (x) { area : 1 }",
    "library (x) { } library (y) { }",
    'library (x) { comment : "open; }',
    "cell (a) { }",
])
def test_garbled_liberty_fails(text):
    with pytest.raises(LibertyError):
        parse(text)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(LibertyError, match="no Liberty"):
        read(tmp_path / "none.lib")


def test_point_between_table_points_is_refused(folder):
    store(folder, inverter_data())
    timing = parse(library(["sedge_inv_1"], TYPICAL, build=folder)).one("cell", "sedge_inv_1").one("pin", "Y").one("timing")
    with pytest.raises(LibertyError, match="not a point"):
        lookup(timing.one("cell_rise"), 0.0966, 0.03, "rise")


# verilog models

def test_specify_delays_come_from_the_stated_point(folder):
    store(folder, inverter_data())
    typical = parse(library(["sedge_inv_1"], TYPICAL, build=folder))
    # 0.0966 ns is row 1, and 7.8 % of 0.3 pF is 0.0234 pF, column 1
    assert delays(typical, load_cell("sedge_inv_1")) == {("A", "Y", None): (pytest.approx(1.11), pytest.approx(3.11))}


def test_specify_point_missing_from_the_table_fails(folder):
    data = inverter_data()
    data["arcs"][0]["index_2"] = [0.001, 0.0235, 0.3]
    store(folder, data)
    typical = parse(library(["sedge_inv_1"], TYPICAL, build=folder))
    with pytest.raises(LibertyError, match="not a point"):
        delays(typical, load_cell("sedge_inv_1"))


def test_models_simulate_their_function(folder, tmp_path):
    store(folder, inverter_data())
    store(folder, inverter_data(cell="sedge_tie_1", arcs=[], pins={}, max_capacitance=0.0,
                                leakage=[{"when": {}, "power_pw": 50.0, "supply_pw": 50.0}]))
    names = ["sedge_inv_1", "sedge_tie_1", "sedge_fill_1"]
    (folder / "lib").mkdir()
    (folder / "lib" / f"sedge_{TYPICAL.name}.lib").write_text(library(names, TYPICAL, build=folder))
    paths = write_models(names, TYPICAL, build=folder)
    bench = tmp_path / "bench.v"
    bench.write_text("""\
`timescale 1ns/1ps
module bench;
  reg a;
  wire y, hi, lo;
  sedge_inv_1 inverter (.Y(y), .A(a));
  sedge_tie_1 tie (.HI(hi), .LO(lo));
  sedge_fill_1 fill ();
  initial begin
    a = 0;
    #5 if (y !== 1'b1 || hi !== 1'b1 || lo !== 1'b0) $display("FAIL low");
    a = 1;
    #2 if (y !== 1'b1) $display("FAIL early");
    #3 if (y !== 1'b0) $display("FAIL high");
    $display("DONE");
    $finish;
  end
endmodule
""")
    binary = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-gspecify", "-o", str(binary), str(bench), *map(str, paths)], check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    # the made-up fall delay is 3.11 ns, so y is still high 2 ns after a rises
    assert "DONE" in result.stdout and "FAIL" not in result.stdout


def test_xor_specify_paths_are_conditional(folder):
    store(folder, xor_data())
    typical = parse(library(["sedge_xor2_1"], TYPICAL, build=folder))
    timing = delays(typical, load_cell("sedge_xor2_1"))
    assert timing == {("A", "X", "B == 1'b0"): (pytest.approx(1.11), pytest.approx(1.61)),
                      ("A", "X", "B == 1'b1"): (pytest.approx(2.11), pytest.approx(2.61)),
                      ("B", "X", "A == 1'b0"): (pytest.approx(3.11), pytest.approx(3.61)),
                      ("B", "X", "A == 1'b1"): (pytest.approx(4.11), pytest.approx(4.61))}
    text = model(load_cell("sedge_xor2_1"), timing, "lib/sedge_typ_1p20V_25C.lib")
    assert "assign X = A ^ B;" in text
    assert "    if (B == 1'b1) (A => X) = (2.110, 2.610);\n" in text


def test_when_without_sdf_cond_fails(folder):
    store(folder, xor_data())
    text = library(["sedge_xor2_1"], TYPICAL, build=folder).replace("sdf_cond : \"B == 1'b1\";", "")
    with pytest.raises(LibertyError, match="not given together"):
        delays(parse(text), load_cell("sedge_xor2_1"))


def test_model_text():
    text = model(load_cell("sedge_inv_1"), {("A", "Y", None): (0.1154, 0.1031)}, "lib/sedge_typ_1p20V_25C.lib")
    assert "module sedge_inv_1 (Y, A);" in text
    assert "assign Y = ~A;" in text
    assert "(A => Y) = (0.115, 0.103);" in text
