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

    count = model.NewIntVar(1, span, "columns")
    model.AddMaxEquality(count, [column[device.name] + 1 for device in devices])

    for placement in exclude:
        model.AddBoolOr([literal for name, col, flipped in placement
                         for literal in _differs(model, column[name], col, flip[name], flipped)])

    # fewest columns, then a fixed order among ties
    order = sum((index + 1) * column[device.name] for index, device in enumerate(devices))
    order_bound = sum((index + 1) * (span - 1) for index in range(len(devices))) + 1
    flips = sum(flip.values())
    model.Minimize(count * order_bound * (len(devices) + 1) + order * (len(devices) + 1) + flips)

    solver, status = run_solver(model, limit, f"{cell.name}: placement")
    if status == cp_model.INFEASIBLE:
        return None
    return Placement({name: solver.Value(var) for name, var in column.items()},
                     {name: bool(solver.Value(var)) for name, var in flip.items()},
                     solver.Value(count), int(round(solver.ObjectiveValue())), solver.deterministic_time)


def _differs(model, column, value, flip, flipped):
    differs = model.NewBoolVar("")
    model.Add(column != value).OnlyEnforceIf(differs)
    model.Add(column == value).OnlyEnforceIf(differs.Not())
    return [differs, flip.Not() if flipped else flip]
