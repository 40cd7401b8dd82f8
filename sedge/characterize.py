import argparse
import itertools
import json
import os
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from sedge import ROOT
from sedge.cdl import CellError, load_cell
from sedge.logic import evaluate, stated
from sedge.spice import SpiceError, load_corners, models, read_extracted, run

BUILD = ROOT / "build"

# input-slew index of the kit's Liberty, ns
SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
# load index as the kit draws it: 1 fF, then shares of the cell's max_capacitance
FIRST_LOAD = 0.001
LOAD_SHARES = (0.078, 0.13, 0.216, 0.36, 0.6, 1.0)

# thresholds of the kit's Liberty, as shares of the swing
DELAY_LEVEL = 0.5
SLEW_LOW, SLEW_HIGH = 0.2, 0.8

MAX_STEP_PS = 5
START_NS = 0.1
# the run goes on a little past the last window, so that its end is inside the data
TAIL_NS = 0.01
# an output gets this long after the input ramp to settle, and one more part that grows with its load
SETTLE_NS = 1.0
SETTLE_FULL_LOAD_NS = 12.0
# each output must end a window this close to its stated level, as a share of the swing
SETTLED_SHARE = 0.005

# side states are probed at the two ends of the table, as (slew, load) positions
PROBES = ((0, 0), (-1, -1))
# pin capacitance is the charge of a whole window, once the cell has settled, at this (slew, load) position
PIN_POINT = (2, 1)

# a midpoint is added where a parabola through three neighbours leaves the straight line by more than this
BEND_SHARE = 0.02
BEND_NS = 0.002
MOST_ADDED = 2


class CharacterisationError(Exception):
    pass


@dataclass
class Arc:
    input: str
    output: str
    states: list
    rising: dict
    when: tuple = None

    @property
    def sense(self):
        edges = set(self.rising.values())
        if edges == {"rise"}:
            return "positive_unate"
        if edges == {"fall"}:
            return "negative_unate"
        return "non_unate"

    @property
    def name(self):
        if self.when is None:
            return f"{self.input}_{self.output}"
        return f"{self.input}_{self.output}_" + "".join(f"{name}{level}" for name, level in self.when)


def arcs(cell):
    """Every input to output arc with the side states that let the input through.

    The states of a unate input share one arc. A non-unate input gives one arc for each of its
    states, with that state as its when, so that every arc is unate and its rise and fall tables
    each come from one input edge."""
    trees = stated(cell)
    found = []
    for output in cell.outputs:
        for pin in cell.inputs:
            others = [name for name in cell.inputs if name != pin]
            states, rising = [], {}
            for levels in itertools.product((0, 1), repeat=len(others)):
                side = tuple(zip(others, levels))
                low = evaluate(trees[output], {**dict(side), pin: 0})
                high = evaluate(trees[output], {**dict(side), pin: 1})
                if low != high:
                    states.append(side)
                    rising[side] = "rise" if high else "fall"
            if not states:
                continue
            arc = Arc(pin, output, states, rising)
            if arc.sense == "non_unate":
                found += [Arc(pin, output, [side], {side: rising[side]}, side) for side in states]
            else:
                found.append(arc)
    return found


def slowest(probes):
    """The side states to tabulate: the slowest at each probe point.

    probes maps a state to its delays at the probe points. Where one state is slowest at every
    point it is the only one; otherwise every point's slowest is tabulated and the table takes
    the larger delay point by point. A tie goes to the state listed first."""
    if not probes:
        raise CharacterisationError("no side state was probed")
    count = {len(delays) for delays in probes.values()}
    if len(count) != 1:
        raise CharacterisationError("side states were probed at different numbers of points")
    chosen = []
    for position in range(count.pop()):
        best = max(probes, key=lambda state: probes[state][position])
        if best not in chosen:
            chosen.append(best)
    return chosen


