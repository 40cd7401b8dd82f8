"""The synthesiser's optimum found again by exhaustive search.

Placements. Every legal placement of the cell is listed by backtracking over the devices of each
row, with the rules of the placement model (one device a column in each row, shared diffusion
between neighbours, one gate net a column, interchangeable devices in schematic order, empty
columns only between used ones, the lesser rank in the first column of a mirror pair, and room
for the nets crossing each column boundary), and each gets the placement cost that sedge.place
minimises, computed here from its columns and flips. The placements are walked as the build
walks them: level by level (a level is the placements of one first placement term) in cost
order, one placement of each class (its columns and the flips of the devices that share a strip,
since the routing model offers both orders of an unshared device), a placement whose class or its
mirror image was already taken being left out, the Metal1-and-poly stages of a level before any
Metal2 model, until a level holds a routable placement. The first
placement cost of that level that routes is routed whole, and its least routed cost is the
optimum.

Routing. Each placement is routed at the widths and in the stages that sedge.build tries. The
routing model of a width and stage is the table of variables and constraints that the router
builds for CP-SAT, read here as data (the model's proto), and it is proved by one of two methods,
chosen by its size.

A model of at most BRANCH_VARIABLES variables is searched by a branch and bound over its choices:
the literals of each net's trunk arrangements, tracks, strip and gate-contact options, pin and
jogs, net by net in the cell's net order, each tried true and then false. After each step every
constraint narrows its variables to the bounds that it allows. A node is dropped at a conflict (a
constraint that no value within the bounds meets) or where the least objective that the bounds
allow, each exactly-one group counted at its cheapest open literal, reaches the best complete
solution found. Once every choice is fixed, the positions that remain (anchors, trunk ends, jog and
pin positions, and the literals that only follow them) are solved by an integer program over the
same table with HiGHS, checked against every constraint in whole numbers, and proved least by a
second program that asks for a solution one unit cheaper. Nothing of CP-SAT is used. The branch
fails past BRANCH_NODES nodes on one model, and hands nothing on to the other method.

A larger model is solved by CP-SAT as the build solves it, and HiGHS proves CP-SAT's answer as one
integer program over the whole table, with at most HIGHS_NODES nodes: an infeasible model must be
proved infeasible, and for a solution of cost C the table must be proved to hold nothing of cost
C - 1 or less, with the bound written exactly (integer_program). A solution that HiGHS finds
where CP-SAT found none, or one cheaper than C, is reported as Different.

The best solution is drawn and its cost taken from sedge.cost, which must equal the model's
objective. The result is compared with the build's in objective, energy, width and routing stage
(verdict). The enumerator confirms CP-SAT's search within the router's model, and not the model
itself: a layout that the model cannot express is missed by both.
"""
import argparse
import contextlib
import itertools
import json
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy
from ortools.sat.python import cp_model
from scipy.optimize._highspy import _core as _highspy
from scipy.sparse import coo_matrix

from sedge import cost as costs
from sedge.build import BUILD, EXTRA_SITES, ROUNDS, column_bound, kept, load_solved, width_bound
from sedge.cdl import CellError
from sedge.place import OBJECTIVES, Placement, SolveError, interchangeable, mirrored, ranks, run_solver
from sedge.route import ROUTE_LIMIT, STAGES, Geometry, Router, least_sites, placement_terms
from sedge.template import load_template
from sedge.weights import objective_weights

# A routing model of at most BRANCH_VARIABLES variables is searched by the branch over its
# choices, with at most BRANCH_NODES nodes; a larger one is proved by HiGHS as one integer program,
# with at most HIGHS_NODES branch-and-bound nodes a program. The small cells' models have at most
# 394 variables and need at most 2,843 nodes (the inverter's first); the XOR's have 836 to 9,415
# variables, and HiGHS took 5,111 nodes on its 8-site Metal2 model (a run of the landing that set
# these figures).
BRANCH_VARIABLES = 500
BRANCH_NODES = 5_000
HIGHS_NODES = 20_000
INFINITY = float("inf")
# the least bound of a one-sided linear constraint
LOWEST = -(2 ** 62)


class EnumerationError(Exception):
    pass


# placements

def legal_placements(cell, max_count=None, count=None, terms=None):
    """Every legal placement as (columns, flips), in no particular order: of at most max_count
    columns, or of exactly count columns. With terms, a placement must also leave every column
    boundary the tracks that its crossing nets need (room_left)."""
    devices = cell.devices
    rows = {kind: [device for device in devices if device.kind == kind] for kind in ("n", "p")}
    span = max(1, 2 * max(len(row) for row in rows.values()))
    limit = min(span, count or max_count or span)
    before = {}
    for same in interchangeable(devices):
        for first, second in zip(same, same[1:]):
            before[second.name] = first.name
    rank = ranks(devices)
    order = rows["n"] + rows["p"]
    columns, flips = {}, {}
    taken = {"n": {}, "p": {}}       # column: device, in each row
    found = []

    def sides(device, flipped):
        return (device.source, device.drain) if flipped else (device.drain, device.source)

    def fits(device, column, flipped):
        row = taken[device.kind]
        if column in row:
            return False
        if device.name in before and (before[device.name] not in columns or columns[before[device.name]] >= column):
            return False
        left, right = sides(device, flipped)
        neighbour = row.get(column - 1)
        if neighbour is not None and sides(neighbour, flips[neighbour.name])[1] != left:
            return False
        neighbour = row.get(column + 1)
        if neighbour is not None and sides(neighbour, flips[neighbour.name])[0] != right:
            return False
        other = taken["p" if device.kind == "n" else "n"].get(column)
        return other is None or other.gate == device.gate

    def complete():
        last = max(columns.values()) + 1
        if count is not None and last != count:
            return
        used = set(columns.values())
        for position in range(last):
            if position in used:
                continue
            if position in (0, last - 1) or position - 1 not in used or position + 1 not in used:
                return
        # of a placement and its mirror image, the one whose first column holds the lesser rank
        ends = [min(rank[name] for name, column in columns.items() if column == end) for end in (0, last - 1)]
        if ends[0] > ends[1]:
            return
        if terms is not None and any(room < 0 for room in room_left(cell, columns, flips, terms)):
            return
        found.append((dict(columns), dict(flips)))

    def place(index):
        if index == len(order):
            complete()
            return
        device = order[index]
        for column in range(limit):
            for flipped in (False, True):
                if fits(device, column, flipped):
                    columns[device.name], flips[device.name] = column, flipped
                    taken[device.kind][column] = device
                    place(index + 1)
                    del taken[device.kind][column], columns[device.name], flips[device.name]

    place(0)
    return found


