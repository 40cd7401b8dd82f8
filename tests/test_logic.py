import itertools
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from sedge import ROOT, logic
from sedge.cdl import CellError, load_cell
from sedge.logic import (HELD, LogicError, check_function, check_paths, evaluate, input_output_paths, parse_function,
                         relaxation_steps, settle, truth_table)

CELLS = sorted(path.stem for path in (ROOT / "cells").glob("*.toml"))
CASES = Path(__file__).resolve().parent / "cases/logic"
INVERTER = "sedge_inv_1"

# longest path of the compressor, X3 to CARRY, is seven stages, and one more pass finds nothing changed
COMPRESSOR_STEPS = 8


def copied(tmp_path, schematic=(), source=(), name=INVERTER):
    for suffix, edits in ((".cdl", schematic), (".toml", source)):
        text = (ROOT / "cells" / f"{name}{suffix}").read_text()
        for old, new in edits:
            assert old in text, old
            text = text.replace(old, new)
        (tmp_path / f"{name}{suffix}").write_text(text)
    return load_cell(name, tmp_path)


def case(name):
    return load_cell(name, CASES)


def table(text, names):
    tree = parse_function(text)
    return {levels: evaluate(tree, dict(zip(names, levels))) for levels in itertools.product((0, 1), repeat=len(names))}


# library cells

def test_five_cells_present():
    assert {"sedge_inv_1", "sedge_buf_2", "sedge_tie_1", "sedge_tap_1", "sedge_fill_1"} <= set(CELLS)


@pytest.mark.parametrize("name", CELLS)
def test_stated_function_matches_schematic(name):
    check_function(load_cell(name))


@pytest.mark.parametrize("name", CELLS)
def test_no_input_conducts_to_an_output(name):
    cell = load_cell(name)
    assert input_output_paths(cell) == []
    check_paths(cell)


def test_switch_level_values():
    assert truth_table(load_cell("sedge_inv_1")) == {(0,): {"Y": 1}, (1,): {"Y": 0}}
    assert truth_table(load_cell("sedge_tie_1")) == {(): {"HI": 1, "LO": 0}}
    buffer = truth_table(load_cell("sedge_buf_2"))
    assert {levels: values["X"] for levels, values in buffer.items()} == {(0,): 0, (1,): 1}
    assert {levels: values["net1"] for levels, values in buffer.items()} == {(0,): 1, (1,): 0}


def test_xor_stack_nodes_held():
    rows = truth_table(load_cell("sedge_xor2_1"))
    assert {levels: values["X"] for levels, values in rows.items()} == {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 0}
    assert rows[(0, 0)]["stack_n"] is HELD and rows[(1, 1)]["stack_p"] is HELD
    assert rows[(1, 0)]["stack_n"] == 0 and rows[(0, 0)]["stack_p"] == 1


def test_nand_stack_node_held():
    cell = case("nand2")
    check_function(cell)
    rows = truth_table(cell)
    assert {levels: values["stack"] for levels, values in rows.items()} == {
        (0, 0): HELD, (0, 1): 0, (1, 0): 1, (1, 1): 0,
    }


def test_tie_settles_through_its_keepers():
    # no input and no gate on a rail, so both outputs are settled only by trying HI and LO
    cell = load_cell("sedge_tie_1")
    check_function(cell)
    assert settle(cell, {}).values == {"HI": 1, "LO": 0}


# mismatches

def test_wrong_stated_function_fails(tmp_path):
    cell = copied(tmp_path, source=[('Y = "!A"', 'Y = "A"')])
    with pytest.raises(LogicError, match="Y is 1 at {'A': 0}, stated A gives 0"):
        check_function(cell)


def test_swapped_pmos_fails(tmp_path):
    cell = copied(tmp_path, schematic=[("MP0 Y A VDD", "MP0 A Y VDD")])
    with pytest.raises(LogicError):
        check_function(cell)


def test_undriven_output_fails(tmp_path):
    cell = copied(tmp_path, schematic=[("MN0 Y ", "MN0 Z "), ("MP0 Y ", "MP0 Z ")])
    with pytest.raises(LogicError, match="output Y is not driven by any device"):
        check_function(cell)


def test_function_of_a_non_input_fails(tmp_path):
    cell = copied(tmp_path, source=[('Y = "!A"', 'Y = "!B"')])
    with pytest.raises(LogicError, match=r"names \['B'\], which are not inputs"):
        check_function(cell)


