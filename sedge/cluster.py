"""Cells on clusters.

A cell whose source lists clusters is solved in two levels. Each cluster type is placed and routed
alone, in a process of its own, and the cell is then placed with every cluster kept whole and
routed for its external nets, with the clusters' wiring fixed."""
import concurrent.futures
import dataclasses
import itertools
import multiprocessing
import os
import resource
import time

from sedge import draw
from sedge.cdl import Cell, CellError
from sedge.place import Block, SolveError, internal_nets, terminal_position
from sedge.route import WIRE_ROLES, Frame, Geometry, Mirror, Piece, Shape, diffusion, placement_terms, spacing, strip_options, tracks_past

# shapes that the routing model of every placement draws again, and so are never fixed wiring
REDRAWN = {"activ", "gate", "endcap"}


@dataclasses.dataclass
class Cluster:
    name: str
    devices: list        # device names, in schematic order
    kind: str            # name of the first cluster of its type
    nets: dict           # net of the type's solution: net of this cluster
    internal: frozenset


def cluster_lists(cell: Cell):
    """{cluster: [device]} from the cell's source, each list in schematic order. CellError where a
    cluster names a device that the schematic lacks, where a device is named twice, or where a
    device belongs to no cluster."""
    listed = cell.source.get("clusters")
    if not isinstance(listed, dict) or not listed:
        raise CellError(f"{cell.name}: [clusters] lists no cluster")
    names = [device.name for device in cell.devices]
    owner = {}
    for cluster, members in listed.items():
        if not isinstance(members, list) or not members or not all(isinstance(name, str) for name in members):
            raise CellError(f"{cell.name}: cluster {cluster} is not a list of device names")
        for name in members:
            if name not in names:
                raise CellError(f"{cell.name}: cluster {cluster} names {name}, which is not a device of the schematic")
            if name in owner:
                raise CellError(f"{cell.name}: {name} is named twice, in clusters {owner[name]} and {cluster}")
            owner[name] = cluster
    missing = [name for name in names if name not in owner]
    if missing:
        raise CellError(f"{cell.name}: {', '.join(missing)} belong to no cluster")
    return {cluster: [name for name in names if owner[name] == cluster] for cluster in listed}


def subcell(cell: Cell, name, members):
    """The devices of one cluster as a cell of their own, with the rails as its only ports. It may
    take a Metal2 strap on the cell's strap nets that are its own."""
    devices = [device for device in cell.devices if device.name in members]
    nets = {net for device in devices for net in (device.drain, device.gate, device.source)}
    source = {}
    straps = cell.source.get("metal2")
    if straps and nets & set(straps.get("nets", [])):
        source["metal2"] = {"tracks": list(straps.get("tracks", [])),
                            "nets": sorted(nets & set(straps.get("nets", [])))}
    return Cell(f"{cell.name}/{name}", [cell.power, cell.ground], devices, cell.kit,
                {cell.power: "power", cell.ground: "ground"}, {}, cell.objective, "", source)


def shape_key(cell: Cell, members, internal):
    """What two clusters of one type share: each device's kind and size, and its nets named in
    order of first use, each marked internal or not. Also the name that each net takes."""
    names = {cell.power: "power", cell.ground: "ground"}
    devices = {device.name: device for device in cell.devices}
    rows = []
    for name in members:
        device = devices[name]
        row = [device.kind, device.width, device.length]
        for net in (device.drain, device.gate, device.source):
            if net not in names:
                names[net] = f"net{len(names)}"
            row.append(names[net])
        rows.append(tuple(row))
    marks = tuple(sorted((names[net], net in internal) for net in names if net not in (cell.power, cell.ground)))
    return (tuple(rows), marks), names


def clusters_of(cell: Cell):
    """The clusters of a cell, each with its type; identical clusters share the first one's type."""
    lists = cluster_lists(cell)
    internal = internal_nets(cell)
    kinds, found = {}, []
    for name, members in lists.items():
        own = frozenset(net for net in internal if any(net in (device.drain, device.gate, device.source)
                                                       for device in cell.devices if device.name in members))
        key, names = shape_key(cell, members, own)
        if key not in kinds:
            kinds[key] = (name, names)
        first, first_names = kinds[key]
        by_name = {value: net for net, value in first_names.items()}
        found.append(Cluster(name, members, first, {by_name[value]: net for net, value in names.items()}, own))
    return found


