from pathlib import Path

import klayout.db as db

from sedge.route import Geometry, Routed, Shape, pack
from sedge.template import Template

# the kit's layer numbers
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "m1_pin": (8, 2), "m1_text": (8, 25),
    "psd": (14, 0), "via1": (19, 0), "m2": (10, 0), "nwell": (31, 0), "boundary": (189, 4),
}


def special(kind: str, name: str, template: Template, sites: int):
    """Rails-only cells: the tap with its well and substrate ties, and the fill."""
    g = Geometry(template)
    rules = template.rules
    width = sites * g.site
    shapes = []
    if kind == "tap":
        centre = width // 2
        half = g.cont // 2 + g.cont_in_activ
        psd_edge, psd_top = g.u(template.psd["edge"]), g.u(template.psd["top"])
        nwell_edge = g.u(template.nwell["edge"])
        psd_space, psd_over = g.u(rules.value("pSD.b")), g.u(rules.value("pSD.c1"))
        # the substrate tie's implant stays half of pSD.b off the row edge, so that ties of
        # flipped rows keep pSD.b between them
        psd_bottom = -(-psd_space // 2)
        ptap = (psd_bottom + psd_over, psd_edge - psd_space - psd_over)
        side = g.u(rules.value("pSD.a"))
        ntap = (nwell_edge + g.u(rules.value("NW.e")), min(g.p_bottom + g.p_max, psd_top - side - g.u(rules.value("pSD.d1"))))
        for (low, high), net, from_top in ((ptap, "VSS", True), (ntap, "VDD", False)):
            shapes.append(Shape("activ", net, centre - half, centre + half, low, high, (), "tie"))
            rows = pack(g, low, high, from_top)
            for bottom, top in rows:
                shapes.append(Shape("cont", net, centre - g.cont // 2, centre + g.cont // 2, bottom, top, (), "tie_contact"))
            if net == "VSS":
                top = max(row[1] for row in rows)
                shapes.append(Shape("m1", net, centre - g.wire // 2, centre + g.wire // 2, 0, top + g.m1_endcap, (), "strap"))
            else:
                bottom = min(row[0] for row in rows)
                shapes.append(Shape("m1", net, centre - g.wire // 2, centre + g.wire // 2, bottom - g.m1_endcap, g.height, (), "strap"))
        shapes.append(Shape("psd", "VSS", centre - half - psd_over, centre + half + psd_over, psd_bottom, ptap[1] + psd_over, (), "tie_implant"))
        # The PMOS row implant runs round the well tie on three sides. The sides give the
        # neighbours' PMOS their pSD.c, and the band along the rail meets the flipped row's
        # implant without a neck. Each is pSD.a wide because a tap may end a row.
        if width - 2 * side - 2 * half < 2 * g.u(rules.value("pSD.d1")):
            raise ValueError(f"{name}: {sites} sites leave the well tie too close to the row implant")
        for low, high in ((0, side), (width - side, width)):
            shapes.append(Shape("psd", "", low, high, psd_edge, psd_top, (), "row_implant"))
        shapes.append(Shape("psd", "", 0, width, psd_top - side, psd_top, (), "row_implant"))
    return Routed(name, g.unit, width, sites, shapes, {}, {}, 0, 0.0)


def draw(routed: Routed, template: Template, ports, power="VDD", ground="VSS", tap=False) -> db.Layout:
    g = Geometry(template)
    unit = routed.unit
    layout = db.Layout()
    layout.dbu = 0.001
    scale = int(round(unit / layout.dbu))
    cell = layout.create_cell(routed.cell)
    layer = {name: layout.layer(*numbers) for name, numbers in LAYERS.items()}
    width, height = routed.width, g.height

    def box(x_lo, y_lo, x_hi, y_hi):
        return db.Box(x_lo * scale, y_lo * scale, x_hi * scale, y_hi * scale)

    metal = {}
    for shape in routed.shapes:
        region = db.Region(box(shape.x_lo, shape.y_lo, shape.x_hi, shape.y_hi))
        if shape.layer == "m1":
            metal.setdefault(shape.net, db.Region()).insert(region)
        else:
            cell.shapes(layer[shape.layer]).insert(region)

    # rails, wells, implant, outline
    for net, y in ((ground, 0), (power, height)):
        metal.setdefault(net, db.Region()).insert(box(0, y - g.rail // 2, width, y + g.rail // 2))
    # Each net's Metal1 is closed by half of M1.b: a pad or bar that stands out of a trunk next to
    # another shape of the same net leaves a notch narrower than M1.b, and this fills it.
    closing = (g.m1_space * scale + 1) // 2
    for net in metal:
        metal[net] = metal[net].merged().sized(closing).sized(-closing)
        cell.shapes(layer["m1"]).insert(metal[net])
    cell.shapes(layer["nwell"]).insert(box(0, g.u(template.nwell["edge"]), width, g.u(template.nwell["top"])))
    if not tap:
        cell.shapes(layer["psd"]).insert(box(0, g.u(template.psd["edge"]), width, g.u(template.psd["top"])))
    cell.shapes(layer["boundary"]).insert(box(0, 0, width, height))

    # pins and labels
    for net in ports:
        if net not in metal:
            raise ValueError(f"{routed.cell}: port {net} has no Metal1")
        merged = metal[net].merged()
        cell.shapes(layer["m1_pin"]).insert(merged)
        if net in (power, ground):
            x, y = width // 2, 0 if net == ground else height
        else:
            x, y = routed.pins[net]
        cell.shapes(layer["m1_text"]).insert(db.Text(net, db.Trans(db.Vector(x * scale, y * scale))))
    return layout


def region(shapes, scale=1):
    """Merged region of shapes in grid units."""
    found = db.Region()
    for shape in shapes:
        found.insert(db.Box(shape.x_lo * scale, shape.y_lo * scale, shape.x_hi * scale, shape.y_hi * scale))
    return found.merged()


def write_gds(layout: db.Layout, path: Path):
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    layout.write(str(path), options)
