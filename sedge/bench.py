"""python3 -m sedge bench: the build benchmark.

Each listed cell is built from scratch into a folder of its own, by `python3 -m sedge build` in a
process of its own, and the table gives for each cell its deterministic work, the wall time to
build its models and to solve them, the routing models built, and the peak resident memory of its
process, with the totals. --compare has every build solve the other objective as well, and gives
a row for each objective. --reports FOLDER prints the same table from a build's solve reports
without solving again (the CI log's table, after the parallel build of the cells stage).

The targets are figures to report, not gates: a build over a target is marked "missed" and the
bench still passes. It fails on an unknown cell, a build that fails, and a missing or garbled
solve report."""
import argparse
import json
import os
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from sedge import ROOT

# the build's targets on this project's 8-core machine: wall time of one cell's build on one core,
# and the peak resident memory of any build
WALL_TARGETS_S = {"sedge_xor2_1": 40.0}
MEMORY_TARGET_MB = 2048.0

COLUMNS = ("cell", "objective", "sites", "stage", "placements", "route models", "work place", "work route",
           "build s", "solve s", "wall s", "process s", "peak MB")


class BenchError(Exception):
    pass


def known(name, cells=ROOT / "cells"):
    if not ((cells / f"{name}.cdl").is_file() and (cells / f"{name}.toml").is_file()):
        raise BenchError(f"unknown cell {name}: {cells} holds no {name}.cdl and {name}.toml")


def read_report(path):
    """A solve report, which must name its cell and, for a synthesised cell, give every figure of
    the table for each objective solved."""
    if not path.is_file():
        raise BenchError(f"no solve report {path}")
    try:
        report = json.loads(path.read_text())
    except ValueError as error:
        raise BenchError(f"{path} is not JSON: {error}")
    if not isinstance(report, dict) or "cell" not in report or "sites" not in report:
        raise BenchError(f"{path} names no cell and width")
    if "objectives" not in report:
        return report
    fields = ("sites", "stage", "placements_tried", "route_solves", "place_work", "route_work", "build_s", "solve_s",
              "wall_s")
    for objective, figures in report["objectives"].items():
        missing = [name for name in fields if name not in figures]
        if missing:
            raise BenchError(f"{path}: the {objective} objective gives no {', '.join(missing)}")
    if "peak_memory_mb" not in report or report.get("objective") not in report["objectives"]:
        raise BenchError(f"{path} gives no peak memory or no figures of the cell's own objective")
    return report


def peak_of(report, peak_mb):
    """The peak memory of a cell's build: the process's as its parent measured it (peak_mb), the
    report's own figure otherwise; None for a report without one (a tap or filler)."""
    return report.get("peak_memory_mb") if peak_mb is None else peak_mb


def rows(report, process_s=None, peak_mb=None):
    """The table's rows of one cell: its own objective first, then the other where it was solved."""
    peak = peak_of(report, peak_mb)
    process = "-" if process_s is None else f"{process_s:.1f}"
    if "objectives" not in report:
        return [[report["cell"], "-", str(report["sites"]), "-", "-", "-", "-", "-", "-", "-", "-", process,
                 "-" if peak is None else f"{peak:.0f}"]]
    order = [report["objective"]] + sorted(set(report["objectives"]) - {report["objective"]})
    found = []
    for objective in order:
        value = report["objectives"][objective]
        # the process solved every objective, so its time stands on the first row only
        found.append([report["cell"], objective, str(value["sites"]), value["stage"], str(value["placements_tried"]),
                      str(value["route_solves"]), f"{value['place_work']:.4f}", f"{value['route_work']:.4f}",
                      f"{value['build_s']:.1f}", f"{value['solve_s']:.1f}", f"{value['wall_s']:.1f}",
                      process if not found else "-", f"{peak:.0f}"])
    return found