def bends(index, curves, share=BEND_SHARE, floor=BEND_NS, most=MOST_ADDED):
    """Midpoints to add along one axis, where the delay bends between its table points."""
    errors = {}
    for middle in range(1, len(index) - 1):
        x0, x1, x2 = index[middle - 1:middle + 2]
        for curve in curves:
            y0, y1, y2 = curve[middle - 1:middle + 2]
            second = ((y2 - y1) / (x2 - x1) - (y1 - y0) / (x1 - x0)) / (x2 - x0)
            for left in (middle - 1, middle):
                step = index[left + 1] - index[left]
                error = abs(second) * step * step / 4
                level = abs(curve[left] + curve[left + 1]) / 2
                if error > max(share * level, floor):
                    errors[left] = max(errors.get(left, 0.0), error)
    chosen = sorted(errors, key=lambda left: (-errors[left], left))[:most]
    return sorted(round((index[left] + index[left + 1]) / 2, 5) for left in chosen)


def loads(max_capacitance):
    return [FIRST_LOAD] + [round(share * max_capacitance, 5) for share in LOAD_SHARES]


def spice_number(value):
    return f"{value:.6g}"


class Deck:
    """One ngspice run: the cell, its supplies and inputs, and a list of transients or operating points."""

    def __init__(self, cell, corner, netlist, library, section, pin=None, loaded=None, max_capacitance=None):
        self.cell, self.corner, self.pin = cell, corner, pin
        self.max_capacitance = max_capacitance
        self.count = 0
        self.expected = {}
        vdd = corner.vdd
        sides = [name for name in cell.inputs if name != pin]
        lines = [f"* {cell.name} at {corner.name}",
                 f".lib '{library}' {section}",
                 f".include '{netlist}'",
                 f".temp {spice_number(corner.temp)}",
                 f".param vdd={spice_number(vdd)} ramp=1e-10 t1={spice_number(START_NS * 1e-9)} t2=1e-9 cload={spice_number(FIRST_LOAD * 1e-12)}"]
        for name in sides:
            lines.append(f".param level_{name}=0")
        lines += [f"Vsupply {cell.power} 0 {{vdd}}", f"Vground {cell.ground} 0 0"]
        if pin:
            lines.append(f"Vin_{pin} {pin} 0 PWL(0 0 {{t1}} 0 {{t1+ramp}} {{vdd}} {{t2}} {{vdd}} {{t2+ramp}} 0)")
        for name in sides:
            lines.append(f"Vin_{name} {name} 0 {{level_{name}*vdd}}")
        for name in cell.outputs:
            value = "{cload}" if name == loaded else spice_number(FIRST_LOAD * 1e-12)
            lines.append(f"Cload_{name} {name} 0 {value}")
        lines.append(f"Xcell {' '.join(cell.ports)} {cell.name}")
        self.lines = lines
        self.control = []

    def _levels(self, side):
        for name, level in side:
            self.control.append(f"alterparam level_{name}={level}")

    def operating_point(self, tag, vector):
        """Power from VDD and from every source, and output levels, with the inputs held."""
        self._levels(tuple(vector.items()))
        vdd = spice_number(self.corner.vdd)
        sources = "".join(f" + i(Vin_{name})*v({name})" for name in self.cell.inputs)
        self.control += ["reset", "op", f"let supply = -i(Vsupply)*{vdd}",
                         f"let power = -(i(Vsupply)*{vdd}{sources})",
                         f"echo \"sedge {tag} supply $&supply\"", f"echo \"sedge {tag} power $&power\""]
        keys = ["supply", "power"]
        for name in self.cell.outputs:
            self.control += [f"let level = v({name})", f"echo \"sedge {tag} {name} $&level\""]
            keys.append(name)
        self.control.append("destroy all")
        self.expected[tag] = keys
        self.count += 1

    def transient(self, tag, side, slew, load, outputs=None):
        """The pin rises then falls under one side state, and each window is measured on the outputs."""
        vdd = self.corner.vdd
        outputs = list(self.cell.outputs if outputs is None else outputs)
        ramp = slew / (SLEW_HIGH - SLEW_LOW)
        settle = SETTLE_NS + SETTLE_FULL_LOAD_NS * load / self.max_capacitance
        first = START_NS
        second = first + ramp + settle
        stop = second + ramp + settle
        self._levels(side)
        self.control += [f"alterparam ramp={spice_number(ramp * 1e-9)}", f"alterparam t2={spice_number(second * 1e-9)}",
                         f"alterparam cload={spice_number(load * 1e-12)}", "reset",
                         f"tran 1e-12 {spice_number((stop + TAIL_NS) * 1e-9)} 0 {MAX_STEP_PS}e-12"]
        keys = []

        def measure(key, text):
            self.control.append(f"meas tran {key} {text}")
            self.control.append(f"echo \"sedge {tag} {key} $&{key}\"")
            keys.append(key)

        low = expected_levels(self.cell, {**dict(side), self.pin: 0})
        high = expected_levels(self.cell, {**dict(side), self.pin: 1})
        windows = (("w1", "rise", first, second, low, high), ("w2", "fall", second, stop, high, low))
        for label, edge, start, end, before, after in windows:
            at = f"td={spice_number(start * 1e-9)}"
            measure(f"{label}_supply", f"integ i(Vsupply) from={spice_number(start * 1e-9)} to={spice_number(end * 1e-9)}")
            measure(f"{label}_input", f"integ i(Vin_{self.pin}) from={spice_number(start * 1e-9)} to={spice_number(end * 1e-9)}")
            for output in outputs:
                measure(f"{label}_{output}_end", f"find v({output}) at={spice_number(end * 1e-9)}")
                if before[output] == after[output]:
                    continue
                direction = "rise" if after[output] else "fall"
                measure(f"{label}_{output}_delay",
                        f"trig v({self.pin}) val={spice_number(vdd * DELAY_LEVEL)} {at} {edge}=1 "
                        f"targ v({output}) val={spice_number(vdd * DELAY_LEVEL)} {at} {direction}=1")
                for share in (SLEW_LOW, SLEW_HIGH):
                    measure(f"{label}_{output}_{int(share * 100)}",
                            f"when v({output})={spice_number(vdd * share)} {at} {direction}=1")
        self.control.append("destroy all")
        self.expected[tag] = keys
        self.count += 1
        return {"first": first, "second": second, "stop": stop, "ramp": ramp, "outputs": outputs}

    def run(self, folder, osdi):
        results = run(self.text(), folder, osdi)
        for tag, keys in self.expected.items():
            missing = [key for key in keys if key not in results.get(tag, {})]
            if missing:
                raise CharacterisationError(f"{folder}: {tag} did not resolve {', '.join(missing)}")
        return results

    def text(self):
        return "\n".join(self.lines + [".control", *self.control, ".endc", ".end", ""])


