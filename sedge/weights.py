"""Integer coefficients of the energy objective.

The objective of a cell is its switching energy per random input change: over every net, the
net's energy weight (transition probability times VDD squared over two, from sedge.activity)
times its diffusion and wire capacitance. CP-SAT needs whole numbers, so each weight times each
capacitance coefficient is rounded once, here, to a whole number of UNIT_FJ per grid unit of
length or per grid unit squared of area. The router's objective and the evaluator in sedge.cost
multiply the same whole numbers by the same whole-grid measures of the drawn shapes, so the two
are equal exactly, and the rounding of a coefficient is under one part in ten thousand of it
(test_weights).

Diffusion: area, gate edge and the rest of the perimeter of each region, with the junction
coefficients of its device type. Wire: each wire shape of Metal1, Metal2 and GatPoly as a strip of
its drawn width along its run, with the layer's area and fringe coefficients; a Metal1 or Metal2
run is counted without its two end caps, as the wire length of the routing model counts it, and a
GatPoly run whole.
"""
from dataclasses import dataclass

from sedge import activity
from sedge import capacitance as capacitances

# objective units per fJ: one unit is 1e-12 fJ
SCALE = 1e12
UNIT_FJ = 1 / SCALE
# The one weight of every signal net in the area objective (V2): one transition per vector. No
# activity figure enters an area solve.
AREA_WEIGHT = activity.VDD ** 2 / 2
# roles of each layer's wire shapes; trunks and jumpers run along the row, the rest across it
WIRE_ROLES = {"m1": {"trunk", "bar", "strap", "drop", "link"}, "m2": {"m2_strap"},
              "poly": {"jumper", "gate_stub", "endcap"}}
ALONG = {"trunk", "jumper"}
LAYERS = {"m1": "metal1", "m2": "metal2", "poly": "gatpoly"}


class WeightError(ValueError):
    pass


@dataclass
class Weights:
    """Whole-number coefficients of every signal net, in UNIT_FJ per grid unit (edges and runs)
    or per grid unit squared (areas)."""
    unit: float                 # um per grid unit
    vdd_weight: dict            # net: V2 (transition probability times VDD squared over two)
    diffusion: dict             # (net, kind): (area, gate edge, other perimeter)
    wire: dict                  # (net, layer): (area, perimeter)
    rails: frozenset

    def weight(self, net):
        if net in self.rails:
            return 0.0
        if net not in self.vdd_weight:
            raise WeightError(f"no energy weight of {net}")
        return self.vdd_weight[net]

    def region(self, net, kind, area, perimeter, edge):
        """Energy of a diffusion region of whole-grid area, perimeter and gate edge."""
        if net in self.rails:
            return 0
        if min(area, perimeter, edge) < 0 or edge > perimeter:
            raise WeightError(f"a diffusion of {net} with area {area}, perimeter {perimeter} and gate edge {edge} "
                              f"grid units is not a region")
        per_area, per_gate, per_side = self.diffusion[net, kind]
        return per_area * area + per_gate * edge + per_side * (perimeter - edge)

    def per_run(self, net, layer, across):
        """Energy per grid unit of run of a wire of the given width on a layer."""
        if net in self.rails:
            return 0
        per_area, per_edge = self.wire[net, LAYERS[layer]]
        return per_area * across + 2 * per_edge


def counted_run(shape):
    """(run, width) of a wire shape as the objective counts it, in grid units; None for a shape
    that is not wire."""
    if shape.role not in WIRE_ROLES.get(shape.layer, ()):
        return None
    along_x = shape.role in ALONG
    run = shape.x_hi - shape.x_lo if along_x else shape.y_hi - shape.y_lo
    across = shape.y_hi - shape.y_lo if along_x else shape.x_hi - shape.x_lo
    if shape.layer != "poly":
        run -= across
    if run < 0 or across <= 0:
        raise WeightError(f"{shape.role} of {shape.net} is not a wire: run {run}, width {across}")
    return run, across


def make_weights(cell, unit, cards=None, coefficients=None, vdd_weight=None):
    """The coefficients of a cell: its nets' energy weights from sedge.activity (unless given),
    the kit's junction cards and the Magic wire coefficients, at a grid of unit um."""
    cards = cards or capacitances.junctions()
    coefficients = coefficients or capacitances.wires()
    vdd_weight = activity.weights(cell) if vdd_weight is None else dict(vdd_weight)
    rails = frozenset((cell.power, cell.ground))
    signal = [net for net in cell.nets() if net not in rails]
    missing = [net for net in signal if net not in vdd_weight]
    if missing:
        raise WeightError(f"{cell.name}: no energy weight of {missing}")
    diffusion, wire = {}, {}
    for net in signal:
        weight = vdd_weight[net]
        if weight < 0:
            raise WeightError(f"{cell.name}: {net} has a negative energy weight {weight}")
        for kind, card in cards.items():
            bottom, gate, side = card.coefficients()            # fF/um2, fF/um, fF/um
            diffusion[net, kind] = (round(weight * bottom * unit * unit * SCALE),
                                    round(weight * gate * unit * SCALE),
                                    round(weight * side * unit * SCALE))
        for layer, (per_area, per_edge) in coefficients.items():   # aF/um2, aF/um
            wire[net, layer] = (round(weight * per_area * 1e-3 * unit * unit * SCALE),
                                round(weight * per_edge * 1e-3 * unit * SCALE))
    return Weights(unit, {net: vdd_weight[net] for net in signal}, diffusion, wire, rails)


def objective_weights(cell, objective, unit):
    """The coefficients that an objective minimises: each net's energy weight for "energy", and
    AREA_WEIGHT on every signal net for "area"."""
    if objective == "area":
        rails = (cell.power, cell.ground)
        return make_weights(cell, unit, vdd_weight={net: AREA_WEIGHT for net in cell.nets() if net not in rails})
    return make_weights(cell, unit)
