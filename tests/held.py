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
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    status = solver.Solve(built.model)
    assert status in (cp_model.OPTIMAL, cp_model.FEASIBLE, cp_model.INFEASIBLE)
    if status == cp_model.INFEASIBLE:
        return None
    return {name: bool(solver.Value(variable)) for name, variable in built.flip.items()}
