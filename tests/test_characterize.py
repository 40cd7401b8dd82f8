import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from sedge import ROOT, characterize, liberty, verilog
from sedge.cdl import Cell, load_cell
from sedge.characterize import (CharacterisationError, Deck, arcs, bends, characterise, check_level, internal_energy,
                                need, slowest, window)
from sedge.spice import Corner, SpiceError, load_corners, models, read_extracted, run

CASES = Path(__file__).resolve().parent / "cases/characterize"
INVERTER = "sedge_inv_1"
MUX = "sedge_mux2_1"
XOR = "sedge_xor2_1"
TYPICAL = "typ_1p20V_25C"

# sg13g2_moslv_parm.lib, mos_tt, with pre_layout=0 as the extracted devices carry it.
# toxovo equals toxo, epsroxo is 3.9 and cfrw is the outer fringe of a 1 um wide gate.
EPSILON_OXIDE = 3.9 * 8.8541878e-12
CARDS = {
    "sg13_lv_nmos": {"toxo": 2.2404e-9, "lov": 2.9423e-8 - 9e-9, "cfrw": 2e-16,
                     "lap": 2.9423e-8, "dlq": -1.3721e-8 - 2e-8, "lvaro": 0.0, "lvarl": 0.0},
    "sg13_lv_pmos": {"toxo": 1.9704e-9, "lov": 2.5254e-8 - 8.85e-9, "cfrw": 1e-16,
                     "lap": 2.5254e-8, "dlq": -9.5922e-8 - 3e-8, "lvaro": 9.695e-8, "lvarl": -0.03438},
}
# the same cards with the schematic default pre_layout=1, which drops the shifts of lov and dlq
SCHEMATIC_CARDS = {
    "sg13_lv_nmos": {**CARDS["sg13_lv_nmos"], "lov": 2.9423e-8, "dlq": -1.3721e-8},
    "sg13_lv_pmos": {**CARDS["sg13_lv_pmos"], "lov": 2.5254e-8, "dlq": -9.5922e-8},
}


def pdk():
    # fail rather than skip, so a machine without the kit cannot pass
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"])


def tool(name):
    binary = shutil.which(name)
    if binary is None:
        pytest.fail(f"{name} is not on PATH")
    return binary


def typical():
    return load_corners(names=[TYPICAL])[0]


@pytest.fixture(scope="session")
def characterised(extracted):
    return characterise([INVERTER], [typical()], build=extracted)[0]


def point(arc, table, slew, load):
    return arc[table][arc["index_1"].index(slew)][arc["index_2"].index(load)]


@pytest.mark.seconds(14)
def test_written_file_holds_the_figures(characterised, extracted):
    written = json.loads((extracted / "char" / INVERTER / f"{TYPICAL}.json").read_text())
    assert written == characterised
    assert written["corner"] == TYPICAL and written["vdd"] == 1.2


# timing against a plain deck

def plain_deck(folder, title, netlist, instance, sources, output, load):
    """The output level before input A rises at 0.1 ns, and the delays and slews in ns as A rises and
    falls again at 2 ns."""
    root = pdk()
    (folder / ".spiceinit").write_text(f"osdi '{root}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi'\n")
    (folder / "deck.sp").write_text(f"""* {title}
.lib '{root}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib' mos_tt
.include '{netlist}'
.temp 25
Vdd VDD 0 1.2
Vss VSS 0 0
{sources}
Cload {output} 0 {load}p
{instance}
.tran 1p 4n 0 1p
.meas tran start find v({output}) at=0.1n
.meas tran first_delay trig v(A) val=0.6 rise=1 targ v({output}) val=0.6 cross=1
.meas tran first_slew trig v({output}) val=0.24 cross=1 targ v({output}) val=0.96 cross=1
.meas tran second_delay trig v(A) val=0.6 fall=1 targ v({output}) val=0.6 cross=2
.meas tran second_slew trig v({output}) val=0.24 cross=2 targ v({output}) val=0.96 cross=2
.end
""")
    result = subprocess.run([tool("ngspice"), "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1", HOME=str(folder)))
    printed = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", result.stdout, re.MULTILINE)}
    names = ("first_delay", "first_slew", "second_delay", "second_slew")
    if result.returncode != 0 or not all(name in printed for name in ("start", *names)):
        pytest.fail(f"plain deck did not measure:\n{result.stdout}{result.stderr}")
    # a falling output crosses 80 % before 20 %, so its slew prints negative
    return {"start": printed["start"], **{name: abs(printed[name]) * 1e9 for name in names}}


