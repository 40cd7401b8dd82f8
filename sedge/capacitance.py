"""Capacitance coefficients of the objective, read from the kit at the typical corner.

Diffusion: the junction parameters of the PSP cards sg13g2_lv_nmos_psp and sg13g2_lv_pmos_psp in
the kit's ngspice models, scaled by the corner section mos_tt. With swjuncap = 3 the model puts
cjorbot on the area, cjorgat on the gate edge (the width) and cjorsti on the rest of the perimeter,
and each part falls with reverse bias as (1 + V / vbir) ** -p. A region's capacitance here is its
charge over a whole swing divided by the swing.

Wire: the area and perimeter (fringe) capacitance to substrate of Metal1, GatPoly and Metal2 in
the nominal variant of the kit's Magic extraction rules.
"""
import re
from dataclasses import dataclass
from pathlib import Path

from sedge.spice import SpiceError, pdk_root

MOS_CARDS = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib"
MOS_CORNERS = "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
MAGIC_EXTRACT = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech"
CORNER = "mos_tt"
MODELS = {"n": "sg13g2_lv_nmos_psp", "p": "sg13g2_lv_pmos_psp"}
JUNCTION_KEYS = ("cjorbot", "cjorsti", "cjorgat", "vbirbot", "vbirsti", "vbirgat", "pbot", "psti", "pgat")
# Magic's types and plane for each wire layer
WIRES = {"metal1": ("allm1", "metal1"), "gatpoly": ("allpoly", "active"), "metal2": ("allm2", "metal2")}
SWING = 1.2


class CapacitanceError(SpiceError):
    pass


@dataclass
class Junction:
    """Junction parameters of one device type: F/m2 for the area, F/m for the edges."""
    cjorbot: float
    cjorsti: float
    cjorgat: float
    vbirbot: float
    vbirsti: float
    vbirgat: float
    pbot: float
    psti: float
    pgat: float

    def share(self, part, swing):
        """Charge over a swing from 0 of one part, as a share of its zero-bias capacitance."""
        built_in, grading = getattr(self, f"vbir{part}"), getattr(self, f"p{part}")
        return built_in / (1 - grading) * ((1 + swing / built_in) ** (1 - grading) - 1) / swing

    def coefficients(self, swing=SWING):
        """(fF/um2 of area, fF/um of gate edge, fF/um of the rest of the perimeter) over a swing."""
        return (self.cjorbot * self.share("bot", swing) * 1e3,
                self.cjorgat * self.share("gat", swing) * 1e9,
                self.cjorsti * self.share("sti", swing) * 1e9)

    def capacitance(self, area, perimeter, width, swing=SWING):
        """fF of a diffusion region of area um2 and perimeter um, width um of which borders a gate."""
        if area < 0 or perimeter < 0 or width < 0 or width > perimeter:
            raise CapacitanceError(f"a diffusion of {area} um2, perimeter {perimeter} um and gate edge {width} um "
                                   f"is not a region")
        bottom, gate, side = self.coefficients(swing)
        return bottom * area + gate * width + side * (perimeter - width)


def _card(text, model):
    """The parameters of one .model card and its continuation lines."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if re.match(rf"\.model\s+{model}\s", line, re.IGNORECASE)]
    if len(starts) != 1:
        raise CapacitanceError(f"the kit's MOS cards hold {len(starts)} .model {model}")
    body = [lines[starts[0]]]
    for line in lines[starts[0] + 1:]:
        if line.startswith("+"):
            body.append(line[1:])
        elif line.strip() and not line.lstrip().startswith("*"):
            break
    return dict(re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", " ".join(body)))


def _corner(text, section):
    match = re.search(rf"^\.lib\s+{section}\b(.*?)^\.endl", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if match is None:
        raise CapacitanceError(f"the kit's MOS corners hold no section {section}")
    return {name: float(value) for name, value in re.findall(r"\.param\s+(\w+)\s*=\s*(\S+)", match.group(1))}


def _value(text, scale, model, key):
    """A card value: a number, or 'number*corner_parameter'."""
    found = re.fullmatch(r"'?\s*([-+0-9.eE]+)\s*(?:\*\s*(\w+))?\s*'?", text)
    if found is None:
        raise CapacitanceError(f"{model} {key} = {text} is not understood")
    number, parameter = float(found.group(1)), found.group(2)
    if parameter is None:
        return number
    if parameter not in scale:
        raise CapacitanceError(f"{model} {key} names {parameter}, which the corner does not set")
    return number * scale[parameter]


def junctions(root: Path | None = None, section=CORNER):
    """{"n": Junction, "p": Junction} of the kit's low-voltage devices."""
    root = Path(root or pdk_root())
    paths = [root / MOS_CARDS, root / MOS_CORNERS]
    for path in paths:
        if not path.is_file():
            raise CapacitanceError(f"missing model file {path}")
    cards, corners = (path.read_text() for path in paths)
    scale = _corner(corners, section)
    found = {}
    for kind, model in MODELS.items():
        card = _card(cards, model)
        missing = [key for key in JUNCTION_KEYS if key not in card]
        if missing:
            raise CapacitanceError(f"{model} has no {', '.join(missing)}")
        if card.get("swjuncap") is None or float(card["swjuncap"]) != 3:
            raise CapacitanceError(f"{model} does not split its junction by swjuncap = 3")
        found[kind] = Junction(**{key: _value(card[key], scale, model, key) for key in JUNCTION_KEYS})
    return found


def wires(root: Path | None = None):
    """{layer: (aF/um2, aF/um)} to substrate, from the nominal variant of Magic's extraction rules."""
    path = Path(root or pdk_root()) / MAGIC_EXTRACT
    if not path.is_file():
        raise CapacitanceError(f"missing extraction rules {path}")
    text = path.read_text()
    match = re.search(r"^\s*variants\s+\(\)\s*$(.*?)^\s*variants\b", text, re.MULTILINE | re.DOTALL)
    if match is None:
        raise CapacitanceError(f"{path.name} has no nominal variant")
    found = {}
    for layer, (types, plane) in WIRES.items():
        values = []
        for key in ("defaultareacap", "defaultperimeter"):
            hits = re.findall(rf"^\s*{key}\s+{types}\s+{plane}\s+([0-9.]+)\s*$", match.group(1), re.MULTILINE)
            if len(hits) != 1:
                raise CapacitanceError(f"{path.name}: {len(hits)} {key} lines for {types} in the nominal variant")
            values.append(float(hits[0]))
        found[layer] = tuple(values)
    return found


def wire_capacitance(coefficients, area, perimeter):
    """fF of a wire of area um2 and perimeter um, from (aF/um2, aF/um)."""
    if area < 0 or perimeter < 0:
        raise CapacitanceError(f"a wire of {area} um2 and perimeter {perimeter} um is not a shape")
    per_area, per_edge = coefficients
    return (per_area * area + per_edge * perimeter) / 1000
