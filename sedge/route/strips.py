"""Routing, step two: the cell's diffusion and gate lines at a placement, the contact choices of
each diffusion strip, and the placement model's terms that follow from them."""
from dataclasses import dataclass, replace

from sedge.cdl import Cell
from sedge.place import Placement, PlacementTerms, SolveError
from sedge.route.geometry import Geometry, Shape, spacing, tag
from sedge.weights import Weights


def pack(geometry: Geometry, low, high, from_top, keep_low=None, keep_high=None):
    """Contact rows (bottom, top) in a diffusion from low to high, packed from one end and listed
    from that end. A row whose Metal1 end cap would pass keep_low or keep_high is left out."""
    g = geometry
    step = g.cont + g.cont_space
    found = []
    for index in range(max(0, (high - low) // step + 1)):
        if from_top:
            top = high - g.cont_in_activ - index * step
            bottom = top - g.cont
        else:
            bottom = low + g.cont_in_activ + index * step
            top = bottom + g.cont
        if bottom < low + g.cont_in_activ or top > high - g.cont_in_activ:
            break
        if (keep_low is not None and bottom - g.m1_endcap < keep_low) or (keep_high is not None and top + g.m1_endcap > keep_high):
            break
        found.append((bottom, top))
    if not found:
        raise SolveError(f"a {(high - low) * g.unit:.3f} um diffusion holds no contact")
    return found


def finger_span(geometry: Geometry, kind, width):
    g = geometry
    return (g.n_top - width, g.n_top) if kind == "n" else (g.p_bottom, g.p_bottom + width)


def strip_rows(geometry: Geometry, kind, width, rail):
    """Contact rows of a diffusion strip, nearest first to where its Metal1 leaves: the gap for a
    signal strip, the rail for a strap."""
    g = geometry
    low, high = finger_span(g, kind, width)
    if rail:
        return pack(g, low, high, from_top=kind == "p")
    if kind == "n":
        return pack(g, low, high, from_top=True, keep_low=g.rail_clear)
    return pack(g, low, high, from_top=False, keep_high=g.height - g.rail_clear)


def strip_metal(geometry: Geometry, kind, rows, rail):
    """Metal1 of a strip over the given contact rows: (low, high)."""
    g = geometry
    low, high = min(row[0] for row in rows) - g.m1_endcap, max(row[1] for row in rows) + g.m1_endcap
    if rail:
        return (0, high) if kind == "n" else (low, g.height)
    return low, high


def free_tracks(geometry: Geometry, kind, width, contacts, rail):
    """Tracks whose wire may pass over a strip of the given contact count in a finger, packed
    as the router packs it: the same spacing test that the router states between shapes."""
    g = geometry
    rows = strip_rows(g, kind, width, rail)[:contacts]
    return tracks_past(g, Shape("m1", "strip", 0, g.wire, *strip_metal(g, kind, rows, rail)))


def tracks_past(g: Geometry, strip):
    """Tracks whose wire may pass over a vertical Metal1 shape whatever their x."""
    return [track for track, y in g.tracks.items()
            if spacing(g, strip, Shape("m1", "trunk", 0, g.wire, y - g.wire // 2, y + g.wire // 2)) is None]


# columns and diffusion

@dataclass
class Terminal:
    net: str
    kind: str           # n or p
    x: int              # nominal, with column k centred at k pitches
    ref: int            # anchor that the strip follows
    width: int          # narrowest finger on the strip
    rail: bool
    # (device, other) where the strip holds this net only in one order of an unshared device:
    # the listed order where other is False, the other order where it is True
    when: tuple | None = None


def diffusion(cell: Cell, placement: Placement, g: Geometry, x, nominal=None):
    """Activ of every device and the strips between and beside the gates. Shapes follow anchors:
    column k is anchor 2k and a strip shared by columns k and k + 1 is anchor 2k + 1, at
    nominal[2k + 1] where nominal is given and half a contacted pitch past column k otherwise."""
    for device in cell.devices:
        if g.u(device.width) > (g.n_max if device.kind == "n" else g.p_max):
            raise SolveError(f"{cell.name}: {device.name} is wider than the {device.kind.upper()}MOS row")
    shapes, terminals = [], []
    rails = {cell.power, cell.ground}
    for kind in ("n", "p"):
        row = sorted((device for device in cell.devices if device.kind == kind), key=lambda d: placement.columns[d.name])
        ends = {}
        for device in row:
            k = placement.columns[device.name]
            ends[device.name] = [(2 * k, x[k] - g.half_pitch), (2 * k, x[k] + g.half_pitch)]
        for first, second in zip(row, row[1:]):
            i, j = placement.columns[first.name], placement.columns[second.name]
            if j == i + 1:
                strip = nominal[2 * i + 1] if nominal is not None else x[i] + g.half_pitch
                ends[first.name][1] = ends[second.name][0] = (2 * i + 1, strip)
        slots = {}
        for device in row:
            low, high = finger_span(g, kind, g.u(device.width))
            (left_ref, left), (right_ref, right) = ends[device.name]
            shapes.append(tag(Shape("activ", device.name, left - g.diffusion_end, right + g.diffusion_end, low, high, (), "activ"),
                              left_ref, right_ref))
            for (ref, side), net in (((left_ref, left), placement.left(device)), ((right_ref, right), placement.right(device))):
                if side in slots:
                    if slots[side][0] != net:
                        raise SolveError(f"{cell.name}: strip at {side} joins {slots[side][0]} and {net}")
                    slots[side][1] = min(slots[side][1], g.u(device.width))
                else:
                    slots[side] = [net, g.u(device.width), ref]
        for side, (net, size, ref) in sorted(slots.items()):
            if net in rails and (kind == "n") != (net == cell.ground):
                raise SolveError(f"{cell.name}: {net} reaches the wrong diffusion row")
            terminals.append(Terminal(net, kind, side, ref, size, net in rails))
    return shapes, terminals


def both_orders(cell: Cell, placement: Placement, g: Geometry, x, terminals, offered):
    """The strips of each offered (unshared) device in both orders. Each of its two terminals holds
    its listed net in the listed order only, and a copy of it holds the device's other net in the
    other order."""
    devices = {device.name: device for device in cell.devices}
    rails = {cell.power, cell.ground}
    found = []
    for terminal in terminals:
        owner = None
        for name in offered:
            device = devices[name]
            k = placement.columns[name]
            if device.kind == terminal.kind and terminal.x in (x[k] - g.half_pitch, x[k] + g.half_pitch):
                owner = device
        if owner is None:
            found.append(terminal)
            continue
        other = owner.source if terminal.net == owner.drain else owner.drain
        found.append(replace(terminal, when=(owner.name, False)))
        found.append(replace(terminal, net=other, rail=other in rails, when=(owner.name, True)))
    return found


def diffusion_regions(cell: Cell, placement: Placement, g: Geometry):
    """[(net, kind, area, perimeter, gate edge)] of every diffusion region between and beside the
    gates, in grid units. Area and perimeter are (constant, {anchor: factor}), since a strip shared
    by columns k and k + 1 stretches with anchors 2k, 2k + 1 and 2k + 2; the gate edge is a number.
    A region beside one gate only is fixed to its column."""
    found = []
    for kind in ("n", "p"):
        row = sorted((device for device in cell.devices if device.kind == kind), key=lambda d: placement.columns[d.name])
        shared = set()
        for first, second in zip(row, row[1:]):
            i = placement.columns[first.name]
            if placement.columns[second.name] != i + 1:
                continue
            shared.update({(first.name, "right"), (second.name, "left")})
            found.append((placement.right(first), kind, *shared_region(g, g.u(first.width), g.u(second.width), i)))
        for device in row:
            for side, net in (("left", placement.left(device)), ("right", placement.right(device))):
                if (device.name, side) not in shared:
                    area, perimeter, edge = end_region(g, g.u(device.width))
                    found.append((net, kind, (area, {}), (perimeter, {}), edge))
    return found


def placement_terms(cell: Cell, g: Geometry, weights: Weights):
    """The placement model's terms (place.PlacementTerms): the energy estimate, from the diffusion
    regions of diffusion_regions at the columns' least distance and one column pitch of each signal
    net's trunk, and the tracks that each strip blocks."""
    nominal = {0: 0, 1: g.half_pitch, 2: g.pitch}

    def alone(device, net):
        return weights.region(net, device.kind, *end_region(g, g.u(device.width)))

    constant = sum(alone(device, device.drain) + alone(device, device.source) for device in cell.devices)
    shared = {}
    for first in cell.devices:
        for second in cell.devices:
            if first is second or first.kind != second.kind:
                continue
            area, perimeter, edge = shared_region(g, g.u(first.width), g.u(second.width), 0)
            for net in {first.drain, first.source} & {second.drain, second.source}:
                value = weights.region(net, first.kind, _at(area, nominal), _at(perimeter, nominal), edge)
                shared[first.name, second.name, net] = value - alone(first, net) - alone(second, net)
    span = {net: weights.per_run(net, "m1", g.wire) * g.pitch for net in cell.nets()
            if net not in (cell.power, cell.ground)}
    rails = {cell.power, cell.ground}
    blocked = {}
    for device in cell.devices:
        narrower = {g.u(other.width) for other in cell.devices
                    if other.kind == device.kind and other.width <= device.width}
        for terminal in ("drain", "source"):
            rail = getattr(device, terminal) in rails
            blocked[device.name, terminal] = min(strip_blocks(g, device.kind, width, rail) for width in narrower)
    return PlacementTerms(constant, shared, span, len(g.tracks), blocked)


def strip_blocks(g: Geometry, kind, width, rail):
    """The fewest tracks that a strip on a finger of the given width leaves no wire of another net
    to pass, over every contact choice that the router offers it, by the router's spacing test."""
    terminal = Terminal("strip", kind, 0, 0, width, rail)
    return len(g.tracks) - max(len(tracks_past(g, option.shapes[0])) for option in strip_options(g, terminal, [None]))


def end_region(g: Geometry, width):
    """Area, perimeter and gate edge of the strip beside one gate only, on a finger of the given
    width: from the gate to the strip's far contact edge, fixed to its column."""
    end = g.half_pitch + g.diffusion_end - g.half_gate
    return width * end, 2 * (width + end), width


def shared_region(g: Geometry, one, two, i):
    """Area, perimeter and gate edge of the strip shared by columns i and i + 1 with fingers of
    widths one and two: the left finger from its gate to the strip's far contact edge and the
    right one from the strip's near edge to its gate, less their overlap."""
    low, high = min(one, two), max(one, two)
    area = ((one + two) * (g.diffusion_end - g.half_gate) - low * 2 * g.diffusion_end,
            {2 * i: -one, 2 * i + 1: one - two, 2 * i + 2: two})
    perimeter = (2 * high - 4 * g.half_gate, {2 * i: -2, 2 * i + 2: 2})
    return _drop_zero(area), _drop_zero(perimeter), one + two


def _at(value, anchors):
    constant, factors = value
    return constant + sum(factor * anchors[ref] for ref, factor in factors.items())


def _drop_zero(value):
    constant, factors = value
    return constant, {ref: factor for ref, factor in factors.items() if factor}


def gate_lines(cell: Cell, placement: Placement, g: Geometry, x):
    """Poly of every column; {net: [column]} and each line's vertical span."""
    shapes, columns, spans = [], {}, {}
    by_column = {}
    for device in cell.devices:
        by_column.setdefault(placement.columns[device.name], {})[device.kind] = device
    for k, devices in sorted(by_column.items()):
        nets = {device.gate for device in devices.values()}
        if len(nets) != 1:
            raise SolveError(f"{cell.name}: column {k} holds gates of {sorted(nets)}")
        net = nets.pop()
        columns.setdefault(net, []).append(k)
        low = g.n_top - g.u(devices["n"].width) - g.endcap if "n" in devices else g.p_bottom - g.endcap
        high = g.p_bottom + g.u(devices["p"].width) + g.endcap if "p" in devices else g.n_top + g.endcap
        spans[k] = (low, high)
        shapes.append(tag(Shape("poly", net, x[k] - g.half_gate, x[k] + g.half_gate, low, high, (), "gate"), 2 * k))
        # parts of the line off its own diffusion, which Gat.d keeps from other diffusion
        own = sorted(finger_span(g, kind, g.u(device.width)) for kind, device in devices.items())
        edges = [low] + [value for pair in own for value in pair] + [high]
        for start, end in zip(edges[0::2], edges[1::2]):
            if end > start:
                shapes.append(tag(Shape("poly", net, x[k] - g.half_gate, x[k] + g.half_gate, start, end, (), "endcap"), 2 * k))
    return shapes, columns, spans


# a strip's choices

@dataclass
class Option:
    """One choice with fixed shapes: a strip's contact count and track, a gate contact, a link."""
    net: str
    shapes: list
    cost: int
    area: int
    x: int | None = None          # nominal x where the trunk must reach
    ref: int | None = None        # anchor that x follows
    track: int | None = None
    literal: object = None
    place: object = None
    when: tuple | None = None     # (key, other) of a cluster orientation that the shapes belong to


@dataclass(eq=False)
class Piece:
    """An external net's wiring inside one cluster, where the cluster's own solve joins more than
    one place of the net, fixed with it. A trunk of the cell joins it at one end of one of its
    trunks (track, nominal x, anchor), on that track or by a drop."""
    net: str
    anchor: int
    ends: list
    when: tuple | None = None
    refs: tuple = (0, 0)        # first and last anchor of the cluster, whose places of the net it holds


def when_of(item):
    """(key, other) under which a place or choice stands, or None where it always does: a strip of
    an unshared device's order or of a cluster's orientation, a gate column of a cluster's
    orientation ("column", k, key, other), or a choice of either."""
    if isinstance(item, Option):
        return item.when if item.when is not None else when_of(item.place)
    if isinstance(item, (Terminal, Piece)):
        return item.when
    if isinstance(item, tuple) and len(item) == 4:
        return item[2], item[3]
    return None


def vertical(g: Geometry, net, x, low, high, role, ref):
    return tag(Shape("m1", net, x - g.wire // 2, x + g.wire // 2, low, high, (), role), ref)


def strip_options(g: Geometry, terminal: Terminal, tracks):
    """(contacts, track) choices of a strip; track None where the net has no trunk."""
    rows = strip_rows(g, terminal.kind, terminal.width, terminal.rail)
    sets = [rows[:count] for count in range(1, len(rows) + 1)]
    if not terminal.rail:
        low, high = finger_span(g, terminal.kind, terminal.width)
        try:
            far = pack(g, low, high, from_top=terminal.kind == "p", keep_low=g.rail_clear, keep_high=g.height - g.rail_clear)
        except SolveError:
            far = []
        sets += [far[:count] for count in range(1, len(far) + 1) if sorted(far[:count]) not in [sorted(s) for s in sets]]
    options = []
    for chosen in sets:
        low, high = strip_metal(g, terminal.kind, chosen, terminal.rail)
        contacts = [tag(Shape("cont", terminal.net, terminal.x - g.cont // 2, terminal.x + g.cont // 2, bottom, top, (),
                              "diffusion_contact"), terminal.ref) for bottom, top in chosen]
        for track in tracks:
            if track is None:
                bar = (low, high)
            else:
                y = g.tracks[track]
                bar = (min(low, y - g.wire // 2), max(high, y + g.wire // 2))
            role = "strap" if terminal.rail else "bar"
            length = bar[1] - bar[0]
            # area counted on the strip's own side of the gap only, so that bars of both rows
            # at one slot are never counted twice
            middle = (g.n_top + g.p_bottom) // 2
            own = (bar[0], min(bar[1], middle)) if terminal.kind == "n" else (max(bar[0], middle), bar[1])
            area = max(0, own[1] - own[0]) * g.wire
            if track is not None and own[0] <= g.tracks[track] <= own[1]:
                area -= g.wire * g.wire
            options.append(Option(terminal.net, [vertical(g, terminal.net, terminal.x, *bar, role, terminal.ref), *contacts],
                                  length - g.wire, area, terminal.x, terminal.ref, track, place=terminal))
    return options