# floating and fighting nets

def test_floating_output_fails(tmp_path):
    cell = copied(tmp_path, schematic=[("MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u\n", "")])
    with pytest.raises(LogicError, match=r"output Y is held at inputs {'A': 0}"):
        truth_table(cell)


def test_fighting_output_fails(tmp_path):
    # the PMOS gate on VSS keeps it on, so A = 1 connects Y to both rails
    cell = copied(tmp_path, schematic=[("MP0 Y A VDD", "MP0 Y VSS VDD")])
    with pytest.raises(LogicError, match=r"Y is driven to both 0 and 1 at inputs {'A': 1}"):
        truth_table(cell)


def test_gate_on_held_net_fails(tmp_path):
    # without its pull-up, net1 is held at A = 0 and leaves the output stage without a gate level
    cell = copied(tmp_path, schematic=[("MP0 net1 A VDD VDD sg13_lv_pmos w=1.0u l=0.13u\n", "")], name="sedge_buf_2")
    with pytest.raises(LogicError, match=r"net1 drives a gate and is held at inputs {'A': 0}"):
        truth_table(cell)


def test_fighting_inputs_fail(tmp_path):
    # MN1 connects input A to input B whenever A is high
    cell = copied(tmp_path,
                  schematic=[(".SUBCKT sedge_inv_1 Y A VDD VSS", ".SUBCKT sedge_inv_1 Y A B VDD VSS"),
                             (".ENDS", "MN1 A A B VSS sg13_lv_nmos w=0.74u l=0.13u\n.ENDS")],
                  source=[('A = "input"\n', 'A = "input"\nB = "input"\n')])
    with pytest.raises(LogicError, match=r"MN1 joins A and B, which are driven to opposite levels, at inputs {'A': 1, 'B': 0}"):
        truth_table(cell)


# feedback

def test_undriven_latch_fails():
    with pytest.raises(LogicError, match=r"gate nets \['Q', 'QN'\] have 2 consistent states at inputs {}"):
        truth_table(case("latch"))


def test_ring_fails():
    with pytest.raises(LogicError, match=r"gate nets \['Y', 'a', 'b'\] have no consistent state at inputs {}"):
        truth_table(case("ring3"))


def test_tried_nets_at_the_bound_pass(monkeypatch):
    cell = case("tie_pairs")
    assert logic.MAX_TRIED_NETS == 4
    check_function(cell)
    monkeypatch.setattr(logic, "MAX_TRIED_NETS", 3)
    with pytest.raises(LogicError, match=r"4 unsettled gate nets \['HI1', 'HI2', 'LO1', 'LO2'\]"):
        check_function(cell)


def test_tried_nets_past_the_bound_fail(monkeypatch):
    cell = case("tie_pairs_kept")
    with pytest.raises(LogicError, match=r"5 unsettled gate nets \['HI1', 'HI2', 'HI3', 'LO1', 'LO2'\] "
                                         r"at inputs {}, more than the 4 that are tried"):
        check_function(cell)
    monkeypatch.setattr(logic, "MAX_TRIED_NETS", 5)
    check_function(cell)


# paths from inputs to outputs

def test_transmission_gate_path_found():
    cell = case("tgate_mux")
    check_function(cell)
    paths = input_output_paths(cell)
    assert len(paths) == 8
    assert {(port, output, vector["S"]) for port, output, vector in paths} == {("A0", "Y", 0), ("A1", "Y", 1)}
    with pytest.raises(LogicError, match=r"input A0 conducts to output Y at inputs {'A0': 0, 'A1': 0, 'S': 0}"):
        check_paths(cell)


def test_static_cell_has_no_path():
    assert input_output_paths(case("nand2")) == []


# large cell

def test_compressor_within_step_bound():
    cell = case("cmp42")
    assert len(cell.devices) >= 60 and len(cell.nets()) >= 30
    check_function(cell)
    check_paths(cell)
    most = max(relaxation_steps(cell).values())
    assert most <= COMPRESSOR_STEPS
    truth_table(cell, limit=most)
    with pytest.raises(LogicError, match=rf"not settled within {most - 1} relaxation steps"):
        truth_table(cell, limit=most - 1)


# input vectors and sources

