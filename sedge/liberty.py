import argparse
import json
import re
from pathlib import Path

from sedge import ROOT
from sedge.cdl import CellError, load_cell
from sedge.logic import parse_function
from sedge.spice import SpiceError, load_corners

BUILD = ROOT / "build"
PREFIX = "sedge"

HEADER = """\
delay_model : table_lookup;
capacitive_load_unit (1,pf);
current_unit : "1uA";
leakage_power_unit : "1pW";
pulling_resistance_unit : "1kohm";
time_unit : "1ns";
voltage_unit : "1V";
default_cell_leakage_power : 0;
default_fanout_load : 1;
default_inout_pin_cap : 0.003;
default_input_pin_cap : 0.003;
default_output_pin_cap : 0;
default_leakage_power_density : 0;
default_max_transition : {max_transition};
input_threshold_pct_fall : 50;
input_threshold_pct_rise : 50;
output_threshold_pct_fall : 50;
output_threshold_pct_rise : 50;
slew_derate_from_library : 1;
slew_lower_threshold_pct_fall : 20;
slew_lower_threshold_pct_rise : 20;
slew_upper_threshold_pct_fall : 80;
slew_upper_threshold_pct_rise : 80;
nom_process : 1;
nom_temperature : {temp};
nom_voltage : {vdd};
operating_conditions ({corner}) {{
  process : 1;
  temperature : {temp};
  voltage : {vdd};
}}
default_operating_conditions : {corner};
voltage_map (VDD, {vdd});
voltage_map (VSS, 0);
"""


class LibertyError(Exception):
    pass


# liberty function strings from the stated functions

def expression(tree):
    kind = tree[0]
    if kind == "const":
        return str(tree[1])
    if kind == "var":
        return tree[1]
    if kind == "!":
        return f"!{expression(tree[1])}"
    if kind == "?":
        condition, high, low = (expression(node) for node in tree[1:])
        return f"(({condition}&{high})|(!{condition}&{low}))"
    return f"({expression(tree[1])}{kind}{expression(tree[2])})"


def function(text):
    # only a top-level operator opens the expression with a bracket, so it can go
    result = expression(parse_function(text))
    return result[1:-1] if result.startswith("(") else result


def when(vector):
    return "&".join(name if level else f"!{name}" for name, level in vector.items())


def sdf_condition(vector):
    # the Verilog models write the same text in their specify conditions, which SDF COND must match
    return " && ".join(f"{name} == 1'b{level}" for name, level in vector.items())