def ramp(slew):
    # the 20 to 80 % time is the slew, so the whole ramp takes slew / 0.6
    whole = slew / 0.6
    return f"PWL(0 0 0.1n 0 {0.1 + whole:.6f}n 1.2 2n 1.2 {2 + whole:.6f}n 0)"


def test_delay_and_slew_match_a_plain_deck(characterised, extracted, tmp_path):
    slew, load = 0.0966, 0.0234
    measured = plain_deck(tmp_path, f"{INVERTER} delay and slew at one table point",
                          extracted / "extracted" / f"{INVERTER}.spice", f"X1 Y A VDD VSS {INVERTER}",
                          f"Va A 0 {ramp(slew)}", "Y", load)
    assert measured["start"] == pytest.approx(1.2, abs=0.01)
    found = {"fall_delay": measured["first_delay"], "fall_slew": measured["first_slew"],
             "rise_delay": measured["second_delay"], "rise_slew": measured["second_slew"]}

    arc = characterised["arcs"][0]
    assert point(arc, "cell_fall", slew, load) == pytest.approx(found["fall_delay"], rel=0.01)
    assert point(arc, "fall_transition", slew, load) == pytest.approx(found["fall_slew"], rel=0.01)
    assert point(arc, "cell_rise", slew, load) == pytest.approx(found["rise_delay"], rel=0.01)
    assert point(arc, "rise_transition", slew, load) == pytest.approx(found["rise_slew"], rel=0.01)


# pin capacitance against a hand calculation

def gate_capacitance(cell, pin, cards=CARDS):
    """Gate charge per volt of the devices on one pin, in pF.

    Each gate gets its channel at the oxide capacitance over the capacitive channel length of the
    model, and overlap plus outer fringe on both sides. Bias dependence and the Miller gain on the
    drain side are left out. The cards shorten the capacitive length to L + lvaro (1 + lvarl 1um / L)
    - 2 lap + dlq, about 37 nm (nmos) and 25 nm (pmos) at l = 0.13 um, so the drawn area would
    overstate the pin by about two."""
    total = 0.0
    for device in cell.devices:
        if device.gate != pin:
            continue
        card = cards[device.model]
        width, length = device.width * 1e-6, device.length * 1e-6
        total += channel(card, width, length) + 2 * overlap(card) * width
    return total * 1e12


def channel(card, width, length):
    """Oxide capacitance over the capacitive channel of one device, in F from sizes in m."""
    capacitive = length + card["lvaro"] * (1 + card["lvarl"] * 1e-6 / length) - 2 * card["lap"] + card["dlq"]
    return EPSILON_OXIDE / card["toxo"] * width * capacitive


def overlap(card):
    """Overlap and outer fringe of one gate edge, in F per m of width."""
    return EPSILON_OXIDE / card["toxo"] * card["lov"] + card["cfrw"] / 1e-6


def wiring(netlist, net):
    total = 0.0
    for line in netlist.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("Cw") and net in words[1:3]:
            total += float(words[3])
    return total * 1e12


def test_pin_capacitance_matches_device_sizes(characterised, extracted):
    cell = load_cell(INVERTER)
    wire = wiring(extracted / "extracted" / f"{INVERTER}.spice", "A")
    assert wire > 0
    hand = gate_capacitance(cell, "A") + wire
    pin = characterised["pins"]["A"]
    for measured in (pin["rise_capacitance"], pin["fall_capacitance"]):
        assert abs(measured / hand - 1) < 0.35, (measured, hand)


# internal power

def test_internal_energy_by_hand():
    assert internal_energy(0.05, {"Y": "rise"}, {"Y": 0.0234}, 1.2) == pytest.approx(0.05 - 0.0234 * 1.44)
    assert internal_energy(0.004, {"Y": "fall"}, {"Y": 0.0234}, 1.2) == pytest.approx(0.004)
    assert internal_energy(0.1, {"Q": "rise", "QN": "fall"}, {"Q": 0.01, "QN": 0.02}, 1.2) == \
        pytest.approx((0.1 - 0.01 * 1.44) / 2)
    assert internal_energy(0.1, {"Q": "rise", "QN": "rise"}, {"Q": 0.01, "QN": 0.02}, 1.2) == \
        pytest.approx((0.1 - 0.03 * 1.44) / 2)


