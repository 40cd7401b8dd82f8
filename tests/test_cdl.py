import pytest

from sedge import ROOT
from sedge.cdl import KITS, CellError, load_cell, read_cdl

CELLS = ROOT / "cells"
INVERTER = "sedge_inv_1"


def copied(tmp_path, schematic=(), source=()):
    """The inverter's CDL and generator source in tmp_path, with text replaced."""
    for suffix, edits in ((".cdl", schematic), (".toml", source)):
        text = (CELLS / f"{INVERTER}{suffix}").read_text()
        for old, new in edits:
            assert old in text, old
            text = text.replace(old, new)
        (tmp_path / f"{INVERTER}{suffix}").write_text(text)
    return tmp_path


def test_inverter_reads():
    cell = load_cell(INVERTER)
    assert cell.ports == ["Y", "A", "VDD", "VSS"]
    assert [(device.name, device.kind, device.width, device.length) for device in cell.devices] == [
        ("MN0", "n", 0.74, 0.13), ("MP0", "p", 1.12, 0.13)]
    assert cell.inputs == ["A"] and cell.outputs == ["Y"]


def test_copy_reads(tmp_path):
    assert load_cell(INVERTER, copied(tmp_path)).ports == ["Y", "A", "VDD", "VSS"]


# schematic faults

@pytest.mark.parametrize("old, new, message", [
    ("MP0 ", "%% garbled\nMP0 ", "line not understood"),
    ("MN0 Y A VSS VSS", "MN0 Y A VSS", "four nets and a model"),
    ("w=0.74u", "w=0.7x4u", "size '0.7x4u' is not a number"),
    ("l=0.13u\nMP0", "l=abc\nMP0", "size 'abc' is not a number"),
    ("sg13_lv_nmos", "sg13_hv_nmos", "unknown device model 'sg13_hv_nmos'"),
    ("l=0.13u\nMP0", "l=0.13u m=2\nMP0", "must be 1"),
    ("l=0.13u\nMP0", "l=0.13u ng=2\nMP0", "must be 1"),
    (" l=0.13u\nMP0", "\nMP0", "w and l are needed"),
    ("l=0.13u\nMP0", "l=0.13u nf=2\nMP0", "nf must be 1"),
    ("l=0.13u\nMP0", "l=0.13u w=0.5u\nMP0", "given twice"),
    ("w=0.74u", "w=0u", "not positive"),
    (".ENDS", "", "no .ENDS"),
])
def test_bad_schematic_fails(tmp_path, old, new, message):
    folder = copied(tmp_path, schematic=[(old, new)])
    with pytest.raises(CellError, match=message):
        read_cdl(folder / f"{INVERTER}.cdl")
    with pytest.raises(CellError, match=message):
        load_cell(INVERTER, folder)


def test_whole_count_reads(tmp_path):
    folder = copied(tmp_path, schematic=[("l=0.13u\nMP0", "l=0.13u m=1.0\nMP0")])
    assert len(read_cdl(folder / f"{INVERTER}.cdl").devices) == 2


def test_error_names_the_line(tmp_path):
    folder = copied(tmp_path, schematic=[("MP0 ", "%% garbled\nMP0 ")])
    with pytest.raises(CellError, match=rf"^{INVERTER}.cdl:5: "):
        read_cdl(folder / f"{INVERTER}.cdl")


# kit

def test_unknown_kit_fails(tmp_path):
    assert "nokit" not in KITS
    with pytest.raises(CellError, match="no kit 'nokit'"):
        read_cdl(CELLS / f"{INVERTER}.cdl", "nokit")
    folder = copied(tmp_path, source=[('kit = "ihp-sg13g2"', 'kit = "nokit"')])
    with pytest.raises(CellError, match="no kit 'nokit'"):
        load_cell(INVERTER, folder)


# source against schematic

@pytest.mark.parametrize("old, new", [
    ('A = "input"\n', ""),
    ('A = "input"\n', 'A = "input"\nB = "input"\n'),
    ('A = "input"\n', 'IN = "input"\n'),
])
def test_port_list_differs_fails(tmp_path, old, new):
    with pytest.raises(CellError, match="ports of the source .* differ from the schematic"):
        load_cell(INVERTER, copied(tmp_path, source=[(old, new)]))


def test_missing_files_fail(tmp_path):
    with pytest.raises(CellError, match="no generator source"):
        load_cell(INVERTER, tmp_path)
    with pytest.raises(CellError, match="no schematic"):
        read_cdl(tmp_path / f"{INVERTER}.cdl")
