"""Routing, step three: the choices of the routing model. Every net gets its trunk arrangements
(one trunk, or two joined by a link, a jog or a Metal2 strap), each place of the net its contact
choices, and the columns their anchors. Each choice is an Option with a literal and fixed shapes
that follow an anchor; trunks are Segments and jogs Jogs, with their model variables. The conflict
step reads these lists, the anchors and each place's options (place_options), and states its rules
on their literals."""
import math
from dataclasses import dataclass, field

from sedge.place import SolveError
from sedge.route.geometry import Geometry, Shape, tag
from sedge.route.strips import Option, Piece, Terminal, strip_options, vertical, when_of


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
    implied: object = None        # the split strip, held wherever the arrangement is chosen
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


class Choices:
    """The choice-making part of the Router (sedge.route.solve). It reads what the Router's
    constructor sets (cell, g, model, x, terminals, gate columns and spans, stage, strap tracks and
    nets, margins) and fills the anchors, width and slack (columns), the options, segments, jogs,
    jog costs, places, joinable runs, Metal2 straps and pins."""

    # cell width and column centres

    def columns(self):
        """Cell width and the anchors: columns at least a pitch apart, shared strips at least half
        a contacted pitch from both gates."""
        g, model = self.g, self.model
        last = len(self.nominal) - 1
        shapes = self.fixed + [shape for option in self.version_options for shape in option.shapes]
        low = min(shape.x_lo - self.nominal[shape.ref_lo] - self.margin[shape.layer] for shape in shapes if shape.ref_lo == 0)
        self.edge_right = max(shape.x_hi - self.nominal[shape.ref_hi] + self.margin[shape.layer]
                              for shape in shapes if shape.ref_hi == last)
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
        # a solved cluster keeps the distances of its own anchors
        for group in self.frame.rigid:
            for ref in group[1:]:
                model.Add(self.anchor[ref] - self.anchor[group[0]] == self.nominal[ref] - self.nominal[group[0]])

    def at(self, ref, nominal):
        """Model expression of a nominal x that follows an anchor."""
        return self.anchor[ref] + (nominal - self.nominal[ref])

    # nets and their trunks

    def signal_nets(self):
        return [net for net in self.cell.nets() if net not in self.rails]

    def routed_nets(self):
        """The signal nets that the model routes: all of them, or those that the frame names."""
        nets = self.signal_nets()
        return nets if self.frame.nets is None else [net for net in nets if net in self.frame.nets]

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
        if self.frame.pieces is not None:
            # the trunks join in the gap after an anchor
            anchors = sorted({piece.anchor for piece in self.pieces.get(net, [])}
                             | {place.ref if isinstance(place, Terminal) else 2 * place[1] for place in self.loose(net)})
            spread = [("gap", gap) for gap in range(anchors[0], anchors[-1])] if self.stage != "plain" and anchors else []
            return [None] + spread
        strips = sorted(self.net_terminals(net), key=lambda terminal: terminal.x)
        columns = self.gate_columns.get(net, []) + [place[1] for place in self.version_gates.get(net, [])]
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
        # a strap past the cell edge is never chosen, so none is offered there
        inside = [index for index in self.strap_tracks
                  if self.margin["m1"] + self.g.pad[0] // 2 <= self.g.metal2_offset + self.g.metal2_pitch * index
                  <= self.width - self.margin["m1"] - self.g.pad[0] // 2]
        for index in inside if net in self.strap_nets else []:
            for gates in ("n", "p"):
                sides = kinds | ({gates} if columns else set())
                if sides == {"n", "p"}:
                    found.append(("strap", index, gates))
        return found

    def loose(self, net):
        """A net's strips and gate columns that no piece of it holds, on the cell's level."""
        held = [piece.refs for piece in self.pieces.get(net, [])]

        def free(ref):
            return not any(low <= ref <= high for low, high in held)

        places = [terminal for terminal in self.net_terminals(net) if free(terminal.ref)]
        places += [("column", k) for k in self.gate_columns.get(net, []) if free(2 * k)]
        return places + [place for place in self.version_gates.get(net, []) if free(2 * place[1])]

    def needs_trunk(self, net):
        if self.frame.pieces is not None:
            places = {id(piece) if piece.when is None else piece.when[0] for piece in self.pieces.get(net, [])}
            places |= {place.when[0] if isinstance(place, Terminal) and place.when else
                       (place[2] if isinstance(place, tuple) and len(place) == 4 else id(place)) for place in self.loose(net)}
            return len(places) > 1 or net in self.cell.ports
        # the two strips that hold a net in the two orders of one device are one place
        strips = {terminal.when[0] if terminal.when and terminal.when[0] not in self.versions else id(terminal)
                  for terminal in self.net_terminals(net)}
        places = len(strips) + len(self.gate_columns.get(net, [])) + len(self.version_gates.get(net, []))
        return places > 1 or net in self.cell.ports or net in self.frame.outward

    def add_exactly_one(self, options, terminal=None):
        for option in options:
            option.literal = self.model.NewBoolVar("")
            self.options.append(option)
        if terminal is not None:
            self.places[id(terminal)] = options
        if terminal is None or terminal.when is None:
            self.model.AddExactlyOne(option.literal for option in options)
        else:
            self.hold(sum(option.literal for option in options), terminal)

    # the orders of unshared devices

    def present(self, terminal):
        """The literal under which a place holds its net, or None where it always does."""
        when = when_of(terminal)
        if when is None:
            return None
        name, other = when
        return self.orders[name] if other else self.orders[name].Not()

    def hold(self, used, terminal):
        """One choice of a place: used is 1 where the place holds its net, else 0."""
        when = when_of(terminal)
        if when is None:
            self.model.Add(used == 1)
            return
        name, other = when
        if other:
            self.model.Add(used == self.orders[name])
        else:
            self.model.Add(used + self.orders[name] == 1)

    def one_net_a_strip(self):
        """Exactly one contact choice on each strip of an offered device, whichever net it holds.
        The order literals imply this already; stated, it makes a group for the enumerator's bound."""
        by_strip, unrouted = {}, set()
        for terminal in self.terminals:
            if terminal.when is None or terminal.when[0] in self.versions:
                continue
            if id(terminal) in self.places:
                by_strip.setdefault((terminal.when[0], terminal.x), []).extend(self.places[id(terminal)])
            else:
                # a net that a cluster leaves to its cell has no choices here
                unrouted.add((terminal.when[0], terminal.x))
        for strip, options in by_strip.items():
            if strip not in unrouted:
                self.model.AddExactlyOne(option.literal for option in options)

    def mirror_image(self):
        """Where the placement's class is its own mirror image, the model would hold each layout and
        its mirror image; it keeps at least one of the two. The offered device of least rank keeps
        its listed order where the mirror leaves it in its column. Where the mirror moves it to the
        column of an interchangeable partner, it takes its other order only where the partner's
        order comes, in the mirror image, to its listed one."""
        if self.mirror is None:
            return
        device, partner = self.mirror
        if device == partner:
            self.model.Add(self.orders[device] == 0)
        elif self.placement.flips[device] == self.placement.flips[partner]:
            self.model.AddImplication(self.orders[device], self.orders[partner].Not())
        else:
            self.model.AddImplication(self.orders[device], self.orders[partner])

    def exclusive(self, option, other):
        """Choices that stand in opposite orders of one device, or opposite orientations of one
        cluster."""
        one, two = when_of(option), when_of(other)
        return one is not None and two is not None and one[0] == two[0] and one[1] != two[1]

    def trunks(self, net):
        model = self.model
        strips = self.net_terminals(net)
        places = strips + [("column", k) for k in self.gate_columns.get(net, [])] + self.version_gates.get(net, [])
        if self.frame.pieces is not None:
            places = list(self.pieces.get(net, [])) + self.loose(net)
        else:
            for run in self.runs(net):
                self.jumper(net, run)

        def anchor_of(place):
            if isinstance(place, Piece):
                return place.anchor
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
                if split.when is not None:
                    model.AddImplication(topology, self.present(split))
                    for segment in parts:
                        segment.implied = split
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
        key = id(place) if isinstance(place, (Terminal, Piece)) else place
        if key in self.places:
            return self.places[key]
        g = self.g
        if isinstance(place, Piece):
            # on the piece's own track, or by a drop from the end of its trunk. A trunk of the cell
            # that joins on the track may run along the piece's trunk, so the Metal1 area counts
            # that piece trunk out where it does; the ends come in pairs, one pair a trunk
            options = []
            for index, (track, x, ref) in enumerate(place.ends):
                pair = place.ends[index - index % 2: index - index % 2 + 2]
                along = (abs(pair[-1][1] - pair[0][1]) + g.wire) * g.wire
                for to in g.tracks:
                    low, high = sorted((g.tracks[track], g.tracks[to]))
                    shapes = [] if to == track else [vertical(g, place.net, x, low - g.wire // 2, high + g.wire // 2, "drop", ref)]
                    area = -along if to == track else (high - low) * g.wire
                    options.append(Option(place.net, shapes, high - low, area, x, ref, to))
        elif isinstance(place, Terminal):
            options = strip_options(g, place, list(g.tracks))
        else:
            columns, fixed = ([place[1]], None) if place[0] == "column" else (list(place[1]), place[2])
            if len(place) == 4:
                net, spans = self.version_net[place], {place[1]: self.version_spans[place]}
            else:
                net, spans = self.gate_net[columns[0]], self.spans
            options = []
            for k in columns:
                for contact_track in ([fixed] if fixed is not None else g.contact_tracks):
                    stub = None if fixed is not None else gate_stub(g, net, self.x[k], spans[k], contact_track, 2 * k)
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
                    enforce = [segment.active] + [literal for literal in [self.present(place)] if literal is not None]
                    model.Add(segment.left <= self.at(place.ref, place.x)).OnlyEnforceIf(enforce)
                    model.Add(segment.right >= self.at(place.ref, place.x)).OnlyEnforceIf(enforce)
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
                self.hold(used, place)
        # a jumpered run still needs one contact
        for uses in runs.values():
            model.Add(sum(uses) >= 1)

    def pin(self, net, segments):
        """A pad over a Metal2 track on one trunk of the net."""
        g, model = self.g, self.model
        half = g.pad[0] // 2
        index = model.NewIntVar(0, self.span // g.metal2_pitch, f"{net}_metal2")
        self.pin_tracks[net] = index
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
