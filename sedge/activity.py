"""Switching activity of every net of a cell, from the switch-level evaluation of its schematic.

The transition probability of a net is the probability that it differs between two independent
input vectors drawn with each bit at 0.5. A net that is 0 or 1 in every input state gets it
exactly from the truth table: 2 p (1 - p), p being the share of states in which it is 1. A net
that is held in some states (the inner node of a series stack) keeps the value that it last had,
so its probability is counted along a seeded sequence of SEQUENCE vectors, taken as a ring so that
the value held at the start is the one left at the end. The weight of a net in the objective is
its transition probability times VDD squared over two.
"""
import argparse
import random

from sedge.cdl import CellError, load_cell
from sedge.logic import HELD, LogicError, truth_table

# the supply of the library's objective, V
VDD = 1.2
# inputs enumerated exactly, as the plan states; a wider cell is refused
MAX_INPUTS = 5
# vectors in the seeded sequence along which a held net's changes are counted, and its seed
SEQUENCE = 4096
SEED = 1


def transition_probabilities(cell, length=SEQUENCE, seed=SEED):
    """{net: probability that it differs between two independent input vectors}, inputs included
    and the rails left out. Raises LogicError where the evaluator finds a floating output or gate
    net, or a fight, in any input state."""
    if len(cell.inputs) > MAX_INPUTS:
        raise LogicError(f"{cell.name}: {len(cell.inputs)} inputs, more than the {MAX_INPUTS} that are enumerated")
    if length < 2:
        raise LogicError(f"{cell.name}: a sequence of {length} vectors counts no change")
    table = truth_table(cell)
    states = list(table)
    nets = list(cell.inputs) + [net for net in cell.nets()
                                if net not in cell.inputs and net not in (cell.power, cell.ground)]
    sequence = None
    found = {}
    for net in nets:
        if net in cell.inputs:
            values = [levels[cell.inputs.index(net)] for levels in states]
        else:
            values = [table[levels][net] for levels in states]
        if all(value is not HELD for value in values):
            share = sum(values) / len(values)
            found[net] = 2 * share * (1 - share)
            continue
        if all(value is HELD for value in values):
            raise LogicError(f"{cell.name}: {net} is held in every input state, so it never switches")
        if sequence is None:
            draw = random.Random(seed)
            sequence = [draw.randrange(len(states)) for _ in range(length)]
        # the ring: start from the value that the sequence leaves behind
        last = next((values[index] for index in reversed(sequence) if values[index] is not HELD), HELD)
        if last is HELD:
            raise LogicError(f"{cell.name}: {net} is held in every state of the {length}-vector sequence")
        changes = 0
        for index in sequence:
            value = values[index]
            if value is HELD:
                continue
            changes += value != last
            last = value
        found[net] = changes / length
    return found


def weights(cell, vdd=VDD, **options):
    """{net: transition probability times vdd squared over two}, in V2."""
    return {net: probability * vdd * vdd / 2 for net, probability in transition_probabilities(cell, **options).items()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sedge activity",
                                     description="transition probability and energy weight of every net of a cell")
    parser.add_argument("cell")
    options = parser.parse_args(argv)
    try:
        cell = load_cell(options.cell)
        probabilities = transition_probabilities(cell)
    except CellError as error:
        raise SystemExit(f"sedge activity: {error}")
    print(f"{cell.name}: transition probability and weight (V2) at {VDD} V")
    for net, probability in probabilities.items():
        print(f"  {net:12s} {probability:.4f} {probability * VDD * VDD / 2:.4f}")
    return 0
