import argparse
import itertools
import re
from dataclasses import dataclass

from sedge.cdl import Cell, CellError, load_cell

# most gate nets tried at both levels together when relaxation alone leaves them unsettled
MAX_TRIED_NETS = 4

# truth-table value of a net that no conducting path joins to a driven net
HELD = None

ON_LEVEL = {"n": 1, "p": 0}

# relaxation states besides 0, 1 and HELD
FIGHT = "fight"
UNSETTLED = "unsettled"


class LogicError(CellError):
    pass


# stated functions: ! ~ & | ^ ?: ( ) 0 1 and port names

def _tokens(text):
    tokens = re.findall(r"\s*([A-Za-z_][A-Za-z0-9_]*|[01]|[!~&|^?:()])", text)
    if "".join(tokens) != re.sub(r"\s+", "", text):
        raise LogicError(f"function {text!r} holds a character that is not understood")
    return tokens


def parse_function(text: str):
    """A stated function as a tree of tuples."""
    tokens = _tokens(text)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take(expected=None):
        nonlocal position
        token = peek()
        if token is None or (expected and token != expected):
            raise LogicError(f"function {text!r}: expected {expected or 'more'} at token {position}")
        position += 1
        return token

    def ternary():
        condition = either()
        if peek() == "?":
            take("?")
            when_true = ternary()
            take(":")
            return ("?", condition, when_true, ternary())
        return condition

    def either():
        node = exclusive()
        while peek() == "|":
            take()
            node = ("|", node, exclusive())
        return node

    def exclusive():
        node = both()
        while peek() == "^":
            take()
            node = ("^", node, both())
        return node

    def both():
        node = unary()
        while peek() == "&":
            take()
            node = ("&", node, unary())
        return node

    def unary():
        token = peek()
        if token in ("!", "~"):
            take()
            return ("!", unary())
        if token == "(":
            take("(")
            node = ternary()
            take(")")
            return node
        token = take()
        if token in ("0", "1"):
            return ("const", int(token))
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", token):
            raise LogicError(f"function {text!r}: unexpected {token!r}")
        return ("var", token)

    tree = ternary()
    if position != len(tokens):
        raise LogicError(f"function {text!r}: trailing tokens from {tokens[position]!r}")
    return tree


def variables(tree):
    if tree[0] == "var":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(variables(node) for node in tree[1:]))


def evaluate(tree, values):
    kind = tree[0]
    if kind == "const":
        return tree[1]
    if kind == "var":
        return values[tree[1]]
    if kind == "!":
        return 1 - evaluate(tree[1], values)
    if kind == "?":
        return evaluate(tree[2] if evaluate(tree[1], values) else tree[3], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"&": left & right, "|": left | right, "^": left ^ right}[kind]


def stated(cell: Cell):
    """{output: tree}, with every variable an input of the cell."""
    trees = {}
    for output, text in cell.functions.items():
        tree = parse_function(text)
        unknown = variables(tree) - set(cell.inputs)
        if unknown:
            raise LogicError(f"{cell.name}: function of {output} names {sorted(unknown)}, which are not inputs")
        trees[output] = tree
    return trees


# switch level

class _Groups:
    def __init__(self):
        self.parent = {}

    def find(self, net):
        parent = self.parent
        while parent.setdefault(net, net) != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def _conducts(device, levels):
    """1 or 0, or None while the gate level is not known."""
    gate = levels.get(device.gate)
    if gate is None:
        return None
    return int(gate == ON_LEVEL[device.kind])