def test_event_without_switching_output_fails():
    with pytest.raises(CharacterisationError):
        internal_energy(0.01, {}, {"Y": 0.0234}, 1.2)


def test_window_energy_less_the_mean_leakage():
    # A rises over a 10 ns window that draws 0.06 pJ. The held states leak a made-up 400 and
    # 200 nW, so their mean takes 3 fJ, five per cent of the window.
    cell = load_cell(INVERTER)
    corner = Corner(TYPICAL, "tt", 1.2, 25.0)
    results = {"t0": {"w1_Y_end": 0.0, "w1_Y_20": 1.05e-9, "w1_Y_80": 1.02e-9, "w1_Y_delay": 2e-11,
                      "w1_supply": -0.05e-12, "w1_input": -3.6e-15}}
    timing = {"first": 1.0, "second": 11.0, "stop": 21.0, "outputs": ["Y"]}
    leak = {"A=0": 4e5, "A=1": 2e5}
    found, switching, energy, capacitance = window(cell, corner, results, "t0", "A", (), timing, "w1", leak)
    assert switching == {"Y": "fall"} and found["Y"]["edge"] == "fall"
    assert energy == pytest.approx(0.06 - 0.003, rel=1e-9)
    assert capacitance == pytest.approx(0.003)


def test_load_energy_comes_off_the_rising_edge(characterised):
    # a swapped edge leaves about +0.43 pJ on one table and -0.43 pJ on the other
    arc = characterised["arcs"][0]
    assert arc["index_2"][-1] == 0.3
    assert 0.3 * 1.2 ** 2 == pytest.approx(0.432)
    for table in ("rise_power", "fall_power"):
        assert all(abs(row[-1]) < 0.05 for row in arc[table]), table


# side states

LOW, HIGH = (("B", 0),), (("B", 1),)


@pytest.mark.parametrize("order", [(LOW, HIGH), (HIGH, LOW)])
def test_slowest_state_everywhere_is_alone(order):
    delays = {LOW: [0.1, 0.5], HIGH: [0.2, 0.9]}
    assert slowest({state: delays[state] for state in order}) == [HIGH]


@pytest.mark.parametrize("order", [(LOW, HIGH), (HIGH, LOW)])
def test_crossing_states_are_both_kept(order):
    delays = {LOW: [0.3, 0.5], HIGH: [0.1, 0.9]}
    assert slowest({state: delays[state] for state in order}) == [LOW, HIGH]


def test_slowest_rejects_bad_probes():
    with pytest.raises(CharacterisationError):
        slowest({})
    with pytest.raises(CharacterisationError):
        slowest({LOW: [0.1], HIGH: [0.1, 0.2]})


# added table points

def test_straight_line_adds_nothing():
    index = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
    assert bends(index, [[0.02 + 0.35 * slew for slew in index]]) == []


def test_kink_adds_its_neighbouring_midpoints():
    assert bends([0, 1, 2, 3, 4], [[0.1, 0.1, 0.1, 0.2, 0.3]]) == [1.5, 2.5]


def test_largest_bends_are_kept():
    # slope steps of 0.1 at x = 2 and 0.2 at x = 4
    curve = [0.1, 0.1, 0.1, 0.2, 0.3, 0.6, 0.9]
    index = list(range(len(curve)))
    assert bends(index, [curve], most=2) == [3.5, 4.5]
    assert bends(index, [curve[::-1]], most=2) == [1.5, 2.5]
    assert len(bends(index, [curve], most=1)) == 1
    assert len(bends(index, [curve], most=4)) == 4


# arcs

def test_inverter_arc():
    (arc,) = arcs(load_cell(INVERTER))
    assert (arc.input, arc.output, arc.sense, arc.states) == ("A", "Y", "negative_unate", [()])


def test_buffer_arc():
    (arc,) = arcs(load_cell("sedge_buf_2"))
    assert (arc.input, arc.output, arc.sense) == ("A", "X", "positive_unate")


