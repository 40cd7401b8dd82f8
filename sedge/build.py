import argparse
import json
import resource
import time
from pathlib import Path

from sedge import ROOT
from sedge import activity
from sedge import capacitance as capacitances
from sedge import cost as costs
from sedge import draw, lef
from sedge.cdl import CellError, load_cell
from sedge.logic import check_function, check_paths
from sedge.place import SolveError, mirrored, place
from sedge.route import EXTRA_SITES, ROUTE_LIMIT, STAGES, Geometry, Router, Shape, least_sites, spacing
from sedge.rules import RuleError, load_rules
from sedge.spice import SpiceError
from sedge.template import TemplateError, load_template

BUILD = ROOT / "build"
# placements tried before a cell is declared unroutable
ROUNDS = 20


def synthesise(cell, template, rounds=ROUNDS):
    """Place and route in turn at the least width first. At each width a placement that does not
    route is excluded with its mirror image, up to a fixed count of rounds; then the next width
    is tried. Returns the placement, the routed cell and the record of every placement tried,
    with the routing stages that it went through."""
    record = []
    start = time.perf_counter()
    first = place(cell)
    first_wall = time.perf_counter() - start
    if first is None:
        raise SolveError(f"{cell.name}: no placement exists")
    narrowest = least_sites(cell, first, template)
    for sites in range(narrowest, narrowest + EXTRA_SITES + 1):
        excluded = []
        for _ in range(rounds):
            # the first placement of every width is the one already solved
            start = time.perf_counter()
            placement = place(cell, excluded) if excluded else first
            wall = time.perf_counter() - start if excluded else (first_wall if not record else 0.0)
            if placement is None or least_sites(cell, placement, template) > sites:
                break
            entry = {"sites": sites, "columns": placement.count, "place_model": placement.size,
                     "place_work": round(placement.work, 4) if excluded or not record else 0.0,
                     "place_wall_s": round(wall, 3), "stages": []}
            record.append(entry)
            # Metal2 straps only where the source allows them and Metal1 and poly are proved infeasible
            for stage in STAGES if cell.source.get("metal2") else STAGES[:-1]:
                start = time.perf_counter()
                routed, size, work = Router(cell, placement, template, sites, stage).solve(ROUTE_LIMIT)
                entry["stages"].append({"stage": stage, "route_model": size, "route_work": round(work, 4),
                                        "route_wall_s": round(time.perf_counter() - start, 3),
                                        "routed": routed is not None})
                if routed is not None:
                    return placement, routed, record
            excluded.extend(exclusions(cell, placement))
    raise SolveError(f"{cell.name}: no placement routes within {EXTRA_SITES} sites of the narrowest "
                     f"({narrowest}), trying {rounds} placements at each width")


def exclusions(cell, placement):
    """The keys that exclude a placement and its mirror image, in a fixed order. The placement
    model's search follows the order of its exclusions, so an order that followed Python's string
    hashing (a set) would change the placements tried from one process to the next."""
    return list(dict.fromkeys((placement.key(), mirrored(cell, placement).key())))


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


def build_cell(name, template, build=BUILD, cells=ROOT / "cells"):
    cell = load_cell(name, cells)
    check_function(cell)
    check_paths(cell)
    kind = cell.source.get("kind", "")
    if cell.objective != "area":
        raise SolveError(f"{name}: objective {cell.objective!r} is not built yet; only area solves exist")
    geometry = Geometry(template)
    if kind in ("tap", "fill"):
        routed = draw.special(kind, name, template, cell.source.get("width_sites", 1))
        report = {"cell": name, "sites": routed.sites}
    else:
        placement, routed, record = synthesise(cell, template)
        evaluated = costs.cost(routed, geometry.wire)
        if evaluated != routed.objective:
            raise SolveError(f"{name}: solver objective {routed.objective} differs from the evaluated cost {evaluated}")
        check_spacing(routed, template)
        check_area(routed, cell, template)
        probabilities = activity.transition_probabilities(cell)
        capacitance = costs.net_capacitance(routed, cell, capacitances.junctions(), capacitances.wires())
        report = {"cell": name, "sites": routed.sites, "width_um": round(routed.width * routed.unit, 3),
                  "columns": placement.columns, "flips": placement.flips, "excluded_placements": len(record) - 1,
                  "stage": record[-1]["stages"][-1]["stage"],
                  "rounds": record, "place_model": placement.size, "route_model": routed.size,
                  "place_work": round(sum(item["place_work"] for item in record), 4),
                  "route_work": round(sum(stage["route_work"] for item in record for stage in item["stages"]), 4),
                  # wall time and memory vary from machine to machine; the work above does not
                  "wall_s": round(sum(item["place_wall_s"] + sum(stage["route_wall_s"] for stage in item["stages"])
                                      for item in record), 3),
                  "peak_memory_mb": round(resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024, 1),
                  "objective": routed.objective, "trunks": routed.trunks,
                  # not yet a term of the objective (row solver:energy_objective)
                  "activity": {net: round(value, 4) for net, value in probabilities.items()},
                  "capacitance_fF": {net: {part: round(value, 4) for part, value in parts.items()}
                                     for net, parts in capacitance.items()},
                  "weighted_capacitance_fF": round(costs.weighted_capacitance(capacitance, probabilities), 4),
                  "wire_um": {net: round(length * routed.unit, 3)
                              for net, length in costs.wire_length(routed, geometry.wire).items()}}
    layout = draw.draw(routed, template, cell.ports, cell.power, cell.ground, tap=kind == "tap")
    gds = build / "gds" / f"{name}.gds"
    draw.write_gds(layout, gds)
    body = lef.cell_lef(gds, name, cell.directions, cell.ports, template, kind)
    lef.write(build / "lef" / f"{name}.lef", body, "python3 -m sedge build")
    (build / "solve").mkdir(parents=True, exist_ok=True)
    (build / "solve" / f"{name}.json").write_text(json.dumps(report, indent=1, sort_keys=True) + "\n")
    return report


def summary(report):
    """One line of the build log: width, then the model size and work of each step."""
    if "rounds" not in report:
        return f"{report['cell']}: {report['sites']} sites"
    place_model, route_model = report["place_model"], report["route_model"]
    return (f"{report['cell']}: {report['sites']} sites, {report['excluded_placements']} placements excluded; "
            f"placement {place_model['variables']} variables, {place_model['constraints']} constraints, "
            f"work {report['place_work']}; routing {route_model['variables']} variables, "
            f"{route_model['constraints']} constraints, work {report['route_work']} in "
            f"{sum(len(item['stages']) for item in report['rounds'])} solves; {report['wall_s']} s, "
            f"peak memory {report['peak_memory_mb']} MB")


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
    options = parser.parse_args(argv)
    try:
        template = load_template()
        for name in options.cells:
            report = build_cell(name, template)
            print(summary(report))
    except (CellError, SolveError, RuleError, TemplateError, SpiceError, ValueError) as error:
        raise SystemExit(f"sedge build: {error}")
    return 0


def lef_main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sedge lef")
    parser.add_argument("cells", nargs="+")
    options = parser.parse_args(argv)
    merge_lef(options.cells, load_template())
    return 0
