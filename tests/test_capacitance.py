import os
import shutil
import subprocess

import pytest

from sedge import ROOT
from sedge.capacitance import (MAGIC_EXTRACT, MOS_CARDS, MOS_CORNERS, CapacitanceError, junctions, wire_capacitance,
                               wires)
from sedge.cdl import Cell
from sedge.cost import net_capacitance
from sedge.route import Routed, Shape
from sedge.spice import load_corners, models, run


def pdk():
    # fail rather than skip, so a machine without the kit cannot pass
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set")
    return os.environ["PDK_ROOT"]


def tool(name):
    binary = shutil.which(name)
    if binary is None:
        pytest.fail(f"{name} is not on PATH")
    return binary


# coefficients against a second simulation or extraction

JUNCTION_DECK = """* junction charge of one drawn diffusion of each type over a 1.2 V swing
.lib '{library}' {section}
.temp 25
Vdn dn 0 PWL(0 0 1n 1.2)
Xn dn 0 0 0 sg13_lv_nmos w=0.15u l=0.13u ad={n_area}p pd={n_perimeter}u as=0.1p ps=1.6u pre_layout=0
Vdp dp 0 PWL(0 1.2 1n 0)
Vb b 0 1.2
Xp dp b b b sg13_lv_pmos w=0.15u l=0.13u ad={p_area}p pd={p_perimeter}u as=0.1p ps=1.6u pre_layout=0
.control
tran 1p 1n
meas tran qn integ i(Vdn) from=0 to=1n
meas tran qp integ i(Vdp) from=0 to=1n
echo "sedge junction n $&qn"
echo "sedge junction p $&qp"
.endc
.end
"""


def test_junction_coefficients_against_ngspice(tmp_path):
    # The drain of each device swings 1.2 V in reverse bias with its gate off, and the charge
    # that its source delivers over the swing is the drain's capacitance, its small gate overlap
    # included. The NMOS drain is mostly area (20 um2 in 18 um), the PMOS drain mostly side wall
    # (0.5 um2 in 100 um), so each tests one coefficient; both come within 3 %.
    pdk()
    corner = load_corners(names=["typ_1p20V_25C"])[0]
    library, section, osdi = models(corner)
    sizes = {"n": (20.0, 18.0), "p": (0.5, 100.0)}
    deck = JUNCTION_DECK.format(library=library, section=section, n_area=sizes["n"][0], n_perimeter=sizes["n"][1],
                                p_area=sizes["p"][0], p_perimeter=sizes["p"][1])
    found = run(deck, tmp_path, osdi)["junction"]
    cards = junctions()
    for kind, (area, perimeter) in sizes.items():
        simulated = abs(found[kind]) / 1.2 * 1e15
        hand = cards[kind].capacitance(area, perimeter, 0.15)
        assert abs(simulated / hand - 1) < 0.05, (kind, simulated, hand)


MAGIC_SCRIPT = """gds read wires.gds
load wires
select top cell
extract all
ext2spice cthresh 0
ext2spice -o wires.spice
quit -noprompt
"""


def test_wire_coefficients_against_magic(tmp_path):
    # A Metal1 and a GatPoly wire of 10 by 0.5 um over field, 5 um apart, extracted by Magic with
    # the kit's rules: each one's capacitance to substrate is its area and perimeter times the
    # coefficients, less a little that the other wire shields.
    import klayout.db as db

    root = pdk()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("wires")
    for (layer, text), y in (((8, 25), 0), ((5, 0), 5000)):
        drawn = (8, 0) if layer == 8 else (5, 0)
        top.shapes(layout.layer(*drawn)).insert(db.Box(0, y, 10000, y + 500))
        name = "m1wire" if layer == 8 else "polywire"
        top.shapes(layout.layer(layer, text)).insert(db.Text(name, db.Trans(db.Vector(5000, y + 250))))
    layout.write(str(tmp_path / "wires.gds"))
    (tmp_path / "run.tcl").write_text(MAGIC_SCRIPT)
    rc = f"{root}/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    result = subprocess.run([tool("magic"), "-dnull", "-noconsole", "-rcfile", rc, "run.tcl"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=300, env={**os.environ, "HOME": str(tmp_path)})
    netlist = tmp_path / "wires.spice"
    if result.returncode != 0 or not netlist.is_file():
        pytest.fail(f"magic failed:\n{result.stdout}{result.stderr}")
    extracted = {}
    for line in netlist.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("C") and "sub" in words[1:3]:
            net = words[1] if words[2] == "sub" else words[2]
            extracted[net] = float(words[3].rstrip("f"))
    coefficients = wires()
    for net, layer in (("m1wire", "metal1"), ("polywire", "gatpoly")):
        hand = wire_capacitance(coefficients[layer], 5.0, 21.0)
        assert abs(extracted[net] / hand - 1) < 0.02, (net, extracted, hand)
    # the figures themselves, from the nominal variant of the rules
    assert coefficients == {"metal1": (35.015, 39.585), "gatpoly": (87.433, 44.537), "metal2": (18.18, 34.798)}


# one net's wire from drawn shapes

