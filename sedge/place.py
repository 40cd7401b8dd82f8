import time
from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from sedge.cdl import Cell

SEED = 1
# deterministic time of one placement solve, in CP-SAT's own units
PLACE_LIMIT = 20.0


class SolveError(Exception):
    pass


# the objectives a cell's source may name
OBJECTIVES = ("energy", "area")


@dataclass
class PlacementTerms:
    """The placement's estimate of a cell's energy, in the weight units of sedge.weights, and the
    room that its strips leave for nets crossing a column boundary.

    Energy: every diffusion region at the columns' least distance, and each signal net's Metal1
    along the columns that it spans. constant counts every device's two terminals as regions of
    their own; shared[first, second, net] is what changes where first stands just left of second
    with net on the strip between them; span[net] is the energy of one column pitch.

    Room: tracks is the count of signal tracks, and blocked[device, terminal] (terminal "drain" or
    "source") the fewest tracks that a strip on that terminal leaves no wire of another net to
    pass, taken over the strip's contact choices and every finger of its row no wider than the
    device's, since a shared strip is drawn on the narrower finger."""
    constant: int
    shared: dict
    span: dict
    tracks: int = 0
    blocked: dict = field(default_factory=dict)


@dataclass
class Block:
    """A solved cluster as the cell's placement sees it: each device's column and flip inside it,
    its count of columns, the tracks that its own wiring and strips leave free at each of its
    inner column boundaries, and its internal nets."""
    name: str
    columns: dict
    flips: dict
    width: int
    free: list
    internal: frozenset
    held: frozenset = frozenset()   # devices whose flips the block keeps, where its wiring is fixed
    joined: frozenset = frozenset()  # external nets whose places in the block its fixed wiring joins
    # (other block, side): a block that holds together nets of this one that run out on one side
    # of it, "left" or "right" as the block's own solution stands, and so stands on that side
    faces: tuple = ()


@dataclass
class Placement:
    columns: dict          # device name: column
    flips: dict            # device name: True where the source is on the left
    count: int             # columns in use
    objective: tuple       # the value of each term, in the order solved
    work: float            # deterministic time spent
    size: dict = None
    solve_s: float = 0.0   # wall time in the solver, of the place() call that found it

    def key(self):
        return tuple(sorted((name, self.columns[name], self.flips[name]) for name in self.columns))

    def class_key(self, cell):
        """The key of the placement's class: every device's column, and the flips of the devices
        that share a strip. An unshared device's flip stands as None, since the routing model
        offers both of its orders."""
        alone = set(unshared(cell, self.columns))
        return tuple(sorted((name, self.columns[name], None if name in alone else self.flips[name])
                            for name in self.columns))

    def left(self, device):
        return device.source if self.flips[device.name] else device.drain

    def right(self, device):
        return device.drain if self.flips[device.name] else device.source


def run_solver(model, limit, what, probing=None):
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = SEED
    solver.parameters.max_deterministic_time = limit
    if probing is not None:
        solver.parameters.cp_model_probing_level = probing
    status = solver.Solve(model)
    if status not in (cp_model.OPTIMAL, cp_model.INFEASIBLE):
        raise SolveError(f"{what}: the solver ended {solver.StatusName(status)} within its deterministic limit "
                         f"of {limit}; no layout is taken from an unproved solve")
    return solver, status


