import itertools

import pytest

from sedge import ROOT
from sedge.cdl import load_cell
from sedge.logic import LogicError, check_function, evaluate, parse_function, truth_table

CELLS = sorted(path.stem for path in (ROOT / "cells").glob("*.toml"))
INVERTER = "sedge_inv_1"


def copied(tmp_path, schematic=(), source=()):
    for suffix, edits in ((".cdl", schematic), (".toml", source)):
        text = (ROOT / "cells" / f"{INVERTER}{suffix}").read_text()
        for old, new in edits:
            assert old in text, old
            text = text.replace(old, new)
        (tmp_path / f"{INVERTER}{suffix}").write_text(text)
    return load_cell(INVERTER, tmp_path)


def table(text, names):
    tree = parse_function(text)
    return {levels: evaluate(tree, dict(zip(names, levels))) for levels in itertools.product((0, 1), repeat=len(names))}


# library cells

def test_five_cells_present():
    assert {"sedge_inv_1", "sedge_buf_2", "sedge_tie_1", "sedge_tap_1", "sedge_fill_1"} <= set(CELLS)


@pytest.mark.parametrize("name", CELLS)
def test_stated_function_matches_schematic(name):
    check_function(load_cell(name))


def test_switch_level_values():
    assert truth_table(load_cell("sedge_inv_1")) == {(0,): {"Y": 1}, (1,): {"Y": 0}}
    assert truth_table(load_cell("sedge_tie_1")) == {(): {"HI": 1, "LO": 0}}
    buffer = truth_table(load_cell("sedge_buf_2"))
    assert {levels: values["X"] for levels, values in buffer.items()} == {(0,): 0, (1,): 1}
    assert {levels: values["net1"] for levels, values in buffer.items()} == {(0,): 1, (1,): 0}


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
    with pytest.raises(LogicError, match=r"inputs {'A': 0} give no settled state"):
        truth_table(cell)


def test_fighting_output_fails(tmp_path):
    # the PMOS gate on VSS keeps it on, so A = 1 connects Y to both rails
    cell = copied(tmp_path, schematic=[("MP0 Y A VDD", "MP0 Y VSS VDD")])
    with pytest.raises(LogicError, match=r"inputs {'A': 1} give no settled state"):
        truth_table(cell)


def test_fighting_inputs_fail(tmp_path):
    # MN1 connects input A to input B whenever A is high
    cell = copied(tmp_path,
                  schematic=[(".SUBCKT sedge_inv_1 Y A VDD VSS", ".SUBCKT sedge_inv_1 Y A B VDD VSS"),
                             (".ENDS", "MN1 A A B VSS sg13_lv_nmos w=0.74u l=0.13u\n.ENDS")],
                  source=[('A = "input"\n', 'A = "input"\nB = "input"\n')])
    with pytest.raises(LogicError):
        truth_table(cell)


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
