"""The synthesiser's optimum found again by exhaustive search.

Placements. Every legal placement of the cell is listed by backtracking over the devices of each
row, with the rules of the placement model (one device a column in each row, shared diffusion
between neighbours, one gate net a column, interchangeable devices in schematic order, empty
columns only between used ones, the lesser rank in the first column of a mirror pair, and room
for the nets crossing each column boundary), and each gets the placement cost that sedge.place
minimises, computed here from its columns and flips. The placements are walked as the build
walks them: level by level (a level is the placements of one first placement term) in cost
order, a placement whose mirror image was already taken being left out, the Metal1-and-poly
stages of a level before any Metal2 model, until a level holds a routable placement. The first
placement cost of that level that routes is routed whole, and its least routed cost is the
optimum.

Routing. Each placement is routed at the widths and in the stages that sedge.build tries. The
routing model of a width and stage is the table of variables and constraints that the router
builds for CP-SAT, read here as data (the model's proto); nothing of CP-SAT's search is used. The
search is a branch and bound over the model's choices: the literals of each net's trunk
arrangements, tracks, strip and gate-contact options, pin and jogs, net by net in the cell's net
order, each tried true and then false. After each step every constraint narrows its variables
to the bounds that it allows. A node is dropped at a conflict (a constraint that no value within
the bounds meets) or where the least objective that the bounds allow, each exactly-one group
counted at its cheapest open literal, reaches the best complete solution found. Once every
choice is fixed, the positions that remain (anchors, trunk ends, jog and pin positions, and the
literals that only follow them) are solved exactly by an integer program over the same table,
with HiGHS through SciPy, and its solution is checked against every constraint in whole numbers.
The best solution is drawn and its cost taken from sedge.cost, which must equal the model's
objective. The search counts its nodes over all the models of one enumeration, and a run that
needs more than NODE_LIMIT fails.
"""
import argparse
import sys
import time

import numpy
from scipy.optimize import Bounds, LinearConstraint, milp
from scipy.sparse import coo_matrix

from sedge import cost as costs
from sedge.build import EXTRA_SITES, ROUNDS, column_bound, kept, width_bound
from sedge.cdl import CellError, load_cell
from sedge.place import OBJECTIVES, Placement, SolveError, interchangeable, mirrored
from sedge.route import STAGES, Geometry, Router, least_sites, placement_terms
from sedge.template import load_template
from sedge.weights import objective_weights