def place(cell: Cell, exclude=(), limit=PLACE_LIMIT, objective="area", terms: PlacementTerms | None = None,
          max_count=None, blocks=None):
    """The least placement, or None when every placement is excluded. Its terms are solved in
    turn, each to a proved optimum with the ones before fixed: for "area" the columns, then the
    gate lines, then the energy estimate; for "energy" the energy estimate with at most max_count
    columns, then the columns, then the gate lines. Placements equal in every term are told apart
    by constraints alone (interchangeable devices in schematic order, and the device of least
    schematic rank in the first column rather than the last), never by a term of the objective.
    Without terms the estimate is the columns that the signal nets span, unweighted, and no
    boundary is counted. With blocks (solved clusters) the devices of each block keep their
    columns and flips inside it, read from either end."""
    if objective not in OBJECTIVES:
        raise SolveError(f"{cell.name}: objective {objective!r} is not one of {', '.join(OBJECTIVES)}")
    built = placement_model(cell, terms, blocks)
    model, column, flip, count = built.model, built.column, built.flip, built.count
    for placement in exclude:
        model.AddBoolOr([literal for name, col, flipped in placement
                         for literal in _differs(model, column[name], col, flip[name], flipped)])
    if objective == "energy" and max_count is not None:
        model.Add(count <= max_count)
    steps = [built.estimate, count, built.lines] if objective == "energy" else [count, built.lines, built.estimate]

    values, work, solving = [], 0.0, 0.0
    for step in steps:
        model.Minimize(step)
        begin = time.perf_counter()
        # the presolve's probing of a cell on clusters took longer than its search
        solver, status = run_solver(model, limit, f"{cell.name}: placement", 0 if blocks else None)
        solving += time.perf_counter() - begin
        work += solver.deterministic_time
        if status == cp_model.INFEASIBLE:
            return None
        values.append(solver.Value(step))
        model.Add(step == values[-1])
    return Placement({name: solver.Value(var) for name, var in column.items()},
                     {name: bool(solver.Value(var)) for name, var in flip.items()},
                     solver.Value(count), tuple(values), work, model_size(model), solving)


@dataclass
class PlacementModel:
    model: cp_model.CpModel
    column: dict
    flip: dict
    count: object
    lines: object
    estimate: object


