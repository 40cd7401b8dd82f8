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
