from dataclasses import dataclass

from ortools.sat.python import cp_model

from sedge.cdl import Cell

SEED = 1
# deterministic time of one placement solve, in CP-SAT's own units
PLACE_LIMIT = 20.0


class SolveError(Exception):
    pass


@dataclass
class Placement:
    columns: dict          # device name: column
    flips: dict            # device name: True where the source is on the left
    count: int             # columns in use
    objective: int
    work: float            # deterministic time spent
    size: dict = None

    def key(self):
        return tuple(sorted((name, self.columns[name], self.flips[name]) for name in self.columns))

    def left(self, device):
        return device.source if self.flips[device.name] else device.drain

    def right(self, device):
        return device.drain if self.flips[device.name] else device.source


def run_solver(model, limit, what):
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = SEED
    solver.parameters.max_deterministic_time = limit
    status = solver.Solve(model)
    if status not in (cp_model.OPTIMAL, cp_model.INFEASIBLE):
        raise SolveError(f"{what}: the solver ended {solver.StatusName(status)} within its deterministic limit "
                         f"of {limit}; no layout is taken from an unproved solve")
    return solver, status


def place(cell: Cell, exclude=(), limit=PLACE_LIMIT):
    """Least-column placement, or None when every placement is excluded."""
    devices = cell.devices
    rows = {kind: [device for device in devices if device.kind == kind] for kind in ("n", "p")}
    span = max(1, 2 * max(len(row) for row in rows.values()))
    model = cp_model.CpModel()
    column = {device.name: model.NewIntVar(0, span - 1, f"col_{device.name}") for device in devices}
    flip = {device.name: model.NewBoolVar(f"flip_{device.name}") for device in devices}

    def sides(device, flipped):
        return (device.source, device.drain) if flipped else (device.drain, device.source)

    # one device a column in each row, and shared diffusion between neighbours
    for row in rows.values():
        if len(row) > 1:
            model.AddAllDifferent([column[device.name] for device in row])
        for first in row:
            for second in row:
                if first is second:
                    continue
                next_to = model.NewBoolVar(f"next_{first.name}_{second.name}")
                model.Add(column[second.name] == column[first.name] + 1).OnlyEnforceIf(next_to)
                model.Add(column[second.name] != column[first.name] + 1).OnlyEnforceIf(next_to.Not())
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
    for same in interchangeable(devices):
        for first, second in zip(same, same[1:]):
            model.Add(column[first.name] < column[second.name])

    count = model.NewIntVar(1, span, "columns")
    model.AddMaxEquality(count, [column[device.name] + 1 for device in devices])

    # A column empty in both rows is a diffusion break between two groups, and it costs the
    # width that the break needs. It stands between two columns in use, never at an end and never
    # next to another empty column, which a narrower placement would always beat.
    used = []
    for position in range(span):
        here = []
        for device in devices:
            at = model.NewBoolVar("")
            model.Add(column[device.name] == position).OnlyEnforceIf(at)
            model.Add(column[device.name] != position).OnlyEnforceIf(at.Not())
            here.append(at)
        busy = model.NewBoolVar(f"used_{position}")
        model.AddBoolOr(here).OnlyEnforceIf(busy)
        model.AddBoolAnd([at.Not() for at in here]).OnlyEnforceIf(busy.Not())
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

    for placement in exclude:
        model.AddBoolOr([literal for name, col, flipped in placement
                         for literal in _differs(model, column[name], col, flip[name], flipped)])

    # the columns each signal net spans, an estimate of its wire
    spans = []
    for net in cell.nets():
        if net in (cell.power, cell.ground):
            continue
        touching = [column[device.name] for device in devices if net in (device.gate, device.drain, device.source)]
        low = model.NewIntVar(0, span - 1, "")
        high = model.NewIntVar(0, span - 1, "")
        model.AddMinEquality(low, touching)
        model.AddMaxEquality(high, touching)
        spans.append(high - low)

    # fewest columns, then fewest gate lines (each gate pair in one column), then least spanned,
    # then a fixed order among ties
    order = sum((index + 1) * column[device.name] for index, device in enumerate(devices))
    order_bound = sum((index + 1) * (span - 1) for index in range(len(devices))) + 1
    flips = sum(flip.values())
    tie = order_bound * (len(devices) + 1)
    spread = len(spans) * (span - 1) + 1
    model.Minimize((count * (span + 1) + lines) * spread * tie + sum(spans) * tie + order * (len(devices) + 1) + flips)

    solver, status = run_solver(model, limit, f"{cell.name}: placement")
    if status == cp_model.INFEASIBLE:
        return None
    return Placement({name: solver.Value(var) for name, var in column.items()},
                     {name: bool(solver.Value(var)) for name, var in flip.items()},
                     solver.Value(count), int(round(solver.ObjectiveValue())), solver.deterministic_time,
                     model_size(model))


def interchangeable(devices):
    """Devices that can swap places without changing the layout, in schematic order."""
    classes = {}
    for device in devices:
        terminals = tuple(sorted((device.drain, device.source)))
        classes.setdefault((device.kind, device.gate, terminals, device.width, device.length), []).append(device)
    return list(classes.values())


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


def _below(model, count, position):
    inside = model.NewBoolVar("")
    model.Add(count >= position + 1).OnlyEnforceIf(inside)
    model.Add(count <= position).OnlyEnforceIf(inside.Not())
    return inside


def _differs(model, column, value, flip, flipped):
    differs = model.NewBoolVar("")
    model.Add(column != value).OnlyEnforceIf(differs)
    model.Add(column == value).OnlyEnforceIf(differs.Not())
    return [differs, flip.Not() if flipped else flip]


def model_size(model):
    proto = model.Proto()
    return {"variables": len(proto.variables), "constraints": len(proto.constraints)}