def placement_model(cell: Cell, terms: PlacementTerms | None = None, blocks=None):
    """The placement model's variables and constraints, with its three terms as expressions."""
    devices = cell.devices
    rows = {kind: [device for device in devices if device.kind == kind] for kind in ("n", "p")}
    span = max(1, 2 * max(len(row) for row in rows.values()))
    if blocks:
        # the blocks end to end with a break between every two
        span = sum(block.width for block in blocks) + len(blocks) - 1
    model = cp_model.CpModel()
    column = {device.name: model.NewIntVar(0, span - 1, f"col_{device.name}") for device in devices}
    flip = {device.name: model.NewBoolVar(f"flip_{device.name}") for device in devices}

    def sides(device, flipped):
        return (device.source, device.drain) if flipped else (device.drain, device.source)

    # one device a column in each row, and shared diffusion between neighbours
    estimate, neighbours = [], {}
    for row in rows.values():
        if len(row) > 1:
            model.AddAllDifferent([column[device.name] for device in row])
        for first in row:
            for second in row:
                if first is second:
                    continue
                next_to = neighbours[first.name, second.name] = model.NewBoolVar(f"next_{first.name}_{second.name}")
                model.Add(column[second.name] == column[first.name] + 1).OnlyEnforceIf(next_to)
                model.Add(column[second.name] != column[first.name] + 1).OnlyEnforceIf(next_to.Not())
                for net in sorted({first.drain, first.source} & {second.drain, second.source}):
                    change = terms.shared.get((first.name, second.name, net), 0) if terms else 0
                    if not change:
                        continue
                    # the strip holds net where first's right terminal is net
                    if first.drain == first.source:
                        on_net = next_to
                    else:
                        on_net = model.NewBoolVar("")
                        right = flip[first.name] if first.drain == net else flip[first.name].Not()
                        model.AddBoolAnd([next_to, right]).OnlyEnforceIf(on_net)
                        model.AddBoolOr([next_to.Not(), right.Not(), on_net])
                    estimate.append(change * on_net)
                for flip_first in (False, True):
                    for flip_second in (False, True):
                        if sides(first, flip_first)[1] != sides(second, flip_second)[0]:
                            model.AddBoolOr([next_to.Not(),
                                             flip[first.name] if not flip_first else flip[first.name].Not(),
                                             flip[second.name] if not flip_second else flip[second.name].Not()])

    # a column holds one gate net
    for upper in rows["p"]:
        for lower in rows["n"]:
            if upper.gate != lower.gate:
                model.Add(column[upper.name] != column[lower.name])

    # Interchangeable devices take their columns in schematic order. Without this the solver
    # has to rule out every permutation of identical fingers before it can prove the optimum.
    for same in [] if blocks else interchangeable(devices):
        for first, second in zip(same, same[1:]):
            model.Add(column[first.name] < column[second.name])

    count = model.NewIntVar(1, span, "columns")
    model.AddMaxEquality(count, [column[device.name] + 1 for device in devices])

    # A column empty in both rows is a diffusion break between two groups, and it costs the
    # width that the break needs. It stands between two columns in use, never at an end and never
    # next to another empty column, which a narrower placement would always beat.
    at = {device.name: [] for device in devices}
    used = []
    for position in range(span):
        here = []
        for device in devices:
            literal = model.NewBoolVar("")
            model.Add(column[device.name] == position).OnlyEnforceIf(literal)
            model.Add(column[device.name] != position).OnlyEnforceIf(literal.Not())
            at[device.name].append(literal)
            here.append(literal)
        busy = model.NewBoolVar(f"used_{position}")
        model.AddBoolOr(here).OnlyEnforceIf(busy)
        model.AddBoolAnd([literal.Not() for literal in here]).OnlyEnforceIf(busy.Not())
        used.append(busy)
    for position in range(span):
        inside = _below(model, count, position)
        if position in (0, span - 1):
            model.AddImplication(inside, used[position])
        else:
            # an empty column inside the cell has used neighbours, the right one inside too
            model.AddBoolOr([used[position], inside.Not()]).OnlyEnforceIf(used[position - 1].Not())
            model.AddBoolOr([used[position], inside.Not()]).OnlyEnforceIf(used[position + 1].Not())
            model.AddBoolOr([used[position], inside.Not(), _below(model, count, position + 1)])
    lines = sum(used)

    # A placement and its mirror image cost the same. The device of least rank in the first
    # column ranks no higher than the one in the last, which keeps one of each pair apart from
    # those whose two end columns hold devices of one rank.
    rank = ranks(devices)
    for device in devices:
        last = model.NewBoolVar("")
        model.Add(column[device.name] == count - 1).OnlyEnforceIf(last)
        model.Add(column[device.name] != count - 1).OnlyEnforceIf(last.Not())
        model.AddBoolOr([last.Not()] + [at[other.name][0] for other in devices
                                        if rank[other.name] <= rank[device.name]])

    placed = _blocks(model, cell, column, flip, span, blocks, neighbours) if blocks else None
    if terms is not None and terms.tracks:
        _boundaries(model, cell, column, flip, at, span, terms, placed, blocks)

    # the columns each signal net spans, an estimate of its wire
    for net in cell.nets():
        if net in (cell.power, cell.ground):
            continue
        touching = [column[device.name] for device in devices if net in (device.gate, device.drain, device.source)]
        low = model.NewIntVar(0, span - 1, "")
        high = model.NewIntVar(0, span - 1, "")
        model.AddMinEquality(low, touching)
        model.AddMaxEquality(high, touching)
        estimate.append((terms.span.get(net, 0) if terms else 1) * (high - low))
    estimate = sum(estimate) + (terms.constant if terms else 0)
    return PlacementModel(model, column, flip, count, lines, estimate)


def terminal_position(column, flipped, terminal):
    """Position of a terminal in half columns: column k's gate stands at 2k and its strips at
    2k - 1 and 2k + 1. A device's drain is on its left unless it is flipped."""
    if terminal == "gate":
        return 2 * column
    on_right = flipped if terminal == "drain" else 1 - flipped
    return 2 * column - 1 + 2 * on_right