# one cluster type, solved alone

def signal_nets(cell: Cell, clusters):
    """{cluster: the signal nets of its devices}."""
    rails = {cell.power, cell.ground}
    return {cluster.name: {net for device in cell.devices if device.name in cluster.devices
                           for net in (device.drain, device.gate, device.source)} - rails for cluster in clusters}


def together(cell: Cell, clusters, kind):
    """The groups of a type's nets (named as in its first cluster) that some cluster of the type
    shares, two or more at once, with one other cluster."""
    held = signal_nets(cell, clusters)
    found = []
    for cluster in clusters:
        if cluster.kind != kind:
            continue
        named = {net: own for own, net in cluster.nets.items()}
        for other in clusters:
            shared = held[cluster.name] & held[other.name]
            group = sorted(named[net] for net in shared)
            if other is not cluster and len(group) > 1 and group not in found:
                found.append(group)
    return found


def solve_kind(cell: Cell, cluster: Cluster, objective, weights, groups=()):
    """Place and route one cluster type, its external nets outward, each run out to an outer strip
    of the cluster; its solution, the free tracks that its fixed wiring and rail straps leave, and
    the figures of its solve. Runs in a process of its own, which loads the row template again."""
    from sedge.build import synthesise, work_of
    from sedge.template import load_template

    begin = time.perf_counter()
    template = load_template()
    part = subcell(cell, cluster.name, cluster.devices)
    outward = {net for net in part.nets() if net not in (cell.power, cell.ground) and net not in cluster.internal}
    placement, routed, record = synthesise(part, template, objective, weights,
                                           frame=Frame(outward=outward, together=[list(group) for group in groups]))
    g = Geometry(template)
    free, capacity = free_tracks(part, placement, routed, g, cluster.internal)
    return {"cluster": cluster.name, "placement": placement, "routed": routed, "record": record, "devices": part.devices,
            "free": free, "capacity": capacity, "columns": placement.count, "sites": routed.sites,
            **work_of(record), "process_wall_s": round(time.perf_counter() - begin, 3),
            "peak_memory_mb": round(resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024, 1)}


def free_tracks(part: Cell, placement, routed, g: Geometry, internal):
    """For each track, the intervals of x (grid units, from the cluster's own origin) where a trunk
    of another net keeps clear of the cluster's fixed wiring; and at each inner column boundary the
    most tracks that the wiring and the rail straps standing there leave free, over the straps'
    contact choices. A net that the cluster joins crosses on its own wiring, which the boundary
    count of the cell does not count again there."""
    # the wiring of the internal nets and of the external nets that the cluster joins is fixed,
    # and such an external net's own trunk is the track it crosses on
    joins = joins_of(part, placement, g)
    fixed = [shape for shape in routed.shapes if shape.layer == "m1" and shape.role not in REDRAWN
             and (shape.net in internal or shape.net in joins)]
    half = g.wire // 2

    def obstacles(shapes):
        found = {}
        for track, y in g.tracks.items():
            band = Shape("m1", "", 0, 0, y - half, y + half)
            spans = []
            for shape in shapes:
                apart = spacing(g, band, shape)
                if apart is not None:
                    spans.append((shape.x_lo - apart - half, shape.x_hi + apart + half))
            found[track] = merged(spans)
        return found

    blocked = obstacles(fixed)
    free = {track: gaps(spans, 0, routed.width) for track, spans in blocked.items()}

    x = [k * g.pitch for k in range(placement.count)]
    _, terminals = diffusion(part, placement, g, x)
    capacity = []
    for k in range(placement.count - 1):
        at = routed.anchors[2 * k + 1]
        open_tracks = {track for track, spans in blocked.items() if not any(low < at < high for low, high in spans)}
        passes = []
        for kind in ("n", "p"):
            strips = [terminal for terminal in terminals if terminal.kind == kind and terminal.x == x[k] + g.half_pitch]
            sets = [set(g.tracks)]
            for terminal in strips:
                if not terminal.rail:
                    continue
                sets = [set(tracks_past(g, option.shapes[0])) for option in strip_options(g, terminal, [None])]
            passes.append(sets)
        capacity.append(max(len(open_tracks & one & two) for one in passes[0] for two in passes[1]))
    return free, capacity


