"""The independent evaluator of a placed and routed cell, from its drawn shapes alone.

The routing model states its objective in terms of anchors, tracks and choices; this module
measures the same quantities on the shapes that the solution draws, with KLayout's polygon
operations for the diffusion regions, so that a wrong term in the model shows as a difference
between the two. The build stops on any difference.
"""
import klayout.db as db

from sedge import draw
from sedge.route import HORIZONTAL, WIRE_ROLES, Routed
from sedge.weights import counted_run


def wire_length(routed: Routed, wire: int):
    """Metal1 length of each net in grid units: every wire shape along its run, less one wire
    width for its two half-width end caps."""
    lengths = {}
    for shape in routed.shapes:
        if shape.layer not in ("m1", "m2") or shape.role not in WIRE_ROLES:
            continue
        run = shape.x_hi - shape.x_lo if shape.role in HORIZONTAL else shape.y_hi - shape.y_lo
        across = shape.y_hi - shape.y_lo if shape.role in HORIZONTAL else shape.x_hi - shape.x_lo
        if shape.layer == "m1" and (across != wire or run < wire):
            raise ValueError(f"{routed.cell}: {shape.role} of {shape.net} is not a wire of width {wire}")
        lengths[shape.net] = lengths.get(shape.net, 0) + run - (wire if shape.layer == "m1" else across)
    return lengths


def energy(routed: Routed, cell, weights):
    """The energy part of the objective, in weight units: every diffusion region and every wire
    shape, each with its net's whole-number coefficients."""
    total = 0
    for net, kind, area, perimeter, edge in regions(routed, cell):
        total += weights.region(net, kind, area, perimeter, edge)
    for shape in routed.shapes:
        counted = counted_run(shape)
        if counted is not None:
            run, across = counted
            total += weights.per_run(shape.net, shape.layer, across) * run
    return total


def cost(routed: Routed, wire: int, cell, weights):
    """The routing objective of a solution: its energy, then its wire length as a small term."""
    return energy(routed, cell, weights) + sum(wire_length(routed, wire).values())


# capacitance of each net, from the drawn shapes

GATE_ROLES = {"gate"}
POLY_WIRE_LAYER = {"m1": "metal1", "poly": "gatpoly", "m2": "metal2"}


def diffusion_regions(routed: Routed, cell):
    """[(net, kind, area um2, perimeter um, gate edge um)] of every drawn diffusion region between
    and beside the gates."""
    unit = routed.unit
    return [(net, kind, area * unit * unit, perimeter * unit, edge * unit)
            for net, kind, area, perimeter, edge in regions(routed, cell)]


def regions(routed: Routed, cell):
    """[(net, kind, area, perimeter, gate edge)] of every drawn diffusion region, in grid units. A
    region takes the net of the contacts in it; one without a contact (the inner node of a series
    stack) takes the terminal that its device's other region leaves."""
    devices = {device.name: device for device in cell.devices}
    gates = draw.region([shape for shape in routed.shapes if shape.layer == "poly" and shape.role in GATE_ROLES])
    contacts = [shape for shape in routed.shapes if shape.layer == "cont" and shape.role == "diffusion_contact"]
    found = []
    for kind in ("n", "p"):
        activ = [shape for shape in routed.shapes if shape.layer == "activ" and shape.net in devices
                 and devices[shape.net].kind == kind]
        if not activ:
            continue
        pieces = list((draw.region(activ) - gates).each())
        nets = [{contact.net for contact in contacts
                 if piece.inside(db.Point((contact.x_lo + contact.x_hi) // 2, (contact.y_lo + contact.y_hi) // 2))}
                for piece in pieces]
        # each device's channel, and the pieces that touch it on its left and right
        channels, sides = [], {}
        for shape in activ:
            channel = draw.region([shape]) & gates
            if channel.is_empty():
                raise ValueError(f"{routed.cell}: the diffusion of {shape.net} has no gate over it")
            box = channel.bbox()
            channels.append(box)
            sides[shape.net] = [index for index, piece in enumerate(pieces)
                                if box.left == piece.bbox().right or box.right == piece.bbox().left
                                if piece.bbox().overlaps(box.enlarged(1, 0))]
        # an uncontacted region takes the terminal that the other side of its device leaves
        changed = True
        while changed:
            changed = False
            for name, around in sides.items():
                terminals = {devices[name].drain, devices[name].source}
                if len(around) != 2:
                    continue
                for index, other in (around, around[::-1]):
                    if not nets[index] and len(nets[other]) == 1:
                        rest = terminals - nets[other] or terminals
                        if len(rest) == 1:
                            nets[index], changed = set(rest), True
        for index, piece in enumerate(pieces):
            if len(nets[index]) != 1:
                raise ValueError(f"{routed.cell}: a {kind} diffusion region at {piece.bbox()} has nets {sorted(nets[index])}")
        for name, around in sides.items():
            terminals = {devices[name].drain, devices[name].source}
            touching = {next(iter(nets[index])) for index in around}
            if len(around) != 2 or touching != terminals:
                raise ValueError(f"{routed.cell}: the diffusion beside {name} is {sorted(touching)}, "
                                 f"not its terminals {sorted(terminals)}")
        for index, piece in enumerate(pieces):
            own = piece.bbox()
            edge = sum(max(0, min(own.top, box.top) - max(own.bottom, box.bottom))
                       for box in channels if own.right == box.left or own.left == box.right)
            found.append((next(iter(nets[index])), kind, piece.area(), piece.perimeter(), edge))
    return found


def net_capacitance(routed: Routed, cell, cards, coefficients):
    """{net: {"diffusion": fF, "metal1": fF, "gatpoly": fF, "metal2": fF}} of every net but the
    rails, from the drawn shapes. GatPoly counts off the diffusion only, where it is wire."""
    from sedge.capacitance import wire_capacitance

    rails = {cell.power, cell.ground}
    found = {}

    def entry(net):
        return found.setdefault(net, {"diffusion": 0.0, "metal1": 0.0, "gatpoly": 0.0, "metal2": 0.0})

    for net, kind, area, perimeter, edge in diffusion_regions(routed, cell):
        if net not in rails:
            entry(net)["diffusion"] += cards[kind].capacitance(area, perimeter, edge)
    activ = draw.region([shape for shape in routed.shapes if shape.layer == "activ"])
    by_net = {}
    for shape in routed.shapes:
        if shape.layer in POLY_WIRE_LAYER and shape.net not in rails:
            by_net.setdefault((shape.net, shape.layer), []).append(shape)
    unit = routed.unit
    for (net, layer), shapes in sorted(by_net.items()):
        merged = draw.region(shapes)
        if layer == "poly":
            merged = merged - activ
        area = merged.area() * unit * unit
        perimeter = merged.perimeter() * unit
        entry(net)[POLY_WIRE_LAYER[layer]] += wire_capacitance(coefficients[POLY_WIRE_LAYER[layer]], area, perimeter)
    return found


def weighted_capacitance(capacitance, probabilities):
    """Sum over nets of transition probability times capacitance, in fF. Times VDD squared over two
    it is the switching energy of a random input change; no objective uses it yet."""
    missing = sorted(set(capacitance) - set(probabilities))
    if missing:
        raise ValueError(f"no transition probability of {missing}")
    return sum(probabilities[net] * sum(parts.values()) for net, parts in capacitance.items())
