import math
from dataclasses import dataclass

from ortools.sat.python import cp_model

from sedge.cdl import Cell
from sedge.place import Placement, SolveError, run_solver
from sedge.template import Template

# deterministic time of one routing solve, in CP-SAT's own units
ROUTE_LIMIT = 60.0
# widest cell tried, in sites past the narrowest that the columns allow
EXTRA_SITES = 3
WIDTH_WEIGHT = 1_000_000


@dataclass
class Shape:
    layer: str
    net: str
    x_lo: object
    x_hi: object
    y_lo: int
    y_hi: int
    when: tuple = ()
    role: str = ""


@dataclass
class Routed:
    """A placed and routed cell in grid units of the rule table."""
    cell: str
    unit: float
    width: int
    sites: int
    shapes: list
    trunks: dict          # net: (track, left, right)
    pins: dict            # net: (x, y) of the Via1 landing
    objective: int
    work: float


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

    def u(self, value):
        steps = value / self.template.rules.grid
        if abs(steps - round(steps)) > 1e-6:
            raise SolveError(f"{value} um is off the grid")
        return int(round(steps))


def pack(geometry: Geometry, low, high, from_top, keep_low=None, keep_high=None):
    """Contact rows (bottom, top) in a diffusion from low to high, packed from one end. A row
    whose Metal1 end cap would pass keep_low or keep_high is left out."""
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
    return sorted(found)


def contacts(geometry: Geometry, kind, width, signal):
    """Contact rows of one diffusion column, packed from the gap side; signal strips keep M1.b from the rails."""
    g = geometry
    if kind == "n":
        return pack(g, g.n_top - width, g.n_top, True, keep_low=g.rail_clear if signal else None)
    return pack(g, g.p_bottom, g.p_bottom + width, False, keep_high=g.height - g.rail_clear if signal else None)