def test_gate_over_the_channel_is_not_gatpoly_wire():
    # A gate line 0.13 by 2 um crosses an Activ box 1 um tall, which leaves two ends of 0.13 by
    # 0.5 um as wire: 0.13 um2 and 2.52 um of edge. Counted whole it would be 0.26 um2 and 4.26 um.
    coefficients = {"metal1": (35.015, 39.585), "gatpoly": (87.433, 44.537), "metal2": (18.18, 34.798)}
    cell = Cell("probe", ["A", "VDD", "VSS"], [], directions={"A": "input", "VDD": "power", "VSS": "ground"})
    shapes = [Shape("poly", "A", 0, 26, 0, 400, (), "gate"), Shape("activ", "MN1", -100, 126, 100, 300, (), "activ")]
    routed = Routed("probe", 0.005, 480, 5, shapes, {}, {}, 0, 0.0)
    wire = (87.433 * 0.13 + 44.537 * 2.52) / 1000
    found = net_capacitance(routed, cell, {}, coefficients)
    assert found == {"A": {"diffusion": 0.0, "metal1": 0.0, "gatpoly": pytest.approx(wire), "metal2": 0.0}}


# regions at and past their limits

def test_region_with_its_whole_edge_on_a_gate():
    card = junctions()["n"]
    bottom, gate, side = card.coefficients()
    assert card.capacitance(1.0, 2.0, 2.0) == pytest.approx(bottom + 2 * gate)
    with pytest.raises(CapacitanceError, match="is not a region"):
        card.capacitance(1.0, 2.0, 2.001)
    with pytest.raises(CapacitanceError, match="is not a region"):
        card.capacitance(-0.001, 2.0, 0.0)
    with pytest.raises(CapacitanceError, match="is not a shape"):
        wire_capacitance((35.0, 40.0), 1.0, -0.001)


def test_gate_edge_and_side_wall_differ_and_are_not_swapped():
    # the NMOS gate edge (3e-11 F/m at zero bias) is larger than its side wall (2.5e-11), and
    # the PMOS the other way round (2.7e-11 against 3.2e-11)
    cards = junctions()
    n_bottom, n_gate, n_side = cards["n"].coefficients()
    p_bottom, p_gate, p_side = cards["p"].coefficients()
    assert n_gate > n_side and p_side > p_gate
    assert n_bottom > p_bottom
    # a larger swing gives a smaller charge per volt
    assert cards["n"].coefficients(0.6)[0] > n_bottom


# missing and garbled kit files

@pytest.fixture
def kit_copy(tmp_path):
    root = pdk()
    for relative in (MOS_CARDS, MOS_CORNERS, MAGIC_EXTRACT):
        target = tmp_path / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(f"{root}/{relative}", target)
    return tmp_path


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_copied_kit_reads_the_same(kit_copy):
    assert junctions(kit_copy) == junctions()
    assert wires(kit_copy) == wires()


@pytest.mark.parametrize("relative, old, new, message", [
    (MOS_CARDS, "cjorbot       =  '0.00097636*sg13g2_lv_nmos_cjorbot'", "cjorbot       =  'x0.0009*y'", "is not understood"),
    (MOS_CARDS, "cjorbot       =  '0.00097636*sg13g2_lv_nmos_cjorbot'", "cjorbox       =  '0.00097636*sg13g2_lv_nmos_cjorbot'", "has no cjorbot"),
    (MOS_CARDS, "'0.00097636*sg13g2_lv_nmos_cjorbot'", "'0.00097636*sg13g2_lv_nmos_nothing'", "which the corner does not set"),
    (MOS_CARDS, ".model sg13g2_lv_pmos_psp ", ".model sg13g2_lv_qmos_psp ", "hold 0 .model sg13g2_lv_pmos_psp"),
    (MOS_CARDS, "swjuncap      =  3.0", "swjuncap      =  2.0", "swjuncap = 3"),
    (MOS_CORNERS, ".LIB mos_tt", ".LIB mos_xx", "no section mos_tt"),
], ids=["garbled value", "missing key", "unset corner parameter", "missing card", "other junction split", "missing corner"])
def test_garbled_cards_fail(kit_copy, relative, old, new, message):
    path = kit_copy / relative
    text = path.read_text()
    if old not in text and old.lower() in text.lower():
        index = text.lower().index(old.lower())
        old = text[index:index + len(old)]
    edit(path, old, new)
    with pytest.raises(CapacitanceError, match=message):
        junctions(kit_copy)


@pytest.mark.parametrize("old, new, message", [
    ("defaultareacap     allm1 metal1 35.015", "defaultareacap     allm1 metal1 x35", "0 defaultareacap lines"),
    ("defaultperimeter   allm1 metal1 39.585", "defaultperimeter   allm1 metal1 39.585\n defaultperimeter   allm1 metal1 1.0",
     "2 defaultperimeter lines"),
    ("variants ()\n# Nominal", "variants (nominal)\n# Nominal", "no nominal variant"),
], ids=["garbled area", "twice", "no nominal variant"])
def test_garbled_extraction_rules_fail(kit_copy, old, new, message):
    edit(kit_copy / MAGIC_EXTRACT, old, new)
    with pytest.raises(CapacitanceError, match=message):
        wires(kit_copy)


def test_missing_kit_files_fail(tmp_path):
    with pytest.raises(CapacitanceError, match="missing model file"):
        junctions(tmp_path)
    with pytest.raises(CapacitanceError, match="missing extraction rules"):
        wires(tmp_path)