def table(entries):
    """entries: [(report, process_s, peak_mb)]. The table with a totals line, and the target lines."""
    body = [row for entry in entries for row in rows(*entry)]
    total = ["total", "", "", "", "", "", "", "", "", "", "", "", ""]
    for column in (4, 5, 6, 7, 8, 9, 10, 11):
        numbers = [float(row[column]) for row in body if row[column] != "-"]
        digits = 4 if column in (6, 7) else 1 if column >= 8 else 0
        total[column] = f"{sum(numbers):.{digits}f}" if numbers else "-"
    peaks = [float(row[12]) for row in body if row[12] != "-"]
    total[12] = f"{max(peaks):.0f}" if peaks else "-"
    lines = [COLUMNS] + body + [total]
    widths = [max(len(line[index]) for line in lines) for index in range(len(COLUMNS))]
    text = ["  ".join(item.ljust(width) if index < 4 else item.rjust(width)
                      for index, (item, width) in enumerate(zip(line, widths))) for line in lines]
    text.insert(1, "-" * len(text[0]))
    text.insert(len(text) - 1, "-" * len(text[0]))
    return "\n".join(text + targets(entries))


def targets(entries):
    """One line per target: the figure and whether it is met. Wall time is the cell's own
    objective's (placement and routing), peak memory the process's."""
    found = []
    for report, _, peak_mb in entries:
        name = report["cell"]
        if name in WALL_TARGETS_S and "objectives" in report:
            wall = report["objectives"][report["objective"]]["wall_s"]
            limit = WALL_TARGETS_S[name]
            found.append(f"target: {name} under {limit:.0f} s of wall time: {wall:.1f} s, "
                         f"{'met' if wall < limit else 'missed'}")
    peaks = [(peak_of(report, peak_mb), report["cell"]) for report, _, peak_mb in entries]
    peaks = [item for item in peaks if item[0] is not None]
    if peaks:
        peak, name = max(peaks)
        found.append(f"target: every build under {MEMORY_TARGET_MB:.0f} MB resident: {peak:.0f} MB ({name}), "
                     f"{'met' if peak < MEMORY_TARGET_MB else 'missed'}")
    return found


def build_one(name, folder, compare, cells=ROOT / "cells"):
    """Builds one cell from scratch in its own process: (its solve report, the process's wall time,
    its peak resident memory in MB). BenchError where the build fails."""
    folder.mkdir(parents=True)
    command = [sys.executable, "-m", "sedge", "build", name, "--out", str(folder), "--cells", str(cells)]
    command += ["--compare"] if compare else []
    log = folder / "build.log"
    begin = time.perf_counter()
    with open(log, "w") as output:
        process = subprocess.Popen(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    wall = time.perf_counter() - begin
    code = os.waitstatus_to_exitcode(status)
    process.returncode = code
    if code != 0:
        tail = "\n".join(log.read_text().splitlines()[-10:])
        raise BenchError(f"the build of {name} failed (exit {code}):\n{tail}")
    return read_report(folder / "solve" / f"{name}.json"), wall, usage.ru_maxrss / 1024


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sedge bench", description=__doc__.split("\n\n")[0])
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--compare", action="store_true", help="solve the other objective as well")
    parser.add_argument("--reports", type=Path, help="print the table from this folder's solve reports, solving nothing")
    parser.add_argument("--cells", type=Path, default=ROOT / "cells", dest="sources",
                        help="folder of the cells' sources (default cells/)")
    options = parser.parse_args(argv)
    try:
        for name in options.cells:
            known(name, options.sources)
        if options.reports is not None:
            entries = [(read_report(options.reports / f"{name}.json"), None, None) for name in options.cells]
            print(f"build benchmark from the solve reports in {options.reports}: wall times of that build, "
                  f"peak memory of each cell's build process")
        else:
            with tempfile.TemporaryDirectory(prefix="sedge-bench-") as scratch:
                entries = []
                for name in options.cells:
                    entries.append(build_one(name, Path(scratch) / name, options.compare, options.sources))
                    print(f"built {name}", flush=True)
            print("build benchmark: each cell built from scratch in its own process, one at a time")
    except BenchError as error:
        raise SystemExit(f"sedge bench: {error}")
    print(table(entries))
    return 0
