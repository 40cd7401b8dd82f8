import argparse
import json
from pathlib import Path

from sedge import ROOT
from sedge import cost as costs
from sedge import draw, lef
from sedge.cdl import CellError, load_cell
from sedge.logic import check_function
from sedge.place import SolveError, place
from sedge.route import Geometry, route
from sedge.rules import RuleError, load_rules
from sedge.template import TemplateError, load_template

BUILD = ROOT / "build"
# placements tried before a cell is declared unroutable
ROUNDS = 20


def synthesise(cell, template, rounds=ROUNDS):
    """Place and route in turn, excluding each placement that does not route."""
    excluded = []
    for _ in range(rounds):
        placement = place(cell, excluded)
        if placement is None:
            raise SolveError(f"{cell.name}: no placement routes")
        routed = route(cell, placement, template)
        if routed is not None:
            return placement, routed, len(excluded)
        excluded.append(placement.key())
    raise SolveError(f"{cell.name}: none of {rounds} placements routes")


def build_cell(name, template, build=BUILD, cells=ROOT / "cells"):
    cell = load_cell(name, cells)
    check_function(cell)
    kind = cell.source.get("kind", "")
    if cell.objective != "area":
        raise SolveError(f"{name}: objective {cell.objective!r} is not built yet; only area solves exist")
    geometry = Geometry(template)
    if kind in ("tap", "fill"):
        routed = draw.special(kind, name, template, cell.source.get("width_sites", 1))
        report = {"cell": name, "sites": routed.sites}
    else:
        placement, routed, cuts = synthesise(cell, template)
        evaluated = costs.cost(routed, geometry.wire)
        if evaluated != routed.objective:
            raise SolveError(f"{name}: solver objective {routed.objective} differs from the evaluated cost {evaluated}")
        report = {"cell": name, "sites": routed.sites, "width_um": round(routed.width * routed.unit, 3),
                  "columns": placement.columns, "flips": placement.flips, "excluded_placements": cuts,
                  "place_work": round(placement.work, 4), "route_work": round(routed.work, 4),
                  "objective": routed.objective, "trunks": routed.trunks,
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
            print(f"{name}: {report['sites']} sites" + (f", route work {report['route_work']}" if "route_work" in report else ""))
    except (CellError, SolveError, RuleError, TemplateError, ValueError) as error:
        raise SystemExit(f"sedge build: {error}")
    return 0


def lef_main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sedge lef")
    parser.add_argument("cells", nargs="+")
    options = parser.parse_args(argv)
    merge_lef(options.cells, load_template())
    return 0