def test_xor_arcs_are_unate_under_each_side_state():
    found = arcs(load_cell(XOR))
    assert [(arc.input, arc.when, arc.sense) for arc in found] == [
        ("A", LOW, "positive_unate"), ("A", HIGH, "negative_unate"),
        ("B", (("A", 0),), "positive_unate"), ("B", (("A", 1),), "negative_unate")]
    assert [arc.states for arc in found] == [[arc.when] for arc in found]
    assert found[1].rising == {HIGH: "fall"}
    assert [arc.name for arc in found] == ["A_X_B0", "A_X_B1", "B_X_A0", "B_X_A1"]


def test_unate_input_keeps_one_arc_over_its_states():
    cell = Cell("aoi", ["Y", "A", "B", "C", "VDD", "VSS"], [],
                directions={"Y": "output", "A": "input", "B": "input", "C": "input", "VDD": "power", "VSS": "ground"},
                functions={"Y": "!(A & B | C)"})
    found = {arc.input: arc for arc in arcs(cell)}
    assert found["C"].sense == "negative_unate" and found["C"].when is None
    assert found["C"].states == [(("A", 0), ("B", 0)), (("A", 0), ("B", 1)), (("A", 1), ("B", 0))]
    assert found["A"].states == [(("B", 1), ("C", 0))] and found["A"].name == "A_Y"


# failing inputs

PORTS = ["Y", "A", "VDD", "VSS"]


def garbled(tmp_path, old, new):
    text = (CASES / f"{INVERTER}.spice").read_text()
    assert old in text, old
    path = tmp_path / f"{INVERTER}.spice"
    path.write_text(text.replace(old, new))
    return path


def test_clean_netlist_reads():
    path = CASES / f"{INVERTER}.spice"
    assert read_extracted(path, INVERTER, PORTS) == path


@pytest.mark.parametrize("old, new, message", [
    ("Cw0 A VSS", "Vjunk A VSS", "line not understood"),
    (".subckt sedge_inv_1 Y A VDD VSS", ".subckt sedge_inv_1 A Y VDD VSS", "differ from the schematic"),
    (".ends sedge_inv_1\n", "", "no .ends"),
])
def test_garbled_netlist_fails(tmp_path, old, new, message):
    with pytest.raises(SpiceError, match=message):
        read_extracted(garbled(tmp_path, old, new), INVERTER, PORTS)


def test_upper_case_dot_lines_read(tmp_path):
    path = garbled(tmp_path, ".ends sedge_inv_1\n", ".ENDS sedge_inv_1\n")
    assert read_extracted(path, INVERTER, PORTS) == path


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(SpiceError, match="missing model file"):
        models(typical(), root=tmp_path)


def test_process_outside_the_kit_fails():
    with pytest.raises(SpiceError, match="no section mos_nokit"):
        models(Corner("nokit", "nokit", 1.2, 25), root=pdk())


def test_unknown_corner_fails():
    with pytest.raises(SpiceError, match="no corner nokit"):
        load_corners(names=["nokit"])


def test_garbled_limits_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]\nname = "typ_1p20V_25C"\n')
    with pytest.raises(SpiceError):
        load_corners(path)
    with pytest.raises(SpiceError, match="no limits file"):
        load_corners(tmp_path / "absent.toml")


