import bisect
import math
from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from sedge.cdl import Cell
from sedge.place import Placement, PlacementTerms, SolveError, model_size, run_solver
from sedge.template import Template
from sedge.weights import Weights, counted_run, make_weights

# deterministic time of one routing solve, in CP-SAT's own units
ROUTE_LIMIT = 60.0
# widest cell tried, in sites past the narrowest that the columns allow
EXTRA_SITES = 2
# Routing models in the order tried on a placement: trunks linked on their own strips only, then
# also by jogs in spread gaps, then also by Metal2 straps where the cell's source allows them.
# Each is tried only once the one before is proved infeasible, because each multiplies the size.
STAGES = ("plain", "spread", "metal2")
# Metal1 roles that count as wire, and the one that runs along the row
WIRE_ROLES = {"trunk", "bar", "strap", "drop", "link", "m2_strap"}
HORIZONTAL = {"trunk"}


@dataclass
class Shape:
    layer: str
    net: str
    x_lo: int
    x_hi: int
    y_lo: int
    y_hi: int
    when: tuple = ()
    role: str = ""
    # anchors that the two x edges follow: column k is anchor 2k, a shared strip between
    # columns k and k + 1 is anchor 2k + 1
    ref_lo: int | None = None
    ref_hi: int | None = None


@dataclass
class Routed:
    """A placed and routed cell in grid units of the rule table."""
    cell: str
    unit: float
    width: int
    sites: int
    shapes: list
    trunks: dict          # net: [(track, left, right)], one or two segments
    pins: dict            # net: (x, y) of the Via1 landing
    objective: int
    work: float
    size: dict = field(default_factory=dict)
    energy: int = 0       # the energy part of the objective, in weight units (sedge.weights)
    stage: str = ""       # the routing stage whose model gave the solution


