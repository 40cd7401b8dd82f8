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