def room_left(cell, columns, flips, terms):
    """The tracks left over at each boundary between two columns, from the left: the signal tracks,
    less those that the strip's NMOS and PMOS Metal1 block, less the signal nets with terminals on
    both sides that have no terminal on the strip and no gate line in both columns."""
    rails = (cell.power, cell.ground)
    places = {}
    for device in cell.devices:
        column, flipped = columns[device.name], flips[device.name]
        right, left = (device.drain, device.source) if flipped else (device.source, device.drain)
        places.setdefault(device.gate, []).append((2 * column, device))
        places.setdefault(left, []).append((2 * column - 1, device))
        places.setdefault(right, []).append((2 * column + 1, device))
    count = max(columns.values()) + 1
    room = []
    for k in range(count - 1):
        boundary = 2 * k + 1
        blocked = {"n": 0, "p": 0}
        for device in cell.devices:
            column, flipped = columns[device.name], flips[device.name]
            for terminal, position in (("drain", 2 * column + (1 if flipped else -1)),
                                       ("source", 2 * column + (-1 if flipped else 1))):
                if position == boundary:
                    blocked[device.kind] = max(blocked[device.kind], terms.blocked[device.name, terminal])
        crossing = 0
        for net, spots in places.items():
            if net in rails:
                continue
            positions = [position for position, _ in spots]
            if not min(positions) < boundary < max(positions) or boundary in positions:
                continue
            gates = {position for position, device in spots if position % 2 == 0 and device.gate == net}
            if 2 * k in gates and 2 * k + 2 in gates:
                continue
            crossing += 1
        room.append(terms.tracks - blocked["n"] - blocked["p"] - crossing)
    return room


def placement_cost(cell, columns, flips, objective, terms):
    """The tuple that sedge.place minimises, in the order of its terms."""
    devices = cell.devices
    count = max(columns.values()) + 1
    lines = len(set(columns.values()))
    estimate = terms.constant
    by_column = {}
    for device in devices:
        by_column[device.kind, columns[device.name]] = device
    for (kind, column), first in by_column.items():
        second = by_column.get((kind, column + 1))
        if second is not None:
            net = first.drain if flips[first.name] else first.source
            estimate += terms.shared.get((first.name, second.name, net), 0)
    for net in cell.nets():
        if net in (cell.power, cell.ground):
            continue
        touching = [columns[device.name] for device in devices if net in (device.gate, device.drain, device.source)]
        estimate += terms.span.get(net, 0) * (max(touching) - min(touching))
    return (estimate, count, lines) if objective == "energy" else (count, lines, estimate)


def levels(cell, objective, terms, max_count=None):
    """(cost, [Placement]) in cost order, one level at a time. For the area objective the
    placements are listed one column count at a time, since every placement of fewer columns
    costs less; for the energy objective all of at most max_count columns at once."""
    span = max(1, 2 * max(sum(1 for device in cell.devices if device.kind == kind) for kind in ("n", "p")))
    batches = [dict(count=count) for count in range(1, span + 1)] if objective == "area" else [dict(max_count=max_count)]
    for batch in batches:
        grouped = {}
        for columns, flips in legal_placements(cell, terms=terms, **batch):
            value = placement_cost(cell, columns, flips, objective, terms)
            grouped.setdefault(value, []).append(Placement(columns, flips, max(columns.values()) + 1, value, 0.0))
        for value, placements in sorted(grouped.items()):
            yield value, sorted(placements, key=Placement.key)


# the search over one routing model

class Table:
    """The variables and constraints of a built model, read from its proto."""

    def __init__(self, proto):
        self.low = []
        self.high = []
        for variable in proto.variables:
            domain = list(variable.domain)
            if len(domain) != 2:
                raise EnumerationError(f"a variable of domain {domain} is not one interval")
            self.low.append(domain[0])
            self.high.append(domain[1])
        self.constraints = []
        self.exactly = []
        for constraint in proto.constraints:
            enforcement = list(constraint.enforcement_literal)
            if constraint.has_bool_or():
                self.constraints.append(("clause", [_negate(literal) for literal in enforcement]
                                         + list(constraint.bool_or.literals)))
            elif constraint.has_bool_and():
                for literal in constraint.bool_and.literals:
                    self.constraints.append(("clause", [_negate(item) for item in enforcement] + [literal]))
            elif constraint.has_exactly_one() or constraint.has_at_most_one():
                if enforcement:
                    raise EnumerationError("an enforced at-most-one constraint is not read")
                literals = list((constraint.exactly_one if constraint.has_exactly_one() else constraint.at_most_one).literals)
                self.constraints.append(("most_one", literals))
                if constraint.has_exactly_one():
                    self.constraints.append(("clause", literals))
                    self.exactly.append(("clause", literals))
            elif constraint.has_linear():
                domain = list(constraint.linear.domain)
                if len(domain) != 2:
                    raise EnumerationError(f"a linear constraint of domain {domain} is not one interval")
                self.constraints.append(("linear", enforcement, list(constraint.linear.vars),
                                         list(constraint.linear.coeffs), domain[0], domain[1]))
            elif constraint.has_lin_max():
                if enforcement:
                    raise EnumerationError("an enforced maximum is not read")
                target = _expression(constraint.lin_max.target)
                self.constraints.append(("max", target, [_expression(item) for item in constraint.lin_max.exprs]))
            else:
                raise EnumerationError(f"a constraint of the model is of a kind that the enumerator does not read: {constraint}")
        objective = proto.objective
        if list(objective.domain) or objective.scaling_factor not in (0, 1):
            raise EnumerationError("the objective is scaled or bounded")
        self.objective = list(zip(objective.vars, objective.coeffs))
        if objective.offset != int(objective.offset):
            raise EnumerationError(f"the objective's offset {objective.offset} is not a whole number")
        self.offset = int(objective.offset)
        self.holds = lambda assignment: _holds(self, assignment)
        self.value = lambda assignment: self.offset + sum(coefficient * assignment[variable]
                                                          for variable, coefficient in self.objective)
        self.watch = [[] for _ in self.low]
        for index, constraint in enumerate(self.constraints):
            for variable in _variables(constraint):
                self.watch[variable].append(index)


