"""The groups in which make test runs the tests, as parallel pytest processes: pytest --group K/N
runs the K-th of N groups (K from 0). Tests are dealt by their expected seconds, the mark
seconds(S) on a test that takes long on the project's 8-core machine and one second otherwise:
greatest first, in collection order among equals, each to the group with the least seconds so far
(the lowest group among equals). Every test falls in exactly one group."""
import pytest


def parse(spec):
    """(K, N) of a group's spec "K/N"; pytest.UsageError where it is not 0 <= K < N."""
    try:
        index, count = (int(part) for part in spec.split("/"))
    except ValueError:
        raise pytest.UsageError(f"--group {spec!r} is not K/N with whole numbers")
    if not 0 <= index < count:
        raise pytest.UsageError(f"--group {spec!r}: K must be at least 0 and under N")
    return index, count


def deal(seconds, count):
    """The group of each test, given each test's expected seconds in collection order."""
    loads = [0.0] * count
    groups = [None] * len(seconds)
    for index in sorted(range(len(seconds)), key=lambda item: -seconds[item]):
        group = min(range(count), key=lambda item: (loads[item], item))
        loads[group] += seconds[index]
        groups[index] = group
    return groups


def expected_seconds(item):
    mark = item.get_closest_marker("seconds")
    if mark is None:
        return 1.0
    if len(mark.args) != 1 or not isinstance(mark.args[0], (int, float)) or mark.args[0] <= 0:
        raise pytest.UsageError(f"{item.nodeid}: the mark seconds takes one number of seconds above 0")
    return float(mark.args[0])