def merged(spans):
    found = []
    for low, high in sorted(spans):
        if found and low <= found[-1][1]:
            found[-1] = (found[-1][0], max(found[-1][1], high))
        else:
            found.append((low, high))
    return found


def gaps(spans, low, high):
    found, at = [], low
    for start, end in spans:
        if start > at:
            found.append((at, min(start, high)))
        at = max(at, end)
    if at < high:
        found.append((at, high))
    return [(start, end) for start, end in found if end > start]


def solve_kinds(cell: Cell, clusters, objective, weights):
    """Every cluster type solved once, each in its own process with one CP-SAT worker, as many at
    once as there are cores. {type: result of solve_kind}."""
    kinds = [cluster for cluster in clusters if cluster.kind == cluster.name]
    workers = max(1, min(len(kinds), os.cpu_count() or 1))
    context = multiprocessing.get_context("spawn")
    with concurrent.futures.ProcessPoolExecutor(workers, mp_context=context, max_tasks_per_child=1) as pool:
        jobs = {cluster.name: pool.submit(solve_kind, cell, cluster, objective, weights, together(cell, clusters, cluster.name))
                for cluster in kinds}
        return {name: job.result() for name, job in jobs.items()}


# the cell on its clusters

def joined(cell: Cell, clusters, solved, g: Geometry):
    """{type: the nets of its solution that it joins over more than one place}. Their wiring and
    the internal nets' wiring are fixed; an external net at a single place of a cluster is left to
    the cell's level."""
    found = {}
    for cluster in clusters:
        if cluster.kind in found:
            continue
        found[cluster.kind] = joins_of(subcell(cell, cluster.name, cluster.devices), solved[cluster.kind]["placement"], g)
    return found


def joins_of(part: Cell, placement, g: Geometry):
    """The signal nets that a cluster's placement holds at more than one place (strips of a row,
    gate columns)."""
    x = [k * g.pitch for k in range(placement.count)]
    _, strips = diffusion(part, placement, g, x)
    places = {}
    for terminal in strips:
        places.setdefault(terminal.net, set()).add((terminal.kind, terminal.x))
    for device in part.devices:
        places.setdefault(device.gate, set()).add(("gate", placement.columns[device.name]))
    return {net for net, spots in places.items() if len(spots) > 1 and net not in (part.power, part.ground)}


def faces_of(cell: Cell, clusters, solved, joins, g: Geometry):
    """{cluster: ((other cluster, side), ...)}: the other clusters that hold two or more of a
    cluster's nets at a single place each, which its type's solve ran out on one side (left or
    right as the type stands), and which the cell's placement therefore keeps on that side. The
    routing model reaches such a net only from that side, since a trunk that turned back past the
    cluster is not one of its choices. Clusters of one column face nothing."""
    short = g.outer_short
    nets = signal_nets(cell, clusters)
    found = {}
    for cluster in clusters:
        kind = solved[cluster.kind]
        routed = kind["routed"]
        if kind["placement"].count < 2:
            found[cluster.name] = ()
            continue
        first, last = routed.anchors[0] - g.half_pitch, routed.anchors[-1] + g.half_pitch
        named = {net: own for own, net in cluster.nets.items()}
        fixed = {cluster.nets[own] for own in joins.get(cluster.kind, set())}
        faces = []
        for other in clusters:
            loose = sorted((nets[cluster.name] & nets[other.name]) - fixed - cluster.internal)
            if other is cluster or len(loose) < 2:
                continue
            sides = {"left", "right"}
            for net in loose:
                trunks = routed.trunks.get(named[net], [])
                sides &= ({"left"} if any(left <= first + short for _, left, _ in trunks) else set()) | \
                         ({"right"} if any(right >= last - short for _, _, right in trunks) else set())
            if len(sides) == 1:
                faces.append((other.name, sides.pop()))
        found[cluster.name] = tuple(faces)
    return found


