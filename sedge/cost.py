from sedge.route import WIDTH_WEIGHT, Routed


def wire_length(routed: Routed, wire: int):
    """Metal1 length of each signal net in grid units: trunks, and drops past their diffusion strips."""
    lengths = {}
    strips = [shape for shape in routed.shapes if shape.role == "strip"]
    for shape in routed.shapes:
        if shape.role == "trunk":
            length = shape.x_hi - shape.x_lo - wire
        elif shape.role == "drop":
            strip = next((strip for strip in strips if (strip.net, strip.x_lo, strip.x_hi) == (shape.net, shape.x_lo, shape.x_hi)
                          and shape.y_lo <= strip.y_lo and strip.y_hi <= shape.y_hi), None)
            height = shape.y_hi - shape.y_lo
            length = height - (strip.y_hi - strip.y_lo) if strip else height - wire
        else:
            continue
        if length < 0:
            raise ValueError(f"{routed.cell}: {shape.role} of {shape.net} has a negative length")
        lengths[shape.net] = lengths.get(shape.net, 0) + length
    return lengths


def cost(routed: Routed, wire: int):
    """The routing objective of a solution, computed from its shapes alone."""
    return routed.sites * WIDTH_WEIGHT + sum(wire_length(routed, wire).values())