def _holds(table, assignment):
    """Every constraint of the table met by a whole assignment, in whole numbers."""
    def truth(literal):
        value = assignment[_index(literal)]
        return value if literal >= 0 else 1 - value

    for constraint in table.constraints:
        kind = constraint[0]
        if kind == "clause":
            if not any(truth(literal) for literal in constraint[1]):
                return False
        elif kind == "most_one":
            if sum(truth(literal) for literal in constraint[1]) > 1:
                return False
        elif kind == "linear":
            _, enforcement, variables, coefficients, low, high = constraint
            if all(truth(literal) for literal in enforcement):
                activity = sum(coefficient * assignment[variable] for variable, coefficient in zip(variables, coefficients))
                if not low <= activity <= high:
                    return False
        else:
            _, target, expressions = constraint
            value = sum(c * assignment[v] for v, c in zip(target[0], target[1])) + target[2]
            if value != max(sum(c * assignment[v] for v, c in zip(item[0], item[1])) + item[2] for item in expressions):
                return False
    for variable, value in enumerate(assignment):
        if not table.low[variable] <= value <= table.high[variable]:
            return False
    return True


def _negate(literal):
    return -literal - 1


def _expression(proto):
    return list(proto.vars), list(proto.coeffs), proto.offset


def _variables(constraint):
    kind = constraint[0]
    if kind in ("clause", "most_one"):
        return {_index(literal) for literal in constraint[1]}
    if kind == "linear":
        return {_index(literal) for literal in constraint[1]} | set(constraint[2])
    target, expressions = constraint[1], constraint[2]
    return set(target[0]).union(*(set(item[0]) for item in expressions))


def _index(literal):
    return literal if literal >= 0 else -literal - 1


class Conflict(Exception):
    pass


