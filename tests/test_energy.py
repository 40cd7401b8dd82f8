import copy
import json

import pytest

from sedge import ROOT
from sedge.activity import transition_probabilities
from sedge.build import synthesise
from sedge.capacitance import junctions, wires
from sedge.cdl import load_cell
from sedge.cost import diffusion_regions, net_capacitance, weighted_capacitance

SOLVER_CASES = ROOT / "tests/cases/solver"
XOR = "sedge_xor2_1"


@pytest.fixture(scope="module")
def cards():
    return junctions()


def hand(card, area, perimeter, edge):
    bottom, gate, side = card.coefficients()
    return bottom * area + gate * edge + side * (perimeter - edge)


def test_inverter_regions_by_hand(solved, cards):
    # Each finger's strips reach 0.34 um from its gate (Cnt.f, Cnt.a and Cnt.c): Y has an NMOS strip
    # of 0.74 by 0.34 um and a PMOS strip of 1.12 by 0.34 um, each with one gate edge.
    cell, _, routed = solved("sedge_inv_1")
    regions = sorted((net, kind, round(area, 4), round(perimeter, 4), round(edge, 4))
                     for net, kind, area, perimeter, edge in diffusion_regions(routed, cell))
    assert regions == [("VDD", "p", 0.3808, 2.92, 1.12), ("VSS", "n", 0.2516, 2.16, 0.74),
                       ("Y", "n", 0.2516, 2.16, 0.74), ("Y", "p", 0.3808, 2.92, 1.12)]
    found = net_capacitance(routed, cell, cards, wires())
    expected = hand(cards["n"], 0.2516, 2.16, 0.74) + hand(cards["p"], 0.3808, 2.92, 1.12)
    assert found["Y"]["diffusion"] == pytest.approx(expected)
    assert 0.55 < expected < 0.65
    # A has no diffusion; its GatPoly off the diffusion and its Metal1 are wire
    assert found["A"]["diffusion"] == 0 and found["A"]["gatpoly"] > 0 and found["A"]["metal1"] > 0
    assert set(found) == {"A", "Y"}


def extracted_diffusion(netlist, cards):
    """fF of diffusion on each net, from the areas and perimeters that Magic gives each device end."""
    scale = {"p": 1e-12, "u": 1e-6}
    found = {}
    for line in netlist.read_text().splitlines():
        words = line.split()
        if not words or words[0][0] not in "Xx":
            continue
        sizes = {key: float(value[:-1]) * scale[value[-1]] for key, value in (word.split("=") for word in words[6:])
                 if key in ("ad", "pd", "as", "ps", "w")}
        if len(sizes) != 5 or words[5] not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            raise ValueError(f"device line not understood: {line}")
        card = cards["n" if words[5] == "sg13_lv_nmos" else "p"]
        for net, end in ((words[1], "d"), (words[3], "s")):
            found[net] = found.get(net, 0.0) + card.capacitance(sizes[f"a{end}"] * 1e12, sizes[f"p{end}"] * 1e6,
                                                                sizes["w"] * 1e6)
    return found


def test_xor_diffusion_against_the_extraction(solved, cards, extracted):
    # The evaluator reads the drawn shapes of the solve; Magic's extraction of the drawn GDS splits
    # each shared strip between its two devices. Per net they agree within 1 %, the stack nodes and
    # the strips shared by two gates included.
    cell, _, routed = solved(XOR)
    drawn = net_capacitance(routed, cell, cards, wires())
    from_magic = extracted_diffusion(extracted / "extracted" / f"{XOR}.spice", cards)
    for net in ("X", "nor_ab", "pull_up", "stack_n", "stack_p"):
        assert drawn[net]["diffusion"] == pytest.approx(from_magic[net], rel=0.01), net


def test_uncontacted_stack_node_takes_its_device_terminal(template, cards):
    # without its contacts the NAND's stack strip still belongs to mid, the terminal that MN0 and
    # MN1 leave once Y and VSS are placed
    cell = load_cell("nand2", SOLVER_CASES)
    _, routed, _ = synthesise(cell, template)
    full = sorted(diffusion_regions(routed, cell))
    bare = copy.deepcopy(routed)
    bare.shapes = [shape for shape in bare.shapes if not (shape.layer == "cont" and shape.net == "mid")]
    assert sorted(diffusion_regions(bare, cell)) == full
    assert [region[0] for region in full].count("mid") == 1


def test_contact_of_another_net_fails(template):
    cell = load_cell("nand2", SOLVER_CASES)
    _, routed, _ = synthesise(cell, template)
    wrong = copy.deepcopy(routed)
    contact = next(shape for shape in wrong.shapes if shape.layer == "cont" and shape.net == "mid")
    contact.net = "Y"
    with pytest.raises(ValueError, match="nets|not its terminals"):
        diffusion_regions(wrong, cell)


def test_weighted_capacitance_by_hand():
    capacitance = {"A": {"diffusion": 0.0, "metal1": 0.1, "gatpoly": 0.2, "metal2": 0.0},
                   "Y": {"diffusion": 0.6, "metal1": 0.15, "gatpoly": 0.0, "metal2": 0.05}}
    assert weighted_capacitance(capacitance, {"A": 0.5, "Y": 0.375}) == pytest.approx(0.5 * 0.3 + 0.375 * 0.8)
    with pytest.raises(ValueError, match="no transition probability of \\['Y'\\]"):
        weighted_capacitance(capacitance, {"A": 0.5})


def test_solve_report_weighs_its_capacitance(built):
    report = json.loads((built / "solve" / f"{XOR}.json").read_text())
    total = sum(report["activity"][net] * sum(parts.values()) for net, parts in report["capacitance_fF"].items())
    assert report["weighted_capacitance_fF"] == pytest.approx(total, abs=1e-3)
    assert transition_probabilities(load_cell(XOR))["nor_ab"] == report["activity"]["nor_ab"]