def blocks_of(clusters, solved, joins=None, faces=None):
    """Each cluster as the cell's placement keeps it (sedge.place.Block), from its type's solution.
    A device with fixed wiring on a strip (an internal net, or a net of joins, from joined) keeps
    its flip in the block."""
    found = []
    for cluster in clusters:
        kind = solved[cluster.kind]
        first = next(item for item in clusters if item.name == cluster.kind)
        devices = dict(zip(first.devices, cluster.devices))
        fixed = set((joins or {}).get(cluster.kind, set())) | {net for net, own in cluster.nets.items() if own in cluster.internal}
        held = frozenset(devices[name] for name, device in zip(first.devices, kind_devices(kind, first))
                         if device.drain in fixed or device.source in fixed)
        found.append(Block(cluster.name, {devices[name]: column for name, column in kind["placement"].columns.items()},
                           {devices[name]: flipped for name, flipped in kind["placement"].flips.items()},
                           kind["placement"].count, list(kind["capacity"]), cluster.internal, held,
                           frozenset(cluster.nets[net] for net in (joins or {}).get(cluster.kind, set())),
                           (faces or {}).get(cluster.name, ())))
    return found


def kind_devices(kind, first):
    """The devices of a type's solution, in the order of its first cluster's list."""
    by_name = {device.name: device for device in kind["devices"]}
    return [by_name[name] for name in first.devices]


def arranger(cell: Cell, clusters, solved, blocks, joins, g: Geometry):
    """The function that gives the routing frame (sedge.route.Frame) of a cell placement: the
    anchors of each cluster at the distances of its own solution, read from the right where the
    placement mirrors it, its wiring (internal nets, and the nets of joins, from joined) moved with
    them, and the external nets to route.

    A cluster with no device of another cluster in the column on either side (a break or the cell
    edge) is offered in both orientations, where its solved anchors stand at the same distances
    read from either end; its wiring is then given for each. The
    function's variants(placement) lists the placement with every nonempty set of those clusters
    turned, which the cut excludes with it."""
    internal = set().union(*(cluster.internal for cluster in clusters))
    external = {net for net in cell.nets() if net not in (cell.power, cell.ground) and net not in internal}

    def arrange(placement):
        count = placement.count
        where, spots = {}, []
        for cluster, block in zip(clusters, blocks):
            start, mirrored = orientation(cell, block, placement)
            spots.append((cluster, block, start, mirrored))
            for local in range(block.width):
                where[start + (block.width - 1 - local if mirrored else local)] = (cluster.name, local, mirrored)

        def anchor_of(name, local, mirrored, ref):
            # the solved x of a cluster's anchor, counted from the end that stands at its start
            anchors = solved_anchors[name]
            return anchors[ref] - anchors[0] if not mirrored else anchors[-1] - anchors[ref]

        solved_anchors = {cluster.name: solved[cluster.kind]["routed"].anchors for cluster in clusters}
        nominal = [0] * (2 * count - 1)
        for k in range(1, count):
            before, here = where.get(k - 1), where.get(k)
            if before and here and before[0] == here[0]:
                name, local, mirrored = here
                step = (anchor_of(name, local, mirrored, 2 * local) - anchor_of(name, before[1], mirrored, 2 * before[1]))
                strip = min(2 * local, 2 * before[1]) + 1
                nominal[2 * k - 1] = nominal[2 * k - 2] + (anchor_of(name, local, mirrored, strip)
                                                           - anchor_of(name, before[1], mirrored, 2 * before[1]))
                nominal[2 * k] = nominal[2 * k - 2] + step
            else:
                nominal[2 * k - 1] = nominal[2 * k - 2] + g.half_pitch
                nominal[2 * k] = nominal[2 * k - 2] + g.pitch

        wiring, rigid, length, mirrors, pieces, areas = [], [], 0, [], [], {}
        taken = {column: name for column, (name, _, _) in where.items()}
        for cluster, block, start, mirrored in spots:
            kind = solved[cluster.kind]
            anchors = kind["routed"].anchors
            refs = list(range(2 * start, 2 * (start + block.width) - 1))
            if len(refs) > 1:
                rigid.append(refs)

            base = nominal[2 * start]

            def moved(low, high, turned):
                if turned:
                    return base + anchors[-1] - high, base + anchors[-1] - low
                return base + low - anchors[0], base + high - anchors[0]

            def left_of(x):
                return max([ref for ref in refs if nominal[ref] <= x], default=refs[0])

            def drawn(turned):
                found = []
                for shape in kind["routed"].shapes:
                    net = cluster.nets.get(shape.net, shape.net)
                    if shape.role in REDRAWN or net in (cell.power, cell.ground):
                        continue
                    if net in external and shape.net not in joins[cluster.kind]:
                        continue
                    low, high = moved(shape.x_lo, shape.x_hi, turned)
                    ref_hi = min([ref for ref in refs if nominal[ref] >= high], default=refs[-1])
                    found.append(Shape(shape.layer, net, low, high, shape.y_lo, shape.y_hi, (), shape.role, left_of(low), ref_hi))
                return found

            def pieces_of(turned):
                # each external net's trunks in the cluster, which the cell's trunks join at an end
                found = []
                for own, trunks in sorted(kind["routed"].trunks.items()):
                    net = cluster.nets.get(own, own)
                    if net not in external or own not in joins[cluster.kind]:
                        continue
                    ends = []
                    for track, left, right in trunks:
                        low, high = moved(left, right, turned)
                        ends.extend([(track, low, left_of(low)), (track, high, left_of(high))])
                    found.append(Piece(net, min(ref for _, _, ref in ends), ends, refs=(refs[0], refs[-1])))
                return found

            shapes = drawn(mirrored)
            for shape in shapes:
                if shape.layer == "m1" and shape.net in external:
                    areas.setdefault(shape.net, []).append(shape)
            for shape in shapes:
                if shape.layer in ("m1", "m2") and shape.role in WIRE_ROLES:
                    along = shape.role == "trunk"
                    run = shape.x_hi - shape.x_lo if along else shape.y_hi - shape.y_lo
                    across = shape.y_hi - shape.y_lo if along else shape.x_hi - shape.x_lo
                    length += run - (g.wire if shape.layer == "m1" else across)
            if offered(cluster, block, start, taken, anchors):
                mirrors.append(Mirror(cluster.name, list(block.columns), start, block.width,
                                      {False: shapes, True: drawn(not mirrored)},
                                      {False: pieces_of(mirrored), True: pieces_of(not mirrored)}))
            else:
                wiring.extend(shapes)
                pieces.extend(pieces_of(mirrored))
        area = {net: round(draw.region(found).area()) for net, found in areas.items()}
        return Frame(nominal, wiring, rigid, external, length, mirrors=mirrors, pieces=pieces, areas=area)

    def offered(cluster, block, start, taken, anchors):
        # isolated, and solved at the same distances read from either end
        if any(taken.get(column, cluster.name) != cluster.name for column in (start - 1, start + block.width)):
            return False
        return all(anchors[ref] - anchors[0] == anchors[-1] - anchors[len(anchors) - 1 - ref]
                   for ref in range(len(anchors)))

    def variants(placement):
        frame = arrange(placement)
        found = []
        for size in range(1, len(frame.mirrors) + 1):
            for chosen in itertools.combinations(frame.mirrors, size):
                columns, flips = dict(placement.columns), dict(placement.flips)
                for mirror in chosen:
                    for name in mirror.devices:
                        columns[name] = 2 * mirror.start + mirror.width - 1 - placement.columns[name]
                        flips[name] = not placement.flips[name]
                found.append(dataclasses.replace(placement, columns=columns, flips=flips))
        return found

    arrange.variants = variants
    return arrange


