import argparse
import dataclasses
import json
import math
import resource
import time
import tomllib
from pathlib import Path

from sedge import ROOT
from sedge import activity
from sedge import capacitance as capacitances
from sedge import cost as costs
from sedge import draw, lef
from sedge.cdl import CellError, load_cell
from sedge.logic import check_function, check_paths
from sedge.place import OBJECTIVES, Placement, SolveError, mirrored, place, unshared
from sedge.route import (EXTRA_SITES, ROUTE_LIMIT, STAGES, Geometry, Routed, Router, Shape, least_sites,
                         placement_terms, spacing)
from sedge.rules import RuleError
from sedge.spice import LIMITS, SpiceError
from sedge.template import TemplateError, load_template
from sedge.weights import UNIT_FJ, WeightError, make_weights, objective_weights

BUILD = ROOT / "build"
# placements tried before a cell is declared unroutable
ROUNDS = 20


def synthesise(cell, template, objective="area", weights=None, rounds=ROUNDS, bound=None, blocks=None, frame=None):
    """Place and route. Placements are listed in the order of their placement cost, each excluded
    with every flip of its unshared devices (its class) and the mirror image of that class once
    listed, and taken level by level. The routing model of a placement offers both orders of each
    unshared device, so a round counts an arrangement and not one of its flips. A level is the
    placements whose first placement term is equal: one column count at one width for "area", one
    energy estimate over the widths up to the bound for "energy". The plain and spread stages of every placement
    of a level run before any Metal2 model of it is built. The first placement that routes is
    joined by the rest of its placement cost, and the least routed of those is kept. A placement
    routed counts one round, whichever passes it goes through.

    "area": width first. At each width from the narrowest that the columns allow, up to
    EXTRA_SITES more, the levels are tried in turn; the first width with a routable level wins.
    "energy": the energy estimate first, with the width bounded by bound (sites; by default the
    narrowest plus one). Each placement is routed at every width from its narrowest to the bound,
    and the least energy wins, then the narrower width.

    The placements of a level are counted before any of them is routed. Where a level holds more
    placements than the rounds left, and none of those that the rounds allow routes in Metal1, no
    Metal2 model is built and SolveError names the level and its count.

    A cell on clusters passes its solved clusters as blocks, which the placement model keeps
    whole, and a frame (sedge.route.Frame, or a function of the placement that gives one) that
    fixes their wiring in every routing model.

    Returns the placement with the flips that routed, the routed cell and the record of every
    placement tried, with its unshared devices and the routing stages that it went through."""
    if objective not in OBJECTIVES:
        raise SolveError(f"{cell.name}: objective {objective!r} is not one of {', '.join(OBJECTIVES)}")
    geometry = Geometry(template)
    weights = weights or objective_weights(cell, objective, geometry.unit)
    terms = placement_terms(cell, geometry, weights)
    record = []
    first = place(cell, objective="area", terms=terms, blocks=blocks)
    if first is None:
        raise SolveError(f"{cell.name}: no placement exists")
    narrowest = least_sites(cell, first, template, frame)
    metal2 = bool(cell.source.get("metal2"))

    def attempt(entry, placement, widths, stages):
        """Route a placement at each width through the given stages, stopping at a width's first
        stage that routes; the routed results."""
        found = []
        for sites in widths:
            tried = next((item for item in entry["widths"] if item["sites"] == sites), None)
            if tried is None:
                tried = {"sites": sites, "stages": []}
                entry["widths"].append(tried)
            for stage in stages:
                begin = time.perf_counter()
                router = Router(cell, placement, template, sites, stage, weights, frame)
                routed, size, work = router.solve(ROUTE_LIMIT)
                tried["stages"].append({"stage": stage, "route_model": size, "route_work": round(work, 4),
                                        "route_wall_s": round(time.perf_counter() - begin, 3),
                                        "route_build_s": round(router.build_s, 3),
                                        "route_solve_s": round(router.solve_s, 3),
                                        "routed": routed is not None})
                if router.frame.mirrors:
                    tried["stages"][-1]["orientations"] = [mirror.name for mirror in router.frame.mirrors]
                if routed is not None:
                    tried["stages"][-1]["orders"] = {name: "other" if flipped != placement.flips[name] else "listed"
                                                     for name, flipped in sorted(routed.flips.items())}
                    tried["stages"][-1]["turned"] = sorted(name for name in routed.columns)
                    found.append((placement, routed, stage))
                    break
        return found

    def route_pass(level, stages, beyond):
        """The first placement of the level that routes in the stages, with the rest of its
        placement cost; the best of them, or None. beyond is the cost of the first placement past
        the rounds, where the level holds one."""
        best, cost = None, None
        for placement, entry, widths in level:
            if cost is not None and placement.objective != cost:
                break
            for result in attempt(entry, placement, widths, stages):
                if best is None or kept(result[1]) < kept(best[1]):
                    best = result
            if best is not None and cost is None:
                cost = placement.objective
        if best is not None and cost == beyond:
            raise SolveError(f"{cell.name}: the rounds end inside the placement cost {list(cost)} that routes "
                             f"first, so its least routed placement is not known")
        return best

    def search(widths_of, describe, **options):
        """Levels in cost order until one routes, within the rounds; the best result, or None."""
        excluded, left, waiting = [], rounds, None
        while True:
            # the level's placements that fit, one more than the rounds left where it holds that many
            level = []
            while len(level) <= left:
                if waiting is not None:
                    (placement, wall), waiting = waiting, None
                else:
                    begin = time.perf_counter()
                    placement = place(cell, excluded, terms=terms, objective=objective, blocks=blocks, **options)
                    wall = time.perf_counter() - begin
                    if placement is None:
                        break
                    excluded.extend(exclusions(cell, placement))
                    # and the same order with every cluster that its routing model offers turned
                    for variant in getattr(frame, "variants", lambda _: [])(placement):
                        excluded.extend(exclusions(cell, variant))
                if level and placement.objective[0] != level[0][0].objective[0]:
                    waiting = (placement, wall)
                    break
                widths = widths_of(placement)
                if widths:
                    level.append((placement, wall, widths))
                elif objective == "area" and not level:
                    # a column count wider than the width tried, as every count after it
                    return None
            if not level:
                return None
            key = level[0][0].objective[0]
            taken = []
            for placement, wall, widths in level[:left]:
                entry = {"level": key, "columns": placement.count, "placement": [list(item) for item in placement.key()],
                         "unshared": unshared(cell, placement.columns),
                         "place_objective": list(placement.objective),
                         "place_model": placement.size, "place_work": round(placement.work, 4),
                         "place_wall_s": round(wall, 3), "place_solve_s": round(placement.solve_s, 3),
                         "widths": []}
                record.append(entry)
                taken.append((placement, entry, widths))
            beyond = level[left][0].objective if len(level) > left else None
            best = route_pass(taken, STAGES[:-1], beyond)
            if best is not None:
                return best
            if len(level) > left:
                if metal2:
                    raise SolveError(f"{cell.name}: the level of {describe(key)} holds at least {len(level)} "
                                     f"placements, more than the {left} rounds left, and none of those routed in "
                                     f"Metal1 and poly; no Metal2 model is built before every placement of a level "
                                     f"has failed there")
                return None
            left -= len(level)
            if metal2:
                best = route_pass(taken, STAGES[-1:], None)
                if best is not None:
                    return best

    if objective == "area":
        for sites in range(narrowest, narrowest + EXTRA_SITES + 1):
            best = search(lambda placement, sites=sites:
                          [sites] if least_sites(cell, placement, template, frame) <= sites else None,
                          lambda key, sites=sites: f"{key} columns at {sites} sites")
            if best is not None:
                return as_routed(best[0], best[1]), best[1], record
        raise SolveError(f"{cell.name}: no placement routes within {EXTRA_SITES} sites of the narrowest "
                         f"({narrowest}), trying {rounds} placements at each width")
    bound = narrowest + 1 if bound is None else bound
    if bound < narrowest:
        raise SolveError(f"{cell.name}: the width bound of {bound} sites is under the narrowest placement's {narrowest}")
    best = search(lambda placement: list(range(least_sites(cell, placement, template, frame), bound + 1)),
                  lambda key: f"energy estimate {key} up to {bound} sites",
                  max_count=column_bound(cell, first, template, bound, frame))
    if best is None:
        raise SolveError(f"{cell.name}: no placement of the energy objective routes within {bound} sites, "
                         f"trying {rounds} placements")
    return as_routed(best[0], best[1]), best[1], record


