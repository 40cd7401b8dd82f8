import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from sedge import ROOT

CELLS = ROOT / "cells"

# device models of each kit that the synthesiser draws
KITS = {"ihp-sg13g2": {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}}

DIRECTIONS = {"input", "output", "power", "ground"}


class CellError(Exception):
    pass


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    kind: str
    width: float
    length: float


@dataclass
class Cell:
    name: str
    ports: list
    devices: list
    kit: str = "ihp-sg13g2"
    directions: dict = field(default_factory=dict)
    functions: dict = field(default_factory=dict)
    objective: str = "area"
    metal2: str = ""
    source: dict = field(default_factory=dict)

    @property
    def inputs(self):
        return [port for port in self.ports if self.directions.get(port) == "input"]

    @property
    def outputs(self):
        return [port for port in self.ports if self.directions.get(port) == "output"]

    @property
    def power(self):
        return next(port for port in self.ports if self.directions.get(port) == "power")

    @property
    def ground(self):
        return next(port for port in self.ports if self.directions.get(port) == "ground")

    def nets(self):
        found = []
        for device in self.devices:
            for net in (device.drain, device.gate, device.source):
                if net not in found:
                    found.append(net)
        return found


def _size(text, where):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)", text)
    scale = {"": 1e6, "u": 1, "n": 1e-3, "p": 1e-6, "m": 1e3}
    if not match or match.group(2).lower() not in scale:
        raise CellError(f"{where}: size {text!r} is not a number")
    size = round(float(match.group(1)) * scale[match.group(2).lower()], 6)
    if size <= 0:
        raise CellError(f"{where}: size {text!r} is not positive")
    return size


def _count(text, where):
    try:
        value = float(text)
    except ValueError:
        raise CellError(f"{where}: count {text!r} is not a number") from None
    if value != int(value):
        raise CellError(f"{where}: count {text!r} is not whole")
    return int(value)


def read_cdl(path: Path, kit: str = "ihp-sg13g2") -> Cell:
    """The one subcircuit of a cell's CDL file."""
    path = Path(path)
    if kit not in KITS:
        raise CellError(f"{path.name}: no kit {kit!r} on this machine")
    models = KITS[kit]
    if not path.is_file():
        raise CellError(f"no schematic {path}")

    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        text = raw.strip()
        if text.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
        elif text:
            lines.append((number, text))

    cell, devices, ended = None, [], False
    for number, text in lines:
        where = f"{path.name}:{number}"
        words = text.split()
        head = words[0].upper()
        if head == "*.PININFO" or text.startswith("*"):
            continue
        if head == ".SUBCKT":
            if cell or len(words) < 2:
                raise CellError(f"{where}: one .SUBCKT with a name is expected")
            cell = Cell(words[1], words[2:], devices, kit)
        elif head == ".ENDS":
            if not cell:
                raise CellError(f"{where}: .ENDS before .SUBCKT")
            ended = True
            break
        elif head.startswith("M"):
            if not cell:
                raise CellError(f"{where}: device outside the subcircuit")
            nets = [word for word in words[1:] if "=" not in word]
            pairs = [word.lower().split("=", 1) for word in words[1:] if "=" in word]
            params = dict(pairs)
            if len(params) != len(pairs):
                raise CellError(f"{where}: a parameter is given twice")
            if len(nets) != 5:
                raise CellError(f"{where}: a MOS line needs four nets and a model")
            model = nets[4]
            if model not in models:
                raise CellError(f"{where}: unknown device model {model!r} for kit {kit}")
            if "w" not in params or "l" not in params:
                raise CellError(f"{where}: w and l are needed")
            for count in ("m", "ng", "nf"):
                if _count(params.get(count, "1"), where) != 1:
                    raise CellError(f"{where}: draw fingers as separate devices ({count} must be 1)")
            devices.append(Device(words[0], nets[0], nets[1], nets[2], nets[3], model, models[model],
                                  _size(params["w"], where), _size(params["l"], where)))
        else:
            raise CellError(f"{where}: line not understood: {text!r}")
    if not cell:
        raise CellError(f"{path.name}: no .SUBCKT")
    if not ended:
        raise CellError(f"{path.name}: no .ENDS")
    for device in devices:
        for net in (device.drain, device.gate, device.source, device.bulk):
            if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", net):
                raise CellError(f"{path.name}: device {device.name} has a garbled net name {net!r}")
    return cell


def load_cell(name: str, folder: Path = CELLS) -> Cell:
    """Schematic and generator source of a cell."""
    folder = Path(folder)
    source_path = folder / f"{name}.toml"
    if not source_path.is_file():
        raise CellError(f"no generator source {source_path}")
    try:
        source = tomllib.loads(source_path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CellError(f"{source_path.name}: {error}") from None
    kit = source.get("kit", "")
    cell = read_cdl(folder / f"{name}.cdl", kit)
    if cell.name != name:
        raise CellError(f"{name}.cdl holds {cell.name}")
    cell.source = source
    cell.directions = dict(source.get("ports", {}))
    cell.functions = dict(source.get("functions", {}))
    cell.objective = source.get("objective", "area")
    cell.metal2 = source.get("metal2", "")
    if set(cell.directions) != set(cell.ports):
        raise CellError(f"{name}: ports of the source {sorted(cell.directions)} differ from the schematic {sorted(cell.ports)}")
    bad = {port: kind for port, kind in cell.directions.items() if kind not in DIRECTIONS}
    if bad:
        raise CellError(f"{name}: unknown port directions {bad}")
    if cell.ports[-2:] != [cell.power, cell.ground]:
        raise CellError(f"{name}: VDD and VSS must be the last ports")
    if set(cell.functions) != set(cell.outputs):
        raise CellError(f"{name}: every output needs a stated function, and only outputs have one")
    if cell.objective not in ("area", "energy"):
        raise CellError(f"{name}: objective must be area or energy")
    for device in cell.devices:
        well = cell.power if device.kind == "p" else cell.ground
        if device.bulk != well:
            raise CellError(f"{name}: {device.name} bulk is {device.bulk}, not {well}")
    return cell
