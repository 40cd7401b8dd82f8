from ortools.sat.python import cp_model

from sedge.place import placement_model


def held_placement(cell, terms, columns, flips=None):
    """The flips that the placement model takes with the given columns and flips held, or None
    where it has no solution."""
    built = placement_model(cell, terms)
    for name, column in columns.items():
        built.model.Add(built.column[name] == column)
    for name, flipped in (flips or {}).items():
        built.model.Add(built.flip[name] == int(flipped))
    solver = solve(built.model)
    if solver is None:
        return None
    return {name: bool(solver.Value(variable)) for name, variable in built.flip.items()}


def solve(model):
    """The solver that holds a solution of the model, with one worker, or None where the model
    is infeasible."""
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    status = solver.Solve(model)
    assert status in (cp_model.OPTIMAL, cp_model.FEASIBLE, cp_model.INFEASIBLE)
    return None if status == cp_model.INFEASIBLE else solver
