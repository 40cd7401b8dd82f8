import importlib.util
import re
import shutil
import tomllib
from collections import Counter

import pytest

from sedge import ROOT, platform
from sedge.platform import PlatformError
from sedge.template import load_template

LEF = ROOT / "lef/sedge.lef"
LIBRARY = tomllib.loads((ROOT / "signoff/sedge.toml").read_text())["library"]
CELLS = LIBRARY["cells"]
# placed by the flow, not written in the netlist
PHYSICAL = [LIBRARY["tap"], "sedge_fill_1"]
ROUTED_DEF = ROOT / "build/block/6_final.def"

DEF = """VERSION 5.8 ;
DESIGN tiny ;
COMPONENTS {count} ;
    - inv_0 sedge_inv_1 + PLACED ( 0 0 ) N ;
    - inv_1 sedge_inv_1 + PLACED ( 1440 0 ) N ;
    - tap_0 sedge_tap_1 + PLACED ( 2880 0 ) N ;
END COMPONENTS
END DESIGN
"""


@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    # the committed views stand in for build/, and the GDS are only copied
    build = tmp_path_factory.mktemp("build")
    for folder in ("lef", "lib", "gds"):
        (build / folder).mkdir()
    shutil.copyfile(LEF, build / "lef/sedge.lef")
    shutil.copyfile(ROOT / "lib/sedge_typ_1p20V_25C.lib", build / "lib/sedge_typ_1p20V_25C.lib")
    for cell in CELLS:
        (build / f"gds/{cell}.gds").write_bytes(b"")
    return platform.write_platform(CELLS, target=build / "platform/sedge", build=build)