@dataclass
class Job:
    cell: object
    corner: object
    netlist: Path
    library: Path
    section: str
    osdi: Path
    folder: Path
    max_capacitance: float


def need(results, tag, key, where):
    try:
        return results[tag][key]
    except KeyError:
        raise CharacterisationError(f"{where}: measurement {key} of {tag} did not resolve") from None


def expected_levels(cell, vector):
    trees = stated(cell)
    return {output: evaluate(tree, vector) for output, tree in trees.items()}


def check_level(cell, corner, output, value, want, where):
    if abs(value - want * corner.vdd) > SETTLED_SHARE * corner.vdd:
        raise CharacterisationError(f"{cell.name} at {corner.name}: {output} is {value:.4f} V {where}, "
                                    f"the stated function gives {want}")


def leakage(job):
    """Supply power in every input state, and the outputs checked against the function."""
    cell, corner = job.cell, job.corner
    deck = Deck(cell, corner, job.netlist, job.library, job.section)
    vectors = [dict(zip(cell.inputs, levels)) for levels in itertools.product((0, 1), repeat=len(cell.inputs))]
    for state, vector in enumerate(vectors):
        deck.operating_point(f"s{state}", vector)
    results = deck.run(job.folder / "leakage", job.osdi)
    states = []
    for state, vector in enumerate(vectors):
        tag = f"s{state}"
        for output, want in expected_levels(cell, vector).items():
            value = need(results, tag, output, cell.name)
            check_level(cell, corner, output, value, want, f"with inputs {vector or 'none'}")
        # liberty leakage counts the gate current that a held-high input draws from its driver
        states.append({"when": vector, "power_pw": need(results, tag, "power", cell.name) * 1e12,
                       "supply_pw": need(results, tag, "supply", cell.name) * 1e12})
    return states


