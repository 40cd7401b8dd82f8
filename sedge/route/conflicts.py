"""Routing, step four: the conflict table. Pairs of choices whose shapes break a spacing rule,
shapes outside the cell, trunks and jogs against the Metal1 of other nets, and the least Metal1
area of every net, all stated on the literals and anchors of the choice step."""
import bisect

from sedge.place import SolveError
from sedge.route.geometry import Shape, near_rail_vias, spacing
from sedge.route.strips import Terminal, when_of


class Conflicts:
    """The rule-stating part of the Router (sedge.route.solve). It reads the options, segments,
    jogs, places, joinable runs, Metal2 straps, anchors and width of the choice step, and the fixed
    shapes and margins of the constructor, and adds constraints to the model. The only variables it
    makes are helpers of its constraints (which side a shape keeps, a literal shared by tracks)."""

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
        """The spacing test of sedge.route.geometry, kept for each pair of layers, roles and
        vertical spans, the only fields of the shapes that it reads."""
        key = (first.layer, first.role, first.y_lo, first.y_hi, second.layer, second.role, second.y_lo, second.y_hi)
        try:
            return self.spacings[key]
        except KeyError:
            found = self.spacings[key] = spacing(self.g, first, second)
            return found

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
        # a cluster's fixed wiring was drawn legal by its own solve and keeps its distances, where
        # the shapes of one net may stand closer than their spacing with a trunk filling the space
        group = {ref: index for index, refs in enumerate(self.frame.rigid) for ref in refs}
        wiring = {id(shape) for shape in self.frame.wiring}

        def one_cluster(shape, other):
            if id(shape) not in wiring or id(other) not in wiring or shape.net != other.net:
                return False
            first = {group.get(shape.ref_lo, ("alone", shape.ref_lo)), group.get(shape.ref_hi, ("alone", shape.ref_hi))}
            return first == {group.get(other.ref_lo, ("alone", other.ref_lo)), group.get(other.ref_hi, ("alone", other.ref_hi))} \
                and len(first) == 1

        for index, (shape, option) in enumerate(placed):
            for other, other_option in placed[index + 1:bisect.bisect_right(starts, shape.x_hi + reach)]:
                if option is not None and other_option is not None and (option is other_option or (
                        option.place is not None and option.place is other_option.place)
                        or self.exclusive(option, other_option)):
                    continue
                if option is None and other_option is None and one_cluster(shape, other):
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
        metal += [(shape, None) for shape in self.frame.wiring if shape.layer == "m1"]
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
        # A pin's Via1 landing under a strap has no Metal2 of its own for the block's router to
        # reach it by, so no pin stands on a Metal2 track that holds a strap.
        for index, literals in self.metal2_straps.items():
            for track in self.pin_tracks.values():
                below = model.NewBoolVar("")
                for literal in literals:
                    model.Add(track <= index - 1).OnlyEnforceIf([literal, below])
                    model.Add(track >= index + 1).OnlyEnforceIf([literal, below.Not()])

        # nor on the Metal2 track of a strap that a cluster drew
        drawn = [(shape, None) for shape in self.frame.wiring if shape.layer == "m2"]
        drawn += [(shape, option) for option in self.version_options for shape in option.shapes if shape.layer == "m2"]
        for shape, option in drawn:
            middle = (shape.x_lo + shape.x_hi) // 2
            for centre in self.pins.values():
                self.one_side([option.literal] if option is not None else [],
                              lambda enforce, shape=shape, middle=middle, centre=centre: model.Add(
                                  centre + g.metal2_pitch <= self.at(shape.ref_lo, middle)).OnlyEnforceIf(enforce),
                              lambda enforce, shape=shape, middle=middle, centre=centre: model.Add(
                                  centre >= self.at(shape.ref_lo, middle) + g.metal2_pitch).OnlyEnforceIf(enforce),
                              True, True)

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
                enforce = [near[key]] + ([option.literal] if option is not None else [])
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
        # and one that covers a net's strips in both orders of a device reaches one of the two
        orders = {}
        for place in segment.covers:
            when = when_of(place)
            if when is not None and place is not segment.implied:
                optional.add(id(place))
                orders.setdefault((when[0], segment.net), {}).setdefault(when[1], []).extend(spans[id(place)])
        either = [found[False] + found[True] for found in orders.values() if len(found) == 2]
        sure = [positions for key, positions in spans.items() if key not in optional] + list(runs.values()) + either
        if segment.reaches is not None:
            point = (segment.reaches, 0, self.nominal[segment.reaches])
            sure.append([point])
            xs.append(point[2])
        if not sure:
            raise SolveError(f"{self.cell.name}: a trunk of {segment.net} reaches no place in every order")
        for centre, _ in segment.pads:
            if isinstance(centre, int):
                low = high = centre
            else:
                # a pin may take any Metal2 track of the cell, and its trunk runs out to the pad
                low, high = self.margin["m1"] + g.pad[0] // 2, self.width - self.margin["m1"] - g.pad[0] // 2
            xs.extend((low + self.shift - self.slack, high + self.shift))
        if segment.net in self.frame.outward:
            # and a cluster's external net runs out to one of its outer strips (reach_out)
            xs.extend((self.nominal[0] - g.half_pitch, self.nominal[-1] + g.half_pitch))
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

    def reach_out(self):
        """A cluster solved alone: each of its external nets has a trunk that runs out to one of
        its outer strips, so that the cell's level finds a way to it there along the trunk's track,
        and its trunks stay over its own columns and outer strips. The wiring of a net that the
        cluster holds at more than one place stays fixed at the cell's level, so such a trunk
        that holds no terminal on an outer strip stops short of the strip's centre by half the sum
        of M1.b and the wire width, and two clusters that share the strip keep their trunks apart
        on one track. A net is taken as held where either order of an unshared device would hold
        it at more than one place, which only keeps more trunks short."""
        if not self.frame.outward:
            return
        g, model = self.g, self.model
        first, last = self.anchor[0] - g.half_pitch, self.anchor[-1] + g.half_pitch
        short = g.outer_short
        outer = {"left": self.nominal[0] - g.half_pitch, "right": self.nominal[-1] + g.half_pitch}

        def held(net):
            places = {(terminal.kind, terminal.x) for terminal in self.net_terminals(net)}
            return len(places) + len(self.gate_columns.get(net, [])) > 1

        def apart(segment, side):
            holds = any(isinstance(place, Terminal) and place.x == outer[side] for place in segment.covers)
            return short if held(segment.net) and not holds else 0

        for segment in self.segments:
            model.Add(segment.left >= first + apart(segment, "left")).OnlyEnforceIf(segment.active)
            model.Add(segment.right <= last - apart(segment, "right")).OnlyEnforceIf(segment.active)
        sides = {}
        for net in sorted(self.frame.outward):
            reach = []
            for segment in [segment for segment in self.segments if segment.net == net]:
                for side in ("left", "right"):
                    literal = model.NewBoolVar("")
                    model.AddImplication(literal, segment.active)
                    if side == "left":
                        model.Add(segment.left <= first + apart(segment, "left")).OnlyEnforceIf(literal)
                    else:
                        model.Add(segment.right >= last - apart(segment, "right")).OnlyEnforceIf(literal)
                    reach.append(literal)
            if not reach:
                raise SolveError(f"{self.cell.name}: the external net {net} has no trunk to reach out on")
            model.AddBoolOr(reach)
            sides[net] = reach
        # nets at one place each that another cluster holds together run out on one side
        for group in self.frame.together:
            loose = sorted(net for net in group if net in sides and not held(net))
            if len(loose) < 2:
                continue
            left = model.NewBoolVar("")
            for net in loose:
                model.AddBoolOr(sides[net][0::2]).OnlyEnforceIf(left)
                model.AddBoolOr(sides[net][1::2]).OnlyEnforceIf(left.Not())

    def least_area(self):
        """Every net's Metal1 meets M1.d, counted without the overlaps of its shapes. An external
        net of a cluster solved alone meets it at the cell's level, with the wiring that joins its
        pieces there."""
        g, model = self.g, self.model
        for net in self.routed_nets():
            if net in self.frame.outward:
                continue
            terms = [self.frame.areas.get(net, 0)]
            terms += [option.area * option.literal for option in self.options if option.net == net and option.area]
            terms += [(segment.right - segment.left) * g.wire + g.wire * g.wire * segment.active
                      for segment in self.segments if segment.net == net]
            model.Add(sum(terms) >= g.least_area)
