"""Routing, step five: the model of one placement built from the choice and conflict steps, its
objective, the solve, and the drawn cell extracted from a solution."""
import time

from ortools.sat.python import cp_model

from sedge.cdl import Cell
from sedge.place import Placement, SolveError, mirror_partner, model_size, run_solver, unshared
from sedge.route.conflicts import Conflicts
from sedge.route.geometry import Geometry, Routed, Shape
from sedge.route.options import Choices
from sedge.route.strips import both_orders, diffusion, diffusion_regions, gate_lines, strip_options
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


class Router(Choices, Conflicts):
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
        # both orders of each unshared device's strip nets, the other one where its literal is true
        devices = {device.name: device for device in cell.devices}
        self.offered = [name for name in unshared(cell, placement.columns)
                        if devices[name].drain != devices[name].source]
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
        self.gate_net = {k: net for net, columns in self.gate_columns.items() for k in columns}
        self.pins = {}
        self.pin_tracks = {}
        # the spacing test's results, by the fields of the two shapes that it reads
        self.spacings = {}
        self.margin = {"m1": g.m1_space // 2, "poly": g.poly_space // 2, "cont": 0,
                       "activ": g.activ_space - g.activ_space // 2, "m2": g.u(template.rules.value("M2.b")) // 2, "via1": 0}

    def build(self):
        if self.options:
            raise SolveError(f"{self.cell.name}: a routing model is built once")
        g, model = self.g, self.model
        if self.weights is None:
            self.weights = make_weights(self.cell, g.unit)
        self.columns()
        self.mirror_image()
        for terminal in self.terminals:
            if terminal.rail:
                self.add_exactly_one(strip_options(g, terminal, [None]), terminal)
        for net in self.signal_nets():
            if self.needs_trunk(net):
                self.trunks(net)
            else:
                for terminal in self.net_terminals(net):
                    self.add_exactly_one(strip_options(g, terminal, [None]), terminal)
        self.one_net_a_strip()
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
        flips = {name: self.placement.flips[name] != boolean(literal) for name, literal in self.orders.items()}
        return Routed(self.cell.name, g.unit, self.width, self.sites, shapes, trunks, pins, objective, work, size, energy,
                      self.stage, flips)


def least_sites(cell: Cell, placement: Placement, template: Template):
    """Narrowest whole-site width that a placement's columns allow."""
    router = Router(cell, placement, template)
    router.columns()
    return router.least_sites


def route(cell: Cell, placement: Placement, template: Template, sites=None, limit=ROUTE_LIMIT, stage="plain"):
    """Wires and contacts of one placement at the given width (its least by default), least wire
    first; None when that width does not route."""
    return Router(cell, placement, template, sites, stage).solve(limit)[0]