def _blocks(model, cell, column, flip, span, blocks, neighbours):
    """Each block's devices keep their columns inside it, read from its start column (orientation
    false) or from its last (true), and a device that it holds (Block.held) keeps its flip
    (inverted where the block is read from its last column). Blocks do not overlap, and
    neighbours in a row from two blocks (neighbours, the literals of placement_model) share a
    strip only on a rail. Returns, for each block,
    the literals of its start and orientation: {(block, start, mirrored): literal}."""
    devices = {device.name: device for device in cell.devices}
    owner = {name: block for block in blocks for name in block.columns}
    if set(owner) != set(devices):
        raise SolveError(f"{cell.name}: the blocks do not hold every device exactly once")
    placed, intervals, handles = {}, [], {}
    widths = {block.name: block.width for block in blocks}
    for block in blocks:
        start = model.NewIntVar(0, span - block.width, f"start_{block.name}")
        mirrored = model.NewBoolVar(f"mirror_{block.name}")
        handles[block.name] = (start, mirrored)
        intervals.append(model.NewFixedSizeIntervalVar(start, block.width, ""))
        for name, local in block.columns.items():
            model.Add(column[name] == start + local).OnlyEnforceIf(mirrored.Not())
            model.Add(column[name] == start + block.width - 1 - local).OnlyEnforceIf(mirrored)
            # a device with no fixed wiring on a strip leaves the block's wiring as it is in
            # either flip, which the strips it shares in the block hold where it has to
            if name not in block.held:
                continue
            model.Add(flip[name] == int(block.flips[name])).OnlyEnforceIf(mirrored.Not())
            model.Add(flip[name] == 1 - int(block.flips[name])).OnlyEnforceIf(mirrored)
        for position in range(span - block.width + 1):
            here = model.NewBoolVar("")
            model.Add(start == position).OnlyEnforceIf(here)
            model.Add(start != position).OnlyEnforceIf(here.Not())
            for side in (False, True):
                both = model.NewBoolVar("")
                model.AddBoolAnd([here, mirrored if side else mirrored.Not()]).OnlyEnforceIf(both)
                model.AddBoolOr([here.Not(), mirrored.Not() if side else mirrored, both])
                placed[block.name, position, side] = both
    model.AddNoOverlap(intervals)
    # a block that holds nets of another together stands on the side where they run out of it
    for block in blocks:
        start, turned = handles[block.name]
        for other, side in block.faces:
            other_start, _ = handles[other]
            width, other_width = block.width, widths[other]
            before = model.NewBoolVar("")
            model.Add(other_start + other_width <= start).OnlyEnforceIf(before)
            model.Add(start + width <= other_start).OnlyEnforceIf(before.Not())
            # left as solved is left where the block is not turned
            if side == "left":
                model.Add(before == turned.Not())
            else:
                model.Add(before == turned)

    rails = {cell.power, cell.ground}

    def sides(device, flipped):
        return (device.source, device.drain) if flipped else (device.drain, device.source)

    for first in cell.devices:
        for second in cell.devices:
            if first.kind != second.kind or owner[first.name] is owner[second.name]:
                continue
            for flip_first in (False, True):
                for flip_second in (False, True):
                    touching = sides(first, flip_first)[1]
                    if touching == sides(second, flip_second)[0] and touching not in rails:
                        model.AddBoolOr([neighbours[first.name, second.name].Not(),
                                         flip[first.name] if not flip_first else flip[first.name].Not(),
                                         flip[second.name] if not flip_second else flip[second.name].Not()])
    return placed