def window(cell, corner, results, tag, pin, side, timing, label, leak):
    """Measured output edges, the edges the function gives, supply energy less leakage, and input
    capacitance of one switching window."""
    vector = dict(side)
    before = {**vector, pin: 0 if label == "w1" else 1}
    after = {**vector, pin: 1 - before[pin]}
    edge = "rise" if label == "w1" else "fall"
    start, end = (timing["first"], timing["second"]) if label == "w1" else (timing["second"], timing["stop"])
    levels_before, levels_after = expected_levels(cell, before), expected_levels(cell, after)
    where = f"{cell.name} at {corner.name}, {pin} {edge} with {vector or 'no side input'}"
    found = {}
    for output in timing["outputs"]:
        value = need(results, tag, f"{label}_{output}_end", where)
        check_level(cell, corner, output, value, levels_after[output], f"at the end of {pin} {edge}")
        if levels_before[output] != levels_after[output]:
            direction = "rise" if levels_after[output] else "fall"
            low = need(results, tag, f"{label}_{output}_20", where)
            high = need(results, tag, f"{label}_{output}_80", where)
            found[output] = {"edge": direction,
                             "delay": need(results, tag, f"{label}_{output}_delay", where) * 1e9,
                             "slew": abs(high - low) * 1e9}
    supply = -need(results, tag, f"{label}_supply", where) * corner.vdd * 1e12
    leak_pw = (leak[key(before)] + leak[key(after)]) / 2
    energy = supply - leak_pw * (end - start) * 1e-9
    charge = need(results, tag, f"{label}_input", where) * 1e12
    capacitance = (-charge if edge == "rise" else charge) / corner.vdd
    switching = {output: "rise" if levels_after[output] else "fall"
                 for output in cell.outputs if levels_before[output] != levels_after[output]}
    return found, switching, energy, capacitance


def key(vector):
    return ",".join(f"{name}={vector[name]}" for name in sorted(vector))


def internal_energy(energy, edges, capacitances, vdd):
    """The share of one event's supply energy that each switching output's arc carries, in pJ.

    VDD charges a load only on a rising output, so its C V squared comes off only there. What is
    left is divided among the outputs that switch, so that a multi-output event is counted once."""
    if not edges:
        raise CharacterisationError("an event with no switching output has no arc energy")
    charged = sum(capacitances[output] for output, edge in edges.items() if edge == "rise")
    return (energy - charged * vdd ** 2) / len(edges)


def table_point(job, results, tag, arc, side, timing, load, leak):
    """Delay, slew and internal energy of both output edges of one arc at one point."""
    cell, corner = job.cell, job.corner
    vector = dict(side)
    capacitances = {output: load if output == arc.output else FIRST_LOAD for output in cell.outputs}
    edges = {}
    for label in ("w1", "w2"):
        found, switching, energy, _ = window(cell, corner, results, tag, arc.input, side, timing, label, leak)
        if arc.output not in found:
            raise CharacterisationError(f"{cell.name} at {corner.name}: {arc.output} did not switch as {arc.input} "
                                        f"toggled with {vector}")
        data = found[arc.output]
        edges[data["edge"]] = {"delay": data["delay"], "slew": data["slew"],
                               "energy": internal_energy(energy, switching, capacitances, corner.vdd)}
    return edges


def probe(job, arc, leak):
    """Delays of every side state at the probe points, and the states chosen per output edge."""
    slews, table_loads = list(SLEWS), loads(job.max_capacitance)
    if len(arc.states) == 1:
        return {"rise": [arc.states[0]], "fall": [arc.states[0]]}, 0
    deck = Deck(job.cell, job.corner, job.netlist, job.library, job.section, arc.input, arc.output, job.max_capacitance)
    timings = {}
    for state, side in enumerate(arc.states):
        for point, (slew_at, load_at) in enumerate(PROBES):
            tag = f"s{state}p{point}"
            timings[tag] = deck.transient(tag, side, slews[slew_at], table_loads[load_at], [arc.output])
    results = deck.run(job.folder / f"probe_{arc.name}", job.osdi)
    delays = {"rise": {}, "fall": {}}
    for state, side in enumerate(arc.states):
        for point, (slew_at, load_at) in enumerate(PROBES):
            tag = f"s{state}p{point}"
            edges = table_point(job, results, tag, arc, side, timings[tag], table_loads[load_at], leak)
            for edge, data in edges.items():
                delays[edge].setdefault(side, []).append(data["delay"])
    return {edge: slowest(delays[edge]) for edge in ("rise", "fall")}, deck.count


