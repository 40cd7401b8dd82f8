import re
import shutil

import klayout.db as db
import pytest

from sedge import ROOT
from sedge.build import merge_lef
from sedge.cdl import load_cell

from conftest import CELLS

PIN_LAYER = (8, 2)
LABEL_LAYER = (8, 25)
BOUNDARY_LAYER = (189, 4)
RECT = re.compile(r"^\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;\s*$")


def read_lef(text, name, dbu):
    """SIZE as a box and the Metal1 region of each pin, in database units."""
    def units(word):
        return round(float(word) / dbu)

    size, pins, pin, layer, in_macro = None, {}, None, None, False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[:2] == ["MACRO", name]:
            in_macro = True
        elif not in_macro:
            continue
        elif words[0] == "SIZE":
            size = db.Box(0, 0, units(words[1]), units(words[3]))
        elif words[0] == "PIN":
            pin = words[1]
            assert pin not in pins, f"{name}: pin {pin} given twice"
            pins[pin] = db.Region()
        elif words[0] == "LAYER":
            layer = words[1]
        elif words == ["END", name]:
            break
        elif words[0] == "OBS" or words == ["END", pin]:
            pin = None
        elif words[0] == "RECT" and pin:
            match = RECT.match(line)
            assert match and layer == "Metal1", f"{name}: {line.strip()} is not a Metal1 rectangle"
            left, bottom, right, top = (units(word) for word in match.groups())
            pins[pin].insert(db.Box(left, bottom, right, top))
    assert in_macro, f"no MACRO {name}"
    return size, pins


def read_gds(path, name):
    """prBoundary, and the merged pin shapes that touch each label."""
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    assert cell is not None, f"{path.name} holds no cell {name}"

    def shapes(layer):
        index = layout.find_layer(*layer)
        assert index is not None, f"{path.name} has no layer {layer[0]}/{layer[1]}"
        return index

    boundary = db.Region(cell.begin_shapes_rec(shapes(BOUNDARY_LAYER))).bbox()
    merged = db.Region(cell.begin_shapes_rec(shapes(PIN_LAYER))).merged()
    pins = {}
    for shape in cell.shapes(shapes(LABEL_LAYER)).each():
        if shape.is_text():
            point = shape.text.trans.disp
            probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            pins[shape.text_string] = merged.interacting(probe)
    return layout.dbu, boundary, pins


def differences(lef_text, gds_path, name, ports):
    dbu, boundary, labelled = read_gds(gds_path, name)
    size, pins = read_lef(lef_text, name, dbu)
    found = []
    if size != boundary:
        found.append(f"SIZE {size} against prBoundary {boundary}")
    if sorted(pins) != sorted(ports):
        found.append(f"LEF pins {sorted(pins)} against ports {sorted(ports)}")
    for port in ports:
        if port not in labelled or labelled[port].is_empty():
            found.append(f"{port}: no pin shape at its label")
        elif port in pins and not (pins[port] ^ labelled[port]).is_empty():
            found.append(f"{port}: LEF rectangles differ from the pin shapes")
    return found


def committed(name):
    path = ROOT / "lef" / f"{name}.lef"
    assert path.is_file(), f"lef/{name}.lef is missing"
    return path.read_text()


# committed abstracts against fresh layouts

@pytest.mark.parametrize("name", CELLS)
def test_lef_is_current(built, name):
    assert (built / "lef" / f"{name}.lef").read_text() == committed(name)


@pytest.mark.parametrize("name", CELLS)
def test_lef_pins_match_gds(built, name):
    ports = load_cell(name).ports
    assert differences(committed(name), built / "gds" / f"{name}.gds", name, ports) == []


def test_merged_lef_is_current(built, template, tmp_path):
    text = (ROOT / "lef" / "sedge.lef").read_text()
    order = re.findall(r"^MACRO (\S+)$", text, re.M)
    assert sorted(order) == CELLS
    # the build's cell abstracts, merged in a copy so that the build is not written
    (tmp_path / "lef").mkdir()
    for name in order:
        shutil.copy(built / "lef" / f"{name}.lef", tmp_path / "lef")
    merge_lef(order, template, build=tmp_path)
    assert (tmp_path / "lef" / "sedge.lef").read_text() == text
    assert (tmp_path / "lef" / "sedge_site.lef").read_text() == (ROOT / "lef" / "sedge_site.lef").read_text()


# damaged abstracts

@pytest.mark.parametrize("name", CELLS)
def test_moved_rect_is_found(built, name):
    text = committed(name)
    ports = load_cell(name).ports
    gds = built / "gds" / f"{name}.gds"
    lines = text.splitlines(keepends=True)
    obstruction = next((index for index, line in enumerate(lines) if line.strip() == "OBS"), len(lines))
    moved = 0
    for index, line in enumerate(lines[:obstruction]):
        match = RECT.match(line)
        if not match:
            continue
        left, bottom, right, top = (float(word) for word in match.groups())
        for shifted in ((left + 0.005, bottom, right + 0.005, top), (left, bottom - 0.005, right, top - 0.005)):
            rect = "RECT " + " ".join(f"{value:.3f}" for value in shifted) + " ;"
            damaged = "".join(lines[:index] + [re.sub(r"RECT .*;", rect, line)] + lines[index + 1:])
            assert differences(damaged, gds, name, ports), f"{name}: moving {line.strip()} went unnoticed"
        moved += 1
    assert moved >= len(ports)


def test_wrong_size_is_found(built):
    name = "sedge_inv_1"
    text = committed(name).replace("SIZE 1.440 BY", "SIZE 1.445 BY")
    assert text != committed(name)
    found = differences(text, built / "gds" / f"{name}.gds", name, load_cell(name).ports)
    assert len(found) == 1 and found[0].startswith("SIZE")


def test_label_off_its_pin_fails(built, template, tmp_path):
    from sedge.lef import cell_lef

    name = "sedge_inv_1"
    cell = load_cell(name)
    layout = db.Layout()
    layout.read(str(built / "gds" / f"{name}.gds"))
    top = layout.cell(name)
    labels = top.shapes(layout.layer(*LABEL_LAYER))
    for shape in labels.each():
        if shape.is_text() and shape.text_string == "A":
            # inside the bounding box of the Y pin but on none of its metal
            shape.text = db.Text("A", db.Trans(db.Vector(150, 2000)))
    damaged = tmp_path / f"{name}.gds"
    layout.write(str(damaged))
    with pytest.raises(ValueError, match="label A is not on a pin shape"):
        cell_lef(damaged, name, cell.directions, cell.ports, template)