def kept(routed):
    """The order in which the routed placements of one level are kept: least energy, then the
    narrower width, then the least objective (the small length term)."""
    return routed.energy, routed.sites, routed.objective


def column_bound(cell, narrowest, template, bound, frame=None):
    """The most columns that fit a width bound in sites, counted from the narrowest placement's
    width. A placement whose own ends make it wider still is routed at no width and excluded."""
    router = Router(cell, narrowest, template, frame=frame)
    router.columns()
    spare = bound * router.g.site - (router.width - router.slack)
    return narrowest.count + max(0, spare) // router.g.pitch


def width_bound(name, template, limits=LIMITS):
    """The locked area goal of a cell in whole sites, or None where it has none."""
    path = Path(limits)
    if not path.is_file():
        raise SolveError(f"no limits file {path}")
    goals = [goal for goal in tomllib.loads(path.read_text()).get("goal", [])
             if goal.get("figure") == f"{name}.area_um2" and "max" in goal]
    if not goals:
        return None
    site_area = template.height * template.site_width
    return math.floor(goals[0]["max"] / site_area + 1e-6)


def exclusions(cell, placement):
    """The keys that exclude a placement's class and the mirror image of that class, in a fixed
    order. A class is the placement with every flip of its unshared devices, which its routing
    model offers. The placement model's search follows the order of its exclusions, so an order that
    followed Python's string hashing (a set) would change the placements tried from one process to
    the next."""
    return list(dict.fromkeys((placement.class_key(cell), mirrored(cell, placement).class_key(cell))))