def fmt(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise LibertyError(f"{value!r} is not a number")
    if value != value or value in (float("inf"), float("-inf")):
        raise LibertyError(f"{value!r} is not a finite number")
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def lef_area(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"no LEF {path}")
    match = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", path.read_text(), re.MULTILINE)
    if not match:
        raise LibertyError(f"{path.name}: no SIZE")
    return round(float(match.group(1)) * float(match.group(2)), 6)


def index_line(name, values):
    return f'{name} ("{", ".join(fmt(value) for value in values)}");'


def table(name, template, index_1, index_2, values):
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise LibertyError(f"{name}: a table of {len(values)} rows does not fit its {len(index_1)} by {len(index_2)} index")
    rows = [f'    "{", ".join(fmt(value) for value in row)}"' + (", \\" if last < len(values) - 1 else " \\")
            for last, row in enumerate(values)]
    return [f"{name} ({template}) {{", "  " + index_line("index_1", index_1), "  " + index_line("index_2", index_2),
            "  values ( \\", *rows, "  );", "}"]


def indent(lines, depth=1):
    return ["  " * depth + line if line else line for line in lines]


def check_range(name, arc, max_capacitance, max_transition):
    """A table is written only over the points that were simulated."""
    if sorted(arc["index_1"]) != arc["index_1"] or sorted(arc["index_2"]) != arc["index_2"]:
        raise LibertyError(f"{name}: table index of {arc['input']} to {arc['output']} is not in order")
    if max_capacitance > arc["index_2"][-1] or max_transition > arc["index_1"][-1]:
        raise LibertyError(f"{name}: {arc['input']} to {arc['output']} was simulated up to "
                           f"{arc['index_2'][-1]} pF and {arc['index_1'][-1]} ns, short of the stated "
                           f"max_capacitance {max_capacitance} pF or max_transition {max_transition} ns")


def check_state(cell, arc):
    others = [name for name in cell.inputs if name != arc["input"]]
    if sorted(arc["when"]) != sorted(others) or any(level not in (0, 1) for level in arc["when"].values()):
        raise LibertyError(f"{cell.name}: {arc['input']} to {arc['output']} is conditioned on {arc['when']}, "
                           f"which is not one state of {', '.join(others) or 'no other input'}")


def cell_group(cell, data, area):
    """One cell; data is the characteriser's result, or None for a cell with no logic."""
    lines = [f"area : {fmt(area)};"]
    kind = cell.source.get("kind", "")
    if kind in ("tap", "fill"):
        lines += ["dont_touch : true;", "dont_use : true;"]
        if kind == "fill":
            lines.append("is_filler_cell : true;")
    if data is not None:
        states = data["leakage"]
        lines.append(f"cell_leakage_power : {fmt(sum(state['power_pw'] for state in states) / len(states))};")
        if cell.inputs:
            for state in states:
                lines += ["leakage_power () {", f"  value : {fmt(state['power_pw'])};",
                          f'  when : "{when(state["when"])}";', "}"]
    else:
        lines.append("cell_leakage_power : 0;")
    lines += [f"pg_pin ({cell.power}) {{", f"  pg_type : primary_power;", f'  voltage_name : "VDD";', "}",
              f"pg_pin ({cell.ground}) {{", f"  pg_type : primary_ground;", f'  voltage_name : "VSS";', "}"]
    supplies = [f"related_power_pin : {cell.power};", f"related_ground_pin : {cell.ground};"]

    for pin in cell.inputs:
        found = data["pins"].get(pin) if data else None
        if found is None:
            raise LibertyError(f"{cell.name}: no capacitance of input {pin}")
        rise, fall = found["rise_capacitance"], found["fall_capacitance"]
        lines += [f"pin ({pin}) {{", "  direction : input;", *indent(supplies),
                  f"  capacitance : {fmt(max(rise, fall))};", f"  rise_capacitance : {fmt(rise)};",
                  f"  fall_capacitance : {fmt(fall)};", f"  max_transition : {fmt(data['max_transition'])};", "}"]

    for output in cell.outputs:
        body = ["direction : output;", *supplies, f'function : "{function(cell.functions[output])}";']
        timing = [arc for arc in (data["arcs"] if data else []) if arc["output"] == output]
        if timing:
            body.append(f"max_capacitance : {fmt(data['max_capacitance'])};")
        for arc in timing:
            check_range(cell.name, arc, data["max_capacitance"], data["max_transition"])
            shape = f"{len(arc['index_1'])}x{len(arc['index_2'])}"
            state, sdf = [], []
            if arc.get("when"):
                check_state(cell, arc)
                state = [f'when : "{when(arc["when"])}";']
                sdf = [f'sdf_cond : "{sdf_condition(arc["when"])}";']
            group = [f'related_pin : "{arc["input"]}";', f"timing_sense : {arc['sense']};",
                     "timing_type : combinational;", *state, *sdf]
            for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                group += table(name, f"delay_{shape}", arc["index_1"], arc["index_2"], arc[name])
            body += ["timing () {", *indent(group), "}"]
            power = [f'related_pin : "{arc["input"]}";', *state]
            for name in ("rise_power", "fall_power"):
                power += table(name, f"power_{shape}", arc["index_1"], arc["index_2"], arc[name])
            body += ["internal_power () {", *indent(power), "}"]
        lines += [f"pin ({output}) {{", *indent(body), "}"]
    return [f"cell ({cell.name}) {{", *indent(lines), "}"]


def templates(results):
    shapes = {}
    for data in results:
        for arc in data["arcs"]:
            shapes.setdefault((len(arc["index_1"]), len(arc["index_2"])), (arc["index_1"], arc["index_2"]))
    lines = []
    for (rows, columns), (index_1, index_2) in sorted(shapes.items()):
        for kind, group, loads in (("delay", "lu_table_template", "total_output_net_capacitance"),
                                   ("power", "power_lut_template", "total_output_net_capacitance")):
            variable = "input_net_transition" if kind == "delay" else "input_transition_time"
            lines += [f"{group} ({kind}_{rows}x{columns}) {{", f"  variable_1 : {variable};",
                      f"  variable_2 : {loads};", "  " + index_line("index_1", index_1),
                      "  " + index_line("index_2", index_2), "}"]
    return lines


def library(names, corner, build=BUILD, cells=ROOT / "cells", lef=None):
    """The Liberty text of the cells at one corner."""
    results, groups, max_transition = [], [], None
    for name in names:
        cell = load_cell(name, cells)
        data = None
        if cell.outputs:
            path = Path(build) / "char" / name / f"{corner.name}.json"
            if not path.is_file():
                raise LibertyError(f"{name}: not characterised at {corner.name} (no {path})")
            try:
                data = json.loads(path.read_text())
            except json.JSONDecodeError as error:
                raise LibertyError(f"{path}: {error}") from None
            if (data.get("cell"), data.get("corner")) != (name, corner.name):
                raise LibertyError(f"{path}: holds {data.get('cell')} at {data.get('corner')}")
            if abs(data.get("vdd", -1) - corner.vdd) > 1e-9 or abs(data.get("temp", -999) - corner.temp) > 1e-9:
                raise LibertyError(f"{path}: voltage or temperature differ from corner {corner.name}")
            stated = cell.source.get("liberty", {}).get("max_capacitance")
            if cell.inputs and stated != data.get("max_capacitance"):
                raise LibertyError(f"{name}: characterised for max_capacitance {data.get('max_capacitance')} pF, "
                                   f"{name}.toml states {stated}")
            results.append(data)
            if "max_transition" in data:
                max_transition = max(max_transition or 0, data["max_transition"])
        area = lef_area(Path(lef or Path(build) / "lef") / f"{name}.lef")
        try:
            groups += cell_group(cell, data, area)
        except KeyError as error:
            raise LibertyError(f"{name} at {corner.name}: the characterisation lacks {error}") from None
    header = HEADER.format(corner=corner.name, vdd=fmt(corner.vdd), temp=fmt(corner.temp),
                           max_transition=fmt(max_transition or 0))
    body = [*header.splitlines(), *templates(results), *groups]
    text = [f"/* generated by python3 -m sedge liberty from build/char and cells/; do not edit */",
            f"library ({PREFIX}_{corner.name}) {{", *indent(body), "}", ""]
    return "\n".join(text)


def write(names, corners, build=BUILD, cells=ROOT / "cells"):
    paths = []
    for corner in corners:
        path = Path(build) / "lib" / f"{PREFIX}_{corner.name}.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(library(names, corner, build, cells))
        paths.append(path)
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sedge liberty")
    parser.add_argument("cells", nargs="+")
    options = parser.parse_args(argv)
    try:
        for path in write(options.cells, load_corners()):
            print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    except (LibertyError, SpiceError, CellError) as error:
        raise SystemExit(f"sedge liberty: {error}")
    return 0


# reading

class Group:
    def __init__(self, kind, arguments):
        self.kind, self.arguments = kind, arguments
        self.attributes, self.complex, self.groups = {}, [], []

    def named(self, kind, name=None):
        return [group for group in self.groups
                if group.kind == kind and (name is None or group.arguments[:1] == [name])]

    def one(self, kind, name=None):
        found = self.named(kind, name)
        if len(found) != 1:
            raise LibertyError(f"{self.kind} {' '.join(self.arguments)}: {len(found)} groups {kind} {name or ''}")
        return found[0]


TOKEN = re.compile(r'\s*(?:("(?:[^"\\]|\\.)*")|([{}();:,])|([^\s{}();:,"]+))')


def tokens(text, where):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = text.replace("\\\n", " ")
    found, position = [], 0
    while True:
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip():
                raise LibertyError(f"{where}: cannot read from {text[position:position + 30]!r}")
            return found
        string, mark, word = match.groups()
        found.append(("string", string[1:-1]) if string else ("mark", mark) if mark else ("word", word))
        position = match.end()


def parse(text, where="liberty"):
    """The top group of a Liberty text."""
    items = tokens(text, where)
    position = 0

    def take(kind=None, value=None):
        nonlocal position
        if position >= len(items):
            raise LibertyError(f"{where}: ends early")
        token = items[position]
        if (kind and token[0] != kind) or (value and token[1] != value):
            raise LibertyError(f"{where}: expected {value or kind} at token {position}, found {token[1]!r}")
        position += 1
        return token

    def statements(group):
        while position < len(items) and items[position] != ("mark", "}"):
            name = take("word")[1]
            if items[position] == ("mark", ":"):
                take()
                words = []
                while items[position] != ("mark", ";"):
                    words.append(take()[1])
                take("mark", ";")
                group.attributes[name] = " ".join(words)
                continue
            take("mark", "(")
            arguments = []
            while items[position] != ("mark", ")"):
                token = take()
                if token != ("mark", ","):
                    arguments.append(token[1])
            take("mark", ")")
            if position < len(items) and items[position] == ("mark", "{"):
                take()
                child = Group(name, arguments)
                statements(child)
                take("mark", "}")
                group.groups.append(child)
            else:
                take("mark", ";")
                group.complex.append((name, arguments))

    top = Group("file", [])
    try:
        statements(top)
    except IndexError:
        raise LibertyError(f"{where}: ends early") from None
    if position != len(items) or len(top.groups) != 1 or top.groups[0].kind != "library":
        raise LibertyError(f"{where}: one library group is expected")
    return top.groups[0]


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"no Liberty file {path}")
    return parse(path.read_text(), path.name)


def numbers(text, where):
    try:
        return [float(value) for value in text.replace(",", " ").split()]
    except ValueError:
        raise LibertyError(f"{where}: {text!r} is not a list of numbers") from None


def lookup(group, slew, load, where):
    """The value of a table at one of its own points; a point between table points is refused."""
    index = {name: numbers(" ".join(arguments), where) for name, arguments in group.complex if name.startswith("index_")}
    rows = [numbers(row, where) for name, arguments in group.complex if name == "values" for row in arguments]
    if set(index) != {"index_1", "index_2"}:
        raise LibertyError(f"{where}: a table needs index_1 and index_2")
    if len(rows) != len(index["index_1"]) or any(len(row) != len(index["index_2"]) for row in rows):
        raise LibertyError(f"{where}: values do not fit the index")
    try:
        row = next(position for position, value in enumerate(index["index_1"]) if abs(value - slew) < 1e-9)
        column = next(position for position, value in enumerate(index["index_2"]) if abs(value - load) < 1e-9)
    except StopIteration:
        raise LibertyError(f"{where}: slew {slew} ns and load {load} pF are not a point of the table") from None
    return rows[row][column]