@pytest.mark.parametrize("vector, message", [
    ({}, r"leave out \['A'\]"),
    ({"A": 1, "B": 0}, r"name \['B'\], which are not inputs"),
    ({"A": 2}, r"input A is 2, not 0 or 1"),
    ({"A": "1"}, r"input A is '1', not 0 or 1"),
])
def test_garbled_vector_fails(vector, message):
    with pytest.raises(LogicError, match=message):
        settle(load_cell(INVERTER), vector)


def test_missing_case_fails():
    with pytest.raises(CellError, match="no generator source"):
        load_cell("nand3", CASES)


# parser

@pytest.mark.parametrize("text", ["A &", "A + B", "(A", "A)", "A B", "", "?", "A ? B", "!", "A | | B", "A ? B : "])
def test_garbled_function_fails(text):
    with pytest.raises(LogicError):
        parse_function(text)


def test_mux():
    # rows (S, A1, A0), with both unequal data cases for each select value
    assert table("S ? A1 : A0", ["S", "A1", "A0"]) == {
        (0, 0, 0): 0, (0, 0, 1): 1, (0, 1, 0): 0, (0, 1, 1): 1,
        (1, 0, 0): 0, (1, 0, 1): 0, (1, 1, 0): 1, (1, 1, 1): 1,
    }


def test_xor_below_and():
    # A ^ (B & C), not (A ^ B) & C, which differs at A = 1 with C = 0
    assert table("A ^ B & C", ["A", "B", "C"]) == {
        (0, 0, 0): 0, (0, 0, 1): 0, (0, 1, 0): 0, (0, 1, 1): 1,
        (1, 0, 0): 1, (1, 0, 1): 1, (1, 1, 0): 1, (1, 1, 1): 0,
    }
    assert table("(A ^ B) & C", ["A", "B", "C"])[(1, 0, 0)] == 0


def test_not_above_or():
    # (!A) | B, not !(A | B), which differs at A = 0 with B = 1
    assert table("!A | B", ["A", "B"]) == {(0, 0): 1, (0, 1): 1, (1, 0): 0, (1, 1): 1}
    assert table("~A | B", ["A", "B"]) == table("!A | B", ["A", "B"])


def test_or_below_xor():
    # A | (B ^ C)
    assert table("A | B ^ C", ["A", "B", "C"]) == {
        (0, 0, 0): 0, (0, 0, 1): 1, (0, 1, 0): 1, (0, 1, 1): 0,
        (1, 0, 0): 1, (1, 0, 1): 1, (1, 1, 0): 1, (1, 1, 1): 1,
    }


def test_nested_mux_groups_right():
    # A ? B : (C ? D : E)
    rows = table("A ? B : C ? D : E", ["A", "B", "C", "D", "E"])
    assert rows[(1, 0, 1, 1, 1)] == 0 and rows[(1, 1, 0, 0, 0)] == 1
    assert rows[(0, 1, 1, 0, 1)] == 0 and rows[(0, 0, 1, 1, 0)] == 1
    assert rows[(0, 1, 0, 1, 0)] == 0 and rows[(0, 0, 0, 0, 1)] == 1


def test_constants():
    assert table("1", []) == {(): 1}
    assert table("0 | A & 1", ["A"]) == {(0,): 0, (1,): 1}


# the function check as a command, which the multiplexer fault runs

def check_command(folder, *names):
    return subprocess.run([sys.executable, "-m", "sedge", "check", *names], cwd=folder, capture_output=True, text=True)


def test_check_command_passes_on_the_multiplexer():
    result = check_command(ROOT, "sedge_mux2_1", "sedge_xor2_1")
    assert result.returncode == 0, result.stderr
    assert result.stdout.count("no input conducts to an output") == 2


def test_check_command_fails_on_the_planted_swap(tmp_path):
    for folder in ("sedge", "cells"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    patch = ROOT / "tests/faults/mux2_swapped_inputs.patch"
    assert patch.read_text().startswith("This is a deliberate test bug")
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True, capture_output=True)
    result = check_command(tmp_path, "sedge_mux2_1")
    assert result.returncode == 1
    assert "stated S ? A1 : A0 gives" in result.stderr


def test_check_command_fails_on_a_missing_cell():
    result = check_command(ROOT, "sedge_nocell_1")
    assert result.returncode == 1 and "no generator source" in result.stderr