# search nodes of one enumeration, over every routing model that it searches
NODE_LIMIT = 100_000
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
    rank = {device.name: index for index, same in enumerate(interchangeable(devices)) for device in same}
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

    def __init__(self, table, order, limit):
        self.table = table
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
        variable = _index(literal)
        if self.low[variable] == self.high[variable]:
            value = self.low[variable]
            return value if literal >= 0 else 1 - value
        return None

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
        least = most = offset
        for variable, coefficient in zip(variables, coefficients):
            if coefficient > 0:
                least += coefficient * self.low[variable]
                most += coefficient * self.high[variable]
            else:
                least += coefficient * self.high[variable]
                most += coefficient * self.low[variable]
        return least, most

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
        return self.table.offset + sum(coefficient * assignment[variable] for variable, coefficient in self.table.objective)

    def positions(self):
        """The least-cost values of the variables that the choices leave open (positions and the
        literals that follow them), by an integer program over the table (HiGHS, through SciPy),
        or None where none exists. The result is checked against every constraint in whole numbers."""
        free = [variable for variable in range(len(self.low)) if self.low[variable] != self.high[variable]]
        fixed = list(self.low)
        if not free:
            return fixed if self.table.holds(fixed) else None
        column = {variable: index for index, variable in enumerate(free)}
        rows, columns, values, lows, highs = [], [], [], [], []

        def add(terms, constant, low, high):
            """One row: low <= constant + sum of terms <= high, terms over free variables."""
            row = len(lows)
            for variable, coefficient in terms.items():
                if coefficient:
                    rows.append(row)
                    columns.append(column[variable])
                    values.append(coefficient)
            lows.append(-numpy.inf if low is None else low - constant)
            highs.append(numpy.inf if high is None else high - constant)

        def literal_terms(literal):
            """(terms, constant) of a literal's value."""
            variable = _index(literal)
            if variable not in column:
                return {}, (fixed[variable] if literal >= 0 else 1 - fixed[variable])
            return ({variable: 1}, 0) if literal >= 0 else ({variable: -1}, 1)

        for constraint in self.table.constraints:
            kind = constraint[0]
            if kind in ("clause", "most_one"):
                terms, constant = {}, 0
                for literal in constraint[1]:
                    more, extra = literal_terms(literal)
                    for variable, coefficient in more.items():
                        terms[variable] = terms.get(variable, 0) + coefficient
                    constant += extra
                if not terms:
                    continue
                if kind == "clause":
                    add(terms, constant, 1, None)
                else:
                    add(terms, constant, None, 1)
            elif kind == "linear":
                _, enforcement, variables, coefficients, low, high = constraint
                if any(self.literal_value(literal) == 0 for literal in enforcement):
                    continue
                open_literals = [literal for literal in enforcement if self.literal_value(literal) is None]
                terms, constant = {}, 0
                for variable, coefficient in zip(variables, coefficients):
                    if variable in column:
                        terms[variable] = terms.get(variable, 0) + coefficient
                    else:
                        constant += coefficient * fixed[variable]
                least, most = self.bounds(variables, coefficients)
                low = None if low <= LOWEST else low
                high = None if high >= -LOWEST else high
                if not open_literals:
                    if terms:
                        add(terms, constant, low, high)
                    continue
                # enforced by open literals: relaxed by the reach of the activity where one is false
                for bound, side in ((high, "high"), (low, "low")):
                    if bound is None:
                        continue
                    reach = most - bound if side == "high" else bound - least
                    if reach <= 0:
                        continue
                    row = dict(terms)
                    extra = 0
                    for literal in open_literals:
                        # reach times (1 - literal)
                        variable = _index(literal)
                        sign = 1 if literal >= 0 else -1
                        off = reach if literal >= 0 else 0
                        step = reach * sign if side == "high" else -reach * sign
                        row[variable] = row.get(variable, 0) + step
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
                    terms = {}
                    constant = 0
                    for other, coefficient in ((variable, 1), (item, -1)):
                        if other in column:
                            terms[other] = terms.get(other, 0) + coefficient
                        else:
                            constant += coefficient * fixed[other]
                    if terms:
                        add(terms, constant, 0, None)
                terms, constant = {}, 0
                for other, coefficient in [(variable, 1)] + [(item, -1) for item in items]:
                    if other in column:
                        terms[other] = terms.get(other, 0) + coefficient
                    else:
                        constant += coefficient * fixed[other]
                if terms:
                    add(terms, constant, None, 0)
        cost = numpy.zeros(len(free))
        for variable, coefficient in self.table.objective:
            if variable in column:
                cost[column[variable]] += coefficient
        matrix = coo_matrix((values, (rows, columns)), shape=(len(lows), len(free))).tocsr()
        constraints = [LinearConstraint(matrix, numpy.array(lows), numpy.array(highs))] if lows else []
        result = milp(cost, constraints=constraints, integrality=numpy.ones(len(free)),
                      bounds=Bounds([self.low[variable] for variable in free], [self.high[variable] for variable in free]),
                      options={"mip_rel_gap": 0, "presolve": True})
        self.solves += 1
        if result.status == 2:
            return None
        if result.status != 0:
            raise EnumerationError(f"the integer program of a leaf ended: {result.message}")
        found = list(fixed)
        for variable, value in zip(free, result.x):
            found[variable] = int(round(value))
        if not self.table.holds(found):
            raise EnumerationError("the integer program's solution of a leaf breaks a constraint of the table")
        return found


def choices(router, cell):
    """The literals of the routing model's choices, net by net in the cell's net order: each net's
    trunk arrangements and tracks, its strips' and gate contacts' options, its pin and its jogs.
    The model's other variables (positions, and literals that follow them) are left to the
    integer program of each complete choice."""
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
    return list(dict.fromkeys(variable for net in cell.nets() for variable in by_net[net]))


# the enumeration