def load_block_generator():
    spec = importlib.util.spec_from_file_location("central_cells", ROOT / "block/central_cells.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# followpins

def test_followpins_take_the_rail_width(generated):
    pdn = (generated / "pdn.tcl").read_text()
    assert platform.followpin_width(pdn) == platform.rail_width(LEF.read_text())
    assert platform.check_followpins(pdn, LEF.read_text()) == load_template().rails["width"]


@pytest.mark.parametrize("width", ["0.275", "0.265", "0.44"])
def test_followpins_off_the_rail_width_fail(generated, width):
    pdn = (generated / "pdn.tcl").read_text()
    changed = re.sub(r"-width \{[0-9.]+\} -followpins", f"-width {{{width}}} -followpins", pdn)
    assert changed != pdn
    with pytest.raises(PlatformError, match="differs from the cells' rail width"):
        platform.check_followpins(changed, LEF.read_text())


def test_followpins_missing_or_garbled_fail(generated):
    pdn = (generated / "pdn.tcl").read_text()
    with pytest.raises(PlatformError, match="0 followpin stripes"):
        platform.followpin_width(pdn.replace("-followpins", ""))
    with pytest.raises(PlatformError, match="without layer or width"):
        platform.followpin_width(re.sub(r"-width \{[0-9.]+\} -followpins", "-width {wide} -followpins", pdn))
    with pytest.raises(PlatformError, match="not Metal1"):
        platform.followpin_width(pdn.replace("{Metal1} -width", "{Metal2} -width"))


@pytest.mark.parametrize("rail", ["VDD", "VSS"])
def test_rails_of_unequal_width_fail(rail):
    # one grid step wider on the inverter's VDD rail, then on its VSS rail
    text = LEF.read_text()
    old = {"VDD": "RECT 0.000 3.225 1.440 3.495 ;", "VSS": "RECT 0.000 -0.135 1.440 0.135 ;"}[rail]
    new = {"VDD": "RECT 0.000 3.225 1.440 3.500 ;", "VSS": "RECT 0.000 -0.140 1.440 0.135 ;"}[rail]
    start = text.index("MACRO sedge_inv_1")
    changed = text[:start] + text[start:].replace(old, new, 1)
    assert changed != text
    with pytest.raises(PlatformError, match=f"sedge_inv_1/{rail} 0.275"):
        platform.rail_width(changed)


def test_lef_without_macros_or_rails_fails():
    with pytest.raises(PlatformError, match="no macro"):
        platform.rail_width("VERSION 5.8 ;\nEND LIBRARY\n")
    text = LEF.read_text().replace("RECT 0.000 3.225 1.440 3.495 ;", "RECT 0.200 3.225 1.440 3.495 ;", 1)
    with pytest.raises(PlatformError, match="no VDD rail across"):
        platform.rail_width(text)
    with pytest.raises(PlatformError, match="not understood"):
        platform.read_lef(LEF.read_text().replace("SIZE 1.440 BY 3.360", "SIZE 1.440 BY tall", 1))


# tracks

def test_tracks_match_the_pin_grid(generated):
    template = load_template()
    tracks = platform.check_tracks((generated / "make_tracks.tcl").read_text(), LEF.read_text(), template)
    assert tracks["Metal2"][:2] == (template.metal2["offset"], template.site["width"])
    for layer in ("Metal1", "Metal3"):
        assert tracks[layer][2:] == (0.0, template.row["track_pitch"])


def test_pin_pad_found_only_on_the_tracks():
    # the inverter's input: its pad is centred on x = 0.72, y = 1.26
    rects = [(0.515, 1.180, 0.575, 1.340), (0.575, 1.155, 0.865, 1.365), (0.865, 1.180, 1.130, 1.340)]
    pad = load_template().wires["pin_pad"]
    assert platform.pad_access(rects, (0.24, 0.48), (0.0, 0.42), pad) == (0.72, 1.26)
    assert platform.pad_access(rects, (0.0, 0.48), (0.0, 0.42), pad) is None
    assert platform.pad_access(rects, (0.24, 0.48), (0.21, 0.42), pad) is None
    assert platform.pad_access(rects, (0.245, 0.48), (0.0, 0.42), pad) is None


@pytest.mark.parametrize("old, new, message", [
    ("make_tracks Metal2 -x_offset 0.24", "make_tracks Metal2 -x_offset 0.0", "miss the middle"),
    ("make_tracks Metal2 -x_offset 0.24 -x_pitch 0.48", "make_tracks Metal2 -x_offset 0.24 -x_pitch 0.42",
     "miss the middle"),
    ("make_tracks Metal1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42",
     "make_tracks Metal1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.48", "no pin pad"),
    ("make_tracks Metal1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42",
     "make_tracks Metal1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.40", "do not repeat"),
    ("make_tracks Metal3 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.0", "make_tracks Metal3 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21",
     "do not repeat"),
    ("make_tracks Metal2 -x_offset 0.24", "make_tracks Metal2 -x_offset 0.24cm", "not understood"),
    ("-x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42\nmake_tracks Metal3", "\nmake_tracks Metal3", "not understood"),
])
def test_tracks_off_the_pin_grid_fail(generated, old, new, message):
    text = (generated / "make_tracks.tcl").read_text()
    changed = text.replace(old, new, 1)
    assert changed != text
    with pytest.raises(PlatformError, match=message):
        platform.check_tracks(changed, LEF.read_text(), load_template())


def test_missing_track_layer_fails(generated):
    text = "\n".join(line for line in (generated / "make_tracks.tcl").read_text().splitlines()
                     if not line.startswith("make_tracks Metal2"))
    with pytest.raises(PlatformError, match="no tracks on Metal2"):
        platform.check_tracks(text, LEF.read_text(), load_template())


def test_pin_without_a_pad_fails(generated):
    # the inverter's input pad cut to one wire width
    pad = "RECT 0.575 1.575 0.865 1.785 ;"
    assert pad in LEF.read_text()
    text = LEF.read_text().replace(pad, "RECT 0.575 1.600 0.865 1.760 ;", 1)
    with pytest.raises(PlatformError, match=r"sedge_inv_1/A \(Metal1\)"):
        platform.check_tracks((generated / "make_tracks.tcl").read_text(), text, load_template())


def test_placeholder_without_value_fails():
    with pytest.raises(PlatformError, match="no value for WIDTH"):
        platform.fill("-width @WIDTH@", {}, "pdn.tcl.in")


# the block

def test_block_netlist_uses_every_logic_cell_twice():
    text = load_block_generator().central_cells().text()
    counts = Counter(re.findall(r"^\s+(sedge_\w+) ", text, re.M))
    platform.check_uses(counts, [cell for cell in CELLS if cell not in PHYSICAL])


def test_routed_block_uses_every_cell_twice():
    if not ROUTED_DEF.is_file():
        pytest.fail(f"missing {ROUTED_DEF}: run make block")
    platform.check_uses(platform.placed_masters(ROUTED_DEF.read_text()), CELLS)


def test_placed_masters_of_a_small_def():
    counts = platform.placed_masters(DEF.format(count=3))
    assert counts == {"sedge_inv_1": 2, "sedge_tap_1": 1}
    platform.check_uses(counts, ["sedge_inv_1"])
    with pytest.raises(PlatformError, match=r"sedge_tap_1 \(1\)"):
        platform.check_uses(counts, ["sedge_inv_1", "sedge_tap_1"])
    with pytest.raises(PlatformError, match=r"sedge_xor2_1 \(0\)"):
        platform.check_uses(counts, ["sedge_xor2_1"])


def test_garbled_def_fails():
    with pytest.raises(PlatformError, match="declares 4 components and lists 3"):
        platform.placed_masters(DEF.format(count=4))
    with pytest.raises(PlatformError, match="no COMPONENTS"):
        platform.placed_masters("VERSION 5.8 ;\nEND DESIGN\n")
    with pytest.raises(PlatformError, match="not understood"):
        platform.placed_masters(DEF.format(count=3).replace("- tap_0 sedge_tap_1", "tap_0"))


def test_platform_failing_its_checks_is_removed(tmp_path, generated, monkeypatch):
    # a template whose followpins are the PDK's 0.44 um
    source = tmp_path / "source"
    shutil.copytree(platform.SOURCE, source)
    pdn = source / "pdn.tcl.in"
    pdn.write_text(pdn.read_text().replace("{@RAIL_WIDTH@}", "{0.44}"))
    monkeypatch.setattr(platform, "SOURCE", source)
    build = generated.parent.parent
    target = tmp_path / "platform"
    with pytest.raises(PlatformError, match="followpin width 0.44 um"):
        platform.write_platform(CELLS, target=target, build=build)
    assert not target.exists()


def test_missing_view_fails(tmp_path, generated):
    build = tmp_path / "build"
    shutil.copytree(generated.parent.parent, build)
    (build / "gds/sedge_xor2_1.gds").unlink()
    with pytest.raises(PlatformError, match="missing .*sedge_xor2_1.gds"):
        platform.write_platform(CELLS, target=tmp_path / "platform", build=build)