def orientation(cell: Cell, block, placement):
    """(first column, read from its last column) of a block in a cell placement. A block of one
    column is read from the right where the devices that it holds are flipped from its own."""
    start = min(placement.columns[name] for name in block.columns)
    straight = all(placement.columns[name] == start + local for name, local in block.columns.items())
    turned = all(placement.columns[name] == start + block.width - 1 - local for name, local in block.columns.items())
    if not (straight or turned):
        raise SolveError(f"{cell.name}: the placement does not keep cluster {block.name} whole")
    if block.width > 1:
        return start, not straight
    flipped = {placement.flips[name] != block.flips[name] for name in block.held}
    if len(flipped) > 1:
        raise SolveError(f"{cell.name}: the placement flips only some of the held devices of cluster {block.name}")
    return start, flipped == {True}


def boundaries(cell: Cell, placement, blocks, terms):
    """For each column boundary of a cell placement: the external nets that must cross it and the
    tracks free there, from the clusters' free tracks inside a cluster and from the strips that
    face it elsewhere. [(boundary, nets, free)]."""
    rails = (cell.power, cell.ground)
    internal = set().union(*(block.internal for block in blocks))
    inside = {}
    for block in blocks:
        start, mirrored = orientation(cell, block, placement)
        for local in range(block.width - 1):
            inside[start + (block.width - 2 - local if mirrored else local)] = (block.free[local], block.joined)
    found = []
    for k in range(placement.count - 1):
        boundary = 2 * k + 1
        nets = []
        for net in cell.nets():
            if net in rails or net in internal:
                continue
            places = [(device, terminal) for device in cell.devices for terminal in ("gate", "drain", "source")
                      if getattr(device, terminal) == net]
            positions = [terminal_position(placement.columns[device.name], placement.flips[device.name], terminal)
                         for device, terminal in places]
            if not (min(positions) < boundary < max(positions)):
                continue
            on_strip = any(position == boundary for (device, terminal), position in zip(places, positions) if terminal != "gate")
            gated = {placement.columns[device.name] for device, terminal in places if terminal == "gate"}
            if on_strip or {k, k + 1} <= gated:
                continue
            nets.append(net)
        if k in inside:
            free, joined = inside[k]
            nets = [net for net in nets if net not in joined]
        else:
            most = {"n": 0, "p": 0}
            for device in cell.devices:
                for terminal in ("drain", "source"):
                    if terminal_position(placement.columns[device.name], placement.flips[device.name], terminal) == boundary:
                        most[device.kind] = max(most[device.kind], terms.blocked[device.name, terminal])
            free = terms.tracks - most["n"] - most["p"]
        found.append((k, nets, free))
    return found