class Enumeration:
    """The optimum of one cell and objective by exhaustive search, with its record."""

    def __init__(self, cell, template, objective=None, bound=None, limit=NODE_LIMIT, rounds=ROUNDS, weights=None):
        self.cell = cell
        self.template = template
        self.objective = objective or cell.objective
        if self.objective not in OBJECTIVES:
            raise EnumerationError(f"{cell.name}: objective {self.objective!r} is not one of {', '.join(OBJECTIVES)}")
        self.bound = bound
        self.limit = limit
        self.rounds = rounds
        self.g = Geometry(template)
        self.weights = weights or objective_weights(cell, self.objective, self.g.unit)
        self.terms = placement_terms(cell, self.g, self.weights)
        self.nodes = 0
        self.solves = 0
        self.models = 0
        self.placements = 0
        self.spent = False
        self.record = []

    def route(self, placement, sites, stages):
        """The routed result of a placement at one width, through the given stages in turn; None
        where none routes."""
        for stage in stages:
            router = Router(self.cell, placement, self.template, sites, stage, self.weights)
            router.build()
            search = Search(Table(router.model.Proto()), choices(router, self.cell), self.limit - self.nodes)
            try:
                solution = search.run()
            except EnumerationError as error:
                if search.nodes >= self.limit - self.nodes:
                    raise EnumerationError(f"{self.cell.name}: the enumeration reached its limit of {self.limit} "
                                           f"nodes") from error
                raise
            finally:
                self.nodes += search.nodes
                self.solves += search.solves
                self.models += 1
            self.record.append({"placement": placement.key(), "sites": sites, "stage": stage, "nodes": search.nodes,
                                "routed": solution is not None})
            if solution is None:
                continue
            routed = router.extract(lambda variable: solution[variable.Index()],
                                    lambda literal: solution[literal.Index()] == 1, search.best, 0, 0.0, {})
            routed.energy = costs.energy(routed, self.cell, self.weights)
            evaluated = costs.cost(routed, self.g.wire, self.cell, self.weights)
            if evaluated != search.best:
                raise EnumerationError(f"{self.cell.name}: the model's objective {search.best} of a complete "
                                       f"solution differs from its evaluated cost {evaluated}")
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
        the build's count of rounds. A placement whose mirror image was taken is left out, as the
        build's cuts leave it out. The best result, or None."""
        metal2 = bool(self.cell.source.get("metal2"))
        tried, left = set(), self.rounds
        by_level = {}
        for value, placements in levels(self.cell, objective, self.terms, max_count):
            by_level.setdefault(value[0], []).extend(placements)
        for key, placements in sorted(by_level.items()):
            listed = []
            for placement in placements:
                if placement.key() in tried:
                    continue
                tried.update((placement.key(), mirrored(self.cell, placement).key()))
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


def main(argv=None):
    """Enumerate each cell with its own objective and compare the optimum with the solver's."""
    from sedge.build import synthesise
    parser = argparse.ArgumentParser(prog="python3 -m sedge enumerate",
                                     description="find a cell's optimum by exhaustive search and compare it with the solver's")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--limit", type=int, default=NODE_LIMIT, help=f"search nodes (default {NODE_LIMIT})")
    options = parser.parse_args(argv)
    template = load_template()
    failed = False
    for name in options.cells:
        try:
            cell = load_cell(name)
            bound = width_bound(name, template)
            start = time.perf_counter()
            enumeration = Enumeration(cell, template, bound=bound, limit=options.limit)
            placement, routed, stage = enumeration.run()
            wall = time.perf_counter() - start
            _, solved, _ = synthesise(cell, template, cell.objective, bound=bound)
        except (CellError, SolveError, EnumerationError, ValueError) as error:
            print(f"{name}: FAILED: {error}")
            failed = True
            continue
        same = (routed.objective, routed.energy, routed.sites) == (solved.objective, solved.energy, solved.sites)
        print(f"{name}: {cell.objective} objective; enumerator {enumeration.nodes} search nodes and "
              f"{enumeration.solves} integer programs in {enumeration.models} routing models, "
              f"{enumeration.placements} placements, {wall:.1f} s; "
              f"optimum {routed.objective} at {routed.sites} sites ({stage}), solver {solved.objective} at "
              f"{solved.sites} sites: {'CONFIRMED' if same else 'DIFFERENT'}")
        failed = failed or not same
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