def _relax_once(cell, drive, levels, free):
    """The state of every free net from the gate levels of the pass before."""
    sure, maybe = _Groups(), _Groups()
    sure_ends, maybe_ends = [], []
    for device in cell.devices:
        conducts = _conducts(device, levels)
        if conducts == 0:
            continue
        drain, source = device.drain, device.source
        if drain in drive and source in drive:
            continue
        if drain in drive or source in drive:
            end = (source, drive[drain]) if drain in drive else (drain, drive[source])
            maybe_ends.append(end)
            if conducts:
                sure_ends.append(end)
        else:
            maybe.join(drain, source)
            if conducts:
                sure.join(drain, source)

    sure_levels, maybe_levels = {}, {}
    for groups, ends, found in ((sure, sure_ends, sure_levels), (maybe, maybe_ends, maybe_levels)):
        for net, level in ends:
            found.setdefault(groups.find(net), set()).add(level)

    # an unknown gate may or may not conduct, so a net settles only when both views agree
    state = {}
    for net in free:
        certain = sure_levels.get(sure.find(net), set())
        possible = maybe_levels.get(maybe.find(net), set())
        if len(certain) == 2:
            state[net] = FIGHT
        elif not possible:
            state[net] = HELD
        elif possible == certain:
            state[net] = next(iter(certain))
        else:
            state[net] = UNSETTLED
    return state, maybe


def _feedback_nets(cell, drive, levels, maybe, unsettled):
    """The unsettled gate nets that lie on a loop through devices with unknown gates."""
    gates_of = {}
    for device in cell.devices:
        if _conducts(device, levels) is None:
            for net in (device.drain, device.source):
                if net not in drive:
                    gates_of.setdefault(maybe.find(net), set()).add(device.gate)
    graph = {net: gates_of.get(maybe.find(net), set()) & unsettled for net in unsettled}

    loops = []
    for start in sorted(graph):
        seen, stack = set(), list(graph[start])
        while stack:
            net = stack.pop()
            if net == start:
                loops.append(start)
                break
            if net not in seen:
                seen.add(net)
                stack.extend(graph[net])
    return loops


def _check_state(cell, vector, drive, levels, state, gate_nets):
    for device in cell.devices:
        drain, source = device.drain, device.source
        if (drain in drive and source in drive and drive[drain] != drive[source]
                and _conducts(device, levels) == 1):
            raise LogicError(f"{cell.name}: {device.name} joins {drain} and {source}, "
                             f"which are driven to opposite levels, at inputs {vector}")
    for net, value in state.items():
        if value == FIGHT:
            raise LogicError(f"{cell.name}: {net} is driven to both 0 and 1 at inputs {vector}")
    for output in cell.outputs:
        if state[output] is HELD:
            raise LogicError(f"{cell.name}: output {output} is held at inputs {vector}")
    for net in sorted(gate_nets & set(state)):
        if state[net] is HELD:
            raise LogicError(f"{cell.name}: {net} drives a gate and is held at inputs {vector}")


def _check_vector(cell, vector):
    missing = [port for port in cell.inputs if port not in vector]
    if missing:
        raise LogicError(f"{cell.name}: inputs {vector} leave out {missing}")
    unknown = sorted(set(vector) - set(cell.inputs))
    if unknown:
        raise LogicError(f"{cell.name}: inputs {vector} name {unknown}, which are not inputs")
    for port, level in vector.items():
        if level not in (0, 1):
            raise LogicError(f"{cell.name}: input {port} is {level!r}, not 0 or 1")


@dataclass
class Settled:
    values: dict
    steps: int


