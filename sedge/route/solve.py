"""Routing, step five: the model of one placement built from the choice and conflict steps, its
objective, the solve, and the drawn cell extracted from a solution."""
import dataclasses
import time
from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from sedge.cdl import Cell
from sedge.place import Placement, SolveError, mirror_partner, model_size, run_solver, unshared
from sedge.route.conflicts import Conflicts
from sedge.route.geometry import Geometry, Routed, Shape
from sedge.route.options import Choices
from sedge.route.strips import Option, both_orders, diffusion, diffusion_regions, gate_lines, strip_options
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


@dataclass
class Frame:
    """What a cell on clusters fixes in its routing model: the anchors' nominal positions (a
    cluster's columns stand as its own solution placed them), the internal wiring of every
    cluster as shapes that follow the anchors, the groups of anchors whose distances are held at
    their nominal ones, and the nets that the model routes. length is the wire length of the fixed
    wiring, a constant of the objective. A cluster solved alone routes every net, with no wiring
    fixed, and its external nets are outward: each takes a trunk even from a single place, which
    runs out to one of the cluster's outer strips (Router.reach_out), so that its strips and gate
    lines keep a way out past the internal wiring, and meets no Metal1 area of its own there."""
    nominal: list | None = None
    wiring: list = field(default_factory=list)
    rigid: list = field(default_factory=list)
    nets: set | None = None
    length: int = 0
    outward: set = field(default_factory=set)
    # groups of external nets that one other cluster holds together, which run out on one side
    together: list = field(default_factory=list)
    mirrors: list = field(default_factory=list)
    # the cell's level: each external net's fixed wiring in its clusters (sedge.route.Piece), which
    # its trunks join instead of its strips and gate lines, and the Metal1 area of that wiring
    pieces: list | None = None
    areas: dict = field(default_factory=dict)


@dataclass
class Mirror:
    """A cluster that the routing model offers in both orientations: its devices, first column and
    count of columns, and its wiring and its external nets' pieces in the listed orientation (False)
    and the other (True)."""
    name: str
    devices: list
    start: int
    width: int
    wiring: dict
    pieces: dict = field(default_factory=dict)


