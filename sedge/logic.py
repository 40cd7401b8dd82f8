import itertools
import re

from sedge.cdl import Cell, CellError

MAX_FREE_NETS = 16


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

def _settled(cell, drive, values):
    """True when every free net takes exactly the value its channels give it."""
    parent = {}

    def find(net):
        while parent.setdefault(net, net) != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for device in cell.devices:
        gate = values.get(device.gate, drive.get(device.gate))
        if gate is None:
            return False
        if gate == (1 if device.kind == "n" else 0):
            parent[find(device.drain)] = find(device.source)

    strength = {}
    for net, level in drive.items():
        strength.setdefault(find(net), set()).add(level)
    if any(len(levels) > 1 for levels in strength.values()):
        return False
    for net, level in values.items():
        reached = strength.get(find(net), set())
        if reached != {level}:
            return False
    return True


def switch_level(cell: Cell, vector: dict):
    """Every consistent value of the free nets for one input vector: a list of dicts."""
    drive = {cell.power: 1, cell.ground: 0, **vector}
    free = [net for net in cell.nets() if net not in drive]
    if len(free) > MAX_FREE_NETS:
        raise LogicError(f"{cell.name}: {len(free)} free nets, past the {MAX_FREE_NETS} this evaluator enumerates")
    found = []
    for levels in itertools.product((0, 1), repeat=len(free)):
        values = dict(zip(free, levels))
        if _settled(cell, drive, values):
            found.append(values)
    return found


def truth_table(cell: Cell):
    """{input vector tuple: {net: value}} from the schematic; a floating or fighting net stops it."""
    table = {}
    for levels in itertools.product((0, 1), repeat=len(cell.inputs)):
        vector = dict(zip(cell.inputs, levels))
        states = switch_level(cell, vector)
        if len(states) != 1:
            what = "no settled state (a net floats or fights)" if not states else f"{len(states)} settled states"
            raise LogicError(f"{cell.name}: inputs {vector} give {what}")
        table[levels] = states[0]
    return table


def check_function(cell: Cell):
    """The stated function of every output equals the schematic's switch-level function."""
    trees = stated(cell)
    for levels, values in truth_table(cell).items():
        vector = dict(zip(cell.inputs, levels))
        for output, tree in trees.items():
            want = evaluate(tree, vector)
            if output not in values:
                raise LogicError(f"{cell.name}: output {output} is not driven by any device")
            if values[output] != want:
                raise LogicError(f"{cell.name}: {output} is {values[output]} at {vector}, stated {cell.functions[output]} gives {want}")
