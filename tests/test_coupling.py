import pytest

from necova.layout.coupling import beside, run_beside
from necova.layout.placement import Box, LayoutError, Placement


def pair(first, second, first_layer="met2", second_layer="met2"):
    placement = Placement("pair")
    placement.add(first_layer, first, "inp")
    placement.add(second_layer, second, "inn")
    return placement


def parallel(gap, length=10000):
    """Two 300 nm wide met2 runs along y, gap nm apart."""
    return pair(Box(0, 0, 300, length), Box(300 + gap, 0, 600 + gap, length))


# gap against within

@pytest.mark.parametrize("within, run", [(1000, 10000), (501, 10000), (500, 0), (499, 0)])
def test_parallel_runs_at_half_a_micron(within, run):
    assert beside(parallel(500), "inp", "inn", within) == run


@pytest.mark.parametrize("gap, run", [(999, 10000), (1000, 0)])
def test_gap_just_past_within(gap, run):
    assert beside(parallel(gap), "inp", "inn", 1000) == run


# order and overlap

def test_both_net_orders_agree():
    placement = parallel(500)
    assert beside(placement, "inp", "inn", 1000) == beside(placement, "inn", "inp", 1000) == 10000


@pytest.mark.parametrize("first, second, run", [
    (Box(0, 0, 300, 10000), Box(800, 4000, 1100, 16000), 6000),
    (Box(0, 4000, 300, 16000), Box(800, 0, 1100, 10000), 6000),
    (Box(0, 0, 300, 20000), Box(800, 5000, 1100, 11000), 6000),
    (Box(0, 5000, 300, 11000), Box(800, 0, 1100, 20000), 6000),
], ids=["shorter first", "longer first", "second within", "first within"])
def test_offset_runs_count_only_the_overlap(first, second, run):
    placement = pair(first, second)
    assert beside(placement, "inp", "inn", 1000) == run
    assert beside(placement, "inn", "inp", 1000) == run


# shapes that never count

def test_different_layers_never_count():
    placement = pair(Box(0, 0, 300, 10000), Box(800, 0, 1100, 10000), "met1", "met2")
    assert beside(placement, "inp", "inn", 1000) == 0


@pytest.mark.parametrize("second", [Box(200, 0, 500, 10000), Box(300, 0, 600, 10000), Box(300, 10000, 600, 20000),
                                    Box(0, 10000, 300, 20000)],
                         ids=["overlap", "touch side", "touch corner", "touch end"])
def test_overlapping_or_touching_boxes_count_zero(second):
    assert beside(pair(Box(0, 0, 300, 10000), second), "inp", "inn", 1000) == 0


def test_diagonal_pair_counts_zero():
    assert beside(pair(Box(0, 0, 300, 10000), Box(500, 10200, 800, 20000)), "inp", "inn", 1000) == 0


# direction

def test_run_in_x():
    first, second = Box(0, 0, 8000, 300), Box(2000, 700, 12000, 1000)
    assert run_beside(first, second, 1000) == run_beside(second, first, 1000) == 6000


def test_run_in_y():
    first, second = Box(0, 0, 300, 8000), Box(700, 2000, 1000, 12000)
    assert run_beside(first, second, 1000) == run_beside(second, first, 1000) == 6000


# refusals

def test_refuses_a_net_without_metal():
    placement = parallel(500)
    with pytest.raises(LayoutError, match="no metal on the net bias"):
        beside(placement, "inp", "bias", 1000)


def test_refuses_a_net_drawn_only_below_metal():
    placement = parallel(500)
    placement.add("poly", Box(0, 20000, 300, 30000), "bias")
    with pytest.raises(LayoutError, match="no metal on the net bias"):
        beside(placement, "bias", "inp", 1000)


def test_refuses_the_same_net_twice():
    with pytest.raises(LayoutError, match="not beside itself"):
        beside(parallel(500), "inp", "inp", 1000)


@pytest.mark.parametrize("within", [0, -1])
def test_refuses_a_distance_that_is_not_positive(within):
    with pytest.raises(LayoutError, match="must be positive"):
        beside(parallel(500), "inp", "inn", within)