def test_single_corner_table_fails_cleanly(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[corner]\nname = "typ_1p20V_25C"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n')
    with pytest.raises(SpiceError):
        load_corners(path)


def edited_copy(extracted, tmp_path, old, new):
    """A build folder with the extracted inverter, and its sources with one edit."""
    cells, build = tmp_path / "cells", tmp_path / "build"
    cells.mkdir()
    (build / "extracted").mkdir(parents=True)
    shutil.copy(ROOT / "cells" / f"{INVERTER}.cdl", cells)
    source = (ROOT / "cells" / f"{INVERTER}.toml").read_text()
    assert old in source
    (cells / f"{INVERTER}.toml").write_text(source.replace(old, new))
    shutil.copy(extracted / "extracted" / f"{INVERTER}.spice", build / "extracted")
    return cells, build


def test_missing_max_capacitance_fails(extracted, tmp_path):
    cells, build = edited_copy(extracted, tmp_path, "max_capacitance = 0.3\n", "")
    with pytest.raises(CharacterisationError, match="max_capacitance"):
        characterise([INVERTER], [typical()], build=build, cells=cells)


def test_output_against_its_stated_function_fails(extracted, tmp_path):
    cells, build = edited_copy(extracted, tmp_path, 'Y = "!A"', 'Y = "A"')
    with pytest.raises(CharacterisationError, match="the stated function gives"):
        characterise([INVERTER], [typical()], build=build, cells=cells)


def test_unresolved_measurement_fails():
    with pytest.raises(CharacterisationError, match="did not resolve"):
        need({"s0": {"w1_supply": -1e-15}}, "s0", "w1_Y_delay", INVERTER)


def test_printed_measurement_without_value_fails(tmp_path):
    deck = "* empty measurement\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho \"sedge s0 missing\"\n.endc\n.end\n"
    with pytest.raises(SpiceError, match="did not resolve"):
        run(deck, tmp_path, models(typical(), root=pdk())[2])


def test_simulation_error_fails(tmp_path):
    deck = "* unknown subcircuit\nX1 a b nothing\n.control\nop\n.endc\n.end\n"
    with pytest.raises(SpiceError, match="ngspice failed"):
        run(deck, tmp_path, models(typical(), root=pdk())[2])


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    (tmp_path / "bin").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(SpiceError, match="ngspice is not on PATH"):
        run("* nothing\n.end\n", tmp_path / "deck", tmp_path / "psp103.osdi")


def test_measurement_that_never_printed_fails(tmp_path):
    library, section, osdi = models(typical(), root=pdk())
    deck = Deck(load_cell(INVERTER), typical(), CASES / f"{INVERTER}.spice", library, section)
    deck.operating_point("s0", {"A": 0})
    assert deck.run(tmp_path / "complete", osdi)["s0"]["Y"] == pytest.approx(1.2, abs=0.01)
    deck.expected["s0"].append("absent")
    with pytest.raises(CharacterisationError, match="did not resolve absent"):
        deck.run(tmp_path / "short", osdi)


@pytest.mark.parametrize("rise, added", [(0.0159, []), (0.0161, [0.5, 1.5])])
def test_bend_just_past_the_floor(rise, added):
    # the parabola leaves each interval's midpoint by rise / 8 ns, against the 2 ps floor
    assert bends([0, 1, 2], [[0.0, 0.0, rise]]) == added


@pytest.mark.parametrize("rise, added", [(1.59, []), (1.61, [0.5])])
def test_bend_just_past_the_share(rise, added):
    # rise / 8 against 2 % of 10 ns on the first interval; the second lies higher, so its bar is higher
    assert bends([0, 1, 2], [[10.0, 10.0, 10.0 + rise]]) == added


@pytest.mark.parametrize("offset, fails", [(0.0059, False), (0.0061, True)])
def test_output_level_just_past_the_settled_share(offset, fails):
    # 0.5 % of 1.2 V is 6 mV
    cell, corner = load_cell(INVERTER), typical()
    if fails:
        with pytest.raises(CharacterisationError, match="the stated function gives 1"):
            check_level(cell, corner, "Y", 1.2 - offset, 1, "at the end")
    else:
        check_level(cell, corner, "Y", 1.2 - offset, 1, "at the end")
        check_level(cell, corner, "Y", offset, 0, "at the end")


# a two-input, non-unate cell

# the smallest index that still holds the specify point (row and column 1) and PIN_POINT (2, 1)
XOR_SLEWS = (0.0186, 0.0966, 0.174)
XOR_SHARES = (0.078, 1.0)
XOR_POINT = (0.0966, 0.0234)


@pytest.fixture(scope="session")
def xor_build(tmp_path_factory):
    """sedge_xor2_1 characterised on a short index, with its Liberty and Verilog model.

    The cell has no layout yet, so the netlist is its schematic (cases/characterize/sedge_xor2_1.spice),
    not an extraction, and the LEF is a stand-in that only gives the Liberty an area."""
    build = tmp_path_factory.mktemp("xor")
    (build / "extracted").mkdir()
    shutil.copy(CASES / f"{XOR}.spice", build / "extracted")
    (build / "lef").mkdir()
    (build / "lef" / f"{XOR}.lef").write_text(f"MACRO {XOR}\n  SIZE 5.760 BY 3.360 ;\nEND {XOR}\n")
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(characterize, "SLEWS", XOR_SLEWS)
        patch.setattr(characterize, "LOAD_SHARES", XOR_SHARES)
        result = characterise([XOR], [typical()], build=build, workers=4)[0]
    liberty.write([XOR], [typical()], build=build)
    verilog.write([XOR], typical(), build=build)
    return build, result


def xor_liberty(build):
    return liberty.read(build / "lib" / f"sedge_{TYPICAL}.lib").one("cell", XOR)


@pytest.mark.seconds(10)
def test_xor_liberty_has_one_unate_group_for_each_side_state(xor_build):
    pin = xor_liberty(xor_build[0]).one("pin", "X")
    timing = pin.named("timing")
    assert [(group.attributes["related_pin"], group.attributes["when"], group.attributes["timing_sense"],
             group.attributes["sdf_cond"]) for group in timing] == [
        ("A", "!B", "positive_unate", "B == 1'b0"), ("A", "B", "negative_unate", "B == 1'b1"),
        ("B", "!A", "positive_unate", "A == 1'b0"), ("B", "A", "negative_unate", "A == 1'b1")]
    for group in timing:
        assert [table.kind for table in group.groups] == ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]
    power = pin.named("internal_power")
    assert [(group.attributes["related_pin"], group.attributes["when"]) for group in power] == [
        ("A", "!B"), ("A", "B"), ("B", "!A"), ("B", "A")]
    for group in power:
        assert [table.kind for table in group.groups] == ["rise_power", "fall_power"]