def as_routed(placement, routed):
    """The placement with the flips that its routing chose for its unshared devices, and the
    columns and flips of every cluster that it drew in the other orientation."""
    return dataclasses.replace(placement, columns={**placement.columns, **routed.columns},
                               flips={**placement.flips, **routed.flips})


def check_cost(routed, cell, weights, geometry):
    """The solver's objective equals the evaluator's cost of the drawn shapes."""
    evaluated = costs.cost(routed, geometry.wire, cell, weights)
    if evaluated != routed.objective:
        raise SolveError(f"{cell.name}: solver objective {routed.objective} differs from the evaluated cost {evaluated}")
    if costs.energy(routed, cell, weights) != routed.energy:
        raise SolveError(f"{cell.name}: solver energy {routed.energy} differs from the evaluated energy")


def work_of(record):
    stages = [stage for entry in record for tried in entry["widths"] for stage in tried["stages"]]
    return {"place_work": round(sum(entry["place_work"] for entry in record), 4),
            "route_work": round(sum(stage["route_work"] for stage in stages), 4),
            "route_solves": len(stages),
            # wall time and memory vary from machine to machine; the work above does not. The wall
            # time is split into building the models (placement and routing) and solving them.
            "wall_s": round(sum(entry["place_wall_s"] for entry in record)
                            + sum(stage["route_wall_s"] for stage in stages), 3),
            "solve_s": round(sum(entry["place_solve_s"] for entry in record)
                             + sum(stage["route_solve_s"] for stage in stages), 3),
            "build_s": round(sum(entry["place_wall_s"] - entry["place_solve_s"] for entry in record)
                             + sum(stage["route_build_s"] for stage in stages), 3)}


def side_by_side(cell, energy_weights, placement, routed, record):
    """One objective's result: width, and energy and weighted capacitance of the drawn shapes by
    the evaluator with the cell's energy weights, whatever weights the objective solved with; the
    objective's own value; and work."""
    energy = costs.energy(routed, cell, energy_weights) * UNIT_FJ
    return {"sites": routed.sites, "energy_fJ": round(energy, 6),
            "weighted_capacitance_fF": round(energy / (activity.VDD ** 2 / 2), 4),
            "objective_value": routed.objective, "placements_tried": len(record), "stage": routed.stage,
            **work_of(record)}


def check_spacing(routed, template):
    """No two drawn shapes of different nets break a spacing rule of the routing model."""
    geometry = Geometry(template)
    shapes = sorted(routed.shapes, key=lambda shape: shape.x_lo)
    reach = max(geometry.m1_space, geometry.poly_space, geometry.cont_space, geometry.poly_to_activ)
    for index, first in enumerate(shapes):
        for second in shapes[index + 1:]:
            if second.x_lo > first.x_hi + reach:
                break
            if first.net == second.net:
                continue
            apart = spacing(geometry, first, second)
            if apart is not None and max(first.x_lo - second.x_hi, second.x_lo - first.x_hi) < apart:
                raise SolveError(f"{routed.cell}: {first.role} of {first.net} and {second.role} of {second.net} "
                                 f"are closer than their spacing rule near x = {first.x_hi * routed.unit:.3f} um")


