import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = Path(__file__).resolve().parent / "cases/openroad/place.tcl"
LIBRARY = ROOT / "lef/sedge.lef"
TEMPLATE = ROOT / "tech/row.toml"
TECH_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"

LOGIC = ["sedge_buf_2", "sedge_inv_1", "sedge_tie_1"]
TAP = "sedge_tap_1"
FILL = "sedge_fill_1"
FINISHED = "sedge placement finished"

# the library has no liberty view, and link reports that once for every logic cell
ALLOWED_WARNINGS = {"ORD-2011"}


def read_template():
    return tomllib.loads(TEMPLATE.read_text())


def openroad(tmp_path, library):
    # fail rather than skip, so a machine without the tools cannot pass
    binary = shutil.which("openroad")
    if binary is None:
        pytest.fail("openroad is not on PATH")
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set")
    tech = Path(os.environ["PDK_ROOT"]) / TECH_LEF
    for path in (tech, library):
        if not path.is_file():
            pytest.fail(f"missing LEF {path}")

    template = read_template()
    environment = dict(
        os.environ,
        SEDGE_LEF=str(library),
        SEDGE_TAP_DISTANCE=str(template["taps"]["distance"]),
        SEDGE_X_PITCH=str(template["metal2"]["pitch"]),
        SEDGE_X_OFFSET=str(template["metal2"]["offset"]),
        SEDGE_Y_PITCH=str(template["row"]["track_pitch"]),
    )
    result = subprocess.run(
        [binary, "-exit", "-no_init", "-threads", "1", str(SCRIPT)],
        cwd=tmp_path, env=environment, capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    (tmp_path / "openroad.log").write_text(log)
    return result.returncode, log


def problems(log):
    found = []
    for line in log.splitlines():
        if line.startswith("Error") or "[ERROR" in line:
            found.append(line)
        elif "[WARNING" in line and line.split()[1].rstrip("]") not in ALLOWED_WARNINGS:
            found.append(line)
    return found


def read_report(log):
    units = None
    rows = []
    instances = []
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ["units"]:
            units = int(words[1])
        elif words[:1] == ["row"]:
            rows.append((words[2], *map(int, words[3:7])))
        elif words[:1] == ["instance"]:
            instances.append((words[1], words[2], words[3], *map(int, words[4:8])))
    return units, rows, instances


def expected_taps(rows, distance, tap_width):
    # tapcell's checkerboard: an endcap at both ends of every row, then taps at every
    # distance along the top and bottom rows and every second distance along the rest,
    # with the inner rows staggered by one distance between R0 and MX
    count = 0
    for index, (orient, left, _, right, _) in enumerate(rows):
        steps = 1 if index in (0, len(rows) - 1) else 2
        pitch = tap_width * (steps * distance // tap_width)
        x = pitch // 2 if steps == 2 and orient == "R0" else pitch
        while left + x < right - tap_width:
            count += 1
            x += pitch
        count += 2
    return count


def test_library_places(tmp_path):
    code, log = openroad(tmp_path, LIBRARY)
    assert code == 0, log
    assert not problems(log), "\n".join(problems(log)) + "\n\n" + log
    assert log.splitlines()[-1] == FINISHED, log

    units, rows, instances = read_report(log)
    assert units and rows, log
    masters = [master for _, master, *_ in instances]
    widths = {master: right - left for _, master, _, left, _, right, _ in instances}
    assert sorted(master for master in masters if master in LOGIC) == LOGIC, log

    # every instance sits in a row
    for name, master, status, left, bottom, right, top in instances:
        assert status in ("PLACED", "LOCKED", "FIXED"), f"{name} is {status}"
        assert any(row_left <= left and right <= row_right and (row_bottom, row_top) == (bottom, top)
                   for _, row_left, row_bottom, row_right, row_top in rows), f"{name} ({master}) is off the rows"

    # counts
    distance = round(read_template()["taps"]["distance"] * units)
    taps = expected_taps(rows, distance, widths[TAP])
    assert masters.count(TAP) == taps, log
    assert len(instances) - masters.count(FILL) == len(LOGIC) + taps, log

    # fill closes every gap
    row_sites = sum(right - left for _, left, _, right, _ in rows) // widths[FILL]
    used_sites = sum(widths[master] for master in masters if master != FILL) // widths[FILL]
    assert masters.count(FILL) == row_sites - used_sites, log


def test_unknown_site_rejected(tmp_path):
    # the LEF reader only warns about an unknown site, and the error comes later from the
    # placer, so the damaged macro must be one that the netlist uses
    text = LIBRARY.read_text()
    start = text.index("MACRO sedge_inv_1")
    damaged = tmp_path / "damaged.lef"
    damaged.write_text(text[:start] + text[start:].replace("SITE sedge_core ;", "SITE sedge_nowhere ;", 1))

    code, log = openroad(tmp_path, damaged)
    assert "sedge_nowhere" in log, log
    assert code != 0, log
    assert any("[ERROR" in line for line in log.splitlines()), log
    assert FINISHED not in log, log
