import shutil
import tomllib

import pytest

from sedge import ROOT
from sedge.build import BUILD, load_solved
from sedge.place import SolveError
from sedge.route import Geometry
from sedge.template import load_template

from grouping import deal, expected_seconds, parse

# the library's cells; a schematic in cells/ whose layout does not route yet is left out
CELLS = sorted(tomllib.loads((ROOT / "signoff/sedge.toml").read_text())["library"]["cells"])


def pytest_addoption(parser):
    parser.addoption("--group", metavar="K/N", help="run the K-th of N groups of the tests (tests/grouping.py)")


def pytest_configure(config):
    config.addinivalue_line("markers", "seconds(S): the test's wall time in seconds, by which --group deals the tests")


def pytest_collection_modifyitems(config, items):
    spec = config.getoption("--group")
    if spec is None:
        return
    index, count = parse(spec)
    groups = deal([expected_seconds(item) for item in items], count)
    config.hook.pytest_deselected(items=[item for item, group in zip(items, groups) if group != index])
    items[:] = [item for item, group in zip(items, groups) if group == index]


@pytest.fixture(scope="session")
def template():
    return load_template()


@pytest.fixture(scope="session")
def geometry(template):
    return Geometry(template)


def from_build(*paths):
    """Paths of the build folder that make writes before the tests (make test depends on the
    build); a missing one fails the test that needs it, with the file named."""
    missing = [str(path.relative_to(ROOT)) for path in paths if not path.is_file()]
    if missing:
        pytest.fail(f"the build lacks {', '.join(missing)}: run make before the tests")
    return paths


@pytest.fixture(scope="session")
def built():
    """The build folder, holding every library cell's GDS, LEF and solve report. Tests read it
    and write nothing into it."""
    from_build(*[BUILD / folder / f"{name}.{suffix}" for name in CELLS
                 for folder, suffix in (("gds", "gds"), ("lef", "lef"), ("solve", "json"))])
    return BUILD


@pytest.fixture(scope="session")
def solved():
    """The cell, placement and routed cell that the build solved, read from the build folder."""
    def solve(name):
        try:
            return load_solved(name)
        except SolveError as error:
            pytest.fail(str(error))

    return solve


# cells that the tests extract, beside the tap that their wells need
EXTRACTED = ["sedge_inv_1", "sedge_xor2_1", "sedge_mux2_1"]


@pytest.fixture(scope="session")
def extracted(tmp_path_factory):
    """The netlists that signoff extract wrote for the build (build/extracted) of the cells of
    EXTRACTED, copied into FOLDER/extracted; the folder also serves the characteriser as a build
    folder, so that the tests' characterisation never writes into the build."""
    netlists = from_build(*[BUILD / "extracted" / f"{name}.spice" for name in EXTRACTED])
    folder = tmp_path_factory.mktemp("characterised")
    (folder / "extracted").mkdir()
    for path in netlists:
        shutil.copy(path, folder / "extracted")
    return folder