def route(cell: Cell, placement: Placement, template: Template, limit=ROUTE_LIMIT):
    """Columns, wires and contacts of one placement at least width, then least wire; None when infeasible."""
    g = Geometry(template)
    model = cp_model.CpModel()
    rails = {cell.power, cell.ground}
    by_column = {}
    for device in cell.devices:
        by_column.setdefault(placement.columns[device.name], {})[device.kind] = device
    count = placement.count
    for device in cell.devices:
        limit_width = g.n_max if device.kind == "n" else g.p_max
        if g.u(device.width) > limit_width:
            raise SolveError(f"{cell.name}: {device.name} is wider than the {device.kind.upper()}MOS row")

    narrow = g.pitch * (count - 1) + 2 * (g.half_pitch + g.diffusion_end) + g.activ_space
    least_sites = max(1, math.ceil(narrow / g.site))
    most_sites = least_sites + EXTRA_SITES
    sites = model.NewIntVar(least_sites, most_sites, "sites")
    width = model.NewIntVar(0, most_sites * g.site, "width")
    model.Add(width == sites * g.site)
    span = most_sites * g.site

    x = [model.NewIntVar(0, span, f"x{k}") for k in range(count)]
    for k in range(count - 1):
        model.Add(x[k + 1] - x[k] >= g.pitch)

    shapes = []

    # diffusion terminals, strips and activ
    terminals = []       # (net, kind, x expression, strip bottom, strip top)
    for kind in ("n", "p"):
        row = sorted((device for device in cell.devices if device.kind == kind), key=lambda d: placement.columns[d.name])
        ends = {}
        for device in row:
            k = placement.columns[device.name]
            ends[device.name] = [x[k] - g.half_pitch, x[k] + g.half_pitch]
        for first, second in zip(row, row[1:]):
            i, j = placement.columns[first.name], placement.columns[second.name]
            if j == i + 1:
                slot = model.NewIntVar(0, span, f"slot_{kind}{i}")
                model.Add(slot >= x[i] + g.half_pitch)
                model.Add(slot <= x[j] - g.half_pitch)
                ends[first.name][1] = slot
                ends[second.name][0] = slot
            else:
                model.Add((x[j] - g.half_pitch - g.diffusion_end) - (x[i] + g.half_pitch + g.diffusion_end) >= g.activ_space)
        seen = {}
        for device in row:
            low, high = ((g.n_top - g.u(device.width), g.n_top) if kind == "n"
                         else (g.p_bottom, g.p_bottom + g.u(device.width)))
            left, right = ends[device.name]
            shapes.append(Shape("activ", device.name, left - g.diffusion_end, right + g.diffusion_end, low, high, (), "activ"))
            for side, net in ((left, placement.left(device)), (right, placement.right(device))):
                key = id(side)
                if key in seen:
                    seen[key][1] = min(seen[key][1], g.u(device.width))
                else:
                    seen[key] = [net, g.u(device.width), side]
        for net, size, side in seen.values():
            rows = contacts(g, kind, size, net not in rails)
            strip_lo, strip_hi = rows[0][0] - g.m1_endcap, rows[-1][1] + g.m1_endcap
            terminals.append((net, kind, side, strip_lo, strip_hi, rows))
            if net in rails:
                if (kind == "n") != (net == cell.ground):
                    raise SolveError(f"{cell.name}: {net} reaches the wrong diffusion row")
                low, high = (0, strip_hi) if net == cell.ground else (strip_lo, g.height)
                shapes.append(Shape("m1", net, side - g.wire // 2, side + g.wire // 2, low, high, (), "strap"))
            else:
                shapes.append(Shape("m1", net, side - g.wire // 2, side + g.wire // 2, strip_lo, strip_hi, (), "strip"))
            for bottom, top in rows:
                shapes.append(Shape("cont", net, side - g.cont // 2, side + g.cont // 2, bottom, top, (), "diffusion_contact"))

    # gate lines
    gate_columns = {}
    line_span = {}
    for k, devices in sorted(by_column.items()):
        nets = {device.gate for device in devices.values()}
        if len(nets) != 1:
            raise SolveError(f"{cell.name}: column {k} holds gates of {sorted(nets)}")
        net = nets.pop()
        gate_columns.setdefault(net, []).append(k)
        low = g.n_top - g.u(devices["n"].width) - g.endcap if "n" in devices else g.p_bottom - g.endcap
        high = g.p_bottom + g.u(devices["p"].width) + g.endcap if "p" in devices else g.n_top + g.endcap
        line_span[k] = (low, high)
        shapes.append(Shape("poly", net, x[k] - g.half_gate, x[k] + g.half_gate, low, high, (), "gate"))
        # parts of the line off its own diffusion, which Gat.d keeps from other diffusion
        own = sorted((g.n_top - g.u(device.width), g.n_top) if kind == "n" else (g.p_bottom, g.p_bottom + g.u(device.width))
                     for kind, device in devices.items())
        edges = [low] + [value for pair in own for value in pair] + [high]
        for start, end in zip(edges[0::2], edges[1::2]):
            if end > start:
                shapes.append(Shape("poly", net, x[k] - g.half_gate, x[k] + g.half_gate, start, end, (), "endcap"))

    # routing choices of each signal net
    signal = [net for net in cell.nets() if net not in rails]
    track_of, contact_of, jumper_of, pin_of, trunk_of = {}, {}, {}, {}, {}
    drop_cost = []
    metal2 = [g.metal2_offset + index * g.metal2_pitch for index in range(span // g.metal2_pitch + 1)
              if g.metal2_offset + index * g.metal2_pitch < span]
    for net in signal:
        choose = {t: model.NewBoolVar(f"{net}_t{t}") for t in g.tracks}
        model.AddExactlyOne(choose.values())
        track_of[net] = choose
        left = model.NewIntVar(0, span, f"{net}_left")
        right = model.NewIntVar(0, span, f"{net}_right")
        model.Add(left <= right)
        trunk_of[net] = (left, right)
        for t, literal in choose.items():
            y = g.tracks[t]
            shapes.append(Shape("m1", net, left - g.wire // 2, right + g.wire // 2, y - g.wire // 2, y + g.wire // 2,
                                (literal,), "trunk"))

        # a net of gates alone gets trunk enough for M1.d
        if not any(term[0] == net for term in terminals):
            pad_x, pad_y = g.pad[0] * g.unit, g.pad[1] * g.unit
            wire_um = g.wire * g.unit
            least = (g.m1_area - pad_x * pad_y) / wire_um + pad_x - wire_um
            model.Add(right - left >= math.ceil(least / g.unit - 1e-9))

        # diffusion drops
        for term_net, kind, side, strip_lo, strip_hi, _ in terminals:
            if term_net != net:
                continue
            model.Add(left <= side)
            model.Add(right >= side)
            for t, literal in choose.items():
                y = g.tracks[t]
                low, high = min(strip_lo, y - g.wire // 2), max(strip_hi, y + g.wire // 2)
                if (low, high) != (strip_lo, strip_hi):
                    shapes.append(Shape("m1", net, side - g.wire // 2, side + g.wire // 2, low, high, (literal,), "drop"))
                    drop_cost.append((net, literal, (high - low) - (strip_hi - strip_lo)))

        # gate contacts, one a gate or one on a poly jumper
        columns = gate_columns.get(net, [])
        if columns:
            on_track = {tc: model.NewBoolVar(f"{net}_c{tc}") for tc in g.contact_tracks}
            model.AddExactlyOne(on_track.values())
            contact_of[net] = on_track
            jumper = model.NewBoolVar(f"{net}_jumper") if len(columns) > 1 else None
            jumper_of[net] = jumper
            placements = []
            for k in columns:
                centre = model.NewIntVar(0, span, f"{net}_cx{k}")
                model.Add(centre >= x[k] - g.contact_shift)
                model.Add(centre <= x[k] + g.contact_shift)
                placements.append(((jumper.Not(),) if jumper is not None else (), centre))
            if jumper is not None:
                centre = model.NewIntVar(0, span, f"{net}_cxj")
                model.Add(centre >= x[columns[0]] - g.contact_shift)
                model.Add(centre <= x[columns[-1]] + g.contact_shift)
                placements.append(((jumper,), centre))
            for tc, contact_literal in on_track.items():
                y = g.tracks[tc]
                for when, centre in placements:
                    both = _all(model, (contact_literal, *when))
                    model.Add(left <= centre).OnlyEnforceIf(both)
                    model.Add(right >= centre).OnlyEnforceIf(both)
                    half_poly = g.cont // 2 + g.poly_over_cont
                    shapes.append(Shape("cont", net, centre - g.cont // 2, centre + g.cont // 2,
                                        y - g.cont // 2, y + g.cont // 2, (both,), "gate_contact"))
                    shapes.append(Shape("poly", net, centre - half_poly, centre + half_poly,
                                        y - half_poly, y + half_poly, (both,), "poly_pad"))
                    half_pad = g.cont // 2 + g.m1_endcap
                    shapes.append(Shape("m1", net, centre - half_pad, centre + half_pad,
                                        y - g.cont // 2, y + g.cont // 2, (both,), "contact_pad"))
                    for t, literal in choose.items():
                        if t == tc:
                            continue
                        low, high = sorted((y, g.tracks[t]))
                        all_three = _all(model, (both, literal))
                        shapes.append(Shape("m1", net, centre - g.wire // 2, centre + g.wire // 2,
                                            low - g.wire // 2, high + g.wire // 2, (all_three,), "drop"))
                        drop_cost.append((net, all_three, high - low))
                if jumper is not None:
                    both = _all(model, (contact_literal, jumper))
                    shapes.append(Shape("poly", net, x[columns[0]] - g.half_gate, x[columns[-1]] + g.half_gate,
                                        y - g.cont // 2, y + g.cont // 2, (both,), "jumper"))
                # single-row gates reach down or up to the contact track
                for k in columns:
                    low, high = line_span[k]
                    reach_low, reach_high = min(low, y - g.cont // 2), max(high, y + g.cont // 2)
                    if (reach_low, reach_high) != (low, high):
                        shapes.append(Shape("poly", net, x[k] - g.half_gate, x[k] + g.half_gate,
                                            reach_low, reach_high, (contact_literal,), "gate_stub"))

        # pin pad at a Metal2 crossing of the trunk
        if net in cell.ports:
            where = {index: model.NewBoolVar(f"{net}_m{index}") for index, _ in enumerate(metal2)}
            model.AddExactlyOne(where.values())
            pin_of[net] = where
            for index, literal in where.items():
                centre = metal2[index]
                model.Add(left <= centre).OnlyEnforceIf(literal)
                model.Add(right >= centre).OnlyEnforceIf(literal)
                model.Add(width >= centre + g.pad[0] // 2 + g.m1_space // 2).OnlyEnforceIf(literal)
                if centre - g.pad[0] // 2 < g.m1_space // 2:
                    model.Add(literal == 0)
                for t, track_literal in choose.items():
                    y = g.tracks[t]
                    both = _all(model, (literal, track_literal))
                    shapes.append(Shape("m1", net, centre - g.pad[0] // 2, centre + g.pad[0] // 2,
                                        y - g.pad[1] // 2, y + g.pad[1] // 2, (both,), "pin_pad"))

    # rails keep their M1.b
    for shape in shapes:
        if shape.layer == "m1" and shape.net not in rails:
            if shape.y_lo < g.rail_clear or shape.y_hi > g.height - g.rail_clear:
                model.AddBoolOr([literal.Not() for literal in shape.when] or [model.NewConstant(0)])

    # cell edges
    margin = {"m1": g.m1_space // 2, "poly": g.poly_space // 2, "activ": g.activ_space - g.activ_space // 2,
              "cont": 0}
    for shape in shapes:
        model.Add(shape.x_lo >= margin[shape.layer]).OnlyEnforceIf(list(shape.when))
        model.Add(shape.x_hi <= width - margin[shape.layer]).OnlyEnforceIf(list(shape.when))

    # spacing between nets
    spacing = {("m1", "m1"): g.m1_space, ("poly", "poly"): g.poly_space, ("cont", "cont"): g.cont_space,
               ("activ", "poly"): g.poly_to_activ}
    loose = {"endcap", "gate_stub", "jumper", "poly_pad"}
    for index, first in enumerate(shapes):
        for second in shapes[index + 1:]:
            layers = tuple(sorted((first.layer, second.layer)))
            if layers not in spacing or first.net == second.net:
                continue
            if layers == ("activ", "poly") and (first.role if first.layer == "poly" else second.role) not in loose:
                continue
            space = spacing[layers]
            gap = max(first.y_lo - second.y_hi, second.y_lo - first.y_hi)
            if gap >= space or (layers == ("activ", "poly") and gap == 0):
                continue
            apart = space if gap <= 0 else math.ceil(math.sqrt(space * space - gap * gap) - 1e-9)
            when = list(first.when) + list(second.when)
            order = model.NewBoolVar("")
            model.Add(first.x_hi + apart <= second.x_lo).OnlyEnforceIf(when + [order])
            model.Add(second.x_hi + apart <= first.x_lo).OnlyEnforceIf(when + [order.Not()])

    wire = sum(right - left for left, right in trunk_of.values()) + sum(literal * length for _, literal, length in drop_cost)
    model.Minimize(sites * WIDTH_WEIGHT + wire)

    solver, status = run_solver(model, limit, f"{cell.name}: routing")
    if status == cp_model.INFEASIBLE:
        return None

    def value(expression):
        return solver.Value(expression) if not isinstance(expression, int) else expression

    placed = []
    for shape in shapes:
        if all(solver.BooleanValue(literal) for literal in shape.when):
            placed.append(Shape(shape.layer, shape.net, value(shape.x_lo), value(shape.x_hi), shape.y_lo, shape.y_hi,
                                (), shape.role))
    trunks, pins = {}, {}
    for net in signal:
        track = next(t for t, literal in track_of[net].items() if solver.BooleanValue(literal))
        left, right = trunk_of[net]
        trunks[net] = (track, solver.Value(left), solver.Value(right))
        if net in pin_of:
            index = next(i for i, literal in pin_of[net].items() if solver.BooleanValue(literal))
            pins[net] = (metal2[index], g.tracks[track])
    routed_width = solver.Value(width)
    return Routed(cell.name, g.unit, routed_width, solver.Value(sites), placed, trunks, pins,
                  int(round(solver.ObjectiveValue())), solver.deterministic_time)


def _all(model, literals):
    literals = [literal for literal in literals if literal is not None]
    if len(literals) == 1:
        return literals[0]
    both = model.NewBoolVar("")
    model.AddBoolAnd(literals).OnlyEnforceIf(both)
    model.AddBoolOr([literal.Not() for literal in literals]).OnlyEnforceIf(both.Not())
    return both