class Geometry:
    """Template and rule values in grid units."""

    def __init__(self, template: Template):
        rules = template.rules
        self.template = template
        self.unit = rules.grid
        u = self.u
        self.height = u(template.height)
        self.site = u(template.site_width)
        self.pitch = u(template.columns["pitch"])
        self.half_gate = u(template.columns["gate_length"]) // 2
        self.cont = u(rules.value("Cnt.a"))
        self.cont_space = u(rules.value("Cnt.b"))
        self.cont_in_activ = u(rules.value("Cnt.c"))
        self.poly_over_cont = u(rules.value("Cnt.d"))
        self.cont_to_gate = u(rules.value("Cnt.f"))
        self.endcap = u(rules.value("Gat.c"))
        self.poly_space = u(rules.value("Gat.b"))
        self.activ_space = u(rules.value("Act.b"))
        self.m1_space = u(rules.value("M1.b"))
        self.m1_endcap = u(rules.value("M1.c1"))
        self.m1_area = rules.value("M1.d")
        self.poly_to_activ = u(rules.value("Gat.d"))
        self.wire = u(template.wire)
        self.rail = u(template.rails["width"])
        self.pad = tuple(u(value) for value in template.wires["pin_pad"])
        self.n_top = u(template.n_top)
        self.p_bottom = u(template.p_bottom)
        self.n_max = u(template.nmos["max_width"])
        self.p_max = u(template.pmos["max_width"])
        # contact centre to gate centre, and contact edge to diffusion edge
        self.half_pitch = self.half_gate + self.cont_to_gate + self.cont // 2
        self.diffusion_end = self.cont // 2 + self.cont_in_activ
        # gate contact offset from its gate, keeping the poly pad on the gate line
        self.contact_shift = self.cont // 2 + self.poly_over_cont + self.half_gate - self.wire // 2
        self.rail_clear = self.rail // 2 + self.m1_space
        self.tracks = {track: u(template.track_y(track)) for track in template.row["signal_tracks"]}
        self.contact_tracks = list(template.gap["contact_tracks"])
        self.metal2_offset = u(template.metal2["offset"])
        self.metal2_pitch = u(template.metal2["pitch"])
        self.via = u(rules.value("V1.a"))
        self.m2_enclosure = u(rules.value("M2.c"))
        self.m2_endcap = u(rules.value("M2.c1"))
        # A block's power grid drops a via stack onto the rails wherever a stripe crosses them, and
        # its Metal2 pad is the rail or a Via1 with its end caps, whichever is taller. Metal2 of a
        # cell keeps M2.b from that pad wherever the cell is placed.
        self.m2_rail_clear = max(self.rail // 2, self.via // 2 + self.m2_endcap) + u(rules.value("M2.b"))
        # M1.d in grid units squared
        self.least_area = math.ceil(self.m1_area / self.unit ** 2 - 1e-6)

    def u(self, value):
        steps = value / self.template.rules.grid
        if abs(steps - round(steps)) > 1e-6:
            raise SolveError(f"{value} um is off the grid")
        return int(round(steps))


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


def spacing(geometry: Geometry, first, second):
    """Least distance in x that two shapes need, or None where their layers or rows keep them
    apart whatever their x."""
    g = geometry
    layers = tuple(sorted((first.layer, second.layer)))
    rule = {("m1", "m1"): g.m1_space, ("poly", "poly"): g.poly_space, ("cont", "cont"): g.cont_space,
            ("activ", "poly"): g.poly_to_activ}.get(layers)
    if rule is None:
        return None
    if layers == ("activ", "poly"):
        poly = first if first.layer == "poly" else second
        if poly.role not in ("endcap", "gate_stub", "jumper", "poly_pad"):
            return None
    gap = max(first.y_lo - second.y_hi, second.y_lo - first.y_hi)
    if gap >= rule or (layers == ("activ", "poly") and gap == 0):
        return None
    return rule if gap <= 0 else math.ceil(math.sqrt(rule * rule - gap * gap) - 1e-9)


def near_rail_vias(geometry: Geometry, shape):
    """A Metal2 shape closer than M2.b to the Metal2 pad of a power via on either rail."""
    g = geometry
    return shape.layer == "m2" and (shape.y_lo < g.m2_rail_clear or shape.y_hi > g.height - g.m2_rail_clear)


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


def tag(shape, ref_lo, ref_hi=None):
    shape.ref_lo, shape.ref_hi = ref_lo, ref_lo if ref_hi is None else ref_hi
    return shape


def diffusion(cell: Cell, placement: Placement, g: Geometry, x):
    """Activ of every device and the strips between and beside the gates. Shapes follow anchors:
    column k is anchor 2k and a strip shared by columns k and k + 1 is anchor 2k + 1."""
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
                ends[first.name][1] = ends[second.name][0] = (2 * i + 1, x[i] + g.half_pitch)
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


# routing choices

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


@dataclass
class Segment:
    net: str
    covers: list                  # places whose x the trunk spans
    attach: list                  # places that drop to this trunk
    tracks: dict = field(default_factory=dict)
    left: object = None
    right: object = None
    active: object = None
    first: tuple = (0, 0)         # (anchor, offset) that every arrangement reaches past
    last: tuple = (0, 0)
    hull: tuple = (0, 0)
    pin: object = None
    reaches: int | None = None    # anchor that the trunk surely reaches, toward its jog
    pads: list = field(default_factory=list)   # (x, literal) of Via1 pads taller than the trunk


@dataclass
class Jog:
    """A vertical link between two trunks of a net, standing in the gap after an anchor."""
    net: str
    gap: int
    x: object
    active: object
    touch: dict = field(default_factory=dict)     # track: the link reaches its band
    cross: dict = field(default_factory=dict)     # lower track: the link runs up to the next
    pairs: dict = field(default_factory=dict)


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


def gate_contact(g: Geometry, net, centre, contact_track, track, ref):
    """Poly pad, contact and Metal1 pad on a gap track, with the drop to the trunk's track."""
    y = g.tracks[contact_track]
    half_poly = g.cont // 2 + g.poly_over_cont
    half_pad = g.cont // 2 + g.m1_endcap
    shapes = [Shape("cont", net, centre - g.cont // 2, centre + g.cont // 2, y - g.cont // 2, y + g.cont // 2, (), "gate_contact"),
              Shape("poly", net, centre - half_poly, centre + half_poly, y - half_poly, y + half_poly, (), "poly_pad"),
              Shape("m1", net, centre - half_pad, centre + half_pad, y - g.cont // 2, y + g.cont // 2, (), "contact_pad")]
    cost = area = 0
    if track != contact_track:
        low, high = sorted((y, g.tracks[track]))
        shapes.append(Shape("m1", net, centre - g.wire // 2, centre + g.wire // 2, low - g.wire // 2, high + g.wire // 2, (), "drop"))
        cost = high - low
        area = (2 * half_pad - g.wire) * g.wire + (high - low - g.wire) * g.wire
    return [tag(shape, ref) for shape in shapes], cost, area


def gate_stub(g: Geometry, net, x_column, span, contact_track, ref):
    """Poly from a line that stops in its own row to the contact track, or None."""
    low, high = span
    y = g.tracks[contact_track]
    if y - g.cont // 2 < low:
        reach = (y - g.cont // 2, low)
    elif y + g.cont // 2 > high:
        reach = (high, y + g.cont // 2)
    else:
        return None
    return tag(Shape("poly", net, x_column - g.half_gate, x_column + g.half_gate, *reach, (), "gate_stub"), ref)


class Router:
    """The trunk-and-drop model of one placement. Shapes are built at nominal positions, with
    column k centred at k pitches, and each follows its anchor in the model."""

    def __init__(self, cell: Cell, placement: Placement, template: Template, sites=None, stage="plain",
                 weights: Weights | None = None):
        if stage not in STAGES:
            raise SolveError(f"{cell.name}: no routing stage {stage!r}")
        self.cell = cell
        self.stage = stage
        metal2 = stage == "metal2"
        self.wanted = sites
        self.placement = placement
        self.g = g = Geometry(template)
        # the energy weights of the cell's nets, from its activity unless given
        self.weights = weights
        self.rails = {cell.power, cell.ground}
        self.count = placement.count
        self.x = [k * g.pitch for k in range(self.count)]
        self.nominal = [(r // 2) * g.pitch + (r % 2) * g.half_pitch for r in range(2 * self.count - 1)]
        activ, self.terminals = diffusion(cell, placement, g, self.x)
        poly, self.gate_columns, self.spans = gate_lines(cell, placement, g, self.x)
        self.fixed = activ + poly
        self.model = cp_model.CpModel()
        self.options = []
        self.segments = []
        self.jogs = []
        self.jog_cost = []
        self.places = {}
        self.joinable = {}
        self.metal2_straps = {}
        straps = cell.source.get("metal2", {})
        self.strap_tracks = list(straps.get("tracks", [])) if metal2 else []
        # nets that may take a strap, every signal net where the source names none
        signal = set(cell.nets()) - {cell.power, cell.ground}
        self.strap_nets = set(straps.get("nets", signal))
        if not self.strap_nets <= signal:
            raise SolveError(f"{cell.name}: [metal2] nets names {sorted(self.strap_nets - signal)}, "
                             f"which are not signal nets of the cell")
        self.gate_net = {k: net for net, columns in self.gate_columns.items() for k in columns}
        self.pins = {}
        self.margin = {"m1": g.m1_space // 2, "poly": g.poly_space // 2, "cont": 0,
                       "activ": g.activ_space - g.activ_space // 2, "m2": g.u(template.rules.value("M2.b")) // 2, "via1": 0}

    # cell width and column centres

    def columns(self):
        """Cell width and the anchors: columns at least a pitch apart, shared strips at least half
        a contacted pitch from both gates."""
        g, model = self.g, self.model
        last = len(self.nominal) - 1
        low = min(shape.x_lo - self.nominal[shape.ref_lo] - self.margin[shape.layer] for shape in self.fixed if shape.ref_lo == 0)
        self.edge_right = max(shape.x_hi - self.nominal[shape.ref_hi] + self.margin[shape.layer]
                              for shape in self.fixed if shape.ref_hi == last)
        narrow = self.nominal[last] - low + self.edge_right
        self.least_sites = max(1, math.ceil(narrow / g.site))
        self.sites = self.least_sites if self.wanted is None else self.wanted
        if self.sites < self.least_sites:
            raise SolveError(f"{self.cell.name}: {self.count} columns need {self.least_sites} sites, not {self.sites}")
        self.width = self.span = self.sites * g.site
        # room that the columns may spread into
        self.slack = self.width - narrow
        self.lowest = [position - low for position in self.nominal]
        # a cell x lies at this nominal x, or up to the slack left of it
        self.shift = low
        self.anchor = [model.NewIntVar(lowest, lowest + self.slack, f"anchor{r}") for r, lowest in enumerate(self.lowest)]
        for k in range(self.count - 1):
            model.Add(self.anchor[2 * k + 1] - self.anchor[2 * k] >= g.half_pitch)
            model.Add(self.anchor[2 * k + 2] - self.anchor[2 * k + 1] >= g.pitch - g.half_pitch)
        model.Add(self.anchor[last] + self.edge_right <= self.width)

    def at(self, ref, nominal):
        """Model expression of a nominal x that follows an anchor."""
        return self.anchor[ref] + (nominal - self.nominal[ref])

    # nets and their trunks

    def signal_nets(self):
        return [net for net in self.cell.nets() if net not in self.rails]

    def net_terminals(self, net):
        return [terminal for terminal in self.terminals if terminal.net == net]

    def runs(self, net):
        """Runs of neighbouring gate columns of a net, which a poly jumper can join."""
        found = []
        for k in self.gate_columns.get(net, []):
            if found and found[-1][-1] == k - 1:
                found[-1].append(k)
            else:
                found.append([k])
        return [tuple(run) for run in found if len(run) > 1]

    def topologies(self, net):
        """Split of every trunk arrangement of a net: None for one trunk, a strip whose bar links
        two trunks, or ("gap", anchor) for a link in the gap after that anchor."""
        strips = sorted(self.net_terminals(net), key=lambda terminal: terminal.x)
        columns = self.gate_columns.get(net, [])
        xs = sorted([terminal.x for terminal in strips] + [self.x[k] for k in columns])
        found = [None]
        # a link stands on a strip with terminals of the net on both sides
        for strip in strips:
            if xs[0] < strip.x < xs[-1]:
                found.append(strip)
        # or in the gap after an anchor, which the columns spread to hold it
        anchors = [strip.ref for strip in strips] + [2 * k for k in columns]
        if self.stage != "plain":
            found.extend(("gap", gap) for gap in range(min(anchors), max(anchors)))
        # or on a Metal2 strap that the cell's source allows, between a trunk for the NMOS side
        # and one for the PMOS side, with the gate contacts on either
        kinds = {strip.kind for strip in strips}
        for index in self.strap_tracks if net in self.strap_nets else []:
            for gates in ("n", "p"):
                sides = kinds | ({gates} if columns else set())
                if sides == {"n", "p"}:
                    found.append(("strap", index, gates))
        return found

    def needs_trunk(self, net):
        places = len(self.net_terminals(net)) + len(self.gate_columns.get(net, []))
        return places > 1 or net in self.cell.ports

    def build(self):
        if self.options:
            raise SolveError(f"{self.cell.name}: a routing model is built once")
        g, model = self.g, self.model
        if self.weights is None:
            self.weights = make_weights(self.cell, g.unit)
        self.columns()
        for terminal in self.terminals:
            if terminal.rail:
                self.add_exactly_one(strip_options(g, terminal, [None]))
        for net in self.signal_nets():
            if self.needs_trunk(net):
                self.trunks(net)
            else:
                terminal, = self.net_terminals(net)
                self.add_exactly_one(strip_options(g, terminal, [None]))
        self.forbid_outside()
        self.conflicts()
        self.least_area()
        # energy first; the wire length is a small term that settles nets of no weight
        wire = sum(option.cost * option.literal for option in self.options if option.cost)
        wire += sum(segment.right - segment.left for segment in self.segments)
        wire += sum(length * literal for _, literal, length in self.jog_cost)
        self.energy = self.energy_expression()
        self.objective = self.energy + wire
        model.Minimize(self.objective)

    def energy_expression(self):
        """Switching energy of the cell in weight units: every wire shape of every choice, the
        trunks, the jogs and the diffusion regions, which follow the anchors."""
        w, g = self.weights, self.g
        terms = []
        for option in self.options:
            for shape in option.shapes:
                energy = self.shape_energy(shape)
                if isinstance(energy, int):
                    terms.append(energy * option.literal)
                    continue
                # a jumper's run follows the anchors: a variable that the objective holds down to
                # the run where the jumper is chosen, and to zero where it is not
                held = self.model.NewIntVar(0, self.weights.per_run(shape.net, shape.layer, shape.y_hi - shape.y_lo)
                                            * 2 * self.span, "")
                self.model.Add(held >= energy).OnlyEnforceIf(option.literal)
                terms.append(held)
        for shape in self.fixed:
            terms.append(self.shape_energy(shape))
        for segment in self.segments:
            terms.append(w.per_run(segment.net, "m1", g.wire) * (segment.right - segment.left))
        for net, literal, length in self.jog_cost:
            terms.append(w.per_run(net, "m1", g.wire) * length * literal)
        for net, kind, area, perimeter, edge in diffusion_regions(self.cell, self.placement, g):
            per_area, per_gate, per_side = w.diffusion[net, kind] if net not in self.rails else (0, 0, 0)
            terms.append(per_area * self.affine(area) + per_gate * edge + per_side * (self.affine(perimeter) - edge))
        return sum(terms)

    def affine(self, value):
        """Model expression of (constant, {anchor: factor})."""
        constant, factors = value
        return constant + sum(factor * self.anchor[ref] for ref, factor in sorted(factors.items()))

    def shape_energy(self, shape):
        """Energy of one wire shape as a model expression (a number unless its run follows two anchors)."""
        counted = counted_run(shape)
        if counted is None:
            return 0
        run, across = counted
        per_run = self.weights.per_run(shape.net, shape.layer, across)
        if shape.role in ("trunk", "jumper") and shape.ref_lo is not None and shape.ref_lo != shape.ref_hi:
            # the run grows with the distance of its two anchors
            return per_run * (run + self.anchor[shape.ref_hi] - self.anchor[shape.ref_lo]
                              - (self.nominal[shape.ref_hi] - self.nominal[shape.ref_lo]))
        return per_run * run

    def add_exactly_one(self, options):
        for option in options:
            option.literal = self.model.NewBoolVar("")
            self.options.append(option)
        self.model.AddExactlyOne(option.literal for option in options)

    def trunks(self, net):
        model = self.model
        strips = self.net_terminals(net)
        places = strips + [("column", k) for k in self.gate_columns.get(net, [])]
        for run in self.runs(net):
            self.jumper(net, run)

        def anchor_of(place):
            return place.ref if isinstance(place, Terminal) else 2 * place[1]

        choices = []
        for split in self.topologies(net):
            topology = model.NewBoolVar("")
            choices.append(topology)
            if split is None:
                parts = [Segment(net, places, places)]
            elif isinstance(split, Terminal):
                others = [place for place in places if place is not split]
                left = [split] + [place for place in others if anchor_of(place) <= split.ref]
                right = [split] + [place for place in others if anchor_of(place) > split.ref]
                parts = [Segment(net, left, left), Segment(net, right, right[1:])]
            elif split[0] == "strap":
                low = [place for place in places if (place.kind if isinstance(place, Terminal) else split[2]) == "n"]
                high = [place for place in places if place not in low]
                parts = [Segment(net, low, low), Segment(net, high, high)]
            else:
                left = [place for place in places if anchor_of(place) <= split[1]]
                right = [place for place in places if anchor_of(place) > split[1]]
                parts = [Segment(net, left, left), Segment(net, right, right)]
            for segment in parts:
                self.segment(segment, topology)
            if isinstance(split, Terminal):
                self.link(net, parts, split)
            elif split is not None and split[0] == "strap":
                self.strap(net, parts, split[1], topology)
            elif split is not None:
                # the left trunk reaches the gap's first anchor and the right one its second
                parts[0].reaches, parts[1].reaches = split[1], split[1] + 1
                self.jog(net, parts, split[1], topology)
        model.AddExactlyOne(choices)
        self.join_places(net)
        if net in self.cell.ports:
            self.pin(net, [segment for segment in self.segments if segment.net == net])

    def segment(self, segment, topology):
        g, model = self.g, self.model
        segment.active = topology
        segment.tracks = {track: model.NewBoolVar("") for track in g.tracks}
        segment.left = model.NewIntVar(0, self.span, "")
        segment.right = model.NewIntVar(0, self.span, "")
        model.Add(sum(segment.tracks.values()) == topology)
        model.Add(segment.left <= segment.right)
        model.Add(segment.left == 0).OnlyEnforceIf(topology.Not())
        model.Add(segment.right == 0).OnlyEnforceIf(topology.Not())
        self.segments.append(segment)

    def link(self, net, parts, split):
        """The two trunks on different tracks, joined by a vertical over the split strip."""
        g, model = self.g, self.model
        first, second = parts
        pairs = {(one, two): model.NewBoolVar("") for one in g.tracks for two in g.tracks if one != two}
        for track in g.tracks:
            model.Add(first.tracks[track] == sum(literal for (one, _), literal in pairs.items() if one == track))
            model.Add(second.tracks[track] == sum(literal for (_, two), literal in pairs.items() if two == track))
        for (one, two), literal in pairs.items():
            low, high = sorted((g.tracks[one], g.tracks[two]))
            shape = vertical(g, net, split.x, low - g.wire // 2, high + g.wire // 2, "link", split.ref)
            # its area is left out of M1.d, since it may run inside the split strip's own bar
            self.options.append(Option(net, [shape], high - low, 0, split.x, split.ref, None, literal))
        for segment in parts:
            model.Add(segment.left <= self.at(split.ref, split.x)).OnlyEnforceIf(segment.active)
            model.Add(segment.right >= self.at(split.ref, split.x)).OnlyEnforceIf(segment.active)

    def jog(self, net, parts, gap, topology):
        """The two trunks on different tracks, joined by a vertical in the gap after an anchor."""
        g, model = self.g, self.model
        first, second = parts
        jog = Jog(net, gap, model.NewIntVar(0, self.span, ""), topology)
        model.Add(jog.x >= self.anchor[gap]).OnlyEnforceIf(topology)
        model.Add(jog.x <= self.anchor[gap + 1]).OnlyEnforceIf(topology)
        model.Add(jog.x == 0).OnlyEnforceIf(topology.Not())
        pairs = {(one, two): model.NewBoolVar("") for one in g.tracks for two in g.tracks if one != two}
        for track in g.tracks:
            model.Add(first.tracks[track] == sum(literal for (one, _), literal in pairs.items() if one == track))
            model.Add(second.tracks[track] == sum(literal for (_, two), literal in pairs.items() if two == track))
        tracks = sorted(g.tracks)
        for track in tracks:
            jog.touch[track] = model.NewBoolVar("")
            model.Add(jog.touch[track] == sum(literal for (one, two), literal in pairs.items()
                                              if min(one, two) <= track <= max(one, two)))
        for lower, upper in zip(tracks, tracks[1:]):
            jog.cross[lower] = model.NewBoolVar("")
            model.Add(jog.cross[lower] == sum(literal for (one, two), literal in pairs.items()
                                              if min(one, two) <= lower and upper <= max(one, two)))
        jog.pairs = pairs
        for segment in parts:
            model.Add(segment.right >= jog.x).OnlyEnforceIf(segment.active)
            model.Add(segment.left <= jog.x).OnlyEnforceIf(segment.active)
        self.jogs.append(jog)
        self.jog_cost.extend((net, literal, abs(g.tracks[one] - g.tracks[two])) for (one, two), literal in pairs.items())

    def strap(self, net, parts, index, topology):
        """A Metal2 strap on one Metal2 track from the lower trunk up to the upper one, with a
        Via1 pad on each."""
        g, model = self.g, self.model
        low, high = parts
        x = g.metal2_offset + g.metal2_pitch * index
        half_pad = g.pad[0] // 2
        for segment in parts:
            model.Add(segment.left - g.wire // 2 <= x - half_pad).OnlyEnforceIf(topology)
            model.Add(segment.right + g.wire // 2 >= x + half_pad).OnlyEnforceIf(topology)
            segment.pads.append((x, topology))
        pairs = {}
        tracks = sorted(g.tracks)
        for one in tracks:
            for two in tracks:
                # M2.d holds for a strap over at least two track pitches
                if two >= one + 2:
                    pairs[one, two] = model.NewBoolVar("")
        for track in tracks:
            model.Add(low.tracks[track] == sum(literal for (one, _), literal in pairs.items() if one == track))
            model.Add(high.tracks[track] == sum(literal for (_, two), literal in pairs.items() if two == track))
        via, enclosure, endcap = g.via, g.m2_enclosure, g.m2_endcap
        for (one, two), literal in pairs.items():
            shapes = []
            for track in (one, two):
                y = g.tracks[track]
                shapes.append(Shape("m1", net, x - half_pad, x + half_pad, y - g.pad[1] // 2, y + g.pad[1] // 2, (), "via_pad"))
                shapes.append(Shape("via1", net, x - via // 2, x + via // 2, y - via // 2, y + via // 2, (), "via"))
            bottom, top = g.tracks[one] - via // 2 - endcap, g.tracks[two] + via // 2 + endcap
            shapes.append(Shape("m2", net, x - via // 2 - enclosure, x + via // 2 + enclosure, bottom, top, (), "m2_strap"))
            self.options.append(Option(net, shapes, top - bottom - (via + 2 * enclosure), 0, literal=literal))
        self.metal2_straps.setdefault(index, []).append(topology)
        self.island_areas(parts, topology)

    def island_areas(self, parts, topology):
        """A strap splits its net's Metal1 into two islands, and each meets M1.d on its own, counted
        from the same lower bound as a whole net."""
        g, model = self.g, self.model
        for segment in parts:
            terms = [option.area * option.literal for place in segment.attach for option in self.place_options(place) if option.area]
            terms.append((segment.right - segment.left) * g.wire + g.wire * g.wire * segment.active)
            model.Add(sum(terms) >= g.least_area).OnlyEnforceIf(topology)

    def jumper(self, net, run):
        """A poly jumper on one gap track along a run of the net's gate columns; the run then needs
        a gate contact on one of its columns only."""
        g, model = self.g, self.model
        # a jumper on any other net would cross the gate lines between its ends
        if tuple(run) not in self.runs(net):
            raise SolveError(f"{self.cell.name}: a poly jumper of {net} over columns {list(run)} is not a run of its gate lines")
        chosen = []
        for track in g.contact_tracks:
            y = g.tracks[track]
            shapes = [tag(Shape("poly", net, self.x[run[0]] - g.half_gate, self.x[run[-1]] + g.half_gate,
                                y - g.cont // 2, y + g.cont // 2, (), "jumper"), 2 * run[0], 2 * run[-1])]
            for k in run:
                stub = gate_stub(g, net, self.x[k], self.spans[k], track, 2 * k)
                if stub:
                    shapes.append(stub)
            option = Option(net, shapes, 0, 0, literal=model.NewBoolVar(""))
            self.options.append(option)
            chosen.append(option.literal)
        model.AddAtMostOne(chosen)
        for k in run:
            self.joinable[k] = (run, chosen)

    def place_options(self, place):
        """Choices of one place, made once and shared by every arrangement that holds it: a strip's
        contact count and track, or a gate contact's track, shift and trunk track."""
        key = id(place) if isinstance(place, Terminal) else place
        if key in self.places:
            return self.places[key]
        g = self.g
        if isinstance(place, Terminal):
            options = strip_options(g, place, list(g.tracks))
        else:
            columns, fixed = ([place[1]], None) if place[0] == "column" else (list(place[1]), place[2])
            net = self.gate_net[columns[0]]
            options = []
            for k in columns:
                for contact_track in ([fixed] if fixed is not None else g.contact_tracks):
                    stub = None if fixed is not None else gate_stub(g, net, self.x[k], self.spans[k], contact_track, 2 * k)
                    for shift in (-g.contact_shift, 0, g.contact_shift):
                        centre = self.x[k] + shift
                        for track in g.tracks:
                            shapes, cost, area = gate_contact(g, net, centre, contact_track, track, 2 * k)
                            options.append(Option(net, shapes + ([stub] if stub else []), cost, area, centre, 2 * k, track))
        for option in options:
            option.place = place
            option.literal = self.model.NewBoolVar("")
            self.options.append(option)
        self.places[key] = options
        return options

    def join_places(self, net):
        """Each place drops to the track of the trunk that it attaches to, and every trunk spans
        the places that it covers."""
        model = self.model
        segments = [segment for segment in self.segments if segment.net == net]
        seen = {}
        for segment in segments:
            for place in segment.covers:
                options = self.place_options(place)
                seen[id(options)] = (place, options)
                if isinstance(place, Terminal):
                    model.Add(segment.left <= self.at(place.ref, place.x)).OnlyEnforceIf(segment.active)
                    model.Add(segment.right >= self.at(place.ref, place.x)).OnlyEnforceIf(segment.active)
                else:
                    for option in options:
                        model.Add(segment.left <= self.at(option.ref, option.x)).OnlyEnforceIf([option.literal, segment.active])
                        model.Add(segment.right >= self.at(option.ref, option.x)).OnlyEnforceIf([option.literal, segment.active])
        runs = {}
        for place, options in seen.values():
            holders = [segment for segment in segments if any(item is place for item in segment.attach)]
            for track in self.g.tracks:
                model.Add(sum(option.literal for option in options if option.track == track)
                          <= sum(segment.tracks[track] for segment in holders))
            used = sum(option.literal for option in options)
            if isinstance(place, tuple) and place[1] in self.joinable:
                run, jumpers = self.joinable[place[1]]
                model.Add(used + sum(jumpers) >= 1)
                runs.setdefault(run, []).append(used)
            else:
                model.Add(used == 1)
        # a jumpered run still needs one contact
        for uses in runs.values():
            model.Add(sum(uses) >= 1)

    def pin(self, net, segments):
        """A pad over a Metal2 track on one trunk of the net."""
        g, model = self.g, self.model
        half = g.pad[0] // 2
        index = model.NewIntVar(0, self.span // g.metal2_pitch, f"{net}_metal2")
        centre = model.NewIntVar(0, self.span, f"{net}_pin")
        model.Add(centre == g.metal2_offset + g.metal2_pitch * index)
        model.Add(centre - half >= self.margin["m1"])
        model.Add(centre + half <= self.width - self.margin["m1"])
        for segment in segments:
            segment.pin = model.NewBoolVar("")
            model.AddImplication(segment.pin, segment.active)
            model.Add(segment.left - g.wire // 2 <= centre - half).OnlyEnforceIf(segment.pin)
            model.Add(segment.right + g.wire // 2 >= centre + half).OnlyEnforceIf(segment.pin)
            segment.pads.append((centre, segment.pin))
        model.AddExactlyOne(segment.pin for segment in segments)
        self.pins[net] = centre

    # rules

    def forbid_outside(self):
        """Shapes past the cell edges, into a rail's spacing or, in Metal2, into the spacing of a
        power via on a rail are never chosen."""
        g, model = self.g, self.model
        for option in self.options:
            for shape in option.shapes:
                if shape.layer == "m1" and shape.net not in self.rails and (shape.y_lo < g.rail_clear or shape.y_hi > g.height - g.rail_clear):
                    model.Add(option.literal == 0)
                    break
                if near_rail_vias(g, shape):
                    model.Add(option.literal == 0)
                    break
                if shape.ref_lo is None:
                    if shape.x_lo < self.margin.get(shape.layer, 0) or shape.x_hi > self.width - self.margin.get(shape.layer, 0):
                        model.Add(option.literal == 0)
                        break
                    continue
                self.inside(shape, [option.literal])
        for shape in self.fixed:
            self.inside(shape, [])
        for segment in self.segments:
            model.Add(segment.left - g.wire // 2 >= self.margin["m1"]).OnlyEnforceIf(segment.active)
            model.Add(segment.right + g.wire // 2 <= self.width - self.margin["m1"]).OnlyEnforceIf(segment.active)

    def inside(self, shape, enforce):
        """Keeps a shape off the cell edges, stated only where the anchors alone do not."""
        margin = self.margin[shape.layer]
        if self.lowest[shape.ref_lo] + shape.x_lo - self.nominal[shape.ref_lo] < margin:
            self.model.Add(self.at(shape.ref_lo, shape.x_lo) >= margin).OnlyEnforceIf(enforce)
        if shape.x_hi - self.nominal[-1] > self.edge_right - margin:
            self.model.Add(self.at(shape.ref_hi, shape.x_hi) <= self.width - margin).OnlyEnforceIf(enforce)

    def spacing(self, first, second):
        return spacing(self.g, first, second)

    def joined(self, shape, option, other, other_option):
        """Two Metal1 shapes of one net that both cross the band of the trunk they drop to, which
        fills the space between them."""
        if shape.layer != "m1" or other.layer != "m1" or option is None or other_option is None or shape.net != other.net:
            return False
        if option.place is None or other_option.place is None or option.track is None or option.track != other_option.track:
            return False
        y = self.g.tracks[option.track]
        low, high = y - self.g.wire // 2, y + self.g.wire // 2
        return all(item.y_lo <= low and item.y_hi >= high for item in (shape, other))

    def conflicts(self):
        """Pairs of choices that cannot stand together, found only among shapes near each other."""
        g, model = self.g, self.model
        reach = max(g.m1_space, g.poly_space, g.cont_space, g.poly_to_activ)
        # shapes fixed to the cell (Metal2 straps and their pads) are kept clear by their trunks
        placed = [(shape, option) for option in self.options for shape in option.shapes if shape.ref_lo is not None]
        placed += [(shape, None) for shape in self.fixed]
        placed.sort(key=lambda item: item[0].x_lo)
        starts = [shape.x_lo for shape, _ in placed]
        self.clauses = self.spreads = 0
        done = set()
        for index, (shape, option) in enumerate(placed):
            for other, other_option in placed[index + 1:bisect.bisect_right(starts, shape.x_hi + reach)]:
                if option is not None and other_option is not None and (option is other_option or (
                        option.place is not None and option.place is other_option.place)):
                    continue
                apart = self.spacing(shape, other)
                if apart is None or self.joined(shape, option, other, other_option):
                    continue
                self.separate(shape, option, other, other_option, apart, done)

        # trunks against the Metal1 of other nets, against pads, and against each other
        for segment in self.segments:
            self.reach(segment)
        metal = [(shape, option) for option in self.options for shape in option.shapes
                 if shape.layer == "m1" and shape.ref_lo is not None]
        bands = {track: Shape("m1", "", 0, 0, y - g.wire // 2, y + g.wire // 2) for track, y in g.tracks.items()}
        pads = {track: Shape("m1", "", 0, 0, y - g.pad[1] // 2, y + g.pad[1] // 2) for track, y in g.tracks.items()}
        for segment in self.segments:
            on_tracks = {}
            for shape, option in metal:
                if shape.net == segment.net or shape.x_hi < segment.hull[0] or shape.x_lo > segment.hull[1]:
                    continue
                # tracks that need the same distance share one literal
                by_apart = {}
                for track in g.tracks:
                    apart = self.spacing(bands[track], shape)
                    if apart is not None:
                        by_apart.setdefault(apart, []).append(track)
                    # a pad reaches further than its trunk wherever it needs the larger distance
                    pad_apart = self.spacing(pads[track], shape) if segment.pads else None
                    if pad_apart is not None and (apart is None or pad_apart > apart):
                        for centre, literal in segment.pads:
                            self.pad_clear(centre, [segment.tracks[track], literal], shape, option, pad_apart)
                for apart, tracks in by_apart.items():
                    key = tuple(tracks)
                    if key not in on_tracks:
                        if len(tracks) == 1:
                            on_tracks[key] = segment.tracks[tracks[0]]
                        else:
                            on_tracks[key] = model.NewBoolVar("")
                            model.Add(on_tracks[key] == sum(segment.tracks[track] for track in tracks))
                    self.keep_clear(segment, on_tracks[key], shape, option, apart)
        for index, first in enumerate(self.segments):
            for second in self.segments[index + 1:]:
                if first.net != second.net and first.hull[0] <= second.hull[1] and second.hull[0] <= first.hull[1]:
                    for track in g.tracks:
                        self.trunks_apart(first, second, track)

        for literals in self.metal2_straps.values():
            model.AddAtMostOne(literals)

        # jogs against the Metal1 beside their gap, other nets' trunks, and each other
        by_gap = {}
        for jog in self.jogs:
            self.jog_clear(jog, metal)
            by_gap.setdefault(jog.gap, []).append(jog)
        for jogs in by_gap.values():
            if len({jog.net for jog in jogs}) > 1:
                for track in g.tracks:
                    model.Add(sum(jog.touch[track] for jog in jogs) <= 1)

    def separate(self, shape, option, other, other_option, apart, done):
        """Two shapes of different columns are held apart by the columns' distance; shapes that
        follow one column, or span each other's, either clash or never do."""
        model = self.model
        enforce = [item.literal for item in (option, other_option) if item is not None]
        if shape.ref_hi < other.ref_lo or other.ref_hi < shape.ref_lo:
            left, right = (shape, other) if shape.ref_hi < other.ref_lo else (other, shape)
            need = apart + (left.x_hi - self.nominal[left.ref_hi]) - (right.x_lo - self.nominal[right.ref_lo])
            least = self.nominal[right.ref_lo] - self.nominal[left.ref_hi]
            if shape.net == other.net:
                # one net: shapes that touch at the least pitch must not open a notch
                touching = least <= need - apart and max(shape.y_lo - other.y_hi, other.y_lo - shape.y_hi) <= 0
                if not touching and least >= need:
                    return
                if touching:
                    stays = model.NewBoolVar("")
                    distance = self.anchor[right.ref_lo] - self.anchor[left.ref_hi]
                    model.Add(distance <= need - apart).OnlyEnforceIf(enforce + [stays])
                    model.Add(distance >= need).OnlyEnforceIf(enforce + [stays.Not()])
                    self.spreads += 1
                    return
            if least >= need:
                return
            if need - least <= self.slack:
                model.Add(self.anchor[right.ref_lo] - self.anchor[left.ref_hi] >= need).OnlyEnforceIf(enforce)
                self.spreads += 1
                return
        gap = max(shape.x_lo - other.x_hi, other.x_lo - shape.x_hi)
        if shape.net == other.net:
            touching = gap <= 0 and max(shape.y_lo - other.y_hi, other.y_lo - shape.y_hi) <= 0
            if touching or gap >= apart:
                return
        elif gap >= apart:
            return
        key = tuple(sorted((id(option), id(other_option))))
        if key in done:
            return
        done.add(key)
        # between two fixed shapes this empty clause makes the placement unroutable
        model.AddBoolOr([literal.Not() for literal in enforce])
        self.clauses += 1

    def jog_clear(self, jog, metal):
        g, model = self.g, self.model
        half = g.wire // 2
        reach = g.contact_shift + g.cont // 2 + g.m1_endcap + g.m1_space + g.wire
        low, high = self.nominal[jog.gap] - reach, self.nominal[jog.gap + 1] + reach
        tracks = sorted(g.tracks)
        items = [(jog.touch[track], Shape("m1", jog.net, 0, 0, g.tracks[track] - half, g.tracks[track] + half))
                 for track in tracks]
        items += [(jog.cross[lower], Shape("m1", jog.net, 0, 0, g.tracks[lower] + half, g.tracks[upper] - half))
                  for lower, upper in zip(tracks, tracks[1:])]
        near = {}
        for shape, option in metal:
            if shape.net == jog.net or shape.x_hi < low or shape.x_lo > high:
                continue
            # one literal for the parts of the link that come within each distance of the shape
            by_apart = {}
            for index, (literal, part) in enumerate(items):
                apart = self.spacing(part, shape)
                if apart is not None:
                    by_apart.setdefault(apart, []).append(index)
            for apart, indices in by_apart.items():
                key = tuple(indices)
                if key not in near:
                    if len(indices) == 1:
                        near[key] = items[indices[0]][0]
                    else:
                        near[key] = model.NewBoolVar("")
                        model.AddMaxEquality(near[key], [items[index][0] for index in indices])
                enforce = [near[key], option.literal]
                if shape.ref_hi <= jog.gap:
                    model.Add(jog.x - half >= self.at(shape.ref_hi, shape.x_hi) + apart).OnlyEnforceIf(enforce)
                else:
                    model.Add(jog.x + half <= self.at(shape.ref_lo, shape.x_lo) - apart).OnlyEnforceIf(enforce)
        gap = g.wire + g.m1_space
        for segment in self.segments:
            if segment.net == jog.net:
                continue
            can_left, can_right = segment.last[0] <= jog.gap, segment.first[0] > jog.gap
            for track, literal in segment.tracks.items():
                self.one_side([literal, jog.touch[track]],
                              lambda literals, segment=segment: model.Add(segment.right + gap <= jog.x).OnlyEnforceIf(literals),
                              lambda literals, segment=segment: model.Add(jog.x + gap <= segment.left).OnlyEnforceIf(literals),
                              can_left, can_right)

    def reach(self, segment):
        """Where an active trunk must pass: past first and up to last in every arrangement, as
        (column, offset); and the nominal span it may reach."""
        g = self.g
        spans = {}
        for place in segment.covers:
            if isinstance(place, Terminal):
                spans[id(place)] = [(place.ref, place.x - self.nominal[place.ref], place.x)]
            else:
                spans[id(place)] = [(option.ref, option.x - self.nominal[option.ref], option.x) for option in self.place_options(place)]
        if not spans:
            raise SolveError(f"{self.cell.name}: a trunk of {segment.net} reaches nothing")
        xs = [position[2] for positions in spans.values() for position in positions]
        optional = {id(place) for place in segment.covers if isinstance(place, tuple) and place[1] in self.joinable}
        # a trunk over a jumpered run reaches at least one of the run's columns
        runs = {}
        for place in segment.covers:
            if id(place) in optional:
                runs.setdefault(self.joinable[place[1]][0], []).extend(spans[id(place)])
        sure = [positions for key, positions in spans.items() if key not in optional] + list(runs.values())
        if segment.reaches is not None:
            point = (segment.reaches, 0, self.nominal[segment.reaches])
            sure.append([point])
            xs.append(point[2])
        for centre, _ in segment.pads:
            if isinstance(centre, int):
                xs.extend((centre + self.shift - self.slack, centre + self.shift))
        segment.first = min(max(positions) for positions in sure)[:2]
        segment.last = max(min(positions) for positions in sure)[:2]
        extent = g.metal2_pitch + g.pad[0]
        segment.hull = (min(xs) - extent, max(xs) + extent)

    def before(self, shape_end, point, apart):
        """True when a shape ending at (column, offset) can stand apart to the left of point."""
        column, offset = shape_end
        return column < point[0] or (column == point[0] and offset + apart <= point[1])

    def one_side(self, enforce, first, second, can_first, can_second):
        """Holds two things apart in x by one of two placements, each stated as a function of its
        enforcement literals; where neither can hold, the choices in enforce exclude each other."""
        if can_first and can_second:
            side = self.model.NewBoolVar("")
            first(enforce + [side])
            second(enforce + [side.Not()])
        elif can_first:
            first(enforce)
        elif can_second:
            second(enforce)
        else:
            self.model.AddBoolOr([item.Not() for item in enforce])

    def keep_clear(self, segment, literal, shape, option, apart):
        """A trunk stops short of a shape on a side that it can reach; one that must pass it excludes it."""
        model, half = self.model, self.g.wire // 2
        enforce = [literal] + ([option.literal] if option is not None else [])
        end = (shape.ref_hi, shape.x_hi - self.nominal[shape.ref_hi])
        start = (shape.ref_lo, shape.x_lo - self.nominal[shape.ref_lo])
        # trunk on the right of the shape, or on its left
        can_right = self.before(end, segment.first, apart + half)
        can_left = self.before((segment.last[0], segment.last[1] + apart + half), start, 0)

        def right_of(literals):
            model.Add(segment.left - half >= self.at(shape.ref_hi, shape.x_hi) + apart).OnlyEnforceIf(literals)

        def left_of(literals):
            model.Add(segment.right + half <= self.at(shape.ref_lo, shape.x_lo) - apart).OnlyEnforceIf(literals)

        self.one_side(enforce, right_of, left_of, can_right, can_left)

    def pad_clear(self, centre, literals, shape, option, apart):
        """A Via1 pad, taller than its trunk, stays apart from a shape that the trunk itself may pass."""
        model, half = self.model, self.g.pad[0] // 2
        self.one_side(literals + ([option.literal] if option is not None else []),
                      lambda enforce: model.Add(centre - half >= self.at(shape.ref_hi, shape.x_hi) + apart).OnlyEnforceIf(enforce),
                      lambda enforce: model.Add(centre + half <= self.at(shape.ref_lo, shape.x_lo) - apart).OnlyEnforceIf(enforce),
                      True, True)

    def trunks_apart(self, first, second, track):
        model, g = self.model, self.g
        gap = g.m1_space + g.wire
        enforce = [first.tracks[track], second.tracks[track]]
        first_left = self.before((first.last[0], first.last[1] + gap), second.first, 0)
        second_left = self.before((second.last[0], second.last[1] + gap), first.first, 0)
        self.one_side(enforce,
                      lambda literals: model.Add(first.right + gap <= second.left).OnlyEnforceIf(literals),
                      lambda literals: model.Add(second.right + gap <= first.left).OnlyEnforceIf(literals),
                      first_left, second_left)

    def least_area(self):
        """Every net's Metal1 meets M1.d, counted without the overlaps of its shapes."""
        g, model = self.g, self.model
        for net in self.signal_nets():
            terms = [option.area * option.literal for option in self.options if option.net == net and option.area]
            terms += [(segment.right - segment.left) * g.wire + g.wire * g.wire * segment.active
                      for segment in self.segments if segment.net == net]
            model.Add(sum(terms) >= g.least_area)

    # solution

    def solve(self, limit):
        self.build()
        size = model_size(self.model)
        solver, status = run_solver(self.model, limit, f"{self.cell.name}: routing")
        if status == cp_model.INFEASIBLE:
            return None, size, solver.deterministic_time
        routed = self.extract(solver.Value, solver.BooleanValue, solver.Value(self.objective), solver.Value(self.energy),
                              solver.deterministic_time, size)
        return routed, size, solver.deterministic_time

    def extract(self, value, boolean, objective, energy, work, size):
        """The drawn cell of a solution, given the value of each variable (value) and literal
        (boolean) of the built model."""
        g = self.g
        anchor = [value(variable) for variable in self.anchor]

        def placed(shape):
            if shape.ref_lo is None:
                return Shape(shape.layer, shape.net, shape.x_lo, shape.x_hi, shape.y_lo, shape.y_hi, (), shape.role)
            low = anchor[shape.ref_lo] + shape.x_lo - self.nominal[shape.ref_lo]
            high = anchor[shape.ref_hi] + shape.x_hi - self.nominal[shape.ref_hi]
            return Shape(shape.layer, shape.net, low, high, shape.y_lo, shape.y_hi, (), shape.role)

        shapes = [placed(shape) for shape in self.fixed]
        for option in self.options:
            if boolean(option.literal):
                shapes.extend(placed(shape) for shape in option.shapes)
        trunks, pins = {}, {}
        for segment in self.segments:
            if not boolean(segment.active):
                continue
            track = next(t for t, literal in segment.tracks.items() if boolean(literal))
            left, right = value(segment.left), value(segment.right)
            y = g.tracks[track]
            shapes.append(Shape("m1", segment.net, left - g.wire // 2, right + g.wire // 2, y - g.wire // 2, y + g.wire // 2, (), "trunk"))
            trunks.setdefault(segment.net, []).append((track, left, right))
            if segment.pin is not None and boolean(segment.pin):
                x = value(self.pins[segment.net])
                pins[segment.net] = (x, y)
                shapes.append(Shape("m1", segment.net, x - g.pad[0] // 2, x + g.pad[0] // 2, y - g.pad[1] // 2, y + g.pad[1] // 2,
                                    (), "pin_pad"))
        for jog in self.jogs:
            if boolean(jog.active):
                (one, two), = [pair for pair, literal in jog.pairs.items() if boolean(literal)]
                low, high = sorted((g.tracks[one], g.tracks[two]))
                x = value(jog.x)
                shapes.append(Shape("m1", jog.net, x - g.wire // 2, x + g.wire // 2, low - g.wire // 2, high + g.wire // 2, (), "link"))
        return Routed(self.cell.name, g.unit, self.width, self.sites, shapes, trunks, pins, objective, work, size, energy,
                      self.stage)


def least_sites(cell: Cell, placement: Placement, template: Template):
    """Narrowest whole-site width that a placement's columns allow."""
    router = Router(cell, placement, template)
    router.columns()
    return router.least_sites


def route(cell: Cell, placement: Placement, template: Template, sites=None, limit=ROUTE_LIMIT, stage="plain"):
    """Wires and contacts of one placement at the given width (its least by default), least wire
    first; None when that width does not route."""
    return Router(cell, placement, template, sites, stage).solve(limit)[0]
