"""Routing, step one: the template's rule values in grid units, the shapes that every later step
builds and passes on, and the spacing test that the conflict step states between two shapes."""
import math
from dataclasses import dataclass, field

from sedge.place import SolveError
from sedge.template import Template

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
    flips: dict = field(default_factory=dict)   # routed flip of each unshared device whose order was offered
    anchors: list = field(default_factory=list)  # x of each anchor: column k is 2k, the strip after it 2k + 1
    columns: dict = field(default_factory=dict)  # routed column of each device of a cluster drawn in its other orientation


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
        # how far short of an outer strip's centre a cluster's fixed trunk stops: half of M1.b
        # and the wire width, so that two clusters' trunks that meet there on a track stand apart
        self.outer_short = (self.m1_space + self.wire + 1) // 2

    def u(self, value):
        steps = value / self.template.rules.grid
        if abs(steps - round(steps)) > 1e-6:
            raise SolveError(f"{value} um is off the grid")
        return int(round(steps))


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


def tag(shape, ref_lo, ref_hi=None):
    shape.ref_lo, shape.ref_hi = ref_lo, ref_lo if ref_hi is None else ref_hi
    return shape