def sweep(job, arc, states, slews, table_loads, leak, name):
    """Both output edges of the arc at every point, for each chosen side state."""
    sides = list(dict.fromkeys(states["rise"] + states["fall"]))
    deck = Deck(job.cell, job.corner, job.netlist, job.library, job.section, arc.input, arc.output, job.max_capacitance)
    timings = {}
    for state, side in enumerate(sides):
        for row, slew in enumerate(slews):
            for column, load in enumerate(table_loads):
                tag = f"s{state}r{row}c{column}"
                timings[tag] = deck.transient(tag, side, slew, load, [arc.output])
    results = deck.run(job.folder / name, job.osdi)
    tables = {}
    for edge in ("rise", "fall"):
        delay = [[None] * len(table_loads) for _ in slews]
        slew_table = [[None] * len(table_loads) for _ in slews]
        energy = [[None] * len(table_loads) for _ in slews]
        for row in range(len(slews)):
            for column, load in enumerate(table_loads):
                best = None
                for side in states[edge]:
                    tag = f"s{sides.index(side)}r{row}c{column}"
                    data = table_point(job, results, tag, arc, side, timings[tag], load, leak)[edge]
                    if best is None or data["delay"] > best["delay"]:
                        best = data
                delay[row][column], slew_table[row][column], energy[row][column] = best["delay"], best["slew"], best["energy"]
        tables[edge] = {"delay": delay, "slew": slew_table, "energy": energy}
    return tables, deck.count


def merge(index, extra, tables, extra_tables, axis):
    """Tables with the extra rows (axis 0) or columns (axis 1) put in index order."""
    order = sorted(range(len(index) + len(extra)), key=lambda position: (list(index) + list(extra))[position])
    merged = sorted(list(index) + list(extra))
    result = {}
    for edge, kinds in tables.items():
        result[edge] = {}
        for kind, table in kinds.items():
            more = extra_tables[edge][kind]
            if axis == 0:
                rows = table + more
                result[edge][kind] = [rows[position] for position in order]
            else:
                result[edge][kind] = [[(row + added)[position] for position in order]
                                      for row, added in zip(table, more)]
    return merged, result


def characterise_arc(job, arc, leak):
    states, count = probe(job, arc, leak)
    slews, table_loads = list(SLEWS), loads(job.max_capacitance)
    tables, more = sweep(job, arc, states, slews, table_loads, leak, f"table_{arc.name}")
    count += more

    # bends along the slew axis (down the rows) and the load axis (along them)
    delays = [tables[edge]["delay"] for edge in ("rise", "fall")]
    added_slews = bends(slews, [[table[row][column] for row in range(len(slews))]
                                for table in delays for column in range(len(table_loads))])
    added_loads = bends(table_loads, [row for table in delays for row in table])
    if added_slews:
        extra, more = sweep(job, arc, states, added_slews, table_loads, leak, f"slews_{arc.name}")
        count += more
        slews, tables = merge(slews, added_slews, tables, extra, 0)
    if added_loads:
        extra, more = sweep(job, arc, states, slews, added_loads, leak, f"loads_{arc.name}")
        count += more
        table_loads, tables = merge(table_loads, added_loads, tables, extra, 1)
    return {"input": arc.input, "output": arc.output, "sense": arc.sense,
            "when": None if arc.when is None else dict(arc.when),
            "states": {edge: [dict(side) for side in states[edge]] for edge in states},
            "index_1": slews, "index_2": table_loads,
            "added_slews": added_slews, "added_loads": added_loads,
            "cell_rise": tables["rise"]["delay"], "rise_transition": tables["rise"]["slew"],
            "cell_fall": tables["fall"]["delay"], "fall_transition": tables["fall"]["slew"],
            "rise_power": tables["rise"]["energy"], "fall_power": tables["fall"]["energy"],
            "transients": count}