def _boundaries(model, cell, column, flip, at, span, terms, placed=None, blocks=None):
    """Every signal net with terminals on both sides of the strip between two columns crosses it
    on a track of its own. The nets counted there, less those with a terminal on the strip itself
    and those whose gate lines stand in both columns (a poly jumper may carry them), are at most
    the tracks that the strip's NMOS and PMOS Metal1 leave free.

    With blocks (placed, from _blocks), an internal net is wired inside its block and is not
    counted. At a boundary inside a block the nets counted, less those that the block's own wiring
    joins (Block.joined), are at most the tracks that its wiring and the rail straps there leave
    free (Block.free); elsewhere the strips' blocked tracks are charged as above."""
    devices = cell.devices
    rails = (cell.power, cell.ground)
    blocks = {block.name: block for block in blocks or []}
    internal = set().union(*(block.internal for block in blocks.values())) if blocks else set()
    inner = {}
    for (name, start, side), literal in (placed or {}).items():
        block = blocks[name]
        for local in range(block.width - 1):
            k = start + (block.width - 2 - local if side else local)
            inner.setdefault(k, []).append((literal, block.free[local], block.joined))
    terminals = {}
    for device in devices:
        for terminal in ("gate", "drain", "source"):
            terminals.setdefault(getattr(device, terminal), []).append((device, terminal))
    for k in range(span - 1):
        boundary = 2 * k + 1
        facing = {}
        for device in devices:
            for terminal in ("drain", "source"):
                literal = model.NewBoolVar("")
                position = terminal_position(column[device.name], flip[device.name], terminal)
                model.Add(position == boundary).OnlyEnforceIf(literal)
                model.Add(position != boundary).OnlyEnforceIf(literal.Not())
                facing[device.name, terminal] = literal
        crossing = {}
        for net, places in terminals.items():
            if net in rails or net in internal:
                continue
            left, right = model.NewBoolVar(""), model.NewBoolVar("")
            for device, terminal in places:
                position = terminal_position(column[device.name], flip[device.name], terminal)
                model.Add(position >= boundary).OnlyEnforceIf(left.Not())
                model.Add(position <= boundary).OnlyEnforceIf(right.Not())
            # exemptions may only be taken where they hold
            on_strip = model.NewBoolVar("")
            strips = [facing[device.name, terminal] for device, terminal in places if terminal != "gate"]
            if strips:
                model.AddBoolOr(strips).OnlyEnforceIf(on_strip)
            else:
                model.Add(on_strip == 0)
            gated = [device for device, terminal in places if terminal == "gate"]
            jumper = model.NewBoolVar("")
            if gated:
                model.AddBoolOr([at[device.name][k] for device in gated]).OnlyEnforceIf(jumper)
                model.AddBoolOr([at[device.name][k + 1] for device in gated]).OnlyEnforceIf(jumper)
            else:
                model.Add(jumper == 0)
            counted = model.NewBoolVar("")
            model.AddBoolOr([left.Not(), right.Not(), on_strip, jumper, counted])
            crossing[net] = counted
        blocked = []
        for kind in ("n", "p"):
            most = model.NewIntVar(0, terms.tracks, "")
            for device in devices:
                if device.kind != kind:
                    continue
                for terminal in ("drain", "source"):
                    if (device.name, terminal) not in terms.blocked:
                        raise SolveError(f"{cell.name}: no blocked tracks stated for the {terminal} of {device.name}")
                    value = terms.blocked[device.name, terminal]
                    if value:
                        model.Add(most >= value).OnlyEnforceIf(facing[device.name, terminal])
            blocked.append(most)
        within = inner.get(k, [])
        if within:
            between = model.NewBoolVar("")
            model.AddBoolOr([literal for literal, _, _ in within] + [between])
            # inside a block, a net that its wiring joins crosses on that wiring
            for literal, free, joined in within:
                model.Add(sum(counted for net, counted in crossing.items() if net not in joined) <= free).OnlyEnforceIf(literal)
            model.Add(sum(crossing.values()) + sum(blocked) <= terms.tracks).OnlyEnforceIf(between)
        else:
            model.Add(sum(crossing.values()) + sum(blocked) <= terms.tracks)


