import tomllib

import pytest

from sedge import ROOT
from sedge.build import build_cell, synthesise
from sedge.cdl import load_cell
from sedge.template import load_template

# the library's cells; a schematic in cells/ whose layout does not route yet is left out
CELLS = sorted(tomllib.loads((ROOT / "signoff/sedge.toml").read_text())["library"]["cells"])


@pytest.fixture(scope="session")
def template():
    return load_template()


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
            placement, routed, _ = synthesise(cell, template)
            found[name] = cell, placement, routed
        return found[name]

    return solve