class Search:
    """Branch and bound over one table, with bounds narrowed after every step."""

    def __init__(self, table, order, limit, node_limit=HIGHS_NODES):
        self.table = table
        self.node_limit = node_limit
        self.low, self.high = list(table.low), list(table.high)
        self.order = order
        self.limit = limit
        self.nodes = 0
        self.leaves = 0
        self.solves = 0
        self.trail = []
        self.best = INFINITY
        self.solution = None
        self.coefficient = {variable: value for variable, value in table.objective}
        # exactly-one groups of plain literals, each objective literal counted in one group at most
        self.groups, grouped = [], set()
        for constraint in table.constraints:
            if constraint[0] == "most_one" and ("clause", constraint[1]) in table.exactly:
                literals = constraint[1]
                if all(literal >= 0 for literal in literals) and not grouped & set(literals) \
                        and any(literal in self.coefficient for literal in literals):
                    self.groups.append(literals)
                    grouped.update(literals)
        self.loose = [(variable, value) for variable, value in table.objective if variable not in grouped]

    # bounds

    def literal_value(self, literal):
        """1 true, 0 false, None open."""
        return _fixed_value(self.low, self.high, literal)

    def set(self, variable, low, high, queue):
        low, high = max(low, self.low[variable]), min(high, self.high[variable])
        if low > high:
            raise Conflict
        if (low, high) != (self.low[variable], self.high[variable]):
            self.trail.append((variable, self.low[variable], self.high[variable]))
            self.low[variable], self.high[variable] = low, high
            queue.append(variable)

    def make(self, literal, queue):
        variable = _index(literal)
        value = 1 if literal >= 0 else 0
        self.set(variable, value, value, queue)

    def undo(self, mark):
        while len(self.trail) > mark:
            variable, low, high = self.trail.pop()
            self.low[variable], self.high[variable] = low, high

    def bounds(self, variables, coefficients, offset=0):
        return _span(self.low, self.high, variables, coefficients, offset)

    # constraints

    def propagate(self, queue):
        """Narrow every constraint of the changed variables until nothing changes; False at a conflict."""
        pending = set()
        try:
            while queue or pending:
                while queue:
                    pending.update(self.table.watch[queue.pop()])
                index = pending.pop()
                self.narrow(self.table.constraints[index], queue)
        except Conflict:
            return False
        return True

    def narrow(self, constraint, queue):
        kind = constraint[0]
        if kind == "clause":
            open_literal = None
            for literal in constraint[1]:
                value = self.literal_value(literal)
                if value == 1:
                    return
                if value is None:
                    if open_literal is not None:
                        return
                    open_literal = literal
            if open_literal is None:
                raise Conflict
            self.make(open_literal, queue)
        elif kind == "most_one":
            true = [literal for literal in constraint[1] if self.literal_value(literal) == 1]
            if len(true) > 1:
                raise Conflict
            if true:
                for literal in constraint[1]:
                    if literal != true[0] and self.literal_value(literal) is None:
                        self.make(_negate(literal), queue)
        elif kind == "linear":
            _, enforcement, variables, coefficients, low, high = constraint
            open_literals = []
            for literal in enforcement:
                value = self.literal_value(literal)
                if value == 0:
                    return
                if value is None:
                    open_literals.append(literal)
            least, most = self.bounds(variables, coefficients)
            if open_literals:
                if len(open_literals) == 1 and (least > high or most < low):
                    self.make(_negate(open_literals[0]), queue)
                return
            if least > high or most < low:
                raise Conflict
            for variable, coefficient in zip(variables, coefficients):
                if coefficient > 0:
                    rest_least = least - coefficient * self.low[variable]
                    rest_most = most - coefficient * self.high[variable]
                    self.set(variable, -((rest_most - low) // coefficient), (high - rest_least) // coefficient, queue)
                else:
                    rest_least = least - coefficient * self.high[variable]
                    rest_most = most - coefficient * self.low[variable]
                    self.set(variable, -((high - rest_least) // -coefficient), (rest_most - low) // -coefficient, queue)
                least, most = self.bounds(variables, coefficients)
        else:
            _, target, expressions = constraint
            spans = [self.bounds(*expression) for expression in expressions]
            # the target is the greatest expression: at least every least, at most the greatest most
            target_least, target_most = self.bounds(*target)
            if len(target[0]) != 1:
                raise EnumerationError("a maximum whose target is not one variable is not read")
            variable, coefficient, offset = target[0][0], target[1][0], target[2]
            if coefficient != 1:
                raise EnumerationError("a maximum whose target is scaled is not read")
            self.set(variable, max(least for least, _ in spans) - offset, max(most for _, most in spans) - offset, queue)
            # each expression is at most the target
            for expression in expressions:
                self.narrow(("linear", [], expression[0] + [variable], expression[1] + [-1], LOWEST,
                             offset - expression[2]), queue)

    # search

    def least_objective(self):
        """The least objective that the bounds allow, each exactly-one group of literals counted
        at its cheapest open literal."""
        total = self.table.offset
        for literals in self.groups:
            chosen = [variable for variable in literals if self.low[variable] == 1]
            if chosen:
                total += self.coefficient.get(chosen[0], 0)
            else:
                total += min((self.coefficient.get(variable, 0) for variable in literals if self.high[variable] == 1), default=0)
        for variable, coefficient in self.loose:
            total += coefficient * (self.low[variable] if coefficient > 0 else self.high[variable])
        return total

    def next_variable(self):
        for variable in self.order:
            if self.low[variable] != self.high[variable]:
                return variable
        return None

    def children(self, variable):
        """The branches of a choice: true, then false."""
        if (self.low[variable], self.high[variable]) != (0, 1):
            raise EnumerationError(f"choice {variable} is not an open literal")
        return [(1, 1), (0, 0)]

    def count(self):
        self.nodes += 1
        if self.nodes > self.limit:
            raise EnumerationError(f"the search reached its limit of {self.limit} nodes")

    def run(self):
        """The best complete assignment, or None where the table has none."""
        self.count()
        if not self.propagate(list(range(len(self.low)))):
            return None
        frames = []
        self.descend(frames)
        while frames:
            variable, branches, mark = frames[-1]
            self.undo(mark)
            if not branches:
                frames.pop()
                continue
            low, high = branches.pop(0)
            self.count()
            queue = []
            try:
                self.set(variable, low, high, queue)
            except Conflict:
                continue
            if self.propagate(queue) and self.least_objective() < self.best:
                self.descend(frames)
        return self.solution

    def descend(self, frames):
        variable = self.next_variable()
        if variable is None:
            self.leaves += 1
            found = self.positions()
            if found is not None:
                value = self.value(found)
                if value < self.best:
                    self.best, self.solution = value, found
            return
        frames.append((variable, self.children(variable), len(self.trail)))

    # the positions of a complete choice

    def value(self, assignment):
        return self.table.value(assignment)

    def positions(self):
        """The least-cost values of the variables that the choices leave open (positions and the
        literals that follow them), or None where none exists: HiGHS's least solution, checked
        against every constraint in whole numbers, and then proved least by a second program that
        asks for one a unit cheaper (see integer_program)."""
        found = None
        while True:
            self.solves += 1
            result = integer_program(self.table, self.low, self.high, minimise=found is None,
                                     below=None if found is None else self.value(found), node_limit=self.node_limit)
            if result.solution is None:
                return found
            if found is not None and self.value(result.solution) >= self.value(found):
                raise EnumerationError("HiGHS gave a solution no cheaper than the bound that it was asked to meet")
            found = result.solution


# the integer program over a table

# the base in which the objective bound is written (see integer_program)
DIGIT = 2 ** 12


@dataclass
class Program:
    """An integer program's answer: a whole-number solution of the table (None where HiGHS proved
    that none exists) and HiGHS's branch-and-bound nodes."""
    solution: list | None
    nodes: int


def _span(low, high, variables, coefficients, offset=0):
    least = most = offset
    for variable, coefficient in zip(variables, coefficients):
        if coefficient > 0:
            least += coefficient * low[variable]
            most += coefficient * high[variable]
        else:
            least += coefficient * high[variable]
            most += coefficient * low[variable]
    return least, most


def _fixed_value(low, high, literal):
    variable = _index(literal)
    if low[variable] != high[variable]:
        return None
    return low[variable] if literal >= 0 else 1 - low[variable]


def integer_program(table, low, high, minimise=True, below=None, node_limit=None):
    """A solution of the table within the bounds low and high, by one integer program of HiGHS
    (through SciPy) over the variables that the bounds leave open; the others keep their value.
    minimise asks for the least objective, and otherwise any solution is taken. below asks for an
    objective of at most below - 1.

    The bound is exact. The objective's coefficients reach about 1.5e12, and one unit of such a row
    lies far inside HiGHS's tolerances. So the bound is not one row alone: the objective's
    coefficients are written in base DIGIT (4096), each digit position d gets a row of its own,
    and with slack digits u_d >= 0 and whole carries k_d the rows say
        (digit-d part of the objective) + u_d + k_(d-1) - DIGIT * k_d = digit d of (below - 1),
    whose sum over d, each times DIGIT ** d, is objective + u = below - 1 with u >= 0. Every such
    row has whole coefficients of at most DIGIT, so a whole point that breaks one breaks it by at
    least 1/4096 of its largest coefficient, over 2,000 times HiGHS's primal feasibility tolerance
    of 1e-7, and no whole point of cost below or more meets them all. The objective is also given
    as one row, at most below - 1, which the digit rows imply in whole numbers: it removes no
    solution (its tolerance can only let more through), and it lets HiGHS's bound propagation see
    the bound whole. On the XOR's 8-site Metal2 model the digit rows alone took HiGHS 715 s and
    both together 110 s (probe runs, with other runs beside them).

    The solution is checked against every constraint of the table in whole numbers, and against
    the bound; a solution that fails either, or any end of HiGHS but a solution or a proof that
    none exists (its node limit among them), raises EnumerationError."""
    free = [variable for variable in range(len(low)) if low[variable] != high[variable]]
    fixed = list(low)
    coefficient = {}
    for variable, value in table.objective:
        coefficient[variable] = coefficient.get(variable, 0) + value
    open_variables = set(free)
    rest = table.offset + sum(value * fixed[variable] for variable, value in coefficient.items()
                              if variable not in open_variables)

    def checked(assignment):
        if not table.holds(assignment):
            raise EnumerationError("HiGHS's solution breaks a constraint of the table in whole numbers")
        if below is not None and table.value(assignment) >= below:
            raise EnumerationError(f"HiGHS's solution costs {table.value(assignment)}, not under the bound {below}")
        return assignment

    if not free:
        if not table.holds(fixed) or (below is not None and rest >= below):
            return Program(None, 0)
        return Program(fixed, 0)
    column = {variable: index for index, variable in enumerate(free)}
    lower = [low[variable] for variable in free]
    upper = [high[variable] for variable in free]
    rows, columns, values, lows, highs = [], [], [], [], []

    def add(terms, constant, least, most):
        """One row: least <= constant + sum of terms <= most, terms over columns."""
        row = len(lows)
        for index, factor in terms.items():
            if factor:
                rows.append(row)
                columns.append(index)
                values.append(factor)
        lows.append(-numpy.inf if least is None else least - constant)
        highs.append(numpy.inf if most is None else most - constant)

    def literal_terms(literal):
        """(terms, constant) of a literal's value."""
        variable = _index(literal)
        if variable not in column:
            return {}, (fixed[variable] if literal >= 0 else 1 - fixed[variable])
        return ({column[variable]: 1}, 0) if literal >= 0 else ({column[variable]: -1}, 1)

    def linear_terms(variables, factors):
        terms, constant = {}, 0
        for variable, factor in zip(variables, factors):
            if variable in column:
                terms[column[variable]] = terms.get(column[variable], 0) + factor
            else:
                constant += factor * fixed[variable]
        return terms, constant

    for constraint in table.constraints:
        kind = constraint[0]
        if kind in ("clause", "most_one"):
            terms, constant = {}, 0
            for literal in constraint[1]:
                more, extra = literal_terms(literal)
                for index, factor in more.items():
                    terms[index] = terms.get(index, 0) + factor
                constant += extra
            if not terms:
                continue
            if kind == "clause":
                add(terms, constant, 1, None)
            else:
                add(terms, constant, None, 1)
        elif kind == "linear":
            _, enforcement, variables, factors, least, most = constraint
            if any(_fixed_value(low, high, literal) == 0 for literal in enforcement):
                continue
            open_literals = [literal for literal in enforcement if _fixed_value(low, high, literal) is None]
            terms, constant = linear_terms(variables, factors)
            reach_low, reach_high = _span(low, high, variables, factors)
            least = None if least <= LOWEST else least
            most = None if most >= -LOWEST else most
            if not open_literals:
                if terms:
                    add(terms, constant, least, most)
                continue
            # enforced by open literals: relaxed by the reach of the activity where one is false
            for bound, side in ((most, "high"), (least, "low")):
                if bound is None:
                    continue
                reach = reach_high - bound if side == "high" else bound - reach_low
                if reach <= 0:
                    continue
                row = dict(terms)
                extra = 0
                for literal in open_literals:
                    # reach times (1 - literal)
                    index = column[_index(literal)]
                    sign = 1 if literal >= 0 else -1
                    off = reach if literal >= 0 else 0
                    step = reach * sign if side == "high" else -reach * sign
                    row[index] = row.get(index, 0) + step
                    extra += off if side == "high" else -off
                if side == "high":
                    add(row, constant, None, bound + extra)
                else:
                    add(row, constant, bound + extra, None)
        else:
            _, target, expressions = constraint
            variable = target[0][0]
            items = []
            for expression in expressions:
                if len(expression[0]) != 1 or expression[1] != [1] or expression[2] != 0 or target[2] != 0:
                    raise EnumerationError("a maximum over other than plain literals is not read")
                items.append(expression[0][0])
            if not any(item in column for item in items + [variable]):
                continue
            for item in items:
                terms, constant = linear_terms((variable, item), (1, -1))
                if terms:
                    add(terms, constant, 0, None)
            terms, constant = linear_terms([variable] + items, [1] + [-1] * len(items))
            if terms:
                add(terms, constant, None, 0)
    cost = numpy.zeros(len(free))
    if minimise:
        for variable, value in coefficient.items():
            if variable in column:
                cost[column[variable]] += value
    if below is not None:
        whole = {column[variable]: value for variable, value in coefficient.items() if variable in column and value}
        if whole:
            add(whole, 0, None, below - 1 - rest)
        _bound_rows(below - 1 - rest, [(column[variable], value) for variable, value in coefficient.items()
                                       if variable in column and value], lower, upper, add)
    matrix = coo_matrix((values, (rows, columns)), shape=(len(lows), len(lower))).tocsc()
    cost = numpy.concatenate([cost, numpy.zeros(len(lower) - len(free))])
    status, x, nodes = _highs(cost, matrix, lows, highs, lower, upper, node_limit)
    if status == "infeasible":
        return Program(None, nodes)
    found = list(fixed)
    for variable, value in zip(free, x):
        found[variable] = int(round(value))
    return Program(checked(found), nodes)


def _highs(cost, matrix, lows, highs, lower, upper, node_limit):
    """("solved" or "infeasible", the solution's values, branch-and-bound nodes) of an integer
    program over whole-number columns: least cost subject to lows <= matrix x <= highs and lower <=
    x <= upper. HiGHS runs through SciPy's binding (scipy.optimize._highspy, the one that
    scipy.optimize.milp drives; milp itself does not give the node count of an infeasible
    program), single-threaded, with its default seed, no gap and no time limit. Any other end,
    its node limit among them, raises EnumerationError."""
    rows, width = matrix.shape
    lp = _highspy.HighsLp()
    lp.num_col_ = width
    lp.num_row_ = rows
    lp.a_matrix_.num_col_ = width
    lp.a_matrix_.num_row_ = rows
    lp.a_matrix_.format_ = _highspy.MatrixFormat.kColwise
    lp.a_matrix_.start_ = matrix.indptr
    lp.a_matrix_.index_ = matrix.indices
    lp.a_matrix_.value_ = matrix.data.astype(float)
    lp.col_cost_ = numpy.asarray(cost, dtype=float)
    lp.col_lower_ = numpy.asarray(lower, dtype=float)
    lp.col_upper_ = numpy.asarray(upper, dtype=float)
    lp.row_lower_ = numpy.asarray(lows, dtype=float)
    lp.row_upper_ = numpy.asarray(highs, dtype=float)
    lp.integrality_ = [_highspy.HighsVarType.kInteger] * width
    solver = _highspy._Highs()
    options = _highspy.HighsOptions()
    options.output_flag = False
    options.threads = 1
    options.mip_rel_gap = 0.0
    options.mip_abs_gap = 0.0
    if node_limit is not None:
        # HiGHS stops once its count of nodes reaches mip_max_nodes, so a program that ends within
        # node_limit nodes ends before node_limit + 1
        options.mip_max_nodes = node_limit + 1
    if solver.passOptions(options) != _highspy.HighsStatus.kOk or solver.passModel(lp) != _highspy.HighsStatus.kOk:
        raise EnumerationError("HiGHS did not take the integer program")
    with _quiet():
        solver.run()
    status = solver.getModelStatus()
    nodes = solver.getInfo().mip_node_count
    if status == _highspy.HighsModelStatus.kInfeasible:
        return "infeasible", None, nodes
    if status == _highspy.HighsModelStatus.kOptimal:
        return "solved", list(solver.getSolution().col_value), nodes
    if node_limit is not None and nodes > node_limit:
        raise EnumerationError(f"HiGHS reached its node limit of {node_limit} ({solver.modelStatusToString(status)})")
    raise EnumerationError(f"HiGHS ended its integer program: {solver.modelStatusToString(status)}")


@contextlib.contextmanager
def _quiet():
    """Standard output closed at the file descriptor, for a debugging line that HiGHS prints there
    whatever its output flag says."""
    sys.stdout.flush()
    saved = os.dup(1)
    try:
        with open(os.devnull, "w") as sink:
            os.dup2(sink.fileno(), 1)
            yield
    finally:
        os.dup2(saved, 1)
        os.close(saved)


def _bound_rows(bound, terms, lower, upper, add):
    """Rows that hold where sum of factor * column over terms is at most bound, in base DIGIT with
    slack digits and carries, as integer_program states. New columns are appended to lower and
    upper."""
    if not terms:
        if bound < 0:
            # no open variable carries the objective, and its fixed part breaks the bound
            index = len(lower)
            lower.append(0)
            upper.append(0)
            add({index: 1}, 0, 1, None)
        return
    top = 0
    while any(abs(factor) >= DIGIT ** (top + 1) for _, factor in terms):
        top += 1
    digits = range(top + 1)
    bound_digits = [(bound // DIGIT ** d) % DIGIT for d in range(top)] + [bound // DIGIT ** top]

    def part(factor, d):
        magnitude = abs(factor) // DIGIT ** d
        magnitude = magnitude if d == top else magnitude % DIGIT
        return magnitude if factor > 0 else -magnitude

    carry_low = carry_high = 0
    carry = None
    for d in digits:
        row = {}
        least = most = 0
        for index, factor in terms:
            piece = part(factor, d)
            if piece:
                row[index] = row.get(index, 0) + piece
                least += piece * (lower[index] if piece > 0 else upper[index])
                most += piece * (upper[index] if piece > 0 else lower[index])
        if carry is not None:
            row[carry] = 1
        slack = len(lower)
        if d < top:
            lower.append(0)
            upper.append(DIGIT - 1)
            row[slack] = 1
            following = len(lower)
            low_carry = -((-(least + carry_low - bound_digits[d])) // DIGIT)
            high_carry = (most + DIGIT - 1 + carry_high - bound_digits[d]) // DIGIT
            lower.append(low_carry)
            upper.append(high_carry)
            row[following] = -DIGIT
            add(row, 0, bound_digits[d], bound_digits[d])
            carry, carry_low, carry_high = following, low_carry, high_carry
        else:
            # the top slack digit takes what is left
            lower.append(0)
            upper.append(max(0, bound_digits[d] - least - carry_low))
            row[slack] = 1
            add(row, 0, bound_digits[d], bound_digits[d])


def describe_placement(key):
    """A placement's key in a line: each device's column, with an asterisk where it is flipped."""
    return " ".join(f"{device}@{column}{'*' if flipped else ''}" for device, column, flipped in key)


def choices(router, cell):
    """The literals of the routing model's choices: the order of each unshared device first, then
    net by net in the cell's net order each net's trunk arrangements and tracks, its strips' and
    gate contacts' options, its pin and its jogs. The model's other variables (positions, and
    literals that follow them) are left to the integer program of each complete choice."""
    by_net = {net: [] for net in cell.nets()}
    for option in router.options:
        by_net[option.net].append(option.literal.Index())
    for segment in router.segments:
        by_net[segment.net].append(segment.active.Index())
        by_net[segment.net].extend(literal.Index() for literal in segment.tracks.values())
        if segment.pin is not None:
            by_net[segment.net].append(segment.pin.Index())
    for jog in router.jogs:
        by_net[jog.net].append(jog.active.Index())
        by_net[jog.net].extend(literal.Index() for literal in jog.pairs.values())
    orders = [literal.Index() for literal in router.orders.values()]
    return list(dict.fromkeys(orders + [variable for net in cell.nets() for variable in by_net[net]]))


# the enumeration

class Different(EnumerationError):
    """A result of the enumerator that the solver's does not equal."""


def prove(table, claim, node_limit=HIGHS_NODES):
    """HiGHS's proof of CP-SAT's answer on one table, as one integer program over the whole table:
    claim is CP-SAT's solution (every variable's value, in the proto's order), or None where CP-SAT
    found the table infeasible. An infeasible claim must be proved infeasible; a solution of cost C
    must meet every constraint in whole numbers, and the table must be proved to hold nothing
    cheaper than C (integer_program with below C). Different where HiGHS finds what CP-SAT did
    not; the nodes of HiGHS's branch and bound."""
    search = Search(table, [], 0)
    refuted = not search.propagate(list(range(len(table.low))))
    if claim is not None:
        if len(claim) != len(table.low) or not table.holds(claim):
            raise EnumerationError("the solver's solution breaks a constraint of the table in whole numbers")
        if refuted:
            raise EnumerationError("the table's bounds refute a solution that meets all its constraints")
        cost = search.value(claim)
        result = integer_program(table, search.low, search.high, minimise=False, below=cost, node_limit=node_limit)
        if result.solution is not None:
            raise Different(f"HiGHS found a solution of cost {search.value(result.solution)}, under the solver's {cost}")
        return result.nodes
    if refuted:
        return 0
    result = integer_program(table, search.low, search.high, minimise=False, node_limit=node_limit)
    if result.solution is not None:
        raise Different(f"the solver found the model infeasible, and HiGHS found a solution of cost "
                        f"{search.value(result.solution)}")
    return result.nodes


class Enumeration:
    """The optimum of one cell and objective by exhaustive search, with its record."""

    def __init__(self, cell, template, objective=None, bound=None, rounds=ROUNDS, weights=None,
                 branch_variables=BRANCH_VARIABLES, branch_nodes=BRANCH_NODES, highs_nodes=HIGHS_NODES, echo=None):
        self.cell = cell
        self.template = template
        self.objective = objective or cell.objective
        if self.objective not in OBJECTIVES:
            raise EnumerationError(f"{cell.name}: objective {self.objective!r} is not one of {', '.join(OBJECTIVES)}")
        self.bound = bound
        self.rounds = rounds
        self.branch_variables = branch_variables
        self.branch_nodes = branch_nodes
        self.highs_nodes = highs_nodes
        self.echo = echo
        self.g = Geometry(template)
        self.weights = weights or objective_weights(cell, self.objective, self.g.unit)
        self.terms = placement_terms(cell, self.g, self.weights)
        self.nodes = 0
        self.solves = 0
        self.models = 0
        self.placements = 0
        self.spent = False
        self.record = []

    def prove_model(self, router, table, what):
        """(solution, cost, method, nodes) of one routing model, the solution None where the model
        has none: the branch over its choices for a model of at most branch_variables variables,
        and otherwise CP-SAT's answer proved by HiGHS."""
        if len(table.low) <= self.branch_variables:
            search = Search(table, choices(router, self.cell), self.branch_nodes, self.highs_nodes)
            try:
                solution = search.run()
            except EnumerationError as error:
                raise EnumerationError(f"{self.cell.name}: the branch over the {what}: {error}") from error
            finally:
                self.nodes += search.nodes
                self.solves += search.solves
            return solution, search.best, "branch", search.nodes
        solver, status = run_solver(router.model, ROUTE_LIMIT, f"{self.cell.name}: routing the {what}")
        claim = None if status == cp_model.INFEASIBLE else list(solver.ResponseProto().solution)
        try:
            nodes = prove(table, claim, self.highs_nodes)
        except Different as error:
            raise Different(f"{self.cell.name}: the {what}: {error}") from error
        except EnumerationError as error:
            raise EnumerationError(f"{self.cell.name}: HiGHS on the {what}: {error}") from error
        self.solves += 1
        cost = None if claim is None else table.value(claim)
        return claim, cost, "HiGHS", nodes

    def route(self, placement, sites, stages):
        """The routed result of a placement at one width, through the given stages in turn; None
        where none routes."""
        for stage in stages:
            begin = time.perf_counter()
            router = Router(self.cell, placement, self.template, sites, stage, self.weights)
            router.build()
            table = Table(router.model.Proto())
            what = f"{stage} model of placement {describe_placement(placement.key())} at {sites} sites"
            solution, cost, method, nodes = self.prove_model(router, table, what)
            self.models += 1
            self.record.append({"placement": placement.key(), "sites": sites, "stage": stage, "method": method,
                                "variables": len(table.low), "nodes": nodes,
                                "wall_s": round(time.perf_counter() - begin, 1), "routed": solution is not None,
                                "cost": cost})
            if self.echo is not None:
                self.echo(model_line(self.record[-1]))
            if solution is None:
                continue
            routed = router.extract(lambda variable: solution[variable.Index()],
                                    lambda literal: solution[literal.Index()] == 1, cost, 0, 0.0, {})
            routed.energy = costs.energy(routed, self.cell, self.weights)
            evaluated = costs.cost(routed, self.g.wire, self.cell, self.weights)
            if evaluated != cost:
                raise EnumerationError(f"{self.cell.name}: the model's objective {cost} of the {what} differs "
                                       f"from its evaluated cost {evaluated}")
            return placement, routed, stage
        return None

    def run(self):
        """(placement, routed cell, stage) of the optimum."""
        if self.objective == "area":
            return self.area()
        return self.energy()

    def route_pass(self, level, stages, beyond=None):
        """The least routed result of the first placement cost of a level that routes in the
        stages, or None. level holds (placement, widths) in cost order, and beyond is the cost of
        the first placement past the rounds, where the level holds one."""
        groups = {}
        for placement, widths in level:
            groups.setdefault(placement.objective, []).append((placement, widths))
        for cost, group in sorted(groups.items()):
            found = []
            for placement, widths in group:
                for sites in widths:
                    result = self.route(placement, sites, stages)
                    if result is not None:
                        found.append(result)
            if found:
                if cost == beyond:
                    raise EnumerationError(f"{self.cell.name}: the rounds end inside the placement cost {list(cost)} "
                                           f"that routes first")
                return min(found, key=lambda item: kept(item[1]))
        return None

    def walk(self, objective, widths_of, describe, max_count=None):
        """The build's search: levels (placements of one first placement term) in cost order,
        each with the Metal1-and-poly stages of every placement before any Metal2 model, within
        the build's count of rounds. One placement of each class (columns and the flips of the
        devices that share a strip) is listed, and a placement whose class or its mirror image was
        taken is left out, as the build's cuts leave it out. The best result, or None."""
        metal2 = bool(self.cell.source.get("metal2"))
        tried, left = set(), self.rounds
        # levels come in cost order, so a level is a run of equal first terms; each is listed
        # only once the one before it is done
        for key, run in itertools.groupby(levels(self.cell, objective, self.terms, max_count),
                                          key=lambda item: item[0][0]):
            placements = [placement for _, group in run for placement in group]
            listed = []
            for placement in placements:
                if placement.class_key(self.cell) in tried:
                    continue
                tried.update((placement.class_key(self.cell), mirrored(self.cell, placement).class_key(self.cell)))
                listed.append(placement)
            fitting = [(placement, widths_of(placement)) for placement in listed]
            fitting = [(placement, widths) for placement, widths in fitting if widths]
            if not fitting:
                if objective == "area":
                    return None
                continue
            fitting.sort(key=lambda item: (item[0].objective, item[0].key()))
            level = fitting[:left]
            self.placements += len(level)
            beyond = fitting[left][0].objective if len(fitting) > left else None
            best = self.route_pass(level, STAGES[:-1], beyond)
            if best is not None:
                return best
            if len(fitting) > left:
                self.spent = True
                if metal2:
                    raise EnumerationError(f"{self.cell.name}: the level of {describe(key)} holds {len(fitting)} "
                                           f"placements, more than the {left} rounds left, and none of those routes "
                                           f"in Metal1 and poly")
                return None
            left -= len(fitting)
            if metal2:
                best = self.route_pass(level, STAGES[-1:])
                if best is not None:
                    return best
        return None

    def area(self):
        first = next(levels(self.cell, "area", self.terms))[1]
        narrowest = min(least_sites(self.cell, placement, self.template) for placement in first)
        for sites in range(narrowest, narrowest + EXTRA_SITES + 1):
            self.placements, self.spent = 0, False
            best = self.walk("area", lambda placement, sites=sites:
                             [sites] if least_sites(self.cell, placement, self.template) <= sites else None,
                             lambda key, sites=sites: f"{key} columns at {sites} sites")
            if best is not None:
                return best
        raise EnumerationError(f"{self.cell.name}: no placement routes within {EXTRA_SITES} sites of the narrowest")

    def energy(self):
        first = next(levels(self.cell, "area", self.terms))[1]
        narrowest = min(least_sites(self.cell, placement, self.template) for placement in first)
        bound = narrowest + 1 if self.bound is None else self.bound
        if bound < narrowest:
            raise EnumerationError(f"{self.cell.name}: the width bound of {bound} sites is under the narrowest "
                                   f"placement's {narrowest}")
        max_count = column_bound(self.cell, first[0], self.template, bound)
        self.spent = False
        best = self.walk("energy", lambda placement: list(range(least_sites(self.cell, placement, self.template),
                                                                bound + 1)),
                         lambda key: f"energy estimate {key} up to {bound} sites", max_count)
        if best is not None:
            return best
        raise EnumerationError(f"{self.cell.name}: no placement of the energy objective routes within {bound} sites, "
                               f"trying {self.rounds} placements")


def verdict(found, solved):
    """CONFIRMED where the enumerator's result (routed cell, stage) equals the solver's in objective,
    energy, width and routing stage, and DIFFERENT otherwise: a build that takes a strap where a
    placement of its level routes in Metal1 and poly differs in its stage."""
    routed, stage = found
    same = (routed.objective, routed.energy, routed.sites, stage) == \
        (solved.objective, solved.energy, solved.sites, solved.stage)
    return "CONFIRMED" if same else "DIFFERENT"


HEADER = (f"  {'placement':<44} {'sites':>5} {'stage':<7} {'method':<7} {'variables':>9} {'nodes':>6} "
          f"{'time s':>7}  result")


def model_line(item):
    """One routing model of an enumeration's record, as its report gives it."""
    result = f"cost {item['cost']}" if item["routed"] else "infeasible"
    return (f"  {describe_placement(item['placement']):<44} {item['sites']:>5} {item['stage']:<7} {item['method']:<7} "
            f"{item['variables']:>9} {item['nodes']:>6} {item['wall_s']:>7.1f}  {result}")


def total_line(enumeration):
    branch = [item for item in enumeration.record if item["method"] == "branch"]
    highs = [item for item in enumeration.record if item["method"] == "HiGHS"]
    return (f"  total: {len(enumeration.record)} routing models of {enumeration.placements} placements; "
            f"{len(branch)} by the branch over choices ({sum(item['nodes'] for item in branch)} nodes), "
            f"{len(highs)} by HiGHS's branch and cut ({sum(item['nodes'] for item in highs)} nodes); "
            f"{sum(item['wall_s'] for item in enumeration.record):.1f} s")


def main(argv=None):
    """Enumerate each cell with its own objective and compare the optimum with the one that the
    build solved, read from the build folder (sedge.build.load_solved); the cell is not solved again."""
    parser = argparse.ArgumentParser(prog="python3 -m sedge enumerate",
                                     description="find a cell's optimum by exhaustive search and compare it with the solver's")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--build", type=Path, default=BUILD, help="build folder that holds the solved cells (default build/)")
    parser.add_argument("--record", type=Path, help="folder to write each cell's verdict and routing models to, as CELL.json")
    options = parser.parse_args(argv)
    template = load_template()
    failed = False
    for name in options.cells:
        enumeration = None
        try:
            cell, _, solved = load_solved(name, options.build)
            bound = width_bound(name, template)
            start = time.perf_counter()
            enumeration = Enumeration(cell, template, bound=bound, echo=lambda line: print(line, flush=True))
            print(f"{name}: routing models, in the build's order\n{HEADER}", flush=True)
            placement, routed, stage = enumeration.run()
            wall = time.perf_counter() - start
        except Different as error:
            print(f"{name}: DIFFERENT: {error}")
            failed = True
            continue
        except (CellError, SolveError, EnumerationError, ValueError) as error:
            print(f"{name}: FAILED: {error}")
            failed = True
            continue
        finally:
            if enumeration is not None:
                print(total_line(enumeration))
        result = verdict((routed, stage), solved)
        if options.record is not None:
            options.record.mkdir(parents=True, exist_ok=True)
            (options.record / f"{name}.json").write_text(json.dumps(
                {"cell": name, "result": result, "objective": routed.objective, "build_objective": solved.objective,
                 "sites": routed.sites, "stage": stage, "placements": enumeration.placements,
                 "total": total_line(enumeration), "models": enumeration.record}, indent=1) + "\n")
        print(f"{name}: {cell.objective} objective; enumerator {wall:.1f} s; optimum {routed.objective} at "
              f"{routed.sites} sites ({stage}), build {solved.objective} at {solved.sites} sites ({solved.stage}): "
              f"{result}")
        failed = failed or result != "CONFIRMED"
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
