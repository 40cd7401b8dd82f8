from dataclasses import dataclass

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
class EnergyTerms:
    """The placement's estimate of a cell's switching energy, in the weight units of
    sedge.weights: every diffusion region at the columns' least distance, and each signal net's
    Metal1 along the columns that it spans. constant counts every device's two terminals as
    regions of their own; shared[first, second, net] is what changes where first stands just left
    of second with net on the strip between them; span[net] is the energy of one column pitch."""
    constant: int
    shared: dict
    span: dict


@dataclass
class Placement:
    columns: dict          # device name: column
    flips: dict            # device name: True where the source is on the left
    count: int             # columns in use
    objective: tuple       # the value of each term, in the order solved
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


def place(cell: Cell, exclude=(), limit=PLACE_LIMIT, objective="area", terms: EnergyTerms | None = None,
          max_count=None):
    """The least placement, or None when every placement is excluded. Its terms are solved in
    turn, each to a proved optimum with the ones before fixed: for "area" the columns and gate
    lines, then the energy estimate, then a fixed order among ties; for "energy" the energy
    estimate with at most max_count columns, then the columns and gate lines, then the order.
    Without terms the estimate is the columns that the signal nets span, unweighted."""
    if objective not in OBJECTIVES:
        raise SolveError(f"{cell.name}: objective {objective!r} is not one of {', '.join(OBJECTIVES)}")
    devices = cell.devices
    rows = {kind: [device for device in devices if device.kind == kind] for kind in ("n", "p")}
    span = max(1, 2 * max(len(row) for row in rows.values()))
    model = cp_model.CpModel()
    column = {device.name: model.NewIntVar(0, span - 1, f"col_{device.name}") for device in devices}
    flip = {device.name: model.NewBoolVar(f"flip_{device.name}") for device in devices}

    def sides(device, flipped):
        return (device.source, device.drain) if flipped else (device.drain, device.source)

    # one device a column in each row, and shared diffusion between neighbours
    estimate = []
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

    # fewest columns, then fewest gate lines (each gate pair in one column); a fixed order among ties
    size = count * (span + 1) + lines
    order = sum((index + 1) * column[device.name] for index, device in enumerate(devices)) * (len(devices) + 1)
    order += sum(flip.values())
    if objective == "energy" and max_count is not None:
        model.Add(count <= max_count)
    steps = [estimate, size, order] if objective == "energy" else [size, estimate, order]

    values, work = [], 0.0
    for step in steps:
        model.Minimize(step)
        solver, status = run_solver(model, limit, f"{cell.name}: placement")
        work += solver.deterministic_time
        if status == cp_model.INFEASIBLE:
            return None
        values.append(solver.Value(step))
        model.Add(step == values[-1])
    return Placement({name: solver.Value(var) for name, var in column.items()},
                     {name: bool(solver.Value(var)) for name, var in flip.items()},
                     solver.Value(count), tuple(values), work, model_size(model))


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