def test_xor_leakage_has_every_input_state(xor_build):
    cell = xor_liberty(xor_build[0])
    states = {group.attributes["when"]: float(group.attributes["value"]) for group in cell.named("leakage_power")}
    assert list(states) == ["!A&!B", "!A&B", "A&!B", "A&B"]
    assert all(value > 0 for value in states.values())
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(sum(states.values()) / 4, rel=1e-5)


def test_xor_pin_capacitance_matches_device_sizes(xor_build):
    # the largest over both states of the other input; the stand-in has no wiring
    cell = load_cell(XOR)
    pins = xor_liberty(xor_build[0])
    for name in ("A", "B"):
        hand = gate_capacitance(cell, name, SCHEMATIC_CARDS)
        pin = pins.one("pin", name)
        for measured in (float(pin.attributes["rise_capacitance"]), float(pin.attributes["fall_capacitance"])):
            assert abs(measured / hand - 1) < 0.35, (name, measured, hand)


@pytest.mark.parametrize("level", [0, 1])
def test_xor_delay_matches_a_plain_deck(xor_build, tmp_path, level):
    # A rises then falls with B held. With B high, X starts high and falls as A rises, so a swapped
    # edge or state shows here: the groups of B low and high differ by 3 % in cell_fall, and the rise
    # and fall of one group by more than 20 %.
    build, _ = xor_build
    slew, load = XOR_POINT
    measured = plain_deck(tmp_path, f"{XOR} with B at {level}", CASES / f"{XOR}.spice",
                          f"X1 X A B VDD VSS {XOR}", f"Va A 0 {ramp(slew)}\nVb B 0 {1.2 * level}", "X", load)
    assert measured["start"] == pytest.approx(1.2 * level, abs=0.01)
    first, second = ("cell_fall", "cell_rise") if level else ("cell_rise", "cell_fall")
    first_slew, second_slew = ("fall_transition", "rise_transition") if level else ("rise_transition", "fall_transition")

    (group,) = [group for group in xor_liberty(build).one("pin", "X").named("timing")
                if group.attributes["related_pin"] == "A" and group.attributes["when"] == ("B" if level else "!B")]
    value = {name: liberty.lookup(group.one(name), slew, load, name) for name in (first, second, first_slew, second_slew)}
    assert value[first] == pytest.approx(measured["first_delay"], rel=0.01)
    assert value[second] == pytest.approx(measured["second_delay"], rel=0.01)
    assert value[first_slew] == pytest.approx(measured["first_slew"], rel=0.01)
    assert value[second_slew] == pytest.approx(measured["second_slew"], rel=0.01)