def check_area(routed, cell, template):
    """Every net's merged Metal1, rails included, meets M1.d."""
    least = template.rules.value("M1.d")
    geometry = Geometry(template)
    metal = {}
    for net, y in ((cell.ground, 0), (cell.power, geometry.height)):
        metal[net] = [Shape("m1", net, 0, routed.width, y - geometry.rail // 2, y + geometry.rail // 2)]
    for shape in routed.shapes:
        if shape.layer == "m1":
            metal.setdefault(shape.net, []).append(shape)
    unit = routed.unit
    for net, shapes in metal.items():
        region = draw.region(shapes)
        for polygon in region.each():
            area = polygon.area() * unit * unit
            if area < least - 1e-9:
                raise SolveError(f"{routed.cell}: Metal1 of {net} is {area:.4f} um2, under M1.d ({least} um2)")


def build_cell(name, template, build=BUILD, cells=ROOT / "cells", compare=False):
    """Synthesise, check, draw and abstract one cell with its own objective. With compare, the
    other objective is solved as well and both are reported side by side; the cell's own objective
    gives the drawing either way."""
    cell = load_cell(name, cells)
    check_function(cell)
    check_paths(cell)
    kind = cell.source.get("kind", "")
    geometry = Geometry(template)
    if kind in ("tap", "fill"):
        placement = None
        routed = draw.special(kind, name, template, cell.source.get("width_sites", 1))
        report = {"cell": name, "sites": routed.sites}
    else:
        energy_weights = make_weights(cell, geometry.unit)
        bound = width_bound(name, template)
        solved, levels = {}, None
        for objective in [item for item in OBJECTIVES if compare or item == cell.objective]:
            weights = objective_weights(cell, objective, geometry.unit)
            if "clusters" in cell.source:
                from sedge.cluster import synthesise_clusters
                *solved[objective], found = synthesise_clusters(cell, template, objective, weights, bound)
                levels = found if objective == cell.objective else levels
            else:
                solved[objective] = synthesise(cell, template, objective, weights, bound=bound)
            check_cost(solved[objective][1], cell, weights, geometry)
        placement, routed, record = solved[cell.objective]
        check_spacing(routed, template)
        check_area(routed, cell, template)
        probabilities = activity.transition_probabilities(cell)
        capacitance = costs.net_capacitance(routed, cell, capacitances.junctions(), capacitances.wires())
        report = {"cell": name, "objective": cell.objective, "sites": routed.sites,
                  "width_um": round(routed.width * routed.unit, 3),
                  "columns": placement.columns, "flips": placement.flips, "excluded_placements": len(record) - 1,
                  "stage": routed.stage,
                  "rounds": record, "place_model": placement.size, "route_model": routed.size,
                  **work_of(record),
                  "peak_memory_mb": round(resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024, 1),
                  "objective_value": routed.objective,
                  "energy_fJ": round(costs.energy(routed, cell, energy_weights) * UNIT_FJ, 6),
                  "trunks": routed.trunks,
                  "activity": {net: round(value, 4) for net, value in probabilities.items()},
                  # the capacitance of the drawn shapes, merged by net and layer as extraction sees them
                  "capacitance_fF": {net: {part: round(value, 4) for part, value in parts.items()}
                                     for net, parts in capacitance.items()},
                  "weighted_capacitance_fF": round(costs.weighted_capacitance(capacitance, probabilities), 4),
                  "wire_um": {net: round(length * routed.unit, 3)
                              for net, length in costs.wire_length(routed, geometry.wire).items()},
                  # the objectives solved, side by side where --compare asked for both
                  "objectives": {objective: side_by_side(cell, energy_weights, *value)
                                 for objective, value in solved.items()},
                  "width_bound_sites": bound}
        if levels is not None:
            report["levels"] = levels
    layout = draw.draw(routed, template, cell.ports, cell.power, cell.ground, tap=kind == "tap")
    gds = build / "gds" / f"{name}.gds"
    draw.write_gds(layout, gds)
    body = lef.cell_lef(gds, name, cell.directions, cell.ports, template, kind)
    lef.write(build / "lef" / f"{name}.lef", body, "python3 -m sedge build")
    (build / "solve").mkdir(parents=True, exist_ok=True)
    (build / "solve" / f"{name}.json").write_text(json.dumps(report, indent=1, sort_keys=True) + "\n")
    write_solved(build / "routed" / f"{name}.json", placement, routed)
    return report


def write_solved(path, placement, routed):
    """The placement (None for a tap or filler, which is drawn without one) and routed cell of a
    build, which the tests and the enumerator read back with load_solved instead of solving the
    cell again."""
    path.parent.mkdir(parents=True, exist_ok=True)
    body = {"placement": None if placement is None else dataclasses.asdict(placement),
            "routed": dataclasses.asdict(routed)}
    path.write_text(json.dumps(body, sort_keys=True) + "\n")


def load_solved(name, build=BUILD, cells=ROOT / "cells"):
    """The cell, placement and routed cell that the build solved for a cell, from
    build/routed/NAME.json. SolveError where the file is missing or does not hold them."""
    path = Path(build) / "routed" / f"{name}.json"
    if not path.is_file():
        raise SolveError(f"{name}: no solved cell {path}; build it first (make, or python3 -m sedge build {name})")
    try:
        body = json.loads(path.read_text())
        placement = body["placement"]
        if placement is not None:
            placement = Placement(**{**placement, "objective": tuple(placement["objective"])})
        routed = dict(body["routed"])
        routed["shapes"] = [Shape(**{**shape, "when": tuple(shape["when"])}) for shape in routed["shapes"]]
        routed["trunks"] = {net: [tuple(item) for item in items] for net, items in routed["trunks"].items()}
        routed["pins"] = {net: tuple(point) for net, point in routed["pins"].items()}
        routed = Routed(**routed)
    except (ValueError, KeyError, TypeError) as error:
        raise SolveError(f"{name}: {path} does not hold a solved cell ({type(error).__name__}: {error})")
    if routed.cell != name:
        raise SolveError(f"{name}: {path} holds the cell {routed.cell}")
    return load_cell(name, cells), placement, routed


def summary(report):
    """One line of the build log: width, then the model size and work of each step."""
    if "rounds" not in report:
        return f"{report['cell']}: {report['sites']} sites"
    place_model, route_model = report["place_model"], report["route_model"]
    sides = "; ".join(f"{objective} {value['sites']} sites, {value['weighted_capacitance_fF']} fF weighted, "
                      f"{value['placements_tried']} placements, work {value['place_work']} + {value['route_work']} "
                      f"in {value['route_solves']} routing solves, {value['wall_s']} s"
                      for objective, value in report["objectives"].items())
    clustered = ""
    if "levels" in report:
        levels = report["levels"]
        clustered = (f"{len(levels['clusters'])} clusters of {len(levels['types'])} types, "
                     f"{len(report['rounds'])} cell placements tried; ")
    return (f"{report['cell']}: {report['objective']} objective, {report['sites']} sites; {clustered}"
            f"placement {place_model['variables']} variables, {place_model['constraints']} constraints; "
            f"routing {route_model['variables']} variables, {route_model['constraints']} constraints; "
            f"{sides}; peak memory {report['peak_memory_mb']} MB")


def merge_lef(names, template, build=BUILD):
    bodies = [lef.site_lef(template)]
    for name in names:
        text = (build / "lef" / f"{name}.lef").read_text()
        bodies.append(text.split(lef.HEADER, 1)[1].rsplit("END LIBRARY", 1)[0].strip() + "\n")
    lef.write(build / "lef" / "sedge.lef", "\n".join(bodies), "python3 -m sedge lef")
    lef.write(build / "lef" / "sedge_site.lef", lef.site_lef(template), "python3 -m sedge lef")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sedge build")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--compare", action="store_true", help="solve the other objective too and report both")
    parser.add_argument("--out", type=Path, default=BUILD, help="build folder (default build/)")
    parser.add_argument("--cells", type=Path, default=ROOT / "cells", dest="sources",
                        help="folder of the cells' sources (default cells/)")
    options = parser.parse_args(argv)
    try:
        template = load_template()
        for name in options.cells:
            report = build_cell(name, template, build=options.out, cells=options.sources, compare=options.compare)
            print(summary(report))
    except (CellError, SolveError, RuleError, TemplateError, SpiceError, WeightError, ValueError) as error:
        raise SystemExit(f"sedge build: {error}")
    return 0


def lef_main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sedge lef")
    parser.add_argument("cells", nargs="+")
    options = parser.parse_args(argv)
    merge_lef(options.cells, load_template())
    return 0