class Router(Choices, Conflicts):
    """The trunk-and-drop model of one placement. Shapes are built at nominal positions, with
    column k centred at k pitches unless a frame places them, and each follows its anchor in the
    model. frame is a Frame, or a function of the placement that gives one."""

    def __init__(self, cell: Cell, placement: Placement, template: Template, sites=None, stage="plain",
                 weights: Weights | None = None, frame=None):
        if stage not in STAGES:
            raise SolveError(f"{cell.name}: no routing stage {stage!r}")
        frame = frame(placement) if callable(frame) else frame
        self.frame = frame or Frame()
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
        self.nominal = [(r // 2) * g.pitch + (r % 2) * g.half_pitch for r in range(2 * self.count - 1)]
        if self.frame.nominal is not None:
            if len(self.frame.nominal) != len(self.nominal):
                raise SolveError(f"{cell.name}: the frame places {len(self.frame.nominal)} anchors, "
                                 f"not {len(self.nominal)}")
            self.nominal = list(self.frame.nominal)
        self.x = self.nominal[0::2]
        activ, self.terminals = diffusion(cell, placement, g, self.x, self.nominal)
        poly, self.gate_columns, self.spans = gate_lines(cell, placement, g, self.x)
        self.fixed = activ + poly + list(self.frame.wiring)
        self.model = cp_model.CpModel()
        # both orders of each unshared device's strip nets, the other one where its literal is true
        devices = {device.name: device for device in cell.devices}
        turned = {name for mirror in self.frame.mirrors for name in mirror.devices}
        self.offered = [name for name in unshared(cell, placement.columns)
                        if devices[name].drain != devices[name].source and name not in turned]
        self.orders = {name: self.model.NewBoolVar(f"order_{name}") for name in self.offered}
        self.terminals = both_orders(cell, placement, g, self.x, self.terminals, self.offered)
        self.mirror = mirror_partner(cell, placement, self.offered)
        # wall times of building the model and of solving and extracting it, set by solve()
        self.build_s = self.solve_s = 0.0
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
        # both orientations of each cluster that the frame offers, the other one where its literal is true
        self.versions, self.version_options = {}, []
        self.version_gates, self.version_net, self.version_spans = {}, {}, {}
        self.pieces = {}
        for piece in self.frame.pieces or []:
            self.pieces.setdefault(piece.net, []).append(piece)
        for mirror in self.frame.mirrors:
            self.orientations(mirror)
        self.gate_net = {k: net for net, columns in self.gate_columns.items() for k in columns}
        self.pins = {}
        self.pin_tracks = {}
        # the spacing test's results, by the fields of the two shapes that it reads
        self.spacings = {}
        self.margin = {"m1": g.m1_space // 2, "poly": g.poly_space // 2, "cont": 0,
                       "activ": g.activ_space - g.activ_space // 2, "m2": g.u(template.rules.value("M2.b")) // 2, "via1": 0}

    def orientations(self, mirror):
        """A cluster's diffusion, gate lines, wiring, strips and gate columns in its listed and its
        other orientation, each standing only where the orientation literal says so."""
        g, model, placement = self.g, self.model, self.placement
        key = f"@{mirror.name}"
        other = model.NewBoolVar(f"mirror_{mirror.name}")
        listed = model.NewBoolVar("")
        model.Add(listed + other == 1)
        self.orders[key] = other
        self.versions[key] = mirror
        members = set(mirror.devices)
        columns = list(range(mirror.start, mirror.start + mirror.width))
        refs = set(range(2 * mirror.start, 2 * (mirror.start + mirror.width) - 1))
        lines = {2 * k for k in columns}
        turned = Placement({**placement.columns,
                            **{name: 2 * mirror.start + mirror.width - 1 - placement.columns[name] for name in members}},
                           {**placement.flips, **{name: not placement.flips[name] for name in members}},
                           placement.count, placement.objective, 0.0)

        def own(shape):
            return ((shape.layer == "activ" and shape.net in members)
                    or (shape.layer == "poly" and shape.role in ("gate", "endcap") and shape.ref_lo in lines))

        listed_shapes = [shape for shape in self.fixed if own(shape)]
        self.fixed = [shape for shape in self.fixed if not own(shape)]
        listed_strips = [terminal for terminal in self.terminals if terminal.ref in refs]
        self.terminals = [terminal for terminal in self.terminals if terminal.ref not in refs]
        listed_gates = {}
        for net in list(self.gate_columns):
            listed_gates[net] = [k for k in self.gate_columns[net] if k in columns]
            self.gate_columns[net] = [k for k in self.gate_columns[net] if k not in columns]
        activ, strips = diffusion(self.cell, turned, g, self.x, self.nominal)
        poly, gates, spans = gate_lines(self.cell, turned, g, self.x)
        other_shapes = [shape for shape in activ + poly if own(shape)]
        other_strips = [terminal for terminal in strips if terminal.ref in refs]
        for version, literal, shapes, found, by_net, span_of in (
                (False, listed, listed_shapes, listed_strips, listed_gates, self.spans),
                (True, other, other_shapes, other_strips, gates, spans)):
            self.version_options.append(Option("", shapes + list(mirror.wiring[version]), 0, 0, literal=literal,
                                               when=(key, version)))
            self.terminals.extend(dataclasses.replace(terminal, when=(key, version)) for terminal in found)
            for piece in mirror.pieces.get(version, []):
                self.pieces.setdefault(piece.net, []).append(dataclasses.replace(piece, when=(key, version)))
            for net, ks in by_net.items():
                for k in ks:
                    if k in columns:
                        place = ("column", k, key, version)
                        self.version_gates.setdefault(net, []).append(place)
                        self.version_net[place] = net
                        self.version_spans[place] = span_of[k]

    def build(self):
        if self.options:
            raise SolveError(f"{self.cell.name}: a routing model is built once")
        g, model = self.g, self.model
        self.options.extend(self.version_options)
        if self.weights is None:
            self.weights = make_weights(self.cell, g.unit)
        self.columns()
        self.mirror_image()
        for terminal in self.terminals:
            if terminal.rail:
                self.add_exactly_one(strip_options(g, terminal, [None]), terminal)
        for net in self.routed_nets():
            if self.needs_trunk(net):
                self.trunks(net)
            elif self.frame.pieces is None:
                for terminal in self.net_terminals(net):
                    self.add_exactly_one(strip_options(g, terminal, [None]), terminal)
        self.one_net_a_strip()
        self.forbid_outside()
        self.conflicts()
        self.least_area()
        self.reach_out()
        # energy first; the wire length is a small term that settles nets of no weight
        wire = sum(option.cost * option.literal for option in self.options if option.cost)
        wire += sum(segment.right - segment.left for segment in self.segments)
        wire += sum(length * literal for _, literal, length in self.jog_cost)
        wire += self.frame.length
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

    # solution

    def solve(self, limit):
        """Build, solve and extract: (the routed cell or None where the model is infeasible, the
        model's size, the deterministic work). The wall times of building the model and of solving
        and extracting it are left in build_s and solve_s."""
        begin = time.perf_counter()
        self.build()
        size = model_size(self.model)
        built = time.perf_counter()
        self.build_s = built - begin
        solver, status = run_solver(self.model, limit, f"{self.cell.name}: routing")
        routed = None
        if status != cp_model.INFEASIBLE:
            routed = self.extract(solver.Value, solver.BooleanValue, solver.Value(self.objective),
                                  solver.Value(self.energy), solver.deterministic_time, size)
        self.solve_s = time.perf_counter() - built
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
        flips, columns = {}, {}
        for name, literal in self.orders.items():
            if name not in self.versions:
                flips[name] = self.placement.flips[name] != boolean(literal)
            elif boolean(literal):
                mirror = self.versions[name]
                for device in mirror.devices:
                    columns[device] = 2 * mirror.start + mirror.width - 1 - self.placement.columns[device]
                    flips[device] = not self.placement.flips[device]
        return Routed(self.cell.name, g.unit, self.width, self.sites, shapes, trunks, pins, objective, work, size, energy,
                      self.stage, flips, anchor, columns)


def least_sites(cell: Cell, placement: Placement, template: Template, frame=None):
    """Narrowest whole-site width that a placement's columns allow."""
    router = Router(cell, placement, template, frame=frame)
    router.columns()
    return router.least_sites


def route(cell: Cell, placement: Placement, template: Template, sites=None, limit=ROUTE_LIMIT, stage="plain"):
    """Wires and contacts of one placement at the given width (its least by default), least wire
    first; None when that width does not route."""
    return Router(cell, placement, template, sites, stage).solve(limit)[0]