def test_xor_model_takes_the_delay_of_each_state(xor_build, tmp_path):
    build, _ = xor_build
    paths = verilog.delays(liberty.read(build / "lib" / f"sedge_{TYPICAL}.lib"), load_cell(XOR))
    assert sorted(paths) == [("A", "X", "B == 1'b0"), ("A", "X", "B == 1'b1"),
                             ("B", "X", "A == 1'b0"), ("B", "X", "A == 1'b1")]
    # input changes every 5 ns from A = B = 0, each giving one X edge through one path
    steps = [("a", 1), ("a", 0), ("b", 1), ("a", 1), ("a", 0), ("b", 0), ("a", 1), ("b", 1), ("b", 0)]
    levels = {"a": 0, "b": 0}
    expected = []
    for step, (name, value) in enumerate(steps, 1):
        levels[name] = value
        other = "b" if name == "a" else "a"
        rise, fall = paths[name.upper(), "X", f"{other.upper()} == 1'b{levels[other]}"]
        output = levels["a"] ^ levels["b"]
        expected.append((output, round(5 * step + round(rise if output else fall, 3), 3)))
    bench = tmp_path / "bench.v"
    bench.write_text("""\
`timescale 1ns/1ps
module bench;
  reg a, b;
  wire x;
  sedge_xor2_1 gate (.X(x), .A(a), .B(b));
  always @(x) if ($realtime > 1) $display("X %b %.3f", x, $realtime);
  initial begin
    a = 0;
    b = 0;
""" + "".join(f"    #5 {name} = {value};\n" for name, value in steps) + """\
    #5 $finish;
  end
endmodule
""")
    binary = tmp_path / "bench.vvp"
    subprocess.run([tool("iverilog"), "-gspecify", "-o", str(binary), str(bench), str(build / "verilog" / f"{XOR}.v")],
                   check=True)
    result = subprocess.run([tool("vvp"), "-n", str(binary)], capture_output=True, text=True, check=True)
    seen = [(int(level), float(time)) for level, time in re.findall(r"^X (\S) (\S+)$", result.stdout, re.MULTILINE)]
    assert seen == expected


# a pass-gate input

# sg13g2_moslv_parm.lib, .model sg13g2_lv_nmos_psp and sg13g2_lv_pmos_psp, which mos_tt leaves unscaled.
# With swjuncap = 3 the model puts cjorbot on the area, cjorgat on the gate edge (w) and cjorsti on
# the rest of the perimeter. Each part falls with reverse bias as (1 + V / vbir) ** -p.
JUNCTIONS = {
    "sg13_lv_nmos": {"cjorbot": 9.7636e-4, "cjorsti": 2.5279e-11, "cjorgat": 3e-11,
                     "vbirbot": 0.70829, "vbirsti": 0.79368, "vbirgat": 2.0,
                     "pbot": 0.31309, "psti": 0.27362, "pgat": 0.5424},
    "sg13_lv_pmos": {"cjorbot": 8.6306e-4, "cjorsti": 3.1915e-11, "cjorgat": 2.7474e-11,
                     "vbirbot": 0.7686, "vbirsti": 1.7036, "vbirgat": 1.399,
                     "pbot": 0.3618, "psti": 0.2548, "pgat": 0.6475},
}
SCALES = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SIZES = {"w", "l", "ad", "pd", "as", "ps"}


def spice_value(text):
    if text[-1:] in SCALES:
        return float(text[:-1]) * SCALES[text[-1]]
    return float(text)


def extracted_devices(netlist):
    """Terminals, model and sizes (in m and m2) of every device line of an extracted netlist."""
    found = []
    for line in netlist.read_text().splitlines():
        words = line.split()
        if not words or words[0][0] not in "Xx":
            continue
        try:
            sizes = {name: spice_value(value) for name, value in (word.split("=") for word in words[6:])}
        except ValueError:
            sizes = {}
        if len(words) < 6 or words[5] not in JUNCTIONS or not SIZES <= set(sizes):
            raise ValueError(f"{netlist.name}: device line not understood: {line}")
        found.append({"drain": words[1], "gate": words[2], "source": words[3], "model": words[5], **sizes})
    return found


def junction(card, area, perimeter, width, swing):
    """Junction charge per volt of one diffusion over a full reverse swing, in F."""
    total = 0.0
    for part, size in (("bot", area), ("sti", max(perimeter - width, 0.0)), ("gat", width)):
        built_in, grading = card[f"vbir{part}"], card[f"p{part}"]
        charge = built_in / (1 - grading) * ((1 + swing / built_in) ** (1 - grading) - 1)
        total += card[f"cjor{part}"] * size * charge / swing
    return total


