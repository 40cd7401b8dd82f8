from sedge.route import HORIZONTAL, WIDTH_WEIGHT, WIRE_ROLES, Routed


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


def cost(routed: Routed, wire: int):
    """The routing objective of a solution, computed from its shapes alone."""
    return routed.sites * WIDTH_WEIGHT + sum(wire_length(routed, wire).values())


# capacitance of each net, from the drawn shapes

GATE_ROLES = {"gate"}
POLY_WIRE_LAYER = {"m1": "metal1", "poly": "gatpoly", "m2": "metal2"}


def diffusion_regions(routed: Routed, cell):
    """[(net, kind, area um2, perimeter um, gate edge um)] of every drawn diffusion region between
    and beside the gates. A region takes the net of the contacts in it; one without a contact (the
    inner node of a series stack) takes the terminal that its device's other region leaves."""
    from sedge import draw

    unit = routed.unit
    devices = {device.name: device for device in cell.devices}
    gates = [shape for shape in routed.shapes if shape.layer == "poly" and shape.role in GATE_ROLES]
    contacts = [shape for shape in routed.shapes if shape.layer == "cont" and shape.role == "diffusion_contact"]
    found = []
    for kind in ("n", "p"):
        activ = [shape for shape in routed.shapes if shape.layer == "activ" and shape.net in devices
                 and devices[shape.net].kind == kind]
        if not activ:
            continue
        pieces = list((draw.region(activ) - draw.region(gates)).each())
        nets = [set() for _ in pieces]
        for contact in contacts:
            for index, piece in enumerate(pieces):
                if piece.bbox().contains(draw.region([contact]).bbox().center()):
                    nets[index].add(contact.net)
        # each device's channel and the pieces on its two sides
        sides = {}
        for shape in activ:
            channel = draw.region([shape]) & draw.region(gates)
            if channel.is_empty():
                raise ValueError(f"{routed.cell}: the diffusion of {shape.net} has no gate over it")
            box = channel.bbox()
            sides[shape.net] = [index for index, piece in enumerate(pieces)
                                if piece.bbox().right == box.left or piece.bbox().left == box.right
                                if piece.bbox().overlaps(box.enlarged(1, 0))]
        for _ in range(len(pieces) + 1):
            for name, around in sides.items():
                terminals = {devices[name].drain, devices[name].source}
                known = [nets[index] for index in around if len(nets[index]) == 1]
                for index in around:
                    if not nets[index] and len(around) == 2 and known:
                        rest = terminals - known[0] if terminals - known[0] else terminals
                        if len(rest) == 1:
                            nets[index] = set(rest)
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
            edge = 0
            for gate in gates:
                overlap = draw.region([gate]) & draw.region(activ)
                for channel in overlap.each():
                    box, own = channel.bbox(), piece.bbox()
                    if own.right == box.left or own.left == box.right:
                        edge += max(0, min(own.top, box.top) - max(own.bottom, box.bottom))
            found.append((next(iter(nets[index])), kind, piece.area() * unit * unit, piece.perimeter() * unit,
                          edge * unit))
    return found


def net_capacitance(routed: Routed, cell, cards, coefficients):
    """{net: {"diffusion": fF, "metal1": fF, "gatpoly": fF, "metal2": fF}} of every net but the
    rails, from the drawn shapes. GatPoly counts off the diffusion only, where it is wire."""
    from sedge import draw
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
    """Sum over nets of transition probability times capacitance, in fF: the objective's energy
    term divided by VDD squared over two."""
    missing = sorted(set(capacitance) - set(probabilities))
    if missing:
        raise ValueError(f"no transition probability of {missing}")
    return sum(probabilities[net] * sum(parts.values()) for net, parts in capacitance.items())