def settle(cell: Cell, vector: dict, limit=None) -> Settled:
    """Every net but the rails and inputs at 0, 1 or HELD for one input vector.

    steps counts the relaxation passes, those of tried feedback nets included, and
    limit caps them.
    """
    _check_vector(cell, vector)
    ends = {net for device in cell.devices for net in (device.drain, device.source)}
    for output in cell.outputs:
        if output not in ends:
            raise LogicError(f"{cell.name}: output {output} is not driven by any device")

    drive = {cell.power: 1, cell.ground: 0, **vector}
    free = [net for net in cell.nets() if net not in drive]
    gate_nets = {device.gate for device in cell.devices}
    steps = 0

    def relax(state, assumed):
        nonlocal steps
        while True:
            if limit is not None and steps >= limit:
                raise LogicError(f"{cell.name}: not settled within {limit} relaxation steps at inputs {vector}")
            steps += 1
            levels = {**drive, **{net: value for net, value in state.items() if value in (0, 1)}, **assumed}
            update, maybe = _relax_once(cell, drive, levels, free)
            if update == state:
                return state, levels, maybe
            state = update

    state, levels, maybe = relax(dict.fromkeys(free, UNSETTLED), {})
    _check_state(cell, vector, drive, levels, state, gate_nets)

    # try both levels on the feedback nets and keep each assignment that reproduces itself
    unsettled = {net for net in gate_nets & set(free) if state[net] == UNSETTLED}
    if unsettled:
        consistent = []

        def attempt(assumed, start, loose):
            names = sorted({*assumed, *loose})
            if len(names) > MAX_TRIED_NETS:
                raise LogicError(f"{cell.name}: {len(names)} unsettled gate nets {names} at inputs {vector}, "
                                 f"more than the {MAX_TRIED_NETS} that are tried")
            for trial in itertools.product((0, 1), repeat=len(loose)):
                tried = {**assumed, **dict(zip(loose, trial))}
                found = relax(start, tried)
                values = found[0]
                # a tried net that comes out held or fought over keeps the assignment, so that the
                # floating gate is reported instead of the state being dropped
                if any(values[net] == 1 - level for net, level in tried.items()):
                    continue
                floating = sorted(net for net in gate_nets & set(values)
                                  if net not in tried and values[net] in (HELD, FIGHT))
                if floating:
                    attempt(tried, values, floating)
                else:
                    consistent.append(found)

        # the other unsettled nets follow once the loops are cut, so only loop nets are tried
        loops = _feedback_nets(cell, drive, levels, maybe, unsettled)
        attempt({}, state, loops)
        if len(consistent) != 1:
            what = f"{len(consistent)} consistent states" if consistent else "no consistent state"
            raise LogicError(f"{cell.name}: gate nets {loops} have {what} at inputs {vector}")
        state, levels, _ = consistent[0]
        _check_state(cell, vector, drive, levels, state, gate_nets)

    return Settled(state, steps)


def input_vectors(cell: Cell):
    for levels in itertools.product((0, 1), repeat=len(cell.inputs)):
        yield levels, dict(zip(cell.inputs, levels))


def truth_table(cell: Cell, limit=None):
    """{input levels in cell.inputs order: {net: 0, 1 or HELD}}, HELD being None."""
    return {levels: settle(cell, vector, limit).values for levels, vector in input_vectors(cell)}


def relaxation_steps(cell: Cell, limit=None):
    """{input levels: relaxation passes that vector took}."""
    return {levels: settle(cell, vector, limit).steps for levels, vector in input_vectors(cell)}


def check_function(cell: Cell):
    """The stated function of every output equals the schematic's switch-level function."""
    trees = stated(cell)
    for levels, values in truth_table(cell).items():
        vector = dict(zip(cell.inputs, levels))
        for output, tree in trees.items():
            want = evaluate(tree, vector)
            if values[output] != want:
                raise LogicError(f"{cell.name}: {output} is {values[output]} at {vector}, stated {cell.functions[output]} gives {want}")


def input_output_paths(cell: Cell):
    """(input, output, vector) for every input pin that conducts to an output pin."""
    rails = {cell.power, cell.ground}
    paths = []
    for _, vector in input_vectors(cell):
        values = settle(cell, vector).values
        levels = {cell.power: 1, cell.ground: 0, **vector, **values}
        groups = _Groups()
        for device in cell.devices:
            if _conducts(device, levels) == 1 and not {device.drain, device.source} & rails:
                groups.join(device.drain, device.source)
        for port in cell.inputs:
            for output in cell.outputs:
                if groups.find(port) == groups.find(output):
                    paths.append((port, output, vector))
    return paths


def check_paths(cell: Cell):
    """Every output is driven from the rails alone, never through a channel from an input pin."""
    paths = input_output_paths(cell)
    if paths:
        port, output, vector = paths[0]
        raise LogicError(f"{cell.name}: input {port} conducts to output {output} at inputs {vector}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sedge check")
    parser.add_argument("cells", nargs="+")
    options = parser.parse_args(argv)
    try:
        for name in options.cells:
            cell = load_cell(name)
            check_function(cell)
            check_paths(cell)
            print(f"{name}: the stated functions hold at switch level, and no input conducts to an output")
    except CellError as error:
        raise SystemExit(f"sedge check: {error}")
    return 0