def driven_capacitance(netlist, nets, swing=1.2):
    """Charge per volt that an input draws while the nets follow it, in pF, by term.

    A device with both diffusions on the nets conducts and adds its whole channel. A gate held
    off the nets adds the overlap of each of its diffusions on them. A wiring capacitor between
    two of the nets carries no charge. Bias dependence of channel and overlap is left out."""
    terms = dict.fromkeys(("gate", "junction", "channel", "overlap", "wiring"), 0.0)
    for device in extracted_devices(netlist):
        card, width, length = CARDS[device["model"]], device["w"], device["l"]
        ends = [end for end, net in (("d", device["drain"]), ("s", device["source"])) if net in nets]
        for end in ends:
            terms["junction"] += junction(JUNCTIONS[device["model"]], device[f"a{end}"], device[f"p{end}"], width, swing)
        if device["gate"] in nets:
            terms["gate"] += channel(card, width, length) + 2 * overlap(card) * width
        else:
            terms["overlap"] += len(ends) * overlap(card) * width
            if len(ends) == 2:
                terms["channel"] += channel(card, width, length)

    for line in netlist.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("Cw") and (words[1] in nets) != (words[2] in nets):
            terms["wiring"] += float(words[3])
    return {term: value * 1e12 for term, value in terms.items()}


@pytest.fixture(scope="session")
def mux_pin(extracted):
    """Pin A0 of sedge_mux2_1 through the characteriser's own leakage and pin capacitance runs, on
    the netlist that signoff extract gives of the layout that the build draws."""
    pdk()
    job = characterize.prepare(MUX, typical(), build=extracted)
    leak = {characterize.key(state["when"]): state["supply_pw"] for state in characterize.leakage(job)}
    return characterize.pin_capacitance(job, "A0", leak)


def test_pin_records_every_side_state(mux_pin):
    states = mux_pin["states"]
    assert [state["when"] for state in states] == [{"A1": 0, "S": 0}, {"A1": 0, "S": 1},
                                                   {"A1": 1, "S": 0}, {"A1": 1, "S": 1}]
    assert mux_pin["transients"] == len(states)
    for edge in ("rise_capacitance", "fall_capacitance"):
        assert mux_pin[edge] == max(state[edge] for state in states)


def test_mux_pin_capacitance_matches_device_sizes(mux_pin, extracted):
    # A0 drives only the gates of its own inverter, whatever S and A1 hold. The hand figure takes
    # the drawn gate sizes and the wiring capacitors of the extraction. The bound of 25 % leaves
    # room for the bias dependence that it leaves out and still fails a halved or doubled figure.
    netlist = extracted / "extracted" / f"{MUX}.spice"
    terms = driven_capacitance(netlist, {"A0"})
    assert terms["gate"] > 0 and terms["wiring"] > 0 and terms["junction"] == 0
    hand = sum(terms.values())
    for state in mux_pin["states"]:
        for measured in (state["rise_capacitance"], state["fall_capacitance"]):
            assert abs(measured / hand - 1) < 0.25, (state["when"], measured, terms)


def test_mux_without_netlist_fails(tmp_path):
    with pytest.raises(SpiceError, match="no extracted netlist"):
        characterize.prepare(MUX, typical(), build=tmp_path)


@pytest.mark.parametrize("pattern, replacement", [
    (r" as=\S+", ""),
    (r" sg13_lv_\w+ .*", ""),
    (r"\bw=(\S+)", r"w=\1\1"),
    (r"sg13_lv_", "sg13_hv_"),
], ids=["no source area", "no model", "two numbers", "unknown model"])
def test_garbled_mux_device_fails(extracted, tmp_path, pattern, replacement):
    lines = (extracted / "extracted" / f"{MUX}.spice").read_text().splitlines()
    at = next(index for index, line in enumerate(lines) if line[:1] in "Xx" and "A0" in line.split()[1:4])
    garbled = re.sub(pattern, replacement, lines[at], count=1)
    assert garbled != lines[at]
    lines[at] = garbled
    path = tmp_path / f"{MUX}.spice"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="device line not understood"):
        driven_capacitance(path, {"A0"})
