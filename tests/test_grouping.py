import pytest

from grouping import deal, parse


def test_every_test_in_exactly_one_group():
    seconds = [1.0, 110.0, 1.0, 75.0, 108.0, 50.0, 1.0, 1.0, 30.0]
    groups = deal(seconds, 3)
    assert sorted(set(groups)) == [0, 1, 2] and len(groups) == len(seconds)
    # greatest first, each to the least loaded: 110, 108 and 75 open the three groups
    assert groups[1] == 0 and groups[4] == 1 and groups[3] == 2
    loads = [sum(value for value, group in zip(seconds, groups) if group == index) for index in range(3)]
    assert max(loads) - min(loads) <= 110


@pytest.mark.parametrize("seconds, groups", [([5.0, 9.0], [1, 0]), ([9.0, 5.0], [0, 1])])
def test_greatest_first_in_both_orders(seconds, groups):
    assert deal(seconds, 2) == groups


def test_equal_tests_in_collection_order():
    assert deal([1.0] * 5, 2) == [0, 1, 0, 1, 0]


@pytest.mark.parametrize("spec", ["2/2", "-1/2", "1", "a/2", "1/2/3", ""])
def test_bad_group_fails(spec):
    with pytest.raises(pytest.UsageError):
        parse(spec)


def test_group_within_its_count():
    assert parse("0/1") == (0, 1) and parse("5/6") == (5, 6)


def collected(*options, seed):
    """Node ids that pytest collects from the test suite, in a process with the given hash seed."""
    import os
    import subprocess
    import sys

    from sedge import ROOT

    result = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "-p", "no:cacheprovider",
                             *options, "tests"], cwd=ROOT, capture_output=True, text=True,
                            env={**os.environ, "PYTHONHASHSEED": str(seed)})
    assert result.returncode == 0, result.stdout + result.stderr
    return [line for line in result.stdout.splitlines() if "::" in line]


@pytest.mark.seconds(20)
def test_groups_of_the_suite_partition_it_across_processes():
    # make test runs each group in a process of its own, with its own string hashing; the groups
    # must still hold every test of the suite exactly once
    whole = collected(seed=0)
    groups = [collected("--group", f"{index}/6", seed=index + 1) for index in range(6)]
    dealt = [node for group in groups for node in group]
    assert sorted(dealt) == sorted(whole) and len(set(dealt)) == len(dealt) and all(groups)
