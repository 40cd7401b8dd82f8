import shutil
import subprocess
import tomllib

import pytest

from sedge import ROOT
from sedge.build import build_cell, synthesise, width_bound
from sedge.cdl import load_cell
from sedge.route import Geometry
from sedge.template import load_template

# the library's cells; a schematic in cells/ whose layout does not route yet is left out
CELLS = sorted(tomllib.loads((ROOT / "signoff/sedge.toml").read_text())["library"]["cells"])


@pytest.fixture(scope="session")
def template():
    return load_template()


@pytest.fixture(scope="session")
def geometry(template):
    return Geometry(template)


@pytest.fixture(scope="session")
def built(template, tmp_path_factory):
    # every cell into a private build folder, so that build/ is never read
    folder = tmp_path_factory.mktemp("build")
    for name in CELLS:
        build_cell(name, template, build=folder)
    return folder


@pytest.fixture(scope="session")
def solved(template):
    found = {}

    def solve(name):
        if name not in found:
            cell = load_cell(name)
            placement, routed, _ = synthesise(cell, template, cell.objective, bound=width_bound(name, template))
            found[name] = cell, placement, routed
        return found[name]

    return solve


# cells that the tests extract, beside the tap that their wells need
EXTRACTED = ["sedge_inv_1", "sedge_xor2_1", "sedge_mux2_1"]


@pytest.fixture(scope="session")
def extracted(built, tmp_path_factory):
    """signoff extract of the cells of EXTRACTED, as the private build draws them, into
    FOLDER/extracted; the folder also serves the characteriser as a build folder."""
    signoff = shutil.which("signoff")
    if signoff is None:
        pytest.fail("signoff is not on PATH")
    folder = tmp_path_factory.mktemp("characterised")
    config = folder / "signoff.toml"
    names = ", ".join(f'"{name}"' for name in EXTRACTED + ["sedge_tap_1"])
    config.write_text(f'kind = "cells"\nkit = "ihp-sg13g2"\n\n[library]\n'
                      f'cells = [{names}]\n'
                      f'layout = "{built}/gds/{{cell}}.gds"\n'
                      f'schematic = "{ROOT}/cells/{{cell}}.cdl"\n'
                      f'tap = "sedge_tap_1"\n')
    result = subprocess.run([signoff, "extract", str(config), *EXTRACTED,
                             "--out", str(folder / "out"), "--to", str(folder / "extracted")],
                            cwd=ROOT, capture_output=True, text=True)
    for name in EXTRACTED:
        if result.returncode != 0 or not (folder / "extracted" / f"{name}.spice").is_file():
            pytest.fail(f"signoff extract {name} failed:\n{result.stdout}{result.stderr}")
    return folder
