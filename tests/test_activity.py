import pytest

from sedge import ROOT
from sedge.activity import SEQUENCE, VDD, transition_probabilities, weights
from sedge.cdl import load_cell
from sedge.logic import LogicError

CASES = ROOT / "tests/cases/activity"
LOGIC = ROOT / "tests/cases/logic"


def test_inverter_output_switches_half_the_time():
    found = transition_probabilities(load_cell("sedge_inv_1"))
    assert found == {"A": 0.5, "Y": 0.5}


def test_and_output_by_hand():
    # X is 1 in one state of four: 2 * 1/4 * 3/4 = 0.375, and so is the NAND node it inverts
    found = transition_probabilities(load_cell("and2", CASES))
    assert found["X"] == 0.375 and found["nand"] == 0.375
    assert found["A"] == found["B"] == 0.5


def test_weight_is_probability_times_vdd_squared_over_two():
    assert VDD == 1.2
    found = weights(load_cell("and2", CASES))
    assert found["X"] == pytest.approx(0.375 * 0.72)
    assert found["A"] == pytest.approx(0.36)
    assert weights(load_cell("and2", CASES), vdd=1.0)["X"] == pytest.approx(0.1875)


def test_held_stack_node_against_its_markov_chain():
    # The NAND's stack node is 0 when B is high, 1 when A alone is high (joined to the output),
    # and held when both are low. Along independent vectors it is 1 a third of the time and
    # changes with probability 2/3 * 1/4 + 1/3 * 1/2 = 1/3. The seeded count of 4096 vectors
    # comes within 0.02; the exact 2 p (1 - p) of a driven net would give 4/9.
    cell = load_cell("nand2", LOGIC)
    found = transition_probabilities(cell)
    assert found["stack"] == pytest.approx(1 / 3, abs=0.02)
    assert found["Y"] == 0.375
    assert SEQUENCE == 4096
    # the same seed gives the same count, and the sequence only matters for held nets
    assert transition_probabilities(cell) == found
    other = transition_probabilities(cell, seed=2)
    assert other["Y"] == found["Y"] and other["stack"] != found["stack"]


def test_five_inputs_are_enumerated_and_six_refused():
    # Y of a five-input NAND is 0 in one state of 32: 2 * 31/32 * 1/32
    found = transition_probabilities(load_cell("nand5", CASES))
    assert found["Y"] == pytest.approx(62 / 1024)
    with pytest.raises(LogicError, match="6 inputs, more than the 5"):
        transition_probabilities(load_cell("nand6", CASES))


def test_sequence_of_one_vector_is_refused():
    cell = load_cell("nand2", LOGIC)
    with pytest.raises(LogicError, match="a sequence of 1 vectors"):
        transition_probabilities(cell, length=1)
    assert 0 <= transition_probabilities(cell, length=2)["stack"] <= 1


def test_sequence_that_never_drives_a_held_net_fails():
    # a two-vector sequence whose both states leave the stack node held (A and B low)
    import random

    cell = load_cell("nand2", LOGIC)
    seed = next(seed for seed in range(1000) if [random.Random(seed).randrange(4) for _ in range(2)] == [0, 0])
    with pytest.raises(LogicError, match="stack is held in every state of the 2-vector sequence"):
        transition_probabilities(cell, length=2, seed=seed)


def test_floating_output_fails():
    with pytest.raises(LogicError, match="output Y is held"):
        transition_probabilities(load_cell("float", CASES))


def test_fight_fails():
    with pytest.raises(LogicError, match="Y is driven to both 0 and 1|driven to opposite levels"):
        transition_probabilities(load_cell("fight", CASES))


def test_net_never_driven_fails():
    with pytest.raises(LogicError, match="dead is held in every input state"):
        transition_probabilities(load_cell("dead", CASES))


def test_every_library_schematic_has_an_activity():
    for path in sorted((ROOT / "cells").glob("*.cdl")):
        cell = load_cell(path.stem)
        if not cell.outputs:
            continue
        found = transition_probabilities(cell)
        assert set(cell.outputs) <= set(found)
        assert all(0 <= value <= 1 for value in found.values())