def densest(found):
    """The boundary with the least tracks to spare, then the most nets: (boundary, count, free)."""
    k, nets, free = min(found, key=lambda item: (item[2] - len(item[1]), -len(item[1]), item[0]))
    return k, len(nets), free


def synthesise_clusters(cell: Cell, template, objective, weights, bound=None):
    """Both levels of a cell on clusters: (placement, routed cell, record of the cell level, report
    of the levels)."""
    from sedge.build import synthesise

    g = Geometry(template)
    clusters = clusters_of(cell)
    begin = time.perf_counter()
    solved = solve_kinds(cell, clusters, objective, weights)
    first_level = time.perf_counter() - begin
    joins = joined(cell, clusters, solved, g)
    blocks = blocks_of(clusters, solved, joins, faces_of(cell, clusters, solved, joins, g))
    arrange = arranger(cell, clusters, solved, blocks, joins, g)
    # every strap is drawn by its cluster, so the cell's level has no Metal2 stage
    # and the devices with fixed wiring on a strip are held in their flips
    held = sorted(name for block in blocks for name in block.held)
    whole = dataclasses.replace(cell, source={**{key: value for key, value in cell.source.items() if key != "metal2"},
                                              "held": held})
    begin = time.perf_counter()
    placement, routed, record = synthesise(whole, template, objective, weights, bound=bound, blocks=blocks, frame=arrange)
    second_level = time.perf_counter() - begin
    terms = placement_terms(cell, g, weights)
    found = boundaries(cell, placement, blocks, terms)
    k, count, free = densest(found)
    kinds = {}
    for name, result in solved.items():
        kinds[name] = {key: result[key] for key in ("columns", "sites", "wall_s", "process_wall_s", "place_work", "route_work", "route_solves",
                                                     "solve_s", "build_s", "peak_memory_mb")}
        kinds[name]["placements_tried"] = len(result["record"])
        kinds[name]["stage"] = result["routed"].stage
        kinds[name]["capacity"] = result["capacity"]
        kinds[name]["free_um"] = {str(track): [[round(low * g.unit, 3), round(high * g.unit, 3)] for low, high in spans]
                                  for track, spans in result["free"].items()}
        kinds[name]["rounds"] = result["record"]
    report = {"clusters": {cluster.name: {"type": cluster.kind, "devices": cluster.devices,
                                          "internal": sorted(cluster.internal)} for cluster in clusters},
              "types": kinds,
              "first_level_wall_s": round(first_level, 3), "second_level_wall_s": round(second_level, 3),
              "densest_boundary": {"boundary": k, "nets": count, "free_tracks": free},
              "boundaries": [{"boundary": k, "nets": nets, "free_tracks": free} for k, nets, free in found]}
    return placement, routed, record, report
