import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from sedge import ROOT
from sedge.rules import RuleError, Rules, load_rules

TEMPLATE = ROOT / "tech/row.toml"


class TemplateError(Exception):
    pass


@dataclass
class Template:
    data: dict
    rules: Rules

    def __getattr__(self, name):
        try:
            return self.data[name]
        except KeyError:
            raise AttributeError(name) from None

    def track_y(self, track):
        return round(track * self.data["row"]["track_pitch"], 6)

    @property
    def height(self):
        return self.data["row"]["height"]

    @property
    def site_width(self):
        return self.data["site"]["width"]

    @property
    def wire(self):
        return self.data["wires"]["width"]

    @property
    def n_top(self):
        return self.data["nmos"]["top"]

    @property
    def p_bottom(self):
        return self.data["pmos"]["bottom"]


def load_template(path: Path | None = None, rules: Rules | None = None) -> Template:
    path = Path(path or TEMPLATE)
    if not path.is_file():
        raise TemplateError(f"no row template at {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise TemplateError(f"{path}: {error}") from None
    template = Template(data, rules or load_rules())
    check(template)
    return template


def check(template: Template):
    """Raise TemplateError on the first value that breaks a rule."""
    try:
        _check(template)
    except KeyError as missing:
        raise TemplateError(f"row template: no value {missing}") from None


def _check(template: Template):
    data, rule = template.data, template.rules.value
    grid = template.rules.grid

    def need(condition, message):
        if not condition:
            raise TemplateError(f"row template: {message}")

    def on_grid(name, value):
        need(abs(value / grid - round(value / grid)) < 1e-6, f"{name} = {value} is off the {grid} um grid")

    try:
        row, rails, wires, columns = data["row"], data["rails"], data["wires"], data["columns"]
        nmos, pmos, nwell, psd, gap = data["nmos"], data["pmos"], data["nwell"], data["psd"], data["gap"]
        site, metal2, taps = data["site"], data["metal2"], data["taps"]
    except KeyError as missing:
        raise TemplateError(f"row template: no section {missing}") from None

    for section in ("row", "rails", "wires", "columns", "nmos", "pmos", "nwell", "psd", "site", "metal2", "taps"):
        for key, value in data[section].items():
            for item in value if isinstance(value, list) else [value]:
                if isinstance(item, float):
                    on_grid(f"{section}.{key}", item)

    pitch, height = row["track_pitch"], row["height"]
    need(math.isclose(height, pitch * row["tracks"]), "height is not tracks times the track pitch")
    track = template.track_y

    # rails and wires
    pad_x, pad_y = wires["pin_pad"]
    need(wires["width"] >= rule("M1.a"), "wire narrower than M1.a")
    need(pad_y >= rule("V1.a") + 2 * rule("V1.c") - 1e-9, "pin pad does not enclose Via1 by V1.c")
    need(pad_x >= rule("V1.a") + 2 * rule("V1.c1") - 1e-9, "pin pad does not give V1.c1 end caps")
    need(rails["width"] >= rule("M1.a"), "rail narrower than M1.a")
    need(track(1) - pad_y / 2 - rails["width"] / 2 >= rule("M1.b") - 1e-9,
         f"rail width {rails['width']} leaves a Via1 pad on track 1 closer than M1.b")
    need(rails["width"] < template.rules.extra("M1.e", "width"), "rail is wide metal under M1.e")

    # columns
    need(columns["gate_length"] >= rule("Gat.a") - 1e-9, "gate shorter than Gat.a")
    contacted = columns["gate_length"] + 2 * rule("Cnt.f") + rule("Cnt.a")
    need(columns["pitch"] >= contacted - 1e-9, f"column pitch under the contacted pitch {contacted:.3f}")

    # gap and diffusion rows
    low, high = min(gap["contact_tracks"]), max(gap["contact_tracks"])
    strip_over = rule("M1.c1") - rule("Cnt.c")
    need(track(low) - rule("Cnt.a") / 2 - nmos["top"] >= rule("Cnt.e") - 1e-9,
         "gate contact on the lower gap track breaks Cnt.e to the NMOS row")
    need(track(low) - wires["width"] / 2 - (nmos["top"] + strip_over) >= rule("M1.b") - 1e-9,
         "pad on the lower gap track breaks M1.b to the NMOS strips")
    need(pmos["bottom"] - (track(high) + rule("Cnt.a") / 2) >= rule("Cnt.e") - 1e-9,
         "gate contact on the upper gap track breaks Cnt.e to the PMOS row")
    need((pmos["bottom"] - strip_over) - (track(high) + wires["width"] / 2) >= rule("M1.b") - 1e-9,
         "pad on the upper gap track breaks M1.b to the PMOS strips")
    need(high - low <= 1 or all(t in gap["contact_tracks"] for t in range(low, high + 1)), "gap tracks not adjacent")
    n_bottom = nmos["top"] - nmos["max_width"]
    p_top = pmos["bottom"] + pmos["max_width"]
    need(n_bottom - rule("Gat.c") >= rule("Gat.b") / 2 - 1e-9,
         "NMOS gate end caps come closer than Gat.b to the flipped row")
    need(height - (p_top + rule("Gat.c")) >= rule("Gat.b") / 2 - 1e-9,
         "PMOS gate end caps come closer than Gat.b to the flipped row")
    need(n_bottom >= rule("Act.b") / 2 - 1e-9 and height - p_top >= rule("Act.b") / 2 - 1e-9,
         "diffusion comes closer than Act.b to the flipped row")

    # wells and implant
    need(nwell["edge"] - nmos["top"] >= rule("NW.d") - 1e-9, "NWell edge closer than NW.d to the NMOS row")
    need(pmos["bottom"] - nwell["edge"] >= rule("NW.c") - 1e-9, "NWell edge encloses the PMOS row by less than NW.c")
    need(nwell["top"] - p_top >= rule("NW.c") - 1e-9, "NWell top encloses the PMOS row by less than NW.c")
    need(nwell["top"] >= height, "NWell does not reach the VDD rail")
    need(psd["edge"] - nmos["top"] >= max(rule("pSD.d"), rule("pSD.j")) - 1e-9, "pSD edge too close to the NMOS row")
    need(pmos["bottom"] - psd["edge"] >= max(rule("pSD.c"), rule("pSD.i")) - 1e-9, "pSD edge too close to the PMOS row")
    need(psd["top"] - p_top >= rule("pSD.c") - 1e-9, "pSD top encloses the PMOS row by less than pSD.c")
    need(psd["top"] - psd["edge"] >= rule("pSD.a") - 1e-9, "pSD narrower than pSD.a")

    # metal2 and taps
    need(math.isclose(metal2["pitch"], site["width"]) and math.isclose(metal2["offset"], site["width"] / 2),
         "Metal2 tracks are not offset half a site")
    need(metal2["pitch"] >= rule("M2.a") + rule("M2.b") - 1e-9, "Metal2 pitch under M2.a + M2.b")
    need(math.hypot(taps["distance"] / 2, height) <= min(rule("LU.a"), rule("LU.b")),
         "tap distance breaks LU.a or LU.b")


def main(argv=None):
    try:
        template = load_template()
    except (TemplateError, RuleError) as error:
        raise SystemExit(str(error))
    print(f"row template: {template.height} um, site {template.site['name']} {template.site_width} um, checked")