def interchangeable(devices):
    """Devices that can swap places without changing the layout, in schematic order."""
    classes = {}
    for device in devices:
        terminals = tuple(sorted((device.drain, device.source)))
        classes.setdefault((device.kind, device.gate, terminals, device.width, device.length), []).append(device)
    return list(classes.values())


def unshared(cell: Cell, columns):
    """Devices, in schematic order, with no device of their own row in the column on either side:
    their neighbours stand across a diffusion break or at the cell edge, so they share no strip
    and their flip only exchanges the nets of their own two strips. In a cell on clusters a
    device with an internal net on a strip is left out, since its cluster's wiring is fixed, and
    so is every device that the source's "held" list names (sedge.cluster sets it)."""
    taken = {(device.kind, columns[device.name]) for device in cell.devices}
    internal = internal_nets(cell)
    held = set(cell.source.get("held", []))
    return [device.name for device in cell.devices
            if (device.kind, columns[device.name] - 1) not in taken
            and (device.kind, columns[device.name] + 1) not in taken
            and device.drain not in internal and device.source not in internal and device.name not in held]


def internal_nets(cell: Cell):
    """Nets whose terminals all lie in one cluster of the cell's source (none without clusters)."""
    clusters = cell.source.get("clusters") or {}
    owner = {name: cluster for cluster, names in clusters.items() for name in names}
    found = {}
    for device in cell.devices:
        for net in (device.drain, device.gate, device.source):
            found.setdefault(net, set()).add(owner.get(device.name))
    return {net for net, owners in found.items() if len(owners) == 1 and None not in owners and net not in cell.ports}


def ranks(devices):
    """Each device's schematic rank, an interchangeable device taking the rank of the first of its
    kind (the index of its group in interchangeable)."""
    return {device.name: index for index, same in enumerate(interchangeable(devices)) for device in same}


def mirrored(cell: Cell, placement: Placement):
    """The placement read from the right, which routes exactly as the placement does because the
    Metal2 grid is symmetric in a whole-site cell. Interchangeable devices are put back in
    schematic order, as the placement model orders them."""
    last = placement.count - 1
    columns = {name: last - column for name, column in placement.columns.items()}
    flips = {name: not flipped for name, flipped in placement.flips.items()}
    for same in interchangeable(cell.devices):
        spots = sorted((columns[device.name], flips[device.name]) for device in same)
        for device, (column, flipped) in zip(same, spots):
            columns[device.name], flips[device.name] = column, flipped
    return Placement(columns, flips, placement.count, placement.objective, 0.0, placement.size)


def mirror_partner(cell: Cell, placement: Placement, offered):
    """Where the placement's class is its own mirror image, the offered device of least rank (then
    schematic order) and the device that the mirror puts in its column; None otherwise."""
    if not offered or mirrored(cell, placement).class_key(cell) != placement.class_key(cell):
        return None
    groups = interchangeable(cell.devices)
    rank = ranks(cell.devices)
    order = {device.name: index for index, device in enumerate(cell.devices)}
    device = min(offered, key=lambda name: (rank[name], order[name]))
    column = placement.count - 1 - placement.columns[device]
    partner = next(other.name for other in groups[rank[device]] if placement.columns[other.name] == column)
    return device, partner


def _below(model, count, position):
    inside = model.NewBoolVar("")
    model.Add(count >= position + 1).OnlyEnforceIf(inside)
    model.Add(count <= position).OnlyEnforceIf(inside.Not())
    return inside


def _differs(model, column, value, flip, flipped):
    differs = model.NewBoolVar("")
    model.Add(column != value).OnlyEnforceIf(differs)
    model.Add(column == value).OnlyEnforceIf(differs.Not())
    if flipped is None:
        return [differs]
    return [differs, flip.Not() if flipped else flip]


def model_size(model):
    proto = model.Proto()
    return {"variables": len(proto.variables), "constraints": len(proto.constraints)}