def pin_capacitance(job, pin, leak):
    """Charge over swing of one input pin in every state of the other inputs. The largest is kept
    for the Liberty, and each state's figures are recorded beside it."""
    cell, corner = job.cell, job.corner
    others = [name for name in cell.inputs if name != pin]
    sides = [tuple(zip(others, levels)) for levels in itertools.product((0, 1), repeat=len(others))]
    slew, load = SLEWS[PIN_POINT[0]], loads(job.max_capacitance)[PIN_POINT[1]]
    loaded = cell.outputs[0] if cell.outputs else None
    deck = Deck(cell, corner, job.netlist, job.library, job.section, pin, loaded, job.max_capacitance)
    timings = {f"s{state}": deck.transient(f"s{state}", side, slew, load) for state, side in enumerate(sides)}
    results = deck.run(job.folder / f"pin_{pin}", job.osdi)
    states = []
    for state, side in enumerate(sides):
        tag = f"s{state}"
        _, _, _, up = window(cell, corner, results, tag, pin, side, timings[tag], "w1", leak)
        _, _, _, down = window(cell, corner, results, tag, pin, side, timings[tag], "w2", leak)
        states.append({"when": dict(side), "rise_capacitance": up, "fall_capacitance": down})
    return {"rise_capacitance": max(state["rise_capacitance"] for state in states),
            "fall_capacitance": max(state["fall_capacitance"] for state in states),
            "states": states, "transients": deck.count}


def prepare(name, corner, build=BUILD, cells=ROOT / "cells", pdk=None):
    cell = load_cell(name, cells)
    netlist = read_extracted(Path(build) / "extracted" / f"{name}.spice", name, cell.ports)
    library, section, osdi = models(corner, pdk)
    settings = cell.source.get("liberty", {})
    max_capacitance = settings.get("max_capacitance")
    if cell.outputs and cell.inputs and not isinstance(max_capacitance, (int, float)):
        raise CharacterisationError(f"{name}: [liberty] max_capacitance (pF) is not stated in {name}.toml")
    folder = Path(build) / "char" / name / corner.name
    return Job(cell, corner, netlist.resolve(), library, section, osdi, folder, max_capacitance or 0.0)


def characterise(names, corners, build=BUILD, cells=ROOT / "cells", pdk=None, workers=None):
    """Every figure of the cells at the corners, each written to build/char/CELL/CORNER.json."""
    jobs = []
    for name in names:
        cell = load_cell(name, cells)
        if not cell.outputs:
            continue
        jobs += [prepare(name, corner, build, cells, pdk) for corner in corners]
    results = []
    with ThreadPoolExecutor(workers or os.cpu_count() or 1) as pool:
        leaks = list(pool.map(leakage, jobs))
        tasks = []
        for job, found in zip(jobs, leaks):
            leak = {key(state["when"]): state["supply_pw"] for state in found}
            pins = {pin: pool.submit(pin_capacitance, job, pin, leak) for pin in job.cell.inputs}
            timing = [pool.submit(characterise_arc, job, arc, leak) for arc in arcs(job.cell)]
            tasks.append((job, found, pins, timing))
        for job, found, pins, timing in tasks:
            pins = {pin: future.result() for pin, future in pins.items()}
            timing = [future.result() for future in timing]
            transients = sum(item["transients"] for item in [*timing, *pins.values()])
            result = {"cell": job.cell.name, "corner": job.corner.name, "process": job.corner.process,
                      "vdd": job.corner.vdd, "temp": job.corner.temp, "max_capacitance": job.max_capacitance,
                      "max_transition": SLEWS[-1], "leakage": found, "pins": pins, "arcs": timing,
                      "transients": transients, "operating_points": len(found)}
            path = Path(build) / "char" / job.cell.name / f"{job.corner.name}.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(result, indent=1, sort_keys=True) + "\n")
            results.append(result)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sedge characterize")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", action="append", help="a corner of the limits file (default: every one)")
    parser.add_argument("--workers", type=int, help="parallel ngspice runs (default: the core count)")
    options = parser.parse_args(argv)
    start = time.monotonic()
    try:
        corners = load_corners(names=options.corner)
        results = characterise(options.cells, corners, workers=options.workers)
    except (CharacterisationError, SpiceError, CellError) as error:
        raise SystemExit(f"sedge characterize: {error}")
    for result in results:
        print(f"{result['cell']} at {result['corner']}: {result['transients']} transients, "
              f"{result['operating_points']} operating points")
    total = sum(result["transients"] for result in results)
    print(f"characterised {len(results)} cell corners: {total} transients in {time.monotonic() - start:.0f} s")
    return 0
