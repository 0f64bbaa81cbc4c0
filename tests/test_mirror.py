from collections import Counter
from itertools import product

import pytest

from petrel.mirror import clash, interleave


def strip(x, net, low=0, high=5000):
    return (x, low, high, net)


def both_orders(a, b):
    return clash(a, b), clash(b, a)


# interleave

@pytest.mark.parametrize("counts, single", [([2, 1], 1), ([4, 4, 1], 2), ([4, 1], 1)])
def test_single_unit_sits_at_centre_slot(counts, single):
    order = interleave(counts)
    assert order.index(single) == len(order) // 2


@pytest.mark.parametrize("counts", [[1, 2], [2, 1]])
def test_each_branch_gets_its_count(counts):
    assert Counter(interleave(counts)) == dict(enumerate(counts))


@pytest.mark.parametrize("counts, order", [([2, 2], [0, 1, 1, 0]), ([4, 4, 1], [0, 1, 0, 1, 2, 1, 0, 1, 0])])
def test_equal_branches_are_mirrored(counts, order):
    assert interleave(counts) == order


def test_every_centroid_within_one_slot_of_centre():
    # every row of two or three branches with up to eight units each
    for size in (2, 3):
        for counts in product(range(1, 9), repeat=size):
            order = interleave(list(counts))
            centre = (len(order) - 1) / 2
            for branch in range(size):
                slots = [i for i, b in enumerate(order) if b == branch]
                assert abs(sum(slots) / len(slots) - centre) <= 1.0, (counts, order)


# clash

@pytest.mark.parametrize("distance, expected", [(625, True), (630, False)])
def test_clash_at_pad_distance(distance, expected):
    # pads are 430 wide and need 200 between them, so 630 apart is the first clear grid point
    a, b = strip(1000, "IN"), strip(1000 + distance, "OUT1")
    assert both_orders(a, b) == (expected, expected)


@pytest.mark.parametrize("gap, expected", [(195, True), (205, False)])
def test_clash_at_vertical_gap(gap, expected):
    a, b = strip(1000, "IN", 0, 3000), strip(1300, "OUT1", 3000 + gap, 8000)
    assert both_orders(a, b) == (expected, expected)


def test_same_net_at_same_x_does_not_clash():
    assert both_orders(strip(1000, "VSS"), strip(1000, "VSS")) == (False, False)


@pytest.mark.parametrize("distance, expected", [(5, True), (625, True), (630, False)])
def test_same_net_slightly_apart_clashes(distance, expected):
    a, b = strip(1000, "MID1"), strip(1000 + distance, "MID1")
    assert both_orders(a, b) == (expected, expected)
